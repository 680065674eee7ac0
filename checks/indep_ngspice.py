"""Running one ngspice process of the independent path (checks/) and reading its output.

From ucurve this module takes only the specification (ucurve.spec: [sim] deck_wall_limit_s and
deck_output_limit_mib); it shares no code with the product's runner (ucurve.sim.spice) or the rest
of the product's deck path.  The decks it runs are written by checks.indep_deck and the measuring
modules of checks/.

Every ngspice process of checks/ runs under run_guarded: a wall-clock guard (spec [sim]
deck_wall_limit_s, a timer thread that does not wait for output) and an output guard (spec [sim]
deck_output_limit_mib), each of which kills the process group and raises, naming the deck.

run_points runs the deck of a checks.indep_deck.Circuit (its header and sources from the caller,
the circuit's prologue, then one block of control lines per point) in one process and checks it:
the exit status, the kit delvto read for every device, every point run to its end, and

* the bin probe: each device's leff must move by the probe of one bin (within PROBE_REL of it),
  or the call raises; that bin is the one ngspice gave the device, it is recorded ({device:
  "base.bin"} in Run.bins), and it must be the only bin of the device that did not answer "no
  such device or model name" (the names in those answers are read in full; the 21-character cut
  is in ngspice's show/showmod listings, which are not used here);
* the length shift: the number of answers "no such device or model name" is counted: each device
  must have had exactly one bin altered per xl issue, or the call raises.

Every refusal of run_points raises the circuit's error class; need_value raises IndepError.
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
from pathlib import Path

from checks.indep_deck import PROBE_ISSUES, PROBE_REL, PROBE_XL, Circuit, IndepError, probe_xl
from ucurve import spec


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(r"^\s*([A-Za-z_][\w()#.]*)\s*=\s*(" + NUM + r")(?:\s|$)")
_NOSUCH = re.compile(r"no such device or model name\s+(\S+?):(\S+)\.(\d+)\s*$", re.I)


@dataclass
class Run:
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


class Output:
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


def run_points(circ: Circuit, workdir: Path, stem: str, body: str, points: list, label: str,
         issues: dict, timeout_s: float | None) -> Run:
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
    out = Output(len(points), label)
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
    return Run(deck, out.blocks, nominal, seconds, out.t_load if out.t_load is not None else seconds, errtext,
                out.retries, bins, probe)


def need_value(run: Run, k: int, name: str, what: str) -> float:
    blk = run.blocks.get(k)
    if blk is None:
        raise IndepError(f"{run.deck}: point {k} ({what}) did not run; see {run.deck.with_suffix('.err')}")
    if name not in blk:
        hint = [ln for ln in run.stderr.splitlines() if name in ln.lower()][:2]
        raise IndepError(f"{run.deck}: point {k} ({what}): no value {name}"
                         + (f" ({'; '.join(hint)})" if hint else "") + f"; see {run.deck.with_suffix('.log')}")
    return blk[name]
