"""checks.indep_vth: the independent path's own nominal |Vth| (bisection on DC operating points),
the nominal_vth check of the product's |Vth| against it at spec [bounds] vth_indep_rel, its
refusals (a table with a key missing or a value that is not a number, a failing, hung or silent
ngspice) and the sigma conversion with the own |Vth|."""
import json
import os
import stat
import time

import pytest

from checks import indep_deck
from checks import indep_vth as iv
from checks.indep_vth import VthCheckError
from ucurve import spec
from ucurve import gates

S = spec.load()
BOUND = S["bounds"]["vth_indep_rel"]
T0 = S["devices"]["vth_temperature"]


@pytest.fixture(scope="module")
def measured(tmp_path_factory, main_run):
    """The product's six |Vth| of the main run, and the check's rows with the own |Vth| (six
    ngspice processes, at most UCURVE_WORKERS or the specification's workers side by side)."""
    table = json.loads((main_run / "vth.json").read_text())["vth"]
    wd = tmp_path_factory.mktemp("vth_own")
    rows = iv.check(table, wd)
    own = {r["group"].split()[-1]: r["own_vth"] for r in rows}
    return {"table": table, "rows": rows, "own": own, "workdir": wd}


def test_own_vth_within_the_bound_of_the_product(measured):
    table, rows = measured["table"], measured["rows"]
    assert len(rows) == len(table) >= 4
    assert {r["group"] for r in rows} == {f"nominal |Vth| {k}" for k in table}
    for r in rows:
        key = r["group"].split()[-1]
        assert r["model"] == r["vth"] == table[key]
        assert r["ref"] == r["own_vth"]
        assert abs(r["model"] / r["ref"] - 1.0) <= BOUND, r
    v = gates.rel_verdict(rows, BOUND)
    assert v["ok"] and len(v["groups"]) == len(rows)


def test_own_vth_is_a_bracketed_crossing(measured):
    st = iv.setup("n", T0)
    r = iv.result("n", T0, measured["workdir"])
    assert r["steps"] == iv.BISECTIONS
    assert r["lo"] <= r["vth"] <= r["hi"] and r["hi"] - r["lo"] <= iv.VTH_TOL
    assert r["id_lo"] < st["icrit"] <= r["id_hi"]
    # the criterion's current, W/L = 7/0.15 um: 1e-7 A * 46.67
    assert st["icrit"] == pytest.approx(S["devices"]["vth_icrit_per_square"] * 7.0 / 0.15, rel=1e-12)
    for k in ("n", "p"):
        assert 0.2 < iv.vth(k, T0, measured["workdir"]) < 1.2


def _table(own: dict, key: str | None = None, factor: float = 1.0) -> dict:
    return {k: v * (factor if k == key else 1.0) for k, v in own.items()}


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("key", ["n_27C", "p_125C"])
def test_one_entry_just_past_the_bound_fails_among_passing(measured, sign, key):
    own, wd = measured["own"], measured["workdir"]
    assert key in own
    # every entry just inside the bound, on the same side: the check passes
    inside = {k: v * (1 + sign * (BOUND - 1e-6)) for k, v in own.items()}
    v = gates.rel_verdict(iv.check(inside, wd), BOUND)
    assert v["ok"], v
    # one entry just outside, the others just inside: that entry's group fails, and the check
    out = dict(inside)
    out[key] = own[key] * (1 + sign * (BOUND + 1e-6))
    v = gates.rel_verdict(iv.check(out, wd), BOUND)
    assert not v["ok"]
    bad = [g for g, x in v["groups"].items() if not x["ok"]]
    assert bad == [f"nominal |Vth| {key}"]
    assert v["groups"][bad[0]]["worst_rel"] == pytest.approx(BOUND + 1e-6, rel=1e-6)


@pytest.mark.parametrize("change,match", [
    (lambda t: t.pop("p_125C"), "at 125 C only type n"),
    (lambda t: (t.pop("p_27C"), t.pop("n_27C")), "no entry at the sigma temperature 27 C"),
    (lambda t: t.update(n_27C="0.648"), "n_27C = '0.648' is not a positive number"),
    (lambda t: t.update(n_27C=None), "n_27C = None"),
    (lambda t: t.update(n_27C=float("nan")), "n_27C = nan"),
    (lambda t: t.update(n_27C=-0.6), "n_27C = -0.6"),
    (lambda t: t.update(n_27C=True), "n_27C = True"),
    (lambda t: t.update(x_27C=0.6), "key 'x_27C'"),
    (lambda t: t.update(n_27=0.6), "key 'n_27'"),
    (lambda t: t.clear(), "want"),
])
def test_a_garbled_table_is_refused(measured, change, match):
    t = dict(measured["table"])
    change(t)
    with pytest.raises(VthCheckError, match=match):
        iv.check(t, measured["workdir"])


def test_not_a_table_is_refused(tmp_path):
    for t in (None, [], [("n_27C", 0.6)], "n_27C"):
        with pytest.raises(VthCheckError):
            iv.check(t, tmp_path)


# ---------------------------------------------------------------------------------------------
# ngspice that fails, hangs or says nothing readable

def _fake_ngspice(tmp_path, body: str):
    d = tmp_path / "fakebin"
    d.mkdir(exist_ok=True)
    p = d / "ngspice"
    p.write_text("#!/bin/sh\n" + body)
    p.chmod(p.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    return d


@pytest.fixture
def fresh(monkeypatch, tmp_path):
    """No |Vth| kept from earlier tests in this process; a wall-clock guard from the specification."""
    monkeypatch.setattr(iv, "_MEM", {})
    return tmp_path / "work"


def _with_fake(monkeypatch, tmp_path, body):
    monkeypatch.setenv("PATH", f"{_fake_ngspice(tmp_path, body)}{os.pathsep}{os.environ['PATH']}")


def test_ngspice_exit_status_raises(monkeypatch, tmp_path, fresh):
    _with_fake(monkeypatch, tmp_path, 'echo "fake failure" >&2\nexit 1\n')
    with pytest.raises(VthCheckError, match=r"vth_n_27C\.sp: ngspice exit 1 \(fake failure\)"):
        iv.vth("n", 27.0, fresh)


def _printout(steps=iv.BISECTIONS, lo=0.6, hi=0.6 + 5e-10, id_lo=4.6e-6, id_hi=4.7e-6, extra=""):
    return (f"cat <<EOF\nsteps = {steps}\nlo = {lo!r}\nhi = {hi!r}\nid_lo = {id_lo!r}\nid_hi = {id_hi!r}\n"
            f"{extra}EOF\n")


def test_a_readable_fake_output_is_read(monkeypatch, tmp_path, fresh):
    """The fake below prints what a good run prints; the tests after it garble one part each."""
    _with_fake(monkeypatch, tmp_path, _printout())
    assert iv.vth("n", 27.0, fresh) == pytest.approx(0.6 + 2.5e-10, abs=1e-15)


@pytest.mark.parametrize("kw,match", [
    ({"steps": 33}, "33 bisection steps ran, want 34"),
    ({"id_lo": 4.7e-6}, "does not hold the crossing"),          # criterion 4.667 uA below both ends
    ({"id_hi": 4.6e-6}, "does not hold the crossing"),
    ({"hi": 0.6 + 2e-9}, "not narrower than 1e-09 V"),
    ({"lo": 0.0, "hi": 5e-10}, "ends at a limit"),
    ({"extra": "lo = 0.7\n"}, "2 values of lo"),
    ({"extra": "Error: singular matrix\n"}, "ngspice said: Error: singular matrix"),
    ({"extra": "Warning: vector idd is not available\n"}, "ngspice said"),
])
def test_a_garbled_output_raises(monkeypatch, tmp_path, fresh, kw, match):
    _with_fake(monkeypatch, tmp_path, _printout(**kw))
    with pytest.raises(VthCheckError, match=match):
        iv.vth("n", 27.0, fresh)


def test_a_missing_value_raises(monkeypatch, tmp_path, fresh):
    _with_fake(monkeypatch, tmp_path, "echo 'steps = 34'\necho 'lo = abc'\n")
    with pytest.raises(VthCheckError, match=r"0 values of lo"):
        iv.vth("n", 27.0, fresh)


def test_a_hung_ngspice_is_killed_and_named(monkeypatch, tmp_path, fresh):
    _with_fake(monkeypatch, tmp_path, "exec sleep 600\n")
    monkeypatch.setitem(spec.load()["sim"], "deck_wall_limit_s", 2)
    t0 = time.monotonic()
    with pytest.raises(VthCheckError, match=r"vth_p_27C\.sp: ngspice ran past the wall-clock limit of 2 s"):
        iv.vth("p", 27.0, fresh)
    assert time.monotonic() - t0 < 60


def test_no_wall_limit_in_the_specification_is_refused(monkeypatch, fresh):
    monkeypatch.delitem(spec.load()["sim"], "deck_wall_limit_s", raising=False)
    with pytest.raises(VthCheckError, match="no deck_wall_limit_s"):
        iv.vth("n", 27.0, fresh)
    monkeypatch.setitem(spec.load()["sim"], "deck_wall_limit_s", 0)
    with pytest.raises(VthCheckError, match="want a positive finite number"):
        iv.vth("n", 27.0, fresh)


def test_an_unknown_model_raises(monkeypatch, fresh):
    """The real ngspice with a model name the kit does not have."""
    monkeypatch.setitem(spec.load()["devices"], "nmos", "nokit")
    with pytest.raises(VthCheckError, match=r"vth_n_27C\.sp"):
        iv.vth("n", 27.0, fresh)


def test_no_ngspice_on_path_raises(monkeypatch, tmp_path, fresh):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(VthCheckError, match="ngspice is not on PATH"):
        iv.vth("n", 27.0, fresh)


def test_bad_kind_or_temperature_refused(fresh):
    with pytest.raises(VthCheckError, match="device kind"):
        iv.vth("x", 27.0, fresh)
    with pytest.raises(VthCheckError, match="temperature"):
        iv.vth("n", float("nan"), fresh)


# ---------------------------------------------------------------------------------------------
# the kept results

def test_kept_result_reused_only_for_the_same_setup(monkeypatch, tmp_path, measured):
    wd = measured["workdir"]
    f = wd / f"vth_n_{T0:g}C.json"
    kept = json.loads(f.read_text())
    assert kept["setup"] == iv.setup("n", T0)
    for k in ("kind", "temp_c", "model", "model_lib", "w_um", "l_um", "vds", "icrit"):
        assert k in kept["setup"]
    monkeypatch.setattr(iv, "_MEM", {})
    _with_fake(monkeypatch, tmp_path, "exit 1\n")
    # the same setup: the kept value, no ngspice
    assert iv.vth("n", T0, wd) == measured["own"][f"n_{T0:g}C"]
    # another |Vds| (a part of the criterion): measured again (here by the failing fake)
    monkeypatch.setattr(iv, "_MEM", {})
    monkeypatch.setitem(spec.load()["devices"], "vth_vds", 0.051)
    with pytest.raises(VthCheckError, match="ngspice exit 1"):
        iv.vth("n", T0, wd)


def test_a_garbled_kept_result_is_refused(monkeypatch, tmp_path, fresh):
    fresh.mkdir(parents=True)
    st = iv.setup("n", 27.0)
    f = fresh / "vth_n_27C.json"
    f.write_text("{not json")
    with pytest.raises(VthCheckError, match="cannot be read"):
        iv.vth("n", 27.0, fresh)
    f.write_text(json.dumps({"setup": st, "result": {"vth": 0.6, "lo": 0.6, "hi": 0.6, "id_lo": 5e-6,
                                                      "id_hi": 5e-6}}))
    with pytest.raises(VthCheckError, match="not a |Vth| result"):
        iv.vth("n", 27.0, fresh)


# ---------------------------------------------------------------------------------------------
# the sigma conversion with the own |Vth|

def test_sigma_volts_uses_the_own_vth(measured):
    own, wd = measured["own"], measured["workdir"]
    vp, vn = own[f"p_{T0:g}C"], own[f"n_{T0:g}C"]
    sh = {"dvth_p": 1.0, "dvth_n": -1.0, "dl_p": 1.0, "dl_n": -1.0}
    got = iv.sigma_volts(sh, wd)
    assert got == indep_deck.sigma_to_si(sh, vp, vn)
    g = S["grid"]
    assert got["p"][0] == pytest.approx(g["vth_3sigma_frac"] / 3 * vp, rel=1e-12)
    assert got["n"][0] == pytest.approx(-g["vth_3sigma_frac"] / 3 * vn, rel=1e-12)
    assert got["p"][1] == pytest.approx(g["l_3sigma_frac"] / 3 * g["drawn_l_um"] * 1e-6, rel=1e-12)
    # the p and n |Vth| differ by far more than the bound: a swap of the two would show
    assert abs(vp / vn - 1) > 10 * BOUND
    assert got["p"][0] != pytest.approx(g["vth_3sigma_frac"] / 3 * vn, rel=10 * BOUND)


def test_sigma_volts_applies_the_model_domain(measured):
    with pytest.raises(indep_deck.IndepError, match="dl_p"):
        iv.sigma_volts({"dl_p": -1.0}, measured["workdir"])
    with pytest.raises(indep_deck.IndepError, match="unknown shift axis"):
        iv.sigma_volts({"tox_p": 1.0}, measured["workdir"])
