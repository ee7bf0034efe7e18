"""Tests of the CLKBUF X4 search's candidates, its extracted three-corner pick and report, and inskew.extract."""
import re
from pathlib import Path

import pytest

from inskew import clkbuf_search, extract, fo4, sizing, spice

CASES = Path(__file__).parent / "cases"
NAMES = fo4.measure_names("X")


def devices_of(path):
    """{device: (nodes, model, {param: value})} of the one .subckt in a netlist file."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            plain = [w for w in words[1:] if "=" not in w]
            devices[words[0]] = (plain[:4], plain[4], dict(w.split("=", 1) for w in words[1:] if "=" in w))
    return devices


# (a) a search candidate: its netlist and its deck

def test_candidate_writes_its_netlist_and_deck(tmp_path):
    point = clkbuf_search._candidate("t_point", "test phase", (0.84, 1.58), (2.60, 4.84), tmp_path)
    path = tmp_path / "t_point.spice"
    assert point["netlist"] == str(path) and point["name"] == "t_point" and point["phase"] == "test phase"
    assert point["row"] == {"kind": "buf", "ng1": 2, "wn1": 0.84, "wp1": 1.58, "ng2": 4, "wn2": 2.60, "wp2": 4.84,
                            "l": 0.13}
    assert ".subckt isk_clkbuf_4 X A VDD VSS" in path.read_text().splitlines()
    devices = devices_of(path)
    assert {name: (nodes, model, p["w"], p["l"], p["ng"]) for name, (nodes, model, p) in devices.items()} == {
        "XN1": (["n1", "A", "VSS", "VSS"], "sg13_lv_nmos", "0.84u", "0.13u", "2"),
        "XP1": (["n1", "A", "VDD", "VDD"], "sg13_lv_pmos", "1.58u", "0.13u", "2"),
        "XN2": (["X", "n1", "VSS", "VSS"], "sg13_lv_nmos", "2.60u", "0.13u", "4"),
        "XP2": (["X", "n1", "VDD", "VDD"], "sg13_lv_pmos", "4.84u", "0.13u", "4"),
    }
    deck = point["deck"]
    lines = deck.splitlines()
    assert lines[0] == "FO4 bench: isk_clkbuf_4, corner tt, 1.2 V, 25 C"
    assert f'.include "{path.resolve()}"' in lines
    assert "XDUT x a vdd_dut vss_dut isk_clkbuf_4" in lines
    assert point["names"] == NAMES
    assert re.findall(r"^\.measure tran (\w+) ", deck, re.MULTILINE) == NAMES


# (b) the extracted search's pick: least worst-corner |mismatch|, then least tt average, then first

def measures(t_lh, t_hl):
    """The six FO4 measures of one run, delays t_lh and t_hl (any unit: the mismatch is a ratio)."""
    return dict(zip(NAMES, (t_lh, t_hl, 1.0, 1.0, 1.0, 1.0)))


def points_of(runs):
    """Points with their corner figures from {name: {corner: (t_lh, t_hl)}}, as the search makes them."""
    points = [{"name": name, "decks": {c: ("", NAMES) for c in corners}} for name, corners in runs.items()]
    results = {f"{name}_{c}": measures(*pair) for name, corners in runs.items() for c, pair in corners.items()}
    clkbuf_search.corner_figures(points, results)
    return {p["name"]: p for p in points}


def test_pick_least_worst_corner_in_both_orders():
    """a has the least tt mismatch but the larger worst corner; b wins whichever comes first."""
    p = points_of({"a": {"tt": (100.5, 99.5), "ss": (102, 98), "ff": (100, 100)},     # worst 4 %, ss
                   "b": {"tt": (101, 99), "ss": (101.5, 98.5), "ff": (98.5, 101.5)}})  # worst 3 %, ss and ff
    assert p["a"]["worst_pct"] == pytest.approx(4.0) and p["b"]["worst_pct"] == pytest.approx(3.0)
    assert clkbuf_search.least_worst([p["a"], p["b"]]) is p["b"]
    assert clkbuf_search.least_worst([p["b"], p["a"]]) is p["b"]


def test_pick_tie_goes_to_least_tt_average_then_first():
    same = {"ss": (102.0, 98.0), "ff": (99.0, 101.0)}
    p = points_of({"slow": {"tt": (202.0, 198.0), **same}, "fast": {"tt": (101.0, 99.0), **same},
                   "twin": {"tt": (101.0, 99.0), **same}})
    assert p["slow"]["worst_pct"] == p["fast"]["worst_pct"] == p["twin"]["worst_pct"] == 4.0
    assert clkbuf_search.least_worst([p["slow"], p["fast"]]) is p["fast"]
    assert clkbuf_search.least_worst([p["fast"], p["slow"]]) is p["fast"]
    assert clkbuf_search.least_worst([p["twin"], p["fast"]]) is p["twin"]
    assert clkbuf_search.least_worst([p["fast"], p["twin"]]) is p["fast"]


def test_pick_needs_the_typical_corner_within_the_spec():
    p = points_of({"a": {"tt": (103, 97), "ss": (103, 97), "ff": (103, 97)}})
    with pytest.raises(clkbuf_search.SearchError, match=r"no point holds the tt mismatch within -5 to 5 %"):
        clkbuf_search.least_worst([p["a"]], (-5, 5, "tt"))
    with pytest.raises(clkbuf_search.SearchError, match=r"no points"):
        clkbuf_search.least_worst([])


# (c) a missing corner figure or a failed run fails, naming the candidate

def test_missing_corner_result_names_the_candidate():
    points = [{"name": "x_wn1_0.84_wn2_2.60", "decks": {c: ("", NAMES) for c in ("tt", "ss", "ff")}}]
    results = {"x_wn1_0.84_wn2_2.60_tt": measures(1, 1), "x_wn1_0.84_wn2_2.60_ff": measures(1, 1)}
    with pytest.raises(clkbuf_search.SearchError, match=r"x_wn1_0.84_wn2_2.60: no result of its ss run"):
        clkbuf_search.corner_figures(points, results)


def test_missing_measure_names_the_candidate_and_corner():
    points = [{"name": "cand", "decks": {"ff": ("", NAMES)}}]
    partial = measures(1, 1)
    del partial["tpd_hl_x"]
    with pytest.raises(clkbuf_search.SearchError, match=r"cand: ff: measure 'tpd_hl_x' missing"):
        clkbuf_search.corner_figures(points, {"cand_ff": partial})
    with pytest.raises(clkbuf_search.SearchError, match=r"cand: ff: t_HL = 0"):
        clkbuf_search.corner_figures(points, {"cand_ff": measures(1, 0)})


def test_pick_of_a_point_without_figures_names_it():
    with pytest.raises(clkbuf_search.SearchError, match=r"never_run: no tt figure"):
        clkbuf_search.least_worst([{"name": "never_run"}])


def test_failed_run_names_the_candidate(tmp_path):
    """A netlist whose devices have no model: both corner runs fail in ngspice, and the error names the point."""
    netlist = CASES / "clkbuf_bad_model.spice"
    decks = {c: fo4.deck("isk_clkbuf_4", netlist, corner=c, vdd=v, temp=t) for c, v, t in (("tt", 1.2, 25),
                                                                                        ("ss", 1.08, 125))}
    points = [{"name": "bad_model", "decks": decks}]
    with pytest.raises(clkbuf_search.SearchError, match=r"2 of 2 runs failed") as err:
        clkbuf_search.run_corners(points, tmp_path, workers=2)
    assert "bad_model_tt" in str(err.value) and "bad_model_ss" in str(err.value)


# the extracted search's grid, limits and schematic writer

def test_extracted_grid_keeps_the_totals_and_the_limits():
    grid = clkbuf_search.extracted_grid(2.42, 7.44)
    assert len(grid) == len(clkbuf_search.EXT_N1) * len(clkbuf_search.EXT_N2)
    assert len({name for name, _ in grid}) == len(grid)
    for _, row in grid:
        assert row["wn1"] + row["wp1"] == pytest.approx(2.42) and row["wn2"] + row["wp2"] == pytest.approx(7.44)
        assert row["wp2"] / 4 <= 1.24 + 1e-9 and row["wn1"] / 2 >= 0.15
    n1, n2 = clkbuf_search.EXT_N1[0], clkbuf_search.EXT_N2[-1]
    first = clkbuf_search.buffer_row(round(2 * n1, 2), round(2.42 - 2 * n1, 2),
                                     round(4 * n2, 2), round(7.44 - 4 * n2, 2))
    assert grid[len(clkbuf_search.EXT_N2) - 1] == (f"x_wn1_{2 * n1:.2f}_wn2_{4 * n2:.2f}", first)


def test_limits_are_the_signoff_corners_and_spec():
    corners, spec = clkbuf_search.limits()
    assert corners == [("tt", 1.2, 25), ("ss", 1.08, 125), ("ff", 1.32, -40)]
    assert spec == (-5, 5, "tt")


def test_schematic_widths():
    text = (Path(__file__).parent.parent / "xschem" / "isk_clkbuf_4.sch").read_text()
    row = clkbuf_search.buffer_row(0.86, 1.56, 2.52, 4.92)
    new = sizing.set_schematic_widths(text, row)
    for device, width in (("MN1", "0.86u"), ("MP1", "1.56u"), ("MN2", "2.52u"), ("MP2", "4.92u")):
        assert re.search(rf"\{{name={device}\n(?:[^}}]*\n)?w={width}\n", new), device
    assert len(new.splitlines()) == len(text.splitlines())
    with pytest.raises(sizing.SizingError, match=r"found \['MN1', 'MN2', 'MP1'\]"):
        sizing.set_schematic_widths(text.replace("name=MP2", "name=MQ2"), row)
    with pytest.raises(sizing.SizingError, match=r"MP2 needs one w= line and ng=2"):
        sizing.set_schematic_widths(text, dict(row, ng2=2))


# inskew.extract

INV = {"kind": "inv", "ng": 1, "wn": 0.74, "wp": 1.12, "l": 0.13}


def test_extract_row_outside_the_limits_names_it(tmp_path):
    wide = dict(INV, wn=1.05)
    with pytest.raises(extract.ExtractError, match=r"too_wide: isk_inv_1: NMOS finger 1.05 um is outside"):
        extract.extract([("fine", "isk_inv_1", INV), ("too_wide", "isk_inv_1", wide)], tmp_path, 1)
    with pytest.raises(extract.ExtractError, match=r"thin: isk_inv_1: PMOS finger 0.14 um is outside"):
        extract.extract([("thin", "isk_inv_1", dict(INV, wp=0.14))], tmp_path, 1)
    with pytest.raises(extract.ExtractError, match=r"odd: isk_inv_1: the row's kind must be one of"):
        extract.extract([("odd", "isk_inv_1", dict(INV, kind="nand"))], tmp_path, 1)
    assert list(tmp_path.iterdir()) == []


def test_extract_without_signoff_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(extract.ExtractError, match=r"signoff not found on PATH; cannot extract inv_a"):
        extract.extract([("inv_a", "isk_inv_1", INV)], tmp_path / "build", 1)


def test_extract_signoff_that_writes_nothing_fails(tmp_path, monkeypatch):
    """A stand-in signoff that exits 0 and writes no netlist."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "signoff").write_text("#!/bin/sh\nexit 0\n")
    (bin_dir / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:/usr/bin:/bin")
    with pytest.raises(extract.ExtractError, match=r"inv_a: signoff extract exited 0 but wrote no .*isk_inv_1.spice"):
        extract.extract([("inv_a", "isk_inv_1", INV)], tmp_path / "build", 1)


def test_extract_a_small_inverter_and_a_kit_cell(tmp_path, capsys):
    """One real extraction: the .subckt has the candidate's widths; a kit cell is extracted by its name."""
    found = extract.extract([("inv_a", "isk_inv_1", INV), ("kit_inv", "sg13g2_inv_1", None)], tmp_path, 2)
    done = re.findall(r"^extract: (\S+) (\d)/2 done, \d+ s$", capsys.readouterr().out, re.MULTILINE)
    assert sorted(name for name, _ in done) == ["inv_a", "kit_inv"] and [k for _, k in done] == ["1", "2"]
    assert extract.wiring(found["inv_a"]) == extract.wiring(found["kit_inv"]) == "c"  # no parasitics line
    assert found == {"inv_a": tmp_path / "inv_a" / "ext" / "isk_inv_1.spice",
                     "kit_inv": tmp_path / "kit_inv" / "ext" / "sg13g2_inv_1.spice"}
    text = found["inv_a"].read_text()
    assert ".subckt isk_inv_1 Y A VDD VSS" in text.splitlines()
    devices = devices_of(found["inv_a"])
    assert sorted((model, p["w"], p["l"]) for _, model, p in devices.values()) == [
        ("sg13_lv_nmos", "0.74u", "0.13u"), ("sg13_lv_pmos", "1.12u", "0.13u")]
    # gate A; drain and source Y and a rail, in either order
    assert {(nodes[1], frozenset((nodes[0], nodes[2]))) for nodes, _, _ in devices.values()} == {
        ("A", frozenset(("Y", "VSS"))), ("A", frozenset(("Y", "VDD")))}
    assert re.search(r"^Cw\d+ ", text, re.MULTILINE)  # wiring capacitance
    assert ".subckt sg13g2_inv_1 Y A VDD VSS" in found["kit_inv"].read_text().splitlines()
    assert 'cells = ["isk_inv_1"]' in (tmp_path / "extract.toml").read_text()


def test_extract_failure_names_the_candidate(tmp_path, capsys):
    with pytest.raises(extract.ExtractError, match=r"1 of 1 extractions failed:\nno_cell: signoff extract exited 1"):
        extract.extract([("no_cell", "sg13g2_nosuch_1", None)], tmp_path, 1)
    assert re.fullmatch(r"extract: no_cell 1/1 failed, \d+ s\n", capsys.readouterr().out)


def test_wiring_read_from_the_resistor_lines():
    assert extract.resistors(CASES / "parasitics_rc_good.spice") == 1
    assert extract.wiring(CASES / "parasitics_rc_good.spice") == "rc"
    assert extract.resistors(CASES / "parasitics_c_good.spice") == 0
    assert extract.wiring(CASES / "parasitics_c_good.spice") == "c"


# the netlists the extracted search names

def hand_netlist(path, cell, wires):
    """A hand extracted netlist, with resistor lines when wires."""
    path.write_text(f"* {cell}\n.subckt {cell} X A VDD VSS\n" + ("R0 X X__1 12.5\n" if wires else "")
                    + "C0 X VSS 1f\n.ends\n")
    return str(path)


def hand_found(tmp_path, wires=False, kit_wires=False):
    """A finished extracted search of two candidates, the first chosen, on hand netlists."""
    points = points_of({"x_wn1_1.10_wn2_3.72": {"tt": (101, 99), "ss": (102, 98), "ff": (100.5, 99.5)},
                        "x_wn1_1.12_wn2_3.76": {"tt": (103, 97), "ss": (104, 96), "ff": (103, 97)},
                        f"kit_{clkbuf_search.KIT_CELL}": {"tt": (110, 90), "ss": (111, 89), "ff": (110, 90)}})
    grid = [points["x_wn1_1.10_wn2_3.72"], points["x_wn1_1.12_wn2_3.76"]]
    for p in grid:
        wn1, wn2 = float(p["name"].split("_")[2]), float(p["name"].split("_")[4])
        p["row"] = clkbuf_search.buffer_row(wn1, round(2.42 - wn1, 2), wn2, round(7.44 - wn2, 2))
        p["netlist"] = hand_netlist(tmp_path / f"{p['name']}.spice", clkbuf_search.CELL, wires)
    kit = points[f"kit_{clkbuf_search.KIT_CELL}"]
    kit["row"], kit["netlist"] = None, hand_netlist(tmp_path / "kit.spice", clkbuf_search.KIT_CELL, kit_wires)
    return {"points": grid, "current": grid[1], "kit": kit, "runs": 9, "extractions": 3, "totals": (2.42, 7.44),
            "corners": [("tt", 1.2, 25), ("ss", 1.08, 125), ("ff", 1.32, -40)], "spec": (-5, 5, "tt")}


def test_extracted_report_names_the_c_only_netlists_and_signoffs(tmp_path):
    found = hand_found(tmp_path)
    chosen = clkbuf_search.least_worst(found["points"], found["spec"])
    assert clkbuf_search.netlists_used(found) == ("c", "c")
    text = clkbuf_search.extracted_report(found, chosen, "Run: hand.", "python -m inskew.clkbuf_search -x", "rc")
    lines = text.splitlines()
    assert lines[0] == "# isk_clkbuf_4 FO4 search on C-only extracted netlists at three corners"
    assert lines[2] == "Generated by `python -m inskew.clkbuf_search -x` (inskew/clkbuf_search.py); do not edit."
    assert ("Every netlist of this search, the kit cell's included, holds wire capacitance but no wire resistance. "
            "Sign-off reads the RC netlist instead (parasitics \"rc\" in signoff/central.toml), so its figures for "
            "the chosen row differ from this search's.") in lines
    assert "section 3.1" in text and "architecture" not in text and "same day" not in text
    assert "| isk_clkbuf_4 | 2 | 1.10 | 1.32 | 4 | 3.72 | 3.72 | 1.20 | 1.00 | 4.00 |" in lines
    block = clkbuf_search.extracted_block(chosen, "2026-12-23, commit abc1234: `hand`", ["tt", "ss", "ff"], "c", "rc")
    comments = [line for line in block.splitlines() if line.startswith("#")]
    assert comments[0].endswith("FO4 search on C-only extracted")
    assert "# Run 2026-12-23, commit abc1234: `hand`." in comments
    assert ("# wire capacitance but no wire resistance), three corners: 4.00 % (tt +2.00 %, ss +4.00 %, "
            "ff +1.00 %);") in comments
    assert comments[-2].endswith("Sign-off reads the RC netlist, so its figures for this row differ.")
    assert all(len(line) <= 120 for line in comments if not line.startswith("# Run "))


def test_extracted_report_names_unlike_netlists(tmp_path):
    found = hand_found(tmp_path, wires=True)
    assert clkbuf_search.netlist_text(found, "rc") == (
        "Every candidate's netlist holds wire resistance and wire capacitance, and the kit cell's holds wire "
        "capacitance but no wire resistance. Sign-off reads the same kind of netlist (parasitics \"rc\" in "
        "signoff/central.toml).")
    found["points"][0]["netlist"] = hand_netlist(tmp_path / "odd.spice", "isk_clkbuf_4", False)
    with pytest.raises(clkbuf_search.SearchError, match=r"not all extracted alike: \['c', 'rc'\]"):
        clkbuf_search.netlists_used(found)


def test_signoff_parasitics_read_from_its_configuration(tmp_path):
    assert clkbuf_search.signoff_parasitics() == "rc"
    plain = tmp_path / "plain.toml"
    plain.write_text('kind = "cells"\n[library]\ncells = ["isk_inv_1"]\n')
    assert clkbuf_search.signoff_parasitics(plain) == "c"


def test_schematic_report_names_its_command_and_the_kit_reading():
    def point(name, t_lh, t_hl, **fields):
        found = {"name": name, "phase": "1: common ratio", "row": clkbuf_search.buffer_row(0.84, 1.58, 2.60, 4.84)}
        found.update(fo4.figures(dict(zip(NAMES, (t_lh * 1e-12, t_hl * 1e-12, 25e-12, 25e-12, 20e-12, 20e-12))),
                                 "x"))
        return dict(found, **fields)

    chosen = point("p1_b1.90", 75.0, 75.0)
    compare = [point("cmp_sg13g2_buf_4", 84.0, 70.0, cell="sg13g2_buf_4", netlist="kit schematic netlist")]
    text = clkbuf_search.report([chosen], compare, chosen, "Run: hand.", (2.42, 7.44), "python -m inskew.clkbuf_search")
    lines = text.splitlines()
    assert lines[2] == "Generated by `python -m inskew.clkbuf_search` (inskew/clkbuf_search.py); do not edit."
    assert "Sign-off judges the cell on its RC extracted netlist (user guide, section 9)." in text
    assert lines[-1] == ("The kit's sg13g2_buf_4 reads 77.0 ps average and +18.2 % mismatch on this bench. The chosen "
                         "isk_clkbuf_4 reads +0.00 % at 75.0 ps, -2.6 % in average delay against the kit cell.")
    assert "plan" not in text and "architecture" not in text


@pytest.mark.parametrize("extracted", [False, True])
def test_main_stops_on_a_garbled_width_with_the_message_alone(tmp_path, monkeypatch, extracted):
    garbled = tmp_path / "sizing.toml"
    garbled.write_text(sizing.SIZING.read_text().replace("wn = 0.77", 'wn = "0.7x"', 1))
    monkeypatch.setattr(sizing, "SIZING", garbled)
    monkeypatch.setattr(spice, "version", lambda ngspice="ngspice": "ngspice-45")
    argv = ["--build", str(tmp_path / "build"), "--report", str(tmp_path / "search.md")] + ["--extracted"] * extracted
    with pytest.raises(SystemExit) as stop:
        clkbuf_search.main(argv)
    assert str(stop.value).startswith("clkbuf_search: ") and "not '0.7x'" in str(stop.value)
    assert "\n" not in str(stop.value) and not (tmp_path / "search.md").exists()
