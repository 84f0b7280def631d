"""States of whf_celem2_1 for its benches."""

# Input levels and the stored C-element node; agreeing inputs force CN to their inverse
STATES = [
    {"A": 1, "B": 1, "CN": 0},
    {"A": 0, "B": 0, "CN": 1},
    {"A": 1, "B": 0, "CN": 0},
    {"A": 1, "B": 0, "CN": 1},
    {"A": 0, "B": 1, "CN": 0},
    {"A": 0, "B": 1, "CN": 1},
]
