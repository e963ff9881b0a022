fulcrum-ladder loop: op-amp loop gain at code 0 and full-scale code

* The analog core is built here from its leaves, as in fl_analog, so that a probe can break the loop
* between the IOUT net and the op-amp's inverting input. The op-amp's INP is taken from the ideal
* side of the 10 ohm VCM source: on the VCM net the load return closes a second loop through INP
* (gain A0 x 10 ohm / 10 kohm), which would hide the main loop's phase at the probe.
Xladder vin iout vout l0 l1 l2 l3 l4 l5 l6 l7 lt 0 fl_ladder
Xswitches l0 l1 l2 l3 l4 l5 l6 l7 lt s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
+ iout vcm vdrv 0 fl_switches
Xdrivers d0 d1 d2 d3 d4 d5 d6 d7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdrv 0 fl_drivers
Xrail vdd_drv vdrv 0 fl_rail
Xopamp vcm_src inn vout ib pd clamp vdd_opamp 0 fl_opamp
Xbias pd ib vdd_bias 0 fl_bias
Xclamp vout vcm clamp 0 fl_clamp
Cwiout iout 0 20f
Cwvout vout 0 30f
Cwvin vin 0 30f
Cwvcm vcm 0 40f
Cwib ib 0 10f

* probe: series voltage and shunt current injection at IOUT
Vprobe inn iout dc 0 ac 0
Iprobe 0 iout dc 0 ac 0

* supplies, common level, input at its DC level, load
Vdd_opamp vdd_opamp 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vdd_drv vdd_drv 0 {vdd}
Vcm_src vcm_src 0 0.35
Rcm vcm_src vcm 10
Vin vin_src 0 0.35
Rin vin_src vin 200
Cload vout vcm 2p
Rload vout vcm 10k
.include $ROOT/benches/code_static.inc
.param code=255
Rpd pd 0 1k
Rclamp clamp 0 1k
.include $ROOT/benches/alive.inc

.control
set num_threads=1
save v(inn) v(iout) i(vprobe) i(vdd_bias)
op

* full scale: voltage then current injection
alter @vprobe[acmag]=1
ac dec 40 100k 10g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 100k 10g

* code 0
alterparam code=0
reset
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 100k 10g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 100k 10g

* loop gain, double injection: T = (Tv Ti - 1) / (Tv + Ti + 2) with Ti = i_net / i_amp
setplot ac2
let tv = -ac1.v(iout)/ac1.v(inn)
let i_amp = -i(vprobe)
let i_net = 1 - i_amp
let t = (tv*i_net - i_amp)/(tv*i_amp + i_net + 2*i_amp)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac fu_fs when t_db=0 fall=1
meas ac ph_fs find t_deg at=$&fu_fs
meas ac lg_1mhz_db find t_db at=1meg
let beyond = t_deg le -180
let gm_fs = -vecmax(t_db*beyond - 1000*(1 - beyond))
let gm_fs = (gm_fs gt 999)*(-t_db[length(t_db)-1]) + (gm_fs le 999)*gm_fs
let pm_fs = 180 + ph_fs
print fu_fs pm_fs gm_fs lg_1mhz_db

setplot ac4
let tv = -ac3.v(iout)/ac3.v(inn)
let i_amp = -i(vprobe)
let i_net = 1 - i_amp
let t = (tv*i_net - i_amp)/(tv*i_amp + i_net + 2*i_amp)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac fu_z when t_db=0 fall=1
meas ac ph_z find t_deg at=$&fu_z
let beyond = t_deg le -180
let gm_z = -vecmax(t_db*beyond - 1000*(1 - beyond))
let gm_z = (gm_z gt 999)*(-t_db[length(t_db)-1]) + (gm_z le 999)*gm_z
let pm_z = 180 + ph_z
print fu_z pm_z gm_z

* worse of the two loops, alive only with the bias in its window
let pm_fs = ac2.pm_fs
let gm_fs = ac2.gm_fs
let lg_1mhz_db = ac2.lg_1mhz_db
let bias_ua = -1e6*op1.i(vdd_bias)
print bias_ua
let alive = (bias_ua ge bias_min_ua) & (bias_ua le bias_max_ua)
if alive
  let pm_deg = (pm_z lt pm_fs)*pm_z + (pm_z ge pm_fs)*pm_fs
  let gm_db = (gm_z lt gm_fs)*gm_z + (gm_z ge gm_fs)*gm_fs
else
  echo "note: macro not alive (bias window)"
  let pm_deg = 0
  let gm_db = 0
  let lg_1mhz_db = 0
end
print pm_deg gm_db lg_1mhz_db
.endc
.end
