# Datasheet specification table

Written by `python3 -m skysizer.datasheet RUN_FOLDER --commit 34af0bc --run-command 'make signoff'` (skysizer/benches/datasheet.py) from spec/values.csv of the sign-off run made by `make signoff` at commit 34af0bc. The limits are read from signoff/sram6t.toml and the locked specification it includes. The worst figure is the least over the run's corners for a row with a minimum and the greatest for a row with a maximum, and the margin is its distance from the limit on the passing side. A row that the run does not give is marked so.

| row | limit | worst | unit | where | margin | status |
|---|---|---|---|---|---|---|
| hold_snm | at least 300 | 424.11 | mV | ff_125 | 124.11 | met |
| read_snm | at least 120 | 146.91 | mV | ff_125 | 26.91 | met |
| write_margin | at least 200 | 388.6 | mV | ss_m40 | 188.6 | met |
| read_snm_3sigma | at least 30 | 151.76 | mV | tt, 3sigma of 40 samples | 121.76 | met |
| standby_current | at most 100 | 10.891 | nA | tt | 89.109 | met |
| march_errors | at most 0 | 0 | reads | tt | 0 | met |
| bitcell_area | at most 10 | 7.8926 | um2 | the bounding box of sram6t_cell | 2.1074 | met |
| cell_hold_snm | at least 300 | 422.86 | mV | ff_125 | 122.86 | met |
| cell_read_snm | at least 120 | 139.9 | mV | ff_125 | 19.9 | met |
| cell_write_margin | at least 200 | 390.59 | mV | ss_m40 | 190.59 | met |
| cell_read_snm_3sigma | at least 30 | 141.88 | mV | tt, 3sigma of 40 samples | 111.88 | met |
| bitcell_area_stretch | at most 6 | 7.8926 | um2 | the bounding box of sram6t_cell | -1.8926 | missed (stretch) |
| retention_voltage | at most 600 |  | mV |  |  | not in the run (stretch) |
| iddt_coverage | at least 98.2 | 0 | % | tt | -98.2 | missed (stretch) |
| march_cells_set | at most 0 | 0 | cells | tt | 0 | met |
| march_end_state | at most 0 | 0 | cells | tt | 0 | met |
| march_split_at_sae | at least 97 | 275.12 | mV | ss_125 | 178.12 | met |
| address_errors | at most 0 | 0 | reads | tt | 0 | met |
| address_cells_set | at most 0 | 0 | cells | tt | 0 | met |
| tile_split_at_sae | at least 97 | 248.59 | mV | ss_125 | 151.59 | met |
| tile_precharge_time | at most 0.5 | 0.3357 | ns | ss_125 | 0.1643 | met |
| tile_word_line_off | at most 0.55 | 0.52758 | ns | ss_125 | 0.022422 | met |
| tile_standby_cells_set | at most 0 | 0 | cells | tt | 0 | met |
| precharge_time | at most 0.5 | 0.31697 | ns | ss_125 | 0.18303 | met |
| precharge_cells_set | at most 0 | 0 | cells | tt | 0 | met |
| write_pull_0 | at most 0.5 | 0.42599 | ns | ss_125 | 0.074012 | met |
| write_pull_1 | at most 0.5 | 0.41509 | ns | ss_125 | 0.084906 | met |
| write_flips_0 | at least 1.08 | 1.1944 | V | ss_125 | 0.1144 | met |
| write_flips_1 | at least 1.08 | 1.1945 | V | ss_125 | 0.11447 | met |
| write_cells_set | at most 0 | 0 | cells | tt | 0 | met |
| sense_resolve_time | at most 0.5 | 0.48241 | ns | ss_m40 split=0.03 | 0.017591 | met |
| sense_reads | at least 1 | 1 | pass | tt split=0.03 | 0 | met |
| sense_holds | at least 1 | 1 | pass | tt | 0 | met |
| word_line_rise | at most 0.2 | 0.14826 | ns | ss_125 | 0.051741 | met |
| word_line_low | at most 100 | 5.064 | mV | ff_125 | 94.936 | met |
| decoder_cells_set | at most 0 | 0 | cells | tt | 0 | met |
| decoder_function | at most 0 | 0 | lines | tt | 0 | met |
| decoder_function_cells_set | at most 0 | 0 | cells | tt | 0 | met |
