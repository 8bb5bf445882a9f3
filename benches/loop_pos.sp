Harquen whole loop on transistors, 0.25 FS DC input
.param vin_fs=0.25
.include $ROOT/benches/loop.inc

* DC input, differential about 0.6 V
VINP inp_s 0 {0.6 + vin_fs*fs/2}
VINN inn_s 0 {0.6 - vin_fs*fs/2}

.control
set num_threads=1
save v(dout) v(vdd) i(VDD) v(xdut.vgp) v(xdut.vgn)
tran 1n 62.3047u 0 4n

* a start that is not at rest gives no figures
let start_mv = 1000 * abs(v(xdut.vgp)[0] - v(xdut.vgn)[0])
echo virtual grounds start $&start_mv mV apart
if start_mv < 10
  wrdata dout.txt v(dout)
  let supply_uw = -v(vdd) * i(VDD) * 1e6
  meas tran power_uw avg supply_uw from=12.6953u to=62.3047u
else
  echo "loop bench: virtual grounds start more than 10 mV apart, no figures"
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
