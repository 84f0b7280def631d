# Liberty reader tests

import os
from decimal import Decimal
from pathlib import Path

import pytest

from whichfirst import libparse
from whichfirst.libparse import LibertyError

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
GOOD = """library (test) {
  time_unit : "1ps";
  cell (inv) {
    pin (A) { direction : input; }
  }
}
"""


def timing(cell, pin, related):
    return next(group for group in libparse.pins(cell)[pin].find("timing")
                if group.attribute("related_pin") == related)


def test_case_parses():
    print(f"parsing {CASES / 'whichfirst_typ_1p20V_25C.lib'}")
    library = libparse.parse(CASES / "whichfirst_typ_1p20V_25C.lib")
    assert library.args == ["whichfirst_typ_1p20V_25C"]
    assert sorted(libparse.cells(library)) == ["whf_celem2_1", "whf_srdnu_1"]
    assert library.attribute("capacitive_load_unit") == ("1", "pf")
    assert libparse.time_unit(library) == Decimal("1e-9")

    # Read the storage groups
    latch = libparse.find_cell(library, "whf_srdnu_1").find("latch")[0]
    assert latch.args == ["IQ", "IQN"]
    assert (latch.attribute("preset"), latch.attribute("clear_preset_var1")) == ("!S_N", "H")
    table = libparse.find_cell(library, "whf_celem2_1").find("statetable")[0].attribute("table")
    assert table.startswith("H H : - : H, L L : - : L")

    # Read a 7x7 table and a scalar one
    rise = libparse.read_table(timing(libparse.find_cell(library, "whf_celem2_1"), "Y", "A").find("cell_rise")[0])
    print(f"celem2 A to Y cell_rise starts at {rise.first}")
    assert (len(rise.index_1), len(rise.index_2), len(rise.values)) == (7, 7, 7)
    assert (rise.index_1[0], rise.index_2[-1], rise.first) == (0.0186, 0.3, 0.10772)
    width = timing(libparse.find_cell(library, "whf_srdnu_1"), "S_N", "S_N").find("fall_constraint")[0]
    assert libparse.read_table(width) == libparse.Table([], [], [[0.2]])


@pytest.mark.parametrize("fault, old, new, line, message", [
    ("missing brace", "  }\n}", "}", 1, "library \\(test\\) has no closing brace"),
    ("extra brace", "input; }", "input; } }", 6, "closes no group"),
    ("missing semicolon", '"1ps";', '"1ps"', 2, "missing ';' after attribute time_unit"),
    ("unterminated string", "input;", '"input;', 4, "string is not closed"),
    ("unterminated comment", "  cell", "  /* inverter\n  cell", 3, "comment is not closed"),
])
def test_garbled_input_names_line(fault, old, new, line, message):
    print(f"checking {fault}")
    libparse.parse_text(GOOD, "garbled.lib")
    with pytest.raises(LibertyError, match=rf"^garbled\.lib line {line}: .*{message}"):
        libparse.parse_text(GOOD.replace(old, new), "garbled.lib")


def test_kit_liberty_parses():
    print(f"parsing {KIT}")
    library = libparse.parse(KIT)
    assert len(libparse.cells(library)) > 50
    assert libparse.time_unit(library) == Decimal("1e-9")

    # Read the dlhq_1 D to Q rise table
    table = libparse.read_table(timing(libparse.find_cell(library, "sg13g2_dlhq_1"), "Q", "D").find("cell_rise")[0])
    print(f"sg13g2_dlhq_1 D to Q cell_rise starts at {table.first}")
    assert (len(table.index_1), len(table.index_2)) == (7, 7)
    assert table.first == 0.17648
