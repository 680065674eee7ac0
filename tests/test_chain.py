"""TIMED PATH check (ucurve.chain): the verdict on numbers given directly, and one run of the whole
check (OpenSTA, ucurve's path sum and ngspice on the extracted chain).

The verdict tests build their rows here (no simulation); the limits are spec.toml [bounds], and
"just past" / "just inside" are 1.0001 / 0.9999 times each limit."""
from __future__ import annotations

import math
import os
import time
from pathlib import Path

import pytest

from ucurve import chain, charz, pipeline, shifts, spec, vth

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


# ---------------------------------------------------------------- reading the ngspice measurements

def _spice_values():
    """What ngspice prints for one point of a 6-stage inverting chain (seconds, volts)."""
    v = {"vs0": 1.8, "vs1": 0.0, "vs2": 1.8}
    for x in ("r", "f"):
        for k in range(6):
            v[f"d{k}_{x}"] = 0.15e-9
            v[f"t{k}_{x}"] = 0.08e-9
        v[f"path_{x}"] = 0.9e-9
    return v


META = {"levels": {"vs0": 1.8, "vs1": 0.0, "vs2": 1.8}, "vdd": 1.8, "n": 6}


def test_read_spice_gives_the_path_and_its_stages():
    r = chain.read_spice(_spice_values(), META, "chain/deck.sp", 0)
    assert r["rise"]["path_ns"] == pytest.approx(0.9) and r["fall"]["stage_ns"] == pytest.approx([0.15] * 6)


@pytest.mark.parametrize("change", [{"vs1": 0.9}, {"vs0": 0.0}, {"path_r": math.nan}, {"path_f": -1e-10},
                                    {"d3_r": 0.16e-9}, {"t2_f": None}])
def test_read_spice_refuses_a_failed_measurement(change):
    v = _spice_values()
    for k, x in change.items():
        if x is None:
            del v[k]
        else:
            v[k] = x
    with pytest.raises(chain.ChainError, match="chain/deck.sp: point 1"):
        chain.read_spice(v, META, "chain/deck.sp", 1)


# ---------------------------------------------------------------- the whole check

def test_timed_path_on_a_run(tmp_path, main_run):
    """The whole check again on the session's main run (read only: its work goes to tmp_path), on
    the final library the sign-off stage wrote."""
    run_dir, bench, built_s = main_run, None, 0.0
    t1 = time.time()
    res = chain.timed_path(run_dir, bench=bench, work_dir=tmp_path / "chain", lib_dir=run_dir / "lib" / "final")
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
    assert res["ok"], "\n".join(lines)
