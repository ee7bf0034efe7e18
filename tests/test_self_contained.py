"""The repository explains itself: no tracked file cites the plan."""
import re
import subprocess

import pytest

from inskew.repo import ROOT

# the plan's citations, spelled apart so that this file does not match itself
PLAN = "archi" + "tecture"
REVIEW = "design" + " review"
CITATION = re.compile(rf"{PLAN},? +(section|A\d)|inskew +{PLAN}|{REVIEW},? +(findings? +[A-Z]\d|[OLBS]\d)|{REVIEW} +of +the +plan"
                      rf"|\.\./shared|shared/{PLAN}\.md|shared/design-review\.md", re.IGNORECASE)

def citations(text):
    """The lines of text that cite the plan, as (line number, line)."""
    return [(number, line) for number, line in enumerate(text.splitlines(), 1) if CITATION.search(line)]


def tracked_texts():
    """Each tracked text file's path and text; binary files are left out."""
    names = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, names.decode().split("\0")):
        data = (ROOT / name).read_bytes()
        if b"\0" not in data:
            yield name, data.decode("utf-8")


def test_no_tracked_file_cites_the_plan():
    found = {name: hits for name, text in tracked_texts() if (hits := citations(text))}
    assert found == {}


@pytest.mark.parametrize("line", [
    f"# one process a corner ({PLAN}, section 6)",
    f"* a true FO4 chain (Inskew {PLAN.capitalize()}, section 1)",
    f"bounds the mismatch (the specification, {PLAN} A10)",
    f"# supplies open ({REVIEW}, finding S7)",
    f"# ({REVIEW.capitalize()} of the plan, O1)",
    f"rebuilt and arcs ({REVIEW}, findings L7 and B5)",
    f"# {REVIEW} S4: build/ is not committed",
    "see " + "../" + "shared/style.md",
])
def test_citations_are_found(line):
    assert citations(f"title\n{line}\n") == [(2, line)]


@pytest.mark.parametrize("line", [
    "# the user guide (doc/guide.md), section 3.1",
    f"the project's {REVIEW}s, one row each (doc/design_review.rst)",
    f"a library {PLAN} with two ratios",
    f"{REVIEW.capitalize()} findings",
])
def test_other_lines_are_not_citations(line):
    assert citations(line) == []
