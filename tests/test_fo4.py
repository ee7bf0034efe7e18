"""FO4 bench and schematic netlist tests."""
import re
from pathlib import Path

import pytest

from inskew import fo4, sizing, spice

CASES = Path(__file__).parent / "cases"
CHAIN = ("XS1", "XS2", "XDUT", "XS3")
KIT_SPICE = ("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def netlist_for(cell, tmp_path):
    """The schematic netlist of a cell of the sizing table, written to tmp_path."""
    path = tmp_path / f"{cell}.spice"
    path.write_text(fo4.schematic_netlist(cell, sizing.load()[cell]))
    return path


def parse_deck(text, ports, out):
    """Instances {name: (pins by port, subckt)} and sources {name: (n+, n-, value)} of a deck, read on their own."""
    text = re.sub(r"\n\+", " ", text)
    instances, sources = {}, {}
    for line in text.splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0].upper().startswith("X"):
            assert len(words) == len(ports) + 2, line
            instances[words[0]] = (dict(zip(ports, words[1:-1])), words[-1])
        elif words[0].upper().startswith("V"):
            sources[words[0]] = (words[1], words[2], " ".join(words[3:]))
    return instances, sources


def loads_of(instances, node):
    """Instances whose input A is on node."""
    return [name for name, (pins, _) in instances.items() if pins["A"] == node]


@pytest.mark.parametrize("cell, out", [("isk_inv_4", "Y"), ("isk_clkbuf_4", "X")])
def test_fo4_deck_fanout_supplies_and_measures(cell, out, tmp_path):
    path = netlist_for(cell, tmp_path)
    text, names = fo4.deck(cell, path)
    ports = ["Y" if out == "Y" else "X", "A", "VDD", "VSS"]
    instances, sources = parse_deck(text, ports, out)
    assert {sub for _, sub in instances.values()} == {cell}
    # the chain: the ramp drives S1 alone, and each chain stage feeds the next
    ramp = sources["VIN"][0]
    assert sources["VIN"][2].startswith("PULSE(0 1.2 ")
    assert loads_of(instances, ramp) == ["XS1"]
    for before, after in zip(CHAIN, CHAIN[1:]):
        assert after in loads_of(instances, instances[before][0][out])
    # check every chain stage drives four cell inputs, each of which drives four
    for stage in CHAIN:
        loads = loads_of(instances, instances[stage][0][out])
        assert len(loads) == 4, (stage, loads)
        for load in loads:
            assert len(loads_of(instances, instances[load][0][out])) == 4, (stage, load)
    # the DUT's supplies through zero-volt sources, apart from every other cell's
    dut = instances["XDUT"][0]
    vdd_node = sources["VDD"][0]
    assert sources["VDD"][1:] == ("0", "1.2")
    assert [s for s, (p, n, v) in sources.items() if (p, n, v) == (vdd_node, dut["VDD"], "0")] == ["VDUT_VDD"]
    assert [s for s, (p, n, v) in sources.items() if (p, n, v) == (dut["VSS"], "0", "0")] == ["VDUT_VSS"]
    others = [pins for name, (pins, _) in instances.items() if name != "XDUT"]
    assert all(p["VDD"] == vdd_node and p["VSS"] == "0" for p in others)
    assert dut["VDD"] not in (vdd_node, "0") and dut["VSS"] not in (vdd_node, "0")
    # measures: names by the output edge, at the kit Liberty's 50 % and 20 %/80 % of 1.2 V
    o = out.lower()
    assert names == [f"tpd_lh_{o}", f"tpd_hl_{o}", "slew_in_r", "slew_in_f", f"slew_lh_{o}", f"slew_hl_{o}"]
    measures = dict(re.findall(r"^\.measure tran (\w+) (.*)$", text, re.MULTILINE))
    assert sorted(measures) == sorted(names)
    in_lh = "FALL" if out == "Y" else "RISE"
    assert measures[f"tpd_lh_{o}"] == f"TRIG v(a) VAL=0.6 {in_lh}=1 TARG v({o}) VAL=0.6 RISE=1"
    assert measures["slew_in_f"] == "TRIG v(a) VAL=0.96 FALL=1 TARG v(a) VAL=0.24 FALL=1"
    assert measures[f"slew_lh_{o}"] == f"TRIG v({o}) VAL=0.24 RISE=1 TARG v({o}) VAL=0.96 RISE=1"
    assert dut["A"] == "a" and dut[out] == o
    # check the title line and the sections
    assert text.splitlines()[0].startswith(f"FO4 bench: {cell}")
    for section in ("models", "supplies", "stimulus", "device", "loads"):
        assert f"* --- {section}" in text
    assert ".lib cornerMOSlv.lib mos_tt" in text and ".temp 25" in text


def test_deck_header_names_the_bench_and_its_load(tmp_path):
    """Each deck names its bench's section of the user guide and why the shaping stages are loaded."""
    path = netlist_for("isk_inv_1", tmp_path)
    fo4_text, _ = fo4.deck("isk_inv_1", path)
    liberty_text, _ = fo4.deck("isk_inv_1", path, slew=0.0966)
    header = lambda text: " ".join(line[2:] for line in text.split("\n* --- models")[0].splitlines()[1:])
    assert "the FO4 bench of the user guide (doc/guide.md), section 3.1." in header(fo4_text)
    assert "an unloaded one would give the DUT a fan-out-of-one input slew." in header(fo4_text)
    assert "the Liberty-style bench of the user guide (doc/guide.md), section 3.2." in header(liberty_text)
    assert "as on the FO4 bench." in header(liberty_text)


def test_comment_keeps_a_percentage_and_a_hyphenated_word_whole():
    assert fo4.comment("a" * 94 + " 50 % b", width=100) == ["* " + "a" * 94, "* 50 % b"]
    assert fo4.comment("b" * 90 + " fan-out-of-one", width=100) == ["* " + "b" * 90, "* fan-out-of-one"]


def test_deck_arguments(tmp_path):
    path = netlist_for("isk_inv_1", tmp_path)
    text, _ = fo4.deck("isk_inv_1", path, corner="ss", vdd=1.08, temp=125)
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".temp 125" in text and "VDD vdd 0 1.08" in text
    assert "VAL=0.54 " in text and "VAL=0.216 " in text and "VAL=0.864 " in text


def test_unknown_corner_raises(tmp_path):
    with pytest.raises(fo4.FO4Error, match=r"corner 'zz': no '.lib mos_zz'"):
        fo4.deck("isk_inv_1", netlist_for("isk_inv_1", tmp_path), corner="zz")


def test_missing_cell_and_netlist_raise(tmp_path):
    path = netlist_for("isk_inv_1", tmp_path)
    with pytest.raises(fo4.FO4Error, match=r"no .subckt isk_inv_4"):
        fo4.deck("isk_inv_4", path)
    with pytest.raises(fo4.FO4Error, match=r"netlist not found"):
        fo4.deck("isk_inv_1", tmp_path / "none.spice")


def test_bad_ports_raise():
    with pytest.raises(fo4.FO4Error, match=r"needs A, VDD, VSS and one of Y, X"):
        fo4.cell_ports(CASES / "fo4_bad_ports.spice", "fo4_bad_ports")


def test_record_cell_ports_must_be_the_records():
    """A cell of cells/cells.toml: its .subckt ports are its record's, in any order (the netlist's order is kept)."""
    path = CASES / "fo4_record_ports.spice"
    with pytest.raises(fo4.FO4Error, match=r"isk_inv_1 has ports \['Z', 'A', 'VDD', 'VSS'\]; its record .*'Y A VDD"):
        fo4.cell_ports(path, "isk_inv_1")
    with pytest.raises(fo4.FO4Error, match=r"isk_buf_4 has ports .*; its record in cells/cells.toml has 'X A"):
        fo4.cell_ports(path, "isk_buf_4")
    with pytest.raises(fo4.FO4Error, match=r"isk_clkbuf_4 has ports .*; its record in cells/cells.toml"):
        fo4.cell_ports(path, "isk_clkbuf_4")
    assert fo4.cell_ports(path, "isk_inv_4") == ["A", "Y", "VSS", "VDD"]


def test_deck_instances_follow_the_netlists_port_order():
    text, _ = fo4.deck("isk_inv_4", CASES / "fo4_record_ports.spice")
    assert "\nXDUT a y vss_dut vdd_dut isk_inv_4\n" in text


def test_cell_pins_from_the_record_or_the_kit_rule():
    assert fo4.cell_pins("isk_inv_1", ["Y", "A", "VDD", "VSS"]) == ("A", "Y", True)
    assert fo4.cell_pins("isk_clkbuf_4", ["X", "A", "VDD", "VSS"]) == ("A", "X", False)
    assert fo4.cell_pins("sg13g2_buf_4", ["X", "A", "VDD", "VSS"]) == ("A", "X", False)
    with pytest.raises(fo4.FO4Error, match=r"sg13g2_x: .* needs A and one of Y, X"):
        fo4.cell_pins("sg13g2_x", ["Z", "A", "VDD", "VSS"])


def test_schematic_netlist_takes_the_records_ports():
    rows = sizing.load()
    assert fo4.schematic_netlist("isk_inv_1", rows["isk_inv_1"]).splitlines()[1] == ".subckt isk_inv_1 Y A VDD VSS"
    with pytest.raises(fo4.FO4Error, match=r"isk_inv_1: the sizing row's kind 'buf' does not fit its record"):
        fo4.schematic_netlist("isk_inv_1", rows["isk_buf_4"])
    # a cell outside the record table (a study's) keeps the ports of its kind
    assert fo4.schematic_netlist("stdy_buf", rows["isk_buf_4"]).splitlines()[1] == ".subckt stdy_buf X A VDD VSS"


def test_kit_liberty_thresholds():
    th = fo4.liberty_thresholds()
    assert th == {**{k: 0.5 for k in fo4.THRESHOLDS[:4]}, **{k: 0.2 for k in fo4.THRESHOLDS[4:6]},
                  **{k: 0.8 for k in fo4.THRESHOLDS[6:]}}


def test_liberty_missing_garbled_raise(tmp_path):
    with pytest.raises(fo4.FO4Error, match=r"expected one 'slew_upper_threshold_pct_rise'.*found 0"):
        fo4.liberty_thresholds(CASES / "fo4_missing_threshold.lib")
    with pytest.raises(fo4.FO4Error, match=r"slew_lower_threshold_pct_fall = 'twenty' is not a number"):
        fo4.liberty_thresholds(CASES / "fo4_garbled_threshold.lib")
    with pytest.raises(fo4.FO4Error, match=r"Liberty file not found"):
        fo4.liberty_thresholds(tmp_path / "none.lib")


def test_liberty_liberty_parser_cannot_parse_raises():
    with pytest.raises(fo4.FO4Error, match=r"fo4_unparsable.lib: liberty-parser cannot parse the file"):
        fo4.liberty_thresholds(CASES / "fo4_unparsable.lib")


def unequal_with(tmp_path, old, new):
    """The unequal-thresholds case with one line replaced, written to tmp_path; its path."""
    text = (CASES / "fo4_unequal_thresholds.lib").read_text()
    assert text.count(old) == 1
    path = tmp_path / "case.lib"
    path.write_text(text.replace(old, new))
    return path


UPPER_RISE = "slew_upper_threshold_pct_rise : 90;\n"


@pytest.mark.parametrize("old, new, message", [
    ("input_threshold_pct_rise : 45;", "input_threshold_pct_rise : 0;", r"pct_rise = 0.0 is not a percentage"),
    ("output_threshold_pct_fall : 60;", "output_threshold_pct_fall : 100;", r"pct_fall = 100.0 is not a percentage"),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 1.01;", r"slew_derate_from_library is not 1"),
    ("input_threshold_pct_fall : 55;", "input_threshold_pct_fall : 55ps;", r"pct_fall = '55.0ps' is not a number"),
    ("library (fo4_unequal_thresholds) {", "cell (fo4_unequal_thresholds) {", r"top group is 'cell', not a library"),
    (UPPER_RISE, "", r"expected one 'slew_upper_threshold_pct_rise'.*found 0"),
    (UPPER_RISE, UPPER_RISE * 2, r"expected one 'slew_upper_threshold_pct_rise'.*found 2"),
])
def test_liberty_values_past_the_limits_raise(tmp_path, old, new, message):
    with pytest.raises(fo4.FO4Error, match=message):
        fo4.liberty_thresholds(unequal_with(tmp_path, old, new))


def test_liberty_just_inside_the_limits(tmp_path):
    path = unequal_with(tmp_path, "output_threshold_pct_fall : 60;", "output_threshold_pct_fall : 99.9;")
    assert fo4.liberty_thresholds(path)["output_threshold_pct_fall"] == pytest.approx(0.999)


def test_liberty_threshold_only_in_a_cell_is_not_read(tmp_path):
    """Attributes come from the library group itself: a threshold inside a cell group does not count."""
    path = unequal_with(tmp_path, "slew_upper_threshold_pct_rise : 90;\n  cell (no_cell) {\n",
                        "cell (no_cell) {\n    slew_upper_threshold_pct_rise : 90;\n")
    with pytest.raises(fo4.FO4Error, match=r"expected one 'slew_upper_threshold_pct_rise'.*found 0"):
        fo4.liberty_thresholds(path)


def test_liberty_thresholds_are_a_fresh_copy_each_call():
    first = fo4.liberty_thresholds()
    first["input_threshold_pct_rise"] = 0.9
    assert fo4.liberty_thresholds()["input_threshold_pct_rise"] == 0.5


UNEQUAL = {"input_threshold_pct_rise": 0.45, "input_threshold_pct_fall": 0.55,
           "output_threshold_pct_rise": 0.40, "output_threshold_pct_fall": 0.60,
           "slew_lower_threshold_pct_rise": 0.10, "slew_upper_threshold_pct_rise": 0.90,
           "slew_lower_threshold_pct_fall": 0.15, "slew_upper_threshold_pct_fall": 0.85}


def test_liberty_unequal_thresholds():
    """Each threshold of a Liberty whose rise and fall thresholds all differ comes back under its own key."""
    assert fo4.liberty_thresholds(CASES / "fo4_unequal_thresholds.lib") == pytest.approx(UNEQUAL)


def measure_lines(text, vdd, signoff):
    """The deck's TRIG/TARG measures {name: (node, fraction of vdd, edge, node, fraction of vdd, edge)}."""
    value = r"'([0-9.]+)\*vdd'" if signoff else r"([0-9.]+)"
    found = {}
    for m in re.finditer(rf"^\.measure tran (\w+) TRIG v\((\w+)\) VAL={value} (RISE|FALL)=1 "
                         rf"TARG v\((\w+)\) VAL={value} (RISE|FALL)=1$", text, re.MULTILINE):
        name, n1, v1, e1, n2, v2, e2 = m.groups()
        scale = 1 if signoff else vdd
        found[name] = (n1, float(v1) / scale, e1, n2, float(v2) / scale, e2)
    return found


@pytest.mark.parametrize("signoff", [False, True], ids=["plain", "signoff"])
@pytest.mark.parametrize("cell, out", [("isk_inv_4", "Y"), ("isk_clkbuf_4", "X")])
def test_deck_uses_rise_and_fall_thresholds_apart(cell, out, signoff, tmp_path):
    """Rise thresholds on rising waveforms, fall thresholds on falling ones, each on its own measure line."""
    lib = CASES / "fo4_unequal_thresholds.lib"
    text, names = fo4.deck(cell, netlist_for(cell, tmp_path), lib=lib, signoff=signoff)
    o, t = out.lower(), UNEQUAL
    in_lh, in_hl = ("FALL", "RISE") if out == "Y" else ("RISE", "FALL")
    in_pct = {"RISE": t["input_threshold_pct_rise"], "FALL": t["input_threshold_pct_fall"]}
    lo_r, hi_r = t["slew_lower_threshold_pct_rise"], t["slew_upper_threshold_pct_rise"]
    lo_f, hi_f = t["slew_lower_threshold_pct_fall"], t["slew_upper_threshold_pct_fall"]
    expected = {f"tpd_lh_{o}": ("a", in_pct[in_lh], in_lh, o, t["output_threshold_pct_rise"], "RISE"),
                f"tpd_hl_{o}": ("a", in_pct[in_hl], in_hl, o, t["output_threshold_pct_fall"], "FALL"),
                "slew_in_r": ("a", lo_r, "RISE", "a", hi_r, "RISE"),
                "slew_in_f": ("a", hi_f, "FALL", "a", lo_f, "FALL"),
                f"slew_lh_{o}": (o, lo_r, "RISE", o, hi_r, "RISE"),
                f"slew_hl_{o}": (o, hi_f, "FALL", o, lo_f, "FALL")}
    found = measure_lines(text, 1.2, signoff)
    assert sorted(found) == sorted(names) == sorted(expected)
    for name, want in expected.items():
        assert found[name] == pytest.approx(want, abs=1e-9), name


@pytest.mark.parametrize("out", ["Y", "X"])
@pytest.mark.parametrize("values", [(61e-12, 43e-12, 37e-12, 29e-12, 53e-12, 47e-12),
                                    (41e-12, 67e-12, 19e-12, 31e-12, 23e-12, 59e-12)],
                         ids=["rise_above_fall", "rise_below_fall"])
def test_figures_keep_each_measure_apart(out, values):
    """Each figure comes from its own measure: the delays, the input slews and the output slews are not swapped."""
    o = out.lower()
    keys = [f"tpd_lh_{o}", f"tpd_hl_{o}", "slew_in_r", "slew_in_f", f"slew_lh_{o}", f"slew_hl_{o}"]
    assert len(set(values)) == 6
    t_lh, t_hl, in_r, in_f, lh, hl = values
    fig = fo4.figures(dict(zip(keys, values)), out)
    assert fig == pytest.approx({"t_lh_ps": t_lh * 1e12, "t_hl_ps": t_hl * 1e12,
                                 "avg_ps": (t_lh + t_hl) / 2 * 1e12,
                                 "mismatch_pct": 100 * (t_lh - t_hl) / ((t_lh + t_hl) / 2),
                                 "slew_in_r_ps": in_r * 1e12, "slew_in_f_ps": in_f * 1e12,
                                 "slew_lh_ps": lh * 1e12, "slew_hl_ps": hl * 1e12})
    assert (fig["mismatch_pct"] > 0) == (t_lh > t_hl)
    assert (fig["slew_in_r_ps"] > fig["slew_in_f_ps"]) == (in_r > in_f)
    assert (fig["slew_lh_ps"] > fig["slew_hl_ps"]) == (lh > hl)


def test_schematic_netlist():
    row = {"kind": "buf", "ng1": 2, "wn1": 0.84, "wp1": 1.58, "ng2": 4, "wn2": 2.6, "wp2": 4.84, "l": 0.13}
    lines = fo4.schematic_netlist("isk_clkbuf_4", row).splitlines()
    assert lines[1:] == [".subckt isk_clkbuf_4 X A VDD VSS",
                         "XN1 n1 A VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=2",
                         "XP1 n1 A VDD VDD sg13_lv_pmos w=1.58u l=0.13u ng=2",
                         "XN2 X n1 VSS VSS sg13_lv_nmos w=2.60u l=0.13u ng=4",
                         "XP2 X n1 VDD VDD sg13_lv_pmos w=4.84u l=0.13u ng=4", ".ends"]
    with pytest.raises(fo4.FO4Error, match=r"width 0.845 um is not a positive multiple of 0.01 um"):
        fo4.schematic_netlist("isk_clkbuf_4", dict(row, wn1=0.845))
    with pytest.raises(fo4.FO4Error, match=r"kind 'nand'"):
        fo4.schematic_netlist("x", dict(row, kind="nand"))


def test_fo4_runs_give_fo4_slews_and_agree_with_a_second_bench(tmp_path):
    """isk_inv_1's input slew is an FO4 slew; the kit buf_4's delays agree with a Liberty-style second bench."""
    kit = fo4.kit_path(*KIT_SPICE)
    inv, inv_names = fo4.deck("isk_inv_1", netlist_for("isk_inv_1", tmp_path))
    buf, buf_names = fo4.deck("sg13g2_buf_4", kit)
    results = spice.run_many([("inv", inv, inv_names), ("buf", buf, buf_names)], tmp_path, workers=2)
    inv_fig, buf_fig = fo4.figures(results["inv"], "Y"), fo4.figures(results["buf"], "X")
    # an unloaded shaping stage would give 16 to 24 ps, so an FO4 slew is well above that
    assert inv_fig["slew_in_r_ps"] > 40 and inv_fig["slew_in_f_ps"] > 40
    assert 20 < inv_fig["avg_ps"] < 200
    # second bench form: an ideal ramp of the FO4 input slews straight into the DUT with the same FO4 load
    ramp_r, ramp_f = results["buf"]["slew_in_r"] / 0.6, results["buf"]["slew_in_f"] / 0.6
    lines = ["Liberty-style bench: sg13g2_buf_4, tests of inskew.fo4", ".lib cornerMOSlv.lib mos_tt",
             f'.include "{kit}"', ".temp 25", "VDD vdd 0 1.2",
             f"VA a 0 PULSE(0 1.2 0.1n {ramp_r:.4e} {ramp_f:.4e} 1n 10n)", "XDUT x a vdd 0 sg13g2_buf_4"]
    for k in range(4):
        lines.append(f"XL{k} l{k} x vdd 0 sg13g2_buf_4")
        lines += [f"XT{k}_{j} t{k}_{j} l{k} vdd 0 sg13g2_buf_4" for j in range(4)]
    lines += [".tran 2p 2.5n",
              ".measure tran t_lh TRIG v(a) VAL=0.6 RISE=1 TARG v(x) VAL=0.6 RISE=1",
              ".measure tran t_hl TRIG v(a) VAL=0.6 FALL=1 TARG v(x) VAL=0.6 FALL=1", ".end", ""]
    second = spice.run("\n".join(lines), ("t_lh", "t_hl"), tmp_path, "liberty_style")
    assert abs(buf_fig["mismatch_pct"]) > 5  # the edges differ enough for a swap to show
    assert second["t_lh"] * 1e12 == pytest.approx(buf_fig["t_lh_ps"], rel=0.12)
    assert second["t_hl"] * 1e12 == pytest.approx(buf_fig["t_hl_ps"], rel=0.12)
    assert (second["t_lh"] > second["t_hl"]) == (buf_fig["t_lh_ps"] > buf_fig["t_hl_ps"])


# The committed signoff bench (benches/fo4_isk_clkbuf_4.sp), written by `python -m inskew.fo4 isk_clkbuf_4`.

def test_committed_signoff_bench_is_the_generators(tmp_path):
    path = netlist_for("isk_clkbuf_4", tmp_path)
    committed = (Path(__file__).parent.parent / "benches" / "fo4_isk_clkbuf_4.sp").read_text()
    assert committed == fo4.bench_text("isk_clkbuf_4", path)


def test_signoff_bench_fanout_supply_and_mismatch(tmp_path):
    """The signoff deck keeps the FO4 load, follows the corner's {vdd}, and has no models, cells or temperature."""
    text = fo4.bench_text("isk_clkbuf_4", netlist_for("isk_clkbuf_4", tmp_path))
    instances, sources = parse_deck(text, ["X", "A", "VDD", "VSS"], "X")
    for stage in CHAIN:
        loads = loads_of(instances, instances[stage][0]["X"])
        assert len(loads) == 4, (stage, loads)
        for load in loads:
            assert len(loads_of(instances, instances[load][0]["X"])) == 4, (stage, load)
    assert sources["VDD"][1:] == ("0", "{vdd}") and sources["VIN"][2].startswith("PULSE(0 {vdd} ")
    assert not re.search(r"^\.(lib|include|temp)\b", text, re.MULTILINE | re.IGNORECASE)
    assert "VAL='0.5*vdd' RISE=1 TARG v(x) VAL='0.5*vdd' RISE=1" in text
    assert ".measure tran mismatch_pct param='200*(tpd_lh_x-tpd_hl_x)/(tpd_lh_x+tpd_hl_x)'" in text


def test_signoff_bench_mismatch_sign_and_scale(tmp_path):
    """The deck's mismatch_pct, run here with 1.2 V and the tt models, equals fo4.mismatch_pct of its delays."""
    path = netlist_for("isk_buf_4", tmp_path)
    text = fo4.bench_text("isk_buf_4", path).replace("{vdd}", "1.2").replace("'0.5*vdd'", "0.6")
    text = re.sub(r"'([0-9.]+)\*vdd'", lambda m: f"{float(m.group(1)) * 1.2:.6g}", text)
    text = text.replace("* --- supplies", f'.lib cornerMOSlv.lib mos_tt\n.include "{path}"\n.temp 25\n\n* --- supplies')
    names = ["tpd_lh_x", "tpd_hl_x", "mismatch_pct"]
    m = spice.run(text, names, tmp_path, "signoff_bench_mismatch")
    assert abs(fo4.mismatch_pct(m["tpd_lh_x"], m["tpd_hl_x"])) > 2  # isk_buf_4 is not matched: a sign shows
    assert m["mismatch_pct"] == pytest.approx(fo4.mismatch_pct(m["tpd_lh_x"], m["tpd_hl_x"]), rel=1e-4)


def test_kit_inv_1_reads_its_fo4_figures(tmp_path):
    """The kit inv_1 schematic reads 69.9 ps and -0.1 % on the FO4 bench, with a true FO4 input slew."""
    kit = fo4.kit_path(*KIT_SPICE)
    text, names = fo4.deck("sg13g2_inv_1", kit)
    fig = fo4.figures(spice.run(text, names, tmp_path, "kit_inv_1"), "Y")
    assert fig["avg_ps"] == pytest.approx(69.9, abs=0.1)
    assert fig["mismatch_pct"] == pytest.approx(-0.1, abs=0.1)
    assert fig["slew_in_r_ps"] > 40 and fig["slew_in_f_ps"] > 40  # a true FO4 slew, not 16 to 24 ps


def test_liberty_style_deck_drives_the_dut_from_the_ramp_with_the_fo4_load(tmp_path):
    """With slew, no shaping stages: the ramp drives the DUT alone, whose load is the FO4 bench's."""
    path = netlist_for("isk_inv_1", tmp_path)
    text, names = fo4.deck("isk_inv_1", path, slew=0.0966)
    instances, sources = parse_deck(text, ["Y", "A", "VDD", "VSS"], "Y")
    assert "XS1" not in instances and "XS2" not in instances
    assert sources["VIN"][0] == "a" and loads_of(instances, "a") == ["XDUT"]
    ramp = float(sources["VIN"][2].split()[3].rstrip("n"))
    assert ramp * 0.6 == pytest.approx(0.0966, rel=1e-4)  # the 20 % to 80 % time is the slew
    for stage in ("XDUT", "XS3"):
        loads = loads_of(instances, instances[stage][0]["Y"])
        assert len(loads) == 4 and all(len(loads_of(instances, instances[x][0]["Y"])) == 4 for x in loads)
    with pytest.raises(fo4.FO4Error, match="slew"):
        fo4.deck("isk_inv_1", path, slew=0.0966, signoff=True)
    with pytest.raises(fo4.FO4Error, match="slew"):
        fo4.deck("isk_inv_1", path, slew=-1)
