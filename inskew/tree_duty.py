"""Clock-tree duty bench."""
import argparse
import datetime
import json
import re
import sys
import time
from pathlib import Path

from inskew import block, cells, clock_nets, fo4, spice
from inskew.kit import error_exit
from inskew.repo import ROOT, commit, shown

CORNERS = {"tt": ("typ", 1.2, 25), "ss": ("slow", 1.08, 125), "ff": ("fast", 1.32, -40)}  # -> STA corner, V, C
START_PS = 100.0  # the clock's first rising edge starts here
CYCLES = 3  # cycles simulated; the last one is measured
STEP_PS = 1.0  # the transient's largest time step
THRESHOLD = 0.5  # of VDD, the kit Liberty's 50 % delay thresholds
CLOCK_HIGH_TOL_PS = 0.5  # the port's measured high time against the stimulus's own T/2
PORT_SLEW_TOL_PS = 0.5  # the port's measured 20 % to 80 % edges against the SDC's input transition
TOLERANCE_PS = 3.0  # per leaf, |SPICE - STA| high-time change: 1.5 ps for each of the tree's two buffer stages
NETLISTS = ROOT / "build" / "extracted"  # the project's cells as signoff extracts them
LIBERTY = ROOT / "lib" / "central" / "inskew_central_typ_1p20V_25C.lib"  # its slew thresholds time the SDC's edges
BUILD = ROOT / "build" / "tree_duty"
REPORT = ROOT / "doc" / "tree-duty-central.md"
RECORD = "record.json"  # the run's figures, in its build folder
COMMAND = "python -m inskew.tree_duty"
MAX_WORKERS = 3


class TreeDutyError(Exception):
    """A deck that cannot be written, or a high time or comparison that cannot be taken, named in the message."""


def sdc_period(path, port=block.CLOCK_PORT):
    """The period (ns) of the one create_clock on port in an SDC, its waveform the default 50 %."""
    path = Path(path)
    if not path.is_file():
        raise TreeDutyError(f"{path}: SDC not found (`make block` writes it)")
    found = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("create_clock")]
    if len(found) != 1:
        raise TreeDutyError(f"{path}: {len(found)} create_clock lines, expected one")
    m = re.search(rf"-period\s+({block.NUMBER})(?:\s|$)", found[0])
    if not m or not re.search(rf"get_ports\s+\{{?{re.escape(port)}\}}?\]", found[0]):
        raise TreeDutyError(f"{path}: cannot read a period on port {port} in {found[0]!r}")
    if "-waveform" in found[0]:
        raise TreeDutyError(f"{path}: a -waveform clock; the bench drives a 50 % clock only")
    period = float(m.group(1))
    if not period > 0:
        raise TreeDutyError(f"{path}: period {period} ns is not positive")
    return period


def sdc_edges(path, port=block.CLOCK_PORT):
    """(rise ps, fall ps) of the set_input_transition on port in an SDC, one value an edge."""
    path = Path(path)
    if not path.is_file():
        raise TreeDutyError(f"{path}: SDC not found (`make block` writes it)")
    values = {"rise": set(), "fall": set()}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0] != "set_input_transition":
            continue
        m = re.fullmatch(rf"set_input_transition((?:\s+-(?:rise|fall|min|max))*)\s+({block.NUMBER})\s+"
                         rf"\[get_ports\s+\{{?([^\s\}}\]]+)\}}?\]\s*", line.strip())
        if not m:
            raise TreeDutyError(f"{path}: cannot read {line.strip()!r}")
        if m.group(3) != port:
            continue
        flags = m.group(1).split()
        for edge in [e for e in ("rise", "fall") if f"-{e}" in flags] or ["rise", "fall"]:
            values[edge].add(float(m.group(2)))
    for edge, found in values.items():
        if len(found) != 1:
            raise TreeDutyError(f"{path}: {len(found)} {edge} input transitions on port {port}, expected one; the "
                                "bench drives the port with the SDC's edges")
    rise, fall = (1e3 * values[e].pop() for e in ("rise", "fall"))
    if not rise > 0 or not fall > 0:
        raise TreeDutyError(f"{path}: input transitions {rise} and {fall} ps on port {port} must be positive")
    return rise, fall


def netlist_for(master, folder=NETLISTS):
    """The netlist of a clock buffer: the project's extracted one, or the kit's for a kit cell."""
    own = Path(folder) / f"{master}.spice"
    if own.is_file():
        return own
    if master.startswith("sg13g2_"):
        return fo4.kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    raise TreeDutyError(f"{master}: no netlist {own}, and it is no kit cell")


def spice_name(name):
    """A SPEF node or instance name as a SPICE name: every character outside letters, digits and _ becomes _."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def unique(names, what):
    """Raise unless the SPICE names {source: name} are distinct (ngspice folds case)."""
    seen = {}
    for source, name in names.items():
        if name.lower() in seen and seen[name.lower()] != source:
            raise TreeDutyError(f"{what} {seen[name.lower()]} and {source} both become {name} in the deck")
        seen[name.lower()] = source


def connected(net):
    """Raise unless the net's resistors join every pin of the net to its driver."""
    links = {}
    for a, b, _ in net["res"]:
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)
    pins = [c["node"] for c in net["conn"]]
    start = next((c["node"] for c in net["conn"] if c["kind"] == "P" or c["dir"] == "O"), pins[0])
    reached, todo = {start}, [start]
    while todo:
        for other in links.get(todo.pop(), ()):
            if other not in reached:
                reached.add(other)
                todo.append(other)
    missing = [p for p in pins if p not in reached]
    if missing:
        raise TreeDutyError(f"net {net['name']}: {', '.join(missing)} not joined to {start} by its resistors")


def rc_lines(net, nodes):
    """The R and C elements of one SPEF net; a coupling capacitance is grounded at this net's node."""
    label = spice_name(net["name"])
    own = {c["node"] for c in net["conn"]} | {n for a, b, _ in net["res"] for n in (a, b)}
    zero = sum(1 for _, _, ff in net["caps"] if ff == 0)
    lines = [f"* net {net['name']}: {net['total_ff']:.6g} fF, {len(net['res'])} R, "
             f"{len(net['caps']) - zero} C ({zero} of 0 fF left out)"]
    for k, (a, b, ohm) in enumerate(net["res"], 1):
        lines.append(f"R_{label}_{k} {nodes[a]} {nodes[b]} {ohm:.6g}")
    for k, (a, b, ff) in enumerate(net["caps"], 1):
        node = a if a in own else b
        if node not in own:
            raise TreeDutyError(f"net {net['name']}: capacitance {k} joins {a} and {b}, neither on the net")
        if ff:
            lines.append(f"C_{label}_{k} {nodes[node]} 0 {ff:.6g}f")
    return lines


def measure_names(records, port=block.CLOCK_PORT):
    """{"port", "slews", "leaves": {instance: measure}, "buffers": {buffer: measure}} of a tree's bench."""
    leaves, buffers = clock_nets.tree_pins(records)
    count = sum(1 for r in records for p in r["pins"] if p["role"] == "leaf")
    if len(leaves) != count or len(buffers) != sum(1 for r in records if r["kind"] != "port"):
        raise TreeDutyError("an instance appears twice on the tree")
    if not leaves:
        raise TreeDutyError("the tree has no leaf")
    names = {"port": f"high_port_{spice_name(port)}", "slews": ("slew_port_r", "slew_port_f"),
             "leaves": {i: f"high_{spice_name(i)}" for i in sorted(leaves)},
             "buffers": {b: f"high_{spice_name(b)}_{buffers[b].lower()}" for b in sorted(buffers)}}
    unique({"port": names["port"], **names["leaves"], **{f"{b}/{buffers[b]}": m for b, m in names["buffers"].items()}},
           "the measures for")
    return names


def ramp_ps(edges_ps, thresholds):
    """(rise, fall) 0 % to 100 % ramp times (ps) whose 20 % to 80 % times are the SDC's edges."""
    spans = [thresholds[f"slew_upper_threshold_pct_{e}"] - thresholds[f"slew_lower_threshold_pct_{e}"]
             for e in ("rise", "fall")]
    return tuple(edge / span for edge, span in zip(edges_ps, spans))


def flop_pins(master, ports, cell, node, name):
    """{port: node} of a sequential cell: its clock pin on the tree, every other input held inactive, outputs open."""
    pins = {}
    for port in ports:
        facts = cell["pins"].get(port)
        if port in ("VDD", "VSS"):
            pins[port] = "vdd" if port == "VDD" else "0"
        elif facts is None:
            raise TreeDutyError(f"{master}: netlist port {port} is no pin of its Liberty cell")
        elif facts["clock"]:
            pins[port] = node
        elif facts["direction"] == "input":
            pins[port] = "vdd" if cell["inactive"].get(port) == 1 else "0"
        else:
            pins[port] = f"{name}_{port.lower()}"
    if list(pins.values()).count(node) != 1:
        raise TreeDutyError(f"{master}: {list(pins.values()).count(node)} clock pins, expected one")
    return pins


def deck(records, nets, facts, corner, period_ns, edges_ps, thresholds, netlists=NETLISTS, flop_netlist=None,
         load_caps=None, port=block.CLOCK_PORT):
    """(deck text, measure names) of the tree's bench at one corner.

    edges_ps are the SDC's rise and fall input transitions (20 % to 80 %), thresholds the Liberty's (fractions),
    load_caps the dummy loads' capacitance (fF) at this corner, by instance."""
    if corner not in CORNERS:
        raise TreeDutyError(f"corner {corner!r}: not one of {', '.join(CORNERS)}")
    _, vdd, temp = CORNERS[corner]
    load_caps = load_caps or {}

    # name every node and instance of the tree
    tree = [nets[r["net"]] for r in records]
    nodes = {}
    for net in tree:
        connected(net)
        for name in [c["node"] for c in net["conn"]] + [n for a, b, _ in net["res"] for n in (a, b)]:
            nodes[name] = spice_name(name)
    unique(nodes, "SPEF nodes")
    names = measure_names(records, port)
    sinks = [p for r in records for p in r["pins"] if p["role"] != "buffer"]
    unique({i: spice_name(i) for i in [p["inst"] for p in sinks] + list(names["buffers"])}, "instances")
    if port not in nodes:
        raise TreeDutyError(f"port {port}: not a node of the tree's nets")

    # write the tree's nets and buffers
    try:
        flop_netlist = Path(flop_netlist or fo4.kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"))
        includes = {flop_netlist.resolve()}
        device = []
        for net in tree:
            device += rc_lines(net, nodes)
        for r in (r for r in records if r["kind"] != "port"):
            netlist = netlist_for(r["master"], netlists)
            includes.add(netlist.resolve())
            ports = [q.upper() for q in cells.subckt_ports(netlist, r["master"])]
            if sorted(ports) != sorted([r["input"], r["output"], "VDD", "VSS"]):
                raise TreeDutyError(f"{netlist}: .subckt {r['master']} has ports {ports}, its Liberty cell "
                                    f"{r['input']} and {r['output']}")
            pins = {r["input"]: nodes[f"{r['driver']}:{r['input']}"], r["output"]: nodes[f"{r['driver']}:{r['output']}"],
                    "VDD": "vdd", "VSS": "0"}
            device.append(f"X{spice_name(r['driver'])} {' '.join(pins[q] for q in ports)} {r['master']}")

        # hold the sequential cells' other inputs, and load the dummy loads
        loads = []
        for pin in sinks:
            name, node = spice_name(pin["inst"]), nodes[f"{pin['inst']}:{pin['pin']}"]
            if pin["role"] == "load":
                loads.append(f"C_{name} {node} 0 {load_caps.get(pin['inst'], pin['cap_ff']):.6g}f")
                continue
            ports = [q.upper() for q in cells.subckt_ports(flop_netlist, pin["master"])]
            pins = flop_pins(pin["master"], ports, facts[pin["master"]], node, name)
            loads.append(f"X{name} {' '.join(pins[q] for q in ports)} {pin['master']}")
    except (fo4.FO4Error, cells.CellsError) as err:
        raise TreeDutyError(str(err)) from None

    # set the clock and the measures
    period_ps = 1e3 * period_ns
    rise, fall = ramp_ps(edges_ps, thresholds)
    width = period_ps / 2 - (rise + fall) / 2
    td_ps = (CYCLES - 1) * period_ps
    level = f"{THRESHOLD * vdd:.6g}"
    probes = [(names["port"], nodes[port])]
    leaf_pins = {p["inst"]: p["pin"] for p in sinks if p["role"] == "leaf"}
    probes += [(m, nodes[f"{i}:{leaf_pins[i]}"]) for i, m in names["leaves"].items()]
    inputs = {r["driver"]: r["input"] for r in records if r["kind"] != "port"}
    probes += [(m, nodes[f"{b}:{inputs[b]}"]) for b, m in names["buffers"].items()]
    measures = [f".measure tran {m} TRIG v({n}) VAL={level} TD={td_ps:.6g}p RISE=1 "
                f"TARG v({n}) VAL={level} TD={td_ps:.6g}p FALL=1" for m, n in probes]
    v = {k: f"{thresholds[k] * vdd:.6g}" for k in thresholds if k.startswith("slew_")}
    measures += [f".measure tran {names['slews'][0]} TRIG v({nodes[port]}) VAL={v['slew_lower_threshold_pct_rise']} "
                 f"TD={td_ps:.6g}p RISE=1 TARG v({nodes[port]}) VAL={v['slew_upper_threshold_pct_rise']} "
                 f"TD={td_ps:.6g}p RISE=1",
                 f".measure tran {names['slews'][1]} TRIG v({nodes[port]}) VAL={v['slew_upper_threshold_pct_fall']} "
                 f"TD={td_ps:.6g}p FALL=1 TARG v({nodes[port]}) VAL={v['slew_lower_threshold_pct_fall']} "
                 f"TD={td_ps:.6g}p FALL=1"]
    masters = sorted({r["master"] for r in records if r["kind"] != "port"})
    head = fo4.comment(
        f"The routed block's clock tree at transistor level: a 50 % clock at port {port} with the SDC's input "
        f"transitions, every clock net as its SPEF RC network with coupling capacitance grounded, every clock "
        f"buffer ({', '.join(masters)}) as its netlist, every sequential cell as the kit's transistor netlist and "
        f"every dummy load as its Liberty pin capacitance. The high time is taken from the {100 * THRESHOLD:g} % "
        f"rise to the {100 * THRESHOLD:g} % fall in cycle {CYCLES}, at the port ({names['port']}), at each leaf's "
        f"clock pin (high_INSTANCE) and at each clock buffer's input (high_INSTANCE_PIN); the port's 20 % to 80 % "
        f"edges are measured too ({', '.join(names['slews'])}).")
    include_lines = "\n".join(f'.include "{path}"' for path in sorted(includes))

    return f"""Clock-tree duty bench: {len(names['leaves'])} leaves, {len(names['buffers'])} clock buffers, \
corner {corner}, {vdd} V, {temp} C
{chr(10).join(head)}

* --- models
.lib cornerMOSlv.lib mos_{corner}
{include_lines}
.temp {temp}

* --- supplies
VDD vdd 0 {vdd}

* --- stimulus: the SDC's clock, period {period_ps:.6g} ps, high {period_ps / 2:.6g} ps at 50 %, edges \
{edges_ps[0]:.6g} ps rising and {edges_ps[1]:.6g} ps falling (20 % to 80 %), ramps of {rise:.6g} and {fall:.6g} ps
VCLK {nodes[port]} 0 PULSE(0 {vdd} {START_PS:g}p {rise:.6g}p {fall:.6g}p {width:.6g}p {period_ps:.6g}p)

* --- device: the clock tree's nets and buffers
{chr(10).join(device)}

* --- loads: the sequential cells, every other input held inactive and outputs open, and the dummy loads
{chr(10).join(loads)}

* --- analysis and measures
.tran {STEP_PS:g}p {CYCLES * period_ps + START_PS:.6g}p 0 {STEP_PS:g}p
.save {' '.join(f'v({n})' for _, n in probes)}
{chr(10).join(measures)}
.end
""", names


def expected(names):
    """Every measure name of a bench, the port's first."""
    return [names["port"], *names["slews"]] + list(names["leaves"].values()) + list(names["buffers"].values())


def high_times(measures, names, period_ns, edges_ps):
    """{"clock_ps", "leaves": {instance: figures}, "buffers": {buffer: figures}} from one run's measures (s).

    figures are high_ps, change_ps (the high time less the port's) and change_pct (of the period). The port's
    measured edges must be the SDC's."""
    missing = [m for m in expected(names) if m not in measures]
    if missing:
        raise TreeDutyError(f"measure missing: {', '.join(missing)}")

    # check the port's edges and high time against the SDC
    for name, edge, sdc in zip(names["slews"], ("rise", "fall"), edges_ps):
        found = 1e12 * measures[name]
        if not abs(found - sdc) <= PORT_SLEW_TOL_PS:
            raise TreeDutyError(f"{name} = {found:.3f} ps, the SDC's {edge} input transition is {sdc:.3f} ps "
                                f"(tolerance {PORT_SLEW_TOL_PS} ps): the bench's root edge is not the SDC's")
    clock = 1e12 * measures[names["port"]]
    if abs(clock - 500 * period_ns) > CLOCK_HIGH_TOL_PS:
        raise TreeDutyError(f"{names['port']} = {clock:.3f} ps, the stimulus's high time is "
                            f"{500 * period_ns:.3f} ps (tolerance {CLOCK_HIGH_TOL_PS} ps)")

    # take each pin's change
    found = {"clock_ps": clock, "slews_ps": [1e12 * measures[n] for n in names["slews"]]}
    for group in ("leaves", "buffers"):
        found[group] = {}
        for inst, name in names[group].items():
            high = 1e12 * measures[name]
            if not 0 < high < 1e3 * period_ns:
                raise TreeDutyError(f"{name} = {high:.3f} ps is not within one period")
            found[group][inst] = {"high_ps": high, "change_ps": high - clock,
                                  "change_pct": 100 * (high - clock) / (1e3 * period_ns)}
    if not found["leaves"]:
        raise TreeDutyError("no leaf measure")
    return found


def fall_arrivals(text, where):
    """{pin: (early, late)} fall arrival (ns) of the clock's falling edge from report_arrival blocks."""
    try:
        return block.parse_arrivals(text, where, "fall")
    except block.BlockError as err:
        raise TreeDutyError(str(err)) from None


def sta_changes(text, period_ns, corner, section, pins):
    """{instance: STA high-time change (ps)} at its pin {instance: pin}: late fall minus late rise arrival, less T/2."""
    try:
        part = clock_nets.sta_sections(text).get((corner, section))
        if part is None:
            raise TreeDutyError(f"STA output: no {section} section at corner {corner}")
        where = f"STA output, corner {corner}, {section}"
        rise = block.parse_arrivals(part, where)
    except (block.BlockError, clock_nets.ClockNetsError) as err:
        raise TreeDutyError(str(err)) from None
    fall = fall_arrivals(part, where)
    if set(rise) != set(fall) or not rise:
        raise TreeDutyError(f"{where}: rise arrivals at {sorted(rise)}, fall arrivals at {sorted(fall)}")
    changes = {}
    for name in rise:
        inst, _, found = name.rpartition("/")
        if pins.get(inst) != found:
            raise TreeDutyError(f"{where}: {name} is no pin of the tree ({inst} has {pins.get(inst)})")
        changes[inst] = 1e3 * (fall[name][1] - rise[name][1] - period_ns / 2)
    if set(changes) != set(pins):
        raise TreeDutyError(f"{where}: arrivals at {len(changes)} pins, the tree has {len(pins)}")
    return changes


def compare(spice_ps, sta_ps, tolerance_ps=TOLERANCE_PS):
    """(rows, failures) of SPICE against STA high-time changes (ps) per leaf; no failure is a pass."""
    failures = []
    only = sorted(set(spice_ps) ^ set(sta_ps))
    if only:
        failures.append("leaves not in both: " + ", ".join(
            f"{leaf} ({'SPICE' if leaf in spice_ps else 'STA'} only)" for leaf in only))
    both = sorted(set(spice_ps) & set(sta_ps))
    if not both:
        return [], failures + ["no leaf in both"]

    # require a figure large enough for the tolerance to tell a swapped edge
    figure = sum(abs(sta_ps[leaf]) for leaf in both) / len(both)
    if not tolerance_ps < figure / 2:
        failures.append(f"the tolerance {tolerance_ps:g} ps is not below half the mean |STA change| "
                        f"{figure:.2f} ps, so a swapped rise and fall could pass")

    # compare each leaf
    rows = [{"leaf": leaf, "spice_ps": spice_ps[leaf], "sta_ps": sta_ps[leaf], "diff_ps": spice_ps[leaf] - sta_ps[leaf]}
            for leaf in both]
    apart = sorted((r for r in rows if not abs(r["diff_ps"]) <= tolerance_ps), key=lambda r: -abs(r["diff_ps"]))
    if apart:
        far = apart[0]
        names = f" ({', '.join(sorted(r['leaf'] for r in apart))})" if len(apart) <= 3 else ""
        failures.append(f"{len(apart)} of {len(rows)} leaves{names} are more than {tolerance_ps:g} ps apart, "
                        f"the farthest {far['leaf']} with SPICE {far['spice_ps']:+.2f} ps against STA "
                        f"{far['sta_ps']:+.2f} ps")
    return rows, failures


def parents(records):
    """{instance: the buffer or port that drives its clock pin}, for every buffer and leaf of the tree."""
    return {p["inst"]: r["driver"] for r in records for p in r["pins"] if p["role"] != "load"}


def stage(records, leaf, diff_at):
    """(stage, step ps) where SPICE - STA grows most on the path from the port to leaf.

    diff_at gives SPICE - STA (ps) at each buffer input and at leaf; the port's is 0 by definition."""
    up, path = parents(records), [leaf]
    while path[-1] in up:
        path.append(up[path[-1]])
    path.reverse()  # port, root buffer, ..., leaf
    masters = {r["driver"]: r["master"] for r in records}
    steps = []
    for before, after in zip(path, path[1:]):
        name = (f"the port's net to {after}" if before not in masters or not masters[before] else
                f"{before} ({masters[before]}) and its net to {after}")
        steps.append((name, diff_at[after] - diff_at.get(before, 0.0)))
    return max(steps, key=lambda item: abs(item[1]))


def simulate(records, nets, facts, period_ns, edges_ps, thresholds, build, workers, lib_dir,
             netlists=NETLISTS, corners=tuple(CORNERS), platform=block.PLATFORM):
    """{corner: high_times} of the tree's bench, one ngspice run a corner."""
    jobs, names = [], None
    for corner in corners:
        caps = clock_nets.load_caps(records, lib_dir, CORNERS[corner][0], platform)
        text, names = deck(records, nets, facts, corner, period_ns, edges_ps, thresholds, netlists, load_caps=caps)
        jobs.append((f"tree_duty_{corner}", text, expected(names)))
    progress = spice.Progress("tree_duty", len(jobs))
    found = spice.run_many(jobs, build, workers=workers, done=progress.hook({f"tree_duty_{c}": c for c in corners}))
    return {c: high_times(found[f"tree_duty_{c}"], names, period_ns, edges_ps) for c in corners}


def sta_compare(text, found, records, period_ns):
    """{corner: {rows, failures, buffers, sta_corner, worst}} of SPICE against OpenSTA at every corner simulated."""
    leaves, inputs = clock_nets.tree_pins(records)
    compared = {}
    for corner, f in found.items():
        sta_corner = CORNERS[corner][0]
        spice_ps = {leaf: v["change_ps"] for leaf, v in f["leaves"].items()}
        rows, failures = compare(spice_ps, sta_changes(text, period_ns, sta_corner, "arrivals", leaves))
        sta_inputs = sta_changes(text, period_ns, sta_corner, "clock_buffers", inputs)
        buffers = {b: (v["change_ps"], sta_inputs[b]) for b, v in f["buffers"].items()}
        worst = None
        if rows:
            far = max(rows, key=lambda r: abs(r["diff_ps"]))
            diff_at = {b: a - b_sta for b, (a, b_sta) in buffers.items()}
            diff_at[far["leaf"]] = far["diff_ps"]
            worst = {"leaf": far["leaf"], "diff_ps": far["diff_ps"], "stage": stage(records, far["leaf"], diff_at)}
        compared[corner] = {"rows": rows, "failures": failures, "buffers": buffers, "sta_corner": sta_corner,
                            "worst": worst}
    return compared


def tree_match(records, tree):
    """Raise unless an odb's clock tree (block.parse_tree) has the SPEF tree's buffers and its other cells."""
    odb = ({clock_nets.unescape(b["inst"]) for b in tree["buffers"]},
           {clock_nets.unescape(s["inst"]) for s in tree["leaves"] + tree["other"] if s["inst"]})
    spef = ({r["driver"] for r in records if r["kind"] != "port"},
            {p["inst"] for r in records for p in r["pins"] if p["role"] != "buffer"})
    differ = sorted(odb[0] ^ spef[0]) + sorted(odb[1] ^ spef[1])
    if differ:
        raise TreeDutyError(f"the odb's clock tree ({len(odb[0])} buffers, {len(odb[1])} other cells) and the "
                            f"SPEF's ({len(spef[0])} buffers, {len(spef[1])} other cells) differ in "
                            f"{', '.join(differ)}")


def odb_check(records, work, build, config=block.CONFIG):
    """Trace the clock tree in the block's odb and raise unless it matches the SPEF's (tree_match)."""
    try:
        tree, _ = block.clock_tree(block.paths(work, config)["odb"], Path(build) / "odb_tree")
    except block.BlockError as err:
        raise TreeDutyError(str(err)) from None
    tree_match(records, tree)


def leaf_buffers(records):
    """{leaf instance: the buffer that drives its clock pin}."""
    return {p["inst"]: r["driver"] for r in records for p in r["pins"] if p["role"] == "leaf"}


def report(records, found, period_ns, edges_ps, header, compared=None):
    """The report's text: the high-time change per leaf and corner, and the STA comparison if made."""
    drivers = leaf_buffers(records)
    corners = list(found)
    leaves = sorted(drivers, key=lambda i: (drivers[i], i))
    levels = {r["driver"]: r["level"] for r in records if r["kind"] != "port"}
    masters = {p["inst"]: p["master"] for r in records for p in r["pins"]}
    buffer_masters = sorted({masters[b] for b in levels})
    kinds = sorted({masters[leaf] for leaf in leaves})
    dummies = sorted(p["inst"] for r in records for p in r["pins"] if p["role"] == "load")
    heads = " | ".join(f"{c} (ps) | {c} (%)" for c in corners)

    def row(group, inst):
        return " | ".join(f"{found[c][group][inst]['change_ps']:+.2f} | {found[c][group][inst]['change_pct']:+.3f}"
                          for c in corners)

    leaf_rows = [f"| {leaf} | {masters[leaf]} | {drivers[leaf]} | {row('leaves', leaf)} |" for leaf in leaves]
    buffer_rows = [f"| {b} | {masters[b]} | {levels[b]} | {row('buffers', b)} |"
                   for b in sorted(levels, key=lambda b: (levels[b], b))]
    spans = []
    for c in corners:
        values = [v["change_ps"] for v in found[c]["leaves"].values()]
        spans.append(f"| {c} | {min(values):+.2f} | {max(values):+.2f} | {sum(values) / len(values):+.2f} "
                     f"| {found[c]['clock_ps']:.2f} | {found[c]['slews_ps'][0]:.2f} / {found[c]['slews_ps'][1]:.2f} |")
    leaf_nets = sum(1 for r in records if r["kind"] == "leaf")
    dummy_text = (f" The tree holds {len(dummies)} dummy loads ({', '.join(dummies)}), each a capacitance equal to "
                  "its input pin's Liberty capacitance at the corner." if dummies else " The tree holds no dummy load.")
    text = header + f"""
## The bench

The bench simulates the routed block's clock tree at transistor level and measures how much the tree changes the \
clock's duty cycle on its way to each leaf. A leaf is a clock pin of a sequential cell, as its Liberty marks it. \
The port {block.CLOCK_PORT} is driven by a 50 % clock with the SDC's period of {period_ns:g} ns and the SDC's \
input transitions, {edges_ps[0]:.2f} ps rising and {edges_ps[1]:.2f} ps falling from 20 % to 80 %, as linear \
ramps. The central block's SDC sets the edges that the kit's clock input pad gives the core at the typical \
corner (user guide, section 8). One SDC serves the three corners in OpenSTA, so the bench drives the port with \
the same edges at every corner. Every clock \
net is its RC network from the block's SPEF, with coupling capacitance grounded at the net's own node, so no \
crosstalk is simulated. Every clock buffer ({', '.join(buffer_masters)}) is its extracted netlist, and every \
sequential cell ({', '.join(kinds)}) is the kit's transistor netlist with its other inputs held inactive, so only \
its clock input switches.{dummy_text} The tree has {len(levels)} clock buffers on {max(levels.values())} levels, \
and its {leaf_nets} leaf nets drive {len(drivers)} leaves.

The high time is taken from the {100 * THRESHOLD:g} % rise to the {100 * THRESHOLD:g} % fall of the voltage in \
cycle {CYCLES}, once the tree has settled, at the threshold that the user guide (doc/guide.md), section 2, uses for \
delays. The change is the high time at a pin minus the high time at the port, given in ps and in % of the period, \
so a negative change narrows the high phase. The corners are those of the user guide, section 4, and each is one \
ngspice run with one thread. The bench measures the port's edges too and refuses a run in which they are more \
than {PORT_SLEW_TOL_PS:g} ps from the SDC's.

## High-time change at each leaf

| leaf | cell | leaf buffer | {heads} |
|---|---|---|{'---|' * (2 * len(corners))}
{chr(10).join(leaf_rows)}

The spread over the leaves, the high time and the 20 % to 80 % edges measured at the port:

| corner | least change (ps) | greatest change (ps) | mean change (ps) | port high time (ps) | port edges rise / fall (ps) |
|---|---|---|---|---|---|
{chr(10).join(spans)}

The change at each clock buffer's input shows what the nets and stages before it add. The root buffer, at level \
1, sees the port's net alone.

| clock buffer | cell | level | {heads} |
|---|---|---|{'---|' * (2 * len(corners))}
{chr(10).join(buffer_rows)}
"""
    if compared is None:
        return text + "\nThis run made no comparison with OpenSTA (`--compare-sta` makes it).\n"
    return text + comparison(compared, period_ns, levels, drivers)


def comparison(compared, period_ns, levels, drivers):
    """The report's section on the comparison with OpenSTA at every corner, leaves in the order of their buffers."""
    corners = list(compared)
    leaves = sorted(drivers, key=lambda i: (drivers[i], i))
    by_leaf = {c: {r["leaf"]: r for r in compared[c]["rows"]} for c in corners}
    heads = " | ".join(f"{c} SPICE (ps) | {c} STA (ps) | {c} SPICE - STA (ps)" for c in corners)

    def cells_of(c, leaf):
        r = by_leaf[c].get(leaf)
        return "- | - | -" if r is None else f"{r['spice_ps']:+.2f} | {r['sta_ps']:+.2f} | {r['diff_ps']:+.2f}"

    table = [f"| {leaf} | " + " | ".join(cells_of(c, leaf) for c in corners) + " |" for leaf in leaves]
    inputs = []
    for b in sorted(levels, key=lambda b: (levels[b], b)):
        values = " | ".join(f"{compared[c]['buffers'][b][0]:+.2f} | {compared[c]['buffers'][b][1]:+.2f} | "
                            f"{compared[c]['buffers'][b][0] - compared[c]['buffers'][b][1]:+.2f}" for c in corners)
        inputs.append(f"| {b} | {levels[b]} | {values} |")
    verdicts = []
    for c in corners:
        rows = compared[c]["rows"]
        figure = sum(abs(r["sta_ps"]) for r in rows) / len(rows) if rows else 0.0
        worst = compared[c]["worst"]
        where = (f" The largest difference is at {worst['leaf']} ({worst['diff_ps']:+.2f} ps), and the stage where "
                 f"it grows most is {worst['stage'][0]} ({worst['stage'][1]:+.2f} ps)." if worst else "")
        verdict = ("every leaf agrees within the tolerance." if not compared[c]["failures"] else
                   "the comparison fails: " + "; ".join(compared[c]["failures"]) + ".")
        verdicts.append(f"- At {c} (OpenSTA corner {compared[c]['sta_corner']}), {verdict}{where} The mean |STA "
                        f"change| is {figure:.2f} ps.")
    return f"""
## Comparison with OpenSTA

OpenSTA gives the same figure from its arrivals at each leaf's clock pin at the corner that matches each of the \
bench's corners (typ for tt, slow for ss, fast for ff). The arrivals are read with report_arrival. The clock's \
falling edge is launched at T/2, so the STA change is the fall arrival minus the rise arrival minus \
{period_ns / 2:g} ns. OpenSTA reads the same SPEF and SDC and the Liberty files named above. A leaf agrees when its \
SPICE change is within {TOLERANCE_PS:g} ps of its STA change. The tolerance must stay below half the mean |STA \
change| at each corner, so that a bench with its rising and falling edges swapped would fail.

| leaf | {heads} |
|---|{'---|' * (3 * len(corners))}
{chr(10).join(table)}

{chr(10).join(verdicts)}

The same figures at each clock buffer's input show how much of the difference each stage adds. The stage named \
above is the step between two points of the worst leaf's path (the port, each buffer's input, the leaf's clock pin) \
where SPICE - STA changes most.

| clock buffer | level | {heads} |
|---|---|{'---|' * (3 * len(corners))}
{chr(10).join(inputs)}
"""


def record(records, found, compared, period_ns, edges_ps):
    """The run's figures as JSON-ready data, for a report that sets two trees side by side."""
    return {"period_ns": period_ns, "edges_ps": list(edges_ps), "found": found, "records": records,
            "compared": compared or {},
            "masters": sorted({r["master"] for r in records if r["kind"] != "port"})}


def main(argv=None):
    """Run the bench at three corners and, with --report, write its report."""
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--report", action="store_true", help="write the report (--out)")
    parser.add_argument("--config", default=str(block.CONFIG),
                        help=f"the block's ORFS design config, default {shown(block.CONFIG)}")
    parser.add_argument("--work", default=str(block.WORK), help=f"the block's WORK_HOME, default {shown(block.WORK)}")
    parser.add_argument("--netlists", default=str(NETLISTS),
                        help=f"the project's cell netlists, default {shown(NETLISTS)}")
    parser.add_argument("--lib-dir", default=str(ROOT / "lib" / "central"), help="the project's Liberty files")
    parser.add_argument("--compare-sta", action="store_true", help="compare with OpenSTA at every corner")
    parser.add_argument("--out", default=str(REPORT), help=f"the report, default {shown(REPORT)}")
    parser.add_argument("--about", help="a sentence on the block and the cell, written under the run lines")
    parser.add_argument("--build", default=str(BUILD), help="run folders and the run's record go here")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS, help=f"parallel runs (at most {MAX_WORKERS})")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")
    build = Path(args.build).resolve()
    out = Path(args.out) if Path(args.out).is_absolute() else ROOT / args.out
    words = argv if argv is not None else sys.argv[1:]
    command = " ".join([COMMAND] + [f'"{w}"' if " " in w else w for w in words])

    try:
        # read the tree and check it against the odb's
        flow = block.flow_config(args.config)
        files = block.paths(args.work, args.config)
        stamp, at, version = block.built_commit(args.work), commit(), spice.version()
        period = sdc_period(block.need(files["sdc"]))
        edges = sdc_edges(files["sdc"])
        thresholds = fo4.liberty_thresholds(LIBERTY)
        records, nets, facts = clock_nets.loads(args.work, args.lib_dir, config=args.config)
        odb_check(records, args.work, build, args.config)

        # simulate the corners
        start = time.monotonic()
        found = simulate(records, nets, facts, period, edges, thresholds, build, args.workers, args.lib_dir,
                         args.netlists, platform=files["platform"])
        seconds = time.monotonic() - start

        # compare with OpenSTA's arrivals
        compared = None
        if args.compare_sta:
            text, _ = clock_nets.run_sta(args.work, args.lib_dir, build / "sta", records, args.config)
            sta_edges = clock_nets.port_slews(text)
            for corner, pair in sta_edges.items():
                if any(abs(a - b) > PORT_SLEW_TOL_PS for a, b in zip(pair, edges)):
                    raise TreeDutyError(f"OpenSTA's edges at port {block.CLOCK_PORT} at {corner}, {pair[0]:.2f} and "
                                        f"{pair[1]:.2f} ps, are not the SDC's {edges[0]:.2f} and {edges[1]:.2f} ps")
            compared = sta_compare(text, found, records, period)
    except (TreeDutyError, clock_nets.ClockNetsError, block.BlockError, spice.SpiceError, fo4.FO4Error,
            OSError) as err:
        return error_exit("tree_duty", err, 1)

    # print the figures and keep the record
    for corner, f in found.items():
        values = [v["change_ps"] for v in f["leaves"].values()]
        print(f"tree_duty: {corner}: high-time change {min(values):+.2f} to {max(values):+.2f} ps over "
              f"{len(values)} leaves, port high time {f['clock_ps']:.2f} ps")
    for corner, c in (compared or {}).items():
        worst = c["worst"]
        print(f"tree_duty: OpenSTA at {c['sta_corner']}: " + ("; ".join(c["failures"]) if c["failures"] else
                                                            f"every leaf within {TOLERANCE_PS:g} ps")
              + (f"; worst {worst['leaf']} {worst['diff_ps']:+.2f} ps, most at {worst['stage'][0]} "
                 f"({worst['stage'][1]:+.2f} ps)" if worst else ""))
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    run = {"command": command, "day": day, "commit": at, "block_commit": stamp, "ngspice": version,
           "seconds": seconds, "workers": args.workers, "work": shown(args.work), "config": shown(args.config),
           "design": flow["design"]}
    build.mkdir(parents=True, exist_ok=True)
    (build / RECORD).write_text(json.dumps(dict(record(records, found, compared, period, edges), run=run),
                                           indent=1, sort_keys=True))
    print(f"tree_duty: wrote {shown(build / RECORD)}")

    # write the report
    if args.report:
        where = ", ".join(f"{c} (mos_{c}, {v} V, {t} C)" for c, (_, v, t) in CORNERS.items())
        header = f"""# Clock-tree duty cycle of the {flow['design']} block at transistor level

Generated by `{command}` (inskew/tree_duty.py); do not edit.

Block: built by `make block` from commit {stamp}, design config {shown(args.config)}, read from \
{shown(args.work)}/ (its SPEF, SDC and odb). Clock buffer netlists: {shown(args.netlists)}/. Liberty read by \
OpenSTA: the kit's and {shown(args.lib_dir)}/.

Run: {day} (UTC), commit {at}, {version}, corners {where}, {len(found)} runs on {args.workers} workers, \
{seconds:.0f} s wall time.
"""
        if args.about:
            header += f"\n{args.about}\n"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(report(records, found, period, edges, header, compared))
        print(f"tree_duty: wrote {shown(out)}")
    return 1 if compared and any(c["failures"] for c in compared.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
