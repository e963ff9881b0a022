* The cells of bench amp
* fl_core, extracted by Magic
.subckt fl_core A B
R1 A B 1k
.ends fl_core
