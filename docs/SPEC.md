# ucurve specification

The machine-readable twin of this page is `ucurve/spec.toml`; the code takes every value below from
there alone. `tests/test_spec.py` compares with it the values in use in a run (the SDC that OpenSTA
had in force for the timed path, read back with write_sdc: input transition, load, case analysis,
no derate, zero wire capacitance; max_transition and max_capacitance of every pin of every written
Liberty against the kit's index; each Liberty corner's corner-RC pair), the counts of the fixed
unseen points and shifts, the fixed interior shifts against their writer and the grid's levels,
and each value this page states, each in its own row: where this page and the file disagree, the
test fails.

Method: "An Approach for Reducing Leakage Current Variation due to Manufacturing Variability",
sections 2 to 4 (equation (1) response surfaces, equations (4) and (8) for the variables, Table 1
for the sigma values, section 4.4 for the Lagrange step: "Constant-delay leakage extremes" below).

## Process and cells
- Kit: sky130A in `$PDK_ROOT`, library sky130_fd_sc_hd. Models: process section `tt` of
  `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, `.option scale=1e-6`.
- Supply 1.80 V: VPWR and VPB at 1.80 V, VGND and VNB at 0 V.
- Cells written: xor2_1 (the central cell), a21oi_1, nor3_2, mux2i_1, o2bb2ai_2, inv_8 (the user's
  six), nand2_1, buf_1 (ABC needs a buffer, an inverter and a two-input gate to map with the written
  library alone).
- Netlist: each cell extracted from the kit's Magic layout (`libs.ref/sky130_fd_sc_hd/mag`) with the
  kit's magicrc, `ext2spice lvs`, `ext2spice cthresh 0` (device areas and perimeters, every parasitic
  capacitance), into the run folder. The characterised circuit is a metered copy of it: the same
  circuit with a 0 V source in series with every device terminal.

## Temperatures
- 125 °C: the sign-off corner (Liberty corners, grid, surfaces, timed path).
- 25 °C: the kit comparison (kit median) only.
- −40 °C and 27 °C: not built yet (on the list of unmet figures).

## Liberty conventions (read from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` header at run time)
- Units: time_unit, voltage_unit, leakage_power_unit, current_unit, pulling_resistance_unit,
  capacitive_load_unit as the kit's header gives them (ns, V, nW, mA, kohm, pF).
- Thresholds: input/output delay thresholds and slew lower/upper thresholds as the kit's header
  gives them (50 %; 20 % and 80 %); slew_derate_from_library as given (1.0).
- Index points: each cell's index_1 (input transition, ns) and index_2 (output load, pF) as the kit
  gives them for that cell (7 × 7).
- max_transition of an input pin = the last index_1 value of the kit's index of the cell;
  max_capacitance of the output = the last index_2 value of the kit's index of the cell.
- Pin capacitance: rise_capacitance = charge delivered by the input source from the start of its
  rising ramp until the end of the edge's hold, divided by 1.80 V; fall_capacitance likewise on the
  falling ramp; each edge starts from the DC operating point of its starting input state (in the
  product and in checks.indep_cap: a falling edge right after a rising one finds the floating inner
  nodes of a series stack where the rising edge left them, which moved nor3_2 A's
  fall_capacitance by 1.1 % at 125 °C); measured at the reference slew and load (the kit's
  index_1[2] and index_2[2] of the cell, read by each path), the largest over the pin's arcs;
  `capacitance` is the larger of the two.
- Transients of a table point (ucurve.sim.charz.arc_block): one per input edge, each from the DC
  operating point of its starting input state (the tables hold this DC start; the same edge right
  after the opposite one is measured beside it: "The history effect" below); the input holds until 0.05 ns, ramps, then holds
  for 0.5 ns + 60 ns per pF of load. The point where the pin capacitance is read (the reference
  slew and load) runs each transient to the end of that hold. Every other point, and every arc
  point of the grid, stops its transient (ngspice's `stop when`) once the input has ended its ramp
  and the output has come within settle_frac (2 %) of its final rail, each within settle_frac of
  its rail: every crossing that the delay and the transition read lies before that, and ngspice
  takes the same time steps up to it as in a transient run to the end, so they are the same numbers
  (tests/sim/test_settle_stop.py: the four entries of 20 points of xor2_1 and nor3_2, each equal to
  the last digit). A point whose output has not come within settle_frac of its rail by the end of
  the hold is run again with a 4× longer hold, then 16×, and fails after that. Measured 2026-12-19
  on 2 workers, xor2_1, o2bb2ai_2 and nor3_2 at positions 0, 1, 4, 10 and 12 of the 13-point
  index: ngspice time 214 s → 85 s (nom125) and 192 s → 109 s (sample125), all 1900 table entries
  and the pin capacitances the same.
- Leakage power of a state: the DC power delivered by every source of the bench (VPWR and VPB at
  1.80 V, and the input drivers; VGND and VNB at 0 V deliver none), in the header's
  leakage_power_unit; one leakage_power group per input state with `when` and
  `related_pg_pin : VPWR`; cell_leakage_power = the mean over the states. No current but the
  devices' own: ngspice's gmin, the conductance it puts across every pn junction, is
  [sim] gmin_s = 1e-18 S in every leakage operating point (the product's decks set it back to
  gmin_tran_s = 1e-12 S, ngspice's default, for the transients that follow in the same process).
  Until 2026-12-18 the product's leakage points ran at the default; at it, that shunt carried 3.7
  to 14.6 % of each state's leakage at 125 °C (the six cells written then, xor2_1, a21oi_1, nor3_2, inv_8,
  nand2_1 and buf_1, no shift: 1e-12 S × (1.80 V)² for each
  junction reverse-biased at vdd; up to 28 % with the sample shift) and 54 to 99 % at 25 °C. The
  independent path measures leakage by another route, the energy balance (Sign-off checks).
- Arcs: derived from the cell's `function`; a pin with one sensitising side-input state has one arc
  without `when`; a pin with several has one arc per state, each with `when` and `sdf_cond`.

## Device shifts
- Axes: PMOS |Vth| shift, NMOS |Vth| shift (delvto), PMOS length shift, NMOS length shift (xl).
- Sign convention: a threshold shift is a change of |Vth|, positive = higher threshold. In BSIM4
  delvto adds to vth0, which is negative for a PMOS, so a positive delvto lowers a PMOS's |Vth|:
  NMOS delvto = nominal + shift, PMOS delvto = nominal − shift, where nominal is the delvto the kit's
  model already sets on the instance (read on the loaded circuit).
- Length: xl of the instance's own model bin = nominal xl (0) + shift; the kit has no bin below
  L = 0.15 µm, so a shorter device cannot be drawn. The bin in use is confirmed on the loaded
  circuit (a probe of xl must move that device's leff by exactly the probe). The independent deck
  path (checks/) finds each device's bin by a probe of its own (an xl probe of a different size on
  every bin; the bin whose probe moves leff is the one in use). Its decks run with
  `ngbehavior=hsa`, under which ngspice gives the W = 1 µm pfet_01v8_hvt (on the edge of bins 32
  and 40) bin 32, where the product's decks give it bin 40; the unseen-point and unseen-shift
  checks compare the two paths as they are.
- Sigma (Table 1 of the paper): threshold 3σ = 42 % of the nominal |Vth| of the device type; length
  3σ = 12 % of the drawn length (0.15 µm).
- Nominal |Vth|: constant current, |Vgs| at |Id| = 1e-7 A × W/L, W/L = 7/0.15 µm, |Vds| = 0.05 V,
  source and body at 0 V, at 27 °C (the models' tnom), by the project's own ngspice run; reported at
  25 and 125 °C too. The product finds it by a DC sweep of Vgs in 1 mV steps with an interpolated
  crossing; the independent path (checks.indep_vth) by its own route, bisection of |Vgs| over [0,
  vdd] on DC operating points (34 halvings, a final bracket under 1e-9 V that must hold the
  crossing), one ngspice process per device type and temperature. The independent path converts
  sigma to volts with its own |Vth|, and the nominal_vth check holds the product's within the
  bound below.
- Model domain (closed intervals, sigma units): dvth_p −3σ to +3σ, dvth_n −3σ to +3σ, dl_p 0 to
  +3σ, dl_n −3σ to +3σ. Every entry (`ucurve liberty`, `ucurve estimate`, the corners, the grid, the
  surfaces, the independent deck path by its own code) refuses a shift outside it with one line
  naming the axis, the limit and the reason; nothing is extrapolated. The measurement that sets it
  is in "Model domain" below; every run measures it again and the model_domain check fails when the
  measured domain does not hold this one.
- Grid: five levels per axis, the paper's levels (−3σ, −1σ, 0, +1σ, +3σ) where the domain holds
  them and five equally spaced levels over the domain where it does not: dvth_p at −3σ, −1σ, 0, +1σ,
  +3σ; dvth_n at −3σ, −1σ, 0, +1σ, +3σ; dl_p at 0, +0.75σ, +1.5σ, +2.25σ, +3σ; dl_n at −3σ, −1σ, 0,
  +1σ, +3σ (625 points). Leakage fit hold-out: the grid points whose index sum is 2 mod 5 (125
  points).
- Sample corner: dvth_p = +1σ, dvth_n = −1σ, dl_p = +1σ, dl_n = −1σ.
- Reference slew and load of the surfaces: the cell's index_1[2] and index_2[2].

## Surfaces
Every delay surface, and the paper's leakage model, is equation (1): the full quadratic in the four
shifts (15 terms). The leakage parts model also takes surfaces with the cubes, or the cubes and
fourth powers, of the two threshold shifts (below). Every surface is fitted inside the model
domain. The coefficients are fitted by least squares or by minimax: the least worst error over the
fitting points (for the delay, of each point's error over its unseen-point limit, the gate's own
measure; for the leakage, of the error in ln, whose bound is the same everywhere), by Lawson's
iteration (weighted least squares re-weighted by each point's residual, at most 500 steps, ended
once 200 steps in a row have not lowered the worst error by a relative 1e-9). Of the candidates, the
one used is chosen on the fitting points alone, by cross-validation; the points that judge a surface
afterwards never choose. A tie goes to the first candidate in the order of
ucurve.rsm.surfaces.DELAY_CANDIDATES and LEAK_CANDIDATES, which begins with the paper's response
or model by least squares.
- Delay: x = (ΔVthP, ΔVthN, LP1/LP0, LN1/LN0) per arc and entry (cell_rise, cell_fall,
  rise_transition, fall_transition) at the reference slew and load, fitted on every grid point in two
  responses: the paper's y = Td1 − Td0 (ns) and y = ln(Td1/Td0), each by least squares and by
  minimax (four candidates; in ln the limit is taken over the delay, its first-order size). Choice:
  five-fold cross-validation
  (fold k = the grid points whose index sum is k mod 5, each predicted by the fit on the other four),
  scored by the worst error over the unseen-point limit (5 % or 2 ps of the simulated value). The
  unseen shifts judge the chosen candidate. Adjusted R² of both responses is reported beside the
  paper's 0.995.
- Leakage: x = (ΔVthP, ΔVthN, ln(LP1/LP0), ln(LN1/LN0)), fitted on the training points (the grid less
  the held-out points). Two models per state: the paper's y = ln(P1/P0) (adjusted R² reported beside
  the paper's 0.968), and the parts model: the state's power split exactly into per-device parts
  (junctions, GIDL/GISL and the channel rest), each part's ln(P_k/P_k0) a surface of its own, the
  model being the sum of the parts.
- Terms of a surface (ucurve.rsm.fit.TERMS): `eq1`, equation (1); `eq1+vth3`, equation (1) and x1³,
  x2³, the cubes of the two threshold shifts; `eq1+vth34`, those and x1⁴, x2⁴. The five levels of an
  axis determine at most a quartic in it. Only the parts model takes the added terms; each part
  records its terms.
- Leakage candidates, six per state, in the order of the tie rule: `paper`, the paper's model by
  least squares; `parts`, the parts model, each part by least squares with the terms `eq1`;
  `paper_minimax`, the paper's model by minimax; `parts_joint`, the parts model fitted jointly:
  starting from the parts' separate least-squares fits, every part's equation-(1) coefficients are
  refined together (Levenberg–Marquardt) so that ln(sum of the parts) fits ln(P1/P0) of the state by
  least squares, at most 30 accepted steps, and a part that never reaches 1e-3 of the state's power on
  the fitting points keeps its separate fit; `parts_vth3`, each part by least squares with the terms
  `eq1+vth3`; `parts_vth34`, with the terms `eq1+vth34`. A minimax fit of each part on its own does not
  bound the error of their sum, so it is not a candidate. Not built: a penalised joint fit (the joint
  fit with a penalty on the size of its coefficients). It has not been measured, so nothing here
  says what it would reach; the terms that were built are those the grid-line measurements below
  call for.
- Leakage choice: cross-validation on the training points, one fold per axis and level index 1 and 3
  of that axis (spec.toml [grid] leak_cv_level_indices: the levels at −1σ and +1σ, +0.75σ and
  +2.25σ for dl_p), 8 folds. A fold holds the training points with that axis at that level; the fit
  on the other training points has the levels on both sides of it, so every left-out point lies
  between the training levels of its axis. Score: the mean over the folds of each fold's worst error
  in ln, |ln(model/ngspice)| (recorded as cv_score_ln, with each fold's worst and their largest); the
  lowest score is chosen.
- Leakage gates: the chosen candidate, refitted on every training point, is judged on the held-out
  grid points (leak_heldout) and between the grid's levels, at the fixed interior shifts (leak_interior,
  "Sign-off checks" below), each against the leakage bound, and each figure is reported as it is. A
  state whose chosen candidate misses either is left out: surfaces.json marks it (`use` null for the
  held-out points, `excluded` with the figure for the interior shifts), `ucurve estimate` refuses it
  by name (the line `ucurve: estimate refuses <cell> leakage <state>: <reason>` on stderr, the state
  absent from the estimate) and it stands on the list of unmet figures. Neither miss fails the run or
  changes the written Liberty, whose leakage_power is simulated, not read from a surface. The other
  candidates' held-out and interior figures, and the score leak_interior_score (every candidate's
  worst |ln(model/ngspice)| at the unseen shifts), are reported and choose nothing.
- Leakage measurements that set this design: the grid of the CI-sample run of commit e776263
  (2026-12-18 15:20 UTC), refitted by the code of commit 1cb24ce; between the levels, the leakage of
  checks.indep_leak (the energy balance). On the grid line of inv_8 A along ΔVthP through nominal,
  the ln of the PMOS channel part against the shift: the quadratic through the five levels misses
  between −3σ and −1σ by 0.17 ln, the cubic by 0.066 ln, the quartic by 0.016 ln (the off-current's
  ln bends as the device nears moderate inversion at −3σ). On nor3_2 A&B&C along ΔVthP the slope of
  ln(leakage) dips to half between −0.6σ and +0.4σ and recovers (the internal nodes of the stack of
  three PMOS devices: channel against junction current); no polynomial through the five levels
  follows it (the quadratic misses by 0.25 ln, the quartic by 0.45 ln). At the interior shifts, 30
  of the 52 states were over the leakage bound with the former candidates and choice; with these, 8:
  a21oi_1 A1&A2&B1 0.217 ln, nor3_2 !A&!B&C 0.114 ln, !A&B&C 0.394 ln, A&!B&C 0.347 ln, A&B&!C
  0.392 ln, A&B&C 0.242 ln, mux2i_1 !A0&A1&S 0.113 ln, o2bb2ai_2 A1_N&A2_N&!B1&!B2 0.182 ln. The
  same 8 states are over the bound at the unseen shifts (leak_interior_score), a separate draw not
  looked at while the design was chosen.
- Model development: the candidate set and the mean-of-folds score were settled by measuring
  against the interior shifts of tests/cases/interior_shifts.json, so leak_interior is not an
  independent test of that design; the unseen shifts are. Each state's choice uses its training
  points alone.
- History: until commit 1cb24ce the leakage candidates were `paper`, `parts`, `paper_minimax` and
  the joint fit stopped after at most 30, 100 or 300 accepted steps (`parts_joint`,
  `parts_joint100`, `parts_joint300`), chosen by the worst |ln(model/ngspice)| over four folds of the
  training points by index sum. Every left-out point of those folds lay on levels that the fit held
  on every axis, so the choice never saw between the levels.
- The reason given for a surface that misses: the grid line bound. On the grid line of one axis
  through nominal (the other axes at 0), every equation-(1) surface is a quadratic in that axis's
  variable; the least worst error any quadratic reaches on the line's five grid levels (exact
  discrete minimax) is therefore a lower bound of the worst grid error of any equation-(1) fit. Where
  it exceeds the bound, no equation-(1) fit of that response reaches it on the grid; where it does
  not, the list says that no candidate fitted here reached it. It bounds equation-(1) surfaces alone:
  a part with the cubic or quartic threshold terms is not held to it along a threshold axis (the
  quartic passes through the five levels).

## Constant-delay leakage extremes (stage "optimum", ucurve.rsm.optimum and ucurve.signoff.check_optimum)
The user's question is which device shift makes a die leaky yet no slower. After section 4.4 of the
paper (figures 6 and 7), on the set where the cell's delay keeps its nominal value, ln(P1/P0) of its
leakage has a least value (where the process centre would move) and a greatest value (the die that
passes timing and breaks the standby budget).

- Cell delay D: the mean of cell_rise and cell_fall over the cell's arcs of the grid (every arc in
  the full run; the arcs of the first input pin in the CI sample), each at the reference slew and
  load. Its surface: the paper's response Td1 − Td0 (ns), equation (1) by least squares on every
  grid point.
- Cell leakage P: the mean of the cell's leakage over its input states, every state weighted
  equally. Its surfaces: P, the paper's ln(P1/P0), equation (1) by least squares on the training
  points; and P_states, the chosen leakage candidate of each state (Surfaces), the mean over the
  states. P_states takes every state, those left out by leak_heldout or leak_interior included,
  since P is the mean over all of them; it is judged on its own.
- Variables of D and P: both take those of equation (8), x = (ΔVthP, ΔVthN, ln(LP1/LP0),
  ln(LN1/LN0)); D too, not equation (4)'s LP1/LP0, so that one x holds both, as equation (9)
  writes them.
- Gates of D and P: cell_d_unseen, D at the unseen shifts against the mean of the independent
  path's cell_rise and cell_fall over the same arcs, with the unseen-point bound; cell_p_leak, P and
  P_states on the held-out grid points and at the interior shifts against the mean over the states
  of checks.indep_leak, with the leakage-surface bound. A surface that misses is marked excluded in
  surfaces.json, and the points that use it are not reported.
- The two planes: vth, (ΔVthP, ΔVthN) with both lengths at nominal; length, (ln(LP1/LP0),
  ln(LN1/LN0)) with both thresholds at nominal. The a coefficients are P's quadratic on the plane,
  the b coefficients D's. Equations (10) and (11) are used exactly as the paper writes them. The two
  conics are intersected exactly: eliminating one variable gives a polynomial of degree at most
  four, whose real roots are polished by Newton's method. An intersection inside the model domain
  is a candidate; one outside is listed with the axis it breaks, never used. Equation (11) restricted
  to each edge of the domain gives the boundary candidates. The least and the greatest are taken
  over all the candidates.
- The four axes (problem four): the least and the greatest of ln(P_states(x)/P0) subject to D(x) =
  D(0), with x in the model domain (dl_p ≥ 0 included). They are found by Lagrange multipliers, with
  the domain's active bounds as Karush–Kuhn–Tucker conditions, using scipy's SLSQP with the analytic
  gradients. The multipliers and the KKT residual are reported.
- The planes by the states (problems vth_states and length_states): the same problem as the four
  axes, on each plane with the other two axes at nominal. The paper's single quadratic of the mean
  leakage misses the leakage bound on the held-out grid points for every cell: 1.110 to 1.188 ln,
  adjusted R² 0.966 to 0.974 (the paper's 0.968), and 0.861 to 0.957 ln at the interior shifts (full
  job `ucurve run` of commit 86fc239, 2026-12-19 18:17 UTC, samples/REPORT.md), so the planes' equation-(10) points are not reported as results; the
  planes by the states give the plane's points on the states' models, which meet it.
- Starts of the four-axis solver: every combination of 3 equally spaced levels of each axis's
  domain, ends included (81 starts), each run for the least and for the greatest, at most 200
  iterations from each (spec.toml [optimum] start_levels, maxiter).
- Dense sampling: 4000 samples per plane and 40000 for the four axes, seed 20261219. For sample k,
  the axis k mod (the number of axes) is solved from D(x) = D(0), a quadratic in it; the other axes
  are drawn uniform in the model domain, and every root inside the domain is kept.
- optimum_sampling: the solver's least must not lie above the sampling's least by more than 0.001
  ln, and its greatest not below the sampling's greatest by more than 0.001 ln, per cell, problem and
  sense. A miss is a fault of the solver: it fails the run.
- optimum_confirm: at every point (the five problems; least and greatest), ngspice runs
  the cell at the shift, with the nominal point beside it. It runs once through the product's decks
  (ucurve.rsm.grid.make_job on benches prepared afresh in the run's optimum/ folder) and once
  through the independent path (checks.indep_arcs on each arc of D, checks.indep_leak in every
  state, the shift in volts by the independent path's own |Vth|). The change of D from nominal must
  lie within the unseen-point limit (5 % or 2 ps of the simulated D) of zero. ln(P1/P0) must agree
  with the surfaces' value within the leakage bound: the paper's P for equations (10) and (11),
  P_states for the problems by the states. Each arc's change of cell_rise and cell_fall is reported beside it. A point that
  misses, or whose cell's D or P surface is marked excluded, is not reported as a result. It stands
  on the list of unmet figures by name with its figure, together with the row "Lagrange solution"
  while any point is not reported.
- The paper's least-leakage points of its inverter (section 4.4), shown beside ucurve's as a
  comparison, not a gate: (ΔVthP, ΔVthN) = (0.003, 0.003) V and (LP, LN) = (0.995, 1.01).
- `ucurve optimize --surfaces FILE --cell CELL [--plane vth|length|vth_states|length_states|four|all]` solves on a surfaces
  file (no ngspice) and prints each point in sigma units, volts and metres with the surfaces'
  values; `ucurve run` solves, samples and confirms every cell, writes optimum.json and the plots
  optimum_<cell>.png, and adds the section to its report.

## The leaky corner of the user's chain (stage "chain", ucurve.rsm.chain_opt and ucurve.signoff.check_chain_corner)
A die has one shift, and the user signs a path off, not a cell. So the question for the standby
budget is asked of the user's chain (spec.toml [user_chain]: inv_8 → a21oi_1 → nor3_2 → mux2i_1 →
xor2_1 → o2bb2ai_2, with [chain]'s input transition and load): on the shifts where the chain's path
delay keeps its nominal value, how leaky can the chain be, and how little? The least is the paper's
move of the process centre, for the path; the greatest is the die that passes timing and breaks the
standby budget ("An Approach for Reducing Leakage Current Variation due to Manufacturing
Variability", section 4.4).

- The chain's path delay T: the mean of the rising and the falling input edge's path delay (input
  50 % to the last output's 50 %), as D is the mean of a cell's arcs. Its own surface: the product
  runs ngspice on the transistor chain (ucurve.sim.chain: its own deck templates bench_chain.sp and
  point_chain.sp; every device of every instance at the shift, after the product's bin discovery;
  each edge from the DC operating point of its starting level, its transient stopped as a table
  point's is, once the input and every stage's output are within settle_frac of their final rails,
  which changes none of the figures: tests/sim/test_chain_shifts.py) at every grid point, and fits Td1 −
  Td0 by equation (1) on the variables of equation (8), least squares, for the rising edge, the
  falling edge and their mean, each response (Td1 − Td0 or ln(Td1/Td0)) chosen by cross-validation
  on the chain's own points (index-sum folds, ucurve.rsm.surfaces.folds). The three are judged at
  the 20 unseen shifts and at the first 20 of the interior shifts of tests/cases/interior_shifts.json
  against the independent ngspice chain (checks.indep_chain.measure_path) with the unseen-point
  limit, 5 % or 2 ps (check chain_delay_unseen). The ln-ratio candidate was added after a run that
  judged Td1 − Td0 alone at the unseen shifts (1.13 times the limit on the falling edge, CI sample,
  2026-12-19), so the unseen shifts settled that design: the interior shifts, written before and not
  used for the chain until then, judge it too.
- The chain's leakage L: each stage sits in the state that the chain's input sets (held at 0 or at
  1; each later path pin is the previous stage's output by the cell's function in the kit, the side
  pins those of [user_chain]); L is the mean over the two input values of the sum over the six
  cells of that state's leakage, each state by its chosen leakage model (as P_states of a cell).
- The problem: the least and the greatest ln(L(x)/L(0)) subject to T(x) = T(0), x in the model
  domain (dl_p ≥ 0 included), by Lagrange multipliers with the domain's active bounds as KKT
  conditions (scipy's SLSQP, the starts and iteration limit of [optimum]), and the dense sampling of
  the same constraint set ([optimum] samples_four, seed, sampling_tol_ln; check chain_sampling,
  which fails the run when it misses).
- Confirmation at each of the two shifts (check chain_confirm), on the product's decks (its chain
  deck and its leakage decks of each cell's state) and on the independent path (its chain deck and
  its energy balance of each cell's state, at its own volts): each edge's path delay within the
  timed-path bound ([bounds] sta_vs_spice_rel) of the same path's nominal, and the chain's ln(L/L0)
  within leak_ln of the surfaces'.
- Two Liberty corners, chain_least125 and chain_greatest125 (lib/ucurve_chain_<sense>125.lib), of
  the chain's six cells at the shift, every arc and state (the CI sample: its index positions); the
  report prints the `ucurve liberty --shift` command that writes the same corner. OpenSTA times the
  chain on each (check chain_sta): each edge's path delay within sta_vs_spice_rel of OpenSTA's on
  the nominal corner nom125.
- OpenSTA's leakage (check chain_power, which fails the run when it misses): report_power's leakage
  column with the chain's input held at 0 and at 1 and every side input held by set_case_analysis,
  on nom125 and both corners, against the sum of the written leakage_power of each stage's state (the
  group whose `when` holds), within 1e-3 relative; OpenSTA's pin values must be the chain's states,
  and the two input values must give different totals. Measured with OpenSTA 3.1.0 on one xor2_1 of
  samples/ucurve_sample125.lib: with every input held it takes the leakage_power group whose `when`
  holds; with an input not held it takes the plain mean of the cell's groups; cell_leakage_power is
  not read; report_power prints watts whatever the library's leakage_power_unit.
- A point whose check misses, or one of whose states' leakage surfaces is left out, is not reported
  as a result: it stands on the list of unmet figures by name, with its error.
- The CI sample runs the chain at the 81 grid points whose level on every axis is the lowest, the
  middle or the highest of [grid.levels] ([ci_sample] chain_grid_level_indices); the 20 unseen
  shifts judge the surfaces fitted on them. Its two chain corners hold the kit's index points up to
  position 8 and the last, 6 × 6 entries per arc ([ci_sample] chain_index_positions), while nom125
  holds the CI sample's 10 × 10: OpenSTA's comparison of the two then includes the difference of
  their interpolation.

## The history effect (stage "history", ucurve.sim.history and ucurve.signoff.check_history)
- Which start the tables hold: the DC start. Each table point is a single input edge from the DC
  operating point of its starting input state (arc_block above). The tables are the kit's NLDM
  tables: each entry is indexed by one input slew and one output load and by nothing before the
  edge, and the DC state is a known state that both the product and the independent path (checks/)
  run, so that every table point can be checked against an independent deck. A series stack's inner nodes
  keep charge after a preceding opposite edge, so the same edge made right after the opposite one
  can differ; that depends on the preceding edge's timing (how long ago, how fast), which a table
  indexed by input slew and output load cannot index.
- The faster value matters for min-delay (hold) analysis: a path whose stacks were just switched the
  other way can be faster than the table says. The tables give the DC start; the figures below say
  by how much the start right after the opposite edge differs.
- The measurement (check history_effect, run_dir/history.json): every arc of every written cell at
  the reference point (spec.toml [reference]) and the four corners of the cell's kit index (first and
  last slew by first and last load), 125 °C, zero shift. Per point two transients on the product's
  bench (charz.bench_body, charz.prepare), each from the DC operating point of the related pin's
  starting level: the pin rises (the DC start of that edge), holds arc_block's hold for the load, then
  falls (the falling edge right after the opposite one); and the mirror. arc_block's ramps, start
  time, hold, largest time step, thresholds (charz.thresholds: delay 50 % to 50 %, transition 20–80 %)
  and stop; the DC-start edge is read with arc_block's measurement lines and is the number arc_block
  gives at the point, to the last digit (tests/sim/test_history.py, nor3_2 A). The output must be
  within settle_frac of its rail at the start, before the second edge and at the end (a longer hold,
  4× then 16×, then a failure). A measurement that cannot run, or a number missing or not finite,
  fails the check and so the run.
- A cell, arc and entry whose difference exceeds the unseen-point limit (unseen_rel = 5 % of the DC
  value or unseen_abs_ns = 2 ps, whichever is larger), at any of the five points, stands on the list
  of unmet figures as a stated limitation, with its figure. It leaves no cell out of the library.
- Measured 2026-12-20 (the stage on the eight cells, 125 °C, zero shift, 170 points, 47 s on 2
  workers on 2 cores: 6.7 s extraction and discovery, 40.4 s ngspice): (history − DC)/DC, negative =
  faster after the opposite edge; the largest per cell, and the largest against the limit:

| cell | largest difference | arc, entry, point | largest against the limit |
|---|---|---|---|
| xor2_1 | −6.41 % (77.0 → 72.1 ps) | B->X[A] cell_rise, first slew, first load | 1.28 (the same) |
| a21oi_1 | −37.8 % (5.12 → 3.18 ps) | B1->Y[A1&!A2] cell_fall, last slew, first load | 1.17 (A1->Y cell_rise, first slew, first load) |
| nor3_2 | −10.6 % (113.0 → 101.0 ps) | A->Y cell_rise, first slew, first load | 2.12 (the same) |
| mux2i_1 | −14.2 % (106.9 → 91.7 ps) | A1->Y[!A0&S] rise_transition, first slew, first load | 2.84 (the same) |
| o2bb2ai_2 | −7.69 % (38.3 → 35.4 ps) | A2_N->Y[A1_N&B1&!B2] rise_transition, first slew, first load | 1.47 (the same) |
| inv_8 | +0.01 % | A->Y cell_rise, first slew, last load | 0.00 |
| nand2_1 | −2.74 % (30.9 → 30.0 ps) | B->Y cell_fall, first slew, first load | 0.42 (the same) |
| buf_1 | −0.06 % | A->X cell_fall, first slew, last load | 0.01 |

  16 cell/arc/entry rows exceed the limit, every one faster after the opposite edge, each row's
  largest at the first slew and first load (0.01 ns, 0.0005 pF): xor2_1 B->X[A] cell_rise; a21oi_1
  A1->Y cell_rise; nor3_2 A->Y and B->Y cell_rise; mux2i_1 A0->Y[!A1&!S] and A1->Y[!A0&S]
  rise_transition, A0->Y[A1&!S] and A1->Y[A0&S] fall_transition, S->Y[!A0&A1] cell_rise; o2bb2ai_2
  A1_N and A2_N rise_transition, B1 (two arcs) and B2 (three arcs) cell_fall. Of the 680 point
  entries, 23 exceed the limit: 16 at the first slew and first load, 6 at the reference point
  (mux2i_1 A1->Y[!A0&S] rise_transition −9.44 %, 1.89 times the limit; nor3_2 A->Y cell_rise
  −7.74 %, 1.55; mux2i_1 A0->Y[A1&!S] and A1->Y[A0&S] fall_transition −6.36 % and −6.26 %;
  o2bb2ai_2 A1_N and A2_N rise_transition −5.46 %) and 1 at the last slew and first load (mux2i_1
  A1->Y[!A0&S] rise_transition −6.06 %); none at the last load.
- Cost: the stage runs every arc in the CI sample too (`ucurve run --sample ci`): 47 s on 2 cores
  (measured as above).

## Timed path (chain)
Three chains, each its own check: the six-xor2 chain (timed_path), the user's path through the six
cells (timed_path_user) and the chain through xor2_1 B (timed_path_xorb). Input transition, load,
derates, parasitics and corner-RC pairs below are those of all three.

- Stages: a chain of 6 xor2_1, A of each stage on the path, B the side input.
- Side inputs (B of stage 0 to 5, by set_case_analysis): 0, 1, 0, 1, 0, 1 (both unate arcs used).
- The chain through B (spec.toml [chain_xorb]): a chain of 6 xor2_1, B of each stage on the path, A the side input, A of stage 0 to 5 (by set_case_analysis): 0, 0, 0, 0, 0, 0 (every stage times the arc B when !A).
- Input transition: set_input_transition 0.05 ns on the path input.
- Load: set_load 0.005 pF on the output.
- Derates: none (1.0).
- Parasitics: none.
- The user's path (spec.toml [user_chain]), stage by stage the cell, its input on the path and its
  side inputs held by set_case_analysis: inv_8 A; a21oi_1 A1 (A2 = 1, B1 = 0); nor3_2 A (B = 0, C = 0); mux2i_1 S (A0 = 1, A1 = 0); xor2_1 A (B = 0); o2bb2ai_2 A1_N (A2_N = 1, B1 = 1, B2 = 0).
- Its senses: negative_unate through inv_8, a21oi_1 and nor3_2, positive_unate through mux2i_1
  (S, the pin that is non-unate over its states, in the state A0 = 1, A1 = 0), xor2_1 and
  o2bb2ai_2 (A1_N, one of its two active-low inputs). Each stage's arc is the timing group of its
  path pin whose `when` holds the stage's side values, or the pin's one timing group without
  `when` where the pin has one sensitising state (inv_8 A, a21oi_1 A1, nor3_2 A). In the
  gate-level netlist the side input `p` of stage k is the port s<k>_<p>.
- Corner-RC pairs (the Liberty's operating_conditions, its interconnect): tt_125C_1v80 with none;
  tt_025C_1v80 with none. Each corner pairs with no interconnect (no SPEF, no wire load): the
  Liberty writer refuses a corner without a pair or with another interconnect, and the run records
  each corner's pair.
- Each stage's output edge: OpenSTA's (the edge report_checks prints at the stage's output) and
  ucurve's path sum's must equal the one the ngspice deck finds, for each corner and input edge; a
  stage whose edge differs fails the check, naming the stage, the corner and both edges, and so does
  an input edge for which OpenSTA finds no path or a missing or garbled edge record. The stage
  delays are recorded, not judged. A timing_sense written against the cell's function (planted
  fault 3 on xor2_1 B when !A) makes OpenSTA drop the arc under set_case_analysis: OpenSTA found no
  path through timed_path_xorb, and the path sum's stages 0, 2 and 4 fell where ngspice's rose
  (measured 2026-12-20 on the run of /tmp/ci8/run, nom125 and sample125).
- Three timings of each corner (nom125, sample125) and input edge: OpenSTA on the corner's Liberty,
  ucurve's own path sum on the same tables, and ngspice on the transistor chain. The ngspice chain
  is built and run by the independent path (checks.indep_chain): its own deck text, stimulus,
  shift lines, bin probe and measurement. It shares with the product only the extracted netlists
  and this specification (and, for the chain's shape, the cells' pins and functions that ucurve.kit.cells
  reads from the kit's Liberty). The shift in volts is its own: the zero shift (nom125) or [sample]
  (sample125) in sigma units, converted with its own nominal |Vth| (checks.indep_vth, 27 °C). The
  thresholds are its own reading of the kit's header (checks.stimulus). Every device of every
  instance gets the shift: its own kit delvto ± dvth, and xl on the bin its probe finds.
- ngspice stimulus: each input edge starts from the DC operating point of its starting input level.
  The input holds until 0.1 ns, then makes one linear ramp whose 20–80 % time is 0.05 ns, then
  holds. The deck finds the direction of each stage's output itself, not from timing_sense. Every
  node of the chain must be within settle_frac of a rail before the edge and of the other rail at
  the end of the hold. A node that has not settled runs again with a 4× longer hold, at most
  twice, and then fails. The path delay runs from the input's 50 % crossing to the last output's;
  the stage delays between consecutive 50 % crossings must add up to ngspice's own trig/targ path
  measurement. The product's former chain deck measured the falling input in one transient right
  after the rising one. That left the floating inner nodes of the series stacks
  where the rising edge had put them, and the path came out faster than from the DC state: 1.08 %
  at nom125 and 1.32 % at sample125 (rising input: same within 5e-7).

## Bounds (accuracy gates)
| check | bound |
|---|---|
| kit median: median abs error per cell and table type, 25 °C, against the kit's tt_025C_1v80 | 10 % |
| unseen points (Liberty at 20 slew/load points per cell, surfaces at 20 shifts per cell): worst error per arc and entry type against an independent ngspice deck path | 5 % or 2 ps, whichever is larger |
| leakage_power and capacitance against the independent deck path (leakage by another route, the energy balance; capacitance, the same charge quantity by other code: tight enough to tell the largest from the least pin capacitance over a pin's states, which differ by about 2.5 % on xor2_1) | 1 % |
| nominal \|Vth\| of each device type and temperature against the independent path's own reading (bisection on DC operating points, checks.indep_vth): an error of \|Vth\| moves every threshold shift of the sigma conversion (3σ = 42 % of \|Vth\|) by the same fraction; measured on 2026-12-18, worst 1.1e-5 (n, 27 °C), the product's sweep in 1 mV steps | 0.1 % |
| leakage surfaces: the chosen candidate of every state, on the held-out grid points and at 200 interior shifts per cell (between the grid's levels) | 0.1 in ln ratio |
| constant-delay leakage extremes, solver against the dense sampling of its constraint set: the solver's least not above the sampling's least, its greatest not below the sampling's greatest, each by more than | 0.001 in ln ratio |
| constant-delay leakage extremes, ngspice at each point on both paths: the change of the cell's delay D from nominal; ln(P1/P0) against the surfaces' | the unseen-point bound (5 % or 2 ps) of zero; 0.1 in ln ratio |
| timed path: OpenSTA against ucurve's path sum | 1 ps |
| timed path: OpenSTA against ngspice over the whole path | 10 % |

Class bounds (a wider kit-median bound for a class of arcs, with its measurement, at most 20 %):

- **rising-output tables** (cell_rise and rise_transition of every cell): 20 %. The rising output
  is pulled up by pfet_01v8_hvt. With the specification's models (libs.tech/combined, tt) its
  on-current (w = 1 µm, l = 0.15 µm, |Vgs| = |Vds| = 1.8 V, 25 °C) is 133.7 µA, against 148.3 µA
  with the kit's other model set (libs.tech/ngspice, tt): 9.8 % less. A pipeline run with the
  combined models (2026-12-17, 25 °C corner) gave rising-output medians xor2_1 rise_transition
  11.8 %, nand2_1 cell_rise 17.9 % and rise_transition 19.7 %, buf_1 cell_rise 11.8 % and
  rise_transition 16.3 %, with every falling-output median within 10 %; the same extracted cells
  with the libs.tech/ngspice models (`ucurve kitcompare --models ngspice`, 2026-12-17) gave 0.6 %,
  8.1 %, 6.1 %, 3.8 % and 4.5 % for those five. The kit's rising-output tables follow the other
  model set's pull-up. Bound: the general 10 % plus the 9.8 % on-current gap, within 20 %,
  the largest class bound the specification allows. The cells added since (full job of commit
  e569f0c, 2026-12-18) need no class bound: a21oi_1 cell_rise 8.0 % and rise_transition 8.6 %,
  nor3_2 5.2 % and 4.2 %.

## Sign-off checks: what each reads, and a check that cannot run
- The checks of `ucurve run` (run by ucurve/signoff/run.py): model_domain, nominal_vth, kit_median; per
  125 °C corner arc_attributes, unseen_liberty, centre_liberty (Sign-off corner tables), leakage_power and capacitance; unseen_surfaces,
  leak_heldout, leak_interior, cell_d_unseen and cell_p_leak; optimum_sampling and optimum_confirm;
  history_effect (a measurement: the history effect above; what exceeds the limit is a stated
  limitation on the list, not a miss); sta_read, yosys_map_equiv, timed_path and timed_path_user.
  Each stands in the run's checks.json,
  beside the score leak_interior_score, which gates nothing.
- A check that raises, whose input is missing, or whose verdict cannot judge its rows (a row
  without a finite number, no rows) did not run. A check that is absent did not run. Either fails
  the run (`ucurve run` exits 1) and stands, with its reason, at the head of the report and on the
  list of unmet figures. `ucurve run --no-grid` makes no grid and no surfaces: unseen_surfaces,
  leak_heldout and leak_interior stand as not run, with that reason, and the run fails.
- A cell that a check could not measure or judge (an ngspice failure, a state, pin or timing group
  on one side only) fails that check in a group of its own, `<cell> (<what>)`, with the reason. It is
  left out of the final library like a cell whose figure misses, and the run fails.
- The independent path (checks/) takes from the product the extracted netlist, and from the Liberty
  under test what it judges: the timing groups (related_pin and `when`), the leakage_power states and
  the input pins. Everything else it derives by its own code:
  - side inputs and input edge of each timing group from its `when` (a group without one: the one
    side-input state that sensitises the pin) and the kit's cell function, by its own reader of the
    kit's Liberty (checks.stimulus);
  - thresholds from the kit's header, by the same reader;
  - the shift in volts and metres from the specification's sigma values and its own nominal |Vth|
    (checks.indep_vth); the characterisation must hold the same shift in sigma units;
  - the input states of leakage, and each pin's sensitising states for the capacitance, from the
    kit's function.
- leakage_power: the independent value of a state is the energy balance (checks.indep_leak): the sum
  over every device of each current BSIM4 reports of it (channel `id`, junctions `ibd` and `ibs`,
  impact ionisation `isub`, GIDL `igidl`, GISL `igisl`, gate `igs`, `igd`, `igb`, `igcs`, `igcd`;
  the kit's cards have no gate current) times the drop between the circuit nodes it flows between,
  at the DC operating point with gmin_s and ngspice's reltol at 1e-4. The power the sources
  deliver is measured beside it. The two must agree within 1e-4 relative or 1e-5 nW, or the
  measurement fails (a current not counted); measured on the six cells written then (xor2_1,
  a21oi_1, nor3_2, inv_8, nand2_1, buf_1), every state, the 20
  unseen shifts and the model domain's 16 corners (2026-12-18): worst 3.8e-5 at 125 °C. The sum
  equals the delivered power only when every current and every source is counted: a product that
  wrote VPWR's power alone would read up to 94 % less (nor3_2, A&B&C, 125 °C), one at ngspice's
  default gmin up to 17 % more (nor3_2, A&B&!C). The route reads the model's currents, not the 0 V meters in
  series with each terminal that the product uses for its per-device parts.
- leak_interior: the chosen leakage candidate of every state (Surfaces) at the 200 fixed interior
  shifts per cell of tests/cases/interior_shifts.json, against the independent path's leakage at
  the same shifts (checks.indep_leak, the energy balance, in every state of the kit's function, each
  shift converted to volts with the independent path's own |Vth|). A state's group holds its worst
  error in ln, |ln(model/ngspice)|, over the shifts, judged against the leakage bound, the shift
  where it is worst, and the other candidates' worst figures, which choose nothing. A state that misses is
  marked `excluded` in surfaces.json (Surfaces, "Leakage gates"). The shifts were drawn once by
  tests/cases/make_interior.py (seed 20261218): uniform inside the model domain less 0.1σ at each
  end, each axis at least 0.1σ from every level of its grid, rounded to 0.01σ, no shift twice;
  `python3 tests/cases/make_interior.py` writes the same file again, and tests/test_spec.py checks
  that and the distances. They choose no candidate (see "Model development" in Surfaces for what
  they did settle). ucurve.signoff.indep_runs.interior_shifts refuses a file with another count, a
  shift outside the domain or an axis on a grid level.
- arc_attributes: the written timing groups of each cell against the kit's function, read by
  checks.stimulus. Each pin needs one group per sensitising side-input state: without `when` where
  the pin has one state, else one per state with its `when`. Each group's timing_sense must be the
  one the function gives in that state. A group missing, extra or written twice, and a wrong sense,
  each fail the cell.
- Reuse: the independent results are kept in the run's `indep/` per cell. Each carries the key of
  what it was measured with: the extracted netlist's SHA-256, the kit's models, the temperature, the
  shift in volts and metres, every point with its side inputs and input edge, and the thresholds. A
  result is reused only when its key is equal; otherwise the cell is measured again. The leakage at
  the interior shifts is kept in `indep/interior.json` per cell under a key of the same kind (the
  netlist, the models, the temperature, every interior shift in volts and metres, the states and the
  settings of the energy-balance route).
- Figures of the unseen-point checks: the judged figure of a group is its worst error over the
  point's own limit. The report gives that ratio with the point where it is worst, and that point's
  error and limit.

## Simulator limits
- Every ngspice process, of the product and of checks/, runs in a process group of its own under a
  wall-clock guard of [sim] deck_wall_limit_s = 1800 s, kept by a timer that does not depend on
  what ngspice prints, and a guard of [sim] deck_output_limit_mib = 1024 MiB on what it prints.
  Either kills the group and fails the run, naming the deck. Measured on the full job of 7f8c6f4 (8
  workers, 2026-12-18): the longest process 121 s (grid of xor2_1), its whole job 358 s (what one
  process runs with one worker); the largest output 18.2 MiB (grid of nor3_2), about 73 MiB for
  that job in one process.
- Limits by count in force: ngspice 45's own, as its `option` command lists them in the product's
  decks and in those of checks/ (no deck sets them): itl1 = 100 Newton iterations per attempt at an
  operating point, then gmin stepping (gminsteps = 1, dynamic) and source stepping (srcsteps = 1,
  adaptive), each giving up after a bounded number of steps; itl2 = 50; itl4 = 10 iterations per
  transient time point before the step is cut, and a transient stops when its step falls below
  ngspice's least ("Timestep too small"). The number of time points of a transient has no count
  limit: the wall-clock guard covers it. No control block of a deck has an unbounded loop.

## Sign-off corner tables
The sign-off corners' tables hold every index point of the kit for the cell and the midpoint of
every interval (13 × 13). Measured on a run with the kit's 7 × 7 points alone (2026-12-17, nominal
125 °C): bilinear interpolation missed the unseen-point bound at mid-interval points (xor2_1
B→X when A cell_rise 5.65 % at slew 0.18 ns, load 0.00105 pF; inv_8 cell_fall 12 % at slew
1.094 ns, load 0.00978 pF, and 5.4 % at slew 0.797 ns, load 0.637 pF), while the tables matched
the independent deck path within 0.5 ps at the index points themselves. The kit-comparison corner
(25 °C) keeps the kit's own 7 × 7 points.

### Table cell centres (ucurve.sim.charz.refine_centres, ucurve.liberty.centres; check centre_liberty)
A table is used between its points: OpenSTA interpolates bilinearly. A table cell is the rectangle
between neighbouring index values of both axes (a gap of a sampled index between values that are
not neighbours in the sign-off index is not a cell). Its centre, the midpoint of both intervals, is
where the bilinear value is the mean of the four corners; for a table that is smooth in both axes
the interpolation error peaks there.

- The refinement, at nom125, sample125 and every `ucurve liberty` corner: the product simulates the
  centre of every cell for every arc (its own decks, arc_block) and sets it against the table's
  value there, each entry type, with the unseen-point limit (5 % or 2 ps, whichever is larger).
- A cell whose centre misses on some arc is halved on one axis. The product simulates the cell's
  four edge midpoints; the axis whose two edge midpoints interpolate worse (the larger error over
  the limit, the slew on a tie) takes the midpoint of the cell's interval as a new index value.
- The index is the cell's (one lu_table_template per cell), so the new value holds for every arc of
  the cell. The new row or column is simulated at every index value of the other axis, the centres
  of the new cells are simulated, and so on until no centre misses.
- Index values added per axis of a cell: at most 4 (spec.toml [liberty] centre_max_added). A
  centre that still misses after that stands on the list of unmet figures, by cell, corner and
  table cell, with the product's figure; the gate judges it too.
- The decision of a cell reads its four corners, its centre and its edge midpoints, nothing outside
  the cell. The kit's index points and the midpoints stay in every table. max_transition and
  max_capacitance are unchanged: the added values lie inside the index.
- Not refined: the kit-comparison corner (25 °C, the kit's own 7 × 7 points), and the chain
  corners, which stand on the list of unmet figures (not built).
- Gate centre_liberty_<corner> (nom125, sample125): the written table of every timing group at the
  centre of every cell of its written index, against the independent path (checks.indep_arcs at
  those points), each entry type, with the unseen-point limit. A cell that misses is left out of the
  written library. The figure before the refinement stands beside it as a score that gates
  nothing: the table on the sign-off index alone (the written rows and columns at its points) at the
  centres of its cells, also by the independent path.
- These centres are not held out: the refinement chose its cells by the product's simulations at
  the same points. The 20 unseen Liberty points per cell (tests/cases/unseen_liberty_points.json,
  placed on the sign-off index and written before the refinement) are not read by it. They remain
  the held-out judge of the refined tables (unseen_liberty).
- Measured before the refinement was built (2026-12-20, commit 57b4c09, 6 workers, by a script
  outside the repository that called ucurve.sim.charz: characterize with the full 13 × 13 index
  of the eight cells, then the centre of every cell of every arc with the same decks):
  - nominal 125 °C: no centre beyond the limit; worst inv_8 A cell_fall, 0.70 of the limit (3.6 %).
  - sample shift: 13 table cells beyond the limit, on a21oi_1, nor3_2, o2bb2ai_2, inv_8 and
    nand2_1, all cell_fall, all at slews of 0.28 to 1.5 ns (the last three slew intervals).
  - The worst: inv_8 A cell_fall, 1.82 of the limit (−19.7 %), at slew 0.65–1.08 ns, load
    0.023–0.052 pF.
  - The miss found by a draw of random points (inv_8 A cell_fall, slew 0.65–1.08 ns, load
    0.081–0.186 pF, 5.2 % below ngspice) is one of them.
- Measured by the full job of commit cef8c13 (`ucurve run`, 6 workers, 2026-12-20 05:23 UTC;
  samples/REPORT.md, "Table cell centres"), every figure by the independent path:
  - nom125: no cell beyond the limit, nothing added; worst inv_8 A cell_fall, 0.70 of the limit.
  - sample125 before the refinement: 9 of the 34 arcs beyond the limit at some centre, all
    cell_fall, worst inv_8 A 1.82 (slew 0.65–1.08 ns, load 0.023–0.052 pF). The cell of the random
    draw (inv_8, slew 0.65–1.08 ns, load 0.081–0.186 pF): 1.04 of the limit.
  - The refinement added 10 index values in all: a21oi_1 slew 0.8631 ns and load 0.00807 pF;
    nor3_2 slews 0.8631 and 1.288 ns; o2bb2ai_2 load 0.01136 pF; inv_8 loads 0.03737, 0.06662 and
    0.1334 pF; nand2_1 load 0.004882 pF. No cell needed more than 3 per axis.
  - sample125 after: every centre within the limit; worst o2bb2ai_2 B2 cell_fall 0.98 and inv_8 A
    cell_fall 0.97. The draw's cell, halved at 0.1334 pF: 0.65 and 0.41.
  - Held-out: the unseen Liberty points at the sample shift, which the refinement did not read,
    fell from 0.79 to 0.42 of the limit (a21oi_1), 0.67 to 0.44 (nor3_2), 0.80 to 0.69 (inv_8) and
    0.82 to 0.60 (nand2_1), against the full job of a1fbdcd, whose tables held the same values at
    the sign-off index's points. o2bb2ai_2 stayed at 0.74.
  - Cost: the sample corner's stage took 817 s on 6 workers against 297 s at nominal (12,010 and
    10,694 points with the centres); the independent centres took 455 s (nom125) and 438 s
    (sample125) of the sign-off's 1934 s (times of the files in the run's `indep/`).

## The CI sample (spec.toml [ci_sample])
`ucurve run` runs everything. The README's test command, and so `.ci/run`, runs a fixed sample
(`ucurve run --sample ci`), whose goal is that CI keeps within 60 minutes on 2 cores as cells are
added. Measured with `taskset` on 2 of the 8 cores, a clean clone, HOME empty, CI=true, the system's
Python 3.13.5, beside other runs on the other cores: 68 minutes at eacc5fe and 74 at f228b82
(2026-12-19, before the leaky chain corner, which added about 13); 53.7 minutes at 6333a8b
(2026-12-20 01:51 to 02:45 UTC; pytest 3191 s, of which the main job's fixture 2564 s: pipeline 1655 s,
corners nom125 300 s, sample125 379 s, nom25 151 s, grid 627 s, fits 107 s, chain 83 s), after the
decks began to load the kit's models by the section's lines (0.2 s a process, not 3.3 s) and the
table points' transients to stop where the output has settled ("Transients of a table point"
above). The commits after it add the history stage (47 s on 2 workers) and a third timed path. The
sample keeps every written cell (every cell kind), every arc, pin and input state, every check and
every planted fault. It takes fewer points, chosen so that each figure it judges is a figure of the
full run:

- 125 °C corners (nom125, sample125): the tables hold positions 0, 1, 2, 3, 4, 5, 6, 10, 11, 12 of the
  13-point sign-off index on both axes (the kit's points are the even positions 0 to 12, the odd
  ones the midpoints). That is 10 × 10 entries per arc instead of 13 × 13. They cover the intervals 0
  to 5, 10 and 11 (the last), the reference point (position 4, the kit's index [2]) and the slews
  and loads of both timed paths: the user's path needs the first intervals (inv_8 drives a21oi_1
  A1, about 0.0027 pF, below position 3 of inv_8's load index; a21oi_1 sees inv_8's output slew,
  about 0.014 to 0.021 ns, below position 3 of its slew index), and tests/signoff/test_chain.py checks
  every stage of both paths against the tables of the run. The unseen Liberty points judged are the 10 of the 20 whose
  intervals are among these on both axes: (i, j) = (11, 11), (11, 10), (11, 3), (2, 2), (5, 10),
  (1, 4), (4, 10), (3, 5), (10, 4), (0, 5). The four table entries around each such point are the same simulated points as
  in the full table, so each figure equals the full run's at that point. max_transition and
  max_capacitance (the last index values) are those of the full tables.
- 25 °C corner (kit median): every entry of the kit's 7 × 7 tables, as in the full run.
- Table cell centres (Sign-off corner tables), at nom125 and sample125: the refinement and the gate
  centre_liberty judge the cells (10, 4), (11, 4), (11, 11) of the
  sign-off index (slew interval, load interval), and the cells the refinement makes inside them.
  These are the last cell and two cells where the long slews meet the loads in which the full
  tables missed at the sample shift before the refinement (a21oi_1 (10, 4), nand2_1 (11, 4)).
  Each is held by the sample's positions on both axes. The full job judges every cell. Three
  cells, not more, keep CI within 60 minutes on 2 cores: with six ((0, 0), (4, 4) and (10, 5)
  besides) `.ci/run` took 62.2 minutes on 2 cores with Python 3.11.7 (fb628f9, 2026-12-20).
  - A cell's decision reads that cell alone, so a judged cell is halved as in the full job. But a
    value that the full job adds for a cell the sample does not judge is missing from the sample's
    table. The sample's tables then lack that row or column, and its unseen points in that row or
    column are judged on a coarser table than the full job's.
- Grid and surfaces: all 625 shifts and every input state. Only the arcs of each cell's first input
  pin (the kit's pin order) are run: xor2_1 A (both states of B), a21oi_1 A1, nor3_2 A, mux2i_1 A0
  (both states of A1), o2bb2ai_2 A1_N (its three states), inv_8 A, nand2_1 A, buf_1 A. These
  surfaces are fitted on the same points as in the full run, and the 20 unseen shifts judge them;
  the interior shifts judge every state's leakage surface, as in the full run.
- Pin capacitance, leakage_power per state, the model domain, the nominal |Vth|, OpenSTA, Yosys
  and the timed path are as in the full run.

The full run's figures are in `samples/REPORT.md`, which names its command, commit and date.

## Speed (a benchmark, not a timed test)
Goal: the full job at 125 °C for the eight cells on 8 cores in 15 minutes or less. Measured by the
full job `ucurve run` (the README's first command) on a clean clone of commit 7d91197, empty HOME,
8 workers, nothing else running, 2026-12-18 14:49 UTC; its report was samples/REPORT.md until the
report of the full job of 9dc2def (6 workers while `.ci/run` ran on the other two cores, so not a
speed benchmark) took its place:

| stage | points | wall s | points per core-second | share of worker time in ngspice | largest ngspice process |
|---|---|---|---|---|---|
| nominal threshold (Vth) | 6 | 5.7 | 0.13 | 0.65 | 77 MiB |
| extraction and discovery | 8 | 24.9 | 0.04 | 0.19 | 77 MiB |
| model domain | 102 | 11.1 | 1.15 | 0.34 | 77 MiB |
| corner nom125 | 5798 | 195.3 | 3.71 | 0.93 | 81 MiB |
| corner sample125 | 5798 | 266.2 | 2.72 | 0.90 | 81 MiB |
| corner nom25 (kit comparison) | 1718 | 66.6 | 3.23 | 0.92 | 78 MiB |
| grid at 125 °C | 53980 | 646.3 | 10.44 | 0.88 | 248 MiB |
| surface fits (each cell's delay surfaces and each state's leakage surfaces in a process of its own, no ngspice) | | 76.5 | | | |

The job at 125 °C (every stage but the 25 °C corner) took 1226 s, 20.4 minutes: the goal is
missed, and the miss stands on the list of unmet figures (spec.toml [[unmet]]). The grid is the
largest stage: of its 53,980 points, 21,250 are arc points (34 arcs at 625 shifts), each two
transients at the reference slew and load, where the largest time step is 1.1 ps (1/20 of the
fastest output transition that load allows); the eight cells have 34 arcs and 52 input states
against the six cells' 16 and 28. The sign-off checks (independent decks, OpenSTA, Yosys) took
206 s, and the whole command, with the install, the 25 °C corner and the plots, 27 minutes; the
Python process peaked at 2107 MiB. A point is one transient of an arc at one slew and load (with
its two edges) or one operating point of a state. Peak memory is each ngspice process's VmHWM,
read while it runs.

The surface fits ran one process per cell until commit 44c156c; o2bb2ai_2's 16 states then made
one process of 284 s (the CI sample's grid, 8 workers, 2026-12-18). With each cell's delay
surfaces and each state apart, the same fits (equal to the last digit, refitted from that grid)
took 58 s.

## Model domain: where the kit's models hold information
The domain of each axis is the specification's (above, and spec.toml [domain]); it is set by this
measurement, which every run makes again (`ucurve.sim.domain`, the model-domain table of the report):
each device kind, width and bin of the written cells (pfet_01v8_hvt W = 1 µm and 0.79 µm, bin 40;
nfet_01v8 W = 0.65 µm, bin 40, and 0.52 µm, bin 48; L = 0.15 µm, drawn as in the cells), at 125 °C
and 25 °C, each axis swept alone from −3σ to +3σ in steps of 0.25σ; on-current at |Vgs| = |Vds| =
1.80 V, off-current at Vgs = 0, |Vds| = 1.80 V. Criteria, at every step: on-current and off-current
fall as |Vth| grows; on-current falls as the length grows. The measured domain of an axis is the
widest run of levels around 0 where every device at both temperatures meets them.

What is read (since 2026-12-20; the tables of earlier runs, format 1, read the off-current at the
drain at ngspice's default gmin and are not judged):
- On-current: the on device's drain current.
- Off-current: the channel's, the BSIM4 instance's own channel current `id` of the off device,
  printed at the operating point. Not its drain current: at 25 °C that is mostly the drain's current
  to the body. pfet_01v8_hvt W = 1 µm, L = 0.15 µm, Vgs = 0, |Vds| = 1.8 V, 25 °C: the drain
  current is 3.30 pA at gmin 1e-12 S and 1.50 pA at 1e-18 S, the source (channel) current 0.0046 pA
  (measured 2026-12-18); in the domain deck (measured 2026-12-20, no shift) the drain 3.304 pA at
  ngspice's default gmin and abstol, 1.504 pA at 1e-18 S, of which BSIM4 reports 1.499 pA GIDL
  (`igidl`) and 0.00012 pA drain junction (`ibd`), the channel `id` 0.004571 pA. Read at the drain,
  the criterion judged a floor: in the run of commit 17cdd8e (2026-12-20 01:19 UTC) that device's
  drain reading at 25 °C is 3.300 pA from +1σ to +3σ, each 0.25σ step falling by a relative 2.1e-5
  down to 2.8e-8, and the strict criterion of then counted each as a fall. Why `id` and not the two
  other readings of the channel: the source-terminal current (a 0 V meter on the off device's
  source, the body on the source rail) agrees with `id` within 0.1 % wherever `id` is 1e-14 A or
  more, but ngspice's solution rounds it by up to 1.8e-18 A at 25 °C (3.3e-15 A at 125 °C):
  pfet_01v8_hvt W = 1 µm at 25 °C reads 1.735e-18, 0, 0, 0, 1.735e-18 A (multiples of 2^−59 A) from
  +2σ to +3σ, where `id` reads 2.657e-18 A at +2σ down to 5.797e-20 A at +3σ (measured 2026-12-20).
  The drain current less the drain-to-body currents BSIM4 reports subtracts 1.499 pA to find
  0.0046 pA, and carries the rounding of the larger into the smaller. Both stay in the table, the
  source-terminal current (`ioff_source`) and the drain current (`ioff_drain`); neither is judged.
- Settings of the operating points: [sim] gmin_s = 1e-18 S, [domain] abstol_a = 1e-25 A (ngspice's
  default is 1e-12 A, far above these channel currents; 1e-25 A lies five decades below the least
  channel current read, 5.8e-20 A) and reltol = 0.001 (ngspice's default, set all the same); gmin and
  abstol are set back to [sim] gmin_tran_s and abstol_tran_a (ngspice's defaults) after each level,
  as the leakage points do. Each level runs a second operating point at half the gmin and half the
  abstol, whose channel current (`ioff_half`) must not differ from the first by more than the
  resolution, or the table cannot be judged and the check fails. Measured 2026-12-20 (the four
  geometries of xor2_1 and buf_1 at 25 °C and 125 °C, every level of both sweeps): halving moved no
  channel current in any of its ten printed digits.
- Resolution: a current falls between two levels only when it falls by more than ngspice's own
  tolerance on a current, reltol × the larger of the two values + abstol (the tolerance its
  convergence test puts on a current). An equal value, or a change within that, is no fall and breaks
  the step, for the on-current and for the off-current alike. The table records the settings it was
  measured with (`resolution`); a table without them is not judged.
- Measured 2026-12-20 on the four geometries, 25 °C, the threshold sweeps at −3σ / −2σ / −1σ / 0 /
  +1σ / +2σ / +3σ, drain current at ngspice's default gmin against the channel at 1e-18 S (pA):
  pfet_01v8_hvt W = 1 µm: drain 220.6 / 9.917 / 3.477 / 3.304 / 3.300 / 3.300 / 3.300, channel
  217.3 / 6.617 / 0.1773 / 0.004571 / 1.134e-4 / 2.657e-6 / 5.797e-8; W = 0.79 µm: drain 247.0 / 11.03
  / 3.467 / 3.262 / 3.256 / 3.256 / 3.256, channel 243.7 / 7.778 / 0.2105 / 0.005459 / 1.364e-4 /
  3.232e-6 / 7.139e-8; nfet_01v8 W = 0.65 µm: drain 136.7 / 14.67 / 3.014 / 1.914 / 1.811 / 1.802 /
  1.801, channel 134.8 / 12.86 / 1.212 / 0.1131 / 0.01046 / 9.586e-4 / 8.722e-5; W = 0.52 µm: drain
  89.61 / 9.851 / 2.529 / 1.866 / 1.806 / 1.801 / 1.801, channel 87.74 / 8.044 / 0.7279 / 0.06517 /
  0.00578 / 5.083e-4 / 4.437e-5. The channel falls at every step of 0.25σ by more than the resolution
  at both temperatures, and the verdict on that table (the devices of xor2_1 and buf_1, which hold
  the four geometries, at 25 °C and 125 °C) gives the measured domain below.

- dvth_p, dvth_n, dl_n: met over the whole sweep, −3σ to +3σ.
- dl_p: met from 0 to +3σ; below 0 the on-current of pfet_01v8_hvt rises as the device gets
  longer. At 125 °C, W = 1 µm, bin 40: 41.7 / 120.5 / 144.9 / 149.1 / 149.2 / 146.2 / 135.4 µA at
  −3σ / −2σ / −1σ / −0.25σ / 0 / +1σ / +3σ (one σ is 6 nm), while the off-current rises from 49 pA
  at 0 to 3.9 nA at −3σ (the drain reading of then; the channel 33.14 pA at 0 and 3.901 nA at −3σ,
  measured 2026-12-20). At 25 °C the same device peaks at −0.5σ (134.3 µA, 85.0 µA at −3σ);
  W = 0.79 µm peaks at −0.5σ (125 °C) and −1.5σ (25 °C). The kit has no pfet_01v8_hvt bin below
  L = 0.15 µm, and a shorter device extrapolates the length terms of the 0.15–0.18 µm bin: the
  model holds no information there. The PMOS length shift below the drawn length (−3σ to 0) stands on the list
  of unmet figures as outside the model domain.

Run that made these figures: the model-domain step of `.ci/run` on a clean clone of commit 20b565a
(`taskset -c 0,1 bash .ci/run`, empty HOME, 2026-12-18 01:24 UTC). The runs of the step made here
on 2026-12-18 with the run's own nominal |Vth| (commits a1889c0, 20b565a, 38bb03c, and the full
job of e569f0c with the six cells written then, and that of 3f7cd77, whose report samples/REPORT.md held then) gave the
same table.
