# ucurve specification

The machine-readable twin of this page is `ucurve/spec.toml`; the code takes every value below from
there alone, and `tests/test_spec.py` compares the values in use (the SDC and Tcl written for
OpenSTA, derates, Liberty limits, corner-RC pairs) with it. Where this page and the file disagree,
the test fails.

Method: "An Approach for Reducing Leakage Current Variation due to Manufacturing Variability",
sections 2 to 4 (equation (1) response surfaces, equations (4) and (8) for the variables, Table 1
for the sigma values, section 4.4 for the Lagrange step of a later issue).

## Process and cells
- Kit: sky130A in `$PDK_ROOT`, library sky130_fd_sc_hd. Models: process section `tt` of
  `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, `.option scale=1e-6`.
- Supply 1.80 V: VPWR and VPB at 1.80 V, VGND and VNB at 0 V.
- Cells written: xor2_1 (the central cell), inv_8, nand2_1, buf_1 (ABC needs a buffer, an inverter
  and a two-input gate to map with the written library alone). Later: a21oi_1, nor3_2, mux2i_1,
  o2bb2ai_2.
- Netlist: each cell extracted from the kit's Magic layout (`libs.ref/sky130_fd_sc_hd/mag`) with the
  kit's magicrc, `ext2spice lvs`, `ext2spice cthresh 0` (device areas and perimeters, every parasitic
  capacitance), into the run folder. The characterised circuit is a metered copy of it: the same
  circuit with a 0 V source in series with every device terminal.

## Temperatures
- 125 °C: the sign-off corner (Liberty corners, grid, surfaces, timed path).
- 25 °C: the kit comparison (kit median) only.
- −40 °C and 27 °C: later (on the list of unmet figures).

## Liberty conventions (read from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` header at run time)
- Units: time_unit, voltage_unit, leakage_power_unit, current_unit, pulling_resistance_unit,
  capacitive_load_unit as the kit's header gives them (ns, V, nW, mA, kohm, pF).
- Thresholds: input/output delay thresholds and slew lower/upper thresholds as the kit's header
  gives them (50 %; 20 % and 80 %); slew_derate_from_library as given (1.0).
- Index points: each cell's index_1 (input transition, ns) and index_2 (output load, pF) as the kit
  gives them for that cell (7 × 7).
- max_transition of an input pin = the last index_1 value of the cell; max_capacitance of the output
  = the last index_2 value of the cell.
- Pin capacitance: rise_capacitance = charge delivered by the input source from the start of its
  rising ramp until the next edge, divided by 1.80 V; fall_capacitance likewise on the falling ramp;
  measured at the reference slew and load, the largest over the pin's arcs; `capacitance` is the
  larger of the two.
- Leakage power of a state: the DC power delivered by every source of the bench (VPWR and VPB at
  1.80 V, and the input drivers; VGND and VNB at 0 V deliver none), in the header's
  leakage_power_unit; one leakage_power group per input state with `when` and
  `related_pg_pin : VPWR`; cell_leakage_power = the mean over the states.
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
  circuit (a probe of xl must move that device's leff by exactly the probe).
- Sigma (Table 1 of the paper): threshold 3σ = 42 % of the nominal |Vth| of the device type; length
  3σ = 12 % of the drawn length (0.15 µm).
- Nominal |Vth|: constant current, |Vgs| at |Id| = 1e-7 A × W/L, W/L = 7/0.15 µm, |Vds| = 0.05 V,
  source and body at 0 V, at 27 °C (the models' tnom), by the project's own ngspice run; reported at
  25 and 125 °C too.
- Grid: five points per axis at −3σ, −1σ, 0, +1σ, +3σ (625 points). Leakage fit hold-out: the grid
  points whose index sum is 2 mod 5 (125 points).
- Sample corner: dvth_p = +1σ, dvth_n = −1σ, dl_p = +1σ, dl_n = −1σ.
- Reference slew and load of the surfaces: the cell's index_1[2] and index_2[2].

## Surfaces
Equation (1), full quadratic in the four shifts. Delay: x = (ΔVthP, ΔVthN, LP1/LP0, LN1/LN0),
y = Td1 − Td0 (ns) per arc and entry (cell_rise, cell_fall, rise_transition, fall_transition).
Leakage: x = (ΔVthP, ΔVthN, ln(LP1/LP0), ln(LN1/LN0)); the paper's model y = ln(P1/P0) per state
(reported), and the parts model: the state's power split exactly into per-device parts (junctions,
GIDL/GISL and the channel rest), each part's ln an equation-(1) quadratic, summed. The calculator
uses whichever model meets the leakage bound.

## Timed path (chain)
Six xor2_1 in a chain, A of each stage on the path, B the side input: 0, 1, 0, 1, 0, 1 (both unate
arcs used). SDC: set_input_transition 0.05 ns on the path input, set_load 0.005 pF on the output,
set_case_analysis on the side inputs; no derates (1.0), no parasitics. Each corner pairs with no
interconnect.

## Bounds (accuracy gates)
| check | bound |
|---|---|
| kit median: median abs error per cell and table type, 25 °C, against the kit's tt_025C_1v80 | 10 % |
| unseen points (Liberty at 20 slew/load points per cell, surfaces at 20 shifts per cell): worst error per arc and entry type against an independent ngspice deck path | 5 % or 2 ps, whichever is larger |
| leakage_power and capacitance against the independent deck path (the same DC and charge quantities by other code: tight enough to tell the largest from the least pin capacitance over a pin's states, which differ by about 2.5 % on xor2_1) | 1 % |
| leakage surfaces: held-out grid points, every state | 0.1 in ln ratio |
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
  model set's pull-up. Bound: the general 10 % plus the 9.8 % on-current gap, at the issue's
  ceiling of 20 %.

## Sign-off corner tables
The sign-off corners' tables hold every index point of the kit for the cell and the midpoint of
every interval (13 × 13). Measured on a run with the kit's 7 × 7 points alone (2026-12-17, nominal
125 °C): bilinear interpolation missed the unseen-point bound at mid-interval points (xor2_1
B→X when A cell_rise 5.65 % at slew 0.18 ns, load 0.00105 pF; inv_8 cell_fall 12 % at slew
1.094 ns, load 0.00978 pF, and 5.4 % at slew 0.797 ns, load 0.637 pF), while the tables matched
the independent deck path within 0.5 ps at the index points themselves. The kit-comparison corner
(25 °C) keeps the kit's own 7 × 7 points.

## Known limit of the kit's models: PMOS length below the drawn 0.15 µm
The kit has no pfet_01v8_hvt bin below L = 0.15 µm; a negative length shift extrapolates the
0.15–0.18 µm bin. Measured (125 °C, w = 1 µm, |Vgs| = |Vds| = 1.8 V): on-current 149.2 µA at
xl = 0, 144.9 µA at −6 nm, 120.5 µA at −12 nm, 41.7 µA at −18 nm (−3σ), while off-current rises
from 36 pA to 3.9 nA. The on-current falls as the device gets shorter, so delays grow at −3σ PMOS
length (xor2_1 A→X cell_rise 132 ps nominal, 241 ps at −3σ). The grid keeps the specification's
points; the quadratic surfaces fit this as well as equation (1) can, and whatever misses its bound
stands on the list of unmet figures with its error. On the grid of the `.ci/run` of commit 670b85a
(2026-12-17, `ci_run/grid_xor2_1_125C.json`), the xor2_1 A→X cell_rise and rise_transition
surfaces fitted with `ucurve.rsm.fit` on all 625 points have adjusted R² 0.941–0.944 and worst
grid errors of 37–59 ps; fitted on the 375 points with dl_p ≥ 0 alone, 0.994–0.995 and 7–11 ps.
