harquen_dac1 margins over Vdsat through a bit-1 pulse, the dump and a bit-0 pulse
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

* DAC1 is drawn, and extraction renumbers its devices, so its margins come from its nets: each
* device's Vds against the Vdsat of the bias cell's device of the same size and current density
* (master unit, master cascode, sink replica; the sink replica has the N cascode's current over W/L)
save v(vdd) v(gp) v(gn) v(dump)
save v(xdac1.ps1) v(xdac1.ps2) v(xdac1.ps3) v(xdac1.pc1) v(xdac1.pc2) v(xdac1.pc3) v(xdac1.sp)
save v(xdac1.ns1) v(xdac1.ns2) v(xdac1.ns3) v(xdac1.nc1) v(xdac1.nc2) v(xdac1.nc3) v(xdac1.sn)
save @n.xbias.xmu1.nsg13_lv_pmos[vdss] @n.xbias.xmc0.nsg13_lv_pmos[vdss] @n.xbias.xmr.nsg13_lv_nmos[vdss]
save i(Vgp) i(Vgn) i(Vdump)
tran 0.2n 900n 0 0.5n
let unit_p = @n.xbias.xmu1.nsg13_lv_pmos[vdss]
let cascode_p = @n.xbias.xmc0.nsg13_lv_pmos[vdss]
let unit_n = @n.xbias.xmr.nsg13_lv_nmos[vdss]

* settled windows, from 20 ns after each edge to 5 ns before the next
let dumping = (time gt 20n) * (time lt 95n) + (time gt 321n) * (time lt 495n) + (time gt 721n) * (time lt 895n)
let one = (time gt 121n) * (time lt 295n)
let zero = (time gt 521n) * (time lt 695n)
let settled = dumping + one + zero

* every unit and every cascode, all the time, since each unit keeps its own cascode
let units = 1
let cascodes = 1
foreach k 1 2 3
  let m = v(xdac1.ps$k) - v(xdac1.pc$k) - unit_p
  let units = (units + m - abs(units - m)) / 2
  let m = v(xdac1.nc$k) - v(xdac1.ns$k) - unit_n
  let units = (units + m - abs(units - m)) / 2
  let m = v(xdac1.pc$k) - v(xdac1.sp) - cascode_p
  let cascodes = (cascodes + m - abs(cascodes - m)) / 2
  let m = v(xdac1.sn) - v(xdac1.nc$k) - unit_n
  let cascodes = (cascodes + m - abs(cascodes - m)) / 2
end
let unit_margin_mv = 1e3 * vecmin(units * settled + (1 - settled))
let cascode_margin_mv = 1e3 * vecmin(cascodes * settled + (1 - settled))

let dac1_sat_margin_mv = unit_margin_mv
if cascode_margin_mv < dac1_sat_margin_mv
  let dac1_sat_margin_mv = cascode_margin_mv
end
print unit_margin_mv cascode_margin_mv dac1_sat_margin_mv
meas tran i_one_source find i(Vgn) at=250n
meas tran i_zero_source find i(Vgp) at=650n
.endc
.end
