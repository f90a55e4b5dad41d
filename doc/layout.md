# hbt_stack layout

`hbt_stack` is drawn by `shale_stack/layout/hbt_stack.py` from the committed design file. Every device is a kit SG13_dev PCell (npn13G2, cmim, rppd, ptap1) placed with `klayout.db`, and the wiring is plain rectangles and via arrays. The first cut is 125.8 um by 33.2 um. `signoff run signoff/stack_pa.toml` reports hbt_stack.area_um2 = 4177.2 and hbt_stack.wiring_fF = 191.6 for it.

## Floorplan

From left to right the cell holds:

- the Q1 input caps, one cap_cmim per device in that device's row, with their top plates joined by a TopMetal1 bar (IN),
- the Q1 ballasts, one rppd per device from its base route to the B1 bus (Metal2),
- the Q1 column,
- the MID channel, with C12 above CMID,
- the Q2 column,
- the B2 bus and the Q2 ballasts,
- the CB caps, one per device in its row, with their top plates joined by a TopMetal1 bar to VSS,
- the Q2 base divider, two straight rppd bodies joined at the top (B2), with VCC at the foot of the short one.

A ptap1 ring with a Metal1 rail surrounds everything and is labelled VSS.

## Device rows

The npn13G2 PCell has one collector contact row above its emitter stripes and one base contact row below, so a true CBEBC device cannot be drawn with it. We mirror every second PCell so that the two devices of a pair face each other with their collector rows. Their substrate rings overlap by 0.5 um and the space between the two collector rows becomes one 4.6 um collector strap. Each emitter stripe then sits between its own base row and the shared strap.

We share the collector side, not the base side, because every device has its own base network: its own input cap or CB, and its own ballast in the dc feed. A shared base rail would tie two bases together and put the ballast back into the RF path. The collector side carries the switch current, so a shared wide strap also gives the lowest resistance and inductance there.

## Straps

| net | path | metals |
| --- | --- | --- |
| VSS | Q1 emitter bars straight up through via arrays to a Metal3/Metal4 plane, and on to a TopMetal1 plate over the Q1 column that carries the VSS label | Metal2 to TopMetal1 |
| MID | Q1 collector straps to the channel, channel plates, Q2 emitter bars | Metal1 and Metal2 straps, Metal2 to Metal4 plates, Metal2 and Metal3 bars |
| OUT | Q2 collector straps straight up through via arrays to a TopMetal1 plane over the Q2 column | Metal1 to TopMetal1 |

C12 sits on the MID channel with its bottom plate tied down to the Metal4 channel plate and its top plate on the OUT plane. CMID sits below it, with its top plate joined to the VSS plate.

## Strap inductance by hand

Magic extracts no inductance, so we estimate it here. Each piece is taken as a straight bar with Rosa's formula, L = 0.2 l [ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l] pH with l, w and t in um. A strap that collects current evenly along its length a is counted as L(a)/3, plus the straight feed beyond it. Metal heights are from the kit's cross-section script for EM work (Metal2 top to TopMetal1 bottom 3.94 um, Metal1 top to TopMetal1 bottom 4.97 um). Mutual coupling between parallel devices is left out, so the array figures are low by up to about a factor of 2.

| path | bar | per piece | array |
| --- | --- | --- | --- |
| Q1 emitter to the VSS plate | 3.94 um rise over an 18.5 um by 1.55 um bar | 0.55 pH | 0.14 pH (4 devices) |
| Q2 collector to the OUT plane | 4.97 um rise over an 18.5 um by 4.46 um strap | 0.69 pH | 0.35 pH (2 straps) |
| Q1 collectors to the MID channel | 18.5 um strap, 4.6 um wide, 1.45 um thick, L/3 = 2.9 pH, plus a 3.4 um feed of 0.69 pH | 3.6 pH | 1.8 pH (2 straps) |
| MID channel to the Q2 emitters | 18.5 um bar, 1.55 um wide, 1.52 um thick, L/3 = 3.7 pH, plus a 2.4 um feed of 0.59 pH | 4.3 pH | 1.1 pH (4 devices) |

The Q1 emitter is the figure that costs gain. An earlier arrangement with the ground label on the ring left about 1.8 pH of Metal3/Metal4 plane between the emitters and the port, and the second review study of an emitter strap (five Nx = 10 instances, `make -C studies/review2`, case 6) shows about 0.87 ohm of added input resistance per pH. The TopMetal1 plate straight above the emitters brings this to about 0.14 pH (0.3 pH with mutual coupling), so the level above must take VSS from that plate and not from the ring.

The MID path adds about 2.9 pH (0.8 ohm at 45 GHz) between the two switches, against an rON of about 2.1 ohm for 40 emitters. It is the largest strap term left, and a sensitivity bench must add it with the other estimates once the large-signal bench runs.
