"""The independent path's own stimulus: what each deck of checks/ drives and where it measures,
derived from the kit and the specification by code of its own.

* A reader of the kit's Liberty (spec [process] kit_liberty): a tokenizer and brace matcher of
  its own (no code of ucurve.liberty.parse).  From the library group it gives the header
  attributes (thresholds, slew derate, units); from a cell group its pins with their direction,
  the output's `function` and the index_1 / index_2 of its timing tables.  Whatever it cannot
  read, a missing attribute or a cell that is not in the file raises StimulusError naming the
  file and the line or attribute.
* thresholds(): the delay and slew thresholds as fractions of the supply, from the kit's header.
* A Liberty boolean-function evaluator of its own.  Operators (the Liberty Reference Manual,
  pin group, function attribute): ! (prefix) and ' (postfix) inversion, ^ XOR, & * and
  juxtaposition (white space) AND, | + OR, parentheses, constants 0 and 1; the precedence is
  inversion first, then XOR, then AND, then OR, left to right.
* when_state(), arc_stimulus(), sensitising_states(), leakage_states(), leakage_state(),
  when_of(): the side-input states and timing_sense of each arc and the input states of the
  leakage, from the cell's function by enumeration of its inputs.

From ucurve this module imports only ucurve.spec (the specification).
"""
from __future__ import annotations

import bisect
import itertools
import math
import re
import threading
from dataclasses import dataclass, field
from pathlib import Path

from ucurve import spec


class StimulusError(ValueError):
    pass


# ---------------------------------------------------------------------------------------------
# Liberty reader: tokens

# significant tokens, each preceded by white space, backslash-newline continuations and comments
_SKIP = r"(?:[ \t\r\n\f\v]+|\\\r?\n|/\*.*?\*/|//[^\n]*)*"
_TOKEN = re.compile(
    _SKIP + r"""(?:
      (?P<s>"(?:[^"\\]|\\.)*")                 # quoted string
    | (?P<w>(?:[^\s(){};:,"\\/]|/(?![*/]))+)    # word: name, number, unquoted value
    | (?P<p>[(){};:,])                         # punctuation
    | (?P<end>\Z)
    )""", re.S | re.X)


class _Tokens:
    """Tokens of a Liberty file with their offsets; a line number is found only for a message."""

    def __init__(self, path: Path, text: str):
        self.path = path
        self.text = text
        self.kind: list = []
        self.val: list = []
        self.off: list = []
        pos = 0
        n = len(text)
        kind, val, off = self.kind.append, self.val.append, self.off.append
        while True:
            m = _TOKEN.match(text, pos)
            if m is None:
                # what follows the skipped part cannot start a token (an unclosed comment or string,
                # a lone backslash)
                skip = re.compile(_SKIP, re.S).match(text, pos)
                at = skip.end() if skip else pos
                raise StimulusError(f"{path}: line {self.line_of(at)}: cannot read {text[at:at + 30]!r}")
            g = m.lastgroup
            if g == "end":
                break
            kind(g)
            val(m.group(g))
            off(m.start(g))
            pos = m.end()
            if pos >= n:
                break
        self._nl = None

    def line_of(self, offset: int) -> int:
        if getattr(self, "_nl", None) is None:
            self._nl = [m.start() for m in re.finditer("\n", self.text)]
        return bisect.bisect_left(self._nl, offset) + 1


# ---------------------------------------------------------------------------------------------
# Liberty reader: statements

@dataclass
class LibGroup:
    """A Liberty group: `kind (args) { ... }`.  attrs: simple attributes `name : value ;` in file
    order as (name, value, line); cattrs: complex attributes `name (args) ;` as (name, args, line);
    groups: the groups inside."""
    kind: str
    args: tuple
    line: int
    path: Path
    attrs: list = field(default_factory=list)
    cattrs: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def where(self) -> str:
        label = f"{self.kind} ({', '.join(self.args)})" if self.args else self.kind
        return f"{self.path}: {label} at line {self.line}"

    def _one(self, items, name: str):
        got = [(v, ln) for n, v, ln in items if n == name]
        if not got:
            raise StimulusError(f"{self.where()}: no attribute {name}")
        if len(got) > 1:
            raise StimulusError(f"{self.where()}: attribute {name} given {len(got)} times "
                                f"(lines {', '.join(str(ln) for _, ln in got)})")
        return got[0]

    def attr(self, name: str) -> str:
        """The one simple attribute `name` of this group; missing or repeated raises."""
        return self._one(self.attrs, name)[0]

    def attr_line(self, name: str) -> int:
        return self._one(self.attrs, name)[1]

    def cattr(self, name: str) -> tuple:
        """The one complex attribute `name` of this group; missing or repeated raises."""
        return self._one(self.cattrs, name)[0]

    def sub(self, kind: str, name: str | None = None) -> list:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]


def _unquote(tok_kind: str, v: str) -> str:
    if tok_kind == "s":
        return re.sub(r"\\\r?\n", "", v[1:-1])
    return v


def _parse(toks: _Tokens) -> LibGroup:
    """The file's one top-level group (the library)."""
    K, V, O = toks.kind, toks.val, toks.off
    n = len(K)
    path = toks.path

    def err(i, what):
        at = O[i] if i < n else len(toks.text)
        shown = V[i] if i < n else "the end of the file"
        raise StimulusError(f"{path}: line {toks.line_of(at)}: {what} (at {shown!r})")

    def is_p(i, c):
        return i < n and K[i] == "p" and V[i] == c

    def args_at(i):
        """i at '(' -> (args, index after ')')."""
        args, cur = [], []
        i += 1
        while True:
            if i >= n:
                err(i, "unclosed '('")
            k, v = K[i], V[i]
            if k == "p":
                if v == ")":
                    if cur or args:
                        args.append(" ".join(cur))
                    return tuple(args), i + 1
                if v == ",":
                    args.append(" ".join(cur))
                    cur = []
                    i += 1
                    continue
                err(i, "unexpected punctuation in an argument list")
            cur.append(_unquote(k, v))
            i += 1

    stack: list = []
    top = None
    i = 0
    while i < n:
        k, v = K[i], V[i]
        if k == "p" and v == "}":
            if not stack:
                err(i, "'}' without an open group")
            g = stack.pop()
            i += 1
            if is_p(i, ";"):
                i += 1
            if not stack:
                if i < n:
                    err(i, "text after the end of the library group")
                top = g
            continue
        if k != "w":
            err(i, "expected an attribute or group name")
        name, line_off = v, O[i]
        i += 1
        if is_p(i, ":"):
            vals = []
            i += 1
            while i < n and K[i] != "p":
                vals.append(_unquote(K[i], V[i]))
                i += 1
            # a simple attribute ends with ';' on its own line (a backslash continues a line)
            if i >= n or re.search(r"(?<!\\)\n", toks.text[line_off:O[i]]):
                raise StimulusError(f"{path}: line {toks.line_of(line_off)}: attribute {name} does not "
                                    f"end with ';' on its line")
            if not is_p(i, ";"):
                err(i, f"unexpected punctuation in the value of {name}")
            if not vals:
                err(i, f"attribute {name} has no value")
            if not stack:
                err(i, f"attribute {name} outside the library group")
            stack[-1].attrs.append((name, " ".join(vals), toks.line_of(line_off)))
            i += 1
            continue
        if is_p(i, "("):
            args, i = args_at(i)
            if is_p(i, "{"):
                g = LibGroup(name, args, toks.line_of(line_off), path)
                if stack:
                    stack[-1].groups.append(g)
                elif top is not None:
                    err(i, "a second top-level group")
                stack.append(g)
                i += 1
                continue
            if is_p(i, ";"):
                if not stack:
                    err(i, f"attribute {name} outside the library group")
                stack[-1].cattrs.append((name, args, toks.line_of(line_off)))
                i += 1
                continue
            err(i, f"{name}(...) is followed by neither ';' nor '{{'")
        err(i, f"{name} is followed by neither ':' nor '('")
    if stack:
        raise StimulusError(f"{path}: group {stack[-1].kind} ({', '.join(stack[-1].args)}) opened at line "
                            f"{stack[-1].line} is not closed")
    if top is None:
        raise StimulusError(f"{path}: no library group")
    if top.kind != "library":
        raise StimulusError(f"{top.where()}: the top-level group is not a library")
    return top


_LIB_CACHE: dict = {}
_LIB_LOCK = threading.Lock()


def read_liberty(path) -> LibGroup:
    """The library group of a Liberty file (cached per path, size and modification time)."""
    p = Path(path)
    if not p.is_file():
        raise StimulusError(f"Liberty file {p} does not exist")
    st = p.stat()
    key = (str(p.resolve()), st.st_size, st.st_mtime_ns)
    with _LIB_LOCK:
        got = _LIB_CACHE.get(key)
        if got is None:
            try:
                text = p.read_text()
            except (OSError, UnicodeDecodeError) as e:
                raise StimulusError(f"{p}: cannot be read ({e})") from None
            got = _parse(_Tokens(p, text))
            if len(_LIB_CACHE) >= 2:          # the kit's file and one other at most
                _LIB_CACHE.pop(next(iter(_LIB_CACHE)))
            _LIB_CACHE[key] = got
    return got


def kit_liberty_path() -> Path:
    try:
        return spec.kit_path("kit_liberty")
    except (spec.SpecError, KeyError) as e:
        raise StimulusError(f"the kit's Liberty (spec [process] kit_liberty): {e}") from None


def kit_library() -> LibGroup:
    return read_liberty(kit_liberty_path())


# ---------------------------------------------------------------------------------------------
# the library header

HEADER_NUMBERS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                  "output_threshold_pct_rise", "output_threshold_pct_fall",
                  "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                  "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                  "slew_derate_from_library")
HEADER_UNITS = ("time_unit", "leakage_power_unit", "voltage_unit")    # simple attributes "1ns" ...


def _number(g: LibGroup, name: str, text: str) -> float:
    try:
        x = float(text)
    except ValueError:
        raise StimulusError(f"{g.path}: line {g.attr_line(name)}: {name} = {text!r} is not a number") from None
    if not math.isfinite(x):
        raise StimulusError(f"{g.path}: line {g.attr_line(name)}: {name} = {text!r} is not finite")
    return x


def header(path=None) -> dict:
    """The library header: each of HEADER_NUMBERS as a float, HEADER_UNITS as written, and
    capacitive_load_unit as (number, unit).  A missing or repeated attribute raises."""
    lib = read_liberty(path) if path is not None else kit_library()
    out = {k: _number(lib, k, lib.attr(k)) for k in HEADER_NUMBERS}
    for k in HEADER_UNITS:
        out[k] = lib.attr(k)
    cl = lib.cattr("capacitive_load_unit")
    if len(cl) != 2:
        raise StimulusError(f"{lib.where()}: capacitive_load_unit {cl}: want (number, unit)")
    try:
        out["capacitive_load_unit"] = (float(cl[0]), cl[1])
    except ValueError:
        raise StimulusError(f"{lib.where()}: capacitive_load_unit {cl}: {cl[0]!r} is not a number") from None
    return out


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit(text: str, base: str, what: str, where: str) -> float:
    m = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*([fpnumk]?)" + re.escape(base) + r"\s*", text, re.I)
    if not m or m.group(2).lower() not in _PREFIX:
        raise StimulusError(f"{where}: {what} {text!r}: want <number><prefix>{base}")
    pre = m.group(2)
    # the capital M of "1MW" would be mega; only the lower-case prefixes above are read
    if pre and pre != pre.lower():
        raise StimulusError(f"{where}: {what} {text!r}: prefix {pre!r} is not read")
    return float(m.group(1)) * _PREFIX[pre]


def units(path=None) -> dict:
    """The library's units in SI: {"time_s", "cap_f", "leakage_w", "voltage_v"}."""
    h = header(path)
    where = str(path if path is not None else kit_liberty_path())
    num, cu = h["capacitive_load_unit"]
    return {"time_s": _unit(h["time_unit"], "s", "time_unit", where),
            "cap_f": num * _unit("1" + cu, "f", "capacitive_load_unit", where),
            "leakage_w": _unit(h["leakage_power_unit"], "W", "leakage_power_unit", where),
            "voltage_v": _unit(h["voltage_unit"], "V", "voltage_unit", where)}


def thresholds(path=None) -> dict:
    """{"delay", "slew_lo", "slew_hi"} as fractions of the supply, from the header.  The independent
    decks use one delay threshold for input and output and one pair of slew thresholds for rising
    and falling edges, with no slew derate: rise and fall values that differ, an input threshold
    other than the output threshold, a slew_derate_from_library other than 1 and thresholds
    outside 0 < lower < upper < 100 % raise."""
    h = header(path)
    where = str(path if path is not None else kit_liberty_path())
    for a, b in (("input_threshold_pct_rise", "input_threshold_pct_fall"),
                 ("output_threshold_pct_rise", "output_threshold_pct_fall"),
                 ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
                 ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"),
                 ("input_threshold_pct_rise", "output_threshold_pct_rise")):
        if h[a] != h[b]:
            raise StimulusError(f"{where}: {a} = {h[a]:g} and {b} = {h[b]:g} differ; the independent "
                                f"decks measure with one set of thresholds")
    if h["slew_derate_from_library"] != 1.0:
        raise StimulusError(f"{where}: slew_derate_from_library = {h['slew_derate_from_library']:g}; the "
                            f"independent decks measure the slew with no derate (1)")
    d, lo, hi = (h["input_threshold_pct_rise"], h["slew_lower_threshold_pct_rise"],
                 h["slew_upper_threshold_pct_rise"])
    if not (0.0 < lo < hi < 100.0 and 0.0 < d < 100.0):
        raise StimulusError(f"{where}: thresholds delay {d:g} %, slew {lo:g}-{hi:g} %: want "
                            f"0 < lower < upper < 100 and 0 < delay < 100")
    return {"delay": d / 100.0, "slew_lo": lo / 100.0, "slew_hi": hi / 100.0}


# ---------------------------------------------------------------------------------------------
# cells

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class KitCell:
    short: str
    name: str
    inputs: list        # input pins in the file's order
    output: str
    function: str
    index_1: list       # of the cell's timing tables (every one holds the same)
    index_2: list
    directions: dict    # pin -> direction
    line: int


def _floats(g: LibGroup, name: str) -> list:
    a = g.cattr(name)
    if len(a) != 1:
        raise StimulusError(f"{g.where()}: {name} {a}: want one quoted list")
    try:
        xs = [float(x) for x in a[0].replace(",", " ").split()]
    except ValueError:
        raise StimulusError(f"{g.where()}: {name} ({a[0]!r}) is not a list of numbers") from None
    if not xs or not all(math.isfinite(x) for x in xs) or any(b <= a_ for a_, b in zip(xs, xs[1:])):
        raise StimulusError(f"{g.where()}: {name} ({a[0]!r}) is not an increasing list of numbers")
    return xs


def kit_cell(short: str, path=None) -> KitCell:
    """A cell of the kit's Liberty (or of the Liberty at path): its pins, the output's function
    and the index_1 / index_2 of its timing tables, which must be the same in every table."""
    lib = read_liberty(path) if path is not None else kit_library()
    name = spec.cell_name(short)
    found = lib.sub("cell", name)
    if not found:
        raise StimulusError(f"{lib.path}: no cell {name}")
    if len(found) > 1:
        raise StimulusError(f"{lib.path}: cell {name} is there {len(found)} times (lines "
                            f"{', '.join(str(g.line) for g in found)})")
    g = found[0]
    directions, inputs, outputs = {}, [], []
    for p in g.sub("pin"):
        if p.name in directions:
            raise StimulusError(f"{p.where()}: pin {p.name} given twice")
        d = p.attr("direction")
        directions[p.name] = d
        if d == "input":
            inputs.append(p)
        elif d == "output":
            outputs.append(p)
        else:
            raise StimulusError(f"{p.where()}: direction {d!r}: the independent path reads input and "
                                f"output pins only")
    if len(outputs) != 1:
        raise StimulusError(f"{g.where()}: {len(outputs)} output pins; want one")
    if not inputs:
        raise StimulusError(f"{g.where()}: no input pin")
    out = outputs[0]
    func = out.attr("function")
    in_names = [p.name for p in inputs]
    used = function_pins(func)
    if not used <= set(in_names):
        raise StimulusError(f"{out.where()}: function {func!r} names {sorted(used - set(in_names))}, "
                            f"which are not input pins of the cell")
    tables = [(t, tab) for t in out.sub("timing") for kind in TIMING_TABLES for tab in t.sub(kind)]
    if not tables:
        raise StimulusError(f"{out.where()}: no timing table ({', '.join(TIMING_TABLES)})")
    i1, i2 = _floats(tables[0][1], "index_1"), _floats(tables[0][1], "index_2")
    for _, tab in tables[1:]:
        if _floats(tab, "index_1") != i1 or _floats(tab, "index_2") != i2:
            raise StimulusError(f"{tab.where()}: index_1/index_2 differ from those of {tables[0][1].where()}")
    return KitCell(short, name, in_names, out.name, func, i1, i2, directions, g.line)


# ---------------------------------------------------------------------------------------------
# Liberty boolean functions

_FTOKEN = re.compile(r"\s*(?:(?P<id>[A-Za-z_][A-Za-z0-9_]*)|(?P<c>[01])(?![A-Za-z0-9_])|(?P<op>[!'&*|+^()]))")


def _ftokens(expr: str) -> list:
    if not isinstance(expr, str):
        raise StimulusError(f"function {expr!r} is not a string")
    toks, pos = [], 0
    while True:
        while pos < len(expr) and expr[pos].isspace():
            pos += 1
        if pos >= len(expr):
            break
        m = _FTOKEN.match(expr, pos)
        if not m:
            raise StimulusError(f"function {expr!r}: cannot read {expr[pos:]!r}")
        kind = m.lastgroup
        toks.append((kind, m.group(kind), m.start(kind)))
        pos = m.end()
    if not toks:
        raise StimulusError(f"function {expr!r} is empty")
    return toks


def parse_function(expr: str):
    """A Liberty function -> a tree: ("var", pin) | ("const", 0/1) | ("not", t) | (op, [t, ...])
    with op in "xor", "and", "or".  Precedence: inversion, XOR, AND, OR (left to right)."""
    toks = _ftokens(expr)
    n = len(toks)
    pos = 0

    def peek():
        return toks[pos] if pos < n else None

    def fail(what):
        t = peek()
        at = f"at {t[1]!r} (character {t[2]})" if t else "at its end"
        raise StimulusError(f"function {expr!r}: {what} {at}")

    def starts_operand(t):
        return t is not None and (t[0] in ("id", "c") or t[1] in ("(", "!"))

    def p_or():
        terms = [p_and()]
        while peek() is not None and peek()[1] in ("|", "+"):
            nonlocal_advance()
            terms.append(p_and())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def p_and():
        terms = [p_xor()]
        while True:
            t = peek()
            if t is not None and t[1] in ("&", "*"):
                nonlocal_advance()
                terms.append(p_xor())
            elif starts_operand(t):          # juxtaposition
                terms.append(p_xor())
            else:
                break
        return terms[0] if len(terms) == 1 else ("and", terms)

    def p_xor():
        terms = [p_unary()]
        while peek() is not None and peek()[1] == "^":
            nonlocal_advance()
            terms.append(p_unary())
        return terms[0] if len(terms) == 1 else ("xor", terms)

    def p_unary():
        t = peek()
        if t is not None and t[1] == "!":
            nonlocal_advance()
            v = ("not", p_unary())
        else:
            v = p_atom()
        while peek() is not None and peek()[1] == "'":
            nonlocal_advance()
            v = ("not", v)
        return v

    def p_atom():
        t = peek()
        if t is None:
            fail("an operand is missing")
        if t[0] == "id":
            nonlocal_advance()
            return ("var", t[1])
        if t[0] == "c":
            nonlocal_advance()
            return ("const", int(t[1]))
        if t[1] == "(":
            nonlocal_advance()
            v = p_or()
            if peek() is None or peek()[1] != ")":
                fail("')' is missing")
            nonlocal_advance()
            return v
        fail("an operand is missing")

    def nonlocal_advance():
        nonlocal pos
        pos += 1

    tree = p_or()
    if pos != n:
        fail("text is left over")
    return tree


def _pins_of(tree, acc: set) -> set:
    k = tree[0]
    if k == "var":
        acc.add(tree[1])
    elif k == "not":
        _pins_of(tree[1], acc)
    elif k in ("and", "or", "xor"):
        for t in tree[1]:
            _pins_of(t, acc)
    return acc


def function_pins(expr: str) -> set:
    return _pins_of(parse_function(expr), set())


def _eval(tree, values: dict, expr: str) -> int:
    k = tree[0]
    if k == "var":
        if tree[1] not in values:
            raise StimulusError(f"function {expr!r}: no value for pin {tree[1]!r}")
        return values[tree[1]]
    if k == "const":
        return tree[1]
    if k == "not":
        return 1 - _eval(tree[1], values, expr)
    xs = [_eval(t, values, expr) for t in tree[1]]
    if k == "and":
        return int(all(xs))
    if k == "or":
        return int(any(xs))
    if k == "xor":
        return sum(xs) % 2
    raise StimulusError(f"function {expr!r}: node {k!r}")


def _bits(values: dict) -> dict:
    out = {}
    for p, v in values.items():
        if isinstance(v, bool) or v not in (0, 1):
            raise StimulusError(f"pin {p} = {v!r}: want 0 or 1")
        out[p] = int(v)
    return out


def eval_function(expr: str, values: dict) -> int:
    """The value (0/1) of a Liberty function with the pins at values {pin: 0/1}."""
    return _eval(parse_function(expr), _bits(values), expr)


def truth_table(expr: str, inputs: list) -> dict:
    """{(bit of inputs[0], bit of inputs[1], ...): output}; the function may name inputs only."""
    tree = parse_function(expr)
    extra = _pins_of(tree, set()) - set(inputs)
    if extra:
        raise StimulusError(f"function {expr!r} names {sorted(extra)}, not among the inputs {list(inputs)}")
    return {bits: _eval(tree, dict(zip(inputs, bits)), expr)
            for bits in itertools.product((0, 1), repeat=len(inputs))}


# ---------------------------------------------------------------------------------------------
# states and arcs

def _check_inputs(inputs) -> list:
    inputs = list(inputs)
    if not inputs or len(set(inputs)) != len(inputs):
        raise StimulusError(f"inputs {inputs}: want distinct pin names")
    return inputs


def when_state(when: str, inputs) -> dict:
    """A `when` that is a conjunction of literals (pin, !pin, pin'; joined by & * or white space)
    -> {pin: 0/1} for the pins it names.  Anything else, a pin that is not an input, a pin named
    twice or a constant raises."""
    inputs = _check_inputs(inputs)
    tree = parse_function(when)
    terms = tree[1] if tree[0] == "and" else [tree]
    out: dict = {}
    for t in terms:
        neg = 0
        while t[0] == "not":
            neg ^= 1
            t = t[1]
        if t[0] != "var":
            raise StimulusError(f"when {when!r} is not a conjunction of pin literals")
        p = t[1]
        if p not in inputs:
            raise StimulusError(f"when {when!r} names {p!r}, not an input of {inputs}")
        if p in out:
            raise StimulusError(f"when {when!r} names {p!r} twice")
        out[p] = 1 - neg
    return out


def when_of(state: dict) -> str:
    """{pin: 0/1} -> "!A&B" in the state's own order (the form ucurve's Liberty writer uses)."""
    state = _bits(state)
    if not state:
        raise StimulusError("an empty state has no when")
    return "&".join(p if v else "!" + p for p, v in state.items())


def _sense(tree, expr: str, side: dict, pin: str) -> str | None:
    lo = _eval(tree, {**side, pin: 0}, expr)
    hi = _eval(tree, {**side, pin: 1}, expr)
    if lo == hi:
        return None
    return "positive_unate" if hi == 1 else "negative_unate"


def _tree_for(function: str, inputs: list, pin: str):
    tree = parse_function(function)
    extra = _pins_of(tree, set()) - set(inputs)
    if extra:
        raise StimulusError(f"function {function!r} names {sorted(extra)}, not among the inputs {inputs}")
    if pin not in inputs:
        raise StimulusError(f"pin {pin!r} is not an input of {inputs}")
    return tree


def sensitising_states(function: str, inputs, pin: str) -> list:
    """[(side {other input: 0/1}, timing_sense)] for every state of the other inputs in which pin
    changes the output, in the order of the other inputs' binary count."""
    inputs = _check_inputs(inputs)
    tree = _tree_for(function, inputs, pin)
    others = [q for q in inputs if q != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        s = _sense(tree, function, side, pin)
        if s is not None:
            out.append((side, s))
    return out


def arc_stimulus(function: str, inputs, pin: str, when: str | None = None) -> tuple:
    """(side {every other input: 0/1}, timing_sense) of the arc from pin.  With a `when`, the state
    it names, which must name every other input once and not the pin; without one, the single
    state in which the pin changes the output (none or several raise).  The pin must change the
    output in the state returned."""
    inputs = _check_inputs(inputs)
    tree = _tree_for(function, inputs, pin)
    others = [q for q in inputs if q != pin]
    if when is not None:
        st = when_state(when, inputs)
        if pin in st:
            raise StimulusError(f"when {when!r} of the arc from {pin} names the pin itself")
        missing = [q for q in others if q not in st]
        if missing:
            raise StimulusError(f"when {when!r} of the arc from {pin} leaves {missing} unnamed")
        side = {q: st[q] for q in others}
        s = _sense(tree, function, side, pin)
        if s is None:
            raise StimulusError(f"{pin} does not change {function!r} when {when!r}")
        return side, s
    states = sensitising_states(function, inputs, pin)
    if len(states) != 1:
        raise StimulusError(f"the arc from {pin} of {function!r} has no when, but {len(states)} side states "
                            f"sensitise it ({', '.join(when_of(s) for s, _ in states) or 'none'}); "
                            f"an arc without when must have exactly one")
    side, s = states[0]
    if _sense(tree, function, side, pin) is None:      # the state returned must sensitise the pin
        raise StimulusError(f"{pin} does not change {function!r} in {side}")
    return side, s


def leakage_states(inputs) -> list:
    """Every input state {pin: 0/1} (binary count, the first input most significant)."""
    inputs = _check_inputs(inputs)
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def leakage_state(when: str, inputs) -> dict:
    """The input state of a leakage_power `when`: it must name every input once."""
    inputs = _check_inputs(inputs)
    st = when_state(when, inputs)
    missing = [q for q in inputs if q not in st]
    if missing:
        raise StimulusError(f"leakage_power when {when!r} leaves inputs {missing} unnamed")
    return {q: st[q] for q in inputs}
