* fl_ladder: R-2R ladder with feedback resistor

.subckt fl_ladder VIN IOUT VOUT L0 L1 L2 L3 L4 L5 L6 L7 LT VSS

* unit resistors
* One unit is rppd w=2u l=154.5u, 20.00 kohm at tt (129.2 ohm/um of length, measured). Every unit is
* its own instance so that each gets its own mismatch draw. Leg units are 0.285u shorter (37 ohm each)
* so that the two of them plus one 74 ohm switch make exactly 2R at tt.

* series arms
Xa7 VIN n6 VSS rppd w=2u l=154.5u
Xa6 n6 n5 VSS rppd w=2u l=154.5u
Xa5 n5 n4 VSS rppd w=2u l=154.5u
Xa4 n4 n3 VSS rppd w=2u l=154.5u
Xa3 n3 n2 VSS rppd w=2u l=154.5u
Xa2 n2 n1 VSS rppd w=2u l=154.5u
Xa1 n1 n0 VSS rppd w=2u l=154.5u

* 2R legs, two units each
Xl7a VIN m7 VSS rppd w=2u l=154.215u
Xl7b m7 L7 VSS rppd w=2u l=154.215u
Xl6a n6 m6 VSS rppd w=2u l=154.215u
Xl6b m6 L6 VSS rppd w=2u l=154.215u
Xl5a n5 m5 VSS rppd w=2u l=154.215u
Xl5b m5 L5 VSS rppd w=2u l=154.215u
Xl4a n4 m4 VSS rppd w=2u l=154.215u
Xl4b m4 L4 VSS rppd w=2u l=154.215u
Xl3a n3 m3 VSS rppd w=2u l=154.215u
Xl3b m3 L3 VSS rppd w=2u l=154.215u
Xl2a n2 m2 VSS rppd w=2u l=154.215u
Xl2b m2 L2 VSS rppd w=2u l=154.215u
Xl1a n1 m1 VSS rppd w=2u l=154.215u
Xl1b m1 L1 VSS rppd w=2u l=154.215u
Xl0a n0 m0 VSS rppd w=2u l=154.215u
Xl0b m0 L0 VSS rppd w=2u l=154.215u

* terminator, shortened like a leg for its dummy switch
XlTa n0 mT VSS rppd w=2u l=154.215u
XlTb mT LT VSS rppd w=2u l=154.215u

* feedback
* Rfb is a full unit: no switch sits in its path.
Xfb IOUT VOUT VSS rppd w=2u l=154.5u
* Cf = 0.94 pF (25u square) closes the loop at code 0, where the feedback factor is 1 and the
* switch drains on IOUT put a second pole inside the loop. It also takes the switches' residual
* charge on a code change. With DN 35 ps late, the routed sequencer's largest D-to-DN difference,
* 0.65 pF left a 43.3 mV glitch peak at ff_hot (glitch bench). Keep it at or under 0.95 pF, because
* it sets the bandwidth at ss_hot (6.1 MHz here). Its top plate is on IOUT, so the bottom plate's
* substrate capacitance loads the driven VOUT instead.
Xcf IOUT VOUT cap_cmim w=25u l=25u

.ends fl_ladder
