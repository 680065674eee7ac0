"""The timed path's transistor chain on the independent ngspice path (checks/).

The deck is written here as plain text; it shares no code with the product's deck path
(ucurve.sim.spice, ucurve.sim.shifts, ucurve.kit.models, ucurve.sim.charz, ucurve/templates).  From ucurve this
module takes only the specification (ucurve.spec: step, settle fraction); from the independent
path's own package: from checks.indep_deck its circuit (Circuit: each netlist read by
ucurve.kit.extract.parse_netlist, the kit's model files read by kit_model, the devices of every
instance of every cell, the deck's header, the prologue with each device's kit delvto and the bin
probe, the shift lines), the shift form (the {"p": (dvth V, dl m), "n": (...)} of sigma_to_si) and
the control lines of a transient run again with a smaller step when it stops early
(tran_with_retries); from checks.indep_ngspice its runner of one ngspice process (run_points: the
wall-clock and output guards of run_guarded, the exit status, the kit delvto read, the bin probe
and the "no such device or model name" answers checked); from checks.indep_arcs the settle
retries (RETRIES, HOLD_GROWTH) and the check of the thresholds.

The circuit (measure_path): a list of stages, each an extracted cell given by its netlist, its
.subckt name, its path pin, its output pin and its side pins with a value 0 or 1 each; the stages'
cells may differ.  Each distinct netlist is included once.  Stage k is the instance xs<k> of its
own .subckt: its path pin on node c<k>, its output on node c<k+1>, which is the path pin of stage
k+1; c0 is the input and the last output, c<n>, carries the load.  Each side pin of stage k is on
a node s<k>_<pin> of its own (the pin in lower case), held by a DC source vs<k>_<pin> at value * vdd; the power pins of
the specification at vdd, the ground pins at 0.  Every signal port of a stage's .subckt must be
exactly one of its path pin, its output pin and its side pins, or the call refuses naming the
stage and the port.  ucurve.signoff.chain calls measure_path for both timed paths (the six-xor2 chain
and the user's path).  measure_chain, the chain of one cell with one side pin per stage, builds
that list of stages and calls measure_path; the tests of this module use it.

Shift of every device of every instance (one point per shift, all in one ngspice process, which
loads the kit's models and the netlists once): `alter @m.xs<k>.<device>.<M line>[delvto]` = that
device's own kit delvto, read on the loaded circuit before any point, plus dvth for NMOS, minus
dvth for PMOS (dvth is the change of |Vth|, positive = higher threshold); `altermod
xs<k>.<device>:<model base>.<bin> xl = dl` for every bin index of the device's model base, of which
only the bin the device uses exists in its scope.  Bin probe at the start of the deck, as
checks.indep_deck writes it, on every device of every instance: leff read at an operating point,
xl set to probe_xl(bin) on every bin, leff read again, xl put back to 0; each device's leff must
move by the probe of exactly one bin (within PROBE_REL), every other bin of the device must have
answered "no such device or model name", and the number of those answers must be one per other
bin per xl issue, or the call raises.

Stimulus: for each point two transients, one per input edge, each starting from the DC operating
point of its starting input level (input low for the rising edge, high for the falling edge): the
input holds until t0 = 0.1 ns, makes one linear ramp whose lo-hi threshold time is the input
transition (full ramp = slew / (slew_hi - slew_lo)) and holds.  Which way each stage's output moves
is read from the deck, not given: every node of the chain must be within settle_frac * vdd of a
rail at t0 (the operating point before the edge; else the call raises) and of the other rail at
the end of the hold (after it).  A point with a node that is not at a rail at the end, or still at
its first rail (not changed, or not yet), is run again in a fresh process with a four times longer
hold, twice at most, and then raises naming the node.  Each
node's first crossings of the delay threshold after t0 are measured in both directions; the one of
the found direction must exist and the other must not (a node that crosses both ways is not one
clean edge and raises).  Stage k's delay is the crossing of c<k+1> less the crossing of c<k>; its
output slew is the time between its output's slew_lo and slew_hi crossings in the found direction.
The path delay (input crossing to the last output's) is measured once more in ngspice by
trig/targ (cross=1) and the stage delays must add up to it within SUM_TOL_NS.

Limits by count: a transient that stops early is run again with half and a quarter of its largest
step (the end time reached is checked); an unsettled point is run again twice at most.  Guards
(checks.indep_ngspice.run_guarded): every ngspice process is killed after the specification's
[sim] deck_wall_limit_s (or the limit passed), or when it prints more than [sim]
deck_output_limit_mib, and the call raises naming the deck.  Any value that cannot be read raises
an error that names the deck and the point.
"""
from __future__ import annotations

import math
import os
import re
import shutil
from pathlib import Path

from checks import indep_ngspice
from checks.indep_arcs import HOLD_GROWTH, RETRIES, check_thresholds
from checks.indep_deck import TMAX_STEPS, Circuit, IndepError, check_shift, fmt, tran_with_retries
from ucurve import spec


class ChainDeckError(IndepError):
    pass


EDGES = ("rise", "fall")
T0_S = 0.1e-9           # the input holds its starting level until t0
SUM_TOL_NS = 1e-5       # stage delays against ngspice's own path measurement (10 printed digits)


def wall_limit_s() -> float:
    """spec.toml [sim] deck_wall_limit_s: the wall-clock guard of one ngspice process."""
    return indep_ngspice.wall_limit_s(None, ChainDeckError)


# ---------------------------------------------------------------------------------------------
# the chain circuit

STAGE_KEYS = ("netlist", "cell", "pin", "out", "sides")
_STAGE = ("a dict of netlist (the extracted .spice), cell (the .subckt name), pin (the path pin), out "
          "(the output pin), sides ({side pin: 0 or 1}) and, if given, ports (the .subckt's ports)")


def _name(x, what: str, k: int) -> str:
    if not isinstance(x, str) or not x or re.search(r"[\s=()\[\]]", x):
        raise ChainDeckError(f"stage {k}: {what} {x!r}: want a pin or cell name")
    return x


def _check_stages(stages) -> list[dict]:
    """The stages' form, before any netlist is read: a non-empty list of dicts with the keys of
    STAGE_KEYS (and ports, optionally), names that are strings, the path and output pins two
    different pins, and sides a dict of side pins other than those two, each 0 or 1 (not a bool)."""
    if isinstance(stages, (str, bytes, dict)) or not isinstance(stages, (list, tuple)):
        raise ChainDeckError(f"stages {stages!r}: want a list of stages, each {_STAGE}")
    if not stages:
        raise ChainDeckError("the path has no stage")
    out = []
    for k, st in enumerate(stages):
        if not isinstance(st, dict):
            raise ChainDeckError(f"stage {k}: {st!r} is not {_STAGE}")
        missing = [q for q in STAGE_KEYS if q not in st]
        if missing:
            raise ChainDeckError(f"stage {k}: no {', '.join(missing)}; a stage is {_STAGE}")
        extra = sorted(str(q) for q in st if q not in STAGE_KEYS + ("ports",))
        if extra:
            raise ChainDeckError(f"stage {k}: unknown keys {extra}; a stage is {_STAGE}")
        net = st["netlist"]
        if not isinstance(net, (str, os.PathLike)) or not str(net):
            raise ChainDeckError(f"stage {k}: netlist {net!r}: want the path of the extracted .spice")
        cell = _name(st["cell"], "cell", k)
        pin, out_pin = _name(st["pin"], "path pin", k), _name(st["out"], "output pin", k)
        if pin == out_pin:
            raise ChainDeckError(f"stage {k}: path pin and output pin are both {pin}")
        sides = st["sides"]
        if not isinstance(sides, dict):
            raise ChainDeckError(f"stage {k}: sides {sides!r}: want {{side pin: 0 or 1}}")
        for q, v in sides.items():
            _name(q, "side pin", k)
            if q in (pin, out_pin):
                raise ChainDeckError(f"stage {k}: side pin {q} is the stage's "
                                     f"{'path' if q == pin else 'output'} pin")
            if isinstance(v, bool) or v not in (0, 1):
                raise ChainDeckError(f"stage {k}: side value {v!r} on {q}: want 0 or 1")
        out.append({"netlist": Path(net), "cell": cell, "pin": pin, "out": out_pin,
                    "sides": {q: int(v) for q, v in sides.items()}, "ports": st.get("ports")})
    return out


class _Path(Circuit):
    """The path's deck: checks.indep_deck's circuit with one instance xs<k> per stage k, of the stage's
    own .subckt (devices named xs<k>.<device>, stage by stage), each refusal a ChainDeckError."""

    def __init__(self, stages, temp_c: float):
        sts = _check_stages(stages)
        if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)) or not math.isfinite(temp_c):
            raise ChainDeckError(f"temperature {temp_c!r}: want a finite number of degrees C")
        self.cells = []                  # each stage's cell, read as a circuit of its own
        for k, st in enumerate(sts):
            try:
                if k == 0:
                    super().__init__(st["netlist"], st["cell"], st["ports"], temp_c, ["xs0"], ChainDeckError)
                    c = self
                else:
                    c = self.add_instances(st["netlist"], st["cell"], [f"xs{k}"], st["ports"])
            except RuntimeError as e:    # the circuit's refusals, the netlist reader's, the kit's models
                raise ChainDeckError(f"stage {k}: {e}") from None
            pins = [("path pin", st["pin"]), ("output pin", st["out"])] + [("side pin", q) for q in st["sides"]]
            for what, q in pins:
                if q not in c.signals:
                    raise ChainDeckError(f"stage {k}: {what} {q!r} is not a signal port of {c.cell} "
                                         f"({c.signals}; {c.netlist})")
            rest = [q for q in c.signals if q not in (st["pin"], st["out"]) and q not in st["sides"]]
            if rest:
                raise ChainDeckError(f"stage {k}: signal ports {rest} of {c.cell} would have no value: each "
                                     "signal port must be the path pin, the output pin or a side pin")
            self.cells.append(c)
        self.stages = sts
        self.n = len(sts)
        # the narrower summed device width (um) on the last output: the first guess of the hold
        self.w_out_um = self.cells[-1].out_width(sts[-1]["out"])

    def node(self, j: int) -> str:
        """c0 = the path's input, c<k+1> = stage k's output."""
        return f"c{j}"

    @staticmethod
    def side_node(k: int, q: str) -> str:
        return f"s{k}_{q.lower()}"

    @staticmethod
    def side_source(k: int, q: str) -> str:
        # "vs" + the stage's number + "_" + the pin: the digits before the first "_" name the stage
        return f"vs{k}_{q.lower()}"

    def describe(self) -> str:
        cells = [c.cell for c in self.cells]
        return f"{self.n} x {cells[0]}" if len(set(cells)) == 1 else " -> ".join(cells)

    def body(self, title: str) -> str:
        lines = []
        for k, (st, c) in enumerate(zip(self.stages, self.cells)):
            conn = {st["pin"]: self.node(k), st["out"]: self.node(k + 1)}
            conn.update({q: self.side_node(k, q) for q in st["sides"]})
            lines.append(f"xs{k} " + " ".join(conn.get(q, q) for q in c.ports) + f" {c.cell}")
            lines += [f"{self.side_source(k, q)} {self.side_node(k, q)} 0 dc {fmt(self.vdd * st['sides'][q])}"
                      for q in c.ports if q in st["sides"]]
        return (self.header(title, lines)
                + f"vin {self.node(0)} 0 pwl(0 0 1n 0)\ncload {self.node(self.n)} 0 1f\n")


def run_guarded(deck: Path, limit_s: float) -> tuple[int, str, str, float]:
    """ngspice -b on deck (in its folder) under checks.indep_ngspice.run_guarded (its expiry raises
    ChainDeckError naming the deck); (exit code, stdout, stderr, seconds)."""
    exe = shutil.which("ngspice")
    if not exe:
        raise ChainDeckError("ngspice is not on PATH")
    deck = Path(deck)
    log, err = deck.with_suffix(".log"), deck.with_suffix(".err")
    rc, seconds = indep_ngspice.run_guarded([exe, "-b", deck.name], deck.parent, log, err, limit_s, str(deck),
                                            error=ChainDeckError)
    return rc, log.read_text(errors="replace"), err.read_text(errors="replace"), seconds


# ---------------------------------------------------------------------------------------------
# the measurement

def _number(x, what: str, positive: bool, zero_ok: bool = False) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ChainDeckError(f"{what} = {x!r}: not a finite number")
    if positive and not (x > 0 or (zero_ok and x == 0)):
        raise ChainDeckError(f"{what} = {x!r}: want a {'non-negative' if zero_ok else 'positive'} value")
    return float(x)


def _shift(sh, i: int) -> dict:
    if not isinstance(sh, dict):
        raise ChainDeckError(f"shift {i} = {sh!r}: want {{'p': (dvth V, dl m), 'n': (...)}}")
    out = check_shift(sh)
    for k, v in out.items():
        for x in v:
            if not math.isfinite(x):
                raise ChainDeckError(f"shift {i}: {k} = {v}: not finite")
    return out


def _hold_s(ch: _Path, tr_s: float, load_pf: float) -> float:
    """First guess of the time the chain needs after the input ramp (s): 0.5 ns, two ramps, 0.2 ns
    a stage and four time constants of the load with 25 kOhm*um over the narrower summed device
    width on the last stage's output.  A guess that is too short is caught by the settle check."""
    return 0.5e-9 + 2.0 * tr_s + 0.2e-9 * ch.n + 4.0 * (25e3 / ch.w_out_um) * load_pf * 1e-12


def measure_path(stages, slew_ns: float, load_pf: float, temp_c: float, shifts: list, workdir,
                 thresholds: dict, wall_limit: float | None = None) -> list[dict]:
    """Path and stage delays of a path of stages for each shift, in order.

    stages: [{"netlist": the extracted .spice, "cell": the .subckt name, "pin": the path pin,
    "out": the output pin, "sides": {side pin: 0 or 1}}, ...], stage 0 first; a stage may also
    give "ports", the .subckt's ports in order, which must be the netlist's.  Each stage's output
    drives the next stage's path pin; every signal port of a stage must be its path pin, its
    output pin or one of its side pins.  slew_ns: the input transition between the slew
    thresholds; load_pf: on the last output; shifts: [{"p": (dvth V, dl m), "n": (...)}], applied
    to every device of every stage; thresholds: dict(delay=, slew_lo=, slew_hi=) as fractions of
    vdd; wall_limit: seconds per ngspice process (default spec [sim] deck_wall_limit_s).

    Returns per shift {"shift", "hold_ns", "rise": {...}, "fall": {...}}, keyed by the input edge:
    path_ns (input to last output at the delay threshold, ns), stage_ns (each stage), slew_ns (each
    stage's output slew between the slew thresholds), out_edges (each stage's output edge, as the
    deck found it) and path_meas_ns (ngspice's own trig/targ path measurement).  last_info:
    {"runs": [one per ngspice process], "bins", "nominal_delvto"}."""
    measure_path.last_info = None
    limit = wall_limit_s() if wall_limit is None else _number(wall_limit, "wall-clock limit (s)", True)
    ch = _Path(stages, temp_c)
    th = check_thresholds(thresholds, ChainDeckError)
    slew = _number(slew_ns, "input transition (ns)", True)
    load = _number(load_pf, "load (pF)", True, zero_ok=True)
    if not isinstance(shifts, (list, tuple)) or not shifts:
        raise ChainDeckError(f"shifts {shifts!r}: want a non-empty list")
    shs = [_shift(sh, i) for i, sh in enumerate(shifts)]
    tr_s = slew * 1e-9 / (th["hi"] - th["lo"])          # full 0-100 % ramp
    holds = [_hold_s(ch, tr_s, load)] * len(shs)
    results: dict = {}
    todo = list(range(len(shs)))
    info = {"runs": []}
    measure_path.last_info = info
    for attempt in range(RETRIES + 1):
        stem = "chain" if attempt == 0 else f"chain_retry{attempt}"
        run, vals, unsettled = _chain_run(ch, Path(workdir), stem, shs, todo, holds, th, tr_s, load, limit)
        info["runs"].append({"deck": str(run.deck), "points": len(todo), "seconds": run.seconds,
                             "tran_retries": run.tran_retries, "unsettled": sorted(unsettled)})
        if "bins" in info and info["bins"] != run.bins:
            raise ChainDeckError(f"{run.deck}: bin probe found other bins than the first run")
        info["bins"], info["nominal_delvto"] = run.bins, run.nominal
        for k in todo:
            if k not in unsettled:
                results[k] = dict(vals[k], shift=shs[k], hold_ns=holds[k] * 1e9)
        if not unsettled:
            break
        if attempt == RETRIES:
            k = min(unsettled)
            raise ChainDeckError(f"{run.deck}: point {k} (shift {shs[k]}): {unsettled[k]}, hold "
                                 f"{holds[k] * 1e9:.4g} ns after {RETRIES} longer runs")
        for k in unsettled:
            holds[k] *= HOLD_GROWTH
        todo = sorted(unsettled)
    return [results[k] for k in range(len(shs))]


measure_path.last_info = None


def measure_chain(netlist_path, cell_name: str, ports, path_pin: str, side_pin: str, out_pin: str,
                  side_values, slew_ns: float, load_pf: float, temp_c: float, shifts: list, workdir,
                  thresholds: dict, length: int | None = None, wall_limit: float | None = None) -> list[dict]:
    """measure_path on a chain of one cell: one stage per side value, each on the cell of
    netlist_path/cell_name (ports: None, or the .subckt's ports, which must be the netlist's) with
    path_pin on the path, out_pin its output and side_pin its one side pin at side_values[k];
    length, when given, must be the number of side values.  Returns what measure_path returns;
    last_info is measure_path's."""
    measure_chain.last_info = None
    if isinstance(side_values, (str, bytes, dict)) or not hasattr(side_values, "__len__"):
        raise ChainDeckError(f"side values {side_values!r}: want one 0 or 1 per stage")
    sides = list(side_values)
    if not sides:
        raise ChainDeckError("the chain has no stage")
    if length is not None and (isinstance(length, bool) or length != len(sides)):
        raise ChainDeckError(f"length {length!r} given, {len(sides)} side values")
    if len({path_pin, side_pin, out_pin}) != 3:
        raise ChainDeckError(f"path pin {path_pin}, side pin {side_pin} and output pin {out_pin} must be "
                             "three different ports")
    stage = {"netlist": netlist_path, "cell": cell_name, "pin": path_pin, "out": out_pin}
    if ports is not None:
        stage["ports"] = ports
    stages = [dict(stage, sides={side_pin: v}) for v in sides]
    try:
        return measure_path(stages, slew_ns, load_pf, temp_c, shifts, workdir, thresholds, wall_limit=wall_limit)
    finally:
        measure_chain.last_info = measure_path.last_info


measure_chain.last_info = None


def _chain_run(ch: _Path, workdir: Path, stem: str, shs, todo, holds, th, tr_s, load, limit):
    s = spec.load()
    step = float(s["sim"]["tran_step_ps"]) * 1e-12
    frac = float(s["sim"]["settle_frac"])
    vdd = ch.vdd
    vmid, lo, hi = th["delay"] * vdd, th["lo"] * vdd, th["hi"] * vdd
    big = min(max(tr_s / 50.0, step), 10.0 * step)       # largest step: 2 % of the input ramp
    last = ch.n
    points, last_dl, issues, timing = [], {}, {"p": 0, "n": 0}, {}
    for k in todo:
        t0 = T0_S
        tstop = t0 + tr_s + holds[k]
        timing[k] = tstop
        sh, issued = ch.shift_lines(shs[k], last_dl)
        lines = [sh.rstrip("\n")]
        for kind, dl in issued.items():
            last_dl[kind] = dl
            issues[kind] += 1
        lines.append(f"alter @cload[capacitance] = {fmt(load * 1e-12)}")
        for tag, (v0, v1) in (("r", (0.0, vdd)), ("f", (vdd, 0.0))):
            n = f"p{k}{tag}"
            lines.append(f"alter @vin[pwl] = [ 0 {fmt(v0)} {fmt(t0)} {fmt(v0)} {fmt(t0 + tr_s)} {fmt(v1)} "
                         f"{fmt(tstop)} {fmt(v1)} ]")
            lines += tran_with_retries(n, k, step, tstop, big)
            for j in range(last + 1):
                v = f"v({ch.node(j)})"
                lines += [f"meas tran {n}_a{j} find {v} at={fmt(t0)}",
                          f"meas tran {n}_b{j} find {v} at={fmt(tstop - step)}",
                          f"meas tran {n}_mr{j} when {v}={fmt(vmid)} rise=1 td={fmt(t0)}",
                          f"meas tran {n}_mf{j} when {v}={fmt(vmid)} fall=1 td={fmt(t0)}"]
                if j > 0:
                    lines += [f"meas tran {n}_lr{j} when {v}={fmt(lo)} rise=1 td={fmt(t0)}",
                              f"meas tran {n}_hr{j} when {v}={fmt(hi)} rise=1 td={fmt(t0)}",
                              f"meas tran {n}_hf{j} when {v}={fmt(hi)} fall=1 td={fmt(t0)}",
                              f"meas tran {n}_lf{j} when {v}={fmt(lo)} fall=1 td={fmt(t0)}"]
            lines.append(f"meas tran {n}_path trig v({ch.node(0)}) val={fmt(vmid)} cross=1 td={fmt(t0)} "
                         f"targ v({ch.node(last)}) val={fmt(vmid)} cross=1 td={fmt(t0)}")
            lines.append("destroy all")
        points.append((k, "\n".join(lines) + "\n"))
    run = indep_ngspice.run_points(ch, workdir, stem, ch.body(f"checks.indep_chain: {ch.describe()} at {ch.temp:g} C"),
                     points, f"{ch.describe()} chain ({stem})", issues, limit)
    vals, unsettled = {}, {}
    for k in todo:
        blk = run.blocks.get(k, {})

        def need(name: str) -> float:
            if name not in blk:
                hint = [ln.strip() for ln in run.stderr.splitlines() if name in ln.lower()][:2]
                raise ChainDeckError(f"{run.deck}: point {k}: no value {name}"
                                     + (f" ({'; '.join(hint)})" if hint else "")
                                     + f"; see {run.deck.with_suffix('.log')}")
            return blk[name]

        out, bad = {}, []
        for tag, edge in (("r", "rise"), ("f", "fall")):
            n = f"p{k}{tag}"
            end = need(f"{n}_end")
            if end < timing[k] * (1 - 1e-6):
                raise ChainDeckError(f"{run.deck}: point {k}: the {edge} transient stopped at {end * 1e9:.4g} ns "
                                     f"of {timing[k] * 1e9:.4g} ns with the largest step down to "
                                     f"{big * TMAX_STEPS[-1]:g} s")
            edges, cross = [], []
            for j in range(last + 1):
                a, b = need(f"{n}_a{j}"), need(f"{n}_b{j}")
                where = "the input" if j == 0 else f"the output of stage {j - 1}"
                rail_a = _rail(a, vdd, frac)
                if rail_a is None:
                    raise ChainDeckError(f"{run.deck}: point {k}, {edge} input: {where} ({ch.node(j)}) at "
                                         f"{a:.4g} V at the operating point before the edge: not within "
                                         f"{frac:g} * vdd of a rail")
                rail_b = _rail(b, vdd, frac)
                if rail_b is None or rail_b == rail_a:
                    # not at a rail, or not (yet) changed: run again with a longer hold
                    bad.append(f"{edge} input: {where} ({ch.node(j)}) at {a:.4g} V before the edge and "
                               f"{b:.4g} V at the end of the hold" + (" (it did not change)" if rail_b == rail_a
                                                                      else " (not at a rail)"))
                    continue
                e = "rise" if rail_b > rail_a else "fall"
                if j == 0 and e != edge:
                    raise ChainDeckError(f"{run.deck}: point {k}: the input makes a {e} edge, not a {edge} edge")
                want, other = (f"{n}_mr{j}", f"{n}_mf{j}") if e == "rise" else (f"{n}_mf{j}", f"{n}_mr{j}")
                if other in blk:
                    raise ChainDeckError(f"{run.deck}: point {k}, {edge} input: {where} ({ch.node(j)}) makes a "
                                         f"{e} edge but also crosses {vmid:g} V the other way: not one clean edge")
                cross.append(need(want))
                if j > 0:
                    edges.append(e)
            if bad:
                continue
            stage = [(cross[j + 1] - cross[j]) * 1e9 for j in range(last)]
            slews = []
            for j in range(1, last + 1):
                if edges[j - 1] == "rise":
                    t = need(f"{n}_hr{j}") - need(f"{n}_lr{j}")
                else:
                    t = need(f"{n}_lf{j}") - need(f"{n}_hf{j}")
                if not t > 0:
                    raise ChainDeckError(f"{run.deck}: point {k}, {edge} input: output slew of stage {j - 1} = "
                                         f"{t * 1e9:g} ns")
                slews.append(t * 1e9)
            path = (cross[last] - cross[0]) * 1e9
            meas = need(f"{n}_path") * 1e9
            if abs(sum(stage) - meas) > SUM_TOL_NS:
                raise ChainDeckError(f"{run.deck}: point {k}, {edge} input: stage delays add up to "
                                     f"{sum(stage):.6f} ns, ngspice's path measurement is {meas:.6f} ns")
            if not path > 0:
                raise ChainDeckError(f"{run.deck}: point {k}, {edge} input: path delay {path:g} ns")
            out[edge] = {"path_ns": path, "stage_ns": stage, "slew_ns": slews, "out_edges": edges,
                         "path_meas_ns": meas}
        if bad:
            unsettled[k] = "; ".join(bad) + f" (each node must end within {frac:g} * vdd of the other rail)"
        else:
            vals[k] = out
    return run, vals, unsettled


def _rail(v: float, vdd: float, frac: float):
    """0 or 1 when v is within frac * vdd of ground or of vdd, else None."""
    if abs(v) <= frac * vdd:
        return 0
    if abs(v - vdd) <= frac * vdd:
        return 1
    return None
