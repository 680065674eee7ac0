"""tools/same_values.py, the comparison of two run folders used when a change must move no figure:
it passes two folders that hold the same values and finds a number moved just past 1e-6 relative, a
changed string, a changed Liberty body and a file in one folder only."""
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "same_values.py"


def _run_folder(d: Path, value: float, word: str = "met", lib_body: str = "cell (a) { area : 1.0; }") -> Path:
    (d / "lib" / "final").mkdir(parents=True)
    (d / "lib" / "final" / "ucurve_nom125.lib").write_text(f"/*\n  Run date: {d.name}\n*/\n{lib_body}\n")
    checks = {"checks": {"g": {"worst": value, "words": f"{word} in {d}/signoff, took 0.07 s",
                               "copy": f"{d}/x/liberty_0123456789abcdef0123.lib"}},
              "wall_s": len(d.name), "date": d.name}
    (d / "checks.json").write_text(json.dumps(checks))
    (d / "char_nom125.json").write_text(json.dumps({"cells": {"a": [value, 2.0]}}))
    return d


def _same(a: Path, b: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(TOOL), str(a), str(b)], capture_output=True, text=True)


def test_same_values_in_two_runs_pass(tmp_path):
    a = _run_folder(tmp_path / "a", 0.0123)
    b = _run_folder(tmp_path / "bb", 0.0123 * (1 + 0.9e-6))
    r = _same(a, b)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "0 differences" in r.stdout


def test_a_number_just_past_the_tolerance_is_found(tmp_path):
    for sign in (1, -1):
        a = _run_folder(tmp_path / f"a{sign}", 0.0123)
        b = _run_folder(tmp_path / f"b{sign}", 0.0123 * (1 + sign * 1.1e-6))
        r = _same(a, b)
        assert r.returncode == 1 and "checks.json/checks/g/worst" in r.stdout
        assert "char_nom125.json/cells/a[0]" in r.stdout


def test_a_changed_string_library_or_missing_file_is_found(tmp_path):
    a = _run_folder(tmp_path / "a", 0.5)
    r = _same(a, _run_folder(tmp_path / "b", 0.5, word="missed"))
    assert r.returncode == 1 and "checks.json/checks/g/words" in r.stdout
    r = _same(a, _run_folder(tmp_path / "c", 0.5, lib_body="cell (a) { area : 2.0; }"))
    assert r.returncode == 1 and "the library text differs" in r.stdout
    d = _run_folder(tmp_path / "d", 0.5)
    (d / "char_nom125.json").unlink()
    r = _same(a, d)
    assert r.returncode == 1 and "char_nom125.json: only in the first" in r.stdout


def test_a_folder_without_checks_json_is_refused(tmp_path):
    a = _run_folder(tmp_path / "a", 0.5)
    (tmp_path / "empty").mkdir()
    r = _same(a, tmp_path / "empty")
    assert r.returncode == 2 and "not a finished run folder" in r.stderr
