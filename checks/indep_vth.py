"""The independent path's own nominal |Vth|, and the check of the product's |Vth| against it.

Criterion (specification, [devices]): constant current.  One device of W/L = vth_w_um/vth_l_um,
|Vds| = vth_vds, source and body at 0 V; |Vth| is the |Vgs| at which |Id| = vth_icrit_per_square
* W/L.  The product finds it by a DC sweep of Vgs in 1 mV steps and an interpolated crossing
(ucurve.sim.vth).  This module takes another route: bisection on DC operating points.  One ngspice
process per (device type, temperature) loads the models once and, in a control loop, halves the
bracket [0, vdd] of |Vgs| BISECTIONS times: each step alters the gate source to the bracket's
midpoint, runs `op`, and keeps the half in which |Id| crosses the criterion.  The loop is limited
by count (BISECTIONS steps, each `op` within the iteration limit DC_ITL); after it, two more
operating points at the ends of the final bracket print |Id|, and the bracket must hold the
crossing (|Id| below the criterion at its lower end, at or above it at its upper end) and be
narrower than VTH_TOL.  |Vth| is the bracket's midpoint.

Every ngspice process runs under checks.indep_ngspice.run_guarded: the wall-clock guard of spec
[sim] deck_wall_limit_s and the output guard of spec [sim] deck_output_limit_mib; their expiry, a
non-zero exit status, an error line, a missing or unreadable value raise VthCheckError naming the
deck.  Own deck text; shares nothing with ucurve.sim.vth or ucurve/templates.  From ucurve it takes
only the specification (ucurve.spec).

The |Vth| of each (type, temperature) is kept for the rest of the process and in the work folder
(vth_<type>_<T>C.json, with the model, geometry, criterion and count limits it was found with;
reused only when all of them match).

sigma_volts() converts a shift in sigma units to volts and metres with this |Vth| (by
checks.indep_deck.sigma_to_si, which applies the model domain).
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from checks import indep_deck, indep_ngspice
from checks.indep_ngspice import NUM
from ucurve import spec


class VthCheckError(RuntimeError):
    pass


BISECTIONS = 34          # bracket vdd / 2**34 = 1.0e-10 V at vdd = 1.8 V
VTH_TOL = 1e-9           # V; the final bracket must be narrower
DC_ITL = 100             # Newton iterations of one operating point (.option itl1)
KINDS = ("n", "p")


def _f(x: float) -> str:
    return f"{float(x):.12g}"


def wall_limit_s() -> float:
    """spec.toml [sim] deck_wall_limit_s: the wall-clock guard of one ngspice process."""
    return indep_ngspice.wall_limit_s(None, VthCheckError)


def setup(kind: str, temp_c: float) -> dict:
    """Everything |Vth| of (kind, temp_c) depends on, from the specification."""
    if kind not in KINDS:
        raise VthCheckError(f"device kind {kind!r}: want 'n' or 'p'")
    if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)) or not math.isfinite(temp_c):
        raise VthCheckError(f"temperature {temp_c!r}: want a finite number of degrees C")
    s = spec.load()
    d = s["devices"]
    try:
        lib = spec.kit_path("model_lib")
    except spec.SpecError as e:
        raise VthCheckError(f"the kit's models: {e}") from None
    w, l = float(d["vth_w_um"]), float(d["vth_l_um"])
    return {"kind": kind, "temp_c": float(temp_c), "model": d["nmos"] if kind == "n" else d["pmos"],
            "model_lib": str(lib), "model_section": s["process"]["model_section"],
            "scale": float(s["process"]["scale"]), "w_um": w, "l_um": l, "vds": float(d["vth_vds"]),
            "icrit": float(d["vth_icrit_per_square"]) * w / l, "vdd": float(s["supply"]["vdd"]),
            "bisections": BISECTIONS, "tol_v": VTH_TOL, "dc_itl": DC_ITL}


def _deck(st: dict) -> str:
    sign = 1.0 if st["kind"] == "n" else -1.0
    neg = "" if sign > 0 else "-"
    for p in (st["model_lib"],):
        if re.search(r"[\s\"]", p):
            raise VthCheckError(f"path with white space or quote cannot go into a deck: {p}")
    return (f"* checks.indep_vth: |Vgs| at |Id| = {_f(st['icrit'])} A of {st['model']} at {st['temp_c']:g} C "
            f"(bisection on operating points)\n"
            f"* the kit's models: section {st['model_section']} of {st['model_lib']}\n"
            + indep_deck.section_text(Path(st["model_lib"]), st["model_section"])
            + f".option scale={_f(st['scale'])} itl1={st['dc_itl']}\n"
            f".temp {st['temp_c']:g}\n"
            f"xq nd ng 0 0 {st['model']} w={_f(st['w_um'])} l={_f(st['l_um'])}\n"
            f"vds nd 0 {_f(sign * st['vds'])}\n"
            f"vgs ng 0 0\n"
            ".control\n"
            "set num_threads=1\n"
            "set numdgt=13\n"
            # a first operating point holds the loop's vectors (its plot stays current between steps)
            "op\n"
            "set home = $curplot\n"
            "let lo = 0\n"
            f"let hi = {_f(st['vdd'])}\n"
            "let steps = 0\n"
            f"repeat {st['bisections']}\n"
            "  let mid = (lo + hi) / 2\n"
            f"  alter @vgs[dc] = {neg}mid\n"
            "  op\n"
            "  let idd = abs(i(vds))\n"
            f"  if idd >= {_f(st['icrit'])}\n"
            "    set above = 1\n"
            "  else\n"
            "    set above = 0\n"
            "  end\n"
            "  destroy $curplot\n"
            "  setplot $home\n"
            "  if $above = 1\n"
            "    let hi = mid\n"
            "  else\n"
            "    let lo = mid\n"
            "  end\n"
            "  let steps = steps + 1\n"
            "end\n"
            "print steps lo hi\n"
            f"alter @vgs[dc] = {neg}lo\n"
            "op\n"
            "let id_lo = abs(i(vds))\n"
            "print id_lo\n"
            "destroy $curplot\n"
            "setplot $home\n"
            f"alter @vgs[dc] = {neg}hi\n"
            "op\n"
            "let id_hi = abs(i(vds))\n"
            "print id_hi\n"
            "quit\n"
            ".endc\n"
            ".end\n")


def _run_ngspice(deck: Path, limit_s: float) -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise VthCheckError(f"{deck}: ngspice is not on PATH")
    log, err = deck.with_suffix(".log"), deck.with_suffix(".err")
    # the wall-clock and output guards of checks.indep_ngspice.run_guarded; their expiry raises
    # VthCheckError
    rc, _ = indep_ngspice.run_guarded([exe, "-b", deck.name], deck.parent, log, err, limit_s, str(deck),
                                      error=VthCheckError, env=dict(os.environ, OMP_NUM_THREADS="1"))
    out, errtext = log.read_text(), err.read_text()
    if rc != 0:
        tail = [ln for ln in (errtext + out).splitlines() if ln.strip()][-3:]
        raise VthCheckError(f"{deck}: ngspice exit {rc} ({'; '.join(tail)}); see {err}")
    bad = [ln.strip() for ln in (out + "\n" + errtext).splitlines()
           if re.search(r"\berror\b|\bwarning\b|no such|not available|cannot|singular|too small|failed",
                        ln, re.I)]
    if bad:
        raise VthCheckError(f"{deck}: ngspice said: {'; '.join(bad[:3])}; see {log} and {err}")
    return out


def _value(out: str, name: str, deck: Path) -> float:
    got = re.findall(rf"^{re.escape(name)}\s*=\s*({NUM})\s*$", out, re.M)
    if len(got) != 1:
        raise VthCheckError(f"{deck}: {len(got)} values of {name} in the output (want one); see "
                            f"{deck.with_suffix('.log')}")
    x = float(got[0])
    if not math.isfinite(x):
        raise VthCheckError(f"{deck}: {name} = {got[0]} is not finite")
    return x


def measure(st: dict, workdir: Path) -> dict:
    """Run the bisection deck of setup st; {"vth", "lo", "hi", "id_lo", "id_hi", "steps", "deck"}."""
    limit = wall_limit_s()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"vth_{st['kind']}_{st['temp_c']:g}C.sp"
    deck.write_text(_deck(st))
    out = _run_ngspice(deck, limit)
    steps = _value(out, "steps", deck)
    lo, hi = _value(out, "lo", deck), _value(out, "hi", deck)
    id_lo, id_hi = _value(out, "id_lo", deck), _value(out, "id_hi", deck)
    if steps != st["bisections"]:
        raise VthCheckError(f"{deck}: {steps:g} bisection steps ran, want {st['bisections']}")
    if not (0.0 <= lo < hi <= st["vdd"]) or hi - lo > st["tol_v"]:
        raise VthCheckError(f"{deck}: final bracket [{lo!r}, {hi!r}] V is not inside [0, {st['vdd']:g}] "
                            f"or not narrower than {st['tol_v']:g} V")
    if not (id_lo < st["icrit"] <= id_hi):
        raise VthCheckError(f"{deck}: the final bracket [{lo:.12g}, {hi:.12g}] V does not hold the crossing: "
                            f"|Id| = {id_lo:.6g} A and {id_hi:.6g} A at its ends, criterion {st['icrit']:.6g} A")
    if lo == 0.0 or hi == st["vdd"]:
        raise VthCheckError(f"{deck}: the bracket ends at a limit of [0, vdd] ({lo:g}, {hi:g} V): no crossing inside")
    return {"vth": (lo + hi) / 2.0, "lo": lo, "hi": hi, "id_lo": id_lo, "id_hi": id_hi,
            "steps": int(steps), "deck": str(deck)}


# ---------------------------------------------------------------------------------------------
# |Vth| per (kind, temperature): kept in the process and in the work folder

_MEM: dict = {}
_LOCK = threading.Lock()
_KEY_LOCKS: dict = {}


def _memo_key(st: dict) -> str:
    return json.dumps(st, sort_keys=True)


def _cache_file(workdir: Path, st: dict) -> Path:
    return Path(workdir) / f"vth_{st['kind']}_{st['temp_c']:g}C.json"


def _from_file(path: Path, st: dict):
    if not path.is_file():
        return None
    try:
        d = json.loads(path.read_text())
    except ValueError as e:
        raise VthCheckError(f"{path}: cannot be read ({e}); remove it to measure again") from None
    if not isinstance(d, dict) or d.get("setup") != st:
        return None                      # made with another model, geometry, criterion or limit
    r = d.get("result")
    ok = isinstance(r, dict) and all(isinstance(r.get(k), (int, float)) and not isinstance(r.get(k), bool)
                                     and math.isfinite(r[k]) for k in ("vth", "lo", "hi", "id_lo", "id_hi"))
    if not ok or not (r["lo"] <= r["vth"] <= r["hi"] and r["hi"] - r["lo"] <= st["tol_v"]
                      and r["id_lo"] < st["icrit"] <= r["id_hi"]):
        raise VthCheckError(f"{path}: not a |Vth| result of this setup; remove it to measure again")
    return r


def result(kind: str, temp_c: float, workdir) -> dict:
    """The full result of measure() for (kind, temp_c), from the process, the work folder or ngspice."""
    st = setup(kind, temp_c)
    key = _memo_key(st)
    with _LOCK:
        klock = _KEY_LOCKS.setdefault(key, threading.Lock())
    with klock:
        path = _cache_file(workdir, st)
        with _LOCK:
            r = _MEM.get(key)
        if r is None:
            r = _from_file(path, st)
        if r is None:
            r = measure(st, workdir)
        if not path.is_file():       # the work folder keeps what was used, measured here or not
            Path(workdir).mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps({"setup": st, "result": r}, indent=1))
        with _LOCK:
            _MEM[key] = r
        return r


def vth(kind: str, temp_c: float, workdir) -> float:
    """The independent nominal |Vth| (V) of device type kind ('n' or 'p') at temp_c."""
    return result(kind, temp_c, workdir)["vth"]


def _workers() -> int:
    n = int(spec.load()["sim"]["workers"])
    env = os.environ.get("UCURVE_WORKERS")
    if env:
        n = int(env)
    if n <= 0:
        n = len(os.sched_getaffinity(0))
    return max(1, n)


def vth_many(pairs, workdir) -> dict:
    """{(kind, temp): |Vth|} for every pair, the missing ones run side by side."""
    pairs = list(dict.fromkeys((k, float(t)) for k, t in pairs))
    if not pairs:
        raise VthCheckError("no (kind, temperature) to measure")
    with ThreadPoolExecutor(max_workers=max(1, min(_workers(), len(pairs)))) as ex:
        got = list(ex.map(lambda p: vth(p[0], p[1], workdir), pairs))
    return dict(zip(pairs, got))


# ---------------------------------------------------------------------------------------------
# the check of the product's |Vth|, and the sigma conversion

_KEY = re.compile(r"([np])_(-?\d+(?:\.\d+)?)C")


def parse_table(vth_table) -> dict:
    """{"n_27C": V, ...} -> {key: (kind, temp, V)}.  Refused: not a table, no entry, a key that is
    not <n|p>_<T>C, a value that is not a finite positive number, a temperature with one type
    only, and a table without both types at the specification's vth_temperature (the sigma
    temperature)."""
    if not isinstance(vth_table, dict) or not vth_table:
        raise VthCheckError(f"|Vth| table {vth_table!r}: want {{'n_27C': V, 'p_27C': V, ...}}")
    out = {}
    for key, v in vth_table.items():
        m = _KEY.fullmatch(str(key))
        if not m:
            raise VthCheckError(f"|Vth| table: key {key!r} is not <n|p>_<temperature>C")
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not (math.isfinite(v) and v > 0):
            raise VthCheckError(f"|Vth| table: {key} = {v!r} is not a positive number of volts")
        out[key] = (m.group(1), float(m.group(2)), float(v))
    temps: dict = {}
    for kind, t, _ in out.values():
        temps.setdefault(t, set()).add(kind)
    for t, kinds in sorted(temps.items()):
        if kinds != set(KINDS):
            raise VthCheckError(f"|Vth| table: at {t:g} C only type {''.join(sorted(kinds))}; want n and p")
    t0 = float(spec.load()["devices"]["vth_temperature"])
    if t0 not in temps:
        raise VthCheckError(f"|Vth| table: no entry at the sigma temperature {t0:g} C "
                            f"(spec [devices] vth_temperature); keys {sorted(out)}")
    return out


def check(vth_table: dict, workdir) -> list[dict]:
    """One row per entry of the product's table: {"group": "nominal |Vth| <key>", "ref": own |Vth|,
    "model": the product's, "vth": the product's, "own_vth": own}, for gates.rel_verdict with
    spec [bounds] vth_indep_rel."""
    rows_in = parse_table(vth_table)
    own = vth_many([(k, t) for k, t, _ in rows_in.values()], workdir)
    rows = []
    for key, (kind, t, v) in sorted(rows_in.items()):
        o = own[(kind, t)]
        rows.append({"group": f"nominal |Vth| {key}", "ref": o, "model": v, "vth": v, "own_vth": o})
    return rows


def sigma_volts(shift_sigma: dict, workdir, temp_c: float | None = None) -> dict:
    """A shift in sigma units ({axis: k}) -> {"p": (dvth V, dl m), "n": (...)} with the independent
    |Vth| of both types at temp_c (default spec [devices] vth_temperature); the model domain is
    applied by checks.indep_deck.sigma_to_si."""
    t = float(spec.load()["devices"]["vth_temperature"]) if temp_c is None else float(temp_c)
    v = vth_many([("p", t), ("n", t)], workdir)
    return indep_deck.sigma_to_si(shift_sigma, v[("p", t)], v[("n", t)])
