"""ucurve command line.  `ucurve <command> --help` describes each option.

  ucurve --version
        the package's version and the git commit of its source tree ("commit unknown" when it is not
        a git checkout or git is missing)
  ucurve run [--run-dir DIR] [--cells c1,c2] [--sample ci] [--no-grid] [--no-checks]
        the main job on the embedded default: the cells of spec.toml [cells] written, at the sign-off
        temperature (and the kit-comparison one), Liberty corners, grid, surfaces, sign-off checks,
        report; --sample ci runs the fixed sample of CI (spec.toml [ci_sample]) instead of every point
  ucurve liberty --shift dvth_p=1,dvth_n=-1,dl_p=0,dl_n=0 [--temp C] [--cells ...] [--run-dir DIR] [--out FILE]
        a Liberty corner at a device shift (sigma units), from ngspice runs at that shift: every cell
        it writes is simulated again (minutes); it says what it runs before it starts, and prints
        progress lines on stderr
  ucurve estimate --surfaces FILE --cell xor2_1 --shift dvth_p=1,...
        instant estimate of delay and leakage at a shift from the surfaces
  ucurve optimize --surfaces FILE --cell nor3_2 [--plane vth|length|vth_states|length_states|four|all]
        the constant-delay leakage extremes of a cell on its surfaces (no ngspice): equations (10)
        and (11) of the paper on the threshold plane and on the length plane, the same planes and
        the four axes with P by the states; each least and greatest point in sigma, volts and
        metres with the surfaces' values
  ucurve kitcompare [--models combined|ngspice] [--run-dir DIR] [--cells ...]
        the kit median: the 25 C corner at zero shift against the kit's own tables, with either of
        the kit's model sets
  ucurve report [--run-dir DIR]
        the run's report again (after the planted faults have added their findings)
  ucurve plot [--run-dir DIR]
        pictures of a run: grid scatter of delay change against ln(leakage ratio), surface contours
  ucurve unmet [--run-dir DIR]
        the list of unmet figures

Shifts are in sigma units of each axis: dvth_p and dvth_n are a change of |Vth| of the PMOS and
the NMOS (positive = higher threshold), dl_p and dl_n a change of the drawn length; the model
domain (spec.toml [domain]) bounds each axis.
"""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
from pathlib import Path

from . import __version__, spec
from .sim import shifts, spice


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


def known_cells() -> list[str]:
    """The cells ucurve characterises (spec.toml [cells] written and later), by short name."""
    s = spec.load()["cells"]
    return sorted(set(s["written"]) | set(s["later"]))


def parse_cells(text: str | None) -> list[str] | None:
    """Short names of a comma-separated list of cells, each given by its short name (xor2_1) or by
    its full name (sky130_fd_sc_hd__xor2_1); None for no list (every written cell).  A cell that
    ucurve does not know, or a library prefix other than the kit's, is refused with the list of the
    cells it knows."""
    if not text:
        return None
    lib = spec.load()["process"]["library"]
    known = known_cells()
    listing = f"the cells it knows: {', '.join(known)} (short names, or full names {lib}__<cell>)"
    out = []
    for c in text.split(","):
        c = c.strip()
        short = spec.short_name(c) if c.startswith(lib + "__") else c
        if "__" in c and not c.startswith(lib + "__"):
            try:
                spec.check_library(c.split("__")[0])
            except spec.SpecError as e:
                raise spec.SpecError(f"cell {c!r}: {e}; {listing}") from None
        if short not in known:
            raise ValueError(f"unknown cell {c!r}: not a cell of {lib} that ucurve characterises; {listing}")
        out.append(short)
    return out


def source_commit(folder: Path | None = None) -> str:
    """The text "commit <hash>" of the git checkout that holds the package (the package's parent
    folder, or `folder`), by `git rev-parse --short HEAD`, with " with uncommitted changes" when git
    reports changes to tracked files; "commit unknown (<why>)" when that folder has no .git, git is
    missing or git fails."""
    here = Path(__file__).resolve().parent.parent if folder is None else Path(folder)
    if not (here / ".git").exists():
        return f"commit unknown ({here} is not a git checkout: no .git there)"

    def git(*args):
        return subprocess.run(["git", "-C", str(here), *args], capture_output=True, text=True, timeout=10,
                              stdin=subprocess.DEVNULL)
    try:
        r = git("rev-parse", "--short", "HEAD")
        if r.returncode != 0 or not r.stdout.strip():
            why = (r.stderr.strip().splitlines() or [f"exit {r.returncode}"])[-1]
            return f"commit unknown (git rev-parse in {here}: {why})"
        out = "commit " + r.stdout.strip()
        st = git("status", "--porcelain", "--untracked-files=no")
    except FileNotFoundError:
        return "commit unknown (git is not on PATH)"
    except (OSError, subprocess.SubprocessError) as e:
        return f"commit unknown (git: {e})"
    if st.returncode == 0 and st.stdout.strip():
        out += " with uncommitted changes"
    return out


def version_text() -> str:
    return f"ucurve {__version__}, {source_commit()}"


class _Version(argparse.Action):
    """--version: the version and the commit, found only when asked for (git runs then)."""
    def __init__(self, option_strings, dest=argparse.SUPPRESS, default=argparse.SUPPRESS, help=None):
        super().__init__(option_strings=option_strings, dest=dest, default=default, nargs=0, help=help)

    def __call__(self, parser, namespace, values, option_string=None):
        print(version_text())
        parser.exit()


def liberty_plan(cells: list[str], temp: float, shift: dict) -> str:
    """What `ucurve liberty` runs, said before it starts: the cells, the ngspice steps and the
    corner's number of points, from the code's own steps (pipeline.nominal_vth, prepare_all,
    charz.characterize) and the kit's Liberty (arcs, index points, input states)."""
    from . import pipeline
    from .kit import cells as cellmod
    from .sim import charz, spice
    s = spec.load()
    refine = s["liberty"]["index_refine_signoff"]
    n_tran = n_arcs = n_states = n_cells = 0
    sizes = set()
    for c in cells:
        cl = cellmod.load_cell(c)
        n1 = len(charz.table_index(cl.index_1, refine, None))
        n2 = len(charz.table_index(cl.index_2, refine, None))
        sizes.add(f"{n1} x {n2}")
        n_arcs += len(cl.arcs)
        n_tran += len(cl.arcs) * n1 * n2
        n_cells += len(cl.arcs) * (n1 - 1) * (n2 - 1)
        n_states += len(cl.states())
    temps = pipeline.vth_temperatures()
    shift_text = ",".join(f"{k}={v:g}" for k, v in shift.items())
    def count(k: int, what: str) -> str:
        return f"{k} {what}" if k == 1 else f"{k} {what}s"
    w = spice.workers()
    which = "the cell" if len(cells) == 1 else f"each of the {len(cells)} cells"
    return (f"ucurve liberty: re-simulates with ngspice {which} it writes ({', '.join(cells)}) at {temp:g} C "
            f"and the shift {shift_text} (sigma units), on {count(w, 'ngspice worker')}; this can take minutes:\n"
            f"  1. the nominal |Vth| of both device types at {', '.join(f'{x:g}' for x in temps)} C "
            f"({2 * len(temps)} DC sweeps);\n"
            f"  2. each cell's extraction with Magic and the discovery of its devices' model bins and nominal "
            f"delvto and xl (one ngspice process a cell);\n"
            f"  3. the corner: {count(n_tran, 'transient point')} ({count(n_arcs, 'timing arc')}, each at "
            f"{' or '.join(sorted(sizes))} input slews by output loads; a point whose output has not settled is "
            f"run again with a longer hold) and {count(n_states, 'leakage operating point')} (one an input "
            f"state), {n_tran + n_states} points in all;\n"
            f"  4. the centre of every table cell of every arc ({count(n_cells, 'point')}), and where a centre misses "
            f"the unseen-point limit the cell halved on one axis, its new row or column and new centres simulated, "
            f"at most {s['liberty']['centre_max_added']} values added per axis of a cell.\n"
            f"  Progress lines \"<step>: <done>/<total> points, <seconds> s\" follow on stderr, at most one every "
            f"{spice.PROGRESS_EVERY_S:g} s for each step and one when a step is done.")


def _shift_help(vth_from: str) -> str:
    """The help of a --shift option, from the specification (sigma values, model domain)."""
    s = spec.load()
    g = s["grid"]
    dom = shifts.domain()
    rng = ", ".join(f"{a} {lo:g} to {hi:g}" for a, (lo, hi) in dom.items())
    return (f"the device shift: axis=value items separated by commas, in sigma units, e.g. "
            f"dvth_p=1,dvth_n=-1,dl_p=0,dl_n=0; an axis not given is 0.  dvth_p, dvth_n: a change of |Vth| of "
            f"the PMOS, the NMOS (positive = higher threshold), 3 sigma = {g['vth_3sigma_frac'] * 100:g} %% of "
            f"the device type's nominal |Vth| ({vth_from}); dl_p, dl_n: a change of the drawn length of the "
            f"PMOS, the NMOS, 3 sigma = {g['l_3sigma_frac'] * 100:g} %% of the device's drawn length (SPICE "
            f"xl of its model bin).  A shift outside the model domain (spec.toml [domain], sigma) is refused: "
            f"{rng}")


def _run_dir_help(what: str) -> str:
    return f"{what} (default: %(default)s)"


def build_parser() -> argparse.ArgumentParser:
    s = spec.load()
    lib = s["process"]["library"]
    written = ", ".join(s["cells"]["written"])
    cells_help = (f"comma-separated cells, each by its short name (xor2_1) or its full name ({lib}__xor2_1); "
                  f"a cell ucurve does not know is refused with the list of those it knows (default: every "
                  f"written cell of spec.toml [cells]: {written})")
    ap = argparse.ArgumentParser(prog="ucurve", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--version", action=_Version,
                    help="print ucurve's version and the git commit of its source tree, then exit")
    sub = ap.add_subparsers(dest="cmd", required=True, metavar="command",
                            help="one of the commands below; `ucurve <command> --help` describes its options")
    r = sub.add_parser("run", help="the main job: Liberty corners, shift grid, surfaces, sign-off checks, report")
    r.add_argument("--run-dir", default="run", metavar="DIR",
                   help=_run_dir_help("folder of the run: extracted netlists, ngspice decks and output, "
                                      "lib/ucurve_<corner>.lib, surfaces.json, checks.json, report.md, plots/"))
    r.add_argument("--cells", metavar="CELL,...", help=cells_help)
    r.add_argument("--sample", choices=["ci"],
                   help="ci: the fixed sample that CI runs (spec.toml [ci_sample]): every cell, arc and input "
                        "state, the 125 C tables at a sample of the index points, the grid's arcs of each "
                        "cell's first input pin only (default: the full job, every point)")
    r.add_argument("--no-grid", action="store_true",
                   help="make no shift grid and no surfaces, only the Liberty corners; the sign-off checks "
                        "that judge the surfaces then stand as not run, and the run fails (exit 1)")
    r.add_argument("--no-checks", action="store_true",
                   help="run the simulation stages only (nominal |Vth|, model domain, Liberty corners and, "
                        "without --no-grid, the grid and surfaces): no sign-off checks, no report and no "
                        "plots; exit 0 when those stages succeed")
    signoff = float(s["temperature"]["signoff"])
    rc_corners = ", ".join(p[0] for p in s["corner_rc"]["pairs"])
    lb = sub.add_parser("liberty", help="a Liberty corner at a device shift, simulated again with ngspice (minutes)")
    lb.add_argument("--shift", required=True, metavar="AXIS=SIGMA,...", help=_shift_help(
        f"the run's own, measured at {s['devices']['vth_temperature']:g} C, the models' tnom"))
    lb.add_argument("--temp", type=float, metavar="C",
                    help=f"temperature of the corner in C: one whose operating conditions have a corner-RC "
                         f"pair in spec.toml [corner_rc] ({rc_corners}) (default: {signoff:g}, the sign-off "
                         f"temperature)")
    lb.add_argument("--cells", metavar="CELL,...", help=cells_help)
    lb.add_argument("--run-dir", default="run_liberty", metavar="DIR",
                    help=_run_dir_help("folder of the run: extracted netlists, ngspice decks and output, "
                                       "char_shift.json and the Liberty lib/ucurve_shift.lib"))
    lb.add_argument("--out", metavar="FILE",
                    help="also write the Liberty to this file (default: only RUN_DIR/lib/ucurve_shift.lib)")
    es = sub.add_parser("estimate", help="delay and leakage of a cell at a shift, from the surfaces (no ngspice)")
    es.add_argument("--surfaces", default="run/surfaces.json", metavar="FILE",
                    help="a surfaces file of `ucurve run` (surfaces.json, docs/FORMATS.md) (default: %(default)s)")
    es.add_argument("--cell", required=True, metavar="CELL", help="the cell's short name, e.g. xor2_1")
    es.add_argument("--shift", required=True, metavar="AXIS=SIGMA,...",
                    help=_shift_help("the one stored in the surfaces file"))
    op = sub.add_parser("optimize", help="the constant-delay leakage extremes of a cell, on its surfaces")
    op.add_argument("--surfaces", default="run/surfaces.json", metavar="FILE",
                    help="a surfaces file of `ucurve run` (surfaces.json) (default: %(default)s)")
    op.add_argument("--cell", required=True, metavar="CELL", help="the cell's short name, e.g. nor3_2")
    op.add_argument("--plane", choices=["vth", "length", "vth_states", "length_states", "four", "all"], default="all",
                    help="vth: (dVthP, dVthN) by equations (10) and (11); length: (LP, LN) likewise; vth_states, "
                         "length_states: the same planes with P by the states; four: all four axes; all: every "
                         "problem (default: %(default)s)")
    kc = sub.add_parser("kitcompare", help="the kit median: the 25 C corner at zero shift against the kit's tables")
    kc.add_argument("--models", choices=["combined", "ngspice"], default="combined",
                    help="the kit's SPICE model set: combined (spec.toml [process] model_lib, the one every "
                         "run uses) or ngspice (model_lib_ngspice) (default: %(default)s)")
    kc.add_argument("--run-dir", default="run_kitcompare", metavar="DIR",
                    help=_run_dir_help("folder of the run: extracted netlists, ngspice decks and output, "
                                       "char_nom25.json"))
    kc.add_argument("--cells", metavar="CELL,...", help=cells_help)
    for name, what in (("report", "the run's report again (report.md; after the planted faults, their findings too)"),
                       ("plot", "pictures of a run (RUN_DIR/plots/*.png)"),
                       ("unmet", "the list of unmet figures")):
        x = sub.add_parser(name, help=what)
        x.add_argument("--run-dir", default="run", metavar="DIR", help=_run_dir_help("folder of a run of `ucurve run`"))
    return ap


def main(argv=None) -> int:
    ap = build_parser()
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
                    for p in plots.plot_run(Path(a.run_dir), workers=spice.workers()):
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
            # what it runs, before the first ngspice run (the steps below print their progress lines on stderr)
            print(liberty_plan(cells, temp, shift), file=sys.stderr, flush=True)
            run_dir = Path(a.run_dir)
            run_dir.mkdir(parents=True, exist_ok=True)
            sig, _ = pipeline.nominal_vth(run_dir)
            benches = pipeline.prepare_all(cells, run_dir)
            tag = "shift"
            ch = charz.characterize(benches, temp, shift, sig, run_dir, tag,
                                    refine=spec.load()["liberty"]["index_refine_signoff"], centres="all")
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
            from .sim import charz   # spice: the module's own import (a local one here made every other
            #                          branch of main read an unbound name)
            cells = parse_cells(a.cells) or list(spec.load()["cells"]["written"])   # refused before anything is written
            if a.models == "ngspice":
                spice.MODEL_LIB_KEY = "model_lib_ngspice"
            run_dir = Path(a.run_dir)
            run_dir.mkdir(parents=True, exist_ok=True)
            sig = shifts.Sigmas(1.0, 1.0)          # zero shift: the sigmas are not used
            benches = pipeline.prepare_all(cells, run_dir, discover=False)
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
            for p in plots.plot_run(Path(a.run_dir), workers=spice.workers()):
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
