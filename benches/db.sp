fulcrum-ladder db: whole macro with its sequencer in the dB-linear mode, every attenuation step

.include $ROOT/ip/fl_analog.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/seq.inc
.include $ROOT/benches/seq_pins.inc

* timing
* CODE[5:0] counts k up from 0, one step every six clock periods, each edge 2 ns after a rising
* clock edge as the radio's own logic would launch it. Within each step VIN spends half the time
* at each level, swapping their order from step to step, so that every sample follows exactly one
* change (code or input).
.param wake=3 db=1
.param tslot=0.6u t0=4.052u
.param tstop={t0+64*tslot}
.csparam tstop={tstop}
.csparam t0={t0}
.csparam tslot={tslot}

* attenuation step k on CODE[5:0]; CODE[7:6] low
Vc0 cs0 0 pulse(0 {vdd} {t0+1*tslot} 0.5n 0.5n {1*tslot-0.5n} {2*tslot})
Vc1 cs1 0 pulse(0 {vdd} {t0+2*tslot} 0.5n 0.5n {2*tslot-0.5n} {4*tslot})
Vc2 cs2 0 pulse(0 {vdd} {t0+4*tslot} 0.5n 0.5n {4*tslot-0.5n} {8*tslot})
Vc3 cs3 0 pulse(0 {vdd} {t0+8*tslot} 0.5n 0.5n {8*tslot-0.5n} {16*tslot})
Vc4 cs4 0 pulse(0 {vdd} {t0+16*tslot} 0.5n 0.5n {16*tslot-0.5n} {32*tslot})
Vc5 cs5 0 pulse(0 {vdd} {t0+32*tslot} 0.5n 0.5n {32*tslot-0.5n} {64*tslot})
Vc6 cs6 0 0
Vc7 cs7 0 0
Rc0 cs0 code0 1k
Rc1 cs1 code1 1k
Rc2 cs2 code2 1k
Rc3 cs3 code3 1k
Rc4 cs4 code4 1k
Rc5 cs5 code5 1k
Rc6 cs6 code6 1k
Rc7 cs7 code7 1k

* input: low, then high, high, low, low, high and so on, half a step each
Vin vin_src 0 pulse(0.15 0.55 {t0+tslot/2} 10n 10n {tslot-10n} {2*tslot})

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

* output at the end of each half step
let vout_lo = vector(64)
let vout_hi = vector(64)
let k = 0
while k lt 64
  let first_end = t0 + (k + 0.5)*tslot - 20n
  let second_end = t0 + (k + 1)*tslot - 20n
  meas tran first find v(vout) at=$&first_end
  meas tran second find v(vout) at=$&second_end
  if k - 2*floor(k/2) eq 0
    let vout_lo[k] = first
    let vout_hi[k] = second
  else
    let vout_hi[k] = first
    let vout_lo[k] = second
  end
  let first = 0
  let second = 0
  let k = k + 1
end
let step = vector(64)
if alive eq 0
  echo "note: macro not alive (clamp or bias window)"
  let vout_lo = 0*vout_lo
  let vout_hi = 0*vout_hi
end
setscale step
set wr_singlescale
set wr_vecnames
wrdata db.dat vout_hi vout_lo
.endc
.end
