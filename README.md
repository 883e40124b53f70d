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

All figures below are schematic figures (transistors with the schematic array and estimated wire
loads; the array is not drawn yet), from one `signoff run signoff/piadac.toml` of this revision at the
four corners, 30 fixed-seed mismatch samples for INL and DNL. Margins are against the
specification's limits, or against the project's own rows where marked.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Worst margin | Status |
|---|---|---|---|---|---|---|---|
| INL, mean + 3 sigma of 30 samples (LSB) | at most 0.5 | 0.095 | | | | 0.405 | met (schematic) |
| DNL, mean + 3 sigma of 30 samples (LSB) | at most 0.5 | 0.141 | | | | 0.359 | met (schematic) |
| SFDR, bin 61, 1 GS/s (dBc) | at least 36 | 43.05 | 43.11 | 42.89 | 43.07 | 6.89 | met (schematic) |
| full-scale current (mA) | 1.9 to 2.1 | 2.006 | 1.994 | 1.981 | 2.036 | 0.064 | met |
| settling of the up-down ramp (LSB) | at most 0.5 | 0.081 | 0.130 | 0.464 | 0.056 | 0.036 | met |
| power, bin-61 tone (mW) | at most 8 | 5.26 | | | | 2.74 | met |
| model SFDR against transistors (dB) | at most 3 | | | | | | model not built |
| SFDR at 2 GS/s, stretch (dBc) | at least 36 | 42.72 | 18.97 | 28.85 | 42.76 | -17.03 | missed at the slow corners |
| midscale glitch, stretch (pV s) | at most 0.5 | 0.028 | 0.016 | 0.009 | 0.087 | 0.413 | met |
| own: CK to switch crossing (ps) | at most 300 | 143.8 | 248.1 | 236.8 | 96.7 | 51.9 | met |
| own: on against off crossing (ps) | at most 2 | 0.31 | 0.69 | 0.63 | 0.13 | 1.31 | met |
| own: cell skew (ps) | at most 5 | 1.79 | 1.72 | 2.10 | 2.05 | 2.90 | met |
| own: midscale group skew (ps) | at most 2 | 0.10 | 0.47 | 0.12 | 0.31 | 1.53 | met |
| own: hold margin, launch at the rising edge (ps) | at least 0 | -1.3 | 16.9 | 8.7 | -11.2 | -11.2 | missed |
| own: setup margin, launch at 400 ps (ps) | at least 0 | 21.4 | -14.8 | -14.1 | 36.0 | -14.8 | missed |
| own: decoder spread (ps) | at most 15 | 53.4 | | | | -38.4 | missed |

The settle_tt row (the ramp at tt alone) reads the same 0.081 LSB as the settle row at tt. The
missed rows, the stretch SFDR at 2 GS/s and the parts not built yet are listed with their reasons in
[signoff/pending](signoff/pending) and in the design review table
([doc/design_review.rst](doc/design_review.rst)). At 2 GS/s a code launched 150 ps after the rising
edge reaches the latches after they open at the slow corners, which the setup margin at 1 GS/s
already shows; the decoder's spread is the cause of all three timing misses
([doc/notes/decoder_timing.rst](doc/notes/decoder_timing.rst)).

Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. Until then the rows that are
not met stand in [signoff/pending](signoff/pending) with their reasons, and `signoff run` ends with
`SIGNOFF OPEN`.

## Layout

The drawn core is the array, `piadac_array`: the 63 units and a spare in an 8 by 8 common-centroid
grid inside a ring of 36 dummy units, 106.4 by 109.0 um. Each 8-unit cell has two units in each
quadrant, side by side in one row and point-symmetric about the centre, the 4-unit cell has one
unit in each quadrant, the 2-unit cell is a point-symmetric pair at the centre, and the 1-unit cell
sits next to it. OUTP and OUTN are balanced H-trees on metal4 and metal5, VBN, VBC and VSS are
straps along every row, and each cell's switch lines run as a pair between VSS shields.
`layout/array.py` places the PDK's PCells one at a time, `signoff run signoff/array.toml` checks DRC
and LVS and holds the array's own full-scale row on its extracted netlist, and every bench of
`signoff/piadac.toml` simulates that extracted netlist (capacitance only) in place of the schematic
array. The PNG below is made by `layout/plot.py`.

![array layout](doc/array_layout.png)

| Net | Extracted wiring capacitance (fF) |
|---|---|
| SW and SWB of each 8-unit cell | 40.7 to 41.1 |
| SW and SWB of the 4-, 2- and 1-unit cells | 57.5, 44.6, 25.4 |
| OUTP, OUTN | 115.8, 112.8 |
| any switch line to a line of another cell | at most 0.2 |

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
| `make static CORNER=ss` | the 64-code static transfer (a transient staircase with CLK held low, since a DC sweep of the whole circuit stalls in gmin stepping) and its INL, DNL and full-scale current, at one corner or at every corner of a process |
| `make spectrum FS=1G BIN=61` | a coherent 128-sample tone and its SFDR and supply power (`FS=2G` for the stretch rate, `CORNER=` as above) |
| `make ramp`, `make glitch` | the 1 GS/s up-down ramp's settling error, and the midscale glitch impulse |
| `make timing`, `make latch` | block benches on the whole circuit: hold and setup margins at the latch pins, and the latch and driver delay and skew |
| `make layout` | draws the array (`layout/array.py`) into `build/layout/piadac_array.gds`, which every bench then simulates as its extracted netlist |
| `make extract` | draws the array, runs `signoff run signoff/array.toml` (DRC, LVS and the array's own full-scale row) and writes the extracted netlist to `build/extracted/piadac_array.spice` |
| `make test` | the tests of the measurement code |
| `make signoff` | `signoff run signoff/piadac.toml`, every row at every corner |
| `python3 python/variants.py crossings` | the runs outside CI at the other crossings of the supply and temperature ranges (`doc/notes/crossings.rst`) |
| `python3 python/variants.py halved` | every bench at tt with its maximum time step and with half of it |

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
`requirements.txt` and KLayout's Python module (`klayout.db`, with the PDK's PCell library), and
`signoff`, the sign-off command of the design flow, which judges every row of the specification
from the project's benches at every corner and runs DRC, LVS and extraction on the drawn array.
`.ci/run` installs the Python and Debian packages, runs `make test`, draws the array with
`make layout`, and then runs `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file: bias, decoder, latch, array, clock, and the top level `piadac.spice` |
| benches/ | plain ngspice testbenches, whole-circuit and block |
| python/ | measurement code (SFDR, INL and DNL, settling, glitch, raw files) and the mismatch budget |
| layout/ | the array's drawing script and its plot |
| signoff/ | `piadac.toml` (the whole circuit), `array.toml` (the drawn array alone), the copy of the specification's limits, and `pending` |
| doc/ | the design review table, design notes, run times and plots |
| tests/ | tests of the measurement code, which build their raw-file inputs in code (`tests/conftest.py`), and the planted faults in `tests/faults/` |
