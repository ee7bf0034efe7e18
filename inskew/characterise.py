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
# the kit Liberty's index grid, at every corner
# Slews are 20 % to 80 % in ns. The kit scales the X1 loads (pF) by drive for its larger cells, keeping the first.
KIT_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS_X1 = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
# the index rule of the Liberty that characterise writes (user guide, section 7)
# Loads: MAX_POINTS points in a geometric series from the kit's first load to its last times the drive (the cell's
# max_capacitance), each step at most LOAD_RATIO. Slews: the kit's points, with SLEW_FILL points set geometrically
# in its first gap (18.6 to 96.6 ps), where the tree bench's and the FO4 bench's input slews lie at every corner.
MAX_POINTS = 10
LOAD_RATIO = 2.4
SLEW_FILL = 3
DIGITS = 4  # significant digits of each index point
ENTRY = (4, 5)  # the (slew, load) table entry that the Verilog models and the report read: 96.6 ps, the sixth load
R_DRIVE = 8.0e3     # ohm: an X1 output's resistance, above the slow corner's so that every stop time is long enough
C_SELF = 4e-15      # F: an X1 cell's own output capacitance in the same estimate
SETTLE_TAUS = 8     # output time constants from the end of the input ramp to the next edge
SLEW_TOLERANCE = 0.01  # share: how far the input edge's measured slew at A may lie from its index point
SETTLED = 0.02      # largest distance from the rail, as a share of VDD, of the output at each edge's end
MEASURES = ("tpd_in_r", "tpd_in_f", "tran_in_r", "tran_in_f", "slew_a_r", "slew_a_f", "q_in_r", "q_in_f", "e_vdd_r",
            "e_vdd_f", "v_end_r", "v_end_f")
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


def kit_loads(drive):
    """The kit's load index in pF for a cell of this drive: its X1 grid scaled, the first point kept."""
    return [KIT_LOADS_X1[0]] + [round(c * drive, 6) for c in KIT_LOADS_X1[1:]]


def _rounded(value):
    """value to DIGITS significant digits."""
    return float(f"{value:.{DIGITS}g}")


def slew_index(kit=KIT_SLEWS, fill=SLEW_FILL, most=MAX_POINTS):
    """The slew index in ns: the kit's points, and fill points geometric between its first two."""
    kit = liberty.check_index(kit, "kit slew index")
    if len(kit) < 2 or len(kit) + fill > most:
        raise CharError(f"slew index: the kit's {len(kit)} points and {fill} more exceed {most} points or leave "
                        "no gap to fill")
    ratio = (kit[1] / kit[0]) ** (1 / (fill + 1))
    return [kit[0]] + [_rounded(kit[0] * ratio ** k) for k in range(1, fill + 1)] + list(kit[1:])


def load_index(drive, name, first=KIT_LOADS_X1[0], end_x1=KIT_LOADS_X1[-1], ratio=LOAD_RATIO, most=MAX_POINTS):
    """The load index in pF of cell name of this drive: most points geometric from first to end_x1 times the drive.

    A cell whose range needs a step above ratio at most points, so an 11th point, is refused by name."""
    if isinstance(drive, bool) or not isinstance(drive, (int, float)) or not drive > 0:
        raise CharError(f"{name}: drive {drive!r} is not a positive number")
    end = end_x1 * drive
    step = (end / first) ** (1 / (most - 1))
    if step > ratio * (1 + 1e-9):
        raise CharError(f"{name}: its loads of {first * 1e3:g} to {end * 1e3:g} fF need steps of {step:.3f} at "
                        f"{most} points, above the index rule's {ratio:g}: the rule would need point {most + 1}")
    return [first] + [_rounded(first * step ** k) for k in range(1, most - 1)] + [round(end, 9)]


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


def grid_points(slews, loads_pf):
    """[(point name, slew, load)] of every point of a slew and load index, slews outer."""
    return [(point_name(i, j), slew, load) for i, slew in enumerate(slews) for j, load in enumerate(loads_pf)]


def deck(cell, rec, netlist, corner, slews=None, loads_pf=None, points=None, driver=None):
    """(deck text, {point: measure names}, {point: (slew, load, windows)}) for one cell and corner.

    Without points the deck runs the grid of slews and loads_pf (the index rule's by default). points is a list of
    (name, slew, load) in ns and pF instead. With driver, a list of extra loads in pF (one a point), the input A is
    fed by two stages of the cell's own kind: the ramp of the point's slew drives S1, S1 drives S2, and S2 drives A
    and the point's extra load, which sets the edge at A. Without it the ramp drives A."""
    # check the thresholds and ports
    th = fo4.liberty_thresholds()
    span = th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]
    if span != th["slew_upper_threshold_pct_fall"] - th["slew_lower_threshold_pct_fall"]:
        raise CharError("the kit Liberty's rise and fall slew spans differ; one ramp cannot hold both")
    netlist = Path(netlist).resolve()
    ports = [p.upper() for p in cells.subckt_ports(netlist, cell)]
    if ports != rec["ports"].split():
        raise CharError(f"{netlist}: {cell} has ports {ports}, its record {rec['ports']}")
    if points is None:
        slews = liberty.check_index(slews or slew_index(), "slew index")
        loads_pf = liberty.check_index(loads_pf or load_index(rec["drive"], cell), "load index")
        points = grid_points(slews, loads_pf)
    elif not points or any(not (slew > 0 and load > 0) for _, slew, load in points):
        raise CharError(f"{cell}: points {points!r}: each needs a positive slew and load")
    if driver is not None and (len(driver) != len(points) or any(not cx >= 0 for cx in driver)):
        raise CharError(f"{cell}: driver loads {driver!r}: one load of at least 0 pF a point")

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

    # write one block a point
    start = 0.05
    blocks, expected, grid = [], {}, {}
    for k, (p, slew, load) in enumerate(points):
        ramp, settle, tmax = timing(slew, load, rec["drive"], span)
        cx = 0.0 if driver is None else driver[k]
        if driver is not None:
            # the two stages' own delay, and S2's edge into its extra load, come before A moves
            _, drive_settle, _ = timing(slew, cx + C_SELF * 1e12 * rec["drive"], rec["drive"], span)
            settle += 2 * drive_settle
        t_f = start + ramp + settle          # the falling input edge starts
        stop = t_f + ramp + settle
        blocks.append(f"""echo "char point {p}"
alterparam ramp={ramp:.6g}
alterparam settle={settle:.6g}
alterparam cl={load:.6g}
alterparam cx={cx:.6g}
reset
tran {tmax * 1000:.6g}p {stop + 0.02 * settle + 10 * tmax:.6g}n 0 {tmax * 1000:.6g}p
meas tran tpd_in_r TRIG v(a) VAL={v('input_threshold_pct_rise')} RISE=1 TARG v({o}) VAL={th_out_r} {out_r}=1
meas tran tpd_in_f TRIG v(a) VAL={v('input_threshold_pct_fall')} FALL=1 TARG v({o}) VAL={th_out_f} {out_f}=1
meas tran tran_in_r TRIG v({o}) {tran_r[0]} TARG v({o}) {tran_r[1]}
meas tran tran_in_f TRIG v({o}) {tran_f[0]} TARG v({o}) {tran_f[1]}
meas tran slew_a_r TRIG v(a) VAL={lo_r} RISE=1 TARG v(a) VAL={hi_r} RISE=1
meas tran slew_a_f TRIG v(a) VAL={hi_f} FALL=1 TARG v(a) VAL={lo_f} FALL=1
meas tran q_in_r INTEG i(vin) FROM={start:.6g}n TO={t_f:.6g}n
meas tran q_in_f INTEG i(vin) FROM={t_f:.6g}n TO={stop:.6g}n
meas tran e_vdd_r INTEG i(vdd) FROM={start:.6g}n TO={t_f:.6g}n
meas tran e_vdd_f INTEG i(vdd) FROM={t_f:.6g}n TO={stop:.6g}n
meas tran v_end_r FIND v({o}) AT={t_f:.6g}n
meas tran v_end_f FIND v({o}) AT={stop:.6g}n
""" + "\n".join(f'echo "char {m} = $&{m}"' for m in MEASURES) + "\ndestroy all")
        expected[p] = list(MEASURES)
        grid[p] = (slew, load, t_f - start, stop - t_f)

    # write the stimulus: the ramp at A, or at S1's input with the two stages after it
    pins = {a: "a", out: o, "VDD": "vdd", "VSS": "0"}
    if driver is None:
        stimulus = f"""* --- stimulus: ramp 0 % to 100 % in 'ramp' ns from {start} ns, held 'settle' ns, then falling
VIN a 0 PULSE({{vlo}} {{vhi}} {start}n {{ramp*1n}} {{ramp*1n}} {{settle*1n}} 1)"""
        drive_text = "A is driven by the ramp itself."
    else:
        def stage(name, i, y):
            nodes = {a: i, out: y, "VDD": "vdd_drv", "VSS": "0"}
            return f"X{name} {' '.join(nodes[q] for q in ports)} {cell}"
        stimulus = f"""* --- stimulus: ramp 0 % to 100 % in 'ramp' ns from {start} ns into S1, held 'settle' ns, then
* falling
* S1 and S2 are the cell itself on their own supply VDRV. VIN senses the current from S2 into A at zero volts.
VDRV vdd_drv 0 {vdd}
VRAMP in 0 PULSE({{vlo}} {{vhi}} {start}n {{ramp*1n}} {{ramp*1n}} {{settle*1n}} 1)
{stage("S1", "in", "n_s1")}
{stage("S2", "n_s1", "n_s2")}
CX n_s2 0 {{cx*1p}}
VIN a n_s2 0"""
        drive_text = ("A is driven by two stages of the cell itself (S1, S2); the ramp drives S1, and S2 drives A and "
                      "CX, set a point to shape the edge at A.")

    # write the deck
    text = f"""Characterisation: {cell} at {corner['name']} ({corner['process']}, {vdd} V, {corner['temp']} C), {len(grid)} points
* Measures, at each point (input slew 20 % to 80 % by the kit Liberty's thresholds, load CL on {out}), for the
* input's rising edge (_r) and then its falling edge (_f): the delay from {a} at its input threshold to {out} at
* its output threshold (tpd_in_r, tpd_in_f), the output's transition between the slew thresholds (tran_in_r,
* tran_in_f), the input's own transition at A (slew_a_r, slew_a_f), the charge into {a} (q_in_*, from i(vin)),
* the charge from VDD (e_vdd_*, from i(vdd); energy = -VDD times it), and {out} at each edge's end (v_end_*, to
* show it settled). Then the supply and input currents at each input state (leak0, leak1: i_vdd, i_vin). Each
* point's stop time grows with its slew and load. {drive_text}
* Netlist: {netlist} (signoff extract). Each point prints "char point NAME" then NAME-less "measure = value".

* --- models
.lib cornerMOSlv.lib mos_{corner['process']}
.temp {corner['temp']}
.include "{netlist}"
.param ramp=0.1 settle=1 cl=0.001 cx=0 vlo=0 vhi={vdd}

* --- supplies
VDD vdd 0 {vdd}

{stimulus}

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
            for edge in ("r", "f"):
                if abs(m[f"slew_a_{edge}"] * 1e9 / slew - 1) > SLEW_TOLERANCE:
                    raise CharError(f"{where}: point {p}: the input's {'rising' if edge == 'r' else 'falling'} edge "
                                    f"at A measures {m[f'slew_a_{edge}'] * 1e12:.4g} ps, not the index's "
                                    f"{slew * 1e3:.4g} ps")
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
        slews = slew_index()
        lib = liberty.header(f"{LIBRARY}_{corner['name']}", corner, th, slews, load_index(1, "the X1 template"))
        for name in names:
            run = f"{name}.{corner['name']}"
            _, _, grid = meta[run]
            tables, energy, leakage, caps = reduce(table[name], corner, grid, results[run], run)
            area = lef_area(build / "lef" / f"{name}.lef")
            lib.groups.append(liberty.cell(name, table[name], area, tables, energy, leakage, caps, slews[-1]))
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


def report(paths, runs, entry=ENTRY):
    """The text of doc/characterisation-central.md from the Liberty files and the record of their run."""
    i, j = entry
    rows, entry_slews = [], set()
    for path in paths:
        lib = liberty.read(path)
        corner = lib.get_groups("operating_conditions")[0].args[0]
        for cell in lib.get_groups("cell"):
            name = cell.args[0]
            t = liberty.cell_tables(lib, name)
            if not (i < len(t["cell_rise"][0]) and j < len(t["cell_rise"][1])):
                raise liberty.LibertyError(f"{path}: cell {name}: its tables have no entry index_1[{i}], index_2[{j}]")
            entry_slews.add(t["cell_rise"][0][i])
            pin = [p for p in cell.get_groups("pin") if p["direction"] == "input"][0]
            rows.append(f"| {name} | {corner} | {float(cell['area']):.4g} | {t['cell_rise'][1][j] * 1e3:.4g} | "
                        f"{float(pin['rise_capacitance']) * 1e3:.3f} | {float(pin['fall_capacitance']) * 1e3:.3f} | "
                        f"{float(cell['cell_leakage_power']):.4g} | {t['cell_rise'][2][i][j] * 1e3:.1f} | "
                        f"{t['cell_fall'][2][i][j] * 1e3:.1f} | {t['rise_transition'][2][i][j] * 1e3:.1f} | "
                        f"{t['fall_transition'][2][i][j] * 1e3:.1f} |")
    slews, x1 = slew_index(), load_index(1, "X1")
    size, points, settled = f"{len(slews)} x {len(x1)}", len(slews) * len(x1), f"{SETTLED * 100:g} %"
    fill = ", ".join(f"{v * 1e3:.4g}" for v in slews[1:1 + SLEW_FILL])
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
- The tables are NLDM {size} tables on the index rule of the user guide, section 7. The input slew runs from
  {slews[0]:g} to {slews[-1]:g} ns (20 % to 80 %, a straight ramp): the kit's points, with {fill} ps set
  geometrically between its first two. The load runs in {len(x1)} geometric points from {x1[0]:g} pF to the kit's
  last point times the drive ({x1[-1]:g} pF for X1), each step at most {LOAD_RATIO:g} times the one before.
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

The table gives each cell's figures at the table entry that the Verilog models use, index_1[{i}] and index_2[{j}]:
an input slew of {" and ".join(f"{v:g}" for v in sorted(entry_slews))} ns and the load in the table, which grows with the drive.

| cell | corner | area (um2) | load (fF) | A rise cap (fF) | A fall cap (fF) | leakage mean (pW) | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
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
