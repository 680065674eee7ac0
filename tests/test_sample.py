"""The CI sample (spec.toml [ci_sample], docs/SPEC.md "The CI sample"): which table points, unseen
points and grid arcs it takes, and that each figure it judges is the full run's figure."""
import json
import math
from pathlib import Path

import pytest

from ucurve import pipeline, spec
from ucurve.kit import cells
from ucurve.liberty import nldm
from ucurve.rsm import grid
from ucurve.signoff import common, indep_runs
from ucurve.sim import charz

S = spec.load()
POS = S["ci_sample"]["index_positions"]
CASES = Path(__file__).resolve().parent / "cases"


def _cell_record(short: str, positions):
    c = cells.load_cell(short)
    k = S["liberty"]["index_refine_signoff"]
    full1, full2 = charz.refine_index(c.index_1, k), charz.refine_index(c.index_2, k)
    return {"index_1": charz.table_index(c.index_1, k, positions), "index_2": charz.table_index(c.index_2, k, positions),
            "index_positions": positions, "index_full_1": full1, "index_full_2": full2}


def test_table_index_takes_the_positions_of_the_refined_index():
    c = cells.load_cell("xor2_1")
    full = charz.refine_index(c.index_1, 2)
    assert len(full) == 13 and full[::2] == c.index_1
    assert charz.table_index(c.index_1, 2, None) == full
    assert charz.table_index(c.index_1, 2, POS) == [full[k] for k in POS]
    for bad in ([4, 3], [3, 3, 4], [], [-1, 4], [4, 13]):
        with pytest.raises(charz.CharError, match="index positions"):
            charz.table_index(c.index_1, 2, bad)


def test_sample_holds_the_reference_point_and_the_last_index():
    """Pin capacitance is measured at the reference point; max_transition and max_capacitance are
    the last index values: the sample keeps both."""
    k = S["liberty"]["index_refine_signoff"]
    r = S["reference"]
    assert r["index_1_pos"] * k in POS and r["index_2_pos"] * k in POS
    assert POS[-1] == 12


def test_characterize_refuses_a_sample_without_the_reference_point(tmp_path):
    class B:
        cell = cells.load_cell("xor2_1")
    with pytest.raises(charz.CharError, match="reference"):
        charz.characterize([B()], 125.0, {"dvth_p": 0, "dvth_n": 0, "dl_p": 0, "dl_n": 0}, None, tmp_path, "t",
                           refine=2, positions=[0, 1, 2, 3, 12])
    assert not any(tmp_path.iterdir()), "nothing is simulated or written before the refusal"


def test_unseen_points_of_the_sample_are_those_inside_its_intervals():
    pts = json.loads((CASES / "unseen_liberty_points.json").read_text())["points"]
    full = indep_runs.unseen_points(_cell_record("xor2_1", None))
    assert len(full) == len(pts) == S["unseen"]["liberty_points_per_cell"]
    samp = indep_runs.unseen_points(_cell_record("xor2_1", POS))
    want = [q for q, p in zip(full, pts) if {p["i"], p["i"] + 1, p["j"], p["j"] + 1} <= set(POS)]
    assert samp == want and len(samp) == 10
    # the last interval of both axes is among them
    i1 = _cell_record("xor2_1", POS)["index_1"]
    i2 = _cell_record("xor2_1", POS)["index_2"]
    assert any(s > i1[-2] and l > i2[-2] for s, l in samp)
    # a sample that holds no interval of the list is refused, not judged on nothing
    with pytest.raises(common.SignoffError, match="no unseen point"):
        indep_runs.unseen_points(_cell_record("xor2_1", [0, 2, 4, 6, 8, 10, 12]))


def test_sample_table_interpolates_as_the_full_table_at_its_unseen_points():
    """On a table whose entries all differ (not bilinear), the sample's sub-table gives the same
    interpolated value as the full table at each unseen point the sample judges, and not at a
    point in an interval the sample bridges."""
    rec = _cell_record("inv_8", POS)
    f1, f2 = rec["index_full_1"], rec["index_full_2"]
    val = lambda x, y: 0.01 + 0.3 * x + 2.0 * y + 0.7 * x * y + 0.2 * math.sqrt(x) + 5.0 * y * y
    full = [[val(x, y) for y in f2] for x in f1]
    sub = [[full[i][j] for j in POS] for i in POS]
    for s, l in indep_runs.unseen_points(rec):
        a = nldm.interp(f1, f2, full, s, l)
        b = nldm.interp(rec["index_1"], rec["index_2"], sub, s, l)
        assert b == pytest.approx(a, rel=1e-12, abs=1e-15)
    # a point between positions 6 and 10 (an interval the sample bridges) comes out otherwise
    s, l = f1[7] + 0.3 * (f1[8] - f1[7]), f2[8] + 0.6 * (f2[9] - f2[8])
    assert abs(nldm.interp(rec["index_1"], rec["index_2"], sub, s, l) - nldm.interp(f1, f2, full, s, l)) > 1e-6


@pytest.mark.parametrize("short,pins", [("xor2_1", ["A", "A"]), ("a21oi_1", ["A1"]), ("nor3_2", ["A"]),
                                        ("mux2i_1", ["A0", "A0"]), ("o2bb2ai_2", ["A1_N", "A1_N", "A1_N"]),
                                        ("inv_8", ["A"]), ("nand2_1", ["A"]), ("buf_1", ["A"])])
def test_grid_arcs_of_the_sample_are_those_of_the_first_pin(short, pins):
    c = cells.load_cell(short)
    ids = grid.sample_arcs(c, "first_pin")
    assert [c.arcs[k].pin for k in ids] == pins
    assert grid.sample_arcs(c, None) == list(range(len(c.arcs)))
    with pytest.raises(spec.SpecError, match="grid_arcs"):
        grid.sample_arcs(c, "some_pins")


def test_xor2_1_sample_keeps_both_senses_and_fault_5s_arc():
    c = cells.load_cell("xor2_1")
    arcs = [c.arcs[k] for k in grid.sample_arcs(c, "first_pin")]
    assert {a.sense for a in arcs} == {"positive_unate", "negative_unate"}
    assert "A->X[B]" in [a.key for a in arcs]


def test_sample_definition():
    assert pipeline.sample_def(None) == {"index_positions": None, "grid_arcs": None}
    d = pipeline.sample_def("ci")
    assert d["index_positions"] == POS and d["grid_arcs"] == S["ci_sample"]["grid_arcs"]
    with pytest.raises(ValueError, match="unknown sample"):
        pipeline.sample_def("nokit")


def test_main_run_is_the_ci_sample(main_run):
    """The test command's main run is the CI sample: its 125 C tables hold the sample's positions
    and the index values the centre refinement added, each inside a cell of spec.toml [ci_sample]
    centre_cells; every cell and arc is characterised, and the grid ran the first pin's arcs of
    every cell."""
    st = json.loads((main_run / "stats.json").read_text())
    assert st["sample"] == "ci" and st["cells"] == S["cells"]["written"]
    for tag in ("nom125", "sample125"):
        ch = json.loads((main_run / f"char_{tag}.json").read_text())
        for name, c in ch["cells"].items():
            assert c["index_positions"] == POS
            for axis in (1, 2):
                full, added = c[f"index_full_{axis}"], c[f"index_added_{axis}"]
                assert c[f"index_{axis}"] == sorted([full[k] for k in POS] + added)
                # an added value halves a cell the sample judges: inside an interval k of centre_cells
                ks = {q[axis - 1] for q in S["ci_sample"]["centre_cells"]}
                assert all(any(full[k] < x < full[k + 1] for k in ks) for x in added), (name, axis, added)
            assert len(c["arcs"]) == len(cells.load_cell(spec.short_name(name)).arcs)
    ch25 = json.loads((main_run / "char_nom25.json").read_text())
    for name, c in ch25["cells"].items():
        assert c["index_positions"] is None and c["index_1"] == cells.load_cell(spec.short_name(name)).index_1
    for short in S["cells"]["written"]:
        g = json.loads((main_run / f"grid_{short}_{S['temperature']['signoff']:g}C.json").read_text())
        c = cells.load_cell(short)
        assert sorted(g["arcs"]) == sorted(c.arcs[k].key for k in grid.sample_arcs(c, "first_pin"))
        assert len(g["leakage"]) == len(c.states())
