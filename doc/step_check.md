# Step check

ngspice's built-in VBIC code gives large-signal figures that move with the time step without converging once a base-collector junction is deep in forward bias (the note *The VBIC step fault in ngspice 45*). That code stamps the extrinsic base-collector charge of the kit's npn13G2 card without the offset of its Newton companion, so a false current flows from the internal base to the extrinsic collector, and it grows as the step is made finer and as the junction goes further forward. The fault is the simulator's and not the card's, and a switching stage cannot avoid the saturation that exposes it. A single device shows it in the run of the study files of c55e76a (the note *The kit's npn13G2 card on its own*). Driven down to VCE = 0.1 V, an Nx = 10 device lost 2.5 % of its mean collector current at T/800 and 13.8 % at T/3200 at typ. Driven down to 0.3 V it gained 0.1 % at T/800 and lost 1.4 % at T/3200. A figure of `large_signal`, which runs at T/200, therefore counts only where a finer step leaves it where it was.

In every case of that study the current moves more from T/800 to T/3200 than from T/200 to T/800, so the figures at T/1600 are a check of the step error and not converged figures. A large shift shows that the T/200 figure cannot be trusted, and says nothing of how close the T/1600 figure is.

The `step_check` bench reruns, at every corner, the two drives that `large_signal` found there, the drive of peak PAE and the drive of the largest Pout, with a largest time step of T/1600. It prints how far they moved:

| figure | definition | goal |
| --- | --- | --- |
| step_shift_db | the largest absolute change of Pout or of gain at either drive, in dB | at most 0.1 |
| step_shift_pae_pts | the largest absolute change of PAE at either drive, in points | at most 1 |
| vce_ratio_fine | the VCE ratio (peak of RFOUT - MID over peak of MID) at the drive of peak PAE at T/1600 | none |
| step_shift_ratio | the absolute change of that ratio from T/200 to T/1600 | none |
| vce_ratio_extrapolated | the T/200 ratio less a seventh of its change to T/1600, r200 - (r1600 - r200)/7 | 0.8 to 1.25 |

All five are stretch rows in `signoff/stack_pa.toml`. The two shifts of Pout, gain and PAE and the extrapolated ratio have a goal each, and the other two are printed only. A fall counts as much as a rise. The command is `python3 -m shale_stack.measure step_check`, and the deck is the one of `large_signal`.

The VCE ratio of the specification moves with the step too. We take the step error as growing as 1/h, which is close to what one device did on its own in swing a of the note *The kit's npn13G2 card on its own*, where the collector current moved 3.9 to 5.4 times as far from T/200 to T/3200 as to T/800 (5 times for an error in 1/h). Swing b, with the junction less far forward, fits less well. With an error in 1/h, the error at T/200 is a seventh of the shift to T/1600 (200 over 1600 - 200) and lies on the side of the T/200 figure away from T/1600. `vce_ratio_extrapolated` takes it off and is held to the specification's range. The shift itself has no goal, because the settling rule leaves up to 5 mV at MID still to come. That moves the two peaks apart by up to 10 mV, about 0.01 of the ratio from one run to the next. The ratios are printed to four decimals, with more digits where four would round a figure just past 0.8 or 1.25 into the range.

## Runs

signoff starts `step_check` beside `large_signal`. At its corner the command waits until `large_signal` has ended there. `large_signal` holds a lock file in its run folder while it runs, and writes `result.json` with its two drives, their figures and the mean device temperatures of their runs when it has finished. Where no run holds the lock and no result has appeared after 60 s, `step_check` fails, so it cannot run alone. `signoff sim` needs both benches:

```
signoff sim signoff/stack_pa.toml large_signal step_check --corner tt --schematic
```

The result must come from the same corner, models and cells (comments aside) and from a coarser step, or the command fails. Every field of it is checked before any run (each point's VCE ratio must lie between 0.05 and 20), and a missing or garbled one ends the command with one line that names the file and the field.

Each drive is one ngspice run at T/1600 with one thread and a folder of its own. The thermal node of every device (its self-heating rise in K) is held during the operating point at the mean rise of the settled T/200 run that it checks (an `.ic` line without `uic`), and is free from the first time step. The card's thermal time constant at Nx = 10 is about 250 periods, and a run that starts cold spends most of its time waiting for it. The settling rule of `large_signal` is unchanged (0.05 dB of Pout and 5 mV at MID still to come, from the fit over the second half), with checkpoints at 100, 200, 400 and 800 periods. A run that is void, or has not settled at 800 periods, ends the command with status 1.

`studies/step_route` compares this route with full T/1600 runs from the operating point at all six drives. The two agree within 0.01 dB of Pout and of gain and 0.04 points of PAE. The settling rule watches Pout and MID only, and the device temperatures are still moving when a run is taken, in `large_signal` as here. That study shows it makes no difference at the 0.01 dB level on this core.

The table of each corner is in `steps.csv` in the run folder (`build/signoff/stack_pa/spec/step_check/CORNER/`), beside `time.txt`. signoff simulates for a planted fault only the row that its entry names, and no entry names a step row, so no fault reruns `step_check`.

## Results on the committed design

At each drive the first figure is `large_signal`'s at T/200 and the second this bench's at T/1600.

| corner | role | drive (dBm) | periods | Pout (dBm) | gain (dB) | PAE (%) | VCE ratio | forward VBC at T/1600 (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | peak PAE | +6.0 | 100 | 12.027, 10.540 | 10.080, 6.935 | 27.54, 24.19 | 1.5524, 1.6116 | 0.769 |
| tt | saturation | +11.0 | 400 | 12.569, 10.892 | 3.890, 1.023 | 20.28, 7.25 | 1.6340, 1.8158 | 0.814 |
| slow_hot | peak PAE | +5.0 | 100 | 9.828, 8.606 | 8.765, 6.326 | 21.53, 19.00 | 1.6751, 1.5568 | 0.697 |
| slow_hot | saturation | +11.0 | 100 | 10.759, 9.314 | 1.756, -0.588 | 10.35, -4.49 | 1.7448, 1.6995 | 0.758 |
| fast_cold | peak PAE | +7.5 | 200 | 14.089, 12.397 | 10.722, 6.701 | 34.09, 28.49 | 1.2165, 1.6175 | 0.798 |
| fast_cold | saturation | +11.0 | 400 | 14.371, 12.464 | 6.170, 2.515 | 29.36, 16.94 | 1.2611, 1.8216 | 0.829 |

| figure | tt | slow_hot | fast_cold | goal |
| --- | --- | --- | --- | --- |
| step_shift_db | 3.145 | 2.439 | 4.021 | at most 0.1 |
| step_shift_pae_pts | 13.02 | 14.84 | 12.41 | at most 1 |
| vce_ratio_fine | 1.6116 | 1.5568 | 1.6175 | none |
| step_shift_ratio | 0.0592 | 0.1184 | 0.4011 | none |
| vce_ratio_extrapolated | 1.5439 | 1.6920 | 1.1592 | 0.8 to 1.25 |

The tables come from `signoff run` in `.ci/run` on a new clone of commit 6bb2126 with two cores, and `signoff run --only spec,goals` on eight cores on the same tree printed the same figures. Both shift goals miss at every corner: `step_shift_db` is 24 to 40 times its goal and `step_shift_pae_pts` 12 to 15 times, and the gain moves most. The landed core runs its base-collector junctions 0.70 to 0.83 V forward even at T/1600 and 0.84 to 0.88 V at T/200, where the false current of the built-in code is large. Neither the T/200 nor the T/1600 figures bound the block. The goals stay pending with their figures (`stack_pa:goals:spec.step_shift.schematic` and `stack_pa:goals:spec.step_shift_pae.schematic`).

The VCE ratio columns and the three ratio figures come from `make sim BENCH="large_signal step_check" CORNER=...` at commit c8a7a75, run on three cores (`taskset -c 0-2`) for tt, slow_hot and fast_cold one after the other. These runs printed the same Pout, gain, PAE, periods and forward VBC as the CI run above, at every drive.

- The extrapolated ratio misses at tt (1.5439) and slow_hot (1.6920). At fast_cold its 1.1592 passes the goal, but the VCE ratio fails at every corner, fast_cold included.
- The ratio does not move the same way at every corner. From T/200 to T/1600 it rises at tt and fast_cold and falls at slow_hot.
- At fast_cold it rises by 0.40 to 1.6175, far outside the range. The estimate lies 0.057 below the T/200 figure and passes the goal only because the error is taken to grow as 1/h. Two steps cannot test that model, and neither the T/200 figure nor the estimate shows that the ratio meets the range at fast_cold.

The goal stays pending with its worst figure (`stack_pa:goals:spec.vce_ratio_extrapolated.schematic`).

## Cost

In the two-core CI run of 6bb2126, `step_check` took 162 s at tt, 103 s at slow_hot and 172 s at fast_cold of wall time, sharing the two cores with `large_signal` and each other, and 478 s of ngspice time in all (187 s, 81 s and 210 s), or 239 s of both cores. It lengthened the spec check from 164 s to 468 s, by 304 s. That is just over 5 minutes, the budget for the bench on a two-core machine, so the budget is met per corner and in core time but not by the whole check's wall time.

Two of the six runs, the saturation drives at tt and fast_cold, needed 400 periods. A kept copy of the tt run shows why: at T/1600 the stage dissipates less than at T/200, and the rise of a Q2 device fell from 10.4 K (the T/200 figure it started from) to 5.4 K over 400 periods and was still falling. MID followed it down by 2 mV, and the settling fit waited for that. Without the thermal start, the same six runs took 875 s of ngspice (`studies/step_route`).

## The step error against the step

`studies/step_scaling` runs the two drives of fast_cold at five steps, to see how the error grows as the step is made finer. Both drives run at T/200 from the operating point, which gives the T/200 figures and the device temperatures, and then at T/400, T/800, T/1600 and T/3200 from those temperatures with a first checkpoint of 100 periods, as this bench runs. The T/200 runs give the sweep's Pout to 0.0001 dB, and the T/1600 runs give this bench's figures (12.397 and 12.464 dBm).

| drive (dBm) | step | periods | Pout (dBm) | VCE ratio | gain (dB) | PAE (%) | forward VBC (V) | mean rise of Q2 (K) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| +7.5 | T/200 | 200 | 14.089 | 1.2165 | 10.722 | 34.09 | 0.825 | 13.51 |
| +7.5 | T/400 | 100 | 13.505 | 1.4016 | 9.185 | 32.02 | 0.825 | 11.69 |
| +7.5 | T/800 | 100 | 13.079 | 1.5134 | 8.073 | 30.72 | 0.817 | 11.51 |
| +7.5 | T/1600 | 200 | 12.397 | 1.6175 | 6.701 | 28.49 | 0.798 | 9.29 |
| +7.5 | T/3200 | 200 | 11.590 | 1.6435 | 5.617 | 25.17 | 0.776 | 8.87 |
| +11.0 | T/200 | 200 | 14.371 | 1.2611 | 6.170 | 29.36 | 0.876 | 13.57 |
| +11.0 | T/400 | 100 | 13.763 | 1.5032 | 4.581 | 25.58 | 0.868 | 11.62 |
| +11.0 | T/800 | 400 | 13.080 | 1.7318 | 3.333 | 20.94 | 0.853 | 7.43 |
| +11.0 | T/1600 | 400 | 12.464 | 1.8216 | 2.515 | 16.94 | 0.829 | 6.67 |
| +11.0 | T/3200 | 200 | 11.652 | 1.8721 | 1.663 | 11.51 | 0.805 | 8.67 |

A step error that grows as 1/h, r = r0 + c T/h, moves a figure from T/200 to T/800 by 3/7 (0.429) of its move from T/200 to T/1600. Its step-free value r0 is then r200 - (r1600 - r200)/7, or r200 - (r800 - r200)/3 from the first two steps alone. For comparison, an error that falls in proportion to h gives a ratio of 6/7 (0.857), and a fixed shift at every halving of the step gives 2/3 (0.667).

| drive (dBm) | figure | T/200 to T/800 | T/200 to T/1600 | ratio | r0 from T/200 and T/1600 | r0 from T/200 and T/800 | T/3200 on the 1/h line | T/3200 run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| +7.5 | Pout (dBm) | -1.0095 | -1.6923 | 0.597 | 14.331 | 14.425 | 10.463 | 11.590 |
| +7.5 | VCE ratio | +0.2969 | +0.4011 | 0.740 | 1.1592 | 1.1175 | 2.0759 | 1.6435 |
| +11.0 | Pout (dBm) | -1.2911 | -1.9068 | 0.677 | 14.643 | 14.801 | 10.285 | 11.652 |
| +11.0 | VCE ratio | +0.4707 | +0.5605 | 0.840 | 1.1810 | 1.1042 | 2.4621 | 1.8721 |

- Pout does not scale as 1/h. Its ratios of 0.60 and 0.68 lie near the 2/3 of a fixed shift per halving. Every halving from T/200 to T/3200 takes 0.43 to 0.81 dB off, and the last one, T/1600 to T/3200, takes the most at both drives. The 1/h line through T/200 and T/1600 puts T/3200 1.1 and 1.4 dB under the runs.
- The VCE ratio does not scale as 1/h either. Its ratios are 0.74 and 0.84, and its shift shrinks at each halving (from +0.185 to +0.026 at +7.5 dBm and from +0.242 to +0.051 at +11.0 dBm), but not by a steady factor. The 1/h line overshoots T/3200 by 0.43 and 0.59.
- The stage does not keep one waveform with a growing error on it. From T/200 to T/3200 the forward VBC falls by 0.05 and 0.07 V, and the mean rise of the Q2 devices by 4.6 and 4.9 K.

An extrapolation to 1/h = 0 therefore has no basis on this core. The two estimates of r0 differ by 0.09 and 0.16 dB of Pout and by 0.04 and 0.08 of the VCE ratio, and the law they rest on misses the T/3200 runs by more than 1 dB. `vce_ratio_extrapolated` stays printed and its goal still gates, but on this core it is not an estimate of the converged ratio. It passes at fast_cold (1.1592) only because the T/200 figure is moved 0.057 away from a T/1600 figure of 1.6175, which lies far outside the range. A figure at any one step is known only to within the 2.5 to 2.7 dB of Pout that the runs span from T/200 to T/3200. The extrapolated figure counts only on a core whose T/200, T/800 and T/1600 runs follow the 1/h law, which the sizing must show with this study before it relies on the goal.

Each run was taken where the settling rule passed it, between 100 and 400 periods, at its own device temperatures. At +11.0 dBm the T/3200 run was taken at 200 periods with the Q2 devices 8.67 K up, while the T/800 and T/1600 runs went on to 400 periods and 7.43 and 6.67 K. The route study found such differences to move nothing at the 0.01 dB level at T/1600, but it has not been checked at T/3200.

The figures come from `./run.sh` of `studies/step_scaling` on commit 140f182, with `SWEEP` set to the fast_cold run folder of `signoff sim signoff/stack_pa.toml large_signal step_check --corner tt,fast_cold --schematic -j 3` on the same commit, and with the cores held to three (`taskset -c 3-5`). The ten runs took 171 s of wall time and 453 s of ngspice.
