# Gain drift and stability

The `small_signal` bench places `stack_pa` with the networks of the transient benches between two 50 ohm ports, one at the source terminal of the test set (`ns`) and one at its load terminal (`load`). The circuit between them is `benches/networks.inc`, which `test_set.inc` of the transient benches includes too, so both see the same supplies, B1 feed, matching, trap and output networks. Ports 1 and 2 are ngspice port sources (`portnum`, `z0 = 50`).

One ngspice run of `benches/small_signal.cir` per corner takes three operating points, each followed by an `sp` sweep from 1 to 100 GHz in 0.25 GHz steps, so that f0 = 45 GHz is a point of the sweep:

| point | temperature | B1 |
| --- | --- | --- |
| 25 C | 25 C | 0.904 V, the design voltage |
| 75 C, fixed VBE | 75 C | 0.904 V |
| 75 C, constant IC | 75 C | servoed until the summed Q1 collector current equals its 25 C value |

The temperature is set with `option temp` in the control section, which makes ngspice-45 re-evaluate the models. The deck never resets the circuit, because a reset returns the corner's own temperature. The corner's process, resistor, capacitor and HBT libraries stay as signoff sets them, and only the temperature is the bench's own, at every corner.

Until `bias_ref` exists, the servo stands in for it. It is a secant on ln(IC) against the VB1 voltage, started from the fixed-VBE point, and it stops when ln(IC) is within 1e-6 of its target or after 30 operating points. The Q1 current is the sum of the model's own `[ic]` of each Q1 device. Each op makes a new plot, so the servo carries its state over as `PLOT.NAME` vectors, because a nutmeg variable would keep only six digits.

## Figures

| figure | meaning |
| --- | --- |
| `gain_drift_db` | \|S21\| at f0 at 25 C less that at 75 C at constant IC, in dB, as a magnitude (the specification's row, at most 1.0 dB) |
| `gain_drift_fixed_vbe_db` | the same with B1 held at 0.904 V (stretch row, printed) |
| `gain_25c_db` | \|S21\| at f0 at 25 C |
| `ic_q1_25c_ma`, `ic_q1_75c_ma` | Q1 collector current per emitter at 25 C and at 75 C at constant IC |
| `mu_min` | least Edwards-Sinsky mu over the sweeps at 25 C and at 75 C at constant IC (stretch row and goal, at least 1) |
| `mu_min_ghz` | the frequency of `mu_min` |

mu = (1 - \|S11\|²) / (\|S22 - conj(S11) D\| + \|S12 S21\|), with D = S11 S22 - S12 S21. The two-port is unconditionally stable where mu exceeds 1.

A run fails when any of these checks fails:

- Each printed value must follow an analysis at its own temperature, as ngspice reports it ("Doing analysis at TEMP = ...").
- With B1 held, the Q1 current at 75 C must move at least 5 % from its 25 C value. Otherwise the temperature has not reached the models.
- The servoed current must lie within 1 % of the 25 C current.
- Each sweep must hold all 397 frequencies from 1 to 100 GHz on one scale, with four complex S-parameters a line, all finite.

The run folder holds `points.csv` (the bias, S21 and mu at f0, and the least mu of each point), `sweeps.csv` (\|S21\| and mu at every frequency) and `stability_CORNER.png`. The bench prints the S-parameters of each point at f0 to six figures, from which mu can be worked by hand.

## Results on the committed design

The figures come from `make sim BENCH=small_signal CORNER=...` at each corner on the tree of commit c21db1d (`signoff sim --schematic`), and `signoff run` in the two-core `.ci/run` of commit f29e572 printed the same. Each corner took one ngspice run of 0.4 s (0.6 s in that CI run), with 5 servo steps.

| corner | gain at 25 C (dB) | Q1 current (mA per emitter) | B1 at 75 C, constant IC (V) | drift, constant IC (dB) | drift, fixed VBE (dB) | mu_min | at (GHz) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 13.624 | 0.961 | 0.87346 | 1.072 | 1.399 | -0.043 | 53.50 |
| slow_hot | 11.519 | 0.666 | 0.87538 | 1.134 | 1.267 | -0.005 | 52.25 |
| fast_cold | 15.704 | 1.375 | 0.87219 | 1.026 | 1.653 | -0.053 | 54.25 |

The constant-IC drift misses the 1.0 dB row at every corner, by 0.03 to 0.13 dB, with slow_hot the worst. The row stays pending with 1.134 dB, both as `gain_drift` (no layout yet) and as `gain_drift/schematic`.

With B1 held, the Q1 current rises 27 to 32 % from 25 C to 75 C, and the gain at 75 C comes out lower than at constant IC, not higher, by 0.13 dB at slow_hot, 0.33 dB at tt and 0.63 dB at fast_cold. A fixed-VBE bias would therefore make the drift worse at every corner, most of all at fast_cold. Why the extra current costs gain in the block was not studied. The bare pair of the unit-cell study gains with current up to 1.5 mA per emitter. The constant-IC bias that `bias_ref` is meant to give is the better of the two, but it is not enough on its own.

## Against the unit-cell study

The unit-cell study (`design/drift_npn13g2.csv`, the note *Switch figures*, section *Quiescent density and gain drift*) holds a bare Q1/Q2 pair at constant IC and reads \|h21\| at 45 GHz. At typ and Nx = 10 it gives 0.886 dB at 1.0 mA per emitter, close to the 0.961 mA at which `stack_pa` rests at tt. The block drifts 1.072 dB there, 0.19 dB more than the bare pair. The difference comes from what surrounds the pair in the block (the networks, C12, the trap and the base ballasts), and which of them adds most was not measured. The block-level probes in *shale-stack architecture*, section *Risks*, found the same on the first cut (1.18 dB at best without degeneration). The unit-cell study has no fixed-VBE column, so only the constant-IC drift can be set beside it.

## Stability

![|S21| and mu from 1 to 100 GHz at fast_cold](stability_fast_cold.png)

The picture is `stability_fast_cold.png` from the same run at fast_cold, copied from its run folder. mu is under 1 from about 9.5 GHz to 62 to 70 GHz at every corner and both temperatures, except for a band of about 3 to 4 GHz near the trap at f0/2 (20.5 to 24.5 GHz at tt). At 25 C it falls below 0 near 53 GHz, which means \|S11\| exceeds 1 there, so the input of the block with its networks shows a negative resistance to the 50 ohm source. At fast_cold \|S11\| reaches 1.008 at 53.75 GHz and stays over 1 from 49.25 to 58 GHz (read from the run's `sp/s_low.txt`). \|S22\| also reaches 1.003 at 28.75 GHz there, near the upper peak of \|S21\| (25.4 dB at 30.25 GHz). Heating the block to 75 C at constant IC lifts the least mu by 0.10 to 0.12, and fixed VBE lifts it further.

mu_min misses its goal at every corner, by the most at fast_cold (-0.053). It is pending as `stack_pa:goals:spec.mu_min.schematic`. The seeded sub-harmonic runs of `large_signal` show no growth of f0/2, but they look at f0/2 alone and cannot see a tone near 53 GHz.

## The stability factor by hand

The bench printed these S-parameters at 45 GHz at tt and 25 C:

| | value |
| --- | --- |
| S11 | -0.886552 - j0.381093 |
| S12 | 0.0449331 - j0.0249254 |
| S21 | 4.6383 + j1.23367 |
| S22 | -0.240521 - j0.316524 |

Worked by hand from them:

| step | value |
| --- | --- |
| \|S11\|² = 0.886552² + 0.381093² | 0.785974 + 0.145232 = 0.931206 |
| 1 - \|S11\|² | 0.068794 |
| S11 S22 | 0.092609 + j0.372276 |
| S12 S21 | 0.239163 - j0.060179 |
| D = S11 S22 - S12 S21 | -0.146554 + j0.432455 |
| conj(S11) D | -0.034878 - j0.439244 |
| S22 - conj(S11) D | -0.205643 + j0.122720, magnitude 0.239477 |
| \|S12 S21\| | 0.246618 |
| mu = 0.068794 / (0.239477 + 0.246618) | 0.14152 |

The bench gives 0.1415 in `points.csv` for the same point, and `tests/test_small_signal.py` holds `small_signal.mu` of these values to 0.14152 within 5e-5. Swapping S11 and S22 in the formula gives the load-side mu' = 0.791, and dropping the conjugate gives 0.088, so either slip would show.

## Second simulation

`studies/drift_second` finds the drift again from three plain decks, each with its own `.temp` line, the 75 C bias interpolated on ln(IC) from a DC sweep of VB1, and S21 from an `ac` analysis at f0 with a 50 ohm source and load. Its note gives the tables. On commit 4f801a4 it agreed with the bench to the four decimals that the bench prints at all three corners, and the B1 voltages at 75 C agreed within 2 uV. `tests/test_small_signal_second.py` runs both at tt in every `make pytest` and holds the drift, the fixed-VBE drift and the 25 C gain to 0.02 dB.

## What it means for the sizing

The landed core meets neither the drift row nor the stability goal. It rests at 0.67 to 1.38 mA per emitter, 27 to 55 mA for the Q1 array, which is already in the flat part of the unit-cell curve, so more current will not help much. The probes in *shale-stack architecture*, section *Risks*, point to the levers that do: a small inductance in the common ground return, which the sizing must weigh against gain and PAE, and C12, which closes the loop around the common-base Q2 that takes mu under 1. Both belong to the sizing issue.
