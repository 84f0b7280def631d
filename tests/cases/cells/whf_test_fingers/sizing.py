"""Sizing table of the two-finger test cell."""

# W is the total of both fingers
DEVICES = [
    {"name": "MP", "type": "sg13_lv_pmos", "w": 1.6, "l": 0.13, "nf": 2},
    {"name": "MN", "type": "sg13_lv_nmos", "w": 1.0, "l": 0.13, "nf": 2},
]
