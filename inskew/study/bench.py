"""Slew-set bench."""
import re

from inskew import fo4, spice

WTOT = 1.86        # um, Wn + Wp of the DUT and every copy (the kit inv_1's gate width)
L = 0.13           # um
LOAD_FANOUT = 4    # each of the g copies drives this many terminal copies
VDD, TEMP, CORNER = 1.2, 25, "tt"
STEP_PS = 1.0      # transient step and largest step, ps
MEASURES = ("tpd_hl_y", "tpd_lh_y", "slew_in_r", "slew_in_f")
MAX_POINTS = 64    # ratios one deck may run
VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")


# derive from SpiceError so that run_many gathers it with the other runs' failures
class StudyError(spice.SpiceError):
    """A study run that did not give every measure of every point as a number."""


def points(betas):
    """Named points [(name, beta)]: b140 for beta 1.40."""
    named = []
    for beta in betas:
        if not 0.2 <= beta <= 9.99:
            raise StudyError(f"beta {beta!r} outside 0.2 to 9.99")
        named.append((f"b{round(beta * 100):03d}", beta))
    return named


def timing(slew_ns, g, slew_f_ns=None):
    """Ramp timing in ns: (start, rise, fall, width, stop)."""
    # stretch each slew to its ramp's 0 % to 100 % time
    th = fo4.liberty_thresholds()
    span = th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]
    rise, fall = slew_ns / span, (slew_f_ns or slew_ns) / span

    # let the output settle before the opposite edge, longer under a larger load
    start = 0.05
    width = max(rise, fall) + 0.3 + 0.06 * g
    return start, rise, fall, width, start + rise + fall + 2 * width


def deck(slew_ns, g, named, vdd=VDD, temp=TEMP, corner=CORNER, step_ps=STEP_PS, reltol=None, slew_f_ns=None):
    """The deck of one (slew, g) over named points [(name, beta)]; returns (text, {name: [measures]})."""
    # check the arguments
    if slew_f_ns is not None and not slew_f_ns > 0:
        raise StudyError(f"falling slew {slew_f_ns!r} ns must be positive")
    if not slew_ns > 0 or not (isinstance(g, int) and 1 <= g <= 20):
        raise StudyError(f"slew {slew_ns!r} ns must be positive and g {g!r} a whole number 1 to 20")
    if not named or len(named) > MAX_POINTS:
        raise StudyError(f"{len(named)} ratios in one deck; 1 to {MAX_POINTS} allowed")
    names = [name for name, _ in named]
    if len(set(names)) != len(names) or not all(re.fullmatch(r"[a-z][a-z0-9]*", n) for n in names):
        raise StudyError(f"point names {names} repeat or are not lower-case letters and digits")
    if not all(0.2 <= beta <= 9.99 for _, beta in named):
        raise StudyError(f"a ratio of {named} lies outside 0.2 to 9.99")

    # read the kit's thresholds
    th = fo4.liberty_thresholds()
    if th["slew_upper_threshold_pct_rise"] != th["slew_upper_threshold_pct_fall"] or \
            th["slew_lower_threshold_pct_rise"] != th["slew_lower_threshold_pct_fall"]:
        raise StudyError("the kit Liberty's rise and fall slew thresholds differ; one ramp cannot meet both")

    # time the ramp, with slew_f_ns a falling edge of its own
    start, rise, fall, width, stop = timing(slew_ns, g, slew_f_ns)
    slews = f"{slew_ns:.6g} ns" + (f" rising, {slew_f_ns:.6g} ns falling" if slew_f_ns else "")
    v = lambda key: f"{th[key] * vdd:.6g}"

    # place the loads
    loads = []
    for k in range(1, g + 1):
        loads.append(f"XL{k} y l{k} vdd 0 inv")
        loads += [f"XT{k}_{j} l{k} t{k}_{j} vdd 0 inv" for j in range(1, LOAD_FANOUT + 1)]

    # run every point in one .control loop
    blocks = []
    for point, beta in named:
        blocks.append(f"""echo "study point {point}"
alterparam beta={beta:.6g}
reset
tran {step_ps:.6g}p {stop:.6g}n 0 {step_ps:.6g}p
meas tran tpd_hl_y TRIG v(a) VAL={v('input_threshold_pct_rise')} RISE=1 TARG v(y) VAL={v('output_threshold_pct_fall')} FALL=1
meas tran tpd_lh_y TRIG v(a) VAL={v('input_threshold_pct_fall')} FALL=1 TARG v(y) VAL={v('output_threshold_pct_rise')} RISE=1
meas tran slew_in_r TRIG v(a) VAL={v('slew_lower_threshold_pct_rise')} RISE=1 TARG v(a) VAL={v('slew_upper_threshold_pct_rise')} RISE=1
meas tran slew_in_f TRIG v(a) VAL={v('slew_upper_threshold_pct_fall')} FALL=1 TARG v(a) VAL={v('slew_lower_threshold_pct_fall')} FALL=1
""" + "\n".join(f'echo "{m}_{point} = $&{m}"' for m in MEASURES) + "\ndestroy all")

    # write the deck
    options = f".options reltol={reltol:.6g}\n" if reltol else ""
    text = f"""Slew-set bench: DUT inverter at slew {slews}, gain {g}, {len(named)} ratios
* Measures, for each beta = Wp/Wn with Wn + Wp = {WTOT} um (the DUT and every copy), tpd_hl_y (output Y falls,
* input rising) and tpd_lh_y (output Y rises, input falling), 50 % to 50 % at the kit Liberty's thresholds, and
* the input slews slew_in_r and slew_in_f (20 % to 80 %) as set. An ideal ramp of that 20 % to 80 % slew drives
* the DUT, which drives {g} copies of itself, each loaded by {LOAD_FANOUT} copies. Corner {corner}, {vdd} V, {temp} C;
* step {step_ps:.6g} ps{'; reltol ' + f'{reltol:.6g}' if reltol else ''}.
* Each point prints "study point POINT" and then its four measures as NAME_POINT = value.

* --- models
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
{options}.param beta=1.4 wtot={WTOT}
.param wn={{wtot/(1+beta)}} wp={{wtot*beta/(1+beta)}}
.subckt inv a y vdd vss
XN y a vss vss sg13_lv_nmos w={{wn*1u}} l={L}u ng=1
XP y a vdd vdd sg13_lv_pmos w={{wp*1u}} l={L}u ng=1
.ends

* --- supplies
VDD vdd 0 {vdd}

* --- stimulus: ramp 0 % to 100 % in {rise:.6g} ns rising at {start} ns, in {fall:.6g} ns falling at {start + rise + width:.6g} ns
VIN a 0 PULSE(0 {vdd} {start}n {rise:.6g}n {fall:.6g}n {width:.6g}n {2 * stop:.6g}n)

* --- device
XDUT a y vdd 0 inv

* --- loads
{chr(10).join(loads)}

* --- analysis and measures
.control
{chr(10).join(blocks)}
quit
.endc
.end
"""
    return text, {p: [f"{m}_{p}" for m in MEASURES] for p in names}


def parse(text, expected, where):
    """{point: {measure: float}} from a run's output, every value positive."""
    found = spice.parse_points(text, expected, where, "study", VALUE, StudyError)
    for point, values in found.items():
        for name, value in values.items():
            if not value > 0:
                raise StudyError(f"{where}: point {point}: {name} = {value!r} is not positive")
    return {point: {n.rsplit("_", 1)[0]: v for n, v in values.items()} for point, values in found.items()}
