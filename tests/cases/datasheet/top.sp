* area test netlist

* 2u x 0.5u in four fingers is 1 um2, as w is the total width
.subckt top a b vdd vss
Xn a b vss vss sg13_lv_nmos w=2u l=0.5u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp a b vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=2 $ 2 um2
Xr a
+ b vss rppd w=1u l=10u $ 10 um2
Xc a b cap_cmim w=5u l=5u
Xleaf a b vss leaf m=3
.ends top

* 0.039 um2, three copies
.subckt leaf a b vss
Xn a b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends leaf
