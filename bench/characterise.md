# Characterisation benchmark

The characteriser keeps one ngspice process for each worker and corner. It loads the deck
and the kit's models once, then steps slew, load and input levels with `alterparam` and
`reset`. `bench/characterise.py` measures what this saves. It characterises whf_celem2_1
at both corners of the limits file twice in the same run:

| Way | Sessions |
|-----|----------|
| reused | The characteriser as it is (`characterise.jobs` and `characterise.run_jobs`). |
| fresh | The same jobs, with every ngspice run in a new process that loads the deck and the models and is closed after that run. |

Both ways use the same number of workers. The benchmark prints the wall time, the ngspice
runs, the ngspice processes started and the ngspice core-seconds of each way, and the ratio
of wall times (fresh over reused). It fails unless every delay and transition figure of the
two ways agrees within 0.1 %.

Each way writes its work folders, its figures (`whf_celem2_1.CORNER.json`) and its own
simulation ledger into `build/bench/characterise/reused` or `build/bench/characterise/fresh`.
The benchmark sets `WHICHFIRST_LEDGER` to that folder's `ledger`, so it adds nothing to
`build/simulation`. It counts the processes from the ledger, where every session writes a
row of no runs once it has loaded its deck.

## Running

Run it from the top of the repository on a quiet machine:

```
make bench
```

or by hand:

```
PYTHONPATH=. $PYTHON_EXE bench/characterise.py --workers 1
```

`--workers N` sets the workers of both ways (default 1), and `--out` sets the folder.

## Results

The command above was run on 2026-12-21 at 03:19 UTC on a machine with 8 cores (Intel
Xeon at 2.00 GHz, ngspice-45) and no other simulation running. The load average stayed
near 1 for the whole run.

| Way | Wall time | ngspice runs | Processes started | ngspice core-seconds | Of which loading |
|-----|-----------|--------------|-------------------|----------------------|------------------|
| reused | 88.4 s | 460 | 2 | 87.3 | 0.3 |
| fresh | 207.4 s | 460 | 460 | 195.2 | 107.5 |

The ratio of wall times (fresh over reused) is 2.34, that is 0.451 s against 0.192 s a
run. Both ways gave byte-identical figure files, so every delay, transition and energy
figure is the same.

A ratio of 2.34 means that characterising with a new ngspice process for every table point
would take 2.34 times as long, because loading the kit's models (about 0.23 core-seconds a
process) costs more than the transient of a table point itself.

The printed output of that run:

```
bench: whf_celem2_1 at typ_1p20V_25C slow_1p08V_125C, 460 table points, 8 cores
reused: characterising whf_celem2_1 at typ_1p20V_25C slow_1p08V_125C on 1 worker in build/bench/characterise/reused, load average 0.91
  whf_celem2_1/typ_1p20V_25C/delay/a_rise_from_a0b1_y0: 49 runs, 8.5 s
  whf_celem2_1/typ_1p20V_25C/delay/a_fall_from_a1b0_y1: 49 runs, 11.5 s
  whf_celem2_1/typ_1p20V_25C/delay/b_rise_from_a1b0_y0: 49 runs, 9.6 s
  whf_celem2_1/typ_1p20V_25C/delay/b_fall_from_a0b1_y1: 49 runs, 10.3 s
  whf_celem2_1/slow_1p08V_125C/delay/a_rise_from_a0b1_y0: 49 runs, 9.3 s
  whf_celem2_1/slow_1p08V_125C/delay/a_fall_from_a1b0_y1: 49 runs, 9.3 s
  whf_celem2_1/slow_1p08V_125C/delay/b_rise_from_a1b0_y0: 49 runs, 9.0 s
  whf_celem2_1/slow_1p08V_125C/delay/b_fall_from_a0b1_y1: 49 runs, 9.1 s
  whf_celem2_1/typ_1p20V_25C/passive/a_rise_from_agree0: 7 runs, 1.7 s
  whf_celem2_1/typ_1p20V_25C/passive/a_fall_from_agree1: 7 runs, 1.1 s
  whf_celem2_1/typ_1p20V_25C/passive/b_rise_from_agree0: 7 runs, 1.3 s
  whf_celem2_1/typ_1p20V_25C/passive/b_fall_from_agree1: 7 runs, 1.3 s
  whf_celem2_1/slow_1p08V_125C/passive/a_rise_from_agree0: 7 runs, 1.1 s
  whf_celem2_1/slow_1p08V_125C/passive/a_fall_from_agree1: 7 runs, 1.1 s
  whf_celem2_1/slow_1p08V_125C/passive/b_rise_from_agree0: 7 runs, 1.1 s
  whf_celem2_1/slow_1p08V_125C/passive/b_fall_from_agree1: 7 runs, 1.1 s
  whf_celem2_1/typ_1p20V_25C/leakage: 6 runs, 0.9 s
  whf_celem2_1/slow_1p08V_125C/leakage: 6 runs, 1.1 s
reused: 88.4 s wall, 460 ngspice runs, 2 ngspice processes started, 87.3 ngspice core-seconds (0.3 loading), load average 1.01
fresh: characterising whf_celem2_1 at typ_1p20V_25C slow_1p08V_125C on 1 worker in build/bench/characterise/fresh, load average 1.01
  whf_celem2_1/typ_1p20V_25C/delay/a_rise_from_a0b1_y0: 49 runs, 23.1 s
  whf_celem2_1/typ_1p20V_25C/delay/a_fall_from_a1b0_y1: 49 runs, 25.9 s
  whf_celem2_1/typ_1p20V_25C/delay/b_rise_from_a1b0_y0: 49 runs, 23.7 s
  whf_celem2_1/typ_1p20V_25C/delay/b_fall_from_a0b1_y1: 49 runs, 21.1 s
  whf_celem2_1/slow_1p08V_125C/delay/a_rise_from_a0b1_y0: 49 runs, 22.1 s
  whf_celem2_1/slow_1p08V_125C/delay/a_fall_from_a1b0_y1: 49 runs, 19.9 s
  whf_celem2_1/slow_1p08V_125C/delay/b_rise_from_a1b0_y0: 49 runs, 23.3 s
  whf_celem2_1/slow_1p08V_125C/delay/b_fall_from_a0b1_y1: 49 runs, 21.6 s
  whf_celem2_1/typ_1p20V_25C/passive/a_rise_from_agree0: 7 runs, 3.1 s
  whf_celem2_1/typ_1p20V_25C/passive/a_fall_from_agree1: 7 runs, 2.9 s
  whf_celem2_1/typ_1p20V_25C/passive/b_rise_from_agree0: 7 runs, 2.9 s
  whf_celem2_1/typ_1p20V_25C/passive/b_fall_from_agree1: 7 runs, 2.5 s
  whf_celem2_1/slow_1p08V_125C/passive/a_rise_from_agree0: 7 runs, 3.1 s
  whf_celem2_1/slow_1p08V_125C/passive/a_fall_from_agree1: 7 runs, 2.4 s
  whf_celem2_1/slow_1p08V_125C/passive/b_rise_from_agree0: 7 runs, 3.2 s
  whf_celem2_1/slow_1p08V_125C/passive/b_fall_from_agree1: 7 runs, 2.7 s
  whf_celem2_1/typ_1p20V_25C/leakage: 6 runs, 1.6 s
  whf_celem2_1/slow_1p08V_125C/leakage: 6 runs, 2.2 s
fresh: 207.4 s wall, 460 ngspice runs, 460 ngspice processes started, 195.2 ngspice core-seconds (107.5 loading), load average 1.01
bench: wall time fresh over reused 2.34, 0.451 s against 0.192 s a run
bench: delay identical at every table point
bench: transition identical at every table point
bench: energy identical at every table point
bench: delay and transition tables agree within 0.1 %
```

Note that the ratio depends on the load of the machine. Two earlier runs overlapped other
simulations on the same machine and gave 1.76 and 1.99, with the reused way taking 167 s
and 129 s. Compare only runs made on a quiet machine.
