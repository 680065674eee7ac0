"""Nominal |Vth| of the two device types by the project's own ngspice run.

Method (stated in the specification): constant current.  A device of W/L = vth_w_um/vth_l_um at
|Vds| = vth_vds, source and body at 0, gate swept; |Vth| is the |Vgs| at which
|Id| = vth_icrit_per_square * W/L.  Run at the models' tnom (vth_temperature) for the sigma values,
and reported at every temperature the run uses.
"""
from __future__ import annotations

from pathlib import Path

from .. import spec
from . import spice
from .spice import fmt


def method_text() -> str:
    d = spec.load()["devices"]
    return (f"constant current: |Vgs| at |Id| = {d['vth_icrit_per_square']:g} A x W/L, "
            f"W/L = {d['vth_w_um']:g}/{d['vth_l_um']:g} um, |Vds| = {d['vth_vds']:g} V, "
            f"source and body at 0 V, ngspice dc sweep of Vgs in 1 mV steps")


def extract_vth(run_dir: Path, temps: list[float]) -> dict:
    """{(kind, temp): |Vth| in V} for kind in n, p."""
    s = spec.load()
    d = s["devices"]
    vdd = s["supply"]["vdd"]
    w, l = d["vth_w_um"], d["vth_l_um"]
    icrit = d["vth_icrit_per_square"] * w / l
    out = {}
    jobs = []
    for kind, model in (("n", d["nmos"]), ("p", d["pmos"])):
        sign = 1.0 if kind == "n" else -1.0
        for temp in temps:
            body = spice.header(f"vth {model} {temp:g} C", Path(spice.TEMPLATES / "empty.sp"), temp)
            body += spice.render("bench_vth.sp", model=model, w_um=fmt(w), l_um=fmt(l), w=fmt(w), l=fmt(l),
                                 vds=fmt(d["vth_vds"]), vds_signed=fmt(sign * d["vth_vds"]))
            blk = spice.render("point_vth.sp", idx=0, vg_start=0, vg_stop=fmt(sign * vdd),
                               vg_step=fmt(sign * 1e-3), icrit=fmt(icrit))
            jobs.append((kind, temp, spice.Job(f"vth_{kind}_{temp:g}", body, [(0, blk)], expect=("vt",))))

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=spice.workers()) as ex:
        res = list(ex.map(lambda j: spice.run_job(j[2], run_dir, 1, label=j[2].name), jobs))
    for (kind, temp, _), r in zip(jobs, res):
        v = abs(r.values[0]["vt"])
        if not (0.1 < v < 1.5):
            raise spice.SpiceError(f"vth {kind} at {temp} C: {v} V is not a threshold")
        out[(kind, temp)] = v
    return out
