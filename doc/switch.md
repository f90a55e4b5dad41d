# npn13G2 as a Class-E switch

`shale-stack switch` characterises the kit's npn13G2 for the sizing. Each cornerHBT corner is run at the temperature of the specification corner that uses it (typ at 27 C, bcs at 25 C, wcs at 75 C), in one ngspice deck with one thread and its own run folder. Every figure is given per emitter, because COFF per emitter falls as Nx grows.

| figure | how it is taken |
| --- | --- |
| rON | slope of VCE over IC between VCE = 0.1 V and 0.3 V, with 0.3 mA of base current per emitter |
| COFF | imaginary part of the collector admittance at 45 GHz over omega, VBE = -0.4 V, VCE = 0.75 V (VCC/2), base and emitter ac-grounded |
| CBC | base current of the same run over the collector drive |
| CBE | base admittance with the collector ac-grounded, less CBC |
| CCS | COFF less CBC, the collector-substrate part through the substrate network of the card |
| omega_switch | 1 / (rON COFF) |

The efficiency limits use eq. (1) and (3) of the stacked Class-E paper with chi = 4.03, the value that gives the paper's 87.5 % at omega_switch = 9.11e12 rad/s and 45 GHz. `switch` prints one table of these figures per emitter, each column in one unit and one precision, and the drift study's table gives the pair's |h21| at both temperatures.

## Figures per emitter

From `shale-stack switch --cell npn13g2 --nx 1,4,10 --json design/switch_npn13g2.json --drift --csv design/drift_npn13g2.csv --plot doc/drift_npn13g2.png`, committed as `design/switch_npn13g2.json`.

| corner | Nx | rON (ohm) | COFF (fF) | CBE (fF) | CBC (fF) | CCS (fF) | omega_switch (rad/s) | single limit | stacked limit |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ, 27 C | 1 | 87.5 | 2.843 | 2.275 | 1.694 | 1.149 | 4.02e12 | 71.7 % | 43.3 % |
| typ, 27 C | 4 | 87.5 | 2.456 | 2.196 | 1.694 | 0.762 | 4.65e12 | 75.5 % | 51.0 % |
| typ, 27 C | 10 | 87.5 | 2.097 | 2.146 | 1.694 | 0.402 | 5.45e12 | 79.1 % | 58.2 % |
| bcs, 25 C | 1 | 67.9 | 2.580 | 1.931 | 1.554 | 1.027 | 5.71e12 | 80.0 % | 60.1 % |
| bcs, 25 C | 4 | 68.0 | 2.243 | 1.864 | 1.554 | 0.689 | 6.56e12 | 82.6 % | 65.3 % |
| bcs, 25 C | 10 | 67.9 | 1.930 | 1.822 | 1.553 | 0.377 | 7.63e12 | 85.1 % | 70.1 % |
| wcs, 75 C | 1 | 109.0 | 3.138 | 2.616 | 1.838 | 1.300 | 2.92e12 | 61.0 % | 22.1 % |
| wcs, 75 C | 4 | 109.1 | 2.688 | 2.524 | 1.839 | 0.849 | 3.41e12 | 66.6 % | 33.2 % |
| wcs, 75 C | 10 | 109.0 | 2.272 | 2.464 | 1.839 | 0.433 | 4.04e12 | 71.8 % | 43.6 % |

rON per emitter does not change with Nx, because the card scales RE, RCX and RCI as 1/Nx. COFF per emitter falls from 2.84 fF to 2.10 fF at typ, because the substrate capacitance Csub of the card shrinks as Nx grows and takes an ever larger share of the series path to the substrate pin. The design uses Nx = 10, where the stacked limit is 58 % at typ and 44 % at wcs and 75 C, well under the paper's 75 %.

With ICMAX = 3.5 mA and VCC = 1.5 V, one switch at Nx = 10 reaches its Class-E frequency limit (DR1 of the design review), where the emitters for the peak current bring exactly C1, at 19.7 GHz at typ, 21.4 GHz at bcs and 18.2 GHz at wcs. The double stack is lower still, 13.1 GHz at typ, because RFOUT sees half of C12 and most of CBC2 on top of CCS2 (4.2 fF per Q1 emitter at typ, `doc/size.md`). Both lie far under 45 GHz, so the block has to run with excess shunt capacitance.

The capacitances agree with the depletion formula evaluated by hand from the VBIC card within 1 % at typ and bcs, for Nx = 1 and 10 (`tests/test_switch.py`). rON lies 9 to 10 % above RE + RCX of the card. In saturation at this overdrive the epi resistance RCI is nearly all modulated away, and the rest is the residue.

## Quiescent density and gain drift

A Q1/Q2 pair of one instance each is held at constant IC at 25 C and at 75 C, with MID at 0.75 V, and |h21| at 45 GHz is taken with the Q2 collector ac-shorted. The table is `design/drift_npn13g2.csv`, made by the same command.

![Gain drift of the pair against quiescent current per emitter](drift_npn13g2.png)

The drift falls from 1.39 dB at 0.1 mA per emitter to a least value of 0.85 dB at 1.5 mA, and rises again to 1.03 to 1.06 dB at 3 mA, where the gain itself starts to fall. No density up to 3 mA per emitter, the top of the card's fitted range, reaches 0.8 dB, at any Nx. Densities from 0.7 mA to 2.5 mA stay under the 1.0 dB of the gain_drift row on the bare pair. At 1.5 mA per emitter the 40 Q1 emitters of the first cut would draw 60 mA at rest, 90 mW from 1.5 V, so the drift row has to be met at the block by other means than density alone.

As a second simulation, the pair at 1 mA per emitter and Nx = 1 was run in separate `.temp` decks with the bias found in Python from a DC sweep. It gave 14.597 dB at 25 C and 13.706 dB at 75 C, the same as the study to 0.001 dB (`tests/test_switch.py`, which holds them to 0.05 dB).
