"""Fit the response surfaces of a grid run and write the surfaces file (surfaces.json).

Delay: equation (1) of the paper on the delay change T_d1 - T_d0 (ns) of each arc and entry
(cell_rise, cell_fall, rise_transition, fall_transition) at the reference slew and load, fitted on
all grid points; a quadratic of ln(T_d1/T_d0) is fitted and reported beside it.
Leakage, per input state, fitted on the grid points outside the fixed held-out set:
  - "paper": one equation-(1) quadratic of ln(P_leak1/P_leak0), the paper's model (reported);
  - "parts": the state's power split exactly into per-device parts (ucurve.charz.PARTS), each
    part's ln(P_k/P_k0) an equation-(1) quadratic, the model being the sum of the parts.
Each model's worst error on the held-out grid points is recorded; a model is "met" when that is
within the specification's leak_ln bound.  The calculator uses the parts model where it is met,
else the paper's where that is met, else none (the state stands on the list of unmet figures).
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from . import grid as gridmod
from . import rsm, shifts, spec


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


def fit_cell(g: dict, sig: shifts.Sigmas) -> dict:
    s = spec.load()
    bound = s["bounds"]["leak_ln"]
    pts = g["points"]
    c = nominal_index(pts)
    l_um = s["grid"]["drawn_l_um"]
    Xd = np.array([rsm.variables(p, sig, "delay", l_um) for p in pts])
    Xl = np.array([rsm.variables(p, sig, "leak", l_um) for p in pts])
    ho = np.array([gridmod.held_out(tuple(i)) for i in g["indices"]])
    tr = ~ho
    delay = {}
    for key, ent in g["arcs"].items():
        delay[key] = {}
        for e in gridmod.ENTRIES:
            y = np.asarray(ent[e])
            f = rsm.fit(Xd, y - y[c])
            fl = rsm.fit(Xd, np.log(y / y[c]))
            resid = np.abs(rsm.predict(f["coef"], Xd) - (y - y[c]))
            delay[key][e] = {"nominal_ns": float(y[c]), "coef": f["coef"], "adj_r2": f["adj_r2"],
                             "worst_grid_ns": float(resid.max()),
                             "ln_ratio": {"coef": fl["coef"], "adj_r2": fl["adj_r2"]}}
    leak = {}
    for when, L in g["leakage"].items():
        tot = np.asarray(L["total"])
        y = np.log(tot / tot[c])
        fp = rsm.fit(Xl[tr], y[tr])
        err_paper = worst_ln(tot[c] * np.exp(rsm.predict(fp["coef"], Xl[ho])), tot[ho])
        parts = {k: np.asarray(v)[tr] for k, v in L["parts"].items()}
        p0 = {k: float(v[c]) for k, v in L["parts"].items()}
        P = rsm.fit_parts(Xl[tr], parts, p0, tot[tr])
        pred = rsm.predict_parts(P, Xl[ho])
        err_parts = worst_ln(pred, tot[ho])
        use = "parts" if err_parts <= bound else ("paper" if err_paper <= bound else None)
        leak[when] = {"nominal_W": float(tot[c]),
                      "paper": {"coef": fp["coef"], "adj_r2": fp["adj_r2"], "heldout_worst_ln": err_paper},
                      "parts": {"parts": P, "heldout_worst_ln": err_parts},
                      "use": use}
    return {"cell": g["cell"], "temperature": g["temperature"], "ref_slew_ns": g["slew"], "ref_load_pf": g["load"],
            "delay": delay, "leakage": leak, "n_points": len(pts), "n_heldout": int(ho.sum())}


def build(grids: dict, sig: shifts.Sigmas, run: dict) -> dict:
    return {"format": "ucurve surfaces 1",
            "model": "equation (1), full quadratic; see ucurve/rsm.py for the variables",
            "variables": rsm.VAR_NAMES, "sigmas": {"vth_p": sig.vth_p, "vth_n": sig.vth_n,
                                                    "vth_frac": sig.vth_frac, "l_frac": sig.l_frac},
            "drawn_l_um": spec.load()["grid"]["drawn_l_um"],
            "run": run, "cells": {c: fit_cell(g, sig) for c, g in grids.items()}}


def sigmas_of(surf: dict) -> shifts.Sigmas:
    s = surf["sigmas"]
    return shifts.Sigmas(s["vth_p"], s["vth_n"], s["vth_frac"], s["l_frac"])


def estimate(surf: dict, cell: str, shift: dict) -> dict:
    """Instant estimate from the surfaces: delay of each arc/entry (ns) and leakage per state (W)."""
    if cell not in surf["cells"]:
        raise KeyError(f"no surfaces for {cell}; cells with surfaces: {', '.join(surf['cells']) or 'none'}")
    sig = sigmas_of(surf)
    shift = shifts.check(shift)
    c = surf["cells"][cell]
    l_um = surf["drawn_l_um"]
    xd = np.array([rsm.variables(shift, sig, "delay", l_um)])
    xl = np.array([rsm.variables(shift, sig, "leak", l_um)])
    out = {"delay": {}, "leakage": {}, "excluded": []}
    for key, ents in c["delay"].items():
        for e, f in ents.items():
            if f.get("excluded"):
                out["excluded"].append(f"{key} {e}: {f['excluded']}")
                continue
            out["delay"].setdefault(key, {})[e] = float(f["nominal_ns"] + rsm.predict(f["coef"], xd)[0])
    for when, f in c["leakage"].items():
        if f["use"] == "parts":
            out["leakage"][when] = float(rsm.predict_parts(f["parts"]["parts"], xl)[0])
        elif f["use"] == "paper":
            out["leakage"][when] = float(f["nominal_W"] * math.exp(rsm.predict(f["paper"]["coef"], xl)[0]))
        else:
            out["excluded"].append(f"leakage {when}: no model within the bound (parts "
                                   f"{f['parts']['heldout_worst_ln']:.3f} ln, paper {f['paper']['heldout_worst_ln']:.3f} ln)")
    return out


def write(surf: dict, path: Path) -> None:
    Path(path).write_text(json.dumps(surf, indent=1))


def read(path: Path) -> dict:
    p = Path(path)
    if not p.is_file():
        raise FileNotFoundError(f"{p}: no surfaces file (run `ucurve run` first)")
    d = json.loads(p.read_text())
    if d.get("format") != "ucurve surfaces 1":
        raise ValueError(f"{p}: not a ucurve surfaces file")
    return d


def estimate_all(surf: dict, cell: str, shift: dict) -> dict:
    """Every surface at a shift, excluded ones included, both leakage models (for the checks)."""
    sig = sigmas_of(surf)
    c = surf["cells"][cell]
    l_um = surf["drawn_l_um"]
    xd = np.array([rsm.variables(shifts.check(shift), sig, "delay", l_um)])
    xl = np.array([rsm.variables(shifts.check(shift), sig, "leak", l_um)])
    out = {"delay": {}, "leakage_models": {}}
    for key, ents in c["delay"].items():
        out["delay"][key] = {e: float(f["nominal_ns"] + rsm.predict(f["coef"], xd)[0]) for e, f in ents.items()}
    for when, f in c["leakage"].items():
        out["leakage_models"][when] = {
            "parts": float(rsm.predict_parts(f["parts"]["parts"], xl)[0]),
            "paper": float(f["nominal_W"] * math.exp(rsm.predict(f["paper"]["coef"], xl)[0]))}
    return out
