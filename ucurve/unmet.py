"""The list of unmet figures: every figure not yet met and every part of the specification not yet
built, each with its reason.  Static parts come from spec.toml [[later]]; the rest from a run's
checks.json (cells left out of the library, surfaces left out, checks that missed) and from
tests/cases/listed_misses.toml (test cases that fail and stay in as listed misses)."""
from __future__ import annotations

import json
import tomllib
from pathlib import Path

from . import spec

REPO = Path(__file__).resolve().parent.parent


def collect(run_dir: Path | None) -> list[dict]:
    rows = [{"item": x["item"], "reason": x["reason"], "kind": "not built"} for x in spec.load().get("later", [])]
    lm = REPO / "tests" / "cases" / "listed_misses.toml"
    if lm.is_file():
        for x in tomllib.loads(lm.read_text()).get("miss", []):
            rows.append({"item": x["item"], "reason": x["reason"], "kind": "listed miss"})
    if run_dir is None:
        return rows
    p = Path(run_dir) / "checks.json"
    if not p.is_file():
        rows.append({"item": f"checks of run {run_dir}", "reason": "checks.json is missing: the sign-off stage did not run", "kind": "not run"})
        return rows
    d = json.loads(p.read_text())
    for cell, whys in sorted(d.get("excluded", {}).items()):
        rows.append({"item": f"cell {cell} in the written library", "reason": "left out: " + "; ".join(whys), "kind": "unmet figure"})
    ch = d.get("checks", {})
    us = ch.get("unseen_surfaces", {}).get("groups", {})
    for g, v in sorted(us.items()):
        if not v["ok"]:
            rows.append({"item": f"delay surface {g}", "reason": f"left out of surfaces.json: worst error at the unseen shifts "
                         f"{v['worst_abs']*1e3:.2f} ps ({v['worst_rel']*100:.1f} %) against the bound of 5 % or 2 ps", "kind": "unmet figure"})
    lh = ch.get("leak_heldout", {}).get("groups", {})
    for g, v in sorted(lh.items()):
        if not v["ok"]:
            rows.append({"item": f"leakage surface {g}", "reason": f"no model within {spec.load()['bounds']['leak_ln']} ln on the held-out grid points: "
                         f"parts {v['parts']:.3f} ln, paper's quadratic {v['paper']:.3f} ln", "kind": "unmet figure"})
    for name in ("sta_read", "yosys_map_equiv", "timed_path", "nominal_vth"):
        c = ch.get(name)
        if c is None:
            rows.append({"item": f"check {name}", "reason": "did not run", "kind": "not run"})
        elif not c.get("ok"):
            rows.append({"item": f"check {name}", "reason": "missed (see checks.json)", "kind": "unmet figure"})
    return rows


def render(rows: list[dict]) -> str:
    out = [f"List of unmet figures ({len(rows)} rows; the list is empty only when all is built and met)"]
    for i, r in enumerate(rows, 1):
        out.append(f"{i:3d}. [{r['kind']}] {r['item']}: {r['reason']}")
    return "\n".join(out)
