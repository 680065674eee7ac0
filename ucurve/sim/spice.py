"""ngspice decks from the templates in ucurve/templates, and the worker pool that runs them.

One ngspice process per worker, `set num_threads=1`, one run folder per worker.  A worker loads
the model library and the circuit once and runs its share of the points with alter/altermod;
each point prints its results after an `@@P <index>` line.  A measurement that is missing or
cannot be read is an error that names the deck and the point, never a default.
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
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from .. import spec

TEMPLATES = Path(__file__).resolve().parents[1] / "templates"


class SpiceError(RuntimeError):
    pass


def template(name: str) -> Template:
    p = TEMPLATES / name
    if not p.is_file():
        raise SpiceError(f"deck template {p} is missing")
    return Template(p.read_text())


def render(name: str, **kw) -> str:
    try:
        return template(name).substitute(**kw)
    except KeyError as e:
        raise SpiceError(f"template {name}: no value for {e}") from None


# The model library key of spec.toml [process]: "model_lib" (the specification's) everywhere, except in
# the kit-models comparison (ucurve kitcompare --models ngspice), which measures how far the kit's
# tables sit from the other model set of the kit.
MODEL_LIB_KEY = "model_lib"


_SECTION_CACHE: dict = {}


def model_section(lib: Path, section: str) -> str:
    """The lines of `.lib <section>` ... `.endl` of the kit's model library `lib`, as written there,
    with each `.include` path made absolute (relative to the library's folder, as ngspice takes it).

    A deck that holds these lines loads the same models as `.lib "<lib>" <section>`: ngspice's
    `.lib` reads every section of the file with all its includes before it keeps one, which costs
    about 3.3 s a process with the kit's combined library, against about 0.2 s for the section's
    own files (measured 2026-12-19, docs/SPEC.md "Model library").  The section may hold comments,
    `.param` and `.include` lines only; anything else (a nested `.lib`, a device) is refused."""
    key = (str(lib), section)
    if key in _SECTION_CACHE:
        return _SECTION_CACHE[key]
    lib = Path(lib)
    if not lib.is_file():
        raise SpiceError(f"model library {lib} is missing")
    text = lib.read_text(errors="replace")
    m = re.search(rf"^[ \t]*\.lib[ \t]+{re.escape(section)}[ \t]*$(.*?)^[ \t]*\.endl\b", text,
                  re.M | re.S | re.I)
    if not m:
        raise SpiceError(f"model library {lib}: no section `.lib {section}` ... `.endl`")
    out, n_inc = [], 0
    for k, line in enumerate(m.group(1).splitlines()):
        f = line.split()
        if not f or f[0].startswith("*"):
            out.append(line)
        elif f[0].lower() == ".param":
            out.append(line)
        elif f[0].lower() == ".include" and len(f) == 2:
            path = (lib.parent / f[1].strip("'\"")).resolve()
            if not path.is_file():
                raise SpiceError(f"model library {lib}, section {section}: included file {path} is missing")
            out.append(f'.include "{path}"')
            n_inc += 1
        else:
            raise SpiceError(f"model library {lib}, section {section}: cannot expand the line {line.strip()!r} "
                             "(a section of .param and .include lines is expected)")
    if n_inc == 0:
        raise SpiceError(f"model library {lib}, section {section}: the section includes no file")
    _SECTION_CACHE[key] = "\n".join(out).strip("\n")
    return _SECTION_CACHE[key]


def header(title: str, netlist: Path, temp: float) -> str:
    s = spec.load()
    lib, section = spec.kit_path(MODEL_LIB_KEY), s["process"]["model_section"]
    return render("header.sp", title=title, model_lib=lib, section=section,
                  model_section=model_section(lib, section), scale=s["process"]["scale"],
                  temp=f"{temp:g}", netlist=Path(netlist).resolve())


def fmt(x: float) -> str:
    return f"{x:.9g}"


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VAL = re.compile(r"^\s*([^\s=]+)\s*=\s*(" + _NUM + r")\s*$")


@dataclass
class Job:
    """A deck body (netlist part) and a list of point blocks for the .control section."""
    name: str
    body: str
    points: list                       # list of (index, control text)
    prologue: str = ""                 # control lines run once after loading
    expect: tuple = ()                 # names every point must print
    costs: dict = field(default_factory=dict)   # index -> relative cost (default 1)


@dataclass
class JobResult:
    values: dict = field(default_factory=dict)     # index -> {name: float}
    prologue: dict = field(default_factory=dict)
    wall: float = 0.0
    spice_time: float = 0.0
    points: int = 0
    peak_rss_mib: float = 0.0       # the largest resident memory of one ngspice process (one worker)
    cpu_s: float = 0.0              # user + system seconds of the ngspice processes


def workers() -> int:
    n = int(spec.load()["sim"]["workers"])
    env = os.environ.get("UCURVE_WORKERS")
    if env:
        n = int(env)
    if n <= 0:
        try:
            n = len(os.sched_getaffinity(0))     # the cores this process may use
        except AttributeError:
            n = os.cpu_count() or 1
    return max(1, n)


def ngspice_exe() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise SpiceError("ngspice is not on PATH")
    return exe


def _parse_output(text: str, deck: Path, expect, n_expected: int) -> tuple[dict, dict]:
    values: dict = {}
    pro: dict = {}
    cur = pro
    for line in text.splitlines():
        if line.startswith("@@P "):
            idx = int(line.split()[1])
            cur = values.setdefault(idx, {})
            continue
        m = _VAL.match(line)
        if m:
            cur[m.group(1).lower()] = float(m.group(2))
    if len(values) != n_expected:
        tail = "\n".join(text.splitlines()[-15:])
        raise SpiceError(f"{deck}: {len(values)} of {n_expected} points ran\n{tail}")
    for idx, v in values.items():
        miss = [e for e in expect if e not in v]
        if miss:
            raise SpiceError(f"{deck}: point {idx}: measurement {', '.join(miss)} missing or unreadable")
    return values, pro


MEMORY_POLL_S = 0.2
# the first MEMORY_POLL_FAST_S seconds of a process are read every MEMORY_POLL_FAST_EVERY_S: a deck
# loads the kit's models in about 0.2 s, and a short deck has ended before a 0.2 s poll reads it
MEMORY_POLL_FAST_S = 2.0
MEMORY_POLL_FAST_EVERY_S = 0.02


def deck_limits() -> tuple[float, int]:
    """(wall-clock limit in s, output limit in bytes) of one ngspice process: spec [sim]
    deck_wall_limit_s and deck_output_limit_mib; a missing or unusable value raises SpiceError."""
    sim = spec.load().get("sim", {})
    out = []
    for key in ("deck_wall_limit_s", "deck_output_limit_mib"):
        v = sim.get(key)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not (math.isfinite(v) and v > 0):
            raise SpiceError(f"spec.toml [sim] {key} = {v!r}: want a positive finite number")
        out.append(float(v))
    return out[0], int(out[1] * 2 ** 20)


def run_deck(deck: Path, n_points: int, expect=(), progress=None,
             limit_s: float | None = None) -> tuple[dict, dict, float, dict]:
    """Run one deck in its own folder; returns (values by point, prologue values, seconds, usage),
    usage = {"rss_mib": the process's peak resident memory (its VmHWM, read every
    MEMORY_POLL_FAST_EVERY_S for its first MEMORY_POLL_FAST_S, then every MEMORY_POLL_S, while it runs), "cpu_s": its user + system seconds}.

    Guards: ngspice runs in a process group of its own; a timer thread kills the group after
    limit_s (None: spec [sim] deck_wall_limit_s) whether or not ngspice prints anything, and the
    group is killed as soon as it has printed more than spec [sim] deck_output_limit_mib.  Either
    raises SpiceError naming the deck; the process is reaped first."""
    wall, cap = deck_limits()
    if limit_s is not None:
        if isinstance(limit_s, bool) or not isinstance(limit_s, (int, float)) or not (math.isfinite(limit_s) and limit_s > 0):
            raise SpiceError(f"{deck}: wall-clock limit {limit_s!r} s: want a positive finite number")
        wall = float(limit_s)
    t0 = time.time()
    cmd = [ngspice_exe(), "-b", deck.name]
    env = dict(os.environ, OMP_NUM_THREADS="1")
    errf = open(deck.parent / (deck.stem + ".err"), "w")
    p = subprocess.Popen(cmd, cwd=deck.parent, stdout=subprocess.PIPE, stderr=errf,
                         stdin=subprocess.DEVNULL, text=True, env=env, start_new_session=True)
    lines = []
    assert p.stdout is not None
    stop, hwm = threading.Event(), [0.0]
    lock = threading.Lock()
    guard = {"ended": False, "why": None}

    def kill(why: str | None) -> None:
        with lock:
            if guard["ended"]:          # ended: its process group id may belong to another soon
                return
            if why and guard["why"] is None:
                guard["why"] = why
            try:
                os.killpg(p.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass

    def poll_memory():
        while not stop.is_set():
            hwm[0] = max(hwm[0], _vm_hwm_mib(p.pid))
            stop.wait(MEMORY_POLL_FAST_EVERY_S if time.time() - t0 < MEMORY_POLL_FAST_S else MEMORY_POLL_S)

    timer = threading.Timer(wall, kill, args=(f"ran past the wall-clock limit of {wall:g} s (spec [sim] "
                                              f"deck_wall_limit_s) and was killed",))
    timer.daemon = True
    poller = threading.Thread(target=poll_memory, daemon=True)
    poller.start()
    timer.start()
    printed = 0
    try:
        for line in p.stdout:
            printed += len(line)
            if printed > cap:
                kill(f"printed more than {cap / 2 ** 20:.4g} MiB (spec [sim] deck_output_limit_mib) and was killed")
                break
            lines.append(line.rstrip("\n"))
            if progress and line.startswith("@@P "):
                progress()
    except BaseException:
        kill(None)
        raise
    finally:
        # wait until the process has ended without reaping it: until then it may be killed
        os.waitid(os.P_PID, p.pid, os.WEXITED | os.WNOWAIT)
        with lock:
            guard["ended"] = True
        timer.cancel()
        stop.set()
        poller.join()
        rc, cpu_s = _wait_cpu(p)
        p.stdout.close()
        errf.close()
    usage = {"rss_mib": hwm[0], "cpu_s": cpu_s}
    out = "\n".join(lines)
    (deck.parent / (deck.stem + ".out")).write_text(out)
    if guard["why"] is not None:
        raise SpiceError(f"{deck}: ngspice {guard['why']} after {time.time() - t0:.1f} s; see "
                         f"{deck.parent / (deck.stem + '.out')}")
    if rc != 0:
        err = (deck.parent / (deck.stem + ".err")).read_text().splitlines()[-10:]
        raise SpiceError(f"{deck}: ngspice exit {rc}\n" + "\n".join(lines[-10:] + err))
    vals, pro = _parse_output(out, deck, expect, n_points)
    return vals, pro, time.time() - t0, usage


def _vm_hwm_mib(pid: int) -> float:
    """The peak resident memory (VmHWM, MiB) of a running process so far; 0 once it has ended.
    (The ru_maxrss that os.wait4 gives would count the Python process the child was spawned from.)"""
    try:
        with open(f"/proc/{pid}/status") as f:
            for ln in f:
                if ln.startswith("VmHWM:"):
                    return float(ln.split()[1]) / 1024.0
    except OSError:
        pass
    return 0.0


def _wait_cpu(p: subprocess.Popen) -> tuple[int, float]:
    """Reap the process with os.wait4: (exit code, its user + system seconds)."""
    _, status, ru = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    return p.returncode, ru.ru_utime + ru.ru_stime


# Seconds between two progress lines of one job (the last point's line is printed in any case).
PROGRESS_EVERY_S = 5.0


class Progress:
    """Progress of a job on stderr: "  <label>: <done>/<total> points, <seconds> s", at most one line
    every PROGRESS_EVERY_S seconds, and one when the last point is done.  stream None: sys.stderr as
    it is when a line is printed (not as it was when this module was imported)."""
    def __init__(self, label: str, total: int, stream=None, every: float = PROGRESS_EVERY_S):
        self.label, self.total, self.done = label, total, 0
        self.t0 = time.time()
        self.last = 0.0
        self.every = every
        self.lock = threading.Lock()
        self.stream = stream

    def tick(self):
        with self.lock:
            self.done += 1
            now = time.time()
            if now - self.last >= self.every or self.done == self.total:
                self.last = now
                print(f"  {self.label}: {self.done}/{self.total} points, {now - self.t0:.0f} s",
                      file=self.stream if self.stream is not None else sys.stderr, flush=True)


# The meter of a stage of the run (ucurve.pipeline): every job run since meter_reset() adds its
# points, its ngspice process seconds and CPU seconds, and its largest process memory.
_METER_LOCK = threading.Lock()
_METER: dict = {}


def meter_reset() -> None:
    with _METER_LOCK:
        _METER.clear()
        _METER.update({"points": 0, "decks": 0, "spice_s": 0.0, "cpu_s": 0.0, "peak_rss_mib": 0.0})


def meter_read() -> dict:
    with _METER_LOCK:
        return dict(_METER)


meter_reset()


def run_job(job: Job, run_dir: Path, n_workers: int | None = None, label: str | None = None) -> JobResult:
    """Split the points over workers; each worker writes and runs one deck in run_dir/<job>/w<k>."""
    return run_jobs([job], run_dir, n_workers, label or job.name)[0]


def run_jobs(jobs: list[Job], run_dir: Path, n_workers: int | None = None, label: str = "") -> list[JobResult]:
    """Several jobs on one pool of workers: each job gets a share of the workers in proportion to
    its points (at least one), every worker runs one deck, at most n_workers decks at a time."""
    W = n_workers or workers()
    npts = sum(len(j.points) for j in jobs)
    if npts == 0:
        raise SpiceError("no points to run")
    # a model load, in units of an ordinary point (one transient of an arc with its two edges, or one
    # operating point): about 0.2 s with the section's lines (model_section), against 3.3 s with .lib
    load_cost = 3.0
    cost = lambda job, i: float(job.costs.get(i, 1.0))
    jc = [sum(cost(j, i) for i, _ in j.points) for j in jobs]
    total = sum(jc)
    prog = Progress(label or ",".join(j.name for j in jobs), npts)
    tasks = []
    for ji, job in enumerate(jobs):
        # twice as many decks as workers in all, so that the pool evens out (longest decks first)
        n = max(1, min(len(job.points), math.ceil(2 * W * jc[ji] / total), int(jc[ji] / load_cost) + 1))
        bins = [[] for _ in range(n)]
        loads = [0.0] * n
        for i, blk in sorted(job.points, key=lambda p: -cost(job, p[0])):
            k = loads.index(min(loads))
            bins[k].append((i, blk))
            loads[k] += cost(job, i)
        for k in range(n):
            tasks.append((ji, k, sorted(bins[k])))
    tasks.sort(key=lambda t: -sum(cost(jobs[t[0]], i) for i, _ in t[2]))
    t0 = time.time()

    def one(t):
        ji, k, chunk = t
        job = jobs[ji]
        wdir = Path(run_dir) / job.name / f"w{k}"
        wdir.mkdir(parents=True, exist_ok=True)
        deck = wdir / "deck.sp"
        ctl = ["set num_threads=1", "set numdgt=10", job.prologue] + [blk for _, blk in chunk] + ["quit"]
        deck.write_text(job.body + "\n.control\n" + "\n".join(c for c in ctl if c) + "\n.endc\n.end\n")
        return ji, run_deck(deck, len(chunk), job.expect, prog.tick)

    results = [JobResult(points=len(j.points)) for j in jobs]
    with ThreadPoolExecutor(max_workers=min(W, len(tasks))) as ex:
        for ji, (vals, pro, secs, usage) in ex.map(one, tasks):
            rss, cpu = usage["rss_mib"], usage["cpu_s"]
            results[ji].values.update(vals)
            results[ji].prologue.update(pro)
            results[ji].spice_time += secs
            results[ji].peak_rss_mib = max(results[ji].peak_rss_mib, rss)
            results[ji].cpu_s += cpu
            with _METER_LOCK:
                _METER["decks"] += 1
                _METER["spice_s"] += secs
                _METER["cpu_s"] += cpu
                _METER["points"] += len(vals)
                _METER["peak_rss_mib"] = max(_METER["peak_rss_mib"], rss)
    wall = time.time() - t0
    for job, res in zip(jobs, results):
        res.wall = wall
        missing = {i for i, _ in job.points} - set(res.values)
        if missing:
            raise SpiceError(f"{job.name}: points {sorted(missing)[:5]} gave no result")
    return results


def port_nodes(ports: list, pin_nodes: dict) -> str:
    """The instance's node list in the subcircuit's port order; supplies on their own nodes."""
    out = []
    for p in ports:
        if p in pin_nodes:
            out.append(pin_nodes[p])
        elif p in ("VPWR", "VPB", "VGND", "VNB"):
            out.append(p.lower())
        else:
            raise SpiceError(f"port {p} has no node")
    return " ".join(out)
