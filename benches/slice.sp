* Vector-modulator slice load
.subckt slice vbias rf drain vss
XRG vbias gate vss rppd w=0.5u l=40u $ gate bias resistor, about 20 kOhm
XCC rf gate cap_cmim w=18u l=18u $ RF coupling, about 0.5 pF
XM drain gate vss vss sg13_lv_nmos w=16u l=0.6u ng=8
.ends slice
