# Planted faults

Each `*.patch` here is a deliberate test bug: a unified diff that `tests/test_faults.py` applies
with `patch -p1 --fuzz=0` to a copy of `ucurve/`, `checks/`, `tests/cases/` and `pyproject.toml`
in a temporary folder. The repository itself is never patched. The leading lines of each patch
(before the first `---`, which `patch` skips) say that it is a deliberate test bug and what it
breaks. A patch that no longer applies cleanly fails its test.

| patch | fault | check that must catch it | group that must miss |
|---|---|---|---|
| `01_rise_fall_swap.patch` | `ucurve/liberty/write.py` writes cell_fall's values under cell_rise and the reverse, for xor2_1 A when `!B` | `unseen_liberty_nom125` | `xor2_1 A[!B] cell_rise` |
| `02_load_unit_ff.patch` | `ucurve/sim/charz.py` writes the deck's load as `p.load * 1e-15` (pF taken as fF) | `unseen_liberty_nom125` | `xor2_1 A[!B] cell_rise` |
| `03_timing_sense_flip.patch` | `ucurve/liberty/write.py` writes the other timing_sense for xor2_1 B when `!A`, tables unchanged | `timed_path_xorb` (a stage's output edge against ngspice's); also `arc_attributes_nom125` | row `nom125 rise`; also `xor2_1 B[!A] timing_sense` |
| `04_x5_length_doubled.patch` | `ucurve/sim/metered.py` gives device X5 of xor2_1 (the NMOS that pulls the internal node a_35_297# low when A is high) twice its drawn l in the product's metered copy | `unseen_liberty_nom125` | `xor2_1 A[!B] cell_rise` |
| `05_vth_pn_swap.patch` | `ucurve/rsm/surfaces.py` swaps the dVthP and dVthN coefficients (x1/x2, x1²/x2², x1·x3/x2·x3, x1·x4/x2·x4) of every candidate fit (both responses, both criteria) of xor2_1's delay surfaces, and of the surface of its cell delay D | `unseen_surfaces`; also `cell_d_unseen` and `optimum_confirm`, and the point must move | `xor2_1 A->X[B] cell_fall`; also `xor2_1 D` and `xor2_1 vth_states greatest` (moved by more than 0.05 sigma on some axis) |
| `06_a21oi_when_swap.patch` | `ucurve/liberty/write.py` writes the when and sdf_cond of a21oi_1 B1 when `!A1&!A2` on the timing group measured with `!A1&A2`, and the reverse (tables unchanged) | `unseen_liberty_nom125` | `a21oi_1 B1[!A1&!A2] cell_rise` |
| `07_mux2i_s_when_swap.patch` | `ucurve/liberty/write.py` writes the when and sdf_cond of mux2i_1 S when `A0&!A1` (positive_unate) on the timing group measured with `!A0&A1` (negative_unate), and the reverse (tables and timing_sense unchanged) | `unseen_liberty_nom125` | `mux2i_1 S[A0&!A1] cell_fall` |
| `08_leak_level_snap.patch` | `ucurve/rsm/surfaces.py` (`_variables`, used by `ucurve estimate` and by `leak_many`, which the check uses) takes the leakage variables at the grid level nearest to the shift on each axis (`ucurve.rsm.grid.axis_levels()`); the delay variables and the fits are unchanged, so it shows only between the grid's levels | `leak_interior` (and `leak_heldout` must still meet the group) | `xor2_1 !A&B` |
| `09_least_greatest_swap.patch` | `ucurve/rsm/optimum.py` (`solve_plane`, `solve_states`) reports the greatest-leakage point of each problem as its least and the least as its greatest | `optimum_sampling` | `xor2_1 vth least`; also `xor2_1 four greatest` |

## How a fault run works

`tests/test_faults.py` runs all nine every time (a fixed list; a test also checks that the list
and the `*.patch` files here are the same). For each fault:

1. The main run folder is `$UCURVE_RUN_DIR` when it holds `checks.json`, else the session fixture
   `main_run`. The test first asserts that the main run (no patch) meets the named check on the
   named group (fault 8: leak_heldout too), so that the miss comes from the fault and not from the
   data.
2. The patched copy runs in a subprocess (cwd and `PYTHONPATH` = the copy) on
   a fresh fault run folder F:
   - faults 2 and 4: `ucurve.pipeline.run(F, cells=["xor2_1"], corners=("nom125",), do_grid=False,
     sample=S)` and `ucurve.signoff.run.run_all(F, corners=("nom125",), timed_path=False,
     stages=("liberty",))`, where S is the sample of the main run (its stats.json: `ci` in CI).
   - faults 1, 3, 6 and 7 (in the Liberty writer): the main run's `char_nom125.json` of the fault's
     cell (xor2_1; a21oi_1 for fault 6, mux2i_1 for fault 7) is written again by the patched writer, with no
     simulation, and the same `run_all` checks it; for fault 3 `run_all(F, corners=("nom125",),
     timed_path=("xorb",), stages=("liberty",))` also times the chain through xor2_1 B with A low
     (timed_path_xorb) on F's own Liberty at nom125 (OpenSTA, the path sum, and ngspice on the
     extracted xor2_1 of the main run).
   - faults 1 to 4, 6 and 7: the main run's `indep/liberty_nom125.json`, `indep/leakcap_nom125.json`
     and `indep/vth_own` (the independent path's own nominal |Vth|) are copied into `F/indep/`
     before the run. They are not reused on trust: `ucurve.signoff.indep_runs` reuses a cell's
     cached measurement only when its key equals the one the fault run computes (the extracted
     netlist's SHA-256, the kit's models, the temperature, the shift in volts and metres, every
     point with its side inputs and input edge, and the thresholds), and measures that cell again
     otherwise.
     The independent path takes the side inputs and the input edge of an arc from the kit's
     function and the written `when` and pin, and its thresholds and shift volts from the kit and
     the specification, not from the written timing_sense or the characterisation: fault 3 (a
     written timing_sense) changes none of the key; faults 6 and 7 (the written `when` of two
     timing groups swapped) change the order of the timing groups, and so the points of a21oi_1
     (mux2i_1), whose unseen points are then measured again.
   - fault 9: the main run's `surfaces.json` (as the sign-off marked it), cut to xor2_1, the
     extracted netlist of xor2_1, `indep/optimum.json` and `indep/vth_own` are copied into F, and
     `run_all(F, corners=(), timed_path=False, stages=("optimum",))` solves, samples and confirms
     the points with the patched code (ngspice confirms them afresh: the independent cache is
     reused only under an equal key, and the points it is keyed on are named otherwise).
   - faults 5 and 8: the main run's `grid_xor2_1_125C.json`, `vth.json`, the extracted netlist of
     xor2_1, `indep/surfaces.json` (the unseen shifts), `indep/interior.json` (the interior shifts)
     and `indep/vth_own` are copied into F; the copy's `ucurve.rsm.surfaces.build` fits the surfaces
     of xor2_1 alone from the grid, and `run_all(F, corners=(), timed_path=False,
     stages=("surfaces",))` makes the surfaces' checks (unseen_surfaces, leak_heldout,
     leak_interior, cell_d_unseen, cell_p_leak) on them, the cached independent measurements
     reused under the same key rule. Fault 5 runs the stage "optimum" too (`stages=("surfaces",
     "optimum")`, with the main run's `indep/optimum.json`): the points of xor2_1 are solved on the
     faulted surfaces and confirmed by ngspice.
     Fault 8 changes none of a key: the interior shifts, the states and the shift volts come from
     tests/cases, the kit and the independent path, not from the surfaces.
3. The test asserts on `F/checks.json`: the named check has `ok` false, ran (`not_run` empty) and
   judged every cell (`not_judged` empty), and the named group has `ok` false: for faults 1, 2, 4,
   5, 6 and 7 with a finite worst error past its limit (`worst_ratio` > 1); for fault 8 with a
   finite worst |ln(model/ngspice)| past spec.toml [bounds] leak_ln; for fault 9 with the
   solver's figure on the wrong side of the dense sampling's by more than spec.toml [optimum]
   sampling_tol_ln (`gap` > `tol`); for fault 3 with a stage of the timed path's row whose output
   edge (ucurve's path sum's, or OpenSTA's) differs from the one ngspice finds, and, as a second
   catch (`also`), the written timing_sense of arc_attributes_nom125 differing from the one the
   independent path derives from the kit's function.  Measured 2026-12-20 on the run of
   /tmp/ci8/run: OpenSTA found no path through the faulted chain (its case analysis drops an arc
   whose timing_sense contradicts the cell's function), and the path sum's stages 0, 2 and 4 fell
   where ngspice's rose (rising input); the path delay is not judged against the 10 % bound then,
   since OpenSTA gives none. For fault 8 the test also asserts that leak_heldout ran and meets `xor2_1 !A&B` in the
   fault run as in the main run: the held-out grid points lie on the grid's levels, where the fault
   changes nothing. The further groups a fault names (`also`: fault 5's `cell_d_unseen xor2_1 D` and
   `optimum_confirm xor2_1 vth_states greatest`, fault 9's `optimum_sampling xor2_1 four greatest`)
   must meet in the main run and miss by a value in the fault run; fault 5 must also move the point
   `xor2_1 vth_states greatest` of optimum.json by more than 0.05 sigma on some axis. A fault run
   that fails (an exception, a missing file, a timeout) fails the test: a fault must be caught by a
   value or an attribute.
4. The figures go to `faults.json` in the main run folder, one record per fault: `fault`, `patch`,
   `check`, `arc` (the group), `by` (value or attribute), `worst_abs_ps`, `worst_rel`,
   `worst_over_limit` and `worst_point` (by value, on a delay check), `worst_ln`, `bound_ln`,
   `worst_over_limit` (worst_ln over bound_ln) and `worst_point` (the shift) (by value, on a leakage
   surface check), `gap_ln`, `tol_ln`, `solver_ln` and `sampling_ln` (optimum_sampling),
   `worst_term`, `worst_path`, `worst_error` and `worst_limit` (optimum_confirm), `edge_misses`,
   `row_why`, `sta_ns`, `calc_ns` and `spice_ns` (by edge, a timed path row), or `written` and
   `derived` (by attribute), `met` (fault 8: the leak_heldout group as the fault run judged it),
   `also` (the further groups' figures) and `moved` (fault 5: the point in both runs),
   `caught`, `groups_missed` (every group of that check that missed in the fault run) and
   `fault_run_s` (wall time of the fault run). A fault run that fails is recorded with `caught`
   false and its `error`.
