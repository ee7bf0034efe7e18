"""Tests of inskew.tree_duty on a hand tree, hand measures and hand OpenSTA output (no block needed)."""
import json
import re
from pathlib import Path

import pytest

from inskew import tree_duty, clock_nets

CASES = Path(__file__).parent / "cases"
SPEF = CASES / "clock_nets" / "hand.spef.txt"
LIBS = [CASES / "clock_nets" / "hand_kit.lib", CASES / "clock_nets" / "hand_project.lib"]
NETLISTS = CASES / "tree_duty"  # isk_clkbuf_4.spice
FLOP = CASES / "tree_duty" / "kit_sequential.spice"
STA = (CASES / "tree_duty" / "sta_slow.out").read_text()
LEAVES = ("stage[0].ff", "stage[1].ff", "stage[2].ff")
BUFFERS = ("clkbuf_0_clk", "clkbuf_1_0__f_clk", "clkbuf_1_1__f_clk")
PINS = {leaf: "CLK" for leaf in LEAVES}
EDGES = (47.1, 99.0)  # the SDC's input transitions, ps, 20 % to 80 %
THRESHOLDS = {"slew_lower_threshold_pct_rise": 0.2, "slew_upper_threshold_pct_rise": 0.8,
              "slew_lower_threshold_pct_fall": 0.2, "slew_upper_threshold_pct_fall": 0.8}


def hand(spef=SPEF):
    """(records, nets, facts) of a hand SPEF's clock tree."""
    nets = clock_nets.read_spef(spef)
    facts = clock_nets.cell_facts(LIBS, clock_nets.net_masters(nets))
    return clock_nets.tree_nets(nets, facts), nets, facts


def hand_deck(corner="ss", spef=SPEF, **extra):
    """(deck text, measure names) of a hand tree at a corner, period 2 ns."""
    records, nets, facts = hand(spef)
    return tree_duty.deck(records, nets, facts, corner, 2.0, EDGES, THRESHOLDS, NETLISTS, flop_netlist=FLOP, **extra)


def measures(names, port=1000.0, leaves=(995.0, 1003.0, 1000.0), buffers=(1000.0, 1001.0, 1001.0), slews=EDGES):
    """A run's measures in s from high times and port edges in ps, the leaves and buffers in name order."""
    found = {names["port"]: port * 1e-12}
    found.update({n: v * 1e-12 for n, v in zip(names["slews"], slews)})
    found.update({names["leaves"][i]: v * 1e-12 for i, v in zip(LEAVES, leaves)})
    found.update({names["buffers"][b]: v * 1e-12 for b, v in zip(BUFFERS, buffers)})
    return found


# the SDC's clock

def test_period_read_from_the_final_sdc():
    assert tree_duty.sdc_period(CASES / "tree_duty" / "final.sdc") == 2.0


@pytest.mark.parametrize("old, new, message", [
    ("create_clock -name clk", "# create_clock -name clk", "0 create_clock lines"),
    ("-period 2.0000", "-period 2.0000 -waveform {0 0.8}", "a -waveform clock"),
    ("-period 2.0000", "-period two", "cannot read a period on port clk"),
    ("[get_ports {clk}]", "[get_ports {clk2}]", "cannot read a period on port clk"),
])
def test_period_garbled_fails(tmp_path, old, new, message):
    path = tmp_path / "6_final.sdc"
    path.write_text((CASES / "tree_duty" / "final.sdc").read_text().replace(old, new))
    with pytest.raises(tree_duty.TreeDutyError, match=message):
        tree_duty.sdc_period(path)


def test_missing_sdc_fails(tmp_path):
    with pytest.raises(tree_duty.TreeDutyError, match="6_final.sdc: SDC not found"):
        tree_duty.sdc_period(tmp_path / "6_final.sdc")


def test_edges_read_from_the_final_sdc():
    """write_sdc's form: one -rise and one -fall line, in ns."""
    assert tree_duty.sdc_edges(CASES / "tree_duty" / "final.sdc") == (pytest.approx(47.1), pytest.approx(99.0))


@pytest.mark.parametrize("old, new, message", [
    ("set_input_transition -fall 0.0990 [get_ports {clk}]\n", "", "0 fall input transitions on port clk"),
    ("set_input_transition -fall 0.0990 [get_ports {clk}]\n",
     "set_input_transition -fall -max 0.0990 [get_ports {clk}]\nset_input_transition -fall -min 0.0800 [get_ports {clk}]\n",
     "2 fall input transitions on port clk"),
    ("-rise 0.0471", "-rise O.0471", "cannot read"),
    ("-rise 0.0471", "-rise 0.0000", "must be positive"),
])
def test_edges_missing_twice_or_garbled_fail(tmp_path, old, new, message):
    path = tmp_path / "6_final.sdc"
    path.write_text((CASES / "tree_duty" / "final.sdc").read_text().replace(old, new))
    with pytest.raises(tree_duty.TreeDutyError, match=message):
        tree_duty.sdc_edges(path)


def test_edges_of_both_edges_at_once_and_of_other_ports(tmp_path):
    text = (CASES / "tree_duty" / "final.sdc").read_text()
    text = re.sub(r"set_input_transition -(rise|fall) \S+ \[get_ports \{clk\}\]\n", "", text)
    path = tmp_path / "6_final.sdc"
    path.write_text(text + "set_input_transition 0.0500 [get_ports {clk}]\nset_input_transition 0.2 [get_ports {d}]\n")
    assert tree_duty.sdc_edges(path) == (pytest.approx(50.0), pytest.approx(50.0))


def test_ramps_are_the_sdc_edges_over_the_threshold_span():
    """A 20 % to 80 % edge of 47.1 ps is a 78.5 ps ramp from 0 % to 100 %; 99.0 ps is 165 ps."""
    assert tree_duty.ramp_ps(EDGES, THRESHOLDS) == (pytest.approx(78.5), pytest.approx(165.0))


# the deck

def test_deck_holds_every_leaf_and_buffer_once():
    text, names = hand_deck()
    lines = text.splitlines()
    for leaf in LEAVES:
        name = tree_duty.spice_name(leaf)
        found = [line for line in lines if line.startswith(f"X{name} ")]
        assert found == [f"X{name} {name}_q {name}_q_n {name}_CLK 0 vdd vdd 0 sg13g2_dfrbp_1"]
        assert sum(f" {name}_CLK " in line + " " for line in lines if line.startswith("X")) == 1
    for buffer in BUFFERS:
        found = [line for line in lines if line.startswith(f"X{buffer} ")]
        assert found == [f"X{buffer} {buffer}_X {buffer}_A vdd 0 isk_clkbuf_4"]  # ports X A VDD VSS
    assert len([line for line in lines if line.startswith("X")]) == len(LEAVES) + len(BUFFERS)
    assert names["leaves"] == {leaf: f"high_{tree_duty.spice_name(leaf)}" for leaf in LEAVES}
    assert set(names["buffers"]) == set(BUFFERS) and names["port"] == "high_port_clk"
    assert f'.include "{(NETLISTS / "isk_clkbuf_4.spice").resolve()}"' in lines
    assert f'.include "{FLOP.resolve()}"' in lines


def test_deck_holds_a_dummy_load_as_its_pin_capacitance():
    """clkload0 (sg13g2_inv_1 A, 2.5 fF in the hand Liberty) is a capacitor, or the corner's value when given."""
    text, names = hand_deck(spef=CASES / "clock_nets" / "dummy_load.spef.txt")
    assert "C_clkload0 clkload0_A 0 2.5f" in text.splitlines()
    assert "clkload0" not in names["leaves"] and "sg13g2_inv_1" not in text
    text, _ = hand_deck(spef=CASES / "clock_nets" / "dummy_load.spef.txt", load_caps={"clkload0": 2.7})
    assert "C_clkload0 clkload0_A 0 2.7f" in text.splitlines()


def test_deck_holds_another_flip_flop_kind_with_its_set_and_reset_released():
    """sg13g2_sdfbbp_1: RESET_B and SET_B high (both active low), D, SCD and SCE low, Q and Q_N open."""
    text, names = hand_deck(spef=CASES / "clock_nets" / "another_flop.spef.txt")
    assert ("Xstage_2__ff stage_2__ff_q stage_2__ff_q_n stage_2__ff_CLK 0 vdd 0 0 vdd vdd 0 sg13g2_sdfbbp_1"
            in text.splitlines())
    assert names["leaves"]["stage[2].ff"] == "high_stage_2__ff"


def test_a_flip_flop_port_that_its_liberty_lacks_fails(tmp_path):
    netlist = tmp_path / "kit.spice"
    netlist.write_text(FLOP.read_text().replace("Q Q_N CLK D RESET_B VDD VSS", "Q Q_N CLK D RESET_B TE VDD VSS"))
    records, nets, facts = hand()
    with pytest.raises(tree_duty.TreeDutyError, match="sg13g2_dfrbp_1: netlist port TE is no pin"):
        tree_duty.deck(records, nets, facts, "tt", 2.0, EDGES, THRESHOLDS, NETLISTS, flop_netlist=netlist)


def test_a_buffer_without_a_netlist_fails_naming_it(tmp_path):
    records, nets, facts = hand()
    with pytest.raises(tree_duty.TreeDutyError, match="isk_clkbuf_4: no netlist"):
        tree_duty.deck(records, nets, facts, "tt", 2.0, EDGES, THRESHOLDS, tmp_path, flop_netlist=FLOP)


def test_deck_holds_the_spef_rc_elements_with_their_values():
    text, _ = hand_deck()
    lines = set(text.splitlines())
    for element in ("R_clk_1 clk clk_2 10", "R_clk_2 clk_2 clkbuf_0_clk_A 5",
                    "R_clknet_0_clk_3 clknet_0_clk_1 clkbuf_1_1__f_clk_A 40",
                    "R_clknet_1_0__leaf_clk_2 clknet_1_0__leaf_clk_1 stage_0__ff_CLK 35",
                    "R_clknet_1_1__leaf_clk_1 clkbuf_1_1__f_clk_X stage_2__ff_CLK 50",
                    "C_clk_1 clk 0 1f", "C_clknet_0_clk_2 clknet_0_clk_1 0 1f",
                    "C_clknet_1_0__leaf_clk_4 stage_1__ff_CLK 0 0.4f",
                    "C_clknet_0_clk_5 clkbuf_1_0__f_clk_A 0 0.1f",  # coupling, this net's node first
                    "C_clknet_1_1__leaf_clk_3 stage_2__ff_CLK 0 0.1f"):  # coupling, the other net's node first
        assert element in lines, element
    assert not any(line.startswith("C_clknet_1_0__leaf_clk_5 ") for line in lines)  # 0 fF left out
    assert not any(line.startswith(("R_d_", "C_d_")) for line in lines)  # the data net is no clock net

    # every net's capacitors add up to its SPEF total
    totals = {}
    for line in lines:
        m = re.fullmatch(r"C_(\w+)_\d+ \S+ 0 (\S+)f", line)
        if m:
            totals[m.group(1)] = totals.get(m.group(1), 0) + float(m.group(2))
    assert totals == {"clk": pytest.approx(1.7), "clknet_0_clk": pytest.approx(2.3),
                      "clknet_1_0__leaf_clk": pytest.approx(2.1), "clknet_1_1__leaf_clk": pytest.approx(0.7)}


def test_deck_sections_stimulus_and_measures():
    text, names = hand_deck("ss")
    lines = text.splitlines()
    assert lines[0].startswith("Clock-tree duty bench: 3 leaves, 3 clock buffers, corner ss, 1.08 V, 125 C")
    sections = [re.match(r"\* --- ([a-z ]+)", line).group(1).rstrip() for line in lines if line.startswith("* --- ")]
    assert sections == ["models", "supplies", "stimulus", "device", "loads", "analysis and measures"]
    assert ".lib cornerMOSlv.lib mos_ss" in lines and ".temp 125" in lines and "VDD vdd 0 1.08" in lines
    # ramps of 78.5 and 165 ps; high at 50 %: 78.5 / 2 + 878.25 + 165 / 2 = 1000 ps
    assert "VCLK clk 0 PULSE(0 1.08 100p 78.5p 165p 878.25p 2000p)" in lines
    assert (".measure tran high_stage_0__ff TRIG v(stage_0__ff_CLK) VAL=0.54 TD=4000p RISE=1 "
            "TARG v(stage_0__ff_CLK) VAL=0.54 TD=4000p FALL=1") in lines
    assert (".measure tran high_clkbuf_1_0__f_clk_a TRIG v(clkbuf_1_0__f_clk_A) VAL=0.54 TD=4000p RISE=1 "
            "TARG v(clkbuf_1_0__f_clk_A) VAL=0.54 TD=4000p FALL=1") in lines
    assert (".measure tran slew_port_r TRIG v(clk) VAL=0.216 TD=4000p RISE=1 TARG v(clk) VAL=0.864 TD=4000p "
            "RISE=1") in lines
    assert (".measure tran slew_port_f TRIG v(clk) VAL=0.864 TD=4000p FALL=1 TARG v(clk) VAL=0.216 TD=4000p "
            "FALL=1") in lines
    assert ".tran 1p 6100p 0 1p" in lines
    assert len([line for line in lines if line.startswith(".measure")]) == len(tree_duty.expected(names)) == 9


def test_deck_unknown_corner_fails():
    records, nets, facts = hand()
    with pytest.raises(tree_duty.TreeDutyError, match="corner 'tf'"):
        tree_duty.deck(records, nets, facts, "tf", 2.0, EDGES, THRESHOLDS, NETLISTS, flop_netlist=FLOP)


def test_deck_pin_off_its_net_fails(tmp_path):
    text = SPEF.read_text().replace("3 *3:1 *14:CLK 45", "3 *11:X *14:CLK 45").replace("2 *3:1 *13:CLK 35", "")
    path = tmp_path / "case.spef"
    path.write_text(text)
    with pytest.raises(tree_duty.TreeDutyError,
                       match=r"clknet_1_0__leaf_clk: stage\[0\].ff:CLK not joined to clkbuf_1_0__f_clk:X"):
        hand_deck("tt", spef=path)


def test_names_that_fold_together_fail():
    with pytest.raises(tree_duty.TreeDutyError, match=r"a\[0\] and a_0_ both become a_0_"):
        tree_duty.unique({"a[0]": "a_0_", "a_0_": "a_0_"}, "nodes")
    with pytest.raises(tree_duty.TreeDutyError, match="both become"):
        tree_duty.unique({"Net": "Net", "net": "net"}, "nodes")


# the high-time reading

def test_high_times_in_either_order():
    """One leaf narrower than the port's high time, one wider, one equal."""
    _, names = hand_deck()
    found = tree_duty.high_times(measures(names), names, 2.0, EDGES)
    assert found["clock_ps"] == pytest.approx(1000.0)
    assert found["leaves"]["stage[0].ff"]["change_ps"] == pytest.approx(-5.0)
    assert found["leaves"]["stage[0].ff"]["change_pct"] == pytest.approx(-0.25)
    assert found["leaves"]["stage[1].ff"]["change_ps"] == pytest.approx(3.0)
    assert found["leaves"]["stage[1].ff"]["change_pct"] == pytest.approx(0.15)
    assert found["leaves"]["stage[2].ff"]["change_ps"] == pytest.approx(0.0, abs=1e-9)
    assert found["buffers"]["clkbuf_1_1__f_clk"]["change_ps"] == pytest.approx(1.0)


def test_high_time_missing_measure_fails_naming_it():
    _, names = hand_deck()
    found = measures(names)
    del found["high_stage_1__ff"]
    with pytest.raises(tree_duty.TreeDutyError, match="measure missing: high_stage_1__ff"):
        tree_duty.high_times(found, names, 2.0, EDGES)


def test_high_time_at_the_port_off_the_stimulus_fails():
    _, names = hand_deck()
    tree_duty.high_times(measures(names, port=1000.4), names, 2.0, EDGES)
    with pytest.raises(tree_duty.TreeDutyError, match="high_port_clk = 1000.600 ps"):
        tree_duty.high_times(measures(names, port=1000.6), names, 2.0, EDGES)


@pytest.mark.parametrize("slews, message", [((47.7, 99.0), "slew_port_r = 47.700 ps, the SDC's rise"),
                                            ((47.1, 98.4), "slew_port_f = 98.400 ps, the SDC's fall"),
                                            ((99.0, 47.1), "slew_port_r = 99.000 ps")])
def test_a_bench_whose_root_edge_differs_from_the_sdc_is_refused(slews, message):
    """0.4 ps off passes; 0.6 ps off, or the edges swapped, is refused."""
    _, names = hand_deck()
    tree_duty.high_times(measures(names, slews=(47.5, 98.6)), names, 2.0, EDGES)
    with pytest.raises(tree_duty.TreeDutyError, match=message):
        tree_duty.high_times(measures(names, slews=slews), names, 2.0, EDGES)


def test_high_time_past_a_period_fails():
    _, names = hand_deck()
    with pytest.raises(tree_duty.TreeDutyError, match="high_stage_1__ff = 2000.000 ps is not within one period"):
        tree_duty.high_times(measures(names, leaves=(995.0, 2000.0, 1000.0)), names, 2.0, EDGES)


# OpenSTA's figure

def test_sta_changes_are_fall_minus_rise_less_half_the_period():
    """stage[0]: 1.218 - 0.230 - 1.000 ns = -12 ps; the late arrivals are read, not the early ones."""
    assert tree_duty.sta_changes(STA, 2.0, "slow", "arrivals", PINS) == {
        "stage[0].ff": pytest.approx(-12.0), "stage[1].ff": pytest.approx(-14.0), "stage[2].ff": pytest.approx(-10.0)}
    assert tree_duty.sta_changes(STA, 2.0, "slow", "clock_buffers", {b: "A" for b in BUFFERS}) == {
        "clkbuf_0_clk": pytest.approx(0.0, abs=1e-9), "clkbuf_1_0__f_clk": pytest.approx(0.5),
        "clkbuf_1_1__f_clk": pytest.approx(0.5)}


def test_sta_missing_fall_arrival_fails():
    text = STA.replace("(clk v) r ---:--- f 1.216900:1.217000\n", "")
    with pytest.raises(tree_duty.TreeDutyError, match=r"no falling-edge arrival at stage\[1\].ff/CLK"):
        tree_duty.sta_changes(text, 2.0, "slow", "arrivals", PINS)


def test_sta_garbled_fall_arrival_fails():
    text = STA.replace("f 1.216900:1.217000", "f 1.216900:l.217000")
    with pytest.raises(tree_duty.TreeDutyError, match=r"stage\[1\].ff/CLK: cannot read the falling-edge arrival"):
        tree_duty.sta_changes(text, 2.0, "slow", "arrivals", PINS)


def test_sta_missing_corner_fails():
    with pytest.raises(tree_duty.TreeDutyError, match="no arrivals section at corner typ"):
        tree_duty.sta_changes(STA, 2.0, "typ", "arrivals", PINS)


def test_sta_arrival_at_a_pin_off_the_tree_fails():
    with pytest.raises(tree_duty.TreeDutyError, match=r"stage\[2\].ff/CLK is no pin of the tree"):
        tree_duty.sta_changes(STA, 2.0, "slow", "arrivals", {"stage[0].ff": "CLK", "stage[1].ff": "CLK"})
    with pytest.raises(tree_duty.TreeDutyError, match=r"stage\[0\].ff/CLK is no pin of the tree"):
        tree_duty.sta_changes(STA, 2.0, "slow", "arrivals", dict(PINS, **{"stage[0].ff": "GATE"}))


# the comparison

def sta():
    return tree_duty.sta_changes(STA, 2.0, "slow", "arrivals", PINS)


def test_comparison_passes_within_the_tolerance_in_either_order():
    """SPICE 2.9 ps above STA at one leaf and 2.9 ps below at another; STA mean |change| 12 ps."""
    spice_ps = {"stage[0].ff": -12.0 + 2.9, "stage[1].ff": -14.0 - 2.9, "stage[2].ff": -10.0}
    rows, failures = tree_duty.compare(spice_ps, sta(), tolerance_ps=3.0)
    assert failures == []
    assert [r["diff_ps"] for r in rows] == [pytest.approx(2.9), pytest.approx(-2.9), pytest.approx(0.0)]


@pytest.mark.parametrize("leaf, offset", [("stage[0].ff", 3.1), ("stage[1].ff", -3.1)])
def test_comparison_fails_just_past_the_tolerance_in_either_order(leaf, offset):
    spice_ps = dict(sta())
    spice_ps[leaf] += offset
    _, failures = tree_duty.compare(spice_ps, sta(), tolerance_ps=3.0)
    assert len(failures) == 1 and f"1 of 3 leaves ({leaf}) are more than 3 ps apart" in failures[0]


def test_comparison_swapped_edge_fails():
    """A bench that read the low time instead of the high time gives the STA change with its sign turned."""
    spice_ps = {leaf: -value for leaf, value in sta().items()}
    _, failures = tree_duty.compare(spice_ps, sta(), tolerance_ps=tree_duty.TOLERANCE_PS)
    assert failures and "3 of 3 leaves" in failures[0] and "the farthest stage[1].ff" in failures[0]


def test_comparison_tolerance_not_below_half_the_figure_fails():
    """STA mean |change| 12 ps: a tolerance of 5.99 ps is allowed, 6 ps is not."""
    assert tree_duty.compare(sta(), sta(), tolerance_ps=5.99)[1] == []
    _, failures = tree_duty.compare(sta(), sta(), tolerance_ps=6.0)
    assert failures == ["the tolerance 6 ps is not below half the mean |STA change| 12.00 ps, so a swapped rise "
                        "and fall could pass"]


def test_the_tolerance_is_below_half_of_the_hand_figure():
    assert tree_duty.TOLERANCE_PS < 12.0 / 2


def test_comparison_missing_leaf_fails_naming_it():
    spice_ps = dict(sta())
    del spice_ps["stage[2].ff"]
    _, failures = tree_duty.compare(spice_ps, sta())
    assert failures == ["leaves not in both: stage[2].ff (STA only)"]
    _, failures = tree_duty.compare(dict(sta(), extra=1.0), sta())
    assert failures == ["leaves not in both: extra (SPICE only)"]
    assert tree_duty.compare({}, {})[1] == ["no leaf in both"]


# the worst leaf and its stage at every corner

def corner_figures(leaves, buffers):
    """A corner's high_times from SPICE changes (ps) at the leaves and buffers in name order."""
    return {"clock_ps": 1000.0, "slews_ps": list(EDGES),
            "leaves": {i: {"high_ps": 1000 + v, "change_ps": v, "change_pct": v / 20} for i, v in zip(LEAVES, leaves)},
            "buffers": {b: {"high_ps": 1000 + v, "change_ps": v, "change_pct": v / 20} for b, v in zip(BUFFERS, buffers)}}


def sta_text(corner):
    """The hand STA output with its slow sections also named for corner."""
    return STA.replace("INSKEW end\n", "") + STA.replace("slow", corner).split("\n", 2)[2]


@pytest.mark.parametrize("first, second", [((-8.0, -14.0), "stage[0].ff"), ((-12.0, -18.5), "stage[1].ff")])
def test_sta_compare_picks_the_worst_leaf_at_each_corner_in_either_order(first, second):
    """STA: stage[0] -12, stage[1] -14, stage[2] -10 ps; buffers 0, +0.5, +0.5 ps at their inputs. SPICE puts
    stage[0] 4 ps above STA, or stage[1] 4.5 ps below, and the other leaves on STA."""
    records, _, _ = hand()
    spice_leaves = (first[0], first[1], -10.0)
    found = {"tt": corner_figures(spice_leaves, (0.0, 0.5, 0.5)),
             "ss": corner_figures((-12.0, -14.0, -10.0), (0.0, 0.5, 0.5))}
    compared = tree_duty.sta_compare(sta_text("typ"), found, records, 2.0)
    worst = compared["tt"]["worst"]
    assert worst["leaf"] == second
    assert worst["diff_ps"] == pytest.approx(4.0 if second == "stage[0].ff" else -4.5)
    assert worst["stage"] == ("clkbuf_1_0__f_clk (isk_clkbuf_4) and its net to " + second,
                              pytest.approx(worst["diff_ps"]))
    assert compared["tt"]["failures"] and compared["ss"]["failures"] == []
    assert compared["ss"]["worst"]["diff_ps"] == pytest.approx(0.0, abs=1e-9)


def test_the_stage_is_where_the_difference_grows_most_in_either_sense():
    """Port 0, root input +2.0, leaf buffer input +2.5, leaf +1.0: the port's net adds +2.0, the leaf stage -1.5."""
    records, _, _ = hand()
    diff_at = {"clkbuf_0_clk": 2.0, "clkbuf_1_0__f_clk": 2.5, "stage[0].ff": 1.0}
    assert tree_duty.stage(records, "stage[0].ff", diff_at) == ("the port's net to clkbuf_0_clk", 2.0)
    diff_at = {"clkbuf_0_clk": 0.5, "clkbuf_1_0__f_clk": 2.5, "stage[0].ff": 1.0}
    assert tree_duty.stage(records, "stage[0].ff", diff_at) == (
        "clkbuf_0_clk (isk_clkbuf_4) and its net to clkbuf_1_0__f_clk", 2.0)
    diff_at = {"clkbuf_0_clk": 0.5, "clkbuf_1_0__f_clk": 0.7, "stage[0].ff": -2.0}
    assert tree_duty.stage(records, "stage[0].ff", diff_at) == (
        "clkbuf_1_0__f_clk (isk_clkbuf_4) and its net to stage[0].ff", pytest.approx(-2.7))


# the odb's tree

def test_the_odb_tree_with_a_dummy_load_matches_the_spef_tree():
    records, _, _ = hand(CASES / "clock_nets" / "dummy_load.spef.txt")
    tree = json.loads((CASES / "tree_duty" / "dummy_load_tree.json").read_text())
    tree_duty.tree_match(records, tree)
    tree["other"] = []
    with pytest.raises(tree_duty.TreeDutyError, match="differ in clkload0"):
        tree_duty.tree_match(records, tree)


# the report

def test_report_tables_name_units_corners_and_the_verdict():
    records, _, _ = hand()
    _, names = hand_deck()
    found = {c: tree_duty.high_times(measures(names), names, 2.0, EDGES) for c in ("tt", "ss")}
    compared = tree_duty.sta_compare(sta_text("typ"), found, records, 2.0)
    text = tree_duty.report(records, found, 2.0, EDGES, "# head\n", compared)
    assert "| leaf | cell | leaf buffer | tt (ps) | tt (%) | ss (ps) | ss (%) |" in text
    assert ("| stage[0].ff | sg13g2_dfrbp_1 | clkbuf_1_0__f_clk | -5.00 | -0.250 | -5.00 | -0.250 |") in text
    assert "| ss | -5.00 | +3.00 | -0.67 | 1000.00 | 47.10 / 99.00 |" in text
    assert "| stage[0].ff | -5.00 | -12.00 | +7.00 | -5.00 | -12.00 | +7.00 |" in text
    assert "| clkbuf_1_1__f_clk | 2 | +1.00 | +0.50 | +0.50 | +1.00 | +0.50 | +0.50 |" in text
    assert ("- At ss (OpenSTA corner slow), the comparison fails: 3 of 3 leaves (stage[0].ff, stage[1].ff, "
            "stage[2].ff) are more than 3 ps apart, the farthest stage[1].ff with SPICE +3.00 ps against STA "
            "-14.00 ps. The largest difference is at stage[1].ff (+17.00 ps), and the stage where it grows most is "
            "clkbuf_1_0__f_clk (isk_clkbuf_4) and its net to stage[1].ff (+16.50 ps).") in text
    assert "47.10 ps rising and 99.00 ps falling" in text and "same edges at every corner" in text
    no_sta = tree_duty.report(records, found, 2.0, EDGES, "# head\n")
    assert "Comparison with OpenSTA" not in no_sta and "`--compare-sta` makes it" in no_sta
