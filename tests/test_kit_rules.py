"""Tests of the latch-up and wide-metal measurements"""

import sys
from pathlib import Path

import pytest

import klayout.db as db  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import kit_rules  # noqa: E402

UM = 1000  # database units in a micrometre at 1 nm


def write(tmp_path, shapes, name="t.gds"):
    """A one-cell GDS of (layer, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, left, bottom, right, top_edge in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.Box(round(left * UM), round(bottom * UM), round(right * UM), round(top_edge * UM)))
    path = tmp_path / name
    layout.write(str(path))
    return path


def tie(x, y):
    return [(kit_rules.ACTIV, x, y, x + 1, y + 1), (kit_rules.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def measure_tie(path):
    layout, cell = kit_rules.load(path)
    return kit_rules.tie_distance(layout, cell)


def test_tie_distance_of_a_known_layout(tmp_path):
    # an N+ strip 1 um tall from x = 0 to 10, and a tie 15 um to the right of its far end
    path = write(tmp_path, [(kit_rules.ACTIV, 0, 0, 10, 1)] + tie(25, 0))
    # the far corner (0, 0) or (0, 1) lies 25 um from the tie's near edge at x = 25
    assert measure_tie(path) == pytest.approx(25.0, abs=0.05)


def test_tie_distance_is_euclidean_at_a_corner(tmp_path):
    # a point-like N+ area 3 um right and 4 um above the tie's corner lies 5 um away, not 4 or 7
    path = write(tmp_path, [(kit_rules.ACTIV, 4, 5, 4.01, 5.01)] + tie(0, 0))
    assert measure_tie(path) == pytest.approx(5.0, abs=0.05)


def test_tie_distance_takes_the_nearest_tie_and_the_farthest_area(tmp_path):
    # two N+ areas whose far edges lie 4 um and 13 um from the nearest of two ties, listed in both orders
    near = (kit_rules.ACTIV, 4, 0, 5, 1)
    far = (kit_rules.ACTIV, 40, 0, 41, 1)
    for areas in ([near, far], [far, near]):
        path = write(tmp_path, areas + tie(0, 0) + tie(53, 0))
        assert measure_tie(path) == pytest.approx(13.0, abs=0.05)


def test_wells_and_p_plus_are_not_n_plus(tmp_path):
    # an Activ far away inside NWell, and one far away under pSD, are not measured
    shapes = [(kit_rules.ACTIV, 2, 0, 3, 1), (kit_rules.ACTIV, 100, 0, 101, 1), (kit_rules.NWELL, 99, -1, 102, 2),
              (kit_rules.ACTIV, 0, 100, 1, 101), (kit_rules.PSD, -1, 99, 2, 102)] + tie(0, 0)
    path = write(tmp_path, shapes)
    assert measure_tie(path) == pytest.approx(2.0, abs=0.05)


def test_a_layout_without_a_tie_fails(tmp_path):
    path = write(tmp_path, [(kit_rules.ACTIV, 0, 0, 1, 1)])
    with pytest.raises(kit_rules.RuleError):
        measure_tie(path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(kit_rules.RuleError):
        kit_rules.load(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    with pytest.raises(kit_rules.RuleError):
        kit_rules.load(garbled)


def spaces(path, name):
    layout, cell = kit_rules.load(path)
    return {width: least for _, width, _, least in kit_rules.wide_spaces(layout, cell, name)}


def test_space_beside_a_wide_metal1_line(tmp_path):
    # a 0.5 um line and a 0.16 um line 0.25 um apart over a 5 um run
    metal1 = kit_rules.METALS["Metal1"]
    path = write(tmp_path, [(metal1, 0, 0, 0.5, 5), (metal1, 0.75, 0, 0.91, 5)])
    found = spaces(path, "Metal1")
    assert found[0.3] == pytest.approx(0.25, abs=0.002)
    assert found[10.0] is None


def test_narrow_lines_and_short_runs_are_not_wide_spaces(tmp_path):
    metal2 = kit_rules.METALS["Metal2"]
    # two 0.2 um lines 0.21 um apart are narrow, so the wide rule does not apply
    narrow = write(tmp_path, [(metal2, 0, 0, 0.2, 5), (metal2, 0.41, 0, 0.61, 5)], "narrow.gds")
    assert spaces(narrow, "Metal2")[0.39] is None
    # a wide line beside a 0.8 um stub has a run under 1 um
    short = write(tmp_path, [(metal2, 0, 0, 0.5, 5), (metal2, 0.7, 2, 0.9, 2.8)], "short.gds")
    assert spaces(short, "Metal2")[0.39] is None


def test_least_of_two_spaces_in_both_orders(tmp_path):
    metal3 = kit_rules.METALS["Metal3"]
    wide = (metal3, 0, 0, 1, 5)
    left = (metal3, -0.5, 0, -0.3, 5)   # 0.30 um away
    right = (metal3, 1.26, 0, 1.46, 5)  # 0.26 um away
    for order in ([wide, left, right], [right, left, wide]):
        path = write(tmp_path, order)
        assert spaces(path, "Metal3")[0.39] == pytest.approx(0.26, abs=0.002)


def test_main_reports_a_violation(tmp_path, capsys):
    metal1 = kit_rules.METALS["Metal1"]
    # a tie beside the N+ area, and a wide Metal1 line 0.2 um from its neighbour
    path = write(tmp_path, [(kit_rules.ACTIV, 2, 0, 3, 1), (metal1, 0, 5, 0.5, 10), (metal1, 0.7, 5, 0.86, 10)]
                 + tie(0, 0))
    assert kit_rules.main([str(path)]) == 1
    printed = capsys.readouterr().out
    assert "metal1_wide0p3_space_um = 0.200" in printed
    assert "kit_rule_failures = 1" in printed


def test_space_between_two_wide_lines(tmp_path):
    # two 20 um Metal5 plates 1 um apart over a 30 um run
    metal5 = kit_rules.METALS["Metal5"]
    path = write(tmp_path, [(metal5, 0, 0, 20, 30), (metal5, 21, 0, 41, 30)])
    found = spaces(path, "Metal5")
    assert found[0.39] == pytest.approx(1.0, abs=0.002)
    assert found[10.0] == pytest.approx(1.0, abs=0.002)
