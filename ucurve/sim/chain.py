"""The user's chain of cells (spec.toml [user_chain]) in ngspice at a list of device shifts: the
product's own simulation of the path's delay over the shift axes.

The circuit (templates bench_chain.sp): stage k is the instance Xs<k> of its cell's extracted
subckt (ucurve.kit.extract, into run_dir/extract/<cell>/<cell>.spice; one .include per distinct
netlist), its path pin on node `in` (stage 0) or on the previous stage's output, its output on the
next stage's path pin, the last output `out` loaded with [chain] load_pf; every side input on a DC
source at vdd or 0 by its value in [user_chain]; the supplies at their rails.

Shifts: each shift (sigma units) is checked against the model domain (shifts.check) before
anything is extracted, written or run.  The bin and the kit's delvto of every device of every
instance are read by the product's discovery (shifts.discovery_prologue / read_discovery, on the
device refs of models.device_refs(netlist, "Xs<k>")) in a separate one-point job of the same chain
at the specification's [devices] vth_temperature, which is where charz.prepare runs its discovery;
each point then puts every device of every instance at its shift with shifts.lines (alter delvto,
altermod xl of the discovered bin), sigma converted with the product's nominal |Vth|.

Per shift, two transients (templates point_chain.sp), one per input edge, each from the DC
operating point of its starting input level (input low for the rising edge, high for the falling
one), `destroy all` after each: the input holds until T1_S, then one linear ramp whose time
between the kit's slew thresholds (charz.thresholds) is [chain] input_transition_ns.  Measured by
ngspice `meas`: each node's first crossing of the kit's delay threshold in the direction that the
cells' functions give it, the path delay from the input's crossing to the last output's (trig/targ),
the last output's slew between the slew thresholds, and each stage output's level at T1_S (it must
be within [sim] settle_frac * vdd of its starting rail) and just before the end (within the same of
its final rail).  Stage delays are the differences of consecutive crossings and must add up to the
path measurement within SUM_TOL_NS.  A point whose outputs have not settled runs again with a hold
charz.HOLD_RETRIES times longer (4x, then 16x), and raises if it still has not.  A deck whose
output holds ngspice's "no such device or model name" (an alter or altermod that changed nothing)
raises, naming the deck.

The shifts are split over the workers by spice.run_jobs (a deck per share, each ngspice process
loading the circuit once and running its points with alter/altermod, one thread each).
"""
from __future__ import annotations

import json
import math
import re
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from .. import spec
from ..kit import cells as cellmod
from ..kit import extract, models
from . import charz, shifts, spice, vth
from .spice import fmt

FORMAT = "ucurve chain_shifts 1"
EDGES = ("rise", "fall")
T1_S = 0.05e-9            # the input holds its starting level until t1 (as charz.arc_block)
SUM_TOL_NS = 1e-5         # stage delays against ngspice's own trig/targ path measurement
# The hold after the input ramp: HOLD_BASE_S (charz.arc_block's 0.5 ns), HOLD_STAGE_S per stage and
# charz.arc_block's 60 ns per pF of the last load: 2.3 ns for the user's chain.  Measured 2026-12-19
# at 125 C: the slowest corner of the grid (every axis at +3 sigma) has its last output cross 1.91 ns
# after the input, slew 0.10 ns, and had not settled with a 2.0 ns hold.  Too short a hold is caught
# by the settle check and run again longer (charz.HOLD_RETRIES).
HOLD_BASE_S = 0.5e-9
HOLD_STAGE_S = 0.25e-9
HOLD_LOAD_S_PER_PF = 60e-9
# The cost of one chain point in spice.run_jobs' units (an ordinary point, about 0.2 s): measured
# 2026-12-19 (16 grid points on 1 and on 2 workers, the models then loaded by .lib), loading the
# chain about 6 s, a point (two transients with the 2.3 ns hold) about 3.2 s
POINT_COST = 16.0


class ChainError(RuntimeError):
    pass


class NotSettled(ChainError):
    pass


# ---------------------------------------------------------------- the chain of the specification

def user_stages() -> list[dict]:
    """The stages of spec.toml [user_chain]: [{cell, pin, sides, out, function}], each checked
    against the kit's cell (its pins and function): the side values must cover the cell's other
    inputs and let the path pin toggle the output."""
    u = spec.load().get("user_chain")
    if not isinstance(u, dict) or not isinstance(u.get("stages"), list) or not u["stages"]:
        raise ChainError("spec.toml [user_chain] has no stages")
    out = []
    for k, st in enumerate(u["stages"]):
        if not isinstance(st, dict) or set(st) != {"cell", "pin", "sides"}:
            raise ChainError(f"spec.toml [user_chain] stage {k}: {st!r}: want cell, pin and sides")
        cell = cellmod.load_cell(st["cell"])
        pin, sides = st["pin"], st["sides"]
        if pin not in cell.inputs:
            raise ChainError(f"[user_chain] stage {k}: {pin!r} is not an input of {st['cell']} ({cell.inputs})")
        if not isinstance(sides, dict):
            raise ChainError(f"[user_chain] stage {k}: sides {sides!r}: want {{pin: 0 or 1}}")
        others = [p for p in cell.inputs if p != pin]
        if sorted(sides) != sorted(others):
            raise ChainError(f"[user_chain] stage {k} ({st['cell']} {pin}): side inputs {sorted(sides)}, the "
                             f"cell's other inputs are {others}")
        for p, v in sides.items():
            if isinstance(v, bool) or v not in (0, 1):
                raise ChainError(f"[user_chain] stage {k}: side input {p} = {v!r}, want 0 or 1")
        sides = {p: int(sides[p]) for p in others}
        if cellmod.eval_function(cell.function, {**sides, pin: 0}) == cellmod.eval_function(cell.function,
                                                                                          {**sides, pin: 1}):
            raise ChainError(f"[user_chain] stage {k}: {st['cell']} {pin} with {sides} does not toggle {cell.output}")
        out.append({"cell": st["cell"], "pin": pin, "sides": sides, "out": cell.output,
                    "function": cell.function})
    return out


def node(j: int, n: int) -> str:
    """Node j of a chain of n stages: `in` (j = 0), stage j-1's output c<j>, the last output `out`."""
    return "in" if j == 0 else ("out" if j == n else f"c{j}")


def levels(stages: list[dict], x0: int) -> list[int]:
    """The logic level of each node (input first) with the input at x0, by the cells' functions."""
    lv = [int(x0)]
    for st in stages:
        lv.append(cellmod.eval_function(st["function"], {**st["sides"], st["pin"]: lv[-1]}))
    return lv


@dataclass
class Chain:
    stages: list            # user_stages() with "netlist" (path) and "subckt" added
    nets: list              # extract.Netlist of each stage
    devs: list              # models.DeviceRef of every device of every instance, stage by stage
    nominal: dict | None = None     # read_discovery's {device path: (delvto, xl)}


def build(run_dir: Path, stages: list[dict]) -> Chain:
    """Extract each distinct cell of the chain into run_dir/extract (ucurve.kit.extract) and make
    the device refs of every instance Xs<k>."""
    nets_by_cell: dict = {}
    for st in stages:
        if st["cell"] not in nets_by_cell:
            nets_by_cell[st["cell"]] = extract.extract_cell(st["cell"], run_dir)
    nets, devs, out = [], [], []
    for k, st in enumerate(stages):
        net = nets_by_cell[st["cell"]]
        nets.append(net)
        devs += models.device_refs(net, f"Xs{k}")
        out.append(dict(st, netlist=str(Path(net.path).resolve()), subckt=net.cell, instance=f"Xs{k}"))
    return Chain(out, nets, devs)


def body(ch: Chain, temp: float, load_pf: float, title: str) -> str:
    vdd = float(spec.load()["supply"]["vdd"])
    n = len(ch.stages)
    paths = []
    for net in ch.nets:
        p = Path(net.path).resolve()
        if p not in paths:
            paths.append(p)
    inst, srcs = [], []
    for k, (st, net) in enumerate(zip(ch.stages, ch.nets)):
        nodes = {st["pin"]: node(k, n), st["out"]: node(k + 1, n)}
        for p, v in st["sides"].items():
            nodes[p] = f"s{k}_{p.lower()}"
            srcs.append(f"Vs{k}_{p.lower()} s{k}_{p.lower()} 0 {fmt(vdd * v)}")
        try:
            ports = spice.port_nodes(net.ports, nodes)
        except spice.SpiceError as e:
            raise ChainError(f"stage {k} ({st['cell']}, {net.path}): {e}") from None
        inst.append(f"Xs{k} {ports} {net.cell}")
    return (spice.header(title, paths[0], temp)
            + spice.render("bench_chain.sp", includes="\n".join(f'.include "{p}"' for p in paths[1:]),
                           instances="\n".join(inst), vdd=fmt(vdd), side_sources="\n".join(srcs),
                           in_node=node(0, n), out_node=node(n, n), load_f=fmt(load_pf * 1e-12)))


def discover(ch: Chain, run_dir: Path, load_pf: float, job_name: str) -> tuple[float, str]:
    """The product's discovery of every device's bin and kit delvto on the chain, in a job of its
    own at the specification's [devices] vth_temperature (charz.prepare's temperature); sets
    ch.nominal and each ref's model.  Returns (temperature, deck)."""
    t = float(spec.load()["devices"]["vth_temperature"])
    shutil.rmtree(Path(run_dir) / job_name, ignore_errors=True)
    b = body(ch, t, load_pf, f"user chain discovery at {t:g} C")
    job = spice.Job(job_name, b, [(0, "echo @@P 0")], prologue=shifts.discovery_prologue(ch.devs))
    r = spice.run_job(job, Path(run_dir), 1, label="user chain discovery")
    deck = str(Path(run_dir) / job_name / "w0" / "deck.sp")
    ch.nominal = shifts.read_discovery(ch.devs, r.prologue, deck=deck)
    return t, deck


def product_sigmas(run_dir: Path) -> tuple[shifts.Sigmas, str]:
    """The sigma values from the product's nominal |Vth| at [devices] vth_temperature: the run's
    vth.json (ucurve.pipeline) when it holds them, else ucurve.sim.vth run here."""
    t0 = float(spec.load()["devices"]["vth_temperature"])
    p = Path(run_dir) / "vth.json"
    if p.is_file():
        tab = json.loads(p.read_text()).get("vth", {})
        kp, kn = f"p_{t0:g}C", f"n_{t0:g}C"
        if kp in tab and kn in tab:
            return shifts.Sigmas.from_spec(float(tab[kp]), float(tab[kn])), str(p)
    v = vth.extract_vth(Path(run_dir), [t0])
    return shifts.Sigmas.from_spec(v[("p", t0)], v[("n", t0)]), f"ucurve.sim.vth at {t0:g} C"


# ---------------------------------------------------------------- the points

def _dir(up: bool) -> str:
    return "RISE" if up else "FALL"


def stimulus(slew_ns: float, load_pf: float, n: int, hold_scale: float) -> dict:
    """Times of a point (s): the input ramps of both edges, the hold, the end and the largest step."""
    th = charz.thresholds()
    if th["derate"] != 1.0:
        raise ChainError("slew_derate_from_library other than 1 is not handled")
    if abs(th["vmid_in_r"] - th["vmid_out_r"]) > 1e-12 or abs(th["vmid_in_f"] - th["vmid_out_f"]) > 1e-12 \
            or abs(th["vmid_in_r"] - th["vmid_in_f"]) > 1e-12:
        raise ChainError("delay thresholds that differ by edge or pin are not handled")
    full_r = slew_ns * 1e-9 / (th["hi_r"] - th["lo_r"])
    full_f = slew_ns * 1e-9 / (th["hi_f"] - th["lo_f"])
    hold = (HOLD_BASE_S + HOLD_STAGE_S * n + HOLD_LOAD_S_PER_PF * load_pf) * hold_scale
    tstop = T1_S + max(full_r, full_f) + hold
    # charz.arc_block's largest step at the lightest load on a node of the chain (an inner node
    # carries only the next stage's pin): 1/20 of the fastest output transition, at least 1 ps
    tmax = min(max(15e-12 / 20, 1e-12), 20e-12)
    return {"th": th, "full_r": full_r, "full_f": full_f, "hold": hold, "tstop": tstop, "tmax": tmax}


def meas_names(n: int, e: str) -> list[str]:
    return ([f"{e}_a{j}" for j in range(1, n + 1)] + [f"{e}_b{j}" for j in range(1, n + 1)]
            + [f"{e}_c{j}" for j in range(n + 1)] + [f"{e}_path", f"{e}_slew"])


def point_block(ch: Chain, idx: int, shift: dict, sig: shifts.Sigmas, slew_ns: float, load_pf: float,
                hold_scale: float = 1.0) -> tuple[str, dict]:
    vdd = float(spec.load()["supply"]["vdd"])
    n = len(ch.stages)
    tm = stimulus(slew_ns, load_pf, n, hold_scale)
    th = tm["th"]
    vmid = th["vmid_in_r"] * vdd
    pwl = {"r": f"0 0 {fmt(T1_S)} 0 {fmt(T1_S + tm['full_r'])} {fmt(vdd)}",
           "f": f"0 {fmt(vdd)} {fmt(T1_S)} {fmt(vdd)} {fmt(T1_S + tm['full_f'])} 0"}
    tol = float(spec.load()["sim"]["settle_frac"]) * vdd
    band = lambda nd, hi: f"v({nd}) > {fmt(vdd - tol)}" if hi else f"v({nd}) < {fmt(tol)}"
    meas, lvs, stop = {}, {}, {}
    for e, x0 in (("r", 0), ("f", 1)):
        before, after = levels(ch.stages, x0), levels(ch.stages, 1 - x0)
        lvs[e] = (before, after)
        up = [a > b for a, b in zip(after, before)]
        if any(a == b for a, b in zip(after, before)):
            raise ChainError(f"the chain's functions leave a node unchanged on the input's {e} edge: {before} -> {after}")
        lo_hi = ((th["lo_r"] * vdd, th["hi_r"] * vdd) if up[n] else (th["hi_f"] * vdd, th["lo_f"] * vdd))
        v = lambda j: f"v({node(j, n)})"
        # the transient stops (as charz.arc_block's) once the input has ended its ramp and every
        # stage's output has come within settle_frac of the rail it ends at: each crossing read
        # below lies before that, and the time steps up to it are those of a transient run to the end
        stop[e] = "stop " + " ".join(f"when {band(node(j, n), after[j] > before[j])}" for j in range(n + 1))
        lines = ["delete all"]
        lines += [f"meas tran {e}_a{j} FIND {v(j)} AT={fmt(T1_S)}" for j in range(1, n + 1)]
        lines += [f"let {e}_b{j} = {v(j)}[length(time) - 1]" for j in range(1, n + 1)]
        lines += [f"meas tran {e}_c{j} WHEN {v(j)}={fmt(vmid)} {_dir(up[j])}=1" for j in range(n + 1)]
        lines.append(f"meas tran {e}_path TRIG {v(0)} VAL={fmt(vmid)} {_dir(up[0])}=1 "
                     f"TARG {v(n)} VAL={fmt(vmid)} {_dir(up[n])}=1")
        lines.append(f"meas tran {e}_slew TRIG {v(n)} VAL={fmt(lo_hi[0])} {_dir(up[n])}=1 "
                     f"TARG {v(n)} VAL={fmt(lo_hi[1])} {_dir(up[n])}=1")
        lines += [f"print {m}" for m in meas_names(n, e)]
        lines.append(charz.TAKE_UP_PAUSE)
        meas[e] = "\n".join(lines)
    if ch.nominal is None:
        raise ChainError("the chain's devices have not been discovered")
    text = spice.render("point_chain.sp", idx=idx, shift_lines=shifts.lines(ch.devs, ch.nominal, shift, sig),
                        pwl_r=pwl["r"], pwl_f=pwl["f"], tstep=fmt(1e-12), tstop=fmt(tm["tstop"]),
                        tmax=fmt(tm["tmax"]), meas_r=meas["r"], meas_f=meas["f"], stop_r=stop["r"],
                        stop_f=stop["f"])
    return text, {"vdd": vdd, "levels": lvs, "hold_s": tm["hold"], "tstop_s": tm["tstop"], "n": n}


def _decks(run_dir: Path, job: str) -> dict:
    """{point: the worker deck of the job that ran it}, read from the decks' `echo @@P` lines."""
    out = {}
    for d in sorted((Path(run_dir) / job).glob("w*/deck.sp")):
        for m in re.finditer(r"^echo @@P (\d+)$", d.read_text(), re.M):
            out[int(m.group(1))] = str(d)
    return out


def read_point(v: dict, meta: dict, deck: str, idx: int, shift: dict) -> dict:
    """Path, stage delays and last-output slew (ns) of one point, both input edges."""
    vdd, n = meta["vdd"], meta["n"]
    tol = float(spec.load()["sim"]["settle_frac"]) * vdd
    where = f"{deck}: point {idx} (shift {shift})"

    def need(name: str) -> float:
        if name not in v:
            raise ChainError(f"{where}: measurement {name} missing or unreadable")
        x = v[name]
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise ChainError(f"{where}: measurement {name} = {x!r} is not a finite number")
        return float(x)

    out, late = {}, []
    for e, edge in (("r", "rise"), ("f", "fall")):
        before, after = meta["levels"][e]
        for j in range(1, n + 1):
            a = need(f"{e}_a{j}")
            if abs(a - vdd * before[j]) > tol:
                raise ChainError(f"{where}, {edge} input: stage {j - 1}'s output at {a:.4g} V before the edge, "
                                 f"not at its rail {vdd * before[j]:g} V: the side inputs do not sensitise the path")
        for j in range(1, n + 1):
            b = need(f"{e}_b{j}")
            if abs(b - vdd * after[j]) > tol:
                late.append(f"{edge} input: stage {j - 1}'s output at {b:.4g} V at the end, want {vdd * after[j]:g} V")
        if late:
            continue
        c = [need(f"{e}_c{j}") for j in range(n + 1)]
        stage = [(c[j + 1] - c[j]) * 1e9 for j in range(n)]
        path = need(f"{e}_path") * 1e9
        slew = need(f"{e}_slew") * 1e9
        if abs(sum(stage) - path) > SUM_TOL_NS:
            raise ChainError(f"{where}, {edge} input: stage delays add up to {sum(stage):.6f} ns, the trig/targ "
                             f"path measurement is {path:.6f} ns")
        if not path > 0:
            raise ChainError(f"{where}, {edge} input: path delay {path:g} ns")
        if not slew > 0:
            raise ChainError(f"{where}, {edge} input: output slew {slew:g} ns")
        out[edge] = {"path_ns": path, "out_slew_ns": slew, "stage_ns": stage,
                     "out_edge": "rise" if after[n] > before[n] else "fall"}
    if late:
        raise NotSettled(f"{where}: output not settled within {tol:.4g} V of its rail at the end of the hold "
                         f"({meta['hold_s'] * 1e9:.4g} ns): " + "; ".join(late))
    out["hold_ns"] = round(meta["hold_s"] * 1e9, 9)
    return out


def _run(ch, run_dir, job_name, todo, shs, sig, slew, load, temp, scale, n_workers, label):
    blocks, metas = [], {}
    for i in todo:
        text, metas[i] = point_block(ch, i, shs[i], sig, slew, load, scale)
        blocks.append((i, text))
    shutil.rmtree(Path(run_dir) / job_name, ignore_errors=True)
    b = body(ch, temp, load, f"user chain, {len(todo)} shifts at {temp:g} C")
    job = spice.Job(job_name, b, blocks, costs={i: POINT_COST for i in todo})
    res = spice.run_job(job, Path(run_dir), n_workers, label=label)
    # an alter or altermod on a name the circuit does not hold changes nothing and says so
    for f in sorted((Path(run_dir) / job_name).glob("w*/deck.*")):
        if f.suffix in (".out", ".err") and "no such device or model name" in f.read_text(errors="replace"):
            raise ChainError(f"{f.with_suffix('.sp')}: ngspice answered \"no such device or model name\" to a "
                             f"shift line (see {f}): a device or bin of the shift is not in the circuit")
    return res, metas


def measure_chain_shifts(run_dir, shifts_list, temp=None, n_workers=None, progress=True,
                         name: str = "chain_shifts.json", sig: shifts.Sigmas | None = None) -> dict:
    """The user's chain (spec.toml [user_chain]) in ngspice at each shift of shifts_list ({axis:
    sigma}, missing axes 0), in the order given; written to run_dir/<name> and returned.

    temp: default spec [temperature] signoff.  n_workers: default spice.workers().  sig: the sigma
    values (default product_sigmas(run_dir)).  progress: print the stage's lines (spice.run_jobs
    prints its point counts in any case).  Every shift is checked against the model domain before
    anything is written or run.  Returns {"format", "stages", "temperature", "input_transition_ns",
    "load_pf", "thresholds", "points": [{"shift", "rise": {"path_ns", "out_slew_ns", "stage_ns",
    "out_edge"}, "fall": {...}, "hold_ns"}], ...}; a missing, unreadable or non-finite measurement
    raises ChainError naming the deck and the point."""
    if isinstance(shifts_list, dict) or not isinstance(shifts_list, (list, tuple)) or not shifts_list:
        raise ChainError(f"shifts {shifts_list!r}: want a non-empty list of {{axis: sigma}}")
    shs = []
    for i, sh in enumerate(shifts_list):
        if not isinstance(sh, dict):
            raise ChainError(f"shift {i} = {sh!r}: want {{axis: sigma}}")
        shs.append(shifts.check(sh))          # a shift outside the model domain is refused here
    s = spec.load()
    temp = float(s["temperature"]["signoff"]) if temp is None else float(temp)
    slew, load = float(s["chain"]["input_transition_ns"]), float(s["chain"]["load_pf"])
    stages = user_stages()
    run_dir = Path(run_dir)
    stem = Path(name).stem
    say = (lambda m: print(f"ucurve: {m}", flush=True)) if progress else (lambda m: None)
    t0 = time.time()
    run_dir.mkdir(parents=True, exist_ok=True)
    if sig is None:
        sig, sig_source = product_sigmas(run_dir)
    else:
        sig_source = "given"
    say(f"user chain: extraction of {', '.join(dict.fromkeys(st['cell'] for st in stages))}")
    ch = build(run_dir, stages)
    say(f"user chain: device discovery ({len(ch.devs)} devices)")
    t_disc, disc_deck = discover(ch, run_dir, load, f"{stem}_discover")
    W = n_workers or spice.workers()
    say(f"user chain: {len(shs)} shifts at {temp:g} C on {W} workers")
    out = {}
    todo = list(range(len(shs)))
    spice_s, cpu_s, runs = 0.0, 0.0, []
    for k, scale in enumerate((1.0,) + tuple(charz.HOLD_RETRIES)):
        job_name = stem if scale == 1.0 else f"{stem}_hold{scale:g}"
        res, metas = _run(ch, run_dir, job_name, todo, shs, sig, slew, load, temp, scale, W,
                          f"user chain {len(todo)} shifts" + ("" if scale == 1.0 else f", hold x{scale:g}"))
        spice_s += res.spice_time
        cpu_s += res.cpu_s
        runs.append({"job": job_name, "points": len(todo), "hold_scale": scale, "wall_s": res.wall})
        again = []
        decks = _decks(run_dir, job_name)
        for i in todo:
            deck = decks.get(i, str(run_dir / job_name))
            if i not in res.values:
                raise ChainError(f"{deck}: point {i} (shift {shs[i]}): no output")
            try:
                out[i] = read_point(res.values[i], metas[i], deck, i, shs[i])
            except NotSettled:
                if k == len(charz.HOLD_RETRIES):
                    raise
                again.append(i)
        todo = again
        if not todo:
            break
    th = charz.thresholds()
    result = {"format": FORMAT,
              "stages": [{x: st[x] for x in ("cell", "pin", "sides", "out", "instance", "subckt", "netlist")}
                         for st in ch.stages],
              "temperature": temp, "input_transition_ns": slew, "load_pf": load, "thresholds": th,
              "sigmas": {"vth_p": sig.vth_p, "vth_n": sig.vth_n, "vth_frac": sig.vth_frac, "l_frac": sig.l_frac,
                         "source": sig_source},
              "discovery": {"temperature": t_disc, "deck": disc_deck, "devices": len(ch.devs),
                            "bins": {d.path: d.model for d in ch.devs}},
              "points": [{"shift": shs[i], **out[i]} for i in range(len(shs))],
              "stats": {"wall_s": time.time() - t0, "spice_s": spice_s, "cpu_s": cpu_s, "workers": W,
                        "runs": runs}}
    (run_dir / name).write_text(json.dumps(result, indent=1))
    say(f"user chain: {len(shs)} shifts in {time.time() - t0:.0f} s, written to {run_dir / name}")
    return result
