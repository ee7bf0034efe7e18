"""FO4 delay of the central cells on C-only and RC netlists."""
import argparse
import datetime
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from inskew import characterise, fo4, spice
from inskew.extract import KIT, SAFETY_TIMEOUT, resistors
from inskew.kit import MAGICRC, error_exit, missing
from inskew.repo import ROOT, commit, shown

BUILD = ROOT / "build" / "parasitics"
REPORT = ROOT / "doc" / "parasitics-central.md"
MODES = {"c": "C only", "rc": "RC"}  # signoff's parasitics value -> name in the report
CORNER, VDD, TEMP = "tt", 1.2, 25
WORKERS = 3
COMMAND = "python -m inskew.parasitics"


class ParasiticsError(Exception):
    """An extraction, netlist or figure that cannot give this comparison, named in the message."""


def write_config(build, mode, cells=None):
    """Write build/MODE.toml, extracting cells (default: the central configuration's) with parasitics MODE."""
    cells = cells or characterise.config_cells()
    if mode not in MODES:
        raise ParasiticsError(f"parasitics {mode!r}: must be one of {sorted(MODES)}")
    names = ", ".join(f'"{cell}"' for cell in cells)
    text = (f"# Written by inskew.parasitics: the central cells extracted with parasitics \"{mode}\"\n"
            f'kind = "cells"\nkit = "{KIT}"\n\n[library]\ncells = [{names}]\n'
            f'layout = "build/gds/{{cell}}.gds"\nschematic = "build/netlist/{{cell}}.spice"\n'
            f'parasitics = "{mode}"\n')
    path = Path(build) / f"{mode}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def check_resistors(netlist, cell, mode):
    """Count the resistor lines of an extracted netlist; raise unless an 'rc' one has some and a 'c' one none."""
    netlist = Path(netlist)
    if mode not in MODES:
        raise ParasiticsError(f"parasitics {mode!r}: must be one of {sorted(MODES)}")
    if not netlist.is_file():
        raise ParasiticsError(f"{netlist}: extracted netlist not found")
    text = netlist.read_text(errors="replace")
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.MULTILINE | re.IGNORECASE):
        raise ParasiticsError(f"{netlist}: holds no .subckt {cell}")
    count = resistors(netlist)
    if mode == "rc" and count == 0:
        raise ParasiticsError(f"{netlist}: an 'rc' extraction with no resistor (no line starts with R)")
    if mode == "c" and count:
        raise ParasiticsError(f"{netlist}: a 'c' extraction with {count} resistor line(s)")
    return count


def extract(mode, build=BUILD, cells=None):
    """Extract cells (default: the central configuration's) with parasitics MODE into build/MODE/; return netlists."""
    cells = cells or characterise.config_cells()
    exe = shutil.which("signoff")
    if not exe:
        raise ParasiticsError("signoff not found on PATH; cannot extract")
    build = Path(build).resolve()
    config = write_config(build, mode, cells)
    to, log = build / mode, build / "log" / mode

    # Empty the output folder first, so that no netlist of an earlier run stands in for this one's.
    if to.exists():
        shutil.rmtree(to)
    to.mkdir(parents=True)
    command = [exe, "extract", shown(config), *cells, "--out", shown(log), "--to", shown(to),
               "-j", str(WORKERS)]
    try:
        proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SAFETY_TIMEOUT,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise ParasiticsError(f"signoff extract ({mode}) still running after {SAFETY_TIMEOUT} s") from None
    (build / f"extract_{mode}.out").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        lines = [line.strip() for line in (proc.stdout + proc.stderr).splitlines() if line.strip()]
        raise ParasiticsError(f"signoff extract ({mode}) exited {proc.returncode}: "
                              f"{lines[-1] if lines else 'no output'} (log {build / f'extract_{mode}.out'})")
    return {cell: to / f"{cell}.spice" for cell in cells}


def simulate(netlists, build=BUILD, workers=WORKERS):
    """FO4 figures of {(mode, cell): netlist}, one ngspice run each; return {cell: {mode: figures}}."""
    jobs, outs = [], {}
    for (mode, cell), netlist in netlists.items():
        try:
            text, names = fo4.deck(cell, netlist, corner=CORNER, vdd=VDD, temp=TEMP)
            outs[(mode, cell)] = fo4.cell_pins(cell, fo4.cell_ports(netlist, cell))[1]
        except fo4.FO4Error as err:
            raise ParasiticsError(f"{mode} {cell}: {err}") from err
        jobs.append((f"{mode}_{cell}", text, names))
    progress = spice.Progress("parasitics", len(jobs))
    measures = spice.run_many(jobs, Path(build) / "runs", workers=workers, done=progress.ran)
    found = {}
    for (mode, cell), out in outs.items():
        found.setdefault(cell, {})[mode] = fo4.figures(measures[f"{mode}_{cell}"], out)
    return found


def change_pct(before, after):
    """Signed change from before to after, in % of before."""
    if not before > 0:
        raise ParasiticsError(f"{before!r}: the C-only figure must be positive")
    return 100 * (after - before) / before


def report(found, counts, runline):
    """The markdown report: a table per cell of {cell: {mode: figures}} and {(mode, cell): resistor lines}."""
    lines = ["Generated by `python -m inskew.parasitics` (inskew/parasitics.py); do not edit.", "",
             "# Central cells: FO4 delay on the C-only and on the RC extracted netlist", "", runline, "",
             "Every cell runs on the self-driven FO4 bench of the user guide (doc/guide.md), section 3.1, in which "
             "every stage, load and terminal copy is the cell itself, so the DUT's input slew changes with the "
             f"extraction too. The corner is {CORNER} (mos_{CORNER}, {VDD} V, {TEMP} C, user guide, section 4). "
             "Delays are taken from 50 % to 50 % and named by the output edge, slews from 20 % to 80 %, as section 2 "
             "defines them. The netlists are written by `signoff extract` from build/gds/CELL.gds against "
             "build/netlist/CELL.spice, once with parasitics \"c\" (build/parasitics/c/) and once with \"rc\" "
             "(build/parasitics/rc/). Mismatch is (t_LH - t_HL) / ((t_LH + t_HL) / 2), and the change is the RC "
             "average against the C-only one.", "",
             "These are typical-corner figures only, and no other corner was run. `signoff extract` gives kit cells "
             "no resistors, so any comparison with a kit cell must use the same extraction, C only, on both sides, "
             "and say which.", ""]
    for cell, by_mode in found.items():
        missing = [m for m in MODES if m not in by_mode]
        if missing:
            raise ParasiticsError(f"{cell}: no figures for parasitics {', '.join(missing)}")
        base = by_mode["c"]["avg_ps"]
        lines += [f"## {cell}", "",
                  "| extraction | resistors | t_LH (ps) | t_HL (ps) | average (ps) | mismatch (%) "
                  "| output slew rise (ps) | output slew fall (ps) | average change (%) |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for mode, label in MODES.items():
            f = by_mode[mode]
            change = "-" if mode == "c" else f"{change_pct(base, f['avg_ps']):+.2f}"
            lines.append(f"| {label} | {counts[(mode, cell)]} | {f['t_lh_ps']:.2f} | {f['t_hl_ps']:.2f} "
                         f"| {f['avg_ps']:.2f} | {f['mismatch_pct']:+.2f} | {f['slew_lh_ps']:.2f} "
                         f"| {f['slew_hl_ps']:.2f} | {change} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    """Extract the central cells C only and RC, run the FO4 bench on each netlist, write doc/parasitics-central.md."""
    argparse.ArgumentParser(prog=COMMAND, description=__doc__).parse_args(argv)
    try:
        at, version = commit(), spice.version()  # the commit the run starts from (tracked files)
        day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        start = time.monotonic()

        # extract C only and RC
        netlists, counts = {}, {}
        progress = spice.Progress("parasitics", len(MODES), start)
        for mode in MODES:
            for cell, netlist in extract(mode).items():
                counts[(mode, cell)] = check_resistors(netlist, cell, mode)
                netlists[(mode, cell)] = netlist
            progress.done(f"extract {mode}")

        # run the FO4 bench on each netlist
        found = simulate(netlists)
        seconds = time.monotonic() - start
    except (ParasiticsError, spice.SpiceError) as err:
        # Name the kit's magic setup where magic failed without it, as signoff extract's message does not.
        if "signoff extract" in str(err) and "magic" in str(err) and not MAGICRC.is_file():
            err = missing(MAGICRC)
        return error_exit("parasitics", err, 1)
    runline = (f"Run: {day} (UTC), commit {at}, {version}, `{COMMAND}`: {len(MODES)} runs of `signoff extract` "
               f"({len(netlists) // len(MODES)} cells each) and {len(netlists)} ngspice runs (one a netlist) on "
               f"{WORKERS} workers, {seconds:.0f} s wall time.")
    text = report(found, counts, runline)
    REPORT.write_text(text)
    print(text)
    print(f"parasitics: wrote {shown(REPORT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
