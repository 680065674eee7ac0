"""The set-up: the README's two commands and .ci/run, read as text, held to each other.

Both commands make (or reuse) the checkout's virtual environment .venv with the PATH's python3 and
run every later step from it, so that they work where python3 is the system's own and marked
externally managed; neither uses a flag that overrides that protection.  .ci/run runs the README's
test command as it stands there, on a line of its own, and every later Python step of .ci/run (the
report, the list of unmet figures) uses the same .venv.  The supported Python versions that the
README states are those of pyproject's classifiers.

`setup_problems` is proved on copies of the two texts with one thing changed, each of which must
fail; a README without the section or with a third command, and a missing file, fail too.  Then
the running interpreter: the `ucurve` script beside it and `python -m ucurve.cli` both answer."""
from __future__ import annotations

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
CI_RUN = ROOT / ".ci" / "run"
PYPROJECT = ROOT / "pyproject.toml"

VENV_MAKE = "python3 -m venv .venv && "
# Flags that install past the system's protection, or outside the environment.
FORBIDDEN = ("--break-system-packages", "--user", "sudo ", "PIP_BREAK_SYSTEM_PACKAGES")


class SetupError(Exception):
    """The README or .ci/run cannot be read as the set-up expects: the check cannot run."""


def readme_commands(readme: str) -> tuple[str, str]:
    """The README's two commands, (main job, tests): the indented lines of its section
    '## The two commands', in order."""
    m = re.search(r"^## The two commands[ \t]*\n(.*?)(?=^## |\Z)", readme, re.S | re.M)
    if not m:
        raise SetupError("README.md has no section '## The two commands'")
    cmds = [ln.strip() for ln in m.group(1).splitlines() if ln.startswith("    ") and ln.strip()]
    if len(cmds) != 2:
        raise SetupError(f"README.md's '## The two commands' holds {len(cmds)} indented command lines, not 2: {cmds}")
    return cmds[0], cmds[1]


def _code_lines(script: str) -> list[str]:
    """The lines of a shell script that run: stripped, without blank lines and comment lines."""
    return [s for s in (ln.strip() for ln in script.splitlines()) if s and not s.startswith("#")]


def _command_problems(what: str, cmd: str, tail: str) -> list[str]:
    out = []
    if not cmd.startswith(VENV_MAKE):
        out.append(f"{what} does not start by making the environment ({VENV_MAKE.strip(' &')}): {cmd}")
    for bad in FORBIDDEN:
        if bad in cmd:
            out.append(f"{what} uses {bad.strip()}: {cmd}")
    steps = [s.strip() for s in cmd.split("&&")][1:]
    for s in steps:
        if not s.startswith(".venv/bin/"):
            out.append(f"{what}: step '{s}' does not run from .venv/bin/")
    if not steps or not re.search(tail, steps[-1]):
        out.append(f"{what}: its last step is not /{tail}/: {cmd}")
    if not any(re.match(r"\.venv/bin/pip install -e ", s) for s in steps):
        out.append(f"{what} does not install the project into .venv (.venv/bin/pip install -e): {cmd}")
    return out


def setup_problems(readme: str, ci_run: str) -> list[str]:
    """What is wrong with the two commands and .ci/run; empty when all holds.  Raises SetupError
    when the README's commands cannot be found."""
    main_cmd, test_cmd = readme_commands(readme)
    out = _command_problems("the main job's command", main_cmd, r"ucurve run$")
    out += _command_problems("the test command", test_cmd, r"-m pytest\b")
    if "'.[test]'" not in test_cmd:
        out.append(f"the test command does not install the test extra '.[test]': {test_cmd}")
    code = _code_lines(ci_run)
    runs = [s for s in code if s == test_cmd]
    if len(runs) != 1:
        out.append(f".ci/run runs the README's test command {len(runs)} times, not once, on a line of its own")
    for bad in FORBIDDEN:
        if any(bad in s for s in code):
            out.append(f".ci/run uses {bad.strip()}")
    # Every other Python step of .ci/run: from .venv (through $PY, set to .venv/bin/python); only
    # the environment's making and probes of the PATH's python3 (-c) run outside it.
    py_set = [s for s in code if re.fullmatch(r"PY=\.venv/bin/python\b.*", s)]
    if len(py_set) != 1:
        out.append(f".ci/run sets PY=.venv/bin/python {len(py_set)} times, not once")
    for s in code:
        if s == test_cmd:
            continue
        for m in re.finditer(r"(\S*python3?|\S*pip3?)\s+(-m\s+\S+|install\b)", s):
            exe, arg = m.group(1), m.group(2)
            if exe.startswith(('"$PY"', "$PY", ".venv/bin/")) or arg in ("-m venv",):
                continue
            out.append(f".ci/run runs a Python step outside .venv: {s}")
    if not any(re.search(r'"\$PY" -m ucurve\.cli report\b', s) for s in code):
        out.append(".ci/run does not print the report with .venv's Python")
    if not any(re.search(r'"\$PY" -m ucurve\.cli unmet\b', s) for s in code):
        out.append(".ci/run does not print the list of unmet figures with .venv's Python")
    return out


def _texts() -> tuple[str, str]:
    for p in (README, CI_RUN):
        if not p.is_file():
            raise SetupError(f"{p} is missing")
    return README.read_text(), CI_RUN.read_text()


def test_readme_and_ci_run_agree():
    readme, ci = _texts()
    assert setup_problems(readme, ci) == []


def test_ci_run_is_valid_bash():
    r = subprocess.run(["bash", "-n", str(CI_RUN)], capture_output=True, text=True, timeout=30)
    assert r.returncode == 0, r.stderr


# ------------------------------------------------------------------------------------------------
# planted cases: each changes one thing in a copy of the texts and must fail

def _planted() -> dict[str, tuple[str, str]]:
    readme, ci = _texts()
    main_cmd, test_cmd = readme_commands(readme)
    report = '"$PY" -m ucurve.cli report'
    return {
        "ci: test command removed": (readme, ci.replace(test_cmd + "\n", "")),
        "ci: test command commented out": (readme, ci.replace(test_cmd, "# " + test_cmd)),
        "ci: test command run twice": (readme, ci.replace(test_cmd, test_cmd + "\n" + test_cmd)),
        "ci: test command without the venv": (
            readme, ci.replace(test_cmd, "python3 -m pip install -e '.[test]' && python3 -m pytest -v")),
        "ci: another pytest than the README's": (
            readme, ci.replace(test_cmd, test_cmd.replace("--durations=20", "--durations=5"))),
        "ci: report with the PATH's python3": (readme, ci.replace(report, "python3 -m ucurve.cli report")),
        "ci: unmet with the PATH's python3": (
            readme, ci.replace('"$PY" -m ucurve.cli unmet', "python3 -m ucurve.cli unmet")),
        "ci: PY not the venv's": (readme, ci.replace("PY=.venv/bin/python", "PY=python3")),
        "ci: pip past the protection": (
            readme, ci.replace(test_cmd, test_cmd + "\npython3 -m pip install --break-system-packages numpy")),
        "readme: test command past the protection": (
            readme.replace(test_cmd, test_cmd.replace("pip install -e", "pip install --break-system-packages -e")),
            ci.replace(test_cmd, test_cmd.replace("pip install -e", "pip install --break-system-packages -e"))),
        "readme: main job with the system's pip": (
            readme.replace(main_cmd, "python3 -m pip install -e . && ucurve run"), ci),
        "readme: main job without the venv's ucurve": (
            readme.replace(main_cmd, main_cmd.replace(".venv/bin/ucurve run", "ucurve run")), ci),
        "readme: main job that does not run": (
            readme.replace(main_cmd, main_cmd.replace(" && .venv/bin/ucurve run", "")), ci),
        "readme: test command without the test extra": (
            readme.replace(test_cmd, test_cmd.replace("'.[test]'", ".")),
            ci.replace(test_cmd, test_cmd.replace("'.[test]'", "."))),
        "readme: test command changed, ci not": (
            readme.replace(test_cmd, test_cmd.replace(" -v ", " ")), ci),
    }


@pytest.mark.parametrize("name", sorted(_planted()))
def test_planted_setup_fault_fails(name):
    readme, ci = _planted()[name]
    assert (readme, ci) != _texts(), f"planted case {name!r} changed nothing"
    assert setup_problems(readme, ci), f"planted case {name!r} passed"


@pytest.mark.parametrize("garble", ["no section", "one command", "three commands"])
def test_unreadable_readme_fails(garble):
    readme, ci = _texts()
    main_cmd, _ = readme_commands(readme)
    bad = {"no section": readme.replace("## The two commands", "## Commands"),
           "one command": readme.replace("    " + main_cmd + "\n", ""),
           "three commands": readme.replace("    " + main_cmd + "\n", "    " + main_cmd + "\n    ucurve plot\n"),
           }[garble]
    assert bad != readme
    with pytest.raises(SetupError):
        setup_problems(bad, ci)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "CI_RUN", tmp_path / "run")
    with pytest.raises(SetupError, match="missing"):
        _texts()


# ------------------------------------------------------------------------------------------------
# the supported Python versions, and the running interpreter

def _classifier_versions() -> list[str]:
    proj = tomllib.loads(PYPROJECT.read_text())["project"]
    return [c.rsplit(" :: ", 1)[1] for c in proj.get("classifiers", [])
            if re.fullmatch(r"Programming Language :: Python :: 3\.\d+", c)]


def test_supported_versions_stated_alike():
    vers = _classifier_versions()
    assert vers, "pyproject.toml states no Python version among its classifiers"
    proj = tomllib.loads(PYPROJECT.read_text())["project"]
    assert proj["requires-python"] == f">={vers[0]}"
    m = re.search(r"^Needs: Python (3\.\d+) to (3\.\d+)\b", README.read_text(), re.M)
    assert m, "README.md states no Python range on its 'Needs:' line"
    assert [m.group(1), m.group(2)] == [vers[0], vers[-1]]
    minor = [int(v.split(".")[1]) for v in vers]
    assert minor == list(range(minor[0], minor[-1] + 1)), f"classifiers skip a version: {vers}"


def test_ucurve_runs_from_the_environment():
    """The `ucurve` script that the install put beside this interpreter, and `python -m
    ucurve.cli`, both answer --help (the test command installs the project first)."""
    bindir = Path(sys.executable).parent
    script = bindir / "ucurve"
    assert script.is_file(), f"no ucurve script beside {sys.executable}: the project is not installed there"
    print(f"python {sys.version.split()[0]} at {sys.executable}, prefix {sys.prefix}")
    for argv in ([str(script), "--help"], [sys.executable, "-m", "ucurve.cli", "--help"]):
        r = subprocess.run(argv, capture_output=True, text=True, timeout=120, cwd=ROOT)
        assert r.returncode == 0 and "usage: ucurve" in r.stdout, (argv, r.stderr)


# ------------------------------------------------------------------------------------------------
# .ci/run where `python3 -m venv` cannot make an environment: it installs the distribution's venv
# package with apt.  Run on a copy of .ci/run with stand-ins first on the PATH: a python3 whose
# ensurepip is missing until the stand-in apt-get has "installed" the package (the real
# interpreter answers everything else, except -m venv, which stops the run there), and stand-ins
# for the EDA tools, which this part of .ci/run only looks for.

_PY_STANDIN = """#!/bin/sh
# stand-in python3 for tests/test_setup.py: no ensurepip until $STUB/venv-installed exists
case "$*" in
  *ensurepip*) [ -f "$STUB/venv-installed" ] || exit 1 ;;
  "-m venv"*) echo "stand-in python3: -m venv not run here" >&2; exit 1 ;;
esac
exec "$REAL_PY" "$@"
"""

_APT_STANDIN = """#!/bin/sh
# stand-in apt-get for tests/test_setup.py: records its calls; installs a venv package by a marker
echo "apt-get $*" >> "$STUB/apt.log"
[ "$APT_FAILS" = 1 ] && exit 100
case "$*" in *-venv*) touch "$STUB/venv-installed" ;; esac
exit 0
"""


def _run_ci_copy(tmp_path: Path, apt_fails: bool) -> tuple[subprocess.CompletedProcess, list[str]]:
    work = tmp_path / "clone"
    (work / ".ci").mkdir(parents=True)
    (work / ".ci" / "run").write_text(CI_RUN.read_text())
    stub = tmp_path / "stub"
    stub.mkdir()
    for name, text in (("python3", _PY_STANDIN), ("apt-get", _APT_STANDIN),
                       *((t, "#!/bin/sh\nexit 0\n") for t in ("ngspice", "sta", "yosys", "magic"))):
        (stub / name).write_text(text)
        (stub / name).chmod(0o755)
    pdk = tmp_path / "pdk"
    (pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd").mkdir(parents=True)
    env = {"PATH": f"{stub}:/usr/bin:/bin", "HOME": str(tmp_path), "PDK_ROOT": str(pdk), "STUB": str(stub),
           "REAL_PY": sys.executable, "APT_FAILS": "1" if apt_fails else "0", "CI": "true"}
    for tool in ("git", "patch", "bash"):
        assert subprocess.run(["sh", "-c", f"command -v {tool}"], env=env, capture_output=True).returncode == 0, \
            f"{tool} is not in /usr/bin or /bin: this test cannot run"
    r = subprocess.run(["bash", str(work / ".ci" / "run")], env=env, capture_output=True, text=True, timeout=120,
                       stdin=subprocess.DEVNULL)
    log = (stub / "apt.log").read_text().splitlines() if (stub / "apt.log").is_file() else []
    return r, log


def test_ci_run_installs_the_venv_package_where_venv_is_missing(tmp_path):
    r, log = _run_ci_copy(tmp_path, apt_fails=False)
    ver = "%d.%d" % sys.version_info[:2]
    assert log[:2] == ["apt-get update -q", f"apt-get install -y -q python{ver}-venv"], (log, r.stderr)
    assert f"ci: python3 on PATH: {tmp_path / 'stub' / 'python3'}" in r.stdout, r.stdout + r.stderr
    # the stand-in stops at -m venv: .ci/run must then fail, never go on without .venv
    assert r.returncode != 0
    assert "no virtual environment at .venv" in r.stderr


def test_ci_run_fails_where_no_venv_package_installs(tmp_path):
    r, log = _run_ci_copy(tmp_path, apt_fails=True)
    assert r.returncode != 0
    assert "cannot make a virtual environment" in r.stderr, r.stderr
    assert "ci: python3 on PATH" not in r.stdout
