"""What is in use against the specification (ucurve/spec.toml), and the spec page against its twin.

In use, from the main run: the SDC that OpenSTA had in force for the timed path (read back with
write_sdc), derates and wire capacitance; max_transition and max_capacitance of every pin of every
written Liberty against the kit's index of the cell; the corner-RC pair of every written Liberty,
of every corner the run recorded and of every corner the timed path timed; the number of unseen
points and shifts each group of the run was judged on.

The page: every value of docs/SPEC.md that spec.toml holds is found in its own row of the page (a
table row, a list item or a paragraph, found by its label at the row's start) and compared, as a
number, with the twin's value; a value written elsewhere on the page does not count.  The
comparison (twin_mismatches) is proved on copies of the spec with one value changed, one test per
value, and on copies of the page with a row removed, doubled or changed."""
from __future__ import annotations

import copy
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from ucurve import pipeline, spec
from ucurve.kit import cells
from ucurve.liberty import write as libwrite

S = spec.load()
DOC = (Path(__file__).resolve().parent.parent / "docs" / "SPEC.md").read_text()
CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------------------------
# the page, row by row

def page_rows(doc: str) -> list[str]:
    """The rows of the page: each heading, each table row, each list item with its continuation
    lines (indented) and each paragraph, with every run of white space made one space."""
    rows: list[str] = []
    cur: list[str] | None = None
    in_list = False

    def flush():
        nonlocal cur
        if cur is not None:
            rows.append(" ".join(" ".join(cur).split()))
        cur = None

    for ln in doc.splitlines():
        s = ln.strip()
        if not s:
            flush()
        elif s.startswith("|") or s.startswith("#"):
            flush()
            rows.append(" ".join(s.split()))
        elif s.startswith("- "):
            flush()
            cur, in_list = [s[2:]], True
        elif cur is not None and (ln[:1] == " " or not in_list):
            cur.append(s)
        else:
            flush()
            cur, in_list = [s], False
    flush()
    return rows


NUM = r"[−+-]?(?:\d+\.?\d*|\.\d+)(?:e[−+-]?\d+)?"


def _n(name: str) -> str:
    return f"(?P<{name}>{NUM})"


@dataclass(frozen=True)
class Row:
    what: str            # the row's label, for messages
    keys: tuple          # the spec.toml values it states, dotted
    pattern: str         # a regular expression that must match one row of the page, from its start
    want: object         # spec dict -> {group: the twin's value}


def _num(text: str) -> float:
    return float(text.replace("−", "-"))


def _same(got: str, want) -> bool:
    if isinstance(want, bool):
        raise TypeError("a twin value that is a bool is not compared as a number")
    if isinstance(want, (int, float)):
        try:
            g = _num(got)
        except ValueError:
            return False
        return math.isfinite(g) and abs(g - float(want)) <= 1e-9 * max(1.0, abs(float(want)))
    return got.replace("−", "-") == str(want)


def _and(words) -> str:
    """a, b and c"""
    w = list(words)
    return w[0] if len(w) == 1 else ", ".join(w[:-1]) + " and " + w[-1]


def _cv_levels(s) -> str:
    """The levels of the leakage folds as the page words them: those that most axes share, then
    each other set with its axes ("−1σ and +1σ, +0.75σ and +2.25σ for dl_p")."""
    idx = s["grid"]["leak_cv_level_indices"]
    sets: dict = {}
    for a in s["grid"]["axes"]:
        lv = s["grid"]["levels"][a]
        key = tuple(lv[i] if 0 <= i < len(lv) else None for i in idx)
        sets.setdefault(key, []).append(a)
    order = sorted(sets, key=lambda k: -len(sets[k]))       # stable: the first axis's set first on a tie

    def words(key):
        return _and("?" if x is None else _sig(x) for x in key)
    # the page's minus sign is compared as "-" (_same)
    return ", ".join([words(order[0])] + [f"{words(k)} for {_and(sets[k])}" for k in order[1:]]).replace("−", "-")


def _sides(s) -> str:
    return ", ".join(str(int(v)) for v in s["chain"]["side_values"])


def twin_rows(s: dict) -> list[Row]:
    """The rows of the page and the spec.toml values each states."""
    rows = [
        Row("supply", ("supply.vdd",),
            rf"Supply {_n('a')} V: VPWR and VPB at {_n('b')} V, VGND and VNB at 0 V\.",
            lambda s: {"a": s["supply"]["vdd"], "b": s["supply"]["vdd"]}),
        Row("sign-off temperature", ("temperature.signoff",), rf"{_n('t')} °C: the sign-off corner ",
            lambda s: {"t": s["temperature"]["signoff"]}),
        Row("kit temperature", ("temperature.kit_compare",), rf"{_n('t')} °C: the kit comparison ",
            lambda s: {"t": s["temperature"]["kit_compare"]}),
        Row("later temperatures", ("temperature.later",), r"(?P<l>.+?): not built yet \(on the list of unmet figures\)\.",
            lambda s: {"l": " and ".join(f"{t:g} °C" for t in s["temperature"]["later"])}),
        Row("sigma", ("grid.vth_3sigma_frac", "grid.l_3sigma_frac", "grid.drawn_l_um"),
            rf"Sigma \(Table 1 of the paper\): threshold 3σ = {_n('v')} % of the nominal \|Vth\| of the device "
            rf"type; length 3σ = {_n('l')} % of the drawn length \({_n('d')} µm\)\.",
            lambda s: {"v": s["grid"]["vth_3sigma_frac"] * 100, "l": s["grid"]["l_3sigma_frac"] * 100,
                       "d": s["grid"]["drawn_l_um"]}),
        Row("nominal |Vth|", ("devices.vth_icrit_per_square", "devices.vth_w_um", "devices.vth_l_um",
                              "devices.vth_vds", "devices.vth_temperature"),
            rf"Nominal \|Vth\|: constant current, \|Vgs\| at \|Id\| = {_n('i')} A × W/L, W/L = {_n('w')}/{_n('l')} "
            rf"µm, \|Vds\| = {_n('vds')} V, source and body at 0 V, at {_n('t')} °C ",
            lambda s: {"i": s["devices"]["vth_icrit_per_square"], "w": s["devices"]["vth_w_um"],
                       "l": s["devices"]["vth_l_um"], "vds": s["devices"]["vth_vds"],
                       "t": s["devices"]["vth_temperature"]}),
        Row("leakage hold-out", ("grid.holdout_rem", "grid.holdout_mod"),
            rf"Grid: .* Leakage fit hold-out: the grid points whose index sum is {_n('r')} mod {_n('m')} \(",
            lambda s: {"r": s["grid"]["holdout_rem"], "m": s["grid"]["holdout_mod"]}),
        Row("sample corner", ("sample.dvth_p", "sample.dvth_n", "sample.dl_p", "sample.dl_n"),
            rf"Sample corner: dvth_p = {_n('dvth_p')}σ, dvth_n = {_n('dvth_n')}σ, dl_p = {_n('dl_p')}σ, "
            rf"dl_n = {_n('dl_n')}σ\.",
            lambda s: {a: s["sample"][a] for a in ("dvth_p", "dvth_n", "dl_p", "dl_n")}),
        Row("reference slew and load", ("reference.index_1_pos", "reference.index_2_pos"),
            rf"Reference slew and load of the surfaces: the cell's index_1\[{_n('i')}\] and index_2\[{_n('j')}\]\.",
            lambda s: {"i": s["reference"]["index_1_pos"], "j": s["reference"]["index_2_pos"]}),
        Row("delay surfaces", ("bounds.unseen_rel", "bounds.unseen_abs_ns", "paper.delay_adj_r2"),
            rf"Delay: x = .*unseen-point limit \({_n('rel')} % or {_n('abs')} ps of the simulated value\)\..* "
            rf"reported beside the paper's {_n('r2')}\.$",
            lambda s: {"rel": s["bounds"]["unseen_rel"] * 100, "abs": s["bounds"]["unseen_abs_ns"] * 1000,
                       "r2": s["paper"]["delay_adj_r2"]}),
        Row("leakage surfaces", ("paper.leak_adj_r2",),
            rf"Leakage: x = .*\(adjusted R² reported beside the paper's {_n('r2')}\)",
            lambda s: {"r2": s["paper"]["leak_adj_r2"]}),
        Row("leakage choice: level folds", ("grid.leak_cv_level_indices", "grid.levels", "grid.axes"),
            r"Leakage choice: cross-validation on the training points, one fold per axis and level index "
            r"(?P<idx>\d+(?:, \d+)*(?: and \d+)?) of that axis \(spec\.toml \[grid\] leak_cv_level_indices: "
            rf"the levels at (?P<lv>.+?)\), {_n('n')} folds\.",
            lambda s: {"idx": _and(str(i) for i in s["grid"]["leak_cv_level_indices"]),
                       "lv": _cv_levels(s),
                       "n": len(s["grid"]["axes"]) * len(s["grid"]["leak_cv_level_indices"])}),
        Row("check leak_interior", ("unseen.leak_interior_shifts_per_cell",),
            rf"leak_interior: the chosen leakage candidate of every state \(Surfaces\) at the {_n('n')} fixed "
            r"interior shifts per cell of tests/cases/interior_shifts\.json,",
            lambda s: {"n": s["unseen"]["leak_interior_shifts_per_cell"]}),
        Row("the paper's inverter points", ("paper.inverter_vth", "paper.inverter_length"),
            rf"The paper's least-leakage points of its inverter \(section 4\.4\), shown beside ucurve's as a "
            rf"comparison, not a gate: \(ΔVthP, ΔVthN\) = \({_n('v1')}, {_n('v2')}\) V and \(LP, LN\) = "
            rf"\({_n('l1')}, {_n('l2')}\)\.",
            lambda s: {"v1": s["paper"]["inverter_vth"][0], "v2": s["paper"]["inverter_vth"][1],
                       "l1": s["paper"]["inverter_length"][0], "l2": s["paper"]["inverter_length"][1]}),
        Row("optimum starts", ("optimum.start_levels", "optimum.maxiter"),
            rf"Starts of the four-axis solver: every combination of {_n('k')} equally spaced levels of each "
            rf"axis's domain, ends included \({_n('n')} starts\), each run for the least and for the greatest, at "
            rf"most {_n('it')} iterations from each",
            lambda s: {"k": s["optimum"]["start_levels"], "n": s["optimum"]["start_levels"] ** len(s["grid"]["axes"]),
                       "it": s["optimum"]["maxiter"]}),
        Row("optimum sampling", ("optimum.samples_plane", "optimum.samples_four", "optimum.seed"),
            rf"Dense sampling: {_n('p')} samples per plane and {_n('f')} for the four axes, seed {_n('s')}\.",
            lambda s: {"p": s["optimum"]["samples_plane"], "f": s["optimum"]["samples_four"],
                       "s": s["optimum"]["seed"]}),
        Row("optimum sampling tolerance", ("optimum.sampling_tol_ln",),
            rf"optimum_sampling: the solver's least must not lie above the sampling's least by more than {_n('a')} "
            rf"ln, and its greatest not below the sampling's greatest by more than {_n('b')} ln,",
            lambda s: {"a": s["optimum"]["sampling_tol_ln"], "b": s["optimum"]["sampling_tol_ln"]}),
        # the bounds table: one row per gate, the label in the first cell and the bound in the second
        Row("bound: kit median", ("bounds.kit_median_rel", "temperature.kit_compare"),
            rf"\| kit median: median abs error per cell and table type, {_n('t')} °C, against the kit's \S+ \| "
            rf"{_n('v')} % \|$",
            lambda s: {"t": s["temperature"]["kit_compare"], "v": s["bounds"]["kit_median_rel"] * 100}),
        Row("bound: unseen points", ("unseen.liberty_points_per_cell", "unseen.surface_shifts_per_cell",
                                     "bounds.unseen_rel", "bounds.unseen_abs_ns"),
            rf"\| unseen points \(Liberty at {_n('np')} slew/load points per cell, surfaces at {_n('ns')} shifts per "
            rf"cell\): [^|]* \| {_n('rel')} % or {_n('abs')} ps, whichever is larger \|$",
            lambda s: {"np": s["unseen"]["liberty_points_per_cell"], "ns": s["unseen"]["surface_shifts_per_cell"],
                       "rel": s["bounds"]["unseen_rel"] * 100, "abs": s["bounds"]["unseen_abs_ns"] * 1000}),
        Row("bound: leakage_power and capacitance", ("bounds.indep_dc_rel",),
            rf"\| leakage_power and capacitance against the independent deck path [^|]*\| {_n('v')} % \|$",
            lambda s: {"v": s["bounds"]["indep_dc_rel"] * 100}),
        Row("bound: nominal |Vth|", ("bounds.vth_indep_rel",),
            r"\| nominal \\\|Vth\\\| of each device type and temperature against the independent path's own "
            rf"reading .*\| {_n('v')} % \|$",
            lambda s: {"v": s["bounds"]["vth_indep_rel"] * 100}),
        Row("bound: leakage surfaces", ("bounds.leak_ln", "unseen.leak_interior_shifts_per_cell"),
            rf"\| leakage surfaces: the chosen candidate of every state, on the held-out grid points and at "
            rf"{_n('n')} interior shifts per cell \(between the grid's levels\) \| {_n('v')} in ln ratio \|$",
            lambda s: {"v": s["bounds"]["leak_ln"], "n": s["unseen"]["leak_interior_shifts_per_cell"]}),
        Row("bound: OpenSTA against the path sum", ("bounds.sta_vs_calc_ns",),
            rf"\| timed path: OpenSTA against ucurve's path sum \| {_n('v')} ps \|$",
            lambda s: {"v": s["bounds"]["sta_vs_calc_ns"] * 1000}),
        Row("bound: OpenSTA against ngspice", ("bounds.sta_vs_spice_rel",),
            rf"\| timed path: OpenSTA against ngspice over the whole path \| {_n('v')} % \|$",
            lambda s: {"v": s["bounds"]["sta_vs_spice_rel"] * 100}),
        # the timed path, one list item per value
        Row("chain stages", ("chain.length", "chain.cell"),
            rf"Stages: a chain of {_n('n')} (?P<cell>\S+), A of each stage on the path, B the side input\.$",
            lambda s: {"n": s["chain"]["length"], "cell": s["chain"]["cell"]}),
        Row("chain side inputs", ("chain.side_values", "chain.length"),
            rf"Side inputs \(B of stage 0 to {_n('last')}, by set_case_analysis\): (?P<v>[0-9, ]+?) "
            r"\(both unate arcs used\)\.$",
            lambda s: {"last": s["chain"]["length"] - 1, "v": _sides(s)}),
        Row("chain through B", ("chain_xorb.cell", "chain_xorb.pin", "chain_xorb.length", "chain_xorb.side_values"),
            rf"The chain through B \(spec\.toml \[chain_xorb\]\): a chain of {_n('n')} (?P<cell>\S+), (?P<pin>\S+) of "
            rf"each stage on the path, A the side input, A of stage 0 to {_n('last')} \(by set_case_analysis\): "
            r"(?P<v>[0-9, ]+?) \(every stage times the arc B when !A\)\.$",
            lambda s: {"n": s["chain_xorb"]["length"], "cell": s["chain_xorb"]["cell"], "pin": s["chain_xorb"]["pin"],
                       "last": s["chain_xorb"]["length"] - 1,
                       "v": ", ".join(str(int(v)) for v in s["chain_xorb"]["side_values"])}),
        Row("chain input transition", ("chain.input_transition_ns",),
            rf"Input transition: set_input_transition {_n('v')} ns on the path input\.$",
            lambda s: {"v": s["chain"]["input_transition_ns"]}),
        Row("chain load", ("chain.load_pf",), rf"Load: set_load {_n('v')} pF on the output\.$",
            lambda s: {"v": s["chain"]["load_pf"]}),
        Row("chain derates", ("chain.derates",), rf"Derates: none \({_n('v')}\)\.$",
            lambda s: {"v": s["chain"]["derates"]}),
        Row("chain parasitics", ("chain.parasitics",), r"Parasitics: (?P<v>\S+)\.$",
            lambda s: {"v": s["chain"]["parasitics"]}),
        Row("the user's path", tuple(_leaves(s["user_chain"], "user_chain")),
            r"The user's path \(spec\.toml \[user_chain\]\), stage by stage the cell, its input on the path and its "
            r"side inputs held by set_case_analysis: (?P<v>.+?)\.$",
            lambda s: {"v": "; ".join(f"{st['cell']} {st['pin']}" + (" (" + ", ".join(f"{p} = {v}" for p, v in
                                                                                   st["sides"].items()) + ")"
                                                                   if st["sides"] else "")
                                      for st in s["user_chain"]["stages"])}),
        Row("centre refinement count", ("liberty.centre_max_added",),
            rf"Index values added per axis of a cell: at most {_n('v')} \(spec.toml \[liberty\] centre_max_added\)\.",
            lambda s: {"v": s["liberty"]["centre_max_added"]}),
        Row("centre cells of the sample", ("ci_sample.centre_cells",),
            r"Table cell centres \(Sign-off corner tables\), at nom125 and sample125: the refinement and the gate "
            r"centre_liberty judge the cells (?P<v>.+?) of the sign-off index \(slew interval, load interval\)",
            lambda s: {"v": ", ".join(f"({i}, {j})" for i, j in s["ci_sample"]["centre_cells"])}),
        Row("corner-RC pairs", ("corner_rc.pairs",),
            r"Corner-RC pairs \(the Liberty's operating_conditions, its interconnect\): (?P<v>.+?)\. Each corner ",
            lambda s: {"v": "; ".join(f"{c} with {rc}" for c, rc in s["corner_rc"]["pairs"])}),
    ]
    for k, cb in enumerate(s["bounds"]["class_bounds"]):
        rows.append(Row(f"class bound {cb['name']}", (f"bounds.class_bounds.{k}.bound", f"bounds.class_bounds.{k}.tables",
                                                      f"bounds.class_bounds.{k}.cells"),
                        rf"\*\*{re.escape(cb['name'])}\*\* \((?P<tables>.+?) of (?P<cells>[^)]+?)\): {_n('v')} %\.",
                        lambda s, k=k: {"tables": " and ".join(s["bounds"]["class_bounds"][k]["tables"]),
                                        "cells": ", ".join(s["bounds"]["class_bounds"][k]["cells"]) or "every cell",
                                        "v": s["bounds"]["class_bounds"][k]["bound"] * 100}))
    return rows


def twin_mismatches(s: dict, doc: str) -> list[str]:
    """Every disagreement between the spec dict s and the page text doc: a row of twin_rows that
    the page holds not exactly once, or whose value differs from the twin's."""
    rows = page_rows(doc)
    out = []
    for r in twin_rows(s):
        hits = [m for m in (re.match(r.pattern, x) for x in rows) if m]
        if len(hits) != 1:
            out.append(f"{r.what} ({', '.join(r.keys)}): {len(hits)} rows of the page match (want one): {r.pattern}")
            continue
        want = r.want(s)
        for g, w in want.items():
            got = hits[0].group(g)
            if not _same(got, w):
                out.append(f"{r.what} ({', '.join(r.keys)}): the page says {got!r}, spec.toml {w!r}")
    return out


# the values of spec.toml the page states: every one must be in a row of twin_rows
TWIN_TABLES = ("bounds", "chain", "chain_xorb", "user_chain", "unseen", "sample", "reference", "paper", "optimum", "temperature",
               "corner_rc", "supply.vdd", "liberty.centre_max_added", "ci_sample.centre_cells",
               "grid.vth_3sigma_frac", "grid.l_3sigma_frac", "grid.drawn_l_um", "grid.holdout_mod", "grid.holdout_rem",
               "grid.leak_cv_level_indices",
               "devices.vth_w_um", "devices.vth_l_um", "devices.vth_vds", "devices.vth_icrit_per_square",
               "devices.vth_temperature")


def _leaves(d, pre: str) -> list[str]:
    if isinstance(d, dict):
        return [k for key, v in d.items() for k in _leaves(v, f"{pre}.{key}")]
    if isinstance(d, list) and d and all(isinstance(x, dict) for x in d):
        return [k for i, v in enumerate(d) for k in _leaves(v, f"{pre}.{i}")]
    return [pre]


def twin_keys(s: dict) -> list[str]:
    out = []
    for t in TWIN_TABLES:
        node = s
        for part in t.split("."):
            node = node[part]
        out += _leaves(node, t)
    # the class bounds' measurement text and name are stated in full by test_class_bounds_stated_with_measurement
    return [k for k in out if not re.match(r"bounds\.class_bounds\.\d+\.(measurement|name)$", k)]


def _get(s: dict, key: str):
    node = s
    for part in key.split("."):
        node = node[int(part)] if isinstance(node, list) else node[part]
    return node


def _set(s: dict, key: str, value) -> None:
    *path, last = key.split(".")
    node = s
    for part in path:
        node = node[int(part)] if isinstance(node, list) else node[part]
    if isinstance(node, list):
        node[int(last)] = value
    else:
        node[last] = value


def _changed(v):
    """Another value of the same kind."""
    if isinstance(v, bool):
        return not v
    if isinstance(v, int):
        return v + 1
    if isinstance(v, float):
        return v * 1.5 if v else 1.0
    if isinstance(v, str):
        return v + "_x"
    if isinstance(v, list) and v and all(isinstance(x, list) for x in v):
        last = v[0][-1]
        return [list(v[0][:-1]) + [last + "_x" if isinstance(last, str) else last + 1]] + [list(x) for x in v[1:]]
    if isinstance(v, list) and v:
        return [_changed(v[0])] + list(v[1:])
    if isinstance(v, list):
        return ["xor2_1"]
    raise TypeError(f"no other value for {v!r}")


def test_spec_page_states_the_twin_values():
    """docs/SPEC.md states each value of ucurve/spec.toml in its own row."""
    bad = twin_mismatches(S, DOC)
    assert not bad, "docs/SPEC.md and ucurve/spec.toml disagree:\n" + "\n".join(bad)


def test_every_twin_value_has_its_row():
    """Every value of the twin tables is compared by some row (a new value needs its row)."""
    covered = {k for r in twin_rows(S) for k in r.keys}
    missing = [k for k in twin_keys(S) if k not in covered]
    assert not missing, f"values of spec.toml that no row of the page states: {missing}"


@pytest.mark.parametrize("key,value", [("bounds.indep_dc_rel", 0.10), ("bounds.sta_vs_calc_ns", 0.0005),
                                       ("bounds.sta_vs_spice_rel", 0.20)])
def test_twin_comparison_sees_a_bound_written_elsewhere(key, value):
    """Each of these values is written elsewhere on the page ("10 %", "20 %", "0.5 ps" in other rows):
    the twin's row must still see the change."""
    s = copy.deepcopy(S)
    _set(s, key, value)
    bad = twin_mismatches(s, DOC)
    assert any(f"{key}" in m and "the page says" in m for m in bad), (key, bad)


@pytest.mark.parametrize("key", twin_keys(S))
def test_twin_comparison_sees_each_value_changed(key):
    s = copy.deepcopy(S)
    _set(s, key, _changed(_get(s, key)))
    bad = twin_mismatches(s, DOC)
    assert any(key in m for m in bad), (key, _get(s, key), bad)


def _page_with(doc: str, old: str, new: str) -> str:
    assert doc.count(old) == 1, old
    return doc.replace(old, new)


@pytest.mark.parametrize("what", ["removed", "doubled", "bound changed", "label garbled"])
def test_twin_comparison_sees_a_garbled_page(what):
    rows = [ln for ln in DOC.splitlines() if ln.startswith("| leakage_power and capacitance against")]
    assert len(rows) == 1, rows
    INDEP_ROW = rows[0]
    doc = {"removed": lambda: _page_with(DOC, INDEP_ROW + "\n", ""),
           "doubled": lambda: _page_with(DOC, INDEP_ROW + "\n", INDEP_ROW + "\n" + INDEP_ROW + "\n"),
           "bound changed": lambda: _page_with(DOC, INDEP_ROW, INDEP_ROW.replace("| 1 % |", "| 10 % |")),
           "label garbled": lambda: _page_with(DOC, INDEP_ROW, INDEP_ROW.replace("leakage_power and", "leakage and"))
           }[what]()
    bad = twin_mismatches(S, doc)
    assert len(bad) == 1 and "bounds.indep_dc_rel" in bad[0], bad


def test_class_bounds_stated_with_measurement():
    for cb in S["bounds"]["class_bounds"]:
        assert cb["bound"] <= 0.20, "a class bound is at most 20 %"
        assert cb.get("measurement"), "a class bound carries its measurement"
        assert cb["name"] in DOC


def _sig(x: float) -> str:
    """A sigma level as SPEC writes it: 0, +1σ, −3σ, +0.75σ."""
    return "0" if x == 0 else f"{'+' if x > 0 else '−'}{abs(x):g}σ"


def _flat(text: str) -> str:
    return " ".join(text.split())


@pytest.mark.parametrize("axis", ["dvth_p", "dvth_n", "dl_p", "dl_n"])
def test_spec_page_states_the_domain_and_grid_levels(axis):
    """Each axis's model domain and grid levels, each in its own place on the page."""
    doc = _flat(DOC)
    lo, hi = S["domain"][axis]
    assert f"{axis} {_sig(lo)} to {_sig(hi)}" in doc, f"docs/SPEC.md does not state the domain of {axis}"
    lv = ", ".join(_sig(x) for x in S["grid"]["levels"][axis])
    assert f"{axis} at {lv}" in doc, f"docs/SPEC.md does not state the grid levels of {axis} as {lv}"


def test_spec_page_states_the_ci_sample():
    """The CI sample of spec.toml [ci_sample], each value in its own sentence of SPEC's section."""
    doc = _flat(DOC.split("## The CI sample", 1)[1].split("\n## ", 1)[0]) if "## The CI sample" in DOC else ""
    assert doc, "docs/SPEC.md has no section on the CI sample"
    c = S["ci_sample"]
    pos = c["index_positions"]
    assert "hold positions " + ", ".join(str(k) for k in pos[:-1]) + f", {pos[-1]} of the" in doc
    assert f"That is {len(pos)} × {len(pos)} entries per arc" in doc
    assert c["grid_arcs"] == "first_pin" and "Only the arcs of each cell's first input pin" in doc
    # the unseen points the sample judges, as SPEC lists them, are those whose intervals lie in it
    pts = json.loads((CASES / "unseen_liberty_points.json").read_text())["points"]
    inside = [(p["i"], p["j"]) for p in pts if {p["i"], p["i"] + 1, p["j"], p["j"] + 1} <= set(pos)]
    listed = ", ".join(f"({i}, {j})" for i, j in inside)
    assert f"the {len(inside)} of the {len(pts)} whose intervals" in doc and listed in doc, listed


def test_spec_page_names_the_written_cells():
    cells_ = S["cells"]
    doc = _flat(DOC)
    written = doc.split("Cells written:", 1)[1].split("- Netlist:", 1)[0]
    for c in cells_["written"]:
        assert c in written, c
    if cells_["later"]:
        assert "Later: " + ", ".join(cells_["later"]) + "." in written
    else:
        assert "Later:" not in written, "the page names cells for later; spec.toml [cells] later is empty"


def test_leakage_definition_counts_every_source():
    """spec.toml's leakage definition and the page's say the same: every source of the bench, the
    input drivers included (ucurve.sim.charz.read_leak: total = supplies + inputs)."""
    d = S["liberty"]["leakage_definition"]
    assert "every source of the bench" in d and "input drivers" in d, d
    row = [r for r in page_rows(DOC) if r.startswith("Leakage power of a state:")]
    assert len(row) == 1 and "every source of the bench" in row[0] and "the input drivers" in row[0], row


# ------------------------------------------------------------------------------------------------
# the unseen points and shifts

def test_unseen_case_files_hold_the_spec_counts():
    u = S["unseen"]
    pts = json.loads((CASES / "unseen_liberty_points.json").read_text())["points"]
    shs = json.loads((CASES / "unseen_shifts.json").read_text())["shifts"]
    assert len(pts) == u["liberty_points_per_cell"], (len(pts), u)
    assert len({(p["i"], p["j"]) for p in pts}) == len(pts), "two unseen points share an interval pair"
    assert len(shs) == u["surface_shifts_per_cell"], (len(shs), u)
    assert len({tuple(sorted(x.items())) for x in shs}) == len(shs), "two unseen shifts are the same"
    from ucurve.signoff import indep_runs
    assert len(indep_runs.unseen_shifts()) == u["surface_shifts_per_cell"]


# the fixed interior shifts of check leak_interior

INTERIOR_GAP = 0.1     # sigma: the page's distance of every interior shift from every grid level


def test_interior_shifts_are_what_their_writer_writes(tmp_path):
    """tests/cases/interior_shifts.json is byte for byte what `python3 tests/cases/make_interior.py`
    writes (run on a copy of the writer and of ucurve/spec.toml, so the repository is not written)."""
    import shutil
    import subprocess
    import sys
    root = CASES.parent.parent
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    (tmp_path / "ucurve").mkdir()
    shutil.copy2(CASES / "make_interior.py", tmp_path / "tests" / "cases" / "make_interior.py")
    shutil.copy2(root / "ucurve" / "spec.toml", tmp_path / "ucurve" / "spec.toml")
    r = subprocess.run([sys.executable, "tests/cases/make_interior.py"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    got = (tmp_path / "tests" / "cases" / "interior_shifts.json").read_bytes()
    assert got == (CASES / "interior_shifts.json").read_bytes(), \
        "tests/cases/interior_shifts.json is not what tests/cases/make_interior.py writes"


def test_interior_shifts_lie_between_the_levels():
    """The spec's count of distinct shifts, each axis inside [domain] and at least 0.1 sigma from
    every level of [grid.levels] and from the domain's ends; the loader takes them all."""
    shs = json.loads((CASES / "interior_shifts.json").read_text())["shifts"]
    assert len(shs) == S["unseen"]["leak_interior_shifts_per_cell"], len(shs)
    assert len({tuple(sorted(x.items())) for x in shs}) == len(shs), "two interior shifts are the same"
    bad = []
    for k, sh in enumerate(shs):
        assert sorted(sh) == sorted(S["grid"]["axes"]), (k, sh)
        for a, v in sh.items():
            lo, hi = S["domain"][a]
            near = min(abs(v - g) for g in S["grid"]["levels"][a])
            if not (lo + INTERIOR_GAP - 1e-9 <= v <= hi - INTERIOR_GAP + 1e-9) or near < INTERIOR_GAP - 1e-9:
                bad.append(f"shift {k} {a} = {v} (domain {lo} to {hi}, {near:.3g} sigma from a level)")
    assert not bad, "\n".join(bad)
    from ucurve.signoff import indep_runs
    assert len(indep_runs.interior_shifts()) == len(shs)


def test_spec_page_states_the_interior_writer():
    """The page's check leak_interior states the writer's seed and the distance from the levels and
    the domain's ends that the file holds."""
    src = (CASES / "make_interior.py").read_text()
    seed = re.search(r"^SEED = (\d+)$", src, re.M)
    gap = re.search(r"^GAP = ([0-9.]+)$", src, re.M)
    assert seed and gap, "tests/cases/make_interior.py: no SEED or GAP line"
    assert float(gap.group(1)) == INTERIOR_GAP
    row = [r for r in page_rows(DOC) if r.startswith("leak_interior: ")]
    assert len(row) == 1, row
    g = f"{INTERIOR_GAP:g}σ"
    assert f"(seed {seed.group(1)})" in row[0], row[0]
    assert f"less {g} at each end, each axis at least {g} from every level of its grid" in row[0], row[0]


def _run_sample(main_run: Path):
    st = json.loads((main_run / "stats.json").read_text())
    assert "sample" in st, "stats.json does not say which sample the run ran"
    return st["sample"]


def test_unseen_counts_in_the_run(main_run, checks):
    """Each group of the run's unseen-point and unseen-shift checks was judged on the spec's count
    (a sample: on the unseen points that lie in its intervals)."""
    u = S["unseen"]
    ch = checks["checks"]
    assert ch["unseen_surfaces"]["groups"], "unseen_surfaces judged no group"
    for g, v in ch["unseen_surfaces"]["groups"].items():
        assert v["n"] == u["surface_shifts_per_cell"], (g, v["n"])
    sample = _run_sample(main_run)
    pts = json.loads((CASES / "unseen_liberty_points.json").read_text())["points"]
    if sample is None:
        want = u["liberty_points_per_cell"]
    else:
        pos = set(pipeline.sample_def(sample)["index_positions"])
        want = sum(1 for p in pts if {p["i"], p["i"] + 1, p["j"], p["j"] + 1} <= pos)
    names = [n for n in ch if n.startswith("unseen_liberty_")]
    assert names, "the run has no unseen_liberty check"
    for n in names:
        assert ch[n]["groups"], f"{n} judged no group"
        for g, v in ch[n]["groups"].items():
            assert v["n"] == want, (n, g, v["n"], want)


def test_centre_counts_in_the_run(main_run, checks):
    """Each group of the run's centre checks was judged at the centres of the cells the spec states
    (every cell of the sign-off index in the full job, [ci_sample] centre_cells in the sample), and
    of at least as many cells after the refinement as before it."""
    sample = _run_sample(main_run)
    want = 12 * 12 if sample is None else len(S["ci_sample"]["centre_cells"])
    for t in ("nom125", "sample125"):
        c = checks["checks"][f"centre_liberty_{t}"]
        assert c["groups"] and c["before"], t
        for g, v in c["before"].items():
            assert v["n"] == want, (t, g, v["n"], want)
        for g, v in c["groups"].items():
            assert v["n"] >= want, (t, g, v["n"], want)


@pytest.mark.parametrize("tag", ["nom125", "sample125"])
def test_the_kits_points_stay_in_every_refined_table(main_run, tag):
    """The written index of every cell holds every point of the sign-off index that the run's
    positions take (the kit's points among them); a value the refinement added lies strictly inside
    an interval of that index."""
    char = json.loads((main_run / f"char_{tag}.json").read_text())
    lib = libwrite.read_back(main_run / "lib" / libwrite.liberty_name(tag))
    pos = char["cells"][next(iter(char["cells"]))]["index_positions"]
    for name, c in char["cells"].items():
        kc = cells.load_cell(spec.short_name(name))
        for axis, kit in ((1, kc.index_1), (2, kc.index_2)):
            full = c[f"index_full_{axis}"]
            held = full if pos is None else [full[k] for k in pos]
            assert all(x in full for x in kit)
            assert set(held) <= set(c[f"index_{axis}"]), (name, axis)
            for x in c[f"index_added_{axis}"]:
                assert x not in full and full[0] < x < full[-1]
        for g in lib.one("cell", name).sub("pin"):
            for t in g.sub("timing"):
                for tab in t.sub("cell_rise"):
                    assert tab.floats("index_1") == pytest.approx(c["index_1"], rel=1e-9)
                    assert tab.floats("index_2") == pytest.approx(c["index_2"], rel=1e-9)


# ------------------------------------------------------------------------------------------------
# the timed path's SDC in force

def _case_in_spec(name: str) -> dict:
    """The set_case_analysis a chain must have in force, from spec.toml alone: side input p of stage k
    on port s<k>_<p> (the six-xor2 chain: B of stage k at side_values[k])."""
    if name == "timed_path":
        return {f"s{k}_B": int(v) for k, v in enumerate(S["chain"]["side_values"])}
    if name == "timed_path_xorb":
        return {f"s{k}_A": int(v) for k, v in enumerate(S["chain_xorb"]["side_values"])}
    return {f"s{k}_{p}": int(v) for k, st in enumerate(S["user_chain"]["stages"]) for p, v in st["sides"].items()}


@pytest.mark.parametrize("name", ["timed_path", "timed_path_user"])
def test_sdc_in_force_is_the_spec(checks, name):
    tp = checks["checks"][name]
    assert tp.get("sdc"), f"{name} reported no SDC in force"
    ch = S["chain"]
    case = _case_in_spec(name)
    assert case and set(case.values()) == {0, 1}
    for corner, d in tp["sdc"].items():
        sdc = d["sdc"]
        assert sdc["input_transition_ns"] == pytest.approx(ch["input_transition_ns"], rel=1e-6)
        assert sdc["load_pf"] == pytest.approx(ch["load_pf"], rel=1e-6)
        assert sdc["case_analysis"] == case
        assert sdc["derates"] == ch["derates"] == 1.0
        assert sdc["parasitics"] == ch["parasitics"] == "none"
        assert d["wire_cap_pf"] and all(c == 0.0 for c in d["wire_cap_pf"].values())


# ------------------------------------------------------------------------------------------------
# corner-RC pairs

def test_corner_rc_of_every_timed_corner_is_the_chain_parasitics():
    """The timed path times corners whose pair is [chain] parasitics (the two must not disagree)."""
    from ucurve.signoff import chain
    s = S
    for c in chain.CORNERS:
        temp, _ = pipeline.corner_def(c)
        oc = libwrite.corner_name(s["process"]["model_section"], temp, s["supply"]["vdd"])
        assert libwrite.corner_rc(oc) == s["chain"]["parasitics"], (c, oc)


def _written_libs(main_run: Path) -> list[Path]:
    libs = sorted((main_run / "lib").glob("*.lib")) + sorted((main_run / "lib" / "final").glob("*.lib"))
    assert libs, f"{main_run}/lib holds no Liberty"
    return libs


def test_corner_rc_of_every_written_liberty(main_run):
    """Each Liberty of the run: one operating_conditions, paired in spec.toml [corner_rc], and no
    wire load (its pair is none)."""
    pairs = S["corner_rc"]["pairs"]
    for p in _written_libs(main_run):
        oc, rc = libwrite.corner_rc_of(p)
        assert [oc, rc] in pairs, (p, oc, rc)


def test_corner_rc_recorded_by_the_run(main_run):
    """stats.json records, for each Liberty corner, the pair the writer put in force; it is the
    spec's pair of that Liberty's operating_conditions.  (Needs a run of this ucurve: an earlier one
    recorded no pair.)"""
    st = json.loads((main_run / "stats.json").read_text())
    assert st.get("corners"), "stats.json lists no corner"
    for tag, c in st["corners"].items():
        assert "corner_rc" in c, f"stats.json corner {tag}: no corner_rc recorded"
        oc, rc = c["corner_rc"]
        assert [oc, rc] in S["corner_rc"]["pairs"], (tag, oc, rc)
        assert libwrite.corner_rc_of(main_run / c["liberty"]) == (oc, rc), tag


@pytest.mark.parametrize("name", ["timed_path", "timed_path_user"])
def test_corner_rc_in_force_on_the_timed_path(main_run, checks, name):
    """The timed path records for each corner the pair it put in force (ucurve.signoff.chain.timed_path:
    sdc[corner]["corner_rc"]), and OpenSTA had that interconnect in force (wire capacitance read
    back).  (Needs the timed path to record the pair, and a run of that ucurve.)"""
    tp = checks["checks"][name]
    assert tp.get("sdc"), "the timed path reported no SDC in force"
    for corner, d in tp["sdc"].items():
        assert "corner_rc" in d, f"timed path corner {corner}: no corner_rc recorded"
        oc, rc = d["corner_rc"]
        assert [oc, rc] in S["corner_rc"]["pairs"], (corner, oc, rc)
        assert d["sdc"]["parasitics"] == rc, (corner, d["sdc"]["parasitics"], rc)
        assert libwrite.corner_rc_of(main_run / "lib" / libwrite.liberty_name(corner))[0] == oc


# ------------------------------------------------------------------------------------------------
# Liberty limits against the kit's index

def limit_mismatches(lib) -> list[str]:
    """Every pin of every cell of a Liberty (read back) whose max_transition (input) or
    max_capacitance (output) is not the last index_1 / index_2 value of the kit's index of the cell,
    or is missing or unreadable; and every cell whose pins are not the kit cell's."""
    assert S["liberty"]["max_transition_from"] == "index_1_last"
    assert S["liberty"]["max_capacitance_from"] == "index_2_last"
    out = []
    groups = lib.sub("cell")
    if not groups:
        return [f"library {lib.name}: no cell"]
    for c in groups:
        kc = cells.load_cell(spec.short_name(c.name))
        pins = {p.name: p for p in c.sub("pin")}
        if sorted(pins) != sorted(kc.inputs + [kc.output]):
            out.append(f"{c.name}: pins {sorted(pins)}, the kit's {sorted(kc.inputs + [kc.output])}")
        for name, p in pins.items():
            d = p.attr("direction")
            if d == "input":
                key, want = "max_transition", kc.index_1[-1]
            elif d == "output":
                key, want = "max_capacitance", kc.index_2[-1]
            else:
                out.append(f"{c.name} {name}: direction {d!r}")
                continue
            v = p.attr(key)
            try:
                got = float(v)
            except (TypeError, ValueError):
                out.append(f"{c.name} {name}: {key} {v!r} is not a number")
                continue
            # written with 10 significant digits (libwrite.num)
            if not abs(got - want) <= 1e-9 * abs(want):
                out.append(f"{c.name} {name}: {key} {got!r}, the kit's last index value {want!r}")
    return out


def test_liberty_limits_are_the_kits_index(main_run):
    """max_transition and max_capacitance of every pin of every Liberty the run wrote (the corners
    and the final libraries) are the last values of the kit's index of the cell."""
    n = 0
    for p in _written_libs(main_run):
        lib = libwrite.read_back(p)
        bad = limit_mismatches(lib)
        assert not bad, f"{p}:\n" + "\n".join(bad)
        n += sum(len(c.sub("pin")) for c in lib.sub("cell"))
    assert n > 0


@pytest.fixture
def small_lib(tmp_path):
    """tests/cases/char_small.json (synthetic tables whose index ends are not the kit's), written."""
    char = json.loads((CASES / "char_small.json").read_text())
    return libwrite.read_back(libwrite.write_liberty(char, tmp_path / "small.lib"))


def _kit_limits(lib):
    for c in lib.sub("cell"):
        kc = cells.load_cell(spec.short_name(c.name))
        for p in c.sub("pin"):
            if p.attr("direction") == "input":
                p.attrs["max_transition"] = libwrite.num(kc.index_1[-1])
            else:
                p.attrs["max_capacitance"] = libwrite.num(kc.index_2[-1])
    return lib


def test_limit_check_on_synthetic_tables(small_lib):
    """The synthetic index ends are not the kit's: every pin is a mismatch; with the kit's values
    written in, none is."""
    bad = limit_mismatches(small_lib)
    assert len(bad) == sum(len(c.sub("pin")) for c in small_lib.sub("cell")), bad
    assert limit_mismatches(_kit_limits(copy.deepcopy(small_lib))) == []


@pytest.mark.parametrize("cell,pin,key,change", [
    ("sky130_fd_sc_hd__xor2_1", "B", "max_transition", lambda v: v * (1 + 1e-6)),
    ("sky130_fd_sc_hd__xor2_1", "B", "max_transition", lambda v: v * (1 - 1e-6)),
    ("sky130_fd_sc_hd__inv_1", "Y", "max_capacitance", lambda v: v * (1 + 1e-6)),
    ("sky130_fd_sc_hd__inv_1", "Y", "max_capacitance", lambda v: v * (1 - 1e-6)),
    ("sky130_fd_sc_hd__xor2_1", "A", "max_transition", None),
    ("sky130_fd_sc_hd__xor2_1", "X", "max_capacitance", "garbled"),
])
def test_limit_check_sees_one_pin_off(small_lib, cell, pin, key, change):
    """One pin just past the kit's value on either side, missing or garbled, among pins that match."""
    lib = _kit_limits(copy.deepcopy(small_lib))
    p = lib.one("cell", cell).one("pin", pin)
    if change is None:
        del p.attrs[key]
    elif change == "garbled":
        p.attrs[key] = "0.07x"
    else:
        p.attrs[key] = libwrite.num(change(float(p.attr(key))))
    bad = limit_mismatches(lib)
    assert len(bad) == 1 and f"{cell} {pin}: {key}" in bad[0], bad


def test_limit_check_sees_a_missing_pin(small_lib):
    lib = _kit_limits(copy.deepcopy(small_lib))
    c = lib.one("cell", "sky130_fd_sc_hd__xor2_1")
    c.groups = [g for g in c.groups if not (g.kind == "pin" and g.name == "B")]
    bad = limit_mismatches(lib)
    assert len(bad) == 1 and "pins ['A', 'X']" in bad[0], bad


# ------------------------------------------------------------------------------------------------
# the report's words

def test_report_words_come_from_the_spec(tmp_path, monkeypatch):
    """The report's headings of the kit median and the timed path name the specification's values:
    with other values in the spec, they follow."""
    from ucurve.signoff import report, unmet
    other = copy.deepcopy(S)
    other["chain"]["length"], other["chain"]["side_values"] = 4, [1, 0, 1, 0]
    other["temperature"]["kit_compare"], other["supply"]["vdd"] = 30.0, 1.6
    monkeypatch.setattr(spec, "load", lambda path=None: other)
    monkeypatch.setattr(unmet, "collect", lambda run_dir: [])
    monkeypatch.setattr(unmet, "render", lambda rows: "List of unmet figures\n- none")
    out = {"checks": {"kit_median": {"groups": {}}, "timed_path": {"rows": []}}}
    text = report.write(tmp_path, out)
    kit = Path(S["process"]["kit_liberty"]).stem
    assert f"## Kit median (30 C, {S['process']['model_section']}, 1.60 V, against {kit})" in text, text
    assert f"## Timed path (timed_path): a chain of 4 {S['chain']['cell']}, side inputs 1, 0, 1, 0" in text, text
