* Harquen whole-loop bench circuit, shared by the loop decks, each of which drives inp_s and inn_s
.include $ROOT/spice/harquen.spice
.include $ROOT/spice/wire_loads.spice

.param period=390.625n first_fall={period/2} fs=0.6

* supplies; the DOUT flip-flop has its own so that power is the modulator's alone
VDD vdd 0 {vdd}
VDDFF vddff 0 {vdd}

* reference and input, each through 1k
VREFS vref_s 0 0.6
RREF vref_s vref 1k
RINP inp_s inp 1k
RINN inn_s inn 1k

* clock through 1k with 1 ns edges, high first, falling at first_fall + n period
VCLK clk_s 0 PULSE({vdd} 0 {first_fall} 1n 1n {period/2 - 1n} {period})
RCLK clk_s clk 1k

XDUT inp inn vref clk dout vdd 0 harquen

* DOUT drives a kit flip-flop clocked on the rising edge, as the decimator would
XFF dout_q dout_qn clk dout vddff vddff 0 sg13g2_dfrbp_1

* Start at rest: both plates of C1 and the INT2 outputs at VREF, and the quantizer and the driver
* holding a 0. The clock starts high, so without this the operating point has a DAC pulse on and C1
* open, and the measured window opens inside an overload recovery.
.ic v(xdut.vgp)=0.6 v(xdut.vgn)=0.6 v(xdut.x1p)=0.6 v(xdut.x1n)=0.6 v(xdut.x2p)=0.6 v(xdut.x2n)=0.6
.ic v(xdut.xquant.out_p)={vdd} v(xdut.xquant.out_n)=0 v(dout)=0 v(xdut.qb)={vdd}
.ic v(xdut.xdrv.bit)=0 v(xdut.xdrv.bitb)={vdd}

* Truncation tolerances stay at the configuration's values and the decks keep a 4 ns maximum step.
* A looser chgtol (3e-14) or trtol (20), or a 16 ns step, stops some runs with 'timestep too small'
* at a clock edge. rshunt puts 1 TOhm from every node to ground (0.6 pA at 0.6 V, about a
* millionth of a DAC2 pulse current), without which a mismatch sample stopped with 'timestep too
* small' at a rising clock edge, trouble with node vref; with it the bits up to that edge are the same.
.option method=gear rshunt=1e12
