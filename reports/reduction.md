# Reduced tile netlist against the full extraction

Made by `taskset -c 4-7 python3 -m skysizer.reduction -j 4` at commit d674657.

The full netlist is Magic's R and C extraction of sram6t_16x16 from `signoff extract` (14456 resistors, 24462 capacitors). The reduced netlist is written from it by `python3 -m skysizer.reduce` (8527 resistors, 6128 capacitors). Both keep the same devices.

## Envelope

| figure | value | net | envelope held by the build |
| --- | --- | --- | --- |
| largest grounded coupling fraction | 0.0309 | xdec_ph3 | 0.031 |
| largest removed time constant | 4929.1 fs | SAE | 4930 fs |

## Operations

benches/tile_reduction.sp runs w0, r0, w1, r1 on row 7, 5 ns each after a 1 ns start, with every D bit alike, so that neighbouring bit lines fall together. VDD_CELL is fed through the package model of the cost deck (0.1 ohm, 1 nH, 500 fF) and a 0 V source at the pin. A peak is the largest magnitude of the pin current within the operation's window. The split is BL7 less BLB7 when SAE crosses half of VDD, 0.8 ns after WLEN rises. Every run holds r7c7 and Q7 to the written and read values and starts with every cell set.

| corner | figure | full | reduced | difference | tolerance | result |
| --- | --- | --- | --- | --- | --- | --- |
| tt | peak_1_w0_ua | 269.22 | 272.04 | +1.05 % | 5 % | within |
| tt | peak_2_r0_ua | 287.39 | 286.17 | -0.42 % | 5 % | within |
| tt | peak_3_w1_ua | 470.20 | 471.18 | +0.21 % | 5 % | within |
| tt | peak_4_r1_ua | 294.01 | 296.08 | +0.70 % | 5 % | within |
| tt | split_2_r0_mv | 669.38 | 680.58 | +1.67 % | 5 % | within |
| tt | split_4_r1_mv | 676.45 | 687.65 | +1.66 % | 5 % | within |
| ff_m40 | peak_1_w0_ua | 373.79 | 378.55 | +1.27 % | 5 % | within |
| ff_m40 | peak_2_r0_ua | 346.19 | 341.95 | -1.23 % | 5 % | within |
| ff_m40 | peak_3_w1_ua | 660.69 | 663.81 | +0.47 % | 5 % | within |
| ff_m40 | peak_4_r1_ua | 350.35 | 349.68 | -0.19 % | 5 % | within |
| ff_m40 | split_2_r0_mv | 1111.60 | 1116.10 | +0.40 % | 5 % | within |
| ff_m40 | split_4_r1_mv | 1115.37 | 1119.58 | +0.38 % | 5 % | within |
| ss_125 | peak_1_w0_ua | 157.50 | 158.21 | +0.45 % | 5 % | within |
| ss_125 | peak_2_r0_ua | 235.57 | 232.38 | -1.35 % | 5 % | within |
| ss_125 | peak_3_w1_ua | 287.55 | 287.49 | -0.02 % | 5 % | within |
| ss_125 | peak_4_r1_ua | 242.32 | 241.71 | -0.25 % | 5 % | within |
| ss_125 | split_2_r0_mv | 174.35 | 180.56 | +3.56 % | 5 % | within |
| ss_125 | split_4_r1_mv | 171.99 | 178.19 | +3.61 % | 5 % | within |

Time of each peak (ns), full and reduced:

| corner | operation | full | reduced |
| --- | --- | --- | --- |
| tt | 1_w0 | 2.805 | 2.795 |
| tt | 2_r0 | 6.085 | 6.085 |
| tt | 3_w1 | 12.805 | 12.805 |
| tt | 4_r1 | 16.085 | 16.085 |
| ff_m40 | 1_w0 | 2.665 | 2.665 |
| ff_m40 | 2_r0 | 6.074 | 6.074 |
| ff_m40 | 3_w1 | 12.675 | 12.665 |
| ff_m40 | 4_r1 | 16.074 | 16.075 |
| ss_125 | 1_w0 | 2.965 | 2.955 |
| ss_125 | 2_r0 | 6.095 | 6.095 |
| ss_125 | 3_w1 | 12.935 | 12.925 |
| ss_125 | 4_r1 | 16.095 | 16.095 |

## Static benches

The sign-off's butterfly, write and standby benches, run by `signoff sim` on each netlist through the tile's `extracted` key.

| corner | figure | full | reduced | difference | tolerance | result |
| --- | --- | --- | --- | --- | --- | --- |
| tt | hold_snm | 488.45 | 488.98 | +0.53 mV | 2 mV | within |
| tt | read_snm | 209.01 | 209.02 | +0.01 mV | 2 mV | within |
| tt | write_margin | 432.50 | 432.50 | +0.00 mV | 2 mV | within |
| tt | standby_current | 9.27 | 9.27 | +0.00 % | 2 % | within |
| ff_m40 | hold_snm | 477.18 | 477.54 | +0.36 mV | 2 mV | within |
| ff_m40 | read_snm | 214.30 | 214.22 | -0.08 mV | 2 mV | within |
| ff_m40 | write_margin | 418.12 | 420.78 | +2.66 mV | 2 mV | OUTSIDE |
| ff_m40 | standby_current | 8.08 | 8.08 | +0.01 % | 2 % | within |
| ss_125 | hold_snm | 484.66 | 485.45 | +0.79 mV | 2 mV | within |
| ss_125 | read_snm | 194.67 | 194.83 | +0.16 mV | 2 mV | within |
| ss_125 | write_margin | 457.50 | 458.12 | +0.62 mV | 2 mV | within |
| ss_125 | standby_current | 56.43 | 56.43 | +0.00 % | 2 % | within |

29 of 30 figures lie within their tolerance.
Outside: write_margin at ff_m40.

## Three extractions

`signoff extract` was run three times on the same layout. Magic numbers the pieces afresh on each run, so the three netlists differ line by line, and each was reduced on its own.

| extraction | differing lines against the first | SHA-256 of the reduced netlist |
| --- | --- | --- |
| first | 0 | 6f868bb6364019a9 |
| second | 32027 | 6f868bb6364019a9 |
| third | 29809 | 6f868bb6364019a9 |

The three reduced netlists are identical.

## Second extraction

Every static figure came from the first extraction.

## Bit line coupling grounded

The same window on the reduction with every coupling below 0.5 of the smaller net's total grounded at both ends, which grounds bl7 to bl8, against the full netlist. It must fall outside.

| corner | figure | full | grounded | difference | tolerance | result |
| --- | --- | --- | --- | --- | --- | --- |
| tt | peak_1_w0_ua | 269.22 | 260.28 | -3.32 % | 5 % | within |
| tt | peak_2_r0_ua | 287.39 | 91.90 | -68.02 % | 5 % | OUTSIDE |
| tt | peak_3_w1_ua | 470.20 | 484.37 | +3.01 % | 5 % | within |
| tt | peak_4_r1_ua | 294.01 | 90.54 | -69.21 % | 5 % | OUTSIDE |
| tt | split_2_r0_mv | 669.38 | 510.15 | -23.79 % | 5 % | OUTSIDE |
| tt | split_4_r1_mv | 676.45 | 516.04 | -23.71 % | 5 % | OUTSIDE |
| ff_m40 | peak_1_w0_ua | 373.79 | 357.42 | -4.38 % | 5 % | within |
| ff_m40 | peak_2_r0_ua | 346.19 | 116.97 | -66.21 % | 5 % | OUTSIDE |
| ff_m40 | peak_3_w1_ua | 660.69 | 658.61 | -0.31 % | 5 % | within |
| ff_m40 | peak_4_r1_ua | 350.35 | 115.37 | -67.07 % | 5 % | OUTSIDE |
| ff_m40 | split_2_r0_mv | 1111.60 | 972.79 | -12.49 % | 5 % | OUTSIDE |
| ff_m40 | split_4_r1_mv | 1115.37 | 980.99 | -12.05 % | 5 % | OUTSIDE |
| ss_125 | peak_1_w0_ua | 157.50 | 160.68 | +2.02 % | 5 % | within |
| ss_125 | peak_2_r0_ua | 235.57 | 71.96 | -69.45 % | 5 % | OUTSIDE |
| ss_125 | peak_3_w1_ua | 287.55 | 301.76 | +4.94 % | 5 % | within |
| ss_125 | peak_4_r1_ua | 242.32 | 70.76 | -70.80 % | 5 % | OUTSIDE |
| ss_125 | split_2_r0_mv | 174.35 | 123.93 | -28.92 % | 5 % | OUTSIDE |
| ss_125 | split_4_r1_mv | 171.99 | 124.74 | -27.47 % | 5 % | OUTSIDE |

12 of 18 figures fall outside their tolerance.

## Write margin at 1 mV steps

Made by `taskset -c 3-7 python3 -m skysizer.reduction_write -j 5` at commit e2f0626. The sign-off's write deck with 1 us steps in place of 5 us, so its margin lies on a grid of about 1 mV, on both netlists. The interpolated crossing of Q and QB is given beside it.

| corner | full | reduced | difference | tolerance | result | crossing, full | crossing, reduced |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 433.68 | 434.77 | +1.09 mV | 2 mV | within | 433.68 | 434.78 |
| ff_m40 | 419.50 | 420.50 | +1.00 mV | 2 mV | within | 420.13 | 421.13 |
| ss_125 | 457.62 | 458.50 | +0.88 mV | 2 mV | within | 457.94 | 459.12 |

3 of 3 write margins lie within their tolerance.
