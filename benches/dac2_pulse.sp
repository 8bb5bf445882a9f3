harquen_dac2 pulse charge after a 1 and after a 0
V1 vdd 0 {vdd}

* VBP and VBN from 1 uA into copies of the VBP diode and the N master of harquen_bias
Ip vbp 0 1u
XMPB vbp vbp vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
In vdd vbn 1u
XMNB vbn vbn 0 0 sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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

* outputs at the levels of INT2's cascode sources, read by 0 V sources, positive out of the DAC
Vlow low 0 0.3
Vhigh high 0 {vdd - 0.3}
Vdlp dlp low 0
Vdln dln low 0
Vdhp dhp high 0
Vdhn dhn high 0
xdac dlp dln dhp dhn pd p1 p0 nd n1 n0 vbp vbn vdd 0 harquen_dac2

.control
set num_threads=1
option method=gear
save i(Vdlp) i(Vdln) i(Vdhp) i(Vdhn)
tran 0.1n 2640n 0 0.2n
let q = integ((i(Vdln) - i(Vdlp) - i(Vdhp) + i(Vdhn)) / 2)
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
