* fl_opamp two-stage Miller op-amp

.subckt fl_opamp INP INN OUT IB PD CLAMP VDD VSS

* Invert PD
Xinv_p active PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_n active PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Run only with PD and CLAMP both low
Xnor_p1 nor_mid PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnor_p2 run CLAMP nor_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnor_n1 run PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_n2 run CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhold_p hold run VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhold_n hold run VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Every leg that is off in power-down has a short-L switch in series with its gate at the rail.
* The PMOS switches use L = 0.2 um because at ff_hot it leaks less than 0.13 um.
* Each switch is 0.4 um wide per uA of its leg, so every mirror leg drops about the same voltage.
* Fingers stay at 5 um or narrower because the device models are fitted up to 10 um.

* Receive the bias current
Xbias_switch bias_source PD VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xbias_diode IB IB bias_source VDD sg13_lv_pmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ one unit, 10 uA
Xbias_pullup IB active VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Feed the tail
Xtail_switch tail_source PD VDD VDD sg13_lv_pmos w=16u l=0.2u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xtail tail IB tail_source VDD sg13_lv_pmos w=64u l=1u ng=16 as=21.76p ad=21.76p ps=128.7u pd=128.7u $ four units, 40 uA

* Amplify the difference
* The pair is wide enough to stay in weak inversion, which keeps the tail node low for the tail's
* VSD at ss_cold. Its drains fold into the NMOS cascodes' sources.
Xinput_n fold_n INN tail tail sg13_lv_pmos w=80u l=0.5u ng=16 as=27.2p ad=27.2p ps=160.7u pd=160.7u
Xinput_p fold_p INP tail tail sg13_lv_pmos w=80u l=0.5u ng=16 as=27.2p ad=27.2p ps=160.7u pd=160.7u

* Source the folded branches
* Each branch carries 5 uA, because stage1 can charge no faster than its branch source supplies.
Xsource_switch_n source_top_n PD VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xsource_switch_p source_top_p PD VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xsource_n source_n IB source_top_n VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ half a unit, 5 uA
Xsource_p source_p IB source_top_p VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xcascode_pn mirror pcascode_bias source_n VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xcascode_pp stage1 pcascode_bias source_p VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Cascode the folded branches
Xcascode_nn mirror cascode_bias fold_n VSS sg13_lv_nmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xcascode_np stage1 cascode_bias fold_p VSS sg13_lv_nmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Mirror the left branch into the right
* The mirror has the output NMOS's length and nearly its current density, so its gate (the left
* branch's drain) follows stage1 over the corners and the systematic offset stays near 0.1 mV.
Xmirror_n fold_n mirror VSS VSS sg13_lv_nmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u $ 25 uA
Xmirror_p fold_p mirror VSS VSS sg13_lv_nmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u

* Damp the mirror's own loop
* The mirror gate, the folding node and Xcascode_nn form a local loop whose crossover lies far above
* the folding node's pole. Without this capacitor it rings at a few hundred MHz and takes most of
* the gain margin at code 0, so it carries the folding node's current past the cascode there.
Xmirror_lead fold_n mirror cap_cmim w=10u l=10u

* Bias the NMOS cascodes
* The diode at L = 0.2 um has a VTH well above that of the 2 um cascodes,
* which holds the folding nodes between 0.23 and 0.28 V over the corners.
Xcascode_switch cascode_source PD VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcascode_source cascode_bias IB cascode_source VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ half a unit, 5 uA
Xcascode_diode cascode_bias cascode_bias VSS VSS sg13_lv_nmos w=0.45u l=0.2u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* Bias the PMOS cascodes
* A copy of IB through an rppd resistor sets the branch sources' VSD. Because IB comes from a
* beta multiplier with an rppd resistor, the drop rises with temperature as VDSsat does.
Xpcascode_switch pcascode_top PD VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpcascode_diode pcascode_gate pcascode_gate pcascode_top VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xpcascode_drop pcascode_gate pcascode_bias VSS rppd w=1u l=140u
Xpcascode_sink pcascode_bias cascode_bias VSS VSS sg13_lv_nmos w=0.45u l=0.2u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 5 uA, a copy of the cascode diode

* Drive the output
* The output NMOS uses L = 0.13 um for its high VTH, which puts stage1 at least 0.44 V above VSS
* at ff_hot and leaves the NMOS cascodes room under it.
* Both output switches sit on the drain side. A source-side switch left a floating source node whose
* charge the device dumped into VOUT when the bias started during the wake count.
Xout_p out_top IB VDD VDD sg13_lv_pmos w=256u l=1u ng=64 as=87.04p ad=87.04p ps=512.7u pd=512.7u $ sixteen units, 160 uA at 10 uA
Xout_p_switch OUT hold out_top VDD sg13_lv_pmos w=64u l=0.2u ng=16 as=21.76p ad=21.76p ps=128.7u pd=128.7u
Xout_n_switch OUT run out_bottom VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u
Xout_n out_bottom stage1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* Compensate
Xzero stage1 comp VSS rppd w=2u l=26u
Xmiller comp miller_top cap_cmim w=28u l=28u

* Hold stage1 and Cc while CLAMP is high
* Stage1 is tied to the mirror gate, and Cc's output plate is parked on INP (VCM), where the clamp
* holds VOUT. Stage1 still rises from VSS when the bias starts, and Cc then draws that charge from
* INP instead of VOUT. At release the plate moves from VCM to VOUT at VCM, so the loop starts near
* its final state. An NMOS alone cannot pass stage1's 0.6 V at ss_cold, so the tie is a pair.
Xhold_stage1_n stage1 hold mirror VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhold_stage1_p stage1 run mirror VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmiller_park miller_top hold INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmiller_switch_n OUT run miller_top VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmiller_switch_p OUT hold miller_top VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Hold the folded branches while CLAMP is high
* The folding nodes sit at VSS and the NMOS cascodes are off, so the tail settles at its normal
* level and the input pair's current goes straight to VSS. Otherwise the tail current lifted the
* folding nodes and the tail to VDD after PD fell, and the input pair's gate charge moved IOUT and
* VOUT by 4 mV. A 20 uA feed into a diode of the mirror's density holds the mirror gate, and with
* it stage1, at the level where they settle after release.
Xprime_switch_pd prime_top PD VDD VDD sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xprime_switch_run prime_mid run prime_top VDD sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xprime_source mirror IB prime_mid VDD sg13_lv_pmos w=32u l=1u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u
Xprime_diode mirror mirror prime_low VSS sg13_lv_nmos w=3.3u l=0.13u ng=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u
Xprime_diode_switch prime_low hold VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

Xhold_fold_n fold_n hold VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xhold_fold_p fold_p hold VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xhold_cascode cascode_bias hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Hold the NMOS gates in power-down
Xpd_stage1 stage1 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpd_mirror mirror PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends fl_opamp
