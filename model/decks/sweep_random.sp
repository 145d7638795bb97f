Daymux model under channel changes and EN and MODE toggles in random order
@includes@
.param vdd=@vdd@ vctl=@vctl@
.options reltol=1e-5 vntol=1e-8

* SOURCES
Vsrc0 src0 0 0.3
Vsrc1 src1 0 0.7
Vsrc2 src2 0 1.1
Vsrc3 src3 0 1.5
Vsel0 sel0 0 pwl(
@sel0_points@
+ )
Vsel1 sel1 0 pwl(
@sel1_points@
+ )
Ven en 0 pwl(
@en_points@
+ )
Vmode mode 0 pwl(
@mode_points@
+ )

Xdut in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd 0 daymux

.control
set num_threads=1
tran 5n @stop@ 0 20n
let pad = v(pad)
set wr_singlescale
set wr_vecnames
wrdata random.dat pad
.endc
.end
