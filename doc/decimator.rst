Sinc3 decimator
===============

``rtl/harquen_sinc3.sv`` turns the modulator's 1-bit DOUT stream at 2.56 MHz into a signed word at 20 kHz, a sinc3 filter decimating by 128.

Structure
---------

It is a CIC filter of three integrators and three combs (Hogenauer). Each bit counts as +1 (DOUT = 1) or -1 (DOUT = 0). The three integrators run at the bit rate, and each takes this clock's sum from the one before it, so the chain has no delay of its own. A 7-bit counter marks every 128th clock. On that clock the three combs take the differences of the last integrator at the word rate, and the result is loaded into the output register, with ``valid`` high for that clock. All registers are 23 bits wide and wrap: the true result lies in -2^21 to +2^21, which fits in 23 bits, so the wrapping of the integrators cancels in the combs. There are 169 flip-flops: the counter (7), the integrators (3 x 23), the comb delays (3 x 23), the word (23) and ``valid``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``clk``
     - input
     - 2.56 MHz, the modulator's CLK
   * - ``rst_n``
     - input
     - asynchronous reset, active low; clears every register; released between clock edges
   * - ``dout``
     - input
     - the modulator's DOUT, read on the rising edge (it changes after the falling edge)
   * - ``data[22:0]``
     - output
     - the word, two's complement, held for 128 clocks
   * - ``valid``
     - output
     - high for one clock, from the rising edge that loads a new word

Word width and scale
--------------------

The word is the sum of the last 382 bits, as +1 or -1, weighted by the sinc3 impulse response (three 128-tap boxcars convolved, whose weights add up to 128^3 = 2^21). It is 23 bits, two's complement, and spans -2097152 (-2^21, all zeros) to +2097152 (+2^21, all ones), so one LSB is 2^-21 of full scale and the word is exact, with no rounding or saturation. Alternating ones and zeros give 0. Only +2^21 itself needs bit 21 with bit 22 clear; every other word fits in 22 bits.

Latency
-------

After ``rst_n`` rises, the rising edge that reads bit 128m + 127 (m = 0, 1, ...) loads word m, which covers bits 128m - 254 to 128m + 127; bits from before the reset count as 0, so the first two words are partial. The word's newest bit is read on the same edge that loads the word, so the logic adds no clock of delay. The filter's group delay is 3 x 127 / 2 = 190.5 bits (74.4 µs), and the first word that holds 382 bits after a reset is word 2, 384 bits (150 µs) after it.

Bench
-----

``benches/decimator.sh`` is the ``decimator`` command bench (``signoff sim signoff/harquen.toml decimator``, or ``make decimator``). It runs three steps in its run folder and exits non-zero if any of them fails to compile or run, or if a figure is missing:

1. The modulator stream: the real-number model (``model/``) on the parameters that its bench measured at tt, kept in ``tests/cases/harquen_model_tt.params``, with a -6 dBFS tone at 1015.625 Hz and its noise source on (seed 1), 33024 bits or 258 words.
2. ``benches/tb_sinc3.sv`` in Icarus (``iverilog -g2012``), the self-checking bench. It reads the stream from ``+bits=FILE`` (one 0 or 1 a line; a missing file, an empty one, an x or any other value stops it with an error) and first runs streams of its own: 1024 ones, 1024 zeros, 1024 alternating bits and 4096 random bits (fixed seed). Each stream starts after a reset in the middle of the run. The bench keeps every bit it has driven since the reset and, at each word, computes the reference as a direct convolution of the last 382 bits with the sinc3 impulse response, which it builds by convolving three boxcars of 128 ones (checked at h[0] = 1, h[190] = 12288, h[381] = 1), so the reference does not share the CIC's structure. Each word is compared with it, ``valid`` must be high on exactly every 128th bit and low otherwise, and in the known streams every full word must also equal its known answer (+2^21, -2^21, 0). It prints ``failures = N`` and ``checked = N``.
3. ``benches/tb_sinc3_reset.sv``, the reset test. The run starts with no reset, so every register is unknown (it checks that the outputs are, or it stops), and it feeds random bits. After 401 clocks ``rst_n`` falls a third of a period after a rising edge, stays low for three clocks and rises between edges. From the moment it falls, all 24 output bits are looked at 1 ns after every clock edge until 40 words have come out (10240 looks), and every bit that is x or z is counted in ``unknown_outputs = N``.

The figures of ``signoff sim signoff/harquen.toml decimator --out build/w/dec`` (Icarus 13):

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - result
   * - decimator_failures
     - ``decimator.failures``
     - 0
     - 0, met
   * - decimator_checked
     - ``decimator.checked``
     - at least 256
     - 314 (8 + 8 + 8 + 32 known and random, 258 from the modulator stream), met
   * - decimator_reset
     - ``decimator.unknown_outputs``
     - 0
     - 0, met

Planted fault
-------------

``tests/faults/decimator_short_register.patch`` makes the third integrator 22 bits instead of 23, so it keeps its sum only modulo 2^22 and some words come out 2^22 off. Its ``[[fault]]`` entry expects ``spec:decimator_failures`` to fail. Run by hand on a patched copy of the project through ``signoff sim ... decimator``, it gives failures = 151 of 314 words checked. Removing the reset of one comb register gives unknown_outputs = 5888 in the reset test; that case is not a planted fault.

Flow
----

``flow/decimator.sh [WORK]`` takes the decimator through ORFS's stock flow (``$FLOW_HOME``, default ``/opt/orfs/flow``) on ihp-sg13g2 with sg13g2_stdcell, in a work folder that must be under the project's ``build/`` (default ``build/flow/decimator``). ORFS's logs, objects, reports and results go there, and HOME is set to an empty folder of the run's own. It runs with two threads (``NUM_CORES = 2``) and takes about 5 minutes. The design configuration is ``flow/config.mk``:

- ``CORNERS = slow fast``, so the flow repairs at both corners with the platform's ``SLOW_LIB_FILES`` (1.08 V, 125 °C) and ``FAST_LIB_FILES`` (1.32 V, -40 °C), with ``HOLD_SLACK_MARGIN = 0.1`` ns.
- ``CTS_CLUSTER_SIZE = 8`` and ``CTS_BUF_DISTANCE = 100``, since Liberty's fanout limit of 8 binds the clock tree.
- ``FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2``, without decap cells.
- ``MAKE_TRACKS = flow/make_tracks.tcl``, with tracks on the cells' grid (0.48 µm in x, 0.42 µm in y on Metal1 to Metal5), and ``FASTROUTE_TCL = flow/fastroute.tcl``, which holds back 30% of each layer in global routing. With the platform's own tracks, a first run had been going for 12 minutes and was still in the detailed router's pin access when it was stopped; with these tracks the whole flow takes 5 minutes.
- ``ABC_AREA = 1``: at a 390.625 ns clock, synthesis maps for area (20430 µm² after synthesis against 25814 µm² when mapping for speed).
- ``CORE_UTILIZATION = 40``, ``PLACE_DENSITY = 0.6``.

``flow/harquen_sinc3.sdc`` has the 390.625 ns clock with 0.5 ns of setup uncertainty and the 5% derate (``set_timing_derate -early 0.95``, ``-late 1.05``, on every delay, clock paths too). ``dout`` and ``rst_n`` arrive 0 to 100 ns after the falling edge (100 ns is the quantizer's decision limit), and the outputs must be valid 100 ns before the next rising edge, with 20 fF of load.

After the flow, ``flow/sta_corner.tcl`` runs OpenSTA (in OpenROAD) on the routed result, ``6_final.odb`` with its extracted ``6_final.spef``, once for each corner, each time with only that corner's Liberty loaded. It reads the project's SDC and propagates the built clock tree, and it writes ``sta_slow.rpt`` and ``sta_fast.rpt`` with what ``check_setup -verbose`` finds, the worst setup and hold slack in ns, and the worst path of each.

``benches/decimator_flow.sh`` is the ``decimator_flow`` command bench (``make decimator-flow``). It runs the flow in its run folder and then ``python3 -m harquen.flowreport``, which prints:

- ``violations``: the route step's DRC errors plus its nets that break the antenna rule, from ORFS's metrics of detailed routing (``logs/.../5_2_route.json``);
- ``slack_slow_ns`` and ``slack_fast_ns``: the worse of setup and hold slack from that corner's report.

A report that is missing, or lacks a figure, or holds one that is not a finite number, or whose check_setup found anything, or that is not in ns, stops the bench with exit 1 before any figure is printed (``tests/test_flowreport.py``).

Results of ``signoff sim signoff/harquen.toml decimator_flow --out build/w/flow``:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - result
   * - decimator_route
     - ``decimator_flow.violations``
     - 0
     - 0 (the detailed router's fourth pass is clean: 292, 87, 42, 0), no antenna violation, met
   * - decimator_slack_slow
     - ``decimator_flow.slack_slow_ns``
     - at least 0
     - 0.4006 ns, hold (setup 87.93 ns), met
   * - decimator_slack_fast
     - ``decimator_flow.slack_fast_ns``
     - at least 0
     - 0.1667 ns, hold (setup 91.94 ns), met

The worst setup path runs from ``dout`` through the three integrator adders and the three comb subtractors into the top bit of the word register, 7.1 ns at the slow corner. Since ``dout`` arrives 100 ns after the falling edge, 95 ns before the capturing edge, that leaves 87.9 ns. Hold is tightest at the fast corner, on the counter's bit 0, which feeds itself through one inverter, with the 5% derate on both clock branches (common-path pessimism removed).

Area, from the flow's final report (``6_report.json``):

.. list-table::
   :header-rows: 1

   * - what
     - value
   * - standard cells (fill excluded)
     - 22045 µm², 1719 cells, of which 169 flip-flops (8279 µm²), 41 clock buffers and 23 clock inverters, 86 timing-repair buffers
   * - core
     - 50313 µm², 43.8% used
   * - die
     - 261 µm x 261 µm = 68121 µm², with the platform's 17.5 µm margin around the core for power rings
   * - routed wire
     - 27232 µm, 9230 vias

Limits
------

- The fill cells go in after detailed routing (ORFS's step 5_3), and nothing in this bench checks the layout again after them; no KLayout DRC or LVS was run on ``6_final.gds``.
- The combs work in the same clock as the integrators, so six 23-bit adders stand in one chain. That costs area (about 10800 µm² of logic against 8300 µm² of flip-flops) but no timing at this clock. A comb section that takes three clocks over one shared subtractor would be smaller.
- The stream comes from the real-number model, not from the transistors, whose loop runs are 159 bits long.
