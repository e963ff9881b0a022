# Rail droop under a gain ramp

With fl_rail at four pieces of rppd of 0.5 um x 112 um (about 230 kohm at tt) and four PMOS gate capacitors of 44 um x 20 um (35 to 45 pF), the code_ramp bench missed its row at ss_cold. The bench steps the analog core's code from 0 to 255, one code every 100 ns with the sequencer's 0.2 ns edges and DN 49 ps late, with VIN at VCM - 0.2 V, and compares VOUT at the end of each step with the static VOUT of the same code from a DC sweep in the same deck. One LSB is the swing's step, |swing(255) - swing(0)| / 255 with the swing taken between VIN = VCM + 0.2 V and VCM - 0.2 V, 1.551 mV at ss_cold and 1.546 mV at ff_hot.

| corner | largest droop of VDRV | largest error | at code |
|---|---|---|---|
| ss_cold | 198.1 mV | 0.757 LSB, below the static value | 240 |
| ff_hot | 266.6 mV | 0.127 LSB | 63 |

Both runs are `signoff sim signoff/fulcrum_ladder.toml code_ramp --corner NAME`, on the extracted ladder with every other block from its schematic.

## Cause
Every code change draws the gate charge of the switches that turn on from the rail's capacitor, and the resistor refills it with a time constant of about 9 us. A ramp changes the code every clock period, so the mean current through the resistor settles at the mean charge per change times 10 MHz, and VDRV sags by that current times R. At ss_cold the switches have the least overdrive, so a sag of 198 mV raises their on-resistance enough to pull the gain of the high codes down by most of an LSB. At ff_hot the overdrive is larger and the same kind of sag costs little, although the charge is larger. The error grows much faster than the droop: the fixed rail below drooped 115 mV at ss_cold for 0.29 LSB.

## Fix
The resistor halves and the capacitor doubles, so the corner frequency stays where it was. The resistor is four pieces of rppd of 0.5 um x 56 um (114 kohm at tt), and the capacitor four PMOS gates of 88 um x 20 um with 8 fingers each (7,040 um2 of gate, 72 pF at ss_cold to 91 pF at ff_hot).

| corner | largest droop of VDRV | largest error | at code |
|---|---|---|---|
| ss_cold | 115.5 mV | 0.290 LSB, below the static value | 245 |
| ff_hot | 157.2 mV | 0.141 LSB | 127 |

The rail's other rows were run again at all four corners, in one run of `signoff sim signoff/fulcrum_ladder.toml psrr skew ipd wake ramp --corner tt,ss_cold,ss_hot,ff_hot`, on the extracted ladder with every other block from its schematic (the skew bench has no ladder). All still hold:

| figure | bench | tt | ss_cold | ss_hot | ff_hot | before the fix |
|---|---|---|---|---|---|---|
| VDD to VOUT, code 255, 1 MHz (dB) | psrr | -56.6 | -54.0 | -53.7 | -59.0 | -56.7, -54.1, -53.7, -59.1 |
| rail corner (kHz) | skew | 16.8 | 17.8 | 17.1 | 18.2 | 16.7, 17.6, 16.9, 19.5 |
| rail at 1 MHz (dB) | skew | -35.6 | -35.0 | -35.4 | -35.6 | |
| VDRV droop, 255 to 0 (mV) | skew | 9.1 | 8.0 | 8.2 | 10.5 | 15.7 to 20.5 |
| capacitor's gate current in power-down (nA) | ipd | 0.86 | 0.08 | 0.29 | 13.96 | 6.81 at ff_hot |
| power-down current (uA) | ipd | 0.009 | 0.001 | 0.005 | 0.161 | 0.147 at ff_hot |
| wake-up time (us) | wake | 1.802 | 1.775 | 1.781 | 1.794 | 1.801, 1.775, 1.78, 1.794 |
| wake-up time after the supply ramp (us) | ramp | 1.798 | 1.772 | 1.777 | 1.791 | 1.798, 1.772, 1.777, 1.791 |
| hold after the supply ramp (mV) | ramp | 0.56 | 1.18 | 1.01 | 0.51 | 0.56, 1.18, 1.01, 0.52 |

The figures before the fix are those of the sign-off run that the datasheet quotes, and the droop before the fix is the skew bench's as recorded in the design review. The capacitor's tunnelling current doubles with its area, to 14 nA of the 0.2 uA that rail_tunnelling allows at ff_hot. VDRV settles as before after a supply ramp, because the time constant did not change.
