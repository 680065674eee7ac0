"""Writes the fixed lists of unseen points (run once; the lists are committed beside this file).

unseen_liberty_points.json: 20 (slew, load) points per cell between index values, as interval
  numbers and fractions, so that the index points of each cell's written tables place them (the
  sign-off corners' 13 x 13 index: the kit's points and the midpoints, 12 intervals per axis); the
  interval pairs (i, j) are 20 of the 144, the pair (11, 11), both last intervals, always among
  them, and the last interval of each axis at least three times.
unseen_shifts.json: 20 device shifts (sigma units) strictly between grid levels, inside the model domain.
Fixed seed; python3 tests/cases/make_unseen.py rewrites both files identically.
"""
import json
import random
from pathlib import Path

here = Path(__file__).parent
rng = random.Random(20261217)
N = 12
pairs = [(i, j) for i in range(N) for j in range(N) if (i, j) != (N - 1, N - 1)]
rng.shuffle(pairs)
last = [p for p in pairs if N - 1 in p][:4]
rest = [p for p in pairs if p not in last]
pairs = [(N - 1, N - 1)] + last + rest[:15]
pts = [{"i": i, "fi": round(rng.uniform(0.15, 0.85), 3), "j": j, "fj": round(rng.uniform(0.15, 0.85), 3)}
       for i, j in pairs]
(here / "unseen_liberty_points.json").write_text(json.dumps({"rule": " ".join(__doc__.split("unseen_shifts.json")[0].split("\n\n", 1)[1].split()), "points": pts}, indent=1) + "\n")

import tomllib
spec = tomllib.loads((here.parent.parent / "ucurve" / "spec.toml").read_text())
axes = ("dvth_p", "dvth_n", "dl_p", "dl_n")
dom = {a: spec["domain"][a] for a in axes}
levels = spec["grid"]["levels"]
shifts = []
while len(shifts) < 20:
    s = {a: round(rng.uniform(dom[a][0] + 0.1, dom[a][1] - 0.1), 2) for a in axes}
    if any(min(abs(v - g) for g in levels[a]) < 0.1 for a, v in s.items()):
        continue
    shifts.append(s)
rule = ("uniform inside the model domain of each axis (spec.toml [domain]) less 0.1 sigma at each end, "
        "each axis at least 0.1 sigma from a level of the grid (spec.toml [grid.levels]), seed 20261217")
(here / "unseen_shifts.json").write_text(json.dumps({"rule": rule, "shifts": shifts}, indent=1) + "\n")
