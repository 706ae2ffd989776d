# Raw-file and log cases

import os
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
LIMIT = 60_000
TIMEOUT = 300

# deck, extra ngspice arguments, raw files the run must write
RUNS = (
    ("rc", [], ["rc_tran.raw", "rc_tran_ascii.raw", "rc_ac.raw", "rc_ac_ascii.raw",
                "rc_two.raw"]),
    ("rc_batch", ["-r", "rc_batch.raw"], ["rc_batch.raw"]),
    ("rc_batch_ascii", ["-r", "rc_batch_ascii.raw"], ["rc_batch_ascii.raw"]),
    ("nfet_idvg", [], ["nfet_idvg.raw"]),
    ("meas_fail", [], []),
    ("subckt_nodes", [], []),
    ("missing_lib", [], []),
    ("timestep", [], ["timestep.raw"]),
    ("harmless", [], []),
    ("width_unit", [], []),
    ("meas_expression", [], ["meas_expression.raw"]),
    ("ac_no_magnitude", [], ["ac_no_magnitude.raw"]),
    ("no_control", [], []),
    ("diode_ikr", [], ["diode_ikr.raw"]),
    ("nfet_eta0", [], ["nfet_eta0.raw"]),
    ("family", [], ["family.raw", "family_loop.raw"]),
    ("sweeps", [], ["sweeps.raw"]),
)


def stop(message):
    sys.exit(f"make_cases: {message}")


def main():
    # check the simulator and the kit
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        stop("ngspice is not on PATH")
    version = subprocess.run([ngspice, "-v"], capture_output=True, text=True, timeout=60)
    if "ngspice-45" not in version.stdout:
        stop(f"ngspice 45 needed, found: {version.stdout.strip()[:200]!r}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        stop("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        stop(f"no model library at {library}")

    # remove earlier outputs
    for pattern in ("*.raw", "*.out", "*.status.txt"):
        for old in HERE.glob(pattern):
            old.unlink()

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    for deck, arguments, raw_files in RUNS:
        # run one deck in batch mode
        command = [ngspice, "-b", "-n", *arguments, f"{deck}.spice"]
        with open(HERE / f"{deck}.out", "w") as log:
            try:
                result = subprocess.run(command, cwd=HERE, env=environment, stdout=log,
                                        stderr=subprocess.STDOUT, timeout=TIMEOUT)
            except subprocess.TimeoutExpired:
                stop(f"{deck}: ngspice ran longer than {TIMEOUT} s")
        (HERE / f"{deck}.status.txt").write_text(f"{result.returncode}\n")
        print(f"{deck}: exit status {result.returncode}")

        # Delete the BSIM checker's report, because ngspice prints the same warnings
        # to the log and the file would pass for the log of a deck named bsim4v5.
        for report in HERE.glob("bsim4*.out"):
            report.unlink()

        # check the raw files it wrote
        for name in raw_files:
            path = HERE / name
            if not path.is_file():
                stop(f"{deck}: ngspice wrote no {name}")
            if path.stat().st_size > LIMIT:
                stop(f"{deck}: {name} is {path.stat().st_size} bytes, above {LIMIT}")


if __name__ == "__main__":
    main()
