sram6t_cell write margin by bit line sweep
.param vdd=1.2
* VDD_CELL feeds the cell, VDD the word line and the bit lines
.param vdd_cell={vdd}
.lib cornerMOSlv.lib mos_tt
.include ../build/spice/sram6t_cell.spice

vsupply vdd_cell 0 {vdd_cell}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xdut bl blb wl vdd_cell 0 sram6t_cell

* start state, q high
.nodeset v(xdut.q)={vdd_cell} v(xdut.qb)=0

* start_gap is Q - QB over the first two sweep points and -vdd_cell after them, because
* find fails on a crossing in the first interval. With WL and BLB high the low node
* sits on the read bump (0.83 vdd gap at ff 125 C), so the start is held to half
* the supply and not to 0.9 vdd.
bstart start_gap 0 v = v(bl) > {vdd} - 1.5m ? v(xdut.q) - v(xdut.qb) : -{vdd_cell}

.dc vbl {vdd} 0 -1m

* margin_mv rests on state_held, which fails when the start gap is short
.meas dc state_held find par('v(xdut.q) > v(xdut.qb)') when v(start_gap)={0.5*vdd_cell} fall=1
.meas dc bl_flip find v(bl) when v(xdut.q)=v(xdut.qb) fall=1
.meas dc margin_mv param='1000 * bl_flip * state_held'

.end
