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

where Gm is INT2's differential output current per differential input volt. A pair with one Rdeg between its sources has Gm = 2/(Rdeg + 2/gm), so Rdeg is trimmed on the ``int2_gm`` bench rather than taken from the formula. That bench measures Gm, I_D1 and I_D2 at the same corner, with a DAC1 copy and DAC2 itself held in their pulse state and steering into nodes at their operating voltages, and prints the effective ratio

    k2/k1 = I_D2 · C1 / (Gm · I_D1 · T)

with C1 at its drawn 12 pF. For the Gm of 2.499 µS measured at tt the design script gives I_D2 = 0.427 µA (``python3 -m harquen.design --gm 2.4986e-6``), and DAC2's widths are trimmed to that at tt. The figures below are from the ``int2_gm`` bench (schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - Gm (µS)
     - I_D1 (µA)
     - I_D2 (µA)
     - k2/k1
   * - tt
     - 2.499
     - 3.009
     - 0.428
     - 1.747
   * - ss_cold
     - 2.354
     - 2.755
     - 0.373
     - 1.766
   * - ff_hot
     - 2.659
     - 3.326
     - 0.492
     - 1.709

Away from tt the ratio moves by less than 2.5%, because Gm follows the resistor corner by about 6% and I_D2/I_D1 moves by about 4% the same way. The capacitor corner is not in these figures. A common RC factor ρ on R1·C1 and Rdeg·C2 scales the loop's effective k2/k1 by ρ, which the single-bit loop tolerates over ±20%.

Swings
------

``harquen/design.py`` runs the behavioural loop at -2 dBFS for RC factors 0.82, 1.0 and 1.2. With C1 = 12 pF, C2 = 5 pF and Gm = 2.5 µS the peaks per side are 194, 151 and 128 mV for x1 and 147, 70 and 43 mV for x2 (model). Both stay inside the ±0.2 V and ±0.15 V that OTA1 and INT2 are biased for. INT2 is biased so that each side carries twice its peak signal current plus I_D2, about 1.5 µA, and at the 388 mV differential peak of x1 its incremental Gm is still 0.993 of its small-signal value at every corner (``int2_gm``, schematic).

Blocks
------

.. list-table::
   :header-rows: 1

   * - cell
     - what it is
   * - ``harquen_bias``
     - A folded-cascode amplifier holds R_ref at VREF through six degenerated PMOS source units, whose gate line SOURCE_GATE also drives the DAC1 source units. A sink replica on R_ref's tap, held at the R_ref strings' midpoint by a small amplifier, sets SINK_GATE for the DAC1 sink units. VBN, VBP, both DAC1 cascode gates, a start-up kick and a two-stage Miller follower that holds VDUMP1 at VREF complete it.
   * - ``harquen_ota``
     - Two-stage Miller fully differential OTA for integrator 1, about 18 µA. NMOS input pair W=40u L=4u on a 4 µA tail, PMOS second stage at about 6 µA per side, 0.5 pF Miller capacitors with nulling resistors (17 MHz unity-gain crossing at tt), and resistive CMFB through 1.5 MΩ sense resistors bypassed by 0.22 pF.
   * - ``harquen_int2``
     - Degenerated NMOS pair (16u/1u, Rdeg = 1490 µm of rppd, 757 kΩ at tt, between the sources) on 1.5 µA tails per side, folded into cascoded outputs on C2 = 5 pF per side. The tails, the top-source master and the CMFB tails all mirror one local line (VT): a 0.3 µA VBP slave into a wide diode near weak inversion. The tails then need little room at the low x1 peak, and the 3 µA top sources keep a fixed ratio to them at every corner, so the PMOS cascode still carries current at ss_cold when x1 is at its peak and DAC2 sinks from the same side. The PMOS cascode sources (DHP, DHN) and the NMOS cascode sources (DLP, DLN) are brought out for DAC2. The cascodes are small and short (4u/0.35u PMOS, 4u/2u NMOS), so that a DAC2 step reaches the output within 10 ns. The NMOS cascode gate is a replica of the cascode standing on an rppd resistor, which holds DLP and DLN at about 0.24 V at every corner, because the bias current times the resistance does not follow the corner. Its DC gain is 42.9 to 44.4 dB at tt, ss_cold and ff_hot (``int2_gm``, INT2 schematic, DAC2 extracted), below the 50 dB of the plan (see the design failure notes). INT2 and DAC2 together draw 2.5 µA more than in the first cut, and the modulator takes 52.5 µW at tt (``loop_pos``, schematic).
   * - ``harquen_quantizer``
     - StrongARM latch with a 3u/2u input pair, two inverters per side and a NAND SR latch. It evaluates while CKQ is high.
   * - ``harquen_dac1``
     - PMOS source and NMOS sink of 3 µA, each of three separate units above their own R1 unit, on the bias cell's gate and cascode lines. Each unit drives a cascode of its own, which conducts all the time, the cascode drains of a side join at SP or SN, and three PMOS switches per side go from there to VGP, VGN and VDUMP1. The N drives reach no device of DAC1.
   * - ``harquen_dac2``
     - PMOS source and NMOS sink of 0.43 µA, their widths trimmed at tt to the measured Gm, each with three branches of a minimum-size switch above a 0.6u/0.3u cascode. Its PMOS source pushes into INT2's NMOS cascode sources and its NMOS sink pulls from INT2's PMOS cascode sources, and each dumps into a replica node of its own. A keeper on every switch node (a 0.15u/20u PMOS on VBP on the P side, and on the N side a 0.45u/10u NMOS that copies the VK diode 1:1, whose current comes from a PMOS like the P keepers) keeps every cascode conducting, so that no switch node floats while its branch is idle and each comes back within a period after its branch turns off. Each keeper carries 39 to 64 nA over the three corners (a scratch operating point of the schematic with the outputs held at 0.3 V and VDD - 0.3 V, not committed). Each cascode gate comes from a self-biased (Sooch) stack: a diode replica of the cascode on a long device in triode. With this stack the switch node follows the current source's Vdsat, which grows with temperature, where the former stack of two diodes fell with temperature and left no room at one corner or the other.
   * - ``harquen_dacdrv``
     - Clock buffer, CKQ for the quantizer, a latch that takes the bit only while the pulse switches are off, and make-before-break drives for both DACs (about 2 ns of overlap on every edge).

In the first cut every DAC branch had its switch below a cascode of its own. The node between them floats while its branch is idle and sinks by an amount that depends on how long the branch has been idle, so the charge that refills it depends on the previous bit. With the degenerated DAC1 units and their larger cascodes this put DAC1's pulse-charge step at 0.094% (ss_cold, extracted). DAC1 now keeps its cascodes conducting and switches at its outputs, so that no node floats in any phase, and its step on ``dac_isi`` is -0.0045% (tt), -0.0038% (ss_cold) and -0.0144% (ff_hot) with the drawn cells extracted. The switches sit at about 0.6 V, where an NMOS with its bulk at VSS has too little overdrive at ss_cold (115 mV of drop at 3 µA for 2u), so the sink side's switches are PMOS too, on the P drives, each side's three in one well on its common node. They drop 14 mV at ss_cold.

DAC2 could not take the same rewire. With its switches at its outputs, the make-before-break overlap (1.85 ns at tt) joins each dump replica to an output for a moment, and DAC2's replicas sit 0.15 to 0.3 V from INT2's cascode sources, because their own current sources need that room. The charge then follows the outputs' voltages. DAC2 therefore keeps its switches above its cascodes, with a keeper on each switch node. When a branch turns off, its cascode recharges the switch node until its current falls to the keeper's, in weak inversion with a time constant of about C·nU_T/I_keeper, so whatever is left of that recovery when the next pulse starts is drawn in that pulse and carries the last bit. Each N keeper carries what a P keeper does, which brings its node back well within a period even with slow transistors at 85 °C, where the recovery is slowest. Its step on ``dac_isi`` at every corner, and with slow transistors and wcs passives at 85 °C, is in the datasheet's results. The keepers' constant currents are equal on both outputs, so INT2's common-mode loop takes them, and ``int2_gm`` reads I_D2 as the step of each output between the state that feeds it and the one that does not. The N keepers take their current from INT2's PMOS cascodes, which carry least at the x1 peak while DAC2 sinks from the same side. A DAC2 step settles in 7.33, 7.39 and 8.03 ns at tt, ss_cold and ff_hot, and in 9.87 ns with slow transistors at 85 °C and 1.08 V (``int2_gm``, INT2 schematic, DAC2 extracted), against the 10 ns aimed at.

Bias and DAC1 reference chain
-----------------------------

Because I_D1·R1 = VREF, a relative noise δ of the DAC1 source current or of the sink current reaches the input as 0.6 V·δ, and one that both share as 1.2 V·δ. So every device that sets a DAC1 current works with 0.2 V of rppd degeneration, the source and the sink share as little as possible, and the one amplifier that both share is sized like OTA1's input stage. A degenerated device's white noise is that of its resistor, 4kT/(I·V_R), and its flicker falls by about (1 + gm·R_s). Every resistor of the chain is R1's own unit (rppd, w = 0.5 µm, l = 393.5 µm, 200 kΩ) or a string of them, so every current is VREF over a number of R1 units and the DAC gain tracks R1 at every corner. Every device wider than 10 µm is drawn with fingers of 10 µm or less.

Figures in this section are from the schematic, on the bench named with each. The noise bench holds two bias cells, one feeding DAC1 alone and one feeding OTA1 and INT2, so that each cell's noise is weighted by where it goes.

Source side
~~~~~~~~~~~

A DAC1 source unit is a PMOS of 64u/10u (eight fingers of 8 µm) above one R1 unit, on the line SOURCE_GATE. The master is six such units whose drains meet under one cascode on SOURCE_CASCODE, the DAC's own P cascode gate, and feed ``rref``, which R_ref ties to VSS. R_ref is six strings of two R1 units from ``rref`` to the tap (their midpoint is ``mid``), and seven R1 units in parallel from the tap to VSS.

The bias amplifier holds ``rref`` at VREF and drives SOURCE_GATE directly. It is a folded cascode: an NMOS pair of 80u/10u (eight fingers) at 0.5 µA a side on a 1 µA tail from ``vbnc_m``, PMOS folding sources of the unit geometry above one R1 each (0.15 V at 0.75 µA), PMOS folding cascodes of 16u/2u, and an NMOS mirror of 2u/10u above one R1 each. The folding-source gate comes from a diode-connected copy of a folding source with its own R1, fed 0.75 µA from VBN. The folding-cascode gate comes from a diode copy of a folding cascode at its current density, below a string of six R1 units carrying 0.25 µA from VBN, so the folding nodes sit about 0.3 V under VDD at every corner. SOURCE_GATE carries the gates of eleven units and 10 pF of cmim to VDD, which set the master loop's dominant pole.

The loop corrects the master's own noise, so SOURCE_GATE carries the master's relative noise to every source unit one for one, plus the amplifier's input noise and the current noise of R_ref.

Sink side
~~~~~~~~~

The tap carries the master's 6 µA and the 1 µA of the sink replica, seven unit currents through seven R1 units in parallel, so it sits at 1 µA·R1 = VREF/3 = 0.2 V. The sink replica is a DAC1 sink unit's NMOS (40u/10u, four fingers) with no resistor and its source on the tap, and its gate is SINK_GATE. A DAC1 sink unit is the same NMOS above one R1 unit, so its source follows the replica's to 0.2 V and it carries 0.2 V/R1 = 1 µA.

The replica's current comes from a source unit on SOURCE_GATE (the feed) under a cascode on SOURCE_CASCODE, so that the feed works at the master's Vds. A small PMOS-input amplifier (16u/4u pair, bulks on their sources, 0.1 µA tail from VBP) drives SINK_GATE so that the replica's drain sits at ``mid`` (0.4 V), where SINK_CASCODE puts the sink units' drains. The replica loop is compensated by a Miller capacitor of 3 pF from SINK_GATE to the replica's drain, in series with one R1 unit that moves the capacitor's zero into the left half-plane.

Lines for the other blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~

VBP and VBN keep their densities. VBN is the gate of an N master of 1u/20u at 1 µA below a 8u/1u cascode on ``vbnc``, fed by a source unit on SOURCE_GATE. VBP is a 2u/10u PMOS diode fed 1 µA by a 1u/20u slave on VBN. The ``vbnc`` and ``vbnc_m`` lines and the VDUMP1 buffer stay as landed, except that the ``vbnc`` diode is 1.8u/1u, denser than the N cascode, to give the N master its Vds at ff_hot.

SOURCE_CASCODE is the gate of a dense PMOS diode (0.35u/0.5u, bulk on source) carrying 0.25 µA from VBN below a string of 6.5 R1 units. The diode needs more source-gate voltage than the DAC1 cascodes by an amount that grows with temperature, and this keeps the units' Vds above their Vdsat, which grows the same way. SINK_CASCODE is the gate of an NMOS diode of 3u/1u carrying 0.25 µA from VBP above a string of seven R1 units. The generators that sat inside DAC1 are removed.

Every bias term that does not reach DAC1 is common mode at OTA1 and INT2. On the ``noise`` bench the cell that feeds only OTA1 and INT2 adds less than 0.01 µVrms at every corner.

Start-up
~~~~~~~~

At power-up SOURCE_GATE sits near VDD and every current is zero. A node pulled up by an L=100u PMOS drives two weak NMOS kicks, one on SOURCE_GATE and one on the folding-source gate, and an NMOS whose gate is ``rref`` pulls the node low once the master carries about half its current. Without the second kick, the folding-source gate, which carries three unit gates and is charged only by its 0.75 µA sink, stayed high for about 10 µs after the ramp and left the amplifier with no folding current. ``bias_startup`` measures the settling after a 10 µs supply ramp with DAC1 in its dump state.

Ports
~~~~~

DAC1 lost its VBP and VBN inputs and both cells gained four lines. In ``harquen_bias`` the new ports follow VDUMP1, and in ``harquen_dac1`` they follow N_ZERO. Voltages are from the ``noise`` bench's operating point (schematic).

.. list-table::
   :header-rows: 1

   * - port
     - direction at the bias cell
     - description
   * - SOURCE_GATE
     - output
     - gate of the DAC1 source units, 0.41 V (ss_cold), 0.59 V (tt), 0.80 V (ff_hot)
   * - SOURCE_CASCODE
     - output
     - gate of the DAC1 P cascodes, 0.35 V (ss_cold) to 0.65 V (ff_hot)
   * - SINK_GATE
     - output
     - gate of the DAC1 sink units, 0.45 V (ss_cold) to 0.31 V (ff_hot)
   * - SINK_CASCODE
     - output
     - gate of the DAC1 N cascodes, puts the sink units' drains near 0.35 V

Devices
~~~~~~~

.. list-table::
   :header-rows: 1

   * - device
     - count
     - size
     - current
     - reason
   * - source unit (DAC1, master, feed, VBN feed)
     - 3 + 6 + 1 + 1
     - PMOS 64u/10u, eight fingers, over one R1
     - 1 µA
     - weak inversion for a low Vdsat, 640 µm² for flicker
   * - sink unit (DAC1) and sink replica
     - 3 + 1
     - NMOS 40u/10u, four fingers, units over one R1
     - 1 µA
     - weak inversion, 400 µm² for flicker and matching
   * - R_ref
     - 12 + 7
     - R1 units
     - 6 µA and 7 µA
     - 100 kΩ seen from ``rref`` with the tap at VREF/3
   * - bias amplifier pair
     - 2
     - NMOS 80u/10u, eight fingers
     - 0.5 µA
     - flicker, half current for the loop's phase margin
   * - folding sources and their gate diode
     - 2 + 1
     - PMOS 64u/10u over one R1
     - 0.75 µA
     - 0.15 V of degeneration, room for the folding cascode at ff_hot
   * - folding cascodes and their gate diode
     - 2 + 1
     - PMOS 16u/2u, two fingers, diode below six R1
     - 0.25 µA
     - folding nodes about 0.3 V under VDD
   * - mirror
     - 2
     - NMOS 2u/10u over one R1
     - 0.25 µA
     - small gates keep its pole near 1 MHz
   * - replica amplifier pair
     - 2
     - PMOS 16u/4u, bulk on source
     - 0.05 µA
     - room at 0.4 V input at ss_cold
   * - SOURCE_GATE capacitor
     - 1
     - cmim 81.6u × 81.6u (10 pF) to VDD
     -
     - phase margin of the master loop
   * - replica compensation
     - 1 + 1
     - cmim 44.7u × 44.7u (3 pF) and one R1, SINK_GATE to the replica drain
     -
     - Miller capacitor and its nulling resistor

The bias cell and DAC1 together draw 17.6 µA at tt against the landed 15.35 µA, 2.3 µA more (scratch operating point of the two cells with DAC1 steered to its bit-1 branches, schematic).

Headroom
~~~~~~~~

The tight stacks are the DAC1 source branch (R1, unit, cascode and switch between VDD and 0.6 V, which leaves 0.28 V for three devices at ss_cold) and, at ff_hot, the folded cascode's output branch and the N master under its cascode. ``bias_loop`` prints the smallest Vds - Vdsat over every bias device meant to be saturated (the start-up devices are not), and ``dac1_saturation`` the smallest over the DAC1 units and cascodes in the settled parts of a bit-1 pulse, the dump and a bit-0 pulse (59.4, 32.3 and 54.7 mV at tt, ss_cold and ff_hot, extracted).

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - tt
     - ss_cold
     - ff_hot
   * - smallest bias margin, mV (``bias_loop``)
     - 16.0 (N cascode)
     - 18.0 (N cascode)
     - 19.7
   * - smallest DAC1 margin through both phases, mV (``dac1_saturation``)
     - 60.0 (source unit)
     - 16.0 (N dump cascode)
     - 30.0 (source unit)
   * - master current against VREF over R_ref, % (``bias_loop``)
     - +0.092
     - +0.019
     - +0.194
   * - DAC1 gain, source and sink against VREF over R1, % (``dac1_current``)
     - +0.153
     - -0.033
     - +0.347
   * - settling after a 10 µs supply ramp, µs (``bias_startup``)
     - 4.0
     - 5.6
     - 6.8
   * - DAC1 pulse charge after a 1 minus after a 0, % (``dac_isi``)
     - +0.039
     - +0.076
     - +0.090

The DAC1 pulse charge step is within the specification's 0.1% on the schematic, but with little room at ff_hot, against 0.006% for the landed DAC1 with its small units. The shared drain node of the three source units now carries the drains of three fingered 64u/10u devices and rises by 45 mV at ff_hot while the branches change over (``dac_isi``, ``dac1_sp_rise_mv``), and the idle branches' switch-to-cascode nodes keep a voltage that depends on the last bit. Extraction added capacitance to both and took the step to 0.094% at ss_cold, and the rewired DAC1 above, with cascodes that always conduct and switches at its outputs, takes it below 0.015% at every corner (extracted).

The density of VBP and VBN against the landed cell was checked on a scratch operating point, with a copy of every slave geometry of OTA1, INT2 and DAC2 at 0.4 V of Vds on each cell's lines (schematic, no DAC load on the landed cell). VBN slaves carry -0.23% (tt), -0.51% (ss_cold) and -1.19% (ff_hot) against the landed cell, and VBP slaves +0.43%, -2.01% and +1.70%. The VBP diode works at its own Vsg of 0.5 to 0.7 V of Vds where the landed pass device worked near 0.35 V, which is most of the VBP figure at ss_cold.

The supply sweep of DR2 (``bias_supply`` at ss and -20 °C with wcs resistors, DAC1 steered to its bit-1 branches) gives:

.. list-table::
   :header-rows: 1

   * - VDD (V)
     - 1.00
     - 1.04
     - 1.08
     - 1.12
     - 1.16
     - 1.20
     - 1.24
     - 1.28
     - 1.32
   * - master error (%)
     - -0.006
     - +0.007
     - +0.019
     - +0.030
     - +0.040
     - +0.050
     - +0.058
     - +0.067
     - +0.075
   * - smallest bias margin (mV)
     - -23.4
     - 10.0
     - 18.0
     - 17.2
     - 16.5
     - 16.0
     - 15.5
     - 15.0
     - 14.5
   * - smallest DAC1 margin, bit-1 branches (mV)
     - -23.5
     - 10.0
     - 21.3
     - 25.7
     - 29.2
     - 32.0
     - 34.4
     - 36.6
     - 38.4

Below 1.04 V the DAC1 source stack runs out of room, but the master's error stays within 0.01% because every current is set by its degeneration.

Loops
~~~~~

``bias_loop`` breaks each loop at its high-impedance node by Blackman's impedance ratio, against a copy whose loop is opened at the amplifier's input by 1 F to ground: the master loop at SOURCE_GATE, opened at ``rref``, and the replica loop at SINK_GATE, opened at the replica's drain. The VDUMP1 buffer is measured as a unity-gain follower, as before. ``pm_deg`` is the lowest of the three margins.

.. list-table::
   :header-rows: 1

   * - loop (``bias_loop``)
     - tt
     - ss_cold
     - ff_hot
   * - master loop, crossing and phase margin
     - 206 kHz, 62.1°
     - 221 kHz, 58.7°
     - 187 kHz, 65.3°
   * - master loop, DC gain
     - 56.4 dB
     - 58.9 dB
     - 52.7 dB
   * - replica loop, crossing and phase margin
     - 518 kHz, 85.5°
     - 603 kHz, 91.3°
     - 458 kHz, 78.2°
   * - replica loop, DC gain
     - 47.9 dB
     - 47.7 dB
     - 48.0 dB
   * - VDUMP1 buffer, crossing and phase margin
     - 3.90 MHz, 75.8°
     - 3.78 MHz, 82.7°
     - 3.98 MHz, 68.6°

Noise
~~~~~

``noise`` counts xint1 and the bias cell of OTA1 and INT2 in full, and DAC1 and its bias cell gated (white noise at d = 0.5 and flicker at d² = 0.25 in power).

.. list-table::
   :header-rows: 1

   * - figure (``noise``)
     - tt
     - ss_cold
     - ff_hot
   * - in band, µVrms
     - 19.92
     - 18.74
     - 21.32
   * - white part, µVrms
     - 17.04
     - 16.08
     - 18.12
   * - flicker part, µVrms
     - 10.33
     - 9.63
     - 11.24

White noise dominates the chain. The largest terms at ff_hot are R1 at the input (6.6 µV each), OTA1's second-stage loads (5.3 µV each, flicker), the sink replica (4.5 µV counted), the bias amplifier pair (4.3 and 4.2 µV) and each DAC1 unit's R1 (3.7 µV). The bias cell that feeds DAC1 gives 12.9 µV and DAC1 itself 10.1 µV at ff_hot, OTA1 and R1 13.7 µV.

Crossings
~~~~~~~~~

At 85 °C and 1.08 V (a crossing of the specification's ranges, scratch operating point of the two cells, schematic) the SOURCE_CASCODE generator's temperature slope overshoots: the master's cascode and the conducting DAC1 P cascode are 82 mV (ff), 60 mV (tt) and 30 mV (ss) out of saturation, and the SOURCE_CASCODE diode's VBN sink 10 to 26 mV. The source current still follows its degeneration, at +0.12% (ff), +0.09% (tt) and +0.05% (ss) against VREF over R1, and the master at +0.12%. The units stay saturated there. This is a listed case, and a generator whose slope flattens at the low supply would cure it. Its effect on the DAC1 pulse charge (``dac_isi``) has not been run. At ss, -20 °C and typical resistors every device is saturated.

Aims closed by their effect
---------------------------

The VDUMP1 buffer takes 82 ns to come back within 1 mV after a 1 µA, 5 ns spike (``vdump1_spike``, schematic, tt), against the 20 ns aimed at. We keep it, because DAC1's pulse current moves by at most 1.5e-4 % per volt of VDUMP1 (``dac_isi``, schematic, every corner), so the spike's 28 mV excursion moves a pulse charge by about 4e-6 %, far below a tenth of the 0.1% limit of the pulse-charge row. ``dac_isi`` runs DAC1 on the real buffer, and its figure holds that effect in full.

Layout
------

The quantizer and both DACs are drawn in Magic, each by a script of its own in ``layout/`` on the drawing steps of ``layout/row.tcl``, and ``make layout`` writes their GDS to ``build/layout/``. The kit's device generator draws each transistor, and the scripts place, tie and wire them. Each cell is one row of devices with their diffusions on a common baseline. A Metal1 tap rail runs under each group of devices (VSS under the NMOS devices, the well's own net under the PMOS ones), and every other terminal is stacked up to a Metal3 stub that meets its net's Metal4 track in a channel just above the short devices. Devices of L=9.5u and more are turned, drain on top, and reach their tracks from above.

The quantizer's row is mirrored about the tail device MN0. The P-side devices (MN3, MP1, MP3, MP5 and the buffers and latch half on out_p) are on the right, and their N-side twins are flipped on the left, so that every twin net gets the same wiring. The input pair is split into halves of W=1.5u placed MN1a, MN2a, MN0, MN2b, MN1b between two dummies (A B tail B A), so both sides share one centroid and each has one half in each orientation. Twin nets run on adjacent tracks between VDD shields, with the latch's inner nodes int_p and int_n lowest.

.. image:: harquen_quantizer.png

DAC1 is drawn in three bands. The three source units (64u/10u, eight fingers of 8 µm) stand in a row between two dummies of their size, the three sink units (40u/10u, four fingers) likewise in a row lower down, and both rows are centred on one vertical axis. Between them lies the R1 array: eight rppd bars of w = 0.5 µm and l = 393.5 µm, turned to run along x at a pitch of 2 µm, in the order dummy, P1, N1, N2, P2, P3, N3, dummy from the top. Every bar spans the whole array, so a gradient along x reaches every unit's resistor alike, and along y the centroids of the source bars and of the sink bars each lie a sixth of a pitch from the array's middle. Each unit's source node (ps1 to ps3, ns1 to ns3) runs on Metal2 along a channel between its row and the array to a column at the array's right end, VDD and VSS reach the bars' left ends on Metal2 columns, and the dummy bars are tied to VSS at both ends. Magic writes rppd without EXTBlock, so ``layout/extblock.py`` adds it over each bar's pSD once the GDS is written.

Each DAC1 cascode stands over its source unit or under its sink unit and is fed from the unit's drain strap on Metal3. The P cascodes (5.33u/0.5u, two fingers) sit in wells of their own on their sources (pc1 to pc3), and the N cascodes (4u/1u, two fingers) on a VSS tap rail under the sink row. The three P switches stand in one well on SP beside the P cascodes, the three sink-side switches in one well on SN under the N cascodes, and Metal4 joins each pair of gates that takes one P drive. The outputs VGP, VGN and VDUMP1 run on Metal4 to Metal3 columns at the right. The N drives stay ports of the cell as small labelled pads, since no device of DAC1 takes them. Both unit rows are drawn by one procedure of the script. The cell is wide because of the 393.5 µm bars.

DAC2 keeps the first round's row. Its source (0.783u/10u) and sink (0.419u/20u) are single devices in the schematic, so each stands alone between its dummies, at the end of its row next to the switches. MBP3 (0.3u/12.5u) and MBD3 (0.15u/27u) are drawn flat rather than turned, and MBP1 sits in an n-well of its own on its source MP_REF. The PMOS cascodes, whose bodies are tied to their sources, sit in n-wells of their own, and each switch sits beside its cascode. The keepers lie flat, because turned ones crowded their Metal3 stubs and a turned 20 µm PMOS broke the well-tap spacing, and they lengthen the row. The switch nodes XP1 to XP3 and XN1 to XN3 run on tracks to their keepers and carry 13 to 24 fF. The turned NMOS devices (MRL1, MBN1, the sink and its dummies) reach 21.5 µm above the top of their VSS rail, beyond the 20 µm that the kit's latch-up rule LU.b allows from any part of an N+ diffusion to a substrate tie, so a tie column joined to that rail stands left of them over their full height, and no part of their diffusions is more than 8.3 µm from a tie. The device sizes are variables at the top of each DAC script.

.. image:: harquen_dac1.png

.. image:: harquen_dac2.png

``layout/plot.py`` draws the plots from the built GDS (``make plots``). Area and wiring come from ``signoff run`` on each cell's own configuration (``signoff/harquen_quantizer.toml``, ``signoff/harquen_dac1.toml``, ``signoff/harquen_dac2.toml``), which also holds its DRC, its LVS and one row on the extracted netlist. The kit's DRC deck there judges LU.b shape by shape and passes an N+ diffusion of which any part is within reach, so ``layout/latchup.py`` judges each part of every N+ diffusion outside an n-well of the three cells against the nearest substrate tie, by straight-line distance (``make latchup``, run by ``make test``); in the CI run of dec2a62 no part of any of the three cells is out of reach.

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
     - 33338 µm²
     - 1144 fF
     - ``pulse``, step of the pulse charge after a 1 against after a 0: 0.00051% (tt), 0.00052% (ss_cold), 0.00046% (ff_hot), within ±0.1%, met
   * - ``harquen_dac2``
     - 5376 µm²
     - 372 fF
     - ``pulse``, the same: 0.00051% (tt), 0.0000029% (ss_cold), 0.00063% (ff_hot), within ±0.1%, met

The DAC ``pulse`` benches drive one DAC alone with make-before-break drives from the bench (2 ns of overlap, 1 ns edges through 1 kΩ) and hold its outputs with voltage sources, so they leave out the driver and the integrators that the ``dac_isi`` bench includes. DAC2's bench takes VBP and VBN from copies of the bias cell's VBP diode and N master at 1 µA. DAC1's bench builds its four lines from the bias cell's own devices. SOURCE_GATE comes from a source unit over its own R1 under a P cascode into 0.6 V, and SINK_GATE from a sink unit over its own R1 with its drain at 0.4 V, each with its gate moved by a slow bench transconductor until its R1 drops 0.2 V (the bias cell's condition, VREF/3 over one R1). SOURCE_CASCODE and SINK_CASCODE come from the bias cell's diodes and R1 strings, fed a quarter of the current of a reference R1 at 0.2 V. The lines come out at 0.41, 0.60 and 0.80 V (SOURCE_GATE) and 0.44, 0.38 and 0.31 V (SINK_GATE) at ss_cold, tt and ff_hot. The datasheet gives both DACs' steps on ``dac_isi`` with all three drawn cells extracted. Before the rewire they were 0.049%, 0.094% and 0.093% (k1) and 0.098%, 0.106% and 0.089% (k2).

In the quantizer, the wiring triples the capacitance of the latch nodes, which slows the decision and raises the current. On the ``quantizer`` bench at tt the extracted cell decides in 4.00 ns against 1.04 ns, draws 0.83 µA against 0.26 µA and kicks back 4.95 mV against 5.11 mV. The trip point of the extracted quantizer lies between 0 and +0.25 mV at tt, from a scratch sweep of 25 decisions in 0.25 mV steps that is not committed.

Magic's extraction rules for this kit give an n-well no capacitance to the substrate, so the wells of DAC1's switches (on SP and SN) and cascodes (on pc1 to pc3), and DAC2's PMOS wells, carry less capacitance in the extracted netlists than in silicon.

With all three drawn cells extracted, both DACs rewired and the rest on the schematic (the clean-clone CI run of afd5656), ``loop_pos`` gives a bit-mean error of -0.0010 FS at tt, -0.0005 FS at ss_cold and -0.0015 FS at ff_hot, and 56.1 µW at tt. ``loop_neg`` gives +0.0024 FS at tt, +0.0015 FS at ss_cold and +0.0029 FS at ff_hot. Overload recovery takes 35, 49 and 19 periods.

The wire loads in ``spice/wire_loads.spice`` stand for the wires between the cells, and none of them belongs to a drawn cell alone, so all of them stay.

Schematics
----------

The OTA, quantizer, DAC1, DAC2, INT2 and driver schematics are drawn as wired circuits, devices placed by signal flow with VDD on top and VSS below, and labels only on ports, supplies, bias lines and the inner nets that the testbenches read by name (DAC1's sp, sn, pc1 to pc3 and nc1 to nc3, for example). They were turned from the earlier grids of labelled devices into wired sheets once, by scripts that have since been removed, and their netlists were unchanged by it: the sorted device lines are identical and netgen with the kit's setup reports "Circuits match uniquely" for each. The planted OTA fault was rebuilt against the redrawn OTA and gives the same netlist as before. The bias cell's schematic was redrawn from its grid the same way, with the same two checks. The schematics are the sources and are edited in xschem.

The ``int2_gm`` testbench reads DAC2's devices through replicas of the same sizes placed in the bench, whose terminals follow DAC2's nets through unity E sources that name the inner nets hierarchically (``xdac2.xp1``), because the extracted DAC2 renumbers its devices. A net missing from DAC2 leaves an E input floating and the operating point fails. ``dac_isi`` prints ``i_d2_ua`` from a static operating point of one DAC2 branch, which includes that branch's keeper current (0.475 µA at tt in the CI run of dec2a62), while the I_D2 behind k2/k1 is ``int2_gm``'s step between the state that feeds an output and the one that does not.

Where the numbers come from
---------------------------

Every figure in this document and in the README names its bench and says whether it comes from the model, the schematic or an extracted layout. The figures under Layout come from the extracted netlists, except where the schematic is named, and every other figure from the schematic.
