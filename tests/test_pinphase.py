"""Pin-phase count on hand cases and the report's header."""
from pathlib import Path

import klayout.db as db
import pytest

from inskew import kit, pinphase

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "pinphase_cells.lef"
TECH = CASES / "pinphase_tech.lef"
BLOCK = CASES / "pinphase_block.def"
XX, YX = (-145, -105, 145, 105), (-105, -145, 105, 145)

# The hand DEF tests/cases/pinphase_block.def has tracks Metal1 Y every 480 nm and Metal2 X every 420 nm, and two
# rows of two sites 480 nm apart: ROW_0 at y 0 (N) and ROW_1 at y 3780 (FS), both from x 0. So the row phases are
# (0, N) and (3780 mod 480 = 420, FS), the site phases 0 and 480 mod 420 = 60, and each of the 2 x 2 phases is
# counted plain and x-mirrored, 8 placements per pin. In the frame of a cell 1440 x 3780 nm the tracks lie at
#   y: N row, y = 480 k                    -> cy = 0 mod 480
#      FS row, y = 420 + 3780 - cy = 480 k -> cy = 4200 mod 480 = 360 mod 480
#   x: site 0, plain, x = cx = 420 k       -> cx = 0 mod 420   (0, 420, 840, 1260)
#      site 60, plain, x = 60 + cx         -> cx = 360 mod 420 (360, 780, 1200)
#      site 0, mirrored, x = 1440 - cx     -> cx = 180 mod 420 (180, 600, 1020, 1440)
#      site 60, mirrored, x = 1500 - cx    -> cx = 240 mod 420 (240, 660, 1080)
# Pads (tests/cases/pinphase_tech.lef): XX 290 x 210 nm, YX 210 x 290 nm, s 290 x 290 nm, each centred on a crossing.


def pads():
    """The Metal1 pads of the hand tech LEF, checked against itself."""
    return kit.same_via1(TECH, TECH)


def hits(cell, pin):
    """(hits, placements) of a pin of the hand LEF at the hand DEF's phases."""
    return pinphase.score(CELLS, cell, pin, pads(), pinphase.phases(BLOCK))


def test_phases_of_the_hand_def():
    assert pinphase.phases(BLOCK) == ([(0, "N"), (420, "FS")], [0, 60], (480, 420))


def test_central_rows_give_eight_row_phases_and_seven_site_phases():
    """15 rows from y 18900, pitch 3780 = 420 mod 480: 18900 mod 480 = 180, then 180 + 420 j covers all 8 multiples
    of 60 mod 480, N on even rows and FS on odd; 125 sites from x 17760 (mod 420 = 120), step 480 = 60 mod 420."""
    pairs, xs, pitch = pinphase.phases(CASES / "pinphase_central_rows.def")
    assert pairs == sorted(((180 + 420 * j) % 480, "N" if j % 2 == 0 else "FS") for j in range(8))
    assert xs == [0, 60, 120, 180, 240, 300, 360] and pitch == (480, 420)


def test_via1_pads_read_by_name():
    found = pads()
    assert set(found) == set(kit.VIA1)
    assert found["Via1_XX"] == XX and found["Via1_YY"] == YX and found["Via1_s"] == (-145, -145, 145, 145)


def test_pad_exactly_the_pin_lands():
    """FITS is 695..985 x 1815..2025: exactly the XX pad centred on (840, 1920); 840 = 0 mod 420 (site 0, plain),
    1920 = 0 mod 480 (the N row): 1 of 8."""
    assert hits("edge", "FITS") == (1, 8)


def test_pin_one_nm_short_of_a_pad_holds_none():
    """SHORT is 290 x 209 nm, 1 nm under the XX pad's 210 and the YX pad's 210 x 290 (and the s pad's 290): 0 of 8."""
    assert hits("edge", "SHORT") == (0, 8)


def test_upright_pad_lands_where_the_flat_one_does_not():
    """UPRIGHT is 735..945 x 1295..1585, exactly the YX pad on (840, 1440): site 0 plain, N row: 1 of 8."""
    assert hits("edge", "UPRIGHT") == (1, 8)


def test_union_of_two_rects_holds_a_pad_that_neither_holds():
    """JOINED is 275..420 and 420..565 x 375..585: together the XX pad on (420, 480), site 0 plain, N: 1 of 8; each
    half is 145 nm wide, under every pad's 210."""
    assert hits("edge", "JOINED") == (1, 8)
    block = pinphase.phases(BLOCK)
    for half in ((275, 375, 420, 585), (420, 375, 565, 585)):
        assert kit.count(db.Region(db.Box(*half)), (1440, 3780), pads(), block) == (0, 8)


def test_mirrored_placements_are_counted():
    """MIRROR is 35..325 x 1815..2025, not symmetric about the cell's axis x 720: the XX pad fits on (180, 1920) only,
    180 = 180 mod 420 (site 0, mirrored), N row: 1 of 8, where a count without mirrors would give 0 of 4. Its
    mirror image (1115..1405) sits on 1260 = 0 mod 420 and scores in the plain placement instead."""
    assert hits("edge", "MIRROR") == (1, 8)
    image = db.Region(db.Box(1440 - 325, 1815, 1440 - 35, 2025))
    assert kit.count(image, (1440, 3780), pads(), pinphase.phases(BLOCK)) == (1, 8)


def test_flipped_row_counts_its_own_tracks():
    """FLIPPED is 695..985 x 2655..2865: the XX pad on (840, 2760), 2760 = 360 + 5 x 480 (the FS row), site 0 plain:
    1 of 8; no N track (2400, 2880) lies in it."""
    assert hits("edge", "FLIPPED") == (1, 8)


@pytest.mark.parametrize("order", [(XX, YX), (YX, XX)])
def test_either_pad_in_either_order(order):
    """lands stops at the first pad that fits; the answer is the same whichever pad comes first."""
    block = pinphase.phases(BLOCK)
    macros = kit.read_lef(CELLS)
    for pin in ("FITS", "UPRIGHT"):
        region = kit.pin_region(macros, "edge", pin)
        placed = kit.placed(region, (1440, 3780), "N", False, 0, 0)
        assert kit.lands(placed, list(order), block[2])


def test_power_pins_are_not_counted():
    assert pinphase.signal_pins(kit.read_lef(CELLS), "edge") == ["FITS", "SHORT", "UPRIGHT", "JOINED", "MIRROR",
                                                                      "FLIPPED"]


@pytest.mark.parametrize("ours,kit,low", [("small", "big", "A"), ("big", "small", "Y")])
def test_table_lists_the_pin_below_its_kit_pin_in_either_order(tmp_path, ours, kit, low):
    """small has A = the exact XX pad on (840, 1920) (1 of 8) and Y = 100..1300 x 500..3300, which holds an XX pad in
    all 8 placements (an x track in 245..1155 in each: 420, 360, 600, 240 is out but 660; a y track in 605..3195:
    960 for N, 840 for FS); big has the two the other way round. Only Y's Metal1 counts, not its Metal2 RECT."""
    (tmp_path / f"{ours}.lef").write_text(CELLS.read_text())
    rows = pinphase.table(BLOCK, lef_dir=tmp_path, kit_lef=CELLS, tech=TECH, kit_tech=TECH, pairs=((ours, kit),))
    expect = {"small": {"A": (1, 8), "Y": (8, 8)}, "big": {"A": (8, 8), "Y": (1, 8)}}
    assert {r[1]: r[2:4] for r in rows} == expect[ours]
    assert {r[1]: r[5:7] for r in rows} == expect[kit]
    assert [r[1] for r in pinphase.misses(rows)] == [low]


def test_kit_lef_parses_whole():
    macros = kit.read_lef(kit.KIT_LEF)
    assert len(macros) > 80
    for cell in ("sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_buf_4"):
        assert set(pinphase.signal_pins(macros, cell)) in ({"A", "Y"}, {"A", "X"})
    assert kit.pin_region(macros, "sg13g2_inv_1", "A").bbox() == db.Box(310, 1520, 625, 1850)


def test_platform_tech_lef_has_the_kits_via1():
    pads_read = kit.same_via1(kit.TECH_LEF, kit.KIT_TECH_LEF)
    assert pads_read["Via1_XX"] == XX and pads_read["Via1_YX"] == YX


def test_missing_macro_raises():
    with pytest.raises(pinphase.PinPhaseError, match="no macro nokit"):
        hits("nokit", "A")


def test_missing_pin_raises():
    with pytest.raises(kit.KitError, match="no pin Q"):
        hits("edge", "Q")


def test_pin_without_metal1_raises(tmp_path):
    lef = tmp_path / "m2.lef"
    old = "LAYER Metal1 ;\n        RECT 0.695 1.815 0.985 2.025 ;"
    lef.write_text(CELLS.read_text().replace(old, old.replace("Metal1", "Metal2"), 1))
    with pytest.raises(kit.KitError, match="no Metal1"):
        pinphase.score(lef, "edge", "FITS", pads(), pinphase.phases(BLOCK))


def test_garbled_lef_line_raises():
    with pytest.raises(kit.KitError, match=r"pinphase_garbled.lef:39: line not parsed"):
        kit.read_lef(CASES / "pinphase_garbled.lef")


def test_unknown_statement_in_a_port_raises(tmp_path):
    lef = tmp_path / "polygon.lef"
    lef.write_text(CELLS.read_text().replace("RECT 0.695 1.815 0.985 2.025 ;", "POLYGON 0 0 1 0 1 1 ;", 1))
    with pytest.raises(kit.KitError, match="line not parsed in port"):
        kit.read_lef(lef)


def test_def_without_tracks_raises():
    with pytest.raises(pinphase.PinPhaseError, match="no TRACKS"):
        pinphase.phases(CASES / "pinphase_no_tracks.def")


def test_def_without_rows_raises():
    with pytest.raises(pinphase.PinPhaseError, match="no ROW"):
        pinphase.phases(CASES / "pinphase_no_rows.def")


def test_missing_via1_definition_raises():
    with pytest.raises(kit.KitError, match="no Via1 definition Via1_YY"):
        kit.via1_pads(CASES / "pinphase_tech_no_yy.lef")


def test_tech_lefs_that_differ_raise(tmp_path):
    other = tmp_path / "tech.lef"
    other.write_text(TECH.read_text().replace("RECT -0.105 -0.145 0.105 0.145 ;", "RECT -0.105 -0.15 0.105 0.15 ;", 1))
    with pytest.raises(kit.KitError, match="differently"):
        kit.same_via1(TECH, other)


@pytest.mark.parametrize("read", [kit.read_lef, pinphase.read_def, kit.via1_pads])
def test_missing_file_raises(tmp_path, read):
    with pytest.raises(kit.KitError, match="file not found"):
        read(tmp_path / "none")


def test_cli_fails_on_a_missing_def(tmp_path, capsys):
    assert pinphase.main([str(tmp_path / "none.def")]) == 1
    assert "file not found" in capsys.readouterr().err


def test_track_pitches_read_from_the_platform():
    """The block's tracks come from the platform's make_tracks.tcl: Metal1 y 0.48 um, Metal2 x 0.42 um."""
    assert kit.track_pitches() == (0.48, 0.42)


def test_track_pitches_garbled_or_missing_fail(tmp_path):
    garbled = tmp_path / "make_tracks.tcl"
    garbled.write_text("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch\n")
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.track_pitches(garbled)
    only_m1 = tmp_path / "only_m1.tcl"
    only_m1.write_text("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48\n")
    with pytest.raises(kit.KitError, match="no make_tracks line"):
        kit.track_pitches(only_m1)
    with pytest.raises(kit.KitError, match="file not found"):
        kit.track_pitches(tmp_path / "nofile.tcl")


def test_track_offset_fails(tmp_path):
    shifted = tmp_path / "make_tracks.tcl"
    shifted.write_text("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.06 -y_pitch 0.48\n"
                       "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42\n")
    with pytest.raises(kit.KitError, match="offset"):
        kit.track_pitches(shifted)


def test_block_run_read_from_the_commit_file(tmp_path):
    built = tmp_path / "block" / "commit"
    inside = tmp_path / "block" / "results" / "6_final.def"
    with pytest.raises(pinphase.PinPhaseError, match=r"commit: not found \(`make block` writes it\)"):
        pinphase.block_run(inside, built)
    built.parent.mkdir()
    built.write_text("abc1234\n")
    assert pinphase.block_run(inside, built) == "the block built by `make block` from commit abc1234"
    assert pinphase.block_run(BLOCK, built) is None
    built.write_text("")
    with pytest.raises(pinphase.PinPhaseError, match=r"expected one line naming a commit"):
        pinphase.block_run(inside, built)


def test_report_names_its_command_and_both_runs(tmp_path, monkeypatch, capsys):
    """The hand DEF through main: --report needs --run for a DEF not the block's; the header names the command."""
    monkeypatch.setattr(pinphase, "REPORT", tmp_path / "pin-phase.md")
    monkeypatch.setattr(pinphase, "commit", lambda: "def5678")
    assert pinphase.main([str(BLOCK), "--report"]) == 1
    assert "not the block's DEF, so --report needs --run" in capsys.readouterr().err
    assert not (tmp_path / "pin-phase.md").exists()
    pinphase.main([str(BLOCK), "--report", "--run", "a hand run"])
    lines = (tmp_path / "pin-phase.md").read_text().splitlines()
    command = f"python -m inskew.pinphase {BLOCK} --report --run 'a hand run'"
    assert lines[2] == f"Generated by `{command}` (inskew/pinphase.py); do not edit."
    assert lines[4] == f"Run: commit def5678, `{command}`, on the DEF `{pinphase.shown(BLOCK)}` of a hand run."
    assert lines[-1] == "No pin scores below its kit cell's pin."


def test_report_of_the_blocks_def_names_the_block_commit(tmp_path, monkeypatch):
    block = tmp_path / "central"
    (block / "results").mkdir(parents=True)
    (block / "results" / "6_final.def").write_text(BLOCK.read_text())
    (block / "commit").write_text("abc1234\n")
    monkeypatch.setattr(pinphase, "REPORT", tmp_path / "pin-phase.md")
    monkeypatch.setattr(pinphase, "BUILT", block / "commit")
    monkeypatch.setattr(pinphase, "commit", lambda: "def5678")
    pinphase.main([str(block / "results" / "6_final.def"), "--report"])
    assert (tmp_path / "pin-phase.md").read_text().splitlines()[4].endswith(
        "of the block built by `make block` from commit abc1234.")


def test_report_names_the_pins_below_their_kit_pins():
    rows = [("isk_inv_1", "A", 1, 8, "sg13g2_inv_1", 2, 8), ("isk_inv_1", "Y", 2, 8, "sg13g2_inv_1", 2, 8)]
    text = pinphase.markdown(rows, BLOCK, "a hand run", pinphase.phases(BLOCK), "cmd", "def5678")
    assert text.splitlines()[-1] == "These pins score below their kit cell's pin: isk_inv_1 A."
    assert "| isk_inv_1 | A | 12.5 | 8 | sg13g2_inv_1 | 25.0 | 8 |" in text.splitlines()
