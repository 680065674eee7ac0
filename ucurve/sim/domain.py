"""The model domain: the device shifts on which the kit's models behave physically.

For each device kind, width, length and model bin that the written cells use, at each characterised
temperature, one ngspice process per temperature holds two copies of the device drawn as in the
cell (w, l, ad, as, pd, ps of one of its instances): one on (|Vgs| = |Vds| = vdd) and one off
(Vgs = 0, |Vds| = vdd), source and body on the source rail, the off copy's source on a 0 V meter of
its own.  The bin each copy takes is confirmed by the product's discovery probe (an xl probe on the
bin must move the device's leff by the probe).  Each axis is swept alone over the levels of spec.toml
[domain] (sweep_from .. sweep_to by sweep_step, sigma units) with the product's shift lines.

What is read, at each level, in one operating point at spec.toml [sim] gmin_s and [domain] abstol_a
and reltol (set back to gmin_tran_s and abstol_tran_a afterwards, as the leakage points do):
  ion          the on copy's drain current;
  ioff         the off copy's channel current as its BSIM4 instance reports it (@m...[id]): the
               drain current less the currents from the drain to the body (the junction ibd and GIDL
               igidl, which at 25 C are most of it), read directly rather than by that subtraction;
  ioff_source  the off copy's source-terminal current (0 V meter Vsoff): the channel and the source
               junction at 0 V; equal to ioff down to the rounding of ngspice's solution (docs/SPEC.md);
  ioff_drain   the off copy's drain current (channel, drain junction, GIDL), not judged;
  ioff_half    ioff again in a second operating point at half the gmin and half the abstol.

Physical behaviour, judged at every step between neighbouring levels:
  threshold axes (dvth_p, dvth_n): on-current and off-current fall as |Vth| grows;
  length axes (dl_p, dl_n):        on-current falls as the length grows.
A current falls when it falls by more than the simulator's resolution, ngspice's own tolerance on a
current: reltol * (the larger of the two values) + abstol (resolution()).  An equal value, or a change
within it, is no fall.  The off-current must also not move by more than that resolution when gmin and
abstol are halved, or the table cannot be judged.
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
# the series of each sweep (module docstring); format 1 read the off-current at the drain at
# ngspice's default gmin and recorded no resolution
SERIES = ("ion", "ioff", "ioff_source", "ioff_drain", "ioff_half")
FORMAT = "ucurve domain 2"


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


def settings() -> dict:
    """The operating point's settings of the domain deck, as the table records them."""
    s = spec.load()
    d = s["domain"]
    out = {"gmin_s": float(s["sim"]["gmin_s"]), "abstol_a": float(d["abstol_a"]), "reltol": float(d["reltol"])}
    if not all(v > 0 for v in out.values()):
        raise spec.SpecError(f"the domain deck's settings must be positive: {out}")
    return out


def resolution(a: float, b: float, res: dict) -> float:
    """ngspice's tolerance on a current between two values a and b: reltol times the larger plus
    abstol, at the settings `res` the table was measured with."""
    return float(res["reltol"]) * max(abs(a), abs(b)) + float(res["abstol_a"])


def point_block(idx: int, shift_lines: str, devs: list[dict]) -> str:
    """One sweep level: the operating point at the domain's settings, then again at half the gmin
    and half the abstol (ioff_half), then gmin and abstol set back."""
    s = spec.load()
    st = settings()
    chan = [f"@m.xoff{k}.{models.subckt_model(d['model'])[0]}[id]" for k, d in enumerate(devs)]
    n = range(len(devs))
    prints = "\n".join(f"let ich{k} = {c}" for k, c in zip(n, chan)) + "\nprint " + \
        " ".join(f"i(vdon{k}) i(vdoff{k}) i(vsoff{k}) ich{k}" for k in n)
    half = "\n".join(f"let ihalf{k} = {c}" for k, c in zip(n, chan)) + "\nprint " + " ".join(f"ihalf{k}" for k in n)
    return spice.render("point_domain.sp", idx=idx, shift_lines=shift_lines, prints=prints, prints_half=half,
                        gmin=fmt(st["gmin_s"]), abstol=fmt(st["abstol_a"]), reltol=fmt(st["reltol"]),
                        gmin_half=fmt(st["gmin_s"] / 2), abstol_half=fmt(st["abstol_a"] / 2),
                        gmin_tran=fmt(float(s["sim"]["gmin_tran_s"])),
                        abstol_tran=fmt(float(s["sim"]["abstol_tran_a"])))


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
    return body, refs


def measure(benches, temps: list[float], sig: shifts.Sigmas, run_dir: Path) -> dict:
    """Run the sweeps; returns the domain table (written to run_dir/domain.json by the caller)."""
    return measure_devices(device_kinds(benches), temps, sig, run_dir)


def measure_devices(devs: list[dict], temps: list[float], sig: shifts.Sigmas, run_dir: Path) -> dict:
    """The sweeps of the given devices (device_kinds' rows) at each temperature."""
    if not devs:
        raise DomainError("no devices to sweep")
    levels = sweep_levels()
    # the discovery confirms the bins and reads the nominal delvto of every copy; the sweep blocks
    # are written once the nominal values are known, so each temperature runs in two steps
    jobs, meta = [], []
    for temp in temps:
        body, refs = _job(devs, temp)
        meta.append((temp, body, refs))
    # step 1: discovery of every copy's bin and nominal delvto, one process per temperature
    disc = []
    for temp, body, refs in meta:
        disc.append(spice.Job(f"domain_discover_{temp:g}C", body, [(0, "echo @@P 0")],
                              prologue=shifts.discovery_prologue(refs)))
    dres = spice.run_jobs(disc, run_dir, label="model domain: bins")
    nominals = [shifts.read_discovery(refs, r.prologue, deck=str(Path(run_dir) / j.name / "w0" / "deck.sp"))
                for (_, _, refs), r, j in zip(meta, dres, disc)]
    for (temp, body, refs), nominal in zip(meta, nominals):
        for k, d in enumerate(devs):
            for role in ("on", "off"):
                got = next(r for r in refs if r.cell_inst == f"x{role}{k}").model.split(":", 1)[1]
                if got != d["bin"]:
                    raise DomainError(f"{d['model']} w={d['w_um']:g} l={d['l_um']:g}: the cell's instance "
                                      f"{d['cell']} {d['source']} takes {d['bin']}, the swept copy {got}")
    # step 2: the sweeps
    for (temp, body, refs), nominal in zip(meta, nominals):
        blocks, idx = [], 0
        for sw in SWEEPS:
            for lv in levels:
                sh = shifts.zero()
                for kind in ("p", "n"):
                    sh[("dvth_" if sw == "vth" else "dl_") + kind] = lv
                blocks.append((idx, point_block(idx, shifts.lines(refs, nominal, sh, sig), devs)))
                idx += 1
        jobs.append(spice.Job(f"domain_{temp:g}C", body, blocks,
                              expect=tuple(n for k in range(len(devs))
                                            for n in (f"i(vdon{k})", f"i(vdoff{k})", f"i(vsoff{k})", f"ich{k}",
                                                      f"ihalf{k}"))))
    res = spice.run_jobs(jobs, run_dir, label="model domain: sweeps")
    rows = []
    for temp, r in zip(temps, res):
        for k, d in enumerate(devs):
            row = {**{x: d[x] for x in ("model", "kind", "w_um", "l_um", "bin", "cell", "source")},
                   "temperature": temp}
            i = 0
            for sw in SWEEPS:
                ser = {c: [] for c in SERIES}
                for _ in levels:
                    v = r.values[i]
                    for c, name in (("ion", f"i(vdon{k})"), ("ioff", f"ich{k}"), ("ioff_source", f"i(vsoff{k})"),
                                    ("ioff_drain", f"i(vdoff{k})"), ("ioff_half", f"ihalf{k}")):
                        ser[c].append(abs(v[name]))
                    i += 1
                row[sw] = ser
            rows.append(row)
    return {"format": FORMAT, "levels": levels, "vdd": float(spec.load()["supply"]["vdd"]),
            "sigmas": {"vth_p": sig.vth_p, "vth_n": sig.vth_n}, "resolution": settings(), "rows": rows}


# ------------------------------------------------------------------------------------------------
# the verdict: a pure function of the table

def _falls(series: list[float], i: int, j: int, res: dict) -> bool:
    """The current falls from level i to level j (j = i + 1, the shift growing) by more than the
    simulator's resolution between the two values; an equal value, or a change within it, is no fall."""
    return series[i] - series[j] > resolution(series[i], series[j], res)


def _resolution_of(table: dict) -> dict:
    res = table.get("resolution")
    if not isinstance(res, dict):
        raise DomainError(f"the table (format {table.get('format', 'n/a')!r}) records no resolution "
                          f"(reltol, abstol) of its operating points")
    out = {}
    for k in ("reltol", "abstol_a"):
        v = res.get(k)
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not (v > 0) or v != v or v == float("inf"):
            raise DomainError(f"the table's resolution {k} = {v!r} is not a positive number")
        out[k] = float(v)
    return out


def _positive(s, n) -> bool:
    return isinstance(s, list) and len(s) == n and all(
        isinstance(v, (int, float)) and not isinstance(v, bool) and v == v and 0 < v < float("inf") for v in s)


def measured(table: dict) -> dict:
    """{axis: {lo, hi, lower_break, upper_break}}: the widest run of sweep levels around 0 on which
    every step of every device of the axis's kind, at every temperature, behaves physically; a
    break names the first step that does not (device, temperature, current, levels, values).
    A table whose off-current moves by more than the resolution when gmin and abstol are halved
    cannot be judged (DomainError)."""
    levels = [float(x) for x in table["levels"]]
    if 0.0 not in levels:
        raise DomainError("the sweep has no level 0")
    res = _resolution_of(table)
    z = levels.index(0.0)
    out = {}
    for axis, (kind, sw, currents) in AXIS_SWEEP.items():
        rows = [r for r in table["rows"] if r["kind"] == kind]
        if not rows:
            raise DomainError(f"{axis}: no {kind}-type device in the table")
        for r in rows:
            where = f"{axis}: {r['model']} w={r['w_um']:g} {r['temperature']:g} C"
            for c in currents:
                if not _positive(r[sw][c], len(levels)):
                    raise DomainError(f"{where}: {c} is not {len(levels)} positive numbers")
            if "ioff" in currents:
                a, h = r[sw]["ioff"], r[sw].get("ioff_half")
                if not _positive(h, len(levels)):
                    raise DomainError(f"{where}: ioff_half (the off-current at half the gmin and abstol) "
                                      f"is not {len(levels)} positive numbers")
                for k, (x, y) in enumerate(zip(a, h)):
                    if abs(x - y) > resolution(x, y, res):
                        raise DomainError(f"{where}: the off-current moves from {x:.6g} A to {y:.6g} A at "
                                          f"{levels[k]:g} sigma when gmin and abstol are halved, more than "
                                          f"the resolution {resolution(x, y, res):.3g} A: not resolved")

        def step_break(i):
            for r in rows:
                for c in currents:
                    s = r[sw][c]
                    if not _falls(s, i, i + 1, res):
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
    word = {"ion": "on-current", "ioff": "off-current (channel)"}[b["current"]]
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
