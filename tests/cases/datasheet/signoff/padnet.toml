# A stand-in for the drawn padnet's configuration, with its one row.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_3v3_27C"
process = "tt"
vdd = 3.3
temp = 27
params = {vctl = 3.3}

[[corner]]
name = "ss_3v0_85C"
process = "ss"
vdd = 3.0
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vctl = 3.3}

[[corner]]
name = "ff_3v6_m40C"
process = "ff"
vdd = 3.6
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vctl = 3.3}

[[bench]]
name = "padnet"
deck = "benches/blocks/padnet.sp"

[[spec]]
name = "padnet_resistance"
figure = "padnet.r_ohm"
min = 60
max = 140
unit = "ohm"
cell = "padnet"
about = "DC resistance from out to pad with the clamps in place"
