Tian probe on a known three-pole loop of ideal elements
.param vac=1 iac=0

* amplifier: inverting gain of 100, poles at 100 kHz and 20 MHz, 1 kohm out
E1 p 0 0 inn 100
Rp p q 1k
Cp q 0 1.59154943n
E2 r 0 q 0 1
Rp2 r q2 1k
Cp2 q2 0 7.95774715p
E3 r2 0 q2 0 1
Rout r2 fb 1k

* load at the output and at the input
RL fb 0 100k
CL fb 0 1p
Rin inn 0 1meg
Cin inn 0 0.5p

* cut
Vprobe fb inn dc 0 ac {vac}
Iprobe 0 inn dc 0 ac {iac}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_v_poles.dat vinn iprobe
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1k 10g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_i_poles.dat vinn iprobe
.endc
.end
