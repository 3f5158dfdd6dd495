* gm*R resistor replica
* The gate is driven at 30 degrees, because a gm that skips the division
* by the gate phasor must then come out wrong.

* gate drive
vg g 0 dc 0.5 ac 0.5 30

* slice a, 2 mS VCCS and 2 kohm reference
vda da 0 dc 0.6
ga da 0 g 0 2m
vrefa topa 0 dc 0.8
vama topa ra dc 0
rrefa ra 0 2k

* slice b, 800 ohm to the inverted gate and 3.2 kohm reference
* The AC drain current is v(g)/800, which gives gm = 1.25 mS.
vdb db 0 dc 0.6
einv gn 0 g 0 -1
rsliceb db gn 800
vrefb topb 0 dc 0.8
vamb topb rb dc 0
rrefb rb 0 3.2k

.control
set num_threads=1
op
* both reference currents as a let vector
let iref = i(vama) + i(vamb)

ac lin 1 1k 1k

* write each plot in both raw formats
set filetype=binary
write replica_op_binary.raw op1.all
write replica_ac_binary.raw ac1.all
set filetype=ascii
write replica_op_ascii.raw op1.all
write replica_ac_ascii.raw ac1.all
quit
.endc
.end
