"""Timing model of whf_celem2_1 for the characteriser."""

# Stable states: inputs, the C-element node and the output
STATES = {
    "agree1": {"A": 1, "B": 1, "CN": 0, "Y": 1},
    "agree0": {"A": 0, "B": 0, "CN": 1, "Y": 0},
    "a1b0_y0": {"A": 1, "B": 0, "CN": 1, "Y": 0},
    "a1b0_y1": {"A": 1, "B": 0, "CN": 0, "Y": 1},
    "a0b1_y0": {"A": 0, "B": 1, "CN": 1, "Y": 0},
    "a0b1_y1": {"A": 0, "B": 1, "CN": 0, "Y": 1},
}

# Liberty storage: Y follows A when A equals B and holds otherwise
STORAGE = ("statetable", ("A B", "IQ"),
           {"table": "H H : - : H, L L : - : L, H L : - : N, L H : - : N"})
FUNCTIONS = {"Y": ("state_function", "IQ")}

POWER_PIN = "Y"

ARCS = [
    {"pin": "Y", "related": "A", "type": "combinational", "sense": "positive_unate",
     "rise": ["a0b1_y0"], "fall": ["a1b0_y1"]},
    {"pin": "Y", "related": "B", "type": "combinational", "sense": "positive_unate",
     "rise": ["a1b0_y0"], "fall": ["a0b1_y1"]},
]

PASSIVE = [
    {"pin": "A", "rise": "agree0", "fall": "agree1"},
    {"pin": "B", "rise": "agree0", "fall": "agree1"},
]

CONSTRAINTS = []
