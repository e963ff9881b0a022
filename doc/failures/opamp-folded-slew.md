# Folded op-amp slewing at 1 MHz

With 2.5 uA in each folded branch, the thd bench gave -44.0 dBc at ss_hot and -51.6 dBc at best over the four corners (extracted ladder, other blocks schematic), against -46 dBc. The bandwidth row also fell from 10.2 to 8.0 MHz at ss_hot.

## Cause
In a folded stage the current that charges stage1 cannot exceed the PMOS branch source, because the right cascode only turns off. A full-scale 1 MHz tone needs 1.26 V/us at VOUT, so Cc (1.2 pF) needs 1.5 uA peak from stage1, 60% of the 2.5 uA branch. The right cascode's current then swings close to zero on every cycle.

## Attempts
1. 10 uA branches: slew is ample, but A0 at ff_hot and OUT = 0.15 V fell to 57.1 dB (design run of the openloop bench, schematic), because the NMOS cascodes and the mirror carry more current and the first stage lost 3.7 dB.
2. 10 uA branches with 4 um NMOS cascodes: 56.9 dB, and the folding node's pole cut the open-loop phase margin at ff_hot to 10 degrees.
3. 5 uA branches with a 50 uA tail: A0 at ff_hot and OUT = 0.15 V was 59.6 dB, no better than 5 uA branches with the 40 uA tail.

## Fix
Each folded branch carries 5 uA, which halves the share of the branch current that the tone needs. The thd bench then gives -52.9 dBc at ss_hot and -57.4 to -59.2 dBc at the other corners, and the bandwidth row 8.3 MHz at ss_hot (extracted ladder, other blocks schematic). The cost is 0.8 dB of first-stage gain: A0 at ff_hot and OUT = 0.15 V is 59.7 dB against the plan's 60 dB budget (openloop bench, schematic), as it was with the telescopic op-amp (59.6 dB). The specification's rows take precedence over that budget.

The folded stage was not kept, because its small mirror multiplied the random offset (opamp-stage1-window.md).
