"""Writes tests/cases/interior_shifts.json, the fixed interior shifts of the leakage surfaces' gate
(check leak_interior): 200 device shifts (sigma units) inside the model domain, each axis strictly
between two levels of the grid, at least 0.1 sigma from every level and from the domain's ends.
They never choose a model (ucurve.rsm.surfaces chooses on the training grid points alone).
Fixed seed; python3 tests/cases/make_interior.py rewrites the file identically.
"""
import json
import random
import tomllib
from pathlib import Path

here = Path(__file__).parent
spec = tomllib.loads((here.parent.parent / "ucurve" / "spec.toml").read_text())
N = spec["unseen"]["leak_interior_shifts_per_cell"]
SEED = 20261218
GAP = 0.1
rng = random.Random(SEED)
axes = spec["grid"]["axes"]
dom = {a: spec["domain"][a] for a in axes}
levels = spec["grid"]["levels"]
shifts = []
while len(shifts) < N:
    s = {a: round(rng.uniform(dom[a][0] + GAP, dom[a][1] - GAP), 2) for a in axes}
    if any(min(abs(v - g) for g in levels[a]) < GAP for a, v in s.items()):
        continue
    if s in shifts:
        continue
    shifts.append(s)
rule = (f"uniform inside the model domain of each axis (spec.toml [domain]) less {GAP} sigma at each end, "
        f"each axis at least {GAP} sigma from every level of the grid (spec.toml [grid.levels]), "
        f"values rounded to 0.01 sigma, no shift twice, seed {SEED}")
(here / "interior_shifts.json").write_text(json.dumps({"rule": rule, "shifts": shifts}, indent=1) + "\n")
