# Leg weights hidden by switch gate current

The first ladder bench swept the codes at one input level (VIN = 0.55 V) and held each leg's weight against its own binary share. On the clean extracted core at tt it read 1.2% on the LSB leg, 0.58% on the next and about half as much on each leg above, so a leg shortened by the whole switch on-resistance (0.19%) could not be told from a clean one.

## Cause
Every switch that is turned on adds about 0.47 nA to IOUT at tt that does not scale with VIN, which points to the gate current of the on device. Against the 39 nA of the LSB leg that is 1.2%, and it halves with each leg up. Held against full scale instead, the MSB leg's own weight halves its error, so the faulty leg read 0.031% against 0.014% clean.

## Fix
The bench sweeps the codes at VCM + 0.2 V and VCM - 0.2 V and takes the difference of the IOUT currents, as the linearity rows do for the output, which drops every current that does not scale with VIN. Each leg is held against the binary share of the other seven. At tt the clean core reads 0.006%, the leg shortened by the whole on-resistance 0.18% and one MSB unit drawn at full length 0.09%.
