"""The history effect (ucurve.sim.history, sign-off stage "history", check history_effect): each table
edge starts from the DC state; the same edge right after the opposite one is measured beside it.
On nor3_2 A (extracted and discovered in a tmp folder): the start after the opposite edge is faster
on the rising output at the small load, and the DC start of the measurement is the number that
charz.arc_block gives at the point, to the last digit.  On synthetic figures: the limit of the
unmet rows just past it on each side (relative and absolute), a garbled or missing measurement
fails, and one arc over the limit among several under it gives exactly that row."""
from __future__ import annotations

import pytest

from ucurve import spec
from ucurve.signoff import check_history, run as signoff_run
from ucurve.signoff.common import SignoffError, TABLES
from ucurve.sim import charz, history, shifts, spice

ZERO = {"dvth_p": 0.0, "dvth_n": 0.0, "dl_p": 0.0, "dl_n": 0.0}


@pytest.fixture(scope="module")
def nor3(tmp_path_factory):
    d = tmp_path_factory.mktemp("history")
    b = charz.prepare("nor3_2", d)
    sig = shifts.Sigmas(1.0, 1.0)          # zero shift: the sigmas are not used
    pts = history.points_of(b.cell)
    assert pts[0][0] == "reference" and pts[1][0] == "first slew, first load"
    a = [k for k, arc in enumerate(b.cell.arcs) if arc.pin == "A"]
    assert len(a) == 1
    temp = float(spec.load()["temperature"]["signoff"])
    out = history.measure([b], temp, d, sig, points={"nor3_2": pts[:2]})
    return d, b, sig, a[0], pts[:2], temp, out


def test_history_start_is_faster_on_the_rising_output_at_the_small_load(nor3):
    d, b, sig, a, pts, temp, out = nor3
    rows = out["cells"]["nor3_2"]["arcs"][b.cell.arcs[a].key]
    assert [r["point"] for r in rows] == [p[0] for p in pts]
    small = rows[1]                                       # first slew, first load
    assert small["history"]["cell_rise"] < small["dc"]["cell_rise"]
    assert small["rel"]["cell_rise"] < 0
    for r in rows:
        for e in TABLES:
            assert r["diff_ns"][e] == r["history"][e] - r["dc"][e]


def test_dc_start_is_arc_blocks_number(nor3):
    d, b, sig, a, pts, temp, out = nor3
    rows = out["cells"]["nor3_2"]["arcs"][b.cell.arcs[a].key]
    blocks, metas = [], {}
    for i, (_, sl, ld) in enumerate(pts):
        text, metas[i] = charz.arc_block(b, i, charz.ArcPoint(a, sl, ld, ZERO, charge=False), sig)
        blocks.append((i, text))
    r = spice.run_job(spice.Job("arc_alone", charz.bench_body(b, temp, "nor3_2 arc_block alone"), blocks), d)
    for i, row in enumerate(rows):
        v = charz.read_arc(r.values[i], metas[i], "arc_alone", i)
        for e in TABLES:
            assert row["dc"][e] == v[e], (row["point"], e)


def _row(point, dc, hist):
    return {"point": point, "slew_ns": 0.01, "load_pf": 0.0005, "dc": dict(dc), "history": dict(hist),
            "diff_ns": {e: hist[e] - dc[e] for e in TABLES}, "rel": {e: (hist[e] - dc[e]) / dc[e] for e in TABLES}}


DC = {"cell_rise": 0.1, "cell_fall": 0.02, "rise_transition": 0.08, "fall_transition": 0.04}
NAMES = ["reference", "first slew, first load", "first slew, last load", "last slew, first load", "last slew, last load"]


def _hist(cells: dict) -> dict:
    """cells: {cell: {arc: {entry: history value at the reference point}}}; the other points equal DC."""
    out = {"temperature": 125.0, "cells": {}}
    for cell, arcs in cells.items():
        out["cells"][cell] = {"arcs": {}}
        for arc, h in arcs.items():
            hist = {**DC, **h}
            out["cells"][cell]["arcs"][arc] = [_row(NAMES[0], DC, hist)] + [_row(n, DC, DC) for n in NAMES[1:]]
    return out


def _rows(hist, cells):
    v = check_history.verdict(hist, cells)
    return v, check_history.unmet_rows({check_history.CHECK: v})


def test_limit_just_past_on_each_side():
    b = spec.load()["bounds"]
    rel, ab = b["unseen_rel"], b["unseen_abs_ns"]
    assert rel * DC["cell_rise"] > ab > rel * DC["cell_fall"]     # cell_rise judged relative, cell_fall absolute
    eps = 1e-3
    cases = [({"cell_rise": DC["cell_rise"] * (1 - rel * (1 + eps))}, "cell_rise", True),
             ({"cell_rise": DC["cell_rise"] * (1 - rel * (1 - eps))}, "cell_rise", False),
             ({"cell_rise": DC["cell_rise"] * (1 + rel * (1 + eps))}, "cell_rise", True),
             ({"cell_fall": DC["cell_fall"] - ab * (1 + eps)}, "cell_fall", True),
             ({"cell_fall": DC["cell_fall"] - ab * (1 - eps)}, "cell_fall", False),
             ({"cell_fall": DC["cell_fall"] + ab * (1 + eps)}, "cell_fall", True)]
    for h, e, over in cases:
        v, rows = _rows(_hist({"nor3_2": {"A->Y": h}}), ["nor3_2"])
        assert v["ok"] is True and v["over_limit"] == (1 if over else 0), (h, e)
        assert v["groups"][f"nor3_2 A->Y {e}"]["ok"] is (not over)
        if over:
            assert len(rows) == 1 and rows[0]["kind"] == "stated limitation"
            assert f"nor3_2 A->Y {e}" in rows[0]["item"] and "reference" in rows[0]["reason"]
        else:
            assert rows == []


def test_one_arc_over_the_limit_among_several_gives_exactly_that_row():
    h = _hist({"nor3_2": {"A->Y": {"cell_rise": 0.094}, "B->Y": {"cell_rise": 0.097}, "C->Y": {}},
               "inv_8": {"A->Y": {"fall_transition": 0.0395}}})
    v, rows = _rows(h, ["nor3_2", "inv_8"])
    assert [r["item"] for r in rows] == ["history effect of nor3_2 A->Y cell_rise (the table holds the DC start)"]
    assert "-6.00 %" in rows[0]["reason"] and "94.00 ps" in rows[0]["reason"] and "100.00 ps" in rows[0]["reason"]
    assert len(v["groups"]) == 4 * len(TABLES)


@pytest.mark.parametrize("garble", ["nan", "none", "missing_entry", "missing_point", "missing_cell", "string"])
def test_a_garbled_or_missing_measurement_fails(garble):
    h = _hist({"nor3_2": {"A->Y": {}}, "inv_8": {"A->Y": {}}})
    rows = h["cells"]["nor3_2"]["arcs"]["A->Y"]
    if garble == "nan":
        rows[2]["history"]["cell_rise"] = float("nan")
    elif garble == "none":
        rows[0]["dc"]["fall_transition"] = None
    elif garble == "missing_entry":
        del rows[3]["history"]["rise_transition"]
    elif garble == "missing_point":
        rows.pop()
    elif garble == "missing_cell":
        del h["cells"]["inv_8"]
    elif garble == "string":
        rows[1]["history"]["cell_fall"] = "0.02"
    with pytest.raises(SignoffError):
        check_history.verdict(h, ["nor3_2", "inv_8"])
    checks = {}
    signoff_run.gate(checks, check_history.CHECK, lambda: check_history.verdict(h, ["nor3_2", "inv_8"]))
    assert checks[check_history.CHECK]["ok"] is False and checks[check_history.CHECK]["not_run"]
    pr = signoff_run.run_problems(checks, [check_history.CHECK])
    assert pr[check_history.CHECK].startswith("did not run")


def test_a_stage_that_cannot_measure_fails_the_run(tmp_path, monkeypatch):
    (tmp_path / "history.json").write_text("{}")           # a stale file of an earlier run goes
    def boom(run_dir, cells=None):
        raise charz.CharError("nokit: no such kit")
    monkeypatch.setattr(check_history, "measure_run", boom)
    checks = {}
    check_history.run_stage(tmp_path, checks, signoff_run.gate)
    c = checks[check_history.CHECK]
    assert c["ok"] is False and "nokit" in c["not_run"]
    assert not (tmp_path / "history.json").exists()
    assert check_history.CHECK in signoff_run.run_problems(checks, signoff_run.expected_checks((), False, ("history",)))
    assert check_history.unmet_rows(checks) == []
    # the report says it was not measured
    assert any("not measured" in x for x in check_history.report_lines(tmp_path, checks))
