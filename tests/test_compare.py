"""Latch figures beside the kit's sg13g2_dlhq_1."""

import pytest

from whichfirst import compare, kitlib

CORNER = "typ_1p20V_25C"


@pytest.fixture(scope="module")
def rows(root):
    return compare.figures(root / compare.OURS.format(corner=CORNER), kitlib.path(CORNER))


def test_kit_figure_is_the_first_table_entry(rows):
    # Read by hand from the kit's Liberty file: D to Q cell_rise of sg13g2_dlhq_1 begins
    # 0.17648 ns, cell_fall 0.156..., and the cell's area is 30.8448 um2
    by_name = {name.split(" at ")[0]: (mine, theirs) for name, mine, theirs, _ in rows}
    print(by_name)
    assert by_name["Set to Q rising (D to Q rising)"][1] == pytest.approx(176.48)
    assert by_name["Area"][1] == pytest.approx(30.8448)


def test_set_delay_is_ours_at_the_same_point(root, rows):
    text = (root / compare.OURS.format(corner=CORNER)).read_text()
    latch = text[text.index("cell (whf_srdnu_1)"):]
    preset = latch[latch.index("timing_type : preset;"):]
    first = preset[preset.index('values ( \\'):].split('"')[1].split(",")[0]
    name, mine, _, unit = rows[0]
    print(name, mine, unit, first)
    assert "18.6 ps, 1 fF" in name
    assert mine == pytest.approx(float(first) * 1e3)


def test_missing_cell_and_other_grid_fail(root, tmp_path):
    ours = root / compare.OURS.format(corner=CORNER)
    with pytest.raises(compare.CompareError, match="no cell"):
        compare.figures(ours, ours)
    moved = tmp_path / "moved.lib"
    moved.write_text(ours.read_text().replace('index_2 ("0.001,', 'index_2 ("0.002,'))
    with pytest.raises(compare.CompareError, match="differ"):
        compare.figures(moved, kitlib.path(CORNER))
