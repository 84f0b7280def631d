"""Figures of the Liberty files that the sign-off command does not simulate again."""

import subprocess

import pytest

from whichfirst import libparse

CELL = "whf_srdnu_1"
CORNER = "typ_1p20V_25C"
VDD = 1.2
RAMP = 18.6e-12 / 0.6
LOAD = 1e-15
NODES = ("q1", "q2", "q3", "q4", "nq1", "nq2", "nq3", "nq4")

# Deck of copies of the latch, each with its own supply and inputs, in one transient.
# Node levels at the end and the supply currents are printed for each copy.
DECK = """* {cell} figures beside the Liberty file, written apart from the characteriser
.lib {models} mos_tt
.temp 25
.include {netlist}
.option method=gear
{copies}
.tran 2p {stop} 0 5p
.control
run
{measures}
.endc
.end
"""


@pytest.fixture(scope="module")
def netlist(root):
    path = root / "build" / "extracted" / f"{CELL}.spice"
    if not path.is_file():
        subprocess.run(["signoff", "extract", "signoff/whichfirst.toml", CELL], cwd=root,
                       check=True, timeout=600)
    assert path.is_file(), f"{path}: signoff extract wrote no netlist"
    return path


@pytest.fixture(scope="module")
def library(root):
    return libparse.parse(root / "views" / "lib" / f"whichfirst_{CORNER}.lib")


def pin_of(library, pin):
    return libparse.pins(libparse.find_cell(library, CELL))[pin]


def constraint(library, kind):
    """First value of the S_N constraint against R_N of that kind, in seconds."""
    for group in pin_of(library, "S_N").find("timing"):
        if group.attribute("timing_type") == kind:
            table = libparse.read_table(group.find("rise_constraint")[0], library)
            return table.first * 1e-9
    raise AssertionError(f"no {kind} of S_N in the Liberty file")


def arc(library, pin, related, table, when=None, kind="timing"):
    for group in pin_of(library, pin).find(kind):
        if group.attribute("related_pin") == related and group.attribute("when") == when:
            found = group.find(table)
            if found:
                return libparse.read_table(found[0], library).first
    raise AssertionError(f"no {table} of {related} to {pin} when {when}")


def copy(name, s_n, r_n):
    """A latch with its own supply, inputs as (time, level) corners and 1 fF loads."""
    def source(node, corners):
        points = " ".join(f"{t:.6g} {level * VDD:g}" for t, level in corners)
        return f"V{node}_{name} {node}_{name} 0 PWL({points})"
    return "\n".join([
        f"VDD_{name} vdd_{name} 0 {VDD}",
        source("s_n", s_n), source("r_n", r_n),
        f"X{name} s_n_{name} r_n_{name} q_{name} q_n_{name} vdd_{name} 0 {CELL}",
        f"CQ_{name} q_{name} 0 {LOAD}", f"CQN_{name} q_n_{name} 0 {LOAD}"])


def levels(name, at):
    lines = [f"meas tran {name}_{node} FIND v(x{name}.{node}) AT={at:.6g}" for node in NODES]
    lines += [f"meas tran {name}_q FIND v(q_{name}) AT={at:.6g}",
              f"meas tran {name}_idd FIND i(vdd_{name}) AT={at:.6g}"]
    return lines


def names(name):
    return [f"{name}_{node}" for node in (*NODES, "q", "idd")]


def holds(figures, name, q):
    """Every node at the rails of stored state q, and the supply at rest (below 1 uA)."""
    wanted = {node: (q if node.startswith("q") else 1 - q) for node in (*NODES, "q")}
    at_rails = all(abs(figures[f"{name}_{node}"] - level * VDD) <= 0.1 * VDD
                   for node, level in wanted.items())
    return at_rails and abs(figures[f"{name}_idd"]) < 1e-6


def release(first, second, gap, start=1e-9):
    """Both inputs low, then first rises gap before second (50% points)."""
    low = [(0, 0), (start, 0), (start + RAMP, 1)]
    later = [(0, 0), (start + gap, 0), (start + gap + RAMP, 1)]
    if gap < 0:
        low, later = ([(0, 0), (start - gap, 0), (start - gap + RAMP, 1)],
                      [(0, 0), (start, 0), (start + RAMP, 1)])
    return {first: low, second: later}


def short_of(value):
    """A point on the failing side, far enough that a factor of 2 in value lands there."""
    return value - max(abs(value) / 2, 4e-12)


def test_recovery_and_removal_at_the_first_point(netlist, library, independent_deck, tmp_path):
    recovery = constraint(library, "recovery_rising")
    removal = constraint(library, "removal_rising")
    print(f"Liberty: recovery {recovery * 1e12:.2f} ps, removal {removal * 1e12:.2f} ps")

    # Recovery: S_N rises that long before R_N, so the reset has the last word
    # Removal: S_N rises that long after R_N, so the set has the last word
    cases = {"rec_met": ("S_N", "R_N", recovery + 2e-12),
             "rec_short": ("S_N", "R_N", short_of(recovery)),
             "rem_met": ("R_N", "S_N", removal + 2e-12),
             "rem_short": ("R_N", "S_N", short_of(removal))}
    copies, measures, wanted = [], [], []
    for name, (first, second, gap) in cases.items():
        edges = release(first, second, gap)
        copies.append(copy(name, edges["S_N"], edges["R_N"]))
        measures += levels(name, 4e-9)
        wanted += names(name)
    figures = independent_deck(DECK, tmp_path, CORNER, wanted, cell=CELL, netlist=netlist,
                               copies="\n".join(copies), stop="4.01n",
                               measures="\n".join(measures))
    for name in cases:
        print(name, " ".join(f"{node}={figures[f'{name}_{node}']:.3f}" for node in NODES))

    assert holds(figures, "rec_met", 0), "recovery met, yet the reset did not finish"
    assert not holds(figures, "rec_short", 0), "the reset finished well short of recovery"
    assert holds(figures, "rem_met", 1), "removal met, yet the set did not finish"
    assert not holds(figures, "rem_short", 1), "the set finished well short of removal"


def test_set_released_under_reset(netlist, library, independent_deck, tmp_path):
    delay_q = arc(library, "Q", "S_N", "cell_fall", when="!R_N") * 1e-9
    delay_q_n = arc(library, "Q_N", "S_N", "cell_rise", when="!R_N") * 1e-9
    print(f"Liberty: S_N rising under R_N low, Q falls in {delay_q * 1e12:.2f} ps, "
          f"Q_N rises in {delay_q_n * 1e12:.2f} ps")

    # Both low, then S_N alone rises
    start = 1e-9
    copies = copy("r", [(0, 0), (start, 0), (start + RAMP, 1)], [(0, 0), (1, 0)])
    measures = [f"meas tran q_fall TRIG v(s_n_r) VAL={VDD / 2} RISE=1 TARG v(q_r) "
                f"VAL={VDD / 2} FALL=1",
                f"meas tran q_n_rise TRIG v(s_n_r) VAL={VDD / 2} RISE=1 TARG v(q_n_r) "
                f"VAL={VDD / 2} RISE=1"]
    figures = independent_deck(DECK, tmp_path, CORNER, ["q_fall", "q_n_rise"], cell=CELL,
                               netlist=netlist, copies=copies, stop="3n",
                               measures="\n".join(measures))
    print(f"plain deck: {figures['q_fall'] * 1e12:.2f} ps and {figures['q_n_rise'] * 1e12:.2f} ps")

    assert figures["q_fall"] == pytest.approx(delay_q, rel=0.02, abs=2e-12)
    assert figures["q_n_rise"] == pytest.approx(delay_q_n, rel=0.02, abs=2e-12)


def test_set_energy_on_q(netlist, library, independent_deck, tmp_path):
    energy = arc(library, "Q", "S_N", "rise_power", kind="internal_power") * 1e-12
    print(f"Liberty: internal energy of S_N falling, on Q, {energy * 1e15:.3f} fJ")

    # Write the stored 0 by a reset pulse, or hold the reset, then S_N falls at 2 ns
    start, stop = 2e-9, 4e-9
    fall = [(0, 1), (start, 1), (start + RAMP, 0)]
    copies = "\n".join([copy("h", fall, [(0, 0), (0.5e-9, 0), (0.5e-9 + RAMP, 1)]),
                        copy("z", fall, [(0, 0), (1, 0)])])
    measures = []
    for name in "hz":
        measures += [f"meas tran {name}_leak FIND i(vdd_{name}) AT={start - 0.1e-9:.6g}",
                     f"meas tran {name}_charge INTEG i(vdd_{name}) FROM={start:.6g} "
                     f"TO={stop:.6g}",
                     f"meas tran {name}_delay TRIG v(s_n_{name}) VAL={VDD / 2} FALL=1 "
                     f"TARG v(q_{name}) VAL={VDD / 2} RISE=1"]
    wanted = [f"{name}_{figure}" for name in "hz" for figure in ("leak", "charge", "delay")]
    figures = independent_deck(DECK, tmp_path, CORNER, wanted, cell=CELL, netlist=netlist,
                               copies=copies, stop=f"{stop * 1e9:g}n",
                               measures="\n".join(measures))

    # The Liberty table holds the slower start; Q's load is charged, Q_N's discharged
    slower = max("hz", key=lambda name: figures[f"{name}_delay"])
    supply = -figures[f"{slower}_charge"] * VDD
    leakage = -figures[f"{slower}_leak"] * VDD * (stop - start)
    internal = supply - leakage - LOAD * VDD ** 2
    print(f"plain deck, from {'the stored 0' if slower == 'h' else 'the held reset'}: supply "
          f"{supply * 1e15:.3f} fJ, leakage {leakage * 1e15:.4f} fJ, internal "
          f"{internal * 1e15:.3f} fJ")

    assert internal == pytest.approx(energy, rel=0.1)
