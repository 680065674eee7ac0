"""checks.stimulus: the independent path's own reader of the kit's Liberty, its thresholds, its
Liberty boolean-function evaluator and the side-input states and timing_sense it derives.

Expected values here are written out in the test from each cell's logic as its name states it (e.g. a21oi:
Y = !((A1 & A2) | B1)), or read from the kit's file by a plain regular expression in the test."""
import itertools
import re

import pytest

from checks import stimulus as st
from checks.stimulus import StimulusError
from ucurve import spec

KIT = spec.kit_path("kit_liberty")
KIT_TEXT = KIT.read_text()
CELLS = list(spec.load()["cells"]["written"]) + list(spec.load()["cells"]["later"])

# the meaning of each cell (sky130_fd_sc_hd datasheet names), written as Python
MEANING = {
    "xor2_1": (["A", "B"], lambda v: v["A"] ^ v["B"]),
    "a21oi_1": (["A1", "A2", "B1"], lambda v: 1 - ((v["A1"] & v["A2"]) | v["B1"])),
    "nor3_2": (["A", "B", "C"], lambda v: 1 - (v["A"] | v["B"] | v["C"])),
    "inv_8": (["A"], lambda v: 1 - v["A"]),
    "nand2_1": (["A", "B"], lambda v: 1 - (v["A"] & v["B"])),
    "buf_1": (["A"], lambda v: v["A"]),
    "mux2i_1": (["A0", "A1", "S"], lambda v: 1 - (v["A1"] if v["S"] else v["A0"])),
    "o2bb2ai_2": (["A1_N", "A2_N", "B1", "B2"],
                  lambda v: 1 - ((1 - (v["A1_N"] & v["A2_N"])) & (v["B1"] | v["B2"]))),
}
OUTPUT = {"xor2_1": "X", "buf_1": "X"}

POS, NEG = "positive_unate", "negative_unate"
# every arc of each cell: pin -> [(side state, timing_sense)], in the binary count of the other inputs
ARCS = {
    "xor2_1": {"A": [({"B": 0}, POS), ({"B": 1}, NEG)], "B": [({"A": 0}, POS), ({"A": 1}, NEG)]},
    "a21oi_1": {"A1": [({"A2": 1, "B1": 0}, NEG)], "A2": [({"A1": 1, "B1": 0}, NEG)],
                "B1": [({"A1": 0, "A2": 0}, NEG), ({"A1": 0, "A2": 1}, NEG), ({"A1": 1, "A2": 0}, NEG)]},
    "nor3_2": {"A": [({"B": 0, "C": 0}, NEG)], "B": [({"A": 0, "C": 0}, NEG)], "C": [({"A": 0, "B": 0}, NEG)]},
    "inv_8": {"A": [({}, NEG)]},
    "nand2_1": {"A": [({"B": 1}, NEG)], "B": [({"A": 1}, NEG)]},
    "buf_1": {"A": [({}, POS)]},
    "mux2i_1": {"A0": [({"A1": 0, "S": 0}, NEG), ({"A1": 1, "S": 0}, NEG)],
                "A1": [({"A0": 0, "S": 1}, NEG), ({"A0": 1, "S": 1}, NEG)],
                "S": [({"A0": 0, "A1": 1}, NEG), ({"A0": 1, "A1": 0}, POS)]},
    "o2bb2ai_2": {
        "A1_N": [({"A2_N": 1, "B1": 0, "B2": 1}, POS), ({"A2_N": 1, "B1": 1, "B2": 0}, POS),
                 ({"A2_N": 1, "B1": 1, "B2": 1}, POS)],
        "A2_N": [({"A1_N": 1, "B1": 0, "B2": 1}, POS), ({"A1_N": 1, "B1": 1, "B2": 0}, POS),
                 ({"A1_N": 1, "B1": 1, "B2": 1}, POS)],
        "B1": [({"A1_N": 0, "A2_N": 0, "B2": 0}, NEG), ({"A1_N": 0, "A2_N": 1, "B2": 0}, NEG),
               ({"A1_N": 1, "A2_N": 0, "B2": 0}, NEG)],
        "B2": [({"A1_N": 0, "A2_N": 0, "B1": 0}, NEG), ({"A1_N": 0, "A2_N": 1, "B1": 0}, NEG),
               ({"A1_N": 1, "A2_N": 0, "B1": 0}, NEG)]},
}


def test_every_cell_of_the_specification_is_covered():
    assert sorted(MEANING) == sorted(CELLS) == sorted(ARCS)


# ---------------------------------------------------------------------------------------------
# the header and the thresholds

def _header_value(text: str, name: str) -> float:
    got = re.findall(rf"^\s*{name}\s*:\s*([0-9.eE+-]+)\s*;", text, re.M)
    assert len(got) == 1, name
    return float(got[0])


def test_thresholds_are_the_kit_header():
    th = st.thresholds()
    assert th["delay"] == _header_value(KIT_TEXT, "input_threshold_pct_rise") / 100
    assert th["delay"] == _header_value(KIT_TEXT, "output_threshold_pct_fall") / 100
    assert th["slew_lo"] == _header_value(KIT_TEXT, "slew_lower_threshold_pct_rise") / 100
    assert th["slew_hi"] == _header_value(KIT_TEXT, "slew_upper_threshold_pct_fall") / 100
    assert (th["delay"], th["slew_lo"], th["slew_hi"]) == (0.5, 0.2, 0.8)


def test_header_and_units():
    h = st.header()
    for k in st.HEADER_NUMBERS:
        assert h[k] == _header_value(KIT_TEXT, k), k
    assert h["time_unit"] == re.search(r'^\s*time_unit\s*:\s*"([^"]+)"', KIT_TEXT, re.M).group(1) == "1ns"
    assert h["capacitive_load_unit"] == (1.0, "pf")
    u = st.units()
    assert u == {"time_s": 1e-9, "cap_f": 1e-12, "leakage_w": 1e-9, "voltage_v": 1.0}


def _garbled(tmp_path, old: str, new: str):
    """A copy of the kit's Liberty with one header line changed (or removed)."""
    pat = re.compile(rf"^\s*{re.escape(old)}\s*:.*\n", re.M)
    assert len(pat.findall(KIT_TEXT)) == 1
    p = tmp_path / "garbled.lib"
    p.write_text(pat.sub(new, KIT_TEXT, count=1))
    return p


@pytest.mark.parametrize("attr", ["input_threshold_pct_rise", "output_threshold_pct_fall",
                                  "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
                                  "slew_derate_from_library"])
def test_threshold_line_removed_is_refused(tmp_path, attr):
    p = _garbled(tmp_path, attr, "")
    with pytest.raises(StimulusError, match=attr):
        st.thresholds(p)


@pytest.mark.parametrize("attr,value,match", [
    ("input_threshold_pct_fall", "50.1", "input_threshold_pct_rise = 50 and input_threshold_pct_fall"),
    ("output_threshold_pct_rise", "49.9", "output_threshold_pct_rise"),
    ("slew_lower_threshold_pct_fall", "30.0", "slew_lower_threshold_pct_rise = 20"),
    ("slew_upper_threshold_pct_rise", "70.0", "slew_upper_threshold_pct_rise = 70"),
    ("slew_derate_from_library", "0.5", "slew_derate_from_library = 0.5"),
    ("input_threshold_pct_rise", "abc", "is not a number"),
])
def test_threshold_rise_fall_differing_or_derated_is_refused(tmp_path, attr, value, match):
    p = _garbled(tmp_path, attr, f"    {attr} : {value};\n")
    with pytest.raises(StimulusError, match=match):
        st.thresholds(p)


def test_input_and_output_thresholds_differing_is_refused(tmp_path):
    t = KIT_TEXT
    for a in ("output_threshold_pct_fall", "output_threshold_pct_rise"):
        t = re.sub(rf"^\s*{a}\s*:.*\n", f"    {a} : 40.0;\n", t, count=1, flags=re.M)
    p = tmp_path / "io.lib"
    p.write_text(t)
    with pytest.raises(StimulusError, match="input_threshold_pct_rise = 50 and output_threshold_pct_rise = 40"):
        st.thresholds(p)


def test_threshold_attribute_given_twice_is_refused(tmp_path):
    line = re.search(r"^\s*slew_lower_threshold_pct_rise\s*:.*\n", KIT_TEXT, re.M).group(0)
    p = tmp_path / "twice.lib"
    p.write_text(KIT_TEXT.replace(line, line + line, 1))
    with pytest.raises(StimulusError, match="slew_lower_threshold_pct_rise given 2 times"):
        st.thresholds(p)


# ---------------------------------------------------------------------------------------------
# the reader on text it cannot read

SMALL = """library (tiny) {
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  /* a comment */
  cell ("sky130_fd_sc_hd__nand2_1") {
    pin ("A") { direction : input; }
    pin ("B") { direction : "input"; }
    pin ("Y") {
      direction : output;
      function : "!(A B)";
      timing () {
        related_pin : "A";
        cell_rise (t) { index_1 ("0.01, 0.02, \\
0.05"); index_2 ("0.001, 0.002, 0.003"); values ("1, 2, 3", "4, 5, 6", "7, 8, 9"); }
      }
    }
  }
}
"""


def test_small_library_is_read(tmp_path):
    p = tmp_path / "small.lib"
    p.write_text(SMALL)
    c = st.kit_cell("nand2_1", p)
    assert (c.inputs, c.output, c.function) == (["A", "B"], "Y", "!(A B)")
    assert c.index_1 == [0.01, 0.02, 0.05] and c.index_2 == [0.001, 0.002, 0.003]
    assert st.arc_stimulus(c.function, c.inputs, "A") == ({"B": 1}, NEG)


@pytest.mark.parametrize("old,new,match", [
    ('time_unit : "1ns";', 'time_unit : "1ns"', r"line 2: attribute time_unit does not end with ';' on its line"),
    ("      }\n    }\n  }\n}\n", "      }\n    }\n  }\n", "opened at line 1 is not closed"),
    ("/* a comment */", "/* a comment", "line 4: cannot read '/\\* a comment"),
    ('direction : input;', 'direction : input ; }', "line 18: text after the end of the library group"),
    ('function : "!(A B)";', 'function : "!(A B);', "cannot read"),
    ('pin ("B")', 'pin ("B"', "line 7: unexpected punctuation"),
    ("cell_rise (t) {", "cell_rise (t) ", "line 13"),
])
def test_garbled_text_is_refused_with_its_line(tmp_path, old, new, match):
    assert SMALL.count(old) == 1
    p = tmp_path / "bad.lib"
    p.write_text(SMALL.replace(old, new))
    with pytest.raises(StimulusError, match=match) as e:
        st.kit_cell("nand2_1", p)
    assert str(p) in str(e.value)


@pytest.mark.parametrize("old,new,match", [
    ('      function : "!(A B)";\n', "", "no attribute function"),
    ('function : "!(A B)";', 'function : "!(A C)";', r"names \['C'\], which are not input pins"),
    ('function : "!(A B)";', 'function : "!(A B";', "'\\)' is missing"),
    ('pin ("B") { direction : "input"; }', 'pin ("B") { direction : "inout"; }', "direction 'inout'"),
    ('pin ("B") { direction : "input"; }', 'pin ("B") { }', "no attribute direction"),
    ('index_2 ("0.001, 0.002, 0.003")', 'index_2 ("0.001, 0.003, 0.002")', "not an increasing list"),
    ('index_2 ("0.001, 0.002, 0.003"); ', '', "no attribute index_2"),
    ('        cell_rise (t) {', '        foo (t) {', "no timing table"),
])
def test_cell_without_what_the_path_needs_is_refused(tmp_path, old, new, match):
    assert SMALL.count(old) == 1
    p = tmp_path / "bad.lib"
    p.write_text(SMALL.replace(old, new))
    with pytest.raises(StimulusError, match=match):
        st.kit_cell("nand2_1", p)


def test_tables_with_other_index_are_refused(tmp_path):
    extra = ('        cell_fall (t) { index_1 ("0.01, 0.02, 0.06"); index_2 ("0.001, 0.002, 0.003"); '
             'values ("1, 2, 3", "4, 5, 6", "7, 8, 9"); }\n')
    p = tmp_path / "idx.lib"
    p.write_text(SMALL.replace("      }\n    }\n  }\n}\n", extra + "      }\n    }\n  }\n}\n"))
    with pytest.raises(StimulusError, match="index_1/index_2 differ"):
        st.kit_cell("nand2_1", p)


def test_a_cell_not_in_the_file_is_refused(tmp_path):
    with pytest.raises(StimulusError, match="no cell sky130_fd_sc_hd__nokit"):
        st.kit_cell("nokit")
    p = tmp_path / "small.lib"
    p.write_text(SMALL)
    with pytest.raises(StimulusError, match="no cell sky130_fd_sc_hd__xor2_1"):
        st.kit_cell("xor2_1", p)
    p2 = tmp_path / "twice.lib"
    cell = SMALL[SMALL.index("  cell ("):SMALL.rindex("}\n}") + 2]
    p2.write_text(SMALL.replace(cell, cell + "\n" + cell))
    with pytest.raises(StimulusError, match="there 2 times"):
        st.kit_cell("nand2_1", p2)


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(StimulusError, match="does not exist"):
        st.thresholds(tmp_path / "nokit.lib")


# ---------------------------------------------------------------------------------------------
# the cells of the specification, read from the kit

def _cell_text(short: str) -> str:
    i = KIT_TEXT.index(f'cell ("sky130_fd_sc_hd__{short}")')
    j = KIT_TEXT.find("\n    cell (", i + 1)
    return KIT_TEXT[i:j if j > 0 else None]


@pytest.mark.parametrize("short", CELLS)
def test_kit_cell_pins_function_and_index(short):
    c = st.kit_cell(short)
    text = _cell_text(short)
    inputs, meaning = MEANING[short]
    assert c.inputs == inputs
    assert c.output == OUTPUT.get(short, "Y")
    assert c.function == re.search(r'^\s*function\s*:\s*"([^"]+)"', text, re.M).group(1)
    t = text[text.index("timing ()"):]
    i1 = [float(x) for x in re.search(r'index_1\("([^"]+)"\)', t).group(1).split(",")]
    i2 = [float(x) for x in re.search(r'index_2\("([^"]+)"\)', t).group(1).split(",")]
    assert c.index_1 == i1 and c.index_2 == i2 and len(i1) == len(i2) == 7
    assert c.directions == {**{p: "input" for p in inputs}, c.output: "output"}


@pytest.mark.parametrize("short", CELLS)
def test_truth_table_of_the_kit_function_is_the_cell_meaning(short):
    c = st.kit_cell(short)
    inputs, meaning = MEANING[short]
    table = st.truth_table(c.function, inputs)
    assert len(table) == 2 ** len(inputs)
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        v = dict(zip(inputs, bits))
        assert table[bits] == meaning(v) == st.eval_function(c.function, v), (short, v)


def test_a21oi_truth_table_written_out():
    f = st.kit_cell("a21oi_1").function
    # A1 A2 B1 -> Y
    want = {(0, 0, 0): 1, (0, 0, 1): 0, (0, 1, 0): 1, (0, 1, 1): 0,
            (1, 0, 0): 1, (1, 0, 1): 0, (1, 1, 0): 0, (1, 1, 1): 0}
    assert st.truth_table(f, ["A1", "A2", "B1"]) == want


@pytest.mark.parametrize("short", CELLS)
def test_arcs_of_every_cell_as_the_kit_function_gives_them(short):
    c = st.kit_cell(short)
    assert set(ARCS[short]) == set(c.inputs)
    for pin, want in ARCS[short].items():
        got = st.sensitising_states(c.function, c.inputs, pin)
        assert got == want, (short, pin)
        if len(want) == 1:
            assert st.arc_stimulus(c.function, c.inputs, pin) == want[0]
        else:
            with pytest.raises(StimulusError, match=f"{len(want)} side states"):
                st.arc_stimulus(c.function, c.inputs, pin)
        for side, sense in want:
            if side:
                assert st.arc_stimulus(c.function, c.inputs, pin, st.when_of(side)) == (side, sense)


# ---------------------------------------------------------------------------------------------
# arc_stimulus: the cases named in the issue, and what it refuses

def _f(short):
    c = st.kit_cell(short)
    return c.function, c.inputs


def test_arc_cases():
    assert st.arc_stimulus(*_f("nand2_1"), "A") == ({"B": 1}, NEG)
    assert st.arc_stimulus(*_f("xor2_1"), "A", "!B") == ({"B": 0}, POS)
    assert st.arc_stimulus(*_f("xor2_1"), "A", "B") == ({"B": 1}, NEG)
    assert st.arc_stimulus(*_f("a21oi_1"), "A1") == ({"A2": 1, "B1": 0}, NEG)
    with pytest.raises(StimulusError, match="3 side states"):
        st.arc_stimulus(*_f("a21oi_1"), "B1")
    s = st.sensitising_states(*_f("mux2i_1"), "S")
    assert len(s) == 2 and {x[1] for x in s} == {POS, NEG}
    assert st.arc_stimulus(*_f("mux2i_1"), "S", "A0&!A1") == ({"A0": 1, "A1": 0}, POS)
    assert st.arc_stimulus(*_f("mux2i_1"), "S", "!A0 & A1") == ({"A0": 0, "A1": 1}, NEG)


@pytest.mark.parametrize("cell,pin,when,match", [
    ("a21oi_1", "A1", "!A2&!B1", "does not change"),          # a state that does not sensitise A1
    ("a21oi_1", "B1", "!A1", r"leaves \['A2'\] unnamed"),
    ("a21oi_1", "B1", "!A1&!A2&B1", "names the pin itself"),
    ("a21oi_1", "B1", "!A1&!A2&!C", "names 'C'"),
    ("a21oi_1", "B1", "!A1&!A1&!A2", "names 'A1' twice"),
    ("a21oi_1", "B1", "!A1|!A2", "not a conjunction"),
    ("a21oi_1", "B1", "!(A1&A2)", "not a conjunction"),
    ("xor2_1", "A", None, "2 side states"),
    ("xor2_1", "C", None, "not an input"),
    ("xor2_1", "A", "", "is empty"),
])
def test_arc_stimulus_refuses(cell, pin, when, match):
    with pytest.raises(StimulusError, match=match):
        st.arc_stimulus(*_f(cell), pin, when)


def test_arc_without_any_sensitising_state_is_refused():
    with pytest.raises(StimulusError, match="0 side states"):
        st.arc_stimulus("A", ["A", "B"], "B")
    with pytest.raises(StimulusError, match=r"names \['C'\]"):
        st.arc_stimulus("A&C", ["A", "B"], "A")


# ---------------------------------------------------------------------------------------------
# the evaluator

@pytest.mark.parametrize("expr,table", [
    # A B -> out for the rows 00, 01, 10, 11
    ("A&B", (0, 0, 0, 1)), ("A*B", (0, 0, 0, 1)), ("A B", (0, 0, 0, 1)), ("(A)(B)", (0, 0, 0, 1)),
    ("A|B", (0, 1, 1, 1)), ("A+B", (0, 1, 1, 1)), ("A^B", (0, 1, 1, 0)),
    ("!A", (1, 1, 0, 0)), ("A'", (1, 1, 0, 0)), ("!!A", (0, 0, 1, 1)), ("A''", (0, 0, 1, 1)),
    ("(A&B)'", (1, 1, 1, 0)), ("!(A|B)", (1, 0, 0, 0)), ("A' B'", (1, 0, 0, 0)), ("A !B", (0, 0, 1, 0)),
    ("0", (0, 0, 0, 0)), ("1", (1, 1, 1, 1)), ("A&1", (0, 0, 1, 1)), ("B|0", (0, 1, 0, 1)),
    ("  A  &  B  ", (0, 0, 0, 1)),
])
def test_operators(expr, table):
    got = tuple(st.eval_function(expr, {"A": a, "B": b}) for a, b in itertools.product((0, 1), repeat=2))
    assert got == table, expr


def test_precedence_inversion_xor_and_or():
    """The Liberty Reference Manual's order: inversion, then XOR, then AND, then OR."""
    for a, b, c in itertools.product((0, 1), repeat=3):
        v = {"A": a, "B": b, "C": c}
        assert st.eval_function("A&B^C", v) == a & (b ^ c)
        assert st.eval_function("A^B&C", v) == (a ^ b) & c
        assert st.eval_function("A|B&C", v) == a | (b & c)
        assert st.eval_function("A&B|C", v) == (a & b) | c
        assert st.eval_function("A|B^C", v) == a | (b ^ c)
        assert st.eval_function("!A&B", v) == (1 - a) & b
        assert st.eval_function("A B+C", v) == (a & b) | c
        assert st.eval_function("A^B^C", v) == a ^ b ^ c
    # one row where AND-before-XOR would give another value
    assert st.eval_function("A&B^C", {"A": 0, "B": 1, "C": 1}) == 0


@pytest.mark.parametrize("expr", ["", "   ", "A&", "&A", "(A", "A)", "()", "A&&B", "A||B", "!", "A^",
                                  "A#B", "A-B", "A[0]", "2", "A&(B|)", "'A", "A!"])
def test_malformed_expressions_are_refused(expr):
    with pytest.raises(StimulusError):
        st.eval_function(expr, {"A": 1, "B": 0})


def test_values_must_be_bits_and_pins_known():
    with pytest.raises(StimulusError, match="no value for pin 'B'"):
        st.eval_function("A&B", {"A": 1})
    with pytest.raises(StimulusError, match="want 0 or 1"):
        st.eval_function("A", {"A": 2})
    with pytest.raises(StimulusError, match="want 0 or 1"):
        st.eval_function("A", {"A": True})


# ---------------------------------------------------------------------------------------------
# when strings and leakage states

def test_when_state():
    assert st.when_state("!A1&A2", ["A1", "A2", "B1"]) == {"A1": 0, "A2": 1}
    assert st.when_state(" !A1 & A2 & !B1 ", ["A1", "A2", "B1"]) == {"A1": 0, "A2": 1, "B1": 0}
    assert st.when_state("A1' A2", ["A1", "A2", "B1"]) == {"A1": 0, "A2": 1}
    assert st.when_state("B1", ["A1", "A2", "B1"]) == {"B1": 1}


@pytest.mark.parametrize("when,match", [
    ("!A1&C", "names 'C'"), ("A1|A2", "not a conjunction"), ("A1^A2", "not a conjunction"),
    ("!(A1&A2)", "not a conjunction"), ("A1&!A1", "twice"), ("1", "not a conjunction"),
    ("A1&0", "not a conjunction"), ("", "empty"), ("A1&", "missing"),
])
def test_when_state_refuses(when, match):
    with pytest.raises(StimulusError, match=match):
        st.when_state(when, ["A1", "A2", "B1"])


def test_when_of_round_trip():
    s = {"A1": 0, "A2": 1, "B1": 0}
    assert st.when_of(s) == "!A1&A2&!B1"
    assert st.when_state(st.when_of(s), list(s)) == s
    with pytest.raises(StimulusError):
        st.when_of({})


def test_leakage_states():
    got = st.leakage_states(["A", "B"])
    assert got == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    inputs = st.kit_cell("o2bb2ai_2").inputs
    all_states = st.leakage_states(inputs)
    assert len(all_states) == 16 and len({st.when_of(x) for x in all_states}) == 16
    with pytest.raises(StimulusError, match="distinct"):
        st.leakage_states(["A", "A"])
    with pytest.raises(StimulusError, match="distinct"):
        st.leakage_states([])


def test_leakage_state_from_when():
    assert st.leakage_state("!A&B", ["A", "B"]) == {"A": 0, "B": 1}
    assert st.leakage_state("B&!A", ["A", "B"]) == {"A": 0, "B": 1}
    with pytest.raises(StimulusError, match=r"leaves inputs \['B'\] unnamed"):
        st.leakage_state("!A", ["A", "B"])
    with pytest.raises(StimulusError, match="names 'C'"):
        st.leakage_state("!A&B&C", ["A", "B"])


def test_kit_leakage_whens_are_the_cells_states():
    """The kit's own leakage_power when strings of each cell name every input state once."""
    for short in CELLS:
        c = st.kit_cell(short)
        whens = re.findall(r'leakage_power \(\) \{\s*value : [^;]+;\s*when : "([^"]+)"', _cell_text(short))
        states = [st.leakage_state(w, c.inputs) for w in whens]
        assert sorted(map(str, states)) == sorted(map(str, st.leakage_states(c.inputs))), short


def test_product_and_independent_evaluators_agree_on_precedence():
    """ucurve.kit.cells.eval_function (the product's) and checks.stimulus (the independent path's) give
    the same truth table on expressions that mix XOR with AND and OR without brackets (the
    Liberty format's precedence: inversion, XOR, AND, OR)."""
    import itertools
    from ucurve.kit.cells import eval_function as product
    for f in ("A&B^C", "A^B&C", "A|B^C", "!A^B", "(A^B)&C", "A B^C", "A^B|C", "A'^B C"):
        for a, b, c in itertools.product((0, 1), repeat=3):
            v = {"A": a, "B": b, "C": c}
            assert product(f, v) == st.eval_function(f, v), (f, v)
    assert product("A&B^C", {"A": 1, "B": 0, "C": 1}) == 1      # A & (B ^ C)
