# Cover strip sized both ways

The first run of the layout script's cover check stopped on a core whose side wires were identical. Every unit read 1.1% of Metal1 and 70.1% of Metal2 in the strip beside its body, and the two dummies 1.3% and 69.0%.

## Cause
KLayout's `Region.sized(d, mode)` takes a second integer as the sizing mode, so `sized(band, 0)` grew each body by 1 um in y as well as in x. The strip then took in the pads at both heads, which differ between a dummy (a Metal1 tie to the ring, no Metal2) and the other units.

## Fix
The strip is sized in x alone with `sized(band, 0, 2)`. Every unit now reads 0.00% over its body on every layer and 70.00% of Metal2 and of Metal3 beside it.
