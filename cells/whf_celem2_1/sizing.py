"""Sizing table of whf_celem2_1."""

# W and L in um, one finger each
DEVICES = [
    # pull-up stack, A outer
    {"name": "MPA", "type": "sg13_lv_pmos", "w": 0.8, "l": 0.13, "nf": 1},
    {"name": "MPB", "type": "sg13_lv_pmos", "w": 0.8, "l": 0.13, "nf": 1},
    # pull-down stack, A outer
    {"name": "MNA", "type": "sg13_lv_nmos", "w": 0.5, "l": 0.13, "nf": 1},
    {"name": "MNB", "type": "sg13_lv_nmos", "w": 0.5, "l": 0.13, "nf": 1},
    # Schmitt feedback and the series devices that cut it
    {"name": "MPF", "type": "sg13_lv_pmos", "w": 0.3, "l": 0.13, "nf": 1},
    {"name": "MPFS", "type": "sg13_lv_pmos", "w": 0.3, "l": 0.13, "nf": 1},
    {"name": "MNF", "type": "sg13_lv_nmos", "w": 0.3, "l": 0.13, "nf": 1},
    {"name": "MNFS", "type": "sg13_lv_nmos", "w": 0.3, "l": 0.13, "nf": 1},
    # keeper inverter and weak feedback inverter
    {"name": "MPKI", "type": "sg13_lv_pmos", "w": 0.5, "l": 0.13, "nf": 1},
    {"name": "MNKI", "type": "sg13_lv_nmos", "w": 0.36, "l": 0.13, "nf": 1},
    {"name": "MPKW", "type": "sg13_lv_pmos", "w": 0.3, "l": 0.5, "nf": 1},
    {"name": "MNKW", "type": "sg13_lv_nmos", "w": 0.3, "l": 0.5, "nf": 1},
    # output inverter
    {"name": "MPY", "type": "sg13_lv_pmos", "w": 0.8, "l": 0.13, "nf": 1},
    {"name": "MNY", "type": "sg13_lv_nmos", "w": 0.5, "l": 0.13, "nf": 1},
]
