# amber-gate

amber-gate characterises SKY130 standard cells in ngspice 45 and writes the results as Liberty that OpenSTA and Yosys read. It is built for timing correlation against ring-oscillator silicon, so every number it writes comes from its own ngspice runs, and every run is checked before a number is taken from it.

Each simulation is a plain deck written from a template in `decks/`. A worker loads the kit's models once into an ngspice session in pipe mode, then changes the stimulus and load with `alter` and runs one transient per table point. After each transient the session must show a new plot, the binary raw file is read by the project's own reader (`amber_gate/raw.py`), and the session output is classified by `amber_gate/log.py` before the waveform is used. Crossings are found on the cubic through the four samples around each threshold. The measurements go to `build/measure/CORNER/CELL.json`, and the Liberty writer works from those files alone. Each cell is built in two netlist kinds: plain, on the kit's SPICE, and extracted, on the project's own Magic extraction of the kit's layout (see Extracted netlists).

## Setting up

On a machine with the tools below, two commands do everything:

```
make          # characterise every missing or stale cell, write lib/CORNER/CELL.lib and merge
make test     # unit tests, the stale check, the raw-file studies, the CI sample rebuilt from scratch, the counter, the ring, and both sign-off configurations
```

The first call creates a Python 3.11 virtual environment in `.venv` and installs numpy, scipy, pandas, matplotlib and liberty-parser into it, with the test packages pytest and pytest-xdist (`pip install -e '.[test]'`). `.ci/run` installs the same environment and then runs `make test`. A `.venv` made before pytest-xdist joined needs `.venv/bin/python -m pip install -e '.[test]'` once.

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation |
| OpenSTA (`sta`) | read by the sign-off, the time-borrowing study, the counter timing and the ring |
| Yosys | read by the sign-off and the counter mapping |
| Icarus Verilog (`iverilog`, `vvp`) | the counter's simulation with the kit's Verilog models |
| Magic 8.3 | the extraction of each cell's layout (`make extract`) |
| `signoff` | the project's sign-off |
| Python 3.11 | the characteriser |
| the sky130A kit in `$PDK_ROOT` | models (`libs.tech/combined/sky130.lib.spice`), cell netlists, layouts (`libs.ref/sky130_fd_sc_hd/mag`) with Magic's `libs.tech/magic/sky130A.magicrc`, LEF areas, and the tt Liberty header, thresholds and index grids |

The project needs `signoff`, which is installed on the machine and is not part of this repository. `make test` ends with `signoff run signoff/amber_gate.toml` and `signoff run signoff/amber_gate_extracted.toml`, and fails when either fails. Only a last line of `SIGNOFF PASS` means that library is signed off. `SIGNOFF OPEN` means that every failing item stands on the pending list (`signoff/pending`), and the library is not signed off.

## Building the library

`make` characterises every cell of `CELLS_CORNER` at every corner of `CORNERS` in each netlist kind of `NETLISTS` (plain and extracted) that is built there, writes each cell's Liberty into `lib/CORNER/` (extracted: `lib/extracted/CORNER/`), and merges each corner into `build/lib/amber_gate__CORNER.lib` (extracted: `build/lib/amber_gate_extracted__CORNER.lib`). The plain kind is built at tt, ss and ff, and the extracted kind at tt. Each measurement file `build/measure/CORNER/CELL.json` (extracted: `build/measure/extracted/CORNER/CELL.json`) is a make target of its own, so `make` resumes after a stop and runs only what is missing or stale. Before the first simulation it prints one line per cell and kind that says whether the cell runs and why.

`CORNERS` is tt, ss and ff unless you set it. When you give a `CELLS_CORNER` on the command line and no `CORNERS`, only the corners whose cells you named are planned, so `make CELLS_tt=sky130_fd_sc_hd__inv_1` plans inv_1 at tt in both kinds on a fresh clone, and `make CELLS_tt=sky130_fd_sc_hd__inv_1 NETLISTS=plain` the plain one alone. Give `CORNERS` as well to plan the other corners with their full cell lists.

| Command | What it does |
|---|---|
| `make` | runs every missing or stale cell, writes its Liberty, and merges each corner |
| `make plan` | prints which cells `make` will run and why, and runs nothing |
| `make -n` | prints the same plan and every command that `make` will run |
| `make CELLS_tt=sky130_fd_sc_hd__inv_1` | runs inv_1 alone at tt with its own `RERUN_tt` rows (extracted: `RERUN_extracted_tt`), writes `lib/tt/sky130_fd_sc_hd__inv_1.lib` and `lib/extracted/tt/sky130_fd_sc_hd__inv_1.lib`, and merges each with the other committed files of its kind |
| `make extract` | extracts every cell from the kit's layout with Magic into `build/extract/CELL.spice` and checks it, as described under Extracted netlists |
| `make stale` | fails on a committed Liberty file of either kind that the current code would make differently |
| `make corners-report` | writes `doc/corners.md`, each ss and ff cell's kit median and its corner-over-tt ratios against the kit's |
| `make corner-methods` | holds every ss and ff table to the reference at that corner's comparison points, as described under Corners |
| `make extracted-methods` | holds every extracted tt table to the reference on the extracted netlists at its own comparison points, as described under Extracted netlists |
| `make convergence` | runs the reference again with its step halved at ss and ff, at three comparison points of every class and the extra points, as described under Corners |
| `make scan` | places single setup and hold boundaries by one run per 0.25 ps of offset around the reference, as described under Corners |
| `make cost` | writes `doc/cost.md`, the transients and ngspice CPU of every measurement file in `build/measure/` by cell, corner and kind of run (set `WALL` to the wall time of the runs, as text) |

A second `make` after a finished one prints `plan: CELL plain at CORNER is current` and `plan: CELL extracted at tt is current` for every cell and `plan: 0 of 36 cells to run`, and runs nothing more. A measurement file is written whole at the end of its cell, through a temporary file and a rename, so a stop (a kill, Ctrl-C or a failed run) loses only the cell in progress, and a later `make lib` never reads a partial file.

A cell runs again when the digest of what its measurement is made from differs from the digest recorded in its measurement file. The digest is taken over these parts, and the measurement file and the Liberty file written from it list each part's own digest, so the plan line names the parts that changed.

| Part | Taken from |
|---|---|
| code | the syntax tree, without comments, docstrings and layout, of every module a measurement runs (`cells`, `characterise`, `constraints`, `crossing`, `kit`, `log`, `logic`, `methods`, `power`, `raw`, `spice`, `sweep`, `tables`), with the cell and corner tables left to their own entries |
| deck | `decks/cell_tb.spice`, without its comment lines |
| cell entry | what a measurement reads of the cell table: pins, arcs with their side states, capacitance side states, the latch enable, the flop's next state and the clock gate's enable. The function, statetable, test_cell and clock-gate pin roles are written into Liberty only and are left out |
| corner entry | the corner's model section, supply and temperature |
| kit | every file of `libs.tech/combined`, the cell's subcircuit, and the tt Liberty header with the cell's group (thresholds and grids) |
| rounds | the rounds of added points of every arc, after the `RERUN_CORNER` rows |
| extracted netlist (extracted kind only) | the text of `build/extract/CELL.spice`, the extraction script `extract/cell.tcl`, the kit's layout `CELL.mag`, the netlist kind in the corner entry, and the grid of the plain written file that the extracted grid starts from |

A changed comment, docstring or line break leaves every cell current, as does a change to the Liberty writer, the kit median or the method comparison. `make sample` (in `make test`) writes the measurement files of the sampled cells from their committed grids, which is another digest, so the next `make` runs those cells again. The module code is read as Python 3.11 parses it, so another Python version gives other digests.

Every committed Liberty file carries its digest in its first comment. `make stale`, a step of `make test`, computes the digest of each committed file of both kinds (released or not) with the current code and the Makefile's `RERUN_CORNER` rows, and fails on a file made from another digest, unless the pending list holds a row `miss:stale/CELL/CORNER` (extracted: `miss:stale/extracted/CELL/CORNER`) whose reason names every changed part. A stale row with no stale file under it fails too, as does a file without readable digest lines or one that no longer reads as Liberty below them (cut short, say). A committed table that the code can no longer make is therefore never kept unnoticed, including for the cells outside the CI sample, whose tables CI only restates.

A long run prints a line for each batch of points of an arc and round, with the points done out of those planned, the transients and ngspice CPU so far, and an estimate of the CPU left from the points still planned. This line comes from the `make` run on the code of 6a2b87c:

```
  dlclkp_1 tt CLK_GATE_hold_rising round 2: 18 grid points, 878 of 878 points done, 2661 transients, 10 min CPU so far
```

A later round adds points that the plan cannot foresee, so the count of planned points grows as rounds are reached. An unknown cell, corner or arc on the command line, a garbled `RERUN_CORNER` row, an empty `PDK_ROOT`, a missing kit file, or a measurement or Liberty file that does not read (cut short, say) stops the command with one line that names it (and the known names), and exit status 2.

## What is built

| Cell | Corner | Liberty state model | Arcs written |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt, ss, ff | function `!A` | A to Y (combinational, negative_unate) |
| sky130_fd_sc_hd__nand2_1 | tt, ss, ff | function `!(A&B)` | A to Y with B high and B to Y with A high (combinational, negative_unate) |
| sky130_fd_sc_hd__buf_1 | tt, ss, ff | function `A` | A to X (combinational, positive_unate) |
| sky130_fd_sc_hd__dlxtp_1 | tt, ff, ss (unreleased) | latch, data_in D, enable GATE | D to Q (combinational), GATE to Q (rising_edge), D setup_falling and hold_falling to GATE |
| sky130_fd_sc_hd__dlxtn_2 | tt, ff, ss (unreleased) | latch, data_in D, enable `!GATE_N` | D to Q (combinational), GATE_N to Q (falling_edge), D setup_rising and hold_rising to GATE_N |
| sky130_fd_sc_hd__dlclkp_1 | tt, ff, ss (unreleased) | clock_gating_integrated_cell `latch_posedge`, statetable over CLK and GATE into M0, GCLK state_function `CLK & M0` | CLK to GCLK (combinational, positive_unate), GATE setup_rising and hold_rising to CLK |
| sky130_fd_sc_hd__sdlclkp_4 | tt, ff, ss (unreleased) | clock_gating_integrated_cell `latch_posedge_precontrol`, statetable over CLK, GATE and SCE into M0, GCLK state_function `CLK & M0` | CLK to GCLK (combinational, positive_unate), GATE and SCE setup_rising and hold_rising to CLK |
| sky130_fd_sc_hd__sdfxtp_1 | ff, tt and ss (unreleased) | ff, next_state `(D&!SCE) \| (SCD&SCE)`, clocked_on CLK, test_cell with next_state `D` | CLK to Q (rising_edge, non_unate), D, SCD and SCE setup_rising and hold_rising to CLK |
| sky130_fd_sc_hd__sedfxtp_1 | tt, ff, ss (unreleased) | ff, next_state `(D&DE&!SCE) \| (IQ&!DE&!SCE) \| (SCD&SCE)`, clocked_on CLK, test_cell with next_state `(D&DE) \| (IQ&!DE)` | CLK to Q (rising_edge, non_unate), D, DE, SCD and SCE setup_rising and hold_rising to CLK |

Every input pin has capacitance, rise_capacitance and fall_capacitance, and every cell has its four pg_pin groups, its area from the kit's LEF, leakage in every state and internal power on its outputs and on each input that has a state in which it moves no output. Every clock and enable pin has a min_pulse_width group with its high and low pulse. A scan flop's test_cell gives its function with scan off, with SCD marked `test_scan_in`, SCE `test_scan_enable` and Q `test_scan_out` by signal_type. A clock gate's pins carry their roles (`clock_gate_clock_pin` on CLK, `clock_gate_enable_pin` on GATE, `clock_gate_test_pin` on SCE, `clock_gate_out_pin` on GCLK), and its internal pin M0 (`direction : internal`) holds the enable that the latch, transparent while CLK is low, has taken. The statetable is written out in the cell table, and a unit test holds it to the enable function (`GATE`, or `GATE | SCE`) that the stimuli use.

The Corner column is that of the plain library. Every cell is also built on its extracted netlist at tt, and all nine are released in the extracted tt library (see Extracted netlists). The extracted library is not built at ss and ff yet, and stands on the pending list there.

| Cell | Plain tt | Plain ss | Plain ff | Extracted tt |
|---|---|---|---|---|
| inv_1, nand2_1, buf_1 | released | released | released | released |
| dlxtp_1, dlxtn_2, dlclkp_1, sdlclkp_4, sedfxtp_1 | released | left out | released | released |
| sdfxtp_1 | left out | left out | released without D, SCD and SCE setup_rising | released |

sdfxtp_1 is characterised at tt but left out of the released tt library, because its kit median (25.26 %) is past the 25 % for plain netlists, as described under Kit median. Its file is kept in `lib/unreleased/tt/`, which no merged library, sign-off run or released flow reads, and it stands on the pending list with its figure.

At ss the two latches, the two clock gates and the two scan flops are left out on their kit medians in the same way (27 to 39 %). At ff every cell is released, but sdfxtp_1 is written without its D, SCD and SCE setup_rising tables, which the rounds of added points do not bring within the 5 ps bound there (see The ss and ff corners). Each left-out cell and table stands on the pending list. The raw-file reader, the log classifier, the nested-sweep splitter and the two studies that check them are built, as described under Raw files and logs. The five measurement methods, the fine-step reference, their comparison on every built arc class and the accuracy gate in CI are built, as described under Method comparison. The ring is simulated and predicted at every corner, as described under Ring, and at ss it reads the unreleased dlxtp_1 file.

## Corners and thresholds

| Corner | Model section | VDD | Temperature | Kit Liberty compared by the sign-off |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | tt_025C_1v80 |
| ss | ss | 1.60 V | 100 C | ss_100C_1v60 |
| ff | ff | 1.95 V | -40 C | ff_n40C_1v95 |

Delays are taken at 50 % of the swing and slews between 20 % and 80 % with a derate of 1.0, as the kit's tt header gives them, as a share of the corner's own supply. An input edge is a straight ramp whose 0 to 100 % time is the table slew divided by 0.6. Every corner is written on the kit's tt index grids, with points added at that corner against the same between-point bounds.

Each stimulus waits a settling time before every event, and each run goes on for a tail after its timed edge that grows with the load. Both scale with the corner's speed: ss twice tt, ff 0.8 of it.

| Corner | Settling before each event | Tail after the timed edge | Worst share of the tail used |
|---|---|---|---|
| tt | 0.5 ns | 0.5 ns + 25 ns per pF | 0.86 |
| ss | 1.0 ns | 1.0 ns + 50 ns per pF | 0.60 |
| ff | 0.4 ns | 0.4 ns + 20 ns per pF | 0.90 |

The last column comes from the Settling section of `doc/corners.md`, written by `make corners-report` on the working tree of e0a0cd7 from the written tables of every cell at that corner: the time from the end of the input ramp until the output lies within 10 % of its rail, taken as the delay less half the ramp plus 1.161 times the output slew (the 50 % to 90 % time of an exponential edge), over the tail at that point. The worst point is buf_1 A to X rising at 10 ps and 0.130 pF at every corner. The ss delays are about 1.4 times tt's, not twice, so the ss tail has the widest margin. Every run checks that its output ends within 10 % of its rail, and a run that ends short fails and is never read.

## Extracted netlists

The kit's tables come from extracted layouts, and the plain netlists hold no wiring capacitance, so the plain sequential cells are 13 to 25 % fast at tt (the Plain and extracted at tt section of `doc/corners.md`, run on 2613fe9). The extracted kind characterises every cell again on the project's own extraction of the kit's layout, by the same method and rules as the plain kind, and writes a second library beside the plain one.

`make extract` runs Magic (`magic -dnull -noconsole` with the kit's `sky130A.magicrc`) on `extract/cell.tcl` for each cell. The script loads the cell's `.mag` from the kit, extracts capacitance to the substrate and between nets with no resistance, and writes `build/extract/CELL.spice`, one flat subcircuit with the kit subcircuit's name and port order. It sets Magic's extract path to `build/extract/`, because Magic otherwise writes its `.ext` files beside the layout, inside the kit. Magic writes the same capacitors in another order on each run, so `amber_gate/extract.py` sorts them by their nets and value and numbers them again, and two extractions give the same text. A missing `magic` or a non-zero exit stops the target.

Before a run uses a netlist, it must pass these checks, and each failure is one line that names the cell.

| Check | Fails when |
|---|---|
| ports | the subcircuit's name or its ports, in order, differ from the kit's |
| transistors | the count of any model, W and L differs from the kit's plain subcircuit, so a missing or extra device fails |
| nets | a net of the kit's subcircuit is missing, because the leakage decks read the internal nets by name |
| capacitors | a capacitor is not positive, or joins a net to itself |

These checks do not compare which nets each transistor joins. The sign-off does that for the extracted configuration: it matches each netlist against the kit's schematic and holds it to at least half of the capacitance of its own Magic extraction.

`make extract` gave these netlists in the run of ff890ff that characterised them (and the same in every CI run since, because the text repeats).

| Cell | Transistors | Capacitors | Capacitance in all (fF) |
|---|---|---|---|
| inv_1 | 2 | 15 | 1.563 |
| nand2_1 | 4 | 23 | 1.974 |
| buf_1 | 4 | 21 | 2.034 |
| dlxtp_1 | 18 | 66 | 8.028 |
| dlxtn_2 | 20 | 66 | 8.646 |
| dlclkp_1 | 20 | 73 | 9.345 |
| sdlclkp_4 | 28 | 79 | 12.206 |
| sdfxtp_1 | 32 | 119 | 15.075 |
| sedfxtp_1 | 42 | 166 | 22.463 |

The capacitance in all includes the capacitors between the supplies and the wells. The Extracted capacitance section of `doc/corners.md` gives each output and internal net's own.

`characterise --netlist extracted` puts the extracted subcircuit into every deck, the leakage decks included. The measurement goes to `build/measure/extracted/CORNER/CELL.json`, the Liberty to `lib/extracted/CORNER/` (a left-out cell to `lib/extracted/unreleased/CORNER/`), and each corner merges into `build/lib/amber_gate_extracted__CORNER.lib`. Each extracted arc starts from the grid of the cell's plain written file and adds points by the same rule and rounds as the plain build (`RERUN_extracted_tt` takes rows of more rounds, and none is needed at tt). Every kind of figure is measured again: delays, slews, constraints, pulse widths, capacitance, leakage and energy.

### Extracted tt library

`make measure NETLISTS=extracted CORNERS=tt` on a clean clone of ff890ff (six workers under `taskset -c 2-7`) wrote the nine extracted tt files in 70 min, while the plain tt files were rebuilt on two other cores from b15a165, whose plain code is the same. Every extracted cell is within the 10 % bound and released, sdfxtp_1 among them, which the plain library leaves out. No arc was withheld. The signed median is the written value less the kit's, over the kit's.

| Cell | Plain kit median | Plain signed median | Extracted kit median | Extracted signed median |
|---|---|---|---|---|
| inv_1 | 11.22 % | 3.53 % fast | 9.52 % | 6.09 % slow |
| nand2_1 | 6.87 % | 1.40 % slow | 8.77 % | 8.46 % slow |
| buf_1 | 11.88 % | 6.42 % fast | 9.98 % | 9.98 % slow |
| dlxtp_1 | 19.01 % | 19.01 % fast | 6.55 % | 6.55 % slow |
| dlxtn_2 | 17.57 % | 17.57 % fast | 6.74 % | 6.74 % slow |
| dlclkp_1 | 14.73 % | 14.73 % fast | 3.67 % | 1.69 % slow |
| sdlclkp_4 | 13.31 % | 13.31 % fast | 3.63 % | 2.99 % fast |
| sdfxtp_1 | 25.26 % | 25.26 % fast | 4.76 % | 3.66 % slow |
| sedfxtp_1 | 23.67 % | 23.67 % fast | 6.27 % | 6.27 % slow |

The two runs overlapped on the same machine, so their CPU can be compared. The table gives the ngspice CPU spent in transients, which leaves out each session's model load and commands (the extracted run had six sessions per cell where the plain one had two) and the batch leakage decks.

| Cell | Plain transients | Extracted transients | Plain CPU in transients (s) | Extracted CPU in transients (s) | CPU per transient, plain and extracted (ms) |
|---|---|---|---|---|---|
| inv_1 | 1,152 | 1,152 | 9 | 10 | 7.9 and 8.5 |
| nand2_1 | 1,678 | 1,678 | 21 | 23 | 12.3 and 13.6 |
| buf_1 | 392 | 392 | 5 | 5 | 13.8 and 13.3 |
| dlxtp_1 | 3,362 | 5,674 | 194 | 365 | 57.6 and 64.3 |
| dlxtn_2 | 3,601 | 4,437 | 226 | 334 | 62.6 and 75.3 |
| dlclkp_1 | 3,118 | 4,449 | 317 | 538 | 101.5 and 120.9 |
| sdlclkp_4 | 7,165 | 10,022 | 1,115 | 1,820 | 155.7 and 181.6 |
| sdfxtp_1 | 15,412 | 23,578 | 2,590 | 5,074 | 168.1 and 215.2 |
| sedfxtp_1 | 28,917 | 43,561 | 7,322 | 12,869 | 253.2 and 295.4 |

An extracted transient took from 4 % less to 28 % more CPU than a plain one, and the extracted latches, clock gates and flops take more transients, because their grids start from the plain written grid and the rounds add points where the extracted tables bend. The netlist kinds changed `amber_gate/characterise.py`, `amber_gate/kit.py`, `amber_gate/methods.py` and `amber_gate/power.py`, the clock gates' blocking rule (see Pulse width) changed `amber_gate/characterise.py`, `amber_gate/constraints.py` and `amber_gate/pulse.py`, the scan flops' deselected-input cases (see Setup and hold) changed `amber_gate/cells.py`, `amber_gate/characterise.py`, `amber_gate/constraints.py` and every cell entry, and the flop stimulus's wait after its side moves (see Constraints) changed `amber_gate/constraints.py`. These are under the measurement digest, so each change made every file stale although its decks stayed the same. After the wait, `make measure` on a clean clone of 22de514 (six commands, up to four at once, on one to five workers each, on eight cores) rebuilt 32 of the 36 files. Every table of the 28 files of the cells other than the scan flops came out equal to the committed one, with the same transient counts, so for them only the digest lines changed. The scan flops' tables are in Constraints. sdfxtp_1 at tt, ss and ff and sedfxtp_1 at ss were not rebuilt, because their runs did not fit beside the others (sdfxtp_1 at tt also because the extracted sdfxtp_1 file was rebuilt from its grid), and each stands on the pending list as `miss:stale/CELL/CORNER`; sedfxtp_1 at ss dates from before the deselected-input cases as well.

### Extracted tables against the reference

`make extracted-methods` holds every committed extracted tt table, released or not, and the chosen method to the reference at 12 points per class, with every run on the extracted netlist, as `make corner-methods` does for the plain ss and ff tables. The points are drawn by `python -m amber_gate points --draw --netlist extracted` on the extracted written grids and committed in `tests/cases/methods/points_extracted_tt.csv`, four of them a class marked for CI, because an added extracted grid point can put a plain point in the middle of its new interval, where the point placement refuses it. The command writes its section of `doc/methods.md` between its own marker lines, and a table past its full bound fails it and is then to be withheld as an `arc:extracted/CELL/tt/ARC` row with its error.

Its run on commit 2613fe9 (`python -m amber_gate corner-methods --netlist extracted --corner tt --jobs 6 --report doc/methods.md` on a clean clone, 432 points in 36 classes, 18,451 transients, 18,436 s of ngspice CPU, 53 min on six workers) passed. Every written table lies within its bound, and the chosen method lies within a quarter of it in every class. The worst of each kind of class are below, and `doc/methods.md` has every class. That run, its reference included, used the flop stimulus before its wait after the side moves (see Constraints), and it was not repeated on the scan flop files rebuilt since, whose extracted sedfxtp_1 hold tables fell by up to 36.90 ps.

| Arc class | Worst written table, error (ps) and share of its bound | Worst method error, error (ps) and share of its bound |
|---|---|---|
| combinational (inv_1, nand2_1, buf_1, latch D to Q, clock gate CLK to GCLK) | inv_1 A to Y cell_fall, -27.093, 0.690 | dlxtp_1 D to Q fall_transition, +0.217, 0.108 |
| rising_edge and falling_edge (latch enable and flop clock to Q) | sedfxtp_1 CLK to Q cell_fall, -7.978, 0.263 | sdfxtp_1 CLK to Q fall_transition, +0.202, 0.101 |
| setup | sedfxtp_1 SCE setup_rising rise_constraint, +3.080, 0.616 | sedfxtp_1 DE setup_rising fall_constraint, -0.741, 0.148 |
| hold | sedfxtp_1 D hold_rising fall_constraint, -3.031, 0.606 | sdlclkp_4 GATE hold_rising rise_constraint, -0.994, 0.199 |

The reference's convergence (halved step) was not run on the extracted netlists; it is shown on the plain ones, at tt in the method comparison and at ss and ff under Corners.

## Method

The library is written with `alter-cubic-5p-root`: one ngspice session per worker, a maximum time step of 5 ps, `reltol=1e-4`, cubic crossings, and setup and hold placed by false position on the pass figure. The method comparison below chose it against a fine-step reference.

Every stimulus first writes the opposite value into the cell (a latch is opened on the old data, closed, and the data moved before the timed edge, and a flop is clocked once with inputs that store the opposite bit whatever it held), and the output level just before the timed edge is checked. A flop's timed clock edge waits until the written bit has settled on the load.

A flop's CLK to Q is run in every side state in which the clock edge moves Q to the new level (four per edge on sdfxtp_1, six on sedfxtp_1, with SCE, SCD, D and DE at each legal level), and each table keeps its slowest state. A run ends once the output has settled. The run time after the last edge is 0.5 ns plus 25 ns per pF of load at tt, and the output must lie within 10 % of its final rail at the end. The stop time is then moved up to a whole number of maximum steps after the last PWL corner, and then on by a fraction of a step until it lies no odd number of half steps after any PWL corner, because ngspice 45 stops with `Timestep too small` at such a stop (a dlclkp_1 run stopped at 7.265 ns, 550.5 steps after its clock ramp ended and a whole 203 steps after its last corner). Each PWL corner or stop that the time grid of a quiet run would reach end on is then moved 1e-17 s earlier, off the grid, because ngspice 45 otherwise drops that corner or stops mid-run with the same error (design review case 35).

### Grids

A table starts from the kit's grid for the same cell and pin. The middle of every interval along each axis and the centre of every rectangle are then checked against bilinear lookup. A delay or slew is run there directly. A constraint is checked by two runs, at 0.8 of the bound above the lookup and below it: the check passes when the run above passes and the run below fails, so the boundary lies within 0.8 of the bound of the lookup. Where a point has several side cases, every case must pass above and at least one must fail below. Only a check that misses is searched to 0.1 ps, from the side its two runs gave, because its interval is then halved and the point joins the grid. A passed check that joins the grid later is searched inside its two runs. A passed check is recorded in the measurement file as within 0.8 of the bound, with no direct value, so the exact between-point error of a constraint table comes from the method comparison and the accuracy gate (`make gate`), not from the refinement. Where lookup misses by more than 80 % of the bound, the interval is halved (a centre that misses halves the axis whose edges miss more), for at most three rounds. The bound is 5 % or 2 ps, whichever is larger, for delay and slew, and 5 ps for constraints. An arc still missing its bound after the last round is left out of the Liberty, kept in the measurement file as withheld, and must stand on the pending list as `arc:CELL/CORNER/ARC` with its measured error. An arc that needs more rounds is given them by a row of `RERUN_CORNER` in the Makefile (`CELL:ARC:ROUNDS`), which `make` hands to the cell's own run (`python -m amber_gate characterise CELL --rerun CELL:ARC:ROUNDS`). A select pin's table needs this most, because the largest of its cases bends where two cross. The list holds sedfxtp_1 DE and SCE setup_rising and DE hold_rising at tt with four rounds, and SCE hold_rising with five.

This refinement from the kit's grids is done by `make`. The CI sample (`make sample`) instead takes every grid from the cell's committed Liberty as it stands and runs the between-point checks on it once, a constraint check by two runs at the full bound. It adds no point and withholds no arc, because a rebuild whose last digits differ must not grow a table whose checks lie just below the 80 % share. A check that misses its full bound there stops the sample with a message that names the arc, the table, the point and the size of the miss. The committed index is written with six significant digits, so an added point can be run up to 5e-6 of its value away from where `make` ran it, and the rebuilt values may differ from the committed ones in their last digit.

### Constraints

A constraint is placed on the data-to-clock offset between an offset that fails and one that passes. A grid point of the kit's grid starts from the full bracket, whose ends must fail and pass. A point that a check has already run starts from its runs, and where only one side is known the search steps out from it by 10 ps, doubling, until the run turns. The library's search is false position on the pass figure (Illinois), as the method comparison chose: each run is placed where a straight line through the two ends' figures crosses zero, at least 0.045 ps inside the bracket, and the bracket is halved instead where the failing end has no figure (a push-out run without an output edge), where a hold-still or pulse figure there is 0.4 or more (the output swung across the middle of the rail), or where two steps did not halve it. The search stops when the bracket is 0.1 ps wide and reports its passing end. The pass figure is the push-out beyond 10 % of the relaxed delay (ns), the excursion beyond 10 % of the rail, or the pulse figure of the clock gates, zero or less passing.

The relaxed arrival, with the data far from the clock, depends on the slew of the edge the output is timed from (the clock of a flop or clock gate, the data of a latch), the load and the side levels, but not on the offset or the other slew. It is therefore run once per arc for each such key and edge, with both edges at that slew, and shared by every point. The constraint runs use the lightest load of the cell's delay grid.

| Pass rule | Used for | A run passes when |
|---|---|---|
| pushout | dlxtp_1 D setup_falling, dlxtn_2 D setup_rising | Q crosses 50 % no later than 10 % after its D to Q delay with relaxed data, and ends within 10 % of its new rail |
| pushout | every flop setup and hold where the captured bit differs from the stored one | Q crosses 50 % no later than 10 % after its CLK to Q delay with relaxed data, and ends within 10 % of the captured bit's rail |
| hold-still | dlxtp_1 D hold_falling, dlxtn_2 D hold_rising | Q stays within 10 % of its old rail from the first edge to the end of the run |
| hold-still | sedfxtp_1 DE setup_rising with DE falling, and DE hold_rising with DE rising (DE selects the stored bit while D differs from it) | Q stays within 10 % of the stored bit's rail from the end of the write to the end of the run |
| pulse | clock-gate setup_rising with the enable pin rising, and hold_rising with it falling | GCLK crosses 50 % no later than 10 % after its CLK to GCLK delay with a relaxed enable, stays within 10 % of the high rail from first reaching it until the clock starts to fall, and ends within 10 % of the low rail |
| hold-still | clock-gate setup_rising with the enable pin falling, and hold_rising with it rising | GCLK stays within 10 % of the low rail from the first edge to the end of the run |

A flop constraint run stores a bit with one clock pulse (CLK high from one to two settling times), sets the side pins and the constrained pin's old level 2.5 settling times in, waits six settling times (3 ns at tt) for them to settle, and then moves the constrained pin and the timed clock edge by the offset, the earlier of the two ramps starting at 8.5 settling times. For setup the captured bit is the one after the constrained edge, and for hold it is the one before it, so a hold run passes when Q takes the old data and fails when it takes the new. The stored bit is the opposite of the captured one wherever the side levels allow, so Q must move (pushout). Only where DE selects the stored bit can the captured bit not differ from it, and there Q must keep still. The rule and the stored bit follow from the next-state function and are recorded per edge in the measurement file.

The wait lets every level moved before the constrained edge settle. `tests/test_settle_wait_check.py` runs the reference at the first grid point of every flop constraint table on both netlist kinds at tt (rise_constraint at 0.01 ns and 0.01 ns, in the first side case, and for extracted sedfxtp_1 D hold_rising with DE high, SCD and SCE low and 1 stored) with the characterised settling time and with it doubled, and requires the two boundaries to lie within 0.1 ps. In the `.ci/run` of 11bb4da, on the rebuilt files, 24 of the 28 points held and the four below did not. Each stands on the pending list as `miss:settle/CELL/tt/ARC` (extracted: `miss:settle/extracted/CELL/tt/ARC`) with its figures.

| Kind | Table of sedfxtp_1 | Boundary | Settling time doubled | Apart |
|---|---|---|---|---|
| plain | D hold_rising | -97.166 ps | -97.285 ps | 0.119 ps |
| plain | DE setup_rising | 278.223 ps | 278.736 ps | 0.513 ps |
| extracted | D hold_rising | -186.733 ps | -186.855 ps | 0.122 ps |
| extracted | DE setup_rising | 529.179 ps | 529.974 ps | 0.795 ps |

The reference's sweep starts at the written value, and where it starts moves its placement by a few hundredths of a ps. The first run of the check, with the code of 22de514 and the files before the rebuild as the start, found plain sedfxtp_1 SCD hold_rising 0.105 ps apart (-61.059 ps and -61.164 ps), where the run above, starting from the rebuilt table, found 0.084 ps (-61.083 ps and -61.167 ps), and it put plain D hold_rising at 0.133 ps. In that first run the largest move of the points that held was 0.097 ps (extracted DE hold_rising).

A longer wait does not bring three of them within 0.1 ps, and the fourth was not run with other waits. Reference runs with only the wait changed, before the change (a one-off probe, not kept as a command), moved plain D hold_rising by 0.12 to 0.13 ps at each doubling of a wait of 3 ns up to 48 ns, plain DE setup_rising by 0.13 to 0.20 ps up to 24 ns, and extracted D hold_rising by 0.10 to 0.12 ps up to 24 ns. A transient of extracted sedfxtp_1 with the levels of that D hold case (the bit 1 stored with D high, then D falling with DE high and SCD and SCE low) and no constrained edge shows nodes that are still moving long after the move. One node of the DE mux, between the nfet gated by the stored bit and the one gated by DE, is charged through an nfet that passes a high level: it reaches 1.13 V 1.5 ns after the move and is still rising at 20 ns (1.20 V). Two nodes inside series stacks of the master and slave latches sit 0.18 V and 0.20 V below ground and have not moved back by 20 ns. Such nodes are driven only by leakage and subthreshold current, so they settle over far more than a clock period.

A clock-gate run starts with CLK low, so the latch is transparent and GCLK low, moves the enable pin (GATE, or SCE on sdlclkp_4 with GATE low) and then gives CLK one pulse whose rising edge is timed. CLK stays high for one run tail and two settling times after its rising ramp, so a passed pulse reaches its rail before CLK falls. The rule of each table follows from the enable function. Where the latched enable is high (GATE rising before the clock for setup, GATE falling after it for hold), GCLK must give a whole, on-time pulse. Where it is low, GCLK must give no pulse at all, and a runt or late pulse fails both rules. sdlclkp_4 GATE is run with SCE low and SCE with GATE low, because the other enable high would pass the clock whatever the pin does.

A setup or hold table with no `when` must hold in every state of the other pins, so a flop constraint is run in several side cases and the largest value is written. SCE selects between D and SCD, and DE between D and the stored bit, so their tables are run once for each stored level (D and SCD opposite, with DE high, for SCE, and D low and high for DE), because the two levels can differ by far more than the 5 ps bound. D is run with SCE low and SCD low and high, and SCD with SCE high and D low and high, with DE high on sedfxtp_1. On D, SCD and SCE each of these cases is run a second time with the deselected scan-mux input (SCD while SCE is low, D while SCE is high) held at the other level through the store pulse and moved to its own level with the other side pins, 2.5 settling times in, before the constrained edge. In scan use SCD is the previous flop's Q and toggles freely while SCE is low, and an input moved while deselected leaves charge inside the scan mux that moves the boundary. D, SCD and SCE thus have four cases per point and DE two, and the cases, with their stored bit and rule, are recorded per edge in the measurement file. A later case is searched only where it fails at the boundary found for the first, which costs one run where it passes.

The cases raised the tables below in `make measure` on a clean clone of 2561420 (see Extracted netlists for the run). The figure is the largest rise of a D, SCD or SCE table at a grid point of the file before, against the same point of the new file, and the worst arc of each file is named. At a grid point that both files hold, no table fell by more than 0.06 ps, and the CLK to Q and DE tables are unchanged. Both runs shared the machine with other runs, so only the transients are compared. The SCD hold_rising rise of 24.1 ps on plain tt sdfxtp_1 at (0.01, 1.5) was run again at that point by the project's constraint search (`ConstraintSearch.locate`) in each case, and again with the settling time doubled, once for this finding and not kept as a command: D high gives -203.5 ps against -227.6 ps with D low, and doubling the settling time moved no case by more than 0.4 ps.

| Cell | Kind and corner | Largest rise | Other tables raised by more than 1 ps | Transients before and after |
|---|---|---|---|---|
| sdfxtp_1 | plain tt (unreleased) | 24.12 ps, SCD hold_rising rise_constraint at (0.01, 1.5) | SCD setup_rising fall_constraint 22.42 ps, SCE setup_rising rise_constraint 5.68 ps and fall_constraint 2.03 ps | 15,412 and 26,953 |
| sdfxtp_1 | plain ss (unreleased) | 26.50 ps, SCD hold_rising rise_constraint at (0.01, 1.5) | SCE setup_rising rise_constraint 7.80 ps | 19,887 and 34,174 |
| sdfxtp_1 | plain ff | 18.48 ps, SCD hold_rising rise_constraint at (0.01, 1.5) | none; D, SCD and SCE setup_rising are withheld (see The ss and ff corners) | 32,454 and 60,408 |
| sedfxtp_1 | plain tt | 7.16 ps, SCE setup_rising rise_constraint at (0.040625, 1.5) | SCE setup_rising fall_constraint 1.75 ps | 28,917 and 38,861 |
| sedfxtp_1 | plain ff | 4.23 ps, SCE setup_rising rise_constraint at (0.75, 0.01) | SCE setup_rising fall_constraint 2.73 ps, SCD setup_rising fall_constraint 1.04 ps | 22,231 and 31,969 |
| sdfxtp_1 | extracted tt | 19.15 ps, SCD hold_rising rise_constraint at (0.01, 1.5) | SCD setup_rising fall_constraint 12.59 ps, SCE setup_rising rise_constraint 6.65 ps | 23,578 and 36,088 |
| sedfxtp_1 | extracted tt | 5.75 ps, SCE setup_rising rise_constraint at (1.0, 1.5) | none | 43,561 and 55,681 |

sedfxtp_1 at ss was not rebuilt (see Extracted netlists), so its file holds the tables of the earlier cases only.

The wait changed the scan flop tables below in `make measure` on a clean clone of 22de514 (see Extracted netlists for the run). The figure is the largest fall and the largest rise of a setup or hold table at a grid point of the file before, against the same point of the new file. The CLK to Q tables are unchanged, and no arc was withheld. At the point of the settling check, extracted sedfxtp_1 D hold_rising rise_constraint at (0.01, 0.01) now reads -186.74 ps against -150.49 ps before, and the reference places that case at -186.73 ps.

| Cell | Kind and corner | Largest fall | Largest rise | Transients before and after |
|---|---|---|---|---|
| sedfxtp_1 | extracted tt | 36.90 ps, D hold_rising rise_constraint at (0.1325, 0.01); DE hold_rising fall_constraint 32.98 ps and SCE hold_rising rise_constraint 25.85 ps at the same data slew | 1.28 ps, DE setup_rising fall_constraint at (0.1325, 0.07125) | 55,681 and 54,736 |
| sdfxtp_1 | extracted tt | 3.50 ps, SCD hold_rising rise_constraint at (0.07125, 0.01) | 2.00 ps, SCE setup_rising rise_constraint at (0.9375, 0.625), whose grid of 15 by 12 points became 14 by 13 | 36,088 and 36,888 |
| sedfxtp_1 | plain tt | 1.75 ps, D hold_rising fall_constraint at (0.255, 0.01) | 1.87 ps, DE hold_rising rise_constraint at (0.3775, 0.875), whose grid of 9 by 12 points became 8 by 12 | 38,861 and 38,371 |
| sedfxtp_1 | plain ff | 0.78 ps, D hold_rising fall_constraint at (1.5, 1.5) | 0.59 ps, DE setup_rising fall_constraint at (0.255, 0.255), whose grid of 7 by 7 points became 7 by 8 | 31,969 and 32,185 |

The extracted sedfxtp_1 file was measured from the grid of the plain tt file before that file's rebuild in the same round, and that grid changed (DE hold_rising and SCD hold_rising), so the extracted file stands on the pending list as `miss:stale/extracted/sky130_fd_sc_hd__sedfxtp_1/tt` although its code is current. sdfxtp_1 at tt, ss and ff and sedfxtp_1 at ss were not rebuilt and stand there as stale, so their tables hold with the earlier wait of 0.75 ns at tt.

### Kit median

The kit's tables come from extracted layouts with wiring parasitics, while amber-gate simulates the kit's plain netlists, so its delays are faster. The specification bounds the median error against the kit at 25 % for plain netlists (`reference_plain_pct` in the limits file), and the bound holds for each cell at each corner. The median is taken over every delay and slew entry of the cell's written tables, at the written table's own points, with the kit's table of the same corner interpolated bilinearly there. A written point outside the kit's table fails the check and is never extrapolated, and so does a missing kit table or an arc with more than one kit timing group. Each entry's error is taken relative to the magnitude of the kit's value, so a negative kit delay counts like any other, and only a kit value of exactly zero fails. The kit's ff inv_1 cell_fall is negative at slow input slews and light loads (down to -0.121 ns at 1.5 ns and 0.5 fF), because the output passes 50 % before a slow input does, and the written ff table holds such entries too. `python -m amber_gate corners` names how many kit entries of each cell are negative.

A left-out cell's file is written as `library (amber_gate_unreleased__CORNER)`, so that a tool can read it beside the corner's merged library, which is `library (amber_gate__CORNER)`, without a second library of one name. The extracted kind is held to the specification's 10 % for netlists with parasitics (`reference_extracted_pct` in `signoff/amber_gate_extracted.limits.toml`), and its libraries are named `amber_gate_extracted__CORNER` and `amber_gate_extracted_unreleased__CORNER`, so that a plain and an extracted library read side by side without a warning.

`make lib` takes the median of each cell file it writes. A cell over the bound is moved to `lib/unreleased/CORNER/` (extracted: `lib/extracted/unreleased/CORNER/`), and it must stand on the pending list as `amber_gate:liberty:CELL/CORNER/present` (extracted: `amber_gate_extracted:liberty:CELL/CORNER/present`) with its figure (`python -m amber_gate pending` fails otherwise). In CI, `make median` holds every cell of each merged library of both kinds to its kind's bound and fails on a cell over it, or on a kind with no merged library. It also prints the cells left out, and fails on one that is within the bound, because only `make lib` may move a cell. The sign-off's own `reference` check pools every cell of a corner, so it cannot see a single cell over the bound.

### Capacitance

Input capacitance is the charge delivered by the pin's source over a 0.1 ns ramp, divided by the swing. It is run in each side state listed in the cell table, and the largest value of each edge is written.

### Leakage

Every cell has one `leakage_power` group for each state of its inputs, and for each stored level where the inputs leave it free (a closed latch, a flop, a clock gate with CLK high), with a `when` that names the inputs and, for a cell that stores a bit, the output (`D&!GATE&!Q`). `cell_leakage_power` is the mean over the states. The figure is the power that VPWR and VPB deliver, in the kit header's `leakage_power_unit` (1 nW).

Each state is first written by a transient (`decks/leakage_tb.spice`, eight states to a deck, each in an instance with its own supplies), as the stimuli write a stored bit. The node voltages at its end become `.nodeset` values of an operating point in a second deck, so that the operating point keeps the written bit, and the output level of each instance is checked against the state. ngspice puts gmin (1e-12 S by default) across every junction, which adds about gmin times VDD per junction to a supply current, 15 times inv_1's own leakage with A low at tt. The operating point is therefore taken with gmin at 1e-18 S, and again at 1e-16 S, and the two figures of every state must agree within 5 % of the smaller one. A state that does not converge, leaves its output at the wrong level, or moves with gmin stops the cell's run with its `when`. No figure falls back to the default gmin, and no state is written as zero.

| inv_1 at tt, A low | Leakage |
|---|---|
| gmin 1e-12 S (ngspice's default) | 3.462 pW |
| gmin 1e-10 S | 324.2 pW |
| gmin 1e-18 S (written) | 0.2217 pW |
| gmin 1e-16 S (check) | 0.2220 pW |
| one inverter in a deck of its own, gmin 1e-18 S, VDD times the VPWR and VPB currents | 0.2217 pW |

These figures come from `tests/test_power.py` (the two leakage tests) on the code of commit 03f1d70.

### Internal power

Each output has one `internal_power` group for each delay arc, with `rise_power` and `fall_power` over the arc's written grid. They come from the delay runs themselves: the energy that VPWR and VPB deliver from the start of the timed ramp to the end of the run, less the cell's leakage (its `cell_leakage_power`) over that window, and, for a rising output, less VDD times the charge put on the load over the window. The supply power at the start of the window is no measure of the static draw, because the settling current of the stimulus's earlier edges is still up to 4 uW there. The files of 03f1d70 subtracted it over the window and gave dlxtp_1 D with Q high -0.41 fJ for a rise and a fall, against 6.16 fJ from the sign-off's own run in the CI run of 03f1d70, and 5.98 fJ in the runs of 196174c, which subtract the leakage. The load's share is taken from the output's own swing rather than as the full C times VDD squared, because at the largest loads the output is still about a percent short of its rail when the run ends, and the full figure would take more than the window delivered. Of the side states of an arc, the largest energy is written.

An input has one `internal_power` group for every state in which its rising and falling edges leave every output still (a clock edge with the data equal to the stored bit, a latch's D while it is closed, a clock gate's CLK while it is disabled, nand2_1 A with B low), over the kit's slew index for that pin. Its `when` names the other inputs and, for a cell that stores a bit, the output, as the leakage states do (`!CLK&DE&!SCD&!SCE&!Q` on sedfxtp_1 D). The states differ widely. In a `make test` run on the working tree before 03f1d70, D of sedfxtp_1 with CLK low and DE high (which moves the master latch) took 33.8 fJ for a rise and a fall at 10 ps, and a single group with that largest state's figure missed the sign-off's energy check on sedfxtp_1 D, DE and SCE, whose own runs of other states gave -0.8 to 18.6 fJ. The groups are therefore written per state. An input that moves an output in every state (inv_1 A, buf_1 A) has no such group, because its whole energy is in the output's group. Energies are in pJ (the library's capacitance unit times its voltage unit squared), and an input edge can give a negative figure where its gate-drain overlap charge flows back into VPWR.

### Pulse width

Every clock and enable pin (CLK of the flops and clock gates, GATE of dlxtp_1, GATE_N of dlxtn_2) has a `min_pulse_width` timing group, with `rise_constraint` for the high pulse and `fall_constraint` for the low pulse, over the related index of the kit's constraint tables from that pin (10 ps, 0.5 ns and 1.5 ns). A pulse passes when the cell still does its job after it, and the written value is the shortest passing pulse, placed to 0.1 ps by the library's constraint search (false position on the pass figure). The runs use the constraint load.

| Cell and pulse | Job | A run passes when |
|---|---|---|
| flop CLK high | the rising edge captures D (D moved with CLK low) | Q crosses 50 % no later than 10 % after its arrival with a long pulse, and ends at the new bit |
| flop CLK low | D, moved while CLK was high, is captured by the rising edge that ends the pulse | as above, timed from the rising edge |
| latch enable, open level | the latch passes D and keeps it after closing | as above, timed from the opening edge |
| latch enable, closed level | the latch keeps Q through the pulse and after it reopens | Q stays within 10 % of its rail |
| clock gate CLK high | GCLK passes a whole pulse | the pulse rule of the clock-gate constraints |
| clock gate CLK low | the latch takes an enable moved while CLK was high, and the next high phase passes a whole GCLK pulse or none at all | the pulse rule; or GCLK is within 10 % of the low rail by the CLK rise that ends the pulse plus the CLK to GCLK fall delay with a long pulse, the earliest that a GCLK pulse of the next high phase could start, and stays there to the end of the run |

Each job is run for both output edges where it has two (or both enable levels on a clock gate), and the larger width is written. A pulse shorter than its own ramps cannot reach the rail. The search therefore starts at the shortest pulse whose two ramps do not overlap (the ramp's 0 to 100 % time, the slew divided by 0.6, plus the 0.1 ps resolution), and where that pulse already passes, this is the written value. At 0.5 ns and 1.5 ns every pin's value is set by the ramp (0.8334 ns and 2.5001 ns), as are the closed-level pulses of both latches at every slew. Such a value says that the cell needs no more than a whole pulse at that slew, not that it fails below it. The sign-off simulates the latch's closed-level pulse not at all, because no input sequence changes the output through it.

At 10 ps neither job of a clock gate's low pulse is set by the ramp, and the blocking job sets dlclkp_1's written value at every corner and kind. The table gives each job's width at a 10 ps slew from the measurement files of `make measure` on a clean clone of 6a4973a (0.5 fF on GCLK, the constraint load). At 0.5 ns and 1.5 ns both jobs give the ramp's 833.4 ps and 2500.1 ps. The last column is the written value before the blocking rule required GCLK to have fallen by the CLK rise plus its delay: the earlier rule passed a blocking run in which GCLK never fell, so on extracted tt dlclkp_1 the blocking search stopped at the ramp-limited 16.8 ps, and in every row the passing job set the written value.

| Cell | Kind and corner | Passing job | Blocking job | Written | Written before |
|---|---|---|---|---|---|
| dlclkp_1 | plain tt | 136.0 ps | 156.8 ps | 156.8 ps | 136.0 ps |
| dlclkp_1 | plain ss | 211.1 ps | 248.8 ps | 248.8 ps | 211.1 ps |
| dlclkp_1 | plain ff | 102.3 ps | 111.3 ps | 111.3 ps | 102.3 ps |
| dlclkp_1 | extracted tt | 228.2 ps | 272.6 ps | 272.6 ps | 228.2 ps |
| sdlclkp_4 | plain tt | 134.1 ps | 129.7 ps | 134.1 ps | 134.1 ps |
| sdlclkp_4 | plain ss | 219.5 ps | 219.1 ps | 219.5 ps | 219.5 ps |
| sdlclkp_4 | plain ff | 100.8 ps | 95.5 ps | 100.8 ps | 100.8 ps |
| sdlclkp_4 | extracted tt | 241.3 ps | 225.3 ps | 241.3 ps | 241.3 ps |

`tests/test_gate_block_check.py` runs the blocking job of extracted tt dlclkp_1 at a 10 ps slew in its own session. At the written width plus 1 ps GCLK must stay under half the rail through the next high phase, and at the ramp-limited 16.8 ps, where GCLK never falls and stays high through that phase, the blocking rule must fail the run.

## Method comparison

You can take delay, slew, setup and hold out of ngspice in several ways, and they do not agree to the last picosecond. `make methods` runs every method below at fixed off-grid points of every built arc class, compares each with a fine-step reference at the same points, and chooses the method that writes the library by a rule fixed in `amber_gate/compare.py`. It writes the report `doc/methods.md`, with one error histogram per arc class in `doc/methods/`.

| Method | Runs | Crossing | Maximum step | Options |
|---|---|---|---|---|
| meas-deck | one batch deck per point (`decks/meas_delay.spice`), `meas tran` lines read from the log | ngspice's own | ngspice's default, min(tstep, span/50), with `tran 10p` | ngspice's defaults |
| meas-deck-5p | the same | ngspice's own | 5 ps (tstep 1 ps) | `reltol=1e-4` |
| alter-linear-5p, alter-cubic-5p | one session per worker, `alter` per point, a raw file per transient | linear, cubic | 5 ps | `reltol=1e-4` |
| alter-cubic-5p-root | the same, with false position for setup and hold | cubic | 5 ps | `reltol=1e-4` |
| alter-linear-20p, alter-cubic-20p | the same | linear, cubic | 20 ps | `reltol=1e-4` |
| reference | the same | linear | 0.5 ps (tstep 0.1 ps) | `reltol=1e-6` |

Every method runs the same testbench with the same stimulus, so only the measurement differs. A session method measures setup and hold with its own crossing and step, from the full bracket, by bisection or, in `alter-cubic-5p-root`, by false position. That row's delays are those of `alter-cubic-5p`, from the same transients. The meas decks measure delay and slew only, and `meas-deck-5p` runs at the library's own step and tolerance, so that the two meas decks separate what the crossing costs from what the step costs. A meas deck checks that its `meas` lines ran on a tran plot, because a `meas tran` on a dc plot returns a value with no complaint, and a failed `meas` fails the point although ngspice exits 0.

The reference reads its thresholds from the kit's header with its own code, so a threshold mistake in the characteriser cannot cancel in the comparison. It places a setup or hold by sweeping the offset in 1 ps steps from the written table's value until two neighbouring offsets straddle the boundary, runs one more offset on each side to show that the pass figure is monotonic there, and interpolates the pass figure between the pair. The pass figure is the push-out beyond 10 % of the relaxed delay (pushout rule) or the excursion beyond 10 % of the rail (hold-still rule). A sweep that finds no straddle within 30 runs fails. The reference is converged when halving its step moves a delay or slew by at most 0.1 % or 0.05 ps, whichever is larger, and a setup or hold by at most 0.1 ps. That is shown once per arc class at tt in the report, and at three points per class at ss and ff (see Corners).

The comparison points are in `tests/cases/methods/points.csv`, written by `python -m amber_gate points --draw` with a fixed seed: 12 per arc class, each between grid points of the committed table in both axes, at 0.1 to 0.4 or 0.6 to 0.9 of its interval (so never on a grid line, an interval's middle or a rectangle's centre, which the grid refinement runs), with at least one in the last interval of each axis. `python -m amber_gate points` checks them against the committed grids. Four points per class are marked for CI.

The rule that chooses the method is:

> A method can write the library when it measures every arc class, ran every point without a failure, and its worst method error in every class is at most a quarter of the bound. Of those, the one with the least CPU time per point, summed over the classes, is chosen. CPU times within 5 % of each other count as equal, and the smaller worst share of the bound then decides.

`make methods` fails when the rule chooses another method than the one the library is written with, when the reference fails or does not converge, and when a written table misses the reference by its full bound.

### Corners

`make corner-methods` holds every committed table at ss and ff, released or left out, to the reference at the 12 points of each class of that corner, and runs the chosen method at the same points. It writes its section of `doc/methods.md` between two marker lines and leaves the tt comparison as it is. It fails on a written table past its full bound and on a reference run that cannot place its point. A method error past a quarter of the bound is reported as a finding. Where the offset one reference step below the passing one leaves the output still, so that it has no pass figure, the reference halves that step (at most eight times) until both ends have a figure, and then interpolates between them, or until the ends lie closer than 0.05 ps, and then takes the middle. The section lists every point placed so.

The run on commit eecd5b6 (five workers beside other runs, 840 points, 35,617 transients, 51,913 s of ngspice CPU, 2.9 h) held the tables of all nine cells at ss and ff, the scan flops among them. Every written table lies within its bound and the chosen method within a quarter of it in every class. The worst are below, and `doc/methods.md` has every class.

| Corner | Worst written table, as a share of its bound | Worst flop table | Worst method error, as a share of its bound |
|---|---|---|---|
| ss | 0.790 (sdfxtp_1 D hold_rising) | 0.790 (sdfxtp_1 D hold_rising) | 0.184 (sdlclkp_4 GATE hold_rising) |
| ff | 0.772 (dlxtp_1 D setup_falling) | 0.646 (sedfxtp_1 SCD hold_rising) | 0.212 (dlxtp_1 D hold_falling) |

The two sdfxtp_1 setup_rising tables that the ff file leaves out are not compared. The earlier run, on the working tree of 4034713, could not place four ff points, because the run one step below the passing offset left the output still: dlxtp_1 D setup_falling point 6, dlclkp_1 GATE hold_rising points 11 and 12, and sedfxtp_1 SCE hold_rising point 9. In the run of eecd5b6 the reference placed each of them by halving that step once, which gave a pass figure at the middle, and interpolating between the middle and the passing offset. Every other point of both corners gave the same class worsts as before.

| ff point (CLK or GATE slew, data slew in ns) | Table | Reference (ps) | Written table (ps) | Error (ps) | Share of the bound |
|---|---|---|---|---|---|
| dlxtp_1 D setup_falling 6 (0.5512, 1.1722) | rise_constraint | -6.369 | -6.929 | -0.561 | 0.112 |
| | fall_constraint | 109.148 | 107.233 | -1.915 | 0.383 |
| dlclkp_1 GATE hold_rising 11 (1.1578, 0.1707) | rise_constraint | -140.518 | -140.421 | +0.098 | 0.020 |
| | fall_constraint | -142.538 | -142.432 | +0.106 | 0.021 |
| dlclkp_1 GATE hold_rising 12 (1.3753, 0.0433) | rise_constraint | -154.102 | -153.004 | +1.098 | 0.220 |
| | fall_constraint | -116.611 | -116.508 | +0.103 | 0.021 |
| sedfxtp_1 SCE hold_rising 9 (1.4188, 0.0257) | rise_constraint | -113.588 | -111.890 | +1.698 | 0.340 |
| | fall_constraint | -95.533 | -97.267 | -1.734 | 0.347 |

None of the four is a CI point of the gate.

`make convergence` shows the reference's convergence at ss and ff. It runs the reference again with its maximum step halved (0.25 ps, tstep 0.05 ps) at comparison points 1, 6 and 12 of every class with a committed table (the lowest, a middle and the highest related slew) and at the extra points of `tests/cases/methods/convergence_extra_CORNER.csv`, and holds every class to the bound used at tt. It writes its section of `doc/methods.md` between its own marker lines. A class that does not converge fails the command unless it stands on the pending list as `miss:convergence/CELL/CORNER/ARC` with its figure, and its written tables are then not claimed to lie within the bound at that corner. A row whose class converged fails it too.

The run on commit aa5c1eb (six workers beside a CI run, 212 points, 6,886 transients, 21,375 s of ngspice CPU, 60 min) converged in every class at both corners. Its report names a working tree of aa5c1eb, because the clone it ran in held a link to a virtual environment, which the ignore list did not cover then. The worst classes are below, and `doc/methods.md` has every class. The two sdfxtp_1 setup_rising tables that the ff file leaves out were not run. At the two extra points the halved step moved every figure by at most 0.001 ps.

| Corner | Worst delay or slew class | Halved less reference (ps) | Share of its bound | Worst setup or hold class | Halved less reference (ps) | Share of its bound |
|---|---|---|---|---|---|---|
| ss | dlclkp_1 CLK to GCLK (fall_transition) | -0.004 | 0.083 | dlxtn_2 D hold_rising (rise_constraint) | +0.004 | 0.042 |
| ff | dlclkp_1 CLK to GCLK (fall_transition) | -0.006 | 0.120 | sedfxtp_1 SCE setup_rising (rise_constraint) | +0.005 | 0.054 |

The extra points at ss are two dlxtp_1 points where a second simulation (copies of the cell in one transient, 2 ps apart, boundary interpolated on the pass figure) placed the D rising boundary away from the reference, by 4.9 ps on hold_falling and by 2.9 ps on setup_falling. `make scan` places them a third way. After the reference's sweep at its own step and at half of it, the same session runs one transient at every 0.25 ps of offset across ±10 ps of the reference, prints the pass figure of each run, and places the boundary between the last failing and the first passing offset. The command fails unless the reference lies between those two offsets. It then reads the same scan with other definitions, and runs the reference's sweep again at other output loads, to show which definitions move the boundary by the reported gap. The run on commit e1d54dc (two workers, 226 transients, 191 s of ngspice CPU) gave the figures below, and `doc/methods.md` has the pass figure of every run near each boundary.

| ss point (GATE slew, D slew in ns) | Pass rule | Reference (ps) | Halved step (ps) | Scan (ps) | Reported gap (ps) |
|---|---|---|---|---|---|
| dlxtp_1 D hold_falling, D rising (0.42958, 0.64633) | hold-still | -250.034 | -250.034 | -250.187 | 4.9 |
| dlxtp_1 D setup_falling, D rising (0.06493, 0.45018) | pushout | 308.817 | 308.816 | 308.798 | 2.9 |

The three placements agree within 0.16 ps at both points, so the reference stands there. The gaps must then lie in what the second simulation does differently, and that simulation was not rerun here. At the hold point Q flips fully within one 0.25 ps step of offset (the pass figure jumps from 0.90 to 0.03 of VDD), so the boundary hardly depends on the rail margin (5 % or 20 % in place of 10 % move it by +0.19 and -0.12 ps), on the output load (0 pF or the grid's largest, 0.160 pF, move it by +0.003 and -0.042 ps) or on the step (0.000 ps). Reading the scan at offsets 2 ps apart moves it by +0.05 to +1.48 ps. None of these reaches 4.9 ps. That gap must therefore come from a part of the second simulation's run that this study keeps as the reference has it (the input ramps, the points between which the offset is taken, the write before the timed edge, or copies sharing one transient), and none of those was varied here. At the setup point the boundary follows the push-out limit closely. An allowed push-out of 5 % or 20 % in place of 10 % moves it by +4.58 and -4.35 ps, an unloaded Q by -2.32 ps and the grid's largest load by -6.72 ps. By those slopes, a push-out limit some 3 % of the relaxed delay away from the reference's (a relaxed arrival taken with the data only a little ahead of the closing edge, for example), or an unloaded output together with a smaller change of that limit, would give a gap of 2.9 ps. Neither was run as such.

### Accuracy gate

CI holds the rebuilt sample's tables to the reference. `make gate` runs the reference at the CI points of every class of each sampled cell at that cell's own corner (its model section, supply and temperature), interpolates the Liberty just written into `build/lib/CORNER/` (or `build/lib/unreleased/CORNER/` for a left-out cell) bilinearly at each point, and fails when a delay or slew misses by more than 5 % or 2 ps (whichever is larger), or a setup or hold by more than 5 ps. A class with fewer than four CI points, a missing table or a failed reference run also fails it. The gate never stands on the pending list. The CI sample characterises inv_1, nand2_1, buf_1 and dlxtp_1 at tt and inv_1 at ss and ff from scratch. dlxtp_1 at ss and ff stands in `signoff/ci_sample` as a `gate` line: `make sample` restates its committed files with the other cells' files, `make stale` ties them to the current code, and `make gate` holds the restated tables to the reference at its CI points there. A latch's setup and hold are thereby judged at every corner on every landing, dlxtp_1 at ss although it is left out. The points of each corner are committed in `tests/cases/methods/points.csv` (tt), `points_ss.csv` and `points_ff.csv`, drawn by `python -m amber_gate points --draw` on that corner's own committed grids by the rules above. The CI sample holds no flop. A flop's rebuild on its committed grid was not timed. Its full characterisation took 1878 s (sdfxtp_1) and 7439 s with the reruns (sedfxtp_1) of CPU in the runs of 281b64b, 16 and 62 min on two cores, which leaves too little of the 60-minute limit for the rest of CI. The flop classes are judged against the reference by `make methods` at tt, by `make corner-methods` at ss and ff and by `make extracted-methods` on the extracted netlists, at every one of their points. Those runs were made before the scan flops' deselected-input cases and before the flop stimulus waited six settling times after its side moves (see Constraints), and have not been repeated since, so the scan flop setup and hold tables written since are held to the reference only at the points of `tests/test_scan_state_check.py`. nand2_1 and buf_1 joined after the method comparison of 281b64b was run, so `make methods` has not run them. Their three classes are judged by the gate, in CI at their four CI points each, and once at all twelve points each (see Results).

## Results

The figures below come from one `make measure` run (seven workers) on the working tree that became commit 281b64b, followed by the reruns of sedfxtp_1 DE and SCE hold_rising that `RERUN_tt` now lists (then run by a separate command, eight workers), and from `make median` and `signoff run` in the CI runs named with each figure. The CPU times are those of the ngspice processes, including the model load of each worker. inv_1 came out of that run unchanged, and every delay and slew table of the other cells equals its earlier value, because only the constraint search changed. The committed Liberty in `lib/tt` and `lib/unreleased/tt` was written again by `make` with the code of commit 6a2b87c (seven workers), the first run that records digests. Every table of every cell came out equal to the last digit, with the same transient counts for the six cells without rerun rows, so the figures below stand. The runs of commit 03f1d70 wrote every file again with pulse widths, leakage and internal power, and added nand2_1 and buf_1. Their timing tables are again equal to the last digit, and the rows of nand2_1 and buf_1 come from those runs.

nand2_1 and buf_1 were held to the reference at all twelve comparison points of each class by `python -m amber_gate gate` on the committed files of 03f1d70, with every point of those cells marked for the run. No figure missed its bound, and the worst were 0.376 of the bound (nand2_1 A to Y cell_fall), 0.361 (nand2_1 B to Y cell_fall) and 0.326 (buf_1 A to X cell_fall), over 144 figures.

| Cell | Arc | Written grid | Worst between-point lookup error, as a share of its bound |
|---|---|---|---|
| inv_1 | A to Y | 12 slews by 13 loads (kit 7 by 7, two rounds added) | 0.70 (cell_fall) |
| nand2_1 | A to Y | 10 by 12 (two rounds) | 0.73 (cell_fall) |
| nand2_1 | B to Y | 9 by 12 (two rounds) | 0.68 (cell_fall) |
| buf_1 | A to X | 8 by 7 (one round) | 0.67 (cell_rise) |
| dlxtp_1 | D to Q | 7 by 7 (the kit's grid) | 0.28 (cell_rise) |
| dlxtp_1 | GATE to Q | 7 by 7 (the kit's grid) | 0.44 (cell_fall) |
| dlxtp_1 | D setup_falling | 7 by 6 (kit 3 by 3, three rounds added) | within 0.80 |
| dlxtp_1 | D hold_falling | 6 by 6 (two rounds) | within 0.80 |
| dlxtn_2 | D to Q | 7 by 7 (the kit's grid) | 0.27 (cell_rise) |
| dlxtn_2 | GATE_N to Q | 7 by 7 (the kit's grid) | 0.30 (cell_fall) |
| dlxtn_2 | D setup_rising | 7 by 6 (three rounds) | within 0.80 |
| dlxtn_2 | D hold_rising | 7 by 6 (three rounds) | within 0.80 |
| dlclkp_1 | CLK to GCLK | 7 by 7 (the kit's grid) | 0.73 (cell_rise) |
| dlclkp_1 | GATE setup_rising | 7 by 6 (three rounds) | within 0.80 |
| dlclkp_1 | GATE hold_rising | 7 by 6 (three rounds) | within 0.80 |
| sdlclkp_4 | CLK to GCLK | 7 by 7 (the kit's grid) | 0.69 (cell_rise) |
| sdlclkp_4 | GATE setup_rising | 7 by 7 (three rounds) | within 0.80 |
| sdlclkp_4 | GATE hold_rising | 7 by 7 (three rounds) | within 0.80 |
| sdlclkp_4 | SCE setup_rising | 7 by 6 (three rounds) | within 0.80 |
| sdlclkp_4 | SCE hold_rising | 7 by 7 (three rounds) | within 0.80 |
| sdfxtp_1 (unreleased) | CLK to Q | 7 by 7 (the kit's grid) | 0.44 (cell_fall) |
| sdfxtp_1 | D setup_rising | 8 by 7 (three rounds) | within 0.80 |
| sdfxtp_1 | D hold_rising | 8 by 7 (three rounds) | within 0.80 |
| sdfxtp_1 | SCD setup_rising | 7 by 6 (three rounds) | within 0.80 |
| sdfxtp_1 | SCD hold_rising | 6 by 7 (two rounds) | within 0.80 |
| sdfxtp_1 | SCE setup_rising | 10 by 10 (three rounds) | 0.81 (fall_constraint) |
| sdfxtp_1 | SCE hold_rising | 7 by 11 (three rounds) | within 0.80 |
| sedfxtp_1 | CLK to Q | 7 by 7 (the kit's grid) | 0.45 (cell_rise) |
| sedfxtp_1 | D setup_rising | 8 by 6 (three rounds) | within 0.80 |
| sedfxtp_1 | D hold_rising | 8 by 6 (three rounds) | 0.80 (rise_constraint) |
| sedfxtp_1 | DE setup_rising | 10 by 13 (four rounds, rerun) | within 0.80 |
| sedfxtp_1 | DE hold_rising | 9 by 12 (four rounds, rerun) | within 0.80 |
| sedfxtp_1 | SCD setup_rising | 7 by 7 (three rounds) | within 0.80 |
| sedfxtp_1 | SCD hold_rising | 7 by 6 (three rounds) | within 0.80 |
| sedfxtp_1 | SCE setup_rising | 11 by 7 (three rounds of the four that `RERUN_tt` allows) | within 0.80 |
| sedfxtp_1 | SCE hold_rising | 9 by 11 (five rounds, rerun) | within 0.80 |

The constraint rows of sdfxtp_1 and sedfxtp_1 come from their rebuild with the deselected-input cases on a clean clone of 2561420 (see Setup and hold). A constraint table whose every check passed on its two runs has no direct between-point value, so its row says "within 0.80". Its error against the reference at off-grid points is in the method comparison below. A row with a figure had a check in the last round that missed its two runs, was searched, and lay at or above 0.8 of the bound, which is allowed in the last round.

After its third round, sedfxtp_1 missed the bound on three tables: DE hold_rising by 6.38 ps (1.28 of the bound) at (0.875, 0.625), SCE setup_rising by 6.02 ps (1.20) at (0.040625, 1.25), the point where the run of cb4c743 also missed, and SCE hold_rising by 5.59 ps (1.12) at (1.125, 0.07125). DE setup_rising, which missed in the run of cb4c743, passed. Every miss lay on the pessimistic side. `RERUN_tt` now runs DE setup_rising, SCE setup_rising and DE hold_rising again with four rounds and SCE hold_rising with five, because with four it still missed by 5.18 ps (1.04) at (1.125, 0.07125). Every constraint of sedfxtp_1 is written, so a design that uses the scan enable or the data enable gets its setup and hold checks.

| Cell at tt | Delay and slew entries | Kit median | Signed median | Library |
|---|---|---|---|---|
| inv_1 | 624 | 11.22 % | 3.53 % fast | released |
| nand2_1 | 912 | 6.87 % | 1.40 % slow | released |
| buf_1 | 224 | 11.88 % | 6.42 % fast | released |
| dlxtp_1 | 392 | 19.01 % | 19.01 % fast | released |
| dlxtn_2 | 392 | 17.57 % | 17.57 % fast | released |
| dlclkp_1 | 196 | 14.73 % | 14.73 % fast | released |
| sdlclkp_4 | 196 | 13.31 % | 13.31 % fast | released |
| sdfxtp_1 | 196 | 25.26 % | 25.26 % fast | left out (over 25 %) |
| sedfxtp_1 | 196 | 23.67 % | 23.67 % fast | released |

`make lib` of this run gives every kit median above to the last digit. The sign-off's pooled figure over the released cells is 15.22 % (1996 entries) in the CI run of df543f1, with dlxtn_2 and the clock gates in, and was 15.53 % (1212 entries) before them. Its `reference.tt.csv` from that run gives the same per-cell medians to the last digit shown. Before sdfxtp_1 left, the pooled figure was 16.4 % over 1408 entries (CI run of cb4c743), which passed although one cell was over the bound. The constraints, which the sign-off does not judge against the kit, lie 27.4 % from the kit's at the median over the released cells in the CI run of df543f1.

### The ss and ff corners

Every cell was characterised at all three corners from an empty `build/` with the code of commit 4034713, whose files are committed in d244e93, with every table that the tt library holds (see What the library costs for the run). The files of every cell at tt and of the seven cells built earlier at ss and ff came out byte for byte equal to the committed ones. The kit medians below come from `make median` on those files, and the ratios from `doc/corners.md` (`make corners-report`) of the same files.

| Cell | tt median | ss median | ss library | ff median | ff library | Own ss/tt against the kit's | Own ff/tt against the kit's |
|---|---|---|---|---|---|---|---|
| inv_1 | 11.22 % | 17.76 % | released | 15.63 % | released | -9.06 % | +10.43 % |
| nand2_1 | 6.87 % | 16.64 % | released | 14.44 % | released | -14.51 % | +11.65 % |
| buf_1 | 11.88 % | 22.25 % | released | 8.45 % | released | -15.27 % | +11.40 % |
| dlxtp_1 | 19.01 % | 32.93 % | left out | 16.54 % | released | -17.68 % | +13.84 % |
| dlxtn_2 | 17.57 % | 30.87 % | left out | 10.52 % | released | -17.77 % | +15.53 % |
| dlclkp_1 | 14.73 % | 27.38 % | left out | 13.75 % | released | -15.46 % | +12.18 % |
| sdlclkp_4 | 13.31 % | 28.64 % | left out | 9.42 % | released | -16.94 % | +16.48 % |
| sdfxtp_1 | 25.26 % (left out) | 37.96 % | left out | 24.93 % | released | -17.59 % | +12.92 % |
| sedfxtp_1 | 23.67 % | 38.42 % | left out | 19.62 % | released | -15.49 % | +11.69 % |

Every cell is fast against the kit at ss at the signed median, and the two latches, the two clock gates and the two scan flops pass the 25 % bound. They stay in `lib/unreleased/ss/` and on the pending list with their figures. sdfxtp_1 is released at ff at 24.93 %, although it is left out at tt at 25.26 %. The last two columns are the median over every delay and slew entry of the own corner-over-tt ratio against the kit's, less one. The combined models that the library is simulated with move less from tt to ss than the kit's tables do (median ss/tt ratios of the delay tables from 1.26 to 1.67 against the kit's 1.34 to 2.11, 6 to 24 % apart) and more from tt to ff, by 10 to 17 % at the median over each cell. The ss misses therefore come from the models, on top of the plain netlist's gap that tt already shows. A study in the same report runs inv_1 on the kit's older models (`libs.tech/ngspice/sky130.lib.spice`, same sections) at ten points: their corner-over-tt ratios lie within 1.1 % (ss) and 1.9 % (ff) of the kit's at the median, against -12.2 % and +10.5 % for the combined models, so the kit's corner tables follow the older models. No library is written from the older models.

sedfxtp_1 met every between-point bound at ss and ff with the rerun rows it has at tt. sdfxtp_1 missed with the default three rounds on four tables, and was run again with the rerun rows below.

| Corner | Table | Miss after three rounds | Rerun row | Result |
|---|---|---|---|---|
| ss | SCE setup_rising, rise_constraint | 5.38 ps (1.08 of the bound) at (0.875, 0.3775) | five rounds | met |
| ss | SCE hold_rising, rise_constraint | 6.20 ps (1.24) at (0.625, 0.07125) | five rounds | met |
| ff | D setup_rising, fall_constraint | 17.25 ps (3.45) at (1.4375, 0.01) | six rounds | 13.42 ps (2.68) at (1.42969, 0.040625), withheld |
| ff | SCE setup_rising, fall_constraint | 19.41 ps (3.88) at (1.4375, 0.01) | six rounds | 13.79 ps (2.76) at (1.49219, 0.224375), withheld |

The two ff tables do not converge because the setup itself steps. With a CLK slew near 1.5 ns the clock's ramp lasts 2.4 ns, so D moves while the master latch is already closing. At a CLK slew of 1.43 ns and a D slew of 0.01 ns, Q's delay stays within 0.5 ps of the 10 % push-out limit for every D offset from 164 to 208 ps and crosses it three times there on a 4 ps step, so a change of a fraction of a picosecond in the delay moves the boundary by tens of picoseconds. Runs of the project's constraint search (`constraints.find`) at CLK slews 0.01 ns apart, and of single offsets 4 ps apart, made once for this finding and not kept as a command, gave the steps below. A step of J ps between two grid points leaves bilinear lookup up to J/2 off the direct run, whatever the spacing, so both tables are withheld and stand on the pending list as `arc:` rows with their figures. The steps above were found before the deselected-input cases.

| Table | Fixed slew | CLK slew (ns) and setup (ps) |
|---|---|---|
| D setup_rising, D falling | D 0.01 ns | 1.40: 162.59, 1.41: 168.25, 1.42: 173.94, 1.43: 200.14, 1.44: 210.05, 1.45: 217.24 |
| SCE setup_rising, SCE falling | SCE 0.224375 ns | 1.46: 245.10, 1.47: 255.98, 1.48: 256.42, 1.485: 262.38, 1.49: 277.82, 1.495: 278.57 |

The rebuild of both scan flops with the deselected-input cases (clean clone of 2561420, see Setup and hold) gave these between-point results for sdfxtp_1 at ss and ff. At ss both SCE tables met their bound in four of their five rounds, and every table is written. At ff three setup tables are withheld, each with the worst miss of its last round:

| Table | Rounds | Miss after the last round | Before the deselected-input cases |
|---|---|---|---|
| D setup_rising, fall_constraint | six (`RERUN_ff`) | 9.70 ps (1.94 of the bound) at (1.46094, 0.1325) | 13.42 ps (2.68) at (1.42969, 0.040625), withheld |
| SCD setup_rising, fall_constraint | three | 6.95 ps (1.39) at (1.4375, 0.07125) | met in three rounds, written |
| SCE setup_rising, fall_constraint | six (`RERUN_ff`) | 13.79 ps (2.76) at (1.49219, 0.224375) | the same, withheld |

SCD setup_rising misses in the CLK slew range where D and SCE setup step, and `RERUN_ff` gives it no more rounds, so it stands on the pending list as an `arc:` row with its figure beside the other two. Every other sdfxtp_1 table at ff is written.

What each cell costs at each corner is given under What the library costs.

### Leakage and pulse widths

The table comes from the measurement files of the runs of 03f1d70, except dlclkp_1's low pulse, which comes from the run of 6a4973a named under Pulse width. Leakage is the mean of the states, and the pulse widths are at a 10 ps slew (at 0.5 ns and 1.5 ns the ramp sets every value). The kit's figures come from extracted layouts, and are given only beside them. Every state has its gmin check, and the largest difference between the figures at 1e-18 S and 1e-16 S is that of the last column.

| Cell at tt | States | cell_leakage_power | States span | Kit's cell_leakage_power | Pulse high, own and kit | Pulse low, own and kit | Largest gmin difference |
|---|---|---|---|---|---|---|---|
| inv_1 | 2 | 1.473 pW | 0.222 to 2.725 pW | 5.327 pW | | | 0.16 % |
| nand2_1 | 4 | 1.484 pW | 0.059 to 5.449 pW | 2.118 pW | | | 0.55 % |
| buf_1 | 2 | 2.784 pW | 2.784 pW | 1.181 pW | | | 0.03 % |
| dlxtp_1 | 6 | 9.160 pW | 5.889 to 12.48 pW | 7.928 pW | GATE 119.0 ps, kit 177.5 ps | 16.8 ps (ramp), kit none | 0.05 % |
| dlxtn_2 | 6 | 10.63 pW | 6.098 to 15.21 pW | 8.219 pW | 16.8 ps (ramp), kit none | GATE_N 169.6 ps, kit 146.7 ps | 0.06 % |
| dlclkp_1 | 6 | 10.01 pW | 8.298 to 12.58 pW | 8.811 pW | CLK 86.1 ps, kit none | 156.8 ps, kit 132.8 ps | 0.04 % |
| sdlclkp_4 | 12 | 19.38 pW | 13.73 to 23.37 pW | 10.41 pW | CLK 112.5 ps, kit none | 134.1 ps, kit 132.8 ps | 0.04 % |
| sdfxtp_1 (unreleased) | 32 | 16.50 pW | 10.45 to 21.99 pW | 9.601 pW | CLK 96.5 ps, kit 167.6 ps | 143.5 ps, kit 240.1 ps | 0.05 % |
| sedfxtp_1 | 64 | 19.10 pW | 11.18 to 31.53 pW | 11.36 pW | CLK 199.2 ps, kit 382.9 ps | 180.6 ps, kit 324.7 ps | 0.06 % |

The low pulse of a clock gate is the larger of its passing and blocking jobs. At 10 ps the blocking job sets dlclkp_1's and the passing job sdlclkp_4's (see Pulse width). The kit writes a high pulse for dlxtp_1 and the flops only and a low pulse for dlxtn_2, the clock gates and the flops.

### What the library costs

The whole library, nine cells at three corners, was built from an empty `build/` with the code of commit 4034713 (the files it wrote are committed in d244e93). Six commands were started together at the lowest priority on eight cores: `characterise` of the two flops at ss and ff (three, two, two and one workers), `characterise` of sedfxtp_1 at tt (three workers), and `make -j3 measure` with two workers per cell for the other 22 cell-corners. The first runs of sdfxtp_1 at ss and ff withheld tables after the default rounds, which gave the `RERUN_ss` and `RERUN_ff` rows of sdfxtp_1, and both were run again with them (three and four workers). From the first start to the last finish the runs took 3 h 0 min of wall time. `make cost` writes their figures by cell, corner and kind of run into `doc/cost.md`, and the totals are below.

| Corner | Transients | ngspice CPU | The two flops' share of the CPU |
|---|---|---|---|
| tt | 64,797 | 16,094 s | 81 % |
| ss | 80,210 | 33,352 s | 86 % |
| ff | 74,729 | 17,223 s | 86 % |
| all | 219,736 | 66,669 s (18.5 h) | 85 % |

The two first runs of sdfxtp_1, which the table leaves out, took 17,903 transients and 6,732 s at ss and 16,273 transients and 4,112 s at ff. Up to sixteen ngspice processes shared the eight cores, so these CPU seconds are those of a loaded machine and are compared only within this run.

The method comparison of 281b64b projected about 11.5 CPU-hours for the nine cells at three corners, from 10,772 s at tt for seven cells with an assumed 75 s for nand2_1 and buf_1, ss at twice tt and ff at 0.8 of it. The whole library took 18.5 h. ss cost 2.07 times tt, close to the assumed factor, and ff 1.07 times tt against the assumed 0.8, because the six rounds of sdfxtp_1 at ff doubled its transients (32,454 against 15,412 at tt). tt took 16,094 s against the 10,847 s projected. Of the difference, 839 s went to input energies, pulse widths and leakage decks, which were added after the projection, and the rest was not taken apart from the load of this run. The same 64,797 transients at tt took 28,227 s in the runs of 03f1d70 below, so the CPU seconds of one library on this machine have differed by a factor of 1.75 with the load.

The tables below are from the earlier runs of 281b64b at tt and stay for the comparison of the constraint searches they describe.

A run prints, and the measurement file keeps under `runs`, its transients and ngspice CPU by kind of run: delay points, capacitance, constraint grid points, two-run checks, checks searched after a miss, relaxed runs, runs of a point's later side cases (`later side case`, named `second stored level` in files made before the deselected-input cases), whichever step of the search they belong to, and the model load of each session. The table gives transients and CPU seconds for the runs of 281b64b.

| Cell | Delay points | Capacitance | Constraint grid | Two-run checks | Searched checks | Relaxed | Second stored level | Session load | Total |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 1150, 6 s | 2, 0 s | | | | | | 19 s | 1152, 25 s |
| dlxtp_1 | 676, 27 s | 8, 0 s | 753, 33 s | 998, 37 s | 819, 32 s | 22, 2 s | | 22 s | 3276, 152 s |
| dlxtn_2 | 676, 37 s | 8, 0 s | 751, 40 s | 1100, 48 s | 960, 42 s | 22, 2 s | | 22 s | 3517, 192 s |
| dlclkp_1 | 338, 18 s | 8, 0 s | 839, 71 s | 1112, 85 s | 721, 54 s | 26, 3 s | | 26 s | 3044, 256 s |
| sdlclkp_4 | 1014, 121 s | 12, 0 s | 1734, 212 s | 2574, 282 s | 1643, 177 s | 52, 7 s | | 30 s | 7029, 830 s |
| sdfxtp_1 | 1352, 178 s | 16, 1 s | 2752, 351 s | 5055, 597 s | 2467, 288 s | 176, 31 s | 3114, 366 s | 64 s | 14932, 1878 s |
| sedfxtp_1 | 2028, 303 s | 20, 1 s | 3774, 659 s | 7855, 1275 s | 3616, 572 s | 220, 52 s | 7352, 1227 s | 126 s | 24865, 4215 s |
| sedfxtp_1 reruns (`RERUN_tt`) | | | 2493, 402 s | 6525, 1004 s | 2110, 320 s | 116, 26 s | 8670, 1344 s | 126 s | 19914, 3224 s |

The constraint transients of each cell against its run before the two-run checks, the shared relaxed run and the root search. The delay and capacitance transients are taken off both at their counts in this run, because their code and grids did not change:

| Cell | Earlier run | Constraint transients then | Now | Now over then | ngspice CPU then | Now |
|---|---|---|---|---|---|---|
| dlxtp_1 | `make` of 2026-12-19 | 5676 | 2592 | 0.46 | 1081 s | 152 s |
| dlxtn_2 | df543f1 | 6533 | 2833 | 0.43 | 288 s | 192 s |
| dlclkp_1 | df543f1 | 6556 | 2698 | 0.41 | 425 s | 256 s |
| sdlclkp_4 | df543f1 | 14851 | 6003 | 0.40 | 1382 s | 830 s |
| sdfxtp_1 | cb4c743 | 44771 | 13564 | 0.30 | 19701 s | 1878 s |
| sedfxtp_1 | cb4c743 | 77802 | 22817 | 0.29 | 48306 s | 4215 s |
| sedfxtp_1 reruns | b0ccf40 (two arcs, four rounds) | 39825 | 19914 (four arcs) | 0.50 | 5815 s | 3224 s |

The earlier flop runs took 0.43 and 0.60 s of CPU per transient against 0.13 and 0.17 s now, while the latch and clock-gate runs of df543f1 took 0.04 to 0.09 s against 0.05 to 0.12 s now. The load on the machine during the flop runs was not recorded, so their CPU seconds are not compared here, and the transients are the measure of the saving. A fifth-round rerun of SCE hold_rising replaced a four-round one of 4341 transients and 790 s, which is left out of the table. At tt the seven cells cost about 10,800 s of ngspice CPU with the reruns in the runs of 281b64b, and about 29 min of wall time.

Since commit 6a2b87c an arc of `RERUN_CORNER` is run once, with its own rounds, in the cell's run, where before it ran first with the default rounds and then again. sedfxtp_1 now takes 27793 transients in one run against 24865 and 19914 in the two runs above. The whole tt library took 60743 transients and 58 min of wall time in the `make` runs on the code of 6a2b87c, seven workers for the other six cells after inv_1 had run alone on eight. That machine also ran the unit tests for part of the time, so the run's CPU seconds (12068 s for sedfxtp_1) are not compared with the table.

The whole tt library of nine cells took 64,797 transients and 28,227 s of ngspice CPU in the `characterise` runs on the working tree that became commit 03f1d70, three commands at once on four, two and two workers, 75 min of wall time with sedfxtp_1 the last to finish (4449 s). The three commands shared the eight cores, so these CPU seconds are not compared with the table above. The pulse-width searches took 333 transients and 101 s of CPU, and each pulse job's run with a long pulse is counted with the relaxed runs. The input energies took 1617 transients and 813 s, of which sedfxtp_1's 148 states took 1036 and 599 s. The leakage decks, two per eight states, are batch runs outside the sessions, so they appear only in each cell's total and were not timed apart. Every delay and slew table and every constraint table of the seven earlier cells came out equal to its committed value to the last digit, so the tables above stand. The seven cells other than the flops were then run again with the energy window that takes the cell's leakage as its static draw (see Internal power), and their timing tables again came out equal to the last digit.

The written dlxtp_1 setup_falling (D rising) and hold_falling (D falling) at 0.5 ns slews are also run once more in a separate batch deck, 2 ps inside and 2 ps outside the written value (`tests/test_constraint_check.py`). The cell must pass inside and fail outside. The written sdfxtp_1 D setup_rising and hold_rising (D rising) at 0.5 ns slews are run the same way in their own deck (`tests/test_flop_constraint_check.py`), with the bit stored by a clock pulse first and the push-out timed from the clock edge. The written dlclkp_1 GATE setup_rising at 0.5 ns slews is run the same way (`tests/test_gate_constraint_check.py`): with GATE rising, GCLK must give a whole, on-time pulse 2 ps inside the written value and not 2 ps outside it, and with GATE falling, GCLK must stay low inside and not outside. `tests/test_scan_state_check.py` runs the reference search at five scan flop points, each with the deselected scan-mux input high or moved while deselected, and requires the written table to lie no more than 5 ps below each; a table with no `when` is the worst over the states, so it may lie above one state's reference. In its run on main with the files rebuilt on 22de514 the four written tables lay 1.35 ps below to 8.12 ps above their references (plain tt sedfxtp_1 SCE setup_rising at (1.375, 1.25): 192.96 ps written against 194.31 ps), and the fifth point, plain ff sdfxtp_1 SCD setup_rising, is withheld, so the test asks for its `arc:` row instead.

The method comparison of commit 281b64b (`make methods` on eight workers, `doc/methods.md`) gave the figures below, at 12 off-grid points per arc class, 396 in all. Each error is the largest over the points and the tables of the class, as a share of its bound (5 % or 2 ps for delay and slew, 5 ps for setup and hold). The rule chose `alter-cubic-5p-root`, the method the library is written with, at 121.43 s of CPU per point summed over the classes against 130.15 s for `alter-cubic-5p`, the only other method within a quarter of the bound everywhere (worst 0.183 against 0.188). Every point of every method and of the reference ran, and halving the reference's step moved no figure past its convergence bound.

| Arc class | meas-deck | meas-deck-5p | alter-linear-5p | alter-cubic-5p | alter-cubic-5p-root | alter-linear-20p | alter-cubic-20p | Written table |
|---|---|---|---|---|---|---|---|---|
| inv_1 A to Y | 0.576 | 0.178 | 0.178 | 0.063 | 0.063 | 2.737 | 1.859 | 0.702 |
| dlxtp_1 D to Q | 1.326 | 0.368 | 0.368 | 0.165 | 0.165 | 3.808 | 2.957 | 0.260 |
| dlxtp_1 GATE to Q | 0.835 | 0.376 | 0.376 | 0.178 | 0.178 | 3.310 | 2.375 | 0.302 |
| dlxtp_1 D setup_falling to GATE | not measured | not measured | 0.023 | 0.023 | 0.021 | 1.025 | 0.893 | 0.388 |
| dlxtp_1 D hold_falling to GATE | not measured | not measured | 0.177 | 0.177 | 0.181 | 0.790 | 0.790 | 0.588 |
| dlxtn_2 D to Q | 1.259 | 0.429 | 0.428 | 0.170 | 0.170 | 3.606 | 2.782 | 0.228 |
| dlxtn_2 GATE_N to Q | 1.229 | 0.322 | 0.322 | 0.127 | 0.127 | 1.861 | 1.452 | 0.236 |
| dlxtn_2 D setup_rising to GATE_N | not measured | not measured | 0.047 | 0.047 | 0.048 | 0.845 | 0.828 | 0.478 |
| dlxtn_2 D hold_rising to GATE_N | not measured | not measured | 0.124 | 0.124 | 0.120 | 0.838 | 0.838 | 0.493 |
| dlclkp_1 CLK to GCLK | 1.240 | 0.268 | 0.268 | 0.159 | 0.159 | 3.397 | 2.548 | 0.405 |
| dlclkp_1 GATE setup_rising to CLK | not measured | not measured | 0.103 | 0.103 | 0.104 | 1.403 | 1.403 | 0.453 |
| dlclkp_1 GATE hold_rising to CLK | not measured | not measured | 0.183 | 0.183 | 0.179 | 0.567 | 0.567 | 0.392 |
| sdlclkp_4 CLK to GCLK | 0.886 | 0.164 | 0.164 | 0.069 | 0.069 | 1.226 | 0.742 | 0.389 |
| sdlclkp_4 GATE setup_rising to CLK | not measured | not measured | 0.157 | 0.157 | 0.157 | 0.850 | 0.735 | 0.581 |
| sdlclkp_4 GATE hold_rising to CLK | not measured | not measured | 0.176 | 0.176 | 0.176 | 1.105 | 1.050 | 0.485 |
| sdlclkp_4 SCE setup_rising to CLK | not measured | not measured | 0.136 | 0.136 | 0.125 | 0.702 | 0.589 | 0.419 |
| sdlclkp_4 SCE hold_rising to CLK | not measured | not measured | 0.188 | 0.188 | 0.183 | 0.842 | 0.842 | 0.381 |
| sdfxtp_1 CLK to Q | 1.209 | 0.292 | 0.292 | 0.150 | 0.150 | 2.496 | 2.047 | 0.178 |
| sdfxtp_1 D setup_rising to CLK | not measured | not measured | 0.021 | 0.021 | 0.021 | 0.286 | 0.257 | 0.633 |
| sdfxtp_1 D hold_rising to CLK | not measured | not measured | 0.081 | 0.047 | 0.050 | 1.373 | 1.286 | 0.554 |
| sdfxtp_1 SCD setup_rising to CLK | not measured | not measured | 0.017 | 0.017 | 0.016 | 0.538 | 0.517 | 0.310 |
| sdfxtp_1 SCD hold_rising to CLK | not measured | not measured | 0.050 | 0.048 | 0.049 | 1.553 | 1.259 | 0.473 |
| sdfxtp_1 SCE setup_rising to CLK | not measured | not measured | 0.038 | 0.038 | 0.038 | 0.439 | 0.434 | 0.859 |
| sdfxtp_1 SCE hold_rising to CLK | not measured | not measured | 0.040 | 0.031 | 0.036 | 1.075 | 1.003 | 0.585 |
| sedfxtp_1 CLK to Q | 0.995 | 0.256 | 0.256 | 0.095 | 0.095 | 2.585 | 1.807 | 0.381 |
| sedfxtp_1 D setup_rising to CLK | not measured | not measured | 0.041 | 0.041 | 0.045 | 0.306 | 0.362 | 0.663 |
| sedfxtp_1 D hold_rising to CLK | not measured | not measured | 0.100 | 0.100 | 0.096 | 1.159 | 1.229 | 0.622 |
| sedfxtp_1 DE setup_rising to CLK | not measured | not measured | 0.143 | 0.143 | 0.146 | 0.585 | 0.585 | 0.420 |
| sedfxtp_1 DE hold_rising to CLK | not measured | not measured | 0.156 | 0.156 | 0.155 | 0.530 | 0.530 | 0.419 |
| sedfxtp_1 SCD setup_rising to CLK | not measured | not measured | 0.071 | 0.071 | 0.058 | 0.403 | 0.436 | 0.365 |
| sedfxtp_1 SCD hold_rising to CLK | not measured | not measured | 0.072 | 0.072 | 0.079 | 0.710 | 0.722 | 0.661 |
| sedfxtp_1 SCE setup_rising to CLK | not measured | not measured | 0.053 | 0.053 | 0.038 | 0.306 | 0.292 | 0.335 |
| sedfxtp_1 SCE hold_rising to CLK | not measured | not measured | 0.034 | 0.031 | 0.035 | 0.609 | 0.609 | 0.921 |

Both searches stop at 0.1 ps and report the passing end, and their worst errors differ by 0.015 of the bound at most. False position took fewer transients per figure than bisection in 21 of the 24 constraint classes, as many in the hold-still classes of the two latches, and more in dlclkp_1 GATE hold_rising, whose hold-still figure jumps from a quiet output to a full-rail failure, so the search halves there. Its CPU per point was higher in three classes (dlxtp_1 D hold_falling, dlclkp_1 GATE hold_rising and sedfxtp_1 DE setup_rising).

| Constraint class | Transients per figure, bisection | False position | CPU per point, bisection (s) | False position (s) |
|---|---|---|---|---|
| dlxtp_1 D setup_falling to GATE | 19.2 | 17.0 | 2.47 | 2.36 |
| dlxtp_1 D hold_falling to GATE | 18.0 | 18.0 | 2.09 | 2.18 |
| dlxtn_2 D setup_rising to GATE_N | 19.1 | 17.7 | 2.41 | 2.25 |
| dlxtn_2 D hold_rising to GATE_N | 18.1 | 18.1 | 2.09 | 2.09 |
| dlclkp_1 GATE setup_rising to CLK | 18.6 | 15.7 | 3.04 | 2.86 |
| dlclkp_1 GATE hold_rising to CLK | 18.6 | 19.0 | 3.30 | 3.46 |
| sdlclkp_4 GATE setup_rising to CLK | 18.5 | 16.3 | 4.46 | 3.96 |
| sdlclkp_4 GATE hold_rising to CLK | 18.6 | 17.5 | 4.25 | 4.07 |
| sdlclkp_4 SCE setup_rising to CLK | 18.6 | 16.8 | 4.95 | 4.42 |
| sdlclkp_4 SCE hold_rising to CLK | 18.4 | 17.7 | 4.74 | 4.38 |
| sdfxtp_1 D setup_rising to CLK | 19.2 | 17.4 | 4.51 | 4.11 |
| sdfxtp_1 D hold_rising to CLK | 19.1 | 16.9 | 4.51 | 4.07 |
| sdfxtp_1 SCD setup_rising to CLK | 19.1 | 17.4 | 4.66 | 4.32 |
| sdfxtp_1 SCD hold_rising to CLK | 19.2 | 16.9 | 4.81 | 4.34 |
| sdfxtp_1 SCE setup_rising to CLK | 25.0 | 22.5 | 5.47 | 4.94 |
| sdfxtp_1 SCE hold_rising to CLK | 26.7 | 23.5 | 5.93 | 5.32 |
| sedfxtp_1 D setup_rising to CLK | 19.1 | 17.3 | 6.04 | 5.77 |
| sedfxtp_1 D hold_rising to CLK | 19.1 | 16.8 | 6.06 | 5.54 |
| sedfxtp_1 DE setup_rising to CLK | 29.0 | 27.7 | 9.68 | 10.19 |
| sedfxtp_1 DE hold_rising to CLK | 23.2 | 22.6 | 7.64 | 7.23 |
| sedfxtp_1 SCD setup_rising to CLK | 19.0 | 17.5 | 5.91 | 5.48 |
| sedfxtp_1 SCD hold_rising to CLK | 19.1 | 16.9 | 6.17 | 5.03 |
| sedfxtp_1 SCE setup_rising to CLK | 24.2 | 21.6 | 8.50 | 6.97 |
| sedfxtp_1 SCE hold_rising to CLK | 28.1 | 25.7 | 9.78 | 9.40 |

The reference ran at every point, including the sdfxtp_1 SCD setup_rising point (1.18581, 1.05017) where it had stopped with `Timestep too small` at 4.31 ns in the runs of cb4c743 to 5e41932. That stop was a PWL corner on ngspice's time grid (design review case 35), and the corners are now moved off it. The written tables lie within 0.178 to 0.921 of the bound of the reference. The worst is sedfxtp_1 SCE hold_rising at 4.60 ps (0.921), the table written after five rounds, and the worst of the other tables is sdfxtp_1 SCE setup_rising at 4.30 ps (0.859). The sdfxtp_1 classes are compared on the file in `lib/unreleased/tt`, because the method comparison judges the methods, not the release. The comparison ran before the scan flops' deselected-input cases (see Setup and hold), and it has not been run again since: its D, SCD and SCE rows of sdfxtp_1 and sedfxtp_1, the written-table column included, hold for the deselected input low and still on D and SCD, and still on SCE, and describe tables that have since been written again. The points of the classes whose grids changed in that rebuild have been drawn again, so those classes' points differ from the ones the comparison ran.

The clock-gate classes need the pulse rule's figure in the reference sweep. In the first run of the comparison with them (commit df543f1), the reference did not converge on four of the six pulse tables: halving its step moved dlclkp_1 GATE setup_rising by 0.485 ps, and three GATE-fall or SCE-fall holds by 0.198 to 0.288 ps, against the 0.1 ps bound. The figure's droop part was taken from the first sample above 90 % of the rail on the rising edge, so it sat within a few thousandths of zero on every whole pulse and hid the push-out near the boundary. It is now taken from the pulse's first peak, which gives the same pass or fail for every run (the edge rises monotonically to that peak), and in the run of 5e41932 every clock-gate table converges.

The meas deck at ngspice's own step misses its bound on five delay classes, worst dlxtp_1 D to Q at 1.326 of the bound. At the library's 5 ps step and tolerance (`meas-deck-5p`) it gives the errors of `alter-linear-5p` to within 0.001 of the bound, so its error comes from the step and not from its crossing, and it still costs 9 to 16 times the CPU per point of the session, the model load of one batch deck per point. A 20 ps step misses on every delay class. It saves little CPU there, because a session's model load outweighs its transients.

## Time borrowing

A latch lends the time by which D arrives after its opening edge to the path that follows it. `make borrow` checks that OpenSTA, reading the written tt library, lends the same time as the transistor netlist does in ngspice, for dlxtp_1 and dlxtn_2. Each D direction is run at eight arrivals: two before the opening edge (Q follows the enable), four inside the transparent phase (Q follows D), and two at or past the setup limit, which lies the written setup before the closing edge. The enable clock has a 4 ns period and a 2 ns transparent phase, D and the enable have a slew of 0.122474 ns, and Q drives 0.01 pF, all inside the tables that OpenSTA reads. The netlist, SDC and Tcl for `sta` are in `sta/`.

| Check | Bound |
|---|---|
| Q arrival, OpenSTA against ngspice, before the opening edge and inside the phase | within 10 % of the ngspice arrival, both taken from the 50 % point of the opening edge |
| the latch in ngspice at those points | captures D |
| OpenSTA's borrowed time inside the phase | the D arrival exactly (none before the opening edge) |
| OpenSTA's setup and max time borrow | the written table's own lookup, to 0.05 ps |
| OpenSTA past the setup limit | reports a violation (negative slack) at the latch D |

The run of `make borrow` on commit df543f1 gave the figures below, and `doc/time_borrowing.md` holds every point.

| Latch | Points inside the bound | Worst Q arrival error | Past the setup limit |
|---|---|---|---|
| dlxtp_1 | 12 of 12 | -0.19 % (-4.1 ps), D falling 20 ps before the limit | 4 of 4 violations in OpenSTA, D lost in ngspice at all 4 |
| dlxtn_2 | 12 of 12 | -0.36 % (-7.8 ps), D rising 20 ps before the limit | 4 of 4 violations in OpenSTA, D lost in ngspice at all 4 |

`make borrow` writes `doc/time_borrowing.md` from the committed library, and CI runs the same study on the library it has just written (`make borrow-check`) and fails on any miss. A missing or unreleased latch file, a missing line in the OpenSTA report, or a slew or load outside a table fails the study.

## Counter

`synth/counter.v` is a 4-bit counter that shows the written library at work in Yosys and OpenSTA. Its clock is gated by an instantiated sdlclkp_4, its four flops are instantiated sedfxtp_1 with DE tied high and chained through SCD, and its next-state logic is plain RTL that ABC maps. sedfxtp_1 takes the place of sdfxtp_1, which is left out of the tt library on its kit median.

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock, gated by `clock_gate` (sdlclkp_4) |
| EN | input | count enable, GATE of the clock gate |
| SE | input | scan enable, SCE of the clock gate and of every flop |
| SI | input | scan input, SCD of `bit0` |
| COUNT[3:0] | output | the count, Q of `bit0` to `bit3` |
| SO | output | scan output, COUNT[3] |

`make counter` runs `synth/counter.ys` in Yosys. It reads `build/lib/amber_gate__tt.lib` with `read_liberty -lib`, synthesises the counter, maps its logic with `abc -liberty`, and writes the netlist and its cell counts to `build/counter/`. The step fails on any instance that is not a library cell and on logic left in an `assign`. Where Yosys stops before its netlist is written, the step names the cells of the generic netlist that it wrote ahead of the mapping. Icarus Verilog then runs `synth/counter_tb.v` on the RTL and on the mapped netlist with the kit's Verilog models (`libs.ref/sky130_fd_sc_hd/verilog`, functional with unit delays). The testbench shifts 16 bits of a known pattern in through SI, counts for 20 cycles with EN high, low and high again, and shifts the count out through SO. After every falling clock edge it compares COUNT and SO with a behavioural model, once the model holds no unknown bit.

`make counter` does this with the merged library of every corner. Where a corner's library lacks the clock gate or the scan flop, it maps `synth/incrementer.v` instead, a 4-bit incrementer on the combinational cells, and simulates it over all 16 inputs with `synth/incrementer_tb.v`. Such a corner must stand on the pending list as `miss:counter/CORNER` with the missing cells named, and a row for a corner where the counter maps fails the step. At ss the clock gate and the flops are left out on their kit medians, so ss maps the incrementer. At ff every cell of the counter is released, and `make counter` on the libraries merged by `make` on the working tree of d244e93 mapped the counter there onto the same cells as at tt and passed all 38 checks on the RTL and on the mapped netlist. `make counter` also maps the counter with the extracted tt library, where every cell is released, onto the same cells as the plain tt library (8 inv_1, 9 nand2_1, 1 sdlclkp_4, 4 sedfxtp_1), and it passed all 38 checks on the RTL and on the mapped netlist in the two-core CI run of a22dd0b. A corner of the extracted library without the counter's cells would stand as `miss:counter/extracted/CORNER`. `make sta-counter` times the counter at tt, once mapped with each kind's tt library.

`make sta-counter` runs `sta/counter.tcl` in OpenSTA with `sta/counter.sdc`: a 2 ns clock on CLK, propagated through the clock gate, 50 ps transitions on every input, 0.5 ns input and output delays, and 10 fF on each output. Every slew and load then lies inside the written tables, and each load is below its driver's max_capacitance. The step fails on any of these:

| Check | Fails on |
|---|---|
| OpenSTA's output | any `Warning` or `Error` line, or any line from `check_setup -verbose` (an unconstrained endpoint, an unclocked flop) |
| the merged library | a data or enable input of an instantiated latch, flop or clock gate without a setup or a hold group (a withheld table leaves a path unchecked, and OpenSTA gives no warning) |
| OpenSTA's endpoints | a pin of a sequential instance that a signal drives (not DE, which is tied high) without a setup or a hold check, or any violated slack |
| the own path sum | a stage delay, an arrival, a setup or hold, or a required time more than 1 ps from OpenSTA's, or a stage whose slew or load lies outside its table |

The own path sum reads three paths of the report (the worst setup path, the worst setup path that ends at a flop's D, and the worst hold path) and repeats OpenSTA's arithmetic from the written tables. Each stage's delay is looked up at the input slew and the load that OpenSTA prints for that stage, and the setup or hold at the capture clock's slew and the data slew. OpenSTA prints the worst slew of all arcs into a pin, so a stage's own slew is only checked not to exceed OpenSTA's. A swapped index or unit between the writer and OpenSTA shows as a miss, and a stage outside its table fails, because OpenSTA extrapolates there and the own lookup does not.

A run of `make counter` and `make sta-counter` on the committed tt library of commit fcc2841 (merged with `python -m amber_gate merge`) mapped the counter onto the cells below, passed all 38 checks of the testbench on the RTL and on the mapped netlist, and timed it with 19 setup and 19 hold endpoints (the 14 data and enable pins of the flops and the clock gate, and the five outputs). ABC used no buf_1.

| Cell | Instances |
|---|---|
| inv_1 | 8 |
| nand2_1 | 9 |
| sdlclkp_4 | 1 |
| sedfxtp_1 | 4 |

At the 2 ns clock, the worst setup slack is 1.010 ns (bit3 CLK to Q to the output COUNT[3]) and the worst hold slack 0.369 ns (bit1 Q to SCD of bit2). With the extracted tt library, in the CI run of a22dd0b, the worst setup slack is 0.591 ns (bit1 to bit3/D through six logic stages, arrival 1.07046 ns in OpenSTA and 1.07045 ns by the own sum, setup 0.48729 ns against an own lookup of 0.48730 ns) and the worst hold slack 0.424 ns. The own path sums of the plain library agree with OpenSTA as follows.

| Path | Arrival, OpenSTA | Arrival, own sum | Setup or hold, OpenSTA | Own lookup | Required, OpenSTA | Required, own sum |
|---|---|---|---|---|---|---|
| worst setup, bit3 to COUNT[3] | 0.48953 ns | 0.48950 ns | none (output delay) | none | 1.50000 ns | 1.50000 ns |
| worst setup to a D, bit1 to bit3/D, six logic stages | 0.78405 ns | 0.78406 ns | 0.25063 ns | 0.25063 ns | 1.86586 ns | 1.86586 ns |
| worst hold, bit1 to bit2/SCD | 0.38679 ns | 0.38676 ns | -0.09885 ns | -0.09885 ns | 0.01764 ns | 0.01763 ns |

## Ring

The ring is what the lab measures on silicon. It holds eleven dlxtp_1 stages with GATE tied high and one inv_1, twelve stages with one inversion, so it has no stable state. Each stage drives only the next stage's input. `make ring` simulates it at every corner, predicts its period in OpenSTA from the written Liberty, and prints both with the error between them.

| Part | Where | What it does |
|---|---|---|
| deck | `decks/ring.spice` | the kit's plain netlists and the combined models at the corner's section, supply and temperature, with one edge placed at the first latch's input by `.ic` (the inverter's output high, every latch output low) |
| simulation | `amber_gate/ring.py` | one transient in an ngspice session, at a largest step of 2 ps and reltol 1e-4, for about eleven periods; the period is read from the raw file with the project's reader |
| STA netlist | written to `build/ring/CORNER/sta/ring.v` | the same ring cut at the first D, with a copy of dlxtp_1 as the inverter's load where the loop is cut |
| prediction | `sta/ring.tcl` | OpenSTA reads the corner's merged library and reports each latch stage's segment for both edges |

The period is taken at the inverter's output (the cut), between rising crossings of half the supply found on the cubic through the samples around each crossing. The first three periods are left out and every whole period after them is averaged, at least five. The ring fails when it makes fewer periods, when it does not swing to within 10 % of both rails over the averaged periods, or when those periods spread by more than 0.1 % of their mean. In a probe run of the tt ring before commit 270556e (its script was not kept), the library's own 5 ps step gave a period of 4.0928 ns that moved by about 0.5 ps from period to period, against 4.0875 ns at 1 ps, so the ring runs at 2 ps. `make ring-report` runs every corner again at 1 ps and reports how far the period moves.

OpenSTA times no path through a latch whose enable is held at a constant, whether by `set_case_analysis`, `set_logic_one` or a tied pin (design review case 47). In the STA netlist, GATE is therefore the port of an ideal 1000 ns enable clock whose 500 ns high phase outlasts the ring's half period, and the cut input arrives 1 ns after the opening edge. Each latch passes the edge on by time borrowing. The script reports one segment per latch and edge (`report_checks -rise_through stageK/Q`, and `-fall_through`), and each half period is the sum of its twelve stage delays. The slew at the cut starts at 50 ps and is set to the slew at the loop's end (the inverter's falling output for the rising input, and the other way round) until the two agree to 0.01 ps, within ten OpenSTA runs. The prediction fails on any of these:

| Check | Fails on |
|---|---|
| OpenSTA's output | any line that holds `Warning` or `Error`, a non-zero exit, a missing end line or any line that is not a known header, step, pin, clock or borrowing line |
| the twelve stages | a segment with no path, a stage missing from a segment, a stage with a zero delay, slew, input slew or load, a segment not launched through D (no `time given to startpoint`), or a cell, pin or edge other than its place in the ring calls for |
| the arithmetic | a segment whose time given to its startpoint differs from the previous segment's arrival, or a half whose stage delays do not add up to the arrival at the cut less the launch, each by more than 0.1 ps |
| the own lookup | a stage delay or slew more than 0.1 ps from the written table at the input slew and load that OpenSTA prints |
| the slew at the cut | no agreement within ten runs |

OpenSTA carries the GATE to Q slew to a transparent latch's Q, at the ideal enable's zero slew, rather than the D to Q arc's. The own lookup holds a latch stage's slew to that arc for this reason, and `doc/ring.md` gives how far it lies from the D arc's own slew (at most 0.22 ps on the written libraries).

At every corner the prediction must lie within 10 % of the simulated period, the specification's bound for whole timed paths. This is an accuracy gate, so a miss fails `make ring` and CI, and it never stands on the pending list. Where dlxtp_1 or inv_1 is left out of a corner's library on its kit median, the ring reads the cell's unreleased file beside the merged library (`build/lib/unreleased/CORNER/`, which `make merge` and `make sample` fill), and that corner's line says so, because its prediction is not from a signed-off library. The unreleased file is written as its own library, `amber_gate_unreleased__CORNER`, so OpenSTA reads both without a warning. As a reference for the lab, each corner's line also gives OpenSTA's prediction of the same ring from the kit's own Liberty of that corner (its header and the two cells, copied into the run folder). The kit's tables come from extracted layouts, so they predict a slower ring.

| Command | What it does |
|---|---|
| `make ring` | runs the ring at every corner of `CORNERS` on `build/lib`, and at tt on the extracted netlists with the extracted library, prints the table below and writes `build/ring/periods.csv` |
| `make ring STAGES=N` | the same with N dlxtp_1 stages and the inverter, for a ring as long as the lab's |
| `make ring-report` | the same with the 1 ps run added, and rewrites `doc/ring.md` |

The CSV file has one row per corner and netlist kind with the columns `corner`, `netlist`, `stages`, `simulated_ns`, `spread_pct`, `periods_averaged`, `predicted_ns`, `error_pct`, `kit_predicted_ns`, `kit_error_pct` and `unreleased_cells`.

`make ring-report` on commit 36f9a32, with the libraries merged from the committed files, gave the periods below. `doc/ring.md` holds the halves, the own lookups and the time-step check.

| Corner | Simulated period | Predicted from the written Liberty | Error | Kit Liberty's prediction | Note |
|---|---|---|---|---|---|
| tt | 4.0881 ns | 4.1211 ns | +0.81 % | 5.7492 ns (+40.6 %) | |
| ss | 6.6308 ns | 6.6644 ns | +0.51 % | 11.8388 ns (+78.5 %) | dlxtp_1 from its unreleased file, not a signed-off library |
| ff | 2.9420 ns | 2.9698 ns | +0.94 % | 3.5997 ns (+22.4 %) | |

The extracted ring is simulated with the extracted subcircuits of both cells (one file of the two in its run folder) and predicted from `build/lib/amber_gate_extracted__tt.lib`, and it is held to the same 10 % bound. Its period is about 1.5 times the plain one's, so it runs 1.6 times as long. The CI run of a22dd0b stopped at `make ring`, because the extracted ring made six whole periods in the plain run time and the period check wants eight. `python -m amber_gate ring --corner tt --corner ss --corner ff --extracted tt --report doc/ring.md` on a clean clone of 60d690e, with the libraries merged from the committed files, gave the lines below, the plain ones as in the table above.

| Corner | Netlist | Simulated period | Predicted from the written Liberty | Error | Kit Liberty's prediction |
|---|---|---|---|---|---|
| tt | plain | 4.0881 ns | 4.1211 ns | +0.81 % | 5.7492 ns (+40.6 %) |
| tt | extracted | 6.1941 ns | 6.2442 ns | +0.81 % | 5.7492 ns (-7.2 %) |

The extracted cells are slower than the kit's tables (the kit median's signed figure is +6.55 % for dlxtp_1 and +6.09 % for inv_1), so the kit's Liberty predicts a faster ring than the extracted netlists give. Halving the time step to 1 ps moved no simulated period by more than 0.031 % (plain ff), and the extracted one by 0.0065 %. Every stage delay and slew of the six predictions lay within 0.005 ps of its own lookup in the tables that OpenSTA read. In a run of `test_tt_period_against_a_batch_deck_that_times_five_periods` on commit 2deecd8, a batch deck of the same eleven-stage ring whose `meas tran` lines time five periods after three gave the tt period as 4.08815 ns, as the raw file did (the test allows 0.5 %). The test now runs three stages, to keep pytest short; on the working tree of eecd5b6 it gave 1.15140 ns from the batch deck and 1.15141 ns from the raw file.

## Raw files and logs

ngspice exits 0 when a `meas` fails and prints `Error:` lines that do no harm, so its exit status and its own measurements are never trusted alone. Every raw file is read by `amber_gate/raw.py` and every log is classified by `amber_gate/log.py` before a number is used.

The reader takes binary and ASCII raw files, real and complex data, and several plots in one file. Before a value is used, the variable list must match `No. Variables` and the data must hold exactly `No. Points` rows, no byte more or less. A truncated file, a trailing byte, an unknown flag, a missing or repeated field, a count that is not a number, or a variable list that disagrees with its count raises an error that names the file and the field. Nothing is padded or guessed.

The classifier returns `ok` or `failed` with the line that decided it. The first line that matches a failure rule decides.

| A log fails on | A log passes these lines |
|---|---|
| `Simulation interrupted due to error!` | the OSDI load lines (`Error opening osdi lib ...`, `Error: Library ....osdi couldn't be loaded!`) |
| `no simulations run` | `unrecognized parameter (...) - ignored` |
| `Timestep too small`, `simulation(s) aborted` | `Warning: ...: IKR too small - model effect disabled!` |
| a failed `meas` or `measure` | `Warning: Eta0 = ... is negative.` |
| `could not find a valid modelname`, a BSIM `Fatal` line | `Note: No compatibility mode selected!` |
| any other line that holds the word `error` | |
| a non-zero exit status, or an empty log | |

A harmless line must match its pattern as a whole line, so an error that merely mentions OSDI is not excused. The row count of a raw file is checked against the analysis command that wrote it (`amber_gate/sweep.py`). A `dc` or `ac` run must hold exactly the rows that ngspice's own stepping gives, which for a nested `dc` is the product of the two sweeps, and a `tran` run must end at its stop time. In a session, a step must also show a new plot before its raw file is read.

A nested `dc` sweep concatenates its inner curves into one vector. `sweep.split_nested` cuts it by the inner point count that the command implies and checks that the inner sweep variable restarts at every cut.

You can run the reader and the classifier on any file:

| Command | Prints | Exit status |
|---|---|---|
| `python -m amber_gate raw FILE` | each plot with its flags, row count and vectors | 1 if the file does not read |
| `python -m amber_gate log FILE [--status N]` | `ok` or `failed`, with the reason and the deciding line | 1 on a failure |
| `python -m amber_gate log FILE --raw RAW --command "dc Vds 0 1.8 0.01"` | the same, and checks the rows of RAW against the command | 1 on a failure |

### Studies

Two studies hold the reader, the classifier and the splitter to figures that can be recomputed by hand. `make studies` runs both and fails when a bound is missed. Its report, with the figures of the ngspice survival card beside those of the run, is written to `build/studies/use_case_1.md` on every run, and `make study-report` writes the copy committed as `doc/use_case_1.md`, which names its run.

| Study | Runs | Bound |
|---|---|---|
| nested sweep | the card's nested `dc Vds 0 1.8 0.01 Vgs 0.6 1.8 0.3` on sky130_fd_pr__nfet_01v8 (W=5, L=1), then a `foreach`/`alter` loop over the same gate voltages, in one session at reltol 1e-7 | every split point equals the loop within 1e-9 of the current plus 1e-15 A |
| nested sweep, default reltol | the same at reltol 1e-3 | none, the largest difference is reported |
| RC | the card's res_generic_po (W=1, L=200) and cap_mim_m3_1 (W=10, L=10) low-pass in tran and ac, with R and C measured on separate instances | tran time constant, 1/(2 pi f) at -3.0103 dB and R*C agree pairwise within 0.1 % |

The tran time constant is the crossing of 1 - 1/e of the swing less the pulse delay and half the rise time, because a ramp input delays an RC response by half its rise time.

## Continuous integration

`.ci/run` checks for every tool it uses (Magic among them), installs the virtual environment, prints the pending list, and runs `make test`:

1. `make unit` runs pytest with pytest-xdist on `TEST_WORKERS` workers (by default `AMBER_GATE_JOBS`, or every core the run may use), and prints the ten slowest tests. Each test gets its own run folder under pytest's temporary folder. Some tests start ngspice, each run single-threaded. The test that times the ring's period with a batch deck's `meas` lines beside the raw file runs a three-stage ring at tt, and `make ring` (step 9) runs the eleven-stage ring at every corner through the same deck and reader.
2. `make stale` extracts every cell (`make extract`) and fails on a committed Liberty file of either kind made from another digest than the current code gives, as described under Building the library. No other step calls it, so a fault patch that edits code under the digest still reaches the check it must fail.
3. `make studies` runs the nested-sweep and RC studies and fails when one misses its bound.
4. `make sample` characterises the cells in `signoff/ci_sample` (inv_1, nand2_1, buf_1 and dlxtp_1 at tt, inv_1 at ss and ff) from scratch on the grids of their committed Liberty (`lib/CORNER/CELL.lib`, or `lib/unreleased/CORNER/CELL.lib` for a left-out cell such as dlxtp_1 at ss) and writes their Liberty into `build/lib/CORNER/` (or `build/lib/unreleased/CORNER/`). It fails when lookup between points misses its full bound anywhere on a committed grid, where a constraint is checked by two runs at the full bound above and below the lookup. Every other committed file is written again beside them from its own tables, through the writer and the cell table, so that a change of either reaches the library that the sign-off reads. All of them except the unreleased ones (restated into `build/lib/unreleased/CORNER/`) are merged into `build/lib/amber_gate__CORNER.lib`. The sample's `extracted` line does the same for extracted inv_1 at tt on its extracted netlist: it is characterised from scratch on the grid of `lib/extracted/tt/sky130_fd_sc_hd__inv_1.lib` into `build/lib/extracted/tt/`, every other extracted tt file is restated beside it, and they are merged into `build/lib/amber_gate_extracted__tt.lib`.
5. `make gate` holds the rebuilt tables, the restated dlxtp_1 tables at ss and ff, and the rebuilt extracted inv_1 tables at tt, to the reference at the CI points, as described under Accuracy gate. The extracted reference runs on the extracted netlist, at the points of `tests/cases/methods/points_extracted_tt.csv`.
6. `make median` holds every cell of the merged libraries of both kinds to its kind's kit median bound, as described under Kit median.
7. `make borrow-check` runs the time-borrowing study on the latches just written, as described under Time borrowing.
8. `make counter` maps and simulates the counter (or, where its cells are not released, the incrementer) with each corner's merged library and with the extracted tt library, and `make sta-counter` times the tt counter mapped with each kind's tt library, as described under Counter.
9. `make ring` simulates the ring at every corner, and on the extracted netlists at tt, and predicts each period from the library of that kind just merged, as described under Ring.
10. `make signoff` prints the pending list, checks it (no row may name an accuracy gate, judged by its key as under Pending list, every withheld arc needs its `arc:` row, and every cell in `lib/unreleased` or `lib/extracted/unreleased` its presence row), and runs `signoff run signoff/amber_gate.toml` and `signoff run signoff/amber_gate_extracted.toml`, each whole. The step fails when either fails.

The plain sign-off configuration includes the locked limits file `signoff/amber_gate.limits.toml`, adds the libraries of the three corners, compares the committed per-cell files with the rebuilt and rewritten ones (`[[rebuilt]]`), and plants the faults below in a copy of the project. The extracted configuration `signoff/amber_gate_extracted.toml` includes the locked `signoff/amber_gate_extracted.limits.toml` (the 10 % kit median for netlists with parasitics), hands the sign-off the project's own netlists (`[library] extracted = "build/extract/{cell}.spice"`), so that it simulates the very netlists that were characterised, matches each against the kit's schematic and holds it to at least half of the capacitance of its own extraction, adds the extracted tt library with its `[[rebuilt]]` entries, and plants the last fault of the table. Its ss and ff corners have no library yet and stand on the pending list.

| Fault | Patch | Must fail |
|---|---|---|
| dlxtp_1 D to Q written with rise and fall swapped, transitions too | `tests/faults/dlxtp_rise_fall_swap.patch` | the sign-off's `arcs` check |
| dlxtp_1 latch enable written inverted | `tests/faults/latch_enable_inverted.patch` | `make sample-liberty`, whose writer must refuse the cell's measured leakage states as unlike the patched cell table |
| sedfxtp_1 next state written with SCE inverted | `tests/faults/scan_enable_inverted.patch` | `make sample-liberty`, whose writer must refuse the measured energy states of sedfxtp_1 CLK as unlike the patched cell table |
| RC study forgets to subtract the pulse delay | `tests/faults/rc_pulse_delay.patch` | `make studies` |
| dlclkp_1 statetable written with its H and L results swapped | `tests/faults/gate_statetable_swapped.patch` | the sign-off's `logic` check, through the rewritten dlclkp_1 file |
| log classifier trusts the exit status | `tests/faults/log_trusts_exit_status.patch` | the classifier tests in `tests/test_log.py` |
| output slew taken between 10 % and 90 % instead of the header's thresholds | `tests/faults/slew_thresholds.patch` | `make sample gate` on inv_1 alone (`tests/cases/methods/gate_sample`), whose gate must print a missed `rise_transition` |
| settling time at tt shortened in the stimulus code, with no new measurement | `tests/faults/settle_constant.patch` | `make stale`, which must name `amber_gate/methods.py` as changed |
| nand2_1 and buf_1 written without the function of their output | `tests/faults/comb_function_dropped.patch` | `make sample-liberty counter`, which must name the cells that Yosys leaves unmapped |
| `.temp` dropped from the cell and leakage deck templates, so every corner runs at 27 C | `tests/faults/temp_dropped.patch` | the sign-off's `arcs` check on the ss library, after `make sample` rebuilds inv_1 at ss alone (`tests/cases/corners/ss_sample`) |
| the ring's period taken from a rising crossing to the next falling one, about half a period | `tests/faults/ring_half_period.patch` | `make ring CORNERS=tt STAGES=3`, whose prediction must then miss the 10 % bound (a three-stage ring at tt keeps the fault run short, and the period code is the same at every length and corner) |
| the extraction writes no capacitor (`ext2spice cthresh infinite`) | `tests/faults/extraction_capacitors_dropped.patch` | the extracted sign-off's `rebuilt` check, after `make extract sample` rebuilds extracted inv_1 alone (`tests/cases/extract/extracted_sample`) on the netlists without capacitors. The sign-off's `arcs` check refuses such a netlist too (it holds under half of the capacitance of the sign-off's own extraction), but as an error of its run, which the fault count does not take as a failed item |

### CI time on two cores

The plan cuts CI at 50 minutes on two cores, and the extracted steps may add at most 10 minutes to the repaired run. `.ci/run` of commit 60d690e ran from a clean clone with an empty HOME under `taskset -c 0,1` with `AMBER_GATE_JOBS=2`, and every line of its output was given the time since the start. It passed in 21 min 40 s, with SIGNOFF OPEN on the pending rows alone in both configurations. For its first 10 minutes the plain ss and ff rebuild ran on the six other cores, and later the ring report on two of them for a few minutes. The clone reused a virtual environment through a link, so its set-up was short. The run of 2630303, the repaired run before the extracted library (beside `make convergence` on six other cores, pip's cache warm), is given beside it.

| Step | 60d690e (s) | 2630303 (s) | What takes the time in the run of 60d690e |
|---|---|---|---|
| set-up (virtual environment, pip) | 3 | 24 | |
| `make unit` | 194 | 139 | 1281 tests on two pytest-xdist workers |
| `make extract` and `make stale` | 21 | 6 | Magic on nine cells 12, the stale check of 27 plain and 9 extracted files 8 |
| `make studies` | 10 | 8 | |
| `make sample` | 327 | 256 | wall per cell: inv_1 26, dlxtp_1 164, nand2_1 34 and buf_1 21 at tt; inv_1 27 at ss and 26 at ff; extracted inv_1 25 at tt |
| `make gate` | 172 | 153 | reference at tt 58 (32 points), at ss 67 and at ff 40 (20 points each), extracted tt 6 (4 points) |
| `make median` | 3 | 4 | |
| `make borrow-check` | 16 | 13 | |
| `make counter` and `make sta-counter` | 5 | 4 | four mappings, two of them timed |
| `make ring` | 127 | 64 | three plain corners and extracted tt, two at a time |
| `make signoff` | 422 | 280 | pending check 1; plain configuration 338 (its eleven faults 284); extracted configuration 84 (its fault 44) |
| all | 1300 | 951 | |

The extracted steps come to about 3 minutes of the 5 min 49 s between the two runs: the extraction (12 s), extracted inv_1 in the sample (25 s) and the gate (6 s), the extracted ring (about 60 s, the longest of the four rings), and the extracted sign-off with its fault (84 s). The rest is the 115 new unit tests and the load of the other runs.

The run before these repairs, of commit e8b8799, took 55 min 37 s on two cores beside another run. Of the time saved, dlxtp_1 at ss and ff left the characterised sample (727 s and 330 s in that run), while the gate runs the reference at the same points as before, and pytest on two workers took 293 s for 1101 tests, where one ngspice at a time took 464 s for 1068 tests on the same two cores beside the same load (commit 5c61432).

The models are still loaded once per worker for each sampled cell, not once per worker for all the sampled cells of a corner. Each session loads one circuit that includes the model library and one cell, so sharing one load among cells needs either one testbench that holds them all or a second circuit loaded into a running session, whose model load was not tried. The first way changes `amber_gate/characterise.py`, `amber_gate/methods.py` and `decks/cell_tb.spice`, and the second `amber_gate/characterise.py`; all three are under the measurement digest, so every one of the 27 committed files would become stale and need a rebuild (3 h 0 min on eight cores in the run of 4034713, under What the library costs). In the two-core run of dd30e6c each tt cell's two sessions took 18 to 51 s of CPU outside their transients (buf_1 18.1 s, inv_1 21.1 s, nand2_1 28.4 s, dlxtp_1 50.7 s, which holds the model load and the session's other commands), so one load for the four tt cells would save at most about a minute of CPU, some 30 s on two cores. At ss and ff only inv_1 is characterised, so there is nothing to share.

The settling checks of `tests/test_settle_wait_check.py` (28 pairs of reference searches, each at the characterised and at the doubled settling time) made `make unit` the longest step. In the `.ci/run` of 11bb4da (clean clone, empty HOME, `taskset -c 0,1`, `AMBER_GATE_JOBS=2`, with a rebuild on five of the other cores) it took 1,467 s for 1,367 tests, against 139 s to 194 s before, and its ten slowest tests were the scan-state check (125 s) and nine settling checks (71 s to 99 s each). That run stopped at the unit step, on the settling check of plain sedfxtp_1 SCD hold_rising, which then held and whose pending row was dropped, so it gives no time for the later steps.

## Pending list

`signoff/pending` holds every part of the specification that is not built or not met yet, one row each, and CI prints it. A row uses the key that the sign-off prints, or the part's own name for a part the sign-off does not judge. No row may name an accuracy gate (kit median, between-point error, constraints, timed paths). Those fail CI instead. `python -m amber_gate pending` decides by the row's key alone, never by its reason: it fails on a row of the sign-off's `arcs` or `reference` check under the library name of any configuration in `signoff/` (`NAME` of `NAME.toml` and of `NAME.limits.toml`, so `amber_gate_extracted` counts before its configuration lands), and on the own keys `accuracy:`, `offgrid:`, `paths:`, `median:`, `miss:methods/`, `miss:corner-methods/`, `miss:gate/` and `miss:ring/`. An arc left out of the library is listed as `arc:CELL/CORNER/ARC` with its measured error (extracted: `arc:extracted/CELL/CORNER/ARC`), and a test case that fails and stays in as `miss:TEST`. Where both netlist kinds can have a row, the project's own key names the extracted kind (`miss:stale/extracted/CELL/CORNER`, `miss:counter/extracted/CORNER`), and a cell left out of the extracted library stands as `amber_gate_extracted:liberty:CELL/CORNER/present`, so that a row of one kind never excuses the other. No release is cut while the list holds a row.

## Repository layout

| Path | Contents |
|---|---|
| `amber_gate/` | the characteriser (raw reader, log classifier, sweep counts and splitter, studies, sessions, methods, meas deck, reference, comparison and gate, constraints, pulse widths, capacitance, leakage and internal energy, grids, Liberty writer, kit median, time-borrowing study, counter mapping and timing with the own path sum, ring simulation and prediction, corner report and corner comparison, reference convergence at ss and ff, boundary scan, measurement digests, build plan and stale check, progress lines) |
| `decks/` | SPICE deck templates (cell testbench, leakage states, meas-deck control block, ring, nested-sweep and RC studies) |
| `lib/CORNER/CELL.lib` | committed Liberty, one file per cell and corner, written by `make lib` |
| `lib/unreleased/CORNER/CELL.lib` | committed Liberty of a cell left out of the library on its kit median |
| `lib/extracted/CORNER/CELL.lib`, `lib/extracted/unreleased/CORNER/CELL.lib` | the same for the extracted netlists |
| `extract/cell.tcl` | the Magic script of `make extract` |
| `signoff/` | sign-off configuration, the locked limits, the pending list and the CI sample |
| `doc/design_review.rst` | failing cases found in the plan, with their fixes and covering tests |
| `doc/use_case_1.md` | the report of the nested-sweep and RC studies, written by `make study-report` |
| `doc/methods.md`, `doc/methods/` | the method comparison report and its histograms, written by `make methods` |
| `sta/` | netlists, SDC and Tcl for OpenSTA (the time-borrowing study, the counter, the ring) |
| `synth/` | the counter's RTL, its Yosys script and its testbench |
| `doc/time_borrowing.md` | the time-borrowing report, written by `make borrow` |
| `doc/corners.md` | the corner report, written by `make corners-report` |
| `doc/ring.md` | the ring's periods at every corner, written by `make ring-report` |
| `tests/cases/`, `tests/faults/` | own test inputs (the comparison points are in `tests/cases/methods/`, the extraction's check cases and the extracted fault sample in `tests/cases/extract/`, the stand-in characteriser of the make tests in `tests/cases/make/`, the mapped counter and a made-up path report in `tests/cases/counter/`, the ring's netlist with GATE tied high in `tests/cases/ring/`), deliberate-bug patches |
| `tests/fixtures/` | files from elsewhere (the ngspice survival card), copied by `make fixtures` |
