* networks: stack_pa with its supplies, bias and networks, from the test set's input
* terminal NS to its load terminal LOAD. test_set.inc puts the 50 ohm source and load
* of the transient benches there, and the small-signal bench its two ports.

.param f0=45e9
.param vb1=0.904

* NETWORKS
.param l_feed=104.6p l_series=132.9p l_match=15p
.param c_trap=99.71f
.param l_trap={1/(pow(3.141592653589793*f0, 2)*c_trap)}
* The trap branch is inductive at f0, so the input shunt is raised to keep the
* pair at 97.73 pH.
.param l_trap_f0={l_trap - 1/(pow(2*3.141592653589793*f0, 2)*c_trap)}
.param l_shunt={1/(1/97.73p - 1/l_trap_f0)}

* SUPPLIES AND BIAS
VCC vcc 0 {vdd}
VLV vdd_lv 0 {vdd_lv}
VB1 vb1 0 {vb1}
LB1 vb1 b1 10n

* INPUT
VIN ns in_s 0
XLMATCH in_s rfin ind_q15 l={l_match}
XLSHUNT rfin 0 ind_q15 l={l_shunt}
XLTRAP trap 0 ind_q15 l={l_trap}

* BLOCK
XDUT rfin rfout vcc vdd_lv trap b1 mid b2 0 stack_pa

* OUTPUT
XLFEED vcc rfout ind_q15 l={l_feed}
XLSERIES rfout out_l ind_q15 l={l_series}
XCSHUNT out_l 0 cap_cmim w=8.78u l=8.78u
* The DC block belongs to the load, as a bias tee of the test set would.
CBLOCK out_l out_r 20p
VOUT out_r load 0
