"""Sign-off checks with OpenSTA and Yosys on the Liberty files ucurve writes.

Each check returns a result (a dataclass) with `ok`, `check` (its name), `details` (what was run
and read, and the reason when it failed) and the numbers it measured.  A check FAILS when its input
is missing or cannot be read, when its tool is missing, crashes or runs past its time limit, and
when a line it needs from the tool's log is missing or is not a number.

- sta_read:        OpenSTA reads every Liberty (templates/sta_read.tcl); any "Error"/"Warning" line
                   fails, and each file must come back as a library.
- yosys_map_equiv: Yosys maps an RTL design onto the library with `abc -liberty`, the mapped netlist
                   must hold only the library's cells, and `sat` proves it equal to the RTL with the
                   cells' Liberty functions and with the reference models of templates/cells_ref.v;
                   each Liberty cell is proved equal to its reference model
                   (templates/map_equiv.ys, templates/map_equiv_cell.ys).  The log must hold
                   exactly one SAT result per proof, no other proof, and UCURVE_DONE after the
                   last proof; the mapped JSON must hold no generic ($...) cell, and the mapped
                   Verilog (which the netlist proofs read) must instantiate the same library
                   cells as the JSON, as many of each.
- sta_chain_delay: OpenSTA times the path through a chain of cells (templates/sta_chain.tcl) for a
                   rising and a falling input, with the SDC values of spec.toml [chain], and reads
                   back the constraints in force with write_sdc.
- sta_chain_power: OpenSTA's report_power of a netlist with every input port held by
                   set_case_analysis (templates/sta_power.tcl): the leakage of the design and of
                   each instance, and the logic value of every instance pin.

Tool messages, as OpenSTA 3.1.0 prints them (all on standard output):
    Error: 164 <file> line 505, syntax error                          (Liberty syntax)
    Error: cannot read file <file>.                                   (missing file)
    Error 565: <script> line 1, report_lib_cell requires one positional argument.
    Warning 1245: <file> line 96, unknown timing_sense bogus_unate.
    Warning 1130: <file> line 91, function references unknown port Q.  (then a segmentation fault)
An error stops the script with exit status 1.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path
from string import Template

from ..liberty import parse as lp
from .. import spec

TEMPLATES = Path(__file__).resolve().parents[1] / "templates"
REFERENCE_MODELS = TEMPLATES / "cells_ref.v"

# Upper bound of one tool run.  The runs measured here take under 2 s; the bound only keeps a hung
# tool from hanging the check, and the check fails when it is reached.
TOOL_TIMEOUT_S = 300.0

# ABC prints this for every purely combinational network; it is information, not a problem.
_ABC_BENIGN = ("The network is combinational",)

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_STA_PROBLEM = re.compile(r"\b(Error|Warning)\b")
_YOSYS_PROBLEM = re.compile(r"^\s*(?:ERROR|Warning|Error)\b")
_ABC_PROBLEM = re.compile(r"^ABC:.*\b(?:Error|Warning|ERROR|error)\b")
_UNSAFE = re.compile(r'[\s{}\[\]$"\\;#]')


class SignoffError(RuntimeError):
    pass


# ---------------------------------------------------------------- results

@dataclass
class CheckResult:
    ok: bool
    check: str
    details: list[str] = field(default_factory=list)
    elapsed_s: float = 0.0            # wall time of the tool run(s)
    log: str = ""                     # the tool log in the run folder

    def fail(self, reason: str):
        self.ok = False
        self.details.append(f"FAIL: {reason}")
        return self

    def note(self, text: str):
        self.details.append(text)

    @property
    def reason(self) -> str:
        fails = [d[6:] for d in self.details if d.startswith("FAIL: ")]
        return "; ".join(fails)


@dataclass
class StaReadResult(CheckResult):
    libraries: dict = field(default_factory=dict)      # library name -> file it was read from
    cells: dict = field(default_factory=dict)          # library name -> number of cells
    errors: list = field(default_factory=list)         # "Error" lines of the log
    warnings: list = field(default_factory=list)       # "Warning" lines of the log


@dataclass
class MapEquivResult(CheckResult):
    top: str = ""
    cells: dict = field(default_factory=dict)          # cell type -> count in the mapped netlist
    n_cells: int = 0
    area: float | None = None                          # chip area that `stat -liberty` printed
    proofs: dict = field(default_factory=dict)         # proof name -> True (SUCCESS) / False (FAIL)
    mapped_v: str = ""


@dataclass
class ChainResult(CheckResult):
    rise_ns: float | None = None                       # arrival at the output, rising input
    fall_ns: float | None = None                       # arrival at the output, falling input
    points: dict = field(default_factory=dict)         # 'rise'/'fall' -> [(pin, arrival), ...]
    edges: dict = field(default_factory=dict)          # 'rise'/'fall' -> {pin: 'rise'/'fall'}: the edge
                                                       # report_checks prints (^ / v) at each pin of the path
    no_path: list = field(default_factory=list)        # input edges for which OpenSTA found no path in -> out

    NO_PATH = "OpenSTA found no path"

    @property
    def other_reason(self) -> str:
        """The failures other than an input edge with no path (what a caller that judges a missing path
        itself must still raise on)."""
        fails = [d[6:] for d in self.details if d.startswith("FAIL: ") and self.NO_PATH not in d]
        return "; ".join(fails)
    sdc: dict = field(default_factory=dict)            # constraints in force, read back from write_sdc
    units: dict = field(default_factory=dict)          # report_units: time, capacitance
    wire_cap_pf: dict = field(default_factory=dict)    # net -> largest wire capacitance
    script: str = ""


@dataclass
class PowerResult(CheckResult):
    leakage_W: float | None = None                     # Leakage column of report_power's Total row (W)
    resolution_W: float | None = None                  # half a unit of its last printed digit (W)
    instances_W: dict = field(default_factory=dict)    # instance -> Leakage of report_power -instances (W)
    instance_resolution_W: dict = field(default_factory=dict)   # instance -> half a unit of its last digit
    unit: str = ""                                     # the unit report_power printed in its header
    units: dict = field(default_factory=dict)          # report_units: quantity -> unit
    cells: dict = field(default_factory=dict)          # instance -> cell (ref_name)
    inputs: dict = field(default_factory=dict)         # instance -> {input pin: 0, 1 or 'X'}
    outputs: dict = field(default_factory=dict)        # instance -> {output pin: 0, 1 or 'X'}
    case: dict = field(default_factory=dict)           # set_case_analysis in force (write_sdc)
    script: str = ""


# ---------------------------------------------------------------- helpers

_INCLUDE = re.compile(r"^#include (\S+)\n", re.M)


def _template(name: str) -> str:
    """The text of templates/<name>, each line `#include <other>` replaced by the text of
    templates/<other> below its header (its lines up to the first blank line): the OpenSTA scripts
    share their common blocks this way, and the script written stays one self-contained file."""
    p = TEMPLATES / name
    if not p.is_file():
        raise SignoffError(f"template {p} is missing")
    return _INCLUDE.sub(lambda m: _included(m.group(1), name), p.read_text())


def _included(name: str, by: str) -> str:
    head, blank, body = _template(name).partition("\n\n")
    if not blank:
        raise SignoffError(f"template {name} (#include in {by}): no blank line below its header")
    return body


def _render(name: str, **kw) -> str:
    try:
        return Template(_template(name)).substitute(**kw)
    except KeyError as e:
        raise SignoffError(f"template {name}: no value for {e}") from None
    except ValueError as e:
        raise SignoffError(f"template {name}: {e}") from None


def _safe_word(value, what: str) -> str:
    """A path or name written into a Tcl or Yosys script: refused if it needs quoting."""
    s = str(value)
    if not s or _UNSAFE.search(s):
        raise SignoffError(f"{what} {s!r}: contains a space or a character the script would have to quote")
    return s


def _tcl_number(x, what: str) -> str:
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise SignoffError(f"{what}: {x!r} is not a number") from None
    if not math.isfinite(v):
        raise SignoffError(f"{what}: {x!r} is not a finite number")
    return f"{v:.12g}"


def _tcl_set(name: str, value: str) -> str:
    return f"set {name} {{{value}}}\n"


def _run(cmd: list[str], run_dir: Path, log: Path, timeout_s: float, env=None):
    """Run a tool; its standard output and error go to `log`.  Returns (exit status, elapsed, problem)."""
    t0 = time.monotonic()
    try:
        with open(log, "w") as out:
            proc = subprocess.run(cmd, cwd=run_dir, stdout=out, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=timeout_s, env=env)
    except subprocess.TimeoutExpired:
        return None, time.monotonic() - t0, f"{cmd[0]} ran past its time limit of {timeout_s:g} s (log {log})"
    except OSError as e:
        return None, time.monotonic() - t0, f"{cmd[0]} could not be started: {e}"
    dt = time.monotonic() - t0
    if proc.returncode < 0:
        return proc.returncode, dt, f"{cmd[0]} was killed by signal {-proc.returncode} (log {log})"
    if proc.returncode >= 128:
        return proc.returncode, dt, f"{cmd[0]} crashed, exit status {proc.returncode} (log {log})"
    if proc.returncode != 0:
        return proc.returncode, dt, f"{cmd[0]} exited with status {proc.returncode} (log {log})"
    return 0, dt, None


def _read_log(log: Path, res: CheckResult) -> str | None:
    try:
        text = log.read_text(errors="strict")
    except (OSError, UnicodeDecodeError) as e:
        res.fail(f"log {log} cannot be read: {e}")
        return None
    if not text.strip():
        res.fail(f"log {log} is empty")
        return None
    return text


def _tool(name: str, res: CheckResult) -> str | None:
    exe = shutil.which(name)
    if exe is None:
        res.fail(f"{name} is not on PATH")
    return exe


def _run_dir(run_dir, res: CheckResult) -> Path | None:
    try:
        d = Path(run_dir)
        d.mkdir(parents=True, exist_ok=True)
        return d.resolve()
    except OSError as e:
        res.fail(f"run folder {run_dir}: {e}")
        return None


# ---------------------------------------------------------------- OpenSTA: read the Liberty files

def _run_sta(exe: str, d: Path, name: str, script: str, res: CheckResult, timeout_s: float) -> str | None:
    """Write <name>.tcl, run OpenSTA on it and return its log's text (None, with res failed, when
    there is no readable log)."""
    tcl = d / f"{name}.tcl"
    tcl.write_text(script)
    if hasattr(res, "script"):
        res.script = str(tcl)
    log = d / f"{name}.log"
    res.log = str(log)
    rc, res.elapsed_s, problem = _run([exe, "-no_init", "-no_splash", "-exit", str(tcl)], d, log, timeout_s)
    res.note(f"ran {exe} -no_init -no_splash -exit {tcl}: {res.elapsed_s:.2f} s")
    if problem:
        res.fail(problem)
    if not log.exists():
        res.fail(f"no log {log}")
        return None
    return _read_log(log, res)


def _sta_inputs(res: CheckResult, lib_path, netlist_v) -> tuple[Path, Path]:
    """(Liberty, netlist) as paths; each that is not a file fails res."""
    lib, net = Path(lib_path), Path(netlist_v)
    for p, what in ((lib, "Liberty"), (net, "netlist")):
        if not p.is_file():
            res.fail(f"{what} {p} does not exist")
    return lib, net


def _sta_template_run(res: CheckResult, lib: Path, net: Path, top, run_dir, name: str, sdc_file: str,
                      variables, timeout_s: float) -> str | None:
    """OpenSTA on templates/<name>.tcl, as sta_chain_delay and sta_chain_power run it: the tool and
    the run folder are found, the earlier write_sdc file <sdc_file> in it is removed, and the
    script's head sets ucurve_lib, ucurve_netlist and ucurve_top, then the lines that
    variables(the write_sdc file's path) gives.  Returns the log's text (res failed when the tool's
    exit said so), or None with res failed: failed already, no tool or run folder, a word the
    script would have to quote, a template missing, no readable log."""
    exe = _tool("sta", res)
    d = _run_dir(run_dir, res)
    if not res.ok:
        return None
    lib, net = lib.resolve(), net.resolve()
    sdc_out = d / sdc_file
    if sdc_out.exists():
        sdc_out.unlink()
    try:
        head = (f"# written by ucurve.signoff.sta_yosys.{res.check}\n"
                + _tcl_set("ucurve_lib", _safe_word(lib, "Liberty path"))
                + _tcl_set("ucurve_netlist", _safe_word(net, "netlist path"))
                + _tcl_set("ucurve_top", _safe_word(top, "top"))
                + variables(sdc_out))
        script = head + _template(f"{name}.tcl")
    except SignoffError as e:
        res.fail(str(e))
        return None
    return _run_sta(exe, d, name, script, res, timeout_s)


class _StaLog:
    """What the readings of the logs of templates/sta_chain.tcl and templates/sta_power.tcl share.
    lines() gives each line of the log, stripped, as (line, its words, whether it is one of the
    script's own UCURVE_ lines); an OpenSTA "Error" or "Warning" line fails res ("OpenSTA: <line>")
    and is not given.  marker() reads a UCURVE_ line that the caller does not read itself:
    UCURVE_SDC (kept in sdc_lines), UCURVE_DONE alone on its line; any other fails res ("cannot read
    log line").  finish() fails res when there was no UCURVE_DONE."""

    def __init__(self, text: str, res: CheckResult):
        self.text, self.res = text, res
        self.sdc_lines: list[str] = []
        self.done = False

    def lines(self):
        for ln in self.text.splitlines():
            s = ln.strip()
            parts = s.split()
            if s.startswith("UCURVE_"):
                yield s, parts, True
            elif _STA_PROBLEM.search(s):
                self.res.fail(f"OpenSTA: {s}")
            else:
                yield s, parts, False

    def marker(self, s: str, parts: list[str]) -> None:
        if parts[0] == "UCURVE_SDC":
            self.sdc_lines.append(s[len("UCURVE_SDC "):].strip())
        elif parts[0] == "UCURVE_DONE" and len(parts) == 1:
            self.done = True
        else:
            self.res.fail(f"cannot read log line {s!r}")

    def finish(self) -> None:
        if not self.done:
            self.res.fail("the STA script did not finish (no UCURVE_DONE)")


def sta_read(lib_paths, run_dir, timeout_s: float = TOOL_TIMEOUT_S) -> StaReadResult:
    """OpenSTA reads every Liberty in lib_paths; passes only if no Error/Warning line is printed
    and each file comes back as a library."""
    res = StaReadResult(ok=True, check="sta_read")
    if isinstance(lib_paths, (str, os.PathLike)):
        lib_paths = [lib_paths]
    libs = []
    for p in lib_paths:
        p = Path(p)
        if not p.is_file():
            res.fail(f"Liberty {p} does not exist")
        else:
            libs.append(p.resolve())
    if not libs and res.ok:
        res.fail("no Liberty file given")
    exe = _tool("sta", res)
    d = _run_dir(run_dir, res)
    if not res.ok:
        return res
    try:
        words = [_safe_word(p, "Liberty path") for p in libs]
        script = ("# written by ucurve.signoff.sta_yosys.sta_read\n"
                  + f"set ucurve_libs [list {' '.join('{' + w + '}' for w in words)}]\n"
                  + _template("sta_read.tcl"))
    except SignoffError as e:
        return res.fail(str(e))
    text = _run_sta(exe, d, "sta_read", script, res, timeout_s)
    if text is None:
        return res
    read, done = [], False
    for ln in text.splitlines():
        if ln.startswith("UCURVE_"):
            parts = ln.split()
            if parts[0] == "UCURVE_READ" and len(parts) == 2:
                read.append(parts[1])
            elif parts[0] == "UCURVE_LIB" and len(parts) == 4:
                name, n, fname = parts[1], parts[2], parts[3]
                if not n.isdigit():
                    res.fail(f"cell count {n!r} of library {name} is not a number")
                    continue
                if name in res.libraries:
                    res.fail(f"library name {name} read twice ({res.libraries[name]} and {fname})")
                res.libraries[name] = fname
                res.cells[name] = int(n)
            elif parts[0] == "UCURVE_DONE" and len(parts) == 1:
                done = True
            else:
                res.fail(f"cannot read log line {ln!r}")
            continue
        m = _STA_PROBLEM.search(ln)
        if m:
            (res.errors if m.group(1) == "Error" else res.warnings).append(ln.strip())
    for e in res.errors:
        res.fail(f"OpenSTA: {e}")
    for w in res.warnings:
        res.fail(f"OpenSTA: {w}")
    if not done:
        res.fail(f"the script did not finish (no UCURVE_DONE in {res.log})")
    files = {str(Path(f).resolve()): name for name, f in res.libraries.items()}
    for p in libs:
        if str(p) not in read:
            res.fail(f"{p}: read_liberty did not complete")
        name = files.get(str(p))
        if name is None:
            res.fail(f"{p}: no library read from it")
        elif res.cells[name] == 0:
            res.fail(f"{p}: library {name} holds no cell")
        else:
            res.note(f"{p}: library {name}, {res.cells[name]} cells")
    return res


# ---------------------------------------------------------------- Yosys: map with ABC, prove equal

def _content_copy(lib: Path, run_dir: Path) -> Path:
    """A byte copy of the Liberty in the run folder, named by its SHA-256.

    Yosys 0.69 caches ABC's conversion of a Liberty in $TMPDIR/yosys-liberty-scl-cache, keyed by the
    file's path and reused while the cache is not older than the file (mtime in whole seconds): a
    Liberty rewritten at the same path within a second would be mapped with the old cells.  A path
    named by the content keeps the cache from serving another content."""
    data = lib.read_bytes()
    dst = run_dir / f"liberty_{hashlib.sha256(data).hexdigest()[:20]}.lib"
    if not dst.exists() or dst.read_bytes() != data:
        dst.write_bytes(data)
    return dst


def _lib_cells(lib: Path) -> list[str]:
    g = lp.read(lib)
    return [c.name for c in g.sub("cell")]


def _ref_modules(path: Path) -> list[str]:
    return re.findall(r"^\s*module\s+([A-Za-z_][A-Za-z0-9_$]*)", path.read_text(), re.M)


def yosys_map_equiv(lib_path, design_v, top, run_dir, ref_models=REFERENCE_MODELS,
                    timeout_s: float = TOOL_TIMEOUT_S) -> MapEquivResult:
    """Yosys synthesises `top` of design_v, maps it with `abc -liberty lib_path`, checks that only the
    library's cells are left and proves the mapped netlist equal to the RTL (see the module doc)."""
    res = MapEquivResult(ok=True, check="yosys_map_equiv", top=str(top))
    lib, design, ref = Path(lib_path), Path(design_v), Path(ref_models)
    for p, what in ((lib, "Liberty"), (design, "design"), (ref, "reference models")):
        if not p.is_file():
            res.fail(f"{what} {p} does not exist")
    exe = _tool("yosys", res)
    d = _run_dir(run_dir, res)
    if not res.ok:
        return res
    lib, design, ref = lib.resolve(), design.resolve(), ref.resolve()
    try:
        lib = _content_copy(lib, d)
    except OSError as e:
        return res.fail(f"Liberty {lib} cannot be copied into {d}: {e}")
    res.note(f"abc and read_liberty read {lib}, a byte copy of {lib_path}")
    try:
        cells = _lib_cells(lib)
    except lp.LibertyParseError as e:
        return res.fail(f"Liberty cannot be read: {e}")
    if not cells:
        return res.fail(f"{lib} holds no cell")
    refs = set(_ref_modules(ref))
    missing = [c for c in cells if c not in refs]
    if missing:
        return res.fail(f"no reference model in {ref} for {', '.join(missing)}")
    stat_file, mapped_v, mapped_json = d / "mapped_stat.txt", d / "mapped.v", d / "mapped.json"
    for f in (stat_file, mapped_v, mapped_json):
        if f.exists():
            f.unlink()
    try:
        fields = dict(lib=_safe_word(lib, "Liberty path"), design=_safe_word(design, "design path"),
                      top=_safe_word(top, "top module"), ref_models=_safe_word(ref, "reference models"),
                      stat_file=_safe_word(stat_file, "run folder"), mapped_v=str(mapped_v),
                      mapped_json=str(mapped_json))
        cell_proofs = "".join(_render("map_equiv_cell.ys", cell=_safe_word(c, "cell name")) for c in cells)
        script = _render("map_equiv.ys", cell_proofs=cell_proofs, **fields)
    except SignoffError as e:
        return res.fail(str(e))
    ys = d / "map_equiv.ys"
    ys.write_text(script)
    log, out = d / "map_equiv.log", d / "map_equiv.out"
    res.log = str(log)
    env = dict(os.environ, TMPDIR="/tmp", TERM="xterm")
    if log.exists():
        log.unlink()
    rc, res.elapsed_s, problem = _run([exe, "-q", "-l", str(log), "-s", str(ys)], d, out, timeout_s, env=env)
    res.note(f"ran {exe} -q -l {log} -s {ys}: {res.elapsed_s:.2f} s")
    if problem:
        res.fail(problem)
        for src in (log, out):
            if src.exists():
                errs = [ln.strip() for ln in src.read_text(errors="replace").splitlines() if "ERROR" in ln]
                for e in errs[:3]:
                    res.note(f"{src.name}: {e}")
    if not log.exists():
        return res.fail(f"Yosys wrote no log {log}")
    text = _read_log(log, res)
    if text is None:
        return res
    _yosys_messages(text, res)
    _yosys_proofs(text, cells, res)
    if problem:
        return res
    _mapped_cells(mapped_json, stat_file, str(top), set(cells), res)
    _mapped_verilog(mapped_v, str(top), set(cells), res)
    res.mapped_v = str(mapped_v)
    return res


def _yosys_messages(text: str, res: MapEquivResult) -> None:
    for ln in text.splitlines():
        s = ln.strip()
        if s.startswith("ABC:"):
            if _ABC_PROBLEM.search(s) and not any(b in s for b in _ABC_BENIGN):
                res.fail(f"Yosys/ABC: {s}")
        elif _YOSYS_PROBLEM.match(s):
            res.fail(f"Yosys: {s}")


def _yosys_proofs(text: str, cells: list[str], res: MapEquivResult) -> None:
    """Each `log UCURVE_PROOF <name>` must be followed by exactly one 'SAT proof finished' line;
    UCURVE_DONE must come once, after every proof."""
    current, seen_done = None, False
    verdicts: dict[str, list[bool]] = {}
    order = []
    for ln in text.splitlines():
        s = ln.strip()
        if seen_done and (s.startswith("UCURVE_") or s.startswith("SAT proof finished")):
            res.fail(f"after UCURVE_DONE: {s!r}")
            continue
        if s.startswith("UCURVE_PROOF "):
            current = s[len("UCURVE_PROOF "):].strip()
            order.append(current)
            verdicts.setdefault(current, [])
        elif s.startswith("UCURVE_STEP ") or s == "UCURVE_DONE":
            current = None
            seen_done = seen_done or s == "UCURVE_DONE"
        elif s.startswith("SAT proof finished"):
            if current is None:
                res.fail(f"a SAT result outside a proof: {s!r}")
            elif s == "SAT proof finished - no model found: SUCCESS!":
                verdicts[current].append(True)
            elif s == "SAT proof finished - model found: FAIL!":
                verdicts[current].append(False)
            else:
                res.fail(f"proof {current}: cannot read {s!r}")
    want = [f"cell {c}" for c in cells] + ["netlist_liberty_functions", "netlist_reference_models"]
    for name in want:
        v = verdicts.get(name)
        if not v:
            res.proofs[name] = False
            res.fail(f"proof {name}: no SAT result in the log")
        elif len(v) != 1:
            res.proofs[name] = False
            res.fail(f"proof {name}: {len(v)} SAT results")
        else:
            res.proofs[name] = v[0]
            if not v[0]:
                if name.startswith("cell "):
                    res.fail(f"proof {name}: the Liberty function differs from the reference model")
                else:
                    res.fail(f"proof {name}: the mapped netlist differs from the RTL")
    extra = [n for n in order if n not in want]
    if extra:
        res.fail(f"unexpected proofs in the log: {extra}")
    if not seen_done:
        res.fail("the Yosys script did not finish (no UCURVE_DONE)")
    else:
        res.note(f"{sum(1 for v in res.proofs.values() if v)} of {len(want)} proofs SUCCESS")


def _mapped_cells(mapped_json: Path, stat_file: Path, top: str, lib_cells: set, res: MapEquivResult) -> None:
    try:
        net = json.loads(mapped_json.read_text())
        mod = net["modules"][top]
        cells = mod["cells"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        res.fail(f"mapped netlist {mapped_json} cannot be read: {e!r}")
        return
    counts: dict[str, int] = {}
    for name, c in cells.items():
        t = c.get("type") if isinstance(c, dict) else None
        if not isinstance(t, str):
            res.fail(f"cell {name} of the mapped netlist has no type")
            continue
        counts[t] = counts.get(t, 0) + 1
    res.cells = dict(sorted(counts.items()))
    res.n_cells = sum(counts.values())
    generic = sorted(t for t in counts if t.startswith("$"))
    foreign = sorted(t for t in counts if not t.startswith("$") and t not in lib_cells)
    if generic:
        res.fail(f"generic cells left after abc: {', '.join(f'{t} x{counts[t]}' for t in generic)}")
    if foreign:
        res.fail(f"cells not in the Liberty: {', '.join(foreign)}")
    if res.n_cells == 0:
        res.fail("the mapped netlist holds no cell")
    try:
        stat = stat_file.read_text()
    except OSError as e:
        res.fail(f"stat output {stat_file} cannot be read: {e}")
        return
    m = re.search(r"Chip area for module '\\?" + re.escape(top) + r"':\s*(" + _NUM + r")", stat)
    if not m:
        res.fail(f"{stat_file}: no chip area for {top}")
        return
    res.area = float(m.group(1))
    res.note(f"mapped {top}: {res.n_cells} cells {res.cells}, area {res.area:g}")


def _mapped_verilog(mapped_v: Path, top: str, lib_cells: set, res: MapEquivResult) -> None:
    """The mapped Verilog (which the two netlist proofs read) must define `top` and instantiate the
    library cells that the mapped JSON holds, as many of each."""
    try:
        text = mapped_v.read_text()
    except (OSError, UnicodeDecodeError) as e:
        res.fail(f"mapped netlist {mapped_v} cannot be read: {e!r}")
        return
    m = re.search(r"^module\s+\\?" + re.escape(top) + r"\s*\((.*?)^endmodule\b", text, re.M | re.S)
    if not m:
        res.fail(f"mapped netlist {mapped_v} has no module {top} ... endmodule")
        return
    counts: dict[str, int] = {}
    for t in re.findall(r"^\s*\\?([A-Za-z_][A-Za-z0-9_$]*)\s+\\?\S+\s*\($", m.group(1), re.M):
        if t in lib_cells:
            counts[t] = counts.get(t, 0) + 1
    want = {t: n for t, n in res.cells.items() if t in lib_cells}
    if counts != want:
        res.fail(f"mapped netlist {mapped_v} instantiates {dict(sorted(counts.items()))}, "
                 f"the mapped JSON holds {want}")


# ---------------------------------------------------------------- OpenSTA: a timed chain

def chain_verilog(stages, top: str = "chain", side_port=None) -> str:
    """Gate-level Verilog of a chain: input `in` drives the path pin of stage 0, each stage's output
    drives the path pin of the next, the last drives output `out`.  stages: [{cell, pin, sides,
    out}] (ucurve.signoff.chain.chain_config); every side input `p` of stage k is the primary input
    side_port(k, p) (default s<k>_<p>), whose value set_case_analysis gives it."""
    if side_port is None:
        def side_port(k, p):
            return f"s{k}_{p}"
    if isinstance(stages, (str, bytes)) or not isinstance(stages, (list, tuple)) or not stages:
        raise SignoffError(f"chain stages {stages!r}: want a non-empty list")
    word = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
    ports, insts, descr = [], [], []
    n = len(stages)
    nets = ["in"] + [f"n{k}" for k in range(1, n)] + ["out"]
    for k, st in enumerate(stages):
        if not isinstance(st, dict) or not {"cell", "pin", "sides", "out"} <= set(st):
            raise SignoffError(f"chain stage {k}: {st!r}: want cell, pin, sides and out")
        full = spec.cell_name(st["cell"])
        sides = dict(st["sides"])
        for w in (full, st["pin"], st["out"], *sides):
            if not word.fullmatch(str(w)):
                raise SignoffError(f"chain stage {k}: {w!r} is not a plain Verilog name")
        if st["pin"] in sides or st["out"] in sides or st["pin"] == st["out"]:
            raise SignoffError(f"chain stage {k}: path pin {st['pin']}, output {st['out']} and side inputs "
                               f"{sorted(sides)} must differ")
        for p, v in sides.items():
            if isinstance(v, bool) or v not in (0, 1):
                raise SignoffError(f"chain stage {k}: side input {p} = {v!r}, want 0 or 1")
        conn = [f".{st['pin']}({nets[k]})"]
        for p in sides:
            q = side_port(k, p)
            if not word.fullmatch(q) or q in ports or q in ("in", "out"):
                raise SignoffError(f"chain stage {k}: side port {q!r} is not a new plain Verilog name")
            ports.append(q)
            conn.append(f".{p}({q})")
        conn.append(f".{st['out']}({nets[k + 1]})")
        insts.append(f"  {full} x{k} ({', '.join(conn)});")
        descr.append(f"{st['cell']} {st['pin']}" + "".join(f" {p}={v}" for p, v in sides.items()))
    if not word.fullmatch(top):
        raise SignoffError(f"{top!r} is not a plain Verilog name")
    lines = [f"// chain of {n} stages: {'; '.join(descr)}",
             "// (written by ucurve.signoff.sta_yosys.chain_verilog)",
             f"module {top} ({', '.join(['in', *ports, 'out'])});",
             f"  input {', '.join(['in', *ports])};",
             "  output out;"]
    if n > 1:
        lines.append(f"  wire {', '.join(nets[1:-1])};")
    lines += insts
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


_SDC_ALLOWED = ("current_design", "set_load", "set_input_transition", "set_case_analysis")


def sta_chain_delay(lib_path, netlist_v, top, sdc_values, run_dir, n_stages: int, in_port: str = "in",
                    out_port: str = "out", timeout_s: float = TOOL_TIMEOUT_S) -> ChainResult:
    """OpenSTA times in_port -> out_port of the netlist for a rising and a falling input.

    sdc_values: input_transition_ns, load_pf, derates and parasitics of spec.toml [chain], and case,
    {port: 0 or 1}, the set_case_analysis of every side input.  n_stages: the number of cells on
    the path (its points are read against it).  Returns the two arrivals (ns) and the constraints
    that write_sdc reports in force."""
    res = ChainResult(ok=True, check="sta_chain_delay")
    lib, net = _sta_inputs(res, lib_path, netlist_v)
    try:
        tr = float(_tcl_number(sdc_values["input_transition_ns"], "input_transition_ns"))
        load = float(_tcl_number(sdc_values["load_pf"], "load_pf"))
        case = dict(sdc_values["case"])
        derates = float(sdc_values["derates"])
        parasitics = sdc_values["parasitics"]
    except (KeyError, TypeError, ValueError, SignoffError) as e:
        return res.fail(f"SDC values {sdc_values!r}: {e!r}")
    if any(isinstance(v, bool) or v not in (0, 1) for v in case.values()):
        res.fail(f"case analysis values must be 0 or 1, got {case}")
    if isinstance(n_stages, bool) or not isinstance(n_stages, int) or n_stages < 1:
        res.fail(f"n_stages {n_stages!r}: want a positive whole number")
    if derates != 1.0:
        res.fail(f"derates {derates}: this check applies no derate (spec must say 1.0)")
    if parasitics != "none":
        res.fail(f"parasitics {parasitics!r}: this check reads no parasitics (spec must say 'none')")
    text = _sta_template_run(
        res, lib, net, top, run_dir, "sta_chain", "chain_in_force.sdc",
        lambda sdc_out: (_tcl_set("ucurve_in", _safe_word(in_port, "input port"))
                         + _tcl_set("ucurve_out", _safe_word(out_port, "output port"))
                         + _tcl_set("ucurve_case", " ".join(f"{_safe_word(p, 'side port')} {int(v)}"
                                                            for p, v in case.items()))
                         + _tcl_set("ucurve_input_transition", _tcl_number(tr, "input transition"))
                         + _tcl_set("ucurve_load", _tcl_number(load, "load"))
                         + _tcl_set("ucurve_sdc", _safe_word(sdc_out, "run folder"))), timeout_s)
    if text is None:
        return res
    sdc_lines = _parse_chain_log(text, res, n_stages=n_stages, in_port=in_port, out_port=out_port)
    _check_sdc(res, sdc_lines, tr, load, case)
    if res.ok:
        res.note(f"arrival at {out_port}: rise {res.rise_ns:.6f} ns, fall {res.fall_ns:.6f} ns")
    return res


def _parse_chain_log(text: str, res: ChainResult, n_stages: int, in_port: str, out_port: str) -> list[str]:
    """Read the STA log into res; returns the UCURVE_SDC lines (the constraints write_sdc wrote)."""
    paths: dict[str, list[float]] = {"rise": [], "fall": []}
    counts: dict[str, int] = {}
    points: dict[str, list] = {"rise": [], "fall": []}
    report_arrival: dict[str, list[float]] = {"rise": [], "fall": []}
    log = _StaLog(text, res)
    report_rf = None
    net = None
    for s, parts, marker in log.lines():
        if marker:
            report_rf = None
            key = parts[0]
            try:
                if key == "UCURVE_PATHS" and len(parts) == 3 and parts[1] in paths:
                    counts[parts[1]] = int(parts[2])
                elif key == "UCURVE_POINT" and len(parts) == 4 and parts[1] in paths:
                    points[parts[1]].append((parts[2], _finite(parts[3])))
                elif key == "UCURVE_PATH" and len(parts) == 3 and parts[1] in paths:
                    paths[parts[1]].append(_finite(parts[2]))
                elif key == "UCURVE_REPORT" and len(parts) == 2 and parts[1] in paths:
                    report_rf = parts[1]
                else:
                    log.marker(s, parts)
            except ValueError:
                res.fail(f"not a number in log line {s!r}")
            continue
        if len(parts) == 2 and parts[0] in ("time", "capacitance"):
            res.units[parts[0]] = parts[1]
        elif s.startswith("Net ") and len(parts) == 2:
            net = parts[1]
        elif s.startswith("Wire capacitance:") and net is not None:
            vals = s.split(":", 1)[1].strip().split("-")
            try:
                res.wire_cap_pf[net] = max(_finite(v) for v in vals if v)
            except ValueError:
                res.fail(f"net {net}: cannot read {s!r}")
            net = None
        elif report_rf and len(parts) >= 2 and "(" not in parts[0] and any(x in ("^", "v") for x in parts):
            # a point of the report: ... <time> ^|v <pin> [(<cell or port>)]
            i = next(i for i, x in enumerate(parts) if x in ("^", "v"))
            if i + 1 < len(parts) and parts[i + 1] != "input":
                pin = parts[i + 1]
                edge = "rise" if parts[i] == "^" else "fall"
                got = res.edges.setdefault(report_rf, {})
                if pin in got and got[pin] != edge:
                    res.fail(f"{report_rf}: report_checks gives {pin} both edges")
                got[pin] = edge
        elif report_rf and s.endswith("data arrival time"):
            try:
                report_arrival[report_rf].append(_finite(parts[0]))
            except ValueError:
                res.fail(f"cannot read {s!r}")
    log.finish()
    if res.units.get("time") != "1ns" or res.units.get("capacitance") != "1pF":
        res.fail(f"report_units: time {res.units.get('time')}, capacitance {res.units.get('capacitance')}; "
                 "the [chain] values are in ns and pF")
    if not res.wire_cap_pf:
        res.fail("report_net printed no wire capacitance")
    for n, c in res.wire_cap_pf.items():
        if c != 0.0:
            res.fail(f"net {n} has wire capacitance {c} pF: parasitics or a wire load are in force")
    for rf in ("rise", "fall"):
        if counts.get(rf) == 0 and not paths[rf] and not points[rf]:
            # OpenSTA times no path for this input edge (its case analysis disables every arc of a stage)
            res.no_path.append(rf)
            res.fail(f"{rf}: {res.NO_PATH} from {in_port} to {out_port}")
            continue
        if counts.get(rf) != 1:
            res.fail(f"{rf}: {counts.get(rf, 'no')} paths from {in_port} to {out_port} (want 1)")
        if len(paths[rf]) != 1:
            res.fail(f"{rf}: {len(paths[rf])} UCURVE_PATH lines (want 1)")
            continue
        pts = points[rf]
        want_n = 2 * n_stages + 2
        if len(pts) != want_n:
            res.fail(f"{rf}: the path has {len(pts)} points, want {want_n} for {n_stages} stages")
        elif pts[0][0] != in_port or pts[-1][0] != out_port:
            res.fail(f"{rf}: the path runs {pts[0][0]} -> {pts[-1][0]}, want {in_port} -> {out_port}")
        if len(report_arrival[rf]) != 1:
            res.fail(f"{rf}: report_checks printed {len(report_arrival[rf])} data arrival times (want 1)")
        elif abs(report_arrival[rf][0] - paths[rf][0]) > 1.5e-6:
            res.fail(f"{rf}: report_checks arrival {report_arrival[rf][0]} differs from the path's {paths[rf][0]}")
        res.points[rf] = pts
        e = res.edges.get(rf, {})
        # the input port, each stage's output and the output port (full format prints no input pin)
        no_edge = [p for k, (p, _) in enumerate(pts) if (k % 2 == 0 or k == len(pts) - 1) and p not in e]
        if no_edge:
            res.fail(f"{rf}: report_checks printed no edge (^ or v) for {no_edge}")
    if res.ok:
        res.rise_ns, res.fall_ns = paths["rise"][0], paths["fall"][0]
    return log.sdc_lines


def _finite(s: str) -> float:
    v = float(s)
    if not math.isfinite(v):
        raise ValueError(s)
    return v


_PORT = re.compile(r"\[get_ports \{?([^\s{}\]]+)\}?\]$")


def _check_sdc(res: ChainResult, lines: list[str], tr: float, load: float, case: dict) -> None:
    """The constraints that write_sdc reported must be exactly the ones asked for."""
    if not lines:
        res.fail("write_sdc wrote no constraint")
        return
    got_case: dict[str, int] = {}
    got_tr = got_load = None
    derate_lines = []
    for s in lines:
        parts = s.split()
        cmd = parts[0]
        if cmd == "set_timing_derate":
            derate_lines.append(s)
            continue
        if cmd not in _SDC_ALLOWED:
            res.fail(f"unexpected constraint in force: {s!r}")
            continue
        if cmd == "current_design":
            continue
        m = _PORT.search(s)
        try:
            if cmd == "set_case_analysis" and m and len(parts) == 4:
                got_case[m.group(1)] = int(parts[1])
            elif cmd == "set_input_transition" and m and len(parts) == 4:
                got_tr = _finite(parts[1])
            elif cmd == "set_load" and m and len(parts) == 5 and parts[1] == "-pin_load":
                got_load = _finite(parts[2])
            else:
                res.fail(f"cannot read constraint {s!r}")
        except ValueError:
            res.fail(f"not a number in constraint {s!r}")
    if derate_lines:
        res.fail(f"derates in force: {derate_lines}")
    res.sdc = {"input_transition_ns": got_tr, "load_pf": got_load,
               "case_analysis": got_case,
               "derates": 1.0 if not derate_lines else None,
               "parasitics": "none" if res.wire_cap_pf and all(c == 0.0 for c in res.wire_cap_pf.values()) else None}
    # OpenSTA keeps slews and capacitances in single precision.
    if got_tr is None or abs(got_tr - tr) > 1e-6 * max(1.0, abs(tr)):
        res.fail(f"input transition in force {got_tr}, asked {tr}")
    if got_load is None or abs(got_load - load) > 1e-6 * max(1.0, abs(load)):
        res.fail(f"load in force {got_load}, asked {load}")
    if got_case != case:
        res.fail(f"case analysis in force {got_case}, asked {case}")
    res.note(f"in force (write_sdc): set_input_transition {got_tr}, set_load {got_load}, "
             f"set_case_analysis {got_case}, {'no set_timing_derate' if not derate_lines else derate_lines}; "
             f"wire capacitance of {len(res.wire_cap_pf)} nets: "
             f"{'all 0' if res.sdc['parasitics'] == 'none' else res.wire_cap_pf}")


# ---------------------------------------------------------------- OpenSTA: leakage with every input held

# report_power's table unit as OpenSTA 3.1.0 prints it in the header ("Power (Watts)"), whatever
# the library's leakage_power_unit and report_units say; any other unit fails the reading.
POWER_UNITS = {"Watts": 1.0}
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
POWER_DIGITS = 9
_UNIT_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
_PCT = re.compile(r"^\d+(?:\.\d+)?%$")
_DASHES = re.compile(r"^-+$")
_UNIT_NAMES = ("time", "capacitance", "resistance", "voltage", "current", "power", "distance")


def power_unit_W(text: str) -> float | None:
    """W per unit of a report_units power unit such as '1nW'; None when it cannot be read."""
    m = re.fullmatch(r"(\d+(?:\.\d*)?)([a-z]?)W", str(text).strip())
    if not m or m.group(2) not in _UNIT_PREFIX:
        return None
    return float(m.group(1)) * _UNIT_PREFIX[m.group(2)]


def sta_chain_power(lib_path, netlist_v, top, case: dict, run_dir, timeout_s: float = TOOL_TIMEOUT_S,
                    digits: int = POWER_DIGITS) -> PowerResult:
    """OpenSTA's leakage of `top` with every input port held: read_liberty, read_verilog,
    link_design, set_case_analysis of each port of `case` ({port: 0 or 1}; it must name every input
    port of the design, the chain's `in` and every side port), report_power and
    report_power -instances [get_cells *] with -digits `digits` (templates/sta_power.tcl).

    Returns the Leakage column of the Total row (leakage_W, W) and of each instance (instances_W),
    each with half a unit of its last printed digit (resolution_W); the logic value of every
    instance pin under the case analysis (inputs, outputs); the units of report_units; the case
    analysis in force, read back with write_sdc.  The reading fails, naming what is missing, on: no
    Leakage column in a header, a header unit other than POWER_UNITS, a row or value that is
    missing, not a number or not finite, no Total row, any line of a table that cannot be read, an
    instance missing from the instance table or a table row of an unknown instance, an "Error" or
    "Warning" line, a missing UCURVE_ marker (the script did not finish), an input port without a
    case value, and an instance input pin that the case analysis leaves at X.

    What OpenSTA 3.1.0 does with state-dependent leakage (measured on samples/ucurve_sample125.lib,
    one sky130_fd_sc_hd__xor2_1 instance u0 with ports A and B, `sta -no_init -no_splash -exit` on
    a script of read_liberty, read_verilog, link_design, set_case_analysis <v> [get_ports <p>] and
    report_power -instances [get_cells *] -digits 9):
        A=0 B=0: 6.296054789e-10 W   leakage_power when "!A&!B": 0.6296054459 nW
        A=0 B=1: 6.015337672e-10 W   when "!A&B":  0.6015337618 nW
        A=1 B=0: 6.541268083e-10 W   when "A&!B":  0.6541267948 nW
        A=1 B=1: 8.267549839e-11 W   when "A&B":   0.08267550394 nW
        only A held (0 or 1), only B held (0 or 1), no case: 4.919853414e-10 W, the equal-weight mean
        of the four groups (0.4919853766 nW, which the sample also writes as cell_leakage_power).
    With cell_leakage_power edited to 99 nW every one of these numbers is the same: with both
    inputs held OpenSTA takes the one leakage_power group whose `when` holds; otherwise it averages
    the groups; it does not read cell_leakage_power when the cell has leakage_power groups with
    `when`.  The values agree with the written ones to 1e-7 relative (OpenSTA keeps them in single
    precision).  report_power prints W ("Power (Watts)") for a library in nW and for the same library
    with leakage_power_unit "1pW" (6.296054715e-13 W for A=0 B=0); report_units gives the library's
    unit (1nW, 1pW) and does not change report_power's."""
    res = PowerResult(ok=True, check="sta_chain_power")
    lib, net = _sta_inputs(res, lib_path, netlist_v)
    try:
        case = dict(case)
    except (TypeError, ValueError):
        return res.fail(f"case {case!r}: want {{port: 0 or 1}}")
    if not case:
        res.fail("case: no input port given")
    if any(isinstance(v, bool) or v not in (0, 1) for v in case.values()):
        res.fail(f"case analysis values must be 0 or 1, got {case}")
    if isinstance(digits, bool) or not isinstance(digits, int) or not 1 <= digits <= 12:
        res.fail(f"digits {digits!r}: want a whole number from 1 to 12")
    text = _sta_template_run(
        res, lib, net, top, run_dir, "sta_power", "power_in_force.sdc",
        lambda sdc_out: (_tcl_set("ucurve_case", " ".join(f"{_safe_word(p, 'input port')} {int(v)}"
                                                          for p, v in case.items()))
                         + _tcl_set("ucurve_sdc", _safe_word(sdc_out, "run folder"))
                         + _tcl_set("ucurve_digits", str(int(digits)))), timeout_s)
    if text is None:
        return res
    _parse_power_log(text, res, case)
    if res.ok:
        res.note(f"report_power: leakage {res.leakage_W:.9e} W in total, "
                 + ", ".join(f"{i} {w:.9e} W" for i, w in sorted(res.instances_W.items())))
    return res


def _parse_power_log(text: str, res: PowerResult, case: dict) -> None:
    """Read the log of templates/sta_power.tcl into res (see sta_chain_power)."""
    sections = {"POWER": None, "INSTANCES": None}
    current = None
    inputs = []
    log = _StaLog(text, res)
    for s, parts, marker in log.lines():
        if marker:
            key = parts[0]
            if current is not None and key != f"UCURVE_{current}_END":
                res.fail(f"{key} inside the report_power table of UCURVE_{current}_BEGIN")
            if key == "UCURVE_INPUT" and len(parts) == 2:
                inputs.append(parts[1])
            elif key == "UCURVE_CELL" and len(parts) == 3:
                if parts[1] in res.cells:
                    res.fail(f"instance {parts[1]} listed twice")
                res.cells[parts[1]] = parts[2]
            elif key == "UCURVE_PIN" and len(parts) == 5 and parts[3] in ("input", "output") \
                    and parts[4] in ("0", "1", "X"):
                inst, pin, direction, v = parts[1:]
                book = res.inputs if direction == "input" else res.outputs
                if inst not in res.cells:
                    res.fail(f"pin {inst}/{pin} of an instance not listed")
                elif pin in book.setdefault(inst, {}):
                    res.fail(f"pin {inst}/{pin} listed twice")
                book[inst][pin] = v if v == "X" else int(v)
            elif key in ("UCURVE_POWER_BEGIN", "UCURVE_INSTANCES_BEGIN") and len(parts) == 1:
                name = key[len("UCURVE_"):-len("_BEGIN")]
                if sections[name] is not None:
                    res.fail(f"{key} twice")
                sections[name] = []
                current = name
            elif key in ("UCURVE_POWER_END", "UCURVE_INSTANCES_END") and len(parts) == 1:
                if current != key[len("UCURVE_"):-len("_END")]:
                    res.fail(f"{key} without its BEGIN")
                current = None
            else:
                log.marker(s, parts)
            continue
        if current is not None:
            sections[current].append(s)
        elif len(parts) == 2 and parts[0] in _UNIT_NAMES:
            res.units[parts[0]] = parts[1]
    if current is not None:
        res.fail(f"no UCURVE_{current}_END: the report_power table is not closed")
    log.finish()
    if "power" not in res.units:
        res.fail("report_units printed no power unit")
    elif power_unit_W(res.units["power"]) is None:
        res.fail(f"report_units power unit {res.units['power']!r} cannot be read")
    _check_power_case(res, inputs, log.sdc_lines, case)
    for inst, cell in res.cells.items():
        pins = res.inputs.get(inst, {})
        if not pins:
            res.fail(f"instance {inst} ({cell}): no input pin listed")
        for pin, v in pins.items():
            if v == "X":
                res.fail(f"instance {inst} ({cell}) pin {pin} is X under the case analysis: "
                         "the cell is not held in one state")
        if not res.outputs.get(inst):
            res.fail(f"instance {inst} ({cell}): no output pin listed")
    if not res.cells:
        res.fail("no instance listed (UCURVE_CELL)")
    for name, what in (("POWER", "report_power"), ("INSTANCES", "report_power -instances")):
        if sections[name] is None:
            res.fail(f"{what}: no table (no UCURVE_{name}_BEGIN)")
    if sections["POWER"] is not None:
        rows = _power_table(sections["POWER"], "report_power", True, res)
        if rows is not None:
            total = rows.get("Total")
            if total is None:
                res.fail("report_power: no Total row")
            else:
                res.leakage_W, res.resolution_W = total
                parts = [v for g, v in rows.items() if g != "Total"]
                _same_sum(res, "report_power: the groups' leakage", parts, total)
    if sections["INSTANCES"] is not None:
        rows = _power_table(sections["INSTANCES"], "report_power -instances", False, res)
        if rows is not None:
            for inst in res.cells:
                if inst not in rows:
                    res.fail(f"report_power -instances: no row for instance {inst}")
            for inst, (w, r) in rows.items():
                if inst not in res.cells:
                    res.fail(f"report_power -instances: row of unknown instance {inst}")
                    continue
                res.instances_W[inst] = w
                res.instance_resolution_W[inst] = r
            if res.leakage_W is not None and res.instances_W:
                _same_sum(res, "report_power -instances: the instances' leakage",
                          [(w, res.instance_resolution_W[i]) for i, w in res.instances_W.items()],
                          (res.leakage_W, res.resolution_W))
    if not res.ok:
        res.leakage_W = res.resolution_W = None
        res.instances_W, res.instance_resolution_W = {}, {}


def _same_sum(res: PowerResult, what: str, parts: list, total: tuple) -> None:
    """The parts (value, resolution) must add up to total (value, resolution) within their printed
    resolutions and 1e-6 relative (OpenSTA adds in single precision, relative rounding 6e-8)."""
    s = sum(v for v, _ in parts)
    tol = sum(r for _, r in parts) + total[1] + 1e-6 * abs(total[0])
    if abs(s - total[0]) > tol:
        res.fail(f"{what} adds up to {s:.9e} W, the Total row says {total[0]:.9e} W")


def _resolution(tok: str) -> float:
    """Half a unit of the last printed digit of a number as printed (0 for a printed zero: OpenSTA
    prints a non-zero value in exponent form, never as 0)."""
    d = Decimal(tok)
    return 0.0 if d == 0 else 0.5 * 10.0 ** d.as_tuple().exponent


def _power_table(lines: list[str], what: str, grouped: bool, res: PowerResult) -> dict | None:
    """Rows of a report_power table: {group or instance: (leakage in W, resolution in W)}; None
    (res failed) when the header cannot be read."""
    lines = [s for s in lines if s]
    if len(lines) < 2:
        res.fail(f"{what}: no table header")
        return None
    h1, h2 = lines[0].split(), lines[1].split()
    cols = h1[1:] if grouped else h1
    if grouped and (not h1 or h1[0] != "Group"):
        res.fail(f"{what}: cannot read the header line {lines[0]!r}")
        return None
    if "Leakage" not in cols:
        res.fail(f"{what}: no Leakage column in the header {lines[0]!r}")
        return None
    if cols.count("Leakage") != 1:
        res.fail(f"{what}: {cols.count('Leakage')} Leakage columns in the header {lines[0]!r}")
        return None
    m = re.fullmatch(r"\((.*)\)", h2[-1]) if h2 else None
    if not m or h2[:-1] != ["Power"] * len(cols):
        res.fail(f"{what}: cannot read the header line {lines[1]!r}")
        return None
    unit = m.group(1)
    if unit not in POWER_UNITS:
        res.fail(f"{what}: unknown power unit {unit!r} in the header {lines[1]!r}")
        return None
    res.unit = unit
    k = cols.index("Leakage")
    n = len(cols)
    rows: dict = {}
    for s in lines[2:]:
        parts = s.split()
        if _DASHES.fullmatch(s):
            continue
        if grouped and all(_PCT.fullmatch(p) for p in parts) and len(parts) < n:
            continue                                  # the shares of each column in the total
        if grouped:
            ok = len(parts) == n + 2 and parts[0] in POWER_GROUPS and _PCT.fullmatch(parts[-1])
            name, nums = (parts[0], parts[1:1 + n]) if ok else (None, None)
        else:
            ok = len(parts) == n + 1
            name, nums = (parts[-1], parts[:n]) if ok else (None, None)
        if not ok:
            res.fail(f"{what}: cannot read the line {s!r}")
            continue
        try:
            vals = [_finite(x) for x in nums]
        except ValueError:
            res.fail(f"{what}: not a number in the line {s!r}")
            continue
        if vals[k] < 0:
            res.fail(f"{what}: negative leakage in the line {s!r}")
            continue
        if name in rows:
            res.fail(f"{what}: two rows of {name}")
            continue
        scale = POWER_UNITS[unit]
        rows[name] = (vals[k] * scale, _resolution(nums[k]) * scale)
    return rows


def _check_power_case(res: PowerResult, inputs: list, lines: list[str], case: dict) -> None:
    """Every input port of the design must be in `case`, and the set_case_analysis that write_sdc
    reports in force must be exactly `case`."""
    if not inputs:
        res.fail("no input port listed (UCURVE_INPUT)")
    for p in inputs:
        if p not in case:
            res.fail(f"input port {p} has no set_case_analysis value: the cells it reaches are not "
                     "held in one state")
    for p in case:
        if p not in inputs:
            res.fail(f"case names {p}, which is not an input port of the design")
    if not lines:
        res.fail("write_sdc wrote no constraint")
        return
    got: dict[str, int] = {}
    for s in lines:
        parts = s.split()
        m = _PORT.search(s)
        if parts[0] == "current_design":
            continue
        if parts[0] == "set_case_analysis" and m and len(parts) == 4 and parts[1] in ("0", "1"):
            got[m.group(1)] = int(parts[1])
        else:
            res.fail(f"unexpected constraint in force: {s!r}")
    res.case = got
    if got != case:
        res.fail(f"case analysis in force {got}, asked {case}")
