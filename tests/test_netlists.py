"""Tests of inskew.netlists."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from inskew import netlists, sizing

CASES = Path(__file__).parent / "cases"
SIZES = sizing.load()
CELLS = ("isk_inv_1", "isk_inv_4", "isk_buf_4", "isk_clkbuf_4")
PORTS = {"inv": ["Y", "A", "VDD", "VSS"], "buf": ["X", "A", "VDD", "VSS"]}
NODES = {
    "inv": {"XMP": ["Y", "A", "VDD", "VDD"], "XMN": ["Y", "A", "VSS", "VSS"]},
    "buf": {"XMP1": ["n1", "A", "VDD", "VDD"], "XMN1": ["n1", "A", "VSS", "VSS"],
            "XMP2": ["X", "n1", "VDD", "VDD"], "XMN2": ["X", "n1", "VSS", "VSS"]},
}


@pytest.fixture(scope="module")
def exported(tmp_path_factory):
    """{cell: netlist path} of the four cells exported into a temporary folder."""
    out = tmp_path_factory.mktemp("netlist")
    return {cell: netlists.export(cell, out_dir=out) for cell in CELLS}


def expected_devices(row):
    """{device: (model, ng, w)} that the sizing row asks for."""
    if row["kind"] == "inv":
        (ng, wn, wp), = sizing.stages(row)
        return {"XMN": ("sg13_lv_nmos", ng, wn), "XMP": ("sg13_lv_pmos", ng, wp)}
    devices = {}
    for stage, (ng, wn, wp) in enumerate(sizing.stages(row), 1):
        devices[f"XMN{stage}"] = ("sg13_lv_nmos", ng, wn)
        devices[f"XMP{stage}"] = ("sg13_lv_pmos", ng, wp)
    return devices


def test_central_cells_are_in_the_table():
    assert set(CELLS) <= set(SIZES)


def size_errors(devices, row):
    """What differs between a netlist's devices and the sizing row: names, model, w, l, ng, m."""
    want = expected_devices(row)
    if sorted(devices) != sorted(want):
        return [f"devices {sorted(devices)}, not {sorted(want)}"]
    errors = []
    for name, (model, ng, width) in want.items():
        got = devices[name]
        for key, value, expected in [("model", got["model"], model), ("ng", got["ng"], ng), ("m", got["m"], 1)]:
            if value != expected:
                errors.append(f"{name} {key} {value}, not {expected}")
        for key, value, expected in [("w", got["w"], width), ("l", got["l"], row["l"])]:
            if abs(value - expected) > 1e-6:
                errors.append(f"{name} {key} {value} um, not {expected} um")
    return errors


@pytest.mark.parametrize("cell", CELLS)
def test_devices_hold_the_sizing_table(exported, cell):
    assert size_errors(netlists.parse(exported[cell]), SIZES[cell]) == []


@pytest.mark.parametrize("cell", ["isk_inv_1", "isk_buf_4"])
@pytest.mark.parametrize("device, key, change", [
    ("XMN", "w", 0.01), ("XMP", "w", -0.01), ("XMN", "l", 0.01), ("XMP", "ng", 1), ("XMN", "m", 1),
    ("XMN", "model", "sg13_lv_pmos"),
])
def test_size_check_catches_one_step_off(exported, cell, device, key, change):
    """A width or length one 10 nm grid step off, one finger more, m = 2 or a swapped model is reported."""
    devices = netlists.parse(exported[cell])
    name = device if SIZES[cell]["kind"] == "inv" else device + "2"
    if isinstance(change, str):
        devices[name][key] = change
    else:
        devices[name][key] += change
    errors = size_errors(devices, SIZES[cell])
    assert len(errors) == 1 and errors[0].startswith(f"{name} {key} ")


@pytest.mark.parametrize("cell", CELLS)
def test_subckt_ports_in_order(exported, cell):
    name, ports, _ = netlists.read(exported[cell])
    assert name == cell
    assert ports == PORTS[SIZES[cell]["kind"]]


@pytest.mark.parametrize("cell", CELLS)
def test_device_nodes(exported, cell):
    """Drain, gate, source, bulk of every device; in buffers n1 joins stage 1's drains to stage 2's gates."""
    devices = netlists.parse(exported[cell])
    assert {name: dev["nodes"] for name, dev in devices.items()} == NODES[SIZES[cell]["kind"]]


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_is_the_subckt_alone(exported, cell):
    """Only comments outside the .subckt; no .lib, .include or .control anywhere."""
    lines = [line.strip() for line in exported[cell].read_text().splitlines() if line.strip()]
    dots = [line.split()[0].lower() for line in lines if line.startswith(".")]
    assert dots == [".subckt", ".ends"]
    start, end = lines.index(next(line for line in lines if line.startswith(".subckt"))), lines.index(".ends")
    assert all(line.startswith("*") for line in lines[:start] + lines[end + 1:])


def test_symbols_place_pins_in_port_order(tmp_path):
    """Each .sym, placed in a schematic, gives an instance line with its pins in the .subckt's order."""
    pins = {"Y": (40, 0), "X": (40, 0), "A": (-40, 0), "VDD": (0, -40), "VSS": (0, 40)}
    text = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    for index, cell in enumerate(CELLS, 1):
        x = 200 * index
        text += f"C {{{cell}.sym}} {x} 0 0 0 {{name=x{index}}}\n"
        for pin in PORTS[SIZES[cell]["kind"]]:
            px, py = pins[pin]
            label = pin if pin in ("VDD", "VSS") else f"{pin.lower()}{index}"
            kind = {"A": "ipin", "VDD": "lab_pin", "VSS": "lab_pin"}.get(pin, "opin")
            text += f"C {{{kind}.sym}} {x + px} {py} 0 0 {{name=l{index}{pin} lab={label}}}\n"
    (tmp_path / "bench.sch").write_text(text)
    lines = netlists.run_xschem(tmp_path / "bench.sch", tmp_path, "bench.spice").read_text().splitlines()
    for index, cell in enumerate(CELLS, 1):
        out = "y" if SIZES[cell]["kind"] == "inv" else "x"
        assert f"x{index} {out}{index} a{index} VDD VSS {cell}" in lines
        assert f".subckt {cell} {' '.join(PORTS[SIZES[cell]['kind']])}" in lines


def test_units_of_length(tmp_path):
    path = tmp_path / "units.spice"
    path.write_text(".subckt u Y A VDD VSS\nXMN Y A VSS VSS sg13_lv_nmos w=780n l=1.3e-7 ng=1 m=1\n.ends\n")
    device = netlists.parse(path)["XMN"]
    assert device["w"] == pytest.approx(0.78, abs=1e-9)
    assert device["l"] == pytest.approx(0.13, abs=1e-9)


@pytest.mark.parametrize("case, message", [
    ("netlist_no_ends.spice", "has no .ends"),
    ("netlist_bad_width.spice", "is not a length"),
    ("netlist_no_ng.spice", "lacks ng"),
    ("netlist_three_nodes.spice", "not a 4-terminal"),
    ("netlist_other_model.spice", "'sg13_hv_nmos' is not one of"),
    ("netlist_include.spice", "unexpected line inside"),
    ("netlist_top_level.spice", "unexpected line after"),
    ("netlist_twice.spice", "appears twice"),
    ("netlist_no_subckt.spice", "could not find"),
    ("netlist_missing_symbol.spice", "could not find"),
    ("netlist_empty.spice", "has no devices"),
    ("netlist_top_only.spice", "unexpected line before"),
    ("netlist_comments_only.spice", "no .subckt"),
])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(netlists.NetlistError, match=message):
        netlists.parse(CASES / case)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlists.NetlistError, match="netlist not found"):
        netlists.parse(tmp_path / "isk_inv_1.spice")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(netlists.NetlistError, match=r"^xschem/isk_nosuch\.sch not found$"):
        netlists.export("isk_nosuch", out_dir=tmp_path)
    assert not (tmp_path / "isk_nosuch.spice").exists()


def test_xschem_error_fails_and_removes_the_netlist(tmp_path):
    """An undriven gate makes xschem exit non-zero; a netlist left from before is removed."""
    stale = tmp_path / "netlist_open_gate.spice"
    stale.write_text("* stale\n")
    with pytest.raises(netlists.NetlistError, match="xschem exited [1-9]"):
        netlists.export("netlist_open_gate", out_dir=tmp_path, sch_dir=CASES)
    assert not stale.exists()


def test_missing_symbol_fails_though_xschem_exits_0(tmp_path):
    with pytest.raises(netlists.NetlistError, match="Symbol not found"):
        netlists.export("netlist_no_symbol", out_dir=tmp_path, sch_dir=CASES)
    assert not (tmp_path / "netlist_no_symbol.spice").exists()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(netlists.NetlistError, match="kit xschemrc not found"):
        netlists.export("isk_inv_1", out_dir=tmp_path)


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(netlists.NetlistError, match="xschem not found"):
        netlists.export("isk_inv_1", out_dir=tmp_path)


def test_another_pdk_in_the_environment_still_reads_the_kit(tmp_path, monkeypatch):
    """The project's xschemrc sets PDK=ihp-sg13g2 whatever the environment names."""
    monkeypatch.setenv("PDK", "nokit")
    assert sorted(netlists.parse(netlists.export("isk_inv_1", out_dir=tmp_path))) == ["XMN", "XMP"]


def test_main_fails_on_a_missing_cell_and_without_cells(capsys):
    assert netlists.main(["isk_nosuch"]) == 1
    assert capsys.readouterr().err == "netlists: isk_nosuch: xschem/isk_nosuch.sch not found\n"
    assert netlists.main([]) == 2


def test_command_on_a_cell_without_schematic_prints_one_line(tmp_path):
    """python -m inskew.netlists on a cell with no xschem/CELL.sch fails with one line and no traceback."""
    env = dict(os.environ, PYTHONPATH=str(netlists.ROOT))
    run = subprocess.run([sys.executable, "-m", "inskew.netlists", "isk_nosuch"], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert run.stderr == "netlists: isk_nosuch: xschem/isk_nosuch.sch not found\n"
    assert run.stdout == ""


@pytest.mark.parametrize("home", ["empty", "unset"])
def test_export_works_with_an_empty_or_unset_home(tmp_path, monkeypatch, home):
    """xschem runs with a temporary HOME of its own; the caller's HOME folder is left as it was."""
    folder = tmp_path / "home"
    folder.mkdir()
    if home == "empty":
        monkeypatch.setenv("HOME", str(folder))
    else:
        monkeypatch.delenv("HOME", raising=False)
    assert sorted(netlists.parse(netlists.export("isk_inv_1", out_dir=tmp_path / "out"))) == ["XMN", "XMP"]
    assert list(folder.iterdir()) == []
