* fl_drivers: complementary switch drivers

.subckt fl_drivers D0 D1 D2 D3 D4 D5 D6 D7 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7
+ S0 S1 S2 S3 S4 S5 S6 S7 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 VDRV VSS
X0 D0 DN0 S0 SB0 VDRV VSS fl_driver_bit
X1 D1 DN1 S1 SB1 VDRV VSS fl_driver_bit
X2 D2 DN2 S2 SB2 VDRV VSS fl_driver_bit
X3 D3 DN3 S3 SB3 VDRV VSS fl_driver_bit
X4 D4 DN4 S4 SB4 VDRV VSS fl_driver_bit
X5 D5 DN5 S5 SB5 VDRV VSS fl_driver_bit
X6 D6 DN6 S6 SB6 VDRV VSS fl_driver_bit
X7 D7 DN7 S7 SB7 VDRV VSS fl_driver_bit
.ends fl_drivers

* one bit, one inverter from each phase
* S comes from DN and SB from D, one stage each. Each edge races an NMOS against a PMOS: a rising bit
* pits Xps (S up) against Xnsb (SB down), a falling bit Xns (S down) against Xpsb (SB up). SB carries
* the VCM-side switch and the charge dummy, about 1.5 times the gate of S.
* The widths centre the skew between the corners: the NMOS side is relatively faster at ss_cold and
* slower at ff_hot, so S and SB cross 14 ps apart at ss_cold and 18 ps apart at ff_hot (skew bench,
* schematic). Narrower devices widen that spread in proportion to their delay; at two thirds of these
* widths the worst corner reached 50 ps. Edges are 0.37 to 0.54 ns from 10% to 90%.
* Minimum L everywhere. In power-down (D low) Xps and Xnsb are off, and their leakage is the drivers'
* share of the power-down current, 45 nA for all eight bits at ff_hot.
.subckt fl_driver_bit D DN S SB VDRV VSS
Xns S DN VSS VSS sg13_lv_nmos w=1.05u l=0.13u ng=1 as=0.357p ad=0.357p ps=2.78u pd=2.78u
Xps S DN VDRV VDRV sg13_lv_pmos w=0.95u l=0.13u ng=1 as=0.323p ad=0.323p ps=2.58u pd=2.58u
Xnsb SB D VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpsb SB D VDRV VDRV sg13_lv_pmos w=1.65u l=0.13u ng=1 as=0.561p ad=0.561p ps=3.98u pd=3.98u
.ends fl_driver_bit
