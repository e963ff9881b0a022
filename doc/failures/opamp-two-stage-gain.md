# Op-amp gain of a plain two-stage design

A first cut with a simple PMOS input pair, an NMOS mirror and a common-source second stage could not reach 60 dB of open-loop gain at both swing ends.

## Cause
The NMOS intrinsic gain in this kit is only 15 to 30, even at L = 2 to 4 um. The second stage is loaded by 10 kohm in parallel with the feedback path and runs at VDS = 0.15 V at the low swing end, which caps it at 12 to 19 dB.

## Fix
The first stage became telescopic: PMOS cascodes above the input pair with their gates at VSS, and a cascoded NMOS mirror. In the openloop bench the gain at both swing ends is 61.4 to 71.9 dB at tt, ss_cold and ss_hot, and 59.6 to 60.0 dB at ff_hot (`signoff sim signoff/fulcrum_ladder.toml openloop --corner tt,ss_cold,ss_hot,ff_hot`, schematic).
