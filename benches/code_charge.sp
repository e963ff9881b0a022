fulcrum-ladder code_charge: charge drawn from VDRV by the full-scale code changes, and the rail's resistance

.include $ROOT/ip/fl_analog.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/dn_skew.inc
Rpd pd 0 1k
Rclamp clamp 0 1k

* input at VCM - 0.2 V, swept to VCM + 0.2 V for the alive check
Vin vin_src 0 0.15

* every bit together: 255 to 0 at t_fall, 0 to 255 at t_rise, DN late by dn_skew
.param edge=0.2n t_fall=5n t_rise=105n
Vd ds 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall + edge} 0 {t_rise} 0 {t_rise + edge} {vdd})
Vdn dns 0 pwl(0 0 {t_fall + dn_skew} 0 {t_fall + dn_skew + edge} {vdd}
+ {t_rise + dn_skew} {vdd} {t_rise + dn_skew + edge} 0)
Rd0 ds d0 1k
Rd1 ds d1 1k
Rd2 ds d2 1k
Rd3 ds d3 1k
Rd4 ds d4 1k
Rd5 ds d5 1k
Rd6 ds d6 1k
Rd7 ds d7 1k
Rdn0 dns dn0 1k
Rdn1 dns dn1 1k
Rdn2 dns dn2 1k
Rdn3 dns dn3 1k
Rdn4 dns dn4 1k
Rdn5 dns dn5 1k
Rdn6 dns dn6 1k
Rdn7 dns dn7 1k

* VDRV held at its settled value
* The hold stays open (1e15 ohm) for the operating points and closes for the transient, so that the
* hold source carries every coulomb of the code changes and the rail's capacitor none.
Vhold hold 0 0
Rhold hold xdut.vdrv 1e15

* a second rail, its output held 0.2 V below the supply, for the rail's resistance
Xrail_probe vdd_drv rail_out 0 fl_rail
Vrail_out rail_out 0 {vdd - 0.2}

.control
set num_threads=1
save v(vout) v(xdut.vdrv) i(vdd_bias) i(vhold) i(vrail_out)

* alive: bias window and full-scale gain at both input levels, code 255
dc vin 0.15 0.55 0.4
let bias_ua = -1e6*i(vdd_bias)[0]
let gain_err_db = 20*log10(abs(v(vout)[1] - v(vout)[0])/0.4) - 20*log10(255/256*20/20.2)
print bias_ua
print gain_err_db
let alive = (bias_ua ge bias_min_ua) & (bias_ua le bias_max_ua) & (abs(gain_err_db) le 0.1)

* rail resistance from the probe rail's current
* Its capacitor's tunnelling current, a few nA, is left in.
let rail_kohm = 0.2/i(vrail_out)[0]/1e3
print rail_kohm

* both changes on the rail alone, VIN at VCM - 0.2 V
let vdrv_settled = v(xdut.vdrv)[0]
print vdrv_settled
set held = $&vdrv_settled
if alive
  tran 10p 205n 0 0.2n
  meas tran vdrv_before_fall avg v(xdut.vdrv) from=1n to=4.5n
  meas tran vdrv_after_fall min v(xdut.vdrv) from=4.5n to=99.5n
  meas tran vdrv_before_rise avg v(xdut.vdrv) from=100n to=104.5n
  meas tran vdrv_after_rise min v(xdut.vdrv) from=104.5n to=199.5n
  let step_fall_mv = 1e3*(vdrv_before_fall - vdrv_after_fall)
  let step_rise_mv = 1e3*(vdrv_before_rise - vdrv_after_rise)
  print step_fall_mv step_rise_mv

  * the same changes with VDRV held
  alter vhold dc = $held
  alter rhold = 1e-3
  tran 10p 205n 0 0.2n

  * charge of each change over 95 ns from its edge, less the static current before it
  * The current keeps a tail of about 1% of the charge for some 50 ns while the loop settles.
  let drawn = -i(vhold)
  meas tran rest_high avg drawn from=1n to=4.5n
  meas tran rest_low avg drawn from=100n to=104.5n
  meas tran integral_fall integ drawn from=4.5n to=99.5n
  meas tran integral_rise integ drawn from=104.5n to=199.5n
  let q_fall_pc = 1e12*(integral_fall - 95e-9*rest_high)
  let q_rise_pc = 1e12*(integral_rise - 95e-9*rest_low)
  print q_fall_pc q_rise_pc
else
  echo "note: macro not alive (bias window or full-scale gain)"
  let q_fall_pc = 999
  let q_rise_pc = 999
  let step_fall_mv = 999
  let step_rise_mv = 999
  print q_fall_pc q_rise_pc step_fall_mv step_rise_mv
end
.endc
.end
