"""Pin-phase count of the central cells."""
import argparse
import re
import shlex
import sys
from pathlib import Path

from inskew.kit import (KIT_LEF, KIT_TECH_LEF, METAL1, METAL2, PAIRS, TECH_LEF, VIA1, KitError, count, error_exit,
                        lines, pin_region, read_lef, same_via1)
from inskew.repo import ROOT, commit, shown, stamped

BLOCK = ROOT / "build" / "block" / "central"
DEF = BLOCK / "results" / "ihp-sg13g2" / "central" / "base" / "6_final.def"
BUILT = BLOCK / "commit"  # the commit `make block` built the block from
REPORT = ROOT / "doc" / "pin-phase-central.md"


class PinPhaseError(Exception):
    """A DEF that the count cannot read, or a macro that a LEF lacks or that has no signal pin or SIZE."""


DEF_ROW = re.compile(r"ROW\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+(\S+)(?:\s+DO\s+(\d+)\s+BY\s+(\d+)"
                     r"(?:\s+STEP\s+(-?\d+)\s+(-?\d+))?)?\s*;")
DEF_TRACKS = re.compile(r"TRACKS\s+([XY])\s+(-?\d+)\s+DO\s+(\d+)\s+STEP\s+(\d+)(?:\s+MASK\s+\d+(?:\s+SAMEMASK)?)?"
                        r"\s+LAYER((?:\s+\S+)+)\s*;")


def read_def(path):
    """Rows [(x, y, orient, do, by, step x, step y) nm] and tracks {(layer, X or Y): (start, do, step) nm}."""
    rows, tracks, scale = [], {}, None
    for number, text in lines(path):
        where = f"{path}:{number}"
        if text.startswith(("COMPONENTS", "NETS", "SPECIALNETS", "PINS ")):
            break
        if text.startswith("UNITS"):
            found = re.fullmatch(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text)
            if not found or 1000 % int(found.group(1)):
                raise PinPhaseError(f"{where}: units not parsed as a divisor of 1000 per um: {text!r}")
            scale = 1000 // int(found.group(1))
        elif text.startswith("ROW"):
            found = DEF_ROW.fullmatch(text)
            if not found:
                raise PinPhaseError(f"{where}: ROW not parsed: {text!r}")
            x, y, orient, do, by, sx, sy = found.groups()
            if orient not in ("N", "FS"):
                raise PinPhaseError(f"{where}: row orientation {orient} is not handled (N or FS)")
            rows.append((int(x), int(y), orient, int(do or 1), int(by or 1), int(sx or 0), int(sy or 0)))
        elif text.startswith("TRACKS"):
            found = DEF_TRACKS.fullmatch(text)
            if not found:
                raise PinPhaseError(f"{where}: TRACKS not parsed: {text!r}")
            axis, start, do, step, layers = found.groups()
            for layer in layers.split():
                key = (layer, axis)
                if key in tracks and tracks[key] != (int(start), int(do), int(step)):
                    raise PinPhaseError(f"{where}: a second {layer} {axis} track pattern is not handled")
                tracks[key] = (int(start), int(do), int(step))
    if scale is None:
        raise PinPhaseError(f"{path}: no UNITS DISTANCE MICRONS line")
    if not rows:
        raise PinPhaseError(f"{path}: no ROW")
    for key in ((METAL1, "Y"), (METAL2, "X")):
        if key not in tracks:
            raise PinPhaseError(f"{path}: no TRACKS {key[1]} for {key[0]}")
    rows = [(x * scale, y * scale, o, do, by, sx * scale, sy * scale) for x, y, o, do, by, sx, sy in rows]
    tracks = {k: (s * scale, do, step * scale) for k, (s, do, step) in tracks.items()}
    return rows, tracks


def phases(path):
    """The block's phases: sorted (y phase, orientation) pairs, sorted x phases, and the (y, x) track pitches, nm."""
    rows, tracks = read_def(path)
    ys, xs = tracks[(METAL1, "Y")], tracks[(METAL2, "X")]
    pairs, xphase = set(), set()
    for x, y, orient, do, by, sx, sy in rows:
        for j in range(by):
            pairs.add(((y + j * sy - ys[0]) % ys[2], orient))
        for i in range(do):
            xphase.add((x + i * sx - xs[0]) % xs[2])
    return sorted(pairs), sorted(xphase), (ys[2], xs[2])


def signal_pins(macros, cell, lef="LEF"):
    """The USE SIGNAL pin names of a macro, in LEF order, or raise if the macro is missing or has none."""
    if cell not in macros:
        raise PinPhaseError(f"{lef}: no macro {cell}")
    names = [p for p, v in macros[cell]["pins"].items() if v["use"] == "SIGNAL"]
    if not names:
        raise PinPhaseError(f"{lef}: macro {cell} has no signal pin")
    return names


def score(lef, cell, pin, pads, block, macros=None):
    """(hits, placements) of one pin of a macro in a LEF file."""
    macros = read_lef(lef) if macros is None else macros
    if cell not in macros:
        raise PinPhaseError(f"{lef}: no macro {cell}")
    if macros[cell]["size"] is None:
        raise PinPhaseError(f"{lef}: macro {cell} has no SIZE")
    return count(pin_region(macros, cell, pin, lef), macros[cell]["size"], pads, block)


def table(def_path, lef_dir=None, kit_lef=None, tech=None, kit_tech=None, pairs=PAIRS):
    """Rows (cell, pin, hits, placements, kit cell, kit hits, kit placements) for each signal pin of each pair."""
    lef_dir = ROOT / "lef" if lef_dir is None else Path(lef_dir)
    pads = same_via1(tech or TECH_LEF, kit_tech or KIT_TECH_LEF)
    block = phases(def_path)
    kit = read_lef(kit_lef or KIT_LEF)
    out = []
    for cell, kit_cell in pairs:
        lef = lef_dir / f"{cell}.lef"
        macros = read_lef(lef)
        for pin in signal_pins(macros, cell, lef):
            ours = score(lef, cell, pin, pads, block, macros)
            theirs = score(kit_lef or KIT_LEF, kit_cell, pin, pads, block, kit)
            out.append((cell, pin, *ours, kit_cell, *theirs))
    return out


def misses(rows):
    """The rows whose Inskew pin scores below its kit cell's pin."""
    return [r for r in rows if r[2] * r[6] < r[5] * r[3]]


def share(hits, total):
    """A share in percent, one decimal."""
    return f"{100 * hits / total:.1f}"


def markdown(rows, def_path, run, block, command, at):
    """The report text; run names the run that made the DEF, at the commit of this report's run."""
    pairs, xphase, pitch = block

    # Count each phase plain and x-mirrored, because detailed placement's optimize_mirroring may mirror a cell.
    out = ["# Pin phases of the central cells", "",
           f"Generated by `{command}` (inskew/pinphase.py); do not edit.", "",
           f"Run: commit {at}, `{command}`, on the DEF `{shown(def_path)}` of {run}.", "",
           "For each signal pin of the central cells and of the kit cells they are compared with, the table gives the "
           "share of the block's placements at which a Via1 pad lands on a routing track crossing inside the pin. "
           "The layout of the cells and their pins is described in the user guide (doc/guide.md), section 6.", "",
           f"The block has {len(pairs)} row phases, each a row's y origin modulo the Metal1 y pitch of "
           f"{pitch[0] / 1000:g} um with the row's orientation, and {len(xphase)} site phases, each a site's x origin "
           f"modulo the Metal2 x pitch of {pitch[1] / 1000:g} um. Each phase is counted twice, in the row's "
           f"orientation (N, FS) and x-mirrored (FN, S), so every pin has {2 * len(pairs) * len(xphase)} placements. "
           f"A placement scores if a whole Metal1 pad of a single-cut Via1 ({', '.join(VIA1)}), centred on a Metal1 "
           f"x Metal2 track crossing, lies inside the pin (the union of its Metal1 PORT rects). The Via1 definitions "
           f"are read from {TECH_LEF} and are the same as the kit's {shown(KIT_TECH_LEF)}. The Inskew pins are read "
           f"from the committed lef/CELL.lef and the kit pins from {shown(KIT_LEF)}.", "",
           f"The row phases (y in nm, with the orientation) are {', '.join(f'{y} {o}' for y, o in pairs)}. The site "
           f"phases (x in nm) are {', '.join(str(x) for x in xphase)}.", "",
           "| cell | pin | share (%) | placements | kit cell | kit pin share (%) | kit placements |",
           "|---|---|---|---|---|---|---|"]
    for cell, pin, h, t, kit, kh, kt in rows:
        out.append(f"| {cell} | {pin} | {share(h, t)} | {t} | {kit} | {share(kh, kt)} | {kt} |")
    low = misses(rows)
    if low:
        out += ["", "These pins score below their kit cell's pin: " + ", ".join(f"{r[0]} {r[1]}" for r in low) + "."]
    else:
        out += ["", "No pin scores below its kit cell's pin."]
    return "\n".join(out) + "\n"


def block_run(def_path, built=None):
    """The run that made the block's DEF, from the commit file that `make block` writes; None for another DEF."""
    built = Path(built or BUILT)
    if not Path(def_path).resolve().is_relative_to(built.parent.resolve()):
        return None
    return f"the block built by `make block` from commit {stamped(built, PinPhaseError)}"


def main(argv=None):
    """Print the pin-phase table of a DEF (with --report also write doc/pin-phase-central.md); 1 if a pin is low."""
    parser = argparse.ArgumentParser(prog="python -m inskew.pinphase", description=__doc__)
    parser.add_argument("def_path", metavar="DEF", nargs="?", default=str(DEF), help=f"default {shown(DEF)}")
    parser.add_argument("--report", action="store_true", help=f"write {shown(REPORT)}")
    parser.add_argument("--run", help="the run that made the DEF (default for the block's DEF: the commit that "
                                      f"`make block` wrote into {shown(BUILT)})")
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "inskew.pinphase", *(sys.argv[1:] if argv is None else argv)])
    try:
        block = phases(args.def_path)
        rows = table(args.def_path)
        if args.report:
            run = args.run or block_run(args.def_path)
            if run is None:
                raise PinPhaseError(f"{args.def_path}: not the block's DEF, so --report needs --run to name its run")
            REPORT.write_text(markdown(rows, args.def_path, run, block, command, commit()))
            print(f"pinphase: wrote {shown(REPORT)}")
    except (PinPhaseError, KitError) as err:
        return error_exit("pinphase", err, 1)
    for cell, pin, h, t, kit, kh, kt in rows:
        print(f"{cell:13} {pin:2} {share(h, t):>5} % of {t}   {kit} {pin} {share(kh, kt):>5} % of {kt}")
    low = misses(rows)
    print("below the kit cell's pin: " + (", ".join(f"{r[0]} {r[1]}" for r in low) if low else "none"))
    return 1 if low else 0


if __name__ == "__main__":
    sys.exit(main())
