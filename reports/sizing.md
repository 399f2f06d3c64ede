# Sizing of the bitcell from the device tables

The bitcell was sized by `make size` at commit 6147288 on 8 cores. The optimiser evaluated 1147 distinct candidates on the device tables at 2.14 CPU s each, about 41 CPU minutes in all (6 min 32 s of wall time). The same figures from ngspice (hold SNM, read SNM and write margin at five corners, standby current at tt, and 40 read SNM mismatch samples at tt) took 18.6 CPU s a candidate over four candidates timed in the same run, so the table model is 8.7 times faster. Most of the ngspice time is the 40 mismatch samples, where the table model takes twelve extra butterflies. The record of the run is data/sizes.toml.

The device tables were written by `python3 -m skysizer.tables` (the command of `make tables`) from the source of commit cea3d01. A second run of the same command at commit 57b2800 gave identical arrays.

## Chosen sizes

| item | first sizes | chosen sizes |
| --- | --- | --- |
| PD (W/L, um) | 0.30/0.13 | 0.175/0.13 |
| PG (W/L, um) | 0.20/0.13 | 0.30/0.13 |
| PU (W/L, um) | 0.15/0.13 | 0.15/0.13 |
| cell ratio | 1.5 | 0.58 |
| pull-up ratio | 0.75 | 0.5 |
| drawn area (bounding box) | 8.04 um2 | 7.89 um2 |
| standby current at tt, schematic | 18.35 pA | 14.57 pA |
| cost (area plus 0.05 um2 a pA, model) | 8.97 | 8.64 |

The first sizes come from the read-bump and write-level equations with thresholds and the current ratio taken from the tables.

## Table model against ngspice

Each figure was computed by `skysizer.cellmodel` and by ngspice on the schematic netlist (`skysizer.spicerun`, with benches/cell_butterfly.sp, cell_write.sp and cell_leakage.sp), at commit 57b2800. The extracted figures are those of `signoff run signoff/sram6t.toml` at the same commit.

Chosen sizes:

| corner | hold SNM, model / schematic / extracted (mV) | read SNM (mV) | write margin (mV) | standby, model / schematic (pA) |
| --- | --- | --- | --- | --- |
| tt | 487.54 / 488.13 / 488.13 | 195.40 / 195.69 / 195.69 | 437.18 / 437.62 / 437.62 | 15.03 / 14.57 |
| ff_m40 | 473.38 / 473.84 / 473.84 | 197.70 / 198.18 / 198.18 | 421.51 / 421.64 / 421.64 | 11.19 / 10.44 |
| ff_125 | 419.47 / 420.05 / 420.05 | 130.52 / 131.17 / 131.17 | 508.81 / 508.65 / 508.65 | 6319 / 6288 |
| ss_m40 | 536.04 / 536.39 / 536.39 | 233.80 / 233.80 / 233.80 | 393.97 / 393.60 / 393.60 | 0.705 / 0.661 |
| ss_125 | 486.65 / 487.17 / 487.17 | 183.24 / 183.50 / 183.50 | 463.26 / 463.62 / 463.62 | 92.10 / 92.11 |

First sizes (schematic only):

| corner | hold SNM, model / schematic (mV) | read SNM (mV) | write margin (mV) | standby (pA) |
| --- | --- | --- | --- | --- |
| tt | 485.43 / 485.90 | 234.44 / 234.78 | 377.86 / 377.62 | 18.62 / 18.35 |
| ff_m40 | 476.68 / 477.16 | 234.49 / 234.64 | 375.07 / 374.64 | 19.31 / 18.85 |
| ff_125 | 422.43 / 422.70 | 180.55 / 181.03 | 433.37 / 431.66 | 6244 / 6237 |
| ss_m40 | 529.79 / 530.44 | 265.61 / 265.78 | 333.91 / 333.59 | 1.28 / 1.25 |
| ss_125 | 479.80 / 479.80 | 227.01 / 227.51 | 389.28 / 389.61 | 94.54 / 94.75 |

The largest gap of a margin is 1.7 mV (write margin of the first sizes at ff_125). Standby current agrees within 7.2 % (chosen sizes at ff_m40). The guard band of 10 mV on each margin row covers the margin gaps several times over, and the extracted DC figures equal the schematic's within 0.01 mV.

Read SNM under mismatch at tt, mean minus three sigma:

| source | samples | mean (mV) | sigma (mV) | mean - 3 sigma (mV) |
| --- | --- | --- | --- | --- |
| table model (sensitivities and sigma(VT)) | | 182.00 | 12.84 | 143.48 |
| schematic, ngspice | 40 | 185.50 | 9.73 | 156.31 |
| extracted, `signoff run` | 40 | | | 130.60 |
| extracted, `make mc` | 1000 | 182.92 | 13.36 | 142.84 |

The model lies within 13 mV of every sampled figure, inside the 15 mV guard band of that row. The 1000-sample run is in reports/mc_bitcell.md.

## Checks that fail on purpose

At the first sizes, a model that evaluates the access transistors at VSB = 0 gives a write margin of 437.8 mV against 377.6 mV in ngspice at tt (+16 %), so the 10 % agreement test fails, as it must. A doubled pull-down current and a pull-up gate on the wrong node also fail it (tests/test_cellmodel.py).
