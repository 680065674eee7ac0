"""Characterisation: timing tables, pin capacitance and leakage of a cell at one device shift.

Every number here comes from ngspice runs of the cell extracted from the kit's layout (its metered
copy, which is the same circuit with 0 V sources in the device terminals).  The kit's Liberty gives
the header units and thresholds and the index points only.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import cells as cellmod
from .. import spec
from ..kit import extract, models
from . import metered, shifts, spice
from .spice import fmt


class CharError(RuntimeError):
    pass


def pin_node(p: str) -> str:
    return "n_" + p.lower()


@dataclass
class Bench:
    cell: cellmod.Cell
    net: extract.Netlist
    metered_path: Path
    metered_name: str
    meta: list
    devs: list
    nominal: dict = field(default_factory=dict)


def thresholds() -> dict:
    h = cellmod.library_header()
    f = lambda k: float(h[k]) / 100.0
    return {"vmid_in_r": f("input_threshold_pct_rise"), "vmid_in_f": f("input_threshold_pct_fall"),
            "vmid_out_r": f("output_threshold_pct_rise"), "vmid_out_f": f("output_threshold_pct_fall"),
            "lo_r": f("slew_lower_threshold_pct_rise"), "hi_r": f("slew_upper_threshold_pct_rise"),
            "lo_f": f("slew_lower_threshold_pct_fall"), "hi_f": f("slew_upper_threshold_pct_fall"),
            "derate": float(h["slew_derate_from_library"])}


def bench_body(b: Bench, temp: float, title: str) -> str:
    s = spec.load()
    vdd = s["supply"]["vdd"]
    nodes = {p: pin_node(p) for p in b.cell.inputs + [b.cell.output]}
    srcs = "\n".join(f"V_{p.lower()} {pin_node(p)} 0 pwl(0 0 1 0)" for p in b.cell.inputs)
    return (spice.header(title, b.metered_path, temp)
            + spice.render("bench_cell.sp", ports=spice.port_nodes(b.net.ports, nodes), cell=b.metered_name,
                           vdd=fmt(vdd), input_sources=srcs, out_node=pin_node(b.cell.output)))


def prepare(short: str, run_dir: Path, temp: float | None = None, discover: bool = True) -> Bench:
    """Extract the cell, write its metered copy, and run the discovery of its devices (without the
    discovery the bench runs at zero shift only); the discovery runs at `temp`, by default the
    specification's [devices] vth_temperature (the models' tnom)."""
    if temp is None:
        temp = float(spec.load()["devices"]["vth_temperature"])
    cell = cellmod.load_cell(short)
    net = extract.extract_cell(short, run_dir)
    mpath = Path(run_dir) / "extract" / short / f"{short}_metered.spice"
    mname, meta = metered.write_metered(net, mpath)
    devs = models.device_refs(net, "Xdut")
    b = Bench(cell, net, mpath, mname, meta, devs)
    if not discover:
        b.nominal = None
        return b
    body = bench_body(b, temp, f"{short} discovery")
    job = spice.Job(f"discover_{short}", body, [(0, "echo @@P 0")], prologue=shifts.discovery_prologue(devs))
    r = spice.run_job(job, Path(run_dir), 1, label=f"{short} discovery")
    b.nominal = shifts.read_discovery(devs, r.prologue, deck=str(Path(run_dir) / job.name / "w0" / "deck.sp"))
    return b


def shift_text(b: Bench, shift: dict, sig: shifts.Sigmas) -> str:
    if b.nominal is None:
        if any(v != 0 for v in shift.values()):
            raise CharError(f"{b.cell.short}: a shift needs the device discovery")
        return "* zero shift, devices as the kit's models set them"
    return shifts.lines(b.devs, b.nominal, shift, sig)


def const_pwl(v: float) -> str:
    return f"0 {fmt(v)} 1 {fmt(v)}"


@dataclass
class ArcPoint:
    arc: int
    slew: float        # ns, lo-hi threshold time of the input ramp
    load: float        # pF
    shift: dict        # sigma units
    hold_scale: float = 1.0   # a point whose output has not settled is run again with a longer hold
    # charge: the input charge is measured (the point where the pin capacitance is read): each
    # transient runs to the end of its hold.  Otherwise each transient ends where the output has come
    # within settle_frac of its final rail (ngspice's `stop when`): the delay and the transition are
    # read before that, and every time step up to it is the same as in a transient run to the end
    charge: bool = True


class NotSettled(CharError):
    pass


# The lines after a transient that a `stop when` may have ended.  A stop whose condition first holds
# at the transient's last time point leaves ngspice's pause request pending, and it interrupts the
# next transient at its start (measured 2026-12-19: one point in about 5000 of the CI sample's grid
# lost a transient that way).  A transient of 10 fs takes the request up (it is interrupted in its
# place), or runs in a few ms when none is pending; an operating point does not test the request.
# tests/sim/test_settle_stop.py plants such a stop.
TAKE_UP_PAUSE = "* takes up a pause request that the stop may have left pending\ntran 1e-15 1e-14"


HOLD_RETRIES = (4.0, 16.0)


def arc_block(b: Bench, idx: int, p: ArcPoint, sig: shifts.Sigmas) -> tuple[str, dict]:
    s = spec.load()
    vdd = s["supply"]["vdd"]
    th = thresholds()
    if th["derate"] != 1.0:
        raise CharError("slew_derate_from_library other than 1 is not handled")
    arc = b.cell.arcs[p.arc]
    ns = 1e-9
    full_r = p.slew / (th["hi_r"] - th["lo_r"]) * ns
    full_f = p.slew / (th["hi_f"] - th["lo_f"]) * ns
    load_f = p.load * 1e-12
    # time from the end of the input ramp to the end of the transient: 0.5 ns and 60 ns per pF of load (the
    # weakest output of the library needs about 40 ns/pF to come within 2 % of its rail); the output
    # must have settled by then, which read_arc checks (a transient that stops where the output has
    # settled ends earlier)
    hold = (0.5 * ns + 60.0 * ns * p.load) * p.hold_scale
    t1 = 0.05 * ns
    # one transient per input edge, each from the DC operating point of its starting level
    tstop = t1 + max(full_r, full_f) + hold
    pin = arc.pin
    lines_1, lines_2 = [], []
    for q in b.cell.inputs:
        if q == pin:
            pw1 = f"0 0 {fmt(t1)} 0 {fmt(t1 + full_r)} {fmt(vdd)}"
            pw2 = f"0 {fmt(vdd)} {fmt(t1)} {fmt(vdd)} {fmt(t1 + full_f)} 0"
        else:
            pw1 = pw2 = const_pwl(vdd * arc.side[q])
        lines_1.append(f"alter @v_{q.lower()}[pwl] = [ {pw1} ]")
        lines_2.append(f"alter @v_{q.lower()}[pwl] = [ {pw2} ]")
    pos = arc.sense == "positive_unate"
    oe1, oe2 = ("RISE", "FALL") if pos else ("FALL", "RISE")

    def slew_vals(edge):
        return (th["lo_r"] * vdd, th["hi_r"] * vdd) if edge == "RISE" else (th["hi_f"] * vdd, th["lo_f"] * vdd)

    vt1a, vt1b = slew_vals(oe1)
    vt2a, vt2b = slew_vals(oe2)
    if abs(th["vmid_in_r"] - th["vmid_out_r"]) > 1e-12 or abs(th["vmid_in_f"] - th["vmid_out_f"]) > 1e-12 \
            or abs(th["vmid_in_r"] - th["vmid_in_f"]) > 1e-12:
        raise CharError("delay thresholds that differ by edge or pin are not handled")
    # largest time step: 1/20 of the fastest output transition this load allows (the strongest cell
    # of the library drives about 1.4 ns per pF, 20-80 %, plus 15 ps intrinsic), between 1 and 20 ps;
    # ngspice's truncation-error control and the PWL breakpoints step the edges finer still
    tmax = min(max((15e-12 + 1.4e-9 * p.load) / 20, 1e-12), 20e-12)
    out = pin_node(b.cell.output)
    src = f"v_{pin.lower()}"
    tol = s["sim"]["settle_frac"] * vdd

    def band(node: str, edge: str) -> str:
        """ngspice's condition that `node` has come within tol of the rail its edge ends at."""
        return f"v({node}) > {fmt(vdd - tol)}" if edge == "RISE" else f"v({node}) < {fmt(tol)}"

    def end(k: int, edge: str) -> tuple[str, str]:
        """The lines before and after the transient of input edge k (edge: the output's): the stop
        where the input has ended its ramp and the output has settled, each within tol of its final
        rail (both conditions: a slow ramp can move the output first, so every crossing the
        measurements read lies before the stop), and the settle value and charge read after it."""
        if p.charge:
            return "", (f"meas tran vs{k} FIND v({out}) AT={fmt(tstop - 1e-12)}\n"
                        f"meas tran qin{k} INTEG i({src}) FROM={fmt(t1)} TO={fmt(tstop - 1e-12)}\n"
                        f"print vs{k}\nprint qin{k}")
        in_edge = "RISE" if k == 1 else "FALL"
        return (f"stop when {band(pin_node(pin), in_edge)} when {band(out, edge)}",
                f"delete all\nlet vs{k} = v({out})[length(time) - 1]\nprint vs{k}\n{TAKE_UP_PAUSE}")
    stop_1, settle_1 = end(1, oe1)
    stop_2, settle_2 = end(2, oe2)
    text = spice.render("point_arc.sp", idx=idx, shift_lines=shift_text(b, p.shift, sig),
                        input_lines_1="\n".join(lines_1), input_lines_2="\n".join(lines_2),
                        load_f=fmt(load_f), tstep=fmt(1e-12), tstop=fmt(tstop),
                        tmax=fmt(tmax), pin_node=pin_node(pin), out_node=out,
                        vmid=fmt(th["vmid_in_r"] * vdd), oe1=oe1, oe2=oe2, vt1a=fmt(vt1a), vt1b=fmt(vt1b),
                        vt2a=fmt(vt2a), vt2b=fmt(vt2b), t1a=fmt(t1),
                        stop_1=stop_1, stop_2=stop_2, settle_1=settle_1, settle_2=settle_2)
    meta = {"pos": pos, "vdd": vdd, "cost": 2 * tstop / tmax, "charge": p.charge}
    return text, meta


ARC_EXPECT = ("vi1", "dly1", "tr1", "vs1", "vi2", "dly2", "tr2", "vs2")
ARC_EXPECT_CHARGE = ("qin1", "qin2")          # a point where the input charge is measured


def read_arc(v: dict, meta: dict, deck: str, idx: int) -> dict:
    """Liberty entries of one point, in ns and pF."""
    want = ARC_EXPECT + (ARC_EXPECT_CHARGE if meta["charge"] else ())
    miss = [k for k in want if k not in v]
    if miss:
        raise CharError(f"{deck}: point {idx}: measurement {', '.join(miss)} missing or unreadable")
    vdd = meta["vdd"]
    tol = spec.load()["sim"]["settle_frac"] * vdd
    hi_first = meta["pos"]
    want1 = vdd if hi_first else 0.0          # the output after edge 1 (the related pin rising)
    want2 = 0.0 if hi_first else vdd
    if abs(v["vi1"] - want2) > tol or abs(v["vi2"] - want1) > tol:
        raise CharError(f"{deck}: point {idx}: the output does not start at its rail "
                        f"({v['vi1']:.3f} V, {v['vi2']:.3f} V): the side inputs do not sensitise the arc")
    if abs(v["vs1"] - want1) > tol or abs(v["vs2"] - want2) > tol:
        raise NotSettled(f"{deck}: point {idx}: output not settled at the end of the hold "
                         f"({v['vs1']:.3f} V, {v['vs2']:.3f} V)")
    for k in ("dly1", "dly2", "tr1", "tr2"):
        # a delay may be negative (a slow input ramp and a light load); a transition may not
        if not math.isfinite(v[k]) or (k.startswith("tr") and v[k] <= 0):
            raise CharError(f"{deck}: point {idx}: {k} = {v[k]}")
    d_r, t_r, d_f, t_f = (v["dly1"], v["tr1"], v["dly2"], v["tr2"]) if hi_first else (v["dly2"], v["tr2"], v["dly1"], v["tr1"])
    out = {"cell_rise": d_r * 1e9, "rise_transition": t_r * 1e9, "cell_fall": d_f * 1e9,
           "fall_transition": t_f * 1e9}
    if meta["charge"]:
        # input charge: delivered on the rising input edge, returned on the falling one
        out.update({"rise_capacitance": -v["qin1"] / vdd * 1e12, "fall_capacitance": v["qin2"] / vdd * 1e12})
    return out


@dataclass
class LeakPoint:
    state: dict
    shift: dict


def leak_block(b: Bench, idx: int, p: LeakPoint, sig: shifts.Sigmas) -> str:
    vdd = spec.load()["supply"]["vdd"]
    lines = [f"alter @v_{q.lower()}[pwl] = [ {const_pwl(vdd * p.state[q])} ]" for q in b.cell.inputs]
    prints = [f"print @{d.path}[{q}]" for d in b.devs for q in BSIM_QUANTITIES]
    sim = spec.load()["sim"]
    return spice.render("point_leak.sp", idx=idx, shift_lines=shift_text(b, p.shift, sig),
                        input_lines="\n".join(lines), device_prints="\n".join(prints),
                        gmin=fmt(sim["gmin_s"]), gmin_tran=fmt(sim["gmin_tran_s"]))


BSIM_QUANTITIES = ("vds", "vbs", "ibd", "ibs", "igidl", "igisl")
# The parts of a device's dissipation (W).  The device's exact dissipation comes from its terminal
# currents through the 0 V sources; the junction and GIDL/GISL parts from the BSIM4 instance's own
# currents; the channel part is the rest (subthreshold and channel current, impact ionisation, the
# series resistances and any gate current), so that the parts add up to the device exactly.
#   jbd, jbs   |Vbd*Ibd|, |Vbs*Ibs|      drain- and source-body junctions
#   gidl, gisl |Vdb*Igidl|, |Vsb*Igisl|  gate-induced drain/source leakage
#   channel    device dissipation less the four parts above
PARTS = ("channel", "jbd", "jbs", "gidl", "gisl")


def device_parts(g, total: float) -> dict:
    vds, vbs = g("vds"), g("vbs")
    vbd = vbs - vds
    parts = {"jbd": abs(vbd * g("ibd")), "jbs": abs(vbs * g("ibs")),
             "gidl": abs(vbd * g("igidl")), "gisl": abs(vbs * g("igisl"))}
    return {"channel": total - sum(parts.values()), **parts}


def read_leak(b: Bench, v: dict, deck: str, idx: int) -> dict:
    """Supply power, each device's exact dissipation and its parts (W), from one operating point."""
    def volt(n):
        n = n.lower()
        if n in ("vpwr", "vpb", "vgnd", "vnb"):
            key = n
        elif n in [q.lower() for q in b.cell.inputs + [b.cell.output]]:
            key = pin_node(n)
        else:
            key = f"xdut.{n}"
        if key not in v:
            raise CharError(f"{deck}: point {idx}: node voltage {key} missing")
        return v[key]

    def cur(name):
        for key in (f"{name}#branch", f"i({name})"):
            if key in v:
                return v[key]
        raise CharError(f"{deck}: point {idx}: branch current of {name} missing")

    vdd = spec.load()["supply"]["vdd"]
    supply = 0.0
    for src, vv in (("vpwr", vdd), ("vpb", vdd)):
        supply += -vv * cur(src)
    port_of = {q.lower(): q for q in b.cell.inputs}
    inputs = 0.0
    for q in b.cell.inputs:
        inputs += -volt(q) * cur(f"v_{q.lower()}")
    devices = {}
    for (d, nodes), ref in zip(b.meta, b.devs):
        p = 0.0
        for t, n in nodes.items():
            p += volt(n) * cur(f"v.xdut.vm_{d.name.lower()}_{t}")
        def g(q, ref=ref):
            k = f"@{ref.path}[{q}]"
            if k not in v:
                raise CharError(f"{deck}: point {idx}: {k} missing")
            return v[k]
        devices[d.name] = {"total": p, **device_parts(g, p)}
    return {"supply": supply, "inputs": inputs, "total": supply + inputs, "devices": devices,
            "account": sum(x["total"] for x in devices.values())}


def shift_si(shift: dict, sig: shifts.Sigmas, l_um: float) -> dict:
    return {"dvth_p": sig.dvth("p", shift["dvth_p"]), "dvth_n": sig.dvth("n", shift["dvth_n"]),
            "dl_p": sig.dl(shift["dl_p"], l_um * 1e-6), "dl_n": sig.dl(shift["dl_n"], l_um * 1e-6)}


def read_arcs(b: Bench, body: str, name: str, points: dict, values: dict, metas: dict, run_dir: Path,
              sig: shifts.Sigmas) -> dict:
    """read_arc for every point of a job; the points whose output had not settled run again (one
    job, the same bench) with a hold HOLD_RETRIES times longer, and raise if they still have not."""
    out, todo = {}, []
    deck = str(Path(run_dir) / name)
    for idx, p in points.items():
        try:
            out[idx] = read_arc(values[idx], metas[idx], deck, idx)
        except NotSettled:
            todo.append(idx)
    for k, scale in enumerate(HOLD_RETRIES):
        if not todo:
            break
        blocks, rmetas = [], {}
        for idx in todo:
            p = points[idx]
            text, rmetas[idx] = arc_block(b, idx, ArcPoint(p.arc, p.slew, p.load, p.shift, scale, p.charge), sig)
            blocks.append((idx, text))
        rname = f"{name}_hold{scale:g}"
        res = spice.run_job(spice.Job(rname, body, blocks), run_dir, label=f"{b.cell.short} {len(todo)} points, hold x{scale:g}")
        again = []
        for idx in todo:
            try:
                out[idx] = read_arc(res.values[idx], rmetas[idx], str(Path(run_dir) / rname), idx)
            except NotSettled:
                if k == len(HOLD_RETRIES) - 1:
                    raise
                again.append(idx)
        todo = again
    return out


def arc_values(jobs: list[tuple[Bench, list[ArcPoint]]], temp: float, sig: shifts.Sigmas, run_dir: Path,
               name: str, label: str) -> list[list[dict]]:
    """The four Liberty entries (and the input charge where a point has charge=True) of each point
    of each cell, on one pool of workers: jobs are (bench, points); the result holds each cell's
    values in its points' order.  The decks are the table points' (arc_block, read_arcs)."""
    sjobs, plan = [], []
    for b, pts in jobs:
        if not pts:
            plan.append(None)
            continue
        blocks, metas, points = [], {}, {}
        for idx, p in enumerate(pts):
            text, metas[idx] = arc_block(b, idx, p, sig)
            blocks.append((idx, text))
            points[idx] = p
        body = bench_body(b, temp, f"{b.cell.short} {name} at {temp:g} C")
        job = spice.Job(f"{name}_{b.cell.short}", body, blocks, costs={i: m["cost"] / 1000.0 for i, m in metas.items()})
        sjobs.append(job)
        plan.append((b, job, metas, points))
    runs = iter(spice.run_jobs(sjobs, run_dir, label=label)) if sjobs else iter(())
    out = []
    for x in plan:
        if x is None:
            out.append([])
            continue
        b, job, metas, points = x
        r = next(runs)
        vals = read_arcs(b, job.body, job.name, points, r.values, metas, run_dir, sig)
        out.append([vals[i] for i in range(len(points))])
    return out


ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def refine_centres(benches: list[Bench], ch: dict, temp: float, shift: dict, sig: shifts.Sigmas, run_dir: Path,
                   tag: str, base_cells: list | None = None) -> None:
    """Every table cell's centre simulated and set against the table's bilinear value there; a cell
    whose centre misses the unseen-point limit (any arc, any entry) is halved on one axis, the index
    value added for every arc of the cell, until no centre misses or an axis has taken
    spec.toml [liberty] centre_max_added values (docs/SPEC.md "Sign-off corner tables").

    ch is a characterisation (characterize) whose tables are updated in place.  The cells judged
    are those of the full index (liberty.centres.cells) that lie in the base cells given: None
    every cell of the table; else (i, j) pairs of intervals of the cell's sign-off index
    (index_full_1, index_full_2) that the table holds (spec.toml [ci_sample] centre_cells).  A cell
    made by halving one of those is judged in its turn.  The decision of a cell reads its four
    corners, its centre and, where it misses, its four edge midpoints: nothing outside it.
    Records per cell (docs/FORMATS.md): index_added_1/2 and "centres" (rounds, the worst ratio of
    each arc before and after, cells that still miss)."""
    from ..liberty import centres as cen
    s = spec.load()
    max_add = int(s["liberty"]["centre_max_added"])
    bounds = s["bounds"]
    st = {}
    for b in benches:
        c = ch["cells"][b.cell.name]
        pts = {}
        for a, arc in enumerate(c["arcs"]):
            for i, sl in enumerate(c["index_1"]):
                for j, ld in enumerate(c["index_2"]):
                    pts[(a, sl, ld)] = {e: arc[e][i][j] for e in ENTRIES}
        b1, b2 = list(c["index_full_1"]), list(c["index_full_2"])
        if base_cells is None:
            scope = None
        else:
            have1, have2 = set(c["index_1"]), set(c["index_2"])
            scope = set()
            for i, j in base_cells:
                i, j = int(i), int(j)
                if not (0 <= i < len(b1) - 1 and 0 <= j < len(b2) - 1) or not {b1[i], b1[i + 1]} <= have1 \
                        or not {b2[j], b2[j + 1]} <= have2:
                    raise CharError(f"{b.cell.short}: centre cell ({i}, {j}) is not a cell of the table's index")
                scope.add((i, j))
        st[b.cell.name] = {"b": b, "c": c, "i1": list(c["index_1"]), "i2": list(c["index_2"]), "f1": list(b1),
                           "f2": list(b2), "b1": b1, "b2": b2, "scope": scope, "pts": pts, "centre": {},
                           "extra": {}, "added": {1: [], 2: []}, "rounds": [], "misses": [], "first": None}

    def in_scope(x, lo1, lo2):
        if x["scope"] is None:
            return True
        k1 = max(k for k in range(len(x["b1"]) - 1) if x["b1"][k] <= lo1)
        k2 = max(k for k in range(len(x["b2"]) - 1) if x["b2"][k] <= lo2)
        return (k1, k2) in x["scope"]

    def table_cells(x):
        return [(i, j) for i in cen.cells(x["i1"], x["f1"]) for j in cen.cells(x["i2"], x["f2"])
                if in_scope(x, x["i1"][i], x["i2"][j])]

    def key(x, i, j):
        return (x["i1"][i], x["i1"][i + 1], x["i2"][j], x["i2"][j + 1])

    def corners(x, a, i, j):
        i1, i2, p = x["i1"], x["i2"], x["pts"]
        return {e: [[p[(a, i1[i + di], i2[j + dj])][e] for dj in (0, 1)] for di in (0, 1)] for e in ENTRIES}

    def simulate(want: dict, what: str) -> dict:
        """want {cell name: [(arc, slew, load)]} -> {cell name: {(arc, slew, load): values}}."""
        names = [n for n in st if want.get(n)]
        if not names:
            return {}
        jobs = [(st[n]["b"], [ArcPoint(a, sl, ld, shift, charge=False) for a, sl, ld in want[n]]) for n in names]
        vals = arc_values(jobs, temp, sig, run_dir, f"{what}_{tag}", f"corner {tag} {what.replace('_', ' ')}")
        return {n: dict(zip(want[n], v)) for n, v in zip(names, vals)}

    n_sim = 0
    for rnd in range(2 * max_add + 2):
        want = {}
        for n, x in st.items():
            na = len(x["c"]["arcs"])
            for i, j in table_cells(x):
                k = key(x, i, j)
                if k not in x["centre"]:
                    sl, ld = (k[0] + k[1]) / 2.0, (k[2] + k[3]) / 2.0
                    want.setdefault(n, []).extend((a, sl, ld) for a in range(na))
        got = simulate(want, f"centres{rnd}")
        for n, vals in got.items():
            x = st[n]
            n_sim += len(vals)
            for (a, sl, ld), v in vals.items():
                # the cell whose centre this is: its key from the current index
                i = x["i1"].index(max(q for q in x["i1"] if q < sl))
                j = x["i2"].index(max(q for q in x["i2"] if q < ld))
                x["centre"].setdefault(key(x, i, j), {})[a] = v
        failing = {}
        for n, x in st.items():
            fails, worst = [], {}
            for i, j in table_cells(x):
                k = key(x, i, j)
                for a in range(len(x["c"]["arcs"])):
                    r, e = cen.cell_ratio(corners(x, a, i, j), 0, 0, x["centre"][k][a], bounds)
                    if a not in worst or r > worst[a]["ratio"]:
                        worst[a] = {"ratio": r, "entry": e, "slew": [k[0], k[1]], "load": [k[2], k[3]]}
                    if r > 1.0 and (i, j) not in fails:
                        fails.append((i, j))
            x["rounds"].append({"cells_judged": len(table_cells(x)), "missed": [
                {"slew": list(key(x, i, j)[:2]), "load": list(key(x, i, j)[2:])} for i, j in fails]})
            if x["first"] is None:
                x["first"] = worst
            x["last"] = worst
            if fails:
                failing[n] = fails
        if not failing:
            break
        # the edge midpoints of each cell that misses, on the axes that may still take a value
        want = {}
        for n, fails in failing.items():
            x = st[n]
            for i, j in fails:
                sm, lm = (x["i1"][i] + x["i1"][i + 1]) / 2.0, (x["i2"][j] + x["i2"][j + 1]) / 2.0
                for a in range(len(x["c"]["arcs"])):
                    for q in ((a, sm, x["i2"][j]), (a, sm, x["i2"][j + 1]), (a, x["i1"][i], lm), (a, x["i1"][i + 1], lm)):
                        if q not in x["extra"]:
                            want.setdefault(n, []).append(q)
        for n, vals in simulate(want, "edges").items():
            st[n]["extra"].update(vals)
            n_sim += len(vals)
        new = {}
        for n, fails in failing.items():
            x = st[n]
            add = {1: set(), 2: set()}
            for i, j in fails:
                sm, lm = (x["i1"][i] + x["i1"][i + 1]) / 2.0, (x["i2"][j] + x["i2"][j + 1]) / 2.0
                r1 = r2 = 0.0
                for a in range(len(x["c"]["arcs"])):
                    t = corners(x, a, i, j)
                    ex = x["extra"]
                    for e in ENTRIES:
                        r1 = max(r1, cen.edge_ratio(t[e], 0, 0, 1, (ex[(a, sm, x["i2"][j])][e], ex[(a, sm, x["i2"][j + 1])][e]), bounds))
                        r2 = max(r2, cen.edge_ratio(t[e], 0, 0, 2, (ex[(a, x["i1"][i], lm)][e], ex[(a, x["i1"][i + 1], lm)][e]), bounds))
                ax = cen.split_axis(r1, r2, len(x["added"][1]) + len(add[1]) < max_add,
                                    len(x["added"][2]) + len(add[2]) < max_add)
                if ax is None:
                    k = key(x, i, j)
                    x["misses"].append({"slew": [k[0], k[1]], "load": [k[2], k[3]]})
                    continue
                add[ax].add(sm if ax == 1 else lm)
                x["rounds"][-1]["missed"][fails.index((i, j))].update(
                    {"split": "slew" if ax == 1 else "load", "edge_ratio_slew": r1, "edge_ratio_load": r2})
            if add[1] or add[2]:
                new[n] = add
        if not new:
            break
        want = {}
        for n, add in new.items():
            x = st[n]
            x["added"][1] += sorted(add[1])
            x["added"][2] += sorted(add[2])
            x["i1"], x["f1"] = sorted(set(x["i1"]) | add[1]), sorted(set(x["f1"]) | add[1])
            x["i2"], x["f2"] = sorted(set(x["i2"]) | add[2]), sorted(set(x["f2"]) | add[2])
            for a in range(len(x["c"]["arcs"])):
                for sl in x["i1"]:
                    for ld in x["i2"]:
                        q = (a, sl, ld)
                        if q in x["pts"]:
                            continue
                        if q in x["extra"]:
                            x["pts"][q] = x["extra"][q]
                        else:
                            want.setdefault(n, []).append(q)
        for n, vals in simulate(want, "added").items():
            st[n]["pts"].update(vals)
            n_sim += len(vals)
    for n, x in st.items():
        c = x["c"]
        for a, arc in enumerate(c["arcs"]):
            for e in ENTRIES:
                arc[e] = [[x["pts"][(a, sl, ld)][e] for ld in x["i2"]] for sl in x["i1"]]
        c["index_1"], c["index_2"] = x["i1"], x["i2"]
        c["index_added_1"], c["index_added_2"] = sorted(x["added"][1]), sorted(x["added"][2])
        still = [m for m in x["rounds"][-1]["missed"]]
        c["centres"] = {"scope": "every cell" if x["scope"] is None else sorted([list(q) for q in x["scope"]]),
                        "max_added": max_add, "rounds": x["rounds"],
                        "arcs": [{"before": x["first"][a], "after": x["last"][a]} for a in range(len(c["arcs"]))],
                        "missed_after": still}
    ch["stats"]["centre_sims"] = n_sim


def pin_caps(caps: list[dict]) -> dict:
    """A pin's rise/fall capacitance: the largest over its arcs (side-input states)."""
    if not caps:
        raise CharError("a pin without arcs has no measured capacitance")
    return {"rise_capacitance": max(x["rise"] for x in caps), "fall_capacitance": max(x["fall"] for x in caps)}


def refine_index(index: list[float], k: int) -> list[float]:
    """The kit's index points with each interval split into k equal parts (k = 1: the kit's own)."""
    if k < 1:
        raise CharError(f"index refinement {k} < 1")
    out = []
    for a, b in zip(index[:-1], index[1:]):
        out += [a + (b - a) * q / k for q in range(k)]
    return out + [index[-1]]


def table_index(kit_index: list[float], refine: int, positions: list[int] | None) -> list[float]:
    """The index of a written table: the kit's points refined (refine_index), or, for a sample
    (spec.toml [ci_sample] index_positions), the refined points at the given positions only."""
    full = refine_index(kit_index, refine)
    if positions is None:
        return full
    pos = [int(k) for k in positions]
    if pos != sorted(set(pos)) or not pos or pos[0] < 0 or pos[-1] >= len(full):
        raise CharError(f"index positions {positions}: want distinct ascending positions of the "
                        f"{len(full)}-point index")
    return [full[k] for k in pos]


def characterize(benches: list[Bench], temp: float, shift: dict, sig: shifts.Sigmas, run_dir: Path,
                 tag: str, refine: int = 1, leakage: bool = True, positions: list[int] | None = None,
                 centres=None) -> dict:
    """Tables over the kit's index points, pin capacitance and leakage per state for each cell,
    all at one temperature and shift: the content of one Liberty corner (docs/FORMATS.md).
    positions: the sample of the refined index that the tables hold (None: every point).
    centres: None, no centre refinement; "all", every table cell's centre judged and the index
    refined where one misses (refine_centres); or a list of (i, j) cells of the sign-off index."""
    s = spec.load()
    shift = shifts.check(shift)          # a shift outside the model domain is refused
    h = cellmod.library_header()
    sc = cellmod.header_scales(h)
    if sc["time"] != 1e-9 or sc["cap"] != 1e-12:
        raise CharError(f"header units {h['time_unit']}, {h['capacitive_load_unit']}: ucurve writes ns and pF")
    ref = s["reference"]
    out_cells = {}
    jobs = []
    index = {}
    for b in benches:
        blocks, metas, keys, points = [], {}, {}, {}
        c = b.cell
        i1, i2 = table_index(c.index_1, refine, positions), table_index(c.index_2, refine, positions)
        r1, r2 = c.index_1[ref["index_1_pos"]], c.index_2[ref["index_2_pos"]]
        if r1 not in i1 or r2 not in i2:
            raise CharError(f"{c.short}: the table index leaves out the reference slew {r1} ns or load {r2} pF "
                            f"(spec.toml [reference]), where the pin capacitance is measured")
        index[c.name] = (i1, i2, i1.index(r1), i2.index(r2))
        idx = 0
        for a in range(len(c.arcs)):
            for i, sl in enumerate(i1):
                for j, ld in enumerate(i2):
                    # the input charge (pin capacitance) at the reference point only
                    points[idx] = ArcPoint(a, sl, ld, shift, charge=(sl == r1 and ld == r2))
                    text, meta = arc_block(b, idx, points[idx], sig)
                    blocks.append((idx, text))
                    metas[idx] = meta
                    keys[idx] = ("arc", a, i, j)
                    idx += 1
        for k, st in enumerate(c.states() if leakage else []):
            blocks.append((idx, leak_block(b, idx, LeakPoint(st, shift), sig)))
            keys[idx] = ("leak", k)
            idx += 1
        body = bench_body(b, temp, f"{c.short} {tag} at {temp:g} C")
        costs = {i: m["cost"] / 1000.0 for i, m in metas.items()}
        jobs.append((b, spice.Job(f"char_{tag}_{c.short}", body, blocks, costs=costs), metas, keys, points))
    runs = spice.run_jobs([j[1] for j in jobs], run_dir, label=f"corner {tag}")
    results = [(b, r, metas, keys, read_arcs(b, job.body, job.name, points, r.values, metas, run_dir, sig))
               for (b, job, metas, keys, points), r in zip(jobs, runs)]
    wall = results[0][1].wall if results else 0.0
    spice_s = sum(x[1].spice_time for x in results)
    n_sims = sum(x[1].points for x in results)
    for b, r, metas, keys, arcvals in results:
        c = b.cell
        i1, i2, r1, r2 = index[c.name]
        n1, n2 = len(i1), len(i2)
        arcs = []
        for a, arc in enumerate(c.arcs):
            arcs.append({"related_pin": arc.pin, "when": arc.when if arc.conditional else "",
                         "sdf_cond": cellmod.sdf_cond_string(arc.side) if arc.conditional else "",
                         "timing_sense": arc.sense,
                         **{e: [[None] * n2 for _ in range(n1)] for e in
                            ("cell_rise", "cell_fall", "rise_transition", "fall_transition")},
                         "_cap": {}})
        leak = []
        deck = str(Path(run_dir) / f"char_{tag}_{c.short}")
        states = c.states()
        for idx, key in keys.items():
            if key[0] == "arc":
                _, a, i, j = key
                v = arcvals[idx]
                for e in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    arcs[a][e][i][j] = v[e]
                if i == r1 and j == r2:
                    arcs[a]["_cap"] = {"rise": v["rise_capacitance"], "fall": v["fall_capacitance"]}
            else:
                lv = read_leak(b, r.values[idx], deck, idx)
                leak.append({"when": cellmod.when_string(states[key[1]]), "value": lv["total"] / sc["power"],
                             "account_rel": abs(lv["account"] / lv["total"] - 1.0)})
        pins = {p: pin_caps([a["_cap"] for a, arc in zip(arcs, c.arcs) if arc.pin == p]) for p in c.inputs}
        for a in arcs:
            a.pop("_cap")
        out_cells[c.name] = {"area": c.area, "inputs": c.inputs, "output": c.output, "function": c.function,
                             "index_1": i1, "index_2": i2, "index_refine": refine,
                             "index_positions": list(positions) if positions is not None else None,
                             "index_full_1": refine_index(c.index_1, refine),
                             "index_full_2": refine_index(c.index_2, refine), "pins": pins, "arcs": arcs,
                             "leakage": leak,
                             "cell_leakage_power": sum(x["value"] for x in leak) / len(leak) if leak else None}
    l_um = spec.load()["grid"]["drawn_l_um"]
    out = {"library": f"ucurve_{s['process']['library']}__tt_{int(round(temp)):03d}C_{s['supply']['vdd']:.2f}".replace(".", "v") + f"_{tag}",
            "temperature": temp, "voltage": s["supply"]["vdd"], "process_section": s["process"]["model_section"],
            "shift": shift, "shift_si": shift_si(shift, sig, l_um),
            "sigmas": {"vth_p": sig.vth_p, "vth_n": sig.vth_n},
            "header": h, "cells": out_cells,
            "stats": {"wall_s": wall, "spice_s": spice_s, "n_sims": n_sims}}
    if centres is not None:
        refine_centres(benches, out, temp, shift, sig, run_dir, tag, base_cells=None if centres == "all" else centres)
    return out
