"""The checks of the run against the kit and the model:
  model_domain    the specification's model domain inside the one the run measured (ucurve.sim.domain)
  nominal_vth     the run's nominal |Vth| against the independent path's own reading (checks.indep_vth)
  kit_median      25 C corner against the kit's tt_025C_1v80 tables (read at run time), per cell and
                  table type: median |ours/kit - 1| over every entry of the cell's tables of that type
"""
from __future__ import annotations

import json
from pathlib import Path

from ..kit import cells as cellmod
from .. import spec
from .. import gates
from .common import TABLES, SignoffError, load_json
from .indep_runs import stim


def check_kit_median(char25: dict) -> dict:
    rows = []
    for name, c in char25["cells"].items():
        kg = cellmod.kit_cell_group(spec.short_name(name))
        out = kg.one("pin", c["output"])
        per_table = {t: [] for t in TABLES}
        for a in c["arcs"]:
            cand = [t for t in out.sub("timing") if t.attr("related_pin") == a["related_pin"]
                    and t.attr("timing_sense") == a["timing_sense"]
                    and "".join((t.attr("when", "") or "").split()) in ("", "".join(a["when"].split()))]
            if len(cand) != 1:
                raise SignoffError(f"kit Liberty: {len(cand)} timing groups of {name} for {a['related_pin']} "
                                   f"{a['timing_sense']} {a['when']}")
            for tab in TABLES:
                g = cand[0].one(tab)
                if g.floats("index_1") != c["index_1"] or g.floats("index_2") != c["index_2"]:
                    raise SignoffError(f"kit Liberty: {name} {tab} has other index points than the run")
                k = g.table()
                for i, row in enumerate(a[tab]):
                    for j, v in enumerate(row):
                        per_table[tab].append(abs(v / k[i][j] - 1.0))
        for tab, errs in per_table.items():
            rows.append({"cell": spec.short_name(name), "table": tab, "rel_errors": errs})
    v = gates.kit_verdict(rows)
    return {"check": "kit_median", **v}


def check_nominal_vth(run_dir: Path) -> dict:
    """The run's nominal |Vth| (run_dir/vth.json, ucurve.sim.vth) against the independent path's own
    reading (checks.indep_vth), within the specification's bound vth_indep_rel."""
    _, indep_vth = stim()
    rows = indep_vth.check(load_json(run_dir / "vth.json")["vth"], run_dir / "indep" / "vth_own")
    v = gates.rel_verdict(rows, spec.load()["bounds"]["vth_indep_rel"])
    return {"check": "nominal_vth", **v, "values": {r["group"]: r["vth"] for r in rows},
            "own": {r["group"]: r["own_vth"] for r in rows}}


def check_model_domain(run_dir: Path) -> dict:
    """The specification's model domain inside the one the run measured (ucurve.sim.domain)."""
    from ..sim import domain
    p = Path(run_dir) / "domain.json"
    if not p.is_file():
        return {"check": "model_domain", "ok": False, "why": f"{p} is missing: the domain step did not run",
                "groups": {}}
    try:
        table = json.loads(p.read_text())
    except ValueError as e:
        return {"check": "model_domain", "ok": False, "why": f"{p} cannot be read: {e}", "groups": {}}
    return {"check": "model_domain", **domain.verdict(table)}
