"""Tests of inskew.block on hand logs, hand OpenSTA output and hand clock-tree JSON (no block needed)."""
import datetime
import json
import os
import subprocess
import sys
import re
from pathlib import Path

import pytest

from inskew import block

CASES = Path(__file__).parent / "cases"
STA = (CASES / "block_sta_good.out").read_text()


def tree(name):
    """A hand clock-tree case, parsed."""
    return block.parse_tree((CASES / name).read_text(), name)


def drop_section(text, corner, name):
    """The STA text without the section name at corner."""
    return re.sub(rf"INSKEW section {corner} {name}\n.*?(?=^INSKEW section |^INSKEW end)", "", text,
                  flags=re.DOTALL | re.MULTILINE)


def section(text, corner, name):
    """The text of one section (its marker line included)."""
    return re.search(rf"INSKEW section {corner} {name}\n.*?(?=^INSKEW section |^INSKEW end)", text,
                     flags=re.DOTALL | re.MULTILINE).group(0)


# route_figures

def test_route_zero_after_earlier_violations():
    assert block.route_figures(CASES / "block_route_zero.log") == {
        "violations": 0, "stdCellPinNoAp": 0, "macroNoAp": 0, "unreachable_pins": 0}


def test_route_nonzero_last_line_wins():
    found = block.route_figures(CASES / "block_route_nonzero.log")  # "= 0." then "= 4."
    assert found["violations"] == 4
    assert found["unreachable_pins"] == 3  # 2 standard-cell pins plus 1 macro pin


def test_route_missing_count_fails():
    with pytest.raises(block.BlockError, match="no 'Number of violations = N' .* line"):
        block.route_figures(CASES / "block_route_no_count.log")


def test_route_garbled_count_fails():
    with pytest.raises(block.BlockError, match="cannot read 'Number of violations = N' .* in .*1O"):
        block.route_figures(CASES / "block_route_garbled.log")


def test_route_missing_macro_pin_access_fails():
    with pytest.raises(block.BlockError, match="no #macroNoAp .* line"):
        block.route_figures(CASES / "block_route_no_macro_ap.log")


def test_route_missing_log_fails(tmp_path):
    with pytest.raises(block.BlockError, match="5_2_route.log: not found .*make block"):
        block.route_figures(tmp_path / "5_2_route.log")


# utilisation

def test_utilisation_reads_the_unique_keys():
    # the flow's 6_report.json repeats finish__design__instance__area (with and without fill); the stdcell key is once
    assert block.utilisation(CASES / "block_report.json") == {
        "core_um2": 3402.0, "cells_um2": 2335.13, "utilisation": 0.6864}


def test_utilisation_missing_key_fails():
    with pytest.raises(block.BlockError, match="finish__design__instance__utilization must appear once"):
        block.utilisation(CASES / "block_report_no_util.json")


# the extraction

def test_rcx_rules_file_read():
    rules = block.rcx_rules(CASES / "block_report_one_rcx.log")
    assert rules == "/opt/orfs/flow/platforms/ihp-sg13g2/rcx_patterns.rules"


def test_no_rcx_extraction_fails():
    with pytest.raises(block.BlockError, match="expected one 'Reading extraction model file' line, found 0"):
        block.rcx_rules(CASES / "block_report_no_rcx.log")


# the STA script and its output

def test_sta_script_reads_every_corner(tmp_path):
    for name in block.CORNERS.values():
        (tmp_path / "lib").mkdir(exist_ok=True)
        (tmp_path / "lib" / f"sg13g2_stdcell_{name}.lib").write_text("")
        (tmp_path / f"inskew_central_{name}.lib").write_text("")
    files = {k: tmp_path / f"6_final.{k}" for k in ("odb", "sdc", "spef")}
    for path in files.values():
        path.write_text("")
    text = block.sta_script(files, platform=tmp_path, lib_dir=tmp_path)
    assert "define_corners typ slow fast" in text
    for corner, name in block.CORNERS.items():
        assert f"read_liberty -corner {corner} {{{tmp_path}/lib/sg13g2_stdcell_{name}.lib}}" in text
        assert f"read_liberty -corner {corner} {{{tmp_path}/inskew_central_{name}.lib}}" in text
    assert "read_spef" in text and "set_propagated_clock [all_clocks]" in text


def test_sta_script_missing_input_fails(tmp_path):
    with pytest.raises(block.BlockError, match="not found"):
        block.sta_script({"odb": tmp_path / "6_final.odb"}, platform=tmp_path, lib_dir=tmp_path)


def test_sta_figures_pick_the_worst_group_in_either_order():
    found = block.parse_sta(STA)["corners"]
    # typ setup: worst listed first; slow setup: worst listed last; fast setup: the other group is the worst
    assert (found["typ"]["setup_ns"], found["typ"]["setup_group"]) == (0.9, "clk")
    assert (found["slow"]["setup_ns"], found["slow"]["setup_group"]) == (0.65, "clk")
    assert (found["fast"]["setup_ns"], found["fast"]["setup_group"]) == (1.3, "asynchronous")
    # hold: typ worst last, slow worst first, fast the asynchronous group first
    assert (found["typ"]["hold_ns"], found["slow"]["hold_ns"], found["fast"]["hold_ns"]) == (0.3, 0.25, 0.18)
    assert found["fast"]["hold_group"] == "asynchronous"


def test_sta_skews():
    found = block.parse_sta(STA)["corners"]
    # late rising-edge arrivals step 0.8, 1.2, 0.5 ps... over 8 values: 7 steps
    assert found["typ"]["skew_leaves_ps"] == pytest.approx(5.6)
    assert found["slow"]["skew_leaves_ps"] == pytest.approx(8.4)
    assert found["fast"]["skew_leaves_ps"] == pytest.approx(3.5)
    assert found["typ"]["skew_setup_ps"] == pytest.approx(-6.0)
    assert found["typ"]["skew_hold_ps"] == pytest.approx(-6.1)
    assert all(c["clk_pins"] == 32 for c in found.values())


def test_sta_second_computation_agrees_on_the_hand_case():
    check = block.parse_sta(STA)["check"]
    assert check["skew_latency_ps"] == pytest.approx(5.65)
    assert check["setup_path_ns"] == pytest.approx(0.9)
    assert block.cross_check(check) == []


def test_sta_unannotated_drivers_by_pin():
    assert block.parse_sta(STA)["unannotated_drivers"] == {"Q_N": 32, "Y": 2}


def test_sta_unannotated_list_short_of_its_count_fails():
    with pytest.raises(block.BlockError, match="unannotated drivers"):
        block.parse_sta(STA.replace(" clkload1/Y\n", "", 1))


def test_sta_missing_corner_fails():
    text = STA
    for name in ("setup", "hold", "skew_setup", "skew_hold", "arrivals"):
        text = drop_section(text, "fast", name)
    with pytest.raises(block.BlockError, match="missing setup at corner fast, hold at corner fast"):
        block.parse_sta(text)


def test_sta_missing_hold_skew_fails():
    with pytest.raises(block.BlockError, match="missing skew_hold at corner slow"):
        block.parse_sta(drop_section(STA, "slow", "skew_hold"))


def test_sta_garbled_slack_fails():
    part = section(STA, "slow", "hold")
    text = STA.replace(part, part.replace("0.250000", "0.25OOOO"))
    with pytest.raises(block.BlockError, match="corner slow, hold: cannot read a slack in 'clk +0.25OOOO'"):
        block.parse_sta(text)


def test_sta_garbled_arrival_fails():
    part = section(STA, "typ", "arrivals")
    text = STA.replace(part, part.replace("(clk ^) r 0.152350:0.152400", "(clk ^) r 0.152350:0.15240O", 1))
    with pytest.raises(block.BlockError, match=r"stage\[3\].ff/CLK: cannot read the rising-edge arrival"):
        block.parse_sta(text)


def test_sta_garbled_skew_fails():
    part = section(STA, "typ", "skew_setup")
    text = STA.replace(part, part.replace("-0.006000 setup skew", "-0.0060x0 setup skew"))
    with pytest.raises(block.BlockError, match="cannot read the setup skew '-0.0060x0'"):
        block.parse_sta(text)


def test_sta_fewer_clock_pins_counted_fails():
    with pytest.raises(block.BlockError, match="31 sg13g2_dfrbp_1 and 31 CLK pins, expected 32"):
        block.parse_sta(STA.replace("INSKEW flops 32 clk_pins 32", "INSKEW flops 31 clk_pins 31"))


def test_sta_fewer_clock_arrivals_fails():
    part = section(STA, "slow", "arrivals")
    pin = re.search(r"INSKEW pin stage\[5\]\.ff/CLK\n.*\n.*\n", part).group(0)
    with pytest.raises(block.BlockError, match="corner slow: clock arrival read at 31 CLK pins, expected 32"):
        block.parse_sta(STA.replace(part, part.replace(pin, "")))


def test_sta_pin_without_arrival_fails():
    part = section(STA, "fast", "arrivals")
    pin = re.search(r"INSKEW pin stage\[9\]\.ff/CLK\n(.*\n.*\n)", part)
    with pytest.raises(block.BlockError, match=r"no rising-edge arrival at stage\[9\]\.ff/CLK"):
        block.parse_sta(STA.replace(part, part.replace(pin.group(0), "INSKEW pin stage[9].ff/CLK\n")))


def test_sta_error_line_fails():
    text = STA.replace("INSKEW section typ setup\n",
                       "[ERROR STA-1112] Liberty cell inskew_central_slow_1p08V_125C/isk_buf_4 for corner typ/min "
                       "not found.\nINSKEW section typ setup\n")
    with pytest.raises(block.BlockError, match="1 error.*STA-1112"):
        block.parse_sta(text)


def test_sta_cut_short_fails():
    with pytest.raises(block.BlockError, match="missing end"):
        block.parse_sta(STA.replace("INSKEW end\n", ""))


def test_second_computation_catches_a_doubled_skew():
    part = section(STA, "typ", "latency")
    doubled = part.replace("0.155600 network", "0.161250 network").replace("0.149950 0.155600 latency",
                                                                          "0.149950 0.161250 latency")
    doubled = doubled.replace("        0.005650 skew", "        0.011300 skew", 1)
    bad = block.cross_check(block.parse_sta(STA.replace(part, doubled))["check"])
    assert len(bad) == 1 and bad[0].startswith("leaf skew 5.600 ps from per-pin arrivals against 11.300 ps")


def test_second_computation_catches_the_falling_edge():
    part = section(STA, "typ", "latency")
    rise, fall = part.split("fall -> fall", 1)
    swapped = part.replace(rise.split("rise -> rise", 1)[1], fall)  # the fall -> fall figures under rise -> rise
    bad = block.cross_check(block.parse_sta(STA.replace(part, swapped))["check"])
    assert len(bad) == 1 and "against 3.000 ps from report_clock_latency" in bad[0]


def test_second_computation_catches_a_slack_off_its_path():
    part = section(STA, "typ", "setup_paths")
    moved = part.replace("               0.700000   data arrival time", "               0.702000   data arrival time")
    bad = block.cross_check(block.parse_sta(STA.replace(part, moved))["check"])
    assert len(bad) == 1 and bad[0].startswith("worst setup slack 0.900000 ns against required minus arrival "
                                               "0.898000 ns")


# the clock tree

def test_tree_good_holds_every_rule():
    t = tree("block_tree_good.json")
    assert (t["levels_min"], t["levels"], len(t["buffers"]), len(t["leaves"])) == (2, 2, 3, 32)
    assert block.tree_rules(t) == {"levels": None, "buffers": None, "leaves": None, "other": None}


def test_tree_of_kit_buffers_fails_the_buffer_rule():
    rules = block.tree_rules(tree("block_tree_kit_buffers.json"))
    assert rules["buffers"] == "buffers other than isk_clkbuf_4 on the clock tree: sg13g2_buf_4"
    assert rules["levels"] is None and rules["leaves"] is None and rules["other"] is None


def test_flat_tree_fails_the_level_rule():
    rules = block.tree_rules(tree("block_tree_flat.json"))
    assert rules["levels"].startswith("a flip-flop clock pin at 0 buffer levels")
    assert rules["buffers"] == "no buffer on the clock tree"


def test_unknown_sink_fails_the_other_rule():
    rules = block.tree_rules(tree("block_tree_unknown_sink.json"))
    assert rules["other"] == ("the clock reaches clkload0 (sg13g2_inv_2) A: output unconnected (a load, not a "
                              "buffer)")
    assert rules["levels"] is None and rules["buffers"] is None and rules["leaves"] is None


def test_tree_with_31_leaves_fails_the_leaf_rule():
    rules = block.tree_rules(tree("block_tree_31_leaves.json"))
    assert rules["leaves"] == "31 distinct sg13g2_dfrbp_1 CLK pins reached of 32 in the block, expected 32"


def test_tree_json_without_leaves_fails():
    with pytest.raises(block.BlockError, match="block_tree_no_leaves.json: no leaves"):
        tree("block_tree_no_leaves.json")


def test_tree_json_with_error_or_garbage_fails():
    good = json.loads((CASES / "block_tree_good.json").read_text())
    with pytest.raises(block.BlockError, match="no port clk with a net"):
        block.parse_tree(json.dumps(dict(good, error="no port clk with a net")))
    with pytest.raises(block.BlockError, match="not JSON"):
        block.parse_tree("INFO ORD-0030 Using 1 thread(s).")
    good["buffers"][0]["level"] = "1"
    with pytest.raises(block.BlockError, match="a buffers entry without inst, master, pin and level"):
        block.parse_tree(json.dumps(good))


# the Verilog

def test_instances_skip_comments():
    text = ("// the clock has no cell here: CTS builds its tree from isk_clkbuf_4 alone\n"
            "/* isk_clkbuf_4 x (.A(a)); */\n"
            "isk_buf_4 u1 (.A(a), .X(b));\n"
            "isk_clkbuf_4 \\cb[0] (.A(clk), .X(c));\n")
    assert block.instantiated(text, "isk_clkbuf_4") == ["\\cb[0]"]
    assert block.instantiated(text, "isk_buf_4") == ["u1"]


# the report

def rendered(sta_text=STA, tree_name="block_tree_unknown_sink.json", platform_files=1):
    """The report of the hand cases."""
    route = block.route_figures(CASES / "block_route_zero.log")
    util = block.utilisation(CASES / "block_report.json")
    files = {k: block.ROOT / "build" / k for k in ("report_json", "report_log", "route_log", "odb")}
    return block.report(block.parse_sta(sta_text), tree(tree_name), route, util,
                        {"file": "rcx_patterns.rules", "platform_files": platform_files},
                        "The figures are the hand cases'.", files)


def test_report_tables_name_units_and_the_tree():
    text = rendered()
    assert text.splitlines()[2] == "Generated by `python -m inskew.block --report` (inskew/block.py); do not edit."
    assert "| 3402.0 | 2335.1 | 68.6 | 0 | 0 |" in text
    assert ("| corner | worst setup slack (ns) | worst hold slack (ns) | clock skew at the leaves (ps) "
            "| OpenSTA setup skew (ps) | OpenSTA hold skew (ps) |") in text
    assert "| fast | 1.3000 (asynchronous) | 0.1800 (asynchronous) | 3.50 | -4.00 | -4.10 |" in text
    assert "| isk_clkbuf_4 | 2 | 2 |" in text
    assert "one SPEF serves the three corners" in text
    assert "which used the rules file rcx_patterns.rules (as build/report_log records)" in text
    assert "Once links are followed, the platform has 1 rules file, so the same parasitics serve" in text
    assert "the platform has 3 rules files," in rendered(platform_files=3)
    assert "finds drivers without parasitics in the SPEF at 32 Q_N pins and 2 Y pins." in text


def test_report_second_computation_that_agrees():
    text = rendered()
    assert ("At typ, the leaf skew and the worst setup slack are computed a second time from other reports. The "
            "rise -> rise block of report_clock_latency gives a leaf skew of 5.65 ps, against 5.60 ps from the "
            "per-pin arrivals (tolerance 0.5 ps).") in text
    assert ("The worst setup path's own report_checks lines (path group clk) give a required time minus arrival "
            "time of 0.900000 ns, against 0.900000 ns in the slack table (tolerance 0.1 ps). The two computations "
            "agree.") in text
    assert "disagrees" not in text


def test_report_lists_a_second_computation_that_disagrees():
    part = section(STA, "typ", "latency")
    doubled = part.replace("0.155600 network", "0.161250 network").replace("0.149950 0.155600 latency",
                                                                          "0.149950 0.161250 latency")
    text = rendered(STA.replace(part, doubled.replace("        0.005650 skew", "        0.011300 skew", 1)))
    assert "gives a leaf skew of 11.30 ps, against 5.60 ps from the per-pin arrivals (tolerance 0.5 ps)." in text
    assert ("The second computation disagrees with the first:\n\n- leaf skew 5.600 ps from per-pin arrivals "
            "against 11.300 ps from report_clock_latency (tolerance 0.5 ps)\n") in text
    assert "The two computations agree." not in text


def test_report_drivers_without_parasitics_one_many_or_none():
    three = rendered(STA.replace(" clkload1/Y\n", " clkload1/X\n", 1))
    assert "finds drivers without parasitics in the SPEF at 32 Q_N pins, 1 X pin and 1 Y pin." in three
    none = rendered(re.sub(r"Found 34 unannotated drivers\.\n(?: \S+\n)*", "Found 0 unannotated drivers.\n", STA))
    assert "OpenSTA's report_parasitic_annotation finds no driver without parasitics in the SPEF." in none


def test_report_of_an_unknown_sink_lists_it_and_its_failed_rule():
    text = rendered()
    assert "| 2 to 2 | 3 | 32 | 1 |" in text
    assert ("The clock also reaches the following, which are neither buffers nor flip-flop CLK pins.\n\n"
            "| instance | master | pin | reason |") in text
    assert "| clkload0 | sg13g2_inv_2 | A | output unconnected (a load, not a buffer) |" in text
    assert ("These clock-tree rules of tests/block/test_central_block.py do not hold.\n\n"
            "| rule | failure |\n|---|---|\n| other | the clock reaches clkload0 (sg13g2_inv_2) A: output unconnected (a load, not a buffer) |\n"
            ) in text
    assert "holds." not in text


def test_report_of_a_good_tree_says_every_rule_holds():
    text = rendered(tree_name="block_tree_good.json")
    assert "| 2 to 2 | 3 | 32 | 0 |" in text
    assert "Every clock-tree rule of tests/block/test_central_block.py holds." in text
    assert "The clock also reaches" not in text and "| rule | failure |" not in text


def test_report_of_a_tree_failing_two_rules_tables_both():
    text = rendered(tree_name="block_tree_flat.json")
    assert "| levels | a flip-flop clock pin at 0 buffer levels from clk (at least one is needed) |" in text
    assert "| buffers | no buffer on the clock tree |" in text


def test_report_says_what_was_run_and_what_was_not():
    text = rendered().split("## What was run and what was not\n\n", 1)[1]
    assert text.startswith("This command ran the STA script and the clock-tree script above on the flow's outputs "
                           "as they stand. The flow itself is run by `make block`, not by this command.\n\n")
    assert "No extraction was run per corner, because one SPEF serves the three corners." in text
    assert "`python -m inskew.tree_duty --report`, which writes doc/tree-duty-central.md." in text
    assert ("No signal-integrity (crosstalk) analysis was run, and no on-chip variation derates were applied."
            in text)


def test_report_text_strings_no_facts_on_label_lines():
    """No prose line of the report strings facts along a colon or a semicolon; a colon may only end a line."""
    for text in (rendered(), rendered(tree_name="block_tree_flat.json")):
        prose = [line for line in text.splitlines() if line and not line.startswith(("|", "#", "Generated by"))]
        assert [line for line in prose if ": " in line or ";" in line] == []


def test_block_step_fails_on_a_missing_block_and_skips_nothing(tmp_path):
    """The second pytest step (tests/block) pointed at an empty folder fails every test, naming `make block`."""
    env = dict(os.environ, INSKEW_BLOCK_WORK=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/block"],
                          cwd=block.ROOT, env=env, capture_output=True, text=True)
    out = done.stdout + done.stderr
    assert done.returncode == 1, out
    assert "make block" in out
    assert "skipped" not in out and "passed" not in out, out


# the commit the block was built from

def test_built_commit_read_from_the_file_make_block_writes(tmp_path):
    (tmp_path / "commit").write_text("abc1234 +changes\n")
    assert block.built_commit(tmp_path) == "abc1234 +changes"
    (tmp_path / "commit").write_text("\n")
    with pytest.raises(block.BlockError, match=r"expected one line naming a commit, found ''"):
        block.built_commit(tmp_path)
    (tmp_path / "commit").write_text("abc1234\ndef5678\n")
    with pytest.raises(block.BlockError, match=r"expected one line naming a commit"):
        block.built_commit(tmp_path)
    (tmp_path / "commit").unlink()
    with pytest.raises(block.BlockError, match=r"commit: not found \(`make block` writes it\)"):
        block.built_commit(tmp_path)


def test_report_without_the_commit_file_fails_in_one_line(tmp_path):
    """A block folder without its commit file: one line on stderr naming `make block`, and no report written."""
    before = block.REPORT.read_bytes() if block.REPORT.is_file() else None
    env = dict(os.environ, INSKEW_BLOCK_WORK=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "inskew.block", "--report"], cwd=block.ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr == f"block: {tmp_path / 'commit'}: not found (`make block` writes it)\n"
    assert (block.REPORT.read_bytes() if block.REPORT.is_file() else None) == before


def test_run_lines_name_the_block_commit_and_the_report_commit():
    built = datetime.datetime(2026, 12, 23, 1, 2, tzinfo=datetime.timezone.utc)
    text = block.run_lines("abc1234", built, "2026-12-23", "def5678 +changes", "26Q2", 0.3, 0.4)
    first, second = text.split("\n\n")
    assert first == (f"The block in {block.shown(block.WORK)}/ was built by `make block` from commit abc1234, and its "
                     "6_final.odb was written at 2026-12-23 01:02 UTC.")
    assert second == ("This report was written on 2026-12-23 (UTC) by `python -m inskew.block --report` at commit "
                      "def5678 +changes, with OpenROAD 26Q2. It ran the STA script (build/block/check/sta.tcl) in "
                      "0.3 s and the clock-tree script (build/block/check/clock_tree.py) in 0.4 s on that block.")


def test_arrivals_of_either_edge_from_one_block():
    text = ("INSKEW pin a/CLK\n(clk ^) r 0.100000:0.110000 f 0.200000:0.210000\n"
            "(clk v) r 1.300000:1.310000 f 1.100000:1.120000\n")
    assert block.parse_arrivals(text, "hand") == {"a/CLK": (0.1, 0.11)}
    assert block.parse_arrivals(text, "hand", "fall") == {"a/CLK": (1.1, 1.12)}
    with pytest.raises(block.BlockError, match=r"a/CLK: two rising-edge arrival lines"):
        block.parse_arrivals(text + "(clk ^) r 0.1:0.1 f 0.2:0.2\n", "hand")
    with pytest.raises(block.BlockError, match=r"a rising-edge arrival line before any pin"):
        block.parse_arrivals("(clk ^) r 0.1:0.1 f 0.2:0.2\n" + text, "hand")
    with pytest.raises(block.BlockError, match=r"edge 'both'"):
        block.parse_arrivals(text, "hand", "both")


# the design config

def test_flow_config_of_the_central_block_and_its_twin():
    central = block.flow_config(block.CONFIG)
    assert (central["design"], central["platform"], central["variant"]) == ("central", "ihp-sg13g2", "base")
    twin = block.flow_config(block.CONFIG.with_name("buftree.mk"))
    assert (twin["design"], twin["platform"], twin["variant"]) == ("central", "ihp-sg13g2", "base")
    assert block.paths()["spef"] == block.WORK / "results" / "ihp-sg13g2" / "central" / "base" / "6_final.spef"


def test_paths_follow_the_nickname_and_the_variant(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text("export DESIGN_NAME = top\nexport DESIGN_NICKNAME = top_a\nexport PLATFORM = ihp-sg13g2\n"
                      "export FLOW_VARIANT = wide\n")
    files = block.paths(tmp_path / "work", config)
    assert files["odb"] == tmp_path / "work" / "results" / "ihp-sg13g2" / "top_a" / "wide" / "6_final.odb"
    assert files["finish_report"] == tmp_path / "work" / "reports" / "ihp-sg13g2" / "top_a" / "wide" / "6_finish.rpt"
    assert files["platform"] == block.FLOW_HOME / "platforms" / "ihp-sg13g2"


@pytest.mark.parametrize("text, message", [
    ("export DESIGN_NAME = two words\nexport PLATFORM = ihp-sg13g2\n", "DESIGN_NAME is 'two words'"),
    ("export PLATFORM = ihp-sg13g2\n", "DESIGN_NAME is ''"),
    ("export DESIGN_NAME = top\nexport PLATFORM = nokit\n$(error no such platform)\n", "make could not read it"),
])
def test_a_garbled_config_fails_naming_it(tmp_path, text, message):
    config = tmp_path / "config.mk"
    config.write_text(text)
    with pytest.raises(block.BlockError, match=f"config.mk: {re.escape(message)}"):
        block.flow_config(config)


def test_a_missing_config_fails_naming_it(tmp_path):
    with pytest.raises(block.BlockError, match="config.mk: design config not found"):
        block.paths(tmp_path, tmp_path / "config.mk")


# the flow's skew and clock power

def test_clock_power_of_each_corner_in_microwatts():
    assert block.clock_power(CASES / "block_finish.rpt") == {"slow": pytest.approx(147.0), "fast": pytest.approx(223.0)}


@pytest.mark.parametrize("old, new, message", [
    ("Clock                  9.95e-05   1.23e-04   1.96e-08   2.23e-04  18.2%",
     "Clock                  9.95e-05   1.23e-04   1.96e-08   2.23e-O4  18.2%", "cannot read the Clock line"),
    ("finish report_power\n", "finish report_power_x\n", "expected one 'finish report_power' part, found 0"),
    ("Clock                  6.41e-05", "Clocks                 6.41e-05", "no Clock line in report_power at slow"),
])
def test_clock_power_garbled_or_missing_fails(tmp_path, old, new, message):
    path = tmp_path / "6_finish.rpt"
    text = (CASES / "block_finish.rpt").read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(block.BlockError, match=message):
        block.clock_power(path)


def test_flow_skew_read_from_the_report_json(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__clock__skew__setup": 0.0100788, "finish__clock__skew__hold": 0.0102515}')
    assert block.flow_skew(path) == {"setup": pytest.approx(10.0788), "hold": pytest.approx(10.2515)}
    path.write_text('{"finish__clock__skew__setup": 0.0100788}')
    with pytest.raises(block.BlockError, match="finish__clock__skew__hold must appear once"):
        block.flow_skew(path)
