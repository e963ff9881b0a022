fulcrum-ladder openloop: op-amp open-loop gain over the output swing

* Bias the op-amp as in fl_analog
Xopamp inp inn out ib pd clamp vdd_opamp 0 fl_opamp
Xbias pd ib vdd_bias 0 fl_bias
Cwib ib 0 10f
Cwvout out 0 30f
Vdd_opamp vdd_opamp 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Rpd pd 0 1k
Rclamp clamp 0 1k
.include $ROOT/benches/alive.inc

* Load the output with 2 pF || 10 kohm to VCM and with Rfb to the virtual ground
* Rfb carries the feedback current of full-scale code, 10 uA at either swing end.
Vcm vcm 0 0.35
Vground ground 0 0.35
Cload out vcm 2p
Rload out vcm 10k
Xfb ground out 0 rppd w=2u l=154.5u

* Set OUT to vtarget with a DC servo on INN
* The error gain of 100 is bounded to 0.1 V, because an unbounded one let the operating
* point latch with INN hundreds of volts high, and a gain of 1000 left the Newton solve without
* an operating point at ss_cold once A0 passed 75 dB. The servo's loop gain is 100 x A0 x 1.6e-10 Hz / f,
* under 1e-3 from 1 Hz up, and the gain is taken from the measured input difference.
.param vtarget=0.35
Vtarget target 0 {vtarget}
Berror error 0 v = 0.1*tanh(1e3*(v(out) - v(target)))
Rservo error servo 1meg
Cservo servo 0 1k
Eservo inn_dc vcm servo 0 1
Vstim inn inn_dc dc 0 ac 1
Vinp inp vcm 0

.control
set num_threads=1
save out inp inn i(vdd_opamp) i(vdd_bias)

* Preset the figures in the constant plot, which every later plot sees
* A missing level or measure then leaves a failing figure.
let alive = 1
let out_dc = 0
let vid_uv = 0
let iopamp_ua = 0
let bias_ua = 0
let a0 = 0
let a0_lo_db = 0
let a0_hi_db = 0
let a0_mid_db = 0
let fp_hz = 0
let ugb_mhz = 0
let pm_deg = 0
let sat_margin_mv = -1e3
let margin_lo_mv = -1e3
let margin_hi_mv = -1e3
let level_margin_mv = -1e3
let margin = -1e3
let vos_uv = 1e6

* First-stage devices whose saturation margin is checked
set pmos_devices = ( tail input_n input_p cascode_pn cascode_pp )
set nmos_devices = ( cascode_nn cascode_np mirror_n mirror_p )

* Step OUT over the swing, levels in mV
foreach level 150 200 250 300 350 400 450 500 550
  alterparam vtarget={$level}e-3
  reset

  * Take the operating point of this level
  op
  let out_dc = v(out)
  let vid_uv = 1e6*(v(inp) - v(inn))
  let iopamp_ua = -1e6*i(vdd_opamp)
  let bias_ua = -1e6*i(vdd_bias)
  let alive = alive & (abs(out_dc - {$level}e-3) le 1e-3)
  let alive = alive & (bias_ua ge bias_min_ua) & (bias_ua le bias_max_ua)

  * Take VDS - VDSsat of every first-stage device from the kit's PSP instance
  * Both are positive in saturation for either type, and the instance sits inside the kit's subcircuit.
  let level_margin_mv = 1e3
  foreach device $pmos_devices
    let margin = 1e3*(@n.xopamp.x{$device}.nsg13_lv_pmos[vds] - @n.xopamp.x{$device}.nsg13_lv_pmos[vdss])
    echo "sat_mv_{$device}_at_{$level}mv = $&margin"
    let level_margin_mv = (margin lt level_margin_mv)*margin + (margin ge level_margin_mv)*level_margin_mv
  end
  foreach device $nmos_devices
    let margin = 1e3*(@n.xopamp.x{$device}.nsg13_lv_nmos[vds] - @n.xopamp.x{$device}.nsg13_lv_nmos[vdss])
    echo "sat_mv_{$device}_at_{$level}mv = $&margin"
    let level_margin_mv = (margin lt level_margin_mv)*margin + (margin ge level_margin_mv)*level_margin_mv
  end

  * Take the gain from the input difference
  ac dec 40 1 1g
  let gain = v(out)/(v(inp) - v(inn))
  let gain_db = db(gain)
  let gain_deg = 180/pi*cph(gain)
  let a0 = gain_db[0]
  let alive = alive & (a0 ge 20)
  echo "a0_db_at_{$level}mv = $&a0"
  echo "vid_uv_at_{$level}mv = $&vid_uv"
  echo "out_v_at_{$level}mv = $&out_dc"
  echo "iopamp_ua_at_{$level}mv = $&iopamp_ua"

  * Keep the swing ends
  if $level eq 150
    let a0_lo_db = a0
    let margin_lo_mv = level_margin_mv
  end
  if $level eq 550
    let a0_hi_db = a0
    let margin_hi_mv = level_margin_mv
  end

  * Find the dominant pole, unity gain and phase margin at the mid point
  if $level eq 350
    let a0_mid_db = a0
    let vos_uv = vid_uv
    let fp = 0
    let fu = 0
    let phase_u = -180
    let target_db = a0 - 3
    meas ac fp when gain_db=$&target_db fall=1
    meas ac fu when gain_db=0 fall=1
    meas ac phase_u find gain_deg at=$&fu
    let fp_hz = fp
    let ugb_mhz = fu/1e6
    let pm_deg = 180 + phase_u
    let alive = alive & (fp gt 0) & (fu gt fp)
  end
end

* Keep the smaller margin of the two swing ends
let sat_margin_mv = (margin_lo_mv lt margin_hi_mv)*margin_lo_mv + (margin_lo_mv ge margin_hi_mv)*margin_hi_mv

* Print failing figures for a dead op-amp
if alive
  echo "note: op-amp alive at every level"
else
  echo "note: op-amp not alive (bias window, servo or gain at some level)"
  let a0_lo_db = 0
  let a0_hi_db = 0
  let a0_mid_db = 0
  let fp_hz = 0
  let ugb_mhz = 0
  let pm_deg = 0
  let sat_margin_mv = -1e3
  let vos_uv = 1e6
end
print sat_margin_mv vos_uv
print a0_lo_db a0_hi_db a0_mid_db fp_hz ugb_mhz pm_deg
.endc
.end
