# skysizer

skysizer sizes a low-power 6T SRAM bitcell for the IHP SG13G2 process at 1.2 V, using the thin-oxide devices sg13_lv_nmos and sg13_lv_pmos, and builds the blocks around it from one typed model: SPICE netlists, layouts drawn with klayout.db under the ordinary logic rules, and LEF. Each block is judged by the sign-off command against the specification in signoff/sram6t.limits.toml.

## Use

| command | what it does |
| --- | --- |
| `make` | builds every netlist, layout and LEF under build/ and runs the sign-off |
| `make test` | sets up a Python environment in build/venv, runs the unit tests, then the same build and sign-off, and then `make rules` |

Both commands do their own set-up on a fresh machine of the project's kind. Further targets are `make build`, `make signoff`, `make rules`, which measures LU.b and the wide-metal spacing rules on every built layout with the own scripts in rules/ (see the rules note), and `make views`, which copies freshly built LEF and the tile's netlist into views/ after a change that moves them. `make build` writes every netlist, layout and LEF, extracts every cell with `signoff extract`, and reduces the tile's R and C extraction to the netlist that the tile's benches run on (build/reduced/sram6t_16x16.spice, see the tile note).

A clean clone at d674657 ran `CI=true bash .ci/run` green (SIGNOFF OPEN) in 58.7 min under `taskset -c 0,1` and in 25.9 min under `taskset -c 2-7` (6 cores of this 8-core machine). The two runs went side by side, each on its own cores. The sign-off's spec check took 51 min of the first and 18 min of the second. A clean clone at 601c17b, which changed only documents and reports, ran green in 20.3 min on all 8 cores.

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
| `make crossings` | runs every block's shortest bench through `signoff sim` at the 22 crossings of signoff/crossings.toml (sf and fs at -40 C and 125 C, 1.08 V at ss -40 C and ff 125 C, VDD_CELL and VDD split apart, and the March's bypass and bond wire 20 % either side), in one pool, compares the split supply with the table model, writes reports/crossings.md and fails on a case that misses unless signoff/crossings.misses lists it | 4.1 CPU hours; 95 min on 2 cores and then 24 min on 4 for the last 14 runs (`taskset -c 4,5` and then `0,1,4,5`) |
| `make variants` | sizes the periphery again for the two cells of tests/cases/variants, builds each tile under build/variants/NAME with `python3 -m skysizer build --sizes FILE --periphery FILE --out DIR`, runs drc and lvs on every cell and writes reports/variants.md | about 1 min on 2 cores |
| `make reduction-write` | runs the tile's write deck at 1 mV steps on the full and the reduced netlist at the reduction's three corners and writes that section of reports/reduction.md | about 10 min on 5 cores |
| `make cost` | times a transient of the full and the reduced tile netlist for 5 and 20 ns, free and under `taskset -c 0,1`, one run at a time, and writes reports/tile_cost.md | about 45 min, one run at a time |

## Sign-off

The sign-off is the command `signoff`, run as `signoff run signoff/sram6t.toml`. It runs the PDK's KLayout DRC deck, LVS with Magic and netgen, parasitic extraction, the benches in benches/ on the extracted netlists at every corner of the specification, the planted faults in tests/faults/ and the comparison of committed views. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure is a row of signoff/pending, which lists what is not built or not met yet and is printed by CI.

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

The PDK is read from $PDK_ROOT (default /opt/pdk) with PDK=ihp-sg13g2.

## Layout of the repository

| path | contents |
| --- | --- |
| skysizer/ | the typed model, the drawing rules and the model's SPICE text, which every stage uses, the build command (`python3 -m skysizer build`), and a module of a few lines for each other command that the Makefile, the sign-off configuration or a generated file names |
| skysizer/sizing/ | device tables and corners, first sizes and the sizes file, the table model of the bitcell, SNM extraction, the worst-corner picker, the model's agreement with ngspice, and the ngspice runner |
| skysizer/cells/ | drawing primitives and the floorplan, the bitcell's schematic, layout and optimiser, what the column cells share, the precharge, write driver, sense amplifier and row decoder with their sizing and characterisation, the periphery cells by name, and the tile |
| skysizer/views/ | LEF of the drawn cells, and the tile's netlist, LEF and GDS |
| skysizer/benches/ | generated deck writers, the tile's butterfly command, the standby estimate from the single-cell leakage, retention, the Monte Carlo report, the netlist reduction and its comparison, the cost probe, the March with its records, full runs and package sweep, and the screen with its fault models |
| data/ | generated device tables and chosen sizes, each naming its generator, and the March's address list (hand-written) |
| benches/ | ngspice decks run by the sign-off and the periphery characterisation. The periphery and tile decks with long runs of bitcells are generated by `make decks` (python3 -m skysizer.benchdecks) and say so on their second line. |
| rules/ | the own KLayout Python scripts of the kit's rules LU.b and wide-metal spacing |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| views/ | committed LEF of every cell and the tile's SPICE netlist, held equal to the built ones by the sign-off |
| doc/ | design notes of the bitcell, the sizing, the periphery and the tile, the own rule checks, and the design review table |
| reports/ | short reports of runs outside CI |
| tests/ | unit tests, test inputs (cases/), planted faults (faults/), the import graph check and the comparison of two builds |

The subpackages of skysizer/ are the stages of the flow, in the order of the table. A module imports only from the shared modules at the top of skysizer/ (model.py, rules.py and netlist.py), from its own stage and from the stages above it, and no module is longer than 600 lines. `python3 tests/import_graph.py` prints the import graph and fails on a circle, on an import from a later stage or on a longer module, and the unit tests run the same checks.
