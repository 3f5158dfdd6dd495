* Recovery from supply events
.include ../circuits/servo_core.sp
.include ../circuits/cgm_bias.sp
.include load.sp
.include sense_copy.sp
.include lock_window.sp

* 1 us ramp, then +-100 mV steps, a 5 us dip to 0.5 V and a 20 us drop to 0 V
Vsupply supply 0 pwl(0 0 1u {vdd} 30u {vdd} 30.1u {vdd+0.1} 60u {vdd+0.1} 60.1u {vdd}
+ 90u {vdd} 90.1u {vdd-0.1} 120u {vdd-0.1} 120.1u {vdd} 150u {vdd} 150.5u 0.5 155.5u 0.5 156u {vdd}
+ 200u {vdd} 200.5u 0 220.5u 0 221u {vdd} 280u {vdd})
Rsupply supply vdd 0.5
Xdut vdd 0 vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8 cgm_bias

.control
set num_threads=1
save i(vdrain1) i(vdrain8) v(vdd) v(xdut.xcore.sa) v(xdut.xcore.sb) v(copy)
tran 20n 280u 0 100n

* slice current 25 us after each event, against the settled value before the steps
let current = -i(vdrain1)
meas tran settled find current at=29u
meas tran after_up find current at=55u
meas tran after_back find current at=85u
meas tran after_down find current at=115u
meas tran after_return find current at=145u
meas tran after_dip find current at=195u
meas tran after_drop find current at=275u

* Compare at equal supply, because a step moves the current by its psrr
let error_back = abs(after_back/settled - 1)
let error_return = abs(after_return/settled - 1)
let error_dip = abs(after_dip/settled - 1)
let error_drop = abs(after_drop/settled - 1)
let step_up_pct = (after_up/settled - 1)*100
let step_down_pct = (after_down/settled - 1)*100
let worst_pct = 100*max(max(error_back, error_return), max(error_dip, error_drop))

* lock at the end
let offset = v(xdut.xcore.sa) - v(xdut.xcore.sb)
let ib = 2e-5*v(xdut.xcore.sb)/v(copy)
meas tran lock_v find offset at=275u
meas tran ib_a find ib at=275u
if abs(lock_v - lock_offset) < lock_half_width & ib_a > lock_ib_min & ib_a < lock_ib_max
  let locked = 1
else
  let locked = 0
end
print worst_pct step_up_pct step_down_pct locked
.endc
