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
* the VCM-side switch and the charge dummy, about 1.5 times the gate of S, and its inverter is 1.5
* times wider. The PMOS are about twice the NMOS, so the gate that turns on leads the one that turns
* off by 219 to 360 ps at VDRV/2 over the bits, both edges and the four corners (skew bench,
* schematic). The switches and the dummy turn near VCM + VTH, well above VDRV/2, so the IOUT device
* takes the leg before the VCM device lets go. Inverters sized to cross at VDRV/2 let the leg float
* and threw a larger glitch.
* Xps is 0.7 um, not 0.6 um, so that S still leads on a rising bit when DN arrives 35 ps after D.
* At 0.6 um that case peaked at 35 mV at ff_hot, and at 0.8 um DN 35 ps early peaked at 38 mV
* (glitch bench, Cf of 0.86 pF).
* Minimum L everywhere. In power-down (D low) Xps and Xnsb are off, and their leakage is the drivers'
* share of the power-down current.
.subckt fl_driver_bit D DN S SB VDRV VSS
Xns S DN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xps S DN VDRV VDRV sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
Xnsb SB D VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpsb SB D VDRV VDRV sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
.ends fl_driver_bit
