fulcrum-ladder ipd: supply current in power-down

.include $ROOT/ip/fl_analog.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code_static.inc
.param code=0
Vin vin_src 0 0.15

* active for 5 us, then power-down; the sequencer clears the code and sets the clamp in power-down
Vpd_step pd_step 0 pwl(0 0 5u 0 5.0005u {vdd})
Rpd pd_step pd 1k
Rclamp pd_step clamp 1k

.control
set num_threads=1
save v(pd_step) i(vdd_opamp) i(vdd_bias) i(vdd_drv)

* gate current of fl_rail's capacitor devices, read from each device
* The capacitor is the PMOS gates Xc1 to Xc4, whose gate current leaves through source, drain and
* well. The names follow the schematic, so this needs the schematic of fl_rail, not an extraction.
save @n.xdut.xrail.xc1.nsg13_lv_pmos[igs] @n.xdut.xrail.xc1.nsg13_lv_pmos[igd] @n.xdut.xrail.xc1.nsg13_lv_pmos[igb]
save @n.xdut.xrail.xc2.nsg13_lv_pmos[igs] @n.xdut.xrail.xc2.nsg13_lv_pmos[igd] @n.xdut.xrail.xc2.nsg13_lv_pmos[igb]
save @n.xdut.xrail.xc3.nsg13_lv_pmos[igs] @n.xdut.xrail.xc3.nsg13_lv_pmos[igd] @n.xdut.xrail.xc3.nsg13_lv_pmos[igb]
save @n.xdut.xrail.xc4.nsg13_lv_pmos[igs] @n.xdut.xrail.xc4.nsg13_lv_pmos[igd] @n.xdut.xrail.xc4.nsg13_lv_pmos[igb]
tran 10n 30u 0 20n

* alive: bias window while active
meas tran bias_avg avg i(vdd_bias) from=4u to=5u
let bias_ua = -1e6*bias_avg
print bias_ua

* power-down current, settled
meas tran opamp_avg avg i(vdd_opamp) from=25u to=30u
meas tran bias_pd_avg avg i(vdd_bias) from=25u to=30u
meas tran drv_avg avg i(vdd_drv) from=25u to=30u
let ipd_opamp_ua = -1e6*opamp_avg
let ipd_bias_ua = -1e6*bias_pd_avg
let ipd_drv_ua = -1e6*drv_avg
print ipd_opamp_ua ipd_bias_ua ipd_drv_ua

* rail capacitor's share of the drivers' supply
let rail_gate = @n.xdut.xrail.xc1.nsg13_lv_pmos[igs] + @n.xdut.xrail.xc1.nsg13_lv_pmos[igd] + @n.xdut.xrail.xc1.nsg13_lv_pmos[igb]
let rail_gate = rail_gate + @n.xdut.xrail.xc2.nsg13_lv_pmos[igs] + @n.xdut.xrail.xc2.nsg13_lv_pmos[igd] + @n.xdut.xrail.xc2.nsg13_lv_pmos[igb]
let rail_gate = rail_gate + @n.xdut.xrail.xc3.nsg13_lv_pmos[igs] + @n.xdut.xrail.xc3.nsg13_lv_pmos[igd] + @n.xdut.xrail.xc3.nsg13_lv_pmos[igb]
let rail_gate = rail_gate + @n.xdut.xrail.xc4.nsg13_lv_pmos[igs] + @n.xdut.xrail.xc4.nsg13_lv_pmos[igd] + @n.xdut.xrail.xc4.nsg13_lv_pmos[igb]
meas tran rail_avg avg rail_gate from=25u to=30u
let ipd_rail_ua = -1e6*rail_avg
print ipd_rail_ua

let alive = (bias_ua ge bias_min_ua) & (bias_ua le bias_max_ua)
if alive
  let ipd_ua = ipd_opamp_ua + ipd_bias_ua + ipd_drv_ua
else
  echo "note: macro not alive (bias window while active)"
  let ipd_ua = 1e6
end
print ipd_ua
.endc
.end
