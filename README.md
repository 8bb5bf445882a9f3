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

All figures below come from the schematic netlists (no block is drawn yet), in one `signoff run signoff/harquen.toml` made by `.ci/run` on a clean clone of commit bc2bd45 with an empty HOME. Later commits of this landing change documents only. A row gives the worst value over the corners tt (1.2 V, 27 °C), ss_cold (1.08 V, -20 °C, wcs passives) and ff_hot (1.32 V, 85 °C, bcs passives), and over five fixed-seed mismatch samples at tt where the row has them.

| row | figure | limit | result | bench |
|---|---|---|---|---|
| function_tt | bit-mean error at +0.25 FS, tt | ±0.02 FS | -0.0020 FS, met | loop_pos |
| dc_pos, dc_neg | bit-mean error at +0.25 and -0.5 FS, every corner | ±0.02 FS | -0.0034 and +0.0083 FS, met | loop_pos, loop_neg |
| dc_pos_mismatch, dc_neg_mismatch | the same under 5 mismatch samples | ±0.02 FS | -0.0024 and +0.0078 FS, met | loop_pos, loop_neg |
| dac1_isi, dac2_isi | pulse charge after a 1 minus after a 0 | ±0.1% | +0.0059% and +0.032%, met | dac_isi |
| ota_pm | OTA1 differential phase margin | ≥ 55° | 64.0°, met | ota_loop |
| ota_cmfb_pm | OTA1 common-mode phase margin | ≥ 50° | 55.9°, met | ota_loop |
| int2_cmfb_pm | INT2 common-mode phase margin | ≥ 50° | 52.2°, met | int2_loop |
| bias_pm | lowest margin of the V-to-I and VDUMP1 loops | ≥ 50° | 67.4°, met | bias_loop |
| bias_startup | settling after a 10 µs supply ramp | ≤ 20 µs | 5.3 µs, met | bias_startup |
| noise | input-referred, 10 Hz to 10 kHz, `.noise` estimate | ≤ 30 µVrms | 94.7 µVrms (ff_hot), **missed** | noise |
| power | supply power at tt | ≤ 60 µW | 49.5 µW, met | loop_pos |
| power_stretch | the same, stretch | ≤ 40 µW | 49.5 µW, missed (stretch) | loop_pos |
| sndr, sndr_stretch, model_agreement | real-number model | | not built yet | |
| decimator rows | sinc3 decimator and its flow | | not built yet | |

The noise row and the parts not built yet stand on `signoff/pending`, each with its reason, so the verdict is SIGNOFF OPEN. The noise is set by the bias chain, whose noise reaches both the DAC's source and its sink. Two recorded attempts at it are in the design failure notes, under Noise row.

Other figures from the same run (schematic): noise 88.2 µVrms at tt and 85.1 at ss_cold; power 41.1 µW at ss_cold and 60.2 µW at ff_hot; I_D1 and I_D2 track the resistor corner as R1 does. The design script gives k1 = 2 and k2 = 3.5, and its behavioural loop peaks at 194 mV (x1) and 147 mV (x2) per side at -2 dBFS and RC factor 0.82 (model, `python3 -m harquen.design`).

One whole-loop run (loop_pos at tt, 62 µs of transient, about 240 MOSFETs with the flip-flop load) took 538 s of ngspice CPU in this CI run, with eight runs sharing eight cores. `make test` prints this figure for every loop run. The whole of CI took about 32 minutes on eight cores.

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
| `doc/` | design notes, design review, failure notes |

## Ports

| port | direction | description |
|---|---|---|
| INP, INN | input | 0.6 V common mode, ±0.6 V differential full scale, driven through 1 kΩ each |
| VREF | input | 0.6 V reference, drives gates only |
| CLK | input | 2.56 MHz, 50% duty, 1 ns edges |
| DOUT | output | bit stream, 1 when INP is above INN on average, valid from a few ns after each falling CLK edge to the next |
| VDD, VSS | supply | 1.08 to 1.32 V |
