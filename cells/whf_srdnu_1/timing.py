"""Timing model of whf_srdnu_1 for the characteriser."""

# Stable states: input levels, every pre-latch node, the C-element node and the outputs
STATES = {
    "hold0": {"S_N": 1, "R_N": 1, "Q1": 0, "Q2": 0, "Q3": 0, "Q4": 0,
              "NQ1": 1, "NQ2": 1, "NQ3": 1, "NQ4": 1, "CN": 1, "Q": 0, "Q_N": 1},
    "hold1": {"S_N": 1, "R_N": 1, "Q1": 1, "Q2": 1, "Q3": 1, "Q4": 1,
              "NQ1": 0, "NQ2": 0, "NQ3": 0, "NQ4": 0, "CN": 0, "Q": 1, "Q_N": 0},
    "set": {"S_N": 0, "R_N": 1, "Q1": 1, "Q2": 1, "Q3": 1, "Q4": 1,
            "NQ1": 0, "NQ2": 0, "NQ3": 0, "NQ4": 0, "CN": 0, "Q": 1, "Q_N": 0},
    "reset": {"S_N": 1, "R_N": 0, "Q1": 0, "Q2": 0, "Q3": 0, "Q4": 0,
              "NQ1": 1, "NQ2": 1, "NQ3": 1, "NQ4": 1, "CN": 1, "Q": 0, "Q_N": 1},
    "both": {"S_N": 0, "R_N": 0, "Q1": 1, "Q2": 1, "Q3": 1, "Q4": 1,
             "NQ1": 1, "NQ2": 1, "NQ3": 1, "NQ4": 1, "CN": 0, "Q": 1, "Q_N": 0},
}

# Liberty storage: a set/reset latch, set wins when both are low. The enable and data input
# are constant and never open the latch; OpenSTA 3.1's power analysis (report_power, which the
# flow runs at every step) crashes on a latch group without them
STORAGE = ("latch", ("IQ", "IQN"), {"enable": "0", "data_in": "0", "preset": "!S_N", "clear": "!R_N",
                                    "clear_preset_var1": "H", "clear_preset_var2": "L"})
FUNCTIONS = {"Q": ("function", "IQ"), "Q_N": ("function", "IQN")}

# The output whose internal power carries the energy of each event
POWER_PIN = "Q"

# Delay arcs: the related pin toggles from each listed state; the slowest state sets the table
ARCS = [
    {"pin": "Q", "related": "S_N", "type": "preset", "sense": "negative_unate",
     "rise": ["hold0", "reset"]},
    {"pin": "Q", "related": "R_N", "type": "clear", "sense": "positive_unate",
     "fall": ["hold1"]},
    {"pin": "Q", "related": "S_N", "type": "combinational", "sense": "negative_unate",
     "when": "!R_N", "fall": ["both"]},
    {"pin": "Q_N", "related": "S_N", "type": "clear", "sense": "positive_unate",
     "fall": ["hold0", "reset"]},
    {"pin": "Q_N", "related": "R_N", "type": "preset", "sense": "negative_unate",
     "rise": ["hold1"]},
    {"pin": "Q_N", "related": "S_N", "type": "combinational", "sense": "positive_unate",
     "when": "!R_N", "rise": ["both"]},
]

# Input edges that switch no output, from the state given
PASSIVE = [
    {"pin": "S_N", "rise": "set", "fall": "hold1"},
    {"pin": "R_N", "rise": "reset", "fall": "hold0"},
]

# Constraints: a low pulse that must write its state, and the order in which S_N and R_N
# may rise from both low; each run passes only if every node of the written state is at
# its rail and the supply current is static
CONSTRAINTS = [
    {"type": "min_pulse_width", "pin": "S_N", "from": "hold0", "writes": "hold1"},
    {"type": "min_pulse_width", "pin": "R_N", "from": "hold1", "writes": "hold0"},
    {"type": "recovery_rising", "pin": "S_N", "related": "R_N", "from": "both",
     "writes": "hold0"},
    {"type": "removal_rising", "pin": "S_N", "related": "R_N", "from": "both",
     "writes": "hold1"},
]
