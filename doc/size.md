# Sizing the stack

`shale-stack size` turns the committed switch figures (`design/switch_npn13g2.json`) and the drift study (`design/drift_npn13g2.csv`) into a stack design at one load resistance R at the stack, and predicts its Pout and PAE at the 50 ohm load. `design/stack_pa.toml` is its proposal for `--rload auto`, so `hbt_stack` is drawn from it. The figures below come from `make size` and `make sweep` at commit f697e11. The device counts, caps, resistors and bias are the same as those of commit 8453f74, from which the design file was drawn.

`size` marks every predicted row that misses with FAIL, ends with a line that names them, and exits with status 1, also when `--out` writes the proposal. The committed design misses one row, so `make size` ends with an error from make.

## The committed design

`size --f0 45e9 --vcc 1.5 --stack 2 --rload auto` picks R = 13.4 ohm. Among the loads from 1 to 50 ohm in steps of 0.1 ohm that give at least 14 dBm (1 dB over the pout_sat limit), this one has the highest predicted PAE, because 40 emitters carry its peak current with the least to spare.

| item | value | drawn as |
| --- | --- | --- |
| Q1, Q2 | 4 x Nx = 10 each | 40 emitters per switch |
| C12 | 202.3 fF | cap_cmim 11.56 um x 11.56 um |
| CMID | 75.5 fF (0.90 C11) | cap_cmim 7.04 um x 7.04 um |
| CB, each Q2 | 72.3 fF | cap_cmim 10.77 um x 4.40 um |
| input cap, each Q1 | 192 fF | cap_cmim 28.69 um x 4.40 um |
| ballast, each device | 1.682 kohm | rppd 0.5 um x 3.0 um |
| Q2 base divider | 338.8 ohm and 3.583 kohm | rppd 1.0 um x 1.04 um and 0.5 um x 6.7 um |
| VB1, VB2 | 0.904 V, 1.347 V | |
| quiescent IC | 1 mA per emitter, 40 mA | 60 mW at rest |
| DC-feed inductor at RFOUT | 104.6 pH | tunes out 119.6 fF of excess |
| output L section | 132.9 pH series, 116.9 fF shunt at the load | |
| input shunt inductor | 97.7 pH | resonates 128 fF at RFIN |

| prediction (typ) | value | limit | margin |
| --- | --- | --- | --- |
| Pout at 50 ohm | 14.51 dBm (14.24 dBm with a collector efficiency of 1 - 1.365 rON/R) | 13 dBm | +1.51 dB |
| PAE, at the measured gain of 8.7 dB | 33.3 % (31.3 %) | 20 % | +13.3 points |
| peak VCB, Q1 and Q2 | 0.808 and 0.807 of BVCBO | 0.9 | +0.09 |
| off-state VCE ratio | 0.998 to 1.002 at the locked corners, 0.909 and 1.097 crossed | 0.8 to 1.25 | +0.11 |
| VCE ratio with MID at its rest level (0.447 V) | 1.256 | 0.8 to 1.25 | -0.006, missed |
| unit-cell gain drift | 0.886 dB at 1 mA per emitter | 1.0 dB | +0.11 dB |
| current per emitter | 1.214 mA average, 3.474 mA peak | ICMAX 3.5 mA | |

No load from 1 to 50 ohm meets every predicted row with the committed figures, because the VCE ratio with MID at its rest level stays just above 1.25 wherever Pout has its margin.

The Class-E frequency limit is where the Q1 emitters that carry the peak current at ICMAX present exactly C1 at RFOUT. Both scale as 1/R, so the limit holds at any load. In the off state RFOUT sees CCS2, three quarters of CBC2 and half of C12 for each Q1 emitter, 4.20 fF at typ, twice the 2.10 fF of one switch's COFF. The stack therefore reaches its limit far below the single switch.

| corner | RFOUT per Q1 emitter | limit of the stack | COFF per emitter | limit of one switch |
| --- | --- | --- | --- | --- |
| tt | 4.201 fF | 13.07 GHz | 2.097 fF | 19.70 GHz |
| slow_hot | 4.595 fF | 12.00 GHz | 2.272 fF | 18.18 GHz |
| fast_cold | 3.816 fF | 14.31 GHz | 1.930 fF | 21.40 GHz |
| cap_wcs_hbt_bcs | 4.235 fF | 12.65 GHz | 1.930 fF | 21.40 GHz |
| cap_bcs_hbt_wcs | 4.140 fF | 13.61 GHz | 2.272 fF | 18.18 GHz |

At 45 GHz the stack presents 168.1 fF at RFOUT against an ideal C1 of 48.5 fF, 3.47 times as much, which is 45 GHz over the 13.07 GHz limit (with 40 emitters where 39.7 would carry the peak current). The DC-feed inductor tunes out the excess.

![sweep](sweep.png)

`doc/sweep.png` and `doc/sweep.csv` are the same solver from 5 to 40 ohm. PAE stays between 24 % and 35 % over the whole range, and its saw teeth come from whole instances, so the pick lands where the emitter count just covers the peak current. Pout falls roughly as 1/R, and 14 dBm needs R of 14.5 ohm or less.

## Method

The solver follows the five steps of the plan, at typ.

1. The Class-E frequency limit is the frequency at which the Q1 emitters for the peak current at ICMAX bring exactly the ideal C1 at RFOUT. R drops out, so it is printed first, at all five corners. For the stack the capacitance is that of step 3 per Q1 emitter, with C12, CMID and CB per emitter as step 4 draws them, and the current is the stack's own. The limit of one switch, whose COFF alone is at RFOUT, is printed beside it.
2. The supply current is that of an ideal Class-E stage at VCC and R, scaled by the stack's output (eq. (2) of the stacked Class-E paper, divided by 4 because that equation compares with one switch at half the supply). Q1 gets the least whole number of Nx = 10 instances whose emitters carry the peak current (2.862 Idc) at ICMAX. Q2 carries the same current and gets the same count. Each Nx of the switch file is tried, and the one with the higher PAE is kept.
3. The off-state charge at RFOUT is CCS2 + (1 - b) CBC2 + (1 - m) C12, with m and b the shares of the OUT swing at MID and at the Q2 base. The excess over C1 is tuned out by the DC-feed inductor, whose parallel resistance Q w0 L (Q = 15) loses the ac power of the ideal Class-E switch voltage (1.7446 VCC^2 mean square).
4. CB = CBE2 + 3 CBC2 per instance and C12 = CMID + C11 + CBE2/2. CMID is the least multiple of C11, in steps of 0.05, that keeps the off-state VCE ratio within 0.909 to 1.1 at all five corners: the three locked ones, where caps and devices move together, and the two crossed ones (cap_cmim at 1.1 times its typ value with the hbt bcs figures, and 0.9 times with wcs). The crossed corners set the value. m and b come from charge balance at MID and at the Q2 base.
5. The chain runs from the supply through the collector efficiency (eq. (3), chi = 4.03), the DC-feed loss, and the output L section, whose series inductor also holds the Class-E reactance of 1.1525 R. The inductor loses X/(Q R) of the power that reaches the load, so the section passes 1/(1 + X/(Q R)) of what enters it, 84.2 % at 13.4 ohm (X = 2.80 R). The drive is Pout over a gain of 8.7 dB. Nothing in the switch figures predicts a large-signal gain, so the gain is the one measured at peak PAE by the size study's probe of the landed core (`studies/size_probe`, `./run.sh sweep` at T/200, typ), and `size` prints it as measured, not predicted. Pdc counts the larger of the Class-E current and the quiescent current, and the divider. A second column repeats the chain with a collector efficiency of 1 - 1.365 rON/R (rON of both sized switches) in place of chi. That is the first-order form of the textbook loss of 1.365 rON/R of Pout, and it reads lower than 1/(1 + 1.365 rON/R) where rON/R is not small (55.4 % against 69.2 % at 13.4 ohm).

The bias follows from the drift study. The quiescent density is the lowest whose unit-cell drift is at least 0.1 dB under the 1.0 dB limit (1 mA per emitter, 0.886 dB). Each ballast drops VT at the quiescent base current with the typical beta of 650. The Q2 base sits at VBE on (at twice the average current per emitter) plus b VCC, because MID averages m VCC and Q2's VBE averages VBE on less (m - b) VCC over a cycle. The divider's source resistance drops 50 mV at the base current under drive with the least beta of 300. ICMAX, BVCBO and beta are those of the SG13G2 Process Specification, section 3.1, stated in the code.

## Checks

- The chain at 15 ohm is redone by hand from the switch file, with the ideal split m = 1/2 and b = 1/4, and agrees within 2 %. For one switch without losses it gives 8/(pi^2 + 4) VCC^2/R, and the stack gives the eq. (2) share of that (0.752 at x = 0.164). The mean square of the ideal switch voltage is recomputed from the waveform.
- The frequency limit at typ is redone by hand per emitter from the switch file, and against f0 C1 / C_RFOUT at the committed load (`test_frequency_limit_per_emitter_by_hand`, `test_stack_frequency_limit_is_where_rfout_reaches_c1`).
- `sweep` at 15 ohm gives the Pout that `size --rload 15` prints.
- An ac run of the emitted `hbt_stack` in the off state (VBE = -0.4 V, MID held at 0.75 V) checks the split. The table comes from the deck of `test_off_state_split_against_a_second_simulation` run at five cap/hbt pairs, of which the test runs three. The solver reads the VCE ratio 0.02 to 0.03 high.

| corner (hbt, cap) | VCE ratio, ac run | VCE ratio, solver | B2 swing over MID, ac run | solver |
| --- | --- | --- | --- | --- |
| typ, typ | 0.977 | 1.000 | 0.496 | 0.500 |
| wcs, wcs | 0.980 | 1.002 | 0.499 | 0.502 |
| bcs, bcs | 0.974 | 0.998 | 0.493 | 0.498 |
| bcs, wcs | 0.892 | 0.909 | 0.420 | 0.423 |
| wcs, bcs | 1.066 | 1.097 | 0.579 | 0.585 |

- A DC operating point of the emitted core with B1 at 0.904 V and 25 C (the deck of `test_rest_point_against_a_second_simulation`) gives MID = 0.451 V and 38.6 mA, against 0.447 V and 40 mA from `size`.

## Large-signal probe

`studies/size_probe` runs the emitted core in the proposed networks (ideal capacitors, a 15 pH series input match, B1 forced) over the drive at typ. At the T/200 step that the benches are planned with, it peaks at 26.9 % PAE and 12.14 dBm with 8.7 dB of gain, and reaches 12.84 dBm at the top of the sweep. The output network passes 83.7 %, as predicted, but the core turns only 31.7 % of VCC Idc into Pout at the load, against the 38.8 % that `size` predicts for Pout over the supply power of the Class-E waveform, draws 34.5 mA against 48.6 mA, and splits its voltage 1.56 to 1 against Q1. The core does not switch. MID rests at 0.451 V, a quiescent VBE under the Q2 base, and stays near 0.55 V under drive, so the rest current of 1 mA per emitter and the Q2 base bias hold Q1 near saturation and Q2 takes most of the swing.

The same probe found that ngspice 45 with the kit's npn13G2 gives step-dependent results with the collector-base junction forward biased. At +7 dBm Pout falls from 12.14 dBm at T/200 to 8.91 dBm at T/6400 without settling, and one device alone in hard saturation shows the same drift. The study's README gives the tables.

## Weaknesses

- The prediction misses the probe at T/200 by 2.4 dB of Pout at peak PAE and 1.7 dB at the top of the sweep, and by 6.4 points of PAE at the same gain, so the 1.5 dB of predicted Pout margin does not hold on the core as sized. The largest errors are the collector efficiency, which assumes a switching stage, and the rest point, which `size` now prints but does not yet size against.
- The transient results of this core depend on the time step (see above), so no bench figure of it can be trusted until that is resolved.
- The gain is measured on the landed core, not predicted, and only at T/200. The same probe at T/1600 gave 11.3 dB at its own peak PAE (+3 dBm) and 5.6 dB at +7 dBm, so the figure carries the step dependence of ngspice's built-in VBIC code. The input match from 50 ohm is not predicted either.
- The frequency limit takes the divider per emitter from the typ figures at every corner, and the stack's current from eq. (2), so it is only as good as the off-state split and eq. (2) are.
- Every prediction is at typ. The frequency limit and the split are given at every corner, but the chain is not.
- The extracted wiring capacitance at MID and OUT is not counted yet.
- The switch file gives COFF less CBC as substrate capacitance, while part of it may sit between the collector and emitter of Q2, which would explain the high VCE ratio above.
- The cap corners scale the whole cap_cmim value by 0.9 or 1.1, while the kit scales only its area term, so the crossed ratios are a little wide.
- The peak VCB uses the ideal Class-E peak of 3.562 VCC and an off-state VBE1 of -0.4 V.
- The quiescent current adds nothing to Pdc under drive while the Class-E current is larger, which holds only if the stage self-biases under drive.
