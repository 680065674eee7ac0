"""The leaky corner of the user's chain: its checks (docs/SPEC.md "The leaky corner of the user's chain").

  chain_delay_unseen  the chain's path delay surfaces (rise, fall and their mean; ucurve.rsm.chain_opt)
                      at the fixed unseen shifts (tests/cases/unseen_shifts.json) against ngspice on
                      the independent path (checks.indep_chain.measure_path): the unseen-point
                      limit, 5 % or 2 ps of the simulated path delay (gates.unseen_verdict).
  chain_sampling      the solver's least and greatest against the dense sampling of the same
                      constraint set (gates.sampling_verdict, spec.toml [optimum] sampling_tol_ln).
  chain_confirm       at each of the two shifts, ngspice on the transistor chain (the product's
                      decks and the independent path): each edge's path delay within the timed-path
                      bound of its nominal value (bounds.sta_vs_spice_rel of the nominal path delay
                      of the same path), and the chain's summed leakage ratio, each cell in its
                      chain state, within leak_ln of the surfaces' (gates.confirm_verdict with the
                      terms delay_rise, delay_fall and leak).
  chain_sta           OpenSTA on the Liberty corner written at each shift against OpenSTA on the
                      nominal corner: each edge's path delay within bounds.sta_vs_spice_rel
                      (gates.rel_verdict).

This module holds the rows and verdicts; the runs are made by the sign-off stage.
"""
from __future__ import annotations

import math

from .. import gates, spec
from ..kit import cells as cellmod

EDGES = ("rise", "fall")
INPUTS = (0, 1)
CONFIRM_TERMS = ("delay_rise", "delay_fall", "leak")


class ChainCornerError(RuntimeError):
    pass


def chain_states(cfg: dict) -> dict:
    """{input value: [(cell, {pin: 0/1 of every input}), ...] one per stage}: each stage's inputs when
    the chain's input is held at 0 and at 1 (stage 0's path pin the input, each later path pin the
    previous stage's output by the cell's function in the kit, ucurve.kit.cells; side pins from the
    chain's configuration)."""
    out = {}
    for v in INPUTS:
        x, rows = v, []
        for k, st in enumerate(cfg["stages"]):
            cell = cellmod.load_cell(st["cell"])
            vals = {**{p: int(s) for p, s in st["sides"].items()}, st["pin"]: int(x)}
            if sorted(vals) != sorted(cell.inputs):
                raise ChainCornerError(f"stage {k} ({st['cell']}): pins {sorted(vals)}, the cell's inputs {cell.inputs}")
            rows.append((st["cell"], {p: vals[p] for p in cell.inputs}))
            x = cellmod.eval_function(cell.function, vals)
        out[v] = rows
    return out


def unseen_rows(model: dict, meas: list[dict], shifts_list: list[dict]) -> list[dict]:
    """Rows of gates.unseen_verdict: for each unseen shift and each of rise, fall and their mean, the
    surface's path delay (model: {edge: [ns per shift]}) against the independent path's (meas: one
    {rise: {path_ns}, fall: {path_ns}} per shift, in the order of shifts_list)."""
    if len(meas) != len(shifts_list):
        raise ChainCornerError(f"{len(meas)} independent measurements for {len(shifts_list)} unseen shifts")
    rows = []
    for k, (m, sh) in enumerate(zip(meas, shifts_list)):
        ref = {e: float(m[e]["path_ns"]) for e in EDGES}
        ref["mean"] = 0.5 * (ref["rise"] + ref["fall"])
        for e in EDGES + ("mean",):
            if len(model[e]) != len(shifts_list):
                raise ChainCornerError(f"the surface's {e} path delay at {len(model[e])} shifts, want {len(shifts_list)}")
            rows.append({"group": f"chain {e}", "name": f"chain {e} at {sh}", "ref": ref[e], "model": float(model[e][k])})
    return rows


def check_chain_unseen(model: dict, meas: list[dict], shifts_list: list[dict]) -> dict:
    try:
        rows = unseen_rows(model, meas, shifts_list)
    except (ChainCornerError, KeyError, TypeError, ValueError) as e:
        return {"check": "chain_delay_unseen", "ok": False, "why": f"{type(e).__name__}: {e}", "groups": {}}
    return {"check": "chain_delay_unseen", **gates.unseen_verdict(rows)}


def confirm_rows(sol: dict, sims: dict, bounds: dict | None = None) -> list[dict]:
    """Rows of gates.confirm_verdict (terms delay_rise, delay_fall, leak) for the least and greatest.

    sims: {path ("product" or "independent"): {"nominal": point, "least": point, "greatest": point}},
    each point {"rise": path_ns, "fall": path_ns, "leak_W": {input value: [W per stage]}}.  delay_e:
    the error is the path delay's change from the same path's nominal, the limit bounds.sta_vs_spice_rel
    of that nominal; leak: ngspice's ln(L/L0) of the chain (the mean over the inputs of the summed
    stages) less the solver's, the limit bounds.leak_ln."""
    b = bounds or spec.load()["bounds"]
    rel, lim_ln = float(b["sta_vs_spice_rel"]), float(b["leak_ln"])
    rows = []
    for sense in ("least", "greatest"):
        for path, s in sims.items():
            nom, pt = s["nominal"], s[sense]
            for e in EDGES:
                t0, t1 = float(nom[e]), float(pt[e])
                if not (math.isfinite(t0) and t0 > 0 and math.isfinite(t1) and t1 > 0):
                    raise ChainCornerError(f"{path} {sense}: {e} path delay {t1!r} against nominal {t0!r}")
                rows.append({"group": f"chain {sense}", "term": f"delay_{e}", "path": path,
                             "error": t1 - t0, "limit": rel * t0})
            tot = _chain_leak(pt["leak_W"], f"{path} {sense}")
            tot0 = _chain_leak(nom["leak_W"], f"{path} nominal")
            rows.append({"group": f"chain {sense}", "term": "leak", "path": path,
                         "error": math.log(tot / tot0) - float(sol[sense]["ln_ratio"]), "limit": lim_ln})
    return rows


def _chain_leak(by_input: dict, what: str) -> float:
    if sorted(int(v) for v in by_input) != list(INPUTS):
        raise ChainCornerError(f"{what}: leakage for the inputs {sorted(by_input)}, want {list(INPUTS)}")
    tots = []
    for v, ws in by_input.items():
        if not ws or any(not (isinstance(w, (int, float)) and math.isfinite(w) and w > 0) for w in ws):
            raise ChainCornerError(f"{what}: input {v}: stage leakages {ws!r} are not positive finite numbers")
        tots.append(sum(float(w) for w in ws))
    return sum(tots) / len(tots)


def check_chain_confirm(sol: dict, sims: dict) -> dict:
    try:
        rows = confirm_rows(sol, sims)
    except (ChainCornerError, KeyError, TypeError, ValueError) as e:
        return {"check": "chain_confirm", "ok": False, "why": f"{type(e).__name__}: {e}", "groups": {}}
    return {"check": "chain_confirm", **gates.confirm_verdict(rows, terms=CONFIRM_TERMS)}


def sta_rows(sta: dict) -> list[dict]:
    """Rows of gates.rel_verdict: sta = {corner: {"rise": ns, "fall": ns}} with "nominal" among the
    corners; each other corner's path delay per edge against the nominal corner's."""
    if "nominal" not in sta:
        raise ChainCornerError("no OpenSTA timing of the nominal corner")
    rows = []
    for c, v in sta.items():
        if c == "nominal":
            continue
        for e in EDGES:
            rows.append({"group": f"chain {c} {e}", "name": f"OpenSTA {c} {e} against nominal",
                         "ref": float(sta["nominal"][e]), "model": float(v[e])})
    if not rows:
        raise ChainCornerError("no corner of the chain's shifts was timed")
    return rows


def check_chain_sta(sta: dict) -> dict:
    try:
        rows = sta_rows(sta)
    except (ChainCornerError, KeyError, TypeError, ValueError) as e:
        return {"check": "chain_sta", "ok": False, "why": f"{type(e).__name__}: {e}", "groups": {}}
    return {"check": "chain_sta", **gates.rel_verdict(rows, float(spec.load()["bounds"]["sta_vs_spice_rel"]))}
