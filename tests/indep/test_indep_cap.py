"""checks.indep_cap: input pin capacitance on the independent ngspice path, on the extracted xor2_1
at the signoff temperature.  The module fixture is one ngspice process (models loaded once) for
all six points; the tests run one ngspice process at a time.
"""
from __future__ import annotations

import sys

import pytest

from checks import indep_cap
from ucurve import spec
from ucurve.kit import cells
from ucurve.kit.extract import extract_cell

S = spec.load()
TEMP = S["temperature"]["signoff"]
CELL = "sky130_fd_sc_hd__xor2_1"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
SLEW = 0.0531329
LOAD = 0.00267906
LOADS = (0.0005, 0.0769)          # the Miller comparison: smallest and largest load
MILLER_REL = 0.30
CAP_PF = (0.001, 0.020)           # a sane input capacitance of xor2_1: 1 to 20 fF


def say(msg: str) -> None:
    print(f"[test_indep_cap] {msg}", file=sys.stderr)


def pt(b: int, load: float) -> dict:
    return dict(pin="A", side={"B": b}, slew_ns=SLEW, load_pf=load)


@pytest.fixture(scope="module")
def xor2(tmp_path_factory):
    return extract_cell("xor2_1", tmp_path_factory.mktemp("xor2_extract"))


@pytest.fixture(scope="module")
def caps(xor2, tmp_path_factory):
    keys = [(b, load) for b in (0, 1) for load in (LOAD, *LOADS)]
    res = indep_cap.measure_pin_caps(xor2.path, xor2.cell, xor2.ports, TEMP, [pt(*k) for k in keys],
                                     tmp_path_factory.mktemp("indep_cap"), cells.library_header())
    info = indep_cap.measure_pin_caps.last_info
    for run in info["runs"]:
        say(f"{run['deck']}: {run['points']} points, {run['seconds']:.2f} s, model load "
            f"{run['load_seconds']:.2f} s, {(run['seconds'] - run['load_seconds']) / run['points']:.3f} s "
            f"per point, unsettled {run['unsettled']}")
    out = dict(zip(keys, res))
    for (b, load), r in out.items():
        say(f"A, B={b}, slew {SLEW} ns, load {load} pF: rise_capacitance {r['rise_capacitance'] * 1e3:.4f} fF "
            f"(meas integ {r['rise_capacitance_integ'] * 1e3:.4f}), fall_capacitance "
            f"{r['fall_capacitance'] * 1e3:.4f} fF (meas integ {r['fall_capacitance_integ'] * 1e3:.4f}), "
            f"hold {r['hold_ns']:.3g} ns")
    return out


@pytest.mark.parametrize("b", [0, 1])
def test_capacitance_positive_and_sane(caps, b):
    r = caps[(b, LOAD)]
    for e in ("rise_capacitance", "fall_capacitance"):
        assert CAP_PF[0] < r[e] < CAP_PF[1], (b, e, r)


def test_side_states_differ(caps):
    # the two ways of reading the charge agree within QTOL; the side states must differ by more
    for e in ("rise_capacitance", "fall_capacitance"):
        c0, c1 = caps[(0, LOAD)][e], caps[(1, LOAD)][e]
        say(f"{e}: B=0 {c0 * 1e3:.4f} fF, B=1 {c1 * 1e3:.4f} fF, differ by {abs(c0 / c1 - 1) * 100:.2f} %")
        assert abs(c0 - c1) > indep_cap.QTOL * max(c0, c1), (e, c0, c1)


@pytest.mark.parametrize("b", [0, 1])
def test_load_changes_capacitance_little(caps, b):
    lo, hi = caps[(b, LOADS[0])], caps[(b, LOADS[1])]
    for e in ("rise_capacitance", "fall_capacitance"):
        rel = hi[e] / lo[e] - 1
        say(f"B={b} {e}: load {LOADS[0]} pF {lo[e] * 1e3:.4f} fF, load {LOADS[1]} pF {hi[e] * 1e3:.4f} fF, "
            f"change {rel * 100:+.2f} %")
        assert abs(rel) < MILLER_REL, (b, e, lo[e], hi[e])


def test_missing_netlist_raises(tmp_path):
    absent = tmp_path / "absent.spice"
    with pytest.raises(indep_cap.PinCapError, match="absent.spice"):
        indep_cap.measure_pin_caps(absent, CELL, PORTS, TEMP, [pt(0, LOAD)], tmp_path / "w",
                                   cells.library_header())


def test_garbled_point_raises(xor2, tmp_path):
    bad = dict(pin="Q", side={"B": 0}, slew_ns=SLEW, load_pf=LOAD)
    with pytest.raises(indep_cap.PinCapError, match=r"point 1 .*'Q' is not a signal port"):
        indep_cap.measure_pin_caps(xor2.path, xor2.cell, xor2.ports, TEMP, [pt(0, LOAD), bad], tmp_path / "w",
                                   cells.library_header())
    assert not (tmp_path / "w").exists(), "ngspice ran on a garbled point"


def test_unsettled_output_raises_naming_deck_and_point(xor2, tmp_path, monkeypatch):
    # a hold of 1 ps (4 and 16 ps on the two reruns) cannot let the output settle on 0.0769 pF
    monkeypatch.setattr(indep_cap, "_hold_s", lambda p, nl: 1e-12)
    with pytest.raises(indep_cap.PinCapError,
                       match=r"pincap_retry2\.sp: point 0 \(pin A \[B=1\].*not within"):
        indep_cap.measure_pin_caps(xor2.path, xor2.cell, xor2.ports, TEMP, [pt(1, LOADS[1])], tmp_path / "w",
                                   cells.library_header())
    runs = sorted(p.name for p in (tmp_path / "w").glob("pincap*.sp"))
    assert runs == ["pincap.sp", "pincap_retry1.sp", "pincap_retry2.sp"], runs
