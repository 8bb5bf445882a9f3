DAC1 current against VREF over R1, static, for mismatch samples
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

* the two input resistors of integrator 1, 0.6 V across each, in the same sample
Vr1 r1_top 0 0.6
Vr1p r1_top r1p 0
Vr1n r1_top r1n 0
XR1P r1p 0 0 rppd w=0.5u l=393.5u m=1 b=0
XR1N r1n 0 0 rppd w=0.5u l=393.5u m=1 b=0

.control
set num_threads=1
op
let i_source = abs(i(Vsource))
let i_sink = abs(i(Vsink))
let i_r1 = (i(Vr1p) + i(Vr1n)) / 2
let source_error_pct = 100 * (i_source / i_r1 - 1)
let sink_error_pct = 100 * (i_sink / i_r1 - 1)
let gain_error_pct = (source_error_pct + sink_error_pct) / 2
print i_source i_sink i_r1 source_error_pct sink_error_pct gain_error_pct
.endc
.end
