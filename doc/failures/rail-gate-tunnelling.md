# Rail capacitor tunnelling through its resistor

The first fl_rail put 267 kohm of rhigh ahead of four PMOS gate capacitors of 40 um x 20 um, each with its gate on VSS and its channel and well on VDRV, about 40 pF in inversion. The ron bench (schematic) showed VDRV 59.3 mV below VDD at tt and 156.7 mV below at ff_hot, and the switch's on-resistance at tt rose from 73.9 to 84.3 ohm.

## Cause
In inversion the thin gate oxide sees nearly the whole supply, and at ff_hot one 40 um x 20 um device draws 0.33 uA of gate current at 1.32 V (a characterisation deck of the two bias connections at ff_hot, schematic). For any MOS capacitor the drop is J x tau / Cox, so resizing R against C cannot help once the corner frequency is fixed. rhigh made it worse: its sheet spans 1020 to 1700 ohm/sq over the corners and it falls by about 13% from 27 C to 85 C, so the RC moved by more than 2:1 between ss_cold and ff_hot.

## Fix
The same PMOS devices are biased in accumulation: gate on VDRV, source, drain and n-well on VSS. The p+ gate over the n-well is close to flat band at these voltages, so the oxide field is small, and the same device draws 1.6 nA at ff_hot, about 200 times less. Four devices of 44 um x 20 um (3,520 um2) give 35 pF at ss_cold and 45 pF at ff_hot, because the accumulated capacitance rises with the supply. That rise partly offsets the resistor's corners when the resistor is rppd, whose sheet spans only 234 to 286 ohm/sq with a small temperature coefficient, so the resistor is now four straight pieces of rppd, 0.5 um x 112 um, about 228 kohm at tt. The ipd bench reads the capacitor's gate current as ipd_rail_ua, and the ron bench gives a drop of 1.5 mV at tt and 22.6 mV at ff_hot (schematic), most of it the drivers' leakage and the gate current of the switches that are on.

cap_cmim would need about 21,000 um2 for the same 32 pF and was not taken, because the analog core's aim is 0.06 mm2 and the ladder alone is 28,562 um2.
