# Writing a cell

A cell of the library is three hand-written files in cells/CELL/. The sizing table and the schematic give the same devices twice, once for the device generator and once for LVS, and the build stops if they differ. The layout recipe says where each device stands and how the nets are wired. Every rule value comes from tech/template.toml, so a recipe holds no dimensions.

## Sizing table

cells/CELL/sizing.py defines `DEVICES`, one dict a device.

| Field | Meaning |
|---|---|
| name | Device name, as in the schematic |
| type | sg13_lv_nmos or sg13_lv_pmos |
| w | Total width in um, all fingers together |
| l | Gate length in um |
| nf | Number of fingers; each finger is w/nf wide |
| m | Optional, 1; the placer draws no multiplied devices, so list them apart |

Each device is checked against the kit before Magic runs. A finger narrower than its contacts need (under 0.3 um) keeps its width under the gate, and the placer widens the diffusion only around its contacts, as the kit's generator draws it. The width of one finger and the length must lie within the limits that the template copies from the kit's PCell table, Magic's generator and the models (0.15 um to 10 um a finger, L from 0.13 um to 10 um, at most 100 fingers), both on the 5 nm grid. A warning from Magic's generator also stops the build, because Magic would otherwise draw the kit minimum instead of the size asked for.

## Schematic

cells/CELL/CELL.cdl holds one `.SUBCKT` with a `*.PININFO` line. Each device line is `NAME D G S B MODEL` followed by `m`, `w`, `l` and `ng`, where w is the total width as in the kit's own netlists. The model must be one of the kit's MOS models that the template gives a size table, which are the two that the library draws.

The ports of the `.SUBCKT` line must be those of the cell's `[[cell]]` entry in signoff/whichfirst.toml, in the same order and spelling, and `*.PININFO` must give each port exactly one direction (I, O or B). SPICE and LVS ignore case, so a net must be spelt the same way on every line.

## Layout recipe

cells/CELL/layout.py places the devices in columns. Each column holds one PMOS above one NMOS with a shared vertical gate, and neighbouring columns share their source or drain diffusion. A device of several fingers takes one column a finger, named NAME.0, NAME.1 and so on from the left. Between the rows lie a few horizontal wiring levels, numbered from 0 at the bottom. Their number follows from the device widths; `python -m whichfirst.recipe CELL` reads a recipe and prints its columns, and the build error for a level past the last one gives their count and heights.

| Key | Form | Meaning |
|---|---|---|
| COLUMNS | `[PIN("S_N"), ("MPA", "MNA"), BREAK, ...]` | P and N device of each column from left to right; BREAK (from whichfirst.recipe) ends a chain of shared diffusion, and PIN stands a pin on its own between chains (see PINS) |
| PADS | `{"MPA": 1}` | Level of the gate contact of a column, named by either device. A split column, whose P and N gates are different nets, names both devices with a level each, the P level above the N level |
| BRIDGES | `[("MPY", "MPKI", 0)]` | One gate contact on a poly bridge between two neighbouring columns of one gate net; a pair may have bridges on several levels |
| JOINS | `[("MPKWB", "MPKWA", 1)]` | A poly strip without a contact between the gates of two neighbouring columns of one net, which the wires on that level pass over |
| DROPS | `[("CN", "MPKWB", 2, 0)]` or `[("NQ1", "MP1F", 3, None)]` | The contacts of a net beside a device, in both rows, are led to a level each (P level, then N level) instead of being strapped together, so that other wires pass between them. With None for one row, only the other row's contact is led, where that row alone carries the net. A P contact led down meets every level from its own up, and an N contact led up every level to its own, so a Metal2 wire on any of them lands on it |
| WIRES | `[("CN", 1)]`, `[("CN", 1, "Metal1")]` or `[("CN", 0, "Metal1", "MPKWB", "MPF")]` | A wire of a net along a level, Metal2 unless named, joining every gate contact, bridge, joined contact, drop and pin bar of that net on that level; the last form joins only those from the column of the first device to that of the second |
| ROW_WIRES | `[("PM", "p")]` | A Metal2 wire inside the P or N row that joins the contacts, bars and pin leads of a net there; wires of one row that overlap take separate tracks |
| BARS | `[("MP2S", "p")]` | The gate contact of a device's column (from PADS) is led by Metal1 into that row, where the row's Metal2 wire of its gate net lands on it |
| PINS | `{"A": ("MPKA", "up"), "Y": "MPY", "S_N": ("slot", "p")}` | Pin of each signal port, named by a device. A pin on the device's gate is a Metal1 bar across the levels, or with "up" a bar that rises from the gate contact into the P row over two Metal1 tracks and leaves the lower levels free (a split gate gives the pin on that row's gate contact only); a pin on its source or drain is the strap that joins the P and N contacts of that net beside it. A pin in a slot stands where COLUMNS has PIN for it, in the upper (p) or lower (n) half over two Metal1 tracks; a Metal1 lead runs along that row to a Via1 clear of the slot's pins, where a ROW_WIRES wire of the net must start. The pins of one slot stand a site apart |
| LEFT | `{"MPY": "VDD"}` | Net on the left of the first device of a row, where the build cannot tell it from the devices' shared nets |

A pin must name a device that carries the port's net, so two swapped pins stop the build with a message that names the device. Second metal must keep one Metal2 width and spacing (0.41 um) from the x-range of every pin, so that the router can leave each pin on a vertical Metal2 wire. The placer widens the gap beside a pin until every Metal2 wire keeps that distance, and a Metal2 wire that crosses a pin's x-range stops the build. Every pin's Metal1 also keeps half a Via1 landing and half the Metal1 spacing (0.235 um) from both sides of the cell, because the router may centre a Via1 on the edge of a pin, and a landing that hung nearer the side broke the Metal1 spacing rule against the output pin of a kit sg13g2_and2_1 in the routed block. The placer shifts the whole row or widens the cell until every pin keeps that distance. The assembly checks every shape of GatPoly, Metal1 and Metal2 for a short between nets when the cell is drawn, and the message names both nets and the place.

An error in a recipe or a sizing table is one line that names the file, the key and the problem, for example:

```
cells/whf_celem2_1/layout.py: PINS: pin A is at MPB, whose gate, source and drain are B, CN and PM
```

A dict key or a top-level name given twice in a recipe or a sizing table is refused, because Python would silently keep the last one. Two neighbouring devices of a chain that share no net stop the build with both devices and their source and drain nets, and the message names LEFT where the chain would fit from the other end of its first device.

The placer keeps Metal1 of a boundary (a strap, a lead to a level, a contact) and of a column (a gate contact, a pin, a bar) apart by comparing their heights: two shapes that come within the Metal1 spacing in height get the Metal1 spacing across. A strap or a lead is a plain Metal1 line, widened to a Via1 landing only on the levels where a Metal2 wire of its net runs. A supply that crosses the other row (a PMOS to VSS) must stand at the end of a chain; the other row's contact there moves into the break or past the cell's end.

The recipes of whf_celem2_1 and whf_srdnu_1 and the test cells in tests/cases/cells (a split gate and a device of two fingers) are working examples. doc/cells/whf_celem2_1.md and doc/cells/whf_srdnu_1.md describe how their columns and wires were chosen.
