* test_set: stack_pa between a 50 ohm source and a 50 ohm load at f0, with its
* supplies, bias and networks; point.spice sets pav_dbm and the seed

.param f0=45e9
.param vamp={sqrt(8*50*1e-3*pow(10, pav_dbm/10))}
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

* SOURCE
* The seed is a burst of f0/2 in series with the drive, shaped by one period of a
* raised cosine from t_seed_on, so that little of it falls away from f0/2. Outside
* the burst the source is the plain 50 ohm one; seed_rate = 0 leaves it out.
.param seed_amp={seed_fraction*vamp}
VSRC src 0 SIN(0 {vamp} {f0})
BSEED src seed V={seed_amp}*sin(3.141592653589793*{f0}*(time-{t_seed_on}))
+ *(1-cos(2*3.141592653589793*{seed_rate}*(time-{t_seed_on})))/2
+ *u({seed_rate}*(time-{t_seed_on}))*u(1-{seed_rate}*(time-{t_seed_on}))
RSRC seed ns 50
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
RLOAD load 0 50
