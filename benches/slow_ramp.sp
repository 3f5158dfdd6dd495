* Start-up from a 1 ms supply ramp
.include ../circuits/servo_core.sp
.include ../circuits/cgm_bias.sp
.include load.sp
.include sense_copy.sp
.include lock_window.sp

Vsupply supply 0 pwl(0 0 1m {vdd} 1.1m {vdd})
Rsupply supply vdd 0.5
Xdut vdd 0 vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8 cgm_bias

.control
set num_threads=1
save i(vdrain1) v(xdut.xcore.sa) v(xdut.xcore.sb) v(copy)
tran 100n 1.1m 0 500n

* slice current 5 us after the ramp against its end value, and lock
let current = -i(vdrain1)
meas tran early find current at=1.005m
meas tran late find current at=1.1m
let settle_error_pct = 100*abs(early/late - 1)
let offset = v(xdut.xcore.sa) - v(xdut.xcore.sb)
let ib = 2e-5*v(xdut.xcore.sb)/v(copy)
meas tran lock_v find offset at=1.1m
meas tran ib_a find ib at=1.1m
if abs(lock_v - lock_offset) < lock_half_width & ib_a > lock_ib_min & ib_a < lock_ib_max
  let locked = 1
else
  let locked = 0
end
print settle_error_pct locked
.endc
