"""Input pin capacitance on an independent ngspice path, for ucurve's accuracy checks.

The deck is written here as plain text and shares no code with the product's deck path
(ucurve.sim.spice, ucurve.sim.shifts, ucurve.kit.models, ucurve.sim.charz, ucurve/templates).  From ucurve this
module takes the specification (ucurve.spec: step, settle fraction); from the independent path's
own package: from checks.indep_deck its circuit (Circuit: the netlist read by
ucurve.kit.extract.parse_netlist, the supply, each device's model base and bins read from the kit's
model files, the deck's header, the shift lines) and the control lines of a transient run again
with a smaller step when it stops early (tran_with_retries); from checks.indep_ngspice the guarded
runner of an ngspice process (run_guarded), the reader of its tagged output (Output), the check of
its exit status (check_exit) and the count of its "no such device or model name" answers
(nosuch_answers); from checks.indep_arcs the settle retries (RETRIES, HOLD_GROWTH).

Definition (the product uses the same one), in pF, both positive:

* rise_capacitance = charge delivered by the input source from the start of the rising input
  ramp until the falling ramp starts, divided by vdd, in a transient that starts from the DC
  operating point with the pin low;
* fall_capacitance = charge returned to the input source from the start of the falling input
  ramp to the end of its hold, divided by vdd, in a second transient that starts from the DC
  operating point with the pin high.

Each edge starts from the DC operating point of its starting input state, as the specification
states for every edge (docs/SPEC.md): a falling edge right after a rising one finds the floating
inner nodes of a series stack where the rising edge left them, not where the static state puts
them (nor3_2 A at 125 C: 1.1 % more charge returned from the DC state).

The charge is that of the whole interval, so it holds the Miller charge of the output edge the
input edge causes; the output is loaded by the point's load_pf.

One ngspice process per call loads the kit's model library (the specification's section,
`.option scale`, `.temp`) and the extracted cell once; VPWR and VPB are driven at vdd, VGND and
VNB at 0.  Each point then alters the input sources and the load and runs one transient: the
pin makes a linear rising ramp, then after a hold a falling ramp, then another hold; then a
second transient from the DC state with the pin high: a falling ramp and a hold.  The side
inputs are held at 0 or vdd.  A ramp's full length is slew / (hi - lo), so that its lo-hi
threshold time equals slew_ns.

The charge is read in two ways in the same transient, and they must agree:

* `meas tran ... integ i(<source>)` over each interval (trapezoids on the output time points);
* an integrator beside the circuit: a current-controlled current source with gain 1 copies the
  input source's current into a capacitor of vdd * 1 fF (with 1 TOhm to ground for the
  operating point), so the change of its voltage over an interval, in volts, is the
  capacitance in fF.  It draws nothing from the cell.

The value returned is the integrator's; the two must agree within QTOL (relative, or QTOL_ABS_PF
absolute), or the point raises.

The output must be within settle_frac * vdd of a rail at the start of each input ramp and at the
end of the run.  A point that is not is run again in a fresh process with a four times longer
hold, twice at most, and then raises.  A transient that stops early ("Timestep too small") is
run again in the same process with half and then a quarter of the largest step.  Any value that
cannot be read raises an error that names the deck and the point.

Shift (optional, one for the whole call): {"p": (dvth V, dl m), "n": (...)}; dvth is the change of
|Vth| (positive = higher threshold): `alter @<device>[delvto]` = the instance's kit delvto (read
on the loaded circuit) + dvth for NMOS, - dvth for PMOS; dl is written as `altermod
<instance>:<model base>.<bin> xl = dl` for every bin of the base, of which only the bin the
instance uses exists in its scope: each device must answer "no such device or model name" for
every other bin, or the call raises.
"""
from __future__ import annotations

import math
import re
import shutil
from pathlib import Path

from checks.indep_arcs import HOLD_GROWTH, RETRIES, with_hold_ns
from checks.indep_deck import TMAX_STEPS, Circuit, fmt, tran_with_retries
from checks.indep_ngspice import SPICEINIT, Output, check_exit, nosuch_answers, run_guarded
from ucurve import spec


class PinCapError(RuntimeError):
    pass


QTOL = 0.01              # integrator against meas integ, relative ...
QTOL_ABS_PF = 1e-5       # ... or 0.01 fF, whichever is larger
T_START_S = 0.1e-9       # start of the rising ramp
RQ_OHM = 1e12            # integrator capacitor's path to ground (time constant vdd * 1 fF * RQ)


# ---------------------------------------------------------------------------------------------
# inputs

def _thresholds(th) -> dict:
    """Rise and fall (lo, hi) fractions of vdd, from the kit header's slew_*_threshold_pct_* (in
    percent, as cells.library_header() gives them) or from dict(slew_lo=, slew_hi=) fractions."""
    try:
        if isinstance(th, dict) and "slew_lower_threshold_pct_rise" in th:
            r = (float(th["slew_lower_threshold_pct_rise"]) / 100, float(th["slew_upper_threshold_pct_rise"]) / 100)
            f = (float(th["slew_lower_threshold_pct_fall"]) / 100, float(th["slew_upper_threshold_pct_fall"]) / 100)
        else:
            r = f = (float(th["slew_lo"]), float(th["slew_hi"]))
    except (KeyError, TypeError, ValueError) as e:
        raise PinCapError(f"thresholds {th!r}: want the kit header's slew_lower/upper_threshold_pct_rise/fall "
                          f"(percent) or dict(slew_lo=, slew_hi=) as fractions ({e!r})") from None
    for lo, hi in (r, f):
        if not (0 < lo < hi < 1):
            raise PinCapError(f"thresholds {th!r}: want 0 < lower < upper < 100 %")
    return {"rise": r, "fall": f}


def _shift(shift) -> dict:
    shift = shift or {}
    if not isinstance(shift, dict):
        raise PinCapError(f"shift {shift!r}: want {{'p': (dvth V, dl m), 'n': (...)}}")
    bad = set(shift) - {"p", "n"}
    if bad:
        raise PinCapError(f"shift keys {sorted(bad)}: only 'p' and 'n' (each (dvth V, dl m))")
    out = {}
    for k in ("p", "n"):
        v = shift.get(k, (0.0, 0.0))
        try:
            dvth, dl = v
            out[k] = (float(dvth), float(dl))
        except (TypeError, ValueError):
            raise PinCapError(f"shift[{k!r}] = {v!r}: want (dvth V, dl m)") from None
        if not all(math.isfinite(x) for x in out[k]):
            raise PinCapError(f"shift[{k!r}] = {v!r}: not finite")
    return out


def _point(i: int, p, signals: list, th: dict) -> dict:
    try:
        pin, side = p["pin"], dict(p.get("side") or {})
        slew, load = float(p["slew_ns"]), float(p["load_pf"])
    except (KeyError, TypeError, ValueError, AttributeError) as e:
        raise PinCapError(f"point {i} {p!r}: want dict(pin=, side={{pin: 0/1}}, slew_ns=, load_pf=) ({e!r})") from None
    extra = set(p) - {"pin", "side", "slew_ns", "load_pf"}
    if extra:
        raise PinCapError(f"point {i} {p!r}: unknown keys {sorted(extra)}")
    for q in [pin, *side]:
        if q not in signals:
            raise PinCapError(f"point {i} {p!r}: {q!r} is not a signal port ({signals})")
    if pin in side:
        raise PinCapError(f"point {i} {p!r}: pin {pin} is also a side input")
    for q, v in side.items():
        if v not in (0, 1) or isinstance(v, bool):
            raise PinCapError(f"point {i} {p!r}: side input {q} = {v!r}, want 0 or 1")
    outs = [q for q in signals if q != pin and q not in side]
    if len(outs) != 1:
        raise PinCapError(f"point {i} {p!r}: signal ports {outs} are neither the pin nor a side input; "
                          f"want exactly one (the output)")
    if not (math.isfinite(slew) and slew > 0 and math.isfinite(load) and load >= 0):
        raise PinCapError(f"point {i} {p!r}: slew {slew} ns, load {load} pF")
    return {"pin": pin, "side": side, "slew_ns": slew, "load_pf": load, "out": outs[0],
            "tr_s": slew * 1e-9 / (th["rise"][1] - th["rise"][0]),
            "tf_s": slew * 1e-9 / (th["fall"][1] - th["fall"][0])}


def _describe(p: dict) -> str:
    side = ",".join(f"{k}={v}" for k, v in p["side"].items())
    return f"pin {p['pin']} [{side}] slew {p['slew_ns']:g} ns load {p['load_pf']:g} pF"


# ---------------------------------------------------------------------------------------------
# measurement

def measure_pin_caps(netlist_path, cell_name, ports, temp_c, points, workdir, thresholds,
                     shift=None, timeout_s: float | None = None) -> list[dict]:
    """rise_capacitance and fall_capacitance (pF) of each point, in order (definition above).

    netlist_path: the cell's netlist (.subckt cell_name with these ports, in order; None takes
    the .subckt's).  point: dict(pin=, side={other input: 0/1}, slew_ns=, load_pf=); every signal
    port but one (the output) must be the pin or a side input.  thresholds: the kit Liberty header
    (ucurve.kit.cells.library_header(): slew_lower/upper_threshold_pct_rise/fall, percent) or
    dict(slew_lo=, slew_hi=) fractions.  shift: None or {"p": (dvth V, dl m), "n": (...)}.

    Each item: dict(rise_capacitance=, fall_capacitance=, rise_capacitance_integ=,
    fall_capacitance_integ= (pF, from meas integ), hold_ns=).  measure_pin_caps.last_info holds
    the deck(s), the time of each run and its model load, and the retries.  timeout_s: the
    wall-clock guard of each ngspice process (None: spec [sim] deck_wall_limit_s).
    """
    measure_pin_caps.last_info = None
    circ = Circuit(netlist_path, cell_name, ports, temp_c, error=PinCapError)
    th = _thresholds(thresholds)
    sh = _shift(shift)
    pts = [_point(i, p, circ.signals, th) for i, p in enumerate(points)]
    if not pts:
        raise PinCapError("measure_pin_caps: no points")
    if re.search(r"\s", str(Path(workdir).resolve())):
        raise PinCapError(f"path with white space cannot go into a deck: {Path(workdir).resolve()}")
    s = spec.load()
    ctx = {
        "circ": circ, "vdd": circ.vdd, "signals": circ.signals,
        "step": float(s["sim"]["tran_step_ps"]) * 1e-12, "frac": float(s["sim"]["settle_frac"]),
        "devs": circ.devs if any(any(v) for v in sh.values()) else [],      # the devices shifted
        "shift": sh,
    }
    holds = [_hold_s(p, circ) for p in pts]
    workdir = Path(workdir)
    results: dict = {}
    todo = list(range(len(pts)))
    info = {"runs": []}
    for attempt in range(RETRIES + 1):
        stem = "pincap" if attempt == 0 else f"pincap_retry{attempt}"
        run = _run(ctx, workdir, stem, pts, todo, holds, timeout_s)
        info["runs"].append({"deck": str(run["deck"]), "points": len(todo), "seconds": run["seconds"],
                             "load_seconds": run["load_seconds"], "tran_retries": run["tran_retries"]})
        again = []
        for k in todo:
            bad = _settle(run, k, pts[k], ctx)
            if bad:
                again.append((k, bad))
            else:
                results[k] = _values(run, k, pts[k], ctx)
        info["runs"][-1]["unsettled"] = [k for k, _ in again]
        if not again:
            break
        if attempt == RETRIES:
            k, bad = again[0]
            raise PinCapError(f"{run['deck']}: point {k} ({_describe(pts[k])}): output not within "
                              f"{ctx['frac']:g} * vdd of a rail: {bad}; hold {holds[k] * 1e9:.4g} ns")
        for k, _ in again:
            holds[k] *= HOLD_GROWTH
        todo = [k for k, _ in again]
    info["nominal_delvto"] = run.get("nominal", {})
    measure_pin_caps.last_info = info
    return with_hold_ns(results, holds)


measure_pin_caps.last_info = None


def _hold_s(p: dict, circ: Circuit) -> float:
    """First guess of the time the output needs after a ramp (s): 0.5 ns + two ramps + four time
    constants of the load with 25 kOhm*um over the narrower summed width on the output.  A guess
    that is too short is caught by the settle check and the point is run again."""
    return 0.5e-9 + 2.0 * max(p["tr_s"], p["tf_s"]) + 4.0 * (25e3 / circ.out_width(p["out"])) * p["load_pf"] * 1e-12


def _deck(ctx: dict, pts: list, todo: list, holds: list) -> tuple[str, dict, dict]:
    vdd, step = ctx["vdd"], ctx["step"]
    inputs = [q for q in ctx["signals"] if any(q == pts[k]["pin"] or q in pts[k]["side"] for k in todo)]
    outs = sorted({pts[k]["out"] for k in todo}, key=ctx["signals"].index)
    cq = vdd * 1e-15
    circ = ctx["circ"]
    lines = []
    for q in inputs:
        lq = q.lower()
        lines += [f"vin_{lq} {q} 0 pwl(0 0 1n 0)",
                  # integrator: v(chg_<pin>) in volts = charge delivered by vin_<pin> / (vdd * 1 fF)
                  f"fq_{lq} chg_{lq} 0 vin_{lq} 1",
                  f"cq_{lq} chg_{lq} 0 {fmt(cq)}",
                  f"rq_{lq} chg_{lq} 0 {fmt(RQ_OHM)}"]
    lines += [f"cload_{o.lower()} {o} 0 1f" for o in outs]
    body = circ.header(f"checks.indep_cap: input pin capacitance of {circ.cell} at {circ.temp:g} C") \
        + "\n".join(lines) + "\n"

    ctrl = ["set num_threads=1", "set numdgt=10"]
    issues = {"p": 0, "n": 0}
    devs = ctx["devs"]
    if devs:
        # the shift, once for the whole deck: each device's kit delvto, the alter/altermod lines of
        # checks.indep_deck (xl issued only where dl is not 0), the delvto after the alter
        ctrl += [f"let nom{i} = @{d.path}[delvto]" for i, d in enumerate(devs)]
        text, issued = circ.shift_lines(ctx["shift"], {"p": 0.0, "n": 0.0})
        ctrl.append(text.rstrip("\n"))
        issues.update({kind: 1 for kind in issued})
        ctrl += [f"let now{i} = @{d.path}[delvto]" for i, d in enumerate(devs)]
        ctrl.append("echo @@NOM")
        ctrl += [f"print nom{i} now{i}" for i in range(len(devs))]

    timing = {}
    for k in todo:
        p = pts[k]
        tr, tf, h = p["tr_s"], p["tf_s"], holds[k]
        ta = T_START_S
        tb = ta + tr + h
        tstop = tb + tf + h
        trun = tstop + 2 * step          # the run goes 2 steps past the last reading
        timing[k] = (ta, tb, tstop, trun)
        c = [f"echo @@P {k}"]
        for q in inputs:
            if q == p["pin"]:
                pw = f"0 0 {fmt(ta)} 0 {fmt(ta + tr)} {fmt(vdd)} {fmt(tb)} {fmt(vdd)} {fmt(tb + tf)} 0 {fmt(tstop)} 0"
            elif q in p["side"]:
                v = vdd * p["side"][q]
                pw = f"0 {fmt(v)} {fmt(tstop)} {fmt(v)}"
            else:
                raise PinCapError(f"point {k} ({_describe(p)}): input {q} has no value")
            c.append(f"alter @vin_{q.lower()}[pwl] = [ {pw} ]")
        for o in outs:
            c.append(f"alter @cload_{o.lower()}[capacitance] = {fmt(p['load_pf'] * 1e-12 if o == p['out'] else 0.0)}")
        n = f"p{k}"
        c += tran_with_retries(n, k, step, trun, step, TMAX_STEPS)
        o, lq = p["out"].lower(), p["pin"].lower()
        c += [f"meas tran {n}_v0 find v({o}) at={fmt(ta)}",
              f"meas tran {n}_v1 find v({o}) at={fmt(tb)}",
              f"meas tran {n}_v2 find v({o}) at={fmt(tstop)}",
              f"meas tran {n}_g0 find v(chg_{lq}) at={fmt(ta)}",
              f"meas tran {n}_g1 find v(chg_{lq}) at={fmt(tb)}",
              f"meas tran {n}_qr integ i(vin_{lq}) from={fmt(ta)} to={fmt(tb)}",
              f"print {n}_v0 {n}_v1 {n}_v2",
              f"print {n}_g0 {n}_g1",
              f"print {n}_qr",
              "destroy all"]
        # the falling edge from the DC state with the pin high
        tf_end = ta + tf + h
        c.append(f"alter @vin_{lq}[pwl] = [ 0 {fmt(vdd)} {fmt(ta)} {fmt(vdd)} {fmt(ta + tf)} 0 {fmt(tf_end)} 0 ]")
        c += tran_with_retries(f"{n}f", k, step, tf_end + 2 * step, step, TMAX_STEPS)
        c += [f"meas tran {n}_w0 find v({o}) at={fmt(ta)}",
              f"meas tran {n}_w2 find v({o}) at={fmt(tf_end)}",
              f"meas tran {n}_h0 find v(chg_{lq}) at={fmt(ta)}",
              f"meas tran {n}_h2 find v(chg_{lq}) at={fmt(tf_end)}",
              f"meas tran {n}_qf integ i(vin_{lq}) from={fmt(ta)} to={fmt(tf_end)}",
              f"print {n}_w0 {n}_w2",
              f"print {n}_h0 {n}_h2",
              f"print {n}_qf",
              f"echo @@D {k}",
              "destroy all"]
        ctrl += c
        timing[k] = (ta, tb, tstop, trun, tf_end, tf_end + 2 * step)
    text = body + ".control\n" + "\n".join(ctrl) + "\nquit\n.endc\n.end\n"
    return text, timing, issues


def _run(ctx: dict, workdir: Path, stem: str, pts: list, todo: list, holds: list,
         timeout_s: float | None) -> dict:
    exe = shutil.which("ngspice")
    if not exe:
        raise PinCapError("ngspice is not on PATH")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    text, timing, issues = _deck(ctx, pts, todo, holds)
    deck = workdir / f"{stem}.sp"
    deck.write_text(text)
    log, err = workdir / f"{stem}.log", workdir / f"{stem}.err"
    out = Output(len(todo))
    # the wall-clock and output guards of checks.indep_ngspice.run_guarded (timeout_s None: spec [sim]
    # deck_wall_limit_s); their expiry raises PinCapError naming the deck
    rc, seconds = run_guarded([exe, "-b", deck.name], workdir, log, err, timeout_s,
                              f"{deck} ({len(todo)} points)", out.take, error=PinCapError)
    errtext = err.read_text()
    check_exit(rc, errtext, deck, err, PinCapError)
    run = {"deck": deck, "blocks": out.blocks, "timing": timing, "seconds": seconds,
           "load_seconds": out.t_load if out.t_load is not None else seconds, "tran_retries": out.retries,
           "stderr": errtext}
    if ctx["devs"]:
        run["nominal"] = _check_shift_applied(ctx, out.nom, errtext, issues, deck)
    for k in todo:
        for name, t_run in ((f"p{k}_end", timing[k][3]), (f"p{k}f_end", timing[k][5])):
            end = _need(run, k, name, pts[k])
            if end < t_run * (1 - 1e-6):      # printed with 10 digits (numdgt)
                said = [ln.strip() for ln in errtext.splitlines() if "too small" in ln][:1]
                raise PinCapError(f"{deck}: point {k} ({_describe(pts[k])}): transient stopped at "
                                  f"{end * 1e9:.4g} ns of {t_run * 1e9:.4g} ns"
                                  + (f" ({said[0]})" if said else ""))
    return run


def _check_shift_applied(ctx, vals: dict, errtext: str, issues: dict, deck: Path) -> dict:
    nominal = {}
    for i, d in enumerate(ctx["devs"]):
        if f"nom{i}" not in vals or f"now{i}" not in vals:
            raise PinCapError(f"{deck}: delvto of {d.path} not read; see {deck.with_suffix('.log')}")
        want = vals[f"nom{i}"] + (1 if d.kind == "n" else -1) * ctx["shift"][d.kind][0]
        if abs(vals[f"now{i}"] - want) > 1e-9:
            raise PinCapError(f"{deck}: {d.path} delvto {vals[f'now{i}']} after alter, want {want}")
        nominal[d.scope] = vals[f"nom{i}"]
    counts, _ = nosuch_answers(errtext)
    for d in ctx["devs"]:
        want = issues[d.kind] * (len(d.km.bins) - 1)
        if counts.get(d.scope, 0) != want:
            raise PinCapError(f"{deck}: device {d.scope}: {counts.get(d.scope, 0)} altermod answers "
                              f"'no such model', expected {want} (one of {len(d.km.bins)} bins of {d.km.base})")
    return nominal


def _need(run: dict, k: int, name: str, p: dict) -> float:
    blk = run["blocks"].get(k)
    if blk is None:
        raise PinCapError(f"{run['deck']}: point {k} ({_describe(p)}) did not run; "
                          f"see {run['deck'].with_suffix('.err')}")
    if name not in blk or not math.isfinite(blk[name]):
        hint = [ln.strip() for ln in run["stderr"].splitlines() if name in ln.lower()][:2]
        raise PinCapError(f"{run['deck']}: point {k} ({_describe(p)}): no value {name}"
                          + (f" ({'; '.join(hint)})" if hint else "")
                          + f"; see {run['deck'].with_suffix('.log')}")
    return blk[name]


def _settle(run: dict, k: int, p: dict, ctx: dict) -> str:
    vdd, tol = ctx["vdd"], ctx["frac"] * ctx["vdd"]
    bad = []
    tm = run["timing"][k]
    for name, what, t in ((f"p{k}_v0", "rising ramp start", tm[0]), (f"p{k}_v1", "falling ramp start", tm[1]),
                          (f"p{k}_v2", "end of run", tm[2]), (f"p{k}_w0", "falling ramp start (from the DC state)", tm[0]),
                          (f"p{k}_w2", "end of the falling edge's hold", tm[4])):
        v = _need(run, k, name, p)
        if not (abs(v) <= tol or abs(v - vdd) <= tol):
            bad.append(f"v({p['out']}) = {v:.4g} V at the {what}, t = {t * 1e9:.4g} ns")
    return "; ".join(bad)


def _values(run: dict, k: int, p: dict, ctx: dict) -> dict:
    vdd = ctx["vdd"]
    g = [_need(run, k, f"p{k}_g{j}", p) for j in range(2)]
    h = [_need(run, k, f"p{k}_h{j}", p) for j in (0, 2)]
    qr, qf = _need(run, k, f"p{k}_qr", p), _need(run, k, f"p{k}_qf", p)
    r = {"rise_capacitance": (g[1] - g[0]) * 1e-3, "fall_capacitance": (h[0] - h[1]) * 1e-3,
         "rise_capacitance_integ": -qr / vdd * 1e12, "fall_capacitance_integ": qf / vdd * 1e12}
    for e in ("rise", "fall"):
        a, b = r[f"{e}_capacitance"], r[f"{e}_capacitance_integ"]
        if not (a > 0 and b > 0):
            raise PinCapError(f"{run['deck']}: point {k} ({_describe(p)}): {e}_capacitance "
                              f"{a:.6g} pF (integrator), {b:.6g} pF (meas integ): not positive")
        if abs(a - b) > max(QTOL * max(a, b), QTOL_ABS_PF):
            raise PinCapError(f"{run['deck']}: point {k} ({_describe(p)}): {e}_capacitance "
                              f"{a:.6g} pF from the integrator, {b:.6g} pF from meas integ")
    return r
