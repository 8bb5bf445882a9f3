harquen_quantizer decision time for a 1 mV input
.param period=390.625n first=100n
V1 vdd 0 {vdd}

* CKQ rises at first + k*period and stays high for half a period
Vck ck_src 0 pulse(0 {vdd} {first-0.5n} 1n 1n {period/2-1n} {period})
R1 ck_src ckq 1k

* k=0 -1 mV, k=1 +1 mV, k=2 -1 mV at 0.6 V, changed while CKQ is low
Vp x2p_src 0 pwl(0 0.5995 {first+0.8*period} 0.5995 {first+0.8*period+1n} 0.6005
+ {first+1.8*period} 0.6005 {first+1.8*period+1n} 0.5995)
Vn x2n_src 0 pwl(0 0.6005 {first+0.8*period} 0.6005 {first+0.8*period+1n} 0.5995
+ {first+1.8*period} 0.5995 {first+1.8*period+1n} 0.6005)
R2 x2p_src x2p 1k
R3 x2n_src x2n 1k
C2 x2p 0 5p
C3 x2n 0 5p

x1 x2p x2n ckq q qb vdd 0 harquen_quantizer

* next stage: a kit inverter on each output and the wire estimates
xinv_q q_load q vdd 0 sg13g2_inv_1
xinv_qb qb_load qb vdd 0 sg13g2_inv_1
Cq q 0 30f
Cqb qb 0 10f
Cckq ckq 0 15f

.control
set num_threads=1
option method=gear
tran 0.1n 1.1u 0 0.5n
let half = v(vdd)[0]/2
meas tran tck1 when v(ckq)=$&half rise=2
meas tran tq1 when v(q)=$&half rise=1 td=$&tck1
meas tran tck2 when v(ckq)=$&half rise=3
meas tran tqb2 when v(qb)=$&half rise=1 td=$&tck2
let decide_ns = max(tq1 - tck1, tqb2 - tck2)*1e9

* a run that stopped early prints no figure
let end_time = time[length(time) - 1]
if end_time > 1.09e-6
  print decide_ns
else
  echo "run stopped at $&end_time s"
end
.endc
.end
