# Crossings of the specification's ranges

Made by `python3 -m skysizer.crossings --report-only -j 4` (python3 -m skysizer.crossings) at commit 9a382ce. This file is written by that command, except the section Analysis of the misses, which is written by hand and kept. Its runs were made by `taskset -c 4,5 make crossings JOBS=2` at commit fb9e585, from 23:14 UTC on 2026-12-25 to 00:50 UTC, when it was stopped to take two more cores, by three decoder_timing runs at ss -40 C repeated at 94b7e3c after that bench took its unselected peak as printed, and by `taskset -c 0,1,4,5 make crossings JOBS=4` at 173be18, which ran the 14 March runs left from 00:50 to 01:14 UTC. No deck, netlist or crossing changed between those commits.

Every block's shortest bench ran through `signoff sim signoff/crossings.toml BENCH --corner CROSSING --samples 0 -j 1` on the extracted netlists, the tile's on the reduced R and C netlist, with the limits of signoff/sram6t.limits.toml and signoff/sram6t.toml. The crossings are corners of the configuration. VDD is the corner's vdd. VDD_CELL is the deck parameter vdd_cell, which follows vdd unless the corner sets it, and the package model is set by the March deck's parameters cbypass and lbond. A row that the specification sets at named corners only is shown and not judged, except a row that counts cells out of their set state. The mismatch rows are not run.

## Crossings

| crossing | process | temperature (C) | VDD (V) | VDD_CELL (V) | bypass (fF) | bond wire (nH) |
| --- | --- | --- | --- | --- | --- | --- |
| sf_m40 | sf | -40 | 1.2 | 1.2 | 500 | 1 |
| sf_125 | sf | 125 | 1.2 | 1.2 | 500 | 1 |
| fs_m40 | fs | -40 | 1.2 | 1.2 | 500 | 1 |
| fs_125 | fs | 125 | 1.2 | 1.2 | 500 | 1 |
| ss_m40_1v08 | ss | -40 | 1.08 | 1.08 | 500 | 1 |
| ff_125_1v08 | ff | 125 | 1.08 | 1.08 | 500 | 1 |
| ff_125_cell_1v08 | ff | 125 | 1.2 | 1.08 | 500 | 1 |
| fs_125_cell_1v08 | fs | 125 | 1.2 | 1.08 | 500 | 1 |
| ss_m40_cell_1v08 | ss | -40 | 1.2 | 1.08 | 500 | 1 |
| sf_m40_cell_1v08 | sf | -40 | 1.2 | 1.08 | 500 | 1 |
| ff_125_vdd_1v08 | ff | 125 | 1.08 | 1.2 | 500 | 1 |
| fs_125_vdd_1v08 | fs | 125 | 1.08 | 1.2 | 500 | 1 |
| ss_m40_vdd_1v08 | ss | -40 | 1.08 | 1.2 | 500 | 1 |
| sf_m40_vdd_1v08 | sf | -40 | 1.08 | 1.2 | 500 | 1 |
| ss_m40_c400_l0n8 | ss | -40 | 1.2 | 1.2 | 400 | 0.8 |
| ss_m40_c400_l1n2 | ss | -40 | 1.2 | 1.2 | 400 | 1.2 |
| ss_m40_c600_l0n8 | ss | -40 | 1.2 | 1.2 | 600 | 0.8 |
| ss_m40_c600_l1n2 | ss | -40 | 1.2 | 1.2 | 600 | 1.2 |
| ff_125_c400_l0n8 | ff | 125 | 1.2 | 1.2 | 400 | 0.8 |
| ff_125_c400_l1n2 | ff | 125 | 1.2 | 1.2 | 400 | 1.2 |
| ff_125_c600_l0n8 | ff | 125 | 1.2 | 1.2 | 600 | 0.8 |
| ff_125_c600_l1n2 | ff | 125 | 1.2 | 1.2 | 600 | 1.2 |

## Figures by block

### Bitcell (sram6t_cell)

| row | figure | limit | unit | judged |
| --- | --- | --- | --- | --- |
| cell_hold_snm | cell_butterfly.hold_snm_mv | at least 300 | mV | yes |
| cell_read_snm | cell_butterfly.read_snm_mv | at least 120 | mV | yes |
| cell_write_margin | cell_write.margin_mv | at least 200 | mV | yes |

| crossing | cell_hold_snm | cell_read_snm | cell_write_margin |
| --- | --- | --- | --- |
| sf_m40 | 500.2 | 249.1 | 353.6 |
| sf_125 | 456.8 | 196.6 | 420.6 |
| fs_m40 | 497.4 | 192.6 | 455.6 |
| fs_125 | 443.5 | 130.7 | 537.6 |
| ss_m40_1v08 | 491.2 | 221.3 | 324.6 |
| ff_125_1v08 | 390.2 | 142 | 425.7 |
| ff_125_cell_1v08 | 390.2 | 82.41 (missed, listed) | 582.6 |
| fs_125_cell_1v08 | 408.5 | 70.4 (missed, listed) | 619.6 |
| ss_m40_cell_1v08 | 491.2 | 161.4 | 474.6 |
| sf_m40_cell_1v08 | 459.3 | 179.6 | 428.6 |
| ff_125_vdd_1v08 | 422.9 | 198.1 | 359.7 |
| fs_125_vdd_1v08 | 443.5 | 190.2 | 394.6 |
| ss_m40_vdd_1v08 | 534.4 | 295.2 | 248.6 |
| sf_m40_vdd_1v08 | 500.2 | 308.8 | 215.6 |

### Precharge (sram6t_precharge)

| row | figure | limit | unit | judged |
| --- | --- | --- | --- | --- |
| precharge_time | column_precharge.precharge_ns | at most 0.5 | ns | yes |
| precharge_cells_set | column_precharge.unset_cells | at most 0 | cells | yes |

| crossing | precharge_time | precharge_cells_set |
| --- | --- | --- |
| sf_m40 | 0.2023 | 0 |
| sf_125 | 0.2294 | 0 |
| fs_m40 | 0.2484 | 0 |
| fs_125 | 0.2827 | 0 |
| ss_m40_1v08 | 0.3582 | 0 |
| ff_125_1v08 | 0.2316 | 0 |
| ff_125_cell_1v08 | 0.2002 | 0 |
| fs_125_cell_1v08 | 0.2827 | 0 |
| ss_m40_cell_1v08 | 0.278 | 0 |
| sf_m40_cell_1v08 | 0.2023 | 0 |
| ff_125_vdd_1v08 | 0.2316 | 0 |
| fs_125_vdd_1v08 | 0.338 | 0 |
| ss_m40_vdd_1v08 | 0.3582 | 0 |
| sf_m40_vdd_1v08 | 0.2466 | 0 |

### Write driver (sram6t_write_driver)

| row | figure | limit | unit | judged |
| --- | --- | --- | --- | --- |
| write_pull_0 | column_write.write0_pull_ns | at most 0.5 | ns | yes |
| write_pull_1 | column_write.write1_pull_ns | at most 0.5 | ns | yes |
| write_flips_0 | column_write.written0_v | at least 1.08 | V | yes |
| write_flips_1 | column_write.written1_v | at least 1.08 | V | yes |
| write_cells_set | column_write.unset_cells | at most 0 | cells | yes |

| crossing | write_pull_0 | write_pull_1 | write_flips_0 | write_flips_1 | write_cells_set |
| --- | --- | --- | --- | --- | --- |
| sf_m40 | 0.3845 | 0.3706 | 1.198 | 1.198 | 0 |
| sf_125 | 0.4272 | 0.4126 | 1.196 | 1.196 | 0 |
| fs_m40 | 0.2827 | 0.2751 | 1.197 | 1.197 | 0 |
| fs_125 | 0.3248 | 0.3157 | 1.195 | 1.195 | 0 |
| ss_m40_1v08 | 0.5087 (missed, listed) | 0.4971 | 1.077 (missed, listed) | 1.077 (missed, listed) | 0 |
| ff_125_1v08 | 0.3974 | 0.3834 | 1.076 (missed, listed) | 1.076 (missed, listed) | 0 |
| ff_125_cell_1v08 | 0.2791 | 0.2727 | 1.076 (missed, listed) | 1.076 (missed, listed) | 0 |
| fs_125_cell_1v08 | 0.2926 | 0.2865 | 1.075 (missed, listed) | 1.075 (missed, listed) | 0 |
| ss_m40_cell_1v08 | 0.3358 | 0.3296 | 1.078 (missed, listed) | 1.079 (missed, listed) | 0 |
| sf_m40_cell_1v08 | 0.3188 | 0.3129 | 1.078 (missed, listed) | 1.078 (missed, listed) | 0 |
| ff_125_vdd_1v08 | none (no figure, listed) | none (no figure, listed) | none (no figure, listed) | none (no figure, listed) | none (no figure, listed) |
| fs_125_vdd_1v08 | 0.5118 (missed, listed) | 0.4857 | 1.194 | 1.194 | 0 |
| ss_m40_vdd_1v08 | none (no figure, listed) | none (no figure, listed) | none (no figure, listed) | none (no figure, listed) | none (no figure, listed) |
| sf_m40_vdd_1v08 | none (no figure, listed) | none (no figure, listed) | none (no figure, listed) | none (no figure, listed) | none (no figure, listed) |

### Sense amplifier (sram6t_sense_amp)

| row | figure | limit | unit | judged |
| --- | --- | --- | --- | --- |
| sense_resolve_time | sense_resolve.resolve_ns | at most 0.5 | ns | yes |
| sense_reads | sense_resolve.read_ok | at least 1 | pass | yes |
| sense_holds | sense_hold.hold_ok | at least 1 | pass | yes |

| crossing | sense_resolve_time | sense_reads | sense_holds |
| --- | --- | --- | --- |
| sf_m40 | 0.3559 | 1 | 1 |
| sf_125 | 0.3519 | 1 | 1 |
| fs_m40 | 0.3533 | 1 | 1 |
| fs_125 | 0.3561 | 1 | 1 |
| ss_m40_1v08 | none (no figure, listed) | none (no figure, listed) | 1 |
| ff_125_1v08 | 0.3353 | 1 | 1 |
| ff_125_cell_1v08 | 0.2718 | 1 | 1 |
| fs_125_cell_1v08 | 0.3569 | 1 | 1 |
| ss_m40_cell_1v08 | 0.5027 (missed, listed) | 1 | 1 |
| sf_m40_cell_1v08 | 0.3587 | 1 | 1 |
| ff_125_vdd_1v08 | 0.3347 | 1 | 1 |
| fs_125_vdd_1v08 | 0.5227 (missed, listed) | 1 | 1 |
| ss_m40_vdd_1v08 | none (no figure, listed) | none (no figure, listed) | 1 |
| sf_m40_vdd_1v08 | 0.5025 (missed, listed) | 1 | 1 |

### Row decoder (sram6t_row_decoder)

| row | figure | limit | unit | judged |
| --- | --- | --- | --- | --- |
| word_line_rise | decoder_timing.wl_rise_ns | at most 0.2 | ns | yes |
| word_line_low | decoder_timing.unselected_peak_mv | at most 100 | mV | yes |
| decoder_cells_set | decoder_timing.unset_cells | at most 0 | cells | yes |

| crossing | word_line_rise | word_line_low | decoder_cells_set |
| --- | --- | --- | --- |
| sf_m40 | 0.1275 | 3.846 | 0 |
| sf_125 | 0.1462 | 4.415 | 0 |
| fs_m40 | 0.1503 | 3.177 | 0 |
| fs_125 | 0.1729 | 3.686 | 0 |
| ss_m40_1v08 | 0.2089 (missed, listed) | 2.747 | 0 |
| ff_125_1v08 | 0.1503 | 4.127 | 0 |
| ff_125_cell_1v08 | 0.1295 | 4.702 | 0 |
| fs_125_cell_1v08 | 0.1723 | 3.69 | 0 |
| ss_m40_cell_1v08 | 0.164 | 3.119 | 0 |
| sf_m40_cell_1v08 | 0.1271 | 3.847 | 0 |
| ff_125_vdd_1v08 | 0.1507 | 4.123 | 0 |
| fs_125_vdd_1v08 | 0.2049 (missed, listed) | 3.193 | 0 |
| ss_m40_vdd_1v08 | 0.2095 (missed, listed) | 2.749 | 0 |
| sf_m40_vdd_1v08 | 0.1561 | 3.461 | 0 |

### Tile (sram6t_16x16)

| row | figure | limit | unit | judged |
| --- | --- | --- | --- | --- |
| march_cells_set | march.unset_cells | at most 0 | cells | yes |
| march_end_state | march.end_mismatch_cells | at most 0 | cells | yes |
| march_split_at_sae | march.split_min_mv | at least 97 | mV | yes |
| tile_standby_cells_set | standby.unset_cells | at most 0 | cells | yes |
| hold_snm | butterfly.hold_snm_mv | at least 300 | mV | yes |
| read_snm | butterfly.read_snm_mv | at least 120 | mV | yes |
| write_margin | write.margin_mv | at least 200 | mV | yes |
| standby_current | standby.total_na | at most 100 | nA | no |
| march_errors | march.read_errors | at most 0 | reads | yes |

| crossing | march_cells_set | march_end_state | march_split_at_sae | tile_standby_cells_set | hold_snm | read_snm | write_margin | standby_current | march_errors |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sf_m40 | 0 | 0 | 434.9 | 0 | 501.1 | 255.1 | none (no figure, listed) | 1.898 (not judged) | 0 |
| sf_125 | 0 | 0 | 372.2 | 0 | 457.6 | 203.9 | 417.5 | 650.4 (not judged) | 0 |
| fs_m40 | 0 | 0 | 488.8 | 0 | 498.2 | 202.7 | none (no figure, listed) | 2.718 (not judged) | 0 |
| fs_125 | 0 | 0 | 412 | 0 | 444.2 | 143.8 | 533.1 | 606.4 (not judged) | 0 |
| ss_m40_1v08 | 0 | 0 | -280.8 (missed, listed) | 0 | 487.2 | 220.3 | none (no figure, listed) | 0.2816 (not judged) | 10 (missed, listed) |
| ff_125_1v08 | 0 | 0 | 393.1 | 0 | 391.1 | 150.5 | 426.1 | 2553 (not judged) | 0 |
| ff_125_cell_1v08 | 0 | 0 | 616 | 0 | 391.1 | 92.53 (missed, listed) | 578.1 | 2669 (not judged) | 0 |
| fs_125_cell_1v08 | 0 | 0 | 378 | 0 | 408.7 | 81.69 (missed, listed) | 617.5 | 593.7 (not judged) | 0 |
| ss_m40_cell_1v08 | 0 | 0 | 136.5 | 0 | 487.2 | 161.2 | 473.1 | 0.4203 (not judged) | 0 |
| sf_m40_cell_1v08 | 0 | 0 | 361.3 | 0 | 459.4 | 183.7 | none (no figure, listed) | 1.706 (not judged) | 0 |
| ff_125_vdd_1v08 | 0 | 0 | 423.4 | 0 | 424.1 | 207.7 | 357.8 | 2629 (not judged) | 0 |
| fs_125_vdd_1v08 | 0 | 0 | 140.1 | 0 | 444.2 | 201.4 | 393.8 | 579.2 (not judged) | 0 |
| ss_m40_vdd_1v08 | 0 | 0 | -293.5 (missed, listed) | 0 | 534 | 298.9 | 245.2 | 0.3658 (not judged) | 10 (missed, listed) |
| sf_m40_vdd_1v08 | 0 | 0 | 100.3 | 0 | 501.1 | 313.5 | none (no figure, listed) | 1.447 (not judged) | 0 |
| ss_m40_c400_l0n8 | 0 | 0 | 152.3 |  |  |  |  |  | 0 |
| ss_m40_c400_l1n2 | 0 | 0 | 153.1 |  |  |  |  |  | 0 |
| ss_m40_c600_l0n8 | 0 | 0 | 153 |  |  |  |  |  | 0 |
| ss_m40_c600_l1n2 | 0 | 0 | 153.6 |  |  |  |  |  | 0 |
| ff_125_c400_l0n8 | 0 | 0 | 671.7 |  |  |  |  |  | 0 |
| ff_125_c400_l1n2 | 0 | 0 | 671.2 |  |  |  |  |  | 0 |
| ff_125_c600_l0n8 | 0 | 0 | 669.8 |  |  |  |  |  | 0 |
| ff_125_c600_l1n2 | 0 | 0 | 669 |  |  |  |  |  | 0 |

## Package

The short March at each package crossing against the run at the specification corner of the same process, temperature and supply with the nominal package (0.1 ohm, 1 nH and 500 fF), from the same job. Pin-current peaks are the largest magnitude through the VDD_CELL pin over each operation, taken from the sign-off deck's waveform at its 50 ps maximum step, so they lie up to 7 % off those at 5 ps (tile note, section Package and time step). A move is the largest change of one operation's peak against the reference run.

| crossing | reference | read errors | w0 pin peak (uA) | r0 pin peak (uA) | w1 pin peak (uA) | r1 pin peak (uA) | largest pin-peak move | operation | largest bond-wire peak move | operation |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_m40_c400_l0n8 | ss_m40 | 0 | 389.7 | 327.8 | 384.9 | 326.9 | +13.26 % | r0, element 2, row 15 | -15.39 % | w1, element 3, row 15 |
| ss_m40_c400_l1n2 | ss_m40 | 0 | 413.9 | 298.8 | 410.8 | 303.3 | +9.44 % | r0, element 2, row 15 | -7.35 % | w1, element 2, row 15 |
| ss_m40_c600_l0n8 | ss_m40 | 0 | 396.6 | 282.9 | 400.0 | 283.5 | -9.48 % | w1, element 4, row 0 | -14.64 % | w0, element 4, row 0 |
| ss_m40_c600_l1n2 | ss_m40 | 0 | 425.5 | 268.1 | 422.7 | 268.5 | -11.21 % | r1, element 4, row 15 | +15.58 % | w1, element 3, row 0 |
| ff_125_c400_l0n8 | ff_125 | 0 | 584.2 | 346.5 | 590.3 | 348.5 | +23.34 % | r1, element 2, row 15 | +23.26 % | r1, element 2, row 15 |
| ff_125_c400_l1n2 | ff_125 | 0 | 603.1 | 311.5 | 584.6 | 314.4 | +9.83 % | r1, element 4, row 15 | +10.89 % | r1, element 4, row 15 |
| ff_125_c600_l0n8 | ff_125 | 0 | 605.7 | 299.1 | 612.2 | 301.4 | +6.57 % | r1, element 2, row 15 | +23.77 % | r1, element 2, row 15 |
| ff_125_c600_l1n2 | ff_125 | 0 | 585.0 | 271.9 | 588.1 | 275.8 | -14.60 % | r0, element 2, row 15 | -12.45 % | r1, element 4, row 15 |

## Split supply against the table model

The read SNM of the bitcell's schematic in ngspice (`signoff sim signoff/crossings.toml cell_butterfly --schematic`) at each split-supply crossing, against the table model (skysizer.sizing.cellmodel) with VDD_CELL on the cell and VDD on the word line and the bit lines, and against the same model with the two supplies exchanged. The model must lie within the agreement check's 5 mV of ngspice, and the exchanged model must not, so a swapped supply in either the decks or the model fails the target.

| crossing | VDD (V) | VDD_CELL (V) | ngspice, schematic (mV) | model (mV) | gap (mV) | model, supplies exchanged (mV) | result |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ff_125_cell_1v08 | 1.2 | 1.08 | 82.41 | 81.9 | -0.5 | 197.7 | agrees, exchange caught |
| fs_125_cell_1v08 | 1.2 | 1.08 | 70.4 | 70.0 | -0.4 | 189.9 | agrees, exchange caught |
| ss_m40_cell_1v08 | 1.2 | 1.08 | 161.4 | 161.5 | +0.1 | 295.5 | agrees, exchange caught |
| sf_m40_cell_1v08 | 1.2 | 1.08 | 179.6 | 179.5 | -0.1 | 309.1 | agrees, exchange caught |
| ff_125_vdd_1v08 | 1.08 | 1.2 | 198.1 | 197.7 | -0.4 | 81.9 | agrees, exchange caught |
| fs_125_vdd_1v08 | 1.08 | 1.2 | 190.2 | 189.9 | -0.3 | 70.0 | agrees, exchange caught |
| ss_m40_vdd_1v08 | 1.08 | 1.2 | 295.2 | 295.5 | +0.2 | 161.5 | agrees, exchange caught |
| sf_m40_vdd_1v08 | 1.08 | 1.2 | 308.8 | 309.1 | +0.3 | 179.5 | agrees, exchange caught |

## Misses

| row | crossing | figure | limit | unit | listed in signoff/crossings.misses |
| --- | --- | --- | --- | --- | --- |
| write_margin | sf_m40 | none | at least 200 | mV | yes |
| write_margin | fs_m40 | none | at least 200 | mV | yes |
| write_pull_0 | ss_m40_1v08 | 0.5087 | at most 0.5 | ns | yes |
| write_flips_0 | ss_m40_1v08 | 1.077 | at least 1.08 | V | yes |
| write_flips_1 | ss_m40_1v08 | 1.077 | at least 1.08 | V | yes |
| sense_resolve_time | ss_m40_1v08 | none | at most 0.5 | ns | yes |
| sense_reads | ss_m40_1v08 | none | at least 1 | pass | yes |
| word_line_rise | ss_m40_1v08 | 0.2089 | at most 0.2 | ns | yes |
| write_margin | ss_m40_1v08 | none | at least 200 | mV | yes |
| march_split_at_sae | ss_m40_1v08 | -280.8 | at least 97 | mV | yes |
| march_errors | ss_m40_1v08 | 10 | at most 0 | reads | yes |
| write_flips_0 | ff_125_1v08 | 1.076 | at least 1.08 | V | yes |
| write_flips_1 | ff_125_1v08 | 1.076 | at least 1.08 | V | yes |
| cell_read_snm | ff_125_cell_1v08 | 82.41 | at least 120 | mV | yes |
| write_flips_0 | ff_125_cell_1v08 | 1.076 | at least 1.08 | V | yes |
| write_flips_1 | ff_125_cell_1v08 | 1.076 | at least 1.08 | V | yes |
| read_snm | ff_125_cell_1v08 | 92.53 | at least 120 | mV | yes |
| cell_read_snm | fs_125_cell_1v08 | 70.4 | at least 120 | mV | yes |
| write_flips_0 | fs_125_cell_1v08 | 1.075 | at least 1.08 | V | yes |
| write_flips_1 | fs_125_cell_1v08 | 1.075 | at least 1.08 | V | yes |
| read_snm | fs_125_cell_1v08 | 81.69 | at least 120 | mV | yes |
| write_flips_0 | ss_m40_cell_1v08 | 1.078 | at least 1.08 | V | yes |
| write_flips_1 | ss_m40_cell_1v08 | 1.079 | at least 1.08 | V | yes |
| sense_resolve_time | ss_m40_cell_1v08 | 0.5027 | at most 0.5 | ns | yes |
| write_flips_0 | sf_m40_cell_1v08 | 1.078 | at least 1.08 | V | yes |
| write_flips_1 | sf_m40_cell_1v08 | 1.078 | at least 1.08 | V | yes |
| write_margin | sf_m40_cell_1v08 | none | at least 200 | mV | yes |
| write_pull_0 | ff_125_vdd_1v08 | none | at most 0.5 | ns | yes |
| write_pull_1 | ff_125_vdd_1v08 | none | at most 0.5 | ns | yes |
| write_flips_0 | ff_125_vdd_1v08 | none | at least 1.08 | V | yes |
| write_flips_1 | ff_125_vdd_1v08 | none | at least 1.08 | V | yes |
| write_cells_set | ff_125_vdd_1v08 | none | at most 0 | cells | yes |
| write_pull_0 | fs_125_vdd_1v08 | 0.5118 | at most 0.5 | ns | yes |
| sense_resolve_time | fs_125_vdd_1v08 | 0.5227 | at most 0.5 | ns | yes |
| word_line_rise | fs_125_vdd_1v08 | 0.2049 | at most 0.2 | ns | yes |
| write_pull_0 | ss_m40_vdd_1v08 | none | at most 0.5 | ns | yes |
| write_pull_1 | ss_m40_vdd_1v08 | none | at most 0.5 | ns | yes |
| write_flips_0 | ss_m40_vdd_1v08 | none | at least 1.08 | V | yes |
| write_flips_1 | ss_m40_vdd_1v08 | none | at least 1.08 | V | yes |
| write_cells_set | ss_m40_vdd_1v08 | none | at most 0 | cells | yes |
| sense_resolve_time | ss_m40_vdd_1v08 | none | at most 0.5 | ns | yes |
| sense_reads | ss_m40_vdd_1v08 | none | at least 1 | pass | yes |
| word_line_rise | ss_m40_vdd_1v08 | 0.2095 | at most 0.2 | ns | yes |
| march_split_at_sae | ss_m40_vdd_1v08 | -293.5 | at least 97 | mV | yes |
| march_errors | ss_m40_vdd_1v08 | 10 | at most 0 | reads | yes |
| write_pull_0 | sf_m40_vdd_1v08 | none | at most 0.5 | ns | yes |
| write_pull_1 | sf_m40_vdd_1v08 | none | at most 0.5 | ns | yes |
| write_flips_0 | sf_m40_vdd_1v08 | none | at least 1.08 | V | yes |
| write_flips_1 | sf_m40_vdd_1v08 | none | at least 1.08 | V | yes |
| write_cells_set | sf_m40_vdd_1v08 | none | at most 0 | cells | yes |
| sense_resolve_time | sf_m40_vdd_1v08 | 0.5025 | at most 0.5 | ns | yes |
| write_margin | sf_m40_vdd_1v08 | none | at least 200 | mV | yes |

## Runs

172 of 172 runs have a record, 4.09 CPU hours in all, the last of them in a pool of 4 workers. CPU time is that of the signoff sim process and its children, which includes the extraction of the cells that each run needs.

| bench | runs | CPU s a run, least | CPU s a run, greatest |
| --- | --- | --- | --- |
| cell_butterfly | 14 | 2 | 2 |
| cell_write | 14 | 1 | 1 |
| column_precharge | 14 | 6 | 8 |
| column_write | 14 | 9 | 13 |
| sense_resolve | 14 | 4 | 6 |
| sense_hold | 14 | 6 | 7 |
| decoder_timing | 14 | 76 | 96 |
| standby | 14 | 51 | 127 |
| butterfly | 14 | 172 | 243 |
| write | 14 | 34 | 81 |
| march | 24 | 285 | 362 |
| cell_butterfly (schematic) | 8 | 1 | 2 |

signoff sim exited non-zero for: write at sf_m40, standby at sf_125, write at fs_m40, standby at fs_125, column_write at ss_m40_1v08, sense_resolve at ss_m40_1v08, decoder_timing at ss_m40_1v08, write at ss_m40_1v08, march at ss_m40_1v08, column_write at ff_125_1v08, standby at ff_125_1v08, cell_butterfly at ff_125_cell_1v08, column_write at ff_125_cell_1v08, standby at ff_125_cell_1v08, butterfly at ff_125_cell_1v08, cell_butterfly at fs_125_cell_1v08, column_write at fs_125_cell_1v08, standby at fs_125_cell_1v08, butterfly at fs_125_cell_1v08, column_write at ss_m40_cell_1v08, sense_resolve at ss_m40_cell_1v08, column_write at sf_m40_cell_1v08, write at sf_m40_cell_1v08, column_write at ff_125_vdd_1v08, standby at ff_125_vdd_1v08, column_write at fs_125_vdd_1v08, sense_resolve at fs_125_vdd_1v08, decoder_timing at fs_125_vdd_1v08, standby at fs_125_vdd_1v08, column_write at ss_m40_vdd_1v08, sense_resolve at ss_m40_vdd_1v08, decoder_timing at ss_m40_vdd_1v08, march at ss_m40_vdd_1v08, column_write at sf_m40_vdd_1v08, sense_resolve at sf_m40_vdd_1v08, write at sf_m40_vdd_1v08, cell_butterfly at ff_125_cell_1v08, cell_butterfly at fs_125_cell_1v08.

## Analysis of the misses

No block was re-sized or redrawn for these cases. Each miss below is listed in signoff/crossings.misses as a line skysizer:crossings:miss:ROW:CROSSING, and the sizes that a mend would take are estimates for a decision, not runs of the sign-off.

### Read SNM with VDD_CELL below VDD

With VDD_CELL at 1.08 V under a 1.2 V word line and bit lines, the bitcell reads 82.41 mV at ff 125 C and 70.40 mV at fs 125 C (row cell_read_snm, at least 120 mV). The tile's inner cell reads 92.53 and 81.69 mV there, about 10 mV above the cell alone, as at the specification's corners. At sf -40 C and ss -40 C the cell holds 179.62 and 161.44 mV. The binding case is read SNM at fs 125 C, where the access device, wider than the pull-down (PG 0.30 against PD 0.22 um), lifts the '0' node against a pull-down whose gate sees only VDD_CELL.

The table model, which agrees with ngspice within 0.5 mV at these crossings (section Split supply against the table model), was searched on a grid of one gate length for all six devices (0.13 or 0.18 um, as the drawing takes one length), PD of 0.30, 0.40, 0.50 and 0.60 um and PG of 0.15, 0.20, 0.25 and 0.30 um, with PU at 0.15 um. Read SNM at the VDD_CELL-low crossings pulls the pull-down up, while the write margin with VDD at 1.08 V and VDD_CELL at 1.2 V (215.63 mV now at sf -40 C, at least 200 mV) pulls the other way. The best point, L 0.18 um, PD 0.60 um and PG 0.20 um, gives 125.8 mV of read SNM and 207.0 mV of write margin at those crossings, both inside the optimiser's 10 mV guard band, and no point of the grid clears both guard bands. PD 0.60 um is the widest width of the device tables. The cell would grow from 7.89 to 9.46 um2 by its bounding box, and its plan from 2.68 by 2.375 um to 2.93 by 2.66 um, so the column and row pitches, every pitch-matched periphery cell and the tile change. A mend therefore means `make size` with the split-supply crossings held as constraints beside the corners, most likely with wider tables, followed by `make periphery-size`, the build and a full sign-off. Until then the case stays as the pending row skysizer:crossings:study:split_supply with 70.40 mV as its best figure.

### Written level at a 1.08 V cell supply

The rows write_flips_0 and write_flips_1 ask for at least 1.08 V between the written cell's nodes, which the row describes as 0.9 VDD at the nominal 1.2 V. At every crossing with VDD_CELL at 1.08 V the cell writes and settles to 1.0748 to 1.0786 V, 99.5 to 99.9 % of its own supply, so the figure cannot reach the limit at any size. The write itself works. No mend of a block applies. The row is a limit, so it stays as written, and the twelve cases are listed.

### Write with VDD below VDD_CELL

With VDD at 1.08 V and VDD_CELL at 1.2 V the column write fails at ff 125 C, sf -40 C and ss -40 C: the bench gives no figure for any row of column_write there, because BL never falls to 10 % of VDD and the selected cell never flips. A probe of those runs puts BL at 0.25, 0.19 and 0.18 V at 2 ns, with Q of the selected cell sagging to 0.82, 1.00 and 0.94 V and QB still at 0 V. The driver's stack, with its gates at 1.08 V, balances the cell's access device (gate at 1.08 V) and pull-up (source at 1.2 V, gate at 0 V). At fs 125 C the same split writes, in 0.5118 ns. The bitcell's write margin on the DC bench, with BL swept by an ideal source, stays above its row at these crossings (215.63 mV at sf -40 C), so the cell can be written once BL goes low enough. The driver was sized with the cell's pull-up at the same supply as its own gates. A mend is a stronger write path, wider stack devices sized against a pull-up at VDD_CELL 1.2 V with the gates at 1.08 V, or a write assist, both changes of the drawn write driver within the 2.68 um column. The March on the tile, however, writes and reads every word at ff 125 C and sf -40 C with this split (no read error, no cell off its word at the end), and at ss -40 C its only errors are the sense amplifier's below. The two differ in the order of the edges. The column bench raises the word line with WE, so the cell fights BL from VDD down and the pair settles in the state above, while in the tile the decoder raises the word line after WE, by its own delay, when BL is already low. The column bench at ff 125 C with its word line moved 0.3 ns after WE (a copy of the run's deck, not a sign-off run) writes the cell in 0.47 ns and leaves 1.1999 V across it. The write with VDD below VDD_CELL therefore works only while WE leads the word line, a timing condition that no row holds yet. The column bench keeps the harsher order, because moving its word line would weaken the sign-off's write rows, so the cases stay listed.

### Write driver pull at the slow end of the supply

At ss -40 C with VDD at 1.08 V the driver pulls BL to 10 % of VDD in 0.5087 ns, and at fs 125 C with VDD at 1.08 V and VDD_CELL at 1.2 V in 0.5118 ns (row write_pull_0, at most 0.5 ns), while the selected cell's pull-up fights the pull. write_pull_1 stays within the limit at 0.4971 ns. The stack devices (0.36 um) were sized at 1.2 V. The pull scales about inversely with the stack current, so about 0.40 um stacks would give some 10 % of margin at both crossings. The column pitch is set by the bitcell, so the driver keeps its 2.68 um width. Whether the wider stack still fits the driver's present height is to be seen from a build after `make periphery-size` with the target held at 1.08 V.

### Word line rise at 1.08 V

The far-end rise of WL5 takes 0.2089 ns at ss -40 C and 1.08 V, 0.2095 ns with VDD_CELL at 1.2 V, and 0.2049 ns at fs 125 C with VDD at 1.08 V (row word_line_rise, at most 0.2 ns). The word line driver's PMOS (1.74 um) was sized at 0.7 of the rise target at 1.2 V. About 1.95 um would restore 5 % of margin at 1.08 V. The decoder's slices are drawn at the bitcell's row pitch, so a wider driver would widen the decoder and leave the pitch, which a build would confirm.

### Sense amplifier at 1.08 V

At ss -40 C with VDD at 1.08 V (with VDD_CELL at 1.08 V and at 1.2 V) the sense amplifier stops working: the read of 1 resolves in 0.75 ns and the read of 0 does not resolve before SAE's window ends, so Q stays high and the bench gives no figure for sense_resolve_time and sense_reads. A probe of that run shows S and SB falling together to 0.53 to 0.64 V and parting at only about 0.2 V in 0.9 ns. At that common level both the latch pair and its PMOS loads sit near their thresholds. The tables put the constant-current thresholds at ss -40 C at 0.503 V (NMOS) and 0.530 V (PMOS), 1.03 V together, against a 1.08 V supply, and the pair's source rides on the tail. Widths do not move a threshold, so re-sizing the latch gains little. A mend is a latch whose regeneration does not need VTn plus VTp below the supply, such as one with precharged internal nodes and an NMOS-only regenerating pair, which changes the drawn sense amplifier within the 2.68 um column.

In the other cases the sense amplifier works but resolves past 0.5 ns: 0.5227 ns at fs 125 C with VDD at 1.08 V, 0.5025 ns at sf -40 C with VDD at 1.08 V and 0.5027 ns at ss -40 C with VDD_CELL at 1.08 V, where the weaker cells give a smaller split at SAE. At 1.2 V the slowest corner, ss 125 C, already takes 0.4915 ns. These cases would follow from the same latch change, or from a larger split at SAE, which is a timing change of the March and the tile.

The short March shows the stall in use. At ss -40 C with VDD at 1.08 V, with VDD_CELL at 1.08 V and at 1.2 V, 10 of its 12 reads are wrong, because the output word stays at 1101010101010101 from the first read of 0 on, and the smallest split at SAE comes out at -280.8 and -293.5 mV (row march_split_at_sae, at least 97 mV). Every cell still holds its word at the end, so the writes work there. At every other crossing the March reads every word right, with the smallest split at 100.3 mV (sf -40 C, VDD at 1.08 V) or more. The March deck takes SAE's crossing and the Q word at 0.6 V whatever the supply (design review, finding X9), so at 1.08 V its split is taken a little late.

### Tile write deck at the cold crossings

The tile's write deck stops on a time step too small at 1.6 us, while the state holders let go, at sf -40 C at 1.2 V and with either supply at 1.08 V, and at 762 us and 858 us at fs -40 C and at ss -40 C with 1.08 V, each time at the decoder node xdec_row4_n, as in finding T6 of the design review. The run gives no write margin there. Three attempts on the sf -40 C deck stopped at the same point: the Gear method, 100 iterations a time point (itl4) and a 10 Mohm shunt at every node in place of 100 Mohm. The bitcell's own write bench holds at those crossings (353.62 mV at sf -40 C, 455.61 mV at fs -40 C, 324.58 mV at ss -40 C and 1.08 V), and wherever both ran the tile's margin lies within 5 mV of the bitcell's, so the cell is expected to write in the tile. The cases are listed until the deck runs clean.
