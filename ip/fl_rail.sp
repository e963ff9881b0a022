* fl_rail: driver supply filter

.subckt fl_rail VDD VDRV VSS

* series resistor
* rppd rather than rhigh: rhigh spans 1020 to 1700 ohm/sq over the corners and falls 13% from 27 C to
* 85 C, which would stretch the RC by more than 2:1 between ss_cold and ff_hot. Four straight pieces,
* 114 kohm at tt and 104 to 127 kohm over the corners (code_charge bench). The corner is 16.8 to
* 18.2 kHz over the four corners, highest at ff_hot where the leakage of the drivers and switch gates
* adds to the conductance (skew bench, schematic).
* Keep R low and C high for the code rate: a gain ramp of one code every 100 ns drains the capacitor
* faster than R refills it. With half this C and twice this R, VDRV drooped 198 mV at ss_cold and the
* output missed its static value by 0.76 LSB (code_ramp bench, schematic).
Xr1 VDD r1 VSS rppd w=0.5u l=56u
Xr2 r1 r2 VSS rppd w=0.5u l=56u
Xr3 r2 r3 VSS rppd w=0.5u l=56u
Xr4 r3 VDRV VSS rppd w=0.5u l=56u

* reservoir
* PMOS gates in accumulation: gate on VDRV, source, drain and n-well on VSS. In inversion (gate on
* VSS) the same device tunnels about 200 times more at ff_hot, 0.33 uA per 800 um2, which dropped
* VDRV by 157 mV. In accumulation the four draw 14 nA at ff_hot (ipd bench). The capacitance falls
* with the supply, about 72 pF at ss_cold (1.08 V) against 91 pF at ff_hot, which partly offsets the
* rppd corners in the RC. A change from 255 to 0 draws 0.57 to 0.96 pC and droops VDRV by 7.9 to
* 10.5 mV, and these capacitances are that charge over that droop (code_charge bench, schematic).
Xc1 VSS VDRV VSS VSS sg13_lv_pmos w=88u l=20u ng=8 as=14.96p ad=14.96p ps=90.72u pd=90.72u
Xc2 VSS VDRV VSS VSS sg13_lv_pmos w=88u l=20u ng=8 as=14.96p ad=14.96p ps=90.72u pd=90.72u
Xc3 VSS VDRV VSS VSS sg13_lv_pmos w=88u l=20u ng=8 as=14.96p ad=14.96p ps=90.72u pd=90.72u
Xc4 VSS VDRV VSS VSS sg13_lv_pmos w=88u l=20u ng=8 as=14.96p ad=14.96p ps=90.72u pd=90.72u

.ends fl_rail
