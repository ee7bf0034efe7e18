"""FO4 bench decks."""
import os
import re
import sys
import textwrap
from functools import lru_cache
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from inskew import cells
from inskew.kit import error_exit
from inskew.repo import ROOT, shown

PDK = "ihp-sg13g2"
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
FANOUT = 4
CHAIN = ("s1", "s2", "dut", "s3")  # two shaping stages, the device under test, the stage after it
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
KIT_OUTPUTS = {"Y": True, "X": False}  # a kit cell's output pin, and whether it inverts


class FO4Error(Exception):
    """A bench that cannot be written: a missing or garbled netlist, Liberty file or argument."""


def kit_path(*parts, pdk=PDK):
    """A path inside the kit under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FO4Error("PDK_ROOT is not set; it must name the folder that holds the kit")
    return Path(root, pdk, *parts)


def liberty_thresholds(lib=None):
    """The kit Liberty's delay and slew thresholds, {attribute: fraction of VDD}."""
    lib = Path(lib) if lib else kit_path("libs.ref", "sg13g2_stdcell", "lib", LIBERTY)
    if not lib.is_file():
        raise FO4Error(f"{lib}: Liberty file not found")
    return dict(_thresholds(str(lib.resolve())))


@lru_cache(maxsize=None)
def _thresholds(path):
    """The thresholds of a Liberty file, parsed once a process."""
    try:
        top = parse_liberty(Path(path).read_text(errors="replace"))
    except LibertyParserError as err:
        raise FO4Error(f"{path}: liberty-parser cannot parse the file: {err}") from None
    if top.group_name != "library":
        raise FO4Error(f"{path}: the top group is {top.group_name!r}, not a library")
    found = {}
    for name in THRESHOLDS + ("slew_derate_from_library",):
        values = top.get_attributes(name)  # the library group's own attributes, not its cells'
        if len(values) != 1:
            raise FO4Error(f"{path}: expected one '{name}' in the library group, found {len(values)}")
        if isinstance(values[0], bool) or not isinstance(values[0], (int, float)):
            raise FO4Error(f"{path}: {name} = {str(values[0])!r} is not a number")
        found[name] = float(values[0])
    if found.pop("slew_derate_from_library") != 1.0:
        raise FO4Error(f"{path}: slew_derate_from_library is not 1; the bench measures slews without derating")
    for name, pct in found.items():
        if not 0 < pct < 100:
            raise FO4Error(f"{path}: {name} = {pct} is not a percentage between 0 and 100")
        found[name] = pct / 100
    return found


def _record(cell):
    """The cell's record in cells/cells.toml, or None for a kit cell."""
    try:
        return cells.load().get(cell.lower())
    except cells.CellsError as err:
        raise FO4Error(str(err)) from err


def cell_pins(cell, ports):
    """(input, output, inverting) of a cell, from its record or, for a kit cell, its ports."""
    rec = _record(cell)
    if rec is None:
        outs = [p for p in KIT_OUTPUTS if p in ports]
        if len(outs) != 1 or "A" not in ports:
            raise FO4Error(f"{cell}: ports {ports}; a cell outside cells/cells.toml needs A and one of Y, X")
        return "A", outs[0], KIT_OUTPUTS[outs[0]]
    try:
        inverting = cells.inverting(rec)
    except cells.CellsError as err:
        raise FO4Error(f"{cell}: {err}") from err
    return cells.inputs(rec)[0], rec["output"], inverting


def cell_ports(netlist, cell):
    """Port names of the cell's .subckt in the netlist, in the netlist's order."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FO4Error(f"{netlist}: netlist not found")
    rec = _record(cell)
    try:
        ports = cells.subckt_ports(netlist, cell)
    except cells.CellsError as err:
        raise FO4Error(str(err)) from None
    upper = [p.upper() for p in ports]
    if rec is not None:
        if sorted(upper) != sorted(rec["ports"].split()):
            raise FO4Error(f"{netlist}: .subckt {cell} has ports {ports}; "
                           f"its record in cells/cells.toml has {rec['ports']!r}")
        return upper
    outs = [p for p in KIT_OUTPUTS if p in upper]
    if len(outs) != 1 or not all(p in upper for p in ("A", "VDD", "VSS")) or len(ports) != 4:
        raise FO4Error(f"{netlist}: .subckt {cell} has ports {ports}; the bench needs A, VDD, VSS and one of Y, X")
    return upper


def _width(value):
    """A width in um as a netlist value on the 10 nm grid."""
    if abs(value * 100 - round(value * 100)) > 1e-6 or value <= 0:
        raise FO4Error(f"width {value} um is not a positive multiple of 0.01 um")
    return f"{value:.2f}u"


def schematic_netlist(cell, row):
    """A schematic .subckt of an inverter or buffer sizing row."""
    length = _width(row.get("l", 0.13))
    if row["kind"] not in ("inv", "buf"):
        raise FO4Error(f"{cell}: kind {row['kind']!r} is neither inv nor buf")

    # take the record's ports, or a study cell's by its kind
    rec = _record(cell)
    if rec is None:
        inp, out = "A", "Y" if row["kind"] == "inv" else "X"
        ports = f"{out} A VDD VSS"
    else:
        inp, out, inverting = cell_pins(cell, rec["ports"].split())
        if rec["kind"] != row["kind"] or inverting != (row["kind"] == "inv"):
            raise FO4Error(f"{cell}: the sizing row's kind {row['kind']!r} does not fit its record in cells/cells.toml "
                           f"(kind {rec['kind']!r}, function {rec['function']!r})")
        ports = rec["ports"]

    # write a stage's devices, w the total of its fingers
    if row["kind"] == "inv":
        stages, nodes = [(row["ng"], row["wn"], row["wp"])], [(inp, out)]
    else:
        stages = [(row["ng1"], row["wn1"], row["wp1"]), (row["ng2"], row["wn2"], row["wp2"])]
        nodes = [(inp, "n1"), ("n1", out)]
    lines = [f"* {cell}: schematic netlist written from its sizing row by inskew.fo4", f".subckt {cell} {ports}"]
    for k, ((ng, wn, wp), (gate, drain)) in enumerate(zip(stages, nodes), 1):
        lines.append(f"XN{k} {drain} {gate} VSS VSS sg13_lv_nmos w={_width(wn)} l={length} ng={ng}")
        lines.append(f"XP{k} {drain} {gate} VDD VDD sg13_lv_pmos w={_width(wp)} l={length} ng={ng}")
    return "\n".join(lines + [".ends", ""])


def measure_names(out):
    """The FO4 bench's measure names for a cell whose output pin is out (Y or X)."""
    o = out.lower()
    return [f"tpd_lh_{o}", f"tpd_hl_{o}", "slew_in_r", "slew_in_f", f"slew_lh_{o}", f"slew_hl_{o}"]


def comment(text, width=110):
    """Text as SPICE comment lines, wrapped, a percent sign kept with its number."""
    lines = textwrap.wrap(text.replace(" %", "\0%"), width - 2, break_long_words=False, break_on_hyphens=False)
    return [f"* {line}".replace("\0", " ") for line in lines]


def deck(cell, netlist, corner="tt", vdd=1.2, temp=25, ramp=0.08, step=0.002, lib=None, signoff=False, slew=None):
    """(deck text, measure names) of the FO4 bench, or with slew (ns) the Liberty-style bench."""
    # check the corner and the numbers
    corners = kit_path("libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    if not corners.is_file():
        raise FO4Error(f"{corners}: model corner file not found")
    if not re.search(rf"^\.lib\s+mos_{re.escape(corner)}\s*$", corners.read_text(), re.MULTILINE | re.IGNORECASE):
        raise FO4Error(f"corner {corner!r}: no '.lib mos_{corner}' in {corners}")
    if not vdd > 0 or not ramp > 0 or not step > 0:
        raise FO4Error(f"vdd {vdd} V, ramp {ramp} ns and step {step} ns must be positive")

    # read the ports and thresholds
    netlist = Path(netlist).resolve()
    ports = cell_ports(netlist, cell)
    inp, out, inverting = cell_pins(cell, ports)
    th = liberty_thresholds(lib)
    o = out.lower()

    # Drive the Liberty-style bench's DUT straight from an ideal ramp, its slew between the Liberty's slew
    # thresholds on both edges. Its load stays the FO4 bench's.
    if slew is not None:
        span = th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]
        if signoff or not slew > 0:
            raise FO4Error(f"slew {slew!r}: the Liberty-style bench needs a positive slew and is no signoff bench")
        if span != th["slew_upper_threshold_pct_fall"] - th["slew_lower_threshold_pct_fall"]:
            raise FO4Error("the Liberty's rise and fall slew spans differ; one ramp cannot hold both edges' slew")
        ramp = slew / span
    stages = CHAIN if slew is None else CHAIN[2:]
    source = "in" if slew is None else "a"

    # build the chain and its loads
    def inst(name, a, y, vdd_node="vdd", vss_node="0"):
        pins = {inp: a, out: y, "VDD": vdd_node, "VSS": vss_node}
        return f"X{name} {' '.join(pins[p] for p in ports)} {cell}"

    chain_nodes = {"s1": ("in", "n_s1"), "s2": ("n_s1", "a"), "dut": ("a", o), "s3": (o, "n_s3")}
    loads = []
    for stage in stages:
        node = chain_nodes[stage][1]
        if stage != "dut":
            loads.append(f"* {stage}: input {chain_nodes[stage][0]}, output {node}")
            loads.append(inst(stage.upper(), *chain_nodes[stage]))
        sides = FANOUT if stage == "s3" else FANOUT - 1
        loads.append(f"* {'the DUT' if stage == 'dut' else stage} drives {FANOUT} cell inputs: "
                     + ("" if stage == "s3" else "the next chain stage and ")
                     + f"{sides} loads, each loading {FANOUT} terminal copies")
        for k in range(1, sides + 1):
            loads.append(inst(f"L_{stage}_{k}", node, f"l_{stage}_{k}"))
            for j in range(1, FANOUT + 1):
                loads.append(inst(f"T_{stage}_{k}_{j}", f"l_{stage}_{k}", f"t_{stage}_{k}_{j}"))

    # set the stimulus and the measure thresholds
    start, width = 0.1, 1.0
    fall = start + ramp + width
    tstop = fall + ramp + width

    # follow the corner's {vdd} on a signoff bench
    v = (lambda key: f"'{th[key]:.6g}*vdd'") if signoff else (lambda key: f"{th[key] * vdd:.6g}")
    supply = "{vdd}" if signoff else f"{vdd}"
    in_r, in_f = v("input_threshold_pct_rise"), v("input_threshold_pct_fall")
    out_r, out_f = v("output_threshold_pct_rise"), v("output_threshold_pct_fall")
    lo_r, hi_r = v("slew_lower_threshold_pct_rise"), v("slew_upper_threshold_pct_rise")
    lo_f, hi_f = v("slew_lower_threshold_pct_fall"), v("slew_upper_threshold_pct_fall")
    a_for_lh, a_for_hl = ("FALL", "RISE") if inverting else ("RISE", "FALL")
    val_lh = in_f if inverting else in_r
    val_hl = in_r if inverting else in_f
    names = measure_names(out)

    # write the header
    lib_name = Path(lib).name if lib else LIBERTY
    if slew is None:
        intro = (f"The DUT {cell} is measured on a true FO4 chain, the FO4 bench of the user guide (doc/guide.md), "
                 "section 3.1.")
        chain = ("An ideal ramp drives S1, S1 drives S2, and S2 drives the DUT, which drives S3. S1, S2 and the DUT "
                 "each drive the next chain stage and three loads, S3 drives four loads, and each load drives four "
                 "terminal copies. The shaping stages carry this load because an unloaded one would give the DUT a "
                 "fan-out-of-one input slew.")
    else:
        intro = (f"The DUT {cell} is measured on an ideal ramp with the FO4 chain's load, the Liberty-style bench of "
                 "the user guide (doc/guide.md), section 3.2.")
        chain = (f"An ideal ramp of {slew:.6g} ns between the slew thresholds, on both edges, drives the DUT. The DUT "
                 "drives S3 and three loads, S3 drives four loads, and each load drives four terminal copies, as on "
                 "the FO4 bench.")
    header = comment(f"{intro} Delays are taken 50 % to 50 % and named by the output edge ({names[0]} as output "
                     f"{out} rises, {names[1]} as it falls). Slews are taken 20 % to 80 % at the DUT input (slew_in_r "
                     f"rising, slew_in_f falling) and output ({names[4]}, {names[5]}). The thresholds are the kit "
                     f"Liberty's ({lib_name}).")
    header += comment(chain)
    header.append("* The DUT supplies come through zero-volt sources VDUT_VDD and VDUT_VSS.")

    # leave the models, temperature and cell to signoff, which also reads mismatch_pct
    if signoff:
        header.append("* mismatch_pct = (t_LH - t_HL) / ((t_LH + t_HL) / 2), in %.")
        models = (f"* signoff supplies the corner's models and temperature and the extracted {cell}\n"
                  f"* (its ports, in order: {' '.join(ports)})")
        title, extra = f"FO4 bench: {cell}, signoff's corners", f"""
.measure tran mismatch_pct param='200*({names[0]}-{names[1]})/({names[0]}+{names[1]})'"""
    else:
        header.append(f"* Cell netlist: {netlist}")
        models = f'.lib cornerMOSlv.lib mos_{corner}\n.include "{netlist}"\n.temp {temp}'
        bench = "FO4 bench" if slew is None else f"Liberty-style bench at {slew:.6g} ns slew"
        title, extra = f"{bench}: {cell}, corner {corner}, {vdd} V, {temp} C", ""

    # write the deck
    text = f"""{title}
{chr(10).join(header)}

* --- models
{models}

* --- supplies
VDD vdd 0 {supply}
VDUT_VDD vdd vdd_dut 0
VDUT_VSS vss_dut 0 0

* --- stimulus: ideal ramp, {ramp:.6g} ns 0 % to 100 %, rising at {start} ns and falling at {fall:.6g} ns
VIN {source} 0 PULSE(0 {supply} {start}n {ramp:.6g}n {ramp:.6g}n {width}n {2 * tstop:.6g}n)

* --- device
{inst("DUT", "a", o, "vdd_dut", "vss_dut")}

* --- loads
{chr(10).join(loads)}

* --- analysis and measures
.tran {step * 1000:.6g}p {tstop:.6g}n
.save v(a) v({o})
.measure tran {names[0]} TRIG v(a) VAL={val_lh} {a_for_lh}=1 TARG v({o}) VAL={out_r} RISE=1
.measure tran {names[1]} TRIG v(a) VAL={val_hl} {a_for_hl}=1 TARG v({o}) VAL={out_f} FALL=1
.measure tran slew_in_r TRIG v(a) VAL={lo_r} RISE=1 TARG v(a) VAL={hi_r} RISE=1
.measure tran slew_in_f TRIG v(a) VAL={hi_f} FALL=1 TARG v(a) VAL={lo_f} FALL=1
.measure tran {names[4]} TRIG v({o}) VAL={lo_r} RISE=1 TARG v({o}) VAL={hi_r} RISE=1
.measure tran {names[5]} TRIG v({o}) VAL={hi_f} FALL=1 TARG v({o}) VAL={lo_f} FALL=1{extra}
.end
"""
    return text, names


def mismatch_pct(t_lh, t_hl):
    """Signed rise-fall mismatch (t_LH - t_HL) / ((t_LH + t_HL) / 2) in %."""
    for name, t in (("t_LH", t_lh), ("t_HL", t_hl)):
        if isinstance(t, bool) or not isinstance(t, (int, float)) or not t > 0:
            raise FO4Error(f"{name} = {t!r}: a delay must be a positive number")
    return 100 * (t_lh - t_hl) / ((t_lh + t_hl) / 2)


def figures(measures, out):
    """FO4 figures in ps and %: t_lh, t_hl, average, mismatch, input and output slews."""
    o = out.lower()
    t_lh, t_hl = measures[f"tpd_lh_{o}"], measures[f"tpd_hl_{o}"]
    return {"t_lh_ps": t_lh * 1e12, "t_hl_ps": t_hl * 1e12, "avg_ps": (t_lh + t_hl) / 2 * 1e12,
            "mismatch_pct": mismatch_pct(t_lh, t_hl),
            "slew_in_r_ps": measures["slew_in_r"] * 1e12, "slew_in_f_ps": measures["slew_in_f"] * 1e12,
            "slew_lh_ps": measures[f"slew_lh_{o}"] * 1e12, "slew_hl_ps": measures[f"slew_hl_{o}"] * 1e12}


def bench_text(cell, netlist):
    """The committed signoff bench: the signoff deck with a line saying how it was generated."""
    text, _ = deck(cell, netlist, signoff=True)
    title, rest = text.split("\n", 1)
    return f"{title}\n* Generated by `python -m inskew.fo4 {cell}` (inskew/fo4.py); do not edit.\n{rest}"


def main(argv=None):
    """Write benches/fo4_CELL.sp for each cell named, its ports from build/netlist/CELL.spice."""
    names = sys.argv[1:] if argv is None else argv
    if names in (["-h"], ["--help"]):
        print("usage: python -m inskew.fo4 CELL [CELL...]")
        return 0
    if not names:
        print("usage: python -m inskew.fo4 CELL [CELL...]", file=sys.stderr)
        return 2
    for cell in names:
        try:
            text = bench_text(cell, ROOT / "build" / "netlist" / f"{cell}.spice")
        except FO4Error as err:
            return error_exit("fo4", err, 1)
        out = ROOT / "benches" / f"fo4_{cell}.sp"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        print(f"fo4: wrote {shown(out)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
