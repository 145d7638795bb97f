Mux12 on-resistance, rejection and powered-down current, selects driven at the rails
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
* One level sets the bias of every enabled input, each through 1 kohm. The rejection copy adds
* the AC drive in series, switched between the analyses.
Vlevel level 0 0.35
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
Vlow low 0 0.2
Vhigh high 0 0.5
Rlow0 low low_in0 1k
Rlow1 low low_in1 1k
Rlow2 low low_in2 1k
Rlow3 low low_in3 1k
Rhigh0 high high_in0 1k
Rhigh1 high high_in1 1k
Rhigh2 high high_in2 1k
Rhigh3 high high_in3 1k

* CIRCUIT
.include cells/mux12.spice
Xron ron_in0 ron_in1 ron_in2 ron_in3 s0 s0b s1 s1b s2 s2b s3 s3b park ron_out vdd 0 mux12
Xron_gate ron_out 0 cparasitic c=100f  $ pair gate and its wire in the core
Xron_route ron_out 0 cparasitic c=10f  $ route from the mux to the core

Xiso iso_in0 iso_in1 iso_in2 iso_in3 s0 s0b s1 s1b s2 s2b s3 s3b park iso_out vdd 0 mux12
Xiso_gate iso_out 0 cparasitic c=100f  $ pair gate and its wire in the core
Xiso_route iso_out 0 cparasitic c=10f  $ route from the mux to the core
* The schematic's off gates couple almost nothing from input to muxout, so the coupling that the
* drawn cell may add is placed here, 3 fF a channel.
Xiso_couple0 iso_in0 iso_out cparasitic c=3f  $ layout coupling, in0 to muxout
Xiso_couple1 iso_in1 iso_out cparasitic c=3f  $ layout coupling, in1 to muxout
Xiso_couple2 iso_in2 iso_out cparasitic c=3f  $ layout coupling, in2 to muxout
Xiso_couple3 iso_in3 iso_out cparasitic c=3f  $ layout coupling, in3 to muxout

Xlow low_in0 low_in1 low_in2 low_in3 off_s off_sb off_s off_sb off_s off_sb off_s off_sb off_park
+ low_out vdd_mux_low 0 mux12
Xlow_gate low_out 0 cparasitic c=100f  $ pair gate and its wire in the core
Xlow_route low_out 0 cparasitic c=10f  $ route from the mux to the core

Xhigh high_in0 high_in1 high_in2 high_in3 off_s off_sb off_s off_sb off_s off_sb off_s off_sb off_park
+ high_out vdd_mux_high 0 mux12
Xhigh_gate high_out 0 cparasitic c=100f  $ pair gate and its wire in the core
Xhigh_route high_out 0 cparasitic c=10f  $ route from the mux to the core

.control
set num_threads=1

* POWERED-DOWN CURRENT
* Inputs all at 0.2 V in one copy and all at 0.5 V in the other, settled from 0.5 to 1 us.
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
let rejection_0v2_db = 1e3
let rejection_0v35_db = 1e3
let rejection_0v5_db = 1e3
let points = 0
let finished = $finished

* ON-RESISTANCE AND REJECTION
* The 10 uA test current meets only the selected gate, so the drop across it gives its
* resistance. Rejection is the in-phase drive of the three others over what reaches muxout,
* with the selected input at AC ground through its 1 kohm. The gates are weakest at the top of
* the range, so the rejection is taken at both ends and in the middle.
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
  dc vlevel 0.2 0.5 0.025
  let ron = (v(ron_out) - v(ron_in$channel))/10u
  let worst = vecmax(ron)
  if worst > ron_max_ohm
    let const.ron_max_ohm = worst
  end
  let const.points = points + length(ron)
  foreach level 0.2 0.35 0.5
    alter vlevel dc = $level
    ac lin 1 10meg 10meg
    let rejection = -db(mag(v(iso_out)))
    if ($level = 0.2) and (rejection < rejection_0v2_db)
      let const.rejection_0v2_db = rejection
    end
    if ($level = 0.35) and (rejection < rejection_0v35_db)
      let const.rejection_0v35_db = rejection
    end
    if ($level = 0.5) and (rejection < rejection_0v5_db)
      let const.rejection_0v5_db = rejection
    end
    let const.points = points + 1
  end
end

* FIGURES
let rejection_db = rejection_0v2_db
if rejection_0v35_db < rejection_db
  let rejection_db = rejection_0v35_db
end
if rejection_0v5_db < rejection_db
  let rejection_db = rejection_0v5_db
end
if points + finished = 65
  echo "ron_max_ohm = $&ron_max_ohm"
  echo "rejection_0v2_db = $&rejection_0v2_db"
  echo "rejection_0v35_db = $&rejection_0v35_db"
  echo "rejection_0v5_db = $&rejection_0v5_db"
  echo "rejection_db = $&rejection_db"
  echo "idd_off_na = $&idd_off_na"
  echo "muxout_off_mv = $&muxout_off_mv"
else
  echo "Error: the transient did not finish or $&points of 64 bias points were simulated"
end
.endc

.end
