# A second simulation of the small-signal gain drift

The `small_signal` bench reports `gain_drift_db`, the change of S21 at 45 GHz from 25 C to 75 C with the summed Q1 collector current held at its 25 C value. `second.py` finds the same figure by another route, so that an error in the bench's control script, its servo or its reading of the sp output would show as a disagreement.

The circuit is the same. Every deck includes the corner header, the cells and `benches/networks.inc`, so stack_pa sees the same supplies, B1 feed and networks between `ns` and `load`. The method differs from the bench's in these ways:

- Each temperature is its own deck with its own `.temp` line (the header's `.temp` is dropped), instead of `option temp` set twice in one run.
- The 75 C bias is found in Python. A deck at 75 C sweeps VB1 from 0.78 to 0.95 V in 1 mV steps (`dc`) and writes each Q1 device current. The B1 voltage is interpolated linearly on ln(IC) to the summed current of the 25 C `op`, instead of the bench's secant servo in the control section.
- The gain comes from an `ac` analysis at 45 GHz alone. The source is AC 1 behind 50 ohm into `ns`, a 50 ohm resistor is placed at `load`, and S21 = 2 V(load)/V(src). The bench uses the `sp` analysis with two ports.

The three decks run one after another, each in its own folder with its own TMPDIR:

| deck | temperature | B1 | analyses |
| --- | --- | --- | --- |
| `low` | 25 C | 0.904 V (networks.inc) | `op`, `ac` |
| `sweep` | 75 C | 0.904 V, then swept | `op`, `ac` (fixed VBE), `dc` |
| `high` | 75 C | interpolated | `op`, `ac` |

The `high` deck sets B1 by a second `.param vb1` after the include, because ngspice takes the last definition of a parameter. The `op` prints v(vb1), and the run fails unless it matches the interpolated voltage. It also fails unless the Q1 current at 75 C is within 0.1 % of its 25 C value, unless every analysis reports the temperature of its deck, and unless holding B1 moves the 75 C current by at least 5 %.

## Running it

```
PYTHONPATH=. python3 studies/drift_second/second.py --header HEADER --netlist CELLS --out DIR
```

HEADER is a corner header as signoff writes it, and CELLS is `build/spice/hbt_stack.spice` and `build/spice/stack_pa.spice` concatenated after `make emit`. The script prints the Q1 current at 25 C, the B1 voltage found at 75 C, S21 at both temperatures and the two drifts.

`table.py` writes the header of each corner, runs the bench command and `second.py` on it, and prints the tables below. `tests/test_small_signal_second.py` runs both at tt on freshly emitted cells and requires the drift, the fixed-VBE drift and the 25 C gain to agree within 0.02 dB. It is part of `make pytest` and takes about 4 s.

## Results

The tables come from commit 4f801a4, run in a checkout of that commit with the project's environment on two cores:

```
make emit
cat build/spice/hbt_stack.spice build/spice/stack_pa.spice > DIR/cells.spice
PYTHONPATH=. taskset -c 6,7 .venv/bin/python studies/drift_second/table.py \
    --netlist DIR/cells.spice --out DIR/table
```

The three corners took 6 s.

| corner | figure | bench (dB) | second (dB) | difference (dB) |
| --- | --- | --- | --- | --- |
| tt | gain_25c_db | 13.6240 | 13.6240 | +0.0000 |
| tt | gain_drift_db | 1.0721 | 1.0721 | +0.0000 |
| tt | gain_drift_fixed_vbe_db | 1.3990 | 1.3990 | +0.0000 |
| slow_hot | gain_25c_db | 11.5193 | 11.5193 | +0.0000 |
| slow_hot | gain_drift_db | 1.1338 | 1.1338 | +0.0000 |
| slow_hot | gain_drift_fixed_vbe_db | 1.2665 | 1.2665 | +0.0000 |
| fast_cold | gain_25c_db | 15.7042 | 15.7042 | +0.0000 |
| fast_cold | gain_drift_db | 1.0264 | 1.0264 | +0.0000 |
| fast_cold | gain_drift_fixed_vbe_db | 1.6534 | 1.6534 | +0.0000 |

| corner | Q1 current at 25 C (mA) | B1 at 75 C, bench (V) | B1 at 75 C, second (V) | difference (mV) |
| --- | --- | --- | --- | --- |
| tt | 38.454 | 0.873463 | 0.873464 | +0.001 |
| slow_hot | 26.631 | 0.875375 | 0.875377 | +0.002 |
| fast_cold | 55.012 | 0.872186 | 0.872188 | +0.002 |

In every corner the gain falls as the temperature rises. The two simulations agree to the four decimals that the bench prints, and the B1 voltages agree within 2 uV. The interpolated bias holds the Q1 current at 75 C within 2.4e-5 of its 25 C value (tt 1.3e-5, slow_hot 2.3e-5, fast_cold 1.8e-5).

## Limits

- Both simulations use the same kit models, the same ngspice-45 and the same `networks.inc`. The agreement confirms the bench's temperature handling, servo and S-parameter reading by a second route. It says nothing about the models or the networks themselves.
- The bench prints its figures to four decimals, so a difference below about 0.0001 dB cannot be resolved.
- The sweep must bracket the 75 C bias. At these corners the bias lies between 0.872 and 0.876 V, well inside 0.78 to 0.95 V. A sweep that does not reach the target current, or a current that does not rise with B1, stops the run with a MeasureError.
