"""Tests of the sign-off files"""
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PLAN_CELLS = ["isk_inv_1", "isk_inv_2", "isk_inv_4", "isk_inv_8", "isk_inveq_4", "isk_buf_2", "isk_buf_4",
              "isk_buf_8", "isk_clkbuf_4", "isk_clkbuf_8", "isk_clkinv_4"]
SIGNED = ("mismatch", "error", "skew")


def pending_rows(text):
    """{key: reason} of the pending list; a row without a reason of three words fails."""
    rows = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if len(reason.split()) < 3:
            raise ValueError(f"pending row {key!r} needs a reason of three words or more")
        rows[key] = reason.strip()
    return rows


def signed_rows_without_both_bounds(limits):
    """Names of spec rows whose figure is signed but that lack a min or a max."""
    return [row["name"] for row in limits.get("spec", [])
            if any(word in row["figure"] for word in SIGNED) and not ("min" in row and "max" in row)]


def test_signed_rows_have_min_and_max():
    for path in ROOT.glob("signoff/*.limits.toml"):
        assert signed_rows_without_both_bounds(tomllib.loads(path.read_text())) == [], path


def test_a_signed_row_with_only_a_max_is_found():
    limits = {"spec": [{"name": "m", "figure": "fo4_x.mismatch_pct", "max": 5},
                       {"name": "d", "figure": "fo4_x.delay_ps", "max": 50}]}
    assert signed_rows_without_both_bounds(limits) == ["m"]


def test_every_plan_cell_is_drawn_or_pending():
    rows = pending_rows((ROOT / "signoff" / "pending").read_text())
    drawn = set()
    for path in ROOT.glob("signoff/*.toml"):
        config = tomllib.loads(path.read_text())
        drawn |= set(config.get("library", {}).get("cells", []))
    for cell in PLAN_CELLS:
        assert (cell in drawn) != (f"cell:{cell}" in rows), f"{cell}: drawn and pending, or neither"


def test_pending_row_without_reason_fails():
    with pytest.raises(ValueError, match="needs a reason"):
        pending_rows("central:routed   no block\n")
