"""Writes the fixed lists of unseen points (run once; the lists are committed beside this file).

unseen_liberty_points.json: 20 (slew, load) points per cell between index values, as interval
  numbers and fractions, so that the index points of each cell's written tables place them (the
  sign-off corners' 13 x 13 index: the kit's points and the midpoints, 12 intervals per axis); the
  interval pairs (i, j) are 20 of the 144, the pair (11, 11), both last intervals, always among
  them, and the last interval of each axis at least three times.
unseen_shifts.json: 20 device shifts (sigma units) strictly between grid points, inside +-3 sigma.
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

grid = [-3.0, -1.0, 0.0, 1.0, 3.0]
shifts = []
while len(shifts) < 20:
    s = {a: round(rng.uniform(-2.9, 2.9), 2) for a in ("dvth_p", "dvth_n", "dl_p", "dl_n")}
    if any(min(abs(v - g) for g in grid) < 0.1 for v in s.values()):
        continue
    shifts.append(s)
(here / "unseen_shifts.json").write_text(json.dumps({"rule": "uniform in (-2.9, 2.9) sigma, each axis at least 0.1 sigma from a grid point, seed 20261217", "shifts": shifts}, indent=1) + "\n")
