"""The decks of checks/ load the kit's models by the lines of the library's section
(checks.indep_deck.section_text), not by `.lib`.  A deck of its own (an inverter of the two device
types with a delvto moved, an operating-point sweep and a transient at 25 C) is run both ways here:
every printed number must be the same.  The refusals of a section that cannot be written out."""
import re
import subprocess
from pathlib import Path

import pytest

from checks import indep_deck
from ucurve import spec

DECK = """\
.option scale={scale}
.temp 25
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vdd vdd 0 dc 1.8
vin in 0 pulse(0 1.8 50p 40p 40p 300p 800p)
cl out 0 3f
.control
set num_threads=1
set numdgt=12
dc vin 0 1.8 0.1
print v(out)[9] i(vdd)[18]
alter @m.xn.msky130_fd_pr__nfet_01v8[delvto] = 0.03
tran 0.5p 700p
meas tran tphl TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 FALL=1
meas tran tplh TRIG v(in) VAL=0.9 FALL=1 TARG v(out) VAL=0.9 RISE=1
print tphl tplh
quit
.endc
.end
"""


def _values(deck: Path) -> list[str]:
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                       timeout=600, stdin=subprocess.DEVNULL)
    assert r.returncode == 0, r.stderr[-2000:]
    return re.findall(r"^\s*(\S+\s*=\s*[-+]?\d\S*)", r.stdout, re.M)


def test_section_text_loads_the_same_models_as_lib(tmp_path):
    s = spec.load()
    lib, section = spec.kit_path("model_lib"), s["process"]["model_section"]
    body = DECK.format(scale=s["process"]["scale"])
    by_lib = tmp_path / "lib.sp"
    by_lib.write_text(f"* by .lib\n.lib \"{lib}\" {section}\n" + body)
    by_sec = tmp_path / "sec.sp"
    text = indep_deck.section_text(Path(lib), section)
    assert not re.search(r"^\s*\.lib\b", text, re.M | re.I)
    by_sec.write_text("* by the section's lines\n" + text + body)
    a, b = _values(by_lib), _values(by_sec)
    names = [v.split("=")[0].strip() for v in a]
    assert {"v(out)[9]", "i(vdd)[18]", "tphl", "tplh"} == set(names) and len(a) == 6, a
    assert a == b


def _lib(tmp_path: Path, body: str) -> Path:
    (tmp_path / "m.spice").write_text("* a model file\n")
    p = tmp_path / "nokit.lib.spice"
    p.write_text(body)
    indep_deck.section_text.cache_clear()
    return p


def test_section_text_keeps_params_and_makes_includes_absolute(tmp_path):
    p = _lib(tmp_path, ".lib tt\n.param x=1\n* c\n.include 'm.spice'\n.endl tt\n")
    assert indep_deck.section_text(p, "tt").splitlines() == [".param x=1", f'.include "{(tmp_path / "m.spice").resolve()}"']


@pytest.mark.parametrize("body, why", [
    (".lib ff\n.include 'm.spice'\n.endl ff\n", "no section"),
    (".lib tt\n.lib 'm.spice' ss\n.endl tt\n", "neither .param nor .include"),
    (".lib tt\n.include 'm.spice'\nm1 d g s b nfet\n.endl tt\n", "neither .param nor .include"),
    (".lib tt\n.include 'gone.spice'\n.endl tt\n", "does not exist"),
    (".lib tt\n.param x=1\n.endl tt\n", "includes no file"),
])
def test_section_text_refuses(tmp_path, body, why):
    p = _lib(tmp_path, body)
    with pytest.raises(indep_deck.IndepError, match=why):
        indep_deck.section_text(p, "tt")


def test_section_text_refuses_a_missing_library(tmp_path):
    indep_deck.section_text.cache_clear()
    with pytest.raises(indep_deck.IndepError, match="does not exist"):
        indep_deck.section_text(tmp_path / "nokit" / "sky130.lib.spice", "tt")
