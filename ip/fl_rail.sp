* fl_rail: driver supply filter

.subckt fl_rail VDD VDRV VSS

* series resistor
* rppd rather than rhigh: rhigh spans 1020 to 1700 ohm/sq over the corners and falls 13% from 27 C to
* 85 C, which would stretch the RC by more than 2:1 between ss_cold and ff_hot. Four straight pieces,
* about 230 kohm at tt. The corner is 16.7 to 19.5 kHz over the four corners, highest at ff_hot where
* the leakage of the drivers and switch gates adds to the conductance (skew bench, schematic).
Xr1 VDD r1 VSS rppd w=0.5u l=112u
Xr2 r1 r2 VSS rppd w=0.5u l=112u
Xr3 r2 r3 VSS rppd w=0.5u l=112u
Xr4 r3 VDRV VSS rppd w=0.5u l=112u

* reservoir
* PMOS gates in accumulation: gate on VDRV, source, drain and n-well on VSS. In inversion (gate on
* VSS) the same device tunnels about 200 times more at ff_hot, 0.33 uA per 800 um2, which dropped
* VDRV by 157 mV. In accumulation the four draw 6.7 nA at ff_hot (ipd bench). The capacitance falls
* with the supply, 35 pF at ss_cold (1.08 V) against 45 pF at ff_hot, which partly offsets the rppd
* corners in the RC. A change from 255 to 0 droops VDRV by 16 to 21 mV.
Xc1 VSS VDRV VSS VSS sg13_lv_pmos w=44u l=20u ng=4 as=7.48p ad=7.48p ps=45.36u pd=45.36u
Xc2 VSS VDRV VSS VSS sg13_lv_pmos w=44u l=20u ng=4 as=7.48p ad=7.48p ps=45.36u pd=45.36u
Xc3 VSS VDRV VSS VSS sg13_lv_pmos w=44u l=20u ng=4 as=7.48p ad=7.48p ps=45.36u pd=45.36u
Xc4 VSS VDRV VSS VSS sg13_lv_pmos w=44u l=20u ng=4 as=7.48p ad=7.48p ps=45.36u pd=45.36u

.ends fl_rail
