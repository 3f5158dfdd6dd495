* Supply current less the delivered currents
.include ../circuits/servo_core.sp
.include ../circuits/cgm_bias.sp
.include load.sp
.include sense_copy.sp
.include lock_window.sp

Vsupply supply 0 dc {vdd} pwl(0 0 2u {vdd})
Rsupply supply vdd 0.5
Xdut vdd 0 vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8 cgm_bias

.control
save i(vsupply) v(xdut.xcore.sa) v(xdut.xcore.sb) v(copy)
+ @r.xdut.xw1.r1[i] @r.xdut.xw2.r1[i] @r.xdut.xw3.r1[i] @r.xdut.xw4.r1[i]
+ @r.xdut.xw5.r1[i] @r.xdut.xw6.r1[i] @r.xdut.xw7.r1[i] @r.xdut.xw8.r1[i]
tran 20n 12u 0 50n

* average the last two microseconds
let delivered = @r.xdut.xw1.r1[i] + @r.xdut.xw2.r1[i] + @r.xdut.xw3.r1[i] + @r.xdut.xw4.r1[i]
+ + @r.xdut.xw5.r1[i] + @r.xdut.xw6.r1[i] + @r.xdut.xw7.r1[i] + @r.xdut.xw8.r1[i]
let quiescent = -i(vsupply) - delivered
let offset = v(xdut.xcore.sa) - v(xdut.xcore.sb)
let ib = 2e-5*v(xdut.xcore.sb)/v(copy)
meas tran iq avg quiescent from=10u to=12u
meas tran lock_v avg offset from=10u to=12u
meas tran ib_a avg ib from=10u to=12u

* report only a locked servo
if abs(lock_v - lock_offset) < lock_half_width & ib_a > lock_ib_min & ib_a < lock_ib_max
  let iq_ma = iq*1e3
  print iq_ma
else
  echo supply: the servo is not locked
end
.endc
