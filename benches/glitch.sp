fulcrum-ladder glitch: full-scale steps and the major carry, VIN at VCM and at VCM - 0.2 V, DN aligned, late and early

.include $ROOT/ip/fl_analog.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/dn_skew.inc
Rpd pd 0 1k
Rclamp clamp 0 1k

* code schedule, one transient a pass
* The major carry runs first at VIN = VCM - 0.2 V, then at VIN = VCM, then 0 to 255 and back at
* VIN = VCM. The step from 127 to 0 at t5 only sets up the full-scale pair and is not measured.
* The post script takes the edge times and codes from its command line and checks them against D7
* and D0, so keep the two in step.
.param c0=127 c1=128 c2=127 c3=128 c4=127 c5=0 c6=255 c7=0
.param t1=0.5u t2=1.5u t3=3u t4=4u t5=5.05u t6=5.5u t7=6.5u
.param t_vin=2.55u vin_low=0.15 vin_mid=0.35 vin_start=0.15

* D and DN through 1 kohm with the sequencer's 0.2 ns edges
* Pass 0 drives DN aligned with D, pass 1 drives it late by dn_skew and pass 2 early by dn_skew.
.param edge=0.2n
.param pass=0
.param dn_shift={dn_skew*((pass == 1) - (pass == 2))}
.func bitv(c, k) = vdd*(floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1)))
Vin vin_src 0 pwl(0 {vin_start} {t_vin} {vin_low} {t_vin + 100n} {vin_mid})
Vd0 ds0 0 pwl(0 {bitv(c0, 0)}
+ {t1} {bitv(c0, 0)} {t1 + edge} {bitv(c1, 0)}
+ {t2} {bitv(c1, 0)} {t2 + edge} {bitv(c2, 0)}
+ {t3} {bitv(c2, 0)} {t3 + edge} {bitv(c3, 0)}
+ {t4} {bitv(c3, 0)} {t4 + edge} {bitv(c4, 0)}
+ {t5} {bitv(c4, 0)} {t5 + edge} {bitv(c5, 0)}
+ {t6} {bitv(c5, 0)} {t6 + edge} {bitv(c6, 0)}
+ {t7} {bitv(c6, 0)} {t7 + edge} {bitv(c7, 0)})
Vd1 ds1 0 pwl(0 {bitv(c0, 1)}
+ {t1} {bitv(c0, 1)} {t1 + edge} {bitv(c1, 1)}
+ {t2} {bitv(c1, 1)} {t2 + edge} {bitv(c2, 1)}
+ {t3} {bitv(c2, 1)} {t3 + edge} {bitv(c3, 1)}
+ {t4} {bitv(c3, 1)} {t4 + edge} {bitv(c4, 1)}
+ {t5} {bitv(c4, 1)} {t5 + edge} {bitv(c5, 1)}
+ {t6} {bitv(c5, 1)} {t6 + edge} {bitv(c6, 1)}
+ {t7} {bitv(c6, 1)} {t7 + edge} {bitv(c7, 1)})
Vd2 ds2 0 pwl(0 {bitv(c0, 2)}
+ {t1} {bitv(c0, 2)} {t1 + edge} {bitv(c1, 2)}
+ {t2} {bitv(c1, 2)} {t2 + edge} {bitv(c2, 2)}
+ {t3} {bitv(c2, 2)} {t3 + edge} {bitv(c3, 2)}
+ {t4} {bitv(c3, 2)} {t4 + edge} {bitv(c4, 2)}
+ {t5} {bitv(c4, 2)} {t5 + edge} {bitv(c5, 2)}
+ {t6} {bitv(c5, 2)} {t6 + edge} {bitv(c6, 2)}
+ {t7} {bitv(c6, 2)} {t7 + edge} {bitv(c7, 2)})
Vd3 ds3 0 pwl(0 {bitv(c0, 3)}
+ {t1} {bitv(c0, 3)} {t1 + edge} {bitv(c1, 3)}
+ {t2} {bitv(c1, 3)} {t2 + edge} {bitv(c2, 3)}
+ {t3} {bitv(c2, 3)} {t3 + edge} {bitv(c3, 3)}
+ {t4} {bitv(c3, 3)} {t4 + edge} {bitv(c4, 3)}
+ {t5} {bitv(c4, 3)} {t5 + edge} {bitv(c5, 3)}
+ {t6} {bitv(c5, 3)} {t6 + edge} {bitv(c6, 3)}
+ {t7} {bitv(c6, 3)} {t7 + edge} {bitv(c7, 3)})
Vd4 ds4 0 pwl(0 {bitv(c0, 4)}
+ {t1} {bitv(c0, 4)} {t1 + edge} {bitv(c1, 4)}
+ {t2} {bitv(c1, 4)} {t2 + edge} {bitv(c2, 4)}
+ {t3} {bitv(c2, 4)} {t3 + edge} {bitv(c3, 4)}
+ {t4} {bitv(c3, 4)} {t4 + edge} {bitv(c4, 4)}
+ {t5} {bitv(c4, 4)} {t5 + edge} {bitv(c5, 4)}
+ {t6} {bitv(c5, 4)} {t6 + edge} {bitv(c6, 4)}
+ {t7} {bitv(c6, 4)} {t7 + edge} {bitv(c7, 4)})
Vd5 ds5 0 pwl(0 {bitv(c0, 5)}
+ {t1} {bitv(c0, 5)} {t1 + edge} {bitv(c1, 5)}
+ {t2} {bitv(c1, 5)} {t2 + edge} {bitv(c2, 5)}
+ {t3} {bitv(c2, 5)} {t3 + edge} {bitv(c3, 5)}
+ {t4} {bitv(c3, 5)} {t4 + edge} {bitv(c4, 5)}
+ {t5} {bitv(c4, 5)} {t5 + edge} {bitv(c5, 5)}
+ {t6} {bitv(c5, 5)} {t6 + edge} {bitv(c6, 5)}
+ {t7} {bitv(c6, 5)} {t7 + edge} {bitv(c7, 5)})
Vd6 ds6 0 pwl(0 {bitv(c0, 6)}
+ {t1} {bitv(c0, 6)} {t1 + edge} {bitv(c1, 6)}
+ {t2} {bitv(c1, 6)} {t2 + edge} {bitv(c2, 6)}
+ {t3} {bitv(c2, 6)} {t3 + edge} {bitv(c3, 6)}
+ {t4} {bitv(c3, 6)} {t4 + edge} {bitv(c4, 6)}
+ {t5} {bitv(c4, 6)} {t5 + edge} {bitv(c5, 6)}
+ {t6} {bitv(c5, 6)} {t6 + edge} {bitv(c6, 6)}
+ {t7} {bitv(c6, 6)} {t7 + edge} {bitv(c7, 6)})
Vd7 ds7 0 pwl(0 {bitv(c0, 7)}
+ {t1} {bitv(c0, 7)} {t1 + edge} {bitv(c1, 7)}
+ {t2} {bitv(c1, 7)} {t2 + edge} {bitv(c2, 7)}
+ {t3} {bitv(c2, 7)} {t3 + edge} {bitv(c3, 7)}
+ {t4} {bitv(c3, 7)} {t4 + edge} {bitv(c4, 7)}
+ {t5} {bitv(c4, 7)} {t5 + edge} {bitv(c5, 7)}
+ {t6} {bitv(c5, 7)} {t6 + edge} {bitv(c6, 7)}
+ {t7} {bitv(c6, 7)} {t7 + edge} {bitv(c7, 7)})
Rd0 ds0 d0 1k
Rd1 ds1 d1 1k
Rd2 ds2 d2 1k
Rd3 ds3 d3 1k
Rd4 ds4 d4 1k
Rd5 ds5 d5 1k
Rd6 ds6 d6 1k
Rd7 ds7 d7 1k
Vdn0 dns0 0 pwl(0 {vdd - bitv(c0, 0)}
+ {t1 + dn_shift} {vdd - bitv(c0, 0)} {t1 + dn_shift + edge} {vdd - bitv(c1, 0)}
+ {t2 + dn_shift} {vdd - bitv(c1, 0)} {t2 + dn_shift + edge} {vdd - bitv(c2, 0)}
+ {t3 + dn_shift} {vdd - bitv(c2, 0)} {t3 + dn_shift + edge} {vdd - bitv(c3, 0)}
+ {t4 + dn_shift} {vdd - bitv(c3, 0)} {t4 + dn_shift + edge} {vdd - bitv(c4, 0)}
+ {t5 + dn_shift} {vdd - bitv(c4, 0)} {t5 + dn_shift + edge} {vdd - bitv(c5, 0)}
+ {t6 + dn_shift} {vdd - bitv(c5, 0)} {t6 + dn_shift + edge} {vdd - bitv(c6, 0)}
+ {t7 + dn_shift} {vdd - bitv(c6, 0)} {t7 + dn_shift + edge} {vdd - bitv(c7, 0)})
Vdn1 dns1 0 pwl(0 {vdd - bitv(c0, 1)}
+ {t1 + dn_shift} {vdd - bitv(c0, 1)} {t1 + dn_shift + edge} {vdd - bitv(c1, 1)}
+ {t2 + dn_shift} {vdd - bitv(c1, 1)} {t2 + dn_shift + edge} {vdd - bitv(c2, 1)}
+ {t3 + dn_shift} {vdd - bitv(c2, 1)} {t3 + dn_shift + edge} {vdd - bitv(c3, 1)}
+ {t4 + dn_shift} {vdd - bitv(c3, 1)} {t4 + dn_shift + edge} {vdd - bitv(c4, 1)}
+ {t5 + dn_shift} {vdd - bitv(c4, 1)} {t5 + dn_shift + edge} {vdd - bitv(c5, 1)}
+ {t6 + dn_shift} {vdd - bitv(c5, 1)} {t6 + dn_shift + edge} {vdd - bitv(c6, 1)}
+ {t7 + dn_shift} {vdd - bitv(c6, 1)} {t7 + dn_shift + edge} {vdd - bitv(c7, 1)})
Vdn2 dns2 0 pwl(0 {vdd - bitv(c0, 2)}
+ {t1 + dn_shift} {vdd - bitv(c0, 2)} {t1 + dn_shift + edge} {vdd - bitv(c1, 2)}
+ {t2 + dn_shift} {vdd - bitv(c1, 2)} {t2 + dn_shift + edge} {vdd - bitv(c2, 2)}
+ {t3 + dn_shift} {vdd - bitv(c2, 2)} {t3 + dn_shift + edge} {vdd - bitv(c3, 2)}
+ {t4 + dn_shift} {vdd - bitv(c3, 2)} {t4 + dn_shift + edge} {vdd - bitv(c4, 2)}
+ {t5 + dn_shift} {vdd - bitv(c4, 2)} {t5 + dn_shift + edge} {vdd - bitv(c5, 2)}
+ {t6 + dn_shift} {vdd - bitv(c5, 2)} {t6 + dn_shift + edge} {vdd - bitv(c6, 2)}
+ {t7 + dn_shift} {vdd - bitv(c6, 2)} {t7 + dn_shift + edge} {vdd - bitv(c7, 2)})
Vdn3 dns3 0 pwl(0 {vdd - bitv(c0, 3)}
+ {t1 + dn_shift} {vdd - bitv(c0, 3)} {t1 + dn_shift + edge} {vdd - bitv(c1, 3)}
+ {t2 + dn_shift} {vdd - bitv(c1, 3)} {t2 + dn_shift + edge} {vdd - bitv(c2, 3)}
+ {t3 + dn_shift} {vdd - bitv(c2, 3)} {t3 + dn_shift + edge} {vdd - bitv(c3, 3)}
+ {t4 + dn_shift} {vdd - bitv(c3, 3)} {t4 + dn_shift + edge} {vdd - bitv(c4, 3)}
+ {t5 + dn_shift} {vdd - bitv(c4, 3)} {t5 + dn_shift + edge} {vdd - bitv(c5, 3)}
+ {t6 + dn_shift} {vdd - bitv(c5, 3)} {t6 + dn_shift + edge} {vdd - bitv(c6, 3)}
+ {t7 + dn_shift} {vdd - bitv(c6, 3)} {t7 + dn_shift + edge} {vdd - bitv(c7, 3)})
Vdn4 dns4 0 pwl(0 {vdd - bitv(c0, 4)}
+ {t1 + dn_shift} {vdd - bitv(c0, 4)} {t1 + dn_shift + edge} {vdd - bitv(c1, 4)}
+ {t2 + dn_shift} {vdd - bitv(c1, 4)} {t2 + dn_shift + edge} {vdd - bitv(c2, 4)}
+ {t3 + dn_shift} {vdd - bitv(c2, 4)} {t3 + dn_shift + edge} {vdd - bitv(c3, 4)}
+ {t4 + dn_shift} {vdd - bitv(c3, 4)} {t4 + dn_shift + edge} {vdd - bitv(c4, 4)}
+ {t5 + dn_shift} {vdd - bitv(c4, 4)} {t5 + dn_shift + edge} {vdd - bitv(c5, 4)}
+ {t6 + dn_shift} {vdd - bitv(c5, 4)} {t6 + dn_shift + edge} {vdd - bitv(c6, 4)}
+ {t7 + dn_shift} {vdd - bitv(c6, 4)} {t7 + dn_shift + edge} {vdd - bitv(c7, 4)})
Vdn5 dns5 0 pwl(0 {vdd - bitv(c0, 5)}
+ {t1 + dn_shift} {vdd - bitv(c0, 5)} {t1 + dn_shift + edge} {vdd - bitv(c1, 5)}
+ {t2 + dn_shift} {vdd - bitv(c1, 5)} {t2 + dn_shift + edge} {vdd - bitv(c2, 5)}
+ {t3 + dn_shift} {vdd - bitv(c2, 5)} {t3 + dn_shift + edge} {vdd - bitv(c3, 5)}
+ {t4 + dn_shift} {vdd - bitv(c3, 5)} {t4 + dn_shift + edge} {vdd - bitv(c4, 5)}
+ {t5 + dn_shift} {vdd - bitv(c4, 5)} {t5 + dn_shift + edge} {vdd - bitv(c5, 5)}
+ {t6 + dn_shift} {vdd - bitv(c5, 5)} {t6 + dn_shift + edge} {vdd - bitv(c6, 5)}
+ {t7 + dn_shift} {vdd - bitv(c6, 5)} {t7 + dn_shift + edge} {vdd - bitv(c7, 5)})
Vdn6 dns6 0 pwl(0 {vdd - bitv(c0, 6)}
+ {t1 + dn_shift} {vdd - bitv(c0, 6)} {t1 + dn_shift + edge} {vdd - bitv(c1, 6)}
+ {t2 + dn_shift} {vdd - bitv(c1, 6)} {t2 + dn_shift + edge} {vdd - bitv(c2, 6)}
+ {t3 + dn_shift} {vdd - bitv(c2, 6)} {t3 + dn_shift + edge} {vdd - bitv(c3, 6)}
+ {t4 + dn_shift} {vdd - bitv(c3, 6)} {t4 + dn_shift + edge} {vdd - bitv(c4, 6)}
+ {t5 + dn_shift} {vdd - bitv(c4, 6)} {t5 + dn_shift + edge} {vdd - bitv(c5, 6)}
+ {t6 + dn_shift} {vdd - bitv(c5, 6)} {t6 + dn_shift + edge} {vdd - bitv(c6, 6)}
+ {t7 + dn_shift} {vdd - bitv(c6, 6)} {t7 + dn_shift + edge} {vdd - bitv(c7, 6)})
Vdn7 dns7 0 pwl(0 {vdd - bitv(c0, 7)}
+ {t1 + dn_shift} {vdd - bitv(c0, 7)} {t1 + dn_shift + edge} {vdd - bitv(c1, 7)}
+ {t2 + dn_shift} {vdd - bitv(c1, 7)} {t2 + dn_shift + edge} {vdd - bitv(c2, 7)}
+ {t3 + dn_shift} {vdd - bitv(c2, 7)} {t3 + dn_shift + edge} {vdd - bitv(c3, 7)}
+ {t4 + dn_shift} {vdd - bitv(c3, 7)} {t4 + dn_shift + edge} {vdd - bitv(c4, 7)}
+ {t5 + dn_shift} {vdd - bitv(c4, 7)} {t5 + dn_shift + edge} {vdd - bitv(c5, 7)}
+ {t6 + dn_shift} {vdd - bitv(c5, 7)} {t6 + dn_shift + edge} {vdd - bitv(c6, 7)}
+ {t7 + dn_shift} {vdd - bitv(c6, 7)} {t7 + dn_shift + edge} {vdd - bitv(c7, 7)})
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
save v(vout) v(d7) v(d0) i(vdd_bias)

* alive: bias window and full-scale gain, static code 255 at both input levels
alterparam c0=255
alterparam vin_start=0.55
reset
op
set high_op = $curplot
alterparam vin_start=0.15
reset
op
set low_op = $curplot

let bias_ua = -1e6*{$low_op}.i(vdd_bias)
let gain_err_db = 20*log10(abs({$high_op}.v(vout) - {$low_op}.v(vout))/0.4) - 20*log10(255/256*20/20.2)
print bias_ua
print gain_err_db
let alive = (bias_ua ge bias_min_ua) & (bias_ua le bias_max_ua) & (abs(gain_err_db) le 0.1)

* all six steps in one transient a pass
* Plots are named from $curplot because reset shifts ngspice's plot numbers. Each pass writes a
* uniform record from 0.4 us, 0.1 ns apart. A dead macro writes no record, so the post script
* prints its failing figures.
* The largest time step is 2 ns because the code edges are breakpoints that already force short
* steps where the glitch happens. Against 0.5 ns it moved the worst peak at ff_hot from 24.41 to
* 24.56 mV and the worst impulse from 0.631 to 0.634 nV s, and took a third of the time.
if alive
  alterparam c0=127
  foreach pass 0 1 2
    alterparam pass=$pass
    reset
    tran 0.1n 7.6u 0 2n
    linearize v(vout) v(d7) v(d0)
    set uniform = $curplot
    setplot new
    let time = {$uniform}.time[4000,76000]
    let vout = {$uniform}.v(vout)[4000,76000]
    let d7 = {$uniform}.v(d7)[4000,76000]
    let d0 = {$uniform}.v(d0)[4000,76000]
    setscale time
    set wr_singlescale
    set wr_vecnames
    wrdata glitch_pass{$pass}.dat vout d7 d0
  end
else
  echo "note: macro not alive (bias window or full-scale gain)"
end
.endc
.end
