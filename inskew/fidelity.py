"""Liberty fidelity study: the Liberty's interpolation and its driver's edge, measured against ngspice."""
import argparse
import json
import math
import sys
import time
from pathlib import Path

from inskew import cells, characterise, fo4, liberty, match, spice, tree
from inskew.kit import error_exit
from inskew.repo import ROOT, commit, shown

COMMAND = "python -m inskew.fidelity"
BUILD = ROOT / "build" / "fidelity"
RECORD = BUILD / "record.json"
REPORT = ROOT / "doc" / "liberty-fidelity.md"
KIT_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_NETLIST = ("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
# the kit's cells that anchor the study, with the records that the characterisation deck reads
KIT_CELLS = {
    "sg13g2_buf_4": {"kind": "buf", "drive": 4, "ports": "X A VDD VSS", "output": "X", "function": "A"},
    "sg13g2_inv_4": {"kind": "inv", "drive": 4, "ports": "Y A VDD VSS", "output": "Y", "function": "!A"},
}
KIT_CORNER = "typ_1p20V_25C"
SLEW_END = 0.1        # ns: the study's slews run from the first index point to this one
AIM_PCT = 0.5         # %: the index rule's aim in delay, inside each cell's range
AIM_PS = 0.3          # ps: its aim in t_LH - t_HL, inside the range
BEYOND_PCT = 2.0      # %: its aim in delay beyond the range, up to max_capacitance
RANGE_FACTOR = 4      # the range ends at four times the cell's largest tree load, or its FO4 load out of a tree
ANCHOR_PCT = 1.0      # %: how close the kit's netlist must come to the kit's Liberty at its grid points
ARCS_PCT, ARCS_PS = 5.0, 2.0  # signoff's arcs bound on a table point against its own run: 5 % or 2 ps
SAME = 0.005          # share: two index values this close are one point
CALIBRATION_PF = tuple([0.0] + [0.001 * 2 ** k for k in range(-1, 8)])  # driver loads of the calibration run, X1
CALIBRATION_SLEW = 0.04  # ns: the ramp into S1 during calibration
SLEW_SETTLED = 0.02   # share: the driver runs' edges at A must lie this close to their target slews
CHUNK = 120           # points a ramp-driven ngspice run
DRIVEN_CHUNK = 24     # points a driven run, which simulates three cells
MAX_RUNS = 200        # runs of one phase; more raise before any starts


class FidelityError(Exception):
    """A study that cannot be run or reported: a bad input, a missing run or a garbled record."""


# the points of the study

def same(a, b):
    """Whether two positive index values are one point."""
    return abs(a - b) <= SAME * max(abs(a), abs(b))


def on_index(value, index):
    """Whether value is a point of index."""
    return any(same(value, v) for v in index)


def merged(values):
    """The values sorted, those that are one point kept once."""
    out = []
    for v in sorted(values):
        if not out or not same(out[-1], v):
            out.append(v)
    return out


def midpoints(index):
    """The geometric mean of each pair of neighbouring index points."""
    return [math.sqrt(a * b) for a, b in zip(index, index[1:])]


def study_loads(index, fixed):
    """The study's loads in pF: the fixed loads and each segment's geometric middle, inside the index's ends."""
    inside = [c for c in list(fixed) + midpoints(index) if index[0] <= c <= index[-1]]
    return merged(inside)


def study_slews(index, fixed, end=SLEW_END):
    """The study's slews in ns from the index's first point to end: the fixed slews inside, each segment's
    geometric middle below end, and end itself."""
    inside = [s for s in list(fixed) + midpoints(index) + [end] if index[0] <= s <= end]
    return merged(inside)


def beyond_slews(index, end=SLEW_END):
    """The geometric middle of each segment of the slew index, where it lies above end: the slews beyond."""
    return [m for m in midpoints(index) if m > end * (1 + SAME)]


def axis_points(slew_index, load_index, slews, loads, end=SLEW_END):
    """{axis: [(slew, load)]} of one index: 'load' off the load index at its slews up to end, 'slew' off the slew
    index at its loads, 'both' off both."""
    grid_slews = [s for s in slew_index if s <= end * (1 + SAME)]
    off_loads = [c for c in loads if not on_index(c, load_index)]
    off_slews = [s for s in slews if not on_index(s, slew_index)]
    return {"load": [(s, c) for s in grid_slews for c in off_loads],
            "slew": [(s, c) for s in off_slews for c in load_index],
            "both": [(s, c) for s in off_slews for c in off_loads]}


# reading the runs

def edges(rec, m):
    """(t_LH, t_HL) in ps of one point's measures: output rising and falling, whatever the input did."""
    if cells.inverting(rec):
        return m["tpd_in_f"] * 1e12, m["tpd_in_r"] * 1e12
    return m["tpd_in_r"] * 1e12, m["tpd_in_f"] * 1e12


def table_of(rec, measures, slews, loads):
    """(index_1, index_2, cell_rise, cell_fall) in ns from grid runs, measures[(slew, load)] of each point."""
    rise, fall = [], []
    for s in slews:
        rise.append([])
        fall.append([])
        for c in loads:
            if (s, c) not in measures:
                raise FidelityError(f"grid point {s:g} ns, {c:g} pF: no result")
            lh, hl = edges(rec, measures[(s, c)])
            rise[-1].append(lh / 1e3)
            fall[-1].append(hl / 1e3)
    return list(slews), list(loads), rise, fall


def liberty_table(library, cell):
    """(index_1, index_2, cell_rise, cell_fall) of a cell's delay tables in a Liberty, which share an index."""
    tables = liberty.cell_tables(library, cell)
    i1, i2, rise = tables["cell_rise"]
    j1, j2, fall = tables["cell_fall"]
    if (i1, i2) != (j1, j2):
        raise FidelityError(f"cell {cell}: cell_rise and cell_fall have different indices")
    return i1, i2, rise, fall


def error(table, slew_r, slew_f, load, t_lh, t_hl):
    """{rise_pct, fall_pct, rise_ps, fall_ps, skew_ps} of a table read at each edge's own input slew against a run.

    The rising output follows the input edge of slew_r for a buffer and slew_f for an inverter; the caller passes
    each output edge's own input slew."""
    i1, i2, rise, fall = table
    lh = liberty.interpolate(i1, i2, rise, slew_r, load) * 1e3
    hl = liberty.interpolate(i1, i2, fall, slew_f, load) * 1e3
    if not (t_lh > 0 and t_hl > 0):
        raise FidelityError(f"delays {t_lh!r} and {t_hl!r} ps must be positive")
    return {"rise_pct": 100 * (lh - t_lh) / t_lh, "fall_pct": 100 * (hl - t_hl) / t_hl,
            "rise_ps": lh - t_lh, "fall_ps": hl - t_hl, "skew_ps": (lh - hl) - (t_lh - t_hl)}


def worst(records, key):
    """The record whose |record[key]| is greatest; the first of equals. An empty list raises."""
    if not records:
        raise FidelityError(f"no point to pick the worst {key} from")
    best = records[0]
    for r in records[1:]:
        if abs(r[key]) > abs(best[key]):
            best = r
    return best


def delay_pct(e):
    """The larger of a point's two delay errors in %, signed."""
    return e["rise_pct"] if abs(e["rise_pct"]) >= abs(e["fall_pct"]) else e["fall_pct"]


# the decks

def chunks(prefix, points, size=CHUNK):
    """[(run name, points)] in runs of at most size points, named PREFIX.0, PREFIX.1 ..."""
    return [(f"{prefix}.{k // size}", points[k:k + size]) for k in range(0, len(points), size)]


def named(pairs, tag):
    """({(slew, load): name}, [(name, slew, load)]) of the distinct pairs, named TAG0, TAG1 ..."""
    names, points = {}, []
    for s, c in pairs:
        key = (s, c)
        if key not in names:
            names[key] = f"{tag}{len(points)}"
            points.append((names[key], s, c))
    return names, points


def ramp_jobs(cell, rec, netlist, corner, points, prefix):
    """[(run, deck, expected)] of ramp-driven runs of the points."""
    jobs = []
    for run, part in chunks(prefix, points):
        text, expected, _ = characterise.deck(cell, rec, netlist, corner, points=part)
        jobs.append((run, text, expected))
    return jobs


def calibration_job(cell, rec, netlist, corner, load, prefix):
    """(run, deck, expected) of the driver's calibration: the driver's extra load swept at one DUT load."""
    cx = [c * rec["drive"] for c in CALIBRATION_PF]
    points = [(f"c{k}", CALIBRATION_SLEW, load) for k in range(len(cx))]
    text, expected, _ = characterise.deck(cell, rec, netlist, corner, points=points, driver=cx)
    return f"{prefix}.cal.0", text, expected


def driver_load(calibration, target, edge):
    """The driver's extra load in pF that gives target (ns) at A on edge 'r' or 'f', read log-linearly from
    calibration [(load pF, slew_r ns, slew_f ns)] rising in load; None where the bare stages are slower."""
    key = 1 if edge == "r" else 2
    points = sorted(calibration)
    if not all(b[key] > a[key] for a, b in zip(points, points[1:])):
        raise FidelityError(f"calibration slews on edge {edge} do not rise with the driver's load")
    if target < points[0][key] * (1 - SLEW_SETTLED):
        return None
    if target <= points[0][key]:
        return points[0][0]
    for a, b in zip(points, points[1:]):
        if a[key] <= target <= b[key]:
            if a[0] == 0:
                return b[0] * (target - a[key]) / (b[key] - a[key])
            t = math.log(target / a[key]) / math.log(b[key] / a[key])
            return math.exp(math.log(a[0]) + t * math.log(b[0] / a[0]))
    raise FidelityError(f"slew {target * 1e3:.1f} ps on edge {edge} lies beyond the calibration's "
                        f"{points[-1][key] * 1e3:.1f} ps")


def driven_slews(bench):
    """The driven runs' slews in ns: the FO4 bench's and the tree bench's mean input slews, and SLEW_END."""
    return merged([sum(bench["fo4"]) / 2, sum(bench["tree"]) / 2, SLEW_END])


def driver_jobs(cell, rec, netlist, corner, points, prefix):
    """[(run, deck, expected)] of driven runs: points [(name, slew, load, extra load pF)]."""
    jobs = []
    for run, part in chunks(prefix, points, DRIVEN_CHUNK):
        text, expected, _ = characterise.deck(cell, rec, netlist, corner, points=[p[:3] for p in part],
                                              driver=[p[3] for p in part])
        jobs.append((run, text, expected))
    return jobs


# running

def run_phase(jobs, label, workers):
    """{point: measures} over every run of one phase, each point named once."""
    if len(jobs) > MAX_RUNS:
        raise FidelityError(f"{label}: {len(jobs)} runs, more than the limit of {MAX_RUNS}")
    results = spice.run_many(jobs, BUILD / "runs", workers=workers, parse=characterise.parse,
                             done=spice.Progress(f"fidelity {label}", len(jobs)).hook({j[0]: j[0] for j in jobs}))
    found = {}
    for run, points in results.items():
        for point, m in points.items():
            if point.startswith("leak"):
                continue
            found[f"{run.rsplit('.', 1)[0]}:{point}"] = m
    return found


def fo4_load(library, cell):
    """Four of the cell's own input capacitance, in pF, from a Liberty."""
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise FidelityError(f"cell {cell}: {len(groups)} cell groups in the Liberty")
    pins = [p for p in groups[0].get_groups("pin") if p["direction"] == "input"]
    if len(pins) != 1:
        raise FidelityError(f"cell {cell}: {len(pins)} input pins")
    return fo4.FANOUT * float(pins[0]["capacitance"])


def match_loads(sets):
    """Every load of cells/match.toml in pF, and the central block's largest leaf load (isk_clkbuf_4's leaf_ff)."""
    found = set()
    for entry in sets.values():
        found.update(v / 1e3 for v in entry["loads_ff"])
        found.update((entry["fo4_ff"] / 1e3, entry["leaf_ff"] / 1e3))
    return sorted(found), sets["isk_clkbuf_4"]["leaf_ff"] / 1e3


def bench_slews(names, corners, sets, typical, workers):
    """{(cell, corner): {"fo4": (r, f), "tree": (r, f)}} in ns from each cell's FO4 and tree benches, each at the
    cell's FO4 load read from the typical Liberty."""
    jobs, meta = [], {}
    drive = match.driver(sets["isk_clkbuf_4"])
    for name in names:
        netlist = ROOT / "build" / "extracted" / f"{name}.spice"
        load_ff = fo4_load(typical, name) * 1e3
        for c in corners:
            text, expected = fo4.deck(name, netlist, corner=c["process"], vdd=c["vdd"], temp=c["temp"])
            jobs.append((f"fo4.{name}.{c['name']}", text, expected))
            text, expected = tree.deck(name, netlist, load_ff, drive, corner=c["process"], vdd=c["vdd"],
                                       temp=c["temp"])
            jobs.append((f"tree.{name}.{c['name']}", text, expected))
            meta[(name, c["name"])] = (f"fo4.{name}.{c['name']}", f"tree.{name}.{c['name']}")
    results = spice.run_many(jobs, BUILD / "benches", workers=workers,
                             done=spice.Progress("fidelity benches", len(jobs)).hook({j[0]: j[0] for j in jobs}))
    # the benches measure in s
    return {key: {"fo4": (results[a]["slew_in_r"] * 1e9, results[a]["slew_in_f"] * 1e9),
                  "tree": (results[b]["slew_in_r"] * 1e9, results[b]["slew_in_f"] * 1e9)}
            for key, (a, b) in meta.items()}


def study_cell(name, rec, netlist, corner, kit_index, new_index, fixed_loads, fixed_slews, prefix):
    """(jobs, plan) of one cell and corner's ramp runs: both indices' grids and the study's points."""
    slews_kit, loads_kit = kit_index
    slews_new, loads_new = new_index
    loads = study_loads(loads_new, fixed_loads + [c for c in midpoints(loads_kit)])
    slews = study_slews(slews_new, fixed_slews + midpoints(slews_kit)) + beyond_slews(slews_new)
    sets = {"kit": axis_points(slews_kit, loads_kit, slews, loads), "new": axis_points(slews_new, loads_new, slews,
                                                                                        loads)}
    pairs = [(s, c) for s in slews_kit for c in loads_kit] + [(s, c) for s in slews_new for c in loads_new]
    for axes in sets.values():
        for pts in axes.values():
            pairs += pts
    names, points = named(pairs, "p")
    jobs = ramp_jobs(name, rec, netlist, corner, points, prefix)
    plan = {"names": {pair: f"{prefix}:{n}" for pair, n in names.items()}, "sets": sets,
            "loads": loads, "slews": slews, "kit_index": kit_index, "new_index": new_index}
    return jobs, plan


def lookup(plan, found):
    """{(slew, load): measures} of a plan's points from the phase's results."""
    return {pair: result(found, point) for pair, point in plan["names"].items()}


def in_range(slew, load, range_pf):
    """Whether a point lies inside the aim's range: load up to range_pf, slew up to SLEW_END."""
    return load <= range_pf * (1 + SAME) and slew <= SLEW_END * (1 + SAME)


def interpolation_errors(rec, plan, measures, table, which, range_pf):
    """[{axis, slew, load, inside, errors...}] of one index's table against the ramp runs of its point sets."""
    rows = []
    for axis, pts in plan["sets"][which].items():
        for s, c in pts:
            lh, hl = edges(rec, measures[(s, c)])
            e = error(table, s, s, c, lh, hl)
            rows.append(dict(e, axis=axis, slew=s, load=c, inside=in_range(s, c, range_pf), delay_pct=delay_pct(e)))
    return rows


def summary(rows):
    """{axis: {inside|beyond: (worst delay record, worst skew record) or None}} of interpolation errors."""
    out = {}
    for axis in ("load", "slew", "both"):
        out[axis] = {}
        for where in ("inside", "beyond"):
            pick = [r for r in rows if r["axis"] == axis and r["inside"] == (where == "inside")]
            out[axis][where] = (worst(pick, "delay_pct"), worst(pick, "skew_ps")) if pick else None
    return out


def cell_corners(names, table, corners):
    """(name, record, extracted netlist, corner, (name, corner name), run prefix) of each cell at each corner."""
    for name in names:
        for c in corners:
            yield (name, table[name], ROOT / "build" / "extracted" / f"{name}.spice", c, (name, c["name"]),
                   f"{name}.{c['name']}")


def run_study(names=None, corners=None, workers=None):
    """Run the study and write its record; return the record."""
    table = cells.load()
    names = names or characterise.config_cells()
    all_corners = characterise.corners()
    corners = [c for c in all_corners if not corners or c["name"] in corners]
    if not corners:
        raise FidelityError("no corner of the limits file is named")
    sets = match.load_sets()
    every_load, leaf = match_loads(sets)
    typical = liberty.read(ROOT / "lib" / "central" / f"{characterise.LIBRARY}_{KIT_CORNER}.lib")
    t0, at, version, day = time.time(), commit(), spice.version(), time.strftime("%Y-%m-%d", time.gmtime())
    slews_new = characterise.slew_index()

    # read the FO4 and tree benches' slews at each corner
    benches = bench_slews(names, corners, sets, typical, workers)

    # plan the ramp runs: both grids and the study's points
    jobs, plans, ranges = [], {}, {}
    for name in names:
        rec = table[name]
        netlist = ROOT / "build" / "extracted" / f"{name}.spice"
        load_fo4 = fo4_load(typical, name)
        in_tree = name in sets and sets[name]["basis"].startswith("central block")
        ranges[name] = RANGE_FACTOR * (sets[name]["leaf_ff"] / 1e3 if in_tree else load_fo4)
        fixed_loads = every_load + [leaf, load_fo4]
        kit_index = (list(characterise.KIT_SLEWS), characterise.kit_loads(rec["drive"]))
        new_index = (slews_new, characterise.load_index(rec["drive"], name))
        for c in corners:
            edge = benches[(name, c["name"])]
            fixed_slews = list(edge["fo4"]) + list(edge["tree"])
            j, plan = study_cell(name, rec, netlist, c, kit_index, new_index, fixed_loads, fixed_slews,
                                 f"{name}.{c['name']}")
            jobs += j
            plans[(name, c["name"])] = plan

    # plan the kit's anchor at its typical corner
    kit_lib = liberty.read(fo4.kit_path("libs.ref", "sg13g2_stdcell", "lib", KIT_LIBERTY))
    kit_netlist = fo4.kit_path(*KIT_NETLIST)
    typ = [c for c in all_corners if c["name"] == KIT_CORNER][0]
    kit_plans = {}
    for name, rec in KIT_CELLS.items():
        i1, i2, _, _ = liberty_table(kit_lib, name)
        load_fo4 = fo4_load(kit_lib, name)
        loads = study_loads(i2, every_load + [leaf, load_fo4] + midpoints(i2))
        slews = study_slews(i1, midpoints(i1) + [s for e in benches.values() for s in e["tree"]]) + beyond_slews(i1)
        axes = axis_points(i1, i2, slews, loads)
        pairs = [(s, c) for s in i1 for c in i2] + [p for pts in axes.values() for p in pts]
        names_k, points = named(pairs, "p")
        jobs += ramp_jobs(name, rec, kit_netlist, typ, points, f"{name}.kit")
        kit_plans[name] = {"names": {pair: f"{name}.kit:{n}" for pair, n in names_k.items()},
                           "sets": {"kit": axes}, "index": (i1, i2), "fo4": load_fo4}

    # run the ramp phase
    found = run_phase(jobs, "ramp", workers)

    # calibrate the driver at each cell's FO4 load, then run it and the ramps at the slews it gives
    cal_jobs = [calibration_job(name, rec, netlist, c, fo4_load(typical, name), prefix)
                for name, rec, netlist, c, _, prefix in cell_corners(names, table, corners)]
    cal = run_phase(cal_jobs, "driver calibration", workers)
    drive_jobs, drive_plan = [], {}
    for name, rec, netlist, c, key, prefix in cell_corners(names, table, corners):
        curve = [(cx * rec["drive"], result(cal, f"{prefix}.cal:c{k}")["slew_a_r"] * 1e9,
                  result(cal, f"{prefix}.cal:c{k}")["slew_a_f"] * 1e9) for k, cx in enumerate(CALIBRATION_PF)]
        plan, points, unreachable = plans[key], [], []
        for s in driven_slews(benches[key]):
            cx = {e: driver_load(curve, s, e) for e in ("r", "f")}
            if None in cx.values():
                unreachable.append(s)
                continue
            for ci in [x for x in plan["loads"] if x <= ranges[name] * (1 + SAME)]:
                base = f"d{len(points) // 2}"
                points += [(base + "r", s, ci, cx["r"]), (base + "f", s, ci, cx["f"])]
        drive_plan[key] = {"points": points, "unreachable": unreachable, "curve": curve}
        drive_jobs += driver_jobs(name, rec, netlist, c, points, f"{prefix}.drv")
    driven = run_phase(drive_jobs, "driver", workers)

    # ramps at the slews each driven edge gave
    ramp_back = []
    for name, rec, netlist, c, key, prefix in cell_corners(names, table, corners):
        points = []
        for pname, s, ci, cx in drive_plan[key]["points"]:
            m = result(driven, f"{prefix}.drv:{pname}")
            got = m["slew_a_r"] if pname.endswith("r") else m["slew_a_f"]
            points.append((pname, got * 1e9, ci))
        ramp_back += ramp_jobs(name, rec, netlist, c, points, f"{prefix}.back")
    backs = run_phase(ramp_back, "ramp at the driven slews", workers)
    elapsed = time.time() - t0

    # gather the record
    record = {"commit": at, "day": day, "ngspice": version, "command": COMMAND, "seconds": round(elapsed, 1),
              "workers": workers or spice.cores(), "points": sum(len(e) for _, _, e in jobs + cal_jobs + drive_jobs
                                                                  + ramp_back),
              "runs": len(jobs) + len(cal_jobs) + len(drive_jobs) + len(ramp_back),
              "cells": {}, "kit": {}}
    for name, rec, _, c, key, prefix in cell_corners(names, table, corners):
        plan = plans[key]
        measures = lookup(plan, found)
        tables = {which: table_of(rec, measures, si, li)
                  for which, (si, li) in (("kit", plan["kit_index"]), ("new", plan["new_index"]))}
        rows = {which: interpolation_errors(rec, plan, measures, tables[which], which, ranges[name])
                for which in tables}
        record["cells"][f"{name} {c['name']}"] = {
            "cell": name, "corner": c["name"], "inverting": cells.inverting(rec), "range_pf": ranges[name],
            "max_pf": plan["new_index"][1][-1], "benches": {k: list(v) for k, v in benches[key].items()},
            "loads": plan["loads"], "slews": plan["slews"], "kit_index": plan["kit_index"],
            "new_index": plan["new_index"], "interpolation": rows,
            "committed_max_pct": committed_check(name, c, tables["new"]),
            "driver": driver_errors(rec, drive_plan[key], driven, backs, tables["new"], prefix, ranges[name]),
            "unreachable": drive_plan[key]["unreachable"], "calibration": drive_plan[key]["curve"]}
    for name, kp in kit_plans.items():
        rec = KIT_CELLS[name]
        measures = lookup(kp, found)
        i1, i2 = kp["index"]
        own = table_of(rec, measures, i1, i2)
        kit_table = liberty_table(kit_lib, name)
        grid_dev = max(abs(own[k][i][j] / kit_table[k][i][j] - 1) * 100 for k in (2, 3)
                       for i in range(len(i1)) for j in range(len(i2)))
        rng = RANGE_FACTOR * kp["fo4"]
        record["kit"][name] = {"index": kp["index"], "grid_max_pct": grid_dev, "range_pf": rng,
                               "liberty": interpolation_errors(rec, kp, measures, kit_table, "kit", rng),
                               "own": interpolation_errors(rec, kp, measures, own, "kit", rng)}
    BUILD.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(json.dumps(record, indent=1))
    print(f"fidelity: {record['runs']} runs, {record['points']} points in {elapsed:.0f} s; wrote {shown(RECORD)}")
    return record


def committed_check(name, corner, table, folder=ROOT / "lib" / "central"):
    """The largest difference in % between the committed Liberty's delays and the study's ramp table at its grid;
    None where the committed Liberty has another index (written before the index rule, or by another driver)."""
    path = Path(folder) / f"{characterise.LIBRARY}_{corner['name']}.lib"
    i1, i2, rise, fall = liberty_table(liberty.read(path), name)
    if len(i1) != len(table[0]) or len(i2) != len(table[1]) or not all(
            same(a, b) for a, b in zip(i1 + i2, table[0] + table[1])):
        return None
    return max(abs(lib / own - 1) * 100 for lv, ov in ((rise, table[2]), (fall, table[3]))
               for lrow, orow in zip(lv, ov) for lib, own in zip(lrow, orow))


def result(found, point):
    """A point's measures from a phase's results, or raise FidelityError naming it."""
    if point not in found:
        raise FidelityError(f"point {point}: no result")
    return found[point]


def driver_errors(rec, plan, driven, backs, table, prefix, range_pf):
    """[{slew, load, inside, slew_r, slew_f, driven_skew_ps, ramp_skew_ps, edge_ps, liberty_ps}] of the driven runs.

    edge_ps is the driven run's t_LH - t_HL less the ramp run's at the same edge slews; liberty_ps is the table's
    t_LH - t_HL, read at each output edge's own input slew, less the driven run's."""
    rows = []
    points = plan["points"]
    for k in range(0, len(points), 2):
        (nr, s, c, _), (nf, _, _, _) = points[k], points[k + 1]
        mr, mf = result(driven, f"{prefix}.drv:{nr}"), result(driven, f"{prefix}.drv:{nf}")
        br, bf = result(backs, f"{prefix}.back:{nr}"), result(backs, f"{prefix}.back:{nf}")
        inv = cells.inverting(rec)
        # the rising output follows the falling input of an inverter
        lh_run, lh_back = (mf, bf) if inv else (mr, br)
        hl_run, hl_back = (mr, br) if inv else (mf, bf)
        t_lh = edges(rec, lh_run)[0]
        t_hl = edges(rec, hl_run)[1]
        b_lh = edges(rec, lh_back)[0]
        b_hl = edges(rec, hl_back)[1]
        slew_r, slew_f = mr["slew_a_r"] * 1e9, mf["slew_a_f"] * 1e9
        slew_lh, slew_hl = (slew_f, slew_r) if inv else (slew_r, slew_f)
        e = error(table, slew_lh, slew_hl, c, t_lh, t_hl)
        # each output edge's own shift, driven less ramp: how far a driven table's point would sit from a ramp run
        shifts = [(t_lh - b_lh, 100 * (t_lh - b_lh) / b_lh), (t_hl - b_hl, 100 * (t_hl - b_hl) / b_hl)]
        shift = max(shifts, key=lambda v: abs(v[1]))
        rows.append({"slew": s, "load": c, "inside": in_range(s, c, range_pf), "slew_r": slew_r, "slew_f": slew_f,
                     "driven_skew_ps": t_lh - t_hl, "ramp_skew_ps": b_lh - b_hl,
                     "edge_ps": (t_lh - t_hl) - (b_lh - b_hl), "liberty_ps": e["skew_ps"],
                     "shift_ps": shift[0], "shift_pct": shift[1],
                     "past_arcs": any(abs(gap) > ARCS_PS and abs(pct) > ARCS_PCT for gap, pct in shifts),
                     "slew_off_pct": 100 * max(abs(slew_r / s - 1), abs(slew_f / s - 1))})
    return rows


# the report

def pf(value):
    """A load in pF as fF text."""
    return f"{value * 1e3:.4g}"


def ps(value):
    """A slew in ns as ps text."""
    return f"{value * 1e3:.4g}"


def axis_row(label, rows, axis):
    """A table row of one index and axis: worst delay and t_LH - t_HL inside the range, worst delay beyond."""
    pick = summary(rows)[axis]
    cells_text = [label, axis]
    inside = pick["inside"]
    if inside:
        d, k = inside
        cells_text += [f"{d['delay_pct']:+.2f} % ({ps(d['slew'])} ps, {pf(d['load'])} fF)",
                       f"{k['skew_ps']:+.3f} ps ({ps(k['slew'])} ps, {pf(k['load'])} fF)"]
    else:
        cells_text += ["no point", "no point"]
    beyond = pick["beyond"]
    cells_text.append(f"{beyond[0]['delay_pct']:+.2f} % ({ps(beyond[0]['slew'])} ps, {pf(beyond[0]['load'])} fF)"
                      if beyond else "no point")
    return "| " + " | ".join(cells_text) + " |"


def misses(record):
    """[(cell, corner, what, figure text)] of the new index against the aim, and of the driver's edge."""
    found = []
    for entry in record["cells"].values():
        rows = entry["interpolation"]["new"]
        inside = [r for r in rows if r["inside"]]
        beyond = [r for r in rows if not r["inside"]]
        where = (entry["cell"], entry["corner"])
        if inside:
            d, k = worst(inside, "delay_pct"), worst(inside, "skew_ps")
            if abs(d["delay_pct"]) > AIM_PCT:
                found.append(where + ("delay", f"{d['delay_pct']:+.2f} % at {ps(d['slew'])} ps, {pf(d['load'])} fF "
                                      f"({d['axis']} axis), against {AIM_PCT:g} %"))
            if abs(k["skew_ps"]) > AIM_PS:
                found.append(where + ("skew", f"{k['skew_ps']:+.3f} ps at {ps(k['slew'])} ps, {pf(k['load'])} fF "
                                      f"({k['axis']} axis), against {AIM_PS:g} ps"))
        if beyond:
            b = worst(beyond, "delay_pct")
            if abs(b["delay_pct"]) > BEYOND_PCT:
                found.append(where + ("beyond", f"{b['delay_pct']:+.2f} % at {ps(b['slew'])} ps, {pf(b['load'])} fF "
                                      f"({b['axis']} axis), against {BEYOND_PCT:g} %"))
        drv = [r for r in entry["driver"] if r["inside"]]
        if drv:
            e = worst(drv, "edge_ps")
            if abs(e["edge_ps"]) > AIM_PS:
                found.append(where + ("driver", f"{e['edge_ps']:+.3f} ps at {ps(e['slew'])} ps, {pf(e['load'])} fF, "
                                      f"against {AIM_PS:g} ps"))
    return found


def report(record, decision):
    """The text of doc/liberty-fidelity.md from a study's record and the driver decision's paragraph."""
    cells_seen = sorted({e["cell"] for e in record["cells"].values()})
    corners = []
    for e in record["cells"].values():
        if e["corner"] not in corners:
            corners.append(e["corner"])
    first = next(iter(record["cells"].values()))
    slews_new = first["new_index"][0]
    out = [f"""# Liberty fidelity of the central cells

Generated by `{record['command']}` (inskew/fidelity.py) from its run on {record['day']} (UTC) at commit
{record['commit']} with {record['ngspice']}: {record['runs']} ngspice runs, {record['points']} points, each run on one
thread and {record['workers']} at a time, {record['seconds']:.0f} s. Do not edit this file.

## Method

The study asks how far OpenSTA's reading of the Liberty lands from ngspice between the table's grid points, and
how far a ramp-driven table lands from a cell that is driven by cells. It runs every cell of signoff/central.toml
at the three corners of the user guide, section 4, on the netlist that `signoff extract` writes with wire
resistance (build/extracted/), with the characterisation deck of inskew/characterise.py, so that a ramp run at a
grid point is the table's own value.

- **Two indices.** The kit's index (its 7 slews, and its X1 loads times the drive) and the index rule of
  characterise (user guide, section 7): {len(slews_new)} slews ({", ".join(ps(v) for v in slews_new)} ps) and
  {len(first["new_index"][1])} loads geometric from 1 fF to max_capacitance. For each, the study runs the grid with an
  ideal ramp and reads it bilinearly, as OpenSTA does, with a straight line beyond the ends.
- **Points off the grid.** Loads: every load of cells/match.toml, the central block's largest leaf load, the
  cell's FO4 load (four of its typical input capacitance), and the geometric middle of each segment of both
  load indices, up to max_capacitance. Slews: the cell's own input slews on the FO4 bench and on the tree bench
  (user guide, sections 3.1 and 3.5, run here at each corner, the tree bench at the FO4 load with the driver
  load of cells/match.toml), the middle of each segment of both slew indices, and {ps(SLEW_END)} ps; all from the first
  index point to {ps(SLEW_END)} ps. Beyond {ps(SLEW_END)} ps, the middle of each segment of the slew index
  ({", ".join(ps(v) for v in beyond_slews(slews_new))} ps), for the aim beyond the range.
- **Axes, reported apart.** The load axis: the index's own slews up to {ps(SLEW_END)} ps, at the off-grid loads.
  The slew axis: the off-grid slews at the index's own loads. Both: off-grid in each. Each error is the table's
  delay less the ramp run's, in % and ps, for the rising and the falling output (the larger is shown), and in
  t_LH - t_HL in ps.
- **The range.** Inside: loads up to four times the cell's largest load in a clock tree (isk_clkbuf_4: the
  central block's largest leaf, from cells/match.toml) or, for a cell in no tree, four times its FO4 load, and
  slews up to {ps(SLEW_END)} ps. The aim inside is {AIM_PCT:g} % in delay and {AIM_PS:g} ps in t_LH - t_HL; beyond, in
  load up to max_capacitance and in slew up to the slews above, {BEYOND_PCT:g} %.
- **The driver's edge.** At three slews (the cell's mean input slew on the FO4 bench and on the tree bench, and
  {ps(SLEW_END)} ps) and every off-grid load inside the range, the cell's input is fed by two stages of its own
  kind (S1, S2): the ramp of the point's slew drives S1, and S2 drives A and an extra load, set for each edge
  apart so that the edge at A has the point's 20 % to 80 % time (read from a calibration run of ten extra loads
  at the FO4 load). The same cell is then run from a ramp at the slew that each driven edge actually had. The
  driver-edge error is the driven run's t_LH - t_HL less the ramp run's; the Liberty error is the table (the
  rule's index, ramp-driven) read at each output edge's own input slew, less the driven run's. A slew that the
  bare stages cannot reach, because they are slower, is listed and left out.
- **The kit's anchor.** The kit's typical Liberty for sg13g2_buf_4 and sg13g2_inv_4 against ramp-driven runs of
  the kit's own netlist of those cells ({"/".join(KIT_NETLIST)}, a schematic netlist without parasitics) at the
  kit's grid points and at off-grid points chosen the same way.
"""]

    # the indices
    out.append("## The indices\n")
    out.append("| cell | range (fF) | max_capacitance (fF) | kit's loads (fF) | the rule's loads (fF) |\n"
               "|---|---|---|---|---|")
    for name in cells_seen:
        e = [v for v in record["cells"].values() if v["cell"] == name][0]
        out.append(f"| {name} | {pf(e['range_pf'])} | {pf(e['max_pf'])} | "
                   f"{', '.join(pf(c) for c in e['kit_index'][1])} | {', '.join(pf(c) for c in e['new_index'][1])} |")
    out.append(f"\nThe kit's slews: {', '.join(ps(s) for s in first['kit_index'][0])} ps.\n")

    # interpolation
    out.append("## Interpolation against ramp-driven runs\n")
    out.append("Each row gives the worst point of one axis, with its slew and load: the delay error inside the range, "
               "the t_LH - t_HL error inside, and the delay error beyond the range.\n")
    for corner in corners:
        out.append(f"### {corner}\n")
        out.append("| cell | index | axis | delay inside | t_LH - t_HL inside | delay beyond |\n"
                   "|---|---|---|---|---|---|")
        for name in cells_seen:
            e = record["cells"][f"{name} {corner}"]
            for which, label in (("kit", "kit's"), ("new", "rule's")):
                for axis in ("load", "slew", "both"):
                    out.append(axis_row(f"{name} | {label}", e["interpolation"][which], axis))
        out.append("")

    # committed
    out.append("## The committed Liberty\n")
    lines = []
    for e in record["cells"].values():
        v = e["committed_max_pct"]
        lines.append(f"- {e['cell']} {e['corner']}: " + (
            f"the committed delays differ from the study's ramp table at its grid points by {v:.3f} % at most."
            if v is not None else "the committed Liberty has another index, so it was not compared."))
    out += lines + [""]

    # driver
    out.append("## The driver's edge\n")
    out.append("Driver-edge error: the driven run's t_LH - t_HL less a ramp run's at the same edge slews. Liberty "
               "error: the rule's ramp-driven table, read at each output edge's own slew, less the driven run. Both "
               "inside the range. Edge shift: each output edge's delay, driven less ramp, the worst of the two in %; "
               "a table made by the driven runs would sit that far from a ramp-driven re-simulation, and the next "
               "column counts the points where an edge is off by more than both 5 % and 2 ps (signoff's arcs bound). "
               "The bare stages' least slew is each edge's slew at A with no extra load (the calibration's first "
               "point); a driven table cannot hold a slew below it, and a driven slew below it is left out. The last "
               "column gives how far the driven edges landed from the point's slew.\n")
    out.append("| cell | corner | points | worst driver-edge error (ps) | mean (ps) | worst Liberty error (ps) | "
               "worst edge shift, driven less ramp | points past 5 % and 2 ps | bare stages' least slew r / f (ps) | "
               "slews left out (ps) | driven edge off its slew |\n|---|---|---|---|---|---|---|---|---|---|---|")
    for corner in corners:
        for name in cells_seen:
            e = record["cells"][f"{name} {corner}"]
            rows = [r for r in e["driver"] if r["inside"]]
            least = f"{ps(e['calibration'][0][1])} / {ps(e['calibration'][0][2])}" if e["calibration"] else "not run"
            left = ", ".join(ps(v) for v in e["unreachable"]) or "none"
            if not rows:
                out.append(f"| {name} | {corner} | 0 | no point | | | | | {least} | {left} | |")
                continue
            w, lw, sh = worst(rows, "edge_ps"), worst(rows, "liberty_ps"), worst(rows, "shift_pct")
            mean = sum(r["edge_ps"] for r in rows) / len(rows)
            off = max(r["slew_off_pct"] for r in rows)
            out.append(f"| {name} | {corner} | {len(rows)} | "
                       f"{w['edge_ps']:+.3f} ({ps(w['slew'])} ps, {pf(w['load'])} fF) | "
                       f"{mean:+.3f} | {lw['liberty_ps']:+.3f} ({ps(lw['slew'])} ps, {pf(lw['load'])} fF) | "
                       f"{sh['shift_pct']:+.2f} % ({sh['shift_ps']:+.2f} ps) | {sum(r['past_arcs'] for r in rows)} | "
                       f"{least} | {left} | {off:.1f} % at most |")
    out.append("")
    tree_rows = []
    for corner in corners:
        key = f"isk_clkbuf_4 {corner}"
        if key not in record["cells"]:
            continue
        e = record["cells"][key]
        tree_slew = sum(e["benches"]["tree"]) / 2
        near = [r for r in e["driver"] if same(r["load"], 0.01692)]
        if near:
            r = min(near, key=lambda r: abs(r["slew"] - tree_slew))
            tree_rows.append(f"| {corner} | {ps(r['slew'])} | {ps(r['slew_r'])} / {ps(r['slew_f'])} | "
                             f"{r['driven_skew_ps']:+.2f} | {r['ramp_skew_ps']:+.2f} | {r['edge_ps']:+.2f} |")
    if tree_rows:
        out.append("isk_clkbuf_4 at its FO4 load of 16.92 fF, at the study slew nearest its tree bench's mean input "
                   "slew:\n")
        out.append("| corner | slew (ps) | driven edges at A, r / f (ps) | driven t_LH - t_HL (ps) | "
                   "ramp t_LH - t_HL (ps) | "
                   "driver-edge error (ps) |\n|---|---|---|---|---|---|")
        out += tree_rows + [""]

    # the kit
    out.append("## The kit's anchor\n")
    for name, k in record["kit"].items():
        verdict = "within" if k["grid_max_pct"] <= ANCHOR_PCT else "not within"
        out.append(f"**{name}** at {KIT_CORNER}. At the kit's grid points the kit's netlist lands "
                   f"{k['grid_max_pct']:.2f} % from the kit's Liberty at most, {verdict} {ANCHOR_PCT:g} %. Range: up "
                   f"to {pf(k['range_pf'])} fF.\n")
        out.append("| table | axis | delay inside | t_LH - t_HL inside | delay beyond |\n|---|---|---|---|---|")
        for axis in ("load", "slew", "both"):
            out.append(axis_row("kit's Liberty", k["liberty"], axis))
        for axis in ("load", "slew", "both"):
            out.append(axis_row("the kit netlist's own grid", k["own"], axis))
        out.append("")

    # misses and the decision
    out.append("## Against the aim\n")
    found = misses(record)
    if found:
        out.append("The rule's index and the ramp driver miss the aim here; each is a row of signoff/pending.\n")
        out += [f"- {c} {corner}, {what}: {text}" for c, corner, what, text in found]
    else:
        out.append("Every cell meets the aim at every corner.")
    out.append("\n## The driver\n")
    out.append(decision)
    return "\n".join(out) + "\n"


def decision(record):
    """The driver decision's paragraph, with its figures from the record."""
    rows = [r for e in record["cells"].values() for r in e["driver"] if r["inside"]]
    if not rows:
        return "No driven point was run, so the driver was not judged."
    bufs = [r for e in record["cells"].values() for r in e["driver"] if r["inside"] and not e["inverting"]]
    invs = [r for e in record["cells"].values() for r in e["driver"] if r["inside"] and e["inverting"]]
    first = min(e["new_index"][0][0] for e in record["cells"].values())
    # a table row needs both edges at its slew, so the slower edge of the bare stages counts
    slow = [(e["cell"], e["corner"], max(e["calibration"][0][1:])) for e in record["cells"].values()
            if e["calibration"] and max(e["calibration"][0][1:]) > first]
    past = sum(r["past_arcs"] for r in rows)
    span = lambda rs: (f"{min(r['edge_ps'] for r in rs):+.2f} to {max(r['edge_ps'] for r in rs):+.2f} ps"
                       if rs else "no point")
    text = (f"The driver's edge matters: against a ramp of the same 20 % to 80 % time, the driven runs move t_LH - "
            f"t_HL by {span(bufs)} on the buffers and {span(invs)} on the inverters, inside the range at the three "
            f"corners, where the aim is {AIM_PS:g} ps. ")
    text += ("The characterisation keeps the ramp, for two reasons that this run measures. First, two stages of the "
             f"cell's own kind cannot give the index's first slew of {ps(first)} ps: with no extra load their edge at "
             f"A is slower at {len(slow)} of {len(record['cells'])} cell corners (")
    text += "; ".join(f"{c} {k.split('_')[0]} {ps(v)} ps" for c, k, v in slow) if slow else "none"
    text += ("), so a driven table would need another driver for its fastest rows. Second, signoff's arcs check "
             "re-simulates every table with one input waveform for every cell, edge and corner ([models] waveform, "
             "a straight ramp by default). Against the ramp a driven table would sit as far as the edge shift above: "
             f"{past} of the {len(rows)} driven points have an edge off by more than both 5 % and 2 ps. One declared "
             "shape could take up the part of the shift that both edges share, but not the part that differs by "
             "edge, which is the driver-edge error itself. A driven table was not characterised and arcs was not "
             "run on one; the driver-edge error stays listed in signoff/pending (lib:driver_edge).")
    return text



def write_report(path=REPORT, record_path=RECORD):
    """Write the report from the last run's record."""
    try:
        record = json.loads(Path(record_path).read_text())
        # a driven point inside the range lies within both its load and its slew bounds
        for entry in record["cells"].values():
            for r in entry["driver"]:
                r["inside"] = in_range(r["slew"], r["load"], entry["range_pf"])
        text = report(record, decision(record))
    except (OSError, KeyError, TypeError, ValueError, FidelityError) as err:
        print(f"fidelity: no usable record of the last run ({shown(record_path)}): {err}", file=sys.stderr)
        return 1
    Path(path).write_text(text)
    print(f"fidelity: wrote {shown(path)}")
    return 0


def main(argv=None):
    """Run the study and write its report, or write the report of the last run."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corner", action="append", help="a corner of the limits file (default: all three)")
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--report", action="store_true", help="write the report from the last run, without simulating")
    args = ap.parse_args(argv)
    if not args.report:
        try:
            run_study(args.cells or None, args.corner, args.workers)
        except (FidelityError, characterise.CharError, spice.SpiceError, cells.CellsError, liberty.LibertyError,
                fo4.FO4Error, tree.TreeError, match.SearchError) as err:
            return error_exit("fidelity", err, 1)
    return write_report()


if __name__ == "__main__":
    raise SystemExit(main())
