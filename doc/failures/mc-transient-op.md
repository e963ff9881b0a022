# DC points solved only by the transient fallback

In the sign-off run of the first cut, 13 of the 40,960 DC points of the mismatch bench (80 samples of two 256-code sweeps) converged neither directly nor by gmin or source stepping, and ngspice solved them with its transient operating point. The sign-off tool notes this for the mc bench.

## Cause
The same non-convergence that made the DC sweep slow (see the note on the DC code sweep). Where gmin and source stepping both failed, ngspice settled the circuit in a transient instead.

## Fix
The code sweep now converges directly at every point but the first operating point of each sample, which gmin stepping solves (see the note on the DC code sweep), so no point reaches the transient fallback.
