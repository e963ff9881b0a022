fulcrum-ladder model: DC code sweeps at both input levels

* model of this corner
.include $RUN/card.inc
Nmodel vin vcm vout d0 d1 d2 d3 d4 d5 d6 d7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 clamp pd vdd 0
+ fl_model_corner

* supply, common level, input source and load, as in the transistor benches
Vdd vdd 0 {vdd}
Vcm_src vcm_src 0 0.35
Rcm vcm_src vcm 10
Vin vin_src 0 0.55
Rin vin_src vin 200
Cload vout vcm 2p
Rload vout vcm 10k
Rpd pd 0 1k
Rclamp clamp 0 1k

* code pins and their complements through 1 kohm
Vindex index 0 0
.func bit(x, k) = floor((x + 0.5)/pow(2, k)) - 2*floor((x + 0.5)/pow(2, k + 1))
Bd0 ds0 0 V={vdd}*bit(v(index), 0)
Bd1 ds1 0 V={vdd}*bit(v(index), 1)
Bd2 ds2 0 V={vdd}*bit(v(index), 2)
Bd3 ds3 0 V={vdd}*bit(v(index), 3)
Bd4 ds4 0 V={vdd}*bit(v(index), 4)
Bd5 ds5 0 V={vdd}*bit(v(index), 5)
Bd6 ds6 0 V={vdd}*bit(v(index), 6)
Bd7 ds7 0 V={vdd}*bit(v(index), 7)
Rd0 ds0 d0 1k
Rd1 ds1 d1 1k
Rd2 ds2 d2 1k
Rd3 ds3 d3 1k
Rd4 ds4 d4 1k
Rd5 ds5 d5 1k
Rd6 ds6 d6 1k
Rd7 ds7 d7 1k
Bdn0 dns0 0 V={vdd}*(1 - bit(v(index), 0))
Bdn1 dns1 0 V={vdd}*(1 - bit(v(index), 1))
Bdn2 dns2 0 V={vdd}*(1 - bit(v(index), 2))
Bdn3 dns3 0 V={vdd}*(1 - bit(v(index), 3))
Bdn4 dns4 0 V={vdd}*(1 - bit(v(index), 4))
Bdn5 dns5 0 V={vdd}*(1 - bit(v(index), 5))
Bdn6 dns6 0 V={vdd}*(1 - bit(v(index), 6))
Bdn7 dns7 0 V={vdd}*(1 - bit(v(index), 7))
Rdn0 dns0 dn0 1k
Rdn1 dns1 dn1 1k
Rdn2 dns2 dn2 1k
Rdn3 dns3 dn3 1k
Rdn4 dns4 dn4 1k
Rdn5 dns5 dn5 1k
Rdn6 dns6 dn6 1k
Rdn7 dns7 dn7 1k

.control
pre_osdi $RUN/fl_model.osdi
set num_threads=1
save v(vout) v(index)

* sweep every code at VCM + 0.2 V, then VCM - 0.2 V
dc vindex 0 255 1
alter vin dc=0.15
dc vindex 0 255 1

let points = length(dc1.v(vout)) + length(dc2.v(vout))
echo "points = $&points"
setplot new
let code = dc1.v(index)
let vout_hi = dc1.v(vout)
let vout_lo = dc2.v(vout)
setscale code
set wr_singlescale
set wr_vecnames
wrdata $RUN/lin.dat vout_hi vout_lo
.endc
.end
