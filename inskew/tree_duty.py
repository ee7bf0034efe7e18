"""Clock-tree duty bench."""
import argparse
import datetime
import re
import sys
import time
from pathlib import Path

from inskew import block, cells, clock_nets, fo4, spice
from inskew.kit import error_exit
from inskew.repo import ROOT, commit, shown

CORNERS = {"tt": ("typ", 1.2, 25), "ss": ("slow", 1.08, 125), "ff": ("fast", 1.32, -40)}  # -> STA corner, V, C
COMPARE_CORNER = "ss"
EDGE_PS = 5.0  # the ideal clock's edges, 0 % to 100 %; kept short because STA takes the port's edge as ideal
START_PS = 100.0  # the clock's first rising edge starts here
CYCLES = 3  # cycles simulated; the last one is measured
STEP_PS = 1.0  # the transient's largest time step
THRESHOLD = 0.5  # of VDD, the kit Liberty's 50 % delay thresholds
CLOCK_HIGH_TOL_PS = 0.5  # the port's measured high time against the stimulus's own T/2
TOLERANCE_PS = 3.0  # per leaf, |SPICE - STA| high-time change: 1.5 ps for each of the tree's two buffer stages
NETLIST = ROOT / "build" / "extracted" / f"{block.CLOCK_BUFFER}.spice"
BUILD = ROOT / "build" / "tree_duty"
REPORT = ROOT / "doc" / "tree-duty-central.md"
COMMAND = "python -m inskew.tree_duty"
MAX_WORKERS = 2
TIES = {"D": "0", "RESET_B": "vdd", "VDD": "vdd", "VSS": "0"}  # the flip-flop's pins other than CLK, Q and Q_N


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


def measure_names(records, port=block.CLOCK_PORT, buffer_pin="A"):
    """{"port": measure, "leaves": {flip-flop: measure}, "buffers": {buffer: measure}} of a tree's bench."""
    leaves = sorted(p["inst"] for r in records if r["kind"] == "leaf" for p in r["pins"])
    buffers = sorted(r["driver"] for r in records if r["kind"] != "port")
    if len(set(leaves)) != len(leaves) or len(set(buffers)) != len(buffers):
        raise TreeDutyError("an instance appears twice on the tree")
    if not leaves:
        raise TreeDutyError("the tree has no leaf")
    names = {"port": f"high_port_{spice_name(port)}",
             "leaves": {i: f"high_{spice_name(i)}" for i in leaves},
             "buffers": {b: f"high_{spice_name(b)}_{buffer_pin.lower()}" for b in buffers}}
    unique({"port": names["port"], **names["leaves"], **{f"{b}/{buffer_pin}": m for b, m in names["buffers"].items()}},
           "the measures for")
    return names


def deck(records, nets, netlist, corner, period_ns, flop_netlist=None, cell=block.CLOCK_BUFFER,
         port=block.CLOCK_PORT):
    """(deck text, measure names) of the tree's bench at one corner."""
    if corner not in CORNERS:
        raise TreeDutyError(f"corner {corner!r}: not one of {', '.join(CORNERS)}")
    _, vdd, temp = CORNERS[corner]
    netlist = Path(netlist).resolve()

    # read the buffer's and the flip-flop's ports
    try:
        flop_netlist = Path(flop_netlist or fo4.kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"))
        ports = fo4.cell_ports(netlist, cell)
        inp, out, inverting = fo4.cell_pins(cell, ports)
        flop_ports = cells.subckt_ports(flop_netlist, block.FLOP)
    except (fo4.FO4Error, cells.CellsError) as err:
        raise TreeDutyError(str(err)) from None
    if inverting:
        raise TreeDutyError(f"{cell}: an inverting cell; the bench takes a tree of buffers")
    if sorted(flop_ports) != sorted(["Q", "Q_N", block.FLOP_CLOCK, *TIES]):
        raise TreeDutyError(f"{flop_netlist}: .subckt {block.FLOP} has ports {flop_ports}")

    # name every node and instance of the tree
    tree = [nets[r["net"]] for r in records]
    nodes = {}
    for net in tree:
        connected(net)
        for name in [c["node"] for c in net["conn"]] + [n for a, b, _ in net["res"] for n in (a, b)]:
            nodes[name] = spice_name(name)
    unique(nodes, "SPEF nodes")
    names = measure_names(records, port, inp)
    unique({i: spice_name(i) for i in list(names["leaves"]) + list(names["buffers"])}, "instances")

    # write the tree's nets and buffers
    device = []
    for net in tree:
        device += rc_lines(net, nodes)
    for buffer in names["buffers"]:
        pins = {inp: nodes[f"{buffer}:{inp}"], out: nodes[f"{buffer}:{out}"], "VDD": "vdd", "VSS": "0"}
        device.append(f"X{spice_name(buffer)} {' '.join(pins[p] for p in ports)} {cell}")

    # tie the flip-flops' other inputs
    loads = []
    for inst in names["leaves"]:
        name = spice_name(inst)
        pins = dict(TIES, Q=f"{name}_q", Q_N=f"{name}_qn")
        pins[block.FLOP_CLOCK] = nodes[f"{inst}:{block.FLOP_CLOCK}"]
        loads.append(f"X{name} {' '.join(pins[p] for p in flop_ports)} {block.FLOP}")

    # set the clock and the measures
    period_ps = 1e3 * period_ns
    high, width = f"{period_ps / 2:.6g} ps", f"{period_ps / 2 - EDGE_PS:.6g}p"
    td_ps = (CYCLES - 1) * period_ps
    level = f"{THRESHOLD * vdd:.6g}"
    if port not in nodes:
        raise TreeDutyError(f"port {port}: not a node of the tree's nets")
    probes = [(names["port"], nodes[port])]
    probes += [(m, nodes[f"{i}:{block.FLOP_CLOCK}"]) for i, m in names["leaves"].items()]
    probes += [(m, nodes[f"{b}:{inp}"]) for b, m in names["buffers"].items()]
    measures = [f".measure tran {m} TRIG v({n}) VAL={level} TD={td_ps:.6g}p RISE=1 "
                f"TARG v({n}) VAL={level} TD={td_ps:.6g}p FALL=1" for m, n in probes]
    head = fo4.comment(
        f"The routed block's clock tree at transistor level: an ideal 50 % clock at port {port}, every clock net as "
        f"its SPEF RC network with coupling capacitance grounded, every clock buffer as its netlist and every "
        f"flip-flop as the kit's {block.FLOP}. The high time is taken from the {100 * THRESHOLD:g} % rise to the "
        f"{100 * THRESHOLD:g} % fall in cycle {CYCLES}, at the port ({names['port']}), at each flip-flop's clock "
        f"pin (high_INSTANCE) and at each clock buffer's input (high_INSTANCE_{inp.lower()}).")

    return f"""Clock-tree duty bench: {len(names['leaves'])} flip-flops, {len(names['buffers'])} {cell}, \
corner {corner}, {vdd} V, {temp} C
{chr(10).join(head)}
* Buffer netlist: {netlist}

* --- models
.lib cornerMOSlv.lib mos_{corner}
.include "{netlist}"
.include "{flop_netlist.resolve()}"
.temp {temp}

* --- supplies
VDD vdd 0 {vdd}

* --- stimulus: ideal clock, period {period_ps:.6g} ps, {EDGE_PS:g} ps edges (0 % to 100 %), high {high} at 50 %
VCLK {nodes[port]} 0 PULSE(0 {vdd} {START_PS:g}p {EDGE_PS:g}p {EDGE_PS:g}p {width} {period_ps:.6g}p)

* --- device: the clock tree's nets and buffers
{chr(10).join(device)}

* --- loads: the flip-flops, D tied low and RESET_B high (reset released), Q and Q_N open
{chr(10).join(loads)}

* --- analysis and measures
.tran {STEP_PS:g}p {CYCLES * period_ps + START_PS:.6g}p 0 {STEP_PS:g}p
.save {' '.join(f'v({n})' for _, n in probes)}
{chr(10).join(measures)}
.end
""", names


def expected(names):
    """Every measure name of a bench, the port's first."""
    return [names["port"]] + list(names["leaves"].values()) + list(names["buffers"].values())


def high_times(measures, names, period_ns):
    """{"clock_ps", "leaves": {flip-flop: figures}, "buffers": {buffer: figures}} from one run's measures (s).

    figures are high_ps, change_ps (the high time less the port's) and change_pct (of the period)."""
    missing = [m for m in expected(names) if m not in measures]
    if missing:
        raise TreeDutyError(f"measure missing: {', '.join(missing)}")

    # check the port's high time against the stimulus
    clock = 1e12 * measures[names["port"]]
    if abs(clock - 500 * period_ns) > CLOCK_HIGH_TOL_PS:
        raise TreeDutyError(f"{names['port']} = {clock:.3f} ps, the stimulus's high time is "
                            f"{500 * period_ns:.3f} ps (tolerance {CLOCK_HIGH_TOL_PS} ps)")

    # take each pin's change
    found = {"clock_ps": clock}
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


def sta_changes(text, period_ns, corner, section="arrivals", pin=block.FLOP_CLOCK):
    """{instance: STA high-time change (ps)} at its pin: late fall minus late rise arrival, less T/2."""
    try:
        part = block.sections(text).get((corner, section))
        if part is None:
            raise TreeDutyError(f"STA output: no {section} section at corner {corner}")
        where = f"STA output, corner {corner}, {section}"
        rise = block.parse_arrivals(part, where)
    except block.BlockError as err:
        raise TreeDutyError(str(err)) from None
    fall = fall_arrivals(part, where)
    if set(rise) != set(fall) or not rise:
        raise TreeDutyError(f"{where}: rise arrivals at {sorted(rise)}, fall arrivals at {sorted(fall)}")
    changes = {}
    for name in rise:
        inst, _, found = name.rpartition("/")
        if found != pin:
            raise TreeDutyError(f"{where}: {name} is no {pin} pin")
        changes[inst] = 1e3 * (fall[name][1] - rise[name][1] - period_ns / 2)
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
        failures.append(f"{len(apart)} of {len(rows)} flip-flops{names} are more than {tolerance_ps:g} ps apart, "
                        f"the farthest {far['leaf']} with SPICE {far['spice_ps']:+.2f} ps against STA "
                        f"{far['sta_ps']:+.2f} ps")
    return rows, failures


def simulate(records, nets, netlist, period_ns, build, workers, corners=tuple(CORNERS)):
    """{corner: high_times} of the tree's bench, one ngspice run a corner."""
    jobs, names = [], None
    for corner in corners:
        text, names = deck(records, nets, netlist, corner, period_ns)
        jobs.append((f"tree_duty_{corner}", text, expected(names)))
    progress = spice.Progress("tree_duty", len(jobs))
    found = spice.run_many(jobs, build, workers=workers, done=progress.hook({f"tree_duty_{c}": c for c in corners}))
    return {c: high_times(found[f"tree_duty_{c}"], names, period_ns) for c in corners}


def leaf_buffers(records):
    """{flip-flop: the leaf buffer that drives its clock pin}."""
    return {p["inst"]: r["driver"] for r in records if r["kind"] == "leaf" for p in r["pins"]}


def odb_check(records, work, build):
    """Raise unless the odb's clock tree (block.clock_tree) has the SPEF tree's buffers and flip-flops."""
    try:
        tree, _ = block.clock_tree(block.paths(work)["odb"], Path(build) / "odb_tree")
    except block.BlockError as err:
        raise TreeDutyError(str(err)) from None
    odb = ({clock_nets.unescape(b["inst"]) for b in tree["buffers"]},
           {clock_nets.unescape(leaf["inst"]) for leaf in tree["leaves"]})
    spef = ({r["driver"] for r in records if r["kind"] != "port"}, set(leaf_buffers(records)))
    differ = sorted(odb[0] ^ spef[0]) + sorted(odb[1] ^ spef[1])
    if differ:
        raise TreeDutyError(f"the odb's clock tree ({len(odb[0])} buffers, {len(odb[1])} flip-flops) and the "
                            f"SPEF's ({len(spef[0])} buffers, {len(spef[1])} flip-flops) differ in "
                            f"{', '.join(differ)}")


def report(records, found, period_ns, header, compared=None):
    """The report's text: the high-time change per flip-flop and corner, and the STA comparison if made."""
    drivers = leaf_buffers(records)
    corners = list(found)
    leaves = sorted(drivers, key=lambda i: (drivers[i], i))
    levels = {r["driver"]: r["level"] for r in records if r["kind"] != "port"}
    heads = " | ".join(f"{c} (ps) | {c} (%)" for c in corners)

    def row(group, inst):
        return " | ".join(f"{found[c][group][inst]['change_ps']:+.2f} | {found[c][group][inst]['change_pct']:+.3f}"
                          for c in corners)

    leaf_rows = [f"| {leaf} | {drivers[leaf]} | {row('leaves', leaf)} |" for leaf in leaves]
    buffer_rows = [f"| {b} | {levels[b]} | {row('buffers', b)} |" for b in sorted(levels, key=lambda b: (levels[b], b))]
    spans = []
    for c in corners:
        values = [v["change_ps"] for v in found[c]["leaves"].values()]
        spans.append(f"| {c} | {min(values):+.2f} | {max(values):+.2f} | {sum(values) / len(values):+.2f} "
                     f"| {found[c]['clock_ps']:.2f} |")
    leaf_nets = sum(1 for r in records if r["kind"] == "leaf")
    text = header + f"""
## The bench

The bench simulates the routed block's clock tree at transistor level and measures how much the tree changes the \
clock's duty cycle on its way to each flip-flop. An ideal clock with the SDC's period of {period_ns:g} ns and \
{EDGE_PS:g} ps edges drives the port {block.CLOCK_PORT}. The SDC sets no input transition, so OpenSTA takes that \
edge as ideal, and the bench keeps its own edge short. Every clock net is its RC network from the block's SPEF, \
with coupling capacitance grounded at the net's own node, so no crosstalk is simulated. Every clock buffer is \
the {block.CLOCK_BUFFER} netlist named above. Every flip-flop is the kit's {block.FLOP} transistor netlist with D \
tied low and RESET_B tied high, so only its clock input switches. The tree has {len(levels)} clock buffers on \
{max(levels.values())} levels, and its {leaf_nets} leaf nets drive {len(drivers)} flip-flops.

The high time is taken from the {100 * THRESHOLD:g} % rise to the {100 * THRESHOLD:g} % fall of the voltage in \
cycle {CYCLES}, once the tree has settled, at the threshold that the user guide (doc/guide.md), section 2, uses for \
delays. The change is the high time at a pin minus the high time at the port, given in ps and in % of the period, \
so a negative change narrows the high phase. The corners are those of the user guide, section 4, and each is one \
ngspice run with one thread.

## High-time change at each flip-flop

| flip-flop | leaf buffer | {heads} |
|---|---|{'---|' * (2 * len(corners))}
{chr(10).join(leaf_rows)}

The spread over the flip-flops, and the high time measured at the port:

| corner | least change (ps) | greatest change (ps) | mean change (ps) | port high time (ps) |
|---|---|---|---|---|
{chr(10).join(spans)}

The change at each clock buffer's input shows what the nets and stages before it add. The root buffer, at level \
1, sees the port's net alone.

| clock buffer | level | {heads} |
|---|---|{'---|' * (2 * len(corners))}
{chr(10).join(buffer_rows)}
"""
    if compared is None:
        return text + "\nThis run made no comparison with OpenSTA (`--compare-sta` makes it).\n"
    return text + comparison(compared, period_ns, levels, drivers)


def comparison(compared, period_ns, levels, drivers):
    """The report's section on the comparison with OpenSTA, flip-flops in the order of their leaf buffers."""
    rows, failures, buffers, corner, sta_corner = compared
    rows = sorted(rows, key=lambda r: (drivers.get(r["leaf"], ""), r["leaf"]))
    figure = sum(abs(r["sta_ps"]) for r in rows) / len(rows) if rows else 0.0
    table = [f"| {r['leaf']} | {r['spice_ps']:+.2f} | {r['sta_ps']:+.2f} | {r['diff_ps']:+.2f} |" for r in rows]
    inputs = [f"| {b} | {levels[b]} | {spice_ps:+.2f} | {sta_ps:+.2f} | {spice_ps - sta_ps:+.2f} |"
              for b, (spice_ps, sta_ps) in sorted(buffers.items(), key=lambda item: (levels[item[0]], item[0]))]
    verdict = ("Every flip-flop agrees within the tolerance." if not failures else
               "The comparison fails: " + "; ".join(failures) + ".")
    return f"""
## Comparison with OpenSTA

OpenSTA gives the same figure from its arrivals at each clock pin at its corner {sta_corner}, which is the \
bench's corner {corner}. The arrivals are read with report_arrival, as the block report reads them. The clock's \
falling edge is launched at T/2, so the STA change is the fall arrival minus the rise arrival minus \
{period_ns / 2:g} ns. OpenSTA reads the same SPEF and the Liberty files named above. A flip-flop agrees when its \
SPICE change is within {TOLERANCE_PS:g} ps of its STA change. The tolerance must stay below half the mean |STA \
change|, which is {figure:.2f} ps in this run, so that a bench with its rising and falling edges swapped would fail.

| flip-flop | SPICE change (ps) | STA change (ps) | SPICE - STA (ps) |
|---|---|---|---|
{chr(10).join(table)}

{verdict}

The same figures at each clock buffer's input show how much of the difference each stage adds:

| clock buffer | level | SPICE change (ps) | STA change (ps) | SPICE - STA (ps) |
|---|---|---|---|---|
{chr(10).join(inputs)}
"""


def main(argv=None):
    """Run the bench at three corners and, with --report, write its report."""
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--report", action="store_true", help="write the report (--out)")
    parser.add_argument("--work", default=str(block.WORK), help=f"the block's WORK_HOME, default {shown(block.WORK)}")
    parser.add_argument("--netlist", default=str(NETLIST), help=f"the clock buffer's netlist, default {shown(NETLIST)}")
    parser.add_argument("--lib-dir", default=str(ROOT / "lib" / "central"), help="the project's Liberty files")
    parser.add_argument("--compare-sta", action="store_true", help=f"compare with OpenSTA at {COMPARE_CORNER}")
    parser.add_argument("--out", default=str(REPORT), help=f"the report, default {shown(REPORT)}")
    parser.add_argument("--about", help="a sentence on the block and the cell, written under the run lines")
    parser.add_argument("--build", default=str(BUILD), help="run folders go here")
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
        files = block.paths(args.work)
        stamp, at, version = block.built_commit(args.work), commit(), spice.version()
        period = sdc_period(block.need(files["sdc"]))
        records, nets = clock_nets.loads(args.work, args.lib_dir)
        odb_check(records, args.work, build)

        # simulate the corners
        start = time.monotonic()
        found = simulate(records, nets, args.netlist, period, build, args.workers)
        seconds = time.monotonic() - start

        # compare with OpenSTA's arrivals
        compared = None
        if args.compare_sta:
            text, _ = clock_nets.run_sta(args.work, args.lib_dir, build / "sta")
            sta_corner = CORNERS[COMPARE_CORNER][0]
            spice_ps = {leaf: v["change_ps"] for leaf, v in found[COMPARE_CORNER]["leaves"].items()}
            rows, failures = compare(spice_ps, sta_changes(text, period, sta_corner))
            sta_inputs = sta_changes(text, period, sta_corner, "clock_buffers", "A")
            if set(sta_inputs) != set(found[COMPARE_CORNER]["buffers"]):
                raise TreeDutyError(f"STA output: clock buffer inputs {sorted(sta_inputs)}, the bench's "
                                    f"{sorted(found[COMPARE_CORNER]['buffers'])}")
            buffers = {b: (v["change_ps"], sta_inputs[b]) for b, v in found[COMPARE_CORNER]["buffers"].items()}
            compared = (rows, failures, buffers, COMPARE_CORNER, sta_corner)
    except (TreeDutyError, clock_nets.ClockNetsError, block.BlockError, spice.SpiceError, OSError) as err:
        return error_exit("tree_duty", err, 1)

    # print the figures
    for corner, f in found.items():
        values = [v["change_ps"] for v in f["leaves"].values()]
        print(f"tree_duty: {corner}: high-time change {min(values):+.2f} to {max(values):+.2f} ps over "
              f"{len(values)} flip-flops, port high time {f['clock_ps']:.2f} ps")
    if compared:
        print(f"tree_duty: OpenSTA at {compared[4]}: " + ("; ".join(compared[1]) if compared[1] else
                                                         f"every flip-flop within {TOLERANCE_PS:g} ps"))

    # write the report
    if args.report:
        day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        where = ", ".join(f"{c} (mos_{c}, {v} V, {t} C)" for c, (_, v, t) in CORNERS.items())
        netlist = Path(args.netlist).resolve()
        own = ("" if netlist == NETLIST.resolve() else
               f" It is not the netlist that the repository builds, {shown(NETLIST)}.")
        header = f"""# Clock-tree duty cycle of the central block at transistor level

Generated by `{command}` (inskew/tree_duty.py); do not edit.

Block: built by `make block` from commit {stamp}, read from {shown(args.work)}/ (its SPEF, SDC and odb). Clock \
buffer netlist: {shown(netlist)}.{own} Liberty read by OpenSTA: the kit's and {shown(args.lib_dir)}/.

Run: {day} (UTC), commit {at}, {version}, corners {where}, {len(found)} runs on {args.workers} workers, \
{seconds:.0f} s wall time.
"""
        if args.about:
            header += f"\n{args.about}\n"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(report(records, found, period, header, compared))
        print(f"tree_duty: wrote {shown(out)}")
    return 1 if compared and compared[1] else 0


if __name__ == "__main__":
    sys.exit(main())
