# Committed tile against the pitch-following periphery

The committed build must not move when a drawing rule is added for other cells. Each comparison below was made by `python3 tests/compare_builds.py --run BASE NEW`, which builds both trees, writes their decks and sizes their periphery again before comparing them.

| compared | how |
| --- | --- |
| 7 netlists, 6 LEF, 21 decks, the three data files and three tables, the reduced tile netlist | bytes |
| 7 GDS | KLayout XOR of every layer, shape counts and labels |
| 12 commands | exit status and output |

## Storage-node strap rule

BASE was an export of 6771704 (`git archive 6771704`, then `make build` in it) and NEW the tree at de4d406 after its own `make build`, which holds the strap rule of 29e3d67. Both ran under `taskset -c 2,3`, and the comparison took 20 s of wall time.

| compared | result |
| --- | --- |
| files by bytes | 41 of 41 the same |
| GDS by XOR | 7 of 7 the same |
| commands | 12 of 12 the same |

The committed build is therefore unchanged in every view by the rule that lets the narrow variant draw at 2.62 um. The committed LEF under views/lef equals the LEF of that build.

The rule narrows the drawn area of every candidate whose strap moves (pull-up 0.30 um with pull-down and access at 0.30 um or more), so the optimiser could in principle choose other sizes. `python3 -m skysizer.optimise -j 2 --out /tmp/size_check/sizes.toml` (the command of `make size`) was therefore run again on the tree at de4d406 under `taskset -c 2,3`, in 48 min of wall time. It evaluated the same 1120 candidates and chose the committed sizes (PD 0.22, PG 0.30, PU 0.15 um, L 0.13 um) with the same predicted figures. Only the CPU times of its record differ from data/sizes.toml.

## Pitch-following periphery

BASE was an export of efe4955 and NEW the tree at 9ae8532, each after its own `make build`, both under `taskset -c 0,1`.

| compared | result |
| --- | --- |
| files by bytes | 41 of 41 the same |
| GDS by XOR | 7 of 7 the same |
| commands | 11 of 12 the same |

The one command that differs is `python3 -m skysizer --help`, whose usage now lists `--sizes` and `--periphery`. The build of the committed sizes is therefore unchanged in every view, and `make periphery-size` writes the same data/periphery.toml.
