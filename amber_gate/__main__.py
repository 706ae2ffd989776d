# amber-gate command line

import argparse
import os
import shlex
import sys
from pathlib import Path

from . import cells, kit


class UsageError(Exception):
    pass


def characterise_command(args):
    from . import characterise, plan
    rows = plan.reruns(args.rerun, args.corner)
    names = [cells.cell(name).name for name in args.cells]
    for name in sorted(set(rows) - set(names)):
        raise UsageError(f"rerun row for {name}, which is not characterised here")
    for name in names:
        characterise.characterise(name, args.corner, args.jobs, rounds=rows.get(name),
                                  netlist=args.netlist)
    return 0


def extract_command(args):
    from . import extract
    names = [cells.cell(name).name for name in args.cells]
    return extract.main(names, Path(args.out))


def liberty_command(args):
    from . import kitmedian, liberty, measure, spice
    kit.corner(args.corner, args.netlist)
    library = liberty.kind_folder(args.out, args.netlist)
    for name in args.cells:
        cell = cells.cell(name)
        source = measure.path_for(spice.ROOT, args.corner, cell.name,
                                  args.netlist).relative_to(spice.ROOT)
        if not (spice.ROOT / source).is_file():
            raise UsageError(f"{source} is missing; make it with "
                             f"make measure CELLS_{args.corner}={cell.name}")
        target = library / args.corner / f"{cell.name}.lib"
        target.parent.mkdir(parents=True, exist_ok=True)
        liberty.write_cell_file(spice.ROOT / source, target)

        # Leave a cell over the kit median out of the library
        figure, placed = kitmedian.place(target, args.corner, library, netlist=args.netlist)
        verdict = "left out" if placed != target else "in the library"
        print(f"wrote {placed}: kit median {figure.median_pct:.2f} % over {figure.entries} "
              f"entries, {verdict}", file=sys.stderr)
    return 0


def plan_command(args):
    from . import plan, spice
    selection = [(words[0], words[1:]) for words in args.cells]
    extracted = [(words[0], words[1:]) for words in args.extracted]
    rerun_rows = {corner: entries.split() for corner, entries in args.rerun}
    extracted_reruns = {corner: entries.split() for corner, entries in args.extracted_rerun}
    plan.plan(selection, rerun_rows, spice.ROOT, args.stamps, extracted, extracted_reruns)
    return 0


def stale_command(args):
    from . import plan, spice
    rerun_rows = {corner: entries.split() for corner, entries in args.rerun}
    extracted_reruns = {corner: entries.split() for corner, entries in args.extracted_rerun}
    return plan.stale_main(args.library, rerun_rows, args.list, spice.ROOT, extracted_reruns)


def median_command(args):
    from . import kitmedian
    return kitmedian.main(args.lib, Path(args.library))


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
    return 0 if pending.check(args.list, args.measure, args.library, args.signoff) else 1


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


def points_command(args):
    from . import points
    failed = False
    default = list(kit.CORNERS) if args.netlist == "plain" else ["tt"]
    for corner_name in args.corner or default:
        target = points.points_file(corner_name, netlist=args.netlist)
        shown = os.path.relpath(target, points.ROOT)
        try:
            grids = points.committed_grids(points.ROOT, corner_name, args.netlist)
            if args.draw:
                drawn = points.draw(grids, None, points.SEED)
                counts = points.check(drawn, grids)
                before = target.read_bytes() if target.is_file() else None
                points.write(target, drawn, points.SEED, corner_name, args.netlist)
                verdict = "kept" if target.read_bytes() == before else "wrote"
                print(f"{verdict} {shown} with seed {points.SEED}", file=sys.stderr)
            else:
                counts = points.check(points.read(target), grids)
        except points.PointError as error:
            for text in str(error).splitlines():
                print(f"FAIL {corner_name}: {text}")
            failed = True
            continue
        for key, (total, flagged) in counts.items():
            print(f"{corner_name} {points.label(key)}: {total} points, {flagged} for CI")
    print("points: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


def methods_command(args):
    from . import compare
    try:
        problems = compare.main(args.points, args.out, args.report,
                                command=" ".join(["python -m amber_gate", *sys.argv[1:]]),
                                workers=args.jobs)
    except compare.ChoiceError as error:
        problems = [str(error)]
    for text in problems:
        print(f"FAIL {text}")
    print("methods: " + ("FAIL" if problems else "PASS"))
    return 1 if problems else 0


def gate_command(args):
    from . import gate
    return gate.main(args.points_folder, args.sample, args.lib, args.jobs)


def corner_methods_command(args):
    from . import cornermethods
    if args.netlist == "plain" and "tt" in (args.corner or []):
        raise UsageError("the plain tt tables are compared by make methods")
    default = list(cornermethods.CORNERS) if args.netlist == "plain" else ["tt"]
    out = args.out or ("build/corner-methods" if args.netlist == "plain"
                       else f"build/{args.netlist}-methods")
    return cornermethods.main(args.corner or default, args.report,
                              " ".join(["python -m amber_gate", *sys.argv[1:]]), args.jobs,
                              out, netlist=args.netlist)


def convergence_command(args):
    from . import convergence
    return convergence.main(args.corner or list(convergence.CORNERS), args.report,
                            " ".join(["python -m amber_gate", *sys.argv[1:]]), args.jobs,
                            args.out)


def scan_command(args):
    from . import scan
    return scan.main(args.cases, args.report,
                     " ".join(["python -m amber_gate", *sys.argv[1:]]), args.jobs, args.out)


def borrow_command(args):
    from . import borrow
    missed = borrow.main(args.out, args.report, args.cells,
                         command=" ".join(["python -m amber_gate", *sys.argv[1:]]),
                         library=args.lib)
    for text in missed:
        print(f"FAIL {text}")
    print("borrow: " + ("FAIL" if missed else "PASS"))
    return 1 if missed else 0


def corners_command(args):
    from . import corners
    return corners.main(args.report, " ".join(["python -m amber_gate", *sys.argv[1:]]),
                        Path(args.library))


def cost_command(args):
    from . import cells, cost
    names = [cells.cell(name).name for name in args.cells] if args.cells else \
        [cell.name for cell in cells.CELLS.values()]
    return cost.main(args.measure, args.corner or ["tt", "ss", "ff"], names, args.report,
                     shlex.join(["python", "-m", "amber_gate", *sys.argv[1:]]), args.wall)


def ring_command(args):
    from . import ring
    corners = args.corner or list(kit.CORNERS)
    for name in corners:
        kit.corner(name)
    try:
        return ring.main(corners, args.stages, Path(args.lib), Path(args.out), args.report,
                         shlex.join(["python", "-m", "amber_gate", *sys.argv[1:]]), args.jobs,
                         args.extracted)
    except ring.RingError as error:
        raise UsageError(str(error)) from None


def counter_command(args):
    from . import counter
    return counter.counter_main(extracted=args.extracted)


def sta_counter_command(args):
    from . import counter
    return counter.sta_main(extracted=args.extracted)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m amber_gate")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterise", help="simulate cells and write measurement files")
    run.add_argument("cells", nargs="+")
    run.add_argument("--corner", default="tt")
    run.add_argument("--jobs", type=int, default=None)
    run.add_argument("--rerun", nargs="+", action="extend", default=[],
                     metavar="CELL:ARC:ROUNDS",
                     help="run these arcs with more rounds of added points than the default")
    run.add_argument("--netlist", choices=kit.NETLISTS, default="plain",
                     help="the kit's SPICE (plain) or the project's extraction of its layout")
    run.set_defaults(handler=characterise_command)

    ahead = commands.add_parser("plan", help="print which measurement files make will run "
                                             "and why, and set their stamps")
    ahead.add_argument("--cells", nargs="+", action="append", default=[],
                       metavar="CORNER CELL", help="a corner and its cells")
    ahead.add_argument("--extracted", nargs="+", action="append", default=[],
                       metavar="CORNER CELL", help="a corner and its cells, extracted")
    ahead.add_argument("--rerun", nargs=2, action="append", default=[],
                       metavar=("CORNER", "ROWS"), help="rerun rows of a corner")
    ahead.add_argument("--extracted-rerun", nargs=2, action="append", default=[],
                       metavar=("CORNER", "ROWS"), help="rerun rows of a corner, extracted")
    ahead.add_argument("--stamps", default="build/stamp")
    ahead.set_defaults(handler=plan_command)

    old = commands.add_parser("stale", help="fail on a committed Liberty file made from "
                                            "another digest than the current code gives")
    old.add_argument("--rerun", nargs=2, action="append", default=[],
                     metavar=("CORNER", "ROWS"), help="rerun rows of a corner")
    old.add_argument("--extracted-rerun", nargs=2, action="append", default=[],
                     metavar=("CORNER", "ROWS"), help="rerun rows of a corner, extracted")
    old.add_argument("--library", default="lib")
    old.add_argument("--list", default="signoff/pending")
    old.set_defaults(handler=stale_command)

    write = commands.add_parser("liberty", help="write per-cell Liberty from measurement files")
    write.add_argument("cells", nargs="+")
    write.add_argument("--corner", default="tt")
    write.add_argument("--netlist", choices=kit.NETLISTS, default="plain")
    write.add_argument("--out", default="lib", help="committed library; an extracted cell "
                                                    "goes under its extracted folder")
    write.set_defaults(handler=liberty_command)

    middle = commands.add_parser("median", help="hold every cell of the merged libraries to "
                                                "the kit median bound")
    middle.add_argument("--lib", default="build/lib", help="folder of amber_gate__CORNER.lib")
    middle.add_argument("--library", default="lib", help="committed library, whose unreleased "
                                                         "folder is shown")
    middle.set_defaults(handler=median_command)

    layout = commands.add_parser("extract", help="extract cells from the kit's layout with "
                                                 "Magic and check them against its SPICE")
    layout.add_argument("cells", nargs="+")
    layout.add_argument("--out", default=str(kit.EXTRACT_FOLDER))
    layout.set_defaults(handler=extract_command)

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
    rows.add_argument("--library", default="lib", help="committed library, whose unreleased "
                                                       "cells need a presence row")
    rows.add_argument("--signoff", default="signoff", help="folder of the sign-off "
                                                          "configurations, whose library names "
                                                          "the accuracy keys use")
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

    spots = commands.add_parser("points", help="check the committed comparison points against "
                                               "the committed grids")
    spots.add_argument("--draw", action="store_true",
                       help="draw the points again and rewrite the file")
    spots.add_argument("--corner", action="append", choices=list(kit.CORNERS),
                       help="corner whose point file to check or draw (default: every corner "
                            "of the kind)")
    spots.add_argument("--netlist", choices=kit.NETLISTS, default="plain",
                       help="draw or check the points of this netlist kind's grids")
    spots.set_defaults(handler=points_command)

    compare = commands.add_parser("methods", help="compare the measurement methods with the "
                                                  "reference and choose one")
    compare.add_argument("--points", default="tests/cases/methods/points.csv")
    compare.add_argument("--out", default="build/methods")
    compare.add_argument("--report", help="write the report here as well, with its histograms "
                                          "in a folder beside it")
    compare.add_argument("--jobs", type=int, default=None)
    compare.set_defaults(handler=methods_command)

    check = commands.add_parser("gate", help="hold the rebuilt tables to the reference at the "
                                             "CI points")
    check.add_argument("--points-folder", default="tests/cases/methods",
                       help="folder of the point files, points.csv at tt and "
                            "points_CORNER.csv at the other corners")
    check.add_argument("--sample", default="signoff/ci_sample")
    check.add_argument("--lib", default="build/lib", help="folder of the per-corner Liberty "
                                                          "folders to judge")
    check.add_argument("--jobs", type=int, default=None)
    check.set_defaults(handler=gate_command)

    across = commands.add_parser("corner-methods",
                                 help="hold the committed ss and ff tables and the chosen "
                                      "method to the reference at every comparison point")
    across.add_argument("--corner", action="append", choices=list(kit.CORNERS),
                        help="corner to compare (default: ss and ff, or tt for extracted)")
    across.add_argument("--netlist", choices=kit.NETLISTS, default="plain",
                        help="compare the committed tables of this netlist kind")
    across.add_argument("--report", help="replace the section of this kind in this report")
    across.add_argument("--out", help="run folder (default: build/corner-methods, or "
                                      "build/extracted-methods)")
    across.add_argument("--jobs", type=int, default=None)
    across.set_defaults(handler=corner_methods_command)

    halve = commands.add_parser("convergence",
                                help="run the reference again with its step halved at ss and "
                                     "ff, at three comparison points a class and the extra "
                                     "points")
    halve.add_argument("--corner", action="append",
                       choices=[name for name in kit.CORNERS if name != "tt"],
                       help="corner to run (default: ss and ff)")
    halve.add_argument("--report", help="replace the convergence section of this report")
    halve.add_argument("--out", default="build/convergence")
    halve.add_argument("--jobs", type=int, default=None)
    halve.set_defaults(handler=convergence_command)

    sweep = commands.add_parser("scan", help="place single constraint boundaries by one run "
                                             "per 0.25 ps of offset around the reference")
    sweep.add_argument("--cases", help="CSV of the cases (default: "
                                       "tests/cases/methods/scan_points.csv)")
    sweep.add_argument("--report", help="replace the scan section of this report")
    sweep.add_argument("--out", default="build/scan")
    sweep.add_argument("--jobs", type=int, default=None)
    sweep.set_defaults(handler=scan_command)

    lend = commands.add_parser("borrow", help="compare latch time borrowing in ngspice and "
                                              "OpenSTA")
    lend.add_argument("--out", default="build/borrow")
    lend.add_argument("--report", help="write the report here as well")
    lend.add_argument("--lib", default="lib",
                      help="library folder that holds CORNER/CELL.lib (default: lib)")
    lend.add_argument("--cells", nargs="+", default=None,
                      help="latches of the borrowing table to run (default: all)")
    lend.set_defaults(handler=borrow_command)

    scale = commands.add_parser("corners", help="compare each cell's ss and ff ratios to tt "
                                                "with the kit's, and study inv_1 on the "
                                                "older models")
    scale.add_argument("--report", help="write the report here as well")
    scale.add_argument("--library", default="lib", help="committed library of CORNER/CELL.lib")
    scale.set_defaults(handler=corners_command)

    spent = commands.add_parser("cost", help="tabulate the transients and ngspice CPU of the "
                                             "measurement files by cell, corner and kind")
    spent.add_argument("--measure", default="build/measure")
    spent.add_argument("--corner", action="append", choices=list(kit.CORNERS),
                       help="corner to tabulate (default: every corner)")
    spent.add_argument("--cells", nargs="+", help="cells to tabulate (default: every cell)")
    spent.add_argument("--wall", help="wall time of the runs, as text for the report")
    spent.add_argument("--report", help="write the report here")
    spent.set_defaults(handler=cost_command)

    loop = commands.add_parser("ring", help="simulate the ring at each corner and predict its "
                                            "period in OpenSTA from the written Liberty")
    loop.add_argument("--corner", action="append", choices=list(kit.CORNERS),
                      help="corner to run (default: every corner)")
    loop.add_argument("--extracted", action="append", default=[], choices=list(kit.CORNERS),
                      help="corner at which to run the extracted ring as well")
    loop.add_argument("--stages", type=int, default=11, help="dlxtp_1 stages (default: 11)")
    loop.add_argument("--lib", default="build/lib",
                      help="folder of amber_gate__CORNER.lib and its unreleased folder")
    loop.add_argument("--out", default="build/ring")
    loop.add_argument("--report", help="write the report here as well")
    loop.add_argument("--jobs", type=int, default=None)
    loop.set_defaults(handler=ring_command)

    count = commands.add_parser("counter", help="map the counter with Yosys and simulate it "
                                                "with the kit's models")
    count.add_argument("--extracted", action="append", default=[], choices=list(kit.CORNERS),
                       help="corner whose extracted library maps the counter as well")
    count.set_defaults(handler=counter_command)

    timed = commands.add_parser("sta-counter", help="time the mapped counter in OpenSTA and "
                                                    "sum its paths from the written tables")
    timed.add_argument("--extracted", action="append", default=[], choices=list(kit.CORNERS),
                       help="corner whose extracted mapping is timed as well")
    timed.set_defaults(handler=sta_counter_command)

    args = parser.parse_args(argv)
    if args.command == "log" and bool(args.raw) != bool(args.analysis):
        parser.error("--raw and --command go together")

    # Name an unknown cell, corner or arc, a missing kit, or a damaged measurement or Liberty
    # file, in one line
    from . import digest, extract, kitmedian, liberty, measure, plan
    try:
        return args.handler(args)
    except (UsageError, cells.UnknownCell, kit.KitError, plan.PlanError,
            digest.DigestError, measure.MeasureError, liberty.LibertyError,
            kitmedian.MedianError, extract.ExtractError) as error:
        print(f"amber_gate {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
