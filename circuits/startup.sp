* Servo start-up
.subckt startup vdd vss db sb

* low-current detector
XPD1 s db vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ about IB/4
XND1 s vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 $ about 1 uA sink, releases the pull-up near IB = 4 uA
XPU sb s vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 $ lifts sb a few uA while IB is near zero

* overcurrent detector
XPD2 u db vdd vdd sg13_lv_pmos w=0.5u l=2.4u ng=1 $ about IB/40
XND2 u vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 $ holds u low up to IB = 32 uA, trips well below 90 uA
XNU sb u vss vss sg13_hv_nmos w=1u l=1u ng=1 $ thick oxide, off with u a little above ground at ff, 125 C
.ends startup
