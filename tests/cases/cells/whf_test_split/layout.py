"""Placement recipe of the split-gate test cell."""

# MP1 and MN1 share a column with A on the PMOS and B on the NMOS
COLUMNS = [("MP1", "MN1"), ("MP2", "MN2")]

# two levels for the split gate, one for the other column
PADS = {"MP1": 2, "MN1": 0, "MP2": 2}

# join both A contacts on Metal2
WIRES = [("A", 2)]

PINS = {"A": "MP2", "B": "MN1", "Y": "MP2"}
