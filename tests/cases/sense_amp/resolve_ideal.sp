sram6t_sense_amp read of a 0 with the split held by ideal bit line sources and a ramped SAE
.param vdd=1.2
.param split=0.085
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/sram6t_sense_amp.spice

vsupply vdd 0 {vdd}
vbl bl 0 {vdd - split}
vblb blb 0 {vdd}
vsae sae 0 pwl(0 0 1n 0 1.041n {vdd})
xdut bl blb vdd sae q vdd 0 sram6t_sense_amp
.ic v(q)={vdd} v(xdut.qn)=0

.tran 2p 2n
.meas tran sae_rise_s when v(sae)={vdd/2} rise=1
.meas tran q_fall_s when v(q)={vdd/2} fall=1
.meas tran resolve_0_ns param='(q_fall_s - sae_rise_s) * 1e9'
.end
