# Op-amp disturbing VOUT during the wake count

While CLAMP holds VOUT at VCM through fl_clamp's 1 kohm, the op-amp must not move VOUT by more than 2 mV. The first op-amp drove against the clamp and moved VOUT by up to 156 mV at ss_cold (wake bench, ss_cold, extracted ladder, other blocks schematic).

## Attempts
1. Stage1 tied to the mirror gate and both output switches opened while CLAMP is high: 4.2 to 16.8 mV. When the bias started, stage1 rose from VSS and Cc carried that step into VOUT, and the floating source nodes behind the output switches dumped their charge into VOUT.
2. The output switches moved to the drain side and Cc's output plate parked on INP: 1.5 to 3.7 mV. The mirror gate, loaded by Cc through the stage1 tie, lagged the tail by about 100 ns, the tail current lifted the folding nodes and the tail to VDD, and the input pair's gate charge moved IOUT by 70 mV, which Cf and Rfb passed to VOUT.
3. A 20 uA feed into the mirror gate with a diode of the mirror's density: no better (4.1 mV at ss_cold), because the feed ran through Xcascode_nn into the left folding node before the mirror conducted. The NMOS tie of stage1 also stopped conducting at ss_cold, where stage1 sits at 0.6 V.

## Fix
While CLAMP is high, the folding nodes are held at VSS and the NMOS cascodes' gates are held off, so the tail settles at its normal level and the input pair draws its current straight to VSS. The mirror gate is held at its own level by the 20 uA feed and its diode, stage1 is tied to it through a transmission gate, both output devices are off with their switches on the drain side, and Cc's output plate is parked on INP. In the wake bench (extracted ladder, other blocks schematic) hold_mv is 0.67 to 1.60 mV and wake_time is 1.80 to 1.82 us at the four corners. The start after release fits the 0.3 us left at WAKE = 15 with about 0.18 us to spare.
