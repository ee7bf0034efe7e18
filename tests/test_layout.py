"""Layout generator tests."""
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from inskew import kit, lef, pinphase, sizing, template
from inskew.layout import buffer, inverter, row

TPL = template.load()
SIZES = sizing.load()
GENERATORS = {"inv": inverter, "buf": buffer}


def drawn(name, size=None):
    """Draw a cell from its committed or a given row; return its layout and top cell."""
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
def test_pins_on_metal1_and_labelled(name):
    layout, top = drawn(name)
    pins = db.Region(top.shapes(layout.layer(*TPL["layers"]["Metal1.pin"])))
    metal = db.Region(top.begin_shapes_rec(layout.layer(*TPL["layers"]["Metal1"])))
    assert (pins - metal).is_empty(), "pin purpose shapes not over Metal1"
    found = labels(layout, top)
    output = "Y" if SIZES[name]["kind"] == "inv" else "X"
    assert set(found) == {"A", output, "VDD", "VSS"}
    for net in ("A", output):
        assert len([p for p in pins.merged().each() if p.inside(found[net])]) == 1, f"{net}: label not on a pin shape"


# the central block's rows, and the same rows one row higher
# The counts take the platform's tracks (make_tracks.tcl), not the LEF pitches, against the block's rows: 8 row
# phases and 7 site phases, each plain and mirrored.
CENTRAL_ROWS = Path(__file__).parent / "cases" / "pinphase_central_rows.def"
SHIFTED_ROWS = Path(__file__).parent / "cases" / "pinphase_central_rows_shifted.def"
KIT_PAIR = dict(pinphase.PAIRS)


@pytest.mark.parametrize("rows_def", [CENTRAL_ROWS, SHIFTED_ROWS], ids=["block", "shifted"])
@pytest.mark.parametrize("name", sorted(SIZES))
def test_signal_pins_score_at_least_the_kit_cells_pins(name, rows_def, tmp_path):
    """Each signal pin lands a Via1 pad at no smaller a share of placements than its kit cell's pin."""
    layout, top = drawn(name)
    gds = tmp_path / f"{name}.gds"
    layout.write(str(gds))
    (tmp_path / f"{name}.lef").write_text(lef.abstract(gds, name, TPL))
    rows = pinphase.table(rows_def, lef_dir=tmp_path, pairs=((name, KIT_PAIR[name]),))
    assert {r[1] for r in rows} == {"A", "Y" if SIZES[name]["kind"] == "inv" else "X"}
    assert all(r[2] > 0 for r in rows), f"a pin holds no pad at any phase: {rows}"
    assert pinphase.misses(rows) == [], f"below the kit cell's pin: {pinphase.misses(rows)}"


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
    """The NMOS limit comes from pSD.j above the ptap's pSD, which binds before M1.b above the rail."""
    assert V == {"n_top": 1.44, "p_bot": 2.06, "wn_max": 0.96, "wp_max": 1.24}


@pytest.mark.parametrize("cell", ["isk_inv_1", "isk_buf_4"])
def test_nmos_gates_at_the_row_limit_keep_psd_j(cell):
    """At the row's widest NMOS fingers every NFET gate keeps exactly pSD.j from pSD."""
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


def test_parities_are_the_two_row_starts():
    """row.parities gives the phases that pinphase reads from both row placements."""
    got = row.parities(TPL)
    for rows_def in (CENTRAL_ROWS, SHIFTED_ROWS):
        pairs, xs, pitch = pinphase.phases(rows_def)
        assert (pairs, xs, pitch) in [(sorted(p), x, q) for p, x, q in got], rows_def.name
    assert got[0][0] != got[1][0]


def pin_box(layout, top, net):
    """The merged Metal1.pin region under a net's label."""
    pins = db.Region(top.shapes(layout.layer(*TPL["layers"]["Metal1.pin"]))).merged()
    return db.Region([p for p in pins.each() if p.inside(labels(layout, top)[net])])


@pytest.mark.parametrize("name", sorted(SIZES))
def test_box_hits_is_pinphase_count(name):
    """row.box_hits equals pinphase.count on the A pad and on it moved a few nm."""
    layout, top = drawn(name)
    pad = pin_box(layout, top, "A")
    assert pad.count() == 1 and pad.is_box()
    size = (db.Region(top.shapes(layout.layer(*TPL["layers"]["prBoundary"]))).bbox().width(), row.um(TPL["site_height"]))
    for dx, dy in ((0, 0), (5, 0), (0, 25), (-35, 40)):
        box = pad.bbox().moved(dx, dy)
        for block in row.parities(TPL):
            expect = pinphase.count(db.Region(box), size, row.VIA1_PADS, block)
            assert row.box_hits((box.left, box.bottom, box.right, box.top), size, block) == expect


def stage_gaps(layout, top):
    """(NMOS Activ top, PMOS Activ bottom) in nm of each stage, left to right."""
    activ = db.Region(top.begin_shapes_rec(layout.layer(*TPL["layers"]["Activ"]))).merged()
    devices = [p.bbox() for p in activ.each() if p.bbox().bottom > 0 and p.bbox().top < row.um(TPL["ntap_activ_y"][0])]
    n = sorted((b.left, b.top) for b in devices if b.top <= row.um(V["n_top"]))
    p = sorted((b.left, b.bottom) for b in devices if b.bottom >= row.um(V["p_bot"]))
    assert [x for x, _ in n] == [x for x, _ in p]
    return [(a[1], b[1]) for a, b in zip(n, p)]


@pytest.mark.parametrize("name", [n for n in sorted(SIZES) if SIZES[n]["kind"] == "buf"])
def test_stage_without_the_input_pad_keeps_the_least_gap(name):
    """A buffer's output stage has its NMOS top and PMOS bottom at the NWell edge's rule distances (1.44, 2.06 um)."""
    layout, top = drawn(name)
    gaps = stage_gaps(layout, top)
    assert len(gaps) == 2
    assert gaps[1] == (row.um(V["n_top"]), row.um(V["p_bot"]))


@pytest.mark.parametrize("name", sorted(SIZES))
def test_input_stage_gap_is_the_least_that_reaches_the_kit(name):
    """The input stage's gap is the least, on the 5 nm grid, at which the A pad reaches the kit cell's pin."""
    layout, top = drawn(name)
    n_top, p_bot = stage_gaps(layout, top)[0]
    pad = pin_box(layout, top, "A").bbox()
    assert (pad.bottom, pad.top) == (n_top + row.um(row.M1_SPACE), p_bot - row.um(row.M1_SPACE))
    size = (db.Region(top.shapes(layout.layer(*TPL["layers"]["prBoundary"]))).bbox().width(), row.um(TPL["site_height"]))
    want = row.kit_hits(TPL, KIT_PAIR[name], "A")
    reaches = lambda y0, y1: all(g[0] * k[1] >= k[0] * g[1] for g, k in zip(
        [row.box_hits((pad.left, y0, pad.right, y1), size, b) for b in row.parities(TPL)], want))
    assert reaches(pad.bottom, pad.top)
    extra = (p_bot - n_top) - row.um(V["p_bot"] - V["n_top"])
    assert extra > 0, "the rule limits' gap already reaches the kit: nothing to open"
    smaller = extra - 5
    for dn in range(0, smaller + 1, 5):
        top_n, bot_p = row.um(V["n_top"]) - dn, row.um(V["p_bot"]) + smaller - dn
        assert not reaches(top_n + row.um(row.M1_SPACE), bot_p - row.um(row.M1_SPACE)), f"opening {dn}/{smaller - dn}"


@pytest.mark.parametrize("name", sorted(SIZES))
def test_output_metal1_clears_every_gate(name):
    """The output pin's Metal1 keeps (SD_PITCH - GATE_L - OUT_W) / 2 from every gate."""
    layout, top = drawn(name)
    out = pin_box(layout, top, "Y" if SIZES[name]["kind"] == "inv" else "X")
    region = lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*TPL["layers"][layer]))).merged()
    gates = region("GatPoly") & region("Activ")
    clear = row.um((row.SD_PITCH - row.GATE_L - row.OUT_W) / 2)
    assert clear == 55
    assert (out & gates).is_empty()
    assert out.separation_check(gates, clear).is_empty(), "output Metal1 closer than 0.055 um to a gate"


@pytest.mark.parametrize("name", sorted(SIZES))
def test_output_risers_take_a_via1_pad_at_every_track_offset(name):
    """Each output riser is OUT_W wide, half a step off the grid and tall enough for a pad at every offset."""
    layout, top = drawn(name)
    out = pin_box(layout, top, "Y" if SIZES[name]["kind"] == "inv" else "X")
    risers = [p.bbox() for p in out.decompose_trapezoids_to_region().each() if p.bbox().width() == row.um(row.OUT_W)]
    ng = SIZES[name].get("ng") or SIZES[name]["ng2"]
    assert len({r.left for r in risers}) == ng // 2 + ng % 2
    for r in risers:
        assert (r.center().x - 30) % 60 == 0
        # the y range over which the pin covers the riser's whole width, through the riser piece found
        bare = (db.Region(db.Box(r.left, -10000, r.right, 10000)) - out).merged()
        y0 = max([p.bbox().top for p in bare.each() if p.bbox().top <= r.bottom], default=None)
        y1 = min([p.bbox().bottom for p in bare.each() if p.bbox().bottom >= r.top], default=None)
        assert y1 - y0 >= 710 and (y0 + 145) % 60 == 0, (y0, y1)


def test_buffer_inner_net_joins_the_stages():
    """n1 is one Metal1 piece from the first stage's drain riser to the output stage's input contact."""
    layout, top = drawn("isk_buf_4")
    metal = db.Region(top.begin_shapes_rec(layout.layer(*TPL["layers"]["Metal1"]))).merged()
    region = lambda name: db.Region(top.begin_shapes_rec(layout.layer(*TPL["layers"][name])))
    cont = region("Cont") & (region("GatPoly") - region("Activ"))  # the two poly contacts, A's and n1's
    a_cont, n1_cont = sorted((c.bbox() for c in cont.each()), key=lambda b: b.left)
    n1 = [p for p in metal.each() if p.inside(n1_cont.center())]
    assert len(n1) == 1
    assert not n1[0].inside(a_cont.center()), "A and n1 are one piece of Metal1"
    activ = db.Region(top.begin_shapes_rec(layout.layer(*TPL["layers"]["Activ"]))).merged()
    x1 = min(p.bbox().left for p in activ.each() if p.bbox().bottom > 0 and p.bbox().top < row.um(TPL["ntap_activ_y"][0]))
    stage1_drain = x1 + row.um(row.SD_X0 + row.SD_PITCH + row.SD_W / 2)
    assert n1[0].inside(db.Point(stage1_drain, n1_cont.center().y)), "n1 does not reach the first stage's drain"


def test_rule_values_read_from_the_kit_json():
    """The rule values come by name from the kit's sg13g2_tech_default.json."""
    assert (row.NW_D, row.NW_C, row.PSD_D1, row.PSD_J) == (0.31, 0.31, 0.03, 0.30)
    assert (row.M1_SPACE, row.CONT, row.ACT_SPACE) == (0.18, 0.16, 0.21)
    assert (row.M1_WIDE_SPACE, row.M1_WIDE_RUN, row.M1_END, row.POLY_ENC) == (0.22, 1.0, 0.05, 0.07)
    assert (row.VIA1_SHORT, row.VIA1_LONG, row.phase_step(TPL), row.OUT_W) == (0.21, 0.29, 0.06, 0.27)
    assert kit.RULES_JSON.name == "sg13g2_tech_default.json" and kit.RULES_JSON.is_file()


# the kit cell each kind is compared with
KIT_CELL = {"inv": "sg13g2_inv_1", "buf": "sg13g2_buf_4"}


def contents(gds, name):
    """The cells, used layers, texts and pin polygons' labels of a cell in a GDS file."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(name)
    assert top is not None, f"{gds}: no cell {name}"
    used, texts = set(), {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = list(top.begin_shapes_rec(index))
        if shapes:
            used.add((info.layer, info.datatype))
        found = [s.shape().text.string for s in shapes if s.shape().is_text()]
        if found:
            texts[(info.layer, info.datatype)] = sorted(found)
    text = layout.layer(*TPL["layers"]["Metal1.text"])
    points = [(s.text.string, db.Point(s.text.x, s.text.y)) for s in top.shapes(text).each() if s.is_text()]
    pins = []
    for polygon in top.shapes(layout.layer(*TPL["layers"]["Metal1.pin"])).each():
        pins.append(sorted(label for label, point in points if polygon.polygon.inside(point)))
    return {"cells": sorted(c.name for c in layout.each_cell()), "layers": used, "texts": texts,
            "pins": sorted(pins)}


@pytest.mark.parametrize("name", sorted(SIZES))
def test_cell_gds_holds_what_the_kit_cell_holds(name, tmp_path):
    """A written cell is one flat cell on its kit cell's layers, with one labelled pin polygon a port."""
    cell = GENERATORS[SIZES[name]["kind"]].draw(name, SIZES[name], TPL)
    gds = tmp_path / f"{name}.gds"
    cell.write(gds)
    kit_name = KIT_CELL[SIZES[name]["kind"]]
    ours, kit = contents(gds, name), contents(template.kit_files()["gds"], kit_name)
    assert ours["cells"] == [name]
    assert ours["layers"] == kit["layers"], (f"layers not in {kit_name}: {ours['layers'] - kit['layers']}, "
                                             f"missing: {kit['layers'] - ours['layers']}")
    assert ours["texts"].keys() == kit["texts"].keys()
    output = "Y" if SIZES[name]["kind"] == "inv" else "X"
    assert ours["pins"] == sorted([["A"], [output], ["VDD"], ["VSS"]])
    assert len(ours["pins"]) == len(kit["pins"])


def test_gds_comparison_sees_an_instanced_pcell(tmp_path):
    """The comparison sees an instanced SG13_dev nmos: its sub-cell, TEXT label, HeatTrans and GatPoly pin."""
    cell = inverter.draw("isk_inv_1", SIZES["isk_inv_1"], TPL)
    pcell = cell.layout.create_cell("nmos", "SG13_dev", {"w": "0.74u", "l": "0.13u", "ng": "1"})
    cell.top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    gds = tmp_path / "instanced.gds"
    cell.layout.write(str(gds))
    ours, kit = contents(gds, "isk_inv_1"), contents(template.kit_files()["gds"], "sg13g2_inv_1")
    assert "nmos" in ours["cells"]
    assert {(63, 0), (51, 0), (5, 2)} <= ours["layers"] - kit["layers"]
    with pytest.raises(RuntimeError, match="not one flat cell"):
        cell.write(tmp_path / "refused.gds")


def test_main_writes_the_gds_and_reports_its_time(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(row, "ROOT", tmp_path)
    assert row.main("inv", inverter.draw, ["isk_inv_1"]) == 0
    assert (tmp_path / "build" / "gds" / "isk_inv_1.gds").is_file()
    assert re.fullmatch(r"gds: wrote \S+/build/gds/isk_inv_1\.gds, \d+\.\d s\n", capsys.readouterr().out)


def test_main_reports_a_garbled_width_alone(tmp_path, monkeypatch, capsys):
    """A garbled width in the sizing table stops the generator with the sizing message and status 1."""
    table = tmp_path / "sizing.toml"
    text = sizing.SIZING.read_text()
    assert text.count("\nwn = 0.77\n") == 1
    table.write_text(text.replace("\nwn = 0.77\n", '\nwn = "0.77 um"\n'))
    load = row.load_inputs
    monkeypatch.setattr(row, "load_inputs", lambda: load(table))
    monkeypatch.setattr(row, "ROOT", tmp_path)
    assert row.main("inv", inverter.draw, ["isk_inv_1"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.count("\n") == 1
    assert err.startswith(str(table)) and err.endswith(": [isk_inv_1] wn must be a positive number, not '0.77 um'\n")


def test_main_reports_a_finger_past_the_row_alone(tmp_path, monkeypatch, capsys):
    sizes, tpl = row.load_inputs()
    sizes["isk_buf_4"] = dict(sizes["isk_buf_4"], wn2=4.0)
    monkeypatch.setattr(row, "load_inputs", lambda: (sizes, tpl))
    monkeypatch.setattr(row, "ROOT", tmp_path)
    assert row.main("buf", buffer.draw, ["isk_buf_4"]) == 1
    assert capsys.readouterr().err == "isk_buf_4: finger 1.00/1.09 um exceeds the row's 0.96/1.24 um\n"
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("generator", ["inverter", "buffer"])
def test_generator_command_fails_without_a_traceback(generator):
    """Run as make runs it, a generator given a cell of the other kind prints one line and exits 1."""
    other = "isk_buf_4" if generator == "inverter" else "isk_inv_1"
    kind = "inv" if generator == "inverter" else "buf"
    done = subprocess.run([sys.executable, "-m", f"inskew.layout.{generator}", other], cwd=row.ROOT,
                          capture_output=True, text=True)
    assert (done.returncode, done.stdout) == (1, "")
    assert done.stderr == f"{other}: no row of kind {kind} in cells/sizing.toml\n"
