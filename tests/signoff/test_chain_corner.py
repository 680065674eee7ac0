"""The checks of the leaky chain corner (ucurve.signoff.check_chain_corner) on rows made by the test:
the chain's states, the unseen-shift gate of the chain's path delay surfaces, the confirmation by
ngspice and OpenSTA's timing of the written corners; each with a case just past its limit on each
side, one item failing among passing ones, and a missing or garbled input."""
import math

import pytest

from ucurve import spec
from ucurve.signoff import chain as chainmod
from ucurve.signoff import check_chain_corner as ccc

B = spec.load()["bounds"]
REL = B["sta_vs_spice_rel"]
LN = B["leak_ln"]


def test_chain_states_of_the_users_chain():
    """Expected states written by reading each cell's function in the kit's Liberty
    (sky130_fd_sc_hd__tt_025C_1v80.lib): inv_8 Y = !A; a21oi_1 Y = (!A1&!B1) | (!A2&!B1);
    nor3_2 Y = !A&!B&!C; mux2i_1 Y = (!A0&!S) | (!A1&S); xor2_1 X = A^B;
    o2bb2ai_2 Y = (!B1&!B2) | (A1_N&A2_N); with the side values of spec.toml [user_chain]."""
    st = ccc.chain_states(chainmod.chain_config("user"))
    want0 = [("inv_8", {"A": 0}), ("a21oi_1", {"A1": 1, "A2": 1, "B1": 0}), ("nor3_2", {"A": 0, "B": 0, "C": 0}),
             ("mux2i_1", {"A0": 1, "A1": 0, "S": 1}), ("xor2_1", {"A": 1, "B": 0}),
             ("o2bb2ai_2", {"A1_N": 1, "A2_N": 1, "B1": 1, "B2": 0})]
    want1 = [("inv_8", {"A": 1}), ("a21oi_1", {"A1": 0, "A2": 1, "B1": 0}), ("nor3_2", {"A": 1, "B": 0, "C": 0}),
             ("mux2i_1", {"A0": 1, "A1": 0, "S": 0}), ("xor2_1", {"A": 0, "B": 0}),
             ("o2bb2ai_2", {"A1_N": 0, "A2_N": 1, "B1": 1, "B2": 0})]
    assert st[0] == want0 and st[1] == want1


SHS = [{"dvth_p": 0.5, "dvth_n": -1.5, "dl_p": 2.5, "dl_n": 0.7}, {"dvth_p": -2.2, "dvth_n": 0.4, "dl_p": 0.3, "dl_n": -2.6}]
MEAS = [{"rise": {"path_ns": 0.300}, "fall": {"path_ns": 0.250}}, {"rise": {"path_ns": 0.330}, "fall": {"path_ns": 0.270}}]


def _model(scale=None):
    m = {"rise": [0.300, 0.330], "fall": [0.250, 0.270], "mean": [0.275, 0.300]}
    if scale:
        e, k, f = scale
        m[e] = list(m[e])
        m[e][k] *= f
    return m


def test_unseen_rows_pass_on_the_measured_values():
    v = ccc.check_chain_unseen(_model(), MEAS, SHS)
    assert v["ok"] and sorted(v["groups"]) == ["chain fall", "chain mean", "chain rise"]


@pytest.mark.parametrize("edge", ["rise", "fall", "mean"])
@pytest.mark.parametrize("side", [1.0, -1.0])
def test_unseen_one_edge_just_past_the_limit_fails_alone(edge, side):
    ref = {"rise": 0.330, "fall": 0.270, "mean": 0.300}[edge]
    lim = max(B["unseen_rel"] * ref, B["unseen_abs_ns"])
    v = ccc.check_chain_unseen(_model((edge, 1, 1.0 + side * 1.0001 * lim / ref)), MEAS, SHS)
    assert not v["ok"]
    assert [g for g, x in v["groups"].items() if not x["ok"]] == [f"chain {edge}"]
    at = ccc.check_chain_unseen(_model((edge, 1, 1.0 + side * 0.9999 * lim / ref)), MEAS, SHS)
    assert at["ok"]


@pytest.mark.parametrize("garble", [
    lambda m, s: m[1]["fall"].pop("path_ns"),
    lambda m, s: m.pop(),
    lambda m, s: m[0]["rise"].update(path_ns=float("nan")),
    lambda m, s: s["mean"].pop(),
], ids=["missing value", "missing shift", "nan", "model short"])
def test_unseen_garbled_or_missing_input_fails(garble):
    import copy
    m, mod = copy.deepcopy(MEAS), _model()
    garble(m, mod)
    v = ccc.check_chain_unseen(mod, m, SHS)
    assert not v["ok"]


def _sims(change=None):
    """Both paths: nominal rise 0.300, fall 0.250 ns; the points at the same delays; leakage 1 nW per
    stage at nominal and exp(0.5) nW at the least, exp(2) at the greatest (the solver's values)."""
    def pt(k, ln):
        return {"rise": 0.300, "fall": 0.250, "leak_W": {0: [k * math.exp(ln) * 1e-9] * 6, 1: [2 * k * math.exp(ln) * 1e-9] * 6}}
    s = {p: {"nominal": pt(1.0, 0.0), "least": pt(1.0, 0.5), "greatest": pt(1.0, 2.0)} for p in ("product", "independent")}
    if change:
        change(s)
    return s


SOL = {"least": {"ln_ratio": 0.5}, "greatest": {"ln_ratio": 2.0}}


def test_confirm_passes_on_agreeing_simulations():
    v = ccc.check_chain_confirm(SOL, _sims())
    assert v["ok"] and sorted(v["groups"]) == ["chain greatest", "chain least"]
    assert all(len(g["terms"]) == 6 for g in v["groups"].values())


@pytest.mark.parametrize("path", ["product", "independent"])
@pytest.mark.parametrize("sense", ["least", "greatest"])
@pytest.mark.parametrize("term", ["rise", "fall", "leak"])
@pytest.mark.parametrize("side", [1.0, -1.0])
def test_confirm_one_term_just_past_its_limit_fails_alone(path, sense, term, side):
    def change(f):
        def c(s):
            p = s[path][sense]
            if term == "leak":
                for v in p["leak_W"]:
                    p["leak_W"][v] = [w * math.exp(side * f * LN) for w in p["leak_W"][v]]
            else:
                p[term] = s[path]["nominal"][term] * (1.0 + side * f * REL)
        return c
    v = ccc.check_chain_confirm(SOL, _sims(change(1.0001)))
    assert not v["ok"]
    bad = [g for g, x in v["groups"].items() if not x["ok"]]
    assert bad == [f"chain {sense}"]
    g = v["groups"][f"chain {sense}"]
    assert g["worst_path"] == path and g["worst_term"] == (term if term == "leak" else f"delay_{term}")
    assert ccc.check_chain_confirm(SOL, _sims(change(0.9999)))["ok"]


@pytest.mark.parametrize("garble", [
    lambda s: s.pop("independent"),
    lambda s: s["product"]["least"].pop("fall"),
    lambda s: s["product"]["nominal"]["leak_W"].pop(1),
    lambda s: s["independent"]["greatest"]["leak_W"][0].__setitem__(2, 0.0),
    lambda s: s["independent"]["greatest"].update(rise=float("nan")),
], ids=["no independent path", "no fall edge", "one input missing", "zero leakage", "nan delay"])
def test_confirm_missing_or_garbled_simulation_fails(garble):
    assert not ccc.check_chain_confirm(SOL, _sims(garble))["ok"]


def test_confirm_uses_the_mean_over_the_inputs_of_the_summed_stages():
    """The stages of input 1 at twice the leakage of input 0: a solver figure taken from one input
    alone, or from one stage, would not be the chain's; the rows' leak error is 0 only for the mean
    of the sums."""
    rows = ccc.confirm_rows(SOL, _sims())
    assert all(abs(r["error"]) < 1e-12 for r in rows if r["term"] == "leak")


STA = {"nominal": {"rise": 0.300, "fall": 0.250}, "least": {"rise": 0.300, "fall": 0.250},
       "greatest": {"rise": 0.300, "fall": 0.250}}


@pytest.mark.parametrize("corner", ["least", "greatest"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", [1.0, -1.0])
def test_sta_one_corner_edge_just_past_the_bound_fails_alone(corner, edge, side):
    import copy
    s = copy.deepcopy(STA)
    s[corner][edge] = STA["nominal"][edge] * (1.0 + side * 1.0001 * REL)
    v = ccc.check_chain_sta(s)
    assert not v["ok"] and [g for g, x in v["groups"].items() if not x["ok"]] == [f"chain {corner} {edge}"]
    s[corner][edge] = STA["nominal"][edge] * (1.0 + side * 0.9999 * REL)
    assert ccc.check_chain_sta(s)["ok"]


@pytest.mark.parametrize("garble", [lambda s: s.pop("nominal"), lambda s: s["least"].pop("rise"),
                                    lambda s: (s.pop("least"), s.pop("greatest")),
                                    lambda s: s["greatest"].update(fall="x")],
                         ids=["no nominal", "no rise", "no corner", "text"])
def test_sta_missing_or_garbled_timing_fails(garble):
    import copy
    s = copy.deepcopy(STA)
    garble(s)
    assert not ccc.check_chain_sta(s)["ok"]


def _stage_files(tmp_path, checks, excluded_state=False):
    """A chain_corner.json and surfaces.json made by the test: one item per state of two cells."""
    import json
    items = [{"weight": 0.5, "cell": "inv_8", "state": "!A"}, {"weight": 0.5, "cell": "inv_8", "state": "A"}]
    out = {"format": "ucurve chain_corner 1", "solution": {"items": items}}
    leak = {"!A": {"use": True}, "A": {"use": True}}
    if excluded_state:
        leak["A"]["excluded"] = "between the grid's levels: 0.12 ln"
    (tmp_path / "chain_corner.json").write_text(json.dumps(out))
    (tmp_path / "surfaces.json").write_text(json.dumps({"cells": {"inv_8": {"leakage": leak}}}))
    return tmp_path


def _ok_checks():
    g = lambda *names: {n: {"ok": True} for n in names}                      # noqa: E731
    return {"chain_delay_unseen": {"ok": True, "groups": g("chain rise", "chain fall", "chain mean")},
            "chain_sampling": {"ok": True, "groups": g("chain least", "chain greatest")},
            "chain_confirm": {"ok": True, "groups": g("chain least", "chain greatest")},
            "chain_sta": {"ok": True, "groups": g("chain least rise", "chain least fall", "chain greatest rise",
                                                  "chain greatest fall")},
            "chain_power": {"ok": True, "misses": [], "groups": g("nom125 in=0", "nom125 in=1")}}


def test_both_points_reported_when_nothing_missed(tmp_path):
    assert ccc.unmet_rows(_stage_files(tmp_path, None), _ok_checks()) == []


@pytest.mark.parametrize("sense", ["least", "greatest"])
@pytest.mark.parametrize("name, group", [("chain_confirm", "chain {s}"), ("chain_sta", "chain {s} fall"),
                                         ("chain_sampling", "chain {s}")])
def test_a_miss_of_one_point_unreports_that_point_alone(tmp_path, sense, name, group):
    ch = _ok_checks()
    g = ch[name]["groups"][group.format(s=sense)]
    g.update(ok=False, worst_term="leak", worst_path="independent", worst_ratio=1.2, worst_model=0.9, worst_ref=0.8,
             worst_rel=0.125, solver=0.1, sampling=0.2, gap=0.1)
    rows = ccc.unmet_rows(_stage_files(tmp_path, None), ch)
    other = "greatest" if sense == "least" else "least"
    items = [r["item"] for r in rows]
    assert items == [f"the chain's {sense}-leakage corner ({ccc.TAGS[sense]})"], items
    assert name in rows[0]["reason"] and other not in rows[0]["reason"]


def test_a_miss_of_the_path_delay_surface_or_a_left_out_state_unreports_both(tmp_path):
    ch = _ok_checks()
    ch["chain_delay_unseen"]["groups"]["chain fall"].update(ok=False, worst_abs=0.066, worst_rel=0.0565,
                                                           worst_ratio=1.13, worst_row="chain fall at {...}")
    assert len(ccc.unmet_rows(_stage_files(tmp_path, None), ch)) == 2
    rows = ccc.unmet_rows(_stage_files(tmp_path, None, excluded_state=True), _ok_checks())
    assert len(rows) == 2 and all("inv_8 A is left out" in r["reason"] for r in rows)


def test_a_stage_that_did_not_run_stands_on_the_list(tmp_path):
    ch = {n: {"ok": False, "not_run": "chain_shifts.json is missing", "groups": {}} for n in ccc.STAGE_CHECKS}
    rows = ccc.unmet_rows(tmp_path, ch)
    assert len(rows) == 1 and rows[0]["kind"] == "not run" and "chain_shifts.json is missing" in rows[0]["reason"]
    rows = ccc.unmet_rows(_stage_files(tmp_path, None), ch)
    assert len(rows) == 2 and all("did not run" in r["reason"] for r in rows)


@pytest.mark.parametrize("shift", [{"dvth_p": -3.0, "dvth_n": 2.0412345678, "dl_p": 0.0, "dl_n": 3.0},
                                   {"dvth_p": 0.078123, "dvth_n": 0.5361, "dl_p": 1e-13, "dl_n": -3.0}])
def test_the_liberty_command_gives_the_corners_shift(shift):
    """The report's `ucurve liberty` command: its --shift parses (ucurve.cli.parse_shift, inside the
    model domain) to the corner's shift within 1e-6 sigma, and --cells names the chain's cells."""
    from ucurve import cli
    cmd = ccc.liberty_command(shift, ["inv_8", "a21oi_1"])
    parts = cmd.split()
    assert parts[:3] == ["ucurve", "liberty", "--shift"] and parts[4:] == ["--cells", "inv_8,a21oi_1"]
    got = cli.parse_shift(parts[3])
    assert set(got) == set(shift) and all(abs(got[a] - shift[a]) < 1e-6 for a in shift)
