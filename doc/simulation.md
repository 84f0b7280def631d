# Simulation

Every bench of the library builds its decks with one module, whichfirst.spice. It reads the corners from the specification, loads the kit's models, prepares the netlists, writes the sources and measurements, and runs ngspice in a session that keeps its models loaded between transients. Each run leaves its deck, log and waveforms in its run folder, and each run's ngspice core-seconds go into a ledger that CI sums into the simulation budget.

## Corners and models

The corners are the `[[corner]]` entries of signoff/whichfirst.limits.toml, so a bench never names a corner or a supply of its own.

| Corner | Process | VDD | Temperature | MOS section |
|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 V | 25 C | mos_tt of cornerMOSlv.lib |
| slow_1p08V_125C | ss | 1.08 V | 125 C | mos_ss of cornerMOSlv.lib |

Under `signoff run` a bench command takes the corner, the header with the models, the extracted netlist and its run folder from the SIGNOFF_ variables (`spice.signoff_run`). Outside signoff, `spice.own_setup` writes a start-up file with one thread and the kit's OSDI models, and a header with the MOS section, `.temp` and `.param vdd`, into the run folder.

A netlist is checked before it is simulated. `spice.check_ports` compares the port order of the extracted netlist with the cell's `[[cell]]` entry in signoff/whichfirst.toml, and `spice.schematic` passes a hand schematic through the CDL reader, with its model and size checks, and calls each MOS device as the kit's model subcircuit. A bench ties an instance by port name (`spice.instance`), so a port that is left open or named twice stops the bench.

The input and stored states of a cell that its benches use are listed once, in cells/CELL/states.py. whf_celem2_1 has six: both agreeing input pairs, and each disagreeing pair with either stored value of CN.

## Sources

| Source | Written by | Shape |
|---|---|---|
| Ramp | `spice.ramp` | Holds its start level, then moves linearly to its end level in the given time |
| PWL | `spice.pwl` | Through the given points, whose times must rise |
| Strike | `spice.strike` | Double exponential with 5 ps rise and 50 ps fall time constants, charge Q into the node; a negative charge pulls the node down |
| Stress pulse | `spice.trapezoid` | 10 mA held for 500 ps, with a 50 ps linear edge before and after, as "TMR implementation of a DICE-type D flip-flop and its irradiation test" (section 2) gives it and as the width of a SPICE PULSE source is counted |

Both currents flow through a 0 V source in series (`V` and the source's name), so that a bench can read back the injected charge with `spice.measure_charge`. The strike benches check it against the charge that they asked for, to 0.5%.

## Time steps

The time step, not the model load, is what a run costs. A bench therefore gives its transient a `spice.Steps`: a fine step inside its windows, where a pulse or an edge lasts, and a coarse one elsewhere. ngspice has one maximum step for a whole transient, so the coarse step is the `.tran` maximum, and a zero-valued PWL source on its own node puts a breakpoint every 1.8 fine steps inside each window. ngspice cuts its step at every breakpoint and grows it again, so no step inside a window is longer than the fine step. Every run reads its time points back and fails if one step inside a window is longer.

| Bench | Fine step and window | Coarse step |
|---|---|---|
| celem2_delay | 2 ps, from the input edge until 400 ps after the input ramp | 20 ps |
| celem2_strike, the strike study | 2 ps, from the strike until 500 ps after it (ten fall time constants) | 50 ps |
| Latent continuation | none | 1 ns |

Each bench has a test that runs it once with its steps and once with both steps halved, and requires every figure to move by less than 1%.

## Sessions and runs

`spice.Session` starts one ngspice process for a deck, loads it once and runs many transients in it. Between runs it changes parameters with `alterparam` and `reset`, which re-reads the deck but keeps the kit's compiled models loaded. `spice.run` is a session of one run. Every command sent and every answer is kept in the session's log beside its deck.

A run may also give its own analysis (`analysis="tran 5p 2n 0 5p"`) in place of the deck's, with a limit of time points (`points`), so that one deck without an analysis serves runs of different lengths and steps. After a run, `Session.measure` sends `.meas` lines as commands and returns their values by name. The characteriser works this way (doc/characterisation.md).

A run fails with the deck's path and the log's path on:

- an error or warning line of ngspice, except the warning that a `stop` breakpoint lies in the past, which the continuation causes;
- a question from ngspice, such as whether to go on after an undefined parameter, which a session would otherwise wait on for ever;
- a measurement that the bench needs and ngspice did not print, or printed as failed;
- a transient that stops before its end, or passes its limit of time points;
- the end of the ngspice process.

Runs are limited by counts. A transient may take at most 20 times the time points that its steps plan for (a `stop after` breakpoint), a search its number of bisection steps, and a continuation its number of windows. A wall-clock guard stays only against a hung process: 100 times the longest step of the session so far, and at least 900 s. Its trip is reported as a hung tool, never as a result.

## Latent continuation

The upset study continues every case whose output holds but whose pre-latch is still wrong 5 ns after the pulse. `spice.continue_latent` takes a session paused at that time and runs it on in windows of 1 us at a 1 ns maximum step. After each window it looks at every watched node.

| A node is | When |
|---|---|
| Moving | It moved by more than 1 mV over the last 1 us, and it is not within 10% of VDD of a rail and still heading for that rail |
| At rest | Otherwise |

An output on the wrong side of VDD/2 at any time after the pause makes the case an upset. If no node is moving, the case has recovered when every node is within 10% of VDD of its right rail, and is static otherwise. If a node is moving, its slope is carried forward to VDD/2, or to the rail band that it heads for, and the next window ends there. A node that floats at its right rail and gathers leakage is therefore still moving, so a flip that takes microseconds is seen. A case still moving after the last window is undecided, which the study lists as a miss.

## Budget

Each run adds a line to the ledger in build/simulation (one file for each bench process): the bench, the corner, the number of transients and the ngspice core-seconds, read from /proc. At the end of a CI run, `python -m whichfirst.budget` prints the runs, core-minutes and seconds a run of each bench, the other work (the CPU time of every process that CI started, less the simulation), and the projected wall time on 2 cores. The projection counts every job as its core-minutes over 2, and is never less than the wall time of the run itself. Where jobs run one after another it can fall short of a real run on 2 cores, so such a run (with taskset) is measured at each review and entered in the review table under finding 17.

| Limit | Value |
|---|---|
| Simulation | 90 core-minutes |
| Projected wall time on 2 cores | 60 minutes |
| Wall time on 8 cores or more | 45 minutes |

A limit that a run passes is a miss, and CI fails unless signoff/pending lists it under plan:budget:simulation, plan:budget:projection or plan:budget:wall. The ledger counts the benches' own runs, in signoff's bench runs too. The re-simulation of the sign-off command, the benches of its fault copies and the independent decks of the tests are not in the ledger, but their CPU time is in the other work.
