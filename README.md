# skysizer

skysizer sizes a low-power 6T SRAM bitcell for the IHP SG13G2 process at 1.2 V, using the thin-oxide devices sg13_lv_nmos and sg13_lv_pmos, and builds the blocks around it from one typed model: SPICE netlists, layouts drawn with klayout.db under the ordinary logic rules, and LEF. Each block is judged by the sign-off command against the specification in signoff/sram6t.limits.toml.

## Use

| command | what it does |
| --- | --- |
| `make` | builds every netlist, layout and LEF under build/ and runs the sign-off |
| `make test` | sets up a Python environment in build/venv, runs the unit tests, then the same build and sign-off, and then `make rules` |

Both commands do their own set-up on a fresh machine of the project's kind. Further targets are `make build`, `make signoff`, `make rules`, which measures LU.b and the wide-metal spacing rules on every built layout with the own scripts in rules/ (see the rules note), and `make views`, which copies freshly built LEF and the tile's netlist, xschem symbol and Verilog model into views/ after a change that moves them. `make verilog-check` runs the committed Verilog model of the tile in Icarus Verilog on the vectors of the March and the address pattern and compares its reads with those of the transistor-level runs (see the tile note). `make build` writes every netlist, layout and LEF, the tile's symbol and Verilog model, extracts every cell with `signoff extract`, and reduces the tile's R and C extraction to the netlist that the tile's benches run on (build/reduced/sram6t_16x16.spice, see the tile note).

A clean clone at 6771704 ran `CI=true bash .ci/run` green (SIGNOFF PASS, the lock not compared from a clone outside the shared folder) in 43.6 min on all 8 cores, and in 100.3 min (6016 s) under `taskset -c 0,1`, with the other six cores busy with other runs. Of the two-core run, the unit tests took 5.4 min, the spec check 65.2 min and the faults check 29.3 min. The two-core time is over the 100 min that the reduced-netlist issue allows, and the iddt bench, the address pattern and their faults, added since, are not in either figure. A clean clone at 9059df8, with those and the crossings' decks, ran 49.8 min (2986 s) on all 8 cores, with the spec check at 19.7 min (the iddt bench 408 s on 6 workers) and the faults check at 24.5 min, and ended SIGNOFF FAIL because one fault patch no longer applied (design review, finding X10); its two-core time was not measured.

The long runs have targets of their own. Their outputs are committed, so neither `make` nor `make test` reruns them.

| command | what it does | time on 8 cores |
| --- | --- | --- |
| `make tables` | sweeps both devices in ngspice at nine corners and writes the current and mismatch tables in data/tables | about 1.5 min |
| `make size` | searches the cell sizes on the tables and writes data/sizes.toml, which the generator reads | about 10 min |
| `make mc` | runs 1000 mismatch samples of the extracted bitcell at tt and writes reports/mc_bitcell.md | about 2 min |
| `make periphery-size` | sizes the precharge, write driver, sense amplifier and row decoder from the tables and their loads, and writes data/periphery.toml | under 1 min |
| `make periphery` | runs the periphery benches at the five corners on the extracted cells and writes reports/periphery.md | about 8 min |
| `make decks` | writes the periphery and tile decks with long runs of bitcells | seconds |
| `make reduction` | runs the reduced tile netlist beside Magic's full one at tt, ff -40 C and ss 125 C (a window of w0, r0, w1 and r1, and the static benches), reduces two more extractions, and writes reports/reduction.md | about 45 min on 4 cores |
| `make retention` | runs the retention bench of the tile at the five corners outside the sign-off, through signoff/retention.toml | about 13 min |
| `make march` | runs the full March (192 operations) on the reduced tile at the five corners with the alternating and the solid background, in slices side by side, and writes reports/march.md | see the March report |
| `make march-short` | runs the short March at tt and writes one record per operation (pin and bond-wire current peaks, quiescent current, read word) to build/march/tt/records.csv | about 8 min |
| `make march-package` | runs the short March at tt with the bypass at 400, 500 and 600 fF and the bond wire at 0.8, 1.0 and 1.2 nH, and at a 5 ps step, against the nominal run, and writes reports/march_package.md | see its report |
| `make march-sensor` | passes the pin currents of the `make march-package` run folders through a first-order current sensor of 0.3 to 4 GHz and writes reports/march_sensor.md | seconds |
| `make screen-reference screen-check` | keeps the tile netlist in build/reference, then runs the short March's first row on it and on the tile netlist as built now and screens the second against the first; the sign-off's fault pulldown_open_screen runs the same with the pulldown_open patch built in between | about 4 min on 2 cores |
| `make address-check` | runs the one-hot address pattern (benches/tile_address.sp) on the tile's schematic and fails on a wrong read; the sign-off's addressing faults run it on patched schematics | about 2.5 min |
| `make crossings` | runs every block's shortest bench through `signoff sim` at the 22 crossings of signoff/crossings.toml (sf and fs at -40 C and 125 C, 1.08 V at ss -40 C and ff 125 C, VDD_CELL and VDD split apart, and the March's bypass and bond wire 20 % either side), in one pool, compares the split supply with the table model, writes reports/crossings.md and fails on a case that misses unless signoff/crossings.misses lists it | 4.1 CPU hours; 95 min on 2 cores and then 24 min on 4 for the last 14 runs (`taskset -c 4,5` and then `0,1,4,5`) |
| `make variants` | sizes the periphery again for the two cells of tests/cases/variants, builds each tile under build/variants/NAME with `python3 -m skysizer build --sizes FILE --periphery FILE --out DIR`, runs drc and lvs on every cell and writes reports/variants.md | about 1 min on 2 cores |
| `make reduction-write` | runs the tile's write deck at 1 mV steps on the full and the reduced netlist at the reduction's three corners and writes that section of reports/reduction.md | about 10 min on 5 cores |
| `make datasheet RUN=FOLDER RUN_COMMIT=C RUN_COMMAND=CMD` | writes the datasheet's specification and timing tables, its plots (doc/datasheet/) and reports/datasheet_spec.md from the folder of a sign-off run (build/signoff/sram6t) made by CMD at commit C; the committed ones are from the CI run at 6771704 | seconds |
| `make cost` | times a transient of the full and the reduced tile netlist for 5 and 20 ns, free and under `taskset -c 0,1`, one run at a time, and writes reports/tile_cost.md | about 45 min, one run at a time |

## Sign-off

The sign-off is the command `signoff`, run as `signoff run signoff/sram6t.toml`. It runs the PDK's KLayout DRC deck, LVS with Magic and netgen, parasitic extraction, the benches in benches/ on the extracted netlists at every corner of the specification, the iDDT bench at tt (`python3 -m skysizer.iddt bench`, the short March's first row fault-free and with each fault of data/iddt_faults.toml), the planted faults in tests/faults/ and the comparison of committed views. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure is a row of signoff/pending, which lists what is not built or not met yet and is printed by CI.

## Tools

| tool | used for |
| --- | --- |
| signoff | sign-off of every cell and row |
| ngspice 45 | benches, with the PDK's PSP models through its .spiceinit |
| KLayout (Python module klayout.db) | drawing, and the PDK's DRC deck |
| Magic, netgen | extraction and LVS, called by signoff |
| Python 3.11 with NumPy | the skysizer package |
| SciPy | the optimiser of `make size`, installed into build/venv |
| pytest | unit tests, installed into build/venv by `make test` |
| matplotlib | the datasheet's plots, installed into build/venv |
| Icarus Verilog 13 (iverilog, vvp) | the tile's Verilog model on the March and address vectors (`make verilog-check` and the unit tests) |
| xschem 3.4.7 | opens the tile's symbol in batch mode in the unit tests |

The PDK is read from $PDK_ROOT (default /opt/pdk) with PDK=ihp-sg13g2.

## Layout of the repository

| path | contents |
| --- | --- |
| skysizer/ | the typed model, the drawing rules and the model's SPICE text, which every stage uses, the build command (`python3 -m skysizer build`), and a module of a few lines for each other command that the Makefile, the sign-off configuration or a generated file names |
| skysizer/sizing/ | device tables and corners, first sizes and the sizes file, the table model of the bitcell, SNM extraction, the worst-corner picker, the model's agreement with ngspice, and the ngspice runner |
| skysizer/cells/ | drawing primitives and the floorplan, the bitcell's schematic, layout and optimiser, what the column cells share, the precharge, write driver, sense amplifier and row decoder with their sizing and characterisation, the periphery cells by name, and the tile |
| skysizer/views/ | LEF of the drawn cells, and the tile's netlist, LEF, GDS, xschem symbol and behavioural Verilog |
| skysizer/benches/ | generated deck writers, the tile's butterfly command, the standby estimate from the single-cell leakage, retention, the Monte Carlo report, the netlist reduction and its comparison, the cost probe, the March with its records, full runs and package sweep, the screen with its fault models, and the testbenches and check of the tile's Verilog model |
| data/ | generated device tables and chosen sizes, each naming its generator, and the March's address list (hand-written) |
| benches/ | ngspice decks run by the sign-off and the periphery characterisation. The periphery and tile decks with long runs of bitcells are generated by `make decks` (python3 -m skysizer.benchdecks) and say so on their second line, as are the two testbenches of the tile's Verilog model (sram6t_16x16_march_tb.v and sram6t_16x16_address_tb.v). |
| rules/ | the own KLayout Python scripts of the kit's rules LU.b and wide-metal spacing |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| views/ | committed LEF of every cell and the tile's SPICE netlist, xschem symbol (views/xschem) and behavioural Verilog, held equal to the built ones by the sign-off |
| doc/ | design notes of the bitcell, the sizing, the periphery and the tile, the own rule checks, the design review table, and the tile's datasheet (doc/datasheet.rst) with its generated tables and plots in doc/datasheet/ |
| reports/ | short reports of runs outside CI |
| tests/ | unit tests, test inputs (cases/), planted faults (faults/), the import graph check and the comparison of two builds |

The subpackages of skysizer/ are the stages of the flow, in the order of the table. A module imports only from the shared modules at the top of skysizer/ (model.py, rules.py and netlist.py), from its own stage and from the stages above it, and no module is longer than 600 lines. `python3 tests/import_graph.py` prints the import graph and fails on a circle, on an import from a later stage or on a longer module, and the unit tests run the same checks.
