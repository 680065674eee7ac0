"""TIMED PATH checks: one path through a chain of cells, timed three ways.

Two chains (CHAINS), each its own check (CHECK_NAME):
- xor6 (check timed_path): spec.toml [chain], `length` instances of `cell` (xor2_1), the path on
  the cell's first input (A), its second (B) held at side_values[k] (0 and 1 alternate, so
  positive_unate and negative_unate arcs alternate).
- user (check timed_path_user): the user's path, spec.toml [user_chain]: a list of stages, each a
  cell, the input on the path and the values of its other inputs.
Input `in` on the path pin of stage 0, each stage's output on the path pin of the next, the last
output on port `out` with the load `load_pf`; every side input of stage k is port s<k>_<pin> of the
gate-level netlist, held by set_case_analysis.  Input transition, load, derates (none) and
parasitics (none) are [chain]'s for both chains.  Each is timed for a rising and a falling input
edge of `input_transition_ns` (20-80 %), at each Liberty corner of CORNERS (nominal and the
[sample] shift, both at the sign-off temperature):

1. OpenSTA (ucurve.signoff.sta_yosys.sta_chain_delay) on the corner's Liberty, run_dir/lib/ucurve_<corner>.lib,
   with the gate-level chain of signoff.chain_verilog.
2. ucurve's own path sum (ucurve.liberty.nldm.path_delay) on the same Liberty's tables read back
   (libwrite.read_back / arc_tables).  A stage's arc is the timing group of its path pin whose
   `when` holds the stage's side values (the pin's one group without `when` where it has one
   sensitising state); its load is the next stage's path-pin rise_capacitance or fall_capacitance
   from that Liberty (the last stage: load_pf).  As OpenSTA does, each output pin gets the largest
   slew over every timing arc into it: the other arcs of the path pin (whose `when` is false) at
   the path slew, and the side pins' arcs at the side port's slew.  sta_chain.tcl sets an input
   transition on `in` only, so a side port's slew is OpenSTA's default for a port without one, 0
   (SIDE_PORT_SLEW_NS).
3. ngspice on the transistor chain of the EXTRACTED cells, built and run by the independent deck
   path, checks.indep_chain.measure_path (its own deck text, stimulus, shift lines, bin probe and
   measurement; none of ucurve.sim.spice, ucurve.sim.shifts, ucurve.kit.models, ucurve.sim.charz or
   ucurve/templates): one instance per stage of the .subckt of run_dir/extract/<cell>/<cell>.spice,
   the corner's shift applied to every device of every instance (each device's own kit delvto read
   on the loaded circuit, plus or minus dvth; xl = dl on the bin its own probe finds).  The shift
   volts come from the specification by the independent path's own conversion: spec [sample]
   (sample125) or zero (nom125) in sigma units, checks.indep_deck.sigma_to_si with the independent
   nominal |Vth| (VTH_SOURCE: checks.indep_vth.vth at [devices] vth_temperature).  Delay and slew
   thresholds: the independent path's own reading of the kit's header (THRESHOLD_SOURCE:
   checks.stimulus.thresholds).  Each input edge starts from the DC operating point of its
   starting input level; the input ramp's threshold-to-threshold time is input_transition_ns; the
   path delay runs from the input's to the last output's delay-threshold crossing; which way each
   stage's output moves is found by the deck (operating points before and after the edge), not
   taken from the Liberty's timing_sense.  One ngspice process runs both corners (two points).
   What this column shares with the product is the extracted netlists and the specification (and,
   for the chain's shape, the cells' pins read by ucurve.kit.cells).

Verdict per (corner, input edge): |STA - calc| <= bounds.sta_vs_calc_ns and
|STA - ngspice| / ngspice <= bounds.sta_vs_spice_rel (spec.toml [bounds]).  A missing row, a
missing or non-finite number or bound fails; a run that cannot be made raises an error that names
the file or deck.
"""
from __future__ import annotations

import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..kit import cells as cellmod
from .. import spec
from ..liberty import write as libwrite, nldm
from . import sta_yosys as signoff

CORNERS = ("nom125", "sample125")
EDGES = nldm.EDGES
SIDE_PORT_SLEW_NS = 0.0
ROW_KEYS = ("sta_ns", "calc_ns", "spice_ns")
# a stage record's output edges: OpenSTA's, ucurve's path sum's, ngspice's
EDGE_KEYS = ("out_edges", "calc_out_edges", "spice_out_edges")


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


def stage_edge_misses(st, n_stages: int, words=None) -> list[str]:
    """The stages whose output edge OpenSTA (or ucurve's path sum) and ngspice disagree on, in one
    row's stage record st = {out_edges, calc_out_edges, spice_out_edges, sta_no_path} (OpenSTA's
    edge of each stage's output as report_checks prints it, the path sum's, and the one the ngspice
    deck found, "rise" or "fall"): one text per miss naming the stage (and words[k], its cell and
    pin) and both edges; a missing record, a list of another length, an edge that is not "rise"
    or "fall", and a row for which OpenSTA found no path (sta_no_path) are misses too."""
    if not isinstance(st, dict):
        return [f"no stage record ({st!r}) to judge the output edges by"]
    out = []
    got = {}
    if st.get("sta_no_path") is True:
        out.append("OpenSTA found no path from the input to the output: no OpenSTA output edge")
    for k in EDGE_KEYS:
        if k == "out_edges" and st.get("sta_no_path") is True:
            continue
        v = st.get(k)
        if not isinstance(v, (list, tuple)) or len(v) != n_stages:
            out.append(f"{k} = {v!r}: want {n_stages} edges")
        elif any(isinstance(x, bool) or x not in EDGES for x in v):
            out.append(f"{k} = {list(v)!r}: an edge that is not one of {list(EDGES)}")
        else:
            got[k] = list(v)
    if "spice_out_edges" not in got:
        return out
    for key, who in (("out_edges", "OpenSTA"), ("calc_out_edges", "ucurve's path sum")):
        for k, (a, b) in enumerate(zip(got.get(key, []), got["spice_out_edges"])):
            if a != b:
                name = f" ({words[k]})" if words and k < len(words) else ""
                out.append(f"stage {k}{name}: output edge {who} {a}, ngspice {b}")
    return out


def timed_path_verdict(rows, bounds, corners=CORNERS, edges=EDGES, stages=None, n_stages=None,
                       stage_words=None) -> dict:
    """Decide each row and the whole check.

    rows: [{corner, edge, sta_ns, calc_ns, spice_ns, ...}], one per (corner, input edge) of
    corners x edges.  bounds: spec.toml [bounds] (sta_vs_calc_ns, sta_vs_spice_rel).
    stages (timed_path passes it): {"<corner> <edge>": {out_edges, spice_out_edges, ...}}, the
    per-stage records; each row then also needs OpenSTA's output edge of each of its n_stages
    stages to equal ngspice's (stage_edge_misses; stage_words[k] names stage k).
    Returns {"ok", "why", "rows"}: each row copied with d_sta_calc_ns = calc - STA,
    rel_sta_spice = (STA - ngspice) / ngspice, edge_misses (with stages), ok and why.  The check
    fails on a missing or repeated row, a missing or non-finite number, a non-positive ngspice
    delay, a missing bound and (with stages) a stage whose output edges differ or whose edge record
    is missing or garbled."""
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
        if stages is not None:
            st = stages.get(f"{key[0]} {key[1]}") if isinstance(stages, dict) else None
            n = n_stages if isinstance(n_stages, int) and not isinstance(n_stages, bool) and n_stages > 0 else None
            if n is None:
                r["edge_misses"] = [f"n_stages = {n_stages!r}: not a number of stages"]
            else:
                r["edge_misses"] = stage_edge_misses(st, n, stage_words)
            r_why += r["edge_misses"]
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


# ---------------------------------------------------------------- the chains and their cells

CHAINS = ("xor6", "user", "xorb")
CHECK_NAME = {"xor6": "timed_path", "user": "timed_path_user", "xorb": "timed_path_xorb"}
# the spec.toml table of each chain of one cell repeated (xor6, xorb)
SPEC_TABLE = {"xor6": "chain", "xorb": "chain_xorb"}


def _sdc_values(c: dict) -> dict:
    """The SDC values of spec.toml [chain], shared by both chains."""
    if float(c["derates"]) != 1.0 or c["parasitics"] != "none":
        raise ChainError(f"spec.toml [chain]: derates {c['derates']}, parasitics {c['parasitics']!r}: "
                         "this check applies no derate and no parasitics")
    return {k: c[k] for k in ("input_transition_ns", "load_pf", "derates", "parasitics")}


def chain_config(which: str = "xor6") -> dict:
    """A chain of the specification as {name, stages, input_transition_ns, load_pf, derates,
    parasitics}; each stage {cell, pin, sides, out}: the stage's cell, its input on the path, the
    values of its other inputs (set_case_analysis) and its output.

    xor6: spec.toml [chain], `length` instances of `cell`, the path on the cell's first input, the
    second held at side_values[k] (the xor6 config also keeps length, cell and side_values).
    xorb: spec.toml [chain_xorb] the same way, the path on the input its `pin` names (B), the other
    held at side_values[k].
    user: spec.toml [user_chain] stages, with [chain]'s input transition, load, derates and
    parasitics.  Every stage's sides must give a value to each other input of its cell (the kit's
    pins), and those values must let the path pin toggle the output (the kit's function)."""
    s = spec.load()
    c = dict(s["chain"])
    out = {"name": which, **_sdc_values(c)}
    if which in SPEC_TABLE:
        tab = SPEC_TABLE[which]
        d = c if which == "xor6" else s.get(tab)
        if not isinstance(d, dict):
            raise ChainError(f"spec.toml has no [{tab}]")
        try:
            n = int(d["length"])
            sides = [int(v) for v in d["side_values"]]
            cell = d["cell"]
        except (KeyError, TypeError, ValueError) as e:
            raise ChainError(f"spec.toml [{tab}]: {type(e).__name__}: {e}") from None
        if n < 1 or len(sides) != n or any(v not in (0, 1) for v in sides):
            raise ChainError(f"spec.toml [{tab}]: length {n}, side_values {sides}")
        first, second, o = cell_pins(cell)
        # xor6: the path on the cell's first input; a chain whose table names `pin`: on that input
        want = d.get("pin", first)
        if want not in (first, second):
            raise ChainError(f"spec.toml [{tab}]: pin {want!r} is not an input of {cell} ({first}, {second})")
        pin, side = (first, second) if want == first else (second, first)
        out["stages"] = [{"cell": cell, "pin": pin, "sides": {side: v}, "out": o} for v in sides]
        out.update(cell=cell, side_values=sides)
    elif which == "user":
        u = s.get("user_chain")
        if not isinstance(u, dict) or not isinstance(u.get("stages"), list) or not u["stages"]:
            raise ChainError("spec.toml [user_chain] has no stages")
        out["stages"] = [_user_stage(k, st) for k, st in enumerate(u["stages"])]
    else:
        raise ChainError(f"chain {which!r}: the chains are {list(CHAINS)}")
    out["length"] = len(out["stages"])
    return out


def _user_stage(k: int, st) -> dict:
    if not isinstance(st, dict) or set(st) != {"cell", "pin", "sides"}:
        raise ChainError(f"spec.toml [user_chain] stage {k}: {st!r}: want cell, pin and sides")
    cell = cellmod.load_cell(st["cell"])
    pin, sides = st["pin"], st["sides"]
    if not isinstance(sides, dict):
        raise ChainError(f"[user_chain] stage {k}: sides {sides!r}: want {{pin: 0 or 1}}")
    sides = dict(sides)
    if pin not in cell.inputs:
        raise ChainError(f"[user_chain] stage {k}: {pin!r} is not an input of {st['cell']} ({cell.inputs})")
    others = [p for p in cell.inputs if p != pin]
    if sorted(sides) != sorted(others):
        raise ChainError(f"[user_chain] stage {k} ({st['cell']} {pin}): side inputs {sorted(sides)}, the cell's "
                         f"other inputs are {others}")
    for p, v in sides.items():
        if isinstance(v, bool) or v not in (0, 1):
            raise ChainError(f"[user_chain] stage {k}: side input {p} = {v!r}, want 0 or 1")
    sides = {p: int(sides[p]) for p in others}          # in the kit's pin order
    lo = cellmod.eval_function(cell.function, {**sides, pin: 0})
    hi = cellmod.eval_function(cell.function, {**sides, pin: 1})
    if lo == hi:
        raise ChainError(f"[user_chain] stage {k}: {st['cell']} {pin} with {sides} does not toggle {cell.output}")
    return {"cell": st["cell"], "pin": pin, "sides": sides, "out": cell.output}


def chain_cells(cfg: dict | None = None) -> list[str]:
    """The cells of a chain's stages, each once, in the order of the stages: those of cfg
    (chain_config), by default those of the user's chain as spec.toml [user_chain] lists them."""
    stages = spec.load()["user_chain"]["stages"] if cfg is None else cfg["stages"]
    return list(dict.fromkeys(st["cell"] for st in stages))


def cell_pins(short: str) -> tuple[str, str, str]:
    """(path pin, side pin, output) of a two-input cell: the path runs through its first input."""
    cell = cellmod.load_cell(short)
    if len(cell.inputs) != 2:
        raise ChainError(f"{short}: the chain needs a two-input cell, it has {cell.inputs}")
    return cell.inputs[0], cell.inputs[1], cell.output


def side_port(k: int, pin: str) -> str:
    """The chain netlist's port that holds side input `pin` of stage k."""
    return f"s{k}_{pin}"


def case_values(cfg: dict) -> dict:
    """{port: value} of set_case_analysis: every side input of every stage."""
    return {side_port(k, p): v for k, st in enumerate(cfg["stages"]) for p, v in st["sides"].items()}


def _cell_group(lib, short: str):
    found = lib.sub("cell", spec.cell_name(short))
    if len(found) != 1:
        raise ChainError(f"library {lib.name}: {len(found)} cells named {spec.cell_name(short)}")
    return found[0]


def _when_literals(when: str) -> dict | None:
    """{pin: 0/1} of a when that is a conjunction of pins and inverted pins; None for anything else."""
    w = "".join((when or "").split())
    if not w:
        return {}
    out = {}
    for lit in w.split("&"):
        neg = lit.startswith("!")
        name = lit[1:] if neg else lit
        if not name.replace("_", "").isalnum() or name in out:
            return None
        out[name] = 0 if neg else 1
    return out


def cell_model(lib, lib_path: Path, short: str, pin: str) -> dict:
    """Arcs of a cell and the rise/fall_capacitance of its input `pin`, from a Liberty read back."""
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
    if len(outs) != 1:
        raise ChainError(f"{lib_path}: cell {cg.name}: output pins {[p.name for p in outs]}")
    inputs = [p.name for p in cg.sub("pin") if p.attr("direction") == "input"]
    groups = [(t.attr("related_pin"), t.attr("when", "") or "") for t in outs[0].sub("timing")]
    arcs = {g: libwrite.arc_tables(lib, short, g[0], g[1]) for g in groups}
    for (rp, w), a in arcs.items():
        if a["timing_sense"] not in nldm.SENSES:
            raise ChainError(f"{lib_path}: {cg.name} arc {rp} when {w!r}: timing_sense {a['timing_sense']!r}")
        if rp not in inputs:
            raise ChainError(f"{lib_path}: {cg.name} arc from unknown pin {rp}")
    return {"name": lib.name, "cell": short, "out": outs[0].name, "caps": caps, "arcs": arcs}


def stage_models(lib_path: Path, cfg: dict) -> list[dict]:
    """One model per stage of the chain from a Liberty, read back: the stage's cell arcs, the path
    pin's capacitance, and the key (related_pin, when) of the arc its side inputs sensitise."""
    lib = libwrite.read_back(lib_path)
    out = []
    for k, st in enumerate(cfg["stages"]):
        m = cell_model(lib, lib_path, st["cell"], st["pin"])
        if m["out"] != st["out"]:
            raise ChainError(f"{lib_path}: cell {st['cell']}: output {m['out']}, the chain wants {st['out']}")
        m = dict(m, pin=st["pin"], sides=dict(st["sides"]), stage=k)
        m["path_key"] = path_arc_key(m)
        out.append(m)
    return out


def path_arc_key(model: dict) -> tuple[str, str]:
    """(related_pin, when) of the path pin's arc that the stage's side values sensitise: the one arc
    of the pin whose `when` holds exactly those values, or the pin's one arc without a `when`."""
    pin, sides = model["pin"], model["sides"]
    mine = [k for k in model["arcs"] if k[0] == pin]
    hits = [k for k in mine if _when_literals(k[1]) == sides]
    if not hits and len(mine) == 1 and not mine[0][1].strip():
        hits = mine
    if len(hits) != 1:
        raise ChainError(f"library {model['name']}: {len(hits)} arcs of {model['cell']} {pin} "
                         f"when {cellmod.when_string(sides) or '(none)'} (arcs of {pin}: {[k[1] for k in mine]})")
    return hits[0]


def senses(models: list) -> list[str]:
    return [m["arcs"][m["path_key"]]["timing_sense"] for m in models]


def calc_stages(models: list, cfg: dict, side_slew: float = SIDE_PORT_SLEW_NS, merge: bool = True) -> list:
    """The stages for nldm.path_delay; with merge, every other arc into each output (see module doc)."""
    n = len(models)
    stages = []
    for k, m in enumerate(models):
        key = m["path_key"]
        arc = m["arcs"][key]
        load = cfg["load_pf"] if k == n - 1 else dict(models[k + 1]["caps"])
        merged = []
        for other, a in m["arcs"].items():
            if other == key:
                continue
            merged.append((a, a["timing_sense"], None if other[0] == m["pin"] else side_slew))
        stages.append((arc, arc["timing_sense"], load, merged) if merge else (arc, arc["timing_sense"], load))
    return stages


def calc_path(models: list, cfg: dict, edge: str, merge: bool = True) -> tuple[float, list]:
    return nldm.path_delay(calc_stages(models, cfg, merge=merge), cfg["input_transition_ns"], edge)


def sta_stage_delays(points: list) -> list[float]:
    """Stage delays from OpenSTA's path points [(in, t), (x0/A, t), (x0/X, t), ..., (out, t)]."""
    inner = points[1:-1]
    return [inner[2 * k + 1][1] - inner[2 * k][1] for k in range(len(inner) // 2)]


def sta_stage_edges(points: list, edges: dict) -> list:
    """Each stage's output edge as OpenSTA timed it: the edge report_checks printed (^ rise, v fall)
    at the stage's output pin, the path points [(in, t), (x0/A, t), (x0/X, t), ..., (out, t)] naming
    the pins; None where it printed none."""
    inner = points[1:-1]
    return [edges.get(inner[2 * k + 1][0]) for k in range(len(inner) // 2)]


def describe(cfg: dict) -> str:
    """The chain in words: each stage's cell, path pin and side values."""
    return " -> ".join(f"{st['cell']} {st['pin']}" + (f" ({', '.join(f'{p}={v}' for p, v in st['sides'].items())})"
                                                        if st["sides"] else "") for st in cfg["stages"])


# ---------------------------------------------------------------- ngspice (the independent path)

def indep_vth(work_dir: Path) -> tuple[float, float]:
    """(|Vth| of the PMOS type, of the NMOS type) in V, read by the independent path's own code
    (checks.indep_vth.vth) at the specification's sigma temperature ([devices] vth_temperature)."""
    from checks import indep_vth
    t = float(spec.load()["devices"]["vth_temperature"])
    with ThreadPoolExecutor(max_workers=2) as ex:         # one ngspice process per type, side by side
        p, n = ex.map(lambda kind: indep_vth.vth(kind, t, Path(work_dir)), ("p", "n"))
    return p, n


def indep_thresholds() -> dict:
    """{delay, slew_lo, slew_hi} as fractions of vdd from the kit's header, read by the independent
    path's own reader (checks.stimulus.thresholds)."""
    from checks import stimulus
    return stimulus.thresholds()


# where timed_path takes the independent |Vth| pair and thresholds from (a test may swap them)
VTH_SOURCE = indep_vth
THRESHOLD_SOURCE = indep_thresholds


def corner_sigma(corner: str) -> tuple[float, dict]:
    """(temperature, shift in sigma units) of a corner, from the specification: nom125 the zero
    shift, sample125 spec [sample], both at [temperature] signoff."""
    s = spec.load()
    axes = list(s["grid"]["axes"])
    if corner == "nom125":
        sh = {a: 0.0 for a in axes}
    elif corner == "sample125":
        try:
            sh = {a: s["sample"][a] for a in axes}
        except KeyError as e:
            raise ChainError(f"spec.toml [sample] has no {e}") from None
    else:
        raise ChainError(f"corner {corner!r}: the timed path runs {list(CORNERS)}")
    return float(s["temperature"]["signoff"]), sh


def indep_stages(run_dir: Path, cfg: dict) -> list[dict]:
    """The chain's stages as checks.indep_chain.measure_path takes them: {netlist, cell, pin, out,
    sides} with the extracted netlist run_dir/extract/<cell>/<cell>.spice and the cell's full name.
    A missing netlist raises ChainError."""
    stages = []
    for st in cfg["stages"]:
        net = Path(run_dir) / "extract" / st["cell"] / f"{st['cell']}.spice"
        if not net.is_file():
            raise ChainError(f"extracted netlist {net} of the chain's cell {st['cell']} does not exist")
        stages.append({"netlist": net, "cell": spec.cell_name(st["cell"]), "pin": st["pin"], "out": st["out"],
                       "sides": dict(st["sides"])})
    return stages


def spice_chain(run_dir: Path, cfg: dict, work: Path, vth, thresholds, corners=CORNERS) -> tuple[dict, dict, str]:
    """The ngspice column: the chain built and run by checks.indep_chain on the extracted netlists
    run_dir/extract/<cell>/<cell>.spice of its stages, one point per corner (of corners) in one ngspice
    process.
    Returns ({corner: {edge: {path_ns, stage_ns, slew_ns, out_edges, ...}}}, {corner: meta}, deck)."""
    try:
        from checks import indep_chain, indep_deck
    except ImportError as e:
        raise ChainError(f"the independent deck path (checks/) cannot be imported: {e}") from None
    stages = indep_stages(run_dir, cfg)
    vth = tuple(vth) if isinstance(vth, (list, tuple)) else vth
    if not isinstance(vth, tuple) or len(vth) != 2:
        raise ChainError(f"nominal |Vth| {vth!r}: want (|Vth| of PMOS, |Vth| of NMOS) in V")
    temps, si, meta = set(), [], {}
    for c in corners:
        t, sh = corner_sigma(c)
        temps.add(t)
        try:
            v = indep_deck.sigma_to_si(sh, vth[0], vth[1])
        except indep_deck.IndepError as e:
            raise ChainError(f"corner {c}: {e}") from None
        si.append(v)
        meta[c] = {"temperature": t, "shift": sh, "shift_si": {k: list(x) for k, x in v.items()},
                   "vth": {"vth_p": vth[0], "vth_n": vth[1]}}
    if len(temps) != 1:
        raise ChainError(f"the corners {list(corners)} are at different temperatures {sorted(temps)}")
    try:
        res = indep_chain.measure_path(stages, cfg["input_transition_ns"], cfg["load_pf"], temps.pop(), si,
                                       work, thresholds)
    except indep_deck.IndepError as e:
        raise ChainError(f"timed path ngspice chain: {e}") from None
    runs = (indep_chain.measure_path.last_info or {}).get("runs") or []
    if not runs:
        raise ChainError(f"timed path ngspice chain in {work}: no deck was run")
    return {c: res[i] for i, c in enumerate(corners)}, meta, runs[-1]["deck"]


# ---------------------------------------------------------------- the check

def timed_path(run_dir, work_dir=None, lib_dir=None, vth=None, thresholds=None, which: str = "xor6",
               corners=CORNERS) -> dict:
    """Run the TIMED PATH check of chain `which` (CHAINS) on the Liberty corners of run_dir (read only).

    corners: the corners timed, a part of CORNERS (all by default; a fault run that wrote nom125
    alone times nom125).
    work_dir: where the gate-level netlist, the STA runs and the ngspice deck go (default
    run_dir/chain, run_dir/chain_user for the user's chain).  vth: (|Vth| PMOS, |Vth| NMOS) in V
    for the corners' sigma-to-volt conversion, default VTH_SOURCE(run_dir/indep/vth_own) (the
    independent path's own reading); thresholds: {delay, slew_lo, slew_hi}, default
    THRESHOLD_SOURCE() (the independent path's own kit-header reader).
    Returns {ok, why, rows, stages, corners, senses, timings, sdc, files, chain}; rows as
    timed_path_verdict gives them."""
    run_dir = Path(run_dir)
    work = Path(work_dir) if work_dir is not None else run_dir / ("chain" if which == "xor6" else f"chain_{which}")
    corners = tuple(corners)
    if not corners or any(c not in CORNERS for c in corners) or len(set(corners)) != len(corners):
        raise ChainError(f"corners {list(corners)}: the timed path runs some of {list(CORNERS)}, each once")
    work.mkdir(parents=True, exist_ok=True)
    s = spec.load()
    cfg = chain_config(which)
    timings: dict = {}
    t0 = time.time()
    lib_dir = Path(lib_dir) if lib_dir is not None else run_dir / "lib"
    libs = {c: lib_dir / libwrite.liberty_name(c) for c in corners}
    for c, p in libs.items():
        if not p.is_file():
            raise ChainError(f"Liberty {p} of corner {c} does not exist")
    net_v = work / "chain.v"
    net_v.write_text(signoff.chain_verilog(cfg["stages"], side_port=side_port))
    case = case_values(cfg)

    sta, calc, plain, sdc, corner_meta = {}, {}, {}, {}, {}
    sense_list = None
    for c in corners:
        t = time.time()
        # the interconnect of the corner: the specification's corner-RC pair of the Liberty's corner
        oc, rc = libwrite.corner_rc_of(libs[c])
        r = signoff.sta_chain_delay(libs[c], net_v, "chain", {**cfg, "parasitics": rc, "case": case},
                                    work / f"sta_{c}", n_stages=cfg["length"])
        timings[f"sta_{c}_s"] = time.time() - t
        if not r.ok and (r.other_reason or set(r.no_path) - set(EDGES)):
            raise ChainError(f"OpenSTA on {libs[c]} failed: {r.other_reason or r.reason} (log {r.log})")
        # an input edge for which OpenSTA times no path (its case analysis disables a stage's arcs,
        # as a timing_sense that contradicts the cell's function does): no arrival, no edges; the
        # row fails, and the path sum and ngspice are still run and judged
        sdc[c] = {"sdc": r.sdc, "units": r.units, "wire_cap_pf": r.wire_cap_pf, "script": r.script,
                  "corner_rc": [oc, rc]}
        sta[c] = {"rise": r.rise_ns, "fall": r.fall_ns, "no_path": list(r.no_path),
                  "stages": {e: sta_stage_delays(r.points[e]) if e not in r.no_path else None for e in EDGES},
                  "out_edges": {e: sta_stage_edges(r.points[e], r.edges.get(e, {})) if e not in r.no_path else None
                                for e in EDGES}}
        t = time.time()
        models = stage_models(libs[c], cfg)
        sl = senses(models)
        if sense_list is not None and sl != sense_list:
            raise ChainError(f"timing_sense of the path arcs differ between corners: {sense_list} and {sl}")
        sense_list = sl
        calc[c], plain[c] = {}, {}
        for e in EDGES:
            total, per = calc_path(models, cfg, e)
            calc[c][e] = {"path_ns": total, "stage_ns": [p[0] for p in per], "slew_ns": [p[1] for p in per],
                          "edges": [p[2] for p in per]}
            plain[c][e] = calc_path(models, cfg, e, merge=False)[0]
        timings[f"calc_{c}_s"] = time.time() - t
        corner_meta[c] = {"liberty": str(libs[c]), "library": models[0]["name"]}
    t = time.time()
    try:
        if vth is None:
            vth = VTH_SOURCE(run_dir / "indep" / "vth_own")     # shared with the other checks (cached)
        if thresholds is None:
            thresholds = THRESHOLD_SOURCE()
    except ChainError:
        raise
    except Exception as e:       # the independent |Vth| or threshold reader could not give its value
        raise ChainError(f"timed path: the independent |Vth| or thresholds: {type(e).__name__}: {e}") from None
    timings["indep_inputs_s"] = time.time() - t
    t = time.time()
    sp, sp_meta, deck = spice_chain(run_dir, cfg, work / "indep_chain", vth, thresholds, corners=corners)
    timings["spice_wall_s"] = time.time() - t
    for c in corners:
        corner_meta[c].update(sp_meta[c])

    rows, stages = [], {}
    for c in corners:
        for e in EDGES:
            rows.append({"corner": c, "edge": e, "sta_ns": sta[c][e], "calc_ns": calc[c][e]["path_ns"],
                         "spice_ns": sp[c][e]["path_ns"], "calc_plain_ns": plain[c][e]})
            stages[f"{c} {e}"] = {"sta_ns": sta[c]["stages"][e], "calc_ns": calc[c][e]["stage_ns"],
                                  "spice_ns": sp[c][e]["stage_ns"], "calc_slew_ns": calc[c][e]["slew_ns"],
                                  "spice_slew_ns": sp[c][e]["slew_ns"], "out_edges": sta[c]["out_edges"][e],
                                  "sta_no_path": e in sta[c]["no_path"],
                                  "calc_out_edges": calc[c][e]["edges"], "spice_out_edges": sp[c][e]["out_edges"]}
    words = [f"{st['cell']} {st['pin']}" for st in cfg["stages"]]
    v = timed_path_verdict(rows, s["bounds"], corners=corners, stages=stages, n_stages=cfg["length"],
                           stage_words=words)
    timings["total_s"] = time.time() - t0
    return {"ok": v["ok"], "why": v["why"], "rows": v["rows"], "stages": stages, "corners": corner_meta,
            "senses": sense_list, "thresholds": dict(thresholds), "timings": timings, "sdc": sdc,
            "chain": {"name": which, "stages": cfg["stages"], "case": case, "words": describe(cfg)},
            "files": {"netlist": str(net_v), "deck": deck, **{f"sta_{c}": str(work / f"sta_{c}") for c in corners}}}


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
