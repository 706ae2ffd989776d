# What the library costs

This file is written by `python -m amber_gate cost --report doc/cost.md --wall '3 h 0 min on eight cores, with the first runs of sdfxtp_1 at ss and ff that found their rerun rows'` from the measurement files in `build/measure/`. Each cell's run records its transients and the CPU seconds of its ngspice processes by kind of run. Leakage decks are batch operating points outside the sessions, so their CPU is the cell's total less that of its sessions, and they have no transients.

| Run | |
|---|---|
| Date | 2026-12-21 |
| Report written on | working tree of 4034713 |
| Cells | 9 at 3 corners |
| Transients | 219,736 |
| ngspice CPU | 66,669 s (18.5 h) |
| Wall time | 3 h 0 min on eight cores, with the first runs of sdfxtp_1 at ss and ff that found their rerun rows |

## By cell and corner

Each entry gives transients and ngspice CPU.

| Cell | tt | ss | ff | All corners |
|---|---|---|---|---|
| inv_1 | 1,152, 42 s | 884, 38 s | 1,136, 32 s | 3,172, 111 s |
| nand2_1 | 1,678, 61 s | 1,314, 73 s | 1,846, 54 s | 4,838, 188 s |
| buf_1 | 392, 33 s | 340, 30 s | 580, 36 s | 1,312, 99 s |
| dlxtp_1 | 3,362, 322 s | 3,890, 502 s | 3,019, 283 s | 10,271, 1,108 s |
| dlxtn_2 | 3,601, 395 s | 4,474, 712 s | 3,421, 308 s | 11,496, 1,414 s |
| dlclkp_1 | 3,118, 496 s | 3,420, 763 s | 3,355, 419 s | 9,893, 1,678 s |
| sdlclkp_4 | 7,165, 1,640 s | 7,693, 2,499 s | 6,687, 1,230 s | 21,545, 5,369 s |
| sdfxtp_1 | 15,412, 3,698 s | 19,887, 8,110 s | 32,454, 7,997 s | 67,753, 19,806 s |
| sedfxtp_1 | 28,917, 9,408 s | 38,308, 20,625 s | 22,231, 6,864 s | 89,456, 36,896 s |
| all cells | 64,797, 16,094 s | 80,210, 33,352 s | 74,729, 17,223 s | 219,736, 66,669 s |

## By kind of run

| Cell | Corner | session load | capacitance | input energy | delay point | pulse width | constraint grid | two-run check | searched check | relaxed | second stored level | leakage decks | Total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | tt | 15 s | 2, 0 s |  | 1,150, 13 s |  |  |  |  |  |  | 14 s | 1,152, 42 s |
| nand2_1 | tt | 18 s | 8, 0 s | 14, 0 s | 1,656, 28 s |  |  |  |  |  |  | 14 s | 1,678, 61 s |
| buf_1 | tt | 12 s | 2, 0 s |  | 390, 7 s |  |  |  |  |  |  | 13 s | 392, 33 s |
| dlxtp_1 | tt | 32 s | 8, 0 s | 28, 4 s | 676, 49 s | 52, 5 s | 753, 71 s | 998, 76 s | 819, 66 s | 28, 4 s |  | 14 s | 3,362, 322 s |
| dlxtn_2 | tt | 38 s | 8, 0 s | 28, 3 s | 676, 69 s | 50, 7 s | 751, 79 s | 1,100, 96 s | 960, 83 s | 28, 5 s |  | 16 s | 3,601, 395 s |
| dlclkp_1 | tt | 34 s | 8, 0 s | 28, 4 s | 338, 34 s | 40, 6 s | 839, 144 s | 1,112, 155 s | 721, 100 s | 32, 6 s |  | 12 s | 3,118, 496 s |
| sdlclkp_4 | tt | 91 s | 12, 1 s | 91, 16 s | 1,014, 207 s | 39, 9 s | 1,734, 405 s | 2,574, 531 s | 1,643, 331 s | 58, 16 s |  | 33 s | 7,165, 1,640 s |
| sdfxtp_1 | tt | 340 s | 16, 1 s | 392, 76 s | 1,352, 280 s | 76, 15 s | 2,752, 649 s | 5,055, 1,038 s | 2,467, 534 s | 188, 61 s | 3,114, 649 s | 55 s | 15,412, 3,698 s |
| sedfxtp_1 | tt | 924 s | 20, 1 s | 1,036, 356 s | 2,028, 588 s | 76, 17 s | 4,139, 1,234 s | 9,051, 2,554 s | 3,657, 986 s | 240, 98 s | 8,670, 2,499 s | 150 s | 28,917, 9,408 s |
| inv_1 | ss | 14 s | 2, 0 s |  | 882, 15 s |  |  |  |  |  |  | 9 s | 884, 38 s |
| nand2_1 | ss | 21 s | 8, 0 s | 14, 1 s | 1,292, 37 s |  |  |  |  |  |  | 14 s | 1,314, 73 s |
| buf_1 | ss | 12 s | 2, 0 s |  | 338, 7 s |  |  |  |  |  |  | 10 s | 340, 30 s |
| dlxtp_1 | ss | 39 s | 8, 0 s | 28, 5 s | 676, 81 s | 53, 9 s | 987, 117 s | 1,293, 138 s | 813, 93 s | 32, 8 s |  | 13 s | 3,890, 502 s |
| dlxtn_2 | ss | 48 s | 8, 1 s | 28, 5 s | 676, 157 s | 49, 10 s | 1,042, 144 s | 1,531, 185 s | 1,108, 140 s | 32, 8 s |  | 15 s | 4,474, 712 s |
| dlclkp_1 | ss | 35 s | 8, 0 s | 28, 7 s | 338, 61 s | 45, 8 s | 972, 225 s | 1,318, 266 s | 677, 138 s | 34, 9 s |  | 14 s | 3,420, 763 s |
| sdlclkp_4 | ss | 91 s | 12, 1 s | 91, 30 s | 1,014, 389 s | 43, 11 s | 1,856, 596 s | 2,858, 813 s | 1,757, 514 s | 62, 24 s |  | 31 s | 7,693, 2,499 s |
| sdfxtp_1 | ss | 452 s | 16, 2 s | 392, 169 s | 1,352, 510 s | 81, 23 s | 3,472, 1,326 s | 7,291, 2,704 s | 2,144, 790 s | 248, 135 s | 4,891, 1,936 s | 64 s | 19,887, 8,110 s |
| sedfxtp_1 | ss | 1,805 s | 20, 2 s | 1,036, 558 s | 2,028, 1,062 s | 78, 42 s | 5,489, 2,678 s | 12,730, 6,154 s | 4,086, 1,920 s | 302, 220 s | 12,539, 6,055 s | 128 s | 38,308, 20,625 s |
| inv_1 | ff | 13 s | 2, 0 s |  | 1,134, 11 s |  |  |  |  |  |  | 8 s | 1,136, 32 s |
| nand2_1 | ff | 19 s | 8, 0 s | 14, 0 s | 1,824, 24 s |  |  |  |  |  |  | 10 s | 1,846, 54 s |
| buf_1 | ff | 15 s | 2, 0 s |  | 578, 10 s |  |  |  |  |  |  | 12 s | 580, 36 s |
| dlxtp_1 | ff | 32 s | 8, 0 s | 28, 4 s | 676, 48 s | 48, 5 s | 708, 66 s | 818, 59 s | 709, 52 s | 24, 4 s |  | 13 s | 3,019, 283 s |
| dlxtn_2 | ff | 35 s | 8, 0 s | 28, 4 s | 676, 62 s | 53, 5 s | 852, 68 s | 1,006, 64 s | 774, 52 s | 24, 3 s |  | 15 s | 3,421, 308 s |
| dlclkp_1 | ff | 32 s | 8, 0 s | 28, 2 s | 390, 29 s | 46, 4 s | 922, 119 s | 1,217, 143 s | 710, 74 s | 34, 5 s |  | 10 s | 3,355, 419 s |
| sdlclkp_4 | ff | 77 s | 12, 1 s | 91, 15 s | 1,170, 225 s | 44, 7 s | 1,762, 309 s | 2,181, 340 s | 1,371, 211 s | 56, 11 s |  | 34 s | 6,687, 1,230 s |
| sdfxtp_1 | ff | 881 s | 16, 1 s | 392, 83 s | 1,352, 290 s | 82, 14 s | 5,542, 1,164 s | 11,538, 2,462 s | 4,269, 924 s | 244, 78 s | 9,019, 2,039 s | 63 s | 32,454, 7,997 s |
| sedfxtp_1 | ff | 849 s | 20, 1 s | 1,036, 303 s | 2,028, 519 s | 77, 14 s | 3,828, 1,019 s | 6,609, 1,702 s | 3,187, 842 s | 226, 84 s | 5,220, 1,405 s | 126 s | 22,231, 6,864 s |
