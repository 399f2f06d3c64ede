# Cost of the extracted tile

Made by `taskset -c 2,3 python3 -m skysizer.costprobe --pinned 2,3` at commit 7aa38f4, with changes not yet committed in the working tree, on a machine with 2 cores (nproc).

The bench benches/tile_cost.sp runs sram6t_16x16 at tt and 27 C with KLU and a 10 ps maximum step, on two netlists of the same layout. The full one is Magic's R and C extraction in build/extracted/sram6t_16x16.spice, and the reduced one is its reduction by skysizer.reduce in build/reduced/sram6t_16x16.spice. The deck is the same for both, and the runner writes the netlist's path into its include line. VDD_CELL is fed from an ideal 1.2 V source through 0.1 ohm and a 1 nH bond wire, with 500 fF from the pad to ground and a 0 V source between the pad and the pin that measures its current. VDD is an ideal source. Every cell and output latch is set to a checkerboard by .ic, and the operating point is solved with them (no uic). Row 7 sees write 1, read, write 0, read, 5 ns an operation with every D bit driven, and a shorter run stops after the first operations. The runs save only the storage nodes, the output latches and the supplies.

Each run is one ngspice process with one thread, run one at a time. The thread count is set in the deck (set num_threads=1), because ngspice 45 starts two OpenMP threads by default and does not read OMP_NUM_THREADS. CPU time is the user and system time of that process (getrusage of the children), wall time is measured around it. The pinned runs are started under `taskset -c 2,3`. The full and the reduced netlist run back to back at each length and core setting, so the two runs behind a ratio see much the same load. The machine was shared with other simulations, so the one-minute load average is given at the start and at the end of each run.

| netlist | length (ns) | cores | CPU (s) | wall (s) | time points | load at start | load at end |
| --- | --- | --- | --- | --- | --- | --- | --- |
| full | 5 | any | 256.4 | 256.7 | 526 | 4.2 | 7.4 |
| reduced | 5 | any | 60.3 | 60.3 | 526 | 7.4 | 7.1 |
| full | 20 | any | 863.2 | 863.4 | 2128 | 7.1 | 4.4 |
| reduced | 20 | any | 160.9 | 161.0 | 2128 | 4.4 | 5.0 |
| full | 5 | 2,3 | 257.4 | 257.6 | 526 | 5.0 | 5.7 |
| reduced | 5 | 2,3 | 64.9 | 65.0 | 526 | 5.7 | 5.9 |
| full | 20 | 2,3 | 832.3 | 832.5 | 2128 | 5.9 | 5.4 |
| reduced | 20 | 2,3 | 149.7 | 149.7 | 2128 | 5.4 | 6.9 |

Setup (parsing, model set-up and the initial operating point) and the cost of each simulated ns follow from the two lengths, as the difference of the CPU times over the difference of the lengths.

| netlist | cores | setup CPU (s) | CPU per ns (s) | setup wall (s) | wall per ns (s) |
| --- | --- | --- | --- | --- | --- |
| full | any | 54.2 | 40.45 | 54.5 | 40.44 |
| full | 2,3 | 65.8 | 38.32 | 65.9 | 38.33 |
| reduced | any | 26.8 | 6.70 | 26.8 | 6.71 |
| reduced | 2,3 | 36.7 | 5.65 | 36.8 | 5.65 |

Each CPU figure of the reduced netlist is divided below by the same figure of the full one, on the same core setting and from this run. The waveforms of the two netlists are compared by `make reduction`, which writes reports/reduction.md.

| cores | setup CPU, reduced / full | CPU per ns, reduced / full |
| --- | --- | --- |
| any | 0.494 | 0.166 |
| 2,3 | 0.558 | 0.147 |

ngspice's own accounting (rusage all) splits each run as below, in CPU seconds. The operating point is the analysis time less the transient time, a direct check of the setup above. The transient time holds the loading of the devices into the matrix, its factoring and the solve, besides the time step control.

| netlist | length (ns) | cores | equations | operating point (s) | transient (s) | load (s) | factor (s) | solve (s) | iterations | rejected points |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| full | 5 | any | 14175 | 78.9 | 173.5 | 22.1 | 145.5 | 3.5 | 1333 | 0 |
| reduced | 5 | any | 9863 | 27.2 | 29.1 | 18.7 | 8.4 | 0.5 | 1299 | 0 |
| full | 20 | any | 14175 | 90.8 | 768.1 | 97.5 | 646.4 | 13.6 | 5608 | 0 |
| reduced | 20 | any | 9863 | 32.9 | 122.9 | 79.9 | 35.1 | 2.1 | 5599 | 0 |
| full | 5 | 2,3 | 14175 | 93.3 | 159.3 | 20.0 | 134.0 | 2.7 | 1333 | 0 |
| reduced | 5 | 2,3 | 9863 | 31.1 | 29.7 | 19.2 | 8.5 | 0.5 | 1299 | 0 |
| full | 20 | 2,3 | 14175 | 83.8 | 743.5 | 94.7 | 625.6 | 13.0 | 5608 | 0 |
| reduced | 20 | 2,3 | 9863 | 29.1 | 116.4 | 75.5 | 33.7 | 2.0 | 5599 | 0 |

Every run started with all 256 cells and 16 output latches in their set state, and ended as below. q - qb of a cell is taken at the last time point, r7c6 and r7c7 are on the accessed row and r8c7 is not. The pin current is the largest magnitude through the VDD_CELL pin.

| netlist | length (ns) | cores | r7c6 q - qb (V) | r7c7 q - qb (V) | r8c7 q - qb (V) | Q7 max (V) | Q7 end (V) | VDD_CELL pin peak (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| full | 5 | any | 1.200 | 1.200 | 1.200 | 0.001 | 0.000 | 256.9 |
| reduced | 5 | any | 1.200 | 1.200 | 1.200 | 0.001 | 0.000 | 259.8 |
| full | 20 | any | -1.200 | -1.200 | 1.200 | 1.276 | 0.000 | 497.7 |
| reduced | 20 | any | -1.200 | -1.200 | 1.200 | 1.275 | 0.000 | 499.5 |
| full | 5 | 2,3 | 1.200 | 1.200 | 1.200 | 0.001 | 0.000 | 256.9 |
| reduced | 5 | 2,3 | 1.200 | 1.200 | 1.200 | 0.001 | 0.000 | 259.8 |
| full | 20 | 2,3 | -1.200 | -1.200 | 1.200 | 1.276 | 0.000 | 497.7 |
| reduced | 20 | 2,3 | -1.200 | -1.200 | 1.200 | 1.275 | 0.000 | 499.5 |
