"""Tests of the fan-out-1 chain bench: loading, skew sign, missing measures, the report and its progress."""
import re
from pathlib import Path

import pytest

from inskew import chain_load, fo4, sizing, spice

CASES = Path(__file__).parent / "cases"
KIT_SPICE = ("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
PORTS = ("X", "A", "VDD", "VSS")  # the buffers' port order, Inskew's and the kit's
NAMES = ["tpd_lh_x", "tpd_hl_x", "slew_in_r", "slew_in_f", "slew_lh_x", "slew_hl_x"]


def netlist(cell, tmp_path):
    """The cell's netlist: written from its sizing row, or the kit's for sg13g2_buf_4."""
    if cell == "sg13g2_buf_4":
        return fo4.kit_path(*KIT_SPICE)
    path = tmp_path / f"{cell}.spice"
    path.write_text(fo4.schematic_netlist(cell, sizing.load()[cell]))
    return path


def instances(text):
    """{instance: (pins by port, subckt)} of a deck, read on their own (no inskew code)."""
    found = {}
    for line in re.sub(r"\n\+", " ", text).splitlines()[1:]:
        words = line.split()
        if words and words[0].upper().startswith("X"):
            assert len(words) == len(PORTS) + 2, line
            found[words[0]] = (dict(zip(PORTS, words[1:-1])), words[-1])
    return found


def driven_by(found, node):
    """Instances whose input A is on node."""
    return [name for name, (pins, _) in found.items() if pins["A"] == node]


@pytest.mark.parametrize("cell", ["isk_clkbuf_4", "sg13g2_buf_4"])
def test_fo1_deck_every_stage_drives_one_input(cell, tmp_path):
    text, names = chain_load.fo1_deck(cell, netlist(cell, tmp_path))
    assert names == NAMES
    found = instances(text)
    assert sorted(found) == ["XDUT", "XS1", "XS2", "XS3", "XS4", "XS5"]
    assert {sub for _, sub in found.values()} == {cell}
    ramp = re.search(r"^VIN (\S+) 0 PULSE\(0 1.2 ", text, re.MULTILINE).group(1)
    assert driven_by(found, ramp) == ["XS1"]
    chain = ["XS1", "XS2", "XS3", "XDUT", "XS4", "XS5"]
    for stage, after in zip(chain, chain[1:]):
        assert driven_by(found, found[stage][0]["X"]) == [after], stage  # exactly one cell input, the next stage's
    assert driven_by(found, found["XS5"][0]["X"]) == []
    # the measures are taken at the DUT's own pins
    assert found["XDUT"][0]["A"] == "a" and found["XDUT"][0]["X"] == "x"
    assert ".measure tran tpd_lh_x TRIG v(a) VAL=0.6 RISE=1 TARG v(x) VAL=0.6 RISE=1" in text
    assert text.splitlines()[0] == f"FO1 chain bench: {cell}, corner tt, 1.2 V, 25 C"


def test_fo1_deck_keeps_the_fo4_bench_apart_from_its_loads(tmp_path):
    path = netlist("isk_clkbuf_4", tmp_path)
    fo1, _ = chain_load.fo1_deck("isk_clkbuf_4", path)
    fo4_text, _ = fo4.deck("isk_clkbuf_4", path)
    keep = [line for line in fo4_text.splitlines() if line.startswith(("V", ".", "XDUT "))]
    assert len(keep) >= 13 and [line for line in fo1.splitlines() if line.startswith(("V", ".", "XDUT "))] == keep
    # the FO4 bench's DUT drives four inputs, the FO1 chain's one
    assert len(driven_by(instances(fo4_text), "x")) == 4 and len(driven_by(instances(fo1), "x")) == 1


def test_sections_out_of_order_or_missing_raise():
    good = ("t\n* --- models\n* --- supplies\n* --- stimulus: r\n* --- device\n* --- loads\n"
            "* --- analysis and measures\n")
    assert [name for name, _ in chain_load.sections(good)[1]] == list(chain_load.SECTIONS)
    with pytest.raises(chain_load.ChainError, match=r"expected \['models'"):
        chain_load.sections(good.replace("* --- loads\n", ""))
    with pytest.raises(chain_load.ChainError, match=r"FO4 deck sections are \['models', 'stimulus'"):
        swapped = good.replace("* --- supplies\n", "").replace("* --- device\n", "* --- device\n* --- supplies\n")
        chain_load.sections(swapped)


def test_skew_sign():
    assert chain_load.skew_ps(80e-12, 75e-12) == pytest.approx(5.0)  # t_LH > t_HL: positive
    assert chain_load.skew_ps(75e-12, 80e-12) == pytest.approx(-5.0)  # t_HL > t_LH: negative
    assert chain_load.skew_ps(60e-12, 60e-12) == 0


@pytest.mark.parametrize("t_lh, t_hl",
                         [(0, 75e-12), (75e-12, -1e-12), (True, 75e-12), ("75p", 75e-12), (75e-12, None)])
def test_skew_garbled_raises(t_lh, t_hl):
    with pytest.raises(chain_load.ChainError, match=r"a delay must be a positive number"):
        chain_load.skew_ps(t_lh, t_hl)


def test_figures_skew_from_named_measures():
    measures = dict(zip(NAMES, (58e-12, 60e-12, 17e-12, 16e-12, 17e-12, 16e-12)))
    fig = chain_load.figures(measures, NAMES, "hand")
    assert fig["skew_ps"] == pytest.approx(-2.0) and fig["t_lh_ps"] == pytest.approx(58.0)
    swapped = chain_load.figures(dict(measures, tpd_lh_x=60e-12, tpd_hl_x=58e-12), NAMES, "hand")
    assert swapped["skew_ps"] == pytest.approx(2.0)


def test_missing_measure_fails():
    text = (CASES / "chain_load_missing_measure.out").read_text()
    with pytest.raises(spice.SpiceError, match=r"case: measure missing from the output: tpd_hl_x"):
        spice.parse_measures(text, NAMES, "case")
    measures = dict(zip(NAMES, (58e-12, 60e-12, 17e-12, 16e-12, 17e-12, 16e-12)))
    del measures["tpd_hl_x"]
    with pytest.raises(spice.SpiceError, match=r"run: measure missing from the output: tpd_hl_x"):
        chain_load.figures(measures, NAMES, "run")


def test_fo1_run_gives_fo1_slews_and_a_dropped_measure_fails(tmp_path):
    path = netlist("isk_clkbuf_4", tmp_path)
    text, names = chain_load.fo1_deck("isk_clkbuf_4", path)
    fig = chain_load.figures(spice.run(text, names, tmp_path, "fo1"), names, "fo1")
    assert 5 < fig["slew_in_r_ps"] < 22 and 5 < fig["slew_in_f_ps"] < 22  # a fan-out-1 slew, under the FO4 bench's
    assert 20 < fig["t_lh_ps"] < 200 and 20 < fig["t_hl_ps"] < 200
    dropped = "\n".join(line for line in text.splitlines() if not line.startswith(".measure tran tpd_hl_x"))
    with pytest.raises(spice.SpiceError, match=r"measure missing from the output: tpd_hl_x"):
        spice.run(dropped, names, tmp_path, "dropped")


def _found(clkbuf_fo1, clkbuf_fo4=0.0, others=(0.0, 0.0)):
    """Figures for verdict(): skews in ps per (cell, bench)."""
    skews = {("isk_clkbuf_4", "fo1"): clkbuf_fo1, ("isk_clkbuf_4", "fo4"): clkbuf_fo4,
             ("isk_buf_4", "fo1"): others[0], ("isk_buf_4", "fo4"): 0.0,
             ("sg13g2_buf_4", "fo1"): others[1], ("sg13g2_buf_4", "fo4"): 0.0}
    return {key: {"skew_ps": value} for key, value in skews.items()}


@pytest.mark.parametrize("skew, holds", [(2.01, True), (1.99, False), (-2.01, True), (-1.99, False)])
def test_verdict_just_past_the_limit(skew, holds):
    text = chain_load.verdict(_found(skew))
    assert text.startswith("The case holds" if holds else "The case does not hold")
    assert "schematic-level readings" in text and "not extracted" in text
    assert chain_load.verdict(_found(skew), extracted=True).endswith("on the extracted netlists listed above.")


def test_verdict_judges_the_shift_not_the_skew():
    """A CLKBUF unmatched at this corner but moved little by the load: the case does not hold."""
    assert chain_load.verdict(_found(3.0, clkbuf_fo4=2.0)).startswith("The case does not hold")
    assert chain_load.verdict(_found(2.0, clkbuf_fo4=-0.01)).startswith("The case holds")
    assert chain_load.verdict(_found(-0.01, clkbuf_fo4=2.0)).startswith("The case holds")


def test_verdict_names_other_buffers_past_and_within():
    text = chain_load.verdict(_found(0.5, others=(-2.01, 1.99)))
    assert "-2.01 ps for isk_buf_4, past 2 ps" in text and "+1.99 ps for sg13g2_buf_4, within 2 ps" in text
    text = chain_load.verdict(_found(0.5, others=(1.99, -2.01)))
    assert "-2.01 ps for sg13g2_buf_4, past 2 ps" in text and "+1.99 ps for isk_buf_4, within 2 ps" in text


# canned readings per (bench, cell): t_LH, t_HL, input slew r and f (ps)
CANNED = {("fo1", "isk_clkbuf_4"): (61.0, 58.0, 12.0, 11.0), ("fo4", "isk_clkbuf_4"): (70.0, 70.5, 25.0, 24.0),
          ("fo1", "isk_buf_4"): (55.0, 54.0, 13.0, 12.0), ("fo4", "isk_buf_4"): (64.0, 61.5, 26.0, 25.0),
          ("fo1", "sg13g2_buf_4"): (57.0, 55.5, 14.0, 13.0), ("fo4", "sg13g2_buf_4"): (66.0, 65.0, 27.0, 26.0)}


def test_main_runs_the_six_decks_at_once_and_writes_its_report(tmp_path, monkeypatch, capsys):
    """main with ngspice replaced: run_many gets the six jobs as a list of (name, deck, measure names), every name
    measured in its deck, and the run folder as a path under --build; the report at --report, also printed, carries
    the canned delays, skews and verdict, and the committed report is left alone."""
    build, out = tmp_path / "build", tmp_path / "doc" / "case1.md"
    committed = chain_load.ROOT / "doc" / "review-case1-fanout.md"
    before = committed.read_bytes() if committed.is_file() else None
    calls = []

    def run_many(jobs, build_dir, workers=None, max_runs=spice.MAX_RUNS, done=None, **options):
        assert isinstance(jobs, list) and isinstance(build_dir, Path)
        assert build_dir == build / "runs" and workers == 1 and max_runs == chain_load.MAX_RUNS
        found = {}
        for name, deck, names in jobs:
            assert isinstance(name, str) and isinstance(deck, str) and list(names) == NAMES, name
            for measure in names:
                assert re.search(rf"^\.measure tran {measure} ", deck, re.MULTILINE), (name, measure)
            _, bench, cell = name.split("_", 2)
            t_lh, t_hl, slew_r, slew_f = CANNED[(bench, cell)]
            values = (t_lh * 1e-12, t_hl * 1e-12, slew_r * 1e-12, slew_f * 1e-12, 20e-12, 18e-12)
            output = "".join(f"{measure} = {value:.6e}\n" for measure, value in zip(NAMES, values))
            found[name] = spice.parse_measures(output, names, str(build_dir / name))
            done(name, found[name])
        calls.append(sorted(found))
        return found

    # run main on the fake
    monkeypatch.setattr(spice, "run_many", run_many)
    monkeypatch.setattr(spice, "version", lambda ngspice="ngspice": "ngspice-45")
    monkeypatch.setattr(chain_load, "commit", lambda: "abc1234")
    assert chain_load.main(["--build", str(build), "--report", str(out), "--workers", "1"]) == 0
    assert calls == [sorted(f"tt_{bench}_{cell}" for bench, cell in CANNED)]

    # read the progress and the report
    text, printed = out.read_text(), capsys.readouterr().out
    assert text in printed
    done = re.findall(r"^chain_load: (\S+) (\d+)/6 done, \d+ s$", printed, re.MULTILINE)
    assert [int(k) for _, k in done] == [1, 2, 3, 4, 5, 6] and sorted(n for n, _ in done) == calls[0]
    command = f"python -m inskew.chain_load --build {build} --report {out} --workers 1"
    assert text.splitlines()[2] == f"Generated by `{command}` (inskew/chain_load.py); do not edit."
    assert text.splitlines()[4].startswith("Run: ") and f", commit abc1234, `{command}`, corners tt " in text
    assert "section 3.4" in text and "section 3.1" in text and "architecture" not in text
    row = sizing.load()["isk_buf_4"]
    assert (f"| isk_buf_4 | {row['ng1']} | {row['wn1']:.2f} | {row['wp1']:.2f} | {row['ng2']} | {row['wn2']:.2f} "
            f"| {row['wp2']:.2f} |") in text.splitlines()
    assert f"| isk_buf_4 | {chain_load.shown(build / 'netlists' / 'isk_buf_4.spice')} | none (schematic, " in text
    assert "| sg13g2_buf_4 | " in text and "| none (the kit's schematic netlist, by .include) |" in text
    for line in ("| isk_clkbuf_4 | FO1 chain | 61.00 | 58.00 | +3.00 | 12.0 | 11.0 |",
                 "| isk_clkbuf_4 | FO4 bench | 70.00 | 70.50 | -0.50 | 25.0 | 24.0 |",
                 "| sg13g2_buf_4 | FO4 bench | 66.00 | 65.00 | +1.00 | 27.0 | 26.0 |",
                 "| isk_clkbuf_4 | +3.00 | -0.50 | +3.50 | yes | yes |",
                 "| isk_buf_4 | +1.00 | +2.50 | -1.50 | no | no |",
                 "| sg13g2_buf_4 | +1.50 | +1.00 | +0.50 | no | no |"):
        assert line in text.splitlines(), line
    assert ("The case holds for isk_clkbuf_4 at the typical corner: it reads -0.50 ps on the FO4 bench and +3.00 ps "
            "per stage at fan-out 1") in text
    assert "ngspice-45, 6 runs (one deck per cell, bench and corner) on 1 workers" in text
    assert (build / "netlists" / "isk_clkbuf_4.spice").is_file()
    assert (committed.read_bytes() if committed.is_file() else None) == before


def test_netlist_table_names_each_extraction(tmp_path):
    """Hand extracted netlists: the Inskew buffers with wire resistors, the kit's without."""
    paths = {}
    for cell in chain_load.CELLS:
        paths[cell] = tmp_path / f"{cell}.spice"
        wires = "" if cell in chain_load.KIT_CELLS else "R0 X X__1 12.5\nR1 A A__1 3.1\n"
        paths[cell].write_text(f"* {cell}\n.subckt {cell} X A VDD VSS\n{wires}C0 X VSS 1f\n.ends\n")
    text = chain_load.netlist_table(paths, extracted=True)
    lines = text.splitlines()
    assert f"| isk_clkbuf_4 | {paths['isk_clkbuf_4']} | RC (wire resistance and capacitance), 2 resistors |" in lines
    assert f"| sg13g2_buf_4 | {paths['sg13g2_buf_4']} | C only (wire capacitance, no wire resistance), 0 resistors |" \
        in lines
    assert lines[-1].startswith("Every netlist is written by `signoff extract`, but they do not all carry the same")
    paths["sg13g2_buf_4"].write_text(paths["isk_buf_4"].read_text())
    assert chain_load.netlist_table(paths, extracted=True).splitlines()[-1] == (
        "Every netlist is written by `signoff extract` and carries the same kind of parasitics.")


def test_main_stops_on_a_garbled_width_with_the_message_alone(tmp_path, monkeypatch):
    garbled = tmp_path / "sizing.toml"
    garbled.write_text(sizing.SIZING.read_text().replace("wn = 0.77", 'wn = "0.7x"', 1))
    monkeypatch.setattr(sizing, "SIZING", garbled)
    monkeypatch.setattr(spice, "version", lambda ngspice="ngspice": "ngspice-45")
    with pytest.raises(SystemExit) as stop:
        chain_load.main(["--build", str(tmp_path / "build"), "--report", str(tmp_path / "case1.md")])
    assert str(stop.value).startswith("chain_load: ") and "wn must be a positive number, not '0.7x'" in str(stop.value)
    assert "\n" not in str(stop.value) and not (tmp_path / "case1.md").exists()
