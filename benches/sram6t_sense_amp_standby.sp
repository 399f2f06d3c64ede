sram6t_sense_amp standby current with SAE and PRE_N low and the bit lines at VDD
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/sram6t_sense_amp.spice

* one copy holds Q = 1 and the other Q = 0, each on its own supply
vone vdd_one 0 {vdd}
vzero vdd_zero 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vsae sae 0 0
vpre_n pre_n 0 0
xone bl blb pre_n sae q_one vdd_one 0 sram6t_sense_amp
xzero bl blb pre_n sae q_zero vdd_zero 0 sram6t_sense_amp
.nodeset v(q_one)={vdd} v(xone.qn)=0 v(q_zero)=0 v(xzero.qn)={vdd}

.control
op
let one = -1e9 * i(vone)
let zero = -1e9 * i(vzero)
let state_gap = v(q_one) - v(q_zero)
let standby = max(one, zero)
echo "standby_q1_na = $&one"
echo "standby_q0_na = $&zero"
echo "state_gap_v = $&state_gap"
echo "standby_na = $&standby"
.endc
.end
