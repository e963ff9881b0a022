# Op-amp first stage out of saturation

In the telescopic first stage, Xcascode_nn had 47 mV of VDS against 144 mV of VDSsat at ff_hot and Xmirror_n 115 mV against 140 mV (openloop bench, ff_hot, schematic). The mirror drains then differed, which set a systematic input offset of -452 uV at tt and -2274 uV at ff_hot at OUT = 0.35 V, and A0 fell to 59.6 dB at OUT = 0.15 V.

## Cause
Stage1 drives the output NMOS's gate, so it sits at that device's VGS. Below stage1 an NMOS cascode and the NMOS mirror each need VDSsat plus 50 mV. In weak inversion the kit's PSP model gives VDSsat of about 4.5 thermal voltages, 0.14 V at 85 C, so stage1 must stay above 0.39 V at ff_hot. In the telescopic stage the same node also had to stay 0.2 V under the input drains, which sit only 0.7 V above VSS at ff_hot, and the window closed. The diode side of the cascoded mirror could not meet the margin at all, because its cascode's VDS is the mirror's VGS less the mirror's own VDS.

## Attempts
The attempts were sized in design runs of the openloop bench (schematic).

1. A folded first stage with the mirror at the bottom and the output NMOS at 100 um / 0.2 um in weak inversion: stage1 sat at 0.25 V at ff_hot, 0.14 V under the cascode floor.
2. The output NMOS at L = 0.13 um, whose VTH is 0.36 V at ff_hot, lifts stage1 to 0.41 V, but its output resistance at OUT = 0.15 V is only 2 kohm. Swept from 20 to 60 um at L = 0.13 and 0.15 um, A0 at ff_hot and OUT = 0.15 V never passed 59.6 dB, because the first stage gave only 45 to 47.5 dB.
3. A resistor level shift from stage1 down to the output gate, with a current sink at the gate, let the output NMOS stay at L = 0.2 um, but the sink's output resistance shunted stage1 through the resistor and the first stage fell to 29 to 34 dB.

4. A folded first stage: the input pair's drains feed the sources of two 20 um / 2 um NMOS cascodes over a 3.6 um / 0.13 um mirror, with an output NMOS of 16 um / 0.13 um whose density the mirror shares, so the mirror gate tracks stage1. In the openloop bench (schematic) every first-stage device kept 54.9 mV of margin or more at both swing ends at every corner, and the offset at OUT = 0.35 V was -42 to -109 uV. But the small mirror cost more than it gave. Over 40 mismatch samples at ss_cold the span of the output's mid level over the codes reached 24.1 mV (mc bench, extracted ladder, other blocks schematic), five times the 4.5 mV of the telescopic stage, so the carrier leak that the systematic row was meant to cut grew instead. The output noise rose from 52 to 67 uVrms to 84 to 126 uVrms (opamp-folded-noise.md), A0 at ff_hot and OUT = 0.15 V stayed at 59.7 dB, and the mismatch sweep needed a finer input step to converge (mc-folded-opamp.md). Larger mirrors cut the noise but took the cascodes out of saturation again.

## Fix
None that keeps the random offset. The telescopic stage is kept, with the quiet hold on CLAMP added to it (opamp-wake-hold.md). The saturation row (openloop.sat_margin_mv, -96.9 mV at ff_hot and 1.6 mV at ss_cold) and the systematic offset row (func.offset_span_mv) stay missed and stand in signoff/pending with these four attempts. A first stage whose mirror can be large, for example one with a lower output-stage gate level set by a class-AB output, is the candidate cure.
