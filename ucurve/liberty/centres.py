"""Table cells and their centres: how a written table holds between its index points.

A timing table is used between its points: OpenSTA interpolates bilinearly (ucurve.liberty.nldm).
A table cell is the rectangle between two neighbouring index values of each axis whose interval is
an interval of the full index (the sign-off index of the cell, with the points the refinement
added): a sampled table (spec.toml [ci_sample] index_positions) has gaps between positions that are
not neighbours in the full index, and those gaps are not cells.  The centre of a cell is the
midpoint of both intervals; there bilinear interpolation is the mean of the four corners, and its
error against a simulation at the centre is judged with the unseen-point limit (ucurve.gates:
5 % of the simulated value or 2 ps, whichever is larger).

The refinement (ucurve.sim.charz.refine_centres) halves a cell whose centre misses: it adds the
slew or the load at the midpoint of one of the cell's two intervals, the axis whose edge midpoints
(the two points the new index value puts on the cell's edges) interpolate worse.  These functions
are the pure parts of that decision and of the check that judges the written tables.
"""
from __future__ import annotations

import math
from collections.abc import Sequence

from .. import gates, spec
from .nldm import TABLES, check_axis, check_table


class CentreError(ValueError):
    pass


def cells(index: Sequence[float], full: Sequence[float]) -> list[int]:
    """The positions k of `index` whose interval (index[k], index[k+1]) is a table cell: no value
    of the full index lies strictly inside it.  Every value of `index` must be one of `full`."""
    ix = check_axis(index, "index")
    fu = check_axis(full, "full index")
    fs = set(fu)
    off = [x for x in ix if x not in fs]
    if off:
        raise CentreError(f"index values {off} are not points of the full index")
    return [k for k in range(len(ix) - 1) if not any(ix[k] < x < ix[k + 1] for x in fu)]


def centre(index_1: Sequence[float], index_2: Sequence[float], i: int, j: int) -> tuple[float, float]:
    """The centre (slew, load) of table cell (i, j)."""
    return (index_1[i] + index_1[i + 1]) / 2.0, (index_2[j] + index_2[j + 1]) / 2.0


def bilinear_centre(values: Sequence[Sequence[float]], i: int, j: int) -> float:
    """A table's bilinear value at the centre of cell (i, j): the mean of its four corners."""
    return (values[i][j] + values[i + 1][j] + values[i][j + 1] + values[i + 1][j + 1]) / 4.0


def ratio(model: float, ref: float, bounds: dict | None = None) -> float:
    """|model - ref| over the unseen-point limit of ref (1 is the limit)."""
    bounds = bounds or spec.load()["bounds"]
    for x, what in ((model, "model"), (ref, "ref")):
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise CentreError(f"{what} = {x!r} is not a finite number")
    return abs(model - ref) / gates.unseen_limit(ref, bounds)


def cell_ratio(arc_tables: dict, i: int, j: int, sim: dict, bounds: dict | None = None) -> tuple[float, str]:
    """The worst ratio over the four entry types at the centre of cell (i, j) of one arc, and the
    entry where it lies: arc_tables {entry: values}, sim {entry: simulated value at the centre}."""
    worst, where = -1.0, ""
    for e in TABLES:
        if e not in arc_tables or e not in sim:
            raise CentreError(f"cell ({i}, {j}): no {e}")
        r = ratio(bilinear_centre(arc_tables[e], i, j), sim[e], bounds)
        if r > worst:
            worst, where = r, e
    return worst, where


def edge_ratio(values: Sequence[Sequence[float]], i: int, j: int, axis: int, sims: tuple[float, float],
               bounds: dict | None = None) -> float:
    """How the table interpolates along one axis of cell (i, j): the worse of the two edge midpoints
    of that axis (axis 1: the slew midpoint at load index j and j + 1; axis 2: the load midpoint at
    slew index i and i + 1), sims the two simulated values in that order."""
    if axis == 1:
        lin = ((values[i][j] + values[i + 1][j]) / 2.0, (values[i][j + 1] + values[i + 1][j + 1]) / 2.0)
    elif axis == 2:
        lin = ((values[i][j] + values[i][j + 1]) / 2.0, (values[i + 1][j] + values[i + 1][j + 1]) / 2.0)
    else:
        raise CentreError(f"axis {axis}: want 1 (slew) or 2 (load)")
    return max(ratio(m, r, bounds) for m, r in zip(lin, sims))


def split_axis(slew_edge: float, load_edge: float, slew_open: bool = True, load_open: bool = True) -> int | None:
    """The axis to halve: the one whose edge midpoints interpolate worse (the larger edge ratio),
    the slew on a tie; an axis that may take no more points (not open) is not chosen; None when
    neither may."""
    for x in (slew_edge, load_edge):
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) or x < 0:
            raise CentreError(f"edge ratio {x!r} is not a finite number >= 0")
    if slew_open and (not load_open or slew_edge >= load_edge):
        return 1
    if load_open:
        return 2
    return None


def table_rows(index_1, index_2, tables: dict, points: list[dict], label: str) -> list[dict]:
    """Rows of the centre check (ucurve.gates.unseen_verdict) of one timing group: each point
    {slew, load, values: {entry: independent value}} against the table interpolated there; the
    group of a row is '<label> <entry>'.  A garbled table raises."""
    from .nldm import interp
    out = []
    for e in TABLES:
        if e not in tables:
            raise CentreError(f"{label}: no {e} table")
        check_table(index_1, index_2, tables[e])
    for p in points:
        for e in TABLES:
            out.append({"group": f"{label} {e}",
                        "name": f"{label} {e} at slew {p['slew']:.4g} ns load {p['load']:.4g} pF",
                        "ref": p["values"][e], "model": interp(index_1, index_2, tables[e], p["slew"], p["load"])})
    return out
