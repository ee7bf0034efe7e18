"""Study check-set tests."""
from pathlib import Path

import pytest

from inskew.study import checkset

CASES = Path(__file__).parent / "cases"


def test_check_set_matches_the_committed_report(tmp_path):
    # read the recommendation point's two delays and three grid points' six
    rows = checkset.committed()
    assert sum(1 for n, *_ in rows if n.startswith("grid ")) == 6 and sum(1 for n, *_ in rows if n.startswith("rec ")) == 2

    # re-simulate and compare
    got = checkset.simulate(rows, tmp_path)
    assert checkset.compare(rows, got)


@pytest.mark.parametrize("new", [100.51, 99.49])
def test_a_value_just_past_its_tolerance_fails(new):
    rows = [("grid s 0.0500 g 4 beta 1.4000 tpd_hl_y", 100.0, "ps", 0.5)]
    with pytest.raises(checkset.CheckError, match="0.51. % > 0.5 %|0.51 % > 0.5 %"):
        checkset.compare(rows, {rows[0][0]: new})


@pytest.mark.parametrize("new", [100.49, 99.51])
def test_a_value_just_inside_its_tolerance_passes(new):
    rows = [("grid s 0.0500 g 4 beta 1.4000 tpd_hl_y", 100.0, "ps", 0.5)]
    assert checkset.compare(rows, {rows[0][0]: new})


def test_a_check_not_simulated_fails():
    rows = [("strength r (Ieff n/p)", 1.98, "-", 0.2)]
    with pytest.raises(checkset.CheckError, match="not simulated"):
        checkset.compare(rows, {})


@pytest.mark.parametrize("case, message", [
    ("no_such_report.md", "study report not found"),
    ("study_report_no_section.md", "no '## 7. Check set"),
    ("study_report_garbled_row.md", "row not understood"),
    ("study_report_unknown_check.md", "neither a strength ratio nor a delay point"),
])
def test_missing_or_garbled_report_fails(case, message):
    with pytest.raises(checkset.CheckError, match=message):
        checkset.committed(CASES / case)
