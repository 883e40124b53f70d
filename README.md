# piadac

piadac is a 6-bit, 1 GS/s current-steering transmit DAC for the baseband of an ultra-wideband
transceiver on IHP SG13G2. It is a unipolar array of 63 cascoded NMOS unit current sources, 31.75 uA
each, steered by differential NMOS switch pairs into two 200 ohm rsil loads tied to VDDA, for 2.0 mA
full scale and 0.4 V peak of differential swing. The three MSBs drive seven equal cells through a
pseudo-thermometer decoder (a 2-to-3 thermometer decoder plus the third bit, so the MSB segment
switches as 2(T)+1(B)), and the three LSBs drive binary cells of 4, 2 and 1 units through a dummy
decoder of equal delay. Every cell is re-timed by a master latch and a de-glitch latch in series,
clocked by CK and its complement CKB, where CK is the input clock inverted and delayed by the clock
path (the latch clock delay technique of "Six-bit 2.7-GS/s 5.4-mW Nyquist complementary
metal-oxide semiconductor digital-to-analogue converter for ultra-wideband transceivers", Chen, Ting
and Chang, sections 2 and 3). The master latches take the code at CK rising, when the de-glitch
latches open, so every cell switches on one clock edge from settled data whatever its decoder path.
Every block is hand-written SPICE on sg13_lv MOS, rsil and cap_cmim.

```
          D[5:0] (50 ohm)                        CLK (50 ohm)
              |                                       |
   +----------v-----------+                  +--------v--------+
   | decoder, true only   |                  | clock           |
   |  D5 D4 -> 2-to-3 th. |                  |  insertion from |
   |  D3    -> dummy gate |                  |  decoder gates, |
   |  D2..0 -> dummy gates|                  |  CK and CKB     |
   +----------+-----------+                  +--------+--------+
              | T1..T7, B2..B0                        | CK1..CK10, CKB1..CKB10
   +----------v---------------------------------------v---+
   | 10 cells: master latch, de-glitch latch, driver     |
   +----------+-------------------------------------------+
              | SW1..SW10, SWB1..SWB10
   +----------v-----------+      VBN, VBC   +-----------------+
   | array: 63 units      |<----------------| cascode bias    |<-- IREF
   | 7 x 8, 4, 2, 1       |                 | mirror + decaps |
   +----+------------+----+                 +-----------------+
        | OUTP       | OUTN    200 ohm rsil to VDDA each (inside piadac)
        v            v       200 fF cap_cmim to VSS each (mixer input, testbench)
```

## Results

The table is the datasheet's ([doc/datasheet.rst](doc/datasheet.rst)), written by `make datasheet`
from the last `signoff run` of both configurations, which it names. Every bench simulates the
transistors of every block, with the drawn array as its extracted netlist (capacitance only) and the
other blocks from their schematics with estimated wire loads: the source "extracted". INL and DNL
are the mean plus three sigma of 30 fixed-seed mismatch samples at tt. model_agreement compares the
real-number model with the transistors, the logic rows come from the front end's Icarus bench, and
the flow rows from the front end after the stock OpenROAD flow. Rows from latch_delay down, and
array_fullscale, are the project's own.

<!-- results: written by python/datasheet.py -->

From `signoff run signoff/piadac.toml` (verdict OPEN, 2026-12-24 00:38 UTC) and `signoff run signoff/array.toml` (verdict PASS, 2026-12-24 00:13 UTC), on the sources of commit e2f4b8f.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Worst margin | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| inl | at most 0.5 | LSB | 0.1207 |  |  |  | 0.3793 | extracted | met |
| dnl | at most 0.5 | LSB | 0.1393 |  |  |  | 0.3607 | extracted | met |
| sfdr | at least 36 | dBc | 42.99 | 43.02 | 42.86 | 42.98 | 6.858 | extracted | met |
| fullscale | 1.9 to 2.1 | mA | 2.006 | 1.99 | 1.984 | 2.026 | 0.07441 | extracted | met |
| settle_tt | at most 0.5 | LSB | 0.06928 |  |  |  | 0.4307 | extracted | met |
| settle | at most 0.5 | LSB | 0.06928 | 0.1149 | 0.4741 | 0.06961 | 0.02593 | extracted | met |
| power | at most 8 | mW | 6.583 |  |  |  | 1.417 | extracted | met |
| model_agreement | at most 3 | dB | 0.06521 |  |  |  | 2.935 | model and extracted | met |
| sfdr_2g | at least 36 | dBc | 42.58 | 41.21 | 38.6 | 42.52 | 2.596 | extracted | met (stretch) |
| glitch | at most 0.5 | pV*s | 0.1078 | 0.3451 | 0.49 | 0.1097 | 0.01001 | extracted | met (stretch) |
| logic_bench | at most 0 | count | 0 |  |  |  | 0 | RTL and model | met |
| logic_reset | at most 0 | count | 0 |  |  |  | 0 | RTL and model | met |
| flow_violations | at most 0 | count | 0 |  |  |  | 0 | routed front end | met |
| flow_slack_slow | at least 0 | ns | 0.0227 |  |  |  | 0.0227 | routed front end | met |
| flow_slack_fast | at least 0 | ns | 0.1536 |  |  |  | 0.1536 | routed front end | met |
| latch_delay | at most 300 | ps | 157.7 | 247.7 | 250 | 115.7 | 50.03 | extracted | met |
| on_off_skew | at most 2 | ps | 0.4662 | 0.7422 | 1.14 | 0.2745 | 0.8603 | extracted | met |
| cell_skew | at most 5 | ps | 1.368 | 1.526 | 2.033 | 1.743 | 2.967 | extracted | met |
| group_skew | at most 2 | ps | 0.4845 | 0.7566 | 1.034 | 0.2228 | 0.9665 | extracted | met |
| ck_high_2g | 45 to 55 | percent | 48.05 | 47.09 | 46.48 | 49.5 | 1.477 | extracted | met |
| hold_margin | at least 0 | ps | 293.5 | 207.3 | 190.9 | 337.4 | 190.9 | extracted | met |
| setup_margin | at least 0 | ps | 36.91 | 70.6 | 79.3 | 25.76 | 25.76 | extracted | met |
| hold_margin_2g | at least 0 | ps | 100.7 | 22.24 | 6.647 | 140.8 | 6.647 | extracted | met |
| setup_margin_2g | at least 0 | ps | 89.55 | 119.7 | 126.2 | 74.24 | 74.24 | extracted | met |
| d_pin | at most 10 | fF | 8.126 | 7.756 | 7.767 | 8.454 | 1.546 | extracted | met |
| decoder_spread | at most 15 | ps | 35.71 |  |  |  | -20.71 | extracted | missed |
| dnl_nominal | at most 0.5 | LSB | 0.004068 |  |  |  | 0.4959 | extracted | met |
| hold_motion | at most 0.02 | LSB | 0.003363 | 0.0009765 | 0.0008786 | 0.003801 | 0.0162 | extracted | met |
| hold_motion_samples | at most 0.02 | LSB | 0.004289 |  |  |  | 0.01571 | extracted | met |
| model_weights | at most 0.5 | LSB | 1.211e-06 | 1.916e-07 | 6.969e-07 | 7.975e-06 | 0.5 | model and extracted | met |
| array_fullscale | 1.9 to 2.1 | mA | 2.007 | 1.991 | 1.994 | 2.026 | 0.07393 | extracted | met |

<!-- end of results -->

Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. Until then the items that are
not met or not built stand in [signoff/pending](signoff/pending) with their reasons, and
`signoff run` ends with `SIGNOFF OPEN`. They are:

- decoder_spread, the project's own row, missed after four recorded attempts and carried as out of
  reach ([doc/notes/decoder_timing.rst](doc/notes/decoder_timing.rst)). The master latches took
  the spread out of the cells' switching, and the hold and setup margins that it narrows are met at
  every corner at both rates.
- The ramp's settling at ss with VDDA at 1.08 V and VDDD at 1.32 V, a crossing run outside CI
  ([doc/notes/crossings.rst](doc/notes/crossings.rst)), and the parts not built yet: the unit
  resized under its switch and VBC from a replica loop, the drawn cells and clock, the model's
  messages for bad inputs, and the on-chip reference.

The stretch rows are printed and gate nothing, and signoff does not take them in its pending list,
so they are written here: SFDR at 2 GS/s and the midscale glitch impulse (see the table). Power is
within its row but above the plan's 6.3 mW budget, because VDDD takes 4.0 mW at tt against 3.6 mW,
and the output time constant is above the plan's 60 ps
([doc/notes/output_pole.rst](doc/notes/output_pole.rst)).

Every whole-circuit bench starts the cells at code 0 by an initial condition, because with CLK low
the master latches hold at the operating point and would leave every unit with both switches off
([doc/notes/start_state.rst](doc/notes/start_state.rst)). After power-up the output is not valid
within tens of nanoseconds, because IREF alone charges the bias decoupling and the unit gates on
VBN, and VBN and VBC overshoot before they settle.

Outside CI, each block's shortest bench ran at the other crossings of the supply and temperature
ranges ([doc/notes/crossings.rst](doc/notes/crossings.rst)). For the master latches the latch and
timing benches ran again there, and the 1 GS/s setup limit is missed at ff, 1.32 V and -20 C; the
static bench, the ramp and the tone were not run again at the crossings. Long spectra and the mismatch yield over 1000 samples run
on the model ([doc/longspec.rst](doc/longspec.rst)).

## Model

`model/piadac.sv` is the real-number SystemVerilog model of the macro for Icarus: the
pseudo-thermometer map, one current for each of the 63 units, an on and an off delay for each of
the ten cells, each cell's output conductance, and the single pole of each output
([doc/longspec.rst](doc/longspec.rst) gives its equations and parameter file). Its parameters come
from block runs at the corner made by the model benches themselves (`python/model_params.py`): the
cell currents and conductances from operating points of the extracted array and the bias, the loads
and output time constants from an AC run, and the delays from a whole-circuit transient. The
`model` bench runs the bin-61 tone on the model and on the transistors, both measured by the same
code, and the `weights` bench compares the model's cell weights with their nominal values, so that a
unit missing from the array moves a figure of the model.

## Front end

`rtl/piadac_frontend.sv` is the logic that a user places in front of the macro: a 6-bit register on
the rising edge of CLK, a synchronous reset to mid-scale code 32, and a format select.

| Port | Direction | Function |
|---|---|---|
| clk | in | the macro's CLK |
| reset | in | synchronous, active high; loads code 32 |
| twos_complement | in | 1: data is two's complement, converted by inverting the sign bit; 0: offset binary |
| data[5:0] | in | the sample |
| code[5:0] | out | to D5..D0 of the macro, straight from the register |

`python/logic_bench.py` runs the self-checking bench `rtl/piadac_frontend_tb.sv`, which drives the
front end and the model together and checks both the code and the model's settled output, and the
reset test. `python/flow_bench.py` takes the front end through the stock OpenROAD flow of the PDK
(`flow/`) at 1 GHz with the slow and fast corners and a 5 percent derate, with the outputs
constrained to the macro's data window (no hold time, stable 550 ps after the rising edge of CLK, into
the 10 fF that the d_pin row holds every D pin to).

## Layout

The drawn core is the array, `piadac_array`: the 63 units and a spare in an 8 by 8 common-centroid
grid inside a ring of 36 dummy units, 106.4 by 109.0 um. Each 8-unit cell has two units in each
quadrant, side by side in one row and point-symmetric about the centre, the 4-unit cell has one
unit in each quadrant, the 2-unit cell is a point-symmetric pair at the centre, and the 1-unit cell
sits next to it. OUTP and OUTN are balanced H-trees on metal4 and metal5, VBN, VBC and VSS are
straps along every row, and each cell's switch lines run as a pair between VSS shields.
`layout/array.py` places the PDK's PCells one at a time, `signoff run signoff/array.toml` checks DRC
and LVS and holds the array's own full-scale row on its extracted netlist (an operating point whose
log `python/post_op.py` reads, so that a fallback to a transient one fails the run), and every bench
of `signoff/piadac.toml` simulates that extracted netlist (capacitance only) in place of the
schematic array. The PNG below is made by `layout/plot.py`.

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
| `make static CORNER=ss` | the 64-code static transfer (a transient staircase with the clock running, since a DC sweep of the whole circuit stalls in gmin stepping) and its INL, DNL and full-scale current, at one corner or at every corner of a process |
| `make spectrum FS=1G BIN=61` | a coherent 128-sample tone and its SFDR and supply power (`FS=2G` for the stretch rate, `CORNER=` as above) |
| `make ramp`, `make glitch` | the 1 GS/s up-down ramp's settling error, and the midscale glitch impulse |
| `make timing`, `make latch` | block benches on the whole circuit: hold and setup margins at the master latch pins at 1 and 2 GS/s with the D and CLK pin capacitance, and the latch and driver delay, skew and CK's high phase at 2 GS/s |
| `make layout` | draws the array (`layout/array.py`) into `build/layout/piadac_array.gds`, which every bench then simulates as its extracted netlist |
| `make extract` | draws the array, runs `signoff run signoff/array.toml` (DRC, LVS and the array's own full-scale row) and writes the extracted netlist to `build/extracted/piadac_array.spice` |
| `make model`, `make weights` | the model benches at one corner: the bin-61 tone of the model against the transistors', and the model's cell weights |
| `make longspec` | long spectra over every odd bin at 1 and 2 GS/s and the INL, DNL and SFDR yield over 1000 mismatch samples, on the model with the parameters of the weights bench at tt (`PARAMS=ideal` for the ideal model) |
| `make logic`, `make flow` | the front end's Icarus bench and reset test, and its OpenROAD flow with the slow and fast slacks |
| `make test` | the tests of the measurement, model and front-end code |
| `make signoff` | `signoff run signoff/piadac.toml`, every row at every corner |
| `make datasheet` | `doc/datasheet.rst`, its plots and the README's results table from the last signoff runs (a fresh clone runs them first) |
| `python3 python/variants.py crossings` | the runs outside CI at the other crossings of the supply and temperature ranges (`doc/notes/crossings.rst`) |
| `python3 python/variants.py halved` | every bench at tt with its maximum time step and with half of it |

Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C, the headroom corner) and
ff_hot (1.32 V, 85 C).

## Pins

| Pin | Direction | Function |
|---|---|---|
| D5 .. D0 | in | offset-binary code on VDDD levels, at most 10 fF; may change from the rising edge of CLK (from 50 ps after it at 2 GS/s) and must be stable 550 ps after it at 1 GS/s (250 ps at 2 GS/s) |
| CLK | in | sample clock, 50 percent duty, at most 30 fF |
| IREF | in | 63.5 uA sunk from VDDA (full scale is 31.5 x IREF) |
| OUTP, OUTN | out | differential output, 200 ohm rsil load to VDDA on each; v(OUTN) - v(OUTP) rises with the code |
| VDDA | supply | 1.2 V, loads and bias |
| VDDD | supply | 1.2 V, decoder, latches, drivers and clock |
| VSS | ground | common ground |

## Tools

The project needs ngspice 45, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with the packages in
`requirements.txt`, KLayout's Python module (`klayout.db`, with the PDK's PCell library), Icarus
Verilog 13 (`iverilog` and `vvp`; version 12 can't compile the model), Yosys, OpenROAD and
OpenROAD-flow-scripts under `FLOW_HOME`, and `signoff`, the sign-off command of the design flow,
which judges every row of the specification from the project's benches at every corner and runs
DRC, LVS and extraction on the drawn array. `.ci/run` installs the Python and Debian packages,
checks the tools that come with the machine image, runs `make test`, draws the array with
`make layout`, runs `signoff run` on each configuration in `signoff/`, and builds the datasheet.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file: bias, decoder, latch, array, clock, and the top level `piadac.spice` |
| benches/ | plain ngspice testbenches, whole-circuit and block |
| python/ | measurement code (SFDR, INL and DNL, settling, glitch, raw files), the mismatch budget, the model's characterisation and runs, the logic and flow benches, and the datasheet |
| model/ | the real-number model and its Icarus testbench |
| rtl/, flow/ | the front end and its self-checking bench, and its OpenROAD flow configuration and constraints |
| layout/ | the array's drawing script and its plot |
| signoff/ | `piadac.toml` (the whole circuit), `array.toml` (the drawn array alone), the copy of the specification's limits, and `pending` |
| doc/ | the datasheet and its plots, the design review table, design notes, long-spectrum records and run times |
| tests/ | tests of the measurement, model and front-end code, their inputs in `tests/cases/` or built in code (`tests/conftest.py`), and the planted faults in `tests/faults/` |
