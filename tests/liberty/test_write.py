"""ucurve.liberty.write on tests/cases/char_small.json (synthetic numbers written for these tests)."""
import copy
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ucurve import spec
from ucurve.liberty import write as libwrite, nldm

CASE = Path(__file__).resolve().parents[1] / "cases" / "char_small.json"
XOR = "sky130_fd_sc_hd__xor2_1"
INV = "sky130_fd_sc_hd__inv_1"


@pytest.fixture
def char():
    return json.loads(CASE.read_text())


@pytest.fixture
def written(char, tmp_path):
    path = tmp_path / "small.lib"
    libwrite.write_liberty(char, path)
    return char, path, libwrite.read_back(path)


def rel_eq(a, b, rel=1e-9):
    return abs(a - b) <= rel * max(abs(a), abs(b))


def test_case_tables_have_all_different_corners(char):
    for cell in char["cells"].values():
        for a in cell["arcs"]:
            for k in nldm.TABLES:
                flat = [v for row in a[k] for v in row]
                assert len(set(flat)) == len(flat), (cell, k)
                assert len(a[k]) == len(cell["index_1"]) and len(a[k][0]) == len(cell["index_2"])
    # non-square tables so that a transposed table cannot pass
    assert len(char["cells"][XOR]["index_1"]) != len(char["cells"][XOR]["index_2"])


def test_round_trip_tables(written):
    char, _, lib = written
    n = 0
    for name, cell in char["cells"].items():
        for a in cell["arcs"]:
            got = libwrite.arc_tables(lib, name, a["related_pin"], a["when"])
            assert got["timing_sense"] == a["timing_sense"]
            assert got["index_1"] == pytest.approx(cell["index_1"], rel=1e-9)
            assert got["index_2"] == pytest.approx(cell["index_2"], rel=1e-9)
            for k in nldm.TABLES:
                assert len(got[k]) == len(a[k])
                for r_got, r_want in zip(got[k], a[k]):
                    assert len(r_got) == len(r_want)
                    for x, y in zip(r_got, r_want):
                        assert rel_eq(x, y), (name, a["related_pin"], a["when"], k, x, y)
                        n += 1
    assert n == 4 * 4 * 12 + 4 * 12


def test_round_trip_cell_values(written):
    char, _, lib = written
    for name, cell in char["cells"].items():
        g = lib.one("cell", name)
        assert rel_eq(float(g.attr("area")), cell["area"])
        assert rel_eq(float(g.attr("cell_leakage_power")), cell["cell_leakage_power"])
        leak = {lg.attr("when"): float(lg.attr("value")) for lg in g.sub("leakage_power")}
        assert set(leak) == {s["when"] for s in cell["leakage"]}
        for s in cell["leakage"]:
            assert rel_eq(leak[s["when"]], s["value"])
        for p in cell["inputs"]:
            pg = g.one("pin", p)
            assert pg.attr("direction") == "input"
            for k in ("rise_capacitance", "fall_capacitance"):
                assert rel_eq(float(pg.attr(k)), cell["pins"][p][k])
            # the writer's rule on its input (the synthetic index of the case file); a run's Liberty
            # against the kit's index of the cell: tests/test_spec.py test_liberty_limits_are_the_kits_index
            assert rel_eq(float(pg.attr("max_transition")), cell["index_1"][-1])
            assert pg.attr("related_power_pin") == "VPWR" and pg.attr("related_ground_pin") == "VGND"
        out = g.one("pin", cell["output"])
        assert out.attr("direction") == "output"
        assert out.attr("function") == cell["function"]
        assert rel_eq(float(out.attr("max_capacitance")), cell["index_2"][-1])
        assert out.attr("related_power_pin") == "VPWR" and out.attr("related_ground_pin") == "VGND"
        assert len(out.sub("timing")) == len(cell["arcs"])
        for t in out.sub("timing"):
            assert t.attr("timing_type") == "combinational"


def test_header(written):
    char, path, lib = written
    h = char["header"]
    for k in libwrite.UNIT_KEYS:
        assert lib.attr(k) == h[k]
    for k in libwrite.NUM_KEYS:
        assert float(lib.attr(k)) == float(h[k])
    cap = lib.complex["capacitive_load_unit"][-1]
    assert float(cap[0]) == 1.0 and cap[1] == "pf"
    assert lib.attr("delay_model") == "table_lookup"
    assert float(lib.attr("nom_temperature")) == 125.0
    assert float(lib.attr("nom_voltage")) == 1.8
    assert float(lib.attr("nom_process")) == 1.0
    oc = lib.one("operating_conditions")
    assert oc.name == "tt_125C_1v80"
    assert (float(oc.attr("voltage")), float(oc.attr("temperature")), float(oc.attr("process"))) == (1.8, 125.0, 1.0)
    assert lib.attr("default_operating_conditions") == "tt_125C_1v80"
    vmap = {a[0].strip('"'): float(a[1]) for a in lib.complex["voltage_map"]}
    assert vmap == {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}
    text = path.read_text()
    comment = text[: text.index("*/")]
    assert text.startswith("/*")
    # the shift and sigma values are the case file's made-up inputs ("synthetic test values, no
    # extraction run"), not a measurement: the project's runs give a nominal |Vth| of 0.9247 V (p)
    # and 0.6481 V (n) at 27 C.  The comment must carry whatever the characterisation result holds.
    sig = char["sigmas"]
    assert sig["method"] == "synthetic test values, no extraction run"
    for s in ("dvth_p = +1 sigma (+0.1243 V)", "dvth_n = -1 sigma (-0.0903 V)", "dl_p = +1 sigma (+6e-09 m)",
              "dl_n = -1 sigma (-6e-09 m)", f"PMOS {sig['vth_p']:g} V", f"NMOS {sig['vth_n']:g} V", sig["method"],
              char["run"]["command"], char["run"]["commit"], char["run"]["date"],
              "interconnect: none (spec.toml [corner_rc] pairs tt_125C_1v80 with none"):
        assert s in comment, s


def test_templates_one_per_index_pair(written):
    char, _, lib = written
    temps = {t.name: (t.floats("index_1"), t.floats("index_2")) for t in lib.sub("lu_table_template")}
    pairs = {(tuple(c["index_1"]), tuple(c["index_2"])) for c in char["cells"].values()}
    assert len(temps) == len(pairs) == 2
    for t in lib.sub("lu_table_template"):
        assert t.attr("variable_1") == "input_net_transition"
        assert t.attr("variable_2") == "total_output_net_capacitance"
    for c in lib.sub("cell"):
        for p in c.sub("pin"):
            for t in p.sub("timing"):
                for k in nldm.TABLES:
                    g = t.one(k)
                    assert (g.floats("index_1"), g.floats("index_2")) == temps[g.name]


def test_when_and_sdf_cond_only_on_conditional_arcs(written):
    char, _, lib = written
    xor = lib.one("cell", XOR).one("pin", "X").sub("timing")
    assert len(xor) == 4
    by_when = {t.attr("when"): t for t in xor}
    for a in char["cells"][XOR]["arcs"]:
        assert a["when"]
        t = by_when[a["when"]]
        assert t.attr("sdf_cond") == a["sdf_cond"]
        assert t.attr("related_pin") == a["related_pin"]
    (inv,) = lib.one("cell", INV).one("pin", "Y").sub("timing")
    assert inv.attr("when") is None and inv.attr("sdf_cond") is None
    assert inv.attr("timing_sense") == "negative_unate"


def test_leakage_related_pg_pin(written):
    _, _, lib = written
    want = spec.load()["supply"]["related_pg_pin"]
    assert want == "VPWR"
    groups = [g for c in lib.sub("cell") for g in c.sub("leakage_power")]
    assert len(groups) == 6
    for g in groups:
        assert g.attr("related_pg_pin") == want
        assert g.attr("when")


def test_pg_pins(written):
    _, _, lib = written
    for c in lib.sub("cell"):
        got = {g.name: (g.attr("pg_type"), g.attr("related_bias_pin")) for g in c.sub("pg_pin")}
        assert got == {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"),
                       "VPB": ("nwell", None), "VNB": ("pwell", None)}


def test_capacitance_is_larger_of_rise_and_fall(written):
    char, _, lib = written
    pins = char["cells"][XOR]["pins"]
    assert pins["A"]["rise_capacitance"] > pins["A"]["fall_capacitance"]
    assert pins["B"]["fall_capacitance"] > pins["B"]["rise_capacitance"]
    g = lib.one("cell", XOR)
    assert rel_eq(float(g.one("pin", "A").attr("capacitance")), pins["A"]["rise_capacitance"])
    assert rel_eq(float(g.one("pin", "B").attr("capacitance")), pins["B"]["fall_capacitance"])


def test_arc_tables_lookup_errors(written):
    _, _, lib = written
    with pytest.raises(ValueError):
        libwrite.arc_tables(lib, XOR, "A", "")          # the xor's A arcs are all conditional
    with pytest.raises(ValueError):
        libwrite.arc_tables(lib, XOR, "C", "!B")
    with pytest.raises(ValueError):
        libwrite.arc_tables(lib, "sky130_fd_sc_hd__nand2_1", "A", "")
    assert libwrite.arc_tables(lib, "inv_1", "A", "")["timing_sense"] == "negative_unate"


def test_corner_name():
    assert libwrite.corner_name("tt", 125.0, 1.8) == "tt_125C_1v80"
    assert libwrite.corner_name("tt", 25.0, 1.8) == "tt_025C_1v80"
    assert libwrite.corner_name("tt", -40.0, 1.8) == "tt_n40C_1v80"
    with pytest.raises(ValueError):
        libwrite.corner_name("tt", 25.5, 1.8)


# ---- garbled input -------------------------------------------------------------------------

def _xa(c):
    return c["cells"][XOR]["arcs"][0]


GARBLE = {
    "missing library": lambda c: c.pop("library"),
    "missing cells": lambda c: c.pop("cells"),
    "missing header time_unit": lambda c: c["header"].pop("time_unit"),
    "missing header threshold": lambda c: c["header"].pop("slew_upper_threshold_pct_fall"),
    "missing sigmas method": lambda c: c["sigmas"].pop("method"),
    "missing shift axis": lambda c: c["shift"].pop("dl_n"),
    "missing run commit": lambda c: c["run"].pop("commit"),
    "missing cell area": lambda c: c["cells"][XOR].pop("area"),
    "missing pin": lambda c: c["cells"][XOR]["pins"].pop("B"),
    "missing fall_capacitance": lambda c: c["cells"][INV]["pins"]["A"].pop("fall_capacitance"),
    "missing arc table": lambda c: _xa(c).pop("rise_transition"),
    "missing timing_sense": lambda c: _xa(c).pop("timing_sense"),
    "missing sdf_cond on a conditional arc": lambda c: _xa(c).pop("sdf_cond"),
    "missing leakage value": lambda c: c["cells"][INV]["leakage"][0].pop("value"),
    "ragged table": lambda c: _xa(c)["cell_rise"][1].pop(),
    "one row too few": lambda c: _xa(c)["cell_fall"].pop(),
    "one row too many": lambda c: _xa(c)["fall_transition"].append(list(_xa(c)["fall_transition"][0])),
    "transposed table": lambda c: _xa(c).update(cell_rise=[list(r) for r in zip(*_xa(c)["cell_rise"])]),
    "non-increasing index_1": lambda c: c["cells"][XOR]["index_1"].reverse(),
    "NaN delay": lambda c: _xa(c)["cell_rise"][0].__setitem__(1, math.nan),
    "NaN transition": lambda c: _xa(c)["fall_transition"][2].__setitem__(0, math.nan),
    "infinite delay": lambda c: _xa(c)["cell_fall"][2].__setitem__(3, math.inf),
    "negative transition": lambda c: _xa(c)["rise_transition"][1].__setitem__(2, -0.001),
    "delay below the input ramp": lambda c: _xa(c)["cell_fall"][0].__setitem__(0, -0.5),
    "string delay": lambda c: _xa(c)["cell_rise"][0].__setitem__(0, "0.1"),
    "negative rise_capacitance": lambda c: c["cells"][XOR]["pins"]["A"].__setitem__("rise_capacitance", -0.004),
    "NaN fall_capacitance": lambda c: c["cells"][INV]["pins"]["A"].__setitem__("fall_capacitance", math.nan),
    "NaN leakage": lambda c: c["cells"][INV]["leakage"][1].__setitem__("value", math.nan),
    "unknown timing_sense": lambda c: _xa(c).__setitem__("timing_sense", "non_unate"),
    "misspelt timing_sense": lambda c: c["cells"][INV]["arcs"][0].__setitem__("timing_sense", "negative"),
    "sdf_cond on an arc without when": lambda c: c["cells"][INV]["arcs"][0].__setitem__("sdf_cond", "A == 1'b0"),
    "related_pin not an input": lambda c: _xa(c).__setitem__("related_pin", "C"),
    "nom_voltage not the corner voltage": lambda c: c.__setitem__("voltage", 1.6),
    "corner with no corner-RC pair": lambda c: c.__setitem__("temperature", 27.0),
}


@pytest.mark.parametrize("what", sorted(GARBLE))
def test_garbled_input_raises_and_writes_nothing(char, tmp_path, what):
    path = tmp_path / "out.lib"
    path.write_text("previous\n")
    bad = copy.deepcopy(char)
    GARBLE[what](bad)
    with pytest.raises(libwrite.LibertyWriteError):
        libwrite.write_liberty(bad, path)
    assert path.read_text() == "previous\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["out.lib"]


def test_small_negative_delay_within_the_ramp_is_written(char, tmp_path):
    # a slow input ramp and a light load can put the 50 % output crossing before the input's:
    # at index_1 = 0.5 ns the floor is -0.5 * 50 / (80 - 20) = -0.4167 ns
    bad = copy.deepcopy(char)
    _xa(bad)["cell_fall"][2][0] = -0.0123
    libwrite.write_liberty(bad, tmp_path / "neg.lib")
    got = libwrite.arc_tables(libwrite.read_back(tmp_path / "neg.lib"), XOR, "A", _xa(bad)["when"])
    assert got["cell_fall"][2][0] == -0.0123
    _xa(bad)["cell_fall"][2][0] = -0.42
    with pytest.raises(libwrite.LibertyWriteError):
        libwrite.write_liberty(bad, tmp_path / "neg2.lib")


def test_write_replaces_atomically(char, tmp_path):
    path = tmp_path / "lib" / "c.lib"
    libwrite.write_liberty(char, path)
    first = path.read_text()
    libwrite.write_liberty(char, path)
    assert path.read_text() == first
    assert [p.name for p in path.parent.iterdir()] == ["c.lib"]


def test_numbers_keep_ten_digits():
    assert libwrite.num(0.1234567891234) == "0.1234567891"
    assert float(libwrite.num(1.2345678912e-5)) == pytest.approx(1.2345678912e-5, rel=1e-10)
    assert libwrite.num(-0.0) == "0"


# ---- OpenSTA ---------------------------------------------------------------------------------

def _sta(tcl: Path, cwd: Path) -> str:
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH: the Liberty cannot be checked"
    r = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(tcl)], cwd=cwd,
                       capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0, f"sta exited with {r.returncode}:\n{out}"
    return out


def test_opensta_reads_written_library(written, tmp_path):
    _, path, _ = written
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {path.name}\n"
                   "puts \"ucurve cells [llength [get_lib_cells */*]]\"\n"
                   "exit\n")
    out = _sta(tcl, path.parent)
    bad = [ln for ln in out.splitlines() if re.search(r"error|warning", ln, re.I)]
    assert not bad, "\n".join(bad)
    assert "ucurve cells 2" in out, out


ROW = re.compile(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([v^])\s+(u\d)/\w+ \(")


def _sta_path_runs(path: Path, tmp: Path, mode: str, b: int, slew: float, load: float) -> dict:
    """report_checks from a (rise and fall) to y through xor2_1 (u1, side input B = b) and inv_1 (u2).

    mode "case_analysis": B is the port b with the same input transition as a, held by set_case_analysis;
    mode "tie": B is tied to 1'b<b> in the netlist."""
    bport = "b" if mode == "case_analysis" else f"1'b{b}"
    ports = "a, b, y" if mode == "case_analysis" else "a, y"
    inputs = "a, b" if mode == "case_analysis" else "a"
    (tmp / "top.v").write_text(
        f"module top ({ports});\n  input {inputs};\n  output y;\n  wire n1;\n"
        f"  {XOR} u1 (.A(a), .B({bport}), .X(n1));\n  {INV} u2 (.A(n1), .Y(y));\nendmodule\n")
    ins = "{" + inputs.replace(",", "") + "}"
    lines = [f"read_liberty {path}", "read_verilog top.v", "link_design top",
             "create_clock -name vclk -period 10",
             f"set_input_delay 0 -clock vclk [get_ports {ins}]",
             "set_output_delay 0 -clock vclk [get_ports y]",
             f"set_input_transition {slew} [get_ports {ins}]",
             f"set_load {load} [get_ports y]"]
    if mode == "case_analysis":
        lines.append(f"set_case_analysis {b} [get_ports b]")
    for e in nldm.EDGES:
        lines += [f'puts "@@ {e}"',
                  f"report_checks -{e}_from [get_ports a] -to [get_ports y] -fields {{slew cap}} -digits 6"]
    lines.append("exit")
    tcl = tmp / "path.tcl"
    tcl.write_text("\n".join(lines) + "\n")
    out = _sta(tcl, tmp)
    bad = [ln for ln in out.splitlines() if re.search(r"error|warning", ln, re.I)]
    assert not bad, out
    blocks = out.split("@@ ")[1:]
    assert len(blocks) == 2, out
    res = {}
    for e, block in zip(nldm.EDGES, blocks):
        assert block.startswith(e), block
        rows = [m.groups() for m in map(ROW.match, block.splitlines()) if m]
        assert [r[5] for r in rows] == ["u1", "u2"], block
        arrival = re.search(r"^\s*(\S+)\s+data arrival time", block, re.M)
        assert arrival, block
        res[e] = (rows, float(arrival.group(1)))
    return res


@pytest.mark.parametrize("mode", ["case_analysis", "tie"])
def test_opensta_path_matches_nldm(written, tmp_path, mode):
    """xor2_1 into inv_1: OpenSTA's report_checks against nldm.path_delay on the read-back tables.

    OpenSTA gives the xor's output the largest slew over its arcs: both A->X arcs (the one whose
    `when` is false under the side-input value too), and the B->X arcs when B is a port held by
    set_case_analysis, not when B is tied in the netlist.  The path sum is given those arcs as
    `merged`; without them its slew differs (asserted)."""
    char, path, lib = written
    slew, load = 0.2, 0.05
    tol = spec.load()["bounds"]["sta_vs_calc_ns"]
    inv_pins = char["cells"][INV]["pins"]
    load0 = {k: nldm.pin_cap(inv_pins, "A", k) for k in nldm.EDGES}
    ia = libwrite.arc_tables(lib, INV, "A", "")
    totals = set()
    plain_off = 0.0
    for b in (0, 1):
        res = _sta_path_runs(path.resolve(), tmp_path, mode, b, slew, load)
        xa = libwrite.arc_tables(lib, XOR, "A", "B" if b else "!B")
        other = libwrite.arc_tables(lib, XOR, "A", "!B" if b else "B")
        merged = [(other, other["timing_sense"], None)]
        if mode == "case_analysis":
            for w in ("A", "!A"):
                t = libwrite.arc_tables(lib, XOR, "B", w)
                merged.append((t, t["timing_sense"], slew))
        for e in nldm.EDGES:
            rows, arrival = res[e]
            total, per = nldm.path_delay([(xa, xa["timing_sense"], load0, merged),
                                          (ia, ia["timing_sense"], load)], slew, e)
            plain, _ = nldm.path_delay([(xa, xa["timing_sense"], load0), (ia, ia["timing_sense"], load)], slew, e)
            plain_off = max(plain_off, abs(plain - arrival))
            for (cap, s, d, _, edge, inst), (wd, ws, we) in zip(rows, per):
                assert ("^" if we == "rise" else "v") == edge, (mode, b, e, inst)
                assert abs(float(d) - wd) <= tol, (mode, b, e, inst, d, wd)
                assert abs(float(s) - ws) <= tol, (mode, b, e, inst, s, ws)
            assert float(rows[0][0]) == pytest.approx(load0[per[0][2]], rel=1e-5)
            assert abs(arrival - total) <= tol, (mode, b, e, arrival, total)
            totals.add(round(total, 4))
    assert len(totals) == 4          # four different paths through the tables
    assert plain_off > tol           # the slew merge matters on these tables


@pytest.mark.parametrize("sample,want", [(None, "Run sample: the full job"),
                                         ("ci", "Run sample: ci (spec.toml [ci_sample]")])
def test_header_names_the_sample(char, tmp_path, sample, want):
    import copy
    c = copy.deepcopy(char)
    c["run"]["sample"] = sample
    text = libwrite.write_liberty(c, tmp_path / "s.lib").read_text()
    head = text.split("*/", 1)[0]
    assert want in head and head.count("Run sample:") == 1


# ---- corner-RC pairs (spec.toml [corner_rc]) -------------------------------------------------

def _spec_with(pairs):
    s = copy.deepcopy(spec.load())
    if pairs is None:
        s.pop("corner_rc")
    else:
        s["corner_rc"]["pairs"] = pairs
    return s


def test_corner_rc_of_the_spec_corners():
    for oc, rc in spec.load()["corner_rc"]["pairs"]:
        assert libwrite.corner_rc(oc) == rc == "none"


@pytest.mark.parametrize("what,pairs,corner", [
    ("no pair", [["tt_025C_1v80", "none"]], "tt_125C_1v80"),
    ("two pairs", [["tt_125C_1v80", "none"], ["tt_125C_1v80", "none"]], "tt_125C_1v80"),
    ("another interconnect", [["tt_125C_1v80", "spef"], ["tt_025C_1v80", "none"]], "tt_125C_1v80"),
    ("a pair of one", [["tt_125C_1v80"], ["tt_025C_1v80", "none"]], "tt_025C_1v80"),
    ("a pair of three", [["tt_125C_1v80", "none", "x"]], "tt_125C_1v80"),
    ("an empty interconnect", [["tt_125C_1v80", ""]], "tt_125C_1v80"),
    ("not a list", "tt_125C_1v80 none", "tt_125C_1v80"),
    ("no [corner_rc]", None, "tt_125C_1v80"),
])
def test_corner_rc_refuses(what, pairs, corner):
    with pytest.raises(libwrite.LibertyWriteError, match=r"corner_rc|tt_"):
        libwrite.corner_rc(corner, _spec_with(pairs))


def test_corner_rc_refuses_an_unpaired_corner_by_name():
    with pytest.raises(libwrite.LibertyWriteError, match="tt_027C_1v80: 0 pairs"):
        libwrite.corner_rc("tt_027C_1v80")


def test_corner_rc_of_a_written_liberty(written):
    _, path, lib = written
    assert libwrite.corner_rc_of(path) == libwrite.corner_rc_of(lib) == ("tt_125C_1v80", "none")


@pytest.mark.parametrize("what", ["wire_load group", "default_wire_load", "second operating_conditions",
                                  "no default_operating_conditions", "default names another corner"])
def test_corner_rc_of_refuses(written, tmp_path, what):
    _, path, _ = written
    text = path.read_text()
    oc_block = 'operating_conditions ("tt_125C_1v80") {'
    assert text.count(oc_block) == 1
    if what == "wire_load group":
        text = text.replace(oc_block, 'wire_load ("small") {\n    resistance : 1;\n  }\n  ' + oc_block)
    elif what == "default_wire_load":
        text = text.replace(oc_block, 'default_wire_load : "small";\n  ' + oc_block)
    elif what == "second operating_conditions":
        text = text.replace(oc_block, 'operating_conditions ("tt_025C_1v80") {\n    temperature : 25;\n  }\n  '
                            + oc_block)
    elif what == "no default_operating_conditions":
        text = text.replace('default_operating_conditions : "tt_125C_1v80";', "")
    else:
        text = text.replace('default_operating_conditions : "tt_125C_1v80";',
                            'default_operating_conditions : "tt_025C_1v80";')
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    assert bad.read_text() != path.read_text()
    with pytest.raises(libwrite.LibertyWriteError):
        libwrite.corner_rc_of(bad)
