# Model bench's wake-up run hung

The model's agreement bench writes its own decks around the kit header and cell netlist that signoff hands it. Its first wake-up deck, the whole macro with the sequencer, included benches/seq.inc by `$ROOT` as the plain benches do. The run never finished. Its log showed `$root/build/rtl/fl_seq.vvp: Unable to open input file` and d_cosim warnings of 14/0 inputs and 9/0 outputs, and ngspice then sat idle.

## Cause
signoff replaces `$ROOT` in the decks that it runs, but not in a deck that a command bench writes. ngspice read the rest of the includes through the environment variable, but it folds the case of the d_cosim path, so `$ROOT` inside the `sim_args` string reached Icarus as `$root` and named no file. ngspice hangs rather than stops when d_cosim cannot open its .vvp file.

## Fix
model/model.tcl expands every `.include $ROOT/...` line of a template into the deck it writes, with the project's root written out in place of `$ROOT`, as signoff does for its own decks. The wake-up run then takes about 8 s at tt.
