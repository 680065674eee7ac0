"""Pictures of a run (run_dir/plots/*.png), for where people would rather look than read:
  grid_<cell>.png         delay change against ln(leakage ratio) at every grid point, one panel per
                          state (after figure 5 of the paper): the spread of leakage at equal delay
  contour_<cell>.png      2 x 2 panels of the surfaces (after figure 6 of the paper): the delay
                          change (ps) of the cell's first arc's cell_rise and ln(leakage ratio) of its
                          first state (in that state's chosen model), each over the PMOS and NMOS
                          threshold shifts (lengths at 0) and over the PMOS and NMOS length shifts
                          (thresholds at 0)
  contour_<cell>_all.png  the same two planes for every delay surface and every state of the cell
  optimum_<cell>.png      the constant-delay leakage extremes (after figures 6 and 7 of the paper):
                          on the threshold plane and on the length plane, filled contours of
                          ln(leakage ratio) of the cell's leakage P (top: the paper's quadratic;
                          bottom: P by the states), lines of the delay change of the cell's delay D
                          (ps) with the zero line bold, and the least and greatest points of
                          ln(P1/P0) on the zero line marked (run_dir/optimum.json), inside the
                          model domain only
  interior_<cell>.png     the leakage surfaces between the grid's levels: at each interior shift of
                          check leak_interior (tests/cases/interior_shifts.json), ln(model /
                          ngspice) of the state's chosen model against ln(ngspice / nominal), one
                          panel per state, the bound as dashed lines; drawn where the run measured
                          them (run_dir/indep/interior.json)
  centres_<cell>.png      the table cells of the cell's Liberty tables, slew against load (log
                          axes), each coloured by the worst error over the unseen-point limit at
                          its centre (every timing group and entry, by the independent path), for
                          nom125 and sample125, before the centre refinement (the sign-off index)
                          and after it (the written index); a cell past the limit is drawn with a
                          thick edge; drawn where the run measured them (run_dir/indep/centres_<corner>.json)

Every panel spans -3 to +3 sigma on both axes (the paper's range).  The surfaces are evaluated only
at shifts inside the model domain (spec.toml [domain], ucurve.shifts.domain()); the part of a panel
outside the domain is hatched and labelled "outside the kit's model", and the domain's edge is drawn
as a dashed rectangle.  Nothing is extrapolated.
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from .. import spec
from ..rsm import surfaces
from ..sim import shifts

SPAN = 3.0                 # sigma: each panel spans -SPAN .. +SPAN on both axes (the paper's range)
STEPS = 31                 # evaluation points per panel axis, the domain's edges added
OUTSIDE = "outside the kit's model"
LEFT_OUT = "left out: misses its bound"

# (x axis, y axis, the axes held at 0, what the plane is called)
PLANES = (("dvth_p", "dvth_n", "lengths at 0"),
          ("dl_p", "dl_n", "thresholds at 0"))
AXIS_LABEL = {"dvth_p": "PMOS |Vth| shift dvth_p (sigma)",
              "dvth_n": "NMOS |Vth| shift dvth_n (sigma)",
              "dl_p": "PMOS length shift dl_p (sigma)",
              "dl_n": "NMOS length shift dl_n (sigma)"}


def _mpl():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(plt, fig, p: Path, tight: bool = True) -> Path:
    if tight:
        fig.tight_layout()
    fig.savefig(p, dpi=110)
    plt.close(fig)
    return p


def axis_values(lo: float, hi: float, n: int = STEPS) -> np.ndarray:
    """Evaluation points of one panel axis: n evenly spaced over [-SPAN, SPAN] and the domain's
    edges (where they fall in the panel), so that the contours reach the edge of the domain."""
    v = np.round(np.linspace(-SPAN, SPAN, n), 9) + 0.0          # + 0.0: no -0.0
    edges = [e for e in (lo, hi) if -SPAN <= e <= SPAN]
    return np.unique(np.concatenate([v, edges]))


def inside(dom: dict, shift: dict) -> bool:
    return all(dom[a][0] <= v <= dom[a][1] for a, v in shift.items())


def plane_values(surf: dict, cell: str, xa: str, ya: str, dom: dict | None = None, n: int = STEPS):
    """Every surface of `cell` over the (xa, ya) plane, the other two axes at 0.

    Returns (xs, ys, est) with est[i][j] the estimate_all result at (xs[j], ys[i]), or None where
    the shift lies outside the model domain: there the surfaces are not asked."""
    dom = dom or shifts.domain()
    xs = axis_values(*dom[xa], n=n)
    ys = axis_values(*dom[ya], n=n)
    est = []
    for y in ys:
        row = []
        for x in xs:
            sh = {**shifts.zero(), xa: float(x), ya: float(y)}
            row.append(surfaces.estimate_all(surf, cell, sh) if inside(dom, sh) else None)
        est.append(row)
    return xs, ys, est


def delay_field(surf: dict, cell: str, est, key: str, entry: str) -> np.ndarray:
    """Delay change (ps) of one surface over a plane; NaN outside the domain."""
    nom = surf["cells"][cell]["delay"][key][entry]["nominal_ns"]
    return np.array([[np.nan if e is None else (e["delay"][key][entry] - nom) * 1e3 for e in row]
                     for row in est])


def leak_field(surf: dict, cell: str, est, state: str) -> np.ndarray:
    """ln(leakage / nominal) of a state's chosen model over a plane; NaN outside the domain."""
    f = surf["cells"][cell]["leakage"][state]
    m, nom = f["chosen"], f["nominal_W"]
    out = np.full((len(est), len(est[0])), np.nan)
    with np.errstate(divide="ignore", invalid="ignore"):
        for i, row in enumerate(est):
            for j, e in enumerate(row):
                if e is not None:
                    out[i, j] = np.log(e["leakage_models"][state][m] / nom)
    return out


def delay_title(surf: dict, cell: str, key: str, entry: str, plane: str) -> str:
    f = surf["cells"][cell]["delay"][key][entry]
    what = "delay" if entry.startswith("cell_") else "transition"
    t = f"{what} change (ps), {key} {entry}\nfit: {f['chosen']}, {plane}"
    return t + (f"\n{LEFT_OUT}" if f.get("excluded") else "")


def leak_title(surf: dict, cell: str, state: str, plane: str) -> str:
    f = surf["cells"][cell]["leakage"][state]
    t = f"ln(leakage / nominal), state {state}\nmodel: {f['chosen']} (chosen), {plane}"
    return t + (f"\n{LEFT_OUT}" if surfaces.leak_left_out(f) else "")


def _outside_boxes(dom: dict, xa: str, ya: str) -> list[tuple]:
    """(x0, y0, width, height) of the parts of the panel outside the domain box."""
    (xl, xh), (yl, yh) = dom[xa], dom[ya]
    xl, xh = max(xl, -SPAN), min(xh, SPAN)
    yl, yh = max(yl, -SPAN), min(yh, SPAN)
    boxes = []
    if xl > -SPAN:
        boxes.append((-SPAN, -SPAN, xl + SPAN, 2 * SPAN))
    if xh < SPAN:
        boxes.append((xh, -SPAN, SPAN - xh, 2 * SPAN))
    if yl > -SPAN:
        boxes.append((xl, -SPAN, xh - xl, yl + SPAN))
    if yh < SPAN:
        boxes.append((xl, yh, xh - xl, SPAN - yh))
    return [b for b in boxes if b[2] > 0 and b[3] > 0]


def _hatch_style():
    return {"facecolor": "0.90", "edgecolor": "0.45", "hatch": "///", "linewidth": 0.0}


def draw_panel(fig, ax, xs, ys, z, dom: dict, xa: str, ya: str, title: str, unit: str,
               small: bool = False) -> None:
    """One panel: filled contours and labelled contour lines of z where it is defined, the part of
    the panel outside the domain hatched and labelled, the domain's edge dashed.  small: the
    outside label on two lines (for the small panels of contour_<cell>_all.png)."""
    from matplotlib import colors, patches, ticker
    X, Y = np.meshgrid(xs, ys)
    zm = np.ma.masked_invalid(z)
    ok = ~np.ma.getmaskarray(zm)
    rows, cols = np.any(ok, axis=1).sum(), np.any(ok, axis=0).sum()
    if rows >= 2 and cols >= 2:
        lo, hi = float(zm.min()), float(zm.max())
        if hi - lo > 1e-9 * max(1.0, abs(lo), abs(hi)):
            levels = ticker.MaxNLocator(nbins=12).tick_values(lo, hi)
            m = max(abs(lo), abs(hi))
            cf = ax.contourf(X, Y, zm, levels=levels, cmap="coolwarm", norm=colors.Normalize(-m, m),
                             alpha=0.85, zorder=1)
            cs = ax.contour(X, Y, zm, levels=levels, colors="k", linewidths=0.5, negative_linestyles="solid",
                            zorder=2)
            ax.clabel(cs, fontsize=5.5, fmt="%.3g", inline_spacing=2)
            cb = fig.colorbar(cf, ax=ax, shrink=0.9, pad=0.02)
            cb.set_label(unit, fontsize=7)
            cb.ax.tick_params(labelsize=6)
        else:
            ax.text(0.5, 0.08, f"constant over the domain: {lo:.3g} {unit}", transform=ax.transAxes,
                    ha="center", fontsize=6.5, bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.85})
    else:
        ax.text(0.5, 0.08, "the domain is a line in this plane: no contours", transform=ax.transAxes,
                ha="center", fontsize=6.5, bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.85})
    for (x0, y0, w, h) in _outside_boxes(dom, xa, ya):
        ax.add_patch(patches.Rectangle((x0, y0), w, h, zorder=3, **_hatch_style()))
        kw = {"ha": "center", "va": "center", "fontsize": 6 if small else 7, "zorder": 5,
              "bbox": {"facecolor": "white", "edgecolor": "0.45", "boxstyle": "round,pad=0.25"}}
        label = OUTSIDE.replace(" kit", "\nkit") if small else OUTSIDE
        thin = 1.0 if small else 0.5          # sigma: a strip thinner than this has no room for the label
        if w >= 2.0 and h >= thin:
            ax.text(x0 + w / 2, y0 + h / 2, label, **kw)
        elif h >= 2.0 and w >= thin:
            ax.text(x0 + w / 2, y0 + h / 2, label, rotation=90, **kw)
    (xl, xh), (yl, yh) = dom[xa], dom[ya]
    xl, xh, yl, yh = max(xl, -SPAN), min(xh, SPAN), max(yl, -SPAN), min(yh, SPAN)
    ax.add_patch(patches.Rectangle((xl, yl), xh - xl, yh - yl, fill=False, edgecolor="k", linewidth=1.6,
                                   linestyle=(0, (5, 3)), zorder=4, clip_on=False))
    ax.plot([0], [0], marker="+", color="k", markersize=7, zorder=4)
    ax.set_xlim(-SPAN, SPAN)
    ax.set_ylim(-SPAN, SPAN)
    ax.set_aspect("equal")
    ax.set_xticks(np.arange(-SPAN, SPAN + 0.5, 1.0))
    ax.set_yticks(np.arange(-SPAN, SPAN + 0.5, 1.0))
    ax.set_xlabel(AXIS_LABEL[xa], fontsize=7)
    ax.set_ylabel(AXIS_LABEL[ya], fontsize=7)
    ax.tick_params(labelsize=6)
    ax.set_title(title, fontsize=7)


def _legend(fig) -> None:
    from matplotlib import lines, patches
    h = [patches.Patch(label=OUTSIDE, **{**_hatch_style(), "linewidth": 0.5}),
         lines.Line2D([], [], color="k", linewidth=1.6, linestyle=(0, (5, 3)),
                      label="edge of the model domain (spec.toml [domain])"),
         lines.Line2D([], [], color="k", marker="+", linestyle="none", markersize=7, label="nominal (no shift)")]
    fig.legend(handles=h, loc="outside lower center", ncol=3, fontsize=7, frameon=False, handlelength=3.5)


def _grid_figure(plt, run_dir: Path, out_dir: Path, cell: str, temperature: float) -> Path:
    g = json.loads((run_dir / f"grid_{cell}_{temperature:g}C.json").read_text())
    c = surfaces.nominal_index(g["points"])
    key = next(iter(g["arcs"]))
    states = list(g["leakage"])
    fig, axs = plt.subplots(1, len(states), figsize=(3.2 * len(states), 3.2), squeeze=False)
    for ax, st in zip(axs[0], states):
        tot = np.asarray(g["leakage"][st]["total"])
        for e, mk in (("cell_rise", "o"), ("cell_fall", "x")):
            d = np.asarray(g["arcs"][key][e])
            ax.scatter((d - d[c]) * 1e3, np.log(tot / tot[c]), s=6, marker=mk, label=e)
        ax.set_title(f"{cell} {st}", fontsize=8)
        ax.set_xlabel(f"{key} delay change (ps)", fontsize=7)
        ax.set_ylabel("ln(leakage / nominal)", fontsize=7)
        ax.tick_params(labelsize=6)
    axs[0][0].legend(fontsize=6)
    fig.suptitle(f"{cell}, {g['temperature']:g} C: {len(g['points'])} grid points "
                 f"(reference slew {g['slew']:.3g} ns, load {g['load']:.3g} pF)", fontsize=8)
    return _save(plt, fig, out_dir / f"grid_{cell}.png")


def _interior_figure(plt, surf: dict, cell: str, meas: dict, bound: float, out_dir: Path) -> Path:
    """ln(model / ngspice) of each state's chosen model at the interior shifts (meas: the cell's
    result of ucurve.signoff.indep_runs.indep_interior) against ln(ngspice / nominal)."""
    c = surf["cells"][cell]
    states = meas["states"]
    est = surfaces.leak_many(surf, cell, meas["shifts"])
    ncol = min(4, len(states))
    nrow = -(-len(states) // ncol)
    fig, axs = plt.subplots(nrow, ncol, figsize=(3.0 * ncol, 2.8 * nrow), squeeze=False)
    for k, st in enumerate(states):
        ax = axs[k // ncol][k % ncol]
        f = c["leakage"][st]
        ref = np.array([x[k] for x in meas["leak_nw"]]) * 1e-9
        err = np.log(np.asarray(est[st][f["chosen"]]) / ref)
        ok = float(np.max(np.abs(err))) <= bound
        ax.scatter(np.log(ref / f["nominal_W"]), err, s=5, color="tab:blue" if ok else "tab:red")
        for y in (-bound, bound):
            ax.axhline(y, ls="--", lw=0.8, color="k")
        ax.set_title(f"{st}: {f['chosen']}, worst {np.max(np.abs(err)):.3f} ln" + ("" if ok else f"\n{LEFT_OUT}"),
                     fontsize=7, color="k" if ok else "tab:red")
        ax.set_xlabel("ln(ngspice / nominal)", fontsize=7)
        ax.set_ylabel("ln(model / ngspice)", fontsize=7)
        ax.tick_params(labelsize=6)
    for k in range(len(states), nrow * ncol):
        axs[k // ncol][k % ncol].axis("off")
    fig.suptitle(f"{cell}, {c['temperature']:g} C: leakage surfaces at {len(meas['shifts'])} interior shifts "
                 f"(every axis between grid levels) against checks.indep_leak; bound {bound:g} ln", fontsize=8)
    return _save(plt, fig, out_dir / f"interior_{cell}.png")


def chosen_only(surf: dict, cell: str) -> dict:
    """surf with `cell` alone, each leakage state keeping its chosen candidate only: what the
    pictures draw, without evaluating the other candidates at every point of a plane."""
    c = dict(surf["cells"][cell])
    c["leakage"] = {st: {**f, "candidates": {f["chosen"]: f["candidates"][f["chosen"]]}}
                    for st, f in c["leakage"].items()}
    return {**surf, "cells": {cell: c}}


def _contour_figures(plt, surf: dict, cell: str, out_dir: Path) -> list[Path]:
    dom = shifts.domain()
    c = surf["cells"][cell]
    key = next(iter(c["delay"]))
    state = next(iter(c["leakage"]))
    drawn = chosen_only(surf, cell)
    planes = [(xa, ya, name, plane_values(drawn, cell, xa, ya, dom)) for xa, ya, name in PLANES]
    dom_text = ", ".join(f"{a} [{lo:g}, {hi:g}]" for a, (lo, hi) in dom.items())
    head = f"{cell} surfaces, {c['temperature']:g} C; model domain (sigma): {dom_text}"

    # the first arc's cell_rise and the first state, 2 x 2
    fig, axs = plt.subplots(2, 2, figsize=(9.6, 9.4), layout="constrained")
    for col, (xa, ya, name, (xs, ys, est)) in enumerate(planes):
        draw_panel(fig, axs[0][col], xs, ys, delay_field(surf, cell, est, key, "cell_rise"), dom, xa, ya,
                   delay_title(surf, cell, key, "cell_rise", name), "ps")
        draw_panel(fig, axs[1][col], xs, ys, leak_field(surf, cell, est, state), dom, xa, ya,
                   leak_title(surf, cell, state, name), "ln ratio")
    fig.suptitle(head, fontsize=8)
    _legend(fig)
    out = [_save(plt, fig, out_dir / f"contour_{cell}.png", tight=False)]

    # every delay surface and every state, two quantities (each in both planes) to a row
    items = [("delay", k, e) for k, ents in c["delay"].items() for e in ents] + \
            [("leak", st, None) for st in c["leakage"]]
    nrow = (len(items) + 1) // 2
    fig, axs = plt.subplots(nrow, 4, figsize=(14.0, 3.5 * nrow + 0.6), layout="constrained", squeeze=False)
    for k, (kind, a, e) in enumerate(items):
        for col, (xa, ya, name, (xs, ys, est)) in enumerate(planes):
            ax = axs[k // 2][2 * (k % 2) + col]
            if kind == "delay":
                draw_panel(fig, ax, xs, ys, delay_field(surf, cell, est, a, e), dom, xa, ya,
                           delay_title(surf, cell, a, e, name), "ps", small=True)
            else:
                draw_panel(fig, ax, xs, ys, leak_field(surf, cell, est, a), dom, xa, ya,
                           leak_title(surf, cell, a, name), "ln ratio", small=True)
    for k in range(len(items) * 2, nrow * 4):
        axs[k // 4][k % 4].set_visible(False)
    fig.suptitle(head + "; every surface", fontsize=9)
    _legend(fig)
    out.append(_save(plt, fig, out_dir / f"contour_{cell}_all.png", tight=False))
    return out


def optimum_fields(surf: dict, cell: str, xa: str, ya: str, dom: dict | None = None, n: int = STEPS):
    """(xs, ys, ln(P1/P0) of the paper's P, ln(P1/P0) of P by the states, delay change of D in ps)
    over a plane in sigma units, from the cell's surfaces (cell_dp and each state's chosen model);
    NaN outside the model domain."""
    from ..rsm import fit as rsm
    from ..rsm import optimum
    dom = dom or shifts.domain()
    xs = axis_values(*dom[xa], n=n)
    ys = axis_values(*dom[ya], n=n)
    dp = surf["cells"][cell]["cell_dp"]
    sig = surfaces.sigmas_of(surf)
    l_um = surf["drawn_l_um"]
    model = optimum.StatesModel(surf["cells"][cell]["leakage"])
    shape = (len(ys), len(xs))
    P, S, D = np.full(shape, np.nan), np.full(shape, np.nan), np.full(shape, np.nan)
    for i, y in enumerate(ys):
        for j, x in enumerate(xs):
            sh = {**shifts.zero(), xa: float(x), ya: float(y)}
            if not inside(dom, sh):
                continue
            xl = np.array([rsm.variables(sh, sig, "leak", l_um)])
            P[i, j] = float(rsm.predict(dp["P"]["coef"], xl)[0])
            S[i, j] = float(np.log(model.values(xl)[0] / dp["P_states"]["nominal_W"]))
            D[i, j] = float(rsm.predict(dp["D"]["coef"], xl)[0] - dp["D"]["coef"][0]) * 1e3
    return xs, ys, P, S, D


def _optimum_figure(plt, surf: dict, cell: str, sol: dict, out_dir: Path) -> Path:
    from matplotlib import lines, ticker
    dom = shifts.domain()
    dp = surf["cells"][cell]["cell_dp"]
    fig, axs = plt.subplots(2, 2, figsize=(10.5, 10.0), layout="constrained")
    for col, (plane, (xa, ya, held)) in enumerate((("vth", PLANES[0]), ("length", PLANES[1]))):
        xs, ys, P, S, D = optimum_fields(surf, cell, xa, ya, dom)
        for row, (pr, field, what, key) in enumerate(((plane, P, "the paper's quadratic P, equations (10), (11)", "P"),
                                                      (plane + "_states", S, "P by the states", "P_states"))):
            ax = axs[row][col]
            title = f"{plane} plane ({held})\nfilled: ln(P1/P0) of {what}\nlines: delay change of D (ps)"
            if dp[key].get("excluded"):
                title += f"\n{key} {LEFT_OUT}: {dp[key]['excluded']}"
            draw_panel(fig, ax, xs, ys, field, dom, xa, ya, title, "ln(P1/P0)")
            X, Y = np.meshgrid(xs, ys)
            Dm = np.ma.masked_invalid(D)
            if np.ma.count(Dm) > 3 and float(Dm.max()) > float(Dm.min()):
                lv = [v for v in ticker.MaxNLocator(nbins=10).tick_values(float(Dm.min()), float(Dm.max())) if v != 0]
                cs = ax.contour(X, Y, Dm, levels=lv, colors="0.15", linewidths=0.6, linestyles="dotted", zorder=6)
                ax.clabel(cs, fontsize=5.5, fmt="%.3g ps")
                if float(Dm.min()) < 0 < float(Dm.max()):
                    ax.contour(X, Y, Dm, levels=[0.0], colors="k", linewidths=2.4, zorder=7)
            r = sol.get("problems", {}).get(pr)
            if not r:
                continue
            for sense, mk, c in (("least", "o", "tab:blue"), ("greatest", "^", "tab:red")):
                q = r[sense]
                ax.plot([q["shift_sigma"][xa]], [q["shift_sigma"][ya]], marker=mk, color=c, markersize=9,
                        markeredgecolor="k", linestyle="none", zorder=8)
                ax.annotate(f"{sense} {q['ln_ratio']:+.3f}" + ("" if q.get("reported", True) else " (not reported)"),
                            (q["shift_sigma"][xa], q["shift_sigma"][ya]), textcoords="offset points", xytext=(6, 6),
                            fontsize=6.5, zorder=9, bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})
    h = [lines.Line2D([], [], color="k", linewidth=2.4, label="delay change of D = 0"),
         lines.Line2D([], [], color="tab:blue", marker="o", markeredgecolor="k", linestyle="none", label="least leakage"),
         lines.Line2D([], [], color="tab:red", marker="^", markeredgecolor="k", linestyle="none", label="greatest leakage")]
    fig.legend(handles=h, loc="outside lower center", ncol=3, fontsize=7, frameon=False)
    fig.suptitle(f"{cell}: constant-delay leakage extremes on the surfaces (D over {', '.join(sol.get('D_arcs', []))}); "
                 "the four-axis points are in the report", fontsize=9)
    return _save(plt, fig, out_dir / f"optimum_{cell}.png", tight=False)


CENTRE_CORNERS = ("nom125", "sample125")


def centre_data(run_dir: Path, cell: str) -> dict:
    """{corner: {"before": {box: ratio}, "after": {box: ratio}}} of one cell (check_liberty.centre_boxes)
    for the corners whose characterisation, Liberty and independent centres the run holds."""
    from ..liberty import write as libwrite
    from . import check_liberty
    run_dir = Path(run_dir)
    name = spec.cell_name(cell)
    out = {}
    for tag in CENTRE_CORNERS:
        cp, lp, mp = (run_dir / f"char_{tag}.json", run_dir / "lib" / libwrite.liberty_name(tag),
                      run_dir / "indep" / f"centres_{tag}.json")
        if not (cp.is_file() and lp.is_file() and mp.is_file()):
            continue
        char = json.loads(cp.read_text())
        meas = json.loads(mp.read_text())["cells"]
        if name not in char["cells"] or name not in meas:
            continue
        one = {**char, "cells": {name: char["cells"][name]}}
        boxes = check_liberty.centre_boxes(one, libwrite.read_back(lp), {name: meas[name]})
        if cell in boxes:
            out[tag] = boxes[cell]
    return out


def _centre_figure(plt, data: dict, cell: str, out_dir: Path) -> Path:
    from matplotlib.patches import Rectangle
    from matplotlib import colors
    tags = [t for t in CENTRE_CORNERS if t in data]
    fig, axs = plt.subplots(len(tags), 2, figsize=(11, 4.8 * len(tags)), squeeze=False, layout="constrained")
    fig.suptitle(f"{cell}: bilinear interpolation at the centre of every table cell against the independent path")
    norm = colors.Normalize(vmin=0.0, vmax=2.0)
    cmap = plt.get_cmap("RdYlGn_r")
    for r, tag in enumerate(tags):
        for k, when in enumerate(("before", "after")):
            ax = axs[r][k]
            boxes = data[tag][when]
            for (s0, s1, l0, l1), x in boxes.items():
                ax.add_patch(Rectangle((s0, l0), s1 - s0, l1 - l0, facecolor=cmap(norm(min(x, 2.0))),
                                       edgecolor="black", linewidth=2.0 if x > 1.0 else 0.3))
            xs = [v for b in boxes for v in b[:2]]
            ys = [v for b in boxes for v in b[2:]]
            ax.set_xscale("log")
            ax.set_yscale("log")
            ax.set_xlim(min(xs), max(xs))
            ax.set_ylim(min(ys), max(ys))
            worst = max(boxes.values()) if boxes else float("nan")
            n_over = sum(1 for x in boxes.values() if x > 1.0)
            ax.set_title(f"{tag}, {when} the refinement\n{len(boxes)} cells, worst {worst:.2f}, "
                         f"{n_over} past the limit", fontsize=9)
            ax.set_xlabel("input transition (ns), index_1")
            ax.set_ylabel("output load (pF), index_2")
    sm = plt.cm.ScalarMappable(norm=norm, cmap=cmap)
    fig.colorbar(sm, ax=axs, shrink=0.8, label="worst error at the cell's centre / unseen-point limit "
                                               "(thick edge: past the limit)")
    return _save(plt, fig, out_dir / f"centres_{cell}.png", tight=False)


def plot_cell(run_dir: Path, cell: str) -> list[Path]:
    """The pictures of one cell of a run (plot_run)."""
    plt = _mpl()
    run_dir = Path(run_dir)
    out_dir = run_dir / "plots"
    out_dir.mkdir(exist_ok=True)
    surf = surfaces.read(run_dir / "surfaces.json")
    interior = run_dir / "indep" / "interior.json"
    meas = json.loads(interior.read_text())["cells"] if interior.is_file() else {}
    bound = spec.load()["bounds"]["leak_ln"]
    op = run_dir / "optimum.json"
    opt = json.loads(op.read_text())["cells"] if op.is_file() else {}
    c = surf["cells"][cell]
    out = [_grid_figure(plt, run_dir, out_dir, cell, c["temperature"])]
    out += _contour_figures(plt, surf, cell, out_dir)
    if "result" in meas.get(cell, {}):
        out.append(_interior_figure(plt, surf, cell, meas[cell]["result"], bound, out_dir))
    if c.get("cell_dp") and cell in opt and "error" not in opt[cell]:
        out.append(_optimum_figure(plt, surf, cell, opt[cell], out_dir))
    cd = centre_data(run_dir, cell)
    if cd:
        out.append(_centre_figure(plt, cd, cell, out_dir))
    return out


def plot_run(run_dir: Path, workers: int = 1) -> list[Path]:
    """Every cell's pictures (plot_cell), in the cells' order; with workers > 1 the cells are drawn
    in that many processes of their own (each reads the run folder itself)."""
    run_dir = Path(run_dir)
    cells = list(surfaces.read(run_dir / "surfaces.json")["cells"])
    if workers <= 1 or len(cells) <= 1:
        return [p for cell in cells for p in plot_cell(run_dir, cell)]
    import multiprocessing
    from concurrent.futures import ProcessPoolExecutor
    # spawn: a fresh interpreter, not a fork of a process that holds threads and matplotlib state
    with ProcessPoolExecutor(max_workers=min(workers, len(cells)),
                             mp_context=multiprocessing.get_context("spawn")) as ex:
        made = list(ex.map(plot_cell, [run_dir] * len(cells), cells))
    return [p for ps in made for p in ps]
