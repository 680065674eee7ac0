"""The list of unmet figures: every figure not yet met and every part of the specification not yet
built, each with its reason.  Static parts come from spec.toml [[later]] (not built) and [[unmet]]
(figures measured outside CI, such as the speed benchmark of the full job, that miss); the rest from a run's
checks.json (cells left out of the library, surfaces left out, checks that missed) and from
tests/cases/listed_misses.toml (test cases that fail and stay in as listed misses)."""
from __future__ import annotations

import json
import tomllib
from pathlib import Path

from .. import spec
from .words import interior_words, unseen_words

REPO = Path(__file__).resolve().parents[2]


def collect(run_dir: Path | None) -> list[dict]:
    rows = [{"item": x["item"], "reason": x["reason"], "kind": "not built"} for x in spec.load().get("later", [])]
    rows += [{"item": x["item"], "reason": x["reason"], "kind": "unmet figure"} for x in spec.load().get("unmet", [])]
    rows += outside_domain(run_dir)
    lm = REPO / "tests" / "cases" / "listed_misses.toml"
    if lm.is_file():
        for x in tomllib.loads(lm.read_text()).get("miss", []):
            rows.append({"item": x["item"], "reason": x["reason"], "kind": "listed miss"})
    if run_dir is None:
        return rows + [LAGRANGE_ROW("no run folder was read, so no point is confirmed", "not run"),
                       {"item": "leaky corner of the user's chain (least and greatest chain leakage at its nominal "
                                "path delay)", "reason": "no run folder was read, so no corner is confirmed",
                        "kind": "not run"}]
    p = Path(run_dir) / "checks.json"
    if not p.is_file():
        rows.append({"item": f"checks of run {run_dir}", "reason": "checks.json is missing: the sign-off stage did not run", "kind": "not run"})
        return rows
    d = json.loads(p.read_text())
    for k in ("checks", "problems", "excluded"):
        if k not in d:
            raise ValueError(f"{p}: no {k!r}: not written by this ucurve's sign-off stage; run the checks again")
    for cell, whys in sorted(d["excluded"].items()):
        rows.append({"item": f"cell {cell} in the written library", "reason": "left out: " + "; ".join(whys), "kind": "unmet figure"})
    ch = d["checks"]
    us = ch.get("unseen_surfaces", {}).get("groups", {})
    b = spec.load()["bounds"]
    for g, v in sorted(us.items()):
        if not v["ok"] and "error" not in v:
            rows.append({"item": f"delay surface {g}", "reason": f"left out of surfaces.json: at the unseen shifts "
                         + unseen_words(v)
                         + f" (bound {b['unseen_rel']*100:g} % or {b['unseen_abs_ns']*1e3:g} ps, whichever is larger)"
                         + _bound_words(v.get("line_bound_over_limit_difference", {}), 1.0, "times the limit",
                                        "Td1 - Td0 (by either criterion)")
                         + _line_words(v.get("line_bound_over_limit_difference", {}), v.get("line_values_ns", {})),
                         "kind": "unmet figure"})
    lh = ch.get("leak_heldout", {}).get("groups", {})
    for g, v in sorted(lh.items()):
        if not v["ok"]:
            others = ", ".join(f"{k} {x:.3f} ln" for k, x in v["others"].items())
            rows.append({"item": f"leakage surface {g}", "reason": f"left out of surfaces.json: the {v['chosen']} model "
                         f"(chosen on the training points) is {v['worst_ln']:.3f} ln off on the held-out grid points "
                         f"against the bound of {b['leak_ln']} ln (the others, not chosen: {others})"
                         + _bound_words(v.get("line_bound_ln_paper", {}), b["leak_ln"], "ln",
                                        "ln(P1/P0) (the paper's model, by either criterion)")
                         + _part_words(v.get("line_bound_ln_parts", {}), b["leak_ln"]),
                         "kind": "unmet figure"})
    li = ch.get("leak_interior", {}).get("groups", {})
    for g, v in sorted(li.items()):
        if not v["ok"] and "error" not in v:
            rows.append({"item": f"leakage surface {g} between the grid's levels",
                         "reason": "left out of surfaces.json: " + interior_words(v), "kind": "unmet figure"})
    rows += centre_rows(Path(run_dir))
    rows += optimum_rows(Path(run_dir), ch)
    from . import check_chain_corner
    rows += check_chain_corner.unmet_rows(Path(run_dir), ch)
    from . import check_history
    rows += check_history.unmet_rows(ch)
    problems = d["problems"]
    for name, why in sorted(problems.items()):
        kind = "not run" if why.startswith(("did not run", "could not judge")) else "unmet figure"
        rows.append({"item": f"check {name}", "reason": why + " (see checks.json)", "kind": kind})
    return rows


def centre_rows(run_dir: Path) -> list[dict]:
    """A row for each table cell whose centre the product's refinement (ucurve.sim.charz.
    refine_centres) could not bring within the unseen-point limit with the values it may add
    (spec.toml [liberty] centre_max_added), per corner and cell, from char_<corner>.json."""
    rows = []
    for p in sorted(Path(run_dir).glob("char_*.json")):
        d = json.loads(p.read_text())
        for name, c in sorted(d.get("cells", {}).items()):
            miss = (c.get("centres") or {}).get("missed_after") or []
            if miss:
                where = "; ".join(f"slew {m['slew'][0]:.4g}-{m['slew'][1]:.4g} ns, load {m['load'][0]:.4g}-"
                                  f"{m['load'][1]:.4g} pF" for m in miss)
                rows.append({"item": f"table cell centres of {spec.short_name(name)} at {p.stem[len('char_'):]}",
                             "reason": f"{len(miss)} cells whose centre misses the unseen-point limit after the "
                                       f"refinement added its {c['centres']['max_added']} values per axis "
                                       f"(the product's own simulation): {where}",
                             "kind": "unmet figure"})
    return rows


def _bound_words(lb: dict, limit: float, unit: str, what: str) -> str:
    """The measured reason of a miss from the line bounds (ucurve.rsm.surfaces.line_bounds)."""
    if not lb:
        return "; no line bound recorded"
    a = max(lb, key=lb.get)
    x = lb[a]
    if x > limit:
        return (f"; no equation-(1) fit of {what} reaches the bound: on the grid line of {a} through nominal the "
                f"best quadratic misses by {x:.3f} {unit} (exact minimax over its five levels)")
    return (f"; the line bounds do not exclude an equation-(1) fit of {what} within the bound (largest {x:.3f} "
            f"{unit}, line of {a}): none of the candidates fitted here reached it")


def _line_words(lb: dict, vals: dict) -> str:
    """The simulated values on the grid line of the axis with the largest line bound."""
    if not lb or not vals:
        return ""
    a = max(lb, key=lb.get)
    if a not in vals:
        return ""
    return ("; simulated on the line of " + a + ": "
            + ", ".join(f"{v * 1e3:.2f} ps at {k:g} sigma" for k, v in vals[a]))


def _part_words(lb: dict, limit: float) -> str:
    if not lb:
        return ""
    k = max(lb, key=lb.get)
    if lb[k] > limit:
        return (f"; parts model: its part {k}, a quarter or more of the state's power on that line, misses by "
                f"{lb[k]:.3f} ln on its best quadratic (exact minimax over the five levels)")
    return f"; parts model: the largest line bound of a part is {lb[k]:.3f} ln ({k})"


AXIS_WORDS = {"dvth_p": "PMOS threshold shift", "dvth_n": "NMOS threshold shift",
              "dl_p": "PMOS length shift", "dl_n": "NMOS length shift"}


def outside_domain(run_dir: Path | None) -> list[dict]:
    """A row for each part of the paper's shift range (the grid's sigma_points, Table 1) that lies
    outside the specification's model domain, with the reason and, where the run measured it, the
    step at which the kit's model stops behaving physically (run_dir/domain.json)."""
    from ..sim import shifts
    s = spec.load()
    pts = s["grid"]["sigma_points"]
    dom = shifts.domain()
    meas = {}
    if run_dir is not None and (Path(run_dir) / "domain.json").is_file():
        from ..sim import domain
        try:
            v = domain.verdict(json.loads((Path(run_dir) / "domain.json").read_text()))
            meas = v.get("groups", {})
        except (ValueError, KeyError) as e:
            meas = {"error": str(e)}
    rows = []
    for a in shifts.AXES:
        lo, hi = dom[a]
        for side, a0, a1, inside in (("lower", min(pts), lo, lo > min(pts)), ("upper", hi, max(pts), hi < max(pts))):
            if not inside:
                continue
            why = shifts.domain_reason(a, side)
            if a in meas:
                why += f"; measured by this run: {meas[a][side + '_break']}"
            rows.append({"item": f"{AXIS_WORDS[a]} from {a0:g} to {a1:g} sigma ({a}), part of the paper's range",
                         "reason": f"outside the kit's model, refused by every entry: {why}",
                         "kind": "outside the model domain"})
    return rows


def render(rows: list[dict]) -> str:
    out = [f"List of unmet figures ({len(rows)} rows; the list is empty only when all is built and met)"]
    for i, r in enumerate(rows, 1):
        out.append(f"{i:3d}. [{r['kind']}] {r['item']}: {r['reason']}")
    return "\n".join(out)


def LAGRANGE_ROW(why: str, kind: str = "unmet figure") -> dict:
    """The row that stands while any constant-delay leakage point of any cell is not confirmed."""
    return {"item": "Lagrange solution (equations 10 and 11 and the four-axis problem): constant delay, least and "
                    "greatest leakage of every cell, confirmed by ngspice", "reason": why, "kind": kind}


def optimum_rows(run_dir: Path, ch: dict) -> list[dict]:
    """Rows of the constant-delay leakage extremes (run_dir/optimum.json, ucurve.signoff.check_optimum):
    each cell surface D or P that missed, each point not reported (with why), each stationary point
    outside the model domain (listed, never used), and the row "Lagrange solution" while any point of
    any cell is not confirmed."""
    rows = []
    for name in ("cell_d_unseen", "cell_p_leak"):
        for g, v in sorted(ch.get(name, {}).get("groups", {}).items()):
            if v["ok"] or "error" in v:
                continue
            fig = unseen_words(v) if "worst_ratio" in v else (
                f"{v['worst_ln']:.3f} ln against the bound of {spec.load()['bounds']['leak_ln']:g} ln"
                + (f" (worst at {v['at']} of the {v['n']} interior shifts)" if "at" in v else ""))
            rows.append({"item": f"cell surface {g}", "reason": "marked excluded in surfaces.json (its cell's "
                         "constant-delay points are not reported): " + fig, "kind": "unmet figure"})
    p = run_dir / "optimum.json"
    if not p.is_file():
        return rows + [LAGRANGE_ROW(f"{p} is missing: the optimum stage did not run or did not finish", "not run")]
    d = json.loads(p.read_text())
    missing = total = 0
    for cell, sol in sorted(d.get("cells", {}).items()):
        if "error" in sol:
            rows.append({"item": f"constant-delay leakage extremes of {cell}", "reason": f"not solved: {sol['error']}",
                         "kind": "unmet figure"})
            missing += 6
            total += 6
            continue
        for pr, r in sol["problems"].items():
            for o in r.get("outside", []):
                rows.append({"item": f"stationary point of {cell} on the {pr} plane outside the model domain",
                             "reason": f"listed, never used: ln(P1/P0) {o['value']:+.4f} there; " + "; ".join(o["breaks"]),
                             "kind": "stationary point outside the model domain"})
            for sense in ("least", "greatest"):
                total += 1
                x = r[sense]
                if not x.get("reported"):
                    missing += 1
                    rows.append({"item": f"constant-delay {sense}-leakage point of {cell} ({pr})",
                                 "reason": "not reported: " + "; ".join(x.get("not_reported") or ["no verdict"]),
                                 "kind": "unmet figure"})
    if missing or not total:
        rows.append(LAGRANGE_ROW(f"{missing} of {total} points not confirmed or not reported (rows above)"))
    return rows
