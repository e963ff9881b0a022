# Op-amp gain at the crossed corners

The open-loop gain of the op-amp falls under the plan's 60 dB budget at three crossed corners and at one swing end of ff_hot (openloop bench, schematic, real fl_bias): 58.3 dB at OUT = 0.15 V at sf, 1.08 V, 85 C, 59.1 dB at OUT = 0.55 V at ff, 1.32 V, 85 C with slow passives, 59.7 dB at OUT = 0.55 V at ff, 1.08 V, 85 C, and 59.6 dB at OUT = 0.15 V at ff_hot. No row of the specification is missed at these corners, and the function row stays at 0.11 LSB or less.

## Cause
The second stage gives 15 to 19.5 dB at every corner, because it drives 10 kohm in parallel with Rfb. The loss is in the first stage, whose output (stage1, the gate of the output NMOS) must stay between the NMOS cascodes below and the PMOS cascodes above. At 85 C that window narrows, and stage1 moves with the output NMOS's VGS. At the low swing end with slow NMOS and fast PMOS, stage1 sits 0.15 V under the PMOS cascodes' sources. At the high end of the fast corners it sits only 0.11 V above the NMOS cascodes' sources (0.24 V against 0.13 V). The first stage then gives 40.6 to 42.8 dB instead of 48 to 49 dB at tt.

## Fix
None yet. Three changes were tried on copies of fl_opamp in the openloop bench, and none helps both ends. Narrower PMOS cascodes (12 um) squeeze the input pair and lose 1 to 3 dB everywhere. An output NMOS at L = 0.15 um raises the high end at the fast corners to 62.5 dB but drops the low end at sf, 1.08 V, 85 C to 53.7 dB. A wider cascode-bias diode (3 um) costs up to 2 dB at the fast corners, and at ss_cold one operating point of the bench settled with stage1 at 0 V, which its alive check failed. The budget is the plan's, not the specification's, and every linearity row holds with margin, so the op-amp is left as it is. A wider stage1 window (for example a class-AB output, so that stage1 moves less with load) is the candidate cure.
