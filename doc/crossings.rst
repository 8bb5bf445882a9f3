Range crossings and long sweeps
===============================

The corners of the specification (tt, ss_cold and ff_hot) pair slow transistors with cold, a low supply and slow passives, and fast ones with heat, a high supply and fast passives. The runs below cross those pairings, and run the sweeps that are too long for CI. They are make targets that write to ``build/sweeps/`` from the configuration ``sweeps/harquen_sweeps.toml``, and every figure here is from the schematic. Each table names its target. A case that misses is kept below, with what it means and where it stands on ``signoff/pending``.

Crossings (``make crossings``)
------------------------------

Each block's shortest bench ran once at four crossings:

.. list-table::
   :header-rows: 1

   * - crossing
     - transistors
     - supply
     - temperature
     - resistors and capacitors
   * - ss_cold_typ
     - ss
     - 1.08 V
     - -20 °C
     - typical
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 °C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - -20 °C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 85 °C
     - wcs

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - limit
     - ss_cold_typ
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - bias loop margin, lowest of three loops, ° (``bias_loop``)
     - ≥ 50
     - 57.6
     - 65.0
     - 56.4
     - 67.2
   * - master current against VREF over R_ref, % (``bias_loop``)
     -
     - +0.017
     - +0.118
     - +0.013
     - +0.206
   * - bias saturation margin, mV (``bias_loop``)
     - ≥ 0
     - 24.0
     - **-82.4**
     - 21.1
     - 3.1
   * - bias start-up, µs (``bias_startup``)
     - ≤ 20
     - 5.4
     - 9.3
     - 5.1
     - 7.6
   * - OTA1 differential and common-mode margins, ° (``ota_loop``)
     - ≥ 55, ≥ 50
     - 66.3, 62.3
     - 59.4, 60.4
     - 62.0, 58.4
     - 71.8, 61.9
   * - OTA1 saturation margin, mV (``ota_loop``)
     - ≥ 0
     - 10.9
     - **-39.5**
     - 6.9
     - 1.3
   * - INT2 common-mode margin, ° (``int2_loop``)
     - ≥ 50
     - 68.4
     - 61.7
     - 65.6
     - 66.9
   * - INT2 Gm, µS, and its ratio at the x1 peak (``int2_gm``)
     - 0.9 to 1.1
     - 2.57, 0.994
     - 2.62, 0.994
     - 2.85, 0.997
     - 2.20, 0.994
   * - effective k2/k1 (``int2_gm``)
     -
     - 1.60
     - 1.73
     - 1.45
     - 2.10
   * - INT2 and DAC2 saturation margin, mV (``int2_gm``)
     - ≥ 0
     - 11.4
     - **-101.9**
     - **-18.9**
     - 29.5
   * - DAC2 step settling, ns (``int2_gm``)
     - ≤ 10
     - 9.1
     - 9.8
     - 8.5
     - 9.0
   * - INT2 DC gain, dB (``int2_gm``)
     -
     - 44.9
     - 44.4
     - 45.1
     - 46.0
   * - quantizer decision, ns (``quantizer``)
     -
     - 1.60
     - 1.09
     - 1.60
     - 0.93
   * - DAC1 saturation margin, mV (``dac1_saturation``)
     - ≥ 0
     - 15.7
     - **-82.0**
     - 15.0
     - 24.4
   * - DAC1 and DAC2 pulse-charge steps, % (``dac_isi``, present DACs)
     - ±0.1
     - -0.0022, -0.0013
     - -0.0127, -0.0074
     - -0.0043, -0.0051
     - -0.0052, -0.0042
   * - input-referred noise, µVrms (``noise``)
     - ≤ 30
     - 18.07
     - no figure
     - 17.38
     - 22.99

Every loop margin, the start-up, INT2's linearity and settling, the quantizer, the noise and both DACs' pulse-charge steps hold at every crossing where they give a figure. The DAC row is from a later run on the present DACs (``signoff sim sweeps/harquen_sweeps.toml dac_isi int2_gm --corner ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 5``), which also gives the INT2 table further down. The passives against the transistors move the effective k2/k1 from 1.45 (ss_bcs) to 2.10 (ff_wcs), 17% under and 20% over the solved 1.75, the edge of the ±20% that the loop tolerates. The model will take these ratios.

Fast and hot at the low supply (ff_hot_low) is the crossing that breaks, and it breaks by room, not by function:

- The SOURCE_CASCODE generator's temperature slope overshoots at the low supply, so the master's cascode and DAC1's conducting P cascode are 82 mV out of saturation. The master current is still within 0.12% of VREF over R_ref, and DAC1's pulse-charge step is -0.013%, because the degenerated units set the current. This is the case R2 of the bias chain's review.
- OTA1's VBP load M5 is 40 mV into triode, with the CMFB error pair at its edge, so the noise bench's operating-point check refuses the run and gives no figure there.
- INT2 and DAC2 lose 102 mV of room in the same way, and at ss_bcs 19 mV.

These stand on ``signoff/pending`` (crossing_headroom) until the cells are mended for the fast corner at the low supply.

After the DAC rewire
~~~~~~~~~~~~~~~~~~~~

DAC1 was then rewired so that no node floats (each unit drives a cascode that always conducts, and PMOS switches sit at its outputs), and the DAC1 rows of the table above were run again at the crossings on the schematic, with the earlier DAC2 (``signoff sim sweeps/harquen_sweeps.toml dac_isi --corner ff_wcs`` and ``dac1_saturation --corner ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs``). DAC1's saturation margin is 29.3 mV (ss_cold_typ), -87.7 mV (ff_hot_low), 25.7 mV (ss_bcs) and 61.7 mV (ff_wcs). At ff_hot_low the P cascodes are out of saturation by a few mV more than before, through the switch drop, while the units stay saturated, and the case stays under crossing_headroom. The rest of the crossings were not run again then.

INT2 and DAC2 as they are now
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``int2_gm`` was run again at the four crossings on the present INT2 (top sources 1:10, 3 µA) and DAC2 (N keepers copying the VK diode 1:1), in the run that gives the DAC row above, every cell from its schematic. The other benches were not run again.

.. list-table::
   :header-rows: 1

   * - figure
     - aim
     - ss_cold_typ
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - INT2 Gm, µS, and its ratio at the x1 peak
     - 0.9 to 1.1
     - 2.57, 0.995
     - 2.62, 0.994
     - 2.84, 0.997
     - 2.20, 0.994
   * - effective k2/k1
     -
     - 1.60
     - 1.73
     - 1.45
     - 2.10
   * - INT2 and DAC2 saturation margin, mV
     - ≥ 0
     - 11.5
     - **-93.3**
     - **-18.9**
     - 19.9
   * - DAC2 step settling, ns
     - ≤ 10
     - 6.7
     - 7.8
     - 6.3
     - 8.1
   * - INT2 DC gain, dB
     -
     - 43.1
     - 41.9
     - 43.3
     - 44.1

The settling now holds at every crossing with room. The saturation misses at ff_hot_low and ss_bcs remain, and in both the device short of room is DAC2's MBN1, the sink that feeds its PMOS cascode line, at x1's -388 mV peak with x2 at -0.15 V per side and DAC2 dumping. They stay on ``signoff/pending`` (crossing_headroom).

Slow transistors at 85 °C
~~~~~~~~~~~~~~~~~~~~~~~~~

Slow transistors with wcs passives at 85 °C pair the slowest devices with the largest thermal voltage, which is where DAC2's switch nodes recover slowest. The pulse-charge rows dac1_isi_slow_hot and dac2_isi_slow_hot hold ``dac_isi`` there at 1.08 V and 1.32 V in CI, with the quantizer and both DACs extracted, and the datasheet gives their figures. ``int2_gm`` ran there once outside CI, with DAC2 extracted (``signoff sim signoff/harquen.toml int2_gm --corner ss_cold --at temp=85 --at vdd=1.08,1.32 --samples 0 -j 2``).

.. list-table::
   :header-rows: 1

   * - figure
     - aim
     - ss, 85 °C, 1.08 V
     - ss, 85 °C, 1.32 V
   * - INT2 Gm, µS, and its ratio at the x1 peak
     - 0.9 to 1.1
     - 2.16, 0.991
     - 2.19, 0.992
   * - effective k2/k1
     -
     - 1.96
     - 1.96
   * - INT2 and DAC2 saturation margin, mV
     - ≥ 0
     - **-82.0**
     - 47.1
   * - DAC2 step settling, ns
     - ≤ 10
     - 9.9
     - 9.4
   * - INT2 DC gain, dB
     -
     - 42.7
     - 43.8

At 1.08 V the device short of room is again DAC2's MBN1, at x1's -388 mV peak with DAC2 dumping, and the case stands under crossing_headroom. The settling there is the slowest of any run, 9.87 ns out of DHP at the x1 peak, with 9.63 ns into DLP. The effective k2/k1 is 12% above the solved 1.75, within the ±20% that the loop tolerates.

The -2 dBFS swing runs (``loop_swing`` at ss_cold and ff_hot, ``signoff sim sweeps/harquen_sweeps.toml loop_swing --corner ss_cold,ff_hot --samples 0 -j 2``) were started again for the new INT2 beside a whole CI run, and both stopped at signoff's 30-minute limit with no figure, because the machine was shared by ten simulations. The swing table below is therefore still that of the earlier INT2. INT2's Gm and C2 did not change, so its x2 swing should not move, but that was not run.

Bias supply sweep (``make dr2``)
--------------------------------

The bias cell with DAC1 sourcing and sinking, at ss, -20 °C and wcs resistors, with the supply swept. The master current holds within 0.5% of VREF over R_ref at every supply, and every bias and DAC1 device is saturated from 1.04 V up. At 1.00 V, below the specification's range, the DAC1 source stack and the bias are 23 mV short.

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
   * - master error, %
     - -0.006
     - +0.007
     - +0.019
     - +0.030
     - +0.040
     - +0.050
     - +0.058
     - +0.067
     - +0.075
   * - smallest margin, mV
     - -23.4
     - 10.0
     - 18.0
     - 17.2
     - 16.5
     - 16.0
     - 15.5
     - 15.0
     - 14.5

DAC1 current under mismatch (``make dr4``)
------------------------------------------

``dac1_current`` holds the bias cell and DAC1 with its outputs at 0.6 V and compares the DAC1 current with that of R1 units in the same sample. Over 50 fixed-seed samples at tt, the gain error (mean of the source and sink errors) lies between -0.084% and +0.459%, with a sigma of 0.128% against the 0.7% allowed (row dac1_gain_sigma of the sweeps configuration, met). The source alone has a sigma of 0.133% and the sink 0.170%.

Swings at -2 dBFS (``make dr6``)
--------------------------------

``loop_swing`` runs the whole modulator on transistors with a -2 dBFS tone at 10 kHz, one and a quarter cycles, and logs the integrator peaks after the first 32 periods and INT2's lowest branch current.

.. list-table::
   :header-rows: 1

   * - figure
     - budget
     - ss_cold
     - ff_hot
   * - x1 peak per side, V
     - 0.2
     - 0.123
     - 0.167
   * - x2 peak per side, V
     - 0.15
     - 0.033
     - 0.060
   * - INT2 pair, lowest current, µA
     -
     - 0.90
     - 1.19
   * - INT2 PMOS cascode, lowest current, µA
     -
     - 0.57
     - 0.83
   * - INT2 NMOS cascode, lowest current, µA
     -
     - 0.66
     - 0.96

Both integrators stay inside their budgets, and no INT2 branch comes near cutting off. Each run took about 1300 s of ngspice CPU.
