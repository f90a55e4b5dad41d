* sub_harmonic: stack_pa at one drive, settled, then a burst of f0/2 at its input

* The driver writes point.spice into the run's folder: the corner's models, the
* cells, the test set of benches/test_set.inc with the seed's level and times,
* pav_dbm, the run's times, the settled levels that it starts from, and the saves.
.include point.spice

* RUN
* One run past the second window. Only the part that the settling fit and the two
* windows read is written.
.control
set num_threads=1
tran $&t_max $&t_end $&t_kept $&t_max
write wave1.raw
echo checkpoint 1
quit
.endc

.end
