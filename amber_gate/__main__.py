# amber-gate command line

import argparse
import sys
from pathlib import Path


def characterise_command(args):
    from . import characterise
    for name in args.cells:
        characterise.characterise(name, args.corner, args.jobs)
    return 0


def liberty_command(args):
    from . import cells, liberty, measure, spice
    for name in args.cells:
        cell = cells.cell(name)
        source = measure.path_for(spice.ROOT, args.corner, cell.name).relative_to(spice.ROOT)
        target = Path(args.out) / args.corner / f"{cell.name}.lib"
        target.parent.mkdir(parents=True, exist_ok=True)
        liberty.write_cell_file(source, target)
        print(f"wrote {target}", file=sys.stderr)
    return 0


def merge_command(args):
    from . import liberty
    liberty.merge([Path(path) for path in args.files], Path(args.out))
    print(f"wrote {args.out} from {len(args.files)} files", file=sys.stderr)
    return 0


def sample_command(args):
    from . import sample
    sample.build(args.sample, simulate=not args.liberty_only, jobs=args.jobs)
    return 0


def pending_command(args):
    from . import pending
    return 0 if pending.check(args.list, args.measure) else 1


def raw_command(args):
    from . import raw
    try:
        plots = raw.read_raw(args.file)
    except raw.RawError as error:
        print(f"raw: {error}", file=sys.stderr)
        return 1
    for number, plot in enumerate(plots, 1):
        print(f"plot {number}: {plot.name} ({' '.join(sorted(plot.flags))}, "
              f"{plot.points} points)")
        for name, kind in plot.variables:
            print(f"    {name}  {kind}")
    return 0


def log_command(args):
    from . import log, raw
    try:
        text = Path(args.file).read_text()
    except OSError as error:
        print(f"log: {args.file}: {error.strerror}", file=sys.stderr)
        return 1
    verdict = log.classify(text, args.status)
    if not verdict.ok:
        print(f"failed: {verdict.reason}" + (f": {verdict.line}" if verdict.line else ""))
        return 1

    # check the row count of the run's raw file
    if args.raw:
        try:
            plots = raw.read_raw(args.raw)
            if len(plots) != 1:
                raise log.LogError(f"{args.raw} holds {len(plots)} plots, expected 1")
            log.check_rows(plots[0], args.analysis, args.reltol)
        except (raw.RawError, log.LogError) as error:
            print(f"failed: row count: {error}")
            return 1
    print(f"ok: {verdict.reason}")
    return 0


def study_command(args):
    from . import studies
    missed = studies.main(args.out, args.report,
                          command=" ".join(["python -m amber_gate", *sys.argv[1:]]))
    for text in missed:
        print(f"FAIL {text}")
    print("studies: " + ("FAIL" if missed else "PASS"))
    return 1 if missed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m amber_gate")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterise", help="simulate cells and write measurement files")
    run.add_argument("cells", nargs="+")
    run.add_argument("--corner", default="tt")
    run.add_argument("--jobs", type=int, default=None)
    run.set_defaults(handler=characterise_command)

    write = commands.add_parser("liberty", help="write per-cell Liberty from measurement files")
    write.add_argument("cells", nargs="+")
    write.add_argument("--corner", default="tt")
    write.add_argument("--out", default="lib")
    write.set_defaults(handler=liberty_command)

    join = commands.add_parser("merge", help="merge per-cell Liberty files into one library")
    join.add_argument("files", nargs="+")
    join.add_argument("--out", required=True)
    join.set_defaults(handler=merge_command)

    pick = commands.add_parser("sample", help="rebuild the CI sample and merge it with the "
                                              "committed cells")
    pick.add_argument("--sample", default="signoff/ci_sample")
    pick.add_argument("--liberty-only", action="store_true",
                      help="rewrite Liberty from existing measurement files")
    pick.add_argument("--jobs", type=int, default=None)
    pick.set_defaults(handler=sample_command)

    rows = commands.add_parser("pending", help="check the pending list against the gates and "
                                               "the withheld arcs")
    rows.add_argument("--list", default="signoff/pending")
    rows.add_argument("--measure", default="build/measure")
    rows.set_defaults(handler=pending_command)

    reader = commands.add_parser("raw", help="list the plots and vectors of a raw file")
    reader.add_argument("file")
    reader.set_defaults(handler=raw_command)

    judge = commands.add_parser("log", help="classify an ngspice log")
    judge.add_argument("file")
    judge.add_argument("--status", type=int, default=None, help="ngspice's exit status")
    judge.add_argument("--raw", help="raw file of the same run, whose rows are checked")
    judge.add_argument("--command", dest="analysis",
                       help="the analysis command that wrote --raw")
    judge.add_argument("--reltol", type=float, default=1e-3)
    judge.set_defaults(handler=log_command)

    study = commands.add_parser("study", help="run the nested-sweep and RC studies")
    study.add_argument("--out", default="build/studies")
    study.add_argument("--report", help="write the report here as well")
    study.set_defaults(handler=study_command)

    args = parser.parse_args(argv)
    if args.command == "log" and bool(args.raw) != bool(args.analysis):
        parser.error("--raw and --command go together")
    return args.handler(args)


if __name__ == "__main__":
    sys.exit(main())
