"""The chain's leakage: OpenSTA's report_power against the written leakage_power of the states.

With the chain's input `in` held at 0 or at 1 and every side input held by set_case_analysis
(ucurve.signoff.chain.case_values), every cell of the chain sits in one state.  The check compares,
for each Liberty corner (run_dir/lib/ucurve_<corner>.lib) and each input value:

1. OpenSTA's reading (ucurve.signoff.sta_yosys.sta_chain_power): the Leakage column of
   report_power's Total row and of report_power -instances, in W.
2. The written sum (liberty_leak_sum): each stage's state (chain_states: the path pin from `in` or
   the previous stage's output, by the `function` of the written library, the side pins from the
   chain's configuration), the one leakage_power group of the stage's cell whose `when` holds on
   that state, its value in the library's leakage_power_unit converted to W, summed over the stages.

OpenSTA 3.1.0 takes, for a cell whose inputs are all held, the leakage_power group whose `when`
holds (measured: see sta_chain_power's docstring), so the two agree when the library is read as
written.  Verdict (chain_power_verdict) per (corner, input value): |STA - written| <= tolerance,
the total and every instance; the pins' logic values that OpenSTA gives each instance equal the
states of chain_states; and per corner the two input values give different OpenSTA totals.

Tolerance: REL_TOL = 1e-3 relative, or half a unit of the last digit OpenSTA printed, whichever is
larger.  OpenSTA keeps leakage values in single precision (relative rounding 6e-8) and prints them
here with 9 digits after the point (resolution at most 5e-10 relative); the written values have 10
significant digits.  Measured on samples/ucurve_sample125.lib (the user's chain): the totals agree
to 5.0e-8 (in = 0) and 1.4e-8 (in = 1) relative, each instance to 5.8e-8 at most.  1e-3 is four
orders above that noise.  Of the twelve states the chain's cells take there, eleven differ from
every other state of their cell by 1.9 % or more of their leakage (the least: o2bb2ai_2
!A1_N&A2_N&B1&!B2 at in = 1 against !A1_N&A2_N&!B1&B2, 1.96 %), so a wrong state of one of those
instances fails the per-instance comparison; the
twelfth, o2bb2ai_2 A1_N&A2_N&B1&!B2 at in = 0, has the leakage of A1_N&A2_N&!B1&B2 to 1e-8 (B1 and
B2 swapped, the output held by A1_N&A2_N), which no leakage tolerance tells apart: the pins' logic
values that OpenSTA prints are compared with chain_states for that.
"""
from __future__ import annotations

import math
from pathlib import Path

from ..kit import cells as cellmod
from ..liberty import parse as lp
from ..liberty import write as libwrite
from .. import spec
from . import chain as chainmod
from . import sta_yosys as signoff

CORNERS = chainmod.CORNERS
IN_VALUES = (0, 1)
REL_TOL = 1e-3


class ChainPowerError(RuntimeError):
    pass


# ---------------------------------------------------------------- Liberty function syntax

# eval_function's words for each kind of ucurve.kit.cells.FunctionError
_REFUSED = {"token": "cannot read {expr!r} at {at!r}", "empty": "empty expression {expr!r}",
            "end": "{expr!r} ends early", "paren": "{expr!r}: missing )",
            "pin": "{expr!r} names pin {at!r}, which has no value (pins {pins})",
            "value": "{expr!r}: pin {at} = {value!r}, want 0 or 1",
            "unexpected": "{expr!r}: unexpected {at!r}", "left": "{expr!r}: cannot read {rest!r}"}


def eval_function(expr: str, values: dict) -> int:
    """A Liberty boolean expression (function, when) on {pin: 0 or 1}.

    Syntax: pin names, the constants 0 and 1, parentheses, ! (prefix) and ' (postfix) NOT, ^ XOR,
    & or * or two operands side by side (a space) AND, | or + OR; precedence in that order, the
    Liberty format's.  A pin that `values` lacks, a value other than 0 or 1, or text that cannot be
    read raises ChainPowerError.

    The reader is the kit's (ucurve.kit.cells.evaluate, with constants and strict values); what
    this wrapper keeps apart from ucurve.kit.cells.eval_function: it reads the constants 0 and 1,
    refuses a value other than 0 or 1 (the kit's reads the lowest bit), takes one pair of double
    quotes off the ends (the kit's takes off every double quote there), and words its refusals as
    ChainPowerError."""
    text = str(expr).strip()
    if len(text) >= 2 and text[0] == text[-1] == '"':
        text = text[1:-1]
    try:
        return cellmod.evaluate(text, values, constants=True, strict=True)
    except cellmod.FunctionError as e:
        at = e.at
        raise ChainPowerError(_REFUSED[e.kind].format(
            expr=expr, at=at, pins=sorted(values), value=values.get(at) if isinstance(at, str) else None,
            rest=" ".join(at) if isinstance(at, list) else "")) from None


# ---------------------------------------------------------------- the states of the chain

def kit_functions(cfg: dict) -> dict:
    """{cell: output function} of the chain's cells from the kit's Liberty (ucurve.kit.cells)."""
    return {st["cell"]: cellmod.load_cell(st["cell"]).function for st in cfg["stages"]}


def _lib_cell(lib: lp.Group, short: str) -> lp.Group:
    found = lib.sub("cell", spec.cell_name(short))
    if len(found) != 1:
        raise ChainPowerError(f"library {lib.name}: {len(found)} cells named {spec.cell_name(short)}")
    return found[0]


def lib_functions(lib, cfg: dict) -> dict:
    """{cell: function} of the chain's cells from a Liberty's output pin `function` (the stage's
    `out` pin)."""
    lib = _read(lib)
    out = {}
    for k, st in enumerate(cfg["stages"]):
        cg = _lib_cell(lib, st["cell"])
        pins = cg.sub("pin", st["out"])
        if len(pins) != 1 or pins[0].attr("direction") != "output":
            raise ChainPowerError(f"library {lib.name}: cell {cg.name} has no output pin {st['out']}")
        f = pins[0].attr("function")
        if not f:
            raise ChainPowerError(f"library {lib.name}: cell {cg.name} pin {st['out']} has no function")
        out[st["cell"]] = f
    return out


def chain_states(cfg: dict, in_value: int, functions: dict | None = None) -> list[dict]:
    """Each stage's input values with the chain's input held at in_value: {pin: 0 or 1}, the path
    pin first, then the side pins in the configuration's order.  Stage 0's path pin is in_value,
    each later path pin the previous stage's output by its cell's function (`functions`,
    {cell: function}; default the kit's, kit_functions), the side pins the configuration's."""
    if isinstance(in_value, bool) or in_value not in (0, 1):
        raise ChainPowerError(f"chain input {in_value!r}: want 0 or 1")
    stages = cfg.get("stages") if isinstance(cfg, dict) else None
    if not isinstance(stages, list) or not stages:
        raise ChainPowerError(f"chain configuration {cfg!r}: no stages")
    if functions is None:
        functions = kit_functions(cfg)
    out, v = [], int(in_value)
    for k, st in enumerate(stages):
        sides = dict(st["sides"])
        if st["pin"] in sides:
            raise ChainPowerError(f"stage {k} ({st['cell']}): path pin {st['pin']} is also a side pin")
        state = {st["pin"]: v, **{p: int(x) for p, x in sides.items()}}
        if st["cell"] not in functions:
            raise ChainPowerError(f"stage {k}: no function of {st['cell']}")
        try:
            v = eval_function(functions[st["cell"]], state)
        except ChainPowerError as e:
            raise ChainPowerError(f"stage {k} ({st['cell']}): function {e}") from None
        out.append(state)
    return out


def state_words(state: dict) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state.items())


# ---------------------------------------------------------------- the written sum

def _read(lib) -> lp.Group:
    if isinstance(lib, lp.Group):
        return lib
    try:
        return libwrite.read_back(lib)
    except lp.LibertyParseError as e:
        raise ChainPowerError(f"Liberty cannot be read: {e}") from None


def leakage_unit_W(lib) -> tuple[str, float]:
    """(leakage_power_unit as written, W per unit) of a Liberty."""
    lib = _read(lib)
    u = lib.attr("leakage_power_unit")
    if not u:
        raise ChainPowerError(f"library {lib.name} has no leakage_power_unit")
    try:
        return u, cellmod.unit_scale(u, "W")
    except cellmod.CellError as e:
        raise ChainPowerError(f"library {lib.name}: leakage_power_unit: {e}") from None


def liberty_leak_sum(lib, cfg: dict, in_value: int) -> tuple[float, list[dict]]:
    """The written leakage of the chain with its input held at in_value: (total W, one row per
    stage {stage, instance, cell, state, out, when, related_pg_pin, value, unit, leakage_W}).

    The states come from chain_states with the library's own functions (lib_functions); each
    stage's leakage is the one leakage_power group of its cell whose `when` holds on its state.
    A cell without leakage_power groups, a group without `when` or `value`, a value that is not a
    finite number >= 0, and a state on which no `when` or more than one holds raise
    ChainPowerError naming the stage, cell, state and groups."""
    lib = _read(lib)
    unit, scale = leakage_unit_W(lib)
    funcs = lib_functions(lib, cfg)
    states = chain_states(cfg, in_value, funcs)
    rows, total = [], 0.0
    for k, (st, state) in enumerate(zip(cfg["stages"], states)):
        cg = _lib_cell(lib, st["cell"])
        where = f"stage {k} ({cg.name}, state {state_words(state)})"
        groups = cg.sub("leakage_power")
        if not groups:
            raise ChainPowerError(f"{where}: the cell has no leakage_power group")
        hits = []
        for g in groups:
            when = g.attr("when")
            if not when:
                raise ChainPowerError(f"{where}: a leakage_power group at line {g.line} has no when")
            try:
                holds = eval_function(when, state)
            except ChainPowerError as e:
                raise ChainPowerError(f"{where}: leakage_power when {e}") from None
            if holds:
                hits.append(g)
        if len(hits) != 1:
            raise ChainPowerError(f"{where}: {len(hits)} leakage_power groups whose when holds "
                                  f"({[g.attr('when') for g in hits]}; the cell's: "
                                  f"{[g.attr('when') for g in groups]}); want exactly one")
        g = hits[0]
        raw = g.attr("value")
        try:
            v = float(raw)
        except (TypeError, ValueError):
            raise ChainPowerError(f"{where}: leakage_power when {g.attr('when')!r}: value {raw!r} is not a number") from None
        if not math.isfinite(v) or v < 0:
            raise ChainPowerError(f"{where}: leakage_power when {g.attr('when')!r}: value {raw!r} is not a finite number >= 0")
        rows.append({"stage": k, "instance": f"x{k}", "cell": st["cell"], "state": dict(state),
                     "out": eval_function(funcs[st["cell"]], state), "when": g.attr("when"),
                     "related_pg_pin": g.attr("related_pg_pin"), "value": v, "unit": unit,
                     "leakage_W": v * scale})
        total += v * scale
    return total, rows


# ---------------------------------------------------------------- verdict

def _num(x):
    if isinstance(x, (bool, str, bytes)) or x is None:
        return None
    try:
        v = float(x)
    except (TypeError, ValueError):
        return None
    return v if math.isfinite(v) else None


def _tol(lib_w: float, resolution, rel_tol: float) -> float:
    r = _num(resolution)
    return max(rel_tol * abs(lib_w), r if r is not None and r >= 0 else 0.0)


def chain_power_verdict(rows, rel_tol: float = REL_TOL, corners=CORNERS, in_values=IN_VALUES) -> dict:
    """Decide each row and the whole check.

    rows: [{corner, in, sta_W, sta_resolution_W, lib_W, sta_instances_W, sta_instance_resolution_W,
    lib_instances_W, sta_states, lib_states}], one per (corner, input value); the instance and
    state keys may be left out (then only the totals are compared).  Tolerance: max(rel_tol x
    written, printed resolution).  Returns {"ok", "why", "rows"}, each row copied with
    d_W = STA - written, rel = d_W / written, ok and why.  A missing or repeated row, a missing or
    non-finite reading, an instance missing on either side, states that differ, and a corner whose
    two input values give the same OpenSTA total (within the tolerance) fail."""
    why = []
    tol_rel = _num(rel_tol)
    if tol_rel is None or tol_rel < 0:
        why.append(f"tolerance {rel_tol!r} is not a number >= 0")
        tol_rel = None
    want = [(c, v) for c in corners for v in in_values]
    seen, out_rows, totals = set(), [], {}
    for r in rows if isinstance(rows, (list, tuple)) else []:
        r = dict(r) if isinstance(r, dict) else {"row": r}
        key = (r.get("corner"), r.get("in"))
        r_why = []
        if key not in want:
            r_why.append(f"row {key} is not one of {want}")
        elif key in seen:
            r_why.append(f"row {key} given twice")
        seen.add(key)
        sta_w, lib_w = _num(r.get("sta_W")), _num(r.get("lib_W"))
        if sta_w is None:
            r_why.append(f"OpenSTA reading sta_W = {r.get('sta_W')!r} is missing or not a finite number")
        if lib_w is None:
            r_why.append(f"written sum lib_W = {r.get('lib_W')!r} is missing or not a finite number")
        r["d_W"] = r["rel"] = None
        if sta_w is not None and lib_w is not None:
            r["d_W"] = sta_w - lib_w
            r["rel"] = r["d_W"] / lib_w if lib_w else None
            if tol_rel is not None:
                tol = _tol(lib_w, r.get("sta_resolution_W"), tol_rel)
                r["tol_W"] = tol
                if abs(r["d_W"]) > tol:
                    r_why.append(f"|STA - written| = {abs(r['d_W']):.4e} W > {tol:.4e} W "
                                 f"(STA {sta_w:.9e} W, written {lib_w:.9e} W)")
            if key in want and key not in totals:
                totals[key] = (sta_w, lib_w)
        li, si = r.get("lib_instances_W"), r.get("sta_instances_W")
        if li is not None or si is not None:
            li, si = dict(li or {}), dict(si or {})
            res_i = dict(r.get("sta_instance_resolution_W") or {})
            for inst in sorted(set(li) | set(si)):
                a, b = _num(si.get(inst)), _num(li.get(inst))
                if a is None:
                    r_why.append(f"instance {inst}: no OpenSTA reading")
                elif b is None:
                    r_why.append(f"instance {inst}: no written leakage")
                elif tol_rel is not None and abs(a - b) > _tol(b, res_i.get(inst), tol_rel):
                    r_why.append(f"instance {inst}: STA {a:.9e} W, written {b:.9e} W")
        ls, ss = r.get("lib_states"), r.get("sta_states")
        if ls is not None or ss is not None:
            ls, ss = dict(ls or {}), dict(ss or {})
            for inst in sorted(set(ls) | set(ss)):
                if ls.get(inst) != ss.get(inst):
                    r_why.append(f"instance {inst}: OpenSTA holds {ss.get(inst)}, the chain's state is {ls.get(inst)}")
        r["ok"] = not r_why
        r["why"] = "; ".join(r_why)
        out_rows.append(r)
        if r_why:
            why.append(f"{key[0]} in={key[1]}: {r['why']}")
    if not isinstance(rows, (list, tuple)):
        why.append(f"rows: expected a list, got {type(rows).__name__}")
    for key in want:
        if key not in seen:
            why.append(f"row {key[0]} in={key[1]} is missing")
    for c in corners:
        got = [totals.get((c, v)) for v in in_values]
        if tol_rel is not None and len(got) == 2 and None not in got:
            (s0, l0), (s1, l1) = got
            if abs(s0 - s1) <= tol_rel * max(abs(l0), abs(l1)):
                why.append(f"{c}: OpenSTA gives the same total for in={in_values[0]} and in={in_values[1]} "
                           f"({s0:.9e} W, {s1:.9e} W): the case analysis is not seen")
    return {"ok": not why, "why": why, "rows": out_rows}


# ---------------------------------------------------------------- the check

def chain_power_row(lib_path, cfg: dict, in_value: int, net_v, work: Path, corner: str = "") -> dict:
    """One row for chain_power_verdict: OpenSTA on lib_path and the written sum, the chain's input
    held at in_value.  A failed OpenSTA reading leaves sta_W None and says why in sta_why."""
    case = {"in": int(in_value), **chainmod.case_values(cfg)}
    r = signoff.sta_chain_power(lib_path, net_v, "chain", case, work)
    lib_w, stages = liberty_leak_sum(lib_path, cfg, in_value)
    unit, _ = leakage_unit_W(lib_path)
    row = {"corner": corner, "in": int(in_value), "liberty": str(lib_path),
           "sta_W": r.leakage_W if r.ok else None, "sta_resolution_W": r.resolution_W,
           "sta_why": r.reason, "sta_log": r.log, "sta_units": dict(r.units),
           "lib_W": lib_w, "lib_unit": unit, "stages": stages,
           "sta_instances_W": dict(r.instances_W), "sta_instance_resolution_W": dict(r.instance_resolution_W),
           "lib_instances_W": {s["instance"]: s["leakage_W"] for s in stages},
           "sta_states": {i: r.inputs.get(i) for i in r.cells} if r.ok else {},
           "lib_states": {s["instance"]: s["state"] for s in stages}}
    if r.ok and r.units.get("power") != unit:
        row["sta_W"] = None
        row["sta_why"] = f"report_units power {r.units.get('power')!r}, the library's leakage_power_unit {unit!r}"
    return row


def check_chain_power(run_dir, work_dir=None, lib_dir=None, which: str = "user", corners=CORNERS,
                      rel_tol: float = REL_TOL) -> dict:
    """The check on the Liberty corners of run_dir (read only): chain `which` of
    ucurve.signoff.chain.chain_config, each corner of `corners` (lib_dir/ucurve_<corner>.lib,
    default run_dir/lib) and each input value of IN_VALUES.  work_dir: where the netlist and the
    OpenSTA runs go (default run_dir/chain_power_<which>).  Returns chain_power_verdict's dict with
    the chain and the files."""
    run_dir = Path(run_dir)
    work = Path(work_dir) if work_dir is not None else run_dir / f"chain_power_{which}"
    work.mkdir(parents=True, exist_ok=True)
    lib_dir = Path(lib_dir) if lib_dir is not None else run_dir / "lib"
    cfg = chainmod.chain_config(which)
    net_v = work / "chain.v"
    net_v.write_text(signoff.chain_verilog(cfg["stages"], side_port=chainmod.side_port))
    rows = []
    for c in corners:
        lib = lib_dir / libwrite.liberty_name(c)
        if not lib.is_file():
            raise ChainPowerError(f"Liberty {lib} of corner {c} does not exist")
        for v in IN_VALUES:
            rows.append(chain_power_row(lib, cfg, v, net_v, work / f"sta_{c}_in{v}", corner=c))
    verdict = chain_power_verdict(rows, rel_tol=rel_tol, corners=corners)
    for r in verdict["rows"]:
        if r.get("sta_W") is None and r.get("sta_why"):
            verdict["why"].append(f"{r['corner']} in={r['in']}: OpenSTA: {r['sta_why']}")
    verdict.update(chain={"name": which, "stages": cfg["stages"], "words": chainmod.describe(cfg)},
                   files={"netlist": str(net_v), "work": str(work)})
    return verdict
