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

The quantizer is drawn in Magic by ``layout/harquen_quantizer.tcl``, and ``make layout`` writes its GDS to ``build/layout/``. The kit's device generator draws each transistor, and the script places, ties and wires them. All devices stand in one row with their diffusions on a common baseline. A Metal1 tap rail runs under each section (VSS under the NMOS devices, VDD in the two n-wells), and every other terminal is stacked up to a Metal3 stub that meets its net's Metal4 track in a channel above the row.

The row is mirrored about the tail device MN0. The P-side devices (MN3, MP1, MP3, MP5 and the buffers and latch half on out_p) are on the right, and their N-side twins are flipped on the left, so that every twin net gets the same wiring. The input pair is split into halves of W=1.5u placed MN1a, MN2a, MN0, MN2b, MN1b between two dummies (A B tail B A), so both sides share one centroid and each has one half in each orientation. Twin nets run on adjacent tracks between VDD shields, with the latch's inner nodes int_p and int_n lowest.

.. image:: harquen_quantizer.png

``layout/plot.py`` draws the plot from the built GDS (``make plots``). The figures below are from the extracted netlist, except where the schematic is named for comparison.

.. list-table::
   :header-rows: 1

   * - figure
     - extracted
     - schematic
     - from
   * - area
     - 1316 µm²
     -
     - ``signoff run signoff/harquen_quantizer.toml`` (lvs)
   * - wiring capacitance
     - 215 fF
     -
     - the same run (pex)
   * - decision time, ±1 mV at 0.6 V
     - 4.30 ns (tt), 7.14 ns (ss_cold), 3.46 ns (ff_hot)
     - 1.25 ns (tt)
     - ``decide`` bench of ``signoff/harquen_quantizer.toml``
   * - decision time, ±1 mV at 0.6 V, tt
     - 4.09 ns
     - 1.04 ns
     - ``quantizer`` bench of ``signoff/harquen.toml``
   * - supply current, tt
     - 0.85 µA
     - 0.26 µA
     - the same
   * - kickback, tt
     - 4.96 mV
     - 5.11 mV
     - the same

The wiring triples the latch nodes' capacitance, which is what slows the decision and raises the current. The trip point of the extracted quantizer lies between 0 and +0.25 mV at tt, from a scratch sweep of 25 decisions in 0.25 mV steps that is not committed.

The tracks of X2P, X2N, CKQ, Q and QB inside the cell are part of the extracted netlist, while the wire loads in ``spice/wire_loads.spice`` stand for the wires between the cells. None of them belongs to the quantizer alone, so all of them stay.

Where the numbers come from
---------------------------

Every figure in this document and in the README names its bench and says whether it comes from the model, the schematic or an extracted layout. The quantizer figures under Layout come from its extracted netlist, and every other figure from the schematic.
