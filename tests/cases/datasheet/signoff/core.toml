# A stand-in for the drawn core's configuration, with its one row.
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
name = "amp"
deck = "benches/blocks/amp.sp"
post = "python3 measure/loopgain.py"

[[spec]]
name = "amp_phase_margin"
figure = "amp.pm_deg"
at = {mode = [0, 1]}
min = 55
unit = "deg"
cell = "core"
about = "phase margin of the extracted core with the bias and pad network in unity gain, each mode"
