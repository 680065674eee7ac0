"""Table cells and their centres (ucurve.liberty.centres): which intervals of a written index are
cells, the bilinear value at a centre, the ratio of its error to the unseen-point limit, the axis a
missing cell is halved on, and the rows of the centre check.  Tables here are made up by the test:
a bilinear part whose four corners all differ plus a known error planted at one centre."""
from __future__ import annotations

import math

import pytest

from ucurve import gates, spec
from ucurve.liberty import centres as cen, nldm

B = spec.load()["bounds"]
TABLES = nldm.TABLES
I1 = [0.01, 0.03, 0.08, 0.2, 0.5, 1.5]          # slews (ns): 5 intervals, none equal
I2 = [0.0005, 0.002, 0.006, 0.02, 0.07, 0.3]    # loads (pF)


def bil(s, l, k=0):
    """A bilinear function whose values at the corners of every cell all differ (ns)."""
    return 0.02 + 0.1 * k + 0.3 * s + 2.0 * l + 1.5 * s * l


def table(k=0):
    return [[bil(s, l, k) for l in I2] for s in I1]


def test_cells_of_a_full_index_are_every_interval():
    assert cen.cells(I1, I1) == list(range(len(I1) - 1))


def test_a_gap_of_a_sampled_index_is_not_a_cell():
    full = I1 + [2.0, 3.0]
    sampled = [0.01, 0.03, 0.2, 0.5, 3.0]      # 0.03 -> 0.2 skips 0.08; 0.5 -> 3.0 skips 1.5 and 2.0
    assert cen.cells(sampled, full) == [0, 2]


def test_an_index_value_off_the_full_index_is_refused():
    with pytest.raises(cen.CentreError, match="not points of the full index"):
        cen.cells([0.01, 0.04], I1)


@pytest.mark.parametrize("what", ["not increasing", "empty", "not a number"])
def test_a_garbled_index_is_refused(what):
    bad = {"not increasing": [0.01, 0.2, 0.08], "empty": [], "not a number": [0.01, "x"]}[what]
    with pytest.raises(ValueError):
        cen.cells(bad, I1)


def test_bilinear_centre_is_the_interpolation_there():
    t = table()
    for i in (0, 2, 4):
        for j in (0, 3, 4):
            s, l = cen.centre(I1, I2, i, j)
            assert cen.bilinear_centre(t, i, j) == pytest.approx(nldm.interp(I1, I2, t, s, l), rel=1e-12)
            assert cen.bilinear_centre(t, i, j) == pytest.approx(bil(s, l), rel=1e-12)


@pytest.mark.parametrize("ref,kind", [(0.5, "relative"), (0.01, "absolute")])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("over,ok", [(0.999, True), (1.001, False)])
def test_ratio_just_inside_and_just_past_the_limit(ref, kind, sign, over, ok):
    """5 % of a large value, 2 ps of a small one; the model above and below the simulation."""
    lim = gates.unseen_limit(ref, B)
    assert (lim == B["unseen_rel"] * ref) if kind == "relative" else (lim == B["unseen_abs_ns"])
    r = cen.ratio(ref + sign * over * lim, ref, B)
    assert (r <= 1.0) is ok and r == pytest.approx(over, rel=1e-9)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "0.1", True])
def test_ratio_of_a_garbled_value_fails(bad):
    with pytest.raises(cen.CentreError):
        cen.ratio(bad, 0.1, B)
    with pytest.raises(cen.CentreError):
        cen.ratio(0.1, bad, B)


def off(m, over, sign):
    """The simulated value v at which the table's value m is over * limit(v) off: m - v = sign *
    over * limit(v) (a fixed point; the limit depends on v)."""
    v = m
    for _ in range(60):
        v = m - sign * over * gates.unseen_limit(v, B)
    assert abs(abs(m - v) / gates.unseen_limit(v, B) - over) < 1e-9
    return v


def _arc(k=0):
    return {e: table(k + n) for n, e in enumerate(TABLES)}


@pytest.mark.parametrize("entry", TABLES)
@pytest.mark.parametrize("over,ok", [(0.99, True), (1.01, False)])
def test_cell_ratio_finds_the_entry_that_misses(entry, over, ok):
    t = _arc()
    i, j = 3, 1
    sim = {e: cen.bilinear_centre(t[e], i, j) for e in TABLES}
    sim[entry] = off(sim[entry], over, +1)
    r, where = cen.cell_ratio(t, i, j, sim, B)
    assert where == entry and (r <= 1.0) is ok, (r, where)


def test_cell_ratio_of_a_missing_entry_fails():
    t = _arc()
    sim = {e: 0.1 for e in TABLES[:-1]}
    with pytest.raises(cen.CentreError, match=TABLES[-1]):
        cen.cell_ratio(t, 0, 0, sim, B)


@pytest.mark.parametrize("first,second,want", [(0.3, 0.8, 2), (0.8, 0.3, 1), (0.5, 0.5, 1)])
def test_split_axis_takes_the_worse_edge_in_both_orders(first, second, want):
    assert cen.split_axis(first, second) == want


@pytest.mark.parametrize("slew_open,load_open,want", [(True, False, 1), (False, True, 2), (False, False, None)])
def test_split_axis_never_takes_a_full_axis(slew_open, load_open, want):
    # the load edge is the worse, the slew edge the better: an axis that is full is never chosen
    assert cen.split_axis(0.2, 0.9, slew_open, load_open) == want
    assert cen.split_axis(0.9, 0.2, slew_open, load_open) == want


@pytest.mark.parametrize("bad", [-0.1, float("nan"), None])
def test_split_axis_refuses_a_garbled_ratio(bad):
    with pytest.raises(cen.CentreError):
        cen.split_axis(bad, 0.3)


@pytest.mark.parametrize("axis", [1, 2])
def test_edge_ratio_reads_the_edges_of_its_axis(axis):
    t = table()
    i, j = 2, 3
    # exact edge values except one, 1.5 limits off on the second edge of this axis
    if axis == 1:
        pts = [(cen.centre(I1, I2, i, j)[0], I2[j]), (cen.centre(I1, I2, i, j)[0], I2[j + 1])]
    else:
        pts = [(I1[i], cen.centre(I1, I2, i, j)[1]), (I1[i + 1], cen.centre(I1, I2, i, j)[1])]
    sims = [bil(*p) for p in pts]
    assert cen.edge_ratio(t, i, j, axis, tuple(sims), B) == pytest.approx(0.0, abs=1e-9)
    sims[1] = off(sims[1], 1.5, -1)
    assert cen.edge_ratio(t, i, j, axis, tuple(sims), B) == pytest.approx(1.5, rel=1e-9)
    other = 2 if axis == 1 else 1
    # the other axis's edges are exact values of the bilinear function: the planted error is not there
    if other == 1:
        q = [(cen.centre(I1, I2, i, j)[0], I2[j]), (cen.centre(I1, I2, i, j)[0], I2[j + 1])]
    else:
        q = [(I1[i], cen.centre(I1, I2, i, j)[1]), (I1[i + 1], cen.centre(I1, I2, i, j)[1])]
    assert cen.edge_ratio(t, i, j, other, tuple(bil(*p) for p in q), B) == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------ rows of the centre check

def _points(plant=None):
    """Independent values at every centre, equal to the table's bilinear value, except the planted
    ((i, j), entry, over, sign): that centre's value set so that |table - value| = over * limit."""
    arc = _arc()
    pts = []
    for i in range(len(I1) - 1):
        for j in range(len(I2) - 1):
            s, l = cen.centre(I1, I2, i, j)
            vals = {e: bil(s, l, n) for n, e in enumerate(TABLES)}
            if plant and plant[0] == (i, j):
                e, over, sign = plant[1], plant[2], plant[3]
                vals[e] = off(vals[e], over, sign)
            pts.append({"slew": s, "load": l, "values": vals})
    return arc, pts


def test_rows_of_an_exact_table_pass():
    arc, pts = _points()
    v = gates.unseen_verdict(cen.table_rows(I1, I2, arc, pts, "x A"))
    assert v["ok"] and len(v["groups"]) == 4
    assert all(g["n"] == 25 and g["worst_abs"] < 1e-12 for g in v["groups"].values())


N = len(I1) - 2      # the last interval of each axis


@pytest.mark.parametrize("cell", [(0, 0), (0, 2), (0, N), (2, 0), (2, 2), (2, N), (N, 0), (N, 2), (N, N)])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("entry", ["cell_fall", "rise_transition"])
def test_one_cell_past_its_limit_among_passing_cells(cell, sign, entry):
    """One centre just past the limit, in the first, a middle or the last interval of each axis, on
    either side: its group alone fails, and names that centre; just inside, everything passes."""
    for over, ok in ((1.01, False), (0.99, True)):
        arc, pts = _points((cell, entry, over, sign))
        v = gates.unseen_verdict(cen.table_rows(I1, I2, arc, pts, "x A"))
        g = v["groups"][f"x A {entry}"]
        assert g["ok"] is ok and v["ok"] is ok, (cell, over, g)
        assert all(x["ok"] for n, x in v["groups"].items() if n != f"x A {entry}")
        s, l = cen.centre(I1, I2, *cell)
        assert g["worst_row"] == f"x A {entry} at slew {s:.4g} ns load {l:.4g} pF"
        assert g["worst_ratio"] == pytest.approx(over, rel=1e-6)


@pytest.mark.parametrize("what", ["ragged", "nan", "missing table", "short index"])
def test_a_garbled_table_fails(what):
    arc, pts = _points()
    i1 = list(I1)
    if what == "ragged":
        arc["cell_rise"][2] = arc["cell_rise"][2][:-1]
    elif what == "nan":
        arc["fall_transition"][1][1] = math.nan
    elif what == "missing table":
        del arc["cell_fall"]
    else:
        i1 = i1[:-1]
    with pytest.raises((ValueError, cen.CentreError)):
        cen.table_rows(i1, I2, arc, pts, "x A")


def test_a_garbled_value_fails_the_verdict():
    arc, pts = _points()
    pts[3]["values"]["cell_rise"] = math.nan
    v = gates.unseen_verdict(cen.table_rows(I1, I2, arc, pts, "x A"))
    assert v["ok"] is False and v["why"]


# --------------------------------------------------------- interpolation on a refined index

def test_interpolation_on_a_refined_index_off_the_grid_and_in_the_last_interval():
    """A table whose index took an added value in its last interval of both axes, its corners all
    different: bilinear inside each new half-cell, off the grid on both axes."""
    a1 = sorted(I1 + [1.0])            # the last slew interval 0.5-1.5 halved
    a2 = sorted(I2 + [0.185])          # the last load interval 0.07-0.3 halved
    f = lambda s, l: 0.05 + 0.2 * s + 3.0 * l + 0.7 * s * l + 0.01 * s * s   # not bilinear across the halves
    t = [[f(s, l) for l in a2] for s in a1]
    for s, l, cell in ((1.2, 0.25, (5, 5)), (0.7, 0.1, (4, 4)), (1.4, 0.08, (5, 4))):
        i, j = cell
        assert a1[i] < s < a1[i + 1] and a2[j] < l < a2[j + 1]
        u, w = (s - a1[i]) / (a1[i + 1] - a1[i]), (l - a2[j]) / (a2[j + 1] - a2[j])
        want = ((1 - u) * (1 - w) * t[i][j] + u * (1 - w) * t[i + 1][j] + (1 - u) * w * t[i][j + 1]
                + u * w * t[i + 1][j + 1])
        assert nldm.interp(a1, a2, t, s, l) == pytest.approx(want, rel=1e-12)
