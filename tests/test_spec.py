"""What is in use against the specification's values: the SDC that OpenSTA had in force for the timed
path (read back with write_sdc), derates, parasitics, the Liberty limits and the corner-RC pairs, and
the spec page's values against its machine-readable twin."""
import re
from pathlib import Path

import pytest

from ucurve import spec

S = spec.load()
DOC = (Path(__file__).resolve().parent.parent / "docs" / "SPEC.md").read_text()


def test_sdc_in_force_is_the_spec(checks):
    tp = checks["checks"]["timed_path"]
    assert tp.get("sdc"), "the timed path reported no SDC in force"
    ch = S["chain"]
    for corner, d in tp["sdc"].items():
        sdc = d["sdc"]
        assert sdc["input_transition_ns"] == pytest.approx(ch["input_transition_ns"], rel=1e-6)
        assert sdc["load_pf"] == pytest.approx(ch["load_pf"], rel=1e-6)
        assert sdc["side_values"] == ch["side_values"]
        assert sdc["derates"] == ch["derates"] == 1.0
        assert sdc["parasitics"] == ch["parasitics"] == "none"
        assert all(c == 0.0 for c in d["wire_cap_pf"].values())


def test_spec_page_states_the_twin_values():
    """docs/SPEC.md names the same numbers as ucurve/spec.toml."""
    b = S["bounds"]
    pairs = [
        (f"{S['supply']['vdd']:.2f} V", "supply"),
        (f"{S['temperature']['signoff']:g} °C", "sign-off temperature"),
        (f"{S['temperature']['kit_compare']:g} °C", "kit temperature"),
        (f"{S['grid']['vth_3sigma_frac']*100:g} %", "threshold 3 sigma"),
        (f"{S['grid']['l_3sigma_frac']*100:g} %", "length 3 sigma"),
        (f"{b['kit_median_rel']*100:g} %", "kit median bound"),
        (f"{b['unseen_rel']*100:g} % or {b['unseen_abs_ns']*1000:g} ps", "unseen bound"),
        (f"{b['leak_ln']:g} in ln ratio", "leakage bound"),
        (f"{b['sta_vs_calc_ns']*1000:g} ps", "STA vs calculator"),
        (f"{b['sta_vs_spice_rel']*100:g} %", "STA vs ngspice"),
        (f"{b['indep_dc_rel']*100:g} %", "leakage and capacitance bound"),
        (f"set_input_transition {S['chain']['input_transition_ns']:g} ns", "chain transition"),
        (f"set_load {S['chain']['load_pf']:g} pF", "chain load"),
        (", ".join(str(v) for v in S["chain"]["side_values"]), "side values"),
    ]
    for text, what in pairs:
        assert text in DOC, f"docs/SPEC.md does not state the {what} as {text!r}"


def test_class_bounds_stated_with_measurement():
    for cb in S["bounds"]["class_bounds"]:
        assert cb["bound"] <= 0.20, "a class bound is at most 20 %"
        assert cb.get("measurement"), "a class bound carries its measurement"
        assert cb["name"] in DOC


def test_corner_rc_pairs():
    assert S["corner_rc"]["pairs"] == [["tt_125C_1v80", "none"], ["tt_025C_1v80", "none"]]
    assert "pairs with no" in DOC


def _sig(x: float) -> str:
    """A sigma level as SPEC writes it: 0, +1σ, −3σ, +0.75σ."""
    return "0" if x == 0 else f"{'+' if x > 0 else '−'}{abs(x):g}σ"


def _flat(text: str) -> str:
    return " ".join(text.split())


@pytest.mark.parametrize("axis", ["dvth_p", "dvth_n", "dl_p", "dl_n"])
def test_spec_page_states_the_domain_and_grid_levels(axis):
    """Each axis's model domain and grid levels, each in its own place on the page."""
    doc = _flat(DOC)
    lo, hi = S["domain"][axis]
    assert f"{axis} {_sig(lo)} to {_sig(hi)}" in doc, f"docs/SPEC.md does not state the domain of {axis}"
    lv = ", ".join(_sig(x) for x in S["grid"]["levels"][axis])
    assert f"{axis} at {lv}" in doc, f"docs/SPEC.md does not state the grid levels of {axis} as {lv}"


def test_spec_page_states_the_ci_sample():
    """The CI sample of spec.toml [ci_sample], each value in its own sentence of SPEC's section."""
    doc = _flat(DOC.split("## The CI sample", 1)[1].split("\n## ", 1)[0]) if "## The CI sample" in DOC else ""
    assert doc, "docs/SPEC.md has no section on the CI sample"
    c = S["ci_sample"]
    pos = c["index_positions"]
    assert "hold positions " + ", ".join(str(k) for k in pos[:-1]) + f", {pos[-1]} of the" in doc
    assert f"That is {len(pos)} × {len(pos)} entries per arc" in doc
    assert c["grid_arcs"] == "first_pin" and "Only the arcs of each cell's first input pin" in doc
    # the unseen points the sample judges, as SPEC lists them, are those whose intervals lie in it
    import json
    pts = json.loads((Path(__file__).parent / "cases" / "unseen_liberty_points.json").read_text())["points"]
    inside = [(p["i"], p["j"]) for p in pts if {p["i"], p["i"] + 1, p["j"], p["j"] + 1} <= set(pos)]
    listed = ", ".join(f"({i}, {j})" for i, j in inside)
    assert f"the {len(inside)} of the {len(pts)} whose intervals" in doc and listed in doc, listed


def test_spec_page_names_the_written_cells():
    cells = S["cells"]
    doc = _flat(DOC)
    for c in cells["written"]:
        assert c in doc.split("Cells written:", 1)[1].split("Later:", 1)[0], c
    assert "Later: " + ", ".join(cells["later"]) + "." in doc
