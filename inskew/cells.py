"""Cell record table."""
import re
import sys
import tomllib
from pathlib import Path

from inskew.repo import ROOT

CELLS = ROOT / "cells" / "cells.toml"
KINDS = ("inv", "buf")
SUPPLIES = ("VDD", "VSS")
KEYS = ("kind", "drive", "ports", "output", "function", "footprint")
FUNCTION = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[!&|^()\s]")


class CellsError(Exception):
    """A cell record table that is missing, garbled or inconsistent."""


def _check(path, name, rec):
    """Raise CellsError naming the record when a key is missing or values disagree."""
    where = f"{path}: [{name}]"
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise CellsError(f"{where}: a cell name is lower-case letters, digits and _")
    unknown = sorted(set(rec) - set(KEYS))
    missing = [key for key in KEYS if key not in rec]
    if unknown or missing:
        raise CellsError(f"{where}: unknown keys {unknown}, missing keys {missing}")
    if rec["kind"] not in KINDS:
        raise CellsError(f"{where}: kind must be one of {list(KINDS)}, not {rec['kind']!r}")
    if isinstance(rec["drive"], bool) or not isinstance(rec["drive"], int) or rec["drive"] < 1:
        raise CellsError(f"{where}: drive must be a whole number of at least 1, not {rec['drive']!r}")
    for key in ("ports", "output", "function", "footprint"):
        if not isinstance(rec[key], str) or not rec[key].strip():
            raise CellsError(f"{where}: {key} must be a non-empty string")
    ports = rec["ports"].split()
    if len(set(ports)) != len(ports) or not all(re.fullmatch(r"[A-Z][A-Z0-9_]*", p) for p in ports):
        raise CellsError(f"{where}: ports {rec['ports']!r} repeat or are not upper-case names")
    if not all(s in ports for s in SUPPLIES) or rec["output"] not in ports or rec["output"] in SUPPLIES:
        raise CellsError(f"{where}: ports {rec['ports']!r} need VDD, VSS and the output {rec['output']!r}")
    ins = [p for p in ports if p not in SUPPLIES and p != rec["output"]]
    if not ins:
        raise CellsError(f"{where}: no input among the ports {rec['ports']!r}")
    tokens = FUNCTION.findall(rec["function"])
    if "".join(tokens) != rec["function"]:
        raise CellsError(f"{where}: function {rec['function']!r} has characters outside names and ! & | ^ ( )")
    named = {t for t in tokens if t[0].isalpha() or t[0] == "_"}
    if not named or not named <= set(ins):
        raise CellsError(f"{where}: function {rec['function']!r} must name inputs among {ins} only")
    if len(ins) != 1:
        raise CellsError(f"{where}: a cell of kind {rec['kind']!r} has one input, not {ins}")
    if inverting(rec) != (rec["kind"] == "inv"):
        raise CellsError(f"{where}: kind {rec['kind']!r} does not fit function {rec['function']!r}")


def load(path=None):
    """{cell: record} of cells/cells.toml in file order, or raise CellsError."""
    path = Path(path or CELLS)
    if not path.is_file():
        raise CellsError(f"{path}: cell record table not found")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise CellsError(f"{path}: not valid TOML: {err}") from err
    if not table:
        raise CellsError(f"{path}: no cell records")
    for name, rec in table.items():
        if not isinstance(rec, dict):
            raise CellsError(f"{path}: {name} = {rec!r} is not a [cell] record")
        _check(path, name, rec)
    return table


def inputs(rec):
    """The input pins of a record, in port order."""
    return [p for p in rec["ports"].split() if p not in SUPPLIES and p != rec["output"]]


def inverting(rec):
    """True when the output is the complement of the single input."""
    ins = inputs(rec)
    if len(ins) != 1 or rec["function"].replace(" ", "") not in (ins[0], f"!{ins[0]}", f"!({ins[0]})"):
        raise CellsError(f"function {rec['function']!r} is not a single input's buffer or inverter")
    return rec["function"].replace(" ", "") != ins[0]


def subckt_ports(netlist, cell):
    """The ports of .subckt cell in a netlist, in its order and spelling."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CellsError(f"{netlist}: netlist not found")
    text = re.sub(r"\n\+", " ", netlist.read_text(errors="replace"))
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
    raise CellsError(f"{netlist}: no .subckt {cell}")


def main(argv=None):
    """Print the cell names, all or of one kind, for the Makefile."""
    args = sys.argv[1:] if argv is None else argv
    if len(args) > 1 or (args and args[0] not in KINDS):
        print(f"usage: python -m inskew.cells [{'|'.join(KINDS)}]", file=sys.stderr)
        return 2
    try:
        table = load()
    except CellsError as err:
        print(f"cells: {err}", file=sys.stderr)
        return 1
    print(" ".join(name for name, rec in table.items() if not args or rec["kind"] == args[0]))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
