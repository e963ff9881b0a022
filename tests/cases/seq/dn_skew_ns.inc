* arrival difference in ns
.param dn_skew=0.035n
