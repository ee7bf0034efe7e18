"""Layout generators: whole sites, rails and pins on Metal1, signal pins on the routing grid, finger limits."""
import klayout.db as db
import pytest

from inskew import sizing, template
from inskew.layout import buffer, inverter, row

TPL = template.load()
SIZES = sizing.load()
GENERATORS = {"inv": inverter, "buf": buffer}


def drawn(name, size=None):
    """Draw a cell from the committed tables (or a given row) and return its layout and top cell."""
    size = size or SIZES[name]
    cell = GENERATORS[size["kind"]].draw(name, size, TPL)
    return cell.layout, cell.top


def labels(layout, top):
    """{text: point} of the Metal1 pin labels in the top cell."""
    layer = layout.layer(*TPL["layers"]["Metal1.text"])
    return {s.text.string: db.Point(s.text.x, s.text.y) for s in top.shapes(layer).each() if s.is_text()}


@pytest.mark.parametrize("name", sorted(SIZES))
def test_width_is_whole_sites(name):
    layout, top = drawn(name)
    boundary = db.Region(top.shapes(layout.layer(*TPL["layers"]["prBoundary"]))).bbox()
    site = row.um(TPL["site_width"])
    assert boundary.left == 0 and boundary.bottom == 0
    assert boundary.width() % site == 0 and boundary.width() > 0
    assert boundary.height() == row.um(TPL["site_height"])


@pytest.mark.parametrize("name", sorted(SIZES))
def test_pins_on_metal1_and_signal_pins_on_grid(name):
    layout, top = drawn(name)
    pins = db.Region(top.shapes(layout.layer(*TPL["layers"]["Metal1.pin"])))
    metal = db.Region(top.begin_shapes_rec(layout.layer(*TPL["layers"]["Metal1"])))
    assert (pins - metal).is_empty(), "pin purpose shapes not over Metal1"
    found = labels(layout, top)
    output = "Y" if SIZES[name]["kind"] == "inv" else "X"
    assert set(found) == {"A", output, "VDD", "VSS"}
    gx, gy = row.um(TPL["grid_x"]), row.um(TPL["grid_y"])
    width = top.bbox().width()
    for net in ("A", output):
        shape = [p for p in pins.merged().each() if p.inside(found[net])]
        assert len(shape) == 1, f"{net}: label not on a pin shape"
        points = [db.Point(x, y) for x in range(gx, width, gx) for y in range(0, row.um(3.78), gy)]
        assert any(shape[0].inside(p) for p in points), f"{net} covers no routing grid point"


@pytest.mark.parametrize("name", sorted(SIZES))
def test_rails_full_width(name):
    layout, top = drawn(name)
    pins = db.Region(top.shapes(layout.layer(*TPL["layers"]["Metal1.pin"]))).merged()
    right = db.Region(top.shapes(layout.layer(*TPL["layers"]["prBoundary"]))).bbox().right
    for net, (y0, y1) in (("VSS", TPL["vss_rail"]), ("VDD", TPL["vdd_rail"])):
        rail = db.Box(0, row.um(y0), right, row.um(y1))
        assert (db.Region(rail) - pins).is_empty(), f"{net} rail not full width"


V = row.vertical(TPL)


def test_row_limits_from_the_template():
    """NWell edge 1.75 um less NW.d and plus NW.c; the NMOS gate pSD.j (0.30) above the ptap's pSD strip (top 0.18),
    which binds before the rail's top 0.22 + M1.b; ntap 3.63 - pSD.d1 - the PCell's pSD."""
    assert V == {"n_top": 1.44, "p_bot": 2.06, "wn_max": 0.96, "wp_max": 1.24}


@pytest.mark.parametrize("cell", ["isk_inv_1", "isk_buf_4"])
def test_nmos_gates_at_the_row_limit_keep_psd_j(cell):
    """pSD.j: every NFET gate (GatPoly over Activ outside pSD) lies at least 0.30 um from pSD, with the NMOS fingers
    at the row's widest (a first limit of 1.04 um, from the rail alone, put the gate 0.22 um from the ptap's pSD)."""
    size = dict(SIZES[cell])
    for ng, wn, wp, keys in ((size.get("ng"), size.get("wn"), size.get("wp"), ("wn", "wp")),
                             (size.get("ng2"), size.get("wn2"), size.get("wp2"), ("wn2", "wp2"))):
        if ng:
            size[keys[0]] = round(V["wn_max"] * ng, 2)
            size[keys[1]] = round((wn + wp) - V["wn_max"] * ng, 2)
    layout, top = drawn(cell, size)
    region = lambda name: db.Region(top.begin_shapes_rec(layout.layer(*TPL["layers"][name]))).merged()
    psd = region("pSD")
    gates = (region("GatPoly") & region("Activ")) - psd - region("NWell")
    assert not gates.is_empty()
    assert gates.separation_check(psd, row.um(row.PSD_J)).is_empty(), "an NFET gate lies closer than pSD.j to pSD"
    past = gates.separation_check(psd, row.um(row.PSD_J) + 10)
    assert not past.is_empty(), "the limit is not tight: the gate could sit lower"


def test_finger_just_past_the_row_limit_fails():
    size = dict(SIZES["isk_inv_1"], wn=round(V["wn_max"] + 0.01, 2))
    with pytest.raises(ValueError, match="exceeds the row"):
        drawn("isk_inv_1", size)
    size = dict(SIZES["isk_inv_1"], wp=round(V["wp_max"] + 0.01, 2))
    with pytest.raises(ValueError, match="exceeds the row"):
        drawn("isk_inv_1", size)


def test_finger_at_the_row_limit_draws():
    size = dict(SIZES["isk_inv_1"], wn=V["wn_max"], wp=V["wp_max"])
    drawn("isk_inv_1", size)


def test_buffer_inner_net_joins_the_stages():
    """n1 is one Metal1 piece from the first stage's drain riser to the output stage's input contact."""
    layout, top = drawn("isk_buf_4")
    metal = db.Region(top.begin_shapes_rec(layout.layer(*TPL["layers"]["Metal1"]))).merged()
    cont = db.Region(top.shapes(layout.layer(*TPL["layers"]["Cont"])))
    band = db.Box(0, row.um(V["n_top"] + row.BAND[0]), top.bbox().right, row.um(V["n_top"] + row.BAND[1]))
    a_cont, n1_cont = sorted((c.bbox() for c in cont.each() if band.contains(c.bbox().center())), key=lambda b: b.left)
    n1 = [p for p in metal.each() if p.inside(n1_cont.center())]
    assert len(n1) == 1
    assert not n1[0].inside(a_cont.center()), "A and n1 are one piece of Metal1"
    size = SIZES["isk_buf_4"]
    width = db.Region(top.shapes(layout.layer(*TPL["layers"]["prBoundary"]))).bbox().width() / 1000
    x1 = round((width - row.activ_width(size["ng1"]) - row.ACT_SPACE - row.activ_width(size["ng2"])) / 2 / 0.005) * 0.005
    stage1_drain = row.um(x1 + row.SD_X0 + row.SD_PITCH + row.SD_W / 2)
    assert n1[0].inside(db.Point(stage1_drain, band.center().y)), "n1 does not reach the first stage's drain"
