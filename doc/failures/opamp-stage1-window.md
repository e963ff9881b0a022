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

5. The folded stage of attempt 4 with its mirror built from series-connected 0.13 um fingers that share one gate. Its last step met the saturation, systematic offset, gain, noise and stability rows where they were run, but only with the PMOS cascodes dropped and a narrow output NMOS, and it then missed THD at 1 MHz and the random offset. It is described below.

### The stacked mirror of attempt 5
Every step was sized in design runs of the openloop bench at ss_cold and ff_hot on copies of fl_opamp (schematic), and the last one was run at tt and ss_hot as well. Only the drain-end finger of each stack was held to the 50 mV margin, because the fingers below it run in triode by design, as the channel of one long device does.

First, six 21.6 um fingers per side at the current density of attempt 4's mirror raised A0 at OUT = 0.15 V to 68.9 dB at ff_hot and cut the input offset at OUT = 0.35 V to -30 uV, but the drain-end finger kept -17 mV. The finger below it sat at 0.096 V with a VDSsat of 0.154 V above that, so the stack needs 0.25 V at its drain, where the single finger of attempt 4 needed about 0.18 V. The mirror gate must hold both that and Xcascode_nn, and the sum of their two margins at ff_hot reached 100 mV only for short, dense stacks (74 mV for eight 16 um fingers, 113 mV for eight 8 um, 100 mV for twelve 12 um and 91 mV for sixteen 16 um).

Second, eight 6 um fingers, with the NMOS cascodes biased from a replica stack and a 4 um output NMOS that lifts stage1, kept 55.5 mV or more at ff_hot with A0 of 61.2 dB. The narrow output NMOS then put stage1 at 0.81 V at ss_cold and OUT = 0.15 V, where Xcascode_pp kept -29 mV. This mirror of 6.2 um2 per side was also too small. With it, the largest of 40 samples of mc.offset_span_mv at ss_cold was 5.67 mV against today's 3.50 mV (mc bench, ss_cold, extracted ladder, other blocks schematic). Sixteen 12 um fingers (25 um2) gave 2.50 mV there, and 56.3 and 52.4 uVrms of output noise at ss_hot and ff_hot (noise bench, extracted ladder, other blocks schematic), but left the drain-end finger at 34.7 mV at ff_hot and Xcascode_pp at -32 mV at ss_cold.

Third, the PMOS cascodes were dropped for 64 um / 8 um branch sources, which frees stage1 at ss_cold and ss_hot, and each stack was tapered to nine 12 um fingers and a 6 um drain-end finger (14.8 um2), which lowers the drain-end finger's source. With a 5.5 um output NMOS, Cc of 33 um x 33 um and the mirror's lead capacitor cut to 7.5 um x 7.5 um, the first stage kept its margin at every corner. The openloop, loop, func, noise, wake, wake_low, ramp, glitch, iact, ipd, thd, bw, feedthrough, psrr, startup, ron and skew benches at ss_cold and ff_hot met every row except thd_1mhz and the stretch row driver_skew, which misses on purpose. Two misses sank the step. THD at 1 MHz missed the specification's -46 dBc at ff_hot and ss_hot, because the narrow output NMOS runs in triode at OUT = 0.15 V, and a 7 um output NMOS that met THD took Xcascode_np down to 29.9 mV at ff_hot. The tapered mirror also missed the random offset. By hand, its short drain-end finger takes about a fifth of the stack's sensitivity to threshold mismatch on a twentieth of its area.

| figure of the third step | bench and corners (schematic, and in the loop, func, noise, thd and mc benches an extracted ladder) | value |
|---|---|---|
| smallest VDS - VDSsat of the first stage | openloop at ff_hot, ss_cold, ss_hot and tt | 55.8, 129.1, 102.2 and 91.9 mV |
| A0 at OUT = 0.15 V | openloop at ff_hot, ss_cold, ss_hot and tt | 61.0, 67.3, 60.8 and 65.1 dB |
| op-amp supply current at OUT = 0.35 V | openloop at tt | 254 uA |
| offset_span_mv | func at ss_cold and ff_hot | 0.14 and 0.24 mV |
| vn_uvrms | noise at ss_cold and ff_hot | 42.8 and 54.0 uVrms |
| phase margin and gain margin | loop at ss_cold and ff_hot | 89.6 degrees and 20.0 dB, 70.2 degrees and 24.7 dB |
| mirror pole and crossover at code 0 | loop at ss_cold and ff_hot | 106 and 31.9 MHz, 100 and 21.0 MHz |
| thd_dbc | thd at ss_cold, ff_hot, ss_hot and tt | -50.1, -45.5, -44.0 and -48.5 dBc |
| thd_dbc with a 7 um output NMOS and Cc of 28 um x 28 um | thd at ss_hot | -49.1 dBc |
| largest of 40 mc.offset_span_mv, with the 7 um output NMOS | mc at ss_cold | 6.21 mV |

The mirror pole is the -3 dB frequency of the mirror gate's response to INN in the loop bench. With the 0.15 pF lead capacitor and the Cc of attempt 4 it sat at 2.2 times the crossover at code 0 at ss_cold. Without a lead capacitor the mirror's local loop rang and the gain margin fell to 7.9 dB at ss_cold, so the capacitor was made smaller and Cc larger.

At A0 above 80 dB the openloop bench's servo left the Newton solve on a wrong operating point at some levels at ss_cold with error gains of 1 to 1000. An error gain of 0.3 converged at every level, with OUT within 0.24 mV of each target. The bench itself is unchanged, because the stage was not kept.

A class-AB output was not tried. At ss_cold the telescopic stage's output devices take 0.48 V of NMOS VGS and 0.53 V of PMOS VSG (openloop bench, ss_cold, schematic), which by hand leaves about 70 mV of the 1.08 V supply for a floating class-AB control between the two gates.

## Fix
None yet. The telescopic stage is kept, with the quiet hold on CLAMP added to it (see the record "Op-amp disturbing VOUT during the wake count"). The saturation row (openloop.sat_margin_mv, -96.9 mV at ff_hot and 1.6 mV at ss_cold) and the systematic offset row (func.offset_span_mv) stay missed and stand in signoff/pending. The fifth attempt shows that a stacked mirror large enough for the random offset needs more room under stage1 at ff_hot than the folded stage leaves, once the output NMOS is wide enough for THD at ss_hot.
