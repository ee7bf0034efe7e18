"""P/N study simulations."""
import datetime
import os
import time

from inskew import fo4, spice
from inskew.repo import ROOT, commit
from inskew.study import bench, model, strength

BUILD = ROOT / "build" / "study"
SLEWS = (0.0186, 0.05, 0.0966, 0.13, 0.174, 0.25, 0.3294)  # ns, 20 % to 80 %
GAINS = tuple(range(1, 11))
BETAS = tuple(round(1.0 + 0.1 * k, 2) for k in range(31))   # 1.0 to 4.0
WINDOW, GRID = 0.3, 0.05                                     # direct sweep: +-WINDOW on a GRID step
REC_GAIN = 4
FO4_BETAS = tuple(round(1.0 + 0.1 * k, 2) for k in range(21))  # self-driven and Liberty-style sweeps, 1.0 to 3.0
FO4_CELL = "stdy_inv"
# isk_inv_1 drawn and extracted, 1.0 to 2.0 only, because its PMOS finger reaches the layout's 1.24 um limit at 2.0
EXT_BETAS = tuple(round(1.0 + 0.1 * k, 2) for k in range(11))
FINE_STEP_PS, FINE_RELTOL = 0.5, 1e-4                         # the resolution re-run
MAX_WORKERS = 8


def planned_runs(slews):
    """The ngspice runs of a study over this many slews."""
    return 2 + 3 * len(FO4_BETAS) + len(EXT_BETAS) + 2 * len(GAINS) * slews + 1


def slew_label(s):
    """A slew in ns as a label: 60.6 ps."""
    return f"{s * 1000:.1f} ps"


def inverter_row(beta, total=bench.WTOT, ng=1):
    """An inverter row at ratio beta, Wn + Wp = total a finger, widths on the 10 nm grid."""
    wn = round(total / (1 + beta), 2)
    return {"kind": "inv", "ng": ng, "wn": round(wn * ng, 2), "wp": round((total - wn) * ng, 2), "l": bench.L}


def window(beta_fit):
    """Direct-sweep ratios: the 0.05 grid from WINDOW below to WINDOW above beta_fit's nearest grid point."""
    centre = round(beta_fit / GRID) * GRID
    steps = round(WINDOW / GRID)
    return [round(centre + GRID * k, 2) for k in range(-steps, steps + 1)]


def slew_key(s):
    """A run-name piece for a slew in ns: s0p0966."""
    return "s" + f"{s:.4f}".replace(".", "p")


def fo4_sweeps(build, workers, progress, s_lib=None):
    """Self-driven FO4 runs, or with s_lib Liberty-style runs, of a 1.86 um inverter at FO4_BETAS."""
    netlists = build / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)

    # write a netlist and a deck per ratio
    jobs, rows, labels = [], {}, {}
    for beta in FO4_BETAS:
        row = inverter_row(beta)
        path = netlists / f"{FO4_CELL}_b{round(beta * 100):03d}.spice"
        path.write_text(fo4.schematic_netlist(FO4_CELL, row))
        text, names = fo4.deck(FO4_CELL, path, slew=s_lib)
        name = f"{'lib' if s_lib else 'fo4'}_b{round(beta * 100):03d}"
        jobs.append((name, text, names))
        rows[name] = row
        labels[name] = f"{'Liberty-style' if s_lib else 'FO4'} beta {beta:.2f}"

    # run them and read the figures
    found = spice.run_many(jobs, build / "runs", workers=workers, done=progress.hook(labels))
    out = []
    for name, row in rows.items():
        fig = fo4.figures(found[name], "Y")
        out.append(dict(fig, beta=row["wp"] / row["wn"], wn=row["wn"], wp=row["wp"]))
    return out


def extracted_fo4(build, workers, progress):
    """Self-driven FO4 runs of isk_inv_1 drawn at EXT_BETAS and extracted by signoff (inskew.extract)."""
    from inskew import extract

    # draw and extract every ratio
    cands = [(f"inv1_b{round(b * 100):03d}", "isk_inv_1", inverter_row(b)) for b in EXT_BETAS]
    nets = extract.extract(cands, build / "extracted", min(workers, 4))
    progress.say(f"isk_inv_1 extracted at {len(cands)} ratios")

    # run the FO4 bench on each
    jobs, labels = [], {}
    for (name, cell, _), beta in zip(cands, EXT_BETAS):
        text, names = fo4.deck(cell, nets[name])
        jobs.append((f"ext_{name}", text, names))
        labels[f"ext_{name}"] = f"extracted FO4 beta {beta:.2f}"
    found = spice.run_many(jobs, build / "runs", workers=workers, done=progress.hook(labels))
    out = []
    for name, _, row in cands:
        fig = fo4.figures(found[f"ext_{name}"], "Y")
        out.append(dict(fig, beta=row["wp"] / row["wn"], wn=row["wn"], wp=row["wp"]))
    return out


def own_slews(build, workers, progress, chain):
    """The slew-set bench at REC_GAIN, its ramp at the self-driven chain's own input slews at each ratio."""
    jobs, labels = [], {}
    for k, p in enumerate(chain):
        text, expected = bench.deck(p["slew_in_r_ps"] / 1000, REC_GAIN, [("p", p["beta"])],
                                    slew_f_ns=p["slew_in_f_ps"] / 1000)
        jobs.append((f"own_{k:02d}", text, expected))
        labels[f"own_{k:02d}"] = f"own slews beta {p['beta']:.2f}"
    found = spice.run_many(jobs, build / "runs", workers=workers, parse=bench.parse, done=progress.hook(labels))
    out = []
    for k, p in enumerate(chain):
        m = found[f"own_{k:02d}"]["p"]
        out.append({"beta": p["beta"], "t_lh_ps": m["tpd_lh_y"] * 1e12, "t_hl_ps": m["tpd_hl_y"] * 1e12,
                    "slew_in_r_ps": m["slew_in_r"] * 1e12, "slew_in_f_ps": m["slew_in_f"] * 1e12})
    return out


def interpolate(xs, ys, x):
    """Linear interpolation of ys over ascending xs at x (inside the range)."""
    pairs = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(f"{x} outside {pairs[0][0]} to {pairs[-1][0]}")


def grid_runs(build, workers, progress, slews):
    """Slew-set runs over every slew, gain and BETAS: {(slew, g): {point: measures}}."""
    jobs, keys, labels = [], {}, {}
    for s in slews:
        for g in GAINS:
            text, expected = bench.deck(s, g, bench.points(BETAS))
            name = f"grid_{slew_key(s)}_g{g:02d}"
            jobs.append((name, text, expected))
            keys[name] = (s, g)
            labels[name] = f"grid slew {slew_label(s)} g {g}"
    found = spice.run_many(jobs, build / "runs", workers=workers, parse=bench.parse, done=progress.hook(labels))
    return {keys[n]: found[n] for n in keys}


def sweep_points(beta_fit, beta_rec, fallback):
    """Named points of one direct sweep: the window, the fitted beta and the recommended beta."""
    centre = beta_fit if beta_fit is not None else fallback
    named = bench.points(window(centre))
    if beta_fit is not None:
        named.append(("fit", beta_fit))
    named.append(("rec", beta_rec))
    return named


def sweep_runs(build, workers, progress, plan, step_ps=bench.STEP_PS, reltol=None, tag="sweep"):
    """Direct-sweep runs of plan {(slew, g): named points}: {(slew, g): {point: measures}}."""
    jobs, keys, labels = [], {}, {}
    for (s, g), named in plan.items():
        text, expected = bench.deck(s, g, named, step_ps=step_ps, reltol=reltol)
        name = f"{tag}_{slew_key(s)}_g{g:02d}"
        jobs.append((name, text, expected))
        keys[name] = (s, g)
        labels[name] = f"{tag} slew {slew_label(s)} g {g}"
    found = spice.run_many(jobs, build / "runs", workers=workers, parse=bench.parse, done=progress.hook(labels))
    return {keys[n]: found[n] for n in keys}


def fits(grid, slews):
    """Per slew and edge, the model fit over every gain and ratio (delays in ps)."""
    out = {}
    for s in slews:
        for edge, key in (("hl", "tpd_hl_y"), ("lh", "tpd_lh_y")):
            pts = [(beta, g, grid[(s, g)][p][key] * 1e12) for g in GAINS for p, beta in bench.points(BETAS)]
            out[(s, edge)] = model.fit(edge, pts)
    return out


def simulate(workers):
    """Every simulation of the study; returns the results dict that report.py reads."""
    build = BUILD
    at = commit()  # the code the run starts from
    progress = spice.Progress("study", planned_runs(len(set(SLEWS)) + 1))  # the FO4 slew counted as a new one until it is known
    transients = 0

    # measure the strength ratio twice
    res = {"strength": strength.measure(build)}
    progress.done("strength ratio")
    res["strength2"] = strength.measure(build, second=True)
    progress.done("strength ratio, second reading")

    # read the FO4 bench's input slew at sqrt(r)
    res["fo4"] = fo4_sweeps(build, workers, progress)
    transients += len(FO4_BETAS)
    betas = [p["beta"] for p in res["fo4"]]
    mean_slew = [(p["slew_in_r_ps"] + p["slew_in_f_ps"]) / 2 for p in res["fo4"]]
    s_fo4 = round(interpolate(betas, mean_slew, res["strength"]["beta_opt"]) / 1000, 4)  # ns, 0.1 ps
    res["s_fo4"] = s_fo4
    slews = sorted(set(SLEWS) | {s_fo4})
    res["slews"] = slews
    progress.total = planned_runs(len(slews))

    # fit the model over the grid
    grid = grid_runs(build, workers, progress, slews)
    transients += len(grid) * len(BETAS)
    fitted = fits(grid, slews)
    a, b = fitted[(s_fo4, "hl")]["coef"], fitted[(s_fo4, "lh")]["coef"]
    beta_rec_fit, kind = model.stationary(a, b, REC_GAIN)
    if beta_rec_fit is None or kind != "minimum":
        raise SystemExit(f"study: no fitted minimum at g {REC_GAIN} and the FO4 slew {s_fo4} ns: {kind}")

    # solve for the optimum at every point
    stat = {}
    for s in slews:
        for g in GAINS:
            stat[(s, g)] = model.stationary(fitted[(s, "hl")]["coef"], fitted[(s, "lh")]["coef"], g)

    # sweep around each fitted optimum
    plan = {}
    for (s, g), (beta, kind) in stat.items():
        fit_beta = beta if kind == "minimum" else None
        plan[(s, g)] = sweep_points(fit_beta, beta_rec_fit, res["strength"]["beta_opt"])
    sweeps = sweep_runs(build, workers, progress, plan)
    transients += sum(len(v) for v in plan.values())

    # re-run the recommendation point finer
    fine_plan = {(s_fo4, REC_GAIN): plan[(s_fo4, REC_GAIN)]}
    fine = sweep_runs(build, workers, progress, fine_plan, FINE_STEP_PS, FINE_RELTOL, "fine")
    transients += len(fine_plan[(s_fo4, REC_GAIN)])

    # compare the benches
    res["lib"] = fo4_sweeps(build, workers, progress, s_lib=s_fo4)
    transients += len(FO4_BETAS)
    res["own"] = own_slews(build, workers, progress, res["fo4"])
    transients += len(FO4_BETAS)
    res["fo4_ext"] = extracted_fo4(build, workers, progress)
    transients += len(EXT_BETAS)

    # gather the results
    key = lambda k: f"{k[0]:.4f}/{k[1]}"
    res["grid"] = {key(k): v for k, v in grid.items()}
    res["fits"] = {f"{s:.4f}/{e}": v for (s, e), v in fitted.items()}
    res["stationary"] = {key(k): list(v) for k, v in stat.items()}
    res["plan"] = {key(k): v for k, v in plan.items()}
    res["sweeps"] = {key(k): v for k, v in sweeps.items()}
    res["fine"] = {key(k): v for k, v in fine.items()}
    res["beta_rec_fit"] = beta_rec_fit
    seconds = time.monotonic() - progress.start
    res["run"] = {"date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"),
                  "commit": at, "ngspice": spice.version(), "cores": os.cpu_count(), "workers": workers,
                  "runs": progress.count, "transients": transients, "seconds": round(seconds)}
    return res
