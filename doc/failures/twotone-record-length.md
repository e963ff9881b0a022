# Two-tone bench read past its record

The first twotone bench ran `tran 0.5n 12u 0 1n`, linearized VOUT and took samples 4000 to 23999 as the last 10 us, on the assumption that the linearized record had a 0.5 ns step. The run stopped with `upper limit 23999 should be 12008`.

## Cause
The linearized record held 12009 points over 12 us, about 1 ns apart, not 0.5 ns. An index range fixed in the deck depends on a step that ngspice chooses.

## Fix
The deck writes the whole linearized record, and benches/measure/im3.tcl keeps the last 10 us of it (`--span 10e-6`) from the record's own time column, then checks that the span is coherent with both tones and both products. The model's two-tone deck uses the same script. tests/test_im3.tcl holds a record with a settling start that the span must leave out.
