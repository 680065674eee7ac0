"""The rows that each sign-off gate judges, built by the families of checks of ucurve.signoff
(check_kit, check_liberty, check_surfaces) from a Liberty under test and the independent path's
results: tests/cases/char_small.json (made-up numbers written for the tests) is written by
ucurve.liberty.write into tmp_path, and the "independent" results are made by the test from that
Liberty's own tables and values, scaled by factors the test sets.  No ngspice runs here.

Each builder is tested with a cell whose measurement is missing or failed (the cell fails, with
the reason; it does not vanish), with states or groups on one side only, and at the
specification's own bound: one failing item among passing ones, just past the bound on each side,
and just inside it."""
from __future__ import annotations

import copy
import json
import math
from pathlib import Path

import pytest

from ucurve.kit import cells as cellmod
from ucurve import spec
from ucurve.liberty import write as libwrite, nldm
from ucurve.signoff import check_kit, check_liberty, check_surfaces, common, indep_runs, run as signoff_run

CASE = Path(__file__).resolve().parents[1] / "cases" / "char_small.json"
B = spec.load()["bounds"]
REL = B["indep_dc_rel"]
TABLES = common.TABLES


@pytest.fixture()
def written(tmp_path):
    char = json.loads(CASE.read_text())
    p = libwrite.write_liberty(char, tmp_path / "small.lib")
    return char, libwrite.read_back(p)


def _liberty_meas(char, lib, factor=None):
    """Independent results at two off-grid points of every timing group, equal to the Liberty's
    own interpolation times factor(cell short, pin, when, table, point index) (default 1)."""
    meas = {}
    for name, c in char["cells"].items():
        items = []
        for g in indep_runs.timing_groups(lib, name):
            t = libwrite.arc_tables(lib, name, g["pin"], g["when"])
            i1, i2 = t["index_1"], t["index_2"]
            for k, (fs, fl) in enumerate(((0.3, 0.8), (0.7, 0.25))):
                sl, ld = i1[-2] + fs * (i1[-1] - i1[-2]), i2[0] + fl * (i2[1] - i2[0])
                vals = {}
                for tab in TABLES:
                    f = factor(spec.short_name(name), g["pin"], g["when"], tab, k) if factor else 1.0
                    vals[tab] = nldm.interp(i1, i2, t[tab], sl, ld) * f
                items.append({"pin": g["pin"], "when": g["when"], "side": {}, "sense": g["timing_sense"],
                              "slew": sl, "load": ld, "values": vals})
        meas[name] = {"result": items}
    return meas


# ------------------------------------------------------------------------ unseen Liberty points

def test_unseen_liberty_rows_match_the_liberty(written):
    char, lib = written
    c = check_liberty.check_unseen_liberty(Path("."), "t", char, lib, _liberty_meas(char, lib))
    assert c["ok"], c
    n_groups = sum(len(indep_runs.timing_groups(lib, n)) for n in char["cells"]) * len(TABLES)
    assert len(c["groups"]) == n_groups
    assert all(g["n"] == 2 and g["worst_abs"] < 1e-12 for g in c["groups"].values())


@pytest.mark.parametrize("k", [0, 1])
@pytest.mark.parametrize("sign", [+1, -1])
def test_unseen_liberty_one_point_past_its_limit(written, k, sign):
    """One point of one group just past its own limit (either side, first or last point of the
    group): that group alone fails; just inside, it passes."""
    char, lib = written
    t = libwrite.arc_tables(lib, spec.cell_name("xor2_1"), "A", "!B")
    base = _liberty_meas(char, lib)["sky130_fd_sc_hd__xor2_1"]["result"]
    ref_val = [it for it in base if it["pin"] == "A" and it["when"] == "!B"][k]["values"]["cell_fall"]
    lim = max(B["unseen_rel"] * ref_val, B["unseen_abs_ns"])
    for over, ok in ((1.01, False), (0.99, True)):
        # the Liberty holds model = ref * f: |model - ref| = over * limit
        def factor(short, pin, when, tab, kk):
            if (short, pin, when, tab, kk) == ("xor2_1", "A", "!B", "cell_fall", k):
                return 1.0 / (1.0 + sign * over * lim / ref_val)
            return 1.0
        c = check_liberty.check_unseen_liberty(Path("."), "t", char, lib, _liberty_meas(char, lib, factor))
        g = c["groups"]["xor2_1 A[!B] cell_fall"]
        assert g["ok"] is ok and c["ok"] is ok, (over, g)
        assert all(v["ok"] for n, v in c["groups"].items() if n != "xor2_1 A[!B] cell_fall")
        assert t["cell_fall"]   # the group exists in the Liberty


def test_unseen_liberty_cell_without_measurement_fails(written):
    char, lib = written
    meas = _liberty_meas(char, lib)
    del meas["sky130_fd_sc_hd__inv_1"]
    c = check_liberty.check_unseen_liberty(Path("."), "t", char, lib, meas)
    assert not c["ok"]
    assert c["groups"]["inv_1 (unseen points)"]["ok"] is False
    assert "inv_1 (unseen points)" in c["not_judged"]
    meas["sky130_fd_sc_hd__inv_1"] = {"error": "IndepError: deck x.sp: ngspice exit 1"}
    c = check_liberty.check_unseen_liberty(Path("."), "t", char, lib, meas)
    assert "ngspice exit 1" in c["groups"]["inv_1 (unseen points)"]["error"] and not c["ok"]


def test_unseen_liberty_group_on_one_side_only_fails(written):
    char, lib = written
    meas = _liberty_meas(char, lib)
    items = meas["sky130_fd_sc_hd__xor2_1"]["result"]
    meas["sky130_fd_sc_hd__xor2_1"]["result"] = [it for it in items if not (it["pin"] == "B" and it["when"] == "A")]
    c = check_liberty.check_unseen_liberty(Path("."), "t", char, lib, meas)
    assert not c["ok"] and "timing groups written" in c["groups"]["xor2_1 (unseen points)"]["error"]


def test_unseen_liberty_no_rows_did_not_judge(written):
    char, lib = written
    c = check_liberty.check_unseen_liberty(Path("."), "t", char, lib, {n: {"result": []} for n in char["cells"]})
    assert not c["ok"]


# ------------------------------------------------------------------------ leakage_power and capacitance

def _leakcap_meas(char, lib, lf=None, cf=None):
    meas = {}
    for name in char["cells"]:
        cg = lib.one("cell", name)
        short = spec.short_name(name)
        leak = [{"when": "".join(g.attr("when").split()), "value": float(g.attr("value"))
                 * (lf(short, g.attr("when")) if lf else 1.0)} for g in cg.sub("leakage_power")]
        pins = {}
        for p in cg.sub("pin"):
            if p.attr("direction") != "input":
                continue
            pins[p.name] = {k: float(p.attr(k)) * (cf(short, p.name, k) if cf else 1.0)
                            for k in ("rise_capacitance", "fall_capacitance")}
        meas[name] = {"result": {"leakage": leak, "pins": pins}}
    return meas


def test_leak_cap_rows_match(written):
    char, lib = written
    cl, cc = check_liberty.check_leak_cap("t", char, lib, _leakcap_meas(char, lib))
    assert cl["ok"] and cc["ok"]
    assert len(cl["groups"]) == 4 + 2 and len(cc["groups"]) == 2 * 2 + 2


@pytest.mark.parametrize("side", [+1, -1])
def test_leakage_power_one_state_just_past_one_percent(written, side):
    """The written value is model = ref * (1 + side * x): |model/ref - 1| = x against 1 %."""
    char, lib = written
    for x, ok in (REL * 1.02, False), (REL * 0.98, True):
        lf = lambda short, w: 1.0 / (1.0 + side * x) if (short, w) == ("xor2_1", "!A&B") else 1.0
        cl, cc = check_liberty.check_leak_cap("t", char, lib, _leakcap_meas(char, lib, lf=lf))
        assert cl["groups"]["xor2_1 leakage_power !A&B"]["ok"] is ok and cl["ok"] is ok
        assert all(v["ok"] for g, v in cl["groups"].items() if g != "xor2_1 leakage_power !A&B")
        assert cc["ok"]


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("kind", ["rise_capacitance", "fall_capacitance"])
def test_capacitance_one_pin_just_past_one_percent(written, side, kind):
    char, lib = written
    for x, ok in (REL * 1.02, False), (REL * 0.98, True):
        cf = lambda short, p, k: 1.0 / (1.0 + side * x) if (short, p, k) == ("xor2_1", "B", kind) else 1.0
        cl, cc = check_liberty.check_leak_cap("t", char, lib, _leakcap_meas(char, lib, cf=cf))
        assert cc["groups"][f"xor2_1 B {kind}"]["ok"] is ok and cc["ok"] is ok
        assert all(v["ok"] for g, v in cc["groups"].items() if g != f"xor2_1 B {kind}")


def test_leak_cap_missing_state_pin_or_measurement_fails_the_cell(written):
    char, lib = written
    meas = _leakcap_meas(char, lib)
    m = copy.deepcopy(meas)
    m["sky130_fd_sc_hd__xor2_1"]["result"]["leakage"].pop()
    cl, cc = check_liberty.check_leak_cap("t", char, lib, m)
    assert not cl["ok"] and "xor2_1 (leakage_power and capacitance)" in cl["not_judged"]
    m = copy.deepcopy(meas)
    del m["sky130_fd_sc_hd__xor2_1"]["result"]["pins"]["B"]
    cl, cc = check_liberty.check_leak_cap("t", char, lib, m)
    assert not cc["ok"] and "input pins written" in cc["groups"]["xor2_1 (leakage_power and capacitance)"]["error"]
    m = copy.deepcopy(meas)
    m["sky130_fd_sc_hd__inv_1"] = {"error": "PinCapError: no charge"}
    cl, cc = check_liberty.check_leak_cap("t", char, lib, m)
    assert not cl["ok"] and not cc["ok"] and cc["groups"]["inv_1 (leakage_power and capacitance)"]["ok"] is False
    # the cell with the error is left out of the final library like any other miss
    excluded = {}
    for c in (cl, cc):
        for g, v in c["groups"].items():
            if not v["ok"]:
                excluded.setdefault(g.split()[0], []).append(g)
    assert set(excluded) == {"inv_1"}


def test_pin_caps_over_arcs_is_the_largest_in_either_order():
    pts = [{"pin": "A"}, {"pin": "A"}, {"pin": "B"}]
    small = {"rise_capacitance": 1.0e-3, "fall_capacitance": 2.0e-3}
    big = {"rise_capacitance": 1.5e-3, "fall_capacitance": 2.5e-3}
    other = {"rise_capacitance": 9e-4, "fall_capacitance": 8e-4}
    for caps in ([small, big, other], [big, small, other]):
        got = indep_runs.pin_caps_over_arcs(pts, caps)
        assert got["A"] == big and got["B"] == other
    with pytest.raises(common.SignoffError):
        indep_runs.pin_caps_over_arcs(pts, [small, {"rise_capacitance": float("nan"), "fall_capacitance": 1.0}, other])
    with pytest.raises(ValueError):
        indep_runs.pin_caps_over_arcs(pts, [small, big])


def test_leak_scores_are_the_largest_in_either_order():
    rows = [{"group": "a", "err_ln": 0.01}, {"group": "a", "err_ln": 0.3}, {"group": "b", "err_ln": 0.2}]
    for rr in (rows, rows[::-1]):
        assert check_surfaces.leak_scores(rr) == {"a": 0.3, "b": 0.2}


# ------------------------------------------------------------------------ kit median

def _kit_char25(short: str, factors: dict, index_shift: float = 0.0) -> dict:
    """A 25 C characterisation of `short` whose tables are the kit's own times factors[table]."""
    kc = cellmod.load_cell(short)
    kg = cellmod.kit_cell_group(short)
    out = kg.one("pin", kc.output)
    arcs = []
    for t in out.sub("timing"):
        a = {"related_pin": t.attr("related_pin"), "timing_sense": t.attr("timing_sense"),
             "when": "".join((t.attr("when", "") or "").split())}
        for tab in TABLES:
            a[tab] = [[v * factors.get(tab, 1.0) for v in row] for row in t.one(tab).table()]
        arcs.append(a)
    return {"cells": {kc.name: {"output": kc.output, "arcs": arcs,
                                "index_1": [x + index_shift for x in kc.index_1], "index_2": list(kc.index_2)}}}


def test_kit_median_ratio_is_ours_over_kit():
    """1.105 x the kit is 10.5 % by |ours/kit - 1| (past the general 10 %), 9.5 % by |kit/ours - 1|."""
    k = check_kit.check_kit_median(_kit_char25("nand2_1", {"cell_fall": 1.105}))
    g = k["groups"]["nand2_1 cell_fall"]
    assert g["median"] == pytest.approx(0.105) and not g["ok"] and not k["ok"]
    assert all(v["ok"] for n, v in k["groups"].items() if n != "nand2_1 cell_fall")
    k = check_kit.check_kit_median(_kit_char25("nand2_1", {"cell_fall": 0.905}))
    assert k["groups"]["nand2_1 cell_fall"]["median"] == pytest.approx(0.095) and k["ok"]


def test_kit_median_class_bound_just_past_and_inside():
    cb = B["class_bounds"][0]
    tab = cb["tables"][0]
    for f, ok in ((1.0 + cb["bound"] * 1.01, False), (1.0 + cb["bound"] * 0.99, True), (1.0 - cb["bound"] * 1.01, False)):
        k = check_kit.check_kit_median(_kit_char25("inv_8", {tab: f}))
        assert k["groups"][f"inv_8 {tab}"]["ok"] is ok and k["groups"][f"inv_8 {tab}"]["class"] == cb["name"]


def test_kit_median_refuses_other_index_points():
    with pytest.raises(common.SignoffError, match="other index points"):
        check_kit.check_kit_median(_kit_char25("nand2_1", {}, index_shift=1e-4))


# ------------------------------------------------------------------------ held-out leakage

def _surf(held: dict) -> dict:
    leak = {w: {"chosen": "parts", "candidates": {"parts": {"heldout_worst_ln": h}, "paper": {"heldout_worst_ln": 0.5}}}
            for w, h in held.items()}
    return {"cells": {"nand2_1": {"leakage": leak}}}


def test_leak_heldout_judges_the_chosen_one_at_the_bound():
    b = B["leak_ln"]
    v = check_surfaces.check_leak_heldout(_surf({"!A&!B": b, "A&B": 0.01}))
    assert v["ok"] and v["groups"]["nand2_1 !A&!B"]["worst_ln"] == b
    for held in ({"!A&!B": b * 1.01, "A&B": 0.01}, {"A&B": 0.01, "!A&!B": b * 1.01}):
        v = check_surfaces.check_leak_heldout(_surf(held))
        assert not v["ok"] and not v["groups"]["nand2_1 !A&!B"]["ok"] and v["groups"]["nand2_1 A&B"]["ok"]
        # the others' figures are carried and choose nothing (paper 0.5 would fail; parts is judged)
        assert v["groups"]["nand2_1 A&B"]["others"] == {"paper": 0.5}


# ------------------------------------------------------------------------ unseen shifts (surfaces)

def _surface_meas(surf, short, factor=None, leak_factor=1.0):
    """Independent results at the unseen shifts equal to the surfaces' own estimates times factor."""
    from ucurve.rsm import surfaces
    shs = indep_runs.unseen_shifts()
    c = surf["cells"][short]
    keys = list(c["delay"])
    states = list(c["leakage"])
    arcs, leak = [], [None] * (len(states) * len(shs))
    for k, sh in enumerate(shs):
        est = surfaces.estimate_all(surf, short, sh)
        for key in keys:
            arcs.append({tab: est["delay"][key][tab] * (factor(key, tab, k) if factor else 1.0) for tab in TABLES})
        for s_i, st in enumerate(states):
            ch = c["leakage"][st]["chosen"]
            leak[s_i * len(shs) + k] = est["leakage_models"][st][ch] / 1e-9 * leak_factor
    return {"result": {"arcs": arcs, "leak": leak, "n_shifts": len(shs), "shifts": shs, "arc_keys": keys,
                       "states": states}}


@pytest.fixture(scope="module")
def surf(main_run):
    return json.loads((Path(main_run) / "surfaces_all.json").read_text())


def test_unseen_surfaces_rows(surf):
    short = next(iter(surf["cells"]))
    meas = {s: _surface_meas(surf, s) for s in surf["cells"]}
    us, score = check_surfaces.check_unseen_surfaces(surf, meas)
    assert us["ok"] and all(g["worst_abs"] < 1e-12 for g in us["groups"].values())
    n = sum(len(c["delay"]) for c in surf["cells"].values()) * len(TABLES)
    assert len(us["groups"]) == n
    # one point of one surface just past its limit, on each side; the rest pass
    key = next(iter(surf["cells"][short]["delay"]))
    for sign in (+1, -1):
        for over, ok in ((1.01, False), (0.99, True)):
            def factor(kk, tab, k, sign=sign, over=over):
                if (kk, tab, k) != (key, "cell_rise", 3):
                    return 1.0
                from ucurve.rsm import surfaces
                v = surfaces.estimate_all(surf, short, indep_runs.unseen_shifts()[3])["delay"][key]["cell_rise"]
                lim = max(B["unseen_rel"] * v, B["unseen_abs_ns"])
                return 1.0 / (1.0 + sign * over * lim / v)
            m = dict(meas)
            m[short] = _surface_meas(surf, short, factor)
            us, _ = check_surfaces.check_unseen_surfaces(surf, m)
            assert us["groups"][f"{short} {key} cell_rise"]["ok"] is ok and us["ok"] is ok
    # a cell without a measurement, or with a failed one, fails by name
    m = dict(meas)
    del m[short]
    us, _ = check_surfaces.check_unseen_surfaces(surf, m)
    assert not us["ok"] and us["groups"][f"{short} (unseen shifts)"]["ok"] is False and us["not_judged"]
    m[short] = {"error": "IndepError: timeout"}
    us, _ = check_surfaces.check_unseen_surfaces(surf, m)
    assert "timeout" in us["groups"][f"{short} (unseen shifts)"]["error"]
    # measured at other shifts than the cases file
    bad = _surface_meas(surf, short)
    bad["result"]["shifts"] = bad["result"]["shifts"][::-1]
    us, _ = check_surfaces.check_unseen_surfaces(surf, {**meas, short: bad})
    assert not us["ok"] and "other shifts" in us["groups"][f"{short} (unseen shifts)"]["error"]
    # the leakage score of the chosen model is ln(1.5) when ngspice reads 1.5 times less
    _, score = check_surfaces.check_unseen_surfaces(surf, {**meas, short: _surface_meas(surf, short, leak_factor=1 / 1.5)})
    st = next(iter(surf["cells"][short]["leakage"]))
    ch = surf["cells"][short]["leakage"][st]["chosen"]
    assert score["worst_ln"][f"{short} {st} {ch}"] == pytest.approx(math.log(1.5))


# ------------------------------------------------------------------------ nothing silent

def test_a_check_that_raises_or_cannot_judge_did_not_run():
    checks = {}
    signoff_run.gate(checks, "a", lambda: 1 / 0)
    signoff_run.gate(checks, "b", lambda: {"check": "b", "ok": False, "why": "row x has no ref", "groups": {}})
    signoff_run.gate(checks, "c", lambda: {"check": "c", "ok": True, "why": "", "groups": {"g": {"ok": True}}})
    assert checks["a"]["not_run"].startswith("ZeroDivisionError") and checks["a"]["ok"] is False
    assert checks["b"]["not_run"] == "row x has no ref"
    pr = signoff_run.run_problems(checks, ["a", "b", "c", "d"])
    assert set(pr) == {"a", "b", "d"} and "absent" in pr["d"] and checks["d"]["ok"] is False


def test_run_without_surfaces_says_so_and_fails(tmp_path):
    """`ucurve run --no-grid` leaves no surfaces_all.json: the surface checks stand as not run, in
    the report and on the list of unmet figures, and the run fails."""
    out = signoff_run.run_all(tmp_path, corners=(), timed_path=False, stages=("surfaces",))
    assert out["ok"] is False
    for name in ("unseen_surfaces", "leak_heldout", "leak_interior"):
        assert "--no-grid" in out["checks"][name]["not_run"] and name in out["problems"]
    text = (tmp_path / "report.md").read_text()
    assert "did not run" in text and "--no-grid" in text and "stats.json is missing" in text
    from ucurve.signoff import unmet
    rows = {r["item"]: r for r in unmet.collect(tmp_path)}
    assert rows["check unseen_surfaces"]["kind"] == "not run" and "--no-grid" in rows["check unseen_surfaces"]["reason"]


# ------------------------------------------------------------------------ arc attributes

def _edited(tmp_path, edit):
    char = json.loads(CASE.read_text())
    p = libwrite.write_liberty(char, tmp_path / "small.lib")
    text = edit(p.read_text())
    q = tmp_path / "edited.lib"
    q.write_text(text)
    return char, libwrite.read_back(q)


def test_arc_attributes_of_a_right_liberty(tmp_path):
    char, lib = _edited(tmp_path, lambda s: s)
    c = check_liberty.check_arc_attributes("t", char, lib)
    assert c["ok"], c
    assert set(c["groups"]) == {"xor2_1 A[!B] timing_sense", "xor2_1 A[B] timing_sense", "xor2_1 B[!A] timing_sense",
                                "xor2_1 B[A] timing_sense", "inv_1 A timing_sense"}


def test_arc_attributes_catch_a_flipped_sense(tmp_path):
    """The first timing group (xor2_1 A when !B, positive_unate) written negative_unate: that group
    alone fails, with what was written and what the kit's function gives."""
    char, lib = _edited(tmp_path, lambda s: s.replace("timing_sense : positive_unate;", "timing_sense : negative_unate;", 1))
    c = check_liberty.check_arc_attributes("t", char, lib)
    bad = {g: v for g, v in c["groups"].items() if not v["ok"]}
    assert not c["ok"] and list(bad) == ["xor2_1 A[!B] timing_sense"]
    assert bad["xor2_1 A[!B] timing_sense"]["written"] == "negative_unate"
    assert bad["xor2_1 A[!B] timing_sense"]["derived"] == "positive_unate"


def test_arc_attributes_catch_a_wrong_when_and_accept_reordered_literals(tmp_path):
    # a when that names a state in which the pin does not sensitise the output is no arc of the cell
    char, lib = _edited(tmp_path, lambda s: s.replace('when : "!B";', 'when : "B";', 1))
    c = check_liberty.check_arc_attributes("t", char, lib)
    assert not c["ok"]
    assert c["groups"]["xor2_1 A[B] timing group"]["written"] == "twice"
    assert c["groups"]["xor2_1 A[!B] timing group"]["written"] == "absent"
    # the leakage states and the when of an arc are compared parsed: "!B&!A" is "!A&!B"
    char, lib = _edited(tmp_path, lambda s: s.replace('when : "!A&!B";', 'when : "!B & !A";', 1))
    assert check_liberty.check_arc_attributes("t", char, lib)["ok"]
    cl, _ = check_liberty.check_leak_cap("t", char, lib, _leakcap_meas(*_edited(tmp_path, lambda s: s)))
    assert cl["ok"], cl


def test_arc_attributes_cell_not_in_the_kit_fails_by_name(tmp_path):
    char, lib = _edited(tmp_path, lambda s: s)
    char["cells"]["sky130_fd_sc_hd__nokit"] = char["cells"]["sky130_fd_sc_hd__inv_1"]
    c = check_liberty.check_arc_attributes("t", char, lib)
    assert not c["ok"] and "nokit (arc attributes)" in c["not_judged"]


# ------------------------------------------------------------------------ reuse of independent results

def test_cached_results_are_reused_only_under_an_equal_key(tmp_path, main_run):
    """A cached independent result is reused only when the netlist, temperature, shift, points and
    thresholds it was measured with are all equal; a change of any one measures again."""
    import shutil
    run = tmp_path / "run"
    shutil.copytree(Path(main_run) / "extract" / "inv_8", run / "extract" / "inv_8")
    sh = {"p": [0.01, 1e-9], "n": [-0.01, 0.0]}
    pts = [{"pin": "A", "side": {}, "slew_ns": 0.1, "load_pf": 0.01}]
    th = {"delay": 0.5, "slew_lo": 0.2, "slew_hi": 0.8}
    key = indep_runs.cache_key(run, "inv_8", 125.0, sh, pts, th)
    p = run / "indep" / "x.json"
    indep_runs._cache_write(p, {"sky130_fd_sc_hd__inv_8": {"key": key, "result": [1.0]}})
    cache = indep_runs._cache_read(p)
    assert indep_runs._cached(cache, "sky130_fd_sc_hd__inv_8", key) == [1.0]
    others = [indep_runs.cache_key(run, "inv_8", 25.0, sh, pts, th),
              indep_runs.cache_key(run, "inv_8", 125.0, {"p": [0.02, 1e-9], "n": [-0.01, 0.0]}, pts, th),
              indep_runs.cache_key(run, "inv_8", 125.0, sh, [{**pts[0], "slew_ns": 0.2}], th),
              indep_runs.cache_key(run, "inv_8", 125.0, sh, pts, {**th, "delay": 0.4})]
    net = run / "extract" / "inv_8" / "inv_8.spice"
    net.write_text(net.read_text() + "\n* edited\n")
    others.append(indep_runs.cache_key(run, "inv_8", 125.0, sh, pts, th))
    for k in others:
        assert k != key and indep_runs._cached(cache, "sky130_fd_sc_hd__inv_8", k) is None
    assert indep_runs._cached(cache, "sky130_fd_sc_hd__nand2_1", key) is None
    # a cache file that is not one is refused, not read as empty
    p.write_text(json.dumps({"sky130_fd_sc_hd__inv_8": [1.0]}))
    with pytest.raises(common.SignoffError, match="not a cache"):
        indep_runs._cache_read(p)
    p.write_text("{garbled")
    with pytest.raises(common.SignoffError, match="cannot be read"):
        indep_runs._cache_read(p)


def test_arc_keys_and_corner_shifts():
    assert indep_runs.parse_arc_key("A->X[!B]", "X") == ("A", "!B")
    assert indep_runs.parse_arc_key("B1->Y[!A1&A2]", "Y") == ("B1", "!A1&A2")
    assert indep_runs.parse_arc_key("A->Y", "Y") == ("A", "")
    for bad in ("A->Y", "A-Y", "A->Y[", "->Y"):
        with pytest.raises(common.SignoffError):
            indep_runs.parse_arc_key(bad, "X")
    s = spec.load()
    assert indep_runs.corner_sigma("nom125") == {a: 0.0 for a in s["grid"]["axes"]}
    assert indep_runs.corner_sigma("sample125") == {a: float(s["sample"][a]) for a in s["grid"]["axes"]}
    with pytest.raises(common.SignoffError):
        indep_runs.corner_sigma("nokit125")
    # a characterisation made at another shift than the specification's corner is refused
    other = {a: float(s["sample"][a]) for a in s["grid"]["axes"]}
    other["dvth_p"] += 0.5
    with pytest.raises(common.SignoffError, match="the characterisation holds shift"):
        indep_runs.indep_shift(Path("."), "sample125", {"shift": other})


def test_independent_capacitance_at_the_kits_reference_point(tmp_path, main_run, monkeypatch):
    """checks.indep_cap measures every sensitising state of every pin at the kit's index_1 / index_2
    at the specification's reference positions (the point where the product measures), not at the
    refined sign-off index; leakage in every input state."""
    import shutil
    from checks import indep_cap, indep_leak
    run = tmp_path / "run"
    shutil.copytree(Path(main_run) / "extract" / "a21oi_1", run / "extract" / "a21oi_1")
    got = {}

    def caps(net, cname, ports, temp, pts, workdir, th, shift=None):
        got["caps"] = pts
        return [{"rise_capacitance": 1e-3, "fall_capacitance": 1e-3} for _ in pts]

    def leak(net, cname, ports, temp, states, shifts, workdir):
        got["states"] = states
        return [{"leakage": 1.0, "delivered": 1.0} for _ in states]
    monkeypatch.setattr(indep_cap, "measure_pin_caps", caps)
    monkeypatch.setattr(indep_leak, "measure_leakage", leak)
    monkeypatch.setattr(indep_runs, "indep_shift", lambda run_dir, tag, char: {"p": [0.0, 0.0], "n": [0.0, 0.0]})
    char = {"temperature": 125.0, "cells": {"sky130_fd_sc_hd__a21oi_1": {}}}
    res = indep_runs.indep_leak_cap(run, "nom125", char, None)
    assert "result" in res["sky130_fd_sc_hd__a21oi_1"], res
    kc = cellmod.load_cell("a21oi_1")
    ref = spec.load()["reference"]
    assert {(p["slew_ns"], p["load_pf"]) for p in got["caps"]} == {(kc.index_1[ref["index_1_pos"]],
                                                                   kc.index_2[ref["index_2_pos"]])}
    # every sensitising state of every pin: A1 1, A2 1, B1 3
    assert sorted(p["pin"] for p in got["caps"]) == ["A1", "A2", "B1", "B1", "B1"]
    assert len(got["states"]) == 8


def test_report_words_a_fault_caught_by_a_stage_edge():
    """A faults.json record of a fault caught by the stages' output edges (fault 3 on
    timed_path_xorb) is written with its misses and the path delays, OpenSTA's absent."""
    from ucurve.signoff import report
    rec = {"fault": "timing_sense_flip", "check": "timed_path_xorb", "arc": "nom125 rise", "by": "edge",
           "edge_misses": ["stage 0 (xor2_1 B): output edge ucurve's path sum fall, ngspice rise"],
           "sta_ns": None, "calc_ns": 1.0342269, "spice_ns": 1.1222763}
    w = report._fault_words(rec)
    assert "stage 0 (xor2_1 B): output edge ucurve's path sum fall, ngspice rise" in w
    assert "OpenSTA no path" in w and "1.034 ns" in w and "1.122 ns" in w
    w = report._fault_words({**rec, "sta_ns": 0.95})
    assert "OpenSTA 0.95 ns" in w
