* Start-up from a supply ramp
.include ../circuits/servo_core.sp
.include ../circuits/cgm_bias.sp
.include load.sp
.include sense_copy.sp
.include lock_window.sp

* 10 us ramp through the supply's source resistance
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 0.5
Xdut vdd 0 vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8 cgm_bias

.control
save i(vdrain1) i(vdrain2) i(vdrain3) i(vdrain4) i(vdrain5) i(vdrain6) i(vdrain7) i(vdrain8)
+ v(xdut.xcore.sa) v(xdut.xcore.sb) v(copy) v(xdut.vbp) v(xdut.xdist.vbpf)
tran 20n 40u 0 50n

* last time each slice current leaves its 1% band, and its largest error
* from 1 us after the ramp, which shows the step when the filters open
let settle = 0
let peak = 0
foreach k 1 2 3 4 5 6 7 8
  let current = -i(vdrain$k)
  meas tran final find current at=40u
  let error = abs(current/final - 1)
  meas tran last_out when error=0.01 cross=last
  meas tran worst max error from=11u to=40u
  if last_out > settle
    let settle = last_out
  end
  if worst > peak
    let peak = worst
  end
end

* drift over the last 10 us shows a settled end point
let current = -i(vdrain1)
meas tran early find current at=30u
meas tran late find current at=40u
let drift = abs(late/early - 1)

* keep the transient for the datasheet
let slice_ua = current*1e6
write startup.raw slice_ua
let offset = v(xdut.xcore.sa) - v(xdut.xcore.sb)
let ib = 2e-5*v(xdut.xcore.sb)/v(copy)
meas tran lock_v find offset at=40u
meas tran ib_a find ib at=40u

* leakage drop across the gate filter at the end
let filter_drop = v(xdut.xdist.vbpf) - v(xdut.vbp)
meas tran filter_v find filter_drop at=40u

* report only a locked servo
if abs(lock_v - lock_offset) < lock_half_width & ib_a > lock_ib_min & ib_a < lock_ib_max & drift < 1e-3
  let settle_us = (settle - 10e-6)*1e6
  if settle_us < 0
    let settle_us = 0
  end
  let error_pct = 100*peak
  let filter_mv = 1e3*filter_v
  print settle_us error_pct filter_mv
else
  echo startup: the servo did not settle into lock
end
.endc
