"""Study report tests."""
import copy
import json
import re

import pytest

from inskew import sizing
from inskew.study import __main__ as study_main
from inskew.study import bench, model, report, run, strength

TEXT = report.REPORT.read_text() if report.REPORT.is_file() else ""

# hand case, per slew (ns): t_HL's a0, t_LH's b1 and b3 (ps), the swept vertex's shift below the fitted beta per
# unit of g, and the vertex delay at g 0 (ps); a1, a2, a3 = 8, 5, 2 and b2 = 5 at every slew
HAND = {0.0186: (6.0, 15.68, 4.0, 0.001, 16.0),
        0.0412: (8.0, 15.68, 4.5, 0.003, 18.0),
        0.0966: (12.0, 16.0, 5.0, 0.006, 22.0),
        0.3294: (30.0, 17.0, 6.0, 0.010, 40.0)}
HAND_FO4 = 0.0412          # ns, the hand FO4 bench's mean input slew
HAND_EDGE = (0.3294, 10)   # this point's vertex lies 0.40 below its fitted beta, past its window
CURVE = 10.0               # ps per unit beta squared, every swept parabola
RESOLUTION = 0.002         # ps, the fine re-run's shift
SWEEP_ROWS = [
    "| 0.0186 | 1.403 to 1.410 | 1.400 to 1.403 | 0 | 0.0010 | 0.0012 | 0 | 0.0257 | 0.0299 |",
    "| 0.0412 (FO4) | 1.421 to 1.472 | 1.418 to 1.443 | 0 | 0.0090 | 0.0102 | 6 | 0.0111 | 0.0444 |",
    "| 0.0966 | 1.449 to 1.535 | 1.443 to 1.481 | 0 | 0.0360 | 0.0391 | 8 | 0.0088 | 0.0138 |",
    "| 0.3294 | 1.517 to 1.658 | 1.350 to 1.568 | 1 | 1.5159 | 1.3771 | 9 | 0.2867 | 0.2604 |",
]


def coefficients(slew):
    """The hand t_HL and t_LH coefficients of one slew."""

    # b0 = a0 + 16.32 puts the equal edges near beta 2 at g 4
    a0, b1, b3, _, _ = HAND[slew]
    return [a0, 8.0, 5.0, 2.0], [a0 + 16.32, b1, 5.0, b3]


def measures(average_ps, beta, slew):
    """One slew-set point's measures (s) of an average delay, t_LH above t_HL below beta 2."""
    half = 5.0 * (2.0 - beta)
    return {"tpd_hl_y": (average_ps - half) * 1e-12, "tpd_lh_y": (average_ps + half) * 1e-12,
            "slew_in_r": slew * 1e-9, "slew_in_f": slew * 1e-9}


def chain(betas, beta_eq, delay, slew_r, slew_f):
    """A self-driven or Liberty-style sweep whose edges are equal at beta_eq."""
    return [{"beta": b, "t_lh_ps": delay + 6 * (beta_eq - b), "t_hl_ps": delay - 4 * (beta_eq - b),
             "slew_in_r_ps": slew_r(b), "slew_in_f_ps": slew_f(b)} for b in betas]


def hand_results(resolution=RESOLUTION):
    """The hand case's results through JSON, the fine re-run shifted by resolution (ps)."""
    res = {"strength": {"idsat_n": 5.2e-4, "idsat_p": 2.6e-4, "ih_n": 4.72e-4, "il_n": 3.12e-4, "ieff_n": 3.92e-4,
                        "ih_p": 2.4e-4, "il_p": 1.6e-4, "ieff_p": 2.0e-4, "r_idsat": 2.0, "r": 1.96,
                        "beta_opt": 1.4, "beta_eq": 1.96},
           "strength2": {"r_idsat": 2.002, "r": 1.962}, "s_fo4": HAND_FO4, "slews": list(HAND)}

    # build the grid, fits and stationary points from the model
    grid, fits, stationary = {}, {}, {}
    for s in HAND:
        a, b = coefficients(s)
        fits[f"{s:.4f}/hl"] = {"coef": a, "avg_pct": 0.0, "worst": 0.0}
        fits[f"{s:.4f}/lh"] = {"coef": b, "avg_pct": 0.0, "worst": 0.0}
        for g in run.GAINS:
            k = report.key(s, g)
            grid[k] = {name: {"tpd_hl_y": model.delay("hl", a, beta, g) * 1e-12,
                              "tpd_lh_y": model.delay("lh", b, beta, g) * 1e-12,
                              "slew_in_r": s * 1e-9, "slew_in_f": s * 1e-9}
                       for name, beta in bench.points(run.BETAS)}
            stationary[k] = list(model.stationary(a, b, g))
    beta_rec = stationary[report.key(HAND_FO4, run.REC_GAIN)][0]

    # sweep exact parabolas, each vertex shift * g below its fitted beta
    plan, sweeps = {}, {}
    for s, (_, _, _, shift, delay) in HAND.items():
        for g in run.GAINS:
            k = report.key(s, g)
            fitted = stationary[k][0]
            top = fitted - (0.40 if (s, g) == HAND_EDGE else shift * g)
            plan[k] = run.sweep_points(fitted, beta_rec, res["strength"]["beta_opt"])
            sweeps[k] = {name: measures(delay + 7 * g + CURVE * (beta - top) ** 2, beta, s) for name, beta in plan[k]}
    fine_key = report.key(HAND_FO4, run.REC_GAIN)
    betas = dict(plan[fine_key])
    fine = {fine_key: {name: measures(report.avg_ps(m) + resolution, betas[name], HAND_FO4)
                       for name, m in sweeps[fine_key].items()}}

    # sweep the benches, edges equal at 2.2 (chain), 1.96 (Liberty-style), 2.05 (own slews), 1.9 (extracted)
    slew_r = lambda b: 48.0 - 5.0 * (b - 1.4)
    slew_f = lambda b: 34.4 + 3.0 * (b - 1.4)
    res.update(grid=grid, fits=fits, stationary=stationary, plan=plan, sweeps=sweeps, fine=fine,
               beta_rec_fit=beta_rec, fo4=chain(run.FO4_BETAS, 2.2, 30.0, slew_r, slew_f),
               lib=chain(run.FO4_BETAS, 1.96, 28.0, lambda b: 41.2, lambda b: 41.2),
               own=chain(run.FO4_BETAS, 2.05, 29.0, slew_r, slew_f),
               fo4_ext=chain(run.EXT_BETAS, 1.9, 27.0, lambda b: 44.0 - 4.0 * (b - 1.4),
                             lambda b: 32.0 + 2.0 * (b - 1.4)))
    res["run"] = {"date": "2000-01-01", "commit": "0000000", "ngspice": "ngspice-45", "cores": 2, "workers": 2,
                  "runs": 157, "transients": 1929, "seconds": 600, "command": "python -m inskew.study --write-sizing"}
    return json.loads(json.dumps(res))


def hand_rows(beta):
    """Sizing rows at beta without the kit: the two inverters, and a buffer of fixed widths."""
    return {"isk_inv_1": run.inverter_row(beta), "isk_inv_4": run.inverter_row(beta, ng=4),
            "isk_buf_4": {"kind": "buf", "ng1": 1, "wn1": 0.62, "wp1": 0.90, "ng2": 2, "wn2": 1.52, "wp2": 2.20}}


@pytest.fixture(scope="module")
def hand():
    """The hand results, their analysis, run line and sizing rows."""
    res = hand_results()
    an = report.analyse(res)
    return res, an, report.runline(res), hand_rows(an["beta_rec"])


def section(text, start, end):
    """The lines of text from the line starting with start up to the one starting with end."""
    lines = text.splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith(start))
    last = next(k for k, line in enumerate(lines) if k > first and line.startswith(end))
    return lines[first:last]


def test_report_names_its_run():
    line = re.search(r"from the run (\d{4}-\d\d-\d\d) \(UTC\) at commit (\w+)[^,]*, `python -m inskew\.study[^`]*`, (ngspice-\S+), "
                     r"(\d+) cores", TEXT)
    assert line, "the report's first paragraph must name the run: date, commit, ngspice version, cores"


def test_plots_are_written_and_small():
    for name in report.PLOTS:
        path = report.DOCS / name
        assert path.is_file() and 0 < path.stat().st_size < report.PLOT_LIMIT, name
        assert name in TEXT


def test_sizing_table_takes_the_recommendation():
    beta = float(re.search(r"Recommended: \*\*beta ([0-9.]+)\*\*", TEXT).group(1))
    rows, table = report.rows_for(beta), sizing.load()
    for cell, row in rows.items():
        for key, value in row.items():
            if key != "l":
                assert table[cell][key] == pytest.approx(value), (cell, key)
    text = sizing.SIZING.read_text()
    for cell in rows:
        head = text.split(f"[{cell}]")[0].rstrip().splitlines()[-2:]
        assert "P/N study's recommendation" in head[0] and "doc/study/pn-ratio.md" in head[1], cell
    assert "PROVISIONAL" not in text.upper()


def test_rows_for_gives_the_committed_buffer_row():
    """The buffer row that `make study --write-sizing` writes at beta 1.428: the kit buf_4's stage totals."""
    buf = report.rows_for(1.428)["isk_buf_4"]
    committed = sizing.load()["isk_buf_4"]
    assert buf == {"kind": "buf", "ng1": 2, "wn1": 1.00, "wp1": 1.42, "ng2": 4, "wn2": 3.08, "wp2": 4.36}
    assert all(committed[k] == pytest.approx(v) for k, v in buf.items() if k != "kind")
    with pytest.raises(SystemExit, match=r"beta 9.000 puts a buffer finger outside the layout's limits"):
        report.rows_for(9.0)


def test_every_section_is_there():
    for heading in ("## 1. Strength ratio", "## 2. Generalised delay model", "## 3. Stationarity",
                    "## 4. Direct sweep", "### Where the model misses", "## 5. Recommendation",
                    "## 6. The benches' edges", "### Why the ramp-driven", report.checkset_heading()):
        assert heading in TEXT, heading


def test_sweep_section_has_a_row_per_slew_of_the_hand_case(hand):
    res, an, line, rows = hand

    # expect the fitted span from equation 10, the swept span shift * g below it (the slowest slew's g 10 on the
    # edge at its window's 1.35), the worst fitted cost 10 ps * (shift * 10)^2, the misses above 0.002 ps
    lines = section(report.report_text(res, an, line, rows), "## 4. Direct sweep", "### Where the model misses")
    table = [row for row in lines if row.startswith("| 0.")]
    assert table == SWEEP_ROWS
    head = lines.index(SWEEP_ROWS[0]) - 2
    assert lines[head].startswith("| slew (ns) | beta fit, lower to upper |") and lines[head + 1] == "|---" * 9 + "|"
    assert [row for row in section(report.sweep_section(res, an), "## 4.", "Over all") if row.startswith("| 0.")] \
        == SWEEP_ROWS
    assert ("moved the average delay by at most **0.0020 ps** over its 15 ratios; its vertex moved from 1.439 to "
            "1.439.") in "\n".join(lines)
    assert any(row.startswith("Over all 40 points: the fitted beta lies between 1.403 and 1.658") and
               row.endswith("at slew 0.3294 ns, g 10. Misses: 23 of 40.") for row in lines)


def test_hand_report_and_points_key_lines(hand):
    """The hand case's run line, recommendation and key rows, and its per-point table."""
    res, an, line, rows = hand
    text = report.report_text(res, an, line, rows)
    lines = text.splitlines()
    assert lines[0] == "# P/N width ratio study for SG13G2"
    assert ("from the run 2000-01-01 (UTC) at commit 0000000, `python -m inskew.study --write-sizing`, ngspice-45, 2 cores, 2 workers, 157 "
            "ngspice runs (1929 transients), 600 s. Do not edit:") in text
    assert ("In short: r = 1.960, so sqrt(r) = 1.400 and the equal-edge ratio is 1.960; the\nrecommended ratio is "
            "**1.451**; 23 of\n40 (slew, g) points are model misses at a resolution of 0.0020 ps.") in text
    for heading in ("## 1. Strength ratio", "## 2. Generalised delay model", "## 3. Stationarity",
                    "## 4. Direct sweep", "### Where the model misses", "## 5. Recommendation",
                    "## 6. The benches' edges", "### Why the ramp-driven", report.checkset_heading()):
        assert sum(1 for row in lines if row.startswith(heading)) == 1, heading
    for row in ("| 0.0412 | 1.421 | 1.434 | 1.444 | 1.451 | 1.456 | 1.461 | 1.464 | 1.467 | 1.470 | 1.472 |",
                "| isk_inv_1 | 1 | 0.76 | 1.10 | 1.447 |",
                "| strength r (Ieff n/p) | 1.9600 | - | 0.2 |",
                "| grid s 0.0966 g 4 beta 2.0000 tpd_hl_y | 64.0000 | ps | 0.5 |",
                "| grid s 0.0966 g 4 beta 2.0000 tpd_lh_y | 66.3200 | ps | 0.5 |"):
        assert row in lines, row
    assert "Recommended: **beta 1.451**, the fitted optimum (equation 10)" in text

    # check the per-point table, the edge point's row as the test's own arithmetic gives it
    points = report.points_text(res, an, line).splitlines()
    assert points[0] == "# P/N study: every (slew, gain) point"
    assert sum(1 for row in points if row.startswith("| 0.")) == len(HAND) * len(run.GAINS)
    assert ("| 0.3294 | 10 | 1.658 | minimum | 1.35 to 1.95 | 1.350 | vertex 1.258 below 1.35 to 1.95 | 0.0000 | 1.35 "
            "| 110.084 | 1.5159 | 1.3771 | 0.2867 | 0.2604 | yes |") in points


def test_every_rendered_text_ends_in_one_newline(hand):
    res, an, line, rows = hand
    texts = {"report_text": report.report_text(res, an, line, rows),
             "points_text": report.points_text(res, an, line),
             "fit_section": report.fit_section(res),
             "stationarity_section": report.stationarity_section(res, an),
             "sweep_section": report.sweep_section(res, an),
             "recommendation_section": report.recommendation_section(res, an, rows),
             "benches_section": report.benches_section(res, an)[0],
             "checkset_section": report.checkset_section(res),
             "sizing_block": report.sizing_block("isk_inv_1", rows["isk_inv_1"], an["beta_rec"], "hand run")}
    for name, text in texts.items():
        assert text.endswith("\n") and not text.endswith("\n\n"), name


def test_write_puts_the_texts_and_plots_in_the_folder_given(hand, tmp_path, monkeypatch):
    res, an, line, _ = hand

    # move the report's folder to tmp_path
    docs = tmp_path / "doc" / "study"
    committed = report.REPORT.read_bytes() if report.REPORT.is_file() else None
    monkeypatch.setattr(report, "DOCS", docs)
    monkeypatch.setattr(report, "REPORT", docs / "pn-ratio.md")
    monkeypatch.setattr(report, "POINTS", docs / "pn-ratio-points.md")

    # write there and leave the committed report alone
    report.write(res)
    rows = report.rows_for(an["beta_rec"])
    assert (docs / "pn-ratio.md").read_text() == report.report_text(res, an, line, rows)
    assert (docs / "pn-ratio-points.md").read_text() == report.points_text(res, an, line)
    for name in report.PLOTS:
        assert 0 < (docs / name).stat().st_size < report.PLOT_LIMIT, name
    monkeypatch.undo()
    assert (report.REPORT.read_bytes() if report.REPORT.is_file() else None) == committed


def test_report_renders_a_run_without_a_miss():
    # a resolution of 5 ps lies above every cost, and the report must not take the range of an empty list of misses
    res = hand_results(resolution=5.0)
    an = report.analyse(res)
    assert not any(p.get("miss") for p in an["points"].values())
    text = report.report_text(res, an, report.runline(res), hand_rows(an["beta_rec"]))
    assert "By the rule above, 0 of 40 points miss" in text
    assert "lies below no cost" in text and "No miss costs more than the parabola's rms;" in text


def test_counts_in_the_text_come_from_the_results(hand):
    res, an, line, rows = hand
    text = report.report_text(res, an, line, rows)

    # expect the hand case's 31 ratios a run, 10 gains, 13 window ratios and three slews besides the FO4 one
    for phrase in ("running all 31 ratios", "added to the three.", "per slew and edge, 310 points",
                   "nearest grid point (13 ratios)", "| (%) | misses of 10 |"):
        assert phrase in text, phrase

    # drop a ratio from one grid run and one window
    less = json.loads(json.dumps(res))
    first = report.key(HAND_FO4, 1)
    del less["grid"][first]["b400"]
    lowest = min(name for name, _ in less["plan"][first] if name.startswith("b"))
    less["plan"][first] = [p for p in less["plan"][first] if p[0] != lowest]
    text = report.fit_section(less) + report.sweep_section(less, an)
    assert "running all 30 to 31 ratios" in text and "per slew and edge, 309 to 310 points" in text
    assert "nearest grid point (12 to 13 ratios)" in text


def test_count_words_and_spans():
    assert report.number_word(7) == "seven" and report.number_word(0) == "no" and report.number_word(20) == "20"
    assert report.count_text([31, 31]) == "31" and report.count_text([13, 15, 13]) == "13 to 15"


def test_a_run_without_its_command_is_refused():
    res = hand_results()
    del res["run"]["command"]
    with pytest.raises(SystemExit, match="name no command"):
        report.runline(res)


def test_the_study_records_its_command(tmp_path, monkeypatch):
    res = hand_results()
    del res["run"]["command"]
    written = []
    monkeypatch.setattr(run, "BUILD", tmp_path)
    monkeypatch.setattr(run, "simulate", lambda workers: res)
    monkeypatch.setattr(report, "write", lambda res, write_sizing=False: written.append(res["run"]["command"]))
    assert study_main.main(["--workers", "2"]) == 0
    assert written == ["python -m inskew.study --workers 2"]
    assert json.loads((tmp_path / "results.json").read_text())["run"]["command"] == written[0]


# the misses text at the fastest and slow slews

def test_misses_text_says_when_no_fastest_slew_point_has_a_fitted_optimum(hand):
    res, an, _, _ = hand
    bare = copy.deepcopy(an)
    for p in bare["points"].values():
        if p["slew"] == min(res["slews"]):
            p["beta_fit"], p["kind"] = None, "none"
            for name in ("cost_fit_ps", "cost_fit_pct", "miss"):
                p.pop(name, None)
    text = report.misses_text(res, bare)
    assert "- Where: at the fastest slew, 18.6 ps, no point has a fitted optimum to compare with the swept one." \
        in text


def test_misses_text_reads_the_fastest_and_slow_slews_from_the_run():
    """A run without the 18.6 and 96.6 ps slews: the fastest is 41.2 ps and the one slower than FO4 329.4 ps."""
    res = hand_results()
    res["slews"] = [0.0412, 0.3294]
    an = report.analyse(res)
    fast = [p for p in an["points"].values() if p["slew"] == 0.0412]
    agree = max(abs(p["beta_fit"] - p["vertex"]["beta"]) for p in fast)
    worst = max(p["cost_fit_ps"] for p in fast)
    text = report.misses_text(res, an)
    assert (f"at the fastest slew the fitted and swept optima agree to within {agree:.3f} in beta and the worst "
            f"cost is\n  {worst:.4f} ps.") in text
    assert "The slews of 329.4 ps and more (10 of\n20 points) are slower than the FO4 bench's own 41.2 ps." in text

    # a run with no slew slower than the FO4 one says so
    res["slews"] = [0.0186, 0.0412]
    text = report.misses_text(res, report.analyse(res))
    assert "(section 4). No slew of the run is slower than the FO4 bench's own 41.2 ps." in text


# a bench whose edges never cross

def test_why_benches_text_says_no_crossing_where_a_bench_has_none(hand):
    res, an, line, rows = hand

    # keep t_LH above t_HL at every ratio of the Liberty-style and self-driven sweeps
    flat = copy.deepcopy(res)
    flat["lib"] = chain(run.FO4_BETAS, 3.5, 28.0, lambda b: 41.2, lambda b: 41.2)
    flat["fo4"] = chain(run.FO4_BETAS, 3.5, 30.0, lambda b: 48.0, lambda b: 34.4)
    text = report.report_text(flat, an, line, rows)
    none = "none (the edges do not cross in the sweep)"
    assert f"the DUT's edges are equal at beta 2.048 and {none}, near r = 1.960" in text
    assert f"its edges are equal\n  at {none} (schematic) and 1.900" in text
    assert "its NMOS: with no ratio of equal edges in the\n  sweep there are no input slews to compare, and a" in text
    assert f"the rest of its move to {none} comes" in text and "None" not in text

    # the slew-set bench and the ramp with the chain's slews without a crossing too
    _, eq, table, _, ext_eq, ext_at = report.benches_section(flat, an)
    for row in eq:
        row["beta_eq"] = None
    text = report.why_benches_text(flat, an, eq, table, None, ext_eq, ext_at)
    assert f"balances at {none}, against {none} with equal slews" in text
    assert "equal-edge ratio by an amount that this run does not give, the rest" in text


# settings quoted from the constants

def test_the_sections_quote_the_study_settings(monkeypatch):
    """Every setting the text quotes follows its constant: gains, ratios, grid, corner, step, fit range."""
    monkeypatch.setattr(run, "GAINS", tuple(range(2, 10)))
    monkeypatch.setattr(run, "REC_GAIN", 3)
    monkeypatch.setattr(run, "BETAS", tuple(round(1.2 + 0.2 * k, 2) for k in range(13)))
    monkeypatch.setattr(run, "GRID", 0.04)
    monkeypatch.setattr(run, "WINDOW", 0.2)
    monkeypatch.setattr(run, "FO4_BETAS", tuple(round(1.0 + 0.2 * k, 2) for k in range(9)))
    monkeypatch.setattr(run, "FINE_STEP_PS", 0.25)
    monkeypatch.setattr(bench, "CORNER", "ss")
    monkeypatch.setattr(bench, "VDD", 1.08)
    monkeypatch.setattr(bench, "TEMP", 125)
    monkeypatch.setattr(bench, "L", 0.15)
    monkeypatch.setattr(bench, "WTOT", 2.04)
    monkeypatch.setattr(strength, "CORNER", "ff")
    monkeypatch.setattr(strength, "VDD", 1.32)
    monkeypatch.setattr(strength, "TEMP", -40)
    monkeypatch.setattr(strength, "W", 2.0)
    monkeypatch.setattr(report, "NARROW_HI", 2.4)
    monkeypatch.setattr(report, "CHECK_SLEW_GAIN_BETA", ((0.0186, 2, 1.4), (0.0966, 3, 2.0)))
    res = hand_results()
    res["strength"].update(beta_opt=1.7, r=3.1)
    an = report.analyse(res)
    text = report.report_text(res, an, report.runline(res), hand_rows(an["beta_rec"]))
    points = report.points_text(res, an, "hand run")
    for phrase in ("(average delay against beta at g 3,", "sg13_lv_pmos, L 0.15 um) unless",
                   "at W 2 um, L 0.13 um, one finger, ff, 1.32 V, -40 C;",
                   "each loaded by 4 copies; ss, 1.08 V, 125 C; 1 ps step. Gains 2 to 9, beta 1.2 to 3.6 in 0.2, one",
                   "ran the 0.04 grid from 0.2 below to 0.2 above", "re-run with 0.25 times the time step (0.25 ps)",
                   "fit over beta\n  1.2 to 3.6 is set by the far ratios", "the flat minimum near 1.7.",
                   "Fitted over beta 1.2 to 2.4 only", "| beta fit over 1.2 to 2.4, g 2 | g 3 | g 9 |",
                   "the inverters at Wn + Wp = 2.04 um a finger",
                   "schematic inverters of Wn + Wp = 2.04 um on the 10 nm grid, beta 1.0 to 2.6 in 0.2",
                   "(slew-set, g 3) |", "Equal-edge beta of the slew-set bench at g 3 for every slew",
                   "| slew-set (ramp), g 3, FO4 slew |", "the slew-set bench at g 3 and the Liberty-style",
                   "(run.own_slews, the slew-set bench at g 3)", "although r is near 3."):
        assert phrase in text, phrase
    assert "parabola through the 0.04 grid of the window" in points


def test_settings_read_as_the_report_words_them_and_uneven_ratios_fail():
    assert report.steps_text(run.BETAS) == "1.0 to 4.0 in 0.1"
    assert report.steps_text(run.FO4_BETAS) == "1.0 to 3.0 in 0.1"
    assert (report.setting(0.05), report.setting(2.0), report.setting(1.25)) == ("0.05", "2.0", "1.25")
    assert report.share_text(0.5, 1.0) == "half" and report.share_text(0.25, 1.0) == "0.25 times"
    with pytest.raises(SystemExit, match=r"ratios \(1.0, 1.1, 1.3\) are not evenly stepped"):
        report.steps_text((1.0, 1.1, 1.3))


def test_misses_text_says_when_no_point_has_a_fitted_cost(hand):
    """With no fitted beta anywhere, the worst-cost sentences say so instead of raising."""
    res, an, _, _ = hand
    bare = copy.deepcopy(an)
    for p in bare["points"].values():
        p["beta_fit"], p["kind"] = None, "none"
        for name in ("cost_fit_ps", "cost_fit_pct", "miss"):
            p.pop(name, None)
    text = report.misses_text(res, bare)
    assert "No point has a fitted beta, so none has a cost to quote." in text
    assert "the miss costs little: no point has a fitted beta to cost, and the single recommended beta" in text


def test_why_benches_text_where_the_ramp_and_the_chain_read_alike(hand):
    """Equal ramp and chain mismatch: no share of the way is divided out."""
    res, an, _, _ = hand
    _, eq, table, own_eq, ext_eq, ext_at = report.benches_section(res, an)
    alike = [(label, dict(v)) for label, v in table]
    alike[2][1]["mismatch_pct"] = alike[0][1]["mismatch_pct"]
    text = report.why_benches_text(res, an, eq, alike, own_eq, ext_eq, ext_at)
    assert f"where the ramp and the\n  chain read the same {alike[0][1]['mismatch_pct']:+.1f} %. But" in text
    share = 100 * (table[0][1]["mismatch_pct"] - table[3][1]["mismatch_pct"]) / \
        (table[0][1]["mismatch_pct"] - table[2][1]["mismatch_pct"])
    assert f"{share:.0f} % of the way to the\n  chain's" in report.why_benches_text(res, an, eq, table, own_eq, ext_eq,
                                                                                 ext_at)
