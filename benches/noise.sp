Harquen input-referred noise of integrator 1 with DAC1 on and the bias, 10 Hz to 10 kHz
.include $ROOT/spice/harquen.spice

VDD vdd 0 {vdd}
VREFS vref_s 0 0.6
RREF vref_s vref 1k

* inputs at +2 FS so that R1 carries I_D1 with DAC1 sinking from VGP; both are trimmed below
VINP inp_s 0 dc 1.2 ac 1
VINN inn_s 0 dc 0
RINP inp_s inp 1k
RINN inn_s inn 1k

* DAC1 steered to its bit-1 branches by static gate levels through 1k. The driver's bit latch is
* closed while the clock is high and has two DC states, so it cannot set them in an operating point.
VPONE p_one_s 0 0
VPZERO p_zero_s 0 {vdd}
VPDUMP p_dump_s 0 {vdd}
VNONE n_one_s 0 {vdd}
VNZERO n_zero_s 0 0
VNDUMP n_dump_s 0 0
RPONE p_one_s p_one 1k
RPZERO p_zero_s p_zero 1k
RPDUMP p_dump_s p_dump 1k
RNONE n_one_s n_one 1k
RNZERO n_zero_s n_zero 1k
RNDUMP n_dump_s n_dump 1k

* xbias feeds DAC1 alone and xbias_int feeds OTA1 and INT2, so that each one's noise is weighted by
* where it goes. DAC1's outputs pass through 0 V sources, which are read instead of its devices.
xbias vref vbp_d vbn_d vdump1 source_gate source_cascode sink_gate sink_cascode vdd 0 harquen_bias
xbias_int vref vbp vbn vdump1_int source_gate_int source_cascode_int sink_gate_int sink_cascode_int vdd 0 harquen_bias
XINT1 inp inn vgp vgn x1p x1n vref vbp vbn vdd 0 harquen_int1
VDACGP vgp dac_gp 0
VDACGN vgn dac_gn 0
VDACDUMP vdump1 dac_dump 0
XDAC1 dac_gp dac_gn dac_dump p_dump p_one p_zero n_dump n_one n_zero source_gate source_cascode sink_gate sink_cascode
+ vdd 0 harquen_dac1

* an R1 with 0.6 V across it from its own source, the reference for DAC1's current
VR1 r1_top 0 0.6
VR1REF r1_top r1_ref 0
XR1REF r1_ref 0 0 rppd w=0.5u l=393.5u m=1 b=0

* next stage on x1
XINT2 x1p x1n x2p x2n dlp dln dhp dhn vref vbp vbn vdd 0 harquen_int2

.control
set num_threads=1

* C1 is open at DC, so trim VINP until OTA1's outputs leave the rails. Each finer sweep starts
* 20 mV off balance, where the operating point converges as in the coarse one. The first points of
* a sweep are not searched, because its starting operating point can land on the other side of the
* balance for one point and read as a crossing (ss_cold with DAC1 extracted).
dc vinp 1.0 1.4 1m
meas dc coarse when v(x1p)=v(x1n) from=1.02
let low = coarse - 20m
let high = coarse + 2m
let skip = coarse - 5m
set skip = "$&skip"
dc vinp $&low $&high 10u
meas dc fine when v(x1p)=v(x1n) from=$skip
let low = fine - 40u
let high = fine + 40u
let skip = fine - 30u
set skip = "$&skip"
dc vinp $&low $&high 0.5u
meas dc first when v(x1p)=v(x1n) from=$skip
set first = "$&first"

* then move VINN by half that trim and trim VINP again, which brings the common mode back to 0.6 V
let negative = -($first - 1.2) / 2
set negative = "$&negative"
alter vinn = $negative
let low = $first + $negative - 20m
let high = $first + $negative + 2m
let skip = $first + $negative - 5m
set skip = "$&skip"
dc vinp $&low $&high 10u
meas dc again when v(x1p)=v(x1n) from=$skip
let low = again - 40u
let high = again + 40u
let skip = again - 30u
set skip = "$&skip"
dc vinp $&low $&high 0.5u
meas dc trim when v(x1p)=v(x1n) from=$skip
set positive = "$&trim"
alter vinp = $positive
op
echo "trimmed inputs $positive V and $negative V"
print v(x1p) v(x1n) v(vgp) v(vgn) v(vdump1)

* operating-point checks, counted in op_checks_failed
let failed = 0
if abs(v(x1p) - v(vref)) > 0.05
  let failed = failed + 1
  echo "check failed: x1p is more than 50 mV from VREF"
end
if abs(v(x1n) - v(vref)) > 0.05
  let failed = failed + 1
  echo "check failed: x1n is more than 50 mV from VREF"
end
if abs(v(vgp) - v(vdump1)) > 5m
  let failed = failed + 1
  echo "check failed: VGP is more than 5 mV from VDUMP1"
end
if abs(v(vgn) - v(vdump1)) > 5m
  let failed = failed + 1
  echo "check failed: VGN is more than 5 mV from VDUMP1"
end
* DAC1 through its nets, because extraction renumbers its devices: the source pushes into VGN and
* the sink pulls from VGP, each within 1% of VREF over R1 and of each other
let i_source = -i(VDACGN)
let i_sink = i(VDACGP)
let i_ref = i(VR1REF)
if abs(i_source/i_ref - 1) > 0.01 or abs(i_sink/i_ref - 1) > 0.01 or abs(i_source/i_sink - 1) > 0.01
  let failed = failed + 1
  echo "check failed: DAC1 currents are not VREF over R1"
end
if abs(i(VDACDUMP)) > 1n
  let failed = failed + 1
  echo "check failed: DAC1 dumps current"
end
print i_source i_sink i_ref

* every DAC1 unit and cascode saturated, its Vds from its nets against the Vdsat of the bias cell's
* device of the same size and density (the sink replica has the N cascode's current over W/L)
let unit_p = @n.xbias.xmu1.nsg13_lv_pmos[vdss]
let cascode_p = @n.xbias.xmc0.nsg13_lv_pmos[vdss]
let unit_n = @n.xbias.xmr.nsg13_lv_nmos[vdss]
let dac1_margin = 1
foreach k 1 2 3
  let m = v(xdac1.ps$k) - v(xdac1.pc$k) - unit_p
  let dac1_margin = (dac1_margin + m - abs(dac1_margin - m)) / 2
  let m = v(xdac1.nc$k) - v(xdac1.ns$k) - unit_n
  let dac1_margin = (dac1_margin + m - abs(dac1_margin - m)) / 2
  let m = v(xdac1.pc$k) - v(xdac1.sp) - cascode_p
  let dac1_margin = (dac1_margin + m - abs(dac1_margin - m)) / 2
  let m = v(xdac1.sn) - v(xdac1.nc$k) - unit_n
  let dac1_margin = (dac1_margin + m - abs(dac1_margin - m)) / 2
end
let dac1_margin_mv = 1e3 * dac1_margin
echo DAC1 smallest margin $&dac1_margin_mv mV
if dac1_margin_mv < 0
  let failed = failed + 1
  echo "check failed: a DAC1 unit or cascode is not saturated"
end
foreach device n.xint1.xota.xm1.nsg13_lv_nmos n.xint1.xota.xm2.nsg13_lv_nmos n.xint1.xota.xm3.nsg13_lv_nmos n.xint1.xota.xm4.nsg13_lv_pmos n.xint1.xota.xm5.nsg13_lv_pmos n.xint1.xota.xm6.nsg13_lv_pmos n.xint1.xota.xm7.nsg13_lv_pmos n.xint1.xota.xm8.nsg13_lv_pmos n.xint1.xota.xm9.nsg13_lv_pmos n.xint1.xota.xm10.nsg13_lv_nmos n.xint1.xota.xm11.nsg13_lv_nmos n.xint1.xota.xm12.nsg13_lv_nmos n.xint1.xota.xm13.nsg13_lv_nmos n.xint1.xota.xm14.nsg13_lv_nmos
  let margin = @{$device}[vds] - @{$device}[vdss]
  if margin < 0
    let failed = failed + 1
    echo "check failed: $device is not saturated"
  end
end

echo op_checks_failed = $&failed

* The analysis runs even when a check fails, because an input pair or DAC off its operating point
* then shows in the noise figure as well as in the count.
noise v(x1p,x1n) vinp dec 20 10 10k 1

* the integrated plot is current after the analysis; every device's term goes to a file of its own
print all > noise_terms.txt
.endc
.end
