# Start-up ratio moved with mismatch

The first start-up bench gave ratios from 0.940 to 1.058 over 20 fixed-seed mismatch samples at ff, 1.32 V, -40 C, although every sample started cleanly (schematic, `signoff sim signoff/fulcrum_ladder.toml startup --corner ff_hot --at temp=-40 --samples 20`). A mismatch run of it at the 0.9 limit would fail samples with no start-up fault.

## Cause
The PD release, the supply ramp and the forced start were three separate instances of fl_bias. Under mismatch each instance draws its own devices, so the ratio compared three different bias currents.

## Fix
The bench runs one instance three times with alterparam and reset, and a run keeps its mismatch across them. The reference is a forced start of that same instance by a bench-side current kick on its PMOS gate node, on only in that run. In the same run of the new bench the ratio of every sample now lies within 1e-5 of 1, and a run costs about 5 s of CPU instead of 9.5 s.

## Note
In the CI run of this bench, the first operating point of the supply-ramp run, where VDD is still 0 V, was solved only by ngspice's transient fallback in 2 of the 20 samples at ss_cold (samples 4 and 12). signoff notes it for the startup bench. With the supply at zero, the nodes that only the 0.35 V common level reaches through the op-amp's input pair are barely defined, and any solution of them is a zero-current start, which is the state the run needs. Both samples start and read a ratio within 1e-5 of 1.
