# Raw-file and log cases

The `.spice` decks here are the inputs. Every `.raw` file, every captured ngspice log (`.out`) and every exit status (`.status.txt`) beside them is written by `make_cases.py`, which runs ngspice 45 in batch mode (`ngspice -b -n`, with `-r` for the two `rc_batch` decks) with `OMP_NUM_THREADS=1`. It stops if a deck does not write a raw file registered for it in `RUNS`, or writes one above 60 kB. To regenerate them, run `.venv/bin/python tests/cases/rawlog/make_cases.py` from the checkout with `PDK_ROOT` pointing at the kit that holds `sky130A`. It deletes the old outputs first, and the dates in the raw files and the timings in the logs change on every run. The tests in `tests/test_raw.py` make their damaged copies (truncated, extended, edited headers) in a temporary folder and never write here.

## Log cases

The tests in `tests/test_log.py` read these logs to check the classifier against what ngspice 45 really prints. Kit decks load the `tt` section of the combined SKY130 library and run at 27 °C. Wherever a deck needs a kit or library that does not exist, the name is `nokit`.

| Deck | Message it makes ngspice print | Exit status | Raw file |
|---|---|---|---|
| `meas_fail` | `Error: measure ... out of interval` and `.meas ... failed!` | 0 | none |
| `meas_expression` | `Error: no such vector as -i(vds).` and `meas dc ... failed!` | 0 | `meas_expression.raw` |
| `ac_no_magnitude` | `Error: measure ... out of interval` and `meas ac ... failed!` | 0 | `ac_no_magnitude.raw` |
| `subckt_nodes` | `Simulation interrupted due to error!` and `no simulations run!` | 1 | none |
| `width_unit` | `Error on line ...`, `could not find a valid modelname` and `Simulation interrupted due to error!` | 1 | none |
| `no_control` | `Error: incomplete or empty netlist` and `no simulations run!` | 1 | none |
| `missing_lib` | `Error: Could not find library file ...` | 1 | none |
| `timestep` | `Timestep too small` and `tran simulation(s) aborted` | 1 | `timestep.raw` |
| `harmless` | the two OSDI load errors and `unrecognized parameter (foo) - ignored` | 0 | none |
| `diode_ikr` | `Warning: xd:ndiode: IKR too small - model effect disabled!` | 0 | `diode_ikr.raw` |
| `nfet_eta0` | `Warning: Eta0 = -0.018013 is negative.` | 0 | `nfet_eta0.raw` |

Every run also prints `Note: No compatibility mode selected!`. A deck whose netlist fails to parse never reaches its `.control` block, so it writes no raw file.

## Sweep cases

The tests in `tests/test_sweep.py` read these raw files to check the row counts that a `dc` or `ac` command implies and the nested-sweep splitter.

| Deck | Runs | Raw file |
|---|---|---|
| `family` | the card's nested `dc Vds 0 1.8 0.01 Vgs 0.6 1.8 0.3` on sky130_fd_pr__nfet_01v8 (W=5, L=1), then a `foreach` loop that sets Vgs with `alter` and runs `dc Vds 0 1.8 0.01`, both at reltol 1e-7 | `family.raw` (one plot of 905 rows), `family_loop.raw` (five plots of 181 rows) |
| `sweeps` | an RC divider swept by `dc` with a step that does not divide the range, nested over a resistor, and stepping down, then `ac` by octave, linear and by decade from an odd start | `sweeps.raw` (six plots) |

## Where ngspice 45 differs from the survival card

The ngspice survival card lists exit status 0 for a deck with no `.control` block under Exit codes. ngspice 45 exits 1 on `no_control`, so the logs that fail with exit status 0 are the three failed measurements.

The card's section Harmless messages shows `Warning: OSDI libs have not been loaded successfully`. That text is not in the ngspice 45 program, so no case here can print it, and the tests hold only a written copy of the line. The same section shows `unrecognized parameter (sw_et) - ignored` from the kit's resistors. The combined models print no such line for the poly resistor in `ac_no_magnitude`, so `harmless` gets the message from a made-up diode parameter instead.

The card finds the `Eta0` warning on an `nf=2` device in bin 5 of the ngspice model set. The combined models bin the device differently, so `nfet_eta0` uses a two-finger device with W=1 and L=2, which ngspice checks against `nshort_model.36`. ngspice 45 prints the BSIM parameter check to the log and also writes it to `bsim4v5.out` in the working folder. `make_cases.py` deletes that file after each run.

In `meas_expression` ngspice ends the `Reference value` progress line with a carriage return, and the `Error:` line follows on the same line of the file. Python's `splitlines()` splits there, but you will see one joined line in tools that split only on newlines.
