# Cell pitch variants

Made by `make variants` at commit 34af0bc. Each variant's sizes file names its rule on its first line. Every view of a variant is built under build/variants/NAME/ from its own sizes file and its own periphery sizes, and `signoff run build/variants/NAME/signoff.toml --only drc,lvs` judges every cell. The sign-off's other checks, the benches and the rows of the specification were not run on the variants.

| variant | pd_w / pg_w / pu_w, L (um) | pitch (nm) | row height (nm) | rule |
| --- | --- | --- | --- | --- |
| committed | 0.22 / 0.3 / 0.15, 0.13 | 2680 | 2375 | make size |
| wide | 0.3 / 0.2 / 0.15, 0.13 | 2730 | 2375 | the first sizes of the classic read and write constraints (cell ratio 1.5 on a 0.20 um access device), where make size starts |
| narrow | 0.3 / 0.3 / 0.3, 0.13 | 2620 | 2495 | the narrowest pitch of the drawing plan over the optimiser's width ranges at 0.13 um, least bounding box among those |

## drc and lvs

| cell | wide drc | wide lvs | narrow drc | narrow lvs |
| --- | --- | --- | --- | --- |
| sram6t_cell | pass | pass | pass | pass |
| sram6t_array2x2 | pass | pass | pass | pass |
| sram6t_precharge | pass | pass | pass | pass |
| sram6t_write_driver | pass | pass | pass | pass |
| sram6t_sense_amp | pass | pass | pass | pass |
| sram6t_row_decoder | pass | pass | pass | pass |
| sram6t_16x16 | pass | pass | pass | pass |

## Periphery sizes that follow the cell

Bit line loads come from the column load run of `make periphery-size` on each cell's own extraction at ss_m40. The word line load is the charge of 16 extracted cells on one word line under 10 uA at ss_m40 (the decoder's committed sizing takes 30 fF). Read current is the table current of the access device into the pull-down with the bit line at VDD. The required split is the pair's Pelgrom 3 sigma plus the sense margin, with a zero mean; it was not measured by the offset runs of `make periphery`. The time to the split is the restore load times the split over the smaller read current.

| figure | committed | wide | narrow |
| --- | --- | --- | --- |
| bit line load, restore (fF) | 12.60 | 11.62 | 12.86 |
| bit line load, write (fF) | 12.53 | 11.57 | 12.80 |
| word line load (fF) | 29.84 | 26.61 | 29.84 |
| read current at ss_m40 (uA) | 43.8 | 43.9 | 50.1 |
| read current at ss_125 (uA) | 39.1 | 39.1 | 45.1 |
| required split (mV) | 78.8 | 78.8 | 78.8 |
| time to the split (ps) | 25 | 23 | 23 |

Periphery sizes that differ from data/periphery.toml (widths in um):

| variant | cell | size | committed | variant |
| --- | --- | --- | --- | --- |
| wide | precharge | load_ff | 12.596 | 11.623 |
| wide | write_driver | load_ff | 12.533 | 11.566 |
| wide | sense_amp | logic_w | 0.42 | 0.44 |
| wide | sense_amp | precharge_w | 0.42 | 0.44 |
| wide | row_decoder | driver_p_w | 2.31 | 2.05 |
| wide | row_decoder | driver_n_w | 1.24 | 1.1 |
| wide | row_decoder | nand_p_w | 0.58 | 0.52 |
| wide | row_decoder | nand_n_w | 0.62 | 0.55 |
| wide | row_decoder | predecode_p_w | 1.89 | 1.49 |
| wide | row_decoder | predecode_n_w | 1.89 | 1.49 |
| narrow | precharge | load_ff | 12.596 | 12.862 |
| narrow | write_driver | driver_w | 0.36 | 0.45 |
| narrow | write_driver | load_ff | 12.533 | 12.8 |
| narrow | sense_amp | pmos_w | 0.49 | 0.47 |
| narrow | sense_amp | logic_w | 0.42 | 0.39 |
| narrow | sense_amp | precharge_w | 0.42 | 0.39 |
| narrow | row_decoder | driver_p_w | 2.31 | 2.3 |
| narrow | row_decoder | predecode_p_w | 1.89 | 1.88 |
| narrow | row_decoder | predecode_n_w | 1.89 | 1.88 |

## Result

Every variant lies at least 50 nm from the committed pitch and passes drc and lvs on every cell.
