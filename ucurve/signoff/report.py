"""The run's report (run_dir/report.md): what was run and measured, with the run that made it."""
from __future__ import annotations

import json
from pathlib import Path

from .. import spec
from ..rsm.surfaces import leak_left_out
from . import unmet


def _f(x, nd=4):
    return "n/a" if x is None else f"{x:.{nd}g}"


def _lb(lb) -> str:
    if not lb:
        return "n/a"
    a = max(lb, key=lb.get)
    return f"{lb[a]:.3f} ln ({a})"


def domain_section(run_dir: Path, check: dict | None) -> list[str]:
    """The model-domain table: on- and off-current of each swept device at each level."""
    p = Path(run_dir) / "domain.json"
    L = ["## Model domain (ucurve.sim.domain; the specification's domain must lie inside the measured one)"]
    if not p.is_file():
        return L + ["- not measured: domain.json is missing", ""]
    d = json.loads(p.read_text())
    run = d.get("run", {})
    res = d.get("resolution")
    L.append(f"Run: `{run.get('command', 'n/a')}`, commit {run.get('commit', 'n/a')}, {run.get('date', 'n/a')}. "
             f"On-current at |Vgs| = |Vds| = {d['vdd']:g} V, off-current at Vgs = 0, |Vds| = {d['vdd']:g} V; each "
             f"axis swept alone, the others at 0.")
    if res:
        L.append(f"The off-current judged is the channel's (the BSIM4 instance's channel current of the off "
                 f"device); the drain current, which adds the drain junction and GIDL, is shown beside it and "
                 f"not judged. Operating points at gmin {res['gmin_s']:g} S, abstol {res['abstol_a']:g} A, reltol "
                 f"{res['reltol']:g}; a current falls between two levels only by more than reltol x the larger "
                 f"value + abstol.")
    else:
        L.append(f"A table of format {d.get('format', 'n/a')!r}: the off-current is the drain's at ngspice's "
                 f"default gmin, no resolution recorded; the check does not judge it.")
    L.append("")
    if check:
        L.append("| axis | specification (sigma) | measured (sigma) | lower edge | upper edge | verdict |")
        L.append("|---|---|---|---|---|---|")
        for a, g in check.get("groups", {}).items():
            L.append(f"| {a} | {g['spec'][0]:g} .. {g['spec'][1]:g} | {g['measured'][0]:g} .. {g['measured'][1]:g} | "
                     f"{g['lower_break']} | {g['upper_break']} | {'met' if g['ok'] else 'MISSED: ' + g.get('why', '')} |")
        if check.get("why"):
            L.append(f"- the check could not judge: {check['why']}")
        L.append("")
    lv = d["levels"]
    show = [i for i, x in enumerate(lv) if float(x).is_integer()]
    L.append("| device | W um | bin | T C | sweep | current | " + " | ".join(f"{lv[i]:g}σ" for i in show) + " |")
    L.append("|---" * (6 + len(show)) + "|")
    for r in d["rows"]:
        dev = r["model"].replace("sky130_fd_pr__", "")
        for sw, axis in (("vth", "threshold"), ("l", "length")):
            for cur, word, unit, sc in (("ion", "on", "uA", 1e6), ("ioff", "off, channel" if res else "off, drain", "pA", 1e12),
                                        ("ioff_drain", "off, drain (not judged)", "pA", 1e12)):
                if cur not in r[sw]:
                    continue
                vals = " | ".join(f"{r[sw][cur][i]*sc:.4g}" for i in show)
                L.append(f"| {dev} | {r['w_um']:g} | {r['bin']} | {r['temperature']:g} | {axis} | "
                         f"{word} ({unit}) | {vals} |")
    L.append(f"(The table shows the whole sigma levels; the check judges every level of the sweep, "
             f"{lv[1] - lv[0]:g} sigma apart, in domain.json.)")
    L.append("")
    return L


def cost_section(st: dict, out: dict) -> list[str]:
    """The benchmark of the run: per stage wall time, points per core-second, the share of the
    workers' time inside ngspice and the largest ngspice process (one per worker)."""
    if not st:
        return ["## Simulation cost", "- not known: stats.json is missing in this run folder", ""]
    W = st["workers"]
    sample = st["sample"]
    L = ["## Simulation cost (a benchmark of this run, not a timed test)",
         f"{W} workers (one ngspice process each, one thread); "
         + (f"the {sample} sample of spec.toml [ci_sample], not the full job." if sample else "the full job.")]
    stages = st.get("stages")
    if not stages:
        return L + ["- not known: stats.json holds no stage figures (a run of an earlier ucurve)", ""]
    L.append("| stage | points | wall s | points per core-second | ngspice process s | share of worker time in ngspice "
             "| ngspice CPU s | largest ngspice process MiB |")
    L.append("|---|---|---|---|---|---|---|---|")
    for name, g in stages.items():
        if g["decks"]:
            L.append(f"| {name} | {g['points']} | {g['wall_s']:.1f} | {g['points_per_core_s']:.2f} | {g['spice_s']:.1f} | "
                     f"{g['ngspice_share']:.2f} | {g['cpu_s']:.1f} | {g['peak_rss_mib']:.0f} |")
        else:
            L.append(f"| {name} | | {g['wall_s']:.1f} | | | | | |")
    tot = sum(g["wall_s"] for g in stages.values())
    kit = spec.load()["temperature"]["kit_compare"]
    t125 = sum(g["wall_s"] for n, g in stages.items() if n != "corner nom25")
    L.append(f"The job at the sign-off temperature (every stage above but the {kit:g} C corner of the kit "
             f"comparison): {t125:.1f} s.")
    L.append(f"Pipeline wall time {st['wall_s']:.1f} s (stages above {tot:.1f} s); sign-off checks "
             f"{out['wall_s']:.1f} s (independent decks, OpenSTA, Yosys); the Python process's "
             f"peak memory {st['python_peak_rss_mib']:.0f} MiB.")
    L.append("")
    return L


def _cell_of(group: str) -> str:
    return group.split()[0]


def cell_gate_rows(out: dict, cells: list[str]) -> list[dict]:
    """Per cell, the worst figure of each per-cell gate of the run, as a fraction of its bound (1 =
    at the bound): kit median, unseen Liberty points and table cell centres (nominal, sample shift), leakage_power and
    capacitance (the larger of the two corners), unseen shifts of the delay surfaces, held-out
    leakage; None where the check holds no group of the cell.  A group that could not be measured
    counts as missed (inf)."""
    ch = out["checks"]
    b = spec.load()["bounds"]

    def worst(name, fig):
        vals = [fig(v) for g, v in ch.get(name, {}).get("groups", {}).items() if _cell_of(g) == cell]
        vals = [float("inf") if x is None else x for x in vals]
        return max(vals) if vals else None

    rows = []
    for cell in cells:
        r = {"cell": cell, "written": cell not in out.get("excluded", {})}
        r["kit_median"] = worst("kit_median", lambda v: v["median"] / v["bound"] if "median" in v else None)
        for t in ("nom125", "sample125"):
            r[f"unseen_liberty_{t}"] = worst(f"unseen_liberty_{t}", lambda v: v.get("worst_ratio"))
            r[f"centre_liberty_{t}"] = worst(f"centre_liberty_{t}", lambda v: v.get("worst_ratio"))
        for k in ("leakage_power", "capacitance"):
            xs = [worst(f"{k}_{t}", lambda v: v["worst_rel"] / b["indep_dc_rel"] if "worst_rel" in v else None)
                  for t in ("nom125", "sample125")]
            xs = [x for x in xs if x is not None]
            r[k] = max(xs) if xs else None
        r["unseen_surfaces"] = worst("unseen_surfaces", lambda v: v.get("worst_ratio"))
        r["leak_heldout"] = worst("leak_heldout", lambda v: v["worst_ln"] / b["leak_ln"] if "worst_ln" in v else None)
        r["leak_interior"] = worst("leak_interior", lambda v: v["worst_ln"] / b["leak_ln"] if "worst_ln" in v else None)
        rows.append(r)
    return rows


GATE_COLUMNS = (("kit_median", "kit median"), ("unseen_liberty_nom125", "unseen Liberty nom125"),
                ("unseen_liberty_sample125", "unseen Liberty sample125"),
                ("centre_liberty_nom125", "cell centres nom125"), ("centre_liberty_sample125", "cell centres sample125"),
                ("leakage_power", "leakage_power"),
                ("capacitance", "capacitance"), ("unseen_surfaces", "unseen shifts"),
                ("leak_heldout", "held-out leakage"), ("leak_interior", "leakage between levels"))


def cell_gate_section(out: dict, cells: list[str]) -> list[str]:
    L = ["## Per-cell gate figures (worst of each cell's groups, as a fraction of the bound: 1 is the bound)",
         "| cell | in the written library | " + " | ".join(w for _, w in GATE_COLUMNS) + " |",
         "|---|---|" + "---|" * len(GATE_COLUMNS)]
    for r in cell_gate_rows(out, cells):
        L.append(f"| {r['cell']} | {'yes' if r['written'] else 'LEFT OUT'} | "
                 + " | ".join("n/a" if r[k] is None else (f"{r[k]:.2f}" if r[k] >= 0.1 else f"{r[k]:.2g}")
                              for k, _ in GATE_COLUMNS) + " |")
    L.append("Kit median: the cell's worst median over its table types against that table type's bound; "
             "leakage_power and capacitance: the worst of both corners; n/a: not judged in this run.")
    L.append("")
    return L


def _per_arc(groups: dict, fig: str = "worst_ratio") -> dict:
    """{arc label: (worst figure over its entry groups, that group's record)} of groups named
    '<arc label> <entry>'."""
    out = {}
    for g, v in groups.items():
        arc = g.rsplit(" ", 1)[0]
        x = v.get(fig)
        x = float("inf") if x is None else x
        if arc not in out or x > out[arc][0]:
            out[arc] = (x, {**v, "entry": g.rsplit(" ", 1)[1]})
    return out


def centre_section(run_dir: Path, ch: dict) -> list[str]:
    """Table cell centres (check centre_liberty_<corner>): per arc, the worst error over the limit at
    the centres of the sign-off index's cells before the refinement and at the centres of the
    written table's cells after it, both by the independent path; the values the refinement
    added (char_<corner>.json)."""
    b = spec.load()["bounds"]
    L = []
    for name, c in ch.items():
        if not name.startswith("centre_liberty_"):
            continue
        tag = name[len("centre_liberty_"):]
        scope = c.get("scope")
        L.append(f"## Table cell centres, {tag}: worst error over the limit per arc ({b['unseen_rel']*100:g} % or "
                 f"{b['unseen_abs_ns']*1e3:g} ps, whichever is larger, at each centre)")
        L.append("Each table cell's centre (both intervals' midpoints), where OpenSTA's bilinear interpolation is the "
                 "mean of the four corners, simulated by the independent path (checks.indep_arcs). Before: the table on "
                 "the sign-off index alone (the kit's points and the midpoints) at the centres of its cells, a score. "
                 "After: the written table, whose index the refinement (ucurve.sim.charz.refine_centres) halved where the "
                 "product's own centre missed, at the centres of its cells: the gate. The refinement chose its cells by "
                 "the product's simulations at the same centres, so these are not held-out points; the unseen Liberty "
                 "points above, placed before and not read by the refinement, are. Cells judged: "
                 + ("every cell of every table." if scope == "every cell" else
                    f"the sign-off index's cells (i, j) {', '.join(f'({i}, {j})' for i, j in (scope or []))} (spec.toml "
                    "[ci_sample] centre_cells) and the cells the refinement made inside them."))
        before = _per_arc(c.get("before", {}))
        after = _per_arc(c.get("groups", {}))
        L.append("| arc | before: worst / limit | entry, where | after: centres | worst / limit | entry, where | verdict |")
        L.append("|---|---|---|---|---|---|---|")
        for arc in sorted(set(before) | set(after)):
            bx, bv = before.get(arc, (None, {}))
            ax, av = after.get(arc, (None, {}))
            if "error" in av:
                L.append(f"| {arc} | | | 0 | not measured: {av['error']} | | MISSED |")
                continue
            bw = "n/a" if bx is None else f"{bx:.2f}"
            L.append(f"| {arc} | {bw} | {bv.get('entry', '')} {('at ' + str(bv.get('worst_row')).split(' at the centre of ', 1)[-1]) if bv else ''} "
                     f"| {av.get('n', 0)} | {ax:.2f} | {av.get('entry', '')} at {str(av.get('worst_row', '')).split(' at the centre of ', 1)[-1]} "
                     f"| {'met' if av.get('ok') else 'MISSED'} |")
        try:
            chj = json.loads((Path(run_dir) / f"char_{tag}.json").read_text())
            added = [(spec.short_name(n), x.get("index_added_1", []), x.get("index_added_2", []))
                     for n, x in chj["cells"].items()]
            L.append("Index values the refinement added (ns for the slew, pF for the load): " + "; ".join(
                f"{cell}: slew {', '.join(f'{v:.4g}' for v in a1) or 'none'}, load {', '.join(f'{v:.4g}' for v in a2) or 'none'}"
                for cell, a1, a2 in added) + ".")
        except (OSError, ValueError, KeyError, TypeError) as e:
            L.append(f"Index values the refinement added: char_{tag}.json cannot be read ({type(e).__name__}: {e}).")
        L.append("")
    return L


def _ps(x) -> str:
    return "n/a" if not isinstance(x, (int, float)) else f"{x * 1e3:+.2f}"


def optimum_section(run_dir: Path, ch: dict) -> list[str]:
    """The constant-delay leakage extremes (optimum.json, ucurve.signoff.check_optimum)."""
    s = spec.load()
    b = s["bounds"]
    L = ["## Constant-delay leakage extremes (\"An Approach for Reducing Leakage Current Variation due to "
         "Manufacturing Variability\", section 4.4)"]
    p = Path(run_dir) / "optimum.json"
    sp = Path(run_dir) / "surfaces.json"
    if not p.is_file() or not sp.is_file():
        return L + [f"- not made: {p.name if not p.is_file() else sp.name} is missing in this run folder", ""]
    try:
        d = json.loads(p.read_text())
        sd = json.loads(sp.read_text())
        return L + _optimum_body(s, b, d, sd, ch)
    except (ValueError, KeyError, TypeError) as e:
        return L + [f"- {p.name} or {sp.name} cannot be read: {type(e).__name__}: {e}", ""]


def _optimum_body(s: dict, b: dict, d: dict, sd: dict, ch: dict) -> list[str]:
    L = []
    L.append("D is the mean of cell_rise and cell_fall over the cell's fitted arcs at the reference slew and load; P the "
             "mean leakage over the input states. On the set where D keeps its nominal value, the least ln(P1/P0) is "
             "where the process centre would move; the greatest is the die that passes timing and breaks the standby "
             "budget. Planes: equations (10) and (11) as the paper writes them, a from P's quadratic, b from D's, with "
             "the domain's edges; four axes: P by the states (each state's chosen model) by Lagrange multipliers with "
             "the domain's bounds as KKT conditions. Every point is compared with a fixed-seed dense sampling of its "
             f"constraint set (tolerance {s['optimum']['sampling_tol_ln']:g} ln) and confirmed by ngspice on both "
             f"paths: D's change within {b['unseen_rel'] * 100:g} % or {b['unseen_abs_ns'] * 1e3:g} ps of zero, "
             f"ln(P1/P0) within {b['leak_ln']:g} of the surfaces'. A point that misses, or whose cell's D or P "
             "surface is left out, is not reported as a result and stands on the list of unmet figures.")
    L.append("")
    cd, cp = ch.get("cell_d_unseen", {}).get("groups", {}), ch.get("cell_p_leak", {}).get("groups", {})
    L.append("| cell | D arcs | D adj R^2 | D unseen shifts worst/limit | P adj R^2 | P held-out | P interior | "
             "P_states held-out | P_states interior |")
    L.append("|---|---|---|---|---|---|---|---|---|")

    def ln(g):
        v = cp.get(g)
        if v is None:
            return "not judged"
        if "error" in v:
            return f"not judged: {v['error']}"
        return f"{v['worst_ln']:.3f}" + ("" if v["ok"] else " MISSED")
    for cell, c in sd["cells"].items():
        dp = c.get("cell_dp")
        if not dp:
            continue
        u = cd.get(f"{cell} D", {})
        uw = (f"{u['worst_ratio']:.2f}" + ("" if u["ok"] else " MISSED")) if "worst_ratio" in u else \
            f"not judged: {u.get('error', 'no figure')}"
        L.append(f"| {cell} | {', '.join(dp['arcs'])} | {dp['D']['adj_r2']:.4f} | {uw} | {dp['P']['adj_r2']:.4f} | "
                 f"{ln(cell + ' P held-out')} | {ln(cell + ' P interior')} | {ln(cell + ' P_states held-out')} | "
                 f"{ln(cell + ' P_states interior')} |")
    L.append("")
    run = d.get("run") or {}
    L.append(f"Solved on the surfaces of `{run.get('command', 'n/a')}`, commit {run.get('commit', 'n/a')}, "
             f"{run.get('date', 'n/a')}; ngspice in the same run. Shifts in sigma units (dvth_p, dvth_n, dl_p, dl_n); "
             "ΔD and ln(P1/P0) from the surfaces, then from ngspice on the product's decks and on the independent path.")
    L.append("")
    L.append("| cell | problem | sense | shift (sigma) | dVthP mV | dVthN mV | dLP nm | dLN nm | surfaces ln(P1/P0) "
             "(ratio) | sampling | product ΔD ps, ln(P1/P0) | independent ΔD ps, ln(P1/P0) | reported |")
    L.append("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    sg = ch.get("optimum_sampling", {}).get("groups", {})
    arcs = []
    for cell, sol in d["cells"].items():
        if "error" in sol:
            L.append(f"| {cell} | | | not solved: {sol['error']} | | | | | | | | | no |")
            continue
        for pr, r in sol["problems"].items():
            for sense in ("least", "greatest"):
                x = r[sense]
                sh, si = x["shift_sigma"], x["shift_si"]
                ng = x.get("ngspice", {})
                q = sg.get(f"{cell} {pr} {sense}", {})
                smp = f"{q['sampling']:+.4f}" + ("" if q.get("ok") else " MISSED") if "sampling" in q else "n/a"
                pp = lambda k: (f"{_ps(ng[k]['d_change_ns'])}, {ng[k]['ln_ratio']:+.4f}" if k in ng else "n/a")
                rep = "yes" if x.get("reported") else "no: " + "; ".join(x.get("not_reported") or [])
                L.append(f"| {cell} | {pr} | {sense} | {', '.join(f'{sh[a]:+.3f}' for a in sh)} | "
                         f"{si['dvth_p'] * 1e3:+.2f} | {si['dvth_n'] * 1e3:+.2f} | {si['dl_p'] * 1e9:+.3f} | "
                         f"{si['dl_n'] * 1e9:+.3f} | {x['ln_ratio']:+.4f} ({x['ratio']:.3f}) | {smp} | {pp('product')} | "
                         f"{pp('independent')} | {rep} |")
                for key, v in x["arcs"].items():
                    arcs.append((cell, pr, sense, key, v, {k: ng[k]["arcs"].get(key) for k in ng}))
            for o in r.get("outside", []):
                L.append(f"| {cell} | {pr} | stationary, outside | {'; '.join(o['breaks'])} | | | | | {o['value']:+.4f} | | "
                         "| | no: outside the model domain, never used |")
    L.append("")
    L.append("Each arc's change of cell_rise and cell_fall at each point (ps): surfaces / product ngspice / independent "
             "ngspice, so that \"no slower\" is shown per arc, not only on the mean.")
    L.append("")
    L.append("| cell | problem | sense | arc | cell_rise change | cell_fall change |")
    L.append("|---|---|---|---|---|---|")
    for cell, pr, sense, key, v, ng in arcs:
        def three(e):
            return " / ".join([_ps(v[e])] + [_ps((ng.get(k) or {}).get(e)) for k in ("product", "independent")])
        L.append(f"| {cell} | {pr} | {sense} | {key} | {three('cell_rise')} | {three('cell_fall')} |")
    L.append("")
    iv, il = s["paper"]["inverter_vth"], s["paper"]["inverter_length"]
    L.append(f"The paper's own least-leakage points for its inverter (section 4.4), a comparison and not a gate: "
             f"(ΔVthP, ΔVthN) = ({iv[0]:g}, {iv[1]:g}) V and (LP, LN) = ({il[0]:g}, {il[1]:g}). ucurve's least points "
             "on the same planes:")
    L.append("")
    L.append("| cell | threshold plane (ΔVthP, ΔVthN) V | length plane (LP1/LP0, LN1/LN0) |")
    L.append("|---|---|---|")
    import math as _m
    for cell, sol in d["cells"].items():
        if "error" in sol:
            continue
        v = sol["problems"].get("vth", {}).get("least")
        g = sol["problems"].get("length", {}).get("least")
        vt = f"({v['shift_si']['dvth_p']:+.4f}, {v['shift_si']['dvth_n']:+.4f})" if v else "n/a"
        lt = f"({_m.exp(g['x'][0]):.4f}, {_m.exp(g['x'][1]):.4f})" if g else "n/a"
        L.append(f"| {cell} | {vt} | {lt} |")
    L.append("")
    return L


def _fault_words(f: dict) -> str:
    """The figure of a fault's missed group (a record of faults.json, or one of its 'also' groups)."""
    if "written" in f:
        return f": written {f['written']}, the kit's function gives {f['derived']}"
    if "edge_misses" in f:
        num = lambda k: f"{f[k]:.4g} ns" if isinstance(f.get(k), (int, float)) else "no figure"
        sta = "no path" if f.get("sta_ns") is None else num("sta_ns")
        return (": " + "; ".join(f["edge_misses"]) + f" (path delay: OpenSTA {sta}, ucurve's path sum "
                f"{num('calc_ns')}, ngspice {num('spice_ns')})")
    if "gap_ln" in f:
        return (f", the solver {f['solver_ln']:+.4f} ln against the sampling's {f['sampling_ln']:+.4f} ln: "
                f"{f['gap_ln']:.4f} ln on the wrong side, against {f['tol_ln']:g} ln")
    if "worst_term" in f:
        return (f", worst {f['worst_over_limit']:.2f} times its limit: {f['worst_term']} on the {f['worst_path']} "
                f"path, {f['worst_error']:+.4g} against {f['worst_limit']:.4g}")
    if "worst_ln" in f:
        return f", worst {f['worst_ln']:.3f} ln against the bound of {f['bound_ln']:g} ln at {f['worst_point']}"
    return (f", worst {f['worst_over_limit']:.2f} times its limit at {f['worst_point']}: "
            f"{f['worst_abs_ps']:.1f} ps ({f['worst_rel'] * 100:.1f} %)")


def write(run_dir: Path, out: dict) -> str:
    run_dir = Path(run_dir)
    s = spec.load()
    ch = out["checks"]
    L = ["# ucurve run report"]
    if (run_dir / "stats.json").is_file():
        st = json.loads((run_dir / "stats.json").read_text())
        run = st["run"]
        L.append(f"Run: `{run['command']}`, commit {run['commit']}, {run['date']}; "
                 f"run folder {run_dir.name}; ngspice workers {st['workers']}.")
    else:
        st = {}
        L.append(f"Run folder {run_dir.name}: stats.json is missing (the pipeline stage did not run in this "
                 f"folder), so the command, commit, date and cost of the run are not known here.")
    L.append("")
    if out.get("problems"):
        L.append("## Checks that did not run, could not judge, or missed as a whole (the run FAILED)")
        for name, why in sorted(out["problems"].items()):
            L.append(f"- {name}: {why}")
        L.append("")
    vt = st.get("vth", {})
    if vt:
        L.append("## Nominal |Vth| (" + json.loads((run_dir / 'vth.json').read_text())["method"] + ")")
        L.append(", ".join(f"{k}: {v:.4f} V" for k, v in sorted(vt.items())))
        L.append("")
    L += cell_gate_section(out, list(st.get("cells") or s["cells"]["written"]))
    L += cost_section(st, out)
    L += domain_section(run_dir, ch.get("model_domain"))
    surf = run_dir / "surfaces.json"
    try:
        sd = json.loads(surf.read_text()) if surf.is_file() else None
        if sd is not None and not (isinstance(sd.get("cells"), dict) and sd["cells"]):
            raise ValueError("it holds no cell")
    except ValueError as e:
        L += ["## Surfaces", f"- {surf} cannot be read: {e}", ""]
        sd = None
    if sd is not None:
        us = ch.get("unseen_surfaces", {}).get("groups", {})
        b = s["bounds"]
        lim = f"{b['unseen_rel']*100:g} % or {b['unseen_abs_ns']*1e3:g} ps"
        L.append(f"## Delay surfaces (equation (1); adjusted R^2 on the grid, the paper's: {s['paper']['delay_adj_r2']})")
        L.append(f"Each response (Td1-Td0, the paper's, and ln(Td1/Td0)) is fitted on every grid point by least squares "
                 f"and by minimax; the candidate used is chosen on the grid points alone by {s['grid']['holdout_mod']}-fold cross-validation "
                 f"(CV: worst error over the limit of {lim}); the unseen shifts judge the chosen one and choose nothing.")
        L.append("")
        L.append("| cell | arc entry | adj R^2 Td1-Td0 | adj R^2 ln | CV Td1-Td0 | CV ln | CV Td1-Td0 minimax | "
                 "CV ln minimax | used | unseen shifts worst | worst/limit | status |")
        L.append("|---|---|---|---|---|---|---|---|---|---|---|---|")
        for cell, c in sd["cells"].items():
            for key, ents in c["delay"].items():
                for e, f in ents.items():
                    cd = f["candidates"]
                    u = us.get(f"{cell} {key} {e}")
                    if u is None:
                        uw = ur = "not measured (no unseen-shift check of this surface in checks.json)"
                    elif "error" in u:
                        uw = ur = f"not measured: {u['error']}"
                    else:
                        uw = (f"{u['worst_abs']*1e3:.2f} ps ({u['worst_rel']*100:.1f} %) against "
                              f"{u['worst_limit']*1e3:.2f} ps at {u['worst_row']}")
                        ur = f"{u['worst_ratio']:.2f}"
                    cvs = " | ".join(f"{cd[k]['cv_worst_over_limit']:.2f}" for k in
                                     ("difference", "ln_ratio", "difference_minimax", "ln_ratio_minimax"))
                    L.append(f"| {cell} | {key} {e} | {cd['difference']['adj_r2']:.4f} | {cd['ln_ratio']['adj_r2']:.4f} | "
                             f"{cvs} | {f['chosen']} | {uw} | {ur} | "
                             f"{'left out: ' + f['excluded'] if f.get('excluded') else 'written'} |")
        L.append("A grid line bound is the least worst error that any quadratic reaches on the grid levels of "
                 "one axis through nominal (the other axes at 0); every equation-(1) fit restricted to that line is "
                 "such a quadratic, so the largest bound is a lower bound of the worst grid error of any fit.")
        L.append("")
        c0 = next(iter(sd["cells"].values()))
        L.append(f"## Leakage surfaces (equation (1) of ln(P1/P0) per state; the paper's adjusted R^2: {s['paper']['leak_adj_r2']})")
        li = ch.get("leak_interior", {}).get("groups", {})
        n_int = s["unseen"]["leak_interior_shifts_per_cell"]
        L.append(f"Each candidate is fitted on the {c0['n_training']} training points: the paper's quadratic of "
                 f"ln(P1/P0) by least squares and by minimax; the parts model (each device's parts, each part's ln a "
                 f"surface) by least squares with the terms of equation (1) (parts), with the cubes of the two "
                 f"threshold shifts added (parts_vth3) and with their cubes and fourth powers (parts_vth34), and "
                 f"jointly with equation (1)'s terms (parts_joint). The candidate used is chosen on the training "
                 f"points alone: CV score = the mean over {len(s['grid']['axes']) * len(s['grid']['leak_cv_level_indices'])} "
                 f"folds, each leaving out one level of one axis "
                 f"(spec.toml [grid] leak_cv_level_indices), of the fold's worst |ln(model/ngspice)|. The chosen one "
                 f"is judged on the {c0['n_heldout']} held-out grid points and at the {n_int} interior shifts "
                 f"(tests/cases/interior_shifts.json, every axis between grid levels, against checks.indep_leak), "
                 f"each against {b['leak_ln']:g} ln; a state that misses either is left out. The other candidates' "
                 f"figures are shown and choose nothing.")
        L.append("")
        L.append("| cell | state | chosen | CV score | held-out worst | interior worst | interior worst at | status |")
        L.append("|---|---|---|---|---|---|---|---|")
        for cell, c in sd["cells"].items():
            for w, f in c["leakage"].items():
                v = li.get(f"{cell} {w}", {})
                iw = f"{v['worst_ln']:.3f} ln" if "worst_ln" in v else f"not judged: {v.get('error', 'no figure')}"
                why = leak_left_out(f)
                status = "left out: " + why if why else "used"
                L.append(f"| {cell} | {w} | {f['chosen']} | {f['candidates'][f['chosen']]['cv_score_ln']:.3f} | "
                         f"{f['heldout_worst_ln']:.3f} ln | {iw} | {v.get('at', '')} | {status} |")
        L.append("")
        from ..rsm.surfaces import LEAK_CANDIDATES
        L.append("Every candidate: adjusted R^2 on the training points (the parts models' counts every part's "
                 "coefficients; n/a where they are as many as the points or more, with R^2 of ln(sum of parts / "
                 "nominal) beside it) / CV score / held-out worst / interior worst, all in ln; the grid line bound "
                 "of the paper's model last.")
        L.append("")
        L.append("| cell | state | " + " | ".join(LEAK_CANDIDATES) + " | grid line bound, paper's model |")
        L.append("|---" * (3 + len(LEAK_CANDIDATES)) + "|")
        for cell, c in sd["cells"].items():
            for w, f in c["leakage"].items():
                v = li.get(f"{cell} {w}", {})
                ints = {**v.get("others", {}), **({f["chosen"]: v["worst_ln"]} if "worst_ln" in v else {})}
                cells_ = []
                for k in LEAK_CANDIDATES:
                    cd = f["candidates"][k]
                    adj = cd.get("adj_r2")
                    r2w = f"n/a (R^2 {cd['r2']:.4f})" if adj is None else f"{adj:.4f}"
                    cells_.append(f"{r2w} / {cd['cv_score_ln']:.3f} / "
                                  f"{cd['heldout_worst_ln']:.3f} / "
                                  + ("n/a" if ints.get(k) is None else f"{ints[k]:.3f}"))
                L.append(f"| {cell} | {w} | " + " | ".join(cells_) + f" | {_lb(f.get('line_bound_ln_paper'))} |")
        L.append("")
    L += optimum_section(run_dir, ch)
    from . import check_chain_corner
    L += check_chain_corner.report_lines(Path(run_dir), ch)
    from . import check_history
    L += check_history.report_lines(Path(run_dir), ch)
    k = ch.get("kit_median")
    if k:
        L.append(f"## Kit median ({s['temperature']['kit_compare']:g} C, {s['process']['model_section']}, "
                 f"{s['supply']['vdd']:.2f} V, against {Path(s['process']['kit_liberty']).stem})")
        L.append("| cell table | median | max | entries | bound | verdict |")
        L.append("|---|---|---|---|---|---|")
        for g, v in k["groups"].items():
            L.append(f"| {g} | {v['median']*100:.1f} % | {v['max']*100:.1f} % | {v['n']} | {v['bound']*100:.0f} % ({v['class']}) | {'met' if v['ok'] else 'MISSED'} |")
        L.append("")
    for name, c in ch.items():
        if name.startswith("unseen_liberty") or name == "unseen_surfaces":
            b = s["bounds"]
            L.append(f"## {name}: worst error per arc and entry type (bound {b['unseen_rel']*100:g} % or "
                     f"{b['unseen_abs_ns']*1e3:g} ps, whichever is larger, at each point)")
            L.append("The judged figure of each group is its worst error over the limit at its own point; the error "
                     "and the limit are those of that point.")
            L.append("| arc entry | points | worst error / limit | at | error there | limit there | verdict |")
            L.append("|---|---|---|---|---|---|---|")
            for g, v in c["groups"].items():
                if "error" in v:
                    L.append(f"| {g} | 0 | not measured: {v['error']} | | | | MISSED |")
                    continue
                L.append(f"| {g} | {v['n']} | {v['worst_ratio']:.2f} | {v['worst_row']} | {v['worst_abs']*1e3:.2f} ps "
                         f"({v['worst_rel']*100:.2f} %) | {v['worst_limit']*1e3:.2f} ps | {'met' if v['ok'] else 'MISSED'} |")
            L.append("")
        if name.startswith("leakage_power") or name.startswith("capacitance"):
            route = ("the independent path's energy balance (the sum of every device's dissipation)"
                     if name.startswith("leakage_power") else "the independent path's input charge")
            L.append(f"## {name}: against {route} (bound {s['bounds']['indep_dc_rel']*100:g} %)")
            for g, v in c["groups"].items():
                if "error" in v:
                    L.append(f"- {g}: not measured: {v['error']} MISSED")
                    continue
                L.append(f"- {g}: written {v['worst_model']:.6g}, independent {v['worst_ref']:.6g}: "
                         f"{v['worst_rel']*100:.3f} % {'met' if v['ok'] else 'MISSED'}")
            L.append("")
    L += centre_section(run_dir, ch)
    if "leak_interior_score" in ch:
        L.append(f"## Leakage surfaces at the {s['unseen']['surface_shifts_per_cell']} unseen shifts (a score, not a gate): "
                 f"worst |ln(model/ngspice)| of every candidate")
        for g, v in ch["leak_interior_score"]["worst_ln"].items():
            L.append(f"- {g}: {v:.3f}")
        L.append("")
    for name, title in (("timed_path", f"a chain of {s['chain']['length']} {s['chain']['cell']}, side inputs "
                                        + ", ".join(str(v) for v in s["chain"]["side_values"])),
                        ("timed_path_user", "the user's path, spec.toml [user_chain]"),
                        ("timed_path_xorb", f"a chain of {s['chain_xorb']['length']} {s['chain_xorb']['cell']} on "
                                            f"{s['chain_xorb']['pin']}, side inputs "
                                            + ", ".join(str(v) for v in s["chain_xorb"]["side_values"]))):
        tp = ch.get(name)
        if not tp:
            continue
        L.append(f"## Timed path ({name}): {title}")
        words = (tp.get("chain") or {}).get("words")
        if words:
            L.append(f"Stages: {words}; path senses {', '.join(tp.get('senses') or [])}.")
        if tp.get("not_run"):
            L.append(f"Did not run: {tp['not_run']}")
        L.append("| corner | input edge | OpenSTA ns | calculator ns | ngspice ns | STA-calc ps | STA/ngspice-1 | verdict |")
        L.append("|---|---|---|---|---|---|---|---|")
        for r in tp.get("rows", []):
            L.append(f"| {r.get('corner')} | {r.get('edge')} | {_f(r.get('sta_ns'),6)} | {_f(r.get('calc_ns'),6)} | {_f(r.get('spice_ns'),6)} | "
                     f"{_f(r['d_sta_calc_ns']*1e3 if isinstance(r.get('d_sta_calc_ns'), (int, float)) else None,3)} | {_f(r.get('rel_sta_spice'),3)} | {'met' if r.get('ok') else 'MISSED'} |")
        L.append("")
    nv = ch.get("nominal_vth")
    if nv:
        L.append(f"## Nominal |Vth| against the independent path's own reading (bisection on operating points, "
                 f"checks.indep_vth; bound {s['bounds']['vth_indep_rel']*100:g} %)")
        for g, v in nv["groups"].items():
            L.append(f"- {g}: the run's {nv['values'][g]:.6f} V, independent {nv['own'][g]:.6f} V: "
                     f"{v['worst_rel']*100:.4f} % {'met' if v['ok'] else 'MISSED'}")
        L.append("")
    for name in ("sta_read", "yosys_map_equiv"):
        if name in ch:
            L.append(f"## {name}: {'passed' if ch[name]['ok'] else 'FAILED'}")
            if name == "yosys_map_equiv":
                for d in ch[name]["designs"]:
                    used = ", ".join(f"{spec.short_name(c)} x{n}" for c, n in sorted((d.get("cells") or {}).items()))
                    L.append(f"- {d['design']}: {'passed' if d['ok'] else 'FAILED'}; ABC used "
                             f"{used or 'no cell (see the details)'}"
                             + (f", area {d['area']:g}" if d.get("area") is not None else ""))
            L.append("")
    fp = run_dir / "faults.json"
    L.append("## Planted faults")
    if fp.is_file():
        for f in json.loads(fp.read_text()):
            if f.get("caught") is False:
                L.append(f"- {f['fault']}: NOT caught ({(f.get('error') or 'see tests/test_faults.py')[:300]})")
                continue
            extra = _fault_words(f)
            for k, v in (f.get("also") or {}).items():
                extra += f"; also {k}" + (_fault_words(v) if v else ": no figure")
            mv = f.get("moved")
            if mv and "main" in mv:
                extra += (f"; the point {mv['point']} moved from "
                          + ", ".join(f"{a} {mv['main'][a]:+.3f}" for a in mv["main"]) + " to "
                          + ", ".join(f"{a} {mv['fault'][a]:+.3f}" for a in mv["fault"]) + " sigma")
            L.append(f"- {f['fault']}: caught by {f['check']} on {f['arc']}{extra}")
    else:
        L.append("- not run with this run (tests/test_faults.py runs them)")
    L.append("")
    L.append("## " + unmet.render(unmet.collect(run_dir)).replace("\n", "\n", 1))
    text = "\n".join(L) + "\n"
    (run_dir / "report.md").write_text(text)
    return text
