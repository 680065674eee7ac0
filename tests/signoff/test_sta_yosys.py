"""Sign-off checks: OpenSTA reads the Liberty, Yosys maps and proves, OpenSTA times the chain.

The Liberty is tests/cases/signoff_small.lib: made-up 3x3 tables (all values different) for cells
named as in sky130_fd_sc_hd.  The tools run for real; a missing tool fails these tests.
"""
from __future__ import annotations

import importlib.util
import json
import math
import re
import stat
import sys
from pathlib import Path

import pytest

from ucurve.liberty import parse as lp
from ucurve import spec
from ucurve.liberty import nldm
from ucurve.signoff import sta_yosys as signoff

CASES = Path(__file__).resolve().parents[1] / "cases"
LIB = CASES / "signoff_small.lib"
DESIGNS = CASES / "designs"
XOR = "sky130_fd_sc_hd__xor2_1"


def _edit(text: str, cell: str, old: str, new: str, before: str | None = None) -> str:
    """Replace the first `old` inside `cell` (the last one before `before`, when given)."""
    i = text.index(f'cell ("{cell}")')
    end = text.find("    cell (", i + 1)
    end = len(text) if end < 0 else end
    if before is None:
        k = text.index(old, i, end)
    else:
        j = text.index(before, i, end)
        k = text.rindex(old, i, j)
    return text[:k] + new + text[k + len(old):]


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


# ---------------------------------------------------------------- sta_read

def test_sta_read_passes_on_the_sample(tmp_path):
    r = signoff.sta_read([LIB], tmp_path / "run")
    assert r.ok, r.details
    assert r.check == "sta_read"
    assert r.libraries == {"signoff_small": str(LIB.resolve())}
    assert r.cells == {"signoff_small": 4}
    assert r.errors == [] and r.warnings == []
    assert Path(r.log).is_file() and r.elapsed_s > 0


def test_sta_read_reads_two_libraries(tmp_path):
    other = _write(tmp_path, "other.lib",
                   LIB.read_text().replace('library ("signoff_small")', 'library ("signoff_other")'))
    r = signoff.sta_read([LIB, other], tmp_path / "run")
    assert r.ok, r.details
    assert set(r.libraries) == {"signoff_small", "signoff_other"}


def test_sta_read_fails_on_a_truncated_copy(tmp_path):
    text = LIB.read_text()
    bad = _write(tmp_path, "truncated.lib", text[: len(text) * 2 // 3])
    r = signoff.sta_read([bad], tmp_path / "run")
    assert not r.ok
    # OpenSTA 3.1.0 prints "Error: 164 <file> line N, syntax error" and exits with status 1
    assert any("syntax error" in e for e in r.errors), r.details
    assert "no library read from it" in r.reason


def test_sta_read_fails_on_a_warning(tmp_path):
    bad = _write(tmp_path, "sense.lib", _edit(LIB.read_text(), XOR, 'timing_sense : "positive_unate"',
                                              'timing_sense : "sideways_unate"'))
    r = signoff.sta_read([bad], tmp_path / "run")
    assert not r.ok
    assert any(w.startswith("Warning 1245:") and "unknown timing_sense" in w for w in r.warnings), r.details


def test_sta_read_fails_when_sta_crashes(tmp_path):
    # a function naming a pin the cell lacks: OpenSTA 3.1.0 warns and then dies of a segmentation fault
    bad = _write(tmp_path, "func.lib", LIB.read_text().replace('function : "A";', 'function : "Q";', 1))
    r = signoff.sta_read([bad], tmp_path / "run")
    assert not r.ok
    assert any("unknown port Q" in w for w in r.warnings), r.details
    assert "did not finish" in r.reason


def test_sta_read_fails_on_a_missing_file(tmp_path):
    r = signoff.sta_read([LIB, tmp_path / "nokit.lib"], tmp_path / "run")
    assert not r.ok
    assert "nokit.lib does not exist" in r.reason


def test_sta_read_fails_without_sta_on_path(tmp_path, monkeypatch):
    empty = tmp_path / "empty_bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    r = signoff.sta_read([LIB], tmp_path / "run")
    assert not r.ok
    assert r.reason == "sta is not on PATH"


def test_sta_read_fails_on_an_empty_log(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(_fake_tool(tmp_path, "sta", "exit 0")))
    r = signoff.sta_read([LIB], tmp_path / "run")
    assert not r.ok
    assert "is empty" in r.reason


def test_sta_read_fails_on_a_timeout(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(_fake_tool(tmp_path, "sta", "exec sleep 30")))
    r = signoff.sta_read([LIB], tmp_path / "run", timeout_s=0.5)
    assert not r.ok
    assert "time limit" in r.reason
    assert r.elapsed_s < 10


# ---------------------------------------------------------------- yosys_map_equiv

@pytest.mark.parametrize("top", ["parity6", "adder4", "mixed"])
def test_map_equiv_passes_on_each_design(tmp_path, top):
    r = signoff.yosys_map_equiv(LIB, DESIGNS / f"{top}.v", top, tmp_path / "run")
    assert r.ok, r.details
    assert r.check == "yosys_map_equiv"
    assert r.n_cells > 0 and r.area > 0
    assert all(t.startswith("sky130_fd_sc_hd__") for t in r.cells), r.cells
    assert r.proofs and all(r.proofs.values()), r.proofs
    assert set(r.proofs) == {f"cell sky130_fd_sc_hd__{c}" for c in ("buf_1", "inv_8", "nand2_1", "xor2_1")} \
        | {"netlist_liberty_functions", "netlist_reference_models"}
    if top == "parity6":
        assert set(r.cells) == {XOR}


def test_map_equiv_fails_with_a_wrong_xor_function(tmp_path):
    bad = _write(tmp_path, "xnor.lib", _edit(LIB.read_text(), XOR, 'function : "(A&!B) | (!A&B)"',
                                             'function : "(A&B) | (!A&!B)"'))
    r = signoff.yosys_map_equiv(bad, DESIGNS / "parity6.v", "parity6", tmp_path / "run")
    assert not r.ok
    assert r.proofs[f"cell {XOR}"] is False
    assert r.proofs["netlist_reference_models"] is False
    # ABC maps with the wrong function, so the netlist still agrees with that same Liberty: only the
    # reference models catch it.
    assert r.proofs["netlist_liberty_functions"] is True
    assert "differs from the reference model" in r.reason


def test_map_equiv_fails_with_a_wrong_nand_function(tmp_path):
    bad = _write(tmp_path, "and.lib", _edit(LIB.read_text(), "sky130_fd_sc_hd__nand2_1",
                                            'function : "!(A&B)"', 'function : "(A&B)"'))
    r = signoff.yosys_map_equiv(bad, DESIGNS / "adder4.v", "adder4", tmp_path / "run")
    assert not r.ok
    assert r.proofs["cell sky130_fd_sc_hd__nand2_1"] is False


def test_map_equiv_fails_on_a_missing_design(tmp_path):
    r = signoff.yosys_map_equiv(LIB, DESIGNS / "nokit.v", "nokit", tmp_path / "run")
    assert not r.ok
    assert "nokit.v does not exist" in r.reason


def test_map_equiv_fails_on_a_truncated_liberty(tmp_path):
    text = LIB.read_text()
    bad = _write(tmp_path, "truncated.lib", text[: len(text) // 2])
    r = signoff.yosys_map_equiv(bad, DESIGNS / "parity6.v", "parity6", tmp_path / "run")
    assert not r.ok
    assert "cannot be read" in r.reason


def test_map_equiv_fails_without_yosys_on_path(tmp_path, monkeypatch):
    empty = tmp_path / "empty_bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    r = signoff.yosys_map_equiv(LIB, DESIGNS / "parity6.v", "parity6", tmp_path / "run")
    assert not r.ok
    assert r.reason == "yosys is not on PATH"


def test_map_equiv_fails_on_a_cell_without_reference_model(tmp_path):
    refs = _write(tmp_path, "refs.v", "module sky130_fd_sc_hd__buf_1 (input A, output X);\n"
                                      "  assign X = A;\nendmodule\n")
    r = signoff.yosys_map_equiv(LIB, DESIGNS / "parity6.v", "parity6", tmp_path / "run", ref_models=refs)
    assert not r.ok
    assert "no reference model" in r.reason


# ---------------------------------------------------------------- yosys_map_equiv: the log and files as read

# A stand-in `yosys` (on PATH) writes a log given by the test to the file after -l, and copies the
# mapped netlist (JSON and Verilog) and the stat output into its working folder, as the real script
# does; the log and files are those of a real run of parity6, altered by each case.

SAT_OK = "SAT proof finished - no model found: SUCCESS!"
SAT_FAIL = "SAT proof finished - model found: FAIL!"
MAPPED = ("mapped.json", "mapped.v", "mapped_stat.txt")


@pytest.fixture(scope="module")
def yosys_canned(tmp_path_factory):
    d = tmp_path_factory.mktemp("yosys_canned")
    r = signoff.yosys_map_equiv(LIB, DESIGNS / "parity6.v", "parity6", d / "run")
    assert r.ok, r.details
    files = {"log": Path(r.log).read_text()}
    for f in MAPPED:
        files[f] = (d / "run" / f).read_text()
    assert files["log"].count(SAT_OK) == 6 and files["log"].count("UCURVE_DONE") == 1
    return files


def _fake_yosys(tmp_path: Path, files: dict, tail: str = "") -> Path:
    """A stand-in yosys; files: name -> text (None: the file is not written); 'log' is the log."""
    canned = tmp_path / "canned"
    canned.mkdir()
    body = ['log=""', 'while [ $# -gt 0 ]; do',
            '  if [ "$1" = "-l" ]; then log="$2"; shift; fi', '  shift', 'done',
            '[ -n "$log" ] || exit 2']
    for name, text in files.items():
        if text is None:
            continue
        src = canned / name
        src.write_bytes(text if isinstance(text, bytes) else text.encode())
        body.append(f'cat "{src}" > "$log"' if name == "log" else f'cp "{src}" ./{name}')
    body.append(tail)
    return _fake_tool(tmp_path, "yosys", "\n".join(body))


def _lines(text: str, fn) -> str:
    return "\n".join(fn(text.splitlines())) + "\n"


def _drop_first(match):
    def f(lines):
        k = next(i for i, s in enumerate(lines) if s.strip() == match)
        return lines[:k] + lines[k + 1:]
    return f


def _drop_last(match):
    def f(lines):
        k = max(i for i, s in enumerate(lines) if s.strip() == match)
        return lines[:k] + lines[k + 1:]
    return f


def _insert_before(match, new):
    def f(lines):
        k = next(i for i, s in enumerate(lines) if s.strip() == match)
        return lines[:k] + new + lines[k:]
    return f


def _replace_last(match, new):
    def f(lines):
        k = max(i for i, s in enumerate(lines) if s.strip() == match)
        return lines[:k] + [new] + lines[k + 1:]
    return f


def _json_types(text: str, fn) -> str:
    net = json.loads(text)
    fn(net["modules"]["parity6"]["cells"])
    return json.dumps(net)


def _set_first_type(new_type):
    def f(cells):
        first = next(iter(cells))
        cells[first]["type"] = new_type
    return f


def _drop_instance(text: str) -> str:
    k = text.index("  sky130_fd_sc_hd__xor2_1 ")
    end = text.index(");", k) + 3
    return text[:k] + text[end:]


# (case, what changes: log -> log, or a file name -> its new text or None, shell tail, reason)
YOSYS_CASES = [
    ("no_end_marker", {"log": lambda t: _lines(t, _drop_first("UCURVE_DONE"))}, "",
     "did not finish (no UCURVE_DONE)"),
    ("end_marker_before_a_proof",
     {"log": lambda t: _lines(t, lambda ls: _insert_before("UCURVE_PROOF netlist_reference_models", ["UCURVE_DONE"])(
         _drop_first("UCURVE_DONE")(ls)))}, "", "after UCURVE_DONE"),
    ("duplicated_sat_result", {"log": lambda t: t.replace(SAT_OK, SAT_OK + "\n" + SAT_OK, 1)}, "",
     "proof cell sky130_fd_sc_hd__buf_1: 2 SAT results"),
    ("duplicated_proof", {"log": lambda t: _lines(t, _insert_before(
        "UCURVE_DONE", ["UCURVE_PROOF netlist_liberty_functions", SAT_OK]))}, "",
     "proof netlist_liberty_functions: 2 SAT results"),
    ("missing_sat_result", {"log": lambda t: _lines(t, _drop_last(SAT_OK))}, "",
     "proof netlist_reference_models: no SAT result"),
    ("failed_proof", {"log": lambda t: _lines(t, _replace_last(SAT_OK, SAT_FAIL))}, "",
     "proof netlist_reference_models: the mapped netlist differs from the RTL"),
    ("unread_sat_line", {"log": lambda t: _lines(t, _replace_last(SAT_OK, "SAT proof finished - maybe"))}, "",
     "cannot read 'SAT proof finished - maybe'"),
    ("sat_outside_a_proof", {"log": lambda t: _lines(t, _insert_before(
        "UCURVE_PROOF cell sky130_fd_sc_hd__buf_1", ["UCURVE_STEP extra", SAT_OK]))}, "",
     "a SAT result outside a proof"),
    ("unexpected_proof", {"log": lambda t: _lines(t, _insert_before("UCURVE_DONE", ["UCURVE_PROOF bogus", SAT_OK]))},
     "", "unexpected proofs in the log: ['bogus']"),
    ("error_line", {"log": lambda t: _lines(t, _insert_before("UCURVE_DONE", ["ERROR: made-up error."]))}, "",
     "Yosys: ERROR: made-up error."),
    ("abc_error", {"log": lambda t: _lines(t, _insert_before("UCURVE_STEP stash", ["ABC: Error: made-up."]))}, "",
     "Yosys/ABC: ABC: Error: made-up."),
    ("empty_log", {"log": lambda t: ""}, "", "is empty"),
    ("no_log", {"log": None}, "", "Yosys wrote no log"),
    ("log_not_text", {"log": lambda t: t.encode() + b"\xff\xfe"}, "", "cannot be read"),
    ("generic_cell", {"mapped.json": lambda t: _json_types(t, _set_first_type("$_AND_"))}, "",
     "generic cells left after abc: $_AND_ x1"),
    ("generic_cells_only", {"mapped.json": lambda t: _json_types(
        t, lambda cs: [c.update(type="$_XOR_") for c in cs.values()])}, "",
     "generic cells left after abc: $_XOR_ x5"),
    ("cell_not_in_liberty", {"mapped.json": lambda t: _json_types(t, _set_first_type("sky130_fd_sc_hd__and2_1"))},
     "", "cells not in the Liberty: sky130_fd_sc_hd__and2_1"),
    ("no_cell", {"mapped.json": lambda t: _json_types(t, lambda cs: cs.clear())}, "",
     "the mapped netlist holds no cell"),
    ("no_mapped_json", {"mapped.json": None}, "", "mapped.json cannot be read"),
    ("no_mapped_verilog", {"mapped.v": None}, "", "mapped.v cannot be read"),
    ("mapped_verilog_without_top", {"mapped.v": lambda t: t.replace("module parity6", "module other")}, "",
     "has no module parity6"),
    ("mapped_verilog_one_cell_short", {"mapped.v": _drop_instance}, "",
     "instantiates {'sky130_fd_sc_hd__xor2_1': 4}, the mapped JSON holds {'sky130_fd_sc_hd__xor2_1': 5}"),
    ("no_stat_file", {"mapped_stat.txt": None}, "", "stat output"),
    ("stat_without_area", {"mapped_stat.txt": lambda t: t.replace("Chip area", "Chip size")}, "",
     "no chip area for parity6"),
    ("killed_by_a_signal", {}, "kill -SEGV $$", "yosys was killed by signal 11"),
    ("crash_exit_status", {}, "exit 139", "yosys crashed, exit status 139"),
    ("error_exit_status", {}, "exit 1", "yosys exited with status 1"),
    ("time_out", {}, "exec sleep 30", "yosys ran past its time limit of 0.5 s"),
]


def _canned_files(canned: dict, change: dict) -> dict:
    files = dict(canned)
    for name, fn in change.items():
        files[name] = None if fn is None else fn(files[name])
    return files


def test_map_equiv_accepts_the_unaltered_log_from_the_stand_in(tmp_path, monkeypatch, yosys_canned):
    """The stand-in works: with the real run's log and files the check passes."""
    monkeypatch.setenv("PATH", str(_fake_yosys(tmp_path, yosys_canned)))
    r = signoff.yosys_map_equiv(LIB, DESIGNS / "parity6.v", "parity6", tmp_path / "run")
    assert r.ok, r.details
    assert r.cells == {XOR: 5} and r.n_cells == 5 and r.area == pytest.approx(43.792)
    assert len(r.proofs) == 6 and all(r.proofs.values())
    assert Path(r.log).read_text() == yosys_canned["log"]


@pytest.mark.parametrize("case, change, tail, reason", YOSYS_CASES, ids=[c[0] for c in YOSYS_CASES])
def test_map_equiv_reads_the_log_strictly(tmp_path, monkeypatch, yosys_canned, case, change, tail, reason):
    monkeypatch.setenv("PATH", str(_fake_yosys(tmp_path, _canned_files(yosys_canned, change), tail)))
    timeout = 0.5 if case == "time_out" else signoff.TOOL_TIMEOUT_S
    r = signoff.yosys_map_equiv(LIB, DESIGNS / "parity6.v", "parity6", tmp_path / "run", timeout_s=timeout)
    assert not r.ok
    assert reason in r.reason, r.details
    if case == "time_out":
        assert r.elapsed_s < 10


def _signoff_mutant(tmp_path: Path, monkeypatch, old: str, new: str):
    """A copy of ucurve/signoff/sta_yosys.py with `old` (found exactly once) replaced by `new`, imported (it is
    in sys.modules while the test runs: dataclasses look their module up there)."""
    src = Path(signoff.__file__).read_text()
    assert src.count(old) == 1, f"planted bug: {old!r} is in ucurve/signoff/sta_yosys.py {src.count(old)} times, not once"
    text = (src.replace(old, new).replace("from ..liberty import parse as lp", "from ucurve.liberty import parse as lp")
            .replace("from .. import spec", "from ucurve import spec")
            .replace('TEMPLATES = Path(__file__).resolve().parents[1] / "templates"', f"TEMPLATES = Path({str(signoff.TEMPLATES)!r})"))
    path = tmp_path / "signoff_mutant.py"
    path.write_text(text)
    sp = importlib.util.spec_from_file_location("signoff_mutant", path)
    mod = importlib.util.module_from_spec(sp)
    monkeypatch.setitem(sys.modules, "signoff_mutant", mod)
    sp.loader.exec_module(mod)
    return mod


# (case of YOSYS_CASES, planted bug): with the bug the case is accepted or its reason is lost
YOSYS_BUGS = [
    ("no_end_marker", "    if not seen_done:\n", "    if False:\n"),
    ("end_marker_before_a_proof", "if seen_done and (s.startswith(", "if False and (s.startswith("),
    ("duplicated_sat_result", "elif len(v) != 1:", "elif False:"),
    ("duplicated_proof", "elif len(v) != 1:", "elif False:"),
    ("generic_cell", "    if generic:\n", "    if False:\n"),
    ("no_mapped_verilog", "    _mapped_verilog(mapped_v, str(top), set(cells), res)\n", ""),
    ("killed_by_a_signal", "    if problem:\n        res.fail(problem)\n        for src",
     "    if False:\n        res.fail(problem)\n        for src"),
    ("time_out", "    if problem:\n        res.fail(problem)\n        for src",
     "    if False:\n        res.fail(problem)\n        for src"),
    ("empty_log", "    if not text.strip():\n", "    if False:\n"),
]


@pytest.mark.parametrize("case, old, new", YOSYS_BUGS, ids=[f"{c}" for c, _, _ in YOSYS_BUGS])
def test_map_equiv_cases_see_planted_bugs(tmp_path, monkeypatch, yosys_canned, case, old, new):
    """The strict-reading cases above fail on a copy of ucurve/signoff/sta_yosys.py with the part that catches
    them taken out."""
    _, change, tail, reason = next(c for c in YOSYS_CASES if c[0] == case)
    mod = _signoff_mutant(tmp_path, monkeypatch, old, new)
    monkeypatch.setenv("PATH", str(_fake_yosys(tmp_path, _canned_files(yosys_canned, change), tail)))
    timeout = 0.5 if case == "time_out" else signoff.TOOL_TIMEOUT_S
    r = mod.yosys_map_equiv(LIB, DESIGNS / "parity6.v", "parity6", tmp_path / "run", timeout_s=timeout)
    assert r.ok or reason not in r.reason, r.details


# ---------------------------------------------------------------- sta_chain_delay

def _chain():
    """The six-xor2 chain of spec.toml [chain] with the set_case_analysis of its side inputs (B of
    stage k on port s<k>_B), as sta_chain_delay takes them."""
    c = dict(spec.load()["chain"])
    c["case"] = {f"s{k}_B": int(v) for k, v in enumerate(c["side_values"])}
    return c


def _stages():
    c = spec.load()["chain"]
    return [{"cell": c["cell"], "pin": "A", "sides": {"B": int(v)}, "out": "X"} for v in c["side_values"]]


def _sta(lib, net, vals, run):
    return signoff.sta_chain_delay(lib, net, "chain", vals, run, n_stages=len(_stages()))


def _chain_netlist(tmp_path: Path) -> Path:
    return _write(tmp_path, "chain.v", signoff.chain_verilog(_stages()))


def _expected_chain(lib: Path, in_edge: str) -> float:
    """Path delay of the chain summed from the Liberty's tables (ucurve.liberty.nldm.interp at each stage).

    As OpenSTA 3.1.0 times it (measured on this sample): a stage's delay is the cell_rise/cell_fall
    of the arc that the side input sensitises (A when !B for side 0, A when B for side 1), but the
    slew at each output is the largest rise_transition (fall_transition) over BOTH A arcs, each at
    the slew of the input edge it turns into that output edge: the arc whose `when` is false under
    set_case_analysis still sets the slew.  Taking the sensitised arc's slew alone is 0.031 ns short
    on this sample."""
    c = _chain()
    cell = lp.read(lib).one("cell", spec.cell_name(c["cell"]))
    pin_a = cell.one("pin", "A")
    cap = {"rise": float(pin_a.attr("rise_capacitance")), "fall": float(pin_a.attr("fall_capacitance"))}
    arcs = {t.attr("when"): t for t in cell.one("pin", "X").sub("timing") if t.attr("related_pin") == "A"}
    assert set(arcs) == {"!B", "B"}

    def look(arc, kind, slew, load):
        t = arc.one(kind)
        return nldm.interp(t.floats("index_1"), t.floats("index_2"), t.table(), slew, load)

    def out_edge(arc, edge):
        return edge if arc.attr("timing_sense") == "positive_unate" else {"rise": "fall", "fall": "rise"}[edge]

    sides = c["side_values"]
    slew = {"rise": c["input_transition_ns"], "fall": c["input_transition_ns"]}
    edge, total = in_edge, 0.0
    for k, v in enumerate(sides):
        def load(e):   # the next stage's A for the edge it sees; the port load after the last stage
            return c["load_pf"] if k == len(sides) - 1 else cap[e]

        arc = arcs["B" if v else "!B"]
        out = out_edge(arc, edge)
        total += look(arc, f"cell_{out}", slew[edge], load(out))
        new = {"rise": 0.0, "fall": 0.0}
        for e_in in ("rise", "fall"):
            for a in arcs.values():
                e_out = out_edge(a, e_in)
                new[e_out] = max(new[e_out], look(a, f"{e_out}_transition", slew[e_in], load(e_out)))
        slew, edge = new, out
    return total


def _sensitised_only(lib: Path, in_edge: str) -> float:
    """The same sum with each output slew from the sensitised arc alone (ucurve.liberty.nldm.path_delay)."""
    c = _chain()
    cell = lp.read(lib).one("cell", spec.cell_name(c["cell"]))
    pin_a = cell.one("pin", "A")
    cap = {"rise": float(pin_a.attr("rise_capacitance")), "fall": float(pin_a.attr("fall_capacitance"))}
    arcs = {t.attr("when"): t for t in cell.one("pin", "X").sub("timing") if t.attr("related_pin") == "A"}
    stages = []
    for k, v in enumerate(c["side_values"]):
        arc = arcs["B" if v else "!B"]
        tables = {g.kind: g.table() for g in arc.groups}
        tables["index_1"] = arc.one("cell_rise").floats("index_1")
        tables["index_2"] = arc.one("cell_rise").floats("index_2")
        load = c["load_pf"] if k == len(c["side_values"]) - 1 else cap
        stages.append((tables, arc.attr("timing_sense"), load))
    return nldm.path_delay(stages, c["input_transition_ns"], in_edge)[0]


def test_chain_verilog_is_a_chain_of_six_xor2():
    v = signoff.chain_verilog(_stages())
    assert v.count(f"{XOR} x") == 6
    assert "module chain (in, s0_B, s1_B, s2_B, s3_B, s4_B, s5_B, out);" in v
    assert f"{XOR} x0 (.A(in), .B(s0_B), .X(n1));" in v
    assert f"{XOR} x5 (.A(n5), .B(s5_B), .X(out));" in v


def test_chain_verilog_of_mixed_stages():
    """Stages of different cells: each side input its own port; a stage without side inputs none."""
    st = [{"cell": "inv_8", "pin": "A", "sides": {}, "out": "Y"},
          {"cell": "o2bb2ai_2", "pin": "A1_N", "sides": {"A2_N": 1, "B1": 1, "B2": 0}, "out": "Y"}]
    v = signoff.chain_verilog(st)
    assert "module chain (in, s1_A2_N, s1_B1, s1_B2, out);" in v
    assert "sky130_fd_sc_hd__inv_8 x0 (.A(in), .Y(n1));" in v
    assert "sky130_fd_sc_hd__o2bb2ai_2 x1 (.A1_N(n1), .A2_N(s1_A2_N), .B1(s1_B1), .B2(s1_B2), .Y(out));" in v


@pytest.mark.parametrize("stages, match", [
    ([], "non-empty list"),
    ("xor2_1", "non-empty list"),
    ([{"cell": "xor2_1", "pin": "A", "out": "X"}], "want cell, pin, sides and out"),
    ([{"cell": "xor2_1", "pin": "A", "sides": {"B": 2}, "out": "X"}], "want 0 or 1"),
    ([{"cell": "xor2_1", "pin": "A", "sides": {"B": True}, "out": "X"}], "want 0 or 1"),
    ([{"cell": "xor2_1", "pin": "A", "sides": {"A": 0}, "out": "X"}], "must differ"),
    ([{"cell": "xor2_1", "pin": "A", "sides": {"B b": 0}, "out": "X"}], "plain Verilog name"),
])
def test_chain_verilog_refuses_garbled_stages(stages, match):
    with pytest.raises(signoff.SignoffError, match=match):
        signoff.chain_verilog(stages)


def test_chain_delay_matches_the_table_sum(tmp_path):
    r = _sta(LIB, _chain_netlist(tmp_path), _chain(), tmp_path / "run")
    assert r.ok, r.details
    assert isinstance(r.rise_ns, float) and isinstance(r.fall_ns, float)
    assert math.isfinite(r.rise_ns) and math.isfinite(r.fall_ns) and r.rise_ns != r.fall_ns
    for edge, got in (("rise", r.rise_ns), ("fall", r.fall_ns)):
        want = _expected_chain(LIB, edge)
        assert abs(got - want) < 1e-4, (edge, got, want)
    assert [p for p, _ in r.points["rise"]] == ["in"] + [f"x{k}/{p}" for k in range(6) for p in "AX"] + ["out"]
    # the slew from the sensitised arc alone does not give OpenSTA's number on this sample
    assert abs(r.rise_ns - _sensitised_only(LIB, "rise")) > 0.01


def test_chain_sdc_in_force_equals_the_spec(tmp_path):
    c = _chain()
    r = _sta(LIB, _chain_netlist(tmp_path), c, tmp_path / "run")
    assert r.ok, r.details
    # OpenSTA keeps the transition in single precision (write_sdc gives 0.049999997 for 0.05)
    assert r.sdc["input_transition_ns"] == pytest.approx(c["input_transition_ns"], rel=1e-6)
    assert r.sdc["load_pf"] == pytest.approx(c["load_pf"], rel=1e-6)
    assert r.sdc["case_analysis"] == c["case"]
    assert r.sdc["derates"] == c["derates"] == 1.0
    assert r.sdc["parasitics"] == c["parasitics"] == "none"
    assert r.units == {"time": "1ns", "capacitance": "1pF"}
    assert set(r.wire_cap_pf) >= {"in", "out", "n1", "n5"} and not any(r.wire_cap_pf.values())
    log = Path(r.log).read_text()
    assert "UCURVE_SDC set_input_transition" in log and "set_timing_derate" not in log


def test_chain_delay_follows_a_table_change(tmp_path):
    # cell_rise of A->X when !B raised by 0.01 ns everywhere: a rising input rises at the output of
    # x0 and x4 (side 0 there), so the rise path gets 0.02 ns longer and the slews do not change.
    text = LIB.read_text()
    i = text.index(f'cell ("{XOR}")')
    v0 = text.index("values(", text.index("cell_rise", i))
    v1 = text.index(");", v0)
    raised = re.sub(r"\d+\.\d+", lambda m: f"{float(m.group()) + 0.01:.6f}", text[v0:v1])
    bad = _write(tmp_path, "slower.lib", text[:v0] + raised + text[v1:])

    def rise_table(lib, when):
        pin = lp.read(lib).one("cell", XOR).one("pin", "X")
        return [t for t in pin.sub("timing") if t.attr("when") == when][0].one("cell_rise").table()

    assert rise_table(bad, "!B") == [[pytest.approx(v + 0.01, abs=1e-9) for v in row] for row in rise_table(LIB, "!B")]
    assert rise_table(bad, "B") == rise_table(LIB, "B")
    net = _chain_netlist(tmp_path)
    base = _sta(LIB, net, _chain(), tmp_path / "base")
    r = _sta(bad, net, _chain(), tmp_path / "run")
    assert base.ok and r.ok, (base.details, r.details)
    assert r.rise_ns - base.rise_ns == pytest.approx(0.02, abs=2e-6)
    assert r.fall_ns == pytest.approx(_expected_chain(bad, "fall"), abs=1e-4)
    assert r.rise_ns == pytest.approx(_expected_chain(bad, "rise"), abs=1e-4)


def test_chain_delay_changes_with_a_swapped_timing_sense(tmp_path):
    # A->X when !B made negative_unate: under set_case_analysis B=0 OpenSTA keeps no arc whose sense
    # disagrees with the function, so the path through x0 is gone and no delay is reported.
    bad = _write(tmp_path, "swapped.lib", _edit(LIB.read_text(), XOR, 'timing_sense : "positive_unate"',
                                                'timing_sense : "negative_unate"', before='when : "!B"'))
    assert bad.read_text().count('timing_sense : "negative_unate"') == LIB.read_text().count(
        'timing_sense : "negative_unate"') + 1
    net = _chain_netlist(tmp_path)
    base = _sta(LIB, net, _chain(), tmp_path / "base")
    r = _sta(bad, net, _chain(), tmp_path / "run")
    assert base.ok, base.details
    assert not r.ok
    assert r.rise_ns is None and r.fall_ns is None
    # OpenSTA prints "No paths found." for each input edge: the run says so by edge
    assert "rise: OpenSTA found no path from in to out" in r.reason
    assert "fall: OpenSTA found no path from in to out" in r.reason
    assert sorted(r.no_path) == ["fall", "rise"]


def test_chain_fails_on_a_derate_in_the_spec_values(tmp_path):
    vals = dict(_chain(), derates=1.05)
    r = _sta(LIB, _chain_netlist(tmp_path), vals, tmp_path / "run")
    assert not r.ok and "derates" in r.reason


def test_chain_fails_on_a_missing_netlist(tmp_path):
    r = _sta(LIB, tmp_path / "nokit.v", _chain(), tmp_path / "run")
    assert not r.ok and "does not exist" in r.reason


@pytest.mark.parametrize("change, reason", [
    (lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("UCURVE_PATH rise")),
     "0 UCURVE_PATH lines"),
    (lambda t: "\n".join(("UCURVE_PATH rise 1.2x" if ln.startswith("UCURVE_PATH rise") else ln)
                         for ln in t.splitlines()), "not a number"),
    (lambda t: "\n".join(("UCURVE_PATH fall nan" if ln.startswith("UCURVE_PATH fall") else ln)
                         for ln in t.splitlines()), "not a number"),
    (lambda t: t.replace("UCURVE_DONE", "Warning 9999: made-up warning.\nUCURVE_DONE"), "made-up warning"),
    (lambda t: t.replace("UCURVE_SDC current_design chain",
                         "UCURVE_SDC current_design chain\nUCURVE_SDC set_timing_derate -late 1.1"),
     "derates in force"),
])
def test_chain_parse_is_strict(tmp_path, monkeypatch, change, reason):
    # a real OpenSTA log, altered and printed back by a stand-in `sta`
    net = _chain_netlist(tmp_path)
    good = _sta(LIB, net, _chain(), tmp_path / "good")
    assert good.ok, good.details
    canned = _write(tmp_path, "canned.log", change(Path(good.log).read_text()))
    monkeypatch.setenv("PATH", str(_fake_tool(tmp_path, "sta", f"cat '{canned}'")))
    r = _sta(LIB, net, _chain(), tmp_path / "run")
    assert not r.ok
    assert reason in r.reason, r.details


def test_the_committed_sample_corner_holds_every_written_cell_and_reads_without_warning(tmp_path):
    """samples/ucurve_sample125.lib (copied from a full job's final library): every cell of spec.toml
    [cells] written, and OpenSTA reads it with no warning or error."""
    sample = Path(__file__).resolve().parents[2] / "samples" / "ucurve_sample125.lib"
    names = {spec.short_name(c.name) for c in lp.read(sample).sub("cell")}
    assert names == set(spec.load()["cells"]["written"]), sorted(names)
    r = signoff.sta_read([sample], tmp_path / "run")
    assert r.ok, r.details


def test_the_committed_greatest_leakage_chain_corner_reads_without_warning(tmp_path):
    """samples/ucurve_chain_greatest125.lib (copied from a full job's lib/): the six cells of the
    user's chain, and OpenSTA reads it with no warning or error; its header names the shift."""
    sample = Path(__file__).resolve().parents[2] / "samples" / "ucurve_chain_greatest125.lib"
    names = [spec.short_name(c.name) for c in lp.read(sample).sub("cell")]
    want = list(dict.fromkeys(st["cell"] for st in spec.load()["user_chain"]["stages"]))
    assert sorted(names) == sorted(want), names
    head = sample.read_text()[:4000]
    assert "dvth_p" in head and "dl_n" in head
    r = signoff.sta_read([sample], tmp_path / "run")
    assert r.ok, r.details
