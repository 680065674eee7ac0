"""The independent measurements that the sign-off checks judge against, and their cache.

checks.indep_arcs at the fixed unseen points (unseen_points) of every timing group (timing_groups)
of the Liberty under test (indep_liberty); leakage power by checks.indep_leak's energy balance and
pin capacitance by checks.indep_cap (indep_leak_cap); checks.indep_arcs and checks.indep_leak at
the fixed unseen shifts (unseen_shifts) on each arc and input state of the surfaces
(indep_surfaces).  The independent path derives its
stimulus itself (stim: checks.stimulus, checks.indep_vth; side inputs, input edges, thresholds,
shift volts: docs/SPEC.md "Sign-off checks").  The points of a measurement are split over the
workers (_split_run), the cells run in parallel threads (_run_cells).  Each cell's result is
cached in run_dir/indep/ under the key of cache_key and reused only under an equal key.  A cell
whose measurement raises gets {"error": message}: the checks judge it as a miss of that cell.
"""
from __future__ import annotations

import json
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spec
from ..liberty import write as libwrite
from ..sim import shifts
from .common import CASES, SignoffError, load_json


def _indep():
    try:
        from checks import indep_arcs, indep_cap, indep_leak
    except ImportError as e:
        raise SignoffError(f"the independent deck path (checks/) cannot be imported: {e}") from None
    return indep_arcs, indep_leak, indep_cap


def _split_run(calls: list[tuple[str, list, object]], cost: dict | None = None) -> dict:
    """calls: (key, points, fn(points, tag) -> results in order).  The points of each call are split
    into chunks so that all the workers are busy (one ngspice process per chunk, a model load each);
    the results come back in the points' order, per key.  cost: {key: the simulations of one of its
    points} where that differs between keys (1 otherwise).  A key one of whose chunks raised gets
    {"error": message} instead of its list."""
    from ..sim import spice
    W = spice.workers()
    cost = cost or {}
    total = sum(len(p) * cost.get(k, 1) for k, p, _ in calls) or 1
    tasks = []
    for key, pts, fn in calls:
        n = max(1, min(len(pts), round(W * len(pts) * cost.get(key, 1) / total), len(pts) // 8 or 1))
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


def interior_shifts() -> list[dict]:
    """The fixed interior shifts of the leakage surfaces' gate (tests/cases/interior_shifts.json):
    as many as spec.toml [unseen] leak_interior_shifts_per_cell, each inside the model domain
    (refused otherwise, ucurve.sim.shifts.check) and, on every axis, off every level of the grid."""
    from ..rsm import grid as gridmod
    p = CASES / "interior_shifts.json"
    d = load_json(p)
    shs = d.get("shifts") if isinstance(d, dict) else None
    want = spec.load()["unseen"]["leak_interior_shifts_per_cell"]
    if not isinstance(shs, list) or len(shs) != want:
        raise SignoffError(f"{p}: want a list 'shifts' of {want} shifts "
                           f"(spec.toml [unseen] leak_interior_shifts_per_cell), found "
                           f"{len(shs) if isinstance(shs, list) else 'none'}")
    lv = gridmod.axis_levels()
    out = []
    for k, sh in enumerate(shs):
        if not isinstance(sh, dict) or set(sh) != set(shifts.AXES) or any(
                isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in sh.values()):
            raise SignoffError(f"{p}: shift {k} = {sh!r}: want a number for each of {', '.join(shifts.AXES)}")
        on = [a for a in shifts.AXES if float(sh[a]) in lv[a]]
        if on:
            raise SignoffError(f"{p}: shift {k} = {sh}: on a grid level of {', '.join(on)}, not between levels")
        out.append(shifts.check({a: float(sh[a]) for a in shifts.AXES}))
    return out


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

def stim():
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
    _, indep_vth = stim()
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


# ----------------------------------------------------------------------------------------------
# independent measurements (cached in run_dir/indep/ per cell, with the key of cache_key)

def centre_scope(char: dict) -> set | None:
    """The cells of the sign-off index whose centres the corner's check judges, from the
    specification and the run's sample: None (every cell) for the full job; spec.toml [ci_sample]
    centre_cells for the CI sample."""
    sample = char.get("sample")
    if sample is None:
        return None
    if sample != "ci":
        raise SignoffError(f"sample {sample!r}: no centre cells are stated for it")
    return {(int(i), int(j)) for i, j in spec.load()["ci_sample"]["centre_cells"]}


def signoff_index(short: str) -> tuple[list[float], list[float]]:
    """A cell's sign-off index, derived here from the kit's own index (ucurve.kit.cells) and
    spec.toml [liberty] index_refine_signoff: the kit's points and the midpoints."""
    from ..kit import cells as kitcells
    from ..sim.charz import refine_index
    k = int(spec.load()["liberty"]["index_refine_signoff"])
    c = kitcells.load_cell(short)
    return refine_index(c.index_1, k), refine_index(c.index_2, k)


def _match(values: list[float], written: list[float], what: str) -> list[float | None]:
    """Each value as the written index holds it (the Liberty prints a limited number of digits):
    the written value within 1e-6 of it, relative; None where the written index does not hold it."""
    out = []
    for x in values:
        hit = [w for w in written if abs(w - x) <= 1e-6 * max(abs(x), abs(w))]
        if len(hit) > 1:
            raise SignoffError(f"{what}: {x} matches {len(hit)} written index values")
        out.append(hit[0] if hit else None)
    return out


def centre_points(short: str, char_cell: dict, index_1: list[float], index_2: list[float], scope) -> dict:
    """The points of the centre check of one timing group whose written index is (index_1,
    index_2): "after", the centre of every table cell of the written index (liberty.centres.cells:
    a gap of a sampled index between values that are not neighbours in the sign-off index is not a
    cell); "before", the centre of every cell of the sign-off index; each as (slew, load, label),
    both inside the base cells of scope (None: all).  The sign-off index is derived from the kit
    (signoff_index) and must be the characterisation's; every base cell of scope must be held by
    the written index.  Also "held_1", "held_2": the sign-off index's values as written (None where
    not written)."""
    from ..liberty import centres as cen
    b1, b2 = signoff_index(short)
    for mine, key in ((b1, "index_full_1"), (b2, "index_full_2")):
        theirs = char_cell.get(key)
        if not isinstance(theirs, list) or len(theirs) != len(mine) or any(
                abs(x - y) > 1e-9 * max(abs(x), abs(y)) for x, y in zip(mine, theirs)):
            raise SignoffError(f"{short}: the characterisation's {key} is not the sign-off index derived from the kit")
    h1, h2 = _match(b1, index_1, f"{short} index_1"), _match(b2, index_2, f"{short} index_2")
    f1 = sorted(set(index_1) | {x for x, w in zip(b1, h1) if w is None})
    f2 = sorted(set(index_2) | {x for x, w in zip(b2, h2) if w is None})
    base = [(i, j) for i in range(len(b1) - 1) for j in range(len(b2) - 1)] if scope is None else sorted(scope)
    held = lambda i, j: None not in (h1[i], h1[i + 1], h2[j], h2[j + 1])
    for i, j in base:
        if not (0 <= i < len(b1) - 1 and 0 <= j < len(b2) - 1) or (scope is not None and not held(i, j)):
            raise SignoffError(f"{short}: centre cell ({i}, {j}) is not held by the written index")
    base = [q for q in base if held(*q)]
    bs = set(base)

    def base_of(x, b):
        return max(k for k in range(len(b) - 1) if b[k] <= x * (1 + 1e-6))
    after, after_box = [], []
    for i in cen.cells(index_1, f1):
        for j in cen.cells(index_2, f2):
            if (base_of(index_1[i], b1), base_of(index_2[j], b2)) in bs:
                sl, ld = cen.centre(index_1, index_2, i, j)
                after.append((sl, ld, f"cell slew {index_1[i]:.4g}-{index_1[i + 1]:.4g} ns "
                                      f"load {index_2[j]:.4g}-{index_2[j + 1]:.4g} pF"))
                after_box.append((index_1[i], index_1[i + 1], index_2[j], index_2[j + 1]))
    before, before_box = [], []
    for i, j in base:
        sl, ld = cen.centre(h1, h2, i, j)
        before.append((sl, ld, f"cell ({i}, {j}) slew {h1[i]:.4g}-{h1[i + 1]:.4g} ns load {h2[j]:.4g}-{h2[j + 1]:.4g} pF"))
        before_box.append((h1[i], h1[i + 1], h2[j], h2[j + 1]))
    return {"after": after, "before": before, "after_box": after_box, "before_box": before_box,
            "held_1": h1, "held_2": h2}


def indep_centres(run_dir: Path, tag: str, char: dict, lib) -> dict:
    """checks.indep_arcs at the centre points (centre_points) of every timing group of the Liberty
    under test: the same measurement as indep_liberty, cached in indep/centres_<tag>.json."""
    scope = centre_scope(char)

    def points(name, c, g):
        t = libwrite.arc_tables(lib, name, g["pin"], g["when"])
        cp = centre_points(spec.short_name(name), c, t["index_1"], t["index_2"], scope)
        seen, out = set(), []
        for sl, ld, _ in cp["after"] + cp["before"]:
            if (sl, ld) not in seen:
                seen.add((sl, ld))
                out.append((sl, ld))
        return out
    return indep_liberty(run_dir, tag, char, lib, points=points, stem="centres")


def indep_liberty(run_dir: Path, tag: str, char: dict, lib, points=None, stem: str = "liberty") -> dict:
    """{cell: {"result": [{pin, when, side, sense, slew, load, values}]} or {"error": why}}:
    checks.indep_arcs at the unseen points of every timing group of the Liberty under test, with the side inputs and
    the input edge of the group's `when` and pin as the kit's function gives them (checks.stimulus).
    points(name, char cell, timing group) gives other points (indep_centres), cached in
    indep/<stem>_<tag>.json."""
    stimulus, _ = stim()
    out_p = run_dir / "indep" / f"{stem}_{tag}.json"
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
                for (sl, ld) in (unseen_points(c) if points is None else points(name, c, g)):
                    pts.append({"pin": g["pin"], "when": g["when"], "side": side, "sense": sense,
                                "slew_ns": sl, "load_pf": ld, "shift": sh})
            return cache_key(run_dir, short, temp, sh, pts, th), pts

        plan = _plan(cache, res, name, build)
        if plan is None:
            continue
        key, pts = plan
        jobs.append((name, short, pts, key))
    got = arcs_by_cell(run_dir, temp, th, [(name, short, pts) for name, short, pts, _ in jobs], f"{stem}_{tag}")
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
    stimulus, _ = stim()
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


def _surface_states(stimulus, kc, short: str, c: dict) -> tuple[list, list]:
    """The input states of a cell from the kit's function (checks.stimulus), and their `when`
    strings, which must be the states of the cell's leakage surfaces."""
    states = stimulus.leakage_states(kc.inputs)
    whens = [stimulus.when_of(st) for st in states]
    if set(whens) != set(c["leakage"]):
        raise SignoffError(f"surfaces of {short}: leakage states {sorted(c['leakage'])}, the kit's "
                           f"function has {sorted(whens)}")
    return states, whens


def indep_surfaces(run_dir: Path, surf: dict, temp: float) -> dict:
    """{cell: {"result": {...}} or {"error"}}: checks.indep_arcs and checks.indep_leak at the fixed
    unseen shifts, converted to volts by the independent path with its own |Vth|, on each fitted arc
    (pin and side state from the arc's key and the kit's function) at the surfaces' reference slew
    and load, and the leakage of every input state."""
    _, indep_leak, _ = _indep()
    stimulus, indep_vth = stim()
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
            states, whens = _surface_states(stimulus, kc, short, c)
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


def indep_interior(run_dir: Path, surf: dict, temp: float) -> dict:
    """{cell: {"result": {"states", "shifts", "leak_nw"}} or {"error"}}: checks.indep_leak (the
    energy balance) at the fixed interior shifts, converted to volts by the independent path with
    its own |Vth|, for every input state of the cell (the kit's function); leak_nw[j][k] is the
    leakage (nW) at shift j in state k.  Cached in run_dir/indep/interior.json under cache_key."""
    _, indep_leak, _ = _indep()
    stimulus, indep_vth = stim()
    out_p = run_dir / "indep" / "interior.json"
    cache = _cache_read(out_p)
    shs = interior_shifts()
    si = [indep_vth.sigma_volts(sh, run_dir / "indep" / "vth_own") for sh in shs]
    res, plans, calls, cost = {}, {}, [], {}
    for short, c in surf["cells"].items():
        def build(short=short, c=c):
            kc = stimulus.kit_cell(short)
            states, whens = _surface_states(stimulus, kc, short, c)
            what = {"states": states, "shifts_sigma": shs, "leakage": indep_leak.leakage_key()}
            return cache_key(run_dir, short, temp, si, what, None), (states, whens)

        plan = _plan(cache, res, short, build)
        if plan is None:
            continue
        key, (states, whens) = plan
        plans[short] = (key, whens)

        def fn(chunk, tag, short=short, states=states):
            net, cname, ports = netlist_of(run_dir, short)
            lk = indep_leak.measure_leakage(net, cname, ports, temp, states, chunk,
                                            run_dir / "indep" / f"interior_{short}_{tag}")
            n = len(chunk)
            if len(lk) != n * len(states):
                raise SignoffError(f"{short}: {len(lk)} leakage results for {len(states)} states x {n} shifts")
            return [[lk[k * n + j]["leakage"] for k in range(len(states))] for j in range(n)]
        calls.append((short, si, fn))
        cost[short] = len(states)
    # the most simulations first, so that the last ones to start are short
    got = _split_run(sorted(calls, key=lambda c: -cost[c[0]]), cost)
    for short, (key, whens) in plans.items():
        g = got.get(short)
        if not isinstance(g, list):
            res[short] = {"key": key, "error": g["error"] if isinstance(g, dict) else "no result"}
        else:
            res[short] = {"key": key, "result": {"states": whens, "shifts": shs, "leak_nw": g}}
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
