"""Placement recipe of the two-finger test cell."""

# one finger of each device a column, with Y shared between them
COLUMNS = [("MP.0", "MN.0"), ("MP.1", "MN.1")]

PADS = {"MP.0": 1}

# both gates joined in poly under the Y contact
JOINS = [("MP.0", "MP.1", 1)]

PINS = {"A": "MP.0", "Y": "MP.0"}
