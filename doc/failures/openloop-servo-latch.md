# Open-loop bench servo latched

The first open-loop bench of the op-amp set OUT with a linear DC servo on INN. With an error gain of 1 it settled, but OUT sat 0.5 mV off its target, the input voltage that the op-amp needs at that level. With the gain raised to 1000, the operating point at every corner settled with OUT near VDD and INN hundreds of volts high, and the gain read -180 to -280 dB.

## Cause
The operating-point solver found a second solution of the unbounded servo, in which the input pair is cut off and the servo's error amplifier drives INN far beyond any voltage the devices can hold. The alive check caught it and printed failing figures.

## Fix
The servo's error gain of 1000 is bounded to 0.1 V with a tanh, so INN can never leave 0.25 to 0.45 V. OUT then lands within 2 uV of each target at every corner, and the gain is still taken from the measured input difference, so the servo's small residual loop does not bias it.
