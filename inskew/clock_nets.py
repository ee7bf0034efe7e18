"""Clock-net loads."""
import argparse
import re
import sys
from pathlib import Path

from inskew import block, liberty
from inskew.repo import ROOT, shown

C_UNITS = {"FF": 1.0, "PF": 1e3, "NF": 1e6}  # SPEF capacitance unit -> fF
R_UNITS = {"OHM": 1.0, "KOHM": 1e3}  # SPEF resistance unit -> ohm
LIBERTY_C_UNITS = {"ff": 1.0, "pf": 1e3}  # Liberty capacitive_load_unit -> fF
TOTAL_TOL = 1e-4  # relative: a D_NET total against the sum of its CAP lines, both written to 6 digits
PIN_CAP = "capacitance"  # the Liberty pin attribute read, the mean of rise and fall
STA_CORNER = "typ"  # the corner of the load table
BUILD = ROOT / "build" / "clock_nets"
NUMBER = block.NUMBER


class ClockNetsError(Exception):
    """A SPEF, Liberty file, clock tree or STA output that cannot give the loads, named in the message."""


def unescape(name):
    """A SPEF or Verilog name without its backslash escapes (stage\\[0\\]\\.ff is stage[0].ff)."""
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path):
    """The SPEF's nets, names mapped and units applied: {net: {total_ff, conn, caps, res}}."""
    path = Path(path)
    if not path.is_file():
        raise ClockNetsError(f"{path}: SPEF not found (`make block` writes it)")
    lines = path.read_text(errors="replace").splitlines()
    header, names, nets = {}, {}, {}
    section, net = None, None

    def where(k):
        return f"{path}:{k + 1}" + (f" (net {net['name']})" if net else "")

    def mapped(word, k):
        """A SPEF word with its *N name map applied, the pin or node suffix kept."""
        base, sep, rest = word.partition(header.get("delimiter", ":"))
        if base.startswith("*"):
            if base not in names:
                raise ClockNetsError(f"{where(k)}: name {base} is not in the *NAME_MAP")
            base = names[base]
        return unescape(base) + sep + rest

    for k, raw in enumerate(lines):
        line = raw.strip()
        if not line or line.startswith("//"):
            continue
        words = line.split()
        key = words[0]

        # read the units, the flow and the section marks
        if key in ("*C_UNIT", "*R_UNIT"):
            units = C_UNITS if key == "*C_UNIT" else R_UNITS
            if len(words) != 3 or words[2].upper() not in units or not re.fullmatch(NUMBER, words[1]):
                raise ClockNetsError(f"{where(k)}: cannot read the unit line {line!r}")
            header[key] = float(words[1]) * units[words[2].upper()]
            continue
        if key == "*DESIGN_FLOW":
            header["flow"] = line
            continue
        if key == "*DELIMITER":
            header["delimiter"] = words[1] if len(words) == 2 else ":"
            continue
        if key in ("*NAME_MAP", "*PORTS", "*CONN", "*CAP", "*RES"):
            section = key
            continue

        # open and close a net
        if key == "*D_NET":
            if len(words) != 3 or not re.fullmatch(NUMBER, words[2]):
                raise ClockNetsError(f"{where(k)}: cannot read the net line {line!r}")
            if "*C_UNIT" not in header or "*R_UNIT" not in header:
                raise ClockNetsError(f"{path}: a *D_NET before the *C_UNIT and *R_UNIT lines")
            name = mapped(words[1], k)
            if name in nets:
                raise ClockNetsError(f"{where(k)}: net {name} appears twice")
            net = {"name": name, "total_ff": float(words[2]) * header["*C_UNIT"], "conn": [], "caps": [], "res": []}
            nets[name] = net
            section = None
            continue
        if key == "*END":
            if net is None:
                raise ClockNetsError(f"{where(k)}: *END outside a net")
            check_total(net, where(k))
            net, section = None, None
            continue

        # read the name map, skip the rest of the header
        if section == "*NAME_MAP" and net is None:
            if len(words) != 2 or not re.fullmatch(r"\*\d+", key):
                raise ClockNetsError(f"{where(k)}: cannot read the name map line {line!r}")
            names[key] = words[1]
            continue
        if key.startswith("*") and net is None:
            continue
        if net is None:
            if section == "*PORTS":
                continue
            raise ClockNetsError(f"{where(k)}: a line outside any net: {line!r}")

        # read one line of a net
        if section == "*CONN":
            if key not in ("*P", "*I") or len(words) < 3 or words[2] not in ("I", "O", "B"):
                raise ClockNetsError(f"{where(k)}: cannot read the connection line {line!r}")
            node = mapped(words[1], k)
            master = words[words.index("*D") + 1] if "*D" in words[3:-1] else None
            if key == "*I" and (master is None or header.get("delimiter", ":") not in node):
                raise ClockNetsError(f"{where(k)}: an instance pin without its pin name and *D master: {line!r}")
            inst, _, pin = node.rpartition(header.get("delimiter", ":")) if key == "*I" else ("", "", node)
            net["conn"].append({"node": node, "kind": key[1:], "dir": words[2], "inst": inst, "pin": pin,
                                "master": master})
        elif section == "*CAP":
            if len(words) not in (3, 4) or not words[0].isdigit() or not re.fullmatch(NUMBER, words[-1]):
                raise ClockNetsError(f"{where(k)}: cannot read the CAP line {line!r}")
            other = mapped(words[2], k) if len(words) == 4 else None
            net["caps"].append((mapped(words[1], k), other, float(words[-1]) * header["*C_UNIT"]))
        elif section == "*RES":
            if len(words) != 4 or not words[0].isdigit() or not re.fullmatch(NUMBER, words[-1]):
                raise ClockNetsError(f"{where(k)}: cannot read the RES line {line!r}")
            net["res"].append((mapped(words[1], k), mapped(words[2], k), float(words[3]) * header["*R_UNIT"]))
        else:
            raise ClockNetsError(f"{where(k)}: a line outside *CONN, *CAP and *RES: {line!r}")

    # require a closed file whose totals hold wire only
    if net is not None:
        raise ClockNetsError(f"{path}: net {net['name']} has no *END")
    if "PIN_CAP NONE" not in header.get("flow", ""):
        raise ClockNetsError(f"{path}: no '*DESIGN_FLOW ... \"PIN_CAP NONE\"', so a net's total may hold pin "
                            "capacitance and is no wire figure")
    if not nets:
        raise ClockNetsError(f"{path}: no *D_NET")
    return nets


def check_total(net, where):
    """Raise unless the net's D_NET total is the sum of its CAP lines (coupling included)."""
    found = sum(c for _, _, c in net["caps"])
    if abs(found - net["total_ff"]) > TOTAL_TOL * max(net["total_ff"], found) + 1e-9:
        raise ClockNetsError(f"{where}: the *CAP lines sum to {found:.6g} fF, the *D_NET total is "
                            f"{net['total_ff']:.6g} fF")


def liberty_files(corner, lib_dir, platform=block.PLATFORM):
    """The kit's and the project's Liberty files of an OpenSTA corner, as the STA scripts read them."""
    name = block.CORNERS[corner]
    return [Path(platform) / "lib" / f"sg13g2_stdcell_{name}.lib", Path(lib_dir) / f"inskew_central_{name}.lib"]


def word(value):
    """A Liberty attribute value as plain text, its quotes taken off."""
    return str(value).strip().strip('"').strip()


def active_low(expression, where):
    """(pin, True) for a clear or preset expression !PIN or PIN', (pin, False) for PIN; anything else raises."""
    text = expression.replace(" ", "")
    m = re.fullmatch(r"!([A-Za-z_]\w*)|([A-Za-z_]\w*)'|([A-Za-z_]\w*)", text)
    if not m:
        raise ClockNetsError(f"{where}: cannot tie the pins of {expression!r}, only one pin or its inverse")
    return (m.group(1) or m.group(2) or m.group(3)), m.group(3) is None


def cell_facts(paths, masters):
    """{master: facts} of each master found in the Liberty files; a master in none is left out.

    facts are {"pins": {pin: {"direction", "cap_ff", "clock", "function"}}, "sequential", "kind", "inactive",
    "library"}: kind is buffer (one input, one output that follows it), sequential, or other; inactive gives the
    level (1 high, 0 low) that holds each clear or preset pin of a sequential cell released."""
    found = {}
    for path in paths:
        try:
            lib = liberty.read(path)
        except liberty.LibertyError as err:
            raise ClockNetsError(str(err)) from None

        # read the library's capacitance unit
        unit = lib.get_attributes("capacitive_load_unit")
        try:
            scale, name = unit[0][0], str(unit[0][1]).lower()
            factor = float(scale) * LIBERTY_C_UNITS[name]
        except (IndexError, KeyError, TypeError, ValueError):
            raise ClockNetsError(f"{path}: cannot read capacitive_load_unit {unit!r}") from None

        # read each master asked for
        for master in sorted(masters):
            groups = lib.get_groups("cell", master)
            if not groups:
                continue
            if master in found or len(groups) != 1:
                also = f" and {found[master]['library']}" if master in found else ""
                raise ClockNetsError(f"{path}{also}: {len(groups) + bool(also)} cell groups {master}, expected one")
            found[master] = facts_of(groups[0], master, factor, path)
    return found


def facts_of(group, master, factor, path):
    """The facts of one Liberty cell group (cell_facts)."""
    pins = {}
    for pin in group.get_groups("pin"):
        where = f"{path}: cell {master} pin {word(pin.args[0])}"
        direction = [word(v) for v in pin.get_attributes("direction")]
        caps = pin.get_attributes(PIN_CAP)
        if len(direction) != 1 or len(caps) > 1:
            raise ClockNetsError(f"{where}: {len(direction)} direction and {len(caps)} {PIN_CAP} attributes")
        if caps and (isinstance(caps[0], bool) or not isinstance(caps[0], (int, float))):
            raise ClockNetsError(f"{where}: {PIN_CAP} {caps[0]!r} is not a number")
        function = [word(v) for v in pin.get_attributes("function")]
        pins[word(pin.args[0])] = {"direction": direction[0], "cap_ff": float(caps[0]) * factor if caps else None,
                                   "clock": [word(v) for v in pin.get_attributes("clock")] == ["true"],
                                   "function": function[0] if function else None}

    # tell a sequential cell and a buffer
    states = group.get_groups("ff") + group.get_groups("latch")
    inputs = [p for p, f in pins.items() if f["direction"] == "input"]
    outputs = [p for p, f in pins.items() if f["direction"] == "output"]
    inactive = {}
    for state in states:
        for name in ("clear", "preset"):
            for expression in state.get_attributes(name):
                pin, low = active_low(word(expression), f"{path}: cell {master} {name}")
                inactive[pin] = 1 if low else 0
    if states:
        kind = "sequential"
    elif len(inputs) == 1 and len(outputs) == 1 and (pins[outputs[0]]["function"] or "").replace(" ", "") == inputs[0]:
        kind = "buffer"
    else:
        kind = "other"
    return {"pins": pins, "sequential": bool(states), "kind": kind, "inactive": inactive, "library": path}


def output_nets(nets):
    """{instance: (net, pin)} of every instance pin that drives a net."""
    found = {}
    for name, net in nets.items():
        for c in net["conn"]:
            if c["kind"] == "I" and c["dir"] == "O":
                if c["inst"] in found:
                    raise ClockNetsError(f"instance {c['inst']} drives two nets, {found[c['inst']][0]} and {name}")
                found[c["inst"]] = (name, c["pin"])
    return found


def loaded(net):
    """True if the net drives an instance input or an output port."""
    return any((c["kind"] == "I" and c["dir"] == "I") or (c["kind"] == "P" and c["dir"] == "O") for c in net["conn"])


def role(c, facts, drives, nets, net):
    """leaf, buffer or load (a dummy load) for an instance input pin c on a clock net; another cell raises."""
    what = f"net {net}: {c['inst']} {c['pin']} ({c['master']})"
    cell = facts.get(c["master"])
    if cell is None:
        raise ClockNetsError(f"{what}: no Liberty cell {c['master']}, so it is neither a clock buffer, a "
                             "sequential cell's clock pin nor a dummy load")
    pin = cell["pins"].get(c["pin"])
    if pin is None or pin["cap_ff"] is None:
        raise ClockNetsError(f"{what}: the Liberty cell has no {c['pin']} pin with a {PIN_CAP}")
    driving = c["inst"] in drives and loaded(nets[drives[c["inst"]][0]])
    if cell["sequential"]:
        if pin["clock"]:
            return "leaf"
        raise ClockNetsError(f"{what}: a pin of a sequential cell that its Liberty does not mark as a clock pin")
    if not driving:
        return "load"
    if cell["kind"] == "buffer":
        return "buffer"
    raise ClockNetsError(f"{what}: drives net {drives[c['inst']][0]} and is no buffer, so it is neither a clock "
                         "buffer, a sequential cell's clock pin nor a dummy load")


def tree_nets(nets, facts, port=block.CLOCK_PORT):
    """[{net, kind, level, driver, master, input, output, pins, pins_ff, wire_ff, total_ff}] of the clock tree.

    The tree is traced from its port. kind is port (the port's net), inner (it drives clock buffers) or leaf (it
    drives the clock pins of sequential cells); input and output are the driver's pins. Each pin has a role:
    buffer, leaf, or load (a cell whose output drives nothing, as CTS adds dummy loads); facts come from
    cell_facts."""
    start = [name for name, net in nets.items() if any(c["kind"] == "P" and c["node"] == port for c in net["conn"])]
    if len(start) != 1:
        raise ClockNetsError(f"port {port}: on {len(start)} SPEF nets, expected one")
    drives = output_nets(nets)

    # trace the tree from the port, a buffer's input to its output net
    found, queue, seen = [], [(start[0], 0, f"port {port}", "", "", "")], set()
    while queue:
        name, level, driver, master, inp, out = queue.pop(0)
        if name in seen:
            raise ClockNetsError(f"net {name}: reached twice (a loop)")
        seen.add(name)
        loads = [c for c in nets[name]["conn"] if c["dir"] == "I" and c["kind"] == "I"]
        if not loads:
            raise ClockNetsError(f"net {name}: drives no instance pin")
        pins = []
        for c in loads:
            pin = {"inst": c["inst"], "master": c["master"], "pin": c["pin"],
                   "role": role(c, facts, drives, nets, name), "cap_ff": facts[c["master"]]["pins"][c["pin"]]["cap_ff"]}
            if pin["role"] == "buffer":
                net, output = drives[c["inst"]]
                queue.append((net, level + 1, c["inst"], c["master"], c["pin"], output))
            pins.append(pin)

        # name the net's kind
        roles = {p["role"] for p in pins} - {"load"}
        if roles == {"buffer", "leaf"}:
            raise ClockNetsError(f"net {name}: drives both clock buffers and clock pins of sequential cells")
        if not roles:
            raise ClockNetsError(f"net {name}: drives only dummy loads")
        kind = "inner" if roles == {"buffer"} else "leaf"
        if level == 0 and kind == "leaf":
            raise ClockNetsError(f"net {name}: the port {port} drives clock pins with no buffer between")
        found.append({"net": name, "kind": "port" if level == 0 else kind, "level": level, "driver": driver,
                      "master": master, "input": inp, "output": out, "pins": pins,
                      "pins_ff": sum(p["cap_ff"] for p in pins), "wire_ff": nets[name]["total_ff"],
                      "total_ff": sum(p["cap_ff"] for p in pins) + nets[name]["total_ff"]})
    return found


def net_masters(nets):
    """Every master named on a *CONN line of the nets."""
    return {c["master"] for net in nets.values() for c in net["conn"] if c["master"]}


def leaf_loads(records):
    """{net: total fF} of the leaf nets."""
    return {r["net"]: r["total_ff"] for r in records if r["kind"] == "leaf"}


def covers(loads_ff, leaves):
    """Raise ClockNetsError naming the leaf net {net: fF} whose load lies outside the load set's span."""
    values = list(loads_ff)
    if not values or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0 for v in values):
        raise ClockNetsError(f"load set {values!r}: must hold positive numbers (fF)")
    if not leaves:
        raise ClockNetsError("no leaf load to check the load set against")
    low, high = min(values), max(values)
    for net, load in sorted(leaves.items(), key=lambda item: item[1]):
        if not low <= load <= high:
            raise ClockNetsError(f"leaf net {net}: load {load:.2f} fF lies outside the load set's span "
                                f"{low:.2f} to {high:.2f} fF")
    return low, high


def loads(work, lib_dir, corner=STA_CORNER, port=block.CLOCK_PORT, config=block.CONFIG):
    """(records, nets, facts) of the clock tree of the block in work, pin capacitances at an OpenSTA corner."""
    try:
        files = block.paths(work, config)
        nets = read_spef(block.need(files["spef"]))
    except block.BlockError as err:
        raise ClockNetsError(str(err)) from None
    facts = cell_facts(liberty_files(corner, lib_dir, files["platform"]), net_masters(nets))
    return tree_nets(nets, facts, port), nets, facts


def load_caps(records, lib_dir, corner, platform=block.PLATFORM):
    """{instance: fF} of the dummy loads of a tree at an OpenSTA corner, from that corner's Liberty."""
    pins = {p["inst"]: p for r in records for p in r["pins"] if p["role"] == "load"}
    if not pins:
        return {}
    facts = cell_facts(liberty_files(corner, lib_dir, platform), {p["master"] for p in pins.values()})
    found = {}
    for inst, p in pins.items():
        cap = facts.get(p["master"], {}).get("pins", {}).get(p["pin"], {}).get("cap_ff")
        if cap is None:
            raise ClockNetsError(f"dummy load {inst}: no {PIN_CAP} of {p['master']} {p['pin']} at corner {corner}")
        found[inst] = cap
    return found


def tree_pins(records):
    """({instance: leaf pin}, {buffer: input pin}) of a tree's records."""
    leaves = {p["inst"]: p["pin"] for r in records for p in r["pins"] if p["role"] == "leaf"}
    buffers = {r["driver"]: r["input"] for r in records if r["kind"] != "port"}
    return leaves, buffers


def tcl_list(names):
    """A Tcl list of names, each in braces."""
    for name in names:
        if re.search(r"[{}\\\s]", name):
            raise ClockNetsError(f"pin {name!r}: a brace, backslash or space cannot go into the STA script")
    return " ".join(f"{{{name}}}" for name in names)


def sta_script(files, lib_dir, records, port=block.CLOCK_PORT, corners=tuple(block.CORNERS)):
    """The Tcl that OpenSTA runs on a block's tree: slews at the port, arrivals at every leaf pin, and slews and
    arrivals at every clock buffer's input, one section a corner."""
    leaves, buffers = tree_pins(records)
    leaf_pins = [f"{i}/{p}" for i, p in sorted(leaves.items())]
    buffer_pins = [f"{b}/{p}" for b, p in sorted(buffers.items())]
    lines = ["# Written by inskew.clock_nets (sta_script): OpenSTA on a routed block's clock tree at three corners;",
             "# its output is read by inskew.clock_nets and inskew.tree_duty.",
             f"define_corners {' '.join(corners)}"]
    for corner in corners:
        for lib in liberty_files(corner, lib_dir, files["platform"]):
            lines.append(f"read_liberty -corner {corner} {{{block.need(lib).resolve()}}}")
    lines += [f"read_{kind} {{{block.need(files[key]).resolve()}}}" for kind, key in
              (("db", "odb"), ("sdc", "sdc"), ("spef", "spef"))]
    lines += ["set_propagated_clock [all_clocks]", "",
              "# find the tree's pins by their full names",
              f"set leaves [list {tcl_list(leaf_pins)}]",
              f"set buffers [list {tcl_list(buffer_pins)}]",
              "foreach name [concat $leaves $buffers] { set wanted($name) 1 }",
              "foreach pin [get_pins -hierarchical *] {",
              "  set name [get_full_name $pin]",
              "  if {[info exists wanted($name)]} { set found($name) $pin }",
              "}",
              "foreach name [array names wanted] {",
              '  if {![info exists found($name)]} { puts "INSKEW missing $name" }',
              "}", "",
              "# report each corner",
              f"foreach corner {{{' '.join(corners)}}} {{",
              '  puts "INSKEW section $corner port"',
              f'  puts "INSKEW pin {port}"',
              f"  report_slews -scenes $corner -digits 6 [get_ports {{{port}}}]",
              '  puts "INSKEW section $corner arrivals"',
              "  foreach name $leaves {",
              '    puts "INSKEW pin $name"',
              "    report_arrival -scene $corner -digits 6 $found($name)",
              "  }",
              '  puts "INSKEW section $corner clock_buffers"',
              "  foreach name $buffers {",
              '    puts "INSKEW pin $name"',
              "    report_slews -scenes $corner -digits 6 $found($name)",
              "    report_arrival -scene $corner -digits 6 $found($name)",
              "  }",
              "}",
              'puts "INSKEW end"', ""]
    return "\n".join(lines)


def sta_sections(text):
    """{(corner, name): text} of the STA script's output; a pin it could not find, or a missing end, raises."""
    missing = re.findall(r"^INSKEW missing (.+)$", text, re.MULTILINE)
    if missing:
        raise ClockNetsError(f"STA output: no pin named {', '.join(sorted(missing))} in the block")
    try:
        found = block.sections(text)
    except block.BlockError as err:
        raise ClockNetsError(str(err)) from None
    if (None, "end") not in found:
        raise ClockNetsError("STA output: no end line, so the script stopped early")
    return found


def run_sta(work, lib_dir, out, records, config=block.CONFIG):
    """Run the STA script (openroad -exit, one thread) on the block in work; return (output, seconds)."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    script = out / "sta.tcl"
    try:
        script.write_text(sta_script(block.paths(work, config), lib_dir, records))
        return block.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                         out / "sta.log", "OpenSTA (openroad -exit)")
    except block.BlockError as err:
        raise ClockNetsError(str(err)) from None


def parse_slews(text, where):
    """{pin: (rise ps, fall ps)} of the late slews in one clock_buffers section."""
    try:
        found = block.per_pin(text, where, lambda line, pin: pin is not None and line.startswith(pin + " "),
                              rf"\S+ \^ ({NUMBER}):({NUMBER}) v ({NUMBER}):({NUMBER})",
                              lambda m: (1e3 * float(m.group(2)), 1e3 * float(m.group(4))), "slews")
    except block.BlockError as err:
        raise ClockNetsError(str(err)) from None
    if not found:
        raise ClockNetsError(f"{where}: no clock buffer pin")
    return found


def sta_slews(text, records, corners=tuple(block.CORNERS)):
    """{corner: {buffer: (rise ps, fall ps)}} at the input of every clock buffer of the tree."""
    sections = sta_sections(text)
    _, buffers = tree_pins(records)
    pins = {f"{b}/{p}": b for b, p in buffers.items()}
    found = {}
    for corner in corners:
        if (corner, "clock_buffers") not in sections:
            raise ClockNetsError(f"STA output: no clock_buffers section at corner {corner}")
        slews = parse_slews(sections[(corner, "clock_buffers")], f"STA output, corner {corner}, clock_buffers")
        if set(slews) != set(pins):
            raise ClockNetsError(f"STA output, corner {corner}: slews read at {sorted(slews)}, the SPEF's tree "
                                 f"has the buffer inputs {sorted(pins)}")
        found[corner] = {pins[p]: v for p, v in slews.items()}
    return found


def port_slews(text, corners=tuple(block.CORNERS), port=block.CLOCK_PORT):
    """{corner: (rise ps, fall ps)} of the late slews at the clock port."""
    sections = sta_sections(text)
    found = {}
    for corner in corners:
        if (corner, "port") not in sections:
            raise ClockNetsError(f"STA output: no port section at corner {corner}")
        slews = parse_slews(sections[(corner, "port")], f"STA output, corner {corner}, port")
        if set(slews) != {port}:
            raise ClockNetsError(f"STA output, corner {corner}: port slews read at {sorted(slews)}, not {port}")
        found[corner] = slews[port]
    return found


def table(records, slews):
    """The printed tables: every clock net's loads, then every clock buffer's input slews."""
    lines = [f"{'net':<24} {'kind':<5} {'driver':<20} {'pins':<26} {'pins fF':>8} {'wire fF':>8} {'total fF':>9}"]
    for r in records:
        kinds = {}
        for p in r["pins"]:
            key = f"{p['master']} {p['pin']}" + (" (dummy load)" if p["role"] == "load" else "")
            kinds[key] = kinds.get(key, 0) + 1
        pins = ", ".join(f"{n} x {k}" for k, n in sorted(kinds.items()))
        lines.append(f"{r['net']:<24} {r['kind']:<5} {r['driver']:<20} {pins:<26} {r['pins_ff']:>8.2f} "
                     f"{r['wire_ff']:>8.2f} {r['total_ff']:>9.2f}")
    drives = {r["driver"]: r["net"] for r in records}
    corners = list(slews)
    lines += ["", f"{'buffer (input)':<20} {'drives':<24} "
              + " ".join(f"{c + ' rise/fall ps':>20}" for c in corners)]
    for buffer in sorted(slews[corners[0]], key=lambda b: (drives.get(b, ""), b)):
        lines.append(f"{buffer:<20} {drives.get(buffer, ''):<24} "
                     + " ".join(f"{slews[c][buffer][0]:>9.2f} /{slews[c][buffer][1]:>9.2f}" for c in corners))
    return "\n".join(lines)


def main(argv=None):
    """Print the clock tree's loads at typ and OpenSTA's input slews at the three corners."""
    parser = argparse.ArgumentParser(prog="python -m inskew.clock_nets", description=__doc__)
    parser.add_argument("--config", default=str(block.CONFIG),
                        help=f"the block's ORFS design config, default {shown(block.CONFIG)}")
    parser.add_argument("--work", default=str(block.WORK), help=f"the block's WORK_HOME, default {shown(block.WORK)}")
    parser.add_argument("--lib-dir", default=str(ROOT / "lib" / "central"), help="the project's Liberty files")
    parser.add_argument("--build", default=str(BUILD), help="the STA script and its log go here")
    args = parser.parse_args(argv)
    try:
        records, _, _ = loads(args.work, args.lib_dir, config=args.config)
        text, seconds = run_sta(args.work, args.lib_dir, args.build, records, args.config)
        slews = sta_slews(text, records)
        spef = block.paths(args.work, args.config)["spef"]
    except (ClockNetsError, block.BlockError) as err:
        print(f"clock_nets: {err}", file=sys.stderr)
        return 1
    print(f"clock_nets: {shown(spef)}, pins at {STA_CORNER} (Liberty {PIN_CAP}), OpenSTA {seconds:.1f} s")
    print(table(records, slews))
    return 0


if __name__ == "__main__":
    sys.exit(main())
