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

The figures below are from the schematic for the bias cell, OTA1, INT2 and the driver, and from the extracted netlists for the quantizer, DAC1 and DAC2, which are drawn. Most come from a clean-clone run of `.ci/run` on commit 172cff8 with an empty HOME. That run did not finish green: four loop runs stopped with 'timestep too small' under a looser truncation tolerance (trtol=20) that the loop decks had taken to save time, and the noise bench's input trim failed at ss_cold on the extracted DAC1. The loop decks went back to the default tolerance, with which loop_pos at ff_hot (-0.0015 FS) and loop_neg at ss_cold (+0.0029 FS) then finished. The trim is unchanged and stands on the pending list, as does int2_gm, which probes DAC2's devices by name and gives no value with DAC2 extracted. The whole of CI was not run again on the final commit within this session. Rows marked "verify" are those whose figures that run could not give in full.

| row | figure | limit | result | bench |
|---|---|---|---|---|
| function_tt, dc_pos | bit-mean error at +0.25 FS | ±0.02 FS | -0.0020 FS at tt, -0.0005 FS at ss_cold (CI run), -0.0015 FS at ff_hot (rerun) | loop_pos |
| dc_neg | bit-mean error at -0.5 FS | ±0.02 FS | +0.0039 FS at tt, +0.0044 FS at ff_hot (CI run), +0.0029 FS at ss_cold (rerun) | loop_neg |
| dc_pos_mismatch, dc_neg_mismatch | the same under 5 mismatch samples at tt | ±0.02 FS | -0.0024 and +0.0049 FS worst of the samples that finished (CI run); one sample of each verify | loop_pos, loop_neg |
| dac1_isi, dac2_isi | pulse charge after a 1 minus after a 0, extracted | ±0.1% | 0.094% (ss_cold), met, and 0.106% (ss_cold), **missed** | dac_isi |
| ota_pm, ota_cmfb_pm | OTA1 phase margins | ≥ 55°, ≥ 50° | 59.6° and 54.4° (ff_hot), met | ota_loop |
| int2_cmfb_pm | INT2 common-mode phase margin | ≥ 50° | 61.4° (ff_hot), met | int2_loop |
| bias_pm | lowest margin of the master, replica and VDUMP1 loops | ≥ 50° | 58.9° (ss_cold), met | bias_loop |
| bias_startup | settling after a 10 µs supply ramp | ≤ 20 µs | 6.9 µs (ff_hot), met | bias_startup |
| noise | input-referred, 10 Hz to 10 kHz, `.noise` estimate | ≤ 30 µVrms | 19.92 (tt) and 21.32 (ff_hot), met; no figure at ss_cold with DAC1 extracted (18.74 on the schematic), pending | noise |
| power | supply power at tt | ≤ 60 µW | 55.9 µW, met | loop_pos |
| power_stretch | the same, stretch | ≤ 40 µW | 55.9 µW, missed (stretch) | loop_pos |
| sndr, sndr_stretch, model_agreement | real-number model | | not built yet | |
| decimator rows | sinc3 decimator and its flow | | not built yet | |

Rows of the project's own: overload recovery (periods after +1.2 FS steps back to 0, at most 64; 21, 36 and 31 periods on the schematic before the new bias, and not finished at tt in the CI run under the looser tolerance), the smallest Vds - Vdsat of OTA1 (5.3 mV at ff_hot) and of the bias cell (16.0 mV at tt) from the CI run, of DAC1 from its nets against the bias cell's matched devices (16.0 mV at ss_cold, schematic), and, on the schematic only, of INT2 and DAC2 (30.8 mV), INT2's Gm at the -2 dBFS x1 peak over its small-signal Gm (0.993), k2/k1 at tt (1.750) and INT2's DAC2 settling (9.42 ns at ss_cold). The noise row is met by the third recorded attempt, a bias and DAC1 reference chain in which every device that sets a DAC1 current stands on 0.2 V of rppd degeneration (design notes, Bias and DAC1 reference chain). The misses and the parts not built yet stand on `signoff/pending`, each with its reason.

| cell | area | wiring | source |
|---|---|---|---|
| harquen_quantizer | 1274 µm² | 211 fF | signoff run of its own configuration |
| harquen_dac1 | 32041 µm² | 1129 fF | the same |
| harquen_dac2 | 2291 µm² | 140 fF | the same |

The range crossings, the bias supply sweep, the 50-sample DAC1 current run and the -2 dBFS swing runs are in the crossings document (`doc/crossings.rst`), failures too. In the CI run, a whole-loop run took 850 to 944 s of ngspice CPU with eight runs sharing eight cores, and the whole of CI takes about an hour, over the 40 minutes aimed at.

## Using it

Two commands do all the set-up on a fresh machine that has the PDK and the EDA tools of this repository's CI image (ngspice, xschem and signoff on PATH, PDK_ROOT set). Each installs the Python packages that it needs.

| command | what it does |
|---|---|
| `make sim` | netlists the schematics and runs the whole modulator on transistors at the typical corner with a +0.25 FS input, printing its bit mean and error |
| `make test` | runs pytest and then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the system packages (make, procps, python3-venv) and calls `make test`. The Makefile puts numpy and pytest into a venv of its own under `build/`, first on PATH, so that signoff's post scripts use it too.

### signoff

The project needs `signoff`, its sign-off tool, on PATH. It simulates every bench at the corners and under mismatch and holds each figure to the specification's limits in `signoff/harquen.limits.toml`, which is a verbatim copy of the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, where each row gives its reason.

## Layout of the repository

| folder | content |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `spice/` | the top level `harquen.spice` and the estimated wire loads |
| `layout/` | Magic scripts that draw the quantizer and both DACs, their shared drawing steps and the plot script |
| `benches/` | ngspice testbenches, one for each row |
| `harquen/` | design script, bit-mean measurement, run-time report |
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
