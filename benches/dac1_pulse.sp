harquen_dac1 pulse charge after a 1 and after a 0
V1 vdd 0 {vdd}

* unit current 0.2 V over one R1 unit, the bias cell's VREF/3 across R1 at every corner
Vunit unit 0 0.2
Vread unit unit_r 0
XRU unit_r 0 0 rppd w=0.5u l=393.5u m=1 b=0

* SOURCE_GATE: a source unit over its own R1 under a P cascode into 0.6 V, as the bias cell's
* master, with its gate moved until its R1 drops 0.2 V. The loop is slow against the pulses,
* and 10 pF to VDD holds the line through them, as in the bias cell.
XRSM vdd source_s 0 rppd w=0.5u l=393.5u m=1 b=0
XMSM source_d source_gate source_s vdd sg13_lv_pmos w=64u l=10u ng=8 m=1 as=12.24p ad=12.24p ps=75.06u pd=75.06u
XMSC source_r source_cascode source_d source_d sg13_lv_pmos w=16u l=0.5u ng=2 m=1 as=4.08p ad=4.08p ps=25.02u pd=25.02u
Vsr source_r 0 0.6
Vst source_t vdd -0.2
Gsg source_gate 0 source_s source_t 10u
Csg source_gate vdd 10p
Rsg source_gate 0 1G

* SINK_GATE: a sink unit over its own R1 with its drain at 0.4 V, as the bias cell's replica,
* with its gate moved until its R1 drops 0.2 V
XRKM sink_s 0 0 rppd w=0.5u l=393.5u m=1 b=0
XMKM sink_d sink_gate sink_s 0 sg13_lv_nmos w=40u l=10u ng=4 m=1 as=8.5p ad=8.5p ps=51.7u pd=51.7u
Vkd sink_d 0 0.4
Vkt sink_t 0 0.2
Gsk sink_gate 0 sink_s sink_t 10u
Csk sink_gate 0 3p
Rsk sink_gate 0 1G

* cascode gates from the bias cell's diodes and R1 strings, a quarter of the unit current each
XRC1 vdd sc1 0 rppd w=0.5u l=393.5u m=1 b=0
XRC2 sc1 sc2 0 rppd w=0.5u l=393.5u m=1 b=0
XRC3 sc2 sc3 0 rppd w=0.5u l=393.5u m=1 b=0
XRC4 sc3 sc4 0 rppd w=0.5u l=393.5u m=1 b=0
XRC5 sc4 sc5 0 rppd w=0.5u l=393.5u m=1 b=0
XRC6 sc5 sc6 0 rppd w=0.5u l=393.5u m=1 b=0
XRCH sc6 sc_s 0 rppd w=0.5u l=196.75u m=1 b=0
XMSCG source_cascode source_cascode sc_s sc_s sg13_lv_pmos w=0.35u l=0.5u ng=1 m=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
Fsc source_cascode 0 Vread 0.25
XMSKG sink_cascode sink_cascode sk_s 0 sg13_lv_nmos w=3u l=1u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRK1 sk_s sk1 0 rppd w=0.5u l=393.5u m=1 b=0
XRK2 sk1 sk2 0 rppd w=0.5u l=393.5u m=1 b=0
XRK3 sk2 sk3 0 rppd w=0.5u l=393.5u m=1 b=0
XRK4 sk3 sk4 0 rppd w=0.5u l=393.5u m=1 b=0
XRK5 sk4 sk5 0 rppd w=0.5u l=393.5u m=1 b=0
XRK6 sk5 sk6 0 rppd w=0.5u l=393.5u m=1 b=0
XRK7 sk6 0 0 rppd w=0.5u l=393.5u m=1 b=0
Fsk vdd sink_cascode Vread 0.25

* bits 0 1 1 0 1 1, one pulse in the high half of each 390.625 ns period from 100 ns.
* Each switch turns on 2 ns before the one that it replaces turns off, 1 ns edges, 1 kOhm.
Vpd pd_src 0 pwl(0.0000n 0 297.3125n 0 298.3125n {vdd} 490.6250n {vdd} 491.6250n 0 687.9375n 0
+ 688.9375n {vdd} 881.2500n {vdd} 882.2500n 0 1078.5625n 0 1079.5625n {vdd} 1271.8750n {vdd}
+ 1272.8750n 0 1469.1875n 0 1470.1875n {vdd} 1662.5000n {vdd} 1663.5000n 0 1859.8125n 0
+ 1860.8125n {vdd} 2053.1250n {vdd} 2054.1250n 0 2250.4375n 0 2251.4375n {vdd} 2443.7500n {vdd}
+ 2444.7500n 0)
Rpd pd_src pd 1k
Vp1 p1_src 0 pwl(0.0000n {vdd} 685.9375n {vdd} 686.9375n 0 883.2500n 0 884.2500n {vdd} 1076.5625n {vdd}
+ 1077.5625n 0 1273.8750n 0 1274.8750n {vdd} 1857.8125n {vdd} 1858.8125n 0 2055.1250n 0
+ 2056.1250n {vdd} 2248.4375n {vdd} 2249.4375n 0 2445.7500n 0 2446.7500n {vdd})
Rp1 p1_src p1 1k
Vp0 p0_src 0 pwl(0.0000n {vdd} 295.3125n {vdd} 296.3125n 0 492.6250n 0 493.6250n {vdd} 1467.1875n {vdd}
+ 1468.1875n 0 1664.5000n 0 1665.5000n {vdd})
Rp0 p0_src p0 1k
Vnd nd_src 0 pwl(0.0000n {vdd} 297.3125n {vdd} 298.3125n 0 490.6250n 0 491.6250n {vdd} 687.9375n {vdd}
+ 688.9375n 0 881.2500n 0 882.2500n {vdd} 1078.5625n {vdd} 1079.5625n 0 1271.8750n 0
+ 1272.8750n {vdd} 1469.1875n {vdd} 1470.1875n 0 1662.5000n 0 1663.5000n {vdd} 1859.8125n {vdd}
+ 1860.8125n 0 2053.1250n 0 2054.1250n {vdd} 2250.4375n {vdd} 2251.4375n 0 2443.7500n 0
+ 2444.7500n {vdd})
Rnd nd_src nd 1k
Vn1 n1_src 0 pwl(0.0000n 0 685.9375n 0 686.9375n {vdd} 883.2500n {vdd} 884.2500n 0 1076.5625n 0
+ 1077.5625n {vdd} 1273.8750n {vdd} 1274.8750n 0 1857.8125n 0 1858.8125n {vdd} 2055.1250n {vdd}
+ 2056.1250n 0 2248.4375n 0 2249.4375n {vdd} 2445.7500n {vdd} 2446.7500n 0)
Rn1 n1_src n1 1k
Vn0 n0_src 0 pwl(0.0000n 0 295.3125n 0 296.3125n {vdd} 492.6250n {vdd} 493.6250n 0 1467.1875n 0
+ 1468.1875n {vdd} 1664.5000n {vdd} 1665.5000n 0)
Rn0 n0_src n0 1k

* virtual grounds and VDUMP1 at 0.6 V, the grounds read by 0 V sources, positive out of the DAC
Vvg vg 0 0.6
Vdump vdump1 0 0.6
Vgp gp vg 0
Vgn gn vg 0
xdac gp gn vdump1 pd p1 p0 nd n1 n0 source_gate source_cascode sink_gate sink_cascode vdd 0 harquen_dac1

.control
set num_threads=1
option method=gear
save i(Vgp) i(Vgn) v(source_gate) v(source_cascode) v(sink_gate) v(sink_cascode)
tran 0.1n 2640n 0 0.2n
meas tran source_gate_v find v(source_gate) at=90n
meas tran source_cascode_v find v(source_cascode) at=90n
meas tran sink_gate_v find v(sink_gate) at=90n
meas tran sink_cascode_v find v(sink_cascode) at=90n
let q = integ((i(Vgn) - i(Vgp)) / 2)
linearize q

* one period from 10 ns before each rising edge: pulses 1 and 4 follow a 0, pulses 2 and 5 a 1
let tstep = 0.1e-9
let period = 390.625e-9
let charge = vector(6)
let k = 0
while k < 6
  let i0 = floor((100e-9 + (k + 0.5) * period - 10e-9) / tstep + 0.5)
  let i1 = floor((100e-9 + (k + 1.5) * period - 10e-9) / tstep + 0.5)
  let charge[k] = q[i1] - q[i0]
  let k = k + 1
end
let after_zero = (charge[1] + charge[4]) / 2
let after_one = (charge[2] + charge[5]) / 2
let pulse_fc = after_zero * 1e15
let step_pct = 100 * (after_one - after_zero) / abs(after_zero)

* a run that stopped early prints no figures
let end_time = time[length(time) - 1]
if end_time > 2.639e-6
  print pulse_fc step_pct
else
  echo "run stopped at $&end_time s"
end
.endc
.end
