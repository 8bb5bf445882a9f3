Harquen model parameters of the quantizer: trip point and decision time
.param period=390.625n first=200n ramp=20 vstep=0.2m
VDD vdd 0 {vdd}

* CKQ rises at first + k period and stays high for half a period, as in the quantizer bench
VCK ck_src 0 pulse(0 {vdd} {first-0.5n} 1n 1n {period/2-1n} {period})
RCK ck_src ckq 1k

* x2 about 0.6 V through 1 kOhm onto 5 pF. Decisions 0 to 19 see a staircase from -1.9 mV to
* +1.9 mV in 0.2 mV steps, then -1 mV, +1 mV, -100 mV and +100 mV, each changed in the reset half.
BXP x2p_src 0 v = 0.6 + vdiff(time) / 2
BXN x2n_src 0 v = 0.6 - vdiff(time) / 2
.func vdiff(t) {t < first + (ramp - 0.2) * period ? (floor((t - first + 0.2 * period) / period) - (ramp - 1) / 2) * vstep
+ : t < first + (ramp + 0.8) * period ? -1m
+ : t < first + (ramp + 1.8) * period ? 1m
+ : t < first + (ramp + 2.8) * period ? -100m : 100m}
RXP x2p_src x2p 1k
RXN x2n_src x2n 1k
CXP x2p 0 5p
CXN x2n 0 5p

x1 x2p x2n ckq q qb vdd 0 harquen_quantizer

.control
set num_threads=1
option method=gear
tran 0.1n 9.8u 0 0.5n
let half = v(vdd)[0] / 2
let tper = 390.625e-9
let t1 = 200e-9

* trip point: the first staircase step read as a 1, each decision read three quarters into its period
let trip = 1
let k = 0
while k < 20
  let tread = t1 + (k + 0.75) * tper
  meas tran qk find v(q) at=$&tread
  if qk > half
    if trip > 0.5
      let trip = ((k - 9.5) * 0.2e-3) - 0.1e-3
    end
  end
  let k = k + 1
end
if trip > 0.5
  echo "quantizer: no decision of 1 on the staircase"
else
  let quant_offset_v = trip
  print quant_offset_v
end

* decision from the rising CKQ to Q or QB at 1 mV and at 100 mV
meas tran tck1 when v(ckq)=$&half rise=21
meas tran tqb1 when v(qb)=$&half rise=1 td=$&tck1
meas tran tck2 when v(ckq)=$&half rise=22
meas tran tq2 when v(q)=$&half rise=1 td=$&tck2
meas tran tck3 when v(ckq)=$&half rise=23
meas tran tqb3 when v(qb)=$&half rise=1 td=$&tck3
meas tran tck4 when v(ckq)=$&half rise=24
meas tran tq4 when v(q)=$&half rise=1 td=$&tck4
let decide_small_s = max(tqb1 - tck1, tq2 - tck2)
let decide_large_s = max(tqb3 - tck3, tq4 - tck4)
print decide_small_s decide_large_s
.endc
.end
