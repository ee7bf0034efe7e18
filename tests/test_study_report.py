"""The committed study report: it names its run, its plots are small, and the sizing table takes its recommendation."""
import re

import pytest

from inskew import sizing
from inskew.study import report

TEXT = report.REPORT.read_text() if report.REPORT.is_file() else ""


def test_report_names_its_run():
    line = re.search(r"from the run (\d{4}-\d\d-\d\d) \(UTC\) at commit (\w+)[^,]*, `make study`, (ngspice-\S+), "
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
        assert "P/N study's recommendation" in head[0] and "docs/study/pn-ratio.md" in head[1], cell
    assert "PROVISIONAL" not in text.upper()


def test_every_section_is_there():
    for heading in ("## 1. Strength ratio", "## 2. Generalised delay model", "## 3. Stationarity",
                    "## 4. Direct sweep", "### Where the model misses", "## 5. Recommendation",
                    "## 6. The benches' edges", "### Why the ramp-driven", report.checkset_heading()):
        assert heading in TEXT, heading
