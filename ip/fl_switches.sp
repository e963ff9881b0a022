* fl_switches: leg steering pairs

.subckt fl_switches L0 L1 L2 L3 L4 L5 L6 L7 LT S0 S1 S2 S3 S4 S5 S6 S7 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 IOUT VCM VDRV VSS

* bit legs, IOUT side on S and VCM side on SB
* All 18 devices are equal: 24u/0.3u gives 74 ohm at tt and moves the 40 kohm leg by 54 ohm at ss_hot
* after the rppd corner, against 100 ohm allowed. L = 0.3u keeps VTH low at ss_cold without the gate
* area of a longer device.
Xi0 L0 S0 IOUT VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=6.12p ad=4.08p ps=14.0u pd=13.4u
Xc0 L0 SB0 VCM VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=6.12p ad=4.08p ps=14.0u pd=13.4u
Xi1 L1 S1 IOUT VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=6.12p ad=4.08p ps=14.0u pd=13.4u
Xc1 L1 SB1 VCM VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=6.12p ad=4.08p ps=14.0u pd=13.4u
Xi2 L2 S2 IOUT VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=6.12p ad=4.08p ps=14.0u pd=13.4u
Xc2 L2 SB2 VCM VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=6.12p ad=4.08p ps=14.0u pd=13.4u
Xi3 L3 S3 IOUT VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=6.12p ad=4.08p ps=14.0u pd=13.4u
Xc3 L3 SB3 VCM VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=6.12p ad=4.08p ps=14.0u pd=13.4u
Xi4 L4 S4 IOUT VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=6.12p ad=4.08p ps=14.0u pd=13.4u
Xc4 L4 SB4 VCM VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=6.12p ad=4.08p ps=14.0u pd=13.4u
Xi5 L5 S5 IOUT VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=6.12p ad=4.08p ps=14.0u pd=13.4u
Xc5 L5 SB5 VCM VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=6.12p ad=4.08p ps=14.0u pd=13.4u
Xi6 L6 S6 IOUT VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=6.12p ad=4.08p ps=14.0u pd=13.4u
Xc6 L6 SB6 VCM VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=6.12p ad=4.08p ps=14.0u pd=13.4u
Xi7 L7 S7 IOUT VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=6.12p ad=4.08p ps=14.0u pd=13.4u
Xc7 L7 SB7 VCM VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=6.12p ad=4.08p ps=14.0u pd=13.4u

* charge dummies on IOUT
* Each is half a switch with drain and source on IOUT and its gate on SB. When S rises SB falls, and
* the dummy returns to IOUT the channel and overlap charge that the switch draws from it.
* Half width balances the switch's IOUT share of the charge: 10u, 11u and 13u left larger glitches
* (glitch bench at tt and ff_hot, schematic switches and drivers).
Xd0 IOUT SB0 IOUT VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.04p ps=9.33u pd=6.7u
Xd1 IOUT SB1 IOUT VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.04p ps=9.33u pd=6.7u
Xd2 IOUT SB2 IOUT VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.04p ps=9.33u pd=6.7u
Xd3 IOUT SB3 IOUT VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.04p ps=9.33u pd=6.7u
Xd4 IOUT SB4 IOUT VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.04p ps=9.33u pd=6.7u
Xd5 IOUT SB5 IOUT VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.04p ps=9.33u pd=6.7u
Xd6 IOUT SB6 IOUT VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.04p ps=9.33u pd=6.7u
Xd7 IOUT SB7 IOUT VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.04p ps=9.33u pd=6.7u

* terminator pair
* The terminating leg must see the same on-resistance as a bit leg, so it keeps a full pair with its
* VCM device always on and its IOUT device always off; the off device also loads IOUT like the others.
XiT LT VSS IOUT VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=6.12p ad=4.08p ps=14.0u pd=13.4u
XcT LT VDRV VCM VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=6.12p ad=4.08p ps=14.0u pd=13.4u

.ends fl_switches
