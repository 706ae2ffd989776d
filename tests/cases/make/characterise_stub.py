# Stand-in characteriser for the make tests

import argparse
import os
import sys
from pathlib import Path

from amber_gate import cells, digest, kit, liberty, measure, plan

parser = argparse.ArgumentParser()
parser.add_argument("cells", nargs="+")
parser.add_argument("--corner", required=True)
parser.add_argument("--rerun", nargs="+", action="extend", default=[])
args = parser.parse_args()
root = Path.cwd()
rows = plan.reruns(args.rerun, args.corner)

for name in args.cells:
    cell = cells.cell(name)
    corner = kit.corner(args.corner)
    with open(os.environ["STUB_LOG"], "a") as log:
        log.write(f"{corner.name} {cell.name} {' '.join(sorted(args.rerun))}\n")

    # Stop mid-cell where asked, as a killed run would
    if cell.name in os.environ.get("STUB_STOP", "").split():
        print(f"stub: stopped in {cell.name}", file=sys.stderr)
        sys.exit(1)

    # Take the tables of the committed file, and record what a real run would
    source = liberty.committed_file(root / "lib", corner.name, cell.name)
    data = liberty.measurement_of(source, corner.name)
    data["digest"] = digest.record(cell, corner, rows.get(cell.name, {}), root)
    measure.save(measure.path_for(root, corner.name, cell.name), data)
    print(f"stub: wrote {cell.name} at {corner.name}", file=sys.stderr)
