* Start-up after a power cycle
.include ../circuits/servo_core.sp
.include ../circuits/cgm_bias.sp
.include load.sp
.include sense_copy.sp
.include lock_window.sp

* settle, drop the supply to 0 for toff, then ramp back over 10 us
.param toff={toff}
.param off_at=60u
.param ramp_at={off_at + 0.1u + toff}
.param ramp_end={ramp_at + 10u}
.param stop={ramp_end + 40u}
.csparam off_at={off_at}
.csparam ramp_at={ramp_at}
.csparam ramp_end={ramp_end}
.csparam stop={stop}
Vsupply supply 0 pwl(0 0 10u {vdd} {off_at} {vdd} {off_at + 0.1u} 0 {ramp_at} 0 {ramp_end} {vdd})
Rsupply supply vdd 0.5
Xdut vdd 0 vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8 cgm_bias

.control
set num_threads=1
save i(vdrain1) i(vdrain2) i(vdrain3) i(vdrain4) i(vdrain5) i(vdrain6) i(vdrain7) i(vdrain8)
+ v(xdut.xcore.sa) v(xdut.xcore.sb) v(copy) v(xdut.xdist.det)
tran 20n $&stop 0 50n
let end_at = stop - 0.1e-6
let after_at = ramp_end + 1e-6

* last time each slice current leaves its 1% band after the ramp, and its
* largest error from 1 us after the ramp
let settle = 0
let peak = 0
foreach k 1 2 3 4 5 6 7 8
  let current = -i(vdrain$k)
  meas tran final find current at=$&end_at
  let error = abs(current/final - 1)
  meas tran last_out when error=0.01 cross=last
  meas tran worst max error from=$&after_at to=$&end_at
  if last_out > settle
    let settle = last_out
  end
  if worst > peak
    let peak = worst
  end
end

* timer state when the ramp starts, and the current before the cycle
meas tran det_v find v(xdut.xdist.det) at=$&ramp_at
let current = -i(vdrain1)
meas tran before find current at=$&off_at
let early_at = stop - 10e-6
meas tran early find current at=$&early_at
meas tran late find current at=$&end_at
let drift = abs(late/early - 1)
let return_pct = 100*(late/before - 1)

* report only a locked servo
let offset = v(xdut.xcore.sa) - v(xdut.xcore.sb)
let ib = 2e-5*v(xdut.xcore.sb)/v(copy)
meas tran lock_v find offset at=$&end_at
meas tran ib_a find ib at=$&end_at
if abs(lock_v - lock_offset) < lock_half_width & ib_a > lock_ib_min & ib_a < lock_ib_max & drift < 1e-3
  let cycle_us = (settle - $&ramp_end)*1e6
  if cycle_us < 0
    let cycle_us = 0
  end
  let error_pct = 100*peak
  print cycle_us det_v return_pct error_pct
else
  echo power_cycle: the servo did not settle into lock
end
.endc
