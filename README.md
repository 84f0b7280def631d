# whichfirst

whichfirst is a library of radiation-hardened timing cells for the IHP SG13G2 process, and the Python tool that builds it. The cells serve the timing front end of a photon time-tagger: a phase-frequency detector, a trimmed delay cell for a digitally controlled oscillator and the two halves of a Vernier time-to-digital converter, all built around one NAND RS latch that tolerates an upset of any two of its nodes. The cells are 3.78 um tall and sit in the rows of the kit's sg13g2_stdcell library next to its own cells.

Each cell is described by three hand-written sources in cells/CELL/: the sizing table (sizing.py), the schematic (CELL.cdl) and the placement recipe (layout.py), which doc/recipes.md describes. From these the tool draws the devices with the kit's Magic generators, assembles the layout with KLayout, and writes the views that a digital flow reads.

## Cells

| Cell | Function | State |
|---|---|---|
| whf_celem2_1 | Modified C-element: Y follows A when A equals B and holds otherwise | Layout passes the sign-off command's drawn checks, the routed block among them; Y rise and fall within 100 ps at the typical corner (rows celem2_y_rise, celem2_y_fall); Liberty and Verilog views at both corners |
| whf_srdnu_1 | Hardened RS latch, active-low set and reset | Layout passes the sign-off command's drawn checks, the routed block among them; Liberty and Verilog views at both corners |
| whf_srdnu_2 | As whf_srdnu_1 with twice the output drive | Not drawn yet |
| whf_arb_1 | Two-way NAND arbiter with metastability filter | Not drawn yet |
| whf_pfd_1, whf_pfd_2 | Phase-frequency detector | Not drawn yet |
| whf_dcotrim4_1 | Inverter with a 4-bit binary switched load | Not drawn yet |
| whf_vdly_s_1, whf_vdly_f_1 | Slow and fast Vernier stages | Not drawn yet |

Every open item, including each cell not drawn yet, is listed with its reason in signoff/pending.

## Building

You need the machine's EDA tools on PATH (Magic 8.3, KLayout 0.30, ngspice, OpenSTA, the `signoff` command), the kit in $PDK_ROOT/ihp-sg13g2 and OpenROAD-flow-scripts with its ihp-sg13g2 platform in $FLOW_HOME. On a fresh machine, two commands do the work, and both install the Python packages they need.

| Command | What it does |
|---|---|
| `make` | Draws every cell that has a recipe into build/gds/, writes its LEF and normalised CDL, extracts it with `signoff extract`, characterises it at both corners, writes the Liberty files and Verilog models into build/ and copies all of these into views/ |
| `make test` | Rebuilds the cells and their views, places and routes the block in block/ (`make block`), runs the kit's KLayout LVS (`make lvs-kit`), the static current check of whf_celem2_1 (`make static`), the unit tests and `signoff run signoff/whichfirst.toml` |

Other targets are `make block` (the routed block through OpenROAD-flow-scripts into build/block/, described in doc/block.md), `make block-baseline` (the same block with kit cells in place of the library's, run outside CI to compare), `make template` (measure the kit again and rewrite tech/template.toml), `make lvs-kit` (the kit's LVS on each cell, with its cross-reference kept in build/lvs/CELL/), `make studies` (the static check and the strike study of whf_celem2_1, which compares two keeper designs and rewrites reports/upset/celem2_node_strike.md), `make lib` and `make verilog` (the characterisation and the views written from it, described in doc/characterisation.md), `make bench` (the characterisation benchmark, bench/characterise.md) and `make clean`.

Every bench builds its decks with the simulation module whichfirst.spice, which doc/simulation.md describes. CI ends by printing the ngspice runs and core-minutes of each bench and the projected wall time on 2 cores (`python -m whichfirst.budget`).

## Sign-off

The library is judged by the sign-off command `signoff`, a tool that the project needs and does not contain. Its configuration is signoff/whichfirst.toml, which includes the locked specification signoff/whichfirst.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items that are all listed in signoff/pending, so the library is not signed off yet.

## Layout

| Path | Contents |
|---|---|
| whichfirst/ | The Python package: template, devices, recipe, layout (one module a step of the assembly), lef, cdl, kitlvs, spice (the simulation module), kitlib (the kit's Liberty thresholds, units and grids), characterise, liberty (the writer), libparse (a Liberty reader), verilog, compare (the latch beside sg13g2_dlhq_1), block (the routed block's netlist, flow run and figures), budget, hung (the guard against a hung tool) |
| cells/ | One folder a cell with its sizing table, schematic, layout recipe and timing model, and the states that its benches use |
| benches/ | The benches of the specification rows and the project's own studies |
| block/ | The routed block: its generated netlist, SDC, flow configuration and hooks |
| bench/ | The characterisation benchmark and its report |
| tech/template.toml | Row rules measured from the kit's sg13g2_inv_1, generated by `make template`; every build writes it afresh into build/tech/, and the sign-off command's rebuilt check compares the two |
| views/ | Committed LEF, normalised CDL, Liberty files of both corners and Verilog models |
| reports/devices/ | One row a device, naming the generator that drew it |
| signoff/ | Configuration, locked specification and the pending list |
| doc/ | Design review table, the guide to writing a cell, the guide to the simulation module and cell notes |
| tests/ | Unit tests, test inputs in tests/cases/ and fault patches in tests/faults/ |
