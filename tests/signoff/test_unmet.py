"""The list of unmet figures on a checks.json made by the test (this project's own input): each
surface that misses stands on it with its error and the measured reason (the grid line bounds),
each gate that did not run stands on it, and the part of the paper's range outside the model domain
stands on it."""
import json

from ucurve import spec
from ucurve.signoff import common, run as signoff_run, unmet


def _checks(tmp_path, lb_delay, lb_leak, parts=None):
    gates = {n: {"check": n, "ok": True} for n in signoff_run.GATES_TRACKED}
    d = {"excluded": {}, "checks": {
        **gates,
        "unseen_surfaces": {"ok": False, "groups": {
            "inv_8 A->Y rise_transition": {"ok": False, "worst_abs": 0.00223, "worst_rel": 0.083, "worst_ratio": 1.12,
                                           "worst_limit": 0.002, "worst_row": "inv_8 A->Y rise_transition at {'dvth_p': 3.0}",
                                           "line_bound_over_limit_difference": lb_delay,
                                           "line_values_ns": {"dvth_p": [[-3.0, 0.0244], [0.0, 0.0243], [3.0, 0.0329]]}},
            "inv_8 A->Y cell_fall": {"ok": True, "worst_abs": 0.0002, "worst_rel": 0.01, "worst_ratio": 0.1,
                                     "worst_limit": 0.002, "worst_row": "inv_8 A->Y cell_fall at {}"}}},
        "leak_heldout": {"ok": False, "groups": {
            "nand2_1 !A&!B": {"ok": False, "worst_ln": 0.206, "chosen": "paper_minimax",
                              "others": {"paper": 0.281, "parts": 0.25},
                              "line_bound_ln_paper": lb_leak, "line_bound_ln_parts": parts or {}},
            "nand2_1 A&B": {"ok": True, "worst_ln": 0.003, "chosen": "parts_joint", "others": {}}}}}}
    d["problems"] = signoff_run.run_problems(d["checks"], list(d["checks"]))
    (tmp_path / "checks.json").write_text(json.dumps(d))
    return tmp_path


def test_misses_stand_on_the_list_with_their_measured_reason(tmp_path):
    rows = unmet.collect(_checks(tmp_path, {"dvth_p": 1.3, "dvth_n": 0.2}, {"dvth_n": 0.171, "dl_n": 0.01},
                                 {"X1.channel": 0.262}))
    items = {r["item"]: r["reason"] for r in rows}
    d = items["delay surface inv_8 A->Y rise_transition"]
    assert "2.23 ps" in d and "1.12 times its limit" in d
    assert "no equation-(1) fit of Td1 - Td0" in d and "1.300 times the limit" in d and "line of dvth_p" in d
    assert "32.90 ps at 3 sigma" in d
    leak = items["leakage surface nand2_1 !A&!B"]
    assert "paper_minimax" in leak and "0.206 ln" in leak and "paper 0.281 ln" in leak
    assert "no equation-(1) fit of ln(P1/P0)" in leak and "0.171 ln" in leak and "dvth_n" in leak
    assert "X1.channel" in leak and "0.262 ln" in leak
    assert "delay surface inv_8 A->Y cell_fall" not in items and "leakage surface nand2_1 A&B" not in items


def test_a_bound_within_the_limit_says_so(tmp_path):
    rows = unmet.collect(_checks(tmp_path, {"dvth_p": 0.42, "dvth_n": 0.9}, {"dvth_n": 0.05, "dl_n": 0.09}))
    items = {r["item"]: r["reason"] for r in rows}
    assert "do not exclude" in items["delay surface inv_8 A->Y rise_transition"]
    assert "0.900 times the limit, line of dvth_n" in items["delay surface inv_8 A->Y rise_transition"]
    assert "do not exclude" in items["leakage surface nand2_1 !A&!B"]
    assert "0.090 ln, line of dl_n" in items["leakage surface nand2_1 !A&!B"]


def test_gates_that_did_not_run_or_missed_stand_on_the_list(tmp_path):
    p = _checks(tmp_path, {}, {})
    d = json.loads((p / "checks.json").read_text())
    del d["checks"]["model_domain"]
    d["checks"]["sta_read"]["ok"] = False
    d["checks"]["kit_median"] = {"check": "kit_median", "ok": False, "why": "kit Liberty: other index points"}
    signoff_run.gate(d["checks"], "kit_median", lambda: d["checks"]["kit_median"])
    signoff_run.gate(d["checks"], "yosys_map_equiv", lambda: 1 / 0)
    d["problems"] = signoff_run.run_problems(d["checks"], list(d["checks"]) + ["model_domain"])
    (p / "checks.json").write_text(json.dumps(d))
    items = {r["item"]: (r["kind"], r["reason"]) for r in unmet.collect(p)}
    assert items["check model_domain"][0] == "not run" and "absent" in items["check model_domain"][1]
    assert items["check kit_median"][0] == "not run" and "other index points" in items["check kit_median"][1]
    assert items["check yosys_map_equiv"][0] == "not run" and "ZeroDivisionError" in items["check yosys_map_equiv"][1]
    assert items["check sta_read"][0] == "unmet figure"
    assert "no line bound recorded" in items["leakage surface nand2_1 !A&!B"][1]


def test_a_cell_that_could_not_be_judged_fails_the_run(tmp_path):
    checks = {"leakage_power_nom125": {"check": "leakage_power_nom125", "ok": True, "groups": {}}}
    common.with_cell_errors(checks["leakage_power_nom125"],
                            {"inv_8 (leakage_power and capacitance)": {"ok": False, "error": "IndepError: x"}})
    pr = signoff_run.run_problems(checks, ["leakage_power_nom125"])
    assert "could not judge inv_8" in pr["leakage_power_nom125"]


def test_checks_json_without_problems_is_refused(tmp_path):
    p = _checks(tmp_path, {}, {})
    d = json.loads((p / "checks.json").read_text())
    del d["problems"]
    (p / "checks.json").write_text(json.dumps(d))
    import pytest
    with pytest.raises(ValueError, match="no 'problems'"):
        unmet.collect(p)


def test_the_paper_range_outside_the_domain_stands_on_the_list(tmp_path):
    rows = [r for r in unmet.collect(_checks(tmp_path, {}, {})) if r["kind"] == "outside the model domain"]
    assert len(rows) == 1 and "(dl_p)" in rows[0]["item"]
    assert len([r for r in unmet.collect(None) if r["kind"] == "not built"]) == len(spec.load()["later"])


def test_spec_unmet_figures_stand_on_the_list():
    """Each spec.toml [[unmet]] row (a figure measured outside CI that misses) is on the list as an
    unmet figure with its reason, with or without a run."""
    want = [(x["item"], x["reason"]) for x in spec.load().get("unmet", [])]
    rows = [(r["item"], r["reason"]) for r in unmet.collect(None) if r["kind"] == "unmet figure"]
    assert rows == want


def _interior(tmp_path, groups):
    """checks.json of _checks with a leak_interior verdict of the given groups."""
    p = _checks(tmp_path, {}, {})
    d = json.loads((p / "checks.json").read_text())
    d["checks"]["leak_interior"] = {"check": "leak_interior", "ok": all(v["ok"] for v in groups.values()),
                                    "groups": groups}
    d["problems"] = signoff_run.run_problems(d["checks"], list(d["checks"]))
    (p / "checks.json").write_text(json.dumps(d))
    return p


def test_a_state_that_misses_between_levels_stands_on_the_list(tmp_path):
    """A missed leak_interior group: one row naming the cell and state, the chosen model, its worst
    figure, where it is, the number of shifts, the bound and the others' figures; a met group (at the
    bound) has none."""
    at = {"dvth_p": -2.41, "dvth_n": 0.37, "dl_p": 2.83, "dl_n": -1.12}
    b = spec.load()["bounds"]["leak_ln"]
    p = _interior(tmp_path, {
        "nor3_2 !A&B&C": {"ok": False, "worst_ln": 0.3944, "chosen": "paper_minimax", "at": at, "n": 200,
                          "others": {"paper": 0.41, "parts_vth34": 0.118}},
        "nor3_2 A&B&C": {"ok": True, "worst_ln": b, "chosen": "parts_vth34", "at": at, "n": 200, "others": {}}})
    rows = [r for r in unmet.collect(p) if "between the grid's levels" in r["item"]]
    assert [r["item"] for r in rows] == ["leakage surface nor3_2 !A&B&C between the grid's levels"]
    r = rows[0]
    assert r["kind"] == "unmet figure" and r["reason"].startswith("left out of surfaces.json: ")
    for words in ("the paper_minimax model", "0.394 ln off", "-2.41", "the worst of the 200 interior shifts",
                  f"bound of {b:g} ln", "paper 0.410 ln", "parts_vth34 0.118 ln"):
        assert words in r["reason"], (words, r["reason"])


def test_a_state_not_judged_between_levels_is_not_worded_as_a_miss(tmp_path):
    """A leak_interior group with an error (its cell could not be measured): no row of a missed
    surface, but the check stands on the list as one that could not judge."""
    p = _interior(tmp_path, {"inv_8 A": {"ok": False, "n": 0, "error": "IndepError: ngspice exit 1"},
                             "inv_8 !A": {"ok": True, "worst_ln": 0.02, "chosen": "parts", "at": {}, "n": 200,
                                          "others": {}}})
    d = json.loads((p / "checks.json").read_text())
    common.with_cell_errors(d["checks"]["leak_interior"], {"inv_8 A": d["checks"]["leak_interior"]["groups"]["inv_8 A"]})
    d["problems"] = signoff_run.run_problems(d["checks"], list(d["checks"]))
    (p / "checks.json").write_text(json.dumps(d))
    items = {r["item"]: r for r in unmet.collect(p)}
    assert not any("between the grid's levels" in i for i in items)
    assert items["check leak_interior"]["kind"] == "not run"
    assert "could not judge inv_8 A" in items["check leak_interior"]["reason"]
    assert "ngspice exit 1" in items["check leak_interior"]["reason"]
