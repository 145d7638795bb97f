Bias block, current of the vbp diode in fast mode over slow mode
.option klu

* SUPPLIES
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}                          $ on, and fast or fastb, as the decoder drives them
Vbench bench 0 3.3

* BIAS CURRENT
* 10 uA into each copy's pin, with pad and cable capacitance on it.
Ibias_fast bench ibias_fast dc 10u
Cibias_fast ibias_fast 0 100p
Ibias_slow bench ibias_slow dc 10u
Cibias_slow ibias_slow 0 100p

* CORE NODES
* Held at the core's operating point with 1.0 V at the input, in each mode. The park switches
* are off.
Vx_fast x_fast 0 0.85
Vg_fast g_fast 0 0.71
Va_fast a_fast 0 0.04
Vout_fast out_fast 0 1.0
Vcs_fast cs_fast 0 2.0
Vx_slow x_slow 0 0.66
Vg_slow g_slow 0 0.6
Va_slow a_slow 0 0.02
Vout_slow out_slow 0 1.0
Vcs_slow cs_slow 0 1.75

* CIRCUIT
* One copy of the block in each mode, loaded by the core's tail and output source.
Xfast ibias_fast high 0 high 0 vbp_fast x_fast g_fast a_fast out_fast vdd 0 bias
XMT_fast cs_fast vbp_fast vdd vdd sg13_hv_pmos w=28u l=1u ng=4
XM7_fast out_fast vbp_fast vdd vdd sg13_hv_pmos w=224u l=1u ng=32
Xslow ibias_slow high 0 0 high vbp_slow x_slow g_slow a_slow out_slow vdd 0 bias
XMT_slow cs_slow vbp_slow vdd vdd sg13_hv_pmos w=28u l=1u ng=4
XM7_slow out_slow vbp_slow vdd vdd sg13_hv_pmos w=224u l=1u ng=32

* DIODE CURRENT
* The clamp leg also hangs on vbp in slow mode, and the diode's current is read from a copy of it,
* of the same size and gate, whose drain a controlled source holds at v(vbp).
XMcopy_fast copy_fast vbp_fast vdd vdd sg13_hv_pmos w=14u l=1u ng=2
Vcopy_fast sense_fast copy_fast 0
Ecopy_fast sense_fast 0 vbp_fast 0 1
XMcopy_slow copy_slow vbp_slow vdd vdd sg13_hv_pmos w=14u l=1u ng=2
Vcopy_slow sense_slow copy_slow 0
Ecopy_slow sense_slow 0 vbp_slow 0 1

.control
op
let i_fast_ua = -i(vcopy_fast)*1e6
let i_slow_ua = -i(vcopy_slow)*1e6
let current_ratio = i_fast_ua/i_slow_ua
print v(vbp_fast) v(vbp_slow)
echo "i_fast_ua = $&i_fast_ua"
echo "i_slow_ua = $&i_slow_ua"
echo "current_ratio = $&current_ratio"
.endc
.end
