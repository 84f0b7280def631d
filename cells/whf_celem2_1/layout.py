"""Placement recipe of whf_celem2_1."""

from whichfirst.recipe import BREAK

# P and N device of each column, left to right
COLUMNS = [
    ("MPY", "MNY"), ("MPKI", "MNKI"),
    BREAK,
    ("MPA", "MNA"), ("MPKW", "MNKW"), ("MPB", "MNB"), ("MPF", "MNF"), ("MPFS", "MNFS"),
]

# gate contact level of each column, counted from the lowest level between the rows
PADS = {"MPA": 1, "MPKW": 0, "MPB": 2, "MPF": 1, "MPFS": 2}

# both CN gates of the output and keeper inverters share one contact
BRIDGES = [("MPY", "MPKI", 1)]

# second-metal wires between the rows: net and level
WIRES = [("CN", 1), ("CNB", 0), ("B", 2)]

# second-metal wires inside a row: the stack midpoints
ROW_WIRES = [("PM", "p"), ("NM", "n")]

PINS = {"Y": "MPY", "A": "MPA", "B": "MPB"}
