"""The constant-delay leakage extremes of a cell, on its surfaces (docs/SPEC.md "Constant-delay
leakage extremes"; the method of "An Approach for Reducing Leakage Current Variation due to
Manufacturing Variability", section 4.4).

On the set where the cell's delay D keeps its nominal value, ln(P1/P0) of the cell's leakage P has a
least and a greatest value.  The least is the paper's answer (where to move the process centre);
the greatest is the die that passes timing and breaks the standby budget.  Three problems per cell:

  vth     the plane (dVthP, dVthN), both lengths at nominal: equations (10) and (11) as the paper
          writes them, a from P's quadratic (the paper's model of the mean leakage), b from D's;
  length  the plane (ln(LP1/LP0), ln(LN1/LN0)), both thresholds at nominal, the same way;
  four    the four axes together: least and greatest of P by the states (each state's chosen
          leakage model, the mean over the states) with D(x) = D(0), x in the model domain, by
          Lagrange multipliers with the domain's active bounds as Karush-Kuhn-Tucker conditions.

Every problem is solved inside the model domain alone (spec.toml [domain]); a stationary point
outside it is listed with the axis it breaks and never used.  Each problem's least and greatest
are compared with a fixed-seed dense sampling of its constraint set (spec.toml [optimum]).
The variables are those of the leakage surfaces (equation (8)): dVthP and dVthN in volts, the
lengths as ln(L1/L0).
"""
from __future__ import annotations

import itertools
import math

import numpy as np

from .. import spec
from ..sim import shifts
from . import fit as rsm
from . import lagrange
from . import surfaces

PLANES = {"vth": ("dvth_p", "dvth_n"), "length": ("dl_p", "dl_n")}
PROBLEMS = ("vth", "length", "vth_states", "length_states", "four")
SENSES = ("least", "greatest")
NAMES4 = ["x1", "x2", "x3", "x4"]


class OptimumError(ValueError):
    pass


def settings() -> dict:
    o = spec.load()["optimum"]
    return {"samples_plane": int(o["samples_plane"]), "samples_four": int(o["samples_four"]),
            "seed": int(o["seed"]), "sampling_tol_ln": float(o["sampling_tol_ln"]),
            "start_levels": int(o["start_levels"]), "maxiter": int(o["maxiter"])}


# ------------------------------------------------------------------------------------------------
# sigma units <-> the surfaces' variables

def to_var(axis: str, k: float, sig: shifts.Sigmas, l_um: float) -> float:
    """One axis of a shift in sigma units as the leakage surfaces' variable (V, or ln(L1/L0))."""
    if axis == "dvth_p":
        return sig.dvth("p", k)
    if axis == "dvth_n":
        return sig.dvth("n", k)
    if axis in ("dl_p", "dl_n"):
        return math.log(1.0 + sig.dl(k, l_um * 1e-6) / (l_um * 1e-6))
    raise OptimumError(f"unknown axis {axis!r}")


def to_sigma(axis: str, x: float, sig: shifts.Sigmas, l_um: float) -> float:
    """The inverse of to_var."""
    if axis in ("dvth_p", "dvth_n"):
        return x / sig.dvth(axis[-1], 1.0)
    if axis in ("dl_p", "dl_n"):
        return (math.exp(x) - 1.0) * (l_um * 1e-6) / sig.dl(1.0, l_um * 1e-6)
    raise OptimumError(f"unknown axis {axis!r}")


def box(axes, sig: shifts.Sigmas, l_um: float) -> list[tuple[float, float]]:
    """The model domain of the axes in the surfaces' variables."""
    dom = shifts.domain()
    return [(to_var(a, dom[a][0], sig, l_um), to_var(a, dom[a][1], sig, l_um)) for a in axes]


def point_shift(axes, x, sig: shifts.Sigmas, l_um: float) -> dict:
    """The shift (sigma units, every axis) of a point of the problem on `axes`, the other axes at 0.
    A value past a domain limit by less than 1e-9 sigma (the solver's rounding) is set on the
    limit; a larger one is refused (shifts.check)."""
    dom = shifts.domain()
    out = shifts.zero()
    for a, v in zip(axes, x):
        k = to_sigma(a, float(v), sig, l_um)
        lo, hi = dom[a]
        if lo - 1e-9 <= k < lo:
            k = lo
        if hi < k <= hi + 1e-9:
            k = hi
        out[a] = k
    return shifts.check(out)


def shift_si(shift: dict, sig: shifts.Sigmas, l_um: float) -> dict:
    """A shift in volts (threshold) and metres (length)."""
    return {"dvth_p": sig.dvth("p", shift["dvth_p"]), "dvth_n": sig.dvth("n", shift["dvth_n"]),
            "dl_p": sig.dl(shift["dl_p"], l_um * 1e-6), "dl_n": sig.dl(shift["dl_n"], l_um * 1e-6)}


# ------------------------------------------------------------------------------------------------
# the quadratics of D and P restricted to a plane

def plane_coef(coef, axes) -> tuple[float, tuple]:
    """(k0, (k1, k2, k11, k22, k12)) of a four-variable equation-(1) quadratic (design order of
    ucurve.rsm.fit) on the plane of two axes, the other two at 0 (equation (9)'s order)."""
    names = rsm.term_names(NAMES4)
    i, j = (NAMES4[shifts.AXES.index(a)] for a in axes)
    c = dict(zip(names, (float(v) for v in coef)))
    if len(coef) != len(names):
        raise OptimumError(f"a quadratic of {len(coef)} coefficients: want the {len(names)} of equation (1)")
    return c["1"], (c[i], c[j], c[f"{i}*{i}"], c[f"{j}*{j}"], c[f"{i}*{j}"])


def design2(k0: float, k: tuple) -> list[float]:
    """The same plane quadratic as coefficients in ucurve.rsm.fit.design's order of two variables
    (1, x1, x2, x1*x1, x1*x2, x2*x2)."""
    k1, k2, k11, k22, k12 = k
    return [k0, k1, k2, k11, k12, k22]


def cell_dp(surf: dict, cell: str) -> dict:
    if cell not in surf.get("cells", {}):
        raise OptimumError(f"no surfaces for {cell}; cells with surfaces: {', '.join(surf.get('cells', {})) or 'none'}")
    c = surf["cells"][cell]
    dp = c.get("cell_dp")
    if not isinstance(dp, dict) or not all(k in dp for k in ("D", "P", "P_states")):
        raise OptimumError(f"the surfaces of {cell} hold no cell delay D and leakage P (cell_dp): written by an "
                           "earlier ucurve, or from a grid without arcs or states; run `ucurve run` again")
    for k, n in (("D", 15), ("P", 15)):
        co = dp[k].get("coef")
        if not isinstance(co, list) or len(co) != n or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in co):
            raise OptimumError(f"{cell}: cell_dp {k} coefficients are not {n} finite numbers")
    return dp


# ------------------------------------------------------------------------------------------------
# the three problems

def _arc_changes(surf: dict, cell: str, shift: dict) -> dict:
    """Each fitted arc's change of cell_rise and cell_fall (ns) by its own surfaces, at a shift."""
    est = surfaces.estimate_all(surf, cell, shift)
    c = surf["cells"][cell]["delay"]
    return {key: {e: est["delay"][key][e] - c[key][e]["nominal_ns"] for e in ("cell_rise", "cell_fall")}
            for key in sorted(c)}


def _describe(surf: dict, cell: str, axes, x, sig, l_um, value: float, dp: dict, kind: str) -> dict:
    """A solution point in sigma units, volts and metres, with the surfaces' values there."""
    sh = point_shift(axes, x, sig, l_um)
    x4 = np.array([rsm.variables(sh, sig, "leak", l_um)])
    d = float(rsm.predict(dp["D"]["coef"], x4)[0] - dp["D"]["coef"][0])
    p_paper = float(rsm.predict(dp["P"]["coef"], x4)[0])
    p_states = float(math.log(surfaces.p_states_values(surf["cells"][cell]["leakage"], x4)[0] / dp["P_states"]["nominal_W"]))
    return {"kind": kind, "x": [float(v) for v in x], "shift_sigma": sh, "shift_si": shift_si(sh, sig, l_um),
            "ln_ratio": value, "ratio": math.exp(value), "ln_ratio_paper": p_paper, "ln_ratio_states": p_states,
            "d_change_ns": d, "arcs": _arc_changes(surf, cell, sh)}


def solve_plane(surf: dict, cell: str, plane: str) -> dict:
    """Equations (10) and (11) on one plane, in the model domain, and the dense sampling."""
    if plane not in PLANES:
        raise OptimumError(f"unknown plane {plane!r}; planes: {', '.join(PLANES)}")
    st = settings()
    dp = cell_dp(surf, cell)
    sig = surfaces.sigmas_of(surf)
    l_um = surf["drawn_l_um"]
    axes = PLANES[plane]
    a0, a = plane_coef(dp["P"]["coef"], axes)
    b0, b = plane_coef(dp["D"]["coef"], axes)
    bx = box(axes, sig, l_um)
    sol = lagrange.plane_extremes(a, b, bx, a0=a0)
    conic = (a0,) + tuple(a)

    def val(Z):
        Z = np.atleast_2d(Z)
        return lagrange.conic_value(conic, Z[:, 0], Z[:, 1])
    samp = lagrange.sample_constraint(val, design2(b0, b), bx, st["samples_plane"], st["seed"])
    out = {"problem": plane, "axes": list(axes), "box": [list(v) for v in bx], "a0": a0, "a": list(a), "b": list(b),
           "eq10": list(lagrange.eq10(a, b)), "eq11": list(lagrange.eq11(b)),
           "model": "P: the paper's quadratic of ln(P1/P0) of the mean leakage; D: Td1 - Td0",
           "candidates": [], "outside": []}
    for p in sol["stationary"] + sol["boundary"]:
        out["candidates"].append({"kind": p["kind"], "x": [float(v) for v in p["x"]], "value": float(p["value"]),
                                  **({"edge": p["edge"]} if "edge" in p else {})})
    for p in sol["outside"]:
        out["outside"].append({"x": [float(v) for v in p["x"]], "value": float(p["value"]), "breaks": _breaks(axes, p, sig, l_um)})
    for sense in SENSES:
        p = sol[sense]
        out[sense] = _describe(surf, cell, axes, p["x"], sig, l_um, float(p["value"]), dp, p["kind"])
    out["sampling"] = _sampling_record(samp, axes, sig, l_um)
    return out


def _breaks(axes, p, sig, l_um) -> list[str]:
    """The axes a point outside the domain breaks, in sigma units."""
    dom = shifts.domain()
    out = []
    for a, v in zip(axes, p["x"]):
        k = to_sigma(a, float(v), sig, l_um)
        lo, hi = dom[a]
        if k < lo:
            out.append(f"{a} = {k:.3f} sigma, below its lower limit {lo:g} sigma ({shifts.domain_reason(a, 'lower')})")
        elif k > hi:
            out.append(f"{a} = {k:.3f} sigma, above its upper limit {hi:g} sigma ({shifts.domain_reason(a, 'upper')})")
    return out


def _sampling_record(samp: dict, axes, sig, l_um) -> dict:
    out = {"n_tried": samp["n_tried"], "n_points": samp["n_points"],
           "max_constraint_residual": samp["max_constraint_residual"]}
    for sense in SENSES:
        x = samp[sense]["x"]
        out[sense] = {"value": float(samp[sense]["value"]), "x": [float(v) for v in x],
                      "shift_sigma": {a: to_sigma(a, float(v), sig, l_um) for a, v in zip(axes, x)}}
    return out


class StatesModel:
    """P by the states as one sum of exponentials: every state's chosen leakage candidate (the
    paper's quadratic, or each part of the parts model) as a term w p0 exp(q(x)), w = 1 / (number of
    states), the terms of one kind of surface (ucurve.rsm.fit.TERMS) evaluated together.  The same
    values as ucurve.rsm.surfaces.p_states_values, in one matrix product per kind of terms
    (tests/rsm/test_optimum.py compares the two)."""

    def __init__(self, leak: dict):
        if not leak:
            raise OptimumError("no leakage states")
        w = 1.0 / len(leak)
        groups: dict = {}
        for _, f in sorted(leak.items()):
            cand = f["candidates"][f["chosen"]]
            if cand["model"] == "paper":
                items = [(f["nominal_W"], cand["coef"], cand["terms"])]
            elif cand["model"] == "parts":
                items = []
                for q in cand["parts"]:
                    if q["mode"] != "ln":
                        raise OptimumError(f"a leakage part of mode {q['mode']!r}: only ln parts are known")
                    items.append((q["p0"], q["coef"], q["terms"]))
            else:
                raise OptimumError(f"unknown leakage model {cand['model']!r}")
            for p0, coef, terms in items:
                g = groups.setdefault(terms, ([], []))
                g[0].append(w * float(p0))
                g[1].append([float(c) for c in coef])
        self.groups = {t: (np.array(a), np.array(c)) for t, (a, c) in groups.items()}

    def values(self, X) -> np.ndarray:
        X = np.atleast_2d(np.asarray(X, dtype=float))
        return sum((np.exp(rsm.design(X, t) @ C.T) * a).sum(axis=1) for t, (a, C) in self.groups.items())

    def grad(self, X) -> np.ndarray:
        X = np.atleast_2d(np.asarray(X, dtype=float))
        tot = 0.0
        for t, (a, C) in self.groups.items():
            e = np.exp(rsm.design(X, t) @ C.T) * a                        # (m, terms)
            dq = np.einsum("mcn,kc->mkn", rsm.design_grad(X, t), C)       # (m, terms, variables)
            tot = tot + np.einsum("mk,mkn->mn", e, dq)
        return tot


def starts(sig: shifts.Sigmas, l_um: float, levels: int, axes=shifts.AXES) -> list[list[float]]:
    """The fixed starting points of a problem by the states: every combination of `levels` equally
    spaced levels of each axis's domain, ends included (spec.toml [optimum] start_levels)."""
    dom = shifts.domain()
    per = [[to_var(a, dom[a][0] + (dom[a][1] - dom[a][0]) * i / (levels - 1), sig, l_um) for i in range(levels)]
           for a in axes]
    return [list(p) for p in itertools.product(*per)]


def solve_states(surf: dict, cell: str, axes=shifts.AXES) -> dict:
    """Least and greatest of P by the states with D(x) = D(0) on `axes` (the others at nominal), x in
    the model domain, by Lagrange multipliers with the domain's active bounds as KKT conditions, and
    the dense sampling of the same constraint set."""
    st = settings()
    dp = cell_dp(surf, cell)
    sig = surfaces.sigmas_of(surf)
    l_um = surf["drawn_l_um"]
    axes = tuple(axes)
    idx = [shifts.AXES.index(a) for a in axes]
    model = StatesModel(surf["cells"][cell]["leakage"])
    p0 = float(dp["P_states"]["nominal_W"])
    if not p0 > 0:
        raise OptimumError(f"{cell}: the nominal leakage {p0} W is not positive")

    def embed(X):
        X = np.atleast_2d(np.asarray(X, dtype=float))
        out = np.zeros((len(X), len(shifts.AXES)))
        out[:, idx] = X
        return out

    def f(X):
        return np.log(model.values(embed(X)) / p0)

    def grad(x):
        X = embed(x)
        return model.grad(X)[0, idx] / model.values(X)[0]
    if len(axes) == len(shifts.AXES):
        d_coef = list(dp["D"]["coef"])
        n_samples = st["samples_four"]
    elif len(axes) == 2:
        d_coef = design2(*plane_coef(dp["D"]["coef"], axes))
        n_samples = st["samples_plane"]
    else:
        raise OptimumError(f"a problem on {len(axes)} axes: want two (a plane) or four")
    bx = box(axes, sig, l_um)
    st0 = starts(sig, l_um, st["start_levels"], axes)
    sol = lagrange.four_axis_extremes(lambda x: float(f(x)[0]), grad, d_coef, bx, st0, maxiter=st["maxiter"])
    samp = lagrange.sample_constraint(f, d_coef, bx, n_samples, st["seed"])
    out = {"axes": list(axes), "box": [list(v) for v in bx],
           "model": "P: each state's chosen leakage model, the mean over the states; D: Td1 - Td0",
           "n_starts": len(st0),
           "runs_kept": {s: sum(1 for r in sol["runs"] if r.get("sense") == s and r.get("kept")) for s in SENSES}}
    for sense in SENSES:
        p = sol[sense]
        rec = _describe(surf, cell, axes, p["x"], sig, l_um, float(p["value"]), dp, "KKT")
        rec["kkt"] = {k: p[k] for k in ("lambda", "mu", "active", "kkt_residual", "kkt_signs_ok",
                                         "constraint_residual", "start") if k in p}
        out[sense] = rec
    out["sampling"] = _sampling_record(samp, axes, sig, l_um)
    return out


def solve_cell(surf: dict, cell: str, problems=PROBLEMS) -> dict:
    out = {"cell": cell, "problems": {}}
    dp = cell_dp(surf, cell)
    out["D_arcs"] = dp["arcs"]
    out["states"] = dp["states"]
    for pr in problems:
        if pr not in PROBLEMS:
            raise OptimumError(f"unknown problem {pr!r}; problems: {', '.join(PROBLEMS)}")
        if pr == "four":
            r = solve_states(surf, cell)
        elif pr.endswith("_states"):
            r = solve_states(surf, cell, PLANES[pr[:-len("_states")]])
        else:
            r = solve_plane(surf, cell, pr)
        out["problems"][pr] = {"problem": pr, **r}
    return out


def sampling_rows(sol: dict) -> list[dict]:
    """Rows of the sampling verdict (ucurve.gates.sampling_verdict), one per problem and sense."""
    rows = []
    for pr, r in sol["problems"].items():
        for sense in SENSES:
            rows.append({"group": f"{sol['cell']} {pr} {sense}", "sense": sense, "solver": r[sense]["ln_ratio"],
                         "sampling": r["sampling"][sense]["value"]})
    return rows


PROBLEM_WORDS = {"vth": "threshold plane (dVthP, dVthN), lengths at nominal: equations (10) and (11), the paper's P",
                 "length": "length plane (LP1/LP0, LN1/LN0), thresholds at nominal: equations (10) and (11), the paper's P",
                 "vth_states": "threshold plane, P by the states: Lagrange multipliers with the domain's bounds (KKT)",
                 "length_states": "length plane, P by the states: Lagrange multipliers with the domain's bounds (KKT)",
                 "four": "four axes, P by the states: Lagrange multipliers with the domain's bounds (KKT)"}


def point_lines(r: dict) -> list[str]:
    """A solution point in words: sigma units, volts and metres, and the surfaces' values."""
    sh, si = r["shift_sigma"], r["shift_si"]
    return ["    shift (sigma): " + ", ".join(f"{a} {sh[a]:+.4f}" for a in shifts.AXES),
            f"    shift: dVthP {si['dvth_p'] * 1e3:+.3f} mV, dVthN {si['dvth_n'] * 1e3:+.3f} mV, "
            f"dLP {si['dl_p'] * 1e9:+.3f} nm ({si['dl_p']:+.4e} m), dLN {si['dl_n'] * 1e9:+.3f} nm ({si['dl_n']:+.4e} m)",
            f"    surfaces: ln(P1/P0) {r['ln_ratio']:+.4f} (leakage ratio {r['ratio']:.4f}); the paper's P "
            f"{r['ln_ratio_paper']:+.4f}, P by the states {r['ln_ratio_states']:+.4f}; delay change of D "
            f"{r['d_change_ns'] * 1e3:+.4f} ps",
            "    each arc (surfaces): " + "; ".join(f"{k} cell_rise {v['cell_rise'] * 1e3:+.2f} ps, cell_fall "
                                                    f"{v['cell_fall'] * 1e3:+.2f} ps" for k, v in r["arcs"].items())]


def render(sol: dict, surf: dict) -> str:
    """The solution of a cell as text (ucurve optimize)."""
    out = [f"{sol['cell']}: constant-delay leakage extremes on {surf.get('run', {}).get('command', 'the surfaces')} "
           f"(commit {surf.get('run', {}).get('commit', 'n/a')}, {surf.get('run', {}).get('date', 'n/a')}); "
           f"D over the arcs {', '.join(sol['D_arcs'])}, P over {len(sol['states'])} states"]
    for pr, r in sol["problems"].items():
        out.append(f"  {pr}: {PROBLEM_WORDS[pr]}")
        for sense in SENSES:
            out.append(f"   {sense}:")
            out += point_lines(r[sense])
        smp = r["sampling"]
        out.append(f"   dense sampling ({smp['n_points']} points on the constraint set of {smp['n_tried']} drawn): "
                   f"least {smp['least']['value']:+.4f}, greatest {smp['greatest']['value']:+.4f}")
        for o in r.get("outside", []):
            out.append(f"   stationary point outside the model domain, not used: ln(P1/P0) {o['value']:+.4f}; "
                       + "; ".join(o["breaks"]))
    return "\n".join(out)
