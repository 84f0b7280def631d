"""Placement recipe of the split-gate test cell."""

# column 0 is split, column 1 has one gate
COLUMNS = [("MP1", "MN1"), ("MP2", "MN2")]

# (P level, N level) of the split gate, one level for the other
PADS = {0: (2, 0), 1: 2}

# join both A contacts on Metal2
WIRES = [("A", 2)]

PINS = {"A": ("column", 1), "B": ("pad", (0, "n")), "Y": ("boundary", 1)}
