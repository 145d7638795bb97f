Daymux12 loop gain by Tian's method at the inn cut, 0.2, 0.35 and 0.5 V on channel 0
.include benches/daymux12/loop_body.spice
.end
