"""ucurve command line.

  ucurve run [--run-dir DIR] [--cells c1,c2] [--sample ci] [--no-grid] [--no-checks]
        the main job on the embedded default: the cells of spec.toml [cells] written, at the sign-off
        temperature (and the kit-comparison one), Liberty corners, grid, surfaces, sign-off checks,
        report; --sample ci runs the fixed sample of CI (spec.toml [ci_sample]) instead of every point
  ucurve liberty --shift dvth_p=1,dvth_n=-1,dl_p=0,dl_n=0 [--temp C] [--cells ...] [--out FILE]
        a Liberty corner at a device shift (sigma units), from ngspice runs at that shift
  ucurve estimate --surfaces FILE --cell xor2_1 --shift dvth_p=1,...
        instant estimate of delay and leakage at a shift from the surfaces
  ucurve optimize --surfaces FILE --cell nor3_2 [--plane vth|length|vth_states|length_states|four|all]
        the constant-delay leakage extremes of a cell on its surfaces (no ngspice): equations (10)
        and (11) of the paper on the threshold plane and on the length plane, the same planes and
        the four axes with P by the states; each least and greatest point in sigma, volts and
        metres with the surfaces' values
  ucurve report [--run-dir DIR]
        the run's report again (after the planted faults have added their findings)
  ucurve plot [--run-dir DIR]
        pictures of a run: grid scatter of delay change against ln(leakage ratio), surface contours
  ucurve unmet [--run-dir DIR]
        the list of unmet figures
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import spec
from .sim import shifts


def parse_shift(text: str) -> dict:
    out = {}
    if text.strip():
        for item in text.split(","):
            if "=" not in item:
                raise ValueError(f"shift item {item!r} is not axis=value (axes: {', '.join(shifts.AXES)})")
            k, v = item.split("=", 1)
            try:
                out[k.strip()] = float(v)
            except ValueError:
                raise ValueError(f"shift {k.strip()} = {v!r} is not a number") from None
    return shifts.check(out)


def parse_cells(text: str | None) -> list[str] | None:
    if not text:
        return None
    s = spec.load()
    known = set(s["cells"]["written"]) | set(s["cells"]["later"])
    out = []
    for c in text.split(","):
        c = c.strip()
        short = spec.short_name(c) if c.startswith(s["process"]["library"] + "__") else c
        if "__" in c and not c.startswith(s["process"]["library"] + "__"):
            spec.check_library(c.split("__")[0])
        if short not in known:
            raise ValueError(f"unknown cell {c!r}; cells: {', '.join(sorted(known))}")
        out.append(short)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="ucurve", description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--run-dir", default="run")
    r.add_argument("--cells")
    r.add_argument("--sample", choices=["ci"])
    r.add_argument("--no-grid", action="store_true")
    r.add_argument("--no-checks", action="store_true")
    lb = sub.add_parser("liberty")
    lb.add_argument("--shift", required=True)
    lb.add_argument("--temp", type=float)
    lb.add_argument("--cells")
    lb.add_argument("--run-dir", default="run_liberty")
    lb.add_argument("--out")
    es = sub.add_parser("estimate")
    es.add_argument("--surfaces", default="run/surfaces.json")
    es.add_argument("--cell", required=True)
    es.add_argument("--shift", required=True)
    op = sub.add_parser("optimize", help="the constant-delay leakage extremes of a cell, on its surfaces")
    op.add_argument("--surfaces", default="run/surfaces.json", help="a surfaces file of `ucurve run` (surfaces.json)")
    op.add_argument("--cell", required=True, help="the cell's short name, e.g. nor3_2")
    op.add_argument("--plane", choices=["vth", "length", "vth_states", "length_states", "four", "all"], default="all",
                    help="vth: (dVthP, dVthN) by equations (10) and (11); length: (LP, LN) likewise; vth_states, "
                         "length_states: the same planes with P by the states; four: all four axes; all: every "
                         "problem (default)")
    kc = sub.add_parser("kitcompare")
    kc.add_argument("--models", choices=["combined", "ngspice"], default="combined")
    kc.add_argument("--run-dir", default="run_kitcompare")
    kc.add_argument("--cells")
    rp = sub.add_parser("report")
    rp.add_argument("--run-dir", default="run")
    pl = sub.add_parser("plot")
    pl.add_argument("--run-dir", default="run")
    um = sub.add_parser("unmet")
    um.add_argument("--run-dir", default="run")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "run":
            from . import pipeline
            cells = parse_cells(a.cells)
            pipeline.run(Path(a.run_dir), cells, do_grid=not a.no_grid, sample=a.sample,
                         command="ucurve " + " ".join(argv if argv is not None else sys.argv[1:]))
            if not a.no_checks:
                from .signoff import run as signoff_run
                res = signoff_run.run_all(Path(a.run_dir))
                if not a.no_grid:
                    from .signoff import plots
                    for p in plots.plot_run(Path(a.run_dir)):
                        print(f"ucurve: wrote {p}")
                print(res["report_text"])
                return 0 if res["ok"] else 1
            return 0
        if a.cmd == "liberty":
            from . import pipeline
            from .sim import charz, vth
            shift = parse_shift(a.shift)
            s = spec.load()
            cells = parse_cells(a.cells) or list(s["cells"]["written"])
            temp = a.temp if a.temp is not None else s["temperature"]["signoff"]
            if not (-55.0 <= temp <= 175.0):
                raise ValueError(f"temperature {temp} C is outside -55..175 C")
            from .liberty import write as libwrite
            try:   # the corner needs a corner-RC pair of the specification, before anything is simulated
                libwrite.corner_rc(libwrite.corner_name(s["process"]["model_section"], temp, s["supply"]["vdd"]))
            except libwrite.LibertyWriteError as e:
                raise ValueError(str(e)) from None
            run_dir = Path(a.run_dir)
            run_dir.mkdir(parents=True, exist_ok=True)
            sig, _ = pipeline.nominal_vth(run_dir)
            benches = pipeline.prepare_all(cells, run_dir)
            tag = "shift"
            ch = charz.characterize(benches, temp, shift, sig, run_dir, tag,
                                    refine=spec.load()["liberty"]["index_refine_signoff"])
            info = pipeline.run_info("ucurve " + " ".join(argv if argv is not None else sys.argv[1:]))
            lib = pipeline.write_corner(ch, run_dir, tag, info, vth.method_text())
            if a.out:
                Path(a.out).write_text(lib.read_text())
                lib = Path(a.out)
            print(f"ucurve: wrote {lib}")
            return 0
        if a.cmd == "estimate":
            from .rsm import surfaces
            shift = parse_shift(a.shift)
            surf = surfaces.read(Path(a.surfaces))
            est = surfaces.estimate(surf, a.cell, shift)
            print(json.dumps(est, indent=1))
            for x in est["excluded"]:
                print(f"ucurve: estimate refuses {a.cell} {x}", file=sys.stderr)
            return 0
        if a.cmd == "optimize":
            from .rsm import optimum, surfaces
            surf = surfaces.read(Path(a.surfaces))
            probs = optimum.PROBLEMS if a.plane == "all" else (a.plane,)
            print(optimum.render(optimum.solve_cell(surf, a.cell, probs), surf))
            return 0
        if a.cmd == "kitcompare":
            from . import pipeline
            from .signoff import check_kit
            from .sim import charz, spice
            if a.models == "ngspice":
                spice.MODEL_LIB_KEY = "model_lib_ngspice"
            run_dir = Path(a.run_dir)
            run_dir.mkdir(parents=True, exist_ok=True)
            sig = shifts.Sigmas(1.0, 1.0)          # zero shift: the sigmas are not used
            benches = pipeline.prepare_all(parse_cells(a.cells) or list(spec.load()["cells"]["written"]), run_dir,
                                           discover=False)
            temp, shift = pipeline.corner_def("nom25")
            ch = charz.characterize(benches, temp, shift, sig, run_dir, "nom25", leakage=False)
            (run_dir / "char_nom25.json").write_text(json.dumps(ch))
            k = check_kit.check_kit_median(ch)
            print(f"kit median with the {a.models} models ({spice.MODEL_LIB_KEY}):")
            for g, v in k["groups"].items():
                print(f"  {g}: median {v['median']*100:.1f} %, max {v['max']*100:.1f} %")
            return 0
        if a.cmd == "report":
            from .signoff import report
            d = Path(a.run_dir) / "checks.json"
            if not d.is_file():
                raise FileNotFoundError(f"{d}: no checks of a run there (run `ucurve run` first)")
            print(report.write(Path(a.run_dir), json.loads(d.read_text())))
            return 0
        if a.cmd == "plot":
            from .signoff import plots
            for p in plots.plot_run(Path(a.run_dir)):
                print(f"ucurve: wrote {p}")
            return 0
        if a.cmd == "unmet":
            from .signoff import unmet
            print(unmet.render(unmet.collect(Path(a.run_dir))))
            return 0
    except (ValueError, KeyError, FileNotFoundError, spec.SpecError) as e:   # OptimumError is a ValueError
        print(f"ucurve: error: {e.args[0] if isinstance(e, KeyError) and e.args else e}", file=sys.stderr)
        return 2
    return 2


if __name__ == "__main__":
    sys.exit(main())
