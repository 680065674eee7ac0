# Sample corner and the full run's report

- `ucurve_sample125.lib`: the final library of the sample corner, 125 °C, tt, 1.80 V, at the stated
  shift dvth_p = +1σ, dvth_n = −1σ, dl_p = +1σ, dl_n = −1σ, for the six written cells (xor2_1,
  a21oi_1, nor3_2, inv_8, nand2_1, buf_1), with the full 13 × 13 tables; its header comment names
  the shift in volts and metres, the nominal |Vth| and its method, and the run that made it.
- `REPORT.md`: the report of that run (command, commit and date at its top): simulation cost (the
  benchmark: wall time, points per core-second per stage, the share of the workers' time inside
  ngspice, the largest ngspice process), the model-domain table, the delay and leakage surfaces
  with their adjusted R², cross-validation scores, unseen-shift and held-out figures, the kit
  median per cell and table type, unseen-point errors per arc and entry type, leakage_power and
  capacitance against the independent path, timed path, the cells ABC used, and the list of unmet
  figures. The planted faults are not in it: `tests/test_faults.py` runs them on the CI sample.

Both are copied unchanged from the run folder of the full job, `ucurve run --run-dir run`, on a
clean clone of commit 3f7cd77 with an empty HOME, 6 workers (`taskset -c 2-7`; a CI run used the
other two cores for its first minutes), 2026-12-18 10:28 UTC: files
`run/lib/final/ucurve_sample125.lib` and `run/report.md`. Every value in them comes from that run's
ngspice simulations; a new run writes them afresh. Its leakage_power values are the first made with
the leakage operating points at spec.toml [sim] gmin_s (docs/SPEC.md, "Liberty conventions"): the
earlier sample, of commit e569f0c, counted ngspice's junction shunt as leakage. The speed table of
docs/SPEC.md is that earlier run's (8 workers, nothing else running); this run's cost table is in
the report. CI (`.ci/run`) runs the
fixed sample of spec.toml [ci_sample] instead (docs/SPEC.md, "The CI sample").
