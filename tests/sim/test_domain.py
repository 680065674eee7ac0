"""The model domain: refusal of a shift at each bound of spec.toml [domain] (in shifts.check and on
the command line), the grid's levels against the specification, and the model_domain verdict of
ucurve.sim.domain on synthetic tables made here.  Pure Python, but for one test at the end
(test_channel_off_current_of_inv_8), which runs ngspice on one device geometry of inv_8 at 25 C;
the command-line cases are refused before anything is simulated or written."""
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ucurve import spec
from ucurve.rsm import grid, surfaces
from ucurve.sim import domain, shifts

ROOT = Path(__file__).resolve().parents[2]
PAST = 1e-6                       # sigma past a bound
SIDES = ("lower", "upper")


def run(*args):
    return subprocess.run([sys.executable, "-m", "ucurve.cli", *args], capture_output=True, text=True,
                          cwd=ROOT, timeout=120)


def _spec_domain() -> dict:
    d = spec.load()["domain"]
    return {a: (float(d[a][0]), float(d[a][1])) for a in shifts.AXES}


def _reason(axis: str, side: str) -> str:
    r = spec.load()["domain"]["reason"]
    return r.get(f"{axis}_{side}", r["default"])


BOUNDS = [(a, side) for a in shifts.AXES for side in SIDES]


def _bound(axis: str, side: str) -> tuple[float, float]:
    """(the bound, the shift PAST sigma beyond it)."""
    lo, hi = _spec_domain()[axis]
    return (lo, lo - PAST) if side == "lower" else (hi, hi + PAST)


# ------------------------------------------------------------------------------------------------
# 1. refusal at each bound of each axis

def test_domain_is_the_specifications():
    assert shifts.domain() == _spec_domain()


@pytest.mark.parametrize("axis,side", BOUNDS)
def test_check_at_and_past_each_bound(axis, side):
    limit, past = _bound(axis, side)
    assert shifts.check({axis: limit})[axis] == limit
    with pytest.raises(shifts.DomainError) as e:
        shifts.check({axis: past})
    assert isinstance(e.value, ValueError)
    msg = str(e.value)
    assert axis in msg
    assert f"{side} limit {limit:g} sigma" in msg
    assert _reason(axis, side) in msg
    assert "\n" not in msg


@pytest.mark.parametrize("axis,side", BOUNDS)
def test_refusal_message_states_the_refused_value(axis, side):
    """The value the refusal states, read back, lies outside the domain (it is not printed as the
    limit itself, which would read as "3 sigma is above its upper limit 3 sigma")."""
    limit, past = _bound(axis, side)
    with pytest.raises(shifts.DomainError) as e:
        shifts.check({axis: past})
    m = re.search(rf"shift {axis} = (\S+) sigma", str(e.value))
    assert m, str(e.value)
    stated = float(m.group(1))
    assert (stated < limit) if side == "lower" else (stated > limit), str(e.value)


def _one_line_refusal(r, axis, side):
    limit, _ = _bound(axis, side)
    assert r.returncode == 2, (r.returncode, r.stdout, r.stderr)
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1, r.stderr
    assert lines[0].startswith("ucurve: error: ")
    assert axis in lines[0] and f"{side} limit {limit:g} sigma" in lines[0]
    assert _reason(axis, side) in lines[0]
    assert r.stdout == ""


@pytest.mark.parametrize("axis,side", BOUNDS)
def test_estimate_refuses_past_each_bound(axis, side, tmp_path):
    # cli.py parses the shift before it reads the surfaces file, so a missing file is never reached
    _, past = _bound(axis, side)
    r = run("estimate", "--surfaces", str(tmp_path / "none.json"), "--cell", "inv_8", "--shift", f"{axis}={past!r}")
    _one_line_refusal(r, axis, side)
    assert "no surfaces file" not in r.stderr


def _synthetic_surfaces() -> dict:
    """A surfaces file with made-up coefficients (this test's own input): the header as
    surfaces.build writes it for no grid, one cell with one delay surface, delay change
    = 0.1 * dVthP [ns/V]."""
    from ucurve.rsm import fit as rsm
    sig = shifts.Sigmas(0.9, 0.65)
    surf = surfaces.build({}, sig, {})
    coef = [0.0] * len(rsm.term_names(rsm.VAR_NAMES["delay"]))
    coef[1] = 0.1
    surf["cells"]["inv_8"] = {"ref_slew_ns": 0.05, "ref_load_pf": 0.003,
                              "delay": {"A->Y": {"cell_rise": {
                                  "nominal_ns": 0.1, "chosen": "difference",
                                  "candidates": {"difference": {"response": "difference", "coef": coef},
                                                 "ln_ratio": {"response": "ln_ratio", "coef": [0.0] * len(coef)}}}}},
                              "leakage": {}}
    return surf


@pytest.mark.parametrize("axis,side", BOUNDS)
def test_estimate_at_each_bound(axis, side, tmp_path):
    limit, _ = _bound(axis, side)
    p = tmp_path / "surfaces.json"
    p.write_text(json.dumps(_synthetic_surfaces()))
    r = run("estimate", "--surfaces", str(p), "--cell", "inv_8", "--shift", f"{axis}={limit!r}")
    assert r.returncode == 0, r.stderr
    est = json.loads(r.stdout)
    dv = shifts.Sigmas(0.9, 0.65).dvth("p", limit) if axis == "dvth_p" else 0.0
    assert est["delay"]["A->Y"]["cell_rise"] == pytest.approx(0.1 + 0.1 * dv)


@pytest.mark.parametrize("axis,side", BOUNDS)
def test_liberty_refuses_past_each_bound_before_writing(axis, side, tmp_path):
    # the shift at the bound itself is not run here: `ucurve liberty` would simulate
    _, past = _bound(axis, side)
    d = tmp_path / "run"
    r = run("liberty", "--shift", f"{axis}={past!r}", "--run-dir", str(d), "--out", str(tmp_path / "out.lib"))
    _one_line_refusal(r, axis, side)
    assert not d.exists() or not any(d.iterdir())
    assert not (tmp_path / "out.lib").exists()


# ------------------------------------------------------------------------------------------------
# 2. the grid's levels against the specification

@pytest.mark.parametrize("axis", shifts.AXES)
def test_grid_levels_follow_the_specification(axis):
    g = spec.load()["grid"]
    paper = [float(x) for x in g["sigma_points"]]
    lo, hi = _spec_domain()[axis]
    lv = [float(x) for x in g["levels"][axis]]
    assert grid.axis_levels()[axis] == lv
    if lo <= min(paper) and max(paper) <= hi:
        assert lv == paper
    else:
        assert len(lv) == 5
        assert lv == pytest.approx([lo + k * (hi - lo) / 4 for k in range(5)], abs=1e-12)
        assert 0.0 in lv
    assert all(lo <= x <= hi for x in lv)


def test_grid_points_inside_the_domain():
    pts = grid.grid_points()
    dom = _spec_domain()
    assert len(pts) == 625
    assert len({tuple(p[a] for a in shifts.AXES) for p in pts}) == 625
    for p in pts:
        assert set(p) == set(shifts.AXES)
        assert all(dom[a][0] <= p[a] <= dom[a][1] for a in shifts.AXES), p
        shifts.check(p)
    assert shifts.zero() in pts


# ------------------------------------------------------------------------------------------------
# 3. the model_domain verdict on synthetic tables

DEVICES = [  # (kind, w_um, l_um, bin number): two devices of each kind
    ("p", 1.0, 0.15, 0), ("p", 0.65, 0.15, 1), ("n", 0.65, 0.15, 0), ("n", 0.42, 0.15, 1)]
TEMPS = (125.0, 25.0)
CRITERION = {"dvth_p": ("p", "vth", ("ion", "ioff")), "dvth_n": ("n", "vth", ("ion", "ioff")),
             "dl_p": ("p", "l", ("ion",)), "dl_n": ("n", "l", ("ion",))}


def _model(kind: str) -> str:
    return spec.load()["devices"]["pmos" if kind == "p" else "nmos"]


def make_table(levels=None) -> dict:
    """Every device at every temperature; every series falls with the level, each step by far more
    than the resolution, each with its own values.  The resolution is the specification's (the
    domain deck's reltol and abstol).  ioff_half is the same list as ioff: halving gmin and abstol
    moved nothing (a test that moves one alone makes its own list); ioff_drain is a flat drain
    reading (a junction floor) that the verdict does not judge."""
    levels = list(domain.sweep_levels() if levels is None else levels)
    rows = []
    for t_i, temp in enumerate(TEMPS):
        for d_i, (kind, w, l, b) in enumerate(DEVICES):
            row = {"model": _model(kind), "kind": kind, "w_um": w, "l_um": l, "bin": f"{_model(kind)}__model.{b}",
                   "cell": "inv_8", "source": f"X{d_i}", "temperature": temp}
            for s_i, sw in enumerate(("vth", "l")):
                row[sw] = {}
                for c_i, (c, base) in enumerate((("ion", 1e-4), ("ioff", 1e-10))):
                    scale = base * (1 + 0.1 * d_i + 0.03 * t_i + 0.01 * s_i)
                    rate = 0.2 + 0.05 * d_i + 0.02 * t_i + 0.01 * s_i + 0.3 * c_i
                    row[sw][c] = [scale * math.exp(-rate * k) for k in range(len(levels))]
                row[sw]["ioff_half"] = row[sw]["ioff"]
                row[sw]["ioff_drain"] = [3.3e-12 + x for x in row[sw]["ioff"]]
            rows.append(row)
    return {"format": domain.FORMAT, "levels": levels, "resolution": domain.settings(), "rows": rows}


def _row(table, kind, d_i=1, t_i=1) -> dict:
    """One device of the kind (the d_i-th of it) at the t_i-th temperature."""
    kinds = [d for d in DEVICES if d[0] == kind]
    k, w, l, b = kinds[d_i]
    return next(r for r in table["rows"] if r["kind"] == kind and r["w_um"] == w and r["temperature"] == TEMPS[t_i])


def _device_text(r) -> str:
    return f"{r['model']} w={r['w_um']:g} l={r['l_um']:g} {r['bin']}"


def _index(levels, x) -> int:
    k = [i for i, v in enumerate(levels) if abs(v - x) < 1e-9]
    assert k, f"the domain bound {x} is not a sweep level"
    return k[0]


def _plant(series, i, j, rel=0.01):
    """A non-falling step from level i to level j = i + 1: series[j] = series[i] * (1 + rel).  Only
    that step is broken: series[j] grows, so the step after it still falls."""
    assert j == i + 1
    series[j] = series[i] * (1 + rel)


def _steps(axis, side):
    """(inside step, outside step or None) at a bound of the specification's domain."""
    levels = domain.sweep_levels()
    lo, hi = _spec_domain()[axis]
    if side == "lower":
        i = _index(levels, lo)
        return (i, i + 1), ((i - 1, i) if i > 0 else None)
    i = _index(levels, hi)
    return (i - 1, i), ((i, i + 1) if i < len(levels) - 1 else None)


def _others_ok(v, axis):
    for a in shifts.AXES:
        if a != axis:
            assert v["groups"][a]["ok"], (a, v["groups"][a])


def test_sweep_levels_span_the_domain():
    levels = domain.sweep_levels()
    d = spec.load()["domain"]
    assert levels[0] == d["sweep_from"] and levels[-1] == d["sweep_to"] and 0.0 in levels
    for a in shifts.AXES:
        lo, hi = _spec_domain()[a]
        _index(levels, lo), _index(levels, hi)


def test_clean_table():
    t = make_table()
    levels = t["levels"]
    v = domain.verdict(t)
    assert v["ok"], v
    m = domain.measured(t)
    for a in shifts.AXES:
        assert v["groups"][a]["ok"]
        assert v["groups"][a]["measured"] == [levels[0], levels[-1]] == [-3.0, 3.0]
        assert (m[a]["lo"], m[a]["hi"]) == (-3.0, 3.0)
        assert m[a]["lower_break"] is None and m[a]["upper_break"] is None


CASES = [(a, c, side) for a, (_, _, cs) in CRITERION.items() for c in cs for side in SIDES]


@pytest.mark.parametrize("axis,current,side", CASES)
def test_break_at_each_bound(axis, current, side):
    kind, sw, _ = CRITERION[axis]
    levels = domain.sweep_levels()
    lo, hi = _spec_domain()[axis]
    inside, outside = _steps(axis, side)
    assert lo <= levels[inside[0]] and levels[inside[1]] <= hi
    assert (levels[inside[0]] == lo) if side == "lower" else (levels[inside[1]] == hi)

    # just inside the domain: the verdict fails on this axis alone and names the device
    t = make_table()
    r = _row(t, kind)
    _plant(r[sw][current], *inside)
    v = domain.verdict(t)
    assert not v["ok"]
    g = v["groups"][axis]
    assert not g["ok"]
    assert _device_text(r) in g["why"] and f"{r['temperature']:g} C" in g["why"], g["why"]
    _others_ok(v, axis)

    # just outside the domain: the verdict stays ok, the measured edge is narrowed to the bound.
    # A bound at the sweep's end has no step outside it, so this half is not run for it.
    if outside is None:
        assert levels[0] == lo if side == "lower" else levels[-1] == hi
        return
    assert (levels[outside[1]] == lo) if side == "lower" else (levels[outside[0]] == hi)
    t = make_table()
    r = _row(t, kind)
    _plant(r[sw][current], *outside)
    v = domain.verdict(t)
    assert v["ok"], v
    m = domain.measured(t)[axis]
    if side == "lower":
        assert m["lo"] == lo > levels[0] and m["hi"] == levels[-1]
        assert v["groups"][axis]["measured"] == [lo, levels[-1]]
    else:
        assert m["hi"] == hi < levels[-1] and m["lo"] == levels[0]
        assert v["groups"][axis]["measured"] == [levels[0], hi]


@pytest.mark.parametrize("rel", [0.0, 1e-9])
@pytest.mark.parametrize("axis", shifts.AXES)
def test_equal_or_barely_rising_step_fails(axis, rel):
    """An equal value and a rise by a relative 1e-9 both break the step."""
    kind, sw, currents = CRITERION[axis]
    inside, _ = _steps(axis, "upper")
    t = make_table()
    r = _row(t, kind)
    s = r[sw][currents[0]]
    s[inside[1]] = s[inside[0]] * (1 + rel)
    assert (s[inside[1]] == s[inside[0]]) if rel == 0 else (s[inside[1]] > s[inside[0]])
    v = domain.verdict(t)
    assert not v["ok"] and not v["groups"][axis]["ok"]
    _others_ok(v, axis)


def test_resolution_is_ngspice_current_tolerance():
    """reltol times the larger value plus abstol, at the settings the table records; the domain deck's
    settings are the specification's, gmin that of the leakage points."""
    s = spec.load()
    st = domain.settings()
    assert st == {"gmin_s": float(s["sim"]["gmin_s"]), "abstol_a": float(s["domain"]["abstol_a"]),
                  "reltol": float(s["domain"]["reltol"])}
    res = {"reltol": 1e-3, "abstol_a": 1e-25}
    assert domain.resolution(2e-15, 1e-15, res) == pytest.approx(2e-18 + 1e-25, rel=1e-12)
    assert domain.resolution(1e-15, 2e-15, res) == domain.resolution(2e-15, 1e-15, res)


EDGE_CASES = [(a, c, near) for a, (_, _, cs) in CRITERION.items() for c in cs for near in (False, True)]


@pytest.mark.parametrize("axis,current,near_abstol", EDGE_CASES)
def test_step_just_past_the_resolution(axis, current, near_abstol):
    """A step that falls by the resolution times (1 + 1e-6) passes; by the resolution times
    (1 - 1e-6), it fails on that axis alone.  The series falls by a factor e^0.5 at every other
    step; near_abstol puts the step's upper value at 1000 abstol, where the absolute part of the
    resolution is half of it, else at 1e-10 A."""
    kind, sw, _ = CRITERION[axis]
    i, j = _steps(axis, "upper")[0]
    for past, ok in ((1e-6, True), (-1e-6, False)):
        t = make_table()
        res = t["resolution"]
        top = 1e3 * res["abstol_a"] if near_abstol else 1e-10
        s = [top * math.exp(-0.5 * (k - i)) for k in range(len(t["levels"]))]
        r = _row(t, kind)
        if current == "ioff":
            r[sw]["ioff"] = r[sw]["ioff_half"] = s
        else:
            r[sw][current] = s
        s[j] = s[i] - domain.resolution(s[i], s[i], res) * (1 + past)
        gap = s[i] - s[j] - domain.resolution(s[i], s[j], res)
        assert (gap > 0) if ok else (gap < 0)
        v = domain.verdict(t)
        assert v["groups"][axis]["ok"] is ok, (past, v["groups"][axis])
        _others_ok(v, axis)


@pytest.mark.parametrize("axis", ["dvth_p", "dvth_n"])
def test_junction_moving_channel_flat_fails(axis):
    """The drain reading falls as |Vth| grows (a junction and GIDL part that moves), while the
    channel falls by half the resolution at each step: the threshold axis fails on the off-current,
    whatever the drain does."""
    kind, sw, _ = CRITERION[axis]
    t = make_table()
    res = t["resolution"]
    for r in t["rows"]:
        if r["kind"] != kind:
            continue
        ch = [5e-15]
        for _ in t["levels"][1:]:
            ch.append(ch[-1] - 0.5 * domain.resolution(ch[-1], ch[-1], res))
        r[sw]["ioff"] = r[sw]["ioff_half"] = ch
        r[sw]["ioff_drain"] = [1.5e-12 * math.exp(-0.3 * k) + c for k, c in enumerate(ch)]
    v = domain.verdict(t)
    assert not v["ok"] and not v["groups"][axis]["ok"]
    assert "off-current (channel)" in v["groups"][axis]["why"]
    m = domain.measured(t)[axis]
    assert m["lo"] == m["hi"] == 0.0
    _others_ok(v, axis)
    # the same table with the channel falling, the drain flat at a floor: passes
    t = make_table()
    for r in t["rows"]:
        r[sw]["ioff_drain"] = [3.3e-12] * len(t["levels"])
    assert domain.verdict(t)["ok"]


@pytest.mark.parametrize("moved", [0.5, 2.0])
def test_off_current_moved_by_halving(moved):
    """ioff_half (gmin and abstol halved) differing from ioff by more than the resolution makes the
    table unjudgeable, by less leaves the verdict as it is."""
    t = make_table()
    r = _row(t, "p")
    res = t["resolution"]
    h = list(r["vth"]["ioff"])
    h[7] += moved * domain.resolution(h[7], h[7], res)
    r["vth"]["ioff_half"] = h
    v = domain.verdict(t)
    if moved < 1:
        assert v["ok"], v
    else:
        assert v["ok"] is False and "halved" in v["why"] and "not resolved" in v["why"], v


def test_table_without_resolution_cannot_be_judged():
    """A table of format 1 (the off-current at the drain, no resolution recorded) is not judged."""
    t = make_table()
    del t["resolution"]
    t["format"] = "ucurve domain 1"
    v = domain.verdict(t)
    assert v["ok"] is False and "no resolution" in v["why"]
    for bad in (0.0, -1e-3, float("nan"), "1e-3", None):
        t = make_table()
        t["resolution"]["reltol"] = bad
        assert domain.verdict(t)["ok"] is False


def _garble_missing_l(t):
    del _row(t, "n")["l"]


def _garble_length(t):
    _row(t, "p")["vth"]["ioff"].pop()


def _garble_nan(t):
    _row(t, "n")["vth"]["ion"][3] = float("nan")


def _garble_zero(t):
    _row(t, "p")["l"]["ion"][5] = 0.0


def _garble_no_level_0(t):
    t["levels"] = [x + 0.125 for x in t["levels"]]


def _garble_no_n(t):
    t["rows"] = [r for r in t["rows"] if r["kind"] != "n"]


def _garble_level_not_a_number(t):
    t["levels"][2] = "-2.5 sigma"


def _garble_no_ioff_half(t):
    del _row(t, "n")["vth"]["ioff_half"]


GARBLED = {"no_ioff_half": _garble_no_ioff_half, "missing_l_sweep": _garble_missing_l, "series_wrong_length": _garble_length, "nan": _garble_nan,
           "zero_current": _garble_zero, "no_level_0": _garble_no_level_0, "no_n_device": _garble_no_n,
           "level_not_a_number": _garble_level_not_a_number}


@pytest.mark.parametrize("name", list(GARBLED))
def test_garbled_table(name):
    t = make_table()
    GARBLED[name](t)
    v = domain.verdict(t)
    assert v["ok"] is False
    assert isinstance(v["why"], str) and v["why"].strip(), v


@pytest.mark.parametrize("axis", shifts.AXES)
def test_measured_lo_hi_keep_their_order(axis):
    kind, sw, currents = CRITERION[axis]
    levels = domain.sweep_levels()
    z = levels.index(0.0)
    # a break only below 0: lo rises above the sweep's start, hi stays at its end
    t = make_table()
    _plant(_row(t, kind)[sw][currents[-1]], z - 4, z - 3)
    m = domain.measured(t)[axis]
    assert m["lo"] == levels[z - 3] > levels[0] and m["hi"] == levels[-1]
    assert m["lower_break"]["levels"] == [levels[z - 4], levels[z - 3]] and m["upper_break"] is None
    assert domain.verdict(t)["groups"][axis]["measured"] == [levels[z - 3], levels[-1]]
    # the mirror: a break only above 0
    t = make_table()
    _plant(_row(t, kind)[sw][currents[-1]], z + 3, z + 4)
    m = domain.measured(t)[axis]
    assert m["lo"] == levels[0] and m["hi"] == levels[z + 3] < levels[-1]
    assert m["upper_break"]["levels"] == [levels[z + 3], levels[z + 4]] and m["lower_break"] is None
    assert domain.verdict(t)["groups"][axis]["measured"] == [levels[0], levels[z + 3]]


def test_model_domain_check_fails_on_a_missing_or_garbled_table(tmp_path):
    """The sign-off stage's model_domain check: no domain.json, or one that is not JSON, or one with
    a garbled row, fails with its reason; the check is one of the gates that fail the run."""
    from ucurve.signoff import check_kit, run as signoff_run
    c = check_kit.check_model_domain(tmp_path)
    assert c["ok"] is False and "missing" in c["why"]
    (tmp_path / "domain.json").write_text("{not json")
    c = check_kit.check_model_domain(tmp_path)
    assert c["ok"] is False and "cannot be read" in c["why"]
    t = make_table()
    del t["rows"][0]["vth"]
    (tmp_path / "domain.json").write_text(json.dumps(t))
    c = check_kit.check_model_domain(tmp_path)
    assert c["ok"] is False and c["why"]
    (tmp_path / "domain.json").write_text(json.dumps(make_table()))
    assert check_kit.check_model_domain(tmp_path)["ok"] is True
    assert "model_domain" in signoff_run.GATES_TRACKED


def test_unmet_list_names_the_part_outside_the_domain():
    from ucurve.signoff import unmet
    rows = [r for r in unmet.outside_domain(None) if r["kind"] == "outside the model domain"]
    lo = shifts.domain()["dl_p"][0]
    pts = spec.load()["grid"]["sigma_points"]
    assert len(rows) == 1 and "(dl_p)" in rows[0]["item"]
    assert f"from {min(pts):g} to {lo:g} sigma" in rows[0]["item"]
    assert shifts.domain_reason("dl_p", "lower") in rows[0]["reason"]


# ------------------------------------------------------------------------------------------------
# 4. the real measurement: one device geometry of inv_8 at 25 C

def test_channel_off_current_of_inv_8(tmp_path):
    """ngspice on the PMOS geometry of inv_8 (the domain module's own bench and points, the nominal
    |Vth| of this run's own extraction), 25 C, the threshold and length sweeps: the channel
    off-current falls by more than the resolution at every threshold step, lies below the drain
    reading by more than the resolution at every level (the drain reads the junction and GIDL
    besides), does not move when gmin and abstol are halved, and agrees with the source-terminal
    current within the resolution wherever the channel is 1e-14 A or more (below that ngspice's
    solution rounds the terminal current, docs/SPEC.md "Model domain")."""
    from ucurve.sim import charz, vth
    s = spec.load()
    t0 = float(s["devices"]["vth_temperature"])
    v = vth.extract_vth(tmp_path, [t0])
    sig = shifts.Sigmas.from_spec(v[("p", t0)], v[("n", t0)])
    b = charz.prepare("inv_8", tmp_path)
    devs = [d for d in domain.device_kinds([b]) if d["kind"] == "p"]
    assert len(devs) == 1
    t = domain.measure_devices(devs, [25.0], sig, tmp_path)
    assert t["format"] == domain.FORMAT and t["resolution"] == domain.settings()
    res = t["resolution"]
    (r,) = t["rows"]
    assert r["temperature"] == 25.0 and r["kind"] == "p"
    levels = t["levels"]
    ch, dr, half, src = (r["vth"][c] for c in ("ioff", "ioff_drain", "ioff_half", "ioff_source"))
    for k in range(len(levels) - 1):
        assert ch[k] - ch[k + 1] > domain.resolution(ch[k], ch[k + 1], res), (levels[k], ch[k], ch[k + 1])
    for sw in domain.SWEEPS:
        ch, dr, half, src = (r[sw][c] for c in ("ioff", "ioff_drain", "ioff_half", "ioff_source"))
        for k, x in enumerate(ch):
            assert x > 0
            assert dr[k] - x > domain.resolution(dr[k], x, res), (sw, levels[k], x, dr[k])
            assert abs(half[k] - x) <= domain.resolution(half[k], x, res), (sw, levels[k], x, half[k])
            if x >= 1e-14:
                assert abs(src[k] - x) <= domain.resolution(src[k], x, res), (sw, levels[k], x, src[k])
    # at 0 sigma the drain reading is mostly not the channel
    z = levels.index(0.0)
    assert r["vth"]["ioff_drain"][z] > 10 * r["vth"]["ioff"][z]
