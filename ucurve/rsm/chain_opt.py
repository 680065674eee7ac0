"""The leaky corner of the user's chain: one shift for the whole path (docs/SPEC.md "The leaky corner
of the user's chain"; the method of "An Approach for Reducing Leakage Current Variation due to
Manufacturing Variability", section 4.4, applied to a path instead of a cell).

A die has one shift.  On the set of shifts where the chain's path delay keeps its nominal value,
the chain's leakage has a least value (the paper's move of the process centre, for the path) and a
greatest value (the die that passes timing and breaks the standby budget).

  path delay  T(x): the mean of the rising and the falling input edge's path delay of the user's
              chain (spec.toml [user_chain]), each from ngspice on the transistor chain at every
              grid point (ucurve.sim.chain); the response Td1 - Td0 or ln(Td1/Td0) by equation (1),
              least squares on every point, on the variables of equation (8), the response chosen
              by cross-validation on those points (CANDIDATES).  Either way T(x) = T(0) is a
              quadratic q(x) = q(0) = 0.  The rising and the falling edge get surfaces of their own
              too, for the report and the unseen-shift gate.
  leakage     L(x): the chain's standby leakage, the mean over the chain's input held at 0 and at
              1 of the sum over the six cells of the leakage of the state each cell sits in (each
              state's chosen leakage model of surfaces.json, as P_states of a cell).

The problem: least and greatest ln(L(x)/L(0)) subject to T(x) = T(0), x in the model domain, by
Lagrange multipliers with the domain's active bounds as Karush-Kuhn-Tucker conditions
(ucurve.rsm.lagrange.four_axis_extremes, the starts and iteration limit of spec.toml [optimum]),
compared with the fixed-seed dense sampling of the same constraint set
(ucurve.rsm.lagrange.sample_constraint, samples_four samples).
"""
from __future__ import annotations

import math

import numpy as np

from .. import spec
from ..sim import shifts
from . import fit as rsm
from . import grid as gridmod
from . import lagrange
from . import optimum
from . import surfaces

EDGES = ("rise", "fall")
SENSES = optimum.SENSES
# the path delay's responses (ucurve.rsm.surfaces.delay_response), each by least squares on the leakage
# variables; the one with the smaller cross-validation score on the chain's points (index-sum folds,
# ucurve.rsm.surfaces.folds) is used; on a tie the first
CANDIDATES = ("difference", "ln_ratio")


class ChainOptError(ValueError):
    pass


def _finite_pos(v, what: str) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or not v > 0:
        raise ChainOptError(f"{what} = {v!r} is not a positive finite number")
    return float(v)


# ------------------------------------------------------------------------------------------------
# the chain's path delay as a surface

def _shift_key(sh: dict) -> tuple:
    return tuple(round(float(sh[a]), 9) for a in shifts.AXES)


def path_delays(cs: dict) -> tuple[list[dict], np.ndarray]:
    """The shifts and the (rise, fall, mean) path delays (ns) of a chain_shifts record; every point
    must hold a shift on the four axes and a positive finite path delay for both edges, or the call
    raises naming the point."""
    pts = cs.get("points") if isinstance(cs, dict) else None
    if not isinstance(pts, list) or not pts:
        raise ChainOptError("the chain's measurement holds no points")
    shs, ys = [], []
    for k, p in enumerate(pts):
        sh = p.get("shift") if isinstance(p, dict) else None
        if not isinstance(sh, dict) or set(sh) != set(shifts.AXES):
            raise ChainOptError(f"point {k}: shift {sh!r}: want the axes {', '.join(shifts.AXES)}")
        row = []
        for e in EDGES:
            v = (p.get(e) or {}).get("path_ns") if isinstance(p.get(e), dict) else None
            row.append(_finite_pos(v, f"point {k} (shift {sh}): {e} path_ns"))
        shs.append({a: float(sh[a]) for a in shifts.AXES})
        ys.append(row + [0.5 * (row[0] + row[1])])
    return shs, np.array(ys)


def fit_chain_delay(cs: dict, sig: shifts.Sigmas, l_um: float, expected: list[dict] | None = None) -> dict:
    """The chain's path delay surfaces of the rising edge, the falling edge and their mean: each
    response of CANDIDATES by equation (1) on the variables of equation (8), least squares on every
    point, the one with the smaller cross-validation score chosen.  The
    measurement must hold each shift of `expected` once (default: every grid point,
    ucurve.rsm.grid.grid_points), the nominal among them, and no other."""
    shs, y = path_delays(cs)
    want = sorted(_shift_key(p) for p in (gridmod.grid_points() if expected is None else expected))
    got = sorted(_shift_key(p) for p in shs)
    if got != want:
        missing = len(set(want) - set(got))
        extra = len(set(got) - set(want))
        raise ChainOptError(f"the chain's measurement is not the expected points: {len(shs)} points, {missing} "
                            f"missing, {extra} others, {len(got) - len(set(got))} repeated")
    c = [k for k, p in enumerate(shs) if all(v == 0.0 for v in p.values())]
    if len(c) != 1:
        raise ChainOptError(f"{len(c)} nominal points in the chain's measurement")
    c = c[0]
    bounds = spec.load()["bounds"]
    X = np.array([rsm.variables(p, sig, "leak", l_um) for p in shs])
    lv = gridmod.axis_levels()
    idx = [tuple(lv[a].index(p[a]) for a in shifts.AXES) for p in shs]
    masks = [m for m in surfaces.folds(idx) if m.any() and (~m).any()]
    out = {"variables": "leak", "n_points": len(shs), "folds": len(masks)}
    for j, e in enumerate(EDGES + ("mean",)):
        y0 = float(y[c, j])
        resp = surfaces.delay_response(y[:, j], y0)
        cands = {}
        for name in CANDIDATES:
            f = rsm.fit(X, resp[name], "least_squares")
            pred = surfaces.delay_value(name, y0, rsm.predict(f["coef"], X))
            cands[name] = {"response": name, "coef": [float(v) for v in f["coef"]], "adj_r2": float(f["adj_r2"]),
                           "r2": float(f["r2"]), "worst_grid_ns": float(np.max(np.abs(pred - y[:, j]))),
                           "cv_worst_over_limit": surfaces.cv_delay(X, y[:, j], y0, name, "least_squares", masks, bounds)}
        chosen = surfaces.choose({k: v["cv_worst_over_limit"] for k, v in cands.items()}, CANDIDATES)
        out[e] = {"nominal_ns": y0, "chosen": chosen, "response": chosen, "candidates": cands,
                  **{k: cands[chosen][k] for k in ("coef", "adj_r2", "r2", "worst_grid_ns", "cv_worst_over_limit")}}
    return out


def delay_at(dfit: dict, edge: str, shift: dict, sig: shifts.Sigmas, l_um: float) -> float:
    """The surface's path delay (ns) of one edge ('rise', 'fall' or 'mean') at a shift (sigma units),
    refused outside the model domain."""
    sh = shifts.check(dict(shift))
    x = np.array([rsm.variables(sh, sig, "leak", l_um)])
    f = dfit[edge]
    return float(surfaces.delay_value(f["response"], f["nominal_ns"], rsm.predict(f["coef"], x)[0]))


# ------------------------------------------------------------------------------------------------
# the chain's leakage

def _literals(when: str) -> dict | None:
    """{pin: 0/1} of a `when` that is a conjunction of pins and inverted pins ("A&!B"); None otherwise."""
    out = {}
    for lit in "".join((when or "").split()).split("&"):
        neg = lit.startswith("!")
        name = lit[1:] if neg else lit
        if not name or not name.replace("_", "").isalnum() or name in out:
            return None
        out[name] = 0 if neg else 1
    return out


def grid_shifts(sample: str | None) -> list[dict]:
    """The shifts at which the pipeline runs the chain: every grid point (ucurve.rsm.grid.grid_points),
    or in the CI sample those whose level on every axis is one of spec.toml [ci_sample]
    chain_grid_level_indices."""
    pts = gridmod.grid_points()
    if sample is None:
        return pts
    keep = [int(i) for i in spec.load()["ci_sample"]["chain_grid_level_indices"]]
    lv = gridmod.axis_levels()
    sel = {a: {lv[a][i] for i in keep} for a in lv}
    return [p for p in pts if all(p[a] in sel[a] for a in p)]


def state_key(leak: dict, values: dict, cell: str) -> str:
    """The key of the cell's leakage state (a `when`, e.g. "A&!B") whose literals all hold for the
    pin values; exactly one must match."""
    hits = []
    for key in leak:
        lit = _literals(key)
        if lit is None:
            raise ChainOptError(f"{cell}: leakage state {key!r} is not a product of pin literals")
        if any(p not in values for p in lit):
            raise ChainOptError(f"{cell}: state {key!r} names a pin that the chain does not set ({sorted(values)})")
        if all(int(values[p]) == int(v) for p, v in lit.items()):
            hits.append(key)
    if len(hits) != 1:
        raise ChainOptError(f"{cell}: {len(hits)} leakage states match the pin values {values}: {hits}")
    return hits[0]


class ChainLeak:
    """L(x): sum over items (weight, cell, state) of weight x the state's chosen leakage model (W), all
    terms of one kind evaluated together, as ucurve.rsm.optimum.StatesModel does for one cell."""

    def __init__(self, surf: dict, items: list[tuple[float, str, str]]):
        if not items:
            raise ChainOptError("no leakage states in the chain")
        groups: dict = {}
        for w, cell, key in items:
            if not (isinstance(w, (int, float)) and w > 0):
                raise ChainOptError(f"{cell} {key}: weight {w!r} is not positive")
            try:
                f = surf["cells"][cell]["leakage"][key]
            except KeyError:
                raise ChainOptError(f"{cell} {key}: no such leakage state in the surfaces") from None
            part = optimum.StatesModel({key: f})            # weight 1: one state
            for t, (a, C) in part.groups.items():
                g = groups.setdefault(t, ([], []))
                g[0].extend(float(w) * a)
                g[1].extend(C.tolist())
        self.groups = {t: (np.array(a), np.array(c)) for t, (a, c) in groups.items()}

    values = optimum.StatesModel.values
    grad = optimum.StatesModel.grad


def chain_items(surf: dict, states: dict) -> list[tuple[float, str, str]]:
    """(weight, cell, state key) of the chain's leakage: states = {input value: [(cell, {pin: 0/1}),
    ...] one per stage}; each input value weighs 1 / (number of input values)."""
    if not states:
        raise ChainOptError("no chain input values")
    w = 1.0 / len(states)
    out = []
    for v in sorted(states):
        for cell, vals in states[v]:
            out.append((w, cell, state_key(surf["cells"][cell]["leakage"], vals, cell)))
    return out


# ------------------------------------------------------------------------------------------------
# the problem

def solve_chain(surf: dict, dfit: dict, states: dict) -> dict:
    """Least and greatest ln(L(x)/L(0)) with T(x) = T(0) (the mean path delay's surface), x in the
    model domain, and the dense sampling of the same constraint set."""
    st = optimum.settings()
    sig = surfaces.sigmas_of(surf)
    l_um = float(surf["drawn_l_um"])
    items = chain_items(surf, states)
    model = ChainLeak(surf, items)
    l0 = float(model.values(np.zeros((1, 4)))[0])
    if not l0 > 0:
        raise ChainOptError(f"the chain's nominal leakage {l0} W is not positive")

    def f(X):
        return np.log(model.values(np.atleast_2d(X)) / l0)

    def grad(x):
        X = np.atleast_2d(np.asarray(x, dtype=float))
        return model.grad(X)[0] / model.values(X)[0]

    d_coef = list(dfit["mean"]["coef"])
    bx = optimum.box(shifts.AXES, sig, l_um)
    st0 = optimum.starts(sig, l_um, st["start_levels"])
    sol = lagrange.four_axis_extremes(lambda x: float(f(x)[0]), grad, d_coef, bx, st0, maxiter=st["maxiter"])
    samp = lagrange.sample_constraint(f, d_coef, bx, st["samples_four"], st["seed"])
    out = {"axes": list(shifts.AXES), "box": [list(v) for v in bx], "nominal_W": l0,
           "items": [{"weight": w, "cell": c, "state": k} for w, c, k in items],
           "model": "L: the mean over the chain's input at 0 and 1 of the sum of each cell's state (its chosen "
                    "leakage model); T: the mean of the rising and falling path delay, Td1 - Td0",
           "n_starts": len(st0),
           "runs_kept": {s: sum(1 for r in sol["runs"] if r.get("sense") == s and r.get("kept")) for s in SENSES}}
    for sense in SENSES:
        p = sol[sense]
        sh = optimum.point_shift(shifts.AXES, p["x"], sig, l_um)
        rec = {"x": [float(v) for v in p["x"]], "shift_sigma": sh, "shift_si": optimum.shift_si(sh, sig, l_um),
               "ln_ratio": float(p["value"]), "ratio": math.exp(float(p["value"])),
               "delay_ns": {e: delay_at(dfit, e, sh, sig, l_um) for e in EDGES + ("mean",)},
               "per_input": per_input(surf, states, sh, sig, l_um)}
        rec["delay_change_ns"] = {e: rec["delay_ns"][e] - dfit[e]["nominal_ns"] for e in rec["delay_ns"]}
        rec["kkt"] = {k: p[k] for k in ("lambda", "mu", "active", "kkt_residual", "kkt_signs_ok",
                                         "constraint_residual", "start") if k in p}
        out[sense] = rec
    out["sampling"] = optimum._sampling_record(samp, shifts.AXES, sig, l_um)
    return out


def per_input(surf: dict, states: dict, shift: dict, sig: shifts.Sigmas, l_um: float) -> dict:
    """For each chain input value: each stage's state, its leakage (W) by the surfaces at the shift
    and at nominal, and the chain's sum."""
    x = np.array([rsm.variables(shifts.check(dict(shift)), sig, "leak", l_um)])
    out = {}
    for v in sorted(states):
        rows = []
        for cell, vals in states[v]:
            key = state_key(surf["cells"][cell]["leakage"], vals, cell)
            m = ChainLeak(surf, [(1.0, cell, key)])
            rows.append({"cell": cell, "state": key, "leak_W": float(m.values(x)[0]),
                         "nominal_W": float(m.values(np.zeros((1, 4)))[0])})
        tot, tot0 = sum(r["leak_W"] for r in rows), sum(r["nominal_W"] for r in rows)
        out[str(v)] = {"stages": rows, "leak_W": tot, "nominal_W": tot0, "ln_ratio": math.log(tot / tot0)}
    return out


def sampling_rows(sol: dict) -> list[dict]:
    """The rows of ucurve.gates.sampling_verdict for the chain's least and greatest."""
    return [{"group": f"chain {sense}", "sense": sense, "solver": sol[sense]["ln_ratio"],
             "sampling": sol["sampling"][sense]["value"]} for sense in SENSES]
