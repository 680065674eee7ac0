"""An independent ngspice path for ucurve's accuracy checks.

The decks here are written as plain strings and share no code with the product's deck path
(ucurve.spice, ucurve.shifts, ucurve.models, ucurve.charz, ucurve.grid, ucurve.domain,
ucurve/templates).  From ucurve this module takes only the specification (ucurve.spec: kit paths,
supply, step, settle fraction, [grid] sigma fractions, [domain]) and the netlist parser
(ucurve.extract.parse_netlist).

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

Leakage points: DC operating point per (state, shift); power delivered (V * I, positive when the
source delivers) by the sources of the power pins and of the inputs.
"""
from __future__ import annotations

import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ucurve import spec
from ucurve.extract import parse_netlist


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
    name: str            # x0
    kind: str            # p / n
    path: str            # m.xdut.x0.msky130_fd_pr__nfet_01v8
    scope: str           # xdut.x0
    km: KitModel


class _Circuit:
    def __init__(self, netlist_path, cell_name: str, ports, temp_c: float):
        netlist_path = Path(netlist_path)
        if not netlist_path.is_file():
            raise IndepError(f"netlist {netlist_path} does not exist")
        nl = parse_netlist(netlist_path, cell_name)
        if ports is None:
            ports = list(nl.ports)
        ports = list(ports)
        if ports != list(nl.ports):
            raise IndepError(f"{netlist_path}: ports {ports} given, the .subckt {cell_name} has {nl.ports}")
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
                raise IndepError(f"{netlist_path}: supply pin {p} is not a port of {cell_name}")
        self.signals = [p for p in ports if p not in self.power + self.ground]
        self.devs = []
        self.nl = nl
        for d in nl.devices:
            model = d.model.lower()
            if "pfet" in model:
                kind = "p"
            elif "nfet" in model:
                kind = "n"
            else:
                raise IndepError(f"{netlist_path}: device {d.name} model {d.model} is neither nfet nor pfet")
            km = kit_model(d.model)
            scope = f"xdut.{d.name.lower()}"
            self.devs.append(_Dev(d.name.lower(), kind, f"m.{scope}.{km.mos}", scope, km))
        self.lib = spec.kit_path("model_lib")
        self.section = s["process"]["model_section"]
        self.scale = float(s["process"]["scale"])
        for p in (self.lib, self.netlist):
            if re.search(r"\s", str(p)):
                raise IndepError(f"path with white space cannot go into a deck: {p}")

    def out_width(self, out: str) -> float:
        """Smaller of the summed PMOS and NMOS widths (um) of devices with drain or source on out."""
        w = {"p": 0.0, "n": 0.0}
        for d, dv in zip(self.nl.devices, self.devs):
            if out in (d.d, d.s):
                w[dv.kind] += d.params["w"] * d.params.get("m", 1.0)
        on = [v for v in w.values() if v > 0]
        if not on:
            raise IndepError(f"{self.netlist}: output {out} is on no device's drain or source")
        return min(on)

    def header(self, title: str) -> str:
        return (f"* {title}\n"
                f".lib {self.lib} {self.section}\n"
                f".option scale={self.scale:g}\n"
                f".option noinit\n"
                f".include {self.netlist}\n"
                f".temp {self.temp:g}\n"
                f"xdut {' '.join(self.ports)} {self.cell}\n"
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


def _run(circ: _Circuit, workdir: Path, stem: str, body: str, points: list, label: str,
         issues: dict, timeout_s: float | None) -> _Run:
    """points: list of (index, control text).  issues: kind -> number of xl issues."""
    exe = shutil.which("ngspice")
    if not exe:
        raise IndepError("ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    ctrl = [circ.prologue()]
    for k, text in points:
        ctrl.append(f"echo @@P {k}\n{text}echo @@D {k}\ndestroy all\n")
    deck = workdir / f"{stem}.sp"
    deck.write_text(body + ".control\n" + "".join(ctrl) + "quit\n.endc\n.end\n")
    log, err = workdir / f"{stem}.log", workdir / f"{stem}.err"
    t0 = time.monotonic()
    t_load = None
    blocks: dict = {}
    nominal: dict = {}
    leff: dict = {}
    cur = None
    in_nom = in_probe = False
    done = 0
    tran_retries: list = []
    last_print = t0
    with open(log, "w") as flog, open(err, "w") as ferr:
        proc = subprocess.Popen([exe, "-b", deck.name], cwd=workdir, stdout=subprocess.PIPE,
                                stderr=ferr, stdin=subprocess.DEVNULL, text=True, bufsize=1)
        try:
            for line in proc.stdout:
                flog.write(line)
                if timeout_s is not None and time.monotonic() - t0 > timeout_s:
                    proc.kill()
                    raise IndepError(f"{deck}: timeout after {timeout_s:g} s ({done}/{len(points)} points)")
                if line.startswith("@@NOM"):
                    in_nom = True
                    continue
                if line.startswith("@@PROBE"):
                    in_nom, in_probe = False, True
                    continue
                if line.startswith("@@P "):
                    in_nom = in_probe = False
                    cur = int(line.split()[1])
                    blocks[cur] = {}
                    if t_load is None:
                        t_load = time.monotonic() - t0
                    continue
                if line.startswith("@@RETRY "):
                    tran_retries.append(line.split()[1:])
                    continue
                if line.startswith("@@D "):
                    cur = None
                    done += 1
                    now = time.monotonic()
                    if now - last_print > 5.0 or done == len(points):
                        print(f"[indep] {label}: {done}/{len(points)} points, {now - t0:.1f} s",
                              file=sys.stderr, flush=True)
                        last_print = now
                    continue
                m = _LINE.match(line)
                if m and in_nom and m.group(1).startswith("nom"):
                    nominal[circ.devs[int(m.group(1)[3:])].name] = float(m.group(2))
                elif m and in_probe and re.fullmatch(r"le[01]_\d+", m.group(1)):
                    leff[m.group(1)] = float(m.group(2))
                elif m and cur is not None:
                    blocks[cur][m.group(1).lower()] = float(m.group(2))
            rc = proc.wait(timeout=timeout_s)
        finally:
            if proc.poll() is None:
                proc.kill()
                proc.wait()
    seconds = time.monotonic() - t0
    errtext = err.read_text()
    if rc != 0:
        said = [ln.strip() for ln in errtext.splitlines()
                if ln.strip() and not _NOSUCH.search(ln)
                and re.search(r"error|could not|fail|no simulations", ln, re.I)][:3]
        raise IndepError(f"{deck}: ngspice exit {rc}" + (f" ({'; '.join(said)})" if said else "")
                         + f"; see {err}")
    if len(nominal) != len(circ.devs):
        missing = [d.name for d in circ.devs if d.name not in nominal]
        raise IndepError(f"{deck}: kit delvto not read for devices {missing}; see {log}")
    # the answers "no such device or model name", per device scope and bin
    counts: dict = {}
    nosuch: dict = {}
    for ln in errtext.splitlines():
        m = _NOSUCH.search(ln)
        if m:
            counts[m.group(1).lower()] = counts.get(m.group(1).lower(), 0) + 1
            nosuch.setdefault(m.group(1).lower(), set()).add((m.group(2).lower(), int(m.group(3))))
    # bin probe: each device's leff must have moved by the probe of one of its bins
    bins, probe = {}, {}
    for i, d in enumerate(circ.devs):
        if f"le0_{i}" not in leff or f"le1_{i}" not in leff:
            raise IndepError(f"{deck}: bin probe: leff of device {d.scope} ({d.path}) not read; see {log}")
        before, after = leff[f"le0_{i}"], leff[f"le1_{i}"]
        moved = after - before
        hit = [b for b in d.km.bins if abs(moved - probe_xl(b)) <= PROBE_REL * probe_xl(b)]
        if len(hit) != 1:
            raise IndepError(f"{deck}: bin probe: device {d.scope} ({d.km.subckt}): leff moved by "
                             f"{moved:.6g} m ({before:.10g} -> {after:.10g}) under xl = "
                             f"{PROBE_XL:g} * (1 + bin/100) on bins {d.km.base}.{d.km.bins[0]}.."
                             f"{d.km.bins[-1]}; no bin's probe matches within {PROBE_REL:g}; see {log}")
        b = hit[0]
        others = {(d.km.base.lower(), x) for x in d.km.bins if x != b}
        said = nosuch.get(d.scope, set())
        if said != others:
            raise IndepError(f"{deck}: bin probe: device {d.scope}: leff moved by the probe of "
                             f"{d.km.base}.{b}, but the bins that answered 'no such model' were "
                             f"{sorted(x for _, x in said)}, not every other bin; see {err}")
        bins[d.name] = f"{d.km.base}.{b}"
        probe[d.name] = (before, after)
    # every device must have had exactly one model bin altered per xl issue
    for d in circ.devs:
        want = (issues.get(d.kind, 0) + PROBE_ISSUES) * (len(d.km.bins) - 1)
        got = counts.get(d.scope, 0)
        if got != want:
            raise IndepError(f"{deck}: device {d.scope}: {got} altermod answers 'no such model', "
                             f"expected {want} (one of {len(d.km.bins)} bins of {d.km.base} per issue); "
                             f"see {err}")
    return _Run(deck, blocks, nominal, seconds, t_load if t_load is not None else seconds, errtext,
                tran_retries, bins, probe)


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


def _check_thresholds(th) -> dict:
    try:
        d, lo, hi = float(th["delay"]), float(th["slew_lo"]), float(th["slew_hi"])
    except (KeyError, TypeError, ValueError) as e:
        raise IndepError(f"thresholds {th!r}: want dict(delay=, slew_lo=, slew_hi=) ({e})") from None
    if not (0 < lo < hi < 1 and 0 < d < 1):
        raise IndepError(f"thresholds {th!r}: want 0 < slew_lo < slew_hi < 1 and 0 < delay < 1")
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
# leakage

def measure_leakage(netlist_path, cell_name, ports, temp_c, states, shifts, workdir,
                    timeout_s: float | None = None) -> list[dict]:
    """DC power per (state, shift), in nW, states outer and shifts inner.

    Each item: dict(state=, shift=, leakage=total nW, parts={source pin: nW}); the total is the
    power delivered by the sources of the power pins (VPWR, VPB) and of the inputs.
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
    body = circ.header(f"checks.indep leakage: {circ.cell} at {circ.temp:g} C")
    body += "".join(f"vin_{q.lower()} {q} 0 dc 0\n" for q in inputs)
    sources = [(p, f"v_{p.lower()}") for p in circ.power] + [(q, f"vin_{q.lower()}") for q in inputs]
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
            ctrl.append((k, "\n".join(lines) + "\n"))
    run = _run(circ, Path(workdir), "leak", body, ctrl, f"{circ.cell} leakage", issues, timeout_s)
    out = []
    for k, (st, sh) in enumerate(items):
        what = f"state {st} shift {sh}"
        parts = {}
        for pin, v in sources:
            i = _need(run, k, f"i({v})", what)
            volts = vdd if pin in circ.power else vdd * st[pin]
            parts[pin] = -volts * i * 1e9 if volts else 0.0
        out.append({"state": st, "shift": sh, "leakage": sum(parts.values()), "parts": parts})
    measure_leakage.last_info = {"deck": str(run.deck), "points": len(items), "seconds": run.seconds,
                                 "load_seconds": run.load_seconds, "nominal_delvto": run.nominal,
                                 "bins": run.bins, "probe_leff": run.probe}
    return out


measure_leakage.last_info = None
