"""Read and check cells/sizing.toml, the one source of every cell's gate widths."""
import tomllib
from pathlib import Path

SIZING = Path(__file__).resolve().parent.parent / "cells" / "sizing.toml"
KEYS = {"inv": ("ng", "wn", "wp"), "buf": ("ng1", "wn1", "wp1", "ng2", "wn2", "wp2")}


class SizingError(Exception):
    """A sizing table that is missing, garbled or off the width grid."""


def _on_grid(value, grid):
    """True when value is a whole multiple of grid (to 1e-6 um)."""
    return abs(value / grid - round(value / grid)) < 1e-6


def stages(row):
    """The cell's stages as (ng, wn, wp) tuples, input stage first."""
    if row["kind"] == "inv":
        return [(row["ng"], row["wn"], row["wp"])]
    return [(row["ng1"], row["wn1"], row["wp1"]), (row["ng2"], row["wn2"], row["wp2"])]


def load(path=SIZING):
    """Return {cell: row} from the sizing table, or raise SizingError saying what is wrong."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: sizing table not found")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise SizingError(f"{path}: not valid TOML: {err}") from err
    grid, length = table.get("grid"), table.get("l")
    if not isinstance(grid, float) or not isinstance(length, float):
        raise SizingError(f"{path}: needs numbers 'grid' and 'l' at the top")
    cells = {}
    for name, row in table.items():
        if not isinstance(row, dict):
            continue
        kind = row.get("kind")
        if kind not in KEYS:
            raise SizingError(f"{path}: [{name}] kind must be one of {sorted(KEYS)}, not {kind!r}")
        for key in KEYS[kind]:
            value = row.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise SizingError(f"{path}: [{name}] {key} must be a positive number, not {value!r}")
        for ng, wn, wp in stages(row):
            if not isinstance(ng, int):
                raise SizingError(f"{path}: [{name}] finger count must be a whole number, not {ng!r}")
            for width in (wn, wp):
                if not _on_grid(width / ng, grid):
                    raise SizingError(f"{path}: [{name}] finger width {width}/{ng} um is off the {grid} um grid")
        cells[name] = dict(row, l=length)
    if not cells:
        raise SizingError(f"{path}: no cell rows")
    return cells
