# File formats inside ucurve

## Characterisation result (`char.json`, one per corner)
Written by `ucurve.sim.charz`, read by `ucurve.liberty.write` (Liberty writer) and the checks.
All values are in the units of the kit's Liberty header (ns, pF, nW), read at run time.

```json
{
  "library": "ucurve_sky130_fd_sc_hd__tt_125C_1v80_s<tag>",
  "temperature": 125.0,
  "voltage": 1.8,
  "process_section": "tt",
  "shift": {"dvth_p": 1.0, "dvth_n": -1.0, "dl_p": 1.0, "dl_n": -1.0},
  "shift_si": {"dvth_p": 0.1243, "dvth_n": -0.0903, "dl_p": 6e-09, "dl_n": -6e-09},
  "sigmas": {"vth_p": 0.888, "vth_n": 0.645, "method": "constant current ..."},
  "header": {"time_unit": "1ns", "capacitive_load_unit": [1.0, "pf"], "...": "kit header, as read"},
  "run": {"command": "...", "commit": "...", "date": "..."},
  "cells": {
    "sky130_fd_sc_hd__xor2_1": {
      "area": 8.7584,
      "inputs": ["A", "B"],
      "output": "X",
      "function": "(A&!B) | (!A&B)",
      "index_1": [0.01, "... ns, 20-80 % input transition"],
      "index_2": [0.0005, "... pF"],
      "pins": {"A": {"rise_capacitance": 0.0045, "fall_capacitance": 0.0042}},
      "arcs": [
        {"related_pin": "A", "when": "!B", "sdf_cond": "B == 1'b0",
         "timing_sense": "positive_unate",
         "cell_rise": [[0.08, "... rows over index_1, columns over index_2"]],
         "cell_fall": [[]], "rise_transition": [[]], "fall_transition": [[]]}
      ],
      "leakage": [{"when": "!A&!B", "value": 0.11}],
      "cell_leakage_power": 0.11
    }
  }
}
```
Each cell also carries `index_refine` (the refinement of the kit's index), `index_positions` (null,
or the positions of the refined index that a sample's tables hold, spec.toml [ci_sample]) and
`index_full_1` / `index_full_2` (the whole refined index, by which the unseen points are placed).
The result also carries `sample` (null for the full job, `"ci"` for the CI sample).
A corner whose tables the centre refinement judged (ucurve.sim.charz.refine_centres; nom125,
sample125 and `ucurve liberty`) also carries, per cell, `index_added_1` / `index_added_2` (the slews
and loads it added; `index_1` and `index_2` hold them) and `centres`:
`{"scope": "every cell" | [[i, j], ...] (cells of the sign-off index judged), "max_added": n,
"rounds": [{"cells_judged": n, "missed": [{"slew": [lo, hi], "load": [lo, hi], "split": "slew" |
"load", "edge_ratio_slew": x, "edge_ratio_load": x}]}], "arcs": [{"before": {"ratio", "entry",
"slew", "load"}, "after": {...}} per arc], "missed_after": [{"slew": [lo, hi], "load": [lo, hi]}]}`.
A round's `missed` lists the cells whose centre missed (the product's simulation, ratio = error
over the unseen-point limit); `split` is absent where the cell's axes were full. `before` is each
arc's worst centre on the sign-off index, `after` on the final table; `missed_after` the cells that
still miss. The stats carry `centre_sims`, the points the refinement simulated.
An arc with an empty `when` is state-independent and is written without `when`/`sdf_cond`.
`cell_leakage_power` is the mean of the state values (every state equally likely).

## Surfaces (`surfaces.json`, format "ucurve surfaces 3")
Written by `ucurve.rsm.surfaces` (fits of `ucurve.rsm.fit`); read by `ucurve estimate`, the checks and the
plots.  Coefficients in the term order of `ucurve.rsm.fit.term_names` over the variables given in the
file (`variables`), for the terms the surface names (`terms`, a key of `ucurve.rsm.fit.TERMS`): `eq1`,
equation (1) of the paper (15 terms); `eq1+vth3`, those and `x1^3`, `x2^3`; `eq1+vth34`, those and
`x1^4`, `x2^4` (x1, x2: the two threshold shifts).  A delay candidate carries no `terms`: it is
equation (1).  `surfaces_all.json` is the same file before the sign-off stage marks the surfaces that
miss (`excluded`).  Candidate names: a response or model alone is its least-squares fit, `_minimax`
after it the minimax fit (for the delay, of the error over each point's unseen-point limit),
`parts_joint` the parts model fitted jointly to the state's total (`ucurve.rsm.fit.fit_parts_joint`,
at most 30 accepted steps, terms `eq1`), `parts_vth3` and `parts_vth34` the parts model by least
squares with the terms `eq1+vth3` and `eq1+vth34`.  The CI sample's surfaces hold the arcs of each
cell's first input pin only.  Format 2 (until commit 1cb24ce) had no `terms`, no `cv_score_ln` and
no `cv_fold_worst_ln`, and the candidates `parts_joint100` and `parts_joint300`; `ucurve.rsm.surfaces.read`
refuses it.
```
{"format": "ucurve surfaces 3", "variables": {"delay": [...], "leak": [...]},
 "sigmas": {"vth_p": V, "vth_n": V, "vth_frac": 0.42, "l_frac": 0.12}, "drawn_l_um": 0.15, "run": {...},
 "cells": {"xor2_1": {
   "temperature": 125.0, "ref_slew_ns": ..., "ref_load_pf": ..., "n_points": 625, "n_training": 500, "n_heldout": 125,
   "delay": {"A->X[!B]": {"cell_rise": {
       "nominal_ns": ...,
       "chosen": "difference" | "ln_ratio" | "difference_minimax" | "ln_ratio_minimax",
       "candidates": {"difference": {"response": "difference", "criterion": "least_squares", "coef": [...],
                                     "adj_r2": ..., "r2": ..., "worst_grid_ns": ..., "cv_worst_over_limit": ...},
                      ...},
       "line_bound_over_limit_difference": {"dvth_p": ..., ...},   # grid line bounds of Td1 - Td0
       "excluded": "reason"                           # only when it misses its unseen-shift bound
   }, ...}},
   "leakage": {"!A&!B": {
       "nominal_W": ...,
       "chosen": "paper" | "parts" | "paper_minimax" | "parts_joint" | "parts_vth3" | "parts_vth34",   # chosen on the training points
       "heldout_worst_ln": ...,                       # the chosen candidate on the held-out points
       "use": the chosen name | null,                 # null where the chosen candidate misses leak_ln there
       "excluded": "reason",                          # only when the chosen candidate misses leak_ln at the
                                                      # interior shifts (check leak_interior; surfaces.json only)
       "candidates": {"paper": {"model": "paper", "criterion": "least_squares", "terms": "eq1", "coef": [...],
                                "adj_r2": ..., "r2": ..., "cv_score_ln": ..., "cv_fold_worst_ln": [8 values],
                                "cv_worst_ln": ..., "heldout_worst_ln": ...},
                      "parts_vth34": {"model": "parts", "criterion": "least_squares", "terms": "eq1+vth34",
                                "parts": [{"name": "X0.channel", "mode": "ln", "terms": "eq1+vth34", "p0": W,
                                           "floor": W, "coef": [...], ...}],
                                "r2": ..., "adj_r2": ... | null, "n_coef": ..., "cv_score_ln": ...,
                                "cv_fold_worst_ln": [...], "cv_worst_ln": ..., "heldout_worst_ln": ...},
                      ...},
       "line_bound_ln_paper": {"dvth_p": ..., ...},   # grid line bounds of ln(P1/P0)
       "line_bound_ln_parts": {"X0.channel": ..., ...}  # of each part carrying a quarter of the power on a line
   }},
   "cell_dp": {                                       # the cell's delay D and leakage P (docs/SPEC.md
       "variables": "leak",                           # "Constant-delay leakage extremes"), on the leakage variables
       "arcs": ["A->X[!B]", ...], "states": ["!A&!B", ...],
       "D": {"response": "difference", "nominal_ns": ..., "coef": [15], "adj_r2": ..., "r2": ...,
             "worst_grid_ns": ..., "excluded": "reason"},      # excluded: surfaces.json only, when it misses
       "P": {"model": "paper", "nominal_W": ..., "coef": [15], "adj_r2": ..., "r2": ..., "heldout_worst_ln": ...,
             "excluded": "reason"},
       "P_states": {"model": "chosen per state", "nominal_W": ..., "heldout_worst_ln": ..., "excluded": "reason"}}
 }}}
```
`cv_fold_worst_ln` holds the worst |ln(model/ngspice)| of each cross-validation fold (one per axis and
level of spec.toml [grid] leak_cv_level_indices, in axis order, then level order), `cv_score_ln` their
mean (the choice: the lowest, a tie to the first in `ucurve.rsm.surfaces.LEAK_CANDIDATES`), and
`cv_worst_ln` their largest.  A delay candidate gives T_d1 = nominal_ns + q (difference) or
nominal_ns * exp(q) (ln_ratio), q the quadratic; a leakage candidate gives nominal_W * exp(q) (paper)
or the sum of p0 * exp(q_k) over the parts, q_k the part's surface of its `terms`.  Every shift is
checked against the model domain (spec.toml [domain]) first.  `ucurve estimate` gives no leakage for
a state whose `use` is null or that carries `excluded`: it lists the state under `excluded` in its
output and prints `ucurve: estimate refuses <cell> leakage <state>: <reason>` on stderr.

## Interior shifts (`tests/cases/interior_shifts.json`)
The fixed shifts of check leak_interior, written by `python3 tests/cases/make_interior.py` (seed
20261218; it writes the same file again) and read by `ucurve.signoff.indep_runs.interior_shifts`,
which refuses a file with another count than spec.toml [unseen] leak_interior_shifts_per_cell, a
shift outside the model domain or an axis on a level of the grid.
```
{"rule": "uniform inside the model domain of each axis ... seed 20261218",
 "shifts": [{"dvth_p": -1.42, "dvth_n": -0.65, "dl_p": 2.59, "dl_n": 1.53}, ...]}   # sigma units
```
Each axis of a shift is at least 0.1 sigma from every level of its grid (spec.toml [grid.levels])
and from the domain's ends, rounded to 0.01 sigma; no shift is there twice.

## Model domain (`domain.json`, format "ucurve domain 1")
Written by `ucurve.sim.domain` in every run; judged by the model_domain check.
```
{"format": "ucurve domain 1", "levels": [-3.0, -2.75, ..., 3.0], "vdd": 1.8,
 "sigmas": {"vth_p": V, "vth_n": V}, "run": {...},
 "rows": [{"model": "sky130_fd_pr__pfet_01v8_hvt", "kind": "p", "w_um": 1.0, "l_um": 0.15,
           "bin": "phighvt_model.40", "cell": "xor2_1", "source": "X0", "temperature": 125.0,
           "vth": {"ion": [A per level], "ioff": [A per level]},   # the threshold axis of its kind swept
           "l":   {"ion": [...], "ioff": [...]}}, ...]}               # the length axis of its kind swept
```

## Run statistics (`stats.json`)
Written by `ucurve.pipeline.run`; the report's "Simulation cost" table.
```
{"run": {"command": ..., "commit": ..., "date": ..., "sample": null | "ci"}, "cells": [...], "workers": N,
 "sample": null | "ci",
 "stages": {"corner nom125": {"wall_s": s, "points": n, "decks": n, "spice_s": s, "cpu_s": s,
                              "peak_rss_mib": MiB, "points_per_core_s": n / (wall_s * workers),
                              "ngspice_share": spice_s / (wall_s * workers)}, ...},
 "corners": {tag: {"liberty": path, "corner_rc": [operating_conditions, interconnect], ...}},
 "grid": {cell: {"n_sims": n, "account_worst_rel": ...}},
 "wall_s": s, "python_peak_rss_mib": MiB}
```
`corner_rc` is the corner-RC pair of the corner's written Liberty (ucurve.liberty.write.corner_rc_of: its
operating_conditions and the interconnect spec.toml [corner_rc] pairs with it).
`spice_s` is the sum of the ngspice processes' lifetimes, `cpu_s` their user and system time (from
`os.wait4`), `peak_rss_mib` the largest resident memory of one ngspice process: each worker runs one
process at a time, so it is the peak memory of a worker's simulator.

## Constant-delay leakage extremes (`optimum.json`, format "ucurve optimum 1")
Written by `ucurve.signoff.check_optimum.run_stage` (the stage "optimum" of `ucurve run`); the
report, the plots and the list of unmet figures read it.  Problems: `vth` and `length` (equations (10)
and (11), the paper's P), `vth_states`, `length_states` and `four` (P by the states, KKT).
```
{"format": "ucurve optimum 1", "run": {...the surfaces' run}, "temperature": 125.0,
 "cells": {"nor3_2": {"cell": "nor3_2", "D_arcs": [...], "states": [...],
   "problems": {"vth": {"problem": "vth", "axes": ["dvth_p", "dvth_n"], "box": [[lo, hi], ...],
                        "a0": ..., "a": [a1, a2, a11, a22, a12], "b": [b1, ...], "eq10": [6], "eq11": [6],
                        "candidates": [{"kind": "stationary" | "boundary", "x": [...], "value": ..., "edge": ...}],
                        "outside": [{"x": [...], "value": ..., "breaks": ["dvth_n = -12.2 sigma, below ..."]}],
                        "least": POINT, "greatest": POINT,
                        "sampling": {"n_tried", "n_points", "max_constraint_residual",
                                     "least": {"value", "x", "shift_sigma"}, "greatest": {...}}},
                "four": {"axes": [4], "box": [...], "n_starts": 81, "runs_kept": {"least": n, "greatest": n},
                         "least": POINT (with "kkt": {lambda, mu, active, kkt_residual, kkt_signs_ok,
                                                     constraint_residual, start}), "greatest": ..., "sampling": {...}},
                ...}}} | {"cell": ..., "error": "why"}}
POINT = {"kind", "x": [the surfaces' variables], "shift_sigma": {axis: sigma}, "shift_si": {"dvth_p": V,
         "dvth_n": V, "dl_p": m, "dl_n": m}, "ln_ratio": the problem's model, "ratio", "ln_ratio_paper",
         "ln_ratio_states", "d_change_ns": D's change by its surface, "arcs": {key: {cell_rise, cell_fall: ns change}},
         "ngspice": {"product" | "independent": {"d_change_ns", "d_ns", "d0_ns", "ln_ratio",
                                                 "arcs": {key: {cell_rise, cell_fall}}}},
         "reported": bool, "not_reported": ["why", ...]}
```

## The user's chain over the shifts (`chain_shifts.json`, format "ucurve chain_shifts 1")
Written by `ucurve.sim.chain.measure_chain_shifts` (the pipeline's stage "chain at 125 C": every
grid point, or the CI sample's 81; `chain_points.json`, the same format: the chain stage's nominal,
least and greatest points on the product's decks).
```
{"format": "ucurve chain_shifts 1", "stages": [{cell, pin, sides, out, function}], "temperature": 125.0,
 "input_transition_ns": 0.05, "load_pf": 0.005, "thresholds": {...}, "sigmas": {...}, "discovery": {...},
 "points": [{"shift": {axis: sigma}, "hold_ns": ...,
             "rise": {"path_ns", "out_slew_ns", "stage_ns": [one per stage], "out_edge"}, "fall": {...}}],
 "stats": {...}}
```

## The history effect (`history.json`, format "ucurve history 1")
Written by `ucurve.signoff.check_history.run_stage` (the stage "history" of `ucurve run`); the check
history_effect of `checks.json`, the report and the list of unmet figures read it. Times in ns.
```
{"format": "ucurve history 1", "temperature": 125.0, "shift": {axis: 0.0}, "date": "YYYY-MM-DD",
 "cells_order": [...], "workers": 2, "n_points": 170, "wall_s": ...,
 "timings": {"prepare_s", "measure_s", "total_s"},
 "cells": {"nor3_2": {"arcs": {"A->Y": [{"point": "reference" | "first slew, first load" | ..., "slew_ns", "load_pf",
                                         "dc": {"cell_rise", "cell_fall", "rise_transition", "fall_transition"},
                                         "history": {...}, "diff_ns": {...history - dc},
                                         "rel": {...(history - dc)/dc, null where dc is 0}}]}}}}
```

## The leaky corner of the user's chain (`chain_corner.json`, format "ucurve chain_corner 1")
Written by `ucurve.signoff.check_chain_corner.run_stage` (the stage "chain" of `ucurve run`); the
report and the list of unmet figures read it, with the checks chain_delay_unseen, chain_sampling,
chain_confirm, chain_sta and chain_power of `checks.json`.
```
{"format": "ucurve chain_corner 1", "run": {...the surfaces' run}, "chain": "inv_8 A -> ...", "sample": null | "ci",
 "delay_surfaces": {"variables": "leak", "n_points": 625, "folds": 5,
                    "rise" | "fall" | "mean": {"nominal_ns", "chosen": "difference" | "ln_ratio", "response",
                                               "coef": [15], "adj_r2", "r2", "worst_grid_ns", "cv_worst_over_limit",
                                               "candidates": {name: {...the same}}}},
 "states": {"0" | "1": [{"cell", "pins": {pin: 0/1}}, one per stage]},
 "solution": {"axes", "box", "nominal_W", "items": [{"weight", "cell", "state"}], "n_starts", "runs_kept",
              "least" | "greatest": {"x", "shift_sigma", "shift_si", "ln_ratio", "ratio",
                                     "delay_ns": {rise, fall, mean}, "delay_change_ns": {...},
                                     "per_input": {"0" | "1": {"stages": [{"cell", "state", "leak_W", "nominal_W"}],
                                                               "leak_W", "nominal_W", "ln_ratio"}}, "kkt": {...}},
              "sampling": {...as in optimum.json}},
 "unseen": {"shifts": [20], "model_ns": {rise, fall, mean: [ns]}, "indep_ns": [{rise, fall}]},
 "ngspice": {"product" | "independent": {"nominal" | "least" | "greatest":
                                         {"rise": ns, "fall": ns, "leak_W": {"0" | "1": [W per stage]}}}},
 "liberty": {"nominal" | "least" | "greatest": path}, "commands": {"least" | "greatest": "ucurve liberty --shift ..."},
 "sta": {"nominal" | "least" | "greatest": {"rise": ns, "fall": ns} | {"error": why}},
 "power": {"ok", "misses": [why], "groups": {"<corner> in=<0|1>": {"ok", "sta_W", "lib_W", "ratio_to_nominal", "why"}}},
 "timings": {...s}}
```
Corners `char_chain_least125.json` and `char_chain_greatest125.json` hold the characterisation of
the chain's six cells at the two shifts, as `char.json` above; `lib/ucurve_chain_<sense>125.lib` the
Liberty.

## Sign-off results (`checks.json`)
Written by `ucurve.signoff.run.run_all`; the report and the list of unmet figures read it.
```
{"checks": {name: {"check": name, "ok": bool, "groups": {group: {"ok": bool, ...figures}},
                   "not_run": "why" (only when the check did not run or could not judge its rows),
                   "not_judged": {"<cell> (<what>)": "why"} (cells it could not measure or judge)}, ...},
 "excluded": {cell: ["check: group: figure", ...]},        # left out of lib/final/
 "problems": {check: "did not run: ..." | "could not judge ..." | "missed"},   # the run fails when not empty
 "ok": bool, "final_libs": {corner: path}, "wall_s": s}
```
centre_liberty_<corner> also holds `before` {group: {worst_ratio, worst_rel, worst_row, n}}, the
figure of the sign-off index's own table at its cells' centres (a score), and `scope` ("every
cell" or the judged cells of the sign-off index); its groups are unseen-point groups.
A group of an unseen-point check (unseen_liberty_<corner>, centre_liberty_<corner>, unseen_surfaces) holds `n` and the judged
figure at the point where it is worst: `worst_ratio` (error over that point's limit), `worst_row`
(the point), `worst_abs` (ns) and `worst_rel` there, `worst_limit` (ns) there, `worst_ref` and
`worst_model` (ns) there; `worst_abs` and `worst_rel` are not the group's largest absolute or
relative error when those fall on other points. A group of a relative check (leakage_power_<corner>,
capacitance_<corner>, nominal_vth) holds `n`, `worst_rel` (the largest |model/ref - 1|) and, at that
row, `worst_ref`, `worst_model` and `worst_row` (null when the rows carry no name). A group of
arc_attributes_<corner> holds `written` and `derived` (timing_sense, or the group's presence).
A group of leak_heldout ("<cell> <state>") holds `worst_ln` (the chosen candidate's worst
|ln(model/ngspice)| on the held-out grid points), `chosen`, `others` (the other candidates' figures)
and the line bounds `line_bound_ln_paper` and `line_bound_ln_parts`.  A group of leak_interior holds
`worst_ln` (the chosen candidate's worst |ln(model/ngspice)| over the interior shifts), `at` (the
shift, sigma units, where it is), `n` (the number of shifts), `chosen` and `others` (the other
candidates' worst figures there); each state of a cell it could not measure or judge holds `error`
instead.
`leak_interior_score` is a score: `worst_ln` per cell, state and model at the unseen shifts; it gates
nothing.
A group of cell_d_unseen ("<cell> D") is an unseen-point group. A group of cell_p_leak ("<cell> P
held-out", "<cell> P interior", "<cell> P_states held-out", "<cell> P_states interior") holds
`worst_ln`, and for the interior groups `at` and `n`. A group of optimum_sampling ("<cell> <problem>
<sense>") holds `sense`, `solver`, `sampling`, `gap` (how far the solver lies on the wrong side of
the sampling) and `tol`. A group of optimum_confirm ("<cell> <problem> <sense>") holds `n` (4: the
delay and the leakage term on the product and the independent path), `terms`, and at its worst row
`worst_ratio` (|error| over the limit), `worst_term`, `worst_path`, `worst_error` and `worst_limit`.
`timed_path` (the six-xor2 chain) and `timed_path_user` (the user's path through the six cells)
each hold `chain` (name, `stages` [{cell, pin, sides, out}], `case` {port: value}, `words`), `rows` (corner, edge, sta_ns, calc_ns, spice_ns, d_sta_calc_ns, rel_sta_spice,
ok, why), `stages` per "<corner> <edge>" (sta_ns, calc_ns, spice_ns, calc_slew_ns, spice_slew_ns,
out_edges from the Liberty's timing_sense, spice_out_edges as the ngspice deck found them), and
`corners` per corner (liberty, library, temperature, shift in sigma units, shift_si
{"p": [dvth V, dl m], "n": [...]}, vth {vth_p, vth_n}: the independent path's |Vth| that converted
it). It also holds `thresholds` (delay, slew_lo, slew_hi: the independent reading of the kit's
header), `files.deck` (the checks.indep_chain deck), `senses`, `sdc` and `timings`. `sdc` holds per
corner `sdc` (the constraints in force as write_sdc wrote them back: input_transition_ns, load_pf,
case_analysis {port: value}, derates, parasitics), `units`, `wire_cap_pf` {net: pF}, `script` and
`corner_rc` [corner, interconnect].

## Independent results (`indep/*.json`)
`liberty_<corner>.json`, `centres_<corner>.json` (checks.indep_arcs at the cell centres of check
centre_liberty, the same form as `liberty_<corner>.json`), `leakcap_<corner>.json`, `surfaces.json`, `interior.json` and `optimum.json`
(the independent confirmation of the constant-delay leakage points: `points`, `D_ns`, `P_W` and `arcs`
per cell, the nominal point first):
`{"cells": {cell: {"key": {...}, "result": ...}}}`. The key (`ucurve.signoff.indep_runs.cache_key`)
holds the extracted netlist's SHA-256, the kit's models, the temperature, the shift in volts and
metres, the points (with side inputs and input edge) and the thresholds; a result is reused only
under an equal key. In `leakcap_<corner>.json` each leakage state holds `value`, the energy balance of
checks.indep_leak (the devices' dissipation summed, nW), and `delivered`, the power the sources deliver
(nW); the two agree within 1e-4 relative or 1e-5 nW.
`interior.json` holds the leakage of checks.indep_leak at the interior shifts (check leak_interior):
its `result` is `{"states": [when, ...], "shifts": [the shifts of tests/cases/interior_shifts.json],
"leak_nw": [[nW per state] per shift]}`, `leak_nw[j][k]` the leakage at shift j in state k; its key's
shift is every interior shift in volts and metres (the independent path's own |Vth|), its points
the states, the shifts in sigma units and the settings of the energy-balance route
(checks.indep_leak.leakage_key).
