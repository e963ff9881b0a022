fulcrum-ladder twotone: 0.9 and 1.1 MHz at 0.2 Vpp each, full-scale code

.include $ROOT/ip/fl_analog.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code_static.inc
.param code=255
Rpd pd 0 1k
Rclamp clamp 0 1k

* Both tones repeat every 10 us, so a 10 us record is coherent.
Vtone1 vin_src tone dc 0.2 sin(0 0.1 0.9meg 0 0 0)
Vtone2 tone 0 dc 0.35 sin(0.35 0.1 1.1meg 0 0 0)

.control
set num_threads=1
save v(vout) i(vdd_bias)

* alive: bias window and DC gain
op
alter vtone1 dc=-0.2
op

* two microseconds to settle, ten to analyse
tran 0.5n 12u 0 1n
linearize v(vout)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata tones.dat vout
let bias_ua = -1e6*op1.i(vdd_bias)
let gain_err_db = 20*log10(abs(op2.v(vout) - op1.v(vout))/0.4) - 20*log10(255/256*20/20.2)
print bias_ua gain_err_db

let alive = (bias_ua ge bias_min_ua) & (bias_ua le bias_max_ua) & (abs(gain_err_db) le 0.1)
if alive eq 0
  echo "note: macro not alive (bias window or full-scale gain)"
  let im3_dbc = 0
  print im3_dbc
end
.endc
.end
