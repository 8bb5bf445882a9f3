Harquen real-number model
=========================

The model (``model/harquen_model.sv``) describes the loop by its two integrator equations, the return-to-zero DAC pulses and a sampling quantizer, in real numbers, and runs in Icarus Verilog (``iverilog -g2012``). It has no value of its own: every circuit value is measured on the transistors at the corner under study by three short parameter decks and by the noise bench, and read from a parameter file at time 0. Its figures are therefore model figures with transistor-measured parameters, and they follow the corner, the drawn layouts and any change to the circuit.

Equations
---------

We write x1 = X1P - X1N and x2 = X2P - X2N for the differential integrator outputs, u for the differential input at the source (INP minus INN ahead of the 1 kΩ resistors), and p1(t), p2(t) for the DAC pulses, which are +1 during a bit-1 pulse, -1 during a bit-0 pulse and 0 while the DAC dumps.

    dx1/dt = (u + n(t) - V_os1) / ((R1 + R_s) · C1) - p1(t) · 2 I_D1 / C1

    dx2/dt = (Gm / C2) · x1 - (Gm / (A2 · C2)) · x2 - p2(t) · 2 I_D2 / C2

The first is integrator 1: the input resistor R1 in series with the source's R_s into C1, OTA1 with its offset V_os1 between the virtual grounds, and DAC1 sinking I_D1 from one virtual ground while it sources I_D1 into the other. The second is integrator 2: INT2's Gm into C2, its finite DC gain A2 as a leak, and DAC2 taking I_D2 from one side and giving it to the other.

Each pulse of a DAC starts t_start after a rising CLK edge and ends t_end after the next falling edge. These are the edges of a rectangle of the DAC's flat current with the same charge and the same centroid as the measured pulse, so that the charge per pulse (k1 and k2) and its timing are both as measured. The quantizer samples x2 at t_s after each falling CLK edge and decides 1 when x2 is above its trip point V_q. Its decision takes::

    t_d(v) = t_large + τ · ln(V_large / |v|),   τ = (t_small - t_large) / ln(V_large / V_small)

for an input v beyond the trip point, which is the StrongARM's regeneration fitted through the decision times at V_small = 1 mV and V_large = 100 mV. The driver takes the bit until the clock rises, so a decision that arrives later leaves the previous bit on the next pulses. DOUT is read three quarters of a period after its falling edge, as the loop decks read it.

The noise n(t) is a Gaussian value drawn each clock period from a seeded generator and held for the period. Its standard deviation v_n / sqrt(2·B·T) gives a white input noise whose rms in the band B (10 Hz to 10 kHz, 9990 Hz) is the noise bench's in-band figure v_n. The bench names the seed (``NOISE_SEED`` in ``harquen/model_bench.py``), so that every run of a corner gives the same bits.

Between events the model integrates exactly: the pulses are constant and the testbench moves the input linearly 25 times a period, so x1 is a polynomial in time, and only the leak of x2 takes the trapezoid rule (its time constant is about 0.5 ms against steps below 0.2 µs). The model starts at rest with the clock high and a bit-0 pulse on, as the loop decks start.

Parameters
----------

The parameter file holds one ``name value`` pair a line, in SI units. A missing, repeated, unknown or garbled parameter stops the run with an error, and so does a pulse edge or sample instant that does not follow its clock edge. The values at tt are from the ``model`` bench at tt in the clean-clone CI run of dec2a62 (quantizer, DAC1 and DAC2 extracted, the other cells from their schematics). ``signoff sim signoff/harquen.toml model --corner tt`` makes them alone.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - measured by
     - tt
   * - ``r1_ohm``
     - R1, a copy of integrator 1's rppd with 0.15 V across it
     - ``model_dc``, operating point
     - 199.965 kΩ
   * - ``c1_f``
     - C1, a copy of integrator 1's cmim, from its AC current at 20 kHz
     - ``model_dc``, AC
     - 12.003 pF
   * - ``c2_f``
     - integrating capacitance of INT2's outputs (C2, the common-mode compensation and the X2 wire load), Gm over the gain at 20 kHz
     - ``model_dc``, AC
     - 5.019 pF
   * - ``gm_s``
     - INT2's differential output current per differential input volt, outputs held at VREF, x1 from -10 mV to +10 mV
     - ``model_dc``, DC sweep
     - 2.4992 µS
   * - ``int2_gain_db``
     - INT2's DC gain with its outputs free, at 1 mHz
     - ``model_dc``, AC
     - 44.43 dB
   * - ``i_d1_a``
     - DAC1's pulse current, the mean of source and sink, from a DAC1 copy held in its bit-1 state into VREF
     - ``model_dc``, operating point
     - 2.9996 µA
   * - ``i_d2_a``
     - DAC2's pulse current, the step of each INT2 output between the DAC2 state that feeds it and the one that does not
     - ``model_dc``, operating points
     - 0.4265 µA
   * - ``ota1_offset_v``
     - OTA1's systematic input offset, from OTA1 as a unity-gain follower
     - ``model_dc``, operating point
     - 0 (below 1 fV)
   * - ``quant_offset_v``
     - the quantizer's trip point, from a staircase of 20 decisions in 0.2 mV steps
     - ``model_quantizer``, transient
     - +0.2 mV
   * - ``decide_small_s``, ``decide_large_s``
     - decision time from CKQ to Q or QB at 1 mV and 100 mV
     - ``model_quantizer``, transient
     - 3.99 ns, 2.55 ns
   * - ``dac1_start_s``, ``dac1_end_s``
     - DAC1's pulse edges after the rising and falling CLK edge, from its current into held virtual grounds
     - ``model_pulse``, transient
     - 1.87 ns, 1.78 ns
   * - ``dac2_start_s``, ``dac2_end_s``
     - DAC2's pulse edges, from INT2's output current with DAC2 driving INT2, so that INT2's cascodes are included
     - ``model_pulse``, transient
     - 2.67 ns, 2.85 ns
   * - ``sample_delay_s``
     - from the falling CLK edge to the rising CKQ, through the driver
     - ``model_pulse``, transient
     - 0.58 ns
   * - ``noise_uvrms``
     - input-referred noise, 10 Hz to 10 kHz
     - ``noise`` bench and its post script
     - 19.95 µVrms
   * - ``source_ohm``, ``decide_small_v``, ``decide_large_v``, ``noise_band_hz``
     - the loop decks' 1 kΩ source, the two inputs of the decision times and the noise bench's band
     - the bench's own conditions
     - 1 kΩ, 1 mV, 100 mV, 9990 Hz

The parameter decks (``benches/model_dc.sp``, ``benches/model_quantizer.sp`` and ``benches/model_pulse.sp``) reuse the circuits of ``int2_gm``, ``quantizer`` and the loop decks. ``model_pulse`` runs the driver on the loop decks' clock with the bit held at 1, with DAC1 and DAC2 on their drives, the quantizer on CKQ and the wire loads of the drives.

The charge per pulse gives the effective coefficients. DAC1 balances full scale over a pulse of T/2 + t_end - t_start, so with the tt values the loop's full scale is 2·I_D1·(R1 + R_s)·(0.4998) = 0.6026 V against the 0.6 V of the specification. The model therefore reads a +0.25 FS input as +0.2489 FS, a gain error of -0.42%, which is the untrimmed gain of the circuit (R1 and I_D1 track, and the 1 kΩ source and the pulse edges do not).

Benches
-------

Both benches are commands of ``signoff/harquen.toml``, driven by ``harquen/model_bench.py``, which builds each deck from the corner's header and cells, runs ngspice with one thread, writes ``harquen_model.params`` in the run folder and runs the model.

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - figures
   * - ``model``
     - the noise bench beside the three parameter decks, then the model with a -6 dBFS tone at 1015.625 Hz (bin 26 of 2^16 bits) for 1024 + 2^16 periods, once with the noise source and once without
     - ``sndr_db`` and ``sndr_noiseless_db``, from the first 2^16 bits after 1024
   * - ``agreement``
     - the three parameter decks, then ``loop_pos`` and ``loop_neg`` on transistors side by side, then the model at +0.25 FS and -0.5 FS without its noise source, because the transistor runs have none
     - each bit mean, and ``mean_diff_fs``, the larger model-minus-transistor difference with its sign, over the same window of 127 bits after 32 (``harquen/bitmean.py``)

The model can also be run by hand. The testbench takes its stimulus from the command line:

.. code-block:: sh

   iverilog -g2012 -o build/harquen_model.vvp model/harquen_model.sv model/harquen_model_tb.sv
   vvp -n build/harquen_model.vvp +params=build/w/model_tt/spec/model/tt/harquen_model.params \
       +bits=build/bits.txt +periods=4096 +dc_fs=0.25 +noise=0 +seed=1

.. list-table::
   :header-rows: 1

   * - argument
     - meaning
   * - ``+params=``
     - parameter file
   * - ``+bits=``
     - output file, one 0 or 1 a line
   * - ``+periods=``
     - number of bits
   * - ``+dc_fs=``
     - DC input in full scale (0.6 V differential), or
   * - ``+tone_dbfs=``, ``+tone_hz=``
     - a tone of this amplitude and frequency
   * - ``+noise=``
     - 1 to switch the noise source on
   * - ``+seed=``
     - seed of the noise source

.. list-table:: Ports of ``harquen_model``
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``clk``
     - input
     - clock, high first, the quantizer samples after each falling edge
   * - ``vin``
     - input, real
     - differential input at the source, V
   * - ``noise_on``
     - input
     - switches the input-referred noise source on
   * - ``dout``
     - output
     - bit stream, valid once the quantizer has decided

Figures
-------

Every figure in this section is a model figure with transistor-measured parameters, the quantizer, DAC1 and DAC2 extracted and the other cells from their schematics. The SNDR comes from ``signoff sim signoff/harquen.toml model --corner CORNER --out build/w/model_CORNER`` and the agreement from ``signoff sim signoff/harquen.toml agreement --corner tt --out build/w/agree_tt``. The figures in both tables are from the clean-clone CI run of dec2a62, with the project's SNDR measurement (``harquen/sndr.py``).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR in 10 kHz, -6 dBFS at 1015.625 Hz (``sndr_db``, at least 74 dB, stretch 80 dB)
     - 79.71 dB
     - 80.00 dB
     - 79.29 dB
   * - the same without the noise source (``sndr_noiseless_db``)
     - 84.69 dB
     - 84.65 dB
     - 84.68 dB
   * - input-referred noise used (``noise_uvrms``)
     - 19.95 µVrms
     - 18.80 µVrms
     - 21.34 µVrms
   * - effective k2/k1, I_D2·C1/(Gm·I_D1·T) with C1 at the corner
     - 1.748
     - 1.928
     - 1.538

Unlike the ratio of ``int2_gm``, which takes C1 at its drawn 12 pF, the effective k2/k1 here holds C1 at the capacitor corner (13.20 pF at ss_cold, 10.81 pF at ff_hot), so the RC factor moves it by +10% and -12%, within the ±20% that the loop tolerates. The thermal noise costs 4.7 to 5.4 dB, and the rest is quantization noise, which the single-bit loop's idle patterns and INT2's leak raise above the ideal second-order figure. With INT2's DC gain raised from the 44.3 dB measured then to 50 dB and 60 dB in the tt parameter file, the noiseless SNDR at tt was 84.97 dB and 85.48 dB against 84.74 dB (scratch runs of the model, not a bench, measured before ``harquen/sndr.py`` was merged by a Hann-window measurement that was not committed), so INT2's gain costs about 0.7 dB. The stretch of 80 dB is met at ss_cold only.

At every corner the model agrees with the transistor loop to within 0.002 FS (``agreement``, transistor loops with the extracted core).

.. list-table::
   :header-rows: 1

   * - input
     - corner
     - transistor bit mean
     - model bit mean
     - model minus transistor
   * - +0.25 FS
     - tt
     - +0.24951 FS
     - +0.24902 FS
     - -0.00049 FS
   * - -0.5 FS
     - tt
     - -0.49756 FS
     - -0.49756 FS
     - 0.00000 FS
   * - +0.25 FS
     - ss_cold
     - +0.25000 FS
     - +0.25000 FS
     - 0.00000 FS
   * - -0.5 FS
     - ss_cold
     - -0.49854 FS
     - -0.49902 FS
     - -0.00049 FS
   * - +0.25 FS
     - ff_hot
     - +0.24854 FS
     - +0.24902 FS
     - +0.00049 FS
   * - -0.5 FS
     - ff_hot
     - -0.49609 FS
     - -0.49805 FS
     - -0.00195 FS

``mean_diff_fs`` is -0.00049 FS at tt and ss_cold and -0.00195 FS at ff_hot against the ±0.015 FS of the specification. Both bit means carry the gain error of the untrimmed circuit (-0.42% at tt).

The planted fault ``dac2_nrz_coefficient`` draws DAC2's source and sink at 3/7 of their widths, as if DAC2 were sized for the NRZ coefficient k2 = 1.5. I_D2 falls to 0.201 µA and k2/k1 to 0.82, and the SNDR falls to 57.47 dB at tt (58.20 dB without noise), 57.13 dB at ss_cold and 54.96 dB at ff_hot, below the 74 dB of the row (the fault's run in the clean-clone CI run of dec2a62, on a patched copy rebuilt with ``make netlists layout``).

Left out
--------

The model leaves out what the block benches show to be small: OTA1's finite gain and bandwidth, INT2's Gm at large x1 (0.993 of its small-signal value at the -2 dBFS peak), the DAC pulse charge's dependence on the previous bit (below 0.04% at every corner and with slow transistors at 85 °C, ``dac_isi``), the quantizer's kickback and any hysteresis, clock jitter and mismatch. The noise is white, with the in-band rms of the noise bench, which holds about a quarter of its power as flicker noise.
