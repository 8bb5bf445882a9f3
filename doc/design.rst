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

Where the numbers come from
---------------------------

Every figure in this document and in the README names its bench and says whether it comes from the model, the schematic or an extracted layout. Nothing is extracted yet.
