# Corner ratios against the kit

This report was written by `python -m amber_gate corners --report doc/corners.md` on commit 2613fe9. Run `make corners-report` to write it again once more corner files exist.

It shows, for each cell built at ss or ff, how far its delays and slews move from tt compared with the kit's. At every written point of a corner's delay or slew table, the own ratio is the corner's value over the cell's own tt table looked up bilinearly at that point. The kit ratio is the kit's corner table over the kit's tt table, both looked up at the same point. The ratio difference is the own ratio over the kit ratio, less one. A point outside a table is never extrapolated and fails the report, as does a tt or kit value of zero. A negative value is divided as it stands, and each table names how many of its points had one.

The verdict follows one rule. A cell whose kit median is within the bound of 25 % gets no verdict beyond that. A cell over the bound whose median ratio difference is within 5 % is off by its netlist, because it moves from tt as the kit does, so its miss is the one the plain netlist already gives at tt. A cell over the bound whose ratio differs by more is off by its models, because it moves from tt by another factor than the kit's tables do.

## Kit median and verdict

| Cell | Corner | Library | Entries | Negative kit entries | Kit median | Signed median | Median ratio difference | Negative points | Verdict |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | ss | released | 196 | 0 | 22.25 % | 22.25 % fast | -15.27 % | 0 | within the bound |
| sky130_fd_sc_hd__dlclkp_1 | ss | left out | 196 | 0 | 27.38 % | 27.38 % fast | -15.46 % | 0 | off by its models |
| sky130_fd_sc_hd__dlxtn_2 | ss | left out | 392 | 0 | 30.87 % | 30.87 % fast | -17.77 % | 0 | off by its models |
| sky130_fd_sc_hd__dlxtp_1 | ss | left out | 392 | 0 | 32.93 % | 32.93 % fast | -17.68 % | 0 | off by its models |
| sky130_fd_sc_hd__inv_1 | ss | released | 484 | 0 | 17.76 % | 12.27 % fast | -9.06 % | 3 | within the bound |
| sky130_fd_sc_hd__nand2_1 | ss | released | 720 | 0 | 16.64 % | 16.64 % fast | -14.51 % | 2 | within the bound |
| sky130_fd_sc_hd__sdfxtp_1 | ss | left out | 196 | 0 | 37.96 % | 37.96 % fast | -17.59 % | 0 | off by its models |
| sky130_fd_sc_hd__sdlclkp_4 | ss | left out | 196 | 0 | 28.64 % | 28.64 % fast | -16.94 % | 0 | off by its models |
| sky130_fd_sc_hd__sedfxtp_1 | ss | left out | 196 | 0 | 38.42 % | 38.42 % fast | -15.49 % | 0 | off by its models |
| sky130_fd_sc_hd__buf_1 | ff | released | 324 | 8 | 8.45 % | 2.02 % fast | +11.40 % | 8 | within the bound |
| sky130_fd_sc_hd__dlclkp_1 | ff | released | 224 | 0 | 13.75 % | 7.35 % fast | +12.18 % | 0 | within the bound |
| sky130_fd_sc_hd__dlxtn_2 | ff | released | 392 | 0 | 10.52 % | 7.02 % fast | +15.53 % | 0 | within the bound |
| sky130_fd_sc_hd__dlxtp_1 | ff | released | 392 | 0 | 16.54 % | 9.70 % fast | +13.84 % | 0 | within the bound |
| sky130_fd_sc_hd__inv_1 | ff | released | 616 | 20 | 15.63 % | 13.25 % slow | +10.43 % | 21 | within the bound |
| sky130_fd_sc_hd__nand2_1 | ff | released | 1000 | 30 | 14.44 % | 14.32 % slow | +11.65 % | 30 | within the bound |
| sky130_fd_sc_hd__sdfxtp_1 | ff | released | 196 | 0 | 24.93 % | 16.85 % fast | +12.92 % | 0 | within the bound |
| sky130_fd_sc_hd__sdlclkp_4 | ff | released | 224 | 0 | 9.42 % | 3.36 % fast | +16.48 % | 0 | within the bound |
| sky130_fd_sc_hd__sedfxtp_1 | ff | released | 196 | 0 | 19.62 % | 13.61 % fast | +11.69 % | 0 | within the bound |

## Tables

### sky130_fd_sc_hd__buf_1 at ss

The ss file is `lib/ss/sky130_fd_sc_hd__buf_1.lib`.

| Arc | Table | Points | Negative points | Own ratio | Kit ratio | Ratio difference |
|---|---|---|---|---|---|---|
| A to X combinational | cell_rise | 49 | 0 | 1.4483 | 1.7372 | -15.06 % |
| A to X combinational | cell_fall | 49 | 0 | 1.4061 | 1.6767 | -15.91 % |
| A to X combinational | rise_transition | 49 | 0 | 1.3913 | 1.5972 | -12.96 % |
| A to X combinational | fall_transition | 49 | 0 | 1.5267 | 1.8982 | -19.76 % |

### sky130_fd_sc_hd__dlclkp_1 at ss

The ss file is `lib/unreleased/ss/sky130_fd_sc_hd__dlclkp_1.lib`.

| Arc | Table | Points | Negative points | Own ratio | Kit ratio | Ratio difference |
|---|---|---|---|---|---|---|
| CLK to GCLK combinational | cell_rise | 49 | 0 | 1.5734 | 1.8146 | -13.48 % |
| CLK to GCLK combinational | cell_fall | 49 | 0 | 1.3858 | 1.7196 | -19.41 % |
| CLK to GCLK combinational | rise_transition | 49 | 0 | 1.3668 | 1.5686 | -12.95 % |
| CLK to GCLK combinational | fall_transition | 49 | 0 | 1.4877 | 1.8658 | -19.92 % |

### sky130_fd_sc_hd__dlxtn_2 at ss

The ss file is `lib/unreleased/ss/sky130_fd_sc_hd__dlxtn_2.lib`.

| Arc | Table | Points | Negative points | Own ratio | Kit ratio | Ratio difference |
|---|---|---|---|---|---|---|
| D to Q combinational | cell_rise | 49 | 0 | 1.5636 | 2.0166 | -19.42 % |
| D to Q combinational | cell_fall | 49 | 0 | 1.5168 | 1.8229 | -16.75 % |
| D to Q combinational | rise_transition | 49 | 0 | 1.3823 | 1.6575 | -16.61 % |
| D to Q combinational | fall_transition | 49 | 0 | 1.4877 | 1.7790 | -17.79 % |
| GATE_N to Q falling_edge | cell_rise | 49 | 0 | 1.4567 | 1.8398 | -20.67 % |
| GATE_N to Q falling_edge | cell_fall | 49 | 0 | 1.5062 | 1.8327 | -17.71 % |
| GATE_N to Q falling_edge | rise_transition | 49 | 0 | 1.3827 | 1.6571 | -16.56 % |
| GATE_N to Q falling_edge | fall_transition | 49 | 0 | 1.4871 | 1.7777 | -17.72 % |

### sky130_fd_sc_hd__dlxtp_1 at ss

The ss file is `lib/unreleased/ss/sky130_fd_sc_hd__dlxtp_1.lib`.

| Arc | Table | Points | Negative points | Own ratio | Kit ratio | Ratio difference |
|---|---|---|---|---|---|---|
| D to Q combinational | cell_rise | 49 | 0 | 1.5622 | 2.0115 | -19.39 % |
| D to Q combinational | cell_fall | 49 | 0 | 1.5191 | 1.8199 | -16.68 % |
| D to Q combinational | rise_transition | 49 | 0 | 1.3703 | 1.6227 | -15.56 % |
| D to Q combinational | fall_transition | 49 | 0 | 1.5208 | 1.8627 | -19.01 % |
| GATE to Q rising_edge | cell_rise | 49 | 0 | 1.5913 | 1.9780 | -17.90 % |
| GATE to Q rising_edge | cell_fall | 49 | 0 | 1.6408 | 1.9419 | -15.11 % |
| GATE to Q rising_edge | rise_transition | 49 | 0 | 1.3704 | 1.6209 | -15.46 % |
| GATE to Q rising_edge | fall_transition | 49 | 0 | 1.5211 | 1.8648 | -19.13 % |

### sky130_fd_sc_hd__inv_1 at ss

The ss file is `lib/ss/sky130_fd_sc_hd__inv_1.lib`.

| Arc | Table | Points | Negative points | Own ratio | Kit ratio | Ratio difference |
|---|---|---|---|---|---|---|
| A to Y combinational | cell_rise | 121 | 0 | 1.2647 | 1.3424 | -6.09 % |
| A to Y combinational | cell_fall | 121 | 3 | 1.4614 | 1.7752 | -16.45 % |
| A to Y combinational | rise_transition | 121 | 0 | 1.3108 | 1.4139 | -8.66 % |
| A to Y combinational | fall_transition | 121 | 0 | 1.1976 | 1.4778 | -17.70 % |

### sky130_fd_sc_hd__nand2_1 at ss

The ss file is `lib/ss/sky130_fd_sc_hd__nand2_1.lib`.

| Arc | Table | Points | Negative points | Own ratio | Kit ratio | Ratio difference |
|---|---|---|---|---|---|---|
| A to Y combinational | cell_rise | 99 | 0 | 1.2814 | 1.3874 | -9.20 % |
| A to Y combinational | cell_fall | 99 | 1 | 1.5714 | 2.1143 | -23.74 % |
| A to Y combinational | rise_transition | 99 | 0 | 1.3526 | 1.5738 | -13.91 % |
| A to Y combinational | fall_transition | 99 | 0 | 1.5420 | 2.1296 | -26.51 % |
| B to Y combinational | cell_rise | 81 | 0 | 1.2607 | 1.3869 | -9.02 % |
| B to Y combinational | cell_fall | 81 | 1 | 1.5849 | 2.1110 | -23.02 % |
| B to Y combinational | rise_transition | 81 | 0 | 1.3495 | 1.5662 | -14.06 % |
| B to Y combinational | fall_transition | 81 | 0 | 1.5788 | 2.1757 | -27.10 % |

### sky130_fd_sc_hd__sdfxtp_1 at ss

The ss file is `lib/unreleased/ss/sky130_fd_sc_hd__sdfxtp_1.lib`.

| Arc | Table | Points | Negative points | Own ratio | Kit ratio | Ratio difference |
|---|---|---|---|---|---|---|
| CLK to Q rising_edge | cell_rise | 49 | 0 | 1.5877 | 1.9266 | -17.10 % |
| CLK to Q rising_edge | cell_fall | 49 | 0 | 1.5960 | 1.8944 | -15.91 % |
| CLK to Q rising_edge | rise_transition | 49 | 0 | 1.3702 | 1.6245 | -15.65 % |
| CLK to Q rising_edge | fall_transition | 49 | 0 | 1.5177 | 1.8634 | -19.46 % |

### sky130_fd_sc_hd__sdlclkp_4 at ss

The ss file is `lib/unreleased/ss/sky130_fd_sc_hd__sdlclkp_4.lib`.

| Arc | Table | Points | Negative points | Own ratio | Kit ratio | Ratio difference |
|---|---|---|---|---|---|---|
| CLK to GCLK combinational | cell_rise | 49 | 0 | 1.5026 | 1.8971 | -20.18 % |
| CLK to GCLK combinational | cell_fall | 49 | 0 | 1.3799 | 1.6195 | -15.87 % |
| CLK to GCLK combinational | rise_transition | 49 | 0 | 1.3827 | 1.6376 | -15.51 % |
| CLK to GCLK combinational | fall_transition | 49 | 0 | 1.3671 | 1.6624 | -15.52 % |

### sky130_fd_sc_hd__sedfxtp_1 at ss

The ss file is `lib/unreleased/ss/sky130_fd_sc_hd__sedfxtp_1.lib`.

| Arc | Table | Points | Negative points | Own ratio | Kit ratio | Ratio difference |
|---|---|---|---|---|---|---|
| CLK to Q rising_edge | cell_rise | 49 | 0 | 1.6521 | 1.8678 | -13.76 % |
| CLK to Q rising_edge | cell_fall | 49 | 0 | 1.6652 | 2.0782 | -21.60 % |
| CLK to Q rising_edge | rise_transition | 49 | 0 | 1.4180 | 1.6648 | -14.02 % |
| CLK to Q rising_edge | fall_transition | 49 | 0 | 1.5362 | 1.9721 | -22.26 % |

### sky130_fd_sc_hd__buf_1 at ff

The ff file is `lib/ff/sky130_fd_sc_hd__buf_1.lib`.

| Arc | Table | Points | Negative points | Own ratio | Kit ratio | Ratio difference |
|---|---|---|---|---|---|---|
| A to X combinational | cell_rise | 81 | 8 | 0.7224 | 0.6073 | +15.91 % |
| A to X combinational | cell_fall | 81 | 0 | 0.7819 | 0.7316 | +4.90 % |
| A to X combinational | rise_transition | 81 | 0 | 0.8375 | 0.7491 | +12.04 % |
| A to X combinational | fall_transition | 81 | 0 | 0.7618 | 0.7034 | +6.41 % |

### sky130_fd_sc_hd__dlclkp_1 at ff

The ff file is `lib/ff/sky130_fd_sc_hd__dlclkp_1.lib`.

| Arc | Table | Points | Negative points | Own ratio | Kit ratio | Ratio difference |
|---|---|---|---|---|---|---|
| CLK to GCLK combinational | cell_rise | 56 | 0 | 0.7273 | 0.6419 | +20.87 % |
| CLK to GCLK combinational | cell_fall | 56 | 0 | 0.7770 | 0.7229 | +8.63 % |
| CLK to GCLK combinational | rise_transition | 56 | 0 | 0.9175 | 0.7629 | +20.49 % |
| CLK to GCLK combinational | fall_transition | 56 | 0 | 0.7509 | 0.7285 | +2.22 % |

### sky130_fd_sc_hd__dlxtn_2 at ff

The ff file is `lib/ff/sky130_fd_sc_hd__dlxtn_2.lib`.

| Arc | Table | Points | Negative points | Own ratio | Kit ratio | Ratio difference |
|---|---|---|---|---|---|---|
| D to Q combinational | cell_rise | 49 | 0 | 0.7177 | 0.6237 | +15.94 % |
| D to Q combinational | cell_fall | 49 | 0 | 0.7620 | 0.6813 | +12.56 % |
| D to Q combinational | rise_transition | 49 | 0 | 0.9059 | 0.7463 | +21.30 % |
| D to Q combinational | fall_transition | 49 | 0 | 0.7802 | 0.7209 | +8.27 % |
| GATE_N to Q falling_edge | cell_rise | 49 | 0 | 0.7838 | 0.6744 | +14.98 % |
| GATE_N to Q falling_edge | cell_fall | 49 | 0 | 0.7549 | 0.6865 | +10.68 % |
| GATE_N to Q falling_edge | rise_transition | 49 | 0 | 0.9057 | 0.7459 | +21.30 % |
| GATE_N to Q falling_edge | fall_transition | 49 | 0 | 0.7812 | 0.7255 | +7.68 % |

### sky130_fd_sc_hd__dlxtp_1 at ff

The ff file is `lib/ff/sky130_fd_sc_hd__dlxtp_1.lib`.

| Arc | Table | Points | Negative points | Own ratio | Kit ratio | Ratio difference |
|---|---|---|---|---|---|---|
| D to Q combinational | cell_rise | 49 | 0 | 0.7253 | 0.6227 | +17.94 % |
| D to Q combinational | cell_fall | 49 | 0 | 0.7527 | 0.6848 | +11.17 % |
| D to Q combinational | rise_transition | 49 | 0 | 0.9153 | 0.7485 | +22.01 % |
| D to Q combinational | fall_transition | 49 | 0 | 0.7387 | 0.7052 | +4.89 % |
| GATE to Q rising_edge | cell_rise | 49 | 0 | 0.7169 | 0.6179 | +16.33 % |
| GATE to Q rising_edge | cell_fall | 49 | 0 | 0.7040 | 0.6328 | +8.21 % |
| GATE to Q rising_edge | rise_transition | 49 | 0 | 0.9153 | 0.7486 | +21.92 % |
| GATE to Q rising_edge | fall_transition | 49 | 0 | 0.7389 | 0.7068 | +4.63 % |

### sky130_fd_sc_hd__inv_1 at ff

The ff file is `lib/ff/sky130_fd_sc_hd__inv_1.lib`.

| Arc | Table | Points | Negative points | Own ratio | Kit ratio | Ratio difference |
|---|---|---|---|---|---|---|
| A to Y combinational | cell_rise | 154 | 0 | 0.8911 | 0.8126 | +8.87 % |
| A to Y combinational | cell_fall | 154 | 21 | 0.7029 | 0.5880 | +13.96 % |
| A to Y combinational | rise_transition | 154 | 0 | 0.9234 | 0.7972 | +17.60 % |
| A to Y combinational | fall_transition | 154 | 0 | 0.8798 | 0.8657 | +1.91 % |

### sky130_fd_sc_hd__nand2_1 at ff

The ff file is `lib/ff/sky130_fd_sc_hd__nand2_1.lib`.

| Arc | Table | Points | Negative points | Own ratio | Kit ratio | Ratio difference |
|---|---|---|---|---|---|---|
| A to Y combinational | cell_rise | 130 | 0 | 0.8899 | 0.8070 | +9.74 % |
| A to Y combinational | cell_fall | 130 | 16 | 0.6692 | 0.6022 | +15.01 % |
| A to Y combinational | rise_transition | 130 | 0 | 0.9236 | 0.8000 | +17.01 % |
| A to Y combinational | fall_transition | 130 | 0 | 0.8230 | 0.7729 | +5.17 % |
| B to Y combinational | cell_rise | 120 | 0 | 0.8935 | 0.8124 | +9.16 % |
| B to Y combinational | cell_fall | 120 | 14 | 0.6753 | 0.6012 | +13.01 % |
| B to Y combinational | rise_transition | 120 | 0 | 0.9274 | 0.8013 | +16.65 % |
| B to Y combinational | fall_transition | 120 | 0 | 0.7970 | 0.7804 | +2.68 % |

### sky130_fd_sc_hd__sdfxtp_1 at ff

The ff file is `lib/ff/sky130_fd_sc_hd__sdfxtp_1.lib`.

| Arc | Table | Points | Negative points | Own ratio | Kit ratio | Ratio difference |
|---|---|---|---|---|---|---|
| CLK to Q rising_edge | cell_rise | 49 | 0 | 0.7077 | 0.6329 | +13.46 % |
| CLK to Q rising_edge | cell_fall | 49 | 0 | 0.7146 | 0.6439 | +7.58 % |
| CLK to Q rising_edge | rise_transition | 49 | 0 | 0.9154 | 0.7466 | +22.10 % |
| CLK to Q rising_edge | fall_transition | 49 | 0 | 0.7402 | 0.7063 | +4.80 % |

### sky130_fd_sc_hd__sdlclkp_4 at ff

The ff file is `lib/ff/sky130_fd_sc_hd__sdlclkp_4.lib`.

| Arc | Table | Points | Negative points | Own ratio | Kit ratio | Ratio difference |
|---|---|---|---|---|---|---|
| CLK to GCLK combinational | cell_rise | 56 | 0 | 0.7175 | 0.6295 | +21.36 % |
| CLK to GCLK combinational | cell_fall | 56 | 0 | 0.8123 | 0.7295 | +9.01 % |
| CLK to GCLK combinational | rise_transition | 56 | 0 | 0.8978 | 0.7571 | +17.08 % |
| CLK to GCLK combinational | fall_transition | 56 | 0 | 0.8986 | 0.7427 | +11.98 % |

### sky130_fd_sc_hd__sedfxtp_1 at ff

The ff file is `lib/ff/sky130_fd_sc_hd__sedfxtp_1.lib`.

| Arc | Table | Points | Negative points | Own ratio | Kit ratio | Ratio difference |
|---|---|---|---|---|---|---|
| CLK to Q rising_edge | cell_rise | 49 | 0 | 0.7173 | 0.6480 | +11.67 % |
| CLK to Q rising_edge | cell_fall | 49 | 0 | 0.6671 | 0.5975 | +9.09 % |
| CLK to Q rising_edge | rise_transition | 49 | 0 | 0.8967 | 0.7275 | +22.09 % |
| CLK to Q rising_edge | fall_transition | 49 | 0 | 0.7436 | 0.6872 | +9.44 % |

## Plain and extracted at tt

Each cell's kit median at tt is given for the plain netlist, against the bound for plain netlists, and for the project's extracted netlist, against the bound for netlists with parasitics, with each file's place in its library.

| Cell | Plain kit median | Plain signed median | Plain library | Extracted kit median | Extracted signed median | Extracted library |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 11.22 % | 3.53 % fast | released | 9.52 % | 6.09 % slow | released |
| sky130_fd_sc_hd__nand2_1 | 6.87 % | 1.40 % slow | released | 8.77 % | 8.46 % slow | released |
| sky130_fd_sc_hd__buf_1 | 11.88 % | 6.42 % fast | released | 9.98 % | 9.98 % slow | released |
| sky130_fd_sc_hd__dlxtp_1 | 19.01 % | 19.01 % fast | released | 6.55 % | 6.55 % slow | released |
| sky130_fd_sc_hd__dlxtn_2 | 17.57 % | 17.57 % fast | released | 6.74 % | 6.74 % slow | released |
| sky130_fd_sc_hd__dlclkp_1 | 14.73 % | 14.73 % fast | released | 3.67 % | 1.69 % slow | released |
| sky130_fd_sc_hd__sdlclkp_4 | 13.31 % | 13.31 % fast | released | 3.63 % | 2.99 % fast | released |
| sky130_fd_sc_hd__sdfxtp_1 | 25.26 % | 25.26 % fast | left out (over 25 %) | 4.76 % | 3.66 % slow | released |
| sky130_fd_sc_hd__sedfxtp_1 | 23.67 % | 23.67 % fast | released | 6.27 % | 6.27 % slow | released |

## Extracted capacitance

The capacitance on a net is the sum of every capacitor of the extracted netlist that has one end on it, to the substrate, the supplies or another net, as `make extract` wrote it (`build/extract/CELL.spice`).

| Cell | Net | Role | Capacitance (fF) |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | Y | output | 0.389 |
| sky130_fd_sc_hd__nand2_1 | Y | output | 0.555 |
| sky130_fd_sc_hd__nand2_1 | a_113_47# | internal | 0.011 |
| sky130_fd_sc_hd__buf_1 | X | output | 0.361 |
| sky130_fd_sc_hd__buf_1 | a_27_47# | internal | 0.768 |
| sky130_fd_sc_hd__dlxtp_1 | Q | output | 0.315 |
| sky130_fd_sc_hd__dlxtp_1 | a_193_47# | internal | 1.419 |
| sky130_fd_sc_hd__dlxtp_1 | a_27_47# | internal | 1.731 |
| sky130_fd_sc_hd__dlxtp_1 | a_299_47# | internal | 0.905 |
| sky130_fd_sc_hd__dlxtp_1 | a_465_369# | internal | 0.024 |
| sky130_fd_sc_hd__dlxtp_1 | a_465_47# | internal | 0.015 |
| sky130_fd_sc_hd__dlxtp_1 | a_560_47# | internal | 0.990 |
| sky130_fd_sc_hd__dlxtp_1 | a_644_413# | internal | 0.011 |
| sky130_fd_sc_hd__dlxtp_1 | a_659_47# | internal | 0.009 |
| sky130_fd_sc_hd__dlxtp_1 | a_713_21# | internal | 1.132 |
| sky130_fd_sc_hd__dlxtn_2 | Q | output | 0.458 |
| sky130_fd_sc_hd__dlxtn_2 | a_193_47# | internal | 1.378 |
| sky130_fd_sc_hd__dlxtn_2 | a_27_47# | internal | 1.861 |
| sky130_fd_sc_hd__dlxtn_2 | a_303_47# | internal | 0.901 |
| sky130_fd_sc_hd__dlxtn_2 | a_469_369# | internal | 0.023 |
| sky130_fd_sc_hd__dlxtn_2 | a_469_47# | internal | 0.017 |
| sky130_fd_sc_hd__dlxtn_2 | a_565_413# | internal | 1.003 |
| sky130_fd_sc_hd__dlxtn_2 | a_663_47# | internal | 0.012 |
| sky130_fd_sc_hd__dlxtn_2 | a_686_413# | internal | 0.006 |
| sky130_fd_sc_hd__dlxtn_2 | a_728_21# | internal | 1.337 |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | output | 0.360 |
| sky130_fd_sc_hd__dlclkp_1 | a_1042_47# | internal | 0.012 |
| sky130_fd_sc_hd__dlclkp_1 | a_193_47# | internal | 1.240 |
| sky130_fd_sc_hd__dlclkp_1 | a_27_47# | internal | 1.578 |
| sky130_fd_sc_hd__dlclkp_1 | a_381_369# | internal | 0.021 |
| sky130_fd_sc_hd__dlclkp_1 | a_396_119# | internal | 0.021 |
| sky130_fd_sc_hd__dlclkp_1 | a_476_413# | internal | 0.983 |
| sky130_fd_sc_hd__dlclkp_1 | a_600_413# | internal | 0.006 |
| sky130_fd_sc_hd__dlclkp_1 | a_642_307# | internal | 1.329 |
| sky130_fd_sc_hd__dlclkp_1 | a_651_47# | internal | 0.013 |
| sky130_fd_sc_hd__dlclkp_1 | a_957_369# | internal | 0.827 |
| sky130_fd_sc_hd__sdlclkp_4 | GCLK | output | 1.026 |
| sky130_fd_sc_hd__sdlclkp_4 | a_1045_47# | internal | 1.516 |
| sky130_fd_sc_hd__sdlclkp_4 | a_109_369# | internal | 0.008 |
| sky130_fd_sc_hd__sdlclkp_4 | a_1127_47# | internal | 0.011 |
| sky130_fd_sc_hd__sdlclkp_4 | a_257_147# | internal | 1.938 |
| sky130_fd_sc_hd__sdlclkp_4 | a_257_243# | internal | 1.350 |
| sky130_fd_sc_hd__sdlclkp_4 | a_27_47# | internal | 0.751 |
| sky130_fd_sc_hd__sdlclkp_4 | a_287_413# | internal | 1.221 |
| sky130_fd_sc_hd__sdlclkp_4 | a_383_413# | internal | 0.016 |
| sky130_fd_sc_hd__sdlclkp_4 | a_395_47# | internal | 0.012 |
| sky130_fd_sc_hd__sdlclkp_4 | a_465_315# | internal | 1.791 |
| sky130_fd_sc_hd__sdfxtp_1 | Q | output | 0.358 |
| sky130_fd_sc_hd__sdfxtp_1 | a_1026_413# | internal | 0.014 |
| sky130_fd_sc_hd__sdfxtp_1 | a_1030_47# | internal | 0.012 |
| sky130_fd_sc_hd__sdfxtp_1 | a_1092_183# | internal | 1.004 |
| sky130_fd_sc_hd__sdfxtp_1 | a_1349_413# | internal | 0.977 |
| sky130_fd_sc_hd__sdfxtp_1 | a_1433_413# | internal | 0.016 |
| sky130_fd_sc_hd__sdfxtp_1 | a_1478_47# | internal | 0.014 |
| sky130_fd_sc_hd__sdfxtp_1 | a_1520_315# | internal | 1.179 |
| sky130_fd_sc_hd__sdfxtp_1 | a_193_47# | internal | 2.638 |
| sky130_fd_sc_hd__sdfxtp_1 | a_27_47# | internal | 3.022 |
| sky130_fd_sc_hd__sdfxtp_1 | a_299_47# | internal | 1.391 |
| sky130_fd_sc_hd__sdfxtp_1 | a_467_369# | internal | 0.021 |
| sky130_fd_sc_hd__sdfxtp_1 | a_483_47# | internal | 0.008 |
| sky130_fd_sc_hd__sdfxtp_1 | a_556_369# | internal | 1.078 |
| sky130_fd_sc_hd__sdfxtp_1 | a_640_369# | internal | 0.018 |
| sky130_fd_sc_hd__sdfxtp_1 | a_657_47# | internal | 0.007 |
| sky130_fd_sc_hd__sdfxtp_1 | a_933_413# | internal | 1.084 |
| sky130_fd_sc_hd__sedfxtp_1 | Q | output | 0.371 |
| sky130_fd_sc_hd__sedfxtp_1 | a_1226_119# | internal | 0.010 |
| sky130_fd_sc_hd__sedfxtp_1 | a_1231_369# | internal | 0.025 |
| sky130_fd_sc_hd__sedfxtp_1 | a_1446_413# | internal | 1.150 |
| sky130_fd_sc_hd__sedfxtp_1 | a_1537_413# | internal | 0.015 |
| sky130_fd_sc_hd__sedfxtp_1 | a_1561_47# | internal | 0.015 |
| sky130_fd_sc_hd__sedfxtp_1 | a_1610_159# | internal | 1.428 |
| sky130_fd_sc_hd__sedfxtp_1 | a_193_47# | internal | 3.672 |
| sky130_fd_sc_hd__sedfxtp_1 | a_1960_413# | internal | 0.014 |
| sky130_fd_sc_hd__sedfxtp_1 | a_1974_47# | internal | 0.015 |
| sky130_fd_sc_hd__sedfxtp_1 | a_2051_413# | internal | 1.361 |
| sky130_fd_sc_hd__sedfxtp_1 | a_2135_413# | internal | 0.014 |
| sky130_fd_sc_hd__sedfxtp_1 | a_2177_47# | internal | 0.013 |
| sky130_fd_sc_hd__sedfxtp_1 | a_27_47# | internal | 4.096 |
| sky130_fd_sc_hd__sedfxtp_1 | a_299_47# | internal | 1.737 |
| sky130_fd_sc_hd__sedfxtp_1 | a_381_369# | internal | 0.016 |
| sky130_fd_sc_hd__sedfxtp_1 | a_381_47# | internal | 0.009 |
| sky130_fd_sc_hd__sedfxtp_1 | a_423_343# | internal | 1.021 |
| sky130_fd_sc_hd__sedfxtp_1 | a_729_369# | internal | 0.029 |
| sky130_fd_sc_hd__sedfxtp_1 | a_729_47# | internal | 0.020 |
| sky130_fd_sc_hd__sedfxtp_1 | a_791_264# | internal | 2.951 |
| sky130_fd_sc_hd__sedfxtp_1 | a_885_21# | internal | 1.325 |
| sky130_fd_sc_hd__sedfxtp_1 | a_915_47# | internal | 1.621 |

## Settling

Each run goes on for a tail after its timed edge (see `amber_gate/methods.py`, `tail`). The share below is the time from the end of the input ramp until the output lies within 10 % of its rail, taken as the delay less half the ramp plus 1.161 times the output slew, over the tail at that point, at the worst point of every written delay table of the corner.

| Corner | Worst share of the tail | Cell | Arc | Table | Slew (ns) | Load (pF) |
|---|---|---|---|---|---|---|
| tt | 0.861 | sky130_fd_sc_hd__buf_1 | A to X combinational | cell_rise | 0.01 | 0.130015 |
| ss | 0.602 | sky130_fd_sc_hd__buf_1 | A to X combinational | cell_rise | 0.01 | 0.130015 |
| ff | 0.898 | sky130_fd_sc_hd__buf_1 | A to X combinational | cell_rise | 0.01 | 0.130015 |

## Study: inv_1 on the older models

This study writes no Liberty and holds no figure of the library. It runs sky130_fd_sc_hd__inv_1 from A to Y on the kit's older models, `libs.tech/ngspice/sky130.lib.spice`, and on the combined models that the library is written with. Both use the library's testbench, session and delay measurement, with the same model sections, supplies and temperatures, and only the model path differs. The points are the four corners and the centre of the kit's tt index. The runs took 60 transients and 95 s of ngspice CPU with the model loads, in `build/runs/corners/`.

| Table | Slew (ns) | Load (pF) | Older models at tt (ns) | Combined models at tt (ns) | Kit at tt (ns) |
|---|---|---|---|---|---|
| cell_rise | 0.01 | 0.0005 | 0.01581 | 0.01706 | 0.02034 |
| cell_rise | 0.01 | 0.181284 | 1.21042 | 1.35074 | 1.03837 |
| cell_rise | 1.5 | 0.0005 | 0.24646 | 0.24481 | 0.18335 |
| cell_rise | 1.5 | 0.181284 | 1.92785 | 2.04778 | 1.69687 |
| cell_rise | 0.122474 | 0.00952062 | 0.13034 | 0.13695 | 0.12112 |
| cell_fall | 0.01 | 0.0005 | 0.00947 | 0.01020 | 0.01437 |
| cell_fall | 0.01 | 0.181284 | 0.52247 | 0.59171 | 0.61680 |
| cell_fall | 1.5 | 0.0005 | -0.08048 | -0.06286 | 0.03175 |
| cell_fall | 1.5 | 0.181284 | 1.07559 | 1.16294 | 1.20161 |
| cell_fall | 0.122474 | 0.00952062 | 0.07404 | 0.08041 | 0.08726 |

Each ratio below is the corner's delay over the tt delay at the same point. The last two columns give each model set's ratio over the kit's, less one. A negative delay is divided as it stands.

| Corner | Table | Slew (ns) | Load (pF) | Negative delay | Older models | Combined models | Kit | Older against the kit | Combined against the kit |
|---|---|---|---|---|---|---|---|---|---|
| ss | cell_rise | 0.01 | 0.0005 | no | 1.6056 | 1.3518 | 1.5165 | +5.88 % | -10.86 % |
| ss | cell_rise | 0.01 | 0.181284 | no | 1.6718 | 1.3779 | 1.5185 | +10.10 % | -9.25 % |
| ss | cell_rise | 1.5 | 0.0005 | no | 1.1211 | 1.1648 | 1.1578 | -3.17 % | +0.60 % |
| ss | cell_rise | 1.5 | 0.181284 | no | 1.4402 | 1.2741 | 1.3305 | +8.25 % | -4.24 % |
| ss | cell_rise | 0.122474 | 0.00952062 | no | 1.4059 | 1.2573 | 1.3153 | +6.89 % | -4.41 % |
| ss | cell_fall | 0.01 | 0.0005 | no | 1.6513 | 1.3855 | 1.7551 | -5.92 % | -21.06 % |
| ss | cell_fall | 0.01 | 0.181284 | no | 1.8424 | 1.5180 | 1.8623 | -1.07 % | -18.49 % |
| ss | cell_fall | 1.5 | 0.0005 | yes | -1.6688 | -0.7383 | 8.5300 | -119.56 % | -108.66 % |
| ss | cell_fall | 1.5 | 0.181284 | no | 1.5566 | 1.3255 | 1.5616 | -0.32 % | -15.12 % |
| ss | cell_fall | 0.122474 | 0.00952062 | no | 1.5838 | 1.3352 | 1.5440 | +2.58 % | -13.52 % |
| ff | cell_rise | 0.01 | 0.0005 | no | 0.7601 | 0.8760 | 0.7465 | +1.82 % | +17.35 % |
| ff | cell_rise | 0.01 | 0.181284 | no | 0.7292 | 0.9230 | 0.7546 | -3.38 % | +22.32 % |
| ff | cell_rise | 1.5 | 0.0005 | no | 1.1566 | 0.9324 | 1.1923 | -3.00 % | -21.80 % |
| ff | cell_rise | 1.5 | 0.181284 | no | 0.8057 | 0.9034 | 0.8180 | -1.50 % | +10.44 % |
| ff | cell_rise | 0.122474 | 0.00952062 | no | 0.8189 | 0.8963 | 0.8201 | -0.15 % | +9.30 % |
| ff | cell_fall | 0.01 | 0.0005 | no | 0.6723 | 0.7605 | 0.6884 | -2.33 % | +10.48 % |
| ff | cell_fall | 0.01 | 0.181284 | no | 0.7045 | 0.7090 | 0.6901 | +2.10 % | +2.74 % |
| ff | cell_fall | 1.5 | 0.0005 | yes | 2.7214 | 2.2521 | -3.8242 | -171.16 % | -158.89 % |
| ff | cell_fall | 1.5 | 0.181284 | no | 0.6565 | 0.7498 | 0.6598 | -0.50 % | +13.65 % |
| ff | cell_fall | 0.122474 | 0.00952062 | no | 0.6029 | 0.7202 | 0.6358 | -5.18 % | +13.27 % |

| Corner | Points | Points with a negative delay | Median older against the kit | Median combined against the kit |
|---|---|---|---|---|
| ss | 10 | 1 | +1.13 % | -12.19 % |
| ff | 10 | 1 | -1.92 % | +10.46 % |
