Daymux12 off current of each sg13_lv device that stands across the supply powered down
.include cells/daymux12.spice
.include benches/daymux12/fixture.spice

* SOURCES
Vsrc0 src0 0 0.35
Vsrc1 src1 0 0.2
Vsrc2 src2 0 0.35
Vsrc3 src3 0 0.5
Vsel0 sel0 0 {vctl}
Vsel1 sel1 0 {vctl}
Ven en 0 0
Vmode mode 0 {vctl}

Xdut in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd 0 daymux12

* Drain currents at the operating point, in nA. The PMOS sources of rnic have vbp at vdd, the
* output PMOS has pg at vdd over a low out, and XM9 has its drain at pg. The mux PMOS draw from
* the supply only through their wells, which the powerdown bench's mux share gives.
.control
op
let amp_xmt = abs(@n.xdut.xopen.xamp.xmt.nsg13_lv_pmos[ids])*1e9
let amp_xmsl = abs(@n.xdut.xopen.xamp.xmsl.nsg13_lv_pmos[ids])*1e9
let amp_xmsr = abs(@n.xdut.xopen.xamp.xmsr.nsg13_lv_pmos[ids])*1e9
let amp_xmt2 = abs(@n.xdut.xopen.xamp.xmt2.nsg13_lv_pmos[ids])*1e9
let amp_xmp = abs(@n.xdut.xopen.xamp.xmp.nsg13_lv_pmos[ids])*1e9
let amp_xm9 = abs(@n.xdut.xopen.xamp.xm9.nsg13_lv_nmos[ids])*1e9
echo "off_amp_xmt_na = $&amp_xmt"
echo "off_amp_xmsl_na = $&amp_xmsl"
echo "off_amp_xmsr_na = $&amp_xmsr"
echo "off_amp_xmt2_na = $&amp_xmt2"
echo "off_amp_xmp_na = $&amp_xmp"
echo "off_amp_xm9_na = $&amp_xm9"
let idd_na = -i(vdd)*1e9
echo "idd_na = $&idd_na"
.endc
.end
