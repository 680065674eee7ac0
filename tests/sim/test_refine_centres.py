"""The centre refinement of a corner's tables (ucurve.sim.charz.refine_centres), on made-up
functions of slew and load in place of ngspice (charz.arc_values is replaced by the test): which
index values it adds, that the sign-off index stays in the table, that every final centre holds,
that the tables hold the function at every final point, the count of added values, and the cells a
sample judges.  No ngspice runs here."""
from __future__ import annotations

import copy
import math
from types import SimpleNamespace

import pytest

from ucurve import gates, spec
from ucurve.liberty import centres as cen
from ucurve.sim import charz
from ucurve.signoff import unmet

B = spec.load()["bounds"]
E = charz.ENTRIES
BASE1 = [0.01, 0.02, 0.05, 0.1, 0.3, 0.6, 1.0, 1.5]
BASE2 = [0.0005, 0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2]


def smooth(s, l):
    return 0.03 + 0.25 * s + 2.5 * l + 0.8 * s * l


def bump_load(s, l):
    """Curved along the load near 0.035 pF, at long slews only (where the sample shift's misses lie)."""
    return smooth(s, l) + 0.06 * s * math.exp(-((l - 0.035) / 0.012) ** 2)


def bump_slew(s, l):
    """Curved along the slew near 0.8 ns, at middle loads only."""
    return smooth(s, l) + 0.08 * math.exp(-((s - 0.8) / 0.22) ** 2) * math.exp(-((l - 0.02) / 0.02) ** 2)


def _char(fns, i1=BASE1, i2=BASE2):
    """One cell, one arc per function (the function gives cell_fall; the other entries are smooth)."""
    arcs = []
    for f in fns:
        arcs.append({e: [[(f if e == "cell_fall" else smooth)(s, l) for l in i2] for s in i1] for e in E})
    cell = {"index_1": list(i1), "index_2": list(i2), "index_full_1": list(BASE1), "index_full_2": list(BASE2),
            "arcs": arcs}
    return {"cells": {"sky130_fd_sc_hd__t": cell}, "stats": {}}


@pytest.fixture()
def fake(monkeypatch):
    """charz.arc_values on the bench's functions; the count of simulated points per call."""
    calls = []

    def arc_values(jobs, temp, sig, run_dir, name, label):
        out = []
        for b, pts in jobs:
            out.append([{e: (b.fns[p.arc] if e == "cell_fall" else smooth)(p.slew, p.load) for e in E} for p in pts])
            assert all(p.charge is False for p in pts)
        calls.append((name, sum(len(p) for _, p in jobs)))
        return out
    monkeypatch.setattr(charz, "arc_values", arc_values)
    return calls


def _bench(fns):
    return SimpleNamespace(cell=SimpleNamespace(name="sky130_fd_sc_hd__t", short="t"), fns=fns)


def _refine(fns, base_cells=None, i1=BASE1, i2=BASE2):
    ch = _char(fns, i1, i2)
    charz.refine_centres([_bench(fns)], ch, 125.0, {}, None, None, "t", base_cells=base_cells)
    return ch["cells"]["sky130_fd_sc_hd__t"]


def _final_centres_hold(c, fns):
    """Every cell of the final table at its centre, against the functions: the worst ratio."""
    worst = 0.0
    full1 = sorted(set(BASE1) | set(c["index_1"]))
    full2 = sorted(set(BASE2) | set(c["index_2"]))
    for a, f in enumerate(fns):
        for i in cen.cells(c["index_1"], full1):
            for j in cen.cells(c["index_2"], full2):
                s, l = cen.centre(c["index_1"], c["index_2"], i, j)
                worst = max(worst, cen.ratio(cen.bilinear_centre(c["arcs"][a]["cell_fall"], i, j), f(s, l), B))
    return worst


def _misses_before(fns):
    c = _char(fns)["cells"]["sky130_fd_sc_hd__t"]
    out = set()
    for a, f in enumerate(fns):
        for i in range(len(BASE1) - 1):
            for j in range(len(BASE2) - 1):
                s, l = cen.centre(BASE1, BASE2, i, j)
                if cen.ratio(cen.bilinear_centre(c["arcs"][a]["cell_fall"], i, j), f(s, l), B) > 1:
                    out.add((i, j))
    return out


@pytest.mark.parametrize("fn,axis", [(bump_load, 2), (bump_slew, 1)])
def test_the_axis_halved_is_the_curved_one_and_every_centre_then_holds(fake, fn, axis):
    assert _misses_before([fn]), "the made-up function must miss somewhere before the refinement"
    c = _refine([fn])
    added = c["index_added_1"] if axis == 1 else c["index_added_2"]
    other = c["index_added_2"] if axis == 1 else c["index_added_1"]
    assert added and not other, (c["index_added_1"], c["index_added_2"])
    # each added value halves an interval of the index it was added to
    idx = c["index_1"] if axis == 1 else c["index_2"]
    for x in added:
        k = idx.index(x)
        assert x == pytest.approx((idx[k - 1] + idx[k + 1]) / 2, rel=1e-12)
    assert set(BASE1) <= set(c["index_1"]) and set(BASE2) <= set(c["index_2"])
    assert _final_centres_hold(c, [fn]) <= 1.0
    assert c["centres"]["missed_after"] == []
    assert c["centres"]["arcs"][0]["before"]["ratio"] > 1.0 >= c["centres"]["arcs"][0]["after"]["ratio"]


def test_the_tables_hold_the_simulation_at_every_final_point(fake):
    fns = [bump_load, smooth]
    c = _refine(fns)
    for a, f in enumerate(fns):
        for i, s in enumerate(c["index_1"]):
            for j, l in enumerate(c["index_2"]):
                assert c["arcs"][a]["cell_fall"][i][j] == f(s, l)
                assert c["arcs"][a]["cell_rise"][i][j] == smooth(s, l)
    # the index is the cell's: both arcs take the value the first one needed
    assert len(c["arcs"][1]["cell_fall"]) == len(c["index_1"])
    assert len(c["arcs"][1]["cell_fall"][0]) == len(c["index_2"])


def test_a_table_that_holds_takes_no_value_and_costs_one_point_per_centre(fake):
    c = _refine([smooth])
    assert c["index_added_1"] == [] and c["index_added_2"] == []
    assert c["index_1"] == BASE1 and c["index_2"] == BASE2
    assert fake == [("centres0_t", (len(BASE1) - 1) * (len(BASE2) - 1))]


def test_at_most_the_stated_count_is_added_and_what_still_misses_is_recorded(fake, monkeypatch, tmp_path):
    s = copy.deepcopy(spec.load())
    s["liberty"]["centre_max_added"] = 1
    monkeypatch.setattr(charz.spec, "load", lambda: s)
    sharp = lambda sl, l: smooth(sl, l) + 0.2 * sl * math.exp(-((l - 0.035) / 0.004) ** 2)
    c = _refine([sharp])
    assert len(c["index_added_1"]) <= 1 and len(c["index_added_2"]) <= 1
    assert c["centres"]["max_added"] == 1
    miss = c["centres"]["missed_after"]
    assert miss, "a function this sharp cannot be met with one value per axis"
    assert _final_centres_hold(c, [sharp]) > 1.0
    # the run's list of unmet figures names the corner, the cell and its cells
    import json
    (tmp_path / "char_sample125.json").write_text(json.dumps({"cells": {"sky130_fd_sc_hd__t": c}}))
    rows = unmet.centre_rows(tmp_path)
    assert len(rows) == 1 and "t at sample125" in rows[0]["item"]
    assert f"{len(miss)} cells" in rows[0]["reason"] and f"{miss[0]['slew'][0]:.4g}" in rows[0]["reason"]


def test_a_sample_judges_its_cells_only(fake):
    """The sample's table holds positions of the sign-off index; only the cells of base_cells (and the
    cells made inside them) are judged: a miss elsewhere is not refined, one inside is."""
    miss = _misses_before([bump_load])
    assert len(miss) >= 2
    inside = sorted(miss)[0]
    c = _refine([bump_load], base_cells=[inside])
    assert c["centres"]["scope"] == [list(inside)]
    assert c["index_added_2"], "the judged cell that misses is halved"
    for x in c["index_added_2"]:
        assert BASE2[inside[1]] < x < BASE2[inside[1] + 1]
    judged = c["centres"]["rounds"][0]["cells_judged"]
    assert judged == 1


def test_a_sample_cell_the_table_does_not_hold_is_refused(fake):
    pos = [0, 1, 2, 3, 5, 6, 7]
    i1 = [BASE1[k] for k in pos]
    with pytest.raises(charz.CharError, match=r"centre cell \(3, 0\)"):
        _refine([smooth], base_cells=[(3, 0)], i1=i1)


def test_a_gap_of_a_sampled_table_is_not_judged(fake):
    pos = [0, 1, 2, 3, 5, 6, 7]
    i1 = [BASE1[k] for k in pos]
    c = _refine([smooth], i1=i1)
    # 7 positions: 6 intervals, one of them (3 -> 5) a gap; 7 load intervals
    assert c["centres"]["rounds"][0]["cells_judged"] == 5 * (len(BASE2) - 1)
