# The routed block

block/ holds tagger_front, the hit capture of the time-tagger's front end, placed and routed with OpenROAD-flow-scripts on the ihp-sg13g2 platform. It uses every drawn row cell of the library beside kit cells, so that you can see that each cell places, routes, passes DRC and LVS in a real block, and what it costs the router. The sign-off command's routed check judges it, and every later cell joins it in the issue that draws it.

## The design

Each of the eight channels has a hardened latch that a hit sets at any time, and a C-element that marks a coincidence with the next channel. Kit flip-flops bring both into the clock domain of the readout, which clears the channels whose hits it has taken.

| Port | Direction | Function |
|---|---|---|
| clk | input | Readout clock, 2.0 ns |
| rst_n | input | Reset, active low; clears the flip-flops and the latches |
| clear | input | Clears every channel whose hit the readout has seen |
| hit_n[7:0] | input | Hit pulse of each channel, active low, asynchronous |
| hit[7:0] | output | Hit of each channel, after two flip-flops |
| coinc[7:0] | output | Hits on channel i and channel i + 1 (channel 7 with channel 0), after two flip-flops |
| any | output | A hit held on any channel, after two flip-flops |

| Instance | Cell | Role |
|---|---|---|
| hit_latch_N | whf_srdnu_1 | Holds the hit: S_N is hit_n[N], R_N the clear of the channel |
| coinc_N | whf_celem2_1 | Rises once both channels hold a hit, falls once both are cleared |
| hit_sync1_N, hit_sync2_N, coinc_sync1_N, coinc_sync2_N, any_sync1, any_sync2 | sg13g2_dfrbp_1 | Two-flop synchronisers |
| clear_reg_N, clear_and_N, clear_gate_N | sg13g2_dfrbp_1, sg13g2_and2_1 | Clear of a seen hit, and reset, onto R_N |
| any_nand_K, any_or_K | sg13g2_nand4_1, sg13g2_or2_1 | Any channel held, from the latches' Q_N |

The netlist block/tagger_front.v is written by `python -m whichfirst.block netlist`, and the sign-off command's rebuilt check compares it with the one that each run writes. The SDC (block/tagger_front.sdc) times the readout side against clk and takes the hits as asynchronous, since they pass two-flop synchronisers.

## Running it

| Command | What it does |
|---|---|
| `make block` | Writes the netlist into build/block/, runs the flow there on the cells just drawn (build/gds, build/lef) and the typical Liberty file of views/lib, and writes the figures into build/block/report.md. `make test` runs it before `signoff run`. |
| `make block-baseline` | The same block in build/block-baseline/, with each library cell replaced by a kit cell of like size and pins: whf_srdnu_1 by sg13g2_sdfbbp_1 (S_N on SET_B, R_N on RESET_B, the other inputs tied low) and whf_celem2_1 by sg13g2_dlhq_1 (A on D, B on GATE). It is run outside CI, to compare. |

The flow is given the netlist through SYNTH_NETLIST_FILES, and the library's LEF, GDS and typical Liberty through ADDITIONAL_LEFS, ADDITIONAL_GDS and ADDITIONAL_TYP_LIBS. The core holds 15 rows, because a probe with 14 rows failed the power grid (PDN-0185), and the die keeps more than the platform's 17.5 um margin around it, so that no pin lands on the power ring. Rows are filled with plain fill cells, because the kit's decap cells can break M1.b beside other kit cells.

Two hooks run inside the flow.

| Hook | Step | What it does |
|---|---|---|
| block/keep.tcl | PRE_FLOORPLAN_TCL, before the floorplan removes dead logic and repairs timing | Connects VDD and VSS, then marks every library instance dont_touch, because the flow's own global_connect skips dont_touch instances. It prints the count, which the report compares with the netlist. |
| block/timing.tcl | POST_FINAL_REPORT_TCL, after extraction | Reports the worst setup and hold slack and the worst paths through the latches and the C-elements at the typical corner, with OpenSTA's preset and clear arcs enabled, so that paths through R_N and S_N of the latch are timed |

A run that fails, a report that is missing or cut off, or a hook that kept another count than the netlist holds stops `make block` with the file named.

## What the sign-off command checks

The routed check of `signoff run signoff/whichfirst.toml` reads build/block/results/ihp-sg13g2/tagger_front/base/6_final.odb and 6_final.gds. It passes when the block holds every drawn row cell as drawn now, the kit's KLayout DRC finds nothing in the GDS and the extracted GDS matches the netlist over the cells' schematics. It does not check the block's timing, antennas or density, so the timing figures below are the project's own. The cells that are not drawn yet are listed in signoff/pending until they join.

## Last figures

Both runs were made with `make block` and `make block-baseline` on 8 cores of an otherwise idle machine, on the layouts and Liberty files committed with this page. Times depend on the load of the machine: an earlier run of the same block with other jobs beside it took 171 s, with 26 s of pin access. Held to 2 cores (`taskset -c 0,1 make block WORKERS=2`), the flow took 240 s, 68 s of it pin access, and every other figure was the same.

| Figure | Library cells (`make block`) | Kit stand-ins (`make block-baseline`) |
|---|---|---|
| Netlist instances, library cells or their stand-ins | 16 | 16 |
| Netlist instances, other kit cells | 61 | 93 (32 of them tie cells) |
| Instances the flow added (buffers, clock tree, ties) | 42 | 42 |
| Fill instances | 263 | 297 |
| Utilisation of the netlist (core 6531.8 um2) | 0.541 | 0.516 |
| Utilisation after the flow | 0.60 | 0.57 |
| Worst setup slack at the typical corner | 0.198 ns | 0.261 ns |
| Worst hold slack at the typical corner | 0.159 ns | 0.161 ns |
| Worst setup slack through the latches | 0.198 ns | 0.684 ns |
| Worst setup slack through the C-elements | 0.296 ns | no timed path (the kit latch's gate is no clock) |
| Violations after the first detailed-route iteration | 40 | 34 |
| Violations after detailed routing | 0 | 0 |
| Pin access, elapsed and CPU | 24 s, 167 s | 20 s, 146 s |
| Wall time of the make target | 149 s | 130 s |

The worst path of the block runs from rst_n through the reset gate of a channel, R_N to Q_N of its latch and the activity gates to any_sync1. R_N to Q_N takes 0.493 ns there (37 ps input transition, 5.8 fF), where RESET_B to Q_N of the stand-in takes 0.174 ns on the same path in the baseline, so that path keeps 0.198 ns of slack against 0.684 ns. The baseline's worst path ends at an output port instead.
