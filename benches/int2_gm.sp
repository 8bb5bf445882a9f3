integrator-2 transconductance, DAC2 ratio, settling, saturation and DC gain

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

* output hold: VHP and VHN are measurement sources that read the output currents
* RHP and RHN are opened to 1e15 Ohm for the gain run
VHP hp 0 0.6
VHN hn 0 0.6
RHP x2p hp 1
RHN x2n hn 1

* DAC2 on the cascode sources as in the modulator. The 0 V sources read its current, positive
* into DL from its source and out of DH into its sink.
VMLP dlp_d dlp 0
VMLN dln_d dln 0
VMHP dhp dhp_d 0
VMHN dhn dhn_d 0
xdac2 dlp_d dln_d dhp_d dhn_d pd p1 p0 nd n1 n0 vbp vbn vdd vss harquen_dac2

* DAC2 replicas for the saturation check, because extraction renumbers DAC2's devices. Each has
* the size of its DAC2 device, and its terminals follow DAC2's nets through unity E sources, which
* read the inner nets by their hierarchical names. A net missing from DAC2 leaves its E input
* floating, and the operating point then fails. Keep the sizes with xschem/harquen_dac2.sch.
ERDLP r_dlp 0 dlp_d 0 1
ERDLN r_dln 0 dln_d 0 1
ERDHP r_dhp 0 dhp_d 0 1
ERDHN r_dhn 0 dhn_d 0 1
ERsp r_sp 0 xdac2.sp 0 1
ERsn r_sn 0 xdac2.sn 0 1
ERxp1 r_xp1 0 xdac2.xp1 0 1
ERxp2 r_xp2 0 xdac2.xp2 0 1
ERxp3 r_xp3 0 xdac2.xp3 0 1
ERxn1 r_xn1 0 xdac2.xn1 0 1
ERxn2 r_xn2 0 xdac2.xn2 0 1
ERxn3 r_xn3 0 xdac2.xn3 0 1
ERvcp r_vcp 0 xdac2.vcp 0 1
ERvcn r_vcn 0 xdac2.vcn 0 1
ERmp_ref r_mp_ref 0 xdac2.mp_ref 0 1
ERmn_ref r_mn_ref 0 xdac2.mn_ref 0 1
ERdlr r_dlr 0 xdac2.dlr 0 1
ERdhr r_dhr 0 xdac2.dhr 0 1
ERvk r_vk 0 xdac2.vk 0 1
XRMP1 r_sp vbp vdd vdd sg13_lv_pmos w=0.783u l=10u ng=1 m=1 as=0.26622p ad=0.26622p ps=2.246u pd=2.246u
XRMN1 r_sn vbn vss vss sg13_lv_nmos w=0.419u l=20u ng=1 m=1 as=0.14246p ad=0.14246p ps=1.518u pd=1.518u
XRMCP1 r_dln r_vcp r_xp1 r_xp1 sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRMCP2 r_dlp r_vcp r_xp2 r_xp2 sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRMCP3 r_dlr r_vcp r_xp3 r_xp3 sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRMCN1 r_dhp r_vcn r_xn1 vss sg13_lv_nmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRMCN2 r_dhn r_vcn r_xn2 vss sg13_lv_nmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRMCN3 r_dhr r_vcn r_xn3 vss sg13_lv_nmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRMKP1 r_xp1 vbp vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRMKP2 r_xp2 vbp vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRMKP3 r_xp3 vbp vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRMKN1 r_xn1 r_vk vss vss sg13_lv_nmos w=0.45u l=10u ng=1 m=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XRMKN2 r_xn2 r_vk vss vss sg13_lv_nmos w=0.45u l=10u ng=1 m=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XRMKN3 r_xn3 r_vk vss vss sg13_lv_nmos w=0.45u l=10u ng=1 m=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XRMKB r_vk vbp vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRMKD r_vk r_vk vss vss sg13_lv_nmos w=0.45u l=10u ng=1 m=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XRMBP2 r_vcn vbp vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRMBR2 r_vcn r_vcn r_mn_ref vss sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XRMBN1 r_vcp vbn vss vss sg13_lv_nmos w=0.25u l=20u ng=1 m=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XRMBP1 r_vcp r_vcp r_mp_ref r_mp_ref sg13_lv_pmos w=0.4u l=0.3u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XRMRL1 r_dlr vbn vss vss sg13_lv_nmos w=0.6u l=20u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRMRL2 vdd r_vcn r_dlr vss sg13_lv_nmos w=0.6u l=2u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRMRH1 r_dhr vbp vdd vdd sg13_lv_pmos w=1.2u l=10u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRMRH2 vss r_vcp r_dhr r_dhr sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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

* DAC2 steps for the settling run (bench stimuli in place of DAC2's pulse): I_D2 into DLP, then
* out of DHP. The amplitude is set to the I_D2 measured below.
IDL 0 dlp pulse(0 0.43u 10n 1n 1n 1 2)
IDH dhp 0 pulse(0 0.43u 410n 1n 1n 1 2)

* DAC2 wire loads on the cascode sources
CWLP dlp vss 15f
CWLN dln vss 15f
CWHP dhp vss 15f
CWHN dhn vss 15f

* DAC1 copy held in its pulse state (bit 1) into nodes at VREF, for I_D1 at this corner
VOUT1 vout1 0 0.6
VS1GP s1gp vout1 0
VS1GN s1gn vout1 0
VHI hi_s 0 {vdd}
VLO lo_s 0 0
RHI hi_s hi 1k
RLO lo_s lo 1k
xdac1 s1gp s1gn vdump1 hi lo hi lo hi lo source_gate source_cascode sink_gate sink_cascode vdd vss harquen_dac1

.control
set num_threads=1

* Gm = d(i_X2P - i_X2N) / d(X1P - X1N) over +-0.5 V differential, DAC2 in its dump state
dc VDP -0.25 0.25 0.0025
let x1 = 2*(v(dp) - v(cm))
let idiff = i(VHP) - i(VHN)
let gm_curve = deriv(idiff) / deriv(x1)
meas dc gm_mid find gm_curve at=0
meas dc gm_pos find gm_curve at=0.194
meas dc gm_neg find gm_curve at=-0.194
let gm_us = gm_mid * 1e6
let ratio_pos = gm_pos / gm_mid
let ratio_neg = gm_neg / gm_mid
let gm_peak_ratio = ratio_pos
if abs(ratio_neg - 1) > abs(ratio_pos - 1)
  let gm_peak_ratio = ratio_neg
end
let gm_peak_us = gm_peak_ratio * gm_us
let gm_pos_us = gm_pos * 1e6
let gm_neg_us = gm_neg * 1e6
echo Gm at +388 mV $&gm_pos_us uS, at -388 mV $&gm_neg_us uS
echo gm_us = $&gm_us
echo gm_peak_us = $&gm_peak_us
echo gm_peak_ratio = $&gm_peak_ratio

* values carried past this plot are kept as strings
set gm = "$&gm_mid"

* DAC currents at x1 = 0 with X2 held at VREF: DAC1 copy in its pulse state, DAC2 in bit 1 and
* then bit 0, each polarity read where it enters INT2. I_D2 is the step of each output between
* the state that feeds it and the one that does not, so the keepers' constant currents drop out.
alter VDP dc=0
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
let i_d1 = (i(VS1GN) - i(VS1GP)) / 2
set i_d1 = "$&i_d1"
alter VGPD dc=$vhigh
alter VGND dc=0
alter VGP1 dc=0
alter VGN1 dc=$vhigh
op
let source_one = i(VMLN)
let sink_one = i(VMHP)
let source_idle = i(VMLP)
let sink_idle = i(VMHN)
set source_one = "$&source_one"
set sink_one = "$&sink_one"
set source_idle = "$&source_idle"
set sink_idle = "$&sink_idle"
alter VGP1 dc=$vhigh
alter VGN1 dc=0
alter VGP0 dc=0
alter VGN0 dc=$vhigh
op
let source_ua = ($source_one - i(VMLN) + i(VMLP) - $source_idle) / 2 * 1e6
let sink_ua = ($sink_one - i(VMHP) + i(VMHN) - $sink_idle) / 2 * 1e6
let i_d2 = (source_ua + sink_ua) / 2 * 1e-6
set i_d2 = "$&i_d2"
let i_d1_ua = $i_d1 * 1e6
let i_d2_ua = i_d2 * 1e6
echo I_D1 $&i_d1_ua uA, I_D2 $&i_d2_ua uA (source $&source_ua uA, sink $&sink_ua uA)

* effective ratio for the solved k1 = 2, k2 = 3.5, with C1 = 12 pF and T = 390.625 ns
let k2_over_k1 = $i_d2 * 12e-12 / ($gm * $i_d1 * 390.625e-9)
echo k2_over_k1 = $&k2_over_k1

* saturation: lowest Vds - Vdsat over INT2 and DAC2 at x1 = 0 and at the 388 mV peak, X2 at 0 and
* +-0.15 V per side, DAC2 in its dump, bit-1 and bit-0 states. INT2's devices are read by name.
* DAC2's are read from replicas in this bench whose terminals follow DAC2's nets. Every DAC2 cascode conducts in every state, at least its keeper's current. Left out
* are the DAC2 switches and its bias devices MBD3 and MBP3, which work in triode by design.
set sat_margin = 1
foreach state 0 1 2
  alter VGPD dc=$vhigh
  alter VGND dc=0
  alter VGP1 dc=$vhigh
  alter VGN1 dc=0
  alter VGP0 dc=$vhigh
  alter VGN0 dc=0
  if $state = 0
    alter VGPD dc=0
    alter VGND dc=$vhigh
    set state_name = dump
  end
  if $state = 1
    alter VGP1 dc=0
    alter VGN1 dc=$vhigh
    set state_name = bit-1
  end
  if $state = 2
    alter VGP0 dc=0
    alter VGN0 dc=$vhigh
    set state_name = bit-0
  end
  foreach x1side 0 0.194 -0.194
    foreach x2side 0 0.15 -0.15
      alter VDP dc=$x1side
      alter VHP dc=0.6+$x2side
      alter VHN dc=0.6-$x2side
      op

      let low = 1
      set low_device = none
      foreach device x1.xm1.nsg13_lv_nmos x1.xm2.nsg13_lv_nmos x1.xm3.nsg13_lv_nmos
+ x1.xm4.nsg13_lv_nmos x1.xm5.nsg13_lv_pmos x1.xm6.nsg13_lv_pmos x1.xm7.nsg13_lv_pmos
+ x1.xm8.nsg13_lv_pmos x1.xm9.nsg13_lv_nmos x1.xm10.nsg13_lv_nmos x1.xm11.nsg13_lv_nmos
+ x1.xm12.nsg13_lv_nmos x1.xm13.nsg13_lv_nmos x1.xm14.nsg13_lv_pmos x1.xm15.nsg13_lv_nmos
+ x1.xm16.nsg13_lv_pmos x1.xm17.nsg13_lv_pmos x1.xm18.nsg13_lv_nmos x1.xm19.nsg13_lv_nmos
+ x1.xm20.nsg13_lv_nmos x1.xm21.nsg13_lv_nmos x1.xm22.nsg13_lv_nmos x1.xm23.nsg13_lv_nmos
+ x1.xm24.nsg13_lv_nmos x1.xm25.nsg13_lv_pmos x1.xm26.nsg13_lv_pmos x1.xm27.nsg13_lv_pmos
+ x1.xm28.nsg13_lv_nmos x1.xm30.nsg13_lv_pmos x1.xm31.nsg13_lv_nmos
        let vds = abs(@n.{$device}[vds])
        let vdsat = abs(@n.{$device}[vdss])
        let ids = abs(@n.{$device}[ids])
        if ids > 10e-9
          if vds - vdsat < low
            let low = vds - vdsat
            set low_device = $device
          end
        end
      end

      * DAC2 through its replicas, whose terminals follow DAC2's nets
      foreach device xrmp1.nsg13_lv_pmos xrmn1.nsg13_lv_nmos xrmcp1.nsg13_lv_pmos
+ xrmcp2.nsg13_lv_pmos xrmcp3.nsg13_lv_pmos xrmcn1.nsg13_lv_nmos xrmcn2.nsg13_lv_nmos
+ xrmcn3.nsg13_lv_nmos xrmkp1.nsg13_lv_pmos xrmkp2.nsg13_lv_pmos xrmkp3.nsg13_lv_pmos
+ xrmkn1.nsg13_lv_nmos xrmkn2.nsg13_lv_nmos xrmkn3.nsg13_lv_nmos xrmkb.nsg13_lv_pmos
+ xrmkd.nsg13_lv_nmos xrmbp2.nsg13_lv_pmos xrmbr2.nsg13_lv_nmos xrmbn1.nsg13_lv_nmos
+ xrmbp1.nsg13_lv_pmos xrmrl1.nsg13_lv_nmos xrmrl2.nsg13_lv_nmos xrmrh1.nsg13_lv_pmos
+ xrmrh2.nsg13_lv_pmos
        let margin = abs(@n.{$device}[vds]) - abs(@n.{$device}[vdss])
        if margin < low
          let low = margin
          set low_device = "replica $device"
        end
      end
      let low_mv = 1000 * low
      echo margin at x1 $x1side x2 $x2side per side, DAC2 $state_name: $&low_mv mV, $low_device
      if low < $sat_margin
        set sat_margin = "$&low"
      end
    end
  end
end
let sat_margin_mv = 1000 * $sat_margin
echo sat_margin_mv = $&sat_margin_mv

* DAC2 step settling at x1 = 0 and at the -388 mV peak, where the DHP cascode carries least.
* The figure is the last time the held X2P current is more than 5% of the step from its final value.
alter VGPD dc=0
alter VGND dc=$vhigh
alter VGP1 dc=$vhigh
alter VGN1 dc=0
alter VGP0 dc=$vhigh
alter VGN0 dc=0
alter VHP dc=0.6
alter VHN dc=0.6
alter @IDL[pulse] = [ 0 $i_d2 10n 1n 1n 1 2 ]
alter @IDH[pulse] = [ 0 $i_d2 410n 1n 1n 1 2 ]
set dac2_settle = 0
foreach x1side 0 -0.194
  alter VDP dc=$x1side
  tran 0.05n 800n 0 0.05n
  let ip = i(VHP)
  meas tran ip0 find ip at=9n
  meas tran ip1 find ip at=400n
  meas tran ip2 find ip at=800n
  let err_dl = abs(ip - ip1) / abs(ip1 - ip0)
  let err_dh = abs(ip - ip2) / abs(ip2 - ip1)
  meas tran t_dl when err_dl=0.05 cross=last from=10n to=400n
  meas tran t_dh when err_dh=0.05 cross=last from=410n to=800n
  let dl_ns = (t_dl - 10.5e-9) * 1e9
  let dh_ns = (t_dh - 410.5e-9) * 1e9
  echo settling at x1 $x1side per side: into DLP $&dl_ns ns, out of DHP $&dh_ns ns
  let slowest = max(dl_ns, dh_ns)
  if slowest > $dac2_settle
    set dac2_settle = "$&slowest"
  end
end
let dac2_settle_ns = $dac2_settle
echo dac2_settle_ns = $&dac2_settle_ns

* DC gain with C2 and the outputs free
alter VDP dc=0
alter RHP 1e15
alter RHN 1e15
ac dec 5 1m 1k
let gain = (v(x2p) - v(x2n)) / (v(x1p) - v(x1n))
let gain_mag = mag(gain)
meas ac gain_1mhz find gain_mag at=1m
let gain_db = db(gain_1mhz)
echo gain_db = $&gain_db
.endc
.end
