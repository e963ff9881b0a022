# Folded op-amp ringing in its mirror

The first folded op-amp met the phase margin in the loop bench but left a gain margin of 6.9 dB at code 0 at tt (loop bench, tt, extracted ladder, other blocks schematic), against 10 dB. The loop gain rose to a sharp peak of -6.9 dB at 266 MHz.

## Cause
The mirror's gate, the left folding node and Xcascode_nn form a local loop. Its crossover, set by the mirror's gm on the gate node's capacitance, lay near 400 MHz, far above the folding node's pole (2.5 uA of cascode current on the input drains and the cascode's gate capacitance), so the local loop had almost no phase margin and rang.

## Fix
A 0.15 pF cap_cmim from the left folding node to the mirror gate carries the folding node's current past the cascode at those frequencies, and the peak is gone. The Miller zero resistor went from 1.6 to 3.4 kohm to restore the phase margin that the capacitor cost. With the final 5 uA branches the loop bench gives a phase margin of 70.0 degrees or more and a gain margin of 14.2 dB or more at all four corners (extracted ladder, other blocks schematic).

The folded stage was not kept, because its small mirror multiplied the random offset (opamp-stage1-window.md).
