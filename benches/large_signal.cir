* large_signal: stack_pa at f0, 50 ohm source and load, one input power a run

* The driver writes point.spice into each run's folder: the corner's models, the
* cells, pav_dbm, the checkpoints and their windows, and the saves.
.include point.spice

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
VSRC src 0 SIN(0 {vamp} {f0})
RSRC src ns 50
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

* RUN
* The run stops at four checkpoints (PERIODS times 1, 2, 4 and 8) and writes what
* it has at each, with ngspice's own average of every supply current over the last
* periods. The driver ends it at the first checkpoint that has settled.
.control
set num_threads=1
stop when time > $&t_stop1
tran $&t_max $&t_last4 0 $&t_max
meas tran idc_vcc avg i(vcc) from=$&t_first1 to=$&t_last1
meas tran idc_vlv avg i(vlv) from=$&t_first1 to=$&t_last1
meas tran idc_vb1 avg i(vb1) from=$&t_first1 to=$&t_last1
write wave1.raw
echo checkpoint 1

delete all
stop when time > $&t_stop2
resume
meas tran idc_vcc avg i(vcc) from=$&t_first2 to=$&t_last2
meas tran idc_vlv avg i(vlv) from=$&t_first2 to=$&t_last2
meas tran idc_vb1 avg i(vb1) from=$&t_first2 to=$&t_last2
write wave2.raw
echo checkpoint 2

delete all
stop when time > $&t_stop3
resume
meas tran idc_vcc avg i(vcc) from=$&t_first3 to=$&t_last3
meas tran idc_vlv avg i(vlv) from=$&t_first3 to=$&t_last3
meas tran idc_vb1 avg i(vb1) from=$&t_first3 to=$&t_last3
write wave3.raw
echo checkpoint 3

delete all
resume
meas tran idc_vcc avg i(vcc) from=$&t_first4 to=$&t_last4
meas tran idc_vlv avg i(vlv) from=$&t_first4 to=$&t_last4
meas tran idc_vb1 avg i(vb1) from=$&t_first4 to=$&t_last4
write wave4.raw
echo checkpoint 4
quit
.endc

.end
