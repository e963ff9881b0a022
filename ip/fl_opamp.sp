* fl_opamp two-stage Miller op-amp

.subckt fl_opamp INP INN OUT IB PD CLAMP VDD VSS

* Invert PD
Xinv_p active PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, leaks 2.5 nA in power-down at ff_hot
Xinv_n active PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum

* Run only with PD and CLAMP both low
Xnor_p1 nor_mid PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnor_p2 run CLAMP nor_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnor_n1 run PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_n2 run CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhold_p hold run VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhold_n hold run VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Every leg that is off in power-down has a short-L switch in series with its gate at the rail.
* The PMOS switches use L = 0.2 um because at ff_hot it leaks less than 0.13 um.
* Each switch is 0.4 um wide per uA of its leg, so every source-side switch drops about 8 mV.
* Fingers stay at 5 um or narrower because the device models are fitted up to 10 um.

* Receive the bias current
Xbias_switch bias_source PD VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit, IB of 9.3 uA at ss_cold and 11.4 uA at ff_hot
Xbias_diode IB IB bias_source VDD sg13_lv_pmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 0.6 to 0.7 uA/um keeps VSD(sat) of the copies at 0.12 V (ss_cold) to 0.18 V (ff_hot), L = 1 um for ratio accuracy
Xbias_pullup IB active VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, only holds the PMOS gates at VDD in power-down

* Feed the tail
Xtail_switch tail_source PD VDD VDD sg13_lv_pmos w=20u l=0.2u ng=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ five units
Xtail tail IB tail_source VDD sg13_lv_pmos w=80u l=1u ng=20 as=27.2p ad=27.2p ps=160.7u pd=160.7u $ five units, 45 uA at ss_cold and 58 uA at ff_hot, leaves 0.22 V VSD at ss_cold

* Amplify the difference
Xinput_n inn_drain INN tail tail sg13_lv_pmos w=40u l=0.5u ng=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ gm/ID of 20 at ss_cold and 14 at ff_hot, 0.11 pF on INN
Xinput_p inp_drain INP tail tail sg13_lv_pmos w=40u l=0.5u ng=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ matches Xinput_n

* Cascode the input drains
* The gates sit at VSS and the n-well on VDD raises VTH. The window between the tail and the
* mirror is too narrow at the corners: at ff_hot the input pair keeps only 6 to 13 mV of VDS above
* VDSsat, and at ss_cold Xcascode_pp keeps 2 mV at OUT = 0.15 V (openloop bench, schematic).
Xcascode_pn mirror VSS inn_drain VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xcascode_pp stage1 VSS inp_drain VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ matches Xcascode_pn

* Mirror the load
* At ff_hot Xcascode_nn falls 97 mV short of its VDSsat and the mirror 25 mV short, so the two
* mirror drains differ. That costs gain at OUT = 0.15 V and sets a systematic input offset of
* -2.3 mV at ff_hot and -0.46 mV at tt (openloop bench, schematic).
Xcascode_nn mirror cascode_bias mirror_low VSS sg13_lv_nmos w=80u l=1u ng=16 as=27.2p ad=27.2p ps=160.7u pd=160.7u $ same density as the mirror
Xcascode_np stage1 cascode_bias stage1_low VSS sg13_lv_nmos w=80u l=1u ng=16 as=27.2p ad=27.2p ps=160.7u pd=160.7u $ matches Xcascode_nn
Xmirror_n mirror_low mirror VSS VSS sg13_lv_nmos w=80u l=1u ng=16 as=27.2p ad=27.2p ps=160.7u pd=160.7u $ within 8 mV of VTH, gm/ID of 30 at ss_cold and 20 at ff_hot
Xmirror_p stage1_low mirror VSS VSS sg13_lv_nmos w=80u l=1u ng=16 as=27.2p ad=27.2p ps=160.7u pd=160.7u $ matches Xmirror_n

* Bias the NMOS cascodes
* The diode at L = 0.2 um has a VTH 0.12 V above that of the 1 um cascodes, which sets the mirror
* drains 51 mV above the mirror's VDSsat at ss_cold and 25 mV under it at ff_hot.
Xcascode_switch cascode_source PD VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half a unit
Xcascode_source cascode_bias IB cascode_source VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ half a unit, 4.7 uA at ss_cold and 5.9 uA at ff_hot
Xcascode_diode cascode_bias cascode_bias VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ W sets the cascode sources

* Drive the output
* Both output switches sit on the drain side and open while CLAMP is high. A switch on the source
* side leaves a floating source node whose charge the device dumps into VOUT when the bias starts.
Xout_p out_top IB VDD VDD sg13_lv_pmos w=256u l=1u ng=64 as=87.04p ad=87.04p ps=512.7u pd=512.7u $ sixteen units, 172 uA at ss_cold and 208 uA at ff_hot, 18 times IB because its switch is on the drain side
Xout_p_switch OUT hold out_top VDD sg13_lv_pmos w=64u l=0.2u ng=16 as=21.76p ad=21.76p ps=128.7u pd=128.7u $ sixteen units
Xout_n_switch OUT run out_low VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ drops 4 to 6 mV at OUT = 0.15 V
Xout_n out_low stage1 VSS VSS sg13_lv_nmos w=100u l=0.2u ng=20 as=34p ad=34p ps=200.7u pd=200.7u $ 100 um keeps 200 to 240 uA less than 45 mV above VTH at OUT = 0.15 V, short L lifts stage1 above the cascodes

* Compensate
Xzero stage1 comp VSS rppd w=2u l=12u $ 1.7 kohm at ss_cold and 1.4 kohm at ff_hot put the Miller zero in the left half-plane
Xmiller comp miller_top cap_cmim w=27u l=27u $ 1.2 pF at ss_cold and 1.0 pF at ff_hot, UGB 55 MHz at ss_hot

* Hold stage1 and Cc while CLAMP is high
* Stage1 is tied to the mirror's diode node, and Cc's output plate is parked on INP (VCM), where the
* clamp holds VOUT. Stage1 still rises from VSS when the bias starts, and Cc then draws that charge
* from INP instead of VOUT. The tie is a pair because an NMOS alone cannot pass stage1's level.
Xhold_stage1_n stage1 hold mirror VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhold_stage1_p stage1 run mirror VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmiller_park miller_top hold INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmiller_switch_n OUT run miller_top VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmiller_switch_p OUT hold miller_top VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Hold the NMOS gates in power-down
Xpd_stage1 stage1 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, only holds the gate
Xpd_mirror mirror PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, only holds the gate
Xpd_cascode cascode_bias PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, only holds the gate

.ends fl_opamp
