# Op-amp first stage out of saturation

In the telescopic first stage, Xcascode_nn had 47 mV of VDS against 144 mV of VDSsat at ff_hot and Xmirror_n 115 mV against 140 mV (openloop bench, ff_hot, schematic). The mirror drains then differed, which set a systematic input offset of -452 uV at tt and -2274 uV at ff_hot at OUT = 0.35 V, and A0 fell to 59.6 dB at OUT = 0.15 V.

## Cause
Stage1 drives the output NMOS's gate, so it sits at that device's VGS. Below stage1 an NMOS cascode and the NMOS mirror each need VDSsat plus 50 mV. In weak inversion the kit's PSP model gives VDSsat of about 4.5 thermal voltages, 0.14 V at 85 C, so stage1 must stay above 0.39 V at ff_hot. In the telescopic stage the same node also had to stay 0.2 V under the input drains, which sit only 0.7 V above VSS at ff_hot, and the window closed. The diode side of the cascoded mirror could not meet the margin at all, because its cascode's VDS is the mirror's VGS less the mirror's own VDS.

## Attempts
The attempts were sized in design runs of the openloop bench (schematic).

1. A folded first stage with the mirror at the bottom and the output NMOS at 100 um / 0.2 um in weak inversion: stage1 sat at 0.25 V at ff_hot, 0.14 V under the cascode floor.
2. The output NMOS at L = 0.13 um, whose VTH is 0.36 V at ff_hot, lifts stage1 to 0.41 V, but its output resistance at OUT = 0.15 V is only 2 kohm. Swept from 20 to 60 um at L = 0.13 and 0.15 um, A0 at ff_hot and OUT = 0.15 V never passed 59.6 dB, because the first stage gave only 45 to 47.5 dB.
3. A resistor level shift from stage1 down to the output gate, with a current sink at the gate, let the output NMOS stay at L = 0.2 um, but the sink's output resistance shunted stage1 through the resistor and the first stage fell to 29 to 34 dB.

## Fix
The first stage is folded: the input pair's drains feed the sources of two 20 um / 2 um NMOS cascodes, and the mirror (3 um / 0.13 um) is the pair of current sinks under them, with its gate on the left branch's drain. The output NMOS is 16 um / 0.13 um, and the mirror has its length and nearly its current density, so the mirror gate tracks stage1 over the corners. The first stage's gain comes from 2 um cascodes and an 80 um input pair. In the openloop bench (schematic) the smallest margin of any first-stage device at both swing ends is 54.9 mV (ff_hot), and the offset at OUT = 0.35 V is -42 to -109 uV over the four corners. A0 is 59.7 dB at ff_hot and OUT = 0.15 V and 61.3 dB or more everywhere else, because the folded branches carry 5 uA for slew (see opamp-folded-slew.md).

The mirror at L = 0.13 um is small (0.47 um2 a device), so its random offset is larger than that of the long mirror it replaced. No row depends on it, because the linearity rows take the difference of two outputs.
