"""Leakage power of a cell on the independent ngspice path (checks/), by the energy balance.

From ucurve this module takes only the specification (ucurve.spec: [sim] gmin_s); the circuit, its
shift lines and the netlist reading (ucurve.kit.extract.parse_netlist) come from
checks.indep_deck, the guarded run and its checks from checks.indep_ngspice.  It shares no code
with the product's leakage path (ucurve.sim.spice, ucurve.sim.charz, ucurve/templates).

Leakage points: a DC operating point per (state, shift), with ngspice's gmin (the conductance it
puts across every pn junction) at spec [sim] gmin_s and its reltol at LEAK_RELTOL.  The leakage
returned is the sum over every device of its dissipation: each current BSIM4 reports of the device
(channel, junctions, impact ionisation, GIDL and GISL, gate currents) times the drop between the
circuit nodes of the terminals it flows between (device_terms).  The power the sources of the
power pins and of the inputs deliver (V * I, positive when the source delivers) is measured beside
it, and the two must close within CLOSE_REL or CLOSE_ABS_NW, or the call raises: a balance that
does not close means a current is not counted.  The sum equals the delivered power only when every
current and every source is counted (the currents into a node without a source add up to zero),
so a definition that leaves out a source, or counts ngspice's junction shunts as leakage, differs
from it.  The product's per-device parts come from 0 V sources in series with each terminal; this
route reads the model's own currents instead.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from checks.indep_deck import Circuit, IndepError, check_shift, fmt, param_ref
from checks.indep_ngspice import need_value, run_points
from ucurve import spec


# What BSIM4 reports of each device at the operating point (`@<device>[<name>]`): its currents, in
# the type convention (the signs of an n-type device; a p-type device's are the negatives of its
# physical ones), and its drain-source voltage, whose sign says which way its channel conducts.
DEV_PARAMS = ("id", "ibd", "ibs", "isub", "igidl", "igisl", "igs", "igd", "igb", "igcs", "igcd", "vds")
# The terms of a device's dissipation that are summed (device_terms).
TERMS = ("channel", "junction", "impact", "gidl", "gate")
# Closure of the balance: |device sum - delivered| <= max(CLOSE_REL * delivered, CLOSE_ABS_NW).
# Measured 2026-12-18 on the six cells written then (xor2_1, a21oi_1, nor3_2, inv_8, nand2_1, buf_1), every state, the 20 unseen shifts and the 16 corners of the
# model domain, with LEAK_RELTOL and spec gmin_s: at 125 C (0.0107 to 639 nW) worst 3.8e-5 relative,
# 4.1e-7 nW, at the least leaking states, and 4.2e-6 where more than 1 nW flows; at 25 C a state
# leaks as little as 1e-6 nW, and the worst difference was 9.4e-7 nW: a source current is resolved
# to about 1e-16 A (rounding in the solution: VPB reads 1e-16 A when no device draws any).  With
# BSIM4's internal voltages instead of the node voltages the balance missed by up to 5.1e-5 (the
# diffusion resistances rsh * nrd and rsh * nrs are outside them).  Both limits are far below the
# leakage_power bound (spec [bounds] indep_dc_rel).
CLOSE_REL = 1e-4
CLOSE_ABS_NW = 1e-5
# ngspice's reltol in the leakage deck: at its default (1e-3) the Newton iteration stops before the
# device currents agree with the source currents to CLOSE_REL (a21oi_1 at 125 C under an unseen
# shift: 1.6e-4; xor2_1 9.3e-5).
LEAK_RELTOL = 1e-4


def device_terms(v: dict, volts: dict, kind: str) -> dict:
    """One device's dissipation (W) at a DC operating point, by term: each current that BSIM4
    reports of the device times the drop between the circuit nodes of the two terminals it flows
    between.  v: DEV_PARAMS -> value; volts: {"d", "g", "s", "b"} -> the node voltage (V) at the
    device's drain, gate, source and body as the netlist connects them; kind "n" or "p".

    With dV(a, b) = t * (V(a) - V(b)), t = +1 for n and -1 for p (the type convention of the
    currents), and D, S the instance's drain and source swapped when vds < 0 (BSIM4 computes the
    channel in the frame where D is the terminal at the higher potential: `id` >= 0 flows from D
    to S, impact ionisation `isub` from D into the body):

    channel  id * dV(D, S)
    impact   isub * dV(D, b)
    junction ibd * dV(b, d) + ibs * dV(b, s)        (body to drain and to source; ngspice's gmin
                                                    across each junction is in these currents)
    gidl     igidl * dV(d, b) + igisl * dV(s, b)    (GIDL at the drain, GISL at the source)
    gate     (igs + igcs) * dV(g, s) + (igd + igcd) * dV(g, d) + igb * dV(g, b)

    The sum is the sum over the four terminals of V(terminal) * the current into it, so it also
    holds what the drain and source diffusion resistances dissipate.  The kit's cards have no gate
    current (igcmod = igbmod = 0), so the gate term's directions are not exercised; a wrong one
    would show as a balance that does not close."""
    if kind not in ("n", "p"):
        raise IndepError(f"device kind {kind!r}: want 'n' or 'p'")
    t = 1.0 if kind == "n" else -1.0

    def dv(a: str, b: str) -> float:
        return t * (volts[a] - volts[b])

    drain, source = ("d", "s") if v["vds"] >= 0 else ("s", "d")
    return {
        "channel": v["id"] * dv(drain, source),
        "junction": v["ibd"] * dv("b", "d") + v["ibs"] * dv("b", "s"),
        "impact": v["isub"] * dv(drain, "b"),
        "gidl": v["igidl"] * dv("d", "b") + v["igisl"] * dv("s", "b"),
        "gate": (v["igs"] + v["igcs"]) * dv("g", "s") + (v["igd"] + v["igcd"]) * dv("g", "d")
                + v["igb"] * dv("g", "b"),
    }


def leakage_key() -> dict:
    """What a leakage measurement of this module depends on besides the circuit, the temperature,
    the states and the shifts: for the key of a cached result (a result measured otherwise is not
    to be reused)."""
    return {"route": "energy balance: device terms at node voltages", "terms": list(TERMS),
            "gmin_s": leak_gmin_s(), "reltol": LEAK_RELTOL, "close_rel": CLOSE_REL, "close_abs_nw": CLOSE_ABS_NW}


def leak_gmin_s() -> float:
    """spec [sim] gmin_s: ngspice's gmin (S) in the leakage deck."""
    v = spec.load().get("sim", {}).get("gmin_s")
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not (math.isfinite(v) and v > 0):
        raise IndepError(f"spec.toml [sim] gmin_s = {v!r}: want a positive conductance in S")
    return float(v)


def measure_leakage(netlist_path, cell_name, ports, temp_c, states, shifts, workdir,
                    timeout_s: float | None = None) -> list[dict]:
    """Leakage per (state, shift), in nW, states outer and shifts inner, by the energy balance.

    Each item: dict(state=, shift=, leakage=, delivered=, parts=, terms=, devices=):
    * leakage: the sum over every device of its dissipation (device_terms, the terms of TERMS), from
      the currents and voltages BSIM4 reports of the device at the DC operating point;
    * delivered: the power the sources deliver (V * I, positive when the source delivers), the sum
      of parts = {pin: nW} over the sources of the power pins (VPWR, VPB) and of the inputs;
    * terms: {term: nW} summed over the devices; devices: {device: nW}.
    The two sums must close (CLOSE_REL, CLOSE_ABS_NW), or the call raises IndepError naming the
    deck, the state and the shift: a balance that does not close means a current is not counted.
    The deck sets ngspice's gmin to spec [sim] gmin_s and its reltol to LEAK_RELTOL.
    timeout_s: the wall-clock guard of the ngspice process (None: spec [sim] deck_wall_limit_s).
    """
    measure_leakage.last_info = None
    circ = Circuit(netlist_path, cell_name, ports, temp_c)
    states = [dict(s) for s in states]
    shifts = [check_shift(sh) for sh in shifts]
    if not states or not shifts:
        raise IndepError("measure_leakage: no states or no shifts")
    inputs = list(states[0])
    for st in states:
        if list(st) != inputs:
            raise IndepError(f"states name different pins: {inputs} and {list(st)}")
        for q, v in st.items():
            if q not in circ.signals:
                raise IndepError(f"state {st}: {q} is not a signal port of {circ.cell} ({circ.signals})")
            if v not in (0, 1):
                raise IndepError(f"state {st}: {q} = {v!r}, want 0 or 1")
    vdd = circ.vdd
    gmin = leak_gmin_s()
    body = circ.header(f"checks.indep_leak: {circ.cell} at {circ.temp:g} C")
    body += f".option gmin={fmt(gmin)} reltol={fmt(LEAK_RELTOL)}\n"
    body += "".join(f"vin_{q.lower()} {q} 0 dc 0\n" for q in inputs)
    sources = [(p, f"v_{p.lower()}") for p in circ.power] + [(q, f"vin_{q.lower()}") for q in inputs]
    terminals = [(d.d, d.g, d.s, d.b) for d in circ.nl.devices]
    nodes = sorted({n for ts in terminals for n in ts})
    for n in nodes:
        if re.search(r"[\s()\[\]]", n):
            raise IndepError(f"{circ.netlist}: node name {n!r} cannot go into a vector expression")
    ctrl, items = [], []
    last_dl: dict = {}
    issues = {"p": 0, "n": 0}
    for st in states:
        for sh in shifts:
            k = len(items)
            items.append((st, sh))
            lines = []
            for q in inputs:
                lines.append(f"alter @vin_{q.lower()}[dc] = {fmt(vdd * st[q])}")
            text, issued = circ.shift_lines(sh, last_dl)
            lines.append(text.rstrip("\n"))
            for kind, dl in issued.items():
                last_dl[kind] = dl
                issues[kind] += 1
            lines.append("op")
            lines.append("print " + " ".join(f"i({v})" for _, v in sources))
            # the voltage of every node a device terminal is on, and each device's currents
            lines += [f"let lv{j} = v({n if n in circ.ports else 'xdut.' + n})" for j, n in enumerate(nodes)]
            lines.append("print " + " ".join(f"lv{j}" for j in range(len(nodes))))
            for i, d in enumerate(circ.devs):
                lines += [f"let lk{i}_{q} = {param_ref(d.path, q)}" for q in DEV_PARAMS]
                lines.append("print " + " ".join(f"lk{i}_{q}" for q in DEV_PARAMS))
            ctrl.append((k, "\n".join(lines) + "\n"))
    run = run_points(circ, Path(workdir), "leak", body, ctrl, f"{circ.cell} leakage", issues, timeout_s)
    out = []
    worst = 0.0
    for k, (st, sh) in enumerate(items):
        what = f"state {st} shift {sh}"
        parts = {}
        for pin, v in sources:
            i = need_value(run, k, f"i({v})", what)
            volts = vdd if pin in circ.power else vdd * st[pin]
            parts[pin] = -volts * i * 1e9 if volts else 0.0
        delivered = sum(parts.values())
        terms = {t: 0.0 for t in TERMS}
        devices = {}
        volt = {n: need_value(run, k, f"lv{j}", f"{what}, node {n}") for j, n in enumerate(nodes)}
        for i, d in enumerate(circ.devs):
            v = {q: need_value(run, k, f"lk{i}_{q}", f"{what}, device {d.name}") for q in DEV_PARAMS}
            dt = device_terms(v, dict(zip("dgsb", (volt[n] for n in terminals[i]))), d.kind)
            for t in TERMS:
                terms[t] += dt[t] * 1e9
            devices[d.name] = sum(dt[t] for t in TERMS) * 1e9
        leak = sum(devices.values())
        diff = leak - delivered
        if not (math.isfinite(leak) and math.isfinite(delivered)) or \
                abs(diff) > max(CLOSE_REL * abs(delivered), CLOSE_ABS_NW):
            raise IndepError(
                f"{run.deck}: {what}: the energy balance does not close: device dissipation "
                f"{leak:.9g} nW (" + ", ".join(f"{t} {x:.6g}" for t, x in terms.items()) + "), power "
                f"delivered by the sources {delivered:.9g} nW (" + ", ".join(f"{p} {x:.6g}" for p, x in parts.items())
                + f"), difference {diff:.3g} nW beyond max({CLOSE_REL:g} relative, {CLOSE_ABS_NW:g} nW): "
                f"a current is not counted; see {run.deck.with_suffix('.log')}")
        if delivered:
            worst = max(worst, abs(diff / delivered))
        out.append({"state": st, "shift": sh, "leakage": leak, "delivered": delivered, "parts": parts,
                    "terms": terms, "devices": devices})
    measure_leakage.last_info = {"deck": str(run.deck), "points": len(items), "seconds": run.seconds,
                                 "load_seconds": run.load_seconds, "nominal_delvto": run.nominal,
                                 "bins": run.bins, "probe_leff": run.probe, "gmin_s": gmin,
                                 "reltol": LEAK_RELTOL, "worst_closure_rel": worst}
    return out


measure_leakage.last_info = None
