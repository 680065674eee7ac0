"""Verdicts of the accuracy gates (ucurve.gates): cases just past each limit on each side and of
each kind, just inside, one item failing among passing ones, and removed or garbled input."""
import math

import pytest

from ucurve import gates, spec

B = spec.load()["bounds"]


def rows_one(ref, model, group="xor2_1 A->X[!B] cell_rise"):
    return [{"group": group, "name": "p0", "ref": ref, "model": model}]


@pytest.mark.parametrize("ref", [0.1, 0.5])          # 5 % of these is above 2 ps: the relative term
@pytest.mark.parametrize("sign", [1, -1])
def test_unseen_relative_term(ref, sign):
    lim = B["unseen_rel"] * ref
    assert lim > B["unseen_abs_ns"]
    assert not gates.unseen_verdict(rows_one(ref, ref + sign * lim * 1.0001))["ok"]
    assert gates.unseen_verdict(rows_one(ref, ref + sign * lim * 0.9999))["ok"]


@pytest.mark.parametrize("ref", [0.01, 0.03])        # 5 % of these is below 2 ps: the absolute term
@pytest.mark.parametrize("sign", [1, -1])
def test_unseen_absolute_term(ref, sign):
    lim = B["unseen_abs_ns"]
    assert B["unseen_rel"] * ref < lim
    assert not gates.unseen_verdict(rows_one(ref, ref + sign * lim * 1.0001))["ok"]
    assert gates.unseen_verdict(rows_one(ref, ref + sign * lim * 0.9999))["ok"]


@pytest.mark.parametrize("which", ["rel_high", "rel_low", "abs_high", "abs_low"])
def test_unseen_one_group_fails_among_passing(which):
    ok_rows = []
    for k in range(6):
        ok_rows += rows_one(0.2, 0.2 * (1 + 0.01), group=f"g{k}")
    ref = 0.2 if which.startswith("rel") else 0.01
    lim = gates.unseen_limit(ref, B)
    sign = 1 if which.endswith("high") else -1
    bad = rows_one(ref, ref + sign * lim * 1.0001, group="bad")
    for pos in (0, len(ok_rows)):
        rows = ok_rows[:pos] + bad + ok_rows[pos:]
        v = gates.unseen_verdict(rows)
        assert not v["ok"]
        assert [g for g, x in v["groups"].items() if not x["ok"]] == ["bad"]


def test_unseen_worst_is_largest_in_both_orders():
    a = {"group": "g", "name": "small", "ref": 0.1, "model": 0.1001}
    b = {"group": "g", "name": "large", "ref": 0.1, "model": 0.1040}
    for rows in ([a, b], [b, a]):
        g = gates.unseen_verdict(rows)["groups"]["g"]
        assert g["worst_row"] == "large"
        assert g["worst_abs"] == pytest.approx(0.004)
        assert g["worst_rel"] == pytest.approx(0.04)


@pytest.mark.parametrize("garble", ["missing_ref", "missing_model", "nan", "text", "empty"])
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
    else:
        r = []
    assert not gates.unseen_verdict(r)["ok"]


def test_leak_limits():
    lim = B["leak_ln"]
    assert not gates.leak_verdict([{"group": "s", "worst_ln": lim * 1.0001}])["ok"]
    assert gates.leak_verdict([{"group": "s", "worst_ln": lim * 0.9999}])["ok"]
    rows = [{"group": f"s{k}", "worst_ln": 0.01} for k in range(4)]
    v = gates.leak_verdict(rows[:2] + [{"group": "bad", "worst_ln": lim * 1.0001}] + rows[2:])
    assert not v["ok"] and [g for g, x in v["groups"].items() if not x["ok"]] == ["bad"]
    assert not gates.leak_verdict([])["ok"]
    assert not gates.leak_verdict([{"group": "s"}])["ok"]
    assert not gates.leak_verdict([{"group": "s", "worst_ln": math.inf}])["ok"]


def test_median_both_orders():
    assert gates.median([0.3, 0.1, 0.2]) == pytest.approx(0.2)
    assert gates.median([0.2, 0.1, 0.3]) == pytest.approx(0.2)
    assert gates.median([0.4, 0.1, 0.3, 0.2]) == pytest.approx(0.25)
    with pytest.raises(gates.GateInputError):
        gates.median([])


def _kit_rows(med, n=49):
    # errors whose median is exactly `med`: half below, half above
    errs = [med * 0.5] * (n // 2) + [med] + [med * 1.5] * (n // 2)
    return errs


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_kit_limits(table):
    lim, _ = gates.kit_bound("xor2_1", table, B)
    assert not gates.kit_verdict([{"cell": "xor2_1", "table": table, "rel_errors": _kit_rows(lim * 1.0001)}])["ok"]
    assert gates.kit_verdict([{"cell": "xor2_1", "table": table, "rel_errors": _kit_rows(lim * 0.9999)}])["ok"]


def test_kit_one_table_fails_among_passing():
    rows = [{"cell": c, "table": "cell_rise", "rel_errors": _kit_rows(0.01)} for c in ("inv_8", "nand2_1", "buf_1")]
    lim, _ = gates.kit_bound("xor2_1", "cell_fall", B)
    bad = {"cell": "xor2_1", "table": "cell_fall", "rel_errors": _kit_rows(lim * 1.0001)}
    v = gates.kit_verdict(rows[:1] + [bad] + rows[1:])
    assert not v["ok"]
    assert [g for g, x in v["groups"].items() if not x["ok"]] == ["xor2_1 cell_fall"]


def test_kit_garbled():
    assert not gates.kit_verdict([])["ok"]
    assert not gates.kit_verdict([{"cell": "x", "table": "cell_rise", "rel_errors": []}])["ok"]
    assert not gates.kit_verdict([{"cell": "x", "table": "cell_rise", "rel_errors": [0.01, math.nan]}])["ok"]


def test_class_bound_only_where_the_spec_states_one():
    b = dict(B)
    b["class_bounds"] = [{"name": "t", "tables": ["rise_transition"], "bound": 0.15, "cells": ["xor2_1"]}]
    assert gates.kit_bound("xor2_1", "rise_transition", b) == (0.15, "t")
    assert gates.kit_bound("xor2_1", "cell_rise", b)[0] == B["kit_median_rel"]
    assert gates.kit_bound("inv_8", "rise_transition", b)[0] == B["kit_median_rel"]


@pytest.mark.parametrize("sign", [1, -1])
def test_rel_limits(sign):
    rel = B["unseen_rel"]
    assert not gates.rel_verdict([{"group": "g", "ref": 1.0, "model": 1 + sign * rel * 1.0001}], rel)["ok"]
    assert gates.rel_verdict([{"group": "g", "ref": 1.0, "model": 1 + sign * rel * 0.9999}], rel)["ok"]


def test_rel_garbled_and_one_failing():
    rel = B["unseen_rel"]
    assert not gates.rel_verdict([], rel)["ok"]
    assert not gates.rel_verdict([{"group": "g", "ref": 0.0, "model": 1.0}], rel)["ok"]
    assert not gates.rel_verdict([{"group": "g", "ref": 1.0}], rel)["ok"]
    rows = [{"group": f"g{k}", "ref": 1.0, "model": 1.0} for k in range(3)]
    v = gates.rel_verdict(rows + [{"group": "bad", "ref": 1.0, "model": 2.0}], rel)
    assert not v["ok"] and [g for g, x in v["groups"].items() if not x["ok"]] == ["bad"]
