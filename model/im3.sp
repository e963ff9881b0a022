fulcrum-ladder model: two tones at full-scale code

* model of this corner
.include $RUN/card.inc
Nmodel vin vcm vout d0 d1 d2 d3 d4 d5 d6 d7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 clamp pd vdd 0
+ fl_model_corner

* supply, common level and load, as in the transistor benches
Vdd vdd 0 {vdd}
Vcm_src vcm_src 0 0.35
Rcm vcm_src vcm 10
Cload vout vcm 2p
Rload vout vcm 10k
Rpd pd 0 1k
Rclamp clamp 0 1k

* full-scale code
Vcode codes 0 {vdd}
Rd0 codes d0 1k
Rd1 codes d1 1k
Rd2 codes d2 1k
Rd3 codes d3 1k
Rd4 codes d4 1k
Rd5 codes d5 1k
Rd6 codes d6 1k
Rd7 codes d7 1k
Rdn0 dn0 0 1k
Rdn1 dn1 0 1k
Rdn2 dn2 0 1k
Rdn3 dn3 0 1k
Rdn4 dn4 0 1k
Rdn5 dn5 0 1k
Rdn6 dn6 0 1k
Rdn7 dn7 0 1k

* 0.9 and 1.1 MHz at 0.2 Vpp each, from 200 ohm
* Both tones repeat every 10 us, so a 10 us record is coherent.
Vtone1 vin_src tone 0 sin(0 0.1 0.9meg)
Vtone2 tone 0 0 sin(0.35 0.1 1.1meg)
Rin vin_src vin 200

.control
pre_osdi $RUN/fl_model.osdi
set num_threads=1
save v(vout)
tran 1n 12u 0 1n

* uniform record, 1 ns apart
linearize v(vout)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata $RUN/tones.dat vout
.endc
.end
