"""The verdicts of the constant-delay leakage extremes (ucurve.gates.sampling_verdict and
confirm_verdict) on rows made by the test: each term on each side just past its limit, one item
failing among items that pass, the limit itself, garbled and missing input, and least and greatest
in both orders."""
import math

import pytest

from ucurve import gates, spec

TOL = float(spec.load()["optimum"]["sampling_tol_ln"])
B = spec.load()["bounds"]
EPS = 1e-9


# ------------------------------------------------------------------------------------------------
# sampling_verdict

def _srows(least_gap=-0.01, greatest_gap=-0.01):
    """Rows of three problems; the gap is how far the solver lies on the wrong side of the sampling."""
    rows = []
    for pr in ("vth", "length", "four"):
        rows.append({"group": f"xor2_1 {pr} least", "sense": "least", "solver": -1.0 + least_gap, "sampling": -1.0})
        rows.append({"group": f"xor2_1 {pr} greatest", "sense": "greatest", "solver": 2.0 - greatest_gap, "sampling": 2.0})
    return rows


def test_sampling_passes_when_the_solver_is_at_least_as_good():
    v = gates.sampling_verdict(_srows())
    assert v["ok"] and len(v["groups"]) == 6
    assert v["groups"]["xor2_1 vth least"]["gap"] == pytest.approx(-0.01)


@pytest.mark.parametrize("sense", ["least", "greatest"])
@pytest.mark.parametrize("problem", ["vth", "length", "four"])
def test_sampling_one_group_just_past_the_tolerance_fails_alone(sense, problem):
    rows = _srows()
    for r in rows:
        if r["group"] == f"xor2_1 {problem} {sense}":
            # the solver lies on the wrong side of the sampling by just more than the tolerance
            r["solver"] = r["sampling"] + (TOL + EPS if sense == "least" else -(TOL + EPS))
    v = gates.sampling_verdict(rows)
    assert not v["ok"]
    bad = [g for g, x in v["groups"].items() if not x["ok"]]
    assert bad == [f"xor2_1 {problem} {sense}"]
    assert v["groups"][bad[0]]["gap"] > TOL


@pytest.mark.parametrize("sense", ["least", "greatest"])
def test_sampling_at_the_tolerance_passes_and_the_good_side_never_fails(sense):
    rows = _srows()
    g = f"xor2_1 four {sense}"
    for r in rows:
        if r["group"] == g:          # a sampling value of 0, so that the gap is the tolerance exactly
            r["sampling"], r["solver"] = 0.0, (TOL if sense == "least" else -TOL)
    assert gates.sampling_verdict(rows)["ok"]
    for r in rows:                     # the solver far better than the sampling: no miss
        if r["group"] == g:
            r["solver"] = r["sampling"] + (-5.0 if sense == "least" else 5.0)
    assert gates.sampling_verdict(rows)["ok"]


def test_sampling_least_and_greatest_change_places_is_caught_in_both_orders():
    """A solver that reports its greatest as the least (and the reverse) misses on both groups,
    whichever row comes first."""
    rows = [{"group": "c vth least", "sense": "least", "solver": 2.0, "sampling": -1.0},
            {"group": "c vth greatest", "sense": "greatest", "solver": -1.0, "sampling": 2.0}]
    for order in (rows, rows[::-1]):
        v = gates.sampling_verdict(order)
        assert not v["ok"] and not v["groups"]["c vth least"]["ok"] and not v["groups"]["c vth greatest"]["ok"]
    good = [{"group": "c vth least", "sense": "least", "solver": -1.0, "sampling": -1.0},
            {"group": "c vth greatest", "sense": "greatest", "solver": 2.0, "sampling": 2.0}]
    for order in (good, good[::-1]):
        assert gates.sampling_verdict(order)["ok"]


@pytest.mark.parametrize("bad", [
    [],
    [{"group": "c vth least", "sense": "least", "solver": float("nan"), "sampling": 0.0}],
    [{"group": "c vth least", "sense": "least", "sampling": 0.0}],
    [{"group": "c vth least", "sense": "middle", "solver": 0.0, "sampling": 0.0}],
    [{"group": "c vth least", "sense": "least", "solver": 0.0, "sampling": 0.0}] * 2,
    [{"group": "c vth least", "sense": "least", "solver": "0.0", "sampling": 0.0}],
])
def test_sampling_garbled_input_fails(bad):
    v = gates.sampling_verdict(bad)
    assert not v["ok"] and v["why"]


# ------------------------------------------------------------------------------------------------
# confirm_verdict

D_NS = 0.1                      # a D of 100 ps: its limit is 5 %, 5 ps
LIM_D = gates.unseen_limit(D_NS, B)
LIM_L = B["leak_ln"]


def _crows(errs=None):
    """Rows of two points, every term on both paths well within its limit."""
    errs = errs or {}
    rows = []
    for pt in ("nor3_2 vth least", "nor3_2 four greatest"):
        for term, lim in (("delay", LIM_D), ("leak", LIM_L)):
            for path in ("product", "independent"):
                rows.append({"group": pt, "term": term, "path": path,
                             "error": errs.get((pt, term, path), 0.1 * lim), "limit": lim})
    return rows


def test_confirm_passes_within_the_limits():
    v = gates.confirm_verdict(_crows())
    assert v["ok"] and set(v["groups"]) == {"nor3_2 vth least", "nor3_2 four greatest"}
    assert all(g["n"] == 4 for g in v["groups"].values())


@pytest.mark.parametrize("side", [1.0, -1.0])
@pytest.mark.parametrize("path", ["product", "independent"])
@pytest.mark.parametrize("term", ["delay", "leak"])
def test_confirm_one_term_just_past_its_limit_fails_its_point_alone(term, path, side):
    lim = LIM_D if term == "delay" else LIM_L
    key = ("nor3_2 four greatest", term, path)
    v = gates.confirm_verdict(_crows({key: side * lim * (1 + 1e-9)}))
    assert not v["ok"]
    g = v["groups"]["nor3_2 four greatest"]
    assert not g["ok"] and g["worst_term"] == term and g["worst_path"] == path
    assert g["worst_ratio"] > 1.0 and math.copysign(1.0, g["worst_error"]) == side
    assert v["groups"]["nor3_2 vth least"]["ok"]


@pytest.mark.parametrize("side", [1.0, -1.0])
@pytest.mark.parametrize("term", ["delay", "leak"])
def test_confirm_at_the_limit_passes(term, side):
    lim = LIM_D if term == "delay" else LIM_L
    v = gates.confirm_verdict(_crows({("nor3_2 vth least", term, "product"): side * lim}))
    assert v["ok"]


def test_confirm_reports_the_worst_term_whichever_row_comes_first():
    """Two terms past their limits by different amounts: the larger ratio is the one reported, in
    both orders of the rows."""
    rows = _crows({("nor3_2 vth least", "delay", "product"): 2.0 * LIM_D,
                   ("nor3_2 vth least", "leak", "independent"): -3.0 * LIM_L})
    for order in (rows, rows[::-1]):
        g = gates.confirm_verdict(order)["groups"]["nor3_2 vth least"]
        assert g["worst_term"] == "leak" and g["worst_path"] == "independent"
        assert g["worst_ratio"] == pytest.approx(3.0)


@pytest.mark.parametrize("drop", [("delay", "product"), ("delay", "independent"), ("leak", "product"),
                                  ("leak", "independent")])
def test_confirm_a_missing_term_fails(drop):
    rows = [r for r in _crows() if not (r["group"] == "nor3_2 vth least" and (r["term"], r["path"]) == drop)]
    v = gates.confirm_verdict(rows)
    assert not v["ok"] and "no row of" in v["why"]


@pytest.mark.parametrize("garble", [
    lambda r: r.update(error=float("nan")),
    lambda r: r.update(limit=0.0),
    lambda r: r.pop("error"),
    lambda r: r.update(term="slew"),
    lambda r: r.update(path="kit"),
])
def test_confirm_garbled_input_fails(garble):
    rows = _crows()
    garble(rows[3])
    v = gates.confirm_verdict(rows)
    assert not v["ok"] and v["why"]


def test_confirm_no_rows_and_a_row_twice_fail():
    assert not gates.confirm_verdict([])["ok"]
    rows = _crows()
    v = gates.confirm_verdict(rows + [dict(rows[0])])
    assert not v["ok"] and "two rows" in v["why"]
