# ---------------------------------------------------------------------------
# ogwire/cli.py
# Command line: stages and quick-look tools
# ---------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from ogwire import formulas
from ogwire.revision import command_line, commit
from ogwire.units import UM, to_af_per_um

BUILD = Path("build")


# --- Stages -----------------------------------------------------------------

def run_stack(args):
    from ogwire import spread, stack

    data = stack.build_stack()
    stack.write_stack(data, BUILD / "stack.json")
    print(f"wrote {BUILD / 'stack.json'}")

    rows = spread.spread_table()
    (BUILD / "stack").mkdir(parents=True, exist_ok=True)
    (BUILD / "stack" / "spread.json").write_text(json.dumps(rows, indent=2) + "\n")
    report = spread.format_report(rows, data)
    if args.report:
        header = (f"# Stack readings\n\nMade by `{command_line('ogwire', ['stack', '--report', args.report])}` at commit {commit()}. "
                  "Generated file; rerun the command to renew it.\n\n")
        Path(args.report).write_text(header + report)
        print(f"wrote {args.report}")
    else:
        print(report)


def run_study(args):
    from ogwire import study, study_report

    seed = study.SEED if args.seed is None else args.seed
    count = study.COUNT if args.count is None else args.count
    result = study.run(seed, count, args.workers)
    for path in study_report.write(result, BUILD / "study"):
        print(f"wrote {path}")
    command = command_line("ogwire", ["study", *(["--seed", str(seed)] if seed != study.SEED else []),
                                      *(["--count", str(count)] if count != study.COUNT else []),
                                      *(["--report", args.report] if args.report else [])])
    header = (f"# Formula study\n\nMade by `{command}` at commit {commit()}, seed {result.seed}, "
              f"{result.count} sample geometries. Generated file; rerun the command to renew it.")
    report = study_report.format_report(result, header)
    if args.report:
        Path(args.report).write_text(report)
        print(f"wrote {args.report}")
    else:
        print(report)


def run_all(args):
    args.report = None
    run_stack(args)
    args.seed, args.count, args.workers = None, None, None
    run_study(args)


# --- Quick-look tools -------------------------------------------------------

def run_solve(args):
    from ogwire import solver

    w, t, h = args.w * UM, args.t, args.h
    if args.layer:
        from ogwire import stack

        data = stack.load_stack(BUILD / "stack.json")
        profile = stack.line_profile(data, args.layer)
        t = profile.t if t == "nom" else float(t) * UM
        h = profile.h if h == "nom" else float(h) * UM
        dielectric = profile.slabs
        medium = f"stack of {BUILD / 'stack.json'}, {args.layer}"
    else:
        t, h = float(t) * UM, float(h) * UM
        dielectric = args.er
        medium = f"er = {args.er:g}"

    result = solver.capacitance(w, t, h, dielectric, limit=float("inf"))
    print(f"w = {w / UM:g} µm  t = {t / UM:g} µm  h = {h / UM:g} µm  ({medium})")
    print(f"C                    = {to_af_per_um(result.c):.4f} aF/µm")
    print(f"Richardson estimate  = {100 * result.error:.3f} %")
    print(f"meshes               = {', '.join(f'{to_af_per_um(v):.4f}' for v in result.values)} aF/µm")
    print(f"time                 = {result.seconds:.2f} s")
    if result.error > 0.003:
        print("estimate above 0.3%: not fit for a gate", file=sys.stderr)
        return 1
    return 0


def run_formulas(args):
    w, t, h = args.w * UM, args.t * UM, args.h * UM
    results = formulas.evaluate(w, t, h, args.er)

    print(f"w/h = {args.w / args.h:.4g}  t/h = {args.t / args.h:.4g}  er = {args.er:g}")
    for name, result in results.items():
        if result.value is None:
            shown = f"not defined: {result.undefined}"
        else:
            shown = f"{to_af_per_um(result.value):10.4f} aF/µm"
        if result.ranges:
            where = "; ".join(f"{'inside' if inside else 'outside'} {r.label} ({r.claim_pct:g}%)"
                              for r, inside in result.ranges)
        else:
            where = "no stated range"
        print(f"{formulas.TITLES[name]:<31} {shown:<16}  {where}")
    return 0


# --- Entry ------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="ogwire", description="Wire characteriser for IHP SG13G2")
    sub = top.add_subparsers(dest="command", required=True)

    p = sub.add_parser("stack", help="read the kit stack, write build/stack.json and the spread table")
    p.add_argument("--report", help="write the spread report to this file (for runs/)")
    p.set_defaults(run=run_stack)

    p = sub.add_parser("study", help="formulas against the solver over a sample of w/h and t/h")
    p.add_argument("--seed", type=int, help="sample seed (default: the study's fixed seed)")
    p.add_argument("--count", type=int, help="sample geometries (default: the study's fixed count)")
    p.add_argument("--workers", type=int, help="solver processes (default: the CPUs this process may use)")
    p.add_argument("--report", help="write the study report to this file (for runs/)")
    p.set_defaults(run=run_study)

    p = sub.add_parser("all", help="run every built stage")
    p.set_defaults(run=run_all)

    p = sub.add_parser("solve", help="solver capacitance of one line (µm)")
    p.add_argument("w", type=float)
    p.add_argument("t", help="µm, or nom with --layer")
    p.add_argument("h", help="µm, or nom with --layer")
    medium = p.add_mutually_exclusive_group(required=True)
    medium.add_argument("--er", type=float)
    medium.add_argument("--layer", help="dielectric of this layer from build/stack.json")
    p.set_defaults(run=run_solve)

    p = sub.add_parser("formulas", help="each closed-form formula at one geometry (µm)")
    p.add_argument("w", type=float)
    p.add_argument("t", type=float)
    p.add_argument("h", type=float)
    p.add_argument("--er", type=float, required=True)
    p.set_defaults(run=run_formulas)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args) or 0
    except ValueError as error:
        print(f"ogwire {args.command}: {error}", file=sys.stderr)
        return 2
    except RuntimeError as error:
        # Import the solver late. It pulls in scipy, which the other commands do without.
        from ogwire.cache import CacheError
        from ogwire.solver import SolverAccuracyError
        from ogwire.study import StudyError

        if not isinstance(error, (SolverAccuracyError, CacheError, StudyError)):
            raise
        print(f"ogwire {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
