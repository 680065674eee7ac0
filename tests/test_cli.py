"""The command line: a clear error on bad input, nothing written; the estimate from a surfaces file."""
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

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
