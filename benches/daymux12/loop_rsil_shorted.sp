Daymux12 loop gain with rsil shorted (fb tied to the pad), 0.2, 0.35 and 0.5 V on channel 0
.include benches/daymux12/loop_body.spice

* RSIL SHORTED
Rshort fb pad 1m
.end
