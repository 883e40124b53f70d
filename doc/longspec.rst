Long spectra and mismatch yield on the model
============================================

Records too long for the transistor benches are run on piadac's real-number model, which Icarus
Verilog 13 simulates in about a tenth of a second a record. ``make longspec`` measures the tone at
every odd bin of 128 at both sample rates and the INL, DNL and SFDR yield over 1000 mismatch
samples of the unit currents.

The model
---------

``model/piadac.sv`` holds the module ``piadac_model`` with the macro's pins CLK, D[5:0], OUTP and
OUTN, the outputs being real numbers. The code is captured at the falling edge of CLK and decoded
with the same pseudo-thermometer map as the circuit (cells 1 to 7 of 8 units, cells 8, 9 and 10
of 4, 2 and 1). Each cell turns after its own on delay when it steers toward OUTP and its own off
delay when it steers toward OUTN. Each unit carries its own current at the reference voltage
vref, and each cell adds its output conductance times the output's distance from vref. The
settled level of an output is the solution of

.. math::

   v = V_{DDA} - R \left( I + G (v - v_{ref}) \right)

over the cells steered to it, and the output follows that level with a single pole, evaluated
exactly as an exponential from the last switching event. At time zero every cell steers toward
OUTN and both outputs are settled. A cell whose input is unknown makes both outputs NaN until
every cell is known again.

Without a plusarg the model uses ideal values: 2.0 mA / 63 a unit, 200 ohm loads to 1.2 V,
vref 1.0 V, 60 ps on both outputs, 280 ps on and off delays and no output conductance.
``+params=FILE`` loads a parameter file instead. Lines starting with ``#`` are comments, values
are in SI units, and a missing, duplicated, unknown or unreadable line stops the simulation with
``$fatal``.

.. list-table::
   :header-rows: 1

   * - Line
     - Count
     - Meaning
   * - ``vdda V``
     - 1
     - load supply
   * - ``vref V``
     - 1
     - output voltage at which the unit currents are given
   * - ``rload OUTP OUTN``
     - 1
     - load resistance of each output (ohm)
   * - ``tau OUTP OUTN``
     - 1
     - time constant of each output (s)
   * - ``unit n A``
     - 63
     - current of unit n at vref. Units 1 to 8 form cell 1, 9 to 16 cell 2 and so on to cell 7,
       57 to 60 form cell 8, 61 and 62 cell 9, and 63 cell 10.
   * - ``cell k ON OFF G``
     - 10
     - on and off delay from the falling edge of CLK to the switch-pair crossing (s), and the
       whole cell's output conductance (S)

The ports are refreshed every picosecond and at every switching event by default. The testbench
``model/piadac_tb.sv`` sets the refresh step to zero and refreshes the ports itself at each
point it records, so every recorded value is exact.

Runs and measurement
--------------------

``python/model_run.py`` compiles the model and its testbench once per folder and runs them with
``vvp``. The tone run reproduces the transistor spectrum bench. CLK rises at zero with the given
period, code n = round(31.5 + 31.5 sin(2 pi b n / 128)) is launched 150 ps after the n-th rising
edge, and 136 periods are recorded at 64 points a period, which include the 32 resampling
instants of ``python/spectrum.py``. The SFDR is then measured as for the transistors, with 8
periods skipped, 128 measured and no window. The static run holds each code long enough for 50
time constants after the slowest cell has turned and returns the 64 differential levels, from
which ``python/linearity.py`` gives the endpoint INL and DNL.

.. list-table::
   :header-rows: 1

   * - Command
     - Figures
   * - ``python3 python/model_run.py tone --fs 1e9 --bin 61 --folder DIR [--params FILE]``
     - model_sfdr_db, model_spur_bin, model_fundamental_v
   * - ``python3 python/model_run.py static --folder DIR [--params FILE]``
     - model_inl_lsb, model_dnl_lsb, model_inl_worst_code, model_dnl_worst_code, model_lsb_mv

A compile error, a ``$fatal``, a missing or truncated output file and an unreadable or non-finite
value are errors with a non-zero exit.

``make longspec`` runs ``python/longspec.py`` with the parameters that the weights bench
characterises at tt (``signoff sim signoff/piadac.toml weights --corner tt``, run first when its
file is missing). ``PARAMS=ideal`` takes the model's ideal values instead, and ``PARAMS=FILE`` a
parameter file of its own. The first line printed names the parameters. It runs the tone at
the odd bins 1 to 63 at 1 and 2 GS/s, then draws 1000 mismatch samples (seed 20261). Every unit
current of a sample is its base value times 1 + sigma x, with x a standard normal draw and sigma
the 0.862 percent that ``python/budget.py`` gives for the 8 um by 2 um unit source. The cells'
delays and conductances keep their base values. Each sample runs the static levels and the
bin-61 tone at 1 GS/s. A sample passes when its largest INL and DNL are at most 0.5 LSB and its
SFDR is at least 36 dBc. The runs are spread over four processes, each with its own folder under
``build/longspec/``. The results go to ``build/longspec/spectra.csv`` and
``build/longspec/mismatch.csv``, with an error column in which a failed run is recorded, and any
failure makes the command exit non-zero after the summary.

Results
-------

The run recorded here was ``make longspec`` with the parameters characterised at tt from the
extracted array (cell currents 31.87 uA a unit, 86.5 ps and 87.3 ps output time constants, on and
off delays of 349.7 ps to 350.5 ps). It completed every one of its 64 tones and 1000 samples
without a failure, in 127 s of wall time on four processes on a machine busy with other jobs. An
earlier run of the same command without the plots took 147 s of wall time and 300 s of CPU time.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 GS/s
     - 2 GS/s
   * - lowest SFDR over the odd bins (dBc)
     - 42.27 at bin 63
     - 41.49 at bin 63
   * - largest spur at that bin
     - bin 7
     - bin 7
   * - SFDR at bin 61 (dBc)
     - 42.93
     - 42.28

.. image:: longspec_sfdr.png

With ideal values (``PARAMS=ideal``, a 60 ps pole) the model reads 43.05 dBc at bin 61 against
43.23 dBc for the bare zero-order hold of the same codes, because the pole attenuates the tone at
477 MHz by 0.12 dB more than the largest spur at bin 21. The measured 87 ps pole costs a further
0.12 dB, and more at 2 GS/s, where every tone lies twice as high in frequency.

.. list-table::
   :header-rows: 1

   * - Mismatch, 1000 samples
     - INL
     - DNL
     - SFDR, bin 61
   * - yield
     - 1.000
     - 1.000
     - 1.000
   * - worst sample
     - 0.136 LSB
     - 0.176 LSB
     - 42.77 dBc
   * - mean
     - 0.056 LSB
     - 0.064 LSB
     - 42.93 dBc

Every sample meets all three limits, so the combined yield is 1.000 as well.

.. image:: longspec_mismatch.png

Limits of these results
-----------------------

The parameters are those of the nominal circuit at tt. The model has no data path or latch
timing, and its delays are measured at 1 GS/s. It cannot show the late data and the runt latch clock
that cost the transistors their 2 GS/s SFDR at the slow corners, and its 2 GS/s figures assume
that the data always arrives in time. Mismatch is drawn for the unit currents alone. Only
128-sample records were run, at the odd bins.

Tests
-----

``tests/test_model.py`` compares the model's tone with an exact single-pole response of the
decoder map, for the ideal values and for unequal on and off delays in every cell. It checks the
ideal static levels (INL and DNL below 1e-6 LSB, peak outputs of 2.0 mA times 200 ohm), the DNL
that one changed unit current makes at the step where its cell turns on, the settled levels with
output conductance, the even-order spur of a cell whose on and off delays differ by 20 ps, and
that a garbled, incomplete or duplicated parameter file and a garbled output file fail. The tests
take about three seconds.
