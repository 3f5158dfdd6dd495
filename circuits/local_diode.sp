* Local slice diode
.subckt local_diode bias vss
XMD bias bias vss vss sg13_lv_nmos w=8u l=0.6u ng=4 $ half the slice, same 2 um fingers
.ends local_diode
