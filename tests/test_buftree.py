"""Tests of inskew.buftree on hand records of the tree bench and hand flow figures (no block needed)."""
import json
from pathlib import Path

import pytest

from inskew import buftree, clock_nets, tree_duty

CASES = Path(__file__).parent / "cases"
LIBS = [CASES / "clock_nets" / "hand_kit.lib", CASES / "clock_nets" / "hand_project.lib"]
STA = (CASES / "tree_duty" / "sta_slow.out").read_text()
LEAVES = ("stage[0].ff", "stage[1].ff", "stage[2].ff")
BUFFERS = ("clkbuf_0_clk", "clkbuf_1_0__f_clk", "clkbuf_1_1__f_clk")


def hand_record(buffer, shift):
    """A tree bench record of the hand tree with its buffers named buffer; SPICE = STA + shift, 2 shift and shift / 2
    at the three leaves."""
    nets = clock_nets.read_spef(CASES / "clock_nets" / "hand.spef.txt")
    records = clock_nets.tree_nets(nets, clock_nets.cell_facts(LIBS, clock_nets.net_masters(nets)))
    for r in records:
        r["master"] = buffer if r["master"] else r["master"]
    sta = {"stage[0].ff": -12.0, "stage[1].ff": -14.0, "stage[2].ff": -10.0}
    offsets = dict(zip(LEAVES, (shift, 2 * shift, shift / 2)))
    found = {c: {"clock_ps": 1000.0, "slews_ps": [47.1, 99.0],
                 "leaves": {i: {"change_ps": sta[i] + offsets[i]} for i in LEAVES},
                 "buffers": {b: {"change_ps": v} for b, v in zip(BUFFERS, (0.0, 0.5, 0.5))}}
             for c in tree_duty.CORNERS}
    text = "".join(STA.replace("slow", sta_corner).split("\n", 2)[2].replace("INSKEW end\n", "")
                   for sta_corner, _, _ in tree_duty.CORNERS.values()) + "INSKEW end\n"
    compared = tree_duty.sta_compare(text, found, records, 2.0)
    record = tree_duty.record(records, found, compared, 2.0, (47.1, 99.0))
    record["masters"] = [buffer]
    record["run"] = {"command": "python -m inskew.tree_duty --compare-sta", "day": "2026-12-23", "commit": "abc1234",
                     "block_commit": "abc1234", "ngspice": "ngspice-45", "seconds": 91.0, "workers": 3,
                     "work": "build/block/x", "config": "block/central/x.mk", "design": "central"}
    return json.loads(json.dumps(record))


def write(tmp_path, record):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    return path


def test_a_record_is_read_when_its_tree_and_corners_are_whole(tmp_path):
    record = buftree.read_record(write(tmp_path, hand_record("isk_buf_4", 1.0)), "isk_buf_4")
    assert record["compared"]["ss"]["worst"]["diff_ps"] == pytest.approx(2.0)


@pytest.mark.parametrize("change, message", [
    (lambda r: r.update(masters=["isk_clkbuf_4"]), "a tree of isk_clkbuf_4, expected isk_buf_4 alone"),
    (lambda r: r["compared"].pop("ff"), "comparison at"),
    (lambda r: r["run"].update(commit="abc1234 +changes"), "not a commit"),
    (lambda r: r.pop("run"), "not a tree bench record"),
])
def test_a_record_of_another_tree_or_run_is_refused(tmp_path, change, message):
    record = hand_record("isk_buf_4", 1.0)
    change(record)
    with pytest.raises(buftree.BuftreeError, match=message):
        buftree.read_record(write(tmp_path, record), "isk_buf_4")


def test_a_missing_record_fails_naming_it(tmp_path):
    with pytest.raises(buftree.BuftreeError, match="record.json: no record"):
        buftree.read_record(tmp_path / "record.json", "isk_buf_4")


def test_report_sets_both_trees_side_by_side():
    """The isk_clkbuf_4 tree sits 0.5, 1.0 and 0.25 ps above STA at its leaves, the isk_buf_4 tree 2, 4 and 1 ps
    below."""
    records = {"isk_clkbuf_4": hand_record("isk_clkbuf_4", 0.5), "isk_buf_4": hand_record("isk_buf_4", -2.0)}
    flows = {t: {"skew": {"setup": s, "hold": s + 0.2}, "power": {"slow": p, "fast": p + 76}, "commit": "abc1234",
                 "report_json": "r.json", "finish_report": "f.rpt"}
             for t, s, p in (("isk_clkbuf_4", 10.08, 146.0), ("isk_buf_4", 10.58, 147.0))}
    text = buftree.report(records, flows, "2026-12-23", "abc1234")
    assert "| stage[1].ff | -13.00 | -14.00 | -18.00 | -14.00 |" in text
    assert ("| tt | isk_clkbuf_4 | -13.00 | -9.75 | -11.42 | -12.00 | +1.00 (stage[1].ff) | clkbuf_1_0__f_clk "
            "(isk_clkbuf_4) and its net to stage[1].ff |") in text
    assert ("| ss | isk_buf_4 | -18.00 | -11.00 | -14.33 | -12.00 | -4.00 (stage[1].ff) | clkbuf_1_0__f_clk "
            "(isk_buf_4) and its net to stage[1].ff |") in text
    assert "| tree | clock buffers | setup skew (ps) | hold skew (ps) | clock power at slow (uW) | clock power at fast" in text
    assert "| isk_buf_4 | 3 | 10.58 | 10.78 | 147 | 223 |" in text
    assert ("At tt the isk_buf_4 tree changes the high time by -14.33 ps on average and the isk_clkbuf_4 tree by "
            "-11.42 ps;") in text
    assert text.count("| isk_buf_4 | `python -m inskew.tree_duty --compare-sta` | 2026-12-23 | abc1234 |") == 1
    # buffer inputs: level 1 at 0.0, level 2 at 0.5 ps in both trees
    assert "| corner | tree | level 1 inputs (ps) | level 2 inputs (ps) | leaves (ps) |" in text
    assert "| ff | isk_buf_4 | +0.00 | +0.50 | -14.33 |" in text
    assert "+0.00 ps of that difference is already there at the inputs of the leaf buffers" in text
    assert "47.1 ps rising and 99.0 ps falling" in text


def test_report_refuses_trees_benched_with_other_edges():
    records = {"isk_clkbuf_4": hand_record("isk_clkbuf_4", 0.5), "isk_buf_4": hand_record("isk_buf_4", -2.0)}
    records["isk_buf_4"]["edges_ps"] = [47.1, 98.0]
    with pytest.raises(buftree.BuftreeError, match="not the same"):
        buftree.report(records, {}, "2026-12-23", "abc1234")
