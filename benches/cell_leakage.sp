sram6t_cell standby leakage, word line low and both bit lines high
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include ../build/spice/sram6t_cell.spice

vsupply vdd 0 {vdd}
vwl wl 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xdut bl blb wl vdd 0 sram6t_cell

* state Q = 0; without it the operating point is the metastable one at 7 uA
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

.op

.control
run
let leakage_pa = -1e12 * (i(vsupply) + i(vbl) + i(vblb))
let state_gap_v = v(xdut.qb) - v(xdut.q)
print leakage_pa state_gap_v
.endc

.end
