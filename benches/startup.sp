fulcrum-ladder startup: fl_bias from zero current, one instance run three times

* run settings, set for run A and changed by alterparam
.param pd_high=1 ramp=0 kick=0

* bias and its load, the op-amp's IB diode
Vdd vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
Vpd pd_drive 0 pwl(0 {vdd*pd_high} 1u {vdd*pd_high} 1.0005u 0)
Rpd pd_drive pd 1k
Xbias pd ib vdd 0 fl_bias
Vmeter load ib 0
Vcm vcm 0 0.35
Xopamp vcm vcm out load pd clamp vdd 0 fl_opamp
Rclamp clamp 0 1k
Rload out vcm 10k
Cload out vcm 2p

* The reference is a forced start of this same instance, so it keeps the instance's mismatch and bypasses its start-up path.
Ikick xbias.gp 0 pwl(0 {kick} 0.5u {kick} 0.6u 0)

.control
set num_threads=1

* Drop each run's plot once its value is kept, so that a run which fails leaves no old plot to measure.

* run A: PD falls at 1 us with the supply present
save i(vmeter)
tran 5n 3u
let ia = -1
meas tran ia find i(vmeter) at=3u
set ia_value = "$&ia"
destroy all

* run B: supply ramps from zero in 10 us with PD low
alterparam pd_high=0
alterparam ramp=1
reset
save i(vmeter)
tran 5n 12u
let ib = -1
meas tran ib find i(vmeter) at=12u
set ib_value = "$&ib"
destroy all

* run C: 2 uA kick until 0.5 us, then free
alterparam ramp=0
alterparam kick=2u
reset
save i(vmeter)
tran 5n 4u
let ic = -1
let ic_early = -1
meas tran ic find i(vmeter) at=4u
meas tran ic_early find i(vmeter) at=3u
set ic_value = "$&ic"
set ic_early_value = "$&ic_early"
destroy all

* collect the runs
let ia = $ia_value
let ib = $ib_value
let ic = $ic_value
let ic_early = $ic_early_value
print ia ib ic ic_early

* check the reference: in the window and still within 1% over its last microsecond
let ib_settled_ua = ic * 1e6
let ib_window_ok = (ib_settled_ua ge 7) & (ib_settled_ua le 14) & (abs(ic - ic_early) le 0.01 * ic)
print ib_settled_ua ib_window_ok

* take the worse of A and B over C
let i_ratio = 0
if ib_window_ok
  let i_ratio = ia / ic
  if ib lt ia
    let i_ratio = ib / ic
  end
end
print i_ratio
.endc

.end
