"""Central block report."""
import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from inskew.repo import ROOT, commit, shown, stamped

# the flow's WORK_HOME, which INSKEW_BLOCK_WORK moves for the block tests' case of a missing block
WORK = Path(os.environ.get("INSKEW_BLOCK_WORK", ROOT / "build" / "block" / "central"))
BUILT = "commit"  # the file in WORK where `make block` writes the commit it built from
CHECK = ROOT / "build" / "block" / "check"  # the scripts this module writes and their output
REPORT = ROOT / "doc" / "block-central.md"
VERILOG = ROOT / "block" / "central" / "central.v"
CONFIG = ROOT / "block" / "central" / "config.mk"  # the central block's ORFS design config
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
CORNERS = {  # corner -> the Liberty files' corner name (kit and project alike)
    "typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
CHECK_CORNER = "typ"  # the corner of the second computation
FLOP, FLOP_CLOCK = "sg13g2_dfrbp_1", "CLK"
FLOPS = 32
CLOCK_PORT, CLOCK_BUFFER = "clk", "isk_clkbuf_4"
SKEW_TOL_PS = 0.5  # leaf skew from per-pin arrivals against report_clock_latency's rise -> rise skew
SLACK_TOL_PS = 0.1  # worst setup slack against required minus arrival of its own path (6-digit ns figures)
SAFETY_TIMEOUT = 300  # seconds; a script this long is a hung one and raises, never a pass
COMMAND = "python -m inskew.block --report"
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class BlockError(Exception):
    """A block output or figure that cannot give this check, named in the message."""


def flow_config(config=CONFIG):
    """{design, platform, variant, config} of an ORFS design config, as GNU make evaluates it.

    design is DESIGN_NICKNAME, or DESIGN_NAME where the config sets none, which names the flow's folders; variant is
    FLOW_VARIANT, or the flow's default base."""
    config = Path(config)
    if not config.is_file():
        raise BlockError(f"{config}: design config not found")
    names = ("DESIGN_NAME", "DESIGN_NICKNAME", "PLATFORM", "FLOW_VARIANT")
    rule = "inskew-print: ; @" + " ".join(f"echo '{n}=$({n})';" for n in names)
    try:
        proc = subprocess.run(["make", "--no-print-directory", "-s", "-f", str(config.resolve()), f"--eval={rule}",
                               "inskew-print"], capture_output=True, text=True, timeout=SAFETY_TIMEOUT,
                              stdin=subprocess.DEVNULL, cwd=config.resolve().parent)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise BlockError(f"{config}: cannot evaluate with make: {err}") from None
    found = dict(line.split("=", 1) for line in proc.stdout.splitlines() if "=" in line)
    if proc.returncode != 0 or set(found) != set(names):
        raise BlockError(f"{config}: make could not read it ({proc.stderr.strip() or proc.stdout.strip()})")
    values = {k: v.strip() for k, v in found.items()}
    for name in ("DESIGN_NAME", "PLATFORM"):
        if not re.fullmatch(r"[A-Za-z0-9_.-]+", values[name]):
            raise BlockError(f"{config}: {name} is {values[name]!r}, expected one name")
    return {"design": values["DESIGN_NICKNAME"] or values["DESIGN_NAME"], "platform": values["PLATFORM"],
            "variant": values["FLOW_VARIANT"] or "base", "config": config}


def paths(work=WORK, config=CONFIG):
    """The flow's outputs that this module reads, under a WORK_HOME, in the folders that the design config names."""
    flow = flow_config(config)
    folder = Path(flow["platform"]) / flow["design"] / flow["variant"]
    results, logs, reports = (Path(work) / kind / folder for kind in ("results", "logs", "reports"))
    return {"odb": results / "6_final.odb", "verilog": results / "6_final.v", "sdc": results / "6_final.sdc",
            "spef": results / "6_final.spef", "route_log": logs / "5_2_route.log",
            "report_json": logs / "6_report.json", "report_log": logs / "6_report.log",
            "finish_report": reports / "6_finish.rpt", "platform": FLOW_HOME / "platforms" / flow["platform"]}


def need(path):
    """Raise BlockError naming path unless it is a file."""
    if not Path(path).is_file():
        raise BlockError(f"{path}: not found (`make block` makes it)")
    return Path(path)


def built_commit(work=WORK):
    """The commit that `make block` built the block from, as it wrote it into WORK/commit."""
    return stamped(Path(work) / BUILT, BlockError)


def last_count(text, marker, pattern, where, what):
    """The last integer that pattern reads on the lines holding marker; a garbled or missing line raises."""
    values = []
    for line in text.splitlines():
        if marker in line:
            m = re.search(pattern, line)
            if not m:
                raise BlockError(f"{where}: cannot read {what} in {line.strip()!r}")
            values.append(int(m.group(1)))
    if not values:
        raise BlockError(f"{where}: no {what} line")
    return values[-1]


def route_figures(log_path):
    """The detailed router's last violation count and its unreachable pins (#stdCellPinNoAp + #macroNoAp)."""
    text = need(log_path).read_text(errors="replace")
    found = {"violations": last_count(text, "Number of violations", r"Number of violations = (\d+)\.\s*$", log_path,
                                      "'Number of violations = N' (the detailed router's count)")}
    for key in ("stdCellPinNoAp", "macroNoAp"):
        found[key] = last_count(text, f"#{key}", rf"^#{key}\s*=\s*(\d+)\s*$", log_path,
                                f"#{key} (the pin access summary)")
    found["unreachable_pins"] = found["stdCellPinNoAp"] + found["macroNoAp"]
    return found


def report_numbers(report_json, keys):
    """{name: number} of the flow's 6_report.json for keys {name: key}; each key must appear once with a number."""
    pairs = json.loads(need(report_json).read_text(), object_pairs_hook=lambda items: items)
    found = {}
    for name, key in keys.items():
        values = [v for k, v in pairs if k == key]
        if len(values) != 1 or isinstance(values[0], bool) or not isinstance(values[0], (int, float)):
            raise BlockError(f"{report_json}: {key} must appear once with a number, found {values!r}")
        found[name] = float(values[0])
    return found


def utilisation(report_json):
    """Core area, standard-cell area and utilisation after the last stage, from the flow's 6_report.json."""
    found = report_numbers(report_json, {"core_um2": "finish__design__core__area",
                                         "cells_um2": "finish__design__instance__area__stdcell",
                                         "utilisation": "finish__design__instance__utilization"})
    if not found["core_um2"] > 0 or abs(found["cells_um2"] / found["core_um2"] - found["utilisation"]) > 1e-3:
        raise BlockError(f"{report_json}: utilisation {found['utilisation']} is not cell area "
                         f"{found['cells_um2']} over core area {found['core_um2']}")
    return found


def rcx_rules(report_log):
    """The rules file of the flow's one OpenRCX extraction, from 6_report.log."""
    text = need(report_log).read_text(errors="replace")
    found = re.findall(r"Reading extraction model file (\S+?)\s*(?:\.\.\.)?\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BlockError(f"{report_log}: expected one 'Reading extraction model file' line, found {len(found)}")
    return found[0]


def finish_part(text, title, where):
    """The lines of one part of the flow's finish report, from its 'finish TITLE' line to the next rule line."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip() == f"finish {title}"]
    if len(starts) != 1:
        raise BlockError(f"{where}: expected one 'finish {title}' part, found {len(starts)}")
    part = []
    for line in lines[starts[0] + 2:]:
        if set(line.strip()) == {"="}:
            break
        part.append(line)
    return part


def flow_skew(report_json):
    """{"setup", "hold"}: the clock skew (ps) that the flow's finish stage records in its 6_report.json."""
    found = report_numbers(report_json, {k: f"finish__clock__skew__{k}" for k in ("setup", "hold")})
    return {k: 1e3 * v for k, v in found.items()}


def clock_power(report):
    """{corner: clock power (uW)} of the Clock group of the flow's report_power in its finish report."""
    where = str(report)
    found, corner, corners = {}, None, []
    for line in finish_part(need(report).read_text(errors="replace"), "report_power", where):
        m = re.fullmatch(r"Corner:\s*(\S+)\s*", line)
        if m:
            corner = m.group(1)
            corners.append(corner)
        elif line.startswith("Clock "):
            m = re.fullmatch(rf"Clock\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*", line)
            if not m or corner is None or corner in found:
                raise BlockError(f"{where}: cannot read the Clock line {line.strip()!r}")
            found[corner] = 1e6 * float(m.group(4))
    missing = [c for c in corners if c not in found]
    if not found or missing:
        raise BlockError(f"{where}: no Clock line in report_power at {', '.join(missing) or 'any corner'}")
    return found


def sta_script(files, platform=PLATFORM, lib_dir=ROOT / "lib" / "central"):
    """The Tcl that OpenSTA (openroad -exit) runs on the final odb at the three corners; parse_sta reads its output."""
    lines = ["# Written by inskew.block (sta_script): OpenSTA on the routed central block at three corners;",
             "# its output is read by inskew.block.parse_sta.",
             f"define_corners {' '.join(CORNERS)}"]
    for corner, name in CORNERS.items():
        for lib in (platform / "lib" / f"sg13g2_stdcell_{name}.lib", Path(lib_dir) / f"inskew_central_{name}.lib"):
            lines.append(f"read_liberty -corner {corner} {{{need(lib)}}}")
    lines += [f"read_db {{{need(files['odb'])}}}", f"read_sdc {{{need(files['sdc'])}}}",
              f"read_spef {{{need(files['spef'])}}}", "set_propagated_clock [all_clocks]",
              "report_parasitic_annotation -report_unannotated",
              f'set flops [get_cells -filter "ref_name == {FLOP}" *]',
              f'set clk_pins [get_pins -of_objects $flops -filter "lib_pin_name == {FLOP_CLOCK}"]',
              'puts "INSKEW flops [llength $flops] clk_pins [llength $clk_pins]"',
              f"foreach corner {{{' '.join(CORNERS)}}} {{",
              '  puts "INSKEW section $corner setup"',
              "  report_checks -scenes $corner -path_delay max -format slack_only -digits 6",
              '  puts "INSKEW section $corner hold"',
              "  report_checks -scenes $corner -path_delay min -format slack_only -digits 6",
              '  puts "INSKEW section $corner skew_setup"',
              "  report_clock_skew -setup -scenes $corner -digits 6",
              '  puts "INSKEW section $corner skew_hold"',
              "  report_clock_skew -hold -scenes $corner -digits 6",
              '  puts "INSKEW section $corner arrivals"',
              "  foreach pin $clk_pins {",
              '    puts "INSKEW pin [get_full_name $pin]"',
              "    report_arrival -scene $corner -digits 6 $pin",
              "  }",
              "}",
              f'puts "INSKEW section {CHECK_CORNER} latency"',
              f"report_clock_latency -scenes {CHECK_CORNER} -digits 6",
              f'puts "INSKEW section {CHECK_CORNER} setup_paths"',
              f"report_checks -scenes {CHECK_CORNER} -path_delay max -format full -digits 6",
              'puts "INSKEW end"', ""]
    return "\n".join(lines)


def sections(text):
    """Split the STA script's output into {(corner, name): text}, with the 'INSKEW flops' line under (None, 'flops')."""
    found, key, errors = {}, None, []
    for line in text.splitlines():
        if line.startswith("[ERROR") or line.startswith("Error"):
            errors.append(line.strip())
        if line.startswith("INSKEW section "):
            parts = line.split()
            if len(parts) != 4:
                raise BlockError(f"STA output: garbled section line {line!r}")
            key = (parts[2], parts[3])
            if key in found:
                raise BlockError(f"STA output: section {parts[3]} at corner {parts[2]} appears twice")
            found[key] = []
        elif line.startswith("INSKEW flops "):
            found[(None, "flops")] = [line]
            key = None
        elif line.strip() == "INSKEW end":
            found[(None, "end")] = []
            key = None
        elif key is not None:
            found[key].append(line)
    if errors:
        raise BlockError(f"STA output: {len(errors)} error(s), the first {errors[0]!r}")
    return {k: "\n".join(v) for k, v in found.items()}


def parse_slacks(text, where):
    """The worst slack (ns) and its path group of a report_checks -format slack_only section."""
    groups = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("Group") or set(line) == {"-"}:
            continue
        m = re.fullmatch(rf"(\S+)\s+({NUMBER})", line)
        if not m:
            raise BlockError(f"{where}: cannot read a slack in {line!r}")
        groups[m.group(1)] = float(m.group(2))
    if not groups:
        raise BlockError(f"{where}: no path group with a slack")
    group = min(groups, key=groups.get)
    return groups[group], group


def parse_skew(text, kind, where):
    """OpenSTA's report_clock_skew figure (ns) for kind 'setup' or 'hold'."""
    values = [m.group(1) for m in re.finditer(rf"^\s*({NUMBER}|\S+)\s+{kind} skew\s*$", text, re.MULTILINE)]
    if len(values) != 1:
        raise BlockError(f"{where}: expected one '{kind} skew' line, found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise BlockError(f"{where}: cannot read the {kind} skew {values[0]!r}") from None


def per_pin(text, where, starts, pattern, read, what):
    """{pin: value} of the one line a pin that starts(line, pin) picks after each 'INSKEW pin' line.

    pattern must match that whole line, and read(match) gives the value; what names it in a failure."""
    found, pin = {}, None
    for line in text.splitlines():
        if line.startswith("INSKEW pin "):
            pin = line.split(None, 2)[2].strip()
            if pin in found:
                raise BlockError(f"{where}: pin {pin} appears twice")
            found[pin] = None
        elif starts(line.strip(), pin):
            if pin is None:
                raise BlockError(f"{where}: a {what} line before any pin: {line!r}")
            m = re.fullmatch(pattern, line.strip())
            if not m:
                raise BlockError(f"{where}: {pin}: cannot read the {what} in {line.strip()!r}")
            if found[pin] is not None:
                raise BlockError(f"{where}: {pin}: two {what} lines")
            found[pin] = read(m)
    missing = [p for p, v in found.items() if v is None]
    if missing:
        raise BlockError(f"{where}: no {what} at {', '.join(missing)}")
    return found


def parse_arrivals(text, where, edge="rise"):
    """{pin: (early, late)} arrival (ns) of the clock's rising or falling edge from report_arrival blocks."""
    if edge not in ("rise", "fall"):
        raise BlockError(f"edge {edge!r}: must be rise or fall")
    # the clock's rising edge is (clk ^), its falling one (clk v); each line gives r and f min:max
    mark = r"\(\S+ \^\)" if edge == "rise" else r"\(\S+ v\)"
    pattern = (rf"{mark} r ({NUMBER}):({NUMBER}) f \S+:\S+\s*" if edge == "rise"
               else rf"{mark} r \S+:\S+ f ({NUMBER}):({NUMBER})\s*")
    what = "rising-edge arrival" if edge == "rise" else "falling-edge arrival"
    return per_pin(text, where, lambda line, pin: re.match(mark, line), pattern,
                   lambda m: (float(m.group(1)), float(m.group(2))), what)


def parse_latency(text, where):
    """The rise -> rise block of report_clock_latency: (min latency, max latency, skew), in ns."""
    part = text.split("rise -> rise", 1)
    if len(part) != 2:
        raise BlockError(f"{where}: no 'rise -> rise' block")
    block = part[1].split("fall -> fall", 1)[0]
    lat = re.search(rf"^\s*({NUMBER})\s+({NUMBER})\s+latency\s*$", block, re.MULTILINE)
    skew = re.search(rf"^\s*({NUMBER})\s+skew\s*$", block, re.MULTILINE)
    if not lat or not skew:
        raise BlockError(f"{where}: cannot read the rise -> rise {'latency' if not lat else 'skew'} line")
    return float(lat.group(1)), float(lat.group(2)), float(skew.group(1))


def parse_paths(text, where):
    """[(group, required, arrival, slack)] of each path in a report_checks -format full section, in ns."""
    paths_found = []
    for chunk in text.split("Startpoint:")[1:]:
        group = re.search(r"^Path Group: (\S+)\s*$", chunk, re.MULTILINE)
        req = re.findall(rf"^\s*({NUMBER})\s+data required time\s*$", chunk, re.MULTILINE)
        arr = re.findall(rf"^\s*({NUMBER})\s+data arrival time\s*$", chunk, re.MULTILINE)
        slack = re.findall(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", chunk, re.MULTILINE)
        if not (group and req and arr and len(slack) == 1):
            raise BlockError(f"{where}: a path without its group, required, arrival and slack lines")
        # the path's own lines (the summary below them repeats both, the arrival negated)
        paths_found.append((group.group(1), float(req[0]), float(arr[0]), float(slack[0])))
    if not paths_found:
        raise BlockError(f"{where}: no path")
    return paths_found


def parse_sta(text, corners=tuple(CORNERS), flops=FLOPS):
    """Every figure of the STA script's output, per corner, and the second computation at CHECK_CORNER."""
    sec = sections(text)
    need_keys = [(None, "flops")] + [(c, n) for c in corners
                                     for n in ("setup", "hold", "skew_setup", "skew_hold", "arrivals")]
    need_keys += [(CHECK_CORNER, "latency"), (CHECK_CORNER, "setup_paths"), (None, "end")]
    missing = [f"{n} at corner {c}" if c else n for c, n in need_keys if (c, n) not in sec]
    if missing:
        raise BlockError(f"STA output: missing {', '.join(missing)}")
    m = re.fullmatch(r"INSKEW flops (\d+) clk_pins (\d+)", sec[(None, "flops")].strip())
    if not m:
        raise BlockError(f"STA output: garbled flip-flop count {sec[(None, 'flops')]!r}")
    if int(m.group(1)) != flops or int(m.group(2)) != flops:
        raise BlockError(f"STA output: {m.group(1)} {FLOP} and {m.group(2)} {FLOP_CLOCK} pins, expected {flops}")
    found = {"corners": {}}
    for c in corners:
        where = f"STA output, corner {c}"
        setup, setup_group = parse_slacks(sec[(c, "setup")], f"{where}, setup")
        hold, hold_group = parse_slacks(sec[(c, "hold")], f"{where}, hold")
        arrivals = parse_arrivals(sec[(c, "arrivals")], f"{where}, arrivals")
        if len(arrivals) != flops:
            raise BlockError(f"{where}: clock arrival read at {len(arrivals)} {FLOP_CLOCK} pins, expected {flops}")
        late = [v[1] for v in arrivals.values()]
        found["corners"][c] = {
            "setup_ns": setup, "setup_group": setup_group, "hold_ns": hold, "hold_group": hold_group,
            "skew_leaves_ps": 1e3 * (max(late) - min(late)), "clk_pins": len(arrivals),
            "latency_min_ns": min(late), "latency_max_ns": max(late),
            "skew_setup_ps": 1e3 * parse_skew(sec[(c, "skew_setup")], "setup", f"{where}, skew"),
            "skew_hold_ps": 1e3 * parse_skew(sec[(c, "skew_hold")], "hold", f"{where}, skew")}
    where = f"STA output, corner {CHECK_CORNER}"
    lat_min, lat_max, lat_skew = parse_latency(sec[(CHECK_CORNER, "latency")], f"{where}, latency")
    path_list = parse_paths(sec[(CHECK_CORNER, "setup_paths")], f"{where}, setup paths")
    worst = min(path_list, key=lambda p: p[1] - p[2])
    found["check"] = {"corner": CHECK_CORNER, "skew_leaves_ps": found["corners"][CHECK_CORNER]["skew_leaves_ps"],
                      "skew_latency_ps": 1e3 * lat_skew, "latency_span_ps": 1e3 * (lat_max - lat_min),
                      "setup_ns": found["corners"][CHECK_CORNER]["setup_ns"],
                      "setup_path_ns": worst[1] - worst[2], "setup_path_group": worst[0],
                      "setup_path_printed_ns": worst[3]}
    m = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text, re.MULTILINE)
    if not m or len(m.group(2).split()) != int(m.group(1)):
        raise BlockError("STA output: cannot read report_parasitic_annotation's unannotated drivers")
    pins = {}
    for driver in m.group(2).split():
        pin = driver.rsplit("/", 1)[-1]
        pins[pin] = pins.get(pin, 0) + 1
    found["unannotated_drivers"] = pins  # {pin name: drivers without parasitics}
    return found


def cross_check(check):
    """Failures of the second computation: leaf skew and worst setup slack, each against a different report."""
    bad = []
    if abs(check["skew_leaves_ps"] - check["skew_latency_ps"]) > SKEW_TOL_PS:
        bad.append(f"leaf skew {check['skew_leaves_ps']:.3f} ps from per-pin arrivals against "
                   f"{check['skew_latency_ps']:.3f} ps from report_clock_latency (tolerance {SKEW_TOL_PS} ps)")
    if abs(check["skew_latency_ps"] - check["latency_span_ps"]) > SKEW_TOL_PS:
        bad.append(f"report_clock_latency's skew {check['skew_latency_ps']:.3f} ps is not its max minus min "
                   f"latency {check['latency_span_ps']:.3f} ps")
    if abs(check["setup_ns"] - check["setup_path_ns"]) * 1e3 > SLACK_TOL_PS:
        bad.append(f"worst setup slack {check['setup_ns']:.6f} ns against required minus arrival "
                   f"{check['setup_path_ns']:.6f} ns of its path (tolerance {SLACK_TOL_PS} ps)")
    return bad


def run(command, log, what):
    """Run command, writing its output to log; raise BlockError on a time-out; return (output, seconds)."""
    start = time.monotonic()
    try:
        proc = subprocess.run(command, capture_output=True, text=True, timeout=SAFETY_TIMEOUT,
                              stdin=subprocess.DEVNULL, cwd=Path(log).parent)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{what} still running after {SAFETY_TIMEOUT} s") from None
    except OSError as err:
        raise BlockError(f"{what}: cannot run {command[0]}: {err}") from None
    seconds = time.monotonic() - start
    Path(log).write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BlockError(f"{what} exited {proc.returncode} (log {log})")
    return proc.stdout + proc.stderr, seconds


def run_sta(work=WORK, out=CHECK):
    """Write and run the STA script (openroad -exit, one thread) on the block in work; return (figures, seconds)."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    script = out / "sta.tcl"
    script.write_text(sta_script(paths(work)))
    text, seconds = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                        out / "sta.log", "OpenSTA (openroad -exit)")
    return parse_sta(text), seconds


TREE_SCRIPT = '''# Written by inskew.block (clock_tree): traces the clock of a final odb from its port; run by
# openroad -python, it writes JSON that inskew.block.parse_tree reads.
import json
import sys

import odb

ODB, OUT, PORT, FLOP, FLOP_CLOCK = sys.argv[1:6]


def signal_terms(master, io):
    """The master's signal pins of direction io."""
    return [m.getName() for m in master.getMTerms() if m.getSigType() in ("SIGNAL", "CLOCK") and m.getIoType() == io]


db = odb.dbDatabase.create()
odb.read_db(db, ODB)
block = db.getChip().getBlock() if db.getChip() else None
result = {"odb": ODB, "port": PORT, "error": None, "buffers": [], "leaves": [], "other": [], "masters": {},
          "flops_in_block": 0}
if block is None:
    result["error"] = "no block in the odb"
else:
    for inst in block.getInsts():
        name = inst.getMaster().getName()
        result["masters"][name] = result["masters"].get(name, 0) + 1
    result["flops_in_block"] = result["masters"].get(FLOP, 0)
    port = block.findBTerm(PORT)
    if port is None or port.getNet() is None:
        result["error"] = "no port %s with a net" % PORT
    else:
        queue, seen = [(port.getNet(), 0, None)], set()
        while queue:
            net, level, driver = queue.pop(0)
            if net.getName() in seen:
                result["other"].append({"inst": "", "master": "", "pin": net.getName(), "level": level,
                                        "reason": "net reached twice (a loop)"})
                continue
            seen.add(net.getName())
            for bterm in net.getBTerms():
                if not (level == 0 and bterm.getName() == PORT):
                    result["other"].append({"inst": "", "master": "", "pin": bterm.getName(), "level": level,
                                            "reason": "a port on the clock net"})
            for it in net.getITerms():
                inst, pin = it.getInst(), it.getMTerm().getName()
                master = inst.getMaster()
                here = {"inst": inst.getName(), "master": master.getName(), "pin": pin, "level": level}
                if it.getMTerm().getIoType() == "OUTPUT":
                    if inst.getName() != driver:
                        result["other"].append(dict(here, reason="a second driver of the clock net"))
                    continue
                if it.getMTerm().getIoType() != "INPUT":
                    result["other"].append(dict(here, reason="an %s pin" % it.getMTerm().getIoType()))
                elif master.getName() == FLOP and pin == FLOP_CLOCK:
                    result["leaves"].append(here)
                elif master.getName() == FLOP:
                    result["other"].append(dict(here, reason="a flip-flop pin other than " + FLOP_CLOCK))
                else:
                    ins, outs = signal_terms(master, "INPUT"), signal_terms(master, "OUTPUT")
                    if len(ins) != 1 or len(outs) != 1:
                        result["other"].append(dict(here, reason="not a one-input one-output cell (%d in, %d out)"
                                                    % (len(ins), len(outs))))
                        continue
                    out_net = inst.findITerm(outs[0]).getNet()
                    if out_net is None:
                        result["other"].append(dict(here, reason="output unconnected (a load, not a buffer)"))
                        continue
                    result["buffers"].append(dict(here, level=level + 1, net=out_net.getName()))
                    queue.append((out_net, level + 1, inst.getName()))
with open(OUT, "w") as f:
    json.dump(result, f, indent=1, sort_keys=True)
'''


def parse_tree(text, where="clock tree"):
    """The clock-tree JSON, its fields checked; add levels (deepest and shallowest leaf, in buffers)."""
    try:
        tree = json.loads(text)
    except ValueError as err:
        raise BlockError(f"{where}: not JSON: {err}") from None
    fields = {"buffers": list, "leaves": list, "other": list, "masters": dict, "flops_in_block": int}
    for key, kind in fields.items():
        if not isinstance(tree, dict) or not isinstance(tree.get(key), kind):
            raise BlockError(f"{where}: no {key} ({kind.__name__})")
    if tree.get("error"):
        raise BlockError(f"{where}: {tree['error']}")
    for key, items in (("buffers", tree["buffers"]), ("leaves", tree["leaves"]), ("other", tree["other"])):
        for item in items:
            if not (isinstance(item, dict) and isinstance(item.get("master"), str) and isinstance(item.get("inst"), str)
                    and isinstance(item.get("pin"), str) and isinstance(item.get("level"), int)
                    and not isinstance(item.get("level"), bool)):
                raise BlockError(f"{where}: a {key} entry without inst, master, pin and level: {item!r}")
    for name, count in tree["masters"].items():
        if not isinstance(count, int) or count < 1:
            raise BlockError(f"{where}: master {name}: count {count!r}")
    levels = [leaf["level"] for leaf in tree["leaves"]]
    tree["levels"] = max(levels) if levels else 0
    tree["levels_min"] = min(levels) if levels else 0
    return tree


def tree_rules(tree, flops=FLOPS, buffer=CLOCK_BUFFER):
    """{rule: failure message, or None when it holds} for a parsed clock tree."""
    rules = {}
    rules["levels"] = (None if tree["leaves"] and tree["levels_min"] >= 1 else
                       f"a flip-flop clock pin at {tree['levels_min']} buffer levels from {CLOCK_PORT} "
                       "(at least one is needed)")
    wrong = sorted({b["master"] for b in tree["buffers"] if b["master"] != buffer})
    rules["buffers"] = ("no buffer on the clock tree" if not tree["buffers"] else
                        f"buffers other than {buffer} on the clock tree: {', '.join(wrong)}" if wrong else None)
    names = {leaf["inst"] for leaf in tree["leaves"]}
    rules["leaves"] = (None if len(tree["leaves"]) == len(names) == flops == tree["flops_in_block"] else
                       f"{len(names)} distinct {FLOP} {FLOP_CLOCK} pins reached of {tree['flops_in_block']} "
                       f"in the block, expected {flops}")
    rules["other"] = (None if not tree["other"] else
                      "the clock reaches " + "; ".join(f"{o['inst'] or o['pin']} ({o['master'] or 'net'}) "
                                                       f"{o['pin']}: {o['reason']}" for o in tree["other"]))
    return rules


def clock_tree(odb_path=None, out=CHECK):
    """Trace the clock net of the final odb from its port (openroad -python); return (parsed tree, seconds)."""
    odb_path = need(odb_path or paths()["odb"])
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    script, result = out / "clock_tree.py", out / "clock_tree.json"
    script.write_text(TREE_SCRIPT)
    if result.exists():
        result.unlink()  # no tree of an earlier run may stand in for this one's
    _, seconds = run(["openroad", "-python", "-no_splash", "-threads", "1", str(script), str(odb_path.resolve()),
                      str(result), CLOCK_PORT, FLOP, FLOP_CLOCK], out / "clock_tree.log", "openroad -python")
    if not result.is_file():
        raise BlockError(f"openroad -python wrote no {result} (log {out / 'clock_tree.log'})")
    return parse_tree(result.read_text(), str(result)), seconds


def instantiated(verilog_text, master):
    """The instance names of master in Verilog text, comments left out."""
    text = re.sub(r"/\*.*?\*/", "", verilog_text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    return re.findall(rf"(?<![\w$]){re.escape(master)}\s+(?:#\s*\(.*?\)\s*)?(\\\S+|[A-Za-z_][\w$]*)\s*\(",
                      text, flags=re.DOTALL)


def report(sta, tree, route, util, rcx, runline, files):
    """The text of doc/block-central.md."""
    rel = {k: shown(v) for k, v in files.items()}
    lines = ["# The central block: routed, timed at three corners, its clock tree", "",
             "Generated by `python -m inskew.block --report` (inskew/block.py); do not edit.", "",
             "The central block, its flow and its clock tree are described in the user guide (doc/guide.md), "
             "section 8.", "", runline, "",
             "## Placement and routing", "",
             "The areas and the utilisation are those of the flow's report after its last stage, finish "
             f"({rel['report_json']}). The router's log ({rel['route_log']}) gives the DRT violations of the "
             "detailed router's last iteration and the unreachable pins of its pin access summary.", "",
             "| core area (um2) | standard-cell area (um2) | utilisation (%) | DRT violations | unreachable pins |",
             "|---|---|---|---|---|",
             f"| {util['core_um2']:.1f} | {util['cells_um2']:.1f} | {100 * util['utilisation']:.1f} "
             f"| {route['violations']} | {route['unreachable_pins']} |", "",
             f"The final odb ({rel['odb']}) holds these instances, fill and decap cells included.", "",
             "| master | instances |", "|---|---|"]
    lines += [f"| {name} | {count} |" for name, count in sorted(tree["masters"].items())]
    lines += ["", "## Timing", "",
              "OpenSTA (in openroad, on one thread) times the final odb at each corner. It reads the kit's Liberty "
              "and the project's Liberty of that corner, the final SDC and the final SPEF, and it propagates the "
              "clock (`set_propagated_clock`).", "",
              "The SPEF comes from the flow's one OpenRCX extraction, which used the rules file "
              f"{rcx['file']} (as {rel['report_log']} records). Once links are followed, the platform has "
              f"{rcx['platform_files']} rules file{'' if rcx['platform_files'] == 1 else 's'}, so the same "
              "parasitics serve all three corners.", "",
              "The table's figures are defined as follows:", "",
              "- The worst setup slack is the least slack of the max checks over all path groups, recovery checks "
              "included. The worst hold slack is the least slack of the min checks, removal checks included. The "
              "path group of each is given in parentheses.",
              "- The clock skew at the leaves is the greatest minus the least late arrival of the clock's rising "
              f"edge at the {FLOPS} {FLOP} {FLOP_CLOCK} pins. Each arrival is read with report_arrival.",
              "- OpenSTA's setup and hold skews are those that report_clock_skew gives for the path it finds worst. "
              "Each is the source latency minus the target latency, and it keeps its sign.", "",
              "| corner | worst setup slack (ns) | worst hold slack (ns) | clock skew at the leaves (ps) "
              "| OpenSTA setup skew (ps) | OpenSTA hold skew (ps) | clock latency min to max (ns) | CLK pins read |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, c in sta["corners"].items():
        lines.append(f"| {corner} | {c['setup_ns']:.4f} ({c['setup_group']}) | {c['hold_ns']:.4f} ({c['hold_group']}) "
                     f"| {c['skew_leaves_ps']:.2f} | {c['skew_setup_ps']:.2f} | {c['skew_hold_ps']:.2f} "
                     f"| {c['latency_min_ns']:.4f} to {c['latency_max_ns']:.4f} | {c['clk_pins']} |")
    chk = sta["check"]
    bad = cross_check(chk)
    lines += ["", f"At {chk['corner']}, the leaf skew and the worst setup slack are computed a second time from "
              "other reports. The rise -> rise block of report_clock_latency gives a leaf skew of "
              f"{chk['skew_latency_ps']:.2f} ps, against {chk['skew_leaves_ps']:.2f} ps from the per-pin arrivals "
              f"(tolerance {SKEW_TOL_PS} ps). The worst setup path's own report_checks lines (path group "
              f"{chk['setup_path_group']}) give a required time minus arrival time of {chk['setup_path_ns']:.6f} ns, "
              f"against {chk['setup_ns']:.6f} ns in the slack table (tolerance {SLACK_TOL_PS} ps). "
              + ("The two computations agree." if not bad else
                 "The second computation disagrees with the first:")]
    if bad:
        lines += [""] + [f"- {b}" for b in bad]

    # drivers without parasitics, by pin
    drivers = sorted(sta["unannotated_drivers"].items())
    pins = [f"{n} {pin} pin{'' if n == 1 else 's'}" for pin, n in drivers]
    listed = " and ".join([", ".join(pins[:-1]), pins[-1]]) if len(pins) > 1 else "".join(pins)
    lines += ["", "OpenSTA's report_parasitic_annotation finds "
              + (f"drivers without parasitics in the SPEF at {listed}." if pins else
                 "no driver without parasitics in the SPEF."),
              "", "## Clock tree", "",
              f"The clock tree is traced in the final odb ({rel['odb']}) from the port `{CLOCK_PORT}` through every "
              "input pin on the clock nets. A one-input one-output cell that drives a net counts as a buffer level, "
              f"and a {FLOP} {FLOP_CLOCK} pin is a leaf. Anything else that the clock reaches is listed.", "",
              "| buffer levels (min to max) | buffers | flip-flop CLK pins reached | anything else on the tree |",
              "|---|---|---|---|",
              f"| {tree['levels_min']} to {tree['levels']} | {len(tree['buffers'])} | {len(tree['leaves'])} "
              f"| {len(tree['other'])} |", "", "| buffer master | level | instances |", "|---|---|---|"]
    by = {}
    for b in tree["buffers"]:
        by[(b["master"], b["level"])] = by.get((b["master"], b["level"]), 0) + 1
    lines += [f"| {m} | {lv} | {n} |" for (m, lv), n in sorted(by.items(), key=lambda x: (x[0][1], x[0][0]))]
    if tree["other"]:
        lines += ["", "The clock also reaches the following, which are neither buffers nor flip-flop CLK pins.", "",
                  "| instance | master | pin | reason |", "|---|---|---|---|"]
        lines += [f"| {o['inst']} | {o['master']} | {o['pin']} | {o['reason']} |" for o in tree["other"]]
    rules = tree_rules(tree)
    failed = [(k, v) for k, v in rules.items() if v]
    lines += ["", "Every clock-tree rule of tests/block/test_central_block.py holds." if not failed else
              "These clock-tree rules of tests/block/test_central_block.py do not hold."]
    if failed:
        lines += ["", "| rule | failure |", "|---|---|"] + [f"| {k} | {v} |" for k, v in failed]
    lines += ["", "## What was run and what was not", "",
              "This command ran the STA script and the clock-tree script above on the flow's outputs as they stand. "
              "The flow itself is run by `make block`, not by this command.", "",
              "No extraction was run per corner, because one SPEF serves the three corners. The clock tree was not "
              "simulated at transistor level here. You can run that simulation with "
              "`python -m inskew.tree_duty --report`, which writes doc/tree-duty-central.md. No signal-integrity "
              "(crosstalk) analysis was run, and no on-chip variation derates were applied.",
              ""]
    return "\n".join(lines)


def run_lines(block_at, built, day, at, version, sta_s, tree_s):
    """The report's two paragraphs on its run: the block's build and this report's own run."""
    return (f"The block in {shown(WORK)}/ was built by `make block` from commit {block_at}, and its 6_final.odb "
            f"was written at {built:%Y-%m-%d %H:%M} UTC.\n\n"
            f"This report was written on {day} (UTC) by `{COMMAND}` at commit {at}, with OpenROAD {version}. "
            f"It ran the STA script ({shown(CHECK / 'sta.tcl')}) in {sta_s:.1f} s and the clock-tree script "
            f"({shown(CHECK / 'clock_tree.py')}) in {tree_s:.1f} s on that block.")


def main(argv=None):
    """Run the STA and the clock-tree scripts on the built block and write doc/block-central.md."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", action="store_true", help="write doc/block-central.md")
    args = ap.parse_args(argv)
    try:
        # read the runs and the flow's figures
        files = paths()
        at, block_at = commit(), built_commit()
        day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        built = datetime.datetime.fromtimestamp(need(files["odb"]).stat().st_mtime, datetime.timezone.utc)
        version = subprocess.run(["openroad", "-version"], capture_output=True, text=True,
                                 timeout=SAFETY_TIMEOUT).stdout.strip()
        route = route_figures(files["route_log"])
        util = utilisation(files["report_json"])
        rules = {"file": rcx_rules(files["report_log"]),
                 "platform_files": len({p.resolve() for p in PLATFORM.glob("*.rules")})}

        # run the STA and the clock-tree scripts
        sta, sta_s = run_sta()
        tree, tree_s = clock_tree(files["odb"])
    except (BlockError, OSError, subprocess.TimeoutExpired) as err:
        print(f"block: {err}", file=sys.stderr)
        return 1

    # print the figures and write the report
    runline = run_lines(block_at, built, day, at, version, sta_s, tree_s)
    for c, f in sta["corners"].items():
        print(f"block: {c}: setup {f['setup_ns']:.4f} ns, hold {f['hold_ns']:.4f} ns, leaf skew "
              f"{f['skew_leaves_ps']:.2f} ps, OpenSTA skew setup {f['skew_setup_ps']:.2f} / hold "
              f"{f['skew_hold_ps']:.2f} ps, {f['clk_pins']} CLK pins")
    print(f"block: tree {tree['levels_min']} to {tree['levels']} levels, {len(tree['buffers'])} buffers, "
          f"{len(tree['leaves'])} leaves, {len(tree['other'])} other; DRT {route['violations']} violations, "
          f"{route['unreachable_pins']} unreachable pins; STA {sta_s:.1f} s, tree {tree_s:.1f} s")
    if args.report:
        REPORT.write_text(report(sta, tree, route, util, rules, runline, files))
        print(f"block: wrote {shown(REPORT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
