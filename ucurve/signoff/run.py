"""The sign-off stage of `ucurve run`: the check runner.  run_all makes every check on what the run
wrote, leaves out what misses, and writes the final library and surfaces, the report and the list
of unmet figures; gate, not_run and run_problems are its verdict plumbing.

Checks (limits from spec.toml [bounds]), in the order they run, by the module that makes them:
  check_kit       model_domain, nominal_vth, kit_median
  check_liberty   per corner: arc_attributes, unseen_liberty, centre_liberty (the written tables at
                  the centres of their cells), leakage_power, capacitance
  check_surfaces  unseen_surfaces, leak_heldout, leak_interior, and the score leak_interior_score
  check_optimum   cell_d_unseen, cell_p_leak (the cell's delay D and leakage P surfaces, with the
                  surfaces' checks); optimum_sampling, optimum_confirm (the constant-delay leakage
                  extremes: solved on surfaces.json, compared with a dense sampling, confirmed by
                  ngspice on both paths; stage "optimum", which writes optimum.json)
  check_history   history_effect (stage "history": the DC start of the tables against a start right
                  after the opposite input edge, measured by ngspice; writes history.json; a
                  difference beyond the unseen-point limit is a stated limitation on the list)
  run_all         sta_read, yosys_map_equiv (by sta_yosys), timed_path, timed_path_user,
                  timed_path_xorb (by chain) on the final library (timed_path: the six-xor2 chain
                  on A; timed_path_user: the user's path through the six cells; timed_path_xorb:
                  six xor2_1 on B with A low).  A run without the sign-off stage that names
                  chains in timed_path (a fault run) times them on the run's own Liberty.
The independent measurements the checks judge against, and their cache: indep_runs.  What these
modules share (SignoffError, load_json, the fixed cases, TABLES, with_cell_errors): common.  A cell
whose Liberty model misses a check, or that a check could not measure or judge, is left out of the
final library; a surface that misses is marked excluded in surfaces.json.  Both stand on the list
of unmet figures with their figures.  A check that raises, cannot judge its rows or is absent did
not run: the run fails (run_problems) and the check stands on the list with its reason.
"""
from __future__ import annotations

import json
import time
from pathlib import Path

from .. import spec
from ..liberty import write as libwrite
from ..rsm import surfaces
from . import check_chain_corner, check_history, check_kit, check_liberty, check_optimum, check_surfaces, indep_runs, words
from .common import CASES, SignoffError, load_json

# checks whose miss fails the run as a whole (a cell, arc or surface that misses is left out instead)
GATES_TRACKED = ("sta_read", "yosys_map_equiv", "timed_path", "timed_path_user", "timed_path_xorb", "nominal_vth",
                 "model_domain",
                 "optimum_sampling", "chain_sampling", "chain_power")


def _designs() -> list[tuple[Path, str]]:
    d = CASES / "designs"
    out = []
    for p in sorted(d.glob("*.v")):
        out.append((p, p.stem))
    if not out:
        raise SignoffError(f"no designs in {d}")
    return out


def final_char(char: dict, excluded: dict) -> dict:
    c = dict(char)
    c["cells"] = {n: v for n, v in char["cells"].items() if spec.short_name(n) not in excluded}
    return c


SCORES = ("leak_interior_score",)      # figures that choose and gate nothing


TIMED_PATHS = ("timed_path", "timed_path_user", "timed_path_xorb")     # chain.CHECK_NAME, in its order


def _named_chains(timed_path) -> tuple:
    """The chains a run_all timed_path argument names: () for a bool, else its chain names."""
    if isinstance(timed_path, bool):
        return ()
    from . import chain
    out = tuple(timed_path)
    for w in out:
        if w not in chain.CHAINS:
            raise SignoffError(f"timed_path {timed_path!r}: {w!r} is not a chain of {list(chain.CHAINS)}")
    return out


def expected_checks(corners, timed_path, stages) -> list[str]:
    """Every check a run_all call with these arguments must hold in checks.json."""
    out = []
    if "kit" in stages:
        out += ["model_domain", "nominal_vth", "kit_median"]
    if "liberty" in stages:
        for t in corners:
            out += [f"arc_attributes_{t}", f"unseen_liberty_{t}", f"centre_liberty_{t}", f"leakage_power_{t}",
                    f"capacitance_{t}"]
    if "surfaces" in stages:
        out += ["unseen_surfaces", "leak_heldout", "leak_interior", "cell_d_unseen", "cell_p_leak"]
    if "optimum" in stages:
        out += ["optimum_sampling", "optimum_confirm"]
    if "chain" in stages:
        out += list(check_chain_corner.STAGE_CHECKS)
    if "history" in stages:
        out += [check_history.CHECK]
    if "signoff" in stages:
        out += ["sta_read", "yosys_map_equiv"] + (list(TIMED_PATHS) if timed_path else [])
    elif _named_chains(timed_path):
        from . import chain
        out += [chain.CHECK_NAME[w] for w in _named_chains(timed_path)]
    return out


def not_run(name: str, why: str) -> dict:
    return {"check": name, "ok": False, "not_run": why, "groups": {}}


def gate(checks: dict, name: str, fn) -> dict:
    """Run one check into checks[name].  A check that raises, or whose verdict could not judge its
    rows (a `why` of the verdict), did not run: it fails, with the reason."""
    try:
        c = fn()
    except Exception as e:                 # a check that cannot run fails, with its reason
        c = not_run(name, f"{type(e).__name__}: {e}")
    else:
        why = c.get("why")
        if isinstance(why, str) and why:
            c["not_run"] = why
            c["ok"] = False
    checks[name] = c
    return c


def run_problems(checks: dict, expected: list[str]) -> dict:
    """{check: why} for every check that did not run, could not judge a cell, or (a gate of
    GATES_TRACKED) missed.  The run fails when there is any."""
    out = {}
    for name in expected:
        if name not in checks:
            checks[name] = not_run(name, "absent: the check was not made")
    for name, c in checks.items():
        if name in SCORES:
            continue
        if c.get("not_run"):
            out[name] = f"did not run: {c['not_run']}"
        elif c.get("not_judged"):
            out[name] = "could not judge " + "; ".join(f"{g}: {w}" for g, w in c["not_judged"].items())
        elif name in GATES_TRACKED and c.get("ok") is not True:
            out[name] = "missed"
    return out


def run_all(run_dir: Path, corners=("nom125", "sample125"), timed_path=True,
            stages: tuple = ("kit", "liberty", "surfaces", "optimum", "chain", "history", "signoff")) -> dict:
    """Every check; writes lib/final/*.lib, surfaces.json, checks.json and report.md in run_dir.

    timed_path: True times every chain (chain.CHAINS) on the final library in the sign-off stage;
    False none.  Without the sign-off stage, a tuple of chain names (a fault run: ("xorb",)) times
    those chains on the run's own Liberty run_dir/lib at the corners of `corners` that the timed
    path runs (chain.CORNERS)."""
    run_dir = Path(run_dir)
    t0 = time.time()
    s = spec.load()
    checks: dict = {}
    excluded: dict = {}          # cell -> [reasons]
    chars = {t: load_json(run_dir / f"char_{t}.json") for t in corners}
    libs = {t: libwrite.read_back(run_dir / "lib" / libwrite.liberty_name(t)) for t in corners}

    def exclude_failing(c: dict):
        for g, v in c.get("groups", {}).items():
            if not v["ok"]:
                excluded.setdefault(g.split()[0], []).append(f"{c['check']}: {g}: {words.group_words(v)}")

    if "kit" in stages:
        gate(checks, "model_domain", lambda: check_kit.check_model_domain(run_dir))
        gate(checks, "nominal_vth", lambda: check_kit.check_nominal_vth(run_dir))
        exclude_failing(gate(checks, "kit_median", lambda: check_kit.check_kit_median(load_json(run_dir / "char_nom25.json"))))
    if "liberty" in stages:
        for t in corners:
            exclude_failing(gate(checks, f"arc_attributes_{t}", lambda: check_liberty.check_arc_attributes(t, chars[t], libs[t])))
            exclude_failing(gate(checks, f"unseen_liberty_{t}", lambda: check_liberty.check_unseen_liberty(
                run_dir, t, chars[t], libs[t], indep_runs.indep_liberty(run_dir, t, chars[t], libs[t]))))
            exclude_failing(gate(checks, f"centre_liberty_{t}", lambda: check_liberty.check_centre_liberty(
                t, chars[t], libs[t], indep_runs.indep_centres(run_dir, t, chars[t], libs[t]))))
            try:
                lc = indep_runs.indep_leak_cap(run_dir, t, chars[t], libs[t])
                cl, cc = check_liberty.check_leak_cap(t, chars[t], libs[t], lc)
            except Exception as e:              # neither check can run
                cl = cc = {"why": f"{type(e).__name__}: {e}"}
            exclude_failing(gate(checks, f"leakage_power_{t}", lambda: {"check": f"leakage_power_{t}", **cl}))
            exclude_failing(gate(checks, f"capacitance_{t}", lambda: {"check": f"capacitance_{t}", **cc}))
    if "surfaces" in stages:
        if not (run_dir / "surfaces_all.json").is_file():
            why = (f"{run_dir / 'surfaces_all.json'} is missing: the run made no grid and no surfaces "
                   "(ucurve run --no-grid), so the surfaces are not checked")
            for name in ("unseen_surfaces", "leak_heldout", "leak_interior", "cell_d_unseen", "cell_p_leak"):
                checks[name] = not_run(name, why)
        else:
            surf = load_json(run_dir / "surfaces_all.json")
            m = mi = None
            try:
                m = indep_runs.indep_surfaces(run_dir, surf, s["temperature"]["signoff"])
                us, score = check_surfaces.check_unseen_surfaces(surf, m)
            except Exception as e:
                us, score = {"why": f"{type(e).__name__}: {e}"}, None
            gate(checks, "unseen_surfaces", lambda: {"check": "unseen_surfaces", **us})
            if score is not None:
                checks["leak_interior_score"] = score
            gate(checks, "leak_heldout", lambda: check_surfaces.check_leak_heldout(surf))
            try:
                mi = indep_runs.indep_interior(run_dir, surf, s["temperature"]["signoff"])
                li = check_surfaces.check_leak_interior(surf, mi)
            except Exception as e:
                li = {"why": f"{type(e).__name__}: {e}"}
            gate(checks, "leak_interior", lambda: {"check": "leak_interior", **li})
            gate(checks, "cell_d_unseen", lambda: check_optimum.check_cell_d_unseen(surf, m) if m is not None
                 else {"why": "the independent measurement at the unseen shifts did not run: "
                        + checks["unseen_surfaces"].get("not_run", "")})
            gate(checks, "cell_p_leak", lambda: check_optimum.check_cell_p_leak(surf, mi) if mi is not None
                 else {"why": "the independent measurement at the interior shifts did not run: "
                        + checks["leak_interior"].get("not_run", "")})
            check_optimum.mark_cell_dp(surf, checks["cell_d_unseen"], checks["cell_p_leak"])
            for g, v in checks["leak_interior"].get("groups", {}).items():
                if v["ok"] or "error" in v:
                    continue
                cell, st = g.split(" ", 1)
                f = surf["cells"][cell]["leakage"][st]
                f["excluded"] = (f"between the grid's levels: {words.interior_words(v)}"
                                 + ("" if f["use"] else f"; on the held-out grid points {f['heldout_worst_ln']:.3f} ln"))
            for g, v in checks["unseen_surfaces"].get("groups", {}).items():
                if v["ok"] or "error" in v:
                    continue
                cell, key, tab = g.split(" ")
                f = surf["cells"][cell]["delay"][key][tab]
                v["line_bound_over_limit_difference"] = f["line_bound_over_limit_difference"]
                v["line_values_ns"] = f["line_values_ns"]
                f["excluded"] = f"unseen shifts: {words.unseen_words(v)}; fit {f['chosen']} (chosen on the grid points)"
            surfaces.write(surf, run_dir / "surfaces.json")
    if "optimum" in stages:
        if not (run_dir / "surfaces.json").is_file():
            why = (f"{run_dir / 'surfaces.json'} is missing: the run made no surfaces or the surfaces' checks did "
                   "not write them, so there is nothing to solve on")
            for name in ("optimum_sampling", "optimum_confirm"):
                checks[name] = not_run(name, why)
        else:
            try:
                check_optimum.run_stage(run_dir, load_json(run_dir / "surfaces.json"), s["temperature"]["signoff"],
                                        checks, gate)
            except Exception as e:          # the stage could not run: both checks fail with the reason
                for name in ("optimum_sampling", "optimum_confirm"):
                    if name not in checks or not checks[name].get("groups"):
                        checks[name] = not_run(name, f"{type(e).__name__}: {e}")
    if "chain" in stages:
        why = None
        if not (run_dir / "surfaces.json").is_file():
            why = f"{run_dir / 'surfaces.json'} is missing: no surfaces to solve the chain's corner on"
        elif not (run_dir / "chain_shifts.json").is_file():
            why = (f"{run_dir / 'chain_shifts.json'} is missing: the run did not simulate the user's chain over "
                   "the shifts (ucurve run --no-grid, or a cell of the chain not run)")
        if why:
            for name in check_chain_corner.STAGE_CHECKS:
                checks[name] = not_run(name, why)
        else:
            try:
                stats = load_json(run_dir / "stats.json") if (run_dir / "stats.json").is_file() else {}
                check_chain_corner.run_stage(run_dir, load_json(run_dir / "surfaces.json"), checks, gate,
                                             sample=stats.get("sample"))
            except Exception as e:          # the stage could not run: its checks fail with the reason
                for name in check_chain_corner.STAGE_CHECKS:
                    if name not in checks or not checks[name].get("groups"):
                        checks[name] = not_run(name, f"{type(e).__name__}: {e}")
    if "history" in stages:
        check_history.run_stage(run_dir, checks, gate)      # a stage that raises: history_effect did not run
    final = {}
    if "signoff" in stages:
        fdir = run_dir / "lib" / "final"
        fdir.mkdir(parents=True, exist_ok=True)
        for t in corners:
            fc = final_char(chars[t], excluded)
            if not fc["cells"]:
                raise SignoffError(f"corner {t}: every cell is excluded")
            final[t] = libwrite.write_liberty(fc, fdir / libwrite.liberty_name(t))
        from . import sta_yosys as signoff
        # every Liberty the run wrote, each on its own (the run's and the final library share library
        # names), and the final corners together as a multi-corner user reads them
        every = sorted((run_dir / "lib").rglob("*.lib"))
        sets = [[p] for p in every] + [[final[t] for t in corners]]

        def sta_reads():
            reads = []
            for k, ps in enumerate(sets):
                r = signoff.sta_read(ps, run_dir / "signoff" / f"sta_read_{k}")
                reads.append({"files": [str(Path(p).relative_to(run_dir)) for p in ps], "ok": r.ok, "details": r.details})
            return {"check": "sta_read", "ok": bool(reads) and all(x["ok"] for x in reads), "reads": reads}
        gate(checks, "sta_read", sta_reads)

        def yosys():
            ym = []
            for design, top in _designs():
                y = signoff.yosys_map_equiv(final[corners[0]], design, top, run_dir / "signoff" / f"yosys_{top}")
                ym.append({"design": top, "ok": y.ok, "details": y.details, "cells": y.cells, "n_cells": y.n_cells,
                           "area": y.area})
            return {"check": "yosys_map_equiv", "ok": bool(ym) and all(x["ok"] for x in ym), "designs": ym}
        gate(checks, "yosys_map_equiv", yosys)
        if timed_path:
            from . import chain
            for which in chain.CHAINS:
                name = chain.CHECK_NAME[which]
                gate(checks, name, lambda name=name, which=which: {
                    "check": name, **chain.timed_path(run_dir, lib_dir=run_dir / "lib" / "final", which=which)})
    if "signoff" not in stages and _named_chains(timed_path):
        from . import chain
        tc = tuple(c for c in corners if c in chain.CORNERS)
        for which in _named_chains(timed_path):
            name = chain.CHECK_NAME[which]
            gate(checks, name, lambda name=name, which=which: {
                "check": name, **chain.timed_path(run_dir, lib_dir=run_dir / "lib", which=which, corners=tc)})
    problems = run_problems(checks, expected_checks(corners, timed_path, stages))
    out = {"checks": checks, "excluded": excluded, "final_libs": {t: str(p) for t, p in final.items()},
           "problems": problems, "ok": not problems, "wall_s": time.time() - t0}
    (run_dir / "checks.json").write_text(json.dumps(out, indent=1, default=str))
    from . import report
    out["report_text"] = report.write(run_dir, out)
    return out
