* Recovery from ga at the supply
.include ../circuits/servo_core.sp
.include ../circuits/cgm_bias.sp
.include load.sp
.include sense_copy.sp
.include lock_window.sp

Vsupply supply 0 dc {vdd}
Rsupply supply vdd 0.5
Xdut vdd 0 vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8 cgm_bias
.ic v(xdut.xcore.ga)={vdd}

.control
save v(xdut.xcore.ga) v(xdut.xcore.sa) v(xdut.xcore.sb) v(copy)
tran 20n 20u 0 50n
let offset = v(xdut.xcore.sa) - v(xdut.xcore.sb)
let ib = 2e-5*v(xdut.xcore.sb)/v(copy)
meas tran ga_start find v(xdut.xcore.ga) at=0
meas tran lock_v find offset at=20u
meas tran ib_a find ib at=20u
let lock_mv = lock_v*1e3
let ib_ua = ib_a*1e6
let recovered = 0
if abs(lock_v - lock_offset) < lock_half_width & ib_a > lock_ib_min & ib_a < lock_ib_max
  let recovered = 1
end
print ga_start lock_mv ib_ua recovered
.endc
