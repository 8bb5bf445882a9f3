integrator-2 transconductance and DC gain

* supply and bias; the bias cell has its own DC reference so that any AC drive on VREF stays out of it
VDD vdd 0 {vdd}
VSS vss 0 0
VREFB refb 0 0.6
RREFB refb vrefb 1k
XBIAS vrefb vbp vbn vdump1 source_gate source_cascode sink_gate sink_cascode vdd vss harquen_bias
VREF ref 0 0.6
RREF ref vref 1k

* X1 about 0.6 V, the N side driven opposite to the P side, each through 1 kOhm
VCM cm 0 0.6
VDP dp cm dc 0 ac 0.5
EDN dn cm dp cm -1
RX1P dp x1p 1k
RX1N dn x1n 1k

x1 x1p x1n x2p x2n dlp dln dhp dhn vref vbp vbn vdd vss harquen_int2

* output hold at 0.6 V: VHP and VHN are measurement sources that read the output currents
* RHP and RHN are opened to 1e15 Ohm for the gain run
VHP hp 0 0.6
VHN hn 0 0.6
RHP x2p hp 1
RHN x2n hn 1

* DAC2 steps (bench stimuli in place of DAC2's cascoded outputs): 0.43 uA into DLP, then out of DHP
IDL 0 dlp pulse(0 0.43u 10n 1n 1n 1 2)
IDH dhp 0 pulse(0 0.43u 410n 1n 1n 1 2)

* DAC2 wire loads on the cascode sources
CWLP dlp vss 15f
CWLN dln vss 15f
CWHP dhp vss 15f
CWHN dhn vss 15f

.control
set num_threads=1

* Gm = d(i_X2P - i_X2N) / d(X1P - X1N) over +-50 mV
dc VDP -0.025 0.025 0.0025
let x1 = 2*(v(dp) - v(cm))
let idiff = i(VHP) - i(VHN)
let gm_curve = deriv(idiff) / deriv(x1)
let ip_hi = idiff[length(idiff)-1]
let ip_lo = idiff[0]
meas dc gm_mid find gm_curve at=0
let gm_us = (ip_hi - ip_lo) / 0.1 * 1e6
let gm_center_us = gm_mid * 1e6
print gm_us gm_center_us

* folding and DAC2 nodes against the output: X2 held 0.15 V apart per side
op
let dh0 = v(dhp)
let dl0 = v(dlp)
set dh0 = "$&dh0"
set dl0 = "$&dl0"
alter VHP dc=0.75
alter VHN dc=0.45
op
let dh_shift_mv = 1000*(v(dhp) - $dh0)
let dl_shift_mv = 1000*(v(dlp) - $dl0)
print dh_shift_mv dl_shift_mv
alter VHP dc=0.6
alter VHN dc=0.6

* DAC2 step settling: last time the held X2P current is more than 5% of the step from its final value
tran 0.05n 800n 0 0.5n
let ip = i(VHP)
meas tran ip0 find ip at=9n
meas tran ip1 find ip at=400n
meas tran ip2 find ip at=800n
let late_dl = (abs(ip - ip1) gt 0.05*abs(ip1 - ip0)) * (time gt 9n) * (time lt 400n)
let late_dh = (abs(ip - ip2) gt 0.05*abs(ip2 - ip1)) * (time gt 409n)
let dl_settle_ns = (vecmax(time * late_dl) - 10.5n) * 1e9
let dh_settle_ns = (vecmax(time * late_dh) - 410.5n) * 1e9
let dac2_settle_ns = max(dl_settle_ns, dh_settle_ns)
print dl_settle_ns dh_settle_ns dac2_settle_ns

* DC gain with C2 and the outputs free
alter RHP 1e15
alter RHN 1e15
ac dec 5 1m 1k
let gain = (v(x2p) - v(x2n)) / (v(x1p) - v(x1n))
let gain_mag = mag(gain)
meas ac gain_1mhz find gain_mag at=1m
let gain_db = db(gain_1mhz)
print gain_db
.endc
.end
