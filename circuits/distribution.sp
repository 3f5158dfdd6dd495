* Bias distribution
.subckt distribution vdd vss vbp vcasp out1 out2 out3 out4 out5 out6 out7 out8

* cascoded outputs
XP1 x1 vbpf vdd vdd sg13_lv_pmos w=64u l=1.5u ng=16 $ 8 of XPC's 12 units, so I_d/Ic = W_d/W_r
XC1 out1 vcaspf x1 vdd sg13_lv_pmos w=128u l=0.35u ng=32 $ 8 of XPCC's 12 units
XP2 x2 vbpf vdd vdd sg13_lv_pmos w=64u l=1.5u ng=16 $ 8 of XPC's 12 units
XC2 out2 vcaspf x2 vdd sg13_lv_pmos w=128u l=0.35u ng=32 $ 8 of XPCC's 12 units
XP3 x3 vbpf vdd vdd sg13_lv_pmos w=64u l=1.5u ng=16 $ 8 of XPC's 12 units
XC3 out3 vcaspf x3 vdd sg13_lv_pmos w=128u l=0.35u ng=32 $ 8 of XPCC's 12 units
XP4 x4 vbpf vdd vdd sg13_lv_pmos w=64u l=1.5u ng=16 $ 8 of XPC's 12 units
XC4 out4 vcaspf x4 vdd sg13_lv_pmos w=128u l=0.35u ng=32 $ 8 of XPCC's 12 units
XP5 x5 vbpf vdd vdd sg13_lv_pmos w=64u l=1.5u ng=16 $ 8 of XPC's 12 units
XC5 out5 vcaspf x5 vdd sg13_lv_pmos w=128u l=0.35u ng=32 $ 8 of XPCC's 12 units
XP6 x6 vbpf vdd vdd sg13_lv_pmos w=64u l=1.5u ng=16 $ 8 of XPC's 12 units
XC6 out6 vcaspf x6 vdd sg13_lv_pmos w=128u l=0.35u ng=32 $ 8 of XPCC's 12 units
XP7 x7 vbpf vdd vdd sg13_lv_pmos w=64u l=1.5u ng=16 $ 8 of XPC's 12 units
XC7 out7 vcaspf x7 vdd sg13_lv_pmos w=128u l=0.35u ng=32 $ 8 of XPCC's 12 units
XP8 x8 vbpf vdd vdd sg13_lv_pmos w=64u l=1.5u ng=16 $ 8 of XPC's 12 units
XC8 out8 vcaspf x8 vdd sg13_lv_pmos w=128u l=0.35u ng=32 $ 8 of XPCC's 12 units

* mirror gate filter
* The capacitors go to vdd, so the filter acts on V_SG and the output gates
* follow a supply step as XPC's gate does. The output gates leak up to 6 nA
* into vbpf at ff, 125 C, and that current crosses the resistor, so R is kept
* low and C large for the same time constant.
XRF vbp vbpf vss rppd w=0.5u l=150u $ 75 kOhm, the gate leakage drops under 0.4 mV across it at ff, 125 C
XCF1 vbpf vdd cap_cmim w=30u l=30u $ 48 pF in 36 units, about 4 us with the output gates
XCF2 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF3 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF4 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF5 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF6 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF7 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF8 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF9 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF10 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF11 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF12 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF13 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF14 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF15 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF16 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF17 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF18 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF19 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF20 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF21 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF22 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF23 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF24 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF25 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF26 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF27 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF28 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF29 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF30 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF31 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF32 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF33 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF34 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF35 vbpf vdd cap_cmim w=30u l=30u $ unit
XCF36 vbpf vdd cap_cmim w=30u l=30u $ unit

* cascode gate filter
* vcasp carries the core's noise into the outputs through the cascodes, about
* 90 nV/rtHz at 1 MHz. Left unfiltered, it kept the bias generator's share at
* 21.5 pA/rtHz at ss_1p08V_m40C_rlow.
XRCF vcasp vcaspf vss rppd w=0.5u l=400u $ 200 kOhm, carries only gate leakage
XCC1 vcaspf vdd cap_cmim w=30u l=30u $ 5.4 pF in four units
XCC2 vcaspf vdd cap_cmim w=30u l=30u $ unit
XCC3 vcaspf vdd cap_cmim w=30u l=30u $ unit
XCC4 vcaspf vdd cap_cmim w=30u l=30u $ unit

* filter bypass
* Both filters are shorted until the servo has settled after power-up,
* because a 4 us lag on the output gates misses the start-up row.
* vbp sits 0.42 to 0.57 V above ground at 1.08 V, where neither device has
* much overdrive at ss, -40 C, so both halves of each switch are wide.
XSN vbp en vbpf vss sg13_lv_nmos w=20u l=0.13u ng=4 $ 2 um left vbpf 180 mV behind vbp at ss, -40 C
XSP vbp enb vbpf vbp sg13_lv_pmos w=40u l=0.13u ng=8 $ twice XSN, well on vbp so no junction leaks into vbpf
XSCN vcasp en vcaspf vss sg13_lv_nmos w=4u l=0.13u $ a third of the capacitance of the mirror gate filter
XSCP vcasp enb vcaspf vcasp sg13_lv_pmos w=8u l=0.13u $ twice XSCN, well on vcasp as XSP's

* bypass timer
* The timer opens the switches 18 to 28 us after a 10 us supply ramp starts,
* well after IB enters its window, so the servo has settled at every corner.
* It needs both the servo current and the supply, because at ff, 125 C IB
* enters its window at 0.5 V and still overshoots until the supply passes 1 V.
XPT charge vss vdd vdd sg13_lv_pmos w=0.6u l=20u $ gate at vss, so the timer current rises with vdd and changes little with temperature
XPG det vbp charge vdd sg13_lv_pmos w=2u l=0.5u $ conducts only once XPC draws current, so the timer starts with the servo
XNR det vdd vss vss sg13_lv_nmos w=0.15u l=160u $ 60 to 160 nA, empties det after the supply or the servo current goes away
XCD1 det vss cap_cmim w=30u l=30u $ 6.7 pF in five units, charged with 200 to 350 nA at 1.08 V
XCD2 det vss cap_cmim w=30u l=30u $ unit
XCD3 det vss cap_cmim w=30u l=30u $ unit
XCD4 det vss cap_cmim w=30u l=30u $ unit
XCD5 det vss cap_cmim w=30u l=30u $ unit
XI1P en det vdd vdd sg13_lv_pmos w=1u l=1u $ stronger than XI1N, puts the trip at about half the supply
XI1N en det vss vss sg13_lv_nmos w=0.3u l=4u $ long, bounds the current while det passes the trip point slowly
XI2P enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ small, drives only the pMOS switch gates
XI2N enb en vss vss sg13_lv_nmos w=0.3u l=0.13u $ small

* timer reset
* Both devices empty det, so every ramp starts with the filters shorted.
* XNR alone cannot, because its gate is the supply. XPZ works while the
* supply is off and leaves det near |Vtp|. XNC then clears the rest early in
* the ramp, until the first output delivers current. A copy of XPC cannot
* tell that, because vbp rests near ground early in a ramp with no current.
XPZ vss vdd det det sg13_lv_pmos w=2u l=0.5u $ own well on det, off while det is below the supply
XNQ clear out1 vss vss sg13_lv_nmos w=0.5u l=0.6u $ a sixteenth of the local diode, at its L
XPQ clear vss vdd vdd sg13_lv_pmos w=0.15u l=20u $ 0.14 to 0.53 uA, so clear falls once the output delivers a few uA
XNC det clear vss vss sg13_lv_nmos w=1u l=2u $ long, so its leak at 125 C stays small against the timer current

* disturbance detector
* A brown-out leaves the output gates charged on the filter capacitors while
* the servo moves vbp, so the filters would stretch the recovery. The detector
* compares copies of the output mirror on vbp and on vbpf and empties det
* while their currents differ by more than 5% (6 to 9 mV on the gate line at tt),
* which shorts the filters until the servo has settled again.
* Closing the bypass removes the difference it sees, so it cannot chatter.
XWA sense_a vbp vdd vdd sg13_lv_pmos w=1.5u l=24u $ long, small copy of XP, 0.1 uA at tt
XWB sense_b vbpf vdd vdd sg13_lv_pmos w=1.5u l=24u $ matches XWA, about 0.25 nA of gate leakage into vbpf at ff, 125 C
XWNA sense_a sense_a vss vss sg13_lv_nmos w=1u l=48u $ long, in strong inversion at 0.1 uA
XWNB sense_b sense_b vss vss sg13_lv_nmos w=1u l=48u $ matches XWNA
XWU rise vbpf vdd vdd sg13_lv_pmos w=1.43u l=24u $ 1/1.05 of XWB, rise goes high once the vbpf copy carries 5% more
XWNU rise sense_a vss vss sg13_lv_nmos w=1u l=48u $ mirrors XWA's current
XWD fall vbp vdd vdd sg13_lv_pmos w=1.43u l=24u $ 1/1.05 of XWA, fall goes high once the vbp copy carries 5% more
XWND fall sense_b vss vss sg13_lv_nmos w=1u l=48u $ mirrors XWB's current
XER det rise vss vss sg13_hv_nmos w=4u l=1u $ thick oxide, off at rise's resting 0.26 V at ff, 125 C, empties det within about 1 us at tt
XEF det fall vss vss sg13_hv_nmos w=4u l=1u $ same as XER
.ends distribution
