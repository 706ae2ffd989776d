# Ring period

This file is written by `python -m amber_gate ring --corner tt --corner ss --corner ff --extracted tt --report doc/ring.md`. It gives the period of a ring of 11 sky130_fd_sc_hd__dlxtp_1 stages with GATE held high and one sky130_fd_sc_hd__inv_1 at each corner, simulated in ngspice on the kit's plain netlists and predicted by OpenSTA from the written plain Liberty, and where the netlist column says extracted, simulated on the project's extracted netlists and predicted from the extracted Liberty. The kit's own Liberty's prediction is beside each.

| Run | |
|---|---|
| Commit | 60d690e |
| Date | Tue Dec 22 04:34:44 UTC 2026 |
| Machine | AMD EPYC, 8 cores |
| Simulator | ngspice-45 |
| STA | OpenSTA 3.1.0 |

## Periods

| Corner | Netlist | Simulated (ns) | Spread | Periods | Predicted (ns) | Error | Kit Liberty (ns) | Kit error | Note |
|---|---|---|---|---|---|---|---|---|---|
| tt | plain | 4.0881 | 0.0001% | 7 | 4.1211 | +0.81% | 5.7492 | +40.63% |  |
| ss | plain | 6.6308 | 0.0000% | 7 | 6.6644 | +0.51% | 11.8388 | +78.54% | reads the unreleased dlxtp_1 file, not a signed-off library |
| ff | plain | 2.9420 | 0.0000% | 8 | 2.9698 | +0.94% | 3.5997 | +22.36% |  |
| tt | extracted | 6.1941 | 0.0000% | 8 | 6.2442 | +0.81% | 5.7492 | -7.18% |  |

## Halves and own lookups

Each stage's delay and slew in OpenSTA's report is looked up again in the tables that OpenSTA read, at the input slew and load that OpenSTA prints. OpenSTA carries the GATE to Q slew to a transparent latch's Q, so a latch stage's slew is held to that arc at the ideal enable's zero slew, and the last column gives how far it lies from the D to Q arc's own slew.

| Corner | Liberty | Rising half (ns) | Falling half (ns) | Slew at the cut, rising / falling (ns) | OpenSTA runs | Largest delay gap (ps) | Largest slew gap (ps) | Farthest delay lookup outside a table (ns or pF) | Latch slew against the D arc (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | written | 2.478972 | 1.642168 | 0.020062 / 0.011029 | 2 | 0.003 | 0.004 | 0.000000 | 0.217 |
| tt | kit | 3.432213 | 2.316980 | 0.025667 / 0.016819 | 2 | 0.001 | 0.000 | 0.000000 | 0.209 |
| ss | written | 3.921300 | 2.743075 | 0.027117 / 0.015700 | 2 | 0.005 | 0.005 | 0.000000 | 0.222 |
| ss | kit | 7.168110 | 4.670667 | 0.040118 / 0.029049 | 2 | 0.001 | 0.000 | 0.000000 | 0.739 |
| ff | written | 1.775008 | 1.194763 | 0.018559 / 0.009766 | 2 | 0.003 | 0.004 | 0.000234 | 0.083 |
| ff | kit | 2.122706 | 1.477010 | 0.019614 / 0.012653 | 2 | 0.000 | 0.000 | 0.000000 | 0.337 |
| extracted tt | written | 3.706244 | 2.537916 | 0.036525 / 0.019302 | 2 | 0.004 | 0.005 | 0.000000 | 0.187 |
| extracted tt | kit | 3.432213 | 2.316980 | 0.025667 / 0.016819 | 2 | 0.001 | 0.000 | 0.000000 | 0.209 |

## Simulation

| Corner | Simulated time (ns) | Periods averaged | ngspice CPU (s) |
|---|---|---|---|
| tt | 48 | 7 | 38 |
| ss | 78 | 7 | 56 |
| ff | 36 | 8 | 34 |
| extracted tt | 76.8 | 8 | 63 |

## Time step

The ring runs with a largest time step of 2 ps. For this report each corner was run again at half that step, and the table gives how far the period moved.

| Corner | Period at 2 ps (ns) | Period at 1 ps (ns) | Change | ngspice CPU at the half step (s) |
|---|---|---|---|---|
| tt | 4.08815 | 4.08749 | +0.0162% | 67 |
| ss | 6.63079 | 6.63037 | +0.0064% | 104 |
| ff | 2.94201 | 2.94109 | +0.0312% | 52 |
| extracted tt | 6.19410 | 6.19370 | +0.0065% | 117 |
