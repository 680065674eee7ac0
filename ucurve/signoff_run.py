"""The sign-off stage of `ucurve run`: every check on what the run wrote, the exclusion of what
misses, the final library and surfaces, the report and the list of unmet figures.

Checks (limits from spec.toml [bounds]):
  kit_median      25 C corner against the kit's tt_025C_1v80 tables (read at run time), per cell and
                  table type: median |ours/kit - 1| over every entry of the cell's tables of that type
  unseen_liberty  each corner's written Liberty, interpolated at the fixed unseen slew/load points of
                  tests/cases/unseen_liberty_points.json, against checks.indep (an independent deck
                  path) at the same points and shift: worst error per arc and entry type
  leakage_power   each written leakage_power against checks.indep's operating points
  capacitance     each written rise/fall_capacitance against checks.indep_cap
  unseen_surfaces the surfaces at the fixed shifts of tests/cases/unseen_shifts.json against
                  checks.indep at the reference slew and load
  leak_heldout    held-out grid points of the leakage surfaces (ucurve.surfaces)
  sta_read, yosys_map_equiv, timed_path   on the final library
A cell whose Liberty model misses a check is left out of the final library; a surface that misses
is marked excluded in surfaces.json.  Both stand on the list of unmet figures with their errors.
"""
from __future__ import annotations

import json
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells as cellmod
from . import gates, libwrite, nldm, pipeline, shifts, spec, surfaces

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# checks whose miss fails the run as a whole (a cell, arc or surface that misses is left out instead)
GATES_TRACKED = ("sta_read", "yosys_map_equiv", "timed_path", "nominal_vth", "model_domain")


class SignoffError(RuntimeError):
    pass


def _indep():
    try:
        from checks import indep, indep_cap
    except ImportError as e:
        raise SignoffError(f"the independent deck path (checks/) cannot be imported: {e}") from None
    return indep, indep_cap


def _split_run(calls: list[tuple[str, list, object]]) -> dict:
    """calls: (key, points, fn(points, tag) -> results in order).  The points of each call are split
    into chunks so that all the workers are busy (one ngspice process per chunk, a model load each);
    the results come back in the points' order, per key."""
    from . import spice
    W = spice.workers()
    total = sum(len(p) for _, p, _ in calls) or 1
    tasks = []
    for key, pts, fn in calls:
        n = max(1, min(len(pts), round(W * len(pts) / total), len(pts) // 8 or 1))
        for k in range(n):
            tasks.append((key, k, n, pts[k::n], fn))

    def one(t):
        key, k, n, chunk, fn = t
        return key, k, n, fn(chunk, f"c{k}")

    out: dict = {}
    with ThreadPoolExecutor(max_workers=min(W, len(tasks))) as ex:
        for key, k, n, res in ex.map(one, tasks):
            slot = out.setdefault(key, {})
            slot[k] = (n, res)
    merged = {}
    for key, pts, _ in calls:
        slot = out[key]
        n = next(iter(slot.values()))[0]
        res = [None] * len(pts)
        for k, (_, r) in slot.items():
            res[k::n] = r
        merged[key] = res
    return merged


def load_json(p: Path) -> dict:
    if not Path(p).is_file():
        raise SignoffError(f"{p} is missing")
    return json.loads(Path(p).read_text())


def unseen_points(cell: dict) -> list[tuple[float, float]]:
    """The fixed unseen points of a cell, placed by the index points of its sign-off index (the
    refined index of the full run).  A table that holds a sample of that index (spec.toml
    [ci_sample] index_positions) is judged at the points whose interval, on both axes, is one of
    its own: there the four table entries around the point are those of the full table."""
    d = load_json(CASES / "unseen_liberty_points.json")
    pos = cell.get("index_positions")
    i1, i2 = (cell["index_full_1"], cell["index_full_2"]) if pos is not None else (cell["index_1"], cell["index_2"])
    n = len(i1) - 1
    if any(p["i"] >= n or p["j"] >= len(i2) - 1 for p in d["points"]):
        raise SignoffError(f"unseen points name intervals beyond the {len(i1)} x {len(i2)} table")
    out = []
    for p in d["points"]:
        i, j = p["i"], p["j"]
        if pos is not None and not {i, i + 1, j, j + 1} <= set(pos):
            continue
        out.append((i1[i] + p["fi"] * (i1[i + 1] - i1[i]), i2[j] + p["fj"] * (i2[j + 1] - i2[j])))
    if not out:
        raise SignoffError(f"no unseen point lies in an interval of the sampled index positions {pos}")
    return out


def unseen_shifts() -> list[dict]:
    """The fixed unseen shifts, each refused if outside the model domain (ucurve.shifts.check)."""
    return [shifts.check(s) for s in load_json(CASES / "unseen_shifts.json")["shifts"]]


def si_shift(shift_si: dict) -> dict:
    return {"p": (shift_si["dvth_p"], shift_si["dl_p"]), "n": (shift_si["dvth_n"], shift_si["dl_n"])}


def thresholds_of(lib) -> dict:
    f = lambda k: float(lib.attr(k)) / 100.0
    return {"delay": f("input_threshold_pct_rise"), "slew_lo": f("slew_lower_threshold_pct_rise"),
            "slew_hi": f("slew_upper_threshold_pct_rise")}


def netlist_of(run_dir: Path, short: str) -> tuple[Path, str, list]:
    from .extract import parse_netlist
    p = run_dir / "extract" / short / f"{short}.spice"
    name = spec.cell_name(short)
    return p, name, parse_netlist(p, name).ports


# ----------------------------------------------------------------------------------------------
# independent measurements (cached in run_dir/indep/ for the rest of this run and its fault runs)

def indep_liberty(run_dir: Path, tag: str, char: dict, lib) -> dict:
    """{cell: [{arc index, slew, load, values}]} measured by checks.indep at the unseen points."""
    indep, _ = _indep()
    out_p = run_dir / "indep" / f"liberty_{tag}.json"
    if out_p.is_file():
        return json.loads(out_p.read_text())
    th = thresholds_of(lib)
    jobs = []
    for name, c in char["cells"].items():
        short = spec.short_name(name)
        pts, meta = [], []
        for a, arc in enumerate(c["arcs"]):
            side = {q: (0 if ("!" + q) in arc["when"].split("&") else 1) for q in c["inputs"] if q != arc["related_pin"]} \
                if arc["when"] else None
            if side is None:
                side = cellmod.derive_arcs(c["inputs"], c["output"], c["function"])
                side = [x.side for x in side if x.pin == arc["related_pin"]][0]
            t = libwrite.arc_tables(lib, name, arc["related_pin"], arc["when"])
            for (sl, ld) in unseen_points(c):
                pts.append({"pin": arc["related_pin"], "side": side, "sense": t["timing_sense"],
                            "slew_ns": sl, "load_pf": ld, "shift": si_shift(char["shift_si"])})
                meta.append({"arc": a, "slew": sl, "load": ld})
        jobs.append((short, name, pts, meta))

    def fn_for(short):
        net, cname, ports = netlist_of(run_dir, short)
        return lambda pts, k: indep.measure_arcs(net, cname, ports, char["temperature"], pts,
                                                 run_dir / "indep" / f"liberty_{tag}_{short}_{k}", th)

    got = _split_run([(name, pts, fn_for(short)) for short, name, pts, meta in jobs])
    res = {name: [{**m, "values": v} for m, v in zip(meta, got[name])] for short, name, pts, meta in jobs}
    out_p.parent.mkdir(parents=True, exist_ok=True)
    out_p.write_text(json.dumps(res))
    return res


def indep_leak_cap(run_dir: Path, tag: str, char: dict, lib) -> dict:
    indep, indep_cap = _indep()
    out_p = run_dir / "indep" / f"leakcap_{tag}.json"
    if out_p.is_file():
        return json.loads(out_p.read_text())
    th = thresholds_of(lib)
    sh = si_shift(char["shift_si"])
    ref = spec.load()["reference"]
    jobs = []
    for name, c in char["cells"].items():
        jobs.append((name, c))

    def one(j):
        name, c = j
        short = spec.short_name(name)
        net, cname, ports = netlist_of(run_dir, short)
        states = [{q: (0 if ("!" + q) in st["when"].split("&") else 1) for q in c["inputs"]} for st in c["leakage"]]
        lk = indep.measure_leakage(net, cname, ports, char["temperature"], states, [sh],
                                   run_dir / "indep" / f"leak_{tag}_{short}")
        arcs = cellmod.derive_arcs(c["inputs"], c["output"], c["function"])
        # the specification's reference point: the kit's index_1 / index_2 at [reference] positions
        kc = cellmod.load_cell(short)
        pts = [{"pin": a.pin, "side": a.side, "slew_ns": kc.index_1[ref["index_1_pos"]],
                "load_pf": kc.index_2[ref["index_2_pos"]]} for a in arcs]
        caps = indep_cap.measure_pin_caps(net, cname, ports, char["temperature"], pts,
                                          run_dir / "indep" / f"cap_{tag}_{short}", th, shift=sh)
        pins = {}
        for p, v in zip(pts, caps):
            q = pins.setdefault(p["pin"], {"rise_capacitance": 0.0, "fall_capacitance": 0.0})
            q["rise_capacitance"] = max(q["rise_capacitance"], v["rise_capacitance"])
            q["fall_capacitance"] = max(q["fall_capacitance"], v["fall_capacitance"])
        return name, {"leakage": [{"when": st["when"], "value": x["leakage"]} for st, x in zip(c["leakage"], lk)],
                      "pins": pins}

    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), os.cpu_count() or 1))) as ex:
        res = dict(ex.map(one, jobs))
    out_p.parent.mkdir(parents=True, exist_ok=True)
    out_p.write_text(json.dumps(res))
    return res


def indep_surfaces(run_dir: Path, surf: dict, temp: float) -> dict:
    indep, _ = _indep()
    out_p = run_dir / "indep" / "surfaces.json"
    shs = unseen_shifts()
    if out_p.is_file():
        got = json.loads(out_p.read_text())
        for short, m in got.items():
            if m.get("shifts") != shs:
                raise SignoffError(f"{out_p}: measured at other shifts than tests/cases/unseen_shifts.json ({short})")
        return got
    # the independent path converts the sigma shifts to volts and metres, and applies the model
    # domain, by its own code (checks.indep.sigma_to_si), from the nominal |Vth| of the run's
    # vth.json at the specification's sigma temperature (itself checked by checks.indep_vth)
    vt = load_json(run_dir / "vth.json")["vth"]
    t0 = spec.load()["devices"]["vth_temperature"]
    try:
        vth_p, vth_n = vt[f"p_{t0:g}C"], vt[f"n_{t0:g}C"]
    except KeyError as e:
        raise SignoffError(f"{run_dir / 'vth.json'}: no nominal |Vth| {e} at {t0:g} C") from None
    si = [indep.sigma_to_si(sh, vth_p, vth_n) for sh in shs]
    jobs = []
    for short, c in surf["cells"].items():
        cell = cellmod.load_cell(short)
        # the arcs whose surfaces the run fitted (every arc; the CI sample fits some, spec.toml [ci_sample])
        arcs = [a for a in cell.arcs if a.key in c["delay"]]
        if len(arcs) != len(c["delay"]):
            raise SignoffError(f"surfaces of {short}: arcs {sorted(set(c['delay']) - {a.key for a in arcs})} "
                               f"are not arcs of the cell")
        pts = []
        for k, sh in enumerate(shs):
            for a in arcs:
                pts.append({"pin": a.pin, "side": a.side, "sense": a.sense, "slew_ns": c["ref_slew_ns"],
                            "load_pf": c["ref_load_pf"], "shift": si[k]})
        jobs.append((short, cell, arcs, pts))

    h = cellmod.library_header()
    thr = {"delay": float(h["input_threshold_pct_rise"]) / 100, "slew_lo": float(h["slew_lower_threshold_pct_rise"]) / 100,
           "slew_hi": float(h["slew_upper_threshold_pct_rise"]) / 100}

    def fn_for(short):
        net, cname, ports = netlist_of(run_dir, short)
        return lambda pts, k: indep.measure_arcs(net, cname, ports, temp, pts, run_dir / "indep" / f"surf_{short}_{k}", thr)

    got = _split_run([(short, pts, fn_for(short)) for short, cell, arcs, pts in jobs])
    res = {}
    for short, cell, arcs, pts in jobs:
        net, cname, ports = netlist_of(run_dir, short)
        states = cell.states()
        lk = indep.measure_leakage(net, cname, ports, temp, states, si, run_dir / "indep" / f"surfleak_{short}")
        res[short] = {"arcs": got[short], "leak": [x["leakage"] for x in lk], "n_shifts": len(shs), "shifts": shs,
                      "arc_keys": [a.key for a in arcs], "states": [cellmod.when_string(s) for s in states]}
    out_p.parent.mkdir(parents=True, exist_ok=True)
    out_p.write_text(json.dumps(res))
    return res


# ----------------------------------------------------------------------------------------------
# the checks

def check_kit_median(char25: dict) -> dict:
    rows = []
    for name, c in char25["cells"].items():
        kg = cellmod.kit_cell_group(spec.short_name(name))
        out = kg.one("pin", c["output"])
        per_table = {t: [] for t in TABLES}
        for a in c["arcs"]:
            cand = [t for t in out.sub("timing") if t.attr("related_pin") == a["related_pin"]
                    and t.attr("timing_sense") == a["timing_sense"]
                    and "".join((t.attr("when", "") or "").split()) in ("", "".join(a["when"].split()))]
            if len(cand) != 1:
                raise SignoffError(f"kit Liberty: {len(cand)} timing groups of {name} for {a['related_pin']} "
                                   f"{a['timing_sense']} {a['when']}")
            for tab in TABLES:
                g = cand[0].one(tab)
                if g.floats("index_1") != c["index_1"] or g.floats("index_2") != c["index_2"]:
                    raise SignoffError(f"kit Liberty: {name} {tab} has other index points than the run")
                k = g.table()
                for i, row in enumerate(a[tab]):
                    for j, v in enumerate(row):
                        per_table[tab].append(abs(v / k[i][j] - 1.0))
        for tab, errs in per_table.items():
            rows.append({"cell": spec.short_name(name), "table": tab, "rel_errors": errs})
    v = gates.kit_verdict(rows)
    return {"check": "kit_median", **v}


def check_unseen_liberty(run_dir: Path, tag: str, char: dict, lib, meas: dict) -> dict:
    rows = []
    for name, items in meas.items():
        if name not in char["cells"]:
            continue
        c = char["cells"][name]
        for it in items:
            arc = c["arcs"][it["arc"]]
            t = libwrite.arc_tables(lib, name, arc["related_pin"], arc["when"])
            for tab in TABLES:
                model = nldm.interp(t["index_1"], t["index_2"], t[tab], it["slew"], it["load"])
                key = f"{spec.short_name(name)} {arc['related_pin']}{('[' + arc['when'] + ']') if arc['when'] else ''} {tab}"
                rows.append({"group": key, "name": f"{key} at slew {it['slew']:.4g} ns load {it['load']:.4g} pF",
                             "ref": it["values"][tab], "model": model})
    return {"check": f"unseen_liberty_{tag}", **gates.unseen_verdict(rows)}


def check_leak_cap(tag: str, char: dict, lib, meas: dict) -> dict:
    rel = spec.load()["bounds"]["indep_dc_rel"]
    rows_l, rows_c = [], []
    for name, m in meas.items():
        if name not in char["cells"]:
            continue
        cg = lib.one("cell", name)
        groups = {"".join((g.attr("when") or "").split()): float(g.attr("value")) for g in cg.sub("leakage_power")}
        for st in m["leakage"]:
            rows_l.append({"group": f"{spec.short_name(name)} leakage_power {st['when']}",
                           "ref": st["value"], "model": groups.get("".join(st["when"].split()), float("nan"))})
        for p, caps in m["pins"].items():
            pg = cg.one("pin", p)
            for k in ("rise_capacitance", "fall_capacitance"):
                rows_c.append({"group": f"{spec.short_name(name)} {p} {k}", "ref": caps[k],
                               "model": float(pg.attr(k, "nan"))})
    return {"check": f"leakage_power_{tag}", **gates.rel_verdict(rows_l, rel)}, \
           {"check": f"capacitance_{tag}", **gates.rel_verdict(rows_c, rel)}


def check_unseen_surfaces(surf: dict, meas: dict) -> tuple[dict, dict]:
    shs = unseen_shifts()
    rows, lrows = [], []
    for short, m in meas.items():
        if short not in surf["cells"]:
            continue
        keys = m["arc_keys"]
        for k, sh in enumerate(shs):
            est = surfaces.estimate_all(surf, short, sh)
            for a, key in enumerate(keys):
                v = m["arcs"][k * len(keys) + a]
                for tab in TABLES:
                    rows.append({"group": f"{short} {key} {tab}", "name": f"{short} {key} {tab} at {sh}",
                                 "ref": v[tab], "model": est["delay"][key][tab]})
            for s_i, st in enumerate(m["states"]):
                ref = m["leak"][s_i * len(shs) + k]
                for model, val in est["leakage_models"][st].items():
                    pred = val / 1e-9
                    lrows.append({"group": f"{short} {st} {model}", "err_ln": abs(math.log(pred / ref)) if pred > 0 else math.inf})
    score = {}
    for r in lrows:
        score[r["group"]] = max(score.get(r["group"], 0.0), r["err_ln"])
    return {"check": "unseen_surfaces", **gates.unseen_verdict(rows)}, {"check": "leak_interior_score", "worst_ln": score}


def check_leak_heldout(surf: dict) -> dict:
    """Each state's chosen candidate (chosen on the training points, ucurve.surfaces) on the held-out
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


def check_model_domain(run_dir: Path) -> dict:
    """The specification's model domain inside the one the run measured (ucurve.domain)."""
    from . import domain
    p = Path(run_dir) / "domain.json"
    if not p.is_file():
        return {"check": "model_domain", "ok": False, "why": f"{p} is missing: the domain step did not run",
                "groups": {}}
    try:
        table = json.loads(p.read_text())
    except ValueError as e:
        return {"check": "model_domain", "ok": False, "why": f"{p} cannot be read: {e}", "groups": {}}
    return {"check": "model_domain", **domain.verdict(table)}


# ----------------------------------------------------------------------------------------------
# the run

def _designs() -> list[tuple[Path, str]]:
    d = CASES / "designs"
    out = []
    for p in sorted(d.glob("*.v")):
        out.append((p, p.stem))
    if not out:
        raise SignoffError(f"no designs in {d}")
    return out


def final_char(char: dict, excluded: dict) -> dict:
    c = dict(char)
    c["cells"] = {n: v for n, v in char["cells"].items() if spec.short_name(n) not in excluded}
    return c


def run_all(run_dir: Path, corners=("nom125", "sample125"), timed_path: bool = True,
            stages: tuple = ("kit", "liberty", "surfaces", "signoff")) -> dict:
    """Every check; writes lib/final/*.lib, surfaces.json, checks.json and report.md in run_dir."""
    run_dir = Path(run_dir)
    t0 = time.time()
    s = spec.load()
    checks: dict = {}
    excluded: dict = {}          # cell -> [reasons]
    chars = {t: load_json(run_dir / f"char_{t}.json") for t in corners}
    libs = {t: libwrite.read_back(run_dir / "lib" / pipeline.liberty_name(t)) for t in corners}

    def exclude(cell, why):
        excluded.setdefault(cell, []).append(why)

    if "kit" in stages:
        checks["model_domain"] = check_model_domain(run_dir)
        from checks import indep_vth
        rows = indep_vth.check(load_json(run_dir / "vth.json")["vth"], run_dir / "indep" / "vth")
        checks["nominal_vth"] = {"check": "nominal_vth", **gates.rel_verdict(rows, s["bounds"]["indep_dc_rel"]),
                                 "values": {r["group"]: r["vth"] for r in rows}}
        k = check_kit_median(load_json(run_dir / "char_nom25.json"))
        checks["kit_median"] = k
        for g, v in k["groups"].items():
            if not v["ok"]:
                exclude(g.split()[0], f"kit median {g.split()[1]} {v['median']:.3f} > {v['bound']:.2f}")
    if "liberty" in stages:
        for t in corners:
            m = indep_liberty(run_dir, t, chars[t], libs[t])
            c = check_unseen_liberty(run_dir, t, chars[t], libs[t], m)
            checks[c["check"]] = c
            for g, v in c["groups"].items():
                if not v["ok"]:
                    exclude(g.split()[0], f"unseen points {t}: {g} worst {v['worst_abs']*1e3:.2f} ps ({v['worst_rel']*100:.1f} %)")
            lc = indep_leak_cap(run_dir, t, chars[t], libs[t])
            cl, cc = check_leak_cap(t, chars[t], libs[t], lc)
            checks[cl["check"]], checks[cc["check"]] = cl, cc
            for ch in (cl, cc):
                for g, v in ch["groups"].items():
                    if not v["ok"]:
                        exclude(g.split()[0], f"{ch['check']}: {g} off by {v['worst_rel']*100:.1f} %")
            if not c["groups"] or c.get("why"):
                checks[c["check"]]["ok"] = False
    surf = None
    if "surfaces" in stages and (run_dir / "surfaces_all.json").is_file():
        surf = load_json(run_dir / "surfaces_all.json")
        m = indep_surfaces(run_dir, surf, s["temperature"]["signoff"])
        us, score = check_unseen_surfaces(surf, m)
        checks["unseen_surfaces"] = us
        checks["leak_interior_score"] = score
        lh = check_leak_heldout(surf)
        checks["leak_heldout"] = lh
        for g, v in us["groups"].items():
            cell, key, tab = g.split(" ")
            if not v["ok"]:
                f = surf["cells"][cell]["delay"][key][tab]
                v["line_bound_over_limit_difference"] = f.get("line_bound_over_limit_difference", {})
                v["line_values_ns"] = f.get("line_values_ns", {})
                f["excluded"] = (f"unseen shifts worst {v['worst_abs']*1e3:.2f} ps ({v['worst_rel']*100:.1f} %), "
                                 f"{v['worst_ratio']:.2f} times its limit, fit {f['chosen']} "
                                 f"(chosen on the grid points)")
        surfaces.write(surf, run_dir / "surfaces.json")
    final = {}
    if "signoff" in stages:
        fdir = run_dir / "lib" / "final"
        fdir.mkdir(parents=True, exist_ok=True)
        for t in corners:
            fc = final_char(chars[t], excluded)
            if not fc["cells"]:
                raise SignoffError(f"corner {t}: every cell is excluded")
            final[t] = libwrite.write_liberty(fc, fdir / pipeline.liberty_name(t))
        from . import signoff
        # every Liberty the run wrote, each on its own (the run's and the final library share library
        # names), and the final corners together as a multi-corner user reads them
        every = sorted((run_dir / "lib").rglob("*.lib"))
        sets = [[p] for p in every] + [[final[t] for t in corners]]
        reads = []
        for k, ps in enumerate(sets):
            r = signoff.sta_read(ps, run_dir / "signoff" / f"sta_read_{k}")
            reads.append({"files": [str(Path(p).relative_to(run_dir)) for p in ps], "ok": r.ok, "details": r.details})
        checks["sta_read"] = {"check": "sta_read", "ok": bool(reads) and all(x["ok"] for x in reads), "reads": reads}
        ym = []
        for design, top in _designs():
            y = signoff.yosys_map_equiv(final[corners[0]], design, top, run_dir / "signoff" / f"yosys_{top}")
            ym.append({"design": top, "ok": y.ok, "details": y.details, "cells": y.cells, "n_cells": y.n_cells,
                       "area": y.area})
        checks["yosys_map_equiv"] = {"check": "yosys_map_equiv", "ok": all(x["ok"] for x in ym), "designs": ym}
        if timed_path:
            from . import chain
            try:
                tp = chain.timed_path(run_dir, lib_dir=run_dir / "lib" / "final")
            except Exception as e:          # a check that cannot run fails
                tp = {"ok": False, "why": [f"{type(e).__name__}: {e}"], "rows": []}
            checks["timed_path"] = {"check": "timed_path", **tp}
    out = {"checks": checks, "excluded": excluded, "final_libs": {t: str(p) for t, p in final.items()},
           "wall_s": time.time() - t0}
    gates_ok = all(c.get("ok", True) for n, c in checks.items()
                   if n in GATES_TRACKED)
    out["ok"] = gates_ok
    (run_dir / "checks.json").write_text(json.dumps(out, indent=1, default=str))
    from . import report
    out["report_text"] = report.write(run_dir, out)
    return out
