# Periphery characterisation

Made by `make periphery` at commit 1749b45, on the cells as extracted by `signoff extract`.

The offset is the BL minus BLB split about VDD at which the latch decides the other way, found by 16 bisection steps between -150 and 150 mV in one ngspice run for each seed, with ideal bit line sources behind the isolation devices. 200 seeds (1 to 200) were run at tt and 40 at each other corner.
The Pelgrom estimate of the pair alone, sqrt(2) x 4.06 mV um / sqrt(W L), is 17.9 mV; the measured sigma at tt is 19.0 mV (1.06 of it).
The resolution time runs from SAE's 50 % crossing to Q's, reading a 1 and then a 0 from a column of 16 extracted bitcells (even rows store 1), with SAE triggered once the split reaches the corner's required split and rising through a 15 ps RC; resolve_ns is the slower read, which is the 0, where Q falls only after QN rises.
Split at SAE and the two reads: tt 84.8 mV for 86.1 mV, 1 in 0.365 ns, 0 in 0.475 ns; ff_m40 81.4 mV for 81.3 mV, 1 in 0.279 ns, 0 in 0.360 ns; ff_125 80.5 mV for 80.2 mV, 1 in 0.287 ns, 0 in 0.371 ns; ss_m40 78.5 mV for 79.4 mV, 1 in 0.507 ns, 0 in 0.678 ns; ss_125 79.8 mV for 79.6 mV, 1 in 0.482 ns, 0 in 0.671 ns.
Q held: after each read the bit line on Q's side is pulled to 0 V for 0.4 ns with SAE low and then precharged; hold_ok is 1 when Q stays within 10 % of its rail throughout, and hold_droop_mv is the largest excursion.
Standby is SAE low with both bit lines at VDD, the larger of the Q = 1 and Q = 0 operating points; the table estimate (off devices, floating tail, NMOS gate current) is 0.161 nA against 0.141 nA simulated.

| cell | figure | corner | value | unit | limit | met |
| --- | --- | --- | --- | --- | --- | --- |
| sram6t_sense_amp | offset_mean_mv | tt | -4.215 | mV |  |  |
| sram6t_sense_amp | offset_sigma_mv | tt | 18.97 | mV |  |  |
| sram6t_sense_amp | offset_mean_minus_3sigma_mv | tt | -61.13 | mV |  |  |
| sram6t_sense_amp | offset_mean_plus_3sigma_mv | tt | 52.7 | mV |  |  |
| sram6t_sense_amp | offset_worst_mv | tt | -50.01 | mV |  |  |
| sram6t_sense_amp | required_split_mv | tt | 86.13 | mV |  |  |
| sram6t_sense_amp | offset_mean_mv | ff_m40 | -4.016 | mV |  |  |
| sram6t_sense_amp | offset_sigma_mv | ff_m40 | 17.41 | mV |  |  |
| sram6t_sense_amp | offset_mean_minus_3sigma_mv | ff_m40 | -56.25 | mV |  |  |
| sram6t_sense_amp | offset_mean_plus_3sigma_mv | ff_m40 | 48.22 | mV |  |  |
| sram6t_sense_amp | offset_worst_mv | ff_m40 | -44.7 | mV |  |  |
| sram6t_sense_amp | required_split_mv | ff_m40 | 81.25 | mV |  |  |
| sram6t_sense_amp | offset_mean_mv | ff_125 | -3.777 | mV |  |  |
| sram6t_sense_amp | offset_sigma_mv | ff_125 | 17.15 | mV |  |  |
| sram6t_sense_amp | offset_mean_minus_3sigma_mv | ff_125 | -55.23 | mV |  |  |
| sram6t_sense_amp | offset_mean_plus_3sigma_mv | ff_125 | 47.68 | mV |  |  |
| sram6t_sense_amp | offset_worst_mv | ff_125 | -44.41 | mV |  |  |
| sram6t_sense_amp | required_split_mv | ff_125 | 80.23 | mV |  |  |
| sram6t_sense_amp | offset_mean_mv | ss_m40 | -3.694 | mV |  |  |
| sram6t_sense_amp | offset_sigma_mv | ss_m40 | 16.9 | mV |  |  |
| sram6t_sense_amp | offset_mean_minus_3sigma_mv | ss_m40 | -54.39 | mV |  |  |
| sram6t_sense_amp | offset_mean_plus_3sigma_mv | ss_m40 | 47 | mV |  |  |
| sram6t_sense_amp | offset_worst_mv | ss_m40 | -43.45 | mV |  |  |
| sram6t_sense_amp | required_split_mv | ss_m40 | 79.39 | mV |  |  |
| sram6t_sense_amp | offset_mean_mv | ss_125 | -3.82 | mV |  |  |
| sram6t_sense_amp | offset_sigma_mv | ss_125 | 16.93 | mV |  |  |
| sram6t_sense_amp | offset_mean_minus_3sigma_mv | ss_125 | -54.61 | mV |  |  |
| sram6t_sense_amp | offset_mean_plus_3sigma_mv | ss_125 | 46.97 | mV |  |  |
| sram6t_sense_amp | offset_worst_mv | ss_125 | -44.54 | mV |  |  |
| sram6t_sense_amp | required_split_mv | ss_125 | 79.61 | mV |  |  |
| sram6t_sense_amp | resolve_ns | tt | 0.4749 | ns | max 0.5 | yes |
| sram6t_sense_amp | hold_ok | tt | 1 |  | min 1 | yes |
| sram6t_sense_amp | hold_droop_mv | tt | 19.72 | mV |  |  |
| sram6t_sense_amp | resolve_ns | ff_m40 | 0.3599 | ns | max 0.5 | yes |
| sram6t_sense_amp | hold_ok | ff_m40 | 1 |  | min 1 | yes |
| sram6t_sense_amp | hold_droop_mv | ff_m40 | 22.18 | mV |  |  |
| sram6t_sense_amp | resolve_ns | ff_125 | 0.3709 | ns | max 0.5 | yes |
| sram6t_sense_amp | hold_ok | ff_125 | 1 |  | min 1 | yes |
| sram6t_sense_amp | hold_droop_mv | ff_125 | 25.86 | mV |  |  |
| sram6t_sense_amp | resolve_ns | ss_m40 | 0.6783 | ns | max 0.5 | no |
| sram6t_sense_amp | hold_ok | ss_m40 | 1 |  | min 1 | yes |
| sram6t_sense_amp | hold_droop_mv | ss_m40 | 16.72 | mV |  |  |
| sram6t_sense_amp | resolve_ns | ss_125 | 0.6712 | ns | max 0.5 | no |
| sram6t_sense_amp | hold_ok | ss_125 | 1 |  | min 1 | yes |
| sram6t_sense_amp | hold_droop_mv | ss_125 | 19.9 | mV |  |  |
| sram6t_sense_amp | standby_na | tt | 0.1409 | nA |  |  |
