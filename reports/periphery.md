# Periphery characterisation

Made by `python3 -m skysizer.periphery characterise -j 8` at commit 34af0bc, on the cells as extracted by `signoff extract`.

The precharge restore is measured from PRE_N at half VDD to BL at 95 % of VDD, on one column of 16 extracted bitcells (checkerboard states by .ic, word lines low) with the extracted precharge and write driver. precharge_ns starts from BL at 0 V and BLB at VDD, as after a write. precharge_both_low_ns starts with both lines at 0 V, where the equaliser carries no current and one pull-up restores each line.
The pull-ups are 0.30/0.13 um, sized at the slower of ss_m40 and ss_125 for a bit line load of 12.60 fF (found at ss_m40) by integrating C dV / I over the PMOS table current, without the equaliser's help. The load is the charge of 16 extracted bitcells over a slow ramp of the bit line in ngspice, plus the drains of the periphery devices from the same run and the bitcell's own bit line wiring per um over the periphery's height. The equaliser takes the pull-up width, so all three devices share one diffusion.
At ss_m40 the table integral gives 0.390 ns and the RC estimate ln(20) R C, with R the pull-up's Vds / I averaged over the swing from the table, gives 0.520 ns, against 0.392 ns simulated with both lines low. The RC estimate reads high because the pull-up stays saturated over most of the swing.
Standby at tt with PRE_N, WE and D low: precharge 0.111 nA from its VDD, which includes the bit line leakage of the 16 cells and of the write driver's stacks; write driver 0.0156 nA from its own VDD; the 16 cells 0.156 nA from VDD_CELL.
The write is measured from WE at half VDD, with the precharge off and both bit lines at VDD, on one column of 16 extracted bitcells. Row 8's word line rises with WE and that cell holds the value opposite to the one written. writeN_pull_ns ends at the pulled line at 10 % of VDD and writeN_flip_ns where the cell's Q and QB cross. free_pull_ns is the same pull of 0 with every word line low.
The two devices of each stack are 0.36/0.13 um, sized at the slower of ss_m40 and ss_125 for 12.53 fF (found at ss_m40) by integrating C dV / I over the series current of the NMOS tables, less the selected cell's pull-up taken fully on until the bit line reaches the cell's predicted write margin. The inverter on D is 0.30 um wide in both devices, because D settles before WE rises.
At ss_m40 the hand estimate C dV / I, with the stack current from the tables at the middle of the swing, gives 0.244 ns against 0.281 ns simulated with no cell fighting. The selected cell lengthens the pull to 0.374 ns, and the sizing's bound on that gives 0.477 ns.
The offset is the BL minus BLB split about VDD at which the latch decides the other way, found by 16 bisection steps between -150 and 150 mV in one ngspice run for each seed, with ideal bit line sources behind the isolation devices. 200 seeds (1 to 200) were run at tt and 40 at each other corner.
The Pelgrom estimate of the pair alone, sqrt(2) x 4.06 mV um / sqrt(W L), is 17.9 mV; the measured sigma at tt is 18.2 mV (1.01 of it).
The resolution time runs from SAE's 50 % crossing to Q's, reading a 1 and then a 0 from a column of 16 extracted bitcells (even rows store 1), with SAE triggered once the split reaches the corner's required split and rising through a 15 ps RC. resolve_ns is the slower of the two reads. A 1 passes the SBN buffer, the SETN gate and the set PMOS, and a 0 the SN buffer and the pull-down stack.
Split at SAE and the two reads: tt 80.1 mV for 80.3 mV, 1 in 0.352 ns, 0 in 0.316 ns; ff_m40 81.8 mV for 82.4 mV, 1 in 0.267 ns, 0 in 0.239 ns; ff_125 82.0 mV for 80.1 mV, 1 in 0.276 ns, 0 in 0.248 ns; ss_m40 81.9 mV for 81.5 mV, 1 in 0.469 ns, 0 in 0.430 ns; ss_125 80.4 mV for 80.5 mV, 1 in 0.461 ns, 0 in 0.417 ns.
Q held: after each read the bit line on Q's side is pulled to 0 V for 0.4 ns with SAE low and then precharged; hold_ok is 1 when Q stays within 10 % of its rail throughout, and hold_droop_mv is the largest excursion.
Standby is SAE and PRE_N low with both bit lines at VDD, the larger of the Q = 1 and Q = 0 operating points; the table estimate (off devices, floating tail, NMOS gate current) is 0.132 nA against 0.142 nA simulated.
The row decoder is characterised on its extracted netlist with 16 extracted bitcells on every word line, joined by the Metal2 resistance of one cell pitch (1.18 ohm) and set to a checkerboard by .ic, bit lines at VDD. Rise, WLEN delay and the unselected peak come from one transient that selects row 5, moves to row 6 while WLEN is low and to row 7 while it is high. The function run steps through all 16 addresses with a WLEN pulse each and counts, with WLEN high and after it falls, the lines that differ from the decoded address.
Word line rise in ns, extracted against the table estimate C times the integral of dV/I of the driver PMOS (30 fF, no input slope): tt 0.115 against 0.081, ff_m40 0.089 against 0.059, ff_125 0.102 against 0.066, ss_m40 0.128 against 0.094, ss_125 0.148 against 0.105.

| cell | figure | corner | value | unit | limit | met |
| --- | --- | --- | --- | --- | --- | --- |
| sram6t_precharge | precharge_ns | tt | 0.2423 | ns | max 0.5 | yes |
| sram6t_precharge | precharge_both_low_ns | tt | 0.3386 | ns |  |  |
| sram6t_precharge | precharge_ns | ff_m40 | 0.1772 | ns | max 0.5 | yes |
| sram6t_precharge | precharge_both_low_ns | ff_m40 | 0.2468 | ns |  |  |
| sram6t_precharge | precharge_ns | ff_125 | 0.2001 | ns | max 0.5 | yes |
| sram6t_precharge | precharge_both_low_ns | ff_125 | 0.2771 | ns |  |  |
| sram6t_precharge | precharge_ns | ss_m40 | 0.278 | ns | max 0.5 | yes |
| sram6t_precharge | precharge_both_low_ns | ss_m40 | 0.3915 | ns |  |  |
| sram6t_precharge | precharge_ns | ss_125 | 0.317 | ns | max 0.5 | yes |
| sram6t_precharge | precharge_both_low_ns | ss_125 | 0.4439 | ns |  |  |
| sram6t_precharge | standby_na | tt | 0.1107 | nA |  |  |
| sram6t_write_driver | write0_pull_ns | tt | 0.3297 | ns | max 0.5 | yes |
| sram6t_write_driver | write0_flip_ns | tt | 0.2647 | ns |  |  |
| sram6t_write_driver | write1_pull_ns | tt | 0.32 | ns | max 0.5 | yes |
| sram6t_write_driver | write1_flip_ns | tt | 0.2568 | ns |  |  |
| sram6t_write_driver | free_pull_ns | tt | 0.242 | ns |  |  |
| sram6t_write_driver | write0_pull_ns | ff_m40 | 0.2863 | ns | max 0.5 | yes |
| sram6t_write_driver | write0_flip_ns | ff_m40 | 0.2286 | ns |  |  |
| sram6t_write_driver | write1_pull_ns | ff_m40 | 0.276 | ns | max 0.5 | yes |
| sram6t_write_driver | write1_flip_ns | ff_m40 | 0.2204 | ns |  |  |
| sram6t_write_driver | free_pull_ns | ff_m40 | 0.197 | ns |  |  |
| sram6t_write_driver | write0_pull_ns | ff_125 | 0.328 | ns | max 0.5 | yes |
| sram6t_write_driver | write0_flip_ns | ff_125 | 0.2507 | ns |  |  |
| sram6t_write_driver | write1_pull_ns | ff_125 | 0.3166 | ns | max 0.5 | yes |
| sram6t_write_driver | write1_flip_ns | ff_125 | 0.2418 | ns |  |  |
| sram6t_write_driver | free_pull_ns | ff_125 | 0.2378 | ns |  |  |
| sram6t_write_driver | write0_pull_ns | ss_m40 | 0.3735 | ns | max 0.5 | yes |
| sram6t_write_driver | write0_flip_ns | ss_m40 | 0.317 | ns |  |  |
| sram6t_write_driver | write1_pull_ns | ss_m40 | 0.3647 | ns | max 0.5 | yes |
| sram6t_write_driver | write1_flip_ns | ss_m40 | 0.3086 | ns |  |  |
| sram6t_write_driver | free_pull_ns | ss_m40 | 0.2809 | ns |  |  |
| sram6t_write_driver | write0_pull_ns | ss_125 | 0.426 | ns | max 0.5 | yes |
| sram6t_write_driver | write0_flip_ns | ss_125 | 0.339 | ns |  |  |
| sram6t_write_driver | write1_pull_ns | ss_125 | 0.4151 | ns | max 0.5 | yes |
| sram6t_write_driver | write1_flip_ns | ss_125 | 0.3303 | ns |  |  |
| sram6t_write_driver | free_pull_ns | ss_125 | 0.3252 | ns |  |  |
| sram6t_write_driver | standby_na | tt | 0.01557 | nA |  |  |
| sram6t_sense_amp | offset_mean_mv | tt | -0.8466 | mV |  |  |
| sram6t_sense_amp | offset_sigma_mv | tt | 18.16 | mV |  |  |
| sram6t_sense_amp | offset_mean_minus_3sigma_mv | tt | -55.32 | mV |  |  |
| sram6t_sense_amp | offset_mean_plus_3sigma_mv | tt | 53.63 | mV |  |  |
| sram6t_sense_amp | offset_worst_mv | tt | 51.68 | mV |  |  |
| sram6t_sense_amp | required_split_mv | tt | 80.32 | mV |  |  |
| sram6t_sense_amp | offset_mean_mv | ff_m40 | -1.038 | mV |  |  |
| sram6t_sense_amp | offset_sigma_mv | ff_m40 | 18.8 | mV |  |  |
| sram6t_sense_amp | offset_mean_minus_3sigma_mv | ff_m40 | -57.44 | mV |  |  |
| sram6t_sense_amp | offset_mean_plus_3sigma_mv | ff_m40 | 55.36 | mV |  |  |
| sram6t_sense_amp | offset_worst_mv | ff_m40 | 42.51 | mV |  |  |
| sram6t_sense_amp | required_split_mv | ff_m40 | 82.44 | mV |  |  |
| sram6t_sense_amp | offset_mean_mv | ff_125 | -0.9964 | mV |  |  |
| sram6t_sense_amp | offset_sigma_mv | ff_125 | 18.04 | mV |  |  |
| sram6t_sense_amp | offset_mean_minus_3sigma_mv | ff_125 | -55.13 | mV |  |  |
| sram6t_sense_amp | offset_mean_plus_3sigma_mv | ff_125 | 53.14 | mV |  |  |
| sram6t_sense_amp | offset_worst_mv | ff_125 | -38.61 | mV |  |  |
| sram6t_sense_amp | required_split_mv | ff_125 | 80.13 | mV |  |  |
| sram6t_sense_amp | offset_mean_mv | ss_m40 | -0.5911 | mV |  |  |
| sram6t_sense_amp | offset_sigma_mv | ss_m40 | 18.62 | mV |  |  |
| sram6t_sense_amp | offset_mean_minus_3sigma_mv | ss_m40 | -56.45 | mV |  |  |
| sram6t_sense_amp | offset_mean_plus_3sigma_mv | ss_m40 | 55.27 | mV |  |  |
| sram6t_sense_amp | offset_worst_mv | ss_m40 | 42.62 | mV |  |  |
| sram6t_sense_amp | required_split_mv | ss_m40 | 81.45 | mV |  |  |
| sram6t_sense_amp | offset_mean_mv | ss_125 | -0.6993 | mV |  |  |
| sram6t_sense_amp | offset_sigma_mv | ss_125 | 18.26 | mV |  |  |
| sram6t_sense_amp | offset_mean_minus_3sigma_mv | ss_125 | -55.47 | mV |  |  |
| sram6t_sense_amp | offset_mean_plus_3sigma_mv | ss_125 | 54.07 | mV |  |  |
| sram6t_sense_amp | offset_worst_mv | ss_125 | 39.44 | mV |  |  |
| sram6t_sense_amp | required_split_mv | ss_125 | 80.47 | mV |  |  |
| sram6t_sense_amp | resolve_ns | tt | 0.3525 | ns | max 0.5 | yes |
| sram6t_sense_amp | hold_ok | tt | 1 |  | min 1 | yes |
| sram6t_sense_amp | hold_droop_mv | tt | 4.948 | mV |  |  |
| sram6t_sense_amp | resolve_ns | ff_m40 | 0.2672 | ns | max 0.5 | yes |
| sram6t_sense_amp | hold_ok | ff_m40 | 1 |  | min 1 | yes |
| sram6t_sense_amp | hold_droop_mv | ff_m40 | 12.35 | mV |  |  |
| sram6t_sense_amp | resolve_ns | ff_125 | 0.2756 | ns | max 0.5 | yes |
| sram6t_sense_amp | hold_ok | ff_125 | 1 |  | min 1 | yes |
| sram6t_sense_amp | hold_droop_mv | ff_125 | 26.52 | mV |  |  |
| sram6t_sense_amp | resolve_ns | ss_m40 | 0.469 | ns | max 0.5 | yes |
| sram6t_sense_amp | hold_ok | ss_m40 | 1 |  | min 1 | yes |
| sram6t_sense_amp | hold_droop_mv | ss_m40 | 3.409 | mV |  |  |
| sram6t_sense_amp | resolve_ns | ss_125 | 0.4605 | ns | max 0.5 | yes |
| sram6t_sense_amp | hold_ok | ss_125 | 1 |  | min 1 | yes |
| sram6t_sense_amp | hold_droop_mv | ss_125 | 3.247 | mV |  |  |
| sram6t_sense_amp | standby_na | tt | 0.1419 | nA |  |  |
| sram6t_row_decoder | word line rise, far end, 10-90 % | tt | 0.1154 | ns | max 0.2 | yes |
| sram6t_row_decoder | WLEN to word line, 50 % | tt | 0.4262 | ns |  |  |
| sram6t_row_decoder | unselected word line peak | tt | 3.87 | mV | max 100 | yes |
| sram6t_row_decoder | wrong word lines over 16 addresses | tt | 0 | lines | max 0 | yes |
| sram6t_row_decoder | word line rise, far end, 10-90 % | ff_m40 | 0.08874 | ns | max 0.2 | yes |
| sram6t_row_decoder | WLEN to word line, 50 % | ff_m40 | 0.3428 | ns |  |  |
| sram6t_row_decoder | unselected word line peak | ff_m40 | 4.357 | mV | max 100 | yes |
| sram6t_row_decoder | wrong word lines over 16 addresses | ff_m40 | 0 | lines | max 0 | yes |
| sram6t_row_decoder | word line rise, far end, 10-90 % | ff_125 | 0.1016 | ns | max 0.2 | yes |
| sram6t_row_decoder | WLEN to word line, 50 % | ff_125 | 0.3668 | ns |  |  |
| sram6t_row_decoder | unselected word line peak | ff_125 | 5.064 | mV | max 100 | yes |
| sram6t_row_decoder | wrong word lines over 16 addresses | ff_125 | 0 | lines | max 0 | yes |
| sram6t_row_decoder | word line rise, far end, 10-90 % | ss_m40 | 0.1279 | ns | max 0.2 | yes |
| sram6t_row_decoder | WLEN to word line, 50 % | ss_m40 | 0.5144 | ns |  |  |
| sram6t_row_decoder | unselected word line peak | ss_m40 | 3.377 | mV | max 100 | yes |
| sram6t_row_decoder | wrong word lines over 16 addresses | ss_m40 | 0 | lines | max 0 | yes |
| sram6t_row_decoder | word line rise, far end, 10-90 % | ss_125 | 0.1483 | ns | max 0.2 | yes |
| sram6t_row_decoder | WLEN to word line, 50 % | ss_125 | 0.5458 | ns |  |  |
| sram6t_row_decoder | unselected word line peak | ss_125 | 3.85 | mV | max 100 | yes |
| sram6t_row_decoder | wrong word lines over 16 addresses | ss_125 | 0 | lines | max 0 | yes |
| sram6t_row_decoder | standby current, WLEN low | tt | 3.625 | nA |  |  |
