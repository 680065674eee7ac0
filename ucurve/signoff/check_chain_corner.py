"""The leaky corner of the user's chain: its checks (docs/SPEC.md "The leaky corner of the user's chain").

  chain_delay_unseen  the chain's path delay surfaces (rise, fall and their mean; ucurve.rsm.chain_opt)
                      at the fixed unseen shifts (tests/cases/unseen_shifts.json) and the first
                      CHAIN_INTERIOR interior shifts (tests/cases/interior_shifts.json) against ngspice on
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
from pathlib import Path

from .. import gates, spec
from ..kit import cells as cellmod
from . import chain as chainmod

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


def unseen_rows(model: dict, meas: list[dict], shifts_list: list[dict], names: list[str] | None = None) -> list[dict]:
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
            rows.append({"group": f"chain {e}", "name": f"chain {e} at {sh}" + (f" ({names[k]})" if names else ""),
                         "ref": ref[e], "model": float(model[e][k])})
    return rows


def check_chain_unseen(model: dict, meas: list[dict], shifts_list: list[dict], names: list[str] | None = None) -> dict:
    try:
        rows = unseen_rows(model, meas, shifts_list, names)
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


# ------------------------------------------------------------------------------------------------
# the stage "chain": the runs behind the checks

TAGS = {"least": "chain_least125", "greatest": "chain_greatest125"}
# The chain's path delay surfaces are judged at the 20 unseen shifts and at the first CHAIN_INTERIOR
# of the leakage gate's interior shifts (tests/cases/interior_shifts.json, written before the chain's
# surfaces and never used to choose or design them): the response candidates (difference, ln ratio)
# were settled after a run that judged the difference alone at the unseen shifts.
CHAIN_INTERIOR = 20
STAGE_CHECKS = ("chain_delay_unseen", "chain_sampling", "chain_confirm", "chain_sta", "chain_power")
POINTS = ("nominal", "least", "greatest")


def index_positions(sample: str | None):
    """The table positions of the chain's corners: every point (None), or the CI sample's
    chain_index_positions."""
    return None if sample is None else list(spec.load()["ci_sample"]["chain_index_positions"])


def _indep_stages(run_dir: Path, cfg: dict) -> list[dict]:
    """chain.indep_stages, a missing netlist raised as ChainCornerError."""
    try:
        return chainmod.indep_stages(run_dir, cfg)
    except chainmod.ChainError as e:
        raise ChainCornerError(str(e)) from None


def indep_path(run_dir: Path, cfg: dict, shs: list[dict], work: Path) -> list[dict]:
    """The chain on the independent path (checks.indep_chain.measure_path) at shifts in sigma units,
    converted with the independent path's own |Vth| (checks.indep_vth.sigma_volts), thresholds its own
    reading of the kit's header (checks.stimulus.thresholds)."""
    from checks import indep_chain, indep_vth, stimulus
    si = [indep_vth.sigma_volts(sh, Path(run_dir) / "indep" / "vth_own") for sh in shs]
    temp = float(spec.load()["temperature"]["signoff"])
    return indep_chain.measure_path(_indep_stages(run_dir, cfg), cfg["input_transition_ns"], cfg["load_pf"], temp,
                                    si, work, stimulus.thresholds())


def indep_leak(run_dir: Path, states: dict, shs: list[dict], work: Path) -> dict:
    """{input value: [[W per stage] per shift]}: each stage's cell in its chain state by the energy
    balance of checks.indep_leak at the shifts (sigma units, the independent path's own volts)."""
    from checks import indep_leak as il, indep_vth
    from . import indep_runs as ir
    temp = float(spec.load()["temperature"]["signoff"])
    si = [indep_vth.sigma_volts(sh, Path(run_dir) / "indep" / "vth_own") for sh in shs]
    out = {v: [[None] * len(states[v]) for _ in shs] for v in states}
    cells = {}
    for v in states:
        for k, (cell, vals) in enumerate(states[v]):
            cells.setdefault(cell, []).append((v, k, vals))
    for cell, uses in cells.items():
        net, cname, ports = ir.netlist_of(Path(run_dir), cell)
        sts = [dict(vals) for _, _, vals in uses]
        lk = il.measure_leakage(net, cname, ports, temp, sts, si, Path(work) / f"leak_{cell}")
        n = len(shs)
        if len(lk) != n * len(sts):
            raise ChainCornerError(f"{cell}: {len(lk)} leakage results for {len(sts)} states x {n} shifts")
        for i, (v, k, _) in enumerate(uses):
            for j in range(n):
                out[v][j][k] = float(lk[i * n + j]["leakage"]) * 1e-9          # nW -> W
    return out


def product_leak(benches: dict, states: dict, shs: list[dict], sig, work: Path) -> dict:
    """The same on the product's decks (ucurve.rsm.grid.make_job, leakage of every state, no arcs) on
    the benches {cell: charz.Bench} (extraction and device discovery made)."""
    from ..kit import cells as cm
    from ..rsm import grid as gridmod
    from ..sim import spice
    temp = float(spec.load()["temperature"]["signoff"])
    cells = list(dict.fromkeys(c for v in states for c, _ in states[v]))
    made = [(c, *gridmod.make_job(benches[c], temp, sig, shs, f"chainleak_{c}", arc_ids=[])) for c in cells]
    runs = spice.run_jobs([m[1] for m in made], work, label="chain leakage (product)")
    got = {c: reader(res, work)["leakage"] for (c, _, reader), res in zip(made, runs)}
    out = {}
    for v in states:
        out[v] = [[float(got[c][cm.when_string({p: vals[p] for p in benches[c].cell.inputs})]["total"][j])
                   for c, vals in states[v]] for j in range(len(shs))]
    return out


def _stage_point(path_res: dict, leak: list) -> dict:
    return {"rise": float(path_res["rise"]["path_ns"]), "fall": float(path_res["fall"]["path_ns"]), "leak_W": leak}


def run_stage(run_dir: Path, surf: dict, checks: dict, gate, sample: str | None = None) -> dict:
    """The leaky corner of the user's chain: fit, solve, confirm, write and time the two corners, read
    their leakage from OpenSTA; the checks of STAGE_CHECKS go into checks (by gate); writes
    run_dir/chain_corner.json and returns it."""
    import json
    import time
    from ..rsm import chain_opt, surfaces
    from ..sim import charz, vth as vthmod
    from ..liberty import write as libwrite
    from . import chain_power, indep_runs as ir, sta_yosys
    t0 = time.time()
    run_dir = Path(run_dir)
    work = run_dir / "chain_corner"
    work.mkdir(parents=True, exist_ok=True)
    cfg = chainmod.chain_config("user")
    sig = surfaces.sigmas_of(surf)
    l_um = float(surf["drawn_l_um"])
    out = {"format": "ucurve chain_corner 1", "run": surf.get("run"), "chain": chainmod.describe(cfg),
           "sample": sample, "timings": {}}
    cs = json.loads((run_dir / "chain_shifts.json").read_text())
    dfit = chain_opt.fit_chain_delay(cs, sig, l_um, expected=chain_opt.grid_shifts(sample))
    out["delay_surfaces"] = dfit
    states = chain_states(cfg)
    out["states"] = {str(v): [{"cell": c, "pins": vals} for c, vals in states[v]] for v in states}
    sol = chain_opt.solve_chain(surf, dfit, states)
    out["solution"] = sol
    gate(checks, "chain_sampling", lambda: {"check": "chain_sampling", **gates.sampling_verdict(chain_opt.sampling_rows(sol))})
    shs_unseen = ir.unseen_shifts() + ir.interior_shifts()[:CHAIN_INTERIOR]
    pts = {"nominal": {a: 0.0 for a in sol["axes"]}, "least": sol["least"]["shift_sigma"],
           "greatest": sol["greatest"]["shift_sigma"]}
    t = time.time()
    ind = indep_path(run_dir, cfg, shs_unseen + [pts[p] for p in POINTS], work / "indep_path")
    out["timings"]["indep_path_s"] = time.time() - t
    model = {e: [chain_opt.delay_at(dfit, e, sh, sig, l_um) for sh in shs_unseen] for e in ("rise", "fall", "mean")}
    n_u = len(ir.unseen_shifts())
    names = [f"unseen shift {k + 1}" if k < n_u else f"interior shift {k - n_u + 1}" for k in range(len(shs_unseen))]
    gate(checks, "chain_delay_unseen", lambda: check_chain_unseen(model, ind[:len(shs_unseen)], shs_unseen, names))
    out["unseen"] = {"shifts": shs_unseen, "names": names, "model_ns": model,
                     "indep_ns": [{e: m[e]["path_ns"] for e in EDGES} for m in ind[:len(shs_unseen)]]}
    t = time.time()
    from ..sim import chain as chainsim
    prod = chainsim.measure_chain_shifts(run_dir, [pts[p] for p in POINTS], name="chain_points.json",
                                         sig=sig, progress=False)
    out["timings"]["product_path_s"] = time.time() - t
    t = time.time()
    cells = chainmod.chain_cells(cfg)
    from concurrent.futures import ThreadPoolExecutor
    from ..sim import spice
    with ThreadPoolExecutor(max_workers=max(1, min(len(cells), spice.workers()))) as ex:
        benches = list(ex.map(lambda c: charz.prepare(c, work / "cells"), cells))   # extraction and discovery
    out["timings"]["prepare_s"] = time.time() - t
    t = time.time()
    pl = product_leak(dict(zip(cells, benches)), states, [pts[p] for p in POINTS], sig, work / "product")
    il = indep_leak(run_dir, states, [pts[p] for p in POINTS], work / "indep_leak")
    out["timings"]["leakage_s"] = time.time() - t
    sims = {"product": {}, "independent": {}}
    for j, p in enumerate(POINTS):
        sims["product"][p] = _stage_point(prod["points"][j], {v: pl[v][j] for v in states})
        sims["independent"][p] = _stage_point(ind[len(shs_unseen) + j], {v: il[v][j] for v in states})
    out["ngspice"] = sims
    gate(checks, "chain_confirm", lambda: check_chain_confirm(sol, sims))
    # the Liberty corners at the two shifts: the chain's cells, every arc and state
    t = time.time()
    temp = float(spec.load()["temperature"]["signoff"])
    info = dict(surf.get("run") or {})
    libs = {"nominal": run_dir / "lib" / libwrite.liberty_name("nom125")}
    for sense, tag in TAGS.items():
        ch = charz.characterize(benches, temp, pts[sense], sig, run_dir, tag,
                                refine=int(spec.load()["liberty"]["index_refine_signoff"]),
                                positions=index_positions(sample))
        ch.update(sample=sample, run=info)
        ch["sigmas"]["method"] = vthmod.method_text()
        (run_dir / f"char_{tag}.json").write_text(json.dumps(ch, indent=1))
        libs[sense] = run_dir / "lib" / libwrite.liberty_name(tag)
        libs[sense].parent.mkdir(parents=True, exist_ok=True)
        libwrite.write_liberty(ch, libs[sense])
    out["timings"]["corners_s"] = time.time() - t
    out["liberty"] = {k: str(v) for k, v in libs.items()}
    out["commands"] = {sense: liberty_command(pts[sense], cells) for sense in TAGS}
    # OpenSTA: the chain's path on each corner
    net_v = work / "chain.v"
    net_v.write_text(sta_yosys.chain_verilog(cfg["stages"], side_port=chainmod.side_port))
    sta = {}
    for k, lib in libs.items():
        oc, rc = libwrite.corner_rc_of(lib)
        r = sta_yosys.sta_chain_delay(lib, net_v, "chain", {**cfg, "parasitics": rc, "case": chainmod.case_values(cfg)},
                                      work / f"sta_{k}", n_stages=cfg["length"])
        sta[k] = {"rise": r.rise_ns, "fall": r.fall_ns} if r.ok else {"error": f"{r.reason} (log {r.log})"}
    out["sta"] = sta
    gate(checks, "chain_sta", lambda: check_chain_sta(sta))
    corners = ("nom125",) + tuple(TAGS.values())
    pw = {}

    def power():
        r = chain_power.check_chain_power(run_dir, work_dir=work / "power", corners=corners)
        pw.update(power_groups(r))
        return {"check": "chain_power", **pw}
    gate(checks, "chain_power", power)
    out["power"] = pw
    out["timings"]["total_s"] = time.time() - t0
    (run_dir / "chain_corner.json").write_text(json.dumps(out, indent=1, default=str))
    return out


def liberty_command(shift: dict, cells: list[str]) -> str:
    """The `ucurve liberty` command that writes the corner at a shift (sigma units, 10 significant digits)."""
    sh = ",".join(f"{a}={shift[a]:.10g}" for a in shift)
    return f"ucurve liberty --shift {sh} --cells {','.join(cells)}"


def power_groups(verdict: dict) -> dict:
    """chain_power.check_chain_power's verdict as groups, one per (corner, chain input): OpenSTA's
    total leakage, the written sum, each in W, and the ratio of OpenSTA's to the nominal corner's
    reading of the same input.  The verdict's reasons stand as `misses` (a list: the check ran)."""
    groups = {}
    for r in verdict.get("rows", []):
        groups[f"{r['corner']} in={r['in']}"] = {"ok": bool(r.get("ok")), "n": 1, "sta_W": r.get("sta_W"),
                                                  "lib_W": r.get("lib_W"), "why": r.get("why", "")}
    for key, g in groups.items():
        corner, inp = key.split(" ")
        nom = groups.get(f"nom125 {inp}")
        if nom and nom.get("sta_W") and g.get("sta_W"):
            g["ratio_to_nominal"] = g["sta_W"] / nom["sta_W"]
    return {"ok": bool(verdict.get("ok")) and bool(groups), "misses": list(verdict.get("why") or []), "groups": groups}


# ------------------------------------------------------------------------------------------------
# what is reported, in the report and on the list of unmet figures

def not_reported(out: dict, checks: dict, sense: str, surf: dict | None = None) -> list[str]:
    """Why the chain's least or greatest point is not reported as a result (empty: it is): a check of
    the stage that missed or did not run for it, or a state of the chain whose leakage surface is
    left out of surfaces.json."""
    why = []
    for name in STAGE_CHECKS:
        c = checks.get(name) or {}
        if c.get("not_run"):
            why.append(f"{name} did not run: {c['not_run']}")
            continue
        for g, v in sorted((c.get("groups") or {}).items()):
            mine = (name in ("chain_delay_unseen", "chain_power")
                    or g in (f"chain {sense}", f"chain {sense} rise", f"chain {sense} fall"))
            if mine and not v.get("ok"):
                why.append(f"{name} {g}: {group_words(name, v)}")
        if name == "chain_power" and c.get("misses"):
            why += [f"chain_power: {m}" for m in c["misses"]]
    if surf is not None:
        for it in (out.get("solution") or {}).get("items", []):
            f = surf["cells"][it["cell"]]["leakage"][it["state"]]
            if not f.get("use", True) or f.get("excluded"):
                why.append(f"the leakage surface of {it['cell']} {it['state']} is left out of surfaces.json"
                           + (f" ({f['excluded']})" if f.get("excluded") else ""))
    return why


def group_words(name: str, v: dict) -> str:
    if "error" in v:
        return str(v["error"])
    if name == "chain_delay_unseen":
        return (f"{v['worst_abs'] * 1e3:.2f} ps ({v['worst_rel'] * 100:.2f} %) off ngspice at {v.get('worst_row')}, "
                f"{v['worst_ratio']:.2f} times its limit")
    if name == "chain_confirm":
        return f"{v['worst_term']} on the {v['worst_path']} path, {v['worst_ratio']:.2f} times its limit"
    if name == "chain_sta":
        return f"OpenSTA {v['worst_model']:.4f} ns against the nominal corner's {v['worst_ref']:.4f} ns ({v['worst_rel'] * 100:.2f} %)"
    if name == "chain_sampling":
        return f"the solver {v['solver']:+.4f} ln, the sampling {v['sampling']:+.4f} ln (gap {v['gap']:+.4f})"
    return str(v.get("why") or "missed")


def unmet_rows(run_dir: Path, checks: dict) -> list[dict]:
    """The list of unmet figures' rows of the leaky chain corner: the stage not run, a check's missed
    group, each point not reported with why."""
    import json
    p = Path(run_dir) / "chain_corner.json"
    if not p.is_file():
        whys = [c.get("not_run") for n in STAGE_CHECKS if (c := checks.get(n)) and c.get("not_run")]
        return [{"item": "leaky corner of the user's chain (least and greatest chain leakage at its nominal path delay)",
                 "reason": f"{p} is missing: the chain stage did not run or did not finish"
                           + (f" ({whys[0]})" if whys else ""), "kind": "not run"}]
    out = json.loads(p.read_text())
    sp = Path(run_dir) / "surfaces.json"
    surf = json.loads(sp.read_text()) if sp.is_file() else None
    rows = []
    for sense in ("least", "greatest"):
        why = not_reported(out, checks, sense, surf)
        if why:
            rows.append({"item": f"the chain's {sense}-leakage corner ({TAGS[sense]})",
                         "reason": "not reported: " + "; ".join(why), "kind": "unmet figure"})
    return rows


def report_lines(run_dir: Path, checks: dict) -> list[str]:
    """The report's section of the leaky chain corner (chain_corner.json)."""
    import json
    s = spec.load()
    b = s["bounds"]
    L = ["## The leaky corner of the user's chain (\"An Approach for Reducing Leakage Current Variation due to "
         "Manufacturing Variability\", section 4.4, for the path)"]
    p = Path(run_dir) / "chain_corner.json"
    if not p.is_file():
        return L + [f"- not made: {p.name} is missing in this run folder", ""]
    try:
        out = json.loads(p.read_text())
        sp = Path(run_dir) / "surfaces.json"
        surf = json.loads(sp.read_text()) if sp.is_file() else None
        run = out.get("run") or {}
        made = f"`{run.get('command', '?')}`, commit {run.get('commit', '?')}, {run.get('date', '?')}"
        df, sol = out["delay_surfaces"], out["solution"]
        L += [f"The chain: {out['chain']}. One shift for the whole path: on the shifts where the chain's path delay "
              f"(the mean of the rising and falling input edge) keeps its nominal value, the least and the greatest "
              f"of the chain's leakage (the mean over the input held at 0 and at 1 of the six cells' leakage, each "
              f"cell in its state), by Lagrange multipliers with the domain's bounds (KKT), against a dense sampling "
              f"(tolerance {s['optimum']['sampling_tol_ln']:g} ln). Run: {made}; ngspice, OpenSTA and the Liberty "
              f"corners in the same run" + (" (the CI sample: the chain at the grid's lowest, middle and highest "
                                            "levels of every axis, the corners' tables at the CI sample's positions)"
                                            if out.get("sample") else "") + ".", ""]
        L += ["Path delay surfaces (Td1 - Td0 or ln(Td1/Td0) by equation (1), least squares on "
              f"{df['n_points']} shifts, the response chosen by cross-validation on those shifts, {df.get('folds', '?')} "
              f"folds), judged at {len(out['unseen']['shifts'])} shifts between the levels (the unseen shifts and the "
              f"first {CHAIN_INTERIOR} interior shifts) against the "
              f"independent ngspice chain (limit {b['unseen_rel'] * 100:g} % or {b['unseen_abs_ns'] * 1e3:g} ps):", "",
              "| edge | nominal ns | response (cv worst/limit; the other's) | adj R^2 | worst on its points ps | "
              "worst between the levels ps (rel) | worst/limit | verdict |",
              "|---|---|---|---|---|---|---|---|"]
        cu = (checks.get("chain_delay_unseen") or {}).get("groups", {})
        for e in ("rise", "fall", "mean"):
            g = cu.get(f"chain {e}", {})
            u = (f"{g['worst_abs'] * 1e3:.2f} ({g['worst_rel'] * 100:.2f} %) | {g['worst_ratio']:.2f} | "
                 f"{'met' if g['ok'] else 'MISSED'}") if "worst_abs" in g else "n/a | n/a | not judged"
            oth = [k for k in df[e].get("candidates", {}) if k != df[e].get("chosen")]
            resp = (f"{df[e].get('chosen', '?')} ({df[e].get('cv_worst_over_limit', float('nan')):.2f}; "
                    + ", ".join(f"{k} {df[e]['candidates'][k]['cv_worst_over_limit']:.2f}" for k in oth) + ")")
            L.append(f"| {e} | {df[e]['nominal_ns']:.4f} | {resp} | {df[e]['adj_r2']:.4f} | "
                     f"{df[e]['worst_grid_ns'] * 1e3:.2f} | {u} |")
        L += ["", "| sense | shift (sigma) dvth_p, dvth_n, dl_p, dl_n | dVthP mV | dVthN mV | dLP nm | dLN nm | "
              "surfaces ln(L/L0) (ratio) | sampling | path delay rise/fall ns: surfaces / product ngspice / "
              "independent ngspice / OpenSTA | leakage ln(L/L0): product / independent ngspice | reported |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
        sims, sta = out.get("ngspice", {}), out.get("sta", {})
        for sense in ("least", "greatest"):
            r = sol[sense]
            sh, si = r["shift_sigma"], r["shift_si"]
            why = not_reported(out, checks, sense, surf)

            def lnr(path):
                try:
                    pts = sims[path]
                    tot = [sum(sum(w) for w in pts[q]["leak_W"].values()) for q in ("nominal", sense)]
                    return f"{math.log(tot[1] / tot[0]):+.4f}"
                except (KeyError, TypeError, ValueError, ZeroDivisionError):
                    return "n/a"

            def dl(e):
                vals = [f"{r['delay_ns'][e]:.4f}"]
                for path in ("product", "independent"):
                    vals.append(f"{sims[path][sense][e]:.4f}" if path in sims else "n/a")
                vals.append(f"{sta[sense][e]:.4f}" if "error" not in sta.get(sense, {"error": 1}) else "n/a")
                return " / ".join(vals)
            L.append(f"| {sense} | {sh['dvth_p']:+.3f}, {sh['dvth_n']:+.3f}, {sh['dl_p']:+.3f}, {sh['dl_n']:+.3f} | "
                     f"{si['dvth_p'] * 1e3:+.2f} | {si['dvth_n'] * 1e3:+.2f} | {si['dl_p'] * 1e9:+.3f} | "
                     f"{si['dl_n'] * 1e9:+.3f} | {r['ln_ratio']:+.4f} ({r['ratio']:.3f}) | "
                     f"{sol['sampling'][sense]['value']:+.4f} | rise {dl('rise')}; fall {dl('fall')} | "
                     f"{lnr('product')} / {lnr('independent')} | {'yes' if not why else 'no: ' + '; '.join(why)} |")
        nom = sims.get("independent", {}).get("nominal", {})
        L += ["", f"Nominal path delay: surfaces rise {df['rise']['nominal_ns']:.4f} ns, fall {df['fall']['nominal_ns']:.4f} ns; "
              f"independent ngspice rise {nom.get('rise', float('nan')):.4f} ns, fall {nom.get('fall', float('nan')):.4f} ns; "
              f"OpenSTA on the nominal corner rise {sta.get('nominal', {}).get('rise', float('nan')):.4f} ns, "
              f"fall {sta.get('nominal', {}).get('fall', float('nan')):.4f} ns.", ""]
        pw = (checks.get("chain_power") or {}).get("groups", {})
        if pw:
            L += ["The chain's leakage read by OpenSTA (report_power, leakage column, every input held by "
                  "set_case_analysis) against the sum of the written leakage_power of the states:", "",
                  "| corner, chain input | OpenSTA W | written sum W | ratio to nominal (OpenSTA) | verdict |",
                  "|---|---|---|---|---|"]
            for g, v in pw.items():
                rt = v.get("ratio_to_nominal")
                L.append(f"| {g} | {v.get('sta_W') if v.get('sta_W') is None else format(v['sta_W'], '.4e')} | "
                         f"{v.get('lib_W') if v.get('lib_W') is None else format(v['lib_W'], '.4e')} | "
                         f"{'n/a' if rt is None else format(rt, '.3f')} | {'met' if v['ok'] else 'MISSED: ' + v.get('why', '')} |")
            L.append("")
        cells = chainmod.chain_cells()
        L += ["The two corners, written by this run (lib/): " + "; ".join(
            f"{sense}: `{out['liberty'].get(sense, '?')}`, the same by "
            f"`{liberty_command(sol[sense]['shift_sigma'], cells)}`" for sense in TAGS), ""]
        return L
    except (ValueError, KeyError, TypeError) as e:
        return L + [f"- {p.name} cannot be read: {type(e).__name__}: {e}", ""]
