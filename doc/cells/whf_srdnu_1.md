# whf_srdnu_1

whf_srdnu_1 is the hardened RS latch that every storage cell of the library is built around. A low S_N sets it (Q = 1, Q_N = 0) and a low R_N resets it. With both inputs low Q is 1 and Q_N is 0. Its outputs hold through an upset of any two of its pre-latch nodes, and the datasheet says what such an upset can leave behind.

| Pin | Direction | Function |
|---|---|---|
| S_N | input | Set, active low, on the S inputs of the four Q gates |
| R_N | input | Reset, active low, on the S inputs of the four NQ gates |
| Q | output | Inverse of the C-element node CN |
| Q_N | output | CN through two inverters |
| VDD, VSS | supply | Rails on Metal1 |

## Circuit

The pre-latch has eight gates, G1 to G8, wired as the gate table in the architecture ("The hardened latch"). Gate Gk drives its node through two PMOS in parallel (MPkS on the set or reset input, MPkF on the PMOS feedback input) and two NMOS in series (MNkF on the NMOS feedback input at the node, MNkS on the set or reset input at VSS, with the midpoint MIDk between them). The NMOS stack has the same order in every gate, so that no node differs from another in its drive. tests/test_srdnu_gates.py reads the schematic and checks every gate's three inputs against the table.

The C-element is the circuit of whf_celem2_1 with Q1 on the outer inputs (A in whf_celem2_1) and Q3 on the inner inputs (B). One inverter (MPQ, MNQ) drives Q from CN. A separate chain (MPNI, MNNI to the node QNI, then MPQN, MNQN) drives Q_N, so that Q_N has the right sense and its delay does not depend on the load on Q.

## Sizes

| Devices | W (um) | Reason |
|---|---|---|
| MPkS, MPkF | 0.45 | Pre-latch pull-up |
| MNkF, MNkS | 0.40 | Pre-latch stacks |
| MPA, MPB | 0.9, two fingers of 0.45 | C-element stacks |
| MNA, MNB | 0.8, two fingers of 0.40 | C-element stacks |
| MPF, MPFS, MNF, MNFS, keeper, keeper inverter | as in whf_celem2_1 | Same C-element |
| MPQ, MPQN | 0.9, two fingers | Output drive near the kit's sg13g2_dlhq_1 (1.12 um) |
| MNQ, MNQN | 0.74, two fingers | As the kit's sg13g2_dlhq_1 |
| MPNI, MNNI | 0.45, 0.40 | First inverter of the Q_N chain |

All lengths are 0.13 um. A write never fights a held node, because each input turns off the series NMOS of the gates that it pulls up, so the pre-latch devices are not sized for writing. Their sizes set the critical charge of the nodes, which the upset study measures. Every finger in the cell is at most 0.45 um (PMOS) and 0.40 um (NMOS) wide, which leaves four wiring levels between the rows. Wider fingers reach further into the middle of the cell and leave three, which are not enough for the plan below.

## Track plan

Only six Metal1 tracks of the router's grid are free between the rails (0.48 um to 2.88 um). The two outer ones lie over the contact rows. Between the rows the generator lays four wiring levels at the Metal2 pitch, at 1.23, 1.67, 2.11 and 2.55 um (levels 0 to 3), and a Metal2 wire can run on every level. Each row also has one Metal2 track over its contacts.

The plan was made before the cell was drawn, with a small search, run outside the project and not committed, over the order of the chains and the level of every wire segment. It counts a level as taken where a contact is led through it, and it keeps Metal2 clear of the pins.

### Columns

Each pre-latch column holds one gate net, shared by its PMOS and NMOS. Column Cj carries node Xj to the PMOS feedback input of the gate after j and to the NMOS feedback input of the gate before j; these two devices stand in one column because the table gives them the same input. The S columns hold the set or reset input. A chain holds the series stacks of two gates and the parallel PMOS of the two gates two places further on, so its P row shares every contact and its N row shares VSS in the middle:

| Chain | Columns (gate net) | P row | N row |
|---|---|---|---|
| 1 | MP1F/MN7F (Q4), MP1S/MN7S (R_N), MP2S/MN8S (S_N), MP2F/MN8F (NQ1) | VDD NQ1 VDD Q1 VDD | NQ4 MID7 VSS MID8 Q4 |
| 2 | MP8F/MN6F (NQ4), MP8S/MN6S (S_N), MP7S/MN5S (R_N), MP7F/MN5F (Q3) | VDD Q4 VDD NQ4 VDD | Q3 MID6 VSS MID5 NQ3 |
| 3 | MP3F/MN1F (Q1), MP3S/MN1S (R_N), MP4S/MN2S (S_N), MP4F/MN2F (NQ2) | VDD NQ2 VDD Q2 VDD | NQ1 MID1 VSS MID2 Q1 |
| 4 | MP5F/MN3F (Q2), MP5S/MN3S (R_N), MP6S/MN4S (S_N), MP6F/MN4F (NQ3) | VDD NQ3 VDD Q3 VDD | NQ2 MID3 VSS MID4 Q2 |
| 5 | MPB.0, MPB.1 (Q3), MPF (CN), MPFS (Q3) | PM CN PM PF VSS | NM CN NM NF VDD |
| 6 | MPA.1, MPA.0, MPKA (Q1), MPKWA, MPKWB (CNB), MPKB (Q3) | VDD PM VDD KPA CN KPB VDD | VSS NM VSS KNA CN KNB VSS |
| 7 | MPKI, MPQ.0, MPQ.1, MPNI (CN) | CNB VDD Q VDD QNI | CNB VSS Q VSS QNI |
| 8 | MPQN.0, MPQN.1 (QNI) | VDD Q_N VDD | VSS Q_N VSS |

Every pre-latch node has its P contact in one chain and its N contact at an end of another, so no pre-latch node is a full-height strap. Chain 5 ends with VSS in the P row and VDD in the N row; the VDD contact is moved into the break so that both reach their rails, and the break there is 0.90 um wide.

### Levels

A P contact is led down to its level and everything below stays free; an N contact is led up to its level. Gate contacts sit on the level of their wire.

| Net | Level | Layer | From, over, to |
|---|---|---|---|
| NQ1 | 3 | Metal2 | P contact in chain 1, gate of MP2F, N contact in chain 3 |
| NQ2 | 1 | Metal1 | P contact in chain 3, gate of MP4F, N contact in chain 4 |
| NQ3 | 2 | Metal2 | N contact at the end of chain 2, P contact in chain 4, gate of MP6F |
| NQ4 | 2 | Metal2 | N contact at the start of chain 1, gate of MP8F, P contact in chain 2 |
| Q1 | 0 | Metal2 | P contact in chain 1, gate of MP3F, N contact in chain 3, gates of MPKA, MPA.0 and MPA.1 (poly) |
| Q2 | 3 | Metal2 | P contact in chain 3, gate of MP5F, N contact in chain 4 |
| Q3 | 1 | Metal2 | N contact at the start of chain 2, gate of MP7F, P contact in chain 4, gates of MPB.0 and MPB.1 (poly), MPFS, MPKB |
| Q4 | 1, then 3 | Metal2, then Metal1 | gate of MP1F, N contact at the end of chain 1, then on level 3 to the P contact in chain 2 |
| CN | 2, 2, 0 | Metal1, Metal2, Metal2 | strap in chain 5 to the gate of MPF, on to the strap in chain 6, then to the CN gates of chain 7 (poly) |
| CNB | 0 | Metal1 | gates of MPKWA and MPKWB (poly) to the strap at the start of chain 7 |
| QNI | 0 | Metal1 | strap at the end of chain 7 to the gates of chain 8 (poly) |

The set and reset inputs run in the rows. Each S_N gate contact on level 3 is led up into the P row, and each R_N gate contact on level 0 down into the N row, where a Metal2 wire joins them. The C-element's stack midpoints PM and NM use the same row tracks further right.

### Pins

The set and reset pins stand on their own at the left end of the cell, a site apart: S_N in the upper half over two Metal1 tracks, R_N in the lower half. A Metal1 lead runs from each along its row to a Via1 one Metal2 width and spacing clear of both pins, where the row's Metal2 wire starts. Q and Q_N are the straps of their output inverters in chains 7 and 8, and nothing but poly crosses them. No Metal2 comes within 0.41 um of any pin's x-range, and `make lef` finds Metal2 exits for every pin in all seven track phases. S_N stands 0.235 um from the left side, as every pin of the library does (see doc/recipes.md).

## Layout

The cell is 59 sites wide (28.32 um by 3.78 um, 107.05 um2), 3.47 times the area of sg13g2_dlhq_1 (30.84 um2). Figures from `make gds` and the area figure and goal of `signoff run signoff/whichfirst.toml`. The pins take 2.0 um, the pre-latch 14.3 um, the C-element 6.6 um and the outputs 4.0 um. Of the 34 gaps between a boundary and a column in the pre-latch, 21 are 0.455 um or 0.475 um and 3 are 0.41 um instead of the contacted pitch of 0.255 um: a gate contact led into a row keeps Metal1 spacing from the contacts beside it, and a Via1 landing on a contact led through a level keeps it from the gate contact beside it.

The layout passes the sign-off command's drc, abutment, lvs, pex, lef and original checks and the kit's KLayout LVS (`make lvs-kit`, cross-reference in build/lvs/whf_srdnu_1).
