"""TIMED PATH check: one path through a chain of cells, timed three ways.

The chain is spec.toml [chain]: `length` instances of `cell` (xor2_1), input `in` on the path pin
(A) of stage 0, each stage's output on the path pin of the next, the last output on port `out`
with the load `load_pf`; the side pin (B) of stage k is held at side_values[k] (0 and 1 alternate,
so positive_unate and negative_unate arcs alternate).  No derate, no parasitics.  It is timed for
a rising and a falling input edge of `input_transition_ns` (20-80 %), at each Liberty corner of
CORNERS (nominal and the [sample] shift, both at the sign-off temperature):

1. OpenSTA (ucurve.signoff.sta_chain_delay) on the corner's Liberty, run_dir/lib/ucurve_<corner>.lib,
   with the gate-level chain of signoff.chain_verilog.
2. ucurve's own path sum (ucurve.nldm.path_delay) on the same Liberty's tables read back
   (libwrite.read_back / arc_tables).  A stage's load is the next stage's path-pin
   rise_capacitance or fall_capacitance from that Liberty (the last stage: load_pf).  As OpenSTA
   does, each output pin gets the largest slew over every timing arc into it: the other arc of
   the path pin (whose `when` is false) at the path slew, and the side pin's arcs at the side
   port's slew.  sta_chain.tcl sets an input transition on `in` only, so a side port's slew is
   OpenSTA's default for a port without one, 0 (SIDE_PORT_SLEW_NS).
3. ngspice on the transistor chain of the EXTRACTED cell (templates chain_bench.sp, chain_stage.sp,
   chain_point.sp, chain_stage_meas.sp): `length` instances Xs<k> of the extracted netlist; the
   corner's shift is applied to every device of every instance (shifts.lines on the bench's
   devices renamed per instance with models.rename; bins and nominal delvto are the cell's own
   from the discovery run); the shift in sigma units and the sigma values (nominal |Vth|) are
   those of the corner's characterisation result run_dir/char_<corner>.json, whose library name
   must be the Liberty's.  Input: a linear ramp whose full time is
   input_transition_ns / (slew_upper - slew_lower threshold) of the kit's header; the path delay
   is the input's 50 % crossing to the output's 50 % crossing (the kit header's thresholds) for
   the rising and for the falling input edge, the output edge following the parity of the
   negative_unate stages.  One ngspice process runs both corners (two points).

Verdict per (corner, input edge): |STA - calc| <= bounds.sta_vs_calc_ns and
|STA - ngspice| / ngspice <= bounds.sta_vs_spice_rel (spec.toml [bounds]).  A missing row, a
missing or non-finite number or bound fails; a run that cannot be made raises an error that names
the file or deck.
"""
from __future__ import annotations

import json
import math
import time
from pathlib import Path

from . import cells as cellmod
from . import charz, libwrite, models, nldm, pipeline, shifts, signoff, spec, spice
from .spice import fmt

CORNERS = ("nom125", "sample125")
EDGES = nldm.EDGES
SIDE_PORT_SLEW_NS = 0.0
ROW_KEYS = ("sta_ns", "calc_ns", "spice_ns")
STAGE_SUM_TOL_NS = 1e-5      # ngspice prints 10 digits (set numdgt=10); the sum differs by rounding only


class ChainError(RuntimeError):
    pass


# ---------------------------------------------------------------- verdict

def _num(x):
    """A finite float, or None (also for a string, a bool or None)."""
    if isinstance(x, (bool, str, bytes)) or x is None:
        return None
    try:
        v = float(x)
    except (TypeError, ValueError):
        return None
    return v if math.isfinite(v) else None


def timed_path_verdict(rows, bounds, corners=CORNERS, edges=EDGES) -> dict:
    """Decide each row and the whole check.

    rows: [{corner, edge, sta_ns, calc_ns, spice_ns, ...}], one per (corner, input edge) of
    corners x edges.  bounds: spec.toml [bounds] (sta_vs_calc_ns, sta_vs_spice_rel).
    Returns {"ok", "why", "rows"}: each row copied with d_sta_calc_ns = calc - STA,
    rel_sta_spice = (STA - ngspice) / ngspice, ok and why.  The check fails on a missing or
    repeated row, a missing or non-finite number, a non-positive ngspice delay and a missing bound."""
    why = []
    tol_abs = _num(bounds.get("sta_vs_calc_ns")) if isinstance(bounds, dict) else None
    tol_rel = _num(bounds.get("sta_vs_spice_rel")) if isinstance(bounds, dict) else None
    if tol_abs is None or tol_abs < 0:
        why.append(f"bound sta_vs_calc_ns missing or not a number: {bounds!r}")
    if tol_rel is None or tol_rel < 0:
        why.append(f"bound sta_vs_spice_rel missing or not a number: {bounds!r}")
    want = [(c, e) for c in corners for e in edges]
    seen: dict = {}
    out_rows = []
    for r in rows if isinstance(rows, (list, tuple)) else []:
        r = dict(r) if isinstance(r, dict) else {"row": r}
        key = (r.get("corner"), r.get("edge"))
        r_why = []
        if key not in want:
            r_why.append(f"row {key} is not one of {want}")
        elif key in seen:
            r_why.append(f"row {key} given twice")
        seen.setdefault(key, 0)
        seen[key] += 1
        v = {k: _num(r.get(k)) for k in ROW_KEYS}
        for k in ROW_KEYS:
            if v[k] is None:
                r_why.append(f"{k} = {r.get(k)!r} is not a finite number")
        if v["spice_ns"] is not None and v["spice_ns"] <= 0:
            r_why.append(f"spice_ns = {v['spice_ns']} is not a path delay")
            v["spice_ns"] = None
        r["d_sta_calc_ns"] = (v["calc_ns"] - v["sta_ns"]) if None not in (v["calc_ns"], v["sta_ns"]) else None
        r["rel_sta_spice"] = ((v["sta_ns"] - v["spice_ns"]) / v["spice_ns"]
                              if None not in (v["sta_ns"], v["spice_ns"]) else None)
        if r["d_sta_calc_ns"] is not None and tol_abs is not None and abs(r["d_sta_calc_ns"]) > tol_abs:
            r_why.append(f"|STA - calc| = {abs(r['d_sta_calc_ns']) * 1e3:.4f} ps > {tol_abs * 1e3:g} ps")
        if r["rel_sta_spice"] is not None and tol_rel is not None and abs(r["rel_sta_spice"]) > tol_rel:
            r_why.append(f"|STA - ngspice| / ngspice = {abs(r['rel_sta_spice']) * 100:.3f} % > {tol_rel * 100:g} %")
        if tol_abs is None or tol_rel is None:
            r_why.append("no bound to judge by")
        r["ok"] = not r_why
        r["why"] = "; ".join(r_why)
        out_rows.append(r)
        if r_why:
            why.append(f"{key[0]} {key[1]}: {r['why']}")
    if not isinstance(rows, (list, tuple)):
        why.append(f"rows: expected a list, got {type(rows).__name__}")
    for key in want:
        if key not in seen:
            why.append(f"row {key[0]} {key[1]} is missing")
    return {"ok": not why, "why": why, "rows": out_rows}


# ---------------------------------------------------------------- the chain and its cell

def chain_config() -> dict:
    c = dict(spec.load()["chain"])
    n = int(c["length"])
    sides = [int(v) for v in c["side_values"]]
    if n < 1 or len(sides) != n or any(v not in (0, 1) for v in sides):
        raise ChainError(f"spec.toml [chain]: length {n}, side_values {sides}")
    if float(c["derates"]) != 1.0 or c["parasitics"] != "none":
        raise ChainError(f"spec.toml [chain]: derates {c['derates']}, parasitics {c['parasitics']!r}: "
                         "this check applies no derate and no parasitics")
    c["length"], c["side_values"] = n, sides
    return c


def cell_pins(short: str) -> tuple[str, str, str]:
    """(path pin, side pin, output) of a two-input cell: the path runs through its first input."""
    cell = cellmod.load_cell(short)
    if len(cell.inputs) != 2:
        raise ChainError(f"{short}: the chain needs a two-input cell, it has {cell.inputs}")
    return cell.inputs[0], cell.inputs[1], cell.output


def _cell_group(lib, short: str):
    found = lib.sub("cell", spec.cell_name(short))
    if len(found) != 1:
        raise ChainError(f"library {lib.name}: {len(found)} cells named {spec.cell_name(short)}")
    return found[0]


def stage_model(lib_path: Path, cfg: dict) -> dict:
    """Arcs and pin capacitances of the chain's cell from a Liberty, read back."""
    lib = libwrite.read_back(lib_path)
    short = cfg["cell"]
    pin, side, out = cell_pins(short)
    cg = _cell_group(lib, short)
    pg = cg.sub("pin", pin)
    if len(pg) != 1:
        raise ChainError(f"{lib_path}: cell {cg.name} has {len(pg)} pins {pin}")
    caps = {}
    for e in EDGES:
        try:
            v = _num(float(pg[0].attr(f"{e}_capacitance")))
        except (TypeError, ValueError):
            v = None
        if v is None or v < 0:
            raise ChainError(f"{lib_path}: {cg.name} pin {pin} {e}_capacitance = {pg[0].attr(f'{e}_capacitance')!r}")
        caps[e] = v
    outs = [p for p in cg.sub("pin") if p.attr("direction") == "output"]
    if len(outs) != 1 or outs[0].name != out:
        raise ChainError(f"{lib_path}: cell {cg.name}: output pins {[p.name for p in outs]}, want {out}")
    groups = [(t.attr("related_pin"), t.attr("when", "") or "") for t in outs[0].sub("timing")]
    arcs = {g: libwrite.arc_tables(lib, short, g[0], g[1]) for g in groups}
    for (rp, w), a in arcs.items():
        if a["timing_sense"] not in nldm.SENSES:
            raise ChainError(f"{lib_path}: {cg.name} arc {rp} when {w!r}: timing_sense {a['timing_sense']!r}")
        if rp not in (pin, side):
            raise ChainError(f"{lib_path}: {cg.name} arc from unknown pin {rp}")
    return {"lib": lib, "name": lib.name, "pin": pin, "side": side, "out": out, "caps": caps, "arcs": arcs}


def path_arc_key(model: dict, side_value: int) -> tuple[str, str]:
    """(related_pin, when) of the path pin's arc sensitised by the side value."""
    want = "".join(cellmod.when_string({model["side"]: side_value}).split())
    hits = [k for k in model["arcs"] if k[0] == model["pin"] and "".join(k[1].split()) == want]
    if len(hits) != 1:
        raise ChainError(f"library {model['name']}: {len(hits)} arcs {model['pin']} when {want}")
    return hits[0]


def senses(model: dict, cfg: dict) -> list[str]:
    return [model["arcs"][path_arc_key(model, v)]["timing_sense"] for v in cfg["side_values"]]


def calc_stages(model: dict, cfg: dict, side_slew: float = SIDE_PORT_SLEW_NS, merge: bool = True) -> list:
    """The stages for nldm.path_delay; with merge, every other arc into each output (see module doc)."""
    n = cfg["length"]
    stages = []
    for k, v in enumerate(cfg["side_values"]):
        key = path_arc_key(model, v)
        arc = model["arcs"][key]
        load = cfg["load_pf"] if k == n - 1 else dict(model["caps"])
        merged = []
        for other, a in model["arcs"].items():
            if other == key:
                continue
            merged.append((a, a["timing_sense"], None if other[0] == model["pin"] else side_slew))
        stages.append((arc, arc["timing_sense"], load, merged) if merge else (arc, arc["timing_sense"], load))
    return stages


def calc_path(model: dict, cfg: dict, edge: str, merge: bool = True) -> tuple[float, list]:
    return nldm.path_delay(calc_stages(model, cfg, merge=merge), cfg["input_transition_ns"], edge)


def sta_stage_delays(points: list) -> list[float]:
    """Stage delays from OpenSTA's path points [(in, t), (x0/A, t), (x0/X, t), ..., (out, t)]."""
    inner = points[1:-1]
    return [inner[2 * k + 1][1] - inner[2 * k][1] for k in range(len(inner) // 2)]


# ---------------------------------------------------------------- ngspice

def _flip(e: str) -> str:
    return "fall" if e == "rise" else "rise"


def stage_edges(sense_list: list[str], in_edge: str) -> list[str]:
    """The output edge of every stage for an input edge."""
    out, e = [], in_edge
    for s in sense_list:
        e = nldm.out_edge(e, s)
        out.append(e)
    return out


def corner_shift(run_dir: Path, corner: str, lib_name: str) -> tuple[dict, shifts.Sigmas, float]:
    """Shift (sigma units), sigmas and temperature of a corner, from run_dir/char_<corner>.json."""
    p = Path(run_dir) / f"char_{corner}.json"
    try:
        ch = json.loads(p.read_text())
        shift = shifts.check(ch["shift"])
        sig = shifts.Sigmas.from_spec(float(ch["sigmas"]["vth_p"]), float(ch["sigmas"]["vth_n"]))
        temp = float(ch["temperature"])
        name = ch["library"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise ChainError(f"{p}: cannot read the corner's shift and sigmas: {e!r}") from None
    if name != lib_name:
        raise ChainError(f"{p}: library {name!r}, but the corner's Liberty holds {lib_name!r}")
    t_want, s_want = pipeline.corner_def(corner)
    if abs(temp - t_want) > 1e-9 or any(abs(shift[a] - s_want[a]) > 1e-12 for a in shifts.AXES):
        raise ChainError(f"{p}: {temp:g} C, shift {shift}; corner {corner} is {t_want:g} C, shift {s_want}")
    return shift, sig, temp


def spice_job(bench: charz.Bench, cfg: dict, sense_list: list[str], points: list[tuple[dict, shifts.Sigmas]],
              temp: float, name: str = "chain_spice") -> tuple[spice.Job, dict]:
    """The ngspice job of the transistor chain: one point per (shift, sigmas)."""
    s = spec.load()
    vdd = s["supply"]["vdd"]
    th = charz.thresholds()
    if th["derate"] != 1.0:
        raise ChainError("slew_derate_from_library other than 1 is not handled")
    if len({th["vmid_in_r"], th["vmid_in_f"], th["vmid_out_r"], th["vmid_out_f"]}) != 1:
        raise ChainError("delay thresholds that differ by edge or pin are not handled")
    if not bench.nominal or any(not d.model for d in bench.devs):
        raise ChainError(f"bench of {bench.cell.short}: no device discovery (run charz.prepare)")
    pin, side, out = cell_pins(cfg["cell"])
    n = cfg["length"]
    ns = 1e-9
    full_r = cfg["input_transition_ns"] / (th["hi_r"] - th["lo_r"]) * ns
    full_f = cfg["input_transition_ns"] / (th["hi_f"] - th["lo_f"]) * ns
    # time for the chain to settle after an edge; read_spice checks the output level before each edge
    hold = (1.0 + 0.5 * n + 60.0 * cfg["load_pf"]) * ns + max(full_r, full_f)
    t1 = 0.05 * ns
    t2 = t1 + full_r + hold
    tend = t2 + full_f + hold
    nodes = ["in"] + [f"n{k}" for k in range(1, n)] + ["out"]
    stages = []
    for k in range(n):
        pn = {pin: nodes[k], side: f"s{k}", out: nodes[k + 1]}
        stages.append(spice.render("chain_stage.sp", inst=f"s{k}", ports=spice.port_nodes(bench.net.ports, pn),
                                   cell=bench.net.cell, side_node=f"s{k}",
                                   side_v=fmt(vdd * cfg["side_values"][k])).rstrip("\n"))
    pwl = f"0 0 {fmt(t1)} 0 {fmt(t1 + full_r)} {fmt(vdd)} {fmt(t2)} {fmt(vdd)} {fmt(t2 + full_f)} 0"
    body = (spice.header(f"timed path: {n} x {bench.cell.short} at {temp:g} C", bench.net.path, temp)
            + spice.render("chain_bench.sp", length=n, cell=bench.net.cell, stages="\n".join(stages),
                           vdd=fmt(vdd), in_pwl=pwl, load_f=fmt(cfg["load_pf"] * 1e-12)))
    edges_r = stage_edges(sense_list, "rise")
    edges_f = stage_edges(sense_list, "fall")
    word = {"rise": "RISE", "fall": "FALL"}

    def slew_vals(e):
        return (th["lo_r"] * vdd, th["hi_r"] * vdd) if e == "rise" else (th["hi_f"] * vdd, th["lo_f"] * vdd)

    meas = []
    for k in range(n):
        ie_r = "rise" if k == 0 else edges_r[k - 1]
        ie_f = "fall" if k == 0 else edges_f[k - 1]
        sr, sf = slew_vals(edges_r[k]), slew_vals(edges_f[k])
        meas.append(spice.render("chain_stage_meas.sp", k=k, node_in=nodes[k], node_out=nodes[k + 1],
                                 vmid=fmt(th["vmid_in_r"] * vdd), ie_r=word[ie_r], ie_f=word[ie_f],
                                 oe_r=word[edges_r[k]], oe_f=word[edges_f[k]], t2=fmt(t2),
                                 sr_a=fmt(sr[0]), sr_b=fmt(sr[1]), sf_a=fmt(sf[0]), sf_b=fmt(sf[1])).rstrip("\n"))
    tmax = min(max(full_r / 50, 1e-12), 20e-12)
    blocks = []
    for idx, (shift, sig) in enumerate(points):
        sl = []
        for k in range(n):
            refs = models.rename(bench.devs, f"Xs{k}")
            nom = {r.path: bench.nominal[d.path] for d, r in zip(bench.devs, refs)}
            sl.append(shifts.lines(refs, nom, shift, sig))
        blocks.append((idx, spice.render("chain_point.sp", idx=idx, shift_lines="\n".join(sl),
                                         tstep=fmt(s["sim"]["tran_step_ps"] * 1e-12), tstop=fmt(tend),
                                         tmax=fmt(tmax), vmid=fmt(th["vmid_in_r"] * vdd),
                                         oe_r=word[edges_r[-1]], oe_f=word[edges_f[-1]],
                                         t1=fmt(t1), t2=fmt(t2), tend=fmt(tend - 1e-12),
                                         stage_meas="\n".join(meas))))
    expect = ("path_r", "path_f", "vs0", "vs1", "vs2") + tuple(f"{q}{k}_{e}" for k in range(n)
                                                               for q in ("d", "t") for e in ("r", "f"))
    levels = {"vs0": vdd if edges_f[-1] == "rise" else 0.0,      # before the rising input (input low)
              "vs1": vdd if edges_r[-1] == "rise" else 0.0,      # after it
              "vs2": vdd if edges_f[-1] == "rise" else 0.0}      # after the falling input
    return spice.Job(name, body, blocks, expect=expect), {"levels": levels, "vdd": vdd, "n": n}


def read_spice(v: dict, meta: dict, deck: str, idx: int) -> dict:
    """Path delays (ns) for the rising and falling input, and each stage's delay and output slew."""
    tol = spec.load()["sim"]["settle_frac"] * meta["vdd"]
    for k, want in meta["levels"].items():
        if k not in v:
            raise ChainError(f"{deck}: point {idx}: measurement {k} missing")
        if abs(v[k] - want) > tol:
            raise ChainError(f"{deck}: point {idx}: output at {v[k]:.3f} V where {want:g} V is expected ({k}): "
                             "not settled or not the chain's parity")
    out = {}
    for e, x in (("rise", "r"), ("fall", "f")):
        d = v.get(f"path_{x}")
        if d is None or not math.isfinite(d) or d <= 0:
            raise ChainError(f"{deck}: point {idx}: path delay path_{x} = {d}")
        st, sl = [], []
        for k in range(meta["n"]):
            for q, lst in (("d", st), ("t", sl)):
                y = v.get(f"{q}{k}_{x}")
                if y is None or not math.isfinite(y):
                    raise ChainError(f"{deck}: point {idx}: measurement {q}{k}_{x} = {y}")
                lst.append(y * 1e9)
        # the stage delays run crossing to crossing, so they add up to the path delay
        if abs(sum(st) - d * 1e9) > STAGE_SUM_TOL_NS:
            raise ChainError(f"{deck}: point {idx}: stage delays add up to {sum(st):.6f} ns, the path "
                             f"delay path_{x} is {d * 1e9:.6f} ns: a stage crossing is not the path's")
        out[e] = {"path_ns": d * 1e9, "stage_ns": st, "slew_ns": sl}
    return out


# ---------------------------------------------------------------- the check

def timed_path(run_dir, bench: charz.Bench | None = None, work_dir=None, lib_dir=None) -> dict:
    """Run the TIMED PATH check on the Liberty corners of run_dir (read only).

    bench: the chain cell's Bench (charz.prepare); when None it is prepared in work_dir.
    work_dir: where the netlist, the STA runs and the ngspice decks go (default run_dir/chain).
    Returns {ok, why, rows, stages, timings, files}; rows as timed_path_verdict gives them."""
    run_dir = Path(run_dir)
    work = Path(work_dir) if work_dir is not None else run_dir / "chain"
    work.mkdir(parents=True, exist_ok=True)
    s = spec.load()
    cfg = chain_config()
    timings: dict = {}
    t0 = time.time()
    lib_dir = Path(lib_dir) if lib_dir is not None else run_dir / "lib"
    libs = {c: lib_dir / pipeline.liberty_name(c) for c in CORNERS}
    for c, p in libs.items():
        if not p.is_file():
            raise ChainError(f"Liberty {p} of corner {c} does not exist")
    if bench is None:
        t = time.time()
        bench = charz.prepare(cfg["cell"], work)
        timings["prepare_s"] = time.time() - t
    if bench.cell.short != cfg["cell"]:
        raise ChainError(f"bench of {bench.cell.short}, the chain is of {cfg['cell']}")
    pin, side, out = cell_pins(cfg["cell"])
    net_v = work / "chain.v"
    net_v.write_text(signoff.chain_verilog(cfg["cell"], cfg["length"], cfg["side_values"],
                                           path_pin=pin, side_pin=side, out_pin=out))

    sta, calc, plain, stage_info, spice_points, corner_meta, sdc = {}, {}, {}, {}, [], {}, {}
    sense_list = None
    for c in CORNERS:
        t = time.time()
        r = signoff.sta_chain_delay(libs[c], net_v, "chain", cfg, work / f"sta_{c}")
        timings[f"sta_{c}_s"] = time.time() - t
        if not r.ok:
            raise ChainError(f"OpenSTA on {libs[c]} failed: {r.reason} (log {r.log})")
        sdc[c] = {"sdc": r.sdc, "units": r.units, "wire_cap_pf": r.wire_cap_pf, "script": r.script}
        sta[c] = {"rise": r.rise_ns, "fall": r.fall_ns,
                  "stages": {e: sta_stage_delays(r.points[e]) for e in EDGES}}
        t = time.time()
        model = stage_model(libs[c], cfg)
        sl = senses(model, cfg)
        if sense_list is not None and sl != sense_list:
            raise ChainError(f"timing_sense of the path arcs differ between corners: {sense_list} and {sl}")
        sense_list = sl
        calc[c], plain[c] = {}, {}
        for e in EDGES:
            total, per = calc_path(model, cfg, e)
            calc[c][e] = {"path_ns": total, "stage_ns": [p[0] for p in per], "slew_ns": [p[1] for p in per],
                          "edges": [p[2] for p in per]}
            plain[c][e] = calc_path(model, cfg, e, merge=False)[0]
        timings[f"calc_{c}_s"] = time.time() - t
        shift, sig, temp = corner_shift(run_dir, c, model["name"])
        spice_points.append((shift, sig))
        corner_meta[c] = {"liberty": str(libs[c]), "library": model["name"], "temperature": temp, "shift": shift,
                          "sigmas": {"vth_p": sig.vth_p, "vth_n": sig.vth_n}}
    temps = {m["temperature"] for m in corner_meta.values()}
    if len(temps) != 1:
        raise ChainError(f"the corners {list(CORNERS)} are at different temperatures {sorted(temps)}")
    temp = temps.pop()
    job, meta = spice_job(bench, cfg, sense_list, spice_points, temp)
    t = time.time()
    res = spice.run_job(job, work, n_workers=1, label="timed path ngspice")
    timings["spice_wall_s"] = time.time() - t
    deck = str(work / job.name / "w0" / "deck.sp")
    sp = {c: read_spice(res.values[i], meta, deck, i) for i, c in enumerate(CORNERS)}

    rows, stages = [], {}
    for c in CORNERS:
        for e in EDGES:
            rows.append({"corner": c, "edge": e, "sta_ns": sta[c][e], "calc_ns": calc[c][e]["path_ns"],
                         "spice_ns": sp[c][e]["path_ns"], "calc_plain_ns": plain[c][e]})
            stages[f"{c} {e}"] = {"sta_ns": sta[c]["stages"][e], "calc_ns": calc[c][e]["stage_ns"],
                                  "spice_ns": sp[c][e]["stage_ns"], "calc_slew_ns": calc[c][e]["slew_ns"],
                                  "spice_slew_ns": sp[c][e]["slew_ns"], "out_edges": calc[c][e]["edges"]}
    v = timed_path_verdict(rows, s["bounds"])
    timings["total_s"] = time.time() - t0
    return {"ok": v["ok"], "why": v["why"], "rows": v["rows"], "stages": stages, "corners": corner_meta,
            "senses": sense_list, "timings": timings, "sdc": sdc,
            "files": {"netlist": str(net_v), "deck": deck, **{f"sta_{c}": str(work / f"sta_{c}") for c in CORNERS}}}


def report_lines(res: dict) -> list[str]:
    """A plain-text table of a timed_path result."""
    def f(x, scale=1.0, width=10, digits=6):
        x = _num(x)
        return f"{x * scale:>{width}.{digits}f}" if x is not None else f"{'-':>{width}}"

    out = [f"TIMED PATH: {'PASS' if res['ok'] else 'FAIL'}",
           f"{'corner':<10} {'edge':<5} {'STA ns':>10} {'calc ns':>10} {'ngspice ns':>10} "
           f"{'calc-STA ps':>11} {'(STA-sp)/sp %':>13}"]
    for r in res["rows"]:
        out.append(f"{str(r.get('corner')):<10} {str(r.get('edge')):<5} {f(r.get('sta_ns'))} {f(r.get('calc_ns'))} "
                   f"{f(r.get('spice_ns'))} {f(r.get('d_sta_calc_ns'), 1e3, 11, 4)} "
                   f"{f(r.get('rel_sta_spice'), 100, 13, 3)} {'ok' if r.get('ok') else r.get('why')}")
    out += [f"  {w}" for w in res["why"]]
    return out
