* batch raw sweep
* Both analyses have several points to exercise the point-by-point data
* layout of a real and a complex plot. Each plot is also written to a file
* of its own, while the batch output holds both.

* 2 mS slice, i(vd) = -2 mS * v(g)
vg g 0 dc 0.5 ac 0.5 30
vd d 0 dc 0.6
g1 d 0 g 0 2m
rg g 0 1k

.dc vg 0 1 0.25
.ac lin 3 1k 3k

.control
set num_threads=1
run
write sweep_dc.raw dc1.all
write sweep_ac.raw ac1.all
.endc
.end
