# Bitcell on the schematic

The first 6T cell (`sram6t_cell` before `make size`) used PD 0.30/0.13 um, PG 0.20/0.13 um and PU 0.15/0.13 um, with sg13_lv_nmos and sg13_lv_pmos at 1.2 V. The figures below come from the schematic netlist written by `skysizer.netlist`. No layout extraction was simulated. The netlist, benches and SNM code of these runs are those of commit 46f41e2. The optimiser's sizes have since replaced this cell, and reports/sizing.md gives their figures.

## Margins at the five corners

| corner | hold SNM (mV) | read SNM (mV) | write margin (mV) |
| --- | --- | --- | --- |
| tt, 27 C | 485.90 | 234.78 | 377.62 |
| ff, -40 C | 477.16 | 234.64 | 374.64 |
| ff, 125 C | 422.70 | 181.03 | 431.66 |
| ss, -40 C | 530.44 | 265.78 | 333.59 |
| ss, 125 C | 479.80 | 227.51 | 389.61 |

The limits are 300 mV (hold), 120 mV (read) and 200 mV (write). Read SNM binds at ff 125 C and write margin at ss -40 C. Every corner holds all three rows.

The hold and read SNM are the side of the largest square in the smaller lobe of each butterfly, computed by `skysizer.snm` from the four curves that `benches/cell_butterfly.sp` writes (1 mV sweep). The write margin is the bit line voltage at which Q crosses QB in `benches/cell_write.sp` (1 mV sweep, BL from vdd down to 0 with WL and BLB at vdd).

With 40 fixed-seed mismatch samples at tt, the read SNM ranges from 210.14 to 242.74 mV (sigma 8.68 mV), and mean minus three sigma is 200.35 mV against the 30 mV of `cell_read_snm_3sigma`.

Commands (from the project root, schematic netlist in build/spice):

```sh
python3 -c "from pathlib import Path; from skysizer import bitcell, netlist; netlist.write(Path('build/spice/sram6t_cell.spice'), bitcell.bitcell())"
OMP_NUM_THREADS=1 signoff sim signoff/sram6t.toml cell_butterfly cell_write --schematic --samples 0 -j 3
OMP_NUM_THREADS=1 signoff sim signoff/sram6t.toml cell_butterfly --corner tt --schematic
```

The first `signoff sim` gave the table and the second the mismatch figures. The same table was also obtained with plain ngspice runs of copies of the two decks (corner library and `.temp` changed by `sed`) followed by `python3 -m skysizer.snm RUN_FOLDER`, and the figures agree to the last digit.

## Start state of the write bench

The write bench sets Q high with `.nodeset` and voids the run through a failed measure when Q - QB at the start of the sweep is below half the supply. `margin_mv` is computed from `state_held`, so signoff reports "the measure state_held found nothing, and other figures rest on it".

The guard level is half the supply and not 0.9 vdd. With WL and BLB at vdd, the low node already sits on the read bump at the first sweep point, and the start gap is below 0.9 vdd (1.08 V) at every corner:

| corner | Q - QB at BL = vdd (V) |
| --- | --- |
| tt, 27 C | 1.037 |
| ff, -40 C | 1.022 |
| ff, 125 C | 0.995 |
| ss, -40 C | 1.065 |
| ss, 125 C | 1.043 |

These were read with a scratch copy of the deck with `.meas dc gap0 find par('v(xdut.q)-v(xdut.qb)') at=1.2` added.

Without its `.nodeset`, the deck starts on the metastable point (Q = QB) and still finds a flip at BL = 377.6 mV further down the sweep, so only the guard catches the lost state. The void was shown in three ways:

| case | result |
| --- | --- |
| `tests/test_snm.py::test_write_bench_void_without_start_state` (deck without `.nodeset`, plain ngspice) | `state_held` failed, `margin_mv = failed` |
| `tests/test_snm.py::test_write_bench_void_when_q_starts_low` (`.nodeset` with Q low) | `margin_mv = failed` |
| `signoff sim signoff/sram6t.toml cell_write --schematic --corner tt` in a scratch copy of the project with the `.nodeset` line deleted | "the measure state_held found nothing, and other figures rest on it" |

## Device check

`benches/device_vt.sp` measures 1/0.13 um devices at tt, 27 C, with |VDS| = 1.2 V and VT taken at 100 nA x W/L.

| figure | measured | sizing input |
| --- | --- | --- |
| vtn (V) | 0.3776 | 0.377 |
| vtp (V) | 0.3818 | 0.382 |
| idsat_n_ua_per_um | 400.5 | 400 |
| idsat_p_ua_per_um | 211.5 | 211 |

The inputs of `skysizer.sizing` agree with the run.

```sh
mkdir -p /tmp/sk/vt && cd /tmp/sk/vt && cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b /work/main/benches/device_vt.sp
```

## Access width sweep

The read SNM falls as PG is widened past the pull-down, and ff 125 C binds at every width from 0.200 to 0.800 um. The width of the `access_widened` test bug (`tests/faults/access_widened.patch`) is 0.555 um, which gives 90.01 mV at ff 125 C.

| PG width (um) | tt 27 C | ff -40 C | ff 125 C | ss -40 C | ss 125 C |
| --- | --- | --- | --- | --- | --- |
| 0.200 | 234.78 | 234.64 | 181.03 | 265.78 | 227.51 |
| 0.250 | 225.51 | 228.04 | 169.90 | 257.55 | 215.23 |
| 0.300 | 213.23 | 217.58 | 155.41 | 246.82 | 200.61 |
| 0.305 | 211.97 | 216.47 | 153.93 | 245.72 | 199.14 |
| 0.350 | 200.80 | 206.46 | 140.77 | 236.01 | 186.29 |
| 0.400 | 189.01 | 195.66 | 126.88 | 225.78 | 172.93 |
| 0.450 | 178.05 | 185.49 | 113.96 | 216.29 | 160.65 |
| 0.500 | 167.95 | 176.01 | 102.04 | 207.55 | 149.40 |
| 0.550 | 158.63 | 167.22 | 91.06 | 199.49 | 139.09 |
| 0.555 | 157.74 | 166.37 | 90.01 | 198.72 | 138.10 |
| 0.560 | 156.85 | 165.53 | 88.96 | 197.95 | 137.13 |
| 0.600 | 150.02 | 159.05 | 80.92 | 192.05 | 129.61 |
| 0.700 | 134.66 | 144.39 | 62.83 | 178.77 | 112.77 |
| 0.800 | 121.32 | 131.59 | 47.15 | 167.24 | 98.23 |

All figures are read SNM in mV. The sweep ran on a 5 nm grid from 0.200 to 0.800 um, and the table shows a selection of its rows. The earlier figures of 154 mV at 0.305 um and 114 mV at 0.45 um (ff 125 C) are reproduced.

The sweep was run from the project root as the script below, saved as `sweep.sh` outside the project and called as `bash sweep.sh 200 800`:

```sh
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1
widths=$(python3 -c "print(' '.join(f'{w / 1000:.3f}' for w in range($1, $2 + 1, 5)))")
for width in $widths; do
  python3 -c "from dataclasses import replace; from pathlib import Path; from skysizer import bitcell, netlist, sizing; netlist.write(Path('build/runs/pg_sweep/$width/sram6t_cell.spice'), bitcell.bitcell(replace(sizing.first_sizes(), pg_w=$width)))"
  for corner in "tt 27" "ff -40" "ff 125" "ss -40" "ss 125"; do
    set -- $corner
    run=build/runs/pg_sweep/$width/$1_$2
    mkdir -p $run && cp $PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit $run/
    sed -e "s/mos_tt/mos_$1/" -e "s#\.\./build/spice/sram6t_cell.spice#$PWD/build/runs/pg_sweep/$width/sram6t_cell.spice#" -e "s/^\.end\$/.temp $2\n.end/" benches/cell_butterfly.sp > $run/deck.sp
    echo "cd $run && ngspice -b deck.sp > run.log 2>&1"
  done
done | xargs -P 3 -I{} sh -c {}
for width in $widths; do
  printf "%s" "$width"
  for corner in tt_27 ff_-40 ff_125 ss_-40 ss_125; do
    printf " %s" "$(python3 -m skysizer.snm build/runs/pg_sweep/$width/$corner 2>&1 | sed -n 's/^read_snm_mv = //p')"
  done
  echo
done
```

`tests/test_access_widened.py` repeats the ff 125 C run at the width read from the patch and requires a read SNM between 60 and 120 mV.

## Not run

- No extracted netlist of the cell or the tile was simulated, so the binding rows on extracted netlists are not judged here.
- Hold SNM and write margin were not measured at the widened access width.
- Mismatch was run at tt only (40 samples), and not at the other corners.
- The tile benches (butterfly, write, standby, March) were not written or run.
