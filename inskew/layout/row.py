"""Row cell drawing."""
import math
import os
import sys
import time
from functools import lru_cache
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db

from inskew import kit, sizing, template
from inskew.kit import PAIRS, kit_rules, rule
from inskew.repo import ROOT, shown


# the kit's rule values by name
RULES = {
    "NW_D": "NW_d",            # NW.d: NWell space to N+Activ
    "NW_C": "NW_c",            # NW.c: NWell enclosure of P+Activ
    "PSD_D1": "pSD_d1",        # pSD.d1: pSD space to N+Activ in NWell
    "PSD_J": "pSD_j",          # pSD.j: pSD space to an NFET gate
    "M1_SPACE": "M1_b",        # M1.b: Metal1 space
    "M1_WIDE_SPACE": "M1_e",   # M1.e: Metal1 space of a long parallel run
    "M1_WIDE_RUN": "M1_e_cr",  # M1.e: parallel run where it applies
    "M1_END": "M1_c1",         # M1.c1: Metal1 endcap over Cont
    "CONT": "Cnt_a",           # Cnt.a: Cont size
    "POLY_ENC": "Cnt_d",       # Cnt.d: GatPoly enclosure of Cont
    "ACT_SPACE": "Act_b",      # Act.b: Activ space between stages
}
# the other values read from the kit and the platform
READ = ("TRACK_Y", "TRACK_X", "VIA1_PADS", "VIA1_SHORT", "VIA1_LONG", "BAND_H")

# SG13_dev nmos and pmos PCell geometry (um)
SD_PITCH = 0.51      # source/drain strip pitch
SD_X0 = 0.07         # first source/drain strip, into Activ
SD_W = 0.16          # source/drain strip width
GATE_X0 = 0.34       # first gate, into Activ
GATE_L = 0.13        # gate length of every device
ACT_END = 0.81       # Activ width of one finger
PCELL_PSD = 0.30     # pmos pSD past its Activ's ends
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")


@lru_cache(maxsize=None)
def kit_values():
    """The kit's rule values, the platform's tracks and the kit's Via1 pads, read once a process."""
    # read the kit's rule values
    rules = kit_rules()
    values = {name: rule(kit_name, rules) for name, kit_name in RULES.items()}

    # read the platform's tracks and the kit's Via1 pads
    values["TRACK_Y"], values["TRACK_X"] = kit.track_pitches()
    pads = values["VIA1_PADS"] = kit.via1_pads(kit.KIT_TECH_LEF)[0]
    values["VIA1_SHORT"] = min(min(p[2] - p[0], p[3] - p[1]) for p in pads.values()) / 1000  # 0.21: narrow side
    values["VIA1_LONG"] = max(max(p[2] - p[0], p[3] - p[1]) for p in pads.values()) / 1000   # 0.29: long side

    # band of a poly contact's Metal1, a drain bar or an inner wire
    values["BAND_H"] = round(values["CONT"] + 2 * values["M1_END"], 3)
    return SimpleNamespace(**values)


# A module's own code does not reach its __getattr__, so the functions below call kit_values() and out_width().
def __getattr__(name):
    """A value read from the kit as a module attribute (row.M1_SPACE, row.OUT_W), read on first use."""
    if name == "OUT_W":
        return out_width()
    if name in RULES or name in READ:
        return getattr(kit_values(), name)
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


# drawing choices (um)
RISER_W = 0.26       # inner drain riser, wide enough for a Via1 landing
PAD_EDGE = 0.12      # input pad inset from the left side, for M1.b across an abutment
MARGIN = 0.2         # least Activ to cell side: half of Act.b across an abutment, and room for the pad


class LayoutError(ValueError):
    """A cell that cannot be drawn from its sizing row."""


def um(value):
    """Microns to database units (1 nm)."""
    return int(round(value * 1000))


def phase_step(tpl):
    """Step (um) between the track offsets a row cell can meet."""
    tracks = kit_values()
    y = math.gcd(um(tpl["site_height"]), um(tracks.TRACK_Y))
    x = math.gcd(um(tpl["site_width"]), um(tracks.TRACK_X))
    if x != y:
        raise LayoutError(f"track phase steps differ in x ({x} nm) and y ({y} nm)")
    return y / 1000


# An output riser is one phase step wider than a Via1 pad's narrow side, so that a pad lands on it at two
# adjacent x offsets.
@lru_cache(maxsize=None)
def out_width():
    """Width (um) of an output riser, read once a process."""
    return round(kit_values().VIA1_SHORT + phase_step(template.load()), 3)


def vertical(tpl):
    """NMOS Activ top, PMOS Activ bottom and the widest fingers (um) that the row leaves."""
    rules, edge = kit_values(), tpl["nwell_y"][0]
    n_top, p_bot = edge - rules.NW_D, edge + rules.NW_C
    wn_max = min(n_top - (tpl["vss_rail"][1] + rules.M1_SPACE),  # drain strip M1.b above the VSS rail
                 n_top - (tpl["psd_tap_y"][1] + rules.PSD_J))    # gate pSD.j above the ptap's pSD
    wp_max = tpl["ntap_activ_y"][0] - rules.PSD_D1 - PCELL_PSD - p_bot  # PCell's pSD clear of the ntap
    return {"n_top": round(n_top, 3), "p_bot": round(p_bot, 3), "wn_max": round(wn_max, 3),
            "wp_max": round(wp_max, 3)}


def box(x0, y0, x1, y1):
    """A klayout box from corners in um."""
    return db.Box(um(x0), um(y0), um(x1), um(y1))


def pcell_library():
    """Register the kit's SG13_dev PCell library with klayout.db and return it."""
    lib = db.Library.library_by_name("SG13_dev")
    if lib is not None:
        return lib
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not folder.is_dir():
        raise kit.missing(folder)
    sys.path += [str(folder), str(folder / "pycell4klayout-api" / "source" / "python")]
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    except ImportError as err:
        raise kit.KitError(f"{folder}: the kit's PCell library does not import: {err}") from None
    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise RuntimeError("SG13_dev PCell library did not register")
    return lib


class Cell:
    """One row cell being drawn."""

    def __init__(self, name, sites, tpl):
        pcell_library()
        self.tpl = tpl
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.width = sites * tpl["site_width"]
        self.height = tpl["site_height"]

    def layer(self, name):
        """Layer index of a kit layer by its template name."""
        number, datatype = self.tpl["layers"][name]
        return self.layout.layer(number, datatype)

    def rect(self, name, x0, y0, x1, y1):
        """Draw a rectangle in um on a kit layer."""
        self.top.shapes(self.layer(name)).insert(box(x0, y0, x1, y1))

    def label(self, name, x, y):
        """Place a pin label on the Metal1 text purpose."""
        self.top.shapes(self.layer("Metal1.text")).insert(db.Text(name, um(x), um(y)))

    def pin(self, net, x0, y0, x1, y1):
        """Draw a labelled Metal1 pin rectangle."""
        self.rect("Metal1", x0, y0, x1, y1)
        self.rect("Metal1.pin", x0, y0, x1, y1)
        self.label(net, (x0 + x1) / 2, (y0 + y1) / 2)

    def frame(self):
        """Draw the boundary, rails, NWell, pSD strips and taps."""
        t, w = self.tpl, self.width
        self.rect("prBoundary", 0, 0, w, self.height)
        for net in ("VSS", "VDD"):
            y0, y1 = t[f"{net.lower()}_rail"]
            self.pin(net, 0, y0, w, y1)
        self.rect("NWell", -t["nwell_overhang"], t["nwell_y"][0], w + t["nwell_overhang"], t["nwell_y"][1])
        for strip in (t["psd_tap_y"], t["psd_pmos_y"]):
            self.rect("pSD", -t["psd_overhang"], strip[0], w + t["psd_overhang"], strip[1])

        # draw the tap rows
        for tap in ("ptap", "ntap"):
            self.rect("Activ", 0, t[f"{tap}_activ_y"][0], w, t[f"{tap}_activ_y"][1])
            cy0, cy1 = t[f"{tap}_cont_y"]
            x = t["cont_x0"]
            while x + t["cont_size"] <= w - t["cont_x0"] + 1e-9:
                self.rect("Cont", x, cy0, x + t["cont_size"], cy1)
                x += t["cont_pitch"]

    def device(self, model, x, y, width, ng):
        """Draw an SG13_dev nmos or pmos with its Activ's lower left at (x, y) um."""
        params = {"w": f"{width:.2f}u", "l": "0.13u", "ng": str(ng)}
        pcell = self.layout.create_cell(model, "SG13_dev", params)
        if pcell is None:
            raise RuntimeError(f"SG13_dev has no PCell {model}")

        # Copy the device layers flat and delete the PCell variant, so that no sub-cell stays behind. The PCell's
        # labels, HeatTrans, Substrate box and terminal pin shapes are left out, as a kit cell has none.
        move = db.Trans(um(x), um(y))
        for name in DEVICE_LAYERS:
            index = self.layer(name)
            for shape in pcell.shapes(index).each():
                self.top.shapes(index).insert(shape, move)
        if pcell.child_cells():
            raise RuntimeError(f"SG13_dev {model} drew sub-cells, which the flat copy would lose")
        self.layout.delete_cell(pcell.cell_index())

    def write(self, path):
        """Write the cell's GDS as one flat cell."""
        names = [c.name for c in self.layout.each_cell()]
        if names != [self.top.name]:
            raise RuntimeError(f"{self.top.name}: the layout holds cells {', '.join(names)}, not one flat cell")

        # merge the pin shapes
        pins = self.top.shapes(self.layer("Metal1.pin"))
        merged = db.Region(pins).merged()
        pins.clear()
        pins.insert(merged)

        # write the file
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def activ_width(ng):
    """Activ width (um) of an ng-finger device."""
    return ACT_END + SD_PITCH * (ng - 1)


def stage_rows(tpl, wn_f, wp_f, opening=(0, 0)):
    """NMOS Activ top and PMOS Activ bottom (um) of a stage, its gap opened by (dn, dp) um."""
    v = vertical(tpl)
    if wn_f > v["wn_max"] + 1e-9 or wp_f > v["wp_max"] + 1e-9:
        raise LayoutError(f"finger {wn_f:.2f}/{wp_f:.2f} um exceeds the row's {v['wn_max']:.2f}/{v['wp_max']:.2f} um")
    dn, dp = opening
    if dn < 0 or dp < 0 or dn > v["wn_max"] - wn_f + 1e-9 or dp > v["wp_max"] - wp_f + 1e-9:
        raise LayoutError(f"opening {dn:.3f}/{dp:.3f} um leaves the row (fingers {wn_f:.2f}/{wp_f:.2f} um)")
    return round(v["n_top"] - dn, 3), round(v["p_bot"] + dp, 3)


def first_drain_left(x0, output):
    """Left edge (um) of a stage's first drain riser."""
    return x0 + SD_X0 + SD_PITCH + SD_W / 2 - (out_width() if output else RISER_W) / 2


def pad_box(x0, output, n_top, p_bot):
    """The input pad (um): the gap's Metal1 window, up to the first drain."""
    rules = kit_values()
    y0, y1 = round(n_top + rules.M1_SPACE, 3), round(p_bot - rules.M1_SPACE, 3)

    # keep M1.e from the drain where the run is long
    space = rules.M1_WIDE_SPACE if y1 - y0 > rules.M1_WIDE_RUN + 1e-9 else rules.M1_SPACE
    return PAD_EDGE, y0, round(first_drain_left(x0, output) - space, 3), y1


def riser_span(tpl, n_top, p_bot, n_bot, p_top):
    """Bottom and top (um) of an output riser that holds a Via1 pad at every track offset."""
    step = um(phase_step(tpl))
    values = kit_values()
    half = um(values.VIA1_LONG) // 2

    # start at the gap with the lowest pad centre on the phase grid, and reach up one Metal1 pitch
    low = (um(n_top) + half) // step * step - half
    high = max(um(p_bot), low + 2 * half + um(values.TRACK_Y) - step)
    if low < um(n_bot) or high > um(p_top):
        raise LayoutError(f"output riser {low / 1000:.3f} to {high / 1000:.3f} um leaves the devices")
    return low / 1000, high / 1000


def parities(tpl):
    """The two row placements a block can give, as kit.count's block tuples (nm)."""
    tracks = kit_values()
    step, py, px = um(phase_step(tpl)), um(tracks.TRACK_Y), um(tracks.TRACK_X)
    out = []

    # alternate N and FS from a row on an even or an odd track offset
    for parity in (0, 1):
        pairs = sorted((y, "N" if (y // step + parity) % 2 == 0 else "FS") for y in range(0, py, step))
        out.append((pairs, list(range(0, px, step)), (py, px)))
    return out


def box_hits(rect, size, block):
    """kit.count of a one-rectangle pin (nm), by arithmetic: (placements that land a Via1 pad, placements)."""
    (x0, y0, x1, y1), (w, h) = rect, size
    pairs, xphase, (py, px) = block
    pads = kit_values().VIA1_PADS
    on = lambda lo, hi, p: hi >= lo and hi // p * p >= lo  # a multiple of p in [lo, hi]
    hits = total = 0
    for dy, orient in pairs:
        bottom, top = (h - y1, h - y0) if orient == "FS" else (y0, y1)
        for dx in xphase:
            for mirror in (False, True):
                left, right = (w - x1, w - x0) if mirror else (x0, x1)
                total += 1
                hits += any(on(left + dx - p[0], right + dx - p[2], px) and on(bottom + dy - p[1], top + dy - p[3], py)
                            for p in pads.values())
    return hits, total


# kit pin counts, read once a process
_KIT = {}


def kit_hits(tpl, cell, pin):
    """kit.count of a kit cell's pin at each row parity."""
    if (cell, pin) not in _KIT:
        macros = kit.read_lef(kit.KIT_LEF)
        region = kit.pin_region(macros, cell, pin, kit.KIT_LEF)
        pads = kit_values().VIA1_PADS
        _KIT[(cell, pin)] = [kit.count(region, macros[cell]["size"], pads, b) for b in parities(tpl)]
    return _KIT[(cell, pin)]


def pad_opening(cell, x0, wn_f, wp_f, output):
    """The least opening (dn, dp) um at which the input pad lands as often as the kit cell's A pin."""
    kit_cell = dict(PAIRS).get(cell.top.name)
    if kit_cell is None:
        raise LayoutError("no kit cell in inskew.kit.PAIRS to size the input pad against")

    # check the fingers fit the row
    stage_rows(cell.tpl, wn_f, wp_f)

    # search the openings on the 5 nm grid, least first
    want = kit_hits(cell.tpl, kit_cell, "A")
    rules, v = kit_values(), vertical(cell.tpl)
    room_n, room_p = um(v["wn_max"] - wn_f), um(v["wp_max"] - wp_f)
    size = (um(cell.width), um(cell.height))
    best = None
    for extra in range(0, room_n + room_p + 1, 5):
        found = []
        for dn in range(max(0, extra - room_p), min(extra, room_n) + 1, 5):
            opening = (dn / 1000, (extra - dn) / 1000)
            n_top, p_bot = stage_rows(cell.tpl, wn_f, wp_f, opening)
            if p_bot - n_top - 2 * rules.M1_SPACE < rules.BAND_H - 1e-9:
                continue
            pad = tuple(um(c) for c in pad_box(x0, output, n_top, p_bot))
            got = [box_hits(pad, size, b) for b in parities(cell.tpl)]
            short = min(g[0] / g[1] - k[0] / k[1] for g, k in zip(got, want))
            if best is None or short > best[0]:
                best = (short, opening)
            if all(g[0] * k[1] >= k[0] * g[1] for g, k in zip(got, want)):
                found.append((sum(g[0] for g in got), -abs(2 * dn - extra), opening))

        # take the most placements, then the most even split
        if found:
            return max(found)[2]

    # Where no opening reaches the kit's pin, take the one that falls least short. The pin-phase tests then fail
    # on the cell.
    return best[1] if best else (0, 0)


def stage(cell, x0, ng, wn, wp, output=False, pad=False):
    """Draw one inverting stage from x0 (um); return its input pad, band and drain pieces."""
    wn_f, wp_f = wn / ng, wp / ng

    # place the devices, the gap opened for an input pad
    try:
        opening = pad_opening(cell, x0, wn_f, wp_f, output) if pad else (0, 0)
        n_top, p_bot = stage_rows(cell.tpl, wn_f, wp_f, opening)
    except LayoutError as err:
        raise LayoutError(f"{cell.top.name}: {err}") from None
    n_bot, p_top = round(n_top - wn_f, 3), round(p_bot + wp_f, 3)
    cell.device("nmos", x0, n_bot, wn, ng)
    cell.device("pmos", x0, p_bot, wp, ng)
    vss_top = cell.tpl["vss_rail"][1]
    vdd_bot = cell.tpl["vdd_rail"][0]

    # find the band in the gap
    rules = kit_values()
    if p_bot - n_top - 2 * rules.M1_SPACE < rules.BAND_H - 1e-9:
        raise LayoutError(f"{cell.top.name}: gap {n_top:.2f} to {p_bot:.2f} um holds no {rules.BAND_H} um band")
    mid = (um(n_top) + um(p_bot)) // 10 * 5 / 1000  # the gap's middle, on the 5 nm drawing grid
    b0, b1 = round(mid - rules.BAND_H / 2, 3), round(mid + rules.BAND_H / 2, 3)

    # run the sources to the rails and collect the drains
    span = riser_span(cell.tpl, n_top, p_bot, n_bot, p_top) if output else (n_top, p_bot)
    width = out_width() if output else RISER_W
    drains, strips = [], []
    for k in range(ng + 1):
        sx = x0 + SD_X0 + SD_PITCH * k
        if k % 2 == 0:
            cell.rect("Metal1", sx, vss_top - 0.1, sx + SD_W, n_bot)
            cell.rect("Metal1", sx, p_top, sx + SD_W, vdd_bot + 0.1)
            continue
        drains.append((sx + SD_W / 2 - width / 2, span[0], sx + SD_W / 2 + width / 2, span[1]))
        if output:
            strips.append((sx, n_bot, sx + SD_W, p_top))

    # join the gates across the gap
    for k in range(ng):
        gx = x0 + GATE_X0 + SD_PITCH * k
        cell.rect("GatPoly", gx, n_top, gx + GATE_L, p_bot)

    # draw the input contact and poly bar
    pad_rect = pad_box(x0, output, n_top, p_bot)
    cx1 = pad_rect[2] - rules.M1_END
    cy0 = mid - rules.CONT / 2
    cell.rect("Cont", cx1 - rules.CONT, cy0, cx1, cy0 + rules.CONT)
    poly_right = x0 + GATE_X0 + SD_PITCH * (ng - 1) + GATE_L
    enclosure = rules.POLY_ENC
    cell.rect("GatPoly", cx1 - rules.CONT - enclosure, cy0 - enclosure, poly_right, cy0 + rules.CONT + enclosure)
    return {"pad": pad_rect, "band": (b0, b1), "drains": drains, "strips": strips}


def draw_output(cell, io, net=None):
    """Draw a stage's drains and the bar joining them, as pin net when one is named."""
    b0, b1 = io["band"]
    pieces = list(io["drains"])
    if len(pieces) > 1:
        pieces.append((pieces[0][2], b0, pieces[-1][0], b1))
    pieces += io["strips"]
    for r in pieces:
        cell.rect("Metal1", *r)
        if net:
            cell.rect("Metal1.pin", *r)
    if net:
        x0, y0, x1, y1 = pieces[0]
        cell.label(net, (x0 + x1) / 2, (y0 + y1) / 2)


def sites_for(tpl, drawn):
    """Whole sites that hold a drawn Activ width (um) with MARGIN at both sides."""
    site = um(tpl["site_width"])
    return -(-um(drawn + 2 * MARGIN) // site)


def centred(cell, drawn, output_x=0.0):
    """Left x (um) that centres a drawn width in the cell, on the 5 nm grid."""
    x = um(round((cell.width - drawn) / 2 / 0.005) * 0.005)

    # Shift by at most half a phase step to put the output stage's drain centres (output_x past x) half a step off
    # the phase grid, where an OUT_W riser holds a Via1 pad at two adjacent x offsets.
    step = um(phase_step(cell.tpl))
    centre = x + um(output_x + SD_X0 + SD_PITCH + SD_W / 2)
    shift = min((d for d in range(-step // 2, step // 2 + 1, 5) if (centre + d - step // 2) % step == 0), key=abs)
    return (x + shift) / 1000


def load_inputs(sizing_path=None, template_path=None):
    """The sizing table and the row template, each checked."""
    sizes = sizing.load(sizing_path) if sizing_path else sizing.load()
    tpl = template.load(template_path) if template_path else template.load()
    return sizes, tpl


def main(kind, draw, names):
    """Write build/gds/CELL.gds for each cell named; return the exit status."""
    usage = f"usage: python -m inskew.layout.{'inverter' if kind == 'inv' else 'buffer'} CELL [CELL...]"
    if names in (["-h"], ["--help"]):
        print(usage)
        return 0
    if not names:
        print(usage, file=sys.stderr)
        return 2
    try:
        sizes, tpl = load_inputs()
        for name in names:
            if sizes.get(name, {}).get("kind") != kind:
                raise LayoutError(f"{name}: no row of kind {kind} in cells/sizing.toml")
            start = time.monotonic()
            path = ROOT / "build" / "gds" / f"{name}.gds"
            draw(name, sizes[name], tpl).write(path)
            print(f"gds: wrote {shown(path)}, {time.monotonic() - start:.1f} s")
    except (LayoutError, sizing.SizingError, template.TemplateError, kit.KitError) as err:
        return kit.error_exit("gds", err, 1, prefix="")
    return 0
