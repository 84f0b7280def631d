"""Placement recipe of whf_srdnu_1."""

from whichfirst.recipe import BREAK, PIN

# P and N device of each column, left to right; each pre-latch chain holds the
# series stacks of two gates and the parallel PMOS of the two gates after them
COLUMNS = [
    PIN("S_N"), PIN("R_N"),
    ("MP1F", "MN7F"), ("MP1S", "MN7S"), ("MP2S", "MN8S"), ("MP2F", "MN8F"),
    BREAK,
    ("MP8F", "MN6F"), ("MP8S", "MN6S"), ("MP7S", "MN5S"), ("MP7F", "MN5F"),
    BREAK,
    ("MP3F", "MN1F"), ("MP3S", "MN1S"), ("MP4S", "MN2S"), ("MP4F", "MN2F"),
    BREAK,
    ("MP5F", "MN3F"), ("MP5S", "MN3S"), ("MP6S", "MN4S"), ("MP6F", "MN4F"),
    BREAK,
    ("MPB.0", "MNB.0"), ("MPB.1", "MNB.1"), ("MPF", "MNF"), ("MPFS", "MNFS"),
    BREAK,
    ("MPA.1", "MNA.1"), ("MPA.0", "MNA.0"), ("MPKA", "MNKA"), ("MPKWA", "MNKWA"), ("MPKWB", "MNKWB"),
    ("MPKB", "MNKB"),
    BREAK,
    ("MPKI", "MNKI"), ("MPQ.0", "MNQ.0"), ("MPQ.1", "MNQ.1"), ("MPNI", "MNNI"),
    BREAK,
    ("MPQN.0", "MNQN.0"), ("MPQN.1", "MNQN.1"),
]

# the inner stack's midpoints lie on both sides of the first Q3 finger
LEFT = {"MPB.0": "PM", "MNB.0": "NM"}

# gate contact level of each column, counted from the lowest level between the rows
PADS = {
    "MP1F": 1, "MP1S": 0, "MP2S": 3, "MP2F": 3,
    "MP8F": 2, "MP8S": 3, "MP7S": 0, "MP7F": 1,
    "MP3F": 0, "MP3S": 0, "MP4S": 3, "MP4F": 1,
    "MP5F": 3, "MP5S": 0, "MP6S": 3, "MP6F": 2,
    "MPB.0": 1, "MPF": 2, "MPFS": 1,
    "MPKA": 0, "MPKWB": 0, "MPKB": 1,
    "MPKI": 0, "MPQN.0": 0,
}

# gates joined in poly under the wires
JOINS = [
    ("MPB.0", "MPB.1", 1),
    ("MPA.1", "MPA.0", 0), ("MPA.0", "MPKA", 0), ("MPKWA", "MPKWB", 0),
    ("MPKI", "MPQ.0", 0), ("MPQ.0", "MPQ.1", 0), ("MPQ.1", "MPNI", 0),
    ("MPQN.0", "MPQN.1", 0),
]

# R_N is led down into the N row and S_N up into the P row, where second metal joins them
BARS = [("MP1S", "n"), ("MP2S", "p"), ("MP8S", "p"), ("MP7S", "n"),
        ("MP3S", "n"), ("MP4S", "p"), ("MP5S", "n"), ("MP6S", "p")]

# a node's P contact is led down, and its N contact in the next chain up, to the level of its wire
DROPS = [
    ("NQ4", "MN7F", None, 2), ("NQ1", "MP1F", 3, None), ("Q1", "MP2S", 0, None), ("Q4", "MN8F", None, 3),
    ("Q3", "MN6F", None, 1), ("Q4", "MP8F", 3, None), ("NQ4", "MP7S", 2, None), ("NQ3", "MN5F", None, 2),
    ("NQ1", "MN1F", None, 3), ("NQ2", "MP3F", 1, None), ("Q2", "MP4S", 3, None), ("Q1", "MN2F", None, 0),
    ("NQ2", "MN3F", None, 1), ("NQ3", "MP5F", 2, None), ("Q3", "MP6S", 1, None), ("Q2", "MN4F", None, 3),
]

# wires between the rows: net, level, layer and the columns they may reach
WIRES = [
    ("NQ1", 3, "Metal2"),
    ("NQ2", 1, "Metal1"),
    ("NQ3", 2, "Metal2"),
    ("NQ4", 2, "Metal2"),
    ("Q1", 0, "Metal2"),
    ("Q2", 3, "Metal2"),
    ("Q3", 1, "Metal2"),
    ("Q4", 1, "Metal2"),
    ("Q4", 3, "Metal1"),
    ("CN", 2, "Metal1", "MPB.0", "MPF"),
    ("CN", 2, "Metal2", "MPF", "MPKWB"),
    ("CN", 0, "Metal2", "MPKWA", "MPKI"),
    ("CNB", 0, "Metal1", "MPKWB", "MPKI"),
    ("QNI", 0, "Metal1"),
]

# second-metal wires inside a row: the set and reset inputs and the C-element's stack midpoints
ROW_WIRES = [("S_N", "p"), ("R_N", "n"), ("PM", "p"), ("NM", "n")]

PINS = {"S_N": ("slot", "p"), "R_N": ("slot", "n"), "Q": "MPQ.0", "Q_N": "MPQN.0"}
