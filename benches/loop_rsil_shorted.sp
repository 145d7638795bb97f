Daymux loop gain with rsil shorted (fb tied to the pad), 0.3, 1.0 and 1.5 V on channel 0
.include benches/loop_body.spice

* RSIL SHORTED
Rshort fb pad 1m
.end
