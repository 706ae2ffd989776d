# Use case 1: raw files and logs

amber-gate reads every ngspice raw file with its own reader and classifies every log before a number is used. The two studies below run in CI (`make studies`), which fails when a bound is missed and writes this report to `build/studies/use_case_1.md`. This copy was written by `python -m amber_gate study` in the run named here, and the figures of the ngspice survival card are read from its copy in `tests/fixtures/` when the report is written.

| Run | |
|---|---|
| Date | 2026-12-19 |
| Commit | d1f1179 |
| Command | `python -m amber_gate study --report doc/use_case_1.md` |
| Simulator | ngspice-45 |
| Models | `libs.tech/combined/sky130.lib.spice`, section tt, 27 C |

## Nested sweep

One ngspice session runs the nested sweep `dc Vds 0 1.8 0.01 Vgs 0.6 1.8 0.3` on sky130_fd_pr__nfet_01v8 (W=5, L=1) and then a `foreach` loop that sets Vgs with `alter` and runs `dc Vds 0 1.8 0.01` once per gate voltage. The splitter cuts the nested drain current into one curve per gate voltage by the point count that the command implies, and checks that Vds restarts at every cut. At reltol 1e-7 every split point must equal the loop within 1e-9 of the current plus 1e-15 A. At the default reltol each outer step of the nested sweep starts from the solution at the end of the previous curve, so the curves differ more, and that run is reported without a bound.

| reltol | Curves | Rows | Largest difference (A) | Largest relative difference above 1 nA | Share of the bound | Result |
|---|---|---|---|---|---|---|
| 1e-07 | 5 | 905 | 6.82e-16 | 5.47e-11 | 0.0501 | pass |
| default (1e-3) | 5 | 905 | 1.07e-08 | 0.000814 | 7.56e+05 | no bound |

The card prints the drain current at the last point of the first curve and the first point of the second (indices 180 and 181 of the 905-row vector).

| Figure | This run (reltol 1e-7) | The ngspice survival card |
|---|---|---|
| rows | 905 | 905 |
| id[180] (A) | 2.004123e-06 | 2.005399e-06 |
| id[181] (A) | 1.251277e-33 | 1.881519e-42 |

## RC

The card's poly resistor (res_generic_po, W=1, L=200) and MIM capacitor (cap_mim_m3_1, W=10, L=10) form a low-pass. One deck runs it in tran (`tran 5p 40n`, a 1.8 V pulse after 1 ns with 10 ps edges) and in ac (`ac dec 200 10k 1G`), and measures R from an operating point at 1 V and C from `ac lin 1 1meg 1meg` on separate instances. The tran time constant is the cubic crossing of 1 - 1/e of the swing, less the pulse delay and half the rise time, because a ramp input delays an RC response by half its rise time. The ac time constant is 1/(2 pi f) at the -3.0103 dB frequency, interpolated on log f.

| Figure | This run | The ngspice survival card |
|---|---|---|
| R (ohm) | 10211.86 | 10184.63 |
| C (fF) | 206.045 | 206.5822 |
| R*C (ns) | 2.1041 | 2.10396 |
| 1/(2 pi R C) (MHz) | 75.6403 | 75.6453 |
| tran rows | 8014 | 8014 |
| tran crossing (ns) | 3.10909 at 1 - 1/e | 3.10826 at 0.632 |
| tran time constant (ns) | 2.10409 | 2.10826 (delay subtracted, half rise not) |
| ac rows | 1001 | 1001 |
| -3.0103 dB frequency (MHz) | 75.6393 | 75.6449 |

Each pair of time constants must agree within 0.1 %.

| Pair | Difference | Result |
|---|---|---|
| tran to R*C | -0.0005 % | pass |
| ac to R*C | +0.0012 % | pass |
| tran to ac | -0.0018 % | pass |

The card's figures come from ngspice 47 with the models of `libs.tech/ngspice/sky130.lib.spice`, and this run used ngspice 45 with `libs.tech/combined/sky130.lib.spice`, so R, C and the drain currents differ slightly from the card's. The card's tran figure is the absolute time at 0.632 of the swing, with only the delay taken off, which leaves it +0.20 % from its R*C.
