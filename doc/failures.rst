Design failures
===============

Each entry is a failure met while designing, with its cause and its fix, grouped by block and then for the whole loop.

Integrator-1 OTA (harquen_ota)
------------------------------

CMFB railed at ss_cold
   The long PMOS diode of the CMFB put the error pair's drains at 0.36 V, which pushed the pair into triode and left 9 dB of common-mode loop gain. The CMFB diode and load devices were made shorter and wider (L=5u).

Input pair at the triode edge at ss_cold
   The second-stage PMOS needed more source-gate voltage than planned, because in this kit a W=40u PMOS needs about 0.1 V more than a W=20u one at the same current. The second stage became W=10u L=1u.

Gain of 62 dB, 58.9 dB at ff_hot
   The L=4u pair's intrinsic gain is only about 40, and 500 kΩ sense resistors loaded the second stage. The sense resistors became 1.5 MΩ.

Common-mode phase margin of 22°
   The long sense resistors made a pole with the error pair's gate and their own parasitic capacitance. 0.22 pF cmim bypasses across the sense resistors fixed it.

OTA1 load out of saturation during a DAC1 pulse at ff_hot
   The new saturation figure of ``ota_loop``, taken through a DAC1 pulse, found the VBP load M5 6 mV into triode at ff_hot, because the first-stage output rises while the second stage takes the pulse current, and M8's Vgs left only 0.39 V above it. The second-stage devices M8 and M9 went from W=4u to W=3u, which raises their Vgs and gives 9 mV at ff_hot, while the input pair keeps 13 mV at ss_cold. The differential margin stays at 61.7° or more (``ota_loop``, schematic).

Integrator 2 (harquen_int2)
---------------------------

Mirror ratios off by up to 2x, CMFB railed
   The model's width dependence gives a W=4u and a W=24u device different current densities at the same gate voltage. The mirrors now use equal finger widths (ng).

Collapse at ss_cold with a local low-voltage tail line
   Short-L mirrors were so sensitive to Vds that the tails reached the top current. The tails went back to the VBN line at L=20u.

Common-mode phase margin of 38°
   A pole at the sink gate line (about 2.5 pF) and a large NMOS cascode at the DL nodes. 0.6 pF feed-forward capacitors from each output to the sink gate line and a smaller cascode fixed it, with C2 trimmed so that each output still sees 5 pF.

DC gain of 43 dB
   The NMOS side's output resistance was too low. An L=20u cascode, L=10u sinks and a lower cascode gate voltage brought it above 50 dB.

Top sources and tails apart by 12% over corners
   In the first re-bias for the x1 range the tails moved to a new low-Vdsat line fed from VBP, while the top-source master stayed on a narrow VBN unit. At ss_cold the VBN unit fell by 22% and the VBP line by 10%, so with x1 at its peak and DAC2 sinking the PMOS cascode lost its current and DHP fell to 0.70 V. The master now takes one unit of the same line (VT), so the top sources and the tails keep their ratio.

Master cascode replica out of saturation at ff_hot
   M29 kept 43 mV of Vds against 149 mV of Vdsat at ff_hot, because the master's low Vsg there leaves less room than the top sources' Vds. M29 was removed. The master's larger Vds costs about 2% of top current through channel-length modulation, which the CMFB takes up.

NMOS cascodes out of saturation at ff_hot
   With the cascode gate from a strong-inversion diode, DL rose by 70 mV from ss_cold to ff_hot, because the Vgs of the moderately inverted cascode falls faster with temperature than the diode's. A wider diode moved DL without flattening it. The gate is now a replica of the cascode at its current density standing on an rppd resistor. The bias current times the resistance is the same at every corner, so DL stays at 0.24 V within 5 mV.

DAC2 step into DL took 9.9 ns at ff_hot
   The NMOS cascode's charge set the settling. Narrowing it at L=2.5u did not help, and a 4u/2u cascode brought it to 7.7 ns.

DC gain of 46 dB
   At 1.5 µA per tail and 3 µA per top source the output resistance falls with the current, and the NMOS side sets it (120 MΩ against 290 MΩ on the PMOS side at tt). Sinks of L=80u gave only 1.6 dB more, because the sink's Early voltage grows little beyond L=40u at its 0.24 V of Vds, and they took the CMFB margin to 45°. A longer NMOS cascode slows the DAC2 step past 10 ns. The gain stays at 44.6 to 46.2 dB, below the 50 dB of the plan.

DAC2 settling read on the time grid
   The bench took the last sample outside 5% on a 0.5 ns grid and gave 8.75 ns at every corner. It now interpolates the last crossing, and also steps with x1 at its -388 mV peak, where the PMOS cascode carries least.

Bias (harquen_bias)
-------------------

Drain and source swapped on every PMOS
   The first netlist placed the PMOS labels by the NMOS symbol's pin positions. The kit's PMOS symbol has D at the bottom and S at the top, so every PMOS was reversed. Labels now follow each symbol's own pin positions.

Start-up stuck at ss_cold
   With VBN low, the PMOS cascode gate floated high and cut off the cascodes, so a kick on VBP alone could not start the loop. A second kick device pulls the cascode gate low while starting.

Bias OTA short of headroom at ss_cold
   VBP is only 0.35 V there, the output-side pair device went into triode and I_ref fell 0.8%. The pair became W=1u L=25u and its tail moved to a lower-overdrive NMOS line, which brought the error to -0.23%.

N cascode in triode with the master at 0.45 V
   VBN is only 0.54 V, so the N master's Vds was lowered to about 0.39 V with a wider cascode.

Narrow-width error between master and slaves
   A single W=12u pass device gave a W=2u slave 9% too much current. The pass device is now fingers of the unit width, and so is every slave that must mirror it accurately.

R_ref not made of R1's unit
   R_ref was two rppd units of l=389u (197.7 kΩ) while R1 is l=393.5u (200 kΩ), a 1.2% gain error between the DACs and the input. R_ref is now two units of R1's own size.

VDUMP1 buffer 4 mV above VREF
   The follower's mirror ran at unequal Vds, and the virtual grounds sit at VREF within 1.5 mV, so the noise bench found them 5.4 mV from VDUMP1. A two-stage Miller follower whose output device runs at the mirror's current density brought the offset to 0.1 mV, with 74° of phase margin or more.

VDUMP1 buffer at 25° of phase margin
   The slow PMOS mirror pole sat near the crossing. A shorter mirror and output (L=1u) and a nulling resistor gave 74°.

VDUMP1 buffer offset of -0.5 mV from its sink
   Drain-induced barrier lowering made the L=20u sink carry 23% more than its width ratio, so the output ran off the mirror's density. A narrower sink (4u) brought it to 0.04 to 0.17 mV.

Five-transistor bias amplifier without room at ss_cold (scratch decks, proposed chain)
   With a weak-inversion NMOS pair at VREF the pair's sources sit at 0.43 V, and a PMOS diode load at 1.08 V sits near 0.50 V, which leaves the diode-side device well under its Vdsat of 0.09 V. A level shifter after the amplifier cannot cure this. The proposed bias amplifier is a folded cascode, whose folding nodes sit near 0.63 V and whose output reaches the low SOURCE_GATE directly.

Sink replica in triode at ff_hot (scratch decks, proposed chain)
   An undegenerated weak-inversion NMOS on the tap has a Vgs of 0.08 V at ff_hot against a Vdsat of 0.136 V, so as a plain diode it left the sink current 2.4% above the source current. A cascode on the diode does not fit. An NMOS follower as level shift either missed the window between the feed and the cascode, because its Vgs moves by 0.14 V from ss_cold to ff_hot, or without the cascode left the replica at 0.2 to 0.5 V of Vds and the sink current 0.4 to 2.1% low through drain-induced barrier lowering. A small amplifier now holds the replica's drain at 0.4 V, and the currents agree within 0.12%.

Tap moved by the replica's current (scratch decks, proposed chain)
   With R_ref's strings tapped at a third, the replica's 1 µA into the tap raised it by 21 mV and the source current fell 5.5%. The bottom of R_ref is now seven R1 units in parallel, one for each unit current that flows there, which puts the tap at exactly VREF/3 with one R1 in every sink unit.

Master loop at 41° with the full-current pair (scratch decks, proposed chain)
   The source units' gates give SOURCE_GATE about 40 pF, which was not enough against a 29 µS pair and the poles near 1 MHz at ``rref`` and at the master's source nodes. A Miller capacitor to ``rref`` and a capacitor across the R_ref strings lowered the margin further. The pair runs at half current with 5 pF on SOURCE_GATE, which gives 64° or more in the scratch AC decks.

Master loop at 58° on the built cell
   With the folded cascode's own poles the built master loop had 57.8° at tt with 5 pF on SOURCE_GATE. 10 pF gives 58.7° or more at the three corners (``bias_loop``).

Device points taken from single-finger devices (review of the proposed chain)
   The proposed sizes came from devices of 64, 80 and 40 µm in one finger, but the kit's lv model allows at most 10 µm per finger, and a fingered 64u/10u unit needs about 0.12 V less source-gate voltage at 1 µA. SOURCE_GATE is really 0.41 V (ss_cold) to 0.80 V (ff_hot), so with two R1 units under each folding source the folded cascode's output branch was about 38 mV short at ff_hot. Every device of the built chain is fingered, each folding source has one R1 (0.15 V), and the folding-cascode gate comes from a diode copy under an R1 string.

DAC1 source units out of saturation at ss_cold with a plain cascode-gate string
   A diode copy of the DAC1 cascode under 5.5 R1 units at 0.25 µA put the unit drains 0.33 V under VDD, which left the units 16 mV out at ss_cold and only 2 mV in at ff_hot. The diode was made dense (0.35u/0.5u), so that its extra source-gate voltage grows with temperature as the units' Vdsat does, and the string went to 6.5 units. The smallest DAC1 margin is now 16 mV at ss_cold (``dac1_saturation``).

Folding cascode 28 to 32 mV out at ff_hot
   Seven R1 units above the folding-cascode gate diode put the folding nodes 0.43 V under VDD at ff_hot, too low above SOURCE_GATE at 0.80 V. Six units raised them by about 60 mV and left the folding sources 34 mV in at ss_cold.

VBP slave cascode in triode at ss_cold
   A cascode on ``vbnc`` under the VBP diode had 90 mV too little room, because VBP is 0.37 V at ss_cold. The slave feeds the diode directly.

N master and its cascode out of saturation at ff_hot
   The landed ``vbnc`` diode (4.5u/1u) left the N master 24 mV out at ff_hot, and a narrower N cascode took the room from the cascode instead. A denser ``vbnc`` diode (1.8u/1u) gives both at least 16 mV at the three corners.

Replica loop at 38° of phase margin
   The Miller capacitor from SINK_GATE to the replica's drain made a right-half-plane zero near the replica's degenerated transconductance over the capacitance. One R1 unit in series with the capacitor and a halved amplifier tail gave 85° or more.

Replica amplifier's mirror diode under its Vdsat at ff_hot
   At 0.05 µA a 2u/10u NMOS diode has a Vgs below its Vdsat. A 0.5u/10u diode clears it.

No start-up within 40 µs
   The kick on SOURCE_GATE was released by VBN at about a quarter of the final current, and the folding-source gate line, which carries three unit gates and is pulled down only by its 0.75 µA sink, stayed high, so the amplifier had no folding current and SOURCE_GATE hardly moved. The master's error was still 61% at 39.5 µs at tt. The kick is now released by ``rref`` at about half the master current, and a second kick pulls the folding-source gate down while starting. ``bias_startup`` settles in 4.0 to 6.8 µs.

Integrators, second cut
-----------------------

INT2 gain of 43.6 dB with short cascodes
   NMOS devices of L=2.5u have an intrinsic gain of only 25 to 45, and the L=10u sinks gave 2.4 MΩ. The sinks became W=8u L=40u, which brought the gain to 52 dB at tt.

INT2 CMFB margin of 7 to 17° with L=80u sinks
   Their gate area slowed the pole at the sink gate line. Halving the sink width (8u/40u) and raising the feed-forward capacitors to 2 pF fixed it, with C2 shrunk so that each output still sees 5 pF.

OTA1 CMFB saturated with the tail doubled
   Its PMOS share could supply only exactly the current that the first stage needed, and the output common mode sat 74 to 96 mV off. A 1 µA error tail with a weaker 2u/4u error pair fixed the range and kept 55° at ff_hot.

OTA1 tuned on a skewed bias
   The second OTA1 cut was tuned while the bias cell under revision ran VBN at 0.85 of nominal. On the nominal bias its differential margin fell to 46° (tt) and 33° (ss_cold) and its output common mode sat 34 to 43 mV above VREF, which took three devices out of saturation at ff_hot. A 1:2.7 CMFB diode ratio re-centred the common mode, a short 4u/0.35u second-stage device raised the second pole, and the margins are now 64 to 69° differential and 56 to 67° common mode, and at least 55 and 50° with every bias current 15% off.

Quantizer (harquen_quantizer)
-----------------------------

Hysteresis
   The NAND latch loaded the StrongARM outputs differently depending on the state it held, and a +1 mV input repeated the previous decision. Two inverters per side now isolate the latch.

Current and offset trade
   A 4u input pair with 1u latch devices drew 0.59 µA at ff_hot. The pair settled at 3u by 2u with 0.5u latch devices (offset sigma 3.6 mV, 0.41 µA).

Extracted quantizer gave the same bit for +1 and -1 mV
   The first drawn row had the NMOS devices on one side, the PMOS devices on the other and the tracks in no particular order. The extracted netlist put 4.9 fF from CKQ on out_n against 1.4 fF on out_p, and 3.8 fF from tail on int_p against 1.0 fF on int_n, and this offset exceeded 1 mV. The row was mirrored about the tail device with the N-side twins flipped, twin nets were put on adjacent tracks between VDD shields, and the int_p and int_n tracks were moved lowest and shortened. The trip point now lies within 0.25 mV of zero at tt.

Extraction that never finished
   In the mirrored row, the Metal1 of the right-hand VDD rail stopped short of its shield bar, so the cell held two nodes named VDD. Magic's ext2spice wrote an infinite capacitance between them and then hung at full CPU until it was stopped. The rail now reaches its bar, and LVS sees one VDD.

DACs and their driver (harquen_dac1, harquen_dac2, harquen_dacdrv)
------------------------------------------------------------------

Single-diode cascode gates
   They left the PMOS source 31 mV out of saturation at ss_cold and gave the NMOS cascode line the wrong temperature trend. The PMOS cascode gate now comes from a VDD-referred diode whose threshold tracks the cascode, and the NMOS one from a stacked reference.

DAC2 with DAC1's sizes
   Its pulse charge after a 1 and after a 0 differed by 0.31%: the off branch's switch and cascode node discharges below threshold for a time that depends on the previous bit, and at 0.43 µA this is seven times worse against the charge than in DAC1. Minimum-size switches and cascodes brought it to 0.03%.

DAC2 dump replica too high
   The low replica node sat at 0.63 V and left the PMOS dump cascode 3 mV of margin at ss_cold. A narrower follower fixed it.

DAC2 cascode lines out of room at both extreme corners
   Each cascode gate came from a stack of two diodes, whose voltage rises at cold while the Vdsat of the current source falls. At ss_cold the VCN slave MBP2 was 103 mV out of saturation, and at ff_hot MN1 kept 22 mV. The lower diode of each stack became a long device in triode with its gate on the cascode line (a self-biased, Sooch stack), and the cascodes went from 0.3u to 0.6u wide for about 30 mV less Vgs. The ISI rose from 0.032% to 0.058%.

Drawn DAC2 with a pulse step of 0.106%
   The first drawn DAC2 was one flat row 226 µm long, with its channel above the tallest device, and its ``pulse`` bench gave a step of 0.106% at ss_cold (extracted) against 0.041% on the schematic. Dropping the wiring capacitance of the switch nodes XP1 to XP3 and XN1 to XN3 alone (0.8 fF and 0.24 fF per node) brought it to 0.049%, so these nodes set the step. The long devices were turned, the tracks moved just above the short devices, the cascode wells put 0.9 µm from their switches and the cascode gate stubs taken out past the drain, which gave 0.095%. With the bench's bias lines from unit diodes the step is now 0.080 to 0.086% over the corners, still about twice the schematic's.

Redrawn DAC2 with a pulse step of 0.14%
   The trimmed DAC2 (0.6u cascodes, Sooch cascode-gate stacks) drawn on the first round's row gave 0.129 to 0.143% over the corners on its ``pulse`` bench (extracted) against 0.066 to 0.074% on the schematic. In a scratch copy of the extracted deck at tt, removing every wiring capacitance gave 0.064%, removing those on SP and SN alone (10 fF in all) gave 0.104%, and those on XP1 to XP3 and XN1 to XN3 alone (0.6 fF per node) 0.083%. Moving the source and sink units to the ends of their rows next to the switches shortened SP and SN but moved the step only from 0.143 to 0.141%. The step stays unmet.

Turned narrow devices in DAC2
   Turned, MBP3 (0.3u/12.5u) and MBD3 (0.15u/27u) put their drain and gate stacks closer than the Metal3 spacing, and the drain stack of the 0.25u MBN1 came 0.07 µm from its gate contact. MBP3 and MBD3 are drawn flat, and a turned device's drain stack now sits to the left of its drain contact.

DAC1 pulse step set by the bench's drive
   With the new DAC1 (degenerated units, 16u/0.5u and 24u/1u cascodes, 2u switches) the ``pulse`` bench gives 0.121% (tt), 0.118% (ss_cold) and 0.222% (ff_hot) on the schematic, and 0.140, 0.134 and 0.228% extracted. With ideal bias lines the schematic still gives 0.183% at ff_hot. The bench drives the switches itself, 2 ns make-before-break through 1 kΩ with 1 ns edges. In a scratch deck in which harquen_bias and harquen_dacdrv (schematics) bias and drive the same DAC1, the step at ff_hot is 0.061% on the schematic and 0.063% extracted, so the layout adds little. The bench differs from that deck in its drive (the driver's own make-before-break overlap is 1.75 to 2.2 ns on ``dac_isi``, close to the bench's 2 ns, so its edges rather than its overlap) and in its VDUMP1, held ideally at 0.6 V, and one of these sets the miss. The analog configuration of DAC1 cannot hold the driver, because a row whose bench holds a cell with no layout fails, so the row stays unmet until the driver is drawn or the bench's drive follows the driver's edges.
   That reading was wrong. With DAC1 rewired so that no node floats (below), the same bench with the same drives gives 0.0005%, so the floating switch nodes set the miss. Why the scratch deck with the real driver gave less (0.061%) was not found.

Pulse-charge steps near their limit once the DACs were drawn
   The degenerated DAC1 units need larger cascodes, and DAC2's cascodes went from 0.3u to 0.6u to keep DAC2 saturated. Both put more capacitance on the node between each switch and its cascode, which floats while its branch is idle and sinks by an amount that depends on how long the branch has been idle, so the charge that refills it at the next pulse depends on the previous bit. On ``dac_isi`` with the drawn cells extracted, DAC1's step is 0.049% (tt), 0.094% (ss_cold) and 0.093% (ff_hot), and DAC2's 0.098%, 0.106% and 0.089%, against 0.1% and against 0.090% and 0.058% at worst on the schematic. DAC2's row is missed at ss_cold and stands on the pending list. A DAC whose switch nodes never float is the fix we will take next.

DAC1 rewired so that no node floats
   Each DAC1 unit now drives its own cascode, which conducts all the time, the three cascode drains of a side join at SP or SN, and the switches go straight from there to VGN, VGP and VDUMP1, so the bit history has no node to stay on. The switches sit at about 0.6 V, where an NMOS with its bulk at VSS drops 115 mV at 3 µA at ss_cold (2u wide, 62 mV at 8u), so all six are PMOS of 4u/0.13u on the P drives, in one well per side (on SP, their source, and on SN, which puts at most about 15 mV of forward bias on the sink side's wells) and drop 14 mV. The cascodes went to 5.33u/0.5u (P, the master cascode's density) and 4u/1u (N, the sink replica's current over W/L). On ``dac_isi`` with the drawn cells extracted, DAC1's step is now -0.0045% (tt), -0.0038% (ss_cold) and -0.0144% (ff_hot), and -0.0054% at the ff_wcs crossing on the schematic, and DAC1's own ``pulse`` bench gives 0.0005% at every corner. The units and cascodes keep 59.4, 32.3 and 54.7 mV of room (``dac1_saturation``, extracted).

DAC2 with its switches at its outputs
   DAC2 was first rewired like DAC1, with one cascode per side above a common node and NMOS (P side, into INT2's NMOS cascode sources near 0.24 V) and PMOS switches (N side) straight onto the outputs, which have 0.25 and 0.30 V of overdrive at ss_cold. Its own ``pulse`` bench gave 0.042% at worst (extracted), but ``dac_isi`` gave -0.179% (tt) and -0.181% (ss_cold). During the make-before-break overlap two switches are on at once and join the dump replica to an output, and DAC2's replicas sit 0.15 to 0.3 V from INT2's cascode sources, because their own current sources need that room. The charge then follows the outputs' voltages, which carry the x1 history on ``dac_isi``, and about 6% of dynamic charge is added that the static k2/k1 trim does not see. DAC2 went back to its switches above the cascodes, with a keeper current on every switch node, which gives 0.056% (ss_cold) and -0.006% (ff_hot) extracted.

DAC2's keepers slow INT2's settling
   The N keepers draw their current from INT2's PMOS cascodes through DAC2's N cascodes, where those carry least at the x1 peak. With 51 nA keepers the DAC2 settling at tt went from 8.52 to 9.37 ns and to 10.75 ns at ss_cold. Cut to a third (11.5 nA at ss_cold), it is 10.21 ns at ss_cold against 10 ns, with DAC2 extracted, and the row stands on the pending list. Matched sources that give INT2's cascodes that current back would let the keepers be stronger, and keepers placed beside their switches would take 10 to 20 fF off the switch nodes.

DAC2's N switch nodes slow to recover with slow transistors at 85 °C
   With ss transistors, wcs passives and 85 °C, DAC2's pulse charge after a 1 and after a 0 differed by 0.162% at 1.08 V and 0.129% at 1.32 V on ``dac_isi`` (extracted), against 0.1%, while tt, ss_cold and ff_hot gave +0.0055%, +0.0539% and -0.0078% in the CI run of bfd18d2. The N keepers were a third of the VK diode (0.15u/10u against 0.45u/10u, 11.5 to 17 nA), so after its branch turned off each N switch node was still coming back through its cascode when the next pulse began, and the charge that branch drew in the next period carried the last bit. No CI corner paired slow transistors with heat, so the rows dac1_isi_slow_hot and dac2_isi_slow_hot now run ``dac_isi`` there at both supply ends. The N keepers now copy the VK diode 1:1 (0.45u/10u, the current of a P keeper), in the schematic and the layout, and the step there is +0.0052% and -0.0021%. A DAC2 step in INT2 settles as before at the three corners (7.33, 7.39 and 8.03 ns) and in 9.87 ns at ss, 85 °C and 1.08 V, against 9.58 ns with the weaker keepers (``int2_gm``, DAC2 extracted).

DAC2's turned NMOS devices out of reach of a substrate tie
   The kit's latch-up rule LU.b allows no part of an N+ diffusion outside an n-well more than 20 µm from a substrate tie. DAC2's five turned NMOS devices of L=20u (MRL1, MBN1, the sink and its two dummies) reach 21.5 µm above the top of the VSS tap rail, which was their only tie, so the top 1.5 µm or so of each diffusion was out of reach. The sign-off DRC passed the cell, since the kit's deck flags a diffusion only when none of it is within reach, and a KLayout run outside the project that judges each part found the five. A substrate tie column now stands left of the turned group, joined to its rail and running its full height, and the farthest part of those diffusions is 8.3 µm from a tie. ``make latchup`` (``layout/latchup.py``) judges each part of every N+ diffusion of the three drawn cells in CI.

Whole loop
----------

DAC pulses smeared by the integrators
   On the first whole-loop transient the bits came in runs of 4 to 6, where the behavioural loop gives runs of 1 to 3. The per-half-period changes of x2 showed why: the DAC2 charge reached C2 spread evenly over the whole period, because INT2's cascodes (W=20u L=20u and W=25u L=10u) put picofarads on the nodes that DAC2 works into, behind about 50 kΩ. About a quarter of each DAC1 pulse's effect on x1 also arrived after the pulse. The loop still converted, but with coefficients that were no longer the ones solved for. INT2's cascodes became small and short (tens of fF on the DAC2 nodes, 95% of a DAC2 step within 10 ns at tt), and OTA1 got more bandwidth (about 17 MHz at tt), so that at least 95.5% of each DAC1 pulse reaches x1 inside the pulse. The bits now come in runs of 1 to 3.

Noise row
---------

The noise row (at most 30 µVrms in band, input-referred, schematic at every corner) was missed by the first two attempts and is met by the third. Each attempt is recorded here with its figure.

Starting point: 88 µVrms at tt (``noise`` bench, schematic)
   Flicker noise of the small current sources in the bias dominated: the pass device (57 µV before the duty weight), the bias OTA's mirror loads (52 µV each), the N-side slave (48 µV) and the N master (28 µV), then the DAC1 sources (24 µV each for P, 14 µV for N). R_ref's share was 6.3 µV, its hand value. Noise of the master chain reaches both the DAC's source and its sink and adds in amplitude.

Attempt 1: every master-chain and DAC device at four times its width and length (40.7 µVrms at tt)
   Flicker fell by four in amplitude, as planned, but the channel thermal noise and the gate-current noise of these thin-oxide devices, which grows with gate area, became the floor. The V-to-I loop gain fell from 55 to 43 dB with the long devices, the master ran 1.28% low, the noise bench gave no figure at ss_cold and ff_hot, and 6843 µm² of gate area was added. Area alone cannot reach 30 µVrms, so this cut was not kept.

Attempt 2: more current in the master chain and the bias OTA (30.28 µVrms at tt, the best figure so far)
   The master went from 6 to 8 µA and the N side from 2 to 4 µA, the master and N-side cascodes were removed (they had put the master in triode and caused attempt 1's loop-gain loss), and the bias OTA got a 2 µA tail with a 6u/40u pair and 8u/40u loads. The largest terms were then the master (20.1 µV before the duty weight), the N-side slave (14.0 µV) and the DAC1 source units (9.5 µV each). The figure missed by 0.28 µV at tt, the noise bench gave none at ss_cold and ff_hot, the bias OTA's pair left saturation at ss_cold because VBP falls to 0.355 V there, and about 5.8 µA was added. The cut was not kept, and the verified one stands at 88.3 µVrms (tt), 85.2 (ss_cold) and 94.8 (ff_hot), schematic. A third attempt needs a bias amplifier with room at ss_cold (a level shift at its output, for example) together with attempt 2's currents.

Attempt 3: degenerated DAC1 units and a low-noise reference chain (19.92 µVrms at tt, 18.74 at ss_cold, 21.32 at ff_hot, met)
   Every device that sets a DAC1 current works over an R1 unit at 0.2 V, the master loop is a folded cascode with an 80u/10u pair that drives the source units' gate line directly, and the sink units copy a replica whose source sits on R_ref's tap at VREF/3, so the source and the sink share only the bias amplifier. A second bias cell feeds OTA1 and INT2 on the bench and adds less than 0.01 µV. The largest terms at ff_hot are R1 at the input (6.6 µV each), OTA1's second-stage loads (5.3 µV each), the sink replica (4.5 µV counted), the bias amplifier pair (4.3 and 4.2 µV) and each DAC1 unit's R1 (3.7 µV). The figure meets the specification's 30 µVrms at every corner and the 25 µVrms aimed at for ff_hot (``noise`` bench, schematic).

Benches
-------

Loop bench lost its CPU time line
   ngspice substitutes ``$name`` in ``.control`` lines, and a backslash does not escape it, so a ``shell`` line with ``$(ps ...)`` failed the run. The CPU time now comes from ``benches/cpu_time.sh``, which finds its ngspice parent.

Noise bench trim moved the common mode
   Trimming VINP alone to bring OTA1 off its rails moved the input common mode by 6 mV, and the virtual grounds with it. Splitting the trim between both inputs afterwards left 72 mV of imbalance at x1, through OTA1's finite CMRR. A single trim source for both inputs did not converge near balance. The bench now trims VINP, moves VINN by half the trim and trims VINP again.

Noise bench fine sweep did not converge at ss_cold
   The fine sweep started 1 mV from the balance point, where OTA1 is in its high-gain region, and the operating point failed with "timestep too small". Each finer sweep now starts 20 mV off balance.

Loop benches measured inside an overload recovery
   The loop decks start with the clock high, so their operating point had a DAC pulse on and C1 open, with the virtual grounds at 0.108 V and 1.092 V at tt. The ``.ic`` on x1 and x2 alone did not stop that, and loop_neg's 127-bit window opened inside the recovery (33 zeros, then six ones). The decks now hold both plates of C1 and the INT2 outputs at VREF and set the quantizer and the driver's bit latch to a 0 with ``.ic``, and give no figures when the virtual grounds start more than 10 mV apart. Recovery from an overload is a bench of its own (``loop_recovery``).

Noise bench trim caught a false crossing at ss_cold on the drawn DAC1
   With DAC1 extracted, the operating point at the start of each trim sweep at ss_cold came out in another state, so the first crossing of x1p and x1n lay at the start of the sweep (1.003 V against a balance near 1.205 V) and every finer sweep missed. Taking the last crossing of each sweep found the balance, but the finer sweeps then ran past 15 minutes of gmin stepping, so that change was not kept. The crossing was in fact one sweep point wide: in the run that failed, the coarse sweep found 1.2052 V and the fine sweep then read its own first point (1.1852 V, 20 mV below) as the crossing. Each sweep is now searched only past its first points (from 1.02 V in the coarse sweep, 5 mV and 30 µV before the expected balance in the finer ones), which gives 18.74 µVrms at ss_cold with DAC1 extracted in 11 minutes (``signoff sim signoff/harquen.toml noise --corner ss_cold``).

Noise bench lost its DAC1 saturation check
   When the bench learned to read DAC1 through its nets, its check that every active DAC1 device is saturated was replaced by a check of DAC1's currents, which is weaker. The saturation check is back, from DAC1's nets against the Vdsat of the bias cell's matched devices, and gives 67 mV at tt and 27 mV at ff_hot with DAC1 extracted.

Loop run stopped with a longer maximum step
   To shorten CI, the loop decks took a 16 ns maximum step instead of 4 ns, which cut their Newton iterations by about 8% and gave the same bits at tt and at the other corners that were run. In the clean-clone CI run of afd5656, mismatch sample 2 of loop_neg at tt stopped at 39.65 µs with 'timestep too small' at node vref, on a clock edge, and gave no value, while the other 18 whole-loop runs finished. Rerun with a 4 ns step, the same sample finishes at +0.0029 FS. Every earlier stop of this kind also came at a clock edge, and their cause is not found. In the next CI run, on the landing machine, the same sample logged 919 s of CPU, as much as the samples that finished, and that run failed on an item that its printed tail does not name. signoff fails a run when a pending row has nothing failing under it, which fits a sample that finished there, so the stop depends on the host. The decks are back at 4 ns, with which this sample finishes here and every loop run of the DACs before their rewire finished in CI.

Planted mid-scale case counted as an error
   With the noise row met at every corner, the planted case that drives the noise bench at mid-scale came off the pending list. Its bench refuses the operating point at every corner, as it should, but then gives no value, and signoff counts a row with no value as an error rather than a failure, so the case was not counted as caught. It went back on the pending list. The bench now counts its failed operating-point checks in a figure of its own (``op_checks_failed``, a row of the project's own with at most 0) and runs the noise analysis in every case. Under the planted case, 12 checks fail and the input-referred noise is 1848 µVrms at tt, because the railed OTA1 has almost no gain, so both rows fail (``signoff sim signoff/harquen.toml noise --corner tt`` on a patched copy). One was tried on a copy: the bias amplifier's input pair drawn at 8u/1u instead of 80u/10u raised the noise to 25.2, 23.6 and 27.0 µVrms (tt, ss_cold, ff_hot), still within 30 µVrms, so that slip is not one the row can catch, and it was not taken into the project.

Loop runs stopped with a looser truncation tolerance
   To shorten CI, the loop decks took trtol=20, which gave the same bits as the default at tt for both inputs and about a fifth less CPU time. In the clean-clone CI run, four of the sixteen loop_pos and loop_neg runs (loop_pos at ff_hot and in one mismatch sample, loop_neg at ss_cold and in another) stopped with 'timestep too small' at a clock edge. The decks went back to the default tolerance, with which every loop run of this design had finished.

Loop run stopped at a clock edge after DAC2's tie column
   In the clean-clone CI run of 0361c32, which adds DAC2's substrate tie column, mismatch sample 3 of loop_neg at tt stopped at 57.81 µs, 0.4 ns into a rising clock edge, with 'timestep too small', trouble with node vref, and gave no value; the column changes DAC2's extracted netlist only in a VBN wiring capacitance (+0.18 fF), a DLR one (+0.015 fF) and the source area of a dummy whose terminals are all on VSS. A copy of the run's deck stopped at the same time point, and so did a copy with itl4=100. With trapezoidal integration the sample finished, but loop_pos at tt, which finishes with gear, then stopped at 59.19 µs at node clk. Copies with VREF driven through 1 mΩ, with 10 pF on VREF, or with rshunt=1e12 (1 TΩ from every node to ground) finished, each with the same bits up to that edge and -0.00049 FS, as the trapezoidal copy. The loop decks now take rshunt=1e12, which leaves the bench's source impedances as they were. The cause of the stop is not found.

Noise weighting counted flicker like white noise
   Every DAC and bias term was weighted at the duty d = 0.5 in power. Flicker is slow against the clock, so the return-to-zero pulse scales it in amplitude and it counts at d² = 0.25, which ``harquen/noise.py`` now applies to each device's flicker line, with the rest of its noise at d. Some per-generator lines of the PSP summary are nonsense (an idid term of 14 mV), so white noise is taken as the device's total less its flicker in power.

Noise bench DAC1 steered to the wrong branch at ff_hot
   With the clock held high, the driver's bit latch is closed and has two DC states, and at ff_hot the operating point settled on bit 0, so the trim found no balance. The bench now sets DAC1's switch gates with static levels through 1 kΩ.

INT2's DAC2 step settled slowly at ss_cold
   DAC2's N keepers draw 11.5 to 40 nA through INT2's PMOS cascodes, which carry least when x1 is at its -388 mV peak and DAC2 sinks from the same side. A DAC2 step then took 10.21 ns to settle at ss_cold against the 10 ns aimed at. The top sources were drawn 1:9 to their master, 2.7 µA where the cell's notes and its cascode replica assume 3 µA. At 1:10 the step settles in 7.33, 7.39 and 8.03 ns (tt, ss_cold, ff_hot) and k2/k1 is 1.752 at tt, while the lowest saturation margin falls from 29.7 to 26.0 mV at ss_cold and INT2's DC gain from 44.4 to 46.2 dB to 42.8 to 44.3 dB (``int2_gm``, schematic, DAC2 extracted).

Sinc3 decimator and its flow
----------------------------

Signed output port refused by OpenSTA
   The decimator's word was first declared ``output logic signed [22:0]``. OpenSTA's Verilog reader refused the signed port in the synthesised netlist, so no corner could be timed. The word is now a plain vector in two's complement, and the testbenches read it as signed.

Detailed routing stalled in pin access
   With the platform's own routing tracks, the first flow run was still in the detailed router's pin access after 12 minutes. The flow now puts the tracks on the cells' grid (0.48 µm by 0.42 µm on Metal1 to Metal5, ``flow/make_tracks.tcl``) and holds back 30% of each layer in global routing, and the whole flow takes about 5 minutes.

Bias schematic redraw
---------------------

Inner nets renamed by the redraw
   In a first trial of the drawing script, the inner nets of the bias cell that carried no label came out of xschem as ``net1``, ``net2`` and so on, so the device lines no longer matched the grid's. Every inner net of the sheet now carries a small wire-name tag with its old name, as on the other six redrawn sheets, and the sorted device lines are identical.

Real-number model and its benches
---------------------------------

Kit flip-flop refused as a cell of a command bench
   The agreement bench runs the loop decks, whose DOUT drives the kit's sg13g2_dfrbp_1. Listed among the bench's cells, it made signoff look for a schematic netlist of its own in ``build/xschem`` and give no run. The bench now includes the kit's standard-cell netlist itself, after the corner's header and cells.

Model sweep read every DC level as zero
   The first datasheet sweep of bit mean against DC input gave +0.00049 FS at every level. The levels were NumPy scalars, whose text in NumPy 2 is ``np.float64(-0.9)``, and the model's testbench read that through ``%f`` as 0 without an error. The model bench now passes every level as a plain float, and the testbench reads each level as text and stops unless it is one number (``tests/test_model_bench.py`` holds both cases).
