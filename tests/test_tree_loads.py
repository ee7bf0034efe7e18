"""Tests of the tree-load report: the range finder, the figures it reads, the Liberty limits and the report."""
import re
from pathlib import Path

import pytest

from inskew import characterise, fo4, liberty, match, sizing, tree_loads

CASES = Path(__file__).parent / "cases"
LOADS = [10.0, 20.0, 30.0, 40.0]
PROCESSES = ["tt", "ss", "ff"]
CORNERS = [{"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25},
           {"name": "slow_1p08V_125C", "process": "ss", "vdd": 1.08, "temp": 125},
           {"name": "fast_1p32V_m40C", "process": "ff", "vdd": 1.32, "temp": -40}]
ENTRY = {"basis": "hand case", "fo4_ff": 10.0, "leaf_ff": 20.0, "loads_ff": [10.0, 20.0, 40.0], "driver_fanout": 4,
         "driver_wire_ff": 7.66}
CAPS = {c["name"]: (0.001, 1.2) for c in CORNERS}


def table(tt, ss=None, ff=None, loads=LOADS):
    """{process: {load: mismatch %}} from one list per corner (a corner left out reads 0 everywhere)."""
    zero = [0.0] * len(loads)
    return {p: dict(zip(loads, values)) for p, values in zip(PROCESSES, (tt, ss or zero, ff or zero))}


# the range finder

def test_a_range_inside_the_sweep_is_interpolated_at_both_ends():
    # tt leaves +-1 % a fifth of the way from 20 to 10 fF and from 30 to 40 fF, at 18 and 32 fF
    found = tree_loads.load_range(table([-3, -0.5, 0.5, 3]), PROCESSES, LOADS, 1)
    assert found["low"] == pytest.approx(18.0) and found["high"] == pytest.approx(32.0)
    assert not found["low_edge"] and not found["high_edge"]
    assert found["best"] == 20.0 and found["worst"] == pytest.approx(0.5)
    assert tree_loads.range_text(found) == "18.0 to 32.0"


def test_an_end_where_the_sign_changes_is_interpolated_on_the_side_it_leaves():
    # -0.9 % at 30 fF to +3 % at 40 fF crosses +1 % at 30 + 10 x 1.9 / 3.9 = 34.87 fF
    found = tree_loads.load_range(table([-0.2, -0.1, -0.9, 3]), PROCESSES, LOADS, 1)
    assert found["high"] == pytest.approx(30 + 10 * 1.9 / 3.9) and found["low_edge"]


def test_the_corner_that_leaves_first_sets_the_end_in_both_orders():
    # tt passes 1 % at 32 fF, ss at 35 fF: the end is 32 fF whichever corner holds which
    early, late = [0, 0, 0.5, 3], [0, 0, 0.5, 1.5]
    for tt, ss in ((early, late), (late, early)):
        assert tree_loads.load_range(table(tt, ss), PROCESSES, LOADS, 1)["high"] == pytest.approx(32.0)


def test_ranges_that_reach_each_edge_say_so():
    low = tree_loads.load_range(table([0.1, 0.4, 0.8, 3]), PROCESSES, LOADS, 1)
    assert low["low"] == 10.0 and low["low_edge"] and not low["high_edge"]
    assert tree_loads.range_text(low).startswith("10.0 (sweep's edge) to 3")
    high = tree_loads.load_range(table([3, 0.8, 0.4, 0.1]), PROCESSES, LOADS, 1)
    assert high["high"] == 40.0 and high["high_edge"] and not high["low_edge"]
    assert tree_loads.range_text(high).endswith("to 40.0 (sweep's edge)")
    both = tree_loads.load_range(table([0.1, 0.2, 0.3, 0.4]), PROCESSES, LOADS, 1)
    assert (both["low"], both["high"], both["low_edge"], both["high_edge"]) == (10.0, 40.0, True, True)


def test_no_load_within_the_limit_gives_none_and_the_limit_itself_holds():
    assert tree_loads.load_range(table([1.01, 1.01, 1.01, 1.01]), PROCESSES, LOADS, 1) is None
    assert tree_loads.range_text(None) == "none"
    at = tree_loads.load_range(table([1.0, 1.0, 1.0, 1.0]), PROCESSES, LOADS, 1)
    assert at["low_edge"] and at["high_edge"]
    # one corner just past the limit at every load is enough to give none
    assert tree_loads.load_range(table([0, 0, 0, 0], ff=[-1.01] * 4), PROCESSES, LOADS, 1) is None


def test_the_best_point_is_the_least_worst_in_both_orders():
    # two dips, the deeper one first and then last: the range is the one around the deeper dip
    first = tree_loads.load_range(table([0.2, 2, 2, 0.6]), PROCESSES, LOADS, 1)
    assert first["best"] == 10.0 and first["high"] < 20
    last = tree_loads.load_range(table([0.6, 2, 2, 0.2]), PROCESSES, LOADS, 1)
    assert last["best"] == 40.0 and last["low"] > 30


def test_the_worst_corner_is_the_greatest_in_both_orders():
    # at 20 fF one corner reads 0.3 % and the other -0.8 %: the worst is 0.8 % whichever holds which
    for tt, ss in (([5, 0.3, 5, 5], [5, -0.8, 5, 5]), ([5, -0.8, 5, 5], [5, 0.3, 5, 5])):
        found = tree_loads.load_range(table(tt, ss), PROCESSES, LOADS, 1)
        assert found["best"] == 20.0 and found["worst"] == pytest.approx(0.8)


def test_a_missing_corner_or_load_point_fails_naming_it():
    gone = table([0, 0, 0, 0])
    del gone["ss"]
    with pytest.raises(tree_loads.TreeLoadsError, match="no figures at corner ss"):
        tree_loads.load_range(gone, PROCESSES, LOADS, 1)
    short = table([0, 0, 0, 0])
    del short["ff"][30.0]
    with pytest.raises(tree_loads.TreeLoadsError, match="corner ff, load 30 fF"):
        tree_loads.load_range(short, PROCESSES, LOADS, 1)


# the sweep, the netlists and the runs

def test_the_sweep_holds_the_load_set_in_order():
    loads = tree_loads.sweep_loads([12.61, 33.36, 66.72])
    assert loads == sorted(loads) and {12.61, 33.36, 66.72} <= set(loads) and len(loads) == 12
    assert loads[0] == 5 and loads[-1] == 100
    with pytest.raises(tree_loads.TreeLoadsError, match="positive"):
        tree_loads.sweep_loads([0.0])


def test_equal_rows_run_once_and_unequal_rows_twice():
    rows = sizing.load()
    same_rows = dict(rows, isk_clkbuf_4=dict(tree_loads.OLD_ROW))
    cases, same = tree_loads.netlist_cases(same_rows)
    assert same and [c["key"] for c in cases] == ["clkbuf_rc", "buf_rc", "clkbuf_c", "buf_c", "kit_c"]
    new = dict(tree_loads.OLD_ROW, wn2=3.60, wp2=3.84)
    cases, same = tree_loads.netlist_cases(dict(rows, isk_clkbuf_4=new))
    assert not same and [c["key"] for c in cases] == ["old_rc", "new_rc", "buf_rc", "old_c", "new_c", "buf_c",
                                                       "kit_c"]
    assert next(c for c in cases if c["key"] == "new_rc")["row"] is new
    assert {c["cell"] for c in cases if c["key"].startswith(("old", "new"))} == {"isk_clkbuf_4"}


@pytest.fixture
def no_runs(monkeypatch):
    """An extractor and an ngspice runner that fail the test at their first call."""
    def refuse(*args, **kwargs):
        pytest.fail("the test started an extraction or an ngspice run")
    monkeypatch.setattr(tree_loads.extract, "extract", refuse)
    monkeypatch.setattr(tree_loads.spice, "run_many", refuse)


def test_the_committed_load_set_runs_inside_the_limit_and_one_run_more_is_refused(tmp_path, monkeypatch, no_runs):
    """The runs of the committed cells/match.toml, cells/sizing.toml and corners, counted as measure counts them."""
    rows, entry, corners = sizing.load(), match.load_sets()[tree_loads.CELL], characterise.corners()
    cases, _, loads, runs = tree_loads.plan_runs(rows, entry, corners)
    assert runs == len(cases) * len(loads) * len(corners) and runs <= tree_loads.MAX_RUNS

    # hold the limit at the count, then one run below it
    monkeypatch.setattr(tree_loads, "MAX_RUNS", runs)
    assert tree_loads.plan_runs(rows, entry, corners)[3] == runs
    monkeypatch.setattr(tree_loads, "MAX_RUNS", runs - 1)
    refused = f"^{runs} runs asked for, more than the limit of {runs - 1}$"
    with pytest.raises(tree_loads.TreeLoadsError, match=refused):
        tree_loads.plan_runs(rows, entry, corners)
    with pytest.raises(tree_loads.TreeLoadsError, match=refused):
        tree_loads.measure(tmp_path, 1, rows, entry, corners)
    assert not any(tmp_path.iterdir())


def test_too_many_runs_fail_before_any_extraction(tmp_path, no_runs):
    rows = dict(sizing.load(), isk_clkbuf_4=dict(tree_loads.OLD_ROW, wn2=3.60, wp2=3.84))
    entry = dict(ENTRY, loads_ff=[12.61, 33.36, 66.72, 70.0])  # 13 loads x 7 netlists x 3 corners
    with pytest.raises(tree_loads.TreeLoadsError, match=f"273 runs asked for, more than the limit of "
                                                          f"{tree_loads.MAX_RUNS}"):
        tree_loads.measure(tmp_path, 1, rows, entry, CORNERS)
    assert not any(tmp_path.iterdir())


def test_the_netlists_parasitics_are_checked():
    rc = {"label": "hand", "parasitics": "rc"}
    c = {"label": "hand", "parasitics": "c"}
    tree_loads.check_wiring(CASES / "parasitics_rc_good.spice", rc)
    tree_loads.check_wiring(CASES / "parasitics_c_good.spice", c)
    with pytest.raises(tree_loads.TreeLoadsError, match="is C only .0 resistors., expected RC"):
        tree_loads.check_wiring(CASES / "parasitics_rc_no_r.spice", rc)
    with pytest.raises(tree_loads.TreeLoadsError, match="is RC .* expected C only"):
        tree_loads.check_wiring(CASES / "parasitics_c_with_r.spice", c)


def test_each_corner_and_load_gets_its_own_tree_deck(tmp_path):
    path = tmp_path / "isk_clkbuf_4.spice"
    path.write_text(fo4.schematic_netlist("isk_clkbuf_4", tree_loads.OLD_ROW))
    case = {"key": "clkbuf_rc", "label": "isk_clkbuf_4", "cell": "isk_clkbuf_4", "parasitics": "rc",
            "netlist": path}
    jobs, meta, labels = tree_loads.bench_jobs([case], CORNERS, [5.0, 33.36], {"fanout": 4, "wire_ff": 7.66})
    assert len(jobs) == 6 and len({name for name, _, _ in jobs}) == 6
    deck = dict((name, text) for name, text, _ in jobs)["clkbuf_rc_ss_L1"]
    assert meta["clkbuf_rc"] == ("X", "isk_clkbuf_4 RC") and labels["clkbuf_rc_ss_L1"] == "isk_clkbuf_4 RC ss 33.36 fF"
    assert ".lib cornerMOSlv.lib mos_ss" in deck and "\nVDD vdd 0 1.08\n" in deck and ".temp 125" in deck
    assert re.search(r"^CL x 0 33\.36f$", deck, re.MULTILINE)
    assert re.search(r"^CW_s2 \S+ 0 7\.66f$", deck, re.MULTILINE)


# the figures and the Liberty limits

def test_figures_are_read_by_edge_and_a_missing_one_fails_naming_the_run():
    # a rise of 110 ps against a fall of 90 ps is +20 % of their 100 ps mean
    measures = {"tpd_lh_x": 110e-12, "tpd_hl_x": 90e-12, "slew_in_r": 40e-12, "slew_in_f": 30e-12,
                "slew_lh_x": 70e-12, "slew_hl_x": 50e-12}
    meta = {"a": ("X", "hand")}
    found = tree_loads.gather({"a_tt_L0": measures}, meta, ["tt"], [5.0])["a"]["tt"][5.0]
    assert found["t_lh_ps"] == pytest.approx(110) and found["t_hl_ps"] == pytest.approx(90)
    assert found["mismatch_pct"] == pytest.approx(20.0)
    assert (found["slew_lh_ps"], found["slew_hl_ps"]) == pytest.approx((70, 50))
    assert (found["slew_in_r_ps"], found["slew_in_f_ps"]) == pytest.approx((40, 30))
    with pytest.raises(tree_loads.TreeLoadsError, match="hand: tt, load 5 fF: measure 'slew_hl_x' missing"):
        tree_loads.gather({"a_tt_L0": {k: v for k, v in measures.items() if k != "slew_hl_x"}}, meta, ["tt"], [5.0])
    with pytest.raises(tree_loads.TreeLoadsError, match="hand: tt, load 5 fF: no result"):
        tree_loads.gather({}, meta, ["tt"], [5.0])


def test_the_output_limits_are_read_from_the_liberty():
    path = CASES / "liberty_hand_cell.lib"
    assert tree_loads.output_caps({"typ": path}, "hand_buf") == {"typ": (0.001, 0.04)}
    assert tree_loads.output_caps({"typ": path}, "hand_inv") == {"typ": (0.001, 0.01)}
    with pytest.raises(tree_loads.TreeLoadsError, match="0 cell groups named isk_clkbuf_4"):
        tree_loads.output_caps({"typ": path}, "isk_clkbuf_4")
    with pytest.raises(liberty.LibertyError, match="not found"):
        tree_loads.output_caps({"typ": CASES / "no_such.lib"}, "hand_buf")


def test_limits_at_the_ends_of_the_load_index_are_said_to_be_its_ends():
    index = characterise.load_index(4, "isk_clkbuf_4")
    text, cap_ff = tree_loads._caps_text({c["name"]: (index[0], index[-1]) for c in CORNERS}, 4)
    assert f"max_capacitance of {index[-1]:g} pF ({index[-1] * 1000:g} fF) and a min_capacitance of " \
           f"{index[0]:g} pF at all three corners" in text
    assert "Both are written by characterise.py as the ends of the cell's load index" in text
    assert "These are not the ends" not in text and cap_ff == pytest.approx(index[-1] * 1000)


def test_limits_off_the_load_index_quote_both_ends_of_the_index():
    """Both ends of characterise.load_index(drive, cell), as the sentence formats them, whichever limit is off the index."""
    index = characterise.load_index(4, "isk_clkbuf_4")
    ends = f"today ({index[0]:g} to {index[-1]:g} pF), so the Liberty files are older than that index."
    assert ends == "today (0.001 to 1.2 pF), so the Liberty files are older than that index."
    off = {"lower min": (index[0] * 2, index[-1]), "upper max": (index[0], index[-1] * 0.75)}
    for name, pair in off.items():
        text, _ = tree_loads._caps_text({c["name"]: pair for c in CORNERS}, 4)
        assert ends in text and "Both are written" not in text, name

    # one corner off the index, its max the least, is named with each corner's own
    caps = dict({c["name"]: (index[0], index[-1]) for c in CORNERS}, fast_1p32V_m40C=(index[0], 0.9))
    text, cap_ff = tree_loads._caps_text(caps, 4)
    assert "max_capacitance of 1.2 pF at typ_1p20V_25C, 1.2 pF at slow_1p08V_125C, 0.9 pF at fast_1p32V_m40C." in text
    assert ends in text and cap_ff == pytest.approx(900)


def test_the_committed_liberty_limit_is_the_end_of_the_load_index():
    caps = tree_loads.output_caps(tree_loads.liberty_paths(characterise.corners()))
    index = characterise.load_index(4, "isk_clkbuf_4")
    assert set(caps.values()) == {(index[0], index[-1])} == {(0.001, 1.2)}


# the report

def hand_found(cases, loads, slope=0.1, zero=25.0):
    """Figures of every case: mismatch rises through 0 at zero fF by slope % a fF, the edges around 100 ps."""
    found = {}
    for c in cases:
        for p in PROCESSES:
            for load in loads:
                m = slope * (load - zero)
                t_hl = 100.0
                t_lh = t_hl * (200 + m) / (200 - m)  # (t_lh - t_hl) / mean = m %
                found.setdefault(c["key"], {}).setdefault(p, {})[load] = {
                    "t_lh_ps": t_lh, "t_hl_ps": t_hl, "avg_ps": (t_lh + t_hl) / 2,
                    "mismatch_pct": fo4.mismatch_pct(t_lh * 1e-12, t_hl * 1e-12), "slew_in_r_ps": 40.0,
                    "slew_in_f_ps": 30.0, "slew_lh_ps": 70.0, "slew_hl_ps": 50.0}
    return found


def hand_cases(tmp_path, rows):
    """The cases of a hand run, each with a small netlist file: Inskew RC ones with a resistor."""
    cases, same = tree_loads.netlist_cases(rows)
    for c in cases:
        path = tmp_path / f"{c['key']}.spice"
        path.write_text("* hand\nR1 a b 1\n" if c["parasitics"] == "rc" else "* hand\nC1 a b 1f\n")
        c["netlist"] = path
    return cases, same


def test_the_report_renders_a_hand_case(tmp_path):
    rows = dict(sizing.load(), isk_clkbuf_4=dict(tree_loads.OLD_ROW))
    cases, same = hand_cases(tmp_path, rows)
    loads = [5.0, 10.0, 20.0, 30.0, 40.0, 60.0, 100.0]
    found = hand_found(cases, loads)
    text = tree_loads.report(cases, same, found, CORNERS, loads, ENTRY, CAPS, 4, "Run: hand.",
                             "python -m inskew.tree_loads")
    assert text.startswith("# Clock-buffer edges against load\n\nGenerated by `python -m inskew.tree_loads`")
    for heading in ("## Cells and netlists", "## Matched load ranges", "## Should max_capacitance state the range?",
                    "## RC extracted netlists", "## C-only extracted netlists"):
        assert text.count(heading + "\n") == 1, heading
    assert "The two rows are equal in this run" in text
    assert "![Mismatch against load at each corner](tree-loads.png)" in text
    # mismatch 0.1 % a fF from 25 fF: within 1 % from 15 to 35 fF, within 5 % from the first point to 75 fF
    assert "| isk_clkbuf_4 (old = new) | RC | 20 | 0.50 | 15.0 to 35.0 | 5.0 (sweep's edge) to 75.0 |" in text
    assert "| sg13g2_buf_4 | C only | 20 | 0.50 |" in text and "| sg13g2_buf_4 | RC |" not in text
    assert "max_capacitance of 1.2 pF (1200 fF)" in text and "16 times below the max_capacitance" in text
    assert "which runs up to the kit's last X1 load of 0.3 pF times the drive of 4" in text
    assert "lies inside the 5 % range, with a worst |mismatch| of 0.50 %" in text
    assert "shows no lower end that a min_capacitance could state" in text
    assert "a 5 % range of 5.0 (sweep's edge) to 75.0 fF, the same as the RC one." in text
    # fifteen per-corner tables of seven loads, the load set named and the figures as built
    assert text.count("\n### ") == 15
    assert "| 20 (largest leaf) | 99.50 | 100.00 | -0.50 | 70.00 | 50.00 | 40.0 | 30.0 |" in text
    assert "| 40 (twice the largest leaf) |" in text and "| 10 (FO4 load) |" in text
    assert "None" not in text and "nan" not in text


def test_the_report_names_old_and_new_apart_and_a_range_that_is_none(tmp_path):
    rows = dict(sizing.load(), isk_clkbuf_4=dict(tree_loads.OLD_ROW, wn2=3.60, wp2=3.84))
    cases, same = hand_cases(tmp_path, rows)
    loads = [5.0, 10.0, 20.0, 30.0, 40.0, 60.0, 100.0]
    found = hand_found(cases, loads, slope=0.9)  # within 1 % nowhere, within 5 % from 19.44 to 30.56 fF
    text = tree_loads.report(cases, same, found, CORNERS, loads, ENTRY, CAPS, 4, "Run: hand.", "cmd")
    assert "The two rows differ" in text and text.count("\n### ") == 21
    assert "| isk_clkbuf_4 (old) | RC | 20 | 4.50 | none | 19.4 to 30.6 |" in text
    assert "isk_clkbuf_4 (new) holds |mismatch| within 5 % at all three corners from 19.4 to 30.6 fF and " \
           "within 1 % at no load of the sweep" in text


def test_the_report_says_a_leaf_outside_the_range_and_how_a_limit_would_split_it(tmp_path):
    cases, same = hand_cases(tmp_path, dict(sizing.load(), isk_clkbuf_4=dict(tree_loads.OLD_ROW)))
    loads = [5.0, 10.0, 20.0, 30.0, 40.0, 60.0, 100.0]
    found = hand_found(cases, loads, slope=0.4, zero=0.0)  # 2 % at 5 fF, 4 % at 10 fF, 8 % at 20 fF
    text = tree_loads.report(cases, same, found, CORNERS, loads, ENTRY, CAPS, 4, "Run: hand.", "cmd")
    # 5 % is passed a quarter of the way from 10 to 20 fF: 12.5 fF, 96 times below 1200 fF
    assert "| isk_clkbuf_4 (old = new) | RC | 5 | 2.00 | none | 5.0 (sweep's edge) to 12.5 |" in text
    assert "12.5 fF, is 96 times below the max_capacitance" in text
    assert "largest leaf net, 20 fF, lies outside the 5 % range, with a worst |mismatch| of 8.00 %" in text
    assert "A max_capacitance of 12.5 fF, the upper end of the 5 % range, would therefore hold" in text
    assert "would be split into at least 2 nets" in text and "largest leaf lies outside the range" in text
    assert "input slews of 40.0 ps rising and 30.0 ps falling at tt" in text


def test_the_report_says_how_the_old_row_was_chosen(tmp_path):
    """The old row's search, its command, candidate and FO4 figures, quoted from the module's constants."""
    cases, same = hand_cases(tmp_path, dict(sizing.load(), isk_clkbuf_4=dict(tree_loads.OLD_ROW)))
    text = tree_loads.report(cases, same, hand_found(cases, LOADS), CORNERS, LOADS, ENTRY, CAPS, 4, "Run: hand.",
                             "cmd")
    paragraph = text.split("## Cells and netlists\n\n")[1].split("\n\n")[0]
    assert paragraph.startswith(
        "The old isk_clkbuf_4 is the row of cells/sizing.toml at commit 0f3afd2, sized for matched edges on the FO4 "
        "bench. It was chosen by the earlier search on the FO4 bench alone, run at commit ae05f47 on C-only "
        "extracted netlists at tt, ss and ff, as its candidate x_wn1_1.10_wn2_3.72, whose widths are given in the "
        "table below.")
    assert ("On those C-only netlists the search read an FO4 mismatch of -1.10 % at tt and a worst |mismatch| of "
            "1.10 % over the corners (-1.10 % at tt, +0.48 % at ss and +0.43 % at ff). On its RC netlist, the one "
            "sign-off reads, the FO4 bench of the matched-edge search's first run (commit 5dcc26d) read -0.70 % at tt. "
            "The new isk_clkbuf_4") in paragraph
    assert "clkbuf_search" not in text and "clkbuf-search" not in text


def test_the_old_search_worst_is_the_greatest_in_both_orders():
    for read in ({"tt": -0.2, "ss": 0.9, "ff": -0.5}, {"tt": 0.9, "ss": -0.2, "ff": -0.5},
                 {"tt": 0.2, "ss": -0.9, "ff": 0.5}):
        text = tree_loads.old_search_text(dict(tree_loads.OLD_SEARCH, mismatch_pct=read),
                                          {"commit": "abc1234", "tt_pct": 0.1})
        assert "a worst |mismatch| of 0.90 % over the corners" in text and "read +0.10 % at tt" in text


def test_the_report_fails_naming_a_missing_corner(tmp_path):
    cases, same = hand_cases(tmp_path, dict(sizing.load(), isk_clkbuf_4=dict(tree_loads.OLD_ROW)))
    found = hand_found(cases, LOADS)
    del found["buf_c"]["ff"]
    with pytest.raises(tree_loads.TreeLoadsError, match=r"isk_buf_4 C only: no figures at corner ff"):
        tree_loads.report(cases, same, found, CORNERS, LOADS, ENTRY, CAPS, 4, "Run: hand.", "cmd")


def test_the_plot_is_written_and_names_the_run(tmp_path):
    cases, _ = hand_cases(tmp_path, dict(sizing.load(), isk_clkbuf_4=dict(tree_loads.OLD_ROW)))
    path = tree_loads.plot(cases, hand_found(cases, LOADS), CORNERS, LOADS, ENTRY, "hand run",
                           tmp_path / "plot.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and path.stat().st_size > 10000


def test_a_missing_entry_or_a_bad_worker_count_fails(monkeypatch, capsys):
    monkeypatch.setattr(tree_loads.match, "load_sets", lambda: {})
    assert tree_loads.main([]) == 1
    assert "tree_loads: cells/match.toml: no [isk_clkbuf_4] entry" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        tree_loads.main(["--workers", str(tree_loads.MAX_WORKERS + 1)])
