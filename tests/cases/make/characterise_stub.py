# Stand-in characteriser for the make tests

import argparse
import os
import sys
from pathlib import Path

# Import the project copy that make runs in, whose build folder holds its extracted netlists,
# as python -m amber_gate does from there
sys.path.insert(0, str(Path.cwd()))

from amber_gate import cells, kit, liberty, measure, plan  # noqa: E402

parser = argparse.ArgumentParser()
parser.add_argument("cells", nargs="+")
parser.add_argument("--corner", required=True)
parser.add_argument("--rerun", nargs="+", action="extend", default=[])
parser.add_argument("--netlist", choices=kit.NETLISTS, default="plain")
args = parser.parse_args()
root = Path.cwd()
rows = plan.reruns(args.rerun, args.corner)

for name in args.cells:
    cell = cells.cell(name)
    corner = kit.corner(args.corner, args.netlist)
    with open(os.environ["STUB_LOG"], "a") as log:
        log.write(f"{'/'.join(corner.folder())} {cell.name} {' '.join(sorted(args.rerun))}\n")

    # Stop mid-cell where asked, as a killed run would
    if cell.name in os.environ.get("STUB_STOP", "").split():
        print(f"stub: stopped in {cell.name}", file=sys.stderr)
        sys.exit(1)

    # Take the tables of the written file of the kind, or of the plain one that an extracted
    # run starts from, and record what a real run would
    try:
        source = liberty.written_file(root, corner.name, cell.name, corner.netlist)
    except liberty.LibertyError:
        source = liberty.written_file(root, corner.name, cell.name)
    data = liberty.measurement_of(source, corner.name, corner.netlist)
    data["digest"] = plan.made_now(cell, corner, rows.get(cell.name, {}), root)
    measure.save(measure.path_for(root, corner.name, cell.name, corner.netlist), data)
    print(f"stub: wrote {cell.name} {corner.netlist} at {corner.name}", file=sys.stderr)
