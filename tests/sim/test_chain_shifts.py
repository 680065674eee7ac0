"""ucurve.sim.chain.measure_chain_shifts: the product's ngspice run of the user's chain (spec.toml
[user_chain]) over device shifts.

1. At the zero shift and at one shift inside the model domain (dvth_p = +1, dvth_n = -1, dl_p = +1,
   dl_n = -1 sigma), path delay, stage delays and last-output slew of both input edges against the
   independent path (checks.indep_chain.measure_path, on the stages the sign-off builds for it,
   ucurve.signoff.chain: chain_config, indep_vth, indep_thresholds, and checks.indep_deck.sigma_to_si
   as corner_sigma is converted there), within 0.5 % or 0.5 ps, whichever is larger; the shift must
   move each path delay by more than that.
2. A shift outside the model domain is refused before anything is extracted, written or run.
3. A broken meas line and garbled or non-finite values in ngspice's output raise, naming the deck
   and the point; no result file is written.
4. The results follow the order of the shifts given.
Each case runs ngspice (but 2) with at most two processes at a time."""
from __future__ import annotations

import math
import re

import pytest

from ucurve import spec
from ucurve.kit import extract
from ucurve.sim import chain, shifts, spice, vth

ZERO = {a: 0.0 for a in shifts.AXES}
SHIFT = {"dvth_p": 1.0, "dvth_n": -1.0, "dl_p": 1.0, "dl_n": -1.0}
REL, ABS_NS = 0.005, 0.0005          # 0.5 % or 0.5 ps, whichever is larger


def tol(ref: float) -> float:
    return max(REL * abs(ref), ABS_NS)


@pytest.fixture(scope="module")
def run_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("chain_shifts")


@pytest.fixture(scope="module")
def product(run_dir):
    """The product's run of [ZERO, SHIFT] on two workers (its own nominal |Vth| for the sigmas)."""
    return chain.measure_chain_shifts(run_dir, [ZERO, SHIFT], n_workers=2, progress=False)


def _sig(res: dict) -> shifts.Sigmas:
    s = res["sigmas"]
    return shifts.Sigmas(s["vth_p"], s["vth_n"], s["vth_frac"], s["l_frac"])


@pytest.fixture(scope="module")
def indep(product, run_dir):
    """The independent path on the same extracted netlists: the stages as ucurve.signoff.chain's
    spice_chain builds them, its own |Vth|, thresholds and sigma conversion."""
    from checks import indep_chain, indep_deck
    from ucurve.signoff import chain as signoff_chain
    cfg = signoff_chain.chain_config("user")
    stages = [{"netlist": run_dir / "extract" / st["cell"] / f"{st['cell']}.spice", "cell": spec.cell_name(st["cell"]),
               "pin": st["pin"], "out": st["out"], "sides": dict(st["sides"])} for st in cfg["stages"]]
    vth_p, vth_n = signoff_chain.indep_vth(run_dir / "indep" / "vth_own")
    th = signoff_chain.indep_thresholds()
    si = [indep_deck.sigma_to_si(sh, vth_p, vth_n) for sh in (ZERO, SHIFT)]
    res = indep_chain.measure_path(stages, cfg["input_transition_ns"], cfg["load_pf"],
                                   float(spec.load()["temperature"]["signoff"]), si, run_dir / "indep_chain", th)
    return {"cfg": cfg, "points": res, "thresholds": th, "vth": (vth_p, vth_n)}


# ------------------------------------------------------------------------------------------------
# 1. against the independent path

def test_same_chain_and_conditions(product, indep):
    cfg = indep["cfg"]
    assert [(s["cell"], s["pin"], s["sides"], s["out"]) for s in product["stages"]] == \
        [(s["cell"], s["pin"], s["sides"], s["out"]) for s in cfg["stages"]]
    assert product["format"] == chain.FORMAT
    assert product["temperature"] == float(spec.load()["temperature"]["signoff"]) == 125.0
    assert product["input_transition_ns"] == cfg["input_transition_ns"]
    assert product["load_pf"] == cfg["load_pf"]
    th = product["thresholds"]
    assert th["vmid_in_r"] == indep["thresholds"]["delay"]
    assert (th["lo_r"], th["hi_r"]) == (indep["thresholds"]["slew_lo"], indep["thresholds"]["slew_hi"])
    # the product's and the independent nominal |Vth| (each its own), so the same shift in volts
    assert product["sigmas"]["vth_p"] == pytest.approx(indep["vth"][0], rel=1e-3)
    assert product["sigmas"]["vth_n"] == pytest.approx(indep["vth"][1], rel=1e-3)


@pytest.mark.parametrize("k", [0, 1], ids=["zero", "shift"])
@pytest.mark.parametrize("edge", chain.EDGES)
def test_delays_agree_with_the_independent_path(product, indep, k, edge):
    p, q = product["points"][k][edge], indep["points"][k][edge]
    print(f"\n{['zero', 'shift'][k]} {edge}: product {p['path_ns']:.6f} ns, independent {q['path_ns']:.6f} ns, "
          f"difference {(p['path_ns'] - q['path_ns']) * 1e3:+.4f} ps\n  stages product "
          f"{[round(x, 6) for x in p['stage_ns']]}\n  stages indep   {[round(x, 6) for x in q['stage_ns']]}")
    assert product["points"][k]["shift"] == ({**ZERO, **SHIFT} if k else ZERO)
    assert abs(p["path_ns"] - q["path_ns"]) <= tol(q["path_ns"])
    assert len(p["stage_ns"]) == len(q["stage_ns"]) == 6
    for a, b in zip(p["stage_ns"], q["stage_ns"]):
        assert abs(a - b) <= tol(b)
    assert abs(p["out_slew_ns"] - q["slew_ns"][-1]) <= tol(q["slew_ns"][-1])
    assert p["out_edge"] == q["out_edges"][-1]


@pytest.mark.parametrize("edge", chain.EDGES)
def test_the_shift_is_seen(product, indep, edge):
    """The check above can see a shift: it moves each path delay by more than the tolerance."""
    for res in (product["points"], indep["points"]):
        d0, d1 = res[0][edge]["path_ns"], res[1][edge]["path_ns"]
        assert abs(d1 - d0) > 2 * tol(d0)


def test_result_file(product, run_dir):
    import json
    assert json.loads((run_dir / "chain_shifts.json").read_text()) == json.loads(json.dumps(product))


# ------------------------------------------------------------------------------------------------
# 2. outside the model domain: refused before anything runs

@pytest.mark.parametrize("bad", [{"dl_p": -1.0}, {"dvth_p": 4.0}], ids=["dl_p=-1", "dvth_p=4"])
def test_outside_the_domain_is_refused_before_ngspice(tmp_path, monkeypatch, bad):
    def never(*a, **k):
        raise AssertionError("ran something for a refused shift")
    for mod, fn in ((spice, "run_deck"), (spice, "run_jobs"), (extract, "extract_cell"), (vth, "extract_vth")):
        monkeypatch.setattr(mod, fn, never)
    d = tmp_path / "run"
    d.mkdir()
    (axis, v), = bad.items()
    with pytest.raises(shifts.DomainError, match=rf"shift {axis} = .*outside the model domain"):
        chain.measure_chain_shifts(d, [ZERO, bad], n_workers=1, progress=False)
    assert list(d.iterdir()) == []
    with pytest.raises(shifts.DomainError):
        chain.measure_chain_shifts(tmp_path / "new", [bad], n_workers=1, progress=False)
    assert not (tmp_path / "new").exists()


# ------------------------------------------------------------------------------------------------
# 3. garbled output raises, naming the deck and the point

def _deck_and_point(msg: str, d, name: str, idx: int):
    m = re.match(r"(\S+/deck\.sp): point (\d+) \(shift ", msg)
    assert m, msg
    assert m.group(1).startswith(str(d / name)) and int(m.group(2)) == idx
    assert f"echo @@P {idx}\n" in open(m.group(1)).read()


def test_a_broken_meas_line_raises(product, tmp_path, monkeypatch):
    real = chain.point_block

    def broken(*a, **k):
        text, meta = real(*a, **k)
        assert "meas tran r_path TRIG v(in) " in text
        return text.replace("meas tran r_path TRIG v(in) ", "meas tran r_path TRIG v(nosuchnode) "), meta
    monkeypatch.setattr(chain, "point_block", broken)
    with pytest.raises(chain.ChainError, match="measurement r_path missing or unreadable") as e:
        chain.measure_chain_shifts(tmp_path, [SHIFT], n_workers=1, progress=False, name="broken.json",
                                   sig=_sig(product))
    _deck_and_point(str(e.value), tmp_path, "broken", 0)
    assert not (tmp_path / "broken.json").exists()


@pytest.mark.parametrize("how", ["unreadable", "nan"])
def test_garbled_output_raises(product, tmp_path, monkeypatch, how):
    """The ngspice output as the parser gets it: one value garbled (not a number) or set non-finite."""
    real = spice._parse_output

    name = f"garbled_{how}"

    def garbled(text, deck, expect, n):
        if deck.parent.parent.name != name:          # the discovery's deck: as it is
            return real(text, deck, expect, n)
        if how == "unreadable":
            # both lines that carry it: meas's own (7 digits) and print's
            text, k = re.subn(r"^(f_c3\s*=\s*)(\S+)$", r"\g<1>\g<2>O", text, flags=re.M)
            assert k == 2 * n, f"{k} lines of the value to garble were found in the output of {n} points"
            return real(text, deck, expect, n)
        values, pro = real(text, deck, expect, n)
        if 1 in values:
            values[1]["r_slew"] = math.nan
        return values, pro
    monkeypatch.setattr(spice, "_parse_output", garbled)
    want = "measurement f_c3 missing or unreadable" if how == "unreadable" else "r_slew = nan is not a finite"
    with pytest.raises(chain.ChainError, match=want) as e:
        chain.measure_chain_shifts(tmp_path, [ZERO, SHIFT], n_workers=2, progress=False, name=f"{name}.json",
                                   sig=_sig(product))
    _deck_and_point(str(e.value), tmp_path, name, 0 if how == "unreadable" else 1)
    assert not (tmp_path / f"{name}.json").exists()


# ------------------------------------------------------------------------------------------------
# 4. the order of the results

def test_results_follow_the_order_given(product, run_dir):
    rev = chain.measure_chain_shifts(run_dir, [SHIFT, ZERO], n_workers=1, progress=False, name="order.json",
                                     sig=_sig(product))
    assert [p["shift"] for p in rev["points"]] == [{**ZERO, **SHIFT}, ZERO]
    fwd = product["points"]
    for edge in chain.EDGES:
        assert abs(fwd[0][edge]["path_ns"] - fwd[1][edge]["path_ns"]) > 0.01        # an unequal pair
        for a, b in ((rev["points"][0], fwd[1]), (rev["points"][1], fwd[0])):
            assert a[edge]["path_ns"] == pytest.approx(b[edge]["path_ns"], abs=1e-6)
            assert a[edge]["stage_ns"] == pytest.approx(b[edge]["stage_ns"], abs=1e-6)
            assert a[edge]["out_slew_ns"] == pytest.approx(b[edge]["out_slew_ns"], abs=1e-6)


# ------------------------------------------------------------------------------------------------
# 5. the stop where every node has settled

def test_stopped_transients_give_the_numbers_of_transients_run_to_the_end(product, run_dir, tmp_path, monkeypatch):
    """Each transient of a point stops once the input and every stage's output are within
    settle_frac of their final rails; with the stop lines taken out of the decks, the same points
    run to the end of the hold must give the same path, stage and slew figures to the last digit."""
    real = chain.point_block
    seen = []

    def full(*a, **k):
        text, meta = real(*a, **k)
        stops = re.findall(r"^stop when .*$", text, re.M)
        assert len(stops) == 2 and all(s.count(" when ") == meta["n"] + 1 for s in stops)
        seen.append(len(stops))
        return re.sub(r"^stop when .*\n", "", text, flags=re.M), meta
    monkeypatch.setattr(chain, "point_block", full)
    res = chain.measure_chain_shifts(tmp_path, [ZERO, SHIFT], n_workers=2, progress=False, name="full.json",
                                     sig=_sig(product))
    assert seen == [2, 2]
    errs = "".join(f.read_text() for f in (tmp_path / "full").glob("w*/deck.err"))
    assert "condition met" not in errs
    # the product's own run of the two points stopped each of its four transients
    stopped = "".join(f.read_text() for f in (run_dir / "chain_shifts").glob("w*/deck.err"))
    assert stopped.count("condition met") == 4
    for a, b in zip(res["points"], product["points"]):
        for edge in chain.EDGES:
            for k in ("path_ns", "out_slew_ns", "stage_ns", "out_edge"):
                assert a[edge][k] == b[edge][k], (edge, k, a[edge][k], b[edge][k])
