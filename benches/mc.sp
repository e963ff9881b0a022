fulcrum-ladder mc: DC code sweeps at both input levels

.include $ROOT/ip/fl_analog.sp
.include $ROOT/benches/fixture.inc

* sweep index
* The kit's PSP transistors have no Newton step limiting. A driver that flips between two DC points
* while the legs carry current throws the virtual ground far off, and so does a point that leaves a
* driver input near its threshold: either falls back to gmin stepping. The code therefore changes only
* with VIN at VCM, where the legs carry no current, and the changing bit's input steps over its
* threshold at 0.4 and 0.6 of VDD. VIN also returns to VCM between its two levels, so that no input
* step in one solve is larger than 0.2 V. Each code
* takes seven points: one input level, VCM, the other level (the order alternates from code to code),
* VCM, the two steps of the next bit, and the next code.
Vindex index 0 0
.param points=7
.func step(x) = floor((x + 0.5)/points)
.func phase(x) = floor(x + 0.5) - points*step(x)
.func part(x) = phase(x) < 3.5 ? 0 : (phase(x) < 4.5 ? 0.4 : (phase(x) < 5.5 ? 0.6 : 1))
.func bit(x, k) = floor((x + 0.5)/pow(2, k)) - 2*floor((x + 0.5)/pow(2, k + 1))
.func gray(x, k) = bit(x, k) + bit(x, k + 1) - 2*bit(x, k)*bit(x, k + 1)
.func drive(x, k) = gray(step(x), k) + (gray(step(x) + 1, k) - gray(step(x), k))*part(x)
.func odd(x) = step(x) - 2*floor(step(x)/2)
.func high(x) = phase(x) < 0.5 ? 1 - odd(x) : odd(x)

* code pins and their complements through 1 kohm, the code being the Gray code of the step
Bd0 ds0 0 V={vdd}*drive(v(index), 0)
Bd1 ds1 0 V={vdd}*drive(v(index), 1)
Bd2 ds2 0 V={vdd}*drive(v(index), 2)
Bd3 ds3 0 V={vdd}*drive(v(index), 3)
Bd4 ds4 0 V={vdd}*drive(v(index), 4)
Bd5 ds5 0 V={vdd}*drive(v(index), 5)
Bd6 ds6 0 V={vdd}*drive(v(index), 6)
Bd7 ds7 0 V={vdd}*drive(v(index), 7)
Rd0 ds0 d0 1k
Rd1 ds1 d1 1k
Rd2 ds2 d2 1k
Rd3 ds3 d3 1k
Rd4 ds4 d4 1k
Rd5 ds5 d5 1k
Rd6 ds6 d6 1k
Rd7 ds7 d7 1k
Bdn0 dns0 0 V={vdd}*(1 - drive(v(index), 0))
Bdn1 dns1 0 V={vdd}*(1 - drive(v(index), 1))
Bdn2 dns2 0 V={vdd}*(1 - drive(v(index), 2))
Bdn3 dns3 0 V={vdd}*(1 - drive(v(index), 3))
Bdn4 dns4 0 V={vdd}*(1 - drive(v(index), 4))
Bdn5 dns5 0 V={vdd}*(1 - drive(v(index), 5))
Bdn6 dns6 0 V={vdd}*(1 - drive(v(index), 6))
Bdn7 dns7 0 V={vdd}*(1 - drive(v(index), 7))
Rdn0 dns0 dn0 1k
Rdn1 dns1 dn1 1k
Rdn2 dns2 dn2 1k
Rdn3 dns3 dn3 1k
Rdn4 dns4 dn4 1k
Rdn5 dns5 dn5 1k
Rdn6 dns6 dn6 1k
Rdn7 dns7 dn7 1k
Rpd pd 0 1k
Rclamp clamp 0 1k

* input at VCM + 0.2 V or VCM - 0.2 V, or at VCM while the code changes
.func level(x) = high(x) > 0.5 ? 0.55 : 0.15
Bvin vin_src 0 V=phase(v(index)) < 0.5 ? level(v(index)) : (phase(v(index)) < 1.5 ? 0.35 : (phase(v(index)) < 2.5 ? level(v(index)) : 0.35))

* Start the first operating point from the driver supply at VDD and the loop at VCM
.nodeset v(xdut.vdrv)={vdd} v(xdut.xrail.r1)={vdd} v(xdut.xrail.r2)={vdd} v(xdut.xrail.r3)={vdd}
+ v(xdut.iout)=0.35 v(vout)=0.35

.control
set num_threads=1
save v(vout) v(index) i(vdd_bias)
* up to the second level of the last code, 7 x 255 + 2
dc vindex 0 1787 1
let bias_ua = -1e6*mean(i(vdd_bias))
print bias_ua

* pick both input levels of every code
let vout_hi = vector(256)
let vout_lo = vector(256)
let code = vector(256)
let j = 0
while j lt 256
  let first = v(vout)[7*j]
  let second = v(vout)[7*j + 2]
  let odd = j - 2*floor(j/2)
  if odd
    let vout_hi[j] = second
    let vout_lo[j] = first
  else
    let vout_hi[j] = first
    let vout_lo[j] = second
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

* zero the record of a dead bias so that the gain check fails it
let dead = (bias_ua lt bias_min_ua) | (bias_ua gt bias_max_ua)
if dead
  echo "note: bias current outside its window"
  let vout_hi = 0*vout_hi
  let vout_lo = 0*vout_lo
end

setscale code
set wr_singlescale
set wr_vecnames
wrdata lin.dat vout_hi vout_lo
.endc
.end
