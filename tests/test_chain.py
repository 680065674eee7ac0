"""TIMED PATH check (ucurve.chain): the verdict on numbers given directly, and one run of the whole
check (OpenSTA, ucurve's path sum and ngspice on the extracted chain).

The verdict tests build their rows here (no simulation); the limits are spec.toml [bounds], and
"just past" / "just inside" are 1.0001 / 0.9999 times each limit."""
from __future__ import annotations

import math
import os
import time

import pytest

from ucurve import chain, spec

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
    model = {"name": "test", "pin": "A", "side": "B", "out": "X", "caps": {"rise": 0.002, "fall": 0.002},
             "arcs": {k: ARCS[k] for k in keys}}
    cfg = {"length": 2, "side_values": [0, 1], "load_pf": 0.005, "input_transition_ns": 0.05}
    total, per = chain.calc_path(model, cfg, "rise", merge=True)
    # stage 0 (B = 0, positive_unate): output rise, slew the largest rise_transition (B when A)
    assert per[0][2] == "rise" and per[0][1] == pytest.approx(MAX_RT) and MAX_RT > MIN_RT
    # stage 1 (B = 1, negative_unate): looked up at that slew, output fall with the largest fall_transition
    assert per[1][2] == "fall" and per[1][1] == pytest.approx(MAX_FT)
    assert per[1][0] == pytest.approx(0.1 + 0.5 * MAX_RT)
    assert total == pytest.approx(0.1 + 0.5 * 0.05 + 0.1 + 0.5 * MAX_RT)
    # without the merge, the path arcs' own transitions
    _, plain = chain.calc_path(model, cfg, "rise", merge=False)
    assert plain[0][1] == pytest.approx(ARCS[("A", "!B")]["rise_transition"][0][0])
    # the falling input: stage 0 falls (largest fall_transition), stage 1 rises (largest rise_transition)
    _, per_f = chain.calc_path(model, cfg, "fall", merge=True)
    assert [p[2] for p in per_f] == ["fall", "rise"]
    assert per_f[0][1] == pytest.approx(MAX_FT) and per_f[1][1] == pytest.approx(MAX_RT)


# ---------------------------------------------------------------- the whole check

def test_timed_path_on_a_run(tmp_path, main_run):
    """The whole check again on the session's main run (read only: its work goes to tmp_path), on
    the final library the sign-off stage wrote; the ngspice column by checks.indep_chain with the
    independent |Vth| and thresholds (chain.VTH_SOURCE, chain.THRESHOLD_SOURCE)."""
    run_dir, built_s = main_run, 0.0
    t1 = time.time()
    res = chain.timed_path(run_dir, work_dir=tmp_path / "chain", lib_dir=run_dir / "lib" / "final")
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
    # the deck found the same output edges as the Liberty's timing_sense gives the path sum
    for key, st in res["stages"].items():
        assert st["spice_out_edges"] == st["out_edges"], key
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


def test_timed_path_without_the_netlist_raises(tmp_path, main_run):
    run = _run_copy(tmp_path, main_run, extract=False)
    with pytest.raises(chain.ChainError, match=r"extracted netlist .*xor2_1\.spice of the chain's cell does not exist"):
        chain.timed_path(run, lib_dir=run / "lib" / "final", vth=VTH_GIVEN, thresholds=THRESHOLDS_GIVEN)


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
