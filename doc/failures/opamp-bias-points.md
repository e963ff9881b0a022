# Op-amp bias points at the corners

Three bias points of the telescopic op-amp failed at one corner each during sizing.

## Cause
- The PMOS cascodes, gates at VSS and wells on the tail, left the input pair or themselves out of saturation at ff_hot and ss_cold.
- A cascode-bias diode at the cascodes' own L held the NMOS mirror drains at 0.06 V, and one at L = 0.13 um at 0.19 V.
- The NMOS mirror ran at 2.5 uA/um with 0.075 V across it at ff_hot, in triode.
- The output device at L = 0.5 um set its gate, and so the NMOS cascodes' headroom, at only 0.19 to 0.24 V at ff_hot.

## Fix
The PMOS cascode wells moved to VDD (about 0.1 V more VTH) at W = 20 um. The cascode-bias diode is 2 um / 0.2 um, which holds the mirror drains at 0.13 to 0.16 V at every corner. The mirror is 80 um wide, in weak inversion. The output device is 100 um / 0.2 um.

A design run of the op-amp alone at an ideal IB of 10 uA gave 59.1 dB of open-loop gain at ff_hot and OUT = 0.55 V. The project's own openloop bench, with the real fl_bias, gives 60.0 dB there and 59.6 dB at OUT = 0.15 V (`signoff sim signoff/fulcrum_ladder.toml openloop --corner ff_hot`, schematic), just under the 60 dB of the plan's budget. That budget is not a row of the specification, and every linearity row holds at ff_hot.
