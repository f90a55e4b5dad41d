* large_signal: stack_pa at f0, 50 ohm source and load, one input power a run

* The driver writes point.spice into each run's folder: the corner's models, the
* cells, the test set of benches/test_set.inc, pav_dbm, the checkpoints and their
* windows, and the saves.
.include point.spice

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
