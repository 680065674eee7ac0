"""Do two run folders hold the same values?  For a change that must move no figure (a refactoring):
run the CI sample before and after, then

    python3 tools/same_values.py RUN_BEFORE RUN_AFTER

Compared: every Liberty file under lib/ (the text below the header comment, which names the run's
commit and date), and checks.json, surfaces.json, surfaces_all.json, domain.json, vth.json,
faults.json and every char_*.json and grid_*.json: each number to within 1e-6 relative, each
string and key exactly, after the run folder's own path is replaced by RUN, a time in seconds in a
message by T and the name of a Liberty copy (liberty_<hash of its bytes, which hold the run's
date>.lib) by liberty_HASH.  Not compared: keys that hold times, dates or the run's commit (names
ending in _s, "date", "seconds", "commit") and stats.json, which is all times and counts of work.  A file that is in one
folder and not the other is a difference.  The largest relative difference of any number is
printed: two runs of one commit differ by about 1e-9 in the relative errors of the checks (a
difference of two equal values in their last digits, divided by a small error); a change of a
figure moves it by far more.  Exit 0 when nothing differs, 1 otherwise.
"""
from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

REL = 1e-6
_SECONDS = re.compile(r"\b\d+(?:\.\d+)? s\b")
_COPY = re.compile(r"liberty_[0-9a-f]{20}\.lib")
JSON_GLOBS = ("checks.json", "surfaces.json", "surfaces_all.json", "domain.json", "vth.json", "faults.json",
              "char_*.json", "grid_*.json")


def _timing_key(k: str) -> bool:
    return k.endswith("_s") or k in ("date", "seconds", "commit")


def _walk(a, b, where: str, run_a: str, run_b: str, out: list, n: list) -> None:
    if isinstance(a, dict) and isinstance(b, dict):
        ka, kb = {k for k in a if not _timing_key(k)}, {k for k in b if not _timing_key(k)}
        for k in sorted(ka ^ kb):
            out.append(f"{where}/{k}: only in {'the first' if k in ka else 'the second'}")
        for k in sorted(ka & kb):
            _walk(a[k], b[k], f"{where}/{k}", run_a, run_b, out, n)
    elif isinstance(a, list) and isinstance(b, list):
        if len(a) != len(b):
            out.append(f"{where}: {len(a)} items against {len(b)}")
        for i, (x, y) in enumerate(zip(a, b)):
            _walk(x, y, f"{where}[{i}]", run_a, run_b, out, n)
    elif isinstance(a, bool) or isinstance(b, bool) or a is None or b is None:
        if a != b:
            out.append(f"{where}: {a!r} against {b!r}")
    elif isinstance(a, (int, float)) and isinstance(b, (int, float)):
        n[0] += 1
        if a == b or (math.isnan(a) and math.isnan(b)):
            return
        rel = abs(a - b) / max(abs(a), abs(b))
        if rel > n[1][0]:
            n[1] = (rel, where)
        if not rel <= REL:
            out.append(f"{where}: number {a!r} against {b!r}")
    elif isinstance(a, str) and isinstance(b, str):
        if _text(a, run_a) != _text(b, run_b):
            out.append(f"{where}: text {a[:120]!r} against {b[:120]!r}")
    else:
        out.append(f"{where}: {type(a).__name__} against {type(b).__name__}")


def _text(s: str, run: str) -> str:
    return _COPY.sub("liberty_HASH.lib", _SECONDS.sub("T s", s.replace(run, "RUN")))


def _lib_body(p: Path) -> str:
    t = p.read_text()
    if t.startswith("/*"):
        t = t[t.index("*/") + 2:]
    return t


def compare(ra: Path, rb: Path) -> tuple[list[str], dict]:
    out, counts = [], {"liberty files": 0, "json files": 0, "numbers": 0}
    libs_a = {p.relative_to(ra) for p in (ra / "lib").rglob("*.lib")}
    libs_b = {p.relative_to(rb) for p in (rb / "lib").rglob("*.lib")}
    for p in sorted(libs_a ^ libs_b):
        out.append(f"{p}: only in {'the first' if p in libs_a else 'the second'}")
    for p in sorted(libs_a & libs_b):
        counts["liberty files"] += 1
        if _lib_body(ra / p) != _lib_body(rb / p):
            out.append(f"{p}: the library text differs")
    names_a = {p.name for g in JSON_GLOBS for p in ra.glob(g)}
    names_b = {p.name for g in JSON_GLOBS for p in rb.glob(g)}
    for name in sorted(names_a ^ names_b):
        out.append(f"{name}: only in {'the first' if name in names_a else 'the second'}")
    n = [0, (0.0, "")]
    for name in sorted(names_a & names_b):
        counts["json files"] += 1
        _walk(json.loads((ra / name).read_text()), json.loads((rb / name).read_text()), name,
              str(ra.resolve()), str(rb.resolve()), out, n)
    counts["numbers"], counts["largest"] = n[0], n[1]
    return out, counts


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    ra, rb = Path(argv[0]), Path(argv[1])
    for r in (ra, rb):
        if not (r / "checks.json").is_file() or not (r / "lib").is_dir():
            print(f"same_values: {r} is not a finished run folder (no checks.json or lib/)", file=sys.stderr)
            return 2
    diffs, counts = compare(ra, rb)
    print(f"compared {counts['liberty files']} Liberty files, {counts['json files']} JSON files, "
          f"{counts['numbers']} numbers; largest relative difference {counts['largest'][0]:.3g}"
          f"{' at ' + counts['largest'][1] if counts['largest'][1] else ''}")
    for d in diffs[:200]:
        print("DIFF", d)
    n_num = sum(": number " in d for d in diffs)
    print(f"{len(diffs)} differences: {n_num} of numbers, {len(diffs) - n_num} of text, files or keys")
    return 1 if diffs else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
