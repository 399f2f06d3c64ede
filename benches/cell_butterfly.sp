sram6t_cell butterfly curves, hold and read
.param vdd=1.2
* VDD_CELL feeds the cell, VDD the word line and the bit lines
.param vdd_cell={vdd}
.lib cornerMOSlv.lib mos_tt
.include ../build/spice/sram6t_cell.spice

.param read=0 force_q=1

vsupply vdd_cell 0 {vdd_cell}
vwl wl 0 {read * vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xdut bl blb wl vdd_cell 0 sram6t_cell

* One storage node is tied to the sweep through 1 mohm and the other is left on
* 1e15 ohm, so the sweep source alone sets the state and no nodeset is needed.
vsweep sweep 0 0
rforce_q sweep xdut.q {force_q ? 1e-3 : 1e15}
rforce_qb sweep xdut.qb {force_q ? 1e15 : 1e-3}

.dc vsweep 0 {vdd_cell} 1m

.control
alterparam read=0
alterparam force_q=1
reset
run
wrdata butterfly_hold_forward.txt v(xdut.qb)

alterparam force_q=0
reset
run
wrdata butterfly_hold_reverse.txt v(xdut.q)

alterparam read=1
alterparam force_q=1
reset
run
wrdata butterfly_read_forward.txt v(xdut.qb)

alterparam force_q=0
reset
run
wrdata butterfly_read_reverse.txt v(xdut.q)
.endc

.end
