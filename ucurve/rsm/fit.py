"""Response surfaces of equation (1) of the paper: a full quadratic in the four device shifts.

Variables, after equations (4) and (8) of "An Approach for Reducing Leakage Current Variation due
to Manufacturing Variability" (section 2): x1 = change of |Vth| of the PMOS (V), x2 = the same for
the NMOS (V); for delay x3 = L_P1/L_P0 and x4 = L_N1/L_N0; for leakage x3 = ln(L_P1/L_P0) and
x4 = ln(L_N1/L_N0).  L is the effective drawn length (drawn L + xl).
Responses: delay change T_d1 - T_d0 (ns) per arc and entry; ln(P_leak1/P_leak0) per input state.
"""
from __future__ import annotations

import math

import numpy as np

from ..sim import shifts


# The terms of a surface.  "eq1": equation (1) of the paper, the full quadratic (15 terms).  The
# leakage parts model also takes "eq1+vth3": equation (1) and the cubes of the two threshold shifts
# (x1^3, x2^3), and "eq1+vth34": those and their fourth powers (x1^4, x2^4).  Along a threshold axis
# the off-current of a device is exponential with a slope that changes as the device nears moderate
# inversion (at -3 sigma); a quadratic in ln cannot follow that between the grid's levels (measured
# on the grid line of inv_8 A, dVthP, 125 C: the quadratic through the five levels misses the
# channel part between -3 and -1 sigma by 0.17 ln, the cubic by 0.07, the quartic by 0.016; docs/SPEC.md
# "Surfaces").  The five levels of an axis determine at most a quartic in it.
TERMS = {"eq1": (), "eq1+vth3": ((0, 3), (1, 3)), "eq1+vth34": ((0, 3), (1, 3), (0, 4), (1, 4))}


def _extra(terms: str) -> tuple:
    if terms not in TERMS:
        raise ValueError(f"unknown surface terms {terms!r}; terms: {', '.join(TERMS)}")
    return TERMS[terms]


def design(X: np.ndarray, terms: str = "eq1") -> np.ndarray:
    X = np.atleast_2d(np.asarray(X, dtype=float))
    n = X.shape[1]
    cols = [np.ones(len(X))] + [X[:, i] for i in range(n)]
    for i in range(n):
        for j in range(i, n):
            cols.append(X[:, i] * X[:, j])
    for i, d in _extra(terms):
        cols.append(X[:, i] ** d)
    return np.column_stack(cols)


def design_grad(X: np.ndarray, terms: str = "eq1") -> np.ndarray:
    """The derivative of every column of design(X, terms) by each variable: shape (points, columns,
    variables)."""
    X = np.atleast_2d(np.asarray(X, dtype=float))
    m, n = X.shape
    cols = [np.zeros((m, n))]
    for i in range(n):
        g = np.zeros((m, n))
        g[:, i] = 1.0
        cols.append(g)
    for i in range(n):
        for j in range(i, n):
            g = np.zeros((m, n))
            g[:, i] += X[:, j]
            g[:, j] += X[:, i]
            cols.append(g)
    for i, d in _extra(terms):
        g = np.zeros((m, n))
        g[:, i] = d * X[:, i] ** (d - 1)
        cols.append(g)
    return np.stack(cols, axis=1)


def term_names(names: list[str], terms: str = "eq1") -> list[str]:
    out = ["1"] + list(names)
    for i in range(len(names)):
        for j in range(i, len(names)):
            out.append(f"{names[i]}*{names[j]}")
    for i, d in _extra(terms):
        out.append(f"{names[i]}^{d}")
    return out


def variables(shift: dict, sig: shifts.Sigmas, kind: str, l_um: float) -> list[float]:
    """The paper's explanatory variables of one shift (sigma units) for 'delay' or 'leak'."""
    x1 = sig.dvth("p", shift["dvth_p"])
    x2 = sig.dvth("n", shift["dvth_n"])
    rp = 1.0 + sig.dl(shift["dl_p"], l_um * 1e-6) / (l_um * 1e-6)
    rn = 1.0 + sig.dl(shift["dl_n"], l_um * 1e-6) / (l_um * 1e-6)
    if kind == "delay":
        return [x1, x2, rp, rn]
    if kind == "leak":
        return [x1, x2, math.log(rp), math.log(rn)]
    raise ValueError(kind)


VAR_NAMES = {"delay": ["dVthP", "dVthN", "LP1/LP0", "LN1/LN0"],
             "leak": ["dVthP", "dVthN", "ln(LP1/LP0)", "ln(LN1/LN0)"]}


# Fitting criteria of equation (1)'s coefficients: least squares, and minimax (the least worst
# error over the fitting points), reached by Lawson's iteration: weighted least squares whose
# weights are multiplied by each point's |residual| after every step, a fixed number of steps.
CRITERIA = ("least_squares", "minimax")
LAWSON_STEPS = 500
LAWSON_STALL = 200


def lawson(A: np.ndarray, y: np.ndarray, steps: int = LAWSON_STEPS, stall: int = LAWSON_STALL) -> np.ndarray:
    """Coefficients c that make max |A c - y| small (minimax), by Lawson's iteration from the
    least-squares solution: at most `steps` steps, ended early once `stall` steps in a row have not
    lowered the worst error by a relative 1e-9; returns the coefficients of the least worst error
    seen.  Deterministic: limits by count."""
    w = np.full(len(y), 1.0 / len(y))
    best, best_worst, since = None, math.inf, 0
    for _ in range(steps):
        sw = np.sqrt(w)
        coef, *_ = np.linalg.lstsq(A * sw[:, None], y * sw, rcond=None)
        r = np.abs(A @ coef - y)
        worst = float(r.max())
        if worst < best_worst * (1 - 1e-9):
            best, best_worst, since = coef, worst, 0
        else:
            since += 1
            if since >= stall:
                break
        if not worst > 0:
            break
        w = w * r
        w /= w.sum()
    return best


def fit(X, y, criterion: str = "least_squares", weights=None, terms: str = "eq1") -> dict:
    """Equation (1) (or the surface of `terms`, TERMS) fitted to y.  weights (minimax only): each
    point's allowed error, so that the fit makes the largest |error| / weight small (the gate's own
    measure of a miss)."""
    A = design(X, terms)
    y = np.asarray(y, dtype=float)
    if not np.all(np.isfinite(y)):
        raise ValueError("response holds a non-finite value")
    if criterion == "least_squares":
        coef, *_ = np.linalg.lstsq(A, y, rcond=None)
    elif criterion == "minimax":
        if weights is None:
            coef = lawson(A, y)
        else:
            w = np.asarray(weights, dtype=float)
            if w.shape != y.shape or not np.all(w > 0):
                raise ValueError("minimax weights must be positive, one per point")
            coef = lawson(A / w[:, None], y / w)
    else:
        raise ValueError(f"unknown fitting criterion {criterion!r}; criteria: {', '.join(CRITERIA)}")
    pred = A @ coef
    ss_res = float(np.sum((y - pred) ** 2))
    ss_tot = float(np.sum((y - y.mean()) ** 2))
    n, p = A.shape[0], A.shape[1] - 1
    r2 = 1.0 - ss_res / ss_tot if ss_tot > 0 else float("nan")
    adj = 1.0 - (1.0 - r2) * (n - 1) / (n - p - 1) if n > p + 1 else float("nan")
    return {"coef": coef.tolist(), "r2": r2, "adj_r2": adj, "n": n}


def predict(coef, X, terms: str = "eq1") -> np.ndarray:
    return design(X, terms) @ np.asarray(coef, dtype=float)


RESOLUTION = 1e-9   # relative resolution of the printed ngspice values (numdgt = 10)


def fit_parts(X, parts: dict[str, list], p0: dict[str, float], totals, criterion: str = "least_squares",
              terms: str = "eq1") -> list[dict]:
    """Each part of a state's leakage: ln(P_k/P_k0) by equation (1) (or the surface of `terms`,
    recorded with each part).  A part's values below the
    resolution of the run (RESOLUTION times the state's least total over the fitting points, where
    rounding makes a part such as the dissipation of a conducting device zero or slightly negative)
    are raised to that floor before the fit; the floor is recorded with the part."""
    floor = RESOLUTION * float(np.min(totals))
    out = []
    for name, vals in parts.items():
        v = np.maximum(np.asarray(vals, dtype=float), floor)
        base = max(float(p0[name]), floor)
        f = fit(X, np.log(v / base), criterion, terms=terms)
        out.append({"name": name, "mode": "ln", "terms": terms, "p0": base, "floor": floor, **f})
    return out


def predict_parts_grad(parts: list[dict], X) -> np.ndarray:
    """The gradient of predict_parts by the variables: shape (points, variables)."""
    tot = 0.0
    for p in parts:
        c = np.asarray(p["coef"], dtype=float)
        q = design(X, p["terms"]) @ c
        dq = np.einsum("mcn,c->mn", design_grad(X, p["terms"]), c)
        tot = tot + ((p["p0"] * np.exp(q))[:, None] * dq if p["mode"] == "ln" else dq)
    return tot


def predict_parts(parts: list[dict], X) -> np.ndarray:
    A = {}                               # the design of each kind of terms once, for every part
    tot = 0.0
    for p in parts:
        t = p["terms"]
        if t not in A:
            A[t] = design(X, t)
        q = A[t] @ np.asarray(p["coef"], dtype=float)
        tot = tot + (p["p0"] * np.exp(q) if p["mode"] == "ln" else q)
    return tot


# The parts model fitted jointly: every part's coefficients refined together so that ln(sum of the
# parts) fits ln(total) by least squares (Levenberg-Marquardt from the separate least-squares fits of
# the parts).  A part that never reaches JOINT_ACTIVE of the state's power on the fitting points keeps
# its separate fit.  Limits by count: at most JOINT_STEPS accepted steps; the damping grows by 3 on a
# rejected step and the refinement ends when it passes 1e12 or a step lowers the sum of squares by
# less than a relative 1e-12.
JOINT_ACTIVE = 1e-3
JOINT_STEPS = 30


def fit_parts_joint(X, parts: dict[str, list], p0: dict[str, float], totals) -> list[dict]:
    P = fit_parts(X, parts, p0, totals, "least_squares")
    tot = np.asarray(totals, dtype=float)
    A = design(X)
    ly = np.log(tot)
    C = [np.asarray(p["coef"], dtype=float) for p in P]
    base = [p["p0"] for p in P]
    act = [k for k, p in enumerate(P) if np.max(np.asarray(parts[p["name"]], dtype=float) / tot) >= JOINT_ACTIVE]

    def resid(C):
        with np.errstate(over="ignore", invalid="ignore"):
            f = sum(b * np.exp(A @ c) for b, c in zip(base, C))
            r = np.log(f) - ly
        return r, f

    r, f = resid(C)
    sse = float(r @ r)
    lam = 1e-3
    m = A.shape[1]
    for _ in range(JOINT_STEPS):
        if not act:
            break
        J = np.hstack([((base[k] * np.exp(A @ C[k])) / f)[:, None] * A for k in act])
        H, g = J.T @ J, J.T @ r
        D = np.diag(np.diag(H)) + 1e-12 * np.eye(len(H))
        while lam <= 1e12:
            d = np.linalg.solve(H + lam * D, -g)
            Cn = list(C)
            for j, k in enumerate(act):
                Cn[k] = C[k] + d[m * j:m * (j + 1)]
            rn, fn = resid(Cn)
            ssen = float(rn @ rn)
            if np.isfinite(ssen) and ssen < sse:
                break
            lam *= 3.0
        else:
            break
        C, r, f = Cn, rn, fn
        lam = max(lam / 3.0, 1e-12)
        done = sse - ssen < 1e-12 * sse
        sse = ssen
        if done:
            break
    out = []
    for p, c in zip(P, C):
        out.append({**p, "coef": c.tolist(), "criterion": "joint"})
    return out
