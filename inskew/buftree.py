"""Delay-optimal clock tree beside the matched one."""
import argparse
import datetime
import json
import sys
from pathlib import Path

from inskew import block, tree_duty
from inskew.repo import ROOT, commit, shown

TREES = {  # tree -> (design config, WORK_HOME, the bench's build folder)
    "isk_clkbuf_4": (block.CONFIG, block.WORK, tree_duty.BUILD),
    "isk_buf_4": (ROOT / "block" / "central" / "buftree.mk", ROOT / "build" / "block" / "buftree",
                  ROOT / "build" / "tree_duty_buftree")}
REPORT = ROOT / "doc" / "tree-duty-buftree.md"
COMMAND = "python -m inskew.buftree --report"


class BuftreeError(Exception):
    """A record or flow report that cannot give the comparison, named in the message."""


def read_record(path, buffer):
    """The tree bench's record of one tree; its buffers must all be buffer, its comparison made at every corner."""
    path = Path(path)
    if not path.is_file():
        raise BuftreeError(f"{path}: no record (`python -m inskew.tree_duty --compare-sta` writes it)")
    try:
        found = json.loads(path.read_text())
        masters, corners, compared = found["masters"], list(found["found"]), found["compared"]
        run = found["run"]
    except (ValueError, KeyError, TypeError) as err:
        raise BuftreeError(f"{path}: not a tree bench record ({err})") from None
    if masters != [buffer]:
        raise BuftreeError(f"{path}: a tree of {', '.join(masters)}, expected {buffer} alone")
    if sorted(corners) != sorted(tree_duty.CORNERS) or sorted(compared) != sorted(corners):
        raise BuftreeError(f"{path}: bench at {corners} and comparison at {list(compared)}, expected both at "
                           f"{', '.join(tree_duty.CORNERS)}")
    if "+changes" in run["commit"] or "+changes" in run["block_commit"]:
        raise BuftreeError(f"{path}: run at {run['commit']} on a block from {run['block_commit']}, not a commit")
    return found


def flow_figures(work, config):
    """The flow's clock skew (ps) and clock power (uW) of a block, and the commit it was built from."""
    files = block.paths(work, config)
    try:
        return {"skew": block.flow_skew(files["report_json"]), "power": block.clock_power(files["finish_report"]),
                "commit": block.built_commit(work), "report_json": shown(files["report_json"]),
                "finish_report": shown(files["finish_report"])}
    except block.BlockError as err:
        raise BuftreeError(str(err)) from None


def spread(values):
    """(least, greatest, mean) of a list."""
    return min(values), max(values), sum(values) / len(values)


def corner_table(records, corner):
    """The per-leaf table of one corner: each tree's SPICE and STA high-time change."""
    trees = list(records)
    rows = {t: {r["leaf"]: r for r in records[t]["compared"][corner]["rows"]} for t in trees}
    leaves = sorted(set().union(*(set(rows[t]) for t in trees)), key=lambda leaf: (len(leaf), leaf))
    head = " | ".join(f"{t} SPICE (ps) | {t} STA (ps)" for t in trees)
    lines = [f"| leaf | {head} |", "|---|" + "---|" * (2 * len(trees))]
    for leaf in leaves:
        cells = []
        for t in trees:
            r = rows[t].get(leaf)
            cells.append("- | -" if r is None else f"{r['spice_ps']:+.2f} | {r['sta_ps']:+.2f}")
        lines.append(f"| {leaf} | {' | '.join(cells)} |")
    return "\n".join(lines)


def summary(records):
    """The summary table: each tree's spread of SPICE changes, mean STA change and worst difference per corner."""
    lines = ["| corner | tree | least SPICE change (ps) | greatest SPICE change (ps) | mean SPICE change (ps) "
             "| mean STA change (ps) | worst SPICE - STA (ps) | stage of the worst |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in tree_duty.CORNERS:
        for t, rec in records.items():
            rows = rec["compared"][corner]["rows"]
            low, high, mean = spread([r["spice_ps"] for r in rows])
            worst = rec["compared"][corner]["worst"]
            lines.append(f"| {corner} | {t} | {low:+.2f} | {high:+.2f} | {mean:+.2f} "
                         f"| {spread([r['sta_ps'] for r in rows])[2]:+.2f} | {worst['diff_ps']:+.2f} "
                         f"({worst['leaf']}) | {worst['stage'][0]} |")
    return "\n".join(lines)


def stage_means(record, corner):
    """{level: mean SPICE change (ps) at that level's buffer inputs}, and the leaves' mean under the key 'leaves'."""
    levels = {r["driver"]: r["level"] for r in record["records"] if r["kind"] != "port"}
    found = record["found"][corner]
    means = {}
    for level in sorted(set(levels.values())):
        values = [found["buffers"][b]["change_ps"] for b, lv in levels.items() if lv == level]
        means[level] = sum(values) / len(values)
    values = [v["change_ps"] for v in found["leaves"].values()]
    means["leaves"] = sum(values) / len(values)
    return means


def stage_table(records):
    """The mean change at each level's buffer inputs and at the leaves, per corner and tree."""
    levels = sorted({lv for rec in records.values() for r in rec["records"] if r["kind"] != "port"
                     for lv in [r["level"]]})
    lines = ["| corner | tree | " + " | ".join(f"level {lv} inputs (ps)" for lv in levels) + " | leaves (ps) |",
             "|---|---|" + "---|" * (len(levels) + 1)]
    for corner in tree_duty.CORNERS:
        for t, rec in records.items():
            means = stage_means(rec, corner)
            cells = [f"{means[lv]:+.2f}" if lv in means else "-" for lv in levels] + [f"{means['leaves']:+.2f}"]
            lines.append(f"| {corner} | {t} | {' | '.join(cells)} |")
    return "\n".join(lines)


def flow_table(flows, records):
    """The flow's figures of each tree."""
    corners = list(next(iter(flows.values()))["power"])
    if any(list(f["power"]) != corners for f in flows.values()):
        raise BuftreeError(f"clock power at {', '.join(str(list(f['power'])) for f in flows.values())}, "
                           "not at the same corners")
    lines = ["| tree | clock buffers | setup skew (ps) | hold skew (ps) | "
             + " | ".join(f"clock power at {c} (uW)" for c in corners) + " |",
             "|---|---|---|---|" + "---|" * len(corners)]
    for t, f in flows.items():
        count = sum(1 for r in records[t]["records"] if r["kind"] != "port")
        lines.append(f"| {t} | {count} | {f['skew']['setup']:.2f} | {f['skew']['hold']:.2f} | "
                     + " | ".join(f"{f['power'][c]:g}" for c in corners) + " |")
    return "\n".join(lines)


def report(records, flows, day, at):
    """The text of doc/tree-duty-buftree.md."""
    runs = []
    for t, rec in records.items():
        run = rec["run"]
        runs.append(f"| {t} | `{run['command']}` | {run['day']} | {run['commit']} | {run['block_commit']} "
                    f"| {run['work']} ({run['config']}) | {run['seconds']:.0f} |")
    means = {c: {t: spread([r["spice_ps"] for r in rec["compared"][c]["rows"]])[2] for t, rec in records.items()}
             for c in tree_duty.CORNERS}
    edges = {tuple(rec["edges_ps"]) for rec in records.values()}
    if len(edges) != 1 or len({rec["period_ns"] for rec in records.values()}) != 1:
        raise BuftreeError(f"the trees' benches ran with edges {sorted(edges)} and periods "
                           f"{sorted({rec['period_ns'] for rec in records.values()})}, not the same")
    edges = edges.pop()
    tables = "\n\n".join(f"### {c}\n\n{corner_table(records, c)}" for c in tree_duty.CORNERS)
    reading = []
    for c, m in means.items():
        deepest = {t: stage_means(rec, c) for t, rec in records.items()}
        last = {t: d[max(k for k in d if k != "leaves")] for t, d in deepest.items()}
        reading.append(f"At {c} the isk_buf_4 tree changes the high time by {m['isk_buf_4']:+.2f} ps on average and "
                       f"the isk_clkbuf_4 tree by {m['isk_clkbuf_4']:+.2f} ps; "
                       f"{last['isk_buf_4'] - last['isk_clkbuf_4']:+.2f} ps of that difference is already there at "
                       "the inputs of the leaf buffers.")
    reading = " ".join(reading)
    return f"""# Delay-optimal and matched clock trees in the central block

Generated by `{COMMAND}` (inskew/buftree.py) on {day} (UTC) at commit {at}; do not edit.

The central block is built twice with the same Verilog, SDC and flow settings. The matched tree is the one that \
`make block` builds, with CTS using isk_clkbuf_4 alone. The delay-optimal tree is built by `make block-buftree` \
(block/central/buftree.mk, in build/block/buftree/), with CTS using isk_buf_4 alone, the buffer sized at the P/N \
ratio of least average delay. Neither build is part of CI. Both trees are measured by the tree bench of \
doc/tree-duty-central.md at the three corners: at transistor level, with the port driven by the SDC's clock-pad \
edges at every corner, and by OpenSTA from the same SPEF, SDC and Liberty. A positive change widens the high \
phase.

## Runs

| tree | command | day | commit | block built from | block | wall time (s) |
|---|---|---|---|---|---|---|
{chr(10).join(runs)}

## High-time change at the leaves

{summary(records)}

{reading} This is the first reading of the clock-tree question on a routed block. It stays open until the \
duty-cycle chains give the per-stage figures.

The mean change at the inputs of each level's buffers, and at the leaves, shows which stage adds it. The port \
drives the root buffer with the clock pad's edges, {edges[0]:.1f} ps rising and {edges[1]:.1f} ps falling, so \
the root stage sees far more unequal edges than any stage after it.

{stage_table(records)}

## The flow's skew and clock power

The skew is the flow's finish-stage figure from each block's 6_report.json \
({flows['isk_clkbuf_4']['report_json']} and its buftree twin). The clock power is the Clock group of report_power in \
the flow's finish report (6_finish.rpt), which the flow prints to three significant digits, so a difference of \
1 uW lies at its resolution. The flow reads the default switching activity.

{flow_table(flows, records)}

## Every leaf at every corner

{tables}
"""


def main(argv=None):
    """Read both trees' records and flow reports and write doc/tree-duty-buftree.md."""
    parser = argparse.ArgumentParser(prog="python -m inskew.buftree", description=__doc__)
    parser.add_argument("--report", action="store_true", help=f"write {shown(REPORT)}")
    args = parser.parse_args(argv)
    try:
        records, flows = {}, {}
        for buffer, (config, work, build) in TREES.items():
            records[buffer] = read_record(Path(build) / tree_duty.RECORD, buffer)
            flows[buffer] = flow_figures(work, config)
            if flows[buffer]["commit"] != records[buffer]["run"]["block_commit"]:
                raise BuftreeError(f"{buffer}: the block in {shown(work)} was built from {flows[buffer]['commit']}, "
                                   f"the bench ran on one from {records[buffer]['run']['block_commit']}")
    except (BuftreeError, block.BlockError) as err:
        print(f"buftree: {err}", file=sys.stderr)
        return 1
    for buffer, rec in records.items():
        worst = max((abs(c["worst"]["diff_ps"]) for c in rec["compared"].values()))
        print(f"buftree: {buffer}: skew {flows[buffer]['skew']['setup']:.2f} ps, worst |SPICE - STA| {worst:.2f} ps")
    if args.report:
        day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        REPORT.write_text(report(records, flows, day, commit()))
        print(f"buftree: wrote {shown(REPORT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
