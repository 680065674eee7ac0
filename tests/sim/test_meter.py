"""The benchmark meter of a run's stages (ucurve.sim.spice.meter_*, stats.json "stages"): points, the
ngspice processes' time, CPU time and peak memory are counted from the processes themselves."""
import json

import pytest

from ucurve.sim import spice


def _job(n_points: int, name: str, net) -> spice.Job:
    # the kit's model library loaded (about 0.2 s and 30 MiB), then a small operating point
    # per point
    body = spice.header(f"meter test {name}", net, 27.0) + "v1 a 0 dc 1\nr1 a 0 1k\n"
    pts = [(i, f"echo @@P {i}\nop\nlet x{i} = {i + 1}\nprint x{i}") for i in range(n_points)]
    return spice.Job(name, body, pts)


def test_meter_counts_points_time_and_memory(tmp_path):
    net = tmp_path / "empty.spice"
    net.write_text("* no cell\n")
    spice.meter_reset()
    r = spice.run_jobs([_job(5, "m1", net), _job(3, "m2", net)], tmp_path, n_workers=2, label="meter test")
    m = spice.meter_read()
    assert m["points"] == 8 and m["decks"] >= 2
    assert m["spice_s"] == pytest.approx(sum(x.spice_time for x in r))
    assert 0 < m["cpu_s"] <= m["spice_s"] * 1.5
    # ngspice with the kit's model files loaded: this deck peaked at 18.6 MiB by GNU time's %M
    # (2026-12-19), an ngspice with no model at 10.5 MiB, so the models must be counted; the Python
    # process it was started from (several hundred MiB in a run) must not be
    assert 15.0 < m["peak_rss_mib"] < 300.0
    assert m["peak_rss_mib"] == max(x.peak_rss_mib for x in r)
    assert r[0].values[4]["x4"] == 5.0 and r[1].values[2]["x2"] == 3.0
    spice.meter_reset()
    assert spice.meter_read() == {"points": 0, "decks": 0, "spice_s": 0.0, "cpu_s": 0.0, "peak_rss_mib": 0.0}


def test_run_stages_are_reported(main_run):
    st = json.loads((main_run / "stats.json").read_text())
    stages = st["stages"]
    for name in ("nominal threshold (Vth)", "model domain", "corner nom125", "corner sample125", "corner nom25"):
        g = stages[name]
        assert g["points"] > 0 and g["wall_s"] > 0 and g["peak_rss_mib"] > 1.0
        assert g["points_per_core_s"] == pytest.approx(g["points"] / (g["wall_s"] * st["workers"]))
        assert g["ngspice_share"] == pytest.approx(g["spice_s"] / (g["wall_s"] * st["workers"]))
    assert any(k.startswith("grid at") for k in stages)
    text = (main_run / "report.md").read_text()
    assert "largest ngspice process MiB" in text and "corner nom125" in text
