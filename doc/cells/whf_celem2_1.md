# whf_celem2_1

whf_celem2_1 is the modified C-element of the hardened latch, offered on its own. Y follows A when A equals B and holds its value while they differ. In the latch, A and B are the pre-latch nodes Q1 and Q3 and the C-element node drives Q.

| Pin | Direction | Function |
|---|---|---|
| A | input | Outer input of both stacks, and of one keeper branch |
| B | input | Inner input of both stacks, gate of the devices that cut the Schmitt feedback, and input of the other keeper branch |
| Y | output | Inverse of the C-element node CN |
| VDD, VSS | supply | Rails on Metal1 |

## Circuit

Two series stacks pull the C-element node CN up (MPA, MPB) and down (MNA, MNB). A Schmitt-style feedback device on the midpoint of each stack (MPF, MNF), gated by CN, raises the charge needed to flip CN. Each feedback device has a device in series (MPFS, MNFS) gated by the inner input B, so that a held state with disagreeing inputs never turns on an outer device and its feedback device together. The output inverter (MPY, MNY) drives Y.

The keeper inverter (MPKI, MNKI) drives CNB, and a conditional keeper holds CN from it while the inputs disagree. Its pull-up conducts only while an input is low and its pull-down only while an input is high, so it never fights a stack that switches CN. Each input device of the keeper has its own CNB-gated device in series (MPKA with MPKWA, MPKB with MPKWB, and the same in the N row), so the keeper is two branches in parallel rather than two parallel input devices under one shared CNB device. The function is the same. The split form puts each branch in one chain of shared diffusion with its inner node uncontacted, so the layout needs no wire for the keeper's inner nodes.

## Sizes

| Devices | W (um) | Reason |
|---|---|---|
| MPA, MPB | 1.6, two fingers of 0.8 | CN rise sets the Y fall delay, the slower edge |
| MNA, MNB | 1.0, two fingers of 0.5 | CN fall sets the Y rise delay |
| MPF, MPFS, MNF, MNFS | 0.3 | Feedback as drawn before, the narrowest width with full contacts |
| MPKA, MPKWA, MPKB, MPKWB | 0.3 | Keeper pull-up |
| MNKA, MNKWA, MNKB, MNKWB | 0.2 | Keeper pull-down, narrow because it fights the P stack while the last input falls |
| MPKI, MNKI | 0.3, 0.2 | Keeper inverter, small because its gates load CN |
| MPY, MNY | 0.8, 0.5 | Output drive |

All lengths are 0.13 um. The fingers stop at 0.8 um and 0.5 um because taller devices leave fewer than three wiring levels between the rows. Every device on CN slows both edges, so the keeper, the keeper inverter and the output inverter are as small as the 100 ps bar of the rows below needs, and a stronger keeper, which would raise the held-state critical charge, does not fit under the bar. The feedback devices stay at 0.3 um because they protect the held output against glitches on the inputs. A third finger in each stack would make both edges faster at the cost of two more columns, and two fingers meet the bar with the smaller cell, which the latch also contains. The sizes were chosen with a sweep on the hand schematic that was run outside the project and is not committed, so its figures are not quoted here. The figures below come from the committed benches.

## Layout

The cell is 20 sites wide (9.60 um by 3.78 um, 36.29 um2, figure whf_celem2_1.area_um2 of `signoff run signoff/whichfirst.toml`). The previous version with the always-on keeper was 13 sites (23.59 um2). The devices stand in twelve columns in three chains:

| Chain | Columns | Shared diffusion |
|---|---|---|
| Output | MPY, MPKI | Y, VDD, CNB |
| Keeper and outer inputs | MPKB, MPKWB, MPKWA, MPKA, MPA.0, MPA.1 | VDD, KPB (uncontacted), CN, KPA (uncontacted), VDD, PM, VDD |
| Inner inputs and feedback | MPB.0, MPB.1, MPF, MPFS | PM, CN, PM, PF (uncontacted), VSS |

The N row repeats each chain with the NMOS devices. The wiring follows the kit's cells as far as the columns allow:

- The gates of one net that stand side by side are joined in poly under the wires (CNB of the keeper, A of MPKA and both MPA fingers, B of both MPB fingers, CN of MPY and MPKI).
- Between the rows, Metal1 carries CNB on level 0, B on levels 1 and 2, and CN on level 0 from the keeper to MPF.
- The keeper's CN contacts do not join each other across the rows. The P contact runs down to level 2 and the N contact up to level 0, so that B passes between them on level 1.
- Two Metal2 wires take CN from those two contacts to the gates of MPY and MPKI. They lie between x = 0.82 um and 3.415 um.
- The stack midpoints PM and NM run on Metal2 inside their rows.

Pins A and B rise from their gate contacts on level 2 into the P row and hold the Metal1 tracks at 2.40 um and 2.88 um, so that levels 0 and 1 pass under them. Y is the Metal1 strap of the output contacts at the left edge. The generator widens the gaps beside a pin until every Metal2 shape keeps at least one Metal2 width and spacing (0.41 um) from the pin's x-range, and the LEF writer finds at least one free vertical Metal2 exit for every pin in each of the seven track phases (printed by `make lef`).

## Measured

| Figure | Value | Made by |
|---|---|---|
| Area | 36.29 um2 (was 23.59 um2) | `signoff run signoff/whichfirst.toml` |
| Y rise, last input, typical | 81.3 ps (sg13g2_nand2_1: 24.4 ps) | rows celem2_y_rise of `signoff run`, bench celem2_delay |
| Y fall, last input, typical | 95.2 ps (sg13g2_nand2_1: 32.1 ps) | row celem2_y_fall |
| Y rise and fall, slow corner | 131.0 ps and 149.5 ps (sg13g2_nand2_1: 34.2 ps and 48.5 ps) | stretch rows celem2_y_rise_slow and celem2_y_fall_slow |

The delays are on the extraction from `signoff extract`, with 18.6 ps input slew, 1 fF on Y and 50% points; the slower of A last and B last is given, and B last is the slower in every case. The previous version gave 119.3 ps and 315.7 ps at the typical corner in the same bench.

| Figure | Value | Made by |
|---|---|---|
| Static supply current, worst held state | 0.16 nA (typical), 1.18 nA (slow) | `benches/celem2_static/run.py` on the extraction, reports/celem2_static.md |
| Output glitch after 500 fC on CN, inputs agreeing, extraction | 346 ps and 373 ps (typical), 453 ps and 480 ps (slow); previous version 438 ps and 654 ps, 577 ps and 796 ps | rows celem2_cn_strike_upset and celem2_cn_strike_glitch of `signoff run` |
| Least charge on CN that glitches Y, inputs agreeing, hand schematic, typical | 31.2 fC to 32.2 fC (inputs high), 26.4 fC to 27.3 fC (inputs low) | `benches/celem2_strike/run.py`, reports/upset/celem2_node_strike.md |
| Held-state critical charge on CN, hand schematic, typical | 9.8 fC to 12.2 fC over the four held states (always-on keeper: 7.3 fC to 13.2 fC) | same |
| Held-state critical charge on CNB, hand schematic, typical | 9.3 fC to 11.2 fC (always-on keeper: 18.1 fC to 22.0 fC) | same |

The conditional keeper raises the least critical charge of a held CN from 7.3 fC to 9.8 fC, but a held state still flips at about 10 fC on CN or CNB, far below the 500 fC of the upset study. The keeper inverter is smaller than before, so a strike on CNB needs about half the charge it did. The latch reaches a held state only while its pre-latch is latent.

Timing tables, pin capacitance and switching energy come with the characterisation, which is not built yet.
