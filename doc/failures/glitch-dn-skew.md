# Code-change glitch with DN late

The glitch bench was extended to run its six code steps three times: with D and DN aligned, with DN 35 ps late and with DN 35 ps early, 35 ps being the routed sequencer's largest arrival difference of D and DN (seq_flow, slow Liberty corner, rounded up). With Cf at 0.65 pF and the S inverter's PMOS (Xps) at 0.6 um, the step from 0 to 255 with DN late peaked at 43.3 mV at ff_hot against the 30 mV of glitch_peak. The other corners stayed at 24.4 mV or less.

| corner | aligned | DN late | DN early |
|---|---|---|---|
| tt | 18.5 mV | 24.4 mV | 18.3 mV |
| ss_cold | 15.8 mV | 13.4 mV | 19.2 mV |
| ss_hot | 14.2 mV | 11.5 mV | 17.0 mV |
| ff_hot | 27.1 mV | 43.3 mV | 27.5 mV |

These are the worst of the six steps in each pass, from the glitch bench on the extracted ladder with every other block from its schematic.

## Cause
On a rising bit S, the gate that turns on, comes from DN, and SB, the gate that turns off, comes from D. DN late takes 35 ps off the time by which S comes first, so the leg floats for longer while the VCM device lets go, and at ff_hot the op-amp then slews from the spike on IOUT (see the record "Code-change glitch with S and SB crossing at VDRV/2"). The peak at ff_hot grew by about 0.46 mV per ps of delay. Before the change the sequencer launched D and DN through logic one inversion apart, 49.0 ps at the slow corner; from flops of their own it is 34.5 ps, which alone did not bring the peak within the row.

## Attempts
Every figure below is the worst of the eighteen steps at ff_hot (glitch bench, extracted ladder, other blocks schematic), run with `signoff sim` on copies of the design.

| attempt | Cf | Xps | peak at ff_hot | worst pass |
|---|---|---|---|---|
| 1. D and DN from flops of equal depth (34.5 ps in place of 49.0 ps) | 0.65 pF | 0.6 um | 43.3 mV | DN late |
| 2. a larger Cf | 0.86 pF | 0.6 um | 35.0 mV | DN late |
| 3. a larger Cf still | 1.09 pF | 0.6 um | 30.7 mV | DN late |
| 4. a faster rising S alone | 0.65 pF | 0.7 um | 34.9 mV | DN early |
| 5. a faster rising S with the larger Cf | 0.86 pF | 0.65, 0.7, 0.75 and 0.8 um | 26.6, 26.6, 29.6 and 37.8 mV | DN early |
| 6. SB's NMOS narrowed to 0.38 um with the larger Cf | 0.86 pF | 0.6 um | 26.6 mV | DN early |

Attempt 3 also failed the ladder's DRC, and the design plan bounds Cf at 0.95 pF for the bandwidth at ss_hot with slow passives. A wider Xps gives the rising S back the advance that DN late takes away. The early pass then sets the peak, which rises steeply above 0.7 um, so Xps has a window of about 0.65 to 0.7 um.

## Fix
Cf is 0.94 pF (cap_cmim 25 um x 25 um, under the 0.95 pF bound) and Xps is 0.7 um. In one `signoff sim` run of the glitch, bw, wake, thd, loop and skew benches at all four corners (extracted ladder, other blocks schematic):

| corner | aligned | DN late | DN early | impulse, worst step | bandwidth at full scale | advance of the gate that turns on |
|---|---|---|---|---|---|---|
| tt | 9.4 mV | 14.5 mV | 13.1 mV | 0.55 nV s | 7.7 MHz | 236 to 280 ps |
| ss_cold | 11.4 mV | 8.3 mV | 14.6 mV | 0.35 nV s | 6.5 MHz | 252 to 310 ps |
| ss_hot | 10.3 mV | 7.8 mV | 12.9 mV | 0.31 nV s | 6.1 MHz | 301 to 360 ps |
| ff_hot | 19.1 mV | 16.6 mV | 24.4 mV | 0.63 nV s | 9.5 MHz | 219 to 255 ps |

The phase margin is at least 73.5 degrees and THD at 1 MHz at most -58.7 dBc in the same run. A wider run with Cf of 0.98 pF and the same Xps (the feedthrough, thd, wake, wake_low, ramp, noise, func, psrr, ipd and code_ramp benches at all four corners) met every row that it covers except offset_span, which the op-amp's first stage misses as before.
