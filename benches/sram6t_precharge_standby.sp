sram6t_precharge and sram6t_write_driver standby current on one extracted column of 16 cells
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/sram6t_cell.spice
.include ../build/extracted/sram6t_precharge.spice
.include ../build/extracted/sram6t_write_driver.spice

vsupply vdd_pre 0 {vdd}
vdriver vdd_wd 0 {vdd}
vcell vdd_cell 0 {vdd}

* PRE_N, WE and D low, word lines low
xprea bla blba 0 vdd_pre sram6t_precharge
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

.nodeset v(xa0.q)={vdd} v(xa0.qb)=0 v(xa1.q)=0 v(xa1.qb)={vdd} v(xa2.q)={vdd} v(xa2.qb)=0 v(xa3.q)=0 v(xa3.qb)={vdd}
.nodeset v(xa4.q)={vdd} v(xa4.qb)=0 v(xa5.q)=0 v(xa5.qb)={vdd} v(xa6.q)={vdd} v(xa6.qb)=0 v(xa7.q)=0 v(xa7.qb)={vdd}
.nodeset v(xa8.q)={vdd} v(xa8.qb)=0 v(xa9.q)=0 v(xa9.qb)={vdd} v(xa10.q)={vdd} v(xa10.qb)=0 v(xa11.q)=0 v(xa11.qb)={vdd}
.nodeset v(xa12.q)={vdd} v(xa12.qb)=0 v(xa13.q)=0 v(xa13.qb)={vdd} v(xa14.q)={vdd} v(xa14.qb)=0 v(xa15.q)=0 v(xa15.qb)={vdd}

.op

.control
run
let precharge_na = -1e9 * i(vsupply)
let write_driver_na = -1e9 * i(vdriver)
let array_na = -1e9 * i(vcell)
let least_gap_v = abs(v(xa0.q) - v(xa0.qb))
let gap = abs(v(xa1.q) - v(xa1.qb))
if gap < least_gap_v
let least_gap_v = gap
end
let gap = abs(v(xa2.q) - v(xa2.qb))
if gap < least_gap_v
let least_gap_v = gap
end
let gap = abs(v(xa3.q) - v(xa3.qb))
if gap < least_gap_v
let least_gap_v = gap
end
let gap = abs(v(xa4.q) - v(xa4.qb))
if gap < least_gap_v
let least_gap_v = gap
end
let gap = abs(v(xa5.q) - v(xa5.qb))
if gap < least_gap_v
let least_gap_v = gap
end
let gap = abs(v(xa6.q) - v(xa6.qb))
if gap < least_gap_v
let least_gap_v = gap
end
let gap = abs(v(xa7.q) - v(xa7.qb))
if gap < least_gap_v
let least_gap_v = gap
end
let gap = abs(v(xa8.q) - v(xa8.qb))
if gap < least_gap_v
let least_gap_v = gap
end
let gap = abs(v(xa9.q) - v(xa9.qb))
if gap < least_gap_v
let least_gap_v = gap
end
let gap = abs(v(xa10.q) - v(xa10.qb))
if gap < least_gap_v
let least_gap_v = gap
end
let gap = abs(v(xa11.q) - v(xa11.qb))
if gap < least_gap_v
let least_gap_v = gap
end
let gap = abs(v(xa12.q) - v(xa12.qb))
if gap < least_gap_v
let least_gap_v = gap
end
let gap = abs(v(xa13.q) - v(xa13.qb))
if gap < least_gap_v
let least_gap_v = gap
end
let gap = abs(v(xa14.q) - v(xa14.qb))
if gap < least_gap_v
let least_gap_v = gap
end
let gap = abs(v(xa15.q) - v(xa15.qb))
if gap < least_gap_v
let least_gap_v = gap
end
echo precharge_na = $&precharge_na
echo write_driver_na = $&write_driver_na
echo array_na = $&array_na
echo least_gap_v = $&least_gap_v
.endc

.end
