"""Tests of inskew.fidelity and of the bilinear reading in inskew.liberty."""
import math
from pathlib import Path

import pytest

from inskew import fidelity, liberty

CASES = Path(__file__).parent / "cases"
INV = {"kind": "inv", "drive": 1, "ports": "Y A VDD VSS", "output": "Y", "function": "!A"}
BUF = {"kind": "buf", "drive": 4, "ports": "X A VDD VSS", "output": "X", "function": "A"}
# a 2 x 3 table whose every value differs, so that a swapped index or a factor of 2 shows
I1, I2 = [0.1, 0.3], [0.01, 0.05, 0.09]
VALUES = [[1.0, 2.0, 4.0], [5.0, 9.0, 10.0]]


# --- the bilinear reading

def test_interpolate_between_grid_points_by_hand():
    # (0.15, 0.02): t = 0.25 along index_1, u = 0.25 along index_2 in the first segment
    # 0.75 * 0.75 * 1 + 0.25 * 0.75 * 5 + 0.75 * 0.25 * 2 + 0.25 * 0.25 * 9 = 2.4375
    assert liberty.interpolate(I1, I2, VALUES, 0.15, 0.02) == pytest.approx(2.4375, abs=1e-12)
    # (0.2, 0.07): t = 0.5, u = 0.5 in the second load segment: (2 + 4 + 9 + 10) / 4 = 6.25
    assert liberty.interpolate(I1, I2, VALUES, 0.2, 0.07) == pytest.approx(6.25, abs=1e-12)
    # at a grid point, its value
    assert liberty.interpolate(I1, I2, VALUES, 0.3, 0.05) == pytest.approx(9.0, abs=1e-12)


def test_interpolate_extends_the_end_segments_beyond_the_index():
    # slew 0.5 (t = 2 in the only segment) at the first load: 1 + 2 * (5 - 1) = 9
    assert liberty.interpolate(I1, I2, VALUES, 0.5, 0.01) == pytest.approx(9.0, abs=1e-12)
    # load 0.13 (u = 2 in the last segment) at the first slew: 2 + 2 * (4 - 2) = 6
    assert liberty.interpolate(I1, I2, VALUES, 0.1, 0.13) == pytest.approx(6.0, abs=1e-12)
    # load 0.0 (u = -0.25 in the first segment): 1 - 0.25 * (2 - 1) = 0.75
    assert liberty.interpolate(I1, I2, VALUES, 0.1, 0.0) == pytest.approx(0.75, abs=1e-12)


def test_interpolate_refuses_a_table_of_the_wrong_shape_or_a_bad_point():
    with pytest.raises(liberty.LibertyError, match="values are not 2 x 3"):
        liberty.interpolate(I1, I2, [row[:2] for row in VALUES], 0.15, 0.02)
    with pytest.raises(liberty.LibertyError, match="needs two on each axis"):
        liberty.interpolate([0.1], I2, [VALUES[0]], 0.1, 0.02)
    with pytest.raises(liberty.LibertyError, match="not a finite number"):
        liberty.interpolate(I1, I2, VALUES, float("nan"), 0.02)


# --- the errors and the worst pick

def test_error_reads_each_output_edge_at_its_own_input_slew():
    # rise and fall tables differ; the rising output is read at slew 0.15 and the falling at 0.2
    table = (I1, I2, VALUES, [[v + 1 for v in row] for row in VALUES])
    e = fidelity.error(table, 0.15, 0.2, 0.02, 2.4375e3, 3.75e3)
    # rise: 2.4375 ns, exact; fall at (0.2, 0.02): t = 0.5, u = 0.25: (0.5 * 0.75 * 2 + 0.5 * 0.75 * 6
    # + 0.5 * 0.25 * 3 + 0.5 * 0.25 * 10) = 4.625 ns, against 3.75 ns: +23.33 %, +875 ps
    assert e["rise_pct"] == pytest.approx(0.0, abs=1e-9) and e["rise_ps"] == pytest.approx(0.0, abs=1e-6)
    assert e["fall_pct"] == pytest.approx(100 * 0.875 / 3.75) and e["fall_ps"] == pytest.approx(875.0)
    # t_LH - t_HL: table 2437.5 - 4625 against run 2437.5 - 3750, so -875 ps
    assert e["skew_ps"] == pytest.approx(-875.0)
    # the slews exchanged read other values
    assert fidelity.error(table, 0.2, 0.15, 0.02, 2.4375e3, 3.75e3)["rise_ps"] != pytest.approx(0.0, abs=1)
    with pytest.raises(fidelity.FidelityError, match="must be positive"):
        fidelity.error(table, 0.15, 0.2, 0.02, 0.0, 3.75e3)


def test_worst_picks_the_greatest_magnitude_in_both_orders():
    small, large = {"e": 1.0, "at": "a"}, {"e": -3.0, "at": "b"}
    assert fidelity.worst([small, large], "e")["at"] == "b"
    assert fidelity.worst([large, small], "e")["at"] == "b"
    # the first of equals
    assert fidelity.worst([{"e": 2.0, "at": "c"}, {"e": -2.0, "at": "d"}], "e")["at"] == "c"
    with pytest.raises(fidelity.FidelityError, match="no point to pick the worst e"):
        fidelity.worst([], "e")


def test_delay_pct_keeps_the_sign_of_the_larger_edge_in_both_orders():
    assert fidelity.delay_pct({"rise_pct": 0.2, "fall_pct": -0.7}) == -0.7
    assert fidelity.delay_pct({"rise_pct": -0.7, "fall_pct": 0.2}) == -0.7


def test_edges_name_the_output_edges_of_an_inverter_and_a_buffer():
    m = {"tpd_in_r": 30e-12, "tpd_in_f": 40e-12}
    # an inverter's output rises on the input's fall
    assert fidelity.edges(INV, m) == pytest.approx((40.0, 30.0))
    assert fidelity.edges(BUF, m) == pytest.approx((30.0, 40.0))


# --- the study's points

def test_study_points_by_hand():
    index = [0.001, 0.004, 0.016]
    # the middles 0.002 and 0.008, the fixed 0.003 and 0.004 (on the index, kept) and 0.02 (past the end, dropped)
    assert fidelity.study_loads(index, [0.003, 0.004, 0.02]) == pytest.approx([0.002, 0.003, 0.004, 0.008])
    slews = [0.02, 0.08, 0.32]
    # middles 0.04 (0.16 is past the end), the end 0.1 and the fixed 0.03
    assert fidelity.study_slews(slews, [0.03, 0.2]) == pytest.approx([0.03, 0.04, 0.1])
    sets = fidelity.axis_points(slews, index, [0.03, 0.04], [0.002, 0.004])
    assert sets["load"] == [(0.02, 0.002), (0.08, 0.002)]
    assert sets["slew"] == [(s, c) for s in (0.03, 0.04) for c in index]
    assert sets["both"] == [(0.03, 0.002), (0.04, 0.002)]


def test_beyond_slews_are_the_middles_of_the_segments_above_the_end():
    # middles 0.04, 0.0894, 0.2 and 0.8: the last two lie above 0.1
    assert fidelity.beyond_slews([0.02, 0.08, 0.1, 0.4, 1.6]) == pytest.approx([0.2, 0.8])
    # a segment across the end counts by its middle: 0.05-0.4 gives 0.1414
    assert fidelity.beyond_slews([0.05, 0.4]) == pytest.approx([math.sqrt(0.02)])
    assert fidelity.beyond_slews([0.02, 0.08]) == []


def test_merged_keeps_points_apart_by_more_than_half_a_percent():
    assert fidelity.merged([0.1, 0.1004, 0.1006 * 1.0001, 0.2]) == [0.1, 0.1006 * 1.0001, 0.2]


# --- the driver

CALIBRATION = [(0.0, 0.02, 0.018), (0.001, 0.03, 0.025), (0.002, 0.05, 0.04)]


def test_driver_load_from_the_calibration_by_hand():
    # between the bare stages and the first load: a straight line, 0.001 * (0.025 - 0.02) / (0.03 - 0.02)
    assert fidelity.driver_load(CALIBRATION, 0.025, "r") == pytest.approx(0.0005)
    # between loads: log-linear, t = ln(0.04 / 0.03) / ln(0.05 / 0.03) = 0.56317, 0.001 * 2^t
    assert fidelity.driver_load(CALIBRATION, 0.04, "r") == pytest.approx(0.001 * 2 ** (math.log(4 / 3) / math.log(5 / 3)))
    # the falling edge reads its own column: t = ln(1.2) / ln(1.6)
    assert fidelity.driver_load(CALIBRATION, 0.03, "f") == pytest.approx(0.001 * 2 ** (math.log(1.2) / math.log(1.6)))
    # a slew within 2 % below the bare stages' takes no extra load; further below, none can be had
    assert fidelity.driver_load(CALIBRATION, 0.0197, "r") == 0.0
    assert fidelity.driver_load(CALIBRATION, 0.0195, "r") is None
    with pytest.raises(fidelity.FidelityError, match="beyond the calibration's 50.0 ps"):
        fidelity.driver_load(CALIBRATION, 0.06, "r")
    with pytest.raises(fidelity.FidelityError, match="do not rise with the driver's load"):
        fidelity.driver_load([(0.0, 0.02, 0.018), (0.001, 0.019, 0.025)], 0.03, "r")


def driven_case(rec, drv, back):
    """A plan of one driven pair and its hand measures: drv and back {edge: (tpd_in_r, tpd_in_f, slew at A)}."""
    plan = {"points": [("d0r", 0.04, 0.01, 0.001), ("d0f", 0.04, 0.01, 0.002)]}
    driven = {f"c.drv:d0{e}": {"tpd_in_r": v[0], "tpd_in_f": v[1], "slew_a_r": v[2], "slew_a_f": v[2]}
              for e, v in drv.items()}
    backs = {f"c.back:d0{e}": {"tpd_in_r": v[0], "tpd_in_f": v[1]} for e, v in back.items()}
    return plan, driven, backs


# a flat table: cell_rise 0.051 ns, cell_fall 0.046 ns everywhere
FLAT = ([0.01, 0.1], [0.001, 0.1], [[0.051] * 2] * 2, [[0.046] * 2] * 2)


def one_row(rec, drv, back, range_pf=0.05):
    """The one driver error record of a hand driven pair read against FLAT."""
    plan, driven, backs = driven_case(rec, drv, back)
    (found,) = fidelity.driver_errors(rec, plan, driven, backs, FLAT, "c", range_pf)
    return found


def test_driver_errors_of_an_inverter_by_hand():
    # The rising output follows the falling input: from the 'f' run, tpd_in_f; the falling output from the 'r'
    # run, tpd_in_r. Driven: t_LH 50, t_HL 45 ps; ramp: t_LH 52, t_HL 44 ps.
    row = one_row(INV, {"r": (45e-12, 99e-12, 40.4e-12), "f": (99e-12, 50e-12, 39.2e-12)},
                  {"r": (44e-12, 98e-12), "f": (98e-12, 52e-12)})
    assert row["driven_skew_ps"] == pytest.approx(5.0) and row["ramp_skew_ps"] == pytest.approx(8.0)
    assert row["edge_ps"] == pytest.approx(-3.0)
    # table 51 - 46 = 5 ps against the driven 5 ps
    assert row["liberty_ps"] == pytest.approx(0.0, abs=1e-9)
    assert row["slew_r"] == pytest.approx(0.0404) and row["slew_f"] == pytest.approx(0.0392)
    assert row["slew_off_pct"] == pytest.approx(2.0) and row["inside"]
    # the edge shifts: t_LH 50 against 52 ps (-2 ps, -3.85 %), t_HL 45 against 44 ps (+1 ps, +2.27 %)
    assert row["shift_ps"] == pytest.approx(-2.0) and row["shift_pct"] == pytest.approx(-200 / 52)
    assert not row["past_arcs"]


def test_an_edge_shift_past_both_of_arcs_bounds_is_counted():
    # t_LH 55 against 52 ps: +3 ps and +5.77 %, past both 2 ps and 5 %
    row = one_row(INV, {"r": (45e-12, 99e-12, 40e-12), "f": (99e-12, 55e-12, 40e-12)},
                  {"r": (44e-12, 98e-12), "f": (98e-12, 52e-12)})
    assert row["past_arcs"] and row["shift_ps"] == pytest.approx(3.0)
    # +3 ps on a 100 ps edge (3 %) is past 2 ps but not 5 %
    row = one_row(INV, {"r": (45e-12, 99e-12, 40e-12), "f": (99e-12, 103e-12, 40e-12)},
                  {"r": (44e-12, 98e-12), "f": (98e-12, 100e-12)})
    assert not row["past_arcs"]


def test_driver_errors_of_a_buffer_by_hand():
    # a buffer's rising output follows the rising input: from the 'r' run, tpd_in_r
    row = one_row(BUF, {"r": (50e-12, 99e-12, 40e-12), "f": (99e-12, 45e-12, 40e-12)},
                  {"r": (52e-12, 98e-12), "f": (98e-12, 44e-12)}, 0.005)
    assert row["edge_ps"] == pytest.approx(-3.0) and not row["inside"]


def test_driver_errors_with_a_missing_run_fail():
    with pytest.raises(fidelity.FidelityError, match="point c.drv:d0f: no result"):
        one_row(BUF, {"r": (50e-12, 99e-12, 40e-12)}, {"r": (52e-12, 98e-12)})


# --- the misses and the report

DRIVEN = {"slew": 0.04, "load": 0.003, "inside": True, "edge_ps": 0.3, "liberty_ps": 0.0, "slew_r": 0.04,
          "slew_f": 0.04, "driven_skew_ps": 0.0, "ramp_skew_ps": 0.0, "slew_off_pct": 0.0, "shift_ps": 0.5,
          "shift_pct": 1.0, "past_arcs": False}


def row(axis, slew, load, inside, pct, skew):
    """One interpolation error record."""
    return {"axis": axis, "slew": slew, "load": load, "inside": inside, "delay_pct": pct, "rise_pct": pct,
            "fall_pct": 0.0, "rise_ps": 0.0, "fall_ps": 0.0, "skew_ps": skew}


def record(new_rows, driver_rows=()):
    """A hand record of one cell and corner."""
    index = ([0.0186, 0.1], [0.001, 0.01])
    return {"commit": "abc1234", "day": "2026-12-23", "ngspice": "ngspice-45", "command": "python -m inskew.fidelity",
            "seconds": 12.0, "workers": 2, "points": 40, "runs": 4,
            "cells": {"hand_inv typ": {"cell": "hand_inv", "corner": "typ", "inverting": True, "range_pf": 0.005, "max_pf": 0.01,
                                       "benches": {"fo4": [0.025, 0.026], "tree": [0.032, 0.031]},
                                       "loads": [0.003], "slews": [0.04], "kit_index": index, "new_index": index,
                                       "interpolation": {"kit": new_rows, "new": new_rows},
                                       "committed_max_pct": 0.0, "driver": list(driver_rows), "unreachable": [],
                                       "calibration": [[0.0, 0.0191, 0.0162], [0.0005, 0.021, 0.0176]]}},
            "kit": {}}


def test_misses_just_past_each_limit_and_not_at_it():
    at = [row("load", 0.04, 0.003, True, 0.5, 0.3), row("slew", 0.04, 0.003, True, -0.5, -0.3),
          row("both", 0.04, 0.008, False, 2.0, 5.0)]
    drv = [DRIVEN]
    assert fidelity.misses(record(at, drv)) == []
    past = [row("load", 0.04, 0.003, True, 0.51, 0.1), row("slew", 0.04, 0.004, True, 0.1, -0.31),
            row("both", 0.04, 0.008, False, -2.01, 0.0)]
    drv_past = [dict(drv[0], edge_ps=-0.31)]
    found = fidelity.misses(record(past, drv_past))
    assert [f[2] for f in found] == ["delay", "skew", "beyond", "driver"]
    assert found[0] == ("hand_inv", "typ", "delay", "+0.51 % at 40 ps, 3 fF (load axis), against 0.5 %")
    assert found[1][3] == "-0.310 ps at 40 ps, 4 fF (slew axis), against 0.3 ps"
    assert found[2][3] == "-2.01 % at 40 ps, 8 fF (both axis), against 2 %"


def test_report_of_a_hand_record_names_its_run_and_misses():
    text = fidelity.report(record([row("load", 0.04, 0.003, True, 0.8, 0.1)]), "The ramp stays.")
    assert text.startswith("# Liberty fidelity of the central cells\n")
    assert "Generated by `python -m inskew.fidelity` (inskew/fidelity.py) from its run on 2026-12-23 (UTC) at " \
           "commit\nabc1234 with ngspice-45" in text
    assert "| hand_inv | rule's | load | +0.80 % (40 ps, 3 fF) | +0.100 ps (40 ps, 3 fF) | no point |" in text
    assert "- hand_inv typ, delay: +0.80 % at 40 ps, 3 fF (load axis), against 0.5 %" in text
    assert text.rstrip().endswith("## The driver\n\nThe ramp stays.")


def test_report_from_a_missing_or_garbled_record_fails(tmp_path, capsys):
    assert fidelity.write_report(tmp_path / "out.md", tmp_path / "none.json") == 1
    (tmp_path / "bad.json").write_text("{\"cells\": ")
    assert fidelity.write_report(tmp_path / "out.md", tmp_path / "bad.json") == 1
    assert capsys.readouterr().err.count("fidelity: no usable record of the last run") == 2
    assert not (tmp_path / "out.md").exists()


# --- a Liberty's tables

def test_a_liberty_with_a_missing_or_garbled_table_fails_naming_it():
    with pytest.raises(liberty.LibertyError, match=r"cell hand_inv: no fall_transition table"):
        fidelity.liberty_table(liberty.read(CASES / "liberty_missing_table.lib"), "hand_inv")
    with pytest.raises(liberty.LibertyError, match=r"cell hand_inv cell_fall: value nan is not a finite number"):
        fidelity.liberty_table(liberty.read(CASES / "liberty_nan_value.lib"), "hand_inv")
    with pytest.raises(liberty.LibertyError, match="cell no_such: 0 cell groups"):
        fidelity.liberty_table(liberty.read(CASES / "liberty_hand_cell.lib"), "no_such")


def test_the_decision_gives_its_figures_from_the_record():
    drv = [dict(DRIVEN, edge_ps=-5.8), dict(DRIVEN, edge_ps=-0.9, past_arcs=True)]
    text = fidelity.decision(record([row("load", 0.04, 0.003, True, 0.1, 0.1)], drv))
    assert "move t_LH - t_HL by no point on the buffers and -5.80 to -0.90 ps on the inverters" in text
    # the bare stages' slower edge, 19.1 ps, is above the index's first 18.6 ps
    assert "slower at 1 of 1 cell corners (hand_inv typ 19.1 ps)" in text
    assert "1 of the 2 driven points have an edge off by more than both 5 % and 2 ps" in text
    slow = record([row("load", 0.04, 0.003, True, 0.1, 0.1)], drv)
    slow["cells"]["hand_inv typ"]["calibration"][0] = [0.0, 0.0181, 0.0162]
    assert "slower at 0 of 1 cell corners (none)" in fidelity.decision(slow)
    slow["cells"]["hand_inv typ"]["calibration"][0] = [0.0, 0.0162, 0.0187]
    assert "slower at 1 of 1 cell corners (hand_inv typ 18.7 ps)" in fidelity.decision(slow)
    assert fidelity.decision(record([row("load", 0.04, 0.003, True, 0.1, 0.1)])).startswith("No driven point")


def test_the_committed_liberty_against_the_studys_table(tmp_path):
    # the hand library's inverter, copied under the central Liberty's name for a corner 'hand'
    lib = liberty.read(CASES / "liberty_hand_cell.lib")
    (tmp_path / "inskew_central_hand.lib").write_text((CASES / "liberty_hand_cell.lib").read_text())
    table = fidelity.liberty_table(lib, "hand_inv")
    assert fidelity.committed_check("hand_inv", {"name": "hand"}, table, tmp_path) == pytest.approx(0.0)
    # one fall value 1 % higher in the study's table: 1/1.01 - 1 is -0.990 %, read as its size
    fall = [row[:] for row in table[3]]
    fall[1][0] *= 1.01
    found = fidelity.committed_check("hand_inv", {"name": "hand"}, (table[0], table[1], table[2], fall), tmp_path)
    assert found == pytest.approx(100 * (1 - 1 / 1.01))
    # another index is not compared
    other = ([v * 2 for v in table[0]], table[1], table[2], table[3])
    assert fidelity.committed_check("hand_inv", {"name": "hand"}, other, tmp_path) is None
    with pytest.raises(liberty.LibertyError, match="Liberty file not found"):
        fidelity.committed_check("hand_inv", {"name": "none"}, table, tmp_path)


def test_in_range_just_inside_and_past_each_bound():
    assert fidelity.in_range(0.1, 0.05, 0.05) and fidelity.in_range(0.1004, 0.0502, 0.05)
    assert not fidelity.in_range(0.1006, 0.05, 0.05)
    assert not fidelity.in_range(0.1, 0.05026, 0.05)


def test_the_report_lists_a_driven_slew_left_out():
    rec = record([row("load", 0.04, 0.003, True, 0.1, 0.1)], [DRIVEN])
    rec["cells"]["hand_inv typ"]["unreachable"] = [0.015]
    text = fidelity.report(rec, "The ramp stays.")
    assert "| 19.1 / 16.2 | 15 | 0.0 % at most |" in text
    rec["cells"]["hand_inv typ"]["unreachable"] = []
    assert "| 19.1 / 16.2 | none | 0.0 % at most |" in fidelity.report(rec, "The ramp stays.")
