# Supply-rejection bench lost its AC source at code 0

The psrr bench puts an AC magnitude of 1 on the three block supplies with `alter @vdd_opamp[acmag] = 1` and its two siblings, runs the AC analysis at full-scale code, then sets code 0 with `alterparam` and `reset` and runs it again. After the reset, the supply sources no longer carried the AC magnitude, so the code-0 run would have measured no ripple at all.

## Cause
`reset` rebuilds the circuit from the deck, so every `alter` made in the control section before it is dropped. `reset` also shifts ngspice's plot numbers, so a plot named by number before it points elsewhere after it.

## Fix
The bench sets the three AC magnitudes again after the reset, and names the plots it reads later from `$curplot` at the time each analysis ends.
