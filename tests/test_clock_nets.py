"""Tests of inskew.clock_nets on a hand SPEF, hand Liberty excerpts and hand OpenSTA output (no block needed)."""
from pathlib import Path

import pytest

from inskew import block, clock_nets

CASES = Path(__file__).parent / "cases" / "clock_nets"
SPEF = CASES / "hand.spef.txt"
LIBS = [CASES / "hand_kit.lib", CASES / "hand_project.lib"]
STA = (CASES / "sta_buffers.out").read_text()


def spef_text(old=None, new=None):
    """The hand SPEF's text, one line replaced when asked."""
    text = SPEF.read_text()
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def nets_of(tmp_path, text):
    """The nets of a SPEF text written to a file."""
    path = tmp_path / "case.spef"
    path.write_text(text)
    return clock_nets.read_spef(path)


def hand_tree(spef=SPEF):
    """A hand SPEF's clock tree with the hand Liberty's cells."""
    nets = clock_nets.read_spef(spef)
    return clock_nets.tree_nets(nets, clock_nets.cell_facts(LIBS, clock_nets.net_masters(nets)))


def facts():
    """The hand Liberty's facts of every master of the hand SPEF and its cases."""
    return clock_nets.cell_facts(LIBS, {"sg13g2_dfrbp_1", "sg13g2_sdfbbp_1", "sg13g2_inv_1", "isk_clkbuf_4"})


# the SPEF reader

def test_spef_names_are_mapped_and_unescaped():
    nets = clock_nets.read_spef(SPEF)
    assert set(nets) == {"clk", "clknet_0_clk", "clknet_1_0__leaf_clk", "clknet_1_1__leaf_clk", "d"}
    leaf = nets["clknet_1_0__leaf_clk"]
    assert [(c["inst"], c["pin"], c["dir"], c["master"]) for c in leaf["conn"]] == [
        ("stage[0].ff", "CLK", "I", "sg13g2_dfrbp_1"), ("stage[1].ff", "CLK", "I", "sg13g2_dfrbp_1"),
        ("clkbuf_1_0__f_clk", "X", "O", "isk_clkbuf_4")]
    assert leaf["res"][1] == ("clknet_1_0__leaf_clk:1", "stage[0].ff:CLK", 35.0)
    assert nets["clknet_0_clk"]["caps"][4] == pytest.approx(("clkbuf_1_0__f_clk:A", "stage[0].ff:D", 0.1))


def test_spef_units_are_applied(tmp_path):
    """The hand SPEF in fF and kohm reads as the same nets as in pF and ohm."""
    text = spef_text("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")
    text = text.replace("*D_NET *4 0.0007", "*D_NET *4 0.7").replace("1 *12:X 0.0001", "1 *12:X 0.1")
    text = text.replace("2 *15:CLK 0.0005", "2 *15:CLK 0.5").replace("3 *5:1 *15:CLK 0.0001", "3 *5:1 *15:CLK 0.1")
    text = text.replace("1 *12:X *15:CLK 50", "1 *12:X *15:CLK 0.05")
    scaled = nets_of(tmp_path, text)["clknet_1_1__leaf_clk"]
    assert scaled["total_ff"] == pytest.approx(0.7)
    assert scaled["res"] == [("clkbuf_1_1__f_clk:X", "stage[2].ff:CLK", pytest.approx(50.0))]
    assert nets_of(tmp_path, spef_text())["clknet_1_1__leaf_clk"]["total_ff"] == pytest.approx(0.7)


def test_spef_unmapped_name_fails_naming_it(tmp_path):
    text = spef_text("2 *15:CLK 0.0005", "2 *99:CLK 0.0005")
    with pytest.raises(clock_nets.ClockNetsError, match=r"case.spef:\d+ \(net clknet_1_1__leaf_clk\): name \*99 is not"):
        nets_of(tmp_path, text)


def test_spef_garbled_cap_line_fails_naming_it(tmp_path):
    text = spef_text("2 *3:1 0.0012", "2 *3:1 0.00l2")
    with pytest.raises(clock_nets.ClockNetsError, match=r"net clknet_1_0__leaf_clk\): cannot read the CAP line '2 \*3:1"):
        nets_of(tmp_path, text)


def test_spef_total_unlike_its_caps_fails(tmp_path):
    text = spef_text("*D_NET *3 0.0021", "*D_NET *3 0.0042")
    with pytest.raises(clock_nets.ClockNetsError, match="clknet_1_0__leaf_clk.*sum to 2.1 fF, the .D_NET total is 4.2 fF"):
        nets_of(tmp_path, text)


def test_spef_with_pin_capacitance_in_its_totals_fails(tmp_path):
    text = spef_text('*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"', '*DESIGN_FLOW "NAME_SCOPE LOCAL"')
    with pytest.raises(clock_nets.ClockNetsError, match="PIN_CAP NONE"):
        nets_of(tmp_path, text)


def test_spef_net_without_end_fails(tmp_path):
    text = spef_text().rstrip()
    assert text.endswith("*END")
    with pytest.raises(clock_nets.ClockNetsError, match="net d has no .END"):
        nets_of(tmp_path, text[:-4])


def test_missing_spef_fails(tmp_path):
    with pytest.raises(clock_nets.ClockNetsError, match="none.spef: SPEF not found"):
        clock_nets.read_spef(tmp_path / "none.spef")


# the Liberty cells

def test_pin_caps_in_both_units():
    """The kit excerpt is in pF, the project's in fF; both come out in fF."""
    found = facts()
    assert found["sg13g2_dfrbp_1"]["pins"]["CLK"]["cap_ff"] == pytest.approx(3.0)
    assert found["isk_clkbuf_4"]["pins"]["A"]["cap_ff"] == pytest.approx(4.0)
    assert found["sg13g2_inv_1"]["pins"]["A"]["cap_ff"] == pytest.approx(2.5)


def test_cells_are_told_apart_by_their_liberty():
    found = facts()
    assert [found[m]["kind"] for m in ("sg13g2_dfrbp_1", "sg13g2_sdfbbp_1", "sg13g2_inv_1", "isk_clkbuf_4")] == [
        "sequential", "sequential", "other", "buffer"]
    assert found["sg13g2_dfrbp_1"]["pins"]["CLK"]["clock"] and not found["sg13g2_dfrbp_1"]["pins"]["D"]["clock"]
    assert found["sg13g2_sdfbbp_1"]["inactive"] == {"RESET_B": 1, "SET_B": 1}


@pytest.mark.parametrize("expression, tie", [("!SET_B", ("SET_B", True)), ("SET_B'", ("SET_B", True)),
                                             ("SET", ("SET", False))])
def test_clear_and_preset_pins_are_held_released(expression, tie):
    assert clock_nets.active_low(expression, "case") == tie


def test_a_clear_of_two_pins_fails_naming_it():
    with pytest.raises(clock_nets.ClockNetsError, match=r"case: cannot tie the pins of '!A\*B'"):
        clock_nets.active_low("!A*B", "case")


def test_missing_pin_capacitance_fails_naming_it(tmp_path):
    text = LIBS[0].read_text().replace("      capacitance : 0.003;\n", "", 1)
    (tmp_path / "kit.lib").write_text(text)
    nets = clock_nets.read_spef(SPEF)
    found = clock_nets.cell_facts([tmp_path / "kit.lib", LIBS[1]], clock_nets.net_masters(nets))
    with pytest.raises(clock_nets.ClockNetsError, match=r"stage\[0\].ff CLK \(sg13g2_dfrbp_1\): the Liberty cell has "
                                                        "no CLK pin with a capacitance"):
        clock_nets.tree_nets(nets, found)


def test_garbled_pin_capacitance_fails_naming_it(tmp_path):
    (tmp_path / "kit.lib").write_text(LIBS[0].read_text().replace("capacitance : 0.003;", "capacitance : x3;", 1))
    with pytest.raises(clock_nets.ClockNetsError, match="kit.lib: cell sg13g2_dfrbp_1 pin CLK: capacitance"):
        clock_nets.cell_facts([tmp_path / "kit.lib"], {"sg13g2_dfrbp_1"})


def test_missing_cell_fails_naming_it():
    nets = clock_nets.read_spef(SPEF)
    with pytest.raises(clock_nets.ClockNetsError, match=r"clkbuf_0_clk A \(isk_clkbuf_4\): no Liberty cell isk_clkbuf_4"):
        clock_nets.tree_nets(nets, clock_nets.cell_facts(LIBS[:1], clock_nets.net_masters(nets)))


def test_cell_in_two_libraries_fails():
    with pytest.raises(clock_nets.ClockNetsError, match="2 cell groups isk_clkbuf_4"):
        clock_nets.cell_facts([LIBS[1], LIBS[1]], {"isk_clkbuf_4"})


# the clock tree's loads

def test_hand_tree_loads_match_the_hand_sums():
    """Pins: isk_clkbuf_4 A 4 fF, sg13g2_dfrbp_1 CLK 3 fF. Wire: each D_NET total, coupling included."""
    found = [(r["net"], r["kind"], r["driver"], len(r["pins"]), r["pins_ff"], r["wire_ff"], r["total_ff"])
             for r in hand_tree()]
    assert found == [
        ("clk", "port", "port clk", 1, 4.0, pytest.approx(1.7), pytest.approx(1.7 + 4.0)),
        ("clknet_0_clk", "inner", "clkbuf_0_clk", 2, 8.0, pytest.approx(2.3), pytest.approx(2.3 + 8.0)),
        ("clknet_1_0__leaf_clk", "leaf", "clkbuf_1_0__f_clk", 2, 6.0, pytest.approx(2.1), pytest.approx(2.1 + 6.0)),
        ("clknet_1_1__leaf_clk", "leaf", "clkbuf_1_1__f_clk", 1, 3.0, pytest.approx(0.7), pytest.approx(0.7 + 3.0))]
    leaf = hand_tree()[2]
    assert leaf["pins"][0] == {"inst": "stage[0].ff", "master": "sg13g2_dfrbp_1", "pin": "CLK", "role": "leaf",
                               "cap_ff": 3.0}
    assert (leaf["input"], leaf["output"], hand_tree()[0]["input"]) == ("A", "X", "")
    assert clock_nets.leaf_loads(hand_tree()) == {"clknet_1_0__leaf_clk": pytest.approx(8.1),
                                                "clknet_1_1__leaf_clk": pytest.approx(3.7)}


def test_a_dummy_load_is_a_load_by_its_pin_capacitance():
    """CTS's clkload0 (sg13g2_inv_1, A 2.5 fF, output open) on clknet_1_0__leaf_clk, 0.2 fF more wire."""
    leaf = hand_tree(CASES / "dummy_load.spef.txt")[2]
    assert leaf["kind"] == "leaf" and leaf["net"] == "clknet_1_0__leaf_clk"
    assert [(p["inst"], p["role"], p["cap_ff"]) for p in leaf["pins"]] == [
        ("stage[0].ff", "leaf", 3.0), ("stage[1].ff", "leaf", 3.0), ("clkload0", "load", 2.5)]
    assert (leaf["pins_ff"], leaf["wire_ff"], leaf["total_ff"]) == (8.5, pytest.approx(2.3), pytest.approx(10.8))
    leaves, _ = clock_nets.tree_pins(hand_tree(CASES / "dummy_load.spef.txt"))
    assert "clkload0" not in leaves


def test_a_leaf_of_another_flip_flop_kind_is_a_leaf():
    records = hand_tree(CASES / "another_flop.spef.txt")
    assert records[3]["pins"] == [{"inst": "stage[2].ff", "master": "sg13g2_sdfbbp_1", "pin": "CLK", "role": "leaf",
                                   "cap_ff": 3.0}]
    assert clock_nets.tree_pins(records)[0] == {"stage[0].ff": "CLK", "stage[1].ff": "CLK", "stage[2].ff": "CLK"}


def test_an_unknown_cell_on_a_clock_net_fails_naming_it():
    with pytest.raises(clock_nets.ClockNetsError, match=r"net clknet_1_0__leaf_clk: stray0 A \(mystery_1\): no "
                                                        "Liberty cell mystery_1"):
        hand_tree(CASES / "unknown_cell.spef.txt")


def test_a_cell_that_drives_a_net_and_is_no_buffer_fails_naming_it(tmp_path):
    """An inverter that drives the leaf net is no dummy load, and the bench takes no inverting stage."""
    text = spef_text("*I *11:A I *D isk_clkbuf_4", "*I *11:A I *D sg13g2_inv_1")
    text = text.replace("*I *11:X O *D isk_clkbuf_4", "*I *11:Y O *D sg13g2_inv_1").replace("*11:X", "*11:Y")
    nets = nets_of(tmp_path, text)
    with pytest.raises(clock_nets.ClockNetsError, match=r"clkbuf_1_0__f_clk A \(sg13g2_inv_1\): drives net "
                                                        "clknet_1_0__leaf_clk and is no buffer"):
        clock_nets.tree_nets(nets, facts())


def test_other_pin_of_a_sequential_cell_on_a_clock_net_fails_naming_it(tmp_path):
    text = spef_text("*I *14:CLK I *D sg13g2_dfrbp_1", "*I *14:D I *D sg13g2_dfrbp_1")
    text = text.replace("4 *14:CLK 0.0004", "4 *14:D 0.0004").replace("3 *3:1 *14:CLK 45", "3 *3:1 *14:D 45")
    with pytest.raises(clock_nets.ClockNetsError, match=r"clknet_1_0__leaf_clk: stage\[1\].ff D \(sg13g2_dfrbp_1\): "
                                                        "a pin of a sequential cell"):
        clock_nets.tree_nets(nets_of(tmp_path, text), facts())


def test_missing_port_fails():
    with pytest.raises(clock_nets.ClockNetsError, match="port clock: on 0 SPEF nets"):
        clock_nets.tree_nets(clock_nets.read_spef(SPEF), facts(), port="clock")


# the load set's span

def test_covers_holds_inside_in_either_order():
    leaves = {"leaf_a": 25.43, "leaf_b": 33.36}
    assert clock_nets.covers([12.61, 33.36, 66.72], leaves) == (12.61, 66.72)
    assert clock_nets.covers([66.72, 12.61], leaves) == (12.61, 66.72)


def test_covers_fails_just_above_the_span_naming_the_leaf():
    with pytest.raises(clock_nets.ClockNetsError, match="leaf net leaf_b: load 33.37 fF lies outside .* 12.61 to 33.36"):
        clock_nets.covers([33.36, 12.61], {"leaf_a": 25.43, "leaf_b": 33.37})


def test_covers_fails_just_below_the_span_naming_the_leaf():
    with pytest.raises(clock_nets.ClockNetsError, match="leaf net leaf_a: load 12.60 fF"):
        clock_nets.covers([12.61, 66.72], {"leaf_a": 12.60, "leaf_b": 33.36})


def test_covers_without_loads_or_leaves_fails():
    with pytest.raises(clock_nets.ClockNetsError, match="must hold positive numbers"):
        clock_nets.covers([], {"leaf_a": 25.0})
    with pytest.raises(clock_nets.ClockNetsError, match="must hold positive numbers"):
        clock_nets.covers([12.0, -1.0], {"leaf_a": 25.0})
    with pytest.raises(clock_nets.ClockNetsError, match="no leaf load"):
        clock_nets.covers([12.0, 40.0], {})


# OpenSTA's input slews

def test_sta_script_reads_every_tree_pin_by_name_at_each_corner(tmp_path):
    for name in block.CORNERS.values():
        (tmp_path / "lib").mkdir(exist_ok=True)
        (tmp_path / "lib" / f"sg13g2_stdcell_{name}.lib").write_text("")
        (tmp_path / f"inskew_central_{name}.lib").write_text("")
    files = {k: tmp_path / f"6_final.{k}" for k in ("odb", "sdc", "spef")}
    for path in files.values():
        path.write_text("")
    text = clock_nets.sta_script(dict(files, platform=tmp_path), tmp_path, hand_tree(CASES / "dummy_load.spef.txt"))
    assert "set leaves [list {stage[0].ff/CLK} {stage[1].ff/CLK} {stage[2].ff/CLK}]" in text
    assert "set buffers [list {clkbuf_0_clk/A} {clkbuf_1_0__f_clk/A} {clkbuf_1_1__f_clk/A}]" in text
    assert "clkload0" not in text
    for section in ("port", "arrivals", "clock_buffers"):
        assert text.index(f'puts "INSKEW section $corner {section}"') < text.index('puts "INSKEW end"')
    assert "report_slews -scenes $corner -digits 6 [get_ports {clk}]" in text and "read_spef" in text


def test_a_pin_that_sta_cannot_find_fails_naming_it():
    with pytest.raises(clock_nets.ClockNetsError, match=r"no pin named stage\[9\].ff/CLK in the block"):
        clock_nets.sta_slews("INSKEW missing stage[9].ff/CLK\n" + STA, hand_tree())


def test_sta_output_without_its_end_fails():
    with pytest.raises(clock_nets.ClockNetsError, match="no end line"):
        clock_nets.sta_slews(STA.replace("INSKEW end", ""), hand_tree())


def test_port_slews_read_in_ps():
    assert clock_nets.port_slews(STA)["slow"] == (pytest.approx(47.1), pytest.approx(99.0))


def test_sta_slews_read_late_values_in_ps():
    slews = clock_nets.sta_slews(STA, hand_tree())
    assert list(slews) == ["typ", "slow", "fast"]
    assert slews["slow"]["clkbuf_1_0__f_clk"] == (pytest.approx(63.346), pytest.approx(45.683))
    assert slews["fast"]["clkbuf_1_1__f_clk"] == (pytest.approx(26.45), pytest.approx(19.05))
    assert slews["typ"]["clkbuf_0_clk"] == (pytest.approx(0.625), pytest.approx(0.627))


def test_sta_slew_line_missing_fails():
    text = STA.replace("clkbuf_1_1__f_clk/A ^ 0.063200:0.063300 v 0.045600:0.045650\n", "")
    with pytest.raises(clock_nets.ClockNetsError,
                       match="corner slow, clock_buffers: no slews at clkbuf_1_1__f_clk/A"):
        clock_nets.sta_slews(text, hand_tree())


def test_sta_slew_line_garbled_fails():
    text = STA.replace("clkbuf_1_1__f_clk/A ^ 0.063200:0.063300 v", "clkbuf_1_1__f_clk/A ^ 0.063200:O.063300 v")
    with pytest.raises(clock_nets.ClockNetsError, match="clkbuf_1_1__f_clk/A: cannot read the slews"):
        clock_nets.sta_slews(text, hand_tree())


def test_sta_slews_of_other_buffers_fail():
    text = STA.replace("clkbuf_1_1__f_clk", "clkbuf_9_9__f_clk")
    with pytest.raises(clock_nets.ClockNetsError, match="the SPEF's tree has the buffer inputs"):
        clock_nets.sta_slews(text, hand_tree())


def test_sta_corner_missing_fails():
    text = STA[:STA.index("INSKEW section fast")] + "INSKEW end\n"
    with pytest.raises(clock_nets.ClockNetsError, match="no clock_buffers section at corner fast"):
        clock_nets.sta_slews(text, hand_tree())


def test_table_lists_every_net_and_buffer():
    rows = [line.split() for line in clock_nets.table(hand_tree(), clock_nets.sta_slews(STA, hand_tree())).splitlines()]
    assert ["clknet_1_0__leaf_clk", "leaf", "clkbuf_1_0__f_clk", "2", "x", "sg13g2_dfrbp_1", "CLK", "6.00", "2.10",
            "8.10"] in rows
    assert ["clkbuf_1_0__f_clk", "clknet_1_0__leaf_clk", "40.72", "/", "28.73", "63.35", "/", "45.68", "26.44", "/",
            "19.01"] in rows
    assert len(rows) == 1 + 4 + 2 + 3  # a head and four nets, a blank line and a head, three buffers
