# Rail settling after a supply ramp

The plan asks for fl_rail's corner at or below 20 kHz at every corner and for five time constants to fall well inside the 40 us that the datasheet will ask between VDD settling and PD falling. The two cannot both hold.

## Cause
A corner of exactly 20 kHz is a time constant of 7.96 us, so five time constants are 39.8 us at the corner where the RC is smallest. Every other corner has a larger RC. With rppd and the accumulation capacitor the skew bench (schematic) gives corners of 16.7 kHz at tt, 17.6 kHz at ss_cold, 16.9 kHz at ss_hot and 19.5 kHz at ff_hot, that is time constants of 9.5, 9.1, 9.4 and 8.2 us. Five time constants at tt are therefore 48 us. The spread left is 17%, and no resistor of the kit spreads less than rppd.

## Fix
None in the block. At 40 us after a ramp VDRV still lies about 1.5% below its final value at tt (about 18 mV, from the time constant alone), which is less than the 50 mV allowed for its static drop. Either the datasheet asks for 50 us, or the 40 us stays with that residue stated.
