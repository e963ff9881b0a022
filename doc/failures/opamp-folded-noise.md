# Folded op-amp output noise

The noise bench gives 84.1 (ss_cold) to 125.9 uVrms (ss_hot) on the folded op-amp, 101.1 at tt and 113.1 at ff_hot (extracted ladder, other blocks schematic), against the 100 uVrms stretch row. The telescopic op-amp gave 52 to 67 uVrms.

## Cause
Not yet confirmed by a breakdown of the noise sources. The likely cause is the flicker noise of the mirror. Its two devices are 3.6 um / 0.13 um, so that the mirror gate tracks stage1, and at 25 uA each their gm is close to that of the input pair, so their noise reaches the input almost unscaled. The 5 uA PMOS branch sources and the 20 um / 2 um NMOS cascodes add less.

## Attempts
Two larger mirrors were run on copies of fl_opamp with the noise and openloop benches at ss_hot and ff_hot (the mirror's priming diode scaled with it):

| mirror | noise ss_hot | noise ff_hot | saturation margin ss_hot / ff_hot | offset ff_hot |
|---|---|---|---|---|
| 3.6 um / 0.13 um (taken) | 125.9 uVrms | 113.2 uVrms | 56.4 / 54.9 mV | -100 uV |
| 14.4 um / 0.13 um, four fingers | 92.3 uVrms | 84.1 uVrms | 47.5 / -22.1 mV | -679 uV |
| 7.2 um / 0.26 um, two fingers | 93.0 uVrms | 86.0 uVrms | -2.4 / -58.2 mV | -852 uV |

Four times the area takes the noise under the stretch limit, so the mirror's flicker noise is the main term. Both larger mirrors sit lower than stage1, which pulls the folding nodes down, takes the NMOS cascodes out of saturation at ff_hot and brings back an offset of 0.7 to 0.9 mV.

## Fix
None in the folded stage. It was not kept (opamp-stage1-window.md), and the telescopic stage gives 52 to 67 uVrms again. A larger mirror at the same length and current density is not possible, and a longer mirror no longer tracks stage1. The candidate is a mirror of several series-connected 0.13 um fingers for area, whose margin must then be checked device by device.
