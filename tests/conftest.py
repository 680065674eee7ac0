"""Tests run from the repository root; the repository root is put on sys.path so that both
`ucurve` and the top-level `checks` package import without installing the project."""
import sys
from pathlib import Path

ROOT = str(Path(__file__).resolve().parent.parent)
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import ucurve  # noqa: E402,F401  (first: it sets one BLAS thread before numpy is imported)

import json
import os

import pytest


@pytest.fixture(scope="session")
def main_run(tmp_path_factory):
    """The main job of this test session on the fixed CI sample (spec.toml [ci_sample]; every cell,
    arc, state and check, a sample of the table points and of the grid's arcs): ucurve's pipeline
    and sign-off stage, run afresh.

    The run folder is UCURVE_RUN_DIR when that is set (.ci/run sets a fresh one and prints the list
    of unmet figures from it afterwards), else a temporary folder.  A folder that already holds
    checks.json is used as it is: that is for development only; .ci/run always starts from an empty
    folder, so that no check in CI reads a result of an earlier run."""
    from ucurve import pipeline
    from ucurve.signoff import run as signoff_run
    d = os.environ.get("UCURVE_RUN_DIR")
    run_dir = Path(d) if d else tmp_path_factory.mktemp("ucurve_run")
    if not (run_dir / "checks.json").is_file():
        pipeline.run(run_dir, command="pytest (tests/conftest.py main_run, the ci sample)", sample="ci")
        signoff_run.run_all(run_dir)
        from ucurve.signoff import plots
        from ucurve.sim import spice
        plots.plot_run(run_dir, workers=spice.workers())
    return run_dir


@pytest.fixture(scope="session")
def checks(main_run):
    return json.loads((main_run / "checks.json").read_text())
