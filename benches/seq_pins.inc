* sequencer pins: 10 MHz clock, PD, WAKE and DB through 1 kohm, from the deck's wake and db parameters

* PD falls 1 ns after a clock edge, the phase that gives the longest synchroniser delay
.param tpd=1.05125u
.csparam tpd={tpd}
Vclk clks 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
Rclk clks clk 1k
Vpd pds 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.5n} 0)
Rpd pds pd 1k

Vwake3 wakes3 0 {vdd*(floor(wake/8)-2*floor(wake/16))}
Vwake2 wakes2 0 {vdd*(floor(wake/4)-2*floor(wake/8))}
Vwake1 wakes1 0 {vdd*(floor(wake/2)-2*floor(wake/4))}
Vwake0 wakes0 0 {vdd*(floor(wake/1)-2*floor(wake/2))}
Rwake3 wakes3 wake3 1k
Rwake2 wakes2 wake2 1k
Rwake1 wakes1 wake1 1k
Rwake0 wakes0 wake0 1k

Vdb dbs 0 {vdd*db}
Rdb dbs db 1k
