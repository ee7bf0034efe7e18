"""Kit readers and pin access counts."""
import json
import os
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
KIT_TECH_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
TECH_LEF = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
# the block's routing tracks
MAKE_TRACKS = TECH_LEF.parents[1] / "make_tracks.tcl"
RULES_JSON = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
# the magic setup that signoff extract starts magic with
MAGICRC = KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
# the single-cut Via1 vias (not Via1_DC*)
VIA1 = ("Via1_XX", "Via1_XX_s", "Via1_XY", "Via1_XY_s", "Via1_YX", "Via1_YX_s", "Via1_YY", "Via1_YY_s", "Via1_s")
# each cell's nearest kit cell
# The kit has no clock buffer, so isk_clkbuf_4 is paired with sg13g2_buf_4.
PAIRS = (("isk_inv_1", "sg13g2_inv_1"), ("isk_inv_4", "sg13g2_inv_4"), ("isk_buf_4", "sg13g2_buf_4"),
         ("isk_clkbuf_4", "sg13g2_buf_4"))
METAL1, METAL2 = "Metal1", "Metal2"


class KitError(Exception):
    """A kit file that is missing or that its reader cannot read, or a rule, macro or pin not in it."""


# tell a missing or broken kit from other errors
def kit_root():
    """The folder $PDK_ROOT names, or the one the kit paths default to when it is unset."""
    return os.environ.get("PDK_ROOT") or str(KIT.parent)


def missing(path):
    """A KitError for a file or folder of the kit that is not there, naming PDK_ROOT."""
    return KitError(f"{path}: not found (PDK_ROOT={kit_root()})")


def failure(err):
    """The one line that names PDK_ROOT and the kit file an error comes from, or None for another error.

    The error comes from the kit where its message names a path inside $PDK_ROOT that is not there, or where it
    begins with a path inside $PDK_ROOT (a reader's "PATH: what is wrong")."""
    root = kit_root()
    text = str(err).strip()
    inside = {str(Path(root)), str(Path(root).resolve())}
    found = [p.rstrip(".") for r in inside
             for p in re.findall(rf"(?<![^\s'\"(=])({re.escape(r)}(?:/[^\s:'\",;()]*)*)(?![^\s/:'\",;()])", text)]

    # name the first path that is not there
    for path in found:
        if not Path(path).exists():
            return f"{path}: not found (PDK_ROOT={root})"

    # keep a broken file's message, on one line
    if any(text.startswith(f"{p}:") for p in found):
        line = text.splitlines()[0]
        return line if f"PDK_ROOT={root}" in line else f"{line} (PDK_ROOT={root})"
    return None


def error_exit(command, err, status, prefix=None):
    """Print an error on stderr and return the exit status: 2 for a kit error, on one line, else status.

    A kit error prints as "COMMAND: PATH: ... (PDK_ROOT=...)"; another error prints prefix (default "COMMAND: ")
    and its message."""
    line = failure(err)
    if line:
        print(f"{command}: {line}", file=sys.stderr)
        return 2
    print(f"{f'{command}: ' if prefix is None else prefix}{err}", file=sys.stderr)
    return status


def system_exit(command, err):
    """The SystemExit that a command raises for an error: status 2 after its kit line, else "COMMAND: error"."""
    line = failure(err)
    if line:
        print(f"{command}: {line}", file=sys.stderr)
        return SystemExit(2)
    return SystemExit(f"{command}: {err}")


# read the rule values
def kit_rules(path=None):
    """The kit's DRC rule values in um by name, from its KLayout tech JSON."""
    path = Path(RULES_JSON if path is None else path)
    if not path.is_file():
        raise KitError(f"{path}: the kit's rule values are not there (PDK_ROOT={os.environ.get('PDK_ROOT')})")
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as err:
        raise KitError(f"{path}: no \"drc_rules\" table read: {err}") from None


def rule(name, rules=None, path=None):
    """One rule value in um, or raise KitError."""
    rules = kit_rules(path) if rules is None else rules
    if name not in rules:
        raise KitError(f"{path or RULES_JSON}: no rule {name} in drc_rules")
    return float(rules[name])


# read the LEF and track files
def nm(text, where):
    """A LEF length in um as whole nm, or raise KitError if off the 1 nm grid."""
    try:
        value = Decimal(text) * 1000
    except InvalidOperation:
        raise KitError(f"{where}: {text!r} is not a number") from None
    if value != value.to_integral_value():
        raise KitError(f"{where}: {text} um is off the 1 nm grid")
    return int(value)


def lines(path):
    """(line number, text) of each non-blank line, comments stripped."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: file not found")
    out = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        text = text.split("#", 1)[0].strip()
        if text:
            out.append((number, text))
    return out


NUM = r"-?\d+(?:\.\d+)?"
RECT = re.compile(rf"RECT\s+({NUM})\s+({NUM})\s+({NUM})\s+({NUM})\s*;")
# the statements of each LEF block
# A line that matches none of its block's statements is an error rather than skipped.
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
    """{macro: {"size": (w, h), "pins": {pin: {"use", "rects"}}}} in nm, Metal1 rects only."""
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
                raise KitError(f"{where}: {text!r} does not close {kind} {name or ''}".rstrip())
            stack.pop()
            continue
        if kind == "macro" and re.fullmatch(rf"SIZE\s+{NUM}\s+BY\s+{NUM}\s*;", text):
            macro["size"] = (nm(text.split()[1], where), nm(text.split()[3], where))
            continue
        if kind == "macro" and re.fullmatch(rf"ORIGIN\s+{NUM}\s+{NUM}\s*;", text):
            if nm(text.split()[1], where) or nm(text.split()[2], where):
                raise KitError(f"{where}: ORIGIN other than 0 0 is not handled")
            continue
        if not any(re.fullmatch(p, text) for p in STATEMENTS[kind]):
            raise KitError(f"{where}: line not parsed in {kind} {name or ''}: {text!r}")
        if kind == "pin" and text.startswith("USE"):
            pin["use"] = text.split()[1]
        elif kind in ("port", "obs") and text.startswith("LAYER"):
            layer = text.split()[1]
        elif kind in ("port", "obs") and layer is None:
            raise KitError(f"{where}: RECT before any LAYER")
        elif kind == "port" and layer == METAL1:
            pin["rects"].append(tuple(nm(v, where) for v in RECT.fullmatch(text).groups()))
    if len(stack) != 1:
        raise KitError(f"{path}: ends inside {stack[-1][0]} {stack[-1][1] or ''}".rstrip())
    return macros


def track_pitches(path=MAKE_TRACKS):
    """(Metal1 y pitch, Metal2 x pitch) in um from make_tracks.tcl, each at offset 0."""
    found = {}
    for _, line in lines(path):
        m = re.fullmatch(r"make_tracks\s+(\S+)\s+-x_offset\s+(\S+)\s+-x_pitch\s+(\S+)\s+-y_offset\s+(\S+)"
                         r"\s+-y_pitch\s+(\S+)", line.strip())
        if not m:
            raise KitError(f"{path}: cannot read {line.strip()!r}")
        found[m.group(1)] = tuple(float(v) for v in m.group(2, 3, 4, 5))
    if "Metal1" not in found or "Metal2" not in found:
        raise KitError(f"{path}: no make_tracks line for Metal1 and Metal2")
    if found["Metal1"][2] != 0 or found["Metal2"][0] != 0:
        raise KitError(f"{path}: Metal1 y or Metal2 x tracks have an offset; the pin counts take them at 0")
    return found["Metal1"][3], found["Metal2"][1]


def via1_pads(tech):
    """({via: Metal1 pad in nm}, {via: {layer: rects}}) of every via in VIA1."""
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
                raise KitError(f"{where}: line not parsed in via {head.group(1)}: {body!r}")
        else:
            raise KitError(f"{tech}: via {head.group(1)} has no END")
        if len(layers.get("Via1", [])) != 1 or len(layers.get(METAL1, [])) != 1:
            raise KitError(f"{tech}: via {head.group(1)} is not one Via1 cut with one Metal1 pad")
        defs[head.group(1)] = {k: sorted(v) for k, v in layers.items()}
    missing = [v for v in VIA1 if v not in defs]
    if missing:
        raise KitError(f"{tech}: no Via1 definition {', '.join(missing)}")
    return {name: defs[name][METAL1][0] for name in VIA1}, defs


def same_via1(tech, kit_tech):
    """The Via1 pads of tech, checked to be the same in kit_tech."""
    pads, defs = via1_pads(tech)
    _, kit = via1_pads(kit_tech)
    differ = [v for v in VIA1 if defs[v] != kit[v]]
    if differ:
        raise KitError(f"{tech} and {kit_tech} define {', '.join(differ)} differently")
    return pads


def pin_region(macros, cell, pin, lef="LEF"):
    """The merged Metal1 region of a signal pin, or raise KitError."""
    if cell not in macros:
        raise KitError(f"{lef}: no macro {cell}")
    pins = macros[cell]["pins"]
    if pin not in pins:
        raise KitError(f"{lef}: macro {cell} has no pin {pin}")
    if not pins[pin]["rects"]:
        raise KitError(f"{lef}: pin {cell}/{pin} has no Metal1 PORT rect")
    return db.Region([db.Box(*r) for r in pins[pin]["rects"]]).merged()


# count Via1 access on the tracks
def placed(region, size, orient, mirror, dx, dy):
    """The pin region of a cell placed at (dx, dy) in orient, x-mirrored or not."""
    w, h = size
    t = db.Trans(dx, dy)
    if orient == "FS":
        t = t * db.Trans(db.Trans.M0, 0, h)
    if mirror:
        t = t * db.Trans(db.Trans.M90, w, 0)
    return region.transformed(t)


def lands(region, pads, pitch):
    """True if a pad centred on some track crossing lies inside region."""
    py, px = pitch
    box = region.bbox()
    for x in range(-(-box.left // px) * px, box.right + 1, px):
        for y in range(-(-box.bottom // py) * py, box.top + 1, py):
            for pad in pads:
                if (db.Region(db.Box(*pad).moved(x, y)) - region).is_empty():
                    return True
    return False


def count(region, size, pads, block):
    """(placements with access, placements) of one pin over the block's phases."""
    pairs, xphase, pitch = block
    pads = sorted(set(pads.values()))
    hits = total = 0
    for dy, orient in pairs:
        for dx in xphase:
            for mirror in (False, True):
                total += 1
                hits += lands(placed(region, size, orient, mirror, dx, dy), pads, pitch)
    return hits, total

