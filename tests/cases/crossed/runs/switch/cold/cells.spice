* The cells of bench switch
.subckt fl_core A B
R1 A B 1k
.ends fl_core
