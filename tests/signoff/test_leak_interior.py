"""The leakage surfaces between the grid's levels (check leak_interior,
ucurve.signoff.check_surfaces.check_leak_interior) on surfaces made by the test (format "ucurve
surfaces 3": each candidate a constant ln ratio, so that its value at every shift is known exactly)
and "independent" results made by the test at the fixed interior shifts (tests/cases/interior_shifts.json)
from those values, off by factors the test plants.  No ngspice runs here.

Planted: the chosen candidate at the bound (passes), just past it on either side (fails),
one failing state in each position among passing ones, two unequal errors in both orders (the larger
is reported with its shift), a cell whose measurement failed or was made at other shifts or states
(fails by name, not judged), and a missing or garbled cases file (the check does not run and
fails).  Through run_all, on the main run's surfaces: a state that misses is marked excluded in
surfaces.json, refused by the estimate and listed among the unmet figures."""
from __future__ import annotations

import copy
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ucurve import spec
from ucurve.rsm import fit as rsm, grid, surfaces
from ucurve.signoff import check_surfaces, common, indep_runs, run as signoff_run, unmet
from ucurve.sim import shifts

B = spec.load()["bounds"]["leak_ln"]
SIG = shifts.Sigmas(0.9, 0.65)
SHS = indep_runs.interior_shifts()
# each candidate's constant ln(P1/P0); the chosen one is "paper" unless a state says otherwise
CONST = {"paper": 0.0, "parts": 0.05, "paper_minimax": -0.02, "parts_joint": 0.2, "parts_vth3": -0.3,
         "parts_vth34": 0.01}
CELLS = {"nand2_1": ["!A&!B", "!A&B", "A&!B", "A&B"], "inv_8": ["!A", "A"]}


def _cand(name: str, nom: float) -> dict:
    model, crit, terms = surfaces.LEAK_CANDIDATES[name]
    coef = [0.0] * len(rsm.term_names(rsm.VAR_NAMES["leak"], terms))
    rec = {"model": model, "criterion": crit, "terms": terms, "cv_score_ln": 0.01, "cv_worst_ln": 0.02,
           "cv_fold_worst_ln": [0.01] * 8, "heldout_worst_ln": 0.01, "adj_r2": 1.0, "r2": 1.0}
    if model == "paper":
        coef[0] = CONST[name]
        return {**rec, "coef": coef}
    return {**rec, "parts": [{"name": "X0.channel", "mode": "ln", "terms": terms, "p0": nom * math.exp(CONST[name]),
                              "floor": 1e-19, "coef": coef}]}


def _surf(chosen: dict | None = None) -> dict:
    """Two cells (nand2_1: four states, inv_8: two), nominal leakage 0.1, 0.2, ... nW by state."""
    chosen = chosen or {}
    cells = {}
    for cell, states in CELLS.items():
        leak = {}
        for k, st in enumerate(states):
            nom = 1e-10 * (k + 1)
            ch = chosen.get((cell, st), "paper")
            leak[st] = {"nominal_W": nom, "chosen": ch, "use": ch, "heldout_worst_ln": 0.01,
                        "candidates": {n: _cand(n, nom) for n in surfaces.LEAK_CANDIDATES}}
        cells[cell] = {"delay": {}, "leakage": leak}
    return {"format": "ucurve surfaces 3", "variables": rsm.VAR_NAMES,
            "sigmas": {"vth_p": SIG.vth_p, "vth_n": SIG.vth_n, "vth_frac": SIG.vth_frac, "l_frac": SIG.l_frac},
            "drawn_l_um": 0.15, "run": {}, "cells": cells}


def _ref(model_w: float, err: float) -> float:
    """The reference (nW) at which the check's figure |ln(model_w / 1e-9 / ref)| is the float
    nearest |err| and not past it (the model above the reference for err > 0, below for err < 0).
    No ratio of floats has a logarithm of exactly 0.1: at the bound, the figure is the float just
    below it (about 1e-16 off)."""
    m = model_w / 1e-9
    x0 = m / math.exp(err)
    best = None
    for k in range(-64, 65):
        x = x0
        for _ in range(abs(k)):
            x = math.nextafter(x, math.inf if k > 0 else -math.inf)
        got = abs(math.log(m / x))
        if got <= abs(err) and (best is None or got > best[0]):
            best = (got, x)
    return best[1]


def _meas(surf: dict, errs: dict | None = None) -> dict:
    """Independent results at the interior shifts: the chosen candidate's own value, off by
    errs[(cell, state)][shift index] (signed ln: model / reference = exp(err))."""
    errs = errs or {}
    out = {}
    for cell, c in surf["cells"].items():
        est = surfaces.leak_many(surf, cell, SHS)
        states = list(c["leakage"])
        L = []
        for j in range(len(SHS)):
            row = []
            for st in states:
                v = est[st][c["leakage"][st]["chosen"]][j]
                e = errs.get((cell, st), {}).get(j, 0.0)
                row.append(_ref(v, e) if e else v / 1e-9)
            L.append(row)
        out[cell] = {"result": {"states": states, "shifts": SHS, "leak_nw": L}}
    return out


# ------------------------------------------------------------------------ the cases file

def test_interior_shifts_of_the_cases_file():
    """200 shifts (spec.toml [unseen] leak_interior_shifts_per_cell), each inside the model domain
    and, on every axis, strictly between two levels of the grid; no shift twice."""
    assert len(SHS) == spec.load()["unseen"]["leak_interior_shifts_per_cell"] == 200
    lv = grid.axis_levels()
    dom = shifts.domain()
    for sh in SHS:
        for a in shifts.AXES:
            assert dom[a][0] < sh[a] < dom[a][1]
            assert sh[a] not in lv[a]
            assert any(lo < sh[a] < hi for lo, hi in zip(lv[a], lv[a][1:])), (a, sh[a])
    assert len({tuple(s.values()) for s in SHS}) == len(SHS)


def test_the_cases_file_is_its_generator_output(tmp_path):
    """tests/cases/make_interior.py, run on a copy, writes the cases file byte for byte."""
    import subprocess
    import sys
    root = Path(__file__).resolve().parents[2]
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    (tmp_path / "ucurve").mkdir()
    shutil.copy(root / "tests" / "cases" / "make_interior.py", tmp_path / "tests" / "cases")
    shutil.copy(root / "ucurve" / "spec.toml", tmp_path / "ucurve")
    subprocess.run([sys.executable, str(tmp_path / "tests" / "cases" / "make_interior.py")], check=True, timeout=60)
    assert (tmp_path / "tests" / "cases" / "interior_shifts.json").read_bytes() == \
        (root / "tests" / "cases" / "interior_shifts.json").read_bytes()


def _garble(what: str, d: dict):
    """The cases file's text for each garbling: (a) none, (b) 199 shifts, (c) one shift on a grid
    level (a float, or an integer equal to a level), (d) a non-number (a string, a boolean, an axis
    missing), (e) a shift outside the model domain, (f) not JSON, or JSON without the list."""
    d = copy.deepcopy(d)
    if what == "missing":
        return None
    if what == "199 shifts":
        d["shifts"] = d["shifts"][:199]
    elif what == "on a level":
        d["shifts"][57]["dl_p"] = grid.axis_levels()["dl_p"][3]
    elif what == "an integer on a level":
        d["shifts"][10]["dvth_n"] = 1
    elif what == "not a number":
        d["shifts"][120]["dvth_n"] = "0.5"
    elif what == "a boolean":
        d["shifts"][3]["dvth_p"] = True
    elif what == "an axis missing":
        del d["shifts"][199]["dl_n"]
    elif what == "outside the domain":
        d["shifts"][199]["dl_p"] = shifts.domain()["dl_p"][0] - 0.4
    elif what == "not JSON":
        return json.dumps(d)[:-40]
    elif what == "no list":
        d = {"rule": d["rule"], "shift": d["shifts"]}
    return json.dumps(d)


GARBLED = ["missing", "199 shifts", "on a level", "an integer on a level", "not a number", "a boolean", "an axis missing",
           "outside the domain", "not JSON", "no list"]


@pytest.fixture()
def garbled_cases(tmp_path, monkeypatch):
    """A cases folder of its own (unseen_shifts.json copied) that the test garbles; ucurve's
    readers look there."""
    d = tmp_path / "cases"
    d.mkdir()
    shutil.copy(common.CASES / "unseen_shifts.json", d)
    monkeypatch.setattr(common, "CASES", d)
    monkeypatch.setattr(indep_runs, "CASES", d)
    good = json.loads((Path(__file__).resolve().parents[1] / "cases" / "interior_shifts.json").read_text())

    def write(what):
        text = _garble(what, good)
        if text is not None:
            (d / "interior_shifts.json").write_text(text)
    return write


@pytest.mark.parametrize("what", GARBLED)
def test_a_garbled_cases_file_is_refused_and_the_check_does_not_run(garbled_cases, what):
    garbled_cases(what)
    with pytest.raises((common.SignoffError, ValueError)):
        indep_runs.interior_shifts()
    surf = _surf()
    checks = {}
    c = signoff_run.gate(checks, "leak_interior", lambda: check_surfaces.check_leak_interior(surf, {}))
    assert c["ok"] is False and c["not_run"], c
    assert signoff_run.run_problems(checks, ["leak_interior"])["leak_interior"].startswith("did not run")


def test_the_good_file_in_the_same_folder_runs(garbled_cases):
    """The control of the test above: the ungarbled file, copied to the same folder, judges."""
    garbled_cases("good")
    surf = _surf()
    c = signoff_run.gate({}, "leak_interior", lambda: check_surfaces.check_leak_interior(surf, _meas(surf)))
    assert c["ok"] is True and not c.get("not_run")


# ------------------------------------------------------------------------ the bound

@pytest.mark.parametrize("side", [+1, -1])
def test_at_the_bound_passes(side):
    """Every state off by half the bound at every shift and by the bound at one (the float figure
    nearest the bound and not past it, _ref): every group passes at that figure."""
    surf = _surf()
    errs = {(cell, st): {**{j: side * B / 2 for j in range(len(SHS))}, 17: side * B}
            for cell, sts in CELLS.items() for st in sts}
    v = check_surfaces.check_leak_interior(surf, _meas(surf, errs))
    assert v["ok"] is True and not v.get("not_judged"), v
    assert len(v["groups"]) == sum(len(s) for s in CELLS.values())
    for g, x in v["groups"].items():
        assert x["ok"] is True and B - 1e-15 <= x["worst_ln"] <= B, (g, x["worst_ln"])
        assert x["at"] == SHS[17] and x["n"] == len(SHS) == 200 and x["chosen"] == "paper"


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("pos", [0, 1, 2, 3])
@pytest.mark.parametrize("j", [0, 199])
def test_one_state_just_past_the_bound_fails_alone(side, pos, j):
    """nand2_1's state at position pos (first, the two middle ones, last) off by
    exp(side * 0.1 * (1 + 1e-6)) at one shift (the first or the last); every other state of both
    cells within the bound.  That group alone fails; the check fails."""
    surf = _surf()
    st = CELLS["nand2_1"][pos]
    over = side * B * (1 + 1e-6)
    errs = {(c, s): {k: 0.5 * B * (-1) ** k for k in range(0, len(SHS), 7)} for c, ss in CELLS.items() for s in ss}
    errs[("nand2_1", st)] = {**errs[("nand2_1", st)], j: over}
    v = check_surfaces.check_leak_interior(surf, _meas(surf, errs))
    g = v["groups"][f"nand2_1 {st}"]
    assert g["ok"] is False and v["ok"] is False and not v.get("not_judged")
    assert g["worst_ln"] == pytest.approx(abs(over), rel=1e-9) and g["worst_ln"] > B
    assert g["at"] == SHS[j]
    assert [x for x, y in v["groups"].items() if not y["ok"]] == [f"nand2_1 {st}"]


@pytest.mark.parametrize("first,second", [(0.03, 0.07), (0.07, 0.03)])
@pytest.mark.parametrize("side", [+1, -1])
def test_the_larger_of_two_unequal_errors_is_reported_with_its_shift(first, second, side):
    surf = _surf()
    errs = {("inv_8", "A"): {40: side * first, 160: -side * second}}
    v = check_surfaces.check_leak_interior(surf, _meas(surf, errs))
    g = v["groups"]["inv_8 A"]
    assert g["worst_ln"] == pytest.approx(max(first, second), rel=1e-9) and g["ok"]
    assert g["at"] == SHS[40 if first > second else 160]


def test_others_carry_every_other_candidate_and_choose_nothing():
    """The reference is the chosen candidate's own value: its figure is 0; every other candidate's
    figure is |its constant - the chosen one's| and is carried, whichever passes or not (parts_joint
    and parts_vth3 miss by far; the groups pass)."""
    chosen = {("nand2_1", "!A&B"): "parts_vth34", ("inv_8", "A"): "parts_vth3"}
    surf = _surf(chosen)
    v = check_surfaces.check_leak_interior(surf, _meas(surf))
    assert v["ok"] is True
    for cell, sts in CELLS.items():
        for st in sts:
            g = v["groups"][f"{cell} {st}"]
            ch = chosen.get((cell, st), "paper")
            assert g["chosen"] == ch and g["worst_ln"] == pytest.approx(0.0, abs=1e-12)
            assert set(g["others"]) == set(surfaces.LEAK_CANDIDATES) - {ch}
            for k, x in g["others"].items():
                assert x == pytest.approx(abs(CONST[k] - CONST[ch]), abs=1e-12), (cell, st, k)


# ------------------------------------------------------------------------ measurements that cannot be judged

def test_a_cell_whose_measurement_failed_is_not_judged():
    surf = _surf()
    m = _meas(surf)
    m["inv_8"] = {"error": "IndepError: deck interior_inv_8_c0.sp: ngspice exit 1"}
    v = check_surfaces.check_leak_interior(surf, m)
    assert v["ok"] is False
    assert set(v["not_judged"]) == {"inv_8 !A", "inv_8 A"}
    for st in CELLS["inv_8"]:
        g = v["groups"][f"inv_8 {st}"]
        assert g["ok"] is False and "ngspice exit 1" in g["error"]
    assert all(v["groups"][f"nand2_1 {st}"]["ok"] for st in CELLS["nand2_1"])
    assert "could not judge inv_8 !A" in signoff_run.run_problems({"leak_interior": v}, ["leak_interior"])["leak_interior"]
    del m["inv_8"]
    v = check_surfaces.check_leak_interior(surf, m)
    assert v["ok"] is False and "no independent measurement" in v["groups"]["inv_8 A"]["error"]


def _edit(edit):
    surf = _surf()
    m = _meas(surf)
    edit(m["nand2_1"]["result"])
    return check_surfaces.check_leak_interior(surf, m)


@pytest.mark.parametrize("name,edit,words", [
    ("shifts reversed", lambda r: r.update(shifts=r["shifts"][::-1]), "other shifts"),
    ("one shift moved", lambda r: r.update(shifts=[{**s, "dvth_p": s["dvth_p"] + 0.01} if k == 5 else s
                                                   for k, s in enumerate(r["shifts"])]), "other shifts"),
    ("a shift short", lambda r: r.update(shifts=r["shifts"][:-1], leak_nw=r["leak_nw"][:-1]), "other shifts"),
    ("a state renamed", lambda r: r.update(states=["!A&!B", "!A&B", "A&!B", "A"]), "measured states"),
    ("a state missing", lambda r: r.update(states=r["states"][:3], leak_nw=[x[:3] for x in r["leak_nw"]]),
     "measured states"),
    ("a result short", lambda r: r.update(leak_nw=r["leak_nw"][:-1]), "results for"),
    ("a state's result short", lambda r: r["leak_nw"][9].pop(), "results for"),
])
def test_a_measurement_at_other_shifts_or_states_is_not_judged(name, edit, words):
    v = _edit(edit)
    assert v["ok"] is False and set(v["not_judged"]) == {f"nand2_1 {s}" for s in CELLS["nand2_1"]}, name
    for st in CELLS["nand2_1"]:
        assert words in v["groups"][f"nand2_1 {st}"]["error"] and v["groups"][f"nand2_1 {st}"]["ok"] is False
    assert all(v["groups"][f"inv_8 {st}"]["ok"] for st in CELLS["inv_8"])


def test_states_in_another_order_are_judged_each_by_its_own():
    """The measurement lists the states in another order than the surfaces (the kit's function
    gives them): each column is judged against its own state's model."""
    surf = _surf()
    m = _meas(surf, {("nand2_1", "A&B"): {3: 0.5}})
    r = m["nand2_1"]["result"]
    order = [3, 0, 2, 1]
    r["states"] = [r["states"][k] for k in order]
    r["leak_nw"] = [[row[k] for k in order] for row in r["leak_nw"]]
    v = check_surfaces.check_leak_interior(surf, m)
    assert not v.get("not_judged")
    assert [g for g, x in v["groups"].items() if not x["ok"]] == ["nand2_1 A&B"]
    assert v["groups"]["nand2_1 A&B"]["worst_ln"] == pytest.approx(0.5)


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan")])
def test_a_non_positive_reference_never_passes(bad):
    """A reference of zero or below, or not a number, has no finite ln error: the figure is
    infinite, the verdict cannot judge it, and through gate the check does not run (the run fails);
    it never passes."""
    surf = _surf()
    m = _meas(surf)
    m["inv_8"]["result"]["leak_nw"][77][1] = bad
    v = check_surfaces.check_leak_interior(surf, m)
    assert v["ok"] is False and "inv_8 A" in v["why"] and "not a finite number" in v["why"]
    checks = {}
    c = signoff_run.gate(checks, "leak_interior", lambda: v)
    assert c["ok"] is False and c["not_run"]
    assert signoff_run.run_problems(checks, ["leak_interior"])["leak_interior"].startswith("did not run")


# ------------------------------------------------------------------------ through run_all

@pytest.fixture()
def surf_run(tmp_path, main_run):
    """A run folder holding the main run's surfaces_all.json alone."""
    d = tmp_path / "run"
    d.mkdir()
    shutil.copy(Path(main_run) / "surfaces_all.json", d)
    return d


def _run_surfaces(run, monkeypatch, errs):
    """run_all's surfaces stage with the independent results made here: the unseen shifts not
    measured (that check is not the subject), the interior shifts the chosen candidates' own values
    off by errs."""
    surf = json.loads((run / "surfaces_all.json").read_text())
    monkeypatch.setattr(indep_runs, "indep_surfaces", lambda run_dir, s, temp: {})
    monkeypatch.setattr(indep_runs, "indep_interior", lambda run_dir, s, temp: _meas(s, errs))
    return surf, signoff_run.run_all(run, corners=(), timed_path=False, stages=("surfaces",))


def test_run_all_leaves_out_a_state_that_misses_between_levels(surf_run, monkeypatch):
    surf = json.loads((surf_run / "surfaces_all.json").read_text())
    cell = list(surf["cells"])[1]
    states = list(surf["cells"][cell]["leakage"])
    miss, near = states[1], states[0]
    errs = {(cell, miss): {60: -0.2}, (cell, near): {61: B}}
    _, out = _run_surfaces(surf_run, monkeypatch, errs)
    li = out["checks"]["leak_interior"]
    assert not li.get("not_run") and not li.get("not_judged") and "leak_interior" not in out["problems"]
    assert [g for g, v in li["groups"].items() if not v["ok"]] == [f"{cell} {miss}"]
    g = li["groups"][f"{cell} {miss}"]
    assert g["worst_ln"] == pytest.approx(0.2) and g["at"] == SHS[60]
    assert B - 1e-15 <= li["groups"][f"{cell} {near}"]["worst_ln"] <= B
    written = surfaces.read(surf_run / "surfaces.json")
    for c, cc in written["cells"].items():
        for st, f in cc["leakage"].items():
            if (c, st) == (cell, miss):
                assert f["excluded"].startswith("between the grid's levels: ") and "0.200 ln off" in f["excluded"]
            else:
                assert "excluded" not in f, (c, st)
    est = surfaces.estimate(written, cell, {"dvth_p": 0.5})
    assert miss not in est["leakage"]
    assert any(x.startswith(f"leakage {miss}: between the grid's levels") for x in est["excluded"])
    assert near in est["leakage"] or written["cells"][cell]["leakage"][near]["use"] is None
    rows = {r["item"]: r for r in unmet.collect(surf_run)}
    r = rows[f"leakage surface {cell} {miss} between the grid's levels"]
    assert r["kind"] == "unmet figure" and "0.200 ln" in r["reason"] and g["chosen"] in r["reason"]
    assert f"leakage surface {cell} {near} between the grid's levels" not in rows
    text = (surf_run / "report.md").read_text()
    assert "leakage between levels" in text and "left out: between the grid's levels" in text


def test_run_all_with_a_garbled_cases_file_does_not_run_the_check(surf_run, garbled_cases, monkeypatch):
    """The interior shifts are read by the independent measurement itself (indep_interior, not
    replaced here): a garbled file stops it, the check does not run, the run fails, no state is
    marked excluded for it."""
    garbled_cases("on a level")
    monkeypatch.setattr(indep_runs, "indep_surfaces", lambda run_dir, s, temp: {})
    out = signoff_run.run_all(surf_run, corners=(), timed_path=False, stages=("surfaces",))
    li = out["checks"]["leak_interior"]
    assert li["ok"] is False and "on a grid level" in li["not_run"]
    assert out["problems"]["leak_interior"].startswith("did not run") and out["ok"] is False
    written = surfaces.read(surf_run / "surfaces.json")
    assert not any("excluded" in f for c in written["cells"].values() for f in c["leakage"].values())
    rows = {r["item"]: r for r in unmet.collect(surf_run)}
    assert rows["check leak_interior"]["kind"] == "not run"
