"""Deck text of the independent ngspice path (checks/): the kit's model files, the circuit of a
deck, its shift lines and bin probe, shifts in sigma units, the lines of a transient run again.

The decks of checks/ are written as plain strings and share no code with the product's deck path
(ucurve.sim.spice, ucurve.sim.shifts, ucurve.kit.models, ucurve.sim.charz, ucurve.rsm.grid, ucurve.sim.domain,
ucurve/templates).  From ucurve this module takes only the specification (ucurve.spec: kit paths,
supply, [process] model section and scale, [grid] axes and sigma fractions, [domain]) and the
netlist parser (ucurve.kit.extract.parse_netlist).

A deck loads the kit's model library (section of the specification) and the cell once, then runs
every point with alter/altermod (Circuit):

* threshold shift: `alter @<device>[delvto]` = the instance's own kit delvto, read on the loaded
  circuit in the first control step, plus dvth for NMOS and minus dvth for PMOS (dvth is the
  change of |Vth|, positive = higher threshold);
* length shift: `altermod <instance>:<model base>.<bin> xl = dl` issued for every bin index of the
  device's model base; only the bin the instance uses exists in its scope, the others answer
  "no such device or model name".  The model base and its bin indices are read from the kit's
  model files at run time (kit_model).
* bin probe, at the start of every deck after the nominal delvto is read: an `op`, each device's
  leff read; `altermod <scope>:<base>.<bin> xl = probe(bin)` on every bin of the device's base,
  with a value of its own per bin index (PROBE_XL * (1 + bin/100)); a second `op`, leff read
  again; xl put back to 0 on every bin.  checks.indep_ngspice.run_points checks what it printed.

Shifts in sigma units: `sigma_to_si` checks a shift against the model domain of the
specification ([domain], closed intervals per axis, the reason of each refusal from
[domain.reason]) and converts it to the {"p": (dvth V, dl m), "n": (...)} form above, with
threshold 3 sigma = [grid] vth_3sigma_frac * the nominal |Vth| given for the device type and length
3 sigma = [grid] l_3sigma_frac * [grid] drawn_l_um.

Transients that stop early ("Timestep too small" at a ramp corner, seen with ngspice 45):
tran_with_retries writes the control lines that run one again in the same process with a smaller
largest step and print the end time reached, for the caller to check.

The circuit raises the error class it is given (default IndepError, the error of the independent
path; checks.indep_cap and checks.indep_chain pass their own); the rest here raises IndepError.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ucurve import spec
from ucurve.kit.extract import parse_netlist


class IndepError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------
# kit model files: the device subcircuit's MOSFET line, its model base and bin indices

@dataclass(frozen=True)
class KitModel:
    subckt: str          # sky130_fd_pr__nfet_01v8
    mos: str             # the M line's name inside the subcircuit, lower case
    base: str            # model base name, e.g. nshort_model
    bins: tuple          # bin indices that exist in the kit's files
    source: str          # file the subcircuit was found in


def _lib_section_files(lib: Path, section: str) -> list[Path]:
    text = lib.read_text()
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", text, re.M | re.S | re.I)
    if not m:
        raise IndepError(f"{lib}: no section .lib {section}")
    files = []
    for line in m.group(1).splitlines():
        f = line.split()
        if f and f[0].lower() == ".include":
            files.append((lib.parent / f[1].strip("'\"")).resolve())
    if not files:
        raise IndepError(f"{lib}: section {section} includes no file")
    return files


@lru_cache(maxsize=None)
def section_text(lib: Path, section: str) -> str:
    """The lines a deck of checks/ holds for the kit's models: the body of `.lib <section>` of `lib`,
    its `.param` lines as they stand and each `.include` by its absolute path.  ngspice loads the
    same models from these as from `.lib "<lib>" <section>` (tests/indep/test_indep_models.py runs
    a deck both ways), without reading the library's other sections (about 0.2 s a process against
    3.3 s).  A line of the section other than a comment, `.param` or `.include` is refused."""
    lib = Path(lib)
    if not lib.is_file():
        raise IndepError(f"the kit's model library {lib} does not exist")
    text = lib.read_text(errors="replace")
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", text, re.M | re.S | re.I)
    if not m:
        raise IndepError(f"{lib}: no section .lib {section}")
    keep = []
    for line in m.group(1).splitlines():
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        word = f[0].lower()
        if word == ".param":
            keep.append(line.strip())
        elif word == ".include" and len(f) == 2:
            path = (lib.parent / f[1].strip("'\"")).resolve()
            if not path.is_file():
                raise IndepError(f"{lib}: section {section} includes {path}, which does not exist")
            if re.search(r"[\s\"]", str(path)):
                raise IndepError(f"path with white space or quote cannot go into a deck: {path}")
            keep.append(f'.include "{path}"')
        else:
            raise IndepError(f"{lib}: section {section}: line {line.strip()!r} is neither .param nor .include")
    if not any(k.startswith(".include") for k in keep):
        raise IndepError(f"{lib}: section {section} includes no file")
    return "\n".join(keep) + "\n"


@lru_cache(maxsize=None)
def kit_model(subckt: str) -> KitModel:
    """Find `.subckt <subckt>` in the files of the kit's library section; read its M line."""
    s = spec.load()
    lib = spec.kit_path("model_lib")
    for path in _lib_section_files(lib, s["process"]["model_section"]):
        if not path.is_file():
            raise IndepError(f"{lib}: included file {path} does not exist")
        text = path.read_text(errors="replace")
        m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s(.*?)^\.ends", text, re.M | re.S | re.I)
        if not m:
            continue
        mos = base = None
        for line in m.group(1).splitlines():
            f = line.split()
            if f and f[0][0] in "Mm":
                if len(f) < 6:
                    raise IndepError(f"{path}: cannot read the MOSFET line of {subckt}: {line}")
                mos, base = f[0].lower(), f[5]
                break
        if not base:
            raise IndepError(f"{path}: subcircuit {subckt} has no MOSFET line")
        bins = sorted({int(b) for b in re.findall(rf"^\.model\s+{re.escape(base)}\.(\d+)\s", text,
                                                   re.M | re.I)})
        if not bins:
            raise IndepError(f"{path}: no .model {base}.<n> for {subckt}")
        # the length shift is written as xl = dl: the kit's bins must carry xl = 0
        for b in bins:
            mb = re.search(rf"^\.model\s+{re.escape(base)}\.{b}\s(.*?)(?=^\.model|^\.ends|\Z)", text,
                           re.M | re.S | re.I)
            xl = re.findall(r"\bxl\s*=\s*([^\s]+)", mb.group(1), re.I) if mb else []
            if len(xl) != 1 or float(xl[0]) != 0.0:
                raise IndepError(f"{path}: model {base}.{b} has xl {xl}; the length shift needs xl = 0")
        return KitModel(subckt, mos, base, tuple(bins), str(path))
    raise IndepError(f"{lib}: no .subckt {subckt} in section {s['process']['model_section']}")


# ---------------------------------------------------------------------------------------------
# circuit

@dataclass
class _Dev:
    name: str            # x0 (xs0.x0 in a deck of several instances)
    kind: str            # p / n
    path: str            # m.xdut.x0.msky130_fd_pr__nfet_01v8
    scope: str           # xdut.x0
    km: KitModel


class Circuit:
    """The cell of a deck: its ports, supply, devices (each device's model base and bins from the kit)
    and the deck's header, prologue (kit delvto, bin probe) and shift lines.

    instances: the names the deck gives the cell's instances; None: one instance, xdut, whose
    devices are named as in the netlist (x0, ...); else the devices of every instance, named
    <instance>.<device> (xs0.x0, ...), instance by instance.  error: the class every refusal here,
    and in checks.indep_ngspice.run_points, raises.  A deck of named instances may hold instances
    of further cells, from the same or other netlists (add_instances): every netlist is included
    once, and devs holds the devices of every instance, in the order the instances were added."""

    def __init__(self, netlist_path, cell_name: str, ports, temp_c: float, instances=None, error=IndepError):
        self.error = error
        netlist_path = Path(netlist_path)
        if not netlist_path.is_file():
            raise error(f"netlist {netlist_path} does not exist")
        nl = parse_netlist(netlist_path, cell_name)
        if ports is None:
            ports = list(nl.ports)
        ports = list(ports)
        if ports != list(nl.ports):
            raise error(f"{netlist_path}: ports {ports} given, the .subckt {cell_name} has {nl.ports}")
        s = spec.load()
        self.netlist = netlist_path.resolve()
        self.cell = cell_name
        self.ports = ports
        self.temp = float(temp_c)
        self.vdd = float(s["supply"]["vdd"])
        self.power = list(s["supply"]["power_pins"])
        self.ground = list(s["supply"]["ground_pins"])
        for p in self.power + self.ground:
            if p not in ports:
                raise error(f"{netlist_path}: supply pin {p} is not a port of {cell_name}")
        self.signals = [p for p in ports if p not in self.power + self.ground]
        self.nl = nl
        self.kinds = []                  # p / n of each device of the netlist
        for d in nl.devices:
            model = d.model.lower()
            if "pfet" in model:
                self.kinds.append("p")
            elif "nfet" in model:
                self.kinds.append("n")
            else:
                raise error(f"{netlist_path}: device {d.name} model {d.model} is neither nfet nor pfet")
        self.devs = []
        for inst in instances or ["xdut"]:
            for d, kind in zip(nl.devices, self.kinds):
                km = kit_model(d.model)
                scope = f"{inst}.{d.name.lower()}"
                name = d.name.lower() if instances is None else scope
                self.devs.append(_Dev(name, kind, f"m.{scope}.{km.mos}", scope, km))
        self.lib = spec.kit_path("model_lib")
        self.section = s["process"]["model_section"]
        self.scale = float(s["process"]["scale"])
        for p in (self.lib, self.netlist):
            if re.search(r"\s", str(p)):
                raise error(f"path with white space cannot go into a deck: {p}")
        self.instances = None if instances is None else list(instances)
        if self.instances is not None and len({i.lower() for i in self.instances}) != len(self.instances):
            raise error(f"instance names {self.instances}: each must be different")
        self.includes = [self.netlist]   # the netlists the deck includes, each once

    def add_instances(self, netlist_path, cell_name: str, instances, ports=None) -> "Circuit":
        """Instances of a further cell (or of this one again) in the same deck, for a deck of named
        instances only.  The cell is read as a Circuit of its own (same temperature and error
        class, with every check of __init__) and returned; its devices, named <instance>.<device>,
        are appended to devs; its netlist is included once (by its resolved path).  Refused: an
        instance name the deck already has, and a .subckt name that two included netlists both
        define (the deck would hold two definitions of it)."""
        if self.instances is None:
            raise self.error("add_instances: the deck's first cell has the single instance xdut")
        other = Circuit(netlist_path, cell_name, ports, self.temp, instances, self.error)
        taken = {i.lower() for i in self.instances}
        clash = [i for i in other.instances if i.lower() in taken]
        if clash:
            raise self.error(f"instance names {clash} are in the deck already")
        if other.netlist not in self.includes:
            defined = _subckt_names(other.netlist)
            for p in self.includes:
                both = sorted(defined & _subckt_names(p))
                if both:
                    raise self.error(f"{other.netlist} and {p} both define .subckt {', '.join(both)}: "
                                     "a deck includes one definition of a name")
            self.includes.append(other.netlist)
        self.instances += other.instances
        self.devs += other.devs
        return other

    def out_width(self, out: str) -> float:
        """Smaller of the summed PMOS and NMOS widths (um) of devices with drain or source on out."""
        w = {"p": 0.0, "n": 0.0}
        for d, kind in zip(self.nl.devices, self.kinds):
            if out in (d.d, d.s):
                w[kind] += d.params["w"] * d.params.get("m", 1.0)
        on = [v for v in w.values() if v > 0]
        if not on:
            raise self.error(f"{self.netlist}: output {out} is on no device's drain or source")
        return min(on)

    def header(self, title: str, instance_lines=None) -> str:
        """The deck up to its own sources: the kit's models, the netlists (each once), the instance
        lines (None: xdut on the ports of the same names) and the supply sources v_<pin>."""
        if instance_lines is None:
            instance_lines = [f"xdut {' '.join(self.ports)} {self.cell}"]
        return (f"* {title}\n"
                f"* the kit's models: section {self.section} of {self.lib}\n"
                + section_text(self.lib, self.section)
                + f".option scale={self.scale:g}\n"
                f".option noinit\n"
                + "".join(f".include {p}\n" for p in self.includes)
                + f".temp {self.temp:g}\n"
                + "".join(ln + "\n" for ln in instance_lines)
                + "".join(f"v_{p.lower()} {p} 0 dc {fmt(self.vdd)}\n" for p in self.power)
                + "".join(f"v_{p.lower()} {p} 0 dc 0\n" for p in self.ground))

    def prologue(self) -> str:
        def read(name: str, param: str, tag: str) -> list:
            # each device's parameter into a vector <name><i>, printed in one line after the tag
            return ([f"let {name}{i} = {param_ref(d.path, param)}" for i, d in enumerate(self.devs)]
                    + [f"echo {tag}", "print " + " ".join(f"{name}{i}" for i in range(len(self.devs)))])

        def xl_every_bin(value) -> list:
            return [f"altermod {d.scope}:{d.km.base}.{b} xl = {fmt(value(b))}" for d in self.devs for b in d.km.bins]

        out = ["set num_threads=1", "set numdgt=10"] + read("nom", "delvto", "@@NOM")
        # bin probe: leff before and after xl = probe(bin) on every bin of every device, then xl = 0
        # (a vector made by let lives in the plot of its op: each set is printed before the next op)
        out += ["op"] + read("le0_", "leff", "@@PROBE") + xl_every_bin(probe_xl)
        out += ["op"] + read("le1_", "leff", "@@PROBE") + xl_every_bin(lambda b: 0.0) + ["destroy all"]
        return "\n".join(out) + "\n"

    def shift_lines(self, shift: dict, last_dl: dict) -> tuple[str, dict]:
        """alter/altermod lines of one shift; xl is issued only when it differs from last_dl."""
        sh = check_shift(shift)
        out, issued = [], {}
        for i, d in enumerate(self.devs):
            dvth, dl = sh[d.kind]
            sign = "+" if d.kind == "n" else "-"
            out.append(f"alter {param_ref(d.path, 'delvto')} = nom{i} {sign} ({fmt(dvth)})")
        for kind in ("p", "n"):
            dl = sh[kind][1]
            if last_dl.get(kind) == dl:
                continue
            issued[kind] = dl
            for d in self.devs:
                if d.kind != kind:
                    continue
                for b in d.km.bins:
                    out.append(f"altermod {d.scope}:{d.km.base}.{b} xl = {fmt(dl)}")
        return "\n".join(out) + "\n", issued


def _subckt_names(path: Path) -> set:
    """The .subckt names a netlist defines, in lower case (ngspice's names are not case sensitive)."""
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", Path(path).read_text(errors="replace"),
                                                    re.M | re.I)}


PROBE_XL = 1e-8        # m; the xl probe of bin b is PROBE_XL * (1 + b/100)
PROBE_REL = 1e-3       # leff must move by the probe within this fraction of it
PROBE_ISSUES = 2       # xl issues of the probe on every bin of every device: the probe and the reset


def probe_xl(b: int) -> float:
    """The xl probe (m) of bin index b, as written into the deck.  Probes of two bins are at least
    PROBE_XL/100 = 1e-10 m apart; the tolerance PROBE_REL * probe is at most 2e-11 m for bin
    indices up to 100 (the kit's bases have 48)."""
    return float(fmt(PROBE_XL * (1.0 + b / 100.0)))


def fmt(x: float) -> str:
    return f"{float(x):.10g}"


def param_ref(path: str, param: str) -> str:
    return f"@{path}[{param}]"


def check_shift(shift) -> dict:
    shift = shift or {}
    bad = set(shift) - {"p", "n"}
    if bad:
        raise IndepError(f"shift keys {sorted(bad)}: only 'p' and 'n' (each (dvth V, dl m))")
    out = {}
    for k in ("p", "n"):
        v = shift.get(k, (0.0, 0.0))
        if len(v) != 2:
            raise IndepError(f"shift[{k!r}] = {v!r}: want (dvth, dl)")
        out[k] = (float(v[0]), float(v[1]))
    return out


# ---------------------------------------------------------------------------------------------
# shifts in sigma units and the model domain of the specification

_AXIS = re.compile(r"^(dvth|dl)_([pn])$")


def _axes() -> list:
    axes = list(spec.load()["grid"]["axes"])
    for a in axes:
        if not _AXIS.match(a):
            raise IndepError(f"spec [grid] axes: {a!r} is not dvth_p, dvth_n, dl_p or dl_n")
    if sorted(axes) != sorted(["dvth_p", "dvth_n", "dl_p", "dl_n"]):
        raise IndepError(f"spec [grid] axes {axes}: want dvth_p, dvth_n, dl_p and dl_n")
    return axes


def domain_sigma() -> dict:
    """{axis: (lo, hi)} in sigma units: the closed intervals of spec.toml [domain]."""
    dom = spec.load().get("domain")
    if not isinstance(dom, dict):
        raise IndepError("spec.toml has no [domain] table")
    out = {}
    for a in _axes():
        v = dom.get(a)
        if (not isinstance(v, list) or len(v) != 2
                or not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in v)):
            raise IndepError(f"spec [domain] {a} = {v!r}: want [lower, upper] in sigma units")
        lo, hi = float(v[0]), float(v[1])
        if not (math.isfinite(lo) and math.isfinite(hi) and lo <= hi):
            raise IndepError(f"spec [domain] {a} = {v!r}: want finite lower <= upper")
        out[a] = (lo, hi)
    return out


def _domain_reason(axis: str, side: str) -> str:
    reasons = spec.load().get("domain", {}).get("reason", {})
    text = reasons.get(f"{axis}_{side}", reasons.get("default"))
    if not isinstance(text, str) or not text.strip():
        raise IndepError(f"spec [domain.reason] has neither {axis}_{side} nor default")
    return " ".join(text.split())


def sigma_to_si(shift_sigma: dict, vth_p: float, vth_n: float) -> dict:
    """A shift in sigma units ({axis: k}, missing axes 0) -> {"p": (dvth V, dl m), "n": (...)}.

    vth_p, vth_n: the nominal |Vth| (V) of the PMOS and NMOS type.  Threshold: dvth = k/3 *
    vth_3sigma_frac * |Vth| (the change of |Vth|, positive = higher threshold); length: dl = k/3 *
    l_3sigma_frac * drawn_l_um * 1e-6 m.  An unknown axis, a value that is not a finite number and
    a value outside the axis' closed interval of spec [domain] raise IndepError (one line, with the
    axis, the limit and the reason of spec [domain.reason]).
    """
    dom = domain_sigma()
    shift_sigma = dict(shift_sigma or {})
    for a in shift_sigma:
        if a not in dom:
            raise IndepError(f"unknown shift axis {a!r}: the axes are {', '.join(dom)}")
    vals = {}
    for a, (lo, hi) in dom.items():
        v = shift_sigma.get(a, 0.0)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(float(v)):
            raise IndepError(f"shift {a} = {v!r}: not a finite number of sigma")
        v = float(v)
        if v < lo:
            raise IndepError(f"shift {a} = {v:.10g} sigma is outside the model domain: below its lower "
                             f"limit {lo:g} sigma ({_domain_reason(a, 'lower')})")
        if v > hi:
            raise IndepError(f"shift {a} = {v:.10g} sigma is outside the model domain: above its upper "
                             f"limit {hi:g} sigma ({_domain_reason(a, 'upper')})")
        vals[a] = v
    vth = {"p": vth_p, "n": vth_n}
    for k, v in vth.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not (math.isfinite(v) and v > 0):
            raise IndepError(f"nominal |Vth| of the {k} type = {v!r}: want a finite positive value in V")
    g = spec.load()["grid"]
    vfrac, lfrac, l_m = float(g["vth_3sigma_frac"]), float(g["l_3sigma_frac"]), float(g["drawn_l_um"]) * 1e-6
    out = {}
    for k in ("p", "n"):
        out[k] = (vals[f"dvth_{k}"] / 3.0 * vfrac * float(vth[k]),
                  vals[f"dl_{k}"] / 3.0 * lfrac * l_m)
    return out


# ---------------------------------------------------------------------------------------------
# a transient run again with a smaller largest step

TMAX_STEPS = (1.0, 0.5, 0.25)   # largest transient step, in units of the specification's step


def tran_with_retries(name: str, k, tstep: float, tstop: float, tmax: float, steps=TMAX_STEPS) -> list:
    """The control lines of a transient to tstop that is run again with a smaller largest step
    (tmax times each of `steps` in turn) while it stops early ("Timestep too small" at a ramp
    corner); the end time reached is printed as <name>_end, for the caller to check.  Point k's
    retries are echoed as "@@RETRY k factor"."""
    lines = []
    for j, f in enumerate(steps):
        run_tran = f"tran {fmt(tstep)} {fmt(tstop)} 0 {fmt(tmax * f)}"
        if j == 0:
            lines.append(run_tran)
        else:
            lines += [f"if {name}_end < {fmt(tstop * (1 - 1e-9))}", f"echo @@RETRY {k} {f:g}",
                      "destroy all", run_tran, "end"]
        lines.append(f"let {name}_end = time[length(time)-1]")
    return lines + [f"print {name}_end"]
