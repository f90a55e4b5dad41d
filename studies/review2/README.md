# Stack PA studies, round 2

These are small ngspice benches on npn13G2 and cap_cmim at 45 GHz and 27 C. They check three claims about the `stack_pa` first cut (4 x Nx=10 per device). Every bench uses ideal sources, chokes and DC blocks around the kit devices, so the numbers compare arrangements rather than predict the block.

## Running

The decks run in batch from `run/`, into which the Makefile copies the kit's `.spiceinit`. `PDK_ROOT` must point at the kit, and the Makefile sets `PDK=ihp-sg13g2` itself because a different value in the shell breaks the library search path.

```
make            # all decks, then prints the result lines
make clean      # removes run/
```

Each deck is run as `ngspice -b ../<deck>.cir > <deck>.log 2>&1` inside `run/`, and every number below is a `result` line of that log.

| Table | Command |
|---|---|
| Case 1 | `make run/case1_ballast.log` |
| Case 2 | `make run/case2_captyp_hbttyp.log run/case2_capwcs_hbtbcs.log run/case2_capbcs_hbtwcs.log` |
| Case 6 | `make run/case6_strap.log` |

## Case 1, base ballast in the RF path

One Nx=10 device is biased to 3.00 mA at VCE = 0.75 V. The control block trims each bench's bias voltage so that the collector current is the same in every arrangement. The RF source and the load are both 50 ohm, so S21 is twice V(out) over the source EMF. The 700 ohm ballast is an rppd (w = 1 um, l = 2.45 um, 699.4 ohm at DC). The 2 ohm ballast is ideal, and the 0.5 pF coupling cap is a square cap_cmim of 18.2 um side.

| Arrangement | S21 (dB) | Zin at port (ohm) | Bias (V) | Drop across 700 ohm (mV) |
|---|---|---|---|---|
| No ballast | 9.53 | 11.6 - j25.7 | 0.8250 | |
| 2 ohm in series | 9.29 | 13.6 - j25.7 | 0.8250 | |
| 700 ohm rppd in series | -11.62 | 707 - j56.9 | 0.8277 | 2.73 |
| 700 ohm rppd feed, 0.5 pF to base | 8.95 | 12.3 - j31.9 | 0.8277 | 2.73 |

The claim holds for gain. The series 700 ohm costs 21 dB, the 2 ohm costs 0.24 dB, and the split arrangement costs 0.58 dB, mostly from the 7 ohm reactance of the coupling cap.

The DC side does not match the claim. At typ the base current at 3 mA is 3.9 uA (beta near 770), not 14 uA, so 700 ohm drops only 2.7 mV. About 2.6 kohm would be needed for 10 mV. In the split arrangement a larger feed resistor only lowers the shunt loss further. The device input impedance is 11.6 - j25.7 ohm (28 ohm magnitude) with a 50 ohm load, close to the 18 ohm quoted.

## Case 2, CMID and the MIM/junction mix

The off-state stack uses 4 x Nx=10 for each device. Q1 has its base on an ideal -0.4 V source, so it is AC grounded. Q2 has its base on CB with 0.35 V fed through 1 Mohm. MID is held at 0.75 V through a 1 uH choke, and OUT is driven by an ideal 1.5 V source with 1 V AC. Both sizings sit in the same netlist so that each corner is a single run.

The caps are square cap_cmim sized at typ from the per-instance junction values (CBE 21.4 fF, CBC 16.9 fF, CCS 4.0 fF) and keep their geometry at every corner.

| Cap | Value (fF) |
|---|---|
| C11 = 4 (CBC + CCS) | 83.6 |
| CBE2 = 4 CBE | 85.6 |
| CB = 4 (CBE + 3 CBC) | 288.4 |
| C12 without CMID | 126.4 |
| C12 with CMID = C11 | 210.0 |

| Cap corner | HBT corner | CMID (fF) | \|V(MID)/V(OUT)\| | \|V(B2)/V(MID)\| | \|VCE2/VCE1\| | Phase (deg) |
|---|---|---|---|---|---|---|
| typ | typ | 0 | 0.4994 | 0.5021 | 1.003 | -3.5 |
| typ | typ | 83.6 | 0.4997 | 0.5019 | 1.002 | -2.1 |
| wcs | bcs | 0 | 0.5371 | 0.4176 | 0.862 | -2.8 |
| wcs | bcs | 83.6 | 0.5224 | 0.4248 | 0.914 | -1.5 |
| bcs | wcs | 0 | 0.4661 | 0.5942 | 1.147 | -4.1 |
| bcs | wcs | 83.6 | 0.4779 | 0.5851 | 1.093 | -2.6 |

The claim holds. At typ the formula balances the stack to 0.3 %, which also confirms the junction values. In the corners the VCE2/VCE1 skew is -13.8 % and +14.7 % without CMID, and CMID = C11 only reduces it to -8.6 % and +9.3 %.

The B2 divider shows a larger skew that the claim does not mention. CB is all MIM and CBE2 plus CBC2 are all junction, so V(B2)/V(MID) moves by 16 % to 19 % in the corners, and CMID hardly changes it. The phase of a few degrees comes from the lossy substrate branch (Rsub) and the series resistances in the model.

Note that the kit cap corners scale the area term by 0.9 and 1.1 but leave the perimeter term alone.

## Case 6, emitter strap inductance

Five Nx=10 instances (50 emitters) share base, collector and emitter nodes, and an ideal inductor goes from the emitter node to ground. The array is biased at VBE = 0.825 V to 15.0 mA (0.30 mA per emitter) with VCE = 0.75 V, and IB is 19.5 uA. Two copies of the array, one driven at each port, give the Y parameters in one AC run per inductance. The short-circuit fT from |h21| at 45 GHz is 196 GHz with no strap.

K stays below 1 for every inductance, so MAG is undefined and we give MSG and Mason's U instead. To show a gain that a fixed termination sees, we also use a 10 ohm load. For that load we give the input impedance and the transducer gain, once with the source rematched at each inductance and once with the source held at the conjugate match for no strap.

| Strap (pH) | Zin, output shorted (ohm) | K | MSG (dB) | U (dB) | Zin, 10 ohm load (ohm) | GT rematched (dB) | GT fixed source (dB) |
|---|---|---|---|---|---|---|---|
| 0 | 1.54 - j10.98 | 0.34 | 11.70 | 16.83 | 2.32 - j5.15 | 12.36 | 12.36 |
| 1 | 2.41 - j10.93 | 0.44 | 11.72 | 16.79 | 2.82 - j4.98 | 11.60 | 11.55 |
| 2 | 3.28 - j10.95 | 0.54 | 11.69 | 16.75 | 3.32 - j4.83 | 10.96 | 10.81 |
| 5 | 5.89 - j11.33 | 0.78 | 11.34 | 16.63 | 4.85 - j4.47 | 9.52 | 8.91 |

The claim holds in part. The strap adds 0.87 ohm of input resistance per pH (4.35 ohm at 5 pH), which is about 70 % of 2 pi fT L at 196 GHz and half of the 9 ohm quoted. The starting input resistance is 1.5 ohm (11 ohm magnitude) rather than 3.5 ohm.

With a fixed 10 ohm load the gain falls by 2.8 dB (rematched) to 3.5 dB (fixed source) at 5 pH, and by about 0.8 dB at 1 pH. MSG and U move by less than 0.5 dB because the strap is lossless feedback, so most of that loss can be recovered with a new load match. The strap also raises K, which helps stability.
