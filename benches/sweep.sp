* Open-loop sweep of the servo characteristic
.include ../circuits/cgm_bias.sp
.include load.sp

* servo core with the amplifier replaced by a gate source, a swept share of the supply
.subckt servo_core vdd vss vbp vcasp
Xreplica vdd vss ga gb vc da vbp vcasp db sa sb replica
Xstart vdd vss db sb startup
Vshare share vss dc 0
Bga ga vss v = v(share)*v(vdd)
.ends servo_core

Vsupply supply 0 dc {vdd}
Rsupply supply vdd 0.5
Xdut vdd 0 vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8 cgm_bias

.control
save v(xdut.xcore.sa) v(xdut.xcore.sb) v(xdut.xcore.ga)
dc v.xdut.xcore.vshare 0 1 0.004
let difference = v(xdut.xcore.sa) - v(xdut.xcore.sb)
let gate = v(xdut.xcore.ga)

* count sign changes of sa - sb
let points = length(difference)
let crossings = 0
let ga_cross = 0
let index = 1
while index < points
  if difference[index]*difference[index - 1] < 0
    let crossings = crossings + 1
    let ga_cross = gate[index]
  end
  let index = index + 1
end
print crossings ga_cross
.endc
