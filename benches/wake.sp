fulcrum-ladder wake: PD to VOUT within 1 LSB at the highest legal WAKE

.include $ROOT/ip/fl_analog.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/seq.inc
.include $ROOT/benches/seq_pins.inc

* highest legal WAKE, linear decoding
.param wake=15 db=0
.param t_stop=5u t_fine=1u t_first=1u
.include $ROOT/benches/wake_run.inc
.end
