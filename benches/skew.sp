fulcrum-ladder skew: advance of S against SB at every driver bit, drivers' leakage and the rail

* Drivers on the rail, loaded by the switches
* Each driver output reaches its gate through a 0 V source, so that the gate current can be told
* apart from the drivers' own leakage.
Xrail vdd vdrv 0 fl_rail
Vdrivers vdrv vdrv_drv dc 0
Xdrivers d0 d1 d2 d3 d4 d5 d6 d7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdrv_drv 0 fl_drivers
Xswitches legs legs legs legs legs legs legs legs legs
+ gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gsb0 gsb1 gsb2 gsb3 gsb4 gsb5 gsb6 gsb7 iout vcm vdrv 0 fl_switches
Vgs0 s0 gs0 dc 0
Vgs1 s1 gs1 dc 0
Vgs2 s2 gs2 dc 0
Vgs3 s3 gs3 dc 0
Vgs4 s4 gs4 dc 0
Vgs5 s5 gs5 dc 0
Vgs6 s6 gs6 dc 0
Vgs7 s7 gs7 dc 0
Vgsb0 sb0 gsb0 dc 0
Vgsb1 sb1 gsb1 dc 0
Vgsb2 sb2 gsb2 dc 0
Vgsb3 sb3 gsb3 dc 0
Vgsb4 sb4 gsb4 dc 0
Vgsb5 sb5 gsb5 dc 0
Vgsb6 sb6 gsb6 dc 0
Vgsb7 sb7 gsb7 dc 0
Vdd vdd 0 dc {vdd} ac 1

* Hold the legs, IOUT and VCM at 0.35 V
Vlegs legs 0 0.35
Viout iout 0 0.35
Vvcm vcm 0 0.35

* Step every bit from 0 to 1 at 2 ns and back at 12 ns
* D and DN come through 1 kohm with 0.2 ns edges, as from the sequencer. The run starts in the
* power-down state (all D low), and the fall is the rail's worst load, 255 to 0.
.param t_up=2n t_down=12n edge=0.2n
Vd ds 0 pwl(0 0 {t_up} 0 {t_up + edge} {vdd} {t_down} {vdd} {t_down + edge} 0)
Vdn dns 0 pwl(0 {vdd} {t_up} {vdd} {t_up + edge} 0 {t_down} 0 {t_down + edge} {vdd})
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

.control
set num_threads=1
save v(vdrv) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
+ v(sb0) v(sb1) v(sb2) v(sb3) v(sb4) v(sb5) v(sb6) v(sb7) i(vdrivers)
+ i(vgs0) i(vgs1) i(vgs2) i(vgs3) i(vgs4) i(vgs5) i(vgs6) i(vgs7)
+ i(vgsb0) i(vgsb1) i(vgsb2) i(vgsb3) i(vgsb4) i(vgsb5) i(vgsb6) i(vgsb7)
tran 2p 22n 0 5p

* Take the power-down current before the first edge
meas tran drivers_avg avg i(vdrivers) from=0.5n to=1.9n
let gates = i(vgs0)+i(vgs1)+i(vgs2)+i(vgs3)+i(vgs4)+i(vgs5)+i(vgs6)+i(vgs7)
let gates = gates+i(vgsb0)+i(vgsb1)+i(vgsb2)+i(vgsb3)+i(vgsb4)+i(vgsb5)+i(vgsb6)+i(vgsb7)
meas tran gates_avg avg gates from=0.5n to=1.9n
let leak_na = 1e9*drivers_avg
let gate_na = 1e9*gates_avg
print leak_na gate_na

* Take the crossing level from VDRV just before each edge
meas tran vdrv_before_up find v(vdrv) at=1.9n
meas tran vdrv_before_down find v(vdrv) at=11.9n
let half_up = vdrv_before_up/2
let half_down = vdrv_before_down/2

* Time every bit's S and SB at VDRV/2, both edges
* The advance is the time by which the gate that turns on crosses before the gate that turns off: S
* rising ahead of SB falling when D rises, SB rising ahead of S falling when D falls. Each bit has
* its own measure names, so a crossing that is missing voids the run instead of reusing the
* previous bit's value.
let lead_ps = 1e6
let lead_max_ps = -1e6
foreach k 0 1 2 3 4 5 6 7
  meas tran s_rise_$k when v(s$k)=$&half_up rise=1
  meas tran sb_fall_$k when v(sb$k)=$&half_up fall=1
  meas tran s_fall_$k when v(s$k)=$&half_down fall=1
  meas tran sb_rise_$k when v(sb$k)=$&half_down rise=1
  let lead_up = 1e12*(sb_fall_$k - s_rise_$k)
  let lead_down = 1e12*(s_fall_$k - sb_rise_$k)
  if lead_up < lead_ps
    let lead_ps = lead_up
  end
  if lead_down < lead_ps
    let lead_ps = lead_down
  end
  if lead_up > lead_max_ps
    let lead_max_ps = lead_up
  end
  if lead_down > lead_max_ps
    let lead_max_ps = lead_down
  end
end

* Take the 10% to 90% edges of bit 0
let low_up = 0.1*vdrv_before_up
let high_up = 0.9*vdrv_before_up
let low_down = 0.1*vdrv_before_down
let high_down = 0.9*vdrv_before_down
meas tran s_rise_start when v(s0)=$&low_up rise=1
meas tran s_rise_end when v(s0)=$&high_up rise=1
meas tran sb_fall_start when v(sb0)=$&high_up fall=1
meas tran sb_fall_end when v(sb0)=$&low_up fall=1
meas tran s_fall_start when v(s0)=$&high_down fall=1
meas tran s_fall_end when v(s0)=$&low_down fall=1
meas tran sb_rise_start when v(sb0)=$&low_down rise=1
meas tran sb_rise_end when v(sb0)=$&high_down rise=1
let edges = vector(4)
let edges[0] = 1e12*(s_rise_end - s_rise_start)
let edges[1] = 1e12*(sb_fall_end - sb_fall_start)
let edges[2] = 1e12*(s_fall_end - s_fall_start)
let edges[3] = 1e12*(sb_rise_end - sb_rise_start)
let edge_ps = vecmax(edges)
print lead_ps lead_max_ps
print edge_ps

* Take the rail's droop on the change from 255 to 0
meas tran vdrv_low min v(vdrv) from=12n to=22n
let vdrv_droop_mv = 1e3*(vdrv_before_down - vdrv_low)
print vdrv_droop_mv

* Take the rail's corner, 3 dB below its low-frequency gain, in the power-down state
ac dec 50 1k 1meg
meas ac rail_1k_db find vdb(vdrv) at=1k
let corner_db = rail_1k_db - 3.0103
meas ac rail_corner when vdb(vdrv)=$&corner_db
meas ac rail_1meg_db find vdb(vdrv) at=1meg
let rail_corner_khz = 1e-3*rail_corner
print rail_corner_khz rail_1meg_db
.endc
.end
