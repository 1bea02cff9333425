# The monitor's limits, cut off inside the first [[spec]] header
kind = "analog"
kit = "ihp-sg13g2"

# Corners
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"

# Specification
[[spe
