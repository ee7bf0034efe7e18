"""Study check set."""
import re
from pathlib import Path

from inskew import spice
from inskew.repo import ROOT
from inskew.study import bench, strength

REPORT = ROOT / "doc" / "study" / "pn-ratio.md"
HEADING = "## 7. Check set (CI)"
ROW = re.compile(r"^\|\s*([^|]+?)\s*\|\s*([-+0-9.eE]+)\s*\|\s*([^|]+?)\s*\|\s*([0-9.]+)\s*\|$")
DELAY = re.compile(r"^(rec|grid) s ([0-9.]+) g ([0-9]+) beta ([0-9.]+) (tpd_hl_y|tpd_lh_y)$")
STRENGTH = {"strength r (Ieff n/p)": "r", "strength r_idsat (Idsat n/p)": "r_idsat"}


class CheckError(Exception):
    """A check set that cannot be read or run, or a figure outside its tolerance."""


def committed(report=REPORT):
    """[(name, value, unit, tolerance %)] from the report's check-set table."""
    # find the table
    path = Path(report)
    if not path.is_file():
        raise CheckError(f"{path}: study report not found")
    text = path.read_text()
    if HEADING not in text:
        raise CheckError(f"{path}: no '{HEADING}' section")
    lines = text.split(HEADING, 1)[1].splitlines()
    table = [line for line in lines if line.startswith("|")]
    if len(table) < 3:
        raise CheckError(f"{path}: the check-set table has no rows")

    # read and check each row
    rows = []
    for line in table[2:]:
        m = ROW.match(line.strip())
        if not m:
            raise CheckError(f"{path}: check-set row not understood: {line.strip()!r}")
        name, value, unit, tol = m.group(1), float(m.group(2)), m.group(3), float(m.group(4))
        if name not in STRENGTH and not DELAY.match(name):
            raise CheckError(f"{path}: check {name!r} is neither a strength ratio nor a delay point")
        if not tol > 0:
            raise CheckError(f"{path}: check {name!r} has tolerance {tol}")
        rows.append((name, value, unit, tol))
    if not any(n in STRENGTH for n, *_ in rows) or not any(DELAY.match(n) for n, *_ in rows):
        raise CheckError(f"{path}: the check set needs a strength ratio and delays")
    return rows


def simulate(rows, build, workers=4):
    """Re-simulate every check of rows: {name: value}, delays in ps."""
    # measure the strength ratio
    got = {}
    if any(n in STRENGTH for n, *_ in rows):
        found = strength.measure(build)
        got.update({n: found[k] for n, k in STRENGTH.items()})

    # gather the delay points by (slew, g)
    points = {}  # (slew, g) -> {beta: [row names]}
    for name, *_ in rows:
        m = DELAY.match(name)
        if m:
            s, g, beta = float(m.group(2)), int(m.group(3)), float(m.group(4))
            points.setdefault((s, g), {}).setdefault(beta, []).append(name)

    # run one slew-set deck per (slew, g)
    jobs = []
    for (s, g), betas in sorted(points.items()):
        text, expected = bench.deck(s, g, [(f"p{k}", b) for k, b in enumerate(sorted(betas))])
        jobs.append((f"check_s{s:.4f}_g{g}".replace(".", "p"), text, expected))
    found = spice.run_many(jobs, build, workers=workers, parse=bench.parse)
    for (s, g), betas in sorted(points.items()):
        measured = found[f"check_s{s:.4f}_g{g}".replace(".", "p")]
        for k, b in enumerate(sorted(betas)):
            for name in betas[b]:
                got[name] = measured[f"p{k}"][DELAY.match(name).group(5)] * 1e12
    return got


def compare(rows, got):
    """Raise CheckError listing every check that is missing or outside its tolerance."""
    bad = []
    for name, value, _, tol in rows:
        if name not in got:
            bad.append(f"{name}: not simulated")
            continue
        off = 100 * abs(got[name] - value) / abs(value)
        if off > tol:
            bad.append(f"{name}: {got[name]:.4f} against {value:.4f} in the report, {off:.3f} % > {tol} %")
    if bad:
        raise CheckError("check set: " + "; ".join(bad))
    return True
