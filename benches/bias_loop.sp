harquen_bias loop gains of the master loop, the replica loop and the VDUMP1 buffer
V1 vdd 0 {vdd}
V2 vref_src 0 0.6
V3 vref_src_b 0 0.6 ac 1
R2 vref_src vref_a 1k
R3 vref_src vref_c 1k
R4 vref_src_b vref_b 1k

* DAC1 drives held in the dump state (CLK low), through 1 kOhm
V4 drive_high 0 {vdd}
R6 drive_high p_one 1k
R7 drive_high p_zero 1k
R8 drive_high n_dump 1k
R9 0 p_dump 1k
R10 0 n_one 1k
R11 0 n_zero 1k

* Every loop closes inside the cell, so each is measured by Blackman's impedance ratio at its
* high-impedance node: a copy whose loop is opened by 1 F from the amplifier's input to ground (a
* bench part that keeps the DC point) against a closed copy, loop gain = Z(open) / Z(closed) - 1.
* Master loop: SOURCE_GATE, opened at rref. Replica loop: SINK_GATE, opened at the replica drain.
xa vref_a vbp_a vbn_a vdump_a sg_a sc_a kg_a kc_a vdd 0 harquen_bias
xc vref_c vbp_c vbn_c vdump_c sg_c sc_c kg_c kc_c vdd 0 harquen_bias
Ia 0 sg_a dc 0 ac 1
Ic 0 sg_c dc 0 ac 1
Ckill_master xc.rref 0 1
xe vref_a vbp_e vbn_e vdump_e sg_e sc_e kg_e kc_e vdd 0 harquen_bias
xf vref_c vbp_f vbn_f vdump_f sg_f sc_f kg_f kc_f vdd 0 harquen_bias
Ie 0 kg_e dc 0 ac 1
If 0 kg_f dc 0 ac 1
Ckill_replica xf.rd 0 1

* The VDUMP1 buffer is a unity-gain follower of VREF, so its loop gain is H/(1-H)
* with H = v(VDUMP1)/v(VREF).
xb vref_b vbp_b vbn_b vdump_b sg_b sc_b kg_b kc_b vdd 0 harquen_bias

* Each bias drives DAC1 in the dump state plus its line wires. The idle DAC1 outputs are
* parked at 0.6 V through 1 kOhm, a bench stand-in for integrator 1's virtual grounds.
.subckt dac1_dump vdump sg sc kg kc p_dump p_one p_zero n_dump n_one n_zero vdd vss
Vvg vg vss 0.6
Rvgp vg vgp 1k
Rvgn vg vgn 1k
xdac vgp vgn vdump p_dump p_one p_zero n_dump n_one n_zero sg sc kg kc vdd vss harquen_dac1
Cwire vdump vss 25f
Csg sg vss 15f
Csc sc vss 15f
Ckg kg vss 15f
Ckc kc vss 15f
.ends
xla vdump_a sg_a sc_a kg_a kc_a p_dump p_one p_zero n_dump n_one n_zero vdd 0 dac1_dump
xlc vdump_c sg_c sc_c kg_c kc_c p_dump p_one p_zero n_dump n_one n_zero vdd 0 dac1_dump
xle vdump_e sg_e sc_e kg_e kc_e p_dump p_one p_zero n_dump n_one n_zero vdd 0 dac1_dump
xlf vdump_f sg_f sc_f kg_f kc_f p_dump p_one p_zero n_dump n_one n_zero vdd 0 dac1_dump
xlb vdump_b sg_b sc_b kg_b kc_b p_dump p_one p_zero n_dump n_one n_zero vdd 0 dac1_dump

.control
set num_threads=1
op
let vdump1_offset_mv = (v(vdump_b) - v(vref_b))*1e3
let master_error_pct = (v(xa.rref)/v(vref_a) - 1)*100
print vdump1_offset_mv master_error_pct

* every bias device meant to be saturated; the start-up devices are not
let sat_margin_mv = 1e3
foreach device n.xa.xmu1.nsg13_lv_pmos n.xa.xmu2.nsg13_lv_pmos n.xa.xmu3.nsg13_lv_pmos n.xa.xmu4.nsg13_lv_pmos n.xa.xmu5.nsg13_lv_pmos n.xa.xmu6.nsg13_lv_pmos n.xa.xmc0.nsg13_lv_pmos n.xa.xmat.nsg13_lv_nmos n.xa.xma1.nsg13_lv_nmos n.xa.xma2.nsg13_lv_nmos n.xa.xmfs1.nsg13_lv_pmos n.xa.xmfs2.nsg13_lv_pmos n.xa.xmfc1.nsg13_lv_pmos n.xa.xmfc2.nsg13_lv_pmos n.xa.xmm1.nsg13_lv_nmos n.xa.xmm2.nsg13_lv_nmos n.xa.xmfg.nsg13_lv_pmos n.xa.xmfgn.nsg13_lv_nmos n.xa.xmfcg.nsg13_lv_pmos n.xa.xmfcn.nsg13_lv_nmos n.xa.xmf.nsg13_lv_pmos n.xa.xmfc.nsg13_lv_pmos n.xa.xmr.nsg13_lv_nmos n.xa.xmrt.nsg13_lv_pmos n.xa.xmra1.nsg13_lv_pmos n.xa.xmra2.nsg13_lv_pmos n.xa.xmrl1.nsg13_lv_nmos n.xa.xmrl2.nsg13_lv_nmos n.xa.xmvf.nsg13_lv_pmos n.xa.xmn4.nsg13_lv_nmos n.xa.xmn5.nsg13_lv_nmos n.xa.xmvs.nsg13_lv_nmos n.xa.xmvp.nsg13_lv_pmos n.xa.xmp7.nsg13_lv_pmos n.xa.xmn7.nsg13_lv_nmos n.xa.xmn8.nsg13_lv_nmos n.xa.xmscg.nsg13_lv_pmos n.xa.xmscn.nsg13_lv_nmos n.xa.xmskp.nsg13_lv_pmos n.xa.xmskg.nsg13_lv_nmos n.xa.xmn11.nsg13_lv_nmos n.xa.xmn12.nsg13_lv_nmos n.xa.xmp10.nsg13_lv_pmos n.xa.xmp11.nsg13_lv_pmos n.xa.xmn13.nsg13_lv_nmos n.xa.xmp12.nsg13_lv_pmos n.xa.xmn15.nsg13_lv_nmos
  let margin = (@{$device}[vds] - @{$device}[vdss])*1e3
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set worst = $device
  end
end
echo smallest margin in $worst
print sat_margin_mv

ac dec 40 10 1g

* master loop
let t_master = v(sg_c)/v(sg_a) - 1
let mag_master = mag(t_master)
let ph_master = 180/pi*cph(t_master)
let master_dc_gain_db = db(mag_master[0])
print master_dc_gain_db
meas ac master_ugf_hz when mag_master=1 fall=1
meas ac master_phase_deg find ph_master when mag_master=1 fall=1

* replica loop
let t_replica = v(kg_f)/v(kg_e) - 1
let mag_replica = mag(t_replica)
let ph_replica = 180/pi*cph(t_replica)
let replica_dc_gain_db = db(mag_replica[0])
print replica_dc_gain_db
meas ac replica_ugf_hz when mag_replica=1 fall=1
meas ac replica_phase_deg find ph_replica when mag_replica=1 fall=1

* VDUMP1 buffer loop
let h = v(vdump_b)/v(vref_b)
let t_buf = h/(1 - h)
let mag_buf = mag(t_buf)
let ph_buf = 180/pi*cph(t_buf)
meas ac vdump1_ugf_hz when mag_buf=1 fall=1
meas ac vdump1_phase_deg find ph_buf when mag_buf=1 fall=1

let master_pm_deg = 180 + master_phase_deg
let replica_pm_deg = 180 + replica_phase_deg
let vdump1_pm_deg = 180 + vdump1_phase_deg
let pm_deg = min(master_pm_deg, min(replica_pm_deg, vdump1_pm_deg))
print master_pm_deg replica_pm_deg vdump1_pm_deg pm_deg

.endc
.end
