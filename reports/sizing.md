# Sizing of the bitcell from the device tables

The bitcell was sized by `make size` at commit 0ca9952 on 8 cores. The optimiser evaluated 1120 distinct candidates on the device tables at 3.38 CPU s each, about 63 CPU minutes in all (10 min 2 s of wall time). The same figures from ngspice (hold SNM, read SNM and write margin at the nine corners, standby current at tt, and 40 read SNM mismatch samples at tt) took 20.94 CPU s a candidate over four candidates timed in the same run, so the table model is 6.2 times faster. Most of the ngspice time is the 40 mismatch samples, where the table model takes twelve extra butterflies. The record of the run is data/sizes.toml.

The device tables were written by `python3 -m skysizer.tables` (the command of `make tables`) from the source of commit cea3d01. A second run of the same command at commit 57b2800, with skysizer/tables.py unchanged, gave identical arrays.

## Chosen sizes

| item | first sizes | chosen sizes |
| --- | --- | --- |
| PD (W/L, um) | 0.30/0.13 | 0.22/0.13 |
| PG (W/L, um) | 0.20/0.13 | 0.30/0.13 |
| PU (W/L, um) | 0.15/0.13 | 0.15/0.13 |
| cell ratio | 1.5 | 0.73 |
| pull-up ratio | 0.75 | 0.5 |
| drawn area (bounding box) | 8.04 um2 | 7.89 um2 |
| standby current at tt, schematic | 18.35 pA | 16.43 pA |
| cost (area plus 0.05 um2 a pA, model) | 8.97 | 8.74 |

The first sizes come from the read-bump and write-level equations with thresholds and the current ratio taken from the tables.

## Table model against ngspice

Each figure was computed by `skysizer.cellmodel` and by ngspice on the schematic netlist (`skysizer.spicerun`, with benches/cell_butterfly.sp, cell_write.sp and cell_leakage.sp), at commit d1a64df for the chosen sizes and at commit 57b2800 for the first sizes. The cell model, the tables and the benches are the same at both commits. The extracted figures come from `make signoff` on a clean clone at commit d1a64df.

Chosen sizes:

| corner | hold SNM, model / schematic / extracted (mV) | read SNM (mV) | write margin (mV) | standby, model / schematic (pA) |
| --- | --- | --- | --- | --- |
| tt | 487.54 / 488.16 / 488.16 | 200.15 / 200.21 / 200.21 | 434.25 / 434.62 / 434.62 | 16.90 / 16.43 |
| ff_m40 | 475.49 / 475.91 / 475.91 | 204.00 / 204.16 / 204.16 | 420.19 / 420.63 / 420.63 | 14.12 / 13.31 |
| ff_125 | 422.32 / 422.86 / 422.86 | 139.15 / 139.90 / 139.90 | 503.10 / 503.64 / 503.65 | 6275 / 6242 |
| ss_m40 | 533.89 / 534.43 / 534.43 | 235.59 / 235.30 / 235.30 | 390.16 / 390.59 / 390.59 | 0.920 / 0.874 |
| ss_125 | 484.68 / 485.24 / 485.24 | 187.39 / 187.35 / 187.35 | 458.57 / 458.62 / 458.62 | 96.12 / 96.03 |
| sf_m40 | 500.23 / 500.25 | 249.52 / 249.13 | 352.95 / 353.62 | 2.62 / 2.53 |
| sf_125 | 456.41 / 456.77 | 196.34 / 196.59 | 419.90 / 420.64 | 997 / 996 |
| fs_m40 | 496.73 / 497.40 | 192.79 / 192.60 | 455.79 / 455.61 | 5.56 / 5.18 |
| fs_125 | 442.62 / 443.47 | 130.31 / 130.72 | 537.67 / 537.62 | 1661 / 1648 |

The sign-off does not run the four crossings, so they have no extracted figure.

First sizes (schematic only):

| corner | hold SNM, model / schematic (mV) | read SNM (mV) | write margin (mV) | standby (pA) |
| --- | --- | --- | --- | --- |
| tt | 485.43 / 485.90 | 234.44 / 234.78 | 377.86 / 377.62 | 18.62 / 18.35 |
| ff_m40 | 476.68 / 477.16 | 234.49 / 234.64 | 375.07 / 374.64 | 19.31 / 18.85 |
| ff_125 | 422.43 / 422.70 | 180.55 / 181.03 | 433.37 / 431.66 | 6244 / 6237 |
| ss_m40 | 529.79 / 530.44 | 265.61 / 265.78 | 333.91 / 333.59 | 1.28 / 1.25 |
| ss_125 | 479.80 / 479.80 | 227.01 / 227.51 | 389.28 / 389.61 | 94.54 / 94.75 |

The largest gap of a margin is 0.9 mV at the chosen sizes and 1.7 mV at the first sizes (write margin at ff_125). Standby current agrees within 7.4 % (chosen sizes at fs_m40). The guard band of 10 mV on each margin row covers the margin gaps several times over, and the extracted DC figures equal the schematic's within 0.01 mV.

Read SNM under mismatch at tt:

| source | samples | mean (mV) | sigma (mV) | mean - 3 sigma (mV) |
| --- | --- | --- | --- | --- |
| table model (sensitivities and sigma(VT)) | | 187.95 | 11.93 | 152.16 |
| schematic, ngspice | 40 | 191.04 | 8.98 | 164.12 |
| extracted, `make signoff` | 40 | | | 141.88 |
| extracted, `make mc` | 1000 | 188.57 | 12.40 | 151.37 |

The model lies within 12 mV of every sampled figure, inside the 15 mV guard band of that row, and within 0.8 mV of the 1000-sample run (reports/mc_bitcell.md).

## Checks that fail on purpose

At the first sizes, a model that evaluates the access transistors at VSB = 0 gives a write margin of 437.8 mV against 377.6 mV in ngspice at tt (+16 %), so the agreement test fails, as it must. A doubled pull-down current, a pull-up gate on the wrong node and an ff 125 C table swept at -40 C also fail it (tests/test_cellmodel.py).
