# The step check's route against full runs

`step_check` does not run its T/1600 runs from the operating point. Each run starts with the thermal node of every device (its self-heating rise in K) held during the operating point at the mean rise of the settled T/200 run that it checks, and is first judged at 100 periods. The card's thermal time constant at Nx = 10 is about 5.5 ns (rth 1.43 kK/W, cth 3.8 pF), or about 250 periods, and a run that starts cold spends most of its time waiting for it. This study asks whether the shorter route lands where a full run does.

`./run.sh` runs each corner's two drives again at T/1600 with `large_signal --steps 1600 --drives=...`, which starts from the operating point with 200-period checkpoints, and `table.py` sets them beside the T/1600 figures of `step_check`. It reads the drives, the models and the cells from signoff's run folders (`build/signoff/stack_pa/spec`, or `BENCH=folder`), so `signoff run` must have run both benches first. It is not part of CI.

## Results

The `step_check` figures come from `signoff run signoff/stack_pa.toml --only spec,goals` on the working tree of commit 6bb2126, and the full runs from `./run.sh` on the same tree with `BENCH` set to that run's folders. The full runs' figures are the ones that `large_signal` writes into `sweep.csv`, to two decimals.

| corner | drive (dBm) | route | periods | Pout (dBm) | gain (dB) | PAE (%) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | +6.0 | step_check | 100 | 10.540 | 6.935 | 24.19 |
| tt | +6.0 | from the operating point | 200 | 10.55 | 6.94 | 24.22 |
| tt | +11.0 | step_check | 400 | 10.892 | 1.023 | 7.25 |
| tt | +11.0 | from the operating point | 800 | 10.89 | 1.02 | 7.24 |
| slow_hot | +5.0 | step_check | 100 | 8.606 | 6.326 | 19.00 |
| slow_hot | +5.0 | from the operating point | 800 | 8.60 | 6.32 | 19.01 |
| slow_hot | +11.0 | step_check | 100 | 9.314 | -0.588 | -4.49 |
| slow_hot | +11.0 | from the operating point | 200 | 9.32 | -0.59 | -4.47 |
| fast_cold | +7.5 | step_check | 200 | 12.397 | 6.701 | 28.49 |
| fast_cold | +7.5 | from the operating point | 200 | 12.40 | 6.70 | 28.50 |
| fast_cold | +11.0 | step_check | 400 | 12.464 | 2.515 | 16.94 |
| fast_cold | +11.0 | from the operating point | 200 | 12.46 | 2.51 | 16.90 |

The two routes agree within 0.01 dB of Pout and of gain and within 0.04 points of PAE at every drive, far inside the goals of 0.1 dB and 1 point that the shifts are held to. The full runs took 875 s of ngspice in all (tt 338 s, slow_hot 399 s, fast_cold 138 s) and `step_check` 444 s (171 s, 63 s and 210 s), on eight cores shared with other work.

The settling rule watches Pout and the DC level of MID only. The device temperatures are not settled when a run is taken. In a kept run at slow_hot and +5 dBm, the rise of a Q2 device fell from 9.33 K to 7.76 K over the first 100 periods and was still falling, while the fit left 0.0003 dB of Pout and under 1 uV at MID to come. The same holds for the runs of `large_signal`, which start from the operating point. The agreement above says that the figures do not depend on it at the 0.01 dB level here, but a core whose figures are more sensitive to temperature could show it.
