# Committed tile against the pitch-following periphery

`python3 tests/compare_builds.py --run BASE NEW` was run with BASE an export of efe4955 (`git archive efe4955`, then `make build` in it) and NEW the tree at 9ae8532 after its own `make build`, both under `taskset -c 0,1`. The `--run` step built both trees, wrote their decks and sized their periphery again.

| compared | how | result |
| --- | --- | --- |
| 7 netlists, 6 LEF, 21 decks, the three data files and three tables, the reduced tile netlist | bytes | 41 of 41 the same |
| 7 GDS | KLayout XOR of every layer, shape counts and labels | 7 of 7 the same |
| 12 commands | exit status and output | 11 the same |

The one command that differs is `python3 -m skysizer --help`, whose usage now lists `--sizes` and `--periphery`. The build of the committed sizes is therefore unchanged in every view, and `make periphery-size` writes the same data/periphery.toml.
