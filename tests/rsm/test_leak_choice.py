"""The leakage surfaces' terms and choice (ucurve.rsm.fit.TERMS, ucurve.rsm.surfaces.level_folds and
the cross-validation score of fit_cell) on the real grid's indices and on inputs made by the test
(no simulation): the folds leave out whole levels so that each left-out point lies between training
levels, the surfaces of the three kinds of terms have the columns they name, a parts model of mixed
terms sums each part's own prediction, and the choice takes the lowest mean of the folds' worst
errors, not the lowest worst fold."""
import math

import numpy as np
import pytest

from ucurve import spec
from ucurve.rsm import fit as rsm, grid, surfaces
from ucurve.sim import shifts

SIG = shifts.Sigmas.from_spec(0.9247, 0.6481)
L_UM = spec.load()["grid"]["drawn_l_um"]
LEAK_NAMES = rsm.VAR_NAMES["leak"]


def _training_indices():
    return [i for i in grid.grid_indices() if not grid.held_out(i)]


# ------------------------------------------------------------------------ level folds

def test_level_folds_leave_out_whole_levels_between_training_levels():
    """On the training points of the real grid (500 of 625): one fold per axis and level index of
    spec.toml [grid] leak_cv_level_indices (8), each holding exactly the training points with that
    axis at that level; the other training points hold every other level of that axis, the levels
    on both sides of the left-out one among them."""
    tr = _training_indices()
    idx = np.array(tr)
    lvs = spec.load()["grid"]["leak_cv_level_indices"]
    assert lvs == [1, 3]
    masks = surfaces.level_folds(tr)
    assert len(masks) == len(shifts.AXES) * len(lvs) == 8
    k = 0
    for a in range(len(shifts.AXES)):
        levels = set(idx[:, a].tolist())
        assert levels == {0, 1, 2, 3, 4}
        for lv in lvs:
            m = masks[k]
            k += 1
            assert m.dtype == bool and m.shape == (len(tr),)
            # the fold is every training point with axis a at level lv, and nothing else
            assert np.array_equal(m, idx[:, a] == lv)
            assert 0 < int(m.sum()) < len(tr)
            # the fold's training points: every level of axis a but lv, so lv - 1 and lv + 1 are there
            train_levels = set(idx[~m, a].tolist())
            assert train_levels == levels - {lv}
            assert min(train_levels) < lv < max(train_levels)
            assert {lv - 1, lv + 1} <= train_levels
            # and each left-out point has a training point below and above it on its own axis
            assert all(idx[~m, a].min() < p[a] < idx[~m, a].max() for p in idx[m])


@pytest.mark.parametrize("bad", [[0, 3], [1, 4], [1, 9], [-1, 2]])
def test_level_folds_refuse_an_end_level(monkeypatch, bad):
    """A listed level at an end of an axis (index 0, the last, or beyond) has no training level on
    one side: refused (SpecError) by name, not a fold that extrapolates."""
    monkeypatch.setitem(spec.load()["grid"], "leak_cv_level_indices", bad)
    with pytest.raises(spec.SpecError, match="leak_cv_level_indices"):
        surfaces.level_folds(_training_indices())


def test_level_folds_refuse_points_without_four_indices():
    with pytest.raises(ValueError, match="one index per axis"):
        surfaces.level_folds([(1, 2, 3)] * 5)


# ------------------------------------------------------------------------ terms

def test_design_columns_and_names_of_each_terms():
    """equation (1): 15 columns; with the cubes of the two threshold shifts 17; with their cubes
    and fourth powers 19; the extra columns are those powers of x1 = dVthP and x2 = dVthN, and
    term_names names them in the same order."""
    rng = np.random.default_rng(7)
    X = rng.normal(size=(6, 4))
    want = {"eq1": 15, "eq1+vth3": 17, "eq1+vth34": 19}
    assert set(rsm.TERMS) == set(want)
    base = rsm.design(X)
    for t, n in want.items():
        A = rsm.design(X, t)
        names = rsm.term_names(LEAK_NAMES, t)
        assert A.shape == (6, n) and len(names) == n, t
        assert np.array_equal(A[:, :15], base) and names[:15] == rsm.term_names(LEAK_NAMES)
    A = rsm.design(X, "eq1+vth34")
    assert np.allclose(A[:, 15:], np.column_stack([X[:, 0] ** 3, X[:, 1] ** 3, X[:, 0] ** 4, X[:, 1] ** 4]))
    assert rsm.term_names(LEAK_NAMES, "eq1+vth3")[15:] == ["dVthP^3", "dVthN^3"]
    assert rsm.term_names(LEAK_NAMES, "eq1+vth34")[15:] == ["dVthP^3", "dVthN^3", "dVthP^4", "dVthN^4"]


@pytest.mark.parametrize("call", [
    lambda X: rsm.design(X, "eq2"),
    lambda X: rsm.term_names(LEAK_NAMES, "eq1+vth5"),
    lambda X: rsm.fit(X, X[:, 0], terms="cubic"),
    lambda X: rsm.predict([0.0] * 15, X, "quadratic"),
])
def test_unknown_terms_are_refused(call):
    X = np.random.default_rng(3).normal(size=(30, 4))
    with pytest.raises(ValueError, match="unknown surface terms"):
        call(X)


def test_quartic_threshold_terms_follow_what_the_quadratic_cannot():
    """On the real grid's leakage variables, a part whose ln is a quadratic plus x1^3 and x2^4: the
    "eq1+vth34" fit of fit_parts is exact (the five levels of an axis determine a quartic), the
    equation-(1) fit is not; each part records its terms and as many coefficients as they name."""
    pts = grid.grid_points()
    X = np.array([rsm.variables(p, SIG, "leak", L_UM) for p in pts])
    q = rsm.design(X) @ np.array([0.0, -20.0, -25.0, -3.0, -4.0, 10.0, 0, 0, 0, 5.0, 0, 0, 0, 0, 0])
    ln = q + 300.0 * X[:, 0] ** 3 + 2000.0 * X[:, 1] ** 4
    c = surfaces.nominal_index(pts)
    part = 1e-10 * np.exp(ln)
    for terms, exact in (("eq1", False), ("eq1+vth3", False), ("eq1+vth34", True)):
        P = rsm.fit_parts(X, {"X0.channel": part}, {"X0.channel": float(part[c])}, part, terms=terms)
        assert [p["terms"] for p in P] == [terms]
        assert len(P[0]["coef"]) == rsm.design(X[:1], terms).shape[1]
        worst = surfaces.worst_ln(rsm.predict_parts(P, X), part)
        assert (worst < 1e-6) is exact, (terms, worst)


def test_predict_parts_of_mixed_terms_is_the_sum_of_each_parts_own():
    """Three parts, one of each kind of terms (and one mode other than ln): predict_parts is the sum
    of each part's prediction by its own terms, in either order of the parts."""
    rng = np.random.default_rng(11)
    X = rng.uniform(-0.3, 0.3, size=(9, 4))
    parts = []
    for k, t in enumerate(("eq1", "eq1+vth3", "eq1+vth34")):
        n = rsm.design(X[:1], t).shape[1]
        parts.append({"name": f"X{k}.channel", "mode": "ln", "terms": t, "p0": 1e-10 * (k + 1),
                      "coef": (0.5 * rng.normal(size=n)).tolist()})
    parts.append({"name": "X9.lin", "mode": "linear", "terms": "eq1+vth3", "p0": 0.0,
                  "coef": (1e-12 * rng.normal(size=17)).tolist()})
    want = sum(p["p0"] * np.exp(rsm.predict(p["coef"], X, p["terms"])) for p in parts[:3]) \
        + rsm.predict(parts[3]["coef"], X, "eq1+vth3")
    for order in (parts, parts[::-1]):
        assert np.allclose(rsm.predict_parts(order, X), want, rtol=1e-12, atol=0)
    # each part alone
    for p in parts[:3]:
        assert np.allclose(rsm.predict_parts([p], X), p["p0"] * np.exp(rsm.predict(p["coef"], X, p["terms"])),
                           rtol=1e-12, atol=0)


def test_a_part_without_its_terms_is_refused():
    """A parts record without "terms" (a surfaces file of the previous format) is not read as
    equation (1) silently."""
    X = np.zeros((2, 4))
    with pytest.raises(KeyError):
        rsm.predict_parts([{"name": "X0.channel", "mode": "ln", "p0": 1e-10, "coef": [0.0] * 15}], X)


# ------------------------------------------------------------------------ the choice

def _one_state_grid():
    """One cell, one state (two exp-quadratic parts), no arcs: the leakage fit alone."""
    pts = grid.grid_points()
    xl = [np.array(rsm.variables(p, SIG, "leak", L_UM)) for p in pts]
    a = [1e-10 * math.exp(-20 * x[0] + 4 * x[0] ** 2 - 3 * x[2]) for x in xl]
    b = [3e-11 * math.exp(-25 * x[1] - 4 * x[3]) for x in xl]
    return {"cell": "inv_8", "temperature": 125.0, "slew": 0.05, "load": 0.003, "points": pts,
            "indices": grid.grid_indices(), "arcs": {},
            "leakage": {"!A": {"total": [u + v for u, v in zip(a, b)],
                               "parts": {"X0.channel": a, "X1.channel": b}}}}


def _planted_fit(monkeypatch, g, planted, final=0.01):
    """Replace surfaces._leak_fit by one whose prediction is the grid's own total times
    exp(planted[candidate][fold]) on each cross-validation fold (the fold told by the training
    points it is given) and times exp(final) when fitted on every training point."""
    pts = g["points"]
    Xl = np.array([rsm.variables(p, SIG, "leak", L_UM) for p in pts])
    truth = {tuple(x): t for x, t in zip(Xl, g["leakage"]["!A"]["total"])}
    idx = [tuple(i) for i in g["indices"]]
    tr = np.array([not grid.held_out(i) for i in idx])
    Xt = Xl[tr]
    fold_of = {frozenset(map(tuple, Xt[~m])): k for k, m in enumerate(surfaces.level_folds(
        [i for i, t in zip(idx, tr) if t]))}
    assert len(fold_of) == 8
    name_of = {v: k for k, v in surfaces.LEAK_CANDIDATES.items()}

    def fake(model, crit, terms, X, tot, parts, p0, c_val):
        name = name_of[(model, crit, terms)]
        k = fold_of.get(frozenset(map(tuple, X)))
        e = final if k is None else planted[name][k]
        return {"coef": [], "r2": 1.0, "adj_r2": 1.0}, \
            (lambda Z, e=e: np.array([truth[tuple(z)] for z in Z]) * math.exp(e))
    monkeypatch.setattr(surfaces, "_leak_fit", fake)


@pytest.mark.parametrize("spiky,flat", [("paper", "parts"), ("parts", "paper"), ("parts_vth34", "paper_minimax")])
def test_choice_takes_the_lowest_mean_of_the_folds_worst(monkeypatch, spiky, flat):
    """Two candidates whose scores disagree: one misses a single fold by 0.40 ln and the other
    seven by 0.02 (worst fold 0.40, mean 0.0675), the other misses every fold by 0.09 (worst and
    mean 0.09); the rest 0.5 everywhere.  The worst fold would choose the flat one; the score is the
    mean, so the spiky one is chosen, whichever comes first in LEAK_CANDIDATES.  Each candidate
    records its eight folds' figures, their mean (cv_score_ln) and their largest (cv_worst_ln)."""
    g = _one_state_grid()
    planted = {k: [0.5] * 8 for k in surfaces.LEAK_CANDIDATES}
    planted[spiky] = [0.02] * 7 + [0.40]
    planted[flat] = [0.09] * 8
    _planted_fit(monkeypatch, g, planted)
    f = surfaces.fit_cell(g, SIG)["leakage"]["!A"]
    cd = f["candidates"]
    for k, want in planted.items():
        assert cd[k]["cv_fold_worst_ln"] == pytest.approx(want, abs=1e-12)
        assert cd[k]["cv_score_ln"] == pytest.approx(float(np.mean(want)), abs=1e-12)
        assert cd[k]["cv_worst_ln"] == pytest.approx(max(want), abs=1e-12)
    assert cd[flat]["cv_worst_ln"] < cd[spiky]["cv_worst_ln"]
    assert cd[spiky]["cv_score_ln"] < cd[flat]["cv_score_ln"]
    assert f["chosen"] == spiky
    assert f["heldout_worst_ln"] == pytest.approx(0.01, abs=1e-12) and f["use"] == spiky


def test_choice_on_a_tie_of_the_mean_takes_the_first_in_order(monkeypatch):
    """Equal means (and unequal worst folds): the first candidate in LEAK_CANDIDATES order wins."""
    g = _one_state_grid()
    order = list(surfaces.LEAK_CANDIDATES)
    planted = {k: [0.5] * 8 for k in order}
    planted[order[1]] = [0.05] * 8
    planted[order[4]] = [0.0] * 4 + [0.1] * 4
    _planted_fit(monkeypatch, g, planted)
    f = surfaces.fit_cell(g, SIG)["leakage"]["!A"]
    assert f["candidates"][order[1]]["cv_score_ln"] == pytest.approx(f["candidates"][order[4]]["cv_score_ln"])
    assert f["chosen"] == order[1]


@pytest.mark.parametrize("small,big", [(0.03, 0.3), (0.3, 0.03)])
def test_worst_ln_is_the_larger_of_unequal_errors_in_either_order(small, big):
    """Two points off by unequal factors, above and below, in both orders: worst_ln is the larger
    |ln error| wherever it stands."""
    meas = [2.0, 5.0]
    for a, b in ((small, big), (big, small)):
        for sa, sb in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
            pred = [meas[0] * math.exp(sa * a), meas[1] * math.exp(sb * b)]
            assert surfaces.worst_ln(pred, meas) == pytest.approx(max(a, b), rel=1e-12)
            assert surfaces.worst_ln(pred[::-1], meas[::-1]) == pytest.approx(max(a, b), rel=1e-12)
    assert surfaces.worst_ln([1.0, 0.0], [1.0, 1.0]) == math.inf
    with pytest.raises(ValueError):
        surfaces.worst_ln([1.0], [1.0, 2.0])


def test_leak_values_and_leak_many_are_the_candidates_at_each_shift():
    """leak_values (every shift at once) agrees with leak_at one shift at a time for a paper and a
    parts candidate of every kind of terms; leak_many gives {state: {candidate: [W per shift]}} and
    refuses a shift outside the model domain."""
    g = _one_state_grid()
    c = surfaces.fit_cell(g, SIG)
    surf = {"sigmas": {"vth_p": SIG.vth_p, "vth_n": SIG.vth_n, "vth_frac": SIG.vth_frac, "l_frac": SIG.l_frac},
            "drawn_l_um": L_UM, "cells": {"inv_8": c}}
    shs = [{"dvth_p": 1.3, "dvth_n": -2.2, "dl_p": 0.4, "dl_n": 1.7}, {"dvth_p": -2.6, "dvth_n": 0.5, "dl_p": 2.9, "dl_n": -0.3}]
    many = surfaces.leak_many(surf, "inv_8", shs)
    f = c["leakage"]["!A"]
    assert list(many) == ["!A"] and set(many["!A"]) == set(surfaces.LEAK_CANDIDATES)
    xl = np.array([rsm.variables(s, SIG, "leak", L_UM) for s in shs])
    for name in surfaces.LEAK_CANDIDATES:
        vals = surfaces.leak_values(f, name, xl)
        assert vals.shape == (2,)
        for j in range(2):
            assert many["!A"][name][j] == pytest.approx(surfaces.leak_at(f, name, xl[j:j + 1]), rel=1e-12)
            assert vals[j] == pytest.approx(many["!A"][name][j], rel=1e-12)
    lo = shifts.domain()["dl_p"][0]
    with pytest.raises(shifts.DomainError):
        surfaces.leak_many(surf, "inv_8", shs + [{"dl_p": lo - 0.01}])
    with pytest.raises(KeyError):
        surfaces.leak_many(surf, "xor2_1", shs)
