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
     - A bias OTA drives a PMOS pass device whose cascoded drain holds R_ref (two R1 units in parallel) at VREF, so the master carries 6 µA. VBP is the pass device's gate. A PMOS slave feeds the diode-connected NMOS master, whose gate is VBN. A start-up kick pulls VBP and the cascode gate down until the N side conducts. A two-stage Miller follower holds VDUMP1 at VREF.
   * - ``harquen_ota``
     - Two-stage Miller fully differential OTA for integrator 1, about 18 µA. NMOS input pair W=40u L=4u on a 4 µA tail, PMOS second stage at about 6 µA per side, 0.5 pF Miller capacitors with nulling resistors (17 MHz unity-gain crossing at tt), and resistive CMFB through 1.5 MΩ sense resistors bypassed by 0.22 pF.
   * - ``harquen_int2``
     - Degenerated NMOS pair (16u/1u, Rdeg = 1490 µm of rppd, 757 kΩ at tt, between the sources) on 1.5 µA tails per side, folded into cascoded outputs on C2 = 5 pF per side. The tails, the top-source master and the CMFB tails all mirror one local line (VT): a 0.3 µA VBP slave into a wide diode near weak inversion. The tails then need little room at the low x1 peak, and the 3 µA top sources keep a fixed ratio to them at every corner, so the PMOS cascode still carries 0.37 µA at ss_cold when x1 is at its peak and DAC2 sinks from the same side. The PMOS cascode sources (DHP, DHN) and the NMOS cascode sources (DLP, DLN) are brought out for DAC2. The cascodes are small and short (4u/0.35u PMOS, 4u/2u NMOS), so that a DAC2 step reaches the output within 10 ns. The NMOS cascode gate is a replica of the cascode standing on an rppd resistor, which holds DLP and DLN at about 0.24 V at every corner, because the bias current times the resistance does not follow the corner. Its DC gain is 44.6 to 46.2 dB over the corners (``int2_gm``, schematic), below the 50 dB of the plan (see the design failure notes). INT2 and DAC2 together draw 2.5 µA more than in the first cut, and the modulator takes 52.5 µW at tt (``loop_pos``, schematic).
   * - ``harquen_quantizer``
     - StrongARM latch with a 3u/2u input pair, two inverters per side and a NAND SR latch. It evaluates while CKQ is high.
   * - ``harquen_dac1``
     - PMOS source and NMOS sink of 3 µA, each of three separate unit devices, each with three branches of a switch below a cascode, to VGP, VGN and VDUMP1.
   * - ``harquen_dac2``
     - The same structure at 0.43 µA, its widths trimmed at tt to the measured Gm, with minimum-size switches and 0.6u/0.3u cascodes. Its PMOS source pushes into INT2's NMOS cascode sources and its NMOS sink pulls from INT2's PMOS cascode sources, and each dumps into a replica node of its own. Each cascode gate comes from a self-biased (Sooch) stack: a diode replica of the cascode on a long device in triode. With this stack the switch node follows the current source's Vdsat, which grows with temperature, where the former stack of two diodes fell with temperature and left no room at one corner or the other.
   * - ``harquen_dacdrv``
     - Clock buffer, CKQ for the quantizer, a latch that takes the bit only while the pulse switches are off, and make-before-break drives for both DACs (about 2 ns of overlap on every edge).

The DAC switches sit below a cascode in every branch, so the node between source and switch is pinned by the cascode gate whatever the destination does. This is what keeps the pulse charge after a 1 and after a 0 within 0.06% on the ``dac_isi`` bench (schematic, all three corners).

Bias and DAC1 reference chain (proposed)
----------------------------------------

This is the chain proposed to replace the landed bias cell and DAC1 sources. It is not built yet. Its figures come from scratch ngspice decks that are not committed. Some hold single kit devices at their planned bias, and one holds the chain with every transistor and rppd real and the two amplifiers replaced by ideal noiseless ones, whose own noise is then added from their devices. The figures taken from the landed circuit are from the ``noise`` bench (schematic) and are marked so.

Because I_D1·R1 = VREF, a relative noise δ of the DAC1 source current or of the sink current reaches the input as 0.6 V·δ, and one that both share as 1.2 V·δ. So every device that sets a DAC1 current works with 0.2 V of rppd degeneration, the source and the sink share as little as possible, and the one amplifier that both share is sized like OTA1's input stage. A degenerated device's white noise is that of its resistor, 4kT/(I·V_R), and its flicker falls by about (1 + gm·R_s). All resistors below are R1's own unit (rppd, w = 0.5 µm, l = 393.5 µm, 200 kΩ), so every current is VREF over a number of R1 units and the DAC gain tracks R1 at every corner.

Source side
~~~~~~~~~~~

The master is six copies of the DAC1 source unit, a PMOS of 64u/10u above one R1 unit, on the line SOURCE_GATE. Their drains meet under one cascode on SOURCE_CASCODE, the DAC's own P cascode gate, so master and units work at the same Vds. The cascode feeds ``rref``, which R_ref ties to VSS. R_ref is six strings of two R1 units from ``rref`` down to a node we call the tap, and seven R1 units in parallel from the tap to VSS.

The bias amplifier holds ``rref`` at VREF. It is a folded cascode with an NMOS pair of 80u/10u at 0.5 µA a side, PMOS folding sources that are source units over two R1 units, PMOS folding cascodes and an NMOS mirror of 2u/10u over one R1 unit. Its output is SOURCE_GATE itself. A plain five-transistor amplifier does not fit at ss_cold, because its PMOS diode sits at about 0.50 V while the pair's sources sit at 0.43 V. A level shifter after it would not help, since the problem is inside the amplifier. The folded output can go down to about 0.25 V, so it drives the line directly. The loop corrects the master's own noise, so SOURCE_GATE carries the master's relative noise to every source unit one for one, plus the amplifier's input noise and the current noise of R_ref.

Sink side
~~~~~~~~~

The tap carries the master's 6 µA and the 1 µA of the sink replica, seven unit currents through seven R1 units in parallel, so it sits at exactly 1 µA·R1 = VREF/3 = 0.2 V and ``rref`` sees 100 kΩ. The sink replica is a DAC1 sink unit's NMOS (40u/10u) with no resistor and its source on the tap. The gate of the replica is SINK_GATE. A DAC1 sink unit is the same NMOS above one R1 unit, so its source follows the replica's source to 0.2 V and it carries 0.2 V/R1 = 1 µA, with no amplifier on the 0.2 V signal.

The replica's current comes from one more source unit on SOURCE_GATE (the feed). Noise of the feed current moves the sink current by only about a quarter of its relative value, because it enters through the replica's Vgs and through the tap's 20 kΩ against the 0.2 V of degeneration. An undegenerated weak-inversion NMOS cannot be a plain diode here, since at ff_hot its Vgs is 0.08 V against a Vdsat of 0.136 V. A small PMOS-input amplifier (16u/4u pair at 0.1 µA a side, bulks on their sources) therefore drives SINK_GATE so that the replica's drain sits at 0.4 V, the midpoint of the R_ref strings. The replica then works at Vds = 0.2 V, which is where SINK_CASCODE puts the sink units. This amplifier's noise only moves the replica's Vds, so it reaches the input attenuated to 0.05 of itself (chain deck).

Lines for the other blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~

VBP and VBN keep their densities. VBN comes from the landed N master cut to one finger of 1u/20u at 1 µA, the same density, below its cascode on ``vbnc`` and fed by one source unit on SOURCE_GATE. VBP is a 2u/10u PMOS diode at 1 µA, fed by a 1u/20u slave on VBN. The ``vbnc`` and ``vbnc_m`` lines and the VDUMP1 buffer stay as landed. SOURCE_CASCODE and SINK_CASCODE come from two 0.25 µA diode stacks in the bias cell that copy the units' drops, as the landed VCP generator does. The generators inside DAC1 are removed. The noise of SOURCE_CASCODE cancels to first order, because the master's cascode shares it and the loop corrects the master.

A copy of the landed noise bench with a second bias cell feeding only OTA1 and INT2 gives less than 0.001 µVrms from that cell (tt, scratch copy of the ``noise`` bench, landed schematic). Every bias term that does not reach DAC1 is common mode at OTA1 and INT2, so only the DAC1 lines matter to the noise row.

Start-up
~~~~~~~~

At power-up SOURCE_GATE sits near VDD and every current is zero. As in the landed cell, a node pulled up by a weak L=100u PMOS drives an NMOS kick that pulls SOURCE_GATE down until the VBN branch conducts, and an NMOS on VBN then pulls the node low and releases the kick. The amplifier tails hang on ``vbnc_m`` and wake up with VBN. SOURCE_GATE carries about 48 pF, and the folded cascode slews it at about 15 mV/µs, so the kick device must be weak enough to leave the line within about 0.1 V of its final value. This is the case to watch on ``bias_startup`` at ss_cold.

Ports
~~~~~

DAC1 loses its VBP and VBN inputs and both cells gain four lines. In ``harquen_bias`` the new ports follow VDUMP1, and in ``harquen_dac1`` they follow N_ZERO. The top level, the wire loads and every bench that places either cell follow the new port lists.

.. list-table::
   :header-rows: 1

   * - port
     - direction at the bias cell
     - description
   * - SOURCE_GATE
     - output
     - gate of the DAC1 source units, 0.29 V (ss_cold) to 0.67 V (ff_hot)
   * - SOURCE_CASCODE
     - output
     - gate of the DAC1 P cascodes, puts the unit drains 0.135 V below the units' resistor at ss_cold
   * - SINK_GATE
     - output
     - gate of the DAC1 sink units, 0.28 V (ff_hot) to 0.41 V (ss_cold)
   * - SINK_CASCODE
     - output
     - gate of the DAC1 N cascodes, puts the unit drains at 0.4 V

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
     - PMOS 64u/10u over one R1
     - 1 µA
     - weak inversion for 0.105 V of Vdsat at ss_cold, 640 µm² for flicker, its gates give SOURCE_GATE its dominant-pole capacitance
   * - sink unit (DAC1) and sink replica
     - 3 + 1
     - NMOS 40u/10u, units over one R1
     - 1 µA
     - weak inversion, 400 µm² for flicker and matching
   * - R_ref
     - 12 + 7
     - R1 units
     - 6 µA and 7 µA
     - 100 kΩ seen from ``rref`` with the tap at VREF/3
   * - bias amplifier pair
     - 2
     - NMOS 80u/10u
     - 0.5 µA
     - flicker, half current for the loop's phase margin
   * - folding sources
     - 2
     - PMOS 64u/10u over two R1
     - 0.75 µA
     - 0.3 V of degeneration keeps their noise about a quarter of the pair's in power
   * - mirror
     - 2
     - NMOS 2u/10u over one R1
     - 0.25 µA
     - small gates keep its pole near 1.4 MHz
   * - replica amplifier pair
     - 2
     - PMOS 16u/4u, bulk on source
     - 0.1 µA
     - room at 0.4 V input at ss_cold
   * - SOURCE_GATE capacitor
     - 1
     - cmim 5 pF to VDD
     -
     - phase margin of the master loop
   * - replica compensation
     - 1
     - cmim 1.5 pF, SINK_GATE to the replica drain
     -
     - Miller capacitor of the replica loop

The chain adds about 11 700 µm² of gate (most of it in the eleven source units and the bias amplifier pair), about 40 R1 units of rppd (about 8 000 µm²) and 6.5 pF of cmim. These are large devices, chosen because area is cheaper here than current or noise.

The supply current of the bias cell and DAC1 together goes from 15.35 µA (landed, tt) to about 16.8 µA: master 6, bias amplifier 1.7, feed 1, replica amplifier 0.2, VBN 1, VBP 1, ``vbnc`` 0.54, VDUMP1 buffer 1.78, start-up 0.06, cascode-gate generators 0.5, DAC1 units 3. That adds about 1.4 µA at tt.

Headroom at ss_cold
~~~~~~~~~~~~~~~~~~~

Vdsat is the model's ``vdss`` from the device decks at the device's own bias (ss, 1.08 V, -20 °C, wcs resistors). Each R1 drop is 0.2 V at every corner, because the currents are VREF over R1 units. The sink side is tightest at ff_hot, so its row is given there too.

.. list-table::
   :header-rows: 1

   * - stack
     - device
     - Vds (V)
     - Vdsat (V)
     - margin (mV)
   * - DAC1 source, VDD 1.08 V to VGN 0.600 V
     - R1
     - 0.200
     -
     -
   * -
     - source unit PMOS
     - 0.135
     - 0.105
     - 30
   * -
     - switch PMOS 2u/0.13u (on)
     - 0.013
     -
     -
   * -
     - cascode PMOS 16u/0.5u
     - 0.132
     - 0.099
     - 33
   * - DAC1 sink, VGP 0.600 V to VSS
     - cascode NMOS 24u/1u
     - 0.190
     - 0.095
     - 95
   * -
     - switch NMOS 2u/0.13u (on)
     - 0.010
     -
     -
   * -
     - sink unit NMOS
     - 0.200
     - 0.097
     - 103
   * -
     - R1
     - 0.200
     -
     -
   * - DAC1 sink at ff_hot
     - cascode, sink unit
     - 0.198, 0.200
     - 0.133, 0.135
     - 65, 65
   * - master, VDD to ``rref`` 0.600 V
     - source unit PMOS
     - 0.135
     - 0.105
     - 30
   * -
     - cascode, two fingers of 16u/0.5u
     - 0.145
     - 0.099
     - 46
   * - sink replica, tap 0.200 V to 0.400 V
     - replica NMOS
     - 0.200
     - 0.097
     - 103
   * -
     - feed PMOS (above one R1)
     - 0.480
     - 0.105
     - 375
   * - bias amplifier
     - tail NMOS on ``vbnc_m``
     - 0.43
     - 0.16
     - 270
   * -
     - pair NMOS
     - 0.20
     - 0.093
     - 110
   * -
     - folding source PMOS (above 0.3 V)
     - 0.15
     - 0.105
     - 45
   * -
     - folding cascode PMOS to SOURCE_GATE 0.286 V
     - 0.34
     - 0.10
     - 240
   * -
     - mirror NMOS (above 0.05 V)
     - 0.236
     - 0.117
     - 119
   * - bias amplifier at ff_hot
     - folding cascode to SOURCE_GATE 0.675 V
     - 0.195
     - 0.13
     - 65
   * - replica amplifier
     - pair PMOS, 0.4 V inputs
     - 0.37
     - 0.089
     - 281
   * - VBN and VBP
     - VBN feed PMOS (above one R1)
     - 0.334
     - 0.105
     - 229
   * -
     - VBN slave that feeds the VBP diode
     - 0.367
     - 0.254
     - 113

The DAC1 source stack is the tight one, with 63 mV to share between unit and cascode, so SOURCE_CASCODE must track the unit's Vdsat. The landed N master already reads 7 mV out of saturation at ff_hot, and its cascode gate needs the same care in the build.

Loops
~~~~~

The master loop has one high-impedance node, SOURCE_GATE, with about 40 pF of unit gates plus the 5 pF capacitor. The next poles, near 1 MHz, are ``rref`` (100 kΩ against about 1.5 pF) and the master's source nodes, where the gate capacitance bypasses the degeneration. With the pair at 1 µA a side the loop crossed at 440 kHz with 41° at tt, and neither a Miller capacitor to ``rref`` nor a capacitor across the R_ref strings helped. Halving the pair current and adding 5 pF brought it to the figures below. The thin-oxide gate leakage of the source units (about 10 nA at ff_hot) loads SOURCE_GATE and sets the loop's DC gain. The replica loop is a two-stage loop (replica amplifier, then the replica) with a Miller capacitor across the replica.

The figures come from scratch AC decks of the chain, with each amplifier as an ideal transconductor of its pair's gm from the device decks and everything else real. The folded cascode's internal poles are not in them.

.. list-table::
   :header-rows: 1

   * - loop
     - tt
     - ss_cold
     - ff_hot
   * - master loop, crossing and phase margin
     - 207 kHz, 70°
     - 258 kHz, 65°
     - 159 kHz, 75°
   * - master loop, DC gain
     - 66 dB
     - 74 dB
     - 57 dB
   * - replica loop, crossing and phase margin
     - 274 kHz, 62°
     - 278 kHz, 63°
     - 269 kHz, 60°

The VDUMP1 buffer is unchanged. At 57 dB the master's error from the leakage is about 0.1% at ff_hot. On the same decks the source and sink currents agree within 0.12% at every corner, and the source current is VREF/R1 within 0.02% at tt.

Noise budget
~~~~~~~~~~~~

Terms are input-referred, 10 Hz to 10 kHz, in µVrms, after the DAC weighting, which counts white noise (a device's total less its flicker) at d = 0.5 in power and flicker at d² = 0.25. Each row gives one device of its kind. The chain rows come from the chain deck's ``.noise`` (with every term of the bias amplifier counted twice, as its measured transfer to the input is 2.00) and from the amplifiers' device decks. The DAC1 cascodes, switches and cascode-gate generators are taken from the landed ``noise`` run (schematic) as an upper bound, because degeneration raises the units' output resistance about fivefold and their terms fall with it. R1 and OTA1 are from the landed run at full weight.

.. list-table::
   :header-rows: 1

   * - term
     - count
     - tt white
     - tt flicker
     - ss_cold white
     - ss_cold flicker
     - ff_hot white
     - ff_hot flicker
   * - DAC1 source unit, PMOS
     - 3
     - 1.63
     - 0.86
     - 1.49
     - 0.84
     - 1.78
     - 0.87
   * - DAC1 source unit, R1
     - 3
     - 3.36
     - 0.22
     - 3.30
     - 0.23
     - 3.41
     - 0.22
   * - DAC1 sink unit, NMOS
     - 3
     - 1.07
     - 0.73
     - 0.97
     - 0.71
     - 1.19
     - 0.76
   * - DAC1 sink unit, R1
     - 3
     - 3.48
     - 0.23
     - 3.41
     - 0.24
     - 3.52
     - 0.22
   * - master, PMOS
     - 6
     - 0.96
     - 0.50
     - 0.86
     - 0.48
     - 1.06
     - 0.52
   * - master, R1
     - 6
     - 1.97
     - 0.13
     - 1.90
     - 0.13
     - 2.04
     - 0.13
   * - R_ref above the tap
     - 12
     - 1.45
     - 0.10
     - 1.39
     - 0.10
     - 1.52
     - 0.10
   * - R_ref below the tap
     - 7
     - 0.32
     - 0.02
     - 0.34
     - 0.02
     - 0.29
     - 0.02
   * - feed, PMOS
     - 1
     - 0.83
     - 0.44
     - 0.69
     - 0.39
     - 1.02
     - 0.50
   * - feed, R1
     - 1
     - 1.72
     - 0.11
     - 1.53
     - 0.11
     - 1.96
     - 0.12
   * - sink replica
     - 1
     - 3.21
     - 2.20
     - 2.90
     - 2.13
     - 3.58
     - 2.27
   * - bias amplifier pair
     - 2
     - 3.54
     - 1.29
     - 3.00
     - 1.22
     - 4.20
     - 1.36
   * - bias amplifier folding source
     - 2
     - 1.69
     - 0.29
     - 1.29
     - 0.22
     - 2.25
     - 0.38
   * - bias amplifier mirror
     - 2
     - 1.63
     - 1.35
     - 1.33
     - 1.16
     - 2.00
     - 1.56
   * - replica amplifier pair
     - 2
     - 0.29
     - 0.19
     - 0.25
     - 0.18
     - 0.35
     - 0.20
   * - chain, root sum of squares
     -
     - 13.7
     - 4.3
     - 12.8
     - 4.0
     - 14.7
     - 4.5
   * - DAC1 cascodes, switches and their gate lines (landed, bound)
     -
     - 1.0
     - 2.1
     - 0.9
     - 3.1
     - 1.3
     - 2.8
   * - R1 pair (landed, full weight)
     - 2
     - 8.6
     - 2.3
     - 8.3
     - 2.3
     - 9.0
     - 2.3
   * - OTA1 (landed, full weight)
     -
     - 2.6
     - 8.6
     - 2.2
     - 7.9
     - 3.4
     - 9.6

The root sum of squares of everything is 19.2 µVrms at tt, 18.2 at ss_cold and 20.9 at ff_hot, against the specification's 30 and the 25 aimed at for ff_hot. White noise dominates the chain, and most of it is the units' own R1 resistors, which only a larger drop could lower and the source side has no room for. The next terms are the bias amplifier, which both sides share in amplitude, the master's resistors and R_ref. As a check on the hand values, the three source units give 6.7 µV weighted at ff_hot against 7.7 for an ideal 0.2 V degeneration, and R_ref with its tap gives 5.3 µV against 5.3 from its 4.5 µV static on the source side and 6.0 µV static through the tap.

Checks for the build
~~~~~~~~~~~~~~~~~~~~

The built cells must be run on ``noise``, ``bias_loop`` (which has to break the master loop at ``rref`` and the replica loop at the replica's drain), ``bias_startup`` and ``dac_isi`` at tt, ss_cold and ff_hot, with every bias and DAC1 device saturated in both DAC phases. The folded cascode's own poles, the start-up slew on SOURCE_GATE, the ISI of the larger source units' drain node and the 2% density check of every VBP and VBN slave against the landed cell are the open risks. A 60-sample mismatch deck of single units (tt, seed 7) gives a current sigma of 0.13% per source unit, 0.15% per sink unit and 0.14% per R1 unit. Combined by hand over the source and sink units, the master, the replica, the tap ratio, R_ref against R1 and the bias amplifier's offset, the DAC gain sigma is about 0.17%, against 0.7% allowed.

Where the numbers come from
---------------------------

Every figure in this document and in the README names its bench and says whether it comes from the model, the schematic or an extracted layout. Nothing is extracted yet. The figures of the proposed bias chain come from scratch decks of kit devices, as its section says, and are not schematic figures.
