fulcrum-ladder tb: whole macro with its sequencer, wake-up, tone and all codes

.include $ROOT/ip/fl_analog.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/seq.inc
.include $ROOT/benches/seq_pins.inc

* linear decoding
.param db=0

* timing
* The code steps every 0.5 us from 10 us, counting down from 255 so that the wake-up and the
* tone before it see full scale. VIN sits at VCM - 0.2 V for the first sweep and VCM + 0.2 V
* for the second.
.param tstep=0.5u t0=10u wake=8
.param tsweep={t0+256*tstep} tstop={t0+512*tstep}
.csparam tstop={tstop}
.csparam t0={t0}
.csparam tstep={tstep}
.csparam wake={wake}

* code counting down from 255
Vc0 cs0 0 pulse({vdd} 0 {t0+1*tstep} 0.5n 0.5n {1*tstep-0.5n} {2*tstep})
Vc1 cs1 0 pulse({vdd} 0 {t0+2*tstep} 0.5n 0.5n {2*tstep-0.5n} {4*tstep})
Vc2 cs2 0 pulse({vdd} 0 {t0+4*tstep} 0.5n 0.5n {4*tstep-0.5n} {8*tstep})
Vc3 cs3 0 pulse({vdd} 0 {t0+8*tstep} 0.5n 0.5n {8*tstep-0.5n} {16*tstep})
Vc4 cs4 0 pulse({vdd} 0 {t0+16*tstep} 0.5n 0.5n {16*tstep-0.5n} {32*tstep})
Vc5 cs5 0 pulse({vdd} 0 {t0+32*tstep} 0.5n 0.5n {32*tstep-0.5n} {64*tstep})
Vc6 cs6 0 pulse({vdd} 0 {t0+64*tstep} 0.5n 0.5n {64*tstep-0.5n} {128*tstep})
Vc7 cs7 0 pulse({vdd} 0 {t0+128*tstep} 0.5n 0.5n {128*tstep-0.5n} {256*tstep})
Rc0 cs0 code0 1k
Rc1 cs1 code1 1k
Rc2 cs2 code2 1k
Rc3 cs3 code3 1k
Rc4 cs4 code4 1k
Rc5 cs5 code5 1k
Rc6 cs6 code6 1k
Rc7 cs7 code7 1k

* step guide
* The wake-up and the tone are resampled every 1 ns, so this source puts a corner every 1 ns from
* 1 us to 10 us and holds the step there. The code sweep after it runs with loose steps.
Vguide guide 0 pulse(0 1 1u 1n 1n 0 2n 4500)
Rguide guide 0 1k

* input: DC for the wake-up, a 1 MHz tone from 3 us to 10 us, then the two DC levels
Bvin vin_src 0 V=time < 3u ? 0.15 : (time < 10u ? 0.35 - 0.2*cos(2*pi*1e6*(time - 3u)) :
+ (time < {tsweep} ? 0.15 : 0.15 + 0.4*min(1, (time - {tsweep})/10n)))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(clamp) i(vdd_bias)
tran 1n $&tstop 0 20n

* alive: clamp released and bias in its window
meas tran clamp_v find v(clamp) at=2.9u
meas tran bias_avg avg i(vdd_bias) from=4u to=10u
let bias_ua = -1e6*bias_avg
let alive = (clamp_v lt 0.1) & (bias_ua ge bias_min_ua) & (bias_ua le bias_max_ua)
print clamp_v bias_ua

* output at the end of every code step
let samples = vector(512)
let n = 0
while n lt 512
  let at_time = t0 + (n + 1)*tstep - 20n
  meas tran sample find v(vout) at=$&at_time
  let samples[n] = sample
  let n = n + 1
end
echo "t_pd = $&tpd" > marks.txt
echo "wake = $&wake" >> marks.txt

* uniform records of the wake-up (1 to 3 us) and the tone (3 to 10 us), 1 ns apart
linearize v(vout)
setplot new
let time = tran2.time[1000,3000]
let vout = tran2.v(vout)[1000,3000]
setscale time
wrdata wake.dat vout
setplot new
let time = tran2.time[3000,10000]
let vout = tran2.v(vout)[3000,10000]
setscale time
wrdata tone.dat vout

* both sweeps
setplot new
let code = 255 - vector(256)
let vout_lo = tran1.samples[0,255]
let vout_hi = tran1.samples[256,511]
let alive = tran1.alive
if alive eq 0
  echo "note: macro not alive (clamp or bias window)"
  let vout_lo = 0*vout_lo
  let vout_hi = 0*vout_hi
end
setscale code
wrdata lin.dat vout_hi vout_lo
.endc
.end
