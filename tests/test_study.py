"""P/N study tests."""
import math
import re
from pathlib import Path

import pytest

from inskew import spice
from inskew.study import bench, model, run

CASES = Path(__file__).parent / "cases"
A = [40.0, 9.0, 4.5, 2.2]   # t_HL coefficients (ps) used for synthetic delays
B = [35.0, 14.0, 5.5, 3.1]  # t_LH coefficients (ps)


def synthetic(edge, coef):
    """Exact model delays over the study's grid of gains and ratios."""
    return [(beta, g, model.delay(edge, coef, beta, g)) for g in run.GAINS for beta in run.BETAS]


@pytest.mark.parametrize("edge, coef", [("hl", A), ("lh", B)])
def test_fit_recovers_known_coefficients_exactly(edge, coef):
    found = model.fit(edge, synthetic(edge, coef))
    assert found["coef"] == pytest.approx(coef, rel=1e-9, abs=1e-9)
    assert found["avg_pct"] == pytest.approx(0, abs=1e-9) and found["worst"] == pytest.approx(0, abs=1e-9)


def test_fit_error_figures_on_a_hand_case():
    # place each corner twice, 1 ps above and below 10 + beta, so that the fit meets the means and every error is 1 ps
    corners = [(1.0, 1.0), (2.0, 1.0), (1.0, 2.0), (2.0, 2.0)]
    pts = [(b, g, 10 + b + d) for b, g in corners for d in (1.0, -1.0)]
    found = model.fit("hl", pts)
    assert found["coef"] == pytest.approx([10, 1, 0, 0], abs=1e-9)
    assert found["worst"] == pytest.approx(1.0, abs=1e-9)
    by_hand = 100 * (2 * (1 / 12 + 1 / 10) + 2 * (1 / 13 + 1 / 11)) / 8
    assert found["avg_pct"] == pytest.approx(by_hand, rel=1e-9)


def test_fit_refuses_too_few_or_bad_points():
    with pytest.raises(model.ModelError, match="four coefficients"):
        model.fit("hl", [(1.0, 1, 10.0)] * 3)
    with pytest.raises(model.ModelError, match="positive"):
        model.fit("lh", [(1.0, 1, 10.0), (2.0, 1, -1.0), (1.0, 2, 12.0), (2.0, 2, 13.0)])
    with pytest.raises(model.ModelError, match="rank"):
        model.fit("hl", [(1.0, 1, 10.0)] * 6)
    with pytest.raises(model.ModelError, match="neither"):
        model.fit("up", synthetic("hl", A))


def test_stationarity_on_hand_numbers():
    # (b1 + b3 g) / (a1 + a3 g) = (14 + 3.1 * 4) / (9 + 2.2 * 4) = 26.4 / 17.8 at g 4
    beta, kind = model.stationary(A, B, 4)
    assert beta == pytest.approx(math.sqrt(26.4 / 17.8)) and kind == "minimum"
    # check that the model's average delay is least there
    avg = lambda b: model.delay("hl", A, b, 4) + model.delay("lh", B, b, 4)
    assert avg(beta) < avg(beta * 1.01) and avg(beta) < avg(beta * 0.99)


def test_stationarity_reports_negative_zero_radicand_and_maximum():
    beta, kind = model.stationary([0, 1.0, 0, 0], [0, -2.0, 0, 0], 3)
    assert beta is None and "negative radicand" in kind
    beta, kind = model.stationary([0, 1.0, 0, 0], [0, 3.0, 0, -1.0], 3)
    assert beta is None and kind == "zero radicand"
    beta, kind = model.stationary([0, 1.0, 0, -1.0], [0, 1.0, 0, 0], 1)
    assert beta is None and "zero denominator" in kind
    beta, kind = model.stationary([0, -1.0, 0, 0], [0, -4.0, 0, 0], 2)
    assert beta == pytest.approx(2.0) and "maximum" in kind


@pytest.mark.parametrize("betas, delays, pick", [
    ([1.2, 1.3, 1.4], [50.0, 49.0, 49.5], (1.3, 49.0)),
    ([1.4, 1.3, 1.2], [49.5, 49.0, 50.0], (1.3, 49.0)),
    ([1.2, 1.3, 1.4], [49.0, 49.5, 50.0], (1.2, 49.0)),
    ([1.4, 1.3, 1.2], [49.0, 49.5, 50.0], (1.4, 49.0)),
    ([1.3, 1.2, 1.4], [49.0, 49.0, 50.0], (1.2, 49.0)),   # a tie goes to the lower beta, in either order
    ([1.2, 1.3, 1.4], [49.0, 49.0, 50.0], (1.2, 49.0)),
])
def test_least_pick_in_both_orders_and_a_tie(betas, delays, pick):
    assert model.least(betas, delays) == pick


def test_vertex_of_a_hand_parabola_and_on_the_edge():
    betas = [1.0 + 0.05 * k for k in range(13)]
    top = model.vertex(betas, [40 + 2 * (b - 1.37) ** 2 for b in betas])
    assert top["beta"] == pytest.approx(1.37) and top["delay"] == pytest.approx(40) and not top["edge"]
    edge = model.vertex(betas, [40 + 2 * (b - 1.9) ** 2 for b in betas])
    assert "above" in edge["edge"] and edge["beta"] == pytest.approx(1.6)
    low = model.vertex(betas, [40 + 2 * (b - 0.8) ** 2 for b in betas])
    assert "below" in low["edge"] and low["beta"] == pytest.approx(1.0)
    down = model.vertex(betas, [40 - (b - 1.3) ** 2 for b in betas])
    assert "no minimum" in down["edge"]


def test_equal_edge_interpolates_and_says_none():
    betas = [1.0, 1.5, 2.0]
    assert model.equal_edge(betas, [60, 55, 50], [50, 53, 56]) == pytest.approx(1.5 + 0.5 * 2 / 8)
    assert model.equal_edge(betas, [60, 59, 58], [50, 51, 52]) is None


def test_deck_loads_ramp_and_points():
    text, expected = bench.deck(0.0966, 3, [("b140", 1.4), ("fit", 1.4123)])
    assert list(expected) == ["b140", "fit"]
    assert expected["fit"] == ["tpd_hl_y_fit", "tpd_lh_y_fit", "slew_in_r_fit", "slew_in_f_fit"]
    insts = [line.split() for line in text.splitlines() if line.startswith("X") and line.split()[-1] == "inv"]
    on = lambda node: [w[0] for w in insts if w[1] == node]
    assert on("a") == ["XDUT"] and on("y") == ["XL1", "XL2", "XL3"]
    for k in (1, 2, 3):
        assert len(on(f"l{k}")) == bench.LOAD_FANOUT
    assert "alterparam beta=1.4123" in text and text.count("reset") == 2
    start, rise, fall, width, stop = bench.timing(0.0966, 3)
    assert rise * 0.6 == pytest.approx(0.0966) and fall == rise  # 20 % to 80 % of the ramp is the slew
    assert f"PULSE(0 1.2 {start}n {rise:.6g}n {fall:.6g}n {width:.6g}n" in text
    text, _ = bench.deck(0.06, 4, [("p", 1.5)], slew_f_ns=0.05)
    start, rise, fall, width, stop = bench.timing(0.06, 4, 0.05)
    assert rise * 0.6 == pytest.approx(0.06) and fall * 0.6 == pytest.approx(0.05)
    assert f"PULSE(0 1.2 {start}n {rise:.6g}n {fall:.6g}n {width:.6g}n" in text


def test_deck_refuses_bad_arguments():
    with pytest.raises(bench.StudyError):
        bench.deck(0.05, 0, [("b140", 1.4)])
    with pytest.raises(bench.StudyError):
        bench.deck(0.05, 2, [("b140", 1.4), ("b140", 1.5)])
    with pytest.raises(bench.StudyError):
        bench.deck(0.05, 2, [("b1", 12.0)])
    with pytest.raises(bench.StudyError):
        bench.points([0.1])


def test_parse_good_output():
    text = (CASES / "study_good.out").read_text()
    found = bench.parse(text, {"b100": bench_names("b100"), "b140": bench_names("b140")}, "here")
    assert found["b140"]["tpd_lh_y"] == pytest.approx(6.18042e-11)
    assert found["b100"]["tpd_hl_y"] == pytest.approx(4.77463e-11)


def bench_names(point):
    """The measure names of one point."""
    return [f"{m}_{point}" for m in bench.MEASURES]


@pytest.mark.parametrize("case, message", [
    ("study_missing_measure.out", "point b140: missing tpd_lh_y_b140"),
    ("study_garbled_measure.out", "point b140: tpd_hl_y_b140 = '5.2180x3E-11' is not a number"),
    ("study_failed_measure.out", "point b140: Error: measure  tpd_hl_y"),
])
def test_parse_missing_garbled_failed_measure_names_the_point(case, message):
    text = (CASES / case).read_text()
    with pytest.raises(bench.StudyError, match=re.escape(message)):
        bench.parse(text, {"b100": bench_names("b100"), "b140": bench_names("b140")}, "here")


def test_parse_point_not_run_fails():
    text = (CASES / "study_good.out").read_text()
    with pytest.raises(bench.StudyError, match="point b200: not run"):
        bench.parse(text, {"b100": bench_names("b100"), "b200": bench_names("b200")}, "here")


def test_window_spans_at_least_the_stated_width():
    w = run.window(1.4123)
    assert w[0] == pytest.approx(1.10) and w[-1] == pytest.approx(1.70) and len(w) == 13
    assert all(abs(b - round(b / 0.05) * 0.05) < 1e-9 for b in w)


def test_inverter_rows_keep_the_kit_total_on_the_grid():
    for beta in (1.0, 1.4073, 2.0):
        row = run.inverter_row(beta, ng=4)
        assert row["wn"] + row["wp"] == pytest.approx(4 * 1.86)
        assert row["wp"] / row["wn"] == pytest.approx(beta, abs=0.03)


def test_strength_ratio_agrees_with_a_second_simulation(tmp_path):
    # compare 1 um devices with 2 x 1 um devices read per um, so that a per-um slip or exchanged devices show
    from inskew.study import strength
    first, second = strength.measure(tmp_path), strength.measure(tmp_path, second=True)
    for key in ("idsat_n", "idsat_p", "ieff_n", "ieff_p", "r", "r_idsat"):
        assert second[key] == pytest.approx(first[key], rel=0.005), key
    assert first["idsat_n"] > first["idsat_p"] and first["r"] > 1  # NMOS the stronger, as electrons are faster
    assert first["beta_opt"] == pytest.approx(math.sqrt(first["r"])) and first["beta_eq"] == first["r"]


def test_strength_ratios_refuse_missing_or_bad_currents():
    from inskew.study import strength
    good = {n: 1e-4 for n in strength.names()}
    for name, value in (("il_p", None), ("ih_n", 0.0), ("idsat_p", "1e-4")):
        bad = dict(good, **{name: value})
        with pytest.raises(strength.StrengthError, match=name):
            strength.ratios(bad)


def test_slew_set_delay_agrees_with_the_liberty_style_bench(tmp_path):
    """One slew-set point at g 4 against the Liberty-style bench at the same slew."""
    from inskew import fo4, spice
    row = run.inverter_row(1.4)
    beta = row["wp"] / row["wn"]
    slew = 0.0966
    text, expected = bench.deck(slew, 4, [("p", beta)])
    study = spice.run(text, expected, tmp_path, "slewset", parse=bench.parse)["p"]
    path = tmp_path / "inv.spice"
    path.write_text(fo4.schematic_netlist("stdy_inv", row))
    deck, names = fo4.deck("stdy_inv", path, slew=slew)
    lib = fo4.figures(spice.run(deck, names, tmp_path, "libstyle"), "Y")
    assert lib["slew_in_r_ps"] == pytest.approx(slew * 1000, rel=0.01)
    assert lib["slew_in_f_ps"] == pytest.approx(slew * 1000, rel=0.01)
    assert study["tpd_hl_y"] * 1e12 == pytest.approx(lib["t_hl_ps"], rel=0.02)
    assert study["tpd_lh_y"] * 1e12 == pytest.approx(lib["t_lh_ps"], rel=0.02)


def test_unequal_ramp_slews_land_on_their_own_edges(tmp_path):
    """A ramp of 60 ps rising and 30 ps falling measures each slew on its own edge."""
    from inskew import spice
    text, expected = bench.deck(0.06, 1, [("p", 1.4)], slew_f_ns=0.03)
    found = spice.run(text, expected, tmp_path, "unequal", parse=bench.parse)["p"]
    assert found["slew_in_r"] * 1e12 == pytest.approx(60, rel=0.01)
    assert found["slew_in_f"] * 1e12 == pytest.approx(30, rel=0.01)


def test_a_failed_point_fails_the_whole_parallel_run_naming_it(tmp_path):
    from inskew import spice

    # move one point's threshold above VDD, where the output never crosses
    text, expected = bench.deck(0.05, 1, [("good", 1.4), ("bad", 1.5)])
    head, tail = text.split('echo "study point bad"', 1)
    tail = tail.replace("TARG v(y) VAL=0.6 FALL=1", "TARG v(y) VAL=1.5 FALL=1", 1)

    # run it
    with pytest.raises(spice.SpiceError, match=r"1 of 1 runs failed:[\s\S]*point bad: "):
        spice.run_many([("broken", head + 'echo "study point bad"' + tail, expected)], tmp_path, workers=1,
                       parse=bench.parse)


def test_extracted_sweep_ratios_are_the_stated_grid_inside_the_row():
    from inskew import extract, sizing, template
    from inskew.layout import row as layout_row

    # hold the committed recommendation, where the report reads the extracted sweep
    assert run.EXT_BETAS == pytest.approx((1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 2.0))
    assert run.EXT_BETAS[0] <= sizing.load()["isk_inv_1"]["beta"] <= run.EXT_BETAS[-1]

    # check the fingers against the row, the PMOS one at its limit at 2.0
    tpl = template.load()
    limits = layout_row.vertical(tpl)
    for beta in run.EXT_BETAS:
        row = run.inverter_row(beta)
        assert extract.FINGER_MIN <= row["wn"] / row["ng"] <= limits["wn_max"] + 1e-9, beta
        assert extract.FINGER_MIN <= row["wp"] / row["ng"] <= limits["wp_max"] + 1e-9, beta
        extract.check_row(f"inv1_b{round(beta * 100):03d}", "isk_inv_1", row, tpl)
    assert run.inverter_row(run.EXT_BETAS[-1])["wp"] == pytest.approx(limits["wp_max"])


def test_progress_names_each_run_as_it_finishes(capsys):
    progress = spice.Progress("study", 3)
    hook = progress.hook({"grid_s0p0500_g04": "grid slew 50.0 ps g 4", "fine_s0p0606_g04": "fine slew 60.6 ps g 4"})

    # finish one run, then fail one with the total set anew, as run_many reports them
    hook("grid_s0p0500_g04", {"b140": {}})
    progress.total = 2
    hook("fine_s0p0606_g04", bench.StudyError("here: point b140: not run"))
    lines = capsys.readouterr().out.splitlines()
    assert progress.count == 2 and len(lines) == 2
    assert re.fullmatch(r"study: grid slew 50\.0 ps g 4 1/3 done, \d+ s", lines[0])
    assert re.fullmatch(r"study: fine slew 60\.6 ps g 4 2/2 failed, \d+ s", lines[1])


def test_progress_lines_come_from_a_parallel_run(tmp_path, capsys):
    progress = spice.Progress("study", 2)
    jobs = [(f"p{k}", *bench.deck(0.05, 1, [("p", beta)])) for k, beta in enumerate((1.2, 1.6))]
    spice.run_many(jobs, tmp_path, workers=2, parse=bench.parse,
                   done=progress.hook({"p0": "beta 1.2", "p1": "beta 1.6"}))
    found = re.findall(r"^study: (beta \d\.\d) (\d)/2 done, \d+ s$", capsys.readouterr().out, re.MULTILINE)
    assert sorted(label for label, _ in found) == ["beta 1.2", "beta 1.6"]
    assert sorted(count for _, count in found) == ["1", "2"]


def test_planned_runs_of_a_study_over_eight_slews():
    # strength 2, FO4 21, grid 80, sweeps 80, fine 1, Liberty-style 21, own slews 21, extracted 11
    assert run.planned_runs(len(run.SLEWS) + 1) == 2 + 21 + 80 + 80 + 1 + 21 + 21 + 11 == 237
