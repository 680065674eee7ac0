"""checks.indep_chain: the timed path's transistor chain built and run by the independent deck path.

The chains of spec [chain] run on the extracted xor2_1 of the session's main run
(run_dir/extract/xor2_1), the paths of different cells (measure_path) on the user's six cells
extracted there, at the sign-off temperature; each run is one ngspice process.  The inputs that must be refused are
refused before ngspice starts; the decks that cannot run use a stand-in `ngspice` on PATH (a
script that fails, prints nothing, or never ends) and a real ngspice deck that never ends.
"""
from __future__ import annotations

import math
import os
import sys
import time
from pathlib import Path

import pytest

from checks import indep_chain, indep_deck, indep_ngspice, stimulus
from ucurve import spec

S = spec.load()
TEMP = S["temperature"]["signoff"]
CHAIN = S["chain"]
CELL = spec.cell_name(CHAIN["cell"])
PIN, SIDE, OUT = "A", "B", "X"          # xor2_1: the path on A, the side input B, the output X
ZERO = {"p": (0.0, 0.0), "n": (0.0, 0.0)}
LIMIT_S = 600.0                          # wall-clock limit passed to the calls refused before ngspice


def say(msg: str) -> None:
    print(f"[test_indep_chain] {msg}", file=sys.stderr)


@pytest.fixture(scope="module")
def netlist(main_run):
    p = Path(main_run) / "extract" / CHAIN["cell"] / f"{CHAIN['cell']}.spice"
    assert p.is_file(), p
    return p


@pytest.fixture(scope="module")
def thresholds():
    return stimulus.thresholds()


def _measure(netlist, thresholds, workdir, sides, shifts, **change):
    """measure_chain on the chain of spec [chain]'s cell, stimulus and load; `change` replaces any
    argument by name."""
    args = dict(netlist_path=netlist, cell_name=CELL, ports=None, path_pin=PIN, side_pin=SIDE, out_pin=OUT,
                side_values=sides, slew_ns=CHAIN["input_transition_ns"], load_pf=CHAIN["load_pf"],
                temp_c=TEMP, shifts=shifts, workdir=workdir, thresholds=thresholds)
    args.update(change)
    return indep_chain.measure_chain(**args)


def _edges(sides, in_edge):
    """The output edge of each stage of an xor chain: B = 0 passes the edge, B = 1 inverts it."""
    out, e = [], in_edge
    for v in sides:
        e = e if v == 0 else ("fall" if e == "rise" else "rise")
        out.append(e)
    return out


# ------------------------------------------------------------------------------------ a short chain

def test_short_chain_at_nominal(netlist, thresholds, tmp_path):
    """Three stages, side inputs 0, 1, 0, at 125 C with no shift: positive delays and slews, the
    stage delays add up to ngspice's own path measurement, and the negative-unate stage (B = 1)
    inverts the edge, as the deck finds it from its operating points."""
    sides = [0, 1, 0]
    t = time.time()
    (r,) = _measure(netlist, thresholds, tmp_path, sides, [ZERO])
    say(f"3 stages: {time.time() - t:.1f} s; rise {r['rise']['path_ns']:.6f} ns, fall {r['fall']['path_ns']:.6f} ns")
    for edge in ("rise", "fall"):
        x = r[edge]
        assert len(x["stage_ns"]) == len(x["slew_ns"]) == len(x["out_edges"]) == 3
        assert x["path_ns"] > 0 and all(d > 0 for d in x["stage_ns"]) and all(s > 0 for s in x["slew_ns"])
        assert sum(x["stage_ns"]) == pytest.approx(x["path_ns"], abs=1e-9)
        assert x["path_meas_ns"] == pytest.approx(x["path_ns"], abs=indep_chain.SUM_TOL_NS)
        assert x["out_edges"] == _edges(sides, edge)
    assert r["rise"]["out_edges"] == ["rise", "fall", "fall"]
    assert r["fall"]["out_edges"] == ["fall", "rise", "rise"]
    info = indep_chain.measure_chain.last_info
    assert len(info["runs"]) == 1 and info["runs"][0]["unsettled"] == []
    # every device of every instance has its bin from its own probe and its own kit delvto
    assert len(info["bins"]) == 3 * 10 and all(k.startswith(("xs0.", "xs1.", "xs2.")) for k in info["bins"])
    assert set(info["nominal_delvto"]) == set(info["bins"])


# ----------------------------------------------------------- a path of different cells (measure_path)

# The user's path: (cell, path pin, output pin, side inputs), stage 0 first.
USER_PATH = [("inv_8", "A", "Y", {}),
             ("a21oi_1", "A1", "Y", {"A2": 1, "B1": 0}),
             ("nor3_2", "A", "Y", {"B": 0, "C": 0}),
             ("mux2i_1", "S", "Y", {"A0": 1, "A1": 0}),
             ("xor2_1", "A", "X", {"B": 0}),
             ("o2bb2ai_2", "A1_N", "Y", {"A2_N": 1, "B1": 1, "B2": 0})]

# Each cell's function as the kit's Liberty writes it (sky130_fd_sc_hd__tt_025C_1v80.lib), written out
# here as Python, apart from the code under test.
FUNCTION = {
    "inv_8": lambda v: not v["A"],                                                # (!A)
    "a21oi_1": lambda v: (not v["A1"] and not v["B1"]) or (not v["A2"] and not v["B1"]),
    "nor3_2": lambda v: not v["A"] and not v["B"] and not v["C"],                 # (!A&!B&!C)
    "mux2i_1": lambda v: (not v["A0"] and not v["S"]) or (not v["A1"] and v["S"]),
    "xor2_1": lambda v: (v["A"] and not v["B"]) or (not v["A"] and v["B"]),
    "o2bb2ai_2": lambda v: (not v["B1"] and not v["B2"]) or (v["A1_N"] and v["A2_N"]),
}


def _path_edges(path, in_edge):
    """Each stage's output edge, from the stage's function at its side values with the path pin
    low and high: the output follows the path pin (the same edge), opposes it (the other edge), or
    does not move (None)."""
    out, e = [], in_edge
    for short, pin, _, sides in path:
        lo, hi = (bool(FUNCTION[short](dict(sides, **{pin: x}))) for x in (0, 1))
        if lo == hi:
            e = None
        else:
            e = e if hi else ("fall" if e == "rise" else "rise")
        out.append(e)
    return out


def test_path_edges_by_hand():
    """The expectation written out in this test itself: the user's path inverts at inv_8, a21oi_1 and nor3_2,
    follows at mux2i_1 (S with A0 = 1, A1 = 0), xor2_1 (B = 0) and o2bb2ai_2 (A2_N = 1, B1 = 1)."""
    assert _path_edges(USER_PATH, "rise") == ["fall", "rise", "fall", "fall", "fall", "fall"]
    assert _path_edges(USER_PATH, "fall") == ["rise", "fall", "rise", "rise", "rise", "rise"]


@pytest.fixture(scope="module")
def extracted(main_run):
    """short name -> the main run's extracted netlist of each of the user's cells."""
    out = {}
    for short, *_ in USER_PATH:
        p = Path(main_run) / "extract" / short / f"{short}.spice"
        assert p.is_file(), p
        out[short] = p
    return out


def _stages(extracted, path):
    return [{"netlist": extracted[short], "cell": spec.cell_name(short), "pin": pin, "out": out,
             "sides": dict(sides)} for short, pin, out, sides in path]


def _check_path(r, path, n_devices):
    for edge in ("rise", "fall"):
        x = r[edge]
        assert len(x["stage_ns"]) == len(x["slew_ns"]) == len(x["out_edges"]) == len(path)
        assert x["out_edges"] == _path_edges(path, edge)
        assert x["path_ns"] > 0 and all(d > 0 for d in x["stage_ns"]) and all(s > 0 for s in x["slew_ns"])
        assert sum(x["stage_ns"]) == pytest.approx(x["path_ns"], abs=1e-9)
        assert x["path_meas_ns"] == pytest.approx(x["path_ns"], abs=indep_chain.SUM_TOL_NS)
    info = indep_chain.measure_path.last_info
    assert len(info["runs"]) == 1 and info["runs"][0]["unsettled"] == []
    # every device of every instance has its bin from its own probe and its own kit delvto
    assert len(info["bins"]) == n_devices and set(info["nominal_delvto"]) == set(info["bins"])
    assert {k.split(".")[0] for k in info["bins"]} == {f"xs{k}" for k in range(len(path))}
    return Path(info["runs"][0]["deck"]).read_text()


def _n_devices(netlist) -> int:
    text = Path(netlist).read_text()
    return sum(1 for ln in text.splitlines() if ln.strip()[:1] in ("X", "x"))


def _netlist_includes(deck: str) -> list[str]:
    """The deck's .include lines other than the kit's model files (the section's lines that
    checks.indep_deck.section_text writes)."""
    s = spec.load()
    models = set(indep_deck.section_text(spec.kit_path("model_lib"), s["process"]["model_section"]).splitlines())
    return [ln.split()[1] for ln in deck.splitlines() if ln.startswith(".include") and ln not in models]


def test_user_path_at_nominal(extracted, thresholds, tmp_path):
    """The user's six cells at 125 C with no shift: each stage's output edge as the cells' functions
    give it at the side values, positive delays and slews, the stage delays add up to the path and
    to ngspice's own path measurement; each netlist included once, one DC source per side pin."""
    stages = _stages(extracted, USER_PATH)
    t = time.time()
    (r,) = indep_chain.measure_path(stages, CHAIN["input_transition_ns"], CHAIN["load_pf"], TEMP, [ZERO],
                                    tmp_path, thresholds)
    for edge in ("rise", "fall"):
        say(f"user path {edge}: {r[edge]['path_ns']:.6f} ns, stages "
            + " ".join(f"{d:.6f}" for d in r[edge]["stage_ns"]) + f" ({time.time() - t:.1f} s)")
    deck = _check_path(r, USER_PATH, sum(_n_devices(extracted[s]) for s, *_ in USER_PATH))
    includes = _netlist_includes(deck)
    assert sorted(includes) == sorted(str(extracted[s].resolve()) for s, *_ in USER_PATH)
    sources = [ln.split()[0] for ln in deck.splitlines() if ln.startswith("vs")]
    assert len(sources) == len(set(sources)) == sum(len(s) for *_, s in USER_PATH)


def test_short_path_with_a_cell_twice(extracted, thresholds, tmp_path):
    """inv_8 -> a21oi_1 -> inv_8: the inverter's netlist is included once and used by two
    instances, each with devices and bins of its own."""
    path = [USER_PATH[0], USER_PATH[1], USER_PATH[0]]
    (r,) = indep_chain.measure_path(_stages(extracted, path), CHAIN["input_transition_ns"], CHAIN["load_pf"],
                                    TEMP, [ZERO], tmp_path, thresholds)
    deck = _check_path(r, path, sum(_n_devices(extracted[s]) for s, *_ in path))
    assert len(_netlist_includes(deck)) == 2
    assert r["rise"]["out_edges"] == ["fall", "rise", "fall"]


def test_chain_is_measure_path_on_its_stages(netlist, thresholds, tmp_path):
    """measure_chain on the xor2_1 chain (side inputs 0, 1, 0) gives what measure_path gives on the
    same stages, written out: the same deck text and the same numbers."""
    sides = [0, 1, 0]
    (a,) = _measure(netlist, thresholds, tmp_path / "chain", sides, [ZERO])
    deck_a = Path(indep_chain.measure_chain.last_info["runs"][0]["deck"]).read_text()
    stages = [{"netlist": netlist, "cell": CELL, "pin": PIN, "out": OUT, "sides": {SIDE: v}} for v in sides]
    (b,) = indep_chain.measure_path(stages, CHAIN["input_transition_ns"], CHAIN["load_pf"], TEMP, [ZERO],
                                    tmp_path / "path", thresholds)
    deck_b = Path(indep_chain.measure_path.last_info["runs"][0]["deck"]).read_text()
    assert a == b
    assert deck_a == deck_b
    assert a["rise"]["out_edges"] == _edges(sides, "rise")


def _garble(stages, k, **change):
    """stages with stage k's keys changed (None: the key removed) or, for key "sides", its side
    values updated (a value None: that side pin removed)."""
    out = [dict(s, sides=dict(s["sides"])) for s in stages]
    for key, v in change.items():
        if key == "side":
            for q, x in v.items():
                if x is None:
                    del out[k]["sides"][q]
                else:
                    out[k]["sides"][q] = x
        elif v is None:
            del out[k][key]
        else:
            out[k][key] = v
    return out


@pytest.mark.parametrize("make,match", [
    (lambda s, x: [], r"the path has no stage"),
    (lambda s, x: s[0], r"stages \{.*\}: want a list of stages"),
    (lambda s, x: "inv_8", r"stages 'inv_8': want a list of stages"),
    (lambda s, x: [s[0], ("a21oi_1", "A1", "Y")], r"stage 1: \('a21oi_1', 'A1', 'Y'\) is not a dict"),
    (lambda s, x: [s[0], None], r"stage 1: None is not a dict"),
    (lambda s, x: _garble(s, 0, netlist=None), r"stage 0: no netlist"),
    (lambda s, x: _garble(s, 1, cell=None), r"stage 1: no cell"),
    (lambda s, x: _garble(s, 2, pin=None), r"stage 2: no pin"),
    (lambda s, x: _garble(s, 3, out=None), r"stage 3: no out"),
    (lambda s, x: _garble(s, 4, sides=None), r"stage 4: no sides"),
    (lambda s, x: _garble(s, 4, side_pins={"B": 0}), r"stage 4: unknown keys \['side_pins'\]"),
    (lambda s, x: _garble(s, 1, netlist=x / "none.spice"), r"stage 1: netlist .*none\.spice does not exist"),
    (lambda s, x: _garble(s, 1, netlist=3), r"stage 1: netlist 3: want the path"),
    (lambda s, x: _garble(s, 1, cell="sky130_fd_sc_hd__inv_8"), r"stage 1: .*no \.subckt sky130_fd_sc_hd__inv_8"),
    # a port with no value
    (lambda s, x: _garble(s, 1, side={"B1": None}), r"stage 1: signal ports \['B1'\] of sky130_fd_sc_hd__a21oi_1 "
                                                     r"would have no value"),
    (lambda s, x: _garble(s, 5, side={"A2_N": None, "B2": None}), r"stage 5: signal ports \['A2_N', 'B2'\] .*no value"),
    # side values other than 0 and 1
    (lambda s, x: _garble(s, 3, side={"A0": 2}), r"stage 3: side value 2 on A0: want 0 or 1"),
    (lambda s, x: _garble(s, 3, side={"A0": True}), r"stage 3: side value True on A0"),
    (lambda s, x: _garble(s, 3, side={"A1": False}), r"stage 3: side value False on A1"),
    (lambda s, x: _garble(s, 2, side={"B": 0.5}), r"stage 2: side value 0.5 on B"),
    (lambda s, x: _garble(s, 2, side={"B": "0"}), r"stage 2: side value '0' on B"),
    (lambda s, x: _garble(s, 2, sides=[("B", 0), ("C", 0)]), r"stage 2: sides .*want \{side pin: 0 or 1\}"),
    # a side pin that is the path or the output pin, or not a port
    (lambda s, x: _garble(s, 1, side={"A1": 1}), r"stage 1: side pin A1 is the stage's path pin"),
    (lambda s, x: _garble(s, 4, side={"X": 0}), r"stage 4: side pin X is the stage's output pin"),
    (lambda s, x: _garble(s, 4, side={"Q": 0}), r"stage 4: side pin 'Q' is not a signal port of sky130_fd_sc_hd__xor2_1"),
    (lambda s, x: _garble(s, 4, side={"VPWR": 1}), r"stage 4: side pin 'VPWR' is not a signal port"),
    (lambda s, x: _garble(s, 5, side={"a2_n": 1}), r"stage 5: side pin 'a2_n' is not a signal port"),
    # path and output pins
    (lambda s, x: _garble(s, 2, pin="Q"), r"stage 2: path pin 'Q' is not a signal port of sky130_fd_sc_hd__nor3_2"),
    (lambda s, x: _garble(s, 2, out="VGND"), r"stage 2: output pin 'VGND' is not a signal port"),
    (lambda s, x: _garble(s, 2, out="A"), r"stage 2: path pin and output pin are both A"),
    (lambda s, x: _garble(s, 0, ports=["Y", "A", "VGND", "VNB", "VPB", "VPWR"]), r"stage 0: .*ports .* given"),
])
def test_garbled_stages_are_refused(extracted, thresholds, tmp_path, make, match):
    stages = make(_stages(extracted, USER_PATH), tmp_path)
    with pytest.raises(indep_chain.ChainDeckError, match=match):
        indep_chain.measure_path(stages, CHAIN["input_transition_ns"], CHAIN["load_pf"], TEMP, [ZERO],
                                 tmp_path / "w", thresholds, wall_limit=LIMIT_S)
    assert indep_chain.measure_path.last_info is None
    assert not (tmp_path / "w").exists(), "refused before a deck was written"


def test_two_netlists_of_one_cell_are_refused(extracted, thresholds, tmp_path):
    """A copy of inv_8's netlist in another folder for stage 2: the deck would hold two
    definitions of the .subckt, and the call refuses before ngspice starts."""
    copy = tmp_path / "copy" / "inv_8.spice"
    copy.parent.mkdir()
    copy.write_text(extracted["inv_8"].read_text())
    stages = _stages(extracted, [USER_PATH[0], USER_PATH[1], USER_PATH[0]])
    stages[2]["netlist"] = copy
    with pytest.raises(indep_chain.ChainDeckError, match=r"stage 2: .*inv_8\.spice and .*inv_8\.spice both "
                                                         r"define \.subckt sky130_fd_sc_hd__inv_8"):
        indep_chain.measure_path(stages, CHAIN["input_transition_ns"], CHAIN["load_pf"], TEMP, [ZERO],
                                 tmp_path / "w", thresholds, wall_limit=LIMIT_S)
    assert not (tmp_path / "w").exists()


# ----------------------------------------------------------------- six stages, the product's figures

def _run_vth(corners: dict, c: str) -> tuple:
    m = corners[c]
    v = m.get("vth") or m.get("sigmas")
    return float(v["vth_p"]), float(v["vth_n"])


def test_six_stages_against_the_runs_figures(netlist, thresholds, tmp_path, checks):
    """The six-stage chain of spec [chain] at nom125 and sample125 (shift volts from spec [sample]
    by checks.indep_deck.sigma_to_si, with the nominal |Vth| the run's timed path used): the path and
    stage figures are printed beside the run's ngspice column (checks.json timed_path); the
    agreement is reported, not judged here (the timed path's own verdict judges OpenSTA)."""
    sides = list(CHAIN["side_values"])
    tp = checks["checks"]["timed_path"]
    shifts, sig = [], {}
    for c in ("nom125", "sample125"):
        vp, vn = _run_vth(tp["corners"], c)
        sh = {a: 0.0 for a in S["grid"]["axes"]} if c == "nom125" else {a: S["sample"][a] for a in S["grid"]["axes"]}
        sig[c] = sh
        shifts.append(indep_deck.sigma_to_si(sh, vp, vn))
    t = time.time()
    res = _measure(netlist, thresholds, tmp_path, sides, shifts, length=CHAIN["length"])
    say(f"6 stages, 2 shifts: {time.time() - t:.1f} s")
    rows = {(r["corner"], r["edge"]): r for r in tp["rows"]}
    for i, c in enumerate(("nom125", "sample125")):
        for edge in ("rise", "fall"):
            x = res[i][edge]
            assert x["out_edges"] == _edges(sides, edge)
            assert sum(x["stage_ns"]) == pytest.approx(x["path_ns"], abs=1e-9) and x["path_ns"] > 0
            theirs = rows[(c, edge)]["spice_ns"]
            st = tp["stages"][f"{c} {edge}"]
            say(f"{c} {edge}: checks.indep_chain {x['path_ns']:.7f} ns, the run's ngspice column "
                f"{theirs:.7f} ns: {(x['path_ns'] - theirs) / theirs * 100:+.4f} %; stage differences "
                + " ".join(f"{(a - b) * 1e3:+.3f}" for a, b in zip(x["stage_ns"], st["spice_ns"])) + " ps")
    # the sample shift moves every row
    for edge in ("rise", "fall"):
        assert res[1][edge]["path_ns"] != pytest.approx(res[0][edge]["path_ns"], rel=1e-3)


# --------------------------------------------------------------------------------- refused inputs

@pytest.mark.parametrize("change,match", [
    ({"path_pin": "Q"}, r"path pin 'Q' is not a signal port"),
    ({"side_pin": "VPWR"}, r"side pin 'VPWR' is not a signal port"),
    ({"out_pin": "A"}, r"three different ports"),
    ({"sides": [0, 2]}, r"stage 1: side value 2"),
    ({"sides": [0, True]}, r"stage 1: side value True"),
    ({"sides": []}, r"no stage"),
    ({"sides": "01"}, r"one 0 or 1 per stage"),
    ({"length": 3}, r"length 3 given, 2 side values"),
    ({"slew_ns": -0.05}, r"input transition \(ns\) = -0.05"),
    ({"slew_ns": 0.0}, r"input transition \(ns\) = 0.0"),
    ({"slew_ns": math.nan}, r"input transition \(ns\) = nan"),
    ({"load_pf": -0.001}, r"load \(pF\) = -0.001"),
    ({"temp_c": math.inf}, r"temperature inf"),
    ({"shifts": []}, r"shifts \[\]"),
    ({"shifts": [{"q": (0.0, 0.0)}]}, r"shift keys \['q'\]"),
    ({"shifts": [{"p": (math.nan, 0.0)}]}, r"shift 0: p"),
    ({"thresholds": {"delay": 0.5, "slew_lo": 0.8, "slew_hi": 0.2}}, r"0 < slew_lo < slew_hi < 1"),
    ({"thresholds": {"delay": 0.5, "slew_lo": 0.2}}, r"thresholds"),
    ({"ports": ["A", "B", "VGND", "VNB", "VPB", "VPWR"]}, r"ports .* given"),
    ({"cell_name": "sky130_fd_sc_hd__nokit"}, r"nokit"),
    ({"wall_limit": 0.0}, r"wall-clock limit \(s\) = 0.0"),
])
def test_garbled_input_is_refused(netlist, thresholds, tmp_path, change, match):
    with pytest.raises(Exception, match=match) as e:
        args = {"thresholds": thresholds, "sides": [0, 1], "shifts": [ZERO], "wall_limit": LIMIT_S}
        kw = {k: v for k, v in change.items() if k not in args}
        args.update({k: v for k, v in change.items() if k in args})
        _measure(netlist, args["thresholds"], tmp_path / "w", args["sides"], args["shifts"],
                 wall_limit=args["wall_limit"], **kw)
    assert isinstance(e.value, (indep_deck.IndepError, ValueError, RuntimeError))
    assert not (tmp_path / "w").exists(), "refused before a deck was written"


def test_a_missing_netlist_is_refused(thresholds, tmp_path):
    with pytest.raises(indep_chain.ChainDeckError, match=r"netlist .*none\.spice does not exist"):
        _measure(tmp_path / "none.spice", thresholds, tmp_path / "w", [0, 1], [ZERO], wall_limit=LIMIT_S)


# ---------------------------------------------------------------------------- a deck that cannot run

def _fake_ngspice(tmp_path: Path, body: str) -> Path:
    d = tmp_path / "bin"
    d.mkdir()
    exe = d / "ngspice"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(0o755)
    return d


def _gone(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return True
    # a zombie that is not ours would still answer; ours are reaped by the runner
    return False


def test_failing_ngspice_raises_naming_the_deck(netlist, thresholds, tmp_path, monkeypatch):
    bindir = _fake_ngspice(tmp_path, "echo 'Error: stand-in failure' >&2; exit 1")
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(indep_chain.ChainDeckError, match=r"chain\.sp: ngspice exit 1 \(Error: stand-in failure\)"):
        _measure(netlist, thresholds, tmp_path / "w", [0, 1], [ZERO], wall_limit=LIMIT_S)


def test_silent_ngspice_raises_naming_the_deck(netlist, thresholds, tmp_path, monkeypatch):
    bindir = _fake_ngspice(tmp_path, "exit 0")
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(indep_chain.ChainDeckError, match=r"chain\.sp: kit delvto not read"):
        _measure(netlist, thresholds, tmp_path / "w", [0, 1], [ZERO], wall_limit=LIMIT_S)


def test_hung_ngspice_is_killed_at_the_wall_limit(netlist, thresholds, tmp_path, monkeypatch):
    """A stand-in ngspice that never ends and prints nothing: the call raises naming the deck and
    the limit within a few seconds, and the process is gone."""
    pidfile = tmp_path / "pid"
    bindir = _fake_ngspice(tmp_path, f"echo $$ > {pidfile}\nexec sleep 600")
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    t = time.monotonic()
    with pytest.raises(indep_chain.ChainDeckError, match=r"chain\.sp \(.*\): ngspice ran past the "
                                                         r"wall-clock limit of 2 s"):
        _measure(netlist, thresholds, tmp_path / "w", [0, 1], [ZERO], wall_limit=2.0)
    assert time.monotonic() - t < 30
    assert _gone(int(pidfile.read_text()))


def test_real_ngspice_deck_that_never_ends(tmp_path):
    """A real ngspice deck whose control loop never ends (nothing printed): the guarded runner
    kills it at the limit and names the deck."""
    deck = tmp_path / "forever.sp"
    deck.write_text("* a deck that never ends\nr1 a 0 1k\nv1 a 0 1\n.control\nlet k = 0\n"
                    "while 1\nlet k = k + 1\nend\n.endc\n.end\n")
    t = time.monotonic()
    with pytest.raises(indep_chain.ChainDeckError, match=r"forever\.sp: ngspice ran past the "
                                                         r"wall-clock limit of 3 s"):
        indep_chain.run_guarded(deck, 3.0)
    assert time.monotonic() - t < 30


def test_the_wall_limit_comes_from_the_specification():
    """The default limit is spec [sim] deck_wall_limit_s, a positive number of seconds."""
    assert indep_chain.wall_limit_s() == float(S["sim"]["deck_wall_limit_s"]) > 0


def test_unsettled_chain_raises_after_its_retries(netlist, thresholds, tmp_path, monkeypatch):
    """A hold far too short for the chain (patched first guess): the point is run again with a four
    times longer hold, twice, and then the call raises naming the deck and the node."""
    monkeypatch.setattr(indep_chain, "_hold_s", lambda ch, tr_s, load_pf: 1e-12)
    with pytest.raises(indep_chain.ChainDeckError, match=r"chain_retry2\.sp: point 0 .*must end within"):
        _measure(netlist, thresholds, tmp_path / "w", [0, 1], [ZERO], wall_limit=LIMIT_S)
    runs = indep_chain.measure_chain.last_info["runs"]
    assert [r["points"] for r in runs] == [1, 1, 1] and all(r["unsettled"] == [0] for r in runs)


# ------------------------------------------------- each reading of the deck's output, on doctored output
# One real run of a two-stage chain (side inputs 0, 1); its ngspice output is then given back with one
# line changed, in place of ngspice, and each change must be refused.

@pytest.fixture(scope="module")
def two_stage_output(netlist, thresholds, tmp_path_factory):
    w = tmp_path_factory.mktemp("two_stage")
    (r,) = _measure(netlist, thresholds, w, [0, 1], [ZERO], wall_limit=LIMIT_S)
    deck = Path(indep_chain.measure_chain.last_info["runs"][0]["deck"])
    return r, deck.with_suffix(".log").read_text(), deck.with_suffix(".err").read_text()


def _line(text: str, name: str) -> str:
    hits = [ln for ln in text.splitlines() if ln.split("=")[0].strip() == name]
    assert len(hits) == 1, (name, hits)
    return hits[0]


def _value(text: str, name: str) -> float:
    return float(_line(text, name).split("=")[1].split()[0])


def _replay(netlist, thresholds, tmp_path, monkeypatch, out: str, err: str):
    """The chain's deck run by a stand-in of checks.indep_ngspice.run_guarded that gives back `out`
    and `err` as ngspice's stdout and stderr (exit status 0)."""
    def run_guarded(cmd, cwd, stdout_path, stderr_path, limit_s, what, on_line=None, error=None, env=None):
        Path(stdout_path).write_text(out)
        Path(stderr_path).write_text(err)
        for line in out.splitlines(keepends=True):
            on_line(line)
        return 0, 0.1

    monkeypatch.setattr(indep_ngspice, "run_guarded", run_guarded)
    return _measure(netlist, thresholds, tmp_path / "w", [0, 1], [ZERO], wall_limit=LIMIT_S)


def test_replayed_output_reads_the_same(two_stage_output, netlist, thresholds, tmp_path, monkeypatch):
    r, out, err = two_stage_output
    (again,) = _replay(netlist, thresholds, tmp_path, monkeypatch, out, err)
    assert again["rise"] == r["rise"] and again["fall"] == r["fall"]
    assert r["rise"]["out_edges"] == ["rise", "fall"] and r["fall"]["out_edges"] == ["fall", "rise"]


def _set(text: str, name: str, value: float) -> str:
    old = _line(text, name)
    return text.replace(old, f"{name} = {value:.10e}", 1)


def _drop(text: str, name: str) -> str:
    return text.replace(_line(text, name) + "\n", "", 1)


@pytest.mark.parametrize("what,change,match", [
    # ngspice's own path measurement 1 % off the crossings: the stage delays do not add up to it
    ("path", lambda o: _set(o, "p0r_path", _value(o, "p0r_path") * 1.01), r"stage delays add up to"),
    ("path, below", lambda o: _set(o, "p0f_path", _value(o, "p0f_path") * 0.99), r"stage delays add up to"),
    # stage 0 (B = 0) falls with the falling input; a rising crossing too is not one clean edge
    ("both ways", lambda o: o.replace(_line(o, "p0f_mf1"), _line(o, "p0f_mf1") + "\np0f_mr1 = 3.0e-10", 1),
     r"c1\) makes a fall edge but also crosses"),
    # stage 1 (B = 1) falls with the rising input
    ("missing crossing", lambda o: _drop(o, "p0r_mf2"), r"point 0: no value p0r_mf2"),
    ("missing slew point", lambda o: _drop(o, "p0f_hr2"), r"point 0: no value p0f_hr2"),
    ("not at a rail before", lambda o: _set(o, "p0r_a1", 0.9), r"c1\) at 0.9 V at the operating point before"),
    ("input the wrong way", lambda o: _set(_set(o, "p0r_a0", 1.8), "p0r_b0", 0.0), r"the input makes a fall edge"),
    ("stopped early", lambda o: _set(o, "p0f_end", _value(o, "p0f_end") * 0.5), r"fall transient stopped at"),
    ("kit delvto", lambda o: _drop(o, "nom7"), r"kit delvto not read for devices \['xs0.x7'\]"),
    ("bin probe", lambda o: _set(o, "le1_3", _value(o, "le0_3") + 2.5e-8), r"bin probe: device xs0.x3"),
    ("probe not read", lambda o: _drop(o, "le0_12"), r"leff of device xs1.x2 .*not read"),
    ("point end", lambda o: o.replace("@@D 0", "@@X 0"), r"point 0 did not run to its end"),
])
def test_doctored_output_is_refused(two_stage_output, netlist, thresholds, tmp_path, monkeypatch, what, change, match):
    _, out, err = two_stage_output
    with pytest.raises(indep_chain.ChainDeckError, match=match):
        _replay(netlist, thresholds, tmp_path, monkeypatch, change(out), err)


def test_doctored_no_such_model_answers_are_refused(two_stage_output, netlist, thresholds, tmp_path, monkeypatch):
    """One 'no such device or model name' answer less (a bin that did exist), and one more."""
    _, out, err = two_stage_output
    lines = err.splitlines(keepends=True)
    k = next(i for i, ln in enumerate(lines) if "no such device or model name xs1.x4:" in ln)
    with pytest.raises(indep_chain.ChainDeckError, match=r"device xs1.x4"):
        _replay(netlist, thresholds, tmp_path, monkeypatch, out, "".join(lines[:k] + lines[k + 1:]))
    with pytest.raises(indep_chain.ChainDeckError, match=r"device xs1.x4: \d+ altermod answers"):
        _replay(netlist, thresholds, tmp_path, monkeypatch, out, "".join(lines[:k + 1] + lines[k:]))


def test_doctored_unsettled_end_raises(two_stage_output, netlist, thresholds, tmp_path, monkeypatch):
    """The last output at mid-rail, or still at its first rail, at the end of the hold (with no run
    again: the runs again are tested on a real deck above): the call raises naming the node."""
    _, out, err = two_stage_output
    monkeypatch.setattr(indep_chain, "RETRIES", 0)
    with pytest.raises(indep_chain.ChainDeckError, match=r"chain\.sp: point 0 .*c2\) at .*\(not at a rail\)"):
        _replay(netlist, thresholds, tmp_path, monkeypatch, _set(out, "p0r_b2", 0.9), err)
    with pytest.raises(indep_chain.ChainDeckError, match=r"chain\.sp: point 0 .*c2\) .*\(it did not change\)"):
        _replay(netlist, thresholds, tmp_path, monkeypatch, _set(out, "p0f_b2", _value(out, "p0f_a2")), err)
