fulcrum-ladder glitch: major carry 128 to 127 and back, VIN at VCM - 0.2 V

.include $ROOT/ip/fl_analog.sp
.include $ROOT/benches/fixture.inc
Rpd pd 0 1k
Rclamp clamp 0 1k

* codes before, between and after the two steps
* The post script takes the edge times from its command line and checks them against D7.
.param first=128 second=127 third=128
.param t_down=0.5u t_up=2u edge=0.5n
.param vin_dc=0.15
.func bitv(c, k) = vdd*(floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1)))
Vin vin_src 0 {vin_dc}

* code pins and their complements through 1 kohm, 0.5 ns edges
Vd0 ds0 0 pwl(0 {bitv(first, 0)} {t_down} {bitv(first, 0)} {t_down + edge} {bitv(second, 0)} {t_up} {bitv(second, 0)} {t_up + edge} {bitv(third, 0)})
Vd1 ds1 0 pwl(0 {bitv(first, 1)} {t_down} {bitv(first, 1)} {t_down + edge} {bitv(second, 1)} {t_up} {bitv(second, 1)} {t_up + edge} {bitv(third, 1)})
Vd2 ds2 0 pwl(0 {bitv(first, 2)} {t_down} {bitv(first, 2)} {t_down + edge} {bitv(second, 2)} {t_up} {bitv(second, 2)} {t_up + edge} {bitv(third, 2)})
Vd3 ds3 0 pwl(0 {bitv(first, 3)} {t_down} {bitv(first, 3)} {t_down + edge} {bitv(second, 3)} {t_up} {bitv(second, 3)} {t_up + edge} {bitv(third, 3)})
Vd4 ds4 0 pwl(0 {bitv(first, 4)} {t_down} {bitv(first, 4)} {t_down + edge} {bitv(second, 4)} {t_up} {bitv(second, 4)} {t_up + edge} {bitv(third, 4)})
Vd5 ds5 0 pwl(0 {bitv(first, 5)} {t_down} {bitv(first, 5)} {t_down + edge} {bitv(second, 5)} {t_up} {bitv(second, 5)} {t_up + edge} {bitv(third, 5)})
Vd6 ds6 0 pwl(0 {bitv(first, 6)} {t_down} {bitv(first, 6)} {t_down + edge} {bitv(second, 6)} {t_up} {bitv(second, 6)} {t_up + edge} {bitv(third, 6)})
Vd7 ds7 0 pwl(0 {bitv(first, 7)} {t_down} {bitv(first, 7)} {t_down + edge} {bitv(second, 7)} {t_up} {bitv(second, 7)} {t_up + edge} {bitv(third, 7)})
Rd0 ds0 d0 1k
Rd1 ds1 d1 1k
Rd2 ds2 d2 1k
Rd3 ds3 d3 1k
Rd4 ds4 d4 1k
Rd5 ds5 d5 1k
Rd6 ds6 d6 1k
Rd7 ds7 d7 1k
Vdn0 dns0 0 pwl(0 {vdd - bitv(first, 0)} {t_down} {vdd - bitv(first, 0)} {t_down + edge} {vdd - bitv(second, 0)} {t_up} {vdd - bitv(second, 0)} {t_up + edge} {vdd - bitv(third, 0)})
Vdn1 dns1 0 pwl(0 {vdd - bitv(first, 1)} {t_down} {vdd - bitv(first, 1)} {t_down + edge} {vdd - bitv(second, 1)} {t_up} {vdd - bitv(second, 1)} {t_up + edge} {vdd - bitv(third, 1)})
Vdn2 dns2 0 pwl(0 {vdd - bitv(first, 2)} {t_down} {vdd - bitv(first, 2)} {t_down + edge} {vdd - bitv(second, 2)} {t_up} {vdd - bitv(second, 2)} {t_up + edge} {vdd - bitv(third, 2)})
Vdn3 dns3 0 pwl(0 {vdd - bitv(first, 3)} {t_down} {vdd - bitv(first, 3)} {t_down + edge} {vdd - bitv(second, 3)} {t_up} {vdd - bitv(second, 3)} {t_up + edge} {vdd - bitv(third, 3)})
Vdn4 dns4 0 pwl(0 {vdd - bitv(first, 4)} {t_down} {vdd - bitv(first, 4)} {t_down + edge} {vdd - bitv(second, 4)} {t_up} {vdd - bitv(second, 4)} {t_up + edge} {vdd - bitv(third, 4)})
Vdn5 dns5 0 pwl(0 {vdd - bitv(first, 5)} {t_down} {vdd - bitv(first, 5)} {t_down + edge} {vdd - bitv(second, 5)} {t_up} {vdd - bitv(second, 5)} {t_up + edge} {vdd - bitv(third, 5)})
Vdn6 dns6 0 pwl(0 {vdd - bitv(first, 6)} {t_down} {vdd - bitv(first, 6)} {t_down + edge} {vdd - bitv(second, 6)} {t_up} {vdd - bitv(second, 6)} {t_up + edge} {vdd - bitv(third, 6)})
Vdn7 dns7 0 pwl(0 {vdd - bitv(first, 7)} {t_down} {vdd - bitv(first, 7)} {t_down + edge} {vdd - bitv(second, 7)} {t_up} {vdd - bitv(second, 7)} {t_up + edge} {vdd - bitv(third, 7)})
Rdn0 dns0 dn0 1k
Rdn1 dns1 dn1 1k
Rdn2 dns2 dn2 1k
Rdn3 dns3 dn3 1k
Rdn4 dns4 dn4 1k
Rdn5 dns5 dn5 1k
Rdn6 dns6 dn6 1k
Rdn7 dns7 dn7 1k

.control
set num_threads=1
save v(vout) v(d7) i(vdd_bias)

* alive: bias window and full-scale gain, static code 255 at both input levels
alterparam first=255
alterparam vin_dc=0.55
reset
op
set high_op = $curplot
alterparam vin_dc=0.15
reset
op
set low_op = $curplot

* both steps in one transient
* Plots are named from $curplot because reset shifts ngspice's plot numbers.
alterparam first=128
reset
tran 0.1n 3.5u 0 0.5n

let bias_ua = -1e6*{$low_op}.i(vdd_bias)
let gain_err_db = 20*log10(abs({$high_op}.v(vout) - {$low_op}.v(vout))/0.4) - 20*log10(255/256*20/20.2)
print bias_ua
print gain_err_db
let alive = (bias_ua ge bias_min_ua) & (bias_ua le bias_max_ua) & (abs(gain_err_db) le 0.1)

* uniform record from 0.4 us, 0.1 ns apart
* A dead macro writes no record, so the post script prints its failing figures.
if alive
  linearize v(vout) v(d7)
  set uniform = $curplot
  setplot new
  let time = {$uniform}.time[4000,35000]
  let vout = {$uniform}.v(vout)[4000,35000]
  let d7 = {$uniform}.v(d7)[4000,35000]
  setscale time
  set wr_singlescale
  set wr_vecnames
  wrdata glitch.dat vout d7
else
  echo "note: macro not alive (bias window or full-scale gain)"
end
.endc
.end
