"""Layout step: extract each cell from the kit's Magic layout into the run folder.

Magic runs with the kit's magicrc on a copy of the cell's .mag in the run folder, so that
nothing is written into $PDK_ROOT.  ext2spice writes device areas and perimeters (ad/as/pd/ps)
and every parasitic capacitance (cthresh 0).
"""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import spec


class ExtractError(RuntimeError):
    pass


@dataclass
class Device:
    name: str            # instance inside the cell subcircuit, e.g. X0
    d: str
    g: str
    s: str
    b: str
    model: str           # sky130_fd_pr__nfet_01v8 ...
    params: dict         # w, l, ad, as, pd, ps ... as floats (netlist units, scaled by .option scale)

    @property
    def kind(self) -> str:
        if "pfet" in self.model:
            return "p"
        if "nfet" in self.model:
            return "n"
        raise ExtractError(f"device {self.name}: model {self.model} is neither nfet nor pfet")


@dataclass
class Netlist:
    cell: str
    path: Path
    ports: list
    devices: list
    caps: int


_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)


def parse_netlist(path: Path, cell: str) -> Netlist:
    text = Path(path).read_text()
    ports, devs, caps, inside = None, [], 0, False
    for ln, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        m = _SUBCKT.match(line)
        if m:
            if m.group(1) == cell:
                ports = m.group(2).split()
                inside = True
            continue
        if line.lower().startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        f = line.split()
        if f[0][0] in "Xx":
            pos = [t for t in f[1:] if "=" not in t]
            kv = [t for t in f[1:] if "=" in t]
            if len(pos) != 5:
                raise ExtractError(f"{path}:{ln}: device line with {len(pos)} nodes: {line}")
            params = {}
            for t in kv:
                k, v = t.split("=", 1)
                params[k.lower()] = float(v)
            for need in ("w", "l"):
                if need not in params:
                    raise ExtractError(f"{path}:{ln}: device without {need}: {line}")
            devs.append(Device(f[0], pos[0], pos[1], pos[2], pos[3], pos[4], params))
        elif f[0][0] in "Cc":
            caps += 1
        else:
            raise ExtractError(f"{path}:{ln}: unexpected line in {cell}: {line}")
    if ports is None:
        raise ExtractError(f"{path}: no .subckt {cell}")
    if not devs:
        raise ExtractError(f"{path}: {cell} has no devices")
    return Netlist(cell, Path(path), ports, devs, caps)


MAGIC_SCRIPT = """\
load {mag}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {out}
quit -noprompt
"""


def extract_cell(short: str, run_dir: Path) -> Netlist:
    """Extract one cell into run_dir/extract/<short>/; returns the parsed netlist."""
    if not shutil.which("magic"):
        raise ExtractError("magic is not on PATH")
    name = spec.cell_name(short)
    src = spec.kit_path("mag_dir") / f"{name}.mag"
    if not src.is_file():
        raise ExtractError(f"no layout {src}")
    work = Path(run_dir) / "extract" / short
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(src, work / src.name)
    out = work / f"{short}.spice"
    if out.exists():
        out.unlink()
    (work / "extract.tcl").write_text(MAGIC_SCRIPT.format(mag=src.name, out=out.name))
    rc = spec.kit_path("magicrc")
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"],
                       cwd=work, capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    (work / "magic.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not out.is_file():
        raise ExtractError(f"magic failed on {name} (exit {r.returncode}); see {work/'magic.log'}")
    if str(spec.pdk_root()) in (r.stdout + r.stderr).split("Extracting", 1)[-1].split("\n", 1)[0]:
        raise ExtractError(f"magic wrote its extraction below $PDK_ROOT for {name}")
    return parse_netlist(out, name)
