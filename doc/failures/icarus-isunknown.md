# Reset test reported known outputs as unknown

The sequencer's reset test runs five copies of fl_seq side by side, each with other unknown inputs, and first counted an unknown output with `$isunknown` on each bit. With every output at a plain 0 or 1 in the waveform it still counted unknown bits.

## Cause
In Icarus 13, `$isunknown` of one bit that is picked by variable indices from an array of nets returns 1 whatever the bit's value.

## Fix
benches/seq/fl_seq_reset_tb.sv compares each bit with 0 and with 1 and counts it as unknown only when it equals neither. With a copy of fl_seq whose synchroniser has no reset (its flops clocked by CLK alone), the test counts 40 unknown outputs at commit 6e94dcc, and 0 with the design as it stands.
