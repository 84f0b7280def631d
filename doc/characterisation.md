# Characterisation

The characteriser (`whichfirst.characterise`) simulates each cell on the netlist that `signoff extract` writes into build/extracted/CELL.spice, at the two corners of the specification, and writes its figures as JSON into build/characterise/. The Liberty writer (`whichfirst.liberty`) turns them into one Liberty file for each corner, and the Verilog writer (`whichfirst.verilog`) writes each cell's model from the typical file. `make views` does all three and copies the results into views/lib and views/verilog, and `make built` (part of `make test`) rebuilds them in build/ for the sign-off command's rebuilt check.

| Command | What it writes |
|---|---|
| `make lib` | build/lib/whichfirst_typ_1p20V_25C.lib and build/lib/whichfirst_slow_1p08V_125C.lib, after the extraction and the characterisation |
| `make verilog` | build/verilog/CELL.v from the typical Liberty file |
| `make views` | Everything above, copied into views/ to be committed |
| `make bench` | The characterisation benchmark of whf_celem2_1 (bench/characterise.md) |

Set `WORKERS=N` to change the number of workers; the default is the number of cores.

## The timing model of a cell

Each cell has a timing model in cells/CELL/timing.py. It is data: a new cell needs a new model, not new code.

| Name | Contents |
|---|---|
| STATES | Every stable state by name: the level of each input, of each node that holds the state, and of each output. The nodes are set with `.ic` at the start of a run, so that no run needs a write sequence first. |
| STORAGE | The Liberty storage group, as kind, arguments and attributes (a `latch` with preset and clear for whf_srdnu_1, a `statetable` for whf_celem2_1). The latch also gives an enable and a data input that are both the constant 0, a latch that never opens, because OpenSTA's power analysis crashes on a latch group without them |
| FUNCTIONS | The function attribute of each output (`function` or `state_function`) |
| ARCS | Each timing arc: output, related input, timing type, sense, an optional `when`, and for each output edge the states from which the related input toggles |
| PASSIVE | For each input, a state from which its rise and one from which its fall switch no output |
| POWER_PIN | The output that carries the internal energy of each event |
| CONSTRAINTS | Minimum pulse width, recovery and removal: the pin, the related pin, the state they start from and the state that they must write |

The model is checked when it is read. A state that names other nets than the first, a level other than 0 or 1, an arc from a state in which its output is already at the target level, or an edge that leads to no listed state is refused with the file and the entry.

## Jobs and workers

The work is split into jobs of one cell, one group of arcs and one corner: each input edge of the delay tables, each passive edge, each row of a constraint table and the leakage states. Jobs run in a pool of workers, longest first. A worker keeps one ngspice session for each cell and corner that it serves. The session loads the kit's models and the extracted netlist once, and every run changes only parameters with `alterparam`: the input corners, the load and the `.ic` levels. Each run gives its own transient (`tran`), with a largest step set by the slower of the input ramp and the expected output edge (a tenth of it, from 5 ps to 100 ps) and Gear integration with a tight truncation error. ngspice runs with one thread.

A job that loses its session, or in which any run fails, is reported with its deck and log, and the characteriser then writes no figures at all. A table point whose outputs have not settled within 10% of their rails at the end of the run is run again with twice the settling time, twice at most, and then fails.

## What is measured

Thresholds, the slew derate, the units and the index grids are read from the kit's sg13g2_stdcell Liberty file of the corner. The writer copies the kit's unit and threshold attributes and its table templates.

| Figure | Definition |
|---|---|
| Delay | Input at its 50% point to output at its 50% point, 7 slews by 7 loads, every output in the same run with the same load |
| Transition | Output from 20% to 80% of VDD, divided by the slew derate |
| Slowest state | Where an arc has several start states, each table point takes the state with the greatest delay, and its transition and energy |
| Input capacitance | Charge that the input source delivers during its edge over VDD, at the first slew and load, averaged over the pin's rising edges (`rise_capacitance`) and its falling ones (`fall_capacitance`) |
| Leakage | Power from every source with the cell held in each state, one `leakage_power` group a state with a `when` on every input and output. `cell_leakage_power` is their mean. |
| Internal energy | Energy from VDD over the run, less the leakage of the start state over the same time and less C VDD^2 for each output that rises. It is given on POWER_PIN for the arc's related pin, so that a power tool counts each event once. |
| Passive energy | The same for an input edge that switches no output, on the input pin, 7 slews at the first load |

## Constraints

For whf_srdnu_1 the constraints are the minimum low pulse of S_N and of R_N, and the recovery and removal of S_N against R_N rising, both from the state with both inputs low.

| Constraint | S_N and R_N | Passes when |
|---|---|---|
| Minimum pulse width of S_N | A low pulse of that width, measured between its 50% points, from a stored 0 | The stored 1 is written |
| Minimum pulse width of R_N | A low pulse from a stored 1 | The stored 0 is written |
| Recovery of S_N against R_N | Both low, then S_N rises that long before R_N | The reset wins: the stored 0 is written |
| Removal of S_N against R_N | Both low, then S_N rises that long after R_N | The set wins: the stored 1 is written |

A run passes only if, 2.5 ns after its last input edge, Q, Q_N and all eight pre-latch nodes are within 10% of VDD of the rails of the state that it must write, and the supply current is below 1 uA (`characterise.written`). A pulse that writes nothing, a split pre-latch and the wrong winner therefore all fail. A pulse narrower than its ramp is a triangle that turns at half the width past its first 50% point.

Each table point is a search from above to 1 ps. The first point of a row starts from the nominal value, the time that the write takes from the deciding edge until every node of the written state is at its rail in a run with a 5 ns margin. The search steps down while the value passes and up while it fails, doubling its step, and then halves the bracket until it is 1 ps wide. It returns the passing end. Later points start from the line through the two points before them. A search that has not closed after 40 runs stops with an error and no value.

## What the sign-off command checks, and what the tests check

The sign-off command's logic, liberty and arcs checks simulate the Liberty files and the Verilog models again (`signoff help models`). It does not simulate the recovery and removal of whf_srdnu_1, the arcs of S_N rising while R_N is low, or the energy on Q ("no allowed input sequence shows them"), and it compares three leakage states of each cell. These figures are compared in the tests with decks written apart from the characteriser.

| Figure | Test |
|---|---|
| Recovery and removal at the first table point | tests/test_liberty_figures.py: the latch writes the right state 2 ps past each value and not half the value short of it (at least 4 ps) |
| S_N rising while R_N is low, to Q and Q_N | tests/test_liberty_figures.py: a plain deck within 2% or 2 ps of the first table entry |
| Internal energy on Q of S_N falling | tests/test_liberty_figures.py: a plain deck within 10% |
| Leakage in a state that the sign-off command does not simulate | tests/test_characterise.py: state A=1 B=0 with Y=0 of whf_celem2_1 against a hand sum of every device's current at its terminal levels, within a factor of 1.5 and not within 1.5 of half or twice the figure |
| No leakage state of whf_celem2_1 or whf_srdnu_1 above ten times the median of the others | tests/test_liberty.py on the committed Liberty files |

The tests of the characteriser's own logic (the pick of the slowest state in both orders, the grids read from the kit, the judging function, the search, the model checks, a garbled netlist and a missing model) are in tests/test_characterise.py, and those of the writer in tests/test_liberty.py.

## Runs and time

The characterisation of whf_celem2_1 and whf_srdnu_1 at both corners is 56 jobs. In one run on 7 workers of the 8-core machine (`python -m whichfirst.characterise whf_celem2_1 whf_srdnu_1 --workers 7`) it took 1890 ngspice runs, 21.1 job-minutes and 190 s of wall time.

| Part | Runs | Seconds a run (job time over its runs) |
|---|---|---|
| Delay tables, 8 edges a corner of 49 points, with the reruns of unsettled points | 792 | 0.22 (whf_celem2_1 slow), 0.24 (typical); 0.79 (whf_srdnu_1 typical), 0.82 (slow) |
| Passive edges, 8 a corner of 7 points | 112 | 0.18 to 0.50 |
| Leakage, 11 states a corner | 22 | under 1 |
| Constraints of whf_srdnu_1, 40 points a corner, about 12 runs a point with the nominal runs | 964 | 0.85 (typical), 0.83 (slow) |

CI prints the runs and core-minutes of the `characterise` entry of the ledger with the other benches. In the CI run of a clean clone at commit 4bddc91 (8 cores, with the characterisation benchmark running beside it) the characterisation took 232 s of wall time and 25.1 ngspice core-minutes, and the whole run 438 s, projected to 15.5 minutes on 2 cores.

Keeping the sessions pays: bench/characterise.md compares the characteriser with one ngspice process for each table point on whf_celem2_1, and the sessions were 2.34 times faster, because loading the kit's models takes longer than the transient of one table point.
