"""Cells: pins, function and timing arcs, read from the kit's Liberty and the cell's netlist.

The arcs are derived from the Liberty `function` by enumerating the side inputs: a side-input
state in which the related pin toggles the output sensitises an arc; its timing_sense follows
from the direction of that toggle.  A pin with one sensitising state gets one arc without
`when`; a pin with several gets one arc per state, each with `when` and `sdf_cond`.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from functools import lru_cache

from ..liberty import parse as lp
from .. import spec


class CellError(ValueError):
    pass


_FTOK = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[()!&|*+'^])")


class FunctionError(CellError):
    """What evaluate refused in a boolean expression.  kind: 'token' (text that is no token; at: the
    text from there), 'empty' (no token at all), 'end' (the text ends where an operand is due),
    'paren' (a '(' without its ')'), 'pin' (a pin that the values lack; at: the pin), 'value' (with
    strict, a pin's value other than 0 or 1; at: the pin), 'unexpected' (a token where an operand
    is due; at: the token) or 'left' (tokens after the whole expression; at: the list of them).
    Its callers word it (eval_function here, ucurve.signoff.chain_power.eval_function)."""

    def __init__(self, kind: str, at=None):
        super().__init__(f"{kind}: {at!r}")
        self.kind, self.at = kind, at


def evaluate(text: str, values: dict, constants: bool = False, strict: bool = False) -> int:
    """A Liberty boolean expression (a function, a `when`) on {pin: value}, the text as given (its
    quotes already taken off).

    Syntax: pin names, parentheses, ! (prefix) and ' (postfix) NOT, ^ XOR, & or * or two operands
    side by side (a space) AND, | or + OR; precedence in that order, the Liberty format's.  With
    `constants` also the constants 0 and 1 (without, they are text it cannot read).  A pin counts by
    the lowest bit of int(value); with `strict` its value must be 0 or 1 and not a bool.  What it
    cannot read or evaluate raises FunctionError."""
    toks, pos = [], 0
    while pos < len(text):
        if not text[pos:].strip():
            break
        m = _FTOK.match(text, pos)
        if not m or (not constants and m.group(1) in ("0", "1")):
            raise FunctionError("token", text[pos:])
        toks.append(m.group(1))
        pos = m.end()
    if not toks:
        raise FunctionError("empty")
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take():
        nonlocal i
        i += 1
        return toks[i - 1]

    def starts_operand(t):
        return t is not None and (t in ("(", "!") or t[0].isalnum() or t[0] == "_")

    # precedence (the Liberty format's): inversion first, then XOR, then AND, then OR
    def p_or():
        v = p_and()
        while peek() in ("|", "+"):
            take()
            v |= p_and()
        return v

    def p_and():
        v = p_xor()
        while peek() in ("&", "*") or starts_operand(peek()):
            if peek() in ("&", "*"):
                take()
            v &= p_xor()
        return v

    def p_xor():
        v = p_not()
        while peek() == "^":
            take()
            v ^= p_not()
        return v

    def p_not():
        if peek() == "!":
            take()
            return 1 - p_not()
        v = p_atom()
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def p_atom():
        t = peek()
        if t is None:
            raise FunctionError("end")
        take()
        if t == "(":
            v = p_or()
            if peek() != ")":
                raise FunctionError("paren")
            take()
            return v
        if t in ("0", "1"):                     # a token only with constants
            return int(t)
        if t[0].isalpha() or t[0] == "_":
            if t not in values:
                raise FunctionError("pin", t)
            v = values[t]
            if not strict:
                return int(v) & 1
            if isinstance(v, bool) or v not in (0, 1):
                raise FunctionError("value", t)
            return int(v)
        raise FunctionError("unexpected", t)

    v = p_or()
    if i != len(toks):
        raise FunctionError("left", toks[i:])
    return v


# eval_function's words for each kind of FunctionError (no 'value': it reads any value's lowest bit)
_FUNCTION_REFUSED = {"token": "cannot read function {func!r} at {at!r}", "empty": "function {func!r} ends early",
                     "end": "function {func!r} ends early", "paren": "function {func!r}: missing )",
                     "pin": "function {func!r} names unknown pin {at!r}",
                     "unexpected": "function {func!r} names unknown pin {at!r}",
                     "left": "function {func!r}: text left at {at}"}


def eval_function(func: str, values: dict[str, int]) -> int:
    """Evaluate a Liberty function string (! ' & * | + ^, parentheses; no constants) on 0/1 values:
    evaluate on the string with the white space and double quotes at its ends taken off, each value
    by its lowest bit; what evaluate refuses raises CellError in the words of _FUNCTION_REFUSED."""
    func = func.strip().strip('"')
    try:
        return evaluate(func, values)
    except FunctionError as e:
        raise CellError(_FUNCTION_REFUSED[e.kind].format(func=func, at=e.at)) from None


def when_string(state: dict[str, int]) -> str:
    return "&".join((p if v else "!" + p) for p, v in state.items())


def sdf_cond_string(state: dict[str, int]) -> str:
    return " & ".join(f"{p} == 1'b{v}" for p, v in state.items())


@dataclass
class Arc:
    pin: str                      # related_pin
    out: str
    sense: str                    # positive_unate / negative_unate
    side: dict                    # side-input values that sensitise it
    conditional: bool             # written with when/sdf_cond

    @property
    def when(self) -> str:
        return when_string(self.side) if self.side else ""

    @property
    def key(self) -> str:
        return f"{self.pin}->{self.out}" + (f"[{self.when}]" if self.conditional else "")


@dataclass
class Cell:
    short: str
    name: str
    inputs: list
    output: str
    function: str
    index_1: list                 # ns, 20-80 % input transition
    index_2: list                 # pF
    arcs: list = field(default_factory=list)
    area: float | None = None    # the kit's area; load_cell refuses a cell without one

    def states(self) -> list[dict]:
        return [dict(zip(self.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(self.inputs))]


def derive_arcs(inputs: list[str], output: str, function: str) -> list[Arc]:
    arcs = []
    for pin in inputs:
        side_pins = [p for p in inputs if p != pin]
        sens = []
        for bits in itertools.product((0, 1), repeat=len(side_pins)):
            side = dict(zip(side_pins, bits))
            lo = eval_function(function, {**side, pin: 0})
            hi = eval_function(function, {**side, pin: 1})
            if lo != hi:
                sens.append((side, "positive_unate" if hi == 1 else "negative_unate"))
        if not sens:
            raise CellError(f"pin {pin} never changes {output} = {function}")
        cond = len(sens) > 1
        for side, sense in sens:
            arcs.append(Arc(pin, output, sense, side, cond))
    return arcs


@lru_cache(maxsize=1)
def kit_library() -> lp.Group:
    return lp.read(spec.kit_path("kit_liberty"))


def kit_cell_group(short: str) -> lp.Group:
    lib = kit_library()
    name = spec.cell_name(short)
    found = lib.sub("cell", name)
    if not found:
        raise CellError(f"cell {name} is not in the kit's Liberty")
    return found[0]


def load_cell(short: str) -> Cell:
    """Pins, function and index points of a cell from the kit's Liberty (no table values)."""
    g = kit_cell_group(short)
    inputs, outs = [], []
    for p in g.sub("pin"):
        d = p.attr("direction")
        if d == "input":
            inputs.append(p.name)
        elif d == "output":
            outs.append(p)
    if len(outs) != 1:
        raise CellError(f"{short}: {len(outs)} outputs; ucurve handles single-output combinational cells")
    out = outs[0]
    func = out.attr("function")
    if not func:
        raise CellError(f"{short}: output {out.name} has no function")
    timings = out.sub("timing")
    if not timings:
        raise CellError(f"{short}: no timing groups")
    tab = timings[0].one("cell_rise")
    area = g.attr("area")
    if area is None:
        raise CellError(f"{short}: the kit's Liberty gives no area")
    cell = Cell(short, g.name, sorted(inputs), out.name, func,
                tab.floats("index_1"), tab.floats("index_2"), area=float(area))
    cell.arcs = derive_arcs(cell.inputs, cell.output, func)
    return cell


def library_header() -> dict:
    """Units and thresholds from the kit's Liberty header, read at run time."""
    lib = kit_library()
    h = {}
    for k in ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit",
              "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
              "nom_voltage"):
        v = lib.attr(k)
        if v is None:
            raise CellError(f"kit Liberty header has no {k}")
        h[k] = v
    cap = lib.complex.get("capacitive_load_unit")
    if not cap:
        raise CellError("kit Liberty header has no capacitive_load_unit")
    h["capacitive_load_unit"] = (float(cap[-1][0]), cap[-1][1].strip('"'))
    return h


_UNIT = re.compile(r"^\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*$")
_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_scale(text: str, base: str) -> float:
    """'1ns' with base 's' -> 1e-9; '1nW' with base 'W' -> 1e-9."""
    m = _UNIT.match(text)
    if not m:
        raise CellError(f"cannot read unit {text!r}")
    num, u = float(m.group(1)), m.group(2)
    if not u.lower().endswith(base.lower()):
        raise CellError(f"unit {text!r} is not in {base}")
    pre = u[: len(u) - len(base)]
    if pre not in _PREFIX:
        raise CellError(f"unit prefix {pre!r} in {text!r}")
    return num * _PREFIX[pre]


def header_scales(h: dict) -> dict:
    """SI factors of the header's units: time, capacitance, leakage power, voltage."""
    capnum, capu = h["capacitive_load_unit"]
    return {
        "time": unit_scale(h["time_unit"], "s"),
        "cap": capnum * _PREFIX[capu.lower()[:-1]] if capu.lower().endswith("f") else None,
        "power": unit_scale(h["leakage_power_unit"], "W"),
        "voltage": unit_scale(h["voltage_unit"], "V"),
    }
