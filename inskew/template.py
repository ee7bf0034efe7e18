"""Row template from the kit."""
import argparse
import os
import re
import sys
import tomllib
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db

from inskew.kit import error_exit
from inskew.repo import ROOT

TEMPLATE = ROOT / "cells" / "template.toml"
KIT = "ihp-sg13g2"
CELL = "sg13g2_inv_1"
FILES = {
    "lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    "tech": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "gds": "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    "lyp": "libs.tech/klayout/tech/sg13g2.lyp",
}
NOTES = {"versions": "versions.txt", "release": "libs.ref/sg13g2_stdcell/doc/ReleaseNotes.txt"}
# each drawn layer's kit entry
LAYERS = {
    "Activ": "Activ.drawing", "GatPoly": "GatPoly.drawing", "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing", "Metal1.pin": "Metal1.pin", "Metal1.text": "Metal1.text",
    "pSD": "pSD.drawing", "NWell": "NWell.drawing", "prBoundary": "prBoundary.boundary",
    "Via1": "Via1.drawing", "Metal2": "Metal2.drawing",
}
NUMBERS = ("site_width", "site_height", "nwell_overhang", "psd_overhang",
           "cont_size", "cont_pitch", "cont_x0", "grid_x", "grid_y")
MAY_BE_ZERO = ("nwell_overhang", "psd_overhang", "cont_x0")
RANGES = ("vss_rail", "vdd_rail", "nwell_y", "psd_tap_y", "psd_pmos_y",
          "ptap_activ_y", "ntap_activ_y", "ptap_cont_y", "ntap_cont_y")


class TemplateError(Exception):
    """A kit file or template file that is missing, garbled or not as the template expects."""


def kit_files(pdk_root=None, kit=KIT):
    """{key: path} of the kit files read, or raise TemplateError naming the one missing."""
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise TemplateError("PDK_ROOT is not set; it must name the folder that holds the ihp-sg13g2 kit")
    kit_dir = Path(root) / kit
    if not kit_dir.is_dir():
        raise TemplateError(f"{kit_dir}: kit folder not found (PDK_ROOT={root}, kit {kit})")
    paths = {key: kit_dir / rel for key, rel in FILES.items()}
    for key, path in paths.items():
        if not path.is_file():
            raise TemplateError(f"{path}: kit file not found")
    paths.update({key: kit_dir / rel for key, rel in NOTES.items()})
    paths["kit"] = kit_dir
    return paths


def read_layers(lyp):
    """{layer name: (layer, datatype)} from the kit's .lyp file."""
    try:
        tree = ET.parse(lyp)
    except ET.ParseError as err:
        raise TemplateError(f"{lyp}: not valid XML: {err}") from err
    found = {}
    for prop in tree.iter("properties"):
        name, source = prop.findtext("name"), prop.findtext("source")
        if name and source:
            found.setdefault(name.strip(), source.strip())
    layers = {}
    for ours, theirs in LAYERS.items():
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", found.get(theirs, ""))
        if not match:
            raise TemplateError(f"{lyp}: no layer entry {theirs!r} with a source l/d")
        layers[ours] = (int(match.group(1)), int(match.group(2)))
    return layers


def _block(text, start, end, what, path):
    """The text between a start line and its END line."""
    match = re.search(rf"^\s*{start}\s*$(.*?)^\s*END\s+{end}\s*$", text, re.M | re.S)
    if not match:
        raise TemplateError(f"{path}: no {what}")
    return match.group(1)


def _number(text, pattern, what, path):
    """The number a LEF keyword pattern captures."""
    match = re.search(pattern, text)
    if not match:
        raise TemplateError(f"{path}: no {what}")
    return float(match.group(1))


def read_lef(path, cell=CELL):
    """The site, the cell size and the full-width rails of cell in the kit's LEF."""
    text = Path(path).read_text()

    # read the site and cell size
    site = _block(text, r"SITE\s+CoreSite", "CoreSite", "SITE CoreSite", path)
    size = re.search(r"SIZE\s+([-\d.]+)\s+BY\s+([-\d.]+)\s*;", site)
    if not size:
        raise TemplateError(f"{path}: SITE CoreSite has no SIZE")
    macro = _block(text, rf"MACRO\s+{cell}", cell, f"MACRO {cell}", path)
    cell_size = re.search(r"^\s*SIZE\s+([-\d.]+)\s+BY\s+([-\d.]+)\s*;", macro, re.M)
    if not cell_size:
        raise TemplateError(f"{path}: MACRO {cell} has no SIZE")
    width = float(cell_size.group(1))
    values = {"site_name": "CoreSite", "site_width": float(size.group(1)), "site_height": float(size.group(2)),
              "cell_width": width, "cell_height": float(cell_size.group(2))}

    # read the full-width rails
    for pin, key in (("VSS", "vss_rail"), ("VDD", "vdd_rail")):
        body = _block(macro, rf"PIN\s+{pin}", pin, f"PIN {pin} in MACRO {cell}", path)
        rails = []
        for layer, rects in re.findall(r"LAYER\s+(\S+)\s*;((?:\s*RECT[^;]*;)+)", body):
            for rect in re.findall(r"RECT\s+([-\d.\s]+);", rects):
                x0, y0, x1, y1 = (float(v) for v in rect.split())
                if layer == "Metal1" and x0 == 0 and x1 == width:
                    rails.append([y0, y1])
        if len(rails) != 1:
            raise TemplateError(f"{path}: PIN {pin} of {cell} has {len(rails)} full-width Metal1 RECTs, not 1")
        values[key] = rails[0]
    return values


def read_tech(path):
    """The routing grid: x from the Metal2 PITCH, y from the Metal1 PITCH."""
    text = Path(path).read_text()
    pitch = r"^\s*PITCH\s+([\d.]+)\s*;"
    grid_x = _number(_block(text, r"LAYER\s+Metal2", "Metal2", "LAYER Metal2", path), re.compile(pitch, re.M),
                     "PITCH in LAYER Metal2", path)
    grid_y = _number(_block(text, r"LAYER\s+Metal1", "Metal1", "LAYER Metal1", path), re.compile(pitch, re.M),
                     "PITCH in LAYER Metal1", path)
    return {"grid_x": grid_x, "grid_y": grid_y}


def _boxes(layout, cell, layer):
    """The merged shapes of one layer of cell, flat, as boxes in um."""
    index = layout.find_layer(*layer)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    boxes = []
    for poly in region.merged().each():
        if not poly.is_box():
            raise TemplateError(f"{cell.name}: a shape on {layer[0]}/{layer[1]} is not a rectangle")
        box = poly.bbox().to_dtype(layout.dbu)
        boxes.append([round(v, 4) for v in (box.left, box.bottom, box.right, box.top)])
    return sorted(boxes, key=lambda b: (b[1], b[0]))


def _overhang(boxes, width, what, name):
    """The x overhang of boxes past the cell sides, one value on both sides."""
    sides = {round(-b[0], 4) for b in boxes} | {round(b[2] - width, 4) for b in boxes}
    if len(sides) != 1:
        raise TemplateError(f"{name}: {what} overhangs the cell sides by {sorted(sides)} um, not one value")
    return sides.pop()


def read_gds(path, layers, width, height, rails, cell=CELL):
    """The NWell, pSD, tap Activ and tap Cont figures of cell in the kit's GDS, in um."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise TemplateError(f"{path}: cannot read GDS: {err}") from err
    top = layout.cell(cell)
    if top is None:
        raise TemplateError(f"{path}: no cell {cell}")
    name = f"{path}: {cell}"

    # check the boundary
    bound = _boxes(layout, top, layers["prBoundary"])
    if len(bound) != 1 or bound[0][0] != 0 or bound[0][1] != 0:
        raise TemplateError(f"{name}: needs one prBoundary box at the origin, has {bound}")
    if bound[0][2:] != [width, height]:
        raise TemplateError(f"{name}: prBoundary {bound[0][2]} x {bound[0][3]} differs from the LEF SIZE "
                            f"{width} BY {height}")

    # read the NWell and pSD
    nwell = _boxes(layout, top, layers["NWell"])
    if len(nwell) != 1:
        raise TemplateError(f"{name}: needs one NWell box, has {len(nwell)}")
    psd = _boxes(layout, top, layers["pSD"])
    if len(psd) != 2:
        raise TemplateError(f"{name}: needs two pSD strips, has {len(psd)}")
    values = {"nwell_y": nwell[0][1::2], "nwell_overhang": _overhang(nwell, width, "NWell", name),
              "psd_tap_y": psd[0][1::2], "psd_pmos_y": psd[1][1::2],
              "psd_overhang": _overhang(psd, width, "pSD", name)}

    # read each tap and its contact row
    activ = _boxes(layout, top, layers["Activ"])
    conts = _boxes(layout, top, layers["Cont"])
    sizes, xs = set(), set()
    for tap, rail in (("ptap", rails["vss_rail"]), ("ntap", rails["vdd_rail"])):
        under = [b for b in activ if b[1] < rail[1] and b[3] > rail[0]]
        if len(under) != 1:
            raise TemplateError(f"{name}: needs one {tap} Activ under the rail y {rail}, has {len(under)}")
        box = under[0]
        if box[0] != 0 or box[2] != width:
            raise TemplateError(f"{name}: {tap} Activ x {box[0]}..{box[2]} is not the full cell width")
        inside = [c for c in conts if c[0] >= box[0] and c[2] <= box[2] and c[1] >= box[1] and c[3] <= box[3]]
        if not inside:
            raise TemplateError(f"{name}: no Cont in the {tap} Activ")
        ys = {(c[1], c[3]) for c in inside}
        if len(ys) != 1:
            raise TemplateError(f"{name}: {tap} contacts are not in one row: y {sorted(ys)}")
        sizes |= {(round(c[2] - c[0], 4), round(c[3] - c[1], 4)) for c in inside}
        xs.add(tuple(sorted(c[0] for c in inside)))
        values[f"{tap}_activ_y"] = box[1::2]
        values[f"{tap}_cont_y"] = list(ys.pop())

    # check the contacts share size and pitch
    if len(sizes) != 1 or len(set(next(iter(sizes)))) != 1:
        raise TemplateError(f"{name}: tap contacts are not squares of one size: {sorted(sizes)}")
    if len(xs) != 1:
        raise TemplateError(f"{name}: ptap and ntap contacts sit at different x: {sorted(xs)}")
    xs = xs.pop()
    steps = {round(b - a, 4) for a, b in zip(xs, xs[1:])}
    if len(steps) != 1:
        raise TemplateError(f"{name}: tap contacts x {list(xs)} have no single pitch")
    values.update(cont_size=sizes.pop()[0], cont_pitch=steps.pop(), cont_x0=xs[0])
    return values


def _kit_version(paths):
    """The kit version and stdcell revision, where the kit states them."""
    notes = []
    versions = paths["versions"]
    kit_line = None
    if versions.is_file():
        for line in versions.read_text().splitlines():
            if re.match(r"(ihp-sg13g2|sg13g2|pdk)\b", line.strip(), re.I):
                kit_line = line.strip()
    notes.append(f"kit version {kit_line} ({NOTES['versions']})" if kit_line else
                 f"kit version: not stated ({NOTES['versions']} lists tool versions only)"
                 if versions.is_file() else f"kit version: not stated (no {NOTES['versions']})")
    release = paths["release"]
    match = re.search(r"^Revision\s*:\s*(\S+)", release.read_text(), re.M) if release.is_file() else None
    if match:
        notes.append(f"sg13g2_stdcell {match.group(1)} ({NOTES['release']})")
    return notes


def read(pdk_root=None, kit=KIT):
    """(values, header notes) read from the kit."""
    paths = kit_files(pdk_root, kit)
    layers = read_layers(paths["lyp"])
    values = read_lef(paths["lef"])
    values.update(read_tech(paths["tech"]))
    if values["cell_height"] != values["site_height"]:
        raise TemplateError(f"{paths['lef']}: {CELL} height {values['cell_height']} is not the site height")
    values.update(read_gds(paths["gds"], layers, values["cell_width"], values["cell_height"], values))
    values["layers"] = layers
    return values, _kit_version(paths)


def _num(value):
    """A float in TOML, to 1 nm."""
    return repr(round(float(value), 3))


def render(values, notes):
    """The text of cells/template.toml, each value under its source."""
    lef, tech, gds, lyp = (FILES[k] for k in ("lef", "tech", "gds", "lyp"))
    inv = f"{gds} cell {CELL}"
    rows = [
        ("site_name", f"SITE CoreSite, {lef}"),
        ("site_width", f"SITE CoreSite SIZE (x), {lef}"),
        ("site_height", f"SITE CoreSite SIZE (y), {lef}"),
        ("vss_rail", f"MACRO {CELL} PIN VSS, the full-width Metal1 RECT (y), {lef}"),
        ("vdd_rail", f"MACRO {CELL} PIN VDD, the full-width Metal1 RECT (y), {lef}"),
        ("nwell_y", f"NWell box (y), {inv}"),
        ("nwell_overhang", f"NWell box past each cell side (prBoundary), {inv}"),
        ("psd_tap_y", f"lower pSD strip, over the ptap (y), {inv}"),
        ("psd_pmos_y", f"upper pSD strip, over the PMOS (y), {inv}"),
        ("psd_overhang", f"both pSD strips past each cell side (prBoundary), {inv}"),
        ("ptap_activ_y", f"Activ under the VSS rail, full cell width (y), {inv}"),
        ("ntap_activ_y", f"Activ under the VDD rail, full cell width (y), {inv}"),
        ("cont_size", f"Cont squares in the tap Activ (side), {inv}"),
        ("cont_pitch", f"Cont squares in the tap Activ (x step), {inv}"),
        ("cont_x0", f"first Cont square in the tap Activ (left edge x), {inv}"),
        ("ptap_cont_y", f"Cont row in the ptap Activ (y), {inv}"),
        ("ntap_cont_y", f"Cont row in the ntap Activ (y), {inv}"),
        ("grid_x", f"routing grid x pitch: LAYER Metal2 PITCH, {tech}"),
        ("grid_y", f"routing grid y pitch: LAYER Metal1 PITCH, {tech}"),
    ]
    lines = [f"# Generated by inskew/template.py from the {KIT} kit ($PDK_ROOT/{KIT}) files",
             f"#   {lef}, {tech},", f"#   {gds}, {lyp};",
             *(f"#   {note};" for note in notes),
             "# do not edit; run make template.",
             "# Lengths in um from the cell's lower-left origin (y 0 is the VSS rail centre line).", ""]
    for key, source in rows:
        value = values[key]
        text = f'"{value}"' if isinstance(value, str) else (
            f"[{_num(value[0])}, {_num(value[1])}]" if isinstance(value, list) else _num(value))
        lines += [f"# {source}", f"{key} = {text}"]
    lines += ["", f"# GDS layer and datatype of each layer Inskew draws, by kit name, from {lyp}", "[layers]"]
    for ours, theirs in LAYERS.items():
        layer, datatype = values["layers"][ours]
        lines.append(f'"{ours}" = [{layer}, {datatype}]  # {theirs}')
    return "\n".join(lines) + "\n"


def write(path=TEMPLATE, pdk_root=None, kit=KIT):
    """Read the kit, write the template file and return it loaded."""
    values, notes = read(pdk_root, kit)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(render(values, notes))
    return load(path)


def load(path=TEMPLATE):
    """The template as a dict, or raise TemplateError."""
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"{path}: template file not found (run make template)")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise TemplateError(f"{path}: not valid TOML: {err}") from err
    if not isinstance(table.get("site_name"), str):
        raise TemplateError(f"{path}: needs a string 'site_name'")
    for key in NUMBERS:
        value = table.get(key)
        if not isinstance(value, float) or value < 0 or (value == 0 and key not in MAY_BE_ZERO):
            raise TemplateError(f"{path}: {key} must be a positive number in um, not {value!r}")
    for key in RANGES:
        value = table.get(key)
        if (not isinstance(value, list) or len(value) != 2 or not all(isinstance(v, float) for v in value)
                or value[0] >= value[1]):
            raise TemplateError(f"{path}: {key} must be [low, high] in um with low < high, not {value!r}")
    layers = table.get("layers")
    if not isinstance(layers, dict):
        raise TemplateError(f"{path}: needs a [layers] table")
    for name in LAYERS:
        value = layers.get(name)
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) and v >= 0 for v in value)):
            raise TemplateError(f"{path}: [layers] {name} must be [layer, datatype], not {value!r}")
        layers[name] = tuple(value)
    return table


def main(argv=None):
    """Write cells/template.toml (or the path given) from the kit under $PDK_ROOT."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(TEMPLATE), help="template file to write")
    args = parser.parse_args(argv)
    try:
        write(args.out)
    except TemplateError as err:
        return error_exit("template", err, 1)
    print(f"template: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
