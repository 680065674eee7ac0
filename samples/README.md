# Sample corner and the full run's report

- `ucurve_sample125.lib`: the final library of the sample corner, 125 °C, tt, 1.80 V, at the stated
  shift dvth_p = +1σ, dvth_n = −1σ, dl_p = +1σ, dl_n = −1σ, for the eight written cells (the user's
  six, xor2_1, a21oi_1, nor3_2, mux2i_1, o2bb2ai_2 and inv_8, with nand2_1 and buf_1). Its tables
  hold the sign-off index (the kit's 7 points and the midpoints, 13 per axis) and the values the
  centre refinement added where bilinear interpolation missed at a table cell's centre
  (docs/SPEC.md, "Sign-off corner tables"): a21oi_1 14 × 14, nor3_2 15 × 13, o2bb2ai_2 13 × 14,
  inv_8 13 × 16, nand2_1 13 × 14, the other three 13 × 13. Its header comment names the shift in volts
  and metres, the nominal |Vth| and its method, and the run that made it. OpenSTA reads it with no
  warning (tests/signoff/test_sta_yosys.py).
- `ucurve_chain_greatest125.lib`: the greatest-leakage corner of the user's chain (the leaky chain
  corner: one shift at which the six-cell chain keeps its mean path delay and leaks the most), 125 °C,
  tt, 1.80 V, the chain's six cells with the 13 × 13 sign-off index (the chain corners are not
  refined: docs/SPEC.md), at the shift its header names in sigma units, volts and metres. OpenSTA
  reads it with no warning (tests/signoff/test_sta_yosys.py).
- `REPORT.md`: the report of the run below (command, commit and date at its top): the per-cell gate
  figures, simulation cost (wall time, points per core-second per stage, the share of the workers'
  time inside ngspice, the largest ngspice process), the model-domain table, the delay surfaces, the
  leakage surfaces per input state with every candidate's figures, the kit median per cell and table
  type, unseen-point errors per arc and entry type, the table cell centres per arc before and after
  the refinement ("Table cell centres, nom125" and "..., sample125"), leakage_power and capacitance
  against the independent path, the timed paths, the constant-delay leakage extremes, the leaky
  corner of the user's chain, the history effect, and the list of unmet figures as that run wrote
  it. The planted faults are not in it: `tests/test_faults.py` runs them on the CI sample.

All three come from the full job `ucurve run` (the README's first command, `python3 -m venv .venv &&
.venv/bin/pip install -e . && .venv/bin/ucurve run`) in a clean clone of commit cef8c13, run folder
`run`, HOME empty, the usual PATH (pyenv's Python 3.11.7), 6 workers (`taskset -c 2-7`) while CI ran
on the other two cores, 2026-12-20 05:23 to 06:32 UTC. Pipeline 2172 s, sign-off checks 1934 s;
every check ran and passed, no cell was left out (`checks.json`: ok, no problems, nothing excluded).
The job then stopped with exit status 1 at its last step, the pictures: a name error in `cli.main`
(fixed in 403af7d, tests/test_cli.py). The pictures were drawn afterwards by `ucurve plot --run-dir
run` of 403af7d, and `REPORT.md` is `run/report.md` as `ucurve report --run-dir run` of commit
3941ce0 writes it from that run's `checks.json` (its per-cell table gained the two columns of the
table cell centres; every figure in it is that run's). The libraries are `run/lib/final/ucurve_sample125.lib`
and `run/lib/ucurve_chain_greatest125.lib`, unchanged.

Compared with the libraries of the earlier full jobs (7d91197, 9dc2def, a1fbdcd), below the header
comment: the three cells without added index values (and the chain corner) are the same byte for
byte, and in the refined cells every entry at the points of the sign-off index is the same number;
only the added rows and columns are new. So the later changes of the decks (the kit's models by the
section's lines, transients stopped once the output has settled) left every table value as it was.

Its simulation cost table is not a speed benchmark (6 workers, CI on the other cores); the speed
table of docs/SPEC.md and the speed row of the list of unmet figures are those of the full job of
commit 7d91197 (8 workers, nothing else running, 2026-12-18 14:49 UTC).

CI (`.ci/run`) runs the fixed sample of spec.toml [ci_sample] instead (docs/SPEC.md, "The CI
sample").
