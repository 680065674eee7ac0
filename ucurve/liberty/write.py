"""Liberty writer: one corner library from a characterisation result (char.json, docs/FORMATS.md).

What is written, and from where:
- header units and thresholds: char["header"] (the kit's Liberty header, read at run time);
- nom_voltage, the operating_conditions voltage and the VPWR/VPB voltage_map: char["voltage"]
  (it must equal the header's nom_voltage); temperature: char["temperature"];
- power and ground pins and related_pg_pin: [supply] of ucurve/spec.toml;
- max_transition of an input pin and max_capacitance of the output pin: [liberty] of spec.toml
  (the last index_1 / index_2 value of the cell's tables);
- the corner's interconnect: the pair of spec.toml [corner_rc] whose corner is the library's
  operating_conditions (corner_rc); the only interconnect written is "none" (no wire_load, no
  default_wire_load), and a corner with no pair, two pairs or another interconnect is refused;
- pin `capacitance`: the larger of rise_capacitance and fall_capacitance.  Tools that read
  rise_capacitance/fall_capacitance (OpenSTA) do not use it; tools that read only `capacitance`
  then see the larger load.  (The kit's own Liberty writes a different value there.)

Checks before anything is written (a LibertyWriteError names the cell, arc and table):
missing fields, tables whose shape does not match their indices, non-increasing or negative
indices, NaN or infinite numbers, negative transitions, capacitances or leakage, an unknown
timing_sense, and a delay below the physical floor.  A 50 %-50 % delay can be negative when the
input ramp is slow and the load small (the kit's own tables hold such values); it cannot be more
negative than the time the input ramp takes to reach the input threshold from its start,
index_1 * input_threshold_pct / (slew_upper_threshold_pct - slew_lower_threshold_pct).
"""
from __future__ import annotations

import math
import os
import tempfile
from pathlib import Path

from . import parse as liberty_parse
from . import nldm
from .. import spec


class LibertyWriteError(ValueError):
    pass


TOP_KEYS = ("library", "temperature", "voltage", "process_section", "shift", "shift_si", "sigmas",
            "header", "run", "cells")
UNIT_KEYS = ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit")
NUM_KEYS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
            "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
            "nom_voltage")
CELL_KEYS = ("area", "inputs", "output", "function", "index_1", "index_2", "pins", "arcs", "leakage",
             "cell_leakage_power")
ARC_KEYS = ("related_pin", "when", "timing_sense") + nldm.TABLES
SHIFT_AXES = ("dvth_p", "dvth_n", "dl_p", "dl_n")
SHIFT_UNITS = {"dvth_p": "V", "dvth_n": "V", "dl_p": "m", "dl_n": "m"}


def num(x) -> str:
    """A number with 10 significant digits (relative rounding at most 5e-10)."""
    s = format(float(x), ".10g")
    return "0" if s == "-0" else s


def _need(d, key, where):
    if not isinstance(d, dict):
        raise LibertyWriteError(f"{where}: expected an object, got {type(d).__name__}")
    if key not in d:
        raise LibertyWriteError(f"{where}: missing field {key!r}")
    return d[key]


def _number(x, where, text_ok=False) -> float:
    """A finite number; a numeric string only where text_ok (header values as read from a Liberty)."""
    if isinstance(x, bool) or (isinstance(x, str) and not text_ok):
        raise LibertyWriteError(f"{where}: {x!r} is not a number")
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise LibertyWriteError(f"{where}: {x!r} is not a number") from None
    if math.isnan(v) or math.isinf(v):
        raise LibertyWriteError(f"{where}: {x!r} is not a finite number")
    return v


def _nonneg(x, where) -> float:
    v = _number(x, where)
    if v < 0:
        raise LibertyWriteError(f"{where}: {v} is negative")
    return v


def _string(x, where, empty_ok=False) -> str:
    if not isinstance(x, str):
        raise LibertyWriteError(f"{where}: expected a string, got {type(x).__name__}")
    if not empty_ok and not x.strip():
        raise LibertyWriteError(f"{where}: empty")
    if '"' in x or "\n" in x:
        raise LibertyWriteError(f"{where}: {x!r} holds a quote or a newline")
    return x


def liberty_name(tag: str) -> str:
    """The file name of the corner `tag` (nom125, sample125, ...) in a run's lib/ folder."""
    return f"ucurve_{tag}.lib"


def corner_name(section: str, temperature: float, voltage: float) -> str:
    """tt, 125, 1.8 -> tt_125C_1v80; tt, -40, 1.8 -> tt_n40C_1v80 (the kit's naming)."""
    t = round(temperature)
    if abs(temperature - t) > 1e-9:
        raise LibertyWriteError(f"temperature {temperature} is not a whole number of degrees")
    ts = f"n{abs(t):02d}" if t < 0 else f"{t:03d}"
    mv = round(voltage * 100)
    if abs(voltage * 100 - mv) > 1e-6:
        raise LibertyWriteError(f"voltage {voltage} is not a multiple of 10 mV")
    return f"{section}_{ts}C_{mv // 100}v{mv % 100:02d}"


INTERCONNECTS = ("none",)        # what this writer and the timed path can put in force: no SPEF, no wire load


def corner_rc(corner: str, s: dict | None = None) -> str:
    """The interconnect that the specification pairs with a corner (its operating_conditions name,
    e.g. tt_125C_1v80): spec.toml [corner_rc] pairs, each [corner, interconnect].  s: a spec dict
    (spec.load() when None).  Refused, naming the corner: a garbled pair, no pair or two pairs for
    the corner, an interconnect other than those in INTERCONNECTS."""
    s = spec.load() if s is None else s
    try:
        pairs = s["corner_rc"]["pairs"]
    except (KeyError, TypeError):
        raise LibertyWriteError("spec.toml has no [corner_rc] pairs") from None
    if not isinstance(pairs, list):
        raise LibertyWriteError(f"spec.toml [corner_rc] pairs = {pairs!r}: expected a list of [corner, interconnect]")
    hits = []
    for pr in pairs:
        if not (isinstance(pr, list) and len(pr) == 2 and all(isinstance(x, str) and x for x in pr)):
            raise LibertyWriteError(f"spec.toml [corner_rc] pair {pr!r}: expected [corner, interconnect]")
        if pr[0] == corner:
            hits.append(pr[1])
    if len(hits) != 1:
        raise LibertyWriteError(f"corner {corner}: {len(hits)} pairs in spec.toml [corner_rc] (want one); "
                                f"the corners paired are {[pr[0] for pr in pairs]}")
    if hits[0] not in INTERCONNECTS:
        raise LibertyWriteError(f"corner {corner}: spec.toml [corner_rc] pairs it with {hits[0]!r}; ucurve writes and "
                                f"times {', '.join(INTERCONNECTS)} only (no SPEF, no wire load)")
    return hits[0]


def corner_rc_of(lib, s: dict | None = None) -> tuple[str, str]:
    """(corner, interconnect) of a Liberty (a path, or a library read back): its one
    operating_conditions, which must be its default_operating_conditions, and the interconnect the
    specification pairs with it (corner_rc).  A Liberty that holds a wire load or a
    default_wire_load is refused: its corner pairs with none."""
    if not isinstance(lib, liberty_parse.Group):
        lib = read_back(lib)
    ocs = lib.sub("operating_conditions")
    dflt = lib.attr("default_operating_conditions")
    if len(ocs) != 1 or not dflt or ocs[0].name != dflt:
        raise LibertyWriteError(f"library {lib.name}: operating_conditions {[g.name for g in ocs]}, "
                                f"default_operating_conditions {dflt!r}: want one, the default")
    rc = corner_rc(dflt, s)
    if rc == "none" and (lib.sub("wire_load") or lib.sub("wire_load_selection") or lib.attr("default_wire_load")
                         or lib.attr("default_wire_load_selection")):
        raise LibertyWriteError(f"library {lib.name}: holds a wire load, but corner {dflt} pairs with none")
    return dflt, rc


def _comment_text(s) -> str:
    return str(s).replace("*/", "* /").replace("/*", "/ *")


def _check_header(h) -> dict:
    out = {}
    for k in UNIT_KEYS:
        out[k] = _string(_need(h, k, "header"), f"header.{k}")
    for k in NUM_KEYS:
        out[k] = _number(_need(h, k, "header"), f"header.{k}", text_ok=True)
    cap = _need(h, "capacitive_load_unit", "header")
    if not isinstance(cap, (list, tuple)) or len(cap) != 2:
        raise LibertyWriteError(f"header.capacitive_load_unit: expected [number, unit], got {cap!r}")
    out["capacitive_load_unit"] = (_number(cap[0], "header.capacitive_load_unit[0]", text_ok=True),
                                   _string(cap[1], "header.capacitive_load_unit[1]"))
    return out


def _check_table(arc, key, i1, i2, where) -> list[list[float]]:
    vals = _need(arc, key, where)
    try:
        _, _, rows = nldm.check_table(i1, i2, vals)
    except ValueError as e:
        raise LibertyWriteError(f"{where} {key}: {e}") from None
    return rows


def _check_cell(name, c, h, lim) -> dict:
    where = f"cell {name}"
    for k in CELL_KEYS:
        _need(c, k, where)
    area = _nonneg(c["area"], f"{where} area")
    inputs = c["inputs"]
    if not isinstance(inputs, list) or not inputs:
        raise LibertyWriteError(f"{where}: inputs must be a non-empty list")
    for p in inputs:
        _string(p, f"{where} input")
    output = _string(c["output"], f"{where} output")
    function = _string(c["function"], f"{where} function")
    try:
        i1 = nldm.check_axis(c["index_1"], "index_1")
        i2 = nldm.check_axis(c["index_2"], "index_2")
    except ValueError as e:
        raise LibertyWriteError(f"{where}: {e}") from None
    if i1[0] < 0 or i2[0] < 0:
        raise LibertyWriteError(f"{where}: negative index point")
    pins = {}
    for p in inputs:
        pd = _need(c["pins"], p, f"{where} pins")
        pins[p] = {k: _nonneg(_need(pd, k, f"{where} pin {p}"), f"{where} pin {p} {k}")
                   for k in ("rise_capacitance", "fall_capacitance")}
    arcs = []
    if not isinstance(c["arcs"], list) or not c["arcs"]:
        raise LibertyWriteError(f"{where}: no arcs")
    for n, a in enumerate(c["arcs"]):
        aw = f"{where} arc {n}"
        for k in ARC_KEYS:
            _need(a, k, aw)
        rp = _string(a["related_pin"], f"{aw} related_pin")
        if rp not in inputs:
            raise LibertyWriteError(f"{aw}: related_pin {rp!r} is not an input of the cell")
        when = _string(a["when"], f"{aw} when", empty_ok=True).strip()
        aw = f"{where} arc {rp}" + (f" when {when}" if when else "")
        sense = a["timing_sense"]
        if sense not in nldm.SENSES:
            raise LibertyWriteError(f"{aw}: unknown timing_sense {sense!r} (expected {' or '.join(nldm.SENSES)})")
        sdf = ""
        if when:
            sdf = _string(_need(a, "sdf_cond", aw), f"{aw} sdf_cond")
        elif a.get("sdf_cond"):
            raise LibertyWriteError(f"{aw}: sdf_cond {a['sdf_cond']!r} on an arc without when")
        tabs = {k: _check_table(a, k, i1, i2, aw) for k in nldm.TABLES}
        for k in ("rise_transition", "fall_transition"):
            for r, row in enumerate(tabs[k]):
                for col, v in enumerate(row):
                    if v < 0:
                        raise LibertyWriteError(f"{aw} {k}[{r}][{col}] = {v} is negative")
        for k, thr in (("cell_rise", "rise"), ("cell_fall", "fall")):
            # the output edge of cell_rise is a rise; the input edge is set by the sense.  The output
            # cannot cross its threshold before the input ramp starts: the floor of the delay is minus
            # the ramp's time from its start (0 % rising, 100 % falling) to the input threshold.
            in_edge = thr if sense == "positive_unate" else ("fall" if thr == "rise" else "rise")
            pct = h[f"input_threshold_pct_{in_edge}"]
            if in_edge == "fall":
                pct = 100.0 - pct
            span = h[f"slew_upper_threshold_pct_{in_edge}"] - h[f"slew_lower_threshold_pct_{in_edge}"]
            if span <= 0:
                raise LibertyWriteError(f"header: slew thresholds of {in_edge} give a span of {span}")
            for r, row in enumerate(tabs[k]):
                floor = -i1[r] * pct / span
                for col, v in enumerate(row):
                    if v < floor:
                        raise LibertyWriteError(
                            f"{aw} {k}[{r}][{col}] = {v} is negative beyond the input ramp "
                            f"(at least {num(floor)} at index_1 {num(i1[r])})")
        arcs.append({"related_pin": rp, "when": when, "sdf_cond": sdf, "timing_sense": sense, **tabs})
    keys = [(a["related_pin"], a["when"]) for a in arcs]
    if len(set(keys)) != len(keys):
        raise LibertyWriteError(f"{where}: two arcs with the same related_pin and when")
    leak = []
    if not isinstance(c["leakage"], list) or not c["leakage"]:
        raise LibertyWriteError(f"{where}: no leakage states")
    for n, s in enumerate(c["leakage"]):
        lw = f"{where} leakage {n}"
        w = _string(_need(s, "when", lw), f"{lw} when")
        leak.append((w, _nonneg(_need(s, "value", lw), f"{lw} value")))
    return {"area": area, "inputs": inputs, "output": output, "function": function, "index_1": i1,
            "index_2": i2, "pins": pins, "arcs": arcs, "leakage": leak,
            "cell_leakage_power": _nonneg(c["cell_leakage_power"], f"{where} cell_leakage_power"),
            "max_transition": _limit(lim, "max_transition_from", i1, i2),
            "max_capacitance": _limit(lim, "max_capacitance_from", i1, i2)}


def _limit(lim, key, i1, i2) -> float:
    src = lim.get(key)
    if src == "index_1_last":
        return i1[-1]
    if src == "index_2_last":
        return i2[-1]
    raise LibertyWriteError(f"spec.toml [liberty] {key} = {src!r}: expected index_1_last or index_2_last")


def _shift_lines(char) -> list[str]:
    shift, si, sig = char["shift"], char["shift_si"], char["sigmas"]
    parts = []
    for ax in SHIFT_AXES:
        k = _number(_need(shift, ax, "shift"), f"shift.{ax}")
        v = _number(_need(si, ax, "shift_si"), f"shift_si.{ax}")
        parts.append(f"{ax} = {k:+g} sigma ({v:+.6g} {SHIFT_UNITS[ax]})")
    vp = _number(_need(sig, "vth_p", "sigmas"), "sigmas.vth_p")
    vn = _number(_need(sig, "vth_n", "sigmas"), "sigmas.vth_n")
    method = _string(_need(sig, "method", "sigmas"), "sigmas.method")
    run = char["run"]
    if not isinstance(run, dict) or not run:
        raise LibertyWriteError("run: expected an object naming the command, commit and date")
    lines = [
        f"Shift: {', '.join(parts)}.",
        f"Nominal |Vth|: PMOS {vp:.6g} V, NMOS {vn:.6g} V; extraction: {method}.",
        f"Process section {char['process_section']}, {num(char['temperature'])} C, {num(char['voltage'])} V.",
    ]
    for k in ("command", "commit", "date"):
        lines.append(f"Run {k}: {_need(run, k, 'run')}")
    if "sample" in run:
        lines.append("Run sample: " + ("the full job" if run["sample"] is None else
                                       f"{run['sample']} (spec.toml [ci_sample]: a sample of the table points)"))
    for k in sorted(set(run) - {"command", "commit", "date", "sample"}):
        lines.append(f"Run {k}: {run[k]}")
    return [_comment_text(x) for x in lines]


def _qlist(vals) -> str:
    return '"' + ", ".join(num(v) for v in vals) + '"'


def render(char: dict) -> str:
    """The Liberty text of a characterisation result; raises LibertyWriteError before writing anything."""
    if not isinstance(char, dict):
        raise LibertyWriteError("char: expected an object")
    for k in TOP_KEYS:
        _need(char, k, "char")
    sp = spec.load()
    sup, lim = sp["supply"], sp["liberty"]
    lib_name = _string(char["library"], "library")
    temp = _number(char["temperature"], "temperature")
    volt = _nonneg(char["voltage"], "voltage")
    section = _string(char["process_section"], "process_section")
    h = _check_header(char["header"])
    if abs(h["nom_voltage"] - volt) > 1e-9:
        raise LibertyWriteError(f"header nom_voltage {h['nom_voltage']} differs from the corner voltage {volt}")
    cells_in = char["cells"]
    if not isinstance(cells_in, dict) or not cells_in:
        raise LibertyWriteError("cells: no cells")
    cells = {name: _check_cell(name, c, h, lim) for name, c in cells_in.items()}
    comment = _shift_lines(char)
    oc = corner_name(section, temp, volt)
    rc = corner_rc(oc)
    pw, gnd = list(sup["power_pins"]), list(sup["ground_pins"])
    if len(pw) != 2 or len(gnd) != 2:
        raise LibertyWriteError("spec.toml [supply]: power_pins and ground_pins must each name a rail and a bias pin")
    pg = _string(sup["related_pg_pin"], "spec.toml [supply] related_pg_pin")

    templates: dict[tuple, str] = {}
    for c in cells.values():
        key = (tuple(c["index_1"]), tuple(c["index_2"]))
        if key not in templates:
            templates[key] = f"ucurve_del_{len(key[0])}x{len(key[1])}_{len(templates) + 1}"

    o = []
    w = o.append
    w("/*")
    w(f"  {lib_name}: written by ucurve.liberty.write from the characterisation result of the run below.")
    for line in comment:
        w(f"  {line}")
    w("  pin capacitance = the larger of rise_capacitance and fall_capacitance.")
    w(f"  interconnect: {rc} (spec.toml [corner_rc] pairs {oc} with {rc}: no wire_load, no SPEF).")
    w("*/")
    w(f'library ("{lib_name}") {{')
    w("  technology (cmos);")
    w("  delay_model : table_lookup;")
    for k in UNIT_KEYS:
        w(f'  {k} : "{h[k]}";')
    capn, capu = h["capacitive_load_unit"]
    w(f"  capacitive_load_unit ({num(capn)}, {capu});")
    for k in NUM_KEYS:
        if k != "nom_voltage":
            w(f"  {k} : {num(h[k])};")
    w(f"  nom_process : {num(1.0)};")
    w(f"  nom_temperature : {num(temp)};")
    w(f"  nom_voltage : {num(volt)};")
    for p in pw:
        w(f'  voltage_map ("{p}", {num(volt)});')
    for p in gnd:
        w(f'  voltage_map ("{p}", {num(0.0)});')
    w(f'  operating_conditions ("{oc}") {{')
    w(f"    process : {num(1.0)};")
    w(f"    temperature : {num(temp)};")
    w(f"    voltage : {num(volt)};")
    w("  }")
    w(f'  default_operating_conditions : "{oc}";')
    for (i1, i2), tname in templates.items():
        w(f'  lu_table_template ("{tname}") {{')
        w("    variable_1 : input_net_transition;")
        w("    variable_2 : total_output_net_capacitance;")
        w(f"    index_1 ({_qlist(i1)});")
        w(f"    index_2 ({_qlist(i2)});")
        w("  }")
    for name, c in cells.items():
        tname = templates[(tuple(c["index_1"]), tuple(c["index_2"]))]
        w(f'  cell ("{name}") {{')
        w(f"    area : {num(c['area'])};")
        w(f"    cell_leakage_power : {num(c['cell_leakage_power'])};")
        for when, val in c["leakage"]:
            w("    leakage_power () {")
            w(f'      when : "{when}";')
            w(f"      related_pg_pin : {pg};")
            w(f"      value : {num(val)};")
            w("    }")
        for p, kind, bias in ((pw[0], "primary_power", pw[1]), (gnd[0], "primary_ground", gnd[1])):
            w(f'    pg_pin ("{p}") {{')
            w(f'      voltage_name : "{p}";')
            w(f"      pg_type : {kind};")
            w(f'      related_bias_pin : "{bias}";')
            w("    }")
        for p, kind in ((pw[1], "nwell"), (gnd[1], "pwell")):
            w(f'    pg_pin ("{p}") {{')
            w(f'      voltage_name : "{p}";')
            w(f"      pg_type : {kind};")
            w("      physical_connection : device_layer;")
            w("    }")
        for p in c["inputs"]:
            rc, fc = c["pins"][p]["rise_capacitance"], c["pins"][p]["fall_capacitance"]
            w(f'    pin ("{p}") {{')
            w("      direction : input;")
            w(f"      capacitance : {num(max(rc, fc))};")
            w(f"      rise_capacitance : {num(rc)};")
            w(f"      fall_capacitance : {num(fc)};")
            w(f"      max_transition : {num(c['max_transition'])};")
            w(f'      related_power_pin : "{pw[0]}";')
            w(f'      related_ground_pin : "{gnd[0]}";')
            w("    }")
        w(f'    pin ("{c["output"]}") {{')
        w("      direction : output;")
        w(f'      function : "{c["function"]}";')
        w(f"      max_capacitance : {num(c['max_capacitance'])};")
        w(f'      related_power_pin : "{pw[0]}";')
        w(f'      related_ground_pin : "{gnd[0]}";')
        for a in c["arcs"]:
            w("      timing () {")
            w(f'        related_pin : "{a["related_pin"]}";')
            w(f"        timing_sense : {a['timing_sense']};")
            w("        timing_type : combinational;")
            if a["when"]:
                w(f'        when : "{a["when"]}";')
                w(f'        sdf_cond : "{a["sdf_cond"]}";')
            for k in nldm.TABLES:
                w(f'        {k} ("{tname}") {{')
                w(f"          index_1 ({_qlist(c['index_1'])});")
                w(f"          index_2 ({_qlist(c['index_2'])});")
                rows = ", \\\n            ".join(_qlist(r) for r in a[k])
                w(f"          values ({rows});")
                w("        }")
            w("      }")
        w("    }")
        w("  }")
    w("}")
    return "\n".join(o) + "\n"


def write_liberty(char: dict, path) -> Path:
    """Write the Liberty of `char` to `path` atomically (a temporary file in the same folder, renamed)."""
    text = render(char)
    p = Path(path)
    p.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{p.name}.", suffix=".tmp", dir=p.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
            f.flush()
            os.fsync(f.fileno())
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(tmp, 0o666 & ~umask)       # a library file others may read, as open() would make it
        os.replace(tmp, p)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return p


def read_back(path) -> liberty_parse.Group:
    """The written library, parsed by ucurve.liberty.parse (raises LibertyParseError naming the file)."""
    return liberty_parse.read(path)


def _norm_when(s) -> str:
    return "".join((s or "").split())


def arc_tables(lib_group: liberty_parse.Group, cell: str, related_pin: str, when: str = "") -> dict:
    """One arc of a parsed Liberty as {index_1, index_2, cell_rise, cell_fall, rise_transition,
    fall_transition, timing_sense}, the form nldm.path_delay takes.  `when` "" selects the timing
    group without a `when`.  Raises LibertyParseError when the arc is not there exactly once or its
    four tables do not share their indices."""
    found = lib_group.sub("cell", cell) or lib_group.sub("cell", spec.cell_name(cell))
    if len(found) != 1:
        raise liberty_parse.LibertyParseError(f"library {lib_group.name}: {len(found)} cells named {cell}")
    cg = found[0]
    outs = [p for p in cg.sub("pin") if p.attr("direction") == "output"]
    if len(outs) != 1:
        raise liberty_parse.LibertyParseError(f"cell {cg.name}: {len(outs)} output pins")
    want = _norm_when(when)
    hits = [t for t in outs[0].sub("timing")
            if t.attr("related_pin") == related_pin and _norm_when(t.attr("when", "")) == want]
    if len(hits) != 1:
        raise liberty_parse.LibertyParseError(
            f"cell {cg.name}: {len(hits)} timing groups with related_pin {related_pin} and when {when!r}")
    t = hits[0]
    out = {"timing_sense": t.attr("timing_sense")}
    for k in nldm.TABLES:
        g = t.one(k)
        i1, i2 = g.floats("index_1"), g.floats("index_2")
        if "index_1" in out and (out["index_1"] != i1 or out["index_2"] != i2):
            raise liberty_parse.LibertyParseError(
                f"cell {cg.name} arc {related_pin} when {when!r}: {k} at line {g.line} has other indices")
        out["index_1"], out["index_2"] = i1, i2
        out[k] = g.table()
    return out
