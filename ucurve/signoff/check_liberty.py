"""The checks of each corner's written Liberty against the independent path (indep_runs):
  arc_attributes  each corner's timing groups and timing_sense against the kit's function, read by
                  the independent path (checks.stimulus)
  unseen_liberty  each corner's written Liberty, interpolated at the fixed unseen slew/load points of
                  tests/cases/unseen_liberty_points.json, against checks.indep_arcs at the same points
                  and shift: worst error over its limit per timing group and entry type
  leakage_power   each written leakage_power against checks.indep_leak's energy balance
  capacitance     each written rise/fall_capacitance against checks.indep_cap
A cell that could not be measured or judged fails the check in a group of its own.
"""
from __future__ import annotations

from pathlib import Path

from .. import spec
from ..liberty import write as libwrite, nldm
from .. import gates
from .common import TABLES, SignoffError, with_cell_errors
from .indep_runs import centre_points, centre_scope, stim, timing_groups


def arc_label(short: str, pin: str, when: str) -> str:
    return f"{short} {pin}{('[' + when + ']') if when else ''}"


def _missing_cells(char_cells, meas: dict, what: str) -> dict:
    """Groups that fail for each cell of the characterisation without an independent result."""
    out = {}
    for name in char_cells:
        short = spec.short_name(name)
        m = meas.get(name)
        if m is None:
            out[f"{short} ({what})"] = {"ok": False, "n": 0, "error": "no independent measurement of the cell"}
        elif "error" in m:
            out[f"{short} ({what})"] = {"ok": False, "n": 0, "error": m["error"]}
    return out


def _measured(char_cells, meas: dict):
    """(name, short name, measurement) of each characterised cell that the independent path
    measured; the others are the failing groups of _missing_cells."""
    for name in char_cells:
        m = meas.get(name)
        if m is not None and "error" not in m:
            yield name, spec.short_name(name), m


def unseen_liberty_rows(char: dict, lib, meas: dict) -> tuple[list, dict]:
    """Rows of the unseen-point check: the Liberty under test interpolated at each measured point
    of each of its timing groups; and the failing groups of cells with no measurement."""
    rows, errors = [], _missing_cells(char["cells"], meas, "unseen points")
    for name, short, m in _measured(char["cells"], meas):
        try:
            written = {(g["pin"], g["when"]) for g in timing_groups(lib, name)}
            measured = {(it["pin"], it["when"]) for it in m["result"]}
            if written != measured:
                raise SignoffError(f"timing groups written {sorted(written)}, measured {sorted(measured)}")
            for it in m["result"]:
                t = libwrite.arc_tables(lib, name, it["pin"], it["when"])
                for tab in TABLES:
                    model = nldm.interp(t["index_1"], t["index_2"], t[tab], it["slew"], it["load"])
                    key = f"{arc_label(short, it['pin'], it['when'])} {tab}"
                    rows.append({"group": key, "name": f"{key} at slew {it['slew']:.4g} ns load {it['load']:.4g} pF",
                                 "ref": it["values"][tab], "model": model})
        except Exception as e:
            errors[f"{short} (unseen points)"] = {"ok": False, "n": 0, "error": f"{type(e).__name__}: {e}"}
    return rows, errors


def check_unseen_liberty(run_dir: Path, tag: str, char: dict, lib, meas: dict) -> dict:
    rows, errors = unseen_liberty_rows(char, lib, meas)
    v = gates.unseen_verdict(rows) if rows else {"ok": False, "why": "no rows", "groups": {}}
    return with_cell_errors({"check": f"unseen_liberty_{tag}", **v}, errors)


def centre_rows(char: dict, lib, meas: dict) -> tuple[list, dict, dict, dict]:
    """Rows of the centre check (liberty.centres.table_rows): every timing group of the Liberty
    under test interpolated at the centres of its written table cells (indep_runs.centre_points,
    "after") against checks.indep_arcs there; the failing groups of cells with no measurement; and
    the figure before the refinement, as a score that gates nothing: the worst ratio per timing
    group and entry of the sign-off index's own table (the written table at the sign-off index's
    points, without the values the refinement added) at that index's cell centres ("before"); and
    the worst ratio of each table cell before and after (centre_boxes)."""
    from ..liberty import centres as cen
    rows, errors = [], _missing_cells(char["cells"], meas, "cell centres")
    before = {}
    boxes: dict = {}

    def box_worst(short, when, rs, bx):
        d = boxes.setdefault(short, {"before": {}, "after": {}})[when]
        for k, r in enumerate(rs):
            b = bx[k // len(TABLES)]
            x = cen.ratio(r["model"], r["ref"])
            d[b] = max(d.get(b, 0.0), x)
    scope = centre_scope(char)
    for name, short, m in _measured(char["cells"], meas):
        try:
            written = {(g["pin"], g["when"]) for g in timing_groups(lib, name)}
            measured = {(it["pin"], it["when"]) for it in m["result"]}
            if written != measured:
                raise SignoffError(f"timing groups written {sorted(written)}, measured {sorted(measured)}")
            by_group: dict = {}
            for it in m["result"]:
                by_group.setdefault((it["pin"], it["when"]), {})[(it["slew"], it["load"])] = it["values"]
            for (pin, when), got in sorted(by_group.items()):
                t = libwrite.arc_tables(lib, name, pin, when)
                cp = centre_points(short, char["cells"][name], t["index_1"], t["index_2"], scope)
                label = arc_label(short, pin, when)
                need = [(sl, ld) for sl, ld, _ in cp["after"] + cp["before"]]
                lost = [q for q in need if q not in got]
                if lost:
                    raise SignoffError(f"{label}: no independent value at {len(lost)} centres, first {lost[0]}")
                pts = [{"slew": sl, "load": ld, "values": got[(sl, ld)]} for sl, ld, _ in cp["after"]]
                new = cen.table_rows(t["index_1"], t["index_2"], {e: t[e] for e in TABLES}, pts, label)
                for k, r in enumerate(new):
                    r["name"] = f"{r['group']} at the centre of {cp['after'][k // len(TABLES)][2]}"
                rows += new
                box_worst(short, "after", new, cp["after_box"])
                # the sign-off index's own table: the written rows and columns at its points
                b1 = [x for x in cp["held_1"] if x is not None]
                b2 = [x for x in cp["held_2"] if x is not None]
                sub = {e: [[t[e][t["index_1"].index(x1)][t["index_2"].index(x2)] for x2 in b2] for x1 in b1] for e in TABLES}
                bp = [{"slew": sl, "load": ld, "values": got[(sl, ld)]} for sl, ld, _ in cp["before"]]
                brows = cen.table_rows(b1, b2, sub, bp, label)
                for k, r in enumerate(brows):
                    r["name"] = f"{r['group']} at the centre of {cp['before'][k // len(TABLES)][2]}"
                box_worst(short, "before", brows, cp["before_box"])
                v = gates.unseen_verdict(brows)
                for gname, gv in v["groups"].items():
                    before[gname] = {"worst_ratio": gv["worst_ratio"], "worst_rel": gv["worst_rel"],
                                     "worst_row": gv["worst_row"], "n": gv["n"]}
        except Exception as e:
            errors[f"{short} (cell centres)"] = {"ok": False, "n": 0, "error": f"{type(e).__name__}: {e}"}
    return rows, errors, before, boxes


def centre_boxes(char: dict, lib, meas: dict) -> dict:
    """{cell short name: {"before": {(slew lo, hi, load lo, hi): worst ratio}, "after": {...}}}: the
    worst error over the limit, over every timing group and entry, at the centre of each table cell
    before and after the refinement (centre_rows), for the pictures.  A cell that could not be
    judged is absent."""
    return centre_rows(char, lib, meas)[3]


def check_centre_liberty(tag: str, char: dict, lib, meas: dict) -> dict:
    """centre_liberty_<tag>: the written tables at the centres of their cells against the
    independent path, the unseen-point limit; "before" beside it (a score: centre_rows)."""
    rows, errors, before, _ = centre_rows(char, lib, meas)
    v = gates.unseen_verdict(rows) if rows else {"ok": False, "why": "no rows", "groups": {}}
    return with_cell_errors({"check": f"centre_liberty_{tag}", **v, "before": before,
                             "scope": "every cell" if centre_scope(char) is None else sorted(centre_scope(char))},
                            errors)


def check_arc_attributes(tag: str, char: dict, lib) -> dict:
    """The written timing groups of each cell against the kit's function, by the independent
    path's own reading (checks.stimulus): one group per sensitising side-input state of each pin
    (one without `when` where a pin has one state, else one per state with its `when`), and each
    group's timing_sense as the function gives it in its state."""
    stimulus, _ = stim()
    groups = {}
    for name in char["cells"]:
        short = spec.short_name(name)
        try:
            kc = stimulus.kit_cell(short)
            written = timing_groups(lib, name)
            # keyed by (pin, state): the state parsed from `when`, so that the order of its literals
            # does not matter; () for a group without `when`
            want, label = {}, {}
            for pin in kc.inputs:
                sens = stimulus.sensitising_states(kc.function, kc.inputs, pin)
                for side, sense in sens:
                    k = (pin, tuple(sorted(side.items())) if len(sens) > 1 else ())
                    want[k] = sense
                    label[k] = arc_label(short, pin, stimulus.when_of(side) if len(sens) > 1 else "")
            got = {}
            for g in written:
                st = stimulus.when_state(g["when"], kc.inputs) if g["when"] else {}
                k = (g["pin"], tuple(sorted(st.items())))
                label.setdefault(k, arc_label(short, g["pin"], g["when"]))
                if k in got:
                    groups[f"{label[k]} timing group"] = {"ok": False, "written": "twice", "derived": "once"}
                got[k] = g["timing_sense"]
            for k in sorted(set(want) | set(got)):
                lab = label[k]
                if k not in got:
                    groups[f"{lab} timing group"] = {"ok": False, "written": "absent", "derived": want[k]}
                elif k not in want:
                    groups[f"{lab} timing group"] = {"ok": False, "written": got[k], "derived": "no such arc"}
                else:
                    groups[f"{lab} timing_sense"] = {"ok": got[k] == want[k], "written": got[k], "derived": want[k]}
        except Exception as e:
            groups[f"{short} (arc attributes)"] = {"ok": False, "error": f"{type(e).__name__}: {e}"}
    errors = {g: v for g, v in groups.items() if "error" in v}
    out = {"check": f"arc_attributes_{tag}", "ok": bool(groups) and all(v["ok"] for v in groups.values()),
           "why": "" if groups else "no cells", "groups": groups}
    if errors:
        out["not_judged"] = {g: v["error"] for g, v in errors.items()}
    return out


def leak_cap_rows(char: dict, lib, meas: dict) -> tuple[list, list, dict]:
    """Rows of the leakage_power and capacitance checks: every written leakage_power state and pin
    capacitance against the independent path; a state or pin on one side only fails its cell."""
    rows_l, rows_c = [], []
    errors = _missing_cells(char["cells"], meas, "leakage_power and capacitance")
    for name, short, m in _measured(char["cells"], meas):
        try:
            stimulus, _ = stim()
            cg = lib.one("cell", name)
            inputs = [p.name for p in cg.sub("pin") if p.attr("direction") == "input"]
            # states compared parsed (the order of a when's literals does not matter)
            state = lambda w: tuple(sorted(stimulus.leakage_state(w, inputs).items()))
            written = {}
            for g in cg.sub("leakage_power"):
                w = "".join((g.attr("when") or "").split())
                if state(w) in written:
                    raise SignoffError(f"leakage_power when {w!r} written twice")
                written[state(w)] = (w, float(g.attr("value")))
            got = {state(st["when"]): st["value"] for st in m["result"]["leakage"]}
            if set(written) != set(got):
                raise SignoffError(f"leakage_power states written {sorted(w for w, _ in written.values())}, "
                                   f"measured {sorted(st['when'] for st in m['result']['leakage'])}")
            for k, ref in got.items():
                w = written[k][0]
                rows_l.append({"group": f"{short} leakage_power {w}", "name": f"{short} leakage_power {w}",
                               "ref": ref, "model": written[k][1]})
            pins = m["result"]["pins"]
            if set(inputs) != set(pins):
                raise SignoffError(f"input pins written {sorted(inputs)}, measured {sorted(pins)}")
            for p in inputs:
                pg = cg.one("pin", p)
                for k in ("rise_capacitance", "fall_capacitance"):
                    v = pg.attr(k)
                    if v is None:
                        raise SignoffError(f"pin {p} has no {k}")
                    rows_c.append({"group": f"{short} {p} {k}", "name": f"{short} {p} {k}",
                                   "ref": pins[p][k], "model": float(v)})
        except Exception as e:
            errors[f"{short} (leakage_power and capacitance)"] = {"ok": False, "n": 0, "error": f"{type(e).__name__}: {e}"}
    return rows_l, rows_c, errors


def check_leak_cap(tag: str, char: dict, lib, meas: dict) -> tuple[dict, dict]:
    rel = spec.load()["bounds"]["indep_dc_rel"]
    rows_l, rows_c, errors = leak_cap_rows(char, lib, meas)
    out = []
    for what, rows in (("leakage_power", rows_l), ("capacitance", rows_c)):
        v = gates.rel_verdict(rows, rel) if rows else {"ok": False, "why": "no rows", "groups": {}}
        out.append(with_cell_errors({"check": f"{what}_{tag}", **v}, errors))
    return out[0], out[1]
