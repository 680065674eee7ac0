"""Device shifts: PMOS and NMOS threshold (delvto) and drawn length (xl of the instance's bin).

Sign convention: a shift dvth_p or dvth_n is a change of |Vth| (positive = higher threshold, slower
and less leaky) for both device types.  In BSIM4 delvto adds to vth0; vth0 is negative for a PMOS,
so for a PMOS a positive delvto lowers |Vth|.  ucurve therefore writes
    NMOS: delvto = nominal + dvth        PMOS: delvto = nominal - dvth
where nominal is the delvto the kit's model already sets on that instance (read by the discovery
run; the tt pfet_01v8_hvt carries a non-zero one).  A length shift dl is applied as
xl = nominal xl + dl on the instance's own model bin (the kit has no bin below L = 0.15 um, so a
shorter device cannot be drawn).  Shifts are given in sigma units of each axis:
    dvth = k/3 * vth_3sigma_frac * |Vth|nominal(type),   dl = k/3 * l_3sigma_frac * drawn L.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from .. import spec
from .spice import fmt

AXES = ("dvth_p", "dvth_n", "dl_p", "dl_n")


def _grid(key: str):
    return lambda: float(spec.load()["grid"][key])


@dataclass(frozen=True)
class Sigmas:
    """The sigma values of a run.  vth_frac and l_frac are the specification's
    ([grid] vth_3sigma_frac and l_3sigma_frac, read when not given: the code holds no copy of them);
    a Sigmas rebuilt from a stored result (surfaces.json, grid_*.json) passes the stored ones."""
    vth_p: float          # nominal |Vth| of the PMOS type, V
    vth_n: float          # nominal |Vth| of the NMOS type, V
    vth_frac: float = field(default_factory=_grid("vth_3sigma_frac"))
    l_frac: float = field(default_factory=_grid("l_3sigma_frac"))

    @classmethod
    def from_spec(cls, vth_p: float, vth_n: float) -> "Sigmas":
        g = spec.load()["grid"]
        return cls(vth_p, vth_n, float(g["vth_3sigma_frac"]), float(g["l_3sigma_frac"]))

    def dvth(self, kind: str, k: float) -> float:
        return k / 3.0 * self.vth_frac * (self.vth_p if kind == "p" else self.vth_n)

    def dl(self, k: float, l_m: float) -> float:
        return k / 3.0 * self.l_frac * l_m


def zero() -> dict:
    return {a: 0.0 for a in AXES}


class DomainError(ValueError):
    """A shift outside the specification's model domain (spec.toml [domain])."""


def domain() -> dict:
    """{axis: (lower, upper)} in sigma units: the specification's model domain."""
    d = spec.load()["domain"]
    out = {}
    for a in AXES:
        lo, hi = (float(x) for x in d[a])
        if not lo <= 0.0 <= hi:
            raise spec.SpecError(f"[domain] {a} = [{lo}, {hi}] does not hold the nominal shift 0")
        out[a] = (lo, hi)
    return out


def domain_reason(axis: str, side: str) -> str:
    r = spec.load()["domain"]["reason"]
    return r.get(f"{axis}_{side}", r["default"])


def check(shift: dict) -> dict:
    """The shift with every axis filled in (0 where not given); refused with one line naming the
    axis, the limit and the reason when an axis is unknown, not a finite number or outside the
    model domain."""
    bad = set(shift) - set(AXES)
    if bad:
        raise ValueError(f"unknown shift axes {sorted(bad)}; the axes are {', '.join(AXES)}")
    dom = domain()
    out = zero()
    for k, v in shift.items():
        try:
            v = float(v)
        except (TypeError, ValueError):
            raise ValueError(f"shift {k} = {v!r} is not a number") from None
        if not math.isfinite(v):
            raise ValueError(f"shift {k} = {v} is not a finite number")
        lo, hi = dom[k]
        if v < lo:
            raise DomainError(f"shift {k} = {v:.12g} sigma is outside the model domain: below its lower limit "
                              f"{lo:g} sigma ({domain_reason(k, 'lower')})")
        if v > hi:
            raise DomainError(f"shift {k} = {v:.12g} sigma is outside the model domain: above its upper limit "
                              f"{hi:g} sigma ({domain_reason(k, 'upper')})")
        out[k] = v
    return out


def lines(devs, nominal: dict, shift: dict, sig: Sigmas) -> str:
    """alter/altermod lines that put every device of the bench at `shift` (sigma units)."""
    out = []
    for d in devs:
        d0, xl0 = nominal[d.path]
        kp = "p" if d.kind == "p" else "n"
        dv = sig.dvth(kp, shift["dvth_" + kp])
        delvto = d0 + dv if kp == "n" else d0 - dv
        dl = sig.dl(shift["dl_" + kp], d.l_um * 1e-6)
        out.append(f"alter @{d.path}[delvto] = {fmt(delvto)}")
        out.append(f"altermod {d.model} xl = {fmt(xl0 + dl)}")
    return "\n".join(out)


def discovery_prologue(devs, probe_dl: float = 1e-8) -> str:
    """Control lines that print each device's nominal delvto and, for each candidate bin, the bin's
    xl and the device's leff before and after a probe altermod of xl on that bin.  Only the bin the
    instance uses exists in its scope and moves leff by the probe; the probe is undone afterwards."""
    out = ["op"]
    for k, d in enumerate(devs):
        out += [f"print @{d.path}[delvto]",
                f"let le0_{k} = @{d.path}[leff]",
                f"print le0_{k}"]
        for c, m in enumerate(d.candidates):
            out += [f"let xl0_{k}_{c} = @{m}[xl]",
                    f"print xl0_{k}_{c}",
                    f"altermod {m} xl = {fmt(probe_dl)}",
                    "op",
                    f"let le1_{k}_{c} = @{d.path}[leff]",
                    f"print le1_{k}_{c}",
                    f"altermod {m} xl = 0"]
    return "\n".join(out)


class DiscoveryError(RuntimeError):
    """The discovery output lacks a value, holds one that cannot be a result, or no single bin responds."""


def read_discovery(devs, pro: dict, probe_dl: float = 1e-8, *, deck=None) -> dict:
    """{device path: (nominal delvto, nominal xl)}; sets each device's model to the bin in use.

    pro: the values the discovery_prologue printed (spice.run_deck's prologue values); deck: the
    deck that printed them, named in every error.  Each device's delvto and leff before the probes
    (le0) and its leff after each candidate bin's probe (le1) must be there, finite: a missing one
    raises, naming the device and the deck; nothing is taken in its place.  A bin's own xl (xl0) is
    printed only for the bin in the instance's scope (ngspice has no other), so it is absent for the
    others; the bin that responds (leff moved by the probe) must have it, equal to 0.  A bin whose
    probe moves leff by anything but 0 or the probe is an error too."""
    where = f"deck {deck}" if deck else "the discovery deck (its caller did not name it)"

    def need(key, d):
        if key not in pro:
            raise DiscoveryError(f"discovery: {d.path}: no value {key} in the output of {where}")
        v = pro[key]
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise DiscoveryError(f"discovery: {d.path}: {key} = {v!r} in the output of {where} is not a finite number")
        return float(v)

    tol = 1e-3 * abs(probe_dl)
    nominal = {}
    for k, d in enumerate(devs):
        delvto = need(f"@{d.path}[delvto]", d)
        le0 = need(f"le0_{k}", d)
        used = []
        for c, m in enumerate(d.candidates):
            moved = need(f"le1_{k}_{c}", d) - le0
            if abs(moved - probe_dl) < tol:
                used.append(c)
            elif abs(moved) >= tol:
                raise DiscoveryError(f"discovery: {d.path}: the probe of bin {m} moved leff by {moved:.6g} m, "
                                     f"neither 0 nor the probe {probe_dl:g} m ({where})")
        if len(used) != 1:
            raise DiscoveryError(f"discovery: {d.path}: {len(used)} of bins {d.candidates} respond to xl ({where})")
        c = used[0]
        xl0 = need(f"xl0_{k}_{c}", d)
        if xl0 != 0.0:
            raise DiscoveryError(f"discovery: {d.candidates[c]} has xl = {xl0}; the probe assumes 0 ({where})")
        d.model = d.candidates[c]
        nominal[d.path] = (delvto, 0.0)
    return nominal
