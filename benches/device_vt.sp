sg13_lv_nmos and sg13_lv_pmos constant-current threshold and saturation current
.param vdd=1.2 width=1 length=0.13
.lib cornerMOSlv.lib mos_tt

vsupply vdd 0 {vdd}
vgate gate 0 0
egate_p gate_p 0 vdd gate 1

* drains at the full supply. A unit suffix after a brace expression (w={width}u)
* left the operating point unsolved, so the sizes are scaled to metres in the expression.
vsense_n vdd drain_n 0
xmn drain_n gate 0 0 sg13_lv_nmos w={width * 1e-6} l={length * 1e-6} ng=1
vsense_p vdd source_p 0
xmp 0 gate_p source_p vdd sg13_lv_pmos w={width * 1e-6} l={length * 1e-6} ng=1

.dc vgate 0 {vdd} 1m

* threshold at 100 nA x W/L
.meas dc vtn find v(gate) when i(vsense_n)={100n * width / length}
.meas dc vtp find v(gate) when i(vsense_p)={100n * width / length}
* saturation current at VGS = vdd, the end of the sweep, where find at= fails
.meas dc idsat_n max i(vsense_n)
.meas dc idsat_p max i(vsense_p)
.meas dc idsat_n_ua_per_um param='idsat_n * 1e6 / width'
.meas dc idsat_p_ua_per_um param='idsat_p * 1e6 / width'

.end
