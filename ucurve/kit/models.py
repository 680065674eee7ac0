"""Device models of the kit: which BSIM4 bin an instance uses, and the instance paths ngspice gives.

The candidate bins of an instance are read from the kit's model file at run time: every bin whose
closed ranges hold its size (lmin <= L <= lmax, wmin <= W <= wmax; a size on a bin edge has two).
A discovery run then tells on the loaded circuit which candidate ngspice took, before any shift is
applied: charz.prepare (and domain.measure for its swept copies) runs the control lines of
shifts.discovery_prologue (an altermod probe of xl on each candidate bin; only the bin in use moves
the device's leff) and shifts.read_discovery reads them.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .. import spec


class ModelError(RuntimeError):
    pass


@dataclass
class Bin:
    index: int
    lmin: float
    lmax: float
    wmin: float
    wmax: float


def models_fet_file() -> Path:
    p = spec.kit_path("model_lib").parent / "continuous" / "models_fet.spice"
    if not p.is_file():
        raise ModelError(f"{p} is missing")
    return p


@lru_cache(maxsize=None)
def subckt_model(model_subckt: str) -> tuple[str, str]:
    """(device name inside the subcircuit, binned model base name) for e.g. sky130_fd_pr__nfet_01v8."""
    text = models_fet_file().read_text()
    m = re.search(r"^\.subckt\s+" + re.escape(model_subckt) + r"\s", text, re.M | re.I)
    if not m:
        raise ModelError(f"no subcircuit {model_subckt} in {models_fet_file()}")
    for line in text[m.end():].splitlines():
        s = line.strip()
        if s.lower().startswith(".ends"):
            break
        if s[:1] in ("M", "m"):
            f = s.split()
            return f[0].lower(), f[5]
    raise ModelError(f"{model_subckt}: no M device inside")


@lru_cache(maxsize=None)
def bins(base: str) -> list[Bin]:
    text = models_fet_file().read_text()
    out = []
    for m in re.finditer(r"^\.model\s+" + re.escape(base) + r"\.(\d+)\s+\w+\s*\n((?:\+.*\n){1,3})", text, re.M):
        body = m.group(2)
        vals = {}
        for k in ("lmin", "lmax", "wmin", "wmax"):
            mm = re.search(k + r"\s*=\s*([0-9.eE+-]+)", body)
            if not mm:
                raise ModelError(f"{base}.{m.group(1)}: no {k}")
            vals[k] = float(mm.group(1))
        out.append(Bin(int(m.group(1)), **vals))
    if not out:
        raise ModelError(f"no bins of {base}")
    return out


def candidate_bins(model_subckt: str, w_m: float, l_m: float) -> list[int]:
    """Bins whose closed range holds (w, l).  Where a size sits on a bin edge two bins qualify;
    the discovery run tells which one ngspice took."""
    _, base = subckt_model(model_subckt)
    eps = 1e-15
    hits = [b.index for b in bins(base)
            if b.lmin - eps <= l_m <= b.lmax + eps and b.wmin - eps <= w_m <= b.wmax + eps]
    if not hits:
        raise ModelError(f"{model_subckt} w={w_m:g} l={l_m:g}: no bin matches")
    return hits


@dataclass
class DeviceRef:
    """One transistor of a bench, as ngspice names it."""
    path: str            # m.xdut.x0.msky130_fd_pr__nfet_01v8
    model: str           # xdut.x0:nshort_model.40 once discovered; "" before
    candidates: list     # candidate model names
    kind: str            # n or p
    l_um: float
    w_um: float
    cell_inst: str       # xdut
    dev: str             # X0


def device_refs(netlist, inst: str) -> list[DeviceRef]:
    """The transistors of an extracted cell instantiated as `inst` (e.g. Xdut) in a bench."""
    scale = spec.load()["process"]["scale"]
    out = []
    for d in netlist.devices:
        mname, base = subckt_model(d.model)
        w = d.params["w"] * scale / (d.params.get("nf", 1.0))
        l = d.params["l"] * scale
        cands = candidate_bins(d.model, w, l)
        pre = f"{inst.lower()}.{d.name.lower()}"
        out.append(DeviceRef(f"m.{pre}.{mname}", "", [f"{pre}:{base}.{b}" for b in cands], d.kind, d.params["l"] * scale * 1e6,
                             d.params["w"] * scale * 1e6, inst, d.name))
    return out


def rename(refs: list[DeviceRef], inst: str) -> list[DeviceRef]:
    """The same cell's devices under another instance name (bins and nominal values are the cell's)."""
    out = []
    for r in refs:
        old = r.cell_inst.lower()
        new = inst.lower()
        out.append(DeviceRef(r.path.replace(f"m.{old}.", f"m.{new}.", 1),
                             r.model.replace(f"{old}.", f"{new}.", 1),
                             [c.replace(f"{old}.", f"{new}.", 1) for c in r.candidates],
                             r.kind, r.l_um, r.w_um, inst, r.dev))
    return out
