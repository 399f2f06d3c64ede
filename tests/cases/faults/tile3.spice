* three bitcells of the tile (r7c7, r7c8, r8c7) in the form of the reduced netlist, written by
* tile3.py for the fault patch tests; device sizes are the tile's, capacitances are round numbers
.subckt tile3 wl7 wl8 bl7 blb7 bl8 blb8 VDD_CELL VSS
X0 xr7c7_q xr7c7_qb VSS__X0_2 VSS sg13_lv_nmos w=0.22u l=0.13u
X1 xr7c7_q xr7c7_qb VDD_CELL__X1_2 VDD_CELL sg13_lv_pmos w=0.15u l=0.13u
X2 xr7c7_q wl7 bl7 VSS sg13_lv_nmos w=0.3u l=0.13u
X3 xr7c7_qb xr7c7_q VSS__X3_2 VSS sg13_lv_nmos w=0.22u l=0.13u
X4 xr7c7_qb xr7c7_q VDD_CELL__X4_2 VDD_CELL sg13_lv_pmos w=0.15u l=0.13u
X5 xr7c7_qb wl7 blb7 VSS sg13_lv_nmos w=0.3u l=0.13u
X6 xr7c8_q xr7c8_qb VSS__X6_2 VSS sg13_lv_nmos w=0.22u l=0.13u
X7 xr7c8_q xr7c8_qb VDD_CELL__X7_2 VDD_CELL sg13_lv_pmos w=0.15u l=0.13u
X8 xr7c8_q wl7 bl8 VSS sg13_lv_nmos w=0.3u l=0.13u
X9 xr7c8_qb xr7c8_q VSS__X9_2 VSS sg13_lv_nmos w=0.22u l=0.13u
X10 xr7c8_qb xr7c8_q VDD_CELL__X10_2 VDD_CELL sg13_lv_pmos w=0.15u l=0.13u
X11 xr7c8_qb wl7 blb8 VSS sg13_lv_nmos w=0.3u l=0.13u
X12 xr8c7_q xr8c7_qb VSS__X12_2 VSS sg13_lv_nmos w=0.22u l=0.13u
X13 xr8c7_q xr8c7_qb VDD_CELL__X13_2 VDD_CELL sg13_lv_pmos w=0.15u l=0.13u
X14 xr8c7_q wl8 bl7 VSS sg13_lv_nmos w=0.3u l=0.13u
X15 xr8c7_qb xr8c7_q VSS__X15_2 VSS sg13_lv_nmos w=0.22u l=0.13u
X16 xr8c7_qb xr8c7_q VDD_CELL__X16_2 VDD_CELL sg13_lv_pmos w=0.15u l=0.13u
X17 xr8c7_qb wl8 blb7 VSS sg13_lv_nmos w=0.3u l=0.13u
Rr0 VSS VSS__X0_2 12.5
Rr1 VSS VSS__X3_2 12.5
Rr2 VSS VSS__X6_2 12.5
Rr3 VSS VSS__X9_2 12.5
Rr4 VSS VSS__X12_2 12.5
Rr5 VSS VSS__X15_2 12.5
Rr6 VDD_CELL VDD_CELL__X1_2 12.5
Rr7 VDD_CELL VDD_CELL__X4_2 12.5
Rr8 VDD_CELL VDD_CELL__X7_2 12.5
Rr9 VDD_CELL VDD_CELL__X10_2 12.5
Rr10 VDD_CELL VDD_CELL__X13_2 12.5
Rr11 VDD_CELL VDD_CELL__X16_2 12.5
Cr0 bl7 bl8 4.6e-15
Cr1 bl7 VDD_CELL 7e-16
Cr2 blb7 VSS 1.1e-15
Cr3 bl8 blb8 1.3e-16
Cr4 xr7c7_q xr7c7_qb 2.4e-16
Cr5 xr7c7_q bl7 1.5e-16
Cr6 xr7c8_q xr7c8_qb 2.4e-16
Cr7 xr8c7_q xr8c7_qb 2.4e-16
Cr8 wl7 VSS 1.4e-14
Cr9 wl8 VSS 1.4e-14
.ends tile3
