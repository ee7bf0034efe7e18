"""Characterisation of the central cells."""
import argparse
import json
import re
import sys
import time
import tomllib
from pathlib import Path

from inskew import cells, fo4, liberty, spice
from inskew.kit import error_exit
from inskew.repo import ROOT, commit, shown

CONFIG = ROOT / "signoff" / "central.toml"
LIMITS = ROOT / "signoff" / "central.limits.toml"
LIBRARY = "inskew_central"
COMMAND = "python -m inskew.characterise"
REPORT_COMMAND = COMMAND + " --report"
RUNS = ROOT / "build" / "char" / "runs.json"
ENTRY = (1, 1)  # the (slew, load) table entry that the Verilog models and the report read
# the kit Liberty's index grid, at every corner
# Slews are 20 % to 80 % in ns. The kit scales the X1 loads (pF) by drive for its larger cells, keeping the first.
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_X1 = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
R_DRIVE = 8.0e3     # ohm: an X1 output's resistance, above the slow corner's so that every stop time is long enough
C_SELF = 4e-15      # F: an X1 cell's own output capacitance in the same estimate
SETTLE_TAUS = 8     # output time constants from the end of the input ramp to the next edge
SETTLED = 0.02      # largest distance from the rail, as a share of VDD, of the output at each edge's end
MEASURES = ("tpd_in_r", "tpd_in_f", "tran_in_r", "tran_in_f", "q_in_r", "q_in_f", "e_vdd_r", "e_vdd_f",
            "v_end_r", "v_end_f")
VALUE = re.compile(r"^char ([A-Za-z_][A-Za-z0-9_]*) = (\S*)\s*$")


class CharError(spice.SpiceError):
    """A characterisation run that lacks a measure of some point, or a bad input."""


def corners(path=LIMITS):
    """The corners [{name, process, vdd, temp}] of the limits file."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: limits file not found")
    try:
        found = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as err:
        raise CharError(f"{path}: not valid TOML: {err}") from err
    for c in found:
        if not all(k in c for k in ("name", "process", "vdd", "temp")):
            raise CharError(f"{path}: corner {c} lacks name, process, vdd or temp")
    if not found:
        raise CharError(f"{path}: no [[corner]]")
    return found


def config_cells(path=CONFIG):
    """The cells of the configuration's [library], in its order."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: configuration not found")
    try:
        found = tomllib.loads(path.read_text()).get("library", {}).get("cells", [])
    except tomllib.TOMLDecodeError as err:
        raise CharError(f"{path}: not valid TOML: {err}") from err
    if not found:
        raise CharError(f"{path}: [library] names no cells")
    return found


def loads(drive):
    """The load index in pF of a cell of this drive, the X1 grid scaled with the first point kept."""
    return [LOADS_X1[0]] + [round(c * drive, 6) for c in LOADS_X1[1:]]


def point_name(i, j):
    """The name of grid point (slew index i, load index j)."""
    return f"s{i}l{j}"


def timing(slew, load, drive, span):
    """(0 % to 100 % ramp, hold after it, largest time step) in ns for one point."""
    ramp = slew / span
    tau = R_DRIVE / drive * (load * 1e-12 + C_SELF * drive) * 1e9
    settle = 0.5 * ramp + SETTLE_TAUS * tau + 0.05
    tmax = max(0.0005, min(ramp, tau) / 40)
    return ramp, settle, tmax


def deck(cell, rec, netlist, corner, slews=SLEWS, loads_pf=None):
    """(deck text, {point: measure names}, {point: (slew, load, windows)}) for one cell and corner."""
    # check the thresholds and ports
    th = fo4.liberty_thresholds()
    span = th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]
    if span != th["slew_upper_threshold_pct_fall"] - th["slew_lower_threshold_pct_fall"]:
        raise CharError("the kit Liberty's rise and fall slew spans differ; one ramp cannot hold both")
    netlist = Path(netlist).resolve()
    ports = [p.upper() for p in cells.subckt_ports(netlist, cell)]
    if ports != rec["ports"].split():
        raise CharError(f"{netlist}: {cell} has ports {ports}, its record {rec['ports']}")
    slews = liberty.check_index(slews, "slew index")
    loads_pf = liberty.check_index(loads_pf or loads(rec["drive"]), "load index")

    # set the thresholds for each input edge
    vdd, a, out = corner["vdd"], cells.inputs(rec)[0], rec["output"]
    inv = cells.inverting(rec)
    v = lambda key: f"{th[key] * vdd:.6g}"
    o = out.lower()
    # Measure names say the input edge (r, f). The output falls on the input's rise when the cell inverts.
    out_r, out_f = ("FALL", "RISE") if inv else ("RISE", "FALL")
    th_out_r = v("output_threshold_pct_fall") if inv else v("output_threshold_pct_rise")
    th_out_f = v("output_threshold_pct_rise") if inv else v("output_threshold_pct_fall")
    lo_r, hi_r = v("slew_lower_threshold_pct_rise"), v("slew_upper_threshold_pct_rise")
    lo_f, hi_f = v("slew_lower_threshold_pct_fall"), v("slew_upper_threshold_pct_fall")
    # the output transition's trigger and target after each input edge
    tran_r = (f"VAL={hi_f} FALL=1", f"VAL={lo_f} FALL=1") if inv else (f"VAL={lo_r} RISE=1", f"VAL={hi_r} RISE=1")
    tran_f = (f"VAL={lo_r} RISE=1", f"VAL={hi_r} RISE=1") if inv else (f"VAL={hi_f} FALL=1", f"VAL={lo_f} FALL=1")

    # write one block a grid point
    start = 0.05
    blocks, expected, grid = [], {}, {}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads_pf):
            p = point_name(i, j)
            ramp, settle, tmax = timing(slew, load, rec["drive"], span)
            t_f = start + ramp + settle          # the falling input edge starts
            stop = t_f + ramp + settle
            blocks.append(f"""echo "char point {p}"
alterparam ramp={ramp:.6g}
alterparam settle={settle:.6g}
alterparam cl={load:.6g}
reset
tran {tmax * 1000:.6g}p {stop + 0.02 * settle + 10 * tmax:.6g}n 0 {tmax * 1000:.6g}p
meas tran tpd_in_r TRIG v(a) VAL={v('input_threshold_pct_rise')} RISE=1 TARG v({o}) VAL={th_out_r} {out_r}=1
meas tran tpd_in_f TRIG v(a) VAL={v('input_threshold_pct_fall')} FALL=1 TARG v({o}) VAL={th_out_f} {out_f}=1
meas tran tran_in_r TRIG v({o}) {tran_r[0]} TARG v({o}) {tran_r[1]}
meas tran tran_in_f TRIG v({o}) {tran_f[0]} TARG v({o}) {tran_f[1]}
meas tran q_in_r INTEG i(vin) FROM={start:.6g}n TO={t_f:.6g}n
meas tran q_in_f INTEG i(vin) FROM={t_f:.6g}n TO={stop:.6g}n
meas tran e_vdd_r INTEG i(vdd) FROM={start:.6g}n TO={t_f:.6g}n
meas tran e_vdd_f INTEG i(vdd) FROM={t_f:.6g}n TO={stop:.6g}n
meas tran v_end_r FIND v({o}) AT={t_f:.6g}n
meas tran v_end_f FIND v({o}) AT={stop:.6g}n
""" + "\n".join(f'echo "char {m} = $&{m}"' for m in MEASURES) + "\ndestroy all")
            expected[p] = list(MEASURES)
            grid[p] = (slew, load, t_f - start, stop - t_f)

    # write the deck
    pins = {a: "a", out: o, "VDD": "vdd", "VSS": "0"}
    text = f"""Characterisation: {cell} at {corner['name']} ({corner['process']}, {vdd} V, {corner['temp']} C), {len(grid)} points
* Measures, at each point of the grid (input slew 20 % to 80 % by the kit Liberty's thresholds, load CL on
* {out}), for the input's rising edge (_r) and then its falling edge (_f): the delay from {a} at its input
* threshold to {out} at its output threshold (tpd_in_r, tpd_in_f), the output's transition between the slew
* thresholds (tran_in_r, tran_in_f), the charge into {a} (q_in_*, from i(vin)), the charge from VDD (e_vdd_*,
* from i(vdd); energy = -VDD times it), and {out} at each edge's end (v_end_*, to show it settled). Then the
* supply and input currents at each input state (leak0, leak1: i_vdd, i_vin). Each point's stop time grows with its slew and load.
* Netlist: {netlist} (signoff extract). Each point prints "char point NAME" then NAME-less "measure = value".

* --- models
.lib cornerMOSlv.lib mos_{corner['process']}
.temp {corner['temp']}
.include "{netlist}"
.param ramp=0.1 settle=1 cl=0.001 vlo=0 vhi={vdd}

* --- supplies
VDD vdd 0 {vdd}

* --- stimulus: ramp 0 % to 100 % in 'ramp' ns from {start} ns, held 'settle' ns, then falling as long
VIN a 0 PULSE({{vlo}} {{vhi}} {start}n {{ramp*1n}} {{ramp*1n}} {{settle*1n}} 1)

* --- device
XDUT {' '.join(pins[p] for p in ports)} {cell}

* --- loads
CL {o} 0 {{cl*1p}}

* --- analysis and measures
.control
{chr(10).join(blocks)}
echo "char point leak0"
alterparam vlo=0
alterparam vhi={vdd}
reset
op
echo "char i_vdd = $&i(vdd)"
echo "char i_vin = $&i(vin)"
destroy all
echo "char point leak1"
alterparam vlo={vdd}
alterparam vhi=0
reset
op
echo "char i_vdd = $&i(vdd)"
echo "char i_vin = $&i(vin)"
destroy all
quit
.endc
.end
"""
    expected["leak0"] = ["i_vdd", "i_vin"]
    expected["leak1"] = ["i_vdd", "i_vin"]
    return text, expected, grid


def parse(text, expected, where):
    """{point: {measure: float}} from a run's output, or raise CharError naming the first point that lacks one."""
    return spice.parse_points(text, expected, where, "char", VALUE, CharError)


def reduce(rec, corner, grid, found, where):
    """(tables in ns, energies in pJ, leakage [(when, pW)], caps in pF) from one run's measures."""
    vdd, inv = corner["vdd"], cells.inverting(rec)
    a, out = cells.inputs(rec)[0], rec["output"]
    slews = sorted({g[0] for g in grid.values()})
    loads_pf = sorted({g[1] for g in grid.values()})
    # the input's rising edge moves the output low when the cell inverts
    fall_edge, rise_edge = ("r", "f") if inv else ("f", "r")
    # sum the leakage power in pW from VDD, and from the input source where it holds the input high
    leak = {state: -(found[f"leak{state}"]["i_vdd"] + state * found[f"leak{state}"]["i_vin"]) * vdd * 1e12
            for state in (0, 1)}
    leak_vdd = {state: -found[f"leak{state}"]["i_vdd"] * vdd * 1e12 for state in (0, 1)}
    for state, p in leak.items():
        if not p > 0:
            raise CharError(f"{where}: leakage at {a}={state} is {p:.4g} pW, not positive")

    # read the tables point by point
    tables = {"index_1": slews, "index_2": loads_pf}
    keys = {"cell_rise": f"tpd_in_{rise_edge}", "cell_fall": f"tpd_in_{fall_edge}",
            "rise_transition": f"tran_in_{rise_edge}", "fall_transition": f"tran_in_{fall_edge}"}
    energy = {"rise_power": [], "fall_power": []}
    q = {"r": [], "f": []}
    for kind in keys:
        tables[kind] = []
    for i, slew in enumerate(slews):
        for kind in list(keys) + list(energy):
            (tables if kind in keys else energy)[kind].append([])
        for j, load in enumerate(loads_pf):
            p = point_name(i, j)
            m = found[p]
            for edge, rail in (("r", 0 if inv else vdd), ("f", vdd if inv else 0)):
                if abs(m[f"v_end_{edge}"] - rail) > SETTLED * vdd:
                    raise CharError(f"{where}: point {p}: {out} at {m[f'v_end_{edge}']:.4g} V at the end of the "
                                    f"input's {'rising' if edge == 'r' else 'falling'} edge, not settled at "
                                    f"{rail} V: the stop time is too short")
            for kind, key in keys.items():
                if not m[key] > 0:
                    raise CharError(f"{where}: point {p}: {key} = {m[key]:.4g} s is not positive")
                tables[kind][i].append(m[key] * 1e9)
            for edge in ("r", "f"):
                q[edge].append(-m[f"q_in_{edge}"] * (1 if edge == "r" else -1) / vdd * 1e12)
            # Take the energy from VDD over each edge's window (pJ), less VDD's leakage in the state after the edge
            # and, where the output rises, the load's C VDD^2.
            windows = {"r": (grid[p][2], leak_vdd[1]), "f": (grid[p][3], leak_vdd[0])}
            e = {edge: -m[f"e_vdd_{edge}"] * vdd * 1e12 - t_ns * 1e-9 * p_pw for edge, (t_ns, p_pw) in windows.items()}
            e_rise = e[rise_edge] - load * vdd * vdd
            e_fall = e[fall_edge]
            energy["rise_power"][i].append(e_rise)
            energy["fall_power"][i].append(e_fall)

    # average the input capacitance
    caps = {}
    for edge, name in (("r", "rise"), ("f", "fall")):
        values = q[edge]
        if not all(c > 0 for c in values):
            raise CharError(f"{where}: input capacitance on the {name} edge is not positive at every point")
        caps[name] = sum(values) / len(values)
        caps[f"{name}_range"] = [min(values), max(values)]
    ins = f"!{a}", a
    outs = (out, f"!{out}") if inv else (f"!{out}", out)
    leakage = [(f"{ins[0]}&{outs[0]}", leak[0]), (f"{ins[1]}&{outs[1]}", leak[1])]
    return tables, energy, leakage, caps


def lef_area(path):
    """The cell's area in um2 from the SIZE line of its LEF."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: LEF not found (make lef)")
    m = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.MULTILINE)
    if not m:
        raise CharError(f"{path}: no SIZE line")
    return round(float(m.group(1)) * float(m.group(2)), 6)


def label(name, corner):
    """A run's name in progress lines, such as 'isk_inv_4 slow'."""
    return f"{name} {corner['name'].split('_')[0]}"


def characterise(names=None, build=ROOT / "build", workers=None, command=COMMAND):
    """Run every cell at every corner and write build/lib/central/inskew_central_CORNER.lib; return the paths."""
    table = cells.load()
    names = names or config_cells()
    unknown = [n for n in names if n not in table]
    if unknown:
        raise CharError(f"cells {unknown} have no record in cells/cells.toml")
    at, version, day = commit(), spice.version(), time.strftime("%Y-%m-%d", time.gmtime())

    # write one deck a cell and corner
    jobs, meta, labels = [], {}, {}
    for corner in corners():
        for name in names:
            netlist = build / "extracted" / f"{name}.spice"
            if not netlist.is_file():
                raise CharError(f"{netlist}: no extracted netlist (make extract)")
            text, expected, grid = deck(name, table[name], netlist, corner)
            run = f"{name}.{corner['name']}"
            jobs.append((run, text, expected))
            meta[run] = (name, corner, grid)
            labels[run] = label(name, corner)

    # run the longest first
    # Buffers (two stages) and wider drives take longest, so the short runs fill the cores at the end.
    stages = {"inv": 1, "buf": 2}
    jobs.sort(key=lambda job: -stages[table[meta[job[0]][0]]["kind"]] * table[meta[job[0]][0]]["drive"])
    t0 = time.time()
    results = spice.run_many(jobs, build / "char" / "runs", workers=workers, parse=parse,
                             done=spice.Progress("lib", len(jobs)).hook(labels))
    elapsed = time.time() - t0

    # write one Liberty file a corner
    out_dir = build / "lib" / "central"
    out_dir.mkdir(parents=True, exist_ok=True)
    th = fo4.liberty_thresholds()
    written, raw = [], {}
    for corner in corners():
        lib = liberty.header(f"{LIBRARY}_{corner['name']}", corner, th, SLEWS, LOADS_X1)
        for name in names:
            run = f"{name}.{corner['name']}"
            _, _, grid = meta[run]
            tables, energy, leakage, caps = reduce(table[name], corner, grid, results[run], run)
            area = lef_area(build / "lef" / f"{name}.lef")
            lib.groups.append(liberty.cell(name, table[name], area, tables, energy, leakage, caps, SLEWS[-1]))
            raw[run] = results[run]
        path = out_dir / f"{LIBRARY}_{corner['name']}.lib"
        path.write_text(liberty.text(lib))
        written.append(path)

    # record the run for the report
    points = sum(len(e) for _, _, e in jobs)
    (build / "char" / "runs.json").write_text(json.dumps(
        {"runs": len(jobs), "points": points, "seconds": round(elapsed, 1), "workers": workers or spice.cores(),
         "commit": at, "ngspice": version, "day": day, "command": command,
         "libs": [shown(p) for p in written],
         "measures": raw}, indent=1))
    print(f"characterise: {len(jobs)} runs, {points} points in {elapsed:.1f} s")
    return written


def made_by(command):
    """The command that wrote the Liberty files, with its make target when it is the plain one."""
    return f"`make lib` (`{command}`)" if command == COMMAND else f"`{command}`"


def report(paths, runs):
    """The text of doc/characterisation-central.md from the Liberty files and the record of their run."""
    i, j = ENTRY
    rows = []
    for path in paths:
        lib = liberty.read(path)
        corner = lib.get_groups("operating_conditions")[0].args[0]
        for cell in lib.get_groups("cell"):
            name = cell.args[0]
            t = liberty.cell_tables(lib, name)
            pin = [p for p in cell.get_groups("pin") if p["direction"] == "input"][0]
            rows.append(f"| {name} | {corner} | {float(cell['area']):.4g} | "
                        f"{float(pin['rise_capacitance']) * 1e3:.3f} | {float(pin['fall_capacitance']) * 1e3:.3f} | "
                        f"{float(cell['cell_leakage_power']):.4g} | {t['cell_rise'][2][i][j] * 1e3:.1f} | "
                        f"{t['cell_fall'][2][i][j] * 1e3:.1f} | {t['rise_transition'][2][i][j] * 1e3:.1f} | "
                        f"{t['fall_transition'][2][i][j] * 1e3:.1f} |")
    size, points, settled = f"{len(SLEWS)} x {len(LOADS_X1)}", len(SLEWS) * len(LOADS_X1), f"{SETTLED * 100:g} %"
    return f"""# Characterisation of the central cells

Generated by `make views` (`{REPORT_COMMAND}`, inskew/characterise.py). Do not edit this file.

The Liberty files in lib/central/ were written by {made_by(runs['command'])}
on {runs['day']} (UTC) at commit {runs['commit']} with {runs['ngspice']}. That run started {runs['runs']} ngspice
processes, one for each cell and corner, each on one thread and {runs['workers']} at a time. They simulated
{runs['points']} points in {runs['seconds']} s.

## Method

The method is described in the user guide (doc/guide.md), section 7. The corners are those of section 4, and
rise, fall, delay and slew are defined in section 2.

- The netlist is build/extracted/CELL.spice, which `signoff extract signoff/central.toml` writes with wire
  resistance (parasitics = "rc"). Signoff's logic, arc and spec checks simulate the same netlist. The FO4 delays
  on the C-only and the RC netlists are compared in doc/parasitics-central.md.
- The corners are read from signoff/central.limits.toml. Each corner has its own Liberty file, which holds
  the cells of this configuration only.
- The tables are NLDM {size} tables on the kit's index grid. The input slew runs from {SLEWS[0]:g} to {SLEWS[-1]:g} ns
  (20 % to 80 %, a straight ramp) and the load from {LOADS_X1[0]:g} to {LOADS_X1[-1]:g} pF for X1. For larger
  drives the loads are multiplied by the drive, keeping the first point, as in the kit's Liberty.
  The thresholds are the kit's (50 % for delays, 20 % and 80 % for slews), read from its typical Liberty through
  liberty-parser.
- At each point the input rises and then falls. The delay, the output transition, the charge into A and the
  charge from VDD are measured for each edge. The output must lie within {settled} of its rail at the end of each
  edge, and every measure of every point must be present, or the run fails and names the point. This matters
  because ngspice exits 0 when a measure fails.
- The input capacitance is the charge into A over each edge and its settling, divided by VDD. The Liberty files
  give the mean over the {points} points and their range. Leakage is taken from an operating point with A low
  and one with A high, as the power from VDD and from the input source.
- The internal energy (rise_power and fall_power, in pJ) is the energy from VDD over the edge's window, less the
  leakage of VDD over that window, less the load's C VDD^2 on the edge where the output rises. On an inverter's
  falling output it can be negative at fast slews, because the coupling of the PMOS gate returns charge to VDD as A
  rises.

## Figures

The table gives each cell's figures at the table entry that the Verilog models use, index_1[{i}] and index_2[{j}]
(an input slew of {SLEWS[i]:g} ns and a load of {LOADS_X1[j]:g} pF times the drive).

| cell | corner | area (um2) | A rise cap (fF) | A fall cap (fF) | leakage mean (pW) | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) |
|---|---|---|---|---|---|---|---|---|---|
""" + "\n".join(rows) + "\n"


def write_report():
    """Write doc/characterisation-central.md from the record of the last run."""
    try:
        runs = json.loads(RUNS.read_text())
        text = report([ROOT / p for p in runs["libs"]], runs)
    except liberty.LibertyError as err:
        print(f"characterise: {err}", file=sys.stderr)
        return 1
    except (OSError, KeyError, TypeError, ValueError) as err:
        print(f"characterise: no usable record of the last run ({shown(RUNS)}): {err}", file=sys.stderr)
        return 1
    (ROOT / "doc" / "characterisation-central.md").write_text(text)
    print("characterise: wrote doc/characterisation-central.md")
    return 0


def main(argv=None):
    """Characterise the configuration's cells, or those named, or write the report of the last run."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--report", action="store_true",
                    help="write doc/characterisation-central.md from the last run's Liberty files, without simulating")
    args = ap.parse_args(argv)
    if args.report:
        return write_report()
    try:
        paths = characterise(args.cells or None, workers=args.workers,
                             command=" ".join([COMMAND] + (sys.argv[1:] if argv is None else argv)))
    except (CharError, spice.SpiceError, cells.CellsError, liberty.LibertyError, fo4.FO4Error) as err:
        return error_exit("characterise", err, 1)
    for path in paths:
        print(f"characterise: wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
