* fl_rail: driver supply filter

.subckt fl_rail VDD VDRV VSS

* series resistor
* 196 squares of rhigh, 267 kohm at tt and 200 kohm at the low sheet corner, so that the corner
* stays under 20 kHz with the smallest capacitance. The drivers draw only leakage at rest.
Xr VDD VDRV VSS rhigh w=0.5u l=90u

* reservoir
* PMOS gates in inversion, gate on VSS and channel on VDRV, about 40 pF in 3,200 um2.
* A PMOS gate tunnels less than an NMOS one at full supply.
Xc1 VDRV VSS VDRV VDRV sg13_lv_pmos w=40u l=20u ng=4 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Xc2 VDRV VSS VDRV VDRV sg13_lv_pmos w=40u l=20u ng=4 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Xc3 VDRV VSS VDRV VDRV sg13_lv_pmos w=40u l=20u ng=4 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Xc4 VDRV VSS VDRV VDRV sg13_lv_pmos w=40u l=20u ng=4 as=6.8p ad=6.8p ps=41.36u pd=41.36u

.ends fl_rail
