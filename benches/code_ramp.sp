fulcrum-ladder code_ramp: gain ramp from 0 to 255, one code every 100 ns, VIN at VCM - 0.2 V

.include $ROOT/ip/fl_analog.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/dn_skew.inc
Rpd pd 0 1k
Rclamp clamp 0 1k

* static sweep index
* The same seven points a code as the mc bench, for the same reason: the code changes only with VIN
* at VCM, and the changing bit steps over its threshold at 0.4 and 0.6 of VDD. At its rest value of -1
* the index drives nothing, so the transient sees VIN at VCM - 0.2 V and the pulse sources alone.
Vindex index 0 -1
.param points=7
.func step(x) = floor((x + 0.5)/points)
.func phase(x) = floor(x + 0.5) - points*step(x)
.func part(x) = phase(x) < 3.5 ? 0 : (phase(x) < 4.5 ? 0.4 : (phase(x) < 5.5 ? 0.6 : 1))
.func bit(x, k) = floor((x + 0.5)/pow(2, k)) - 2*floor((x + 0.5)/pow(2, k + 1))
.func gray(x, k) = bit(x, k) + bit(x, k + 1) - 2*bit(x, k)*bit(x, k + 1)
.func drive(x, k) = x < -0.5 ? 0 : gray(step(x), k) + (gray(step(x) + 1, k) - gray(step(x), k))*part(x)
.func odd(x) = step(x) - 2*floor(step(x)/2)
.func high(x) = phase(x) < 0.5 ? 1 - odd(x) : odd(x)

* ramp sources with the sequencer's 0.2 ns edges, DN late by dn_skew
* Bit k stays low for 2^k periods and then toggles every 2^k periods, so code m starts at m periods.
* The record is sampled on a 1 ns grid, so an override of period (--at period=70n) must be a whole
* number of nanoseconds.
.param period=100n edge=0.2n
.csparam pin_mid={vdd/2}
.csparam period_ns={period/1n}
Vpd0 pd0 0 pulse(0 {vdd} {period} {edge} {edge} {period - edge} {2*period})
Vpd1 pd1 0 pulse(0 {vdd} {2*period} {edge} {edge} {2*period - edge} {4*period})
Vpd2 pd2 0 pulse(0 {vdd} {4*period} {edge} {edge} {4*period - edge} {8*period})
Vpd3 pd3 0 pulse(0 {vdd} {8*period} {edge} {edge} {8*period - edge} {16*period})
Vpd4 pd4 0 pulse(0 {vdd} {16*period} {edge} {edge} {16*period - edge} {32*period})
Vpd5 pd5 0 pulse(0 {vdd} {32*period} {edge} {edge} {32*period - edge} {64*period})
Vpd6 pd6 0 pulse(0 {vdd} {64*period} {edge} {edge} {64*period - edge} {128*period})
Vpd7 pd7 0 pulse(0 {vdd} {128*period} {edge} {edge} {128*period - edge} {256*period})
Vpdn0 pdn0 0 pulse({vdd} 0 {period + dn_skew} {edge} {edge} {period - edge} {2*period})
Vpdn1 pdn1 0 pulse({vdd} 0 {2*period + dn_skew} {edge} {edge} {2*period - edge} {4*period})
Vpdn2 pdn2 0 pulse({vdd} 0 {4*period + dn_skew} {edge} {edge} {4*period - edge} {8*period})
Vpdn3 pdn3 0 pulse({vdd} 0 {8*period + dn_skew} {edge} {edge} {8*period - edge} {16*period})
Vpdn4 pdn4 0 pulse({vdd} 0 {16*period + dn_skew} {edge} {edge} {16*period - edge} {32*period})
Vpdn5 pdn5 0 pulse({vdd} 0 {32*period + dn_skew} {edge} {edge} {32*period - edge} {64*period})
Vpdn6 pdn6 0 pulse({vdd} 0 {64*period + dn_skew} {edge} {edge} {64*period - edge} {128*period})
Vpdn7 pdn7 0 pulse({vdd} 0 {128*period + dn_skew} {edge} {edge} {128*period - edge} {256*period})

* static code on top of the ramp sources, then 1 kohm to the pins
Bd0 ds0 pd0 V={vdd}*drive(v(index), 0)
Bd1 ds1 pd1 V={vdd}*drive(v(index), 1)
Bd2 ds2 pd2 V={vdd}*drive(v(index), 2)
Bd3 ds3 pd3 V={vdd}*drive(v(index), 3)
Bd4 ds4 pd4 V={vdd}*drive(v(index), 4)
Bd5 ds5 pd5 V={vdd}*drive(v(index), 5)
Bd6 ds6 pd6 V={vdd}*drive(v(index), 6)
Bd7 ds7 pd7 V={vdd}*drive(v(index), 7)
Rd0 ds0 d0 1k
Rd1 ds1 d1 1k
Rd2 ds2 d2 1k
Rd3 ds3 d3 1k
Rd4 ds4 d4 1k
Rd5 ds5 d5 1k
Rd6 ds6 d6 1k
Rd7 ds7 d7 1k
Bdn0 dns0 pdn0 V=-{vdd}*drive(v(index), 0)
Bdn1 dns1 pdn1 V=-{vdd}*drive(v(index), 1)
Bdn2 dns2 pdn2 V=-{vdd}*drive(v(index), 2)
Bdn3 dns3 pdn3 V=-{vdd}*drive(v(index), 3)
Bdn4 dns4 pdn4 V=-{vdd}*drive(v(index), 4)
Bdn5 dns5 pdn5 V=-{vdd}*drive(v(index), 5)
Bdn6 dns6 pdn6 V=-{vdd}*drive(v(index), 6)
Bdn7 dns7 pdn7 V=-{vdd}*drive(v(index), 7)
Rdn0 dns0 dn0 1k
Rdn1 dns1 dn1 1k
Rdn2 dns2 dn2 1k
Rdn3 dns3 dn3 1k
Rdn4 dns4 dn4 1k
Rdn5 dns5 dn5 1k
Rdn6 dns6 dn6 1k
Rdn7 dns7 dn7 1k

* input at VCM - 0.2 V, or the static sweep's levels
.func level(x) = high(x) > 0.5 ? 0.55 : 0.15
Bvin vin_src 0 V=v(index) < -0.5 ? 0.15 : (phase(v(index)) < 0.5 ? level(v(index)) : (phase(v(index)) < 1.5 ? 0.35 : (phase(v(index)) < 2.5 ? level(v(index)) : 0.35)))

* Start the first operating point from the driver supply at VDD and the loop at VCM
.nodeset v(xdut.vdrv)={vdd} v(xdut.xrail.r1)={vdd} v(xdut.xrail.r2)={vdd} v(xdut.xrail.r3)={vdd}
+ v(xdut.iout)=0.35 v(vout)=0.35

.control
set num_threads=1
save v(vout) v(index) i(vdd_bias) v(xdut.vdrv) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)

* static sweep, VDRV settled at every point
dc vindex 0 1787 1
let bias_ua = -1e6*mean(i(vdd_bias))
print bias_ua

* pick both input levels and VDRV at VCM - 0.2 V for every code
let vout_hi = vector(256)
let vout_lo = vector(256)
let vdrv = vector(256)
let j = 0
while j lt 256
  let first = v(vout)[7*j]
  let second = v(vout)[7*j + 2]
  let odd = j - 2*floor(j/2)
  if odd
    let vout_hi[j] = second
    let vout_lo[j] = first
    let vdrv[j] = v(xdut.vdrv)[7*j]
  else
    let vout_hi[j] = first
    let vout_lo[j] = second
    let vdrv[j] = v(xdut.vdrv)[7*j + 2]
  end
  let j = j + 1
end

* code of each step, the Gray code of its index
let index = vector(256)
let code = 0*index
let k = 0
while k lt 8
  let bit = floor(index/2^k + 1e-9) - 2*floor(index/2^(k+1) + 1e-9)
  let next = floor(index/2^(k+1) + 1e-9) - 2*floor(index/2^(k+2) + 1e-9)
  let code = code + 2^k*(bit + next - 2*bit*next)
  let k = k + 1
end

let alive = (bias_ua ge bias_min_ua) & (bias_ua le bias_max_ua)
if alive
  setscale code
  set wr_singlescale
  set wr_vecnames
  wrdata static.dat vout_hi vout_lo vdrv
else
  echo "note: macro not alive (bias window)"
end

* the ramp, from the operating point at code 0
if alive
  let stop = 256e-9*period_ns
  tran 1n $&stop 0 1n
  linearize v(vout) v(xdut.vdrv) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
  set uniform = $curplot

  * sample each step's end 1 ns before the next edge, and VDRV's lowest point within the step
  * The code column is read back from D0 to D7 at the sample, so a source out of step shows in the
  * record.
  setplot new
  let code = vector(256)
  let vout = vector(256)
  let vdrv_min = vector(256)
  let j = 0
  while j lt 256
    let first = period_ns*j
    let last = first + period_ns - 1
    let vout[j] = {$uniform}.v(vout)[last]
    let vdrv_min[j] = vecmin({$uniform}.v(xdut.vdrv)[first,last])
    let low_bits = ({$uniform}.v(d0)[last] gt pin_mid) + 2*({$uniform}.v(d1)[last] gt pin_mid)
    let low_bits = low_bits + 4*({$uniform}.v(d2)[last] gt pin_mid) + 8*({$uniform}.v(d3)[last] gt pin_mid)
    let high_bits = ({$uniform}.v(d4)[last] gt pin_mid) + 2*({$uniform}.v(d5)[last] gt pin_mid)
    let high_bits = high_bits + 4*({$uniform}.v(d6)[last] gt pin_mid) + 8*({$uniform}.v(d7)[last] gt pin_mid)
    let code[j] = low_bits + 16*high_bits
    let j = j + 1
  end
  setscale code
  set wr_singlescale
  set wr_vecnames
  wrdata ramp.dat vout vdrv_min
end
.endc
.end
