# whf_celem2_1

whf_celem2_1 is the modified C-element of the hardened latch, offered on its own. Y follows A when A equals B and holds its value while they differ. In the latch, A and B are the pre-latch nodes Q1 and Q3 and the C-element node drives Q.

| Pin | Direction | Function |
|---|---|---|
| A | input | Outer input of both stacks |
| B | input | Inner input of both stacks, and gate of the devices that cut the Schmitt feedback |
| Y | output | Inverse of the C-element node CN |
| VDD, VSS | supply | Rails on Metal1 |

## Circuit

Two series stacks pull the C-element node CN up (MPA, MPB) and down (MNA, MNB). A Schmitt-style feedback device on the midpoint of each stack (MPF, MNF), gated by CN, raises the charge needed to flip CN. Each feedback device has a device in series (MPFS, MNFS) gated by the inner input B, so that a held state with disagreeing inputs never turns on an outer device and its feedback device together. A keeper inverter (MPKI, MNKI) drives CNB, and a weak long-channel inverter (MPKW, MNKW, L = 0.5 um) holds CN from it while the inputs disagree. The output inverter (MPY, MNY) drives Y. The sizes are in cells/whf_celem2_1/sizing.py.

## Layout

The cell is 13 sites wide (6.24 um by 3.78 um, 23.59 um2, figure whf_celem2_1.area_um2 of `signoff run signoff/whichfirst.toml`). The devices stand in seven columns with one diffusion break. Between the rows there are three wiring levels: CNB runs on Metal2 at the lowest, CN at the middle and B at the highest, and the stack midpoints PM and NM run on Metal2 inside their rows. The VSS contact of MPFS crosses to the VSS rail on Metal1, and the VDD contact of MNFS is moved out to the right cell edge so that its Metal1 can reach the VDD rail past the PMOS row. A and B are vertical Metal1 pins across the three levels, and Y is the Metal1 strap that joins the output contacts of both rows.

## Measured

| Figure | Value | Made by |
|---|---|---|
| Area | 23.59 um2 | `signoff run signoff/whichfirst.toml` |
| Static supply current, worst held state | 0.19 nA (typical), 1.40 nA (slow) | `benches/celem2_static/run.py` on the extraction, reports/celem2_static.md |
| Output glitch after 500 fC on CN, hand schematic, typical | 421 ps (inputs high), 611 ps (inputs low) | `benches/celem2_strike/run.py`, reports/upset/celem2_node_strike.md |
| Output glitch after 500 fC on CN, extraction | 438 ps and 654 ps (typical), 577 ps and 796 ps (slow) | rows celem2_cn_strike_upset and celem2_cn_strike_glitch of `signoff run signoff/whichfirst.toml` |

Timing, pin capacitance and switching energy come with the characterisation, which is not built yet.
