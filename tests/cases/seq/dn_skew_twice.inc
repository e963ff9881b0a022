.param dn_skew=49p
.param dn_skew=30p
