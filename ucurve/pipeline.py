"""The main job: nominal |Vth|, extraction, Liberty corners, grid and surfaces, in one run folder."""
from __future__ import annotations

import datetime
import json
import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spec
from .liberty import write as libwrite
from .rsm import grid, surfaces
from .signoff.chain import chain_cells
from .sim import charz, domain, shifts, vth


def run_info(command: str) -> dict:
    here = Path(__file__).resolve().parent.parent
    try:
        commit = subprocess.run(["git", "-C", str(here), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, timeout=10).stdout.strip() or "no commit"
        dirty = subprocess.run(["git", "-C", str(here), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, timeout=10).stdout.strip()
        if dirty:
            commit += " (with uncommitted changes)"
    except (OSError, subprocess.SubprocessError):
        commit = "not a git checkout"
    return {"command": command, "commit": commit,
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}


CORNERS = ("nom125", "sample125", "nom25")


def corner_def(tag: str) -> tuple[float, dict]:
    s = spec.load()
    t = s["temperature"]
    if tag == "nom125":
        return t["signoff"], shifts.zero()
    if tag == "sample125":
        return t["signoff"], shifts.check({k: s["sample"][k] for k in shifts.AXES})
    if tag == "nom25":
        return t["kit_compare"], shifts.zero()
    if tag.startswith("shift"):
        raise ValueError("a free shift corner is made by ucurve liberty")
    raise ValueError(f"unknown corner {tag}")


def corner_refine(tag: str) -> int:
    lb = spec.load()["liberty"]
    return lb["index_refine_kit"] if tag == "nom25" else lb["index_refine_signoff"]


def corner_centres(tag: str, sample: str | None):
    """Which table cells' centres a corner's refinement judges (charz.refine_centres): none at the
    kit-comparison corner (the kit's own points), every cell in the full job, the cells of
    spec.toml [ci_sample] centre_cells in the CI sample."""
    if tag == "nom25":
        return None
    if sample is None:
        return "all"
    return [tuple(int(k) for k in q) for q in spec.load()["ci_sample"]["centre_cells"]]


def vth_temperatures() -> list[float]:
    """The temperatures (C) of the nominal |Vth| extraction: the models' tnom (the sigma values'),
    the sign-off and the kit-comparison temperatures."""
    s = spec.load()
    return sorted({s["devices"]["vth_temperature"], s["temperature"]["signoff"], s["temperature"]["kit_compare"]})


def nominal_vth(run_dir: Path) -> tuple[shifts.Sigmas, dict]:
    s = spec.load()
    v = vth.extract_vth(run_dir, vth_temperatures())
    t0 = s["devices"]["vth_temperature"]
    sig = shifts.Sigmas.from_spec(v[("p", t0)], v[("n", t0)])
    table = {f"{k}_{t:g}C": x for (k, t), x in v.items()}
    (Path(run_dir) / "vth.json").write_text(json.dumps({"method": vth.method_text(), "vth": table}, indent=1))
    return sig, table


def prepare_all(cells: list[str], run_dir: Path, discover: bool = True) -> list:
    with ThreadPoolExecutor(max_workers=max(1, min(len(cells), os.cpu_count() or 1))) as ex:
        return list(ex.map(lambda c: charz.prepare(c, run_dir, discover=discover), cells))


def write_corner(ch: dict, run_dir: Path, tag: str, run: dict, vth_method: str) -> Path:
    ch["run"] = run
    ch["sigmas"]["method"] = vth_method
    (Path(run_dir) / f"char_{tag}.json").write_text(json.dumps(ch, indent=1))
    out = Path(run_dir) / "lib" / libwrite.liberty_name(tag)
    out.parent.mkdir(parents=True, exist_ok=True)
    libwrite.write_liberty(ch, out)
    return out


SAMPLES = ("ci",)


def sample_def(sample: str | None) -> dict:
    """What a sample runs: {"index_positions": [...] or None, "grid_arcs": rule or None}.
    None is the full job; "ci" is spec.toml [ci_sample]."""
    if sample is None:
        return {"index_positions": None, "grid_arcs": None}
    if sample not in SAMPLES:
        raise ValueError(f"unknown sample {sample!r}; samples: {', '.join(SAMPLES)}")
    c = spec.load()["ci_sample"]
    return {"index_positions": [int(k) for k in c["index_positions"]], "grid_arcs": c["grid_arcs"]}


def run(run_dir: Path, cells: list[str] | None = None, corners=CORNERS, do_grid: bool = True,
        command: str = "ucurve run", sample: str | None = None) -> dict:
    s = spec.load()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cells = cells or list(s["cells"]["written"])
    sd = sample_def(sample)
    info = run_info(command)
    info["sample"] = sample
    t0 = time.time()
    from .sim import spice
    stats = {"run": info, "cells": cells, "workers": spice.workers(), "sample": sample, "stages": {}}

    def stage(name: str, t_start: float) -> None:
        """The benchmark figures of a stage: wall time, and the meter of its ngspice processes."""
        m = spice.meter_read()
        wall = time.time() - t_start
        stats["stages"][name] = {"wall_s": wall, **m,
                                 "points_per_core_s": m["points"] / (wall * stats["workers"]) if wall > 0 else None,
                                 "ngspice_share": m["spice_s"] / (wall * stats["workers"]) if wall > 0 else None}
        spice.meter_reset()
    if sample:
        print(f"ucurve: the {sample} sample (spec.toml [ci_sample]): index positions {sd['index_positions']} of "
              f"the {s['temperature']['signoff']:g} C tables, grid arcs {sd['grid_arcs']}", flush=True)
    print(f"ucurve: nominal |Vth| ({vth.method_text()})", flush=True)
    spice.meter_reset()
    ts = time.time()
    sig, vt = nominal_vth(run_dir)
    stats["vth"] = vt
    stage("nominal threshold (Vth)", ts)
    print(f"ucurve: extraction and device discovery of {', '.join(cells)}", flush=True)
    ts = time.time()
    benches = prepare_all(cells, run_dir)
    stage("extraction and discovery", ts)
    temps = [s["temperature"]["signoff"], s["temperature"]["kit_compare"]]
    print(f"ucurve: model domain of the devices of {', '.join(cells)} at {', '.join(f'{t:g}' for t in temps)} C",
          flush=True)
    td = time.time()
    dom = domain.measure(benches, temps, sig, run_dir)
    dom["run"] = info
    domain.write(dom, run_dir)
    stage("model domain", td)
    dv = domain.verdict(dom)
    for axis, g in dv["groups"].items():
        print(f"ucurve:   {axis}: specification [{g['spec'][0]:g}, {g['spec'][1]:g}] sigma, measured "
              f"[{g['measured'][0]:g}, {g['measured'][1]:g}] sigma" + ("" if g["ok"] else f": {g['why']}"), flush=True)
    stats["corners"] = {}
    for tag in corners:
        temp, shift = corner_def(tag)
        print(f"ucurve: Liberty corner {tag} ({temp:g} C, shift {shift})", flush=True)
        ts = time.time()
        pos = sd["index_positions"] if tag != "nom25" else None
        ch = charz.characterize(benches, temp, shift, sig, run_dir, tag, refine=corner_refine(tag), positions=pos,
                                centres=corner_centres(tag, sample))
        ch["sample"] = sample
        lib = write_corner(ch, run_dir, tag, info, vth.method_text())
        # the corner's interconnect as the written Liberty holds it, paired by spec.toml [corner_rc]
        stats["corners"][tag] = {"liberty": str(lib.relative_to(run_dir)), **ch["stats"],
                                 "corner_rc": list(libwrite.corner_rc_of(lib))}
        stage(f"corner {tag}", ts)
    if do_grid:
        print(f"ucurve: grid of {', '.join(b.cell.short for b in benches)} at {s['temperature']['signoff']:g} C",
              flush=True)
        tg = time.time()
        grids = grid.run_grids(benches, s["temperature"]["signoff"], sig, run_dir, arc_rule=sd["grid_arcs"])
        stage(f"grid at {s['temperature']['signoff']:g} C", tg)
        stats["grid"] = {c: {k: g[k] for k in ("wall_s", "spice_s", "n_sims", "account_worst_rel")}
                         for c, g in grids.items()}
        ts = time.time()
        surf = surfaces.build(grids, sig, info)
        surfaces.write(surf, run_dir / "surfaces_all.json")
        stage("surface fits (no ngspice)", ts)
        if set(chain_cells()) <= set(cells):
            from .rsm import chain_opt
            from .sim import chain as chainsim
            shs = chain_opt.grid_shifts(sample)
            print(f"ucurve: the user's chain at {len(shs)} shifts at {s['temperature']['signoff']:g} C", flush=True)
            ts = time.time()
            chainsim.measure_chain_shifts(run_dir, shs, sig=sig)
            stage(f"chain at {s['temperature']['signoff']:g} C", ts)
    stats["wall_s"] = time.time() - t0
    import resource
    stats["python_peak_rss_mib"] = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024.0
    (run_dir / "stats.json").write_text(json.dumps(stats, indent=1))
    return stats
