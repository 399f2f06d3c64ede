# Periphery characterisation

Made by `make periphery` at commit 1bdd761, on the cells as extracted by `signoff extract`.

The precharge restore is measured from PRE_N at half VDD to BL at 95 % of VDD, on one column of 16 extracted bitcells (checkerboard states by .ic, word lines low) with the extracted precharge and write driver. precharge_ns starts from BL at 0 V and BLB at VDD, as after a write. precharge_both_low_ns starts with both lines at 0 V, where the equaliser carries no current and one pull-up restores each line.
The pull-ups are 0.30/0.13 um, sized at ss_m40 for a bit line load of 12.60 fF by integrating C dV / I over the PMOS table current, without the equaliser's help. The load is the charge of 16 extracted bitcells over a slow ramp of the bit line in ngspice, plus the drains of the periphery devices from the same run and the bitcell's own bit line wiring per um over the periphery's height. The equaliser takes the pull-up width, so all three devices share one diffusion.
At ss_m40 the table integral gives 0.390 ns and the RC estimate ln(20) R C, with R the pull-up's Vds / I averaged over the swing from the table, gives 0.520 ns, against 0.392 ns simulated with both lines low. The RC estimate reads high because the pull-up stays saturated over most of the swing.
Standby at tt with PRE_N, WE and D low: precharge 0.111 nA from its VDD, which includes the bit line leakage of the 16 cells and of the write driver's stacks; write driver 0.0156 nA from its own VDD; the 16 cells 0.156 nA from VDD_CELL.
The write is measured from WE at half VDD, with the precharge off and both bit lines at VDD, on one column of 16 extracted bitcells. Row 8's word line rises with WE and that cell holds the value opposite to the one written. writeN_pull_ns ends at the pulled line at 10 % of VDD and writeN_flip_ns where the cell's Q and QB cross. free_pull_ns is the same pull of 0 with every word line low.
The two devices of each stack are 0.36/0.13 um, sized at ss_m40 for 12.53 fF by integrating C dV / I over the series current of the NMOS tables, less the selected cell's pull-up taken fully on until the bit line reaches the cell's predicted write margin. The inverter on D is 0.30 um wide in both devices, because D settles before WE rises.
At ss_m40 the hand estimate C dV / I, with the stack current from the tables at the middle of the swing, gives 0.244 ns against 0.282 ns simulated with no cell fighting. The selected cell lengthens the pull to 0.375 ns, and the sizing's bound on that gives 0.477 ns.

| cell | figure | corner | value | unit | limit | met |
| --- | --- | --- | --- | --- | --- | --- |
| sram6t_precharge | precharge_ns | tt | 0.2428 | ns | max 0.5 | yes |
| sram6t_precharge | precharge_both_low_ns | tt | 0.339 | ns |  |  |
| sram6t_precharge | precharge_ns | ff_m40 | 0.1775 | ns | max 0.5 | yes |
| sram6t_precharge | precharge_both_low_ns | ff_m40 | 0.247 | ns |  |  |
| sram6t_precharge | precharge_ns | ff_125 | 0.2005 | ns | max 0.5 | yes |
| sram6t_precharge | precharge_both_low_ns | ff_125 | 0.2774 | ns |  |  |
| sram6t_precharge | precharge_ns | ss_m40 | 0.2785 | ns | max 0.5 | yes |
| sram6t_precharge | precharge_both_low_ns | ss_m40 | 0.3919 | ns |  |  |
| sram6t_precharge | precharge_ns | ss_125 | 0.3176 | ns | max 0.5 | yes |
| sram6t_precharge | precharge_both_low_ns | ss_125 | 0.4444 | ns |  |  |
| sram6t_precharge | standby_na | tt | 0.1107 | nA |  |  |
| sram6t_write_driver | write0_pull_ns | tt | 0.3308 | ns | max 0.5 | yes |
| sram6t_write_driver | write0_flip_ns | tt | 0.2657 | ns |  |  |
| sram6t_write_driver | write1_pull_ns | tt | 0.3196 | ns | max 0.5 | yes |
| sram6t_write_driver | write1_flip_ns | tt | 0.2565 | ns |  |  |
| sram6t_write_driver | free_pull_ns | tt | 0.2428 | ns |  |  |
| sram6t_write_driver | write0_pull_ns | ff_m40 | 0.2874 | ns | max 0.5 | yes |
| sram6t_write_driver | write0_flip_ns | ff_m40 | 0.2296 | ns |  |  |
| sram6t_write_driver | write1_pull_ns | ff_m40 | 0.2755 | ns | max 0.5 | yes |
| sram6t_write_driver | write1_flip_ns | ff_m40 | 0.22 | ns |  |  |
| sram6t_write_driver | free_pull_ns | ff_m40 | 0.1976 | ns |  |  |
| sram6t_write_driver | write0_pull_ns | ff_125 | 0.3293 | ns | max 0.5 | yes |
| sram6t_write_driver | write0_flip_ns | ff_125 | 0.2517 | ns |  |  |
| sram6t_write_driver | write1_pull_ns | ff_125 | 0.316 | ns | max 0.5 | yes |
| sram6t_write_driver | write1_flip_ns | ff_125 | 0.2413 | ns |  |  |
| sram6t_write_driver | free_pull_ns | ff_125 | 0.2386 | ns |  |  |
| sram6t_write_driver | write0_pull_ns | ss_m40 | 0.3747 | ns | max 0.5 | yes |
| sram6t_write_driver | write0_flip_ns | ss_m40 | 0.3181 | ns |  |  |
| sram6t_write_driver | write1_pull_ns | ss_m40 | 0.3645 | ns | max 0.5 | yes |
| sram6t_write_driver | write1_flip_ns | ss_m40 | 0.3084 | ns |  |  |
| sram6t_write_driver | free_pull_ns | ss_m40 | 0.2819 | ns |  |  |
| sram6t_write_driver | write0_pull_ns | ss_125 | 0.4274 | ns | max 0.5 | yes |
| sram6t_write_driver | write0_flip_ns | ss_125 | 0.3401 | ns |  |  |
| sram6t_write_driver | write1_pull_ns | ss_125 | 0.4147 | ns | max 0.5 | yes |
| sram6t_write_driver | write1_flip_ns | ss_125 | 0.33 | ns |  |  |
| sram6t_write_driver | free_pull_ns | ss_125 | 0.3263 | ns |  |  |
| sram6t_write_driver | standby_na | tt | 0.01557 | nA |  |  |
