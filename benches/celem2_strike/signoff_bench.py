#!/usr/bin/env python3
# whf_celem2_1 CN strike bench for signoff

import argparse
import os
import sys

from benches.celem2_strike import strike
from whichfirst import spice

BENCH = "celem2_strike"


def cases():
    """500 fC on CN in both agreeing states."""
    agreeing = [state for state in spice.states(strike.CELL) if state["A"] == state["B"]]
    return tuple(strike.Case(f"{state['A']}{state['B']}", state, "CN", strike.Q_LIMIT)
                 for state in agreeing)


def figures(outcomes):
    keys = sorted(outcome.case.tag for outcome in outcomes)
    expected = sorted(case.tag for case in cases())
    if keys != expected:
        raise ValueError(f"expected one outcome for each of the cases {' '.join(expected)}, "
                         f"got {' '.join(keys)}")
    values = {f"glitch_cn_{outcome.case.tag}_ps": strike.width_ps(outcome) for outcome in outcomes}
    values["glitch_cn_ps_max"] = max(strike.width_ps(outcome) for outcome in outcomes)
    values["upset_cn_cases"] = sum(outcome.upset for outcome in outcomes)
    return values


def measure(run, steps=strike.STEPS):
    """Both cases, each on its own copy of the cell, in one transient."""
    ports = spice.check_ports(run.netlist, strike.CELL, spice.cell_ports(strike.CELL))
    vdd = run.setup.corner.vdd
    body = [f"VDD vdd 0 {vdd:g}"]
    for case in cases():
        body += strike.case_lines(case, ports, vdd)
    text = spice.deck(f"{strike.CELL} strikes on CN, {run.setup.corner.name}", run.setup,
                      [run.netlist], body, steps, strike.T_STOP)
    result = spice.run(run.folder, run.setup, text, "strikes", BENCH, steps, strike.T_STOP,
                       measures=[f"q_{case.tag}" for case in cases()],
                       wave=[name for case in cases() for name in strike.waves(case)])
    print(f"{run.setup.corner.name}: {len(cases())} cases in 1 ngspice run, {result.points} time "
          f"points, {result.seconds:.2f} s", file=sys.stderr, flush=True)
    return [strike.judge(case, case.charge, result.values, result.wave, vdd,
                         run.folder / "strikes.sp") for case in cases()]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"{strike.CELL} CN strike bench, started by signoff as the [[bench]] "
                    f"{BENCH} of signoff/whichfirst.toml. It strikes CN with "
                    f"{strike.Q_LIMIT * 1e15:g} fC in both agreeing states on the netlist and "
                    f"corner that signoff gives, and prints the figures as 'name = value' lines.",
        epilog=f"It reads {', '.join(spice.SIGNOFF_SETTINGS)} from the environment and writes "
               f"its deck, log and waveforms into SIGNOFF_DIR.")
    parser.parse_args(argv)

    try:
        run = spice.signoff_run(os.environ)
        outcomes = measure(run)
        values = figures(outcomes)
    except (OSError, spice.SpiceError, ValueError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr, flush=True)
        return 1
    for outcome in outcomes:
        print(f"{run.setup.corner.name} case {outcome.case.tag}: glitch "
              f"{strike.width_ps(outcome):.1f} ps, {'upset' if outcome.upset else 'held'}, "
              f"injected {outcome.injected * 1e15:+.1f} fC", file=sys.stderr, flush=True)
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
