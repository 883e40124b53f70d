Front end: port timing at the slow corner
=========================================

The front end is one register stage, six flops on the rising edge of clk with a synchronous reset
to code 32 and the input-format select ahead of them. It is taken through the stock OpenROAD flow
for ihp-sg13g2 and timed on the routed layout at the platform's slow Liberty corner (1.08 V,
125 C) and fast corner (1.32 V, -40 C), with derates of 0.95 early and 1.05 late.
``python3 python/flow_bench.py`` (or ``make flow``) runs the flow and prints the route violations
and, at each corner, the worst of setup, hold and pulse-width slack. A run takes about 50 s.

Constraints
-----------

Every port budget counts from the mean clock arrival at the front end's registers.

.. list-table::
   :header-rows: 1

   * - Ports
     - Maximum
     - Minimum
     - Other
   * - code[5:0] to the macro's D pins
     - 0.6 ns (D stable 400 ps after the macro's clock edge)
     - 0 ns (the macro needs no hold)
     - 88 fF load
   * - data[5:0], reset, twos_complement
     - 0.4 ns (a user register with no logic after it)
     - 0.1 ns
     - driven by sg13g2_buf_4

The output budgets put one rule on the integration. The macro's CLK pin must be on the same
balanced clock tree as the front end's registers, so that its rising edge is the mean clock
arrival at those registers.

The 88 fF load was measured. Each D pin of the macro drives the decoder's true-line input inverter
(3.4 um NMOS, 8 um PMOS) and its complement-line input inverter (7 um NMOS, 29.4 um PMOS). A
scratch ngspice deck of the decoder alone, with ss transistors at 1.08 V and 85 C, drove each D
pin in turn with a 100 ps ramp from 0 to VDDD and back, and integrated the source current over
each edge. Every pin drew the charge of 87.2 fF over the swing, on rising and falling edges alike.
The top-level netlist has no wire estimate on D, so the value was rounded up to 88 fF. The deck was
not kept.

Attempts on the slow corner
---------------------------

The first cut constrained the outputs against clk at its port, so the whole clock tree counted
against the 400 ps window. Each attempt below was a whole run of the flow with the change named
and the ones above it. Slacks are in ns.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - route_violations
     - slack_slow_ns
     - slack_fast_ns
     - Worst output, slow
     - Worst input, slow
   * - First cut
     - outputs against clk at the port, 80 fF
     - 0
     - -0.303
     - 0.099
     - -0.303
     - -0.169
   * - 1
     - outputs from the mean clock arrival
     - 0
     - -0.169
     - 0.171
     - -0.062
     - -0.169
   * - 2
     - measured load, 88 fF
     - 0
     - -0.169
     - 0.171
     - -0.067
     - -0.169
   * - 3
     - repair free to size across cell footprints
     - 0
     - -0.169
     - 0.171
     - -0.067
     - -0.169
   * - 4
     - input budget 0.4 ns
     - 0
     - -0.069
     - 0.178
     - -0.069
     - 0.036

In the first attempt the outputs were given the same reference as the inputs, which cancels the
tree's latency on the output paths. The worst output path went from -0.303 to -0.062 ns. This
uncovered the input paths, which the first cut had missed by the same 0.169 ns behind its worse
output figure. Hold at the fast corner stayed met at 0.176 ns (0.190 ns in the first cut).

The measured load in the second attempt is 8 fF above the estimate, and the worst output path lost
5 ps. The fast corner's hold slack is 0.178 ns.

The platform sets MATCH_CELL_FOOTPRINT to 1, which limits timing repair to cells of one
footprint. The third attempt set it to 0. A first run with a plain assignment was overridden by
the platform's settings, and its figures repeated the second attempt. The run with the override in
place let repair choose any size, and it kept the same cells: sg13g2_dfrbpq_2 flops, sg13g2_buf_8
output buffers and sg13g2_buf_1 input buffers. The figures are those of the second attempt. The
configuration of the third attempt is the one in place, with 36 cells of logic and clock tree
(703.99 um2 without fill and tap cells).

The fourth attempt gave the inputs the budget of a user register on the same clock tree with no
logic after it: 0.30 ns of clock to output in the slow Liberty, lightly loaded, rounded up to 0.4 ns
for the wire. This asks more of the user than the first cut's 0.6 ns, which had left the user's
logic most of the cycle, and the datasheet states it. Every input path then meets, bit 5 with
0.036 ns. The output paths are untouched by it and miss by 0.069 ns, the best figure of the four
attempts, so flow_slack_slow stays in ``signoff/pending``.

Worst paths
-----------

The tables below are from the third attempt, with the 0.6 ns input budget. In the fourth the
output path of code[0] arrives at 0.713 ns against 0.644 ns required (tree 0.244, clock to output
0.301, port buffer 0.163, wire 0.005), and the input path of bit 5 meets.

The worst output path at the slow corner, from the final run, is that of code[1]. The capture
edge is the mean clock arrival (1.241 ns) less the 0.6 ns budget.

.. list-table::
   :header-rows: 1

   * - Part
     - Cell
     - Delay (ns)
   * - clock port and tree
     - two sg13g2_buf_8
     - 0.241
   * - clock to output
     - sg13g2_dfrbpq_2
     - 0.299
   * - port buffer into 88 fF
     - sg13g2_buf_8
     - 0.161
   * - wire to the port
     -
     - 0.006
   * - arrival against 0.641 required
     -
     - 0.708

The worst input path is data[5] into code[5], the only bit that passes the format select.

.. list-table::
   :header-rows: 1

   * - Part
     - Cell
     - Delay (ns)
   * - mean clock arrival, late, and input budget
     -
     - 0.241 + 0.600
   * - wire from the port
     -
     - 0.008
   * - port buffer
     - sg13g2_buf_1
     - 0.110
   * - format select
     - sg13g2_xnor2_1
     - 0.160
   * - reset
     - sg13g2_nand2b_2
     - 0.080
   * - arrival
     -
     - 1.199
   * - capture clock, early
     - two sg13g2_buf_8
     - 1.218
   * - setup time
     - sg13g2_dfrbpq_2
     - 0.188

The input paths of bits 0 to 4 miss by 0.059 to 0.076 ns, and every output by 0.063 to 0.067 ns.
At the fast corner the worst setup slack is 0.171 ns, the worst hold slack 0.178 ns and the worst
pulse-width slack 0.418 ns.

Why the slow corner does not close
----------------------------------

With the clock latency cancelled, each port path is cell delay against a window of 0.4 ns, and
the platform's cells at 125 C need more than that. A scratch OpenSTA script timed the shortest
paths alone with the slow Liberty, the derates, a 30 ps clock edge and no wire. The fastest output
path (sg13g2_dfrbpq_2 into sg13g2_buf_8 into 88 fF) takes 0.442 ns. The flop driving the pin itself
takes 0.472 ns, and sg13g2_buf_16 in place of sg13g2_buf_8 takes 0.448 ns. On the input side the
flop's setup time alone is 0.18 to 0.19 ns. With the fastest port buffer in each case, a port
buffer, one sg13g2_nor2b_1 and setup take 0.424 ns for bits 0 to 4, and a port buffer, the format
select, the reset gate and setup take 0.531 ns for bit 5. The layout adds wire and the derates on the clock tree, which cost the input
paths 0.023 ns because the launch counts from the late mean arrival and the capture from the early
tree.

Without port buffers bits 0 to 4 would fit (0.334 ns) and bit 5 still would not (0.429 ns). The
sign-off electrical check asks for a buffer at every digital port, so the flow's port buffers stay.

After the fourth attempt the output paths alone miss, and they can only close through a change
outside the front end's flow: a later setup limit at the macro's D pins, or a slow corner at the
macro's own 85 C. The setup limit of 400 ps leaves the macro 40.6 ps of setup margin at its slowest
corner, so it can't move by the 69 ps needed, and it is not moved. The platform's slow Liberty is at
125 C, 40 C above the macro's slowest corner, and this machine has no Liberty for ihp-sg13g2 at
85 C.

Fix: master latches in the macro
--------------------------------

The macro's cells now take each code at CK rising through a master latch (``doc/notes/master_latch.rst``),
so its setup limit moved to 550 ps after the rising edge of CLK at 1 GS/s, and its D pins carry at
most 10 fF (7.8 to 8.5 fF in the timing bench) instead of 88 fF. The SDC gives the outputs a maximum
output delay of the period less 0.55 ns into 10 fF. ``python3 python/flow_bench.py`` then reports
0.0227 ns of slack at the slow corner, where the worst path is now an input into the register (the
output paths keep 0.124 ns), 0.1536 ns at the fast corner and no route violation.
