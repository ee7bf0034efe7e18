"""Row template drawing shared by the cell generators: rails, wells, taps, pins and device stages."""
import json
import os
import sys
from pathlib import Path

import klayout.db as db

from inskew import sizing, template

ROOT = Path(__file__).resolve().parents[2]
RULES_JSON = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
              / "rule_decks" / "sg13g2_tech_default.json")


class RuleError(Exception):
    """The kit's rule file or a rule in it that is missing."""


def kit_rules(path=None):
    """The kit's DRC rule values (um) by name, the "drc_rules" of its KLayout tech JSON."""
    path = Path(RULES_JSON if path is None else path)
    if not path.is_file():
        raise RuleError(f"{path}: the kit's rule values are not there (PDK_ROOT={os.environ.get('PDK_ROOT')})")
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as err:
        raise RuleError(f"{path}: no \"drc_rules\" table read: {err}") from None


def rule(name, rules=None, path=None):
    """One rule value (um) by its name in the kit's tech JSON, or raise RuleError."""
    rules = kit_rules(path) if rules is None else rules
    if name not in rules:
        raise RuleError(f"{path or RULES_JSON}: no rule {name} in drc_rules")
    return float(rules[name])


# Rule values, read by name from the kit's tech JSON.
_RULES = kit_rules()
NW_D = rule("NW_d", _RULES)          # NW.d: NWell space to N+Activ
NW_C = rule("NW_c", _RULES)          # NW.c: NWell enclosure of P+Activ
PSD_D1 = rule("pSD_d1", _RULES)      # pSD.d1: pSD space to N+Activ in NWell (the ntap)
PSD_J = rule("pSD_j", _RULES)        # pSD.j: pSD space to an NFET gate (the ptap's pSD strip below the NMOS)
M1_SPACE = rule("M1_b", _RULES)      # M1.b: Metal1 space
M1_WIDE_SPACE = rule("M1_e", _RULES)  # M1.e: Metal1 space where a line is wide and the parallel run is long
M1_WIDE_RUN = rule("M1_e_cr", _RULES)  # M1.e: the parallel run past which M1.e applies
M1_END = rule("M1_c1", _RULES)       # M1.c1: Metal1 endcap enclosure of Cont
CONT = rule("Cnt_a", _RULES)         # Cnt.a: Cont size
POLY_ENC = rule("Cnt_d", _RULES)     # Cnt.d: GatPoly enclosure of Cont
ACT_SPACE = rule("Act_b", _RULES)    # Act.b: Activ to Activ between stages

# Device stage geometry (um), fixed by the SG13_dev nmos/pmos PCells (facts of the PCell, not rules).
SD_PITCH = 0.51      # PCell finger pitch: source/drain strip to strip
SD_X0 = 0.07         # PCell: first source/drain Metal1 strip starts 0.07 into Activ
SD_W = 0.16          # PCell source/drain Metal1 strip width
GATE_X0 = 0.34       # PCell: first gate starts 0.34 into Activ
GATE_L = 0.13        # PCell gate length (every device is drawn at l = 0.13 um)
ACT_END = 0.81       # PCell Activ width of one finger; each more finger adds SD_PITCH
PCELL_PSD = 0.30     # PCell: the pmos draws pSD 0.30 past its Activ's ends
# Drawing choices (um), each derived from the facts and rules above.
BAND_H = round(CONT + 2 * M1_END, 3)  # band holding a poly contact's Metal1, a drain bar or an inner wire
RISER_W = 0.26       # inner drain riser through the gap, wide enough for a Via1 landing
# An output drain column fills the space between the two gates beside the drain, so its Metal1 covers no gate
# and keeps 0.24 um (M1.b 0.18) from the source strips on each side.
DRAIN_W = round(SD_PITCH - GATE_L, 3)
PAD_EDGE = 0.12      # an input pad starts this far in from the cell's left side (M1.b across an abutment)


def vertical(tpl):
    """The device rows from the template: NMOS Activ top and PMOS Activ bottom (um) at the NWell edge's rule
    distances, and the widest NMOS and PMOS finger that the rails, the ptap's pSD and the ntap leave."""
    edge = tpl["nwell_y"][0]
    n_top, p_bot = edge - NW_D, edge + NW_C
    wn_max = min(n_top - (tpl["vss_rail"][1] + M1_SPACE),  # the drain strip stays M1.b above the VSS rail
                 n_top - (tpl["psd_tap_y"][1] + PSD_J))    # the gate stays pSD.j above the ptap's pSD strip
    wp_max = tpl["ntap_activ_y"][0] - PSD_D1 - PCELL_PSD - p_bot  # the PCell's pSD stays clear of the ntap
    return {"n_top": round(n_top, 3), "p_bot": round(p_bot, 3), "wn_max": round(wn_max, 3),
            "wp_max": round(wp_max, 3)}


def um(value):
    """Microns to database units (1 nm)."""
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    """A klayout box from corners in um."""
    return db.Box(um(x0), um(y0), um(x1), um(y1))


def pcell_library():
    """Register the kit's SG13_dev PCell library with klayout.db and return it."""
    lib = db.Library.library_by_name("SG13_dev")
    if lib is not None:
        return lib
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not kit.is_dir():
        raise RuntimeError(f"kit KLayout python folder not found: {kit}")
    sys.path += [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise RuntimeError("SG13_dev PCell library did not register")
    return lib


class Cell:
    """One row cell being drawn: the layout, its top cell and the template."""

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
        """Layer index of a kit layer by its template name (Metal1.pin and the like)."""
        number, datatype = self.tpl["layers"][name]
        return self.layout.layer(number, datatype)

    def rect(self, name, x0, y0, x1, y1):
        """Draw a rectangle in um on a kit layer."""
        self.top.shapes(self.layer(name)).insert(box(x0, y0, x1, y1))

    def label(self, name, x, y):
        """A pin label on the kit's Metal1 text purpose."""
        self.top.shapes(self.layer("Metal1.text")).insert(db.Text(name, um(x), um(y)))

    def pin(self, net, x0, y0, x1, y1):
        """Metal1 with the kit's pin purpose over it and its label at the centre."""
        self.rect("Metal1", x0, y0, x1, y1)
        self.rect("Metal1.pin", x0, y0, x1, y1)
        self.label(net, (x0 + x1) / 2, (y0 + y1) / 2)

    def frame(self):
        """Boundary, rails, NWell, the two pSD strips and the tap rows, as the kit ties them."""
        t, w = self.tpl, self.width
        self.rect("prBoundary", 0, 0, w, self.height)
        for net in ("VSS", "VDD"):
            y0, y1 = t[f"{net.lower()}_rail"]
            self.pin(net, 0, y0, w, y1)
        self.rect("NWell", -t["nwell_overhang"], t["nwell_y"][0], w + t["nwell_overhang"], t["nwell_y"][1])
        for strip in (t["psd_tap_y"], t["psd_pmos_y"]):
            self.rect("pSD", -t["psd_overhang"], strip[0], w + t["psd_overhang"], strip[1])
        for tap in ("ptap", "ntap"):
            self.rect("Activ", 0, t[f"{tap}_activ_y"][0], w, t[f"{tap}_activ_y"][1])
            cy0, cy1 = t[f"{tap}_cont_y"]
            x = t["cont_x0"]
            while x + t["cont_size"] <= w - t["cont_x0"] + 1e-9:
                self.rect("Cont", x, cy0, x + t["cont_size"], cy1)
                x += t["cont_pitch"]

    def device(self, model, x, y, width, ng):
        """Place an SG13_dev nmos or pmos PCell with its Activ's lower left at (x, y) um."""
        params = {"w": f"{width:.2f}u", "l": "0.13u", "ng": str(ng)}
        pcell = self.layout.create_cell(model, "SG13_dev", params)
        if pcell is None:
            raise RuntimeError(f"SG13_dev has no PCell {model}")
        self.top.insert(db.CellInstArray(pcell.cell_index(), db.Trans(um(x), um(y))))

    def write(self, path):
        """Write the cell's GDS."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def activ_width(ng):
    """Activ width of an ng-finger PCell device, in um."""
    return ACT_END + SD_PITCH * (ng - 1)


def stage_rows(tpl, wn_f, wp_f):
    """A stage's NMOS Activ top and PMOS Activ bottom (um): the NMOS as low and the PMOS as high as the row's widest
    fingers reach, so that narrower fingers open the gap between them (for taller input pads and risers)."""
    v = vertical(tpl)
    if wn_f > v["wn_max"] + 1e-9 or wp_f > v["wp_max"] + 1e-9:
        raise ValueError(f"finger {wn_f:.2f}/{wp_f:.2f} um exceeds the row's {v['wn_max']:.2f}/{v['wp_max']:.2f} um")
    return round(v["n_top"] - v["wn_max"] + wn_f, 3), round(v["p_bot"] + v["wp_max"] - wp_f, 3)


def stage(cell, x0, ng, wn, wp, column=False):
    """Draw one inverting stage with its Activ starting at x0; return its input and output geometry.

    Sources (even strips) run to the rails. Drains (odd strips) rise through the gap between NMOS and PMOS as
    RISER_W risers, or with column as DRAIN_W columns from the NMOS Activ's bottom to the PMOS Activ's top (an
    output pin). The poly comb is joined in the band, BAND_H tall at the gap's middle, with the input contact left
    of the first drain, its Metal1 M1.b from that drain (M1.e where the gap window runs past M1.e's parallel run).
    Returns the contact pad's right edge, the band, the gap's Metal1 window (M1.b from both devices' strips) and the
    drain boxes, for the caller to wire the input and output.
    """
    wn_f, wp_f = wn / ng, wp / ng
    try:
        n_top, p_bot = stage_rows(cell.tpl, wn_f, wp_f)
    except ValueError as err:
        raise ValueError(f"{cell.top.name}: {err}") from None
    n_bot, p_top = round(n_top - wn_f, 3), round(p_bot + wp_f, 3)
    cell.device("nmos", x0, n_bot, wn, ng)
    cell.device("pmos", x0, p_bot, wp, ng)
    vss_top = cell.tpl["vss_rail"][1]
    vdd_bot = cell.tpl["vdd_rail"][0]
    window = (round(n_top + M1_SPACE, 3), round(p_bot - M1_SPACE, 3))
    if window[1] - window[0] < BAND_H - 1e-9:
        raise ValueError(f"{cell.top.name}: gap {n_top:.2f} to {p_bot:.2f} um holds no {BAND_H} um band")
    mid = round((n_top + p_bot) / 2, 3)
    b0, b1 = round(mid - BAND_H / 2, 3), round(mid + BAND_H / 2, 3)
    drains = []
    for k in range(ng + 1):
        sx = x0 + SD_X0 + SD_PITCH * k
        if k % 2 == 0:
            cell.rect("Metal1", sx, vss_top - 0.1, sx + SD_W, n_bot)
            cell.rect("Metal1", sx, p_top, sx + SD_W, vdd_bot + 0.1)
        elif column:
            half = DRAIN_W / 2
            drains.append((sx + SD_W / 2 - half, n_bot, sx + SD_W / 2 + half, p_top))
        else:
            half = RISER_W / 2
            drains.append((sx + SD_W / 2 - half, n_top, sx + SD_W / 2 + half, p_bot))
    for k in range(ng):
        gx = x0 + GATE_X0 + SD_PITCH * k
        cell.rect("GatPoly", gx, n_top, gx + GATE_L, p_bot)
    # the input pad fills the gap window beside the first drain: M1.e from it where that run is long, else M1.b
    space = M1_WIDE_SPACE if window[1] - window[0] > M1_WIDE_RUN + 1e-9 else M1_SPACE
    cx1 = drains[0][0] - space - M1_END
    cy0 = mid - CONT / 2
    cell.rect("Cont", cx1 - CONT, cy0, cx1, cy0 + CONT)
    poly_right = x0 + GATE_X0 + SD_PITCH * (ng - 1) + GATE_L
    cell.rect("GatPoly", cx1 - CONT - POLY_ENC, cy0 - POLY_ENC, poly_right, cy0 + CONT + POLY_ENC)
    return {"pad_right": cx1 + M1_END, "band": (b0, b1), "window": window, "drains": drains}


def draw_output(cell, io, net=None):
    """Draw a stage's drains and the bar joining them in the band; with a net name, as that pin, labelled once."""
    b0, b1 = io["band"]
    pieces = list(io["drains"])
    if len(pieces) > 1:
        pieces.append((pieces[0][2], b0, pieces[-1][0], b1))
    for r in pieces:
        cell.rect("Metal1", *r)
        if net:
            cell.rect("Metal1.pin", *r)
    if net:
        x0, y0, x1, y1 = pieces[0]
        cell.label(net, (x0 + x1) / 2, (y0 + y1) / 2)


MARGIN = 0.2         # least Activ to cell side: half of Act.b across an abutment, and room for the pad


def sites_for(tpl, drawn):
    """Whole sites holding a drawn Activ width (um) with MARGIN at both sides."""
    site = um(tpl["site_width"])
    return -(-um(drawn + 2 * MARGIN) // site)


def centred(cell, drawn):
    """Left x (um, on the 5 nm grid) that centres a drawn width in the cell."""
    return round((cell.width - drawn) / 2 / 0.005) * 0.005


def load_inputs(sizing_path=None, template_path=None):
    """The sizing table and the row template, each checked."""
    sizes = sizing.load(sizing_path) if sizing_path else sizing.load()
    tpl = template.load(template_path) if template_path else template.load()
    return sizes, tpl


def main(kind, draw, names):
    """Write build/gds/CELL.gds for each cell named, each of the kind its generator draws."""
    sizes, tpl = load_inputs()
    for name in names:
        if sizes.get(name, {}).get("kind") != kind:
            raise SystemExit(f"{name}: no row of kind {kind} in cells/sizing.toml")
        draw(name, sizes[name], tpl).write(ROOT / "build" / "gds" / f"{name}.gds")
