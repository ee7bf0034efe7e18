"""Tests of inskew.liberty."""
import math
from pathlib import Path

import pytest

from inskew import liberty

CASES = Path(__file__).parent / "cases"
INV = {"kind": "inv", "drive": 1, "ports": "Y A VDD VSS", "output": "Y", "function": "!A", "footprint": "inv"}
BUF = {"kind": "buf", "drive": 4, "ports": "X A VDD VSS", "output": "X", "function": "A", "footprint": "buf"}
CORNER = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
# unequal thresholds, so that a rise/fall or lower/upper swap shows in the text
THRESHOLDS = {"input_threshold_pct_rise": 0.5, "input_threshold_pct_fall": 0.45,
              "output_threshold_pct_rise": 0.55, "output_threshold_pct_fall": 0.4,
              "slew_lower_threshold_pct_rise": 0.2, "slew_lower_threshold_pct_fall": 0.3,
              "slew_upper_threshold_pct_rise": 0.8, "slew_upper_threshold_pct_fall": 0.7}
SLEWS, LOADS = [0.1, 0.2], [0.001, 0.01]
INV_TABLES = {"index_1": SLEWS, "index_2": LOADS, "cell_rise": [[0.011, 0.012], [0.021, 0.022]],
              "rise_transition": [[0.031, 0.032], [0.041, 0.042]], "cell_fall": [[0.051, 0.052], [0.061, 0.062]],
              "fall_transition": [[0.071, 0.072], [0.081, 0.082]]}
INV_ENERGY = {"rise_power": [[0.0011, 0.0012], [0.0021, 0.0022]], "fall_power": [[0.0031, 0.0032], [0.0041, 0.0042]]}
INV_LEAK = [("!A&Y", 30.0), ("A&!Y", 50.0)]
INV_CAPS = {"rise": 0.002, "fall": 0.003, "rise_range": [0.0019, 0.0021], "fall_range": [0.0028, 0.0032]}
# the buffer's load index is its own (drive 4), not the template's
BUF_TABLES = {"index_1": SLEWS, "index_2": [0.001, 0.04], "cell_rise": [[0.111, 0.112], [0.121, 0.122]],
              "rise_transition": [[0.131, 0.132], [0.141, 0.142]], "cell_fall": [[0.151, 0.152], [0.161, 0.162]],
              "fall_transition": [[0.171, 0.172], [0.181, 0.182]]}
BUF_ENERGY = {"rise_power": [[0.0051, 0.0052], [0.0061, 0.0062]], "fall_power": [[0.0071, 0.0072], [0.0081, 0.0082]]}
BUF_LEAK = [("!A&!X", 10.0), ("A&X", 25.0)]
BUF_CAPS = {"rise": 0.004, "fall": 0.005, "rise_range": [0.0039, 0.0041], "fall_range": [0.0048, 0.0052]}


def hand_library():
    """The hand library: an inverter and a buffer on a 2 x 2 grid."""
    lib = liberty.header("hand_lib", CORNER, THRESHOLDS, SLEWS, LOADS)
    lib.groups.append(liberty.cell("hand_inv", INV, 5.4432, INV_TABLES, INV_ENERGY, INV_LEAK, INV_CAPS, 0.2))
    lib.groups.append(liberty.cell("hand_buf", BUF, 8.1648, BUF_TABLES, BUF_ENERGY, BUF_LEAK, BUF_CAPS, 0.2))
    return lib


def test_table_text():
    group = liberty.table("cell_rise", "delay_7x7", [0.1, 0.2], [0.001, 0.01], [[1, 2], [3, 4]], "x")
    assert str(group) == """cell_rise (delay_7x7) {
  index_1 ( \\
    "0.1, 0.2" \\
  );
  index_2 ( \\
    "0.001, 0.01" \\
  );
  values ( \\
    "1, 2", \\
    "3, 4" \\
  );
}"""


def test_hand_cells_text():
    """The hand library's text is the golden file, written once by liberty.text and checked against its inputs."""
    # The file holds leakage means of 40 and 17.5 pW, capacitances of 0.0025 and 0.0045 pF, min and max
    # capacitance from each cell's load index, a negative_unate inverter and a positive_unate buffer.
    assert liberty.text(hand_library()) == (CASES / "liberty_hand_cell.lib").read_text()


def test_round_trip(tmp_path):
    path = tmp_path / "hand.lib"
    path.write_text(liberty.text(hand_library()))
    lib = liberty.read(path)
    for name, tables, energy in (("hand_inv", INV_TABLES, INV_ENERGY), ("hand_buf", BUF_TABLES, BUF_ENERGY)):
        found = liberty.cell_tables(lib, name)
        assert sorted(found) == sorted(liberty.TABLES + ("rise_power", "fall_power"))
        for kind, (i1, i2, values) in found.items():
            assert (i1, i2) == (tables["index_1"], tables["index_2"])
            assert values == (tables if kind in tables else energy)[kind]
    assert lib.get_attribute("time_unit") == "1ns"
    assert [str(v) for v in lib.get_attribute("capacitive_load_unit")] == ["1", "pf"]
    assert lib.get_attribute("leakage_power_unit") == "1pW"
    assert lib.get_attribute("voltage_unit") == "1V"
    (conditions,) = lib.get_groups("operating_conditions")
    assert conditions.args == ["typ_1p20V_25C"] and lib.get_attribute("default_operating_conditions") == "typ_1p20V_25C"
    assert conditions.get_attribute("voltage") == 1.2 and conditions.get_attribute("temperature") == 25


@pytest.mark.parametrize("index", [[0.1, 0.1], [0.2, 0.1], [0, 0.1], [-0.1, 0.1], []])
def test_bad_index_fails(index):
    with pytest.raises(liberty.LibertyError, match=r"x index_1: index .* is not positive and strictly increasing"):
        liberty.table("cell_rise", "delay_7x7", index, [0.001, 0.01], [[1, 2], [3, 4]], "x")
    with pytest.raises(liberty.LibertyError, match=r"x index_2: index"):
        liberty.table("cell_rise", "delay_7x7", [0.1, 0.2], index, [[1, 2], [3, 4]], "x")


def test_index_just_inside_passes():
    assert liberty.check_index([1e-9, 0.1, 0.1000001], "x") == [1e-9, 0.1, 0.1000001]


@pytest.mark.parametrize("values", [[[1, 2]], [[1, 2], [3, 4], [5, 6]], [[1, 2], [3, 4, 5]], [[1], [3, 4]]])
def test_wrong_shape_fails(values):
    with pytest.raises(liberty.LibertyError, match=r"x: values are not 2 x 2"):
        liberty.table("cell_rise", "delay_7x7", [0.1, 0.2], [0.001, 0.01], values, "x")


@pytest.mark.parametrize("bad", [math.nan, math.inf, "1"])
def test_value_not_a_finite_number_fails(bad):
    with pytest.raises(liberty.LibertyError, match=r"is not a finite number"):
        liberty.table("cell_rise", "delay_7x7", [0.1, 0.2], [0.001, 0.01], [[1, 2], [3, bad]], "x")


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match=r"none.lib: Liberty file not found"):
        liberty.read(tmp_path / "none.lib")


def test_read_garbled_file_fails():
    with pytest.raises(liberty.LibertyError, match=r"liberty_garbled.lib: liberty-parser cannot read it"):
        liberty.read(CASES / "liberty_garbled.lib")


def test_cell_without_fall_transition_fails():
    lib = liberty.read(CASES / "liberty_missing_table.lib")
    with pytest.raises(liberty.LibertyError, match=r"cell hand_inv: no fall_transition table"):
        liberty.cell_tables(lib, "hand_inv")


def test_read_nan_value_fails():
    lib = liberty.read(CASES / "liberty_nan_value.lib")
    with pytest.raises(liberty.LibertyError, match=r"cell hand_inv cell_fall.*nan"):
        liberty.cell_tables(lib, "hand_inv")


def test_missing_cell_fails():
    with pytest.raises(liberty.LibertyError, match=r"cell hand_nor: 0 cell groups"):
        liberty.cell_tables(liberty.read(CASES / "liberty_hand_cell.lib"), "hand_nor")
