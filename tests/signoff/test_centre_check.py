"""The gate centre_liberty_<corner> (ucurve.signoff.check_liberty.check_centre_liberty) on a Liberty
written by ucurve.liberty.write from a made-up characterisation of xor2_1: the kit's sign-off index
of the cell (its 7 points and the midpoints) with one load value added, tables of a bilinear
function whose corners all differ (so that interpolation is exact everywhere), and "independent"
values made by the test at the points the check asks for (indep_runs.centre_points), with one
value planted off by a chosen multiple of the unseen-point limit.  No ngspice runs here."""
from __future__ import annotations

import copy
import json
import math
from pathlib import Path

import pytest

from ucurve import gates, spec
from ucurve.liberty import write as libwrite
from ucurve.signoff import check_liberty, common, indep_runs

CASE = Path(__file__).resolve().parents[1] / "cases" / "char_small.json"
B = spec.load()["bounds"]
TABLES = common.TABLES
XOR = "sky130_fd_sc_hd__xor2_1"


def f(s, l, a, n):
    """Entry n of arc a: bilinear, a different plane for every arc and entry."""
    return 0.02 + 0.01 * a + 0.005 * n + (0.3 + 0.02 * n) * s + (2.0 + 0.1 * a) * l + 1.5 * s * l


def _char(sample=None):
    base = json.loads(CASE.read_text())
    c = base["cells"][XOR]
    b1, b2 = indep_runs.signoff_index("xor2_1")
    add = (b2[8] + b2[9]) / 2                      # one value the refinement added, in load interval 8
    pos = spec.load()["ci_sample"]["index_positions"] if sample == "ci" else list(range(len(b1)))
    i1 = [b1[k] for k in pos]
    i2 = sorted([b2[k] for k in pos] + ([add] if sample is None else []))
    c.update(index_1=i1, index_2=i2, index_full_1=b1, index_full_2=b2)
    for a, arc in enumerate(c["arcs"]):
        for n, e in enumerate(TABLES):
            arc[e] = [[f(s, l, a, n) for l in i2] for s in i1]
    return {**base, "cells": {XOR: c}, "sample": sample}


@pytest.fixture(params=[None, "ci"], ids=["full", "ci sample"])
def written(request, tmp_path):
    char = _char(request.param)
    p = libwrite.write_liberty(char, tmp_path / "c.lib")
    return char, libwrite.read_back(p)


def _meas(char, lib, plant=None):
    """Independent values at every point the check asks for: the function's own, except the
    planted (pin, when, entry, k-th "after" centre, over, sign), set so that the table is over
    times the limit off there."""
    items = []
    scope = indep_runs.centre_scope(char)
    for a, g in enumerate(indep_runs.timing_groups(lib, XOR)):
        t = libwrite.arc_tables(lib, XOR, g["pin"], g["when"])
        arc = [x for x in char["cells"][XOR]["arcs"] if x["related_pin"] == g["pin"] and x["when"] == g["when"]][0]
        ai = char["cells"][XOR]["arcs"].index(arc)
        cp = indep_runs.centre_points("xor2_1", char["cells"][XOR], t["index_1"], t["index_2"], scope)
        seen = set()
        for k, (s, l, _) in enumerate(cp["after"] + cp["before"]):
            if (s, l) in seen:
                continue
            seen.add((s, l))
            vals = {e: f(s, l, ai, n) for n, e in enumerate(TABLES)}
            if plant and plant[:2] == (g["pin"], g["when"]) and k == plant[3]:
                e, over, sign = plant[2], plant[4], plant[5]
                m = vals[e]
                v = m
                for _ in range(60):
                    v = m - sign * over * gates.unseen_limit(v, B)
                vals[e] = v
            items.append({"pin": g["pin"], "when": g["when"], "side": {}, "sense": g["timing_sense"],
                          "slew": s, "load": l, "values": vals})
    return {XOR: {"result": items}}


def test_exact_tables_pass_at_every_centre(written):
    char, lib = written
    c = check_liberty.check_centre_liberty("t", char, lib, _meas(char, lib))
    assert c["ok"], c
    n_after = 12 * 13 if char["sample"] is None else None
    for g, v in c["groups"].items():
        assert v["worst_abs"] < 1e-9, (g, v)
        if n_after:
            assert v["n"] == n_after           # 144 cells, one of the load intervals halved: 12 more
    assert c["before"] and all(v["worst_ratio"] < 1e-6 for v in c["before"].values())


def test_the_sample_judges_its_stated_cells(tmp_path):
    char = _char("ci")
    lib = libwrite.read_back(libwrite.write_liberty(char, tmp_path / "ci.lib"))
    t = libwrite.arc_tables(lib, XOR, "A", "!B")
    cp = indep_runs.centre_points("xor2_1", char["cells"][XOR], t["index_1"], t["index_2"], indep_runs.centre_scope(char))
    want = spec.load()["ci_sample"]["centre_cells"]
    assert len(cp["after"]) == len(want) == len(cp["before"])
    b1, b2 = indep_runs.signoff_index("xor2_1")
    got = sorted((next(k for k in range(12) if b1[k] < s < b1[k + 1]), next(k for k in range(12) if b2[k] < l < b2[k + 1]))
                 for s, l, _ in cp["after"])
    assert got == sorted(tuple(x) for x in want)


@pytest.mark.parametrize("k", [0, 5, -1])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("entry", ["cell_rise", "fall_transition"])
def test_one_centre_past_its_limit_among_passing_ones(written, k, sign, entry):
    """One centre of one timing group just past its limit (first, a middle or the last of its
    centres, either side): that group alone fails, and names that centre; just inside, all pass."""
    char, lib = written
    t = libwrite.arc_tables(lib, XOR, "B", "A")
    cp = indep_runs.centre_points("xor2_1", char["cells"][XOR], t["index_1"], t["index_2"], indep_runs.centre_scope(char))
    kk = k % len(cp["after"])
    for over, ok in ((1.01, False), (0.99, True)):
        c = check_liberty.check_centre_liberty("t", char, lib, _meas(char, lib, ("B", "A", entry, kk, over, sign)))
        g = c["groups"][f"xor2_1 B[A] {entry}"]
        assert g["ok"] is ok and c["ok"] is ok, (over, g)
        assert all(v["ok"] for n, v in c["groups"].items() if n != f"xor2_1 B[A] {entry}")
        assert g["worst_ratio"] == pytest.approx(over, rel=1e-6)
        assert g["worst_row"].endswith(cp["after"][kk][2])


def test_a_cell_without_measurement_fails(written):
    char, lib = written
    c = check_liberty.check_centre_liberty("t", char, lib, {})
    assert not c["ok"] and "xor2_1 (cell centres)" in c["not_judged"]


def test_a_measurement_short_of_one_centre_fails(written):
    char, lib = written
    m = _meas(char, lib)
    m[XOR]["result"].pop(3)
    c = check_liberty.check_centre_liberty("t", char, lib, m)
    assert not c["ok"] and "no independent value" in c["not_judged"]["xor2_1 (cell centres)"]


def test_a_garbled_value_fails(written):
    char, lib = written
    m = _meas(char, lib)
    m[XOR]["result"][2]["values"]["cell_fall"] = math.nan
    c = check_liberty.check_centre_liberty("t", char, lib, m)
    assert not c["ok"]


def test_a_characterisation_on_another_index_is_refused(written):
    char, lib = written
    bad = copy.deepcopy(char)
    bad["cells"][XOR]["index_full_2"][3] *= 1.01
    c = check_liberty.check_centre_liberty("t", bad, lib, _meas(char, lib))
    assert not c["ok"] and "sign-off index" in c["not_judged"]["xor2_1 (cell centres)"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_report_takes_the_worst_entry_of_each_arc_in_either_order(order):
    from ucurve.signoff import report
    groups = {"xor2_1 A[!B] cell_rise": {"worst_ratio": 0.3, "worst_row": "r"},
              "xor2_1 A[!B] cell_fall": {"worst_ratio": 0.8, "worst_row": "f"},
              "xor2_1 B[A] cell_rise": {"worst_ratio": 0.9, "worst_row": "b"},
              "xor2_1 B[A] fall_transition": {"worst_ratio": 0.2, "worst_row": "t"}}
    got = report._per_arc(dict(list(groups.items())[::order]))
    assert got["xor2_1 A[!B]"][0] == 0.8 and got["xor2_1 A[!B]"][1]["entry"] == "cell_fall"
    assert got["xor2_1 B[A]"][0] == 0.9 and got["xor2_1 B[A]"][1]["entry"] == "cell_rise"


@pytest.mark.parametrize("first,second", [(1.3, 0.4), (0.4, 1.3)])
def test_the_pictures_take_the_worst_group_of_each_table_cell(written, first, second):
    """centre_boxes (the pictures' figures): at one table cell, two timing groups off by unequal
    amounts, in both orders: the cell holds the larger; every other cell holds about 0."""
    char, lib = written
    t = libwrite.arc_tables(lib, XOR, "B", "A")
    cp = indep_runs.centre_points("xor2_1", char["cells"][XOR], t["index_1"], t["index_2"], indep_runs.centre_scope(char))
    k = len(cp["after"]) // 2
    m1 = _meas(char, lib, ("B", "A", "cell_rise", k, first, +1))
    m2 = _meas(char, lib, ("A", "!B", "fall_transition", k, second, -1))
    # both plants in one measurement: take the second group's planted item from m2
    for it in m1[XOR]["result"]:
        if (it["pin"], it["when"]) == ("A", "!B"):
            it["values"] = next(x["values"] for x in m2[XOR]["result"]
                                if (x["pin"], x["when"], x["slew"], x["load"]) == ("A", "!B", it["slew"], it["load"]))
    boxes = check_liberty.centre_boxes(char, lib, m1)["xor2_1"]
    box = cp["after_box"][k]
    assert boxes["after"][box] == pytest.approx(max(first, second), rel=1e-6)
    assert all(v < 1e-6 for b, v in boxes["after"].items() if b != box)


def test_the_centre_picture_is_drawn(tmp_path):
    from ucurve.signoff import plots
    data = {"nom125": {"before": {(0.01, 0.02, 0.001, 0.002): 0.4, (0.02, 0.05, 0.001, 0.002): 1.3},
                       "after": {(0.01, 0.02, 0.001, 0.002): 0.4, (0.02, 0.035, 0.001, 0.002): 0.7,
                                 (0.035, 0.05, 0.001, 0.002): 0.6}}}
    p = plots._centre_figure(plots._mpl(), data, "xor2_1", tmp_path)
    assert p.name == "centres_xor2_1.png" and p.stat().st_size > 10_000
