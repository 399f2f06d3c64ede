sram6t_precharge bit line restore on one extracted column of 16 cells
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/sram6t_cell.spice
.include ../build/extracted/sram6t_precharge.spice
.include ../build/extracted/sram6t_write_driver.spice

vsupply vdd_pre 0 {vdd}
vdriver vdd_wd 0 {vdd}
vcell vdd_cell 0 {vdd}
vpre pre_n 0 pwl(0 {vdd} 100p {vdd} 120p 0)

* column a as after a write of 0, column b with both lines low, where the equaliser carries nothing
xprea bla blba pre_n vdd_pre sram6t_precharge
xwda bla blba 0 0 vdd_wd 0 sram6t_write_driver
xa0 bla blba 0 vdd_cell 0 sram6t_cell
xa1 bla blba 0 vdd_cell 0 sram6t_cell
xa2 bla blba 0 vdd_cell 0 sram6t_cell
xa3 bla blba 0 vdd_cell 0 sram6t_cell
xa4 bla blba 0 vdd_cell 0 sram6t_cell
xa5 bla blba 0 vdd_cell 0 sram6t_cell
xa6 bla blba 0 vdd_cell 0 sram6t_cell
xa7 bla blba 0 vdd_cell 0 sram6t_cell
xa8 bla blba 0 vdd_cell 0 sram6t_cell
xa9 bla blba 0 vdd_cell 0 sram6t_cell
xa10 bla blba 0 vdd_cell 0 sram6t_cell
xa11 bla blba 0 vdd_cell 0 sram6t_cell
xa12 bla blba 0 vdd_cell 0 sram6t_cell
xa13 bla blba 0 vdd_cell 0 sram6t_cell
xa14 bla blba 0 vdd_cell 0 sram6t_cell
xa15 bla blba 0 vdd_cell 0 sram6t_cell
xpreb blb blbb pre_n vdd_pre sram6t_precharge
xwdb blb blbb 0 0 vdd_wd 0 sram6t_write_driver
xb0 blb blbb 0 vdd_cell 0 sram6t_cell
xb1 blb blbb 0 vdd_cell 0 sram6t_cell
xb2 blb blbb 0 vdd_cell 0 sram6t_cell
xb3 blb blbb 0 vdd_cell 0 sram6t_cell
xb4 blb blbb 0 vdd_cell 0 sram6t_cell
xb5 blb blbb 0 vdd_cell 0 sram6t_cell
xb6 blb blbb 0 vdd_cell 0 sram6t_cell
xb7 blb blbb 0 vdd_cell 0 sram6t_cell
xb8 blb blbb 0 vdd_cell 0 sram6t_cell
xb9 blb blbb 0 vdd_cell 0 sram6t_cell
xb10 blb blbb 0 vdd_cell 0 sram6t_cell
xb11 blb blbb 0 vdd_cell 0 sram6t_cell
xb12 blb blbb 0 vdd_cell 0 sram6t_cell
xb13 blb blbb 0 vdd_cell 0 sram6t_cell
xb14 blb blbb 0 vdd_cell 0 sram6t_cell
xb15 blb blbb 0 vdd_cell 0 sram6t_cell

* every cell holds a checkerboard value; the bit lines start as after the write
.ic v(xa0.q)={vdd} v(xa0.qb)=0 v(xa1.q)=0 v(xa1.qb)={vdd} v(xa2.q)={vdd} v(xa2.qb)=0 v(xa3.q)=0 v(xa3.qb)={vdd}
.ic v(xa4.q)={vdd} v(xa4.qb)=0 v(xa5.q)=0 v(xa5.qb)={vdd} v(xa6.q)={vdd} v(xa6.qb)=0 v(xa7.q)=0 v(xa7.qb)={vdd}
.ic v(xa8.q)={vdd} v(xa8.qb)=0 v(xa9.q)=0 v(xa9.qb)={vdd} v(xa10.q)={vdd} v(xa10.qb)=0 v(xa11.q)=0 v(xa11.qb)={vdd}
.ic v(xa12.q)={vdd} v(xa12.qb)=0 v(xa13.q)=0 v(xa13.qb)={vdd} v(xa14.q)={vdd} v(xa14.qb)=0 v(xa15.q)=0 v(xa15.qb)={vdd}
.ic v(xb0.q)={vdd} v(xb0.qb)=0 v(xb1.q)=0 v(xb1.qb)={vdd} v(xb2.q)={vdd} v(xb2.qb)=0 v(xb3.q)=0 v(xb3.qb)={vdd}
.ic v(xb4.q)={vdd} v(xb4.qb)=0 v(xb5.q)=0 v(xb5.qb)={vdd} v(xb6.q)={vdd} v(xb6.qb)=0 v(xb7.q)=0 v(xb7.qb)={vdd}
.ic v(xb8.q)={vdd} v(xb8.qb)=0 v(xb9.q)=0 v(xb9.qb)={vdd} v(xb10.q)={vdd} v(xb10.qb)=0 v(xb11.q)=0 v(xb11.qb)={vdd}
.ic v(xb12.q)={vdd} v(xb12.qb)=0 v(xb13.q)=0 v(xb13.qb)={vdd} v(xb14.q)={vdd} v(xb14.qb)=0 v(xb15.q)=0 v(xb15.qb)={vdd}
.ic v(bla)=0 v(blba)={vdd} v(blb)=0 v(blbb)=0

.tran 1p 2n

.meas tran t_pre when v(pre_n)={0.5*vdd} fall=1
.meas tran t_a when v(bla)={0.95*vdd} rise=1
.meas tran t_b when v(blb)={0.95*vdd} rise=1
.meas tran precharge_ns param='(t_a - t_pre) * 1e9'
.meas tran precharge_both_low_ns param='(t_b - t_pre) * 1e9'
.meas tran unset_cells find par('(abs(v(xa0.q) - v(xa0.qb)) < {0.9*vdd}) + (abs(v(xa1.q) - v(xa1.qb)) < {0.9*vdd}) + (abs(v(xa2.q) - v(xa2.qb)) < {0.9*vdd}) + (abs(v(xa3.q) - v(xa3.qb)) < {0.9*vdd}) + (abs(v(xa4.q) - v(xa4.qb)) < {0.9*vdd}) + (abs(v(xa5.q) - v(xa5.qb)) < {0.9*vdd}) + (abs(v(xa6.q) - v(xa6.qb)) < {0.9*vdd}) + (abs(v(xa7.q) - v(xa7.qb)) < {0.9*vdd}) + (abs(v(xa8.q) - v(xa8.qb)) < {0.9*vdd}) + (abs(v(xa9.q) - v(xa9.qb)) < {0.9*vdd}) + (abs(v(xa10.q) - v(xa10.qb)) < {0.9*vdd}) + (abs(v(xa11.q) - v(xa11.qb)) < {0.9*vdd}) + (abs(v(xa12.q) - v(xa12.qb)) < {0.9*vdd}) + (abs(v(xa13.q) - v(xa13.qb)) < {0.9*vdd}) + (abs(v(xa14.q) - v(xa14.qb)) < {0.9*vdd}) + (abs(v(xa15.q) - v(xa15.qb)) < {0.9*vdd}) + (abs(v(xb0.q) - v(xb0.qb)) < {0.9*vdd}) + (abs(v(xb1.q) - v(xb1.qb)) < {0.9*vdd}) + (abs(v(xb2.q) - v(xb2.qb)) < {0.9*vdd}) + (abs(v(xb3.q) - v(xb3.qb)) < {0.9*vdd}) + (abs(v(xb4.q) - v(xb4.qb)) < {0.9*vdd}) + (abs(v(xb5.q) - v(xb5.qb)) < {0.9*vdd}) + (abs(v(xb6.q) - v(xb6.qb)) < {0.9*vdd}) + (abs(v(xb7.q) - v(xb7.qb)) < {0.9*vdd}) + (abs(v(xb8.q) - v(xb8.qb)) < {0.9*vdd}) + (abs(v(xb9.q) - v(xb9.qb)) < {0.9*vdd}) + (abs(v(xb10.q) - v(xb10.qb)) < {0.9*vdd}) + (abs(v(xb11.q) - v(xb11.qb)) < {0.9*vdd}) + (abs(v(xb12.q) - v(xb12.qb)) < {0.9*vdd}) + (abs(v(xb13.q) - v(xb13.qb)) < {0.9*vdd}) + (abs(v(xb14.q) - v(xb14.qb)) < {0.9*vdd}) + (abs(v(xb15.q) - v(xb15.qb)) < {0.9*vdd})') at=0

.end
