# Large-signal probe of the sized core

We wrapped `hbt_stack` as emitted from the committed design file (4 x npn13G2 Nx = 10 per switch, the `size --rload auto` proposal) in the networks that `size` proposes and ran a transient power sweep at 45 GHz, typ, 27 C, VCC = 1.5 V. The probe asks how far a simulation of the core lands from the solver's prediction. It is a study with ideal parts around the core, not a signed-off bench. Every number below comes from one `./run.sh all` on the design file of commit 8453f74, and its `table` stage prints the tables. The T/200 sweep was run again with `./run.sh sweep` at commit 7f96ca1, whose emitted core has the same values, and `./run.sh table` at commit dafd04d gave the same figures to the printed digits, together with the rest point and the summed peak VCE quoted below.

## Bench

| element | connection | value |
| --- | --- | --- |
| VCC | ideal source, to the DC-feed inductor and to the block's VCC port | 1.5 V |
| DC-feed inductor | VCC to OUT | 104.6 pH |
| series inductor | OUT toward the load | 132.9 pH |
| shunt capacitor | load side of the series inductor to ground, ideal | 116.9 fF |
| DC block | in front of the load, ideal | 20 pF |
| source and load | | 50 ohm |
| input match | series inductor, source to IN | 15 pH |
| input shunt inductor | IN to ground | 97.73 pH |
| B1 | ideal source through an ideal 10 nH choke | 0.904 V |
| B2 | the block's own divider from its VCC port | |

Every network inductor is L in parallel with 15 w0 L (Q = 15 at 45 GHz) with 0.1 ohm in series for the DC path. The core uses the kit models at `hbt_typ`, `cap_typ` and `res_typ`, self-heating on. `size` gives no match from 50 ohm, so one series element was tried in seven values at Pav = +4 dBm. PAE moves only from 24.8 % to 25.7 % across them, and 15 pH was kept. The input's real part is 1 to 15 ohm over the sweep, so one element cannot match it, and the delivered Pin stays 2 to 10 dB under the available power. PAE is taken with the delivered Pin.

## Measurement

Each drive level is one ngspice run of 400 periods (T = 22.222 ps) with a maximum step of T/200 unless stated. `post.py` resamples the saved waveforms from period 297 on onto a uniform grid and takes the fundamental over whole periods.

| quantity | definition |
| --- | --- |
| Pin | fundamental power into the input network at the source plane |
| Pout | fundamental power in the 50 ohm load |
| Pdc | VCC, both branches, plus the B1 source |
| PAE | (Pout - Pin) / Pdc |
| CE | Pout / (VCC Idc) |
| Idc | mean current of the DC-feed inductor |
| VCE ratio | peak of OUT - MID over peak of MID |
| VCB fraction | peak VCB over 3.8 V, from the labelled bases `b1_0`, `b1_3`, `b2_0` and `b2_3` |
| settling | Pout over periods 300 to 320 against 380 to 400 |

All figures are taken over periods 380 to 400.

## Results at T/200

| Pav (dBm) | Pin (dBm) | Pout (dBm) | gain (dB) | Pdc (mW) | PAE (%) | CE (%) | Idc (mA) | VCE ratio | VCE1 + VCE2 peak (V) | VCB1 / BVCBO | VCB2 / BVCBO | settling (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| -5 | -14.45 | 7.54 | 21.99 | 63.8 | 8.8 | 9.0 | 42.0 | 2.23 | 2.16 | -0.04 | 0.18 | -0.002 |
| -2 | -10.18 | 9.56 | 19.74 | 56.8 | 15.7 | 16.1 | 37.4 | 2.03 | 2.35 | -0.00 | 0.21 | -0.001 |
| +1 | -5.45 | 10.67 | 16.12 | 50.7 | 22.5 | 23.4 | 33.3 | 1.80 | 2.49 | 0.05 | 0.24 | +0.001 |
| +3 | -2.31 | 11.15 | 13.47 | 50.3 | 24.8 | 26.4 | 33.0 | 1.69 | 2.56 | 0.09 | 0.25 | +0.001 |
| +5 | 0.59 | 11.78 | 11.18 | 51.7 | 26.9 | 29.6 | 33.9 | 1.58 | 2.64 | 0.15 | 0.26 | +0.003 |
| +7 | 3.42 | 12.14 | 8.72 | 52.7 | 26.9 | 31.7 | 34.5 | 1.56 | 2.69 | 0.21 | 0.26 | +0.000 |
| +9 | 6.10 | 12.40 | 6.30 | 53.3 | 24.9 | 33.3 | 34.8 | 1.58 | 2.71 | 0.28 | 0.27 | -0.001 |
| +12 | 9.94 | 12.84 | 2.90 | 53.8 | 17.4 | 36.8 | 34.9 | 1.59 | 2.75 | 0.45 | 0.27 | +0.002 |

Peak PAE is 26.9 % at Pav = +5 and +7 dBm, with 8.7 dB of gain at +7 dBm. `size` takes this gain for its drive. Pout is still rising at +12 dBm (12.84 dBm), so the sweep does not reach a hard saturation. The core draws 38.9 mA at rest (the operating point that each deck prints before its transient, which `table` prints from `sweep_7`), and its current dips under drive, so it behaves as a class-AB stage rather than a switch.

The load into the series branch is 16.0 + j15.3 ohm at every level, near the Class-E load of 13.4 (1 + j1.15) ohm, and the output network passes 83.7 % of what enters it. The DC-feed inductor loses 0.7 to 1.8 mW. MID sits at 0.451 V at rest and rises to 0.58 V under drive, while the Q1 bases rest at 0.879 V (`b1_0` in the rest point). Q1's collector-base junction is therefore forward biased at rest, and the mean of `b1_0` falls from 0.88 V to 0.45 V as the drive grows.

## Timestep dependence

The results move with the maximum step and do not settle down to T/6400. At Pav = +7 dBm:

| max step | Pin (dBm) | Pout (dBm) | PAE (%) | Idc (mA) | VCE ratio | mean of `b1_0` (V) | run (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| T/200 | 3.42 | 12.14 | 26.9 | 34.5 | 1.56 | 0.722 | 8 |
| T/400 | 3.73 | 12.14 | 27.8 | 32.9 | 1.52 | 0.680 | 14 |
| T/800 | 4.42 | 11.42 | 25.5 | 28.2 | 1.62 | 0.592 | 26 |
| T/1600 | 4.98 | 10.60 | 22.5 | 23.7 | 1.64 | 0.493 | 52 |
| T/3200 | 5.33 | 9.70 | 18.6 | 20.1 | 1.64 | 0.418 | 116 |
| T/6400 | 5.53 | 8.91 | 14.9 | 17.6 | 1.64 | 0.370 | 218 |

With finer steps the Q1 bases self-bias lower, the DC current falls and Pout falls with it. The same sweep at T/1600 peaks at 25.7 % PAE at +3 dBm with 11.3 dB of gain, and Pout stops near 11.0 dBm. A single npn13G2 Nx = 10 driven hard into saturation (`single_device.cir.in`, `./run.sh single`) shows the same drift on its own, with a mean collector current of 23.61, 21.52, 19.24 and 17.79 mA at T/200, T/800, T/3200 and T/6400. The trouble therefore sits in the npn13G2 model or its ngspice implementation with the collector-base junction forward biased, and not in the networks. The kit's NQS switch (`sw_nqs`), which fixed a similar step dependence in the kit's issue tracker (IHP-Open-PDK issue 309), is already 0 in this kit.

Scratch runs with Gear integration, tighter tolerances, self-heating off, and ideal capacitors and resistors in the core showed the same shift. Their decks were not kept, so they are named here only as leads.

## Settling

Pout over periods 300 to 320 and 380 to 400 differs by at most 0.003 dB at every level and both steps. A 1000-period run at +7 dBm and T/200 gives 12.142, 12.141, 12.094 and 12.094 dBm over the windows that end at 400, 600, 800 and 1000 periods, so a step of 0.05 dB comes late, between 600 and 800 periods.

## Against the prediction

The `size` column comes from `make size` at commit f697e11, which takes its gain from this study. CE is Pout at 50 ohm over VCC Idc, and the matching prediction is Pout over the supply power of the Class-E waveform, not the collector efficiency limit of eq. (3) (58.2 %).

| quantity | `size` | T/200, peak PAE (+7 dBm) | T/1600, peak PAE (+3 dBm) |
| --- | --- | --- | --- |
| Pout (dBm) | 14.51 | 12.14 (12.84 at +12 dBm) | 10.34 (10.98 at +12 dBm) |
| PAE (%) | 33.3 at 8.7 dB of gain | 26.9 (8.7 dB gain) | 25.7 (11.3 dB gain) |
| Pout over VCC Idc (%) | 38.8 | 31.7 | 28.5 |
| Idc (mA) | 48.6 | 34.5 | 25.3 |
| DC-feed loss (mW) | 8.8 | 1.6 | 1.0 |
| output network efficiency (%) | 84.2 | 83.7 | 83.7 |
| MID at rest (V) | 0.447 | 0.451 | 0.451 |
| VCE ratio | 1.00 off-state split, 1.26 with MID at rest | 1.56 | 1.61 |
| peak VCB over BVCBO, Q1 and Q2 | 0.81 and 0.81 | 0.21 and 0.26 | 0.16 and 0.23 |

The networks behave as `size` predicts. The core does not switch. The peak VCEs of Q1 and Q2 add up to 2.69 V at +7 dBm (the summed peak in the T/200 table) against the 5.3 V peak of a Class-E stage, MID stays low because the Q2 base divider cannot lift it at 1 mA per emitter of rest current, and Q2 carries 1.5 to 2.2 times the peak VCE of Q1. The voltage stress is low, so there is room to push the swing up.

## Running

The runs need ngspice 45, the kit under `PDK_ROOT`, Python 3 with NumPy, and the emitted netlist (`make block` in the project root first). `run_point.sh` writes one deck from `stack_probe.cir.in` per point into its own folder under `run/` with a copy of the kit's `.spiceinit` and its own `TMPDIR`, and `post.py` reduces its waveforms. Only one ngspice runs at a time. The whole flow takes about 20 minutes on one core.

| command | runs |
| --- | --- |
| `./run.sh tune` | seven input elements at +4 dBm |
| `./run.sh sweep` | eight levels at T/200 |
| `./run.sh fine` | eight levels at T/1600 |
| `./run.sh steps` | six steps at +7 dBm |
| `./run.sh long` | 1000 periods at +7 dBm |
| `./run.sh single` | the single device at four steps |
| `./run.sh table` | prints every table |
