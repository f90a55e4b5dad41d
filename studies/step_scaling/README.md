# The step error against the step

`step_check` compares each corner's two drives at T/200 and T/1600 only. This study runs the two drives of fast_cold, +7.5 dBm (peak PAE) and +11.0 dBm (largest Pout), at five steps from T/200 to T/3200 to see how the error grows as the step is made finer, and whether it follows a 1/h law that a figure could be extrapolated by.

`./run.sh` takes the models, the cells and the drives from large_signal's run folder at fast_cold (`SWEEP`). `steps.py` runs both drives at T/200 from the operating point through `large_signal.measure`, and then at T/400, T/800, T/1600 and T/3200 from the device temperatures of those runs with a first checkpoint of 100 periods, as `step_check` does. Every run takes a slot from one shared set, so no more runs than cores go at once. `table.py` prints the tables from `run/points.csv`. The study is not part of CI.

## Results

The runs come from `./run.sh` on commit 140f182, with `SWEEP` set to the fast_cold folder of `signoff sim signoff/stack_pa.toml large_signal step_check --corner tt,fast_cold --schematic -j 3` on the same commit, and with the cores held to three (`taskset -c 3-5`). They took 171 s of wall time and 453 s of ngspice. The T/200 runs give the sweep's Pout to 0.0001 dB, and the T/1600 runs give the figures of `step_check` in the same signoff run (12.397 and 12.464 dBm).

| drive (dBm) | step | periods | Pout (dBm) | VCE ratio | Pout from the step before (dB) | VCE ratio from the step before |
| --- | --- | --- | --- | --- | --- | --- |
| +7.5 | T/200 | 200 | 14.089 | 1.2165 | | |
| +7.5 | T/400 | 100 | 13.505 | 1.4016 | -0.584 | +0.185 |
| +7.5 | T/800 | 100 | 13.079 | 1.5134 | -0.426 | +0.112 |
| +7.5 | T/1600 | 200 | 12.397 | 1.6175 | -0.683 | +0.104 |
| +7.5 | T/3200 | 200 | 11.590 | 1.6435 | -0.807 | +0.026 |
| +11.0 | T/200 | 200 | 14.371 | 1.2611 | | |
| +11.0 | T/400 | 100 | 13.763 | 1.5032 | -0.608 | +0.242 |
| +11.0 | T/800 | 400 | 13.080 | 1.7318 | -0.683 | +0.229 |
| +11.0 | T/1600 | 400 | 12.464 | 1.8216 | -0.616 | +0.090 |
| +11.0 | T/3200 | 200 | 11.652 | 1.8721 | -0.812 | +0.051 |

Pout loses 0.4 to 0.8 dB at every halving of the step, the last halving most, and shows no value that it approaches. The VCE ratio moves less at each halving, but not by a steady factor. Neither follows 1/h, so no figure is extrapolated. The ratios of the shifts, the extrapolations and their limit are in the note *Step check*, section *The step error against the step*.
