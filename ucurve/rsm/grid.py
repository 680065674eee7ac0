"""The grid of device shifts inside the model domain: five levels on each of the four axes
(spec.toml [grid.levels]: the paper's levels where the domain holds them, else five levels over the
domain), every combination (5^4 = 625 points), one transient per timing arc at the reference slew and
load and one operating point per input state at each grid point."""
from __future__ import annotations

import itertools
import json
import time
from pathlib import Path

from .. import spec
from ..sim import charz, shifts, spice


def axis_levels() -> dict:
    """{axis: [levels]} of the grid, each inside the model domain (refused otherwise)."""
    lv = spec.load()["grid"]["levels"]
    out = {}
    for a in shifts.AXES:
        out[a] = [float(x) for x in lv[a]]
        for x in out[a]:
            shifts.check({a: x})
        if out[a] != sorted(set(out[a])):
            raise spec.SpecError(f"[grid.levels] {a} = {out[a]}: want distinct levels in ascending order")
        if 0.0 not in out[a]:
            raise spec.SpecError(f"[grid.levels] {a} has no nominal level 0")
    return out


def grid_points() -> list[dict]:
    lv = axis_levels()
    return [dict(zip(shifts.AXES, ks)) for ks in itertools.product(*(lv[a] for a in shifts.AXES))]


def grid_indices() -> list[tuple]:
    lv = axis_levels()
    return list(itertools.product(*(range(len(lv[a])) for a in shifts.AXES)))


def held_out(idx: tuple) -> bool:
    g = spec.load()["grid"]
    return sum(idx) % g["holdout_mod"] == g["holdout_rem"]


def reference(cell) -> tuple[float, float]:
    r = spec.load()["reference"]
    return cell.index_1[r["index_1_pos"]], cell.index_2[r["index_2_pos"]]


ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def sample_arcs(cell, rule: str | None) -> list[int]:
    """The arcs (indices into cell.arcs) of the grid: every arc, or for the CI sample (spec.toml
    [ci_sample] grid_arcs = "first_pin") the arcs of the cell's first input pin."""
    if rule is None:
        return list(range(len(cell.arcs)))
    if rule == "first_pin":
        return [k for k, a in enumerate(cell.arcs) if a.pin == cell.inputs[0]]
    raise spec.SpecError(f"[ci_sample] grid_arcs = {rule!r}: expected \"first_pin\"")


def make_job(b: charz.Bench, temp: float, sig: shifts.Sigmas, points: list[dict], name: str,
             slew_load: tuple | None = None, leakage: bool = True, arc_ids: list[int] | None = None):
    """The ngspice job of arcs at the reference (or given) slew and load and leakage of every state,
    at each shift; returns (job, reader) where reader(JobResult, run_dir) gives the results.
    arc_ids: the arcs to run (indices into the cell's arcs; None: every arc)."""
    slew, load = slew_load or reference(b.cell)
    blocks, metas, apoints = [], {}, {}
    arc_ids = list(range(len(b.cell.arcs))) if arc_ids is None else list(arc_ids)
    n_arcs = len(arc_ids)
    states = b.cell.states()
    per = n_arcs + (len(states) if leakage else 0)
    points = [shifts.check(sh) for sh in points]      # a shift outside the model domain is refused
    for g, sh in enumerate(points):
        for k, a in enumerate(arc_ids):
            idx = g * per + k
            apoints[idx] = charz.ArcPoint(a, slew, load, sh, charge=False)
            text, meta = charz.arc_block(b, idx, apoints[idx], sig)
            blocks.append((idx, text))
            metas[idx] = meta
        if leakage:
            for k, st in enumerate(states):
                idx = g * per + n_arcs + k
                blocks.append((idx, charz.leak_block(b, idx, charz.LeakPoint(st, sh), sig)))
    body = charz.bench_body(b, temp, f"{b.cell.short} {name} at {temp:g} C")
    job = spice.Job(name, body, blocks)
    return job, lambda res, run_dir: _read(b, res, run_dir, name, points, metas, per, slew, load, leakage, temp, sig,
                                           len(blocks), body, apoints, arc_ids)


def _read(b, res, run_dir, name, points, metas, per, slew, load, leakage, temp, sig, n_blocks, body, apoints,
          arc_ids) -> dict:
    n_arcs = len(arc_ids)
    states = b.cell.states()
    sel = [b.cell.arcs[a] for a in arc_ids]
    arcs = {a.key: {e: [] for e in ENTRIES} for a in sel}
    leak = {charz.cellmod.when_string(st): {"total": [], "parts": {}} for st in states}
    account = []
    deck = str(Path(run_dir) / name)
    arcvals = charz.read_arcs(b, body, name, apoints, res.values, metas, run_dir, sig)
    for g in range(len(points)):
        for a, arc in enumerate(sel):
            idx = g * per + a
            r = arcvals[idx]
            for e, v in r.items():
                arcs[arc.key][e].append(v)
        if leakage:
            for k, st in enumerate(states):
                idx = g * per + n_arcs + k
                r = charz.read_leak(b, res.values[idx], deck, idx)
                w = charz.cellmod.when_string(st)
                leak[w]["total"].append(r["total"])
                account.append(abs(r["account"] / r["total"] - 1.0))
                for dev, parts in r["devices"].items():
                    for part in charz.PARTS:
                        leak[w]["parts"].setdefault(f"{dev}.{part}", []).append(parts[part])
    return {"cell": b.cell.short, "temperature": temp, "points": points, "slew": slew, "load": load,
            "arcs": arcs, "leakage": leak if leakage else {},
            "account_worst_rel": max(account) if account else None,
            "wall_s": res.wall, "spice_s": res.spice_time, "n_sims": n_blocks,
            "sigmas": {"vth_p": sig.vth_p, "vth_n": sig.vth_n}}


def run_points(b: charz.Bench, temp: float, sig: shifts.Sigmas, points: list[dict], run_dir: Path,
               name: str, slew_load: tuple | None = None, leakage: bool = True) -> dict:
    job, reader = make_job(b, temp, sig, points, name, slew_load, leakage)
    return reader(spice.run_job(job, run_dir, label=f"{b.cell.short} {name}"), run_dir)


def run_grids(benches: list, temp: float, sig: shifts.Sigmas, run_dir: Path, arc_rule: str | None = None) -> dict:
    """The grid of every cell, all on one pool of workers; each written to grid_<cell>_<T>C.json.
    arc_rule: None (every arc) or the CI sample's rule (sample_arcs)."""
    t0 = time.time()
    made = [(b,) + make_job(b, temp, sig, grid_points(), f"grid_{b.cell.short}_{temp:g}C",
                            arc_ids=sample_arcs(b.cell, arc_rule)) for b in benches]
    runs = spice.run_jobs([j for _, j, _ in made], run_dir, label=f"grid at {temp:g} C")
    out = {}
    for (b, job, reader), res in zip(made, runs):
        g = reader(res, run_dir)
        g["indices"] = grid_indices()
        g["total_wall_s"] = time.time() - t0
        (Path(run_dir) / f"grid_{b.cell.short}_{temp:g}C.json").write_text(json.dumps(g))
        out[b.cell.short] = g
    return out
