"""Fit the response surfaces of a grid run and write the surfaces file (surfaces.json).

The grid lies inside the model domain (spec.toml [domain], [grid.levels]); so do the surfaces: an
estimate outside the domain is refused (ucurve.sim.shifts.check), never extrapolated.

Every delay surface, and the paper's leakage model, is equation (1) of the paper, a full quadratic in
the four shifts (the leakage parts model adds terms, see below), with coefficients fitted by one of
two criteria (ucurve.rsm.fit.CRITERIA): least squares, or minimax (the least worst
error over the fitting points).  Each response or model below is fitted by both, and the candidate
used is chosen on the fitting points alone, by cross-validation; the points that judge a surface
afterwards (the unseen shifts of the delay surfaces, the held-out grid points of the leakage
surfaces) never choose.  A tie goes to the first candidate in the order given (the paper's first).

Delay, per arc and entry (cell_rise, cell_fall, rise_transition, fall_transition) at the reference
slew and load, fitted on every grid point, responses:
  - "difference": T_d1 - T_d0 (ns), the paper's response;
  - "ln_ratio":   ln(T_d1/T_d0).
Choice: five-fold cross-validation over the grid (fold k = the points whose index sum is k mod 5,
each fold predicted by the fit on the other four), score = the worst error over the specification's
unseen-point limit (5 % or 2 ps of the simulated value).

Leakage, per input state, fitted on the training points (the grid less the fixed held-out set):
  - "paper": one equation-(1) quadratic of ln(P_leak1/P_leak0), the paper's model;
  - "parts": the state's power split exactly into per-device parts (ucurve.sim.charz.PARTS), each
    part's ln(P_k/P_k0) a surface of its own, the model being the sum of the parts; the surfaces
    are equation (1), or equation (1) with the cubic or the cubic and quartic terms of the two
    threshold shifts (ucurve.rsm.fit.TERMS).
Choice: cross-validation on the training points whose folds leave out whole levels (level_folds:
one fold per axis and level of spec.toml [grid] leak_cv_level_indices, the levels at -1 and +1
sigma, 0.75 and 2.25 sigma for dl_p), so that every left-out point lies between the training levels
of its axis; score = the mean over the folds of each fold's worst |ln(model/ngspice)|.  The chosen
candidate, refitted on every training point, is then judged once on the held-out points, and that
figure is reported as it is; the state's model is used where it is within the specification's
leak_ln bound, else the state stands on the list of unmet figures.  The sign-off judges the chosen
candidate once more between the grid's levels, at the fixed interior shifts of
tests/cases/interior_shifts.json (check leak_interior, ucurve.signoff.check_surfaces), and leaves
out a state that misses there too.  The other candidates' held-out and interior figures are
recorded for the report and choose nothing.
"""
from __future__ import annotations

import itertools
import json
import math
import os
from pathlib import Path

import numpy as np

from .. import spec
from . import fit as rsm
from .. import gates
from ..sim import shifts
from . import grid as gridmod


RESPONSES = ("difference", "ln_ratio")
# {name: (response or model, criterion)}; on a tie the first in this order is chosen
DELAY_CANDIDATES = {"difference": ("difference", "least_squares"), "ln_ratio": ("ln_ratio", "least_squares"),
                    "difference_minimax": ("difference", "minimax"), "ln_ratio_minimax": ("ln_ratio", "minimax")}
# {name: (model, criterion, terms)}; on a tie the first in this order is chosen.  The paper's model
# by least squares and by minimax; the parts model by least squares part by part with the terms of
# equation (1) and with the cubic ("eq1+vth3") and quartic ("eq1+vth34") terms of the threshold
# shifts (ucurve.rsm.fit.TERMS), and jointly with equation (1)'s terms (every part refined so that
# the sum fits the total, ucurve.rsm.fit.fit_parts_joint, at most rsm.JOINT_STEPS accepted steps).
# A minimax fit of each part on its own does not bound the error of their sum, so it is not a candidate.
LEAK_CANDIDATES = {"paper": ("paper", "least_squares", "eq1"), "parts": ("parts", "least_squares", "eq1"),
                   "paper_minimax": ("paper", "minimax", "eq1"), "parts_joint": ("parts", "joint", "eq1"),
                   "parts_vth3": ("parts", "least_squares", "eq1+vth3"),
                   "parts_vth34": ("parts", "least_squares", "eq1+vth34")}


def worst_ln(pred, meas) -> float:
    """The largest |ln(pred/meas)|; infinite where a prediction is not positive."""
    pred, meas = np.asarray(pred, dtype=float), np.asarray(meas, dtype=float)
    if pred.shape != meas.shape or pred.size == 0:
        raise ValueError("worst_ln needs two arrays of one non-zero size")
    if np.any(pred <= 0) or np.any(meas <= 0):
        return float("inf")
    return float(np.max(np.abs(np.log(pred / meas))))


def nominal_index(points) -> int:
    for i, p in enumerate(points):
        if all(v == 0 for v in p.values()):
            return i
    raise ValueError("grid has no nominal point")


def folds(indices, rem_out: int | None = None) -> list[np.ndarray]:
    """Boolean masks of the cross-validation folds: index sum k mod holdout_mod, for every k but
    rem_out (the held-out remainder, when the folds are of the training points)."""
    g = spec.load()["grid"]
    s = np.array([sum(i) % g["holdout_mod"] for i in indices])
    return [s == k for k in range(g["holdout_mod"]) if k != rem_out]


def level_folds(indices) -> list[np.ndarray]:
    """Boolean masks of the leakage surfaces' cross-validation folds (spec.toml [grid]
    leak_cv_level_indices): one fold per axis and listed level, holding every point whose index on
    that axis is that level.  A fit on the other points has the levels on both sides of the left-out
    one, so each left-out point lies between the training levels of that axis."""
    g = spec.load()["grid"]
    idx = np.array([tuple(i) for i in indices], dtype=int)
    if idx.ndim != 2 or idx.shape[1] != len(shifts.AXES):
        raise ValueError(f"level_folds needs one index per axis ({len(shifts.AXES)}) for every point")
    out = []
    for a in range(len(shifts.AXES)):
        top = int(idx[:, a].max())
        for lv in g["leak_cv_level_indices"]:
            if not 0 < lv < top:
                raise spec.SpecError(f"[grid] leak_cv_level_indices: level {lv} of {shifts.AXES[a]} is not "
                                     f"between two other levels (0 to {top})")
            out.append(idx[:, a] == lv)
    return out


def delay_response(y, y0) -> dict:
    y = np.asarray(y, dtype=float)
    if np.any(y <= 0) or y0 <= 0:
        raise ValueError("a delay or transition that is not positive has no ln ratio")
    return {"difference": y - y0, "ln_ratio": np.log(y / y0)}


def delay_value(response: str, nominal: float, q):
    """The delay (ns) from a response's prediction q."""
    if response == "difference":
        return nominal + q
    if response == "ln_ratio":
        return nominal * np.exp(q)
    raise ValueError(f"unknown delay response {response!r}")


def delay_weights(response: str, y, bounds: dict) -> np.ndarray:
    """Each grid point's allowed error in the response's own units: the unseen-point limit (5 % or
    2 ps of the simulated delay) for Td1 - Td0, and that limit over the delay for ln(Td1/Td0) (its
    first-order size in ln).  The minimax fits of the delay make the largest error over these small."""
    y = np.asarray(y, dtype=float)
    lim = np.array([gates.unseen_limit(v, bounds) for v in y])
    if response == "difference":
        return lim
    if response == "ln_ratio":
        return lim / y
    raise ValueError(f"unknown delay response {response!r}")


def _delay_fit(X, r, y, response: str, criterion: str, bounds: dict) -> dict:
    w = delay_weights(response, y, bounds) if criterion == "minimax" else None
    return rsm.fit(X, r, criterion, weights=w)


def cv_delay(X, y, y0: float, response: str, criterion: str, masks, bounds: dict) -> float:
    """Worst |error| / unseen limit over the folds, each fold predicted by the fit on the others."""
    r = delay_response(y, y0)[response]
    worst = 0.0
    for m in masks:
        f = _delay_fit(X[~m], r[~m], y[~m], response, criterion, bounds)
        pred = delay_value(response, y0, rsm.predict(f["coef"], X[m]))
        lim = np.array([gates.unseen_limit(v, bounds) for v in y[m]])
        worst = max(worst, float(np.max(np.abs(pred - y[m]) / lim)))
    return worst


def worst_abs(pred, meas) -> float:
    """The largest |pred - meas| (the worst error of a delay fit on the grid, ns)."""
    pred, meas = np.asarray(pred, dtype=float), np.asarray(meas, dtype=float)
    if pred.shape != meas.shape or pred.size == 0:
        raise ValueError("worst_abs needs two arrays of one non-zero size")
    return float(np.max(np.abs(pred - meas)))


def leak_use(chosen: str, heldout_worst_ln: float, bound: float):
    """The leakage model a state uses: the chosen one when its held-out figure is within the bound
    (at the bound included), else none (the state is left out)."""
    if not math.isfinite(heldout_worst_ln):
        return None
    return chosen if heldout_worst_ln <= bound else None


def choose(scores: dict, order) -> str:
    """The key of the lowest score; the first of `order` on a tie."""
    best = None
    for k in order:
        if best is None or scores[k] < scores[best]:
            best = k
    return best


def line_minimax(x, y, w=None) -> float:
    """The least worst weighted error max |p(x_i) - y_i| / w_i of any quadratic p through the points
    (exact discrete minimax: the largest alternation level over every four points)."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    w = np.ones_like(y) if w is None else np.asarray(w, dtype=float)
    if len(x) < 4:
        return 0.0
    best = 0.0
    for sub in itertools.combinations(range(len(x)), 4):
        s = list(sub)
        A = np.column_stack([x[s] ** 0, x[s], x[s] ** 2, (-1.0) ** np.arange(4) * w[s]])
        try:
            best = max(best, abs(float(np.linalg.solve(A, y[s])[-1])))
        except np.linalg.LinAlgError:
            continue
    return best


def line_bounds(pts, X, y, w=None) -> dict:
    """{axis: bound}: on the grid line of each axis through the nominal point (the other three at 0),
    the least worst error that any quadratic in that axis's variable reaches.  Every equation-(1)
    surface, restricted to such a line, is a quadratic in that variable, so the largest of these is a
    lower bound of the worst error on the grid points of any equation-(1) fit of y."""
    out = {}
    for k, a in enumerate(shifts.AXES):
        sel = [i for i, p in enumerate(pts) if all(p[b] == 0 for b in shifts.AXES if b != a)]
        out[a] = line_minimax(X[sel, k], np.asarray(y)[sel], None if w is None else np.asarray(w)[sel])
    return out


def line_values(pts, y) -> dict:
    """{axis: [[level, value], ...]} on the grid line of each axis through nominal."""
    out = {}
    for a in shifts.AXES:
        sel = [i for i, p in enumerate(pts) if all(p[b] == 0 for b in shifts.AXES if b != a)]
        out[a] = [[pts[i][a], float(y[i])] for i in sel]
    return out


def _leak_fit(model: str, criterion: str, terms: str, X, tot, parts, p0, c_val):
    """One leakage candidate fitted on (X, tot, parts): (its record, X -> predicted power in W)."""
    if model == "paper":
        f = rsm.fit(X, np.log(tot / c_val), criterion, terms=terms)
        return ({"coef": f["coef"], "terms": terms, "adj_r2": f["adj_r2"], "r2": f["r2"]},
                lambda Z: c_val * np.exp(rsm.predict(f["coef"], Z, terms)))
    if criterion == "joint":
        if terms != "eq1":
            raise ValueError(f"the joint parts fit takes the terms of equation (1) only, not {terms!r}")
        P = rsm.fit_parts_joint(X, parts, p0, tot)
    else:
        P = rsm.fit_parts(X, parts, p0, tot, criterion, terms=terms)
    fn = lambda Z: rsm.predict_parts(P, Z)
    # R^2 of ln(sum of parts / nominal) on the fitting points; adjusted R^2 counts every part's
    # coefficients (None where they are as many as the points)
    y = np.log(tot / c_val)
    ss_tot = float(np.sum((y - y.mean()) ** 2))
    r2 = 1.0 - float(np.sum((np.log(np.maximum(fn(X), 1e-300) / c_val) - y) ** 2)) / ss_tot if ss_tot > 0 else float("nan")
    n_coef, n = sum(len(p["coef"]) - 1 for p in P), len(y)
    adj = 1.0 - (1.0 - r2) * (n - 1) / (n - n_coef - 1) if n > n_coef + 1 else None
    return {"parts": P, "r2": r2, "adj_r2": adj, "n_coef": n_coef}, fn


def fit_cell(g: dict, sig: shifts.Sigmas) -> dict:
    s = spec.load()
    bounds = s["bounds"]
    bound = bounds["leak_ln"]
    pts = g["points"]
    c = nominal_index(pts)
    l_um = s["grid"]["drawn_l_um"]
    Xd = np.array([rsm.variables(p, sig, "delay", l_um) for p in pts])
    Xl = np.array([rsm.variables(p, sig, "leak", l_um) for p in pts])
    idx = [tuple(i) for i in g["indices"]]
    ho = np.array([gridmod.held_out(i) for i in idx])
    tr = ~ho
    all_folds = folds(idx)
    delay = {}
    for key, ent in g["arcs"].items():
        delay[key] = {}
        for e in gridmod.ENTRIES:
            y = np.asarray(ent[e], dtype=float)
            y0 = float(y[c])
            resp = delay_response(y, y0)
            cands = {}
            for name, (r, crit) in DELAY_CANDIDATES.items():
                f = _delay_fit(Xd, resp[r], y, r, crit, bounds)
                pred = delay_value(r, y0, rsm.predict(f["coef"], Xd))
                cands[name] = {"response": r, "criterion": crit, "coef": f["coef"], "adj_r2": f["adj_r2"],
                               "r2": f["r2"], "worst_grid_ns": worst_abs(pred, y),
                               "cv_worst_over_limit": cv_delay(Xd, y, y0, r, crit, all_folds, bounds)}
            chosen = choose({k: v["cv_worst_over_limit"] for k, v in cands.items()}, DELAY_CANDIDATES)
            lim = np.array([gates.unseen_limit(v, bounds) for v in y])
            delay[key][e] = {"nominal_ns": y0, "chosen": chosen, "candidates": cands,
                             # lower bound of the worst error over its limit on the grid of any
                             # equation-(1) fit of Td1 - Td0 (ucurve.rsm.surfaces.line_bounds)
                             "line_bound_over_limit_difference": line_bounds(pts, Xd, resp["difference"], lim),
                             # the simulated values on each axis's grid line through nominal (ns)
                             "line_values_ns": line_values(pts, y)}
    leak = {}
    tr_idx = [i for i, h in zip(idx, ho) if not h]
    tr_folds = level_folds(tr_idx)
    for when, L in g["leakage"].items():
        tot = np.asarray(L["total"], dtype=float)
        c_val = float(tot[c])
        allparts = {k: np.asarray(v, dtype=float) for k, v in L["parts"].items()}
        p0 = {k: float(v[c]) for k, v in allparts.items()}
        Xt, tt = Xl[tr], tot[tr]
        pt = {k: v[tr] for k, v in allparts.items()}
        cands = {}
        for name, (model, crit, terms) in LEAK_CANDIDATES.items():
            # the choice: cross-validation on the training points only, each fold one level of one
            # axis left out; the score is the mean over the folds of each fold's worst |ln error|
            fw = []
            for m in tr_folds:
                _, fn = _leak_fit(model, crit, terms, Xt[~m], tt[~m], {k: v[~m] for k, v in pt.items()}, p0, c_val)
                fw.append(worst_ln(fn(Xt[m]), tt[m]))
            # the candidate on every training point, judged once on the held-out points
            rec, fn = _leak_fit(model, crit, terms, Xt, tt, pt, p0, c_val)
            cands[name] = {"model": model, "criterion": crit, "terms": terms, **rec,
                           "cv_score_ln": float(np.mean(fw)), "cv_fold_worst_ln": fw, "cv_worst_ln": max(fw),
                           "heldout_worst_ln": worst_ln(fn(Xl[ho]), tot[ho])}
        chosen = choose({k: v["cv_score_ln"] for k, v in cands.items()}, LEAK_CANDIDATES)
        held = cands[chosen]["heldout_worst_ln"]
        # lower bounds on the grid (ucurve.rsm.surfaces.line_bounds): of any equation-(1) fit of
        # ln(P1/P0) (the paper's model), and of each part that carries a quarter of the state's
        # power or more somewhere on a line (the parts model fits each part's ln by equation (1))
        lb_parts = {}
        for k, v in allparts.items():
            big = [i for i, p in enumerate(pts) if sum(x != 0 for x in p.values()) <= 1 and v[i] >= 0.25 * tot[i]]
            if big:
                lb_parts[k] = max(line_bounds(pts, Xl, np.log(np.maximum(v, rsm.RESOLUTION * tot.min()) / max(p0[k], 1e-300)))
                                  .values())
        leak[when] = {"nominal_W": c_val, "chosen": chosen, "heldout_worst_ln": held,
                      "use": leak_use(chosen, held, bound), "candidates": cands,
                      "line_bound_ln_paper": line_bounds(pts, Xl, np.log(tot / c_val)),
                      "line_bound_ln_parts": lb_parts}
    out = {"cell": g["cell"], "temperature": g["temperature"], "ref_slew_ns": g["slew"], "ref_load_pf": g["load"],
           "delay": delay, "leakage": leak, "n_points": len(pts), "n_heldout": int(ho.sum()),
           "n_training": int(tr.sum())}
    if g["arcs"] and g["leakage"]:
        out["cell_dp"] = fit_cell_dp(g, sig, leak)
    return out


def cell_d_values(g: dict) -> tuple[np.ndarray, list[str]]:
    """The cell's delay D at each grid point (ns): the mean of cell_rise and cell_fall over the arcs
    of the grid (docs/SPEC.md "Constant-delay leakage extremes"), and those arcs' keys."""
    keys = sorted(g["arcs"])
    if not keys:
        raise ValueError(f"{g['cell']}: the grid holds no arc, so the cell has no delay D")
    y = np.mean([np.asarray(g["arcs"][k][e], dtype=float) for k in keys for e in ("cell_rise", "cell_fall")], axis=0)
    return y, keys


def cell_p_values(g: dict) -> tuple[np.ndarray, list[str]]:
    """The cell's leakage P at each grid point (W): the mean over its input states, each weighted
    equally, and the states."""
    states = sorted(g["leakage"])
    if not states:
        raise ValueError(f"{g['cell']}: the grid holds no input state, so the cell has no leakage P")
    return np.mean([np.asarray(g["leakage"][w]["total"], dtype=float) for w in states], axis=0), states


def p_states_values(leak: dict, xl) -> np.ndarray:
    """P by the states: the mean over the states of each state's chosen leakage candidate (W) at the
    variables xl (one row per shift).  Every state counts, those left out by a gate included: P is
    the mean over all the states, and this model is judged on its own."""
    return np.mean([leak_values(f, f["chosen"], xl) for _, f in sorted(leak.items())], axis=0)


def fit_cell_dp(g: dict, sig: shifts.Sigmas, leak: dict) -> dict:
    """The cell's delay D and leakage P as surfaces of their own (docs/SPEC.md "Constant-delay leakage
    extremes", after section 4.4 of the paper), both on the variables of equation (8), x = (dVthP,
    dVthN, ln(LP1/LP0), ln(LN1/LN0)), so that equation (9) holds them in one x:
      D: the paper's response Td1 - Td0 (ns) by equation (1), least squares on every grid point;
      P: the paper's ln(P1/P0) by equation (1), least squares on the training points, with its
         figure on the held-out points;
      P_states: the chosen leakage candidate of each state (fitted on the training points), the
         mean over the states, with its figure on the held-out points."""
    pts = g["points"]
    c = nominal_index(pts)
    l_um = spec.load()["grid"]["drawn_l_um"]
    X = np.array([rsm.variables(p, sig, "leak", l_um) for p in pts])
    ho = np.array([gridmod.held_out(tuple(i)) for i in g["indices"]])
    tr = ~ho
    yd, keys = cell_d_values(g)
    d0 = float(yd[c])
    fd = rsm.fit(X, yd - d0, "least_squares")
    yp, states = cell_p_values(g)
    p0 = float(yp[c])
    fp = rsm.fit(X[tr], np.log(yp[tr] / p0), "least_squares")
    pred_p = p0 * np.exp(rsm.predict(fp["coef"], X[ho]))
    return {"variables": "leak", "arcs": keys, "states": states,
            "D": {"response": "difference", "nominal_ns": d0, "coef": fd["coef"], "adj_r2": fd["adj_r2"],
                  "r2": fd["r2"], "worst_grid_ns": worst_abs(d0 + rsm.predict(fd["coef"], X), yd)},
            "P": {"model": "paper", "nominal_W": p0, "coef": fp["coef"], "adj_r2": fp["adj_r2"], "r2": fp["r2"],
                  "heldout_worst_ln": worst_ln(pred_p, yp[ho])},
            "P_states": {"model": "chosen per state", "nominal_W": p0,
                         "heldout_worst_ln": worst_ln(p_states_values(leak, X[ho]), yp[ho])}}


FIT_TIMEOUT_S = 3600      # a generous guard against a hung fit process; its expiry is an error


def _tasks(grids: dict) -> list[tuple[str, str, dict]]:
    """The fits of fit_cells, one a task: (cell, part, the cell's grid holding that part alone):
    part "delay" (every arc and entry) or "leak <state>" (one input state's leakage)."""
    out = []
    for c, g in grids.items():
        out.append((c, "delay", {**g, "leakage": {}}))
        for when, L in g["leakage"].items():
            out.append((c, f"leak {when}", {**g, "arcs": {}, "leakage": {when: L}}))
    return out


def fit_cells(grids: dict, sig: shifts.Sigmas, workers: int | None = None) -> dict:
    """fit_cell of every cell.  With more than one worker (at most `workers` at a time, default the
    run's ngspice workers) each cell's delay surfaces and each of its states' leakage surfaces fit in
    a process of their own with one BLAS thread, and each cell's parts are put together again (a fit
    of one arc or state reads nothing of the others); a single worker fits every cell in this
    process.  The fits are the same either way (tests/rsm/test_surfaces.py)."""
    from ..sim import spice
    n = workers or spice.workers()
    if n <= 1 or not grids:
        return {c: fit_cell(g, sig) for c, g in grids.items()}
    import subprocess
    import sys
    import tempfile
    from concurrent.futures import ThreadPoolExecutor
    here = str(Path(__file__).resolve().parents[2])
    env = {**os.environ, "PYTHONPATH": here + os.pathsep + os.environ.get("PYTHONPATH", ""),
           "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}
    sg = json.dumps({"vth_p": sig.vth_p, "vth_n": sig.vth_n, "vth_frac": sig.vth_frac, "l_frac": sig.l_frac})
    tasks = _tasks(grids)
    with tempfile.TemporaryDirectory(prefix="ucurve_fit_") as d:
        def one(k):
            c, part, g = tasks[k]
            src, dst = Path(d) / f"{k}_grid.json", Path(d) / f"{k}_fit.json"
            src.write_text(json.dumps(g))
            r = subprocess.run([sys.executable, "-c", "import sys; from ucurve.rsm import surfaces; "
                                "surfaces._fit_file(*sys.argv[1:])", str(src), str(dst), sg],
                               env=env, capture_output=True, text=True, timeout=FIT_TIMEOUT_S)
            if r.returncode != 0 or not dst.is_file():
                raise RuntimeError(f"the surface fit of {c} ({part}) failed (exit {r.returncode}):\n{r.stderr[-3000:]}")
            return json.loads(dst.read_text())
        # the largest tasks (points times surfaces) first, so that the last ones are short
        order = sorted(range(len(tasks)), key=lambda k: -len(tasks[k][2]["points"]) * (
            len(tasks[k][2]["arcs"]) + 3 * len(tasks[k][2]["leakage"])))
        with ThreadPoolExecutor(max_workers=min(n, len(tasks))) as ex:
            res = dict(zip(order, ex.map(one, order)))
    out = {}
    for k, (c, part, _) in enumerate(tasks):
        if part == "delay":
            out[c] = res[k]
    for k, (c, part, _) in enumerate(tasks):
        if part != "delay":
            out[c]["leakage"].update(res[k]["leakage"])
    for c, g in grids.items():
        if g["arcs"] and g["leakage"]:
            out[c]["cell_dp"] = fit_cell_dp(g, sig, out[c]["leakage"])
    return out


def _fit_file(src: str, dst: str, sigmas: str) -> None:
    """fit_cell of the grid in file src, written to dst (the worker of fit_cells)."""
    s = json.loads(sigmas)
    out = fit_cell(json.loads(Path(src).read_text()), shifts.Sigmas(s["vth_p"], s["vth_n"], s["vth_frac"], s["l_frac"]))
    Path(dst).write_text(json.dumps(out))


def build(grids: dict, sig: shifts.Sigmas, run: dict) -> dict:
    return {"format": "ucurve surfaces 3",
            "model": "equation (1), full quadratic; see ucurve/rsm/fit.py for the variables",
            "variables": rsm.VAR_NAMES, "sigmas": {"vth_p": sig.vth_p, "vth_n": sig.vth_n,
                                                    "vth_frac": sig.vth_frac, "l_frac": sig.l_frac},
            "drawn_l_um": spec.load()["grid"]["drawn_l_um"],
            "run": run, "cells": fit_cells(grids, sig)}


def sigmas_of(surf: dict) -> shifts.Sigmas:
    s = surf["sigmas"]
    return shifts.Sigmas(s["vth_p"], s["vth_n"], s["vth_frac"], s["l_frac"])


def delay_at(f: dict, xd) -> float:
    """A delay surface's value (ns) at the variables xd (one row), by its chosen candidate."""
    cand = f["candidates"][f["chosen"]]
    return float(delay_value(cand["response"], f["nominal_ns"], rsm.predict(cand["coef"], xd))[0])


def leak_values(f: dict, name: str, xl) -> np.ndarray:
    """A leakage candidate's values (W) at the variables xl (one row per shift)."""
    cand = f["candidates"][name]
    if cand["model"] == "parts":
        return np.asarray(rsm.predict_parts(cand["parts"], xl), dtype=float)
    if cand["model"] == "paper":
        return f["nominal_W"] * np.exp(rsm.predict(cand["coef"], xl, cand["terms"]))
    raise ValueError(f"unknown leakage model {cand['model']!r}")


def leak_grad(f: dict, name: str, xl) -> np.ndarray:
    """The gradient (W per unit of each variable) of a leakage candidate at the variables xl (one row
    per shift): shape (shifts, variables)."""
    cand = f["candidates"][name]
    if cand["model"] == "parts":
        return np.asarray(rsm.predict_parts_grad(cand["parts"], xl), dtype=float)
    if cand["model"] == "paper":
        c = np.asarray(cand["coef"], dtype=float)
        q = rsm.design(xl, cand["terms"]) @ c
        return (f["nominal_W"] * np.exp(q))[:, None] * np.einsum("mcn,c->mn", rsm.design_grad(xl, cand["terms"]), c)
    raise ValueError(f"unknown leakage model {cand['model']!r}")


def p_states_grad(leak: dict, xl) -> np.ndarray:
    """The gradient of p_states_values: shape (shifts, variables)."""
    return np.mean([leak_grad(f, f["chosen"], xl) for _, f in sorted(leak.items())], axis=0)


def leak_left_out(f: dict) -> str | None:
    """Why a state's leakage surface is left out, or None where it is used: the sign-off's reason
    (`excluded`: it misses between the grid's levels), or the chosen model missing the bound on the
    held-out points (`use` null)."""
    if f.get("excluded"):
        return f["excluded"]
    if not f["use"]:
        return (f"the {f['chosen']} model (chosen on the training points) misses the bound on the held-out "
                f"points ({f['heldout_worst_ln']:.3f} ln)")
    return None


def leak_at(f: dict, name: str, xl) -> float:
    """A leakage candidate's value (W) at the variables xl (one row)."""
    return float(leak_values(f, name, xl)[0])


def _variables(surf: dict, shift: dict):
    sig = sigmas_of(surf)
    shift = shifts.check(shift)          # outside the model domain: refused, never extrapolated
    l_um = surf["drawn_l_um"]
    return (np.array([rsm.variables(shift, sig, "delay", l_um)]),
            np.array([rsm.variables(shift, sig, "leak", l_um)]))


def estimate(surf: dict, cell: str, shift: dict) -> dict:
    """Instant estimate from the surfaces: delay of each arc/entry (ns) and leakage per state (W)."""
    if cell not in surf["cells"]:
        raise KeyError(f"no surfaces for {cell}; cells with surfaces: {', '.join(surf['cells']) or 'none'}")
    xd, xl = _variables(surf, shift)
    c = surf["cells"][cell]
    out = {"delay": {}, "leakage": {}, "excluded": []}
    for key, ents in c["delay"].items():
        for e, f in ents.items():
            if f.get("excluded"):
                out["excluded"].append(f"{key} {e}: {f['excluded']}")
                continue
            out["delay"].setdefault(key, {})[e] = delay_at(f, xd)
    for when, f in c["leakage"].items():
        why = leak_left_out(f)
        if why:
            out["excluded"].append(f"leakage {when}: {why}")
        else:
            out["leakage"][when] = leak_at(f, f["use"], xl)
    return out


def write(surf: dict, path: Path) -> None:
    Path(path).write_text(json.dumps(surf, indent=1))


def read(path: Path) -> dict:
    p = Path(path)
    if not p.is_file():
        raise FileNotFoundError(f"{p}: no surfaces file (run `ucurve run` first)")
    d = json.loads(p.read_text())
    if d.get("format") != "ucurve surfaces 3":
        raise ValueError(f"{p}: not a ucurve surfaces file")
    return d


def estimate_all(surf: dict, cell: str, shift: dict) -> dict:
    """Every surface at a shift, excluded ones included, by its chosen candidate, and every leakage
    candidate the surfaces hold (for the checks; the plots pass surfaces that hold the chosen ones
    only, ucurve.signoff.plots.chosen_only)."""
    xd, xl = _variables(surf, shift)
    c = surf["cells"][cell]
    out = {"delay": {}, "leakage_models": {}}
    for key, ents in c["delay"].items():
        out["delay"][key] = {e: delay_at(f, xd) for e, f in ents.items()}
    for when, f in c["leakage"].items():
        out["leakage_models"][when] = {m: leak_at(f, m, xl) for m in f["candidates"]}
    return out


def leak_many(surf: dict, cell: str, shift_list: list[dict]) -> dict:
    """Every leakage candidate of a cell at each shift of shift_list (each refused outside the model
    domain): {state: {candidate: [W per shift]}} (for the checks)."""
    if cell not in surf["cells"]:
        raise KeyError(f"no surfaces for {cell}")
    xl = np.vstack([_variables(surf, sh)[1] for sh in shift_list])
    return {when: {m: leak_values(f, m, xl).tolist() for m in f["candidates"]}
            for when, f in surf["cells"][cell]["leakage"].items()}
