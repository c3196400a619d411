# =============================================================================
# test_size_unit_cell.py   Tests of the unit cell sizing script
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import size_unit_cell as sizing  # noqa: E402


# =============================================================================
# Analytic problem
# =============================================================================

ANALYTIC_CONSTRAINTS = (
    sizing.Constraint("switch_w_um", 5.0, "min", "test"),
    sizing.Constraint("switch_w_um", 7.0, "max", "test"),
    sizing.Constraint("source_area_um2", 40.0, "min", "test"),
    sizing.Constraint("source_area_um2", 80.0, "max", "test"),
    sizing.Constraint("source_ratio", 4.0, "max", "test"),
)


def analytic_figures(sizes):
    return {
        "switch_w_um": sizes["switch_w_um"],
        "source_area_um2": sizes["source_w_um"] * sizes["source_l_um"],
        "source_ratio": sizes["source_w_um"] / sizes["source_l_um"],
    }


def analytic_batch(sizes_list):
    return [({}, analytic_figures(sizes)) for sizes in sizes_list]


def test_search_finds_known_feasible_point():
    # switch W 6 um, source 12 um by 5 um is inside every bound
    assert sizing.score(analytic_figures({"switch_w_um": 6.0, "source_w_um": 12.0,
                                          "source_l_um": 5.0}), ANALYTIC_CONSTRAINTS)[0] == 0.0

    samples, best = sizing.search(analytic_batch, sizing.PARAMETER_GROUPS, ANALYTIC_CONSTRAINTS,
                                  seed=3, initial=12, budget=60)
    assert len(samples) == 60
    assert best.feasible
    assert sizing.first_feasible(samples) is not None
    figures = analytic_figures(best.sizes)
    assert 5.0 <= figures["switch_w_um"] <= 7.0
    assert 40.0 <= figures["source_area_um2"] <= 80.0
    assert figures["source_ratio"] <= 4.0


def test_search_reports_infeasible_problem():
    impossible = (sizing.Constraint("switch_w_um", 20.0, "min", "outside the range"),)
    samples, best = sizing.search(analytic_batch, sizing.PARAMETER_GROUPS, impossible,
                                  seed=3, initial=8, budget=16)
    assert not best.feasible
    assert best.fom < 0.0
    assert sizing.first_feasible(samples) is None


# =============================================================================
# Tied parameters
# =============================================================================

def test_group_order_does_not_change_search():
    forward = sizing.PARAMETER_GROUPS
    reverse = dict(reversed(list(forward.items())))
    assert list(forward) != list(reverse)

    runs = [sizing.search(analytic_batch, groups, ANALYTIC_CONSTRAINTS, seed=5, initial=8, budget=24)
            for groups in (forward, reverse)]
    for first, second in zip(runs[0][0], runs[1][0]):
        assert first.sizes == second.sizes
        assert first.fom == second.fom
        assert first.figures == second.figures


def test_switch_pair_is_tied_in_either_order():
    sizes = {"switch_w_um": 3.56, "switch_l_um": 0.37, "source_w_um": 37.19, "source_l_um": 6.46}
    forward = sizing.device_sizes(sizes)
    reverse = sizing.device_sizes(sizes, dict(reversed(list(sizing.DEVICE_GROUPS.items()))))
    assert forward == reverse
    assert forward["xswitch_sum"] == forward["xswitch_dump"]
    assert sizing.cell_netlist(forward) == sizing.cell_netlist(reverse)


def test_deck_netlist_matches_cell_file():
    sizes = {"switch_w_um": 2.45, "switch_l_um": 0.26, "source_w_um": 16.26, "source_l_um": 3.26}
    generated = sizing.cell_netlist(sizing.device_sizes(sizes)).splitlines()[1:-1]
    committed = {}
    for line in (ROOT / "cells" / "unit_cell.spice").read_text().splitlines():
        if line.startswith("x"):
            words = line.split()
            committed[words[0]] = words
    for line in generated:
        words = line.split()
        assert committed[words[0]] == words


# =============================================================================
# Score
# =============================================================================

def test_score_known_answer():
    assert sizing.normalised_score(0.9, 1.0, "min") == pytest.approx(-0.1)
    assert sizing.normalised_score(1.1, 1.0, "min") == pytest.approx(0.1 / 1.1)


def test_score_sign_of_min_and_max():
    assert sizing.normalised_score(1.1, 1.0, "max") == pytest.approx(-0.1 / 1.1)
    assert sizing.normalised_score(0.9, 1.0, "max") == pytest.approx(0.1)
    assert sizing.normalised_score(45.0, 50.0, "max") > 0.0
    assert sizing.normalised_score(55.0, 50.0, "max") < 0.0


def test_score_sums_only_violations():
    constraints = (sizing.Constraint("a", 1.0, "min", ""), sizing.Constraint("b", 2.0, "max", ""))
    fom, margin, scores = sizing.score({"a": 0.9, "b": 1.0}, constraints)
    assert fom == pytest.approx(-0.1)
    assert margin == pytest.approx(-0.1)
    assert scores[("b", "max")] == pytest.approx(0.5)
    fom, margin, _ = sizing.score({"a": 2.0, "b": 1.0}, constraints)
    assert fom == 0.0
    assert margin == pytest.approx(0.5)


def test_score_rejects_bad_input():
    with pytest.raises(ValueError):
        sizing.normalised_score(float("nan"), 1.0, "max")
    with pytest.raises(ValueError):
        sizing.normalised_score(1.0, 1.0, "largest")
    with pytest.raises(KeyError):
        sizing.score({}, sizing.CONSTRAINTS)


RAW = {
    "error_8ma_low_pct": -0.7, "error_8ma_high_pct": 0.3,
    "error_2ma_low_pct": 0.2, "error_2ma_high_pct": -0.9,
    "source_vdsat_v": 0.15, "slow_source_vdsat_v": 0.19,
    "source_gm_over_id_2ma": 20.0, "slow_switch_vds_mv": 40.0, "slow_common_v": 0.36,
    "sum_capacitance_off_ff": 2.5,
}
SIZES = {"switch_w_um": 3.0, "switch_l_um": 0.2, "source_w_um": 23.0, "source_l_um": 2.0}


def test_worst_is_picked_in_both_orders():
    swapped = dict(RAW)
    for first, second in (("error_8ma_low_pct", "error_8ma_high_pct"),
                          ("error_2ma_low_pct", "error_2ma_high_pct"),
                          ("source_vdsat_v", "slow_source_vdsat_v")):
        swapped[first], swapped[second] = RAW[second], RAW[first]
    for raw in (RAW, swapped):
        figures = sizing.derive_figures(raw, SIZES)
        assert figures["current_error_8ma_pct"] == pytest.approx(0.7)
        assert figures["current_error_2ma_pct"] == pytest.approx(0.9)
        assert figures["source_vdsat_v"] == pytest.approx(0.19)


def test_sigma_known_answer():
    # gm/I 20 /V on 46 um2: sqrt(7.8^2 + 0.5^2) / sqrt(46) = 1.1525 %
    figures = sizing.derive_figures(RAW, SIZES)
    assert figures["sigma_2ma_pct"] == pytest.approx(1.1525, abs=1e-3)
    assert figures["common_headroom_v"] == pytest.approx(0.36 - 0.19)


# =============================================================================
# Result files
# =============================================================================

def test_parse_reads_typical_and_slow_logs():
    typical = sizing.parse_results(CASES / "size_unit_cell_typical.log", sizing.TYPICAL_FIGURES)
    slow = sizing.parse_results(CASES / "size_unit_cell_slow.log", sizing.SLOW_FIGURES)
    assert typical["source_vdsat_v"] == pytest.approx(0.188842)
    assert typical["sum_capacitance_off_ff"] == pytest.approx(2.40559)
    assert slow["switch_vds_mv"] == pytest.approx(31.771)
    assert slow["common_v"] == pytest.approx(0.368229)


@pytest.mark.parametrize("name, figures, message", [
    ("size_unit_cell_absent.log", sizing.SLOW_FIGURES, "missing"),
    ("size_unit_cell_typical_garbled.log", sizing.TYPICAL_FIGURES, "not a number"),
    ("size_unit_cell_slow_nan.log", sizing.SLOW_FIGURES, "not finite"),
    ("size_unit_cell_slow_truncated.log", sizing.SLOW_FIGURES, "missing figures"),
    ("size_unit_cell_slow_unfinished.log", sizing.SLOW_FIGURES, "did not run"),
    ("size_unit_cell_slow.log", sizing.TYPICAL_FIGURES, "missing figures"),
])
def test_bad_result_file_fails(name, figures, message):
    with pytest.raises(sizing.ResultError, match=message):
        sizing.parse_results(CASES / name, figures)


def test_decks_carry_reference_legs(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    devices = sizing.device_sizes(SIZES)
    typical = sizing.typical_deck(devices)
    slow = sizing.slow_deck(devices)
    assert sum(line.startswith("xref_8ma_") for line in typical.splitlines()) == 4
    assert sum(line.startswith("xref_2ma_") for line in typical.splitlines()) == 16
    assert "mos_ss" in slow and ".temp -40" in slow and "vdd vdd 0 1.08" in slow
    assert "mos_tt" in typical and ".temp 27" in typical
    assert "/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" in typical
