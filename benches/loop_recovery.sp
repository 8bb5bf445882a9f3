Harquen whole loop on transistors, overload recovery from +1.2 FS back to 0
.include $ROOT/benches/loop.inc

* +1.2 FS for 32 periods, which rails the integrators, then 0 from half a period before sample 32
.param step_time={first_fall + 31.5*period}
VINP inp_s 0 PWL(0 {0.6 + 1.2*fs/2} {step_time} {0.6 + 1.2*fs/2} {step_time + 1n} 0.6)
VINN inn_s 0 PWL(0 {0.6 - 1.2*fs/2} {step_time} {0.6 - 1.2*fs/2} {step_time + 1n} 0.6)

.control
set num_threads=1
save v(dout) v(xdut.vgp) v(xdut.vgn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran 1n 50.3906u 0 4n

* a start that is not at rest gives no figures
let start_mv = 1000 * abs(v(xdut.vgp)[0] - v(xdut.vgn)[0])
echo virtual grounds start $&start_mv mV apart
if start_mv < 10
  wrdata dout.txt v(dout)
  let x1 = v(xdut.x1p) - v(xdut.x1n)
  let x2 = v(xdut.x2p) - v(xdut.x2n)
  meas tran x1_overload_v max x1 from=0 to=12.6953u
  meas tran x2_overload_v max x2 from=0 to=12.6953u
else
  echo "loop bench: virtual grounds start more than 10 mV apart, no figures"
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
