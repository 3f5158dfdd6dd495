* Servo loop gain
.include ../circuits/cgm_bias.sp
.include load.sp
.include sense_copy.sp
.include lock_window.sp

* servo core opened at ga for the two injections
.subckt servo_core vdd vss vbp vcasp
Xreplica vdd vss ga gb vc da vbp vcasp db sa sb replica
Xamp vdd vss sb sa drive error_amp
Xstart vdd vss db sb startup
Vinject ga drive dc 0 ac 1
Iinject vss ga dc 0 ac 0
.ends servo_core

Vsupply supply 0 dc {vdd} pwl(0 0 2u {vdd})
Rsupply supply vdd 0.5
Xdut vdd 0 vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8 cgm_bias

.control
save v(xdut.xcore.ga) v(xdut.xcore.drive) v(xdut.xcore.sa) v(xdut.xcore.sb) i(v.xdut.xcore.vinject)
+ v(copy)

* settle, then check that the operating point is the settled one
tran 20n 10u 0 50n
meas tran ga_settled find v(xdut.xcore.ga) at=10u
op
let ga_error = v(xdut.xcore.ga) - tran1.ga_settled
let lock_error = v(xdut.xcore.sa) - v(xdut.xcore.sb)
let ib = 2e-5*v(xdut.xcore.sb)/v(copy)

* voltage injection
ac dec 40 1k 1g
let tv = -v(xdut.xcore.drive)/v(xdut.xcore.ga)

* current injection
alter @v.xdut.xcore.vinject[acmag] = 0
alter @i.xdut.xcore.iinject[acmag] = 1
ac dec 40 1k 1g
let ti = i(v.xdut.xcore.vinject)/(1 - i(v.xdut.xcore.vinject))
let gain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_ugf find phase_deg when gain_db=0 fall=1
meas ac dc_gain_db find gain_db at=1k

* keep the curve for the datasheet
write loop_gain.raw gain_db phase_deg

* report only a locked servo
if abs(op1.ga_error) < lock_ga_shift & abs(op1.lock_error - lock_offset) < lock_half_width & op1.ib > lock_ib_min & op1.ib < lock_ib_max
  let pm_deg = 180 + phase_ugf
  let ugf_mhz = ugf_hz/1e6
  print pm_deg ugf_mhz
else
  echo loop: the operating point is not the locked, settled one
end
.endc
