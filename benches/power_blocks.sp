Harquen supply power by block, whole loop on transistors at 0.25 FS DC
.include $ROOT/spice/harquen.spice
.include $ROOT/spice/wire_loads.spice

.param period=390.625n first_fall={period/2} fs=0.6 vin_fs=0.25

* The top level of spice/harquen.spice with a supply pin for each block, so that each block's current
* can be read. Keep its blocks and nets in step with that file.
.subckt harquen_by_block INP INN VREF CLK DOUT VDD_BIAS VDD_INT1 VDD_INT2 VDD_QUANT VDD_DRV VDD_DAC1 VDD_DAC2 VSS
XBIAS VREF VBP VBN VDUMP1 SOURCE_GATE SOURCE_CASCODE SINK_GATE SINK_CASCODE VDD_BIAS VSS harquen_bias
XINT1 INP INN VGP VGN X1P X1N VREF VBP VBN VDD_INT1 VSS harquen_int1
XINT2 X1P X1N X2P X2N DLP DLN DHP DHN VREF VBP VBN VDD_INT2 VSS harquen_int2
XQUANT X2P X2N CKQ DOUT QB VDD_QUANT VSS harquen_quantizer
XDRV CLK DOUT QB CKQ P_DUMP P_ONE P_ZERO N_DUMP N_ONE N_ZERO VDD_DRV VSS harquen_dacdrv
XDAC1 VGP VGN VDUMP1 P_DUMP P_ONE P_ZERO N_DUMP N_ONE N_ZERO SOURCE_GATE SOURCE_CASCODE SINK_GATE SINK_CASCODE
+ VDD_DAC1 VSS harquen_dac1
XDAC2 DLP DLN DHP DHN P_DUMP P_ONE P_ZERO N_DUMP N_ONE N_ZERO VBP VBN VDD_DAC2 VSS harquen_dac2
XWIRES VGP VGN X1P X1N X2P X2N DLP DLN DHP DHN VBP VBN VDUMP1 CLK DOUT QB CKQ
+ P_DUMP P_ONE P_ZERO N_DUMP N_ONE N_ZERO SOURCE_GATE SOURCE_CASCODE SINK_GATE SINK_CASCODE VSS harquen_wire_loads
.ends

* supplies, one a block
VBIAS vdd_bias 0 {vdd}
VINT1 vdd_int1 0 {vdd}
VINT2 vdd_int2 0 {vdd}
VQUANT vdd_quant 0 {vdd}
VDRV vdd_drv 0 {vdd}
VDAC1 vdd_dac1 0 {vdd}
VDAC2 vdd_dac2 0 {vdd}
VDDFF vddff 0 {vdd}

* reference, input and clock as on the loop benches
VREFS vref_s 0 0.6
RREF vref_s vref 1k
VINP inp_s 0 {0.6 + vin_fs*fs/2}
VINN inn_s 0 {0.6 - vin_fs*fs/2}
RINP inp_s inp 1k
RINN inn_s inn 1k
VCLK clk_s 0 PULSE({vdd} 0 {first_fall} 1n 1n {period/2 - 1n} {period})
RCLK clk_s clk 1k

XDUT inp inn vref clk dout vdd_bias vdd_int1 vdd_int2 vdd_quant vdd_drv vdd_dac1 vdd_dac2 0 harquen_by_block
XFF dout_q dout_qn clk dout vddff vddff 0 sg13g2_dfrbp_1

* start at rest, as on the loop benches
.ic v(xdut.vgp)=0.6 v(xdut.vgn)=0.6 v(xdut.x1p)=0.6 v(xdut.x1n)=0.6 v(xdut.x2p)=0.6 v(xdut.x2n)=0.6
.ic v(xdut.xquant.out_p)={vdd} v(xdut.xquant.out_n)=0 v(dout)=0 v(xdut.qb)={vdd}
.ic v(xdut.xdrv.bit)=0 v(xdut.xdrv.bitb)={vdd}
.option method=gear

.control
set num_threads=1
save v(vdd_bias) i(VBIAS) i(VINT1) i(VINT2) i(VQUANT) i(VDRV) i(VDAC1) i(VDAC2)
tran 1n 15.2344u 0 4n

* average over the last 32 periods, after 7 periods of settling
let p_bias = -v(vdd_bias) * i(VBIAS) * 1e6
meas tran power_bias_uw avg p_bias from=2.7344u to=15.2344u
let p_int1 = -v(vdd_bias) * i(VINT1) * 1e6
meas tran power_int1_uw avg p_int1 from=2.7344u to=15.2344u
let p_int2 = -v(vdd_bias) * i(VINT2) * 1e6
meas tran power_int2_uw avg p_int2 from=2.7344u to=15.2344u
let p_quant = -v(vdd_bias) * i(VQUANT) * 1e6
meas tran power_quant_uw avg p_quant from=2.7344u to=15.2344u
let p_drv = -v(vdd_bias) * i(VDRV) * 1e6
meas tran power_drv_uw avg p_drv from=2.7344u to=15.2344u
let p_dac1 = -v(vdd_bias) * i(VDAC1) * 1e6
meas tran power_dac1_uw avg p_dac1 from=2.7344u to=15.2344u
let p_dac2 = -v(vdd_bias) * i(VDAC2) * 1e6
meas tran power_dac2_uw avg p_dac2 from=2.7344u to=15.2344u
let total = power_bias_uw + power_int1_uw + power_int2_uw + power_quant_uw + power_drv_uw + power_dac1_uw + power_dac2_uw
echo power_total_uw = $&total
.endc
.end
