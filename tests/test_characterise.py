"""Tests of inskew.characterise."""
import re
from pathlib import Path

import pytest

from inskew import cells, characterise, fo4, liberty, spice

CASES = Path(__file__).parent / "cases"
CORNER = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
INV = {"kind": "inv", "drive": 1, "ports": "Y A VDD VSS", "output": "Y", "function": "!A", "footprint": "inv"}
BUF = {"kind": "buf", "drive": 4, "ports": "X A VDD VSS", "output": "X", "function": "A", "footprint": "buf"}
EXPECTED = {"s0l0": list(characterise.MEASURES), "s0l1": list(characterise.MEASURES),
            "leak0": ["i_vdd", "i_vin"], "leak1": ["i_vdd", "i_vin"]}
GRID = {"s0l0": (0.1, 0.001, 1.0, 2.0), "s0l1": (0.1, 0.01, 1.5, 2.5)}  # slew, load, rise and fall windows (ns)


def out(name):
    """The text of a hand ngspice output in tests/cases."""
    return (CASES / name).read_text()


def found(inv=True, **changes):
    """Hand measures of a 1 x 2 grid and the leakage points; changes: {'point.measure': value}."""
    lo, hi = (0.0, 1.2) if inv else (1.2, 0.0)  # the output at the end of the input's rising, falling edge
    # charge from VDD (s0l0, s0l1) over the input's rising and falling edge: most where the output rises
    e_r, e_f = ((-1e-15, -2e-15), (-10e-15, -25e-15)) if inv else ((-10e-15, -25e-15), (-1e-15, -2e-15))
    m = {"s0l0": {"tpd_in_r": 30e-12, "tpd_in_f": 40e-12, "tran_in_r": 50e-12, "tran_in_f": 60e-12,
                  "q_in_r": -3e-15, "q_in_f": 3.6e-15, "e_vdd_r": e_r[0], "e_vdd_f": e_f[0],
                  "v_end_r": lo, "v_end_f": hi, "slew_a_r": 100e-12, "slew_a_f": 100e-12},
         "s0l1": {"tpd_in_r": 70e-12, "tpd_in_f": 90e-12, "tran_in_r": 110e-12, "tran_in_f": 130e-12,
                  "q_in_r": -3.6e-15, "q_in_f": 4.8e-15, "e_vdd_r": e_r[1], "e_vdd_f": e_f[1],
                  "v_end_r": lo, "v_end_f": hi, "slew_a_r": 100e-12, "slew_a_f": 100e-12},
         "leak0": {"i_vdd": -50e-12, "i_vin": 2e-12}, "leak1": {"i_vdd": -25e-12, "i_vin": -5e-12}}
    for key, value in changes.items():
        point, name = key.split(".")
        m[point][name] = value
    return m


def reduce(rec, measures):
    """characterise.reduce on the hand grid at 1.2 V."""
    return characterise.reduce(rec, CORNER, GRID, measures, "hand")


# --- parse

def test_parse_good_output():
    values = characterise.parse(out("char_good.out"), EXPECTED, "case")
    assert list(values) == list(EXPECTED)
    assert values["s0l0"]["tpd_in_r"] == 1.74613e-11 and values["s0l1"]["tpd_in_r"] == 6.5752e-11
    assert values["s0l1"]["e_vdd_f"] == -3.15065e-14 and values["s0l1"]["v_end_f"] == 1.2
    assert values["leak1"] == {"i_vdd": -4.40614e-11, "i_vin": -2.14151e-11}


@pytest.mark.parametrize("case, message", [
    ("char_missing_point.out", r"case: point s0l1: not run \(no 'char point s0l1' line\)"),
    ("char_missing_measure.out", r"case: point s0l1: missing tran_in_f"),
    ("char_garbled.out", r"case: point s0l1: q_in_f = 'abc' is not a number"),
    ("char_failed.out", r"case: point s0l1: meas tran tpd_in_r .* failed!"),
    ("char_timestep.out", r"case: point s0l1: doAnalyses: TRAN:  Timestep too small"),
])
def test_parse_bad_output_names_the_point(case, message):
    with pytest.raises(characterise.CharError, match=message):
        characterise.parse(out(case), EXPECTED, "case")


def test_parse_point_printed_twice_fails():
    with pytest.raises(characterise.CharError, match=r"case: point s0l0 printed twice"):
        characterise.parse(out("char_good.out") * 2, EXPECTED, "case")


def test_failing_measure_deck_fails_naming_the_point(tmp_path):
    """ngspice exits 0 on a failed measure, so p1, whose measure never triggers, fails though p0 parses."""
    deck = out("char_failing_measure.cir")
    with pytest.raises(characterise.CharError, match=r"point p1: meas tran never_in_r .* failed!"):
        spice.run(deck, {"p0": ["tpd_in_r"], "p1": ["never_in_r"]}, tmp_path, "fails", parse=characterise.parse)
    assert "char tpd_in_r = 7.0" in (tmp_path / "fails" / "ngspice.out").read_text()


# --- reduce

def test_reduce_inverter_edges_energy_leakage_and_caps():
    tables, energy, leakage, caps = reduce(INV, found())
    assert tables["index_1"] == [0.1] and tables["index_2"] == [0.001, 0.01]
    # the input's rising edge (tpd_in_r, tran_in_r) moves an inverter's output low
    assert tables["cell_fall"] == [[pytest.approx(0.03), pytest.approx(0.07)]]
    assert tables["cell_rise"] == [[pytest.approx(0.04), pytest.approx(0.09)]]
    assert tables["fall_transition"] == [[pytest.approx(0.05), pytest.approx(0.11)]]
    assert tables["rise_transition"] == [[pytest.approx(0.06), pytest.approx(0.13)]]
    # rise: 10 fC and 25 fC at 1.2 V, less 60 pW over 2 ns and 2.5 ns, less C V^2 = 0.00144 and 0.0144 pJ
    assert energy["rise_power"] == [[pytest.approx(0.01055988), pytest.approx(0.01559985)]]
    # fall: 1 fC and 2 fC at 1.2 V, less 30 pW over 1 ns and 1.5 ns
    assert energy["fall_power"] == [[pytest.approx(0.00119997), pytest.approx(0.002399955)]]
    assert [w for w, _ in leakage] == ["!A&Y", "A&!Y"]
    assert [p for _, p in leakage] == [pytest.approx(60.0), pytest.approx(36.0)]
    # 3 fC and 3.6 fC into A on its rising edge, 3.6 fC and 4.8 fC on its falling edge, at 1.2 V
    assert (caps["rise"], caps["fall"]) == (pytest.approx(0.00275), pytest.approx(0.0035))
    assert caps["rise_range"] == pytest.approx([0.0025, 0.003]) and caps["fall_range"] == pytest.approx([0.003, 0.004])


def test_reduce_buffer_edges_and_energy():
    tables, energy, leakage, _ = reduce(BUF, found(inv=False))
    assert tables["cell_rise"] == [[pytest.approx(0.03), pytest.approx(0.07)]]
    assert tables["cell_fall"] == [[pytest.approx(0.04), pytest.approx(0.09)]]
    assert tables["rise_transition"] == [[pytest.approx(0.05), pytest.approx(0.11)]]
    assert tables["fall_transition"] == [[pytest.approx(0.06), pytest.approx(0.13)]]
    # rise: 10 fC and 25 fC less 30 pW over 1 ns and 1.5 ns less C V^2; fall: 1 fC and 2 fC less 60 pW over 2, 2.5 ns
    assert energy["rise_power"] == [[pytest.approx(0.01055997), pytest.approx(0.015599955)]]
    assert energy["fall_power"] == [[pytest.approx(0.00119988), pytest.approx(0.00239985)]]
    assert [w for w, _ in leakage] == ["!A&!X", "A&X"]


@pytest.mark.parametrize("key, bad, good", [("s0l1.v_end_r", 0.0241, 0.0239), ("s0l1.v_end_f", 1.1759, 1.1761)])
def test_reduce_output_not_settled_fails_just_past_two_percent(key, bad, good):
    edge = "rising" if key.endswith("_r") else "falling"
    with pytest.raises(characterise.CharError, match=rf"hand: point s0l1: Y at .* {edge} edge, not settled"):
        reduce(INV, found(**{key: bad}))
    reduce(INV, found(**{key: good}))


def test_reduce_inverter_measures_on_a_buffer_fail():
    with pytest.raises(characterise.CharError, match=r"point s0l0: X at 0 V at the end of the input's rising edge"):
        reduce(BUF, found(inv=True))


@pytest.mark.parametrize("key", ["s0l1.tpd_in_f", "s0l0.tran_in_r"])
@pytest.mark.parametrize("bad", [0.0, -1e-12])
def test_reduce_non_positive_delay_fails(key, bad):
    point, name = key.split(".")
    with pytest.raises(characterise.CharError, match=rf"hand: point {point}: {name} = .* s is not positive"):
        reduce(INV, found(**{key: bad}))


def test_reduce_non_positive_leakage_and_capacitance_fail():
    with pytest.raises(characterise.CharError, match=r"hand: leakage at A=0 is -0.0012 pW, not positive"):
        reduce(INV, found(**{"leak0.i_vdd": 1e-15}))
    reduce(INV, found(**{"leak0.i_vdd": -1e-15}))
    with pytest.raises(characterise.CharError, match=r"hand: input capacitance on the rise edge is not positive"):
        reduce(INV, found(**{"s0l1.q_in_r": 1e-18}))


# --- timing, loads, corners, deck

def stop(slew, load, drive=1):
    """A point's stop time less its start (ns): two edges, each its ramp and settle time."""
    ramp, settle, _ = characterise.timing(slew, load, drive, 0.6)
    return 2 * (ramp + settle)


def test_stop_time_grows_with_slew_and_load():
    assert stop(0.2, 0.01) > stop(0.1, 0.01) and stop(0.1, 0.01) < stop(0.2, 0.01)
    assert stop(0.1, 0.1) > stop(0.1, 0.01) and stop(0.1, 0.01) < stop(0.1, 0.1)


def test_step_is_the_least_of_ramp_and_tau_over_40():
    # drive 1: tau = 8 kohm * (load + 4 fF); slew / 0.6 is the ramp
    assert characterise.timing(0.03, 0.01, 1, 0.6)[2] == pytest.approx(0.05 / 40)    # ramp 0.05 < tau 0.112
    assert characterise.timing(0.6, 0.001, 1, 0.6)[2] == pytest.approx(0.04 / 40)    # tau 0.04 < ramp 1
    assert characterise.timing(0.0126, 0.01, 1, 0.6)[2] == pytest.approx(0.021 / 40)  # just above the floor
    assert characterise.timing(0.006, 0.01, 1, 0.6)[2] == 0.0005                     # 0.01 / 40 is below it


def test_kit_loads_are_the_kits_x4_grid():
    assert characterise.kit_loads(4) == [0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2]
    assert characterise.kit_loads(1) == list(characterise.KIT_LOADS_X1)
    kit = fo4.kit_path("libs.ref", "sg13g2_stdcell", "lib", fo4.LIBERTY).read_text()
    cell = kit[kit.index("cell (sg13g2_inv_4)"):]
    assert re.search(r'index_2 \("([^"]*)"\)', cell).group(1) == "0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2"


# --- the index rule

def test_load_index_of_x1_x4_and_x8_by_hand():
    # ten points from 1 fF to 0.3 pF times the drive, each step (300 d)^(1/9), to four significant digits
    # X1: 300^(1/9) = 1.8853; X4: 1200^(1/9) = 2.1988; X8: 2400^(1/9) = 2.3744
    assert characterise.load_index(1, "x1") == [0.001, 0.001885, 0.003552, 0.006694, 0.01262, 0.02378, 0.04481,
                                                0.08446, 0.1592, 0.3]
    assert characterise.load_index(4, "x4") == [0.001, 0.002199, 0.004834, 0.01063, 0.02336, 0.05136, 0.1129,
                                                0.2483, 0.5458, 1.2]
    assert characterise.load_index(8, "x8") == [0.001, 0.002375, 0.005638, 0.01339, 0.03179, 0.07549, 0.1793,
                                                0.4257, 1.011, 2.4]


def test_a_cell_that_needs_an_eleventh_load_point_is_refused_by_name():
    # X16: 4800^(1/9) = 2.565, above 2.4; X10 (3000^(1/9) = 2.435) is just past, X9 (2700^(1/9) = 2.404) too
    for drive in (16, 10, 9.01):
        with pytest.raises(characterise.CharError, match=r"isk_inv_x: its loads of 1 to .* fF need steps of "
                                                         r".* above the index rule's 2.4: the rule would need point 11"):
            characterise.load_index(drive, "isk_inv_x")
    # 2.4^9 = 2641.8: 8.8 x 300 fF keeps the steps at 2.3998
    assert len(characterise.load_index(8.8, "isk_inv_x")) == 10
    with pytest.raises(characterise.CharError, match="isk_inv_x: drive 0"):
        characterise.load_index(0, "isk_inv_x")


def test_slew_index_fills_the_kits_first_gap_by_hand():
    # (96.6 / 18.6)^(1/4) = 1.5096: 28.08, 42.39, 63.99 ps between the kit's 18.6 and 96.6 ps
    assert characterise.slew_index() == [0.0186, 0.02808, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263,
                                         2.5074]
    assert len(characterise.slew_index()) == characterise.MAX_POINTS
    with pytest.raises(characterise.CharError, match="exceed 10 points"):
        characterise.slew_index(fill=4)


def test_corners_of_the_limits_file():
    assert [c["name"] for c in characterise.corners()] == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]


def test_corners_missing_or_lacking_vdd_fail(tmp_path):
    with pytest.raises(characterise.CharError, match=r"none.toml: limits file not found"):
        characterise.corners(tmp_path / "none.toml")
    with pytest.raises(characterise.CharError, match=r"corner .*slow_1p08V_125C.* lacks name, process, vdd or temp"):
        characterise.corners(CASES / "char_corner_no_vdd.toml")


def test_corners_garbled_fails():
    with pytest.raises(characterise.CharError, match=r"char_corner_garbled.toml"):
        characterise.corners(CASES / "char_corner_garbled.toml")


def test_config_cells():
    assert characterise.config_cells() == ["isk_inv_1", "isk_inv_4", "isk_buf_4", "isk_clkbuf_4"]
    with pytest.raises(characterise.CharError, match=r"\[library\] names no cells"):
        characterise.config_cells(CASES / "char_corner_no_vdd.toml")


def test_config_cells_missing_file_fails(tmp_path):
    with pytest.raises(characterise.CharError, match=r"none.toml"):
        characterise.config_cells(tmp_path / "none.toml")


def deck_points(text):
    """{point: (tran stop time in ns, its meas lines)} of a characterisation deck."""
    points = {}
    for part in text.split('echo "char point ')[1:]:
        name = part.split('"', 1)[0]
        tran = re.search(r"^tran \S+ (\S+)n ", part, re.MULTILINE)
        meas = re.findall(r"^meas tran (\w+) (.*)$", part, re.MULTILINE)
        points[name] = (float(tran.group(1)) if tran else None, meas)
    return points


def test_deck_of_an_inverter():
    text, expected, grid = characterise.deck("isk_inv_1", cells.load()["isk_inv_1"], CASES / "char_isk_inv_1.spice",
                                             CORNER, slews=[0.1, 0.2], loads_pf=[0.001, 0.01])
    assert text.splitlines()[0] == "Characterisation: isk_inv_1 at typ_1p20V_25C (tt, 1.2 V, 25 C), 4 points"
    for section in ("models", "supplies", "stimulus", "device", "loads"):
        assert f"* --- {section}" in text
    assert "\nXDUT y a vdd 0 isk_inv_1\n" in text and ".lib cornerMOSlv.lib mos_tt" in text
    assert list(expected) == ["s0l0", "s0l1", "s1l0", "s1l1", "leak0", "leak1"]
    assert [g[:2] for g in grid.values()] == [(0.1, 0.001), (0.1, 0.01), (0.2, 0.001), (0.2, 0.01)]
    points = deck_points(text)
    assert points["s1l0"][0] > points["s0l0"][0] and points["s0l1"][0] > points["s0l0"][0]
    meas = dict(points["s0l1"][1])
    assert [name for name, _ in points["s0l1"][1]] == list(characterise.MEASURES)
    assert meas["tpd_in_r"] == "TRIG v(a) VAL=0.6 RISE=1 TARG v(y) VAL=0.6 FALL=1"
    assert meas["tran_in_r"] == "TRIG v(y) VAL=0.96 FALL=1 TARG v(y) VAL=0.24 FALL=1"
    assert "alterparam cl=0.01\n" in text.split('echo "char point s0l1"')[1].split("echo")[0]


def test_deck_of_a_buffer_measures_a_rising_output_on_the_rising_input():
    text, _, _ = characterise.deck("isk_buf_4", cells.load()["isk_buf_4"], CASES / "char_isk_buf_4.spice",
                                   CORNER, slews=[0.1], loads_pf=[0.001])
    meas = dict(deck_points(text)["s0l0"][1])
    assert meas["tpd_in_r"] == "TRIG v(a) VAL=0.6 RISE=1 TARG v(x) VAL=0.6 RISE=1"
    assert meas["tran_in_f"] == "TRIG v(x) VAL=0.96 FALL=1 TARG v(x) VAL=0.24 FALL=1"


def test_deck_of_named_points_driven_by_two_stages_of_the_cell():
    points = [("d0r", 0.04, 0.01), ("d0f", 0.04, 0.01)]
    text, expected, grid = characterise.deck("isk_inv_1", cells.load()["isk_inv_1"], CASES / "char_isk_inv_1.spice",
                                             CORNER, points=points, driver=[0.002, 0.003])
    assert list(expected) == ["d0r", "d0f", "leak0", "leak1"] and grid["d0f"][:2] == (0.04, 0.01)
    # the ramp drives S1, S1 drives S2, S2 drives A through the sensing source and the extra load CX
    assert "\nVRAMP in 0 PULSE(" in text and "\nVIN a 0 PULSE" not in text
    assert "\nXS1 n_s1 in vdd_drv 0 isk_inv_1\n" in text and "\nXS2 n_s2 n_s1 vdd_drv 0 isk_inv_1\n" in text
    assert "\nCX n_s2 0 {cx*1p}\n" in text and "\nVIN a n_s2 0\n" in text and "\nVDRV vdd_drv 0 1.2\n" in text
    assert "\nXDUT y a vdd 0 isk_inv_1\n" in text
    blocks = text.split('echo "char point ')
    assert "alterparam cx=0.002\n" in blocks[1] and "alterparam cx=0.003\n" in blocks[2]
    # the ramp's 0 % to 100 % time is the slew over the 20 % to 80 % span at S1's input
    assert "alterparam ramp=0.0666667\n" in blocks[1]
    meas = dict(deck_points(text)["d0r"][1])
    assert meas["slew_a_r"] == "TRIG v(a) VAL=0.24 RISE=1 TARG v(a) VAL=0.96 RISE=1"
    assert meas["slew_a_f"] == "TRIG v(a) VAL=0.96 FALL=1 TARG v(a) VAL=0.24 FALL=1"
    # the stages' own delay lengthens the point's stop time
    plain, _, _ = characterise.deck("isk_inv_1", cells.load()["isk_inv_1"], CASES / "char_isk_inv_1.spice", CORNER,
                                    points=points)
    assert deck_points(text)["d0r"][0] > deck_points(plain)["d0r"][0]


def test_deck_refuses_bad_points_and_driver_loads():
    rec, net = cells.load()["isk_inv_1"], CASES / "char_isk_inv_1.spice"
    with pytest.raises(characterise.CharError, match="each needs a positive slew and load"):
        characterise.deck("isk_inv_1", rec, net, CORNER, points=[("p0", 0.04, 0.0)])
    with pytest.raises(characterise.CharError, match="one load of at least 0 pF a point"):
        characterise.deck("isk_inv_1", rec, net, CORNER, points=[("p0", 0.04, 0.01)], driver=[0.001, 0.002])
    with pytest.raises(characterise.CharError, match="one load of at least 0 pF a point"):
        characterise.deck("isk_inv_1", rec, net, CORNER, points=[("p0", 0.04, 0.01)], driver=[-0.001])


def test_reduce_refuses_an_input_edge_off_its_index_slew():
    # the hand grid's slew is 0.1 ns; 1 % off passes, just past it fails naming the point and edge
    reduce(INV, found(**{"s0l1.slew_a_r": 100.9e-12, "s0l1.slew_a_f": 99.1e-12, "s0l0.slew_a_r": 100e-12,
                         "s0l0.slew_a_f": 100e-12}))
    with pytest.raises(characterise.CharError, match=r"hand: point s0l1: the input's falling edge at A measures "
                                                     r"98.9 ps, not the index's 100 ps"):
        reduce(INV, found(**{"s0l1.slew_a_f": 98.9e-12}))


def test_deck_ports_other_than_the_record_fail():
    # isk_inv_4 there has its record's ports in another order; isk_inv_1 there has an output Z
    with pytest.raises(characterise.CharError, match=r"isk_inv_4 has ports \['A', 'Y', 'VSS', 'VDD'\], its record"):
        characterise.deck("isk_inv_4", cells.load()["isk_inv_4"], CASES / "fo4_record_ports.spice", CORNER)
    with pytest.raises(characterise.CharError, match=r"isk_inv_1 has ports \['Z', 'A', 'VDD', 'VSS'\]"):
        characterise.deck("isk_inv_1", cells.load()["isk_inv_1"], CASES / "fo4_record_ports.spice", CORNER)


def test_deck_bad_index_fails():
    with pytest.raises(liberty.LibertyError, match=r"slew index: index .* is not positive and strictly increasing"):
        characterise.deck("isk_inv_1", INV, CASES / "char_isk_inv_1.spice", CORNER, slews=[0.2, 0.1])


def test_kit_nokit_fails(tmp_path):
    """characterise takes no kit name; where the kit is named (spice.run, run_many, fo4.kit_path), nokit fails."""
    deck = out("char_failing_measure.cir")
    with pytest.raises(spice.SpiceError, match=r"kit 'nokit': no .spiceinit"):
        spice.run(deck, {"p0": ["tpd_in_r"]}, tmp_path, "nokit", pdk="nokit", parse=characterise.parse)
    with pytest.raises(spice.SpiceError, match=r"1 of 1 runs failed:\n.*kit 'nokit': no .spiceinit"):
        spice.run_many([("nokit", deck, {"p0": ["tpd_in_r"]})], tmp_path, pdk="nokit", parse=characterise.parse)
    with pytest.raises(fo4.FO4Error, match=r"nokit.*Liberty file not found"):
        fo4.liberty_thresholds(fo4.kit_path("libs.ref", "sg13g2_stdcell", "lib", fo4.LIBERTY, pdk="nokit"))


# --- lef_area

def test_lef_area():
    assert characterise.lef_area(CASES / "char_area.lef") == pytest.approx(1.92 * 3.78)


def test_lef_without_size_or_missing_fails(tmp_path):
    with pytest.raises(characterise.CharError, match=r"char_no_size.lef: no SIZE line"):
        characterise.lef_area(CASES / "char_no_size.lef")
    with pytest.raises(characterise.CharError, match=r"none.lef: LEF not found"):
        characterise.lef_area(tmp_path / "none.lef")


def test_parse_a_point_the_deck_does_not_run_fails():
    """A point in the output that the deck was not asked to run (its failures would go unread) fails."""
    extra = out("char_good.out") + "\nchar point s9l9\nchar tpd_in_r = 1e-11\n"
    with pytest.raises(characterise.CharError, match="does not run: s9l9"):
        characterise.parse(extra, EXPECTED, "case")


# --- progress and report

def test_progress_prints_a_line_as_each_run_finishes(capsys):
    ticks = iter([100.0, 105.2, 131.4])
    labels = {"isk_inv_4.slow_1p08V_125C": characterise.label("isk_inv_4", {"name": "slow_1p08V_125C"}),
              "isk_inv_1.typ_1p20V_25C": characterise.label("isk_inv_1", CORNER)}
    done = spice.Progress("lib", 12, clock=lambda: next(ticks)).hook(labels)
    done("isk_inv_4.slow_1p08V_125C", {"s0l0": {}})
    done("isk_inv_1.typ_1p20V_25C", characterise.CharError("point s0l0: missing tpd_in_r"))
    assert capsys.readouterr().out == "lib: isk_inv_4 slow 1/12 done, 5 s\nlib: isk_inv_1 typ 2/12 failed, 31 s\n"


RUNS = {"runs": 12, "points": 612, "seconds": 119.9, "workers": 2, "commit": "abc1234", "ngspice": "ngspice-45",
        "day": "2026-01-02", "command": "python -m inskew.characterise"}


def test_report_names_the_command_and_run_of_the_liberty_and_its_own_command():
    text = characterise.report([CASES / "liberty_hand_cell.lib"], RUNS, (1, 1))
    lines = text.splitlines()
    assert lines[2] == ("Generated by `make views` (`python -m inskew.characterise --report`, inskew/characterise.py). "
                        "Do not edit this file.")
    assert ("written by `make lib` (`python -m inskew.characterise`)\non 2026-01-02 (UTC) at commit abc1234 with "
            "ngspice-45.") in text
    assert "12 ngspice\nprocesses" in text and "2 at a time" in text and "612 points in 119.9 s." in text
    assert "the user guide (doc/guide.md), section 7" in text
    assert not any(word in text.lower() for word in ("architecture", "review", "finding", "specification"))
    assert [line.split(" | ")[:2] for line in lines if line.startswith("| hand_")] == [
        ["| hand_inv", "typ_1p20V_25C"], ["| hand_buf", "typ_1p20V_25C"]]


def test_report_names_a_command_with_options_as_it_was_run():
    text = characterise.report([CASES / "liberty_hand_cell.lib"], dict(RUNS, command="python -m inskew.characterise "
                                                                        "--workers 2"), (1, 1))
    assert "written by `python -m inskew.characterise --workers 2`\non 2026-01-02" in text
    assert "make lib" not in text


def test_report_without_a_record_of_the_run_fails_in_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(characterise, "RUNS", tmp_path / "runs.json")
    assert characterise.main(["--report"]) == 1
    err = capsys.readouterr().err
    assert err.startswith("characterise: no usable record of the last run (") and err.count("\n") == 1
