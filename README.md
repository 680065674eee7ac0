# ucurve

Delay and leakage of sky130_fd_sc_hd standard cells under device shifts, for library and timing
engineers who sign parts off at 125 °C. ucurve runs ngspice on cells extracted from the kit's
layout over shifts of PMOS and NMOS threshold (delvto) and drawn length (xl), fits quadratic
response surfaces for the delay change and for ln(leakage ratio) per input state (equation (1) of
"An Approach for Reducing Leakage Current Variation due to Manufacturing Variability"), and writes
Liberty corners at a device shift that OpenSTA and Yosys read. For each cell it answers which shift
makes a die leaky yet no slower: on the set where the cell's delay keeps its nominal value, the
least and the greatest leakage (section 4.4 of the paper, equations (10) and (11) and the four-axis
problem), each point confirmed by ngspice.

Needs: Python 3.11 to 3.13 with its `venv` module (Debian: the `python3-venv` package), ngspice,
OpenSTA (`sta`), Yosys, Magic, and `$PDK_ROOT` holding sky130A. `.ci/run` has run on Python 3.11,
3.12 and 3.13 (see "Python" below).

## The two commands

Main job on the embedded default (the user's six cells xor2_1, a21oi_1, nor3_2, mux2i_1,
o2bb2ai_2, inv_8, and nand2_1, buf_1 for mapping, at 125 °C, and 25 °C for the kit comparison;
Liberty corners at nominal and at the sample shift (every table cell's centre simulated, and the
index halved where OpenSTA's bilinear interpolation misses there: docs/SPEC.md "Sign-off corner
tables"), the 625-point grid, the surfaces, the
model-domain sweep, every sign-off check (among them leak_interior: each state's leakage surface
against ngspice at fixed shifts between the grid's levels) with the two timed paths (six xor2_1,
and the user's path inv_8 → a21oi_1 → nor3_2 → mux2i_1 → xor2_1 → o2bb2ai_2), the constant-delay
leakage extremes of every cell confirmed by ngspice (`run/optimum.json`), the leaky corner of the
user's chain (one shift at which the six-cell chain keeps its path delay and leaks the most, and one
at which it leaks the least: `run/lib/ucurve_chain_greatest125.lib` and
`run/lib/ucurve_chain_least125.lib`, timed by OpenSTA, their leakage read by OpenSTA's report_power,
confirmed by ngspice; `run/chain_corner.json`), the history effect (every arc's DC start against a start
right after the opposite edge: `run/history.json`), `run/report.md`, `run/plots/` and the list of unmet
figures):

    python3 -m venv .venv && .venv/bin/pip install -e . && .venv/bin/ucurve run

Tests (runs the main job afresh on the fixed CI sample, `ucurve run --sample ci`: every cell, arc,
state and check on a sample of the table points and of the grid's arcs, stated in `docs/SPEC.md`;
in a temporary folder, or in `$UCURVE_RUN_DIR`; then every check and the planted faults):

    python3 -m venv .venv && .venv/bin/pip install -e '.[test]' && .venv/bin/python -m pytest -v -p no:cacheprovider --durations=20

Both make (or reuse) a virtual environment `.venv` in the checkout with whichever `python3` comes
first on the PATH, and install into it: they work where that `python3` is the system's own and
marked externally managed (pip refuses to install into it, and no flag that overrides that
protection is used), and where it is another installation such as pyenv's. Afterwards
`. .venv/bin/activate` puts `ucurve` on the PATH; `.venv/bin/ucurve ARGS` and
`.venv/bin/python -m ucurve.cli ARGS` work without it. To move the environment to another
Python, remove `.venv` first.

`.ci/run` checks the tools, installs `patch` and, where `python3 -m venv` cannot make an
environment, the distribution's venv package; runs the test command as it stands above, prints the
Python it ran, and prints the report and the list of unmet figures with the same `.venv`.

## Other commands

With `.venv` activated (`. .venv/bin/activate`), or each prefixed with `.venv/bin/`:

    ucurve --version                       # the version and the git commit of the source tree
    ucurve run --sample ci                 # the fixed sample that CI runs (docs/SPEC.md, "The CI sample")
    ucurve liberty --shift dvth_p=1,dvth_n=-1,dl_p=0,dl_n=0 [--temp 125] [--cells xor2_1,inv_8] [--out corner.lib]
                                           # simulates every cell it writes again with ngspice (minutes): it
                                           # first says what it runs, then prints progress lines on stderr
    ucurve estimate --surfaces run/surfaces.json --cell xor2_1 --shift dvth_p=1,dvth_n=0,dl_p=0,dl_n=0
    ucurve optimize --surfaces run/surfaces.json --cell nor3_2 [--plane vth|length|vth_states|length_states|four|all]
                                           # least and greatest leakage at constant delay, on the surfaces (no ngspice)
    ucurve unmet --run-dir run             # the list of unmet figures of a run
    ucurve report --run-dir run            # the run's report again
    ucurve plot --run-dir run              # run/plots/*.png: grid scatter, surface contours, leakage at the interior
                                           # shifts, the constant-delay leakage extremes (optimum_<cell>.png),
                                           # the table cells' centre errors before and after the refinement
                                           # (centres_<cell>.png)
    ucurve kitcompare --models ngspice     # the kit median with the kit's other model set

`ucurve <command> --help` describes each option and its default. `--cells` takes short names
(xor2_1) or full ones (sky130_fd_sc_hd__xor2_1); a cell that ucurve does not characterise is
refused, with the list of the cells it knows, before anything runs (exit status 2).

Shifts are in sigma units of each axis: a threshold shift is a change of |Vth| (positive = higher
threshold), 3σ = 42 % of the device type's nominal |Vth|; a length shift 3σ = 12 % of the drawn
length. Every command refuses a shift outside the model domain (the shifts on which the kit's
models behave physically, measured on every run): today a PMOS length shift below 0 (shorter than
drawn) and any axis beyond ±3σ. The specification, with every value and bound, is `docs/SPEC.md` (machine-readable twin
`ucurve/spec.toml`); file formats are in `docs/FORMATS.md`; the committed sample corner and its
report are in `samples/`.

## Python

Python 3.11, 3.12 and 3.13 are supported (pyproject's classifiers; 3.11 is the least, for the
standard library's `tomllib`). `.ci/run` ran on each, on clean clones of commit 32e1167 on
2026-12-19 with HOME empty and CI=true: three runs side by side on one 8-core machine, each held
to its own cores by `taskset`:

| `python3` first on the PATH | the PATH | cores | numpy that pip chose | result | time |
|---|---|---|---|---|---|
| /usr/bin/python3 3.13.5, the system's, externally managed | the system folders only | 3 | 2.5.5 | 1137 passed, exit 0 | 2530 s |
| pyenv's 3.11.7 | the usual one | 3 | 2.4.6 | 1137 passed, exit 0 | 2529 s |
| pyenv's 3.12.1 | its folder, then the system folders | 2 | 2.5.5 | 1137 passed, exit 0 | 3358 s |

The three run folders, compared by `python3 tools/same_values.py` (numbers to 1e-6 relative):
- 3.13.5 against 3.12.1 (both numpy 2.5.5): no number differs (largest relative difference
  1.2e-7). One Liberty entry differs in its seventh digit (ucurve_nom25.lib, mux2i_1, 0.08382339
  against 0.08382338).
- 3.11.7 (numpy 2.4.6) against either: the same verdicts, the same chosen models and the same
  states left out; the written Liberty is the same but for that one digit. 11,908 numbers of the
  fits differ (surfaces.json and the figures in checks.json), so the fitted surfaces depend on the
  numpy version. The most a gate's figure moved: unseen_surfaces, buf_1 A->X rise_transition, 1.55 %
  (numpy 2.5.5) against 1.33 % (2.4.6), bound 5 %; leak_interior, nor3_2 !A&B&C, 0.371 against
  0.394 ln, a state left out in both.

The main job's command ran too, on a clean clone of 32e1167 on 2026-12-19 with the PATH limited to
the system folders (so with the system's Python 3.13.5) and HOME empty: exit 0, 1891 s on 6 cores
held by `taskset` (a `.ci/run` ran on the other two), counting the making of `.venv` and the
install; its sign-off checks passed (checks.json "ok": true) and it wrote 32 plots.

## Layout

The folders follow the data flow; each part of the package imports only from those above it in
this list (tests/test_layout.py holds the code to it):

    ucurve/spec.py, spec.toml     the specification: every value and bound
    ucurve/gates.py               the verdicts of the accuracy gates on measured numbers
    ucurve/liberty/               Liberty: reader (parse), writer (write), table lookup and path sums (nldm)
    ucurve/kit/                   the kit: extracted netlists (extract), cells and states (cells), models (models)
    checks/                       the independent path: its own decks, stimulus and Liberty reader; it takes
                                  from ucurve only the specification and the netlist parser
    ucurve/sim/                   ngspice: decks and runs (spice), metered netlists, characterisation (charz),
                                  nominal |Vth| (vth), the model domain (domain), sigma shifts (shifts)
    ucurve/rsm/                   response surfaces: the shift grid (grid), equation (1) fits (fit), surfaces;
                                  equations (10) and (11) and the four-axis problem (lagrange), the
                                  constant-delay leakage extremes of a cell (optimum)
    ucurve/signoff/               sign-off: the check runner (run) and its families (check_kit, check_liberty,
                                  check_surfaces, check_optimum), the independent measurements (indep_runs), OpenSTA and Yosys
                                  (sta_yosys), the timed paths (chain), report, list of unmet figures, plots
    ucurve/pipeline.py, cli.py    the main job and the command line
    tests/                        the tests: tests/sim, rsm, liberty and signoff test those parts, tests/indep the
                                  independent path (checks/); those of the whole job, the specification, the
                                  layout and the planted faults are at the top; tests/cases/ holds inputs the
                                  project writes, tests/faults/ the planted faults
    tools/same_values.py          two run folders compared value by value (for a change that must move no figure)
