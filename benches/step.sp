* Closed-loop step at ga
.include ../circuits/cgm_bias.sp
.include load.sp
.include sense_copy.sp
.include lock_window.sp

* servo core with a current step into ga
.subckt servo_core vdd vss vbp vcasp
Xreplica vdd vss ga gb vc da vbp vcasp db sa sb replica
Xamp vdd vss sb sa ga error_amp
Xstart vdd vss db sb startup
Istep vss ga dc 0 pwl(0 0 12u 0 12.01u 2u)
.ends servo_core

Vsupply supply 0 dc {vdd} pwl(0 0 2u {vdd})
Rsupply supply vdd 0.5
Xdut vdd 0 vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8 cgm_bias

.control
save v(xdut.xcore.ga) v(xdut.xcore.sa) v(xdut.xcore.sb) v(copy)
tran 5n 16u 0 5n

* peak deviation after the step, and what remains 3 us later
meas tran before find v(xdut.xcore.ga) at=12u
meas tran after find v(xdut.xcore.ga) at=16u
let deviation = abs(v(xdut.xcore.ga) - after)
meas tran peak max deviation from=12u to=13u
meas tran residual max deviation from=15u to=16u
let offset = v(xdut.xcore.sa) - v(xdut.xcore.sb)
let ib = 2e-5*v(xdut.xcore.sb)/v(copy)
meas tran lock_v find offset at=16u
meas tran ib_a find ib at=16u

* report only a locked servo
if abs(lock_v - lock_offset) < lock_half_width & ib_a > lock_ib_min & ib_a < lock_ib_max
  let decay = residual/peak
  let step_mv = (after - before)*1e3
  print decay step_mv
else
  echo step: the servo is not locked after the step
end
.endc
