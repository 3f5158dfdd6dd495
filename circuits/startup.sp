* Servo start-up
.subckt startup vdd vss db sb

* low-current detector
XPD1 s db vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ about IB/4
XND1 s vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 $ about 1 uA sink, releases the pull-up near IB = 4 uA
XPU sb s vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 $ lifts sb a few uA while IB is near zero

* overcurrent detector
XPD2 u db vdd vdd sg13_lv_pmos w=0.3u l=2.4u ng=1 $ about IB/64
XND2 u vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 $ pulls from about three times nominal IB (66 uA at tt)
XNU sb u vss vss sg13_lv_nmos w=0.5u l=5u ng=1 $ gate held at ground in normal operation
.ends startup
