"""The run's pictures (ucurve.signoff.plots) from a tiny run folder made here: a surfaces file with made-up
coefficients (format "ucurve surfaces 3") and small grid files.  No ngspice run."""
import itertools
import json
import math

import numpy as np
import pytest

from ucurve.rsm import fit as rsm, surfaces
from ucurve.signoff import plots
from ucurve.sim import shifts

PNG = b"\x89PNG\r\n\x1a\n"
SIG = shifts.Sigmas(0.9, 0.65)
NAMES = rsm.term_names(rsm.VAR_NAMES["delay"])   # 1, x1..x4, then the products x_i*x_j (i <= j)


def _coef(**terms):
    c = [0.0] * len(NAMES)
    for k, v in terms.items():
        c[NAMES.index(k.replace("__", "*"))] = v
    return c


# made-up surfaces: a delay difference (ns) zero at the nominal shift (x3 = x4 = 1 there) ...
DELAY = _coef(**{"1": -0.45, "dVthP": 0.1, "dVthN": 0.12, "LP1/LP0": 0.2, "LN1/LN0": 0.15,
                 "dVthP__dVthP": 0.05, "LP1/LP0__LP1/LP0": 0.1})
# ... and ln(leakage ratio) quadratics, zero at the nominal shift (x3 = x4 = 0 there)
LEAK = _coef(dVthP=-20.0, dVthN=-25.0, **{"LP1/LP0": -3.0, "LN1/LN0": -4.0, "dVthP__dVthP": 10.0})
LEAK2 = _coef(dVthP=-12.0, dVthN=-30.0, **{"LP1/LP0": -5.0, "LN1/LN0": -2.0})


def _delay_surface(nominal, excluded=None):
    f = {"nominal_ns": nominal, "chosen": "difference",
         "candidates": {"difference": {"response": "difference", "criterion": "least_squares", "coef": DELAY,
                                       "adj_r2": 1.0},
                        "ln_ratio": {"response": "ln_ratio", "criterion": "least_squares",
                                     "coef": [0.0] * len(NAMES), "adj_r2": 0.5}}}
    if excluded:
        f["excluded"] = excluded
    return f


def _leak_model(chosen, use):
    parts = [{"name": "X0.channel", "mode": "ln", "terms": "eq1", "p0": 6e-11, "floor": 1e-19, "coef": LEAK},
             {"name": "X1.channel", "mode": "ln", "terms": "eq1", "p0": 4e-11, "floor": 1e-19, "coef": LEAK2}]
    return {"nominal_W": 1e-10, "chosen": chosen, "use": use, "heldout_worst_ln": 0.1 if use else 0.5,
            "candidates": {"paper": {"model": "paper", "criterion": "least_squares", "terms": "eq1", "coef": LEAK,
                                     "adj_r2": 1.0, "cv_score_ln": 0.05, "heldout_worst_ln": 0.1},
                           "parts": {"model": "parts", "criterion": "least_squares", "terms": "eq1", "parts": parts,
                                     "cv_score_ln": 0.04, "heldout_worst_ln": 0.1 if use else 0.5}}}


def _synthetic_surfaces():
    """Two cells: inv_8 with every surface used; nand2_1 whose first arc's cell_rise is excluded and
    whose first state's chosen model misses its bound."""
    ents = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    inv = {"temperature": 125.0, "ref_slew_ns": 0.05, "ref_load_pf": 0.003,
           "delay": {"A->Y": {e: _delay_surface(0.1) for e in ents}},
           "leakage": {"!A": _leak_model("parts", "parts"), "A": _leak_model("paper", "paper")}}
    nand = {"temperature": 125.0, "ref_slew_ns": 0.05, "ref_load_pf": 0.003,
            "delay": {"A->Y": {e: _delay_surface(0.08, "unseen shifts worst 9.00 ps (9.0 %)" if e == "cell_rise"
                                                 else None) for e in ents},
                      "B->Y": {e: _delay_surface(0.09) for e in ents}},
            "leakage": {"!A&!B": _leak_model("parts", None), "A&B": _leak_model("paper", "paper")}}
    return {"format": "ucurve surfaces 3", "variables": rsm.VAR_NAMES,
            "sigmas": {"vth_p": SIG.vth_p, "vth_n": SIG.vth_n, "vth_frac": SIG.vth_frac, "l_frac": SIG.l_frac},
            "drawn_l_um": 0.15, "run": {}, "cells": {"inv_8": inv, "nand2_1": nand}}


def _delay_change_ns(sh):
    return float(rsm.predict(DELAY, np.array([rsm.variables(sh, SIG, "delay", 0.15)]))[0])


def _ln_leak(sh, coef=LEAK):
    return float(rsm.predict(coef, np.array([rsm.variables(sh, SIG, "leak", 0.15)]))[0])


def _grid(cell, arcs, states, nominal):
    """A small grid inside today's model domain: 3 levels per axis (81 points)."""
    levels = {"dvth_p": [-3.0, 0.0, 3.0], "dvth_n": [-3.0, 0.0, 3.0], "dl_p": [0.0, 1.5, 3.0],
              "dl_n": [-3.0, 0.0, 3.0]}
    pts = [dict(zip(shifts.AXES, v)) for v in itertools.product(*(levels[a] for a in shifts.AXES))]
    wiggle = [0.002 * math.sin(1.7 * k) for k in range(len(pts))]
    d = [nominal + _delay_change_ns(p) + w for p, w in zip(pts, wiggle)]
    f = [nominal * 0.9 + 0.8 * _delay_change_ns(p) - w for p, w in zip(pts, wiggle)]
    d[surfaces.nominal_index(pts)] = nominal
    f[surfaces.nominal_index(pts)] = nominal * 0.9
    arc = {"cell_rise": d, "cell_fall": f, "rise_transition": d, "fall_transition": f}
    leak = {st: {"total": [1e-10 * math.exp(_ln_leak(p) + 0.05 * w) for p, w in zip(pts, wiggle)]}
            for st in states}
    return {"cell": cell, "temperature": 125.0, "slew": 0.05, "load": 0.003, "points": pts,
            "arcs": {a: arc for a in arcs}, "leakage": leak}


def _make_run(d):
    d.mkdir()
    (d / "surfaces.json").write_text(json.dumps(_synthetic_surfaces()))
    (d / "grid_inv_8_125C.json").write_text(json.dumps(_grid("inv_8", ["A->Y"], ["!A", "A"], 0.1)))
    (d / "grid_nand2_1_125C.json").write_text(json.dumps(_grid("nand2_1", ["A->Y", "B->Y"], ["!A&!B", "A&B"], 0.08)))
    return d


def _watch(mp):
    """Wrap surfaces.estimate_all (record each shift asked for; fail on one outside the domain),
    Figure.suptitle (record the titles), Axes.text and Axes.add_patch (record the labels and the
    hatched rectangles)."""
    import matplotlib.axes
    import matplotlib.figure
    seen = {"asked": [], "titles": [], "texts": [], "hatched": []}
    real_est = surfaces.estimate_all
    real_sup = matplotlib.figure.Figure.suptitle
    real_text, real_patch = matplotlib.axes.Axes.text, matplotlib.axes.Axes.add_patch

    def estimate_all(surf, cell, shift):
        dom = shifts.domain()
        for a, v in shift.items():
            lo, hi = dom[a]
            assert lo <= v <= hi, f"estimate_all asked at {a} = {v}, outside the model domain [{lo}, {hi}]"
        seen["asked"].append(dict(shift))
        return real_est(surf, cell, shift)

    def suptitle(self, t, **k):
        seen["titles"].append(t)
        return real_sup(self, t, **k)

    def text(self, x, y, s, *a, **k):
        seen["texts"].append(s)
        return real_text(self, x, y, s, *a, **k)

    def add_patch(self, p):
        if p.get_hatch():
            seen["hatched"].append((p.get_x(), p.get_y(), p.get_width(), p.get_height()))
        return real_patch(self, p)

    mp.setattr(surfaces, "estimate_all", estimate_all)
    mp.setattr(matplotlib.figure.Figure, "suptitle", suptitle)
    mp.setattr(matplotlib.axes.Axes, "text", text)
    mp.setattr(matplotlib.axes.Axes, "add_patch", add_patch)
    return seen


@pytest.fixture(scope="module")
def plotted(tmp_path_factory):
    """plot_run once on the tiny run folder under today's model domain, watched."""
    d = _make_run(tmp_path_factory.mktemp("plots") / "run")
    with pytest.MonkeyPatch.context() as mp:
        seen = _watch(mp)
        made = plots.plot_run(d)
    return d, made, seen


def _outside_labels(seen):
    """How many panel labels read "outside the kit's model" (on one line or two)."""
    return sum(" ".join(t.split()) == plots.OUTSIDE for t in seen["texts"])


def _check_pngs(made, d):
    for c in ("inv_8", "nand2_1"):
        for n in (f"grid_{c}.png", f"contour_{c}.png", f"contour_{c}_all.png"):
            p = d / "plots" / n
            assert p in made
            assert p.stat().st_size > 10_000, n
            assert p.read_bytes()[:8] == PNG, n
    assert len(made) == 6


def test_plot_run_writes_the_figures(plotted):
    d, made, _ = plotted
    _check_pngs(made, d)


def test_plot_run_asks_the_surfaces_only_inside_the_domain(plotted):
    _, _, seen = plotted
    asked = seen["asked"]
    assert asked
    dom = shifts.domain()
    assert dom["dl_p"][0] == 0.0            # today's domain: a PMOS shorter than drawn is outside
    # the panels span -3 .. 3 sigma, yet nothing below dl_p = 0 was asked; the domain's edges were
    assert min(s["dl_p"] for s in asked) == 0.0 and max(s["dl_p"] for s in asked) == 3.0
    assert min(s["dvth_n"] for s in asked) == -3.0 and max(s["dvth_n"] for s in asked) == 3.0
    # each plane holds the other two axes at 0
    for s in asked:
        assert (s["dl_p"] == 0 and s["dl_n"] == 0) or (s["dvth_p"] == 0 and s["dvth_n"] == 0)
    # the part of the (dl_p, dl_n) plane below dl_p = 0 is hatched and labelled, in every such panel:
    # 2 cells x (2 panels of contour_<cell>.png + one per surface and state of contour_<cell>_all.png)
    n_dl_panels = 2 * 2 + (4 + 2) + (8 + 2)
    assert seen["hatched"].count((-3.0, -3.0, 3.0, 6.0)) == n_dl_panels == len(seen["hatched"])
    assert _outside_labels(seen) == n_dl_panels


def test_grid_figure_title_counts_the_points(plotted):
    _, _, seen = plotted
    grid_titles = [t for t in seen["titles"] if "grid points" in t]
    assert len(grid_titles) == 2 and all("81 grid points" in t and "625" not in t for t in grid_titles)


def test_narrower_domain_is_hatched_and_never_asked_outside(tmp_path, monkeypatch):
    """A made-up narrower domain cuts into both planes; every cut part is labelled and never asked."""
    narrow = {"dvth_p": (-3.0, 3.0), "dvth_n": (-2.0, 3.0), "dl_p": (0.0, 3.0), "dl_n": (-3.0, 2.5)}
    monkeypatch.setattr(shifts, "domain", lambda: dict(narrow))
    seen = _watch(monkeypatch)
    d = _make_run(tmp_path / "run")
    made = plots.plot_run(d)
    _check_pngs(made, d)
    asked, rects = seen["asked"], seen["hatched"]
    assert asked and min(s["dvth_n"] for s in asked) == -2.0 and max(s["dl_n"] for s in asked) == 2.5
    # every strip is labelled but the thin one (0.5 sigma) in the small panels of contour_<cell>_all.png
    thin_small = (4 + 2) + (8 + 2)              # one (dl_p, dl_n) panel per surface and state
    assert rects.count((0.0, 2.5, 3.0, 0.5)) == 2 * 2 + thin_small
    assert _outside_labels(seen) == len(rects) - thin_small > 0
    # the (dvth_p, dvth_n) plane: dvth_n below -2 hatched; the (dl_p, dl_n) plane: dl_p below 0 and dl_n above 2.5
    assert (-3.0, -3.0, 6.0, 1.0) in rects
    assert (-3.0, -3.0, 3.0, 6.0) in rects
    assert (0.0, 2.5, 3.0, 0.5) in rects


def test_panel_values_are_the_surfaces_inside_and_nan_outside():
    surf = _synthetic_surfaces()
    narrow = {"dvth_p": (-3.0, 3.0), "dvth_n": (-2.0, 3.0), "dl_p": (0.0, 3.0), "dl_n": (-3.0, 3.0)}
    xs, ys, est = plots.plane_values(surf, "inv_8", "dvth_p", "dvth_n", narrow, n=13)
    assert xs[0] == -3.0 and xs[-1] == 3.0 and -2.0 in ys and 0.0 in xs
    z = plots.delay_field(surf, "inv_8", est, "A->Y", "cell_rise")
    lk = plots.leak_field(surf, "inv_8", est, "!A")          # chosen: parts
    for i, y in enumerate(ys):
        for j, x in enumerate(xs):
            sh = {**shifts.zero(), "dvth_p": x, "dvth_n": y}
            if y < -2.0:
                assert est[i][j] is None and math.isnan(z[i, j]) and math.isnan(lk[i, j])
                continue
            assert z[i, j] == pytest.approx(1e3 * _delay_change_ns(sh), abs=1e-9)
            parts = 6e-11 * math.exp(_ln_leak(sh)) + 4e-11 * math.exp(_ln_leak(sh, LEAK2))
            assert lk[i, j] == pytest.approx(math.log(parts / 1e-10), abs=1e-9)
    xs, ys, est = plots.plane_values(surf, "inv_8", "dl_p", "dl_n", narrow, n=13)
    z = plots.leak_field(surf, "inv_8", est, "A")             # chosen: paper
    j = list(xs).index(3.0)
    i = list(ys).index(0.0)
    assert z[i, j] == pytest.approx(_ln_leak({**shifts.zero(), "dl_p": 3.0}), abs=1e-9)
    assert np.all(np.isnan(z[:, np.asarray(xs) < 0])) and np.all(np.isfinite(z[:, np.asarray(xs) >= 0]))


def test_titles_name_what_is_drawn_the_response_and_what_is_left_out():
    surf = _synthetic_surfaces()
    t = plots.delay_title(surf, "inv_8", "A->Y", "cell_rise", "lengths at 0")
    assert "delay change (ps)" in t and "A->Y cell_rise" in t and "difference" in t and plots.LEFT_OUT not in t
    t = plots.delay_title(surf, "nand2_1", "A->Y", "cell_rise", "lengths at 0")
    assert "left out: misses its bound" in t
    t = plots.leak_title(surf, "inv_8", "!A", "thresholds at 0")
    assert "ln(leakage / nominal)" in t and "!A" in t and "parts" in t and plots.LEFT_OUT not in t
    assert "paper" in plots.leak_title(surf, "inv_8", "A", "thresholds at 0")
    assert "left out: misses its bound" in plots.leak_title(surf, "nand2_1", "!A&!B", "thresholds at 0")
    assert plots.AXIS_LABEL["dl_p"].endswith("(sigma)") and "PMOS" in plots.AXIS_LABEL["dl_p"]


def test_chosen_only_keeps_each_states_chosen_model_and_its_values():
    """plots.chosen_only: the cell alone, each state with its chosen candidate only (paper for one
    state, parts for another), and estimate_all on it gives the chosen model's value of the full
    surfaces at a shift inside the domain."""
    surf = _synthetic_surfaces()
    cut = plots.chosen_only(surf, "nand2_1")
    assert list(cut["cells"]) == ["nand2_1"] and "inv_8" in surf["cells"]
    sh = {"dvth_p": 1.2, "dvth_n": -0.7, "dl_p": 0.4, "dl_n": 1.1}
    full, drawn = surfaces.estimate_all(surf, "nand2_1", sh), surfaces.estimate_all(cut, "nand2_1", sh)
    for st, f in surf["cells"]["nand2_1"]["leakage"].items():
        assert list(cut["cells"]["nand2_1"]["leakage"][st]["candidates"]) == [f["chosen"]]
        assert drawn["leakage_models"][st] == {f["chosen"]: full["leakage_models"][st][f["chosen"]]}
        assert len(full["leakage_models"][st]) == 2
    assert drawn["delay"] == full["delay"]


def test_a_state_left_out_between_levels_is_titled_left_out():
    """nand2_1 A&B: its chosen model is used on the held-out points, but the sign-off marked it
    excluded (it misses between the grid's levels): the estimate refuses it, and its panel's title
    says it is left out, as a delay surface marked excluded does."""
    surf = _synthetic_surfaces()
    f = surf["cells"]["nand2_1"]["leakage"]["A&B"]
    f["excluded"] = "between the grid's levels: the paper model (chosen on the training points) is 0.217 ln off"
    assert f["use"] == "paper"
    est = surfaces.estimate(surf, "nand2_1", {"dvth_p": 0.5})
    assert "A&B" not in est["leakage"] and any(x.startswith("leakage A&B: between") for x in est["excluded"])
    assert plots.LEFT_OUT in plots.leak_title(surf, "nand2_1", "A&B", "thresholds at 0")


def test_interior_figure_plots_the_chosen_model_against_the_measurement(tmp_path, monkeypatch):
    """interior_<cell>.png: the chosen model's ln(model / ngspice) at each interior shift.  Planted:
    inv_8's measurement equal to its surfaces in !A (error 0) and 0.15 ln below them in A (the
    model 0.15 ln high): the A panel's title names its worst error and says the state is left out,
    the !A panel's does not; every error drawn is the planted one, so a swap of model and
    measurement (the sign) or of the two states shows."""
    import matplotlib.axes
    from ucurve.signoff import indep_runs
    surf = _synthetic_surfaces()
    shs = indep_runs.interior_shifts()[:12]
    est = surfaces.leak_many(surf, "inv_8", shs)
    meas = {"states": ["!A", "A"], "shifts": shs,
            "leak_nw": [[est["!A"]["parts"][j] / 1e-9, est["A"]["paper"][j] / 1e-9 * math.exp(-0.15)]
                        for j in range(len(shs))]}
    titles, ys = [], []
    orig_title, orig_scatter = matplotlib.axes.Axes.set_title, matplotlib.axes.Axes.scatter
    monkeypatch.setattr(matplotlib.axes.Axes, "set_title",
                        lambda self, t, *a, **k: (titles.append(t), orig_title(self, t, *a, **k))[1])
    monkeypatch.setattr(matplotlib.axes.Axes, "scatter",
                        lambda self, x, y, *a, **k: (ys.append(np.asarray(y)), orig_scatter(self, x, y, *a, **k))[1])
    p = plots._interior_figure(plots._mpl(), surf, "inv_8", meas, 0.1, tmp_path)
    assert p.is_file() and p.stat().st_size > 0
    assert titles[0].startswith("!A: parts, worst 0.000 ln") and plots.LEFT_OUT not in titles[0]
    assert titles[1].startswith("A: paper, worst 0.150 ln") and plots.LEFT_OUT in titles[1]
    assert np.allclose(ys[0], 0.0, atol=1e-9) and np.allclose(ys[1], 0.15, atol=1e-9)


def test_plot_run_in_processes_draws_the_same_pictures(tmp_path):
    """plot_run with two worker processes (as `ucurve run` and the test session's main run call it)
    writes the same files as the serial run, byte for byte, in the same order."""
    d1 = _make_run(tmp_path / "one")
    d2 = _make_run(tmp_path / "two")
    serial = plots.plot_run(d1)
    parallel = plots.plot_run(d2, workers=2)
    assert [p.relative_to(d1) for p in serial] == [p.relative_to(d2) for p in parallel]
    assert len(serial) == 6
    for a, b in zip(serial, parallel):
        assert a.read_bytes() == b.read_bytes(), a.name
