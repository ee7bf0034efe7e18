"""Schematic netlists."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from inskew.kit import error_exit
from inskew.repo import ROOT, shown

XSCHEM_DIR = ROOT / "xschem"
RCFILE = XSCHEM_DIR / "xschemrc"
OUT = ROOT / "build" / "netlist"
KIT = "ihp-sg13g2"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PARAMS = ("w", "l", "ng", "m")
SCALE = {"": 1e6, "f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
# log lines that fail an export
# xschem exits 0 on some of these, so its log is read as well as its exit code.
BAD_LOG = re.compile(r"^(?:error|warning)\b|\berror:|symbol not found|unable to open|can not execute", re.IGNORECASE)


class NetlistError(Exception):
    """An export that failed, or a netlist that is missing or garbled."""


def run_xschem(sch, out_dir, name):
    """Netlist schematic sch with xschem in batch into out_dir/name; return that path."""
    sch, out_dir = Path(sch).resolve(), Path(out_dir).resolve()
    if not sch.is_file():
        raise NetlistError(f"{shown(sch)} not found")

    # find xschem and the kit's settings
    xschem = shutil.which("xschem")
    if xschem is None:
        raise NetlistError("xschem not found on PATH")
    kit_rc = Path(os.environ.get("PDK_ROOT") or "/nonexistent") / KIT / "libs.tech" / "xschem" / "xschemrc"
    if not kit_rc.is_file():
        raise NetlistError(f"kit xschemrc not found at {kit_rc}: set PDK_ROOT to the folder holding {KIT}")

    # export in batch
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / name
    target.unlink(missing_ok=True)
    cmd = [xschem, "--rcfile", str(RCFILE), "-n", "-s", "-q", "-x", "-r", "--tcl", "set undo_type memory",
           "-o", str(out_dir), "-N", name, str(sch)]
    # Give xschem a fresh HOME with a .xschem folder. It needs a writable one, and a fresh one keeps user
    # settings out of the export.
    with tempfile.TemporaryDirectory(prefix="inskew-xschem-home-") as home:
        (Path(home) / ".xschem").mkdir()
        env = dict(os.environ, HOME=home, PWD=str(ROOT))
        run = subprocess.run(cmd, cwd=ROOT, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)

    # fail on a bad exit or log
    log = (run.stdout + run.stderr).strip()
    bad = [line for line in log.splitlines() if BAD_LOG.search(line)]
    if run.returncode != 0:
        _fail(target, f"xschem exited {run.returncode} netlisting {sch}:\n{log}")
    if bad:
        _fail(target, f"xschem reported problems netlisting {sch}:\n" + "\n".join(bad))
    if not target.is_file():
        _fail(target, f"xschem exited 0 but wrote no netlist {target}:\n{log}")
    return target


def _fail(target, message):
    """Remove a netlist that make must not take as up to date, and raise."""
    target.unlink(missing_ok=True)
    raise NetlistError(message)


def export(cell, out_dir=OUT, sch_dir=XSCHEM_DIR):
    """Write out_dir/CELL.spice from sch_dir/CELL.sch and check it is one .subckt CELL."""
    path = run_xschem(Path(sch_dir) / f"{cell}.sch", out_dir, f"{cell}.spice")
    try:
        name, _, _ = read(path)
    except NetlistError as err:
        _fail(path, str(err))
    if name != cell:
        _fail(path, f"{path}: .subckt is {name!r}, not {cell!r}")
    return path


def _um(text, where):
    """A length such as 0.78u, 780n or 7.8e-7, in um."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a length")
    return float(match.group(1)) * SCALE[match.group(2)]


def _whole(text, where):
    """A whole number such as 4."""
    if not re.fullmatch(r"[0-9]+", text):
        raise NetlistError(f"{where}: {text!r} is not a whole number")
    return int(text)


def _device(line, where):
    """One X line of a kit MOS device: (name, {model, w, l, ng, m, nodes})."""
    words = line.split()
    name, rest = words[0], words[1:]
    plain = [word for word in rest if "=" not in word]
    params = dict(word.split("=", 1) for word in rest if "=" in word)
    if not name.upper().startswith("X") or len(plain) != 5 or rest[:5] != plain:
        raise NetlistError(f"{where}: not a 4-terminal subcircuit device line: {line!r}")
    model = plain[4]
    if model not in MODELS:
        raise NetlistError(f"{where}: model {model!r} is not one of {', '.join(MODELS)}")
    missing = [key for key in PARAMS if key not in params]
    if missing:
        raise NetlistError(f"{where}: {name} lacks {', '.join(missing)}")
    return name, {"model": model, "w": _um(params["w"], where), "l": _um(params["l"], where),
                  "ng": _whole(params["ng"], where), "m": _whole(params["m"], where), "nodes": plain[:4]}


def read(path):
    """(subckt name, ports, devices) of a netlist of one .subckt of kit MOS devices."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found")
    name, ports, devices, state = None, None, {}, "before"
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line, where = raw.strip(), f"{path}:{number}"
        if "IS MISSING" in line:
            raise NetlistError(f"{where}: xschem left out a device whose symbol it could not find: {line!r}")
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if state == "before" and word == ".subckt":
            if len(line.split()) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            name, ports, state = line.split()[1], line.split()[2:], "inside"
        elif state == "inside" and word == ".ends":
            state = "after"
        elif state == "inside" and word[0] == "x":
            device, values = _device(line, where)
            if device in devices:
                raise NetlistError(f"{where}: device {device} appears twice")
            devices[device] = values
        else:
            raise NetlistError(f"{where}: unexpected line {state} the .subckt: {line!r}")
    if state == "before":
        raise NetlistError(f"{path}: no .subckt")
    if state == "inside":
        raise NetlistError(f"{path}: .subckt {name} has no .ends")
    if not devices:
        raise NetlistError(f"{path}: .subckt {name} has no devices")
    return name, ports, devices


def parse(path):
    """{device: {"model", "w", "l", "ng", "m", "nodes"}} of a netlist, w and l in um."""
    return read(path)[2]


def main(argv=None):
    """Export each cell named on the command line into build/netlist/."""
    cells = sys.argv[1:] if argv is None else argv
    if cells in (["-h"], ["--help"]):
        print("usage: python -m inskew.netlists CELL [CELL...]")
        return 0
    if not cells:
        print("usage: python -m inskew.netlists CELL [CELL...]", file=sys.stderr)
        return 2
    for cell in cells:
        try:
            path = export(cell)
        except NetlistError as err:
            return error_exit("netlists", err, 1, prefix=f"netlists: {cell}: ")
        print(f"{cell}: {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
