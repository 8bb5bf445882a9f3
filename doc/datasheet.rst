Harquen datasheet
=================

Harquen is a second-order continuous-time ΔΣ modulator for the sensor ADC of a low-power microcontroller, on IHP SG13G2 sg13_lv devices. It converts a 10 kHz band at a 2.56 MHz clock (OSR 128) from a 1.2 V supply into a 1-bit stream, and a sinc3 decimator by 128 turns that stream into a 23-bit word at 20 kHz. Its feedback DACs are return-to-zero and fire in the high half of the clock, with k1 = 2 and k2 = 3.5 solved for that half-period delay, so the StrongARM quantizer has the whole low half to decide. Offset and gain error are not trimmed.

Block diagram
-------------

::

            1k     R1 200k rppd   C1 12p cmim        Gm 2.5u          C2 5p
  INP ----/\/\----/\/\/\----+------||------+
                            |     OTA1     |-- x1 -->  INT2  -- x2 -->  QUANT --> DOUT --> sinc3 / 128 --> DATA[22:0]
  INN ----/\/\----/\/\/\----+------||------+          (folded         StrongARM                          VALID
                            ^                          cascode)       + SR latch
                            | DAC1 (k1 = 2)              ^                 ^ CLK falls: sample
                            |   dump: VDUMP1             | DAC2 (k2 = 3.5)
                            +---------- DACDRV ----------+  RZ pulse while CLK is high
  VREF --> BIAS: I_D1 = VREF/R1 for DAC1, and VBP, VBN and VDUMP1 for the other blocks

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - INP, INN
     - input
     - 0.6 V common mode, ±0.6 V differential full scale, driven through 1 kΩ each
   * - VREF
     - input
     - 0.6 V reference
   * - CLK
     - input
     - 2.56 MHz, 50% duty, 1 ns edges; the quantizer samples on the falling edge
   * - DOUT
     - output
     - bit stream, 1 when INP is above INN on average, valid from a few ns after each falling CLK edge to the next
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - RST_N (decimator)
     - input
     - asynchronous reset of the decimator, active low
   * - DATA[22:0], VALID (decimator)
     - output
     - two's-complement word, -2^21 (all zeros) to +2^21 (all ones), and its strobe, high for one clock every 128

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply
     - 1.08 to 1.32 V (1.2 V typical)
   * - temperature
     - -20 to 85 °C
   * - clock
     - 2.56 MHz, 1 ns edges
   * - signal band
     - 10 Hz to 10 kHz
   * - input
     - ±0.6 V differential peak at 0.6 V common mode, through 1 kΩ
   * - corners judged
     - tt (1.2 V, 27 °C), ss_cold (ss, 1.08 V, -20 °C, wcs passives), ff_hot (ff, 1.32 V, 85 °C, bcs passives), five mismatch samples at tt

Results
-------

Every figure below is from one clean-clone CI run (``.ci/run`` on commit dec2a62). "Extracted" means the quantizer, DAC1 and DAC2 from their extracted layouts with the bias cell, OTA1, INT2 and the driver from their schematics, "schematic" means the blocks that a bench holds are all from their schematics (DAC1 extracted on the noise bench), and "model" means the real-number model on parameters that its bench measured on the extracted core at that corner.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
   * - bit-mean error at +0.25 FS
     - ±0.02 FS
     - -0.00049 FS
     - 0.0 FS
     - -0.00146 FS
     - extracted, ``loop_pos``
   * - bit-mean error at -0.5 FS
     - ±0.02 FS
     - +0.00244 FS
     - +0.00146 FS
     - +0.00391 FS
     - extracted, ``loop_neg``
   * - the same, worst of 5 mismatch samples at tt, +0.25 and -0.5 FS
     - ±0.02 FS
     - -0.00244 FS, +0.00537 FS
     -
     -
     - extracted, ``loop_pos``, ``loop_neg``
   * - SNDR in 10 kHz, -6 dBFS at 1015.6 Hz
     - ≥ 74 dB (stretch 80 dB)
     - 79.71 dB
     - 80.00 dB
     - 79.29 dB
     - model, ``model``
   * - the same without the model's noise source
     -
     - 84.69 dB
     - 84.65 dB
     - 84.68 dB
     - model, ``model``
   * - model bit mean minus transistor bit mean
     - ±0.015 FS
     - -0.00049 FS
     - -0.00049 FS
     - -0.00195 FS
     - model and extracted, ``agreement``
   * - input-referred noise, 10 Hz to 10 kHz (``.noise`` estimate)
     - ≤ 30 µVrms
     - 19.95 µVrms
     - 18.80 µVrms
     - 21.34 µVrms
     - schematic, ``noise``
   * - supply power, +0.25 FS
     - ≤ 60 µW (stretch 40 µW)
     - 56.97 µW
     -
     -
     - extracted, ``loop_pos``
   * - DAC1 and DAC2 pulse charge after a 1 minus after a 0
     - ±0.1%
     - -0.0073%, -0.0040%
     - -0.0062%, -0.0335%
     - -0.0094%, -0.0083%
     - extracted, ``dac_isi``
   * - the same with ss transistors and wcs passives at 85 °C, 1.08 V and 1.32 V
     - ±0.1%
     -
     - -0.0134%, +0.0046% (1.08 V), -0.0071%, -0.0021% (1.32 V)
     -
     - extracted, ``dac_isi``
   * - OTA1 phase margin, differential and common mode
     - ≥ 55°, ≥ 50°
     - 66.5°, 60.1°
     - 69.2°, 65.8°
     - 59.8°, 54.8°
     - schematic, ``ota_loop``
   * - INT2 common-mode phase margin
     - ≥ 50°
     - 70.6°
     - 75.1°
     - 65.0°
     - schematic, ``int2_loop``
   * - bias loops, lowest phase margin
     - ≥ 50°
     - 62.4°
     - 59.1°
     - 58.4°
     - schematic, ``bias_loop``
   * - bias start-up after a 10 µs supply ramp
     - ≤ 20 µs
     - 3.1 µs
     - 5.8 µs
     - 7.1 µs
     - schematic, ``bias_startup``
   * - overload recovery from +1.2 FS to 0
     - ≤ 64 periods
     - 56
     - 33
     - 33
     - extracted, ``loop_recovery``
   * - INT2 Gm at the x1 peak over its small-signal Gm
     - 0.9 to 1.1
     - 0.993
     - 0.993
     - 0.994
     - schematic, ``int2_gm``
   * - effective k2/k1 (solved 1.75)
     - 1.715 to 1.785 at tt
     - 1.750
     - 1.753
     - 1.721
     - schematic with DAC2 extracted, ``int2_gm``

The sinc3 decimator has no analog corner. Its self-checking bench compares 314 words with no failure, its reset test finds no unknown output bit, and the sg13g2_stdcell flow routes it with no violation and a worst slack of +0.401 ns at the slow corner and +0.167 ns at the fast one, hold binding, with the 5% derate (``decimator`` and ``decimator_flow``, same run).

Power by block
--------------

The modulator draws 56.3 µW at tt with a +0.25 FS input, on the ``power_blocks`` bench, which runs the whole loop with a supply for each block and averages each over 32 periods after 7 (``make power``, schematic, the quantizer and DACs from their schematics too). The bias cell and OTA1 take most of it, because every DAC1 current is derived from VREF through rppd degeneration and OTA1's input pair is sized for noise.

.. list-table::
   :header-rows: 1

   * - block
     - power at tt
   * - bias cell (``harquen_bias``)
     - 17.5 µW
   * - integrator 1 (OTA1, ``harquen_ota``)
     - 21.7 µW
   * - integrator 2 (``harquen_int2``)
     - 9.7 µW
   * - quantizer (``harquen_quantizer``)
     - 0.34 µW
   * - DAC driver (``harquen_dacdrv``)
     - 0.83 µW
   * - DAC1 (``harquen_dac1``)
     - 3.6 µW
   * - DAC2 (``harquen_dac2``)
     - 2.6 µW
   * - total
     - 56.3 µW

The decimator is not in this figure. Its power was not simulated.

Noise budget
------------

The input-referred noise is a ``.noise`` estimate of integrator 1 with DAC1 statically on and the bias, because ngspice has no periodic noise analysis. DAC1 and the bias cell that feeds it count at the pulse's duty (white noise at 0.5 and flicker at 0.25 in power), and integrator 1 and the bias of OTA1 and INT2 count in full. The figures are from ``signoff sim signoff/harquen.toml noise --corner tt`` (DAC1 extracted, the rest schematic).

.. list-table::
   :header-rows: 1

   * - block
     - in-band noise at tt, 10 Hz to 10 kHz
   * - input resistors R1 (two)
     - 8.9 µVrms
   * - OTA1
     - 9.1 µVrms
   * - bias cell feeding DAC1 (its amplifier's pair and the sink replica lead)
     - 11.8 µVrms
   * - DAC1 units and cascodes
     - 9.9 µVrms
   * - bias cell feeding OTA1 and INT2
     - below 0.01 µVrms
   * - total, root sum of squares
     - 19.95 µVrms

Area
----

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - source
   * - ``harquen_quantizer``
     - 1274 µm²
     - drawn, its signoff configuration
   * - ``harquen_dac1``
     - 33338 µm²
     - drawn, its signoff configuration
   * - ``harquen_dac2``
     - 5376 µm²
     - drawn, its signoff configuration
   * - sinc3 decimator
     - 22045 µm² of cells on a 261 µm by 261 µm die
     - the sg13g2_stdcell OpenROAD flow (``decimator_flow``)

The bias cell, OTA1, INT2 and the driver are not drawn yet. Their capacitors alone (C1 and C2, 34 pF of cmim in all) take about 0.023 mm².

Curves
------

The three model plots are made by ``harquen/plots.py`` from the parameters that the ``model`` bench measured at tt (quantizer, DAC1 and DAC2 extracted, the other cells from their schematics) and from the transistor bit means of the ``agreement`` bench at tt. ``make datasheet-plots`` runs both benches and the plots again. The figures here come from the ``model`` and ``agreement`` benches at tt of the CI run of dec2a62, through ``python3 -m harquen.plots`` on that run's parameter file and agreement log.

.. figure:: model_spectrum.png

   Output spectrum of the model at -6 dBFS and 1015.6 Hz (bin 26 of 2^16 bits, Hann window), with its noise source on. The SNDR in 10 kHz is 79.7 dB. The noise floor is flat at about -110 dBFS per bin up to a few kHz, where the second-order shaping takes over.

.. figure:: model_bitmean.png

   Bit mean minus DC input over the loop benches' window (127 bits after 32, triangular weights), from the model at every 0.05 FS and from the transistor loop at +0.25 and -0.5 FS. The slope is the untrimmed gain error of -0.42%, from the 1 kΩ source against R1 and the DAC pulse edges, and the ripple of about ±0.001 FS is the resolution of a 127-bit window.

.. figure:: model_sndr_level.png

   SNDR in 10 kHz against the level of a 1015.6 Hz tone, from the model with its noise source. It peaks at 80.5 dB at -5 dBFS and falls to 45.8 dB at 0 dBFS, where the loop overloads. The SNDR reaches 0 dB near -87 dBFS.

.. figure:: harquen_quantizer.png

   Quantizer layout (1274 µm²).

.. figure:: harquen_dac1.png

   DAC1 layout (33338 µm²): its source and sink units in rows between dummies, over the interleaved array of R1 bars.

.. figure:: harquen_dac2.png

   DAC2 layout (5376 µm²): the turned NMOS devices at the left end stand beside a substrate tie column joined to their VSS rail.
