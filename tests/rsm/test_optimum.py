"""The constant-delay leakage extremes (ucurve.rsm.optimum) on surfaces fitted by ucurve.rsm.surfaces
from grids made by the test (no simulation): the cell's D and P surfaces, the planes' equations (10)
and (11) against a search of the zero-delay line by the test's own code, the four-axis problem
against its own sampling and KKT conditions, the domain's limits, least and greatest in both orders,
garbled and missing surfaces, and `ucurve optimize`."""
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ucurve import spec
from ucurve.rsm import fit as rsm
from ucurve.rsm import grid, optimum, surfaces
from ucurve.sim import shifts

SIG = shifts.Sigmas.from_spec(0.9247, 0.6481)
L_UM = spec.load()["grid"]["drawn_l_um"]
REPO = Path(__file__).resolve().parents[2]

# made-up coefficients (equation (1), design order of four variables) whose terms all differ
CD = [0.0, 0.090, 0.060, 0.110, 0.070, 0.080, -0.030, 0.011, 0.007, 0.050, 0.013, 0.009, 0.040, 0.017, 0.060]
CP = [0.0, -20.0, -15.0, -3.0, -4.0, 30.0, 12.0, 2.0, 1.5, 25.0, 1.0, 2.5, 8.0, 1.2, 9.0]


def _q(coef, x):
    return float(rsm.design(np.array([x]))[0] @ np.asarray(coef))


def _grid(cd=CD, cp=CP, cell="nor3_2", sig=SIG):
    """A grid of one cell: D = 0.1 ns + quadratic(cd) exactly (both entries of both arcs equal) and
    two states whose leakage is 1e-10 W exp(quadratic(cp)) and 2e-10 W exp(quadratic(cp)): P's ln
    ratio is the quadratic cp exactly, on the leakage variables."""
    pts = grid.grid_points()
    xl = [rsm.variables(p, sig, "leak", L_UM) for p in pts]
    d = [0.1 + _q(cd, x) for x in xl]
    leak = {}
    for w, k in (("!A", 1e-10), ("A", 2e-10)):
        tot = [k * math.exp(_q(cp, x)) for x in xl]
        leak[w] = {"total": tot, "parts": {"X0.channel": [0.7 * t for t in tot], "X1.channel": [0.3 * t for t in tot]}}
    arcs = {key: {e: list(d) for e in grid.ENTRIES} for key in ("A->Y[!B]", "A->Y[B]")}
    return {"cell": cell, "temperature": 125.0, "slew": 0.05, "load": 0.003, "points": pts,
            "indices": grid.grid_indices(), "arcs": arcs, "leakage": leak}


@pytest.fixture(scope="module")
def surf():
    c = surfaces.fit_cell(_grid(), SIG)
    return {"format": "ucurve surfaces 3", "variables": rsm.VAR_NAMES,
            "sigmas": {"vth_p": SIG.vth_p, "vth_n": SIG.vth_n, "vth_frac": SIG.vth_frac, "l_frac": SIG.l_frac},
            "drawn_l_um": L_UM, "run": {"command": "tests/rsm/test_optimum.py"}, "cells": {"nor3_2": c}}


def test_cell_d_and_p_surfaces_recover_the_quadratics(surf):
    dp = surf["cells"]["nor3_2"]["cell_dp"]
    assert dp["variables"] == "leak" and dp["arcs"] == ["A->Y[!B]", "A->Y[B]"] and dp["states"] == ["!A", "A"]
    assert dp["D"]["nominal_ns"] == pytest.approx(0.1)
    assert np.allclose(dp["D"]["coef"], CD, atol=1e-9)
    assert np.allclose(dp["P"]["coef"], CP, atol=1e-6)          # P = mean of the two states: ln ratio = CP
    assert dp["P"]["heldout_worst_ln"] < 1e-6
    assert dp["P_states"]["heldout_worst_ln"] < 0.05


def test_plane_coefficients_are_the_planes_terms():
    """On coefficients whose terms all differ, each plane takes its own two axes' terms in
    equation (9)'s order (k1, k2, k11, k22, k12)."""
    names = rsm.term_names(optimum.NAMES4)
    coef = [float(k + 1) for k in range(len(names))]
    v = dict(zip(names, coef))
    k0, k = optimum.plane_coef(coef, ("dvth_p", "dvth_n"))
    assert k0 == v["1"] and k == (v["x1"], v["x2"], v["x1*x1"], v["x2*x2"], v["x1*x2"])
    k0, k = optimum.plane_coef(coef, ("dl_p", "dl_n"))
    assert k == (v["x3"], v["x4"], v["x3*x3"], v["x4*x4"], v["x3*x4"])
    with pytest.raises(optimum.OptimumError):
        optimum.plane_coef(coef[:-1], ("dvth_p", "dvth_n"))


@pytest.mark.parametrize("axis", shifts.AXES)
def test_sigma_and_variables_round_trip(axis):
    for k in (-3.0, -1.3, 0.0, 0.7, 3.0):
        x = optimum.to_var(axis, k, SIG, L_UM)
        assert optimum.to_sigma(axis, x, SIG, L_UM) == pytest.approx(k, abs=1e-12)


def test_a_point_just_outside_the_domain_is_refused():
    lo = shifts.domain()["dl_p"][0]
    x_in = optimum.to_var("dl_p", lo, SIG, L_UM)
    assert optimum.point_shift(("dl_p", "dl_n"), (x_in, 0.0), SIG, L_UM)["dl_p"] == lo
    x_out = optimum.to_var("dl_p", lo - 1e-3, SIG, L_UM)
    with pytest.raises(shifts.DomainError, match="dl_p"):
        optimum.point_shift(("dl_p", "dl_n"), (x_out, 0.0), SIG, L_UM)
    hi = shifts.domain()["dvth_n"][1]
    with pytest.raises(shifts.DomainError, match="dvth_n"):
        optimum.point_shift(("dvth_p", "dvth_n"), (0.0, optimum.to_var("dvth_n", hi + 1e-3, SIG, L_UM)), SIG, L_UM)


def _zero_line_extremes(surf, cell, axes, n=1601):
    """The test's own search: D's change on a fine grid of the plane (sigma units, inside the
    domain), its zero crossings along every row and every column by linear interpolation, and the
    paper's P at each crossing; returns (least, greatest) of ln(P1/P0) there."""
    dp = surf["cells"][cell]["cell_dp"]
    dom = shifts.domain()
    xs = np.linspace(*dom[axes[0]], n)
    ys = np.linspace(*dom[axes[1]], n)

    def X(a, b):
        sh = {**shifts.zero(), axes[0]: a, axes[1]: b}
        return rsm.variables(sh, SIG, "leak", L_UM)
    G = np.array([[X(a, b) for a in xs] for b in ys])             # (ny, nx, 4)
    D = rsm.predict(dp["D"]["coef"], G.reshape(-1, 4)).reshape(len(ys), len(xs)) - dp["D"]["coef"][0]
    vals = []
    for i in range(len(ys)):
        s = np.sign(D[i])
        for j in np.nonzero(s[:-1] * s[1:] <= 0)[0]:
            t = D[i, j] / (D[i, j] - D[i, j + 1]) if D[i, j] != D[i, j + 1] else 0.0
            vals.append(float(rsm.predict(dp["P"]["coef"], np.array([X(xs[j] + t * (xs[j + 1] - xs[j]), ys[i])]))[0]))
    for j in range(len(xs)):
        s = np.sign(D[:, j])
        for i in np.nonzero(s[:-1] * s[1:] <= 0)[0]:
            t = D[i, j] / (D[i, j] - D[i + 1, j]) if D[i, j] != D[i + 1, j] else 0.0
            vals.append(float(rsm.predict(dp["P"]["coef"], np.array([X(xs[j], ys[i] + t * (ys[i + 1] - ys[i]))]))[0]))
    return min(vals), max(vals)


@pytest.mark.parametrize("plane", ["vth", "length"])
def test_plane_extremes_against_a_search_of_the_zero_line(surf, plane):
    r = optimum.solve_plane(surf, "nor3_2", plane)
    lo, hi = _zero_line_extremes(surf, "nor3_2", optimum.PLANES[plane])
    assert r["least"]["ln_ratio"] < r["greatest"]["ln_ratio"]
    assert r["least"]["ln_ratio"] == pytest.approx(lo, abs=2e-3)
    assert r["greatest"]["ln_ratio"] == pytest.approx(hi, abs=2e-3)
    for sense in optimum.SENSES:
        p = r[sense]
        assert abs(p["d_change_ns"]) < 1e-9            # on D's zero line by the surfaces
        assert p["ratio"] == pytest.approx(math.exp(p["ln_ratio"]))
        assert p["ln_ratio"] == pytest.approx(p["ln_ratio_paper"], abs=1e-9)
        for a in shifts.AXES:
            if a not in optimum.PLANES[plane]:
                assert p["shift_sigma"][a] == 0.0
        assert r["sampling"][sense]["value"] == pytest.approx(p["ln_ratio"], abs=0.05)
    assert r["sampling"]["least"]["value"] >= r["least"]["ln_ratio"] - 1e-9
    assert r["sampling"]["greatest"]["value"] <= r["greatest"]["ln_ratio"] + 1e-9


def test_four_axis_extremes_hold_against_the_sampling_and_kkt(surf):
    r = optimum.solve_states(surf, "nor3_2")
    tol = spec.load()["optimum"]["sampling_tol_ln"]
    assert r["least"]["ln_ratio"] <= r["sampling"]["least"]["value"] + tol
    assert r["greatest"]["ln_ratio"] >= r["sampling"]["greatest"]["value"] - tol
    assert r["least"]["ln_ratio"] < r["greatest"]["ln_ratio"]
    for sense in optimum.SENSES:
        p = r[sense]
        assert abs(p["d_change_ns"]) < 1e-8
        assert p["ln_ratio"] == pytest.approx(p["ln_ratio_states"], abs=1e-9)
        assert p["kkt"]["kkt_residual"] < 1e-4 and p["kkt"]["kkt_signs_ok"], p["kkt"]
        shifts.check(p["shift_sigma"])
    # the four-axis least is at most the planes' least (the planes lie in the four-axis domain), by
    # P_states, which here equals the paper's P within the states' fit
    for pl in ("vth", "length"):
        q = optimum.solve_plane(surf, "nor3_2", pl)
        assert r["least"]["ln_ratio"] <= q["least"]["ln_ratio_states"] + tol
        assert r["greatest"]["ln_ratio"] >= q["greatest"]["ln_ratio_states"] - tol


def test_least_and_greatest_in_both_orders_of_the_axes():
    """The same cell with its P and N axes swapped (coefficients and sigma values): the planes'
    least and greatest are the same values at the mirrored points, and they never change places."""
    names = rsm.term_names(optimum.NAMES4)
    perm = {"x1": "x2", "x2": "x1", "x3": "x4", "x4": "x3"}

    def swap(coef):
        v = dict(zip(names, coef))
        out = []
        for n in names:
            if n == "1":
                out.append(v[n])
                continue
            a = n.split("*")
            m = "*".join(sorted(perm[t] for t in a))
            out.append(v[m])
        return out
    # the threshold plane's domain is -3..3 sigma on both axes, so the swapped cell's domain is the
    # mirror of the first's; the length plane's is not (dl_p >= 0), so it is not swapped here
    sig2 = shifts.Sigmas(SIG.vth_n, SIG.vth_p, SIG.vth_frac, SIG.l_frac)
    base = {"format": "ucurve surfaces 3", "variables": rsm.VAR_NAMES, "drawn_l_um": L_UM, "run": {}}
    one = dict(base, sigmas={"vth_p": SIG.vth_p, "vth_n": SIG.vth_n, "vth_frac": SIG.vth_frac, "l_frac": SIG.l_frac},
               cells={"c": surfaces.fit_cell(_grid(cell="c"), SIG)})
    two = dict(base, sigmas={"vth_p": sig2.vth_p, "vth_n": sig2.vth_n, "vth_frac": SIG.vth_frac, "l_frac": SIG.l_frac},
               cells={"c": surfaces.fit_cell(_grid(swap(CD), swap(CP), cell="c", sig=sig2), sig2)})
    r1 = optimum.solve_plane(one, "c", "vth")
    r2 = optimum.solve_plane(two, "c", "vth")
    assert r1["least"]["ln_ratio"] < r1["greatest"]["ln_ratio"]
    for sense in optimum.SENSES:
        assert r2[sense]["ln_ratio"] == pytest.approx(r1[sense]["ln_ratio"], abs=1e-6)
        assert r2[sense]["shift_sigma"]["dvth_p"] == pytest.approx(r1[sense]["shift_sigma"]["dvth_n"], abs=1e-5)
        assert r2[sense]["shift_sigma"]["dvth_n"] == pytest.approx(r1[sense]["shift_sigma"]["dvth_p"], abs=1e-5)


def test_sampling_rows_name_each_problem_and_sense(surf):
    sol = optimum.solve_cell(surf, "nor3_2")
    rows = optimum.sampling_rows(sol)
    assert [r["group"] for r in rows] == [f"nor3_2 {p} {s}" for p in optimum.PROBLEMS for s in optimum.SENSES]
    for r in rows:
        assert r["solver"] == sol["problems"][r["group"].split()[1]][r["sense"]]["ln_ratio"]


@pytest.mark.parametrize("garble", [
    lambda s: s["cells"]["nor3_2"].pop("cell_dp"),
    lambda s: s["cells"]["nor3_2"]["cell_dp"]["D"].update(coef=[0.0] * 14),
    lambda s: s["cells"]["nor3_2"]["cell_dp"]["P"]["coef"].__setitem__(3, float("nan")),
    lambda s: s["cells"]["nor3_2"]["cell_dp"].pop("P_states"),
])
def test_garbled_surfaces_are_refused(surf, garble):
    s = json.loads(json.dumps(surf))
    garble(s)
    with pytest.raises(optimum.OptimumError):
        optimum.solve_cell(s, "nor3_2")


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "ucurve.cli", *args], cwd=REPO, capture_output=True, text=True,
                          timeout=300)


def test_cli_optimize(tmp_path, surf):
    p = tmp_path / "surfaces.json"
    p.write_text(json.dumps(surf))
    r = _cli("optimize", "--surfaces", str(p), "--cell", "nor3_2", "--plane", "vth")
    assert r.returncode == 0, r.stderr
    assert "vth:" in r.stdout and "length:" not in r.stdout
    assert "shift (sigma)" in r.stdout and "mV" in r.stdout and " m)" in r.stdout and "ln(P1/P0)" in r.stdout
    r = _cli("optimize", "--surfaces", str(p), "--cell", "nor3_2")
    assert r.returncode == 0 and all(f"  {k}:" in r.stdout for k in optimum.PROBLEMS), r.stdout
    r = _cli("optimize", "--surfaces", str(p), "--cell", "nokit")
    assert r.returncode == 2 and "no surfaces for nokit" in r.stderr
    r = _cli("optimize", "--surfaces", str(tmp_path / "missing.json"), "--cell", "nor3_2")
    assert r.returncode == 2 and "no surfaces file" in r.stderr
    g = json.loads(json.dumps(surf))
    g["cells"]["nor3_2"].pop("cell_dp")
    p.write_text(json.dumps(g))
    r = _cli("optimize", "--surfaces", str(p), "--cell", "nor3_2")
    assert r.returncode == 2 and "cell delay D and leakage P" in r.stderr
    p.write_text("{not json")
    r = _cli("optimize", "--surfaces", str(p), "--cell", "nor3_2")
    assert r.returncode == 2 and "error" in r.stderr


def test_states_model_is_the_mean_of_the_states_chosen_models(surf):
    """optimum.StatesModel (one matrix product per kind of terms) against surfaces.p_states_values and
    p_states_grad (each state's candidate on its own), and the gradient against central differences."""
    leak = surf["cells"]["nor3_2"]["leakage"]
    m = optimum.StatesModel(leak)
    X = np.array([[0.05, -0.1, 0.02, -0.04], [-0.3, 0.2, 0.1, 0.05], [0.0, 0.0, 0.0, 0.0]])
    assert np.allclose(m.values(X), surfaces.p_states_values(leak, X), rtol=1e-12)
    assert np.allclose(m.grad(X), surfaces.p_states_grad(leak, X), rtol=1e-10)
    h = 1e-7
    for k in range(4):
        e = np.zeros(4)
        e[k] = h
        num = (m.values(X + e) - m.values(X - e)) / (2 * h)
        assert np.allclose(m.grad(X)[:, k], num, rtol=1e-5)


@pytest.mark.parametrize("plane", ["vth", "length"])
def test_plane_by_the_states_holds_against_its_sampling(surf, plane):
    r = optimum.solve_states(surf, "nor3_2", optimum.PLANES[plane])
    tol = spec.load()["optimum"]["sampling_tol_ln"]
    assert r["least"]["ln_ratio"] <= r["sampling"]["least"]["value"] + tol
    assert r["greatest"]["ln_ratio"] >= r["sampling"]["greatest"]["value"] - tol
    for sense in optimum.SENSES:
        p = r[sense]
        assert abs(p["d_change_ns"]) < 1e-8
        assert all(p["shift_sigma"][a] == 0.0 for a in shifts.AXES if a not in optimum.PLANES[plane])
