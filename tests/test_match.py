"""Matched-edge search tests."""
import json
import re
from pathlib import Path

import pytest

from inskew import extract, fo4, match, sizing, spice, template
from inskew.layout import row as layout_row

CASES = Path(__file__).parent / "cases"

KIT_SPICE = ("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
CORNERS = ["tt", "ss", "ff"]
LOADS = [12.61, 33.36, 66.72]
SPEC = (-5, 5, "tt")
ENTRY = """[isk_clkbuf_4]
basis = "hand"
fo4_ff = 12.61
leaf_ff = 33.36
loads_ff = [12.61, 33.36, 66.72]
driver_fanout = 4
driver_wire_ff = 7.66
n1_um = [0.37, 0.57]
n2_um = [0.62, 0.94]
"""


def figure(t_lh, t_hl):
    """FO4 figures of a hand pair of delays in ps."""
    return {"t_lh_ps": t_lh, "t_hl_ps": t_hl, "avg_ps": (t_lh + t_hl) / 2,
            "mismatch_pct": fo4.mismatch_pct(t_lh, t_hl), "slew_in_r_ps": 30.0, "slew_in_f_ps": 31.0,
            "slew_lh_ps": 40.0, "slew_hl_ps": 41.0}


def point(name, pairs, fo4_pair=(100, 100)):
    """A search point with tree figures {(corner, k): (t_lh, t_hl)}, every other point at 100 and 100 ps."""
    tree_figures = {(c, k): figure(*pairs.get((c, k), (100, 100))) for c in CORNERS for k in range(len(LOADS))}
    return {"name": name, "tree": tree_figures, "fo4": figure(*fo4_pair),
            "worst_pct": max(abs(f["mismatch_pct"]) for f in tree_figures.values()),
            "row": match.make_row("buf", (2, 4), [(0.88, 1.54), (2.68, 4.76)]), "out": "X", "netlist": "hand"}


# the load sets

def test_load_sets_read_and_committed_file_holds(tmp_path):
    path = tmp_path / "match.toml"
    path.write_text(ENTRY)
    entry = match.load_sets(path)["isk_clkbuf_4"]
    assert entry["loads_ff"] == LOADS and match.driver(entry) == {"fanout": 4, "wire_ff": 7.66}
    committed = match.load_sets()
    assert set(committed) == {"isk_clkbuf_4", "isk_clkbuf_8", "isk_clkinv_4"}
    # the inverter's FO4 load is the larger, so its set starts at the leaf load
    assert committed["isk_clkinv_4"]["loads_ff"] == [33.36, 44.88, 89.76]


@pytest.mark.parametrize("old, new, message", [
    ("loads_ff = [12.61, 33.36, 66.72]", "loads_ff = [12.61, 33.36, 66.0]", r"twice the larger"),
    ("loads_ff = [12.61, 33.36, 66.72]", "loads_ff = [12.61, 30.0, 66.72]", r"twice the larger"),
    ("loads_ff = [12.61, 33.36, 66.72]", "loads_ff = [33.36, 12.61, 66.72]", r"positive and rising"),
    ("leaf_ff = 33.36", "leaf_ff = 34", r"twice the larger"),
    ("driver_fanout = 4", "driver_fanout = 4.0", r"driver_fanout must be a int"),
    ("driver_wire_ff = 7.66", "driver_wire_ff = -1.0", r"driver_wire_ff at least 0"),
    ("n1_um = [0.37, 0.57]", "n1_um = [0.57, 0.37]", r"n1_um must be \[first, last\]"),
    ("basis = \"hand\"", "basis = \"hand\"\nspare = 1", r"unknown keys \['spare'\]"),
    ("fo4_ff = 12.61\n", "", r"fo4_ff must be a float"),
])
def test_garbled_load_set_fails_naming_it(old, new, message, tmp_path):
    path = tmp_path / "match.toml"
    path.write_text(ENTRY.replace(old, new))
    with pytest.raises(match.SearchError, match=r"\[isk_clkbuf_4\]: .*" + message):
        match.load_sets(path)


def test_missing_or_broken_load_file_fails(tmp_path):
    with pytest.raises(match.SearchError, match=r"not found"):
        match.load_sets(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[isk_clkbuf_4\n")
    with pytest.raises(match.SearchError, match=r"not valid TOML"):
        match.load_sets(tmp_path / "bad.toml")


# the kit cell and the grid

def test_kit_totals_of_a_buffer_and_an_inverter():
    kit = fo4.kit_path(*KIT_SPICE)
    assert match.kit_totals(kit, "sg13g2_buf_4", "buf") == (2.42, 7.44)
    assert match.kit_totals(kit, "sg13g2_inv_4", "inv") == (7.44,)
    assert match.kit_cell({"kind": "buf", "drive": 8}) == "sg13g2_buf_8"
    with pytest.raises(match.SearchError, match=r"no .subckt sg13g2_nosuch_4"):
        match.kit_totals(kit, "sg13g2_nosuch_4", "buf")


def test_finger_values_on_the_grid():
    assert match.finger_values(0.37, 0.57, 0.04) == [0.37, 0.41, 0.45, 0.49, 0.53, 0.57]
    assert match.finger_values(0.62, 0.94, 0.04) == [0.62, 0.66, 0.70, 0.74, 0.78, 0.82, 0.86, 0.90, 0.94]
    assert match.finger_values(0.62, 0.64, 0.04) == [0.62, 0.64]  # the last is kept
    with pytest.raises(match.SearchError, match=r"is empty"):
        match.finger_values(0.5, 0.4, 0.04)


def test_stage_widths_just_inside_and_past_the_row():
    limits = layout_row.vertical(template.load())
    assert (limits["wn_max"], limits["wp_max"]) == (0.96, 1.24)
    assert match.stage_widths(4, 7.44, 0.62, limits) == (2.48, 4.96)
    assert match.stage_widths(4, 7.44, 0.96, limits) == (3.84, 3.60)
    with pytest.raises(match.SearchError, match=r"PMOS finger of 1.25 um"):
        match.stage_widths(4, 7.44, 0.61, limits)
    with pytest.raises(match.SearchError, match=r"outside the row's limits"):
        match.stage_widths(4, 7.44, 0.97, limits)
    with pytest.raises(match.SearchError, match=r"off the 10 nm grid"):
        match.stage_widths(4, 7.42, 0.62, limits)


def test_ratio_widths_just_inside_and_past_the_row():
    """The study's split of a stage at a ratio: 4 fingers of 1.86 um (N + P), limits PMOS 1.24 um, NMOS 0.96 um."""
    limits = layout_row.vertical(template.load())
    assert match.ratio_widths(4, 7.44, 1.24 / 0.62, limits) == (2.48, 4.96)
    assert match.ratio_widths(4, 7.44, 1.25 / 0.61, limits) is None
    assert match.ratio_widths(4, 7.44, 0.90 / 0.96, limits) == (3.84, 3.60)
    assert match.ratio_widths(4, 7.44, 0.89 / 0.97, limits) is None
    # half a grid step rounds up: 1.86 / 2.5 = 0.744 um goes to 0.74, 1.86 / 2.4 = 0.775 um to 0.78
    assert match.ratio_widths(1, 1.86, 1.5, limits) == (0.74, 1.12)
    assert match.ratio_widths(1, 1.86, 1.4, limits) == (0.78, 1.08)
    with pytest.raises(match.SearchError, match=r"off the 10 nm grid"):
        match.ratio_widths(4, 7.42, 1.5, limits)


def test_grid_and_fine_ranges():
    limits = layout_row.vertical(template.load())
    coarse = match.grid("buf", (2, 4), (2.42, 7.44), [(0.37, 0.57), (0.62, 0.94)], match.COARSE, limits)
    assert len(coarse) == 54 and coarse[0][0] == "n1_0.37_n2_0.62"
    assert coarse[0][1] == match.make_row("buf", (2, 4), [(0.74, 1.68), (2.48, 4.96)])
    # the fine range stops at the row's limit on the low side of the output stage
    assert match.fine_ranges((0.45, 0.62), limits, (2.42, 7.44), (2, 4)) == [(0.43, 0.47), (0.62, 0.64)]
    fine = match.grid("buf", (2, 4), (2.42, 7.44), [(0.43, 0.47), (0.62, 0.64)], match.FINE, limits)
    assert len(fine) == 15
    inverters = match.grid("inv", (4,), (7.44,), [(0.62, 0.70)], match.COARSE, limits)
    assert [r for _, r in inverters][0] == {"kind": "inv", "ng": 4, "wn": 2.48, "wp": 4.96, "l": 0.13}


def test_where_a_chosen_finger_lies():
    assert match.where(0.45, (0.43, 0.47), 0.62, 0.96) == "inside the grid"
    assert match.where(0.47, (0.43, 0.47), 0.62, 0.96) == "at the grid's edge"
    assert match.where(0.62, (0.62, 0.64), 0.62, 0.96) == "at the row's finger limit"


# the minimax

def test_least_worst_over_corners_and_loads_both_orders():
    # a is worse at one point only (ss at the largest load), b is even everywhere
    a = point("a", {("ss", 2): (104, 100)})
    b = point("b", {("tt", 0): (102, 100), ("ff", 1): (100, 102)})
    assert match.least_worst([a, b], SPEC, CORNERS, LOADS) is b
    assert match.least_worst([b, a], SPEC, CORNERS, LOADS) is b
    # the worst is taken over loads as well as corners: c is best at tt but worst at the largest load
    c = point("c", {("tt", 2): (95, 100)})
    assert match.least_worst([c, b], SPEC, CORNERS, LOADS) is b
    assert match.least_worst([b, c], SPEC, CORNERS, LOADS) is b


def test_least_worst_tie_goes_to_the_faster_then_the_first():
    slow = point("slow", {("tt", 1): (102, 100), ("tt", 0): (110, 110)})
    fast = point("fast", {("tt", 1): (100, 102), ("tt", 0): (90, 90)})
    assert match.least_worst([slow, fast], SPEC, CORNERS, LOADS) is fast
    assert match.least_worst([fast, slow], SPEC, CORNERS, LOADS) is fast
    twin = point("twin", {("tt", 1): (102, 100), ("tt", 0): (90, 90)})
    assert match.least_worst([twin, fast], SPEC, CORNERS, LOADS) is twin
    assert match.least_worst([fast, twin], SPEC, CORNERS, LOADS) is fast


def test_least_worst_keeps_the_fo4_spec():
    matched = point("matched", {}, fo4_pair=(106, 100))  # FO4 +5.8 %, outside -5 to 5 %
    held = point("held", {("ss", 0): (103, 100)}, fo4_pair=(104, 100))  # FO4 +3.9 %
    assert match.least_worst([matched, held], SPEC, CORNERS, LOADS) is held
    assert match.least_worst([held, matched], SPEC, CORNERS, LOADS) is held
    with pytest.raises(match.SearchError, match=r"no point holds the FO4 mismatch at tt within -5 to 5 %"):
        match.least_worst([matched], SPEC, CORNERS, LOADS)
    with pytest.raises(match.SearchError, match=r"no points"):
        match.least_worst([], SPEC, CORNERS, LOADS)


def test_missing_corner_or_load_point_fails_naming_it():
    p = point("n1_0.45_n2_0.66", {})
    del p["tree"][("ss", 2)]
    with pytest.raises(match.SearchError, match=r"n1_0.45_n2_0.66: no figure at ss, load 66.72 fF"):
        match.least_worst([p], SPEC, CORNERS, LOADS)
    measures = {"tpd_lh_x": 1e-10, "tpd_hl_x": 1e-10, "slew_in_r": 3e-11, "slew_in_f": 3e-11,
                "slew_lh_x": 4e-11, "slew_hl_x": 4e-11}
    results = {f"cand_{c}_L{k}": measures for c in CORNERS for k in range(3)}
    results["cand_tt_fo4"] = measures
    points = [{"name": "cand", "out": "X"}]
    match.take_figures(points, results, CORNERS, LOADS, "tt")
    assert points[0]["worst_pct"] == 0
    del results["cand_ff_L1"]
    with pytest.raises(match.SearchError, match=r"cand: ff, load 33.36 fF: no result"):
        match.take_figures(points, results, CORNERS, LOADS, "tt")
    results["cand_ff_L1"] = dict(measures, tpd_hl_x=0)
    with pytest.raises(match.SearchError, match=r"cand: ff, load 33.36 fF: t_HL = 0"):
        match.take_figures(points, results, CORNERS, LOADS, "tt")
    del results["cand_tt_fo4"]
    results["cand_ff_L1"] = measures
    with pytest.raises(match.SearchError, match=r"cand: no result of the FO4 bench at tt"):
        match.take_figures(points, results, CORNERS, LOADS, "tt")


def test_limits_need_the_cells_spec_row():
    corners, spec = match.limits("isk_clkbuf_4")
    assert [c for c, _, _ in corners] == CORNERS and spec == (-5, 5, "tt")
    with pytest.raises(match.SearchError, match=r"expected one spec row fo4_isk_nosuch_4.mismatch_pct"):
        match.limits("isk_nosuch_4")


# the report and the sizing row

def found_by_hand():
    """A search record of two coarse points, one fine point and the row before."""
    a = dict(point("n1_0.45_n2_0.66", {("ss", 2): (104, 100)}), phase="coarse")
    b = dict(point("n1_0.44_n2_0.67", {("tt", 0): (101, 100)}), phase="fine")
    before = dict(point("before", {("tt", 2): (120, 100)}), phase="before")
    found = {"cell": "isk_clkbuf_4", "kind": "buf", "entry": match.load_sets()["isk_clkbuf_4"], "points": [a, b],
             "best_coarse": a, "before": before, "ranges": [(0.43, 0.47), (0.64, 0.68)], "totals": (2.42, 7.44),
             "fingers": (2, 4), "kit": "sg13g2_buf_4", "runs": 30, "extractions": 3,
             "corners": [("tt", 1.2, 25), ("ss", 1.08, 125), ("ff", 1.32, -40)], "spec": SPEC,
             "limits": {"wn_max": 0.96, "wp_max": 1.24},
             "run": {"day": "2026-12-23", "commit": "abc1234", "command": "python -m inskew.match isk_clkbuf_4",
                     "version": "ngspice-45", "workers": 2, "seconds": 10}}
    return found


def test_report_from_a_hand_case():
    found = found_by_hand()
    chosen = match.least_worst(found["points"], SPEC, CORNERS, LOADS)
    assert chosen["name"] == "n1_0.44_n2_0.67"
    text = match.report(found, chosen)
    lines = text.splitlines()
    assert lines[0] == "# Matched edges of isk_clkbuf_4 over corners and tree loads"
    assert lines[2] == "Generated by `python -m inskew.match isk_clkbuf_4` (inskew/match.py); do not edit."
    assert "commit abc1234" in text and "30 runs (1 coarse and 1 fine candidates" in text
    assert "| isk_clkbuf_4 | 0.88 | 1.54 | 2.68 | 4.76 | 1.75 | 1.78 | 1.00 | +0.00 |" in text
    assert "Its first stage's NMOS finger of 0.44 um lies inside the grid" in text
    assert "output stage's NMOS finger of 0.67 um lies inside the grid" in text
    assert "| tt | 66.72 | 120.00 | 100.00 | +18.18 | +20.00 |" in text  # the row before, its largest load
    assert "Its worst |mismatch| is 18.18 %" in text
    # each grid's table: its heading, the column heads and its own points' rows, in order
    head = lines[lines.index("### Coarse grid") + 2]
    assert head.startswith("| run | wn1 (um) | wp1 (um) |") and head.endswith("| FO4 tt (%) | average tt 16.92 fF (ps) |")
    coarse, fine = lines.index("### Coarse grid"), lines.index("### Fine grid")
    assert lines[coarse + 4].startswith("| n1_0.45_n2_0.66 | 0.88 | 1.54 | 2.68 | 4.76 | 1.75 | 1.78 | 3.92 |")
    assert lines[fine + 4].startswith("| n1_0.44_n2_0.67 | 0.88 | 1.54 | 2.68 | 4.76 | 1.75 | 1.78 | 1.00 |")
    assert coarse < fine and lines[coarse + 5] == "" and lines[fine + 2] == head


def test_round_trip_of_the_saved_record():
    found = found_by_hand()
    data = json.loads(json.dumps(match.saved(found, found["run"])))
    back = match.restored(data)
    assert back["points"][1]["tree"][("ff", 2)] == found["points"][1]["tree"][("ff", 2)]
    assert back["best_coarse"]["name"] == "n1_0.45_n2_0.66" and back["spec"] == SPEC


def test_sizing_row_written_and_read_back(tmp_path):
    found = found_by_hand()
    chosen = found["points"][1]
    block = match.sizing_block(found, chosen)
    assert block.splitlines()[0].startswith("# isk_clkbuf_4: sized for matched edges over corners and tree loads")
    table = tmp_path / "sizing.toml"
    table.write_text(sizing.SIZING.read_text())
    sizing.write_row("isk_clkbuf_4", block, table)
    row = sizing.load(table)["isk_clkbuf_4"]
    assert (row["wn1"], row["wp1"], row["wn2"], row["wp2"], row["beta"]) == (0.88, 1.54, 2.68, 4.76, 1.78)
    assert sizing.load(table)["isk_buf_4"] == sizing.load()["isk_buf_4"]
    with pytest.raises(sizing.SizingError, match=r"expected one \[isk_clkbuf_4\] row, found 0"):
        sizing.replace_row("[a]\n", "isk_clkbuf_4", "")
    with pytest.raises(sizing.SizingError, match=r"\[isk_clkbuf_4\] ng1 must be a positive number"):
        sizing.write_row("isk_clkbuf_4", "[isk_clkbuf_4]\nkind = \"buf\"\n", table)
    assert sizing.load(table)["isk_clkbuf_4"]["wn2"] == 2.68  # restored after the failed write


# the search on recorded fakes

def fake_t_lh_ps(fingers, corner, k):
    """A made-up rising delay of a candidate: least at NMOS fingers 0.45 and 0.70 um, growing with the load."""
    n1, n2 = fingers
    return 100 + 100 * abs(n1 - 0.45) + 100 * abs(n2 - 0.70) + {"tt": 0, "ss": 0.3, "ff": 0.1}[corner] + k * 0.1


@pytest.fixture
def faked(monkeypatch):
    """The search with its extraction and ngspice runs replaced by fakes that record every call."""
    calls = {"extracted": [], "runs": [], "rows": {}}

    def fake_extract(candidates, build, workers, parasitics="c"):
        candidates = list(candidates)
        calls["extracted"].append((len(candidates), parasitics))
        calls["rows"].update({name: row for name, _, row in candidates})
        return {name: CASES / "match_isk_clkbuf_4.spice" for name, _, _ in candidates}

    def fake_run_many(jobs, build, workers=None, max_runs=spice.MAX_RUNS, done=None, **_):
        jobs = list(jobs)
        calls["runs"].append(len(jobs))
        results = {}
        for name, _, _ in jobs:
            candidate, corner, tail = re.fullmatch(r"(.+)_(tt|ss|ff)_(L\d|fo4)", name).groups()
            fingers = match.fingers_of(calls["rows"][candidate])
            k = 0 if tail == "fo4" else int(tail[1:])
            results[name] = {"tpd_lh_x": fake_t_lh_ps(fingers, corner, k) * 1e-12, "tpd_hl_x": 100e-12,
                             "slew_in_r": 30e-12, "slew_in_f": 31e-12, "slew_lh_x": 40e-12, "slew_hl_x": 41e-12}
        return results

    monkeypatch.setattr(extract, "extract", fake_extract)
    monkeypatch.setattr(spice, "run_many", fake_run_many)
    return calls


def test_search_returns_its_record_from_recorded_fakes(faked, tmp_path):
    """search() on the committed load set and row: its runs, extractions, best coarse point and the row before."""
    found = match.search("isk_clkbuf_4", tmp_path, 2)
    assert faked["extracted"] == [(55, "rc"), (24, "rc")]  # 54 coarse and the row before, then 24 fine
    assert faked["runs"] == [550, 240]  # 9 tree runs and 1 FO4 run a candidate
    assert found["runs"] == 790 and found["extractions"] == 79
    assert found["best_coarse"]["name"] == "n1_0.45_n2_0.70" and found["best_coarse"]["phase"] == "coarse"
    assert found["ranges"] == [(0.43, 0.47), (0.68, 0.72)]
    assert len(found["points"]) == 78 and {p["phase"] for p in found["points"]} == {"coarse", "fine"}
    before = found["before"]
    assert before["name"] == "before" and sizing.stages(before["row"]) == sizing.stages(sizing.load()["isk_clkbuf_4"])
    # the row before has NMOS fingers 0.45 and 0.69 um: t_LH 101 ps on the FO4 bench at tt, 101.5 ps at ss, load 2
    assert before["fo4"]["mismatch_pct"] == pytest.approx(fo4.mismatch_pct(101.0, 100), abs=1e-9)
    assert before["worst_pct"] == pytest.approx(fo4.mismatch_pct(101.5, 100), abs=1e-9)
    chosen = match.least_worst(found["points"], found["spec"], ["tt", "ss", "ff"], found["entry"]["loads_ff"])
    assert chosen["name"] == "n1_0.45_n2_0.70"


def test_main_without_a_record_fails(tmp_path):
    with pytest.raises(SystemExit, match=r"no saved record"):
        match.main(["isk_clkbuf_4", "--from-results", "--build", str(tmp_path)])


# the block's clock nets

def test_leaf_load_must_be_the_blocks_largest():
    match.check_leaf({"leaf_a": 29.99, "leaf_b": 33.36}, 33.36)
    match.check_leaf({"leaf_b": 33.36, "leaf_a": 29.99}, 33.365)
    with pytest.raises(match.SearchError, match=r"not the block's largest, 33.36 fF on leaf_b"):
        match.check_leaf({"leaf_a": 29.99, "leaf_b": 33.36}, 33.38)
    with pytest.raises(match.SearchError, match=r"not the block's largest, 33.36 fF on leaf_b"):
        match.check_leaf({"leaf_b": 33.36, "leaf_a": 29.99}, 29.99)
    with pytest.raises(match.SearchError, match=r"no leaf net"):
        match.check_leaf({}, 33.36)


def test_net_rows_give_the_hand_sum():
    pins = [{"inst": f"ff{k}", "master": "sg13g2_dfrbp_1", "pin": "CLK", "cap_ff": 2.79631} for k in range(9)]
    reading = {"records": [{"net": "leaf", "kind": "leaf", "driver": "clkbuf_2_3__f_clk", "pins": pins,
                            "pins_ff": 9 * 2.79631, "wire_ff": 8.1931, "total_ff": 9 * 2.79631 + 8.1931}]}
    row = match.net_rows(reading).splitlines()[-1]
    assert row == ("| leaf | leaf | clkbuf_2_3__f_clk | 9 x 2.796 fF (sg13g2_dfrbp_1 CLK) | 25.17 | 8.19 | 33.36 |")


def test_main_without_a_block_fails_before_it_extracts_or_runs(tmp_path, monkeypatch):
    """main reads the block first: with none, it stops before any candidate is drawn, extracted or run."""
    def never(*args, **kwargs):
        pytest.fail("the search started before the block was read")

    monkeypatch.setattr(extract, "extract", never)
    monkeypatch.setattr(spice, "run_many", never)
    monkeypatch.setattr(spice, "run", never)
    with pytest.raises(SystemExit, match=r"match: .*not found"):
        match.main(["isk_clkbuf_4", "--build", str(tmp_path), "--block", str(tmp_path / "none")])
    assert not (tmp_path / "extract1").exists() and not (tmp_path / "runs1").exists()
