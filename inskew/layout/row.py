"""Row template drawing shared by the cell generators: rails, wells, taps, pins and device stages."""
import os
import sys
from pathlib import Path

import klayout.db as db

from inskew import sizing, template

ROOT = Path(__file__).resolve().parents[2]

# Device stage geometry (um), fixed by the SG13_dev nmos/pmos PCells and the kit's rules; each value
# names the rule or PCell fact it comes from.
SD_PITCH = 0.51      # PCell finger pitch: source/drain strip to strip
SD_X0 = 0.07         # PCell: first source/drain Metal1 strip starts 0.07 into Activ
SD_W = 0.16          # PCell source/drain Metal1 strip width
GATE_X0 = 0.34       # PCell: first gate starts 0.34 into Activ
ACT_END = 0.81       # PCell Activ width of one finger; each more finger adds SD_PITCH
PCELL_PSD = 0.30     # PCell: the pmos draws pSD 0.30 past its Activ's ends
NW_D = 0.31          # NW.d: NWell space to N+Activ
NW_C = 0.31          # NW.c: NWell enclosure of P+Activ
PSD_D1 = 0.03        # pSD.d1: pSD space to N+Activ in NWell (the ntap)
PSD_J = 0.30         # pSD.j: pSD space to an NFET gate (the ptap's pSD strip below the NMOS)
M1_SPACE = 0.18      # M1.b
BAND = (0.18, 0.44)  # gap band above the NMOS holding the input pad, drain bar and inner wires (M1.b each side)
CONT = 0.16          # Cnt.a
RISER_W = 0.26       # drain riser through the gap, wide enough for a Via1 landing
PAD_EDGE = 0.12      # an input pad starts this far in from the cell's left side (M1.b across an abutment)
ACT_SPACE = 0.21     # Act.b: Activ to Activ between stages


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


def stage(cell, x0, ng, wn, wp):
    """Draw one inverting stage with its Activ starting at x0; return its input and output geometry.

    Sources (even strips) run to the rails; drains (odd strips) rise through the gap, joined by a bar in the
    band when there are several. The poly comb is joined in the band; the input contact sits left of the first
    drain riser. Returns a dict with the contact pad's right edge, the first and last riser boxes and the
    poly bar's right edge, for the caller to wire the input and output.
    """
    v = vertical(cell.tpl)
    n_top, p_bot = v["n_top"], v["p_bot"]
    wn_f, wp_f = wn / ng, wp / ng
    if wn_f > v["wn_max"] + 1e-9 or wp_f > v["wp_max"] + 1e-9:
        raise ValueError(f"{cell.top.name}: finger {wn_f:.2f}/{wp_f:.2f} um exceeds the row's "
                         f"{v['wn_max']:.2f}/{v['wp_max']:.2f} um")
    n_bot, p_top = n_top - wn_f, p_bot + wp_f
    cell.device("nmos", x0, n_bot, wn, ng)
    cell.device("pmos", x0, p_bot, wp, ng)
    vss_top = cell.tpl["vss_rail"][1]
    vdd_bot = cell.tpl["vdd_rail"][0]
    b0, b1 = n_top + BAND[0], n_top + BAND[1]
    risers = []
    for k in range(ng + 1):
        sx = x0 + SD_X0 + SD_PITCH * k
        if k % 2 == 0:
            cell.rect("Metal1", sx, vss_top - 0.1, sx + SD_W, n_bot)
            cell.rect("Metal1", sx, p_top, sx + SD_W, vdd_bot + 0.1)
        else:
            pad = (RISER_W - SD_W) / 2
            risers.append((sx - pad, n_top, sx + SD_W + pad, p_bot))
    for k in range(ng):
        gx = x0 + GATE_X0 + SD_PITCH * k
        cell.rect("GatPoly", gx, n_top, gx + 0.13, p_bot)
    cx1 = risers[0][0] - M1_SPACE - 0.05
    cy0 = (b0 + b1) / 2 - CONT / 2
    cell.rect("Cont", cx1 - CONT, cy0, cx1, cy0 + CONT)
    poly_right = x0 + GATE_X0 + SD_PITCH * (ng - 1) + 0.13
    cell.rect("GatPoly", cx1 - CONT - 0.07, cy0 - 0.07, poly_right, cy0 + CONT + 0.07)
    return {"pad_right": cx1 + 0.05, "band": (b0, b1), "risers": risers}


def draw_output(cell, io, net=None):
    """Draw a stage's drain risers and the bar joining them; with a net name, as that pin, labelled once."""
    b0, b1 = io["band"]
    pieces = list(io["risers"])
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
