"""What the check runner (run), the independent measurements (indep_runs) and the families of
checks (check_kit, check_liberty, check_surfaces) share: the error of the sign-off stage, the
reading of a run's JSON records, the fixed cases of tests/cases, the four table types of a timing
group, and a verdict's failing groups of cells that could not be measured or judged."""
from __future__ import annotations

import json
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class SignoffError(RuntimeError):
    pass


def load_json(p: Path) -> dict:
    if not Path(p).is_file():
        raise SignoffError(f"{p} is missing")
    return json.loads(Path(p).read_text())


def with_cell_errors(check: dict, errors: dict) -> dict:
    """A verdict with the failing groups of cells that could not be measured or judged."""
    if errors:
        check["groups"] = {**check.get("groups", {}), **errors}
        check["ok"] = False
        check["not_judged"] = {g: v["error"] for g, v in errors.items()}
    return check
