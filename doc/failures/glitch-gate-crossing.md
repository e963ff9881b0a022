# Code-change glitch with S and SB crossing at VDRV/2

With the charge dummies in place and the drivers sized so that S and SB cross VDRV/2 within 50 ps at every corner, the glitch bench still misses its 30 mV peak at tt and ff_hot. The impulse stays within 2 nV s.

## Cause
The dummy returns only the IOUT half of the switch's charge. The leg half cancels only while the leg node is held, that is while the VCM device lets go of the leg after the IOUT device has taken it. Both devices, and the dummy, turn at VCM + VTH, about 0.7 to 0.8 V, and not at VDRV/2 (0.54 to 0.66 V). Two complementary edges that cross at VDRV/2 pass that threshold some 100 ps apart, SB first, so for that time the leg floats. The VCM device's charge then goes to VCM instead of the leg, and the dummies' charge reaches IOUT before the switches draw theirs. At tt IOUT dips by about 150 mV for a few hundred picoseconds and keeps 29 mV of charge that the loop removes over about 40 ns. Faster edges make it worse, because the charge moves before it can share.

## Attempts
Figures are from the glitch bench, worst of its six steps, switches and drivers on their schematics with the extracted ladder. Skew is from the skew bench (schematic).

| attempt | skew (ps) | peak tt | peak ss_cold | peak ss_hot | peak ff_hot | impulse, worst corner |
|---|---|---|---|---|---|---|
| 1. drivers centred on VDRV/2: S inverter 1.05/0.95 um, SB inverter 1.5/1.65 um | 4.5 to 18.4 | 36.6 mV | 23.3 mV | 25.3 mV | 63.9 mV | 1.83 nV s (ff_hot) |
| 2. NMOS narrowed to 0.85 and 1.2 um, so that the rising gate leads by 26 to 47 ps | 26 to 47 | 31.1 mV | 17.9 mV | 19.2 mV | 59.5 mV | 1.69 nV s (ff_hot) |
| 3. dummies of 14 um and 16 um with the drivers of attempt 2 | not taken | 29.9 and 34.6 mV | | | 42.0 and 68.2 mV | 1.37 nV s (ff_hot) |

Attempts 2 and 3 ran the pair at VIN = VCM - 0.2 V alone (a shortened copy of the bench). In attempt 3 the larger dummies remove the charge that stays on IOUT, but the spike while the leg floats remains.

For comparison, the first drivers (S inverter 0.3/0.6 um, SB inverter 0.45/0.9 um) let the rising gate lead by 230 to 320 ps, so the IOUT device holds the leg before the VCM device lets go. Their worst peaks are 22.4 mV at tt, 12.7 mV at ss_cold, 10.9 mV at ss_hot and 32.2 mV at ff_hot, with impulses of at most 0.92 nV s.

## Fix
None that meets both limits. The crossing that cancels the charge is at VCM + VTH with the rising gate slightly ahead, which puts S and SB about 100 to 150 ps apart at VDRV/2. The drivers stay at attempt 1, which meets the 50 ps crossing at VDRV/2 at every corner. The skew budget and the glitch row have to be reconciled first: either the skew is taken at the switches' turn-on level with a set overlap, or the glitch peak limit is met another way.
