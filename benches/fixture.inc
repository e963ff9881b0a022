* fulcrum-ladder bench fixture

* supplies, one source a block
* A deck that sets ramp=1 after this file ramps all three from 0 V over t_ramp.
.param ramp=0 t_ramp=10u
Vdd_opamp vdd_opamp 0 pwl(0 {vdd*(1 - ramp)} {t_ramp} {vdd})
Vdd_bias vdd_bias 0 pwl(0 {vdd*(1 - ramp)} {t_ramp} {vdd})
Vdd_drv vdd_drv 0 pwl(0 {vdd*(1 - ramp)} {t_ramp} {vdd})

* common level and input source impedance
Vcm_src vcm_src 0 0.35
Rcm vcm_src vcm 10
Rin vin_src vin 200

* load into the common level
Cload vout vcm 2p
Rload vout vcm 10k

* the macro's analog core
Xdut vin vcm vout d0 d1 d2 d3 d4 d5 d6 d7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 clamp pd
+ vdd_opamp vdd_bias vdd_drv 0 fl_analog

.include $ROOT/benches/alive.inc
