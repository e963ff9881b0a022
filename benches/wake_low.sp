fulcrum-ladder wake_low: PD to VOUT within 1 LSB at the lowest legal WAKE

.include $ROOT/ip/fl_analog.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/seq.inc
.include $ROOT/benches/seq_pins.inc

* lowest legal WAKE, linear decoding
* The bias and the op-amp must be ready when the sequencer releases, 0.4 to 0.5 us after PD falls.
.param wake=3 db=0
.param t_stop=5u t_fine=1u t_first=1u
.include $ROOT/benches/wake_run.inc
.end
