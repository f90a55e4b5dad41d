# The checkpoints and ngspice's step control

The large-signal bench stops ngspice at each checkpoint, writes, clears the stop (`delete all`) and resumes. ngspice restarts its step control at the resume. This study asks how far that moves the figures, at T/200 for `large_signal` and at T/1600 for `step_check`.

`runs.py` builds its decks from the bench deck's circuit, cut off before its control section, and a `point.spice` from `large_signal.point_lines`, as the bench makes it. Its own control section runs one `tran` to 400 periods, either plain or with the bench's `stop when`, `delete all` and `resume` at each checkpoint, and writes the waveforms at the end. Pout is read over every 20-period window with `large_signal.fundamental_power`. The runs are:

- tt, +6 dBm, T/200 from the operating point: the bench's own run (`large_signal.measure` with the waveforms kept), a plain run, and a run stopped and resumed at 200.01 periods with no averages and no write,
- tt, +6 and +11 dBm, T/1600 from the device temperatures of the T/200 sweep, as `step_check` starts: a plain run, and a run stopped and resumed at 100 and 200 periods.

`./run.sh` takes the models, the cells and the device temperatures from large_signal's run folder at tt (`SWEEP`), and `table.py` prints the tables from the run folder. The study is not part of CI.

## Results

The runs come from `./run.sh` on commit 140f182, with `SWEEP` set to the tt folder of `signoff sim signoff/stack_pa.toml large_signal step_check --corner tt,fast_cold --schematic -j 3` on the same commit, and with the cores held to three (`taskset -c 3-5`). They took 194 s.

| run | Pout, periods 180 to 200 (dBm) | Pout, periods 380 to 400 (dBm) | gain, 380 to 400 (dB) | PAE, 380 to 400 (%) |
| --- | --- | --- | --- | --- |
| T/200, bench | 11.9874 | 12.0275 | 10.0805 | 27.541 |
| T/200, stopped at 200.01 | 11.9874 | 12.0275 | 10.0805 | 27.541 |
| T/200, plain | 11.9874 | 11.9825 | 10.0053 | 27.358 |
| T/1600, +6 dBm, stopped at 100 and 200 | 10.5362 | 10.5327 | 6.9269 | 24.164 |
| T/1600, +6 dBm, plain | 10.5362 | 10.5335 | 6.9282 | 24.167 |
| T/1600, +11 dBm, stopped at 100 and 200 | 10.8963 | 10.8919 | 1.0226 | 7.250 |
| T/1600, +11 dBm, plain | 10.8974 | 10.8914 | 1.0221 | 7.247 |

At T/200 the resume moves Pout up by 0.045 dB within about 150 periods, and the bench and the bare stop-and-resume deck agree to the fourth decimal. At T/1600 the stopped and plain runs agree within 0.0016 dB in every window. The reading against the settling rule is in the note *Large-signal bench*, section *Checkpoints and the step control*.
