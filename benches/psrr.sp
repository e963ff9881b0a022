fulcrum-ladder psrr: VDD to VOUT at code 0 and full-scale code

.include $ROOT/ip/fl_analog.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code_static.inc
.param code=255
Rpd pd 0 1k
Rclamp clamp 0 1k
Vin vin_src 0 dc 0.35

.control
set num_threads=1
save v(vout) i(vdd_bias)

* alive: bias window
op
set bias_op = $curplot

* alive: full-scale gain from VIN
alter @vin[acmag] = 1
ac lin 3 10k 1meg
meas ac g0_db find vdb(vout) at=10k
set gain_ac = $curplot

* full-scale code, ripple on the three block supplies together
alter @vin[acmag] = 0
alter @vdd_opamp[acmag] = 1
alter @vdd_bias[acmag] = 1
alter @vdd_drv[acmag] = 1
ac lin 10 100k 1meg
meas ac fs_100k_db find vdb(vout) at=100k
meas ac fs_1meg_db find vdb(vout) at=1meg
set full_ac = $curplot

* code 0
* Plots are named from $curplot because reset shifts ngspice's plot numbers.
* reset drops the altered source magnitudes, so they are set again.
alterparam code=0
reset
alter @vdd_opamp[acmag] = 1
alter @vdd_bias[acmag] = 1
alter @vdd_drv[acmag] = 1
ac lin 10 100k 1meg
meas ac zero_100k_db find vdb(vout) at=100k
meas ac zero_1meg_db find vdb(vout) at=1meg

* print a failing figure for a dead macro
let bias_ua = -1e6*{$bias_op}.i(vdd_bias)
let gain_err_db = {$gain_ac}.g0_db - 20*log10(255/256*20/20.2)
print bias_ua
print gain_err_db
let alive = (bias_ua ge bias_min_ua) & (bias_ua le bias_max_ua) & (abs(gain_err_db) le 0.1)
if alive
  let psrr_code0_100k_db = zero_100k_db
  let psrr_code0_1meg_db = zero_1meg_db
  let psrr_code255_100k_db = {$full_ac}.fs_100k_db
  let psrr_code255_1meg_db = {$full_ac}.fs_1meg_db
else
  echo "note: macro not alive (bias window or full-scale gain)"
  let psrr_code0_100k_db = 0
  let psrr_code0_1meg_db = 0
  let psrr_code255_100k_db = 0
  let psrr_code255_1meg_db = 0
end
print psrr_code0_100k_db
print psrr_code0_1meg_db
print psrr_code255_100k_db
print psrr_code255_1meg_db
.endc
.end
