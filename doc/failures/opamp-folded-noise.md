# Folded op-amp output noise

The noise bench gives 84.1 (ss_cold) to 125.9 uVrms (ss_hot) on the folded op-amp, 101.1 at tt and 113.1 at ff_hot (extracted ladder, other blocks schematic), against the 100 uVrms stretch row. The telescopic op-amp gave 52 to 67 uVrms.

## Cause
Not yet confirmed by a breakdown of the noise sources. The likely cause is the flicker noise of the mirror. Its two devices are 3.6 um / 0.13 um, so that the mirror gate tracks stage1, and at 25 uA each their gm is close to that of the input pair, so their noise reaches the input almost unscaled. The 5 uA PMOS branch sources and the 20 um / 2 um NMOS cascodes add less.

## Fix
None yet. A larger mirror at the same length and current density is not possible, and a longer mirror no longer tracks stage1. The candidate is a mirror of several series-connected 0.13 um fingers for area, whose margin must then be checked device by device.
