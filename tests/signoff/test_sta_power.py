"""The chain's leakage read from OpenSTA's report_power against the written leakage_power.

OpenSTA runs for real (each run well under a second) on samples/ucurve_sample125.lib, which holds
all eight written cells with one leakage_power group per state (with `when`) and a cell-level
cell_leakage_power, and on small libraries written by the tests into tmp_path.  A stand-in `sta`
on PATH prints back a real log, altered, for the strict-reading cases.
"""
from __future__ import annotations

import copy
import itertools
import re
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

from ucurve.kit import cells as cellmod
from ucurve.liberty import parse as lp
from ucurve.liberty import write as libwrite
from ucurve import spec
from ucurve.signoff import chain as chainmod
from ucurve.signoff import chain_power as cp
from ucurve.signoff import sta_yosys as signoff

ROOT = Path(__file__).resolve().parents[2]
SAMPLE = ROOT / "samples" / "ucurve_sample125.lib"


def _write(tmp_path: Path, name: str, text: str) -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


def _fake_tool(tmp_path: Path, name: str, body: str) -> Path:
    """A folder holding only an executable `name` (a shell script) to put on PATH."""
    d = tmp_path / f"fake_{name}"
    d.mkdir(exist_ok=True)
    exe = d / name
    exe.write_text("#!/bin/sh\nPATH=/usr/bin:/bin\n" + body + "\n")
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    return d


@pytest.fixture(scope="module")
def user():
    return chainmod.chain_config("user")


def _netlist(tmp_path: Path, cfg: dict) -> Path:
    return _write(tmp_path, "chain.v", signoff.chain_verilog(cfg["stages"], side_port=chainmod.side_port))


def _case(cfg: dict, in_value: int) -> dict:
    return {"in": in_value, **chainmod.case_values(cfg)}


def _power(lib, net, cfg, in_value, run):
    return signoff.sta_chain_power(lib, net, "chain", _case(cfg, in_value), run)


# ---------------------------------------------------------------- the states of the user's chain

# Read by hand from each cell's `function` in the kit's Liberty,
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib:
#   inv_8      Y = (!A)                        a21oi_1    Y = (!A1&!B1) | (!A2&!B1)
#   nor3_2     Y = (!A&!B&!C)                  mux2i_1    Y = (!A0&!S) | (!A1&S)
#   xor2_1     X = (A&!B) | (!A&B)             o2bb2ai_2  Y = (!B1&!B2) | (A1_N&A2_N)
# with spec.toml [user_chain]'s side values (a21oi_1 A2=1 B1=0; nor3_2 B=0 C=0; mux2i_1 A0=1 A1=0;
# xor2_1 B=0; o2bb2ai_2 A2_N=1 B1=1 B2=0).
# in = 0: inv_8 A=0 -> Y=1; a21oi_1 A1=1 -> Y=0; nor3_2 A=0 -> Y=1; mux2i_1 S=1 -> Y=!A1=1;
#         xor2_1 A=1 -> X=1; o2bb2ai_2 A1_N=1 -> Y=1.
# in = 1: inv_8 A=1 -> Y=0; a21oi_1 A1=0 -> Y=1; nor3_2 A=1 -> Y=0; mux2i_1 S=0 -> Y=!A0=0;
#         xor2_1 A=0 -> X=0; o2bb2ai_2 A1_N=0 -> Y=0.
EXPECTED_STATES = {
    0: [{"A": 0}, {"A1": 1, "A2": 1, "B1": 0}, {"A": 0, "B": 0, "C": 0}, {"S": 1, "A0": 1, "A1": 0},
        {"A": 1, "B": 0}, {"A1_N": 1, "A2_N": 1, "B1": 1, "B2": 0}],
    1: [{"A": 1}, {"A1": 0, "A2": 1, "B1": 0}, {"A": 1, "B": 0, "C": 0}, {"S": 0, "A0": 1, "A1": 0},
        {"A": 0, "B": 0}, {"A1_N": 0, "A2_N": 1, "B1": 1, "B2": 0}],
}
EXPECTED_OUT = {0: [1, 0, 1, 1, 1, 1], 1: [0, 1, 0, 0, 0, 0]}


@pytest.mark.parametrize("in_value", [0, 1])
def test_chain_states_of_the_user_chain(user, in_value):
    got = cp.chain_states(user, in_value)
    assert got == EXPECTED_STATES[in_value]
    # the same states from the written library's own functions
    assert cp.chain_states(user, in_value, cp.lib_functions(SAMPLE, user)) == EXPECTED_STATES[in_value]
    _, rows = cp.liberty_leak_sum(SAMPLE, user, in_value)
    assert [r["out"] for r in rows] == EXPECTED_OUT[in_value]


def test_every_stage_changes_state_with_the_input(user):
    s0, s1 = cp.chain_states(user, 0), cp.chain_states(user, 1)
    for k, st in enumerate(user["stages"]):
        # the path pin toggles at every stage (the chain is sensitised); the side pins stay
        assert s0[k][st["pin"]] != s1[k][st["pin"]], k
        assert {p: s0[k][p] for p in st["sides"]} == {p: s1[k][p] for p in st["sides"]} == st["sides"]
        assert s0[k] != s1[k]


def test_chain_states_refuses_a_bad_input(user):
    with pytest.raises(cp.ChainPowerError, match="want 0 or 1"):
        cp.chain_states(user, 2)
    with pytest.raises(cp.ChainPowerError, match="want 0 or 1"):
        cp.chain_states(user, True)
    with pytest.raises(cp.ChainPowerError, match="no function of inv_8"):
        cp.chain_states(user, 0, functions={})


# ---------------------------------------------------------------- the boolean evaluator

@pytest.mark.parametrize("expr, values, want", [
    ("A B", {"A": 1, "B": 1}, 1),            # a space is AND
    ("A B", {"A": 1, "B": 0}, 0),
    ("A (B)", {"A": 1, "B": 1}, 1),
    ("A !B", {"A": 1, "B": 0}, 1),
    ("A'", {"A": 0}, 1),
    ("(A+B)'", {"A": 0, "B": 0}, 1),
    ("A*B", {"A": 1, "B": 0}, 0),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0),    # & before |
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A&B^C", {"A": 1, "B": 1, "C": 1}, 0),    # ^ before &: A & (B ^ C)
    ("A&B^C", {"A": 0, "B": 1, "C": 1}, 0),
    ("!A^B", {"A": 1, "B": 0}, 0),             # ! before ^
    ('"!(A&B)"', {"A": 1, "B": 1}, 0),
    ("1", {}, 1),
    ("A&0", {"A": 1}, 0),
    ("!!A", {"A": 1}, 1),
])
def test_eval_function(expr, values, want):
    assert cp.eval_function(expr, values) == want


@pytest.mark.parametrize("expr, values, match", [
    ("A&C", {"A": 1, "B": 0}, "names pin 'C'"),
    ("A&(B", {"A": 1, "B": 0}, "missing"),
    ("A&", {"A": 1}, "ends early"),
    ("A#B", {"A": 1, "B": 0}, "cannot read"),
    ("A)", {"A": 1}, "cannot read"),
    ("A", {"A": 2}, "want 0 or 1"),
    ("", {}, "empty"),
])
def test_eval_function_refuses(expr, values, match):
    with pytest.raises(cp.ChainPowerError, match=match):
        cp.eval_function(expr, values)


_LITERAL = re.compile(r"(!?)([A-Za-z_][A-Za-z0-9_]*)")


def _sum_of_products(expr: str, state: dict) -> int:
    """A function or `when` of the sample read directly as an OR of AND-terms of literals
    ('(A&!B) | (!A&B)', '!A&B', '(!A)'), with no precedence to settle; anything else fails."""
    value = 0
    for term in expr.strip().strip('"').split("|"):
        term = term.strip()
        if term.startswith("(") and term.endswith(")"):
            term = term[1:-1]
        lits = [_LITERAL.fullmatch(x.strip()) for x in term.split("&")]
        assert all(lits), f"{expr!r} is not a sum of products of literals"
        value |= all(state[m.group(2)] == (0 if m.group(1) else 1) for m in lits)
    return int(value)


def test_eval_function_and_the_kit_reader_give_the_truth_table_of_every_written_function_and_when():
    """Every function and every `when` of the sample, on every state of its cell: the chain's
    evaluator and ucurve.kit.cells.eval_function (one reader, ucurve.kit.cells.evaluate, behind two
    wrappers) against the truth table this test reads off the text itself (_sum_of_products)."""
    n = 0
    for cg in lp.read(SAMPLE).sub("cell"):
        inputs = [p.name for p in cg.sub("pin") if p.attr("direction") == "input"]
        exprs = [p.attr("function") for p in cg.sub("pin") if p.attr("function")]
        exprs += [g.attr("when") for g in cg.sub("leakage_power")]
        for bits in itertools.product((0, 1), repeat=len(inputs)):
            st = dict(zip(inputs, bits))
            for e in exprs:
                want = _sum_of_products(e, st)
                assert cp.eval_function(e, st) == want, (cg.name, e, st)
                assert cellmod.eval_function(e, st) == want, (cg.name, e, st)
                n += 1
    assert n > 100


# ---------------------------------------------------------------- OpenSTA against the written sum

@pytest.fixture(scope="module")
def sample_runs(tmp_path_factory, user):
    """OpenSTA on the sample for in = 0 and in = 1, with the written sums."""
    d = tmp_path_factory.mktemp("sample_power")
    net = _netlist(d, user)
    out = {}
    for v in (0, 1):
        r = _power(SAMPLE, net, user, v, d / f"run{v}")
        out[v] = (r, *cp.liberty_leak_sum(SAMPLE, user, v))
    return {"net": net, "runs": out}


@pytest.mark.parametrize("in_value", [0, 1])
def test_sta_total_equals_the_written_sum_of_the_states(sample_runs, in_value):
    r, total, rows = sample_runs["runs"][in_value]
    assert r.ok, r.details
    assert r.unit == "Watts" and r.units["power"] == "1nW"
    assert r.leakage_W == pytest.approx(total, rel=cp.REL_TOL)
    # measured: 5.0e-8 (in = 0) and 1.4e-8 (in = 1) relative; OpenSTA keeps single precision
    assert abs(r.leakage_W - total) / total < 1e-6
    assert set(r.instances_W) == {f"x{k}" for k in range(6)}
    for row in rows:
        assert r.instances_W[row["instance"]] == pytest.approx(row["leakage_W"], rel=1e-6), row
    # OpenSTA holds every instance in the state chain_states gives
    assert {i: r.inputs[i] for i in r.cells} == {row["instance"]: row["state"] for row in rows}
    assert [r.outputs[f"x{k}"] for k in range(6)] == [
        {st["out"]: o} for st, o in zip(chainmod.chain_config("user")["stages"], EXPECTED_OUT[in_value])]
    # the sum is over the when groups of the states, not cell_leakage_power
    lib = lp.read(SAMPLE)
    cell_sum = sum(float(lib.one("cell", spec.cell_name(row["cell"])).attr("cell_leakage_power")) * 1e-9
                   for row in rows)
    assert abs(cell_sum - total) / total > 0.05
    assert r.case == _case(chainmod.chain_config("user"), in_value)


def test_the_two_input_values_give_different_totals(sample_runs):
    (r0, t0, rows0), (r1, t1, rows1) = sample_runs["runs"][0], sample_runs["runs"][1]
    assert r0.ok and r1.ok
    # measured: in = 0 6.161495758e-09 W, in = 1 2.303816027e-09 W
    assert abs(r0.leakage_W - r1.leakage_W) > 100 * cp.REL_TOL * max(t0, t1)
    assert abs(t0 - t1) > 100 * cp.REL_TOL * max(t0, t1)
    assert [a["when"] != b["when"] for a, b in zip(rows0, rows1)] == [True] * 6
    for inst in r0.inputs:
        assert r0.inputs[inst] != r1.inputs[inst]


def test_a_check_that_ignores_the_case_is_caught(sample_runs, user):
    """The rows of a reading that gives one total for both input values fail the verdict."""
    rows = []
    for v in (0, 1):
        r, total, stages = sample_runs["runs"][v]
        rows.append({"corner": "sample125", "in": v, "sta_W": sample_runs["runs"][0][0].leakage_W,
                     "lib_W": total})
    verdict = cp.chain_power_verdict(rows, corners=("sample125",))
    assert not verdict["ok"]
    assert any("in=1: |STA - written|" in w for w in verdict["why"]), verdict["why"]
    assert any("the same total" in w for w in verdict["why"]), verdict["why"]


def test_a_wrong_state_of_equal_leakage_is_caught_by_the_pin_values(sample_runs, user):
    """o2bb2ai_2 at in = 0 with B1 and B2 swapped: its leakage is the same to 1e-8, so only the
    pins' logic values that OpenSTA printed tell the wrong state apart."""
    r, total, rows = sample_runs["runs"][0]
    wrong = copy.deepcopy(user)
    wrong["stages"][5]["sides"] = {"A2_N": 1, "B1": 0, "B2": 1}
    w_total, w_rows = cp.liberty_leak_sum(SAMPLE, wrong, 0)
    assert w_rows[5]["when"] == "A1_N&A2_N&!B1&B2" and rows[5]["when"] == "A1_N&A2_N&B1&!B2"
    assert abs(w_total - total) / total < 1e-7

    def row(stages, lib_w):
        return {"corner": "sample125", "in": 0, "sta_W": r.leakage_W, "sta_resolution_W": r.resolution_W,
                "lib_W": lib_w, "sta_instances_W": r.instances_W, "sta_instance_resolution_W": r.instance_resolution_W,
                "lib_instances_W": {s["instance"]: s["leakage_W"] for s in stages},
                "sta_states": {i: r.inputs[i] for i in r.cells},
                "lib_states": {s["instance"]: s["state"] for s in stages}}

    r1, t1, rows1 = sample_runs["runs"][1]
    other = {"corner": "sample125", "in": 1, "sta_W": r1.leakage_W, "lib_W": t1}
    assert cp.chain_power_verdict([row(rows, total), other], corners=("sample125",))["ok"]
    v = cp.chain_power_verdict([row(w_rows, w_total), other], corners=("sample125",))
    assert not v["ok"]
    assert v["why"] == ["sample125 in=0: instance x5: OpenSTA holds {'A1_N': 1, 'A2_N': 1, 'B1': 1, 'B2': 0}, "
                        "the chain's state is {'A1_N': 1, 'A2_N': 1, 'B1': 0, 'B2': 1}"]


def test_leakage_in_pw_is_read_from_the_library(tmp_path, user):
    """The same sample with leakage_power_unit "1pW": both sides 1000 times smaller, in W."""
    pw = _write(tmp_path, "pw.lib", SAMPLE.read_text().replace('leakage_power_unit : "1nW"',
                                                               'leakage_power_unit : "1pW"', 1))
    net = _netlist(tmp_path, user)
    r = _power(pw, net, user, 0, tmp_path / "run")
    total, _ = cp.liberty_leak_sum(pw, user, 0)
    assert r.ok, r.details
    assert r.units["power"] == "1pW" and r.unit == "Watts"
    assert total == pytest.approx(6.161495447e-12, rel=1e-9)
    assert r.leakage_W == pytest.approx(total, rel=1e-6)


def test_check_chain_power_on_two_corners(tmp_path):
    lib_dir = tmp_path / "lib"
    lib_dir.mkdir()
    for c in cp.CORNERS:
        shutil.copy(SAMPLE, lib_dir / libwrite.liberty_name(c))
    v = cp.check_chain_power(tmp_path, lib_dir=lib_dir)
    assert v["ok"], v["why"]
    assert [(r["corner"], r["in"]) for r in v["rows"]] == [(c, i) for c in cp.CORNERS for i in (0, 1)]
    for r in v["rows"]:
        assert r["ok"] and abs(r["rel"]) < 1e-6 and r["tol_W"] == pytest.approx(cp.REL_TOL * r["lib_W"])


def test_check_chain_power_fails_without_a_corner(tmp_path):
    (tmp_path / "lib").mkdir()
    with pytest.raises(cp.ChainPowerError, match="does not exist"):
        cp.check_chain_power(tmp_path)


# ---------------------------------------------------------------- what OpenSTA does with `when`

ONE_XOR = ("module one (A, B, X);\n  input A, B;\n  output X;\n"
           "  sky130_fd_sc_hd__xor2_1 u0 (.A(A), .B(B), .X(X));\nendmodule\n")


def _xor_groups(lib: Path) -> dict:
    cg = lp.read(lib).one("cell", "sky130_fd_sc_hd__xor2_1")
    return {g.attr("when"): float(g.attr("value")) * 1e-9 for g in cg.sub("leakage_power")}


def test_sta_takes_the_when_group_that_holds_not_cell_leakage_power(tmp_path):
    """One xor2_1 with both inputs held: OpenSTA's leakage is the group whose `when` holds, also
    with cell_leakage_power edited to 99 nW."""
    net = _write(tmp_path, "one.v", ONE_XOR)
    text = SAMPLE.read_text()
    assert text.count("cell_leakage_power : 0.4919853766;") == 1
    edited = _write(tmp_path, "cl99.lib", text.replace("cell_leakage_power : 0.4919853766;",
                                                       "cell_leakage_power : 99;"))
    groups = _xor_groups(SAMPLE)
    for lib in (SAMPLE, edited):
        for a in (0, 1):
            for b in (0, 1):
                r = signoff.sta_chain_power(lib, net, "one", {"A": a, "B": b}, tmp_path / f"r{lib.stem}{a}{b}")
                assert r.ok, r.details
                when = ("A" if a else "!A") + "&" + ("B" if b else "!B")
                assert r.instances_W == {"u0": pytest.approx(groups[when], rel=1e-6)}
                assert r.leakage_W == pytest.approx(groups[when], rel=1e-6)


def test_sta_averages_the_groups_with_an_input_not_held(tmp_path):
    """With only A held OpenSTA gives the equal-weight mean of the four groups (not the two groups
    of A's value, not cell_leakage_power): sta_chain_power refuses such a case by name."""
    net = _write(tmp_path, "one.v", ONE_XOR)
    r = signoff.sta_chain_power(SAMPLE, net, "one", {"A": 0}, tmp_path / "run")
    assert not r.ok
    assert "input port B has no set_case_analysis value" in r.reason
    assert "u0 (sky130_fd_sc_hd__xor2_1) pin B is X" in r.reason
    edited = _write(tmp_path, "cl99.lib", SAMPLE.read_text().replace("cell_leakage_power : 0.4919853766;",
                                                                     "cell_leakage_power : 99;"))
    groups = _xor_groups(SAMPLE)
    mean = sum(groups.values()) / 4
    for lib in (SAMPLE, edited):
        tcl = _write(tmp_path, "avg.tcl", f"read_liberty {lib}\nread_verilog {net}\nlink_design one\n"
                                          "set_case_analysis 0 [get_ports A]\n"
                                          "report_power -instances [get_cells *] -digits 9\n")
        out = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                             text=True, timeout=60).stdout
        row = [ln.split() for ln in out.splitlines() if ln.strip().endswith(" u0")]
        assert len(row) == 1, out
        got = float(row[0][2])
        assert got == pytest.approx(mean, rel=1e-6), (lib, got)                # 4.919853414e-10 W
        assert abs(got - (groups["!A&!B"] + groups["!A&B"]) / 2) > 1e-11


# ---------------------------------------------------------------- the written sum picks the `when` that holds

def _small_lib(inv_groups, name="ucurve_leak_test"):
    """A library of inv_8 (leakage_power groups as given: [(when, value)], in that order) and
    xor2_1 (two groups per state of A with B = 1, four in all)."""
    def groups(gs):
        return "".join(f'    leakage_power () {{\n      when : "{w}";\n      value : {v};\n    }}\n' for w, v in gs)

    xor = [("!A&!B", 5), ("!A&B", 7), ("A&!B", 11), ("A&B", 13)]
    return (f'library ("{name}") {{\n  delay_model : table_lookup;\n  time_unit : "1ns";\n'
            '  voltage_unit : "1V";\n  leakage_power_unit : "1nW";\n  current_unit : "1mA";\n'
            '  pulling_resistance_unit : "1kohm";\n  capacitive_load_unit (1, pf);\n'
            '  nom_process : 1;\n  nom_temperature : 25;\n  nom_voltage : 1.8;\n'
            '  cell ("sky130_fd_sc_hd__inv_8") {\n    area : 1;\n' + groups(inv_groups)
            + '    pin ("A") {\n      direction : input;\n      capacitance : 0.001;\n    }\n'
            '    pin ("Y") {\n      direction : output;\n      function : "(!A)";\n    }\n  }\n'
            '  cell ("sky130_fd_sc_hd__xor2_1") {\n    area : 1;\n' + groups(xor)
            + '    pin ("A") {\n      direction : input;\n      capacitance : 0.001;\n    }\n'
            '    pin ("B") {\n      direction : input;\n      capacitance : 0.001;\n    }\n'
            '    pin ("X") {\n      direction : output;\n      function : "(A&!B) | (!A&B)";\n    }\n  }\n}\n')


SMALL = {"stages": [{"cell": "inv_8", "pin": "A", "sides": {}, "out": "Y"},
                    {"cell": "xor2_1", "pin": "A", "sides": {"B": 1}, "out": "X"}]}


@pytest.mark.parametrize("order", ["low_first", "high_first"])
@pytest.mark.parametrize("in_value", [0, 1])
def test_leak_sum_picks_the_when_that_holds(tmp_path, order, in_value):
    gs = [("!A", 1000), ("A", 1)]
    if order == "high_first":
        gs = gs[::-1]
    lib = _write(tmp_path, "small.lib", _small_lib(gs))
    total, rows = cp.liberty_leak_sum(lib, SMALL, in_value)
    # in = 0: inv_8 A=0 (!A, 1000 nW), xor2_1 A=1 B=1 (13 nW); in = 1: inv_8 A=1 (1 nW), xor2_1 A=0 B=1 (7 nW)
    want = {0: [("!A", 1000), ("A&B", 13)], 1: [("A", 1), ("!A&B", 7)]}[in_value]
    assert [(r["when"], r["value"]) for r in rows] == want
    assert total == pytest.approx(sum(v for _, v in want) * 1e-9, rel=1e-12)
    # and OpenSTA reads the same
    net = _write(tmp_path, "small.v", signoff.chain_verilog(SMALL["stages"], side_port=chainmod.side_port))
    r = _power(lib, net, SMALL, in_value, tmp_path / "run")
    assert r.ok, r.details
    assert r.leakage_W == pytest.approx(total, rel=1e-6)
    assert r.instances_W == {"x0": pytest.approx(want[0][1] * 1e-9, rel=1e-6),
                             "x1": pytest.approx(want[1][1] * 1e-9, rel=1e-6)}


@pytest.mark.parametrize("groups, in_value, match", [
    ([("!A", 1000)], 1, r"stage 0 \(sky130_fd_sc_hd__inv_8, state A\): 0 leakage_power groups whose when holds"),
    ([("!A", 1000), ("A", 1), ("A", 2)], 1, r"stage 0 \(sky130_fd_sc_hd__inv_8, state A\): 2 leakage_power groups"),
    ([("!A", 1000), ("A|!A", 1)], 0, r"state !A\): 2 leakage_power groups whose when holds \(\['!A', 'A\|!A'\]"),
    ([("!A", 1000), ("A&Q", 1)], 0, r"names pin 'Q'"),
    ([("!A", "x12"), ("A", 1)], 0, r"value 'x12' is not a number"),
    ([("!A", "nan"), ("A", 1)], 0, r"is not a finite number"),
    ([("!A", -1), ("A", 1)], 0, r"is not a finite number >= 0"),
    ([], 0, r"has no leakage_power group"),
])
def test_leak_sum_fails_by_name(tmp_path, groups, in_value, match):
    lib = _write(tmp_path, "small.lib", _small_lib(groups))
    with pytest.raises(cp.ChainPowerError, match=match):
        cp.liberty_leak_sum(lib, SMALL, in_value)


def test_leak_sum_fails_on_a_group_without_when(tmp_path):
    text = _small_lib([("!A", 1000), ("A", 1)]).replace('      when : "A";\n', "", 1)
    lib = _write(tmp_path, "small.lib", text)
    with pytest.raises(cp.ChainPowerError, match="has no when"):
        cp.liberty_leak_sum(lib, SMALL, 0)


def test_leak_sum_fails_on_a_missing_cell_and_unit(tmp_path):
    lib = _write(tmp_path, "small.lib", _small_lib([("!A", 1000), ("A", 1)]))
    cfg = {"stages": SMALL["stages"] + [{"cell": "nand2_1", "pin": "A", "sides": {"B": 1}, "out": "Y"}]}
    with pytest.raises(cp.ChainPowerError, match="0 cells named sky130_fd_sc_hd__nand2_1"):
        cp.liberty_leak_sum(lib, cfg, 0)
    bad = _write(tmp_path, "unit.lib", lib.read_text().replace('"1nW"', '"1nJ"'))
    with pytest.raises(cp.ChainPowerError, match="leakage_power_unit"):
        cp.liberty_leak_sum(bad, SMALL, 0)


# ---------------------------------------------------------------- the reading of report_power, strictly

def _drop(prefix):
    def f(text):
        lines = text.splitlines()
        k = next(i for i, s in enumerate(lines) if s.strip().startswith(prefix))
        return "\n".join(lines[:k] + lines[k + 1:]) + "\n"
    return f


def _sub_line(prefix, fn):
    def f(text):
        lines = text.splitlines()
        k = next(i for i, s in enumerate(lines) if s.strip().startswith(prefix))
        lines[k] = fn(lines[k])
        return "\n".join(lines) + "\n"
    return f


def _replace_once(old, new):
    def f(text):
        assert text.count(old) >= 1, old
        return text.replace(old, new, 1)
    return f


def _total_leak(fn):
    """The Total row with its Leakage value (the fourth field) changed by fn."""
    def g(line):
        p = line.split()
        p[3] = fn(p[3])
        return " ".join(p)
    return _sub_line("Total ", g)


POWER_CASES = [
    ("leakage_column_missing", _replace_once("Switching         Leakage", "Switching         Leak   "),
     "report_power: no Leakage column in the header"),
    ("leakage_column_missing_instances",
     lambda t: t.replace("UCURVE_INSTANCES_BEGIN\n        Internal       Switching         Leakage",
                         "UCURVE_INSTANCES_BEGIN\n        Internal       Switching         Other  "),
     "report_power -instances: no Leakage column in the header"),
    ("garbled_number", _total_leak(lambda v: v.replace("e-09", "x-09")), "report_power: not a number in the line 'Total"),
    ("nan", _total_leak(lambda v: "nan"), "report_power: not a number in the line 'Total"),
    ("inf", _sub_line("0.000000000e+00 2.142485073e-06", lambda ln: ln.replace("6.541268083e-10", "inf")),
     "report_power -instances: not a number"),
    ("value_missing", _total_leak(lambda v: ""), "report_power: cannot read the line 'Total"),
    ("total_row_missing", _drop("Total "), "report_power: no Total row"),
    ("unknown_unit", _replace_once("Power (Watts)", "Power (mW)"), "report_power: unknown power unit 'mW'"),
    ("unknown_unit_instances",
     lambda t: t[::-1].replace(")sttaW(", ")seluoJ(", 1)[::-1], "report_power -instances: unknown power unit 'Joules'"),
    ("warning_line", _replace_once("UCURVE_DONE", "Warning 1234: made-up warning.\nUCURVE_DONE"),
     "OpenSTA: Warning 1234: made-up warning."),
    ("error_line", _replace_once("UCURVE_POWER_BEGIN", "Error: made-up error.\nUCURVE_POWER_BEGIN"),
     "OpenSTA: Error: made-up error."),
    ("end_marker_missing", _drop("UCURVE_DONE"), "did not finish (no UCURVE_DONE)"),
    ("table_not_closed", _drop("UCURVE_INSTANCES_END"), "no UCURVE_INSTANCES_END"),
    ("table_missing", lambda t: t.replace("UCURVE_POWER_BEGIN", "").replace("UCURVE_POWER_END", ""),
     "report_power: no table"),
    ("unreadable_line", _replace_once("Clock ", "Clock is ticking\nClock "), "cannot read the line 'Clock is ticking'"),
    ("unknown_group", _replace_once("Macro ", "Memory"), "cannot read the line 'Memory"),
    ("instance_row_missing", _drop("0.000000000e+00 1.081588948e-06"), "no row for instance x3"),
    ("unknown_instance", _sub_line("0.000000000e+00 1.081588948e-06", lambda ln: ln.replace(" x3", " x9")),
     "row of unknown instance x9"),
    ("instances_do_not_add_up", _sub_line("0.000000000e+00 1.081588948e-06",
                                          lambda ln: ln.replace("6.023105348e-10", "6.023105348e-09")),
     "the instances' leakage adds up to"),
    ("groups_do_not_add_up", _sub_line("Combinational", lambda ln: ln.replace("6.161495758e-09", "6.161495758e-08")),
     "the groups' leakage adds up to"),
    ("units_missing", _drop("power 1nW"), "report_units printed no power unit"),
    ("units_unread", _replace_once(" power 1nW", " power 1nJ"), "report_units power unit '1nJ' cannot be read"),
    ("pin_at_x", _replace_once("UCURVE_PIN x2 C input 0", "UCURVE_PIN x2 C input X"),
     "instance x2 (sky130_fd_sc_hd__nor3_2) pin C is X"),
    ("case_not_in_force", _replace_once("set_case_analysis 0 [get_ports {in}]", "set_case_analysis 1 [get_ports {in}]"),
     "case analysis in force"),
    ("input_without_case", _replace_once("UCURVE_INPUT in\n", "UCURVE_INPUT in\nUCURVE_INPUT extra\n"),
     "input port extra has no set_case_analysis value"),
    ("other_constraint", _replace_once("UCURVE_SDC current_design chain",
                                       "UCURVE_SDC current_design chain\nUCURVE_SDC set_logic_zero [get_ports {in}]"),
     "unexpected constraint in force"),
    ("unread_marker", _replace_once("UCURVE_DONE", "UCURVE_DONE now"), "cannot read log line 'UCURVE_DONE now'"),
    ("empty_log", lambda t: "", "is empty"),
]


@pytest.fixture(scope="module")
def canned_log(tmp_path_factory, user):
    d = tmp_path_factory.mktemp("power_canned")
    net = _netlist(d, user)
    r = _power(SAMPLE, net, user, 0, d / "run")
    assert r.ok, r.details
    return Path(r.log).read_text()


def test_the_stand_in_passes_the_unaltered_log(tmp_path, monkeypatch, user, canned_log):
    canned = _write(tmp_path, "canned.log", canned_log)
    monkeypatch.setenv("PATH", str(_fake_tool(tmp_path, "sta", f"cat '{canned}'")))
    r = _power(SAMPLE, _netlist(tmp_path, user), user, 0, tmp_path / "run")
    assert r.ok, r.details
    assert r.leakage_W == 6.161495758e-09 and r.resolution_W == pytest.approx(5e-19)


@pytest.mark.parametrize("case, change, reason", POWER_CASES, ids=[c[0] for c in POWER_CASES])
def test_power_log_is_read_strictly(tmp_path, monkeypatch, user, canned_log, case, change, reason):
    text = change(canned_log)
    assert text != canned_log
    canned = _write(tmp_path, "canned.log", text)
    monkeypatch.setenv("PATH", str(_fake_tool(tmp_path, "sta", f"cat '{canned}'")))
    r = _power(SAMPLE, _netlist(tmp_path, user), user, 0, tmp_path / "run")
    assert not r.ok
    assert reason in r.reason, r.details
    # a failed reading gives no number
    assert r.leakage_W is None and r.instances_W == {}


def test_power_fails_on_a_missing_liberty(tmp_path, user):
    r = _power(tmp_path / "nokit.lib", _netlist(tmp_path, user), user, 0, tmp_path / "run")
    assert not r.ok
    assert "Liberty" in r.reason and "nokit.lib does not exist" in r.reason
    assert r.leakage_W is None


def test_power_fails_without_sta_on_path(tmp_path, monkeypatch, user):
    net = _netlist(tmp_path, user)
    empty = tmp_path / "empty_bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    r = _power(SAMPLE, net, user, 0, tmp_path / "run")
    assert not r.ok
    assert r.reason == "sta is not on PATH"


def test_power_fails_when_sta_exits_with_an_error(tmp_path, monkeypatch, user, canned_log):
    canned = _write(tmp_path, "canned.log", canned_log)
    monkeypatch.setenv("PATH", str(_fake_tool(tmp_path, "sta", f"cat '{canned}'\nexit 1")))
    r = _power(SAMPLE, _netlist(tmp_path, user), user, 0, tmp_path / "run")
    assert not r.ok
    assert "sta exited with status 1" in r.reason


def test_power_fails_on_a_side_port_not_held(tmp_path, user):
    """A real run with s2_C left out of the case: x2's pin C is X and the reading fails by name."""
    net = _netlist(tmp_path, user)
    case = _case(user, 0)
    del case["s2_C"]
    r = signoff.sta_chain_power(SAMPLE, net, "chain", case, tmp_path / "run")
    assert not r.ok
    assert "input port s2_C has no set_case_analysis value" in r.reason
    assert "instance x2 (sky130_fd_sc_hd__nor3_2) pin C is X" in r.reason


def test_power_fails_on_a_case_port_not_in_the_design(tmp_path, user):
    r = signoff.sta_chain_power(SAMPLE, _netlist(tmp_path, user), "chain", {**_case(user, 0), "nokit": 1},
                                tmp_path / "run")
    assert not r.ok
    # OpenSTA 3.1.0 warns and goes on: "Warning 366: sta_power.tcl line 1, port 'nokit' not found."
    assert "OpenSTA: Warning 366:" in r.reason and "port 'nokit' not found" in r.reason
    assert "case names nokit, which is not an input port of the design" in r.reason
    assert "case analysis in force" in r.reason


@pytest.mark.parametrize("case, match", [({"in": 2}, "must be 0 or 1"), ({}, "no input port given"),
                                         ({"in": True}, "must be 0 or 1"), ({"in x": 0}, "quote")])
def test_power_refuses_a_bad_case(tmp_path, user, case, match):
    r = signoff.sta_chain_power(SAMPLE, _netlist(tmp_path, user), "chain", case, tmp_path / "run")
    assert not r.ok and match in r.reason


# ---------------------------------------------------------------- the verdict

def _row(corner="sample125", in_value=0, sta=6.161495758e-09, lib=6.161495447e-09, **kw):
    return {"corner": corner, "in": in_value, "sta_W": sta, "sta_resolution_W": 5e-19, "lib_W": lib, **kw}


def _rows(**kw):
    return [_row(in_value=0), _row(in_value=1, sta=2.303816027e-09, lib=2.303816058e-09, **kw)]


def test_verdict_passes_on_agreeing_rows():
    v = cp.chain_power_verdict(_rows(), corners=("sample125",))
    assert v["ok"], v["why"]
    assert v["rows"][0]["tol_W"] == pytest.approx(cp.REL_TOL * 6.161495447e-09)


@pytest.mark.parametrize("rows, reason", [
    ([_row(in_value=0)], "row sample125 in=1 is missing"),
    (_rows()[:1] + [_row(in_value=1, sta=None, lib=2.3e-9)], "sta_W = None is missing"),
    (_rows()[:1] + [_row(in_value=1, sta=float("nan"), lib=2.3e-9)], "sta_W = nan is missing or not a finite number"),
    (_rows()[:1] + [_row(in_value=1, sta="2.3e-9", lib=2.3e-9)], "not a finite number"),
    (_rows()[:1] + [_row(in_value=1, sta=2.3e-9, lib=None)], "lib_W = None"),
    (_rows()[:1] + [_row(in_value=1, sta=2.31e-9, lib=2.30e-9)], "|STA - written|"),
    (_rows() + [_row(in_value=1)], "given twice"),
    (_rows() + [_row(corner="nom125")], "is not one of"),
    (_rows()[:1] + [_row(in_value=1, sta=6.161495758e-09, lib=6.161495447e-09)], "the same total"),
    ([_row(sta_instances_W={"x0": 1e-9}, lib_instances_W={"x0": 1e-9, "x1": 2e-9}), _rows()[1]],
     "instance x1: no OpenSTA reading"),
    ([_row(sta_instances_W={"x0": 1e-9}, lib_instances_W={"x0": 1.1e-9}), _rows()[1]], "instance x0: STA"),
    ([_row(sta_states={"x0": {"A": 1}}, lib_states={"x0": {"A": 0}}), _rows()[1]], "instance x0: OpenSTA holds"),
    ("rows", "expected a list"),
])
def test_verdict_fails(rows, reason):
    v = cp.chain_power_verdict(rows, corners=("sample125",))
    assert not v["ok"]
    assert any(reason in w for w in v["why"]), v["why"]


def test_verdict_tolerance_is_the_larger_of_relative_and_printed_resolution():
    # 1 printed digit: a resolution of 5e-10 W on a 2e-9 W reading is larger than 1e-3 relative
    rows = [_row(in_value=0, sta=6e-9, lib=6.4e-9), _row(in_value=1, sta=2e-9, lib=2.3e-9)]
    for r in rows:
        r["sta_resolution_W"] = 5e-10
    assert cp.chain_power_verdict(rows, corners=("sample125",))["ok"]
    rows[1]["sta_resolution_W"] = 5e-19
    v = cp.chain_power_verdict(rows, corners=("sample125",))
    assert not v["ok"] and "in=1: |STA - written|" in v["why"][0]
    assert not cp.chain_power_verdict(_rows(), rel_tol=float("nan"), corners=("sample125",))["ok"]
