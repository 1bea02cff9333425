# The monitor's limits without the thd row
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
[[spec]]
name = "input_capacitance"
about = "Input capacitance, switch off, extracted"
cell = "monitor"
figure = "input.cin_ff"
max = 20
unit = "fF"

[[spec]]
name = "bandwidth"
about = "Equivalent-time 3 dB bandwidth, 0.5 ns pulses"
cell = "monitor"
figure = "bandwidth.bw3db_mhz"
min = 400
unit = "MHz"

[[spec]]
name = "feedthrough"
about = "Pulse-control feedthrough"
cell = "monitor"
figure = "feedthrough.feedthrough_db"
max = -40
unit = "dB"

[[spec]]
name = "offset"
about = "Output offset including pedestal, 3 sigma"
cell = "monitor"
figure = "offset.offset_mv"
min = -10
max = 10
unit = "mV"
samples = 30
statistic = "3sigma"
corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

[[spec]]
name = "supply_current"
about = "Supply current"
cell = "monitor"
figure = "supply.idd_ua"
max = 200
unit = "uA"

[[spec]]
name = "width"
about = "Area, width"
figure = "monitor.width_um"
max = 150
unit = "um"
stretch = true

[[spec]]
name = "height"
about = "Area, height"
figure = "monitor.height_um"
max = 80
unit = "um"
stretch = true
