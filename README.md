# piadac

piadac is a 6-bit, 1 GS/s current-steering transmit DAC for the baseband of an ultra-wideband
transceiver on IHP SG13G2. It is a unipolar array of 63 cascoded NMOS unit current sources, 31.75 uA
each, steered by differential NMOS switch pairs into two 200 ohm rsil loads tied to VDDA, for 2.0 mA
full scale and 0.4 V peak of differential swing. The three MSBs drive seven equal cells through a
pseudo-thermometer decoder (a 2-to-3 thermometer decoder plus the third bit, so the MSB segment
switches as 2(T)+1(B)), and the three LSBs drive binary cells of 4, 2 and 1 units through a dummy
decoder of equal delay. Every cell is re-timed by a de-glitch latch clocked by the inverted input
clock, delayed by the clock path (the latch clock delay technique of "Six-bit 2.7-GS/s 5.4-mW Nyquist
complementary metal-oxide semiconductor digital-to-analogue converter for ultra-wideband
transceivers", Chen, Ting and Chang, sections 2 and 3). Every block is hand-written SPICE on sg13_lv
MOS, rsil and cap_cmim.

```
          D[5:0] (50 ohm)                       CLK (50 ohm)
              |                                      |
   +----------v-----------+                 +--------v--------+
   | decoder              |                 | clock tree      |
   |  D5 D4 -> 2-to-3 th. |                 |  3 inverting    |
   |  D3    -> dummy gate |                 |  stages         |
   |  D2..0 -> dummy gates|                 +--------+--------+
   +----------+-----------+                          | CK1..CK10
              | 10 cells, true and complement        |
   +----------v--------------------------------------v---+
   | 10 de-glitch latches + switch drivers               |
   +----------+------------------------------------------+
              | SW1..SW10, SWB1..SWB10
   +----------v-----------+      VBN, VBC   +-----------------+
   | array: 63 units      |<----------------| cascode bias    |<-- IREF
   | 7 x 8, 4, 2, 1       |                 | mirror + decaps |
   +----+------------+----+                 +-----------------+
        | OUTP       | OUTN    200 ohm rsil to VDDA each (inside piadac)
        v            v       200 fF cap_cmim to VSS each (mixer input, testbench)
```

## Results

RESULTS_TABLE

Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. Until then the rows that are
not met stand in [signoff/pending](signoff/pending) with their reasons, and `signoff run` ends with
`SIGNOFF OPEN`.

## Set-up and use

On a fresh machine with the PDK, ngspice and signoff installed (see Tools), two commands do all the
set-up and the main job:

```
make setup test            # Python packages, then the measurement tests
make spectrum FS=1G BIN=61 # the coherent bin-61 tone at 1 GS/s and its SFDR
```

| Command | What it does |
|---|---|
| `make budget` | unit-source area from the mismatch relation with the PDK's constants, and INL and DNL yield against sigma(I)/I for the segmented and the plain binary array (`doc/budget_yield.png`) |
| `make static CORNER=ss` | the 64-code static staircase and its INL, DNL and full-scale current, at one corner or at every corner of a process |
| `make spectrum FS=1G BIN=61` | a coherent 128-sample tone and its SFDR and supply power (`FS=2G` for the stretch rate, `CORNER=` as above) |
| `make ramp`, `make glitch` | the 1 GS/s up-down ramp's settling error, and the midscale glitch impulse |
| `make timing`, `make latch` | block benches on the whole circuit: hold and setup margins at the latch pins, and the latch and driver delay and skew |
| `make test` | the tests of the measurement code |
| `make signoff` | `signoff run signoff/piadac.toml`, every row at every corner |

Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C, the headroom corner) and
ff_hot (1.32 V, 85 C).

## Pins

| Pin | Direction | Function |
|---|---|---|
| D5 .. D0 | in | offset-binary code on VDDD levels; may change from the rising edge of CLK and must be stable 400 ps after it at 1 GS/s |
| CLK | in | sample clock, 50 percent duty |
| IREF | in | 63.5 uA sunk from VDDA (full scale is 31.5 x IREF) |
| OUTP, OUTN | out | differential output, 200 ohm rsil load to VDDA on each; v(OUTN) - v(OUTP) rises with the code |
| VDDA | supply | 1.2 V, loads and bias |
| VDDD | supply | 1.2 V, decoder, latches, drivers and clock |
| VSS | ground | common ground |

## Tools

The project needs ngspice 45, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with the packages in
`requirements.txt`, and `signoff`, the sign-off command of the design flow, which judges every row of
the specification from the project's benches at every corner. `.ci/run` installs the Python and
Debian packages, runs `make test` and then `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file: bias, decoder, latch, array, clock, and the top level `piadac.spice` |
| benches/ | plain ngspice testbenches, whole-circuit and block |
| python/ | measurement code (SFDR, INL and DNL, settling, glitch, raw files) and the mismatch budget |
| signoff/ | `piadac.toml`, the copy of the specification's limits, and `pending` |
| doc/ | the design review table, design notes, run times and plots |
| tests/ | tests of the measurement code; `tests/cases/` holds inputs the project writes |
