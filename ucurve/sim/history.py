"""The history effect: each table edge of ucurve starts from the DC operating point of its starting
input state (charz.arc_block).  The inner nodes of a series stack hold charge after a preceding
opposite edge, so the same edge made right after the opposite one can be faster or slower.  This
module measures, per arc, the difference between the two starts at a few points of the cell's kit
index (reference point and the four corners), at one temperature and zero shift.

Per point, two transients (templates/point_history.sp), each from the DC operating point of the
related pin's starting level: run 1 raises the pin (the DC start of edge 1), holds, then lowers it
(edge 2 right after the opposite edge); run 2 lowers it (the DC start of edge 2), holds, then
raises it (edge 1 right after the opposite edge).  arc_block's conventions throughout: its input
ramps (the slew over the header's slew thresholds), its start time t1, its hold for the load
between the two edges, its largest time step, its thresholds (charz.thresholds: delay 50 % to
50 %, transition between the slew thresholds) and its measurement lines for the DC-start edge, so
that the DC start reads the numbers arc_block gives at the point (tests/sim/test_history.py);
charz.read_arc reads them.  The second edge is measured from its own start on (ngspice's TD).
Each transient stops as arc_block's do (ngspice's `stop when`: the input has ended its second
ramp and the output has come within settle_frac of its final rail), its end value read after the
stop.  The output must be within settle_frac of its rail at the start, before the second edge
and at the end; a point that has not settled runs again with charz.HOLD_RETRIES longer holds, then
fails.
"""
from __future__ import annotations

import math
from pathlib import Path

from .. import spec
from . import charz, spice
from .spice import fmt

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
HIST_EXPECT = ("hd1", "ht1", "hs1", "hd2", "ht2", "hs2")


class HistoryError(charz.CharError):
    pass


def points_of(cell) -> list[tuple[str, float, float]]:
    """(name, slew ns, load pF): the reference point (spec.toml [reference]) and the four corners
    of the cell's kit index (first/last slew x first/last load)."""
    ref = spec.load()["reference"]
    i1, i2 = cell.index_1, cell.index_2
    out = [("reference", i1[ref["index_1_pos"]], i2[ref["index_2_pos"]])]
    for sn, sl in (("first slew", i1[0]), ("last slew", i1[-1])):
        for ln, ld in (("first load", i2[0]), ("last load", i2[-1])):
            out.append((f"{sn}, {ln}", sl, ld))
    return out


def history_block(b: charz.Bench, idx: int, p: charz.ArcPoint, sig) -> tuple[str, dict]:
    """The two transients of one point: the DC start of each edge and the other edge right after it."""
    s = spec.load()
    vdd = s["supply"]["vdd"]
    th = charz.thresholds()
    if th["derate"] != 1.0:
        raise HistoryError("slew_derate_from_library other than 1 is not handled")
    if abs(th["vmid_in_r"] - th["vmid_out_r"]) > 1e-12 or abs(th["vmid_in_f"] - th["vmid_out_f"]) > 1e-12 \
            or abs(th["vmid_in_r"] - th["vmid_in_f"]) > 1e-12:
        raise HistoryError("delay thresholds that differ by edge or pin are not handled")
    arc = b.cell.arcs[p.arc]
    ns = 1e-9
    # arc_block's ramps, hold, start time and largest time step
    full_r = p.slew / (th["hi_r"] - th["lo_r"]) * ns
    full_f = p.slew / (th["hi_f"] - th["lo_f"]) * ns
    hold = (0.5 * ns + 60.0 * ns * p.load) * p.hold_scale
    t1 = 0.05 * ns
    tmax = min(max((15e-12 + 1.4e-9 * p.load) / 20, 1e-12), 20e-12)
    pos = arc.sense == "positive_unate"
    oe1, oe2 = ("RISE", "FALL") if pos else ("FALL", "RISE")
    out = charz.pin_node(b.cell.output)
    pin = charz.pin_node(arc.pin)
    tol = s["sim"]["settle_frac"] * vdd

    def slew_vals(edge):
        return (th["lo_r"] * vdd, th["hi_r"] * vdd) if edge == "RISE" else (th["hi_f"] * vdd, th["lo_f"] * vdd)

    def band(node: str, edge: str) -> str:
        return f"v({node}) > {fmt(vdd - tol)}" if edge == "RISE" else f"v({node}) < {fmt(tol)}"

    kw, cost = {}, 0.0
    for k in (1, 2):
        # run 1: the pin rises, then falls; run 2: it falls, then rises
        first, second = (full_r, full_f) if k == 1 else (full_f, full_r)
        v0, v1 = (0.0, vdd) if k == 1 else (vdd, 0.0)
        t2 = t1 + first + hold
        tstop = t2 + second + hold
        lines = []
        for q in b.cell.inputs:
            if q == arc.pin:
                pw = (f"0 {fmt(v0)} {fmt(t1)} {fmt(v0)} {fmt(t1 + first)} {fmt(v1)} {fmt(t2)} {fmt(v1)} "
                      f"{fmt(t2 + second)} {fmt(v0)}")
            else:
                pw = charz.const_pwl(vdd * arc.side[q])
            lines.append(f"alter @v_{q.lower()}[pwl] = [ {pw} ]")
        in_end, out_end = ("FALL", oe2) if k == 1 else ("RISE", oe1)
        h = 2 if k == 1 else 1          # the edge measured after the opposite one
        kw[f"input_lines_{k}"] = "\n".join(lines)
        kw[f"stop_{k}"] = f"stop when time > {fmt(t2 + second)} when {band(pin, in_end)} when {band(out, out_end)}"
        kw[f"settle_{k}"] = f"delete all\nlet hs{h} = v({out})[length(time) - 1]\nprint hs{h}\n{charz.TAKE_UP_PAUSE}"
        kw[f"tstop_{k}"] = fmt(tstop)
        kw[f"t2_{k}"] = fmt(t2)
        cost += (t2 + second + 0.2 * hold) / tmax
    vt1a, vt1b = slew_vals(oe1)
    vt2a, vt2b = slew_vals(oe2)
    text = spice.render("point_history.sp", idx=idx, shift_lines=charz.shift_text(b, p.shift, sig),
                        load_f=fmt(p.load * 1e-12), tstep=fmt(1e-12), tmax=fmt(tmax), pin_node=pin, out_node=out,
                        vmid=fmt(th["vmid_in_r"] * vdd), oe1=oe1, oe2=oe2, vt1a=fmt(vt1a), vt1b=fmt(vt1b),
                        vt2a=fmt(vt2a), vt2b=fmt(vt2b), t1a=fmt(t1), **kw)
    return text, {"pos": pos, "vdd": vdd, "cost": cost, "charge": False}


def read_history(v: dict, meta: dict, deck: str, idx: int) -> dict:
    """The Liberty entries (ns) of the edges made right after the opposite one, of one point whose
    DC start charz.read_arc has read (and so checked the start and the hold's end)."""
    miss = [k for k in HIST_EXPECT if k not in v]
    if miss:
        raise HistoryError(f"{deck}: point {idx}: measurement {', '.join(miss)} missing or unreadable")
    vdd = meta["vdd"]
    tol = spec.load()["sim"]["settle_frac"] * vdd
    end1 = vdd if meta["pos"] else 0.0        # the output after the related pin rises (run 2's end)
    end2 = 0.0 if meta["pos"] else vdd        # ... after it falls (run 1's end)
    if abs(v["hs1"] - end1) > tol or abs(v["hs2"] - end2) > tol:
        raise charz.NotSettled(f"{deck}: point {idx}: output not settled at the end of the edge after the "
                               f"opposite one ({v['hs1']:.3f} V, {v['hs2']:.3f} V)")
    for k in ("hd1", "hd2", "ht1", "ht2"):
        if not math.isfinite(v[k]) or (k.startswith("ht") and v[k] <= 0):
            raise HistoryError(f"{deck}: point {idx}: {k} = {v[k]}")
    d_r, t_r, d_f, t_f = ((v["hd1"], v["ht1"], v["hd2"], v["ht2"]) if meta["pos"]
                          else (v["hd2"], v["ht2"], v["hd1"], v["ht1"]))
    return {"cell_rise": d_r * 1e9, "rise_transition": t_r * 1e9, "cell_fall": d_f * 1e9,
            "fall_transition": t_f * 1e9}


def _read(v: dict, meta: dict, deck: str, idx: int) -> tuple[dict, dict]:
    """(DC start, start after the opposite edge) of one point."""
    return charz.read_arc(v, meta, deck, idx), read_history(v, meta, deck, idx)


def measure(benches: list[charz.Bench], temp: float, run_dir: Path, sig, name: str = "history",
            points: dict | None = None) -> dict:
    """The history measurement of every arc of the benches at zero shift and `temp` (one job per
    cell, on spice.workers()).  points: {cell short: [(name, slew, load)]}, default points_of.
    Returns {"cells": {short: {"arcs": {arc key: [point rows]}}}}; each row holds the DC start, the
    history start, their difference (ns) and (history - DC)/DC per entry."""
    zero = {a: 0.0 for a in ("dvth_p", "dvth_n", "dl_p", "dl_n")}
    run_dir = Path(run_dir)
    jobs, per = [], []
    for b in benches:
        pts = (points or {}).get(b.cell.short) or points_of(b.cell)
        blocks, todo = [], {}
        idx = 0
        for a in range(len(b.cell.arcs)):
            for pn, sl, ld in pts:
                p = charz.ArcPoint(a, sl, ld, zero, charge=False)
                text, meta = history_block(b, idx, p, sig)
                blocks.append((idx, text))
                todo[idx] = (p, pn, meta)
                idx += 1
        body = charz.bench_body(b, temp, f"{b.cell.short} history at {temp:g} C")
        costs = {i: t[2]["cost"] / 1000.0 for i, t in todo.items()}
        jobs.append(spice.Job(f"{name}_{b.cell.short}", body, blocks, costs=costs))
        per.append((b, body, todo))
    runs = spice.run_jobs(jobs, run_dir, label=f"history at {temp:g} C")
    cells = {}
    for (b, body, todo), job, r in zip(per, jobs, runs):
        vals = {}
        again = []
        for idx, (p, pn, meta) in todo.items():
            try:
                vals[idx] = _read(r.values[idx], meta, str(run_dir / job.name), idx)
            except charz.NotSettled:
                again.append(idx)
        for k, scale in enumerate(charz.HOLD_RETRIES):
            if not again:
                break
            blocks, metas = [], {}
            for idx in again:
                p0 = todo[idx][0]
                p = charz.ArcPoint(p0.arc, p0.slew, p0.load, p0.shift, scale, False)
                text, metas[idx] = history_block(b, idx, p, sig)
                blocks.append((idx, text))
            rname = f"{job.name}_hold{scale:g}"
            rr = spice.run_job(spice.Job(rname, body, blocks), run_dir, label=f"{b.cell.short} history, hold x{scale:g}")
            left = []
            for idx in again:
                try:
                    vals[idx] = _read(rr.values[idx], metas[idx], str(run_dir / rname), idx)
                except charz.NotSettled:
                    if k == len(charz.HOLD_RETRIES) - 1:
                        raise
                    left.append(idx)
            again = left
        arcs = {}
        for idx, (p, pn, meta) in todo.items():
            dc, hist = vals[idx]
            row = {"point": pn, "slew_ns": p.slew, "load_pf": p.load,
                   "dc": {e: dc[e] for e in TABLES}, "history": {e: hist[e] for e in TABLES}}
            row["diff_ns"] = {e: hist[e] - dc[e] for e in TABLES}
            row["rel"] = {e: (hist[e] - dc[e]) / dc[e] if dc[e] != 0 else None for e in TABLES}
            arcs.setdefault(b.cell.arcs[p.arc].key, []).append(row)
        cells[b.cell.short] = {"arcs": arcs}
    return {"temperature": temp, "shift": zero, "cells": cells,
            "wall_s": runs[0].wall if runs else 0.0, "n_points": sum(len(j.points) for j in jobs)}


def limit_ns(dc_ns: float) -> float:
    """The unseen-point limit at a DC-start value: unseen_rel of it or unseen_abs_ns, the larger."""
    b = spec.load()["bounds"]
    return max(float(b["unseen_rel"]) * abs(dc_ns), float(b["unseen_abs_ns"]))
