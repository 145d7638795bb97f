Pad network resistance from out to pad with the clamps in place
.include cells/padnet.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vpad pad 0 0.3
Iout 0 out dc 0

* CIRCUIT
Xpadnet out pad vdd 0 padnet

.control
set num_threads=1

* RESISTANCE
* 10 uA either way into out moves it by about 1 mV, so the clamps stay off and the slope is
* rsil's, with their leakage beside it.
foreach level 0.3 0.9 1.5
  alter vpad dc = $level
  dc iout -10u 10u 10u
  let r_ohm = (v(out)[2] - v(out)[0])/20u
  echo "r_ohm = $&r_ohm"
end
.endc
.end
