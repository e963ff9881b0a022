fulcrum-ladder ramp: supply ramp, PD falling 40 us later, wake-up at the highest legal WAKE

.include $ROOT/ip/fl_analog.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/seq.inc
.include $ROOT/benches/seq_pins.inc

* linear decoding
.param db=0

* supply ramp over 10 us, PD falling 40 us after its end
* These override the defaults of fixture.inc and seq_pins.inc. PD keeps the clock phase of the
* wake bench, 1 ns after an edge.
.param ramp=1 t_ramp=10u
.param tpd=50.05125u
.param wake=15
.param t_stop=54u t_fine=49.9u t_first=49.9u
.include $ROOT/benches/wake_run.inc
.end
