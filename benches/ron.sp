fulcrum-ladder ron: leg switch on-resistance and the leg's shift from 2R

* Steer leg 0 to IOUT and leg 1 to VCM
* Legs 2 to 7 carry no current, and the terminator's pair is wired as in the macro. The gates come
* from the drivers on fl_rail's output, so that the rail's drop is in the on-resistance.
Xswitches l0 l1 l2 l3 l4 l5 l6 l7 lt s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
+ iout vcm vdrv 0 fl_switches
Xdrivers d0 d1 d2 d3 d4 d5 d6 d7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdrv 0 fl_drivers
Xrail vdd vdrv 0 fl_rail
Vdd vdd 0 {vdd}
.include $ROOT/benches/code_static.inc
.param code=77

* Hold IOUT and VCM at 0.35 V
Viout iout 0 0.35
Vvcm vcm 0 0.35

* Feed each leg the current of a full-scale input, 0.2 V across 40 kohm
.param itest=5u
.csparam itest={itest}
Ileg0 0 l0 {itest}
Ileg1 0 l1 {itest}

* Bias one rppd unit of each length, low end at 0.35 V
Xfull full_top full_low 0 rppd w=2u l=154.5u
Xshort short_top short_low 0 rppd w=2u l=154.215u
Vfull full_low 0 0.35
Vshort short_low 0 0.35
Ifull 0 full_top {itest}
Ishort 0 short_top {itest}

.control
set num_threads=1
op

* Take the rail's drop under the drivers' leakage
let vdrv_drop_mv = 1e3*(v(vdd) - v(vdrv))
print vdrv_drop_mv

* Take the resistances from the test current
let ron_iout_ohm = (v(l0) - 0.35)/itest
let ron_vcm_ohm = (v(l1) - 0.35)/itest
let full_unit_ohm = (v(full_top) - 0.35)/itest
let short_unit_ohm = (v(short_top) - 0.35)/itest
print ron_iout_ohm ron_vcm_ohm full_unit_ohm short_unit_ohm

* Check that each leg's current leaves on its own side and the units are near 20 kohm
* An off device that leaks, or a leg left floating, moves current to the other source.
let iout_share = i(viout)/itest
let vcm_share = i(vvcm)/itest
print iout_share vcm_share
let alive = (abs(iout_share - 1) le 0.01) & (abs(vcm_share - 1) le 0.01)
let alive = alive & (full_unit_ohm ge 15e3) & (full_unit_ohm le 25e3)
let alive = alive & (ron_iout_ohm gt 0) & (ron_vcm_ohm gt 0)

* Compare a leg and its switch with two full units
if alive
  let ron_ohm = ron_iout_ohm
  let leg_shift_ohm = 2*short_unit_ohm + ron_iout_ohm - 2*full_unit_ohm
else
  echo "note: switches not alive (leg currents or unit resistance)"
  let ron_ohm = 1e9
  let leg_shift_ohm = 1e9
end
print ron_ohm leg_shift_ohm
.endc
.end
