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

from . import shifts


def design(X: np.ndarray) -> np.ndarray:
    X = np.atleast_2d(np.asarray(X, dtype=float))
    n = X.shape[1]
    cols = [np.ones(len(X))] + [X[:, i] for i in range(n)]
    for i in range(n):
        for j in range(i, n):
            cols.append(X[:, i] * X[:, j])
    return np.column_stack(cols)


def term_names(names: list[str]) -> list[str]:
    out = ["1"] + list(names)
    for i in range(len(names)):
        for j in range(i, len(names)):
            out.append(f"{names[i]}*{names[j]}")
    return out


def variables(shift: dict, sig: shifts.Sigmas, kind: str, l_um: float = 0.15) -> list[float]:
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


def fit(X, y) -> dict:
    A = design(X)
    y = np.asarray(y, dtype=float)
    if not np.all(np.isfinite(y)):
        raise ValueError("response holds a non-finite value")
    coef, *_ = np.linalg.lstsq(A, y, rcond=None)
    pred = A @ coef
    ss_res = float(np.sum((y - pred) ** 2))
    ss_tot = float(np.sum((y - y.mean()) ** 2))
    n, p = A.shape[0], A.shape[1] - 1
    r2 = 1.0 - ss_res / ss_tot if ss_tot > 0 else float("nan")
    adj = 1.0 - (1.0 - r2) * (n - 1) / (n - p - 1) if n > p + 1 else float("nan")
    return {"coef": coef.tolist(), "r2": r2, "adj_r2": adj, "n": n}


def predict(coef, X) -> np.ndarray:
    return design(X) @ np.asarray(coef, dtype=float)


RESOLUTION = 1e-9   # relative resolution of the printed ngspice values (numdgt = 10)


def fit_parts(X, parts: dict[str, list], p0: dict[str, float], totals) -> list[dict]:
    """Each part of a state's leakage: ln(P_k/P_k0) by equation (1).  A part's values below the
    resolution of the run (RESOLUTION times the state's least total over the fitting points, where
    rounding makes a part such as the dissipation of a conducting device zero or slightly negative)
    are raised to that floor before the fit; the floor is recorded with the part."""
    floor = RESOLUTION * float(np.min(totals))
    out = []
    for name, vals in parts.items():
        v = np.maximum(np.asarray(vals, dtype=float), floor)
        base = max(float(p0[name]), floor)
        f = fit(X, np.log(v / base))
        out.append({"name": name, "mode": "ln", "p0": base, "floor": floor, **f})
    return out


def predict_parts(parts: list[dict], X) -> np.ndarray:
    tot = 0.0
    for p in parts:
        q = predict(p["coef"], X)
        tot = tot + (p["p0"] * np.exp(q) if p["mode"] == "ln" else q)
    return tot
