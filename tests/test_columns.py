# ============================================================================
# test_columns.py: gate-column generator and the T flip-flop layout
# ============================================================================

import shutil
from pathlib import Path

import pytest

from gals12t import budget, columns, template, yieldcheck
from gals12t.pcells import LayoutError

ROOT = Path(__file__).resolve().parent.parent
NAME = "gals12t__tff_1"


def copy_with(tmp_path, old=None, new=None, spice=None):
    """A copy of the flip-flop's files with one edit to the description."""
    folder = tmp_path / NAME
    shutil.copytree(ROOT / "cells" / NAME, folder)
    path = folder / f"{NAME}.layout.toml"
    if old is not None:
        text = path.read_text()
        assert old in text, old
        path.write_text(text.replace(old, new, 1))
    if spice is not None:
        path = folder / f"{NAME}.spice"
        text = path.read_text()
        assert spice[0] in text
        path.write_text(text.replace(spice[0], spice[1], 1))
    return tmp_path


def draw(tmp_path, *args, **kwargs):
    return columns.generate(NAME, copy_with(tmp_path, *args, **kwargs))


# ----------------------------------------------------------------------------
# Drawn cell
# ----------------------------------------------------------------------------

def test_flip_flop_is_within_budget_and_clean(tmp_path):
    drawing = columns.generate(NAME)
    outline = drawing.region("areaid").bbox()
    assert outline.width() == template.width(35)
    assert 35 <= budget.cell(NAME).sites
    path = tmp_path / f"{NAME}.gds"
    drawing.write(path)
    assert [f.line(NAME) for f in yieldcheck.check(path, NAME).findings] == []


def test_flip_flop_has_its_three_pins():
    drawing = columns.generate(NAME)
    labels = {text.text_string for text in drawing.cell.shapes(drawing.layer("li1.label")).each()}
    assert labels == {"T", "CLR", "Q"}


# ----------------------------------------------------------------------------
# Refused descriptions
# ----------------------------------------------------------------------------

def test_touching_nets_are_refused(tmp_path):
    # the y1 band box widened onto the y1b column, whose left edge is 115 nm past column 7
    with pytest.raises(LayoutError, match="li1 of y1 touches y1b"):
        draw(tmp_path, 'box = ["c6+145", 1630, "c7-270", 2300]', 'box = ["c6+145", 1630, "c7+115", 2300]')


def test_nets_one_grid_step_apart_are_drawn(tmp_path):
    # the same box ending 5 nm short of the column is no short; its spacing is
    # the yield checker's finding
    drawing = draw(tmp_path, 'box = ["c6+145", 1630, "c7-270", 2300]', 'box = ["c6+145", 1630, "c7+110", 2300]')
    path = tmp_path / "near.gds"
    drawing.write(path)
    lines = [f.line(NAME) for f in yieldcheck.check(path, NAME).findings]
    assert any("li1.spacing" in line and "measured 0.005 um" in line for line in lines)


def test_unknown_point_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="unknown point n9l"):
        draw(tmp_path, 'points = ["n0l", "n1r"]', 'points = ["n0l", "n9l"]')


def test_point_on_another_net_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="reaches n0r, which is on VGND"):
        draw(tmp_path, 'points = ["n0l", "n1r"]', 'points = ["n0l", "n0r"]')


def test_pad_on_a_gate_of_another_net_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="pad of y1 joins column 0, whose gate is tb"):
        draw(tmp_path, '{ net = "y1",   joins = [1],  offset = -70 }', '{ net = "y1",   joins = [0, 1],  offset = -70 }')


def test_column_without_a_pad_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="columns 20 have no pad"):
        draw(tmp_path, '    { net = "clrb", joins = [20] },\n', '')


def test_column_with_two_pads_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="column 19 has two pads"):
        draw(tmp_path, '{ net = "tb",   joins = [19] },', '{ net = "tb",   joins = [19] }, { net = "tb", joins = [19] },')


def test_region_net_that_the_device_does_not_join_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="XMNY1B joins"):
        draw(tmp_path, 'nets    = ["VGND", "y1b"]', 'nets    = ["VGND", "y1"]')


def test_device_moved_in_the_schematic_is_refused(tmp_path):
    # the schematic's TP and Y1B NMOS back in their original series order
    with pytest.raises(LayoutError, match="XMNN1Y1B joins"):
        draw(tmp_path, spice=("XMNN1Y1B n1 y1 n1_b", "XMNN1Y1B n1_b y1 VGND"))


def test_landing_on_a_column_needs_its_height(tmp_path):
    with pytest.raises(LayoutError, match="landing on y1col of y1 needs a height"):
        draw(tmp_path, 'points = ["g1", "g5", "y1col"], at = { y1col = 2550 }', 'points = ["g1", "g5", "y1col"]')


def test_offset_off_the_grid_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        draw(tmp_path, '{ net = "tb",   joins = [0],  offset = -70 }', '{ net = "tb",   joins = [0],  offset = -72 }')


def test_missing_description_is_refused(tmp_path):
    folder = copy_with(tmp_path)
    (folder / NAME / f"{NAME}.layout.toml").unlink()
    with pytest.raises(LayoutError, match="no such layout description"):
        columns.generate(NAME, folder)


def test_garbled_description_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="layout.toml"):
        draw(tmp_path, "[cell]", "[cell")


def test_unknown_table_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="unknown tables via"):
        draw(tmp_path, "[cell]", "[via]\nx = 1\n\n[cell]")


def test_description_of_another_cell_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="names 'gals12t__nokit_1'"):
        draw(tmp_path, 'name  = "gals12t__tff_1"', 'name  = "gals12t__nokit_1"')


def test_place_past_the_last_column_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="names column 21, past the last"):
        draw(tmp_path, '"c8+270"', '"c21+270"')


def test_garbled_place_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="neither nm nor cN"):
        draw(tmp_path, 'x = "c4+330"', 'x = "c4 + 330"')
