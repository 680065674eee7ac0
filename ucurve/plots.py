"""Pictures of a run (run_dir/plots/*.png), for where people would rather look than read:
  grid_<cell>.png      delay change against ln(leakage ratio) at every grid point, one panel per
                       state (after figure 5 of the paper): the spread of leakage at equal delay
  contour_<cell>.png   delay change and ln(leakage ratio) of the surfaces over the PMOS and NMOS
                       threshold shifts, lengths nominal (after figure 6 of the paper)
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from . import grid as gridmod
from . import shifts, surfaces


def _mpl():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(plt, fig, p: Path) -> Path:
    fig.tight_layout()
    fig.savefig(p, dpi=110)
    plt.close(fig)
    return p


def plot_run(run_dir: Path) -> list[Path]:
    plt = _mpl()
    run_dir = Path(run_dir)
    out_dir = run_dir / "plots"
    out_dir.mkdir(exist_ok=True)
    out = []
    surf = surfaces.read(run_dir / "surfaces.json")
    for cell in surf["cells"]:
        g = json.loads((run_dir / f"grid_{cell}_{surf['cells'][cell]['temperature']:g}C.json").read_text())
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
        fig.suptitle(f"{cell}, {g['temperature']:g} C: 625 grid points (reference slew {g['slew']:.3g} ns, load {g['load']:.3g} pF)", fontsize=8)
        out.append(_save(plt, fig, out_dir / f"grid_{cell}.png"))

        sig = surfaces.sigmas_of(surf)
        ks = np.linspace(-3, 3, 41)
        P, N = np.meshgrid(ks, ks)
        fig, axs = plt.subplots(1, 2, figsize=(8, 3.6))
        dl = np.zeros_like(P)
        lk = np.zeros_like(P)
        st = states[0]
        for i in range(P.shape[0]):
            for j in range(P.shape[1]):
                e = surfaces.estimate_all(surf, cell, {"dvth_p": P[i, j], "dvth_n": N[i, j], "dl_p": 0, "dl_n": 0})
                dl[i, j] = (e["delay"][key]["cell_rise"] - surf["cells"][cell]["delay"][key]["cell_rise"]["nominal_ns"]) * 1e3
                lk[i, j] = np.log(e["leakage_models"][st]["parts"] / surf["cells"][cell]["leakage"][st]["nominal_W"])
        cs = axs[0].contour(P, N, dl, levels=12)
        axs[0].clabel(cs, fontsize=6)
        left = surf["cells"][cell]["delay"][key]["cell_rise"].get("excluded")
        axs[0].set_title(f"{key} cell_rise change (ps)" + (", left out: misses its unseen bound" if left else ""), fontsize=8)
        cs = axs[1].contour(P, N, lk, levels=12)
        axs[1].clabel(cs, fontsize=6)
        use = surf["cells"][cell]["leakage"][st]["use"]
        axs[1].set_title(f"ln(leakage ratio), state {st} (parts model" +
                         ("" if use == "parts" else ", left out: misses its held-out bound") + ")", fontsize=8)
        for ax in axs:
            ax.set_xlabel("PMOS |Vth| shift (sigma)", fontsize=7)
            ax.set_ylabel("NMOS |Vth| shift (sigma)", fontsize=7)
            ax.tick_params(labelsize=6)
        fig.suptitle(f"{cell} surfaces, lengths nominal", fontsize=8)
        out.append(_save(plt, fig, out_dir / f"contour_{cell}.png"))
    return out
