"""P/N study report."""
from inskew import fo4, match, sizing, template
from inskew.layout import row as layout_row
from inskew.repo import ROOT, shown
from inskew.study import bench, model, run, strength

DOCS = ROOT / "doc" / "study"
REPORT = DOCS / "pn-ratio.md"
POINTS = DOCS / "pn-ratio-points.md"
PLOTS = ("delay-vs-beta.png", "beta-opt-vs-gain.png")
PLOT_LIMIT = 100_000  # bytes
INV_TOTAL = bench.WTOT  # um per finger, Wn + Wp of the kit inv_1
CHECK_SLEW_GAIN_BETA = ((0.0186, 1, 1.4), (0.0966, 4, 2.0), (0.3294, 10, 3.0))  # three fixed sweep points
CHECK_TOL_PCT = 0.5  # a check-set delay may move this much (%) against the committed report
CHECK_TOL_R_PCT = 0.2  # the strength ratio's tolerance (%)
NARROW_HI = 2.0  # the narrow fit's largest ratio
NO_CROSSING = "none (the edges do not cross in the sweep)"
NUMBER_WORDS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten", "eleven", "twelve")


def key(s, g):
    """The results' key of a (slew, g) point."""
    return f"{s:.4f}/{g}"


def avg_ps(m):
    """Average delay of one point's measures, ps."""
    return (m["tpd_hl_y"] + m["tpd_lh_y"]) / 2 * 1e12


def analyse(res):
    """Fitted and swept optimum and costs per (slew, g), the resolution and the recommendation."""
    slews, s_fo4 = res["slews"], res["s_fo4"]

    # take the resolution from the finer re-run
    fine_key = key(s_fo4, run.REC_GAIN)
    coarse, fine = res["sweeps"][fine_key], res["fine"][fine_key]
    resolution = max(abs(avg_ps(coarse[p]) - avg_ps(fine[p])) for p in fine)

    # cost the fitted and recommended beta at every point
    points = {}
    for s in slews:
        for g in run.GAINS:
            k = key(s, g)
            beta_fit, kind = res["stationary"][k]
            plan = dict((name, beta) for name, beta in res["plan"][k])
            sw = res["sweeps"][k]
            grid = sorted((beta, avg_ps(sw[name])) for name, beta in plan.items() if name.startswith("b"))
            top = model.vertex([b for b, _ in grid], [t for _, t in grid])
            least = model.least([b for b, _ in grid], [t for _, t in grid])
            row = {"slew": s, "g": g, "beta_fit": beta_fit, "kind": kind, "vertex": top, "least": least,
                   "window": (grid[0][0], grid[-1][0])}
            if "fit" in sw:
                row["cost_fit_ps"] = avg_ps(sw["fit"]) - top["delay"]
                row["cost_fit_pct"] = 100 * row["cost_fit_ps"] / top["delay"]
                row["miss"] = row["cost_fit_ps"] > resolution
            row["cost_rec_ps"] = avg_ps(sw["rec"]) - top["delay"]
            row["cost_rec_pct"] = 100 * row["cost_rec_ps"] / top["delay"]
            points[k] = row

    # recommend the fitted optimum unless it misses
    rec_point = points[fine_key]
    fine_top = model.vertex(*zip(*sorted((b, avg_ps(fine[n])) for n, b in res["plan"][fine_key] if n.startswith("b"))))
    if rec_point.get("miss"):
        beta_rec, source = rec_point["vertex"]["beta"], "the swept optimum (the fitted one misses here)"
    else:
        beta_rec, source = res["beta_rec_fit"], "the fitted optimum (equation 10), within the resolution of the swept one"
    return {"points": points, "resolution": resolution, "fine_vertex": fine_top, "beta_rec": beta_rec,
            "rec_source": source}


def equal_edges(res):
    """The equal-edge beta of each bench, with the inputs' slews there (ps)."""
    s_fo4 = res["s_fo4"]
    out = []
    for s in res["slews"]:
        pts = res["grid"][key(s, run.REC_GAIN)]
        betas = [b for _, b in bench.points(run.BETAS)]
        lh = [pts[p]["tpd_lh_y"] for p, _ in bench.points(run.BETAS)]
        hl = [pts[p]["tpd_hl_y"] for p, _ in bench.points(run.BETAS)]
        out.append({"bench": f"slew-set, ramp-driven, g {run.REC_GAIN}", "slew": s, "fo4": s == s_fo4,
                    "beta_eq": model.equal_edge(betas, lh, hl), "slew_r": s * 1000, "slew_f": s * 1000})
    for tag, label in (("lib", "Liberty-style (inskew.fo4, ramp at the FO4 slew, FO4 load)"),
                       ("fo4", "self-driven FO4 chain (inskew.fo4), schematic")):
        pts = res[tag]
        beq = model.equal_edge([p["beta"] for p in pts], [p["t_lh_ps"] for p in pts], [p["t_hl_ps"] for p in pts])
        row = {"bench": label, "beta_eq": beq, "fo4": True}
        if beq is not None:
            betas = [p["beta"] for p in pts]
            row["slew_r"] = run.interpolate(betas, [p["slew_in_r_ps"] for p in pts], beq)
            row["slew_f"] = run.interpolate(betas, [p["slew_in_f_ps"] for p in pts], beq)
        out.append(row)
    return out


def rows_for(beta):
    """Sizing rows of isk_inv_1, isk_inv_4 and isk_buf_4 at beta, the buffer at the kit buf_4's stage totals.

    The buffer keeps the finger counts of its committed row."""
    inv1 = run.inverter_row(beta)
    inv4 = run.inverter_row(beta, ng=4)

    # split each stage of the kit's totals at beta
    kit = fo4.kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    totals = match.kit_totals(kit, "sg13g2_buf_4", "buf")
    fingers = [ng for ng, _, _ in sizing.stages(sizing.load()["isk_buf_4"])]
    limits = layout_row.vertical(template.load())
    (ng1, ng2), (s1, s2) = fingers, [match.ratio_widths(ng, total, beta, limits) for ng, total in zip(fingers, totals)]
    if not s1 or not s2:
        raise SystemExit(f"study: beta {beta:.3f} puts a buffer finger outside the layout's limits")
    buf = {"kind": "buf", "ng1": ng1, "wn1": s1[0], "wp1": s1[1], "ng2": ng2, "wn2": s2[0], "wp2": s2[1]}
    return {"isk_inv_1": inv1, "isk_inv_4": inv4, "isk_buf_4": buf}


def sizing_block(cell, row, beta, runline):
    """One row of cells/sizing.toml with the comment lines that say where it came from."""
    realised = (row["wp"] / row["wn"]) if row["kind"] == "inv" else (row["wp2"] / row["wn2"])
    lines = [f"# {cell}: the P/N study's recommendation, beta {beta:.3f} at g {run.REC_GAIN} and the FO4 bench's "
             f"mean input slew", f"# (doc/study/pn-ratio.md; {runline}); realised Wp/Wn {realised:.2f} on the "
             f"10 nm grid.", f"[{cell}]", f'kind = "{row["kind"]}"', f"beta = {realised:.2f}"]
    keys = ("ng", "wn", "wp") if row["kind"] == "inv" else ("ng1", "wn1", "wp1", "ng2", "wn2", "wp2")
    for k in keys:
        lines.append(f"{k} = {row[k]}" if k.startswith("ng") else f"{k} = {row[k]:.2f}")
    return "\n".join(lines) + "\n"


def write_sizing_rows(rows, beta, runline):
    """Replace the study's rows in cells/sizing.toml and the widths in their xschem sheets."""
    text = sizing.SIZING.read_text()
    for cell, row in rows.items():
        text = sizing.replace_row(text, cell, sizing_block(cell, row, beta, runline))
    sizing.SIZING.write_text(text)
    sizing.load()
    for cell, row in rows.items():
        sizing.write_schematic_widths(ROOT / "xschem" / f"{cell}.sch", row)


def check_set(res):
    """The CI check set as [(name, value, unit, tolerance %)]."""
    checks = [("strength r (Ieff n/p)", res["strength"]["r"], "", CHECK_TOL_R_PCT),
              ("strength r_idsat (Idsat n/p)", res["strength"]["r_idsat"], "", CHECK_TOL_R_PCT)]
    rec = res["sweeps"][key(res["s_fo4"], run.REC_GAIN)]["rec"]
    for edge in ("tpd_hl_y", "tpd_lh_y"):
        checks.append((f"rec s {res['s_fo4']:.4f} g {run.REC_GAIN} beta {res['beta_rec_fit']:.4f} {edge}",
                       rec[edge] * 1e12, "ps", CHECK_TOL_PCT))
    for s, g, beta in CHECK_SLEW_GAIN_BETA:
        pts = res["grid"][key(s, g)][bench.points([beta])[0][0]]
        for edge in ("tpd_hl_y", "tpd_lh_y"):
            checks.append((f"grid s {s:.4f} g {g} beta {beta:.4f} {edge}", pts[edge] * 1e12, "ps", CHECK_TOL_PCT))
    return checks


def number_word(n):
    """A small count in words: seven."""
    return NUMBER_WORDS[n] if 0 <= n < len(NUMBER_WORDS) else str(n)


def count_text(counts):
    """One count, or the span of counts that differ between runs: 31, or 13 to 15."""
    counts = list(counts)
    return str(min(counts)) if min(counts) == max(counts) else f"{min(counts)} to {max(counts)}"


def fmt(value, spec=".3f", none="-"):
    """A number for a table, or a dash."""
    return none if value is None else format(value, spec)


def setting(value):
    """A setting as text, with at least one decimal: 1.0, 0.05."""
    text = f"{value:g}"
    return text if "." in text else f"{value:.1f}"


def steps_text(values):
    """An evenly stepped setting as text: 1.0 to 4.0 in 0.1."""
    step = round(values[1] - values[0], 6)
    if any(abs((b - a) - step) > 1e-6 for a, b in zip(values, values[1:])):
        raise SystemExit(f"study: the ratios {values} are not evenly stepped")
    return f"{setting(values[0])} to {setting(values[-1])} in {setting(step)}"


def share_text(part, whole):
    """A share of a setting in words: half, or 0.25 times."""
    return "half" if 2 * part == whole else f"{part / whole:g} times"


def plots(res, an):
    """Two small PNG plots into doc/study/; returns their names."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # plot the delay against beta
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=80)
    for s in res["slews"]:
        pts = res["grid"][key(s, run.REC_GAIN)]
        named = bench.points(run.BETAS)
        ax.plot([b for _, b in named], [avg_ps(pts[p]) for p, _ in named], lw=1,
                label=f"{s * 1000:.1f} ps" + (" (FO4)" if s == res["s_fo4"] else ""))
    ax.set_xlabel("beta = Wp/Wn")
    ax.set_ylabel("average delay (ps)")
    ax.set_title(f"slew-set bench, g {run.REC_GAIN}: average delay per input slew", fontsize=9)
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(DOCS / PLOTS[0])
    plt.close(fig)

    # plot the optimum against g
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=80)
    for s in res["slews"]:
        fitted = [(g, an["points"][key(s, g)]["beta_fit"]) for g in run.GAINS]
        swept = [(g, an["points"][key(s, g)]["vertex"]["beta"]) for g in run.GAINS]
        line, = ax.plot([g for g, b in fitted if b], [b for g, b in fitted if b], lw=1, label=f"{s * 1000:.1f} ps")
        ax.plot([g for g, _ in swept], [b for _, b in swept], "x", ms=4, color=line.get_color())
    ax.set_xlabel("gain g")
    ax.set_ylabel("optimum beta")
    ax.set_title("fitted optimum (lines, equation 10) and swept vertex (x)", fontsize=9)
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(DOCS / PLOTS[1])
    plt.close(fig)

    # check the plots' sizes
    for name in PLOTS:
        size = (DOCS / name).stat().st_size
        if size > PLOT_LIMIT:
            raise SystemExit(f"study: plot {name} is {size} bytes, over {PLOT_LIMIT}")
    return PLOTS


def runline(res):
    """The run that made the report, in one line."""
    r = res["run"]
    if not r.get("command"):
        raise SystemExit("study: the results name no command; run the study again")
    return (f"run {r['date']} (UTC) at commit {r['commit']}, `{r['command']}`, {r['ngspice']}, {r['cores']} cores, "
            f"{r['workers']} workers, {r['runs']} ngspice runs ({r['transients']} transients), {r['seconds']} s")


def write(res, write_sizing=False):
    """Write the report, the per-point table and the plots; with write_sizing, the sizing rows and sheets."""
    DOCS.mkdir(parents=True, exist_ok=True)
    an = analyse(res)
    line = runline(res)
    st, st2 = res["strength"], res["strength2"]
    beta_rec = an["beta_rec"]
    rows = rows_for(beta_rec)

    # write the plots and texts
    plots(res, an)
    POINTS.write_text(points_text(res, an, line))
    REPORT.write_text(report_text(res, an, line, rows))

    # write the sizing rows
    if write_sizing:
        short = f"run {res['run']['date']}, commit {res['run']['commit']}, {res['run']['ngspice']}"
        write_sizing_rows(rows, beta_rec, short)
    print(f"study: wrote {shown(REPORT)}, {shown(POINTS)} and "
          f"{', '.join(PLOTS)}; beta_rec {beta_rec:.3f} ({an['rec_source']}); r {st['r']:.4f} "
          f"(second reading {st2['r']:.4f})")


def points_text(res, an, line):
    """The per-point table: fitted and swept optimum and the costs at every (slew, g)."""
    out = [f"# P/N study: every (slew, gain) point", "",
           f"Generated by inskew.study (inskew/study/report.py) from the {line}; do not edit. The summary is "
           f"doc/study/pn-ratio.md.", "",
           "Delays are the slew-set bench's average (t_LH + t_HL) / 2. beta fit: equation 10 on the fitted "
           f"coefficients. Swept: the vertex of a least-squares parabola through the {setting(run.GRID)} grid of the "
           "window. Cost: "
           "the simulated average delay at a beta minus the parabola's least value. Miss: fitted cost above the "
           f"delay resolution, {an['resolution']:.4f} ps.", "",
           "| slew (ns) | g | beta fit | fit is | window | swept vertex | on the edge | parabola rms (ps) "
           "| least grid point | delay at vertex (ps) | cost fitted (ps) | cost fitted (%) | cost recommended (ps) "
           "| cost recommended (%) | miss |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in an["points"].values():
        v = p["vertex"]
        out.append(f"| {p['slew']:.4f} | {p['g']} | {fmt(p['beta_fit'])} | {p['kind']} | {p['window'][0]:.2f} to "
                   f"{p['window'][1]:.2f} | {v['beta']:.3f} | {v['edge'] or 'no'} | {v['rms']:.4f} "
                   f"| {p['least'][0]:.2f} | {v['delay']:.3f} | {fmt(p.get('cost_fit_ps'), '.4f')} "
                   f"| {fmt(p.get('cost_fit_pct'), '.4f')} | {p['cost_rec_ps']:.4f} | {p['cost_rec_pct']:.4f} "
                   f"| {'yes' if p.get('miss') else 'no'} |")
    return "\n".join(out) + "\n"


def strength_section(st, st2):
    """The strength-ratio section."""
    ua = lambda a: f"{a * 1e6:.2f}"
    return f"""## 1. Strength ratio (user guide, section 5, steps 1 and 2)

sg13_lv_nmos and sg13_lv_pmos at W {strength.W:g} um, L {strength.L:g} um, one finger, {strength.CORNER}, \
{strength.VDD:g} V, {strength.TEMP:g} C; operating points, each current
through the device's own drain source (inskew/study/strength.py). Ieff = (I(Vgs=VDD, Vds=VDD/2) +
I(Vgs=VDD/2, Vds=VDD)) / 2.

| device | Idsat (uA/um) | I(VDD, VDD/2) (uA/um) | I(VDD/2, VDD) (uA/um) | Ieff (uA/um) |
|---|---|---|---|---|
| sg13_lv_nmos | {ua(st['idsat_n'])} | {ua(st['ih_n'])} | {ua(st['il_n'])} | {ua(st['ieff_n'])} |
| sg13_lv_pmos | {ua(st['idsat_p'])} | {ua(st['ih_p'])} | {ua(st['il_p'])} | {ua(st['ieff_p'])} |

| figure | value |
|---|---|
| Idsat ratio n/p | {st['r_idsat']:.4f} |
| Ieff ratio n/p, r | {st['r']:.4f} |
| analytical optimum sqrt(r) (the reference paper, section 3.1, Mn = Mp = 1) | {st['beta_opt']:.4f} |
| equal-edge ratio r | {st['beta_eq']:.4f} |

Second reading (DC sweeps of Vds on two-finger devices of 2 um, read per um; `strength.second_deck`): Idsat ratio
{st2['r_idsat']:.4f}, r {st2['r']:.4f}, {100 * (st2['r'] / st['r'] - 1):+.3f} % from the operating points.
"""


def fit_section(res):
    """The model-fit section, as the reference paper's Table 1."""
    # count the ratios, points and slews
    ratios = count_text(len(points) for points in res["grid"].values())
    fitted = count_text(sum(len(res["grid"][key(s, g)]) for g in run.GAINS) for s in res["slews"])
    others = number_word(sum(1 for s in res["slews"] if s != res["s_fo4"]))

    # write the section
    out = ["## 2. Generalised delay model, fitted (the reference paper's equations 4 and 5, Table 1)", "",
           f"The slew-set bench (inskew/study/bench.py; user guide, section 3.3): an ideal ramp whose 20 % to 80 % "
           f"time is the slew drives the DUT inverter (Wn + Wp = {bench.WTOT} um, beta = Wp/Wn), which drives g "
           f"copies of itself, each loaded by {bench.LOAD_FANOUT} copies; {bench.CORNER}, {bench.VDD:g} V, "
           f"{bench.TEMP:g} C; {bench.STEP_PS:g} ps step. Gains {run.GAINS[0]} to {run.GAINS[-1]}, beta "
           f"{steps_text(run.BETAS)}, one ngspice process per (slew, g) running all {ratios} "
           f"ratios from one .control loop (alterparam and reset). The slew {res['s_fo4']:.4f} ns is the FO4 bench's "
           f"mean input slew (section 5), added to the {others}. Coefficients in ps; per slew and edge, {fitted} "
           f"points; errors are |model - simulation|.", "",
           "t_HL = a0 + a1 beta + a2 g + a3 beta g;  t_LH = b0 + b1/beta + b2 g + b3 g/beta", "",
           "| slew set (ns) | slew measured, r / f (ps) | a0 | a1 | a2 | a3 | t_HL avg error (%) | t_HL worst (ps) "
           "| b0 | b1 | b2 | b3 | t_LH avg error (%) | t_LH worst (ps) |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for s in res["slews"]:
        hl, lh = res["fits"][f"{s:.4f}/hl"], res["fits"][f"{s:.4f}/lh"]
        measured = [m for g in run.GAINS for m in res["grid"][key(s, g)].values()]
        r = sorted({round(m["slew_in_r"] * 1e12, 2) for m in measured})
        f = sorted({round(m["slew_in_f"] * 1e12, 2) for m in measured})
        span = lambda v: f"{v[0]:.2f}" if v[0] == v[-1] else f"{v[0]:.2f} to {v[-1]:.2f}"
        out.append(f"| {s:.4f}{' (FO4)' if s == res['s_fo4'] else ''} | {span(r)} / {span(f)} | "
                   + " | ".join(f"{c:.3f}" for c in hl["coef"]) + f" | {hl['avg_pct']:.3f} | {hl['worst']:.3f} | "
                   + " | ".join(f"{c:.3f}" for c in lh["coef"]) + f" | {lh['avg_pct']:.3f} | {lh['worst']:.3f} |")
    return "\n".join(out) + "\n"


def stationarity_section(res, an):
    """The stationarity section: the fitted optimum at every (slew, g)."""
    head = "| slew (ns) | " + " | ".join(f"g {g}" for g in run.GAINS) + " |"
    out = ["## 3. Stationarity (the reference paper's equation 10)", "",
           "beta(g, s) = sqrt((b1 + b3 g) / (a1 + a3 g)) from each slew's coefficients. A negative or zero radicand, "
           "or a stationary point that is a maximum, is written as such, never clipped.", "", head,
           "|---|" + "---|" * len(run.GAINS)]
    notes = []
    for s in res["slews"]:
        cells = []
        for g in run.GAINS:
            beta, kind = res["stationary"][key(s, g)]
            cells.append(f"{beta:.3f}" if kind == "minimum" else ("none" if beta is None else f"{beta:.3f} (max)"))
            if kind != "minimum":
                notes.append(f"slew {s:.4f} ns, g {g}: {kind}")
        out.append(f"| {s:.4f} | " + " | ".join(cells) + " |")
    out += ["", "Points that are no minimum: " + ("; ".join(notes) if notes else "none.")]
    return "\n".join(out) + "\n"


def sweep_section(res, an):
    """The direct-sweep section, as the reference paper's Table 2 columns."""
    fk = key(res["s_fo4"], run.REC_GAIN)
    coarse = an["points"][fk]["vertex"]
    window = count_text(sum(1 for name, _ in named if name.startswith("b")) for named in res["plan"].values())
    out = ["## 4. Direct sweep against the fitted optimum (the reference paper's Table 2 columns)", "",
           f"At every (slew, g) ngspice ran the {setting(run.GRID)} grid from {run.WINDOW} below to {run.WINDOW} "
           f"above the fitted "
           f"beta's nearest grid point ({window} ratios), the fitted beta itself and the recommended beta "
           f"({res['beta_rec_fit']:.3f}), on the slew-set bench. The swept optimum is the vertex of a least-squares "
           f"parabola through the grid's average delays; a vertex outside the window is reported as on the edge. "
           f"Cost: the simulated average delay at a beta minus the parabola's least value.", "",
           f"Delay resolution: the point (slew {res['s_fo4']:.4f} ns, g {run.REC_GAIN}) re-run with "
           f"{share_text(run.FINE_STEP_PS, bench.STEP_PS)} the time step ({run.FINE_STEP_PS} ps) and reltol "
           f"{run.FINE_RELTOL:g} moved the average delay by at most "
           f"**{an['resolution']:.4f} ps** over its {len(res['fine'][fk])} ratios; its vertex moved from "
           f"{coarse['beta']:.3f} to {an['fine_vertex']['beta']:.3f}. A point is a miss only where the fitted "
           f"beta's cost exceeds that resolution. The per-point table is doc/study/pn-ratio-points.md.", "",
           "| slew (ns) | beta fit, lower to upper | swept vertex, lower to upper | on the edge | worst cost of the "
           f"fitted beta (ps) | (%) | misses of {len(run.GAINS)} | worst cost of the recommended beta (ps) | (%) |",
           "|---|---|---|---|---|---|---|---|---|"]
    for s in res["slews"]:
        pts = [an["points"][key(s, g)] for g in run.GAINS]
        fitted = [p["beta_fit"] for p in pts if p["kind"] == "minimum"]
        swept = [p["vertex"]["beta"] for p in pts]
        costs = [p for p in pts if "cost_fit_ps" in p]
        worst = max(costs, key=lambda p: p["cost_fit_ps"]) if costs else None
        worst_rec = max(pts, key=lambda p: p["cost_rec_ps"])
        fit_span = f"{min(fitted):.3f} to {max(fitted):.3f}" if fitted else "none"
        out.append(f"| {s:.4f}{' (FO4)' if s == res['s_fo4'] else ''} | {fit_span} | {min(swept):.3f} to "
                   f"{max(swept):.3f} | {sum(1 for p in pts if p['vertex']['edge'])} "
                   f"| {fmt(worst and worst['cost_fit_ps'], '.4f')} | {fmt(worst and worst['cost_fit_pct'], '.4f')} "
                   f"| {sum(1 for p in pts if p.get('miss'))} | {worst_rec['cost_rec_ps']:.4f} "
                   f"| {worst_rec['cost_rec_pct']:.4f} |")
    allp = list(an["points"].values())
    rec_worst = max(allp, key=lambda p: p["cost_rec_pct"])
    out += ["", f"Over all {len(allp)} points: the fitted beta lies between "
            f"{min(p['beta_fit'] for p in allp if p['kind'] == 'minimum'):.3f} and "
            f"{max(p['beta_fit'] for p in allp if p['kind'] == 'minimum'):.3f} (the paper's lower and upper bounds), "
            f"the recommended {an['beta_rec']:.3f}, and using it everywhere costs at most "
            f"{rec_worst['cost_rec_ps']:.3f} ps ({rec_worst['cost_rec_pct']:.3f} %), at slew "
            f"{rec_worst['slew']:.4f} ns, g {rec_worst['g']}. Misses: {sum(1 for p in allp if p.get('miss'))} of "
            f"{len(allp)}."]
    return "\n".join(out) + "\n"


def recommendation_section(res, an, rows):
    """The recommendation section and the sizes it gives."""
    p = an["points"][key(res["s_fo4"], run.REC_GAIN)]
    out = [f"## 5. Recommendation (user guide, section 5, step 6)", "",
           f"At g {run.REC_GAIN} and the FO4 bench's mean input slew {res['s_fo4'] * 1000:.1f} ps: fitted beta "
           f"{p['beta_fit']:.3f}, swept vertex {p['vertex']['beta']:.3f}, cost of the fitted beta "
           f"{p['cost_fit_ps']:.4f} ps ({p['cost_fit_pct']:.4f} %) against a resolution of {an['resolution']:.4f} ps. "
           f"Recommended: **beta {an['beta_rec']:.3f}**, {an['rec_source']}. cells/sizing.toml takes it on the "
           f"10 nm grid: the inverters at Wn + Wp = {bench.WTOT} um a finger (the kit's inv_n), both stages of "
           f"isk_buf_4 "
           f"at it with the kit buf_4's stage totals. isk_clkbuf_4 is sized for matched edges apart "
           f"over the loads of a clock tree (doc/match-isk_clkbuf_4.md).", "",
           f"The FO4 slew was read from the self-driven FO4 sweep (section 6) at sqrt(r) = "
           f"{res['strength']['beta_opt']:.3f}, before the recommendation existed; at the recommended beta the same "
           f"sweep gives {at_beta(res['fo4'], an['beta_rec'])['slew_in_r_ps'] / 2 + at_beta(res['fo4'], an['beta_rec'])['slew_in_f_ps'] / 2:.1f} ps.",
           "", "| cell | ng | wn (um) | wp (um) | realised Wp/Wn |", "|---|---|---|---|---|"]
    for cell, row in rows.items():
        for ng, wn, wp in sizing.stages(row):
            out.append(f"| {cell} | {ng} | {wn:.2f} | {wp:.2f} | {wp / wn:.3f} |")
    return "\n".join(out) + "\n"


def checkset_heading():
    """The check set's heading, as inskew.study.checkset reads it."""
    from inskew.study import checkset
    return checkset.HEADING


def checkset_section(res):
    """The check-set section."""
    out = [checkset_heading(), "",
           "CI re-simulates these figures (tests/test_study_checkset.py, inskew/study/checkset.py) and compares each "
           "with this table within its tolerance; delays only, never the beta where a flat minimum falls.", "",
           "| check | value | unit | tolerance (%) |", "|---|---|---|---|"]
    for name, value, unit, tol in check_set(res):
        out.append(f"| {name} | {value:.4f} | {unit or '-'} | {tol} |")
    return "\n".join(out) + "\n"


def at_beta(pts, beta):
    """t_LH, t_HL, mismatch and input slews of a bench sweep, interpolated at beta."""
    betas = [p["beta"] for p in pts]
    val = {k: run.interpolate(betas, [p[k] for p in pts], beta)
           for k in ("t_lh_ps", "t_hl_ps", "slew_in_r_ps", "slew_in_f_ps")}
    val["mismatch_pct"] = 200 * (val["t_lh_ps"] - val["t_hl_ps"]) / (val["t_lh_ps"] + val["t_hl_ps"])
    return val


def benches_section(res, an):
    """The benches side by side: equal-edge beta, and edges at the recommended beta."""
    beta = an["beta_rec"]
    eq = equal_edges(res)
    rec = res["sweeps"][key(res["s_fo4"], run.REC_GAIN)]["rec"]
    ss = {"t_lh_ps": rec["tpd_lh_y"] * 1e12, "t_hl_ps": rec["tpd_hl_y"] * 1e12,
          "slew_in_r_ps": rec["slew_in_r"] * 1e12, "slew_in_f_ps": rec["slew_in_f"] * 1e12}
    ss["mismatch_pct"] = 200 * (ss["t_lh_ps"] - ss["t_hl_ps"]) / (ss["t_lh_ps"] + ss["t_hl_ps"])
    out = ["## 6. The benches' edges side by side (user guide, sections 2 and 3.1 to 3.3)", "",
           "Equal-edge beta (t_LH = t_HL, interpolated between grid points) on each bench, with the DUT's input slews "
           "there, and each bench's edges at the recommended beta "
           f"{beta:.3f} (interpolated between its grid points; the slew-set figure is simulated at it). The inskew.fo4 "
           f"sweeps are schematic inverters of Wn + Wp = {bench.WTOT} um on the 10 nm grid, beta "
           f"{steps_text(run.FO4_BETAS)} (realised ratios).", "",
           "| bench | equal-edge beta | input slew r / f there (ps) |", "|---|---|---|"]
    own = res["own"]
    own_eq = model.equal_edge([p["beta"] for p in own], [p["t_lh_ps"] for p in own], [p["t_hl_ps"] for p in own])
    ext_eq, ext_at = extracted_rows(res, beta)
    rows = [r for r in eq if not (r["bench"].startswith("slew-set") and not r["fo4"])]
    rows.insert(2, {"bench": "ideal ramp with the self-driven chain's own unequal slews "
                             f"(slew-set, g {run.REC_GAIN})",
                    "beta_eq": own_eq})
    rows.append(ext_eq)
    for row in rows:
        slews = (f"{row['slew_r']:.1f} / {row['slew_f']:.1f}" if "slew_r" in row else "the chain's, at each ratio")
        out.append(f"| {row['bench']}{', slew ' + format(row['slew'] * 1000, '.1f') + ' ps' if 'slew' in row else ''} "
                   f"| {fmt(row['beta_eq'])} | {slews} |")
    out += ["", f"Equal-edge beta of the slew-set bench at g {run.REC_GAIN} for every slew: "
            + ", ".join(f"{r['slew'] * 1000:.1f} ps: {fmt(r['beta_eq'])}" for r in eq if "slew" in r) + ".", "",
            f"| bench, at beta {beta:.3f} | t_LH (ps) | t_HL (ps) | mismatch (%) | input slew r / f (ps) |",
            "|---|---|---|---|---|"]
    table = [(f"slew-set (ramp), g {run.REC_GAIN}, FO4 slew", ss),
             ("Liberty-style (inskew.fo4)", at_beta(res["lib"], beta)),
             ("self-driven FO4 (inskew.fo4), schematic", at_beta(res["fo4"], beta)),
             (f"ideal ramp with the chain's own slews (slew-set, g {run.REC_GAIN})", at_beta(own, beta)),
             ("self-driven FO4 (inskew.fo4), isk_inv_1 extracted", ext_at)]
    for label, v in table:
        out.append(f"| {label} | {v['t_lh_ps']:.2f} | {v['t_hl_ps']:.2f} | {v['mismatch_pct']:+.2f} "
                   f"| {v['slew_in_r_ps']:.1f} / {v['slew_in_f_ps']:.1f} |")
    return "\n".join(out) + "\n", eq, table, own_eq, ext_eq, ext_at


def extracted_rows(res, beta):
    """The extracted isk_inv_1's equal-edge row and its edges at beta, from the extracted FO4 sweep."""
    pts = res["fo4_ext"]
    beq = model.equal_edge([p["beta"] for p in pts], [p["t_lh_ps"] for p in pts], [p["t_hl_ps"] for p in pts])
    row = {"bench": "self-driven FO4 chain (inskew.fo4), isk_inv_1 drawn and extracted (signoff extract, C only)",
           "beta_eq": beq}
    if beq is not None:
        betas = [p["beta"] for p in pts]
        row["slew_r"] = run.interpolate(betas, [p["slew_in_r_ps"] for p in pts], beq)
        row["slew_f"] = run.interpolate(betas, [p["slew_in_f_ps"] for p in pts], beq)
    return row, at_beta(pts, beta)


def report_text(res, an, line, rows):
    """The whole report."""
    beta = an["beta_rec"]
    benches, eq, table, own_eq, ext_eq, ext_at = benches_section(res, an)
    st = res["strength"]
    return f"""# P/N width ratio study for SG13G2

Generated by inskew.study (inskew/study/; run.py simulates, report.py writes) from the {line}. Do not edit:
re-run `make study`. The same command wrote the plots doc/study/{PLOTS[0]} (average delay against beta \
at g {run.REC_GAIN},
each slew) and doc/study/{PLOTS[1]} (fitted and swept optimum against g), and doc/study/pn-ratio-points.md (every
point). The method is described in the user guide (doc/guide.md), section 5, steps 1 to 6; the model is the reference paper's ("Optimal
P/N Width Ratio Selection for Standard Cell Libraries", sections 3 and 4, equations 4, 5 and 10, Tables 1 and 2).
Delays are 50 % to 50 %, named by the output edge (t_LH: output rises); slews 20 % to 80 %; schematic-level
netlists (the kit's sg13_lv_nmos and sg13_lv_pmos, L {bench.L:g} um) unless a row says extracted.

In short: r = {st['r']:.3f}, so sqrt(r) = {st['beta_opt']:.3f} and the equal-edge ratio is {st['beta_eq']:.3f}; the
recommended ratio is **{beta:.3f}**; {sum(1 for p in an['points'].values() if p.get('miss'))} of
{len(an['points'])} (slew, g) points are model misses at a resolution of {an['resolution']:.4f} ps.

{strength_section(st, res['strength2'])}
{fit_section(res)}
{stationarity_section(res, an)}
{sweep_section(res, an)}
{misses_text(res, an)}
{recommendation_section(res, an, rows)}
{benches}

{why_benches_text(res, an, eq, table, own_eq, ext_eq, ext_at)}
{checkset_section(res)}"""


def narrow_gains():
    """The gains the narrow fit's table quotes: the least, the recommendation's and the greatest."""
    return run.GAINS[0], run.REC_GAIN, run.GAINS[-1]


def narrow_fits(res, hi=None):
    """Per slew: the fit over the ratios up to hi only, its stationary beta at the narrow gains and its errors."""
    hi = NARROW_HI if hi is None else hi
    out = []
    named = [(p, b) for p, b in bench.points(run.BETAS) if b <= hi + 1e-9]
    for s in res["slews"]:
        fitted = {}
        for edge, k in (("hl", "tpd_hl_y"), ("lh", "tpd_lh_y")):
            pts = [(b, g, res["grid"][key(s, g)][p][k] * 1e12) for g in run.GAINS for p, b in named]
            fitted[edge] = model.fit(edge, pts)
        betas = [model.stationary(fitted["hl"]["coef"], fitted["lh"]["coef"], g)[0] for g in narrow_gains()]
        out.append({"slew": s, "betas": betas, "hl": fitted["hl"]["avg_pct"], "lh": fitted["lh"]["avg_pct"]})
    return out


def misses_text(res, an):
    """Where and why the model misses."""
    # gather the figures the text quotes
    allp = list(an["points"].values())
    misses = [p for p in allp if p.get("miss")]
    beyond = [p for p in misses if p["cost_fit_ps"] > p["vertex"]["rms"]]
    fastest = min(res["slews"])
    fast = [p for p in allp if abs(p["slew"] - fastest) < 1e-9]
    slow = [p for p in allp if p["slew"] > res["s_fo4"] + 1e-9]
    costed = [p for p in allp if "cost_fit_pct" in p]
    worst = max(costed, key=lambda p: p["cost_fit_pct"]) if costed else None
    narrow = narrow_fits(res)
    first, last = res["fits"][f"{res['slews'][0]:.4f}/hl"], res["fits"][f"{res['slews'][-1]:.4f}/hl"]
    rows = "\n".join(f"| {n['slew']:.4f} | " + " | ".join(fmt(b) for b in n["betas"])
                     + f" | {n['hl']:.2f} | {n['lh']:.2f} |" for n in narrow)
    by_slew = {}
    for p in beyond:
        by_slew.setdefault(p["slew"], []).append(p["g"])
    where = "; ".join(f"{s * 1000:.1f} ps: g {', '.join(str(g) for g in sorted(gs))}"
                      for s, gs in sorted(by_slew.items()))
    rms = [p["vertex"]["rms"] for p in allp]
    vs = [p["vertex"]["beta"] for p in beyond]
    fs = [p["beta_fit"] for p in beyond]
    edges = [p for p in allp if p["vertex"]["edge"]]
    below = [p for p in edges if " below " in p["vertex"]["edge"]]

    # a run with no miss above the rms has no range to give
    lies = "nearly every" if misses else "no"
    if beyond:
        spread = f"""The misses above the parabola's rms lie where the input ramp is slow against
  the DUT's own output edge: at the slow slews, and at small gains already at moderate slews ({where}). At those
  points the swept optimum lies between {min(vs):.3f} and {max(vs):.3f} and the fitted one between {min(fs):.3f}
  and {max(fs):.3f}; """
    else:
        spread = "No miss costs more than the parabola's rms; "

    # compare the optima at the fastest slew
    fitted = [p for p in fast if p["beta_fit"]]
    costed = [p["cost_fit_ps"] for p in fitted if "cost_fit_ps" in p]
    if fitted:
        agree = max(abs(p["beta_fit"] - p["vertex"]["beta"]) for p in fitted)
        at_fastest = (f"at the fastest slew the fitted and swept optima agree to within {agree:.3f} in beta"
                      + (f" and the worst cost is\n  {max(costed):.4f} ps." if costed else "."))
    else:
        at_fastest = (f"at the fastest slew, {fastest * 1000:.1f} ps, no point has a fitted optimum to compare "
                      "with the swept one.")

    # say which slews are slower than the FO4 one
    if slow:
        slower = (f"The slews of {min(p['slew'] for p in slow) * 1000:.1f} ps and more ({len(slow)} of\n"
                  f"{len(allp)} points) are slower than the FO4 bench's own {res['s_fo4'] * 1000:.1f} ps.")
    else:
        slower = f"No slew of the run is slower than the FO4 bench's own {res['s_fo4'] * 1000:.1f} ps."

    # quote the fits' ratios and gains
    full = f"{setting(run.BETAS[0])} to {setting(run.BETAS[-1])}"
    narrow = f"{setting(run.BETAS[0])} to {setting(NARROW_HI)}"
    low_g, rec_g, high_g = narrow_gains()

    # quote the worst cost of the fitted beta, if any point has one
    if worst:
        worst_text = (f"The costs themselves are small:\nthe worst is {worst['cost_fit_ps']:.3f} ps "
                      f"({worst['cost_fit_pct']:.3f} %) at slew {worst['slew']:.4f} ns, g {worst['g']}.")
        cost_text = (f"using the fitted beta where the model misses costs at most\n{worst['cost_fit_pct']:.2f} % "
                     "of the average delay, and")
    else:
        worst_text = "No point has a fitted beta, so none has a cost to quote."
        cost_text = "no point has a fitted beta to cost, and"
    return f"""### Where the model misses, and why

By the rule above, {len(misses)} of {len(allp)} points miss: the re-run's resolution,
{an['resolution']:.4f} ps, lies below {lies} cost. Many of those costs are also below the parabola's own fit
error (its rms, {min(rms):.3f} to {max(rms):.3f} ps, in doc/study/pn-ratio-points.md), which bounds how well a cost
can be read: {len(beyond)} of the {len(misses)} misses cost more than that rms too. {worst_text}

- Where: {at_fastest} {spread}{len(edges)} swept vertices fell outside their window, {len(below)} of them below it, where
  the true optimum lies lower still.
- Why: equations 4 and 5 take each delay as charge over the driving device's current, linear in beta for t_HL
  and in 1/beta for t_LH (the paper's step-input model, equations 1 to 3). Under a slow ramp a large part of each
  delay is the time the ramp takes to bring the input to where the pulling device overcomes the other one, a
  time set by the switching threshold and the short-circuit current rather than by 1/W. The form then misfits:
  the t_HL fit's average error grows from {first['avg_pct']:.2f} % at {res['slews'][0] * 1000:.1f} ps to
  {last['avg_pct']:.2f} % at {res['slews'][-1] * 1000:.1f} ps (section 2), and the least-squares fit over beta
  {full} is set by the far ratios, where the delays are largest, not by the flat minimum near \
{res['strength']['beta_opt']:.1f}.
  Fitted over beta {narrow} only (the same runs, no new simulation), the optimum moves toward the swept one,
  but the errors stay: the form, not the range, is what misses.

| slew (ns) | beta fit over {narrow}, g {low_g} | g {rec_g} | g {high_g} | t_HL avg error (%) | t_LH avg error (%) |
|---|---|---|---|---|---|
{rows}

As in the paper, the miss costs little: {cost_text} the single recommended beta, used at every point, costs at
most {max(p['cost_rec_pct'] for p in allp):.2f} % (section 4). {slower}
"""


def why_benches_text(res, an, eq, table, own_eq, ext_eq, ext_at):
    """Why the benches' equal-edge ratios differ."""
    st = res["strength"]
    ramp = next(r for r in eq if r["bench"].startswith("slew-set") and r["fo4"])
    lib = next(r for r in eq if r["bench"].startswith("Liberty"))
    chain = next(r for r in eq if r["bench"].startswith("self-driven"))
    fo4_at = table[2][1]
    ramp_pct, own_pct, chain_pct = table[0][1]["mismatch_pct"], table[3][1]["mismatch_pct"], fo4_at["mismatch_pct"]

    # say how far the chain's slews go toward the chain, where the two benches differ
    if ramp_pct != chain_pct:
        share = 100 * (ramp_pct - own_pct) / (ramp_pct - chain_pct)
        way = f"{share:.0f} % of the way to the\n  chain's {chain_pct:+.1f} %"
    else:
        way = f"where the ramp and the\n  chain read the same {chain_pct:+.1f} %"

    # word a bench without a crossing
    cross = lambda beta: fmt(beta, none=NO_CROSSING)
    moved = None if ramp["beta_eq"] is None or own_eq is None else ramp["beta_eq"] - own_eq
    if "slew_r" in chain:
        slews = (f"at that ratio the rising\n  input is {chain['slew_r'] - chain['slew_f']:.1f} ps slower than the "
                 f"falling one ({chain['slew_r']:.1f} against\n  {chain['slew_f']:.1f} ps)")
    else:
        slews = "with no ratio of equal edges in the\n  sweep there are no input slews to compare"
    return f"""### Why the ramp-driven and self-driven benches differ

- On both ramp-driven benches (the slew-set bench at g {run.REC_GAIN} and the Liberty-style bench of \
inskew.fo4, written apart)
  the DUT's edges are equal at beta {cross(ramp['beta_eq'])} and {cross(lib['beta_eq'])}, near r = \
{st['r']:.3f}: with the
  same input slew on both edges and the same load, equal edges need a pull-up about as strong as the pull-down.
  The two agree, so the load is not what moves the ratio; the driver is.
- On the self-driven FO4 chain the DUT's input is the output of a stage of its own ratio, and its edges are equal
  at {cross(chain['beta_eq'])} (schematic) and {cross(ext_eq['beta_eq'])} (isk_inv_1 drawn and extracted). There the
  rising input comes through the driver's PMOS and the falling one through its NMOS: {slews}, and a slower \
rising input delays the falling output (t_HL).
- An ideal ramp with the chain's own unequal slews at each ratio (run.own_slews, the slew-set bench at g {run.REC_GAIN})
  separates the slews from the rest. At beta {an['beta_rec']:.3f} it takes the mismatch from
  {table[0][1]['mismatch_pct']:+.1f} % to {table[3][1]['mismatch_pct']:+.1f} %, {way}. But the chain's two slews draw together as beta rises, so the ramp with
  its slews balances at {cross(own_eq)}, against {cross(ramp['beta_eq'])} with equal slews: the slews move the
  equal-edge ratio by {fmt(moved, '.2f', 'an amount that this run does not give')}, the rest of its move to \
{cross(chain['beta_eq'])} comes with the
  real driver. The DUT's gate waveform in the chain is a stage's curved, tailed edge that also carries the DUT's
  own Miller kick-back through the driver's edge-dependent impedance (the weaker PMOS on the rising edge, the
  stronger NMOS on the falling one); no ideal ramp reproduces it. That part was not split further by simulation.
- Schematic against extracted: the kit's schematic models run with pre_layout = 1, which lengthens the gate
  overlap and the charge length (lov and dlq in the kit's sg13g2_moslv_parm.lib, an estimate of layout
  parasitics); the extracted netlist runs with pre_layout = 0 and the drawn wiring capacitance instead. At beta {an['beta_rec']:.3f} the extracted chain is faster
  ({ext_at['t_lh_ps']:.1f} / {ext_at['t_hl_ps']:.1f} ps against {fo4_at['t_lh_ps']:.1f} / {fo4_at['t_hl_ps']:.1f} ps
  for t_LH / t_HL) with faster input slews, and balances lower still.

So an inverter at the delay-optimal ratio ({an['beta_rec']:.3f}) reads {table[0][1]['mismatch_pct']:+.1f} % on a
ramp-driven bench (as a table characterised with an ideal ramp of that slew would read) but {fo4_at['mismatch_pct']:+.1f} % (schematic) and
{ext_at['mismatch_pct']:+.1f} % (extracted) in a chain of its own kind, although r is near \
{st['r']:.0f}. A clock tree drives
each buffer from a buffer: "matched edges" and any duty-cycle answer must be read on the self-driven bench, never
from a ramp-driven table.
"""
