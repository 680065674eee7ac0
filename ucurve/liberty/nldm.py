"""NLDM table lookup and a path sum, computed the way OpenSTA computes them.

Table lookup (OpenSTA liberty/TableModel.cc, Table2::findValue and TableAxis::findAxisIndex):
on each axis the interval used is the one holding the point; below the first index the first
interval is used and at or beyond the last index the last interval is used, so outside the grid the
value is extrapolated linearly from the nearest two index points of each axis.  The four corner
values of that cell are combined bilinearly (the cross term included, also when extrapolating).
An axis with a single point is constant along that axis.  OpenSTA does this arithmetic in single
precision; this module uses double precision (the two differ by about 1e-7 relative).

Path sum: a stage's delay is cell_rise or cell_fall and its output slew rise_transition or
fall_transition, chosen by the stage's output edge, looked up at (input slew, load).  The output
edge follows the input edge for positive_unate and is the opposite edge for negative_unate.
OpenSTA keeps one rise and one fall slew per pin, the largest over the arcs into it: with OpenSTA
3.1.0, report_checks gave an xor2_1 output the slew of a B->X arc while B was held by
set_case_analysis, and of the A->X arc whose `when` was false (tests/liberty/test_write.py runs this).
path_delay takes the other arcs of a stage (`merged`) to do the same; with none given it is plain
path propagation.  There is no interconnect: a stage's output slew is the next stage's input
slew.  As OpenSTA does (GateTableModel::gateDelay), a negative looked-up slew is clipped to 0;
delays are not clipped.
"""
from __future__ import annotations

import math
from collections.abc import Mapping, Sequence

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGES = ("rise", "fall")
SENSES = ("positive_unate", "negative_unate")


def _finite(x, what: str) -> float:
    if isinstance(x, (str, bytes, bool)):
        raise ValueError(f"{what}: {x!r} is not a number")
    try:
        v = float(x)
    except (TypeError, ValueError) as e:
        raise ValueError(f"{what}: {x!r} is not a number") from e
    if math.isnan(v) or math.isinf(v):
        raise ValueError(f"{what}: {x!r} is not a finite number")
    return v


def check_axis(index, name: str) -> list[float]:
    if isinstance(index, (str, bytes)) or not isinstance(index, Sequence):
        raise ValueError(f"{name}: expected a list of numbers, got {type(index).__name__}")
    if len(index) == 0:
        raise ValueError(f"{name} is empty")
    vals = [_finite(x, f"{name}[{k}]") for k, x in enumerate(index)]
    for k in range(1, len(vals)):
        if not vals[k] > vals[k - 1]:
            raise ValueError(f"{name} is not increasing at position {k}: {vals[k - 1]!r} then {vals[k]!r}")
    return vals


def check_table(index_1, index_2, values) -> tuple[list[float], list[float], list[list[float]]]:
    """Validate a 2-D table: increasing finite indices, len(index_1) rows of len(index_2) finite values."""
    i1 = check_axis(index_1, "index_1")
    i2 = check_axis(index_2, "index_2")
    if isinstance(values, (str, bytes)) or not isinstance(values, Sequence):
        raise ValueError(f"values: expected rows of numbers, got {type(values).__name__}")
    if len(values) != len(i1):
        raise ValueError(f"values has {len(values)} rows, index_1 has {len(i1)} points")
    rows = []
    for r, row in enumerate(values):
        if isinstance(row, (str, bytes)) or not isinstance(row, Sequence):
            raise ValueError(f"values row {r}: expected a list of numbers, got {type(row).__name__}")
        if len(row) != len(i2):
            raise ValueError(f"values row {r} has {len(row)} entries, index_2 has {len(i2)} points (ragged table)")
        rows.append([_finite(x, f"values[{r}][{c}]") for c, x in enumerate(row)])
    return i1, i2, rows


def axis_interval(axis: Sequence[float], x: float) -> int:
    """Lower index of the interval OpenSTA uses for x (TableAxis::findAxisIndex)."""
    n = len(axis)
    if n <= 1 or x <= axis[0]:
        return 0
    if x >= axis[n - 1]:
        return n - 2
    lo, hi = 0, n - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if x >= axis[mid]:
            lo = mid
        else:
            hi = mid
    return lo


def interp(index_1, index_2, values, x1, x2) -> float:
    """Value of the table at (x1 on index_1, x2 on index_2); values[i][j] is at index_1[i], index_2[j]."""
    i1, i2, v = check_table(index_1, index_2, values)
    x1 = _finite(x1, "x1")
    x2 = _finite(x2, "x2")
    a = axis_interval(i1, x1)
    b = axis_interval(i2, x2)
    if len(i1) == 1 and len(i2) == 1:
        return v[0][0]
    if len(i1) == 1:
        d2 = (x2 - i2[b]) / (i2[b + 1] - i2[b])
        return (1 - d2) * v[0][b] + d2 * v[0][b + 1]
    if len(i2) == 1:
        d1 = (x1 - i1[a]) / (i1[a + 1] - i1[a])
        return (1 - d1) * v[a][0] + d1 * v[a + 1][0]
    d1 = (x1 - i1[a]) / (i1[a + 1] - i1[a])
    d2 = (x2 - i2[b]) / (i2[b + 1] - i2[b])
    return ((1 - d1) * (1 - d2) * v[a][b]
            + d1 * (1 - d2) * v[a + 1][b]
            + d1 * d2 * v[a + 1][b + 1]
            + (1 - d1) * d2 * v[a][b + 1])


def _edge(edge: str) -> str:
    if edge not in EDGES:
        raise ValueError(f"edge {edge!r}: expected 'rise' or 'fall'")
    return edge


def out_edge(in_edge: str, timing_sense: str) -> str:
    _edge(in_edge)
    if timing_sense == "positive_unate":
        return in_edge
    if timing_sense == "negative_unate":
        return "fall" if in_edge == "rise" else "rise"
    raise ValueError(f"timing_sense {timing_sense!r}: a path stage must be positive_unate or negative_unate")


def pin_cap(pins: Mapping, pin: str, edge: str) -> float:
    """Input capacitance of `pin` for an edge arriving at it: rise_capacitance or fall_capacitance."""
    key = f"{_edge(edge)}_capacitance"
    if pin not in pins:
        raise KeyError(f"pin {pin!r} not in pins ({', '.join(sorted(pins))})")
    if key not in pins[pin]:
        raise KeyError(f"pin {pin!r} has no {key}")
    c = _finite(pins[pin][key], f"{pin}.{key}")
    if c < 0:
        raise ValueError(f"{pin}.{key} = {c} is negative")
    return c


def _edge_values(v, what: str) -> dict[str, float]:
    """A number for both edges, or {'rise': x, 'fall': x}; finite and not negative."""
    if isinstance(v, Mapping):
        missing = [e for e in EDGES if e not in v]
        if missing:
            raise ValueError(f"{what} has no {missing[0]!r} entry")
        out = {e: _finite(v[e], f"{what} {e}") for e in EDGES}
    else:
        x = _finite(v, what)
        out = {e: x for e in EDGES}
    for e, x in out.items():
        if x < 0:
            raise ValueError(f"{what} {e} = {x} is negative")
    return out


def _lookup(arc: Mapping, table: str, x1: float, x2: float, k: int) -> float:
    if not isinstance(arc, Mapping):
        raise ValueError(f"stage {k}: arc tables must be a mapping, got {type(arc).__name__}")
    for key in ("index_1", "index_2", table):
        if key not in arc:
            raise ValueError(f"stage {k}: arc tables have no {key}")
    try:
        return interp(arc["index_1"], arc["index_2"], arc[table], x1, x2)
    except ValueError as e:
        raise ValueError(f"stage {k} {table}: {e}") from e


def _in_edge(out: str, timing_sense: str) -> str:
    """The input edge that gives output edge `out` through a unate arc."""
    return out_edge(out, timing_sense)      # the map is its own inverse


def path_delay(stages, input_slew, input_edge: str) -> tuple[float, list[tuple[float, float, str]]]:
    """Sum of stage delays along a path, with slews propagated as OpenSTA propagates them.

    stages: sequence of (arc, timing_sense, load) or (arc, timing_sense, load, merged).
      arc: cell_rise, cell_fall, rise_transition, fall_transition with index_1 (input transition)
        and index_2 (output load), e.g. libwrite.arc_tables();
      load: a number, or {'rise': c, 'fall': c} taken by the output edge (for a next stage, its
        input pin capacitance for the edge that arrives at it, see pin_cap); both edges are needed;
      merged: the other timing arcs into the same output pin, as (arc, timing_sense, pin_slew);
        pin_slew None for an arc from the path's own input pin, else the slew at that other pin
        (a number, or {'rise': s, 'fall': s}).
    input_slew: the slew at the first input, a number (both edges) or {'rise': s, 'fall': s}.

    OpenSTA keeps one rise and one fall slew per pin: the largest over the arcs into it and the
    input edges that give that output edge, each arc's slew clipped to 0 first.  This function does the same with the arcs it is given: each stage's output slews
    are the largest over the path arc and `merged`, and the next stage looks up its delay at the
    slew of the edge that reaches it.  With no `merged` arcs every output edge has a single source
    and the result is the plain path propagation.
    Returns (total delay, [(delay, output slew, output edge) per stage]).
    """
    if len(stages) == 0:
        raise ValueError("path has no stages")
    slews = _edge_values(input_slew, "input slew")
    edge = _edge(input_edge)
    total = 0.0
    out = []
    for k, stage in enumerate(stages):
        if len(stage) not in (3, 4):
            raise ValueError(f"stage {k}: expected (arc, timing_sense, load[, merged]), got {len(stage)} items")
        arc, sense, load = stage[:3]
        merged = list(stage[3]) if len(stage) == 4 else []
        loads = _edge_values(load, f"stage {k} load")
        sources = [(arc, sense, None)]
        for m, item in enumerate(merged):
            if len(item) != 3:
                raise ValueError(f"stage {k} merged arc {m}: expected (arc, timing_sense, pin_slew)")
            sources.append(item)
        side = [None if ps is None else _edge_values(ps, f"stage {k} merged arc {m} pin slew")
                for m, (_, _, ps) in enumerate(sources)]
        e_out = out_edge(edge, sense)
        delay = _lookup(arc, f"cell_{e_out}", slews[edge], loads[e_out], k)
        new = {}
        for e in EDGES:
            vals = []
            for (a, s, _), ps in zip(sources, side):
                ie = _in_edge(e, s)
                x = slews[ie] if ps is None else ps[ie]
                vals.append(max(_lookup(a, f"{e}_transition", x, loads[e], k), 0.0))
            new[e] = max(vals)
        slews, edge = new, e_out
        total += delay
        out.append((delay, slews[edge], edge))
    return total, out


def worst_edge(stages, input_slew: float) -> tuple[str, float, list[tuple[float, float, str]]]:
    """The input edge (rise or fall) whose path delay is the larger, as (edge, total, stages).

    On equal totals 'rise' is returned."""
    r_total, r_stages = path_delay(stages, input_slew, "rise")
    f_total, f_stages = path_delay(stages, input_slew, "fall")
    if f_total > r_total:
        return "fall", f_total, f_stages
    return "rise", r_total, r_stages
