harquen_dac1 device margins through a bit-1 pulse, the dump, and a bit-0 pulse
.include $ROOT/spice/harquen.spice
.options method=gear

VDD vdd 0 {vdd}
VREFS vref_s 0 0.6
RREF vref_s vref 1k
xbias vref vbp vbn vdump1 source_gate source_cascode sink_gate sink_cascode vdd 0 harquen_bias

* make-before-break drives through 1 kOhm: bit-1 pulse from 100 ns, dump from 300 ns, bit-0 pulse from
* 500 ns, dump from 700 ns, 1 ns edges and 1 ns of overlap
VP1 p_one_s 0 pwl(0 {vdd} 100n {vdd} 101n 0 301n 0 302n {vdd})
VP0 p_zero_s 0 pwl(0 {vdd} 500n {vdd} 501n 0 701n 0 702n {vdd})
VPD p_dump_s 0 pwl(0 0 101n 0 102n {vdd} 300n {vdd} 301n 0 501n 0 502n {vdd} 700n {vdd} 701n 0)
VN1 n_one_s 0 pwl(0 0 100n 0 101n {vdd} 301n {vdd} 302n 0)
VN0 n_zero_s 0 pwl(0 0 500n 0 501n {vdd} 701n {vdd} 702n 0)
VND n_dump_s 0 pwl(0 {vdd} 101n {vdd} 102n 0 300n 0 301n {vdd} 501n {vdd} 502n 0 700n 0 701n {vdd})
RP1 p_one_s p_one 1k
RP0 p_zero_s p_zero 1k
RPD p_dump_s p_dump 1k
RN1 n_one_s n_one 1k
RN0 n_zero_s n_zero 1k
RND n_dump_s n_dump 1k

* virtual grounds and the dump held at 0.6 V, read through 0 V sources
Vout out 0 0.6
Vgp out gp 0
Vgn out gn 0
Vdump out dump 0
xdac1 gp gn dump p_dump p_one p_zero n_dump n_one n_zero source_gate source_cascode sink_gate sink_cascode vdd 0 harquen_dac1

.control
set num_threads=1
save i(Vgp) i(Vgn) i(Vdump)
save @n.xdac1.xmp1.nsg13_lv_pmos[vds] @n.xdac1.xmp1.nsg13_lv_pmos[vdss] @n.xdac1.xmp1.nsg13_lv_pmos[ids]
save @n.xdac1.xmp2.nsg13_lv_pmos[vds] @n.xdac1.xmp2.nsg13_lv_pmos[vdss] @n.xdac1.xmp2.nsg13_lv_pmos[ids]
save @n.xdac1.xmp3.nsg13_lv_pmos[vds] @n.xdac1.xmp3.nsg13_lv_pmos[vdss] @n.xdac1.xmp3.nsg13_lv_pmos[ids]
save @n.xdac1.xmn1.nsg13_lv_nmos[vds] @n.xdac1.xmn1.nsg13_lv_nmos[vdss] @n.xdac1.xmn1.nsg13_lv_nmos[ids]
save @n.xdac1.xmn2.nsg13_lv_nmos[vds] @n.xdac1.xmn2.nsg13_lv_nmos[vdss] @n.xdac1.xmn2.nsg13_lv_nmos[ids]
save @n.xdac1.xmn3.nsg13_lv_nmos[vds] @n.xdac1.xmn3.nsg13_lv_nmos[vdss] @n.xdac1.xmn3.nsg13_lv_nmos[ids]
save @n.xdac1.xmcp1.nsg13_lv_pmos[vds] @n.xdac1.xmcp1.nsg13_lv_pmos[vdss] @n.xdac1.xmcp1.nsg13_lv_pmos[ids]
save @n.xdac1.xmcp2.nsg13_lv_pmos[vds] @n.xdac1.xmcp2.nsg13_lv_pmos[vdss] @n.xdac1.xmcp2.nsg13_lv_pmos[ids]
save @n.xdac1.xmcp3.nsg13_lv_pmos[vds] @n.xdac1.xmcp3.nsg13_lv_pmos[vdss] @n.xdac1.xmcp3.nsg13_lv_pmos[ids]
save @n.xdac1.xmcn1.nsg13_lv_nmos[vds] @n.xdac1.xmcn1.nsg13_lv_nmos[vdss] @n.xdac1.xmcn1.nsg13_lv_nmos[ids]
save @n.xdac1.xmcn2.nsg13_lv_nmos[vds] @n.xdac1.xmcn2.nsg13_lv_nmos[vdss] @n.xdac1.xmcn2.nsg13_lv_nmos[ids]
save @n.xdac1.xmcn3.nsg13_lv_nmos[vds] @n.xdac1.xmcn3.nsg13_lv_nmos[vdss] @n.xdac1.xmcn3.nsg13_lv_nmos[ids]
tran 0.2n 900n 0 0.5n

* margins of the units all the time, and of each cascode while its branch carries current
* (from 20 ns after each edge to 5 ns before the next)
let window = (time gt 20n) * (time lt 95n) + (time gt 121n) * (time lt 295n) + (time gt 321n) * (time lt 495n) + (time gt 521n) * (time lt 695n) + (time gt 721n) * (time lt 895n)
let dac1_sat_margin_mv = 1e3
let margin = (@n.xdac1.xmp1.nsg13_lv_pmos[vds] - @n.xdac1.xmp1.nsg13_lv_pmos[vdss]) * 1e3
let used = window
let low = vecmin(margin * used + 1e3 * (1 - used))
if low < dac1_sat_margin_mv
  let dac1_sat_margin_mv = low
  set worst = xmp1
end
let margin = (@n.xdac1.xmp2.nsg13_lv_pmos[vds] - @n.xdac1.xmp2.nsg13_lv_pmos[vdss]) * 1e3
let used = window
let low = vecmin(margin * used + 1e3 * (1 - used))
if low < dac1_sat_margin_mv
  let dac1_sat_margin_mv = low
  set worst = xmp2
end
let margin = (@n.xdac1.xmp3.nsg13_lv_pmos[vds] - @n.xdac1.xmp3.nsg13_lv_pmos[vdss]) * 1e3
let used = window
let low = vecmin(margin * used + 1e3 * (1 - used))
if low < dac1_sat_margin_mv
  let dac1_sat_margin_mv = low
  set worst = xmp3
end
let margin = (@n.xdac1.xmn1.nsg13_lv_nmos[vds] - @n.xdac1.xmn1.nsg13_lv_nmos[vdss]) * 1e3
let used = window
let low = vecmin(margin * used + 1e3 * (1 - used))
if low < dac1_sat_margin_mv
  let dac1_sat_margin_mv = low
  set worst = xmn1
end
let margin = (@n.xdac1.xmn2.nsg13_lv_nmos[vds] - @n.xdac1.xmn2.nsg13_lv_nmos[vdss]) * 1e3
let used = window
let low = vecmin(margin * used + 1e3 * (1 - used))
if low < dac1_sat_margin_mv
  let dac1_sat_margin_mv = low
  set worst = xmn2
end
let margin = (@n.xdac1.xmn3.nsg13_lv_nmos[vds] - @n.xdac1.xmn3.nsg13_lv_nmos[vdss]) * 1e3
let used = window
let low = vecmin(margin * used + 1e3 * (1 - used))
if low < dac1_sat_margin_mv
  let dac1_sat_margin_mv = low
  set worst = xmn3
end
let margin = (@n.xdac1.xmcp1.nsg13_lv_pmos[vds] - @n.xdac1.xmcp1.nsg13_lv_pmos[vdss]) * 1e3
let used = window * (abs(@n.xdac1.xmcp1.nsg13_lv_pmos[ids]) gt 1u)
let low = vecmin(margin * used + 1e3 * (1 - used))
if low < dac1_sat_margin_mv
  let dac1_sat_margin_mv = low
  set worst = xmcp1
end
let margin = (@n.xdac1.xmcp2.nsg13_lv_pmos[vds] - @n.xdac1.xmcp2.nsg13_lv_pmos[vdss]) * 1e3
let used = window * (abs(@n.xdac1.xmcp2.nsg13_lv_pmos[ids]) gt 1u)
let low = vecmin(margin * used + 1e3 * (1 - used))
if low < dac1_sat_margin_mv
  let dac1_sat_margin_mv = low
  set worst = xmcp2
end
let margin = (@n.xdac1.xmcp3.nsg13_lv_pmos[vds] - @n.xdac1.xmcp3.nsg13_lv_pmos[vdss]) * 1e3
let used = window * (abs(@n.xdac1.xmcp3.nsg13_lv_pmos[ids]) gt 1u)
let low = vecmin(margin * used + 1e3 * (1 - used))
if low < dac1_sat_margin_mv
  let dac1_sat_margin_mv = low
  set worst = xmcp3
end
let margin = (@n.xdac1.xmcn1.nsg13_lv_nmos[vds] - @n.xdac1.xmcn1.nsg13_lv_nmos[vdss]) * 1e3
let used = window * (abs(@n.xdac1.xmcn1.nsg13_lv_nmos[ids]) gt 1u)
let low = vecmin(margin * used + 1e3 * (1 - used))
if low < dac1_sat_margin_mv
  let dac1_sat_margin_mv = low
  set worst = xmcn1
end
let margin = (@n.xdac1.xmcn2.nsg13_lv_nmos[vds] - @n.xdac1.xmcn2.nsg13_lv_nmos[vdss]) * 1e3
let used = window * (abs(@n.xdac1.xmcn2.nsg13_lv_nmos[ids]) gt 1u)
let low = vecmin(margin * used + 1e3 * (1 - used))
if low < dac1_sat_margin_mv
  let dac1_sat_margin_mv = low
  set worst = xmcn2
end
let margin = (@n.xdac1.xmcn3.nsg13_lv_nmos[vds] - @n.xdac1.xmcn3.nsg13_lv_nmos[vdss]) * 1e3
let used = window * (abs(@n.xdac1.xmcn3.nsg13_lv_nmos[ids]) gt 1u)
let low = vecmin(margin * used + 1e3 * (1 - used))
if low < dac1_sat_margin_mv
  let dac1_sat_margin_mv = low
  set worst = xmcn3
end
echo smallest margin in $worst
print dac1_sat_margin_mv
meas tran i_one_source find i(Vgn) at=250n
meas tran i_zero_source find i(Vgp) at=650n
.endc
.end
