* Replica transconductor
.subckt replica vdd vss ga gb vc da vbp vcasp db sa sb

* replica trio
XMA1 da ga vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ slice finger and L, one of six units for matching
XMA2 da ga vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XMA3 da ga vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XMA4 da ga vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XMA5 da ga vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XMA6 da ga vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XMC1 vbp vc vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ centre copy, six units, its density goes to the slices
XMC2 vbp vc vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XMC3 vbp vc vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XMC4 vbp vc vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XMC5 vbp vc vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XMC6 vbp vc vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XMB1 db gb vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ four units, the least current of the trio
XMB2 db gb vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XMB3 db gb vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XMB4 db gb vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit

* step string
XRS1 ga s1 vss rsil w=1u l=380u $ unit, R_step is eight of them
XRS2 s1 s2 vss rsil w=1u l=380u $ unit
XRS3 s2 s3 vss rsil w=1u l=380u $ unit
XRS4 s3 vc vss rsil w=1u l=380u $ unit
XRS5 vc s5 vss rsil w=1u l=380u $ unit
XRS6 s5 s6 vss rsil w=1u l=380u $ unit
XRS7 s6 s7 vss rsil w=1u l=380u $ unit
XRS8 s7 gb vss rsil w=1u l=380u $ unit

* low-voltage cascode loads
XPA xa da vdd vdd sg13_lv_pmos w=243u l=2u ng=54 $ 27 units of 9/2, wide for MA's V_DS, IA = 13.5 IB puts MA at 9 times MB's density
XPAC da vcasa xa vdd sg13_lv_pmos w=432u l=0.35u ng=108 $ wide for a low V_DSsat
XPB xb db vdd vdd sg13_lv_pmos w=36u l=4u ng=4 $ 2 units of 18/4, XPA's V_SG, long for the Is and sense B mirrors
XPBC db vcasa xb vdd sg13_lv_pmos w=32u l=0.35u ng=8 $ cascode at the same density as XPAC
XPC xc vbp vdd vdd sg13_lv_pmos w=96u l=1.5u ng=24 $ 12 units of 8/1.5, master of the outputs
XPCC vbp vcasp xc vdd sg13_lv_pmos w=192u l=0.35u ng=48 $ cascode at the same density as XPAC

* step current
XPI xi db vdd vdd sg13_lv_pmos w=18u l=4u ng=2 $ one unit of XPB, so Is = IB/2
XPIC ni vcasa xi vdd sg13_lv_pmos w=16u l=0.35u ng=4 $ keeps V_SD of XPI equal to that of XPB
XND ni ni vss vss sg13_lv_nmos w=32u l=8u ng=8 $ long for matching, moderate inversion for headroom at gb
XNS gb ni vss vss sg13_lv_nmos w=32u l=8u ng=8 $ equals XND

* step-current loop compensation
* IB, Is and gb close a loop of gain 2.5 through three similar poles at
* db, ni and gb. The capacitor makes db the dominant one, and the resistor
* adds a zero near the crossover, which keeps the loop's crossover clear
* of the amplifier loop's band.
XCD vdd dbc vdd vdd sg13_lv_pmos w=192u l=4.5u ng=12 $ about 10 pF in inversion at XPB's V_SG
XRZ dbc db vss rppd w=0.5u l=6u $ about 3 kOhm, zero near 5 MHz; 5 kOhm leaves under 6 dB of gain margin

* cascode bias current
* The bias sinks mirror a small diode of their own rather than ni, because
* their gate area on ni put a pole near the loop's unity gain.
XPJ xj db vdd vdd sg13_lv_pmos w=4.4u l=4u ng=1 $ 2% under a quarter of XPB's unit W/L, because the sinks copy it up to 7% high at 1.32 V
XPJC nj vcasa xj vdd sg13_lv_pmos w=4u l=0.35u ng=1 $ keeps V_SD of XPJ equal to that of XPB
XNJ nj nj vss vss sg13_lv_nmos w=8u l=8u ng=2 $ W/L of 1 for a low V_DSsat, because vcasa falls to 0.25 V at ss, low rsil, 125 C, 1.08 V

* cascode bias, trio loads and step current
* Each bias diode runs at about 2.7 times its mains' density. Its extra V_SG
* then tracks their V_DSsat over process and temperature, where a resistor
* drop proportional to Is does not.
XPK1 vcasa vcasa vdd vdd sg13_lv_pmos w=1.9u l=4u ng=1 $ sets V_SD of XPA, XPB and XPI 20 to 65 mV above V_DSsat
XNK1 vcasa nj vss vss sg13_lv_nmos w=8u l=8u ng=2 $ equals XNJ

* cascode bias, XPC and the outputs
XPK2 k2 k2 vdd vdd sg13_lv_pmos w=0.85u l=1.5u ng=1 $ at XPC's length, about 2.7 times its density
XRK2 k2 vcasp vss rppd w=0.5u l=10u $ about 5 kOhm, centres XPC's V_SD between its V_DSsat and XPCC's
XNK2 vcasp nj vss vss sg13_lv_nmos w=8u l=8u ng=2 $ equals XNJ

* Keep a small current in both cascode biases at all times. Without it the
* cascodes stay off while Is is zero, and the servo can rest with its trio
* drains at ground.
XNK01 vcasa vdd vss vss sg13_lv_nmos w=0.15u l=80u ng=1 $ about 0.2 uA, small against Is/4 so vcasa barely follows vdd
XNK02 k2 vdd vss vss sg13_lv_nmos w=0.15u l=80u ng=1 $ about 0.2 uA, as XNK01

* sense copies
XSA xsa da vdd vdd sg13_lv_pmos w=9u l=2u ng=2 $ one unit of XPA, IA/27
XSAC sa vcasa xsa vdd sg13_lv_pmos w=16u l=0.35u ng=4 $ holds V_SD of XSA at that of XPA
XSB xsb db vdd vdd sg13_lv_pmos w=18u l=4u ng=2 $ one unit of XPB, IB/2
XSBC sb vcasa xsb vdd sg13_lv_pmos w=16u l=0.35u ng=4 $ holds V_SD of XSB at that of XPB
XRA1 sa a1 vss rsil w=1u l=380u $ unit, seven give about 0.2 V at tt
XRA2 a1 a2 vss rsil w=1u l=380u $ unit
XRA3 a2 a3 vss rsil w=1u l=380u $ unit
XRA4 a3 a4 vss rsil w=1u l=380u $ unit
XRA5 a4 a5 vss rsil w=1u l=380u $ unit
XRA6 a5 a6 vss rsil w=1u l=380u $ unit
XRA7 a6 vss vss rsil w=1u l=380u $ unit
XRB1 sb b1 vss rsil w=1u l=380u $ unit, matches XRA1
XRB2 b1 b2 vss rsil w=1u l=380u $ unit
XRB3 b2 b3 vss rsil w=1u l=380u $ unit
XRB4 b3 b4 vss rsil w=1u l=380u $ unit
XRB5 b4 b5 vss rsil w=1u l=380u $ unit
XRB6 b5 b6 vss rsil w=1u l=380u $ unit
XRB7 b6 vss vss rsil w=1u l=380u $ unit
.ends replica
