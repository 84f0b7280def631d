"""Placement recipe of whf_celem2_1."""

from whichfirst.layout import BREAK

# P and N device of each column, left to right
COLUMNS = [
    ("MPY", "MNY"), ("MPKI", "MNKI"),
    BREAK,
    ("MPA", "MNA"), ("MPKW", "MNKW"), ("MPB", "MNB"), ("MPF", "MNF"), ("MPFS", "MNFS"),
]

# gate contact level of each column, counted from the lowest level between the rows
PADS = {2: 1, 3: 0, 4: 2, 5: 1, 6: 2}

# both CN gates of the output and keeper inverters share one contact
BRIDGES = [(0, 1, 1)]

# second-metal wires between the rows: net and level
WIRES = [("CN", 1), ("CNB", 0), ("B", 2)]

# second-metal wires inside a row: the stack midpoints
ROW_WIRES = [("PM", "p"), ("NM", "n")]

PINS = {"Y": ("boundary", 0), "A": ("column", 2), "B": ("column", 4)}
