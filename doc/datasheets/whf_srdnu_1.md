# whf_srdnu_1 datasheet

Hardened RS latch with active-low set and reset, for the rows of sg13g2_stdcell. Q and Q_N hold through an upset of any two of its eight pre-latch nodes. Many such pair strikes leave the pre-latch split until the next write. The cell then draws a static current far above its leakage, and a strike of far less charge on a single node can flip Q. A set or reset pulse of at least the minimum width clears it. A pulse just under that width, a release of both inputs between the recovery and removal limits and a power-up can leave the same state. The design is described in doc/cells/whf_srdnu_1.md.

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

The sign-off command's logic check compares this table, as the Liberty latch group (preset on !S_N, clear on !R_N, both asserted giving Q = 1 and Q_N = 0) and the Verilog model in views/verilog, with the extracted cell at both corners.

In the Verilog model an unknown S_N or R_N makes Q and Q_N unknown, unless the other input is low and both values of the unknown one give the same outputs. S_N = 0 therefore gives Q = 1 whatever R_N is, while R_N = 0 with an unknown S_N gives unknown outputs.

## Size

| Cell | Width (sites) | Area (um2) | Ratio |
|---|---|---|---|
| whf_srdnu_1 | 59 | 107.05 | 3.47 |
| sg13g2_dlhq_1 | 17 | 30.84 | 1 |

Both cells are 3.78 um tall on the 0.48 um site. The area of whf_srdnu_1 is the figure whf_srdnu_1.area_um2 of `signoff run signoff/whichfirst.toml`; the ratio is the goal srdnu_1_area_vs_dlhq_1 of the same run. sg13g2_dlhq_1 is an unhardened gated latch, so the comparison gives the cost of the hardening in area.

## Timing and power

Every figure below is read from the Liberty files in views/lib, which `make views` writes from the characterisation of the extracted cell (doc/characterisation.md), and the kit's figures from the kit's sg13g2_stdcell Liberty files of the same corners. `python -m whichfirst.compare` prints the comparison at the first table point of both (18.6 ps input transition, 1 fF load). sg13g2_dlhq_1 is a gated D latch, so its D to Q delay through the open latch stands in for a set or reset.

| Typical corner (1.2 V, 25 C) | whf_srdnu_1 | sg13g2_dlhq_1 | Ratio |
|---|---|---|---|
| S_N falling to Q rising (D to Q rising) | 272.82 ps | 176.48 ps | 1.55 |
| R_N falling to Q falling (D to Q falling) | 404.91 ps | 156.21 ps | 2.59 |
| Mean leakage over the states | 516.99 pW | 368.54 pW | 1.40 |

| Slow corner (1.08 V, 125 C) | whf_srdnu_1 | sg13g2_dlhq_1 | Ratio |
|---|---|---|---|
| S_N falling to Q rising (D to Q rising) | 440.02 ps | 273.12 ps | 1.61 |
| R_N falling to Q falling (D to Q falling) | 663.35 ps | 241.24 ps | 2.75 |
| Mean leakage over the states | 2315.9 pW | 1700.6 pW | 1.36 |

The inputs load 9.95 fF (S_N) and 8.16 fF (R_N) at the typical corner, against 2.08 fF on D of sg13g2_dlhq_1. The write is slow and the inputs are heavy because the pre-latch and the C-element were drawn at the first sizes, which the sizing study of the latch revisits.

## Constraints

At 18.6 ps input transitions (the first point of each table):

| Constraint | Typical | Slow |
|---|---|---|
| Minimum low pulse on S_N | 107.6 ps | 167.3 ps |
| Minimum low pulse on R_N | 99.0 ps | 155.7 ps |
| Recovery of S_N against R_N rising | 17.4 ps | 30.0 ps |
| Removal of S_N against R_N rising | -13.3 ps | -25.1 ps |

A pulse counts only if it writes the whole state: Q, Q_N and all eight pre-latch nodes at their rails and no static current. After both inputs were low, S_N must rise at least the recovery time before R_N for the latch to end reset, and at most the negative removal time before it (that is, 13.3 ps earlier at most at the typical corner) for it to end set. Between the two the latch may end in either state or split.

The upset figures come from the upset study, which is not built yet.
