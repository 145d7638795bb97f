# A stand-in for the port's configuration: the corners of the specification and the rows that the
# test records hold, with the project's own limits and words.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_3v3_27C"
process = "tt"
vdd = 3.3
temp = 27
params = {vctl = 3.3}

[[corner]]
name = "ss_3v0_m40C"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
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

[[corner]]
name = "ff_3v6_85C"
process = "ff"
vdd = 3.6
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vctl = 3.3}

[[bench]]
name = "port"
deck = "benches/port.sp"
post = "python3 measure/port.py"

[[bench]]
name = "model"
command = "python3 model/fit.py"
cell = ["core", "bias", "padnet", "mux4", "decoder"]

[[bench]]
name = "latchup"
command = "python3 layout/latchup.py build/layout/core.gds core"
no_corners = "a distance on the drawn layout, which no process, supply or temperature moves"

[[bench]]
name = "rtl"
command = "sh rtl/check.sh"
no_corners = "logic simulation has no process corner"

[[bench]]
name = "flow"
command = "sh flow/run.sh"
no_corners = "the flow times its own slow and fast corners of the standard cells"

[[spec]]
name = "bandwidth_fast"
figure = "closed_loop.bw_mhz"
at = {mode = 1}
min = 8
unit = "MHz"
about = "closed-loop -3 dB bandwidth, input to pad, fast mode"

[[spec]]
name = "phase_margin_slow"
figure = "loop.pm_deg"
at = {mode = 0}
min = 55
unit = "deg"
about = "phase margin of the buffer's loop gain, slow mode"

[[spec]]
name = "settle_fall"
figure = "step.fall_ns"
at = {mode = 1}
max = 300
unit = "ns"
about = "1.1 to 0.6 V step, time to stay within 0.1% of the final value, falling, fast mode"

[[spec]]
name = "supply_off_low_high"
figure = "powerdown.idd_low_high_ua"
max = 0.2
unit = "uA"
corners = ["ff_3v6_85C"]
reason = "the powered-down current is bounded at 85 C at the fast corner"
about = "supply current powered down with the control pins high at 3.0 V, vdd 3.6 V, fast corner at 85 C"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
at = {mode = [0, 1]}
samples = 30
statistic = "3sigma"
min = -15
max = 15
unit = "mV"
about = "untrimmed input offset (pad minus input at 1.0 V), mean -3 sigma and mean +3 sigma of fixed-seed mismatch, each mode"

[[spec]]
name = "channel_rejection"
figure = "rejection.rejection_db"
at = {mode = [0, 1]}
min = 50
unit = "dB"
about = "selected channel's gain over that of the three unselected channels driven together in phase, at 10 MHz, each mode"

[[spec]]
name = "stray_conduction"
figure = "port.stray_conduct_ns"
max = 0.5
unit = "ns"
about = "longest time a channel other than the old and the new one conducts during a channel change"

[[spec]]
name = "bandwidth_fast_stretch"
figure = "closed_loop.bw_mhz"
at = {mode = 1}
min = 15
unit = "MHz"
stretch = true
about = "closed-loop -3 dB bandwidth, fast mode (stretch)"

[[spec]]
name = "loop_gain_stretch"
figure = "loop.dc_gain_db"
at = {mode = [0, 1]}
min = 70
unit = "dB"
stretch = true
about = "DC loop gain, each mode (stretch)"

[[spec]]
name = "model_agreement"
figure = "model.settle_error_pct"
max = 15
unit = "%"
about = "model against transistors on the 0.1% settling time of the 0.6 to 1.1 V step, fast mode, larger of rise and fall; parameters fitted at the same corner"

[[spec]]
name = "model_channel_change"
figure = "model.channel_error_pct"
max = 15
unit = "%"
about = "model against transistors on the settling of a channel change; parameters fitted at the same corner"

[[spec]]
name = "logic_bench"
figure = "rtl.bench_failures"
max = 0
corners = ["tt_3v3_27C"]
reason = "logic simulation has no process corner"
about = "self-checking bench around the control RTL: failed checks"

[[spec]]
name = "logic_reset"
figure = "rtl.reset_unknowns"
max = 0
corners = ["tt_3v3_27C"]
reason = "logic simulation has no process corner"
about = "Icarus reset test: outputs unknown after reset (EN low)"

[[spec]]
name = "flow_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt_3v3_27C"]
reason = "the flow times its own slow and fast corners with a 5% derate"
about = "worst setup slack of the routed control logic over the slow and fast corners, 5% derate"

[[spec]]
name = "flow_hold_slack"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
corners = ["tt_3v3_27C"]
reason = "the flow times its own slow and fast corners with a 5% derate"
about = "worst hold slack of the routed control logic over the slow and fast corners, 5% derate"

[[spec]]
name = "flow_route_violations"
figure = "flow.route_violations"
max = 0
corners = ["tt_3v3_27C"]
reason = "the router's check has no process corner"
about = "violations left by the detailed router in the routed control logic"

[[spec]]
name = "lu_b"
figure = "latchup.lu_b_max_um"
max = 20
unit = "um"
corners = ["tt_3v3_27C"]
reason = "a distance on the drawn layout has no corner"
about = "largest distance from any point of an N+ area outside an n-well of the drawn core to a substrate tie"
