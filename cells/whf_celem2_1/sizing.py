"""Sizing table of whf_celem2_1."""

# W is the total width in um, split evenly over nf fingers
DEVICES = [
    # pull-up stack, A outer
    {"name": "MPA", "type": "sg13_lv_pmos", "w": 1.6, "l": 0.13, "nf": 2},
    {"name": "MPB", "type": "sg13_lv_pmos", "w": 1.6, "l": 0.13, "nf": 2},
    # pull-down stack, A outer
    {"name": "MNA", "type": "sg13_lv_nmos", "w": 1.0, "l": 0.13, "nf": 2},
    {"name": "MNB", "type": "sg13_lv_nmos", "w": 1.0, "l": 0.13, "nf": 2},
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
    # output inverter
    {"name": "MPY", "type": "sg13_lv_pmos", "w": 0.8, "l": 0.13, "nf": 1},
    {"name": "MNY", "type": "sg13_lv_nmos", "w": 0.5, "l": 0.13, "nf": 1},
]
