* Disturbance detector trip points
.include ../circuits/cgm_bias.sp

* The gate line sits at a typical V_SG, and vbpf is forced through a source
* on the distribution's internal node, so the window is swept open loop.
Vsupply vdd 0 dc {vdd}
Vbp vbp 0 dc {vdd - 0.55}
Vcasp vcasp 0 dc {vdd - 0.7}
Vdelta forced vbp dc 0
Vforce xdist.vbpf forced dc 0
Xdist vdd 0 vbp vcasp out1 out2 out3 out4 out5 out6 out7 out8 distribution
XD1 out1 0 local_diode
XD2 out2 0 local_diode
XD3 out3 0 local_diode
XD4 out4 0 local_diode
XD5 out5 0 local_diode
XD6 out6 0 local_diode
XD7 out7 0 local_diode
XD8 out8 0 local_diode

.control
set num_threads=1
dc vdelta -40m 40m 0.1m

* vbpf - vbp where either side's output crosses half the supply
let half = v(vdd)/2
let above = 1
let below = 1
meas dc above when v(xdist.fall)=half
meas dc below when v(xdist.rise)=half
if above = 1 | below = 1
  echo detector: a trip point lies outside the sweep
else
  let above_mv = above*1e3
  let below_mv = below*1e3
  let trip_mv = min(above_mv, -below_mv)
  print above_mv below_mv trip_mv
end
.endc
