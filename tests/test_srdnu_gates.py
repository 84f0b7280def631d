# whf_srdnu_1 gate structure

from pathlib import Path

import pytest

from whichfirst import cdl

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "template.toml"
CELL = "whf_srdnu_1"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.cdl"
CASES = ROOT / "tests" / "cases"
RAILS = ("VDD", "VSS")

# gate, output node, set or reset input, PMOS feedback, NMOS feedback
GATES = [
    ("G1", "NQ1", "R_N", "Q4", "Q1"),
    ("G2", "Q1", "S_N", "NQ1", "NQ2"),
    ("G3", "NQ2", "R_N", "Q1", "Q2"),
    ("G4", "Q2", "S_N", "NQ2", "NQ3"),
    ("G5", "NQ3", "R_N", "Q2", "Q3"),
    ("G6", "Q3", "S_N", "NQ3", "NQ4"),
    ("G7", "NQ4", "R_N", "Q3", "Q4"),
    ("G8", "Q4", "S_N", "NQ4", "NQ1"),
]

# one fault of each kind that the gate check takes, and the problem it must give
GATE_EDITS = [
    ({"MP6S": {"s": "VSS"}}, "G6 (Q3): PMOS MP6S joins the node to VSS, not to VDD"),
    ({"MP6S": {"s": "VSS"}}, "G6 (Q3): 1 PMOS from VDD (MP6F), not two in parallel"),
    ({"MP1F": {"g": "R_N"}}, "G1 (NQ1): set/reset input R_N drives more than one PMOS (MP1F, MP1S)"),
    ({"MN8F": {"s": "VSS"}, "MN8S": None}, "G8 (Q4): NMOS MN8F joins the node straight to VSS, with no series NMOS"),
    ({"MNX": {"d": "MID7", "g": "R_N", "s": "VSS", "b": "VSS", "type": "sg13_lv_nmos"}},
     "G7 (NQ4): midpoint MID7 under NMOS MN7F reaches VSS through 2 NMOS (MN7S, MNX), not one"),
    ({"MPKI": {"g": "MID2"}}, "G2 (Q1): midpoint MID2 also reaches the gate or bulk of MPKI"),
    ({"MPKA": {"s": "MID4"}}, "G4 (Q2): midpoint MID4 under NMOS MN4F also carries MPKA"),
]

# C-element node and its inputs
NODE = "CN"
OUTER = "Q1"
INNER = "Q3"


def is_pmos(device):
    return "pmos" in device["type"]


def kind(device):
    return "PMOS" if is_pmos(device) else "NMOS"


def other_end(device, node):
    return device["s"] if device["d"] == node else device["d"]


def on_channel(devices, node):
    return [device for device in devices.values() if node in (device["d"], device["s"])]


def names(found):
    return ", ".join(sorted(device["name"] for device in found)) or "none"


def input_problems(label, found, polarity, roles):
    """Problems unless each input of roles drives exactly one device of found and no device takes another."""
    problems = []
    gates = [device["g"] for device in found]
    for net, role in roles.items():
        if net not in gates:
            problems.append(f"{label}: {role} {net} drives no {polarity} of the gate ({names(found)})")
        elif gates.count(net) > 1:
            problems.append(f"{label}: {role} {net} drives more than one {polarity} ({names(found)})")
    for device in found:
        if device["g"] not in roles:
            problems.append(f"{label}: {polarity} {device['name']} is gated by {device['g']}, "
                            f"not by {' or '.join(roles)}")
    return problems


def gate_problems(schematic, gate, output, drive, pmos_feedback, nmos_feedback):
    """Problems of one pre-latch gate against its row of the gate table."""
    devices = schematic["devices"]
    label = f"{gate} ({output})"
    problems = []

    # Sort the devices on the node
    on_output = on_channel(devices, output)
    pull_ups = [device for device in on_output if is_pmos(device) and other_end(device, output) == "VDD"]
    tops = [device for device in on_output if not is_pmos(device)]
    for device in on_output:
        if device not in pull_ups and device not in tops:
            problems.append(f"{label}: PMOS {device['name']} joins the node to "
                            f"{other_end(device, output)}, not to VDD")
    if len(pull_ups) != 2:
        problems.append(f"{label}: {len(pull_ups)} PMOS from VDD ({names(pull_ups)}), not two in parallel")

    # Follow the NMOS stack through its midpoint
    pull_downs = list(tops)
    if len(tops) != 1:
        problems.append(f"{label}: {len(tops)} NMOS on the node ({names(tops)}), not one at the top of a stack")
    else:
        top = tops[0]
        middle = other_end(top, output)
        if middle in RAILS:
            problems.append(f"{label}: NMOS {top['name']} joins the node straight to {middle}, "
                            f"with no series NMOS")
        elif middle in schematic["ports"]:
            problems.append(f"{label}: midpoint {middle} under NMOS {top['name']} is a pin")
        else:
            below = [device for device in on_channel(devices, middle) if device is not top]
            bottoms = [device for device in below
                       if not is_pmos(device) and other_end(device, middle) == "VSS"]
            others = [device for device in below if device not in bottoms]
            pull_downs += bottoms
            if not bottoms:
                problems.append(f"{label}: midpoint {middle} under NMOS {top['name']} reaches VSS through no NMOS")
            elif len(bottoms) > 1:
                problems.append(f"{label}: midpoint {middle} under NMOS {top['name']} reaches VSS through "
                                f"{len(bottoms)} NMOS ({names(bottoms)}), not one")
            if others:
                problems.append(f"{label}: midpoint {middle} under NMOS {top['name']} also carries {names(others)}")
            gated = [device for device in devices.values() if middle in (device["g"], device["b"])]
            if gated:
                problems.append(f"{label}: midpoint {middle} also reaches the gate or bulk of {names(gated)}")

    # Check the inputs of each half
    problems += input_problems(label, pull_ups, "PMOS",
                               {drive: "set/reset input", pmos_feedback: "PMOS feedback"})
    problems += input_problems(label, pull_downs, "NMOS",
                               {drive: "set/reset input", nmos_feedback: "NMOS feedback"})
    return problems


def prelatch_problems(schematic):
    problems = []
    for row in GATES:
        problems += gate_problems(schematic, *row)
    return problems


def inverter(schematic, output):
    """Devices and input of the inverter that drives output, or a problem."""
    found = on_channel(schematic["devices"], output)
    pull_ups = [device for device in found if is_pmos(device) and other_end(device, output) == "VDD"]
    pull_downs = [device for device in found if not is_pmos(device) and other_end(device, output) == "VSS"]
    inputs = {device["g"] for device in found}
    if not pull_ups or not pull_downs or len(pull_ups) + len(pull_downs) != len(found) or len(inputs) != 1:
        return found, None, f"{output} is not driven by one inverter ({names(found)})"
    return found, inputs.pop(), None


def output_problems(schematic):
    """Q from one inverter on CN, and Q_N from its own two-inverter chain on CN."""
    problems = []

    # Check Q
    found, source, problem = inverter(schematic, "Q")
    if problem:
        problems.append(problem)
    elif source != NODE:
        problems.append(f"Q inverter ({names(found)}) takes {source}, not {NODE}")

    # Walk the Q_N chain back to CN
    last, middle, problem = inverter(schematic, "Q_N")
    if problem:
        return problems + [problem]
    chain = list(last)
    if middle in (NODE, "Q") or middle in RAILS:
        problems.append(f"last Q_N inverter ({names(last)}) takes {middle}, not the output of a first inverter")
    else:
        first, source, problem = inverter(schematic, middle)
        chain += first
        if problem:
            problems.append(f"first Q_N inverter: {problem}")
        elif source != NODE:
            problems.append(f"first Q_N inverter ({names(first)}) takes {source}, not {NODE}")

    # Keep Q off the chain
    for device in chain:
        if device["g"] == "Q":
            problems.append(f"{kind(device)} {device['name']} on the Q_N chain is gated by Q")
    return problems


def stack(schematic, pmos):
    """Inner and outer device of the C-element stack of one polarity, or None."""
    devices = schematic["devices"]
    rail = "VDD" if pmos else "VSS"
    for inner in on_channel(devices, NODE):
        middle = other_end(inner, NODE)
        if is_pmos(inner) != pmos or middle in RAILS:
            continue
        for outer in on_channel(devices, middle):
            if (outer is not inner and is_pmos(outer) == pmos and other_end(outer, middle) == rail
                    and {inner["g"], outer["g"]} == {OUTER, INNER}):
                return inner, outer, middle
    return None


def celement_problems(schematic):
    """Stacks on Q1 (outer) and Q3 (inner), each Schmitt feedback device cut by Q3."""
    devices = schematic["devices"]
    problems = []
    for pmos in (True, False):
        polarity = "PMOS" if pmos else "NMOS"
        found = stack(schematic, pmos)
        if found is None:
            problems.append(f"C-element: no {polarity} stack on {NODE} gated by {OUTER} and {INNER}")
            continue
        inner, outer, middle = found

        # Check the order of the inputs
        if inner["g"] != INNER:
            problems.append(f"C-element: inner {polarity} {inner['name']} on {NODE} is gated by "
                            f"{inner['g']}, not by the inner input {INNER}")
        if outer["g"] != OUTER:
            problems.append(f"C-element: outer {polarity} {outer['name']} is gated by "
                            f"{outer['g']}, not by the outer input {OUTER}")

        # Find the feedback device on the midpoint
        feedback = [device for device in on_channel(devices, middle)
                    if device not in (inner, outer) and is_pmos(device) == pmos and device["g"] == NODE]
        if not feedback:
            problems.append(f"C-element: no {polarity} Schmitt feedback gated by {NODE} on {middle}")

        # Require a series device gated by the inner input
        for device in feedback:
            far = other_end(device, middle)
            series = [other for other in on_channel(devices, far) if other is not device]
            if far in RAILS:
                problems.append(f"C-element: feedback {polarity} {device['name']} joins {middle} straight "
                                f"to {far}, with no series device gated by {INNER}")
            elif not series or any(other["g"] != INNER for other in series):
                problems.append(f"C-element: feedback {polarity} {device['name']} has {names(series)} "
                                f"in series, not a device gated by {INNER}")
    return problems


def edited(schematic, changes):
    """A copy of schematic with device fields changed, a device added or one removed (None)."""
    devices = {name: dict(device) for name, device in schematic["devices"].items()}
    for name, fields in changes.items():
        if fields is None:
            del devices[name]
        else:
            devices[name] = dict(devices.get(name, {"name": name}), **fields)
    return dict(schematic, devices=devices)


def read(path):
    return cdl.read(path, CELL, TEMPLATE)


def case(name):
    return read(CASES / f"{CELL}_{name}.cdl")


@pytest.fixture(scope="module")
def schematic():
    return read(SCHEMATIC)


# Cell as drawn

def driven_nodes(schematic):
    """{node: set or reset input} of every node that a PMOS gated by S_N or R_N pulls up, read from the schematic."""
    found = {}
    for device in schematic["devices"].values():
        if is_pmos(device) and device["g"] in ("S_N", "R_N") and "VDD" in (device["s"], device["d"]):
            found.setdefault(other_end(device, "VDD"), set()).add(device["g"])
    return found


def table_problems(schematic):
    """Problems unless the gate table names exactly the pre-latch nodes of the schematic and their inputs."""
    table = {output: drive for _, output, drive, _, _ in GATES}
    problems = []
    for node, drives in sorted(driven_nodes(schematic).items()):
        if node not in table:
            problems.append(f"{node} is pulled up by {' and '.join(sorted(drives))} but has no row in the table")
        elif drives != {table[node]}:
            problems.append(f"{node} is pulled up by {' and '.join(sorted(drives))}, the table says {table[node]}")
    for node in sorted(set(table) - set(driven_nodes(schematic))):
        problems.append(f"{node} has a row in the table but no PMOS gated by S_N or R_N")
    outputs = set(table)
    for gate, output, _, pmos_feedback, nmos_feedback in GATES:
        if pmos_feedback not in outputs or nmos_feedback not in outputs or pmos_feedback == nmos_feedback:
            problems.append(f"{gate}: feedback {pmos_feedback} and {nmos_feedback} are not two pre-latch nodes")
    return problems


def test_gate_table_covers_the_prelatch(schematic):
    for node, drives in sorted(driven_nodes(schematic).items()):
        print(f"{node}: pulled up by {' and '.join(sorted(drives))}")
    assert sorted(driven_nodes(schematic)) == sorted(f"{prefix}Q{k}" for prefix in ("", "N") for k in range(1, 5))
    assert table_problems(schematic) == []


@pytest.mark.parametrize("changes, problem", [
    ({"MP2S": {"g": "R_N"}}, "Q1 is pulled up by R_N, the table says S_N"),
    ({"MPX": {"d": "CN", "g": "S_N", "s": "VDD", "b": "VDD", "type": "sg13_lv_pmos"}},
     "CN is pulled up by S_N but has no row in the table"),
    ({"MP7S": None}, "NQ4 has a row in the table but no PMOS gated by S_N or R_N"),
])
def test_gate_table_check_sees_the_schematic(schematic, changes, problem):
    problems = table_problems(edited(schematic, changes))
    print(problems)
    assert problem in problems


@pytest.mark.parametrize("row", GATES, ids=[row[0] for row in GATES])
def test_gate_matches_the_table(schematic, row):
    problems = gate_problems(schematic, *row)
    print(f"{row[0]} ({row[1]}): {problems or 'as in the table'}")
    assert problems == []


def test_prelatch_gates_share_no_device(schematic):
    used = []
    for _, output, *_ in GATES:
        top = [device for device in on_channel(schematic["devices"], output) if not is_pmos(device)]
        middle = other_end(top[0], output)
        used += [device["name"] for device in on_channel(schematic["devices"], output)]
        used += [device["name"] for device in on_channel(schematic["devices"], middle) if device is not top[0]]
    print(f"pre-latch: {len(used)} devices in {len(GATES)} gates")
    assert len(used) == 4 * len(GATES)
    assert len(set(used)) == len(used)


def test_qn_has_its_own_chain_from_cn(schematic):
    problems = output_problems(schematic)
    print(f"outputs: {problems or 'Q and Q_N each from CN'}")
    assert problems == []


def test_celement_feedback_is_cut_by_the_inner_input(schematic):
    problems = celement_problems(schematic)
    print(f"C-element: {problems or 'stacks and feedback as required'}")
    assert problems == []


# Faulty copies

def test_swapped_feedback_names_g3_only():
    problems = prelatch_problems(case("feedback_swapped"))
    print("\n".join(problems))
    assert problems
    assert all(problem.startswith("G3 (NQ2): ") for problem in problems)
    assert "G3 (NQ2): PMOS feedback Q1 drives no PMOS of the gate (MP3F, MP3S)" in problems
    assert "G3 (NQ2): PMOS MP3F is gated by Q2, not by R_N or Q1" in problems
    assert "G3 (NQ2): NMOS feedback Q2 drives no NMOS of the gate (MN3F, MN3S)" in problems
    assert "G3 (NQ2): NMOS MN3F is gated by Q1, not by R_N or Q2" in problems


@pytest.mark.parametrize("changes, problem", GATE_EDITS, ids=[problem.split(": ")[1] for _, problem in GATE_EDITS])
def test_gate_edit_is_caught(schematic, changes, problem):
    problems = prelatch_problems(edited(schematic, changes))
    print("\n".join(problems))
    assert problem in problems


def test_swapped_feedback_leaves_the_rest_alone():
    faulty = case("feedback_swapped")
    assert output_problems(faulty) == [] and celement_problems(faulty) == []
    print("feedback_swapped: outputs and C-element pass")


def test_qn_from_q_names_the_first_inverter():
    faulty = case("qn_from_q")
    problems = output_problems(faulty)
    print("\n".join(problems))
    assert "first Q_N inverter (MNNI, MPNI) takes Q, not CN" in problems
    assert "PMOS MPNI on the Q_N chain is gated by Q" in problems
    assert "NMOS MNNI on the Q_N chain is gated by Q" in problems
    assert prelatch_problems(faulty) == [] and celement_problems(faulty) == []


def test_qn_from_the_q_pin_is_caught(schematic):
    problems = output_problems(edited(schematic, {"MPQN": {"g": "Q"}, "MNQN": {"g": "Q"}}))
    print("\n".join(problems))
    assert "last Q_N inverter (MNQN, MPQN) takes Q, not the output of a first inverter" in problems
    assert "PMOS MPQN on the Q_N chain is gated by Q" in problems


def test_qn_on_cn_alone_is_caught(schematic):
    problems = output_problems(edited(schematic, {"MPQN": {"g": NODE}, "MNQN": {"g": NODE}}))
    print("\n".join(problems))
    assert "last Q_N inverter (MNQN, MPQN) takes CN, not the output of a first inverter" in problems


def test_missing_device_names_g5():
    problems = prelatch_problems(case("missing_device"))
    print("\n".join(problems))
    assert problems
    assert all(problem.startswith("G5 (NQ3): ") for problem in problems)
    assert "G5 (NQ3): midpoint MID5 under NMOS MN5F reaches VSS through no NMOS" in problems
    assert "G5 (NQ3): set/reset input R_N drives no NMOS of the gate (MN5F)" in problems


def test_uncut_feedback_names_the_device():
    faulty = case("feedback_uncut")
    problems = celement_problems(faulty)
    print("\n".join(problems))
    assert problems == ["C-element: feedback NMOS MNF joins NM straight to VDD, with no series device gated by Q3"]
    assert prelatch_problems(faulty) == [] and output_problems(faulty) == []


def test_uncut_feedback_on_a_tied_gate_is_caught(schematic):
    problems = celement_problems(edited(schematic, {"MPFS": {"g": "VSS"}}))
    print("\n".join(problems))
    assert problems == ["C-element: feedback PMOS MPF has MPFS in series, not a device gated by Q3"]


def test_swapped_celement_inputs_name_the_stack():
    faulty = case("celem_inputs_swapped")
    problems = celement_problems(faulty)
    print("\n".join(problems))
    assert "C-element: inner PMOS MPB on CN is gated by Q1, not by the inner input Q3" in problems
    assert "C-element: outer PMOS MPA is gated by Q3, not by the outer input Q1" in problems
    assert all("NMOS" not in problem for problem in problems)


def test_garbled_file_is_refused():
    path = CASES / f"{CELL}_garbled.cdl"
    with pytest.raises(cdl.CdlError) as refused:
        read(path)
    print(f"garbled: {refused.value}")
    assert "device MN5F" in str(refused.value)


@pytest.mark.parametrize("name", ["feedback_swapped", "qn_from_q", "missing_device", "feedback_uncut",
                                  "celem_inputs_swapped", "garbled"])
def test_case_says_it_is_a_faulty_copy(name):
    first = (CASES / f"{CELL}_{name}.cdl").read_text().splitlines()[0]
    print(f"{name}: {first}")
    assert first.startswith("* Deliberate faulty copy of whf_srdnu_1 written for tests/test_srdnu_gates.py: ")
