"""Sizing table of the split-gate test cell."""

DEVICES = [
    {"name": "MP1", "type": "sg13_lv_pmos", "w": 0.8, "l": 0.13, "nf": 1},
    {"name": "MP2", "type": "sg13_lv_pmos", "w": 0.8, "l": 0.13, "nf": 1},
    {"name": "MN1", "type": "sg13_lv_nmos", "w": 0.5, "l": 0.13, "nf": 1},
    {"name": "MN2", "type": "sg13_lv_nmos", "w": 0.5, "l": 0.13, "nf": 1},
]
