# Raw-file and log cases

The `.spice` decks here are the inputs; every `.raw` file, every captured ngspice log (`.out`) and every exit status (`.status.txt`) beside them is written by `make_cases.py`, which runs ngspice 45 in batch mode (`ngspice -b -n`, with `-r` for the two `rc_batch` decks) with `OMP_NUM_THREADS=1` and fails if a deck writes no raw file or one above 60 kB. To regenerate them, run `.venv/bin/python tests/cases/rawlog/make_cases.py` from the checkout with `PDK_ROOT` pointing at the kit that holds `sky130A`; it deletes the old outputs first, and the dates in the raw files and the timings in the logs change on every run. The tests in `tests/test_raw.py` make their damaged copies (truncated, extended, edited headers) in a temporary folder and never write here.
