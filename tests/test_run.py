"""The main job of this session (conftest.main_run), checked as a library engineer would: every check
ran, every cell and surface that the run wrote meets its gate, what missed is left out and listed."""
import json
from pathlib import Path

import pytest

from ucurve import spec
from ucurve.liberty import write as libwrite, parse as liberty_parse
from ucurve.signoff import unmet

CORNERS = ("nom125", "sample125")
GATE_CHECKS = ["kit_median", "arc_attributes_nom125", "arc_attributes_sample125", "unseen_liberty_nom125",
               "unseen_liberty_sample125", "centre_liberty_nom125", "centre_liberty_sample125", "leakage_power_nom125",
               "leakage_power_sample125", "capacitance_nom125", "capacitance_sample125", "unseen_surfaces",
               "leak_heldout", "leak_interior", "sta_read", "yosys_map_equiv", "timed_path", "timed_path_user",
               "timed_path_xorb", "nominal_vth", "model_domain", "cell_d_unseen", "cell_p_leak", "optimum_sampling", "optimum_confirm",
               "chain_delay_unseen", "chain_sampling", "chain_confirm", "chain_sta", "chain_power", "history_effect"]


def test_every_check_ran(checks):
    from ucurve.signoff import run as signoff_run
    assert sorted(signoff_run.expected_checks(CORNERS, True, ("kit", "liberty", "surfaces", "optimum", "chain",
                                                               "history", "signoff"))) \
        == sorted(GATE_CHECKS)
    missing = [c for c in GATE_CHECKS if c not in checks["checks"]]
    assert not missing, f"checks that did not run: {missing}"
    for name in GATE_CHECKS:
        c = checks["checks"][name]
        assert not c.get("not_run"), f"{name} did not run: {c.get('not_run')}"
        assert not c.get("not_judged"), f"{name} could not judge: {c.get('not_judged')}"
    assert checks["problems"] == {} and checks["ok"] is True


@pytest.mark.parametrize("name", [c for c in GATE_CHECKS if c not in ("sta_read", "yosys_map_equiv", "timed_path",
                                                                      "timed_path_user", "timed_path_xorb",
                                                                      "unseen_surfaces", "leak_heldout",
                                                                      "leak_interior", "nominal_vth", "model_domain",
                                                                      "cell_d_unseen", "cell_p_leak", "optimum_sampling",
                                                                      "optimum_confirm", "chain_delay_unseen",
                                                                      "chain_sampling", "chain_confirm", "chain_sta",
                                                                      "chain_power", "history_effect")])
def test_written_cells_meet_every_gate(checks, name):
    c = checks["checks"][name]
    assert c["groups"], f"{name} has no groups"
    excluded = set(checks["excluded"])
    bad = [g for g, v in c["groups"].items() if not v["ok"] and g.split()[0] not in excluded]
    assert not bad, f"{name}: written cells miss: {bad}"
    # and whatever missed is left out of the written library
    for g, v in c["groups"].items():
        if not v["ok"]:
            assert g.split()[0] in excluded


def test_every_written_cell_is_in_the_signed_off_corners(main_run, checks):
    """The eight cells of spec.toml [cells] written, the user's six among them, each in both final
    corners unless the run left it out (and so lists it)."""
    s = spec.load()
    want = set(s["cells"]["written"])
    assert {"a21oi_1", "nor3_2", "mux2i_1", "xor2_1", "o2bb2ai_2", "inv_8"} <= want
    for t in CORNERS:
        lib = liberty_parse.read(main_run / "lib" / "final" / libwrite.liberty_name(t))
        names = {spec.short_name(c.name) for c in lib.sub("cell")}
        assert names == want - set(checks["excluded"]), (t, sorted(names))


def test_excluded_cells_are_not_written(main_run, checks):
    for t in CORNERS:
        lib = liberty_parse.read(main_run / "lib" / "final" / libwrite.liberty_name(t))
        names = {spec.short_name(c.name) for c in lib.sub("cell")}
        assert not names & set(checks["excluded"])
        assert spec.load()["cells"]["central"] in names, "the central cell must be in the signed-off corner"


def test_surfaces_written_meet_their_gates(main_run, checks):
    surf = json.loads((main_run / "surfaces.json").read_text())
    us = checks["checks"]["unseen_surfaces"]["groups"]
    for cell, c in surf["cells"].items():
        for key, ents in c["delay"].items():
            for e, f in ents.items():
                g = us[f"{cell} {key} {e}"]
                assert g["ok"] == (not f.get("excluded")), f"{cell} {key} {e}"
                cv = {k: v["cv_worst_over_limit"] for k, v in f["candidates"].items()}
                assert cv[f["chosen"]] == min(cv.values()), f"{cell} {key} {e}: {cv}"
        for st, f in c["leakage"].items():
            # the candidate is chosen on the training points; its held-out figure is judged as it is
            cd = f["candidates"]
            cv = {k: v["cv_score_ln"] for k, v in cd.items()}
            assert cv[f["chosen"]] == min(cv.values()), f"{cell} {st}: {cv}"
            for k, v in cd.items():
                assert len(v["cv_fold_worst_ln"]) == 8 and v["cv_score_ln"] == pytest.approx(
                    sum(v["cv_fold_worst_ln"]) / 8), f"{cell} {st} {k}"
            assert f["heldout_worst_ln"] == cd[f["chosen"]]["heldout_worst_ln"]
            if f["use"]:
                assert f["use"] == f["chosen"] and f["heldout_worst_ln"] <= spec.load()["bounds"]["leak_ln"]
            else:
                assert f["heldout_worst_ln"] > spec.load()["bounds"]["leak_ln"]
            g = checks["checks"]["leak_heldout"]["groups"][f"{cell} {st}"]
            assert g["worst_ln"] == f["heldout_worst_ln"] and g["ok"] == bool(f["use"])


def test_leakage_surfaces_between_levels(main_run, checks):
    """Every leakage state of the run has a leak_interior group (the chosen model at the 200 interior
    shifts); a state whose group misses is marked excluded in surfaces.json (refused by the
    estimate) and stands on the list of unmet figures; a state used (use set and not excluded) is
    within the bound both on the held-out grid points and between the grid's levels."""
    from ucurve.rsm import surfaces
    b = spec.load()["bounds"]["leak_ln"]
    n = spec.load()["unseen"]["leak_interior_shifts_per_cell"]
    surf = surfaces.read(main_run / "surfaces.json")
    li = checks["checks"]["leak_interior"]["groups"]
    want = {f"{cell} {st}" for cell, c in surf["cells"].items() for st in c["leakage"]}
    assert set(li) == want
    rows = {r["item"] for r in unmet.collect(main_run)}
    for cell, c in surf["cells"].items():
        for st, f in c["leakage"].items():
            g = li[f"{cell} {st}"]
            assert "error" not in g, f"{cell} {st}: {g['error']}"
            assert g["chosen"] == f["chosen"] and g["n"] == n, f"{cell} {st}"
            assert g["ok"] == (g["worst_ln"] <= b)
            assert set(g["others"]) == set(f["candidates"]) - {f["chosen"]}
            item = f"leakage surface {cell} {st} between the grid's levels"
            if not g["ok"]:
                assert f.get("excluded", "").startswith("between the grid's levels: "), f"{cell} {st}"
                assert item in rows, f"{cell} {st}"
                est = surfaces.estimate(surf, cell, {"dvth_p": 0.5})
                assert st not in est["leakage"]
            else:
                assert not f.get("excluded") and item not in rows, f"{cell} {st}"
            if f["use"] and not f.get("excluded"):
                assert f["heldout_worst_ln"] <= b and g["worst_ln"] <= b, f"{cell} {st}"


@pytest.mark.parametrize("name", ["sta_read", "yosys_map_equiv", "timed_path", "timed_path_user", "nominal_vth",
                                  "model_domain"])
def test_signoff_tools(checks, name):
    assert checks["checks"][name]["ok"], json.dumps(checks["checks"][name], indent=1)[:3000]


def test_liberty_limits_and_corner_match_the_spec(main_run):
    s = spec.load()
    for t in CORNERS:
        lib = libwrite.read_back(main_run / "lib" / "final" / libwrite.liberty_name(t))
        oc = lib.sub("operating_conditions")
        assert len(oc) == 1
        assert float(oc[0].attr("temperature")) == s["temperature"]["signoff"]
        assert float(oc[0].attr("voltage")) == s["supply"]["vdd"]
        assert not lib.sub("wire_load"), "each corner pairs with no interconnect"
        # max_transition and max_capacitance against the kit's index: tests/test_spec.py
        for c in lib.sub("cell"):
            for lp in c.sub("leakage_power"):
                assert lp.attr("related_pg_pin") == s["supply"]["related_pg_pin"]


def test_report_and_unmet_list(main_run):
    text = (main_run / "report.md").read_text()
    for section in ("## Per-cell gate figures", "## Simulation cost", "## Model domain", "## Delay surfaces", "## Leakage surfaces",
                    "## Kit median", "## unseen_liberty_nom125", "## Table cell centres, nom125",
                    "## Table cell centres, sample125",
                    "## unseen_surfaces", "## Timed path (timed_path)", "## Timed path (timed_path_user)",
                    "## Planted faults", "## Constant-delay leakage extremes",
                    "## The leaky corner of the user's chain", "List of unmet figures"):
        assert section in text, f"report section {section!r} missing"
    assert "leakage between levels" in text and "interior worst" in text
    rows = unmet.collect(main_run)
    later = [r for r in rows if r["kind"] == "not built"]
    assert len(later) == len(spec.load()["later"])


def test_plots_written(main_run):
    """The pictures the main run drew (ucurve.signoff.plots.plot_run, called by `ucurve run`, and by the
    main_run fixture when it makes the run): for every cell with surfaces its grid scatter, its
    contour sheet, its sheet of every surface and its table cell centres, each a PNG."""
    surf = json.loads((main_run / "surfaces.json").read_text())
    assert surf["cells"]
    for cell in surf["cells"]:
        for name in (f"grid_{cell}.png", f"contour_{cell}.png", f"contour_{cell}_all.png", f"centres_{cell}.png"):
            p = main_run / "plots" / name
            assert p.is_file(), f"{p} was not drawn"
            assert p.stat().st_size > 10_000 and p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n", p


def test_model_domain_of_the_run(main_run, checks):
    """The run measured the domain of every device kind of the written cells at both temperatures,
    and the grid and the unseen shifts lie inside the specification's domain."""
    from ucurve.rsm import grid
    from ucurve.sim import shifts
    d = json.loads((main_run / "domain.json").read_text())
    s = spec.load()
    temps = {r["temperature"] for r in d["rows"]}
    assert temps == {s["temperature"]["signoff"], s["temperature"]["kit_compare"]}
    assert {r["kind"] for r in d["rows"]} == {"p", "n"}
    dom = shifts.domain()
    g = json.loads((main_run / f"grid_xor2_1_{s['temperature']['signoff']:g}C.json").read_text())
    assert g["points"] == grid.grid_points()
    unseen = json.loads((Path(__file__).parent / "cases" / "unseen_shifts.json").read_text())["shifts"]
    for p in g["points"] + unseen:
        for a, v in p.items():
            assert dom[a][0] <= v <= dom[a][1], (a, v)
    rows = [r for r in unmet.collect(main_run) if r["kind"] == "outside the model domain"]
    assert [r["item"].split("(")[1].split(")")[0] for r in rows] == ["dl_p"]
    assert "measured by this run" in rows[0]["reason"]


def test_constant_delay_extremes_of_the_run(main_run, checks):
    """Every cell's constant-delay leakage extremes are solved (optimum.json), each problem's least and
    greatest against the dense sampling (optimum_sampling, met: a miss fails the run), and confirmed by
    ngspice on both paths (optimum_confirm judged every point of xor2_1 and nor3_2, at least, on every
    run); a point is reported only where it is confirmed and its cell's surfaces are used; the plot
    of each solved cell is drawn."""
    from ucurve.rsm import optimum
    d = json.loads((main_run / "optimum.json").read_text())
    surf = json.loads((main_run / "surfaces.json").read_text())
    assert set(d["cells"]) == set(surf["cells"])
    samp = checks["checks"]["optimum_sampling"]
    assert samp["ok"] and not samp.get("not_judged")
    conf = checks["checks"]["optimum_confirm"]
    assert not conf.get("not_run")
    for cell in ("xor2_1", "nor3_2"):
        for pr in optimum.PROBLEMS:
            for sense in optimum.SENSES:
                g = conf["groups"][f"{cell} {pr} {sense}"]
                assert "error" not in g and g["n"] == 4, g
    for cell, sol in d["cells"].items():
        assert "error" not in sol, sol
        for pr in optimum.PROBLEMS:
            for sense in optimum.SENSES:
                x = sol["problems"][pr][sense]
                g = conf["groups"].get(f"{cell} {pr} {sense}", {})
                if x["reported"]:
                    assert g.get("ok") is True and not x["not_reported"]
                    assert set(x["ngspice"]) == {"product", "independent"}
                else:
                    assert x["not_reported"]
        p = main_run / "plots" / f"optimum_{cell}.png"
        assert p.is_file() and p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_leaky_chain_corner_of_the_run(main_run, checks):
    """The chain stage ran on every run: the chain's path delay surfaces judged at the unseen shifts,
    the least and greatest against the sampling (chain_sampling, met: a miss fails the run), both
    corners written and timed by OpenSTA, the chain's leakage read by OpenSTA on the nominal and both
    corners with the input at 0 and 1 (chain_power, met), and both points confirmed by ngspice on
    both paths; a point is reported only where nothing of the stage missed for it, else it stands on
    the list of unmet figures."""
    from ucurve.signoff import check_chain_corner as ccc
    d = json.loads((main_run / "chain_corner.json").read_text())
    ch = checks["checks"]
    for name in ccc.STAGE_CHECKS:
        assert not ch[name].get("not_run"), (name, ch[name].get("not_run"))
    assert ch["chain_sampling"]["ok"] and ch["chain_power"]["ok"]
    assert sorted(ch["chain_delay_unseen"]["groups"]) == ["chain fall", "chain mean", "chain rise"]
    assert sorted(ch["chain_confirm"]["groups"]) == ["chain greatest", "chain least"]
    assert all(g["n"] == 6 for g in ch["chain_confirm"]["groups"].values())
    assert sorted(ch["chain_sta"]["groups"]) == sorted(f"chain {s} {e}" for s in ("least", "greatest") for e in ("rise", "fall"))
    assert sorted(ch["chain_power"]["groups"]) == sorted(f"{c} in={v}" for c in ("nom125", "chain_least125", "chain_greatest125")
                                                         for v in (0, 1))
    for sense, tag in ccc.TAGS.items():
        lib = main_run / "lib" / f"ucurve_{tag}.lib"
        assert lib.is_file()
        assert d["commands"][sense].startswith("ucurve liberty --shift ")
    assert d["solution"]["least"]["ln_ratio"] < 0 < d["solution"]["greatest"]["ln_ratio"]
    surf = json.loads((main_run / "surfaces.json").read_text())
    rows = {r["item"]: r for r in unmet.collect(main_run)}
    for sense, tag in ccc.TAGS.items():
        why = ccc.not_reported(d, ch, sense, surf)
        item = f"the chain's {sense}-leakage corner ({tag})"
        assert (item in rows) == bool(why), (item, why)


def test_history_effect_measured_and_listed(main_run, checks):
    """The history stage measured every arc of every written cell at the five points, and each
    cell, arc and entry beyond the unseen-point limit stands on the list as a stated limitation."""
    from ucurve.kit import cells as cellmod
    from ucurve.signoff import check_history
    h = json.loads((main_run / "history.json").read_text())
    for cell in spec.load()["cells"]["written"]:
        c = cellmod.load_cell(cell)
        assert sorted(h["cells"][cell]["arcs"]) == sorted(a.key for a in c.arcs)
        assert all(len(rows) == check_history.N_POINTS for rows in h["cells"][cell]["arcs"].values())
    over = {g for g, v in checks["checks"][check_history.CHECK]["groups"].items() if not v["ok"]}
    rows = {r["item"] for r in unmet.collect(main_run) if r["kind"] == "stated limitation"}
    assert rows == {f"history effect of {g} (the table holds the DC start)" for g in over}
