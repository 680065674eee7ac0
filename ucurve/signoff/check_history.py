"""Sign-off stage "history" (check history_effect): the difference between the tables' DC start and
a start right after the opposite input edge (ucurve.sim.history), per arc of every written cell at
the reference point and the four corners of the cell's kit index, at the sign-off temperature and
zero shift.  Writes run_dir/history.json.  A difference beyond the unseen-point limit (spec.toml
[bounds] unseen_rel or unseen_abs_ns, whichever is larger) is a stated limitation on the list of
unmet figures (by cell, arc and entry, with its figure); it leaves no cell out of the library.  A
measurement that cannot run, or that is missing or garbled, fails the check (and so the run)."""
from __future__ import annotations

import json
import math
import time
from pathlib import Path

from .. import spec
from .common import TABLES, SignoffError

CHECK = "history_effect"
N_POINTS = 5          # the reference point and the four corners of the kit index


def measure_run(run_dir: Path, cells: list[str] | None = None) -> dict:
    """Extract, discover and measure every cell (spec.toml [cells] written) in run_dir/history."""
    from concurrent.futures import ThreadPoolExecutor
    from ..sim import charz, history, shifts, spice
    s = spec.load()
    cells = list(cells or s["cells"]["written"])
    temp = float(s["temperature"]["signoff"])
    work = Path(run_dir) / "history"
    work.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=max(1, min(len(cells), spice.workers()))) as ex:
        benches = list(ex.map(lambda c: charz.prepare(c, work / "cells"), cells))
    t1 = time.time()
    sig = shifts.Sigmas(1.0, 1.0)          # zero shift: the sigmas are not used
    out = history.measure(benches, temp, work, sig)
    t2 = time.time()
    out["format"] = "ucurve history 1"
    out["cells_order"] = cells
    out["workers"] = spice.workers()
    out["timings"] = {"prepare_s": t1 - t0, "measure_s": t2 - t1, "total_s": t2 - t0}
    out["date"] = time.strftime("%Y-%m-%d", time.gmtime())
    return out


def _num(x, what: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise SignoffError(f"history.json: {what} = {x!r}: not a measured number")
    return float(x)


def verdict(hist: dict, cells: list[str] | None = None) -> dict:
    """Groups "<cell> <arc> <entry>": the point with the largest |history - DC| against the limit at
    the DC value (ok: within it).  A cell, arc point or number missing or garbled raises."""
    from ..sim.history import limit_ns
    cells = list(cells or spec.load()["cells"]["written"])
    if not isinstance(hist, dict) or not isinstance(hist.get("cells"), dict):
        raise SignoffError("history.json holds no cells")
    groups = {}
    for cell in cells:
        c = hist["cells"].get(cell)
        if not isinstance(c, dict) or not isinstance(c.get("arcs"), dict) or not c["arcs"]:
            raise SignoffError(f"history.json: cell {cell} not measured")
        for arc, rows in c["arcs"].items():
            if not isinstance(rows, list) or len(rows) != N_POINTS:
                raise SignoffError(f"history.json: {cell} {arc}: {len(rows) if isinstance(rows, list) else 'no'} "
                                   f"points, want {N_POINTS}")
            for e in TABLES:
                worst = None
                for r in rows:
                    try:
                        dc = _num(r["dc"][e], f"{cell} {arc} {r.get('point')} dc {e}")
                        hs = _num(r["history"][e], f"{cell} {arc} {r.get('point')} history {e}")
                    except (KeyError, TypeError) as ex:
                        raise SignoffError(f"history.json: {cell} {arc}: {e} missing ({ex!r})") from None
                    lim = limit_ns(dc)
                    d = hs - dc
                    w = {"ok": abs(d) <= lim, "worst_ratio": abs(d) / lim, "worst_abs_ns": d,
                         "worst_rel": d / dc if dc != 0 else None, "dc_ns": dc, "history_ns": hs,
                         "limit_ns": lim, "point": r.get("point"), "slew_ns": r.get("slew_ns"),
                         "load_pf": r.get("load_pf")}
                    if worst is None or w["worst_ratio"] > worst["worst_ratio"]:
                        worst = w
                groups[f"{cell} {arc} {e}"] = worst
    n_over = sum(1 for v in groups.values() if not v["ok"])
    # the check ran: the differences beyond the limit are stated limitations (unmet_rows), not a miss
    return {"check": CHECK, "ok": True, "groups": groups, "over_limit": n_over}


def run_stage(run_dir: Path, checks: dict, gate) -> dict:
    """Measure, write run_dir/history.json, judge into checks[CHECK] (by gate: a stage that raises
    did not run)."""
    run_dir = Path(run_dir)
    p = run_dir / "history.json"
    if p.exists():
        p.unlink()

    def make():
        hist = measure_run(run_dir)
        p.write_text(json.dumps(hist, indent=1))
        return verdict(hist)
    return gate(checks, CHECK, make)


def _fig(v: dict) -> str:
    rel = "n/a" if v.get("worst_rel") is None else f"{v['worst_rel'] * 100:+.2f} %"
    return (f"history start {v['history_ns'] * 1e3:.2f} ps against the DC start's {v['dc_ns'] * 1e3:.2f} ps "
            f"({v['worst_abs_ns'] * 1e3:+.2f} ps, {rel}; {v['worst_ratio']:.2f} times the limit of "
            f"{v['limit_ns'] * 1e3:.2f} ps) at {v.get('point')} (slew {v.get('slew_ns')} ns, load {v.get('load_pf')} pF)")


def unmet_rows(checks: dict) -> list[dict]:
    """A stated limitation for each cell, arc and entry whose history start differs from the table's
    DC start by more than the unseen-point limit."""
    b = spec.load()["bounds"]
    rows = []
    for g, v in sorted(((checks.get(CHECK) or {}).get("groups") or {}).items()):
        if v.get("ok") or "error" in v:
            continue
        rows.append({"item": f"history effect of {g} (the table holds the DC start)",
                     "reason": _fig(v) + f" (limit {b['unseen_rel'] * 100:g} % or {b['unseen_abs_ns'] * 1e3:g} ps, "
                               "whichever is larger; 125 C, zero shift; the start right after the opposite edge, "
                               "which a table cannot index)", "kind": "stated limitation"})
    return rows


def cell_largest(hist: dict) -> dict:
    """Per cell, the row of the largest |(history - DC)/DC| over its arcs, entries and points."""
    out = {}
    for cell, c in hist.get("cells", {}).items():
        best = None
        for arc, rows in c["arcs"].items():
            for r in rows:
                for e in TABLES:
                    rel = r["rel"].get(e)
                    if rel is None:
                        continue
                    if best is None or abs(rel) > abs(best["rel"]):
                        best = {"arc": arc, "entry": e, "rel": rel, "diff_ns": r["diff_ns"][e], "dc_ns": r["dc"][e],
                                "history_ns": r["history"][e], "point": r["point"], "slew_ns": r["slew_ns"],
                                "load_pf": r["load_pf"]}
        out[cell] = best
    return out


def report_lines(run_dir: Path, checks: dict) -> list[str]:
    """The report's section of the history effect (history.json)."""
    b = spec.load()["bounds"]
    L = ["## History effect (each table edge starts from the DC state; the same edge right after the opposite one)"]
    p = Path(run_dir) / "history.json"
    c = checks.get(CHECK) or {}
    if not p.is_file():
        return L + [f"- not measured: {p.name} is missing in this run folder"
                    + (f" ({c['not_run']})" if c.get("not_run") else ""), ""]
    try:
        hist = json.loads(p.read_text())
        L.append(f"Measured {hist.get('date', '?')} by this run at {hist['temperature']:g} C, zero shift, every arc at the "
                 "reference point and the four corners of the cell's kit index; (history - DC)/DC, negative: the start "
                 f"after the opposite edge is faster. {hist['n_points']} points, {hist['timings']['total_s']:.1f} s on "
                 f"{hist['workers']} ngspice workers.")
        L += ["", "| cell | largest difference | arc, entry | at | DC start (ps) | history start (ps) | "
              "largest against the limit (1: at the limit) |", "|---|---|---|---|---|---|---|"]
        groups = c.get("groups") or {}
        for cell, r in cell_largest(hist).items():
            mine = {g: v for g, v in groups.items() if g.split()[0] == cell and "worst_ratio" in v}
            g = max(mine, key=lambda x: mine[x]["worst_ratio"]) if mine else None
            lim = f"{mine[g]['worst_ratio']:.2f} ({g.split(' ', 1)[1]}, {mine[g]['point']})" if g else "n/a"
            if r is None:
                L.append(f"| {cell} | n/a | | | | | {lim} |")
                continue
            L.append(f"| {cell} | {r['rel'] * 100:+.2f} % | {r['arc']} {r['entry']} | {r['point']} (slew "
                     f"{r['slew_ns']:g} ns, load {r['load_pf']:g} pF) | {r['dc_ns'] * 1e3:.2f} | "
                     f"{r['history_ns'] * 1e3:.2f} | {lim} |")
        n = c.get("over_limit")
        L.append("")
        L.append(f"Beyond the unseen-point limit ({b['unseen_rel'] * 100:g} % or {b['unseen_abs_ns'] * 1e3:g} ps, whichever "
                 f"is larger): {n if n is not None else 'not judged'} cell/arc/entry rows, each on the list of unmet "
                 "figures as a stated limitation. The tables hold the DC start. The faster start after an opposite edge "
                 "matters for min-delay (hold) analysis: a path whose stacks were just switched the other way can be "
                 "faster than the table says.")
    except (KeyError, TypeError, ValueError) as e:
        L.append(f"- {p.name} cannot be read: {type(e).__name__}: {e}")
    return L + [""]
