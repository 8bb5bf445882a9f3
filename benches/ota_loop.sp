integrator-1 OTA loop gain, differential and common mode

* supply and bias; the bias cell has its own DC reference so that the AC drive on VREF stays out of it
VDD vdd 0 {vdd}
VSS vss 0 0
VREFB refb 0 0.6
RREFB refb vrefb 1k
XBIAS vrefb vbp vbn vdump1 source_gate source_cascode sink_gate sink_cascode vdd vss harquen_bias

* VREF carries the common-mode drive, so it acts as the injection in series with the error pair
VREF ref 0 dc 0.6 ac 0
RREF ref vref 1k

* inputs at mid-scale through the source resistance, R1 and C1
VINP inp 0 0.6
VINN inn 0 0.6
RSP inp ap 1k
RSN inn an 1k
XR1P ap vgp vss rppd w=0.5u l=393.5u m=1 b=0
XR1N an vgn vss rppd w=0.5u l=393.5u m=1 b=0
XC1P vgp x1n cap_cmim w=89.4u l=89.4u m=1
XC1N vgn x1p cap_cmim w=89.4u l=89.4u m=1

* virtual-ground and X1 wire loads
CWGP vgp vss 30f
CWGN vgn vss 30f
CWXP x1p vss 40f
CWXN x1n vss 40f

* DAC1 pulse stimulus (bench part): 3 uA into VGP and out of VGN for T/2
IDP 0 vgp pulse(0 3u 100n 1n 1n 194.3n 1)
IDN vgn 0 pulse(0 3u 100n 1n 1n 194.3n 1)

* DAC1 on the virtual grounds, held in its dump state by a low clock
VCLK clks 0 0
RCLK clks clk 1k
VQ qs 0 0
RQ qs q 1k
VQB qbs 0 {vdd}
RQB qbs qb 1k
XDRV clk q qb ckq p_dump p_one p_zero n_dump n_one n_zero vdd vss harquen_dacdrv
XDAC1 vgp vgn vdump1 p_dump p_one p_zero n_dump n_one n_zero source_gate source_cascode sink_gate sink_cascode vdd vss harquen_dac1

x1 vgp vgn vop von vref vbp vbn vdd vss harquen_ota

* loop-break probes (measurement parts): series voltage and shunt current injection at the OTA outputs
VPP vop x1p dc 0 ac 0
VPN von x1n dc 0 ac 0
IPP 0 x1p dc 0 ac 0
IPN 0 x1n dc 0 ac 0

* integrator 2 as the load, its outputs on quantizer-sized gate loads
x2 x1p x1n x2p x2n dlp dln dhp dhn vref vbp vbn vdd vss harquen_int2
XCQP x2p vss cap_cmim w=3.6u l=3.6u m=1
XCQN x2n vss cap_cmim w=3.6u l=3.6u m=1

.control
set num_threads=1
op
let cm_offset_mv = 1000*((v(vop) + v(von))/2 - v(vref))
print cm_offset_mv

* differential voltage injection, then differential current injection
alter VPP acmag=0.5
alter VPN acmag=-0.5
ac dec 20 10 100meg
alter VPP acmag=0
alter VPN acmag=0
alter IPP acmag=1
alter IPN acmag=-1
ac dec 20 10 100meg
alter IPP acmag=0
alter IPN acmag=0

* common-mode drive on VREF
alter VREF acmag=1
ac dec 20 10 100meg

* Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -(ac1.v(vop) - ac1.v(von)) / (ac1.v(x1p) - ac1.v(x1n))
let idiff = (ac2.vpp#branch - ac2.vpn#branch) / 2
let ti = -idiff / (1 + idiff)
let tdiff = (tv*ti - 1) / (tv + ti + 2)
let gain = (ac1.v(vop) - ac1.v(von)) / (ac1.v(vgp) - ac1.v(vgn))

* the error pair compares the sensed common mode with VREF, so T = vcm / (vref - vcm)
let tcm = ac3.v(x1.vcm) / (ac3.v(vref) - ac3.v(x1.vcm))

let tdiff_db = db(tdiff)
let tdiff_ph = 180/pi*cph(tdiff)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
let gain_mag = db(gain)
meas ac ugf_hz when tdiff_db=0 fall=1
* margins fold into (-180, 180] so that a wrapped phase cannot pass
meas ac diff_phase find tdiff_ph when tdiff_db=0 fall=1
meas ac cm_ugf_hz when tcm_db=0 fall=1
meas ac cm_phase find tcm_ph when tcm_db=0 fall=1
meas ac gain_10hz find gain_mag at=10
let pm_deg_raw = 180 + diff_phase
let pm_deg = pm_deg_raw - 360 * floor((pm_deg_raw + 180) / 360)
let ugf_mhz = ugf_hz / 1e6
let cmfb_pm_deg_raw = 180 + cm_phase
let cmfb_pm_deg = cmfb_pm_deg_raw - 360 * floor((cmfb_pm_deg_raw + 180) / 360)
let cmfb_ugf_khz = cm_ugf_hz / 1e3
let dc_gain_db = gain_10hz
print pm_deg ugf_mhz cmfb_pm_deg cmfb_ugf_khz dc_gain_db

* share of the pulse's effect on X1 that is in place by the end of the pulse, against half a period later
alter VREF acmag=0
save v(x1p) v(x1n)
save @n.x1.xm1.nsg13_lv_nmos[vds] @n.x1.xm1.nsg13_lv_nmos[vdss] @n.x1.xm2.nsg13_lv_nmos[vds] @n.x1.xm2.nsg13_lv_nmos[vdss] @n.x1.xm3.nsg13_lv_nmos[vds] @n.x1.xm3.nsg13_lv_nmos[vdss] @n.x1.xm4.nsg13_lv_pmos[vds] @n.x1.xm4.nsg13_lv_pmos[vdss]
save @n.x1.xm5.nsg13_lv_pmos[vds] @n.x1.xm5.nsg13_lv_pmos[vdss] @n.x1.xm6.nsg13_lv_pmos[vds] @n.x1.xm6.nsg13_lv_pmos[vdss] @n.x1.xm7.nsg13_lv_pmos[vds] @n.x1.xm7.nsg13_lv_pmos[vdss] @n.x1.xm8.nsg13_lv_pmos[vds] @n.x1.xm8.nsg13_lv_pmos[vdss]
save @n.x1.xm9.nsg13_lv_pmos[vds] @n.x1.xm9.nsg13_lv_pmos[vdss] @n.x1.xm10.nsg13_lv_nmos[vds] @n.x1.xm10.nsg13_lv_nmos[vdss] @n.x1.xm11.nsg13_lv_nmos[vds] @n.x1.xm11.nsg13_lv_nmos[vdss] @n.x1.xm12.nsg13_lv_nmos[vds] @n.x1.xm12.nsg13_lv_nmos[vdss]
save @n.x1.xm13.nsg13_lv_nmos[vds] @n.x1.xm13.nsg13_lv_nmos[vdss] @n.x1.xm14.nsg13_lv_nmos[vds] @n.x1.xm14.nsg13_lv_nmos[vdss] @n.x1.xm15.nsg13_lv_pmos[vds] @n.x1.xm15.nsg13_lv_pmos[vdss] @n.x1.xm16.nsg13_lv_pmos[vds] @n.x1.xm16.nsg13_lv_pmos[vdss]
tran 0.1n 700n 0 1n
let x1 = v(x1p) - v(x1n)
meas tran x1_start find x1 at=99n
meas tran x1_end find x1 at=296.3n
meas tran x1_late find x1 at=491.6n
let dac1_inside_pct = 100 * (x1_end - x1_start) / (x1_late - x1_start)
print dac1_inside_pct

* smallest Vds - Vdsat of every OTA1 device through the pulse
let sat_margin = 1
foreach device n.x1.xm1.nsg13_lv_nmos n.x1.xm2.nsg13_lv_nmos n.x1.xm3.nsg13_lv_nmos n.x1.xm4.nsg13_lv_pmos n.x1.xm5.nsg13_lv_pmos n.x1.xm6.nsg13_lv_pmos n.x1.xm7.nsg13_lv_pmos n.x1.xm8.nsg13_lv_pmos n.x1.xm9.nsg13_lv_pmos n.x1.xm10.nsg13_lv_nmos n.x1.xm11.nsg13_lv_nmos n.x1.xm12.nsg13_lv_nmos n.x1.xm13.nsg13_lv_nmos n.x1.xm14.nsg13_lv_nmos n.x1.xm15.nsg13_lv_pmos n.x1.xm16.nsg13_lv_pmos
  let margin = vecmin(@{$device}[vds] - @{$device}[vdss])
  if margin < sat_margin
    let sat_margin = margin
    set worst = $device
  end
end
let sat_margin_mv = 1000 * sat_margin
echo least saturated: $worst
print sat_margin_mv
.endc
.end
