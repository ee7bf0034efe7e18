"""Tests of the routed central block (build/block/central/, made by `make block`): clock tree, routing, timing."""
import pytest

from inskew import block

FILES = block.paths()


def built(key):
    """The flow's output key, or a failure naming it and what makes it."""
    path = FILES[key]
    if not path.is_file():
        pytest.fail(f"{path}: not found; `make block` makes it")
    return path


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    """The clock tree traced in the final odb (openroad -python)."""
    built("odb")
    try:
        found, _ = block.clock_tree(FILES["odb"], out=tmp_path_factory.mktemp("tree"))
    except block.BlockError as err:
        pytest.fail(f"clock tree: {err}")
    return found


@pytest.fixture(scope="module")
def sta(tmp_path_factory):
    """OpenSTA's figures at the three corners (openroad -exit, one thread)."""
    for key in ("odb", "sdc", "spef"):
        built(key)
    try:
        found, _ = block.run_sta(out=tmp_path_factory.mktemp("sta"))
    except block.BlockError as err:
        pytest.fail(f"STA: {err}")
    return found


def test_signoff_reads_the_flows_final_odb():
    copy = block.WORK / "6_final.odb"
    if not copy.is_file():
        pytest.fail(f"{copy}: not found; `make block` makes it (a copy of the flow's 6_final.odb)")
    assert copy.read_bytes() == built("odb").read_bytes(), f"{copy} differs from {FILES['odb']}"


def test_clock_tree_has_a_buffer_level(tree):
    assert block.tree_rules(tree)["levels"] is None, block.tree_rules(tree)["levels"]


def test_clock_tree_buffers_are_all_isk_clkbuf_4(tree):
    assert block.tree_rules(tree)["buffers"] is None, block.tree_rules(tree)["buffers"]


def test_clock_tree_reaches_all_32_flip_flops(tree):
    assert block.tree_rules(tree)["leaves"] is None, block.tree_rules(tree)["leaves"]


def test_clock_tree_holds_nothing_else(tree):
    """No dummy load or other cell hangs on the tree (block/central/config.mk turns CTS's dummy loads off)."""
    assert block.tree_rules(tree)["other"] is None, block.tree_rules(tree)["other"]


def test_isk_clkbuf_4_only_from_cts():
    source = block.VERILOG.read_text()
    assert block.instantiated(source, block.CLOCK_BUFFER) == [], f"{block.VERILOG} instantiates isk_clkbuf_4"
    final = built("verilog")
    assert block.instantiated(final.read_text(), block.CLOCK_BUFFER), f"{final} holds no isk_clkbuf_4"


def test_detailed_route_clean():
    found = block.route_figures(built("route_log"))
    assert found["violations"] == 0, f"{found['violations']} DRT violations"
    assert found["unreachable_pins"] == 0, (f"{found['stdCellPinNoAp']} standard-cell and {found['macroNoAp']} "
                                            "macro pins without access")


@pytest.mark.parametrize("corner", list(block.CORNERS))
def test_setup_and_hold_slack_not_negative(sta, corner):
    c = sta["corners"][corner]
    assert c["setup_ns"] >= 0, f"{corner}: worst setup slack {c['setup_ns']} ns ({c['setup_group']})"
    assert c["hold_ns"] >= 0, f"{corner}: worst hold slack {c['hold_ns']} ns ({c['hold_group']})"
    assert c["clk_pins"] == block.FLOPS


def test_second_computation_agrees(sta):
    # leaf skew within SKEW_TOL_PS (0.5 ps) of report_clock_latency's; worst setup slack within SLACK_TOL_PS (0.1 ps)
    # of required minus arrival of its own path
    assert block.cross_check(sta["check"]) == []
