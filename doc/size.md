# Sizing the stack

`shale-stack size` turns the committed switch figures (`design/switch_npn13g2.json`) and the drift study (`design/drift_npn13g2.csv`) into a stack design at one load resistance R at the stack, and predicts its Pout and PAE at the 50 ohm load. `design/stack_pa.toml` is its proposal for `--rload auto`, so `hbt_stack` is drawn from it. The figures below come from `make size` and `make sweep` at commit 8453f74, and the rest point of MID from `make size` at commit b219f00, which left the design file as it was.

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
| Pout at 50 ohm | 14.51 dBm (14.24 dBm with the textbook rON loss) | 13 dBm | +1.51 dB |
| PAE | 34.6 % (32.6 %) | 20 % | +14.6 points |
| peak VCB, Q1 and Q2 | 0.808 and 0.807 of BVCBO | 0.9 | +0.09 |
| off-state VCE ratio | 0.998 to 1.002 at the locked corners, 0.909 and 1.097 crossed | 0.8 to 1.25 | +0.11 |
| VCE ratio with MID at its rest level (0.447 V) | 1.256 | 0.8 to 1.25 | -0.006 |
| unit-cell gain drift | 0.886 dB at 1 mA per emitter | 1.0 dB | +0.11 dB |
| current per emitter | 1.21 mA average, 3.47 mA peak | ICMAX 3.5 mA | |

The Class-E frequency limit of the stack at Nx = 10 is 39.4 GHz at typ, 42.8 GHz at bcs and 36.4 GHz at wcs, so at 45 GHz the stack presents 168 fF at RFOUT against an ideal C1 of 48.5 fF.

![sweep](sweep.png)

`doc/sweep.png` and `doc/sweep.csv` are the same solver from 5 to 40 ohm. PAE stays between 25 % and 36 % over the whole range, and its saw teeth come from whole instances, so the pick lands where the emitter count just covers the peak current. Pout falls roughly as 1/R, and 14 dBm needs R of 14.5 ohm or less.

## Method

The solver follows the five steps of the plan, at typ.

1. The Class-E frequency limit is the frequency at which the emitters for the peak current at ICMAX bring exactly the ideal C1. R drops out, so it is printed first.
2. The supply current is that of an ideal Class-E stage at VCC and R, scaled by the stack's output (eq. (2) of the stacked Class-E paper, divided by 4 because that equation compares with one switch at half the supply). Q1 gets the least whole number of Nx = 10 instances whose emitters carry the peak current (2.862 Idc) at ICMAX. Q2 carries the same current and gets the same count. Each Nx of the switch file is tried, and the one with the higher PAE is kept.
3. The off-state charge at RFOUT is CCS2 + (1 - b) CBC2 + (1 - m) C12, with m and b the shares of the OUT swing at MID and at the Q2 base. The excess over C1 is tuned out by the DC-feed inductor, whose parallel resistance Q w0 L (Q = 15) loses the ac power of the ideal Class-E switch voltage (1.7446 VCC^2 mean square).
4. CB = CBE2 + 3 CBC2 per instance and C12 = CMID + C11 + CBE2/2. CMID is the least multiple of C11, in steps of 0.05, that keeps the off-state VCE ratio within 0.909 to 1.1 at the two crossed corners (cap_cmim at 1.1 times its typ value with the hbt bcs figures, and 0.9 times with wcs). m and b come from charge balance at MID and at the Q2 base.
5. The chain runs from the supply through the collector efficiency (eq. (3), chi = 4.03), the DC-feed loss, and the output L section, whose series inductor also holds the Class-E reactance of 1.1525 R and loses X/(Q R) of what passes. The drive is Pout over an assumed gain of 10 dB, the gain at peak PAE of the first-cut large-signal probe in the architecture plan (section Risks), because nothing in the switch figures predicts a large-signal gain. Pdc counts the larger of the Class-E current and the quiescent current, and the divider. A second column repeats the chain with the textbook rON loss (1.365 rON/R of Pout, with rON of both sized switches) in place of chi.

The bias follows from the drift study. The quiescent density is the lowest whose unit-cell drift is at least 0.1 dB under the 1.0 dB limit (1 mA per emitter, 0.886 dB). Each ballast drops VT at the quiescent base current with the typical beta of 650. The Q2 base sits at VBE on (at twice the average current per emitter) plus b VCC, because MID averages m VCC and Q2's VBE averages VBE on less (m - b) VCC over a cycle. The divider's source resistance drops 50 mV at the base current under drive with the least beta of 300. ICMAX, BVCBO and beta are those of the SG13G2 Process Specification, section 3.1, stated in the code.

## Checks

- The chain at 15 ohm is redone by hand from the switch file, with the ideal split m = 1/2 and b = 1/4, and agrees within 2 %. Without losses it gives 8/(pi^2 + 4) VCC^2/R. The mean square of the ideal switch voltage is recomputed from the waveform.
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

`studies/size_probe` runs the emitted core in the proposed networks (ideal capacitors, a 15 pH series input match, B1 forced) over the drive at typ. At the T/200 step that the benches are planned with, it peaks at 26.9 % PAE and 12.14 dBm with 8.7 dB of gain, and reaches 12.84 dBm at the top of the sweep. The output network passes 83.7 %, as predicted, but the core reaches only 32 % collector efficiency against 58 %, draws 34.5 mA against 48.6 mA, and splits its voltage 1.56 to 1 against Q1. The core does not switch. MID rests at 0.451 V, a quiescent VBE under the Q2 base, and stays near 0.55 V under drive, so the rest current of 1 mA per emitter and the Q2 base bias hold Q1 near saturation and Q2 takes most of the swing.

The same probe found that ngspice 45 with the kit's npn13G2 gives step-dependent results with the collector-base junction forward biased. At +7 dBm Pout falls from 12.14 dBm at T/200 to 8.91 dBm at T/6400 without settling, and one device alone in hard saturation shows the same drift. The study's README gives the tables.

## Weaknesses

- The prediction misses the probe at T/200 by 2.4 dB of Pout at peak PAE and 1.7 dB at the top of the sweep, and by 7.7 points of PAE, so the 1.5 dB of predicted Pout margin does not hold on the core as sized. The largest errors are the collector efficiency, which assumes a switching stage, and the rest point, which `size` now prints but does not yet size against.
- The transient results of this core depend on the time step (see above), so no bench figure of it can be trusted until that is resolved.
- The gain is assumed, not predicted, and so is the input match from 50 ohm.
- Every prediction is at typ. The frequency limit and the split are given at every corner, but the chain is not.
- The extracted wiring capacitance at MID and OUT is not counted yet.
- The switch file gives COFF less CBC as substrate capacitance, while part of it may sit between the collector and emitter of Q2, which would explain the high VCE ratio above.
- The cap corners scale the whole cap_cmim value by 0.9 or 1.1, while the kit scales only its area term, so the crossed ratios are a little wide.
- The peak VCB uses the ideal Class-E peak of 3.562 VCC and an off-state VBE1 of -0.4 V.
- The quiescent current adds nothing to Pdc under drive while the Class-E current is larger, which holds only if the stage self-biases under drive.
