# whf_srdnu_1 datasheet

Hardened RS latch with active-low set and reset, for the rows of sg13g2_stdcell. It holds its state through an upset of any two of its eight pre-latch nodes. The design is described in doc/cells/whf_srdnu_1.md.

## Pins

| Pin | Direction | Function |
|---|---|---|
| S_N | input | Set, active low |
| R_N | input | Reset, active low |
| Q | output | Stored value |
| Q_N | output | Inverse of the stored value, from its own inverter chain |
| VDD | supply | 1.2 V |
| VSS | supply | Ground |

## Function

| S_N | R_N | Q | Q_N |
|---|---|---|---|
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| 1 | 1 | held | held |

The sign-off command's logic check compares this table with the cell once its Verilog model exists, which the characterisation brings.

## Size

| Cell | Width (sites) | Area (um2) | Ratio |
|---|---|---|---|
| whf_srdnu_1 | 59 | 107.05 | 3.47 |
| sg13g2_dlhq_1 | 17 | 30.84 | 1 |

Both cells are 3.78 um tall on the 0.48 um site. The area of whf_srdnu_1 is the figure whf_srdnu_1.area_um2 of `signoff run signoff/whichfirst.toml`; the ratio is the goal srdnu_1_area_vs_dlhq_1 of the same run. sg13g2_dlhq_1 is an unhardened gated latch, so the comparison gives the cost of the hardening in area.

Timing, power and upset figures come from the characterisation and the upset study, which are not built yet.
