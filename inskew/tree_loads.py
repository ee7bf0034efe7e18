"""Clock-buffer edges against load."""
import argparse
import datetime
import math
import sys
import time
from pathlib import Path

from inskew import cells, characterise, extract, fo4, liberty, match, sizing, spice, tree
from inskew.kit import KitError, error_exit
from inskew.repo import ROOT, commit, shown

CELL, REFERENCE, KIT_CELL = "isk_clkbuf_4", "isk_buf_4", "sg13g2_buf_4"
# the old isk_clkbuf_4: its row of cells/sizing.toml at this commit, sized for matched edges on the FO4 bench
OLD_COMMIT = "0f3afd2"
OLD_ROW = {"kind": "buf", "ng1": 2, "wn1": 1.10, "wp1": 1.32, "ng2": 4, "wn2": 3.72, "wp2": 3.72, "l": 0.13}
# the FO4-only search that chose the old row, as its report at commit ae05f47 gives it (C-only netlists, %)
OLD_SEARCH = {"commit": "ae05f47", "candidate": "x_wn1_1.10_wn2_3.72",
              "mismatch_pct": {"tt": -1.10, "ss": 0.48, "ff": 0.43}}
# the old row's FO4 mismatch at tt on its RC netlist (%), from the matched-edge search's run at commit 5dcc26d,
# where it was the row before that search (doc/match-isk_clkbuf_4.md at commit 8694e28)
OLD_RC_FO4 = {"commit": "5dcc26d", "tt_pct": -0.70}
SIZES = ("ng1", "wn1", "wp1", "ng2", "wn2", "wp2", "l")
SWEEP_FF = (5, 8, 16, 20, 25, 40, 50, 80, 100)  # fF: the fixed points of the sweep; the load set's are added
LIMITS_PCT = (1, 5)
PARASITICS = {"rc": "RC", "c": "C only"}  # signoff's parasitics value -> its name in the report
MAX_RUNS = 7 * 12 * 3  # seven netlists, twelve loads, three corners
MAX_WORKERS = 4
BUILD = ROOT / "build" / "tree_loads"
REPORT = ROOT / "doc" / "tree-loads.md"
PLOT = ROOT / "doc" / "tree-loads.png"
LIBS = ROOT / "lib" / "central"
COMMAND = "python -m inskew.tree_loads"
GUIDE = "the user guide (doc/guide.md)"


class TreeLoadsError(Exception):
    """A netlist, figure, load range or input that the report cannot be made from, named in the message."""


def _sizes(row):
    """A row's finger counts, widths and length, rounded, for comparing rows."""
    try:
        return tuple(round(row[k], 4) for k in SIZES)
    except KeyError as err:
        raise TreeLoadsError(f"sizing row {row!r} lacks {err}") from None


def netlist_cases(rows, old=OLD_ROW):
    """([{key, label, cell, row, parasitics}], whether the old and new clock-buffer rows are equal)."""
    same = _sizes(old) == _sizes(rows[CELL])
    if same:
        clkbufs = [("clkbuf", f"{CELL} (old = new)", old)]
    else:
        clkbufs = [("old", f"{CELL} (old)", old), ("new", f"{CELL} (new)", rows[CELL])]
    found = []
    for parasitics in PARASITICS:
        for key, label, row in clkbufs + [("buf", REFERENCE, rows[REFERENCE])]:
            found.append({"key": f"{key}_{parasitics}", "label": label, "cell": CELL if key != "buf" else REFERENCE,
                          "row": row, "parasitics": parasitics})
    found.append({"key": "kit_c", "label": KIT_CELL, "cell": KIT_CELL, "row": None, "parasitics": "c"})
    return found, same


def sweep_loads(load_set):
    """The swept loads in fF, rising: the fixed points and the load set's."""
    points = [float(v) for v in SWEEP_FF] + [float(v) for v in load_set]
    if not points or not all(math.isfinite(v) and v > 0 for v in points):
        raise TreeLoadsError(f"loads {points}: every load must be a positive number of fF")
    return sorted(set(points))


def check_wiring(netlist, case):
    """Raise unless an Inskew cell's netlist holds resistors exactly when asked for RC, and the kit's none."""
    found = extract.wiring(netlist)
    if found != case["parasitics"]:
        raise TreeLoadsError(f"{case['label']}: {shown(netlist)} is {PARASITICS[found]} "
                             f"({extract.resistors(netlist)} resistors), expected {PARASITICS[case['parasitics']]}")


def liberty_paths(corners, folder=LIBS):
    """{corner name: the central Liberty file of that corner}."""
    return {c["name"]: Path(folder) / f"{characterise.LIBRARY}_{c['name']}.lib" for c in corners}


def output_caps(paths, cell=CELL):
    """{corner name: (min_capacitance, max_capacitance) in pF} of the cell's output pin in each Liberty file."""
    found = {}
    for name, path in paths.items():
        groups = liberty.read(path).get_groups("cell", cell)
        if len(groups) != 1:
            raise TreeLoadsError(f"{shown(path)}: {len(groups)} cell groups named {cell}")
        pins = [p for p in groups[0].get_groups("pin") if p.get_attributes("direction") == ["output"]]
        if len(pins) != 1:
            raise TreeLoadsError(f"{shown(path)}: {cell}: {len(pins)} output pins, expected one")
        values = []
        for attribute in ("min_capacitance", "max_capacitance"):
            got = pins[0].get_attributes(attribute)
            if len(got) != 1 or isinstance(got[0], bool) or not isinstance(got[0], (int, float)) or not got[0] > 0:
                raise TreeLoadsError(f"{shown(path)}: {cell}: expected one positive {attribute} on the output "
                                     f"pin, found {got}")
            values.append(float(got[0]))
        found[name] = tuple(values)
    return found


def bench_jobs(cases, corners, loads, driver):
    """[(run name, deck, measure names)], {case key: (output pin, label)} and {run name: label} of every netlist."""
    jobs, meta, labels = [], {}, {}
    for case in cases:
        ports = fo4.cell_ports(case["netlist"], case["cell"])
        out = fo4.cell_pins(case["cell"], ports)[1]
        meta[case["key"]] = (out, f"{case['label']} {PARASITICS[case['parasitics']]}")
        points = [(c["process"], c["vdd"], c["temp"]) for c in corners]
        for name, text, names, (process, k) in tree.runs(case["key"], case["cell"], case["netlist"], points, loads,
                                                         driver):
            jobs.append((name, text, names))
            labels[name] = f"{meta[case['key']][1]} {process} {loads[k]:g} fF"
    return jobs, meta, labels


def gather(results, meta, processes, loads):
    """{case key: {process: {load: figures}}} of the runs; a missing run or measure raises naming the point."""
    found = {}
    for key, (out, label) in meta.items():
        try:
            figures = tree.figures(results, key, out, processes, loads, label)
        except tree.TreeError as err:
            raise TreeLoadsError(str(err)) from None
        for (process, k), f in figures.items():
            found.setdefault(key, {}).setdefault(process, {})[loads[k]] = f
    return found


def check_complete(figures, processes, loads, what):
    """Raise naming the first corner or load point of the sweep that has no figures."""
    for process in processes:
        if process not in figures:
            raise TreeLoadsError(f"{what}: no figures at corner {process}")
        for load in loads:
            if load not in figures[process]:
                raise TreeLoadsError(f"{what}: no figure at corner {process}, load {load:g} fF")


def _exit(mismatch, processes, inside, outside, limit):
    """The load between two sweep points where the first corner's |mismatch| passes limit, linear in each."""
    share = 1.0
    for process in processes:
        m_in, m_out = mismatch[process][inside], mismatch[process][outside]
        if abs(m_out) > limit:
            share = min(share, (math.copysign(limit, m_out) - m_in) / (m_out - m_in))
    return inside + share * (outside - inside)


def load_range(mismatch, processes, loads, limit):
    """The contiguous loads around the best point where |mismatch| <= limit at every corner, or None.

    {best, worst, low, high, low_edge, high_edge}; the best point has the least worst-corner |mismatch|."""
    loads = sorted(loads)
    check_complete(mismatch, processes, loads, "mismatch")
    worst = [max(abs(mismatch[p][load]) for p in processes) for load in loads]
    best = min(range(len(loads)), key=lambda i: (round(worst[i], 6), i))
    if worst[best] > limit:
        return None

    # widen the range while every corner holds
    low = high = best
    while low > 0 and worst[low - 1] <= limit:
        low -= 1
    while high < len(loads) - 1 and worst[high + 1] <= limit:
        high += 1

    # interpolate the ends inside the sweep
    return {"best": loads[best], "worst": worst[best],
            "low": loads[0] if low == 0 else _exit(mismatch, processes, loads[low], loads[low - 1], limit),
            "high": loads[-1] if high == len(loads) - 1 else
            _exit(mismatch, processes, loads[high], loads[high + 1], limit),
            "low_edge": low == 0, "high_edge": high == len(loads) - 1}


def mismatches(figures):
    """{process: {load: mismatch %}} of one netlist's figures."""
    return {p: {load: f["mismatch_pct"] for load, f in by_load.items()} for p, by_load in figures.items()}


def range_text(found):
    """A load range as report text, an end at the sweep's edge said to be one."""
    if found is None:
        return "none"
    low = f"{found['low']:.1f}" + (" (sweep's edge)" if found["low_edge"] else "")
    high = f"{found['high']:.1f}" + (" (sweep's edge)" if found["high_edge"] else "")
    return f"{low} to {high}"


def plan_runs(rows, entry, corners):
    """(cases, same, loads, runs) of a run, refused before any work when its runs pass MAX_RUNS."""
    cases, same = netlist_cases(rows)
    loads = sweep_loads(entry["loads_ff"])
    runs = len(cases) * len(corners) * len(loads)
    if runs > MAX_RUNS:
        raise TreeLoadsError(f"{runs} runs asked for, more than the limit of {MAX_RUNS}")
    return cases, same, loads, runs


def measure(build, workers, rows, entry, corners):
    """Extract every netlist and run the tree bench on it; return (cases, same, loads, found, extractions, runs)."""
    cases, same, loads, _ = plan_runs(rows, entry, corners)

    # extract each netlist
    for parasitics in PARASITICS:
        chosen = [c for c in cases if c["parasitics"] == parasitics]
        netlists = extract.extract([(c["key"], c["cell"], c["row"]) for c in chosen], build / "extract" / parasitics,
                                   workers, parasitics)
        for case in chosen:
            case["netlist"] = netlists[case["key"]]
            check_wiring(case["netlist"], case)

    # run the tree bench
    jobs, meta, labels = bench_jobs(cases, corners, loads, match.driver(entry))
    progress = spice.Progress("tree_loads", len(jobs))
    results = spice.run_many(jobs, build / "runs", workers=workers, max_runs=MAX_RUNS, done=progress.hook(labels))
    processes = [c["process"] for c in corners]
    found = gather(results, meta, processes, loads)
    for case in cases:
        check_complete(found.get(case["key"], {}), processes, loads,
                       f"{case['label']} {PARASITICS[case['parasitics']]}")
    return cases, same, loads, found, len(cases), len(jobs)


def plot(cases, found, corners, loads, entry, title, path=PLOT):
    """One panel a corner of mismatch against load, a line a netlist, the 1 % and 5 % bands shaded."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # draw each corner's panel
    labels = list(dict.fromkeys(c["label"] for c in cases))
    colours = {label: f"C{k}" for k, label in enumerate(labels)}
    fig, axes = plt.subplots(1, len(corners), figsize=(4.2 * len(corners), 4.8), dpi=80, sharey=True)
    for ax, corner in zip(axes, corners):
        process = corner["process"]
        ax.axhspan(-LIMITS_PCT[1], LIMITS_PCT[1], color="0.92")
        ax.axhspan(-LIMITS_PCT[0], LIMITS_PCT[0], color="0.82")
        for load in entry["loads_ff"]:
            ax.axvline(load, color="0.5", lw=0.6, ls=":")
        for case in cases:
            by_load = found[case["key"]][process]
            ax.plot(loads, [by_load[load]["mismatch_pct"] for load in loads], marker=".", ms=4,
                    lw=1.2 if case["parasitics"] == "rc" else 0.9, ls="-" if case["parasitics"] == "rc" else "--",
                    color=colours[case["label"]], label=f"{case['label']}, {PARASITICS[case['parasitics']]}")
        ax.set_title(f"{process}, {corner['vdd']} V, {corner['temp']} C", fontsize=9)
        ax.set_xlabel("load L (fF)")
        ax.grid(True, lw=0.3)
    axes[0].set_ylabel("mismatch (t_LH - t_HL) / mean (%)")
    handles, names = axes[0].get_legend_handles_labels()
    fig.legend(handles, names, fontsize=7, loc="lower center", ncol=4, frameon=False)

    # name the run
    fig.suptitle(title, fontsize=8)
    fig.tight_layout(rect=(0, 0.1, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    return path


def _listed(values):
    """Numbers as a list in a sentence: 1, 2 and 3."""
    words = [f"{v:g}" for v in values]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def _row_table(label, row):
    """One markdown row of a cell's sizes."""
    return (f"| {label} | {row['ng1']} | {row['wn1']:.2f} | {row['wp1']:.2f} | {row['ng2']} | {row['wn2']:.2f} "
            f"| {row['wp2']:.2f} |")


def _load_cell(load, entry):
    """A load as a table entry, the load set's points named."""
    names = {entry["fo4_ff"]: "FO4 load", entry["leaf_ff"]: "largest leaf"}
    for value in entry["loads_ff"]:
        names.setdefault(value, "twice the largest leaf" if abs(value - 2 * entry["leaf_ff"]) < 0.01 else "load set")
    return f"{load:g} ({names[load]})" if load in names else f"{load:g}"


def corner_table(figures, loads, entry):
    """The markdown table of one netlist at one corner: edges, mismatch and slews against load."""
    lines = ["| load L (fF) | t_LH (ps) | t_HL (ps) | mismatch (%) | slew LH (ps) | slew HL (ps) | DUT input slew "
             "rise (ps) | DUT input slew fall (ps) |", "|---|---|---|---|---|---|---|---|"]
    for load in loads:
        f = figures[load]
        lines.append(f"| {_load_cell(load, entry)} | {f['t_lh_ps']:.2f} | {f['t_hl_ps']:.2f} "
                     f"| {f['mismatch_pct']:+.2f} | {f['slew_lh_ps']:.2f} | {f['slew_hl_ps']:.2f} "
                     f"| {f['slew_in_r_ps']:.1f} | {f['slew_in_f_ps']:.1f} |")
    return "\n".join(lines)


def old_search_text(search=OLD_SEARCH, rc_fo4=OLD_RC_FO4):
    """Sentences saying how the old row was chosen and what its FO4 benches read."""
    read = search["mismatch_pct"]
    names = list(read)
    each = [f"{read[p]:+.2f} % at {p}" for p in names]
    worst = max(abs(v) for v in read.values())
    return (f"It was chosen by the earlier search on the FO4 bench alone, run at commit {search['commit']} on "
            f"C-only extracted netlists at {', '.join(names[:-1])} and {names[-1]}, as its candidate "
            f"{search['candidate']}, whose widths are given in the table below. On those C-only netlists the search "
            f"read an FO4 mismatch of {read['tt']:+.2f} % at tt and a worst |mismatch| of "
            f"{worst:.2f} % over the corners ({', '.join(each[:-1])} and {each[-1]}). On its RC netlist, the one "
            f"sign-off reads, the FO4 bench of the matched-edge search's first run (commit {rc_fo4['commit']}) read "
            f"{rc_fo4['tt_pct']:+.2f} % at tt.")


def _caps_text(caps, drive):
    """Sentences giving the output pin's min_capacitance and max_capacitance and where they come from."""
    pairs = set(caps.values())
    if len(pairs) == 1:
        low, high = pairs.pop()
        text = (f"The Liberty files in lib/central/ give the output X of {CELL} a max_capacitance of {high:g} pF "
                f"({high * 1000:g} fF) and a min_capacitance of {low:g} pF at all three corners.")
    else:
        each = ", ".join(f"{high:g} pF at {name}" for name, (_, high) in caps.items())
        text = f"The Liberty files in lib/central/ give the output X of {CELL} a max_capacitance of {each}."
        high = min(h for _, h in caps.values())
    index = characterise.load_index(drive, CELL)
    if all((lo, hi) == (index[0], index[-1]) for lo, hi in caps.values()):
        text += (f" Both are written by characterise.py as the ends of the cell's load index, which runs up to the "
                 f"kit's last X1 load of {characterise.KIT_LOADS_X1[-1]:g} pF times the drive of {drive} (user guide, "
                 "section 7). They say how far the timing tables reach, not where the edges match.")
    else:
        text += (f" These are not the ends of the load index that characterise.py writes today ({index[0]:g} to "
                 f"{index[-1]:g} pF), so the Liberty files are older than that index.")
    return text, high * 1000


def capacitance_text(ranges, found, cases, corners, entry, caps, drive):
    """The section that answers whether max_capacitance should state the matched range, from this run's figures."""
    processes = [c["process"] for c in corners]
    clock = next(c for c in cases if c["cell"] == CELL and c["parasitics"] == "rc" and c["key"] != "old_rc")
    wide, narrow = ranges[clock["key"]][LIMITS_PCT[1]], ranges[clock["key"]][LIMITS_PCT[0]]
    same_c = next(c for c in cases if c["label"] == clock["label"] and c["parasitics"] == "c")
    wide_c = ranges[same_c["key"]][LIMITS_PCT[1]]
    leaf = entry["leaf_ff"]
    at_leaf = max(abs(found[clock["key"]][p][leaf]["mismatch_pct"]) for p in processes)
    caps_text, cap_ff = _caps_text(caps, drive)
    name = f"{CELL}{' (new)' if clock['key'] == 'new_rc' else ''}"
    inside = wide is not None and wide["low"] <= leaf <= wide["high"]
    parts = [caps_text]

    # state the range against the limit
    if wide is None:
        parts.append(f"On its RC netlist, the one sign-off reads, {name} holds |mismatch| within {LIMITS_PCT[1]} % "
                     "at all three corners at no load of the sweep, so there is no range to state.")
    else:
        fig = (f"On its RC netlist, the one sign-off reads, {name} holds |mismatch| within {LIMITS_PCT[1]} % at "
               f"all three corners from {range_text(wide)} fF and within {LIMITS_PCT[0]} % "
               + (f"from {range_text(narrow)} fF." if narrow else "at no load of the sweep."))
        if wide["high_edge"]:
            fig += (f" The {LIMITS_PCT[1]} % range reaches the sweep's last point, so this run does not find its "
                    "upper end.")
        else:
            fig += (f" The upper end of the {LIMITS_PCT[1]} % range, {wide['high']:.1f} fF, is "
                    f"{cap_ff / wide['high']:.0f} times below the max_capacitance.")
        fig += (f" The central block's largest leaf net, {leaf:g} fF, lies {'inside' if inside else 'outside'} "
                f"the {LIMITS_PCT[1]} % range, with a worst |mismatch| of {at_leaf:.2f} % over the corners.")
        parts.append(fig)

    # say what max_capacitance does
    limit = ("A max_capacitance at the upper end of the matched range" if wide is None or wide["high_edge"] else
             f"A max_capacitance of {wide['high']:.1f} fF, the upper end of the {LIMITS_PCT[1]} % range,")
    split = ""
    if wide is not None and not wide["high_edge"] and leaf > wide["high"]:
        split = (f" Each leaf of {leaf:g} fF, like the central block's largest, would be split into at least "
                 f"{math.ceil(leaf / wide['high'])} nets.")
    parts.append(
        "A max_capacitance is a design rule that the tools enforce. OpenSTA reports every net whose load is above "
        "its driver's max_capacitance (report_check_types -max_capacitance). repair_design, and CTS with "
        "-repair_clock_nets as the central block runs it (block/central/config.mk), split or buffer such a net "
        "until its load is below the limit, and CTS takes a buffer's max_capacitance as the largest load it "
        f"characterises the buffer for. {limit} would therefore hold every net that {CELL} drives below that "
        "end, at the cost of more clock buffers, and more insertion delay, wherever CTS would have made a heavier "
        f"leaf.{split}")

    # say what min_capacitance does
    if wide is not None and wide["low_edge"]:
        low_text = (f"The {LIMITS_PCT[1]} % range reaches the sweep's first point, {wide['low']:g} fF, so this run "
                    "shows no lower end that a min_capacitance could state. ")
    elif wide is not None:
        low_text = (f"The {LIMITS_PCT[1]} % range has a lower end, {wide['low']:.1f} fF, that a max_capacitance "
                    "cannot hold. ")
    else:
        low_text = ""
    parts.append(low_text + "A min_capacitance would not hold loads above a lower end either. OpenSTA reports a net "
                 "below its driver's min_capacitance (report_check_types -min_capacitance), but neither "
                 "repair_design nor CTS repairs one, because no step of the flow adds load to a net. It would only "
                 "flag a light leaf for you to mend by hand.")

    # answer the question
    moved = ""
    if wide is not None and wide_c is not None:
        apart = max(abs(wide["low"] - wide_c["low"]), abs(wide["high"] - wide_c["high"])) > 0.05
        moved = (f" The same cell's C-only netlist gives a {LIMITS_PCT[1]} % range of {range_text(wide_c)} fF, "
                 + ("so the range moves with the extraction as well." if apart else "the same as the RC one."))
    if inside:
        fits = "The central block's leaves lie inside the range, so that block needs no such limit today."
    else:
        fits = ("The central block's largest leaf lies outside the range, so this cell does not match its edges "
                "on that tree. The cure is a cell sized for the tree's loads, or smaller clusters, and not a "
                "Liberty limit.")
    first = found[clock["key"]][processes[0]][leaf]
    slews = f"{first['slew_in_r_ps']:.1f} ps rising and {first['slew_in_f_ps']:.1f} ps falling at {processes[0]}"
    parts.append(
        "The Liberty's max_capacitance should therefore stay the end of the load index, and the matched range "
        "should not be written into it. The range is not a property of the cell alone. It is measured here with "
        f"one driver, the central root's net of {entry['driver_fanout']} cell inputs and "
        f"{entry['driver_wire_ff']:g} fF of wire, which gives the DUT input slews of {slews}. A driver of another "
        "load gives other input slews, and a cell matched at one input slew can read a mismatch of the other sign "
        f"at another (user guide, section 3.1).{moved} A Liberty limit binds every block that reads the file, and "
        "it bounds the load from above only. The range belongs with the clock tree instead. The sink clustering "
        "of CTS (CTS_CLUSTER_SIZE and CTS_CLUSTER_DIAMETER) sets how much load a leaf takes, and the block's "
        f"report can check each net that {CELL} drives against the range after CTS. {fits}")
    return "\n\n".join(parts)


def report(cases, same, found, corners, loads, entry, caps, drive, runline, command, plot_name=PLOT.name):
    """The markdown report of one run: ranges, plot, the max_capacitance question and the figures."""
    processes = [c["process"] for c in corners]
    for case in cases:
        check_complete(found.get(case["key"], {}), processes, loads,
                       f"{case['label']} {PARASITICS[case['parasitics']]}")
    ranges = {c["key"]: {limit: load_range(mismatches(found[c["key"]]), processes, loads, limit)
                         for limit in LIMITS_PCT} for c in cases}
    corner_text = ", ".join(f"{c['process']} ({c['vdd']} V, {c['temp']} C)" for c in corners)

    # list the cells and netlists
    rows = [_row_table(c["label"], c["row"]) for c in cases if c["parasitics"] == "rc"]
    netlist_rows = [f"| {c['label']} | {PARASITICS[c['parasitics']]} | {extract.resistors(c['netlist'])} "
                    f"| {shown(c['netlist'])} |" for c in cases]
    old_new = (f"The two rows are equal in this run, so {CELL} was drawn, extracted and run once, and its figures "
               "stand for both." if same else
               f"The two rows differ, so the old and the new {CELL} were each drawn, extracted and run.")

    # tabulate the ranges and the load set
    limit_heads = " | ".join(f"within {limit} % (fF)" for limit in LIMITS_PCT)
    range_rows = []
    for c in cases:
        r = ranges[c["key"]]
        best = r[LIMITS_PCT[-1]] or load_range(mismatches(found[c["key"]]), processes, loads, math.inf)
        range_rows.append(f"| {c['label']} | {PARASITICS[c['parasitics']]} | {best['best']:g} "
                          f"| {best['worst']:.2f} | " + " | ".join(range_text(r[limit]) for limit in LIMITS_PCT)
                          + " |")
    set_heads = " | ".join(f"{load:g} fF (%)" for load in entry["loads_ff"])

    def set_rows(parasitics):
        lines = [f"| cell | corner | {set_heads} |", "|---|---|" + "---|" * len(entry["loads_ff"])]
        for c in cases:
            if c["parasitics"] == parasitics:
                for p in processes:
                    values = " | ".join(f"{found[c['key']][p][load]['mismatch_pct']:+.2f}"
                                        for load in entry["loads_ff"])
                    lines.append(f"| {c['label']} | {p} | {values} |")
        return "\n".join(lines)

    def details(parasitics):
        parts = []
        for c in cases:
            if c["parasitics"] == parasitics:
                for corner in corners:
                    parts.append(f"### {c['label']}, {corner['process']} ({corner['vdd']} V, {corner['temp']} C)\n\n"
                                 + corner_table(found[c["key"]][corner["process"]], loads, entry) + "\n")
        return "\n".join(parts)

    answer = capacitance_text(ranges, found, cases, corners, entry, caps, drive)
    old_text = old_search_text()
    old_label = next(c["label"] for c in cases if c["key"] in ("old_rc", "clkbuf_rc"))
    return f"""# Clock-buffer edges against load

Generated by `{command}` (inskew/tree_loads.py); do not edit.

{runline}

The old {CELL} was sized for equal rise and fall delays on the self-driven FO4 bench alone. A clock tree \
loads it instead with flip-flop clock pins and wire, up to {entry['leaf_ff']:g} fF on the largest leaf of the \
central block, against its FO4 load of {entry['fo4_ff']:g} fF. The new {CELL} is matched over that range by the \
matched-edge search (doc/match-{CELL}.md). This report measures the edges of the clock buffers against load and \
gives, for each cell, the loads over which its edges stay matched.

Every netlist runs on the tree bench of {GUIDE}, section 3.5. An ideal ramp drives two stages of the cell's own \
kind, which drive the cell under test (the DUT). Each of the two stages drives the load that the DUT's driver has \
in the tree, {entry['driver_fanout']} cell inputs and {entry['driver_wire_ff']:g} fF of wire, as the [{CELL}] \
entry of cells/match.toml gives it ({entry['basis']}). The same driver load is used for every cell. Only the DUT \
drives the load L, a capacitor, which is swept over {len(loads)} points from {loads[0]:g} to {loads[-1]:g} fF. \
The sweep holds the entry's load set of {_listed(entry['loads_ff'])} fF, which are the FO4 load, the \
largest leaf and twice the largest leaf. Delays are taken from 50 % to 50 % and named by the output edge \
(t_LH as the output rises), and slews from 20 % to 80 %, as section 2 defines them. The signed mismatch is \
(t_LH - t_HL) / ((t_LH + t_HL) / 2), so a positive mismatch means that the rising output is the slower edge. The \
corners are those of section 4 (signoff/central.limits.toml): {corner_text}.

## Cells and netlists

The old {CELL} is the row of cells/sizing.toml at commit {OLD_COMMIT}, sized for matched edges on the FO4 bench. \
{old_text} The new {CELL} is today's row of cells/sizing.toml, and {REFERENCE} is the data buffer of the same drive. \
{old_new}

| cell | ng1 | wn1 (um) | wp1 (um) | ng2 | wn2 (um) | wp2 (um) |
|---|---|---|---|---|---|---|
{chr(10).join(rows)}

Each Inskew cell is drawn by its layout generator and extracted by `signoff extract` twice, with wire resistance \
and capacitance (RC, the netlist that sign-off reads) and with wire capacitance only (C only). The kit's \
{KIT_CELL} is extracted by the same command from the kit's own layout. `signoff extract` gives the kit cell no \
wire resistance even when asked for RC, so the kit cell is compared with the Inskew cells on C-only netlists only.

| cell | extraction | resistors | netlist |
|---|---|---|---|
{chr(10).join(netlist_rows)}

## Matched load ranges

For each netlist the table gives the best load, where the worst |mismatch| over the three corners is least, and \
the range of loads around it over which |mismatch| stays within {LIMITS_PCT[0]} % and within {LIMITS_PCT[1]} % \
at all three corners. An end between two sweep points is interpolated linearly in each corner's mismatch. An end \
marked as the sweep's edge is its first or last point, so the range may reach further.

| cell | extraction | best load (fF) | worst \\|mismatch\\| at the best load (%) | {limit_heads} |
|---|---|---|---|{"---|" * len(LIMITS_PCT)}
{chr(10).join(range_rows)}

![Mismatch against load at each corner]({plot_name})

The plot shows the mismatch of every netlist against load at each corner, RC netlists as solid lines and C-only \
netlists as dashed ones. The dark band is +-{LIMITS_PCT[0]} %, the light band +-{LIMITS_PCT[1]} %, and the dotted \
lines mark the load set. The old {CELL} is the line labelled {old_label}.

## Should max_capacitance state the range?

{answer}

## RC extracted netlists

Mismatch at the load set:

{set_rows("rc")}

{details("rc")}
## C-only extracted netlists

The kit's {KIT_CELL} is compared here with the Inskew cells. Mismatch at the load set:

{set_rows("c")}

{details("c")}"""


def main(argv=None):
    """Extract the clock buffers, run the tree bench over the load sweep, write doc/tree-loads.md and its plot."""
    parser = argparse.ArgumentParser(prog="python -m inskew.tree_loads", description=__doc__)
    parser.add_argument("--workers", type=int, default=2,
                        help=f"parallel extractions and ngspice runs (at most {MAX_WORKERS})")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")
    command = COMMAND + (" " + " ".join(argv if argv is not None else sys.argv[1:])).rstrip()

    # read the inputs, then extract and run
    try:
        sets, rows, records = match.load_sets(), sizing.load(), cells.load()
        wanted = (("cells/match.toml", sets, (CELL,)), ("cells/sizing.toml", rows, (CELL, REFERENCE)),
                  ("cells/cells.toml", records, (CELL,)))
        for table, names, needed in wanted:
            missing = [cell for cell in needed if cell not in names]
            if missing:
                raise TreeLoadsError(f"{table}: no [{missing[0]}] entry")
        entry, drive = sets[CELL], records[CELL]["drive"]
        corners = characterise.corners()
        caps = output_caps(liberty_paths(corners))
        at, version = commit(), spice.version()
        day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        start = time.monotonic()
        cases, same, loads, found, extractions, runs = measure(BUILD, args.workers, rows, entry, corners)
        seconds = time.monotonic() - start
    except (TreeLoadsError, match.SearchError, sizing.SizingError, cells.CellsError, extract.ExtractError,
            spice.SpiceError, tree.TreeError, fo4.FO4Error, liberty.LibertyError, KitError) as err:
        return error_exit("tree_loads", err, 1)

    # write the plot and the report
    runline = (f"Run: {day} (UTC), commit {at}, `{command}`, {version}, {extractions} extractions by "
               f"`signoff extract` and {runs} ngspice runs ({extractions} netlists, {len(loads)} loads and "
               f"{len(corners)} corners) on {args.workers} workers, {seconds:.0f} s wall time.")
    title = f"Mismatch against load on the tree bench. Run {day}, commit {at}, `{command}`"
    plot(cases, found, corners, loads, entry, title)
    text = report(cases, same, found, corners, loads, entry, caps, drive, runline, command)
    REPORT.write_text(text)
    print(f"tree_loads: wrote {shown(REPORT)} and {shown(PLOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
