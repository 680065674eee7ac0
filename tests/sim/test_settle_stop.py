"""A table point whose input charge is not measured runs each transient only until the input has
ended its ramp and the output has come within settle_frac of its final rail (ngspice's `stop when`,
ucurve.sim.charz.arc_block with ArcPoint.charge False); the point where the pin capacitance is
read (charge True) runs to the end of its hold.  The time steps up to the stop are those of a
transient run to the end, so the delay and the transition must be the same numbers."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from ucurve import spec
from ucurve.sim import charz, shifts, spice

SAMPLE = {"dvth_p": 1.0, "dvth_n": -1.0, "dl_p": 1.0, "dl_n": -1.0}
ZERO = {"dvth_p": 0.0, "dvth_n": 0.0, "dl_p": 0.0, "dl_n": 0.0}


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    d = tmp_path_factory.mktemp("settle_stop")
    # the sigma values of the kit's nominal |Vth| as the product's run measured them (samples/REPORT.md:
    # 0.925 V and 0.648 V at 27 C); the comparison below holds for any values, both points use the same
    sig = shifts.Sigmas.from_spec(0.9247, 0.6481)
    return d, sig, {c: charz.prepare(c, d) for c in ("xor2_1", "nor3_2")}


def _points(b: charz.Bench) -> list[tuple[int, float, float]]:
    """(arc, slew, load): the corners of the kit's index and its reference point, on the first and
    the last arc of the cell."""
    r = spec.load()["reference"]
    c = b.cell
    sl, ld = c.index_1, c.index_2
    pts = [(sl[0], ld[0]), (sl[-1], ld[0]), (sl[0], ld[-1]), (sl[-1], ld[-1]),
           (sl[r["index_1_pos"]], ld[r["index_2_pos"]])]
    return [(a, s, l) for a in (0, len(c.arcs) - 1) for s, l in pts]


def _run(d: Path, sig, b: charz.Bench, shift: dict, name: str, charge: bool, hold_scale: float = 1.0):
    blocks, metas, pts = [], {}, _points(b)
    for i, (a, s, l) in enumerate(pts):
        text, metas[i] = charz.arc_block(b, i, charz.ArcPoint(a, s, l, shift, hold_scale, charge), sig)
        blocks.append((i, text))
    body = charz.bench_body(b, 125.0, f"{b.cell.short} settle stop test")
    res = spice.run_job(spice.Job(name, body, blocks), d, 1, label=name)
    # ngspice reports a stop met on stderr; the job may run in more than one deck
    err = "".join(f.read_text() for f in sorted((d / name).glob("w*/deck.err")))
    return res, metas, err


@pytest.mark.parametrize("cell, shift", [("xor2_1", ZERO), ("nor3_2", SAMPLE)])
def test_stopped_transients_give_the_same_numbers(benches, cell, shift):
    d, sig, bs = benches
    b = bs[cell]
    tag = f"{cell}_{'zero' if shift is ZERO else 'sample'}"
    full, fm, fout = _run(d, sig, b, shift, f"full_{tag}", charge=True)
    stop, sm, sout = _run(d, sig, b, shift, f"stop_{tag}", charge=False)
    n = len(_points(b))
    for i in range(n):
        vf = charz.read_arc(full.values[i], fm[i], "full", i)
        vs = charz.read_arc(stop.values[i], sm[i], "stop", i)
        assert set(vf) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_capacitance",
                           "fall_capacitance"}
        assert set(vs) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
        for e in vs:
            assert vs[e] == vf[e], (cell, i, e, vs[e], vf[e])
    # every stopped transient did stop (two a point), and none of the full ones
    assert len(re.findall(r"condition met: stop", sout)) == 2 * n
    assert "condition met" not in fout
    # a slow ramp into a light load: the output crosses before the input's midpoint (a negative
    # delay) and is read all the same
    if cell == "nor3_2":
        neg = [charz.read_arc(stop.values[i], sm[i], "stop", i) for i in range(n)]
        assert any(v["cell_rise"] < 0 or v["cell_fall"] < 0 for v in neg)


def test_the_deck_stops_on_input_and_output_and_reads_no_charge(benches):
    d, sig, bs = benches
    b = bs["xor2_1"]
    vdd, tol = spec.load()["supply"]["vdd"], spec.load()["sim"]["settle_frac"] * spec.load()["supply"]["vdd"]
    text, meta = charz.arc_block(b, 0, charz.ArcPoint(0, 0.1, 0.01, ZERO, charge=False), sig)
    stops = re.findall(r"^stop when .*$", text, re.M)
    hi, lo = spice.fmt(vdd - tol), spice.fmt(tol)
    # edge 1: the input rises; xor2_1 A with B low is positive unate: the output rises, then falls
    assert stops == [f"stop when v(n_a) > {hi} when v(n_x) > {hi}", f"stop when v(n_a) < {lo} when v(n_x) < {lo}"]
    assert "qin" not in text and text.count("delete all") == 2 and not meta["charge"]
    text, meta = charz.arc_block(b, 0, charz.ArcPoint(0, 0.1, 0.01, ZERO), sig)
    assert "stop when" not in text and "meas tran qin1 INTEG" in text and meta["charge"]


def test_a_point_not_settled_in_its_hold_runs_again_to_the_same_numbers(benches):
    """A hold 0.4 times the usual one: the points whose output has not settled by then are not
    read (NotSettled) but run again with a longer hold (charz.read_arcs), and then give the numbers
    of the full transient."""
    d, sig, bs = benches
    b = bs["xor2_1"]
    short, sm, _ = _run(d, sig, b, ZERO, "short_hold", charge=False, hold_scale=0.4)
    full, fm, _ = _run(d, sig, b, ZERO, "full_hold", charge=True)
    n = len(_points(b))
    late = []
    for i in range(n):
        try:
            charz.read_arc(short.values[i], sm[i], "short_hold", i)
        except charz.NotSettled as e:
            assert "not settled" in str(e)
            late.append(i)
    # measured 2026-12-19: 6 of the 10 points had not settled (the largest loads and the reference
    # point), and each of them had crossed every threshold the delay and the transition read
    assert late, "every point settled within 0.4 of its hold: the retry is not exercised"
    pts = {i: charz.ArcPoint(a, s, l, ZERO, 0.4, False) for i, (a, s, l) in enumerate(_points(b))}
    body = charz.bench_body(b, 125.0, "xor2_1 settle stop test")
    again = charz.read_arcs(b, body, "short_hold", pts, short.values, sm, d, sig)
    for i in range(n):
        vf = charz.read_arc(full.values[i], fm[i], "full", i)
        for e in again[i]:
            assert again[i][e] == vf[e], (i, e)


def test_a_stop_point_out_of_its_band_is_not_settled(benches):
    d, sig, bs = benches
    b = bs["xor2_1"]
    res, metas, _ = _run(d, sig, b, ZERO, "band", charge=False)
    vdd, frac = spec.load()["supply"]["vdd"], spec.load()["sim"]["settle_frac"]
    for k, rail in (("vs1", vdd), ("vs2", 0.0)):       # arc 0 positive unate: the output rises on edge 1
        v = dict(res.values[0])
        v[k] = rail + (-1 if rail else 1) * frac * vdd * 1.01
        with pytest.raises(charz.NotSettled):
            charz.read_arc(v, metas[0], "band", 0)
        v[k] = rail + (-1 if rail else 1) * frac * vdd * 0.99
        charz.read_arc(v, metas[0], "band", 0)


def test_a_stop_point_without_its_settle_value_fails(benches):
    d, sig, bs = benches
    b = bs["xor2_1"]
    res, metas, _ = _run(d, sig, b, ZERO, "missing_vs", charge=False)
    v = dict(res.values[0])
    del v["vs2"]
    with pytest.raises(charz.CharError, match="vs2 missing"):
        charz.read_arc(v, metas[0], "missing_vs", 0)


def _rc_deck(take_up: str) -> str:
    # v(x) = 1 - exp(-t / 50 ps) rises monotonically; the stop's bound lies between the values at
    # 99.5 and 100 ps, so only the last time point of the first transient (100 ps) meets it
    import math
    bound = 1.0 - math.exp(-99.5 / 50.0)
    return ("* pending pause\nv1 a 0 pwl(0 0 1f 1)\nr1 a x 50k\nc1 x 0 1f\n.control\nset numdgt=10\n"
            f"stop when v(x) > {bound:.12g}\ntran 1p 100p 0 1p\ndelete all\n{take_up}\ndestroy all\n"
            "tran 1p 100p 0 1p\nmeas tran t50 WHEN v(x)=0.5 RISE=1\nprint t50\nquit\n.endc\n.end\n")


@pytest.mark.parametrize("take_up, kept", [(charz.TAKE_UP_PAUSE, True), ("", False)])
def test_a_stop_met_at_the_last_time_point_leaves_no_pause_for_the_next_transient(tmp_path, take_up, kept):
    import subprocess
    deck = tmp_path / "pending.sp"
    deck.write_text(_rc_deck(take_up))
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                       timeout=120, stdin=subprocess.DEVNULL)
    assert "condition met" in r.stderr            # the stop was met, at the first transient's end
    got = re.search(r"^t50 = (\S+)", r.stdout, re.M)
    if kept:
        assert got and float(got.group(1)) == pytest.approx(50e-12 * math.log(2), rel=0.02)
    else:
        # without the operating point the pending pause takes the second transient: the deck this
        # test builds shows that the case is real in this ngspice
        assert got is None and "pause requested" in r.stderr
