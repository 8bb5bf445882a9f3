Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst corner. Each finding below is a case that failed, with its fix and the test or run that now covers it. Rows marked *later* name a check that belongs to a part not built yet. Those parts stand on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - high
     - DAC2 steered straight into x2 and dumped into a shared node. Its switch node was recharged from the dump voltage to x2 on every pulse, and the overlap of make-before-break joined x2 to the dump node, so the pulse charge after a 0 and after a 1 differed by about 1.8%.
     - Both DACs put their switches below a cascode in each branch. DAC2 works into the sources of INT2's output cascodes, which do not hold x2. DAC1 and DAC2 have separate dump nodes.
     - ``dac_isi`` (rows dac1_isi, dac2_isi) at all three corners, with x2 preset to ±0.15 V per side and DAC2 toggling during a DAC1 pulse, charge read in the DAC output branches. Extracted once the DACs are drawn (*later*).
   * - DR2
     - high
     - An NMOS follower under a diode-connected PMOS master left 60 mV for the follower and its cascode at ss_cold. Both went into triode, the bias OTA railed and the master current stayed low.
     - The bias OTA drives a PMOS pass device whose drain holds R_ref at VREF. The loop is two-stage and Miller compensated.
     - ``bias_loop`` and ``bias_startup`` at all three corners. The supply sweep from 1.0 to 1.32 V at ss and -20 °C is *later* (a make target).
   * - DR3
     - high
     - The noise budget assumed DAC devices in weak inversion and added correlated bias noise in power. Counted per device, with shared terms added in amplitude, the total was 32 to 36 µVrms against 30.
     - R1 = 200 kΩ, I_D1 = 3 µA, the master at 2·I_D1 on R_ref = R1/2 mirrored 2:1, DAC devices at about 0.3 V (P) and 0.4 V (N) of overdrive.
     - ``noise`` lists every contributor at all three corners.
   * - DR4
     - high
     - Weak-inversion DAC1 devices of 10 µm² gave a DAC gain sigma near 3.9%, which is 0.02 FS per sigma at -0.5 FS.
     - Strong inversion and Pelgrom-sized DAC and mirror devices for a gain sigma under 0.7%. OTA1 offset sigma under 1.5 mV.
     - Rows dc_pos_mismatch and dc_neg_mismatch (5 seeds each). A 50-seed DAC1 current run is *later* (a make target).
   * - DR5
     - medium
     - In ``.noise`` with DAC1 statically on, C1 is open and R1 is the only DC path. The virtual grounds drift to the rails and the figure means nothing.
     - The noise bench drives the inputs to ±2 FS so that R1 carries I_D1, trims the input until OTA1's outputs sit near VREF, and fails itself unless the virtual grounds are within 5 mV of VDUMP1 and every DAC device is saturated.
     - ``noise`` prints its operating-point check and gives no figure when it fails. The planted case with both inputs at 0.6 V waits until the noise row passes (*later*).
   * - DR6
     - medium
     - With C1 = 5 pF, C2 = 2.5 pF and Gm = 5 µS, x2 reached ±0.52 V per side at the low RC corner and INT2 ran out of current.
     - C1 = 12 pF, C2 = 5 pF, Gm = 2.5 µS, sized at RC factor 0.82. A common RC factor also scales the effective k2/k1 by the same factor, so this is the low-ratio case as well.
     - ``tests/test_design.py`` checks the peak swings at RC factors 0.82, 1.0 and 1.2. The -2 dBFS transistor-loop transient at ss_cold and ff_hot is *later* (a make target).
   * - DR7
     - medium
     - "Gm = 1/Rdeg" read two ways. One Rdeg between the sources gives Gm = 2/Rdeg, so DAC2 would carry half its current and the SQNR at -6 dBFS would fall from 83 to 58 dB.
     - Gm is defined as Δi_x2/Δv_x1, differential. The design script takes Gm as measured on the INT2 bench.
     - ``tests/test_design.py`` (200 kΩ between the sources gives 10 µS) and the ``int2_gm`` bench, which measures Gm at every corner (2.499 µS at tt after the third review's re-trim, schematic) and feeds the project's own rows on INT2's linearity, saturation and DAC2 settling and on k2/k1.
   * - DR8
     - medium
     - The CI time of the 22 whole-loop runs rested on a guess.
     - Planted faults aim at block benches. The loop decks log ngspice's CPU time.
     - ``make test`` prints the CPU time of every loop run. The README records the figure of one run at tt.
   * - DR9
     - low
     - The SNDR budget counted thermal noise only and left little margin at 37 µVrms.
     - SNDR is budgeted as thermal plus quantization noise at each corner's coefficients, and INT2 has at least 50 dB of DC gain.
     - The model bench (*later*) prints SNDR with its noise sources off and on at every corner.

Cases worked that held: a k2/k1 moved by ±20% keeps the noise transfer function's poles inside the unit circle. The temperature coefficient of rppd cancels in the gain because R1 and R_ref track. The residual of the 127-bit triangular window is at most 0.001 FS. One case was taken as held and was wrong: that the loop recovers from a railed start by period 30, so that an ``.ic`` on the integrator outputs keeps the 32 settling periods honest. With the clock high at the start, the operating point has a DAC pulse on and C1 open, and the recovery took about 40 periods (DR10 below).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - high
     - One dump node for DAC2 cannot suit both polarities: INT2's PMOS cascode sources sit near VDD - 0.25 V and its NMOS cascode sources near 0.3 V, so a PMOS source pushing into the high node or an NMOS sink pulling from the low node has no room.
     - DAC2's PMOS source pushes into the NMOS cascode sources and its NMOS sink pulls from the PMOS cascode sources. Each dumps into its own replica node inside ``harquen_dac2`` that carries I_D2.
     - ``dac_isi`` reports the saturation margin of every DAC2 device in both phases.
   * - 2
     - high
     - The noise bench accepted an operating point with OTA1 railed: the 1 kΩ sources alone move the virtual grounds by 6 mV differential, which asks for volts at OTA1's output with C1 open.
     - The bench trims the input DC until both OTA1 outputs are within 50 mV of VREF, splitting the trim between both inputs so that the common mode stays at 0.6 V, and runs ``.noise`` only if that holds, the virtual grounds are within 5 mV of VDUMP1, and every OTA1 and active DAC1 device is in saturation.
     - ``noise`` prints the trimmed inputs and OTA1's output voltages, and gives no figure when a check fails.
   * - 3
     - high
     - No configuration held the drawn blocks to DRC, LVS or extraction, so a layout error would pass every row.
     - Each drawn block gets a configuration of kind analog, and the loop and ``dac_isi`` benches take its extracted netlist.
     - *later*, with the layouts. Listed on ``signoff/pending``.
   * - 4
     - medium
     - The VDUMP1 buffer's stability was never measured, so it could ring at every DAC edge while ``bias_pm`` passed on the V-to-I loop alone.
     - ``bias_loop`` also breaks the VDUMP1 buffer's loop with its DAC load and reports the lowest margin of all loops as ``pm_deg``.
     - ``bias_loop`` (row bias_pm).

Third review, of the first cut
------------------------------

The landed first cut was read as at a design review, from its netlists, benches, run logs, noise terms and waveforms at every corner, and from three loop runs at tt with inputs that the project does not use. Each case below was checked against those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR10
     - high
     - The loop benches start with the clock high, so the operating point had a DAC pulse on and C1 open. At tt VGP started at 0.108 V and VGN at 1.092 V, and loop_neg's bits were 33 zeros, then six ones, so the measured window opened inside the overload recovery.
     - Both plates of C1 and the INT2 outputs start at VREF, and the quantizer and the driver's bit latch start holding a 0, by ``.ic``. A deck whose virtual grounds start more than 10 mV apart gives no figures. Recovery from an overload is a bench of its own.
     - ``loop_pos`` and ``loop_neg`` at every corner and seed. ``loop_recovery`` steps the input from +1.2 FS back to 0 and counts the periods until every 16-bit window is within 0.25 FS of it (row overload_recovery, at most 64 periods).
   * - DR11
     - high
     - Every DAC and bias term was weighted at d = 0.5 in power. Flicker noise is slow against the clock, so a return-to-zero pulse scales it in amplitude and it counts at d² = 0.25, and bias noise that reaches OTA1 and INT2 outside the pulse counts in full. Re-weighted, the landed run gives 67.5, 64.9 and 72.7 µVrms (tt, ss_cold, ff_hot).
     - ``harquen/noise.py`` splits each device's flicker line from the rest of its noise and weights each by its own rule. The noise bench feeds DAC1 and integrator 1 from separate copies of the bias cell, so that each copy's noise is counted by its own rule.
     - Known-answer tests in ``tests/test_noise.py``: seeded white and slow sequences gated by a 50% pulse keep 0.5 and 0.25 of their baseband power within 5%, and a missing or garbled flicker line fails. The noise row at every corner.
   * - DR12
     - high
     - The bias chain set the noise. At ff_hot, before weighting, the bias OTA's loads gave 62 and 61 µVrms, the pass device 57 and the N-side slave 50, while the bias OTA's input noise reaches the input one for one.
     - A new bias and DAC1 reference chain: every device that sets a DAC1 current stands on 0.2 V of rppd degeneration made of R1 units, the bias amplifier is sized like OTA1's input stage, and the sink side has its own replica so that source and sink share little. The per-device budget is in the design notes.
     - The noise row at every corner.
   * - DR13
     - medium
     - INT2's pair ran at 0.5 µA a side and steered fully at about ±0.21 V per side of x1, while the -2 dBFS peak is 194 mV per side at RC factor 0.82. There its incremental Gm was about 31% low.
     - Each INT2 side is biased at twice its peak signal current plus I_D2, and Rdeg is trimmed for the new Gm.
     - ``int2_gm`` sweeps x1 over its whole range at every corner (row int2_linearity, Gm at the peak within 10% of the small-signal Gm), and ``make dr6`` runs the -2 dBFS transient.
   * - DR14
     - medium
     - The effective k2/k1 was 1.92 at tt against the solved 1.75, because INT2's Gm was 2.40 µS against 2.5, and DAC2's cascode-line slave was out of saturation at ss_cold.
     - DAC2 is trimmed at tt to the measured Gm, and its cascode gates come from stacks that keep every device saturated.
     - ``int2_gm`` measures Gm, I_D1 and I_D2 at the same corner and prints k2/k1 (row dac2_ratio at tt).

Review of the new bias chain
----------------------------

The proposed bias and DAC1 reference chain was read by a reviewer who had only the specification and the design notes, and who worked cases at the worst corners with decks of single kit devices and of the chain.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - The proposal's bias points came from single-finger devices up to 80 µm wide, beyond the model's 10 µm per finger. Fingered, the source unit's Vsg at 1 µA is about 0.12 V lower, so the source gate line sits near 0.80 V at ff_hot and the folded cascode's output branch is 38 mV short of room. At ff, 85 °C and 1.08 V the reference node could sit 35 mV high, a 5.9% DAC gain error.
     - Every device is fingered at 10 µm or less and the line voltages were restated from fingered devices. Each folding source stands on one R1 unit (0.15 V) in place of two, and the folding-cascode gate comes from a diode copy under an R1 string. At ff, 85 °C and 1.08 V the master's error is now +0.12%.
     - ``bias_loop`` prints the smallest margin of every bias device (row bias_saturation) and the master's error at every corner, and the range crossings run it at ff, 85 °C and 1.08 V.
   * - R2
     - low
     - At 85 °C and 1.08 V the DAC1 source stack is 2 to 7 mV short of room, and a DAC1 unit sits one switch drop below the master's Vds.
     - Listed, not fixed. The source current moves by only +0.05 to +0.12% there, and the case is recorded with the crossing runs.
     - ``dac1_saturation`` at the range crossings, with DAC1's margins through both phases.
   * - R3
     - medium
     - In the reviewer's DAC1 transient decks the pulse charge after a 1 and after a 0 differs by 0.10 to 0.12%, through the floating node between switch and cascode of each idle branch.
     - Held in part. On ``dac_isi`` the built DAC1 steps by 0.039, 0.076 and 0.090% on the schematic and 0.049, 0.094 and 0.093% extracted (tt, ss_cold, ff_hot), so the row is met with little room, and the ff_wcs crossing gives 0.116%. DAC2, whose cascodes were widened for saturation, misses at ss_cold once extracted (0.106%). A DAC whose switch nodes never float is the next step, and both stand on the pending list.
     - ``dac_isi`` (rows dac1_isi and dac2_isi) and the range crossings.

Slow transistors at 85 °C
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - H1
     - high
     - At ss, wcs passives and 85 °C, DAC2's pulse-charge step was 0.16%, because its 12 nA N keepers left the switch nodes recovering into the next pulse.
     - The N keepers copy the VK diode 1:1.
     - ``dac_isi`` rows dac1_isi_slow_hot and dac2_isi_slow_hot.

Outside DRC run
---------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - L1
     - high
     - A KLayout run outside the project, which judges each part of a diffusion, found five parts of DAC2's N+ diffusions more than 20 µm from a substrate tie (the kit's latch-up rule LU.b): the tops of its turned L=20u NMOS devices. The sign-off DRC passes them, because the kit's deck judges LU.b shape by shape.
     - A substrate tie column beside the turned NMOS group, the height of the group, joined to its VSS rail.
     - ``make latchup`` in CI, on the three drawn cells; ``tests/test_latchup.py`` holds the check's cases.
