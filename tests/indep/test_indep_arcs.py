"""The independent ngspice deck path (checks.indep_arcs and checks.indep_leak on checks.indep_deck
and checks.indep_ngspice), on the extracted xor2_1 at the signoff temperature.

Each module fixture is one ngspice process (the model library is loaded once per process).
"""
from __future__ import annotations

import dataclasses
import math
import re
import sys

import pytest

from checks import indep_arcs, indep_deck, indep_leak, indep_ngspice
from ucurve import spec
from ucurve.kit import cells
from ucurve.kit.extract import extract_cell

S = spec.load()
TEMP = S["temperature"]["signoff"]
# 3 sigma shifts: |Vth| 3 sigma = vth_3sigma_frac of the nominal |Vth|; length 3 sigma = l_3sigma_frac
# of drawn L.  VTH_P is a fixed input of these tests (they read no run): the nominal |Vth| of
# pfet_01v8_hvt at 27 C that the project's constant-current extraction gives (ucurve.sim.vth; 0.9247 V
# in the runs of the CI sample, vth.json).
VTH_P = 0.9247
DVTH_P_3S = S["grid"]["vth_3sigma_frac"] * VTH_P
DL_3S = S["grid"]["l_3sigma_frac"] * S["grid"]["drawn_l_um"] * 1e-6
BASE = dict(pin="A", side={"B": 0}, sense="positive_unate", slew_ns=0.05, load_pf=0.005)
STATES = [{"A": a, "B": b} for a in (0, 1) for b in (0, 1)]
ARCS_INFO: dict = {}      # measure_arcs.last_info of the arcs fixture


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
    res = indep_arcs.measure_arcs(xor2.path, xor2.cell, xor2.ports, TEMP, list(pts.values()),
                             tmp_path_factory.mktemp("indep_arcs"), thresholds())
    info = indep_arcs.measure_arcs.last_info
    ARCS_INFO.update(info)
    run = info["runs"][0]
    say(f"arcs: {len(pts)} points, load {run['load_seconds']:.2f} s, "
        f"{(run['seconds'] - run['load_seconds']) / len(pts):.3f} s per transient point")
    out = dict(zip(pts, res))
    for k, v in out.items():
        say(f"arcs {k}: " + ", ".join(f"{n} {x:.5f}" for n, x in v.items()))
    return out


@pytest.fixture(scope="module")
def leak_run(xor2, tmp_path_factory):
    shifts = [{}, {"p": (DVTH_P_3S, 0.0)}]
    res = indep_leak.measure_leakage(xor2.path, xor2.cell, xor2.ports, TEMP, STATES, shifts,
                                tmp_path_factory.mktemp("indep_leak"))
    return res, dict(indep_leak.measure_leakage.last_info)


@pytest.fixture(scope="module")
def leak(leak_run):
    res, info = leak_run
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
    with pytest.raises(indep_deck.IndepError, match="absent.spice"):
        indep_arcs.measure_arcs(absent, "sky130_fd_sc_hd__xor2_1", ports, TEMP, [BASE], tmp_path / "w",
                           thresholds())
    with pytest.raises(indep_deck.IndepError, match="absent.spice"):
        indep_leak.measure_leakage(absent, "sky130_fd_sc_hd__xor2_1", ports, TEMP, STATES, [{}], tmp_path / "w")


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
    res = indep_leak.measure_leakage(nl, "lcheck", None, 27.0, [{"A": 1}, {"A": 0}],
                                [{}, {"p": (0.0, dl), "n": (0.0, dl)}], tmp_path / "w")
    r = {(x["state"]["A"], bool(x["shift"]["n"][1])): x["parts"] for x in res}
    nom = indep_leak.measure_leakage.last_info["nominal_delvto"]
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
    with pytest.raises(indep_deck.IndepError, match=r"leak\.sp"):
        indep_leak.measure_leakage(nl, "lcheck", None, TEMP, [{"A": 1}], [{}], tmp_path / "w")


def test_failed_measurement_names_deck_and_point(tmp_path):
    # an output held high whatever A does: the delay cannot be measured
    nl = tmp_path / "stuck.spice"
    nl.write_text(
        ".subckt stuck A VGND VNB VPB VPWR Y\n"
        "X0 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15\n"
        "X1 VGND A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15\n"
        ".ends\n")
    pt = dict(pin="A", side={}, sense="positive_unate", slew_ns=0.05, load_pf=0.005)
    with pytest.raises(indep_deck.IndepError, match=r"arcs\.sp: point 0 \(A->Y"):
        indep_arcs.measure_arcs(nl, "stuck", None, TEMP, [pt], tmp_path / "w", thresholds())


# ---------------------------------------------------------------------------------------------
# shifts in sigma units: the model domain of spec.toml [domain] and the conversion to V and m

AXES = ("dvth_p", "dvth_n", "dl_p", "dl_n")
EPS = 1e-9


def test_domain_sigma_is_the_spec_table():
    dom = indep_deck.domain_sigma()
    assert set(dom) == set(AXES), dom
    for a in AXES:
        assert dom[a] == tuple(float(x) for x in S["domain"][a]), (a, dom[a], S["domain"][a])
    # the PMOS shorter than drawn is outside the kit's model
    assert dom["dl_p"] == (0.0, 3.0) and dom["dvth_p"] == (-3.0, 3.0), dom


@pytest.mark.parametrize("axis", AXES)
@pytest.mark.parametrize("side", ("lower", "upper"))
def test_sigma_domain_bounds(axis, side):
    lo, hi = indep_deck.domain_sigma()[axis]
    bound = lo if side == "lower" else hi
    inward = EPS if side == "lower" else -EPS
    # on the bound and just inside: accepted (closed interval)
    for v in (bound, bound + inward):
        out = indep_deck.sigma_to_si({axis: v}, 0.9, 0.5)
        assert set(out) == {"p", "n"}, out
    # just outside: refused in one line naming the axis, the limit and the reason of spec [domain.reason]
    with pytest.raises(indep_deck.IndepError) as ei:
        indep_deck.sigma_to_si({axis: bound - inward}, 0.9, 0.5)
    msg = str(ei.value)
    reason = S["domain"]["reason"].get(f"{axis}_{side}", S["domain"]["reason"]["default"])
    say(f"refused {axis} = {bound - inward!r}: {msg}")
    assert "\n" not in msg
    assert re.search(rf"\b{axis}\b", msg), msg
    assert f"{side} limit {bound:g} sigma" in msg, msg
    assert " ".join(reason.split()) in msg, msg


def test_sigma_dl_p_lower_gives_its_own_reason():
    with pytest.raises(indep_deck.IndepError, match="no pfet_01v8_hvt bin below the drawn L"):
        indep_deck.sigma_to_si({"dl_p": -0.5}, 0.9, 0.5)
    with pytest.raises(indep_deck.IndepError, match="Table 1 of the paper"):
        indep_deck.sigma_to_si({"dl_n": -3.5}, 0.9, 0.5)


def test_sigma_unknown_axis_and_nonfinite_refused():
    with pytest.raises(indep_deck.IndepError, match="unknown shift axis 'dtox_p'"):
        indep_deck.sigma_to_si({"dtox_p": 1.0}, 0.9, 0.5)
    with pytest.raises(indep_deck.IndepError, match="unknown shift axis 'p'"):
        indep_deck.sigma_to_si({"p": (0.1, 0.0)}, 0.9, 0.5)
    for a in AXES:
        for bad in (math.nan, math.inf, -math.inf):
            with pytest.raises(indep_deck.IndepError, match=rf"shift {a} = .*not a finite number"):
                indep_deck.sigma_to_si({a: bad}, 0.9, 0.5)
    with pytest.raises(indep_deck.IndepError, match="nominal .Vth. of the p type"):
        indep_deck.sigma_to_si({}, math.nan, 0.5)


def test_sigma_to_si_hand_arithmetic():
    # the spec's numbers this arithmetic is written for
    assert (S["grid"]["vth_3sigma_frac"], S["grid"]["l_3sigma_frac"], S["grid"]["drawn_l_um"]) == (0.42, 0.12, 0.15)
    out = indep_deck.sigma_to_si({"dvth_p": 3.0, "dl_p": 3.0}, 0.9, 0.5)
    assert out["p"] == pytest.approx((0.378, 1.8e-8), rel=1e-12)     # 0.42 * 0.9 V, 0.12 * 0.15e-6 m
    assert out["n"] == (0.0, 0.0)                                      # missing axes count as 0
    out = indep_deck.sigma_to_si({"dvth_n": -1.0, "dl_n": -1.5, "dvth_p": 1.0}, 0.9, 0.5)
    assert out["n"] == pytest.approx((-0.07, -9e-9), rel=1e-12)      # -0.42 * 0.5 / 3 V, -0.5 * 1.8e-8 m
    assert out["p"] == pytest.approx((0.126, 0.0), rel=1e-12)        # 0.42 * 0.9 / 3 V
    assert indep_deck.sigma_to_si({}, 0.9, 0.5) == {"p": (0.0, 0.0), "n": (0.0, 0.0)}


# ---------------------------------------------------------------------------------------------
# bin probe: xl = probe(bin) on every bin must move each device's leff by the probe of one bin

def _bin_range(km, b: int) -> dict:
    text = open(km.source).read()
    m = re.search(rf"^\.model\s+{re.escape(km.base)}\.{b}\s(.*?)(?=^\.model|\Z)", text, re.M | re.S | re.I)
    assert m, (km.base, b)
    return {k: float(re.search(rf"\b{k}\s*=\s*(\S+)", m.group(1), re.I).group(1))
            for k in ("lmin", "lmax", "wmin", "wmax")}


def test_bin_probe_records_xor2_bins(xor2, leak_run, arcs):
    info = leak_run[1]
    bins = info["bins"]
    say(f"bin probe, xor2_1 leakage deck: {bins}")
    say(f"bin probe leff before/after (m): {info['probe_leff']}")
    assert set(bins) == {d.name.lower() for d in xor2.devices}, bins
    scale = S["process"]["scale"]
    for d in xor2.devices:
        name, km = d.name.lower(), indep_deck.kit_model(d.model)
        base, b = bins[name].rsplit(".", 1)
        assert base == km.base, (name, bins[name])
        before, after = info["probe_leff"][name]
        assert abs((after - before) / indep_deck.probe_xl(int(b)) - 1) < indep_deck.PROBE_REL, (name, before, after)
        # the bin's closed size range holds the device
        r = _bin_range(km, int(b))
        w, l = d.params["w"] * scale, d.params["l"] * scale
        assert r["wmin"] - 1e-15 <= w <= r["wmax"] + 1e-15 and r["lmin"] - 1e-15 <= l <= r["lmax"] + 1e-15, (name, r, w, l)
    # W = 1 um sits on the edge of phighvt_model.32 (w 1-3 um) and .40 (w 0.55-1 um); with this
    # module's .spiceinit (ngbehavior=hsa) ngspice takes .32 (see the next test for .40)
    p_w1 = [d.name.lower() for d in xor2.devices if "pfet" in d.model and d.params["w"] == 1.0]
    assert p_w1, xor2.devices
    assert {bins[n] for n in p_w1} == {"phighvt_model.32"}, bins
    n_dev = [d.name.lower() for d in xor2.devices if "nfet" in d.model]
    assert {bins[n] for n in n_dev} == {"nshort_model.40"}, bins
    # the transient deck of the same cell found the same bins
    assert ARCS_INFO["bins"] == bins, (ARCS_INFO["bins"], bins)


def test_bin_probe_pmos_w1_without_hsa_takes_bin_40(xor2, tmp_path, monkeypatch):
    # the same cell with ngbehavior unset: ngspice takes phighvt_model.40 for the W = 1 um PMOS, and
    # the probe records that bin
    init = "".join(ln + "\n" for ln in indep_ngspice.SPICEINIT.splitlines() if "ngbehavior" not in ln)
    assert init != indep_ngspice.SPICEINIT
    monkeypatch.setattr(indep_ngspice, "SPICEINIT", init)
    indep_leak.measure_leakage(xor2.path, xor2.cell, xor2.ports, TEMP, [{"A": 0, "B": 0}], [{}], tmp_path / "w")
    bins = indep_leak.measure_leakage.last_info["bins"]
    say(f"bin probe without ngbehavior=hsa: {bins}")
    p_w1 = [d.name.lower() for d in xor2.devices if "pfet" in d.model and d.params["w"] == 1.0]
    assert {bins[n] for n in p_w1} == {"phighvt_model.40"}, bins


def test_bin_probe_fails_when_no_bin_moves_leff(tmp_path, monkeypatch):
    # the PMOS's bin list without the bins a W = 1 um, L = 0.15 um device can take: no altermod of the
    # probe reaches the device, its leff does not move, and the call raises naming the device
    nl = tmp_path / "onep.spice"
    nl.write_text(
        ".subckt onep A VGND VNB VPB VPWR\n"
        "X0 VGND A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15\n"
        ".ends\n")
    kit_model = indep_deck.kit_model
    real = kit_model("sky130_fd_pr__pfet_01v8_hvt")
    wrong = dataclasses.replace(real, bins=tuple(b for b in real.bins if b not in (32, 40)))
    monkeypatch.setattr(indep_deck, "kit_model", lambda subckt: wrong if subckt == real.subckt else kit_model(subckt))
    with pytest.raises(indep_deck.IndepError, match=r"bin probe: device xdut\.x0 .*leff moved by 0 m") as ei:
        indep_leak.measure_leakage(nl, "onep", None, TEMP, [{"A": 1}], [{}], tmp_path / "w")
    say(f"probe failure: {ei.value}")
