"""Tests of inskew.verilog."""
import re
from pathlib import Path

import pytest

from inskew import cells, characterise, liberty, verilog

ROOT = Path(__file__).resolve().parent.parent
CORNER = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
THRESHOLDS = {f"{k}_{e}": v for k, v in (("input_threshold_pct", 0.5), ("output_threshold_pct", 0.5),
                                         ("slew_lower_threshold_pct", 0.2), ("slew_upper_threshold_pct", 0.8))
              for e in ("rise", "fall")}
INV = {"kind": "inv", "drive": 1, "ports": "Y A VDD VSS", "output": "Y", "function": "!A", "footprint": "inv"}
BUF = {"kind": "buf", "drive": 4, "ports": "X A VDD VSS", "output": "X", "function": "A", "footprint": "buf"}
SLEWS, LOADS = [0.1, 0.2, 0.4], [0.001, 0.01, 0.05]
# every entry differs, and cell_rise from cell_fall, so that an index slip or a rise/fall swap shows
RISE = [[0.11, 0.12, 0.13], [0.21, 0.22, 0.23], [0.31, 0.32, 0.33]]
FALL = [[0.51, 0.52, 0.53], [0.61, 0.62, 0.63], [0.71, 0.72, 0.73]]


def hand_library(tmp_path):
    """A hand inverter and buffer (tables shifted by 1 ns) written through inskew.liberty and read back."""
    lib = liberty.header("hand_lib", CORNER, THRESHOLDS, SLEWS, LOADS)
    for name, rec, shift in (("hand_inv", INV, 0), ("hand_buf", BUF, 1)):
        rise = [[v + shift for v in row] for row in RISE]
        fall = [[v + shift for v in row] for row in FALL]
        tables = {"index_1": SLEWS, "index_2": LOADS, "cell_rise": rise, "rise_transition": rise,
                  "cell_fall": fall, "fall_transition": fall}
        energy = {"rise_power": rise, "fall_power": fall}
        caps = {"rise": 0.002, "fall": 0.003, "rise_range": [0.002, 0.002], "fall_range": [0.003, 0.003]}
        lib.groups.append(liberty.cell(name, rec, 5.0, tables, energy, [("!A", 1.0), ("A", 2.0)], caps, 0.4))
    path = tmp_path / "hand.lib"
    path.write_text(liberty.text(lib))
    return liberty.read(path)


def test_inverter_model(tmp_path):
    text = verilog.model("hand_inv", INV, hand_library(tmp_path), "hand.lib", (1, 1))
    assert "\nmodule hand_inv (Y, A);\n  output Y;\n  input A;\n" in text
    assert "\n  assign Y = ~A;\n" in text
    assert "\n  specify\n    (A => Y) = (0.22, 0.62);\n  endspecify\nendmodule\n" in text
    assert "input slew 0.2 ns, load 0.01 pF" in text


def test_buffer_model(tmp_path):
    text = verilog.model("hand_buf", BUF, hand_library(tmp_path), "hand.lib", (1, 1))
    assert "\nmodule hand_buf (X, A);\n" in text and "\n  assign X = A;\n" in text
    assert "    (A => X) = (1.22, 1.62);\n" in text


def test_delays_at_other_entries(tmp_path):
    lib = hand_library(tmp_path)
    assert verilog.delays(lib, "hand_inv", (2, 0)) == (0.31, 0.71, 0.4, 0.001)
    assert verilog.delays(lib, "hand_inv", (0, 2)) == (0.13, 0.53, 0.1, 0.05)


@pytest.mark.parametrize("entry", [(3, 1), (1, 3)])
def test_delays_outside_the_table_fail(tmp_path, entry):
    with pytest.raises(verilog.VerilogError, match=rf"hand_inv: cell_rise has no entry \({entry[0]}, {entry[1]}\)"):
        verilog.delays(hand_library(tmp_path), "hand_inv", entry)


@pytest.mark.parametrize("entry", [(-1, 1), (1, -1)])
def test_delays_at_a_negative_entry_fail(tmp_path, entry):
    with pytest.raises(verilog.VerilogError, match=r"hand_inv: cell_rise has no entry"):
        verilog.delays(hand_library(tmp_path), "hand_inv", entry)


def test_delays_of_a_missing_cell_fail(tmp_path):
    with pytest.raises(liberty.LibertyError, match=r"cell hand_nor: 0 cell groups"):
        verilog.delays(hand_library(tmp_path), "hand_nor")


def test_expression():
    assert verilog.expression("!A") == "~A"
    assert verilog.expression("!(A & B) | C ^ D_1") == "~(A & B) | C ^ D_1"


@pytest.mark.parametrize("function", ["A + B", "A;", "A'", "A*B", "", "A\nassign Z = 1"])
def test_expression_outside_names_and_operators_fails(function):
    with pytest.raises(verilog.VerilogError, match=r"has characters outside names and ! & \| \^ \( \)"):
        verilog.expression(function)


def test_committed_models_name_the_typical_liberty_entries():
    """verilog/central/*.v against lib/central/inskew_central_typ_1p20V_25C.lib (committed files only)."""
    lib = liberty.read(ROOT / "lib" / "central" / "inskew_central_typ_1p20V_25C.lib")
    records = cells.load()
    models = sorted((ROOT / "verilog" / "central").glob("*.v"))
    assert [m.stem for m in models] == sorted(g.args[0] for g in lib.get_groups("cell"))
    for path in models:
        text, rec = path.read_text(), records[path.stem]
        tables = liberty.cell_tables(lib, path.stem)
        (a, out, rise, fall), = re.findall(r"^    \((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);$", text, re.MULTILINE)
        assert (a, out) == (cells.inputs(rec)[0], rec["output"])
        i, j = characterise.ENTRY
        assert rise == f"{tables['cell_rise'][2][i][j]:.6g}", path.name
        assert fall == f"{tables['cell_fall'][2][i][j]:.6g}", path.name
        i1, i2, _ = tables["cell_rise"]
        assert f"input slew {i1[i]:.6g} ns, load {i2[j]:.6g} pF" in text, path.name
        assert f"assign {out} = {verilog.expression(rec['function'])};" in text


def test_names_side_by_side_are_refused():
    """Liberty's AND written as a space ("A B") is not translated, so it fails rather than pass through."""
    with pytest.raises(verilog.VerilogError, match="side by side"):
        verilog.expression("A B")
