"""ucurve.liberty.nldm: OpenSTA-style table lookup and the path sum."""
import importlib.util
import math
from pathlib import Path

import pytest

from ucurve.liberty import nldm

# a bilinear function with distinct non-zero coefficients: bilinear lookup is exact for it,
# inside the grid and outside it, whatever interval is used
A, B, C, D = 0.3, 1.7, -2.9, 5.3
I1 = [0.1, 0.4, 1.0]
I2 = [0.01, 0.05, 0.2, 0.3]


def bil(x1, x2, a=A, b=B, c=C, d=D):
    return a + b * x1 + c * x2 + d * x1 * x2


def bil_table(i1, i2, a, b, c, d):
    return [[bil(x1, x2, a, b, c, d) for x2 in i2] for x1 in i1]


BIL = bil_table(I1, I2, A, B, C, D)


def test_bilinear_table_corners_all_differ():
    flat = [v for row in BIL for v in row]
    assert len(set(flat)) == len(flat)


@pytest.mark.parametrize("x1,x2", [
    (0.25, 0.03),      # off the grid in both axes, first intervals
    (0.7, 0.25),       # last interval of each axis
    (0.7, 0.03),       # last interval of axis 1, first of axis 2
    (0.25, 0.25),      # first of axis 1, last of axis 2
    (1.6, 0.5),        # beyond the last index of both axes
    (1.6, 0.1),        # beyond the last index of axis 1 only
    (0.3, 0.45),       # beyond the last index of axis 2 only
    (0.02, 0.001),     # below the first index of both axes
    (0.4, 0.05),       # on a grid point
    (1.0, 0.3),        # on the last grid point
])
def test_interp_bilinear_exact(x1, x2):
    assert nldm.interp(I1, I2, BIL, x1, x2) == pytest.approx(bil(x1, x2), rel=1e-12, abs=1e-12)


# a table that is not bilinear: the interval chosen matters
NI1 = [1.0, 2.0, 4.0]
NI2 = [10.0, 20.0, 40.0]
NB = [[1.0, 3.0, 8.0],
      [2.0, 7.0, 11.0],
      [5.0, 6.0, 20.0]]


@pytest.mark.parametrize("x1,x2,want", [
    # (1,10)-(2,20) cell at its centre: (1 + 3 + 2 + 7) / 4
    (1.5, 15.0, 3.25),
    # last interval of both axes, cell (2,20)-(4,40) at its centre: (7 + 11 + 6 + 20) / 4
    (3.0, 30.0, 11.0),
    # last interval of axis 1 (d1 = 0.5), first of axis 2 (d2 = 0.2):
    # 0.5*0.8*2 + 0.5*0.8*5 + 0.5*0.2*6 + 0.5*0.2*7
    (3.0, 12.0, 4.1),
    # beyond the last index: last cell, d1 = (6-2)/2 = 2, d2 = (50-20)/20 = 1.5:
    # (-1)(-0.5)*7 + 2(-0.5)*6 + 2*1.5*20 + (-1)(1.5)*11 = 3.5 - 6 + 60 - 16.5
    (6.0, 50.0, 41.0),
    # below the first index: first cell, d1 = -0.5, d2 = -0.5:
    # 1.5*1.5*1 + (-0.5)(1.5)*2 + 0.25*7 + 1.5*(-0.5)*3 = 2.25 - 1.5 + 1.75 - 2.25
    (0.5, 5.0, 0.25),
    # on the last grid point and on an inner one
    (4.0, 40.0, 20.0),
    (2.0, 20.0, 7.0),
])
def test_interp_not_bilinear_worked_values(x1, x2, want):
    assert nldm.interp(NI1, NI2, NB, x1, x2) == pytest.approx(want, rel=1e-12)


# Off-centre points: a table whose values are not bilinear (the s**2 and l**2 terms: along neither
# axis is a line exact) and whose corners all differ, on axes of unequal steps; points at fractions
# 0.3 and 0.8 of an interval, where the four corners weigh 0.06, 0.14, 0.24 and 0.56.  The expected
# value is the bilinear blend of the cell's corners, computed here.
OS = [0.01, 0.05, 0.2, 0.6, 1.5]          # index_1 (input transition)
OL = [0.005, 0.02, 0.1, 0.4, 1.2]         # index_2 (load)


def off_value(s, l):
    return 3 * s + 7 * l + 11 * s * l + s ** 2 + 2 * l ** 2


OFF = [[off_value(s, l) for l in OL] for s in OS]


def blend(a, b, f1, f2):
    """The point at fraction f1 of OS[a]..OS[a+1] and f2 of OL[b]..OL[b+1], and the bilinear blend of
    that cell's four corners."""
    x1 = OS[a] + f1 * (OS[a + 1] - OS[a])
    x2 = OL[b] + f2 * (OL[b + 1] - OL[b])
    v = ((1 - f1) * (1 - f2) * OFF[a][b] + f1 * (1 - f2) * OFF[a + 1][b]
         + (1 - f1) * f2 * OFF[a][b + 1] + f1 * f2 * OFF[a + 1][b + 1])
    return x1, x2, v


LAST = len(OS) - 2
OFF_CENTRE = [
    (LAST, LAST, 0.3, 0.8),     # last interval of both axes
    (LAST, LAST, 0.8, 0.3),
    (LAST, 1, 0.3, 0.8),        # last interval of index_1, an interior one of index_2
    (1, LAST, 0.8, 0.3),        # an interior interval of index_1, the last of index_2
    (2, 1, 0.3, 0.8),           # interior intervals of both
]


def _nldm_mutant(tmp_path, old, new):
    src = Path(nldm.__file__).read_text()
    assert src.count(old) == 1, f"planted bug: {old!r} is in ucurve/liberty/nldm.py {src.count(old)} times, not once"
    name = f"nldm_mutant_{len(list(tmp_path.glob('nldm_mutant_*.py')))}"
    path = tmp_path / f"{name}.py"
    path.write_text(src.replace(old, new))
    sp = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(sp)
    sp.loader.exec_module(mod)
    return mod


NLDM_BUGS = [
    # the two axes' weights swapped
    ("    d1 = (x1 - i1[a]) / (i1[a + 1] - i1[a])\n    d2 = (x2 - i2[b]) / (i2[b + 1] - i2[b])\n    return ((1",
     "    d2 = (x1 - i1[a]) / (i1[a + 1] - i1[a])\n    d1 = (x2 - i2[b]) / (i2[b + 1] - i2[b])\n    return ((1"),
    # a point inside the last interval extrapolated from the interval before it
    ("    lo, hi = 0, n - 1\n", "    lo, hi = 0, n - 2\n"),
    ("    a = axis_interval(i1, x1)\n", "    a = min(axis_interval(i1, x1), len(i1) - 3)\n"),     # index_1 only
    ("    b = axis_interval(i2, x2)\n", "    b = min(axis_interval(i2, x2), len(i2) - 3)\n"),     # index_2 only
    # each corner given the other corner's weight along index_1
    ("            + d1 * (1 - d2) * v[a + 1][b]\n", "            + d1 * (1 - d2) * v[a][b]\n"),
    ("    return ((1 - d1) * (1 - d2) * v[a][b]\n", "    return ((1 - d1) * (1 - d2) * v[a + 1][b]\n"),
]


def test_interp_off_centre_in_the_last_interval(tmp_path):
    """ucurve.liberty.nldm.interp (the Liberty lookup of the unseen-point check) and nldm.path_delay (the
    calculator's path sum in ucurve.signoff.chain, through the same lookup) at off-centre points."""
    flat = [v for row in OFF for v in row]
    assert len(set(flat)) == len(flat)

    def check(mod):
        for a, b, f1, f2 in OFF_CENTRE:
            x1, x2, want = blend(a, b, f1, f2)
            got = mod.interp(OS, OL, OFF, x1, x2)
            assert got == pytest.approx(want, rel=1e-12), (a, b, f1, f2)
            assert mod.axis_interval(OS, x1) == a and mod.axis_interval(OL, x2) == b, (a, b)
            # not bilinear: the blend differs from the function itself
            assert abs(want - off_value(x1, x2)) > 1e-4
            arc = {"index_1": OS, "index_2": OL, **{k: OFF for k in mod.TABLES}}
            total, per = mod.path_delay([(arc, "positive_unate", x2)], x1, "rise")
            assert total == pytest.approx(want, rel=1e-12) and per[0][1] == pytest.approx(want, rel=1e-12)

    check(nldm)
    # the checks are not blind: axes swapped, the wrong interval, a wrong corner weight each change
    # the value by more than the tolerance
    for a, b, f1, f2 in OFF_CENTRE[:4]:
        x1, x2, want = blend(a, b, f1, f2)
        swapped = blend(a, b, f2, f1)[2]
        assert abs(swapped - want) > 1e-3 * abs(want)
    for old, new in NLDM_BUGS:
        with pytest.raises(AssertionError):
            check(_nldm_mutant(tmp_path, old, new))


def test_interp_beyond_last_index_is_not_clamped():
    # a clamp to the grid would give the last corner, 20
    assert nldm.interp(NI1, NI2, NB, 6.0, 50.0) != pytest.approx(20.0)


def test_axis_interval_matches_opensta_rule():
    ax = [1.0, 2.0, 4.0]
    assert [nldm.axis_interval(ax, x) for x in (0.0, 1.0, 1.5, 2.0, 3.9, 4.0, 9.0)] == [0, 0, 0, 1, 1, 1, 1]


def test_single_point_axes():
    assert nldm.interp([0.5], [1.0, 3.0], [[2.0, 6.0]], 9.0, 2.0) == pytest.approx(4.0)
    assert nldm.interp([1.0, 3.0], [0.5], [[2.0], [6.0]], 2.0, 9.0) == pytest.approx(4.0)
    assert nldm.interp([0.5], [0.5], [[2.5]], 9.0, 9.0) == 2.5


@pytest.mark.parametrize("i1,i2,vals,x1,x2", [
    (NI1, NI2, [[1.0, 3.0, 8.0], [2.0, 7.0], [5.0, 6.0, 20.0]], 1.5, 15.0),        # ragged
    (NI1, NI2, [[1.0, 3.0, 8.0], [2.0, 7.0, 11.0]], 1.5, 15.0),                    # rows != len(index_1)
    ([1.0, 1.0, 4.0], NI2, NB, 1.5, 15.0),                                         # repeated index
    (NI1, [10.0, 40.0, 20.0], NB, 1.5, 15.0),                                      # decreasing index
    (NI1, NI2, [[1.0, math.nan, 8.0], [2.0, 7.0, 11.0], [5.0, 6.0, 20.0]], 1.5, 15.0),  # NaN value
    ([1.0, math.nan, 4.0], NI2, NB, 1.5, 15.0),                                    # NaN index
    (NI1, NI2, NB, math.nan, 15.0),                                                # NaN point
    (NI1, NI2, NB, 1.5, math.inf),                                                 # infinite point
    (NI1, NI2, [[1.0, None, 8.0], [2.0, 7.0, 11.0], [5.0, 6.0, 20.0]], 1.5, 15.0),  # missing value
    (NI1, NI2, ["1, 3, 8", "2, 7, 11", "5, 6, 20"], 1.5, 15.0),                    # rows as strings
    ([], NI2, [], 1.5, 15.0),                                                      # empty axis
])
def test_garbled_table_raises(i1, i2, vals, x1, x2):
    with pytest.raises(ValueError):
        nldm.interp(i1, i2, vals, x1, x2)


# ---- path sum ----------------------------------------------------------------------------

P1 = [0.02, 0.1, 0.6]        # input transition
P2 = [0.001, 0.01, 0.08]     # load
COEF = {
    # stage 0: (a, b, c, d) of each table
    0: {"cell_rise": (0.05, 0.31, 4.3, 2.1), "cell_fall": (0.03, 0.17, 2.9, 1.3),
        "rise_transition": (0.02, 0.43, 9.1, 1.7), "fall_transition": (0.015, 0.29, 5.3, 0.9)},
    1: {"cell_rise": (0.04, 0.23, 6.7, 1.1), "cell_fall": (0.025, 0.37, 3.1, 2.7),
        "rise_transition": (0.03, 0.51, 11.3, 2.3), "fall_transition": (0.011, 0.21, 7.7, 1.9)},
}


def arc(k, swap=False):
    t = {"index_1": P1, "index_2": P2}
    for name, co in COEF[k].items():
        t[name] = bil_table(P1, P2, *co)
    if swap:
        t["cell_rise"], t["cell_fall"] = t["cell_fall"], t["cell_rise"]
        t["rise_transition"], t["fall_transition"] = t["fall_transition"], t["rise_transition"]
    return t


def expect(stages_coef, slew, edge):
    """The path sum from the closed forms of the bilinear tables (no table lookup)."""
    total, per = 0.0, []
    for co, sense, load in stages_coef:
        if sense == "negative_unate":
            edge = "fall" if edge == "rise" else "rise"
        c = load[edge] if isinstance(load, dict) else load
        d = bil(slew, c, *co[f"cell_{edge}"])
        slew = bil(slew, c, *co[f"{edge}_transition"])
        total += d
        per.append((d, slew, edge))
    return total, per


PINS = {"A": {"rise_capacitance": 0.0047, "fall_capacitance": 0.0031}}
LOAD0 = {"rise": PINS["A"]["rise_capacitance"], "fall": PINS["A"]["fall_capacitance"]}
LOAD1 = 0.02


def test_pin_cap_by_edge():
    assert nldm.pin_cap(PINS, "A", "rise") == 0.0047
    assert nldm.pin_cap(PINS, "A", "fall") == 0.0031
    with pytest.raises(ValueError):
        nldm.pin_cap(PINS, "A", "high")
    with pytest.raises(KeyError):
        nldm.pin_cap(PINS, "B", "rise")
    with pytest.raises(KeyError):
        nldm.pin_cap({"A": {"rise_capacitance": 0.001}}, "A", "fall")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_path_two_stages(edge):
    stages = [(arc(0), "positive_unate", LOAD0), (arc(1), "negative_unate", LOAD1)]
    total, per = nldm.path_delay(stages, 0.07, edge)
    want_total, want_per = expect([(COEF[0], "positive_unate", LOAD0), (COEF[1], "negative_unate", LOAD1)],
                                  0.07, edge)
    assert total == pytest.approx(want_total, rel=1e-12)
    for (d, s, e), (wd, ws, we) in zip(per, want_per):
        assert e == we
        assert d == pytest.approx(wd, rel=1e-12)
        assert s == pytest.approx(ws, rel=1e-12)
    assert per[0][2] == edge and per[1][2] == ("fall" if edge == "rise" else "rise")
    assert total == pytest.approx(sum(d for d, _, _ in per), rel=1e-15)


def test_path_changes_with_edge_tables_and_sense():
    base = [(arc(0), "positive_unate", LOAD0), (arc(1), "negative_unate", LOAD1)]
    t_rise, _ = nldm.path_delay(base, 0.07, "rise")
    t_fall, _ = nldm.path_delay(base, 0.07, "fall")
    assert t_rise != pytest.approx(t_fall, rel=1e-6)
    # rise and fall tables of stage 0 swapped
    swapped = [(arc(0, swap=True), "positive_unate", LOAD0), (arc(1), "negative_unate", LOAD1)]
    t_swap, _ = nldm.path_delay(swapped, 0.07, "rise")
    assert t_swap != pytest.approx(t_rise, rel=1e-6)
    # sense of stage 0 flipped
    flipped = [(arc(0), "negative_unate", LOAD0), (arc(1), "negative_unate", LOAD1)]
    t_flip, per = nldm.path_delay(flipped, 0.07, "rise")
    assert t_flip != pytest.approx(t_rise, rel=1e-6)
    assert [e for _, _, e in per] == ["fall", "rise"]
    want, _ = expect([(COEF[0], "negative_unate", LOAD0), (COEF[1], "negative_unate", LOAD1)], 0.07, "rise")
    assert t_flip == pytest.approx(want, rel=1e-12)
    # the load of stage 0 is taken by its output edge
    fixed = [(arc(0), "positive_unate", LOAD0["fall"]), (arc(1), "negative_unate", LOAD1)]
    t_fixed, _ = nldm.path_delay(fixed, 0.07, "rise")
    assert t_fixed != pytest.approx(t_rise, rel=1e-6)


def test_worst_edge_both_orders():
    # edge-independent loads, so that swapping every rise and fall table swaps the two totals
    base = [(arc(0), "positive_unate", 0.004), (arc(1), "negative_unate", LOAD1)]
    swapped = [(arc(0, swap=True), "positive_unate", 0.004), (arc(1, swap=True), "negative_unate", LOAD1)]
    r, _ = nldm.path_delay(base, 0.07, "rise")
    f, _ = nldm.path_delay(base, 0.07, "fall")
    assert r != pytest.approx(f, rel=1e-6)
    edge, total, _ = nldm.worst_edge(base, 0.07)
    assert total == max(r, f)
    assert edge == ("rise" if r > f else "fall")
    # with every table's rise and fall swapped the other edge is the worse one
    r2, _ = nldm.path_delay(swapped, 0.07, "rise")
    f2, _ = nldm.path_delay(swapped, 0.07, "fall")
    assert r2 == pytest.approx(f, rel=1e-12) and f2 == pytest.approx(r, rel=1e-12)
    edge2, total2, _ = nldm.worst_edge(swapped, 0.07)
    assert total2 == max(r2, f2)
    assert edge2 != edge
    # equal totals: rise
    flat = {"index_1": P1, "index_2": P2,
            **{k: [[0.1] * 3 for _ in range(3)] for k in nldm.TABLES}}
    assert nldm.worst_edge([(flat, "positive_unate", 0.01)], 0.05)[0] == "rise"


def test_negative_slew_clipped_to_zero():
    t = {"index_1": [0.1, 0.2], "index_2": [0.01, 0.02],
         "cell_rise": [[0.1, 0.2], [0.3, 0.4]], "cell_fall": [[0.1, 0.2], [0.3, 0.4]],
         "rise_transition": [[0.05, 0.06], [0.01, 0.02]],      # falls with input slew
         "fall_transition": [[0.05, 0.06], [0.01, 0.02]]}
    total, per = nldm.path_delay([(t, "positive_unate", 0.01), (t, "positive_unate", 0.01)], 0.5, "rise")
    # stage 0 at slew 0.5: transition 0.05 + (0.5-0.1)/0.1 * (0.01-0.05) = -0.11 -> 0
    assert per[0][1] == 0.0
    # stage 0 delay is not clipped: 0.1 + 4 * 0.2 = 0.9; stage 1 sees slew 0: 0.1 - 1 * 0.2 = -0.1
    assert per[0][0] == pytest.approx(0.9)
    assert per[1][0] == pytest.approx(-0.1)
    assert total == pytest.approx(0.8)


@pytest.mark.parametrize("stages,slew,edge", [
    ([], 0.05, "rise"),
    ([(arc(0), "non_unate", 0.01)], 0.05, "rise"),
    ([(arc(0), "positive_unate", 0.01)], 0.05, "up"),
    ([(arc(0), "positive_unate", -0.01)], 0.05, "rise"),
    ([(arc(0), "positive_unate", {"fall": 0.01})], 0.05, "rise"),
    ([(arc(0), "positive_unate", 0.01)], math.nan, "rise"),
    ([({k: v for k, v in arc(0).items() if k != "cell_rise"}, "positive_unate", 0.01)], 0.05, "rise"),
    ([({**arc(0), "cell_rise": [[0.1, 0.2], [0.3, 0.4]]}, "positive_unate", 0.01)], 0.05, "rise"),
    ([(arc(0), "positive_unate")], 0.05, "rise"),
])
def test_path_garbled_raises(stages, slew, edge):
    with pytest.raises(ValueError):
        nldm.path_delay(stages, slew, edge)


def test_merged_arcs_take_the_largest_slew():
    """A stage with other arcs into its output: each output edge's slew is the largest over them."""
    path_arc = arc(0)
    same_pin = arc(1)                      # another arc from the path's pin (e.g. the other `when`)
    side = {"index_1": P1, "index_2": P2,  # an arc from a side pin with larger transitions
            **{k: bil_table(P1, P2, *co) for k, co in COEF[0].items()}}
    side["rise_transition"] = bil_table(P1, P2, 0.2, 0.5, 9.0, 1.0)
    s0, c0, c1 = 0.07, 0.004, 0.02
    stages = [(path_arc, "positive_unate", c0,
               [(same_pin, "negative_unate", None), (side, "positive_unate", {"rise": 0.3, "fall": 0.01})]),
              (arc(1), "negative_unate", c1)]
    total, per = nldm.path_delay(stages, s0, "rise")
    rise_slew = max(bil(s0, c0, *COEF[0]["rise_transition"]),      # path arc, input rise
                    bil(s0, c0, *COEF[1]["rise_transition"]),      # same pin, input fall
                    bil(0.3, c0, 0.2, 0.5, 9.0, 1.0))              # side pin, its rise slew 0.3
    assert rise_slew == bil(0.3, c0, 0.2, 0.5, 9.0, 1.0)
    assert per[0] == (pytest.approx(bil(s0, c0, *COEF[0]["cell_rise"])), pytest.approx(rise_slew), "rise")
    d1 = bil(rise_slew, c1, *COEF[1]["cell_fall"])
    assert per[1][0] == pytest.approx(d1) and per[1][2] == "fall"
    assert total == pytest.approx(bil(s0, c0, *COEF[0]["cell_rise"]) + d1)
    # the same path without the merged arcs: the plain path slew, a different total
    plain, pper = nldm.path_delay([stages[0][:3], stages[1]], s0, "rise")
    assert pper[0][1] == pytest.approx(bil(s0, c0, *COEF[0]["rise_transition"]))
    assert plain != pytest.approx(total, rel=1e-6)
    # a merged arc whose slews are smaller leaves the path slew
    small = [(path_arc, "positive_unate", c0, [(side, "positive_unate", 0.0)]), stages[1]]
    _, sper = nldm.path_delay(small, s0, "rise")
    assert sper[0][1] == pytest.approx(max(bil(s0, c0, *COEF[0]["rise_transition"]), bil(0.0, c0, 0.2, 0.5, 9.0, 1.0)))


def test_input_slew_by_edge():
    stages = [(arc(0), "positive_unate", 0.004)]
    t1, _ = nldm.path_delay(stages, {"rise": 0.05, "fall": 0.3}, "rise")
    t2, _ = nldm.path_delay(stages, 0.05, "rise")
    t3, _ = nldm.path_delay(stages, {"rise": 0.05, "fall": 0.3}, "fall")
    assert t1 == pytest.approx(t2)
    assert t3 == pytest.approx(bil(0.3, 0.004, *COEF[0]["cell_fall"]))
