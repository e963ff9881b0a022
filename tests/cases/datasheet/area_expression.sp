* area test netlist with an expression for the width
.subckt top a b vss
Xn a b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends top
