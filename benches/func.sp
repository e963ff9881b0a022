fulcrum-ladder func: whole macro with its sequencer at the lowest legal WAKE, major-carry codes

.include $ROOT/ip/fl_analog.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/seq.inc
.include $ROOT/benches/seq_pins.inc

* linear decoding
.param db=0

* timing
.param tstep=0.5u t0=4u wake=3
.param tstop={t0+32*tstep}
.csparam tstop={tstop}
.csparam t0={t0}
.csparam tstep={tstep}

* codes, then input at VCM - 0.2 V for the first pass and VCM + 0.2 V for the second
.include $ROOT/benches/func_codes.inc
Vin vin_src 0 pwl(0 0.15 {t0+16*tstep} 0.15 {t0+16*tstep+10n} 0.55)

.control
set num_threads=1
save v(vout) v(clamp) i(vdd_bias)
tran 1n $&tstop 0 2n

* alive: clamp released and bias in its window
meas tran clamp_v find v(clamp) at=3.9u
meas tran bias_avg avg i(vdd_bias) from=3u to=4u
let bias_ua = -1e6*bias_avg
let alive = (clamp_v lt 0.1) & (bias_ua ge bias_min_ua) & (bias_ua le bias_max_ua)
print clamp_v bias_ua

* output at the end of every code step
let samples = vector(32)
let n = 0
while n lt 32
  let at_time = t0 + (n + 1)*tstep - 20n
  meas tran sample find v(vout) at=$&at_time
  let samples[n] = sample
  let n = n + 1
end
compose code values 255 128 127 64 63 32 31 16 15 8 7 4 3 2 1 0
let vout_lo = samples[0,15]
let vout_hi = samples[16,31]
if alive eq 0
  echo "note: macro not alive (clamp or bias window)"
  let vout_lo = 0*vout_lo
  let vout_hi = 0*vout_hi
end
setscale code
set wr_singlescale
set wr_vecnames
wrdata lin.dat vout_hi vout_lo
.endc
.end
