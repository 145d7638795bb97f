Mux4 on-resistance, isolation and powered-down current, selects driven at the rails
.option method=gear reltol=1e-4 klu

* SUPPLIES
* The powered-down copies have mux supplies of their own so that their current is read alone.
Vdd vdd 0 {vdd}
Vdd_mux_low vdd_mux_low 0 {vdd}
Vdd_mux_high vdd_mux_high 0 {vdd}

* SELECT LINES
* Ideal sources at the decoder's output levels. Channel 0 is selected here and the control
* block moves the selection. The powered-down copies hold every s low, every sb high and
* park high.
Vs0 s0 0 {vdd}
Vsb0 s0b 0 0
Vs1 s1 0 0
Vsb1 s1b 0 {vdd}
Vs2 s2 0 0
Vsb2 s2b 0 {vdd}
Vs3 s3 0 0
Vsb3 s3b 0 {vdd}
Vpark park 0 0
Voff_s off_s 0 0
Voff_sb off_sb 0 {vdd}
Voff_park off_park 0 {vdd}

* ANALOG INPUTS
* One level sets the bias of every enabled input, each through 1 kohm. The isolation copy adds
* the AC drive in series, switched between the analyses.
Vlevel level 0 0.9
Rron0 level ron_in0 1k
Rron1 level ron_in1 1k
Rron2 level ron_in2 1k
Rron3 level ron_in3 1k
Iron 0 ron_out dc 10u
Vdrive0 drive0 level dc 0 ac 0
Vdrive1 drive1 level dc 0 ac 1
Vdrive2 drive2 level dc 0 ac 1
Vdrive3 drive3 level dc 0 ac 1
Riso0 drive0 iso_in0 1k
Riso1 drive1 iso_in1 1k
Riso2 drive2 iso_in2 1k
Riso3 drive3 iso_in3 1k
Vlow low 0 0.3
Vhigh high 0 1.5
Rlow0 low low_in0 1k
Rlow1 low low_in1 1k
Rlow2 low low_in2 1k
Rlow3 low low_in3 1k
Rhigh0 high high_in0 1k
Rhigh1 high high_in1 1k
Rhigh2 high high_in2 1k
Rhigh3 high high_in3 1k

* CIRCUIT
.include cells/mux4.spice
Xron ron_in0 ron_in1 ron_in2 ron_in3 s0 s0b s1 s1b s2 s2b s3 s3b park ron_out vdd 0 mux4
Xron_gate ron_out 0 cparasitic c=100f  $ pair gate and its wire in the core
Xron_route ron_out 0 cparasitic c=10f  $ route from the mux to the core

Xiso iso_in0 iso_in1 iso_in2 iso_in3 s0 s0b s1 s1b s2 s2b s3 s3b park iso_out vdd 0 mux4
Xiso_gate iso_out 0 cparasitic c=100f  $ pair gate and its wire in the core
Xiso_route iso_out 0 cparasitic c=10f  $ route from the mux to the core

Xlow low_in0 low_in1 low_in2 low_in3 off_s off_sb off_s off_sb off_s off_sb off_s off_sb off_park
+ low_out vdd_mux_low 0 mux4
Xlow_gate low_out 0 cparasitic c=100f  $ pair gate and its wire in the core
Xlow_route low_out 0 cparasitic c=10f  $ route from the mux to the core

Xhigh high_in0 high_in1 high_in2 high_in3 off_s off_sb off_s off_sb off_s off_sb off_s off_sb off_park
+ high_out vdd_mux_high 0 mux4
Xhigh_gate high_out 0 cparasitic c=100f  $ pair gate and its wire in the core
Xhigh_route high_out 0 cparasitic c=10f  $ route from the mux to the core

.control
set num_threads=1

* POWERED-DOWN CURRENT
* Inputs all at 0.3 V in one copy and all at 1.5 V in the other, settled from 0.5 to 1 us.
save vdd vdd_mux_low#branch vdd_mux_high#branch low_out high_out
tran 1n 1u
linearize
let first = floor(length(time)/2)
let last = length(time) - 1
let idd_low = -mean(i(vdd_mux_low)[first,last])*1e9
let idd_high = -mean(i(vdd_mux_high)[first,last])*1e9
let idd_worst = idd_low + (idd_high - idd_low)*(idd_high gt idd_low)
let muxout_low = vecmax(abs(v(low_out)[first,last]))
let muxout_high = vecmax(abs(v(high_out)[first,last]))
let muxout_worst = (muxout_low + (muxout_high - muxout_low)*(muxout_high gt muxout_low))*1e3
let supply_level = v(vdd)[0]
let finished = time[last] gt 0.99u
set supply = "$&supply_level"
set finished = "$&finished"
set idd_off = "$&idd_worst"
set muxout_off = "$&muxout_worst"
setplot const
let idd_off_na = $idd_off
let muxout_off_mv = $muxout_off
let ron_max_ohm = 0
let isolation_db = 1e3
let points = 0
let finished = $finished

* ON-RESISTANCE AND ISOLATION
* The 10 uA test current meets only the selected gate, so the drop across it gives its
* resistance. Isolation is the in-phase drive of the three others over what reaches muxout,
* with the selected input at AC ground through its 1 kohm.
save all
foreach channel 0 1 2 3
  foreach line 0 1 2 3
    if $line = $channel
      alter vs$line dc = $supply
      alter vsb$line dc = 0
      alter vdrive$line acmag = 0
    else
      alter vs$line dc = 0
      alter vsb$line dc = $supply
      alter vdrive$line acmag = 1
    end
  end
  dc vlevel 0.3 1.5 0.05
  let ron = (v(ron_out) - v(ron_in$channel))/10u
  let worst = vecmax(ron)
  if worst > ron_max_ohm
    let const.ron_max_ohm = worst
  end
  let const.points = points + length(ron)
  foreach level 0.3 0.9 1.5
    alter vlevel dc = $level
    ac lin 1 10meg 10meg
    let isolation = -db(mag(v(iso_out)))
    if isolation < isolation_db
      let const.isolation_db = isolation
    end
    let const.points = points + 1
  end
end

* FIGURES
if points + finished = 113
  echo "ron_max_ohm = $&ron_max_ohm"
  echo "isolation_db = $&isolation_db"
  echo "idd_off_na = $&idd_off_na"
  echo "muxout_off_mv = $&muxout_off_mv"
else
  echo "Error: the transient did not finish or $&points of 112 bias points were simulated"
end
.endc

.end
