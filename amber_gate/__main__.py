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

    args = parser.parse_args(argv)
    return args.handler(args)


if __name__ == "__main__":
    sys.exit(main())
