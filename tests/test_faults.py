"""Planted faults: each patch in tests/faults/ must be caught by a value outside its bound.

Each patch (a deliberate test bug, see tests/faults/README.md) is applied with `patch -p1` to a copy
of ucurve/, checks/, tests/cases/ and pyproject.toml in a temporary folder; the copy's code then runs
in a subprocess (cwd and PYTHONPATH = the copy) on a fresh fault run folder:

  Liberty faults: ucurve.pipeline.run(F, cells=[the fault's cell], corners=("nom125",), do_grid=False,
  sample=the main run's sample), then ucurve.signoff.run.run_all(F, corners=("nom125",),
  timed_path=False, stages=("liberty",)).
  Writer faults (a fault in ucurve/liberty/write.py): the main run's characterisation of the fault's cell
  (xor2_1, a21oi_1 for fault 6, mux2i_1 for fault 7) is written again by the patched writer (no simulation), then the
  same run_all.
  The independent measurements of the main run (indep/: checks.indep_arcs, checks.indep_leak,
  checks.indep_cap and the independent |Vth|) are copied into F/indep/; ucurve.signoff.indep_runs
  reuses a cell's measurement only when its key is equal (ucurve.signoff.indep_runs.cache_key: the
  extracted netlist's SHA-256, the kit's models, the temperature, the shift in volts, every point
  with its side inputs and input edge, the thresholds), and measures again otherwise.  The independent path takes its side
  inputs, input edges, thresholds and shift volts from the kit and the specification
  (checks.stimulus, checks.indep_vth), not from the product, so a fault in the product changes
  none of them.

  Surface faults: the main run's grid of xor2_1, its extracted netlist and its independent
  measurements of the surfaces' checks (indep/surfaces.json at the unseen shifts, indep/interior.json
  at the interior shifts, and the independent |Vth|) are copied into F; the surfaces of xor2_1 alone
  are fitted by the copy's ucurve.rsm.surfaces.build, and run_all(F, corners=(), timed_path=False,
  stages=("surfaces",)) checks them (unseen_surfaces, leak_heldout and leak_interior), reusing the
  cached measurements under the same key rule.

Each test asserts that the named check and the named group (arc and entry, or cell and state) of
F/checks.json miss (not a failed run, a check that did not run or a cell it could not judge): by a
finite error past the bound, or, for a fault in a written attribute (timing_sense), by the
attribute against the kit's function; that the same check and group of the main run (no patch)
are met; and, where the fault names checks it must leave met (fault 8: leak_heldout), that those
checks meet the same group in the fault run.  The figures go to faults.json in the main run folder
for the report.

The main run folder: $UCURVE_RUN_DIR when that folder holds checks.json, else the session fixture
`main_run` (ucurve.pipeline.run on the CI sample and ucurve.signoff.run.run_all).
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

from ucurve import spec

REPO = Path(__file__).resolve().parent.parent
FAULT_DIR = Path(__file__).resolve().parent / "faults"
COPY_TREES = ("ucurve", "checks", "tests/cases")
COPY_FILES = ("pyproject.toml",)
TIMEOUT_S = 3600


@dataclass(frozen=True)
class Fault:
    name: str
    patch: str
    kind: str            # "liberty", "writer" or "surfaces"
    check: str           # the check in checks.json that must catch it
    group: str           # the group (arc and entry) of that check that must miss
    reuse: tuple         # files of the main run's indep/ copied into the fault run's indep/
    cell: str = "xor2_1"  # the cell the fault run characterises or writes again
    by: str = "value"    # "value": a number past its limit; "attribute": a written attribute that the
                         # kit's function contradicts (read by the independent path, checks.stimulus)
    met: tuple = ()      # checks that must still meet the group in the fault run (the fault shows
                         # in the named check alone)
    stages: tuple = ("surfaces",)   # the stages of run_all in a surfaces fault run
    also: tuple = ()     # further (check, group) pairs that must miss by a value in the fault run
    moves: str = ""      # a point of the constant-delay leakage extremes (optimum.json, "cell problem
                         # sense") that the fault must move
    timed: tuple = ()    # chains (ucurve.signoff.chain.CHAINS) a writer fault run times on its own
                         # Liberty (run_all's timed_path); their checks' groups are the rows "<corner> <edge>"


LIBERTY_REUSE = ("liberty_nom125.json", "centres_nom125.json", "leakcap_nom125.json", "vth_own")
# the surfaces' checks: unseen_surfaces (indep/surfaces.json), leak_interior (indep/interior.json)
SURFACES_REUSE = ("surfaces.json", "interior.json", "vth_own")
# the optimum stage (indep/optimum.json: the independent confirmation, reused under an equal key only)
OPTIMUM_REUSE = ("optimum.json", "vth_own")

# The fixed list: every fault runs every time.
FAULTS = (
    Fault("rise_fall_swap", "01_rise_fall_swap.patch", "writer", "unseen_liberty_nom125",
          "xor2_1 A[!B] cell_rise", LIBERTY_REUSE),
    Fault("load_unit_ff", "02_load_unit_ff.patch", "liberty", "unseen_liberty_nom125",
          "xor2_1 A[!B] cell_rise", LIBERTY_REUSE),
    Fault("timing_sense_flip", "03_timing_sense_flip.patch", "writer", "timed_path_xorb",
          "nom125 rise", LIBERTY_REUSE, by="edge", timed=("xorb",),
          also=(("arc_attributes_nom125", "xor2_1 B[!A] timing_sense"),)),
    Fault("x5_length_doubled", "04_x5_length_doubled.patch", "liberty", "unseen_liberty_nom125",
          "xor2_1 A[!B] cell_rise", LIBERTY_REUSE),
    Fault("vth_pn_swap", "05_vth_pn_swap.patch", "surfaces", "unseen_surfaces",
          "xor2_1 A->X[B] cell_fall", SURFACES_REUSE + ("optimum.json",), stages=("surfaces", "optimum"),
          also=(("cell_d_unseen", "xor2_1 D"), ("optimum_confirm", "xor2_1 vth_states greatest")),
          moves="xor2_1 vth_states greatest"),
    Fault("a21oi_when_swap", "06_a21oi_when_swap.patch", "writer", "unseen_liberty_nom125",
          "a21oi_1 B1[!A1&!A2] cell_rise", LIBERTY_REUSE, cell="a21oi_1"),
    Fault("mux2i_s_when_swap", "07_mux2i_s_when_swap.patch", "writer", "unseen_liberty_nom125",
          "mux2i_1 S[A0&!A1] cell_fall", LIBERTY_REUSE, cell="mux2i_1"),
    Fault("leak_level_snap", "08_leak_level_snap.patch", "surfaces", "leak_interior",
          "xor2_1 !A&B", SURFACES_REUSE, met=("leak_heldout",)),
    Fault("least_greatest_swap", "09_least_greatest_swap.patch", "optimum", "optimum_sampling",
          "xor2_1 vth least", OPTIMUM_REUSE, also=(("optimum_sampling", "xor2_1 four greatest"),)),
)

PREAMBLE = r"""
import json, sys
from pathlib import Path
import ucurve
here = Path.cwd().resolve()
if not Path(ucurve.__file__).resolve().is_relative_to(here):
    raise SystemExit(f"ucurve imported from {ucurve.__file__}, not from the patched copy {here}")
F = Path(sys.argv[1])
CELL = sys.argv[2]
SAMPLE = None if sys.argv[3] == "full" else sys.argv[3]
"""

LIBERTY_RUN = PREAMBLE + r"""
from ucurve import pipeline
from ucurve.signoff import run as signoff_run
pipeline.run(F, cells=[CELL], corners=("nom125",), do_grid=False, command="tests/test_faults.py fault run",
             sample=SAMPLE)
signoff_run.run_all(F, corners=("nom125",), timed_path=False, stages=("liberty",))
"""

WRITER_RUN = PREAMBLE + r"""
from ucurve import pipeline
from ucurve.signoff import run as signoff_run
from ucurve.sim import vth
ch = json.loads((F / "main_char_nom125.json").read_text())
ch["cells"] = {n: c for n, c in ch["cells"].items() if n.endswith("__" + CELL)}
pipeline.write_corner(ch, F, "nom125", {"command": "tests/test_faults.py fault run (the main run's characterisation, "
                      "written again by the patched writer)", "commit": ch["run"]["commit"], "date": ch["run"]["date"]},
                      vth.method_text())
TIMED = tuple(sys.argv[5].split(",")) if len(sys.argv) > 5 and sys.argv[5] else False
signoff_run.run_all(F, corners=("nom125",), timed_path=TIMED, stages=("liberty",))
"""

SURFACES_RUN = PREAMBLE + r"""
from ucurve.rsm import surfaces
from ucurve.signoff import run as signoff_run
from ucurve.sim import shifts
g = json.loads((F / f"grid_{CELL}_125C.json").read_text())
sig = shifts.Sigmas.from_spec(g["sigmas"]["vth_p"], g["sigmas"]["vth_n"])
surf = surfaces.build({CELL: g}, sig, {"command": "tests/test_faults.py fault run"})
surfaces.write(surf, F / "surfaces_all.json")
signoff_run.run_all(F, corners=(), timed_path=False, stages=tuple(sys.argv[4].split(",")))
"""

OPTIMUM_RUN = PREAMBLE + r"""
from ucurve.signoff import run as signoff_run
surf = json.loads((F / "main_surfaces.json").read_text())
surf["cells"] = {CELL: surf["cells"][CELL]}
(F / "surfaces.json").write_text(json.dumps(surf))
signoff_run.run_all(F, corners=(), timed_path=False, stages=("optimum",))
"""


# ---------------------------------------------------------------------------------------------
# the main run

@pytest.fixture(scope="session")
def fault_main_run(request) -> Path:
    env = os.environ.get("UCURVE_RUN_DIR")
    if env and (Path(env) / "checks.json").is_file():
        return Path(env)
    try:
        return Path(request.getfixturevalue("main_run"))
    except pytest.FixtureLookupError:
        pytest.fail("the fault tests need a main run: set UCURVE_RUN_DIR to a run folder holding "
                    "checks.json (ucurve.signoff.run.run_all), or provide the session fixture main_run"
                    + (f"; {env}/checks.json does not exist" if env else ""))


def _main_file(main: Path, rel: str) -> Path:
    p = main / rel
    if not p.is_file():
        pytest.fail(f"main run {main}: {rel} is missing (the fault runs reuse it)")
    return p


def _main_sample(main: Path) -> str:
    """The sample the main run ran ("ci", spec.toml [ci_sample]) or "full": a Liberty fault run runs the same."""
    st = json.loads(_main_file(main, "stats.json").read_text())
    if "sample" not in st:
        pytest.fail(f"main run {main}: stats.json does not say which sample it ran")
    return st["sample"] or "full"


def _main_checks(main: Path) -> dict:
    return json.loads(_main_file(main, "checks.json").read_text())["checks"]


# ---------------------------------------------------------------------------------------------
# the patched copy and the fault run

def _copy_code(dst: Path) -> Path:
    dst.mkdir(parents=True)
    ign = shutil.ignore_patterns("__pycache__", "*.pyc")
    for t in COPY_TREES:
        if not (REPO / t).is_dir():
            pytest.fail(f"{REPO / t} is missing")
        shutil.copytree(REPO / t, dst / t, ignore=ign)
    for f in COPY_FILES:
        shutil.copy2(REPO / f, dst / f)
    return dst


def _apply(patch: Path, code: Path) -> str:
    if not patch.is_file():
        pytest.fail(f"{patch} is missing")
    r = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "--fuzz=0", "--batch", "--forward",
                        "-i", str(patch)], cwd=code, capture_output=True, text=True, timeout=60)
    out = r.stdout + r.stderr
    if r.returncode != 0 or "FAILED" in out or "fuzz" in out.lower():
        pytest.fail(f"{patch.name} does not apply cleanly to the code (patch exit {r.returncode}):\n{out}")
    return out


def _fault_run(fault: Fault, main: Path, tmp: Path) -> Path:
    code = _copy_code(tmp / "code")
    _apply(FAULT_DIR / fault.patch, code)
    F = tmp / "run"
    (F / "indep").mkdir(parents=True)
    for n in fault.reuse:
        src = main / "indep" / n
        if src.is_dir():
            shutil.copytree(src, F / "indep" / n)
        else:
            shutil.copy2(_main_file(main, f"indep/{n}"), F / "indep" / n)
    if fault.kind == "liberty":
        script = LIBERTY_RUN
    elif fault.kind == "writer":
        # the fault is in the Liberty writer: the main run's characterisation is written again by the
        # patched writer, no simulation needed; the extracted netlist is there for checks.indep_arcs
        # and checks.indep_leak
        script = WRITER_RUN
        shutil.copy2(_main_file(main, "char_nom125.json"), F / "main_char_nom125.json")
        shutil.copytree(main / "extract" / fault.cell, F / "extract" / fault.cell)
    elif fault.kind == "surfaces":
        script = SURFACES_RUN
        for n in (f"grid_{fault.cell}_125C.json", "vth.json"):
            shutil.copy2(_main_file(main, n), F / n)
        shutil.copytree(main / "extract" / fault.cell, F / "extract" / fault.cell)
    elif fault.kind == "optimum":
        # the main run's surfaces (as the sign-off marked them) of the fault's cell, solved again by
        # the patched code; ngspice confirms the points afresh (the independent cache under its key)
        script = OPTIMUM_RUN
        shutil.copy2(_main_file(main, "surfaces.json"), F / "main_surfaces.json")
        shutil.copytree(main / "extract" / fault.cell, F / "extract" / fault.cell)
    else:
        raise ValueError(fault.kind)
    env = {**os.environ, "PYTHONPATH": str(code)}
    env.pop("UCURVE_RUN_DIR", None)
    log = tmp / "fault_run.log"
    with open(log, "w") as f:
        try:
            r = subprocess.run([sys.executable, "-c", script, str(F), fault.cell, _main_sample(main),
                                ",".join(fault.stages), ",".join(fault.timed)], cwd=code,
                               env=env, stdout=f,
                               stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            pytest.fail(f"fault {fault.name}: the fault run did not finish in {TIMEOUT_S} s; see {log}")
    if r.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-25:])
        pytest.fail(f"fault {fault.name}: the fault run failed (exit {r.returncode}), so the fault was not "
                    f"caught by a value; see {log}:\n{tail}")
    if not (F / "checks.json").is_file():
        pytest.fail(f"fault {fault.name}: the fault run wrote no checks.json; see {log}")
    return F


LEAK_LN = spec.load()["bounds"]["leak_ln"]
MOVE_SIGMA = 0.05       # a point of the constant-delay extremes moved: on some axis by more than this (sigma)


# a stage whose output edge differs from ngspice's (ucurve.signoff.chain.stage_edge_misses)
_EDGE_MISS = re.compile(r"stage \d+ .*: output edge .+ (rise|fall), ngspice (rise|fall)$")


def _group(ch: dict, name: str):
    """A check's group: of its groups, or for a timed path (rows, no groups) the row "<corner> <edge>"."""
    if "groups" in ch:
        return ch["groups"].get(name)
    rows = [r for r in ch.get("rows", []) if f"{r.get('corner')} {r.get('edge')}" == name]
    return rows[0] if len(rows) == 1 else None


def _missed(ch: dict) -> list:
    if "groups" in ch:
        return sorted(k for k, v in ch["groups"].items() if not v["ok"])
    return [f"{r.get('corner')} {r.get('edge')}" for r in ch.get("rows", []) if not r.get("ok")]


def _past_limit(g: dict) -> bool:
    """A group's judged figure is a finite number past its limit; a written attribute against the
    one the kit's function gives; a timed path row's stage output edge against ngspice's."""
    if "edge_misses" in g:
        return any(_EDGE_MISS.match(w) for w in g["edge_misses"])
    if "written" in g and "derived" in g:
        return g["written"] != g["derived"] and g["derived"] in ("positive_unate", "negative_unate")
    if "gap" in g:
        return math.isfinite(g["gap"]) and g["gap"] > g["tol"]
    if "worst_term" in g:
        return math.isfinite(g["worst_ratio"]) and g["worst_ratio"] > 1.0
    if "worst_ln" in g:
        return math.isfinite(g["worst_ln"]) and g["worst_ln"] > LEAK_LN
    return math.isfinite(g["worst_abs"]) and math.isfinite(g["worst_ratio"]) and g["worst_ratio"] > 1.0


def _point(run: Path, name: str) -> dict:
    cell, pr, sense = name.split()
    d = json.loads(_main_file(run, "optimum.json").read_text())
    return d["cells"][cell]["problems"][pr][sense]["shift_sigma"]


def _moved(main: Path, F: Path, name: str) -> float:
    """The largest change (sigma) on any axis of a point of optimum.json between the main and the fault run."""
    a, b = _point(main, name), _point(F, name)
    return max(abs(a[k] - b[k]) for k in a)


def _figures(fault: Fault, g: dict) -> dict:
    """The figures of the missed group for faults.json: the written and derived attribute; for a
    leakage surface check (leak_interior, leak_heldout) the worst |ln(model/ngspice)| against
    leak_ln, and where it is (leak_interior: the shift); else the unseen-point figures (ps, relative,
    over the point's limit)."""
    if "written" in g and "derived" in g:
        return {"written": g["written"], "derived": g["derived"]}
    if "edge_misses" in g:    # a timed path row: the stages whose output edge differs from ngspice's
        return {"edge_misses": [w for w in g["edge_misses"] if _EDGE_MISS.match(w)],
                "row_why": g.get("why"), "sta_ns": g.get("sta_ns"), "calc_ns": g.get("calc_ns"),
                "spice_ns": g.get("spice_ns")}
    if "gap" in g:            # optimum_sampling: how far the solver lies on the wrong side of the sampling
        return {"gap_ln": g["gap"], "tol_ln": g["tol"], "worst_over_limit": g["gap"] / g["tol"],
                "solver_ln": g["solver"], "sampling_ln": g["sampling"]}
    if "worst_term" in g:     # optimum_confirm: the worst term of the point
        return {"worst_over_limit": g["worst_ratio"], "worst_term": g["worst_term"], "worst_path": g["worst_path"],
                "worst_error": g["worst_error"], "worst_limit": g["worst_limit"]}
    if "worst_ln" in g:
        return {"worst_ln": g["worst_ln"], "bound_ln": LEAK_LN, "worst_over_limit": g["worst_ln"] / LEAK_LN,
                "worst_point": g.get("at")}
    return {"worst_abs_ps": g["worst_abs"] * 1e3, "worst_rel": g["worst_rel"], "worst_over_limit": g["worst_ratio"],
            "worst_point": g["worst_row"]}


def _record(main: Path, rec: dict) -> None:
    """Add or replace this fault's record in main/faults.json (a list, one record per fault)."""
    p = main / "faults.json"
    recs = json.loads(p.read_text()) if p.is_file() else []
    recs = [x for x in recs if x.get("fault") != rec["fault"]] + [rec]
    order = [f.name for f in FAULTS]
    recs.sort(key=lambda x: order.index(x["fault"]) if x["fault"] in order else len(order))
    tmp = p.with_name(f".faults.json.{os.getpid()}.tmp")
    tmp.write_text(json.dumps(recs, indent=1))
    os.replace(tmp, p)


# ---------------------------------------------------------------------------------------------
# the tests

def test_the_fault_list_is_the_patch_folder():
    on_disk = sorted(p.name for p in FAULT_DIR.glob("*.patch"))
    assert on_disk == sorted(f.patch for f in FAULTS), "tests/faults/*.patch and FAULTS differ"
    for f in FAULTS:
        head = (FAULT_DIR / f.patch).read_text().split("\n--- ", 1)[0]
        assert head.lower().startswith("deliberate test bug"), f"{f.patch}: first line must say it is a deliberate test bug"
        assert "It breaks:" in head, f"{f.patch}: the leading text must say what it breaks"


@pytest.mark.parametrize("fault", FAULTS, ids=[f.name for f in FAULTS])
def test_fault_is_caught(fault: Fault, fault_main_run: Path, tmp_path: Path):
    main = fault_main_run
    base = _main_checks(main)
    # the main run (no patch) meets the check on this group: the fault makes the miss, not the data
    assert fault.check in base, f"main run {main}: no check {fault.check} in checks.json"
    bg = _group(base[fault.check], fault.group)
    assert bg is not None, f"main run: {fault.check} has no group {fault.group!r}"
    assert bg["ok"], f"main run: {fault.check} {fault.group} already misses without the fault: {bg}"
    for m in fault.met:
        mg = base.get(m, {}).get("groups", {}).get(fault.group)
        assert mg is not None and mg["ok"], f"main run: {m} {fault.group} misses without the fault: {mg}"
    for chk, grp in fault.also:
        ag = _group(base.get(chk, {}), grp)
        assert ag is not None and ag["ok"], f"main run: {chk} {grp} misses without the fault: {ag}"

    t0 = time.monotonic()
    try:
        F = _fault_run(fault, main, tmp_path)
    except pytest.fail.Exception as e:
        _record(main, {"fault": fault.name, "patch": f"tests/faults/{fault.patch}", "check": fault.check,
                       "arc": fault.group, "caught": False, "error": str(e)[:2000]})
        raise
    wall = time.monotonic() - t0
    got = json.loads((F / "checks.json").read_text())["checks"]
    assert fault.check in got, f"fault run: no check {fault.check} in {F / 'checks.json'}"
    ch = got[fault.check]
    g = _group(ch, fault.group)
    assert g is not None, f"fault run: {fault.check} has no group {fault.group!r} (missed: {_missed(ch)})"
    missed = _missed(ch)
    caught = (not ch["ok"]) and (not g["ok"]) and not ch.get("not_run") and not ch.get("not_judged")
    fig = _figures(fault, g)
    if fault.also:
        fig["also"] = {f"{c} {gr}": _figures(fault, _group(got[c], gr)) if _group(got.get(c, {}), gr) is not None
                       else None for c, gr in fault.also}
    if fault.moves:
        try:
            fig["moved"] = {"point": fault.moves, "main": _point(main, fault.moves), "fault": _point(F, fault.moves)}
        except (KeyError, pytest.fail.Exception) as e:
            fig["moved"] = {"point": fault.moves, "error": str(e)}
    if fault.met:
        # the group in the checks the fault must leave met, as the fault run judged it
        fig["met"] = {m: got.get(m, {}).get("groups", {}).get(fault.group) for m in fault.met}
    _record(main, {"fault": fault.name, "patch": f"tests/faults/{fault.patch}", "check": fault.check,
                   "arc": fault.group, "by": fault.by, **fig, "caught": caught,
                   "groups_missed": missed, "fault_run_s": round(wall, 1)})
    # a value miss: the check ran on every row (no gate input error), the group's worst error is a
    # finite number past its limit
    assert not ch.get("not_run"), f"fault run: {fault.check} did not run: {ch['not_run']}"
    assert not ch.get("not_judged"), f"fault run: {fault.check} could not judge: {ch['not_judged']}"
    assert ch["ok"] is False, f"fault {fault.name}: {fault.check} passed"
    assert g["ok"] is False, f"fault {fault.name}: {fault.check} {fault.group} met its bound (missed: {missed})"
    if fault.by == "attribute":
        assert g["written"] != g["derived"] and g["derived"] in ("positive_unate", "negative_unate"), g
    else:
        assert _past_limit(g), g
    # the further groups the fault must make miss, each by a value past its limit
    for chk, grp in fault.also:
        assert chk in got and not got[chk].get("not_run"), f"fault run: {chk} did not run: {got.get(chk)}"
        ag = _group(got[chk], grp)
        assert ag is not None, f"fault run: {chk} has no group {grp!r} (missed: {_missed(got[chk])})"
        assert ag["ok"] is False and "error" not in ag and _past_limit(ag), f"fault {fault.name}: {chk} {grp}: {ag}"
    if fault.moves:
        assert _moved(main, F, fault.moves) > MOVE_SIGMA, f"fault {fault.name}: {fault.moves} did not move"
    # the checks the fault must leave met: they ran, and meet the group as the main run does
    for m in fault.met:
        assert m in got, f"fault run: no check {m} in {F / 'checks.json'}"
        assert not got[m].get("not_run") and not got[m].get("not_judged"), (m, got[m].get("not_run"),
                                                                           got[m].get("not_judged"))
        mg = got[m]["groups"].get(fault.group)
        assert mg is not None and mg["ok"], f"fault {fault.name}: {m} {fault.group} should be met, got {mg}"
