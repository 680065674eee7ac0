"""The run's report (run_dir/report.md): what was run and measured, with the run that made it."""
from __future__ import annotations

import json
from pathlib import Path

from . import spec, unmet


def _f(x, nd=4):
    return "n/a" if x is None else f"{x:.{nd}g}"


def write(run_dir: Path, out: dict) -> str:
    run_dir = Path(run_dir)
    s = spec.load()
    st = json.loads((run_dir / "stats.json").read_text()) if (run_dir / "stats.json").is_file() else {}
    ch = out["checks"]
    L = []
    run = st.get("run", {})
    L.append("# ucurve run report")
    L.append(f"Run: `{run.get('command', '?')}`, commit {run.get('commit', '?')}, {run.get('date', '?')}; "
             f"run folder {run_dir.name}; ngspice workers {st.get('workers', '?')}.")
    L.append("")
    vt = st.get("vth", {})
    if vt:
        L.append("## Nominal |Vth| (" + json.loads((run_dir / 'vth.json').read_text())["method"] + ")")
        L.append(", ".join(f"{k}: {v:.4f} V" for k, v in sorted(vt.items())))
        L.append("")
    L.append("## Simulation cost")
    L.append("| stage | points | wall s | ngspice process s | points per core-second | share of worker time in ngspice |")
    L.append("|---|---|---|---|---|---|")
    W = st.get("workers", 1) or 1
    for tag, c in st.get("corners", {}).items():
        L.append(f"| corner {tag} | {c['n_sims']} | {c['wall_s']:.1f} | {c['spice_s']:.1f} | {c['n_sims']/c['spice_s']:.2f} | {c['spice_s']/(c['wall_s']*W):.2f} |")
    gw = st.get("grid_wall_s")
    for cell, g in st.get("grid", {}).items():
        L.append(f"| grid {cell} | {g['n_sims']} | {g['wall_s']:.1f} (all cells together) | {g['spice_s']:.1f} | {g['n_sims']/g['spice_s']:.2f} | |")
    if gw:
        tot = sum(g["spice_s"] for g in st["grid"].values())
        L.append(f"Grid wall time (all cells): {gw:.1f} s; ngspice process time {tot:.1f} s on {W} workers "
                 f"= {tot/(gw*W):.2f} of the workers' wall time.")
    L.append("")
    surf = run_dir / "surfaces.json"
    if surf.is_file():
        sd = json.loads(surf.read_text())
        L.append(f"## Surfaces (adjusted R^2; the paper's: delay {s['paper']['delay_adj_r2']}, leakage {s['paper']['leak_adj_r2']})")
        L.append("| cell | response | adj R^2 (delay change) | adj R^2 (ln ratio) | worst on grid | status |")
        L.append("|---|---|---|---|---|---|")
        for cell, c in sd["cells"].items():
            for key, ents in c["delay"].items():
                for e, f in ents.items():
                    L.append(f"| {cell} | {key} {e} | {f['adj_r2']:.4f} | {f['ln_ratio']['adj_r2']:.4f} | "
                             f"{f['worst_grid_ns']*1e3:.2f} ps | {'left out: ' + f['excluded'] if f.get('excluded') else 'written'} |")
        L.append("")
        L.append("| cell | state | paper's quadratic adj R^2 | held-out worst (paper) | held-out worst (parts) | model used |")
        L.append("|---|---|---|---|---|---|")
        for cell, c in sd["cells"].items():
            for w, f in c["leakage"].items():
                L.append(f"| {cell} | {w} | {f['paper']['adj_r2']:.4f} | {f['paper']['heldout_worst_ln']:.3f} ln | "
                         f"{f['parts']['heldout_worst_ln']:.3f} ln | {f['use'] or 'none (unmet)'} |")
        L.append("")
    k = ch.get("kit_median")
    if k:
        L.append("## Kit median (25 C, tt, 1.80 V, against sky130_fd_sc_hd__tt_025C_1v80)")
        L.append("| cell table | median | max | entries | bound | verdict |")
        L.append("|---|---|---|---|---|---|")
        for g, v in k["groups"].items():
            L.append(f"| {g} | {v['median']*100:.1f} % | {v['max']*100:.1f} % | {v['n']} | {v['bound']*100:.0f} % ({v['class']}) | {'met' if v['ok'] else 'MISSED'} |")
        L.append("")
    for name, c in ch.items():
        if name.startswith("unseen_liberty") or name == "unseen_surfaces":
            L.append(f"## {name}: worst error per arc and entry type (bound 5 % or 2 ps)")
            L.append("| arc entry | points | worst | worst rel | verdict |")
            L.append("|---|---|---|---|---|")
            for g, v in c["groups"].items():
                L.append(f"| {g} | {v['n']} | {v['worst_abs']*1e3:.2f} ps | {v['worst_rel']*100:.2f} % | {'met' if v['ok'] else 'MISSED'} |")
            L.append("")
        if name.startswith("leakage_power") or name.startswith("capacitance"):
            L.append(f"## {name}: against the independent operating point / charge (bound {s['bounds']['indep_dc_rel']*100:g} %)")
            for g, v in c["groups"].items():
                L.append(f"- {g}: {v['worst_rel']*100:.3f} % {'met' if v['ok'] else 'MISSED'}")
            L.append("")
    if "leak_interior_score" in ch:
        L.append("## Leakage surfaces at the 20 interior shifts (a score, not a gate): worst |ln(model/ngspice)|")
        for g, v in ch["leak_interior_score"]["worst_ln"].items():
            L.append(f"- {g}: {v:.3f}")
        L.append("")
    tp = ch.get("timed_path")
    if tp:
        L.append("## Timed path: six xor2_1, side inputs alternately low and high")
        L.append("| corner | input edge | OpenSTA ns | calculator ns | ngspice ns | STA-calc ps | STA/ngspice-1 | verdict |")
        L.append("|---|---|---|---|---|---|---|---|")
        for r in tp.get("rows", []):
            L.append(f"| {r.get('corner')} | {r.get('edge')} | {_f(r.get('sta_ns'),6)} | {_f(r.get('calc_ns'),6)} | {_f(r.get('spice_ns'),6)} | "
                     f"{_f((r.get('d_sta_calc_ns') or 0)*1e3,3)} | {_f(r.get('rel_sta_spice'),3)} | {'met' if r.get('ok') else 'MISSED'} |")
        L.append("")
    nv = ch.get("nominal_vth")
    if nv:
        L.append(f"## Nominal |Vth| against an independent operating point (|Id| at the reported |Vgs| against the criterion, bound {s['bounds']['indep_dc_rel']*100:g} %)")
        for g, v in nv["groups"].items():
            L.append(f"- {g} = {nv['values'][g]:.4f} V: {v['worst_rel']*100:.3f} % {'met' if v['ok'] else 'MISSED'}")
        L.append("")
    for name in ("sta_read", "yosys_map_equiv"):
        if name in ch:
            L.append(f"## {name}: {'passed' if ch[name]['ok'] else 'FAILED'}")
            if name == "yosys_map_equiv":
                for d in ch[name]["designs"]:
                    L.append(f"- {d['design']}: {'passed' if d['ok'] else 'FAILED'}")
            L.append("")
    fp = run_dir / "faults.json"
    L.append("## Planted faults")
    if fp.is_file():
        for f in json.loads(fp.read_text()):
            if f.get("caught") is False:
                L.append(f"- {f['fault']}: NOT caught ({(f.get('error') or 'see tests/test_faults.py')[:300]})")
                continue
            worst = f.get("worst_abs_ps")
            rel = f.get("worst_rel")
            extra = (f", worst {worst:.1f} ps" if isinstance(worst, (int, float)) else "") + \
                    (f" ({rel * 100:.1f} %)" if isinstance(rel, (int, float)) else "")
            L.append(f"- {f['fault']}: caught by {f['check']} on {f['arc']}{extra}")
    else:
        L.append("- not run with this run (tests/test_faults.py runs them)")
    L.append("")
    L.append("## " + unmet.render(unmet.collect(run_dir)).replace("\n", "\n", 1))
    text = "\n".join(L) + "\n"
    (run_dir / "report.md").write_text(text)
    return text
