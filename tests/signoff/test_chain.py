"""TIMED PATH check (ucurve.signoff.chain): the verdict on numbers given directly, and one run of the whole
check (OpenSTA, ucurve's path sum and ngspice on the extracted chain).

The verdict tests build their rows here (no simulation); the limits are spec.toml [bounds], and
"just past" / "just inside" are 1.0001 / 0.9999 times each limit."""
from __future__ import annotations

import math
import os
import re
import time

import pytest

from ucurve import spec
from ucurve.signoff import chain
from ucurve.liberty import write as libwrite

BOUNDS = spec.load()["bounds"]
TOL_NS = BOUNDS["sta_vs_calc_ns"]
TOL_REL = BOUNDS["sta_vs_spice_rel"]
KEYS = [(c, e) for c in chain.CORNERS for e in chain.EDGES]

# path delays (ns) of the four rows; each row passes both terms as given
BASE = {("nom125", "rise"): 0.90, ("nom125", "fall"): 0.95,
        ("sample125", "rise"): 0.96, ("sample125", "fall"): 1.06}


def rows(**change):
    """Four passing rows (STA = calc = ngspice); change={(corner, edge): {field: value}} overrides."""
    out = []
    for key in KEYS:
        d = BASE[key]
        r = {"corner": key[0], "edge": key[1], "sta_ns": d, "calc_ns": d, "spice_ns": d}
        r.update(change.get("over", {}).get(key, {}))
        out.append(r)
    return out


def by_key(v):
    return {(r["corner"], r["edge"]): r for r in v["rows"]}


def test_all_rows_inside_pass():
    v = chain.timed_path_verdict(rows(), BOUNDS)
    assert v["ok"], v["why"]
    assert len(v["rows"]) == 4 and all(r["ok"] and r["why"] == "" for r in v["rows"])
    assert all(r["d_sta_calc_ns"] == 0.0 and r["rel_sta_spice"] == 0.0 for r in v["rows"])


@pytest.mark.parametrize("key", KEYS)
@pytest.mark.parametrize("factor,ok", [(1.0001, False), (-1.0001, False), (0.9999, True), (-0.9999, True)])
def test_calc_against_sta(key, factor, ok):
    """calc above (+) and below (-) STA by 1.0001 and 0.9999 times the bound, in one row only."""
    sta = BASE[key]
    v = chain.timed_path_verdict(rows(over={key: {"calc_ns": sta + factor * TOL_NS}}), BOUNDS)
    r = by_key(v)
    assert v["ok"] is ok, v["why"]
    assert r[key]["ok"] is ok
    assert r[key]["d_sta_calc_ns"] == pytest.approx(factor * TOL_NS, rel=1e-9)
    assert all(r[k]["ok"] for k in KEYS if k != key)
    if not ok:
        assert "|STA - calc|" in r[key]["why"] and len(v["why"]) == 1


@pytest.mark.parametrize("key", KEYS)
@pytest.mark.parametrize("factor,ok", [(1.0001, False), (-1.0001, False), (0.9999, True), (-0.9999, True)])
def test_sta_against_ngspice(key, factor, ok):
    """ngspice below (+: STA above it) and above (-: STA below it) STA by 1.0001 and 0.9999 times the
    relative bound, relative to ngspice, in one row only (calc stays equal to STA)."""
    sp = BASE[key]
    sta = sp * (1.0 + factor * TOL_REL)
    v = chain.timed_path_verdict(rows(over={key: {"sta_ns": sta, "calc_ns": sta, "spice_ns": sp}}), BOUNDS)
    r = by_key(v)
    assert v["ok"] is ok, v["why"]
    assert r[key]["ok"] is ok
    assert r[key]["rel_sta_spice"] == pytest.approx(factor * TOL_REL, rel=1e-9)
    assert all(r[k]["ok"] for k in KEYS if k != key)
    if not ok:
        assert "ngspice" in r[key]["why"] and len(v["why"]) == 1


@pytest.mark.parametrize("key", KEYS)
def test_a_missing_row_fails(key):
    rs = [r for r in rows() if (r["corner"], r["edge"]) != key]
    v = chain.timed_path_verdict(rs, BOUNDS)
    assert not v["ok"]
    assert v["why"] == [f"row {key[0]} {key[1]} is missing"]
    assert all(r["ok"] for r in v["rows"])


@pytest.mark.parametrize("field", ["sta_ns", "calc_ns", "spice_ns"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "0.9"])
def test_a_missing_or_non_finite_number_fails(field, bad):
    key = ("sample125", "fall")
    v = chain.timed_path_verdict(rows(over={key: {field: bad}}), BOUNDS)
    assert not v["ok"]
    r = by_key(v)
    assert not r[key]["ok"] and field in r[key]["why"]
    assert all(r[k]["ok"] for k in KEYS if k != key)


def test_a_row_without_a_field_fails():
    rs = rows()
    del rs[1]["spice_ns"]
    v = chain.timed_path_verdict(rs, BOUNDS)
    assert not v["ok"] and "spice_ns" in v["rows"][1]["why"]


def test_a_repeated_or_foreign_row_fails():
    rs = rows()
    v = chain.timed_path_verdict(rs + [dict(rs[0])], BOUNDS)
    assert not v["ok"] and any("given twice" in w for w in v["why"])
    v = chain.timed_path_verdict(rs + [dict(rs[0], corner="nom25")], BOUNDS)
    assert not v["ok"] and any("is not one of" in w for w in v["why"])


def test_a_non_positive_ngspice_delay_fails():
    key = ("nom125", "rise")
    v = chain.timed_path_verdict(rows(over={key: {"spice_ns": 0.0}}), BOUNDS)
    assert not v["ok"] and "spice_ns" in by_key(v)[key]["why"]


@pytest.mark.parametrize("drop", ["sta_vs_calc_ns", "sta_vs_spice_rel"])
def test_a_missing_bound_fails(drop):
    b = {k: v for k, v in BOUNDS.items() if k != drop}
    v = chain.timed_path_verdict(rows(), b)
    assert not v["ok"] and any(drop in w for w in v["why"])
    b = dict(BOUNDS, **{drop: math.nan})
    assert not chain.timed_path_verdict(rows(), b)["ok"]


def test_no_rows_fails():
    v = chain.timed_path_verdict([], BOUNDS)
    assert not v["ok"] and len(v["why"]) == 4


# ---------------------------------------------------------------- each stage's output edge

N6 = 6
EDGES6 = {"rise": ["rise", "fall"] * 3, "fall": ["fall", "rise"] * 3}


def stage_records(**change):
    """Stage records of the four rows, OpenSTA's, the path sum's and ngspice's output edges equal;
    change={"<corner> <edge>": {field: value}} overrides."""
    out = {}
    for c, e in KEYS:
        k = f"{c} {e}"
        out[k] = {"out_edges": list(EDGES6[e]), "calc_out_edges": list(EDGES6[e]), "spice_out_edges": list(EDGES6[e])}
        out[k].update(change.get(k, {}))
    return out


def test_equal_output_edges_pass():
    v = chain.timed_path_verdict(rows(), BOUNDS, stages=stage_records(), n_stages=N6)
    assert v["ok"], v["why"]
    assert all(r["edge_misses"] == [] for r in v["rows"])


@pytest.mark.parametrize("who, field", [("OpenSTA", "out_edges"), ("ucurve's path sum", "calc_out_edges"),
                                        ("OpenSTA", "spice_out_edges")])
@pytest.mark.parametrize("k", range(N6))
def test_one_stage_edge_swapped_fails_naming_it(k, who, field):
    """One stage's output edge swapped among six (in OpenSTA's, the path sum's or ngspice's record)
    fails that row alone and names the stage, the corner and both edges."""
    key = "sample125 fall"
    e = list(EDGES6["fall"])
    e[k] = "rise" if e[k] == "fall" else "fall"
    words = [f"xor2_1 B s{j}" for j in range(N6)]
    v = chain.timed_path_verdict(rows(), BOUNDS, stages=stage_records(**{key: {field: e}}), n_stages=N6,
                                 stage_words=words)
    assert not v["ok"]
    r = by_key(v)[("sample125", "fall")]
    assert not r["ok"] and [x["ok"] for x in v["rows"]].count(False) == 1
    sta, sp = (e[k], EDGES6["fall"][k]) if field != "spice_out_edges" else (EDGES6["fall"][k], e[k])
    msg = f"stage {k} (xor2_1 B s{k}): output edge {who} {sta}, ngspice {sp}"
    assert msg in r["edge_misses"], r["edge_misses"]
    assert any(w.startswith("sample125 fall:") and msg in w for w in v["why"]), v["why"]
    if field == "spice_out_edges":      # both OpenSTA's and the path sum's then differ from ngspice's
        assert len(r["edge_misses"]) == 2


@pytest.mark.parametrize("change, match", [
    ({"out_edges": None}, "out_edges = None"),
    ({"spice_out_edges": ["rise"] * 5}, "spice_out_edges = .*want 6 edges"),
    ({"calc_out_edges": ["rise", "fall", "up", "rise", "fall", "rise"]}, "not one of"),
    ({"out_edges": ["rise", "fall", None, "fall", "rise", "fall"]}, "not one of"),
    ({"out_edges": [True, "fall", "rise", "fall", "rise", "fall"]}, "not one of"),
    ({"sta_no_path": True, "out_edges": None}, "OpenSTA found no path"),
])
def test_a_missing_or_garbled_edge_record_fails(change, match):
    st = stage_records(**{"nom125 rise": change})
    v = chain.timed_path_verdict(rows(), BOUNDS, stages=st, n_stages=N6)
    r = by_key(v)[("nom125", "rise")]
    assert not v["ok"] and not r["ok"] and re.search(match, r["why"]), r["why"]


def test_a_missing_stage_record_fails():
    st = stage_records()
    del st["nom125 fall"]
    v = chain.timed_path_verdict(rows(), BOUNDS, stages=st, n_stages=N6)
    assert not v["ok"] and "no stage record" in by_key(v)[("nom125", "fall")]["why"]
    assert not chain.timed_path_verdict(rows(), BOUNDS, stages=stage_records(), n_stages=None)["ok"]
    assert not chain.timed_path_verdict(rows(), BOUNDS, stages="garbled", n_stages=N6)["ok"]


# ---------------------------------------------------------------- the largest slew into a pin

I1, I2 = [0.01, 1.0], [0.001, 0.1]


def _flat_arc(sense, rt, ft):
    """An arc whose transitions are constants (rt, ft) and whose delays are 0.1 + 0.5 * input slew."""
    def table(f):
        return [[f(x)] * len(I2) for x in I1]
    return {"index_1": I1, "index_2": I2, "timing_sense": sense,
            "cell_rise": table(lambda x: 0.1 + 0.5 * x), "cell_fall": table(lambda x: 0.1 + 0.5 * x),
            "rise_transition": table(lambda x: rt), "fall_transition": table(lambda x: ft)}


# four arcs into X of a two-input cell (path pin A, side pin B); the largest rise_transition is on
# B when A, the largest fall_transition on B when !A; neither is a path arc of the chain below
ARCS = {("A", "!B"): _flat_arc("positive_unate", 0.02, 0.03),
        ("A", "B"): _flat_arc("negative_unate", 0.05, 0.04),
        ("B", "!A"): _flat_arc("positive_unate", 0.01, 0.27),
        ("B", "A"): _flat_arc("negative_unate", 0.31, 0.02)}
MAX_RT = max(a["rise_transition"][0][0] for a in ARCS.values())
MAX_FT = max(a["fall_transition"][0][0] for a in ARCS.values())
MIN_RT = min(a["rise_transition"][0][0] for a in ARCS.values())


@pytest.mark.parametrize("order", ["largest last", "largest first"])
def test_merged_slew_is_the_largest_over_every_arc_in_both_orders(order):
    """calc_path with merge=True: each stage's output slew is the largest transition over every arc
    into the output, whether the arc with the largest one comes last or first among them."""
    keys = list(ARCS) if order == "largest last" else list(reversed(ARCS))
    assert (keys.index(("B", "A")) == 3) is (order == "largest last")
    arcs = {k: ARCS[k] for k in keys}
    models = [{"name": "test", "cell": "test", "pin": "A", "sides": {"B": v}, "out": "X",
               "caps": {"rise": 0.002, "fall": 0.002}, "arcs": arcs} for v in (0, 1)]
    for m in models:
        m["path_key"] = chain.path_arc_key(m)
    assert [m["path_key"] for m in models] == [("A", "!B"), ("A", "B")]
    cfg = {"load_pf": 0.005, "input_transition_ns": 0.05}
    total, per = chain.calc_path(models, cfg, "rise", merge=True)
    # stage 0 (B = 0, positive_unate): output rise, slew the largest rise_transition (B when A)
    assert per[0][2] == "rise" and per[0][1] == pytest.approx(MAX_RT) and MAX_RT > MIN_RT
    # stage 1 (B = 1, negative_unate): looked up at that slew, output fall with the largest fall_transition
    assert per[1][2] == "fall" and per[1][1] == pytest.approx(MAX_FT)
    assert per[1][0] == pytest.approx(0.1 + 0.5 * MAX_RT)
    assert total == pytest.approx(0.1 + 0.5 * 0.05 + 0.1 + 0.5 * MAX_RT)
    # without the merge, the path arcs' own transitions
    _, plain = chain.calc_path(models, cfg, "rise", merge=False)
    assert plain[0][1] == pytest.approx(ARCS[("A", "!B")]["rise_transition"][0][0])
    # the falling input: stage 0 falls (largest fall_transition), stage 1 rises (largest rise_transition)
    _, per_f = chain.calc_path(models, cfg, "fall", merge=True)
    assert [p[2] for p in per_f] == ["fall", "rise"]
    assert per_f[0][1] == pytest.approx(MAX_FT) and per_f[1][1] == pytest.approx(MAX_RT)


# ---------------------------------------------------------------- the whole check

@pytest.mark.parametrize("which", chain.CHAINS)
def test_timed_path_on_a_run(tmp_path, main_run, which):
    """The whole check of each chain again on the session's main run (read only: its work goes to
    tmp_path), on the final library the sign-off stage wrote; the ngspice column by
    checks.indep_chain with the independent |Vth| and thresholds (chain.VTH_SOURCE,
    chain.THRESHOLD_SOURCE)."""
    run_dir, built_s = main_run, 0.0
    t1 = time.time()
    res = chain.timed_path(run_dir, work_dir=tmp_path / "chain", lib_dir=run_dir / "lib" / "final", which=which)
    check_s = time.time() - t1
    lines = chain.report_lines(res)
    print("\n".join(lines))
    print(f"corners built in {built_s:.1f} s, timed path in {check_s:.1f} s: "
          + ", ".join(f"{k} {v:.1f} s" for k, v in res["timings"].items()))
    assert [(r["corner"], r["edge"]) for r in res["rows"]] == KEYS
    for r in res["rows"]:
        for k in ("sta_ns", "calc_ns", "spice_ns"):
            assert math.isfinite(r[k]) and r[k] > 0, (r, k)
    # the four rows are four different paths through the tables and the transistors
    assert len({round(r["spice_ns"], 4) for r in res["rows"]}) == 4
    # the deck found the same output edges as OpenSTA and the path sum (judged by the verdict too)
    for key, st in res["stages"].items():
        assert st["spice_out_edges"] == st["out_edges"] == st["calc_out_edges"], key
        assert all(e in chain.EDGES for e in st["out_edges"]) and len(st["out_edges"]) == res["chain"]["stages"].__len__()
    for r in res["rows"]:
        assert r["edge_misses"] == [], r
    if which == "xorb":     # every stage on B with A low: the arc B when !A, positive_unate
        assert [(st["pin"], st["sides"]) for st in res["chain"]["stages"]] == [("B", {"A": 0})] * 6
        assert res["senses"] == ["positive_unate"] * 6
    assert res["ok"], "\n".join(lines)


# ---------------------------------------------------------------- the ngspice column's inputs and failures

def test_corner_sigma_from_the_specification():
    s = spec.load()
    t, sh = chain.corner_sigma("nom125")
    assert t == s["temperature"]["signoff"] and sh == {a: 0.0 for a in s["grid"]["axes"]}
    t, sh = chain.corner_sigma("sample125")
    assert t == s["temperature"]["signoff"] and sh == {a: s["sample"][a] for a in s["grid"]["axes"]}
    with pytest.raises(chain.ChainError, match="nom25"):
        chain.corner_sigma("nom25")


def _run_copy(tmp_path, main_run, extract: bool):
    """A run folder holding the main run's final Liberty (and, with extract, its netlists), by links."""
    run = tmp_path / "run"
    (run / "lib").mkdir(parents=True)
    (run / "lib" / "final").symlink_to(main_run / "lib" / "final")
    if extract:
        (run / "extract").symlink_to(main_run / "extract")
    return run


VTH_GIVEN = (0.92, 0.65)                       # test inputs (V): made-up |Vth| of PMOS and NMOS
THRESHOLDS_GIVEN = {"delay": 0.5, "slew_lo": 0.2, "slew_hi": 0.8}


@pytest.mark.parametrize("which, cell", [("xor6", "xor2_1"), ("user", "inv_8")])
def test_timed_path_without_the_netlist_raises(tmp_path, main_run, which, cell):
    run = _run_copy(tmp_path, main_run, extract=False)
    with pytest.raises(chain.ChainError, match=rf"extracted netlist .*{cell}\.spice of the chain's cell {cell} does not exist"):
        chain.timed_path(run, lib_dir=run / "lib" / "final", vth=VTH_GIVEN, thresholds=THRESHOLDS_GIVEN, which=which)


def test_timed_path_user_without_one_stages_cell_in_the_library_raises(tmp_path, main_run):
    """The user's path on a final library that lacks one of its cells (as when the run left mux2i_1
    out): the check cannot time the path and says which cell is missing."""
    from ucurve.liberty import write as libwrite
    run = tmp_path / "run"
    (run / "lib").mkdir(parents=True)
    for c in chain.CORNERS:
        text = (main_run / "lib" / "final" / libwrite.liberty_name(c)).read_text()
        i = text.index('cell ("sky130_fd_sc_hd__mux2i_1")')
        j = text.index("\n  cell (", i + 10)
        (run / "lib" / libwrite.liberty_name(c)).write_text(text[:i] + text[j + 3:])
        assert "mux2i_1" not in {c2.name for c2 in libwrite.read_back(run / "lib" / libwrite.liberty_name(c)).sub("cell")}
    with pytest.raises(chain.ChainError, match=r"module sky130_fd_sc_hd__mux2i_1 not found"):
        chain.timed_path(run, lib_dir=run / "lib", vth=VTH_GIVEN, thresholds=THRESHOLDS_GIVEN, which="user")


def test_timed_path_with_a_failing_ngspice_raises_naming_the_deck(tmp_path, main_run, monkeypatch):
    run = _run_copy(tmp_path, main_run, extract=True)
    bindir = tmp_path / "bin"
    bindir.mkdir()
    (bindir / "ngspice").write_text("#!/bin/sh\necho 'Error: stand-in failure' >&2\nexit 1\n")
    (bindir / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}:{os.environ['PATH']}")
    with pytest.raises(chain.ChainError, match=r"timed path ngspice chain: .*indep_chain/chain\.sp: ngspice exit 1"):
        chain.timed_path(run, lib_dir=run / "lib" / "final", vth=VTH_GIVEN, thresholds=THRESHOLDS_GIVEN)


def test_timed_path_without_an_independent_vth_raises(tmp_path, main_run, monkeypatch):
    run = _run_copy(tmp_path, main_run, extract=True)

    def no_vth(work):
        raise RuntimeError("stand-in: no |Vth|")
    monkeypatch.setattr(chain, "VTH_SOURCE", no_vth)
    with pytest.raises(chain.ChainError, match=r"independent \|Vth\| or thresholds: RuntimeError: stand-in"):
        chain.timed_path(run, lib_dir=run / "lib" / "final", thresholds=THRESHOLDS_GIVEN)
    with pytest.raises(chain.ChainError, match=r"corner nom125: nominal \|Vth\| of the n type"):
        chain.timed_path(run, lib_dir=run / "lib" / "final", vth=(0.92, -0.65), thresholds=THRESHOLDS_GIVEN)
    with pytest.raises(chain.ChainError, match=r"nominal \|Vth\| 0.92: want"):
        chain.timed_path(run, lib_dir=run / "lib" / "final", vth=0.92, thresholds=THRESHOLDS_GIVEN)


# ---------------------------------------------------------------- the chains of the specification

def _kit_function(short):
    """The output function of a kit cell, read from the kit's Liberty by this test's own scan."""
    text = spec.kit_path("kit_liberty").read_text()
    i = text.index(f'cell ("{spec.cell_name(short)}")')
    j = text.find("\n    cell (", i + 10)
    m = re.search(r'function : "([^"]+)"', text[i:j])
    return m.group(1)


def _eval(func, values):
    """The kit's functions here use ! & | ^ and parentheses only: evaluated as Python."""
    expr = func.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    for p in sorted(values, key=len, reverse=True):
        expr = re.sub(rf"\b{p}\b", str(values[p]), expr)
    return int(eval(expr.replace("^", "!="), {}))   # noqa: S307 (the kit's own function text)



def test_the_user_chain_is_the_specifications_and_uses_both_senses():
    """[user_chain]: the user's six cells in order, each stage's sides a value for every other input,
    the path sensitised at every stage, and both a negative_unate and a positive_unate arc on it
    (senses worked out here from the kit's function, not by ucurve.signoff.chain)."""
    s = spec.load()
    cfg = chain.chain_config("user")
    assert [st["cell"] for st in cfg["stages"]] == ["inv_8", "a21oi_1", "nor3_2", "mux2i_1", "xor2_1", "o2bb2ai_2"]
    assert [st["cell"] for st in cfg["stages"]] == [st["cell"] for st in s["user_chain"]["stages"]]
    for k in ("input_transition_ns", "load_pf", "derates", "parasitics"):
        assert cfg[k] == s["chain"][k]
    senses = []
    for st in cfg["stages"]:
        f = _kit_function(st["cell"])
        lo, hi = (_eval(f, {**st["sides"], st["pin"]: v}) for v in (0, 1))
        assert lo != hi, st
        senses.append("positive_unate" if hi else "negative_unate")
    assert "positive_unate" in senses and "negative_unate" in senses
    assert senses == ["negative_unate", "negative_unate", "negative_unate", "positive_unate", "positive_unate",
                      "positive_unate"]


def _spec_with(monkeypatch, stages):
    s = dict(spec.load())
    s["user_chain"] = {"stages": stages}
    monkeypatch.setattr(spec, "load", lambda path=None: s)


@pytest.mark.parametrize("stages, match", [
    ([], "has no stages"),
    ([{"cell": "inv_8", "pin": "A"}], "want cell, pin and sides"),
    ([{"cell": "inv_8", "pin": "B", "sides": {}}], "not an input of inv_8"),
    ([{"cell": "a21oi_1", "pin": "A1", "sides": {"A2": 1}}], "side inputs"),
    ([{"cell": "a21oi_1", "pin": "A1", "sides": {"A2": 1, "B1": 2}}], "want 0 or 1"),
    ([{"cell": "a21oi_1", "pin": "A1", "sides": {"A2": 1, "B1": True}}], "want 0 or 1"),
    ([{"cell": "a21oi_1", "pin": "A1", "sides": {"A2": 0, "B1": 0}}], "does not toggle Y"),
    ([{"cell": "mux2i_1", "pin": "S", "sides": {"A0": 1, "A1": 1}}], "does not toggle Y"),
])
def test_a_garbled_user_chain_is_refused(monkeypatch, stages, match):
    _spec_with(monkeypatch, stages)
    with pytest.raises(chain.ChainError, match=match):
        chain.chain_config("user")


def test_the_xorb_chain_is_the_specifications():
    """[chain_xorb]: `length` xor2_1 on B, A of stage k at side_values[k] (all 0: the arc B when !A)."""
    s = spec.load()["chain_xorb"]
    cfg = chain.chain_config("xorb")
    assert cfg["length"] == s["length"] == len(s["side_values"])
    assert [(st["cell"], st["pin"], st["sides"]) for st in cfg["stages"]] == \
        [(s["cell"], "B", {"A": v}) for v in s["side_values"]]
    assert set(s["side_values"]) == {0}
    assert chain.CHECK_NAME["xorb"] == "timed_path_xorb"


def test_an_unknown_chain_is_refused():
    with pytest.raises(chain.ChainError, match="the chains are"):
        chain.chain_config("nokit")


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_the_path_arc_is_the_one_whose_when_holds_the_side_values(order):
    """o2bb2ai_2 A1_N has three arcs (A2_N high, B1 | B2); the path takes the one whose `when`
    holds the stage's sides, in either order of the timing groups; a stage whose state has no arc
    is refused."""
    keys = [("A1_N", "A2_N&!B1&B2"), ("A1_N", "A2_N&B1&!B2"), ("A1_N", "A2_N&B1&B2"), ("B1", "!A1_N&!A2_N&!B2")]
    if order == "reversed":
        keys = keys[::-1]
    m = {"name": "t", "cell": "o2bb2ai_2", "pin": "A1_N", "sides": {"A2_N": 1, "B1": 1, "B2": 0},
         "arcs": {k: {} for k in keys}}
    assert chain.path_arc_key(m) == ("A1_N", "A2_N&B1&!B2")
    m["sides"] = {"A2_N": 0, "B1": 1, "B2": 0}
    with pytest.raises(chain.ChainError, match="0 arcs of o2bb2ai_2 A1_N"):
        chain.path_arc_key(m)
    # a pin with one arc without `when` (inv_8 A) takes it
    assert chain.path_arc_key({"name": "t", "cell": "inv_8", "pin": "A", "sides": {},
                               "arcs": {("A", ""): {}}}) == ("A", "")


# ---------------------------------------------------------------- the run's own rows, just past each limit

@pytest.mark.parametrize("name", ["timed_path", "timed_path_user", "timed_path_xorb"])
@pytest.mark.parametrize("term, side", [("calc", 1), ("calc", -1), ("spice", 1), ("spice", -1)])
def test_the_runs_rows_fail_just_past_each_limit(checks, name, term, side):
    """Each chain's rows as the main run judged them: one row moved just past a limit (STA against the
    path sum, STA against ngspice; above and below) fails that row alone and the check; moved just
    inside, everything passes; a garbled number fails."""
    rows = [{k: r[k] for k in ("corner", "edge", "sta_ns", "calc_ns", "spice_ns")}
            for r in checks["checks"][name]["rows"]]
    assert [(r["corner"], r["edge"]) for r in rows] == KEYS
    assert chain.timed_path_verdict(rows, BOUNDS)["ok"]
    for i in range(len(rows)):
        for factor, ok in ((1.0001, False), (0.9999, True)):
            rs = [dict(r) for r in rows]
            r = rs[i]
            if term == "calc":
                r["calc_ns"] = r["sta_ns"] + side * TOL_NS * factor
            else:
                r["spice_ns"] = r["sta_ns"] / (1 + side * TOL_REL * factor)
            v = chain.timed_path_verdict(rs, BOUNDS)
            assert v["ok"] is ok, (name, i, term, side, factor, v["why"])
            assert [x["ok"] for x in v["rows"]] == [ok if j == i else True for j in range(len(rs))]
    rs = [dict(r) for r in rows]
    rs[-1]["spice_ns"] = f"{rs[-1]['spice_ns']}x"
    v = chain.timed_path_verdict(rs, BOUNDS)
    assert not v["ok"] and "spice_ns" in v["rows"][-1]["why"]


@pytest.mark.parametrize("name, which", [("timed_path", "xor6"), ("timed_path_user", "user"),
                                         ("timed_path_xorb", "xorb")])
def test_every_stage_of_the_timed_path_lies_inside_its_tables(main_run, checks, name, which):
    """Each stage's input slew and output load (both input edges, both corners, as the main run's
    path sum propagated them) lie inside the index of the path arc's tables in the final library, so
    that the timed path interpolates and never extrapolates, in the CI sample's tables too."""
    tp = checks["checks"][name]
    cfg = chain.chain_config(which)
    n = cfg["length"]
    for corner in chain.CORNERS:
        models = chain.stage_models(main_run / "lib" / "final" / libwrite.liberty_name(corner), cfg)
        for edge in chain.EDGES:
            st = tp["stages"][f"{corner} {edge}"]
            assert len(st["calc_slew_ns"]) == n
            slews = [cfg["input_transition_ns"]] + st["calc_slew_ns"][:-1]
            for k, m in enumerate(models):
                arc = m["arcs"][m["path_key"]]
                i1, i2 = arc["index_1"], arc["index_2"]
                loads = [cfg["load_pf"]] if k == n - 1 else list(models[k + 1]["caps"].values())
                assert i1[0] <= slews[k] <= i1[-1], (name, corner, edge, k, m["cell"], slews[k], i1[0], i1[-1])
                for c in loads:
                    assert i2[0] <= c <= i2[-1], (name, corner, edge, k, m["cell"], c, i2[0], i2[-1])
