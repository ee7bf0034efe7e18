"""Buffer skew at fan-out 1 against fan-out 4."""
import argparse
import datetime
import re
import shutil
import sys
import time
from pathlib import Path

from inskew import extract, fo4, sizing, spice
from inskew.kit import error_exit, failure
from inskew.repo import ROOT, commit, shown

CELLS = ("isk_clkbuf_4", "isk_buf_4", "sg13g2_buf_4")  # the last is the kit's, by .include
KIT_CELLS = ("sg13g2_buf_4",)
BEFORE, AFTER = ("s1", "s2", "s3"), ("s4", "s5")  # shaping stages before the measured stage, stages after it
SECTIONS = ("models", "supplies", "stimulus", "device", "loads", "analysis and measures")
CORNER, VDD, TEMP = "tt", 1.2, 25
CORNERS = {"tt": (1.2, 25), "ss": (1.08, 125), "ff": (1.32, -40)}  # the kit's three: typ, slow, fast
LIMIT_PS = 2.0  # how far a fan-out-1 chain may misread a stage's FO4 skew
MAX_RUNS, MAX_WORKERS = 6 * len(CORNERS), 3


class ChainError(Exception):
    """A chain bench that cannot be written or a skew that cannot be taken."""


def sections(text):
    """The FO4 deck split at its '* --- name' lines: (head lines, [(name, lines)])."""
    head, found = [], []
    for line in text.splitlines():
        mark = re.match(r"^\* --- ([a-z ]+?)(?::|$)", line)
        if mark:
            found.append((mark.group(1), [line]))
        elif found:
            found[-1][1].append(line)
        else:
            head.append(line)
    names = tuple(name for name, _ in found)
    if names != SECTIONS:
        raise ChainError(f"FO4 deck sections are {list(names)}, expected {list(SECTIONS)}")
    return head, found


def fo1_deck(cell, netlist, corner=CORNER, vdd=VDD, temp=TEMP):
    """The FO4 bench's deck with its loads replaced by a chain of one input per stage."""
    text, names = fo4.deck(cell, netlist, corner=corner, vdd=vdd, temp=temp)
    ports = fo4.cell_ports(netlist, cell)
    inp, out, _ = fo4.cell_pins(cell, ports)
    o = out.lower()
    _, found = sections(text)

    def inst(name, a, y):
        pins = {inp: a, out: y, "VDD": "vdd", "VSS": "0"}
        return f"X{name.upper()} {' '.join(pins[p] for p in ports)} {cell}"

    # chain the stages
    nodes = ["in"] + [f"n_{s}" for s in BEFORE[:-1]] + ["a"]
    loads = ["* --- loads: a fan-out-1 chain, each stage drives only the next; the last drives nothing"]
    for stage, a, y in zip(BEFORE, nodes, nodes[1:]):
        loads += [f"* {stage}: input {a}, output {y}, drives one cell input", inst(stage, a, y)]
    after = [o] + [f"n_{s}" for s in AFTER]
    for k, (stage, a, y) in enumerate(zip(AFTER, after, after[1:])):
        drives = "drives one cell input" if k < len(AFTER) - 1 else "drives nothing (end of the chain)"
        loads += [f"* {stage}: input {a}, output {y}, {drives}", inst(stage, a, y)]

    # write the deck
    chain = " -> ".join(["ideal ramp"] + [s.upper() for s in BEFORE] + ["DUT"] + [s.upper() for s in AFTER])
    head = [f"FO1 chain bench: {cell}, corner {corner}, {vdd} V, {temp} C",
            f"* Measures the DUT {cell} inside a self-driven fan-out-1 chain:",
            f"* the FO4 bench's delays ({names[0]}: output {out} rises, {names[1]}: output {out} falls, 50 % to 50 %),",
            "* DUT input slews (slew_in_r, slew_in_f) and output slews, 20 % to 80 %, thresholds from the kit Liberty.",
            f"* Chain: {chain}.",
            "* Each stage drives only the next stage's input, so the DUT drives one cell input and its input slew",
            "* is a fan-out-1 slew. Models, supplies, stimulus, the DUT line and the measures are the FO4 bench's",
            "* (inskew.fo4); only the loads differ.",
            "* The DUT supplies come through zero-volt sources VDUT_VDD and VDUT_VSS.",
            f"* Cell netlist: {Path(netlist).resolve()}", ""]
    body = []
    for name, lines in found:
        body += loads + [""] if name == "loads" else lines
    return "\n".join(head + body) + "\n", names


def skew_ps(t_lh, t_hl):
    """Per-stage skew t_LH - t_HL in ps from delays in seconds."""
    for name, t in (("t_LH", t_lh), ("t_HL", t_hl)):
        if isinstance(t, bool) or not isinstance(t, (int, float)) or not t > 0:
            raise ChainError(f"{name} = {t!r}: a delay must be a positive number of seconds")
    return (t_lh - t_hl) * 1e12


def figures(measures, names, where):
    """t_LH, t_HL, skew and slews in ps from one run's measures; a missing measure raises spice.SpiceError."""
    missing = [n for n in names if n not in measures]
    if missing:
        raise spice.SpiceError(f"{where}: measure missing from the output: {', '.join(missing)}")
    fig = fo4.figures(measures, names[0][-1])
    fig["skew_ps"] = skew_ps(measures[names[0]], measures[names[1]])
    return fig


def netlists(build, extracted=False):
    """{cell: netlist path} and the sizing rows: schematic netlists, or with extracted those of build/extracted/."""
    folder = build / "netlists"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    rows, paths = sizing.load(), {}

    # take the extracted netlists
    if extracted:
        for cell in CELLS:
            paths[cell] = ROOT / "build" / "extracted" / f"{cell}.spice"
            if not paths[cell].is_file():
                raise ChainError(f"{paths[cell]}: not extracted; run make extract and "
                                 f"signoff extract signoff/central.toml {' '.join(KIT_CELLS)}")
        return paths, rows

    # write the schematic netlists
    kit = fo4.kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    for cell in CELLS:
        if cell in KIT_CELLS:
            if not kit.is_file():
                raise ChainError(f"{kit}: kit standard-cell netlist not found")
            paths[cell] = kit
        else:
            paths[cell] = folder / f"{cell}.spice"
            paths[cell].write_text(fo4.schematic_netlist(cell, rows[cell]))
    return paths, rows


def measure(build, workers, extracted=False, corners=(CORNER,)):
    """Run the FO1 and FO4 deck of every cell at each corner; return figures, sizing rows, netlists, run count."""
    paths, rows = netlists(build, extracted)
    jobs = []
    for corner in corners:
        vdd, temp = CORNERS[corner]
        for cell in CELLS:
            for bench, write in (("fo1", fo1_deck), ("fo4", fo4.deck)):
                text, names = write(cell, paths[cell], corner=corner, vdd=vdd, temp=temp)
                jobs.append((f"{corner}_{bench}_{cell}", text, names))
    progress = spice.Progress("chain_load", len(jobs))
    results = spice.run_many(jobs, build / "runs", workers=workers, max_runs=MAX_RUNS, done=progress.ran)
    found = {corner: {} for corner in corners}
    for name, _, names in jobs:
        corner, bench, cell = name.split("_", 2)
        found[corner][(cell, bench)] = figures(results[name], names, str(build / "runs" / name))
    return found, rows, paths, len(jobs)


def verdict(found, cell="isk_clkbuf_4", corner="the typical corner", extracted=False):
    """Two or three sentences saying whether the case holds for the CLKBUF, and what the other buffers read."""
    fo1, fo4_ = found[(cell, "fo1")]["skew_ps"], found[(cell, "fo4")]["skew_ps"]
    shift = fo1 - fo4_
    holds = abs(shift) > LIMIT_PS  # a fan-out-1 chain misreads the skew the cell has at fan-out 4
    text = (f"{'The case holds' if holds else 'The case does not hold'} for {cell} at {corner}: it reads "
            f"{fo4_:+.2f} ps on the FO4 bench and {fo1:+.2f} ps per stage at fan-out 1, so a fan-out-1 chain "
            f"would misread its in-tree skew by {abs(shift):.2f} ps, {'past' if holds else 'within'} "
            f"{LIMIT_PS:g} ps.")
    others = [(c, found[(c, "fo1")]["skew_ps"] - found[(c, "fo4")]["skew_ps"]) for c in CELLS if c != cell]
    past = [f"{d:+.2f} ps for {c}" for c, d in others if abs(d) > LIMIT_PS]
    within = [f"{d:+.2f} ps for {c}" for c, d in others if abs(d) <= LIMIT_PS]
    if past:
        text += (f" The load does move the skew of the buffers not matched: skew_FO1 - skew_FO4 is "
                 f"{' and '.join(past)}, past {LIMIT_PS:g} ps, so a chain of them at fan-out 1 would not recover "
                 f"the FO4 bench's skew within {LIMIT_PS:g} ps.")
    if within:
        text += f" skew_FO1 - skew_FO4 is {' and '.join(within)}, within {LIMIT_PS:g} ps."
    if extracted:
        return text + " These are readings on the extracted netlists listed above."
    return text + " These are schematic-level readings, not extracted ones."


def tables(found):
    """The two markdown tables of one corner's figures."""
    head = ("| cell | bench | t_LH (ps) | t_HL (ps) | skew t_LH - t_HL (ps) | slew in r (ps) | slew in f (ps) |\n"
            "|---|---|---|---|---|---|---|")
    lines, diff = [], []
    for cell in CELLS:
        for bench, label in (("fo1", "FO1 chain"), ("fo4", "FO4 bench")):
            f = found[(cell, bench)]
            lines.append(f"| {cell} | {label} | {f['t_lh_ps']:.2f} | {f['t_hl_ps']:.2f} | {f['skew_ps']:+.2f} "
                         f"| {f['slew_in_r_ps']:.1f} | {f['slew_in_f_ps']:.1f} |")
        s1, s4 = found[(cell, "fo1")]["skew_ps"], found[(cell, "fo4")]["skew_ps"]
        diff.append(f"| {cell} | {s1:+.2f} | {s4:+.2f} | {s1 - s4:+.2f} | {'yes' if abs(s1) > LIMIT_PS else 'no'} "
                    f"| {'yes' if abs(s1 - s4) > LIMIT_PS else 'no'} |")
    return f"""{head}
{chr(10).join(lines)}

| cell | skew FO1 (ps) | skew FO4 (ps) | skew_FO1 - skew_FO4 (ps) | FO1 skew past +-{LIMIT_PS:g} ps | \
skew_FO1 - skew_FO4 past +-{LIMIT_PS:g} ps |
|---|---|---|---|---|---|
{chr(10).join(diff)}"""


def netlist_table(paths, extracted):
    """The markdown table of the netlist each cell ran on, and a sentence on their parasitics."""
    lines = ["| cell | netlist | parasitics |", "|---|---|---|"]
    kinds = {}
    for cell in CELLS:
        if extracted:
            kinds[cell] = extract.wiring(paths[cell])
            source = f"{extract.WIRING[kinds[cell]]}, {extract.resistors(paths[cell])} resistors"
        elif cell in KIT_CELLS:
            source = "none (the kit's schematic netlist, by .include)"
        else:
            source = "none (schematic, written from its sizing row)"
        lines.append(f"| {cell} | {shown(paths[cell])} | {source} |")
    if not extracted:
        note = "These netlists carry no parasitics, so the extracted cells may read differently."
    elif len(set(kinds.values())) == 1:
        note = "Every netlist is written by `signoff extract` and carries the same kind of parasitics."
    else:
        note = ("Every netlist is written by `signoff extract`, but they do not all carry the same kind of "
                "parasitics, so part of a difference between cells of unlike netlists is the extraction's.")
    return "\n".join(lines) + "\n\n" + note


def report(found, rows, paths, runline, command, extracted=False):
    """The markdown report: the sizes, the netlists, and the tables and verdict of each corner."""
    parts = []
    for corner, figs in found.items():
        vdd, temp = CORNERS[corner]
        label = "the typical corner" if corner == "tt" else f"corner {corner}"
        if extracted or len(found) > 1:
            parts.append(f"## Corner {corner}, {vdd} V, {temp} C\n")
        parts.append(tables(figs) + "\n\n" + verdict(figs, corner=label, extracted=extracted) + "\n")
    sizes = "\n".join(f"| {c} | {rows[c]['ng1']} | {rows[c]['wn1']:.2f} | {rows[c]['wp1']:.2f} | {rows[c]['ng2']} "
                      f"| {rows[c]['wn2']:.2f} | {rows[c]['wp2']:.2f} |" for c in CELLS if c not in KIT_CELLS)
    return f"""# Buffer skew at fan-out 1 against fan-out 4

Generated by `{command}` (inskew/chain_load.py); do not edit.

{runline}

The case tested here is that a chain of buffers at fan-out 1 misreads the per-stage skew that the cell has at \
fan-out 4 by more than {LIMIT_PS:g} ps. Each buffer is measured on two benches. The fan-out-1 chain bench of the \
user guide (doc/guide.md), section 3.4, drives the cell from an ideal ramp through three shaping stages and loads \
it with two more stages. Every stage is the cell itself and drives only the next stage's input. The FO4 bench is \
the self-driven one of section 3.1 (inskew.fo4). Both decks share the models, supplies, stimulus, DUT line and \
measures, and only the loads differ. Delays are taken from 50 % to 50 % and named by the output edge (t_LH: the \
output rises), input slews from 20 % to 80 % at the kit Liberty's thresholds, as section 2 defines them. The skew \
is t_LH - t_HL. The corners are those of section 4.

The Inskew buffers have the sizes of the sizing table (cells/sizing.toml):

| cell | ng1 | wn1 (um) | wp1 (um) | ng2 | wn2 (um) | wp2 (um) |
|---|---|---|---|---|---|---|
{sizes}

Each cell ran on this netlist:

{netlist_table(paths, extracted)}

{chr(10).join(parts)}"""


def main(argv=None):
    """Run the decks, print and write the report."""
    parser = argparse.ArgumentParser(prog="python -m inskew.chain_load", description=__doc__)
    parser.add_argument("--workers", type=int, default=MAX_WORKERS,
                        help=f"parallel ngspice runs (at most {MAX_WORKERS})")
    parser.add_argument("--build", default=str(ROOT / "build" / "chain_load"), help="run folders go here")
    parser.add_argument("--report", help="default doc/review-case1-fanout.md, -extracted.md with --extracted")
    parser.add_argument("--extracted", action="store_true", help="netlists from build/extracted/ (signoff extract)")
    parser.add_argument("--corners", nargs="+", choices=sorted(CORNERS), default=[CORNER])
    args = parser.parse_args(argv)
    args.report = args.report or str(ROOT / "doc" / ("review-case1-fanout-extracted.md" if args.extracted
                                                      else "review-case1-fanout.md"))
    if not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")

    # run the decks
    at, version = commit(), spice.version()
    start = time.monotonic()
    try:
        found, rows, paths, runs = measure(Path(args.build).resolve(), args.workers, args.extracted, args.corners)
    except sizing.SizingError as err:
        raise SystemExit(f"chain_load: {err}") from None
    except ChainError as err:
        if not failure(err):
            raise
        return error_exit("chain_load", err, 1)
    seconds = time.monotonic() - start

    # write the report
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    command = "python -m inskew.chain_load" + (" " + " ".join(argv if argv is not None else sys.argv[1:])).rstrip()
    where = ", ".join(f"{c} (mos_{c}, {CORNERS[c][0]} V, {CORNERS[c][1]} C)" for c in args.corners)
    runline = (f"Run: {day} (UTC), commit {at}, `{command}`, corners {where}, {version}, {runs} runs "
               f"(one deck per cell, bench and corner) on {args.workers} workers, {seconds:.0f} s wall time.")
    text = report(found, rows, paths, runline, command, args.extracted)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
