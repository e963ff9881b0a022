.param dn_skew=late
