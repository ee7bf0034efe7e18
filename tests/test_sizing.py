"""The sizing table: the committed one loads; missing, garbled or off-grid tables fail clearly."""
from pathlib import Path

import pytest

from inskew import sizing

CASES = Path(__file__).parent / "cases"


def test_committed_table_has_the_central_cells():
    cells = sizing.load()
    assert {"isk_inv_1", "isk_inv_4", "isk_buf_4", "isk_clkbuf_4"} <= set(cells)


def test_drive_equals_the_kit_cells():
    """INV Xn totals n x 1.86 um; a buffer's stages total the kit buf_4's 2.42 and 7.44 um."""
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
])
def test_bad_rows_fail(tmp_path, text, message):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(path)
