"""A small FO4 search that sizes isk_clkbuf_4 for matched edges: python -m inskew.clkbuf_search."""
import argparse
import datetime
import math
import re
import shutil
import sys
import time
from pathlib import Path

from inskew import fo4, sizing, spice, template
from inskew.layout import row

ROOT = Path(__file__).resolve().parent.parent
CELL, KIT_CELL, REFERENCE = "isk_clkbuf_4", "sg13g2_buf_4", "isk_buf_4"
NG1, NG2 = 2, 4
GRID_NM = 10
_ROWS = row.vertical(template.load())  # the layout's widest NMOS and PMOS finger in the row (um)
N_FINGER_MAX, P_FINGER_MAX = _ROWS["wn_max"], _ROWS["wp_max"]
FINGER_MIN = 0.15  # um: the kit's least device width
COMMON = [round(1.2 + 0.1 * k, 2) for k in range(9)]  # phase 1: one ratio for both stages, 1.2 to 2.0
SPAN = 0.25  # phase 2: stage-2 ratios within this of the phase-1 point, every finger width on the grid
REFINED = 2  # phase 2 refines stage 2 at the stage-1 ratio of this many best phase-1 points
CORNER, VDD, TEMP = "tt", 1.2, 25
MAX_RUNS, MAX_WORKERS = 40, 4


class SearchError(Exception):
    """A search that cannot run or finish: kit netlist, widths off the grid or limits, too many runs."""


def kit_stage_totals(netlist, cell=KIT_CELL):
    """(first-stage, output-stage) total gate width in um of a two-stage kit buffer, read from its netlist."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text(errors="replace"))
    body = re.search(rf"^\.subckt\s+{cell}\s+(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise SearchError(f"{netlist}: no .subckt {cell}")
    totals = [0.0, 0.0]
    for line in body.group(1).splitlines()[1:]:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        width = re.search(r"\bw=([0-9.]+)([un])\b", line)
        if len(words) < 6 or not width:
            raise SearchError(f"{netlist}: {cell}: cannot read the device line {line.strip()!r}")
        totals[0 if words[2].upper() == "A" else 1] += float(width.group(1)) * (1e-3 if width.group(2) == "n" else 1)
    if not all(totals):
        raise SearchError(f"{netlist}: {cell}: expected devices gated by A and by the inner node")
    return round(totals[0], 4), round(totals[1], 4)


def _finger_units(ng, total):
    """A stage's per-finger total width (N + P) in grid units, or raise SearchError."""
    units = total / ng * 1000 / GRID_NM
    if abs(units - round(units)) > 1e-6:
        raise SearchError(f"total {total} um over {ng} fingers is off the {GRID_NM} nm grid")
    return round(units)


def _within(wn_u, wp_u):
    """True when per-finger widths (grid units) are inside the layout limits."""
    unit = GRID_NM / 1000
    return (FINGER_MIN - 1e-9 <= wn_u * unit <= N_FINGER_MAX + 1e-9
            and FINGER_MIN - 1e-9 <= wp_u * unit <= P_FINGER_MAX + 1e-9)


def split(ng, total, beta):
    """(wn, wp) total widths in um for a target ratio beta, fingers on the grid, or None outside the limits."""
    units = _finger_units(ng, total)
    wn_u = math.floor(units / (1 + beta) + 0.5)
    wp_u = units - wn_u
    if not _within(wn_u, wp_u):
        return None
    return round(wn_u * ng * GRID_NM / 1000, 4), round(wp_u * ng * GRID_NM / 1000, 4)


def stage_options(ng, total, beta, span):
    """Every (wn, wp) with fingers on the grid inside the limits whose ratio is within span of beta."""
    units, options = _finger_units(ng, total), []
    for wn_u in range(1, units):
        wp_u = units - wn_u
        if _within(wn_u, wp_u) and abs(wp_u / wn_u - beta) <= span + 1e-9:
            options.append((round(wn_u * ng * GRID_NM / 1000, 4), round(wp_u * ng * GRID_NM / 1000, 4)))
    return options


def least(points):
    """The point with least |mismatch| (then least average delay, then first run)."""
    if not points:
        raise SearchError("no points to choose from")
    return min(points, key=lambda p: (abs(p["mismatch_pct"]), p["avg_ps"]))


def buffer_row(wn1, wp1, wn2, wp2):
    """A sizing-table row for a two-stage buffer of these total widths."""
    return {"kind": "buf", "ng1": NG1, "wn1": wn1, "wp1": wp1, "ng2": NG2, "wn2": wn2, "wp2": wp2, "l": 0.13}


def _candidate(name, phase, stage1, stage2, netlists):
    """A search point: its sizes, its schematic netlist written to netlists/, its deck."""
    row = buffer_row(*stage1, *stage2)
    path = netlists / f"{name}.spice"
    path.write_text(fo4.schematic_netlist(CELL, row))
    text, names = fo4.deck(CELL, path, corner=CORNER, vdd=VDD, temp=TEMP)
    return {"name": name, "phase": phase, "row": row, "deck": text, "names": names, "netlist": str(path)}


def _run(points, build, workers, used):
    """Run the points' decks and put their FO4 figures into them; return the new run count."""
    if used + len(points) > MAX_RUNS:
        raise SearchError(f"the search would make {used + len(points)} runs, over its limit of {MAX_RUNS}")
    results = spice.run_many([(p["name"], p["deck"], p["names"]) for p in points], build / "runs",
                             workers=workers, max_runs=MAX_RUNS)
    for p in points:
        p.update(fo4.figures(results[p["name"]], p["names"][0][-1]))
    return used + len(points)


def _ratio(wn, wp):
    """Realised Wp/Wn."""
    return wp / wn


def search(build, workers):
    """Run phase 1, phase 2 and the comparisons; return (search points, comparisons, run count, stage totals)."""
    for old in (build / "netlists", build / "runs"):
        if old.exists():
            shutil.rmtree(old)
    netlists = build / "netlists"
    netlists.mkdir(parents=True)
    kit = fo4.kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not kit.is_file():
        raise SearchError(f"{kit}: kit standard-cell netlist not found")
    total1, total2 = kit_stage_totals(kit)
    phase1 = []
    for beta in COMMON:
        s1, s2 = split(NG1, total1, beta), split(NG2, total2, beta)
        if s1 and s2:
            phase1.append(_candidate(f"p1_b{beta:.2f}", "1: common ratio", s1, s2, netlists))
    reference = sizing.load()[REFERENCE]
    ref_path = netlists / f"{REFERENCE}.spice"
    ref_path.write_text(fo4.schematic_netlist(REFERENCE, reference))
    compare = []
    for cell, path, label in ((REFERENCE, ref_path, "schematic from its sizing row (provisional)"),
                              (KIT_CELL, kit, "kit schematic netlist, by .include")):
        text, names = fo4.deck(cell, path, corner=CORNER, vdd=VDD, temp=TEMP)
        compare.append({"name": f"cmp_{cell}", "cell": cell, "netlist": label, "deck": text, "names": names,
                        "row": reference if cell == REFERENCE else None})
    used = _run(phase1 + compare, build, workers, 0)
    seen = {tuple(p["row"][k] for k in ("wn1", "wp1", "wn2", "wp2")) for p in phase1}
    phase2, refined = [], []
    for best in sorted(phase1, key=lambda p: (abs(p["mismatch_pct"]), p["avg_ps"])):
        stage1 = (best["row"]["wn1"], best["row"]["wp1"])
        if stage1 in refined:
            continue
        refined.append(stage1)
        centre = _ratio(best["row"]["wn2"], best["row"]["wp2"])
        for wn2, wp2 in stage_options(NG2, total2, centre, SPAN):
            key = stage1 + (wn2, wp2)
            if key not in seen:
                seen.add(key)
                name = f"p2_b{_ratio(*stage1):.2f}_wn2_{wn2:.2f}"
                phase2.append(_candidate(name, "2: stage 2 alone", stage1, (wn2, wp2), netlists))
        if len(refined) == REFINED:
            break
    used = _run(phase2, build, workers, used)
    return phase1 + phase2, compare, used, (total1, total2)


def _fmt(p):
    """One markdown table row of a search point."""
    r = p["row"]
    return (f"| {p['name']} | {p['phase']} | {_ratio(r['wn1'], r['wp1']):.2f} | {_ratio(r['wn2'], r['wp2']):.2f} "
            f"| {r['wn1']:.2f} | {r['wp1']:.2f} | {r['wn2']:.2f} | {r['wp2']:.2f} | {p['t_lh_ps']:.2f} "
            f"| {p['t_hl_ps']:.2f} | {p['avg_ps']:.2f} | {p['mismatch_pct']:+.2f} "
            f"| {p['slew_in_r_ps']:.1f} | {p['slew_in_f_ps']:.1f} |")


def report(points, compare, chosen, runline, totals):
    """The markdown report of the search."""
    head = ("| run | phase | beta1 (Wp/Wn) | beta2 (Wp/Wn) | wn1 (um) | wp1 (um) | wn2 (um) | wp2 (um) "
            "| t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) | slew in r (ps) | slew in f (ps) |\n"
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    cmp_rows = [f"| {CELL} (chosen) | schematic from the chosen sizes | {chosen['avg_ps']:.2f} "
                f"| {chosen['mismatch_pct']:+.2f} | {chosen['t_lh_ps']:.2f} | {chosen['t_hl_ps']:.2f} "
                f"| {chosen['slew_in_r_ps']:.1f} | {chosen['slew_in_f_ps']:.1f} |"]
    for c in compare:
        cmp_rows.append(f"| {c['cell']} | {c['netlist']} | {c['avg_ps']:.2f} | {c['mismatch_pct']:+.2f} "
                        f"| {c['t_lh_ps']:.2f} | {c['t_hl_ps']:.2f} | {c['slew_in_r_ps']:.1f} "
                        f"| {c['slew_in_f_ps']:.1f} |")
    kit = next(c for c in compare if c["cell"] == KIT_CELL)
    r = chosen["row"]
    return f"""# isk_clkbuf_4 FO4 search

{runline}

Bench: the FO4 bench of the Inskew architecture, section 1, self-driven: every stage of the chain, its \
loads and their terminal copies are the candidate cell itself; delays 50 % to 50 % named by the output edge, \
slews 20 % to 80 % at the kit Liberty's thresholds; schematic netlists (sg13_lv_nmos, sg13_lv_pmos, l 0.13 um, \
w the total of ng fingers). Schematic level only: the extracted cell will read differently, and the acceptance \
figure is taken on the extracted netlist (Inskew architecture, section 6).

Sizes: the stage totals are the kit {KIT_CELL}'s, read from its netlist: first stage {totals[0]:.2f} um over \
{NG1} fingers, output stage {totals[1]:.2f} um over {NG2} fingers. Finger widths are on the 10 nm grid, NMOS \
finger at most {N_FINGER_MAX} um, PMOS finger at most {P_FINGER_MAX} um, so beta2 is at most \
{P_FINGER_MAX / (totals[1] / NG2 - P_FINGER_MAX):.2f}.

Search: phase 1 sets one ratio for both stages, {COMMON[0]} to {COMMON[-1]} in steps of 0.1; phase 2 keeps the \
first stage of the {REFINED} best phase-1 points and runs every output-stage finger width on the grid whose \
ratio is within {SPAN} of that point's. Chosen: least |mismatch|. Ratios in the tables are the realised Wp/Wn.

## Points run

{head}
{chr(10).join(_fmt(p) for p in points)}

## Chosen sizes

| cell | ng1 | wn1 (um) | wp1 (um) | ng2 | wn2 (um) | wp2 (um) | beta2 (Wp/Wn) | average (ps) | mismatch (%) |
|---|---|---|---|---|---|---|---|---|---|
| {CELL} | {r['ng1']} | {r['wn1']:.2f} | {r['wp1']:.2f} | {r['ng2']} | {r['wn2']:.2f} | {r['wp2']:.2f} | {_ratio(r['wn2'], r['wp2']):.2f} | {chosen['avg_ps']:.2f} | {chosen['mismatch_pct']:+.2f} |

## The same bench, other buffers

| cell | netlist | average (ps) | mismatch (%) | t_LH (ps) | t_HL (ps) | slew in r (ps) | slew in f (ps) |
|---|---|---|---|---|---|---|---|
{chr(10).join(cmp_rows)}

Kit {KIT_CELL}: the plan's steering reading on this bench is 70.5 ps average, +16 % mismatch; this run \
reads {kit['avg_ps']:.1f} ps ({100 * (kit['avg_ps'] / 70.5 - 1):+.1f} % against it), {kit['mismatch_pct']:+.1f} % \
({kit['mismatch_pct'] - 16:+.1f} points). The chosen {CELL}: {chosen['mismatch_pct']:+.2f} % at \
{chosen['avg_ps']:.1f} ps, {100 * (chosen['avg_ps'] / kit['avg_ps'] - 1):+.1f} % in average delay against the kit \
cell.
"""


def sizing_block(chosen, run):
    """The comment and [isk_clkbuf_4] row for cells/sizing.toml."""
    r = chosen["row"]
    return (f"# isk_clkbuf_4: sized for matched edges by the CLKBUF X4 FO4 search (inskew.clkbuf_search),\n"
            f"# report docs/clkbuf-search.md.\n# Run {run}.\n"
            f"# Least |mismatch| on the self-driven FO4 bench, schematic level: {chosen['mismatch_pct']:+.2f} % at "
            f"{chosen['avg_ps']:.1f} ps average.\n"
            f"# beta is the realised output-stage ratio wp2/wn2; the first stage's is {_ratio(r['wn1'], r['wp1']):.2f}.\n"
            f"[{CELL}]\nkind = \"buf\"\nbeta = {_ratio(r['wn2'], r['wp2']):.2f}\n"
            f"ng1 = {r['ng1']}\nwn1 = {r['wn1']:.2f}\nwp1 = {r['wp1']:.2f}\n"
            f"ng2 = {r['ng2']}\nwn2 = {r['wn2']:.2f}\nwp2 = {r['wp2']:.2f}\n")


def replace_row(text, cell, block):
    """Sizing-table text with cell's row and the comment lines just above it replaced by block."""
    lines = text.splitlines(keepends=True)
    heads = [i for i, line in enumerate(lines) if line.strip() == f"[{cell}]"]
    if len(heads) != 1:
        raise SearchError(f"sizing table: expected one [{cell}] row, found {len(heads)}")
    start = end = heads[0]
    while start > 0 and lines[start - 1].startswith("#"):
        start -= 1
    end += 1
    while end < len(lines) and lines[end].strip() and not lines[end].lstrip().startswith(("[", "#")):
        end += 1
    return "".join(lines[:start]) + block + "".join(lines[end:])


def write_sizing(block, path=sizing.SIZING):
    """Replace the [isk_clkbuf_4] row of the sizing table; the table must still load afterwards."""
    old = Path(path).read_text()
    Path(path).write_text(replace_row(old, CELL, block))
    try:
        sizing.load(path)
    except sizing.SizingError:
        Path(path).write_text(old)
        raise


def main(argv=None):
    """Run the search, print and write its report; with --write-sizing, update the [isk_clkbuf_4] row."""
    parser = argparse.ArgumentParser(prog="python -m inskew.clkbuf_search", description=__doc__)
    parser.add_argument("--workers", type=int, default=MAX_WORKERS,
                        help=f"parallel ngspice runs (at most {MAX_WORKERS})")
    parser.add_argument("--build", default=str(ROOT / "build" / "clkbuf_search"), help="run folders go here")
    parser.add_argument("--report", default=str(ROOT / "docs" / "clkbuf-search.md"))
    parser.add_argument("--write-sizing", action="store_true", help="write the chosen row to cells/sizing.toml")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")
    build = Path(args.build).resolve()
    version = spice.version()
    start = time.monotonic()
    points, compare, runs, totals = search(build, args.workers)
    seconds = time.monotonic() - start
    chosen = least(points)
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    command = "python -m inskew.clkbuf_search" + (" " + " ".join(argv if argv is not None else sys.argv[1:])).rstrip()
    short = f"{day}: `{command}`, tt {VDD} V {TEMP} C, {version}, {runs} runs"
    runline = (f"Run: {day} (UTC), `{command}`, corner tt (mos_tt), {VDD} V, {TEMP} C, {version}, {runs} runs "
               f"({len(points)} search points and {len(compare)} comparison runs) on {args.workers} workers, "
               f"{seconds:.0f} s wall time.")
    text = report(points, compare, chosen, runline, totals)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    print(text)
    block = sizing_block(chosen, short)
    if args.write_sizing:
        write_sizing(block)
        print(f"wrote the [{CELL}] row of {sizing.SIZING}")
    else:
        print(f"row for cells/sizing.toml (not written; use --write-sizing):\n{block}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
