"""The command line: a clear error on bad input, nothing written; the estimate from a surfaces file;
a help line for every option, the version, and what `ucurve liberty` says before it simulates."""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import ucurve
from ucurve import cli, spec
from ucurve.rsm import fit as rsm
from ucurve.sim import shifts

ROOT = Path(__file__).resolve().parent.parent


def run(*args, cwd=None, timeout=120):
    """The command line in a subprocess; the time limit only keeps a hung run from hanging the test."""
    return subprocess.run([sys.executable, "-m", "ucurve.cli", *args], capture_output=True, text=True,
                          cwd=cwd or ROOT, timeout=timeout)


@pytest.mark.parametrize("shift,msg", [("dvth_x=1", "unknown shift axes"), ("dvth_p=abc", "not a number"),
                                       ("dvth_p", "not axis=value"), ("dvth_p=20", "outside the model domain"),
                                       ("dl_p=-1", "outside the model domain")])
def test_bad_shift(shift, msg, tmp_path):
    r = run("estimate", "--surfaces", str(tmp_path / "none.json"), "--cell", "xor2_1", "--shift", shift)
    assert r.returncode == 2 and msg in r.stderr


def test_wrong_kit_and_unknown_cell(tmp_path):
    with pytest.raises(spec.SpecError, match="nokit"):
        cli.parse_cells("nokit__xor2_1")
    with pytest.raises(ValueError, match="unknown cell"):
        cli.parse_cells("xor9_9")
    r = run("liberty", "--shift", "dvth_p=1", "--cells", "nokit__xor2_1", "--run-dir", str(tmp_path / "r"))
    assert r.returncode == 2 and "nokit" in r.stderr
    assert not (tmp_path / "r").exists() or not any((tmp_path / "r").iterdir())


def test_missing_surfaces_file(tmp_path):
    r = run("estimate", "--surfaces", str(tmp_path / "none.json"), "--cell", "xor2_1", "--shift", "dvth_p=1")
    assert r.returncode == 2 and "no surfaces file" in r.stderr


def _synthetic_surfaces():
    """A surfaces file with made-up coefficients (this project's own test input): delay change
    = 0.1 * dVthP [ns/V], leakage part ln ratio = -20 * dVthP."""
    sig = shifts.Sigmas(0.9, 0.65)
    names = rsm.term_names(rsm.VAR_NAMES["delay"])
    coef = [0.0] * len(names)
    coef[1] = 0.1
    lcoef = [0.0] * len(names)
    lcoef[1] = -20.0
    part = {"name": "X0.channel", "mode": "ln", "terms": "eq1", "p0": 1e-10, "floor": 1e-19, "coef": lcoef}
    def dsurf(**kw):
        return {"nominal_ns": 0.1, "chosen": "difference",
                "candidates": {"difference": {"response": "difference", "criterion": "least_squares", "coef": coef,
                                              "adj_r2": 1.0, "cv_worst_over_limit": 0.0},
                               "ln_ratio": {"response": "ln_ratio", "criterion": "least_squares",
                                            "coef": [0.0] * len(names), "adj_r2": 1.0, "cv_worst_over_limit": 1.0}},
                **kw}

    def lsurf(chosen, use, held):
        return {"nominal_W": 1e-10, "chosen": chosen, "use": use, "heldout_worst_ln": held,
                "candidates": {"paper": {"model": "paper", "criterion": "least_squares", "terms": "eq1", "coef": lcoef,
                                         "cv_score_ln": 0.3, "cv_worst_ln": 0.3, "heldout_worst_ln": held},
                               "parts": {"model": "parts", "criterion": "least_squares", "terms": "eq1", "parts": [part],
                                         "cv_score_ln": 0.2, "cv_worst_ln": 0.2, "heldout_worst_ln": held}}}
    cell = {"ref_slew_ns": 0.05, "ref_load_pf": 0.003,
            "delay": {"A->Y": {"cell_rise": dsurf(),
                               "cell_fall": dsurf(excluded="unseen shifts worst 9.00 ps (9.0 %)")}},
            "leakage": {"!A": lsurf("parts", "parts", 0.0), "A": lsurf("paper", None, 0.5)}}
    return {"format": "ucurve surfaces 3", "variables": rsm.VAR_NAMES,
            "sigmas": {"vth_p": sig.vth_p, "vth_n": sig.vth_n, "vth_frac": sig.vth_frac, "l_frac": sig.l_frac},
            "drawn_l_um": 0.15, "run": {}, "cells": {"inv_8": cell}}


def test_estimate_uses_written_surfaces_and_names_left_out_ones(tmp_path):
    p = tmp_path / "surfaces.json"
    p.write_text(json.dumps(_synthetic_surfaces()))
    r = run("estimate", "--surfaces", str(p), "--cell", "inv_8", "--shift", "dvth_p=3")
    assert r.returncode == 0, r.stderr
    est = json.loads(r.stdout)
    dv = 0.42 * 0.9                         # +3 sigma of |Vth| of the PMOS
    assert est["delay"]["A->Y"]["cell_rise"] == pytest.approx(0.1 + 0.1 * dv)
    assert "cell_fall" not in est["delay"]["A->Y"]
    assert any("cell_fall" in x for x in est["excluded"])
    assert est["leakage"]["!A"] == pytest.approx(1e-10 * math.exp(-20 * dv))
    assert "A" not in est["leakage"] and any("leakage A" in x for x in est["excluded"])
    r = run("estimate", "--surfaces", str(p), "--cell", "xor2_1", "--shift", "dvth_p=1")
    assert r.returncode == 2 and "no surfaces for xor2_1" in r.stderr


def test_estimate_refuses_a_state_left_out_between_the_grids_levels(tmp_path):
    """A leakage state whose chosen model is used on the held-out points (use set) but that the
    sign-off marked excluded (it misses between the grid's levels, check leak_interior): the
    estimate leaves it out of "leakage", lists it under "excluded" by name with the reason, and says
    so on stderr; the other state (used here) is estimated as before."""
    surf = _synthetic_surfaces()
    leak = surf["cells"]["inv_8"]["leakage"]
    why = ("between the grid's levels: the parts model (chosen on the training points) is 0.217 ln off at "
           "{'dvth_p': -2.41, 'dvth_n': 0.37, 'dl_p': 2.83, 'dl_n': -1.12}, the worst of the 200 interior shifts")
    leak["!A"]["excluded"] = why
    leak["A"].update(use="paper", heldout_worst_ln=0.0)
    assert leak["!A"]["use"] == "parts"
    p = tmp_path / "surfaces.json"
    p.write_text(json.dumps(surf))
    r = run("estimate", "--surfaces", str(p), "--cell", "inv_8", "--shift", "dvth_p=3")
    assert r.returncode == 0, r.stderr
    est = json.loads(r.stdout)
    dv = 0.42 * 0.9
    assert list(est["leakage"]) == ["A"] and est["leakage"]["A"] == pytest.approx(1e-10 * math.exp(-20 * dv))
    assert f"leakage !A: {why}" in est["excluded"]
    err = r.stderr.splitlines()
    assert f"ucurve: estimate refuses inv_8 leakage !A: {why}" in err
    # the excluded delay surface is refused on stderr too, one line per excluded surface
    assert any(x.startswith("ucurve: estimate refuses inv_8 A->Y cell_fall: ") for x in err)
    assert not any("leakage A:" in x for x in err)
    assert len(err) == len(est["excluded"]) == 2


def test_estimate_refuses_a_surfaces_file_of_the_previous_format(tmp_path):
    """A surfaces file of format "ucurve surfaces 2" (parts without their terms) is refused, not read."""
    surf = _synthetic_surfaces()
    surf["format"] = "ucurve surfaces 2"
    p = tmp_path / "surfaces.json"
    p.write_text(json.dumps(surf))
    r = run("estimate", "--surfaces", str(p), "--cell", "inv_8", "--shift", "dvth_p=3")
    assert r.returncode == 2 and "not a ucurve surfaces file" in r.stderr and not r.stdout


def test_run_command_writes_corners(tmp_path):
    """`ucurve run` as the README gives it, on one cell without the grid and the checks."""
    from ucurve.liberty import parse as liberty_parse
    d = tmp_path / "run"
    # nominal |Vth|, extraction, the model-domain sweep and three corners of one cell: minutes on 2 cores
    r = run("run", "--cells", "buf_1", "--no-grid", "--no-checks", "--run-dir", str(d), timeout=1200)
    assert r.returncode == 0, r.stderr[-2000:]
    for tag in ("nom125", "sample125", "nom25"):
        lib = liberty_parse.read(d / "lib" / f"ucurve_{tag}.lib")
        assert [c.name for c in lib.sub("cell")] == ["sky130_fd_sc_hd__buf_1"]
    stats = json.loads((d / "stats.json").read_text())
    assert stats["cells"] == ["buf_1"] and "grid" not in stats
    # the main command runs the full job: the 125 C tables hold every point of the 13-point index
    assert stats["sample"] is None
    ch = json.loads((d / "char_nom125.json").read_text())["cells"]["sky130_fd_sc_hd__buf_1"]
    assert ch["index_positions"] is None and ch["index_1"] == ch["index_full_1"] and len(ch["index_1"]) == 13
    dom = json.loads((d / "domain.json").read_text())
    assert {r["kind"] for r in dom["rows"]} == {"p", "n"} and all(r["cell"] == "buf_1" for r in dom["rows"])


def test_run_refuses_an_unknown_sample(tmp_path):
    r = run("run", "--sample", "nokit", "--run-dir", str(tmp_path / "r"))
    assert r.returncode == 2 and "invalid choice" in r.stderr
    assert not (tmp_path / "r").exists()


# --- the command line a user meets: help lines, --version, the opening line of `ucurve liberty` ---

def _commands(ap: argparse.ArgumentParser) -> argparse.Action:
    """The parser's subcommands (its one subparsers action; .choices is {name: parser}), read from
    the parser itself."""
    subs = [a for a in ap._actions if isinstance(a, argparse._SubParsersAction)]
    assert len(subs) == 1
    return subs[0]


def _help_text(p: argparse.ArgumentParser, act: argparse.Action) -> str:
    """An action's help as `--help` prints it (with %(default)s and the like filled in)."""
    return p._get_formatter()._expand_help(act)


def test_every_option_of_every_command_has_a_help_line():
    """Every option of the top level and of every subcommand (found by walking the parser, not
    listed here) has a help text; an option that takes a value and may be left out says its default."""
    ap = cli.build_parser()
    sub = _commands(ap)
    assert sub.choices, "the parser has no subcommands"
    # every subcommand has its line in `ucurve --help`
    assert {a.dest for a in sub._choices_actions} == set(sub.choices)
    assert all(a.help for a in sub._choices_actions)
    seen = 0
    for name, p in [("ucurve", ap)] + [(f"ucurve {n}", q) for n, q in sub.choices.items()]:
        for act in p._actions:
            what = f"{name} {'/'.join(act.option_strings) or act.dest}"
            assert act.help and act.help is not argparse.SUPPRESS and act.help.strip(), f"{what}: no help"
            text = _help_text(p, act)
            if act.option_strings and act.nargs != 0 and not act.required:
                if act.default not in (None, argparse.SUPPRESS):
                    assert f"(default: {act.default})" in text, f"{what}: the default {act.default} is not shown"
                else:
                    assert "default:" in text, f"{what}: the help does not say what leaving it out does"
            seen += 1
    assert seen > 2 * len(sub.choices)


def test_help_lines_are_what_each_command_prints():
    """`ucurve <command> --help`, as a user runs it, prints each option's help."""
    ap = cli.build_parser()
    squeeze = lambda s: "".join(s.split())       # the formatter wraps lines (and breaks at hyphens)
    for name, p in [(None, ap)] + list(_commands(ap).choices.items()):
        r = run(*([name] if name else []), "--help")
        assert r.returncode == 0 and not r.stderr, (name, r.stderr)
        for act in p._actions:
            assert squeeze(_help_text(p, act)) in squeeze(r.stdout), (name, act.option_strings)


def test_shift_help_gives_the_sigma_units_and_the_model_domain():
    """The --shift help of liberty and estimate states the sigma units and the domain as the
    specification holds them (spec.toml [grid], [domain])."""
    ap = cli.build_parser()
    g = spec.load()["grid"]
    dom = shifts.domain()
    # the values that README.md ("Other commands") and docs/SPEC.md state in words
    assert dom["dl_p"][0] == 0.0 and g["vth_3sigma_frac"] == 0.42 and g["l_3sigma_frac"] == 0.12
    assert all(lo >= -3.0 and hi <= 3.0 for lo, hi in dom.values())
    for name in ("liberty", "estimate"):
        p = _commands(ap).choices[name]
        act = next(a for a in p._actions if "--shift" in a.option_strings)
        text = " ".join(_help_text(p, act).split())
        assert "sigma units" in text and "change of |Vth|" in text and "positive = higher threshold" in text
        assert f"3 sigma = {g['vth_3sigma_frac'] * 100:g} % of the device type's nominal |Vth|" in text
        assert f"3 sigma = {g['l_3sigma_frac'] * 100:g} % of the device's drawn length" in text
        for a, (lo, hi) in dom.items():
            assert f"{a} {lo:g} to {hi:g}" in text


def test_version_names_the_version_and_the_commit():
    r = run("--version")
    assert r.returncode == 0 and not r.stderr
    line = r.stdout.strip()
    assert re.fullmatch(rf"ucurve {re.escape(ucurve.__version__)}, "
                        r"(commit [0-9a-f]{4,40}( with uncommitted changes)?|commit unknown \(.+\))", line), line
    if (ROOT / ".git").exists() and shutil.which("git"):
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True).stdout.strip()
        assert line.startswith(f"ucurve {ucurve.__version__}, commit {head}")
    # the version is the package's (pyproject.toml)
    with open(ROOT / "pyproject.toml", "rb") as f:
        assert tomllib.load(f)["project"]["version"] == ucurve.__version__


def test_version_says_commit_unknown_without_git_or_a_checkout(tmp_path):
    assert cli.source_commit(tmp_path) == f"commit unknown ({tmp_path} is not a git checkout: no .git there)"
    # git not on the PATH: the command still prints its version and exits 0
    env = dict(os.environ, PATH=str(tmp_path / "no_bin"))
    r = subprocess.run([sys.executable, "-m", "ucurve.cli", "--version"], capture_output=True, text=True,
                       cwd=ROOT, env=env, timeout=120)
    assert r.returncode == 0 and not r.stderr
    assert r.stdout.startswith(f"ucurve {ucurve.__version__}, commit unknown (")
    if (ROOT / ".git").exists():
        assert r.stdout.strip() == f"ucurve {ucurve.__version__}, commit unknown (git is not on PATH)"


def test_liberty_says_what_it_runs_before_the_first_ngspice_run(tmp_path, monkeypatch, capsys):
    """`ucurve liberty` names the cells, the ngspice steps and the corner's points on stderr before
    anything is simulated.  The first simulation step is replaced by one that stops the command (and
    ngspice itself by one that fails), so that this test runs no ngspice."""
    from ucurve import pipeline
    from ucurve.kit import cells as cellmod
    from ucurve.sim import charz, spice

    class Stop(Exception):
        pass

    def stop(*a, **k):
        raise Stop

    monkeypatch.setattr(pipeline, "nominal_vth", stop)
    monkeypatch.setattr(spice, "run_deck", stop)
    with pytest.raises(Stop):
        cli.main(["liberty", "--shift", "dvth_p=1,dl_n=-1", "--run-dir", str(tmp_path / "r")])
    out, err = capsys.readouterr()
    assert out == ""
    s = spec.load()
    written = list(s["cells"]["written"])
    lines = err.splitlines()
    assert lines[0].startswith(f"ucurve liberty: re-simulates with ngspice each of the {len(written)} cells "
                               f"it writes ({', '.join(written)}) at {s['temperature']['signoff']:g} C and "
                               f"the shift dvth_p=1,dvth_n=0,dl_p=0,dl_n=-1 (sigma units)")
    assert "this can take minutes" in lines[0]
    # the corner's points as charz.characterize makes them: every arc at the refined index, a state each
    refine = s["liberty"]["index_refine_signoff"]
    n = 0
    for c in written:
        cl = cellmod.load_cell(c)
        n += len(cl.arcs) * len(charz.refine_index(cl.index_1, refine)) * len(charz.refine_index(cl.index_2, refine))
        n += len(cl.states())
    assert f"{n} points in all" in err
    nc = sum(len(cellmod.load_cell(c).arcs) * (len(charz.refine_index(cellmod.load_cell(c).index_1, refine)) - 1)
             * (len(charz.refine_index(cellmod.load_cell(c).index_2, refine)) - 1) for c in written)
    assert f"the centre of every table cell of every arc ({nc} points)" in err
    assert f"({2 * len(pipeline.vth_temperatures())} DC sweeps)" in err
    assert 'Progress lines "<step>: <done>/<total> points, <seconds> s" follow on stderr' in err


def test_progress_lines_go_to_stderr_as_the_opening_line_says(capsys):
    """The characterisation's progress (ucurve.sim.spice.Progress, made by run_jobs without a
    stream) prints to sys.stderr as it is when it prints, in the form the opening line gives."""
    from ucurve.sim import spice
    p = spice.Progress("corner shift", 3, every=3600.0)
    for _ in range(3):
        p.tick()
    out, err = capsys.readouterr()
    assert out == ""
    assert [re.sub(r"\d+ s$", "N s", x) for x in err.splitlines()] == \
        ["  corner shift: 1/3 points, N s", "  corner shift: 3/3 points, N s"]


def test_known_cells_are_read_as_before():
    lib = spec.load()["process"]["library"]
    assert cli.parse_cells(None) is None and cli.parse_cells("") is None
    assert cli.parse_cells(f"xor2_1, {lib}__inv_8,buf_1") == ["xor2_1", "inv_8", "buf_1"]
    assert cli.known_cells() == sorted(set(spec.load()["cells"]["written"]) | set(spec.load()["cells"]["later"]))


_LIB = spec.load()["process"]["library"]


@pytest.mark.parametrize("cell", ["nokit", f"{_LIB}__nokit", "nokit__inv_1", "xor2_1,nokit"])
@pytest.mark.parametrize("command", [("liberty", "--shift", "dvth_p=1"), ("run",), ("kitcompare",)])
def test_a_cell_that_is_not_known_is_refused_with_the_known_cells(cell, command, tmp_path):
    d = tmp_path / "r"
    r = run(*command, "--cells", cell, "--run-dir", str(d))
    assert r.returncode == 2 and not r.stdout
    assert "Traceback" not in r.stderr
    err = r.stderr.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("ucurve: error: ")
    bad = cell.split(",")[-1]
    assert f"cell {bad!r}" in err[0]
    assert "the cells it knows: " + ", ".join(cli.known_cells()) in err[0]
    assert "re-simulates" not in r.stderr           # refused before the opening line of liberty
    assert not d.exists()


@pytest.mark.parametrize("command", [["run"], ["plot"]])
def test_run_and_plot_reach_the_pictures(command, tmp_path, monkeypatch):
    """`ucurve run` (after its checks) and `ucurve plot` draw the pictures on the workers of
    ucurve.sim.spice.workers().  The full job of cef8c13 stopped there with an UnboundLocalError: a
    local import of the spice module in another branch of cli.main left the name unbound here.  The
    stages are replaced by stubs that record their calls (no ngspice runs)."""
    from ucurve import pipeline
    from ucurve.signoff import plots, run as signoff_run
    from ucurve.sim import spice
    calls = []
    monkeypatch.setattr(pipeline, "run", lambda *a, **k: calls.append("pipeline"))
    monkeypatch.setattr(signoff_run, "run_all", lambda *a, **k: calls.append("checks") or {"ok": True, "report_text": "r"})
    monkeypatch.setattr(plots, "plot_run", lambda d, workers=1: calls.append(("plots", workers)) or [])
    assert cli.main(command + ["--run-dir", str(tmp_path / "run")]) == 0
    assert ("plots", spice.workers()) in calls
    assert calls == (["pipeline", "checks"] if command == ["run"] else []) + [("plots", spice.workers())]
