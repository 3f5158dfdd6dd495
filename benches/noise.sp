* Slice output current noise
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

.control
save v(xdut.xcore.ga) v(xdut.xcore.sa) v(xdut.xcore.sb) v(copy) onoise_spectrum onoise_total
tran 20n 10u 0 50n
meas tran ga_settled find v(xdut.xcore.ga) at=10u
op
let ga_error = v(xdut.xcore.ga) - tran1.ga_settled
let lock_error = v(xdut.xcore.sa) - v(xdut.xcore.sb)
let ib = 2e-5*v(xdut.xcore.sb)/v(copy)
noise v(sense) vsupply dec 10 1k 100meg

* report only a locked servo
setplot noise1
write noise_spectrum.raw onoise_spectrum

* Take 1 MHz, the 31st point of the sweep
let at_probe = abs(frequency[30]/1e6 - 1)
if at_probe > 1e-9
  echo noise: the sweep has no point at 1 MHz
else
if abs(op1.ga_error) < lock_ga_shift & abs(op1.lock_error - lock_offset) < lock_half_width & op1.ib > lock_ib_min & op1.ib < lock_ib_max
  let in_pa = onoise_spectrum[30]*1e12
  print in_pa
else
  echo noise: the operating point is not the locked, settled one
end
end
.endc
