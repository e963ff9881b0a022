# Slow DC code sweep in the mismatch bench

The first mismatch bench swept the code in binary order in a DC analysis, and every point fell back to gmin stepping. Swept as a Gray code, about half of the points still fell back (118 and 134 of 512 in samples 1 and 2 at ss_cold, 127 and 202 at ss_hot), and a sample took about three minutes on one core. The 80 samples of a CI run cost some 200 core-minutes, against 40 in the CI time table.

## Cause
The kit's PSP 103 Verilog-A source has no `$limit` call, so ngspice takes each Newton step of its transistors unlimited. Two kinds of point defeat Newton from the previous point, as the runs below show:
- A driver flips between two points while the legs carry current. Neither part fails alone: a bit flipped by ideal gate sources in the whole loop converged in two iterations, and the drivers flipped with their switches into an ideal 0.35 V node converged too. Together they fail, most likely because the driver's unlimited overshoot reaches the op-amp's virtual ground through the switch and drives the leg nodes and the rppd models far out, which fits the 'singular matrix' and vmax messages of the first cut's CI run.
- A point that leaves a driver input near its threshold, where the two inverters have their highest gain. Sub-steps that stopped at 0.5 of VDD gave 51 to 73 fallbacks a sample.

Raising itl1 and itl2, adding rshunt and ramping each code change over eight sub-steps did not help.

## Attempts
The attempts were run as plain ngspice decks on the mismatch netlist of `signoff sim signoff/fulcrum_ladder.toml mc --samples 2`, with seeds 1 to 5 at ss_cold and 1 to 4 at ss_hot (schematic):

| attempt | gmin fallbacks a sample | CPU a sample | largest difference from the DC sweep |
|---|---|---|---|
| code staircase in a transient, 0.4 us a code | 1 (the first operating point) | 148 s | 8e-5 LSB |
| DC, changing bit at 0.4, 0.5 and 0.6 of VDD with VIN at its level | 1 to 21 | 9 to 27 s | 3e-4 LSB |
| DC, code changed with VIN at VCM, changing bit at 0.4 and 0.6 of VDD | 1 | 8 to 10 s | 3e-4 LSB |

The transient staircase settles only after 0.3 to 0.4 us a code, because each code change throws a glitch that the loop settles with a 27 ns time constant, and it costs as much as the old sweep. Lowering the driver supply during each code change, to keep the inverters out of their high-gain region, gave one fallback a code.

## Fix
The bench takes the third attempt. Each code takes six DC points: the output at both input levels, VIN back at VCM, the changing bit's input at 0.4 and then 0.6 of VDD, and the next code. With VIN at VCM the legs carry no current, so the flip does not disturb the loop, and the two steps jump over the threshold without stopping on it. The points at VCM and between codes are not measured. In `signoff sim signoff/fulcrum_ladder.toml mc --corner ss_cold --samples 2` and the same at ss_hot, only the first operating point of each sample falls back to gmin stepping, and a sample takes about 8 s on one core. The INL and DNL of those four samples are within 1.4e-4 LSB of the old sweep's (0.11188 and 0.12165 against 0.11188 and 0.12171 LSB of INL at ss_cold).
