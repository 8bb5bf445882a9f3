Harquen model parameters from operating points and AC: R1, C1, INT2, both DAC currents, OTA1 offset
.include $ROOT/spice/harquen.spice

* supply and bias, with the bias cell on a DC reference of its own as in int2_gm
VDD vdd 0 {vdd}
VSS vss 0 0
VREFB refb 0 0.6
RREFB refb vrefb 1k
XBIAS vrefb vbp vbn vdump1 source_gate source_cascode sink_gate sink_cascode vdd vss harquen_bias
VREF ref 0 0.6
RREF ref vref 1k

* R1 at 0.15 V, the drop of a +0.5 FS input, and C1 from AC current, each a copy of its int1 device
VR1 r1_top 0 0.75
VR1M r1_top r1_a 0
XR1 r1_a ref vss rppd w=0.5u l=393.5u m=1 b=0
VC1 c1_top 0 dc 0.6 ac 1
XC1 c1_top vss cap_cmim w=89.4u l=89.4u m=1

* INT2 with X1 about 0.6 V, the N side driven opposite to the P side, each through 1 kOhm
VCM cm 0 0.6
VDP dp cm dc 0 ac 0.5
EDN dn cm dp cm -1
RX1P dp x1p 1k
RX1N dn x1n 1k
x1 x1p x1n x2p x2n dlp dln dhp dhn vref vbp vbn vdd vss harquen_int2

* outputs held at VREF through 1 Ohm, which the AC run opens; the wire loads of the loop stay on
VHP hp 0 0.6
VHN hn 0 0.6
RHP x2p hp 1
RHN x2n hn 1
CX2P x2p vss 20f
CX2N x2n vss 20f

* DAC2 on the cascode sources, read by 0 V sources as in int2_gm
VMLP dlp_d dlp 0
VMLN dln_d dln 0
VMHP dhp dhp_d 0
VMHN dhn dhn_d 0
xdac2 dlp_d dln_d dhp_d dhn_d pd p1 p0 nd n1 n0 vbp vbn vdd vss harquen_dac2
CWLP dlp vss 15f
CWLN dln vss 15f
CWHP dhp vss 15f
CWHN dhn vss 15f

* DAC2 switch gates from static levels through 1 kOhm, dump state until altered
VGPD pd_s 0 0
VGP1 p1_s 0 {vdd}
VGP0 p0_s 0 {vdd}
VGND nd_s 0 {vdd}
VGN1 n1_s 0 0
VGN0 n0_s 0 0
RGPD pd_s pd 1k
RGP1 p1_s p1 1k
RGP0 p0_s p0 1k
RGND nd_s nd 1k
RGN1 n1_s n1 1k
RGN0 n0_s n0 1k

* DAC1 copy held in its bit-1 state into nodes at VREF
VOUT1 vout1 0 0.6
VS1GP s1gp vout1 0
VS1GN s1gn vout1 0
VHI hi_s 0 {vdd}
VLO lo_s 0 0
RHI hi_s hi 1k
RLO lo_s lo 1k
xdac1 s1gp s1gn vdump1 hi lo hi lo hi lo source_gate source_cascode sink_gate sink_cascode vdd vss harquen_dac1

* OTA1 as a unity-gain follower, each output on the input that C1 ties it to in integrator 1, so
* that the inputs settle at the differential offset
xota fp fn fn fp vref vbp vbn vdd vss harquen_ota

.control
set num_threads=1

* INT2 Gm from x1 = -10 mV to +10 mV, DAC2 dumping
dc VDP -0.005 0.005 0.005
let idiff = i(VHP) - i(VHN)
let x1 = 2 * (v(dp) - v(cm))
let gm_s = (idiff[2] - idiff[0]) / (x1[2] - x1[0])
print gm_s
set gm = "$&gm_s"

* DAC currents at x1 = 0: I_D1 from the DAC1 copy, I_D2 as the step of each INT2 output between
* the DAC2 state that feeds it and the one that does not
alter VDP dc=0
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
let i_d1_a = (i(VS1GN) - i(VS1GP)) / 2
print i_d1_a
let ota1_offset_v = v(fp) - v(fn)
print ota1_offset_v
let r1_ohm = 0.15 / i(VR1M)
print r1_ohm
alter VGPD dc=$vhigh
alter VGND dc=0
alter VGP1 dc=0
alter VGN1 dc=$vhigh
op
set source_one = "$&i(VMLN)"
set sink_one = "$&i(VMHP)"
set source_idle = "$&i(VMLP)"
set sink_idle = "$&i(VMHN)"
alter VGP1 dc=$vhigh
alter VGN1 dc=0
alter VGP0 dc=0
alter VGN0 dc=$vhigh
op
let source_step = $source_one - i(VMLN) + i(VMLP) - $source_idle
let sink_step = $sink_one - i(VMHP) + i(VMHN) - $sink_idle
let i_d2_a = (source_step + sink_step) / 4
print i_d2_a

* DC gain with the outputs free and DAC2 dumping, and the integrating capacitance that INT2's
* output sees at 20 kHz (C2, its common-mode compensation and the wire load), from the gain there
alter VGP0 dc=$vhigh
alter VGN0 dc=0
alter VGPD dc=0
alter VGND dc=$vhigh
alter RHP 1e15
alter RHN 1e15
ac lin 1 1m 1m
let gain_dc = mag((v(x2p) - v(x2n)) / (v(x1p) - v(x1n)))
let int2_gain_db = db(gain_dc)
print int2_gain_db
ac lin 1 20k 20k
let gain_20k = mag((v(x2p) - v(x2n)) / (v(x1p) - v(x1n)))
let c2_f = $gm / (2 * pi * 20e3 * gain_20k)
print c2_f
let c1_f = imag(i(VC1)) / (-2 * pi * 20e3)
print c1_f
.endc
.end
