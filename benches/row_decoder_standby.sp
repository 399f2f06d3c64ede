sram6t_row_decoder standby current with WLEN low
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/sram6t_row_decoder.spice

vdd vdd 0 {vdd}
vwlen wlen 0 0
va1 a1 0 {vdd}
va2 a2 0 0
va3 a3 0 {vdd}
xdec a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 sram6t_row_decoder

* A0 is swept to both levels and the larger current is kept; the gates are static, so no state is set
va0 a0 0 0
.dc va0 0 {vdd} {vdd}
.meas dc supply min i(vdd)
.meas dc standby_na param='-supply*1e9'

.end
