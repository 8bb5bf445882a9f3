Harquen model parameters of the DAC pulses: where each pulse's charge lands in the high half, and the sample instant
.include $ROOT/spice/harquen.spice
.param period=390.625n first_fall={period/2}
.options method=gear

VDD vdd 0 {vdd}
VSS vss 0 0
VREF ref 0 0.6
RREF ref vref 1k
XBIAS vref vbp vbn vdump1 source_gate source_cascode sink_gate sink_cascode vdd vss harquen_bias

* clock as in the loop decks: through 1 kOhm with 1 ns edges, high first, its wire load on
VCLK clk_s 0 PULSE({vdd} 0 {first_fall} 1n 1n {period/2 - 1n} {period})
RCLK clk_s clk 1k
CCLK clk vss 20f

* the bit held at 1 through 1 kOhm, so every high half carries a bit-1 pulse
VQ q_s 0 {vdd}
VQB qb_s 0 0
RQ q_s q 1k
RQB qb_s qb 1k

* driver, with the quantizer on CKQ and the wire loads of the drives
xdrv clk q qb ckq pd p1 p0 nd n1 n0 vdd vss harquen_dacdrv
xquant vref vref ckq dec_p dec_n vdd vss harquen_quantizer
CCKQ ckq vss 15f
CPD pd vss 25f
CP1 p1 vss 25f
CP0 p0 vss 25f
CND nd vss 25f
CN1 n1 vss 25f
CN0 n0 vss 25f

* DAC1 into virtual grounds held at VREF, read by 0 V sources, positive out of the DAC
VVG vg 0 0.6
VM1GP d1gp vg 0
VM1GN d1gn vg 0
xdac1 d1gp d1gn vdump1 pd p1 p0 nd n1 n0 source_gate source_cascode sink_gate sink_cascode vdd vss harquen_dac1

* DAC2 into INT2 with x1 at VREF and the outputs held at VREF, read at the outputs, so that the
* pulse includes the time that INT2's cascodes take to pass it on
x2 vref vref x2p x2n dlp dln dhp dhn vref vbp vbn vdd vss harquen_int2
xdac2 dlp dln dhp dhn pd p1 p0 nd n1 n0 vbp vbn vdd vss harquen_dac2
VHP hp 0 0.6
VHN hn 0 0.6
RHP x2p hp 1
RHN x2n hn 1
CDLP dlp vss 15f
CDLN dln vss 15f
CDHP dhp vss 15f
CDHN dhn vss 15f

.control
set num_threads=1
save v(clk) v(ckq) v(vdd) i(VM1GP) i(VM1GN) i(VHP) i(VHN)
tran 0.1n 800n 0 0.2n
let half = v(vdd)[0] / 2
let tper = 390.625e-9

* clock edges of the second period and the sample instant, where CKQ rises after CLK falls
meas tran t_rise when v(clk)=half rise=1
meas tran t_fall when v(clk)=half fall=2
meas tran t_ckq when v(ckq)=half rise=1 td=t_fall
let sample_delay_s = t_ckq - t_fall
print sample_delay_s

* each pulse's current above its level in the dump, over one period from 20 ns before the rise
let ta = t_rise - 20n
let tb = ta + tper
let tflat = t_rise + tper / 4
let i1 = (i(VM1GN) - i(VM1GP)) / 2
let i2 = (i(VHN) - i(VHP)) / 2
meas tran i1_base find i1 at=$&ta
meas tran i2_base find i2 at=$&ta
meas tran i1_flat find i1 at=$&tflat
meas tran i2_flat find i2 at=$&tflat
let p1 = i1 - i1_base
let p2 = i2 - i2_base
let p1t = p1 * time
let p2t = p2 * time
meas tran q1 integ p1 from=$&ta to=$&tb
meas tran q2 integ p2 from=$&ta to=$&tb
meas tran m1 integ p1t from=$&ta to=$&tb
meas tran m2 integ p2t from=$&ta to=$&tb

* a rectangle of the flat current with the same charge and centroid
let width1 = q1 / (i1_flat - i1_base)
let width2 = q2 / (i2_flat - i2_base)
let centre1 = m1 / q1
let centre2 = m2 / q2
let dac1_start_s = centre1 - width1 / 2 - t_rise
let dac1_end_s = centre1 + width1 / 2 - t_fall
let dac2_start_s = centre2 - width2 / 2 - t_rise
let dac2_end_s = centre2 + width2 / 2 - t_fall
print dac1_start_s dac1_end_s dac2_start_s dac2_end_s
.endc
.end
