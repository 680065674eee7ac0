"""The checks of the surfaces (ucurve.rsm.surfaces):
  unseen_surfaces the surfaces at the fixed shifts of tests/cases/unseen_shifts.json against
                  checks.indep_arcs and checks.indep_leak at the reference slew and load
                  (indep_runs.indep_surfaces)
  leak_heldout    held-out grid points of the leakage surfaces
  leak_interior   the leakage surfaces at the fixed interior shifts of tests/cases/interior_shifts.json
                  (between the grid's levels) against checks.indep_leak (indep_runs.indep_interior)
and the score leak_interior_score (the leakage surfaces at the unseen shifts), which chooses and
gates nothing.
"""
from __future__ import annotations

import math

from ..rsm import surfaces
from .. import gates
from .common import TABLES, SignoffError, with_cell_errors
from .indep_runs import interior_shifts, unseen_shifts


def check_unseen_surfaces(surf: dict, meas: dict) -> tuple[dict, dict]:
    shs = unseen_shifts()
    rows, lrows = [], []
    errors = {}
    for short in surf["cells"]:
        m = meas.get(short)
        if m is None or "error" in m:
            errors[f"{short} (unseen shifts)"] = {"ok": False, "n": 0,
                                                  "error": m["error"] if m else "no independent measurement of the cell"}
            continue
        r = m["result"]
        try:
            keys = r["arc_keys"]
            if r["shifts"] != shs or sorted(keys) != sorted(surf["cells"][short]["delay"]):
                raise SignoffError("measured at other shifts or arcs than the surfaces and tests/cases/unseen_shifts.json")
            if len(r["arcs"]) != len(shs) * len(keys) or len(r["leak"]) != len(shs) * len(r["states"]):
                raise SignoffError(f"{len(r['arcs'])} arc and {len(r['leak'])} leakage results for "
                                   f"{len(shs)} shifts, {len(keys)} arcs and {len(r['states'])} states")
            for k, sh in enumerate(shs):
                est = surfaces.estimate_all(surf, short, sh)
                for a, key in enumerate(keys):
                    v = r["arcs"][k * len(keys) + a]
                    for tab in TABLES:
                        rows.append({"group": f"{short} {key} {tab}", "name": f"{short} {key} {tab} at {sh}",
                                     "ref": v[tab], "model": est["delay"][key][tab]})
                for s_i, st in enumerate(r["states"]):
                    ref = r["leak"][s_i * len(shs) + k]
                    for model, val in est["leakage_models"][st].items():
                        pred = val / 1e-9
                        lrows.append({"group": f"{short} {st} {model}",
                                      "err_ln": abs(math.log(pred / ref)) if pred > 0 and ref > 0 else math.inf})
        except Exception as e:
            errors[f"{short} (unseen shifts)"] = {"ok": False, "n": 0, "error": f"{type(e).__name__}: {e}"}
    v = gates.unseen_verdict(rows) if rows else {"ok": False, "why": "no rows", "groups": {}}
    return (with_cell_errors({"check": "unseen_surfaces", **v}, errors),
            {"check": "leak_interior_score", "worst_ln": leak_scores(lrows)})


def leak_scores(lrows: list[dict]) -> dict:
    """The largest |ln error| of each (cell, state, model) over the unseen shifts: a score that
    chooses and gates nothing."""
    score = {}
    for r in lrows:
        score[r["group"]] = max(score.get(r["group"], r["err_ln"]), r["err_ln"])
    return score


def check_leak_heldout(surf: dict) -> dict:
    """Each state's chosen candidate (chosen on the training points, ucurve.rsm.surfaces) on the held-out
    grid points: its figure is judged as it is; the other candidates' figures are carried for the
    report and choose nothing."""
    rows = []
    for short, c in surf["cells"].items():
        for st, f in c["leakage"].items():
            ch = f["chosen"]
            rows.append({"group": f"{short} {st}", "worst_ln": f["candidates"][ch]["heldout_worst_ln"], "chosen": ch,
                         "others": {k: v["heldout_worst_ln"] for k, v in f["candidates"].items() if k != ch},
                         "line_bound_ln_paper": f.get("line_bound_ln_paper", {}),
                         "line_bound_ln_parts": f.get("line_bound_ln_parts", {})})
    v = gates.leak_verdict(rows)
    for r in rows:
        if r["group"] in v["groups"]:
            v["groups"][r["group"]].update({k: r[k] for k in ("chosen", "others", "line_bound_ln_paper",
                                                               "line_bound_ln_parts")})
    return {"check": "leak_heldout", **v}


def check_leak_interior(surf: dict, meas: dict) -> dict:
    """Each state's chosen candidate (chosen on the training points, ucurve.rsm.surfaces) at the
    fixed interior shifts, against the independent path's leakage (meas: indep_runs.indep_interior):
    its worst |ln(model/ngspice)| over the shifts is judged against the specification's leak_ln.
    Each group carries the shift of that worst error (at), the number of shifts (n) and the other
    candidates' worst figures (others), which choose nothing."""
    shs = interior_shifts()
    rows, extra, errors = [], {}, {}
    for short, c in surf["cells"].items():
        m = meas.get(short)
        try:
            if m is None or "error" in m:
                raise SignoffError(m["error"] if m else "no independent measurement of the cell")
            r = m["result"]
            if r["shifts"] != shs:
                raise SignoffError("measured at other shifts than tests/cases/interior_shifts.json")
            if sorted(r["states"]) != sorted(c["leakage"]):
                raise SignoffError(f"measured states {sorted(r['states'])}, the surfaces hold {sorted(c['leakage'])}")
            L = r["leak_nw"]
            if len(L) != len(shs) or any(len(x) != len(r["states"]) for x in L):
                raise SignoffError(f"{len(L)} results for {len(shs)} shifts of {len(r['states'])} states")
            est = surfaces.leak_many(surf, short, shs)
            for k, st in enumerate(r["states"]):
                f = c["leakage"][st]
                figs = {}
                for model, vals in est[st].items():
                    errs = [abs(math.log(v / 1e-9 / x[k])) if v > 0 and x[k] > 0 else math.inf for v, x in zip(vals, L)]
                    j = max(range(len(errs)), key=errs.__getitem__)
                    figs[model] = (errs[j], shs[j])
                ch = f["chosen"]
                rows.append({"group": f"{short} {st}", "worst_ln": figs[ch][0]})
                extra[f"{short} {st}"] = {"chosen": ch, "at": figs[ch][1], "n": len(shs),
                                          "others": {k2: v[0] for k2, v in figs.items() if k2 != ch}}
        except Exception as e:
            why = e.args[0] if isinstance(e, SignoffError) else f"{type(e).__name__}: {e}"
            for st in c["leakage"]:
                errors[f"{short} {st}"] = {"ok": False, "n": 0, "error": why}
    v = gates.leak_verdict(rows) if rows else {"ok": False, "why": "no rows", "groups": {}}
    for g, x in extra.items():
        if g in v["groups"]:
            v["groups"][g].update(x)
    return with_cell_errors({"check": "leak_interior", **v}, errors)
