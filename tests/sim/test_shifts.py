"""ucurve.sim.shifts: the sigma values come from the specification alone, and the device discovery reads
every probe value it needs or fails naming the device and the deck."""
from __future__ import annotations

import copy
import math
from pathlib import Path

import pytest

from ucurve import spec
from ucurve.kit import models
from ucurve.sim import charz, shifts, spice

DECK = "/run/discover_x/w0/deck.sp"


# ---- sigma values ---------------------------------------------------------------------------

def test_sigmas_take_the_fractions_from_the_spec(monkeypatch):
    g = spec.load()["grid"]
    s = shifts.Sigmas(0.9, 0.65)
    assert (s.vth_frac, s.l_frac) == (g["vth_3sigma_frac"], g["l_3sigma_frac"])
    assert shifts.Sigmas.from_spec(0.9, 0.65) == s
    # a specification with other fractions: both ways of making the sigmas follow it (no copy in the code)
    other = copy.deepcopy(spec.load())
    other["grid"]["vth_3sigma_frac"], other["grid"]["l_3sigma_frac"] = 0.3, 0.07
    monkeypatch.setattr(spec, "load", lambda path=None: other)
    for s2 in (shifts.Sigmas(0.9, 0.65), shifts.Sigmas.from_spec(0.9, 0.65)):
        assert (s2.vth_frac, s2.l_frac) == (0.3, 0.07)
        assert s2.dvth("p", 3.0) == pytest.approx(0.3 * 0.9)
        assert s2.dl(3.0, 0.15e-6) == pytest.approx(0.07 * 0.15e-6)


def test_sigmas_refuse_a_spec_without_the_fractions(monkeypatch):
    other = copy.deepcopy(spec.load())
    del other["grid"]["l_3sigma_frac"]
    monkeypatch.setattr(spec, "load", lambda path=None: other)
    with pytest.raises(KeyError, match="l_3sigma_frac"):
        shifts.Sigmas(0.9, 0.65)


# ---- discovery: synthetic output ------------------------------------------------------------

def _devs():
    """Two devices as models.device_refs gives them: a pfet with two candidate bins (on a bin
    edge), an nfet with one."""
    p = models.DeviceRef("m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt", "",
                         ["xdut.x0:phighvt_model.32", "xdut.x0:phighvt_model.40"], "p", 0.15, 1.0, "Xdut", "X0")
    n = models.DeviceRef("m.xdut.x1.msky130_fd_pr__nfet_01v8", "", ["xdut.x1:nshort_model.40"], "n", 0.15, 0.65,
                         "Xdut", "X1")
    return [p, n]


def _pro(probe=1e-8):
    """The values ngspice prints for _devs: bin 32 of the pfet is not in its scope (no xl0, leff
    unmoved by its probe), bin 40 is the one in use."""
    return {"@m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt[delvto]": -0.014, "le0_0": 1.7352e-07,
            "le1_0_0": 1.7352e-07, "xl0_0_1": 0.0, "le1_0_1": 1.7352e-07 + probe,
            "@m.xdut.x1.msky130_fd_pr__nfet_01v8[delvto]": 0.0, "le0_1": 1.26136e-07,
            "xl0_1_0": 0.0, "le1_1_0": 1.26136e-07 + probe}


def test_discovery_reads_the_bins_and_delvto():
    devs = _devs()
    nom = shifts.read_discovery(devs, _pro(), deck=DECK)
    assert nom == {devs[0].path: (-0.014, 0.0), devs[1].path: (0.0, 0.0)}
    assert [d.model for d in devs] == ["xdut.x0:phighvt_model.40", "xdut.x1:nshort_model.40"]


# each value the reading needs, and the device it belongs to
REQUIRED = {"@m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt[delvto]": "m.xdut.x0.", "le0_0": "m.xdut.x0.",
            "le1_0_0": "m.xdut.x0.", "le1_0_1": "m.xdut.x0.", "xl0_0_1": "m.xdut.x0.",
            "@m.xdut.x1.msky130_fd_pr__nfet_01v8[delvto]": "m.xdut.x1.", "le0_1": "m.xdut.x1.",
            "le1_1_0": "m.xdut.x1.", "xl0_1_0": "m.xdut.x1."}


@pytest.mark.parametrize("key", sorted(REQUIRED))
def test_discovery_missing_value_raises_naming_device_and_deck(key):
    """Every value the reading needs, removed alone, fails naming the device and the deck: the
    unused bin's le1_0_0 too (it was taken as le0 before, so its bin read as unmoved)."""
    pro = _pro()
    del pro[key]
    dev = REQUIRED[key]
    with pytest.raises(shifts.DiscoveryError) as e:
        shifts.read_discovery(_devs(), pro, deck=DECK)
    msg = str(e.value)
    assert dev in msg and DECK in msg and key in msg, msg


@pytest.mark.parametrize("value", [math.nan, math.inf, "1e-7"])
def test_discovery_unreadable_value_raises(value):
    pro = _pro()
    pro["le0_1"] = value
    with pytest.raises(shifts.DiscoveryError, match=r"m\.xdut\.x1\..*le0_1"):
        shifts.read_discovery(_devs(), pro, deck=DECK)


@pytest.mark.parametrize("what", ["no bin moves", "both bins move", "half the probe", "nominal xl not 0",
                                  "leff moved without the probe"])
def test_discovery_wrong_response_raises(what):
    pro = _pro()
    probe = 1e-8
    if what == "no bin moves":
        pro["le1_0_1"] = pro["le0_0"]
    elif what == "both bins move":
        pro["le1_0_0"] = pro["le0_0"] + probe
        pro["xl0_0_0"] = 0.0
    elif what == "half the probe":
        pro["le1_1_0"] = pro["le0_1"] + probe / 2
    elif what == "nominal xl not 0":
        pro["xl0_1_0"] = 1e-9
    else:
        pro["le1_0_0"] = pro["le0_0"] + 3 * probe
    with pytest.raises(shifts.DiscoveryError, match=DECK):
        shifts.read_discovery(_devs(), pro, deck=DECK)


def test_discovery_unnamed_deck_says_so():
    pro = _pro()
    del pro["le0_0"]
    with pytest.raises(shifts.DiscoveryError, match="did not name it"):
        shifts.read_discovery(_devs(), pro)


# ---- discovery: the kit's cell under ngspice ------------------------------------------------

def test_discovery_of_a_kit_cell(tmp_path):
    """nand2_1 extracted and discovered by ngspice: every device gets its bin; each value the
    reading takes from the output, removed, makes it fail naming the device and the deck."""
    b = charz.prepare("nand2_1", tmp_path, discover=False)
    body = charz.bench_body(b, 27.0, "nand2_1 discovery (test)")
    job = spice.Job("discover_test", body, [(0, "echo @@P 0")], prologue=shifts.discovery_prologue(b.devs))
    r = spice.run_job(job, tmp_path, 1, label="discovery test")
    deck = str(tmp_path / "discover_test" / "w0" / "deck.sp")
    devs = copy.deepcopy(b.devs)
    nom = shifts.read_discovery(devs, r.prologue, deck=deck)
    assert set(nom) == {d.path for d in devs} and all(d.model in d.candidates for d in devs)
    need = [k for k in r.prologue if k.startswith("@") or k.startswith("le")]
    assert len(need) == 2 * len(devs) + sum(len(d.candidates) for d in devs)
    for key in need:
        pro = dict(r.prologue)
        del pro[key]
        with pytest.raises(shifts.DiscoveryError) as e:
            shifts.read_discovery(copy.deepcopy(b.devs), pro, deck=deck)
        assert deck in str(e.value) and key in str(e.value), (key, str(e.value))
    assert Path(deck).is_file()
