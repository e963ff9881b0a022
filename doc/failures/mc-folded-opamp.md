# Mismatch sweep with the folded op-amp

With the folded first stage in the op-amp, the sign-off run's mismatch sweep fell back to gmin stepping 24 to 33 times in a sample at ss_cold and 7 or 8 times at ss_hot, where the telescopic op-amp needed one fallback a sample. Seven of the 40 samples at ss_cold stopped with "Transient op failed, timestep too small", so linearity_yield had no value. The same deck without mismatch, run by the model bench at ss_hot, failed in the same way. The first three samples at ss_cold with the telescopic op-amp and every other block unchanged fell back once each.

## Cause
The sweep stepped VIN straight from VCM + 0.2 V to VCM - 0.2 V between the two input levels of a code. At full-scale codes the output then moves by 0.4 V in one Newton solve. The folded stage has states in which one branch takes the whole tail current, its cascode cuts off and stage1 collapses to VSS, and the kit's PSP models take unlimited Newton steps, so a large step lands there and stays.

## Fix
VIN returns to VCM between its two levels, so that every input step is 0.2 V. A code takes seven points instead of six. Four samples at ss_cold, sample 3 among them, then fell back once each (the first operating point) and took about 13 s each. The INL and DNL of samples 1, 2 and 4 agree with the six-point sweep within 2e-6 LSB (`signoff sim ... mc --corner ss_cold --samples 4`, extracted ladder, other blocks schematic).

The folded stage was not kept (opamp-stage1-window.md). The seven-point sweep stays, because it holds every input step to 0.2 V whatever the op-amp.
