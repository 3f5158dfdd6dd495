* Start-up cell against the servo current

Vdd vdd 0 dc {vdd}
Xstart vdd 0 db sb startup

* IB drawn from the cascoded diode load of the replica
* vcasa is held at ground, so XPBC acts as a switch and db follows XPB's
* diode voltage at any IB. The replica's own vcasa sits near vdd - 0.6 V and
* lets XPBC throttle db only far above nominal IB.
Ib db 0 dc 0
XPB xb db vdd vdd sg13_lv_pmos w=36u l=4u ng=4
XPBC db vcasa xb vdd sg13_lv_pmos w=32u l=0.35u ng=8
Vcasa vcasa 0 dc 0

* Sense copy of IB/2 into the string, through zero-volt probes
XSB feed db vdd vdd sg13_lv_pmos w=18u l=4u ng=2
Vfeed feed sb dc 0
Vstring sb b0 dc 0
XRB1 b0 b1 0 rsil w=1u l=380u
XRB2 b1 b2 0 rsil w=1u l=380u
XRB3 b2 b3 0 rsil w=1u l=380u
XRB4 b3 b4 0 rsil w=1u l=380u
XRB5 b4 b5 0 rsil w=1u l=380u
XRB6 b5 b6 0 rsil w=1u l=380u
XRB7 b6 0 0 rsil w=1u l=380u

.options method=gear reltol=1e-4

.control
set num_threads=1

* Tighten reltol, because the leak is a nA difference of two 10 uA currents
option reltol=1e-7

* Sweep IB from zero to four times nominal
* The cell has no loop of its own here, so the DC sweep gives its operating points.
echo "startup_cell: sweeping IB"
save v(db) v(sb) i(vfeed) i(vstring)
dc ib 0 91u 0.5u
let cell = i(vstring) - i(vfeed)

* Preset each figure out of range, because a failed measure keeps its old value
let cell_zero = 1
let cell_nominal = 1
let cell_high = 1
meas dc cell_zero find cell at=0
meas dc cell_nominal find cell at=32u
meas dc cell_high find cell at=90u

* Report only when every measure found its point
if abs(cell_zero) < 0.5 & abs(cell_nominal) < 0.5 & abs(cell_high) < 0.5
  let kick_ua = cell_zero*1e6
  let leak_na = abs(cell_nominal)*1e9
  let pull_ua = -cell_high*1e6
  print kick_ua leak_na pull_ua
else
  echo "startup_cell: a measure missed its sweep point"
end
.endc

.end
