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

The figures below are from a clean-clone run of `.ci/run` with an empty HOME on commit afd5656, which holds both DACs rewired so that no node floats. They come from the schematic for the bias cell, OTA1, INT2 and the driver, and from the extracted netlists for the quantizer, DAC1 and DAC2, which are drawn. In the table, "extracted core" means the quantizer, DAC1 and DAC2 from their extracted layouts with the bias cell, OTA1, INT2 and the driver from their schematics, and no figure comes from the model, which is not built yet. That run ended SIGNOFF FAIL on two items, which now stand on `signoff/pending`: mismatch sample 2 of loop_neg stopped with 'timestep too small' and gave no value, and the planted mid-scale case of the noise bench was not counted as caught, because the bench refuses its operating point and signoff counts a run with no value as an error rather than a failure.

| row | figure | limit | result | bench | run and netlist |
|---|---|---|---|---|---|
| function_tt, dc_pos | bit-mean error at +0.25 FS | ±0.02 FS | -0.0010 FS (tt), -0.0005 FS (ss_cold), -0.0015 FS (ff_hot), met | loop_pos | CI afd5656, extracted core |
| dc_neg | bit-mean error at -0.5 FS | ±0.02 FS | +0.0024 FS (tt), +0.0015 FS (ss_cold), +0.0029 FS (ff_hot), met | loop_neg | CI afd5656, extracted core |
| dc_pos_mismatch | the same under 5 mismatch samples at tt | ±0.02 FS | -0.0015 FS worst, met | loop_pos | CI afd5656, extracted core |
| dc_neg_mismatch | the same under 5 mismatch samples at tt | ±0.02 FS | +0.0034 FS worst of four samples; sample 2 stopped with 'timestep too small' (it finishes at +0.0029 FS with a 4 ns maximum step instead of the decks' 16 ns), pending | loop_neg | CI afd5656, extracted core; the 4 ns rerun is `signoff sim ... loop_neg --samples 2` with the deck edited, not committed |
| dac1_isi, dac2_isi | pulse charge after a 1 minus after a 0, extracted | ±0.1% | -0.0107% (ff_hot) and 0.0553% (ss_cold) worst, met | dac_isi | CI afd5656, extracted quantizer and DACs |
| ota_pm, ota_cmfb_pm | OTA1 phase margins | ≥ 55°, ≥ 50° | 59.8° and 54.8° (ff_hot), met | ota_loop | CI afd5656, schematic |
| int2_cmfb_pm | INT2 common-mode phase margin | ≥ 50° | 61.4° (ff_hot), met | int2_loop | CI afd5656, schematic |
| bias_pm | lowest margin of the master, replica and VDUMP1 loops | ≥ 50° | 58.4° (ff_hot), met | bias_loop | CI afd5656, schematic |
| bias_startup | settling after a 10 µs supply ramp | ≤ 20 µs | 7.1 µs (ff_hot), met | bias_startup | CI afd5656, schematic |
| noise | input-referred, 10 Hz to 10 kHz, `.noise` estimate | ≤ 30 µVrms | 18.80 (ss_cold) to 21.34 (ff_hot), met | noise | CI afd5656, DAC1 extracted, the rest schematic |
| power | supply power at tt | ≤ 60 µW | 56.1 µW, met | loop_pos | CI afd5656, extracted core |
| power_stretch | the same, stretch | ≤ 40 µW | 56.1 µW, missed (stretch) | loop_pos | CI afd5656, extracted core |
| sndr, sndr_stretch, model_agreement | real-number model | | not built yet | | none |
| decimator rows | sinc3 decimator and its flow | | not built yet | | none |

Six leaf schematics were redrawn as wired circuits after that run, and int2_gm and the noise bench were simplified. The netlists are unchanged (sorted device lines identical, netgen "Circuits match uniquely"), and int2_gm at all three corners and noise at tt, rerun with `signoff sim`, give the same figures.

Rows of the project's own, from the same run (int2_gm and dac1_saturation from the schematic of INT2 and the bias cell with DAC2 and DAC1 extracted): overload recovery (periods after +1.2 FS steps back to 0, at most 64) takes 35, 49 and 19 periods at tt, ss_cold and ff_hot. The smallest Vds - Vdsat is 5.0 mV for OTA1 (ff_hot), 16.0 mV for the bias cell (tt), 32.3 mV for DAC1 from its nets against the bias cell's matched devices (ss_cold), and 27.4 mV for INT2 and DAC2, DAC2 read through its nets against replicas in the bench (ff_hot). INT2's Gm at the -2 dBFS x1 peak is 0.993 of its small-signal Gm, k2/k1 is 1.752 at tt (1.723 to 1.754 over the corners), and INT2's DAC2 settling is 9.06, 10.21 and 8.62 ns, which misses the 10 ns at ss_cold and stands on the pending list. The noise row is met by the third recorded attempt, a bias and DAC1 reference chain in which every device that sets a DAC1 current stands on 0.2 V of rppd degeneration (design notes, Bias and DAC1 reference chain). The misses and the parts not built yet stand on `signoff/pending`, each with its reason.

| cell | area | wiring | source |
|---|---|---|---|
| harquen_quantizer | 1274 µm² | 211 fF | signoff run of its own configuration |
| harquen_dac1 | 33338 µm² | 1144 fF | the same |
| harquen_dac2 | 5364 µm² | 371 fF | the same |

The range crossings, the bias supply sweep, the 50-sample DAC1 current run and the -2 dBFS swing runs are in the crossings document (`doc/crossings.rst`), failures too; after the DACs were rewired only DAC1's crossing rows were run again. In the CI run, a whole-loop run took 976 to 1054 s of ngspice CPU with eight runs sharing eight cores, and the whole of CI took 56 minutes of wall time (3332 s), over the 40 minutes aimed at.

## Using it

Two commands do all the set-up on a fresh machine that has the PDK and the EDA tools of this repository's CI image (ngspice, xschem and signoff on PATH, PDK_ROOT set). Each installs the Python packages that it needs.

| command | what it does |
|---|---|
| `make sim` | netlists the schematics and runs the whole modulator on transistors at the typical corner with a +0.25 FS input, printing its bit mean and error |
| `make test` | runs pytest and then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the system packages (make, procps, python3-venv, gcc and libopenblas-dev) and calls `make test`. The Makefile puts numpy, pytest and pydsm into a venv of its own under `build/`, first on PATH, so that signoff's post scripts use it too. pydsm builds from source there and needs libopenblas-dev.

### signoff

The project needs `signoff`, its sign-off tool, on PATH. It simulates every bench at the corners and under mismatch and holds each figure to the specification's limits in `signoff/harquen.limits.toml`, which is a verbatim copy of the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, where each row gives its reason.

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
| `harquen/` | design script, bit-mean and SNDR measurements, run-time report |
| `signoff/` | configuration, limits and the pending list |
| `tests/` | pytest cases, planted faults |
| `sweeps/` | configuration of the range crossings and long sweeps, run by make targets outside CI |
| `doc/` | design notes, design review, failure notes, crossings, layout plots |

## Ports

| port | direction | description |
|---|---|---|
| INP, INN | input | 0.6 V common mode, ±0.6 V differential full scale, driven through 1 kΩ each |
| VREF | input | 0.6 V reference, drives gates only |
| CLK | input | 2.56 MHz, 50% duty, 1 ns edges |
| DOUT | output | bit stream, 1 when INP is above INN on average, valid from a few ns after each falling CLK edge to the next |
| VDD, VSS | supply | 1.08 to 1.32 V |
