* Slice current noise by device
.include ../circuits/servo_core.sp
.include ../circuits/cgm_bias.sp
.include load.sp
.include sense_copy.sp
.include lock_window.sp

Vsupply supply 0 dc {vdd} pwl(0 0 2u {vdd}) ac 1
Rsupply supply vdd 0.5
Xdut vdd 0 vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8 cgm_bias

* drain current of slice 1 as a voltage, 1 V per A
Hsense sense 0 vdrain1 1

* Save every vector, because a save list also drops the contributions
* that the noise run leaves for each device.
.control
tran 20n 10u 0 50n
meas tran ga_settled find v(xdut.xcore.ga) at=10u
op
let ga_error = v(xdut.xcore.ga) - tran1.ga_settled
let lock_error = v(xdut.xcore.sa) - v(xdut.xcore.sb)
let ib = 2e-5*v(xdut.xcore.sb)/v(copy)

* one summary a point keeps each device's contribution
noise v(sense) vsupply lin 1 1meg 1meg 1

* report only a locked servo
setplot noise1
if abs(op1.ga_error) < lock_ga_shift & abs(op1.lock_error - lock_offset) < lock_half_width & op1.ib > lock_ib_min & op1.ib < lock_ib_max
  * Write text, because the binary reader refuses the names that a noise
  * summary repeats before they can be dropped
  set filetype=ascii
  write breakdown.raw
  let in_pa = onoise_spectrum*1e12
  print in_pa
else
  echo noise_breakdown: the operating point is not the locked, settled one
end
.endc
