# skysizer

skysizer sizes a low-power 6T SRAM bitcell for the IHP SG13G2 process at 1.2 V, using the thin-oxide devices sg13_lv_nmos and sg13_lv_pmos, and builds the blocks around it from one typed model: SPICE netlists, layouts drawn with klayout.db under the ordinary logic rules, and LEF. Each block is judged by the sign-off command against the specification in signoff/sram6t.limits.toml.

## Use

| command | what it does |
| --- | --- |
| `make` | builds every netlist, layout and LEF under build/ and runs the sign-off |
| `make test` | sets up a Python environment in build/venv, runs the unit tests, then the same build and sign-off |

Both commands do their own set-up on a fresh machine of the project's kind. Further targets are `make build` (views only), `make signoff` and `make views`, which copies freshly built LEF into views/ after a change that moves it.

The long runs have targets of their own. Their outputs are committed, so neither `make` nor `make test` reruns them.

| command | what it does | time on 8 cores |
| --- | --- | --- |
| `make tables` | sweeps both devices in ngspice at nine corners and writes the current and mismatch tables in data/tables | about 1.5 min |
| `make size` | searches the cell sizes on the tables and writes data/sizes.toml, which the generator reads | about 10 min |
| `make mc` | runs 1000 mismatch samples of the extracted bitcell at tt and writes reports/mc_bitcell.md | about 2 min |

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
| skysizer/ | model, device tables, cell model, optimiser, netlist, layout and LEF writers |
| data/ | generated device tables and chosen sizes, each naming its generator |
| benches/ | ngspice decks run by the sign-off |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| views/ | committed LEF, held equal to the built one by the sign-off |
| doc/ | design notes and the design review table |
| reports/ | short reports of runs outside CI |
| tests/ | unit tests, test inputs (cases/), planted faults (faults/) |
