harquen_bias VDUMP1 buffer output resistance and recovery from a 1 uA, 5 ns spike
V1 vdd 0 {vdd}
V2 vref_src 0 0.6
R5 vref_src vref_d 1k

* DAC1 drives held in the dump state (CLK low), through 1 kOhm
V4 drive_high 0 {vdd}
R6 drive_high p_one 1k
R7 drive_high p_zero 1k
R8 drive_high n_dump 1k
R9 0 p_dump 1k
R10 0 n_one 1k
R11 0 n_zero 1k

* xd takes a 1 uA, 5 ns spike out of VDUMP1 and then into it, and a DC imbalance for its
* output resistance.
xd vref_d vbp_d vbn_d vdump_d sg_d sc_d kg_d kc_d vdd 0 harquen_bias
Ispike_out vdump_d 0 dc 0 pulse(0 1u 1u 1n 1n 5n 10u)
Ispike_in 0 vdump_d dc 0 pulse(0 1u 2u 1n 1n 5n 10u)

* The bias drives DAC1 in the dump state plus its line wires. The idle DAC1 outputs are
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

xld vdump_d sg_d sc_d kg_d kc_d p_dump p_one p_zero n_dump n_one n_zero vdd 0 dac1_dump

.control
set num_threads=1
* output resistance from +-100 nA into VDUMP1
alter ispike_out dc=100e-9
op
let low = v(vdump_d)
set low = "$&low"
alter ispike_out dc=-100e-9
op
let vdump1_rout_kohm = (v(vdump_d) - $low)/200e-9/1e3
print vdump1_rout_kohm
alter ispike_out dc=0

* recovery to within 1 mV, from the end of each spike
option method=gear
tran 0.1n 3u
let dv = (v(vdump_d) - v(vdump_d)[0])*1e3
meas tran vdump1_spike_out_mv min dv from=1u to=1.2u
meas tran vdump1_spike_in_mv max dv from=2u to=2.2u
let deviation = abs(dv)
meas tran back_out when deviation=1 cross=last from=1u to=1.9u
meas tran back_in when deviation=1 cross=last from=2u to=2.9u
let vdump1_recover_ns = max(back_out - 1.007e-6, back_in - 2.007e-6)*1e9
print vdump1_recover_ns
.endc
.end
