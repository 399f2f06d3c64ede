sram6t_write_driver write against the selected cell on one extracted column of 16 cells
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/sram6t_cell.spice
.include ../build/extracted/sram6t_precharge.spice
.include ../build/extracted/sram6t_write_driver.spice

vsupply vdd_pre 0 {vdd}
vdriver vdd_wd 0 {vdd}
vcell vdd_cell 0 {vdd}
vdata d1 0 {vdd}
vwe we 0 pwl(0 0 100p 0 120p {vdd})
vwl wl 0 pwl(0 0 100p 0 120p {vdd})

* precharge off; row 8 is selected and holds the value opposite to the one written
xprea bla blba vdd_pre vdd_pre sram6t_precharge
xwda bla blba 0 we vdd_wd 0 sram6t_write_driver
xa0 bla blba 0 vdd_cell 0 sram6t_cell
xa1 bla blba 0 vdd_cell 0 sram6t_cell
xa2 bla blba 0 vdd_cell 0 sram6t_cell
xa3 bla blba 0 vdd_cell 0 sram6t_cell
xa4 bla blba 0 vdd_cell 0 sram6t_cell
xa5 bla blba 0 vdd_cell 0 sram6t_cell
xa6 bla blba 0 vdd_cell 0 sram6t_cell
xa7 bla blba 0 vdd_cell 0 sram6t_cell
xa8 bla blba wl vdd_cell 0 sram6t_cell
xa9 bla blba 0 vdd_cell 0 sram6t_cell
xa10 bla blba 0 vdd_cell 0 sram6t_cell
xa11 bla blba 0 vdd_cell 0 sram6t_cell
xa12 bla blba 0 vdd_cell 0 sram6t_cell
xa13 bla blba 0 vdd_cell 0 sram6t_cell
xa14 bla blba 0 vdd_cell 0 sram6t_cell
xa15 bla blba 0 vdd_cell 0 sram6t_cell
xpreb blb blbb vdd_pre vdd_pre sram6t_precharge
xwdb blb blbb d1 we vdd_wd 0 sram6t_write_driver
xb0 blb blbb 0 vdd_cell 0 sram6t_cell
xb1 blb blbb 0 vdd_cell 0 sram6t_cell
xb2 blb blbb 0 vdd_cell 0 sram6t_cell
xb3 blb blbb 0 vdd_cell 0 sram6t_cell
xb4 blb blbb 0 vdd_cell 0 sram6t_cell
xb5 blb blbb 0 vdd_cell 0 sram6t_cell
xb6 blb blbb 0 vdd_cell 0 sram6t_cell
xb7 blb blbb 0 vdd_cell 0 sram6t_cell
xb8 blb blbb wl vdd_cell 0 sram6t_cell
xb9 blb blbb 0 vdd_cell 0 sram6t_cell
xb10 blb blbb 0 vdd_cell 0 sram6t_cell
xb11 blb blbb 0 vdd_cell 0 sram6t_cell
xb12 blb blbb 0 vdd_cell 0 sram6t_cell
xb13 blb blbb 0 vdd_cell 0 sram6t_cell
xb14 blb blbb 0 vdd_cell 0 sram6t_cell
xb15 blb blbb 0 vdd_cell 0 sram6t_cell

* column c writes 0 with every word line low, the driver's own pull for the hand calculation
xprec blc blbc vdd_pre vdd_pre sram6t_precharge
xwdc blc blbc 0 we vdd_wd 0 sram6t_write_driver
xc0 blc blbc 0 vdd_cell 0 sram6t_cell
xc1 blc blbc 0 vdd_cell 0 sram6t_cell
xc2 blc blbc 0 vdd_cell 0 sram6t_cell
xc3 blc blbc 0 vdd_cell 0 sram6t_cell
xc4 blc blbc 0 vdd_cell 0 sram6t_cell
xc5 blc blbc 0 vdd_cell 0 sram6t_cell
xc6 blc blbc 0 vdd_cell 0 sram6t_cell
xc7 blc blbc 0 vdd_cell 0 sram6t_cell
xc8 blc blbc 0 vdd_cell 0 sram6t_cell
xc9 blc blbc 0 vdd_cell 0 sram6t_cell
xc10 blc blbc 0 vdd_cell 0 sram6t_cell
xc11 blc blbc 0 vdd_cell 0 sram6t_cell
xc12 blc blbc 0 vdd_cell 0 sram6t_cell
xc13 blc blbc 0 vdd_cell 0 sram6t_cell
xc14 blc blbc 0 vdd_cell 0 sram6t_cell
xc15 blc blbc 0 vdd_cell 0 sram6t_cell

.ic v(xa0.q)={vdd} v(xa0.qb)=0 v(xa1.q)=0 v(xa1.qb)={vdd} v(xa2.q)={vdd} v(xa2.qb)=0 v(xa3.q)=0 v(xa3.qb)={vdd}
.ic v(xa4.q)={vdd} v(xa4.qb)=0 v(xa5.q)=0 v(xa5.qb)={vdd} v(xa6.q)={vdd} v(xa6.qb)=0 v(xa7.q)=0 v(xa7.qb)={vdd}
.ic v(xa8.q)={vdd} v(xa8.qb)=0 v(xa9.q)=0 v(xa9.qb)={vdd} v(xa10.q)={vdd} v(xa10.qb)=0 v(xa11.q)=0 v(xa11.qb)={vdd}
.ic v(xa12.q)={vdd} v(xa12.qb)=0 v(xa13.q)=0 v(xa13.qb)={vdd} v(xa14.q)={vdd} v(xa14.qb)=0 v(xa15.q)=0 v(xa15.qb)={vdd}
.ic v(xb0.q)={vdd} v(xb0.qb)=0 v(xb1.q)=0 v(xb1.qb)={vdd} v(xb2.q)={vdd} v(xb2.qb)=0 v(xb3.q)=0 v(xb3.qb)={vdd}
.ic v(xb4.q)={vdd} v(xb4.qb)=0 v(xb5.q)=0 v(xb5.qb)={vdd} v(xb6.q)={vdd} v(xb6.qb)=0 v(xb7.q)=0 v(xb7.qb)={vdd}
.ic v(xb8.q)=0 v(xb8.qb)={vdd} v(xb9.q)=0 v(xb9.qb)={vdd} v(xb10.q)={vdd} v(xb10.qb)=0 v(xb11.q)=0 v(xb11.qb)={vdd}
.ic v(xb12.q)={vdd} v(xb12.qb)=0 v(xb13.q)=0 v(xb13.qb)={vdd} v(xb14.q)={vdd} v(xb14.qb)=0 v(xb15.q)=0 v(xb15.qb)={vdd}
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd}
.ic v(bla)={vdd} v(blba)={vdd} v(blb)={vdd} v(blbb)={vdd} v(blc)={vdd} v(blbc)={vdd}

.tran 1p 2n

.meas tran t_we when v(we)={0.5*vdd} rise=1
.meas tran t_a when v(bla)={0.1*vdd} fall=1
.meas tran t_b when v(blbb)={0.1*vdd} fall=1
.meas tran t_c when v(blc)={0.1*vdd} fall=1
.meas tran t_flip_a when v(xa8.q)=v(xa8.qb) cross=1
.meas tran t_flip_b when v(xb8.q)=v(xb8.qb) cross=1
.meas tran write0_pull_ns param='(t_a - t_we) * 1e9'
.meas tran write1_pull_ns param='(t_b - t_we) * 1e9'
.meas tran free_pull_ns param='(t_c - t_we) * 1e9'
.meas tran write0_flip_ns param='(t_flip_a - t_we) * 1e9'
.meas tran write1_flip_ns param='(t_flip_b - t_we) * 1e9'
.meas tran written0_v find par('v(xa8.qb) - v(xa8.q)') at=2n
.meas tran written1_v find par('v(xb8.q) - v(xb8.qb)') at=2n
.meas tran unset_cells find par('(abs(v(xa0.q) - v(xa0.qb)) < {0.9*vdd}) + (abs(v(xa1.q) - v(xa1.qb)) < {0.9*vdd}) + (abs(v(xa2.q) - v(xa2.qb)) < {0.9*vdd}) + (abs(v(xa3.q) - v(xa3.qb)) < {0.9*vdd}) + (abs(v(xa4.q) - v(xa4.qb)) < {0.9*vdd}) + (abs(v(xa5.q) - v(xa5.qb)) < {0.9*vdd}) + (abs(v(xa6.q) - v(xa6.qb)) < {0.9*vdd}) + (abs(v(xa7.q) - v(xa7.qb)) < {0.9*vdd}) + (abs(v(xa8.q) - v(xa8.qb)) < {0.9*vdd}) + (abs(v(xa9.q) - v(xa9.qb)) < {0.9*vdd}) + (abs(v(xa10.q) - v(xa10.qb)) < {0.9*vdd}) + (abs(v(xa11.q) - v(xa11.qb)) < {0.9*vdd}) + (abs(v(xa12.q) - v(xa12.qb)) < {0.9*vdd}) + (abs(v(xa13.q) - v(xa13.qb)) < {0.9*vdd}) + (abs(v(xa14.q) - v(xa14.qb)) < {0.9*vdd}) + (abs(v(xa15.q) - v(xa15.qb)) < {0.9*vdd}) + (abs(v(xb0.q) - v(xb0.qb)) < {0.9*vdd}) + (abs(v(xb1.q) - v(xb1.qb)) < {0.9*vdd}) + (abs(v(xb2.q) - v(xb2.qb)) < {0.9*vdd}) + (abs(v(xb3.q) - v(xb3.qb)) < {0.9*vdd}) + (abs(v(xb4.q) - v(xb4.qb)) < {0.9*vdd}) + (abs(v(xb5.q) - v(xb5.qb)) < {0.9*vdd}) + (abs(v(xb6.q) - v(xb6.qb)) < {0.9*vdd}) + (abs(v(xb7.q) - v(xb7.qb)) < {0.9*vdd}) + (abs(v(xb8.q) - v(xb8.qb)) < {0.9*vdd}) + (abs(v(xb9.q) - v(xb9.qb)) < {0.9*vdd}) + (abs(v(xb10.q) - v(xb10.qb)) < {0.9*vdd}) + (abs(v(xb11.q) - v(xb11.qb)) < {0.9*vdd}) + (abs(v(xb12.q) - v(xb12.qb)) < {0.9*vdd}) + (abs(v(xb13.q) - v(xb13.qb)) < {0.9*vdd}) + (abs(v(xb14.q) - v(xb14.qb)) < {0.9*vdd}) + (abs(v(xb15.q) - v(xb15.qb)) < {0.9*vdd}) + (abs(v(xc0.q) - v(xc0.qb)) < {0.9*vdd}) + (abs(v(xc1.q) - v(xc1.qb)) < {0.9*vdd}) + (abs(v(xc2.q) - v(xc2.qb)) < {0.9*vdd}) + (abs(v(xc3.q) - v(xc3.qb)) < {0.9*vdd}) + (abs(v(xc4.q) - v(xc4.qb)) < {0.9*vdd}) + (abs(v(xc5.q) - v(xc5.qb)) < {0.9*vdd}) + (abs(v(xc6.q) - v(xc6.qb)) < {0.9*vdd}) + (abs(v(xc7.q) - v(xc7.qb)) < {0.9*vdd}) + (abs(v(xc8.q) - v(xc8.qb)) < {0.9*vdd}) + (abs(v(xc9.q) - v(xc9.qb)) < {0.9*vdd}) + (abs(v(xc10.q) - v(xc10.qb)) < {0.9*vdd}) + (abs(v(xc11.q) - v(xc11.qb)) < {0.9*vdd}) + (abs(v(xc12.q) - v(xc12.qb)) < {0.9*vdd}) + (abs(v(xc13.q) - v(xc13.qb)) < {0.9*vdd}) + (abs(v(xc14.q) - v(xc14.qb)) < {0.9*vdd}) + (abs(v(xc15.q) - v(xc15.qb)) < {0.9*vdd})') at=0

.end
