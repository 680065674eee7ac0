"""A hung ngspice must not hang the run: the wall-clock and output guards of every runner.

The three runners of an ngspice process: the product's ucurve.sim.spice.run_deck, the independent
path's checks.indep_ngspice.run_points (checks.indep_ngspice.run_guarded) and checks.indep_cap._run.
Each is given a deck that never ends, once silent and once printing without end, with a small
limit: it must raise within a few seconds, naming the deck, and the process must be gone (its pid
reaped: no ngspice left behind).  A short deck still runs through each.  These decks load no kit: they take well under
a second when they end.
"""
from __future__ import annotations

import copy
import math
import os
import re
import subprocess
import time
import types
from pathlib import Path

import pytest

import ucurve.spec
from checks import indep_cap, indep_ngspice
from checks.indep_deck import IndepError
from ucurve import spec
from ucurve.sim import spice

S = spec.load()
LIMIT_S = 2.0
SLACK_S = 8.0          # start, kill and reap: well under this

BODY = "* deck of tests/sim/test_hang.py\nr1 a 0 1k\nv1 a 0 dc 1\n"
SILENT = "while 1\nend\n"
PRINTING = "while 1\necho tick\nend\n"
SHORT = "op\nlet x = 1.5\nprint x\n"


@pytest.fixture
def pids(monkeypatch):
    """The pid of every process the runners start in the test (subprocess.Popen recorded)."""
    got: list = []
    real = subprocess.Popen

    class Recording(real):
        def __init__(self, *a, **k):
            super().__init__(*a, **k)
            got.append(self.pid)

    monkeypatch.setattr(subprocess, "Popen", Recording)
    return got


def gone(pid: int) -> bool:
    """True when no process (not even a zombie) has this pid any more."""
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return True
    return False


def spec_with(monkeypatch, **sim) -> None:
    s = copy.deepcopy(S)
    for k, v in sim.items():
        if v is None:
            s["sim"].pop(k, None)
        else:
            s["sim"][k] = v
    monkeypatch.setattr(ucurve.spec, "load", lambda *a, **k: s)


# the three runners, each on one deck: (control text) -> what it returns; `limit` its wall limit

def via_run_deck(tmp: Path, ctrl: str, limit):
    deck = tmp / "deck.sp"
    deck.write_text(BODY + ".control\necho @@P 0\n" + ctrl + "quit\n.endc\n.end\n")
    vals, _, _, _ = spice.run_deck(deck, 1, expect=("x",), limit_s=limit)
    return vals[0]["x"], deck


def via_indep_ngspice(tmp: Path, ctrl: str, limit):
    circ = types.SimpleNamespace(prologue=lambda: "", devs=[], error=IndepError)
    run = indep_ngspice.run_points(circ, tmp, "hang", BODY, [(0, ctrl)], "test_hang", {}, limit)
    return run.blocks[0]["x"], tmp / "hang.sp"


def via_indep_cap(tmp: Path, ctrl: str, limit, monkeypatch=None):
    text = BODY + ".control\necho @@P 0\n" + ctrl + "echo @@D 0\nquit\n.endc\n.end\n"
    monkeypatch.setattr(indep_cap, "_deck", lambda ctx, pts, todo, holds: (text, {}, {}))
    run = indep_cap._run({"devs": []}, tmp, "hang", [], [], [], limit)
    return run["blocks"][0]["x"], tmp / "hang.sp"


RUNNERS = {
    "run_deck": (via_run_deck, spice.SpiceError),
    "indep_ngspice": (via_indep_ngspice, IndepError),
    "indep_cap": (via_indep_cap, indep_cap.PinCapError),
}


def call(name, tmp, ctrl, limit, monkeypatch):
    fn, _ = RUNNERS[name]
    if name == "indep_cap":
        return fn(tmp, ctrl, limit, monkeypatch)
    return fn(tmp, ctrl, limit)


@pytest.mark.parametrize("name", list(RUNNERS))
@pytest.mark.parametrize("ctrl", [SILENT, PRINTING], ids=["silent", "printing"])
def test_a_deck_that_never_ends_fails_and_is_killed(name, ctrl, tmp_path, monkeypatch, pids):
    _, err = RUNNERS[name]
    t0 = time.monotonic()
    with pytest.raises(err) as e:
        call(name, tmp_path, ctrl, LIMIT_S, monkeypatch)
    took = time.monotonic() - t0
    msg = str(e.value)
    assert str(tmp_path) in msg and ".sp" in msg, msg                       # names the deck
    assert f"wall-clock limit of {LIMIT_S:g} s" in msg, msg
    assert LIMIT_S <= took < LIMIT_S + SLACK_S, took
    assert len(pids) == 1, pids
    assert gone(pids[0]), f"ngspice {pids[0]} still there after {name} raised"


@pytest.mark.parametrize("name", list(RUNNERS))
def test_a_short_deck_still_runs(name, tmp_path, monkeypatch, pids):
    x, deck = call(name, tmp_path, SHORT, LIMIT_S, monkeypatch)
    assert x == 1.5
    assert len(pids) == 1 and gone(pids[0])


@pytest.mark.parametrize("name", list(RUNNERS))
def test_endless_output_is_cut(name, tmp_path, monkeypatch, pids):
    """The output guard: a deck printing without end, a wall limit far away and an output limit of
    0.05 MiB (spec [sim] deck_output_limit_mib on a copy of the specification)."""
    spec_with(monkeypatch, deck_output_limit_mib=0.05)
    _, err = RUNNERS[name]
    t0 = time.monotonic()
    with pytest.raises(err, match=r"printed more than 0\.05 MiB") as e:
        call(name, tmp_path, PRINTING, 600.0, monkeypatch)
    assert time.monotonic() - t0 < 60.0
    assert str(tmp_path) in str(e.value)
    assert len(pids) == 1 and gone(pids[0])


@pytest.mark.parametrize("name", list(RUNNERS))
def test_default_limit_is_the_spec(name, tmp_path, monkeypatch, pids):
    """No limit passed: the specification's [sim] deck_wall_limit_s is in force (set to 2 s on a
    copy of the specification, the silent deck stops at it)."""
    spec_with(monkeypatch, deck_wall_limit_s=LIMIT_S)
    _, err = RUNNERS[name]
    t0 = time.monotonic()
    with pytest.raises(err, match=rf"wall-clock limit of {LIMIT_S:g} s \(spec \[sim\] deck_wall_limit_s\)"):
        call(name, tmp_path, SILENT, None, monkeypatch)
    assert time.monotonic() - t0 < LIMIT_S + SLACK_S
    assert gone(pids[0])


def test_spec_limits_are_positive_finite():
    sim = S["sim"]
    for key in ("deck_wall_limit_s", "deck_output_limit_mib"):
        v = sim[key]
        assert isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0, (key, v)
    assert indep_ngspice.wall_limit_s() == float(sim["deck_wall_limit_s"])
    assert spice.deck_limits() == (float(sim["deck_wall_limit_s"]), int(sim["deck_output_limit_mib"] * 2 ** 20))
    assert indep_ngspice.output_limit_bytes() == int(sim["deck_output_limit_mib"] * 2 ** 20)
    # generous against the longest single ngspice process measured (121 s; its whole job 358 s)
    assert sim["deck_wall_limit_s"] >= 4 * 358


@pytest.mark.parametrize("key", ["deck_wall_limit_s", "deck_output_limit_mib"])
@pytest.mark.parametrize("bad", [None, 0, -5, float("nan"), float("inf"), "1800", True])
def test_a_bad_spec_limit_is_refused(key, bad, tmp_path, monkeypatch, pids):
    spec_with(monkeypatch, **{key: bad})
    with pytest.raises(spice.SpiceError, match=key):
        via_run_deck(tmp_path, SHORT, None)
    with pytest.raises(IndepError, match=key if bad is None or key != "deck_wall_limit_s" else "wall-clock guard"):
        via_indep_ngspice(tmp_path, SHORT, None)
    assert pids == [], "a deck ran although its limit was refused"


@pytest.mark.parametrize("bad", [0, -1.0, float("nan"), float("inf")])
def test_a_bad_limit_argument_is_refused(bad, tmp_path, monkeypatch, pids):
    with pytest.raises(spice.SpiceError, match="wall-clock limit"):
        via_run_deck(tmp_path, SHORT, bad)
    with pytest.raises(IndepError, match="wall-clock guard"):
        via_indep_ngspice(tmp_path, SHORT, bad)
    with pytest.raises(indep_cap.PinCapError, match="wall-clock guard"):
        via_indep_cap(tmp_path, SHORT, bad, monkeypatch)
    assert pids == []


# the limits by count that ngspice has in force in the project's decks (ucurve specification,
# "Simulator limits")
ITERATION_LIMITS = {"itl1 (DC iterations)": 100, "itl2 (DC transfer curve iterations)": 50,
                    "itl4 (transient iterations)": 10, "gminsteps": 1, "srcsteps": 1}


@pytest.mark.parametrize("spiceinit", [None, indep_ngspice.SPICEINIT], ids=["product", "checks"])
def test_iteration_limits_in_force(spiceinit, tmp_path):
    """ngspice's own listing of the options in force (its `option` command), in a deck run as the
    product runs its decks (no .spiceinit) and as checks/ runs them (its .spiceinit)."""
    if spiceinit:
        (tmp_path / ".spiceinit").write_text(spiceinit)
    (tmp_path / "o.sp").write_text(BODY + ".control\nop\noption\nquit\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", "o.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60).stdout
    for label, want in ITERATION_LIMITS.items():
        m = re.findall(rf"^\s*{re.escape(label)}\s*=\s*(\S+)\s*$", out, re.M)
        assert len(m) == 1, f"{label} not listed once by ngspice's option command:\n{out[-1500:]}"
        assert float(m[0]) == want, (label, m[0])
