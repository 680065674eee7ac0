"""The sign-off of the constant-delay leakage extremes (ucurve.signoff.check_optimum) on inputs made by
the test (no ngspice): the confirmation rows of a point from each path's measurements, a point
reported only when it is confirmed and its cell's surfaces are used, the surfaces marked where they
miss, the stage and its checks when their input is missing or garbled, and the rows of the list of
unmet figures."""
import json
import math

import numpy as np

import pytest

from ucurve import gates, spec
from ucurve.rsm import optimum
from ucurve.signoff import check_optimum as co
from ucurve.signoff import run as signoff_run
from ucurve.signoff import unmet
from ucurve.signoff.common import SignoffError

B = spec.load()["bounds"]


def _point(ln=0.5):
    return {"shift_sigma": {"dvth_p": 0.5, "dvth_n": -0.25, "dl_p": 0.0, "dl_n": 0.0}, "ln_ratio": ln,
            "ratio": math.exp(ln), "arcs": {"A->Y": {"cell_rise": 0.0, "cell_fall": 0.0}}}


def _sol(cell="nor3_2"):
    return {"cell": cell, "D_arcs": ["A->Y"], "states": ["!A", "A"],
            "problems": {pr: {"least": _point(-0.2), "greatest": _point(1.5),
                              "sampling": {"least": {"value": -0.2}, "greatest": {"value": 1.5}}}
                         for pr in optimum.PROBLEMS}}


def _meas(sol, d_change=0.0, ln_off=0.0):
    """A path's measurements at the solution's points: D 100 ps at nominal, D + d_change at each
    point; P 1 nW at nominal and exp(the surfaces' ln ratio + ln_off) at each point."""
    names = [n for n, _ in co.points_of(sol)]
    D, P = [0.1], [1e-9]
    for n in names[1:]:
        pr, sense = n.split()
        D.append(0.1 + d_change)
        P.append(1e-9 * math.exp(sol["problems"][pr][sense]["ln_ratio"] + ln_off))
    return {"points": names, "D_ns": D, "P_W": P,
            "arcs": {"A->Y": {"cell_rise": list(D), "cell_fall": list(D)}}}


def test_points_are_nominal_then_each_problem_and_sense():
    names = [n for n, _ in co.points_of(_sol())]
    assert names[0] == "nominal" and len(names) == 1 + 2 * len(optimum.PROBLEMS)
    assert names[1:] == [f"{p} {s}" for p in optimum.PROBLEMS for s in optimum.SENSES]


def test_confirmation_of_exact_points_passes_and_reports_their_figures():
    sol = _sol()
    c, figs = co.check_confirm({"nor3_2": sol}, {"nor3_2": _meas(sol)}, {"nor3_2": _meas(sol)})
    assert c["ok"], c
    assert len(c["groups"]) == 2 * len(optimum.PROBLEMS)
    g = figs["nor3_2 four greatest"]
    assert set(g) == {"product", "independent"}
    assert g["product"]["ln_ratio"] == pytest.approx(1.5) and g["product"]["d_change_ns"] == 0.0


@pytest.mark.parametrize("path", ["product", "independent"])
@pytest.mark.parametrize("side", [1.0, -1.0])
def test_confirmation_just_past_the_delay_limit_on_one_path_fails(path, side):
    sol = _sol()
    # the limit is 5 % of the simulated D at the point (0.1 ns + the change): just past it on each side
    r = B["unseen_rel"] * 1.001
    dch = r * 0.1 / (1 - r) if side > 0 else -r * 0.1 / (1 + r)
    assert abs(dch) / gates.unseen_limit(0.1 + dch, B) == pytest.approx(1.001)
    meas = {"product": _meas(sol), "independent": _meas(sol)}
    meas[path] = _meas(sol, d_change=dch)
    c, _ = co.check_confirm({"nor3_2": sol}, {"nor3_2": meas["product"]}, {"nor3_2": meas["independent"]})
    assert not c["ok"]
    g = c["groups"]["nor3_2 vth least"]
    assert not g["ok"] and g["worst_term"] == "delay" and g["worst_path"] == path


@pytest.mark.parametrize("side", [1.0, -1.0])
def test_confirmation_just_past_the_leakage_bound_fails(side):
    sol = _sol()
    bad = _meas(sol, ln_off=side * B["leak_ln"] * 1.001)
    c, _ = co.check_confirm({"nor3_2": sol}, {"nor3_2": _meas(sol)}, {"nor3_2": bad})
    g = c["groups"]["nor3_2 length_states greatest"]
    assert not c["ok"] and not g["ok"] and g["worst_term"] == "leak" and g["worst_path"] == "independent"


@pytest.mark.parametrize("broken", ["missing", "error", "other points", "nan"])
def test_confirmation_that_cannot_be_judged_fails_the_cell(broken):
    sol = _sol()
    m = _meas(sol)
    if broken == "missing":
        ind = {}
    elif broken == "error":
        ind = {"nor3_2": {"error": "ngspice failed"}}
    elif broken == "other points":
        ind = {"nor3_2": {**m, "points": m["points"][:-1]}}
    else:
        ind = {"nor3_2": {**m, "D_ns": [float("nan")] + m["D_ns"][1:]}}
    c, _ = co.check_confirm({"nor3_2": sol}, {"nor3_2": m}, ind)
    assert not c["ok"] and c["not_judged"]
    assert set(c["not_judged"]) == {f"nor3_2 {p} {s}" for p in optimum.PROBLEMS for s in optimum.SENSES}


def test_a_point_is_reported_only_when_confirmed_and_its_surfaces_are_used():
    dp = {"D": {}, "P": {}, "P_states": {}}
    ok = {"ok": True, "worst_ratio": 0.1}
    miss = {"ok": False, "worst_ratio": 1.2, "worst_term": "delay", "worst_path": "product"}
    assert co.reported({}, dp, "four", ok) == (True, [])
    r, why = co.reported({}, dp, "four", miss)
    assert not r and "1.20 times" in why[0]
    assert not co.reported({}, dp, "four", None)[0]
    assert not co.reported({}, dp, "four", {"ok": False, "error": "no measurement"})[0]
    # the paper's P is used by the planes' equations (10) and (11), P_states by the problems by the states
    dp["P"]["excluded"] = "held-out: 1.1 ln"
    assert not co.reported({}, dp, "vth", ok)[0] and not co.reported({}, dp, "length", ok)[0]
    assert co.reported({}, dp, "vth_states", ok)[0] and co.reported({}, dp, "four", ok)[0]
    dp["P_states"]["excluded"] = "interior: 0.11 ln"
    assert not co.reported({}, dp, "four", ok)[0] and not co.reported({}, dp, "length_states", ok)[0]
    dp = {"D": {"excluded": "unseen shifts"}, "P": {}, "P_states": {}}
    assert all(not co.reported({}, dp, pr, ok)[0] for pr in optimum.PROBLEMS)


def test_mark_cell_dp_marks_only_what_missed():
    surf = {"cells": {"nor3_2": {"cell_dp": {"D": {}, "P": {}, "P_states": {}}}}}
    d = {"groups": {"nor3_2 D": {"ok": False, "worst_ratio": 1.5, "worst_row": "nor3_2 D at {...}"}}}
    p = {"groups": {"nor3_2 P held-out": {"ok": False, "worst_ln": 1.1},
                    "nor3_2 P interior": {"ok": False, "worst_ln": 0.9},
                    "nor3_2 P_states held-out": {"ok": True, "worst_ln": 0.03},
                    "nor3_2 P_states interior": {"ok": False, "n": 0, "error": "not measured"}}}
    co.mark_cell_dp(surf, d, p)
    dp = surf["cells"]["nor3_2"]["cell_dp"]
    assert "1.50 times" in dp["D"]["excluded"]
    assert dp["P"]["excluded"] == "held-out: 1.100 ln; interior: 0.900 ln"
    assert "excluded" not in dp["P_states"]          # a group not judged marks nothing: the run fails on it


def test_the_stage_without_surfaces_does_not_run_and_fails_the_run(tmp_path):
    out = signoff_run.run_all(tmp_path, corners=(), timed_path=False, stages=("optimum",))
    for name in ("optimum_sampling", "optimum_confirm"):
        assert out["checks"][name]["not_run"] and name in out["problems"]
    assert not out["ok"]
    rows = unmet.collect(tmp_path)
    assert any(r["item"].startswith("Lagrange solution") for r in rows)


def test_the_stage_on_garbled_surfaces_does_not_run(tmp_path):
    (tmp_path / "surfaces.json").write_text(json.dumps({"format": "ucurve surfaces 3", "cells": {}}))
    out = signoff_run.run_all(tmp_path, corners=(), timed_path=False, stages=("optimum",))
    assert not out["ok"]
    assert "optimum_sampling" in out["problems"] and "optimum_confirm" in out["problems"]


def test_sampling_check_fails_a_cell_that_was_not_solved():
    sols = {"nor3_2": _sol(), "xor2_1": {"cell": "xor2_1", "error": "OptimumError: no cell_dp"}}
    c = co.check_sampling(sols)
    assert not c["ok"] and "xor2_1 (solution)" in c["not_judged"]
    assert c["groups"]["nor3_2 vth least"]["ok"]


def _optimum_json(tmp_path, reported=True):
    sol = _sol()
    for pr in optimum.PROBLEMS:
        for s in optimum.SENSES:
            sol["problems"][pr][s]["reported"] = reported
            sol["problems"][pr][s]["not_reported"] = [] if reported else ["confirmation missed"]
    sol["problems"]["vth"]["outside"] = [{"x": [1.0, 2.0], "value": 30.0, "breaks": ["dvth_n = -12.2 sigma, below"]}]
    (tmp_path / "optimum.json").write_text(json.dumps({"format": "ucurve optimum 1", "cells": {"nor3_2": sol}}))


def test_unmet_rows_of_the_extremes(tmp_path):
    _optimum_json(tmp_path, reported=True)
    ch = {"cell_p_leak": {"groups": {"nor3_2 P held-out": {"ok": False, "worst_ln": 1.12}}}}
    rows = unmet.optimum_rows(tmp_path, ch)
    items = [r["item"] for r in rows]
    assert "cell surface nor3_2 P held-out" in items
    assert any("outside the model domain" in r["kind"] and "dvth_n" in r["reason"] for r in rows)
    assert not any(i.startswith("Lagrange solution") for i in items)      # every point reported
    _optimum_json(tmp_path, reported=False)
    rows = unmet.optimum_rows(tmp_path, {})
    n = 2 * len(optimum.PROBLEMS)
    assert sum(r["item"].startswith("constant-delay") for r in rows) == n
    lag = [r for r in rows if r["item"].startswith("Lagrange solution")]
    assert len(lag) == 1 and f"{n} of {n} points" in lag[0]["reason"]
    (tmp_path / "optimum.json").unlink()
    assert any(r["item"].startswith("Lagrange solution") for r in unmet.optimum_rows(tmp_path, {}))


def test_confirm_rows_refuse_measurements_of_other_points():
    sol = _sol()
    m = _meas(sol)
    m["points"] = list(reversed(m["points"]))
    with pytest.raises(SignoffError, match="not the solution's"):
        co.confirm_rows(sol, "product", m, B)


# ------------------------------------------------------------------------------------------------
# cell_d_unseen and cell_p_leak on surfaces fitted by the test (tests/rsm/test_optimum.py's grid)

@pytest.fixture(scope="module")
def fitted():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rsm"))
    import test_optimum as T
    from ucurve.rsm import surfaces
    s = {"format": "ucurve surfaces 3", "sigmas": {"vth_p": T.SIG.vth_p, "vth_n": T.SIG.vth_n,
                                                     "vth_frac": T.SIG.vth_frac, "l_frac": T.SIG.l_frac},
         "drawn_l_um": T.L_UM, "run": {}, "cells": {"nor3_2": surfaces.fit_cell(T._grid(), T.SIG)}}
    return s


SHS = [{"dvth_p": 0.5, "dvth_n": -0.5, "dl_p": 0.5, "dl_n": 0.5},
       {"dvth_p": -1.5, "dvth_n": 1.5, "dl_p": 2.5, "dl_n": -2.5},
       {"dvth_p": 2.5, "dvth_n": 0.3, "dl_p": 1.3, "dl_n": 1.7}]


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("worst_at", [0, 2])
def test_cell_p_leak_reports_the_largest_error_and_where(fitted, monkeypatch, sign, worst_at):
    """Interior errors of 0.02 ln at two shifts and 0.15 ln (either sign) at the third: P and P_states
    miss there with 0.15, whichever shift holds it; the held-out figures come from the surfaces."""
    from ucurve.rsm import surfaces
    monkeypatch.setattr(co, "interior_shifts", lambda: SHS)
    dp = fitted["cells"]["nor3_2"]["cell_dp"]
    xl = co._xl(fitted, SHS)
    model = dp["P"]["nominal_W"] * np.exp(np.asarray(optimum.rsm.predict(dp["P"]["coef"], xl)))
    errs = [0.02, 0.02, 0.02]
    errs[worst_at] = 0.15
    # two states of equal leakage whose mean is the model times exp(sign * error)
    leak = [[float(m / 1e-9 * math.exp(sign * e))] * 2 for m, e in zip(model, errs)]
    meas = {"nor3_2": {"result": {"shifts": SHS, "states": ["!A", "A"], "leak_nw": leak}}}
    c = co.check_cell_p_leak(fitted, meas)
    g = c["groups"]["nor3_2 P interior"]
    assert not g["ok"] and g["worst_ln"] == pytest.approx(0.15, abs=1e-9) and g["at"] == SHS[worst_at]
    assert c["groups"]["nor3_2 P held-out"]["worst_ln"] == dp["P"]["heldout_worst_ln"]
    assert "nor3_2 P_states interior" in c["groups"]
    ps = surfaces.p_states_values(fitted["cells"]["nor3_2"]["leakage"], xl)
    assert np.allclose(ps, model, rtol=0.05)         # the states' models hold the same P within their fit


def test_cell_p_leak_within_the_bound_passes_and_a_missing_measurement_is_not_judged(fitted, monkeypatch):
    monkeypatch.setattr(co, "interior_shifts", lambda: SHS)
    dp = fitted["cells"]["nor3_2"]["cell_dp"]
    xl = co._xl(fitted, SHS)
    model = dp["P"]["nominal_W"] * np.exp(np.asarray(optimum.rsm.predict(dp["P"]["coef"], xl)))
    leak = [[float(m / 1e-9)] * 2 for m in model]
    c = co.check_cell_p_leak(fitted, {"nor3_2": {"result": {"shifts": SHS, "states": ["!A", "A"], "leak_nw": leak}}})
    assert c["groups"]["nor3_2 P interior"]["ok"] and c["groups"]["nor3_2 P interior"]["worst_ln"] < 1e-6
    c = co.check_cell_p_leak(fitted, {})
    assert not c["ok"] and len(c["not_judged"]) == 4
    c = co.check_cell_p_leak(fitted, {"nor3_2": {"result": {"shifts": SHS[:2], "states": ["!A", "A"], "leak_nw": leak}}})
    assert not c["ok"] and c["not_judged"]


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_cell_d_unseen_judges_the_mean_of_the_arcs(fitted, monkeypatch, sign):
    """The independent D is the mean of cell_rise and cell_fall over D's arcs: a D 6 % off at one shift
    (either sign) misses there; the other arcs' entries do not count."""
    monkeypatch.setattr(co, "unseen_shifts", lambda: SHS)
    dp = fitted["cells"]["nor3_2"]["cell_dp"]
    d = co._d_model(dp, co._xl(fitted, SHS))
    keys = ["A->Y[!B]", "A->Y[B]", "B->Y"]          # B->Y is not an arc of D: its values are garbage
    arcs = []
    for k, v in enumerate(d):
        f = 1.0 + (sign * 0.06 if k == 1 else 0.0)
        for key in keys:
            x = 99.0 if key == "B->Y" else float(v) * f
            arcs.append({"cell_rise": x, "cell_fall": x, "rise_transition": 1.0, "fall_transition": 1.0})
    meas = {"nor3_2": {"result": {"shifts": SHS, "arc_keys": keys, "arcs": arcs}}}
    c = co.check_cell_d_unseen(fitted, meas)
    g = c["groups"]["nor3_2 D"]
    assert not g["ok"] and g["n"] == 3 and str(SHS[1]) in g["worst_row"]
    assert g["worst_rel"] == pytest.approx(0.06 / (1 + sign * 0.06), rel=1e-6)
