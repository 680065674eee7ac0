"""Verdicts of the accuracy gates, as pure functions of measured numbers.

Every limit comes from the specification (ucurve/spec.toml [bounds]).  A row that is missing a
number, or holds a NaN, fails; an empty set of rows fails.  Worst values are the largest errors.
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


def unseen_limit(ref: float, bounds: dict) -> float:
    """5 % of the reference value or 2 ps, whichever is larger (ns)."""
    return max(bounds["unseen_rel"] * abs(ref), bounds["unseen_abs_ns"])


def unseen_verdict(rows: list[dict], bounds: dict | None = None) -> dict:
    """rows: {name, group, ref (ngspice, independent), model (product)}; worst per group.
    A group passes when every row's |model - ref| is within unseen_limit(ref)."""
    bounds = bounds or spec.load()["bounds"]
    if not rows:
        return {"ok": False, "why": "no rows", "groups": {}}
    groups: dict = {}
    try:
        for r in rows:
            ref, mod = _num(r, "ref"), _num(r, "model")
            err = abs(mod - ref)
            lim = unseen_limit(ref, bounds)
            g = groups.setdefault(r["group"], {"worst_abs": 0.0, "worst_rel": 0.0, "worst_ratio": 0.0,
                                               "worst_row": None, "n": 0, "ok": True})
            g["n"] += 1
            ratio = err / lim
            if ratio > g["worst_ratio"] or g["worst_row"] is None:
                g["worst_ratio"], g["worst_row"] = ratio, r.get("name")
            g["worst_abs"] = max(g["worst_abs"], err)
            g["worst_rel"] = max(g["worst_rel"], err / abs(ref) if ref else math.inf)
            if err > lim:
                g["ok"] = False
    except GateInputError as e:
        return {"ok": False, "why": str(e), "groups": groups}
    return {"ok": all(g["ok"] for g in groups.values()), "why": "", "groups": groups}


def leak_verdict(rows: list[dict], bounds: dict | None = None) -> dict:
    """rows: {group (cell state), worst_ln}; each within leak_ln."""
    bounds = bounds or spec.load()["bounds"]
    if not rows:
        return {"ok": False, "why": "no rows", "groups": {}}
    groups = {}
    try:
        for r in rows:
            w = _num(r, "worst_ln")
            groups[r["group"]] = {"worst_ln": w, "ok": w <= bounds["leak_ln"]}
    except GateInputError as e:
        return {"ok": False, "why": str(e), "groups": groups}
    return {"ok": all(g["ok"] for g in groups.values()), "why": "", "groups": groups}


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
    """rows: {cell, table, rel_errors: [|ours/kit - 1| of every entry]}; median per (cell, table)."""
    bounds = bounds or spec.load()["bounds"]
    if not rows:
        return {"ok": False, "why": "no rows", "groups": {}}
    groups = {}
    for r in rows:
        errs = r.get("rel_errors")
        key = f"{r.get('cell')} {r.get('table')}"
        if not errs or any((not isinstance(x, (int, float))) or not math.isfinite(x) for x in errs):
            return {"ok": False, "why": f"{key}: no or non-finite errors", "groups": groups}
        m = median(errs)
        lim, cls = kit_bound(r["cell"], r["table"], bounds)
        groups[key] = {"median": m, "max": max(errs), "n": len(errs), "bound": lim, "class": cls, "ok": m <= lim}
    return {"ok": all(g["ok"] for g in groups.values()), "why": "", "groups": groups}


def rel_verdict(rows: list[dict], rel: float) -> dict:
    """rows: {group, ref, model}; |model/ref - 1| <= rel for every row (leakage_power, capacitance)."""
    if not rows:
        return {"ok": False, "why": "no rows", "groups": {}}
    groups = {}
    try:
        for r in rows:
            ref, mod = _num(r, "ref"), _num(r, "model")
            if ref <= 0:
                raise GateInputError(f"{r.get('group')}: reference {ref} is not positive")
            e = abs(mod / ref - 1.0)
            g = groups.setdefault(r["group"], {"worst_rel": 0.0, "ok": True, "n": 0})
            g["n"] += 1
            g["worst_rel"] = max(g["worst_rel"], e)
            g["ok"] = g["ok"] and e <= rel
    except GateInputError as e:
        return {"ok": False, "why": str(e), "groups": groups}
    return {"ok": all(g["ok"] for g in groups.values()), "why": "", "groups": groups}
