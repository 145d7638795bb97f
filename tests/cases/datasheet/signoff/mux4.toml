# A stand-in for the drawn mux4's configuration, with its one row.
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
name = "mux4"
deck = "benches/blocks/mux4.sp"

[[spec]]
name = "mux4_isolation"
figure = "mux4.isolation_db"
min = 55
unit = "dB"
cell = "mux4"
about = "isolation of the three off channels driven in phase, 10 MHz, into the pair gate's load"
