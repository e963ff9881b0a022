* area test netlist without a length
.subckt top a b vss
Xn a b vss vss sg13_lv_nmos w=2u ng=4
.ends top
