"""The built Liberty against second simulations: plain ngspice decks, one point each, on the netlist that signoff
extracts (build/extracted). Runs after `make all` (make views-check); a missing build output fails, never skips."""
from pathlib import Path

import pytest

from inskew import cells, characterise, fidelity, fo4, liberty, spice

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
TYP = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}


def built(path):
    """A build output's path, or fail saying which make target writes it."""
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make all` (extract, lib) before these tests")
    return path


def typical():
    """The built typical Liberty's library group."""
    return liberty.read(built(BUILD / "lib" / "central" / "inskew_central_typ_1p20V_25C.lib"))


def direct(cell, slew, load_pf, extra="", stop_ns=None, name="direct"):
    """Run one plain deck: a ramp of slew (20-80 %, ns) rising then falling into cell loaded by load_pf; return
    the measures tpd_rise_out, tpd_fall_out, tran_rise_out, tran_fall_out (s) and any in extra."""
    rec = cells.load()[cell]
    netlist = built(BUILD / "extracted" / f"{cell}.spice")
    ports = fo4.cell_ports(netlist, cell)
    th = fo4.liberty_thresholds()
    vdd = TYP["vdd"]
    ramp = slew / (th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"])
    hold = 3 + 40 * load_pf
    stop = stop_ns or 0.1 + 2 * (ramp + hold)
    inv = cells.inverting(rec)
    a_out_rise, a_out_fall = ("FALL", "RISE") if inv else ("RISE", "FALL")
    pins = {"A": "a", rec["output"]: "out", "VDD": "vdd", "VSS": "0"}
    deck = f"""Second simulation: {cell}, one point of its Liberty at the typical corner
* Measures tpd_rise_out and tpd_fall_out (output rising, falling; 50 % to 50 %) and tran_rise_out and
* tran_fall_out (20 % to 80 %) for a {slew} ns ramp into A and {load_pf} pF on the output.

* --- models
.lib cornerMOSlv.lib mos_tt
.temp 25
.include "{netlist}"

* --- supplies
VDD vdd 0 {vdd}

* --- stimulus
VIN a 0 PULSE(0 {vdd} 0.1n {ramp:.6g}n {ramp:.6g}n {hold:.6g}n 1)

* --- device
XDUT {' '.join(pins[p] for p in ports)} {cell}

* --- loads
CL out 0 {load_pf}p

* --- analysis and measures
.tran 0.5p {stop:.6g}n 0 1p
.measure tran tpd_rise_out TRIG v(a) VAL={vdd / 2} {a_out_rise}=1 TARG v(out) VAL={vdd / 2} RISE=1
.measure tran tpd_fall_out TRIG v(a) VAL={vdd / 2} {a_out_fall}=1 TARG v(out) VAL={vdd / 2} FALL=1
.measure tran tran_rise_out TRIG v(out) VAL={0.2 * vdd} RISE=1 TARG v(out) VAL={0.8 * vdd} RISE=1
.measure tran tran_fall_out TRIG v(out) VAL={0.8 * vdd} FALL=1 TARG v(out) VAL={0.2 * vdd} FALL=1
{extra}
.end
"""
    names = ["tpd_rise_out", "tpd_fall_out", "tran_rise_out", "tran_fall_out"]
    names += [line.split()[2] for line in extra.splitlines() if line.startswith(".measure")]
    return spice.run(deck, names, BUILD / "views_check", f"{cell}.{name}")


def test_slew_at_one_grid_point_matches_a_second_simulation():
    """isk_inv_4's rise_transition and fall_transition at slew index 2, load index 3 within 2 % of a plain deck."""
    tables = liberty.cell_tables(typical(), "isk_inv_4")
    i1, i2, rise = tables["rise_transition"]
    fall = tables["fall_transition"][2]
    got = direct("isk_inv_4", i1[2], i2[3])
    assert got["tran_rise_out"] * 1e9 == pytest.approx(rise[2][3], rel=0.02)
    assert got["tran_fall_out"] * 1e9 == pytest.approx(fall[2][3], rel=0.02)


def test_clkbuf_rise_and_fall_tables_are_held_to_their_own_edges():
    """At the first grid point where isk_clkbuf_4's cell_rise and cell_fall differ by more than 5 %, each is
    within 2 % of its own edge in a plain deck and not of the other, so an exchange would be caught here too."""
    tables = liberty.cell_tables(typical(), "isk_clkbuf_4")
    i1, i2, rise = tables["cell_rise"]
    fall = tables["cell_fall"][2]
    point = next(((i, j) for i in range(len(i1)) for j in range(len(i2))
                  if abs(rise[i][j] - fall[i][j]) > 0.05 * (rise[i][j] + fall[i][j]) / 2), None)
    assert point, "no grid point where cell_rise and cell_fall differ by more than 5 %"
    i, j = point
    got = direct("isk_clkbuf_4", i1[i], i2[j], name="edges")
    t_rise, t_fall = got["tpd_rise_out"] * 1e9, got["tpd_fall_out"] * 1e9
    assert t_rise == pytest.approx(rise[i][j], rel=0.02)
    assert t_fall == pytest.approx(fall[i][j], rel=0.02)
    assert t_rise != pytest.approx(fall[i][j], rel=0.02)
    assert t_fall != pytest.approx(rise[i][j], rel=0.02)


def test_leakage_of_one_state_matches_a_hand_reading_of_the_operating_point():
    """isk_inv_1 with A low: VDD times the supply current of a plain .op deck equals the Liberty's !A&Y state."""
    netlist = built(BUILD / "extracted" / "isk_inv_1.spice")
    deck = f"""Operating point: isk_inv_1 with A low, typical corner
* Prints i(VDD), the supply current with the input held at 0 V and the output open.

* --- models
.lib cornerMOSlv.lib mos_tt
.temp 25
.include "{netlist}"

* --- supplies
VDD vdd 0 1.2

* --- stimulus
VIN a 0 0

* --- device
XDUT y a vdd 0 isk_inv_1

.control
op
echo "i_vdd = $&i(vdd)"
quit
.endc
.end
"""
    i_vdd = spice.run(deck, ["i_vdd"], BUILD / "views_check", "isk_inv_1.op")["i_vdd"]
    by_hand_pw = 1.2 * -i_vdd * 1e12
    cell = typical().get_groups("cell", "isk_inv_1")[0]
    states = {str(g["when"]).strip('"'): float(g["value"]) for g in cell.get_groups("leakage_power")}
    assert states["!A&Y"] == pytest.approx(by_hand_pw, rel=0.01)


def test_input_capacitance_matches_a_charge_reading_at_one_point():
    """isk_buf_4's rise_capacitance equals the charge into A over its rising edge and settling, over VDD, from a
    plain deck at slew index 1, load index 1 (within 3 %: a factor of 2 or a rise-fall swap of a larger gap shows)."""
    tables = liberty.cell_tables(typical(), "isk_buf_4")
    i1, i2, _ = tables["cell_rise"]
    ramp = i1[1] / 0.6
    hold = 3 + 40 * i2[1]
    extra = f".measure tran q_a_rise INTEG i(vin) FROM=0.1n TO={0.1 + ramp + hold:.6g}n"
    got = direct("isk_buf_4", i1[1], i2[1], extra=extra, name="charge")
    c_pf = -got["q_a_rise"] / 1.2 * 1e12
    pin = [p for p in typical().get_groups("cell", "isk_buf_4")[0].get_groups("pin") if p.args == ["A"]][0]
    assert float(pin["rise_capacitance"]) == pytest.approx(c_pf, rel=0.03)


def test_the_characteriser_reads_the_same_netlist_that_signoff_extracts():
    """Every cell of the configuration has its extracted netlist, with wire resistors (parasitics = "rc")."""
    for cell in characterise.config_cells():
        text = built(BUILD / "extracted" / f"{cell}.spice").read_text()
        assert any(line.startswith("R") for line in text.splitlines()), f"{cell}: no resistor in the netlist"


def test_the_liberty_between_grid_points_matches_a_second_simulation():
    """isk_clkbuf_4 at its tree bench's slew and FO4 load, off the grid on both axes: the typical Liberty read
    bilinearly lies within 0.5 % of a plain deck on each edge, the aim of the index rule."""
    table = fidelity.liberty_table(typical(), "isk_clkbuf_4")
    slew, load = 0.0327, 0.01692
    assert not fidelity.on_index(slew, table[0]) and not fidelity.on_index(load, table[1])
    got = direct("isk_clkbuf_4", slew, load, name="off_grid")
    for values, key in ((table[2], "tpd_rise_out"), (table[3], "tpd_fall_out")):
        read = liberty.interpolate(table[0], table[1], values, slew, load)
        assert read == pytest.approx(got[key] * 1e9, rel=0.005), key


def test_the_driven_deck_gives_the_slew_it_was_set_to():
    """isk_inv_1 fed by two stages of itself at the typical corner: the extra load read from a calibration run
    puts each edge at A within 2 % of 40 ps, at the calibration's own DUT load."""
    rec = cells.load()["isk_inv_1"]
    netlist = built(BUILD / "extracted" / "isk_inv_1.spice")
    corner = dict(TYP)
    load = 0.0126
    run, text, expected = fidelity.calibration_job("isk_inv_1", rec, netlist, corner, load, "views_driver")
    cal = spice.run(text, expected, BUILD / "views_check", run, parse=characterise.parse)
    curve = [(cx * rec["drive"], cal[f"c{k}"]["slew_a_r"] * 1e9, cal[f"c{k}"]["slew_a_f"] * 1e9)
             for k, cx in enumerate(fidelity.CALIBRATION_PF)]
    cx = {e: fidelity.driver_load(curve, 0.04, e) for e in ("r", "f")}
    assert all(v is not None and v > 0 for v in cx.values())
    points = [("d0r", 0.04, load, cx["r"]), ("d0f", 0.04, load, cx["f"])]
    (_, deck, names), = fidelity.driver_jobs("isk_inv_1", rec, netlist, corner, points, "views_driven")
    assert "\nXS1 " in deck and "\nXS2 " in deck and deck.count(" isk_inv_1\n") == 3
    got = spice.run(deck, names, BUILD / "views_check", "views_driven", parse=characterise.parse)
    assert got["d0r"]["slew_a_r"] * 1e9 == pytest.approx(0.04, rel=fidelity.SLEW_SETTLED)
    assert got["d0f"]["slew_a_f"] * 1e9 == pytest.approx(0.04, rel=fidelity.SLEW_SETTLED)
