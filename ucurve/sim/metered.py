"""A metered copy of an extracted cell: a 0 V source in series with every device terminal.

The copy is electrically the same circuit.  Its source currents give each device's terminal
currents, so a device's DC dissipation is sum(V_terminal * I_into_terminal), and the sum over all
devices equals the power delivered by the bench's sources exactly (Tellegen).  Node names are
sanitised ('#' -> '_h') so that ngspice's vector names can be read back.
"""
from __future__ import annotations

from pathlib import Path

from ..kit.extract import Netlist

TERMS = ("d", "g", "s", "b")


def node(n: str) -> str:
    return n.replace("#", "_h")


def write_metered(net: Netlist, out: Path) -> tuple[str, list]:
    """Write the metered subcircuit; returns (its name, [(device, {terminal: original node})])."""
    name = net.cell + "_metered"
    lines = [f"* metered copy of {net.cell} written by ucurve.sim.metered", f".subckt {name} " + " ".join(net.ports)]
    meta = []
    for d in net.devices:
        tag = d.name.lower()
        nodes = {"d": d.d, "g": d.g, "s": d.s, "b": d.b}
        inner = {t: f"{tag}_{t}" for t in TERMS}
        params = " ".join(f"{k}={v:.9g}" for k, v in d.params.items())
        lines.append(f"{d.name} {inner['d']} {inner['g']} {inner['s']} {inner['b']} {d.model} {params}")
        for t in TERMS:
            lines.append(f"Vm_{tag}_{t} {node(nodes[t])} {inner[t]} 0")
        meta.append((d, {t: node(nodes[t]) for t in TERMS}))
    # parasitic capacitors carry no DC current: copied as they are
    src = Path(net.path).read_text().splitlines()
    inside = False
    for raw in src:
        s = raw.strip()
        if s.lower().startswith(".subckt") and s.split()[1] == net.cell:
            inside = True
            continue
        if s.lower().startswith(".ends"):
            inside = False
        if inside and s[:1] in ("C", "c"):
            f = s.split()
            lines.append(f"{f[0]} {node(f[1])} {node(f[2])} {' '.join(f[3:])}")
    lines.append(".ends")
    out = Path(out)
    out.write_text("\n".join(lines) + "\n")
    return name, meta
