* wake-up run: full-scale code, DC input at VCM - 0.2 V, a reference macro awake from the start

* The including deck sets wake, db, tpd (after seq_pins.inc), t_stop, t_fine (start of the 2 ns grid)
* and t_first (start of the record).
.csparam vdd={vdd}
.csparam t_stop={t_stop}
.csparam t_fine={t_fine}
.csparam t_first={t_first}

* full-scale code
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

* step guide
* A corner every 2 ns from t_fine holds the step there, so the wake-up is resolved as finely as the
* record and the time before it runs with loose steps.
Vguide guide 0 pulse(0 1 {t_fine} 2n 2n 0 4n {(t_stop - t_fine)/4n})
Rguide guide 0 1k

* reference macro, awake from the start on steady supplies, for the DC value at this code
Vref_opamp ref_vdd_opamp 0 {vdd}
Vref_bias ref_vdd_bias 0 {vdd}
Vref_drv ref_vdd_drv 0 {vdd}
Rref_cm vcm_src ref_vcm 10
Rref_in vin_src ref_vin 200
Cref_load ref_vout ref_vcm 2p
Rref_load ref_vout ref_vcm 10k
Rref_code codes ref_code 1k
Rref_code_n ref_code_n 0 1k
Rref_pd ref_pd 0 1k
Rref_clamp ref_clamp 0 1k
Xref ref_vin ref_vcm ref_vout ref_code ref_code ref_code ref_code ref_code ref_code ref_code ref_code
+ ref_code_n ref_code_n ref_code_n ref_code_n ref_code_n ref_code_n ref_code_n ref_code_n
+ ref_clamp ref_pd ref_vdd_opamp ref_vdd_bias ref_vdd_drv 0 fl_analog

.control
set num_threads=1
save v(vout) v(vcm) v(clamp) v(ref_vout) v(xdut.vdrv) i(vdd_bias)
tran 1n $&t_stop 0 50n

* alive: clamp released and bias in its window
let t_alive = t_stop - 0.1u
let t_window = t_stop - 1u
meas tran clamp_v find v(clamp) at=$&t_alive
meas tran bias_avg avg i(vdd_bias) from=$&t_window to=$&t_stop
meas tran final find v(ref_vout) at=$&t_alive
let bias_ua = -1e6*bias_avg
let alive = (clamp_v lt 0.1) & (bias_ua ge bias_min_ua) & (bias_ua le bias_max_ua)
print clamp_v bias_ua final

* driver supply when PD falls
meas tran vdrv_pd find v(xdut.vdrv) at=$&tpd
let vdrv_lag_mv = 1e3*(vdd - vdrv_pd)
print vdrv_lag_mv

* output held at VCM from PD falling to the release
* A release that never comes, or a measure that fails, leaves the failing value.
let hold_mv = 1e3
let t_release = 0
let vhalf = vdd/2
meas tran t_release when v(clamp)=$&vhalf fall=1 from=$&tpd
if t_release gt tpd
  let offset = abs(v(vout) - v(vcm))
  meas tran hold_max max offset from=$&tpd to=$&t_release
  let hold_mv = 1e3*hold_max
end
print hold_mv

if alive eq 0
  echo "note: macro not alive (clamp or bias window)"
  let t_wake_us = 1e3
  print t_wake_us
end

echo "final_v = $&final" > marks.txt
echo "t_pd = $&tpd" >> marks.txt

* uniform record from t_first, 1 ns apart
* Indices are kept as shell variables, because a vector stays in the plot that made it.
let first = floor(t_first/1e-9 + 0.5)
let last = floor(t_stop/1e-9 + 0.5)
set first = "$&first"
set last = "$&last"
linearize v(vout)
setplot new
let time = tran2.time[$first,$last]
let vout = tran2.v(vout)[$first,$last]
setscale time
set wr_singlescale
set wr_vecnames
wrdata wake.dat vout
.endc
