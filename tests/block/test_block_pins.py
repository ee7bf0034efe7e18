"""Pin phases at the built central block's own rows and tracks: no Inskew signal pin below its kit cell's."""
import pytest

from inskew import block, pinphase

DEF = block.paths()["odb"].with_name("6_final.def")


def test_no_inskew_pin_scores_below_its_kit_cell_at_the_blocks_phases():
    """Read the block's DEF (ROW and TRACKS lines) and the committed LEF; every pair of pins compared."""
    if not DEF.is_file():
        pytest.fail(f"{DEF}: not found; `make block` makes it")
    rows = pinphase.table(DEF)
    assert {(r[0], r[1]) for r in rows} == {(c, p) for c, _ in pinphase.PAIRS
                                           for p in ("A", "Y" if "inv" in c else "X")}
    assert pinphase.misses(rows) == [], [(r[0], r[1], r[2], r[5]) for r in pinphase.misses(rows)]
