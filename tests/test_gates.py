"""Verdicts of the accuracy gates (ucurve.gates): cases just past each limit on each side and of
each kind, at the limit and just inside, one item failing among passing ones (first, in the middle
and last), and removed or garbled input.

Each test that holds a gate to its limit also runs its assertions on copies of ucurve/gates.py with
one planted bug (a text replacement written to tmp_path and imported from there) and requires them
to fail on every copy: that shows the test sees the bug.  The expected limits are computed here
from the specification, not with the functions under test.
"""
import importlib.util
import itertools
import math
from pathlib import Path

import pytest

from ucurve import spec
from ucurve import gates

B = spec.load()["bounds"]
SRC = Path(gates.__file__).read_text()
REL, ABS = B["unseen_rel"], B["unseen_abs_ns"]
KIT = B["kit_median_rel"]
DC = B["indep_dc_rel"]


def lim_of(ref):
    """The unseen-point limit as the specification states it: 5 % of ref or 2 ps, the larger."""
    return max(REL * abs(ref), ABS)


def class_bound(table):
    """The class bound the specification gives a table type of every cell, or None."""
    hits = [c for c in B.get("class_bounds", []) if table in c["tables"] and not c.get("cells")]
    assert len(hits) <= 1
    return float(hits[0]["bound"]) if hits else None


RISE_BOUND = class_bound("cell_rise")


# ---------------------------------------------------------------- planted bugs

def mutant(tmp_path, old, new):
    """A copy of ucurve/gates.py with `old` (found exactly once) replaced by `new`, imported."""
    assert SRC.count(old) == 1, f"planted bug: {old!r} is in ucurve/gates.py {SRC.count(old)} times, not once"
    text = SRC.replace(old, new).replace("from . import spec", "from ucurve import spec")
    name = f"gates_mutant_{len(list(tmp_path.glob('gates_mutant_*.py')))}"
    path = tmp_path / f"{name}.py"
    path.write_text(text)
    sp = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(sp)
    sp.loader.exec_module(mod)
    return mod


def bites(tmp_path, check, bugs):
    """check(module) holds on ucurve.gates and raises AssertionError on each copy with a planted bug."""
    check(gates)
    for old, new in bugs:
        m = mutant(tmp_path, old, new)
        try:
            check(m)
        except AssertionError:
            continue
        raise AssertionError(f"the test passes with the planted bug {old!r} -> {new!r}")


LAST_ROW_DECIDES = ('g["ok"] = g["ok"] and err <= lim', 'g["ok"] = err <= lim')
FIRST_ROW_DECIDES = ('g["ok"] = g["ok"] and err <= lim', 'g["ok"] = (err <= lim) if g["n"] == 1 else g["ok"]')
STRICT_LIMIT = ('g["ok"] = g["ok"] and err <= lim', 'g["ok"] = g["ok"] and err < lim')
ONLY_REL_TERM = ('return max(bounds["unseen_rel"] * abs(ref), bounds["unseen_abs_ns"])',
                 'return bounds["unseen_rel"] * abs(ref)')
ONLY_ABS_TERM = ('return max(bounds["unseen_rel"] * abs(ref), bounds["unseen_abs_ns"])',
                 'return bounds["unseen_abs_ns"]')
MIN_OF_TERMS = ('return max(bounds["unseen_rel"] * abs(ref), bounds["unseen_abs_ns"])',
                'return min(bounds["unseen_rel"] * abs(ref), bounds["unseen_abs_ns"])')
LAST_GROUP_DECIDES = ('all(g["ok"] for g in groups.values())', 'list(groups.values())[-1]["ok"]')
FIRST_GROUP_DECIDES = ('all(g["ok"] for g in groups.values())', 'list(groups.values())[0]["ok"]')
UNSEEN_BUGS = [LAST_ROW_DECIDES, FIRST_ROW_DECIDES, ONLY_REL_TERM, ONLY_ABS_TERM, MIN_OF_TERMS,
               LAST_GROUP_DECIDES, FIRST_GROUP_DECIDES]


# ---------------------------------------------------------------- unseen points: one point

def rows_one(ref, model, group="xor2_1 A->X[!B] cell_rise", name="p0"):
    return [{"group": group, "name": name, "ref": ref, "model": model}]


@pytest.mark.parametrize("ref", [0.1, 0.5])          # 5 % of these is above 2 ps: the relative term
@pytest.mark.parametrize("sign", [1, -1])
def test_unseen_relative_term(tmp_path, ref, sign):
    def check(G):
        lim = REL * ref
        assert lim > ABS
        assert not G.unseen_verdict(rows_one(ref, ref + sign * lim * 1.0001), B)["ok"]
        assert G.unseen_verdict(rows_one(ref, ref + sign * lim * 0.9999), B)["ok"]
    bites(tmp_path, check, [ONLY_ABS_TERM, MIN_OF_TERMS])


@pytest.mark.parametrize("ref", [0.01, 0.03])        # 5 % of these is below 2 ps: the absolute term
@pytest.mark.parametrize("sign", [1, -1])
def test_unseen_absolute_term(tmp_path, ref, sign):
    def check(G):
        lim = ABS
        assert REL * ref < lim
        assert not G.unseen_verdict(rows_one(ref, ref + sign * lim * 1.0001), B)["ok"]
        assert G.unseen_verdict(rows_one(ref, ref + sign * lim * 0.9999), B)["ok"]
    bites(tmp_path, check, [ONLY_REL_TERM, MIN_OF_TERMS])


def exactly_at_limit(kind: str, sign: int) -> tuple[float, float]:
    """(ref, model) with |model - ref| equal to the limit in floating point, the `kind` term
    governing; refs k/4096 ns."""
    for k in range(1, 4096):
        ref = k / 4096
        lim = lim_of(ref)
        if (REL * ref > ABS) != (kind == "rel"):
            continue
        model = ref + sign * lim
        if model > 0 and abs(model - ref) == lim:
            return ref, model
    raise AssertionError(f"no ref k/4096 with an exact {kind} limit")


@pytest.mark.parametrize("kind", ["rel", "abs"])
@pytest.mark.parametrize("sign", [1, -1])
def test_unseen_at_the_limit_passes(tmp_path, kind, sign):
    ref, model = exactly_at_limit(kind, sign)

    def check(G):
        v = G.unseen_verdict(rows_one(ref, model), B)
        assert v["ok"], v
        assert v["groups"]["xor2_1 A->X[!B] cell_rise"]["worst_ratio"] == 1.0
    bites(tmp_path, check, [STRICT_LIMIT])


# ---------------------------------------------------------------- unseen points: one point among passing

# passing points of a group: each term governs at some of them, errors on both sides, each at about
# half its limit (a change of the limit's terms makes some of them fail)
PASSING = [(0.5, 0.45), (0.01, -0.5), (0.2, -0.6), (0.004, 0.55), (1.2, 0.5)]   # (ref, fraction of limit)


def group_rows(group, bad=None, pos=None, tag=""):
    rows = [{"group": group, "name": f"{group} ok{k}{tag}", "ref": r, "model": r + f * lim_of(r)}
            for k, (r, f) in enumerate(PASSING)]
    assert any(REL * r > ABS for r, _ in PASSING) and any(REL * r < ABS for r, _ in PASSING)
    if bad is not None:
        rows.insert(pos, bad)
    return rows


def bad_point(group, kind, sign, factor=1.0001):
    ref = 0.4 if kind == "rel" else 0.012      # 5 % of 0.4 ns is 20 ps; 5 % of 12 ps is 0.6 ps < 2 ps
    assert (REL * ref > ABS) == (kind == "rel")
    return {"group": group, "name": "bad", "ref": ref, "model": ref + sign * factor * lim_of(ref)}


@pytest.mark.parametrize("kind", ["rel", "abs"])
@pytest.mark.parametrize("sign", [1, -1])
def test_unseen_one_point_fails_inside_a_group(tmp_path, kind, sign):
    """One point just past its limit among passing points of its group, first, in the middle and last;
    other groups pass; a point just inside its limit in its place passes."""
    def check(G):
        for pos in (0, len(PASSING) // 2, len(PASSING)):
            rows = (group_rows("g_before", tag="b") + group_rows("g", bad_point("g", kind, sign), pos)
                    + group_rows("g_after", tag="a"))
            v = G.unseen_verdict(rows, B)
            assert not v["ok"], pos
            assert [g for g, x in v["groups"].items() if not x["ok"]] == ["g"], (pos, v["groups"])
            g = v["groups"]["g"]
            assert g["n"] == len(PASSING) + 1
            assert g["worst_row"] == "bad" and g["worst_ratio"] == pytest.approx(1.0001)
            inside = group_rows("g", bad_point("g", kind, sign, factor=0.9999), pos)
            v = G.unseen_verdict(group_rows("g_before", tag="b") + inside, B)
            assert v["ok"], (pos, v["groups"])
            assert v["groups"]["g"]["worst_row"] == "bad"
    bites(tmp_path, check, UNSEEN_BUGS)


def test_unseen_one_group_fails_among_passing(tmp_path):
    def check(G):
        for kind, sign in itertools.product(("rel", "abs"), (1, -1)):
            others = [group_rows(f"g{k}", tag=str(k)) for k in range(4)]
            bad = [bad_point("bad", kind, sign)]
            for pos in (0, 2, 4):
                rows = sum(others[:pos], []) + bad + sum(others[pos:], [])
                v = G.unseen_verdict(rows, B)
                assert not v["ok"], (kind, sign, pos)
                assert [g for g, x in v["groups"].items() if not x["ok"]] == ["bad"]
    bites(tmp_path, check, [ONLY_REL_TERM, ONLY_ABS_TERM, MIN_OF_TERMS, LAST_GROUP_DECIDES, FIRST_GROUP_DECIDES])


# ---------------------------------------------------------------- unseen points: the reported figure

# three points of one group: `big` has the largest absolute error and `steep` the largest relative
# error, but `judged` has the largest error over its own limit
P_BIG = {"group": "g", "name": "big", "ref": 2.0, "model": 2.0 + 0.030}          # 30 ps of 100 ps: 0.3
P_STEEP = {"group": "g", "name": "steep", "ref": 0.004, "model": 0.004 - 0.0012}  # 1.2 ps of 2 ps: 0.6, 30 %
P_JUDGED = {"group": "g", "name": "judged", "ref": 0.2, "model": 0.2 + 0.009}     # 9 ps of 10 ps: 0.9, 4.5 %

WORST_BUGS = [
    ('if g["n"] == 1 or ratio > g["worst_ratio"]:', 'if g["n"] == 1 or ratio < g["worst_ratio"]:'),
    ('if g["n"] == 1 or ratio > g["worst_ratio"]:', 'if True:'),
    ('if g["n"] == 1 or ratio > g["worst_ratio"]:', 'if g["n"] == 1:'),
    ('if g["n"] == 1 or ratio > g["worst_ratio"]:', 'if g["n"] == 1 or err > g["worst_abs"]:'),
    ('if g["n"] == 1 or ratio > g["worst_ratio"]:', 'if g["n"] == 1 or err / abs(ref) > g["worst_rel"]:'),
    ('if g["n"] == 1 or ratio > g["worst_ratio"]:', 'if g["n"] == 1 or ratio >= g["worst_ratio"]:'),
    # the figures as separate maxima over the group (as before): from different points
    ('            g["ok"] = g["ok"] and err <= lim',
     '            g["worst_abs"] = max(g["worst_abs"], err)\n'
     '            g["worst_rel"] = max(g["worst_rel"], err / abs(ref))\n'
     '            g["ok"] = g["ok"] and err <= lim'),
]


def test_unseen_worst_figures_come_from_the_judged_point_in_every_order(tmp_path):
    assert P_BIG["model"] - P_BIG["ref"] > P_JUDGED["model"] - P_JUDGED["ref"]
    assert abs(P_STEEP["model"] / P_STEEP["ref"] - 1) > abs(P_JUDGED["model"] / P_JUDGED["ref"] - 1)

    def check(G):
        for rows in itertools.permutations([P_BIG, P_STEEP, P_JUDGED]):
            v = G.unseen_verdict([dict(r) for r in rows], B)
            assert v["ok"]
            g = v["groups"]["g"]
            assert g["n"] == 3
            assert g["worst_row"] == "judged", [r["name"] for r in rows]
            assert g["worst_ratio"] == pytest.approx(0.9, rel=1e-9)
            assert g["worst_abs"] == pytest.approx(0.009, rel=1e-9)
            assert g["worst_rel"] == pytest.approx(0.045, rel=1e-9)
            assert g["worst_limit"] == pytest.approx(0.01, rel=1e-12)
            assert g["worst_ref"] == 0.2 and g["worst_model"] == 0.2 + 0.009
        # equal ratios: the first such point is reported
        a = {"group": "t", "name": "first", "ref": 1 / 256, "model": 1 / 256 + 1 / 1024}   # 0.98 ps of 2 ps
        b = {"group": "t", "name": "second", "ref": 1 / 1024, "model": 2 / 1024}          # 0.98 ps of 2 ps
        assert abs(a["model"] - a["ref"]) == abs(b["model"] - b["ref"])
        assert G.unseen_verdict([a, b], B)["groups"]["t"]["worst_row"] == "first"
        assert G.unseen_verdict([b, a], B)["groups"]["t"]["worst_row"] == "second"
    bites(tmp_path, check, WORST_BUGS)


def test_unseen_worst_of_a_failing_group(tmp_path):
    """A failing group reports its failing point, not a point with a larger absolute error."""
    bad = {"group": "g", "name": "bad", "ref": 0.012, "model": 0.012 + 0.00201}    # ratio 1.005
    def check(G):
        for rows in ([P_BIG, bad], [bad, P_BIG]):
            g = G.unseen_verdict([dict(r) for r in rows], B)["groups"]["g"]
            assert not g["ok"]
            assert g["worst_row"] == "bad" and g["worst_ratio"] > 1.0
            assert g["worst_abs"] == pytest.approx(0.00201) and g["worst_limit"] == ABS
    bites(tmp_path, check, WORST_BUGS[:4])


@pytest.mark.parametrize("garble", ["missing_ref", "missing_model", "nan", "text", "empty", "no_group",
                                    "bool"])
def test_unseen_garbled_input_fails(garble):
    r = rows_one(0.1, 0.1)
    if garble == "missing_ref":
        del r[0]["ref"]
    elif garble == "missing_model":
        del r[0]["model"]
    elif garble == "nan":
        r[0]["model"] = math.nan
    elif garble == "text":
        r[0]["ref"] = "0.1"
    elif garble == "no_group":
        del r[0]["group"]
    elif garble == "bool":
        r[0]["model"] = True
    else:
        r = []
    # the garbled row among passing ones, in each place
    for pos in (0, 1, 2):
        rows = rows_one(0.1, 0.1, name="a") + rows_one(0.2, 0.2, name="b")
        rows[pos:pos] = r
        v = gates.unseen_verdict(rows)
        if garble == "empty":
            assert v["ok"]                  # nothing planted
        else:
            assert not v["ok"] and v["why"]
    if garble == "empty":
        assert not gates.unseen_verdict(r)["ok"]


# ---------------------------------------------------------------- held-out leakage

def test_leak_limits():
    lim = B["leak_ln"]
    assert not gates.leak_verdict([{"group": "s", "worst_ln": lim * 1.0001}])["ok"]
    assert gates.leak_verdict([{"group": "s", "worst_ln": lim * 0.9999}])["ok"]
    assert gates.leak_verdict([{"group": "s", "worst_ln": lim}])["ok"]
    rows = [{"group": f"s{k}", "worst_ln": 0.01} for k in range(4)]
    for pos in (0, 2, 4):
        v = gates.leak_verdict(rows[:pos] + [{"group": "bad", "worst_ln": lim * 1.0001}] + rows[pos:])
        assert not v["ok"] and [g for g, x in v["groups"].items() if not x["ok"]] == ["bad"]
    assert not gates.leak_verdict([])["ok"]
    assert not gates.leak_verdict([{"group": "s"}])["ok"]
    assert not gates.leak_verdict([{"group": "s", "worst_ln": math.inf}])["ok"]
    # a group given twice: the later row must not replace the earlier one
    v = gates.leak_verdict([{"group": "s", "worst_ln": lim * 2}, {"group": "s", "worst_ln": 0.0}])
    assert not v["ok"] and "two rows" in v["why"]


# ---------------------------------------------------------------- kit median

def test_median_both_orders():
    assert gates.median([0.3, 0.1, 0.2]) == pytest.approx(0.2)
    assert gates.median([0.2, 0.1, 0.3]) == pytest.approx(0.2)
    assert gates.median([0.4, 0.1, 0.3, 0.2]) == pytest.approx(0.25)
    with pytest.raises(gates.GateInputError):
        gates.median([])


def test_rising_output_class_bound_is_in_the_spec():
    assert RISE_BOUND is not None and RISE_BOUND > KIT
    assert class_bound("rise_transition") == RISE_BOUND
    assert class_bound("cell_fall") is None and class_bound("fall_transition") is None
    for t in ("cell_rise", "rise_transition"):
        assert gates.kit_bound("xor2_1", t, B)[0] == RISE_BOUND
    for t in ("cell_fall", "fall_transition"):
        assert gates.kit_bound("xor2_1", t, B) == (KIT, "general")


def bound_of(table):
    b = class_bound(table)
    return KIT if b is None else b


def kit_errs(med, where="last", n_side=4):
    """2 * n_side + 1 entry errors whose median is exactly `med`: n_side at half of it, one at it and
    n_side at twice it (the upper n_side + 1 set the median, their mean is above it), the upper ones
    placed first, last or alternating with the lower ones."""
    low, upper = [0.5 * med] * n_side, [med] + [2.0 * med] * n_side
    if where == "first":
        return upper + low
    if where == "last":
        return low + upper
    out = []
    for k in range(len(upper)):
        out.append(upper[k])
        if k < len(low):
            out.append(low[k])
    return out


MEDIAN_BUGS = [
    ("m = median(errs)", "m = errs[-1]"),
    ("m = median(errs)", "m = errs[0]"),
    ("m = median(errs)", "m = max(errs)"),
    ("m = median(errs)", "m = min(errs)"),
    ("m = median(errs)", "m = sum(errs) / len(errs)"),
    ('"ok": m <= lim}', '"ok": m < lim}'),
    ('if table in cb["tables"]', 'if False and table in cb["tables"]'),
    LAST_GROUP_DECIDES, FIRST_GROUP_DECIDES,
]


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_kit_limits(tmp_path, table):
    lim = bound_of(table)

    def check(G):
        for where in ("first", "middle", "last"):
            assert not G.kit_verdict([{"cell": "xor2_1", "table": table,
                                       "rel_errors": kit_errs(lim * 1.0001, where=where)}], B)["ok"]
            v = G.kit_verdict([{"cell": "xor2_1", "table": table,
                                "rel_errors": kit_errs(lim * 0.9999, where=where)}], B)
            assert v["ok"]
            assert v["groups"][f"xor2_1 {table}"]["bound"] == lim
            assert G.kit_verdict([{"cell": "xor2_1", "table": table, "rel_errors": kit_errs(lim, where=where)}], B)["ok"]
    bugs = [b for b in MEDIAN_BUGS if b not in (LAST_GROUP_DECIDES, FIRST_GROUP_DECIDES)]
    if class_bound(table) is None:
        bugs.remove(('if table in cb["tables"]', 'if False and table in cb["tables"]'))
    bites(tmp_path, check, bugs)


@pytest.mark.parametrize("table", ["cell_fall", "cell_rise"])      # the general bound; the class bound
def test_kit_one_table_fails_among_passing(tmp_path, table):
    lim = bound_of(table)

    def check(G):
        others = [{"cell": c, "table": t, "rel_errors": kit_errs(bound_of(t) * 0.9)}
                  for c in ("inv_8", "nand2_1", "buf_1") for t in ("cell_fall", "rise_transition")]
        for pos in (0, 3, len(others)):
            bad = {"cell": "xor2_1", "table": table, "rel_errors": kit_errs(lim * 1.0001, where="middle")}
            v = G.kit_verdict(others[:pos] + [bad] + others[pos:], B)
            assert not v["ok"], pos
            assert [g for g, x in v["groups"].items() if not x["ok"]] == [f"xor2_1 {table}"]
            inside = dict(bad, rel_errors=kit_errs(lim * 0.9999, where="middle"))
            assert G.kit_verdict(others[:pos] + [inside] + others[pos:], B)["ok"]
        # a median between the general bound and the class bound: within it only where the class bound holds
        mid = 0.5 * (KIT + RISE_BOUND)
        v = G.kit_verdict([{"cell": "xor2_1", "table": t, "rel_errors": kit_errs(mid)}
                           for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")], B)
        assert {g: x["ok"] for g, x in v["groups"].items()} == {
            "xor2_1 cell_rise": True, "xor2_1 cell_fall": False,
            "xor2_1 rise_transition": True, "xor2_1 fall_transition": False}
    bites(tmp_path, check, MEDIAN_BUGS[:5] + MEDIAN_BUGS[6:])


@pytest.mark.parametrize("table", ["cell_fall", "cell_rise"])
def test_kit_bad_entries_must_move_the_median(tmp_path, table):
    """One entry (or four of nine) far past the bound does not fail a median; five of nine do."""
    lim = bound_of(table)

    def check(G):
        for n_bad in (1, 4):
            good, bad = [0.9 * lim] * (9 - n_bad), [10 * lim] * n_bad
            for errs in (bad + good, good + bad, good[:2] + bad + good[2:]):
                g = G.kit_verdict([{"cell": "xor2_1", "table": table, "rel_errors": errs}], B)
                assert g["ok"], (n_bad, errs)
                assert g["groups"][f"xor2_1 {table}"]["median"] == 0.9 * lim
                assert g["groups"][f"xor2_1 {table}"]["max"] == 10 * lim
        errs = [0.0] * 4 + [lim * 1.0001] * 5
        for order in (errs, errs[::-1], errs[1::2] + errs[0::2]):
            assert not G.kit_verdict([{"cell": "xor2_1", "table": table, "rel_errors": order}], B)["ok"]
    bites(tmp_path, check, MEDIAN_BUGS[:5])


def test_kit_max_is_the_largest_entry_in_both_orders(tmp_path):
    def check(G):
        errs = [0.03, 0.01, 0.09, 0.02, 0.05]
        for order in (errs, errs[::-1], sorted(errs), sorted(errs, reverse=True)):
            g = G.kit_verdict([{"cell": "xor2_1", "table": "cell_fall", "rel_errors": list(order)}], B)
            x = g["groups"]["xor2_1 cell_fall"]
            assert x["max"] == 0.09 and x["median"] == 0.03 and x["n"] == 5
    bites(tmp_path, check, [('"max": max(errs)', '"max": min(errs)'), ('"max": max(errs)', '"max": errs[-1]'),
                            ('"max": max(errs)', '"max": errs[0]')])


def test_kit_garbled():
    ok = {"cell": "inv_8", "table": "cell_rise", "rel_errors": [0.01, 0.02, 0.03]}
    for bad in ({"cell": "x", "table": "cell_rise", "rel_errors": []},
                {"cell": "x", "table": "cell_rise", "rel_errors": [0.01, math.nan]},
                {"cell": "x", "table": "cell_rise", "rel_errors": [0.01, math.inf]},
                {"cell": "x", "table": "cell_rise", "rel_errors": [0.01, "0.02"]},
                {"cell": "x", "table": "cell_rise", "rel_errors": [0.01, -0.02]},
                {"cell": "x", "table": "cell_rise"},
                {"table": "cell_rise", "rel_errors": [0.01]},
                {"cell": "x", "rel_errors": [0.01]},
                dict(ok)):                                   # the same (cell, table) twice
        for rows in ([bad, ok], [ok, bad]):
            v = gates.kit_verdict(rows)
            assert not v["ok"] and v["why"], bad
    assert not gates.kit_verdict([])["ok"]


def test_class_bound_only_where_the_spec_states_one():
    b = dict(B)
    b["class_bounds"] = [{"name": "t", "tables": ["rise_transition"], "bound": 0.15, "cells": ["xor2_1"]}]
    assert gates.kit_bound("xor2_1", "rise_transition", b) == (0.15, "t")
    assert gates.kit_bound("xor2_1", "cell_rise", b)[0] == B["kit_median_rel"]
    assert gates.kit_bound("inv_8", "rise_transition", b)[0] == B["kit_median_rel"]


# ---------------------------------------------------------------- relative verdict (leakage_power, capacitance, |Vth|)

REL_BUGS = [
    ('g["ok"] = g["ok"] and e <= rel', 'g["ok"] = e <= rel'),
    ('g["ok"] = g["ok"] and e <= rel', 'g["ok"] = (e <= rel) if g["n"] == 1 else g["ok"]'),
    ("e = abs(mod / ref - 1.0)", "e = mod / ref - 1.0"),
    ("e = abs(mod / ref - 1.0)", "e = 1.0 - mod / ref"),
    LAST_GROUP_DECIDES, FIRST_GROUP_DECIDES,
]

# (ref, what): leakage_power values (nW) and pin capacitances (pF) as the rows carry them
REL_REFS = [(0.731, "leakage_power"), (12.4, "leakage_power"), (0.00236, "capacitance"), (0.0175, "capacitance")]


def test_rel_bound_is_the_specification_one_percent():
    assert DC == 0.01


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("ref,what", REL_REFS)
def test_rel_limits_at_one_percent(tmp_path, sign, ref, what):
    def check(G):
        out = {"group": f"g {what}", "ref": ref, "model": ref * (1 + sign * DC * 1.0001)}
        ins = {"group": f"g {what}", "ref": ref, "model": ref * (1 + sign * DC * 0.9999)}
        assert not G.rel_verdict([out], DC)["ok"]
        assert G.rel_verdict([ins], DC)["ok"]
        # one row past the bound among passing rows of its group, first, in the middle and last
        passing = [{"group": f"g {what}", "name": f"ok{k}", "ref": ref * (1 + k), "model": ref * (1 + k) * (1 + s * 0.5 * DC)}
                   for k, s in enumerate((1, -1, 1, -1))]
        for pos in (0, 2, 4):
            v = G.rel_verdict(passing[:pos] + [dict(out, name="bad")] + passing[pos:], DC)
            assert not v["ok"], pos
            assert v["groups"][f"g {what}"]["worst_row"] == "bad"
            assert G.rel_verdict(passing[:pos] + [dict(ins, name="in")] + passing[pos:], DC)["ok"]
        # one failing group among passing groups
        others = [{"group": f"o{k}", "ref": ref, "model": ref * (1 + 0.5 * DC)} for k in range(4)]
        for pos in (0, 2, 4):
            v = G.rel_verdict(others[:pos] + [out] + others[pos:], DC)
            assert not v["ok"] and [g for g, x in v["groups"].items() if not x["ok"]] == [f"g {what}"]
    one_side = ("e = abs(mod / ref - 1.0)", "e = 1.0 - mod / ref" if sign > 0 else "e = mod / ref - 1.0")
    bites(tmp_path, check, [b for b in REL_BUGS if b[0] != one_side[0]] + [one_side])


@pytest.mark.parametrize("sign", [1, -1])
def test_rel_at_the_bound_passes(tmp_path, sign):
    # 1 % has no exact binary form; a bound of 1/4 has, and the comparison is the same
    def check(G):
        assert G.rel_verdict([{"group": "g", "ref": 1.0, "model": 1.0 + sign * 0.25}], 0.25)["ok"]
        assert not G.rel_verdict([{"group": "g", "ref": 1.0, "model": 1.0 + sign * 0.2500001}], 0.25)["ok"]
    bites(tmp_path, check, [('g["ok"] = g["ok"] and e <= rel', 'g["ok"] = g["ok"] and e < rel')])


def test_rel_worst_comes_from_one_row_in_every_order(tmp_path):
    rows = [{"group": "g", "name": "above", "ref": 2.0, "model": 2.0 * 1.004},
            {"group": "g", "name": "below", "ref": 0.5, "model": 0.5 * (1 - 0.008)},
            {"group": "g", "name": "small", "ref": 4.0, "model": 4.0 * 1.002}]

    def check(G):
        for order in itertools.permutations(rows):
            g = G.rel_verdict([dict(r) for r in order], DC)["groups"]["g"]
            assert g["ok"] and g["n"] == 3
            assert g["worst_rel"] == pytest.approx(0.008, rel=1e-9)
            assert g["worst_row"] == "below"
            assert g["worst_ref"] == 0.5 and g["worst_model"] == 0.5 * (1 - 0.008)
        # rows without a name: the worst row's values all the same
        g = G.rel_verdict([{k: v for k, v in r.items() if k != "name"} for r in rows], DC)["groups"]["g"]
        assert g["worst_row"] is None and g["worst_ref"] == 0.5
    bites(tmp_path, check, [
        ('if g["n"] == 1 or e > g["worst_rel"]:', 'if g["n"] == 1 or e < g["worst_rel"]:'),
        ('if g["n"] == 1 or e > g["worst_rel"]:', 'if True:'),
        ('if g["n"] == 1 or e > g["worst_rel"]:', 'if g["n"] == 1:'),
        ('if g["n"] == 1 or e > g["worst_rel"]:\n                g.update(worst_rel=e, ',
         'if True:\n                g.update(worst_rel=max(e, g.get("worst_rel", 0.0)), '),
    ])


def test_rel_garbled():
    assert not gates.rel_verdict([], DC)["ok"]
    ok = {"group": "o", "ref": 1.0, "model": 1.0}
    for bad in ({"group": "g", "ref": 0.0, "model": 1.0}, {"group": "g", "ref": -1.0, "model": -1.0},
                {"group": "g", "ref": 1.0}, {"group": "g", "model": 1.0}, {"ref": 1.0, "model": 1.0},
                {"group": "g", "ref": 1.0, "model": math.nan}, {"group": "g", "ref": 1.0, "model": "1.0"}):
        for rows in ([bad, ok], [ok, bad]):
            v = gates.rel_verdict(rows, DC)
            assert not v["ok"] and v["why"], bad
