"""Extremes of the leakage under a fixed delay, after section 4.4 of "An Approach for Reducing
Leakage Current Variation due to Manufacturing Variability".

In two variables the leakage ln(P1/P0) and the delay change Td1 - Td0 are quadratics (equation (9));
with the delay change held at 0, the leakage's extremes are the common points of equation (10)
(det[grad ln(P1/P0), grad Td] = 0) and equation (11) (Td1 - Td0 = 0), together with the points where
the curve of equation (11) leaves a box of the variables (plane_extremes).  conic_intersections finds
the common points of two conics exactly, by the resultant.  In the four variables of equation (1),
four_axis_extremes solves the same problem by Lagrange multipliers with the box's bounds as
Karush-Kuhn-Tucker conditions, and sample_constraint samples the constraint set densely with a fixed
seed as an independent check of both.

Conventions.  A conic is a 6-tuple (c0, c1, c2, c11, c22, c12): c0 + c1 x1 + c2 x2 + c11 x1^2 +
c22 x2^2 + c12 x1 x2.  The coefficients a and b of equation (9) are 5-tuples (k1, k2, k11, k22, k12)
without a constant.  A box is a tuple of (lo, hi) pairs, closed intervals.  A quadratic in n
variables (the d_coef of sample_constraint and four_axis_extremes) is a coefficient vector in the
order of ucurve.rsm.fit.design with the "eq1" terms: 1, x1..xn, then x_i x_j for i <= j in row order.
"""
from __future__ import annotations

import math

import numpy as np
from numpy.polynomial import polynomial as npoly

__all__ = ["DegenerateError", "NoFeasiblePoint", "eq10", "eq11", "conic_value", "conic_intersections",
           "plane_extremes", "quadratic_coef_on_axis", "sample_constraint", "four_axis_extremes"]


class DegenerateError(ValueError):
    """Two conics share a component (a line or the whole conic), or a conic is identically zero: the
    set of common points is not finite."""


class NoFeasiblePoint(ValueError):
    """No point of the box satisfies the constraint (no candidate for an extreme)."""


# Tolerances (all relative, so that they hold whatever the units of the variables and coefficients).
RESULTANT_ZERO = 1e-11      # a resultant coefficient below this times the sum of its terms' sizes is 0
LINE_ZERO = 1e-9            # a conic holds the line x = x0 when its restriction there is this small
IMAG_ACCEPT = 1e-3          # a root of the resultant is a real candidate when |Im| is this small ...
ROOT_RESIDUAL = 1e-8        # ... or when the resultant at its real part is this small
NEWTON_STEPS = 50           # steps of Newton's method on the 2x2 system, at most
NEWTON_STOP = 1e-15         # Newton stops when a step is below this times the point's size
POINT_RESIDUAL = 1e-10      # a common point's residual on each conic, relative to its terms' sizes
MERGE = 1e-6                # two points closer than this times the length scale are one point
EDGE_ZERO = 1e-12           # a coefficient of eq. (11) on an edge below this times its terms' sizes is 0
BOX_TOL = 1e-12             # a point within this times the box's width of an edge is on it
ACTIVE_TOL = 1e-9           # a bound is active when the point is within this times the width of it
CONSTRAINT_TOL = 1e-9       # a solver's result is kept when |q_d(x) - q_d(0)| <= this (1 + scale of d)
SIGN_TOL = 1e-8             # multiplier sign test: allowed wrong-signed size, times max(1, |grad f|)


# ----------------------------------------------------------------------------- equations (10), (11)

def _five(v, name: str) -> tuple:
    t = tuple(float(x) for x in v)
    if len(t) != 5:
        raise ValueError(f"{name} must hold 5 coefficients (k1, k2, k11, k22, k12), got {len(t)}")
    return t


def _conic(c, name: str = "conic") -> tuple:
    t = tuple(float(x) for x in c)
    if len(t) != 6:
        raise ValueError(f"{name} must hold 6 coefficients (c0, c1, c2, c11, c22, c12), got {len(t)}")
    if not all(math.isfinite(x) for x in t):
        raise ValueError(f"{name} holds a non-finite coefficient")
    return t


def eq10(a, b) -> tuple:
    """The conic of equation (10), det[grad ln(P1/P0), grad Td] = 0, from the 5-tuples a and b."""
    a1, a2, a11, a22, a12 = _five(a, "a")
    b1, b2, b11, b22, b12 = _five(b, "b")
    return (a1 * b2 - b1 * a2,
            a1 * b12 + 2 * a11 * b2 - a12 * b1 - 2 * a2 * b11,
            a12 * b2 + 2 * a1 * b22 - a2 * b12 - 2 * a22 * b1,
            2 * a11 * b12 - 2 * a12 * b11,
            2 * a12 * b22 - 2 * a22 * b12,
            4 * a11 * b22 - 4 * a22 * b11)


def eq11(b) -> tuple:
    """The conic of equation (11), Td1 - Td0 = 0: (0, b1, b2, b11, b22, b12)."""
    b1, b2, b11, b22, b12 = _five(b, "b")
    return (0.0, b1, b2, b11, b22, b12)


def conic_value(c, x1, x2):
    """The conic c at (x1, x2); numpy arrays are taken element by element."""
    c0, c1, c2, c11, c22, c12 = _conic(c)
    x1 = np.asarray(x1, dtype=float)
    x2 = np.asarray(x2, dtype=float)
    return c0 + c1 * x1 + c2 * x2 + c11 * x1 * x1 + c22 * x2 * x2 + c12 * x1 * x2


# ----------------------------------------------------------------------------- intersections of conics

def _swap(c: tuple) -> tuple:
    c0, c1, c2, c11, c22, c12 = c
    return (c0, c2, c1, c22, c11, c12)


def _terms(c: tuple, x: float, y: float) -> tuple[float, float]:
    """The conic's value at (x, y) and the sum of its terms' sizes there."""
    c0, c1, c2, c11, c22, c12 = c
    t = (c0, c1 * x, c2 * y, c11 * x * x, c22 * y * y, c12 * x * y)
    return sum(t), sum(abs(v) for v in t)


def _rel_residual(c: tuple, x: float, y: float) -> float:
    v, s = _terms(c, x, y)
    if v == 0.0:
        return 0.0
    if not math.isfinite(v) or s == 0.0:
        return math.inf
    return abs(v) / s


def _length(c: tuple) -> float:
    """The least length at which two of the conic's terms of different degrees balance (0 when there
    is none)."""
    c0, c1, c2, c11, c22, c12 = c
    quad = max(abs(c11), abs(c22), abs(c12))
    lin = max(abs(c1), abs(c2))
    con = abs(c0)
    out = []
    if quad > 0 and lin > 0:
        out.append(lin / quad)
    if quad > 0 and con > 0:
        out.append(math.sqrt(con / quad))
    if lin > 0 and con > 0:
        out.append(con / lin)
    return min(out) if out else 0.0


def _vertical_lines(c: tuple) -> list[float]:
    """The values x0 for which the line x1 = x0 lies wholly on the conic."""
    c0, c1, c2, c11, c22, c12 = c
    if c22 != 0.0:
        return []
    if c12 != 0.0:
        x0 = -c2 / c12
        v = c0 + c1 * x0 + c11 * x0 * x0
        s = abs(c0) + abs(c1 * x0) + abs(c11 * x0 * x0)
        return [x0] if abs(v) <= LINE_ZERO * s else []
    if c2 != 0.0:
        return []
    return _real_roots_1d(c11, c1, c0)


def _holds_vertical_line(c: tuple, x0: float) -> bool:
    c0, c1, c2, c11, c22, c12 = c
    if c22 != 0.0:
        return False
    b = c2 + c12 * x0
    sb = abs(c2) + abs(c12 * x0)
    v = c0 + c1 * x0 + c11 * x0 * x0
    sv = abs(c0) + abs(c1 * x0) + abs(c11 * x0 * x0)
    return abs(b) <= LINE_ZERO * sb and abs(v) <= LINE_ZERO * sv


def _real_roots_1d(c2: float, c1: float, c0: float) -> list[float]:
    """Real roots of c2 t^2 + c1 t + c0 (coefficients taken as given; a double root once)."""
    if c2 == 0.0:
        if c1 == 0.0:
            return []
        return [-c0 / c1]
    disc = c1 * c1 - 4.0 * c2 * c0
    scale = c1 * c1 + abs(4.0 * c2 * c0)
    if disc < -EDGE_ZERO * scale:
        return []
    if disc <= EDGE_ZERO * scale:
        return [-c1 / (2.0 * c2)]
    sq = math.sqrt(disc)
    qq = -0.5 * (c1 + math.copysign(sq, c1))
    return sorted([qq / c2, c0 / qq])


def _check_shared_lines(p: tuple, q: tuple) -> None:
    """DegenerateError when the two conics share a line x1 = const or x2 = const."""
    for swapped in (False, True):
        pp, qq = (_swap(p), _swap(q)) if swapped else (p, q)
        name = "x2" if swapped else "x1"
        for x0 in _vertical_lines(pp):
            if _holds_vertical_line(qq, x0):
                raise DegenerateError(f"the two conics share the line {name} = {x0 + 0.0!r}: "
                                      "their common points are not finite in number")
        for x0 in _vertical_lines(qq):
            if _holds_vertical_line(pp, x0):
                raise DegenerateError(f"the two conics share the line {name} = {x0 + 0.0!r}: "
                                      "their common points are not finite in number")


def _y_parts(c: tuple, absolute: bool):
    """The conic as A y^2 + B(x) y + C(x): A, B, C as coefficient arrays in x (low order first), and
    its degree in y."""
    c0, c1, c2, c11, c22, c12 = c
    deg = 2 if c22 != 0.0 else (1 if (c2 != 0.0 or c12 != 0.0) else 0)
    A, B, C = np.array([c22]), np.array([c2, c12]), np.array([c0, c1, c11])
    if absolute:
        A, B, C = np.abs(A), np.abs(B), np.abs(C)
    return A, B, C, deg


def _resultant_y(p: tuple, q: tuple, absolute: bool = False) -> np.ndarray:
    """The resultant of the two conics with respect to x2, a polynomial in x1 of degree at most 4
    (coefficients low order first, length 5), by the Sylvester determinant of the conics' actual
    degrees in x2.  absolute: the same expression on the coefficients' sizes with every difference
    made a sum, a bound on the size of the terms of each coefficient."""
    A1, B1, C1, m = _y_parts(p, absolute)
    A2, B2, C2, n = _y_parts(q, absolute)
    mul = npoly.polymul
    add = npoly.polyadd
    sub = npoly.polyadd if absolute else npoly.polysub
    if m == 2 and n == 2:
        u = sub(mul(A1, C2), mul(A2, C1))
        v = sub(mul(A1, B2), mul(A2, B1))
        w = sub(mul(B1, C2), mul(B2, C1))
        r = sub(mul(u, u), mul(v, w))
    elif m == 2 and n == 1:
        r = add(sub(mul(A1, mul(C2, C2)), mul(mul(B1, B2), C2)), mul(C1, mul(B2, B2)))
    elif m == 1 and n == 2:
        r = add(sub(mul(A2, mul(C1, C1)), mul(mul(B2, B1), C1)), mul(C2, mul(B1, B1)))
    elif m == 1 and n == 1:
        r = sub(mul(B1, C2), mul(B2, C1))
    elif n == 0:
        r = np.array([1.0])
        for _ in range(m):
            r = mul(r, C2)
    else:
        r = np.array([1.0])
        for _ in range(n):
            r = mul(r, C1)
    out = np.zeros(5)
    r = np.asarray(r, dtype=float)
    out[:len(r)] = r
    return out


def _newton(p: tuple, q: tuple, x: float, y: float, lscale: float) -> tuple[float, float, float]:
    """Newton's method on p = q = 0 from (x, y), at most NEWTON_STEPS steps; the iterate of least
    residual (the larger of the two relative residuals) and that residual.  A singular Jacobian (a
    tangent point) takes the least-squares step."""
    def res(u, v):
        return max(_rel_residual(p, u, v), _rel_residual(q, u, v))

    best = (x, y, res(x, y))
    for _ in range(NEWTON_STEPS):
        _, p1, p2, p11, p22, p12 = p
        _, q1, q2, q11, q22, q12 = q
        F = np.array([_terms(p, x, y)[0], _terms(q, x, y)[0]])
        J = np.array([[p1 + 2 * p11 * x + p12 * y, p2 + 2 * p22 * y + p12 * x],
                      [q1 + 2 * q11 * x + q12 * y, q2 + 2 * q22 * y + q12 * x]])
        if not (np.all(np.isfinite(F)) and np.all(np.isfinite(J))):
            break
        det = J[0, 0] * J[1, 1] - J[0, 1] * J[1, 0]
        dsc = abs(J[0, 0] * J[1, 1]) + abs(J[0, 1] * J[1, 0])
        if dsc > 0 and abs(det) > 1e-14 * dsc:
            d = np.array([(-F[0] * J[1, 1] + F[1] * J[0, 1]) / det,
                          (-F[1] * J[0, 0] + F[0] * J[1, 0]) / det])
        else:
            d = np.linalg.lstsq(J, -F, rcond=1e-13)[0]
        x, y = x + float(d[0]), y + float(d[1])
        if not (math.isfinite(x) and math.isfinite(y)):
            break
        r = res(x, y)
        if r < best[2] or (r == best[2] and r == 0.0):
            best = (x, y, r)
        step = math.hypot(d[0], d[1])
        if step <= NEWTON_STOP * max(abs(x), abs(y), lscale):
            break
    return best


def _intersect_eliminating_y(p: tuple, q: tuple) -> list[tuple[float, float]] | None:
    """The real common points, by the resultant with respect to x2; None when that resultant is
    identically zero."""
    r = _resultant_y(p, q)
    rabs = _resultant_y(p, q, absolute=True)
    zero = np.abs(r) <= RESULTANT_ZERO * rabs
    if np.all(zero):
        return None
    top = int(np.nonzero(~zero)[0].max())
    r = r[:top + 1]
    rabs = rabs[:top + 1]
    if top == 0:
        return []
    roots = np.roots(r[::-1])
    rscale = float(np.max(np.abs(roots))) if len(roots) else 0.0
    xs = []
    for z in roots:
        xr = float(z.real)
        if abs(z.imag) <= IMAG_ACCEPT * max(abs(z), rscale):
            xs.append(xr)
            continue
        pw = np.abs(xr) ** np.arange(len(r))
        if abs(float(np.dot(r, xr ** np.arange(len(r))))) <= ROOT_RESIDUAL * float(np.dot(rabs, pw)):
            xs.append(xr)
    lengths = [v for v in (_length(p), _length(q)) if v > 0]
    lfloor = min(lengths) if lengths else 0.0
    cands = []
    for x0 in sorted(set(xs)):
        ys = set()
        for c in (p, q):
            c0, c1, c2, c11, c22, c12 = c
            coeffs = [c22, c2 + c12 * x0, c0 + c1 * x0 + c11 * x0 * x0]
            if any(v != 0.0 for v in coeffs[:2]):
                for z in np.roots(coeffs):
                    ys.add(float(z.real))
        for y0 in sorted(ys):
            x, y, res = _newton(p, q, x0, y0, lfloor)
            if res <= POINT_RESIDUAL:
                cands.append((res, x, y))
    if not cands:
        return []
    kept: list[tuple[float, float]] = []
    for _, x, y in sorted(cands):
        size = max(abs(x), abs(y), lfloor)
        if all(math.hypot(x - u, y - v) > MERGE * max(size, abs(u), abs(v)) for u, v in kept):
            kept.append((x, y))
    return kept


def conic_intersections(p, q) -> list[tuple[float, float]]:
    """Every real common point (x1, x2) of the conics p and q, sorted.

    x2 is eliminated by the resultant (degree at most 4 in x1; the conics' actual degrees in x2 are
    used, so either may be linear in x2 or free of it); each real root (one whose imaginary part is
    small, as at a tangent point, counts as real) gives x2 as a common root of the two conics at that
    x1; each point is polished by Newton's method and kept when both conics vanish there to a relative
    1e-10 of their terms' sizes (at a tangent point the Jacobian is singular and the point is kept on
    its residual); two points closer than 1e-6 of their size (or of the conics' least length scale,
    when larger) are one.  When the resultant
    is identically zero, x1 is eliminated instead.  DegenerateError when a conic is identically zero,
    when both resultants are identically zero, or when the conics share a line x1 = const or
    x2 = const (a shared component: infinitely many common points)."""
    p = _conic(p, "p")
    q = _conic(q, "q")
    for name, c in (("p", p), ("q", q)):
        if all(v == 0.0 for v in c):
            raise DegenerateError(f"conic {name} is identically zero: every point of the plane is on it")
    _check_shared_lines(p, q)
    for swapped in (False, True):
        pp, qq = (_swap(p), _swap(q)) if swapped else (p, q)
        if _y_parts(pp, False)[3] == 0 and _y_parts(qq, False)[3] == 0:
            # Neither depends on the eliminated variable: both are unions of lines across it, and
            # no such line is shared (checked above), so there is no common point.
            return []
        pts = _intersect_eliminating_y(pp, qq)
        if pts is None:
            continue
        if swapped:
            pts = [(y, x) for x, y in pts]
        return sorted(pts)
    raise DegenerateError("the resultants of the two conics with respect to x1 and to x2 are both "
                          "identically zero: the conics share a component")


# ----------------------------------------------------------------------------- the plane (section 4.4)

def _box(box, nvar: int | None = None) -> list[tuple[float, float]]:
    out = []
    for pair in box:
        lo, hi = (float(v) for v in pair)
        if not (math.isfinite(lo) and math.isfinite(hi)) or lo > hi:
            raise ValueError(f"box interval ({lo}, {hi}) must be finite with lo <= hi")
        out.append((lo, hi))
    if nvar is not None and len(out) != nvar:
        raise ValueError(f"box must hold {nvar} intervals, got {len(out)}")
    return out


def _ln_value(a: tuple, a0: float, x1: float, x2: float) -> float:
    a1, a2, a11, a22, a12 = a
    return float(a0 + a1 * x1 + a2 * x2 + a11 * x1 * x1 + a22 * x2 * x2 + a12 * x1 * x2)


def _clean(v: float, size: float) -> float:
    return 0.0 if abs(v) <= EDGE_ZERO * size else v


def plane_extremes(a, b, box, a0: float = 0.0) -> dict:
    """Least and greatest of ln(P1/P0) = a0 + a1 x1 + a2 x2 + a11 x1^2 + a22 x2^2 + a12 x1 x2 on the
    curve of equation (11) (the delay change held at 0) inside a box of the two variables.

    Candidates: "stationary", the common points of equations (10) and (11) in the box; "boundary", the
    points where the curve of equation (11) meets an edge of the box (on an edge that lies wholly on
    the curve: its two ends and the stationary point of the value along it, when on the edge).
    "outside" lists the common points of (10) and (11) outside the box with the limits they break;
    they are not candidates.  "least" and "greatest" are the candidates of least and greatest value
    (on an exact tie the first, stationary before boundary).  A point within 1e-12 of the box's width
    of an edge is on it and is moved onto it.  NoFeasiblePoint when there is no candidate;
    DegenerateError (from conic_intersections) when equations (10) and (11) share a component."""
    a = _five(a, "a")
    b = _five(b, "b")
    bx = _box(box, 2)
    a0 = float(a0)
    p, q = eq10(a, b), eq11(b)
    pts = conic_intersections(p, q)
    tol = [BOX_TOL * (hi - lo) for lo, hi in bx]
    stationary, outside = [], []
    for x in pts:
        breaks, axes = [], []
        for i, ((lo, hi), t) in enumerate(zip(bx, tol)):
            if x[i] < lo - t:
                breaks.append(f"x{i + 1} below its lower limit {lo!r}")
                axes.append(i)
            elif x[i] > hi + t:
                breaks.append(f"x{i + 1} above its upper limit {hi!r}")
                axes.append(i)
        if breaks:
            outside.append({"x": x, "value": _ln_value(a, a0, *x), "breaks": breaks, "axes": axes})
        else:
            xc = tuple(min(max(v, lo), hi) for v, (lo, hi) in zip(x, bx))
            stationary.append({"x": xc, "value": _ln_value(a, a0, *xc), "kind": "stationary"})

    a1, a2, a11, a22, a12 = a
    b1, b2, b11, b22, b12 = b
    boundary = []
    for axis, side in ((0, "lo"), (0, "hi"), (1, "lo"), (1, "hi")):
        v = bx[axis][0] if side == "lo" else bx[axis][1]
        flo, fhi = bx[1 - axis]
        ftol = tol[1 - axis]
        edge = f"x{axis + 1}={side}"
        if axis == 0:    # x1 = v, free t = x2
            c2, c1, c0 = b22, b2 + b12 * v, b1 * v + b11 * v * v
            s1, s0 = abs(b2) + abs(b12 * v), abs(b1 * v) + abs(b11 * v * v)
            va2, va1 = a22, a2 + a12 * v
        else:            # x2 = v, free t = x1
            c2, c1, c0 = b11, b1 + b12 * v, b2 * v + b22 * v * v
            s1, s0 = abs(b1) + abs(b12 * v), abs(b2 * v) + abs(b22 * v * v)
            va2, va1 = a11, a1 + a12 * v
        c1, c0 = _clean(c1, s1), _clean(c0, s0)

        def point(t):
            return (v, t) if axis == 0 else (t, v)

        if c2 == 0.0 and c1 == 0.0 and c0 == 0.0:
            ts = [flo, fhi]
            if va2 != 0.0:
                ts.append(-va1 / (2.0 * va2))
            whole = True
        else:
            ts = _real_roots_1d(c2, c1, c0)
            whole = False
        for t in ts:
            if flo - ftol <= t <= fhi + ftol:
                x = point(min(max(t, flo), fhi) + 0.0)
                boundary.append({"x": x, "value": _ln_value(a, a0, *x), "kind": "boundary", "edge": edge,
                                 "whole_edge": whole})

    cands = stationary + boundary
    if not cands:
        raise NoFeasiblePoint(f"the curve of equation (11) does not meet the box {tuple(bx)}")
    least = min(cands, key=lambda c: c["value"])
    greatest = max(cands, key=lambda c: c["value"])
    return {"stationary": stationary, "outside": outside, "boundary": boundary,
            "least": least, "greatest": greatest, "eq10": p, "eq11": q}


# ----------------------------------------------------------------------------- quadratics in n variables

def _unpack(coef, n: int) -> tuple[float, np.ndarray, np.ndarray]:
    """A design-order quadratic as (constant, linear vector g, upper-triangular U) so that
    q(x) = constant + g.x + x.U.x."""
    coef = np.asarray(coef, dtype=float).reshape(-1)
    need = 1 + n + n * (n + 1) // 2
    if coef.size != need:
        raise ValueError(f"a quadratic in {n} variables (eq1 terms) has {need} coefficients, got {coef.size}")
    U = np.zeros((n, n))
    k = 1 + n
    for i in range(n):
        for j in range(i, n):
            U[i, j] = coef[k]
            k += 1
    return float(coef[0]), coef[1:1 + n].copy(), U


def _quad_value(parts, X: np.ndarray) -> np.ndarray:
    c, g, U = parts
    return c + X @ g + np.einsum("mi,ij,mj->m", X, U, X)


def _quad_grad(parts, x: np.ndarray) -> np.ndarray:
    _, g, U = parts
    return g + (U + U.T) @ x


def quadratic_coef_on_axis(coef, x, j: int):
    """The quadratic of coefficient vector coef (design order, eq1 terms) as c0 + c1 t + c2 t^2 in
    t = x_j with the other variables fixed at x (x[j] is ignored).  x of shape (n,) gives three floats;
    x of shape (m, n) gives three arrays of length m."""
    x = np.asarray(x, dtype=float)
    single = x.ndim == 1
    X = np.atleast_2d(x)
    if X.ndim != 2:
        raise ValueError("x must be a 1-D array of n values or an (m, n) array")
    n = X.shape[1]
    j = int(j)
    if not 0 <= j < n:
        raise ValueError(f"axis {j} is not one of the {n} variables")
    c, g, U = _unpack(coef, n)
    Xz = X.copy()
    Xz[:, j] = 0.0
    c0 = c + Xz @ g + np.einsum("mi,ij,mj->m", Xz, U, Xz)
    c1 = g[j] + Xz @ (U[j, :] + U[:, j])
    c2 = np.full(len(X), U[j, j])
    if single:
        return float(c0[0]), float(c1[0]), float(c2[0])
    return c0, c1, c2


def _values(f, X: np.ndarray) -> np.ndarray:
    v = np.asarray(f(X), dtype=float).reshape(-1)
    if v.size != len(X):
        raise ValueError(f"f returned {v.size} values for {len(X)} points")
    return v


def sample_constraint(f, d_coef, box, n: int, seed: int) -> dict:
    """A fixed-seed dense sampling of {x in box : q_d(x) = q_d(0)}, q_d the quadratic of d_coef
    (design order, eq1 terms, len(box) variables), and the least and greatest of f over it.

    Sample k solves axis j = k mod nvar: the other coordinates are uniform in the box
    (numpy.random.default_rng(seed)), x_j is each real root in [lo_j, hi_j] of q_d(x) - q_d(0) as a
    quadratic in x_j (where that quadratic vanishes for every x_j the sample is skipped).  f is
    vectorised: an (m, nvar) array in, m values out.  Ties go to the earlier sample.
    NoFeasiblePoint when no point is kept."""
    bx = _box(box)
    nvar = len(bx)
    n = int(n)
    if nvar < 1 or n < 1:
        raise ValueError("sample_constraint needs at least one variable and one sample")
    parts = _unpack(d_coef, nvar)
    q0 = parts[0]
    lo = np.array([b[0] for b in bx])
    hi = np.array([b[1] for b in bx])
    rng = np.random.default_rng(seed)
    X = rng.uniform(lo, hi, size=(n, nvar))
    k = np.arange(n)
    pts, order = [], []
    for j in range(nvar):
        idx = k[k % nvar == j]
        if len(idx) == 0:
            continue
        Xj = X[idx]
        c0, c1, c2 = quadratic_coef_on_axis(d_coef, Xj, j)
        c0 = c0 - q0
        roots = []
        if c2[0] == 0.0:
            ok = c1 != 0.0
            t = np.full(len(idx), np.nan)
            t[ok] = -c0[ok] / c1[ok]
            roots.append((t, 0))
        else:
            disc = c1 * c1 - 4.0 * c2 * c0
            ok = disc >= 0.0
            sq = np.sqrt(np.where(ok, disc, 0.0))
            qq = -0.5 * (c1 + np.where(c1 >= 0.0, sq, -sq))
            t1 = np.where(ok, qq / c2, np.nan)
            with np.errstate(divide="ignore", invalid="ignore"):
                t2 = np.where(ok & (qq != 0.0) & (disc > 0.0), c0 / qq, np.nan)
            roots.append((t1, 0))
            roots.append((t2, 1))
        for t, r in roots:
            inside = np.isfinite(t) & (t >= lo[j]) & (t <= hi[j])
            P = Xj[inside].copy()
            P[:, j] = t[inside]
            pts.append(P)
            order.append(np.column_stack([idx[inside], np.full(int(inside.sum()), r)]))
    P = np.concatenate(pts) if pts else np.zeros((0, nvar))
    if len(P) == 0:
        raise NoFeasiblePoint("no sample of the box lies on the constraint set")
    o = np.concatenate(order)
    srt = np.lexsort((o[:, 1], o[:, 0]))
    P = P[srt]
    v = _values(f, P)
    resid = np.abs(_quad_value(parts, P) - q0)
    il, ig = int(np.argmin(v)), int(np.argmax(v))
    return {"n_tried": n, "n_points": int(len(P)),
            "least": {"x": tuple(float(t) for t in P[il]), "value": float(v[il])},
            "greatest": {"x": tuple(float(t) for t in P[ig]), "value": float(v[ig])},
            "max_constraint_residual": float(resid.max())}


# ----------------------------------------------------------------------------- four variables (SLSQP)

def _multipliers(gf: np.ndarray, gq: np.ndarray, x: np.ndarray, bx, sense: str) -> dict:
    """grad f = lambda grad q + sum mu_i e_i over the active bounds, by least squares, and whether the
    multipliers' signs are those of a least (sense "least") or greatest value."""
    active = []
    for i, (lo, hi) in enumerate(bx):
        w = hi - lo
        if abs(x[i] - lo) <= ACTIVE_TOL * w:
            active.append({"axis": i, "bound": "lower", "limit": lo})
        elif abs(x[i] - hi) <= ACTIVE_TOL * w:
            active.append({"axis": i, "bound": "upper", "limit": hi})
    cols = [gq] + [np.eye(len(x))[a["axis"]] for a in active]
    M = np.column_stack(cols)
    sol = np.linalg.lstsq(M, gf, rcond=None)[0]
    gnorm = float(np.linalg.norm(gf))
    resid = float(np.linalg.norm(gf - M @ sol)) / max(1.0, gnorm)
    tol = SIGN_TOL * max(1.0, gnorm)
    mu, ok = [], True
    for a, m in zip(active, sol[1:]):
        m = float(m)
        mu.append({"axis": a["axis"], "bound": a["bound"], "mu": m})
        # Least: at a lower bound mu >= 0, at an upper bound mu <= 0; greatest: the reverse.
        want_nonneg = (a["bound"] == "lower") == (sense == "least")
        if (want_nonneg and m < -tol) or (not want_nonneg and m > tol):
            ok = False
    return {"lambda": float(sol[0]), "mu": mu, "active": active, "kkt_residual": resid, "kkt_signs_ok": ok}


def four_axis_extremes(f, grad_f, d_coef, box, starts, maxiter: int = 200) -> dict:
    """Least and greatest of f subject to q_d(x) = q_d(0) (q_d the quadratic of d_coef, design order,
    eq1 terms) and x in the box, by Lagrange multipliers with the box's bounds as Karush-Kuhn-Tucker
    conditions: scipy.optimize.minimize(method="SLSQP") with the analytic gradient of q_d, from every
    start (clipped into the box), minimising f for the least and -f for the greatest.

    f and grad_f take one point, a 1-D array of nvar values: f returns its value (a float or an array
    of one value), grad_f its gradient (nvar values, or an array of shape (1, nvar)).  A run is kept
    when it converged, lies in the box (within 1e-12 of the width; clipped) and
    |q_d(x) - q_d(0)| <= 1e-9 (1 + max |d_coef[1:]|).  For the kept least and greatest: the multiplier
    lambda of the constraint and mu of each active bound (|x_i - bound| <= 1e-9 of the width) from
    grad f = lambda grad q_d + sum mu_i e_i by least squares, the residual of that equation relative
    to max(1, |grad f|), and kkt_signs_ok (least: mu >= 0 at a lower bound, <= 0 at an upper bound;
    greatest: the reverse), reported, not used to choose.  NoFeasiblePoint when no run is kept for a
    sense."""
    from scipy.optimize import minimize

    bx = _box(box)
    nvar = len(bx)
    parts = _unpack(d_coef, nvar)
    q0 = parts[0]
    dscale = float(np.max(np.abs(np.asarray(d_coef, dtype=float)[1:]))) if nvar else 0.0
    ctol = CONSTRAINT_TOL * (1.0 + dscale)
    lo = np.array([b[0] for b in bx])
    hi = np.array([b[1] for b in bx])
    width = hi - lo

    def fval(x):
        v = np.asarray(f(np.asarray(x, dtype=float).copy()), dtype=float).reshape(-1)
        if v.size != 1:
            raise ValueError(f"f returned {v.size} values for one point")
        return float(v[0])

    def fgrad(x):
        g = np.asarray(grad_f(np.asarray(x, dtype=float).copy()), dtype=float).reshape(-1)
        if g.size != nvar:
            raise ValueError(f"grad_f returned {g.size} values for one point of {nvar} variables")
        return g

    def cons(x):
        return float(_quad_value(parts, np.asarray(x, dtype=float)[None, :])[0] - q0)

    def cons_jac(x):
        return _quad_grad(parts, np.asarray(x, dtype=float))

    constraint = [{"type": "eq", "fun": cons, "jac": cons_jac}]
    runs = []
    best = {"least": None, "greatest": None}
    for sense, sign in (("least", 1.0), ("greatest", -1.0)):
        for si, s in enumerate(starts):
            x0 = np.clip(np.asarray(s, dtype=float).reshape(-1), lo, hi)
            if x0.size != nvar:
                raise ValueError(f"start {si} has {x0.size} values, the box {nvar}")
            res = minimize(lambda x: sign * fval(x), x0, jac=lambda x: sign * fgrad(x), method="SLSQP",
                           bounds=bx, constraints=constraint, options={"maxiter": int(maxiter), "ftol": 1e-12})
            x = np.asarray(res.x, dtype=float)
            in_box = bool(np.all(x >= lo - BOX_TOL * width) and np.all(x <= hi + BOX_TOL * width))
            xc = np.clip(x, lo, hi)
            cres = abs(cons(xc))
            value = fval(xc)
            kept = bool(res.success) and in_box and cres <= ctol and math.isfinite(value)
            runs.append({"start": si, "sense": sense, "success": bool(res.success), "message": str(res.message),
                         "x": tuple(float(v) for v in x), "value": fval(x), "kept": kept})
            if kept:
                cur = best[sense]
                if cur is None or (value < cur["value"] if sense == "least" else value > cur["value"]):
                    best[sense] = {"x": tuple(float(v) for v in xc), "value": value, "start": si,
                                   "constraint_residual": cres, "_x": xc}
    out = {"runs": runs}
    for sense in ("least", "greatest"):
        b = best[sense]
        if b is None:
            raise NoFeasiblePoint(f"no run of the solver for the {sense} value converged to a point of the "
                                  "box on the constraint")
        xc = b.pop("_x")
        b.update(_multipliers(fgrad(xc), _quad_grad(parts, xc), xc, bx, sense))
        out[sense] = b
    return out
