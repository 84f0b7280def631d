# Strikes on a whf_celem2_1 copy

import math
from dataclasses import dataclass

from whichfirst import spice

CELL = "whf_celem2_1"
NODES = ("CN", "CNB", "Y")

T_STRIKE = 1e-9
T_CHECK = T_STRIKE + 5e-9
T_STOP = 7e-9
T_SETTLE = T_STRIKE - 10e-12
T_MOVE = 200e-12
MOVE = 20e-12
Q_LIMIT = 500e-15
CHARGE_TOLERANCE = 0.005
LOAD = "5f"
STEPS = spice.Steps(fine=2e-12, coarse=50e-12, windows=(spice.strike_window(T_STRIKE),))


@dataclass(frozen=True)
class Case:
    tag: str
    state: spice.State
    node: str
    charge: object

    def level(self):
        """Level of the struck node in the held state."""
        return self.state["CN"] if self.node == "CN" else 1 - self.state["CN"]

    def sign(self):
        """Push the struck node toward the other rail."""
        return 1 if self.level() == 0 else -1

    @property
    def output(self):
        return f"y_{self.tag}"

    @property
    def stored(self):
        return f"x{self.tag}.cn"

    def struck(self):
        return self.output if self.node == "Y" else f"x{self.tag}.{self.node.lower()}"


def start_levels(state):
    """Agreeing inputs that set CN before one input moves to the held state."""
    return {net: 1 - state["CN"] for net in ("A", "B")}


def case_lines(case, ports, vdd, charge=None):
    """A copy of the cell held in the case's state, its load and the strike on its node.
    charge is the struck charge, a number or a parameter, pushed toward the other rail."""
    tag, state = case.tag, case.state
    charge = case.charge if charge is None else charge
    if isinstance(charge, str):
        charge = f"{case.sign()}*{charge}"
    else:
        charge = case.sign() * charge
    nets = {"A": f"a_{tag}", "B": f"b_{tag}", "Y": case.output, "VDD": "vdd", "VSS": "0"}
    starts = start_levels(state)
    lines = [f"* {CELL} {state.label}, strike on {case.node}"]
    for net in ("A", "B"):
        lines.append(spice.ramp(f"{net}_{tag}", nets[net], starts[net] * vdd, state[net] * vdd,
                                T_MOVE, MOVE))
    lines += [spice.instance(tag, CELL, ports, nets), f"C{tag} {case.output} 0 {LOAD}",
              *spice.strike(f"S{tag}", case.struck(), charge, T_STRIKE),
              spice.measure_charge(f"q_{tag}", f"VS{tag}", 0, T_STOP)]
    return lines


def waves(case):
    return [f"v({case.output})", f"v({case.stored})"]


@dataclass
class Outcome:
    case: Case
    charge: float
    injected: float
    upset: bool
    width: float
    final_cn: float


def judge(case, charge, values, wave, vdd, source):
    """Check the injected charge and the held state before the strike, then classify Y."""
    injected = values[f"q_{case.tag}"]
    expected = case.sign() * charge
    if abs(injected - expected) > CHARGE_TOLERANCE * abs(expected) + 1e-18:
        raise spice.SpiceError(f"{source}: {case.tag} took {injected:.4g} C, "
                               f"expected {expected:.4g} C")
    times, output, stored = wave["time"], wave[f"v({case.output})"], wave[f"v({case.stored})"]
    if abs(times[-1] - T_STOP) > 1e-12:
        raise spice.SpiceError(f"{source}: {case.tag} ends at {times[-1]} s, not {T_STOP} s")
    expect_high = case.state["CN"] == 0
    name = f"{source}, {case.tag}"
    if spice.wrong_at(times, output, expect_high, T_SETTLE, vdd, name):
        raise spice.SpiceError(f"{name}: Y not at {1 - case.state['CN']} before the strike")
    if (spice.level_at(times, stored, T_SETTLE, name) > vdd / 2) != bool(case.state["CN"]):
        raise spice.SpiceError(f"{name}: CN not at {case.state['CN']} before the strike")
    return Outcome(case=case, charge=charge, injected=injected,
                   upset=spice.wrong_at(times, output, expect_high, T_CHECK, vdd, name),
                   width=spice.glitch_width(times, output, expect_high, T_STRIKE, T_CHECK, vdd,
                                            name),
                   final_cn=stored[-1])


def width_ps(outcome):
    """Glitch width in ps; one that never returns counts the whole window."""
    if math.isinf(outcome.width):
        return (T_CHECK - T_STRIKE) * 1e12
    return outcome.width * 1e12
