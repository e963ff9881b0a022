* static code pins and their complements through 1 kohm, from the deck's code parameter

Vd0 ds0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vd1 ds1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd2 ds2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vd3 ds3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vd4 ds4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vd5 ds5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vd6 ds6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vd7 ds7 0 {vdd*(floor(code/128)-2*floor(code/256))}
Rd0 ds0 d0 1k
Rd1 ds1 d1 1k
Rd2 ds2 d2 1k
Rd3 ds3 d3 1k
Rd4 ds4 d4 1k
Rd5 ds5 d5 1k
Rd6 ds6 d6 1k
Rd7 ds7 d7 1k
Vdn0 dns0 0 {vdd*(1 - floor(code/1) + 2*floor(code/2))}
Vdn1 dns1 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
Vdn2 dns2 0 {vdd*(1 - floor(code/4) + 2*floor(code/8))}
Vdn3 dns3 0 {vdd*(1 - floor(code/8) + 2*floor(code/16))}
Vdn4 dns4 0 {vdd*(1 - floor(code/16) + 2*floor(code/32))}
Vdn5 dns5 0 {vdd*(1 - floor(code/32) + 2*floor(code/64))}
Vdn6 dns6 0 {vdd*(1 - floor(code/64) + 2*floor(code/128))}
Vdn7 dns7 0 {vdd*(1 - floor(code/128) + 2*floor(code/256))}
Rdn0 dns0 dn0 1k
Rdn1 dns1 dn1 1k
Rdn2 dns2 dn2 1k
Rdn3 dns3 dn3 1k
Rdn4 dns4 dn4 1k
Rdn5 dns5 dn5 1k
Rdn6 dns6 dn6 1k
Rdn7 dns7 dn7 1k
