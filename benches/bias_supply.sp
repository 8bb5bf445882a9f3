harquen_bias master current and device margins against the supply, with DAC1 sourcing and sinking
.include $ROOT/spice/harquen.spice

VDD vdd 0 {vdd}
VREFS vref_s 0 0.6
RREF vref_s vref 1k
xbias vref vbp vbn vdump1 source_gate source_cascode sink_gate sink_cascode vdd 0 harquen_bias

* DAC1 steered to its bit-1 branches by static gate levels through 1 kOhm, outputs and dump held at 0.6 V
Vlo lo_s 0 0
Vhi hi_s 0 {vdd}
Rlo lo_s lo 1k
Rhi hi_s hi 1k
Vout out 0 0.6
Vsource out source_out 0
Vsink sink_out out 0
Vdump dump out 0
xdac1 sink_out source_out dump hi lo hi lo hi lo source_gate source_cascode sink_gate sink_cascode vdd 0 harquen_dac1

.control
set num_threads=1
op
let master_error_pct = (v(xbias.rref)/v(vref) - 1)*100
print master_error_pct

* every bias device meant to be saturated; the start-up devices are not
let sat_margin_mv = 1e3
foreach device n.xbias.xmu1.nsg13_lv_pmos n.xbias.xmu2.nsg13_lv_pmos n.xbias.xmu3.nsg13_lv_pmos n.xbias.xmu4.nsg13_lv_pmos n.xbias.xmu5.nsg13_lv_pmos n.xbias.xmu6.nsg13_lv_pmos n.xbias.xmc0.nsg13_lv_pmos n.xbias.xmat.nsg13_lv_nmos n.xbias.xma1.nsg13_lv_nmos n.xbias.xma2.nsg13_lv_nmos n.xbias.xmfs1.nsg13_lv_pmos n.xbias.xmfs2.nsg13_lv_pmos n.xbias.xmfc1.nsg13_lv_pmos n.xbias.xmfc2.nsg13_lv_pmos n.xbias.xmm1.nsg13_lv_nmos n.xbias.xmm2.nsg13_lv_nmos n.xbias.xmfg.nsg13_lv_pmos n.xbias.xmfgn.nsg13_lv_nmos n.xbias.xmfcg.nsg13_lv_pmos n.xbias.xmfcn.nsg13_lv_nmos n.xbias.xmf.nsg13_lv_pmos n.xbias.xmfc.nsg13_lv_pmos n.xbias.xmr.nsg13_lv_nmos n.xbias.xmrt.nsg13_lv_pmos n.xbias.xmra1.nsg13_lv_pmos n.xbias.xmra2.nsg13_lv_pmos n.xbias.xmrl1.nsg13_lv_nmos n.xbias.xmrl2.nsg13_lv_nmos n.xbias.xmvf.nsg13_lv_pmos n.xbias.xmn4.nsg13_lv_nmos n.xbias.xmn5.nsg13_lv_nmos n.xbias.xmvs.nsg13_lv_nmos n.xbias.xmvp.nsg13_lv_pmos n.xbias.xmp7.nsg13_lv_pmos n.xbias.xmn7.nsg13_lv_nmos n.xbias.xmn8.nsg13_lv_nmos n.xbias.xmscg.nsg13_lv_pmos n.xbias.xmscn.nsg13_lv_nmos n.xbias.xmskp.nsg13_lv_pmos n.xbias.xmskg.nsg13_lv_nmos n.xbias.xmn11.nsg13_lv_nmos n.xbias.xmn12.nsg13_lv_nmos n.xbias.xmp10.nsg13_lv_pmos n.xbias.xmp11.nsg13_lv_pmos n.xbias.xmn13.nsg13_lv_nmos n.xbias.xmp12.nsg13_lv_pmos n.xbias.xmn15.nsg13_lv_nmos
  let margin = (@{$device}[vds] - @{$device}[vdss])*1e3
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set worst = $device
  end
end
echo smallest margin in $worst
print sat_margin_mv

* DAC1 units and the cascodes of the bit-1 branches
let dac1_sat_margin_mv = 1e3
foreach device n.xdac1.xmp1.nsg13_lv_pmos n.xdac1.xmp2.nsg13_lv_pmos n.xdac1.xmp3.nsg13_lv_pmos n.xdac1.xmcp1.nsg13_lv_pmos n.xdac1.xmn1.nsg13_lv_nmos n.xdac1.xmn2.nsg13_lv_nmos n.xdac1.xmn3.nsg13_lv_nmos n.xdac1.xmcn1.nsg13_lv_nmos
  let margin = (@{$device}[vds] - @{$device}[vdss])*1e3
  if margin < dac1_sat_margin_mv
    let dac1_sat_margin_mv = margin
  end
end
print dac1_sat_margin_mv
.endc
.end
