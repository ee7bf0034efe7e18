"""Tests of inskew.sizing."""
from pathlib import Path

import pytest

from inskew import sizing

CASES = Path(__file__).parent / "cases"


def test_committed_table_has_the_central_cells():
    cells = sizing.load()
    assert {"isk_inv_1", "isk_inv_4", "isk_buf_4", "isk_clkbuf_4"} <= set(cells)


def test_drive_equals_the_kit_cells():
    """INV Xn totals n x 1.86 um, and a buffer's stages the kit buf_4's 2.42 and 7.44 um."""
    cells = sizing.load()
    assert cells["isk_inv_1"]["wn"] + cells["isk_inv_1"]["wp"] == pytest.approx(1.86)
    assert cells["isk_inv_4"]["wn"] + cells["isk_inv_4"]["wp"] == pytest.approx(4 * 1.86)
    for name in ("isk_buf_4", "isk_clkbuf_4"):
        (_, wn1, wp1), (_, wn2, wp2) = sizing.stages(cells[name])
        assert wn1 + wp1 == pytest.approx(2.42)
        assert wn2 + wp2 == pytest.approx(7.44)


def test_missing_table_fails():
    with pytest.raises(sizing.SizingError, match="not found"):
        sizing.load(CASES / "no_such_sizing.toml")


def test_garbled_table_fails():
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.load(CASES / "sizing_garbled.toml")


@pytest.mark.parametrize("text, message", [
    ('l = 0.13\ngrid = 0.01\n[x]\nkind = "inv"\nng = 1\nwn = 0.785\nwp = 1.08\n', "off the 0.01 um grid"),
    ('l = 0.13\ngrid = 0.01\n[x]\nkind = "inv"\nng = 1\nwp = 1.08\n', "wn must be a positive number"),
    ('l = 0.13\ngrid = 0.01\n[x]\nkind = "nand"\nng = 1\nwn = 0.78\nwp = 1.08\n', "kind must be one of"),
    ('l = 0.13\ngrid = 0.01\n[x]\nkind = "inv"\nng = 1.5\nwn = 0.78\nwp = 1.08\n', "whole number"),
    ('grid = 0.01\n[x]\nkind = "inv"\nng = 1\nwn = 0.78\nwp = 1.08\n', "'grid' and 'l'"),
    ('l = 0.13\ngrid = 0.0\n[x]\nkind = "inv"\nng = 1\nwn = 0.78\nwp = 1.08\n', "'grid' and 'l'"),
    ('l = 0.13\ngrid = 0.01\n[x]\nkind = "inv"\nng = 1\nwn = nan\nwp = 1.08\n', "wn must be a positive number"),
    ('l = 0.13\ngrid = 0.01\n[x]\nkind = "inv"\nng = 1\nwn = 0.78\nwp = inf\n', "wp must be a positive number"),
])
def test_bad_rows_fail(tmp_path, text, message):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(path)



@pytest.mark.parametrize("value, shown_value", [('"0.7x"', "'0.7x'"), ("-1", "-1")])
def test_garbled_width_gives_one_line_naming_file_row_and_key(tmp_path, monkeypatch, value, shown_value):
    """The message is all a command prints of it, so it names the file, the row and the key on one line."""
    text = sizing.SIZING.read_text()
    assert text.count("\nwn = 0.77\n") == 1
    garbled = tmp_path / "sizing.toml"
    garbled.write_text(text.replace("\nwn = 0.77\n", f"\nwn = {value}\n"))
    monkeypatch.setattr(sizing, "SIZING", garbled)
    with pytest.raises(sizing.SizingError) as err:
        sizing.load()
    assert str(err.value) == f"{garbled.resolve()}: [isk_inv_1] wn must be a positive number, not {shown_value}"


def test_a_table_in_the_repository_is_named_from_its_root():
    with pytest.raises(sizing.SizingError) as err:
        sizing.load(sizing.ROOT / "cells" / "no_such_sizing.toml")
    assert str(err.value) == "cells/no_such_sizing.toml: sizing table not found"


def test_replace_row():
    text = "l = 0.13\n\n[a]\nkind = \"inv\"\n\n# old comment\n[isk_clkbuf_4]\nkind = \"buf\"\nbeta = 2.0\n\n[b]\nx = 1\n"
    new = sizing.replace_row(text, "isk_clkbuf_4", "# new\n[isk_clkbuf_4]\nbeta = 1.86\n")
    assert new == "l = 0.13\n\n[a]\nkind = \"inv\"\n\n# new\n[isk_clkbuf_4]\nbeta = 1.86\n\n[b]\nx = 1\n"
    with pytest.raises(sizing.SizingError, match=r"expected one \[isk_clkbuf_4\] row, found 0"):
        sizing.replace_row("[a]\n", "isk_clkbuf_4", "")
