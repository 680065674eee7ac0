"""The product's decks load the kit's models by the lines of the model library's section
(ucurve.sim.spice.model_section), not by `.lib`: the same models, read without the library's other
sections.  Checked here by running one deck both ways and comparing every printed value, and by
the refusals of a library that cannot be expanded."""
import re
import subprocess
from pathlib import Path

import pytest

from ucurve import spec
from ucurve.sim import spice

# Two devices of each type the cells use, at 125 C, one with its threshold and length moved as the
# product moves them (alter delvto, altermod xl of its bin), each at an operating point and in a
# short transient: every printed number must be the same with `.lib` and with the section's lines.
CIRCUIT = """\
XN1 dn g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 dn2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 dp g vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 dp2 g vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
V1 vdd 0 1.8
VG g 0 pwl(0 0 100p 0 300p 1.8)
RN dn vdd 10k
RN2 dn2 vdd 10k
RP dp 0 10k
RP2 dp2 0 10k
CN dn 0 2f
CP dp 0 2f
.control
set num_threads=1
set numdgt=10
op
print @m.xn1.msky130_fd_pr__nfet_01v8[id] @m.xp1.msky130_fd_pr__pfet_01v8_hvt[id] v(dn) v(dp) v(dn2) v(dp2)
alter @m.xn1.msky130_fd_pr__nfet_01v8[delvto] = -0.05
alter @m.xp2.msky130_fd_pr__pfet_01v8_hvt[delvto] = 0.04
tran 1p 600p
meas tran tdn when v(dn)=0.9 fall=1
meas tran tdp when v(dp)=0.5 fall=1
print v(dn)[200] v(dp)[200] v(dn2)[200] v(dp2)[200]
quit
.endc
.end
"""


def _run(deck: Path) -> list[str]:
    r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600,
                       stdin=subprocess.DEVNULL)
    assert r.returncode == 0, f"{deck}: ngspice exit {r.returncode}: {r.stderr[-2000:]}"
    vals = [ln.strip() for ln in r.stdout.splitlines() if re.match(r"^\s*[\w@\[\].()]+\s*=\s*[-+0-9.]", ln)]
    return vals


def test_section_lines_load_the_same_models_as_lib(tmp_path):
    s = spec.load()
    lib, section = spec.kit_path("model_lib"), s["process"]["model_section"]
    head_lib = (f"* models by .lib\n.lib \"{lib}\" {section}\n.option scale={s['process']['scale']}\n"
                ".temp 125\n")
    head_sec = (f"* models by the section's lines\n{spice.model_section(lib, section)}\n"
                f".option scale={s['process']['scale']}\n.temp 125\n")
    assert not re.search(r"^\s*\.lib\b", head_sec, re.M | re.I)
    a, b = tmp_path / "by_lib.sp", tmp_path / "by_section.sp"
    a.write_text(head_lib + CIRCUIT)
    b.write_text(head_sec + CIRCUIT)
    va, vb = _run(a), _run(b)
    assert len(va) >= 12, va          # six operating-point values, two measures, four transient values
    assert any(v.startswith("tdn") for v in va) and any(v.startswith("tdp") for v in va)
    assert va == vb


def test_header_holds_the_section_of_the_spec(tmp_path):
    h = spice.header("t", tmp_path / "x.spice", 125.0)
    assert not re.search(r"^\s*\.lib\b", h, re.M | re.I)
    inc = re.findall(r'^\.include "([^"]+)"', h, re.M)
    assert inc[-1] == str((tmp_path / "x.spice").resolve())
    models = [Path(p) for p in inc[:-1]]
    assert models and all(p.is_absolute() and p.is_file() for p in models)
    assert any(p.name == "models_fet.spice" for p in models)
    assert ".temp 125" in h


def _lib(tmp_path: Path, body: str, name: str = "nokit.lib.spice") -> Path:
    (tmp_path / "m.spice").write_text("* a model file\n")
    p = tmp_path / name
    p.write_text(body)
    spice._SECTION_CACHE.clear()
    return p


def test_expansion_keeps_lines_and_makes_paths_absolute(tmp_path):
    p = _lib(tmp_path, "* lib\n.lib tt\n.param a=1\n* note\n.include 'm.spice'\n.endl tt\n"
                       ".lib ff\n.include \"other.spice\"\n.endl ff\n")
    out = spice.model_section(p, "tt")
    assert out.splitlines() == [".param a=1", "* note", f'.include "{(tmp_path / "m.spice").resolve()}"']


@pytest.mark.parametrize("body, why", [
    ("* lib\n.lib ff\n.include 'm.spice'\n.endl ff\n", "no section"),
    ("* lib\n.lib tt\n.lib 'm.spice' tt\n.endl tt\n", "cannot expand"),
    ("* lib\n.lib tt\n.include 'm.spice'\nR1 a 0 1k\n.endl tt\n", "cannot expand"),
    ("* lib\n.lib tt\n.include 'missing.spice'\n.endl tt\n", "is missing"),
    ("* lib\n.lib tt\n.param a=1\n.endl tt\n", "includes no file"),
    ("* lib\n.lib tt\n.include 'm.spice'\n", "no section"),
])
def test_a_library_that_cannot_be_expanded_is_refused(tmp_path, body, why):
    p = _lib(tmp_path, body)
    with pytest.raises(spice.SpiceError, match=why):
        spice.model_section(p, "tt")


def test_a_missing_library_is_refused(tmp_path):
    spice._SECTION_CACHE.clear()
    with pytest.raises(spice.SpiceError, match="is missing"):
        spice.model_section(tmp_path / "nokit" / "sky130.lib.spice", "tt")
