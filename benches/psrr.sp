* Supply rejection of slice current
.include ../circuits/servo_core.sp
.include ../circuits/cgm_bias.sp
.include load.sp
.include sense_copy.sp
.include lock_window.sp

Vsupply supply 0 dc {vdd} pwl(0 0 2u {vdd}) ac 1
Rsupply supply vdd 0.5
Xdut vdd 0 vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8 cgm_bias

.control
save v(xdut.xcore.ga) v(xdut.xcore.sa) v(xdut.xcore.sb) v(copy)
+ v(vdd) i(vdrain1) i(vdrain2) i(vdrain3) i(vdrain4) i(vdrain5) i(vdrain6) i(vdrain7) i(vdrain8)
tran 20n 10u 0 50n
meas tran ga_settled find v(xdut.xcore.ga) at=10u
op
let ga_error = v(xdut.xcore.ga) - tran1.ga_settled
let lock_error = v(xdut.xcore.sa) - v(xdut.xcore.sb)
let ib = 2e-5*v(xdut.xcore.sb)/v(copy)
ac lin 1 10k 10k

* relative supply ripple over relative slice ripple, each slice
if abs(op1.ga_error) < lock_ga_shift & abs(op1.lock_error - lock_offset) < lock_half_width & op1.ib > lock_ib_min & op1.ib < lock_ib_max
  foreach k 1 2 3 4 5 6 7 8
    let ripple = abs(v(vdd))/op1.v(vdd)
    let slice = abs(i(vdrain$k))/abs(op1.i(vdrain$k))
    let psrr_db = 20*log10(ripple/slice)
    print psrr_db
  end
else
  echo psrr: the operating point is not the locked, settled one
end
.endc
