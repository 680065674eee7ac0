"""An independent ngspice path for ucurve's accuracy checks.

The decks here are written as plain strings and share no code with the product's deck path
(ucurve.sim.spice, ucurve.sim.shifts, ucurve.kit.models, ucurve.sim.charz, ucurve.rsm.grid, ucurve.sim.domain,
ucurve/templates).  From ucurve this module takes only the specification (ucurve.spec: kit paths,
supply, step, settle fraction, [grid] sigma fractions, [domain]) and the netlist parser
(ucurve.kit.extract.parse_netlist).

One ngspice process per call loads the kit's model library (section of the specification) and
the cell once, then runs every point with alter/altermod:

* threshold shift: `alter @<device>[delvto]` = the instance's own kit delvto, read on the loaded
  circuit in the first control step, plus dvth for NMOS and minus dvth for PMOS (dvth is the
  change of |Vth|, positive = higher threshold);
* length shift: `altermod <instance>:<model base>.<bin> xl = dl` issued for every bin index of the
  device's model base; only the bin the instance uses exists in its scope, the others answer
  "no such device or model name".  The number of those answers is counted: each device must have
  had exactly one bin altered, or the call raises.  The model base and its bin indices are read
  from the kit's model files at run time.
* bin probe, at the start of every deck after the nominal delvto is read: an `op`, each device's
  leff read; `altermod <scope>:<base>.<bin> xl = probe(bin)` on every bin of the device's base,
  with a value of its own per bin index (PROBE_XL * (1 + bin/100)); a second `op`, leff read
  again; xl put back to 0 on every bin.  Each device's leff must move by the probe of one bin
  (within PROBE_REL of it), or the call raises; that bin is the one ngspice gave the device, it is
  recorded ({device: "base.bin"} in last_info["bins"]), and it must be the only bin of the device
  that did not answer "no such device or model name" (the names in those answers are read in
  full; the 21-character cut is in ngspice's show/showmod listings, which are not used here).

Shifts in sigma units: `sigma_to_si` checks a shift against the model domain of the
specification ([domain], closed intervals per axis, the reason of each refusal from
[domain.reason]) and converts it to the {"p": (dvth V, dl m), "n": (...)} form above, with
threshold 3 sigma = [grid] vth_3sigma_frac * the nominal |Vth| given for the device type and length
3 sigma = [grid] l_3sigma_frac * [grid] drawn_l_um.

Transient points: two transients per point, each starting from the DC operating point of its
first input level, so that every measured edge starts from a settled circuit.  In each the
related pin makes two linear ramps (edge 1, 2) whose lo-hi threshold time equals the slew; the
side inputs are held.  The input edges follow the timing_sense given: in the first transient edge
1 makes the output rise if the sense is right (cell_rise, rise_transition), in the second it makes
it fall (cell_fall, fall_transition); each is measured from the start of edge 1 on the first
output crossing in the wanted direction after it (meas TD=; from the ramp start, so that a
negative delay stays measurable).  A wrong sense therefore gives the output edge of edge 2: a
large wrong value, not a failed measurement.  The output must be within settle_frac * vdd of a
rail at the start of each input edge; a point that is not is run again in a fresh process with a
four times longer hold, twice at most, and then raises.  The transient's largest step is 1 % of
four time constants of the load, between the specification's tran_step_ps and ten times it; a
transient that stops early ("Timestep too small" at a ramp corner, seen with ngspice 45) is run
again in the same process with half and then a quarter of that step, and the end time reached is
checked.

Leakage points, by the energy balance: a DC operating point per (state, shift), with ngspice's gmin
(the conductance it puts across every pn junction) at spec [sim] gmin_s and its reltol at
LEAK_RELTOL.  The leakage returned is the sum over every device of its dissipation: each current
BSIM4 reports of the device (channel, junctions, impact ionisation, GIDL and GISL, gate currents)
times the drop between the circuit nodes of the terminals it flows between (device_terms).  The
power the sources of the power pins and of the inputs deliver (V * I, positive when the source
delivers) is measured beside it, and the two must close within CLOSE_REL or CLOSE_ABS_NW, or the
call raises: a balance that does not close means a current is not counted.  The sum equals the
delivered power only when every current and every source is counted (the currents into a node
without a source add up to zero), so a definition that leaves out a source, or counts ngspice's
junction shunts as leakage, differs from it.  The product's per-device parts come from 0 V sources
in series with each terminal; this route reads the model's own currents instead.

Every ngspice process runs under run_guarded: a wall-clock guard (spec [sim] deck_wall_limit_s,
a timer thread that does not wait for output) and an output guard (spec [sim]
deck_output_limit_mib), each of which kills the process group and raises, naming the deck.

The other decks of the independent path take their pieces from here, each raising its own error
class: checks.indep_chain the circuit (_Circuit, with one instance per stage, the stages' cells
from one or several netlists), the runner with its checks (_run) and the thresholds;
checks.indep_cap the circuit, the runner of one process (run_guarded), the output reader
(_Output), check_exit and nosuch_answers; checks.indep_vth run_guarded.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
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


class _Circuit:
    """The cell of a deck: its ports, supply, devices (each device's model base and bins from the kit)
    and the deck's header, prologue (kit delvto, bin probe) and shift lines.

    instances: the names the deck gives the cell's instances; None: one instance, xdut, whose
    devices are named as in the netlist (x0, ...); else the devices of every instance, named
    <instance>.<device> (xs0.x0, ...), instance by instance.  error: the class every refusal here,
    and in _run, raises.  A deck of named instances may hold instances of further cells, from the
    same or other netlists (add_instances): every netlist is included once, and devs holds the
    devices of every instance, in the order the instances were added."""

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

    def add_instances(self, netlist_path, cell_name: str, instances, ports=None) -> "_Circuit":
        """Instances of a further cell (or of this one again) in the same deck, for a deck of named
        instances only.  The cell is read as a _Circuit of its own (same temperature and error
        class, with every check of __init__) and returned; its devices, named <instance>.<device>,
        are appended to devs; its netlist is included once (by its resolved path).  Refused: an
        instance name the deck already has, and a .subckt name that two included netlists both
        define (the deck would hold two definitions of it)."""
        if self.instances is None:
            raise self.error("add_instances: the deck's first cell has the single instance xdut")
        other = _Circuit(netlist_path, cell_name, ports, self.temp, instances, self.error)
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
                f".lib {self.lib} {self.section}\n"
                f".option scale={self.scale:g}\n"
                f".option noinit\n"
                + "".join(f".include {p}\n" for p in self.includes)
                + f".temp {self.temp:g}\n"
                + "".join(ln + "\n" for ln in instance_lines)
                + "".join(f"v_{p.lower()} {p} 0 dc {_f(self.vdd)}\n" for p in self.power)
                + "".join(f"v_{p.lower()} {p} 0 dc 0\n" for p in self.ground))

    def prologue(self) -> str:
        def read(name: str, param: str, tag: str) -> list:
            # each device's parameter into a vector <name><i>, printed in one line after the tag
            return ([f"let {name}{i} = {_at(d.path, param)}" for i, d in enumerate(self.devs)]
                    + [f"echo {tag}", "print " + " ".join(f"{name}{i}" for i in range(len(self.devs)))])

        def xl_every_bin(value) -> list:
            return [f"altermod {d.scope}:{d.km.base}.{b} xl = {_f(value(b))}" for d in self.devs for b in d.km.bins]

        out = ["set num_threads=1", "set numdgt=10"] + read("nom", "delvto", "@@NOM")
        # bin probe: leff before and after xl = probe(bin) on every bin of every device, then xl = 0
        # (a vector made by let lives in the plot of its op: each set is printed before the next op)
        out += ["op"] + read("le0_", "leff", "@@PROBE") + xl_every_bin(probe_xl)
        out += ["op"] + read("le1_", "leff", "@@PROBE") + xl_every_bin(lambda b: 0.0) + ["destroy all"]
        return "\n".join(out) + "\n"

    def shift_lines(self, shift: dict, last_dl: dict) -> tuple[str, dict]:
        """alter/altermod lines of one shift; xl is issued only when it differs from last_dl."""
        sh = _check_shift(shift)
        out, issued = [], {}
        for i, d in enumerate(self.devs):
            dvth, dl = sh[d.kind]
            sign = "+" if d.kind == "n" else "-"
            out.append(f"alter {_at(d.path, 'delvto')} = nom{i} {sign} ({_f(dvth)})")
        for kind in ("p", "n"):
            dl = sh[kind][1]
            if last_dl.get(kind) == dl:
                continue
            issued[kind] = dl
            for d in self.devs:
                if d.kind != kind:
                    continue
                for b in d.km.bins:
                    out.append(f"altermod {d.scope}:{d.km.base}.{b} xl = {_f(dl)}")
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
    return float(_f(PROBE_XL * (1.0 + b / 100.0)))


def _f(x: float) -> str:
    return f"{float(x):.10g}"


def _at(path: str, param: str) -> str:
    return f"@{path}[{param}]"


def _check_shift(shift) -> dict:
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
# running ngspice

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(r"^\s*([A-Za-z_][\w()#.]*)\s*=\s*(" + _NUM + r")(?:\s|$)")
_NOSUCH = re.compile(r"no such device or model name\s+(\S+?):(\S+)\.(\d+)\s*$", re.I)


@dataclass
class _Run:
    deck: Path
    blocks: dict          # point index -> {name: float}
    nominal: dict         # device name -> delvto
    seconds: float
    load_seconds: float   # to the first point: loading and the bin probe
    stderr: str
    tran_retries: list    # [point index, largest-step factor] of each transient run again
    bins: dict            # device name -> "base.bin" the bin probe found
    probe: dict           # device name -> (leff before, leff after the probe) in m


def wall_limit_s(limit_s: float | None = None, error=None) -> float:
    """The wall-clock guard of one ngspice process (s): limit_s when given, else the
    specification's [sim] deck_wall_limit_s.  Not a positive finite number: `error` (IndepError)."""
    error = error or IndepError
    if limit_s is None:
        sim = spec.load().get("sim", {})
        if "deck_wall_limit_s" not in sim:
            raise error("spec.toml [sim] has no deck_wall_limit_s (the wall-clock guard of one ngspice process)")
        limit_s = sim["deck_wall_limit_s"]
    if isinstance(limit_s, bool) or not isinstance(limit_s, (int, float)) or not (math.isfinite(limit_s) and limit_s > 0):
        raise error(f"wall-clock guard {limit_s!r} s: want a positive finite number of seconds")
    return float(limit_s)


def output_limit_bytes(error=None) -> int:
    """The output guard of one ngspice process: spec [sim] deck_output_limit_mib, in bytes."""
    error = error or IndepError
    v = spec.load().get("sim", {}).get("deck_output_limit_mib")
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not (math.isfinite(v) and v > 0):
        raise error(f"spec.toml [sim] deck_output_limit_mib = {v!r}: want a positive number of MiB")
    return int(v * 2 ** 20)


def run_guarded(cmd: list, cwd, stdout_path, stderr_path, limit_s: float | None, what: str,
                on_line=None, error=None, env=None) -> tuple[int, float]:
    """Run one ngspice process (cmd, in cwd) under two guards; returns (exit code, seconds).

    stdout goes line by line to stdout_path and to on_line(line) if given; stderr to stderr_path.
    The process runs in a session (process group) of its own.  Guards, each of which kills the
    whole process group and raises `error` (default IndepError) naming `what` (the deck):
    * wall clock: a timer thread, independent of anything the process prints, fires after limit_s
      (None: spec [sim] deck_wall_limit_s);
    * output: more than spec [sim] deck_output_limit_mib printed on stdout.
    An exception raised by on_line kills the process group too and is raised as it is.  The
    process is reaped before this returns or raises: no ngspice is left behind."""
    error = error or IndepError
    limit = wall_limit_s(limit_s, error)
    cap = output_limit_bytes(error)
    lock = threading.Lock()
    state = {"ended": False, "why": None}

    def kill(why: str | None) -> None:
        with lock:
            if state["ended"]:
                return           # reaped or about to be: its process group id may be reused
            if why and state["why"] is None:
                state["why"] = why
            try:
                os.killpg(proc.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass

    t0 = time.monotonic()
    with open(stdout_path, "w") as fout, open(stderr_path, "w") as ferr:
        proc = subprocess.Popen(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=ferr,
                                stdin=subprocess.DEVNULL, text=True, bufsize=1, env=env,
                                start_new_session=True)
        timer = threading.Timer(limit, kill, args=(f"ran past the wall-clock limit of {limit:g} s "
                                                   f"(spec [sim] deck_wall_limit_s) and was killed",))
        timer.daemon = True
        timer.start()
        printed = 0
        try:
            assert proc.stdout is not None
            for line in proc.stdout:
                fout.write(line)
                printed += len(line)           # characters: bytes for ngspice's ASCII output
                if printed > cap:
                    kill(f"printed more than {cap / 2 ** 20:.4g} MiB (spec [sim] deck_output_limit_mib) and "
                         f"was killed")
                    break
                if on_line is not None:
                    on_line(line)
        except BaseException:
            kill(None)
            raise
        finally:
            # the process has ended (waited for without reaping it), then it may no longer be killed
            os.waitid(os.P_PID, proc.pid, os.WEXITED | os.WNOWAIT)
            with lock:
                state["ended"] = True
            timer.cancel()
            rc = proc.wait()
            proc.stdout.close()
    seconds = time.monotonic() - t0
    if state["why"] is not None:
        raise error(f"{what}: ngspice {state['why']} after {seconds:.1f} s; see {stdout_path}")
    return rc, seconds


class _Output:
    """ngspice's stdout as the decks here tag it, read line by line (take): the values printed as
    "name = number" after @@NOM (nom: the kit delvto), after @@PROBE (probe: the bin probe's leff)
    and between "@@P k" and "@@D k" (blocks[k]: point k), names in lower case; "@@RETRY k f" (a
    transient run again, retries); the points that reached "@@D k" (done).  label: progress lines
    "[indep] <label>: <done>/<n_points> points" on stderr, every 5 s and at the last point."""

    def __init__(self, n_points: int, label: str | None = None):
        self.n_points, self.label = n_points, label
        self.nom: dict = {}
        self.probe: dict = {}
        self.blocks: dict = {}
        self.retries: list = []
        self.done: list = []
        self.t0 = self.last_print = time.monotonic()
        self.t_load = None               # s to the first point: loading the models and the prologue
        self._into = None

    def take(self, line: str) -> None:
        if line.startswith("@@NOM"):
            self._into = self.nom
        elif line.startswith("@@PROBE"):
            self._into = self.probe
        elif line.startswith("@@P "):
            self._into = self.blocks[int(line.split()[1])] = {}
            if self.t_load is None:
                self.t_load = time.monotonic() - self.t0
        elif line.startswith("@@RETRY "):
            self.retries.append(line.split()[1:])
        elif line.startswith("@@D "):
            self._into = None
            self.done.append(int(line.split()[1]))
            now = time.monotonic()
            if self.label and (now - self.last_print > 5.0 or len(self.done) == self.n_points):
                print(f"[indep] {self.label}: {len(self.done)}/{self.n_points} points, {now - self.t0:.1f} s",
                      file=sys.stderr, flush=True)
                self.last_print = now
        else:
            m = _LINE.match(line)
            if m and self._into is not None:
                self._into[m.group(1).lower()] = float(m.group(2))


def check_exit(rc: int, errtext: str, deck, err, error=IndepError) -> None:
    """A non-zero exit status of ngspice raises `error` naming the deck, with up to three of its
    error lines (the answers "no such device or model name" left out)."""
    if rc != 0:
        said = [ln.strip() for ln in errtext.splitlines()
                if ln.strip() and not _NOSUCH.search(ln)
                and re.search(r"error|could not|fail|no simulations", ln, re.I)][:3]
        raise error(f"{deck}: ngspice exit {rc}" + (f" ({'; '.join(said)})" if said else "") + f"; see {err}")


def nosuch_answers(errtext: str) -> tuple[dict, dict]:
    """The answers "no such device or model name <scope>:<base>.<bin>" on stderr: ({scope: number of
    answers}, {scope: {(base, bin)}}), scope and base in lower case."""
    counts: dict = {}
    said: dict = {}
    for ln in errtext.splitlines():
        m = _NOSUCH.search(ln)
        if m:
            sc = m.group(1).lower()
            counts[sc] = counts.get(sc, 0) + 1
            said.setdefault(sc, set()).add((m.group(2).lower(), int(m.group(3))))
    return counts, said


def _run(circ: _Circuit, workdir: Path, stem: str, body: str, points: list, label: str,
         issues: dict, timeout_s: float | None) -> _Run:
    """points: list of (index, control text).  issues: kind -> number of xl issues.  timeout_s: the
    wall-clock guard of the process (None: spec [sim] deck_wall_limit_s), see run_guarded.  Every
    refusal raises circ.error."""
    error = circ.error
    exe = shutil.which("ngspice")
    if not exe:
        raise error("ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    ctrl = [circ.prologue()]
    for k, text in points:
        ctrl.append(f"echo @@P {k}\n{text}echo @@D {k}\ndestroy all\n")
    deck = workdir / f"{stem}.sp"
    deck.write_text(body + ".control\n" + "".join(ctrl) + "quit\n.endc\n.end\n")
    log, err = workdir / f"{stem}.log", workdir / f"{stem}.err"
    out = _Output(len(points), label)
    try:
        rc, seconds = run_guarded([exe, "-b", deck.name], workdir, log, err, timeout_s, f"{deck} ({label})",
                                  out.take, error=error)
    except error as e:
        raise error(f"{e} ({len(out.done)} of {len(points)} points done)") from None
    errtext = err.read_text()
    check_exit(rc, errtext, deck, err, error)
    nominal = {d.name: out.nom[f"nom{i}"] for i, d in enumerate(circ.devs) if f"nom{i}" in out.nom}
    if len(nominal) != len(circ.devs):
        missing = [d.name for d in circ.devs if d.name not in nominal]
        raise error(f"{deck}: kit delvto not read for devices {missing}; see {log}")
    for k, _ in points:
        if k not in out.done:
            raise error(f"{deck}: point {k} did not run to its end; see {log}")
    # the answers "no such device or model name", per device scope and bin
    counts, nosuch = nosuch_answers(errtext)
    # bin probe: each device's leff must have moved by the probe of one of its bins
    leff = out.probe
    bins, probe = {}, {}
    for i, d in enumerate(circ.devs):
        if f"le0_{i}" not in leff or f"le1_{i}" not in leff:
            raise error(f"{deck}: bin probe: leff of device {d.scope} ({d.path}) not read; see {log}")
        before, after = leff[f"le0_{i}"], leff[f"le1_{i}"]
        moved = after - before
        hit = [b for b in d.km.bins if abs(moved - probe_xl(b)) <= PROBE_REL * probe_xl(b)]
        if len(hit) != 1:
            raise error(f"{deck}: bin probe: device {d.scope} ({d.km.subckt}): leff moved by "
                        f"{moved:.6g} m ({before:.10g} -> {after:.10g}) under xl = "
                        f"{PROBE_XL:g} * (1 + bin/100) on bins {d.km.base}.{d.km.bins[0]}.."
                        f"{d.km.bins[-1]}; {len(hit)} bins' probes match within {PROBE_REL:g}; see {log}")
        b = hit[0]
        others = {(d.km.base.lower(), x) for x in d.km.bins if x != b}
        said = nosuch.get(d.scope, set())
        if said != others:
            raise error(f"{deck}: bin probe: device {d.scope}: leff moved by the probe of "
                        f"{d.km.base}.{b}, but the bins that answered 'no such model' were "
                        f"{sorted(x for _, x in said)}, not every other bin; see {err}")
        bins[d.name] = f"{d.km.base}.{b}"
        probe[d.name] = (before, after)
    # every device must have had exactly one model bin altered per xl issue
    for d in circ.devs:
        want = (issues.get(d.kind, 0) + PROBE_ISSUES) * (len(d.km.bins) - 1)
        got = counts.get(d.scope, 0)
        if got != want:
            raise error(f"{deck}: device {d.scope}: {got} altermod answers 'no such model', "
                        f"expected {want} (one of {len(d.km.bins)} bins of {d.km.base} per issue); "
                        f"see {err}")
    return _Run(deck, out.blocks, nominal, seconds, out.t_load if out.t_load is not None else seconds, errtext,
                out.retries, bins, probe)


def _need(run: _Run, k: int, name: str, what: str) -> float:
    blk = run.blocks.get(k)
    if blk is None:
        raise IndepError(f"{run.deck}: point {k} ({what}) did not run; see {run.deck.with_suffix('.err')}")
    if name not in blk:
        hint = [ln for ln in run.stderr.splitlines() if name in ln.lower()][:2]
        raise IndepError(f"{run.deck}: point {k} ({what}): no value {name}"
                         + (f" ({'; '.join(hint)})" if hint else "") + f"; see {run.deck.with_suffix('.log')}")
    return blk[name]


# ---------------------------------------------------------------------------------------------
# transient arcs

SENSES = ("positive_unate", "negative_unate")
TMAX_STEPS = (1.0, 0.5, 0.25)   # largest transient step, in units of the specification's step


def tran_with_retries(name: str, k, tstep: float, tstop: float, tmax: float, steps=TMAX_STEPS) -> list:
    """The control lines of a transient to tstop that is run again with a smaller largest step
    (tmax times each of `steps` in turn) while it stops early ("Timestep too small" at a ramp
    corner); the end time reached is printed as <name>_end, for the caller to check.  Point k's
    retries are echoed as "@@RETRY k factor"."""
    lines = []
    for j, f in enumerate(steps):
        run_tran = f"tran {_f(tstep)} {_f(tstop)} 0 {_f(tmax * f)}"
        if j == 0:
            lines.append(run_tran)
        else:
            lines += [f"if {name}_end < {_f(tstop * (1 - 1e-9))}", f"echo @@RETRY {k} {f:g}",
                      "destroy all", run_tran, "end"]
        lines.append(f"let {name}_end = time[length(time)-1]")
    return lines + [f"print {name}_end"]
RETRIES = 2            # fresh runs of unsettled points, the hold four times longer each time
HOLD_GROWTH = 4.0


def _hold_s(tr_s: float, load_pf: float, w_out_um: float) -> float:
    """First guess of the time the output needs after a ramp (s): 0.5 ns + two ramps + four time
    constants of the load with 25 kOhm*um over the narrower summed device width on the output.
    A guess that is too short is caught by the settle check and the point is run again."""
    return 0.5e-9 + 2.0 * tr_s + 4.0 * (25e3 / w_out_um) * load_pf * 1e-12


def measure_arcs(netlist_path, cell_name, ports, temp_c, points, workdir, thresholds,
                 output: str | None = None, timeout_s: float | None = None) -> list[dict]:
    """cell_rise, cell_fall, rise_transition, fall_transition (ns) of each point, in order.

    point: dict(pin=, side={pin: 0/1}, sense="positive_unate"/"negative_unate", slew_ns=,
    load_pf=, shift={"p": (dvth V, dl m), "n": (...)}).  thresholds: dict(delay=, slew_lo=,
    slew_hi=) as fractions of vdd.
    """
    circ = _Circuit(netlist_path, cell_name, ports, temp_c)
    workdir = Path(workdir)
    th = _check_thresholds(thresholds)
    pts = [_check_point(circ, p, output, i, th) for i, p in enumerate(points)]
    if not pts:
        raise IndepError("measure_arcs: no points")
    holds = [_hold_s(p["tr_s"], p["load_pf"], circ.out_width(p["out"])) for p in pts]
    results: dict = {}
    todo = list(range(len(pts)))
    info = {"runs": []}
    measure_arcs.last_info = info
    for attempt in range(RETRIES + 1):
        stem = "arcs" if attempt == 0 else f"arcs_retry{attempt}"
        run, settled = _arcs_run(circ, workdir, stem, pts, todo, holds, th, timeout_s)
        info["runs"].append({"deck": str(run.deck), "points": len(todo), "seconds": run.seconds,
                             "load_seconds": run.load_seconds, "tran_retries": run.tran_retries,
                             "unsettled": [k for k in todo if settled[k] is not True]})
        info["nominal_delvto"] = run.nominal
        if "bins" in info and info["bins"] != run.bins:
            raise IndepError(f"{run.deck}: bin probe found {run.bins}, the first run {info['bins']}")
        info["bins"] = run.bins
        info["probe_leff"] = run.probe
        again = []
        for k in todo:
            if settled[k] is True:
                results[k] = _arc_values(run, k, pts[k])
            else:
                again.append(k)
        if not again:
            break
        if attempt == RETRIES:
            k = again[0]
            raise IndepError(f"{run.deck}: point {k} ({_describe(pts[k])}): output not within "
                             f"{spec.load()['sim']['settle_frac']:g} of a rail before an input edge "
                             f"({settled[k]}), hold {holds[k]*1e9:.3g} ns")
        for k in again:
            holds[k] *= HOLD_GROWTH
        todo = again
    out = []
    for k in range(len(pts)):
        r = dict(results[k])
        r["hold_ns"] = holds[k] * 1e9
        out.append(r)
    return out


measure_arcs.last_info = None


def _check_thresholds(th, error=IndepError) -> dict:
    try:
        d, lo, hi = float(th["delay"]), float(th["slew_lo"]), float(th["slew_hi"])
    except (KeyError, TypeError, ValueError) as e:
        raise error(f"thresholds {th!r}: want dict(delay=, slew_lo=, slew_hi=) ({e!r})") from None
    if not (0 < lo < hi < 1 and 0 < d < 1):
        raise error(f"thresholds {th!r}: want 0 < slew_lo < slew_hi < 1 and 0 < delay < 1")
    return {"delay": d, "lo": lo, "hi": hi}


def _check_point(circ: _Circuit, p: dict, output, i: int, th: dict) -> dict:
    try:
        pin, side, sense = p["pin"], dict(p.get("side") or {}), p["sense"]
        slew, load = float(p["slew_ns"]), float(p["load_pf"])
    except (KeyError, TypeError, ValueError) as e:
        raise IndepError(f"point {i} {p!r}: {e}") from None
    if sense not in SENSES:
        raise IndepError(f"point {i}: sense {sense!r} is not one of {SENSES}")
    inputs = [pin] + list(side)
    for q in inputs:
        if q not in circ.signals:
            raise IndepError(f"point {i}: {q} is not a signal port of {circ.cell} ({circ.signals})")
    if pin in side:
        raise IndepError(f"point {i}: related pin {pin} is also a side input")
    outs = [q for q in circ.signals if q not in inputs]
    if output is not None:
        if output not in outs:
            raise IndepError(f"point {i}: output {output} is not a free signal port ({outs})")
        rest = [q for q in outs if q != output]
        if rest:
            raise IndepError(f"point {i}: inputs {rest} of {circ.cell} have no value")
        outs = [output]
    if len(outs) != 1:
        raise IndepError(f"point {i}: ports {outs} of {circ.cell} are neither inputs with a value nor "
                         f"the one output")
    for q, v in side.items():
        if v not in (0, 1):
            raise IndepError(f"point {i}: side input {q} = {v!r}, want 0 or 1")
    if slew <= 0 or load < 0:
        raise IndepError(f"point {i}: slew {slew} ns, load {load} pF")
    return {"pin": pin, "side": side, "sense": sense, "slew_ns": slew, "load_pf": load,
            "shift": _check_shift(p.get("shift")), "out": outs[0],
            "tr_s": slew * 1e-9 / (th["hi"] - th["lo"])}   # full 0-100 % ramp


def _describe(p: dict) -> str:
    side = ",".join(f"{k}={v}" for k, v in p["side"].items())
    return (f"{p['pin']}->{p['out']} [{side}] {p['sense']} slew {p['slew_ns']:g} ns load "
            f"{p['load_pf']:g} pF shift {p['shift']}")


def _arcs_run(circ, workdir, stem, pts, todo, holds, th, timeout_s):
    s = spec.load()
    step = float(s["sim"]["tran_step_ps"]) * 1e-12
    vdd = circ.vdd
    t0 = 0.1e-9
    # input sources: every signal port that is an input of some point gets one
    inputs = sorted({q for k in todo for q in [pts[k]["pin"], *pts[k]["side"]]},
                    key=circ.signals.index)
    outs = sorted({pts[k]["out"] for k in todo})
    body = circ.header(f"checks.indep arcs: {circ.cell} at {circ.temp:g} C")
    body += "".join(f"vin_{q.lower()} {q} 0 pwl(0 0 1n 0)\n" for q in inputs)
    body += "".join(f"cload_{o.lower()} {o} 0 1f\n" for o in outs)
    ctrl = []
    last_dl: dict = {}
    issues = {"p": 0, "n": 0}
    timing = {}
    for k in todo:
        p = pts[k]
        tr = p["tr_s"]
        h = holds[k]
        ta = t0
        tb = ta + tr + h
        tstop = tb + tr + h
        timing[k] = (ta, tb, tstop)
        # largest step: 1 % of four time constants of the load (the guess of _hold_s), between the
        # specification's step and ten times it
        w_out = circ.out_width(p["out"])
        tau4 = 4.0 * (25e3 / w_out) * p["load_pf"] * 1e-12
        big = min(max(tau4 / 100.0, step), 10.0 * step)
        pos = p["sense"] == "positive_unate"
        lines = []
        sh, issued = circ.shift_lines(p["shift"], last_dl)
        lines.append(sh.rstrip("\n"))
        for kind, dl in issued.items():
            last_dl[kind] = dl
            issues[kind] += 1
        for o in outs:
            c = p["load_pf"] * 1e-12 if o == p["out"] else 0.0
            lines.append(f"alter @cload_{o.lower()}[capacitance] = {_f(c)}")
        times = [0.0, ta, ta + tr, tb, tb + tr, tstop]
        o, i = p["out"].lower(), p["pin"].lower()
        d, lo, hi = th["delay"] * vdd, th["lo"] * vdd, th["hi"] * vdd
        # Two transients, each from the DC operating point of its starting input level, so that
        # every measured edge starts from a settled circuit (no history of an earlier edge): in
        # the first the given sense makes the output rise at edge 1, in the second fall.
        for tag, out_edge in (("r", "rise"), ("f", "fall")):
            up_first = pos == (tag == "r")
            v0, v1 = (0.0, vdd) if up_first else (vdd, 0.0)
            in_edge = "rise" if up_first else "fall"
            for q in inputs:
                if q == p["pin"]:
                    vals = [v0, v0, v1, v1, v0, v0]
                elif q in p["side"]:
                    vals = [vdd * p["side"][q]] * 6
                else:
                    raise IndepError(f"point {k} ({_describe(p)}): input {q} has no value")
                pw = " ".join(f"{_f(t)} {_f(v)}" for t, v in zip(times, vals))
                lines.append(f"alter @vin_{q.lower()}[pwl] = [ {pw} ]")
            n = f"p{k}{tag}"
            # a transient that stops early is run again with a smaller largest step; the end time
            # reached is printed and checked
            lines += tran_with_retries(n, k, step, tstop, big)
            lines += [
                f"meas tran {n}_s1 find v({o}) at={_f(ta)}",
                f"meas tran {n}_s2 find v({o}) at={_f(tb)}",
            ]
            if tag == "r":
                lines += [
                    f"meas tran p{k}_cr trig v({i}) val={_f(d)} {in_edge}=1 td={_f(ta)} "
                    f"targ v({o}) val={_f(d)} rise=1 td={_f(ta)}",
                    f"meas tran p{k}_rt trig v({o}) val={_f(lo)} rise=1 td={_f(ta)} "
                    f"targ v({o}) val={_f(hi)} rise=1 td={_f(ta)}"]
            else:
                lines += [
                    f"meas tran p{k}_cf trig v({i}) val={_f(d)} {in_edge}=1 td={_f(ta)} "
                    f"targ v({o}) val={_f(d)} fall=1 td={_f(ta)}",
                    f"meas tran p{k}_ft trig v({o}) val={_f(hi)} fall=1 td={_f(ta)} "
                    f"targ v({o}) val={_f(lo)} fall=1 td={_f(ta)}"]
            lines.append("destroy all")
        ctrl.append((k, "\n".join(lines) + "\n"))
    run = _run(circ, workdir, stem, body, ctrl, f"{circ.cell} arcs ({stem})", issues, timeout_s)
    frac = float(s["sim"]["settle_frac"])
    settled = {}
    for k in todo:
        bad = []
        for tag in ("r", "f"):
            end = _need(run, k, f"p{k}{tag}_end", _describe(pts[k]))
            if end < timing[k][2] * (1 - 1e-6):      # printed with 10 digits (numdgt)
                said = [ln.strip() for ln in run.stderr.splitlines() if "too small" in ln][:1]
                raise IndepError(f"{run.deck}: point {k} ({_describe(pts[k])}): transient stopped at "
                                 f"{end*1e9:.4g} ns of {timing[k][2]*1e9:.4g} ns with largest steps "
                                 f"{[t * step for t in TMAX_STEPS]} s at least" + (f" ({said[0]})" if said else ""))
            for j, t in zip((1, 2), timing[k][:2]):
                v = _need(run, k, f"p{k}{tag}_s{j}", _describe(pts[k]))
                if not (abs(v) <= frac * vdd or abs(v - vdd) <= frac * vdd):
                    bad.append(f"v({pts[k]['out']}) = {v:.4g} V at edge {j} of transient {tag}, t = {t*1e9:.4g} ns")
        settled[k] = True if not bad else "; ".join(bad)
    return run, settled


def _arc_values(run: _Run, k: int, p: dict) -> dict:
    what = _describe(p)
    r = {}
    for key, name in (("cell_rise", "cr"), ("rise_transition", "rt"), ("cell_fall", "cf"),
                      ("fall_transition", "ft")):
        r[key] = _need(run, k, f"p{k}_{name}", what) * 1e9
    for key in ("rise_transition", "fall_transition"):
        if r[key] <= 0:
            raise IndepError(f"{run.deck}: point {k} ({what}): {key} = {r[key]:g} ns")
    return r


# ---------------------------------------------------------------------------------------------
# leakage: the energy balance

# What BSIM4 reports of each device at the operating point (`@<device>[<name>]`): its currents, in
# the type convention (the signs of an n-type device; a p-type device's are the negatives of its
# physical ones), and its drain-source voltage, whose sign says which way its channel conducts.
DEV_PARAMS = ("id", "ibd", "ibs", "isub", "igidl", "igisl", "igs", "igd", "igb", "igcs", "igcd", "vds")
# The terms of a device's dissipation that are summed (device_terms).
TERMS = ("channel", "junction", "impact", "gidl", "gate")
# Closure of the balance: |device sum - delivered| <= max(CLOSE_REL * delivered, CLOSE_ABS_NW).
# Measured 2026-12-18 on the six cells written then (xor2_1, a21oi_1, nor3_2, inv_8, nand2_1, buf_1), every state, the 20 unseen shifts and the 16 corners of the
# model domain, with LEAK_RELTOL and spec gmin_s: at 125 C (0.0107 to 639 nW) worst 3.8e-5 relative,
# 4.1e-7 nW, at the least leaking states, and 4.2e-6 where more than 1 nW flows; at 25 C a state
# leaks as little as 1e-6 nW, and the worst difference was 9.4e-7 nW: a source current is resolved
# to about 1e-16 A (rounding in the solution: VPB reads 1e-16 A when no device draws any).  With
# BSIM4's internal voltages instead of the node voltages the balance missed by up to 5.1e-5 (the
# diffusion resistances rsh * nrd and rsh * nrs are outside them).  Both limits are far below the
# leakage_power bound (spec [bounds] indep_dc_rel).
CLOSE_REL = 1e-4
CLOSE_ABS_NW = 1e-5
# ngspice's reltol in the leakage deck: at its default (1e-3) the Newton iteration stops before the
# device currents agree with the source currents to CLOSE_REL (a21oi_1 at 125 C under an unseen
# shift: 1.6e-4; xor2_1 9.3e-5).
LEAK_RELTOL = 1e-4


def device_terms(v: dict, volts: dict, kind: str) -> dict:
    """One device's dissipation (W) at a DC operating point, by term: each current that BSIM4
    reports of the device times the drop between the circuit nodes of the two terminals it flows
    between.  v: DEV_PARAMS -> value; volts: {"d", "g", "s", "b"} -> the node voltage (V) at the
    device's drain, gate, source and body as the netlist connects them; kind "n" or "p".

    With dV(a, b) = t * (V(a) - V(b)), t = +1 for n and -1 for p (the type convention of the
    currents), and D, S the instance's drain and source swapped when vds < 0 (BSIM4 computes the
    channel in the frame where D is the terminal at the higher potential: `id` >= 0 flows from D
    to S, impact ionisation `isub` from D into the body):

    channel  id * dV(D, S)
    impact   isub * dV(D, b)
    junction ibd * dV(b, d) + ibs * dV(b, s)        (body to drain and to source; ngspice's gmin
                                                    across each junction is in these currents)
    gidl     igidl * dV(d, b) + igisl * dV(s, b)    (GIDL at the drain, GISL at the source)
    gate     (igs + igcs) * dV(g, s) + (igd + igcd) * dV(g, d) + igb * dV(g, b)

    The sum is the sum over the four terminals of V(terminal) * the current into it, so it also
    holds what the drain and source diffusion resistances dissipate.  The kit's cards have no gate
    current (igcmod = igbmod = 0), so the gate term's directions are not exercised; a wrong one
    would show as a balance that does not close."""
    if kind not in ("n", "p"):
        raise IndepError(f"device kind {kind!r}: want 'n' or 'p'")
    t = 1.0 if kind == "n" else -1.0

    def dv(a: str, b: str) -> float:
        return t * (volts[a] - volts[b])

    drain, source = ("d", "s") if v["vds"] >= 0 else ("s", "d")
    return {
        "channel": v["id"] * dv(drain, source),
        "junction": v["ibd"] * dv("b", "d") + v["ibs"] * dv("b", "s"),
        "impact": v["isub"] * dv(drain, "b"),
        "gidl": v["igidl"] * dv("d", "b") + v["igisl"] * dv("s", "b"),
        "gate": (v["igs"] + v["igcs"]) * dv("g", "s") + (v["igd"] + v["igcd"]) * dv("g", "d")
                + v["igb"] * dv("g", "b"),
    }


def leakage_key() -> dict:
    """What a leakage measurement of this module depends on besides the circuit, the temperature,
    the states and the shifts: for the key of a cached result (a result measured otherwise is not
    to be reused)."""
    return {"route": "energy balance: device terms at node voltages", "terms": list(TERMS),
            "gmin_s": leak_gmin_s(), "reltol": LEAK_RELTOL, "close_rel": CLOSE_REL, "close_abs_nw": CLOSE_ABS_NW}


def leak_gmin_s() -> float:
    """spec [sim] gmin_s: ngspice's gmin (S) in the leakage deck."""
    v = spec.load().get("sim", {}).get("gmin_s")
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not (math.isfinite(v) and v > 0):
        raise IndepError(f"spec.toml [sim] gmin_s = {v!r}: want a positive conductance in S")
    return float(v)


def measure_leakage(netlist_path, cell_name, ports, temp_c, states, shifts, workdir,
                    timeout_s: float | None = None) -> list[dict]:
    """Leakage per (state, shift), in nW, states outer and shifts inner, by the energy balance.

    Each item: dict(state=, shift=, leakage=, delivered=, parts=, terms=, devices=):
    * leakage: the sum over every device of its dissipation (device_terms, the terms of TERMS), from
      the currents and voltages BSIM4 reports of the device at the DC operating point;
    * delivered: the power the sources deliver (V * I, positive when the source delivers), the sum
      of parts = {pin: nW} over the sources of the power pins (VPWR, VPB) and of the inputs;
    * terms: {term: nW} summed over the devices; devices: {device: nW}.
    The two sums must close (CLOSE_REL, CLOSE_ABS_NW), or the call raises IndepError naming the
    deck, the state and the shift: a balance that does not close means a current is not counted.
    The deck sets ngspice's gmin to spec [sim] gmin_s and its reltol to LEAK_RELTOL.
    timeout_s: the wall-clock guard of the ngspice process (None: spec [sim] deck_wall_limit_s).
    """
    measure_leakage.last_info = None
    circ = _Circuit(netlist_path, cell_name, ports, temp_c)
    states = [dict(s) for s in states]
    shifts = [_check_shift(sh) for sh in shifts]
    if not states or not shifts:
        raise IndepError("measure_leakage: no states or no shifts")
    inputs = list(states[0])
    for st in states:
        if list(st) != inputs:
            raise IndepError(f"states name different pins: {inputs} and {list(st)}")
        for q, v in st.items():
            if q not in circ.signals:
                raise IndepError(f"state {st}: {q} is not a signal port of {circ.cell} ({circ.signals})")
            if v not in (0, 1):
                raise IndepError(f"state {st}: {q} = {v!r}, want 0 or 1")
    vdd = circ.vdd
    gmin = leak_gmin_s()
    body = circ.header(f"checks.indep leakage: {circ.cell} at {circ.temp:g} C")
    body += f".option gmin={_f(gmin)} reltol={_f(LEAK_RELTOL)}\n"
    body += "".join(f"vin_{q.lower()} {q} 0 dc 0\n" for q in inputs)
    sources = [(p, f"v_{p.lower()}") for p in circ.power] + [(q, f"vin_{q.lower()}") for q in inputs]
    terminals = [(d.d, d.g, d.s, d.b) for d in circ.nl.devices]
    nodes = sorted({n for ts in terminals for n in ts})
    for n in nodes:
        if re.search(r"[\s()\[\]]", n):
            raise IndepError(f"{circ.netlist}: node name {n!r} cannot go into a vector expression")
    ctrl, items = [], []
    last_dl: dict = {}
    issues = {"p": 0, "n": 0}
    for st in states:
        for sh in shifts:
            k = len(items)
            items.append((st, sh))
            lines = []
            for q in inputs:
                lines.append(f"alter @vin_{q.lower()}[dc] = {_f(vdd * st[q])}")
            text, issued = circ.shift_lines(sh, last_dl)
            lines.append(text.rstrip("\n"))
            for kind, dl in issued.items():
                last_dl[kind] = dl
                issues[kind] += 1
            lines.append("op")
            lines.append("print " + " ".join(f"i({v})" for _, v in sources))
            # the voltage of every node a device terminal is on, and each device's currents
            lines += [f"let lv{j} = v({n if n in circ.ports else 'xdut.' + n})" for j, n in enumerate(nodes)]
            lines.append("print " + " ".join(f"lv{j}" for j in range(len(nodes))))
            for i, d in enumerate(circ.devs):
                lines += [f"let lk{i}_{q} = {_at(d.path, q)}" for q in DEV_PARAMS]
                lines.append("print " + " ".join(f"lk{i}_{q}" for q in DEV_PARAMS))
            ctrl.append((k, "\n".join(lines) + "\n"))
    run = _run(circ, Path(workdir), "leak", body, ctrl, f"{circ.cell} leakage", issues, timeout_s)
    out = []
    worst = 0.0
    for k, (st, sh) in enumerate(items):
        what = f"state {st} shift {sh}"
        parts = {}
        for pin, v in sources:
            i = _need(run, k, f"i({v})", what)
            volts = vdd if pin in circ.power else vdd * st[pin]
            parts[pin] = -volts * i * 1e9 if volts else 0.0
        delivered = sum(parts.values())
        terms = {t: 0.0 for t in TERMS}
        devices = {}
        volt = {n: _need(run, k, f"lv{j}", f"{what}, node {n}") for j, n in enumerate(nodes)}
        for i, d in enumerate(circ.devs):
            v = {q: _need(run, k, f"lk{i}_{q}", f"{what}, device {d.name}") for q in DEV_PARAMS}
            dt = device_terms(v, dict(zip("dgsb", (volt[n] for n in terminals[i]))), d.kind)
            for t in TERMS:
                terms[t] += dt[t] * 1e9
            devices[d.name] = sum(dt[t] for t in TERMS) * 1e9
        leak = sum(devices.values())
        diff = leak - delivered
        if not (math.isfinite(leak) and math.isfinite(delivered)) or \
                abs(diff) > max(CLOSE_REL * abs(delivered), CLOSE_ABS_NW):
            raise IndepError(
                f"{run.deck}: {what}: the energy balance does not close: device dissipation "
                f"{leak:.9g} nW (" + ", ".join(f"{t} {x:.6g}" for t, x in terms.items()) + "), power "
                f"delivered by the sources {delivered:.9g} nW (" + ", ".join(f"{p} {x:.6g}" for p, x in parts.items())
                + f"), difference {diff:.3g} nW beyond max({CLOSE_REL:g} relative, {CLOSE_ABS_NW:g} nW): "
                f"a current is not counted; see {run.deck.with_suffix('.log')}")
        if delivered:
            worst = max(worst, abs(diff / delivered))
        out.append({"state": st, "shift": sh, "leakage": leak, "delivered": delivered, "parts": parts,
                    "terms": terms, "devices": devices})
    measure_leakage.last_info = {"deck": str(run.deck), "points": len(items), "seconds": run.seconds,
                                 "load_seconds": run.load_seconds, "nominal_delvto": run.nominal,
                                 "bins": run.bins, "probe_leff": run.probe, "gmin_s": gmin,
                                 "reltol": LEAK_RELTOL, "worst_closure_rel": worst}
    return out


measure_leakage.last_info = None
