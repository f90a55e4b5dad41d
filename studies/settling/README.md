# Settling of the large-signal bench

The `large_signal` bench accepts a run at the first checkpoint (200, 400, 800 or 1600 periods) where an exponential fit to 10-period group means over the second half leaves at most 0.05 dB of Pout and 5 mV at MID to come. This study asks whether a much longer run agrees with what the bench accepted. At each corner it runs the drive of peak PAE again from a first checkpoint of 1000 periods (`--periods 1000`, with the same settling rule, so it goes on to 2000 and 4000 periods where it has not settled) and prints both beside each other.

`./run.sh` takes the corner's models, the cells and the drive from signoff's run folders of the bench (`build/signoff/stack_pa/spec/large_signal`, or `BENCH=folder`), so signoff must have run the bench first. `table.py` prints the table below. It is not part of CI.

## Results

The bench's runs come from `signoff run` in `.ci/run` on a new clone of commit f0c4e6b, and the long runs from `./run.sh` on the same commit with `BENCH` set to that clone's run folders. The fast_cold run had not settled at 1000 or 2000 periods and was taken at 4000.

| corner | drive (dBm) | periods | Pout (dBm) | PAE (%) | gain (dB) | VCE ratio | Pout to come (dB) | MID to come (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | +6.0 | 400 | 12.03 | 27.54 | 10.08 | 1.552 | 0.0000 | 0.00 |
| tt | +6.0 | 1000 | 11.96 | 27.29 | 9.97 | 1.570 | 0.0403 | 3.58 |
| slow_hot | +5.0 | 200 | 9.83 | 21.53 | 8.77 | 1.675 | 0.0000 | 1.55 |
| slow_hot | +5.0 | 1000 | 9.83 | 21.55 | 8.76 | 1.678 | 0.0013 | 0.03 |
| fast_cold | +7.5 | 200 | 14.09 | 34.09 | 10.72 | 1.216 | 0.0154 | 0.91 |
| fast_cold | +7.5 | 4000 | 14.10 | 34.14 | 10.75 | 1.217 | 0.0190 | 2.25 |

slow_hot and fast_cold agree within 0.01 dB of Pout, 0.05 points of PAE and 0.03 dB of gain. tt does not. The long run gives 0.070 dB less Pout, 0.25 points less PAE and 0.11 dB less gain than the 400-period run that the bench accepted, so the agreement of 0.05 dB that the plan asks for is missed at tt.

The cause is not a slow exponential that the fit could have seen. A 1200-period run of the same core at +6.5 dBm and tt (`--drives=6.5 --periods 1200 --keep` on commit c73c1a4, with the models and cells of a tt run of the bench) settles within about 50 periods and then steps down at a few places with flat stretches between. `python groups.py WAVE.raw` prints its 10-period group means, of which every fifth is:

| periods | Pout (dBm) | MID (mV) |
| --- | --- | --- |
| 300 to 310 | 12.0832 | 554.19 |
| 350 to 360 | 12.0781 | 553.54 |
| 400 to 410 | 12.0501 | 551.09 |
| 450 to 460 | 12.0471 | 550.89 |
| 600 to 610 | 12.0438 | 550.40 |
| 650 to 660 | 12.0326 | 549.33 |
| 700 to 710 | 12.0314 | 549.22 |
| 750 to 760 | 12.0370 | 549.76 |
| 800 to 810 | 12.0428 | 550.29 |
| 1150 to 1160 | 12.0407 | 550.19 |

The time step stayed at T/200 throughout (the kept waveform has steps shorter than that only in its first period and at its end), so the steps are not the integrator changing its step. The core runs its Q1 base-collector junctions 0.8 to 0.88 V forward, where ngspice's built-in VBIC code gives figures that move with the step without converging (the note *The VBIC step fault in ngspice 45*), and that is the likely cause; this study does not prove it. The fit sees a flat stretch as settled, and a step that comes later moves the figure after the bench has taken it.
