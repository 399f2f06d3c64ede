# Cost of the extracted tile

Made by `make cost (python3 -m skysizer.costprobe)` at commit 47cd19a (branch cost; the same code is b075787 on main), on a machine with 8 cores (nproc).

The bench benches/tile_cost.sp runs the extracted sram6t_16x16 (Magic, R and C parasitics) at tt and 27 C with KLU and a 10 ps maximum step. VDD_CELL is fed from an ideal 1.2 V source through 0.1 ohm and a 1 nH bond wire, with 500 fF from the pad to ground and a 0 V source between the pad and the pin that measures its current. VDD is an ideal source. Every cell and output latch is set to a checkerboard by .ic, and the operating point is solved with them (no uic). Row 7 sees write 1, read, write 0, read, 5 ns an operation with every D bit driven, and a shorter run stops after the first operations. The runs save only the storage nodes, the output latches and the supplies.

Each run is one ngspice process with one thread, run one at a time. The thread count is set in the deck (set num_threads=1), because ngspice 45 starts two OpenMP threads by default and does not read OMP_NUM_THREADS. CPU time is the user and system time of that process (getrusage of the children), wall time is measured around it. The pinned runs are started under `taskset -c 0,1`. The machine was shared with other simulations, so the one-minute load average is given at the start and at the end of each run.

| length (ns) | cores | CPU (s) | wall (s) | time points | load at start | load at end |
| --- | --- | --- | --- | --- | --- | --- |
| 5 | any | 243.3 | 243.6 | 526 | 11.5 | 16.1 |
| 20 | any | 763.3 | 764.4 | 2128 | 16.1 | 11.9 |
| 5 | 0,1 | 232.9 | 233.2 | 526 | 11.9 | 12.2 |
| 20 | 0,1 | 705.5 | 706.2 | 2128 | 12.2 | 11.8 |

Setup (parsing, model set-up and the initial operating point) and the cost of each simulated ns follow from the two lengths, as the difference of the CPU times over the difference of the lengths.

| cores | setup CPU (s) | CPU per ns (s) | setup wall (s) | wall per ns (s) |
| --- | --- | --- | --- | --- |
| any | 70.0 | 34.67 | 70.0 | 34.72 |
| 0,1 | 75.3 | 31.51 | 75.5 | 31.53 |

ngspice's own accounting (rusage all) splits each run as below, in CPU seconds. The operating point is the analysis time less the transient time, a direct check of the setup above. The transient time holds the loading of the devices into the matrix, its factoring and the solve, besides the time step control.

| length (ns) | cores | equations | operating point (s) | transient (s) | load (s) | factor (s) | solve (s) | iterations | rejected points |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 5 | any | 14175 | 74.8 | 164.0 | 20.7 | 138.3 | 2.6 | 1314 | 0 |
| 20 | any | 14175 | 75.9 | 683.5 | 84.6 | 580.1 | 10.4 | 5628 | 0 |
| 5 | 0,1 | 14175 | 80.7 | 147.6 | 18.3 | 124.9 | 2.2 | 1314 | 0 |
| 20 | 0,1 | 14175 | 70.9 | 631.0 | 77.7 | 536.0 | 9.4 | 5628 | 0 |

Every run started with all 256 cells and 16 output latches in their set state, and ended as below. q - qb of a cell is taken at the last time point, r7c6 and r7c7 are on the accessed row and r8c7 is not. The pin current is the largest magnitude through the VDD_CELL pin.

| length (ns) | cores | r7c6 q - qb (V) | r7c7 q - qb (V) | r8c7 q - qb (V) | Q7 max (V) | Q7 end (V) | VDD_CELL pin peak (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 5 | any | 1.200 | 1.200 | 1.200 | 0.001 | 0.000 | 256.7 |
| 20 | any | -1.200 | -1.200 | 1.200 | 1.276 | 0.000 | 497.6 |
| 5 | 0,1 | 1.200 | 1.200 | 1.200 | 0.001 | 0.000 | 256.7 |
| 20 | 0,1 | -1.200 | -1.200 | 1.200 | 1.276 | 0.000 | 497.6 |
