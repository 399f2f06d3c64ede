sram6t_sense_amp resolution time at the required split on a column of 16 extracted bitcells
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

* read row 0 (1), precharge, read row 1 (0)
vpre pre 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1.7n 0 1.75n {vdd} 2.2n {vdd} 2.25n 0)
vwl0 wl0 0 pwl(0 0 0.6n 0 0.65n {vdd} 1.6n {vdd} 1.65n 0)
vwl1 wl1 0 pwl(0 0 2.3n 0 2.35n {vdd} 3.3n {vdd} 3.35n 0)
vwin win 0 pwl(0 0 0.6n 0 0.65n {vdd} 1.6n {vdd} 1.65n 0 2.3n 0 2.35n {vdd} 3.3n {vdd} 3.35n 0)
* SAE is triggered once |BL - BLB| reaches the split, inside each read window, and rises
* through a 15 ps RC (33 ps from 10 to 90 %), as from a driver and not a step
bfire fire 0 v = {vdd} * v(win) / {vdd} * 0.5 * (1 + tanh((abs(v(bl) - v(blb)) - {split}) / 2m))
rsae fire sae_rc 1k
csae sae_rc 0 15f
esae sae 0 sae_rc 0 1
xdut bl blb sae q vdd 0 sram6t_sense_amp
.ic v(q)=0 v(xdut.qn)={vdd}

.tran 2p 3.6n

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

* resolve_ns is the larger of the two reads; read_ok holds only if Q took both values
.meas tran sae_1_s when v(sae)={vdd/2} rise=1
.meas tran q_1_s when v(q)={vdd/2} rise=1
.meas tran sae_2_s when v(sae)={vdd/2} rise=2
.meas tran q_2_s when v(q)={vdd/2} fall=1
.meas tran split_1_v find par('v(bl) - v(blb)') when v(sae)={vdd/2} rise=1
.meas tran split_2_v find par('v(blb) - v(bl)') when v(sae)={vdd/2} rise=2
.meas tran q_read_1_v find v(q) at=1.6n
.meas tran q_read_0_v find v(q) at=3.3n
.meas tran resolve_1_ns param='(q_1_s - sae_1_s) * 1e9'
.meas tran resolve_0_ns param='(q_2_s - sae_2_s) * 1e9'
.meas tran resolve_ns param='max(resolve_1_ns, resolve_0_ns)'
.meas tran split_mv param='1000 * min(split_1_v, split_2_v)'
.meas tran read_ok param='(q_read_1_v > 0.9 * vdd) * (q_read_0_v < 0.1 * vdd) * (unset_cells == 0)'

.end
