"""The checks of the constant-delay leakage extremes (ucurve.rsm.optimum; docs/SPEC.md
"Constant-delay leakage extremes"):

  cell_d_unseen     the cell's delay surface D at the unseen shifts of tests/cases/unseen_shifts.json
                    against the independent path's D there (the mean of cell_rise and cell_fall over
                    the same arcs, checks.indep_arcs, measured for unseen_surfaces)
  cell_p_leak       the cell's leakage surfaces P (the paper's quadratic) and P_states (the chosen
                    model of each state, the mean over the states) on the held-out grid points and at
                    the interior shifts of tests/cases/interior_shifts.json, against the mean over
                    the states of checks.indep_leak there (measured for leak_interior)
  optimum_sampling  each problem's least and greatest against a dense sampling of its constraint set
  optimum_confirm   ngspice at every point of each problem (least and greatest), through the
                    product's decks (ucurve.rsm.grid.make_job) and through the independent path
                    (checks.indep_arcs, checks.indep_leak): the change of D from nominal within the
                    unseen-point limit of zero, and ln(P1/P0) within leak_ln of the surfaces' value

A cell whose D or P surface misses is marked in surfaces.json (cell_dp D, P or P_states
"excluded"); a point whose confirmation misses, or whose cell's surface is marked, is not reported
as a result (optimum.json "reported" false) and stands on the list of unmet figures by name.  A miss
of optimum_sampling fails the run: it is a fault of the solver, not of a model.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from .. import gates, spec
from ..rsm import optimum
from ..rsm import fit as rsm
from ..rsm import surfaces
from .common import SignoffError, with_cell_errors
from .indep_runs import interior_shifts, unseen_shifts

POINT_KEYS = [(pr, s) for pr in optimum.PROBLEMS for s in optimum.SENSES]


# ------------------------------------------------------------------------------------------------
# the cell's D and P surfaces

def _d_model(dp: dict, xl) -> np.ndarray:
    return dp["D"]["nominal_ns"] + rsm.predict(dp["D"]["coef"], xl)


def _xl(surf: dict, shs: list[dict]) -> np.ndarray:
    sig = surfaces.sigmas_of(surf)
    l_um = surf["drawn_l_um"]
    return np.array([rsm.variables(sh, sig, "leak", l_um) for sh in shs])


def check_cell_d_unseen(surf: dict, meas: dict) -> dict:
    """D at the unseen shifts against the independent path (meas: indep_runs.indep_surfaces)."""
    shs = unseen_shifts()
    rows, errors = [], {}
    for short, c in surf["cells"].items():
        try:
            dp = optimum.cell_dp(surf, short)
            m = meas.get(short)
            if m is None or "error" in m:
                raise SignoffError(m["error"] if m else "no independent measurement of the cell")
            r = m["result"]
            keys = r["arc_keys"]
            if r["shifts"] != shs or not set(dp["arcs"]) <= set(keys):
                raise SignoffError("measured at other shifts or arcs than the cell's D and tests/cases/unseen_shifts.json")
            model = _d_model(dp, _xl(surf, shs))
            for k, sh in enumerate(shs):
                vals = [r["arcs"][k * len(keys) + keys.index(a)][e] for a in dp["arcs"] for e in ("cell_rise", "cell_fall")]
                rows.append({"group": f"{short} D", "name": f"{short} D at {sh}", "ref": float(np.mean(vals)),
                             "model": float(model[k])})
        except Exception as e:
            errors[f"{short} D"] = {"ok": False, "n": 0, "error": e.args[0] if isinstance(e, SignoffError)
                                    else f"{type(e).__name__}: {e}"}
    v = gates.unseen_verdict(rows) if rows else {"ok": False, "why": "no rows", "groups": {}}
    return with_cell_errors({"check": "cell_d_unseen", **v}, errors)


def check_cell_p_leak(surf: dict, meas: dict) -> dict:
    """P and P_states on the held-out grid points (their figures in surfaces.json) and at the interior
    shifts against the mean over the states of the independent path (meas: indep_runs.indep_interior)."""
    shs = interior_shifts()
    rows, extra, errors = [], {}, {}
    for short, c in surf["cells"].items():
        try:
            dp = optimum.cell_dp(surf, short)
            m = meas.get(short)
            if m is None or "error" in m:
                raise SignoffError(m["error"] if m else "no independent measurement of the cell")
            r = m["result"]
            if r["shifts"] != shs or sorted(r["states"]) != sorted(dp["states"]):
                raise SignoffError("measured at other shifts or states than the cell's P and tests/cases/interior_shifts.json")
            ref = np.array([float(np.mean(x)) for x in r["leak_nw"]])          # nW, mean over the states
            xl = _xl(surf, shs)
            preds = {"P": dp["P"]["nominal_W"] * np.exp(rsm.predict(dp["P"]["coef"], xl)),
                     "P_states": surfaces.p_states_values(c["leakage"], xl)}
            for name, pred in preds.items():
                rows.append({"group": f"{short} {name} held-out", "worst_ln": dp[name]["heldout_worst_ln"]})
                err = np.abs(np.log(pred / 1e-9 / ref)) if np.all(pred > 0) and np.all(ref > 0) else np.full(len(ref), math.inf)
                j = int(np.argmax(err))
                rows.append({"group": f"{short} {name} interior", "worst_ln": float(err[j])})
                extra[f"{short} {name} interior"] = {"at": shs[j], "n": len(shs)}
        except Exception as e:
            why = e.args[0] if isinstance(e, SignoffError) else f"{type(e).__name__}: {e}"
            for name in ("P", "P_states"):
                for where in ("held-out", "interior"):
                    errors[f"{short} {name} {where}"] = {"ok": False, "n": 0, "error": why}
    v = gates.leak_verdict(rows) if rows else {"ok": False, "why": "no rows", "groups": {}}
    for g, x in extra.items():
        if g in v["groups"]:
            v["groups"][g].update(x)
    return with_cell_errors({"check": "cell_p_leak", **v}, errors)


def mark_cell_dp(surf: dict, dchk: dict, pchk: dict) -> None:
    """Mark in surfaces.json the cell surfaces that missed (cell_dp D, P, P_states "excluded")."""
    for g, v in dchk.get("groups", {}).items():
        if not v["ok"] and "error" not in v:
            cell = g.split()[0]
            surf["cells"][cell]["cell_dp"]["D"]["excluded"] = (
                f"unseen shifts: {v['worst_ratio']:.2f} times its limit at {v['worst_row']}")
    for g, v in pchk.get("groups", {}).items():
        if not v["ok"] and "error" not in v:
            cell, name, where = g.split()
            f = surf["cells"][cell]["cell_dp"][name]
            f["excluded"] = "; ".join(x for x in (f.get("excluded"), f"{where}: {v['worst_ln']:.3f} ln") if x)


# ------------------------------------------------------------------------------------------------
# the solution and its sampling

def solve_all(surf: dict) -> dict:
    """{cell: the solution of every problem (ucurve.rsm.optimum.solve_cell) or {"error": why}}."""
    out = {}
    for short in surf["cells"]:
        try:
            out[short] = optimum.solve_cell(surf, short)
        except Exception as e:
            out[short] = {"cell": short, "error": f"{type(e).__name__}: {e}"}
    return out


def check_sampling(sols: dict) -> dict:
    rows, errors = [], {}
    for short, sol in sols.items():
        if "error" in sol:
            errors[f"{short} (solution)"] = {"ok": False, "n": 0, "error": sol["error"]}
            continue
        rows += optimum.sampling_rows(sol)
    v = gates.sampling_verdict(rows) if rows else {"ok": False, "why": "no rows", "groups": {}}
    return with_cell_errors({"check": "optimum_sampling", **v}, errors)


# ------------------------------------------------------------------------------------------------
# ngspice at the points

def points_of(sol: dict) -> list[tuple[str, dict]]:
    """(name, shift in sigma units) of the nominal point and of every problem's least and greatest."""
    out = [("nominal", {a: 0.0 for a in optimum.shifts.AXES})]
    for pr, sense in POINT_KEYS:
        if pr in sol["problems"]:
            out.append((f"{pr} {sense}", sol["problems"][pr][sense]["shift_sigma"]))
    return out


def product_confirm(run_dir: Path, surf: dict, sols: dict, temp: float) -> dict:
    """{cell: {"points": names, "D_ns": [...], "P_W": [...], "arcs": {key: {entry: [...]}}} or {"error"}}:
    the product's decks (ucurve.rsm.grid.make_job: each fitted arc at the reference slew and load,
    and every input state's leakage) at the nominal point and every solution point, on benches
    prepared afresh in run_dir/optimum/ (extraction and device discovery)."""
    from concurrent.futures import ThreadPoolExecutor
    from ..rsm import grid as gridmod
    from ..sim import charz, spice
    work = Path(run_dir) / "optimum"
    work.mkdir(parents=True, exist_ok=True)
    sig = surfaces.sigmas_of(surf)
    cells = [c for c, s in sols.items() if "error" not in s]
    out = {}
    if not cells:
        return out
    try:
        with ThreadPoolExecutor(max_workers=max(1, min(len(cells), spice.workers()))) as ex:
            benches = list(ex.map(lambda c: charz.prepare(c, work), cells))
    except Exception as e:
        return {c: {"error": f"{type(e).__name__}: {e}"} for c in cells}
    made = []
    for b in benches:
        sol = sols[b.cell.short]
        try:
            ids = [k for k, a in enumerate(b.cell.arcs) if a.key in sol["D_arcs"]]
            if sorted(b.cell.arcs[k].key for k in ids) != sorted(sol["D_arcs"]):
                raise SignoffError(f"the cell's arcs do not hold the arcs of D {sol['D_arcs']}")
            names, pts = zip(*points_of(sol))
            job, reader = gridmod.make_job(b, temp, sig, list(pts), f"optimum_{b.cell.short}", arc_ids=ids)
            made.append((b, names, job, reader))
        except Exception as e:
            out[b.cell.short] = {"error": f"{type(e).__name__}: {e}"}
    if made:
        try:
            runs = spice.run_jobs([m[2] for m in made], work, label="optimum points (product)")
        except Exception as e:
            for b, *_ in made:
                out[b.cell.short] = {"error": f"{type(e).__name__}: {e}"}
            return out
        for (b, names, job, reader), res in zip(made, runs):
            try:
                g = reader(res, work)
                sol = sols[b.cell.short]
                D, _ = surfaces.cell_d_values({"cell": b.cell.short, "arcs": {k: g["arcs"][k] for k in sol["D_arcs"]}})
                P, _ = surfaces.cell_p_values({"cell": b.cell.short, "leakage": g["leakage"]})
                out[b.cell.short] = {"points": list(names), "D_ns": D.tolist(), "P_W": P.tolist(),
                                     "arcs": {k: {e: g["arcs"][k][e] for e in ("cell_rise", "cell_fall")} for k in sol["D_arcs"]}}
            except Exception as e:
                out[b.cell.short] = {"error": f"{type(e).__name__}: {e}"}
    return out


def indep_confirm(run_dir: Path, surf: dict, sols: dict, temp: float) -> dict:
    """The same points on the independent path: checks.indep_arcs on each arc of D (pin and side
    state from its key and the kit's function, checks.stimulus) at the surfaces' reference slew and
    load, and checks.indep_leak (the energy balance) in every input state, each shift converted to
    volts by the independent path with its own |Vth|.  Cached in run_dir/indep/optimum.json."""
    from . import indep_runs as ir
    _, indep_leak, _ = ir._indep()
    stimulus, indep_vth = ir.stim()
    out_p = Path(run_dir) / "indep" / "optimum.json"
    cache = ir._cache_read(out_p)
    th = stimulus.thresholds()
    res, jobs = {}, []
    for short, sol in sols.items():
        if "error" in sol:
            continue
        c = surf["cells"][short]

        def build(short=short, sol=sol, c=c):
            kc = stimulus.kit_cell(short)
            names, shs = zip(*points_of(sol))
            si = [indep_vth.sigma_volts(sh, Path(run_dir) / "indep" / "vth_own") for sh in shs]
            arcs = []
            for akey in sol["D_arcs"]:
                pin, when = ir.parse_arc_key(akey, kc.output)
                side, sense = stimulus.arc_stimulus(kc.function, kc.inputs, pin, when or None)
                arcs.append({"key": akey, "pin": pin, "side": side, "sense": sense})
            states, whens = ir._surface_states(stimulus, kc, short, c)
            pts = [{"pin": a["pin"], "side": a["side"], "sense": a["sense"], "slew_ns": c["ref_slew_ns"],
                    "load_pf": c["ref_load_pf"], "shift": si[k]} for k in range(len(shs)) for a in arcs]
            what = {"arcs": pts, "states": states, "shifts_sigma": list(shs), "leakage": indep_leak.leakage_key()}
            return ir.cache_key(run_dir, short, temp, si, what, th), (list(names), si, pts, arcs, states)

        plan = ir._plan(cache, res, short, build)
        if plan is None:
            continue
        jobs.append((short,) + plan)
    got = ir.arcs_by_cell(run_dir, temp, th, [(short, short, what[2]) for short, _, what in jobs], "optimum")

    def leak_fn(short, states, si):
        def fn():
            net, cname, ports = ir.netlist_of(run_dir, short)
            lk = indep_leak.measure_leakage(net, cname, ports, temp, states, si, Path(run_dir) / "indep" / f"optleak_{short}")
            return [x["leakage"] for x in lk]
        return fn
    leak = ir._run_cells([(short, leak_fn(short, what[4], what[1])) for short, _, what in jobs])
    for short, key, (names, si, pts, arcs, states) in jobs:
        g, lk = got[short], leak[short]
        if isinstance(g, dict) or "error" in lk:
            res[short] = {"key": key, "error": "; ".join(x["error"] for x in (g, lk) if isinstance(x, dict) and "error" in x)}
            continue
        n, na, ns = len(names), len(arcs), len(states)
        L = lk["result"]
        if len(g) != n * na or len(L) != n * ns:
            res[short] = {"key": key, "error": f"{len(g)} arc and {len(L)} leakage results for {n} points"}
            continue
        D = [float(np.mean([g[k * na + a][e] for a in range(na) for e in ("cell_rise", "cell_fall")])) for k in range(n)]
        P = [float(np.mean([L[s * n + k] for s in range(ns)])) * 1e-9 for k in range(n)]
        res[short] = {"key": key, "result": {"points": names, "D_ns": D, "P_W": P,
                                             "arcs": {a["key"]: {e: [g[k * na + i][e] for k in range(n)]
                                                                 for e in ("cell_rise", "cell_fall")}
                                                      for i, a in enumerate(arcs)}}}
    ir._cache_write(out_p, {n: v for n, v in {**cache, **res}.items() if "key" in v and "result" in v})
    return {k: (v["result"] if "result" in v else {"error": v["error"]}) for k, v in res.items()}


def confirm_rows(sol: dict, path: str, meas: dict, bounds: dict) -> tuple[list[dict], dict]:
    """The rows of confirm_verdict for one cell and path, and each point's simulated figures."""
    if list(meas["points"]) != [n for n, _ in points_of(sol)]:
        raise SignoffError(f"the {path} path measured the points {meas['points']}, not the solution's")
    D, P = meas["D_ns"], meas["P_W"]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in list(D) + list(P)) or P[0] <= 0:
        raise SignoffError(f"the {path} path gave a value that is not a finite number (or a nominal leakage <= 0)")
    rows, figs = [], {}
    for k, (name, _) in enumerate(points_of(sol)):
        if k == 0:
            continue
        pr, sense = name.split()
        r = sol["problems"][pr][sense]
        dch = D[k] - D[0]
        lnp = math.log(P[k] / P[0]) if P[k] > 0 else -math.inf
        grp = f"{sol['cell']} {pr} {sense}"
        rows.append({"group": grp, "term": "delay", "path": path, "error": dch,
                     "limit": gates.unseen_limit(D[k], bounds)})
        rows.append({"group": grp, "term": "leak", "path": path, "error": lnp - r["ln_ratio"], "limit": bounds["leak_ln"]})
        figs[grp] = {"d_change_ns": dch, "d_ns": D[k], "d0_ns": D[0], "ln_ratio": lnp,
                     "arcs": {key: {e: v[e][k] - v[e][0] for e in v} for key, v in meas["arcs"].items()}}
    return rows, figs


def check_confirm(sols: dict, prod: dict, indep: dict) -> tuple[dict, dict]:
    """optimum_confirm and each point's simulated figures per path ({group: {path: figures}})."""
    bounds = spec.load()["bounds"]
    rows, errors, figs = [], {}, {}
    for short, sol in sols.items():
        if "error" in sol:
            errors[f"{short} (solution)"] = {"ok": False, "n": 0, "error": sol["error"]}
            continue
        try:
            cell_rows = []
            for path, meas in (("product", prod.get(short)), ("independent", indep.get(short))):
                if meas is None or "error" in meas:
                    raise SignoffError(f"{path} path: " + (meas["error"] if meas else "not measured"))
                r, f = confirm_rows(sol, path, meas, bounds)
                cell_rows += r
                for g, x in f.items():
                    figs.setdefault(g, {})[path] = x
            rows += cell_rows
        except Exception as e:
            why = e.args[0] if isinstance(e, SignoffError) else f"{type(e).__name__}: {e}"
            for pr, sense in POINT_KEYS:
                errors[f"{short} {pr} {sense}"] = {"ok": False, "n": 0, "error": why}
    v = gates.confirm_verdict(rows) if rows else {"ok": False, "why": "no rows", "groups": {}}
    return with_cell_errors({"check": "optimum_confirm", **v}, errors), figs


def reported(sol: dict, dp: dict, pr: str, conf: dict | None) -> tuple[bool, list[str]]:
    """Whether a point is reported as a result, and why not: its confirmation met, and its cell's D
    and the P it is solved on (the paper's P for equations (10) and (11) on a plane, P_states for the
    problems by the states) not marked."""
    why = []
    if conf is None:
        why.append("not confirmed: no verdict")
    elif "error" in conf:
        why.append(f"not confirmed: {conf['error']}")
    elif not conf["ok"]:
        why.append(f"confirmation missed: {conf['worst_term']} on the {conf['worst_path']} path, "
                   f"{conf['worst_ratio']:.2f} times its limit")
    for k in ("D", "P" if pr in optimum.PLANES else "P_states"):
        if dp[k].get("excluded"):
            why.append(f"the cell's {k} surface is left out ({dp[k]['excluded']})")
    return not why, why


def run_stage(run_dir: Path, surf: dict, temp: float, checks: dict, gate) -> dict:
    """Solve, sample and confirm every cell of surf; the checks optimum_sampling and optimum_confirm
    go into checks (by gate); writes run_dir/optimum.json; returns it."""
    sols = solve_all(surf)
    gate(checks, "optimum_sampling", lambda: check_sampling(sols))
    ok_sols = {c: s for c, s in sols.items() if "error" not in s}
    prod = product_confirm(run_dir, surf, ok_sols, temp)
    indep = indep_confirm(run_dir, surf, ok_sols, temp)
    figs = {}

    def conf():
        c, f = check_confirm(sols, prod, indep)
        figs.update(f)
        return c
    gate(checks, "optimum_confirm", conf)
    cg = checks["optimum_confirm"].get("groups", {})
    for short, sol in sols.items():
        if "error" in sol:
            continue
        dp = surf["cells"][short]["cell_dp"]
        for pr, sense in POINT_KEYS:
            g = f"{short} {pr} {sense}"
            r = sol["problems"][pr][sense]
            r["ngspice"] = figs.get(g, {})
            r["reported"], r["not_reported"] = reported(sol, dp, pr, cg.get(g))
    out = {"format": "ucurve optimum 1", "run": surf.get("run"), "temperature": temp, "cells": sols}
    (Path(run_dir) / "optimum.json").write_text(json.dumps(out, indent=1, default=str))
    return out
