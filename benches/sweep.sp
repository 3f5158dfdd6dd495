* Open-loop sweep of the servo characteristic
.include ../circuits/cgm_bias.sp
.include load.sp

* servo core with the amplifier replaced by a swept gate source
.subckt servo_core vdd vss vbp vcasp
Xreplica vdd vss ga gb vbp vcasp db sa sb replica
Xstart vdd vss db sa sb startup
Vga ga vss dc 0
.ends servo_core

Vsupply supply 0 dc {vdd}
Rsupply supply vdd 0.5
Xdut vdd 0 vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8 cgm_bias

.control
save v(xdut.xcore.sa) v(xdut.xcore.sb)
dc v.xdut.xcore.vga 0 {vdd} 5m
let difference = v(xdut.xcore.sa) - v(xdut.xcore.sb)
let gate = v-sweep

* count sign changes of sa - sb
let points = length(difference)
let crossings = 0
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
