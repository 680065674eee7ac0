"""ucurve.rsm.lagrange on inputs made by the test (no simulation): equation (10) against the
determinant of the two gradients, the common points of conic pairs with known exact answers, the
extremes in the plane (stationary, on the boundary, outside the box, no feasible point, both orders of
the variables), the fixed-seed sampling of the constraint set, and the four-variable solver with its
multipliers."""
import math

import numpy as np
import pytest

from ucurve.rsm import fit as rsm
from ucurve.rsm import lagrange as lg

A = (0.7, -1.3, 2.9, 0.45, -3.7)
B = (1.9, 0.35, -0.8, 4.1, 2.3)
POINTS = [(0.0, 0.0), (0.13, -0.07), (-0.21, 0.05), (0.4, 0.33), (-0.6, -0.9), (1.7, -0.2), (0.02, 1.1),
          (-1.3, 0.8)]


def _grad(k, x1, x2):
    k1, k2, k11, k22, k12 = k
    return k1 + 2 * k11 * x1 + k12 * x2, k2 + 2 * k22 * x2 + k12 * x1


def _det(a, b, x1, x2):
    p1, p2 = _grad(a, x1, x2)
    t1, t2 = _grad(b, x1, x2)
    return p1 * t2 - p2 * t1


def _ln(a, a0):
    a1, a2, a11, a22, a12 = a

    def f(X):
        x1, x2 = X[:, 0], X[:, 1]
        return a0 + a1 * x1 + a2 * x2 + a11 * x1 ** 2 + a22 * x2 ** 2 + a12 * x1 * x2
    return f


def _design2(b):
    """The 5-tuple b as a design-order quadratic in 2 variables: 1, x1, x2, x1^2, x1 x2, x2^2."""
    b1, b2, b11, b22, b12 = b
    return [0.0, b1, b2, b11, b12, b22]


def _close(p, q, tol):
    return math.hypot(p[0] - q[0], p[1] - q[1]) <= tol


def _same_points(got, want, tol=1e-12):
    assert len(got) == len(want), (got, want)
    for w in want:
        assert sum(_close(g, w, tol) for g in got) == 1, (got, w)


# ------------------------------------------------------------------------ equations (10), (11)

def test_eq10_equals_determinant_of_gradients():
    c = lg.eq10(A, B)
    for x1, x2 in POINTS:
        d = _det(A, B, x1, x2)
        v = float(lg.conic_value(c, x1, x2))
        assert abs(v - d) <= 1e-12 * max(1.0, abs(d))
    xs = np.array(POINTS)
    v = lg.conic_value(c, xs[:, 0], xs[:, 1])
    assert v.shape == (len(POINTS),)
    assert np.allclose(v, [_det(A, B, *p) for p in POINTS], rtol=1e-12, atol=1e-12)


def test_eq10_each_coefficient_matches_the_expanded_determinant():
    """The six coefficients of the determinant, recovered by solving for them from its values at
    twelve points, equal eq10's one by one; they also equal the expansion done by hand for these
    inputs; and changing any one coefficient of eq10 breaks the agreement with the determinant."""
    xs = np.array(POINTS + [(0.3, 0.9), (-0.4, -0.25), (0.75, -0.5), (-0.05, 0.6)])
    x1, x2 = xs[:, 0], xs[:, 1]
    M = np.column_stack([np.ones(len(xs)), x1, x2, x1 ** 2, x2 ** 2, x1 * x2])
    fitted = np.linalg.solve(M.T @ M, M.T @ _det(A, B, x1, x2))
    c = np.array(lg.eq10(A, B))
    scale = np.max(np.abs(c))
    for k in range(6):
        assert abs(fitted[k] - c[k]) <= 1e-10 * scale, k
    by_hand = [2.715, 8.59, 5.725, 7.42, -32.41, 49.0]
    assert np.allclose(c, by_hand, rtol=1e-12, atol=0)
    for k in range(6):
        wrong = c.copy()
        wrong[k] += 1e-3 * max(1.0, abs(wrong[k]))
        diff = lg.conic_value(tuple(wrong), x1, x2) - _det(A, B, x1, x2)
        assert np.max(np.abs(diff)) > 1e-6, k


def test_eq11_is_the_delay_change():
    assert lg.eq11(B) == (0.0, 1.9, 0.35, -0.8, 4.1, 2.3)
    b1, b2, b11, b22, b12 = B
    for x1, x2 in POINTS:
        td = b1 * x1 + b2 * x2 + b11 * x1 ** 2 + b22 * x2 ** 2 + b12 * x1 * x2
        assert abs(float(lg.conic_value(lg.eq11(B), x1, x2)) - td) <= 1e-12 * max(1.0, abs(td))


# ------------------------------------------------------------------------ conic intersections

CIRCLE = (-1.0, 0.0, 0.0, 1.0, 1.0, 0.0)


def test_four_intersections_circle_and_ellipse():
    ellipse = (-1.0, 0.0, 0.0, 0.25, 4.0, 0.0)       # x^2/4 + 4 y^2 = 1
    u, v = 2 / math.sqrt(5), 1 / math.sqrt(5)         # x^2 = 4/5, y^2 = 1/5
    got = lg.conic_intersections(CIRCLE, ellipse)
    _same_points(got, [(u, v), (u, -v), (-u, v), (-u, -v)])
    assert got == sorted(got)


def test_two_intersections_circle_and_line():
    line = (-1.0, 1.0, 1.0, 0.0, 0.0, 0.0)            # x + y = 1
    _same_points(lg.conic_intersections(CIRCLE, line), [(1.0, 0.0), (0.0, 1.0)])
    slope = (0.0, 0.5, -1.0, 0.0, 0.0, 0.0)           # y = x / 2
    u, v = 2 / math.sqrt(5), 1 / math.sqrt(5)
    _same_points(lg.conic_intersections(CIRCLE, slope), [(u, v), (-u, -v)])
    _same_points(lg.conic_intersections(slope, CIRCLE), [(u, v), (-u, -v)])


def test_no_intersection_disjoint_circles():
    other = (8.0, -6.0, 0.0, 1.0, 1.0, 0.0)           # (x - 3)^2 + y^2 = 1
    assert lg.conic_intersections(CIRCLE, other) == []


def test_tangent_points_returned_once():
    vertical = (-1.0, 1.0, 0.0, 0.0, 0.0, 0.0)        # x = 1
    assert lg.conic_intersections(CIRCLE, vertical) == [(1.0, 0.0)]
    assert lg.conic_intersections(vertical, CIRCLE) == [(1.0, 0.0)]
    # x + y = sqrt(2) touches the circle at (1/sqrt2, 1/sqrt2)
    got = lg.conic_intersections(CIRCLE, (-math.sqrt(2), 1.0, 1.0, 0.0, 0.0, 0.0))
    assert len(got) == 1
    assert _close(got[0], (1 / math.sqrt(2), 1 / math.sqrt(2)), 1e-7)
    # x^2/4 + y^2 = 1 touches the circle at (0, 1) and (0, -1)
    _same_points(lg.conic_intersections(CIRCLE, (-1.0, 0.0, 0.0, 0.25, 1.0, 0.0)), [(0.0, 1.0), (0.0, -1.0)],
                 1e-7)


def test_vanishing_leading_coefficients():
    """Conics linear in (or free of) the eliminated variable x2."""
    hyperbola = (-1.0, 0.0, 0.0, 0.0, 0.0, 1.0)       # x y = 1
    diagonal = (0.0, -1.0, 1.0, 0.0, 0.0, 0.0)        # y = x
    _same_points(lg.conic_intersections(hyperbola, diagonal), [(1.0, 1.0), (-1.0, -1.0)])
    # x^2 + y^2 = 1 and x y = 1/4: (x + y)^2 = 3/2, (x - y)^2 = 1/2
    s, d = math.sqrt(1.5), math.sqrt(0.5)
    want = [((ss + dd) / 2, (ss - dd) / 2) for ss in (s, -s) for dd in (d, -d)]
    _same_points(lg.conic_intersections(CIRCLE, (-0.25, 0.0, 0.0, 0.0, 0.0, 1.0)), want)
    # a conic free of x2 (two vertical lines x = +-1) and the x1 axis
    _same_points(lg.conic_intersections((-1.0, 0.0, 0.0, 1.0, 0.0, 0.0), (0.0, 0.0, 1.0, 0.0, 0.0, 0.0)),
                 [(1.0, 0.0), (-1.0, 0.0)])
    # both free of x2: the lines x = +-1 and x = 2 never meet
    assert lg.conic_intersections((-1.0, 0.0, 0.0, 1.0, 0.0, 0.0), (-2.0, 1.0, 0.0, 0.0, 0.0, 0.0)) == []
    # a parabola y = x^2 - 1/2 and the line y = 1/2 (the parabola is linear in x2)
    r = 1.0
    _same_points(lg.conic_intersections((-0.5, 0.0, -1.0, 1.0, 0.0, 0.0), (-0.5, 0.0, 1.0, 0.0, 0.0, 0.0)),
                 [(r, 0.5), (-r, 0.5)])


def test_intersections_at_the_callers_scales():
    """A circle of radius 0.05 about (0.1, 0.02) with coefficients of order 1e3 and the line
    x2 = 0.02 with coefficients of order 1e-3."""
    k = 1e3
    circle = (k * (0.1 ** 2 + 0.02 ** 2 - 0.05 ** 2), -k * 0.2, -k * 0.04, k, k, 0.0)
    line = (-0.02e-3, 0.0, 1e-3, 0.0, 0.0, 0.0)
    _same_points(lg.conic_intersections(circle, line), [(0.05, 0.02), (0.15, 0.02)], 1e-14)


def test_pencils_through_four_known_points():
    """Two conics of the pencil through four points (fixed seed, points in [-0.2, 0.2]^2, the conics
    scaled by 1e-3..1e3) meet in exactly those four points."""
    rng = np.random.default_rng(1)
    for _ in range(300):
        pts = rng.uniform(-0.2, 0.2, size=(4, 2))
        x, y = pts[:, 0], pts[:, 1]
        M = np.column_stack([np.ones(4), x, y, x * x, y * y, x * y])
        n1, n2 = np.linalg.svd(M)[2][-2:]
        c = rng.normal(size=4)
        p = (c[0] * n1 + c[1] * n2) * 10 ** rng.uniform(-3, 3)
        q = (c[2] * n1 + c[3] * n2) * 10 ** rng.uniform(-3, 3)
        _same_points(lg.conic_intersections(tuple(p), tuple(q)), [tuple(v) for v in pts], 1e-10)


def test_eliminating_either_variable_gives_the_same_points():
    """On equations (10) and (11) of random coefficients of the callers' sizes (1e-3..1e3, fixed seed),
    the points with the variables swapped are the swapped points, and every point lies on both."""
    rng = np.random.default_rng(7)

    def swap(c):
        return (c[0], c[2], c[1], c[4], c[3], c[5])

    for _ in range(300):
        a = tuple(rng.choice([-1.0, 1.0]) * 10 ** rng.uniform(-3, 3) for _ in range(5))
        b = tuple(rng.choice([-1.0, 1.0]) * 10 ** rng.uniform(-3, 3) for _ in range(5))
        p, q = lg.eq10(a, b), lg.eq11(b)
        got = lg.conic_intersections(p, q)
        other = [(v, u) for u, v in lg.conic_intersections(swap(p), swap(q))]
        assert len(got) in (0, 2, 4)
        assert len(got) == len(other)
        for g in got:
            size = max(abs(g[0]), abs(g[1]))
            assert min(math.hypot(g[0] - o[0], g[1] - o[1]) for o in other) <= 1e-9 * size
            for c in (p, q):
                terms = np.abs(np.array(c) * np.array([1, g[0], g[1], g[0] ** 2, g[1] ** 2, g[0] * g[1]]))
                assert abs(float(lg.conic_value(c, *g))) <= 1e-10 * terms.sum()


def test_degenerate_pairs_raise():
    with pytest.raises(lg.DegenerateError, match="share a component"):
        lg.conic_intersections(CIRCLE, tuple(3.0 * v for v in CIRCLE))
    conic = (0.3, -1.7, 0.25, 2.2, -0.9, 0.6)
    with pytest.raises(lg.DegenerateError):
        lg.conic_intersections(conic, tuple(-0.7 * v for v in conic))
    # y (x - 1) and y (x + 2) share the line y = 0
    with pytest.raises(lg.DegenerateError, match="line x2"):
        lg.conic_intersections((0.0, 0.0, -1.0, 0.0, 0.0, 1.0), (0.0, 0.0, 2.0, 0.0, 0.0, 1.0))
    # x (y - 1) and x (y + 1) share the line x = 0
    with pytest.raises(lg.DegenerateError, match="line x1"):
        lg.conic_intersections((0.0, -1.0, 0.0, 0.0, 0.0, 1.0), (0.0, 1.0, 0.0, 0.0, 0.0, 1.0))
    with pytest.raises(lg.DegenerateError, match="identically zero"):
        lg.conic_intersections(CIRCLE, (0.0,) * 6)
    assert issubclass(lg.DegenerateError, ValueError)


# ------------------------------------------------------------------------ the plane

# Td = x1^2 - 0.2 x1 + x2^2: the circle of radius 0.1 about (0.1, 0); ln P = 0.3 + x1 + 0.5 x2.
CIRC_B = (-0.2, 0.0, 1.0, 1.0, 0.0)
LIN_A = (1.0, 0.5, 0.0, 0.0, 0.0)
A0 = 0.3
R5 = math.sqrt(1.25)


def test_plane_two_stationary_points_inside():
    r = lg.plane_extremes(LIN_A, CIRC_B, ((-0.1, 0.3), (-0.2, 0.2)), a0=A0)
    assert r["boundary"] == [] and r["outside"] == []
    assert len(r["stationary"]) == 2
    lo_x = (0.1 - 0.1 / R5, -0.05 / R5)
    hi_x = (0.1 + 0.1 / R5, 0.05 / R5)
    assert r["least"]["kind"] == "stationary" and _close(r["least"]["x"], lo_x, 1e-14)
    assert r["greatest"]["kind"] == "stationary" and _close(r["greatest"]["x"], hi_x, 1e-14)
    assert r["least"]["value"] == pytest.approx(A0 + 0.1 - 0.1 * R5, abs=1e-14)
    assert r["greatest"]["value"] == pytest.approx(A0 + 0.1 + 0.1 * R5, abs=1e-14)


def test_plane_extreme_on_the_boundary_and_stationary_point_outside():
    """The box cuts the circle at x1 = 0.05: the least stationary point (x1 = 0.0106) lies outside,
    is listed with the limit it breaks and is not used; the least is where the curve leaves the box."""
    r = lg.plane_extremes(LIN_A, CIRC_B, ((0.05, 0.3), (-0.2, 0.2)), a0=A0)
    assert len(r["outside"]) == 1
    out = r["outside"][0]
    assert out["axes"] == [0]
    assert out["breaks"] == ["x1 below its lower limit 0.05"]
    assert _close(out["x"], (0.1 - 0.1 / R5, -0.05 / R5), 1e-14)
    h = math.sqrt(0.01 - 0.05 ** 2)
    _same_points([c["x"] for c in r["boundary"]], [(0.05, h), (0.05, -h)], 1e-14)
    assert all(c["edge"] == "x1=lo" for c in r["boundary"])
    assert r["least"]["kind"] == "boundary"
    assert _close(r["least"]["x"], (0.05, -h), 1e-14)
    assert r["least"]["value"] == pytest.approx(A0 + 0.05 - 0.5 * h, abs=1e-14)
    assert r["greatest"]["kind"] == "stationary"
    assert r["greatest"]["value"] == pytest.approx(A0 + 0.1 + 0.1 * R5, abs=1e-14)
    used = [c["x"] for c in r["stationary"] + r["boundary"]]
    assert all(not _close(u, out["x"], 1e-9) for u in used)


def test_plane_line_leaves_the_box_at_both_ends():
    """Td = x1 - x2 (the line x1 = x2) and ln P = x1 + x2: no stationary point; the extremes are the
    box's corners on the line."""
    r = lg.plane_extremes((1.0, 1.0, 0.0, 0.0, 0.0), (1.0, -1.0, 0.0, 0.0, 0.0), ((-0.1, 0.2), (-0.1, 0.2)))
    assert r["stationary"] == [] and r["outside"] == []
    assert _close(r["least"]["x"], (-0.1, -0.1), 1e-15) and r["least"]["value"] == pytest.approx(-0.2)
    assert _close(r["greatest"]["x"], (0.2, 0.2), 1e-15) and r["greatest"]["value"] == pytest.approx(0.4)


def test_plane_whole_edge_on_the_curve():
    """Td = x1 (1 + x2) holds the edge x1 = 0 wholly: its ends and the stationary point of ln P along
    it are candidates."""
    a = (0.3, 0.1, 0.0, -2.0, 0.0)                    # on x1 = 0: 0.1 x2 - 2 x2^2, greatest at x2 = 0.025
    r = lg.plane_extremes(a, (1.0, 0.0, 0.0, 0.0, 1.0), ((0.0, 0.2), (-0.1, 0.2)))
    whole = [c for c in r["boundary"] if c["whole_edge"]]
    _same_points([c["x"] for c in whole], [(0.0, -0.1), (0.0, 0.2), (0.0, 0.025)], 1e-15)
    assert r["greatest"]["value"] == pytest.approx(0.1 * 0.025 - 2 * 0.025 ** 2, abs=1e-15)
    assert _close(r["greatest"]["x"], (0.0, 0.025), 1e-15)
    assert _close(r["least"]["x"], (0.0, 0.2), 1e-15)
    assert r["least"]["value"] == pytest.approx(0.02 - 0.08, abs=1e-15)


def test_plane_exact_tie_goes_to_the_first_candidate():
    """ln P = 0.5 x1 - 2 x2^2, on the edge x1 = 0 (wholly on Td = x1 (1 + x2)) -2 x2^2 for x2 in
    [-0.1, 0.1]: the two ends tie exactly for the least; the first listed (x2 = lo) is taken; the
    greatest is the stationary point x2 = 0, listed among the stationary points before the boundary."""
    r = lg.plane_extremes((0.5, 0.0, 0.0, -2.0, 0.0), (1.0, 0.0, 0.0, 0.0, 1.0), ((0.0, 0.2), (-0.1, 0.1)))
    ends = [c for c in r["boundary"] if c["x"] in ((0.0, -0.1), (0.0, 0.1))]
    assert len({c["value"] for c in ends}) == 1
    assert r["least"]["x"] == (0.0, -0.1) and r["least"]["kind"] == "boundary"
    assert r["least"] is r["boundary"][0]
    assert r["greatest"]["kind"] == "stationary" and _close(r["greatest"]["x"], (0.0, 0.0), 1e-15)


def test_plane_shared_component_raises():
    """ln P = -2 x2^2 is constant on the line x2 = -1 of Td = x1 (1 + x2): equations (10) and (11)
    share that line."""
    with pytest.raises(lg.DegenerateError, match="line x2"):
        lg.plane_extremes((0.0, 0.0, 0.0, -2.0, 0.0), (1.0, 0.0, 0.0, 0.0, 1.0), ((0.0, 0.2), (-0.1, 0.1)))


def test_plane_no_feasible_point():
    """Td = x1 + x2: the line x1 = -x2 misses the box [0.1, 0.2]^2 (which excludes the origin)."""
    with pytest.raises(lg.NoFeasiblePoint):
        lg.plane_extremes((1.0, 0.3, 0.5, -0.2, 0.1), (1.0, 1.0, 0.0, 0.0, 0.0), ((0.1, 0.2), (0.1, 0.2)))
    # the circle of CIRC_B misses a box to its right
    with pytest.raises(lg.NoFeasiblePoint):
        lg.plane_extremes(LIN_A, CIRC_B, ((0.25, 0.3), (-0.2, 0.2)))
    assert issubclass(lg.NoFeasiblePoint, ValueError)


def test_plane_point_within_tolerance_of_an_edge_is_inside():
    """The greatest stationary point at x1 = 0.1 + 0.1/sqrt(1.25); an upper limit a relative 1e-13 of
    the width below it keeps it inside (moved onto the edge)."""
    xs = 0.1 + 0.1 / R5
    hi = xs - 1e-13 * (xs - 0.05)
    r = lg.plane_extremes(LIN_A, CIRC_B, ((0.05, hi), (-0.2, 0.2)), a0=A0)
    assert len(r["stationary"]) == 1 and r["stationary"][0]["x"][0] == hi
    r = lg.plane_extremes(LIN_A, CIRC_B, ((0.05, xs - 1e-9), (-0.2, 0.2)), a0=A0)
    assert r["stationary"] == [] and len(r["outside"]) == 2


# A case where the least and the greatest differ and the inputs are unequal in the two variables.
UNEQ_A = (1.0, 0.5, 2.0, -1.0, 0.7)
UNEQ_B = (-0.2, 0.1, 1.0, 1.5, 0.3)
UNEQ_BOX = ((-0.05, 0.25), (-0.12, 0.1))
UNEQ_A0 = 0.1


def _swap5(k):
    k1, k2, k11, k22, k12 = k
    return (k2, k1, k22, k11, k12)


def _brute(a, b, box, a0, m=200001):
    """Least and greatest of ln P on eq. (11) in the box, by solving eq. (11) for one variable on a
    fine grid of the other (both ways)."""
    b1, b2, b11, b22, b12 = b
    f = _ln(a, a0)
    pts = []
    for axis in (0, 1):
        lo, hi = box[1 - axis]
        t = np.linspace(lo, hi, m)
        if axis == 0:     # grid in x2, solve for x1
            c2, c1, c0 = b11, b1 + b12 * t, b2 * t + b22 * t * t
        else:             # grid in x1, solve for x2
            c2, c1, c0 = b22, b2 + b12 * t, b1 * t + b11 * t * t
        disc = c1 * c1 - 4 * c2 * c0
        ok = disc >= 0
        for sgn in (1, -1):
            s = (-c1[ok] + sgn * np.sqrt(disc[ok])) / (2 * c2)
            X = np.empty((len(s), 2))
            X[:, axis] = s
            X[:, 1 - axis] = t[ok]
            inb = (s >= box[axis][0]) & (s <= box[axis][1])
            pts.append(X[inb])
    X = np.concatenate(pts)
    v = f(X)
    return float(v.min()), float(v.max())


def test_least_and_greatest_in_both_orders():
    r = lg.plane_extremes(UNEQ_A, UNEQ_B, UNEQ_BOX, a0=UNEQ_A0)
    s = lg.plane_extremes(_swap5(UNEQ_A), _swap5(UNEQ_B), UNEQ_BOX[::-1], a0=UNEQ_A0)
    assert r["least"]["value"] < r["greatest"]["value"]
    assert s["least"]["value"] < s["greatest"]["value"]
    for key in ("least", "greatest"):
        assert s[key]["value"] == pytest.approx(r[key]["value"], abs=1e-13)
        assert _close(s[key]["x"][::-1], r[key]["x"], 1e-12)
    lo, hi = _brute(UNEQ_A, UNEQ_B, UNEQ_BOX, UNEQ_A0)
    assert lo >= r["least"]["value"] - 1e-12 and lo - r["least"]["value"] <= 1e-6
    assert hi <= r["greatest"]["value"] + 1e-12 and r["greatest"]["value"] - hi <= 1e-6
    # and the known answer of the circle case, where the least is below the greatest by 0.2 sqrt(1.25)
    c = lg.plane_extremes(LIN_A, CIRC_B, ((-0.1, 0.3), (-0.2, 0.2)), a0=A0)
    assert c["least"]["value"] == pytest.approx(A0 + 0.1 - 0.1 * R5, abs=1e-14)
    assert c["greatest"]["value"] == pytest.approx(A0 + 0.1 + 0.1 * R5, abs=1e-14)


# ------------------------------------------------------------------------ quadratics in n variables

def test_quadratic_coef_on_axis_matches_the_design_order():
    rng = np.random.default_rng(11)
    n = 4
    coef = rng.normal(size=1 + n + n * (n + 1) // 2)
    X = rng.uniform(-0.2, 0.2, size=(50, n))
    for j in range(n):
        c0, c1, c2 = lg.quadratic_coef_on_axis(coef, X, j)
        assert c0.shape == c1.shape == c2.shape == (50,)
        for t in (-0.3, 0.0, 0.17):
            Y = X.copy()
            Y[:, j] = t
            assert np.allclose(c0 + c1 * t + c2 * t * t, rsm.predict(coef, Y), rtol=1e-12, atol=1e-12)
        one = lg.quadratic_coef_on_axis(coef, X[3], j)
        assert one == pytest.approx((c0[3], c1[3], c2[3]), rel=1e-14, abs=1e-15)
    with pytest.raises(ValueError):
        lg.quadratic_coef_on_axis(coef[:-1], X, 0)


def test_sample_constraint_on_the_plane():
    d = _design2(UNEQ_B)
    f = _ln(UNEQ_A, UNEQ_A0)
    exact = lg.plane_extremes(UNEQ_A, UNEQ_B, UNEQ_BOX, a0=UNEQ_A0)
    s = lg.sample_constraint(f, d, UNEQ_BOX, 20000, seed=5)
    assert s["n_tried"] == 20000 and s["n_points"] > 1000
    assert s["max_constraint_residual"] <= 1e-9
    assert s["least"]["value"] >= exact["least"]["value"] - 1e-9
    assert s["least"]["value"] - exact["least"]["value"] <= 1e-4
    assert s["greatest"]["value"] <= exact["greatest"]["value"] + 1e-9
    assert exact["greatest"]["value"] - s["greatest"]["value"] <= 1e-4
    for key in ("least", "greatest"):
        x = np.array([s[key]["x"]])
        assert all(lo <= v <= hi for v, (lo, hi) in zip(s[key]["x"], UNEQ_BOX))
        assert abs(float(rsm.predict(d, x)[0])) <= 1e-9
        assert float(f(x)[0]) == s[key]["value"]
    assert lg.sample_constraint(f, d, UNEQ_BOX, 20000, seed=5) == s
    assert lg.sample_constraint(f, d, UNEQ_BOX, 20000, seed=6) != s


def test_sample_constraint_no_point():
    d = _design2((1.0, 1.0, 0.0, 0.0, 0.0))
    with pytest.raises(lg.NoFeasiblePoint):
        lg.sample_constraint(lambda X: X[:, 0], d, ((0.1, 0.2), (0.1, 0.2)), 1000, seed=1)


# ------------------------------------------------------------------------ four variables

def _sphere_coef(c):
    """sum (x_i - c_i)^2 in design order for 4 variables: through the origin (q(x) = q(0) on it)."""
    n = len(c)
    coef = [float(np.dot(c, c))] + [-2.0 * v for v in c]
    for i in range(n):
        for j in range(i, n):
            coef.append(1.0 if i == j else 0.0)
    return coef


CENTRE = np.array([0.05, -0.03, 0.02, 0.04])
W = np.array([1.0, -2.0, 0.5, 1.5])
STARTS = [(0.0, 0.0, 0.0, 0.0), (0.1, -0.06, 0.04, 0.08), (-0.05, 0.05, -0.05, 0.05), (0.15, 0.0, 0.0, 0.1),
          (-0.1, -0.1, 0.1, -0.1)]


def _linear(w):
    """f(x) = w.x for one point, its gradient, and f vectorised over an (m, 4) array (for sampling)."""
    return (lambda x: float(x @ w)), (lambda x: w.copy()), (lambda X: X @ w)


def test_four_axis_linear_on_a_sphere():
    f, g, fv = _linear(W)
    d = _sphere_coef(CENTRE)
    box = ((-0.2, 0.2),) * 4
    r = lg.four_axis_extremes(f, g, d, box, STARTS)
    rad = np.linalg.norm(CENTRE)
    wn = np.linalg.norm(W)
    assert r["least"]["value"] == pytest.approx(W @ CENTRE - rad * wn, abs=1e-9)
    assert r["greatest"]["value"] == pytest.approx(W @ CENTRE + rad * wn, abs=1e-9)
    assert np.allclose(r["least"]["x"], CENTRE - rad * W / wn, atol=1e-7)
    assert np.allclose(r["greatest"]["x"], CENTRE + rad * W / wn, atol=1e-7)
    for key, sgn in (("least", -1), ("greatest", 1)):
        e = r[key]
        assert e["active"] == [] and e["mu"] == []
        assert e["lambda"] == pytest.approx(sgn * wn / (2 * rad), rel=1e-6)
        assert e["kkt_residual"] <= 1e-7 and e["kkt_signs_ok"]
        assert e["constraint_residual"] <= 1e-9
    assert len(r["runs"]) == 2 * len(STARTS)
    assert {(u["start"], u["sense"]) for u in r["runs"]} == {(i, s) for i in range(len(STARTS))
                                                            for s in ("least", "greatest")}
    s = lg.sample_constraint(fv, d, box, 40000, seed=3)
    assert s["max_constraint_residual"] <= 1e-9
    assert s["least"]["value"] >= r["least"]["value"] - 1e-9
    assert s["greatest"]["value"] <= r["greatest"]["value"] + 1e-9


def test_four_axis_active_upper_bound_on_the_greatest():
    """The same sphere with x1 <= 0.06 (the greatest without that bound has x1 = 0.0768): the greatest
    sits on that bound (positive multiplier, as for a greatest at an upper bound); the least is
    unchanged and interior."""
    f, g, fv = _linear(W)
    d = _sphere_coef(CENTRE)
    u = 0.06
    box = ((-0.2, u), (-0.2, 0.2), (-0.2, 0.2), (-0.2, 0.2))
    r = lg.four_axis_extremes(f, g, d, box, STARTS)
    rad = np.linalg.norm(CENTRE)
    rest = np.sqrt(rad ** 2 - (u - CENTRE[0]) ** 2)
    w_ = W[1:]
    want = W[0] * u + w_ @ CENTRE[1:] + np.linalg.norm(w_) * rest
    assert r["greatest"]["value"] == pytest.approx(want, abs=1e-9)
    e = r["greatest"]
    assert [(a["axis"], a["bound"]) for a in e["active"]] == [(0, "upper")]
    assert e["mu"][0]["mu"] > 0 and e["kkt_signs_ok"] and e["kkt_residual"] <= 1e-7
    assert r["least"]["active"] == []
    assert r["least"]["value"] == pytest.approx(W @ CENTRE - rad * np.linalg.norm(W), abs=1e-9)
    s = lg.sample_constraint(fv, d, box, 40000, seed=4)
    assert s["least"]["value"] >= r["least"]["value"] - 1e-9
    assert s["greatest"]["value"] <= r["greatest"]["value"] + 1e-9


def test_four_axis_sum_of_squares_with_a_linear_constraint():
    """f = |x - t|^2, t = (0.3, 0, 0, 0), on x1 + x2 + x3 + x4 = 0 in [-0.2, 0.2]^4: the least is
    (0.2, -1/15, -1/15, -1/15) with x1 at its upper bound (multiplier <= 0 for a least); the greatest
    is 0.37 at a vertex with x1 = -0.2."""
    t = np.array([0.3, 0.0, 0.0, 0.0])
    def f(x):
        return float(np.sum((x - t) ** 2))

    def g(x):
        return 2 * (x - t)

    def fv(X):
        return np.sum((X - t) ** 2, axis=1)
    d = [0.0, 1.0, 1.0, 1.0, 1.0] + [0.0] * 10
    box = ((-0.2, 0.2),) * 4
    r = lg.four_axis_extremes(f, g, d, box, STARTS)
    e = r["least"]
    assert e["value"] == pytest.approx(0.01 + 3 / 225, abs=1e-10)
    assert np.allclose(e["x"], (0.2, -1 / 15, -1 / 15, -1 / 15), atol=1e-7)
    assert [(a["axis"], a["bound"]) for a in e["active"]] == [(0, "upper")]
    assert e["lambda"] == pytest.approx(-2 / 15, rel=1e-6)
    assert e["mu"][0]["mu"] == pytest.approx(-0.2 + 2 / 15, rel=1e-6)
    assert e["kkt_signs_ok"] and e["kkt_residual"] <= 1e-7
    assert r["greatest"]["value"] == pytest.approx(0.37, abs=1e-10)
    assert r["greatest"]["x"][0] == pytest.approx(-0.2, abs=1e-12)
    assert r["least"]["value"] < r["greatest"]["value"]
    s = lg.sample_constraint(fv, d, box, 40000, seed=2)
    assert s["max_constraint_residual"] <= 1e-9
    assert s["least"]["value"] >= r["least"]["value"] - 1e-9
    assert s["greatest"]["value"] <= r["greatest"]["value"] + 1e-9


def test_four_axis_signs_flag_a_wrong_sided_bound():
    """kkt_signs_ok is False when the multiplier of an active bound has the sign of the other sense:
    the greatest of -x1 on x1 + x2 + x3 + x4 = 0 with x1 >= 0.05 lies at the lower bound x1 = 0.05
    (where raising x1 lowers f, the sign of a greatest); read as a least it would be wrong-sided."""
    w = np.array([-1.0, 0.0, 0.0, 0.0])
    f, g, fv = _linear(w)
    d = [0.0, 1.0, 1.0, 1.0, 1.0] + [0.0] * 10
    box = ((0.05, 0.2), (-0.2, 0.2), (-0.2, 0.2), (-0.2, 0.2))
    r = lg.four_axis_extremes(f, g, d, box, STARTS)
    assert r["greatest"]["value"] == pytest.approx(-0.05, abs=1e-10)
    e = r["greatest"]
    assert (0, "lower") in [(a["axis"], a["bound"]) for a in e["active"]]
    assert e["kkt_signs_ok"]
    m = lg._multipliers(np.array(w), np.ones(4), np.array(e["x"]), box, "least")
    assert not m["kkt_signs_ok"]


def test_four_axis_no_feasible_run():
    d = [0.0, 1.0, 1.0, 1.0, 1.0] + [0.0] * 10
    f, g, fv = _linear(W)
    with pytest.raises(lg.NoFeasiblePoint):
        lg.four_axis_extremes(f, g, d, ((0.1, 0.2),) * 4, STARTS)
