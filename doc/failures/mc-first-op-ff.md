# First operating point of the mismatch sweep at ff_hot

In the datasheet's mismatch run at ff_hot (40 samples, extracted ladder, other blocks schematic), sample 13 found no first operating point: gmin stepping, source stepping and the transient fallback all failed, with singular-matrix warnings at a ladder node and at the inner nodes of fl_rail's resistor chain. The other 39 samples and every sample at tt, ss_cold and ss_hot converged.

## Cause
The first point of the sweep starts from zero volts everywhere. fl_rail puts 230 kohm of rppd in four pieces and 35 to 45 pF of gate between VDD and the drivers, and with the kit's PSP models taking unlimited Newton steps the solve from zero wandered off at this sample.

## Fix
A .nodeset starts the first point with the driver supply and the rail's inner nodes at VDD and IOUT and VOUT at VCM. Samples 1 to 16 at ff_hot then converged, sample 13 among them, and samples 1, 5 and 12 gave the same INL, DNL and offset span as the run without the nodeset within 2e-5 LSB (`signoff sim ... mc --corner ff_hot --samples 16`, extracted ladder, other blocks schematic). The circuit and the measured points are unchanged.
