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

## Results

The tables come from one `./run.sh` of the study files that c55e76a commits (run from an identical commit on a side branch), with `PYTHON` set to the project's `.venv`, and `./run.sh table` prints them again from its run folders. The change is taken against the T/200 run of the same swing and corner.

| VCE min (V) | corner | max step | IC (mA) | IC vs T/200 (%) | IB (uA) | IB vs T/200 (%) |
| --- | --- | --- | --- | --- | --- | --- |
| 0.1 | typ, 27 C | T/200 | 12.145 | +0.00 | 165.41 | +0.00 |
| 0.1 | typ, 27 C | T/800 | 11.836 | -2.54 | 332.93 | +101.27 |
| 0.1 | typ, 27 C | T/3200 | 10.467 | -13.82 | 1006.56 | +508.51 |
| 0.1 | wcs, 75 C | T/200 | 13.815 | +0.00 | 333.42 | +0.00 |
| 0.1 | wcs, 75 C | T/800 | 13.176 | -4.62 | 635.09 | +90.48 |
| 0.1 | wcs, 75 C | T/3200 | 11.302 | -18.19 | 1521.11 | +356.21 |
| 0.3 | typ, 27 C | T/200 | 13.910 | +0.00 | 28.74 | +0.00 |
| 0.3 | typ, 27 C | T/800 | 13.926 | +0.11 | 28.89 | +0.50 |
| 0.3 | typ, 27 C | T/3200 | 13.710 | -1.44 | 127.04 | +341.99 |
| 0.3 | wcs, 75 C | T/200 | 15.647 | +0.00 | 122.70 | +0.00 |
| 0.3 | wcs, 75 C | T/800 | 15.484 | -1.04 | 193.19 | +57.46 |
| 0.3 | wcs, 75 C | T/3200 | 14.853 | -5.07 | 468.80 | +282.08 |

- In swing a the mean collector current falls as the step is made finer, at both corners. It loses 2.5 % (typ) and 4.6 % (wcs) at T/800 and 13.8 % and 18.2 % at T/3200.
- In swing b it barely moves at T/800 (+0.1 % at typ, -1.0 % at wcs) and falls by 1.4 % at typ and 5.1 % at wcs at T/3200.
- The mean base current rises with finer steps in every case, from +57 % to +509 %, except swing b at typ and T/800 (+0.5 %).
- In every case the collector current moves more from T/800 to T/3200 than from T/200 to T/800, so the runs show no value that it approaches as the step shrinks.

The note *The VBIC step fault in ngspice 45* places the effect in ngspice's built-in VBIC code and not in the card. These runs do not test that.

Every run passed the settling check at its first 1600 periods, and none had to be run again.

| VCE min (V) | corner | max step | periods | IC, last two windows (%) | IC, half run to end (%) | rise (K) | run (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.1 | typ, 27 C | T/200 | 1600 | -0.0004 | -0.1537 | 12.31 | 9.4 |
| 0.1 | typ, 27 C | T/800 | 1600 | -0.0003 | -0.1448 | 12.10 | 30.1 |
| 0.1 | typ, 27 C | T/3200 | 1600 | -0.0004 | -0.1894 | 10.85 | 126.6 |
| 0.1 | wcs, 75 C | T/200 | 1600 | -0.0003 | -0.1360 | 17.36 | 10.2 |
| 0.1 | wcs, 75 C | T/800 | 1600 | -0.0004 | -0.2193 | 16.31 | 29.5 |
| 0.1 | wcs, 75 C | T/3200 | 1600 | -0.0005 | -0.2215 | 14.36 | 125.6 |
| 0.3 | typ, 27 C | T/200 | 1600 | -0.0005 | -0.1457 | 14.16 | 11.6 |
| 0.3 | typ, 27 C | T/800 | 1600 | -0.0003 | -0.1505 | 14.11 | 21.0 |
| 0.3 | typ, 27 C | T/3200 | 1600 | -0.0004 | -0.1552 | 13.93 | 103.7 |
| 0.3 | wcs, 75 C | T/200 | 1600 | -0.0004 | -0.1681 | 18.93 | 10.9 |
| 0.3 | wcs, 75 C | T/800 | 1600 | -0.0004 | -0.1737 | 18.44 | 27.1 |
| 0.3 | wcs, 75 C | T/3200 | 1600 | -0.0004 | -0.1816 | 17.82 | 73.6 |

The last two windows agree within 0.0005 %, which at the card's thermal time constant leaves about 0.01 % to come. The current still falls by 0.14 % to 0.22 % from the window that ends at period 800 to the last one, and this drift differs by at most 0.09 points between the three steps of one case. The self-heating rise is lower at the finer steps in every case. The 12 runs took 3 minutes of wall time, four at a time.

## Running

The runs need ngspice 45, the kit under `PDK_ROOT` and a Python with NumPy (`PYTHON`, by default the project's `.venv`). `./run.sh` writes a deck from `card.cir.in` for each run into its own folder under `run/`, with a copy of the kit's `.spiceinit` (ngspice reads it from the folder it runs in), `PDK=ihp-sg13g2` and a `TMPDIR` of its own, because the kit writes files of fixed names there. Each deck sets `num_threads=1`, and at most four runs go at once. `./run.sh one a_typ_800` runs one case, and `./run.sh table` prints the tables again from the run folders through `table.py`. The binary raw files take about 250 MB each at T/3200.
