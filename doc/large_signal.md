# Large-signal bench

The `large_signal` bench drives `stack_pa` at 45 GHz from a 50 ohm source into a 50 ohm load and sweeps the available input power. It gives the six large-signal rows of the specification (pout_sat, pae_peak, gain_at_peak_pae, vcb_q1, vcb_q2, vce_ratio) at every corner, and our own figures `sat_slope`, `peak_at_end`, `vbc_fwd_max_v`, `vbc_fwd_internal_max_v`, `zvs_pct`, `drain_eff_pct`, `transducer_gain_db`, `input_return_loss_db`, `choke_drop_pct`, `ic_avg_per_emitter_ma` and `ic_peak_per_emitter_ma`. At the drives of peak PAE and of the largest Pout it then seeds the settled stage with f0/2 and prints `sub_harmonic_dbc`, `sub_harmonic_growth_db`, `sub_harmonic_seed_dbc` and `sub_harmonic_floor_dbc`. signoff runs it as a command, `python3 -m shale_stack.measure large_signal`, once for each corner. The sweep's deck is `benches/large_signal.cir` and the seeded runs' deck is `benches/sub_harmonic.cir`. Both include the circuit of `benches/test_set.inc`.

## Circuit

| element | connection | value |
| --- | --- | --- |
| source | ideal sine, 50 ohm, DC free | available power `pav_dbm` |
| seed | ideal burst of f0/2 in series with the source, zero outside the seeded runs | 20 dB under the available power |
| input match | series inductor, source to RFIN | 15 pH |
| input shunt | inductor, RFIN to ground | 132.0 pH, so that with the trap branch it is 97.73 pH at f0 |
| trap inductor | TRAP to ground | 501.8 pH, resonant with the 99.7 fF trap capacitor at 22.5 GHz |
| B1 | ideal 0.904 V through an ideal 10 nH choke | forcing, until `bias_ref` exists |
| VCC | ideal 1.5 V (the corner's `vdd`) | to the block's VCC port and the DC-feed inductor |
| VDD_LV | ideal 1.2 V (the corner's `vdd_lv`) | draws nothing yet |
| DC-feed inductor | VCC to RFOUT | 104.6 pH |
| output series inductor | RFOUT toward the load | 132.9 pH |
| output shunt capacitor | load side of the series inductor to ground | cap_cmim 8.78 um by 8.78 um (117 fF) |
| DC block | in front of the load, ideal, counted as part of the load | 20 pF |
| load | | 50 ohm |

Every inductor is `ind_q15` from `models/inductor_q15.lib`: L in parallel with a resistance, and a DC resistance of 1.5 mohm per pH in series (a TopMetal2 strip 10 um wide at 11 mohm per square, SG13G2 Process Specification section 2.13). The parallel resistance is set so that the whole model has Q = 15 at 45 GHz, which puts it about 9 % above Q w0 L. The network values are the ones that `size` proposes for the committed design, with the 15 pH input match of the size study. Only the source, the load with its DC block, the supplies and the B1 forcing are ideal.

## Runs

Each drive level is one ngspice run with a largest time step of T/200, one thread and a folder of its own. A run stops at checkpoints after 200, 400, 800 and 1600 periods, writes its waveforms there, and has ngspice average each supply current over the last 20 periods. The driver judges each checkpoint as it comes and ends the run at the first one that has settled. A run that has not settled by 1600 periods ends the command with status 1. The runs of all corners of one signoff run share the cores through one lock file a core, since signoff starts the corners side by side.

The sweep has two passes at each corner. The coarse pass runs -5, -1, 3, 7 and 11 dBm, and goes on in 4 dB steps up to 23 dBm while its highest drive is less than 3 dB above the peak PAE. The fine pass runs 0.5 dB steps around the top of the parabola through the coarse peak and its neighbours, and then follows the peak until it has a run 0.5 dB to either side of it.

## Figures

Every figure of a run is taken over its last 20 periods, resampled to 200 points a period, with the fundamental from the FFT.

| figure | definition |
| --- | --- |
| Pin | fundamental power into the input network at the source plane, 0.5 Re(V I*) at the 50 ohm resistor's inner end |
| Pout | fundamental power into the 50 ohm load, 0.5 Re(V I*) |
| Pdc | DC power of VCC, VDD_LV and the B1 forcing source, from the FFT's DC bin of each source's V I |
| PAE | (Pout - Pin) / Pdc |
| pout_sat_dbm | largest Pout of the sweep |
| pae_peak_pct | largest PAE of the sweep; of equal values, the lowest drive's |
| gain_at_peak_pae_db | Pout over Pin at the drive of peak PAE |
| vcb_q1_frac, vcb_q2_frac | largest collector-base voltage of any device of the array over the sweep, from its labelled base (`b1_N`, `b2_N`) and its collector (MID, RFOUT), over BVCBO |
| vce_ratio | peak of RFOUT - MID over peak of MID, at the drive of peak PAE |
| vbc_fwd_max_v | largest base-collector voltage of any device over the sweep at its terminals (the labelled base and the collector node), printed with no goal |
| vbc_fwd_internal_max_v | the same for the model's own base-collector voltage (`@q...qnpn13g2[vbc]`), inside the device's base and collector resistances, printed with no goal |
| sat_slope | Pout over Pin between the two highest drives, in dB/dB, a secant against the power delivered into the input network and not against the available power |
| peak_at_end | 1 where the peak PAE is at the lowest or the highest drive |
| zvs_pct | V(RFOUT) at the instant Q2 turns on, over the peak of V(RFOUT), at the drive of peak PAE. Both are folded into one mean period first. Q2 turns on where the summed collector current of the Q2 devices rises through 10 % of its swing, on the last rising edge before its peak |
| drain_eff_pct | Pout over the DC power of VCC alone, at the drive of peak PAE |
| transducer_gain_db | Pout over the available power, at the drive of peak PAE |
| input_return_loss_db | -20 log of the reflection of the input impedance at f0 (V(ns) over I(VIN)) against 50 ohm, at the drive of peak PAE |
| choke_drop_pct | mean of V(VCC) - V(RFOUT), the DC drop across the DC-feed inductor, over VCC, the most over the sweep |
| ic_avg_per_emitter_ma | mean collector current of each Q1 device over its emitters (Nx), the most loaded device over the sweep |
| ic_peak_per_emitter_ma | the same for the peak, printed only |

The device currents are the kit model's own collector current of each VBIC device (`@q.xdut.xcore.xq1_N.qnpn13g2[ic]`), which ngspice saves by name. The waveforms of the run of peak PAE are drawn into `waves_CORNER.png` in the corner's run folder. The upper panel shows V(RFOUT), V(MID), the first Q2 base and the first Q1 base over the last two periods, and the lower one the summed collector currents of the Q1 and Q2 arrays.

BVCBO is read on every run from the kit's process specification (section 3.1, NPN13G2_BVCBO, minimum column, 3.8 V) with `pdftotext`. A missing, garbled or unreadable value ends the command with status 1.

A run is void, and the command ends with status 1, only where its figures would be untrue:

- Settling. Exponentials a + b exp(-t/tau) are fitted to 10-period group means of Pout (in dBm) and of the DC level of MID over the second half of the run, for tau from 2 to 2000 periods. The run has not settled where the best fit leaves more than 0.05 dB of Pout or 5 mV at MID to come. A drift that no tau in that range explains reads as a large change to come.
- DC power. Each source's DC power from the FFT must lie within 1 % of the total of its value from ngspice's own average (`meas tran avg` on ngspice's time points over the same 20 periods), and so must the totals. The waveforms and the averages must hold the same sources, and the averages' window must be the FFT's.
- A missing or garbled waveform file or log line, or an ngspice error.

`peak_at_end` and `sat_slope` never void a run, so that a planted fault which moves the peak is still judged on its rows. Each is a stretch row with a goal in `signoff/stack_pa.toml`, and so are `sub_harmonic_dbc` (at most -40 dBc), `sub_harmonic_growth_db` (at most 0 dB), `choke_drop_pct` (at most 2 %) and `ic_avg_per_emitter_ma` (at most ICMAX, 3.5 mA). No bound is written for `zvs_pct`, `drain_eff_pct`, the transducer gain, the return loss, the seed's level or the floor, so their stretch rows print them and gate nothing. A figure is printed to four decimals, or to as many more as keep it on its side of every bound of its rows, because signoff judges the printed number.

The model's own junction voltage reads higher than the one at the terminals, because the base current drops across the base resistance. In a run of the sweep's deck at tt and +11 dBm with each device's `[vbc]` saved (on the tree of commit 7842552, 400 periods at T/200), the Q1 devices peaked at 0.876 V at their terminals and 0.893 V inside, and the Q2 devices at 0.695 V and 0.814 V. `vbc_fwd_max_v` keeps the terminal reading that the earlier notes quote, and `vbc_fwd_internal_max_v` gives the model's own.

## Seeded sub-harmonic

The half-harmonic trap is there to keep a mode at f0/2 from growing. Nothing in the sweep excites f0/2, so the f0/2 bin of a sweep run holds only the numerical floor. The bench therefore seeds the settled stage at the drive of peak PAE and at the drive of the largest Pout, and watches the seed die away or grow.

Each seeded run is one ngspice run of `benches/sub_harmonic.cir` at the sweep's step, with no checkpoint. It starts with MID, every labelled base and every thermal node held during the operating point at their means over the settled sweep run of the same drive (an `.ic` line without `uic`), so it reaches that run's state within its lead of 100 periods. Then the source carries a burst of f0/2 in series with the drive for 16 periods (eight periods of f0/2) at 20 dB under the available power of the drive, shaped by one period of a raised cosine. Outside the burst the source is the plain 50 ohm one, so the available power and the match are those of the sweep. The run goes on for 70 periods after the burst.

| window | periods after the start of the seed | use |
| --- | --- | --- |
| before | -10 to 0 | the floor |
| first | 16 to 26 | f0/2 just after the seed |
| second | 76 to 86 | f0/2 60 periods later |

Each window is read with a Hann window over ten periods, so the bins lie 0.1 f0 apart and f0/2 falls on one. The power of a bin in the load is |V||I|/2, over that of the fundamental in the same window.

| figure | definition | goal |
| --- | --- | --- |
| sub_harmonic_dbc | f0/2 in the second window, the most of the two drives | at most -40 dBc |
| sub_harmonic_growth_db | f0/2 in the second window over f0/2 in the first, the most of the two drives | at most 0 dB |
| sub_harmonic_seed_dbc | f0/2 in the first window, the least of the two drives | printed |
| sub_harmonic_floor_dbc | the largest bin of the window before the seed that lies at least two bins from every multiple of f0/2, up to 5 f0, the most of the two drives | printed |

A growing mode fails the growth goal whatever the length of the run, and a mode that settles at a level fails the level goal. A seeded run is void, and the command ends with status 1, where f0/2 in the first window does not stand at least 20 dB over the floor (the seed did not arrive), or where Pout over the 20 periods before the seed differs from the sweep run's by more than 0.1 dB (the run does not continue the settled point). A run that has not settled before the seed, by the sweep's rule, is run again with a lead of 200, 400 and then 800 periods.

The floor is read before the seed and not in the first window. With a burst of six periods and sharp ends, the first window at tt and +6 dBm held the seed's response over the bins from 0.3 to 0.7 f0 within 4 dB of f0/2. The raised cosine over 16 periods took those bins down by about 15 dB, but the response still decays by about 13 dB inside the first window, which spreads it over the bins around f0/2 (-42 to -50 dBc against -44 dBc at f0/2). A floor read there would void every run, whether the seed arrived or not. Before the seed the same bins lie near -116 dBc.

Each run also writes the f0/2 level of ten-period windows two periods apart into `seed_CORNER.png`, with the floor, the goal and the two windows marked. The table of the two runs is in `seeds.csv`. At every corner the seed decays. Its response in the load is mostly a disturbance of the fundamental that settles again, and the f0/2 part of it falls by 30 to 106 dB over the 60 periods between the windows (the table below).

`studies/seed_reading` reads a kept seeded run a second way, on ngspice's own time points, with a Hann-weighted trapezoid integral of V(load) at f0 and at f0/2 and no resampling or FFT. On a kept run at tt and +6 dBm (lead 100 periods, `large_signal --drives 6,11 --keep` on commit 43925b5) it gave -44.17 and -100.99 dBc in the two windows, where the bench gave -44.21 and -100.98 dBc. What the seed leaves of V(load), once the settled waveform of the period before the seed is taken off, peaks at 58 mV in the first window and crosses zero upward about 0.93 periods apart, so most of it lies near f0 and not at f0/2. The `.ci/run` of the same commit printed an input return loss of 2.1708 dB at tt from the input impedance, and 1 - Pin/Pav from the +1.947 dBm that it delivered of +6 dBm available gives 2.170 dB.

## Results on the committed design

| figure | tt | slow_hot | fast_cold | limit |
| --- | --- | --- | --- | --- |
| pout_sat_dbm | 12.57 | 10.76 | 14.37 | at least 13 |
| pae_peak_pct | 27.54 | 21.53 | 34.09 | at least 20 |
| gain_at_peak_pae_db | 10.08 | 8.77 | 10.72 | at least 7 |
| vcb_q1_frac | 0.382 | 0.373 | 0.408 | at most 0.9 |
| vcb_q2_frac | 0.270 | 0.245 | 0.321 | at most 0.9 |
| vce_ratio | 1.552 | 1.675 | 1.217 | 0.8 to 1.25 |
| vbc_fwd_max_v | 0.876 | 0.838 | 0.876 | |
| vbc_fwd_internal_max_v | 0.893 | 0.861 | 0.892 | |
| sat_slope | 0.080 | 0.086 | 0.063 | goal at most 0.2 |
| peak_at_end | 0 | 0 | 0 | goal 0 |
| zvs_pct | 57.0 | 63.8 | 49.8 | printed |
| drain_eff_pct | 30.73 | 25.06 | 37.42 | printed |
| transducer_gain_db | 6.03 | 4.83 | 6.59 | printed |
| input_return_loss_db | 2.17 | 2.25 | 2.12 | printed |
| sub_harmonic_dbc | -101.0 | -106.9 | -81.4 | goal at most -40 |
| sub_harmonic_growth_db | -56.8 | -57.7 | -29.9 | goal at most 0 |
| sub_harmonic_seed_dbc | -44.2 | -51.0 | -51.5 | printed |
| sub_harmonic_floor_dbc | -116.1 | -91.0 | -90.9 | printed |
| choke_drop_pct | 0.438 | 0.389 | 0.578 | goal at most 2 |
| ic_avg_per_emitter_ma | 1.049 | 0.932 | 1.384 | goal at most 3.5 |
| ic_peak_per_emitter_ma | 2.46 | 1.88 | 2.97 | |
| drive of peak PAE (dBm) | +6.0 | +5.0 | +7.5 | |
| drive levels run | 8 | 8 | 8 | |

The table comes from `signoff run signoff/stack_pa.toml` in `.ci/run` on a new clone of commit 6bb2126 with its cores held to two (`taskset -c 0,1`), except the rows of the internal VBC, the transducer gain, the return loss and the seeded sub-harmonic, which come from `.ci/run` on a new clone of commit 43925b5 with eight cores. That run printed the other figures of the table again. The large-signal rows and `sat_slope` are the figures of the earlier CI runs of f0c4e6b to 1bbd481. The spec check took 468 s, of which `large_signal` alone took 164 s on two cores before `step_check` was added (on f0c4e6b). Pout misses at slow_hot and tt, and the VCE ratio fails at every corner, fast_cold included, so both rows are pending as ROW/schematic items too. The 1.217 that the sweep gives at fast_cold does not show that the ratio meets the range there. Every figure here is at T/200. The core rests with the base-collector junction of Q1 forward and reaches 0.84 to 0.88 V forward under drive, where ngspice's built-in VBIC code gives figures that move with the step without converging (the note *The VBIC step fault in ngspice 45*). In the two-core CI run of 6bb2126 `step_check` finds Pout 1.2 to 1.9 dB lower, gain 2.3 to 4.0 dB lower and PAE 2.5 to 14.8 points lower at T/1600 (the note *Step check*), so none of these figures is trustworthy on this core. Neither the T/200 nor the T/1600 figures bound the block.

The input is far from matched at the drive of peak PAE. The return loss is only 2.1 to 2.2 dB, so the stage takes 3.9 to 4.1 dB less than the available power, and the transducer gain lies that much under `gain_at_peak_pae_db`. The most loaded emitter is at the lowest drive, -5 dBm, where the stage still draws its quiescent current.

| corner | drive (dBm) | lead (periods) | Pout before the seed (dBm) | floor before (dBc) | f0/2, first window (dBc) | f0/2, second window (dBc) | floor of the second window (dBc) | growth (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | +6.0 | 100 | 11.984 | -116.1 | -44.2 | -101.0 | -100.2 | -56.82 |
| tt | +11.0 | 100 | 12.536 | -117.0 | -44.2 | -150.2 | -124.4 | -106.01 |
| slow_hot | +5.0 | 100 | 9.828 | -117.5 | -51.0 | -146.2 | -120.6 | -95.23 |
| slow_hot | +11.0 | 200 | 10.742 | -91.0 | -49.2 | -106.9 | -88.1 | -57.69 |
| fast_cold | +7.5 | 200 | 14.096 | -114.4 | -46.2 | -147.7 | -122.9 | -101.48 |
| fast_cold | +11.0 | 100 | 14.387 | -90.9 | -51.5 | -81.4 | -79.8 | -29.91 |

The seed decays at every drive and corner, and both goals hold, with 41 dB and 30 dB to spare at the least. The worst level, -81.4 dBc at fast_cold and +11 dBm, sits at the floor of its own window (-79.8 dBc), which the seed has raised from -90.9 dBc before it. There the growth is a bound and not a measured decay. At slow_hot +11 dBm and fast_cold +7.5 dBm the run had not settled before a seed at 100 periods and was run again with a lead of 200. The seeded runs took 9 s of wall time and 17 s of ngspice at tt, 20 s and 29 s at slow_hot and 21 s and 31 s at fast_cold, three runs each at the last two, in the eight-core run of 43925b5. They follow the sweep, so they add their wall time to it. The ZVS figure shows that the stage is far from Class-E: Q2 turns on with RFOUT at half to two thirds of its peak.

The waveforms at each corner's drive of peak PAE are in `waves_CORNER.png` in the corner's run folder (`build/signoff/stack_pa/spec/large_signal/CORNER/`). Copies of them are committed as `doc/waves_tt.png`, `doc/waves_slow_hot.png` and `doc/waves_fast_cold.png`. `large_signal` drew them (`shale_stack/measure/picture.py`) in `.ci/run` on a new clone of commit 3a47239 with eight cores, which printed the same figures as the table.

A 1000-period run at each corner's drive of peak PAE (`studies/settling`) agrees with the bench within 0.01 dB of Pout at slow_hot and fast_cold, but gives 0.07 dB less Pout, 0.25 points less PAE and 0.11 dB less gain at tt. The plan asks for agreement within 0.05 dB, so tt misses it. The tt run steps down by 0.01 to 0.03 dB at a few places long after it has settled, at an unchanged time step, which the settling fit cannot foresee.

The per-drive tables are in each corner's `sweep.csv` in signoff's run folder (`build/signoff/stack_pa/spec/large_signal/CORNER/`), beside `time.txt` with the number of runs and their times.

## Checks

- `tests/test_measure.py` compares Pout of one run of the real bench (+5 dBm, typ) with V1^2/(2 x 50), where V1 is the fundamental of V(load) by the trapezoid rule on ngspice's own time points over the window, and holds them to 0.5 %. The same run is read by hand for the own figures, from ngspice's time points and not the resampled window:

  | figure | bench | by hand | how | tolerance |
  | --- | --- | --- | --- | --- |
  | Pout | 15.4917 mW | 15.5008 mW | V1^2/(2 x 50) | 0.5 % |
  | most loaded Q1 emitter, mean | 0.8617 mA | 0.8617 mA | trapezoid mean of each device's current over 10 emitters | 0.5 % |
  | zvs | 59.62 % | 59.61 % | the last period alone, unfolded: the crossing interpolated on ngspice's points | 1 point |
  | choke drop | 5.376 mV | 5.376 mV, 5.373 mV | trapezoid mean of V(VCC) - V(RFOUT), and the choke's DC resistance (104.6 pH x 1.5 mohm/pH) times the mean Q2 current | 0.5 %, 2 % |
  | drain efficiency | 29.790 % | 29.790 % | Pout over VCC times the trapezoid mean of its current | 0.5 % |

  The figures are from the pytest run of `.ci/run` on a new clone of commit 6bb2126 with two cores. The choke drop is a difference of two means near 1.5 V, so the hand reading cuts the window at its exact ends. A window that runs on to the run's last point, two steps past its end, reads the drop 8 % low.
- The same file holds PAE, gain and peak voltages on synthetic waveforms with answers by hand, the peak-PAE pick and the largest VCB and forward VBC in both orders, the settling fit, the DC-power check, the drive plan, missing and garbled inputs, and the checkpoints. For the own figures it holds a sub-harmonic read from a known f0/2 tone at -40, -30 and -20 dBc, ZVS at four known turn-on phases, the choke drop and drain efficiency by hand, the most loaded emitter and the worst of each figure over a sweep in both orders, and a Q2 current that never swings or a device current that is missing (both fail).
- `tests/test_sub_harmonic.py` holds the seeded figures on synthetic waveforms: steady tones at -20, -40 and -60 dBc read to 0.001 dB, a seed that decays by 8.69 dB every 15 periods (growth -34.74 dB by hand), one that grows by 0.1 dB a period (+6.00 dB, which fails the growth goal), no seed and a seed that died out before the windows (both void), a seed 19.9 and 20.1 dB over the floor, Pout before the seed 0.09 and 0.11 dB either side of the sweep's, a run still settling before the seed, a missing load voltage or second window, and the worst of each figure over two runs in both orders.
- `tests/test_measure.py` holds the return loss by hand at three input impedances and against 1 - Pin/Pav of a 50 ohm source at three more, the transducer gain and return loss taken at the peak PAE, and the largest internal VBC in both orders.
- `tests/test_inductor.py` compares the inductor model in an ngspice ac run with its hand formula.

## Against the prediction

`size` predicts the committed design at tt only (`make size` at commit f697e11, the note *Sizing the stack*). At tt the bench gives 1.9 dB less Pout and 5.8 points less PAE than predicted, and 1.4 dB more gain than the 8.7 dB that `size` takes from the size study. The bench figures are the T/200 ones of the two-core CI run of 6bb2126 above, and they cannot be trusted. The landed core runs in deep saturation, where ngspice's built-in VBIC code gives figures that move with the step without converging (the note *The VBIC step fault in ngspice 45*), and in the same run `step_check` moved the gain at tt by up to 3.145 dB and PAE by up to 13.02 points at T/1600.

| row | `size` at tt | bench at tt |
| --- | --- | --- |
| pout_sat | 14.51 dBm | 12.57 dBm |
| pae_peak | 33.3 % | 27.54 % |
| gain_at_peak_pae | 8.7 dB, taken from the size study | 10.08 dB |
| vcb_q1 | 0.808 of BVCBO | 0.382 |
| vcb_q2 | 0.807 of BVCBO | 0.270 |
| vce_ratio | 1.000 in the off-state split, 1.256 with MID at its rest level | 1.552 |

The predicted peak VCB assumes a Class-E swing of 3.56 VCC at RFOUT, which the stage does not reach, because it runs as an overdriven class-AB stage. The size study's probe (`./run.sh all` on the design file of commit 8453f74) gave 12.14 dBm at +7 dBm and T/200, the same as this bench at +7 dBm at tt.

## Checkpoints and the step control

At each checkpoint the bench stops ngspice (`stop when time > ...`, two steps past the window), writes, clears the stop with `delete all` and resumes. ngspice restarts its step control at the resume. The step drops to a tenth of the largest and doubles back over four steps, so a T/200 run takes 203 time points in the period after the stop instead of 200. `studies/checkpoints` shows what that does to the figures. Its decks are built from this deck's circuit and a `point.spice` made as the bench makes it, with a control section of their own, and Pout is read with the bench's own functions.

At tt, +6 dBm and T/200 we compared the bench's own run with one plain `tran` to 400 periods and with a deck that only stops at 200.01 periods, clears the stop and resumes, without the averages and the write.

| periods | plain `tran` (dBm) | stopped and resumed (dBm) | bench (dBm) |
| --- | --- | --- | --- |
| 180 to 200 | 11.9874 | 11.9874 | 11.9874 |
| 200 to 220 | 11.9863 | 12.0074 | 12.0074 |
| 220 to 240 | 11.9853 | 12.0215 | 12.0215 |
| 260 to 280 | 11.9840 | 12.0262 | 12.0262 |
| 300 to 320 | 11.9833 | 12.0273 | 12.0273 |
| 340 to 360 | 11.9828 | 12.0275 | 12.0275 |
| 380 to 400 | 11.9825 | 12.0275 | 12.0275 |

- The three are one run up to the stop. The bench's first checkpoint read 11.987 dBm, which the settling rule refused because 8.7 mV at MID was still to come. The bench took its figure at 400 periods: 12.0275 dBm, 10.081 dB of gain and 27.54 % PAE, the tt figures of the table above.
- After the resume the stopped runs rise by 0.045 dB within about 150 periods and stay there. Over the same time the plain run drifts down by 0.005 dB.
- The bare stop-and-resume deck gives the bench's Pout, gain and PAE to the fourth decimal in every window, so the averages and the write at a checkpoint play no part.
- Over periods 380 to 400 the plain run reads 11.9825 dBm, 10.005 dB of gain and 27.36 % PAE. That is 0.045 dB of Pout, 0.075 dB of gain and 0.18 points of PAE under the bench.

Both runs pass the settling rule at 400 periods (at most 0.0003 dB of Pout and 0.27 mV at MID to come), 0.045 dB apart. The restart moves the figure by nearly all of the 0.05 dB that the rule allows to come, and the rule cannot see it, because each run is steady on its own. A figure that the bench takes after a checkpoint is therefore known to about 0.05 dB of Pout from the checkpoint alone. In the sweeps of the run below, that holds for -5.0 and +6.0 dBm at tt and +6.5 dBm at fast_cold, which were taken at 400 periods. Every other drive was taken at its first checkpoint, before any stop. The 1000-period run of the settling study, which has no stop before 1000 periods, read 0.07 dB under the bench at tt. The plain run here is already 0.045 dB under it at 400 periods, so the restart likely accounts for most of that difference.

`step_check` uses the same deck and control at T/1600, with stops at 100.00125, 200.00125 and 400.00125 periods. From its thermal start at tt, a plain `tran` to 400 periods and a run stopped and resumed at 100 and 200 periods agree within 0.0016 dB in every 20-period window at both drives. Over periods 380 to 400 they read 10.5335 and 10.5327 dBm at +6.0 dBm, and 10.8914 and 10.8919 dBm at +11.0 dBm, where the stopped run gives this bench's 10.892 dBm of the note *Step check*. The step drops to a tenth of the largest at the first resume there too, but the figures move by about a thirtieth of the rule's 0.05 dB. The settling fit is less steady than the figures at this level. At +6.0 dBm and 200 periods it leaves 0.098 dB of Pout to come in the plain run and 0.0008 dB in the stopped one, although the two runs differ by under 0.002 dB there.

The runs come from `./run.sh` of `studies/checkpoints` on commit 140f182, with `SWEEP` set to the tt run folder of `signoff sim signoff/stack_pa.toml large_signal step_check --corner tt,fast_cold --schematic -j 3` on the same commit, and with the cores held to three (`taskset -c 3-5`). They took 194 s. The sweeps named above are the ones of that signoff run, which printed the tt and fast_cold figures of the table above.
