* Constant-gm bias generator
.subckt cgm_bias vdd vss vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8
Xcore vdd vss vbp vcasp servo_core
Xdist vdd vss vbp vcasp out1 out2 out3 out4 out5 out6 out7 out8 distribution

* distribution wires, 1 mm each in the worst case
XW1 out1 vbias1 Rparasitic r=100
XWC1 vbias1 vss cparasitic c=0.2p
XW2 out2 vbias2 Rparasitic r=100
XWC2 vbias2 vss cparasitic c=0.2p
XW3 out3 vbias3 Rparasitic r=100
XWC3 vbias3 vss cparasitic c=0.2p
XW4 out4 vbias4 Rparasitic r=100
XWC4 vbias4 vss cparasitic c=0.2p
XW5 out5 vbias5 Rparasitic r=100
XWC5 vbias5 vss cparasitic c=0.2p
XW6 out6 vbias6 Rparasitic r=100
XWC6 vbias6 vss cparasitic c=0.2p
XW7 out7 vbias7 Rparasitic r=100
XWC7 vbias7 vss cparasitic c=0.2p
XW8 out8 vbias8 Rparasitic r=100
XWC8 vbias8 vss cparasitic c=0.2p

* local diodes, one beside each slice
XD1 vbias1 vss local_diode
XD2 vbias2 vss local_diode
XD3 vbias3 vss local_diode
XD4 vbias4 vss local_diode
XD5 vbias5 vss local_diode
XD6 vbias6 vss local_diode
XD7 vbias7 vss local_diode
XD8 vbias8 vss local_diode
.ends cgm_bias
