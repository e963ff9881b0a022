* arrival difference in seconds
.param dn_skew=3.5e-11
