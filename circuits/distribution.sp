* Bias distribution
.subckt distribution vdd vss vbp vcasp out1 out2 out3 out4 out5 out6 out7 out8

* outputs, each equal to PC, so I_d = Ic
XP1 x1 vbp vdd vdd sg13_lv_pmos w=64u l=2u ng=16 $ 8 units, long L for matching
XC1 out1 vcasp x1 vdd sg13_lv_pmos w=64u l=0.5u ng=16
XP2 x2 vbp vdd vdd sg13_lv_pmos w=64u l=2u ng=16
XC2 out2 vcasp x2 vdd sg13_lv_pmos w=64u l=0.5u ng=16
XP3 x3 vbp vdd vdd sg13_lv_pmos w=64u l=2u ng=16
XC3 out3 vcasp x3 vdd sg13_lv_pmos w=64u l=0.5u ng=16
XP4 x4 vbp vdd vdd sg13_lv_pmos w=64u l=2u ng=16
XC4 out4 vcasp x4 vdd sg13_lv_pmos w=64u l=0.5u ng=16
XP5 x5 vbp vdd vdd sg13_lv_pmos w=64u l=2u ng=16
XC5 out5 vcasp x5 vdd sg13_lv_pmos w=64u l=0.5u ng=16
XP6 x6 vbp vdd vdd sg13_lv_pmos w=64u l=2u ng=16
XC6 out6 vcasp x6 vdd sg13_lv_pmos w=64u l=0.5u ng=16
XP7 x7 vbp vdd vdd sg13_lv_pmos w=64u l=2u ng=16
XC7 out7 vcasp x7 vdd sg13_lv_pmos w=64u l=0.5u ng=16
XP8 x8 vbp vdd vdd sg13_lv_pmos w=64u l=2u ng=16
XC8 out8 vcasp x8 vdd sg13_lv_pmos w=64u l=0.5u ng=16
.ends distribution
