"""The surfaces' choice rules on grids made by the test (this project's own inputs, no simulation):
the delay response and the leakage model are chosen on training points alone, the held-out figure is
the chosen model's, untouched, and the choice takes the lower score in either order."""
import itertools
import math

import numpy as np
import pytest

from ucurve import spec
from ucurve.rsm import grid, fit as rsm, surfaces
from ucurve.sim import shifts

SIG = shifts.Sigmas.from_spec(0.9247, 0.6481)
L_UM = spec.load()["grid"]["drawn_l_um"]
BOUND = spec.load()["bounds"]["leak_ln"]


def _grid(delay_fn, leak_parts_fn):
    """A grid file of one cell: one arc with the four entries from delay_fn(xd) (ns) and one state
    whose parts are leak_parts_fn(xl) -> {part: W}."""
    pts = grid.grid_points()
    xd = [rsm.variables(p, SIG, "delay", L_UM) for p in pts]
    xl = [rsm.variables(p, SIG, "leak", L_UM) for p in pts]
    d = [delay_fn(np.array(x)) for x in xd]
    parts = [leak_parts_fn(np.array(x)) for x in xl]
    names = list(parts[0])
    return {"cell": "inv_8", "temperature": 125.0, "slew": 0.05, "load": 0.003, "points": pts,
            "indices": grid.grid_indices(),
            "arcs": {"A->Y": {e: [v * (1 + 0.1 * k) for v in d] for k, e in enumerate(grid.ENTRIES)}},
            "leakage": {"!A": {"total": [sum(p.values()) for p in parts],
                               "parts": {n: [p[n] for p in parts] for n in names}}}}


def _quad(x, c):
    """A quadratic of the four variables with made-up coefficients c (15 terms)."""
    return float(rsm.design(np.array([x]))[0] @ np.asarray(c))


C1 = [0.0, 1.5, -0.8, 0.3, 0.2, 2.0, 0.5, 0.1, 0.0, -1.0, 0.2, 0.0, 0.1, 0.0, 0.05]
C2 = [0.0, -9.0, 2.0, -1.0, 0.5, 4.0, 1.0, 0.0, 0.2, 3.0, 0.0, 0.1, 0.0, 0.3, 0.0]
C3 = [0.0, 1.0, -12.0, 0.2, -2.0, 0.5, 0.0, 1.0, 0.0, 6.0, 0.1, 0.0, 0.0, 0.2, 0.4]


def _ln_exact(x):      # ln(T/T0) exactly quadratic: the ln-ratio response is exact
    return 0.1 * math.exp(_quad(x - np.array([0, 0, 1, 1]), C1))


def _diff_exact(x):    # T - T0 exactly quadratic: the difference response is exact
    return 0.1 + 0.05 * _quad(x - np.array([0, 0, 1, 1]), C1)


def _parts_exact(x):   # two parts, each exp(quadratic): the parts model is exact, their sum is not
    return {"X0.channel": 1e-10 * math.exp(_quad(x, C2)), "X1.channel": 3e-11 * math.exp(_quad(x, C3))}


def _paper_exact(x):   # the total exp(quadratic), split by a sigmoid: the paper's model is exact
    tot = 1e-10 * math.exp(_quad(x, C2))
    s = 1.0 / (1.0 + math.exp(-40.0 * x[0]))
    return {"X0.channel": tot * s, "X1.channel": tot * (1 - s)}


@pytest.mark.parametrize("fn,want", [(_ln_exact, "ln_ratio"), (_diff_exact, "difference")])
def test_delay_response_chosen_on_the_grid(fn, want):
    c = surfaces.fit_cell(_grid(fn, _parts_exact), SIG)
    other = "difference" if want == "ln_ratio" else "ln_ratio"
    for e, f in c["delay"]["A->Y"].items():
        cd = f["candidates"]
        assert set(cd) == set(surfaces.DELAY_CANDIDATES)
        assert cd[f["chosen"]]["response"] == want, (e, {k: v["cv_worst_over_limit"] for k, v in cd.items()})
        for crit in ("", "_minimax"):
            assert cd[want + crit]["cv_worst_over_limit"] < 1e-3 < cd[other + crit]["cv_worst_over_limit"]
        assert cd[want]["adj_r2"] > cd[other]["adj_r2"]
        # the estimate plays the chosen candidate back
        surf = {"sigmas": {"vth_p": SIG.vth_p, "vth_n": SIG.vth_n, "vth_frac": SIG.vth_frac, "l_frac": SIG.l_frac},
                "drawn_l_um": L_UM, "cells": {"inv_8": c}}
        sh = {"dvth_p": 1.3, "dvth_n": -2.2, "dl_p": 0.4, "dl_n": 1.7}
        k = grid.ENTRIES.index(e)
        truth = fn(np.array(rsm.variables(sh, SIG, "delay", L_UM))) * (1 + 0.1 * k)
        assert surfaces.estimate(surf, "inv_8", sh)["delay"]["A->Y"][e] == pytest.approx(truth, rel=1e-6)


@pytest.mark.parametrize("fn,want", [(_parts_exact, "parts"), (_paper_exact, "paper")])
def test_leakage_model_chosen_on_training_points(fn, want):
    g = _grid(_diff_exact, fn)
    c = surfaces.fit_cell(g, SIG)
    f = c["leakage"]["!A"]
    cd = f["candidates"]
    assert set(cd) == set(surfaces.LEAK_CANDIDATES)
    assert cd[f["chosen"]]["model"] == want
    # every candidate records its terms and the folds' figures: eight folds, the score their mean
    for k, (model, crit, terms) in surfaces.LEAK_CANDIDATES.items():
        v = cd[k]
        assert (v["model"], v["criterion"], v["terms"]) == (model, crit, terms)
        assert len(v["cv_fold_worst_ln"]) == 8
        assert v["cv_score_ln"] == pytest.approx(float(np.mean(v["cv_fold_worst_ln"])))
        assert v["cv_worst_ln"] == max(v["cv_fold_worst_ln"])
        if model == "parts":
            assert {p["terms"] for p in v["parts"]} == {terms}
    assert cd[f["chosen"]]["cv_score_ln"] == min(v["cv_score_ln"] for v in cd.values())
    assert f["heldout_worst_ln"] == cd[f["chosen"]]["heldout_worst_ln"] < 1e-3
    assert f["use"] == f["chosen"]
    # held-out points changed by a factor of 2: the choice stays, the figure follows them untouched
    ho = [grid.held_out(i) for i in g["indices"]]
    g2 = _grid(_diff_exact, fn)
    for st in g2["leakage"].values():
        st["total"] = [v * 2 if h else v for v, h in zip(st["total"], ho)]
        for k, vals in st["parts"].items():
            st["parts"][k] = [v * 2 if h else v for v, h in zip(vals, ho)]
    f2 = surfaces.fit_cell(g2, SIG)["leakage"]["!A"]
    assert f2["chosen"] == f["chosen"]
    for k in cd:
        assert f2["candidates"][k]["cv_score_ln"] == pytest.approx(cd[k]["cv_score_ln"], abs=1e-9)
        assert f2["candidates"][k]["cv_fold_worst_ln"] == pytest.approx(cd[k]["cv_fold_worst_ln"], abs=1e-9)
    assert f2["heldout_worst_ln"] == pytest.approx(math.log(2), rel=1e-3)
    assert f2["use"] is None, "a chosen model past the bound on the held-out points is not used"


def test_minimax_reaches_the_least_worst_error():
    """Lawson's iteration reaches the discrete minimax quadratic: on points a quadratic cannot follow,
    its worst error matches the exact minimax (by the alternation of every four points, computed
    here independently) within 0.1 %, and lies below the least-squares fit's."""
    x = np.linspace(-1, 1, 21)
    X = np.column_stack([x, 0 * x, 0 * x, 0 * x])
    y = np.abs(x) ** 3 + 0.3 * np.sin(5 * x)
    exact = 0.0
    for sub in itertools.combinations(range(len(x)), 4):
        xs, ys = x[list(sub)], y[list(sub)]
        A = np.column_stack([xs ** 0, xs, xs ** 2, (-1.0) ** np.arange(4)])
        exact = max(exact, abs(np.linalg.solve(A, ys)[-1]))
    worst = {}
    for crit in rsm.CRITERIA:
        f = rsm.fit(X, y, crit)
        worst[crit] = float(np.max(np.abs(rsm.predict(f["coef"], X) - y)))
    assert exact * (1 - 1e-9) <= worst["minimax"] <= exact * 1.001
    assert worst["least_squares"] > 1.05 * worst["minimax"]
    with pytest.raises(ValueError, match="criterion"):
        rsm.fit(X, y, "median")


def test_training_points_never_include_held_out_ones():
    g = _grid(_diff_exact, _parts_exact)
    c = surfaces.fit_cell(g, SIG)
    ho = sum(grid.held_out(i) for i in g["indices"])
    assert c["n_heldout"] == ho == 125 and c["n_training"] == 500
    tr_idx = [i for i in g["indices"] if not grid.held_out(i)]
    masks = surfaces.folds(tr_idx, rem_out=spec.load()["grid"]["holdout_rem"])
    assert len(masks) == 4 and sum(int(m.sum()) for m in masks) == 500
    assert all(not (m1 & m2).any() for a, m1 in enumerate(masks) for m2 in masks[a + 1:])


@pytest.mark.parametrize("scores,want", [({"paper": 0.2, "parts": 0.1}, "parts"), ({"paper": 0.1, "parts": 0.2}, "paper"),
                                         ({"paper": 0.1, "parts": 0.1}, "paper")])
def test_choose_takes_the_lower_score_in_either_order(scores, want):
    assert surfaces.choose(scores, ("paper", "parts")) == want
    # the other order of the keys: the lower score still wins; a tie goes to the first in order
    assert surfaces.choose(scores, ("parts", "paper")) == (want if scores["paper"] != scores["parts"] else "parts")


def test_estimate_refuses_a_shift_outside_the_domain():
    c = surfaces.fit_cell(_grid(_diff_exact, _parts_exact), SIG)
    surf = {"sigmas": {"vth_p": SIG.vth_p, "vth_n": SIG.vth_n, "vth_frac": SIG.vth_frac, "l_frac": SIG.l_frac},
            "drawn_l_um": L_UM, "cells": {"inv_8": c}}
    lo = shifts.domain()["dl_p"][0]
    with pytest.raises(shifts.DomainError, match="dl_p"):
        surfaces.estimate(surf, "inv_8", {"dl_p": lo - 1e-6})
    with pytest.raises(shifts.DomainError, match="dl_p"):
        surfaces.estimate_all(surf, "inv_8", {"dl_p": lo - 1e-6})
    assert surfaces.estimate(surf, "inv_8", {"dl_p": lo})["delay"]


def test_line_bounds_are_lower_bounds_of_every_fit():
    """The grid line bound (ucurve.rsm.surfaces.line_bounds) is zero for a quadratic and never above the
    worst grid error of an equation-(1) fit by either criterion (least squares, minimax)."""
    pts = grid.grid_points()
    X = np.array([rsm.variables(p, SIG, "leak", L_UM) for p in pts])
    y_quad = np.array([_quad(x, C2) for x in X])
    assert max(surfaces.line_bounds(pts, X, y_quad).values()) < 1e-9
    y = np.array([math.log(sum(_paper_exact(x).values()) + 5e-11 * math.exp(_quad(x, C3) ** 2 / 50)) for x in X])
    lb = surfaces.line_bounds(pts, X, y)
    assert max(lb.values()) > 1e-3
    for crit in rsm.CRITERIA:
        f = rsm.fit(X, y, crit)
        worst = float(np.max(np.abs(rsm.predict(f["coef"], X) - y)))
        assert max(lb.values()) <= worst * (1 + 1e-9), (crit, lb, worst)
    # weighted: the bound scales with 1/weight
    lb2 = surfaces.line_bounds(pts, X, y, np.full(len(y), 2.0))
    assert all(lb2[a] == pytest.approx(lb[a] / 2) for a in lb)


def test_line_minimax_is_the_largest_alternation_level():
    """Over five points the discrete minimax is the largest of the five four-point levels, not the
    least: it matches the minimax fit (Lawson) of the same points, in either order of the points."""
    x = np.array([-3.0, -1.0, 0.0, 1.0, 3.0])
    y = np.array([7.27, 2.67, 0.0, -2.79, -8.66]) + np.array([0.0, 0.4, -0.1, 0.0, 0.3])
    X = np.column_stack([x, 0 * x, 0 * x, 0 * x])
    f = rsm.fit(X, y, "minimax")
    lawson_worst = float(np.max(np.abs(rsm.predict(f["coef"], X) - y)))
    levels = []
    for sub in itertools.combinations(range(5), 4):
        s = list(sub)
        A = np.column_stack([x[s] ** 0, x[s], x[s] ** 2, (-1.0) ** np.arange(4)])
        levels.append(abs(np.linalg.solve(A, y[s])[-1]))
    assert max(levels) > 1.5 * min(levels), "the test needs subsets of unequal levels"
    for order in (list(range(5)), list(range(4, -1, -1))):
        assert surfaces.line_minimax(x[order], y[order]) == pytest.approx(lawson_worst, rel=1e-3)


def test_cv_score_is_the_worst_fold():
    """cv_delay: the worst error over the limit across every fold, not the least (a fold of points
    the others cannot predict makes the score)."""
    g = _grid(_diff_exact, _parts_exact)
    pts = g["points"]
    Xd = np.array([rsm.variables(p, SIG, "delay", L_UM) for p in pts])
    y = np.array(g["arcs"]["A->Y"]["cell_rise"])
    c = surfaces.nominal_index(pts)
    masks = surfaces.folds([tuple(i) for i in g["indices"]])
    bad = masks[3] & (np.arange(len(y)) % 7 == 0)
    y2 = y.copy()
    y2[bad] *= 1.3                   # only fold 3 holds points off the quadratic
    bounds = spec.load()["bounds"]
    per_fold = []
    for m in masks:
        f = rsm.fit(Xd[~m], y2[~m] - y2[c])
        pred = y2[c] + rsm.predict(f["coef"], Xd[m])
        lim = np.maximum(bounds["unseen_rel"] * np.abs(y2[m]), bounds["unseen_abs_ns"])
        per_fold.append(float(np.max(np.abs(pred - y2[m]) / lim)))
    score = surfaces.cv_delay(Xd, y2, float(y2[c]), "difference", "least_squares", masks, bounds)
    assert score == pytest.approx(max(per_fold)) and max(per_fold) > 2 * min(per_fold)


def test_joint_parts_fit_follows_the_total():
    """The joint fit of the parts (ucurve.rsm.fit.fit_parts_joint) starts from the separate fits and only
    lowers the sum of squares of ln(sum of parts / total); on a state whose total is exp(quadratic)
    but whose parts are not (a sigmoid split), it follows the total where the separate fits cannot,
    and a part below the activity floor keeps its separate fit."""
    g = _grid(_diff_exact, _paper_exact)
    pts = g["points"]
    X = np.array([rsm.variables(p, SIG, "leak", L_UM) for p in pts])
    L = g["leakage"]["!A"]
    tot = np.array(L["total"])
    c = surfaces.nominal_index(pts)
    parts = {k: np.array(v) for k, v in L["parts"].items()}
    parts["X9.gidl"] = tot * 1e-6 * np.exp(X[:, 0])            # never 1e-3 of the power: frozen
    p0 = {k: float(v[c]) for k, v in parts.items()}
    sep = rsm.fit_parts(X, parts, p0, tot)
    jnt = rsm.fit_parts_joint(X, parts, p0, tot + parts["X9.gidl"])
    tot2 = tot + parts["X9.gidl"]
    e_sep = np.log(rsm.predict_parts(sep, X) / tot2)
    e_jnt = np.log(rsm.predict_parts(jnt, X) / tot2)
    assert float(e_jnt @ e_jnt) <= float(e_sep @ e_sep)
    assert np.max(np.abs(e_jnt)) < 0.2 * np.max(np.abs(e_sep))
    frozen = {p["name"]: p["coef"] for p in sep}["X9.gidl"]
    assert {p["name"]: p["coef"] for p in jnt}["X9.gidl"] == pytest.approx(frozen)


def test_weighted_minimax_makes_the_largest_error_over_its_weight_least():
    """rsm.fit(..., 'minimax', weights=w) reaches the exact weighted discrete minimax of the points
    (ucurve.rsm.surfaces.line_minimax with the same weights) within 0.1 %, below the unweighted fit's
    worst error over the weights; the delay weights are the unseen-point limits (ln: over the delay)."""
    x = np.linspace(-1, 1, 21)
    X = np.column_stack([x, 0 * x, 0 * x, 0 * x])
    y = np.abs(x) ** 3 + 0.3 * np.sin(5 * x)
    w = 0.02 + 0.1 * (x > 0.3)
    exact = surfaces.line_minimax(x, y, w)
    fw = rsm.fit(X, y, "minimax", weights=w)
    fu = rsm.fit(X, y, "minimax")
    worst = lambda f: float(np.max(np.abs(rsm.predict(f["coef"], X) - y) / w))
    assert exact * (1 - 1e-9) <= worst(fw) <= exact * 1.001
    assert worst(fu) > 1.05 * worst(fw)
    with pytest.raises(ValueError, match="weights"):
        rsm.fit(X, y, "minimax", weights=-w)
    b = spec.load()["bounds"]
    yd = np.array([0.010, 0.040, 0.200])
    lim = np.maximum(b["unseen_rel"] * yd, b["unseen_abs_ns"])
    assert surfaces.delay_weights("difference", yd, b) == pytest.approx(lim)
    assert surfaces.delay_weights("ln_ratio", yd, b) == pytest.approx(lim / yd)


def test_fits_in_worker_processes_are_the_fits_in_this_one():
    """ucurve.rsm.surfaces.fit_cells: the cells fitted in processes of their own give the same numbers,
    to the last digit, as fit_cell here (one BLAS thread in both, ucurve/__init__.py)."""
    import json
    import os
    assert os.environ.get("OPENBLAS_NUM_THREADS") == "1"
    inv = _grid(_diff_exact, _parts_exact)
    # a second and a third state (other parts, other order of keys) and a second arc: the worker
    # processes fit each cell's delay surfaces and each state apart, and put the cell together again
    inv["leakage"] = {"A": _grid(_diff_exact, _paper_exact)["leakage"]["!A"], **inv["leakage"],
                      "Z": _grid(_diff_exact, _parts_exact)["leakage"]["!A"]}
    inv["arcs"]["B->Y"] = _grid(_ln_exact, _parts_exact)["arcs"]["A->Y"]
    grids = {"inv_8": inv, "buf_1": {**_grid(_ln_exact, _paper_exact), "cell": "buf_1"}}
    assert [p for _, p, _ in surfaces._tasks(grids)] == ["delay", "leak A", "leak !A", "leak Z", "delay", "leak !A"]
    here = {c: surfaces.fit_cell(g, SIG) for c, g in grids.items()}
    there = surfaces.fit_cells(grids, SIG, workers=2)
    assert list(there) == list(grids)
    assert list(there["inv_8"]["leakage"]) == ["A", "!A", "Z"] and list(there["inv_8"]["delay"]) == ["A->Y", "B->Y"]
    assert json.dumps(there, sort_keys=True) == json.dumps(json.loads(json.dumps(here)), sort_keys=True)


def test_worst_choice_and_use_in_both_orders():
    """The worst grid error is the largest |error| whichever point holds it; the choice is the
    lowest score whichever key comes first; a state uses its chosen model at the bound and not
    just past it."""
    from ucurve import spec
    from ucurve.rsm import surfaces
    y = [1.0, 2.0, 3.0]
    assert surfaces.worst_abs([1.1, 2.0, 3.0], y) == pytest.approx(0.1)
    assert surfaces.worst_abs([1.0, 2.0, 3.3], y) == pytest.approx(0.3)
    assert surfaces.worst_abs([0.7, 2.0, 3.05], y) == pytest.approx(0.3)
    assert surfaces.choose({"a": 0.2, "b": 0.1}, ["a", "b"]) == "b"
    assert surfaces.choose({"a": 0.1, "b": 0.2}, ["a", "b"]) == "a"
    assert surfaces.choose({"a": 0.1, "b": 0.1}, ["b", "a"]) == "b"
    b = spec.load()["bounds"]["leak_ln"]
    assert surfaces.leak_use("parts", b, b) == "parts"
    assert surfaces.leak_use("parts", b * 1.001, b) is None
    assert surfaces.leak_use("parts", 0.0, b) == "parts"
    assert surfaces.leak_use("parts", float("nan"), b) is None
    assert surfaces.worst_ln([1.0, 2.0], [1.0, 2.0 * math.e]) == pytest.approx(1.0)
    assert surfaces.worst_ln([math.e, 2.0], [1.0, 2.0]) == pytest.approx(1.0)
