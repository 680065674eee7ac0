"""Each worst, least or greatest value that ucurve judges, reports or writes, on unequal inputs in
both orders: a swap of min and max fails these."""
import importlib.util
import math
import sys
from pathlib import Path

import pytest

from ucurve.rsm import surfaces
from ucurve.signoff import sta_yosys as signoff
from ucurve.sim import charz


def test_pin_caps_largest_over_arcs_both_orders():
    a = {"rise": 0.0046, "fall": 0.0041}
    b = {"rise": 0.0044, "fall": 0.0043}
    for caps in ([a, b], [b, a]):
        got = charz.pin_caps(caps)
        assert got["rise_capacitance"] == 0.0046
        assert got["fall_capacitance"] == 0.0043
    with pytest.raises(charz.CharError):
        charz.pin_caps([])


def test_worst_ln_largest_both_orders():
    meas = [1.0, 1.0]
    small, large = 1.02, math.exp(0.3)
    assert surfaces.worst_ln([small, large], meas) == pytest.approx(0.3)
    assert surfaces.worst_ln([large, small], meas) == pytest.approx(0.3)
    # below as well as above the measurement
    assert surfaces.worst_ln([math.exp(-0.3), small], meas) == pytest.approx(0.3)
    assert surfaces.worst_ln([0.0, 1.0], meas) == math.inf
    with pytest.raises(ValueError):
        surfaces.worst_ln([], [])



# ---------------------------------------------------------------- OpenSTA report_net: wire capacitance

def _net_block(net: str, wire: str) -> str:
    """A report_net block as OpenSTA 3.1.0 prints it (report_net -digits 6)."""
    return (f"Net {net}\n Pin capacitance: 0.004189-0.004537\n Wire capacitance: {wire}\n"
            f" Total capacitance: 0.004189-0.004537\n Number of drivers: 1\n Number of loads: 1\n\n")


def _wire_caps(mod, text: str):
    res = mod.ChainResult(ok=True, check="sta_chain_delay")
    mod._parse_chain_log(text, res, n_stages=6, in_port="in", out_port="out")
    return res


def _signoff_mutant(tmp_path, monkeypatch, old, new):
    src = Path(signoff.__file__).read_text()
    assert src.count(old) == 1, f"planted bug: {old!r} is in ucurve/signoff/sta_yosys.py {src.count(old)} times, not once"
    text = (src.replace(old, new).replace("from ..liberty import parse as lp", "from ucurve.liberty import parse as lp")
            .replace("from .. import spec", "from ucurve import spec"))
    path = tmp_path / "signoff_mutant.py"
    path.write_text(text)
    sp = importlib.util.spec_from_file_location("signoff_mutant", path)
    mod = importlib.util.module_from_spec(sp)
    monkeypatch.setitem(sys.modules, "signoff_mutant", mod)     # dataclasses look their module up there
    sp.loader.exec_module(mod)
    return mod


def test_wire_capacitance_largest_of_the_range_both_orders(tmp_path, monkeypatch):
    """report_net prints a min-max range; the check keeps the larger end, whichever way round the
    two are printed, per net, and fails naming it."""
    def check(mod):
        for wire, other in (("0.000300-0.001200", "0.000000"), ("0.001200-0.000300", "0.000000"),
                            ("0.001200", "0.000000-0.000000")):
            for nets in ((("n1", wire), ("n2", other)), (("n2", other), ("n1", wire))):
                res = _wire_caps(mod, "".join(_net_block(n, w) for n, w in nets))
                assert res.wire_cap_pf == {"n1": 0.0012, "n2": 0.0}, (wire, nets)
                assert "net n1 has wire capacitance 0.0012 pF" in res.reason
                assert "net n2" not in res.reason
        # a range that does not read as numbers fails, naming the net
        res = _wire_caps(mod, _net_block("n3", "0.0001-x"))
        assert "net n3: cannot read" in res.reason

    check(signoff)
    old = "res.wire_cap_pf[net] = max(_finite(v) for v in vals if v)"
    for new in ("res.wire_cap_pf[net] = min(_finite(v) for v in vals if v)",
                "res.wire_cap_pf[net] = [_finite(v) for v in vals if v][0]",
                "res.wire_cap_pf[net] = [_finite(v) for v in vals if v][-1]"):
        with pytest.raises(AssertionError):
            check(_signoff_mutant(tmp_path, monkeypatch, old, new))


def test_per_cell_gate_figures_take_the_worst_group_both_orders():
    """ucurve.signoff.report.cell_gate_rows: each cell's figure of each column is its worst group (the
    largest fraction of the bound), whichever group comes first; a group of another cell never
    counts; leakage_power and capacitance take the worse corner; an unmeasured group counts as
    missed."""
    from ucurve import spec
    from ucurve.signoff import report
    b = spec.load()["bounds"]
    pairs = {   # check -> two groups of xor2_1 (the second the worse) and one of nand2_1 (worse still)
        "kit_median": [("xor2_1 cell_rise", {"median": 0.02, "bound": 0.10}),
                       ("xor2_1 rise_transition", {"median": 0.09, "bound": 0.20}),
                       ("nand2_1 cell_rise", {"median": 0.19, "bound": 0.20})],
        "unseen_liberty_nom125": [("xor2_1 A[!B] cell_rise", {"worst_ratio": 0.3}),
                                  ("xor2_1 B[A] cell_fall", {"worst_ratio": 0.8}),
                                  ("nand2_1 A cell_rise", {"worst_ratio": 0.9})],
        "unseen_liberty_sample125": [("xor2_1 A[!B] cell_rise", {"worst_ratio": 0.1}),
                                     ("xor2_1 B[!A] rise_transition", {"worst_ratio": 0.6}),
                                     ("nand2_1 A cell_rise", {"worst_ratio": 0.95})],
        "centre_liberty_nom125": [("xor2_1 A[!B] cell_fall", {"worst_ratio": 0.5}),
                                  ("xor2_1 B[A] rise_transition", {"worst_ratio": 0.65}),
                                  ("nand2_1 A cell_rise", {"worst_ratio": 0.97})],
        "centre_liberty_sample125": [("xor2_1 B[!A] cell_rise", {"worst_ratio": 0.2}),
                                     ("xor2_1 A[B] cell_fall", {"worst_ratio": 0.93}),
                                     ("nand2_1 B cell_fall", {"worst_ratio": 0.99})],
        "leakage_power_nom125": [("xor2_1 !A&!B", {"worst_rel": 0.0001}), ("xor2_1 A&B", {"worst_rel": 0.0003}),
                                 ("nand2_1 A&B", {"worst_rel": 0.009})],
        "leakage_power_sample125": [("xor2_1 !A&!B", {"worst_rel": 0.0002}), ("xor2_1 A&!B", {"worst_rel": 0.0005}),
                                    ("nand2_1 A&B", {"worst_rel": 0.009})],
        "capacitance_nom125": [("xor2_1 A rise_capacitance", {"worst_rel": 0.001}),
                               ("xor2_1 B fall_capacitance", {"worst_rel": 0.004}),
                               ("nand2_1 A rise_capacitance", {"worst_rel": 0.009})],
        "capacitance_sample125": [("xor2_1 A rise_capacitance", {"worst_rel": 0.0005}),
                                  ("xor2_1 B rise_capacitance", {"worst_rel": 0.002}),
                                  ("nand2_1 A rise_capacitance", {"worst_rel": 0.009})],
        "unseen_surfaces": [("xor2_1 A->X[!B] cell_rise", {"worst_ratio": 0.2}),
                            ("xor2_1 A->X[B] fall_transition", {"worst_ratio": 0.7}),
                            ("nand2_1 A->Y cell_rise", {"worst_ratio": 0.99})],
        "leak_heldout": [("xor2_1 !A&!B", {"worst_ln": 0.02}), ("xor2_1 A&B", {"worst_ln": 0.07}),
                         ("nand2_1 A&B", {"worst_ln": 0.095})],
        "leak_interior": [("xor2_1 !A&B", {"worst_ln": 0.04}), ("xor2_1 A&!B", {"worst_ln": 0.11}),
                          ("nand2_1 !A&B", {"worst_ln": 0.3})],
    }
    want = {"kit_median": 0.45, "unseen_liberty_nom125": 0.8, "unseen_liberty_sample125": 0.6,
            "centre_liberty_nom125": 0.65, "centre_liberty_sample125": 0.93,
            "leakage_power": 0.0005 / b["indep_dc_rel"], "capacitance": 0.004 / b["indep_dc_rel"],
            "unseen_surfaces": 0.7, "leak_heldout": 0.07 / b["leak_ln"], "leak_interior": 0.11 / b["leak_ln"]}
    assert set(want) == {k for k, _ in report.GATE_COLUMNS}
    for order in (1, -1):
        out = {"excluded": {}, "checks": {name: {"groups": dict(g[::order])} for name, g in pairs.items()}}
        (r,) = report.cell_gate_rows(out, ["xor2_1"])
        for k, v in want.items():
            assert r[k] == pytest.approx(v), (order, k, r[k], v)
    (r,) = report.cell_gate_rows({"excluded": {}, "checks": {}}, ["xor2_1"])
    assert all(r[k] is None for k in want)
    out["checks"]["unseen_liberty_nom125"]["groups"]["xor2_1 A[B] cell_rise"] = {"error": "ngspice failed"}
    assert report.cell_gate_rows(out, ["xor2_1"])[0]["unseen_liberty_nom125"] == float("inf")
    out["checks"]["leak_interior"]["groups"]["xor2_1 A&B"] = {"ok": False, "n": 0, "error": "IndepError: x"}
    assert report.cell_gate_rows(out, ["xor2_1"])[0]["leak_interior"] == float("inf")
    assert report.cell_gate_rows(out, ["nand2_1"])[0]["leak_interior"] == pytest.approx(0.3 / b["leak_ln"])
