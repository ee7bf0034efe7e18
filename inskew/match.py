"""Matched-edge search over corners and tree loads."""
import argparse
import datetime
import json
import math
import re
import sys
import time
import tomllib
from pathlib import Path

from inskew import block, cells, clock_nets, extract, fo4, sizing, spice, template, tree
from inskew.kit import KitError, system_exit
from inskew.layout import row as layout_row
from inskew.repo import ROOT, commit, shown

MATCH = ROOT / "cells" / "match.toml"
LIMITS = ROOT / "signoff" / "central.limits.toml"
SIGNOFF = ROOT / "signoff" / "central.toml"
GRID_NM = 10
COARSE, FINE, SPAN = 0.04, 0.01, 0.02  # um: the coarse step, the fine step, the fine grid's reach each side
MAX_RUNS = 800  # runs one search may make over both phases; more raise before the phase starts
MAX_WORKERS = 6
PARASITICS = "rc"  # what sign-off reads, so the search runs on it
ENTRY = {"basis": str, "fo4_ff": float, "leaf_ff": float, "loads_ff": list, "driver_fanout": int,
         "driver_wire_ff": float}
STAGES = {"buf": ("n1_um", "n2_um"), "inv": ("n_um",)}  # the grid keys of each kind, input stage first


class SearchError(Exception):
    """A search that cannot run or finish: its loads, kit netlist, grid, runs or figures."""


# the load sets

def _number(value):
    """True for an int or float that is not a bool."""
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def load_sets(path=MATCH):
    """{cell: entry} of cells/match.toml, each entry checked; a garbled entry raises naming it."""
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"{shown(path)}: not found")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise SearchError(f"{shown(path)}: not valid TOML: {err}") from None
    found = {}
    for cell, entry in table.items():
        where = f"{shown(path)}: [{cell}]"
        if not isinstance(entry, dict):
            raise SearchError(f"{where}: not a table")
        for key, kind in ENTRY.items():
            value = entry.get(key)
            good = isinstance(value, str) if kind is str else (
                isinstance(value, list) if kind is list else
                (isinstance(value, int) and not isinstance(value, bool)) if kind is int else _number(value))
            if not good:
                raise SearchError(f"{where}: {key} must be a {kind.__name__}, not {value!r}")
        loads = entry["loads_ff"]
        if not all(_number(v) and v > 0 for v in loads) or loads != sorted(loads) or len(set(loads)) != len(loads):
            raise SearchError(f"{where}: loads_ff {loads!r} must be positive and rising")
        if entry["fo4_ff"] <= 0 or entry["leaf_ff"] <= 0 or entry["driver_fanout"] < 1 or entry["driver_wire_ff"] < 0:
            raise SearchError(f"{where}: fo4_ff and leaf_ff must be positive, driver_fanout at least 1 and "
                              "driver_wire_ff at least 0")
        low, high = sorted((entry["fo4_ff"], entry["leaf_ff"]))
        want = [low, high, round(2 * high, 2)]
        if len(loads) != 3 or any(abs(a - b) > 0.006 for a, b in zip(loads, want)):
            raise SearchError(f"{where}: loads_ff {loads!r} must be the smaller and larger of fo4_ff and leaf_ff "
                              f"and twice the larger, {want!r}")
        for key in ("n_um", "n1_um", "n2_um"):
            if key in entry:
                first_last = entry[key]
                if (not isinstance(first_last, list) or len(first_last) != 2
                        or not all(_number(v) for v in first_last) or not 0 < first_last[0] <= first_last[1]):
                    raise SearchError(f"{where}: {key} must be [first, last] NMOS finger widths in um")
        unknown = set(entry) - set(ENTRY) - {"n_um", "n1_um", "n2_um"}
        if unknown:
            raise SearchError(f"{where}: unknown keys {sorted(unknown)}")
        found[cell] = entry
    return found


def driver(entry):
    """The tree bench's driver load of an entry."""
    return {"fanout": entry["driver_fanout"], "wire_ff": entry["driver_wire_ff"]}


# the kit cell and the grid

def kit_cell(rec):
    """The kit cell of a record's kind and drive, whose stage totals the search keeps."""
    return f"sg13g2_{'inv' if rec['kind'] == 'inv' else 'buf'}_{rec['drive']}"


def kit_totals(netlist, cell, kind):
    """Total gate width (N + P) in um of each stage of a kit cell, input stage first, read from its netlist."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text(errors="replace"))
    body = re.search(rf"^\.subckt\s+{cell}\s+(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise SearchError(f"{netlist}: no .subckt {cell}")
    totals = [0.0, 0.0]
    for line in body.group(1).splitlines()[1:]:
        words = line.split()
        if not words or not words[0].upper().startswith(("X", "M")):
            continue
        width = re.search(r"\bw=([0-9.]+)([un])\b", line)
        if len(words) < 6 or not width:
            raise SearchError(f"{netlist}: {cell}: cannot read the device line {line.strip()!r}")
        stage = 0 if kind == "inv" or words[2].upper() == "A" else 1
        totals[stage] += float(width.group(1)) * (1e-3 if width.group(2) == "n" else 1)
    totals = totals[:1] if kind == "inv" else totals
    if not all(totals):
        raise SearchError(f"{netlist}: {cell}: expected devices gated by A" + ("" if kind == "inv" else
                                                                                 " and by the inner node"))
    return tuple(round(t, 4) for t in totals)


def finger_values(first, last, step):
    """NMOS finger widths from first to last in steps, on the 10 nm grid."""
    units, end, hop = round(first * 1000 / GRID_NM), round(last * 1000 / GRID_NM), round(step * 1000 / GRID_NM)
    if hop < 1 or end < units:
        raise SearchError(f"finger range {first} to {last} um in {step} um steps is empty")
    values = [round(u * GRID_NM / 1000, 2) for u in range(units, end + 1, hop)]
    if values[-1] != round(end * GRID_NM / 1000, 2):
        values.append(round(end * GRID_NM / 1000, 2))
    return values


def finger_units(ng, total):
    """A stage's per-finger total width (N + P) in grid units, or raise SearchError off the grid."""
    units = total / ng * 1000 / GRID_NM
    if abs(units - round(units)) > 1e-6:
        raise SearchError(f"total {total} um over {ng} fingers is off the {GRID_NM} nm grid")
    return round(units)


def stage_widths(ng, total, finger, limits):
    """(wn, wp) totals of a stage whose NMOS finger is finger; the PMOS finger takes the rest, inside the limits."""
    units = finger_units(ng, total)
    wn_u = round(finger * 1000 / GRID_NM)
    wp_u = units - wn_u
    unit = GRID_NM / 1000
    if not (extract.FINGER_MIN - 1e-9 <= wn_u * unit <= limits["wn_max"] + 1e-9
            and extract.FINGER_MIN - 1e-9 <= wp_u * unit <= limits["wp_max"] + 1e-9):
        raise SearchError(f"NMOS finger {finger} um leaves a PMOS finger of {wp_u * unit:.2f} um of {ng} fingers "
                          f"of {total} um: outside the row's limits (NMOS {extract.FINGER_MIN} to "
                          f"{limits['wn_max']} um, PMOS to {limits['wp_max']} um)")
    return round(wn_u * ng * unit, 4), round(wp_u * ng * unit, 4)


def ratio_widths(ng, total, beta, limits):
    """(wn, wp) totals of a stage split at the ratio beta on the grid, or None outside the row's limits."""
    # round the NMOS finger to the grid, half up
    finger = math.floor(finger_units(ng, total) / (1 + beta) + 0.5) * GRID_NM / 1000
    try:
        return stage_widths(ng, total, finger, limits)
    except SearchError:
        return None


def make_row(kind, fingers, stages):
    """A sizing row from (wn, wp) per stage and the finger counts."""
    if kind == "inv":
        (ng,), ((wn, wp),) = fingers, stages
        return {"kind": "inv", "ng": ng, "wn": wn, "wp": wp, "l": 0.13}
    (ng1, ng2), ((wn1, wp1), (wn2, wp2)) = fingers, stages
    return {"kind": "buf", "ng1": ng1, "wn1": wn1, "wp1": wp1, "ng2": ng2, "wn2": wn2, "wp2": wp2, "l": 0.13}


def fingers_of(row):
    """The NMOS finger width of each stage of a row, input stage first."""
    return tuple(round(wn / ng, 4) for ng, wn, _ in sizing.stages(row))


def name_of(fingers):
    """A candidate's run name from its NMOS fingers."""
    return "_".join(f"n{k}_{f:.2f}" for k, f in enumerate(fingers, 1))


def grid(kind, fingers, totals, ranges, step, limits):
    """[(name, row)] over every combination of the stages' NMOS finger ranges [(first, last)] in steps."""
    combos = [()]
    for first, last in ranges:
        combos = [c + (f,) for c in combos for f in finger_values(first, last, step)]
    found = []
    for combo in combos:
        stages = [stage_widths(ng, total, f, limits) for ng, total, f in zip(fingers, totals, combo)]
        found.append((name_of(combo), make_row(kind, fingers, stages)))
    return found


def fine_ranges(best, limits, totals, fingers, span=SPAN):
    """Each stage's NMOS finger range within span of the best coarse point, cut to the row's limits."""
    ranges = []
    for f, total, ng in zip(best, totals, fingers):
        low = max(f - span, extract.FINGER_MIN, total / ng - limits["wp_max"])
        high = min(f + span, limits["wn_max"])
        ranges.append((round(low, 2), round(high, 2)))
    return ranges


# the runs and their figures

def limits(cell, path=LIMITS):
    """The sign-off's corners [(process, vdd, temp)] and the cell's FO4 mismatch row (min, max, process)."""
    table = tomllib.loads(Path(path).read_text())
    corners = {c["name"]: (c["process"], c["vdd"], c["temp"]) for c in table.get("corner", [])}
    if not corners or len({c[0] for c in corners.values()}) != len(corners):
        raise SearchError(f"{shown(path)}: expected corners of distinct processes, found {sorted(corners)}")
    name = f"fo4_{cell}.mismatch_pct"
    specs = [s for s in table.get("spec", []) if s.get("name") == name]
    if len(specs) != 1 or len(specs[0].get("corners", [])) != 1 or specs[0]["corners"][0] not in corners:
        raise SearchError(f"{shown(path)}: expected one spec row {name} at one of its corners")
    spec = specs[0]
    return list(corners.values()), (spec["min"], spec["max"], corners[spec["corners"][0]][0])


def point_jobs(p, cell, corners, loads, drive, spec_corner):
    """The runs of one candidate: the tree bench at every corner and load, the FO4 bench at the spec corner."""
    jobs = [job[:3] for job in tree.runs(p["name"], cell, p["netlist"], corners, loads, drive)]
    for corner, vdd, temp in corners:
        if corner == spec_corner:
            text, names = fo4.deck(cell, p["netlist"], corner=corner, vdd=vdd, temp=temp)
            jobs.append((f"{p['name']}_{corner}_fo4", text, names))
    return jobs


def take_figures(points, results, corners, loads, spec_corner):
    """Put each point's tree and FO4 figures and its worst |mismatch| into it; a missing one raises naming it."""
    for p in points:
        try:
            p["tree"] = tree.figures(results, p["name"], p["out"], corners, loads)
        except tree.TreeError as err:
            raise SearchError(str(err)) from None
        measures = results.get(f"{p['name']}_{spec_corner}_fo4")
        if measures is None:
            raise SearchError(f"{p['name']}: no result of the FO4 bench at {spec_corner}")
        try:
            p["fo4"] = fo4.figures(measures, p["out"])
        except (KeyError, fo4.FO4Error) as err:
            raise SearchError(f"{p['name']}: FO4 bench at {spec_corner}: {err}") from None
        p["worst_pct"] = max(abs(f["mismatch_pct"]) for f in p["tree"].values())


def least_worst(points, spec, corners, loads):
    """The point of least worst |mismatch| over corners and loads whose FO4 mismatch holds the spec row.

    A tie goes to the least average delay at the spec corner and the first load, then to the first point."""
    low, high, spec_corner = spec
    if not points:
        raise SearchError("no points to choose from")
    for p in points:
        for corner in corners:
            for k, load in enumerate(loads):
                if (corner, k) not in p.get("tree", {}):
                    raise SearchError(f"{p.get('name')}: no figure at {corner}, load {load} fF")
        if "fo4" not in p:
            raise SearchError(f"{p.get('name')}: no FO4 figure at {spec_corner}")
    held = [p for p in points if low <= p["fo4"]["mismatch_pct"] <= high]
    if not held:
        raise SearchError(f"no point holds the FO4 mismatch at {spec_corner} within {low} to {high} %")
    return min(held, key=lambda p: (round(p["worst_pct"], 6), p["tree"][(spec_corner, 0)]["avg_ps"]))


def run_points(points, cell, corners, loads, drive, spec, build, workers, used):
    """Run every point's benches and take their figures; return the run count so far."""
    jobs = [job for p in points for job in point_jobs(p, cell, corners, loads, drive, spec[2])]
    if used + len(jobs) > MAX_RUNS:
        raise SearchError(f"the search would make {used + len(jobs)} runs, over its limit of {MAX_RUNS}")
    progress = spice.Progress("match", len(jobs))
    try:
        results = spice.run_many(jobs, build, workers=workers, max_runs=MAX_RUNS,
                                 done=progress.ran)
    except spice.SpiceError as err:
        raise SearchError(f"search runs: {err}") from None
    take_figures(points, results, [c for c, _, _ in corners], loads, spec[2])
    return used + len(jobs)


def extract_points(named, cell, out, build, workers):
    """Draw and extract [(name, row)] with wire resistance; return the points."""
    try:
        netlists = extract.extract([(name, cell, r) for name, r in named], build, workers, PARASITICS)
    except extract.ExtractError as err:
        raise SearchError(str(err)) from None
    return [{"name": name, "row": r, "netlist": str(netlists[name]), "out": out} for name, r in named]


def search(cell, build, workers):
    """The coarse grid, then the fine grid around its best point, and the row before this run; return the record."""
    records, sets = cells.load(), load_sets()
    if cell not in records or records[cell]["kind"] not in STAGES:
        raise SearchError(f"{cell}: no record of kind inv or buf in cells/cells.toml")
    if cell not in sets:
        raise SearchError(f"{cell}: no load set in {shown(MATCH)}")
    rec, entry, old = records[cell], sets[cell], sizing.load().get(cell)
    if old is None:
        raise SearchError(f"{cell}: no row in {shown(sizing.SIZING)}; its finger counts come from it")
    missing = [k for k in STAGES[rec["kind"]] if k not in entry]
    if missing:
        raise SearchError(f"{shown(MATCH)}: [{cell}] has no grid {', '.join(missing)}")
    kit = kit_cell(rec)
    kit_netlist = fo4.kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not kit_netlist.is_file():
        raise SearchError(f"{kit_netlist}: kit standard-cell netlist not found")
    totals = kit_totals(kit_netlist, kit, rec["kind"])
    fingers = tuple(ng for ng, _, _ in sizing.stages(old))
    row_limits = layout_row.vertical(template.load())
    corners, spec = limits(cell)
    order = [c for c, _, _ in corners]
    loads, drive = entry["loads_ff"], driver(entry)
    out = rec["output"]

    # run the coarse grid and the row before this run
    coarse = grid(rec["kind"], fingers, totals, [tuple(entry[k]) for k in STAGES[rec["kind"]]], COARSE, row_limits)
    named = list(coarse)
    if not any(sizing.stages(r) == sizing.stages(old) for _, r in coarse):
        named.append(("before", make_row(rec["kind"], fingers, [(wn, wp) for _, wn, wp in sizing.stages(old)])))
    points = extract_points(named, cell, out, build / "extract1", workers)
    used = run_points(points, cell, corners, loads, drive, spec, build / "runs1", workers, 0)
    phase1 = [p for p in points if p["name"] != "before"]
    for p in phase1:
        p["phase"] = "coarse"
    best = least_worst(phase1, spec, order, loads)

    # run the fine grid around the best coarse point
    ranges = fine_ranges(fingers_of(best["row"]), row_limits, totals, fingers)
    seen = {name for name, _ in named}
    fine = [(name, r) for name, r in grid(rec["kind"], fingers, totals, ranges, FINE, row_limits) if name not in seen]
    phase2 = extract_points(fine, cell, out, build / "extract2", workers)
    used = run_points(phase2, cell, corners, loads, drive, spec, build / "runs2", workers, used)
    for p in phase2:
        p["phase"] = "fine"
    before = next((p for p in points if p["name"] == "before"), None)
    if before is None:
        before = next(p for p in phase1 if sizing.stages(p["row"]) == sizing.stages(old))
    return {"cell": cell, "kind": rec["kind"], "entry": entry, "points": phase1 + phase2, "best_coarse": best,
            "before": before, "ranges": ranges, "totals": totals, "fingers": fingers, "kit": kit, "runs": used,
            "extractions": len(named) + len(fine), "corners": corners, "spec": spec, "limits": row_limits}


# the record of a run

def _key(corner, k):
    """A tree figure's key in the saved record."""
    return f"{corner}:L{k}"


def saved(found, run):
    """The search's record as JSON-ready data, with the run that made it."""
    def point(p):
        return {"name": p["name"], "phase": p.get("phase", "before"), "row": p["row"], "netlist": p["netlist"],
                "out": p["out"], "fo4": p["fo4"], "worst_pct": p["worst_pct"],
                "tree": {_key(c, k): f for (c, k), f in p["tree"].items()}}
    data = {k: v for k, v in found.items() if k not in ("points", "best_coarse", "before")}
    data.update(points=[point(p) for p in found["points"]], best_coarse=found["best_coarse"]["name"],
                before=point(found["before"]), run=run)
    return data


def restored(data):
    """The search's record from its saved data."""
    def point(p):
        tree_figures = {}
        for key, f in p["tree"].items():
            corner, k = key.split(":L")
            tree_figures[(corner, int(k))] = f
        return dict(p, tree=tree_figures)
    found = dict(data, points=[point(p) for p in data["points"]], before=point(data["before"]))
    found["best_coarse"] = next(p for p in found["points"] if p["name"] == data["best_coarse"])
    found["corners"] = [tuple(c) for c in data["corners"]]
    found["spec"] = tuple(data["spec"])
    found["fingers"] = tuple(data["fingers"])
    found["totals"] = tuple(data["totals"])
    return found


# the block's clock tree

def block_loads(work, lib_dir, loads_ff, leaf_ff=None, build=None):
    """The block's clock nets at typ and OpenSTA's input slews; the load set must span every leaf.

    With leaf_ff, the largest leaf load must also equal it, to 0.01 fF."""
    work, lib_dir = Path(work).resolve(), Path(lib_dir).resolve()  # OpenSTA runs in another folder
    try:
        records, _, _ = clock_nets.loads(work, lib_dir)
        leaves = clock_nets.leaf_loads(records)
        clock_nets.covers(loads_ff, leaves)
        text, _ = clock_nets.run_sta(work, lib_dir, build or Path(work) / "match_sta", records)
        slews = clock_nets.sta_slews(text, records)
        stamp = block.built_commit(work)
    except (clock_nets.ClockNetsError, block.BlockError) as err:
        raise SearchError(str(err)) from None
    if leaf_ff is not None:
        check_leaf(leaves, leaf_ff)
    return {"records": records, "slews": slews, "commit": stamp, "where": shown(block.paths(work)["spef"])}


def check_leaf(leaves, leaf_ff):
    """Raise unless the largest of the leaf loads {net: fF} is leaf_ff, to 0.01 fF."""
    if not leaves:
        raise SearchError("the block has no leaf net")
    net = max(leaves, key=leaves.get)
    if abs(leaves[net] - leaf_ff) > 0.01:
        raise SearchError(f"the load set's leaf load {leaf_ff} fF is not the block's largest, {leaves[net]:.2f} fF "
                          f"on {net}")


def net_rows(reading):
    """Markdown rows of every clock net of a block reading, the pins as a hand sum."""
    rows = []
    for r in reading["records"]:
        kinds = {}
        for pin in r["pins"]:
            kinds.setdefault((pin["master"], pin["pin"], round(pin["cap_ff"], 3)), []).append(pin)
        pins = " + ".join(f"{len(v)} x {c:.3f} fF ({m} {p})" for (m, p, c), v in sorted(kinds.items()))
        rows.append(f"| {r['net']} | {r['kind']} | {r['driver']} | {pins} | {r['pins_ff']:.2f} | {r['wire_ff']:.2f} "
                    f"| {r['total_ff']:.2f} |")
    return ("| net | kind | driver | pins | pins (fF) | wire (fF) | load (fF) |\n|---|---|---|---|---|---|---|\n"
            + "\n".join(rows))


# the report and the sizing row

def _ratios(r):
    """Realised Wp/Wn of each stage, input stage first."""
    return [wp / wn for _, wn, wp in sizing.stages(r)]


def _sentence(text):
    """text with its first letter in capitals."""
    return text[:1].upper() + text[1:]


def where(finger, fine_range, least, most):
    """Where a chosen NMOS finger lies: inside the grid, at its edge, or at the row's finger limit."""
    if fine_range[0] + 1e-9 < finger < fine_range[1] - 1e-9:
        return "inside the grid"
    if abs(finger - least) < 1e-9 or abs(finger - most) < 1e-9:
        return "at the row's finger limit"
    return "at the grid's edge"


def report(found, chosen, read=None, rebuilt=None):
    """The markdown report of a search; read is the block the loads came from, rebuilt the block remade after it."""
    cell, entry, run = found["cell"], found["entry"], found["run"]
    order = [c for c, _, _ in found["corners"]]
    loads, low, high = entry["loads_ff"], found["spec"][0], found["spec"][1]
    spec_corner = found["spec"][2]
    lim = found["limits"]
    stage_names = ["first stage", "output stage"] if found["kind"] == "buf" else ["stage"]
    keys = STAGES[found["kind"]]
    coarse = [p for p in found["points"] if p["phase"] == "coarse"]
    fine = [p for p in found["points"] if p["phase"] == "fine"]
    corner_text = ", ".join(f"{c} {v} V {t} C (mos_{c})" for c, v, t in found["corners"])
    head_cols = " | ".join(f"{c} {load:g} fF (%)" for c in order for load in loads)

    def sizes(p):
        widths = " | ".join(f"{wn:.2f} | {wp:.2f}" for _, wn, wp in sizing.stages(p["row"]))
        ratios = " | ".join(f"{b:.2f}" for b in _ratios(p["row"]))
        return widths, ratios

    def summary(p, label=None):
        widths, ratios = sizes(p)
        figures = " | ".join(f"{p['tree'][(c, k)]['mismatch_pct']:+.2f}" for c in order for k in range(len(loads)))
        return (f"| {label or p['name']} | {widths} | {ratios} | {p['worst_pct']:.2f} | {figures} "
                f"| {p['fo4']['mismatch_pct']:+.2f} | {p['tree'][(spec_corner, 0)]['avg_ps']:.2f} |")

    width_cols = " | ".join(f"wn{k} (um) | wp{k} (um)" for k in range(1, len(keys) + 1)) if found["kind"] == "buf" \
        else "wn (um) | wp (um)"
    ratio_cols = " | ".join(f"beta{k} (Wp/Wn)" for k in range(1, len(keys) + 1)) if found["kind"] == "buf" \
        else "beta (Wp/Wn)"
    ncols = 1 + 3 * len(keys) + 1 + len(order) * len(loads) + 2
    head = (f"| run | {width_cols} | {ratio_cols} | worst \\|mismatch\\| (%) | {head_cols} | FO4 {spec_corner} (%) "
            f"| average {spec_corner} {loads[0]:g} fF (ps) |\n|" + "---|" * ncols)

    def detail(p):
        rows = []
        for c in order:
            for k, load in enumerate(loads):
                f = p["tree"][(c, k)]
                rows.append(f"| {c} | {load:g} | {f['t_lh_ps']:.2f} | {f['t_hl_ps']:.2f} | {f['mismatch_pct']:+.2f} "
                            f"| {f['t_lh_ps'] - f['t_hl_ps']:+.2f} | {f['slew_in_r_ps']:.1f} | {f['slew_in_f_ps']:.1f} "
                            f"| {f['slew_lh_ps']:.1f} | {f['slew_hl_ps']:.1f} |")
        return ("| corner | L (fF) | t_LH (ps) | t_HL (ps) | mismatch (%) | t_LH - t_HL (ps) | slew in r (ps) "
                "| slew in f (ps) | slew out r (ps) | slew out f (ps) |\n|---|---|---|---|---|---|---|---|---|---|\n"
                + "\n".join(rows))

    # say where the chosen point lies
    chosen_fingers = fingers_of(chosen["row"])
    places = []
    for name, f, rng, total, ng in zip(stage_names, chosen_fingers, found["ranges"], found["totals"], found["fingers"]):
        least = round(max(extract.FINGER_MIN, total / ng - lim["wp_max"]), 4)
        places.append(f"its {name}'s NMOS finger of {f:.2f} um lies {where(f, rng, least, lim['wn_max'])}")
    fo4_ok = low <= chosen["fo4"]["mismatch_pct"] <= high
    before = found["before"]
    ranges = " and ".join(f"the {name}'s NMOS finger from {entry[k][0]:.2f} to {entry[k][1]:.2f} um"
                          for name, k in zip(stage_names, keys))
    fine_text = " and ".join(f"the {name}'s from {a:.2f} to {b:.2f} um" for name, (a, b) in zip(stage_names, found["ranges"]))
    totals = " and ".join(f"{t:.2f} um over {ng} fingers in the {name}"
                          for t, ng, name in zip(found["totals"], found["fingers"], stage_names))
    out = [f"# Matched edges of {cell} over corners and tree loads", "",
           f"Generated by `{run['command']}` (inskew/match.py); do not edit.", "",
           f"Run: {run['day']} (UTC), commit {run['commit']}, `{run['command']}`, corners {corner_text}, "
           f"{run['version']}, {found['runs']} runs ({len(coarse)} coarse and {len(fine)} fine candidates and the row "
           f"before this run, each at {len(order)} corners and {len(loads)} loads on the tree bench and once on the FO4 "
           f"bench) after {found['extractions']} extractions, on {run['workers']} workers, {run['seconds']} s wall "
           f"time. The search may make at most {MAX_RUNS} runs." + (
               f" This report was written from the run's saved record by `{found['rendered']['command']}` at "
               f"commit {found['rendered']['commit']}." if "rendered" in found else ""), "",
           f"Every candidate runs on the tree bench of the user guide (doc/guide.md), section 3.5. An ideal ramp "
           f"drives two stages of the candidate itself, and each of them drives the load that the DUT's driver has "
           f"in the tree: {entry['driver_fanout']} cell inputs and {entry['driver_wire_ff']:g} fF of wire. Only the "
           f"DUT and its siblings drive L. L and the wire are capacitors, because a flip-flop's clock pin is a gate "
           f"whose capacitance hardly moves with its voltage, and the leaf wire's resistance is left out. Delays are "
           f"taken from 50 % to 50 % and named by the output edge, slews from 20 % to 80 %, and the mismatch is as "
           f"section 2 defines it. The corners are those of sign-off (user guide, section 4).", "",
           f"Each candidate is drawn by the layout generator and extracted by `signoff extract` with parasitics "
           f"\"{PARASITICS}\" (wire resistance and capacitance), the netlist that sign-off reads.", "",
           "## The load set", "",
           f"The loads were fixed in cells/match.toml before the search ran ({entry['basis']}).", "",
           "| load | L (fF) |", "|---|---|",
           f"| FO4: four of the cell's own inputs | {entry['fo4_ff']:g} |",
           f"| the largest leaf load in the block | {entry['leaf_ff']:g} |",
           f"| twice the larger | {loads[-1]:g} |", ""]
    if read is not None:
        out += [f"The block's clock nets, read by inskew.clock_nets from its SPEF ({read['where']}, built by "
                f"`make block` from commit {read['commit']}) with the typical Liberty's pin capacitances. The wire is "
                f"the SPEF's total of the net, which holds no pin capacitance. The largest leaf load is the load "
                f"set's, and every leaf lies inside the set's span.", "", net_rows(read), ""]
    out += ["## The grid and the choice", "",
            f"The stage totals are those of the kit's {found['kit']}, read from its netlist: {totals}. The coarse grid "
            f"runs {ranges} in {COARSE} um steps ({len(coarse)} candidates). The fine grid runs 10 nm steps within "
            f"{SPAN} um of the best coarse point, {fine_text} ({len(fine)} more candidates). Each PMOS finger takes "
            f"the rest of its stage's finger total, inside the row's limits (NMOS finger at most {lim['wn_max']} um, "
            f"PMOS finger at most {lim['wp_max']} um).", "",
            f"The chosen candidate has the least worst |mismatch| over the {len(order)} corners and {len(loads)} loads "
            f"among those whose FO4 mismatch at {spec_corner} is within the specification's {low} to {high} %. A tie "
            f"goes to the least average delay at {spec_corner} and {loads[0]:g} fF, then to the first candidate. "
            f"Ratios are the realised Wp/Wn, and widths are totals over the fingers.", "",
            "## Chosen sizes", "",
            f"| cell | {width_cols} | {ratio_cols} | worst \\|mismatch\\| (%) | FO4 {spec_corner} (%) |",
            "|" + "---|" * (1 + 3 * len(keys) + 2),
            f"| {cell} | {sizes(chosen)[0]} | {sizes(chosen)[1]} | {chosen['worst_pct']:.2f} "
            f"| {chosen['fo4']['mismatch_pct']:+.2f} |", "",
            f"The chosen run is {chosen['name']}. " + _sentence(", and ".join(places)) + ". Its FO4 mismatch at "
            f"{spec_corner}, {chosen['fo4']['mismatch_pct']:+.2f} %, is {'within' if fo4_ok else 'OUTSIDE'} the "
            f"specification's {low} to {high} %.", "",
            f"### {chosen['name']} at each corner and load", "", detail(chosen), "",
            f"### The row before this run at each corner and load", "",
            f"Its worst |mismatch| is {before['worst_pct']:.2f} % and its FO4 mismatch at {spec_corner} "
            f"{before['fo4']['mismatch_pct']:+.2f} %.", "", detail(before), ""]
    for reading, p in ((rebuilt, chosen),):
        if reading is None:
            continue
        leaves = {r["driver"] for r in reading["records"] if r["kind"] == "leaf"}
        out += ["### Input slews against the rebuilt block's", "",
                f"The DUT's input slews on the tree bench ({p['name']}, at every load) beside OpenSTA's late slews "
                f"at the leaf buffers' A pins in the block built from commit {reading['commit']}, least to greatest "
                f"over the {len(leaves)} leaves.", "",
                "| corner | tree bench rise (ps) | tree bench fall (ps) | OpenSTA rise (ps) | OpenSTA fall (ps) |",
                "|---|---|---|---|---|"]
        for c, sta_corner in zip(order, reading["slews"]):
            f = p["tree"][(c, 0)]
            rise = [reading["slews"][sta_corner][b][0] for b in leaves]
            fall = [reading["slews"][sta_corner][b][1] for b in leaves]
            out.append(f"| {c} ({sta_corner}) | {f['slew_in_r_ps']:.1f} | {f['slew_in_f_ps']:.1f} "
                       f"| {min(rise):.1f} to {max(rise):.1f} | {min(fall):.1f} to {max(fall):.1f} |")
        out.append("")
    if rebuilt is not None:
        out += ["## Leaf loads of the rebuilt block", "",
                f"The central block rebuilt with the chosen cell (`make block` from commit {rebuilt['commit']}), read "
                f"the same way. Every leaf load lies inside the load set's span, {loads[0]:g} to {loads[-1]:g} fF.",
                "", net_rows(rebuilt), ""]
    out += ["## Candidates", "", f"Mismatch on the tree bench at each corner and L, and on the FO4 bench at "
            f"{spec_corner}.", "", "### Coarse grid", "", head] + [summary(p) for p in coarse]
    out += ["", "### Fine grid", "", head] + [summary(p) for p in fine]
    out += ["", "### The row before this run", "", head, summary(before, f"{before['name']} (row before this run)"), ""]
    return "\n".join(out)


def sizing_block(found, chosen):
    """The comment and row of the chosen point for cells/sizing.toml."""
    cell, run, r = found["cell"], found["run"], chosen["row"]
    loads = ", ".join(f"{v:g}" for v in found["entry"]["loads_ff"])
    order = "/".join(c for c, _, _ in found["corners"])
    ratios = _ratios(r)
    lines = [f"# {cell}: sized for matched edges over corners and tree loads by the matched-edge search",
             f"# (inskew.match), report doc/match-{cell}.md.",
             f"# Run {run['day']}, commit {run['commit']}: `{run['command']}`, corners {order}, {run['version']}, "
             f"{found['runs']} runs.",
             f"# Least worst |mismatch| on the tree bench over corners {order} and L {loads} fF, RC extracted",
             f"# netlist: {chosen['worst_pct']:.2f} %; FO4 bench at {found['spec'][2]}: "
             f"{chosen['fo4']['mismatch_pct']:+.2f} %.",
             f"# beta is the realised ratio of the output stage" + (
                 f"; the first stage's is {ratios[0]:.2f}." if len(ratios) == 2 else "."),
             f"[{cell}]", f'kind = "{r["kind"]}"', f"beta = {ratios[-1]:.2f}"]
    for key in sizing.KEYS[r["kind"]]:
        lines.append(f"{key} = {r[key]}" if key.startswith("ng") else f"{key} = {r[key]:.2f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    """Run the search of one cell, save its record and write its report; with --write-sizing, its row."""
    parser = argparse.ArgumentParser(prog="python -m inskew.match", description=__doc__)
    parser.add_argument("cell", help="a cell of kind inv or buf with a load set in cells/match.toml")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS,
                        help=f"parallel ngspice runs and extractions (at most {MAX_WORKERS})")
    parser.add_argument("--build", help="run folders go here (default build/match/CELL)")
    parser.add_argument("--from-results", action="store_true",
                        help="write the report from the saved record of the last run, running nothing")
    parser.add_argument("--block", default=str(block.WORK),
                        help="the WORK_HOME of the block the load set was read from (default the central block)")
    parser.add_argument("--lib-dir", default=str(ROOT / "lib" / "central"), help="that block's Liberty files")
    parser.add_argument("--rebuilt", help="the WORK_HOME of the block rebuilt with the chosen cell, read again")
    parser.add_argument("--rebuilt-lib-dir", default=str(ROOT / "lib" / "central"), help="its Liberty files")
    parser.add_argument("--write-sizing", action="store_true",
                        help="write the chosen row to cells/sizing.toml and its widths to the cell's xschem sheet")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")
    build = Path(args.build or ROOT / "build" / "match" / args.cell).resolve()
    record = build / "results.json"
    report_path = ROOT / "doc" / f"match-{args.cell}.md"

    # read the block, then run the search or read its record
    if args.from_results and not record.is_file():
        raise SystemExit(f"match: {record}: no saved record; run the search first")
    try:
        entry = load_sets().get(args.cell)
        if entry is None:
            raise SearchError(f"{args.cell}: no load set in {shown(MATCH)}")
        read = block_loads(args.block, args.lib_dir, entry["loads_ff"], entry["leaf_ff"], build / "sta_block")
    except SearchError as err:
        raise system_exit("match", err) from None
    if args.from_results:
        found = restored(json.loads(record.read_text()))
        found["rendered"] = {"commit": commit(), "command": "python -m inskew.match " + " ".join(
            argv if argv is not None else sys.argv[1:])}
    else:
        start = time.monotonic()
        day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        command = "python -m inskew.match " + " ".join(argv if argv is not None else sys.argv[1:])
        at, version = commit(), spice.version()
        try:
            found = search(args.cell, build, args.workers)
        except (SearchError, sizing.SizingError, cells.CellsError, tree.TreeError, KitError) as err:
            raise system_exit("match", err) from None
        run = {"day": day, "commit": at, "command": command, "version": version, "workers": args.workers,
               "seconds": round(time.monotonic() - start)}
        record.write_text(json.dumps(saved(found, run), indent=1))
        found = restored(json.loads(record.read_text()))

    # read the blocks, choose and write
    order = [c for c, _, _ in found["corners"]]
    loads = found["entry"]["loads_ff"]
    chosen = least_worst(found["points"], found["spec"], order, loads)
    try:
        rebuilt = (block_loads(args.rebuilt, args.rebuilt_lib_dir, loads, None, build / "sta_rebuilt")
                   if args.rebuilt else None)
    except SearchError as err:
        raise system_exit("match", err) from None
    text = report(found, chosen, read, rebuilt)
    report_path.write_text(text)
    print(text)
    print(f"match: wrote {shown(report_path)}")
    row_text = sizing_block(found, chosen)
    if args.write_sizing:
        sizing.write_row(args.cell, row_text)
        sheet = ROOT / "xschem" / f"{args.cell}.sch"
        sizing.write_schematic_widths(sheet, chosen["row"])
        print(f"match: wrote the [{args.cell}] row of {shown(sizing.SIZING)} and the widths of {shown(sheet)}")
    else:
        print(f"row for cells/sizing.toml (not written; use --write-sizing):\n{row_text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
