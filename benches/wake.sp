fulcrum-ladder wake: PD to VOUT within 1 LSB at the highest legal WAKE

.include $ROOT/ip/fl_analog.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/seq.inc
.include $ROOT/benches/seq_pins.inc

* highest legal WAKE
.param wake=15
.csparam vdd_half={vdd/2}

* full-scale code, DC input at VCM - 0.2 V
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

* reference macro, awake from the start, for the DC value at this code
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
save v(vout) v(vcm) v(clamp) v(ref_vout) i(vdd_bias)
tran 1n 5u 0 2n

* alive: clamp released and bias in its window
meas tran clamp_v find v(clamp) at=4.9u
meas tran bias_avg avg i(vdd_bias) from=4u to=5u
meas tran final find v(ref_vout) at=5u
let bias_ua = -1e6*bias_avg
let alive = (clamp_v lt 0.1) & (bias_ua ge bias_min_ua) & (bias_ua le bias_max_ua)
print clamp_v bias_ua final

* Find how far VOUT leaves VCM while the clamp holds it
* Both measures are preset, because a failed measure keeps its old value.
let t_release = -1
let hold = -1
meas tran t_release when v(clamp)=$&vdd_half fall=1 from=$&tpd
let hold_ok = t_release gt tpd
if hold_ok
  let vout_offset = abs(v(vout) - v(vcm))
  meas tran hold max vout_offset from=$&tpd to=$&t_release
  let hold_ok = hold ge 0
end
if hold_ok
  let hold_mv = 1e3*hold
else
  echo "note: no release or no hold measure"
  let hold_mv = 1e3
end
print t_release hold_mv
if alive eq 0
  echo "note: macro not alive (clamp or bias window)"
  let t_wake_us = 1e3
  print t_wake_us
end

echo "final_v = $&final" > marks.txt
echo "t_pd = $&tpd" >> marks.txt

* uniform record from 1 us, 1 ns apart
linearize v(vout)
setplot new
let time = tran2.time[1000,5000]
let vout = tran2.v(vout)[1000,5000]
setscale time
set wr_singlescale
set wr_vecnames
wrdata wake.dat vout
.endc
.end
