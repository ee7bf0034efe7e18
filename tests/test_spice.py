"""Tests of inskew.spice and the mismatch figure."""
import math
import threading
from pathlib import Path

import pytest

from inskew import fo4, spice

CASES = Path(__file__).parent / "cases"
RC = ("tpd_lh_out", "tpd_hl_out")
# the RC ramp case: R 10 kohm, C 10 fF, and its two ramp times
TAU, RISE, FALL = 10e3 * 10e-15, 50e-12, 400e-12


def deck(name):
    """The text of a deck in tests/cases."""
    return (CASES / name).read_text()


def rc_delay(ramp, tau=TAU, frac=0.5):
    """50 % delay of an RC low-pass after an ideal 0 % to 100 % ramp, by bisection."""
    def v(t):
        if t <= ramp:
            return (t - tau * (1 - math.exp(-t / tau))) / ramp
        return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-t / tau)
    lo, hi = 0.0, ramp + 20 * tau
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if v(mid) < frac else (lo, mid)
    return lo - ramp * frac


def test_rc_deck_parses_and_matches_hand_estimate(tmp_path):
    values = spice.run(deck("spice_rc_ramp.cir"), RC, tmp_path, "rc")
    lh, hl = rc_delay(RISE), rc_delay(FALL)
    assert abs(hl / lh - 1) > 0.15  # the two edges differ, so a swapped edge would fail below
    assert values["tpd_lh_out"] == pytest.approx(lh, rel=0.01)
    assert values["tpd_hl_out"] == pytest.approx(hl, rel=0.01)
    folder = tmp_path / "rc"
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert (folder / "deck.cir").is_file() and (folder / "ngspice.out").is_file()


def test_failed_measure_raises_naming_measure_and_folder(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"measure failed: never_out") as err:
        spice.run(deck("spice_failing_measure.cir"), ("tpd_lh_out", "never_out"), tmp_path, "fails")
    assert str(tmp_path / "fails") in str(err.value)


def test_failed_measure_not_expected_still_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"never_out"):
        spice.run(deck("spice_failing_measure.cir"), ("tpd_lh_out",), tmp_path, "fails")


def test_missing_measure_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"missing from the output: tpd_xx_out"):
        spice.run(deck("spice_rc_ramp.cir"), RC + ("tpd_xx_out",), tmp_path, "rc")


def test_error_and_nonzero_exit_raise(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"ngspice exited \d+ \(Error: unknown subckt") as err:
        spice.run(deck("spice_error.cir"), ("tpd_lh_out",), tmp_path, "error")
    assert str(tmp_path / "error") in str(err.value) and "measures not taken: tpd_lh_out" in str(err.value)


def test_parse_good_output():
    values = spice.parse_measures((CASES / "spice_good.out").read_text(), RC, "case")
    assert values == {"tpd_lh_out": 7.035507e-11, "tpd_hl_out": 9.012345e-11}


def test_garbled_value_raises():
    with pytest.raises(spice.SpiceError, match=r"case: measure tpd_lh_out = '7.03x507e-11' is not a number"):
        spice.parse_measures((CASES / "spice_garbled.out").read_text(), RC, "case")


def test_failed_as_value_raises():
    with pytest.raises(spice.SpiceError, match=r"measure failed: tpd_lh_out"):
        spice.parse_measures((CASES / "spice_failed_value.out").read_text(), RC, "case")


def test_error_line_in_output_raises():
    text = (CASES / "spice_good.out").read_text() + "\nError: no such vector v(zz)\n"
    with pytest.raises(spice.SpiceError, match=r"ngspice error: Error: no such vector"):
        spice.parse_measures(text, RC, "case")


def test_measure_given_twice_with_two_values_raises():
    text = (CASES / "spice_good.out").read_text() + "\ntpd_lh_out = 8e-11\n"
    with pytest.raises(spice.SpiceError, match=r"tpd_lh_out given twice"):
        spice.parse_measures(text, RC, "case")


def test_ngspice_missing_from_path_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match=r"ngspice not found: 'ngspice' is not on PATH"):
        spice.run(deck("spice_rc_ramp.cir"), RC, tmp_path, "rc")


def test_wrong_kit_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"kit 'nokit': no .spiceinit"):
        spice.run(deck("spice_rc_ramp.cir"), RC, tmp_path, "rc", pdk="nokit")


def test_safety_timeout_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"safety time-out"):
        spice.run(deck("spice_rc_ramp.cir"), RC, tmp_path, "rc", timeout=0.001)


def test_bad_run_name_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"run name '\.\./x'"):
        spice.run_folder(tmp_path, "../x")


def test_run_folder_is_fresh(tmp_path):
    (tmp_path / "r").mkdir()
    (tmp_path / "r" / "stale.out").write_text("old")
    folder = spice.run_folder(tmp_path, "r")
    assert list(folder.iterdir()) == []


def test_run_many_in_parallel(tmp_path):
    jobs = [(f"rc{k}", deck("spice_rc_ramp.cir"), RC) for k in range(3)]
    results = spice.run_many(jobs, tmp_path, workers=3)
    assert sorted(results) == ["rc0", "rc1", "rc2"]
    assert results["rc0"] == results["rc2"]


def test_run_many_names_each_failure(tmp_path):
    jobs = [("good", deck("spice_rc_ramp.cir"), RC),
            ("bad", deck("spice_failing_measure.cir"), ("tpd_lh_out", "never_out"))]
    with pytest.raises(spice.SpiceError, match=r"1 of 2 runs failed:\n.*bad: measure failed: never_out"):
        spice.run_many(jobs, tmp_path, workers=2)


def test_run_many_reports_each_run_once_as_it_finishes(tmp_path):
    """done gets every run once, in the caller's thread, with its result or its error; results keep job order."""
    jobs = [(f"rc{k}", deck("spice_rc_ramp.cir"), RC) for k in range(3)]
    jobs.insert(1, ("bad", deck("spice_failing_measure.cir"), ("tpd_lh_out", "never_out")))
    calls = []

    def done(name, outcome):
        calls.append((name, outcome, threading.current_thread() is threading.main_thread()))

    with pytest.raises(spice.SpiceError, match=r"1 of 4 runs failed"):
        spice.run_many(jobs, tmp_path, workers=2, done=done)
    assert sorted(name for name, _, _ in calls) == ["bad", "rc0", "rc1", "rc2"]
    assert all(in_main for _, _, in_main in calls)
    outcomes = {name: outcome for name, outcome, _ in calls}
    assert isinstance(outcomes["bad"], spice.SpiceError) and "never_out" in str(outcomes["bad"])
    assert all(set(outcomes[f"rc{k}"]) == set(RC) for k in range(3))

    calls.clear()
    results = spice.run_many([job for job in jobs if job[0] != "bad"], tmp_path, workers=2, done=done)
    assert list(results) == ["rc0", "rc1", "rc2"]
    assert {name: outcome for name, outcome, _ in calls} == results


def test_run_many_limit_by_count(tmp_path):
    jobs = [(f"rc{k}", deck("spice_rc_ramp.cir"), RC) for k in range(3)]
    assert len(spice.run_many(jobs[:2], tmp_path / "ok", max_runs=2)) == 2
    with pytest.raises(spice.SpiceError, match=r"3 runs asked for, more than the limit of 2"):
        spice.run_many(jobs, tmp_path / "over", max_runs=2)
    assert not (tmp_path / "over").exists()


def test_run_many_duplicate_names_raise(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"unique"):
        spice.run_many([("a", "x", ()), ("a", "y", ())], tmp_path)


def test_version():
    assert spice.version().startswith("ngspice-")


def test_mismatch_signs():
    assert fo4.mismatch_pct(80e-12, 70e-12) == pytest.approx(100 * 10 / 75)
    assert fo4.mismatch_pct(70e-12, 80e-12) == pytest.approx(-100 * 10 / 75)
    assert fo4.mismatch_pct(75e-12, 75e-12) == 0


@pytest.mark.parametrize("t_lh, t_hl", [(0.0, 70e-12), (70e-12, -1e-12), ("70p", 70e-12), (70e-12, None)])
def test_mismatch_garbled_raises(t_lh, t_hl):
    with pytest.raises(fo4.FO4Error, match=r"a delay must be a positive number"):
        fo4.mismatch_pct(t_lh, t_hl)


def test_progress_counts_each_unit_and_each_run(capsys):
    ticks = iter([10.0, 10.4, 12.6, 13.0, 41.5])
    progress = spice.Progress("search", 4, clock=lambda: next(ticks))
    progress.done("a")
    progress.ran("tt_b", {"value": 2.5})
    progress.ran("tt_c", spice.SpiceError("tt_c: measure failed: value"))
    progress.hook({"tt_d": "d at tt"})("tt_d", spice.SpiceError("tt_d: measure failed: value"))
    assert capsys.readouterr().out == ("search: a 1/4 done, 0 s\nsearch: tt_b 2/4 done, 3 s\n"
                                       "search: tt_c 3/4 failed, 3 s\nsearch: d at tt 4/4 failed, 32 s\n")
