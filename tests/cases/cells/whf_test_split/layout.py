"""Placement recipe of the split-gate test cell."""

from whichfirst.recipe import BREAK

# MP1 and MN1 share a column with A on the PMOS and B on the NMOS; Y lies at both cell ends
COLUMNS = [("MP1", "MN1"), BREAK, ("MP2", "MN2")]
LEFT = {"MP1": "Y", "MN1": "Y", "MP2": "VDD", "MN2": "VSS"}

# two levels for the split gate, one for the other column
PADS = {"MP1": 2, "MN1": 0, "MP2": 2}

# A joins both gates on Metal1 across the supply contacts, and Y joins both cell ends below it
WIRES = [("A", 2, "Metal1"), ("Y", 1, "Metal1")]

PINS = {"A": ("MP2", "up"), "B": "MN1", "Y": "MP2"}
