* Lock window

* sa - sb about the extracted core's systematic offset at tt, with a half
* width of five times the error amplifier's random offset sigma
.csparam lock_offset = 0.6e-3
.csparam lock_half_width = 2e-3

* IB from half to twice its nominal 21 uA
.csparam lock_ib_min = 10.5e-6
.csparam lock_ib_max = 42e-6

* ga settled
.csparam lock_ga_shift = 1e-3
