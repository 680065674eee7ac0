"""Verdicts of the accuracy gates, as pure functions of measured numbers.

Every limit comes from the specification (ucurve/spec.toml [bounds]).  A row that is missing a
number, or holds a NaN, fails; an empty set of rows fails; a group named twice where a verdict takes
one row per group fails.  Worst values are the largest errors; each verdict documents which row its
reported figures come from.
"""
from __future__ import annotations

import math

from . import spec


class GateInputError(ValueError):
    pass


def _num(row: dict, key: str) -> float:
    if key not in row:
        raise GateInputError(f"row {row.get('name', row)} has no {key}")
    v = row[key]
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
        raise GateInputError(f"row {row.get('name', row)}: {key} = {v!r} is not a finite number")
    return float(v)


def _word(row: dict, key: str) -> str:
    if key not in row:
        raise GateInputError(f"row {row.get('name', row)} has no {key}")
    v = row[key]
    if not isinstance(v, str) or not v:
        raise GateInputError(f"row {row.get('name', row)}: {key} = {v!r} is not a name")
    return v


def _verdict(groups: dict) -> dict:
    """Passed when there is at least one group and every group passed."""
    return {"ok": bool(groups) and all(g["ok"] for g in groups.values()), "why": "", "groups": groups}


def unseen_limit(ref: float, bounds: dict) -> float:
    """5 % of the reference value or 2 ps, whichever is larger (ns)."""
    return max(bounds["unseen_rel"] * abs(ref), bounds["unseen_abs_ns"])


def unseen_verdict(rows: list[dict], bounds: dict | None = None) -> dict:
    """rows: {name, group, ref (ngspice, independent), model (product)}.

    A group passes when every row's |model - ref| is within unseen_limit(ref) (at the limit passes).
    Each group reports the JUDGED figure and the row where it is worst:
      worst_ratio  the largest |model - ref| / unseen_limit(ref) over the group's rows;
    and, all AT THAT SAME ROW (the first of the group's rows with that ratio):
      worst_abs    its |model - ref| (ns),
      worst_rel    its |model - ref| / |ref| (inf when ref is 0),
      worst_limit  its unseen_limit(ref) (ns),
      worst_ref, worst_model  its two values (ns),
      worst_row    its name (None when the rows carry no name).
    worst_abs and worst_rel are therefore not the group's largest absolute or relative error when
    those fall on other rows: a row with a large reference can have the largest absolute error and
    a small ratio.  n is the number of rows of the group.
    """
    bounds = bounds or spec.load()["bounds"]
    if not rows:
        return {"ok": False, "why": "no rows", "groups": {}}
    groups: dict = {}
    try:
        for r in rows:
            key = _word(r, "group")
            ref, mod = _num(r, "ref"), _num(r, "model")
            err = abs(mod - ref)
            lim = unseen_limit(ref, bounds)
            if not lim > 0:
                raise GateInputError(f"row {r.get('name', key)}: limit {lim} is not positive")
            ratio = err / lim
            g = groups.setdefault(key, {"n": 0, "ok": True})
            g["n"] += 1
            if g["n"] == 1 or ratio > g["worst_ratio"]:
                g.update(worst_ratio=ratio, worst_abs=err, worst_rel=err / abs(ref) if ref else math.inf,
                         worst_limit=lim, worst_ref=ref, worst_model=mod, worst_row=r.get("name"))
            g["ok"] = g["ok"] and err <= lim
    except GateInputError as e:
        return {"ok": False, "why": str(e), "groups": groups}
    return _verdict(groups)


def leak_verdict(rows: list[dict], bounds: dict | None = None) -> dict:
    """rows: {group (cell state), worst_ln}, one per group; each within leak_ln."""
    bounds = bounds or spec.load()["bounds"]
    if not rows:
        return {"ok": False, "why": "no rows", "groups": {}}
    groups = {}
    try:
        for r in rows:
            key = _word(r, "group")
            w = _num(r, "worst_ln")
            if key in groups:
                raise GateInputError(f"{key}: two rows")
            groups[key] = {"worst_ln": w, "ok": w <= bounds["leak_ln"]}
    except GateInputError as e:
        return {"ok": False, "why": str(e), "groups": groups}
    return _verdict(groups)


def kit_bound(cell: str, table: str, bounds: dict) -> tuple[float, str]:
    """The kit-median bound of a cell's table type: the general one, or a class bound of the spec."""
    for cb in bounds.get("class_bounds", []):
        if table in cb["tables"] and (not cb.get("cells") or cell in cb["cells"]):
            return float(cb["bound"]), cb["name"]
    return float(bounds["kit_median_rel"]), "general"


def median(xs: list[float]) -> float:
    s = sorted(xs)
    n = len(s)
    if n == 0:
        raise GateInputError("median of nothing")
    return s[n // 2] if n % 2 else 0.5 * (s[n // 2 - 1] + s[n // 2])


def kit_verdict(rows: list[dict], bounds: dict | None = None) -> dict:
    """rows: {cell, table, rel_errors: [|ours/kit - 1| of every entry]}, one per (cell, table).

    A group (cell, table) passes when the median of its entries' errors is within its bound
    (kit_bound; at the bound passes).  Each group reports median, max (the largest entry error),
    n, bound and class (the bound's name)."""
    bounds = bounds or spec.load()["bounds"]
    if not rows:
        return {"ok": False, "why": "no rows", "groups": {}}
    groups = {}
    try:
        for r in rows:
            cell, table = _word(r, "cell"), _word(r, "table")
            key = f"{cell} {table}"
            errs = r.get("rel_errors")
            if not isinstance(errs, list) or not errs or any(
                    (not isinstance(x, (int, float))) or isinstance(x, bool) or not math.isfinite(x) or x < 0
                    for x in errs):
                raise GateInputError(f"{key}: no, negative or non-finite errors")
            if key in groups:
                raise GateInputError(f"{key}: two rows")
            m = median(errs)
            lim, cls = kit_bound(cell, table, bounds)
            groups[key] = {"median": m, "max": max(errs), "n": len(errs), "bound": lim, "class": cls,
                           "ok": m <= lim}
    except GateInputError as e:
        return {"ok": False, "why": str(e), "groups": groups}
    return _verdict(groups)


def rel_verdict(rows: list[dict], rel: float) -> dict:
    """rows: {group, ref, model[, name]}; |model/ref - 1| <= rel for every row (leakage_power,
    capacitance, |Vth|).

    Each group reports worst_rel, the largest |model/ref - 1| of its rows, and at that same row (the
    first with that error): worst_ref, worst_model and worst_row (its name, None when the rows
    carry none); n is the number of rows."""
    if not rows:
        return {"ok": False, "why": "no rows", "groups": {}}
    groups = {}
    try:
        for r in rows:
            key = _word(r, "group")
            ref, mod = _num(r, "ref"), _num(r, "model")
            if ref <= 0:
                raise GateInputError(f"{key}: reference {ref} is not positive")
            e = abs(mod / ref - 1.0)
            g = groups.setdefault(key, {"n": 0, "ok": True})
            g["n"] += 1
            if g["n"] == 1 or e > g["worst_rel"]:
                g.update(worst_rel=e, worst_ref=ref, worst_model=mod, worst_row=r.get("name"))
            g["ok"] = g["ok"] and e <= rel
    except GateInputError as e:
        return {"ok": False, "why": str(e), "groups": groups}
    return _verdict(groups)


def sampling_verdict(rows: list[dict], tol: float | None = None) -> dict:
    """rows: {group (cell problem sense), sense ("least" or "greatest"), solver, sampling}, one per
    group: the solver's least and greatest ln(P1/P0) against a dense sampling of the same constraint
    set (ucurve.rsm.optimum).  The solver's least must not lie above the sampling's least by more than
    tol, its greatest not below the sampling's greatest by more than tol (at tol passes).  Each
    group reports solver, sampling, gap (how far the solver lies on the wrong side: solver -
    sampling for the least, sampling - solver for the greatest; negative where the solver is
    better) and tol.  tol: spec.toml [optimum] sampling_tol_ln."""
    if tol is None:
        tol = float(spec.load()["optimum"]["sampling_tol_ln"])
    if not rows:
        return {"ok": False, "why": "no rows", "groups": {}}
    groups = {}
    try:
        for r in rows:
            key = _word(r, "group")
            sense = _word(r, "sense")
            if sense not in ("least", "greatest"):
                raise GateInputError(f"{key}: sense {sense!r} is neither least nor greatest")
            sol, smp = _num(r, "solver"), _num(r, "sampling")
            if key in groups:
                raise GateInputError(f"{key}: two rows")
            gap = sol - smp if sense == "least" else smp - sol
            groups[key] = {"sense": sense, "solver": sol, "sampling": smp, "gap": gap, "tol": tol, "ok": gap <= tol}
    except GateInputError as e:
        return {"ok": False, "why": str(e), "groups": groups}
    return _verdict(groups)


def confirm_verdict(rows: list[dict], terms: tuple = ("delay", "leak")) -> dict:
    """rows: {group (cell problem sense), term ("delay" or "leak"), path ("product" or
    "independent"), error, limit[, name]}: at a reported point of the constant-delay leakage extremes,
    ngspice's change of the cell's delay D from nominal (term delay: the error is that change, the
    limit the unseen-point limit of the simulated D) and ngspice's ln(P1/P0) less the surfaces'
    (term leak: the limit is leak_ln).  A group passes when every row's |error| is within its limit
    (at the limit passes).  Each group reports worst_ratio, the largest |error| / limit, and at that
    row worst_term, worst_path, worst_error and worst_limit; n is the number of rows; terms the set
    of (term, path) pairs it holds, each of which must be there once.  terms: the terms every group
    must hold (the chain's corner: delay_rise, delay_fall and leak)."""
    if not rows:
        return {"ok": False, "why": "no rows", "groups": {}}
    groups: dict = {}
    want = {(t, p) for t in terms for p in ("product", "independent")}
    try:
        for r in rows:
            key = _word(r, "group")
            term, path = _word(r, "term"), _word(r, "path")
            if (term, path) not in want:
                raise GateInputError(f"{key}: term {term!r} on path {path!r} is not one of {sorted(want)}")
            err, lim = _num(r, "error"), _num(r, "limit")
            if not lim > 0:
                raise GateInputError(f"{key}: limit {lim} is not positive")
            g = groups.setdefault(key, {"n": 0, "ok": True, "terms": []})
            if [term, path] in g["terms"]:
                raise GateInputError(f"{key}: two rows of {term} on the {path} path")
            g["terms"].append([term, path])
            g["n"] += 1
            ratio = abs(err) / lim
            if "worst_ratio" not in g or ratio > g["worst_ratio"]:
                g.update(worst_ratio=ratio, worst_term=term, worst_path=path, worst_error=err, worst_limit=lim)
            g["ok"] = g["ok"] and abs(err) <= lim
        for key, g in groups.items():
            missing = want - {tuple(t) for t in g["terms"]}
            if missing:
                raise GateInputError(f"{key}: no row of {', '.join(f'{t} on the {p} path' for t, p in sorted(missing))}")
    except GateInputError as e:
        return {"ok": False, "why": str(e), "groups": groups}
    return _verdict(groups)
