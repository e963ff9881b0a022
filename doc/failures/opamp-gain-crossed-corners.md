# Op-amp gain at the crossed corners

The open-loop gain of the telescopic op-amp fell under the plan's 60 dB budget at three crossed corners and at one swing end of ff_hot (openloop bench, schematic, real fl_bias): 58.3 dB at OUT = 0.15 V at sf, 1.08 V, 85 C, 59.1 dB at OUT = 0.55 V at ff, 1.32 V, 85 C with slow passives, 59.7 dB at OUT = 0.55 V at ff, 1.08 V, 85 C, and 59.6 dB at OUT = 0.15 V at ff_hot. No row of the specification was missed at these corners, and the function row stayed at 0.11 LSB or less.

## Cause
The second stage gives 15 to 19.5 dB at every corner, because it drives 10 kohm in parallel with Rfb. The loss was in the first stage, whose output (stage1, the gate of the output NMOS) had to stay between the NMOS cascodes below and the PMOS cascodes above. At 85 C that window narrows, and stage1 moves with the output NMOS's VGS. At the low swing end with slow NMOS and fast PMOS, stage1 sat 0.15 V under the PMOS cascodes' sources. At the high end of the fast corners it sat only 0.11 V above the NMOS cascodes' sources (0.24 V against 0.13 V). The first stage then gave 40.6 to 42.8 dB instead of 48 to 49 dB at tt.

## Attempts
Three changes were tried on copies of fl_opamp in the openloop bench, and none helped both ends. Narrower PMOS cascodes (12 um) squeezed the input pair and lost 1 to 3 dB everywhere. An output NMOS at L = 0.15 um raised the high end at the fast corners to 62.5 dB but dropped the low end at sf, 1.08 V, 85 C to 53.7 dB. A wider cascode-bias diode (3 um) cost up to 2 dB at the fast corners, and at ss_cold one operating point of the bench settled with stage1 at 0 V, which its alive check failed.

## Fix
None yet. A folded first stage (opamp-stage1-window.md, attempt 4) widened the stage1 window and kept every first-stage device 50 mV in saturation, but A0 at ff_hot and OUT = 0.15 V stayed at 59.7 dB because its branches need 5 uA for slew (opamp-folded-slew.md), and its small mirror multiplied the random offset, so it was not kept. The telescopic stage with the hold on CLAMP gives 59.9 dB at ff_hot and 58.5 dB at the crossed corner sf, 1.08 V, 85 C (openloop bench, schematic, `make crossed`). The budget stays open in signoff/pending.
