* Bias distribution
.subckt distribution vdd vss vbp vcasp out1 out2 out3 out4 out5 out6 out7 out8

* cascoded outputs
XP1 x1 vbp vdd vdd sg13_lv_pmos w=64u l=1.5u ng=16 $ 8 of XPC's 12 units, so I_d/Ic = W_d/W_r
XC1 out1 vcasp x1 vdd sg13_lv_pmos w=128u l=0.35u ng=32 $ 8 of XPCC's 12 units
XP2 x2 vbp vdd vdd sg13_lv_pmos w=64u l=1.5u ng=16 $ 8 of XPC's 12 units
XC2 out2 vcasp x2 vdd sg13_lv_pmos w=128u l=0.35u ng=32 $ 8 of XPCC's 12 units
XP3 x3 vbp vdd vdd sg13_lv_pmos w=64u l=1.5u ng=16 $ 8 of XPC's 12 units
XC3 out3 vcasp x3 vdd sg13_lv_pmos w=128u l=0.35u ng=32 $ 8 of XPCC's 12 units
XP4 x4 vbp vdd vdd sg13_lv_pmos w=64u l=1.5u ng=16 $ 8 of XPC's 12 units
XC4 out4 vcasp x4 vdd sg13_lv_pmos w=128u l=0.35u ng=32 $ 8 of XPCC's 12 units
XP5 x5 vbp vdd vdd sg13_lv_pmos w=64u l=1.5u ng=16 $ 8 of XPC's 12 units
XC5 out5 vcasp x5 vdd sg13_lv_pmos w=128u l=0.35u ng=32 $ 8 of XPCC's 12 units
XP6 x6 vbp vdd vdd sg13_lv_pmos w=64u l=1.5u ng=16 $ 8 of XPC's 12 units
XC6 out6 vcasp x6 vdd sg13_lv_pmos w=128u l=0.35u ng=32 $ 8 of XPCC's 12 units
XP7 x7 vbp vdd vdd sg13_lv_pmos w=64u l=1.5u ng=16 $ 8 of XPC's 12 units
XC7 out7 vcasp x7 vdd sg13_lv_pmos w=128u l=0.35u ng=32 $ 8 of XPCC's 12 units
XP8 x8 vbp vdd vdd sg13_lv_pmos w=64u l=1.5u ng=16 $ 8 of XPC's 12 units
XC8 out8 vcasp x8 vdd sg13_lv_pmos w=128u l=0.35u ng=32 $ 8 of XPCC's 12 units
.ends distribution
