fulcrum-ladder iact: active supply current at full-scale code

.include $ROOT/ip/fl_analog.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code_static.inc
.param code=255
Rpd pd 0 1k
Rclamp clamp 0 1k
* input low while the current is taken, then high for the gain check
Vin vin_src 0 pwl(0 0.15 10u 0.15 10.1u 0.55)

.control
set num_threads=1
save v(vout) v(vcm) i(vdd_opamp) i(vdd_bias) i(vdd_drv)
tran 10n 14u 0 20n

* settled currents
meas tran opamp_avg avg i(vdd_opamp) from=8u to=10u
meas tran bias_avg avg i(vdd_bias) from=8u to=10u
meas tran drv_avg avg i(vdd_drv) from=8u to=10u
* full-scale gain from both input levels
* A single level would carry the op-amp's output offset, up to 4 mV at ff_hot, into the gain check.
let out_swing = v(vout) - v(vcm)
meas tran swing avg out_swing from=8u to=10u
meas tran swing_high avg out_swing from=12u to=14u
let bias_ua = -1e6*bias_avg
let iact_opamp_ua = -1e6*opamp_avg
let iact_drv_ua = -1e6*drv_avg
let gain_err_db = 20*log10(abs(swing - swing_high)/0.4) - 20*log10(255/256*20/20.2)
print bias_ua iact_opamp_ua iact_drv_ua gain_err_db

let alive = (bias_ua ge bias_min_ua) & (bias_ua le bias_max_ua) & (abs(gain_err_db) le 0.1)
if alive
  let idd_ma = 1e-3*(iact_opamp_ua + bias_ua + iact_drv_ua)
else
  echo "note: macro not alive (bias window or full-scale gain)"
  let idd_ma = 1e3
end
print idd_ma
.endc
.end
