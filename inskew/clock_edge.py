"""Clock input edge."""
import argparse
import math
import sys
from pathlib import Path

from inskew import fo4, kit, liberty
from inskew.repo import ROOT, shown

IO_LIBERTY = "sg13g2_io_typ_1p2V_3p3V_25C.lib"
PROJECT_LIB = ROOT / "lib" / "central" / "inskew_central_typ_1p20V_25C.lib"
SDC = ROOT / "block" / "central" / "constraint.sdc"
COMMAND = "python -m inskew.clock_edge --write"
PAD_CELL, PAD_OUTPUT, PAD_INPUT = "sg13g2_IOPadIn", "p2c", "pad"
EDGES = ("rise", "fall")

# where the pad's tables are read
# The root clock buffer's input, about 10 fF, lies below the table's lightest load, 24 fF; a table is not
# extrapolated below its first point, so 24 fF is read. The board's edge is not known, so the pad slew is the
# table's first, the sharpest edge the kit characterises.
LOAD_PF = 0.024


class ClockEdgeError(Exception):
    """An io or project Liberty that is missing, or that lacks or garbles a threshold, table or value."""


def io_path():
    """The kit's typical io Liberty under $PDK_ROOT."""
    try:
        return fo4.kit_path("libs.ref", "sg13g2_io", "lib", IO_LIBERTY)
    except fo4.FO4Error as err:
        raise ClockEdgeError(str(err)) from None


def read(path):
    """The library group of a Liberty file."""
    try:
        return liberty.read(path)
    except liberty.LibertyError as err:
        raise ClockEdgeError(str(err)) from None


def one(groups, path, what):
    """The single group of a list, or raise ClockEdgeError naming it."""
    if len(groups) != 1:
        raise ClockEdgeError(f"{path}: {len(groups)} {what} groups, expected one")
    return groups[0]


def attribute(library, path, name):
    """A library attribute that must be a single number."""
    values = library.get_attributes(name)
    if len(values) != 1:
        raise ClockEdgeError(f"{path}: expected one {name} in the library group, found {len(values)}")
    value = values[0]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ClockEdgeError(f"{path}: {name} = {str(value)!r} is not a number")
    return float(value)


def slew_span(library, path, edge):
    """(lower, upper) slew thresholds of one edge, in percent."""
    lower = attribute(library, path, f"slew_lower_threshold_pct_{edge}")
    upper = attribute(library, path, f"slew_upper_threshold_pct_{edge}")
    if not 0 < lower < upper < 100:
        raise ClockEdgeError(f"{path}: slew thresholds {lower:g}-{upper:g} % ({edge}) are not 0 < lower < upper < 100")
    return lower, upper


def plain(value):
    """An attribute value as text, without the quotes of a quoted string."""
    return str(getattr(value, "value", value))


def check_units(library, path):
    """Fail unless the library's tables are in ns and pF and its slews are not derated."""
    time = [plain(v) for v in library.get_attributes("time_unit")]
    if time != ["1ns"]:
        raise ClockEdgeError(f"{path}: time_unit {time} is not 1ns")
    load = library.get_attributes("capacitive_load_unit")
    try:
        scale, name = float(load[0][0]), str(load[0][1]).lower()
    except (IndexError, KeyError, TypeError, ValueError):
        raise ClockEdgeError(f"{path}: cannot read capacitive_load_unit {load!r}") from None
    if len(load) != 1 or (scale, name) != (1.0, "pf"):
        raise ClockEdgeError(f"{path}: capacitive_load_unit {load!r} is not (1, pf)")
    if library.get_attributes("slew_derate_from_library") and \
            attribute(library, path, "slew_derate_from_library") != 1:
        raise ClockEdgeError(f"{path}: slew_derate_from_library is not 1; the table's slews would be derated")


def pad_timing(library, path):
    """The timing group of the pad cell's output from its pad pin."""
    where = f"cell {PAD_CELL}"
    cell = one(library.get_groups("cell", PAD_CELL), path, where)
    pin = one(cell.get_groups("pin", PAD_OUTPUT), path, f"{where} pin {PAD_OUTPUT}")
    timings = [t for t in pin.get_groups("timing")
               if [plain(v) for v in t.get_attributes("related_pin")] == [PAD_INPUT]]
    return one(timings, path, f"{where} pin {PAD_OUTPUT} timing with related_pin {PAD_INPUT}")


def edge_value(timing, path, edge):
    """(pad slew, value) of one transition table at the table's first slew and LOAD_PF."""
    kind = f"{edge}_transition"
    what = f"{path}: cell {PAD_CELL} pin {PAD_OUTPUT} {kind}"
    table = one(timing.get_groups(kind), path, f"cell {PAD_CELL} pin {PAD_OUTPUT} {kind}")
    try:
        index_1, index_2, values = liberty.array(table, what)
    except liberty.LibertyError as err:
        raise ClockEdgeError(str(err)) from None

    # read at a grid point only
    if LOAD_PF not in index_2:
        raise ClockEdgeError(f"{what}: load {LOAD_PF} pF is not a point of index_2 {index_2}")
    if index_2[0] != LOAD_PF:
        raise ClockEdgeError(f"{what}: index_2 {index_2} has loads lighter than {LOAD_PF} pF")
    value = values[0][index_2.index(LOAD_PF)]
    if value <= 0:
        raise ClockEdgeError(f"{what}: value {value} at {index_1[0]} ns, {LOAD_PF} pF is not positive")
    return index_1[0], value


def pad_edges(io_lib=None, project_lib=PROJECT_LIB):
    """The pad's rise and fall edges at the core, in ns on the io Liberty's and the project's slew thresholds."""
    io_lib = Path(io_lib) if io_lib is not None else io_path()

    # read the pad's tables
    if not io_lib.is_file():
        raise ClockEdgeError(str(kit.missing(io_lib)))
    io = read(io_lib)
    check_units(io, io_lib)
    timing = pad_timing(io, io_lib)
    edges = {"io_lib": io_lib, "project_lib": Path(project_lib), "load_pf": LOAD_PF}
    for edge in EDGES:
        edges[f"pad_slew_{edge}_ns"], edges[f"{edge}_io_ns"] = edge_value(timing, io_lib, edge)
    if edges["pad_slew_rise_ns"] != edges["pad_slew_fall_ns"]:
        raise ClockEdgeError(f"{io_lib}: the first pad slews of rise_transition ({edges['pad_slew_rise_ns']} ns) "
                             f"and fall_transition ({edges['pad_slew_fall_ns']} ns) differ")
    edges["pad_slew_ns"] = edges["pad_slew_rise_ns"]

    # convert between slew thresholds
    # On a linear ramp the time between two thresholds is proportional to their distance.
    project = read(project_lib)
    for edge in EDGES:
        io_span, project_span = slew_span(io, io_lib, edge), slew_span(project, project_lib, edge)
        edges[f"thresholds_io_{edge}"], edges[f"thresholds_{edge}"] = io_span, project_span
        factor = (project_span[1] - project_span[0]) / (io_span[1] - io_span[0])
        edges[f"factor_{edge}"] = factor
        edges[f"{edge}_ns"] = edges[f"{edge}_io_ns"] * factor
    return edges


def kit_shown(path):
    """A kit file as $PDK_ROOT/..., a file of the repository relative to it, another file in full."""
    path = Path(path).resolve()
    root = Path(kit.kit_root()).resolve()
    return f"$PDK_ROOT/{path.relative_to(root)}" if path.is_relative_to(root) else shown(path)


def both(rise, fall):
    """One text for both edges when they agree, else each edge's."""
    return rise if rise == fall else f"{rise} rising, {fall} falling"


def sdc_text(edges):
    """The central block's SDC, with the pad's edges at the clock port."""
    spans = {key: both(*(f"{edges[f'{key}_{e}'][0]:g}-{edges[f'{key}_{e}'][1]:g} %" for e in EDGES))
             for key in ("thresholds_io", "thresholds")}
    factor = both(*(f"x {edges[f'factor_{e}']:.6g}" for e in EDGES))
    return f"""# Generated by `{COMMAND}` (inskew/clock_edge.py); do not edit.
# Central block constraints
current_design central

set clk_name clk
set clk_port_name clk
set clk_period 2.0
set clk_io_pct 0.2

set clk_port [get_ports $clk_port_name]
create_clock -name $clk_name -period $clk_period $clk_port

# the clock pad's edges
# The edges that the kit's {PAD_CELL} gives the core at {PAD_OUTPUT}, read from the typical io Liberty
# {kit_shown(edges['io_lib'])} at {edges['load_pf'] * 1000:g} fF and its first pad slew
# ({edges['pad_slew_ns']:g} ns), converted from its {spans['thresholds_io']} slew thresholds to the \
{spans['thresholds']} of Inskew's Liberty
# ({factor} for a ramp). They are the same at every corner, because one SDC serves all three.
set_input_transition -rise {edges['rise_ns']:.6g} [get_ports $clk_port_name]
set_input_transition -fall {edges['fall_ns']:.6g} [get_ports $clk_port_name]

# budget inputs and outputs at 20 % of the period
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr {{$clk_period * $clk_io_pct}}] -clock $clk_name $non_clock_inputs
set_output_delay [expr {{$clk_period * $clk_io_pct}}] -clock $clk_name [all_outputs]
"""


def main(argv=None):
    """Print the clock pad's edges; --write writes the central block's SDC, --check compares it."""
    parser = argparse.ArgumentParser(description=__doc__)
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--write", action="store_true", help=f"write {shown(SDC)}")
    action.add_argument("--check", action="store_true", help=f"exit 1 if {shown(SDC)} differs from its text")
    args = parser.parse_args(argv)
    try:
        edges = pad_edges()
    except ClockEdgeError as err:
        return kit.error_exit("clock_edge", err, 1)
    for edge in EDGES:
        print(f"clock_edge: {edge} {edges[f'{edge}_io_ns']:.6g} ns on the io Liberty's thresholds, "
              f"{edges[f'{edge}_ns']:.6g} ns on the project's (x {edges[f'factor_{edge}']:.6g})")
    text = sdc_text(edges)

    # write or compare the SDC
    if args.write:
        SDC.write_text(text)
        print(f"clock_edge: wrote {shown(SDC)}")
    elif args.check:
        if not SDC.is_file() or SDC.read_text() != text:
            print(f"clock_edge: {shown(SDC)} differs from its generated text; run `{COMMAND}`", file=sys.stderr)
            return 1
        print(f"clock_edge: {shown(SDC)} is up to date")
    return 0


if __name__ == "__main__":
    sys.exit(main())
