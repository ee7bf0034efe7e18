"""Pin-phase count: for each signal pin, the share of a block's placement phases at which a whole Via1 pad lands
on a routing track crossing inside the pin.

A phase is a row (its y origin modulo the Metal1 track pitch, and its orientation N or FS) and a site (its x origin
modulo the Metal2 track pitch). Each phase is counted twice: the cell placed in the row's orientation (N or FS) and
in its mirror about the cell's vertical axis (FN or S), which detailed placement's optimize_mirroring may choose.
A track crossing is a point with x on a Metal2 track and y on a Metal1 track; a pad lands there if the Metal1 rect
of one of the tech LEF's single-cut Via1 definitions, centred on the crossing, lies wholly inside the pin (the
union of the pin's Metal1 PORT rects). All lengths are integer nm (klayout database units of 1 nm).
"""
import argparse
import os
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
KIT_TECH_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
TECH_LEF = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
MAKE_TRACKS = TECH_LEF.parents[1] / "make_tracks.tcl"  # the platform's routing tracks, which the block uses
DEF = ROOT / "build" / "block" / "central" / "results" / "ihp-sg13g2" / "central" / "base" / "6_final.def"
REPORT = ROOT / "docs" / "pin-phase-central.md"
# the tech LEF's DEFAULT Via1 vias with a single cut (the double-cut Via1_DC* are left out)
VIA1 = ("Via1_XX", "Via1_XX_s", "Via1_XY", "Via1_XY_s", "Via1_YX", "Via1_YX_s", "Via1_YY", "Via1_YY_s", "Via1_s")
# each Inskew cell and the kit cell nearest to it (the kit has no clock buffer; buf_4 is its nearest cell)
PAIRS = (("isk_inv_1", "sg13g2_inv_1"), ("isk_inv_4", "sg13g2_inv_4"), ("isk_buf_4", "sg13g2_buf_4"),
         ("isk_clkbuf_4", "sg13g2_buf_4"))
METAL1, METAL2 = "Metal1", "Metal2"


class PinPhaseError(Exception):
    """An input that is missing or that the count cannot read."""


def nm(text, where):
    """A length in um (LEF text) as integer nm, or raise if it is not a number on the 1 nm grid."""
    try:
        value = Decimal(text) * 1000
    except InvalidOperation:
        raise PinPhaseError(f"{where}: {text!r} is not a number") from None
    if value != value.to_integral_value():
        raise PinPhaseError(f"{where}: {text} um is off the 1 nm grid")
    return int(value)


def lines(path):
    """(line number, text without comment, stripped) of each non-blank line of a file, or raise if missing."""
    path = Path(path)
    if not path.is_file():
        raise PinPhaseError(f"{path}: file not found")
    out = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        text = text.split("#", 1)[0].strip()
        if text:
            out.append((number, text))
    return out


NUM = r"-?\d+(?:\.\d+)?"
RECT = re.compile(rf"RECT\s+({NUM})\s+({NUM})\s+({NUM})\s+({NUM})\s*;")
# the statements each LEF block holds, by block; a line that matches none of its block's is an error
STATEMENTS = {
    "top": [r"VERSION\s+\S+\s*;", r"BUSBITCHARS\s+\"..\"\s*;", r"DIVIDERCHAR\s+\".\"\s*;", r"END\s+LIBRARY"],
    "propertydefinitions": [r"(LIBRARY|MACRO|PIN|LAYER|VIA|SITE)\s+\S+\s+(STRING|INTEGER|REAL)(\s+\S+)*\s*;"],
    "site": [r"CLASS\s+\S+\s*;", r"SYMMETRY(\s+(X|Y|R90))+\s*;", rf"SIZE\s+{NUM}\s+BY\s+{NUM}\s*;"],
    "macro": [r"CLASS\s+\S+(\s+\S+)?\s*;", rf"FOREIGN\s+\S+(\s+{NUM}\s+{NUM})?\s*;", r"SYMMETRY(\s+(X|Y|R90))+\s*;",
              r"SITE\s+\S+\s*;", r"PROPERTY\s+\S+\s+(\"[^\"]*\"|\S+)\s*;"],
    "pin": [r"DIRECTION\s+(INPUT|OUTPUT|INOUT)(\s+TRISTATE)?\s*;", r"USE\s+(SIGNAL|POWER|GROUND|CLOCK|ANALOG)\s*;",
            r"SHAPE\s+(ABUTMENT|RING|FEEDTHRU)\s*;", r"NETEXPR\s+\"[^\"]*\"\s*;", r"ANTENNAMODEL\s+OXIDE\d\s*;",
            rf"ANTENNA[A-Z]+\s+{NUM}(\s+LAYER\s+\S+)?\s*;"],
    "port": [r"LAYER\s+\S+\s*;", RECT.pattern],
    "obs": [r"LAYER\s+\S+\s*;", RECT.pattern],
}


def read_lef(path):
    """{macro: {"size": (w, h) nm, "pins": {pin: {"use": USE, "rects": [(x0, y0, x1, y1) nm on Metal1]}}}}."""
    macros, stack = {}, [("top", None)]
    macro = pin = layer = None
    for number, text in lines(path):
        where = f"{path}:{number}"
        kind, name = stack[-1]
        opener = re.fullmatch(r"(PROPERTYDEFINITIONS|SITE\s+(\S+)|MACRO\s+(\S+))", text) if kind == "top" else None
        if opener:
            word = text.split()[0]
            stack.append((word.lower(), text.split()[1] if len(text.split()) > 1 else None))
            if word == "MACRO":
                macro = macros.setdefault(text.split()[1], {"size": None, "pins": {}})
            continue
        if kind == "macro" and re.fullmatch(r"PIN\s+\S+", text):
            pin = macro["pins"].setdefault(text.split()[1], {"use": "SIGNAL", "rects": []})
            stack.append(("pin", text.split()[1]))
            continue
        if kind == "macro" and text == "OBS" or kind == "pin" and text == "PORT":
            stack.append((text.lower(), None))
            layer = None
            continue
        if kind != "top" and re.fullmatch(r"END(\s+\S+)?", text):
            closing = text.split()[1] if len(text.split()) > 1 else None
            if closing != (name if kind != "propertydefinitions" else "PROPERTYDEFINITIONS"):
                raise PinPhaseError(f"{where}: {text!r} does not close {kind} {name or ''}".rstrip())
            stack.pop()
            continue
        if kind == "macro" and re.fullmatch(rf"SIZE\s+{NUM}\s+BY\s+{NUM}\s*;", text):
            macro["size"] = (nm(text.split()[1], where), nm(text.split()[3], where))
            continue
        if kind == "macro" and re.fullmatch(rf"ORIGIN\s+{NUM}\s+{NUM}\s*;", text):
            if nm(text.split()[1], where) or nm(text.split()[2], where):
                raise PinPhaseError(f"{where}: ORIGIN other than 0 0 is not handled")
            continue
        if not any(re.fullmatch(p, text) for p in STATEMENTS[kind]):
            raise PinPhaseError(f"{where}: line not parsed in {kind} {name or ''}: {text!r}")
        if kind == "pin" and text.startswith("USE"):
            pin["use"] = text.split()[1]
        elif kind in ("port", "obs") and text.startswith("LAYER"):
            layer = text.split()[1]
        elif kind in ("port", "obs") and layer is None:
            raise PinPhaseError(f"{where}: RECT before any LAYER")
        elif kind == "port" and layer == METAL1:
            pin["rects"].append(tuple(nm(v, where) for v in RECT.fullmatch(text).groups()))
    if len(stack) != 1:
        raise PinPhaseError(f"{path}: ends inside {stack[-1][0]} {stack[-1][1] or ''}".rstrip())
    return macros


def track_pitches(path=MAKE_TRACKS):
    """(Metal1 y pitch, Metal2 x pitch) in um from the platform's make_tracks.tcl, each with offset 0, or raise."""
    found = {}
    for _, line in lines(path):
        m = re.fullmatch(r"make_tracks\s+(\S+)\s+-x_offset\s+(\S+)\s+-x_pitch\s+(\S+)\s+-y_offset\s+(\S+)"
                         r"\s+-y_pitch\s+(\S+)", line.strip())
        if not m:
            raise PinPhaseError(f"{path}: cannot read {line.strip()!r}")
        found[m.group(1)] = tuple(float(v) for v in m.group(2, 3, 4, 5))
    if "Metal1" not in found or "Metal2" not in found:
        raise PinPhaseError(f"{path}: no make_tracks line for Metal1 and Metal2")
    if found["Metal1"][2] != 0 or found["Metal2"][0] != 0:
        raise PinPhaseError(f"{path}: Metal1 y or Metal2 x tracks have an offset; the pin counts take them at 0")
    return found["Metal1"][3], found["Metal2"][1]


def via1_pads(tech):
    """{via name: Metal1 pad (x0, y0, x1, y1) nm} of the single-cut Via1 vias VIA1 in a tech LEF, each required."""
    text = lines(tech)
    defs = {}
    for i, (number, line) in enumerate(text):
        head = re.fullmatch(r"VIA\s+(\S+)(\s+DEFAULT)?", line, re.IGNORECASE)
        if not head or head.group(1) not in VIA1:
            continue
        layers, layer = {}, None
        for number, body in text[i + 1:]:
            where = f"{tech}:{number}"
            if re.fullmatch(rf"END\s+{re.escape(head.group(1))}", body):
                break
            if re.fullmatch(r"LAYER\s+\S+\s*;", body):
                layer = body.split()[1]
            elif RECT.fullmatch(body) and layer:
                layers.setdefault(layer, []).append(tuple(nm(v, where) for v in RECT.fullmatch(body).groups()))
            elif not re.fullmatch(rf"RESISTANCE\s+{NUM}\s*;", body):
                raise PinPhaseError(f"{where}: line not parsed in via {head.group(1)}: {body!r}")
        else:
            raise PinPhaseError(f"{tech}: via {head.group(1)} has no END")
        if len(layers.get("Via1", [])) != 1 or len(layers.get(METAL1, [])) != 1:
            raise PinPhaseError(f"{tech}: via {head.group(1)} is not one Via1 cut with one Metal1 pad")
        defs[head.group(1)] = {k: sorted(v) for k, v in layers.items()}
    missing = [v for v in VIA1 if v not in defs]
    if missing:
        raise PinPhaseError(f"{tech}: no Via1 definition {', '.join(missing)}")
    return {name: defs[name][METAL1][0] for name in VIA1}, defs


def same_via1(tech, kit_tech):
    """The Via1 pads of tech, after checking that kit_tech defines the same single-cut Via1 vias."""
    pads, defs = via1_pads(tech)
    _, kit = via1_pads(kit_tech)
    differ = [v for v in VIA1 if defs[v] != kit[v]]
    if differ:
        raise PinPhaseError(f"{tech} and {kit_tech} define {', '.join(differ)} differently")
    return pads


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


def pin_region(macros, cell, pin, lef="LEF"):
    """The merged Metal1 region of a signal pin, or raise if the macro, the pin or its Metal1 is missing."""
    if cell not in macros:
        raise PinPhaseError(f"{lef}: no macro {cell}")
    pins = macros[cell]["pins"]
    if pin not in pins:
        raise PinPhaseError(f"{lef}: macro {cell} has no pin {pin}")
    if not pins[pin]["rects"]:
        raise PinPhaseError(f"{lef}: pin {cell}/{pin} has no Metal1 PORT rect")
    return db.Region([db.Box(*r) for r in pins[pin]["rects"]]).merged()


def signal_pins(macros, cell, lef="LEF"):
    """The USE SIGNAL pin names of a macro, in LEF order, or raise if the macro is missing or has none."""
    if cell not in macros:
        raise PinPhaseError(f"{lef}: no macro {cell}")
    names = [p for p, v in macros[cell]["pins"].items() if v["use"] == "SIGNAL"]
    if not names:
        raise PinPhaseError(f"{lef}: macro {cell} has no signal pin")
    return names


def placed(region, size, orient, mirror, dx, dy):
    """The pin region of a cell of size (w, h) placed with its lower left at (dx, dy) in orient, x-mirrored or not."""
    w, h = size
    t = db.Trans(dx, dy)
    if orient == "FS":
        t = t * db.Trans(db.Trans.M0, 0, h)
    if mirror:
        t = t * db.Trans(db.Trans.M90, w, 0)
    return region.transformed(t)


def lands(region, pads, pitch):
    """True if a pad centred on some track crossing (x on a multiple of pitch x, y of pitch y) lies inside region."""
    py, px = pitch
    box = region.bbox()
    for x in range(-(-box.left // px) * px, box.right + 1, px):
        for y in range(-(-box.bottom // py) * py, box.top + 1, py):
            for pad in pads:
                if (db.Region(db.Box(*pad).moved(x, y)) - region).is_empty():
                    return True
    return False


def count(region, size, pads, block):
    """(placements with a pad on a track crossing, placements counted) of one pin over the block's phases."""
    pairs, xphase, pitch = block
    pads = sorted(set(pads.values()))
    hits = total = 0
    for dy, orient in pairs:
        for dx in xphase:
            for mirror in (False, True):
                total += 1
                hits += lands(placed(region, size, orient, mirror, dx, dy), pads, pitch)
    return hits, total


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


def markdown(rows, def_path, run, block):
    """The report text."""
    pairs, xphase, pitch = block
    out = ["# Pin phases of the central cells", "",
           f"Generated by `python -m inskew.pinphase --report {_shown(def_path)} --run ...` from the DEF "
           f"`{_shown(def_path)}` ({run}); do not edit.", "",
           f"Phases: {len(pairs)} row phases (row y origin modulo the Metal1 y pitch {pitch[0] / 1000:g} um, with its "
           f"orientation) times {len(xphase)} site phases (site x origin modulo the Metal2 x pitch "
           f"{pitch[1] / 1000:g} um); each counted twice, in the row's orientation (N, FS) and x-mirrored (FN, S), "
           f"so {2 * len(pairs) * len(xphase)} placements per pin. A placement scores if a whole Metal1 pad of a "
           f"single-cut Via1 ({', '.join(VIA1)}, read from {TECH_LEF}, the same as the kit's "
           f"{_shown(KIT_TECH_LEF)}) centred on a Metal1 x Metal2 track crossing lies inside the pin (the union of its "
           f"Metal1 PORT rects). Inskew pins from the committed lef/CELL.lef, kit pins from {_shown(KIT_LEF)}.", "",
           f"Row phases (y nm, orientation): {', '.join(f'{y} {o}' for y, o in pairs)}; "
           f"site phases (x nm): {', '.join(str(x) for x in xphase)}.", "",
           "| cell | pin | share (%) | placements | kit cell | kit pin share (%) | kit placements |",
           "|---|---|---|---|---|---|---|"]
    for cell, pin, h, t, kit, kh, kt in rows:
        out.append(f"| {cell} | {pin} | {share(h, t)} | {t} | {kit} | {share(kh, kt)} | {kt} |")
    low = misses(rows)
    out += ["", "Below the kit cell's pin: " + (", ".join(f"{r[0]} {r[1]}" for r in low) if low else "none") + "."]
    return "\n".join(out) + "\n"


def _shown(path):
    """The path relative to the repository when inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def git_run():
    """The run as the project's other reports name it: the commit of the tracked files (inskew.study.run.commit)."""
    from inskew.study import run
    return f"commit {run.commit()}, the working tree the block was built from"


def main(argv=None):
    """Print the pin-phase table of a DEF (with --report also write docs/pin-phase-central.md); 1 if a pin is low."""
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("def_path", metavar="DEF", nargs="?", default=str(DEF), help=f"default {_shown(DEF)}")
    parser.add_argument("--report", action="store_true", help=f"write {_shown(REPORT)}")
    parser.add_argument("--run", help="the run or commit that made the DEF (default: read from git)")
    args = parser.parse_args(argv)
    try:
        block = phases(args.def_path)
        rows = table(args.def_path)
        if args.report:
            REPORT.write_text(markdown(rows, args.def_path, args.run or git_run(), block))
            print(f"pinphase: wrote {_shown(REPORT)}")
    except PinPhaseError as err:
        print(f"pinphase: {err}", file=sys.stderr)
        return 1
    for cell, pin, h, t, kit, kh, kt in rows:
        print(f"{cell:13} {pin:2} {share(h, t):>5} % of {t}   {kit} {pin} {share(kh, kt):>5} % of {kt}")
    low = misses(rows)
    print("below the kit cell's pin: " + (", ".join(f"{r[0]} {r[1]}" for r in low) if low else "none"))
    return 1 if low else 0


if __name__ == "__main__":
    sys.exit(main())
