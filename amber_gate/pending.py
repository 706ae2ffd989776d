# Pending list rules

import re
import sys
from pathlib import Path

from . import liberty, measure

# Rows that would excuse an accuracy gate, by key: the delay, slew, constraint and median
# checks of the sign-off under each configuration's library name, the project's own accuracy
# figures, and the comparisons of make methods, make corner-methods, make gate and make ring
GATE_CHECKS = ("arcs", "reference")
OWN_ACCURACY = ("accuracy:", "offgrid:", "paths:", "median:", "miss:methods/",
                "miss:corner-methods/", "miss:gate/", "miss:ring/")
SIGNOFF = "signoff"


class PendingError(Exception):
    pass


def read(path):
    """Rows of the pending list as (key, reason); every line must hold both."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: a row needs a key and a reason: {line!r}")
        if any(row[0] == parts[0] for row in rows):
            raise PendingError(f"{path}:{number}: key {parts[0]} is listed twice")
        rows.append((parts[0], parts[1].strip()))
    return rows


def library_names(folder=SIGNOFF):
    """Library names of the sign-off configurations in a folder: NAME of NAME.toml and of
    NAME.limits.toml."""
    names = set()
    for path in Path(folder).glob("*.toml"):
        names.add(path.name.removesuffix(".toml").removesuffix(".limits"))
    if not names:
        raise PendingError(f"no sign-off configuration in {folder}")
    return sorted(names)


def accuracy_pattern(names):
    checks = "|".join(GATE_CHECKS)
    libraries = "|".join(re.escape(name) for name in names)
    own = "|".join(re.escape(prefix) for prefix in OWN_ACCURACY)
    return re.compile(rf"^(({libraries}):({checks})(:|$)|{own})")


def accuracy_rows(rows, names):
    """Keys of the rows that name an accuracy gate, judged by key alone."""
    pattern = accuracy_pattern(names)
    return [key for key, _ in rows if pattern.match(key)]


def arc_key(cell, corner, arc, netlist="plain"):
    """Pending key of a withheld arc; an extracted arc's key names its kind."""
    place = "" if netlist == "plain" else f"{netlist}/"
    return (f"arc:{place}{cell}/{corner}/"
            f"{arc['related_pin']}_{arc['pin']}_{arc['timing_type']}")


def unlisted_withheld(rows, records):
    """Withheld arcs of the measurement records that have no arc: row."""
    keys = {key for key, _ in rows}
    missing = []
    for data in records:
        for arc in data.get("withheld", []):
            key = arc_key(data["cell"], data["corner"], arc, data.get("netlist", "plain"))
            if key not in keys:
                missing.append(f"{key}  {arc['error']}")
    return missing


# Sign-off name and committed folder of each netlist kind
KINDS = (("amber_gate", ()), ("amber_gate_extracted", ("extracted",)))


def unlisted_unreleased(rows, library):
    """Cells kept in an unreleased folder of either kind that have no presence row under
    that kind's sign-off name."""
    keys = {key for key, _ in rows}
    missing = []
    for name, place in KINDS:
        for path in sorted(Path(library, *place, liberty.UNRELEASED).glob("*/*.lib")):
            key = f"{name}:liberty:{path.stem}/{path.parent.name}/present"
            if key not in keys:
                missing.append(key)
    return missing


def check(path, measure_root, library="lib", signoff=SIGNOFF):
    """Print the list and fail on an accuracy row, an unlisted withheld arc or an unlisted
    cell left out of the library."""
    try:
        rows = read(path)
        names = library_names(signoff)
    except PendingError as error:
        print(f"  {error}", file=sys.stderr)
        return False
    files = sorted(Path(measure_root).glob("*/*.json")) + \
        sorted(Path(measure_root, "extracted").glob("*/*.json"))
    records = [measure.load(item) for item in files]
    problems = [f"{key} names an accuracy gate, which must fail instead"
                for key in accuracy_rows(rows, names)]
    problems += [f"withheld arc has no pending row: {text}"
                 for text in unlisted_withheld(rows, records)]
    problems += [f"cell left out of the library has no pending row: {key}"
                 for key in unlisted_unreleased(rows, library)]
    print(f"{path}: {len(rows)} rows, {len(records)} measurement files read")
    for problem in problems:
        print(f"  {problem}", file=sys.stderr)
    return not problems
