# Package layout

The skysizer package is split into four stages of the flow, each a subpackage that imports only from the shared modules at the top of the package (model.py, rules.py and netlist.py), from itself and from the stages before it.

| stage | contents |
| --- | --- |
| skysizer/sizing/ | device tables, first sizes and the sizes file, the bitcell's table model, SNM extraction, worst-corner picker, agreement check, ngspice runner |
| skysizer/cells/ | drawing primitives, floorplan, bitcell and its optimiser, the column cells with what they share, sense amplifier, row decoder, the periphery cells by name, tile |
| skysizer/views/ | LEF of the drawn cells, and the tile's netlist, LEF and GDS |
| skysizer/benches/ | deck writers, tile bench commands, standby, retention, Monte Carlo, reduction and its comparison, cost probe |

The ngspice runner and the SNM extraction sit in sizing/, because the table model, the periphery sizing and the benches all use them. The bitcell optimiser sits in cells/ beside the bitcell, because it costs each candidate by the drawn area of the bitcell's layout plan. netlist.py stays at the top, because every built netlist names skysizer.netlist on its first line and the runner writes netlists with it.

The precharge and the write driver no longer import each other. What they share (devices, lengths, sizing corner, bit line load, width grid, rail vias, corner list and column benches) is in cells/column.py, and their joint widths are in cells/column_sizing.py. The periphery cells are reached by name through cells/library.py, which imports them, in place of an import by name. The sense amplifier and the row decoder are split into the cell, its layout, and its sizing with characterisation. The generated decks are split into their shared description (benches/decks.py), the column decks, the decoder decks and the tile decks, with benches/benchdecks.py writing them all.

## Commands

Every command keeps its name as a module of a few lines at the top of the package, because generated files, the Makefile or the sign-off configuration give it. The Makefile and signoff/sram6t.toml are unchanged.

| command | runs | named by |
| --- | --- | --- |
| `python3 -m skysizer build` | skysizer/\_\_main\_\_.py | Makefile, the README |
| `python3 -m skysizer.tables` | sizing.tables | data/tables, Makefile |
| `python3 -m skysizer.snm` | sizing.snm | signoff/sram6t.toml |
| `python3 -m skysizer.optimise` | cells.optimise | data/sizes.toml, Makefile |
| `python3 -m skysizer.periphery` | cells.library | data/periphery.toml, the report Periphery characterisation, Makefile |
| `python3 -m skysizer.benchdecks` | benches.benchdecks | every generated deck, Makefile, signoff/sram6t.toml |
| `python3 -m skysizer.tilebench` | benches.tilebench | signoff/sram6t.toml |
| `python3 -m skysizer.retention` | benches.retention | the note The 16x16 tile |
| `python3 -m skysizer.mc` | benches.mc | Makefile |
| `python3 -m skysizer.reduce` | benches.reduce | build/reduced/sram6t_16x16.spice, Makefile |
| `python3 -m skysizer.reduction` | benches.reduction | benches/tile_reduction.sp, Makefile |
| `python3 -m skysizer.costprobe` | benches.costprobe | benches/tile_cost.sp, the report Cost of the extracted tile, Makefile |

## Import graph

`python3 tests/import_graph.py` reads the imports of every module from its syntax tree, at any depth of its code, and refuses an import by name. On the new tree it gives 54 modules, 143 imports, 0 circles, 0 stage errors and 0 modules over 600 lines. The longest module is benches/reduction.py with 531 lines. On the base tree the same reading, with the import by name of the old periphery module let through, found the circles benchdecks and tiledecks, and precharge and write_driver, and three modules over 600 lines (sense_amp 867, row_decoder 691, benchdecks 660).

## Comparison of the builds

The base tree is commit 59dfca3, unpacked by `git archive 59dfca3` into /tmp/base19. The new tree is /work/wt19 on branch package-layout, which holds the change uncommitted over 59dfca3. Both trees were built by `python3 -m skysizer build` and `make reduced`, and then compared by

```
python3 tests/compare_builds.py --run /tmp/base19 /work/wt19
```

which builds both trees again, writes their decks with `python3 -m skysizer.benchdecks` and finds their periphery sizes with `python3 -m skysizer.periphery size` before it compares them.

| compared | how | count | differing |
| --- | --- | --- | --- |
| build/spice/*.spice | bytes | 7 | 0 |
| build/lef/*.lef | bytes | 6 | 0 |
| benches/*.sp | bytes | 20 | 0 |
| data/*.toml, data/tables/*.npz | bytes | 5 | 0 |
| build/reduced/sram6t_16x16.spice | bytes | 1 | 0 |
| build/gds/*.gds | KLayout XOR of every layer over the flattened top cell, shape counts and labels | 7 | 0 |
| the twelve commands above, with `--help` where they take it | exit status and output | 12 | 0 |

No file, layout or command differed. The committed decks, data files and views were left unchanged by the runs (`git status`).

## Unit tests

`nice -n 10 build/venv/bin/python -m pytest -q tests` on the new tree gave 1 failed, 804 passed and 3 xfailed in 291 s. The same command on the base tree gave 5 failed, 794 passed and 3 xfailed. Four of the base failures are tests of tests/test_mc.py that read the commit with `git rev-parse`, which fails in the unpacked copy; in a git worktree of 59dfca3 all 50 tests of that file passed. The remaining failure is the same in both trees, tests/test_fault_build.py::test_faulted_cell_reaches_the_reduced_netlist. With the access devices of the access_widened fault, `python3 -m skysizer.reduce` stops on a grounded coupling fraction of 0.0321 on xdec_ph3, outside its compared envelope of 0.031, so `make fault-build` leaves no reduced netlist. The sign-off was not run. That failure is mended in 6a0018f, where the reduction stops grounding at the envelope (finding T8 of the design review), and all 812 tests passed there (`build/venv/bin/python -m pytest -q tests`, 309 s).

## Fault patches

The patches in tests/faults/ name the moved files (skysizer/cells/bitcell.py, skysizer/cells/tile.py, skysizer/cells/layout.py and skysizer/benches/tiledecks.py) with their hunks at the lines where they now apply. `patch -p1 --dry-run` and `git apply --check` take each of them without offset. On the base tree three of them applied only with an offset (20, 25 and -1 lines).
