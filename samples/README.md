# Sample corner and the full run's report

- `ucurve_sample125.lib`: the final library of the sample corner, 125 °C, tt, 1.80 V, at the stated
  shift dvth_p = +1σ, dvth_n = −1σ, dl_p = +1σ, dl_n = −1σ, for the eight written cells (the user's
  six, xor2_1, a21oi_1, nor3_2, mux2i_1, o2bb2ai_2 and inv_8, with nand2_1 and buf_1), with the full
  13 × 13 tables; its header comment names the shift in volts and metres, the nominal |Vth| and its
  method, and the run that made it. OpenSTA reads it with no warning (tests/test_signoff.py).
- `ucurve_chain_greatest125.lib`: the greatest-leakage corner of the user's chain (the leaky chain
  corner: one shift at which the six-cell chain keeps its mean path delay and leaks the most), 125 °C,
  tt, 1.80 V, the chain's six cells with the full 13 × 13 tables, at dvth_p = −3σ, dvth_n = +1.61585σ,
  dl_p = 0, dl_n = +3σ (its header names the shift in volts and metres and the run). OpenSTA reads it
  with no warning (tests/signoff/test_sta_yosys.py). OpenSTA's report_power gives the chain 367 times
  (input at 0) and 820 times (input at 1) its nominal leakage on it, while the chain's OpenSTA path
  delay stays within 0.8 % (rise) and 6.4 % (fall) of the nominal corner's (REPORT.md, "The leaky corner
  of the user's chain").
- `REPORT.md`: the report of the run below (command, commit and date at its top): the per-cell gate
  figures, simulation cost (wall time, points per core-second per stage, the share of the workers'
  time inside ngspice, the largest ngspice process), the model-domain table, the delay surfaces with
  their adjusted R², cross-validation scores and unseen-shift figures, the leakage surfaces per
  input state (the model used, its cross-validation score, its held-out figure and its figure at
  the 200 interior shifts between the grid's levels, and the same figures of every candidate), the
  kit median per cell and table type, unseen-point errors per arc and entry type, leakage_power and
  capacitance against the independent path, both timed paths (the six-xor2 chain and the user's
  path inv_8 → a21oi_1 → nor3_2 → mux2i_1 → xor2_1 → o2bb2ai_2: OpenSTA, the path sum and ngspice
  for each corner and input edge), the cells ABC used, and the list of unmet figures as that run
  wrote it (the eight leakage states left out between the grid's levels among its rows). The
  planted faults are not in it: `tests/test_faults.py` runs them on the CI sample.

`REPORT.md` and `ucurve_chain_greatest125.lib` are copied unchanged from the run folder of the full
job, `ucurve run` (the README's first command, `python3 -m venv .venv && .venv/bin/pip install -e . &&
.venv/bin/ucurve run`, in a clean clone, run folder `run`), of commit a1fbdcd with an empty HOME and
the usual PATH (pyenv's Python 3.11.7), 4 workers (`taskset -c 4-7`) while other runs used the other
four cores, 2026-12-19 20:28 UTC (exit 0; pipeline 2955 s, sign-off checks 1844 s): files
`run/report.md` and `run/lib/ucurve_chain_greatest125.lib`. Commit a1fbdcd is the leaky chain corner
before two later changes: the chain's path delay surfaces are now judged at the first 20 interior
shifts as well as at the 20 unseen shifts (that run judged the unseen shifts alone: worst 0.33 of the
limit), and the report's `ucurve liberty` command carries 10 significant digits (that run's report
prints 6). Neither changes the corner's shift or its library. Every value in them comes from that
run's ngspice simulations; a new run writes them afresh. Its simulation cost table is not a speed
benchmark (4 workers, the other cores busy); the speed table of docs/SPEC.md and the speed row of the
list of unmet figures are those of the full job of commit 7d91197 (8 workers, nothing else running,
2026-12-18 14:49 UTC).

`ucurve_sample125.lib` is the file `run/lib/final/ucurve_sample125.lib` of the full job of commit
9dc2def (empty HOME, 6 workers, 2026-12-18 21:36 UTC). The full jobs of 86fc239 (2026-12-19 18:17
UTC) and of a1fbdcd wrote the same library below its header comment, byte for byte (compared with
`cmp` below the header comment), so the committed file was left as it was; its header names the run
of 9dc2def. The values are those of the still earlier run of commit 7d91197; only the header comment
(run, commit, date, writer module) differs from that one.

CI (`.ci/run`) runs the fixed sample of spec.toml [ci_sample] instead (docs/SPEC.md, "The CI
sample"); its leakage surfaces are fitted on the same grid points and states as the full job's, and
gave the same choice and interior figure for every state.
