sram6t_sense_amp output held through a write swing and a precharge on a column of 16 extracted bitcells
.param vdd=1.2
.param split=0.08
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/sram6t_cell.spice
.include ../build/extracted/sram6t_sense_amp.spice

vsupply vdd 0 {vdd}
vcell vdd_cell 0 {vdd}

* precharge to VDD through ideal switches while pre is high
spre_bl bl vdd pre 0 sw_pre
spre_blb blb vdd pre 0 sw_pre
.model sw_pre sw vt={vdd/2} vh=0.05 ron=200 roff=1e12

* the column: 16 extracted bitcells, even rows store 1 and odd rows 0
xc0 bl blb wl0 vdd_cell 0 sram6t_cell
xc1 bl blb wl1 vdd_cell 0 sram6t_cell
xc2 bl blb wl2 vdd_cell 0 sram6t_cell
xc3 bl blb wl3 vdd_cell 0 sram6t_cell
xc4 bl blb wl4 vdd_cell 0 sram6t_cell
xc5 bl blb wl5 vdd_cell 0 sram6t_cell
xc6 bl blb wl6 vdd_cell 0 sram6t_cell
xc7 bl blb wl7 vdd_cell 0 sram6t_cell
xc8 bl blb wl8 vdd_cell 0 sram6t_cell
xc9 bl blb wl9 vdd_cell 0 sram6t_cell
xc10 bl blb wl10 vdd_cell 0 sram6t_cell
xc11 bl blb wl11 vdd_cell 0 sram6t_cell
xc12 bl blb wl12 vdd_cell 0 sram6t_cell
xc13 bl blb wl13 vdd_cell 0 sram6t_cell
xc14 bl blb wl14 vdd_cell 0 sram6t_cell
xc15 bl blb wl15 vdd_cell 0 sram6t_cell
vwl2 wl2 0 0
vwl3 wl3 0 0
vwl4 wl4 0 0
vwl5 wl5 0 0
vwl6 wl6 0 0
vwl7 wl7 0 0
vwl8 wl8 0 0
vwl9 wl9 0 0
vwl10 wl10 0 0
vwl11 wl11 0 0
vwl12 wl12 0 0
vwl13 wl13 0 0
vwl14 wl14 0 0
vwl15 wl15 0 0
.ic v(xc0.q)={vdd} v(xc0.qb)={0}
.ic v(xc1.q)={0} v(xc1.qb)={vdd}
.ic v(xc2.q)={vdd} v(xc2.qb)={0}
.ic v(xc3.q)={0} v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)={0}
.ic v(xc5.q)={0} v(xc5.qb)={vdd}
.ic v(xc6.q)={vdd} v(xc6.qb)={0}
.ic v(xc7.q)={0} v(xc7.qb)={vdd}
.ic v(xc8.q)={vdd} v(xc8.qb)={0}
.ic v(xc9.q)={0} v(xc9.qb)={vdd}
.ic v(xc10.q)={vdd} v(xc10.qb)={0}
.ic v(xc11.q)={0} v(xc11.qb)={vdd}
.ic v(xc12.q)={vdd} v(xc12.qb)={0}
.ic v(xc13.q)={0} v(xc13.qb)={vdd}
.ic v(xc14.q)={vdd} v(xc14.qb)={0}
.ic v(xc15.q)={0} v(xc15.qb)={vdd}

* write drivers: ideal switches to ground
swr_bl bl 0 wbl 0 sw_write
swr_blb blb 0 wblb 0 sw_write
.model sw_write sw vt={vdd/2} vh=0.05 ron=500 roff=1e12

* read row 0 (1), swing BL to 0 with SAE low, precharge; then read row 1 (0), swing BLB, precharge
vpre pre 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1.7n 0 1.75n {vdd} 2.2n {vdd} 2.25n 0 2.8n 0 2.85n {vdd} 3.3n {vdd} 3.35n 0 4.5n 0 4.55n {vdd} 5n {vdd} 5.05n 0 5.6n 0 5.65n {vdd} 6.1n {vdd} 6.15n 0)
vwl0 wl0 0 pwl(0 0 0.6n 0 0.65n {vdd} 1.6n {vdd} 1.65n 0)
vwl1 wl1 0 pwl(0 0 3.4n 0 3.45n {vdd} 4.4n {vdd} 4.45n 0)
vwin win 0 pwl(0 0 0.6n 0 0.65n {vdd} 1.6n {vdd} 1.65n 0 3.4n 0 3.45n {vdd} 4.4n {vdd} 4.45n 0)
vwbl wbl 0 pwl(0 0 2.3n 0 2.35n {vdd} 2.75n {vdd} 2.8n 0)
vwblb wblb 0 pwl(0 0 5.1n 0 5.15n {vdd} 5.55n {vdd} 5.6n 0)
* SAE is triggered once |BL - BLB| reaches the split, inside each read window, and rises
* through a 15 ps RC (33 ps from 10 to 90 %), as from a driver and not a step
bfire fire 0 v = {vdd} * v(win) / {vdd} * 0.5 * (1 + tanh((abs(v(bl) - v(blb)) - split) / 2m))
rsae fire sae_rc 1k
csae sae_rc 0 15f
esae sae 0 sae_rc 0 1
xdut bl blb sae q vdd 0 sram6t_sense_amp
.ic v(q)=0 v(xdut.qn)={vdd}

.tran 2p 6.2n

* every cell must start with its storage nodes at least 0.9 VDD apart, else the run is void
.meas tran gap_0_v find par('abs(v(xc0.q) - v(xc0.qb))') at=0
.meas tran gap_1_v find par('abs(v(xc1.q) - v(xc1.qb))') at=0
.meas tran gap_2_v find par('abs(v(xc2.q) - v(xc2.qb))') at=0
.meas tran gap_3_v find par('abs(v(xc3.q) - v(xc3.qb))') at=0
.meas tran gap_4_v find par('abs(v(xc4.q) - v(xc4.qb))') at=0
.meas tran gap_5_v find par('abs(v(xc5.q) - v(xc5.qb))') at=0
.meas tran gap_6_v find par('abs(v(xc6.q) - v(xc6.qb))') at=0
.meas tran gap_7_v find par('abs(v(xc7.q) - v(xc7.qb))') at=0
.meas tran gap_8_v find par('abs(v(xc8.q) - v(xc8.qb))') at=0
.meas tran gap_9_v find par('abs(v(xc9.q) - v(xc9.qb))') at=0
.meas tran gap_10_v find par('abs(v(xc10.q) - v(xc10.qb))') at=0
.meas tran gap_11_v find par('abs(v(xc11.q) - v(xc11.qb))') at=0
.meas tran gap_12_v find par('abs(v(xc12.q) - v(xc12.qb))') at=0
.meas tran gap_13_v find par('abs(v(xc13.q) - v(xc13.qb))') at=0
.meas tran gap_14_v find par('abs(v(xc14.q) - v(xc14.qb))') at=0
.meas tran gap_15_v find par('abs(v(xc15.q) - v(xc15.qb))') at=0
.meas tran unset_cells param='(gap_0_v < 0.9 * vdd) + (gap_1_v < 0.9 * vdd) + (gap_2_v < 0.9 * vdd) + (gap_3_v < 0.9 * vdd) + (gap_4_v < 0.9 * vdd) + (gap_5_v < 0.9 * vdd) + (gap_6_v < 0.9 * vdd) + (gap_7_v < 0.9 * vdd) + (gap_8_v < 0.9 * vdd) + (gap_9_v < 0.9 * vdd) + (gap_10_v < 0.9 * vdd) + (gap_11_v < 0.9 * vdd) + (gap_12_v < 0.9 * vdd) + (gap_13_v < 0.9 * vdd) + (gap_14_v < 0.9 * vdd) + (gap_15_v < 0.9 * vdd)'

* Q must stay at 1 from the first read through 3.4 ns and at 0 from the second read to the end
.meas tran q_read_1_v find v(q) at=1.6n
.meas tran q_low_1_v min v(q) from=1.7n to=3.4n
.meas tran q_read_0_v find v(q) at=4.4n
.meas tran q_high_0_v max v(q) from=4.5n to=6.2n
.meas tran bl_swing_v min v(bl) from=2.3n to=2.8n
.meas tran blb_swing_v min v(blb) from=5.1n to=5.6n
.meas tran droop_mv param='1000 * max(vdd - q_low_1_v, q_high_0_v)'
.meas tran hold_ok param='(q_read_1_v > 0.9 * vdd) * (q_read_0_v < 0.1 * vdd) * (q_low_1_v > 0.9 * vdd) * (q_high_0_v < 0.1 * vdd) * (unset_cells == 0)'

.end
