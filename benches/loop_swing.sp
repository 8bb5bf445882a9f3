Harquen whole loop on transistors, -2 dBFS tone at 10 kHz, integrator swings and INT2 branch currents
.include $ROOT/benches/loop.inc

* -2 dBFS at the band edge, one and a quarter cycles so that both crests are seen
.param amplitude={fs*0.7943} tone=10k
VINP inp_s 0 SIN(0.6 {amplitude/2} {tone})
VINN inn_s 0 SIN(0.6 {-amplitude/2} {tone})

.control
set num_threads=1
save v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
save @n.xdut.xint2.xm1.nsg13_lv_nmos[ids] @n.xdut.xint2.xm2.nsg13_lv_nmos[ids]
save @n.xdut.xint2.xm7.nsg13_lv_pmos[ids] @n.xdut.xint2.xm8.nsg13_lv_pmos[ids]
save @n.xdut.xint2.xm9.nsg13_lv_nmos[ids] @n.xdut.xint2.xm10.nsg13_lv_nmos[ids]
tran 1n 125.2u 0 4n

* peaks per side after the first 32 periods
let x1 = abs(v(xdut.x1p) - v(xdut.x1n)) / 2
let x2 = abs(v(xdut.x2p) - v(xdut.x2n)) / 2
meas tran x1_peak_v max x1 from=12.5u to=125.2u
meas tran x2_peak_v max x2 from=12.5u to=125.2u

* lowest current of INT2's pair and cascode branches
let i_pair = min(abs(@n.xdut.xint2.xm1.nsg13_lv_nmos[ids]), abs(@n.xdut.xint2.xm2.nsg13_lv_nmos[ids]))
let i_pcas = min(abs(@n.xdut.xint2.xm7.nsg13_lv_pmos[ids]), abs(@n.xdut.xint2.xm8.nsg13_lv_pmos[ids]))
let i_ncas = min(abs(@n.xdut.xint2.xm9.nsg13_lv_nmos[ids]), abs(@n.xdut.xint2.xm10.nsg13_lv_nmos[ids]))
meas tran pair_min min i_pair from=12.5u to=125.2u
meas tran pcas_min min i_pcas from=12.5u to=125.2u
meas tran ncas_min min i_ncas from=12.5u to=125.2u
let int2_min_branch_ua = 1e6 * min(pair_min, min(pcas_min, ncas_min))
let int2_pair_min_ua = 1e6 * pair_min
let int2_pcascode_min_ua = 1e6 * pcas_min
let int2_ncascode_min_ua = 1e6 * ncas_min
print int2_min_branch_ua int2_pair_min_ua int2_pcascode_min_ua int2_ncascode_min_ua
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
