"""The model domain: the device shifts on which the kit's models behave physically.

For each device kind, width, length and model bin that the written cells use, at each characterised
temperature, one ngspice process per temperature holds two copies of the device drawn as in the
cell (w, l, ad, as, pd, ps of one of its instances): one on (|Vgs| = |Vds| = vdd) and one off
(Vgs = 0, |Vds| = vdd), source and body on the source rail.  The bin each copy takes is confirmed
by the product's discovery probe (an xl probe on the bin must move the device's leff by the probe).
Each axis is swept alone over the levels of spec.toml [domain] (sweep_from .. sweep_to by
sweep_step, sigma units) with the product's shift lines, and the drain currents are printed.

Physical behaviour, judged at every step between neighbouring levels:
  threshold axes (dvth_p, dvth_n): on-current and off-current fall as |Vth| grows;
  length axes (dl_p, dl_n):        on-current falls as the length grows.
The measured domain of an axis is the widest run of levels around 0 on which every step of every
device of that kind at every temperature behaves so.  The model_domain check passes when the
specification's domain (spec.toml [domain]) lies inside the measured one.
"""
from __future__ import annotations

import json
from pathlib import Path

from .. import spec
from ..kit import models
from . import shifts, spice
from .spice import fmt

# which sweep of which device kind decides each axis, and the currents that must fall along it
AXIS_SWEEP = {"dvth_p": ("p", "vth", ("ion", "ioff")), "dvth_n": ("n", "vth", ("ion", "ioff")),
              "dl_p": ("p", "l", ("ion",)), "dl_n": ("n", "l", ("ion",))}
SWEEPS = ("vth", "l")


class DomainError(RuntimeError):
    pass


def sweep_levels() -> list[float]:
    d = spec.load()["domain"]
    a, b, h = float(d["sweep_from"]), float(d["sweep_to"]), float(d["sweep_step"])
    if not (a < 0 < b and h > 0):
        raise spec.SpecError(f"[domain] sweep {a} .. {b} by {h} does not span 0")
    n = round((b - a) / h)
    if abs(a + n * h - b) > 1e-9 or abs(round(-a / h) * h + a) > 1e-9:
        raise spec.SpecError(f"[domain] sweep {a} .. {b} by {h}: the step does not meet 0 and the ends")
    return [round(a + k * h, 9) for k in range(n + 1)]


def device_kinds(benches) -> list[dict]:
    """The distinct (model, w, l, bin) of the benches' devices, each with the cell instance it is
    drawn after (its parameters as extracted)."""
    out, seen = [], set()
    for b in benches:
        by_name = {d.name: d for d in b.net.devices}
        for ref in b.devs:
            d = by_name[ref.dev]
            if not ref.model:
                raise DomainError(f"{b.cell.short} {ref.dev}: no discovered bin (run the device discovery first)")
            bin_name = ref.model.split(":", 1)[1]
            key = (d.model, round(d.params["w"], 6), round(d.params["l"], 6), bin_name)
            if key in seen:
                continue
            seen.add(key)
            out.append({"model": d.model, "kind": d.kind, "w_um": d.params["w"], "l_um": d.params["l"],
                        "bin": bin_name, "cell": b.cell.short, "source": d.name,
                        "params": {k: v for k, v in d.params.items()}})
    return out


def _job(devs: list[dict], temp: float):
    s = spec.load()
    vdd = float(s["supply"]["vdd"])
    body = spice.header(f"model domain at {temp:g} C", Path(spice.TEMPLATES / "empty.sp"), temp)
    refs = []
    for k, d in enumerate(devs):
        n = d["kind"] == "n"
        params = " ".join(f"{p}={fmt(v)}" for p, v in d["params"].items())
        body += spice.render("bench_domain.sp", k=k, model=d["model"], params=params, source=d["source"],
                             cell=d["cell"], v_source=fmt(0.0 if n else vdd), v_drain=fmt(vdd if n else 0.0),
                             v_gate_on=fmt(vdd if n else 0.0))
        mname, base = models.subckt_model(d["model"])
        scale = float(s["process"]["scale"])
        cands = models.candidate_bins(d["model"], d["w_um"] * scale, d["l_um"] * scale)
        for role in ("on", "off"):
            inst = f"x{role}{k}"
            refs.append(models.DeviceRef(f"m.{inst}.{mname}", "", [f"{inst}:{base}.{c}" for c in cands],
                                         d["kind"], d["l_um"] * scale * 1e6, d["w_um"] * scale * 1e6, inst, d["source"]))
    prints = "print " + " ".join(f"i(vdon{k}) i(vdoff{k})" for k in range(len(devs)))
    return body, refs, prints


def measure(benches, temps: list[float], sig: shifts.Sigmas, run_dir: Path) -> dict:
    """Run the sweeps; returns the domain table (written to run_dir/domain.json by the caller)."""
    devs = device_kinds(benches)
    if not devs:
        raise DomainError("no devices to sweep")
    levels = sweep_levels()
    # the discovery confirms the bins and reads the nominal delvto of every copy; the sweep blocks
    # are written once the nominal values are known, so each temperature runs in two steps
    jobs, meta = [], []
    for temp in temps:
        body, refs, prints = _job(devs, temp)
        meta.append((temp, body, refs, prints))
    # step 1: discovery of every copy's bin and nominal delvto, one process per temperature
    disc = []
    for temp, body, refs, prints in meta:
        disc.append(spice.Job(f"domain_discover_{temp:g}C", body, [(0, "echo @@P 0")],
                              prologue=shifts.discovery_prologue(refs)))
    dres = spice.run_jobs(disc, run_dir, label="model domain: bins")
    nominals = [shifts.read_discovery(refs, r.prologue, deck=str(Path(run_dir) / j.name / "w0" / "deck.sp"))
                for (_, _, refs, _), r, j in zip(meta, dres, disc)]
    for (temp, body, refs, prints), nominal in zip(meta, nominals):
        for k, d in enumerate(devs):
            for role in ("on", "off"):
                got = next(r for r in refs if r.cell_inst == f"x{role}{k}").model.split(":", 1)[1]
                if got != d["bin"]:
                    raise DomainError(f"{d['model']} w={d['w_um']:g} l={d['l_um']:g}: the cell's instance "
                                      f"{d['cell']} {d['source']} takes {d['bin']}, the swept copy {got}")
    # step 2: the sweeps
    for (temp, body, refs, prints), nominal in zip(meta, nominals):
        blocks, idx = [], 0
        for sw in SWEEPS:
            for lv in levels:
                sh = shifts.zero()
                for kind in ("p", "n"):
                    sh[("dvth_" if sw == "vth" else "dl_") + kind] = lv
                blocks.append((idx, spice.render("point_domain.sp", idx=idx,
                                                 shift_lines=shifts.lines(refs, nominal, sh, sig), prints=prints)))
                idx += 1
        jobs.append(spice.Job(f"domain_{temp:g}C", body, blocks,
                              expect=tuple(f"i(vd{r}{k})" for k in range(len(devs)) for r in ("on", "off"))))
    res = spice.run_jobs(jobs, run_dir, label="model domain: sweeps")
    rows = []
    for temp, r in zip(temps, res):
        for k, d in enumerate(devs):
            row = {**{x: d[x] for x in ("model", "kind", "w_um", "l_um", "bin", "cell", "source")},
                   "temperature": temp}
            i = 0
            for sw in SWEEPS:
                ion, ioff = [], []
                for _ in levels:
                    ion.append(abs(r.values[i][f"i(vdon{k})"]))
                    ioff.append(abs(r.values[i][f"i(vdoff{k})"]))
                    i += 1
                row[sw] = {"ion": ion, "ioff": ioff}
            rows.append(row)
    return {"format": "ucurve domain 1", "levels": levels, "vdd": float(spec.load()["supply"]["vdd"]),
            "sigmas": {"vth_p": sig.vth_p, "vth_n": sig.vth_n}, "rows": rows}


# ------------------------------------------------------------------------------------------------
# the verdict: a pure function of the table

def _falls(series: list[float], i: int, j: int) -> bool:
    """The current falls from level i to level j (j = i + 1, the shift growing)."""
    return series[j] < series[i]


def measured(table: dict) -> dict:
    """{axis: {lo, hi, lower_break, upper_break}}: the widest run of sweep levels around 0 on which
    every step of every device of the axis's kind, at every temperature, behaves physically; a
    break names the first step that does not (device, temperature, current, levels, values)."""
    levels = [float(x) for x in table["levels"]]
    if 0.0 not in levels:
        raise DomainError("the sweep has no level 0")
    z = levels.index(0.0)
    out = {}
    for axis, (kind, sw, currents) in AXIS_SWEEP.items():
        rows = [r for r in table["rows"] if r["kind"] == kind]
        if not rows:
            raise DomainError(f"{axis}: no {kind}-type device in the table")
        for r in rows:
            for c in currents:
                s = r[sw][c]
                if len(s) != len(levels) or any(not isinstance(v, (int, float)) or v != v or v <= 0 for v in s):
                    raise DomainError(f"{axis}: {r['model']} w={r['w_um']:g} {r['temperature']:g} C: "
                                      f"{c} is not {len(levels)} positive numbers")

        def step_break(i):
            for r in rows:
                for c in currents:
                    s = r[sw][c]
                    if not _falls(s, i, i + 1):
                        return {"device": f"{r['model']} w={r['w_um']:g} l={r['l_um']:g} {r['bin']}",
                                "temperature": r["temperature"], "current": c,
                                "levels": [levels[i], levels[i + 1]], "values": [s[i], s[i + 1]]}
            return None

        hi, upper = z, None
        while hi < len(levels) - 1:
            b = step_break(hi)
            if b:
                upper = b
                break
            hi += 1
        lo, lower = z, None
        while lo > 0:
            b = step_break(lo - 1)
            if b:
                lower = b
                break
            lo -= 1
        out[axis] = {"lo": levels[lo], "hi": levels[hi], "lower_break": lower, "upper_break": upper}
    return out


def _brk(b) -> str:
    if not b:
        return "the sweep's end"
    word = {"ion": "on-current", "ioff": "off-current"}[b["current"]]
    return (f"{b['device']} at {b['temperature']:g} C: {word} {b['values'][0]:.4g} A at {b['levels'][0]:g} sigma, "
            f"{b['values'][1]:.4g} A at {b['levels'][1]:g} sigma")


def verdict(table: dict, dom: dict | None = None) -> dict:
    """The model_domain check: the specification's domain inside the measured one, per axis."""
    dom = dom or shifts.domain()
    try:
        m = measured(table)
    except (DomainError, KeyError, TypeError, ValueError) as e:
        return {"ok": False, "why": f"domain table cannot be judged: {e}", "groups": {}}
    groups = {}
    for axis in shifts.AXES:
        lo, hi = dom[axis]
        g = m[axis]
        ok_lo, ok_hi = g["lo"] <= lo, hi <= g["hi"]
        groups[axis] = {"spec": [lo, hi], "measured": [g["lo"], g["hi"]], "ok": ok_lo and ok_hi,
                        "lower_break": _brk(g["lower_break"]), "upper_break": _brk(g["upper_break"])}
        if not ok_lo:
            groups[axis]["why"] = f"the specification's lower limit {lo:g} sigma is below the measured {g['lo']:g}: {_brk(g['lower_break'])}"
        elif not ok_hi:
            groups[axis]["why"] = f"the specification's upper limit {hi:g} sigma is above the measured {g['hi']:g}: {_brk(g['upper_break'])}"
    return {"ok": all(g["ok"] for g in groups.values()), "why": "", "groups": groups}


def write(table: dict, run_dir: Path) -> Path:
    p = Path(run_dir) / "domain.json"
    p.write_text(json.dumps(table, indent=1))
    return p
