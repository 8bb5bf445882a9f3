harquen_bias start-up from a supply ramp
V1 vdd 0 pwl(0 0 10u {vdd})
V2 vref_src 0 pwl(0 0 10u 0.6)
R2 vref_src vref 1k
x1 vref vbp vbn vdump1 source_gate source_cascode sink_gate sink_cascode vdd 0 harquen_bias

* DAC1 in the dump state with its outputs parked on VREF through 1 kOhm, drives from the ramping supply
Rpark_p vref vgp 1k
Rpark_n vref vgn 1k
Rdrive_high vdd drive_high 1k
Rdrive_low 0 drive_low 1k
xdac1 vgp vgn vdump1 drive_low drive_high drive_high drive_high drive_low drive_low
+ source_gate source_cascode sink_gate sink_cascode vdd 0 harquen_dac1
Cwire vdump1 0 50f
Csource_gate source_gate 0 15f
Csink_gate sink_gate 0 15f

.control
set num_threads=1
option method=gear
tran 20n 40u uic
* the master current over VREF/R_ref is the cell's own v(rref) over v(vref)
let error = abs(v(x1.rref)/v(vref) - 1)
meas tran error_end find error at=39.5u
meas tran last_out when error=0.02 cross=last

* a master that ends outside 2%, or a run that stopped early, never settled
let settle = last_out*1e6 - 10
let end_time = time[length(time) - 1]
if error_end > 0.02
  let settle = 1000
end
if end_time < 39.5e-6
  let settle = 1000
end
if settle < 0
  let settle = 0
end
let settle_us = settle
print settle_us
.endc
.end
