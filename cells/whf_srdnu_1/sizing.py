"""Sizing table of whf_srdnu_1."""

# W is the total width in um, split evenly over nf fingers
DEVICES = []

# pre-latch gates G1 to G8, each with the set or reset input (S) and the feedback inputs (F)
for gate in range(1, 9):
    DEVICES += [
        {"name": f"MP{gate}S", "type": "sg13_lv_pmos", "w": 0.45, "l": 0.13, "nf": 1},
        {"name": f"MP{gate}F", "type": "sg13_lv_pmos", "w": 0.45, "l": 0.13, "nf": 1},
        {"name": f"MN{gate}F", "type": "sg13_lv_nmos", "w": 0.4, "l": 0.13, "nf": 1},
        {"name": f"MN{gate}S", "type": "sg13_lv_nmos", "w": 0.4, "l": 0.13, "nf": 1},
    ]

DEVICES += [
    # C-element stacks, Q1 outer, Q3 inner
    {"name": "MPA", "type": "sg13_lv_pmos", "w": 0.9, "l": 0.13, "nf": 2},
    {"name": "MPB", "type": "sg13_lv_pmos", "w": 0.9, "l": 0.13, "nf": 2},
    {"name": "MNA", "type": "sg13_lv_nmos", "w": 0.8, "l": 0.13, "nf": 2},
    {"name": "MNB", "type": "sg13_lv_nmos", "w": 0.8, "l": 0.13, "nf": 2},
    # Schmitt feedback and the series devices that cut it
    {"name": "MPF", "type": "sg13_lv_pmos", "w": 0.3, "l": 0.13, "nf": 1},
    {"name": "MPFS", "type": "sg13_lv_pmos", "w": 0.3, "l": 0.13, "nf": 1},
    {"name": "MNF", "type": "sg13_lv_nmos", "w": 0.3, "l": 0.13, "nf": 1},
    {"name": "MNFS", "type": "sg13_lv_nmos", "w": 0.3, "l": 0.13, "nf": 1},
    # keeper inverter
    {"name": "MPKI", "type": "sg13_lv_pmos", "w": 0.3, "l": 0.13, "nf": 1},
    {"name": "MNKI", "type": "sg13_lv_nmos", "w": 0.2, "l": 0.13, "nf": 1},
    # conditional keeper, one branch for each input
    {"name": "MPKA", "type": "sg13_lv_pmos", "w": 0.3, "l": 0.13, "nf": 1},
    {"name": "MPKWA", "type": "sg13_lv_pmos", "w": 0.3, "l": 0.13, "nf": 1},
    {"name": "MPKB", "type": "sg13_lv_pmos", "w": 0.3, "l": 0.13, "nf": 1},
    {"name": "MPKWB", "type": "sg13_lv_pmos", "w": 0.3, "l": 0.13, "nf": 1},
    {"name": "MNKA", "type": "sg13_lv_nmos", "w": 0.2, "l": 0.13, "nf": 1},
    {"name": "MNKWA", "type": "sg13_lv_nmos", "w": 0.2, "l": 0.13, "nf": 1},
    {"name": "MNKB", "type": "sg13_lv_nmos", "w": 0.2, "l": 0.13, "nf": 1},
    {"name": "MNKWB", "type": "sg13_lv_nmos", "w": 0.2, "l": 0.13, "nf": 1},
    # Q inverter
    {"name": "MPQ", "type": "sg13_lv_pmos", "w": 0.9, "l": 0.13, "nf": 2},
    {"name": "MNQ", "type": "sg13_lv_nmos", "w": 0.74, "l": 0.13, "nf": 2},
    # Q_N chain of two inverters
    {"name": "MPNI", "type": "sg13_lv_pmos", "w": 0.45, "l": 0.13, "nf": 1},
    {"name": "MNNI", "type": "sg13_lv_nmos", "w": 0.4, "l": 0.13, "nf": 1},
    {"name": "MPQN", "type": "sg13_lv_pmos", "w": 0.9, "l": 0.13, "nf": 2},
    {"name": "MNQN", "type": "sg13_lv_nmos", "w": 0.74, "l": 0.13, "nf": 2},
]
