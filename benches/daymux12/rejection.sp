Daymux12 rejection of the three unselected channels at 10 MHz, channel 0 selected at 0.2, 0.35 and 0.5 V
.include cells/daymux12.spice
.include benches/daymux12/fixture.spice

* SOURCES
Vsrc0 src0 0 dc 0.2 ac 1
Vsrc1 src1 0 dc 0.3 ac 0
Vsrc2 src2 0 dc 0.4 ac 0
Vsrc3 src3 0 dc 0.5 ac 0
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Ven en 0 {vctl}
Vmode mode 0 {vctl*mode}

.param mode=1
Xdut in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd 0 daymux12

* Each level is one pair of runs: the selected channel alone, then the other three in phase. The
* transmission gate is weakest at 0.5 V, so the least of the three is the figure. Each analysis
* starts from a freshly parsed circuit, as in the loop bench.
.control
set worst = 1000
foreach level 0.2 0.35 0.5
  reset
  alter vsrc0 dc = $level
  alter vsrc0 acmag = 1
  alter vsrc1 acmag = 0
  alter vsrc2 acmag = 0
  alter vsrc3 acmag = 0
  ac lin 1 10meg 10meg
  let gain = mag(v(pad))
  set gain_selected = "$&gain"
  reset
  alter vsrc0 dc = $level
  alter vsrc0 acmag = 0
  alter vsrc1 acmag = 1
  alter vsrc2 acmag = 1
  alter vsrc3 acmag = 1
  ac lin 1 10meg 10meg
  let level_db = 20*log10($gain_selected/mag(v(pad)))
  echo "# selected channel at $level V: $&level_db dB"
  if level_db < $worst
    set worst = "$&level_db"
  end
end
let rejection_db = $worst
echo "rejection_db = $&rejection_db"
.endc
.end
