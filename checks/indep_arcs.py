"""Delay and output transition of a cell's arcs on the independent ngspice path (checks/).

From ucurve this module takes only the specification (ucurve.spec: [sim] tran_step_ps and
settle_frac); the circuit, its shift lines and the netlist reading (ucurve.kit.extract.parse_netlist)
come from checks.indep_deck, the guarded run and its checks from checks.indep_ngspice.  It shares no
code with the product's deck path (ucurve.sim.spice, ucurve.sim.charz, ucurve/templates).

Transient points: two transients per point, each starting from the DC operating point of its
first input level, so that every measured edge starts from a settled circuit.  In each the
related pin makes two linear ramps (edge 1, 2) whose lo-hi threshold time equals the slew; the
side inputs are held.  The input edges follow the timing_sense given: in the first transient edge
1 makes the output rise if the sense is right (cell_rise, rise_transition), in the second it makes
it fall (cell_fall, fall_transition); each is measured from the start of edge 1 on the first
output crossing in the wanted direction after it (meas TD=; from the ramp start, so that a
negative delay stays measurable).  A wrong sense therefore gives the output edge of edge 2: a
large wrong value, not a failed measurement.  The output must be within settle_frac * vdd of a
rail at the start of each input edge; a point that is not is run again in a fresh process with a
four times longer hold, twice at most (RETRIES, HOLD_GROWTH), and then raises.  The transient's
largest step is 1 % of four time constants of the load, between the specification's tran_step_ps
and ten times it; a transient that stops early ("Timestep too small" at a ramp corner, seen with
ngspice 45) is run again in the same process with half and then a quarter of that step
(checks.indep_deck.tran_with_retries), and the end time reached is checked.

checks.indep_cap and checks.indep_chain take the settle retries (RETRIES, HOLD_GROWTH) from here,
checks.indep_chain also the check of the thresholds.
"""
from __future__ import annotations

from pathlib import Path

from checks.indep_deck import TMAX_STEPS, Circuit, IndepError, check_shift, fmt, tran_with_retries
from checks.indep_ngspice import Run, need_value, run_points
from ucurve import spec


SENSES = ("positive_unate", "negative_unate")
RETRIES = 2            # fresh runs of unsettled points, the hold four times longer each time
HOLD_GROWTH = 4.0


def _hold_s(tr_s: float, load_pf: float, w_out_um: float) -> float:
    """First guess of the time the output needs after a ramp (s): 0.5 ns + two ramps + four time
    constants of the load with 25 kOhm*um over the narrower summed device width on the output.
    A guess that is too short is caught by the settle check and the point is run again."""
    return 0.5e-9 + 2.0 * tr_s + 4.0 * (25e3 / w_out_um) * load_pf * 1e-12


def measure_arcs(netlist_path, cell_name, ports, temp_c, points, workdir, thresholds,
                 output: str | None = None, timeout_s: float | None = None) -> list[dict]:
    """cell_rise, cell_fall, rise_transition, fall_transition (ns) of each point, in order.

    point: dict(pin=, side={pin: 0/1}, sense="positive_unate"/"negative_unate", slew_ns=,
    load_pf=, shift={"p": (dvth V, dl m), "n": (...)}).  thresholds: dict(delay=, slew_lo=,
    slew_hi=) as fractions of vdd.
    """
    circ = Circuit(netlist_path, cell_name, ports, temp_c)
    workdir = Path(workdir)
    th = check_thresholds(thresholds)
    pts = [_check_point(circ, p, output, i, th) for i, p in enumerate(points)]
    if not pts:
        raise IndepError("measure_arcs: no points")
    holds = [_hold_s(p["tr_s"], p["load_pf"], circ.out_width(p["out"])) for p in pts]
    results: dict = {}
    todo = list(range(len(pts)))
    info = {"runs": []}
    measure_arcs.last_info = info
    for attempt in range(RETRIES + 1):
        stem = "arcs" if attempt == 0 else f"arcs_retry{attempt}"
        run, settled = _arcs_run(circ, workdir, stem, pts, todo, holds, th, timeout_s)
        info["runs"].append({"deck": str(run.deck), "points": len(todo), "seconds": run.seconds,
                             "load_seconds": run.load_seconds, "tran_retries": run.tran_retries,
                             "unsettled": [k for k in todo if settled[k] is not True]})
        info["nominal_delvto"] = run.nominal
        if "bins" in info and info["bins"] != run.bins:
            raise IndepError(f"{run.deck}: bin probe found {run.bins}, the first run {info['bins']}")
        info["bins"] = run.bins
        info["probe_leff"] = run.probe
        again = []
        for k in todo:
            if settled[k] is True:
                results[k] = _arc_values(run, k, pts[k])
            else:
                again.append(k)
        if not again:
            break
        if attempt == RETRIES:
            k = again[0]
            raise IndepError(f"{run.deck}: point {k} ({_describe(pts[k])}): output not within "
                             f"{spec.load()['sim']['settle_frac']:g} of a rail before an input edge "
                             f"({settled[k]}), hold {holds[k]*1e9:.3g} ns")
        for k in again:
            holds[k] *= HOLD_GROWTH
        todo = again
    return with_hold_ns(results, holds)


measure_arcs.last_info = None


def with_hold_ns(results: dict, holds: list) -> list:
    """The results of points 0..n-1 in order, each with the hold it settled with (hold_ns)."""
    return [dict(results[k], hold_ns=holds[k] * 1e9) for k in range(len(holds))]


def check_thresholds(th, error=IndepError) -> dict:
    try:
        d, lo, hi = float(th["delay"]), float(th["slew_lo"]), float(th["slew_hi"])
    except (KeyError, TypeError, ValueError) as e:
        raise error(f"thresholds {th!r}: want dict(delay=, slew_lo=, slew_hi=) ({e!r})") from None
    if not (0 < lo < hi < 1 and 0 < d < 1):
        raise error(f"thresholds {th!r}: want 0 < slew_lo < slew_hi < 1 and 0 < delay < 1")
    return {"delay": d, "lo": lo, "hi": hi}


def _check_point(circ: Circuit, p: dict, output, i: int, th: dict) -> dict:
    try:
        pin, side, sense = p["pin"], dict(p.get("side") or {}), p["sense"]
        slew, load = float(p["slew_ns"]), float(p["load_pf"])
    except (KeyError, TypeError, ValueError) as e:
        raise IndepError(f"point {i} {p!r}: {e}") from None
    if sense not in SENSES:
        raise IndepError(f"point {i}: sense {sense!r} is not one of {SENSES}")
    inputs = [pin] + list(side)
    for q in inputs:
        if q not in circ.signals:
            raise IndepError(f"point {i}: {q} is not a signal port of {circ.cell} ({circ.signals})")
    if pin in side:
        raise IndepError(f"point {i}: related pin {pin} is also a side input")
    outs = [q for q in circ.signals if q not in inputs]
    if output is not None:
        if output not in outs:
            raise IndepError(f"point {i}: output {output} is not a free signal port ({outs})")
        rest = [q for q in outs if q != output]
        if rest:
            raise IndepError(f"point {i}: inputs {rest} of {circ.cell} have no value")
        outs = [output]
    if len(outs) != 1:
        raise IndepError(f"point {i}: ports {outs} of {circ.cell} are neither inputs with a value nor "
                         f"the one output")
    for q, v in side.items():
        if v not in (0, 1):
            raise IndepError(f"point {i}: side input {q} = {v!r}, want 0 or 1")
    if slew <= 0 or load < 0:
        raise IndepError(f"point {i}: slew {slew} ns, load {load} pF")
    return {"pin": pin, "side": side, "sense": sense, "slew_ns": slew, "load_pf": load,
            "shift": check_shift(p.get("shift")), "out": outs[0],
            "tr_s": slew * 1e-9 / (th["hi"] - th["lo"])}   # full 0-100 % ramp


def _describe(p: dict) -> str:
    side = ",".join(f"{k}={v}" for k, v in p["side"].items())
    return (f"{p['pin']}->{p['out']} [{side}] {p['sense']} slew {p['slew_ns']:g} ns load "
            f"{p['load_pf']:g} pF shift {p['shift']}")


def _arcs_run(circ, workdir, stem, pts, todo, holds, th, timeout_s):
    s = spec.load()
    step = float(s["sim"]["tran_step_ps"]) * 1e-12
    vdd = circ.vdd
    t0 = 0.1e-9
    # input sources: every signal port that is an input of some point gets one
    inputs = sorted({q for k in todo for q in [pts[k]["pin"], *pts[k]["side"]]},
                    key=circ.signals.index)
    outs = sorted({pts[k]["out"] for k in todo})
    body = circ.header(f"checks.indep_arcs: {circ.cell} at {circ.temp:g} C")
    body += "".join(f"vin_{q.lower()} {q} 0 pwl(0 0 1n 0)\n" for q in inputs)
    body += "".join(f"cload_{o.lower()} {o} 0 1f\n" for o in outs)
    ctrl = []
    last_dl: dict = {}
    issues = {"p": 0, "n": 0}
    timing = {}
    for k in todo:
        p = pts[k]
        tr = p["tr_s"]
        h = holds[k]
        ta = t0
        tb = ta + tr + h
        tstop = tb + tr + h
        timing[k] = (ta, tb, tstop)
        # largest step: 1 % of four time constants of the load (the guess of _hold_s), between the
        # specification's step and ten times it
        w_out = circ.out_width(p["out"])
        tau4 = 4.0 * (25e3 / w_out) * p["load_pf"] * 1e-12
        big = min(max(tau4 / 100.0, step), 10.0 * step)
        pos = p["sense"] == "positive_unate"
        lines = []
        sh, issued = circ.shift_lines(p["shift"], last_dl)
        lines.append(sh.rstrip("\n"))
        for kind, dl in issued.items():
            last_dl[kind] = dl
            issues[kind] += 1
        for o in outs:
            c = p["load_pf"] * 1e-12 if o == p["out"] else 0.0
            lines.append(f"alter @cload_{o.lower()}[capacitance] = {fmt(c)}")
        times = [0.0, ta, ta + tr, tb, tb + tr, tstop]
        o, i = p["out"].lower(), p["pin"].lower()
        d, lo, hi = th["delay"] * vdd, th["lo"] * vdd, th["hi"] * vdd
        # Two transients, each from the DC operating point of its starting input level, so that
        # every measured edge starts from a settled circuit (no history of an earlier edge): in
        # the first the given sense makes the output rise at edge 1, in the second fall.
        for tag, out_edge in (("r", "rise"), ("f", "fall")):
            up_first = pos == (tag == "r")
            v0, v1 = (0.0, vdd) if up_first else (vdd, 0.0)
            in_edge = "rise" if up_first else "fall"
            for q in inputs:
                if q == p["pin"]:
                    vals = [v0, v0, v1, v1, v0, v0]
                elif q in p["side"]:
                    vals = [vdd * p["side"][q]] * 6
                else:
                    raise IndepError(f"point {k} ({_describe(p)}): input {q} has no value")
                pw = " ".join(f"{fmt(t)} {fmt(v)}" for t, v in zip(times, vals))
                lines.append(f"alter @vin_{q.lower()}[pwl] = [ {pw} ]")
            n = f"p{k}{tag}"
            # a transient that stops early is run again with a smaller largest step; the end time
            # reached is printed and checked
            lines += tran_with_retries(n, k, step, tstop, big)
            lines += [
                f"meas tran {n}_s1 find v({o}) at={fmt(ta)}",
                f"meas tran {n}_s2 find v({o}) at={fmt(tb)}",
            ]
            if tag == "r":
                lines += [
                    f"meas tran p{k}_cr trig v({i}) val={fmt(d)} {in_edge}=1 td={fmt(ta)} "
                    f"targ v({o}) val={fmt(d)} rise=1 td={fmt(ta)}",
                    f"meas tran p{k}_rt trig v({o}) val={fmt(lo)} rise=1 td={fmt(ta)} "
                    f"targ v({o}) val={fmt(hi)} rise=1 td={fmt(ta)}"]
            else:
                lines += [
                    f"meas tran p{k}_cf trig v({i}) val={fmt(d)} {in_edge}=1 td={fmt(ta)} "
                    f"targ v({o}) val={fmt(d)} fall=1 td={fmt(ta)}",
                    f"meas tran p{k}_ft trig v({o}) val={fmt(hi)} fall=1 td={fmt(ta)} "
                    f"targ v({o}) val={fmt(lo)} fall=1 td={fmt(ta)}"]
            lines.append("destroy all")
        ctrl.append((k, "\n".join(lines) + "\n"))
    run = run_points(circ, workdir, stem, body, ctrl, f"{circ.cell} arcs ({stem})", issues, timeout_s)
    frac = float(s["sim"]["settle_frac"])
    settled = {}
    for k in todo:
        bad = []
        for tag in ("r", "f"):
            end = need_value(run, k, f"p{k}{tag}_end", _describe(pts[k]))
            if end < timing[k][2] * (1 - 1e-6):      # printed with 10 digits (numdgt)
                said = [ln.strip() for ln in run.stderr.splitlines() if "too small" in ln][:1]
                raise IndepError(f"{run.deck}: point {k} ({_describe(pts[k])}): transient stopped at "
                                 f"{end*1e9:.4g} ns of {timing[k][2]*1e9:.4g} ns with largest steps "
                                 f"{[t * step for t in TMAX_STEPS]} s at least" + (f" ({said[0]})" if said else ""))
            for j, t in zip((1, 2), timing[k][:2]):
                v = need_value(run, k, f"p{k}{tag}_s{j}", _describe(pts[k]))
                if not (abs(v) <= frac * vdd or abs(v - vdd) <= frac * vdd):
                    bad.append(f"v({pts[k]['out']}) = {v:.4g} V at edge {j} of transient {tag}, t = {t*1e9:.4g} ns")
        settled[k] = True if not bad else "; ".join(bad)
    return run, settled


def _arc_values(run: Run, k: int, p: dict) -> dict:
    what = _describe(p)
    r = {}
    for key, name in (("cell_rise", "cr"), ("rise_transition", "rt"), ("cell_fall", "cf"),
                      ("fall_transition", "ft")):
        r[key] = need_value(run, k, f"p{k}_{name}", what) * 1e9
    for key in ("rise_transition", "fall_transition"):
        if r[key] <= 0:
            raise IndepError(f"{run.deck}: point {k} ({what}): {key} = {r[key]:g} ns")
    return r
