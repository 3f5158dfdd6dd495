* Bias generator noise in the slice current
.include ../circuits/servo_core.sp
.include ../circuits/cgm_bias.sp
.include load.sp
.include sense_copy.sp
.include lock_window.sp

Vsupply supply 0 dc {vdd} pwl(0 0 2u {vdd}) ac 1
Rsupply supply vdd 0.5
Xdut vdd 0 vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8 cgm_bias

* test current into vbias1, off during the noise run
Iprobe 0 vbias1 dc 0 ac 0

.control
save v(xdut.xcore.ga) v(xdut.xcore.sa) v(xdut.xcore.sb) v(copy) v(vbias1) i(vdrain1) onoise_spectrum
tran 20n 10u 0 50n
meas tran ga_settled find v(xdut.xcore.ga) at=10u
op
let ga_error = v(xdut.xcore.ga) - tran1.ga_settled
let lock_error = v(xdut.xcore.sa) - v(xdut.xcore.sb)
let ib = 2e-5*v(xdut.xcore.sb)/v(copy)

* noise at vbias1, from the bias generator and the local diode
noise v(vbias1) vsupply lin 1 1meg 1meg

* transfer from vbias1 through the gate network to the drain current
alter @vsupply[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 1meg 1meg
let transfer = abs(i(vdrain1)/v(vbias1))

* report only a locked servo
if abs(op1.ga_error) < lock_ga_shift & abs(op1.lock_error - lock_offset) < lock_half_width & op1.ib > lock_ib_min & op1.ib < lock_ib_max
  let vbias_nv = noise1.onoise_spectrum*1e9
  let transfer_ms = transfer*1e3
  let bias_pa = noise1.onoise_spectrum*transfer*1e12
  print vbias_nv transfer_ms bias_pa
else
  echo noise_bias: the operating point is not the locked, settled one
end
.endc
