"""Tests of inskew.kit."""
from pathlib import Path

import pytest

from inskew import kit

CASES = Path(__file__).parent / "cases"
ENDS = {"kit_lef_ends_in_macro.lef": ("macro cut", "END cut\n"),
        "kit_lef_ends_in_pin.lef": ("pin Y", "  END Y\nEND cut\n")}


@pytest.mark.parametrize("case", sorted(ENDS))
def test_lef_cut_off_inside_a_block_fails(case):
    inside, _ = ENDS[case]
    with pytest.raises(kit.KitError, match=rf"{case}: ends inside {inside}$"):
        kit.read_lef(CASES / case)


@pytest.mark.parametrize("case", sorted(ENDS))
def test_the_same_lef_closed_reads_whole(tmp_path, case):
    """Only the missing END lines make the cases fail: closed, each reads with its pins and size."""
    _, closing = ENDS[case]
    whole = tmp_path / case
    whole.write_text((CASES / case).read_text() + closing + "\nEND LIBRARY\n")
    macros = kit.read_lef(whole)
    assert macros["cut"]["size"] == (960, 3780)
    assert macros["cut"]["pins"]["Y"] == {"use": "SIGNAL", "rects": [(500, 500, 800, 3200)]}


def test_missing_rule_file_or_name_raises(tmp_path):
    with pytest.raises(kit.KitError, match="not there"):
        kit.kit_rules(tmp_path / "none.json")
    (tmp_path / "rules.json").write_text('{"drc_rules": {"M1_b": 0.18}}')
    assert kit.rule("M1_b", path=tmp_path / "rules.json") == 0.18
    with pytest.raises(kit.KitError, match="no rule NW_d"):
        kit.rule("NW_d", path=tmp_path / "rules.json")
    (tmp_path / "bad.json").write_text('{"rules": {}}')
    with pytest.raises(kit.KitError, match="drc_rules"):
        kit.kit_rules(tmp_path / "bad.json")
