"""The leaky corner of the user's chain (ucurve.rsm.chain_opt) on surfaces and chain measurements made
by the test (no simulation): the path delay surfaces recover known quadratics, a garbled or missing
point is refused, a shift outside the model domain is refused, the chain's states are matched to the
surfaces' states, and the least and the greatest hold against the test's own search, in both orders."""
import math

import numpy as np
import pytest

from ucurve import spec
from ucurve.rsm import chain_opt
from ucurve.rsm import fit as rsm
from ucurve.rsm import grid, surfaces
from ucurve.sim import shifts

SIG = shifts.Sigmas.from_spec(0.9247, 0.6481)
L_UM = spec.load()["grid"]["drawn_l_um"]

# made-up path delay quadratics (ns, design order of four variables), every term different
CR = [0.0, 0.31, 0.05, 0.42, 0.03, 0.20, -0.05, 0.02, 0.01, 0.15, 0.03, 0.012, 0.11, 0.021, 0.07]
CF = [0.0, 0.07, 0.36, 0.04, 0.39, 0.14, 0.03, -0.02, 0.015, 0.18, 0.022, 0.017, 0.09, 0.013, 0.05]
# made-up leakage quadratics of ln(P1/P0) of two states
C1 = [0.0, -20.0, -15.0, -3.0, -4.0, 30.0, 12.0, 2.0, 1.5, 25.0, 1.0, 2.5, 8.0, 1.2, 9.0]
C2 = [0.0, -9.0, -24.0, -5.0, -2.0, 14.0, 20.0, 1.0, 2.5, 12.0, 3.0, 1.5, 5.0, 2.2, 4.0]


def _q(coef, x):
    return float(rsm.design(np.array([x]))[0] @ np.asarray(coef))


def _xl(pts):
    return [rsm.variables(p, SIG, "leak", L_UM) for p in pts]


def _cs(pts=None, r0=0.30, f0=0.25):
    pts = grid.grid_points() if pts is None else pts
    return {"format": "ucurve chain_shifts 1",
            "points": [{"shift": dict(p), "rise": {"path_ns": r0 + _q(CR, x)}, "fall": {"path_ns": f0 + _q(CF, x)}}
                       for p, x in zip(pts, _xl(pts))]}


def _cell_grid(cell, states):
    """A grid of one cell with one arc and the given states {when: (nominal W, ln-ratio coefficients)}."""
    pts = grid.grid_points()
    xl = _xl(pts)
    leak = {}
    for w, (k, c) in states.items():
        tot = [k * math.exp(_q(c, x)) for x in xl]
        leak[w] = {"total": tot, "parts": {"X0.channel": tot}}
    d = [0.1 + 0.01 * x[0] for x in xl]
    return {"cell": cell, "temperature": 125.0, "slew": 0.05, "load": 0.003, "points": pts,
            "indices": grid.grid_indices(), "arcs": {"A->Y": {e: list(d) for e in grid.ENTRIES}}, "leakage": leak}


@pytest.fixture(scope="module")
def surf():
    cells = {"inv_8": surfaces.fit_cell(_cell_grid("inv_8", {"!A": (1e-9, C1), "A": (4e-9, C2)}), SIG),
             "buf_1": surfaces.fit_cell(_cell_grid("buf_1", {"!A": (2e-10, C2), "A": (3e-10, C1)}), SIG)}
    return {"format": "ucurve surfaces 3", "variables": rsm.VAR_NAMES,
            "sigmas": {"vth_p": SIG.vth_p, "vth_n": SIG.vth_n, "vth_frac": SIG.vth_frac, "l_frac": SIG.l_frac},
            "drawn_l_um": L_UM, "run": {"command": "tests/rsm/test_chain_opt.py"}, "cells": cells}


# the chain inv_8 -> buf_1: input 0 puts inv_8 in !A and buf_1 in A, input 1 the reverse
STATES = {0: [("inv_8", {"A": 0}), ("buf_1", {"A": 1})], 1: [("inv_8", {"A": 1}), ("buf_1", {"A": 0})]}


def test_path_delay_surfaces_recover_the_quadratics():
    f = chain_opt.fit_chain_delay(_cs(), SIG, L_UM)
    assert f["n_points"] == len(grid.grid_points())
    assert [f[e]["chosen"] for e in ("rise", "fall", "mean")] == ["difference"] * 3
    assert f["rise"]["nominal_ns"] == pytest.approx(0.30) and f["fall"]["nominal_ns"] == pytest.approx(0.25)
    assert np.allclose(f["rise"]["coef"], CR, atol=1e-9)
    assert np.allclose(f["fall"]["coef"], CF, atol=1e-9)
    assert np.allclose(f["mean"]["coef"], 0.5 * (np.array(CR) + np.array(CF)), atol=1e-9)
    for e in ("rise", "fall", "mean"):
        assert f[e]["worst_grid_ns"] < 1e-9
    # off the grid's levels on every axis: the surface gives the quadratic there
    sh = {"dvth_p": 0.4, "dvth_n": -2.2, "dl_p": 2.6, "dl_n": -0.7}
    x = rsm.variables(sh, SIG, "leak", L_UM)
    assert chain_opt.delay_at(f, "rise", sh, SIG, L_UM) == pytest.approx(0.30 + _q(CR, x), abs=1e-9)
    assert chain_opt.delay_at(f, "fall", sh, SIG, L_UM) == pytest.approx(0.25 + _q(CF, x), abs=1e-9)


def test_a_path_delay_whose_ln_ratio_is_the_quadratic_chooses_the_ln_ratio():
    """Delays made as nominal x exp(quadratic): the cross-validation on the points chooses the ln
    ratio for both edges, which recovers the quadratic, and the surface gives those delays off the
    grid's levels."""
    pts = grid.grid_points()
    cs = {"points": [{"shift": dict(p), "rise": {"path_ns": 0.30 * math.exp(_q(CR, x))},
                      "fall": {"path_ns": 0.25 * math.exp(_q(CF, x))}} for p, x in zip(pts, _xl(pts))]}
    f = chain_opt.fit_chain_delay(cs, SIG, L_UM)
    assert f["rise"]["chosen"] == "ln_ratio" and f["fall"]["chosen"] == "ln_ratio"
    assert np.allclose(f["rise"]["coef"], CR, atol=1e-9) and np.allclose(f["fall"]["coef"], CF, atol=1e-9)
    assert f["rise"]["candidates"]["difference"]["cv_worst_over_limit"] > f["rise"]["cv_worst_over_limit"]
    sh = {"dvth_p": -1.7, "dvth_n": 2.4, "dl_p": 0.4, "dl_n": 1.3}
    x = rsm.variables(sh, SIG, "leak", L_UM)
    assert chain_opt.delay_at(f, "fall", sh, SIG, L_UM) == pytest.approx(0.25 * math.exp(_q(CF, x)), rel=1e-9)
    # the mean of two ln-ratio quadratics is no ln-ratio quadratic: fitted, not recovered, within 1e-4
    assert abs(f["mean"]["coef"][0]) < 1e-4


def _garble_value(v):
    def g(cs):
        cs["points"][17]["rise"]["path_ns"] = v
    return g


@pytest.mark.parametrize("garble", [
    _garble_value(float("nan")), _garble_value(float("inf")), _garble_value(-0.3), _garble_value(0.0),
    _garble_value("0.3"), _garble_value(None),
    lambda cs: cs["points"][5].pop("fall"),
    lambda cs: cs["points"][5]["shift"].pop("dl_n"),
    lambda cs: cs["points"].pop(40),
    lambda cs: cs["points"].append(dict(cs["points"][3])),
    lambda cs: cs["points"][40]["shift"].update(dvth_p=0.5),
    lambda cs: cs.update(points=[]),
], ids=["nan", "inf", "negative", "zero", "text", "none", "no fall edge", "no axis", "missing point",
        "repeated point", "off-grid point", "no points"])
def test_a_garbled_or_missing_point_is_refused(garble):
    cs = _cs()
    garble(cs)
    with pytest.raises(chain_opt.ChainOptError):
        chain_opt.fit_chain_delay(cs, SIG, L_UM)


def test_a_shift_outside_the_domain_is_refused():
    f = chain_opt.fit_chain_delay(_cs(), SIG, L_UM)
    for sh in ({"dvth_p": 0, "dvth_n": 0, "dl_p": -0.01, "dl_n": 0}, {"dvth_p": 3.01, "dvth_n": 0, "dl_p": 0, "dl_n": 0}):
        with pytest.raises(shifts.DomainError):
            chain_opt.delay_at(f, "mean", sh, SIG, L_UM)


def test_state_key_matches_exactly_one_state():
    leak = {"!A&!B": 0, "!A&B": 0, "A&!B": 0, "A&B": 0}
    assert chain_opt.state_key(leak, {"A": 1, "B": 0}, "c") == "A&!B"
    assert chain_opt.state_key(leak, {"A": 0, "B": 1}, "c") == "!A&B"
    with pytest.raises(chain_opt.ChainOptError):
        chain_opt.state_key({"!A&!B": 0, "A&B": 0}, {"A": 1, "B": 0}, "c")        # none matches
    with pytest.raises(chain_opt.ChainOptError):
        chain_opt.state_key({"A": 0, "A&!B": 0}, {"A": 1, "B": 0}, "c")           # two match
    with pytest.raises(chain_opt.ChainOptError):
        chain_opt.state_key(leak, {"A": 1}, "c")                                   # B not set


def _search(surf, dfit, n=400_000, seed=7):
    """The test's own search: points drawn in the domain, each moved onto T(x) = T(0) along dvth_n by
    bisection where the constraint changes sign on that axis, and the chain leakage summed there from
    the states' own surfaces (ucurve.rsm.surfaces.estimate_all, one cell at a time)."""
    rng = np.random.default_rng(seed)
    dom = shifts.domain()
    best = {"least": math.inf, "greatest": -math.inf}
    l0 = None
    count = 0
    for _ in range(n // 1000):
        if count >= 60:
            break
        p = {a: float(rng.uniform(*dom[a])) for a in shifts.AXES}
        t0 = dfit["mean"]["nominal_ns"]

        def g(v):
            return chain_opt.delay_at(dfit, "mean", dict(p, dvth_n=v), SIG, L_UM) - t0
        lo, hi = dom["dvth_n"]
        if g(lo) * g(hi) > 0:
            continue
        a, b = lo, hi
        for _ in range(60):
            m = 0.5 * (a + b)
            if g(a) * g(m) <= 0:
                b = m
            else:
                a = m
        sh = dict(p, dvth_n=0.5 * (a + b))
        tot = 0.0
        for v in STATES:
            for cell, vals in STATES[v]:
                key = chain_opt.state_key(surf["cells"][cell]["leakage"], vals, cell)
                f = surf["cells"][cell]["leakage"][key]
                tot += 0.5 * surfaces.estimate_all(surf, cell, sh)["leakage_models"][key][f["chosen"]]
        if l0 is None:
            l0 = 0.0
            for v in STATES:
                for cell, vals in STATES[v]:
                    key = chain_opt.state_key(surf["cells"][cell]["leakage"], vals, cell)
                    f = surf["cells"][cell]["leakage"][key]
                    l0 += 0.5 * surfaces.estimate_all(surf, cell, shifts.zero())["leakage_models"][key][f["chosen"]]
        r = math.log(tot / l0)
        best["least"] = min(best["least"], r)
        best["greatest"] = max(best["greatest"], r)
        count += 1
    assert count >= 30
    return best


def test_least_and_greatest_hold_against_the_tests_own_search(surf):
    dfit = chain_opt.fit_chain_delay(_cs(), SIG, L_UM)
    sol = chain_opt.solve_chain(surf, dfit, STATES)
    assert sol["least"]["ln_ratio"] < sol["greatest"]["ln_ratio"]
    own = _search(surf, dfit)
    assert sol["least"]["ln_ratio"] <= own["least"] + 1e-6
    assert sol["greatest"]["ln_ratio"] >= own["greatest"] - 1e-6
    for sense in ("least", "greatest"):
        r = sol[sense]
        assert abs(r["delay_change_ns"]["mean"]) < 1e-6                 # on the constraint
        # the chain's leakage is the mean of the two inputs' sums, each the sum of its stages
        tot = np.mean([r["per_input"][v]["leak_W"] for v in ("0", "1")])
        tot0 = np.mean([r["per_input"][v]["nominal_W"] for v in ("0", "1")])
        assert math.log(tot / tot0) == pytest.approx(r["ln_ratio"], abs=1e-9)
        for v in ("0", "1"):
            assert r["per_input"][v]["leak_W"] == pytest.approx(sum(s["leak_W"] for s in r["per_input"][v]["stages"]))
        assert shifts.check(r["shift_sigma"]) == r["shift_sigma"]
    rows = chain_opt.sampling_rows(sol)
    assert [r["group"] for r in rows] == ["chain least", "chain greatest"]
    from ucurve import gates
    assert gates.sampling_verdict(rows)["ok"]


def test_least_and_greatest_in_both_orders_of_the_inputs_and_stages(surf):
    """The chain's inputs swapped, and the stages of each input listed in the other order: the same
    least and greatest, at the same shifts; the least lies below the greatest."""
    dfit = chain_opt.fit_chain_delay(_cs(), SIG, L_UM)
    a = chain_opt.solve_chain(surf, dfit, STATES)
    b = chain_opt.solve_chain(surf, dfit, {0: STATES[1][::-1], 1: STATES[0][::-1]})
    for sense in ("least", "greatest"):
        assert b[sense]["ln_ratio"] == pytest.approx(a[sense]["ln_ratio"], abs=1e-9)
        for ax in shifts.AXES:
            assert b[sense]["shift_sigma"][ax] == pytest.approx(a[sense]["shift_sigma"][ax], abs=1e-6)
    assert a["least"]["ln_ratio"] < 0 < a["greatest"]["ln_ratio"]


def test_unequal_states_weigh_by_their_own_leakage(surf):
    """One state 4 times as leaky as the other: the chain's leakage at a shift is the weighted sum,
    so swapping which state each input puts inv_8 in changes nothing only when the other stage is
    swapped too; the nominal sums differ between the inputs (4e-9 + 2e-10 against 1e-9 + 3e-10)."""
    dfit = chain_opt.fit_chain_delay(_cs(), SIG, L_UM)
    sol = chain_opt.solve_chain(surf, dfit, STATES)
    n0 = sol["greatest"]["per_input"]["0"]["nominal_W"]
    n1 = sol["greatest"]["per_input"]["1"]["nominal_W"]
    assert n0 == pytest.approx(1e-9 + 3e-10, rel=0.05) and n1 == pytest.approx(4e-9 + 2e-10, rel=0.05)
