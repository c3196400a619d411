# =============================================================================
# test_kit_rules.py   Tests of the kit-rule and strap measurement
# =============================================================================

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import kit_rules  # noqa: E402


def write_gds(path, shapes, texts=()):
    """shapes: (layer, datatype, x1, y1, x2, y2) in um; texts: (layer, datatype, name, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, datatype, x1, y1, x2, y2 in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    for layer, datatype, name, x, y in texts:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def figures_of(path, function):
    layout, top = kit_rules.read_layout(path)
    return function(layout, top)


# =============================================================================
# LU.b
# =============================================================================

def tie(x):
    return [(1, 0, x, 0, x + 1, 1), (14, 0, x - 0.1, -0.1, x + 1.1, 1.1)]


@pytest.mark.parametrize("distance, expected", [(15.0, 0), (25.0, 1)])
def test_lu_b_known_answer(tmp_path, distance, expected):
    shapes = tie(0.0) + [(1, 0, 1.0 + distance, 0, 2.0 + distance, 1)]
    path = write_gds(tmp_path / "lub.gds", shapes)
    assert figures_of(path, kit_rules.lu_b_violations) == expected


def test_lu_b_ignores_n_diffusion_in_a_well(tmp_path):
    shapes = tie(0.0) + [(1, 0, 40, 0, 41, 1), (31, 0, 39, -1, 42, 2)]
    path = write_gds(tmp_path / "well.gds", shapes)
    assert figures_of(path, kit_rules.lu_b_violations) == 0


# =============================================================================
# Spacing beside wide lines
# =============================================================================

@pytest.mark.parametrize("space, expected", [(0.22, 1), (0.25, 0)])
def test_wide_metal2_space_known_answer(tmp_path, space, expected):
    shapes = [(10, 0, 0, 0, 20, 0.5), (10, 0, 0, 0.5 + space, 20, 1.0 + space)]
    path = write_gds(tmp_path / "m2.gds", shapes)
    assert figures_of(path, kit_rules.wide_space_violations) == expected


def test_narrow_lines_are_not_judged(tmp_path):
    shapes = [(10, 0, 0, 0, 20, 0.3), (10, 0, 0, 0.52, 20, 0.82)]
    path = write_gds(tmp_path / "narrow.gds", shapes)
    assert figures_of(path, kit_rules.wide_space_violations) == 0


@pytest.mark.parametrize("order", [0, 1])
def test_wide_beside_narrow_in_both_orders(tmp_path, order):
    wide = (10, 0, 0, 0, 20, 0.5)
    narrow = (10, 0, 0, 0.72, 20, 0.92)
    shapes = [wide, narrow] if order == 0 else [narrow, wide]
    path = write_gds(tmp_path / "order.gds", shapes)
    assert figures_of(path, kit_rules.wide_space_violations) == 1


def test_short_run_is_not_judged(tmp_path):
    shapes = [(10, 0, 0, 0, 20, 0.5), (10, 0, 5, 0.72, 5.8, 0.92)]
    path = write_gds(tmp_path / "run.gds", shapes)
    assert figures_of(path, kit_rules.wide_space_violations) == 0


def test_very_wide_metal1_needs_0p6(tmp_path):
    shapes = [(8, 0, 0, 0, 20, 12), (8, 0, 0, 12.5, 20, 24.5)]
    path = write_gds(tmp_path / "m1.gds", shapes)
    assert figures_of(path, kit_rules.wide_space_violations) >= 1
    shapes = [(8, 0, 0, 0, 20, 12), (8, 0, 0, 12.6, 20, 24.6)]
    path = write_gds(tmp_path / "m1_ok.gds", shapes)
    assert figures_of(path, kit_rules.wide_space_violations) == 0


# =============================================================================
# Straps
# =============================================================================

def comb(left_width, right_width, label_sides=("left", "right")):
    """Two Metal5 straps 60 um tall and three 10 um lines of 100 um between them."""
    shapes = [(67, 0, -left_width, 0, 0, 60), (67, 0, 100, 0, 100 + right_width, 60)]
    for y in (0, 20, 40):
        shapes.append((67, 0, 0, y, 100, y + 10))
    texts = []
    if "left" in label_sides:
        texts.append((67, 25, "vss", -left_width / 2, 15))
    if "right" in label_sides:
        texts.append((67, 25, "vss", 100 + right_width / 2, 15))
    shapes += [(30, 0, -8, 0, -6, 60), (30, 0, 106, 0, 107.5, 60)]
    texts.append((30, 25, "vbn", -7, 1))
    return shapes, texts


def test_ground_difference_known_answer(tmp_path):
    path = write_gds(tmp_path / "comb.gds", *comb(3.0, 3.0))
    strap, line, ground = figures_of(path, kit_rules.vss_figures)
    assert line == pytest.approx(0.103 * 100 / 10, rel=1e-3)
    assert strap == pytest.approx(0.103 * 60 / 3, rel=1e-3)
    expected = 8e-3 * 16 / 255 * line / 8 * 1e3
    assert ground == pytest.approx(expected, rel=1e-3)


def test_one_fed_side_gives_four_times_the_difference(tmp_path):
    both = figures_of(write_gds(tmp_path / "both.gds", *comb(3.0, 3.0)), kit_rules.vss_figures)
    one = figures_of(write_gds(tmp_path / "one.gds", *comb(3.0, 3.0, ("left",))),
                     kit_rules.vss_figures)
    assert one[2] == pytest.approx(4 * both[2], rel=1e-6)


@pytest.mark.parametrize("widths", [(3.0, 1.5), (1.5, 3.0)])
def test_worse_strap_in_both_orders(tmp_path, widths):
    path = write_gds(tmp_path / "straps.gds", *comb(*widths))
    strap, _, _ = figures_of(path, kit_rules.vss_figures)
    assert strap == pytest.approx(0.103 * 60 / 1.5, rel=1e-3)


def test_vbn_strap_known_answer(tmp_path):
    path = write_gds(tmp_path / "vbn.gds", *comb(3.0, 3.0))
    assert figures_of(path, kit_rules.vbn_strap_ohm) == pytest.approx(0.103 * 60 / 1.5, rel=1e-3)


# =============================================================================
# Bad input
# =============================================================================

def test_missing_gds_fails(tmp_path, capsys):
    assert kit_rules.main([str(tmp_path / "none.gds")]) == 1


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    assert kit_rules.main([str(path)]) == 1


def test_gds_without_vss_label_fails(tmp_path):
    shapes, texts = comb(3.0, 3.0, ())
    path = write_gds(tmp_path / "unlabelled.gds", shapes, texts)
    assert kit_rules.main([str(path)]) == 1


# =============================================================================
# Netlist of the same layout
# =============================================================================

def two_transistors(tmp_path):
    shapes, texts = comb(3.0, 3.0)
    shapes += [(1, 0, 200, 0, 202, 4), (5, 0, 200.8, -0.5, 201.2, 4.5),
               (1, 0, 210, 0, 212, 4), (5, 0, 210.8, -0.5, 211.2, 4.5)]
    return write_gds(tmp_path / "two.gds", shapes, texts)


def netlist(tmp_path, devices):
    lines = [".subckt top a b"] + [f"X{k} a b a a sg13_lv_nmos w=4u l=0.4u" for k in range(devices)]
    path = tmp_path / "top.spice"
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    return path


def test_matching_netlist_is_accepted(tmp_path, capsys):
    assert kit_rules.main([str(two_transistors(tmp_path)), "--netlist", str(netlist(tmp_path, 2))]) == 0
    assert "ground_difference_mv = " in capsys.readouterr().out


def test_netlist_of_another_layout_fails(tmp_path):
    assert kit_rules.main([str(two_transistors(tmp_path)), "--netlist", str(netlist(tmp_path, 3))]) == 1


def test_cut_netlist_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(".subckt top a b\nX0 a b a a sg13_lv_nmos w=4u l=0.4u\n")
    assert kit_rules.main([str(two_transistors(tmp_path)), "--netlist", str(path)]) == 1
