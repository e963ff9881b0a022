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

Four more driver sizes and three dummy widths were then run with the glitch bench at tt and ff_hot (S inverter NMOS/PMOS, SB inverter NMOS/PMOS, and how far the rising gate leads at VDRV/2 in the skew bench at tt):

| attempt | advance at VDRV/2 | peak tt | peak ff_hot | impulse tt / ff_hot |
|---|---|---|---|---|
| 4. 0.3/0.6 and 0.45/0.9 um, the first drivers | 257 ps | 22.1 mV | 32.5 mV | 0.70 / 0.93 nV s |
| 5. 0.15/0.6 and 0.22/0.9 um | 614 ps | 51.3 mV | 77.1 mV | 1.56 / 2.22 nV s |
| 6. 0.3/1.0 and 0.45/1.5 um | 324 ps | 40.8 mV | 66.1 mV | 1.24 / 1.90 nV s |
| 7. 0.2/0.4 and 0.3/0.6 um | 373 ps | 27.8 mV | 45.4 mV | 0.89 / 1.08 nV s |
| 8. 0.25/0.5 and 0.38/0.75 um | not taken | 25.0 mV | 37.5 mV | 0.80 / 1.03 nV s |
| 9. attempt 4 with dummies of 10, 11 and 13 um | 257 ps | 45.3, 33.6 and 26.1 mV | 56.6, 44.1 and 48.1 mV | |

Attempt 4 is the best of all. At ss_cold and ss_hot it gives 12.7 and 10.9 mV. The peak at ff_hot is not a charge step on Cf alone: VOUT jumps by 10 mV within a nanosecond and then ramps to -30 mV over 12 ns while the op-amp slews from the spike on IOUT, and recovers over 30 ns.

## Fix
The drivers of attempt 4 are taken: the gate that turns on leads the one that turns off, so the IOUT device holds the leg before the VCM device lets go. S and SB then cross VDRV/2 about 250 ps apart at every corner, which misses the plan's 50 ps budget on purpose, and the glitch rows hold the cancellation instead. The 50 ps budget has since been dropped, and the skew bench prints the advance of the gate that turns on (lead_ps and lead_max_ps) with no row on it. The peak at ff_hot depends on how fast the op-amp recovers from the spike on IOUT.
