"""Strength ratio of the lv devices."""
import math

from inskew import spice

VDD, TEMP, CORNER = 1.2, 25, "tt"
W, L = 1.0, 0.13  # um
DEVICES = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
# bias points (Vgs, Vds) as fractions of VDD: Idsat, and the two halves of Ieff
BIAS = {"idsat": (1.0, 1.0), "ih": (1.0, 0.5), "il": (0.5, 1.0)}


class StrengthError(Exception):
    """Currents that cannot give a strength ratio: missing, not positive."""


def names():
    """Measure names: idsat_n, ih_n, il_n and the same for p."""
    return [f"{b}_{d}" for d in DEVICES for b in BIAS]


def deck(vdd=VDD, temp=TEMP, corner=CORNER, w=W, l=L):
    """Operating-point deck of one device per bias point."""
    # bias one device per point
    lines = []
    for d, model in DEVICES.items():
        for b, (gs, ds) in BIAS.items():
            vg, vd = gs * vdd, ds * vdd
            if d == "n":
                lines += [f"VG_{b}_{d} g_{b}_{d} 0 {vg:.6g}", f"VD_{b}_{d} d_{b}_{d} 0 {vd:.6g}",
                          f"X{b}_{d} d_{b}_{d} g_{b}_{d} 0 0 {model} w={w:.6g}u l={l:.6g}u ng=1"]
            else:  # source and bulk at VDD; gate and drain below it by Vgs and Vds
                lines += [f"VG_{b}_{d} g_{b}_{d} 0 {vdd - vg:.6g}", f"VD_{b}_{d} d_{b}_{d} 0 {vdd - vd:.6g}",
                          f"X{b}_{d} d_{b}_{d} g_{b}_{d} vdd vdd {model} w={w:.6g}u l={l:.6g}u ng=1"]

    # read each current through its own drain source
    prints = "\n".join(f"let {n} = abs(i(vd_{n}))\nprint {n}" for n in names())
    return f"""Strength ratio: drain currents of sg13_lv_nmos and sg13_lv_pmos
* Measures, at W {w} um, L {l} um, corner {corner}, {vdd} V, {temp} C:
* idsat_D (Vgs = Vds = VDD), ih_D (Vgs = VDD, Vds = VDD/2), il_D (Vgs = VDD/2, Vds = VDD), in A, for D = n, p.
* Each current is read through the device's own drain source; magnitudes.

* --- models
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}

* --- supplies
VDD vdd 0 {vdd}

* --- devices and their bias
{chr(10).join(lines)}

* --- analysis and measures
.control
op
{prints}
quit
.endc
.end
"""


def second_deck(vdd=VDD, temp=TEMP, corner=CORNER, w=W, l=L, ng=2):
    """DC sweeps of Vds on devices of ng fingers of width w, read per um."""
    total = w * ng

    # sweep Vds at each Vgs and read the currents
    blocks = []
    for d, model in DEVICES.items():
        for gs in (1.0, 0.5):
            vg = gs * vdd if d == "n" else vdd - gs * vdd
            blocks.append(f"alter vgs_{d} dc = {vg:.6g}\ndc vds_{d} 0 {vdd} {vdd / 120:.6g}")
            at = [(f"idsat_{d}", 1.0), (f"ih_{d}", 0.5)] if gs == 1.0 else [(f"il_{d}", 1.0)]
            for name, ds in at:
                vd = ds * vdd if d == "n" else vdd - ds * vdd
                blocks.append(f"meas dc {name}_raw find i(vds_{d}) at={vd:.6g}\n"
                              f"let {name} = abs({name}_raw) / {total:.6g}\nprint {name}")
        blocks.append("destroy all")
    return f"""Strength ratio, second reading: DC sweeps of {ng}-finger devices
* Measures the same currents as the operating-point deck (idsat_D, ih_D, il_D, D = n, p), in A per um of width,
* from DC sweeps of Vds on sg13_lv_nmos and sg13_lv_pmos of {ng} fingers of {w} um, L {l} um, corner {corner},
* {vdd} V, {temp} C: a second simulation of the strength ratio.

* --- models
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}

* --- supplies
VDD vdd 0 {vdd}
VGS_N gn 0 {vdd}
VDS_N dn 0 {vdd}
VGS_P gp 0 0
VDS_P dp 0 0

* --- devices
* the kit's w is the total width of all fingers
XN dn gn 0 0 sg13_lv_nmos w={total:.6g}u l={l:.6g}u ng={ng}
XP dp gp vdd vdd sg13_lv_pmos w={total:.6g}u l={l:.6g}u ng={ng}

* --- analysis and measures
.control
{chr(10).join(blocks)}
quit
.endc
.end
"""


def ratios(currents):
    """Idsat and Ieff of each device (A), their n/p ratios, sqrt(r) and r."""
    # check the six currents
    for name in names():
        value = currents.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise StrengthError(f"current {name} = {value!r}: must be a positive number")

    # form the ratios
    ieff = {d: (currents[f"ih_{d}"] + currents[f"il_{d}"]) / 2 for d in DEVICES}
    idsat = {d: currents[f"idsat_{d}"] for d in DEVICES}
    r = ieff["n"] / ieff["p"]
    return {**{name: currents[name] for name in names()}, "ieff_n": ieff["n"], "ieff_p": ieff["p"],
            "r_idsat": idsat["n"] / idsat["p"], "r": r, "beta_opt": math.sqrt(r), "beta_eq": r}


def measure(build, second=False):
    """Run the deck, or the second reading, in build/strength[2]; return ratios()."""
    text = second_deck() if second else deck()
    found = spice.run(text, names(), build, "strength2" if second else "strength")
    return ratios(found)
