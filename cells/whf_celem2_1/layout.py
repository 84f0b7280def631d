"""Placement recipe of whf_celem2_1."""

from whichfirst.recipe import BREAK

# P and N device of each column, left to right
COLUMNS = [
    ("MPY", "MNY"), ("MPKI", "MNKI"),
    BREAK,
    ("MPKB", "MNKB"), ("MPKWB", "MNKWB"), ("MPKWA", "MNKWA"), ("MPKA", "MNKA"), ("MPA.0", "MNA.0"),
    ("MPA.1", "MNA.1"),
    BREAK,
    ("MPB.0", "MNB.0"), ("MPB.1", "MNB.1"), ("MPF", "MNF"), ("MPFS", "MNFS"),
]

# the stack midpoints lie on both sides of the first B finger
LEFT = {"MPB.0": "PM", "MNB.0": "NM"}

# gate contact level of each column, counted from the lowest level between the rows
PADS = {"MPKB": 1, "MPKWB": 0, "MPKA": 2, "MPB.0": 1, "MPB.1": 2, "MPF": 0, "MPFS": 2}

# the CN gates of the output and keeper inverters take CN at the lowest and highest level
BRIDGES = [("MPY", "MPKI", 0), ("MPY", "MPKI", 2)]

# gates joined in poly under the wires
JOINS = [("MPKWB", "MPKWA", 1), ("MPKA", "MPA.0", 1), ("MPA.0", "MPA.1", 1), ("MPB.0", "MPB.1", 0)]

# the keeper's CN contacts leave level 1 free for B
DROPS = [("CN", "MPKWB", 2, 0)]

# wires between the rows: net, level, layer and the columns they may reach
WIRES = [
    ("CN", 2, "Metal2", "MPY", "MPKWA"),
    ("CN", 0, "Metal2", "MPY", "MPKWA"),
    ("CN", 0, "Metal1", "MPKWB", "MPF"),
    ("CNB", 0, "Metal1"),
    ("B", 1, "Metal1"),
    ("B", 2, "Metal1"),
]

# second-metal wires inside a row: the stack midpoints
ROW_WIRES = [("PM", "p"), ("NM", "n")]

PINS = {"Y": "MPY", "A": ("MPKA", "up"), "B": ("MPFS", "up")}
