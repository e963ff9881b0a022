* area test netlist with a device of another library
.subckt top a b vss
Xn a b vss vss nokit_nmos w=1u l=0.13u
.ends top
