integrator-2 common-mode loop gain

* supply and bias; the bias cell has its own DC reference so that any AC drive on VREF stays out of it
VDD vdd 0 {vdd}
VSS vss 0 0
VREFB refb 0 0.6
RREFB refb vrefb 1k
XBIAS vrefb vbp vbn vdump1 source_gate source_cascode sink_gate sink_cascode vdd vss harquen_bias

* VREF carries the AC drive: it enters the sense pairs opposite to X2, so it acts as the loop's injection
VREF ref 0 dc 0.6 ac 1
RREF ref vref 1k

* X1 at mid-scale through 1 kOhm
VX1P a 0 0.6
VX1N b 0 0.6
RX1P a x1p 1k
RX1N b x1n 1k

x1 x1p x1n x2p x2n dlp dln dhp dhn vref vbp vbn vdd vss harquen_int2

* quantizer input gates
XCQP x2p vss cap_cmim w=3.6u l=3.6u m=1
XCQN x2n vss cap_cmim w=3.6u l=3.6u m=1

.control
set num_threads=1
op
let cm_offset_mv = 1000*((v(x2p) + v(x2n))/2 - v(vref))
print cm_offset_mv

ac dec 20 1 100meg
let vcm = (v(x2p) + v(x2n))/2
let tcm = vcm / (v(vref) - vcm)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac loop_1hz_db find tcm_db at=1
meas ac cm_ugf_hz when tcm_db=0 fall=1
* the margin folds into (-180, 180] so that a wrapped phase cannot pass
meas ac cm_phase find tcm_ph when tcm_db=0 fall=1
let cmfb_pm_deg_raw = 180 + cm_phase
let cmfb_pm_deg = cmfb_pm_deg_raw - 360 * floor((cmfb_pm_deg_raw + 180) / 360)
let cmfb_ugf_khz = cm_ugf_hz / 1e3
print cmfb_pm_deg cmfb_ugf_khz
.endc
.end
