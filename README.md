# amber-gate

amber-gate characterises SKY130 standard cells in ngspice 45 and writes the results as Liberty that OpenSTA and Yosys read. It is built for timing correlation against ring-oscillator silicon, so every number it writes comes from its own ngspice runs, and every run is checked before a number is taken from it.

Each simulation is a plain deck written from a template in `decks/`. A worker loads the kit's models once into an ngspice session in pipe mode, then changes the stimulus and load with `alter` and runs one transient per table point. After each transient the session must show a new plot, the binary raw file is read by the project's own reader (`amber_gate/raw.py`), and the session output is classified by `amber_gate/log.py` before the waveform is used. Crossings are found on the cubic through the four samples around each threshold. The measurements go to `build/measure/CORNER/CELL.json`, and the Liberty writer works from those files alone.

## Setting up

On a machine with the tools below, two commands do everything:

```
make          # characterise every built cell and write lib/CORNER/CELL.lib
make test     # unit tests, the CI sample rebuilt from scratch, and the sign-off
```

The first call creates a Python 3.11 virtual environment in `.venv` and installs numpy, scipy, pandas, matplotlib, liberty-parser and pytest into it. `.ci/run` installs the same environment and then runs `make test`.

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation |
| OpenSTA (`sta`) | read by the sign-off, later the ring and counter timing |
| Yosys | read by the sign-off, later the counter mapping |
| `signoff` | the project's sign-off |
| Python 3.11 | the characteriser |
| the sky130A kit in `$PDK_ROOT` | models (`libs.tech/combined/sky130.lib.spice`), cell netlists, LEF areas, and the tt Liberty header, thresholds and index grids |

The project needs `signoff`, which is installed on the machine and is not part of this repository. `make test` ends with `signoff run signoff/amber_gate.toml`. Only a last line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that every failing item stands on the pending list (`signoff/pending`), and the library is not signed off.

## What is built

| Cell | Corner | Liberty state model | Arcs written |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt | function `!A` | A to Y (combinational, negative_unate) |
| sky130_fd_sc_hd__dlxtp_1 | tt | latch, data_in D, enable GATE | D to Q (combinational), GATE to Q (rising_edge), D setup_falling and hold_falling to GATE |

Every input pin has capacitance, rise_capacitance and fall_capacitance, and every cell has its four pg_pin groups and its area from the kit's LEF. The other cells of the specification, the ss and ff corners, internal power and leakage are not built yet. Each unbuilt part stands on the pending list.

## Corners and thresholds

| Corner | Model section | VDD | Temperature | Kit Liberty compared by the sign-off |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | tt_025C_1v80 |
| ss | ss | 1.60 V | 100 C | ss_100C_1v60 (not built yet) |
| ff | ff | 1.95 V | -40 C | ff_n40C_1v95 (not built yet) |

Delays are taken at 50 % of the swing and slews between 20 % and 80 % with a derate of 1.0, as the kit's tt header gives them. An input edge is a straight ramp whose 0 to 100 % time is the table slew divided by 0.6.

## Method

The delay method is `alter-cubic`: one ngspice session per worker, a maximum time step of 5 ps, `reltol=1e-4`, and cubic crossings. The comparison of methods against a fine-step reference is not built yet, so this choice is provisional.

Every stimulus first writes the opposite value into the cell (a latch is opened on the old data, closed, and the data moved before the timed edge), and the output level just before the timed edge is checked. A run ends once the output has settled. The run time after the last edge is 0.5 ns plus 25 ns per pF of load at tt, and the output must lie within 10 % of its final rail at the end.

### Grids

A table starts from the kit's grid for the same cell and pin. The middle of every interval along each axis and the centre of every rectangle are then run directly and compared with bilinear lookup. Where lookup misses by more than 80 % of the bound, the interval is halved (a centre that misses halves the axis whose edges miss more), for at most three rounds. The bound is 5 % or 2 ps, whichever is larger, for delay and slew, and 5 ps for constraints. An arc still missing its bound after the last round is left out of the Liberty, kept in the measurement file as withheld, and must stand on the pending list as `arc:CELL/CORNER/ARC` with its measured error.

### Constraints

A constraint is found by bisection on the data-to-clock offset, from a bracket that must be checked to fail at one end and pass at the other. Between grid points the first bracket is 20 ps wide around the table's own lookup, and the full bracket is used when that one does not hold. Bisection stops when the bracket is 0.1 ps wide. The constraint runs use the lightest load of the cell's delay grid.

| Pass rule | Used for | A run passes when |
|---|---|---|
| pushout | dlxtp_1 D setup_falling | Q crosses 50 % no later than 10 % after its D to Q delay with relaxed data, and ends within 10 % of its new rail |
| hold-still | dlxtp_1 D hold_falling | Q stays within 10 % of its old rail from the first edge to the end of the run |

### Capacitance

Input capacitance is the charge delivered by the pin's source over a 0.1 ns ramp, divided by the swing. It is run in each side state listed in the cell table, and the largest value of each edge is written.

## Results

The figures below come from the `make` run on 2026-12-19 (eight workers) whose Liberty is committed in `lib/tt`, and from the `signoff run` that followed it. The CPU times are those of the ngspice processes, including the model load of each of the eight workers.

| Cell | Arc | Written grid | Worst between-point lookup error, as a share of its bound |
|---|---|---|---|
| inv_1 | A to Y | 12 slews by 13 loads (kit 7 by 7, two rounds added) | 0.70 (cell_fall) |
| dlxtp_1 | D to Q | 7 by 7 (the kit's grid) | 0.28 (cell_rise) |
| dlxtp_1 | GATE to Q | 7 by 7 (the kit's grid) | 0.44 (cell_fall) |
| dlxtp_1 | D setup_falling | 6 by 6 (kit 3 by 3, two rounds added) | 0.80 (rise_constraint) |
| dlxtp_1 | D hold_falling | 6 by 6 (kit 3 by 3, two rounds added) | 0.78 (rise_constraint) |

| Figure | Value |
|---|---|
| kit median error at tt, delays and slews (sign-off, 1016 entries) | 13.9 % |
| the same for inv_1 alone (624 entries, from the sign-off's `reference.tt.csv`) | 11.2 % (3.5 % fast at the signed median) |
| the same for dlxtp_1 alone (392 entries) | 19.0 % (19.0 % fast at the signed median) |
| constraints against the kit at tt, median (sign-off, not judged) | 30.2 % |
| transients and ngspice CPU time, inv_1 | 1152 transients, 123 s (35 s wall) |
| transients and ngspice CPU time, dlxtp_1 | 6360 transients, 1081 s (157 s wall) |

The written dlxtp_1 setup_falling (D rising) and hold_falling (D falling) at 0.5 ns slews are also run once more in a separate batch deck, 2 ps inside and 2 ps outside the written value (`tests/test_constraint_check.py`). The cell must pass inside and fail outside.

## Continuous integration

`.ci/run` installs the virtual environment, prints the pending list, and runs `make test`:

1. `make unit` runs pytest. Some tests start ngspice.
2. `make sample` characterises the cells in `signoff/ci_sample` from scratch, writes their Liberty into `build/lib/CORNER/`, and merges it with the committed files of the other cells into `build/lib/amber_gate__CORNER.lib`.
3. `make signoff` prints the pending list, checks it (no row may name an accuracy gate, and every withheld arc needs its `arc:` row), and runs `signoff run signoff/amber_gate.toml` whole.

The sign-off configuration includes the locked limits file `signoff/amber_gate.limits.toml`, adds the tt library, compares the committed per-cell files with the rebuilt ones (`[[rebuilt]]`), and plants the faults below in a copy of the project.

| Fault | Patch | Must fail |
|---|---|---|
| dlxtp_1 D to Q written with rise and fall swapped, transitions too | `tests/faults/dlxtp_rise_fall_swap.patch` | the sign-off's `arcs` check |
| dlxtp_1 latch enable written inverted | `tests/faults/latch_enable_inverted.patch` | the sign-off's `logic` check |

| CI run, from a clean clone with an empty HOME | Wall time |
|---|---|
| `.ci/run` of commit e71258a on this machine (eight cores) | 5 min 19 s (dlxtp_1 sample 162 s) |
| `.ci/run` of commit a91006c under `taskset -c 0,1` with `AMBER_GATE_JOBS=2` | 11 min 39 s (dlxtp_1 sample 542 s) |

## Pending list

`signoff/pending` holds every part of the specification that is not built or not met yet, one row each, and CI prints it. A row uses the key that the sign-off prints, or the part's own name for a part the sign-off does not judge. No row may name an accuracy gate (kit median, between-point error, constraints, timed paths). Those fail CI instead. An arc left out of the library is listed as `arc:CELL/CORNER/ARC` with its measured error, and a test case that fails and stays in as `miss:TEST`. No release is cut while the list holds a row.

## Repository layout

| Path | Contents |
|---|---|
| `amber_gate/` | the characteriser (raw reader, log classifier, sessions, methods, constraints, grids, Liberty writer) |
| `decks/` | SPICE deck templates |
| `lib/CORNER/CELL.lib` | committed Liberty, one file per cell and corner, written by `make lib` |
| `signoff/` | sign-off configuration, the locked limits, the pending list and the CI sample |
| `doc/design_review.rst` | failing cases found in the plan, with their fixes and covering tests |
| `tests/cases/`, `tests/faults/` | own test inputs, deliberate-bug patches |
