# stack_pa

`stack_pa` is the block that the specification judges. For now it is a schematic only: `emit` writes `build/spice/stack_pa.spice` from the design file, and signoff holds it to every row as ROW/schematic until the layout exists. It contains `hbt_stack` and the half-harmonic trap capacitor. The bias cell `bias_ref` is not drawn yet, so the benches force B1 through an inductor.

## Ports

| port | direction | connection inside |
| --- | --- | --- |
| RFIN | in | IN of `hbt_stack` (the Q1 input caps), and the top plate of the trap capacitor |
| RFOUT | out | OUT of `hbt_stack`, the collector of Q2 |
| VCC | supply | VCC of `hbt_stack`, which feeds only the Q2 base divider; the stack itself is fed through the external choke at RFOUT |
| VDD_LV | supply | nothing yet; it will feed `bias_ref` |
| TRAP | analog | bottom plate of the trap capacitor, for the external trap inductor |
| B1 | probe | B1 of `hbt_stack`, behind the Q1 ballasts |
| MID | probe | the middle node of the stack |
| B2 | probe | the Q2 base bus, behind the Q2 ballasts |
| VSS | supply | VSS of `hbt_stack`: Q1 emitters, substrate, CB, CMID and the divider |

The ground port is called VSS in both cells. ngspice ties any node named GND to node 0, also when it is a subcircuit port, so a bench that fed a GND port from its own source would see no current in it.

## Half-harmonic trap

The trap capacitor (cap_cmim, 8.1 um by 8.1 um, 99.7 fF) goes from RFIN to TRAP, and the external trap inductor from TRAP to ground resonates with it at f0/2 = 22.5 GHz (502 pH). It is placed at RFIN because the Q1 input caps (four of 192 fF) are only 9 ohm at f0/2, so the series LC there shorts every Q1 base at the half harmonic. At B1 it would sit behind the ballasts (1.68 kohm each) and do nothing. The bottom plate, which carries the larger capacitance to the substrate, faces the inductor, where it only retunes the trap instead of loading RFIN.

Above its resonance the trap branch is inductive. At f0 it looks like 376 pH from RFIN to ground, so the benches raise the input shunt inductor to keep the pair at the 97.73 pH that `size` proposes.
