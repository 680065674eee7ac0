# Sample corner

- `ucurve_sample125.lib`: the final library of the sample corner, 125 °C, tt, 1.80 V, at the stated
  shift dvth_p = +1σ, dvth_n = −1σ, dl_p = +1σ, dl_n = −1σ (xor2_1, inv_8, nand2_1, buf_1); its
  header comment names the shift in volts and metres, the nominal |Vth| and its method, and the
  run that made it.
- `REPORT.md`: the report of that run (command, commit and date at its top): simulation cost, the
  model-domain table, the delay and leakage surfaces with their adjusted R², cross-validation
  scores, unseen-shift and held-out figures, kit median, unseen-point errors, timed path, planted
  faults and the list of unmet figures.

Both are copied unchanged from the run folder of `.ci/run` on a clean clone of commit 38bb03c
(`taskset -c 2-7 bash .ci/run` with an empty HOME, 2026-12-18 02:35 UTC, 6 cores: 413 tests passed,
30 min 52 s), files `ci_run/lib/final/ucurve_sample125.lib` and `ci_run/report.md`. Every value in
them comes from that run's ngspice simulations; a new run writes them afresh.
