# The kit's npn13G2 card on its own

One npn13G2 with Nx = 10 is driven straight from two voltage sources at 45 GHz, with no networks around it. The study asks whether the kit's card alone gives a mean collector current that moves with the largest time step of the transient, as the core did in the large-signal probe and the settling study, when the base-collector junction is driven forward. It is a study of the model and not part of CI.

## Bench

| element | connection | value |
| --- | --- | --- |
| VB | base to ground | 0.88 + 0.12 sin(w t) V |
| VC, swing a | collector to ground | 1.0 - 0.9 sin(w t) V |
| VC, swing b | collector to ground | 1.1 - 0.8 sin(w t) V |
| XQ | `XQ c b 0 0 npn13G2 Nx=10`, emitter and substrate at 0 V | kit default, self-heating on (selft = 1) |

VCE is least when VBE is largest. It falls to 0.1 V in swing a and to 0.3 V in swing b, where VBC at the terminals reaches 0.9 V and 0.7 V.

Each swing is run at two corners of the kit's `cornerHBT.lib`, `hbt_typ` at 27 C and `hbt_wcs` at 75 C, and at three largest time steps: T/200, T/800 and T/3200 (T = 22.222 ps), given to `tran` as both its step and its maximum step. That makes 12 runs.

## Measurement

The card's thermal network at Nx = 10 (rth = 1.43 kK/W, cth = 3.82 pF) has a time constant of 5.5 ns, about 245 periods. That is long against a 10-period window, so two successive windows can agree within 0.1 % while the mean is still drifting. Every run therefore starts at 1600 periods, about 6.5 time constants.

- A run counts as settled when the mean collector current over its last two 10-period windows agrees within 0.1 %. Otherwise it is run again with twice the periods, up to 12800, and reported as failed past that.
- IC and IB are the means, over the last 10 whole periods, of minus the currents of VC and VB. The waveforms are resampled to 3200 points a period on a uniform grid before averaging.
- The run table also compares the last window with the one that ends halfway through the run, and gives the mean of the card's thermal node (`xq.t`), which is the self-heating rise in K.

## Running

The runs need ngspice 45, the kit under `PDK_ROOT` and a Python with NumPy (`PYTHON`, by default the project's `.venv`). `./run.sh` writes a deck from `card.cir.in` for each run into its own folder under `run/`, with a copy of the kit's `.spiceinit` (ngspice reads it from the folder it runs in), `PDK=ihp-sg13g2` and a `TMPDIR` of its own, because the kit writes files of fixed names there. Each deck sets `num_threads=1`, and at most four runs go at once. `./run.sh one a_typ_800` runs one case, and `./run.sh table` prints the tables again from the run folders through `table.py`. The binary raw files take about 250 MB each at T/3200.
