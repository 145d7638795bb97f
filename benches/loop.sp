Daymux loop gain by Tian's method at the inn cut, 0.3, 1.0 and 1.5 V on channel 0
.include benches/loop_body.spice
.end
