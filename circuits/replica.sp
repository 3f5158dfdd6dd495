* Replica transconductor
.subckt replica vdd vss ga gb vbp vcasp db sa sb

* replica trio
XMA1 da ga vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ slice finger and L, one of four units
XMA2 da ga vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XMA3 da ga vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XMA4 da ga vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XMC1 vbp vc vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ centre copy, its density goes to the slices
XMC2 vbp vc vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XMC3 vbp vc vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XMC4 vbp vc vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XMB1 db gb vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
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
XPA xa da vdd vdd sg13_lv_pmos w=144u l=2u ng=36 $ 18 units against PB's 2, so r = 9
XPAC da vcasp xa vdd sg13_lv_pmos w=144u l=0.5u ng=36 $ wide and short for a low V_SG
XPB xb db vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ 2 units of 8/2 at about 11 uA each
XPBC db vcasp xb vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ cascode at the same density as XPAC
XPC xc vbp vdd vdd sg13_lv_pmos w=64u l=2u ng=16 $ 8 units, master of the outputs
XPCC vbp vcasp xc vdd sg13_lv_pmos w=64u l=0.5u ng=16 $ cascode at the same density as XPAC

* step current
XPI xi db vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ one unit, so Is = IB/2
XPIC ni vcasp xi vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ keeps V_SD of XPI equal to that of PB
XND ni ni vss vss sg13_lv_nmos w=16u l=4u ng=4 $ long for matching, moderate inversion for headroom at gb
XNS gb ni vss vss sg13_lv_nmos w=16u l=4u ng=4 $ equals XND

* cascode bias
XPK kx kx vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ one unit at Is, the mains' density
XRK kx vcasp vss rppd w=0.5u l=40u $ about 20 kOhm, a V_SDsat and margin for the mains
XNK vcasp ni vss vss sg13_lv_nmos w=16u l=4u ng=4 $ equals XND, so it sinks Is

* Keep a small current in the cascode bias at all times. Without it the
* cascodes stay off while Is is zero, and the servo can rest with its trio
* drains at ground.
XNK0 vcasp vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 $ about 1.4 uA at tt

* sense copies
XSA sa da vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ one unit, IA/18
XSB sb db vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ one unit, IB/2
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
