harquen feedback DAC intersymbol interference
.include $ROOT/spice/harquen.spice
.options method=gear

* supply. Each driver has its own source (Vddd*) so that its current can be read.
Vdd vdd 0 {vdd}

* bias, cascode lines and VDUMP1 from harquen_bias, shared by every copy
xbias vref vbp vbn vdump1 source_gate source_cascode sink_gate sink_cascode vdd 0 harquen_bias

* clock and bit sources, each copy takes them through its own 1 kOhm, 1 ns edges,
* bits change 5 ns after CLK falls
Vclk clk_src 0 PULSE(0 {vdd} 195.3125n 1n 1n 194.3125n 390.625n)
Vq q_src 0 PWL(0 0 786.2500n 0 787.2500n {vdd} 1958.1250n {vdd} 1959.1250n 0 2348.7500n 0 2349.7500n {vdd} 2739.3750n {vdd} 2740.3750n 0 3911.2500n 0 3912.2500n {vdd} 4301.8750n {vdd} 4302.8750n 0 4692.5000n 0 4693.5000n {vdd} 5473.7500n {vdd} 5474.7500n 0)
Vqb qb_src 0 PWL(0 {vdd} 786.2500n {vdd} 787.2500n 0 1958.1250n 0 1959.1250n {vdd} 2348.7500n {vdd} 2349.7500n 0 2739.3750n 0 2740.3750n {vdd} 3911.2500n {vdd} 3912.2500n 0 4301.8750n 0 4302.8750n {vdd} 4692.5000n {vdd} 4693.5000n 0 5473.7500n 0 5474.7500n {vdd})

* DAC1 feeds integrator 1 (harquen_int1 of the top level, inputs at 0.6 V through 1 kOhm) and DAC2
* feeds harquen_int2, whose outputs are held at their preset through 1 kOhm. CKQ drives
* harquen_quantizer, whose bits are not used because the pattern comes from the bench.
Vref ref 0 0.6
Rref ref vref 1k

* three copies, one per x2 preset. The 0 V sources Vm* read each DAC output branch,
* positive out of the DAC.

* copy a: x2 preset +0.00 V per side
Rclka clk_src clka 1k
Rq_a q_src q_a 1k
Rqb_a qb_src qb_a 1k
xquanta x2pa x2na ckqa dec_pa dec_na vdd 0 harquen_quantizer
Rinpa ref inpa 1k
Rinna ref inna 1k
xint1a inpa inna vgpa vgna x1pa x1na vref vbp vbn vdd 0 harquen_int1
xint2a x1pa x1na x2pa x2na lpa lna hpa hna vref vbp vbn vdd 0 harquen_int2
Vx2pa x2p_srca 0 0.60
Rx2pa x2p_srca x2pa 1k
Vx2na x2n_srca 0 0.60
Rx2na x2n_srca x2na 1k
Vm1gpa d1gpa vgpa 0
Vm1gna d1gna vgna 0
Vm1da d1da vdump1 0
Vm2lpa d2lpa lpa 0
Vm2lna d2lna lna 0
Vm2hpa d2hpa hpa 0
Vm2hna d2hna hna 0
Vddda vddda 0 {vdd}
xdrva clka q_a qb_a ckqa pda p1a p0a nda n1a n0a vddda 0 harquen_dacdrv
xdac1a d1gpa d1gna d1da pda p1a p0a nda n1a n0a source_gate source_cascode sink_gate sink_cascode vdd 0 harquen_dac1
xdac2a d2lpa d2lna d2hpa d2hna pda p1a p0a nda n1a n0a vbp vbn vdd 0 harquen_dac2

* copy b: x2 preset +0.15 V per side
Rclkb clk_src clkb 1k
Rq_b q_src q_b 1k
Rqb_b qb_src qb_b 1k
xquantb x2pb x2nb ckqb dec_pb dec_nb vdd 0 harquen_quantizer
Rinpb ref inpb 1k
Rinnb ref innb 1k
xint1b inpb innb vgpb vgnb x1pb x1nb vref vbp vbn vdd 0 harquen_int1
xint2b x1pb x1nb x2pb x2nb lpb lnb hpb hnb vref vbp vbn vdd 0 harquen_int2
Vx2pb x2p_srcb 0 0.75
Rx2pb x2p_srcb x2pb 1k
Vx2nb x2n_srcb 0 0.45
Rx2nb x2n_srcb x2nb 1k
Vm1gpb d1gpb vgpb 0
Vm1gnb d1gnb vgnb 0
Vm1db d1db vdump1 0
Vm2lpb d2lpb lpb 0
Vm2lnb d2lnb lnb 0
Vm2hpb d2hpb hpb 0
Vm2hnb d2hnb hnb 0
Vdddb vdddb 0 {vdd}
xdrvb clkb q_b qb_b ckqb pdb p1b p0b ndb n1b n0b vdddb 0 harquen_dacdrv
xdac1b d1gpb d1gnb d1db pdb p1b p0b ndb n1b n0b source_gate source_cascode sink_gate sink_cascode vdd 0 harquen_dac1
xdac2b d2lpb d2lnb d2hpb d2hnb pdb p1b p0b ndb n1b n0b vbp vbn vdd 0 harquen_dac2

* copy c: x2 preset -0.15 V per side
Rclkc clk_src clkc 1k
Rq_c q_src q_c 1k
Rqb_c qb_src qb_c 1k
xquantc x2pc x2nc ckqc dec_pc dec_nc vdd 0 harquen_quantizer
Rinpc ref inpc 1k
Rinnc ref innc 1k
xint1c inpc innc vgpc vgnc x1pc x1nc vref vbp vbn vdd 0 harquen_int1
xint2c x1pc x1nc x2pc x2nc lpc lnc hpc hnc vref vbp vbn vdd 0 harquen_int2
Vx2pc x2p_srcc 0 0.45
Rx2pc x2p_srcc x2pc 1k
Vx2nc x2n_srcc 0 0.75
Rx2nc x2n_srcc x2nc 1k
Vm1gpc d1gpc vgpc 0
Vm1gnc d1gnc vgnc 0
Vm1dc d1dc vdump1 0
Vm2lpc d2lpc lpc 0
Vm2lnc d2lnc lnc 0
Vm2hpc d2hpc hpc 0
Vm2hnc d2hnc hnc 0
Vdddc vdddc 0 {vdd}
xdrvc clkc q_c qb_c ckqc pdc p1c p0c ndc n1c n0c vdddc 0 harquen_dacdrv
xdac1c d1gpc d1gnc d1dc pdc p1c p0c ndc n1c n0c source_gate source_cascode sink_gate sink_cascode vdd 0 harquen_dac1
xdac2c d2lpc d2lnc d2hpc d2hnc pdc p1c p0c ndc n1c n0c vbp vbn vdd 0 harquen_dac2

* static copies: bit 1 held (pulse) and dump held, drive levels through 1 kOhm,
* outputs on Vout and dump nodes on Vdmp so the current can be swept against each
Vout vout 0 0.6
Vdmp vdmp 0 0.6
Vlo lo_src 0 0
Vhi hi_src 0 {vdd}
Rlo lo_src lo 1k
Rhi hi_src hi 1k
Vs1gp s1gp vout 0
Vs1gn s1gn vout 0
Vs1d s1d vdmp 0
xdac1s s1gp s1gn s1d hi lo hi lo hi lo source_gate source_cascode sink_gate sink_cascode vdd 0 harquen_dac1
Vt1gp t1gp vout 0
Vt1gn t1gn vout 0
Vt1d t1d vdmp 0
xdac1t t1gp t1gn t1d lo hi hi hi lo lo source_gate source_cascode sink_gate sink_cascode vdd 0 harquen_dac1
Vs2lp s2lp lo2 0
Vs2ln s2ln lo2 0
Vs2hp s2hp hi2 0
Vs2hn s2hn hi2 0
Vlo2 lo2 0 0.3
Vhi2 hi2 0 {vdd - 0.3}
xdac2s s2lp s2ln s2hp s2hn hi lo hi lo hi lo vbp vbn vdd 0 harquen_dac2

.control
set num_threads=1
option reltol=1e-4
save i(Vm1gpa) i(Vm1gna) i(Vm2lpa) i(Vm2lna) i(Vm2hpa) i(Vm2hna) i(Vddda) i(Vm1gpb)
+ i(Vm1gnb) i(Vm2lpb) i(Vm2lnb) i(Vm2hpb) i(Vm2hnb) i(Vdddb) i(Vm1gpc) i(Vm1gnc)
+ i(Vm2lpc) i(Vm2lnc) i(Vm2hpc) i(Vm2hnc) i(Vdddc) i(Vs1gp) i(Vs1gn) i(Vt1d)
+ i(Vs2ln) i(Vs2hp) v(hi) v(clka) v(pda) v(p1a) v(p0a) v(nda)
+ v(n1a) v(n0a) v(vgpa) v(vgna) v(xdac1a.sp) v(xdac1a.sn) v(xdac2a.sp) v(xdac2a.sn)
tran 0.1n 6445.3125n 0 0.5n
let q1a = integ((i(Vm1gna) - i(Vm1gpa)) / 2)
let q2a = integ((i(Vm2lna) - i(Vm2lpa) - i(Vm2hpa) + i(Vm2hna)) / 2)
let q3a = integ(i(Vm2lna) - i(Vm2lpa))
let q1b = integ((i(Vm1gnb) - i(Vm1gpb)) / 2)
let q2b = integ((i(Vm2lnb) - i(Vm2lpb) - i(Vm2hpb) + i(Vm2hnb)) / 2)
let q3b = integ(i(Vm2lnb) - i(Vm2lpb))
let q1c = integ((i(Vm1gnc) - i(Vm1gpc)) / 2)
let q2c = integ((i(Vm2lnc) - i(Vm2lpc) - i(Vm2hpc) + i(Vm2hnc)) / 2)
let q3c = integ(i(Vm2lnc) - i(Vm2lpc))

* make-before-break overlap at VDD/2 on the first bit-1 pulse, both edges, both halves
let vmid = v(hi)[0] / 2
let period = 390.625e-9
let t_rise = 971.5625e-9
let t_fall = t_rise + period / 2
meas tran t_p_make_rise when v(p1a)=vmid fall=1 td=$&t_rise
meas tran t_p_break_rise when v(pda)=vmid rise=1 td=$&t_rise
meas tran t_n_make_rise when v(n1a)=vmid rise=1 td=$&t_rise
meas tran t_n_break_rise when v(nda)=vmid fall=1 td=$&t_rise
meas tran t_p_make_fall when v(pda)=vmid fall=1 td=$&t_fall
meas tran t_p_break_fall when v(p1a)=vmid rise=1 td=$&t_fall
meas tran t_n_make_fall when v(nda)=vmid rise=1 td=$&t_fall
meas tran t_n_break_fall when v(n1a)=vmid fall=1 td=$&t_fall
let overlap = 1e9 * vector(4)
let overlap[0] = 1e9 * (t_p_break_rise - t_p_make_rise)
let overlap[1] = 1e9 * (t_n_break_rise - t_n_make_rise)
let overlap[2] = 1e9 * (t_p_break_fall - t_p_make_fall)
let overlap[3] = 1e9 * (t_n_break_fall - t_n_make_fall)
let ov0 = overlap[0]
let ov1 = overlap[1]
let ov2 = overlap[2]
let ov3 = overlap[3]
echo overlap in ns: P rise $&ov0, N rise $&ov1, P fall $&ov2, N fall $&ov3
let overlap_min = vecmin(overlap)
echo overlap_ns = $&overlap_min

* a gap would pull the source node toward VDD and the sink node toward VSS
let t_end = t_fall + 20e-9
meas tran sp_top max v(xdac1a.sp) from=$&t_rise to=$&t_end
meas tran sp_mid find v(xdac1a.sp) at=$&t_rise
meas tran sn_bottom min v(xdac1a.sn) from=$&t_rise to=$&t_end
meas tran sn_mid find v(xdac1a.sn) at=$&t_rise
let sp_rise_mv = 1000 * (sp_top - sp_mid)
let sn_fall_mv = 1000 * (sn_mid - sn_bottom)
echo dac1_sp_rise_mv = $&sp_rise_mv
echo dac1_sn_fall_mv = $&sn_fall_mv

* driver and clock buffer supply current over the measured periods
let t_a = 2 * period
let t_b = 16 * period
meas tran drv_avg avg i(Vddda) from=$&t_a to=$&t_b
let drv_ua = -1e6 * drv_avg
echo drv_current_ua = $&drv_ua

* pulse charges from each copy, one period from 10 ns before the rising edge. Classes are
* 0 after 0, 0 after 1, 1 after 0 and 1 after 1. DAC2 shares the drive lines, so it switches
* inside every DAC1 pulse and changes branch whenever the bit does.
linearize q1a q2a q3a q1b q2b q3b q1c q2c q3c
let tstep = 0.1e-9
let period = 390.625e-9
let npulse = 16
compose bits values 0 0 1 1 1 0 1 0 0 0 1 0 1 1 0 0
let class = vector(4)
let k1_worst = 0
let k2_worst = 0

let sum1 = 0 * class
let sum2 = 0 * class
let sum3 = 0 * class
let count = 0 * class
let k = 2
while k < npulse
  let i0 = floor(((k + 0.5) * period - 10e-9) / tstep + 0.5)
  let i1 = floor(((k + 1.5) * period - 10e-9) / tstep + 0.5)
  let pick = class eq (2 * bits[k] + bits[k - 1])
  let sum1 = sum1 + (q1a[i1] - q1a[i0]) * pick
  let sum2 = sum2 + (q2a[i1] - q2a[i0]) * pick
  let sum3 = sum3 + (q3a[i1] - q3a[i0]) * pick
  let count = count + pick
  let k = k + 1
end
let m1 = sum1 / count
let m2 = sum2 / count
let m3 = sum3 / count
let s0 = 100 * (m1[3] - m1[2]) / abs(m1[2])
let s1 = 100 * (m1[1] - m1[0]) / abs(m1[0])
let s2 = 100 * (m2[3] - m2[2]) / abs(m2[2])
let s3 = 100 * (m2[1] - m2[0]) / abs(m2[0])
let s4 = 100 * (m3[3] - m3[2]) / abs(m3[2])
let q1one = m1[2]
let q2one = m2[2]
echo copy a: DAC1 pulse $&q1one C, step $&s0 % (bit 1) $&s1 % (bit 0), DAC2 pulse $&q2one C, step $&s2 % (bit 1) $&s3 % (bit 0), DAC2 source alone $&s4 %
if abs(s0) > abs(k1_worst)
  let k1_worst = s0
end
if abs(s1) > abs(k1_worst)
  let k1_worst = s1
end
if abs(s2) > abs(k2_worst)
  let k2_worst = s2
end
if abs(s3) > abs(k2_worst)
  let k2_worst = s3
end

let sum1 = 0 * class
let sum2 = 0 * class
let sum3 = 0 * class
let count = 0 * class
let k = 2
while k < npulse
  let i0 = floor(((k + 0.5) * period - 10e-9) / tstep + 0.5)
  let i1 = floor(((k + 1.5) * period - 10e-9) / tstep + 0.5)
  let pick = class eq (2 * bits[k] + bits[k - 1])
  let sum1 = sum1 + (q1b[i1] - q1b[i0]) * pick
  let sum2 = sum2 + (q2b[i1] - q2b[i0]) * pick
  let sum3 = sum3 + (q3b[i1] - q3b[i0]) * pick
  let count = count + pick
  let k = k + 1
end
let m1 = sum1 / count
let m2 = sum2 / count
let m3 = sum3 / count
let s0 = 100 * (m1[3] - m1[2]) / abs(m1[2])
let s1 = 100 * (m1[1] - m1[0]) / abs(m1[0])
let s2 = 100 * (m2[3] - m2[2]) / abs(m2[2])
let s3 = 100 * (m2[1] - m2[0]) / abs(m2[0])
let s4 = 100 * (m3[3] - m3[2]) / abs(m3[2])
let q1one = m1[2]
let q2one = m2[2]
echo copy b: DAC1 pulse $&q1one C, step $&s0 % (bit 1) $&s1 % (bit 0), DAC2 pulse $&q2one C, step $&s2 % (bit 1) $&s3 % (bit 0), DAC2 source alone $&s4 %
if abs(s0) > abs(k1_worst)
  let k1_worst = s0
end
if abs(s1) > abs(k1_worst)
  let k1_worst = s1
end
if abs(s2) > abs(k2_worst)
  let k2_worst = s2
end
if abs(s3) > abs(k2_worst)
  let k2_worst = s3
end

let sum1 = 0 * class
let sum2 = 0 * class
let sum3 = 0 * class
let count = 0 * class
let k = 2
while k < npulse
  let i0 = floor(((k + 0.5) * period - 10e-9) / tstep + 0.5)
  let i1 = floor(((k + 1.5) * period - 10e-9) / tstep + 0.5)
  let pick = class eq (2 * bits[k] + bits[k - 1])
  let sum1 = sum1 + (q1c[i1] - q1c[i0]) * pick
  let sum2 = sum2 + (q2c[i1] - q2c[i0]) * pick
  let sum3 = sum3 + (q3c[i1] - q3c[i0]) * pick
  let count = count + pick
  let k = k + 1
end
let m1 = sum1 / count
let m2 = sum2 / count
let m3 = sum3 / count
let s0 = 100 * (m1[3] - m1[2]) / abs(m1[2])
let s1 = 100 * (m1[1] - m1[0]) / abs(m1[0])
let s2 = 100 * (m2[3] - m2[2]) / abs(m2[2])
let s3 = 100 * (m2[1] - m2[0]) / abs(m2[0])
let s4 = 100 * (m3[3] - m3[2]) / abs(m3[2])
let q1one = m1[2]
let q2one = m2[2]
echo copy c: DAC1 pulse $&q1one C, step $&s0 % (bit 1) $&s1 % (bit 0), DAC2 pulse $&q2one C, step $&s2 % (bit 1) $&s3 % (bit 0), DAC2 source alone $&s4 %
if abs(s0) > abs(k1_worst)
  let k1_worst = s0
end
if abs(s1) > abs(k1_worst)
  let k1_worst = s1
end
if abs(s2) > abs(k2_worst)
  let k2_worst = s2
end
if abs(s3) > abs(k2_worst)
  let k2_worst = s3
end

echo k1_step_pct = $&k1_worst
echo k2_step_pct = $&k2_worst

* DAC currents and their sensitivity to the output and dump voltages
dc Vout 0.55 0.65 0.01
let ip = i(Vs1gn)
let in = -i(Vs1gp)
let i_p_mid = ip[5]
let i_n_mid = in[5]
let id1 = 1e6 * (i_p_mid + i_n_mid) / 2
echo i_d1_ua = $&id1
let sp_out = 100 * (ip[10] - ip[0]) / 0.1 / i_p_mid
let sn_out = 100 * (in[10] - in[0]) / 0.1 / i_n_mid
echo DAC1 source $&i_p_mid A sink $&i_n_mid A, output sensitivity P $&sp_out %/V N $&sn_out %/V
let out_worst = abs(sp_out)
if abs(sn_out) > out_worst
  let out_worst = abs(sn_out)
end
echo dac1_out_sens_pct_per_v = $&out_worst
dc Vdmp 0.55 0.65 0.01
let ip = i(Vs1gn)
let in = -i(Vs1gp)
let dp = 100 * (ip[10] - ip[0]) / 0.1 / ip[5]
let dn = 100 * (in[10] - in[0]) / 0.1 / in[5]
let idp = i(Vt1d)
let dump_p = -1e6 * (idp[10] - idp[0]) / 0.1
let dump_net = 1e9 * idp[5]
echo pulse current against VDUMP1 P $&dp %/V N $&dn %/V, net dump current $&dump_net nA, slope $&dump_p uA/V
let dump_worst = abs(dp)
if abs(dn) > dump_worst
  let dump_worst = abs(dn)
end
echo dac1_dump_sens_pct_per_v = $&dump_worst
op
let i2p = i(Vs2ln)
let i2n = -i(Vs2hp)
let id2 = 1e6 * (i2p + i2n) / 2
echo DAC2 source $&i2p A sink $&i2n A
echo i_d2_ua = $&id2
.endc
.end
