Harquen design notes
====================

Loop
----

Harquen is a second-order CIFB loop of two integrators with one comparator. The quantizer samples x2 on the falling CLK edge, and both DACs fire in the following high half of the clock and return to zero at the next falling edge. The pulse therefore starts half a period after the sample (α = 0.5) and ends at the next sample (β = 1).

For a rectangular DAC pulse from αT to βT, integrator 1 fed with k1 and integrator 2 fed with k2, the sampled pulse response at sample n ≥ 1 is

    h(n) = -(β - α) · (k1 · (n - (α + β)/2) + k2)

and we want it to equal the ideal -(n + 1), which is the pulse response of (2z - 1)/(z - 1)^2. Matching both terms gives k1 = 1/(β - α) and k2 = (1 + (α + β)/2)/(β - α). NRZ with no delay gives k1 = 1 and k2 = 1.5. Harquen's half-period pulse gives k1 = 2 and k2 = 3.5. The same compensation of a return-to-zero DAC's delay is worked in M. Park, "An Optical-Electrical Sub-Sampling Down-Conversion Receiver with Continuous-Time ΣΔ Modulation", Section 3.2.4. ``harquen/design.py`` solves the pair from the z-domain numerator (A z + B) and checks the result by sampling the continuous loop filter's pulse response with matrix exponentials. Its tests hold both cases and a pulse from 0.2 T to 0.7 T.

The comparator is scale-free, so only k2/k1 matters. DAC1 balances full scale, so I_D1 = VREF/R1 = 3 µA with R1 = 200 kΩ. DAC2 then needs

    I_D2 = (k2/k1) · Gm · I_D1 · T / C1

where Gm is INT2's differential output current per differential input volt. A pair with one Rdeg between its sources has Gm = 2/Rdeg. With the Gm measured on the ``int2_gm`` bench at tt (2.40 µS, schematic) this is 0.410 µA (``python3 -m harquen.design --gm 2.398e-6``). DAC2 delivers 0.451 µA at tt on the ``dac_isi`` bench (schematic), an effective k2/k1 of 1.92, 10% above the target. Trimming DAC2's width to the measured Gm is the next step. A common RC factor ρ on R1·C1 and Rdeg·C2 scales the effective k2/k1 by ρ, which the single-bit loop tolerates over ±20%.

Swings
------

``harquen/design.py`` runs the behavioural loop at -2 dBFS for RC factors 0.82, 1.0 and 1.2. With C1 = 12 pF, C2 = 5 pF and Gm = 2.5 µS the peaks per side are 194, 151 and 128 mV for x1 and 147, 70 and 43 mV for x2 (model). Both stay inside the ±0.2 V and ±0.15 V that OTA1 and INT2 are biased for.

Blocks
------

.. list-table::
   :header-rows: 1

   * - cell
     - what it is
   * - ``harquen_bias``
     - A bias OTA drives a PMOS pass device whose cascoded drain holds R_ref (two R1 units in parallel) at VREF, so the master carries 6 µA. VBP is the pass device's gate. A PMOS slave feeds the diode-connected NMOS master, whose gate is VBN. A start-up kick pulls VBP and the cascode gate down until the N side conducts. A two-stage Miller follower holds VDUMP1 at VREF.
   * - ``harquen_ota``
     - Two-stage Miller fully differential OTA for integrator 1, about 18 µA. NMOS input pair W=40u L=4u on a 4 µA tail, PMOS second stage at about 6 µA per side, 0.5 pF Miller capacitors with nulling resistors (17 MHz unity-gain crossing at tt), and resistive CMFB through 1.5 MΩ sense resistors bypassed by 0.22 pF.
   * - ``harquen_int2``
     - Degenerated NMOS pair (Rdeg = 600 kΩ between the sources) folded into cascoded outputs on C2 = 5 pF per side. The PMOS cascode sources (DHP, DHN) and the NMOS cascode sources (DLP, DLN) are brought out for DAC2. The cascodes are small and short (4u/0.35u PMOS, 5u/2.5u NMOS), so that a DAC2 step reaches C2 within about 10 ns, and the gain comes from L=40u sinks.
   * - ``harquen_quantizer``
     - StrongARM latch with a 3u/2u input pair, two inverters per side and a NAND SR latch. It evaluates while CKQ is high.
   * - ``harquen_dac1``
     - PMOS source and NMOS sink of 3 µA, each of three separate unit devices, each with three branches of a switch below a cascode, to VGP, VGN and VDUMP1.
   * - ``harquen_dac2``
     - The same structure at 0.43 µA with minimum-size switches and cascodes. Its PMOS source pushes into INT2's NMOS cascode sources and its NMOS sink pulls from INT2's PMOS cascode sources, and each dumps into a replica node of its own.
   * - ``harquen_dacdrv``
     - Clock buffer, CKQ for the quantizer, a latch that takes the bit only while the pulse switches are off, and make-before-break drives for both DACs (about 2 ns of overlap on every edge).

The DAC switches sit below a cascode in every branch, so the node between source and switch is pinned by the cascode gate whatever the destination does. This is what keeps the pulse charge after a 1 and after a 0 within 0.03% on the ``dac_isi`` bench (schematic, all three corners).

Layout
------

The quantizer and both DACs are drawn in Magic, each by a script of its own in ``layout/`` on the drawing steps of ``layout/row.tcl``, and ``make layout`` writes their GDS to ``build/layout/``. The kit's device generator draws each transistor, and the scripts place, tie and wire them. Each cell is one row of devices with their diffusions on a common baseline. A Metal1 tap rail runs under each group of devices (VSS under the NMOS devices, the well's own net under the PMOS ones), and every other terminal is stacked up to a Metal3 stub that meets its net's Metal4 track in a channel just above the short devices. Devices of L=9.5u and more are turned, drain on top, and reach their tracks from above.

The quantizer's row is mirrored about the tail device MN0. The P-side devices (MN3, MP1, MP3, MP5 and the buffers and latch half on out_p) are on the right, and their N-side twins are flipped on the left, so that every twin net gets the same wiring. The input pair is split into halves of W=1.5u placed MN1a, MN2a, MN0, MN2b, MN1b between two dummies (A B tail B A), so both sides share one centroid and each has one half in each orientation. Twin nets run on adjacent tracks between VDD shields, with the latch's inner nodes int_p and int_n lowest.

.. image:: harquen_quantizer.png

In each DAC the source units and the sink units stand in a row between two dummies of their own size, so the units of one side share the row's centre. DAC1 has three units on each side (2u/10u PMOS, 1u/20u NMOS). DAC2's source (0.86u/10u) and sink (0.43u/20u) are single devices in the schematic, so each stands alone between its dummies, and a common-centroid array needs them split into units there first. The PMOS cascodes, whose bodies are tied to their sources, sit in n-wells of their own, and each switch sits beside its cascode, so that the node between them (XP1 to XP3, XN1 to XN3) is a short Metal1 bridge. The capacitance of these nodes sets DAC2's pulse step. The device sizes and unit counts are variables at the top of each DAC script.

.. image:: harquen_dac1.png

.. image:: harquen_dac2.png

``layout/plot.py`` draws the plots from the built GDS (``make plots``). Area and wiring come from ``signoff run`` on each cell's own configuration (``signoff/harquen_quantizer.toml``, ``signoff/harquen_dac1.toml``, ``signoff/harquen_dac2.toml``), which also holds its DRC, its LVS and one row on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - wiring
     - row of its own configuration, extracted (schematic)
   * - ``harquen_quantizer``
     - 1274 µm²
     - 211 fF
     - ``decide``, ±1 mV at 0.6 V: 4.21 ns (tt), 6.96 ns (ss_cold), 3.37 ns (ff_hot), at most 100 ns (1.25 ns at tt)
   * - ``harquen_dac1``
     - 1719 µm²
     - 130 fF
     - ``pulse``, step of the pulse charge after a 1 against after a 0: 0.0013% (tt), -0.00004% (ss_cold), 0.020% (ff_hot), within ±0.1% (0.0012, -0.00001, 0.020%)
   * - ``harquen_dac2``
     - 1326 µm²
     - 92 fF
     - ``pulse``, the same: 0.084% (tt), 0.086% (ss_cold), 0.080% (ff_hot), within ±0.1% (0.035, 0.037, 0.032%)

The DAC ``pulse`` benches drive one DAC alone with make-before-break drives from the bench, take its bias lines from diode-connected unit devices at 1 µA and hold its outputs with voltage sources, so they leave out the integrators that the ``dac_isi`` bench includes. With all three drawn cells extracted, ``dac_isi`` gives k2 steps of 0.067% (tt), 0.072% (ss_cold) and 0.054% (ff_hot), and k1 steps of 0.0068%, -0.0004% and 0.0051%, against 0.032% and 0.0059% at worst on the schematic.

In the quantizer, the wiring triples the capacitance of the latch nodes, which slows the decision and raises the current. On the ``quantizer`` bench at tt the extracted cell decides in 4.00 ns against 1.04 ns, draws 0.83 µA against 0.26 µA and kicks back 4.95 mV against 5.11 mV. The trip point of the extracted quantizer lies between 0 and +0.25 mV at tt, from a scratch sweep of 25 decisions in 0.25 mV steps that is not committed.

Magic's extraction rules for this kit give an n-well no capacitance to the substrate, so the wells of the DAC PMOS cascodes, which sit on the switch nodes XP1 to XP3 and on DAC2's DHR, carry less capacitance in the extracted netlists than in silicon.

With all three drawn cells extracted and the rest on the schematic, ``loop_pos`` gives a bit-mean error of -0.0024 FS at tt, -0.0015 FS at ss_cold and -0.0029 FS at ff_hot, and 50.2 µW at tt. ``loop_neg`` gives +0.0039 FS at ss_cold and +0.0068 FS at ff_hot.

The wire loads in ``spice/wire_loads.spice`` stand for the wires between the cells, and none of them belongs to a drawn cell alone, so all of them stay.

Where the numbers come from
---------------------------

Every figure in this document and in the README names its bench and says whether it comes from the model, the schematic or an extracted layout. The figures under Layout come from the extracted netlists, except where the schematic is named, and every other figure from the schematic.
