"""checks.indep_leak.measure_leakage: leakage by the energy balance, on the main run's extracted inv_8 at
the signoff temperature.

The independent path's leakage of a state is the sum of every device's dissipation, each current
BSIM4 reports of the device times the drop between the nodes it flows between; the power the
sources deliver is measured beside it and the two must close.  The module fixture is one ngspice
process (inv_8, both input states, no shift); the tests that plant a fault in the balance reuse
that process's output (checks.indep_leak.run_points patched to hand it back), so they run no ngspice.
"""
from __future__ import annotations

import copy
import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from checks import indep_leak
from checks.indep_deck import IndepError
from ucurve import spec
from ucurve.liberty import parse as liberty_parse
from ucurve import gates
from ucurve.kit.extract import parse_netlist

S = spec.load()
TEMP = S["temperature"]["signoff"]
BOUND = S["bounds"]["indep_dc_rel"]
CELL = "sky130_fd_sc_hd__inv_8"
STATES = [{"A": 0}, {"A": 1}]


def say(msg: str) -> None:
    print(f"[test_indep_leak] {msg}", file=sys.stderr)


def when(st: dict) -> str:
    return "&".join(q if v else "!" + q for q, v in st.items())


@pytest.fixture(scope="module")
def netlist(main_run):
    p = main_run / "extract" / "inv_8" / "inv_8.spice"
    assert p.is_file(), f"the main run has no extracted inv_8: {p}"
    return p


@pytest.fixture(scope="module")
def measured(netlist, tmp_path_factory):
    """(items, last_info, the Run of the process, the workdir) of one measure_leakage call."""
    wd = tmp_path_factory.mktemp("indep_leak")
    keep = {}
    real = indep_leak.run_points

    def spy(*a, **k):
        keep["run"] = real(*a, **k)
        return keep["run"]

    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(indep_leak, "run_points", spy)
        res = indep_leak.measure_leakage(netlist, CELL, None, TEMP, STATES, [{}], wd)
    info = dict(indep_leak.measure_leakage.last_info)
    for r in res:
        say(f"{when(r['state'])}: devices {r['leakage']:.7f} nW, delivered {r['delivered']:.7f} nW, terms "
            + ", ".join(f"{t} {x:.4g}" for t, x in r["terms"].items()) + "; parts "
            + ", ".join(f"{p} {x:.4g}" for p, x in r["parts"].items()))
    say(f"gmin {info['gmin_s']:g} S, reltol {info['reltol']:g}, worst closure {info['worst_closure_rel']:.2e}")
    return res, info, keep["run"], wd


def replay(monkeypatch, run, netlist, wd, states=STATES, shifts=([{}])):
    """measure_leakage again on the fixture's ngspice output (no ngspice)."""
    monkeypatch.setattr(indep_leak, "run_points", lambda *a, **k: run)
    return indep_leak.measure_leakage(netlist, CELL, None, TEMP, states, list(shifts), wd)


def ngspice_default_gmin(tmp: Path) -> float:
    """The gmin ngspice puts in force when a deck sets none: its own `option` listing."""
    d = tmp / "gmin_default"
    d.mkdir()
    (d / "o.sp").write_text("* gmin\nr1 a 0 1k\nv1 a 0 dc 1\n.control\nop\noption\nquit\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", "o.sp"], cwd=d, capture_output=True, text=True, timeout=60).stdout
    m = re.findall(r"^\s*gmin\s+\(devices\)\s*=\s*(\S+)", out, re.M)
    assert len(m) == 1, f"ngspice's option listing has no single 'gmin (devices)' line:\n{out[-2000:]}"
    return float(m[0])


def product_gmin(main_run: Path, tmp: Path) -> float:
    """The gmin in force at the operating points of the product's leakage decks of inv_8 in the main
    run: the last gmin set before each `op` (the decks set it back for their transients), else
    ngspice's own default.  Every leakage point must have the same."""
    decks = sorted((main_run / "char_nom125_inv_8").glob("w*/deck.sp"))
    assert decks, f"no product deck of inv_8 at nom125 under {main_run}"
    found, n_op = set(), 0
    for d in decks:
        g = None
        for line in d.read_text().splitlines():
            m = re.search(r"\bgmin\s*=\s*([^\s]+)", line, re.I)
            if m:
                g = float(m.group(1))
            elif line.strip().lower() == "op":
                n_op += 1
                found.add(g)
    assert n_op, "no operating point in the product's decks of inv_8"
    assert len(found) == 1, f"the product's leakage points run at gmin {found} (None: ngspice's default)"
    g = found.pop()
    return g if g is not None else ngspice_default_gmin(tmp)


def with_gmin(monkeypatch, g: float) -> None:
    """spec [sim] gmin_s = g for checks.indep_leak (a copy of the specification)."""
    s = copy.deepcopy(S)
    s["sim"]["gmin_s"] = g
    monkeypatch.setattr(indep_leak.spec, "load", lambda *a, **k: s)


# ---------------------------------------------------------------------------------------------
# the balance on the real cell

def test_balance_closes(measured):
    res, info, _, _ = measured
    assert info["gmin_s"] == S["sim"]["gmin_s"] and info["reltol"] == indep_leak.LEAK_RELTOL
    for r in res:
        d, s = r["leakage"], r["delivered"]
        assert math.isfinite(d) and d > 0 and s > 0, r
        assert abs(d - s) <= max(indep_leak.CLOSE_REL * s, indep_leak.CLOSE_ABS_NW), (when(r["state"]), d, s)
        assert abs(sum(r["parts"].values()) - s) <= 1e-12 * s
        assert abs(sum(r["terms"].values()) - d) <= 1e-9 * d
        assert abs(sum(r["devices"].values()) - d) <= 1e-9 * d
        assert len(r["devices"]) == 16
        # what flows: every off device's channel and the reverse-biased junctions
        assert r["terms"]["channel"] > 0 and r["terms"]["junction"] > 0, r["terms"]
        # the kit's cards have no gate current (igcmod = igbmod = 0)
        assert r["terms"]["gate"] == 0.0, r["terms"]
    assert info["worst_closure_rel"] == pytest.approx(max(abs(r["leakage"] / r["delivered"] - 1) for r in res),
                                                      rel=1e-6)


def test_matches_written_leakage_power(measured, main_run, netlist, tmp_path, monkeypatch):
    """The product's written leakage_power of inv_8 (main run, nom125) and the energy balance agree
    within the specification's bound when both run with the same gmin: the gmin of the product's
    decks in that run."""
    lib = liberty_parse.read(main_run / "lib" / "ucurve_nom125.lib")
    cg = [c for c in lib.sub("cell") if c.name.strip('"') == CELL]
    assert len(cg) == 1, f"{CELL} written {len(cg)} times"
    written = {"".join((g.attr("when") or "").split()).strip('"'): float(g.attr("value"))
               for g in cg[0].sub("leakage_power")}
    assert set(written) == {when(st) for st in STATES}, written
    g = product_gmin(main_run, tmp_path)
    with_gmin(monkeypatch, g)
    res = indep_leak.measure_leakage(netlist, CELL, None, TEMP, STATES, [{}], tmp_path / "w")
    assert indep_leak.measure_leakage.last_info["gmin_s"] == g
    for r in res:
        w = written[when(r["state"])]
        say(f"gmin {g:g} S, {when(r['state'])}: written {w:.7f} nW, energy balance {r['leakage']:.7f} nW "
            f"({r['leakage'] / w - 1:+.2e})")
        assert abs(r["leakage"] / w - 1) <= BOUND, (when(r["state"]), w, r["leakage"])


# ---------------------------------------------------------------------------------------------
# the route sees a wrong definition of leakage

def test_vpwr_only_definition_is_seen(measured):
    """A product that wrote the power of VPWR alone (leaving out VPB and the input drivers) would
    fail the leakage_power gate: with inv_8's input high, VPB delivers the reverse current of the
    PMOS drain junctions and their GIDL, 10 % of the whole."""
    res, _, _, _ = measured
    by = {when(r["state"]): r for r in res}
    share = by["A"]["parts"]["VPB"] / by["A"]["leakage"]
    say(f"VPB's share with A high: {share:.4f}; with A low: {by['!A']['parts']['VPB'] / by['!A']['leakage']:.2e}")
    assert share > BOUND
    rows = [{"group": f"inv_8 leakage_power {w}", "ref": r["leakage"], "model": r["parts"]["VPWR"]}
            for w, r in by.items()]
    v = gates.rel_verdict(rows, BOUND)
    assert not v["ok"]
    assert not v["groups"]["inv_8 leakage_power A"]["ok"]
    assert v["groups"]["inv_8 leakage_power !A"]["ok"]
    good = [{**row, "model": by[row["group"].split()[-1]]["delivered"]} for row in rows]
    assert gates.rel_verdict(good, BOUND)["ok"]


def test_gmin_shunt_is_seen(measured, netlist, tmp_path, monkeypatch):
    """ngspice's gmin, a conductance across every pn junction, is not a device's leakage: with
    ngspice's default (1e-12 S) instead of the specification's, each state reads more by gmin *
    vdd^2 for every junction reverse-biased at vdd (8 in inv_8 in either state: the drains of the
    off devices on Y), which is more than the bound."""
    res, info, _, _ = measured
    g0 = ngspice_default_gmin(tmp_path)
    assert g0 > 100 * info["gmin_s"]
    with_gmin(monkeypatch, g0)
    hi = indep_leak.measure_leakage(netlist, CELL, None, TEMP, STATES, [{}], tmp_path / "w")
    vdd = S["supply"]["vdd"]
    for lo, h in zip(res, hi):
        a = lo["state"]["A"]
        y = vdd * (1 - a)
        node_v = {"VPWR": vdd, "VGND": 0.0, "Y": y, "A": vdd * a}
        rev = 0
        for d in parse_netlist(netlist, CELL).devices:
            vb = vdd if "pfet" in d.model else 0.0
            rev += sum(1 for x in (d.d, d.s) if abs(node_v[x] - vb) == vdd)
        shunt = rev * (g0 - info["gmin_s"]) * vdd ** 2 * 1e9
        say(f"{when(lo['state'])}: gmin {g0:g} S {h['leakage']:.7f} nW, gmin {info['gmin_s']:g} S "
            f"{lo['leakage']:.7f} nW; {rev} junctions at vdd: {shunt:.7f} nW")
        assert rev == 8
        assert abs((h["leakage"] - lo["leakage"]) / shunt - 1) < 1e-3
        assert h["leakage"] / lo["leakage"] - 1 > BOUND


# ---------------------------------------------------------------------------------------------
# a balance that does not close raises (faults planted by the test, on the fixture's output)

def test_replay_reproduces_the_fixture(measured, netlist, tmp_path, monkeypatch):
    res, _, run, _ = measured
    again = replay(monkeypatch, run, netlist, tmp_path)
    assert [r["leakage"] for r in again] == [r["leakage"] for r in res]


@pytest.mark.parametrize("term", ["channel", "junction", "impact", "gidl"])
def test_a_term_left_out_raises(measured, netlist, tmp_path, monkeypatch, term):
    _, _, run, _ = measured
    monkeypatch.setattr(indep_leak, "TERMS", tuple(t for t in indep_leak.TERMS if t != term))
    with pytest.raises(IndepError, match=r"leak\.sp: state \{'A': \d\} shift .*energy balance does "
                                               r"not close.*a current is not counted"):
        replay(monkeypatch, run, netlist, tmp_path)


def _wrong_frame(v, volts, kind):
    """GIDL and GISL taken in the channel's frame (swapped with the drain and source when vds < 0)."""
    out = REAL_TERMS(v, volts, kind)
    if v["vds"] < 0:
        t = 1.0 if kind == "n" else -1.0
        dv = lambda a, b: t * (volts[a] - volts[b])
        out["gidl"] = v["igidl"] * dv("s", "b") + v["igisl"] * dv("d", "b")
    return out


def _internal_impact(v, volts, kind):
    """Impact ionisation always from the instance's drain (not from the channel's)."""
    out = REAL_TERMS(v, volts, kind)
    t = 1.0 if kind == "n" else -1.0
    out["impact"] = v["isub"] * t * (volts["d"] - volts["b"])
    return out


REAL_TERMS = indep_leak.device_terms


@pytest.mark.parametrize("wrong", [_wrong_frame, _internal_impact], ids=["gidl_frame", "impact_frame"])
def test_a_wrong_current_direction_raises(measured, netlist, tmp_path, monkeypatch, wrong):
    _, _, run, _ = measured
    monkeypatch.setattr(indep_leak, "device_terms", wrong)
    with pytest.raises(IndepError, match="energy balance does not close"):
        replay(monkeypatch, run, netlist, tmp_path)


def _planted(run, k: int, name: str, value):
    blocks = copy.deepcopy(run.blocks)
    if value is None:
        del blocks[k][name]
    else:
        blocks[k][name] = value
    return dataclasses.replace(run, blocks=blocks)


def _largest_channel(run, k: int) -> int:
    """The index of the device whose channel dissipates the most in point k (an off device)."""
    return max(range(16), key=lambda i: run.blocks[k][f"lk{i}_id"] * abs(run.blocks[k][f"lk{i}_vds"]))


@pytest.mark.parametrize("k", [0, 1])
@pytest.mark.parametrize("side", [+1, -1])
def test_one_point_off_among_closing_ones_raises(measured, netlist, tmp_path, monkeypatch, k, side):
    """One device current of one point off by 10 times the closure limit, either way: that point
    raises, named by its state; the other point alone closes."""
    res, _, run, _ = measured
    i = _largest_channel(run, k)
    name = f"lk{i}_id"
    d = res[k]["delivered"]
    share = run.blocks[k][name] * abs(run.blocks[k][f"lk{i}_vds"]) * 1e9 / d
    bad = _planted(run, k, name, run.blocks[k][name] * (1 + side * 10 * indep_leak.CLOSE_REL / share))
    with pytest.raises(IndepError, match=re.escape(f"state {STATES[k]}") + ".*does not close"):
        replay(monkeypatch, bad, netlist, tmp_path)
    # the same run with that point's state left out measures the other point
    other = 1 - k
    monkeypatch.setattr(indep_leak, "run_points", lambda *a, **kw: dataclasses.replace(bad, blocks={0: bad.blocks[other]}))
    ok = indep_leak.measure_leakage(netlist, CELL, None, TEMP, [STATES[other]], [{}], tmp_path)
    assert ok[0]["leakage"] == res[other]["leakage"]


@pytest.mark.parametrize("what", ["removed", "nan", "garbled_node"])
def test_value_removed_or_garbled_raises(measured, netlist, tmp_path, monkeypatch, what):
    _, _, run, _ = measured
    if what == "removed":
        bad, pat = _planted(run, 1, "lk3_ibd", None), r"no value lk3_ibd"
    elif what == "nan":
        bad, pat = _planted(run, 1, "lk3_ibd", float("nan")), "does not close"
    else:
        # VPWR read 10 mV off.  (An inner node read off changes the terms of the devices on it but
        # not their sum: the currents into a node without a source add up to zero.)
        nodes = sorted({n for d in parse_netlist(netlist, CELL).devices for n in (d.d, d.g, d.s, d.b)})
        j = nodes.index("VPWR")
        bad, pat = _planted(run, 0, f"lv{j}", run.blocks[0][f"lv{j}"] - 0.01), "does not close"
    with pytest.raises(IndepError, match=pat):
        replay(monkeypatch, bad, netlist, tmp_path)


# ---------------------------------------------------------------------------------------------
# the closure limit itself: just inside and just outside, each side, each term of the max

@pytest.mark.parametrize("delivered,term", [(1.0, "rel"), (0.3, "rel"), (1e-3, "abs")])
@pytest.mark.parametrize("side", [+1, -1])
def test_closure_limit(measured, netlist, tmp_path, monkeypatch, delivered, term, side):
    """A planted device term making the device sum differ from the delivered power by just less and
    just more than the limit: the first closes, the second raises."""
    _, _, run, _ = measured
    rel, floor = indep_leak.CLOSE_REL * delivered, indep_leak.CLOSE_ABS_NW
    assert (rel > floor) == (term == "rel"), (rel, floor)     # the term meant to govern does
    limit = max(rel, floor)

    def fake_terms(offset):
        def f(v, volts, kind):
            out = {t: 0.0 for t in indep_leak.TERMS}
            out["channel"] = (delivered + offset) * 1e-9 / 16     # 16 devices
            return out
        return f

    def fake_run(blocks_delivered):
        b = copy.deepcopy(run.blocks)
        for k in b:
            for key in list(b[k]):
                if key.startswith("i("):
                    b[k][key] = 0.0
            b[k]["i(v_vpwr)"] = -blocks_delivered * 1e-9 / S["supply"]["vdd"]
        return dataclasses.replace(run, blocks=b)

    frun = fake_run(delivered)
    for frac, closes in ((0.99, True), (1.01, False)):
        monkeypatch.setattr(indep_leak, "device_terms", fake_terms(side * frac * limit))
        if closes:
            out = replay(monkeypatch, frun, netlist, tmp_path)
            assert all(abs(r["leakage"] - delivered) < limit for r in out)
        else:
            with pytest.raises(IndepError, match="does not close"):
                replay(monkeypatch, frun, netlist, tmp_path)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_closure_is_the_largest(measured, netlist, tmp_path, monkeypatch, order):
    """last_info worst_closure_rel is the larger of the points' relative differences, whichever
    point holds it."""
    _, _, run, _ = measured
    rel = (3e-5, 7e-5) if order == 0 else (7e-5, 3e-5)
    b = copy.deepcopy(run.blocks)
    for k in b:
        for key in list(b[k]):
            if key.startswith("i("):
                b[k][key] = 0.0
        b[k]["i(v_vpwr)"] = -1e-9 / S["supply"]["vdd"]       # 1 nW delivered
    calls = {"n": 0}

    def f(v, volts, kind):
        k = calls["n"] // 16
        calls["n"] += 1
        return {t: ((1 + rel[k]) * 1e-9 / 16 if t == "channel" else 0.0) for t in indep_leak.TERMS}

    monkeypatch.setattr(indep_leak, "device_terms", f)
    replay(monkeypatch, dataclasses.replace(run, blocks=b), netlist, tmp_path)
    assert indep_leak.measure_leakage.last_info["worst_closure_rel"] == pytest.approx(7e-5, rel=1e-6)


def test_spec_gmin_is_read_and_refused_when_bad(monkeypatch):
    assert indep_leak.leak_gmin_s() == S["sim"]["gmin_s"] > 0
    for bad in (0, -1e-18, float("nan"), "1e-18", None):
        s = copy.deepcopy(S)
        s["sim"]["gmin_s"] = bad
        monkeypatch.setattr(indep_leak.spec, "load", lambda *a, **k: s)
        with pytest.raises(IndepError, match="gmin_s"):
            indep_leak.leak_gmin_s()
