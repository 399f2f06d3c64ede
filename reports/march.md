# Full March on the reduced tile

Made by `python3 -m skysizer.march_full, the alternating slices run from 008bbff and the solid ones from e9fbd85 under taskset -c 3-7 with -j 5, the report written from their kept summaries` at commit 871d15b.

The 192 operations of the March on all 16 rows at a 2.5 ns cycle, with the package model on VDD_CELL, in slices of at most 40 operations that start from the March's own array state. A slice's end mismatch counts the cells that do not hold, at least 0.9 VDD_CELL apart, the state from which the next slice starts. The split is the smallest bit line split at SAE's half-supply crossing over every column and read, positive toward the expected bit.

| background | corner | slices | read errors | end mismatch | smallest split (mV) | CPU s |
| --- | --- | --- | --- | --- | --- | --- |
| alternating | tt | 6 | 0 | 0 | 417.5 | 3497 |
| alternating | ff_m40 | 6 | 0 | 0 | 769.8 | 3337 |
| alternating | ff_125 | 6 | 0 | 0 | 656.3 | 3418 |
| alternating | ss_m40 | 6 | 0 | 0 | 137.3 | 3352 |
| alternating | ss_125 | 6 | 0 | 0 | 107.2 | 3414 |
| solid | tt | 6 | 0 | 0 | 610.3 | 3398 |
| solid | ff_m40 | 6 | 0 | 0 | 1058.1 | 3408 |
| solid | ff_125 | 6 | 0 | 0 | 913.4 | 3633 |
| solid | ss_m40 | 6 | 0 | 0 | 212.6 | 3533 |
| solid | ss_125 | 6 | 0 | 0 | 169.4 | 3532 |

Pin-current and bond-wire peaks and quiescent current by operation, over every corner and background (uA):

| operation | lowest pin peak | highest pin peak | highest bond-wire peak | highest quiescent |
| --- | --- | --- | --- | --- |
| r0 | 56.6 | 570.6 | 933.4 | 42.59 |
| r1 | 62.2 | 561.9 | 912.6 | 43.28 |
| w0 | 131.6 | 776.3 | 1036.8 | 33.89 |
| w1 | 256.3 | 751.0 | 1017.0 | 33.94 |
