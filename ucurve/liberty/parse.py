"""A small Liberty reader: groups, simple and complex attributes.

Used to read the kit's Liberty (header units, thresholds and index points at run time,
its tables only for the kit-median comparison) and to read back what ucurve writes.
Anything it cannot parse raises LibertyParseError with the file and line.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyParseError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    name: str
    attrs: dict = field(default_factory=dict)        # simple: name -> str (last wins)
    complex: dict = field(default_factory=dict)      # complex: name -> list of arg lists
    groups: list = field(default_factory=list)
    line: int = 0

    def sub(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.sub(kind, name)
        if len(found) != 1:
            raise LibertyParseError(f"expected one {kind}({name or ''}) in {self.kind}({self.name}), found {len(found)}")
        return found[0]

    def attr(self, key: str, default=None):
        v = self.attrs.get(key, default)
        if isinstance(v, str):
            v = v.strip().strip('"')
        return v

    def floats(self, key: str) -> list[float]:
        """A complex attribute such as index_1("a, b") as floats."""
        if key not in self.complex:
            raise LibertyParseError(f"{self.kind}({self.name}) has no {key}")
        out = []
        for arg in self.complex[key][-1]:
            out.extend(float(x) for x in arg.replace('"', "").split(",") if x.strip())
        return out

    def table(self) -> list[list[float]]:
        """values("r0", "r1", ...) as rows of floats."""
        if "values" not in self.complex:
            raise LibertyParseError(f"{self.kind}({self.name}) at line {self.line} has no values")
        rows = []
        for arg in self.complex["values"][-1]:
            rows.append([float(x) for x in arg.replace('"', "").split(",") if x.strip()])
        return rows


_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


def _tokens(text: str, src: str):
    pos, line = 0, 1
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m:
            if text[pos:].strip() == "":
                return
            raise LibertyParseError(f"{src}:{line}: cannot read {text[pos:pos+30]!r}")
        seg = text[pos:m.end()]
        start_line = line + text.count("\n", pos, m.start(m.lastindex))
        line += seg.count("\n")
        pos = m.end()
        if m.group(1) or m.group(3):
            continue
        tok = m.group(2) or m.group(4) or m.group(5)
        yield tok, start_line


def parse(text: str, src: str = "<liberty>") -> Group:
    toks = list(_tokens(text, src))
    i = 0

    def expect(t):
        nonlocal i
        if i >= len(toks) or toks[i][0] != t:
            got = toks[i] if i < len(toks) else ("end of file", -1)
            raise LibertyParseError(f"{src}:{got[1]}: expected {t!r}, got {got[0]!r}")
        i += 1

    def parse_body(g: Group):
        nonlocal i
        while True:
            if i >= len(toks):
                raise LibertyParseError(f"{src}: group {g.kind}({g.name}) from line {g.line} is not closed")
            tok, ln = toks[i]
            if tok == "}":
                i += 1
                return
            if tok in "{}();:,":
                raise LibertyParseError(f"{src}:{ln}: unexpected {tok!r}")
            i += 1
            if i < len(toks) and toks[i][0] == ":":
                i += 1
                vals = []
                while i < len(toks) and toks[i][0] not in (";", "}"):
                    # a simple attribute ends at ';' or, leniently, at the end of its line
                    if vals and toks[i][1] != ln:
                        break
                    vals.append(toks[i][0])
                    i += 1
                if not vals:
                    raise LibertyParseError(f"{src}:{ln}: attribute {tok} has no value")
                if i < len(toks) and toks[i][0] == ";":
                    i += 1
                g.attrs[tok] = " ".join(vals)
            elif i < len(toks) and toks[i][0] == "(":
                i += 1
                args, cur = [], []
                while True:
                    if i >= len(toks):
                        raise LibertyParseError(f"{src}:{ln}: unclosed ( after {tok}")
                    t = toks[i][0]
                    i += 1
                    if t == ")":
                        if cur:
                            args.append(" ".join(cur))
                        break
                    if t == ",":
                        args.append(" ".join(cur))
                        cur = []
                    else:
                        cur.append(t)
                if i < len(toks) and toks[i][0] == "{":
                    i += 1
                    name = args[0].strip('"') if args else ""
                    sub = Group(tok, name, line=ln)
                    parse_body(sub)
                    g.groups.append(sub)
                else:
                    if i < len(toks) and toks[i][0] == ";":
                        i += 1
                    g.complex.setdefault(tok, []).append(args)
            else:
                got = toks[i] if i < len(toks) else ("end of file", ln)
                raise LibertyParseError(f"{src}:{got[1]}: cannot read statement {tok!r} {got[0]!r}")

    if not toks:
        raise LibertyParseError(f"{src}: empty")
    tok, ln = toks[0]
    if tok != "library":
        raise LibertyParseError(f"{src}:{ln}: expected library, got {tok!r}")
    i = 1
    expect("(")
    name = toks[i][0].strip('"')
    i += 1
    expect(")")
    expect("{")
    lib = Group("library", name, line=ln)
    parse_body(lib)
    if i != len(toks):
        raise LibertyParseError(f"{src}:{toks[i][1]}: text after the library group")
    return lib


def read(path) -> Group:
    p = Path(path)
    if not p.is_file():
        raise LibertyParseError(f"{p}: no such Liberty file")
    return parse(p.read_text(), str(p))
