"""Tests of inskew.cells."""
import re
import tomllib
from pathlib import Path

import pytest

from inskew import cells, sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
GOOD = '[isk_x]\nkind = "inv"\ndrive = 1\nports = "Y A VDD VSS"\noutput = "Y"\nfunction = "!A"\nfootprint = "inv"\n'


def test_committed_table_loads():
    table = cells.load()
    assert list(table) == ["isk_inv_1", "isk_inv_4", "isk_buf_4", "isk_clkbuf_4"]
    assert [cells.inverting(rec) for rec in table.values()] == [True, True, False, False]
    assert all(cells.inputs(rec) == ["A"] for rec in table.values())


def test_a_good_record_loads(tmp_path):
    (tmp_path / "cells.toml").write_text(GOOD)
    assert cells.load(tmp_path / "cells.toml")["isk_x"]["drive"] == 1  # drive 1, the least there is


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(cells.CellsError, match="cell record table not found"):
        cells.load(tmp_path / "none.toml")
    with pytest.raises(cells.CellsError, match="cells_garbled.toml: not valid TOML"):
        cells.load(CASES / "cells_garbled.toml")
    (tmp_path / "cells.toml").write_text("# no records\n")
    with pytest.raises(cells.CellsError, match="no cell records"):
        cells.load(tmp_path / "cells.toml")


@pytest.mark.parametrize("old, new, message", [
    ('footprint = "inv"\n', "", r"unknown keys \[\], missing keys \['footprint'\]"),
    ('kind = "inv"', 'kind = "nand"', r"kind must be one of \['inv', 'buf'\], not 'nand'"),
    ('output = "Y"', 'output = "Z"', r"ports 'Y A VDD VSS' need VDD, VSS and the output 'Z'"),
    ('function = "!A"', 'function = "!B"', r"function '!B' must name inputs among \['A'\] only"),
    ('function = "!A"', 'function = "!VDD"', r"function '!VDD' must name inputs among \['A'\] only"),
    ("drive = 1", "drive = 0", r"drive must be a whole number of at least 1, not 0"),
])
def test_bad_record_fails(tmp_path, old, new, message):
    assert GOOD.count(old) == 1
    (tmp_path / "cells.toml").write_text(GOOD.replace(old, new))
    with pytest.raises(cells.CellsError, match=rf"\[isk_x\]: {message}"):
        cells.load(tmp_path / "cells.toml")


def test_signoff_cells_are_records_with_their_ports():
    table = cells.load()
    found = 0
    for path in sorted(ROOT.glob("signoff/*.toml")):
        config = tomllib.loads(path.read_text())
        for cell in config.get("cell", []):
            assert cell["name"] in table, (path.name, cell["name"])
            assert cell["ports"] == table[cell["name"]]["ports"], (path.name, cell["name"])
            found += 1
        for name in config.get("library", {}).get("cells", []):
            assert name in table, (path.name, name)
    assert found >= len(table)  # the signoff files were read: no silent pass on an empty glob


def symbol_pins(text):
    """{pin: dir} of an xschem symbol's pin boxes (lines 'B 5 ... {name=P dir=D}'); a pin without both fails."""
    pins = {}
    for line in text.splitlines():
        if not line.startswith("B 5 "):
            continue
        name, direction = re.search(r"\bname=([^\s}]+)", line), re.search(r"\bdir=(\w+)", line)
        if not name or not direction or name.group(1) in pins:
            raise ValueError(f"pin box without one name and dir: {line!r}")
        pins[name.group(1)] = direction.group(1)
    return pins


def test_symbol_pin_reader_fails_on_a_garbled_pin():
    assert symbol_pins("B 5 0 0 1 1 {name=A dir=in}\nB 4 0 0 1 1 {}\n") == {"A": "in"}
    with pytest.raises(ValueError, match="without one name and dir"):
        symbol_pins("B 5 0 0 1 1 {name=A}\n")
    with pytest.raises(ValueError, match="without one name and dir"):
        symbol_pins("B 5 0 0 1 1 {name=A dir=in}\nB 5 2 2 3 3 {name=A dir=in}\n")


@pytest.mark.parametrize("cell", list(cells.load()))
def test_xschem_symbol_pins_are_the_records_ports(cell):
    rec = cells.load()[cell]
    sym, sch = ROOT / "xschem" / f"{cell}.sym", ROOT / "xschem" / f"{cell}.sch"
    assert sym.is_file() and sch.is_file(), cell
    want = {rec["output"]: "out", **{pin: "in" for pin in cells.inputs(rec)}, **{s: "inout" for s in cells.SUPPLIES}}
    assert set(want) == set(rec["ports"].split())
    assert symbol_pins(sym.read_text()) == want


def test_sizing_rows_are_the_records():
    table, rows = cells.load(), sizing.load()
    assert set(rows) == set(table)
    assert {name: row["kind"] for name, row in rows.items()} == {name: rec["kind"] for name, rec in table.items()}


def test_main_prints_names(capsys):
    assert cells.main([]) == 0
    assert capsys.readouterr().out.split() == list(cells.load())
    assert cells.main(["buf"]) == 0
    assert capsys.readouterr().out.split() == ["isk_buf_4", "isk_clkbuf_4"]
    assert cells.main(["inv"]) == 0
    assert capsys.readouterr().out.split() == ["isk_inv_1", "isk_inv_4"]


@pytest.mark.parametrize("argv", [["nand"], ["inv", "buf"]])
def test_main_bad_argument(argv, capsys):
    assert cells.main(argv) == 2
    assert "usage: python -m inskew.cells [inv|buf]" in capsys.readouterr().err


def test_a_kind_that_does_not_fit_the_function_fails(tmp_path):
    """An inverter record whose function is the input itself, and a buffer whose function inverts, each fail."""
    for kind, function in (("inv", "A"), ("buf", "!A")):
        path = tmp_path / f"{kind}.toml"
        path.write_text(f'[isk_x_1]\nkind = "{kind}"\ndrive = 1\nports = "Y A VDD VSS"\noutput = "Y"\n'
                        f'function = "{function}"\nfootprint = "x"\n')
        with pytest.raises(cells.CellsError, match="does not fit function"):
            cells.load(path)


def test_a_bad_argument_is_refused_before_the_table_is_read(monkeypatch, tmp_path):
    """python -m inskew.cells nand returns 2 even when the table is missing."""
    monkeypatch.setattr(cells, "CELLS", tmp_path / "none.toml")
    assert cells.main(["nand"]) == 2
    assert cells.main([]) == 1


def test_a_buffer_with_two_inputs_fails(tmp_path):
    """Kinds inv and buf have one input; a record with two fails."""
    path = tmp_path / "two.toml"
    path.write_text('[two]\nkind = "buf"\ndrive = 1\nports = "Q A B VDD VSS"\noutput = "Q"\nfunction = "A&B"\n'
                    'footprint = "two"\n')
    with pytest.raises(cells.CellsError, match="has one input"):
        cells.load(path)


def test_subckt_ports_keep_the_netlists_order_and_spelling(tmp_path):
    path = CASES / "fo4_record_ports.spice"
    assert cells.subckt_ports(path, "isk_inv_4") == ["A", "Y", "VSS", "VDD"]
    assert cells.subckt_ports(path, "ISK_BUF_4") == ["X", "A", "VDD", "VSS", "B"]
    (tmp_path / "lower.spice").write_text(".SUBCKT isk_inv_1 y a\n+ vdd vss params: w=1\n.ends\n")
    assert cells.subckt_ports(tmp_path / "lower.spice", "isk_inv_1") == ["y", "a", "vdd", "vss"]
    with pytest.raises(cells.CellsError, match="no .subckt isk_inv_9"):
        cells.subckt_ports(path, "isk_inv_9")
    with pytest.raises(cells.CellsError, match="none.spice: netlist not found"):
        cells.subckt_ports(tmp_path / "none.spice", "isk_inv_1")
