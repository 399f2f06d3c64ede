# Periphery characterisation

Made by `python3 -m skysizer.periphery characterise --only sense_amp -j 3 --out reports/sense_amp.md` at commit e23c0f0, on the cells as extracted by `signoff extract`.

The offset is the BL minus BLB split about VDD at which the latch decides the other way, found by 16 bisection steps between -150 and 150 mV in one ngspice run for each seed, with ideal bit line sources behind the isolation devices. 200 seeds (1 to 200) were run at tt and 40 at each other corner.
The Pelgrom estimate of the pair alone, sqrt(2) x 4.06 mV um / sqrt(W L), is 17.9 mV; the measured sigma at tt is 19.5 mV (1.09 of it).
The resolution time runs from SAE's 50 % crossing to Q's, reading a 1 and then a 0 from a column of 16 extracted bitcells (even rows store 1), with SAE triggered once the split reaches the corner's required split and rising through a 15 ps RC. resolve_ns is the slower of the two reads. A 1 passes the SBN buffer, the SETN gate and the set PMOS, and a 0 the SN buffer and the pull-down stack.
Split at SAE and the two reads: tt 88.9 mV for 89.2 mV, 1 in 0.348 ns, 0 in 0.317 ns; ff_m40 96.6 mV for 95.5 mV, 1 in 0.260 ns, 0 in 0.233 ns; ff_125 95.1 mV for 96.4 mV, 1 in 0.268 ns, 0 in 0.241 ns; ss_m40 93.4 mV for 93.5 mV, 1 in 0.462 ns, 0 in 0.438 ns; ss_125 94.3 mV for 94.7 mV, 1 in 0.447 ns, 0 in 0.429 ns.
Q held: after each read the bit line on Q's side is pulled to 0 V for 0.4 ns with SAE low and then precharged; hold_ok is 1 when Q stays within 10 % of its rail throughout, and hold_droop_mv is the largest excursion.
Standby is SAE low with both bit lines at VDD, the larger of the Q = 1 and Q = 0 operating points; the table estimate (off devices, floating tail, NMOS gate current) is 0.132 nA against 0.117 nA simulated.

| cell | figure | corner | value | unit | limit | met |
| --- | --- | --- | --- | --- | --- | --- |
| sram6t_sense_amp | offset_mean_mv | tt | -5.743 | mV |  |  |
| sram6t_sense_amp | offset_sigma_mv | tt | 19.47 | mV |  |  |
| sram6t_sense_amp | offset_mean_minus_3sigma_mv | tt | -64.16 | mV |  |  |
| sram6t_sense_amp | offset_mean_plus_3sigma_mv | tt | 52.68 | mV |  |  |
| sram6t_sense_amp | offset_worst_mv | tt | -55.83 | mV |  |  |
| sram6t_sense_amp | required_split_mv | tt | 89.16 | mV |  |  |
| sram6t_sense_amp | offset_mean_mv | ff_m40 | -10.06 | mV |  |  |
| sram6t_sense_amp | offset_sigma_mv | ff_m40 | 20.15 | mV |  |  |
| sram6t_sense_amp | offset_mean_minus_3sigma_mv | ff_m40 | -70.51 | mV |  |  |
| sram6t_sense_amp | offset_mean_plus_3sigma_mv | ff_m40 | 50.38 | mV |  |  |
| sram6t_sense_amp | offset_worst_mv | ff_m40 | -51 | mV |  |  |
| sram6t_sense_amp | required_split_mv | ff_m40 | 95.51 | mV |  |  |
| sram6t_sense_amp | offset_mean_mv | ff_125 | -10.49 | mV |  |  |
| sram6t_sense_amp | offset_sigma_mv | ff_125 | 20.31 | mV |  |  |
| sram6t_sense_amp | offset_mean_minus_3sigma_mv | ff_125 | -71.42 | mV |  |  |
| sram6t_sense_amp | offset_mean_plus_3sigma_mv | ff_125 | 50.45 | mV |  |  |
| sram6t_sense_amp | offset_worst_mv | ff_125 | -53.69 | mV |  |  |
| sram6t_sense_amp | required_split_mv | ff_125 | 96.42 | mV |  |  |
| sram6t_sense_amp | offset_mean_mv | ss_m40 | -9.358 | mV |  |  |
| sram6t_sense_amp | offset_sigma_mv | ss_m40 | 19.72 | mV |  |  |
| sram6t_sense_amp | offset_mean_minus_3sigma_mv | ss_m40 | -68.53 | mV |  |  |
| sram6t_sense_amp | offset_mean_plus_3sigma_mv | ss_m40 | 49.81 | mV |  |  |
| sram6t_sense_amp | offset_worst_mv | ss_m40 | -48.6 | mV |  |  |
| sram6t_sense_amp | required_split_mv | ss_m40 | 93.53 | mV |  |  |
| sram6t_sense_amp | offset_mean_mv | ss_125 | -10.01 | mV |  |  |
| sram6t_sense_amp | offset_sigma_mv | ss_125 | 19.89 | mV |  |  |
| sram6t_sense_amp | offset_mean_minus_3sigma_mv | ss_125 | -69.68 | mV |  |  |
| sram6t_sense_amp | offset_mean_plus_3sigma_mv | ss_125 | 49.65 | mV |  |  |
| sram6t_sense_amp | offset_worst_mv | ss_125 | -50.92 | mV |  |  |
| sram6t_sense_amp | required_split_mv | ss_125 | 94.68 | mV |  |  |
| sram6t_sense_amp | resolve_ns | tt | 0.3479 | ns | max 0.5 | yes |
| sram6t_sense_amp | hold_ok | tt | 1 |  | min 1 | yes |
| sram6t_sense_amp | hold_droop_mv | tt | 2.022 | mV |  |  |
| sram6t_sense_amp | resolve_ns | ff_m40 | 0.2603 | ns | max 0.5 | yes |
| sram6t_sense_amp | hold_ok | ff_m40 | 1 |  | min 1 | yes |
| sram6t_sense_amp | hold_droop_mv | ff_m40 | 5.316 | mV |  |  |
| sram6t_sense_amp | resolve_ns | ff_125 | 0.2676 | ns | max 0.5 | yes |
| sram6t_sense_amp | hold_ok | ff_125 | 1 |  | min 1 | yes |
| sram6t_sense_amp | hold_droop_mv | ff_125 | 16.2 | mV |  |  |
| sram6t_sense_amp | resolve_ns | ss_m40 | 0.4622 | ns | max 0.5 | yes |
| sram6t_sense_amp | hold_ok | ss_m40 | 1 |  | min 1 | yes |
| sram6t_sense_amp | hold_droop_mv | ss_m40 | 1.101 | mV |  |  |
| sram6t_sense_amp | resolve_ns | ss_125 | 0.4474 | ns | max 0.5 | yes |
| sram6t_sense_amp | hold_ok | ss_125 | 1 |  | min 1 | yes |
| sram6t_sense_amp | hold_droop_mv | ss_125 | 1.527 | mV |  |  |
| sram6t_sense_amp | standby_na | tt | 0.1166 | nA |  |  |

## Attempts on the resolution time

The previous design read a 0 through four gates after the latch (the buffer, the reset NAND2, QN and then Q in the NAND2 SR latch) and missed the 0.5 ns target at both slow corners. Two attempts were made on the output stage, each laid out and checked with the kit's DRC deck and `signoff extract`. The figures of both attempts were simulated on their extracted netlists at the splits of the previous characterisation (86.1, 81.3, 80.2, 79.4 and 79.6 mV from tt to ss_125), and their offset over seeds 1 to 40 at tt, by a script outside the repository that ran this cell's column and offset testbenches through skysizer.spicerun on each commit's extraction. That script is not committed, so the attempt rows can be repeated only by checking out each commit and running `make periphery`, which characterises at each commit's own required split. The last row is the table above.

| design | commit | resolve_ns tt | ff_m40 | ff_125 | ss_m40 | ss_125 | offset mean, sigma at tt (seeds) | hold_ok | area (um2) | drc, lvs | outcome |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| previous: NAND2 SR latch, all logic 0.42 um | 1655c9f | 0.475 | 0.360 | 0.371 | 0.678 | 0.671 | -4.2, 19.0 mV (200) | 1 at every corner | 51.68 | pass | misses at ss |
| 1: Q pulled down by SN and SAE, set by a PMOS on SETN, keeper on QN | 8c9d596 | 0.381 | 0.290 | 0.300 | 0.525 | 0.502 | -4.6, 18.3 mV (40) | 1 at every corner | 53.10 | pass | dropped |
| 2: as 1, with untimed devices at 0.30 um and the set PMOS in two fingers | ece487b | 0.351 | 0.268 | 0.273 | 0.488 | 0.466 | -9.9, 20.0 mV (40) | 1 at every corner | 55.84 | pass | kept |
| 2, characterised at its own required split | e23c0f0 | 0.348 | 0.260 | 0.268 | 0.462 | 0.447 | -5.7, 19.5 mV (200) | 1 at every corner | 55.84 | pass | |

In attempt 1 a read of 0 takes two gates after the latch and meets the target (0.496 ns at ss_m40 and 0.480 ns at ss_125), but the read of 1 still takes three, and the single 0.42 um set PMOS drives a Q net that carries 3.9 fF of wire. The keeper's pull-up is two 0.30/0.18 um PMOS in series on QN, because a single one left the pull-down only 1.5 times its current at ss_m40 with 3 sigma of mismatch, where the pair gives 2.6. Its pull-down is an NMOS stack on QN and SETN, so the set PMOS never fights it.

Attempt 2 sizes each device by the edge it times. The buffer NMOS, the SETN gate's PMOS, Q's NMOS stack and the QN inverter only restore or hold a node, so they take the narrowest stack (0.30 um), which takes load off S, SB, SBN, SETN and Q. The devices on either read edge keep the widest width that fits (0.42 um). The set PMOS is given twice the reset stack's current net of the keeper, because the set edge has one gate more, which the tables turn into two fingers. Wider buffer PMOS were tried on the extracted netlist and not kept: with 0.84 um the buffer on the losing side rose to 0.52 V at ss_125, because the latch's common mode dips to 0.59 V before it regenerates.

The offset means over seeds 1 to 40 lie near -10 mV at every corner in attempt 2, against about -4 mV before, and so the required split rose to 89 to 96 mV. This is the draw of those seeds on the changed netlist and not a systematic shift. Seeds 41 to 200 at tt average -4.7 mV, and without mismatch the offset is -3.1 mV at tt, -2.6 mV at ss_m40 and -3.3 mV at ss_125, against -2.9, -2.5 and -3.0 mV before. At the previous splits near 80 mV, attempt 2 resolves in 0.488 ns at ss_m40, which is the margin to rely on.

A third attempt, a tighter floorplan of S and SB, was not made. On an edited copy of the previous extraction carrying the output stage of attempt 1, 30 % less wire capacitance on S and SB took 50 ps off the read of 1 and 80 ps off the read of 0 at ss_m40, so it is the next step if more margin is needed.
