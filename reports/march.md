# Full March on the reduced tile

Made by `taskset -c 3-7 python3 -m skysizer.march_full -j 5 --background alternating` at commit 51f8d17.

The 192 operations of the March on all 16 rows at a 2.5 ns cycle, with the package model on VDD_CELL, in slices of at most 40 operations that start from the March's own array state. A slice's end mismatch counts the cells that do not hold, at least 0.9 VDD_CELL apart, the state from which the next slice starts. The split is the smallest bit line split at SAE's half-supply crossing over every column and read, positive toward the expected bit.

| background | corner | slices | read errors | end mismatch | smallest split (mV) | CPU s |
| --- | --- | --- | --- | --- | --- | --- |
| alternating | tt | 6 | 0 | 0 | 417.5 | 3497 |
| alternating | ff_m40 | 6 | 0 | 0 | 769.8 | 3337 |
| alternating | ff_125 | 6 | 0 | 0 | 656.3 | 3418 |
| alternating | ss_m40 | 6 | 0 | 0 | 137.3 | 3352 |
| alternating | ss_125 | 6 | 0 | 0 | 107.2 | 3414 |

Pin-current and bond-wire peaks and quiescent current by operation, over every corner and background (uA):

| operation | lowest pin peak | highest pin peak | highest bond-wire peak | highest quiescent |
| --- | --- | --- | --- | --- |
| r0 | 86.0 | 526.1 | 801.8 | 42.59 |
| r1 | 87.7 | 528.0 | 804.0 | 43.28 |
| w0 | 131.6 | 751.0 | 1016.7 | 33.89 |
| w1 | 289.2 | 751.0 | 1017.0 | 33.94 |
