* Recovery from a brown-out
.include ../circuits/servo_core.sp
.include ../circuits/cgm_bias.sp
.include load.sp
.include sense_copy.sp
.include lock_window.sp

* settle, fall to level over fall, hold it for dip, then ramp back over 10 us
* The sums carry no spaces, because signoff reads a parameter line only up
* to its first space when it checks that the deck uses dip and fall.
.param level=0.7
.param dip=5u
.param fall=0.5u
.param fall_at=40u
.param low_at={fall_at+fall}
.param ramp_at={low_at+dip}
.param ramp_end={ramp_at+10u}
.param stop={ramp_end+30u}
.csparam ramp_at={ramp_at}
.csparam ramp_end={ramp_end}
.csparam stop={stop}
Vsupply supply 0 pwl(0 0 10u {vdd} {fall_at} {vdd} {low_at} {level} {ramp_at} {level} {ramp_end} {vdd})
Rsupply supply vdd 0.5
Xdut vdd 0 vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8 cgm_bias

.control
set num_threads=1
save i(vdrain1) i(vdrain2) i(vdrain3) i(vdrain4) i(vdrain5) i(vdrain6) i(vdrain7) i(vdrain8)
+ v(xdut.xcore.sa) v(xdut.xcore.sb) v(copy) v(xdut.xdist.det)
tran 20n $&stop 0 50n
let end_at = stop - 0.1e-6
let after_at = ramp_end + 1e-6
let late_at = ramp_end + 5e-6

* A failed meas leaves the name with what it held before, so each one is
* preset to a value that it cannot return and counted when it still holds it.
let missing = 0

* settling, peak error and late error of every slice
let settle = 0
let peak = 0
let late_peak = 0
foreach k 1 2 3 4 5 6 7 8
  let current = -i(vdrain$k)
  let final = 0
  meas tran final find current at=$&end_at
  if final = 0
    let missing = missing + 1
    let final = 1
  end
  let error = abs(current/final - 1)
  let last_out = -1
  let worst = -1
  let late_error = -1
  meas tran last_out when error=0.01 cross=last
  meas tran worst max error from=$&after_at to=$&end_at
  meas tran late_error find error at=$&late_at
  if last_out < 0 | worst < 0 | late_error < 0
    let missing = missing + 1
  end
  if last_out > settle
    let settle = last_out
  end
  if worst > peak
    let peak = worst
  end
  if late_error > late_peak
    let late_peak = late_error
  end
end
let error_pct = 100*peak
let late_error_pct = 100*late_peak

* timer state when the ramp back starts
let det_v = -1
meas tran det_v find v(xdut.xdist.det) at=$&ramp_at
if det_v = -1
  let missing = missing + 1
end

* drift of slice 1 over the last 10 us
let current = -i(vdrain1)
let early_at = stop - 10e-6
let early = 0
let late = 0
meas tran early find current at=$&early_at
meas tran late find current at=$&end_at
if early = 0 | late = 0
  let missing = missing + 1
  let early = 1
end
let drift = abs(late/early - 1)

* lock at the end
let offset = v(xdut.xcore.sa) - v(xdut.xcore.sb)
let ib = 2e-5*v(xdut.xcore.sb)/v(copy)
let lock_v = 1
let ib_a = -1
meas tran lock_v find offset at=$&end_at
meas tran ib_a find ib at=$&end_at
if lock_v = 1 | ib_a = -1
  let missing = missing + 1
end

* report only a complete, locked run
if missing > 0
  echo brown_out: a measure found no event
else
  print det_v error_pct late_error_pct
  if abs(lock_v - lock_offset) < lock_half_width & ib_a > lock_ib_min & ib_a < lock_ib_max & drift < 1e-3
    let brown_out_us = (settle - $&ramp_end)*1e6
    if brown_out_us < 0
      let brown_out_us = 0
    end
    print brown_out_us
  else
    let drift_pct = 100*drift
    echo brown_out: the servo did not settle into lock
    echo brown_out: at the end sa - sb is $&lock_v V and IB is $&ib_a A
    echo brown_out: slice 1 moved $&drift_pct % in the last 10 us
  end
end
.endc
