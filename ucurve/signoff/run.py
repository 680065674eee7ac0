"""The sign-off stage of `ucurve run`: every check on what the run wrote, the exclusion of what
misses, the final library and surfaces, the report and the list of unmet figures.

Checks (limits from spec.toml [bounds]):
  model_domain    the specification's model domain inside the one the run measured (ucurve.sim.domain)
  nominal_vth     the run's nominal |Vth| against the independent path's own reading (checks.indep_vth)
  kit_median      25 C corner against the kit's tt_025C_1v80 tables (read at run time), per cell and
                  table type: median |ours/kit - 1| over every entry of the cell's tables of that type
  arc_attributes  each corner's timing groups and timing_sense against the kit's function, read by
                  the independent path (checks.stimulus)
  unseen_liberty  each corner's written Liberty, interpolated at the fixed unseen slew/load points of
                  tests/cases/unseen_liberty_points.json, against checks.indep_arcs at the same points and
                  shift: worst error over its limit per timing group and entry type
  leakage_power   each written leakage_power against checks.indep_leak's energy balance
  capacitance     each written rise/fall_capacitance against checks.indep_cap
  unseen_surfaces the surfaces at the fixed shifts of tests/cases/unseen_shifts.json against
                  checks.indep_arcs and checks.indep_leak at the reference slew and load
  leak_heldout    held-out grid points of the leakage surfaces (ucurve.rsm.surfaces)
  sta_read, yosys_map_equiv, timed_path, timed_path_user   on the final library (timed_path: the
                  six-xor2 chain; timed_path_user: the user's path through the six cells)
The independent path derives its stimulus itself (side inputs, input edges, thresholds, shift volts:
docs/SPEC.md "Sign-off checks").  A cell whose Liberty model misses a check, or that a check could
not measure or judge, is left out of the final library; a surface that misses is marked excluded in
surfaces.json.  Both stand on the list of unmet figures with their figures.  A check that raises,
cannot judge its rows or is absent did not run: the run fails (run_problems) and the check stands
on the list with its reason.
"""
from __future__ import annotations

import json
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..kit import cells as cellmod
from .. import spec
from ..liberty import write as libwrite, nldm
from ..rsm import surfaces
from . import gates, words
from ..sim import shifts

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# checks whose miss fails the run as a whole (a cell, arc or surface that misses is left out instead)
GATES_TRACKED = ("sta_read", "yosys_map_equiv", "timed_path", "timed_path_user", "nominal_vth", "model_domain")


class SignoffError(RuntimeError):
    pass


def _indep():
    try:
        from checks import indep_arcs, indep_cap, indep_leak
    except ImportError as e:
        raise SignoffError(f"the independent deck path (checks/) cannot be imported: {e}") from None
    return indep_arcs, indep_leak, indep_cap


def _split_run(calls: list[tuple[str, list, object]]) -> dict:
    """calls: (key, points, fn(points, tag) -> results in order).  The points of each call are split
    into chunks so that all the workers are busy (one ngspice process per chunk, a model load each);
    the results come back in the points' order, per key.  A key one of whose chunks raised gets
    {"error": message} instead of its list."""
    from ..sim import spice
    W = spice.workers()
    total = sum(len(p) for _, p, _ in calls) or 1
    tasks = []
    for key, pts, fn in calls:
        n = max(1, min(len(pts), round(W * len(pts) / total), len(pts) // 8 or 1))
        for k in range(n):
            tasks.append((key, k, n, pts[k::n], fn))
    if not tasks:
        return {}

    def one(t):
        key, k, n, chunk, fn = t
        try:
            return key, k, n, fn(chunk, f"c{k}")
        except Exception as e:             # that key's miss, with its reason
            return key, k, n, {"error": f"{type(e).__name__}: {e}"}

    out: dict = {}
    with ThreadPoolExecutor(max_workers=min(W, len(tasks))) as ex:
        for key, k, n, res in ex.map(one, tasks):
            slot = out.setdefault(key, {})
            slot[k] = (n, res)
    merged = {}
    for key, pts, _ in calls:
        slot = out[key]
        errs = [r["error"] for _, r in slot.values() if isinstance(r, dict)]
        if errs:
            merged[key] = {"error": "; ".join(errs)}
            continue
        n = next(iter(slot.values()))[0]
        res = [None] * len(pts)
        for k, (_, r) in slot.items():
            if len(r) != len(pts[k::n]):
                raise SignoffError(f"{key}: chunk {k} gave {len(r)} results for {len(pts[k::n])} points")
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
    """The fixed unseen shifts, each refused if outside the model domain (ucurve.sim.shifts.check)."""
    return [shifts.check(s) for s in load_json(CASES / "unseen_shifts.json")["shifts"]]


def netlist_of(run_dir: Path, short: str) -> tuple[Path, str, list]:
    from ..kit.extract import parse_netlist
    p = run_dir / "extract" / short / f"{short}.spice"
    name = spec.cell_name(short)
    return p, name, parse_netlist(p, name).ports


# ----------------------------------------------------------------------------------------------
# the independent path's own stimulus (checks.stimulus, checks.indep_vth): side inputs and sense
# from the kit's cell function, thresholds from the kit's header, shift volts from the
# specification's sigma values and its own |Vth|.  Nothing of it comes from the product's
# characterisation or from the Liberty under test.

def _stim():
    try:
        from checks import indep_vth, stimulus
    except ImportError as e:
        raise SignoffError(f"the independent path's stimulus (checks/) cannot be imported: {e}") from None
    return stimulus, indep_vth


def corner_sigma(tag: str) -> dict:
    """A corner's shift in sigma units, from the specification: zero for nom<T>, [sample] for sample<T>."""
    s = spec.load()
    axes = list(s["grid"]["axes"])
    if tag.startswith("nom"):
        return {a: 0.0 for a in axes}
    if tag.startswith("sample"):
        return {a: float(s["sample"][a]) for a in axes}
    raise SignoffError(f"corner {tag!r}: neither a nominal nor a sample corner")


def indep_shift(run_dir: Path, tag: str, char: dict) -> dict:
    """The corner's shift in volts and metres, converted by the independent path from the
    specification's sigma values with its own nominal |Vth|.  The characterisation must have been
    made at the same shift in sigma units, else the corner is not the specification's."""
    _, indep_vth = _stim()
    want = corner_sigma(tag)
    got = char.get("shift")
    if not isinstance(got, dict) or set(got) != set(want) or any(abs(float(got[a]) - want[a]) > 1e-12 for a in want):
        raise SignoffError(f"corner {tag}: the characterisation holds shift {got}, the specification's "
                           f"corner is {want}")
    return indep_vth.sigma_volts(want, run_dir / "indep" / "vth_own")


def _sha256(p: Path) -> str:
    import hashlib
    return hashlib.sha256(Path(p).read_bytes()).hexdigest()


def _jsonable(x):
    return json.loads(json.dumps(x))


def cache_key(run_dir: Path, short: str, temp: float, shift, points, thresholds) -> dict:
    """What an independent measurement of a cell depends on; a cached measurement is reused only
    when every part is equal: the extracted netlist (its SHA-256), the kit's models, the
    temperature, the shift in volts and metres, every point and the thresholds."""
    net, _, _ = netlist_of(run_dir, short)
    s = spec.load()
    return _jsonable({"netlist_sha256": _sha256(net), "models": [s["process"]["model_lib"], s["process"]["model_section"]],
                      "temperature": float(temp), "shift": shift, "points": points, "thresholds": thresholds})


def _cache_read(path: Path) -> dict:
    if not path.is_file():
        return {}
    try:
        d = json.loads(path.read_text())
    except ValueError as e:
        raise SignoffError(f"{path}: cannot be read ({e}); remove it to measure again") from None
    if not isinstance(d, dict) or not isinstance(d.get("cells"), dict):
        raise SignoffError(f"{path}: not a cache of independent measurements (no 'cells'); remove it to measure again")
    return d["cells"]


def _cache_write(path: Path, cells: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cells": cells}))


def _cached(cache: dict, name: str, key: dict):
    """The cached result of a cell when it was measured with the same key; None otherwise."""
    c = cache.get(name)
    if isinstance(c, dict) and c.get("key") == key and "result" in c and "error" not in c:
        return c["result"]
    return None


def _plan(cache: dict, res: dict, name: str, build):
    """build() -> (key, what to measure).  A cell whose stimulus cannot be built gets its error in
    res, one with a cached result under an equal key gets that result; else (key, what) is returned
    for measuring."""
    try:
        key, what = build()
    except Exception as e:
        res[name] = {"error": f"{type(e).__name__}: {e}"}
        return None
    hit = _cached(cache, name, key)
    if hit is not None:
        res[name] = {"key": key, "result": hit}
        return None
    return key, what


def _run_cells(jobs: list[tuple[str, object]]) -> dict:
    """jobs: (cell name, fn() -> result); the cells in parallel threads (each call runs its own
    ngspice processes).  A cell whose measurement raises gets {"error": message}: it is judged as
    a miss of that cell, and the check stands as not judged for it."""
    def one(j):
        name, fn = j
        try:
            return name, {"result": fn()}
        except Exception as e:             # an error of one cell is that cell's miss, with its reason
            return name, {"error": f"{type(e).__name__}: {e}"}
    if not jobs:
        return {}
    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), os.cpu_count() or 1))) as ex:
        return dict(ex.map(one, jobs))


def timing_groups(lib, name: str) -> list[dict]:
    """The timing groups of a cell's output pin in the Liberty under test: related_pin, when (""
    when there is none) and timing_sense as written."""
    cg = lib.one("cell", name)
    outs = [p for p in cg.sub("pin") if p.attr("direction") == "output"]
    if len(outs) != 1:
        raise SignoffError(f"{name}: {len(outs)} output pins in the Liberty")
    return [{"pin": t.attr("related_pin"), "when": "".join((t.attr("when", "") or "").split()),
             "timing_sense": t.attr("timing_sense")} for t in outs[0].sub("timing")]


def arc_label(short: str, pin: str, when: str) -> str:
    return f"{short} {pin}{('[' + when + ']') if when else ''}"


# ----------------------------------------------------------------------------------------------
# independent measurements (cached in run_dir/indep/ per cell, with the key of cache_key)

def indep_liberty(run_dir: Path, tag: str, char: dict, lib) -> dict:
    """{cell: {"result": [{pin, when, side, sense, slew, load, values}]} or {"error": why}}:
    checks.indep_arcs at the unseen points of every timing group of the Liberty under test, with the side inputs and
    the input edge of the group's `when` and pin as the kit's function gives them (checks.stimulus)."""
    stimulus, _ = _stim()
    out_p = run_dir / "indep" / f"liberty_{tag}.json"
    cache = _cache_read(out_p)
    th = stimulus.thresholds()
    sh = indep_shift(run_dir, tag, char)
    temp = float(char["temperature"])
    jobs, res = [], {}
    for name, c in char["cells"].items():
        short = spec.short_name(name)

        def build(name=name, c=c, short=short):
            kc = stimulus.kit_cell(short)
            pts = []
            for g in timing_groups(lib, name):
                side, sense = stimulus.arc_stimulus(kc.function, kc.inputs, g["pin"], g["when"] or None)
                for (sl, ld) in unseen_points(c):
                    pts.append({"pin": g["pin"], "when": g["when"], "side": side, "sense": sense,
                                "slew_ns": sl, "load_pf": ld, "shift": sh})
            return cache_key(run_dir, short, temp, sh, pts, th), pts

        plan = _plan(cache, res, name, build)
        if plan is None:
            continue
        key, pts = plan
        jobs.append((name, short, pts, key))
    got = arcs_by_cell(run_dir, temp, th, [(name, short, pts) for name, short, pts, _ in jobs], f"liberty_{tag}")
    for name, short, pts, key in jobs:
        g = got[name]
        if isinstance(g, dict):
            res[name] = {"key": key, **g}
        else:
            res[name] = {"key": key, "result": [{"pin": p["pin"], "when": p["when"], "side": p["side"], "sense": p["sense"],
                                                 "slew": p["slew_ns"], "load": p["load_pf"], "values": v}
                                                for p, v in zip(pts, g)]}
    _cache_write(out_p, {n: v for n, v in {**cache, **res}.items() if "key" in v and "result" in v})
    return res


def arcs_by_cell(run_dir: Path, temp: float, th: dict, jobs: list, stem: str) -> dict:
    """jobs: (key, cell short name, points); checks.indep_arcs.measure_arcs of every job, the points split
    over the workers (_split_run), each chunk in run_dir/indep/<stem>_<cell>_c<k>.  Returns {key:
    results in the points' order, or {"error": why}}."""
    indep_arcs, _, _ = _indep()
    calls, out = [], {}
    for key, short, pts in jobs:
        try:
            net, cname, ports = netlist_of(run_dir, short)
        except Exception as e:
            out[key] = {"error": f"{type(e).__name__}: {e}"}
            continue
        calls.append((key, pts, lambda chunk, k, net=net, cname=cname, ports=ports, short=short: indep_arcs.measure_arcs(
            net, cname, ports, temp, chunk, run_dir / "indep" / f"{stem}_{short}_{k}", th)))
    return {**_split_run(calls), **out}


def pin_caps_over_arcs(pts: list[dict], caps: list[dict]) -> dict:
    """{pin: {rise_capacitance, fall_capacitance}}: the largest over each pin's arcs."""
    pins: dict = {}
    for p, v in zip(pts, caps, strict=True):
        q = pins.setdefault(p["pin"], {})
        for k in ("rise_capacitance", "fall_capacitance"):
            x = v[k]
            if not isinstance(x, (int, float)) or not math.isfinite(x):
                raise SignoffError(f"pin {p['pin']}: {k} = {x!r} is not a number")
            q[k] = x if k not in q else max(q[k], x)
    return pins


def indep_leak_cap(run_dir: Path, tag: str, char: dict, lib) -> dict:
    """{cell: {"result": {"leakage": [{when, value, delivered}], "pins": {pin: caps}}} or {"error"}}:
    leakage power by checks.indep_leak's energy balance in every input state of the kit's function, and
    pin capacitance by checks.indep_cap at the kit's reference point, over every sensitising state
    of each pin (checks.stimulus)."""
    _, indep_leak, indep_cap = _indep()
    stimulus, _ = _stim()
    out_p = run_dir / "indep" / f"leakcap_{tag}.json"
    cache = _cache_read(out_p)
    th = stimulus.thresholds()
    sh = indep_shift(run_dir, tag, char)
    temp = float(char["temperature"])
    ref = spec.load()["reference"]
    jobs, res = [], {}
    for name in char["cells"]:
        short = spec.short_name(name)
        def build(short=short):
            kc = stimulus.kit_cell(short)
            states = stimulus.leakage_states(kc.inputs)
            cap_pts = [{"pin": pin, "side": side, "slew_ns": kc.index_1[ref["index_1_pos"]],
                        "load_pf": kc.index_2[ref["index_2_pos"]]}
                       for pin in kc.inputs for side, _sense in stimulus.sensitising_states(kc.function, kc.inputs, pin)]
            what = {"states": states, "caps": cap_pts, "leakage": indep_leak.leakage_key()}
            return cache_key(run_dir, short, temp, sh, what, th), (states, cap_pts)

        plan = _plan(cache, res, name, build)
        if plan is None:
            continue
        key, (states, cap_pts) = plan

        def fn(short=short, states=states, cap_pts=cap_pts):
            net, cname, ports = netlist_of(run_dir, short)
            lk = indep_leak.measure_leakage(net, cname, ports, temp, states, [sh], run_dir / "indep" / f"leak_{tag}_{short}")
            caps = indep_cap.measure_pin_caps(net, cname, ports, temp, cap_pts,
                                              run_dir / "indep" / f"cap_{tag}_{short}", th, shift=sh)
            return {"leakage": [{"when": stimulus.when_of(st), "value": x["leakage"], "delivered": x["delivered"]}
                                for st, x in zip(states, lk)],
                    "pins": pin_caps_over_arcs(cap_pts, caps)}
        jobs.append((name, fn, key))
    got = _run_cells([(n, f) for n, f, _ in jobs])
    for name, _, key in jobs:
        res[name] = {"key": key, **got[name]}
    _cache_write(out_p, {n: v for n, v in {**cache, **res}.items() if "key" in v and "result" in v})
    return res


def indep_surfaces(run_dir: Path, surf: dict, temp: float) -> dict:
    """{cell: {"result": {...}} or {"error"}}: checks.indep_arcs and checks.indep_leak at the fixed
    unseen shifts, converted to volts by the independent path with its own |Vth|, on each fitted arc
    (pin and side state from the arc's key and the kit's function) at the surfaces' reference slew
    and load, and the leakage of every input state."""
    _, indep_leak, _ = _indep()
    stimulus, indep_vth = _stim()
    out_p = run_dir / "indep" / "surfaces.json"
    cache = _cache_read(out_p)
    shs = unseen_shifts()
    th = stimulus.thresholds()
    si = [indep_vth.sigma_volts(sh, run_dir / "indep" / "vth_own") for sh in shs]
    jobs, res = [], {}
    for short, c in surf["cells"].items():
        name = spec.cell_name(short)
        def build(short=short, c=c):
            kc = stimulus.kit_cell(short)
            arcs = []
            for akey in c["delay"]:
                pin, when = parse_arc_key(akey, kc.output)
                side, sense = stimulus.arc_stimulus(kc.function, kc.inputs, pin, when or None)
                arcs.append({"key": akey, "pin": pin, "side": side, "sense": sense})
            states = stimulus.leakage_states(kc.inputs)
            whens = [stimulus.when_of(st) for st in states]
            if set(whens) != set(c["leakage"]):
                raise SignoffError(f"surfaces of {short}: leakage states {sorted(c['leakage'])}, the kit's "
                                   f"function has {sorted(whens)}")
            pts = [{"pin": a["pin"], "side": a["side"], "sense": a["sense"], "slew_ns": c["ref_slew_ns"],
                    "load_pf": c["ref_load_pf"], "shift": si[k]} for k in range(len(shs)) for a in arcs]
            what = {"arcs": pts, "states": states, "shifts_sigma": shs, "leakage": indep_leak.leakage_key()}
            return cache_key(run_dir, short, temp, si, what, th), (pts, arcs, states, whens)

        plan = _plan(cache, res, short, build)
        if plan is None:
            continue
        key, (pts, arcs, states, whens) = plan
        jobs.append((short, pts, arcs, states, whens, key))
    got = arcs_by_cell(run_dir, temp, th, [(short, short, pts) for short, pts, *_ in jobs], "surf")

    def leak_fn(short, states):
        def fn():
            net, cname, ports = netlist_of(run_dir, short)
            lk = indep_leak.measure_leakage(net, cname, ports, temp, states, si, run_dir / "indep" / f"surfleak_{short}")
            return [x["leakage"] for x in lk]
        return fn
    leak = _run_cells([(short, leak_fn(short, states)) for short, _, _, states, _, _ in jobs if short not in res])
    for short, pts, arcs, states, whens, key in jobs:
        if short in res:
            continue
        g, lk = got[short], leak[short]
        if isinstance(g, dict) or "error" in lk:
            res[short] = {"key": key, "error": "; ".join(x["error"] for x in (g, lk) if isinstance(x, dict) and "error" in x)}
        else:
            res[short] = {"key": key, "result": {"arcs": g, "leak": lk["result"], "n_shifts": len(shs), "shifts": shs,
                                                  "arc_keys": [a["key"] for a in arcs], "states": whens}}
    _cache_write(out_p, {n: v for n, v in {**cache, **res}.items() if "key" in v and "result" in v})
    return res


def parse_arc_key(key: str, output: str) -> tuple[str, str]:
    """'A->X[!B]' -> ('A', '!B'); 'A->Y' -> ('A', '')."""
    import re
    m = re.fullmatch(r"([A-Za-z_]\w*)->([A-Za-z_]\w*)(?:\[([^\]]+)\])?", key)
    if not m:
        raise SignoffError(f"arc key {key!r} is not <pin>-><output>[<when>]")
    if m.group(2) != output:
        raise SignoffError(f"arc key {key!r}: the kit's output is {output}")
    return m.group(1), m.group(3) or ""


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


def _missing_cells(char_cells, meas: dict, what: str) -> dict:
    """Groups that fail for each cell of the characterisation without an independent result."""
    out = {}
    for name in char_cells:
        short = spec.short_name(name)
        m = meas.get(name)
        if m is None:
            out[f"{short} ({what})"] = {"ok": False, "n": 0, "error": "no independent measurement of the cell"}
        elif "error" in m:
            out[f"{short} ({what})"] = {"ok": False, "n": 0, "error": m["error"]}
    return out


def _with_cell_errors(check: dict, errors: dict) -> dict:
    """A verdict with the failing groups of cells that could not be measured or judged."""
    if errors:
        check["groups"] = {**check.get("groups", {}), **errors}
        check["ok"] = False
        check["not_judged"] = {g: v["error"] for g, v in errors.items()}
    return check


def unseen_liberty_rows(char: dict, lib, meas: dict) -> tuple[list, dict]:
    """Rows of the unseen-point check: the Liberty under test interpolated at each measured point
    of each of its timing groups; and the failing groups of cells with no measurement."""
    rows, errors = [], _missing_cells(char["cells"], meas, "unseen points")
    for name in char["cells"]:
        m = meas.get(name)
        if m is None or "error" in m:
            continue
        short = spec.short_name(name)
        try:
            written = {(g["pin"], g["when"]) for g in timing_groups(lib, name)}
            measured = {(it["pin"], it["when"]) for it in m["result"]}
            if written != measured:
                raise SignoffError(f"timing groups written {sorted(written)}, measured {sorted(measured)}")
            for it in m["result"]:
                t = libwrite.arc_tables(lib, name, it["pin"], it["when"])
                for tab in TABLES:
                    model = nldm.interp(t["index_1"], t["index_2"], t[tab], it["slew"], it["load"])
                    key = f"{arc_label(short, it['pin'], it['when'])} {tab}"
                    rows.append({"group": key, "name": f"{key} at slew {it['slew']:.4g} ns load {it['load']:.4g} pF",
                                 "ref": it["values"][tab], "model": model})
        except Exception as e:
            errors[f"{short} (unseen points)"] = {"ok": False, "n": 0, "error": f"{type(e).__name__}: {e}"}
    return rows, errors


def check_unseen_liberty(run_dir: Path, tag: str, char: dict, lib, meas: dict) -> dict:
    rows, errors = unseen_liberty_rows(char, lib, meas)
    v = gates.unseen_verdict(rows) if rows else {"ok": False, "why": "no rows", "groups": {}}
    return _with_cell_errors({"check": f"unseen_liberty_{tag}", **v}, errors)


def check_arc_attributes(tag: str, char: dict, lib) -> dict:
    """The written timing groups of each cell against the kit's function, by the independent
    path's own reading (checks.stimulus): one group per sensitising side-input state of each pin
    (one without `when` where a pin has one state, else one per state with its `when`), and each
    group's timing_sense as the function gives it in its state."""
    stimulus, _ = _stim()
    groups = {}
    for name in char["cells"]:
        short = spec.short_name(name)
        try:
            kc = stimulus.kit_cell(short)
            written = timing_groups(lib, name)
            # keyed by (pin, state): the state parsed from `when`, so that the order of its literals
            # does not matter; () for a group without `when`
            want, label = {}, {}
            for pin in kc.inputs:
                sens = stimulus.sensitising_states(kc.function, kc.inputs, pin)
                for side, sense in sens:
                    k = (pin, tuple(sorted(side.items())) if len(sens) > 1 else ())
                    want[k] = sense
                    label[k] = arc_label(short, pin, stimulus.when_of(side) if len(sens) > 1 else "")
            got = {}
            for g in written:
                st = stimulus.when_state(g["when"], kc.inputs) if g["when"] else {}
                k = (g["pin"], tuple(sorted(st.items())))
                label.setdefault(k, arc_label(short, g["pin"], g["when"]))
                if k in got:
                    groups[f"{label[k]} timing group"] = {"ok": False, "written": "twice", "derived": "once"}
                got[k] = g["timing_sense"]
            for k in sorted(set(want) | set(got)):
                lab = label[k]
                if k not in got:
                    groups[f"{lab} timing group"] = {"ok": False, "written": "absent", "derived": want[k]}
                elif k not in want:
                    groups[f"{lab} timing group"] = {"ok": False, "written": got[k], "derived": "no such arc"}
                else:
                    groups[f"{lab} timing_sense"] = {"ok": got[k] == want[k], "written": got[k], "derived": want[k]}
        except Exception as e:
            groups[f"{short} (arc attributes)"] = {"ok": False, "error": f"{type(e).__name__}: {e}"}
    errors = {g: v for g, v in groups.items() if "error" in v}
    out = {"check": f"arc_attributes_{tag}", "ok": bool(groups) and all(v["ok"] for v in groups.values()),
           "why": "" if groups else "no cells", "groups": groups}
    if errors:
        out["not_judged"] = {g: v["error"] for g, v in errors.items()}
    return out


def leak_cap_rows(char: dict, lib, meas: dict) -> tuple[list, list, dict]:
    """Rows of the leakage_power and capacitance checks: every written leakage_power state and pin
    capacitance against the independent path; a state or pin on one side only fails its cell."""
    rows_l, rows_c = [], []
    errors = _missing_cells(char["cells"], meas, "leakage_power and capacitance")
    for name in char["cells"]:
        m = meas.get(name)
        if m is None or "error" in m:
            continue
        short = spec.short_name(name)
        try:
            stimulus, _ = _stim()
            cg = lib.one("cell", name)
            inputs = [p.name for p in cg.sub("pin") if p.attr("direction") == "input"]
            # states compared parsed (the order of a when's literals does not matter)
            state = lambda w: tuple(sorted(stimulus.leakage_state(w, inputs).items()))
            written = {}
            for g in cg.sub("leakage_power"):
                w = "".join((g.attr("when") or "").split())
                if state(w) in written:
                    raise SignoffError(f"leakage_power when {w!r} written twice")
                written[state(w)] = (w, float(g.attr("value")))
            got = {state(st["when"]): st["value"] for st in m["result"]["leakage"]}
            if set(written) != set(got):
                raise SignoffError(f"leakage_power states written {sorted(w for w, _ in written.values())}, "
                                   f"measured {sorted(st['when'] for st in m['result']['leakage'])}")
            for k, ref in got.items():
                w = written[k][0]
                rows_l.append({"group": f"{short} leakage_power {w}", "name": f"{short} leakage_power {w}",
                               "ref": ref, "model": written[k][1]})
            pins = m["result"]["pins"]
            if set(inputs) != set(pins):
                raise SignoffError(f"input pins written {sorted(inputs)}, measured {sorted(pins)}")
            for p in inputs:
                pg = cg.one("pin", p)
                for k in ("rise_capacitance", "fall_capacitance"):
                    v = pg.attr(k)
                    if v is None:
                        raise SignoffError(f"pin {p} has no {k}")
                    rows_c.append({"group": f"{short} {p} {k}", "name": f"{short} {p} {k}",
                                   "ref": pins[p][k], "model": float(v)})
        except Exception as e:
            errors[f"{short} (leakage_power and capacitance)"] = {"ok": False, "n": 0, "error": f"{type(e).__name__}: {e}"}
    return rows_l, rows_c, errors


def check_leak_cap(tag: str, char: dict, lib, meas: dict) -> tuple[dict, dict]:
    rel = spec.load()["bounds"]["indep_dc_rel"]
    rows_l, rows_c, errors = leak_cap_rows(char, lib, meas)
    out = []
    for what, rows in (("leakage_power", rows_l), ("capacitance", rows_c)):
        v = gates.rel_verdict(rows, rel) if rows else {"ok": False, "why": "no rows", "groups": {}}
        out.append(_with_cell_errors({"check": f"{what}_{tag}", **v}, errors))
    return out[0], out[1]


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
    return (_with_cell_errors({"check": "unseen_surfaces", **v}, errors),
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


def check_nominal_vth(run_dir: Path) -> dict:
    """The run's nominal |Vth| (run_dir/vth.json, ucurve.sim.vth) against the independent path's own
    reading (checks.indep_vth), within the specification's bound vth_indep_rel."""
    _, indep_vth = _stim()
    rows = indep_vth.check(load_json(run_dir / "vth.json")["vth"], run_dir / "indep" / "vth_own")
    v = gates.rel_verdict(rows, spec.load()["bounds"]["vth_indep_rel"])
    return {"check": "nominal_vth", **v, "values": {r["group"]: r["vth"] for r in rows},
            "own": {r["group"]: r["own_vth"] for r in rows}}


def check_model_domain(run_dir: Path) -> dict:
    """The specification's model domain inside the one the run measured (ucurve.sim.domain)."""
    from ..sim import domain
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


SCORES = ("leak_interior_score",)      # figures that choose and gate nothing


def expected_checks(corners, timed_path: bool, stages) -> list[str]:
    """Every check a run_all call with these arguments must hold in checks.json."""
    out = []
    if "kit" in stages:
        out += ["model_domain", "nominal_vth", "kit_median"]
    if "liberty" in stages:
        for t in corners:
            out += [f"arc_attributes_{t}", f"unseen_liberty_{t}", f"leakage_power_{t}", f"capacitance_{t}"]
    if "surfaces" in stages:
        out += ["unseen_surfaces", "leak_heldout"]
    if "signoff" in stages:
        out += ["sta_read", "yosys_map_equiv"] + (["timed_path", "timed_path_user"] if timed_path else [])
    return out


def not_run(name: str, why: str) -> dict:
    return {"check": name, "ok": False, "not_run": why, "groups": {}}


def gate(checks: dict, name: str, fn) -> dict:
    """Run one check into checks[name].  A check that raises, or whose verdict could not judge its
    rows (a `why` of the verdict), did not run: it fails, with the reason."""
    try:
        c = fn()
    except Exception as e:                 # a check that cannot run fails, with its reason
        c = not_run(name, f"{type(e).__name__}: {e}")
    else:
        why = c.get("why")
        if isinstance(why, str) and why:
            c["not_run"] = why
            c["ok"] = False
    checks[name] = c
    return c


def run_problems(checks: dict, expected: list[str]) -> dict:
    """{check: why} for every check that did not run, could not judge a cell, or (a gate of
    GATES_TRACKED) missed.  The run fails when there is any."""
    out = {}
    for name in expected:
        if name not in checks:
            checks[name] = not_run(name, "absent: the check was not made")
    for name, c in checks.items():
        if name in SCORES:
            continue
        if c.get("not_run"):
            out[name] = f"did not run: {c['not_run']}"
        elif c.get("not_judged"):
            out[name] = "could not judge " + "; ".join(f"{g}: {w}" for g, w in c["not_judged"].items())
        elif name in GATES_TRACKED and c.get("ok") is not True:
            out[name] = "missed"
    return out


def run_all(run_dir: Path, corners=("nom125", "sample125"), timed_path: bool = True,
            stages: tuple = ("kit", "liberty", "surfaces", "signoff")) -> dict:
    """Every check; writes lib/final/*.lib, surfaces.json, checks.json and report.md in run_dir."""
    run_dir = Path(run_dir)
    t0 = time.time()
    s = spec.load()
    checks: dict = {}
    excluded: dict = {}          # cell -> [reasons]
    chars = {t: load_json(run_dir / f"char_{t}.json") for t in corners}
    libs = {t: libwrite.read_back(run_dir / "lib" / libwrite.liberty_name(t)) for t in corners}

    def exclude_failing(c: dict):
        for g, v in c.get("groups", {}).items():
            if not v["ok"]:
                excluded.setdefault(g.split()[0], []).append(f"{c['check']}: {g}: {words.group_words(v)}")

    if "kit" in stages:
        gate(checks, "model_domain", lambda: check_model_domain(run_dir))
        gate(checks, "nominal_vth", lambda: check_nominal_vth(run_dir))
        exclude_failing(gate(checks, "kit_median", lambda: check_kit_median(load_json(run_dir / "char_nom25.json"))))
    if "liberty" in stages:
        for t in corners:
            exclude_failing(gate(checks, f"arc_attributes_{t}", lambda: check_arc_attributes(t, chars[t], libs[t])))
            exclude_failing(gate(checks, f"unseen_liberty_{t}", lambda: check_unseen_liberty(
                run_dir, t, chars[t], libs[t], indep_liberty(run_dir, t, chars[t], libs[t]))))
            try:
                lc = indep_leak_cap(run_dir, t, chars[t], libs[t])
                cl, cc = check_leak_cap(t, chars[t], libs[t], lc)
            except Exception as e:              # neither check can run
                cl = cc = {"why": f"{type(e).__name__}: {e}"}
            exclude_failing(gate(checks, f"leakage_power_{t}", lambda: {"check": f"leakage_power_{t}", **cl}))
            exclude_failing(gate(checks, f"capacitance_{t}", lambda: {"check": f"capacitance_{t}", **cc}))
    if "surfaces" in stages:
        if not (run_dir / "surfaces_all.json").is_file():
            why = (f"{run_dir / 'surfaces_all.json'} is missing: the run made no grid and no surfaces "
                   "(ucurve run --no-grid), so the surfaces are not checked")
            for name in ("unseen_surfaces", "leak_heldout"):
                checks[name] = not_run(name, why)
        else:
            surf = load_json(run_dir / "surfaces_all.json")
            try:
                m = indep_surfaces(run_dir, surf, s["temperature"]["signoff"])
                us, score = check_unseen_surfaces(surf, m)
            except Exception as e:
                us, score = {"why": f"{type(e).__name__}: {e}"}, None
            gate(checks, "unseen_surfaces", lambda: {"check": "unseen_surfaces", **us})
            if score is not None:
                checks["leak_interior_score"] = score
            gate(checks, "leak_heldout", lambda: check_leak_heldout(surf))
            for g, v in checks["unseen_surfaces"].get("groups", {}).items():
                if v["ok"] or "error" in v:
                    continue
                cell, key, tab = g.split(" ")
                f = surf["cells"][cell]["delay"][key][tab]
                v["line_bound_over_limit_difference"] = f["line_bound_over_limit_difference"]
                v["line_values_ns"] = f["line_values_ns"]
                f["excluded"] = f"unseen shifts: {words.unseen_words(v)}; fit {f['chosen']} (chosen on the grid points)"
            surfaces.write(surf, run_dir / "surfaces.json")
    final = {}
    if "signoff" in stages:
        fdir = run_dir / "lib" / "final"
        fdir.mkdir(parents=True, exist_ok=True)
        for t in corners:
            fc = final_char(chars[t], excluded)
            if not fc["cells"]:
                raise SignoffError(f"corner {t}: every cell is excluded")
            final[t] = libwrite.write_liberty(fc, fdir / libwrite.liberty_name(t))
        from . import sta_yosys as signoff
        # every Liberty the run wrote, each on its own (the run's and the final library share library
        # names), and the final corners together as a multi-corner user reads them
        every = sorted((run_dir / "lib").rglob("*.lib"))
        sets = [[p] for p in every] + [[final[t] for t in corners]]

        def sta_reads():
            reads = []
            for k, ps in enumerate(sets):
                r = signoff.sta_read(ps, run_dir / "signoff" / f"sta_read_{k}")
                reads.append({"files": [str(Path(p).relative_to(run_dir)) for p in ps], "ok": r.ok, "details": r.details})
            return {"check": "sta_read", "ok": bool(reads) and all(x["ok"] for x in reads), "reads": reads}
        gate(checks, "sta_read", sta_reads)

        def yosys():
            ym = []
            for design, top in _designs():
                y = signoff.yosys_map_equiv(final[corners[0]], design, top, run_dir / "signoff" / f"yosys_{top}")
                ym.append({"design": top, "ok": y.ok, "details": y.details, "cells": y.cells, "n_cells": y.n_cells,
                           "area": y.area})
            return {"check": "yosys_map_equiv", "ok": bool(ym) and all(x["ok"] for x in ym), "designs": ym}
        gate(checks, "yosys_map_equiv", yosys)
        if timed_path:
            from . import chain
            for which in chain.CHAINS:
                name = chain.CHECK_NAME[which]
                gate(checks, name, lambda name=name, which=which: {
                    "check": name, **chain.timed_path(run_dir, lib_dir=run_dir / "lib" / "final", which=which)})
    problems = run_problems(checks, expected_checks(corners, timed_path, stages))
    out = {"checks": checks, "excluded": excluded, "final_libs": {t: str(p) for t, p in final.items()},
           "problems": problems, "ok": not problems, "wall_s": time.time() - t0}
    (run_dir / "checks.json").write_text(json.dumps(out, indent=1, default=str))
    from . import report
    out["report_text"] = report.write(run_dir, out)
    return out
