# Harquen

Harquen is a second-order continuous-time ΔΣ modulator for the sensor ADC of a low-power microcontroller. It converts a 10 kHz band at a 2.56 MHz clock (OSR 128) from a 1.2 V supply, on IHP SG13G2 sg13_lv devices, and puts out a 1-bit stream. Its feedback DACs are return-to-zero and fire only in the high half of the clock, with k1 = 2 and k2 = 3.5 solved for that half-period delay, so the sampled loop filter is still (2z-1)/(z-1)^2 and the slow StrongARM quantizer gets the whole low half to decide.

```
            1k     R1 200k rppd   C1 12p cmim        Gm 2.5u          C2 5p
  INP ----/\/\----/\/\/\----+------||------+
                            |     OTA1     |-- x1 -->  INT2  -- x2 -->  QUANT --> DOUT
  INN ----/\/\----/\/\/\----+------||------+          (folded         StrongARM
                            ^                          cascode)       + SR latch
                            | DAC1 (k1 = 2)              ^                 ^ CLK falls: sample
                            |   dump: VDUMP1             | DAC2 (k2 = 3.5) into INT2's
                            |                            | cascode sources, own dump replicas
                            +---------- DACDRV ----------+  RZ pulse while CLK is high
  VREF --> BIAS: a folded-cascode amplifier holds R_ref at VREF through six source units, each a
           PMOS over one R1 unit; DAC1's three source units share their gate, its three sink units
           copy a replica on R_ref's tap, and VBP, VBN and VDUMP1 feed the other blocks
```

## Results

The figures below are from a clean-clone run of `.ci/run` with an empty HOME on commit dec2a62. The commit after it changes documents and one comment in a test input only. The circuit figures come from the schematic for the bias cell, OTA1, INT2 and the driver, and from the extracted netlists for the quantizer, DAC1 and DAC2, which are drawn ("extracted core" below). The SNDR and the agreement come from the real-number model, whose parameters the model benches measure on the same netlists at each corner. That run ended SIGNOFF PASS on all four configurations (harquen, harquen_dac1, harquen_dac2 and harquen_quantizer), and each of the five planted faults was caught, and the latch-up check found no part of an N+ diffusion out of reach in the three drawn cells. signoff noted that on the noise bench some operating points at ss_cold (three) and ff_hot (one) converged only through ngspice's transient fallback. Each was the starting point of a trim sweep, and the operating point that the noise analysis uses converged directly and passed every check of the bench.

| row | figure | limit | result | bench | run and netlist |
|---|---|---|---|---|---|
| function_tt, dc_pos | bit-mean error at +0.25 FS | ±0.02 FS | -0.00049 FS (tt), 0.0 FS (ss_cold), -0.00146 FS (ff_hot), met | loop_pos | CI dec2a62, extracted core |
| dc_neg | bit-mean error at -0.5 FS | ±0.02 FS | +0.00244 FS (tt), +0.00146 FS (ss_cold), +0.00391 FS (ff_hot), met | loop_neg | CI dec2a62, extracted core |
| dc_pos_mismatch | the same under 5 mismatch samples at tt | ±0.02 FS | -0.00244 FS worst, met | loop_pos | CI dec2a62, extracted core |
| dc_neg_mismatch | the same under 5 mismatch samples at tt | ±0.02 FS | +0.00537 FS worst, met | loop_neg | CI dec2a62, extracted core |
| dac1_isi, dac2_isi | pulse charge after a 1 minus after a 0 | ±0.1% | -0.0094% (ff_hot) and -0.0335% (ss_cold) worst, met | dac_isi | CI dec2a62, extracted quantizer and DACs |
| dac1_isi_slow_hot, dac2_isi_slow_hot (the project's own) | the same with ss transistors and wcs passives at 85 °C, 1.08 and 1.32 V | ±0.1% | -0.0134% and +0.0046% worst (1.08 V), met | dac_isi | CI dec2a62, extracted quantizer and DACs |
| ota_pm, ota_cmfb_pm | OTA1 phase margins | ≥ 55°, ≥ 50° | 59.8° and 54.8° (ff_hot), met | ota_loop | CI dec2a62, schematic |
| int2_cmfb_pm | INT2 common-mode phase margin | ≥ 50° | 65.0° (ff_hot), met | int2_loop | CI dec2a62, schematic |
| bias_pm | lowest margin of the master, replica and VDUMP1 loops | ≥ 50° | 58.4° (ff_hot), met | bias_loop | CI dec2a62, schematic |
| bias_startup | settling after a 10 µs supply ramp | ≤ 20 µs | 7.1 µs (ff_hot), met | bias_startup | CI dec2a62, schematic |
| noise | input-referred, 10 Hz to 10 kHz, `.noise` estimate | ≤ 30 µVrms | 19.95 (tt), 18.80 (ss_cold), 21.34 (ff_hot), met | noise | CI dec2a62, DAC1 extracted, the rest schematic |
| power | supply power at tt | ≤ 60 µW | 56.97 µW, met | loop_pos | CI dec2a62, extracted core |
| power_stretch | the same, stretch | ≤ 40 µW | 56.97 µW, missed (stretch) | loop_pos | CI dec2a62, extracted core |
| sndr | SNDR in 10 kHz at -6 dBFS, 1015.6 Hz | ≥ 74 dB | 79.71 (tt), 80.00 (ss_cold), 79.29 dB (ff_hot), met | model | CI dec2a62, model on parameters from the extracted core |
| sndr_stretch | the same, stretch | ≥ 80 dB | met at ss_cold only (stretch) | model | CI dec2a62, the same |
| model_agreement | model bit mean minus transistor bit mean, worst of +0.25 and -0.5 FS | ±0.015 FS | -0.00049 (tt), -0.00049 (ss_cold), -0.00195 FS (ff_hot), met | agreement | CI dec2a62, model and transistor loops with the extracted core |
| decimator_failures, decimator_checked | self-checking sinc3 bench on the model's stream and known streams | 0, ≥ 256 | 0 failures in 314 words, met | decimator | CI dec2a62, RTL in Icarus |
| decimator_reset | unknown output bits after a reset in mid-run | 0 | 0, met | decimator | CI dec2a62, RTL in Icarus |
| decimator_route, decimator_slack_slow, decimator_slack_fast | sg13g2_stdcell OpenROAD flow, 5% derate | 0, ≥ 0 ns, ≥ 0 ns | 0 violations, +0.401 ns (slow), +0.167 ns (fast), met | decimator_flow | CI dec2a62, routed decimator |

Rows of the project's own, from the same run (int2_gm and dac1_saturation from the schematic of INT2 and the bias cell with DAC2 and DAC1 extracted): overload recovery (periods after +1.2 FS steps back to 0, at most 64) takes 56, 33 and 33 periods at tt, ss_cold and ff_hot. The smallest Vds - Vdsat is 5.0 mV for OTA1 (ff_hot), 16.0 mV for the bias cell (tt), 32.3 mV for DAC1 from its nets against the bias cell's matched devices (ss_cold), and 26.6 mV for INT2 and DAC2, DAC2 read through its nets against replicas in the bench (ss_cold). INT2's Gm at the -2 dBFS x1 peak is 0.993 of its small-signal Gm, k2/k1 is 1.750 at tt (1.721 to 1.753 over the corners), INT2's DAC2 settling is 7.33, 7.39 and 8.03 ns against the 10 ns aimed at, and the noise bench's operating-point checks all hold. The noise row is met by the third recorded attempt, a bias and DAC1 reference chain in which every device that sets a DAC1 current stands on 0.2 V of rppd degeneration (design notes, Bias and DAC1 reference chain). The parts still open stand on `signoff/pending`, each with its reason. The datasheet (`doc/datasheet.rst`) gives the figures by corner, the power and noise by block, and the model's curves.

| cell | area | wiring | source |
|---|---|---|---|
| harquen_quantizer | 1274 µm² | 211 fF | signoff run of its own configuration |
| harquen_dac1 | 33338 µm² | 1144 fF | the same |
| harquen_dac2 | 5376 µm² | 372 fF | the same |

| sinc3 decimator | 22045 µm² of cells, 261 µm by 261 µm die | | its OpenROAD flow in the same CI run |

The range crossings, the bias supply sweep, the 50-sample DAC1 current run and the -2 dBFS swing runs are in the crossings document (`doc/crossings.rst`), failures too. On the present DACs and INT2 the crossings were run again for `dac_isi` and `int2_gm` only. In the CI run of dec2a62 a whole-loop run took 381 to 461 s of ngspice CPU with the runs sharing eight cores, and the whole of CI took 42 minutes of wall time and 15,715 s of CPU (user plus system), over the 12,000 s that lets it finish on two cores within the 120-minute limit. A second clean-clone run, on 0e58e79 (documents and a test-input comment after dec2a62), gave every figure of the table again and SIGNOFF PASS on all four configurations, in 42 minutes and 16,262 s of CPU, its loop runs taking 378 to 503 s.

## Using it

The commands below do all the set-up on a fresh machine that has the PDK and the EDA tools of this repository's CI image (ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD and signoff on PATH, PDK_ROOT set, and OpenROAD-flow-scripts in FLOW_HOME). Each installs the Python packages that it needs.

| command | what it does |
|---|---|
| `make sim` | netlists the schematics and runs the whole modulator on transistors at the typical corner with a +0.25 FS input, printing its bit mean and error |
| `make test` | runs pytest, the latch-up check on the three drawn cells (`make latchup`) and then `signoff run` on every configuration in `signoff/` |
| `make decimator`, `make decimator-flow` | the decimator's Icarus benches, and its OpenROAD flow with the slack at each corner |
| `make datasheet-plots` | the model and agreement benches at tt, then the datasheet's model plots |
| `make power` | supply power of each block in the whole loop at tt (outside CI) |

`.ci/run` installs the system packages (make, procps, python3-venv, gcc and libopenblas-dev) and calls `make test`. The Makefile puts numpy, pytest and pydsm into a venv of its own under `build/`, first on PATH, so that signoff's post scripts use it too. pydsm builds from source there and needs libopenblas-dev.

### signoff

The project needs `signoff`, its sign-off tool, on PATH. It simulates every bench at the corners and under mismatch and holds each figure to the specification's limits in `signoff/harquen.limits.toml`, which is a verbatim copy of the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, where each row gives its reason.

### Latch-up check

`layout/latchup.py` judges the kit's latch-up rule LU.b, at most 20 µm from any part of an N+ diffusion outside an n-well to a substrate tie, on each part of every diffusion of a GDS (`klayout -b -rd gds=GDS -r layout/latchup.py`). The kit's deck in signoff's DRC flags a diffusion only when all of it is out of reach. The script prints each part out of reach and exits 1 if there is one, and exits 2 when it cannot judge the file. `make latchup` runs it on the quantizer, DAC1 and DAC2, and `tests/test_latchup.py` runs it on the small layouts that `tests/cases/latchup_layouts.py` writes.

### SNDR measurement

`harquen/sndr.py` measures the in-band SNDR of a bit record (`python3 -m harquen.sndr BITS --tone HZ`). It maps the bits to ±1, takes a periodic Hann window over the whole record, and counts the tone's bin and one bin each side as signal. Every other bin up to 10 kHz is noise and distortion, except DC and its two leakage bins. The tone must sit exactly on a bin, and the record must hold at least 4096 bits of 0 and 1.

The outside reference is pydsm's ideal second-order loop (NTF (1 - 1/z)², 1-bit quantizer). At -6 dBFS, with 2^16 bits and the tone at bin 26 (1015.6 Hz), its stream measures 85.27 dB, and the project's behavioural loop (`harquen/design.py`, RZ pulses in the high half, k1 = 2, k2 = 3.5) measures 85.90 dB on the same record length. Both are model figures from `tests/test_sndr.py`, which requires them to agree within 1 dB.

## Layout of the repository

| folder | content |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `spice/` | the top level `harquen.spice` and the estimated wire loads |
| `layout/` | Magic scripts that draw the quantizer and both DACs, their shared drawing steps and the plot script |
| `benches/` | ngspice testbenches, one for each row |
| `harquen/` | design script, bit-mean and SNDR measurements, the model benches' driver, flow report reader, datasheet plots, run-time report |
| `model/` | real-number SystemVerilog model of the loop and its testbench |
| `rtl/` | sinc3 decimator by 128 |
| `flow/` | the decimator's OpenROAD flow script, configuration and constraints |
| `signoff/` | configuration, limits and the pending list |
| `tests/` | pytest cases, test inputs (`tests/cases/`), planted faults |
| `sweeps/` | configuration of the range crossings and long sweeps, run by make targets outside CI |
| `doc/` | datasheet, design notes, model and decimator notes, design review, failure notes, crossings, plots |

## Ports

| port | direction | description |
|---|---|---|
| INP, INN | input | 0.6 V common mode, ±0.6 V differential full scale, driven through 1 kΩ each |
| VREF | input | 0.6 V reference, drives gates only |
| CLK | input | 2.56 MHz, 50% duty, 1 ns edges |
| DOUT | output | bit stream, 1 when INP is above INN on average, valid from a few ns after each falling CLK edge to the next |
| VDD, VSS | supply | 1.08 to 1.32 V |
