"""An independent look at the reported nominal |Vth|: one DC operating point per device type at
|Vgs| = the reported |Vth| (the specification's geometry and |Vds|), whose |Id| must be the
constant-current criterion.  Own deck text; shares nothing with ucurve.vth or ucurve/templates."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from ucurve import spec


class VthCheckError(RuntimeError):
    pass


def current_at(model: str, vgs: float, vds: float, temp_c: float, w_um: float, l_um: float, workdir: Path) -> float:
    s = spec.load()
    lib = spec.pdk_root() / s["process"]["model_lib"]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"id_{model}_{temp_c:g}.sp"
    deck.write_text(
        f"* checks.indep_vth: drain current of {model} at Vgs = {vgs:.6g} V\n"
        f".lib \"{lib}\" {s['process']['model_section']}\n"
        f".option scale={s['process']['scale']}\n.temp {temp_c:g}\n"
        f"xdev nd ng 0 0 {model} w={w_um:g} l={l_um:g}\n"
        f"vds nd 0 {vds:.6g}\nvgs ng 0 {vgs:.6g}\n"
        ".control\nset num_threads=1\nset numdgt=10\nop\nprint i(vds)\n.endc\n.end\n")
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True, timeout=600,
                       stdin=subprocess.DEVNULL)
    m = re.search(r"^i\(vds\)\s*=\s*(\S+)", r.stdout, re.M)
    if r.returncode != 0 or not m:
        raise VthCheckError(f"{deck}: no drain current (exit {r.returncode})")
    return abs(float(m.group(1)))


def check(vth_table: dict, workdir: Path) -> list[dict]:
    """vth_table: {"n_27C": V, "p_27C": V, ...} as ucurve reports it; one row per entry."""
    d = spec.load()["devices"]
    icrit = d["vth_icrit_per_square"] * d["vth_w_um"] / d["vth_l_um"]
    rows = []
    for key, v in sorted(vth_table.items()):
        kind, t = key.split("_")
        temp = float(t.rstrip("C"))
        sign = 1.0 if kind == "n" else -1.0
        model = d["nmos"] if kind == "n" else d["pmos"]
        i = current_at(model, sign * v, sign * d["vth_vds"], temp, d["vth_w_um"], d["vth_l_um"], workdir)
        rows.append({"group": f"nominal |Vth| {key}", "ref": icrit, "model": i, "vth": v})
    return rows
