* fl_opamp two-stage Miller op-amp

.subckt fl_opamp INP INN OUT IB PD CLAMP VDD VSS

* Invert PD
Xinv_p active PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, leaks about 1 nA in power-down
Xinv_n active PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum

* Every leg that is off in power-down has a short-L switch in series with its gate at the rail.
* The PMOS switches use L = 0.2 um because at ff_hot it leaks less than 0.13 um.
* Each switch is 0.4 um wide per uA of its leg, so every mirror leg drops the same 7 mV.
* Fingers stay at 5 um or narrower because the device models are fitted up to 10 um.

* Receive the bias current
Xbias_switch bias_source PD VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit, 10 uA
Xbias_diode IB IB bias_source VDD sg13_lv_pmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 0.6 uA/um keeps VSD(sat) of the copies near 0.15 V, L = 1 um for ratio accuracy
Xbias_pullup IB active VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, only holds the PMOS gates at VDD in power-down

* Feed the tail
Xtail_switch tail_source PD VDD VDD sg13_lv_pmos w=20u l=0.2u ng=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ five units
Xtail tail IB tail_source VDD sg13_lv_pmos w=80u l=1u ng=20 as=27.2p ad=27.2p ps=160.7u pd=160.7u $ five units, 50 uA, leaves 0.2 V VSD at ss_cold

* Amplify the difference
Xinput_n inn_drain INN tail tail sg13_lv_pmos w=40u l=0.5u ng=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ gm/ID near 15 while keeping about 0.1 pF on INN
Xinput_p inp_drain INP tail tail sg13_lv_pmos w=40u l=0.5u ng=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ matches Xinput_n

* Cascode the input drains
* The gates sit at VSS. The n-well on VDD raises VTH, so the input drains stay
* 0.17 V below the tail at ff_hot and the cascodes stay saturated at ss_cold.
Xcascode_pn mirror VSS inn_drain VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ VSG 0.53 V at ff_hot to 0.62 V at ss_cold
Xcascode_pp stage1 VSS inp_drain VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ matches Xcascode_pn

* Mirror the load
Xcascode_nn mirror cascode_bias mirror_low VSS sg13_lv_nmos w=80u l=1u ng=16 as=27.2p ad=27.2p ps=160.7u pd=160.7u $ same density as the mirror
Xcascode_np stage1 cascode_bias stage1_low VSS sg13_lv_nmos w=80u l=1u ng=16 as=27.2p ad=27.2p ps=160.7u pd=160.7u $ matches Xcascode_nn
Xmirror_n mirror_low mirror VSS VSS sg13_lv_nmos w=80u l=1u ng=16 as=27.2p ad=27.2p ps=160.7u pd=160.7u $ weak inversion, saturated at 0.13 V VDS at ff_hot
Xmirror_p stage1_low mirror VSS VSS sg13_lv_nmos w=80u l=1u ng=16 as=27.2p ad=27.2p ps=160.7u pd=160.7u $ matches Xmirror_n

* Bias the NMOS cascodes
* The diode at L = 0.2 um has a VTH about 0.13 V above that of the 1 um cascodes,
* which holds the mirror drains at 0.13 to 0.16 V over the corners.
Xcascode_switch cascode_source PD VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half a unit
Xcascode_source cascode_bias IB cascode_source VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ half a unit, 5 uA
Xcascode_diode cascode_bias cascode_bias VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ W sets the cascode sources 0.14 V above VSS at tt

* Drive the output
Xout_switch out_source PD VDD VDD sg13_lv_pmos w=64u l=0.2u ng=16 as=21.76p ad=21.76p ps=128.7u pd=128.7u $ sixteen units
Xout_p OUT IB out_source VDD sg13_lv_pmos w=256u l=1u ng=64 as=87.04p ad=87.04p ps=512.7u pd=512.7u $ sixteen units, 160 uA class A at 10 uA, 112 uA at 7 uA
Xout_n OUT stage1 out_low VSS sg13_lv_nmos w=100u l=0.2u ng=20 as=34p ad=34p ps=200.7u pd=200.7u $ 100 um keeps 190 uA in weak inversion at OUT = 0.15 V, short L lifts stage1 above the cascodes
Xout_n_switch out_low active VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ drops under 5 mV at 190 uA

* Compensate
Xzero stage1 comp VSS rppd w=2u l=12u $ 1.6 kohm puts the Miller zero in the left half-plane
Xmiller comp OUT cap_cmim w=27u l=27u $ 1.1 pF, UGB 40 MHz at ss_hot with 10 uA bias

* Hold the NMOS gates in power-down
Xpd_stage1 stage1 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, only holds the gate
Xpd_mirror mirror PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, only holds the gate
Xpd_cascode cascode_bias PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, only holds the gate

.ends fl_opamp
