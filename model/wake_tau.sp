fulcrum-ladder model: wake-up of the whole macro from its release

.include $ROOT/ip/fl_analog.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/seq.inc
.include $ROOT/benches/seq_pins.inc

* lowest legal WAKE, linear decoding, full-scale code, DC input
.param wake=3 db=0
.csparam vdd={vdd}
Vcode codes 0 {vdd}
Rc0 codes code0 1k
Rc1 codes code1 1k
Rc2 codes code2 1k
Rc3 codes code3 1k
Rc4 codes code4 1k
Rc5 codes code5 1k
Rc6 codes code6 1k
Rc7 codes code7 1k
Vin vin_src 0 0.15

.control
set num_threads=1
save i(vdd_opamp) i(vdd_bias) v(clamp) v(vout)
tran 2n 3.5u 0 10n

* Take the op-amp current's rise after the release
meas tran opamp_final avg i(vdd_opamp) from=3.3u to=3.5u
meas tran bias_final avg i(vdd_bias) from=3.3u to=3.5u
let target = 0.632*opamp_final
let vhalf = vdd/2
meas tran t_release when v(clamp)=$&vhalf fall=1
meas tran t_rise when i(vdd_opamp)=$&target cross=last
let opamp_ua = -1e6*opamp_final
let bias_ua = -1e6*bias_final
let tau_s = t_rise - t_release
echo "opamp_ua = $&opamp_ua"
echo "bias_ua = $&bias_ua"
echo "tau_wake_s = $&tau_s"
.endc
.end
