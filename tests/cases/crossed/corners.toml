# corners of the crossed-record tests
[[corner]]
name = "cold"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "hot"
process = "sf"
vdd = 1.08
temp = 85
