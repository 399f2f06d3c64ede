sram6t_sense_amp input offset by bisection of the bit line split
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/sram6t_sense_amp.spice

* The bit lines are ideal sources behind the isolation devices, split by d about VDD,
* and PRE_N is high.
* The bisection alters the two sources inside one control loop, so the run keeps
* one draw of the mismatch for every step.
vsupply vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vsae sae 0 pulse(0 {vdd} 1n 50p 50p 2n 10n)
xdut bl blb vdd sae q vdd 0 sram6t_sense_amp
.ic v(q)=0 v(xdut.qn)={vdd}

.control
* the control loop holds its own copy of the supply
let vdd = 1.2
let low = -0.15
let high = 0.15
let steps = 16
let step = 0
while step < steps
  let split = (low + high) / 2
  let bl_level = vdd + split / 2
  let blb_level = vdd - split / 2
  alter vbl dc = bl_level
  alter vblb dc = blb_level
  tran 5p 2n
  meas tran decided_v find v(xdut.s) at=1.9n
  meas tran other_v find v(xdut.sb) at=1.9n
  if decided_v > other_v
    let high = split
  else
    let low = split
  end
  let step = step + 1
end
let offset = 1000 * (low + high) / 2
echo "offset_mv = $&offset"
.endc
.end
