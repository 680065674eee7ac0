"""checks.indep: the independent ngspice deck path, on the extracted xor2_1 at the signoff temperature.

Each module fixture is one ngspice process (the model library is loaded once per process).
"""
from __future__ import annotations

import sys

import pytest

from checks import indep
from ucurve import cells, spec
from ucurve.extract import extract_cell

S = spec.load()
TEMP = S["temperature"]["signoff"]
# 3 sigma shifts: |Vth| 3 sigma = vth_3sigma_frac of the nominal |Vth| (0.888 V for pfet_01v8_hvt, the
# constant-current value of the kit's device documentation); length 3 sigma = l_3sigma_frac of drawn L
DVTH_P_3S = S["grid"]["vth_3sigma_frac"] * 0.888
DL_3S = S["grid"]["l_3sigma_frac"] * S["grid"]["drawn_l_um"] * 1e-6
BASE = dict(pin="A", side={"B": 0}, sense="positive_unate", slew_ns=0.05, load_pf=0.005)
STATES = [{"A": a, "B": b} for a in (0, 1) for b in (0, 1)]


def thresholds() -> dict:
    h = cells.library_header()
    d = {float(h["input_threshold_pct_rise"]), float(h["input_threshold_pct_fall"]),
         float(h["output_threshold_pct_rise"]), float(h["output_threshold_pct_fall"])}
    lo = {float(h["slew_lower_threshold_pct_rise"]), float(h["slew_lower_threshold_pct_fall"])}
    hi = {float(h["slew_upper_threshold_pct_rise"]), float(h["slew_upper_threshold_pct_fall"])}
    assert len(d) == len(lo) == len(hi) == 1, f"rise and fall thresholds differ in the kit header: {h}"
    return dict(delay=d.pop() / 100, slew_lo=lo.pop() / 100, slew_hi=hi.pop() / 100)


def say(msg: str) -> None:
    print(f"[test_indep] {msg}", file=sys.stderr)


@pytest.fixture(scope="module")
def xor2(tmp_path_factory):
    return extract_cell("xor2_1", tmp_path_factory.mktemp("xor2_extract"))


@pytest.fixture(scope="module")
def arcs(xor2, tmp_path_factory):
    pts = {
        "base": BASE,
        "wrong_sense": {**BASE, "sense": "negative_unate"},
        "p_vth_3s": {**BASE, "shift": {"p": (DVTH_P_3S, 0.0)}},
        "n_minus_dl": {**BASE, "shift": {"n": (0.0, -DL_3S)}},
    }
    res = indep.measure_arcs(xor2.path, xor2.cell, xor2.ports, TEMP, list(pts.values()),
                             tmp_path_factory.mktemp("indep_arcs"), thresholds())
    info = indep.measure_arcs.last_info
    run = info["runs"][0]
    say(f"arcs: {len(pts)} points, load {run['load_seconds']:.2f} s, "
        f"{(run['seconds'] - run['load_seconds']) / len(pts):.3f} s per transient point")
    out = dict(zip(pts, res))
    for k, v in out.items():
        say(f"arcs {k}: " + ", ".join(f"{n} {x:.5f}" for n, x in v.items()))
    return out


@pytest.fixture(scope="module")
def leak(xor2, tmp_path_factory):
    shifts = [{}, {"p": (DVTH_P_3S, 0.0)}]
    res = indep.measure_leakage(xor2.path, xor2.cell, xor2.ports, TEMP, STATES, shifts,
                                tmp_path_factory.mktemp("indep_leak"))
    info = indep.measure_leakage.last_info
    say(f"leakage: {info['points']} points, load {info['load_seconds']:.2f} s, "
        f"{(info['seconds'] - info['load_seconds']) / info['points']:.4f} s per op point")
    by = {}
    for r in res:
        key = ("".join(f"{p}{v}" for p, v in r["state"].items()), "p3s" if r["shift"]["p"][0] else "nom")
        by[key] = r["leakage"]
        say(f"leakage {key}: {r['leakage']:.5f} nW parts " +
            ", ".join(f"{p} {x:.5f}" for p, x in r["parts"].items()))
    return by


def test_rise_delay_sane(arcs):
    d = arcs["base"]["cell_rise"]
    assert 0.010 < d < 0.500, f"cell_rise A->X (B=0), slew 0.05 ns, load 0.005 pF: {d} ns"
    for k in ("rise_transition", "fall_transition", "cell_fall"):
        assert arcs["base"][k] > 0, (k, arcs["base"])


def test_wrong_sense_gives_a_larger_delay(arcs):
    b = S["bounds"]
    good, wrong = arcs["base"]["cell_rise"], arcs["wrong_sense"]["cell_rise"]
    say(f"cell_rise with the right sense {good:.5f} ns, with the wrong sense {wrong:.5f} ns")
    assert wrong > good * (1 + b["unseen_rel"]) and wrong > good + b["unseen_abs_ns"], (good, wrong)
    assert arcs["wrong_sense"]["cell_fall"] > arcs["base"]["cell_fall"] * (1 + b["unseen_rel"])


def test_pmos_vth_up_slows_rise_and_cuts_leakage(arcs, leak):
    assert arcs["p_vth_3s"]["cell_rise"] > arcs["base"]["cell_rise"], (arcs["base"], arcs["p_vth_3s"])
    nom = sum(v for (st, sh), v in leak.items() if sh == "nom")
    up = sum(v for (st, sh), v in leak.items() if sh == "p3s")
    say(f"leakage summed over the 4 states: nominal {nom:.5f} nW, +3 sigma PMOS |Vth| {up:.5f} nW")
    assert up < nom
    for st in ("A0B0", "A0B1", "A1B0", "A1B1"):
        assert leak[(st, "p3s")] < leak[(st, "nom")], (st, leak)


def test_nmos_shorter_speeds_fall(arcs):
    assert arcs["n_minus_dl"]["cell_fall"] < arcs["base"]["cell_fall"], (arcs["base"], arcs["n_minus_dl"])


def test_leakage_states_positive_and_distinct(leak):
    vals = [leak[(st, "nom")] for st in ("A0B0", "A0B1", "A1B0", "A1B1")]
    assert all(v > 0 for v in vals), vals
    for i in range(len(vals)):
        for j in range(i + 1, len(vals)):
            assert abs(vals[i] - vals[j]) > 1e-3 * max(vals[i], vals[j]), vals


def test_missing_netlist_raises(tmp_path):
    absent = tmp_path / "absent.spice"
    ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
    with pytest.raises(indep.IndepError, match="absent.spice"):
        indep.measure_arcs(absent, "sky130_fd_sc_hd__xor2_1", ports, TEMP, [BASE], tmp_path / "w",
                           thresholds())
    with pytest.raises(indep.IndepError, match="absent.spice"):
        indep.measure_leakage(absent, "sky130_fd_sc_hd__xor2_1", ports, TEMP, STATES, [{}], tmp_path / "w")


# The length convention, checked on currents: a device of drawn l = 0.15 um with xl = dl must
# carry the current of a device drawn at 0.15 um + dl.  Two devices of each type in one cell,
# the reference device on the VPB supply and the shifted one on VPWR, so both read in one run.
def _lcheck_netlist(path, l_um: float, dl_um: float):
    a, b = f"{l_um:g}", f"{l_um + dl_um:g}"
    dev = "ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1"
    path.write_text(
        ".subckt lcheck A VGND VNB VPB VPWR\n"
        f"X0 VPWR A VGND VNB sky130_fd_pr__nfet_01v8 {dev} l={a}\n"
        f"X1 VPB A VGND VNB sky130_fd_pr__nfet_01v8 {dev} l={b}\n"
        f"X2 VGND A VPWR VPB sky130_fd_pr__pfet_01v8_hvt {dev} l={a}\n"
        f"X3 VGND A VPB VPB sky130_fd_pr__pfet_01v8_hvt {dev} l={b}\n"
        ".ends\n")
    return path


def test_xl_equals_drawn_length(tmp_path):
    l_um = S["grid"]["drawn_l_um"]
    dl = DL_3S
    nl = _lcheck_netlist(tmp_path / "lcheck.spice", l_um, dl * 1e6)
    res = indep.measure_leakage(nl, "lcheck", None, 27.0, [{"A": 1}, {"A": 0}],
                                [{}, {"p": (0.0, dl), "n": (0.0, dl)}], tmp_path / "w")
    r = {(x["state"]["A"], bool(x["shift"]["n"][1])): x["parts"] for x in res}
    nom = indep.measure_leakage.last_info["nominal_delvto"]
    say(f"kit delvto of the length-check devices: {nom}")
    # NMOS on (A = 1): the tt nfet_01v8 delvto does not depend on l, the currents must agree
    shifted, drawn, unshifted = r[(1, True)]["VPWR"], r[(1, False)]["VPB"], r[(1, False)]["VPWR"]
    say(f"nfet on-power: l {l_um} um with xl {dl:.3g} m: {shifted:.6g} nW, drawn {l_um + dl * 1e6:g} um: "
        f"{drawn:.6g} nW, unshifted {unshifted:.6g} nW")
    assert abs(shifted / drawn - 1) < 1e-3, (shifted, drawn)
    assert abs(unshifted / drawn - 1) > 0.03, (unshifted, drawn)
    # PMOS on (A = 0): the tt pfet_01v8_hvt delvto depends on l (the instance keeps its own), so
    # the currents agree to the effect of that small delvto difference only
    shifted, drawn, unshifted = r[(0, True)]["VPWR"], r[(0, False)]["VPB"], r[(0, False)]["VPWR"]
    say(f"pfet on-power: shifted {shifted:.6g} nW, drawn {drawn:.6g} nW, unshifted {unshifted:.6g} nW")
    assert abs(shifted / drawn - 1) < 0.01, (shifted, drawn)
    assert abs(unshifted / drawn - 1) > 0.03, (unshifted, drawn)


def test_deck_ngspice_refuses_raises(tmp_path):
    # l below the kit's smallest model bin: ngspice stops ("could not find a valid modelname")
    nl = _lcheck_netlist(tmp_path / "short.spice", 0.13, 0.0)
    with pytest.raises(indep.IndepError, match=r"leak\.sp"):
        indep.measure_leakage(nl, "lcheck", None, TEMP, [{"A": 1}], [{}], tmp_path / "w")


def test_failed_measurement_names_deck_and_point(tmp_path):
    # an output held high whatever A does: the delay cannot be measured
    nl = tmp_path / "stuck.spice"
    nl.write_text(
        ".subckt stuck A VGND VNB VPB VPWR Y\n"
        "X0 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15\n"
        "X1 VGND A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15\n"
        ".ends\n")
    pt = dict(pin="A", side={}, sense="positive_unate", slew_ns=0.05, load_pf=0.005)
    with pytest.raises(indep.IndepError, match=r"arcs\.sp: point 0 \(A->Y"):
        indep.measure_arcs(nl, "stuck", None, TEMP, [pt], tmp_path / "w", thresholds())
