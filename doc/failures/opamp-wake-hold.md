# Op-amp disturbing VOUT during the wake count

While CLAMP holds VOUT at VCM through fl_clamp's 1 kohm, the op-amp must not move VOUT by more than 2 mV. The first op-amp drove against the clamp and moved VOUT by up to 156 mV at ss_cold (wake bench, ss_cold, extracted ladder, other blocks schematic).

## Attempts
1. Stage1 tied to the mirror gate and both output switches opened while CLAMP is high: 4.2 to 16.8 mV. When the bias started, stage1 rose from VSS and Cc carried that step into VOUT, and the floating source nodes behind the output switches dumped their charge into VOUT.
2. The output switches moved to the drain side and Cc's output plate parked on INP: 1.5 to 3.7 mV. The mirror gate, loaded by Cc through the stage1 tie, lagged the tail by about 100 ns, the tail current lifted the folding nodes and the tail to VDD, and the input pair's gate charge moved IOUT by 70 mV, which Cf and Rfb passed to VOUT.
3. A 20 uA feed into the mirror gate with a diode of the mirror's density: no better (4.1 mV at ss_cold), because the feed ran through Xcascode_nn into the left folding node before the mirror conducted. The NMOS tie of stage1 also stopped conducting at ss_cold, where stage1 sits at 0.6 V.

## Fix
While CLAMP is high, a NOR of PD and CLAMP opens both output devices, whose switches sit on their drain side, stage1 is tied to the mirror's diode node through a transmission gate, and Cc's output plate is parked on INP. The folded stage above also needed its folding nodes held at VSS and a 20 uA feed into its mirror gate, with which hold_mv was 0.67 to 1.60 mV. The telescopic stage that was kept (opamp-stage1-window.md) needs neither, because its mirror diode node is driven by the input pair while the tail runs: in the wake bench (extracted ladder, other blocks schematic) hold_mv is 0.52 to 1.36 mV and wake_time 1.77 to 1.80 us at the four corners, so the top legal WAKE stays 15.
