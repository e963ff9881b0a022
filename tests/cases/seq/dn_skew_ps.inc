* arrival difference
.param dn_skew=49p
