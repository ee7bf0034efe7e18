"""The routed central block's leaf loads against the load set that isk_clkbuf_4 was matched over."""
import pytest

from inskew import block, clock_nets, match
from inskew.repo import ROOT


def test_every_leaf_load_lies_inside_the_matched_load_set():
    if not block.paths()["spef"].is_file():
        pytest.fail(f"{block.paths()['spef']}: not found; `make block` makes it")
    records, _, _ = clock_nets.loads(block.WORK, ROOT / "lib" / "central")
    leaves = clock_nets.leaf_loads(records)
    assert len(leaves) >= 2, leaves
    loads = match.load_sets()[block.CLOCK_BUFFER]["loads_ff"]
    low, high = clock_nets.covers(loads, leaves)
    assert (low, high) == (loads[0], loads[-1])
