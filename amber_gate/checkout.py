# Commit of the checkout

import subprocess
from pathlib import Path

from . import spice


class CheckoutError(Exception):
    pass


def commit(report_path=None, root=None):
    """Short commit of the checkout, and whether files other than the report have changed;
    the report is left out, since an earlier run rewrote it."""
    root = Path(spice.ROOT if root is None else root)
    exclude = []
    if report_path is not None and Path(report_path).resolve().is_relative_to(root):
        exclude = [f":!{Path(report_path).resolve().relative_to(root)}"]
    try:
        short = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", ".", *exclude],
                                 cwd=root, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CheckoutError(f"cannot name the commit of {root}: {error}") from None
    return short, bool(changed)
