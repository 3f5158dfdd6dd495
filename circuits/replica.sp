* Replica transconductor
.subckt replica vdd vss ga gb vbp vcasp db sa sb

* replica trio, four 2 um unit fingers a device, the slice's L and finger width
XMA1 da ga vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ slice finger
XMA2 da ga vss vss sg13_lv_nmos w=2u l=0.6u ng=1
XMA3 da ga vss vss sg13_lv_nmos w=2u l=0.6u ng=1
XMA4 da ga vss vss sg13_lv_nmos w=2u l=0.6u ng=1
XMC1 vbp vc vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ centre copy, sets slice density
XMC2 vbp vc vss vss sg13_lv_nmos w=2u l=0.6u ng=1
XMC3 vbp vc vss vss sg13_lv_nmos w=2u l=0.6u ng=1
XMC4 vbp vc vss vss sg13_lv_nmos w=2u l=0.6u ng=1
XMB1 db gb vss vss sg13_lv_nmos w=2u l=0.6u ng=1
XMB2 db gb vss vss sg13_lv_nmos w=2u l=0.6u ng=1
XMB3 db gb vss vss sg13_lv_nmos w=2u l=0.6u ng=1
XMB4 db gb vss vss sg13_lv_nmos w=2u l=0.6u ng=1

* step string, eight rsil units between the outer gates
XRS1 ga s1 vss rsil w=1u l=380u $ unit, also the reference geometry
XRS2 s1 s2 vss rsil w=1u l=380u
XRS3 s2 s3 vss rsil w=1u l=380u
XRS4 s3 vc vss rsil w=1u l=380u
XRS5 vc s5 vss rsil w=1u l=380u
XRS6 s5 s6 vss rsil w=1u l=380u
XRS7 s6 s7 vss rsil w=1u l=380u
XRS8 s7 gb vss rsil w=1u l=380u

* low-voltage cascode loads, 8/2 pMOS unit at the IB/2 density
XPA xa da vdd vdd sg13_lv_pmos w=144u l=2u ng=36 $ 18 units, sets r = 9 with PB
XPAC da vcasp xa vdd sg13_lv_pmos w=144u l=0.5u ng=36 $ short L for low V_SG
XPB xb db vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ 2 units
XPBC db vcasp xb vdd sg13_lv_pmos w=16u l=0.5u ng=4
XPC xc vbp vdd vdd sg13_lv_pmos w=64u l=2u ng=16 $ 8 units, master of the outputs
XPCC vbp vcasp xc vdd sg13_lv_pmos w=64u l=0.5u ng=16

* step current, a cascoded copy of half of PB sunk from gb
XPI xi db vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ one unit, so Is = IB/2
XPIC ni vcasp xi vdd sg13_lv_pmos w=8u l=0.5u ng=2
XND ni ni vss vss sg13_lv_nmos w=16u l=4u ng=4 $ long L for matching, moderate inversion for headroom at gb
XNS gb ni vss vss sg13_lv_nmos w=16u l=4u ng=4

* cascode bias, a unit's V_SG plus about 0.2 V below the supply
XPK kx kx vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ one unit at Is, the mains' density
XRK kx vcasp vss rppd w=0.5u l=40u $ about 21 kOhm, the mains' V_SD margin
XNK vcasp ni vss vss sg13_lv_nmos w=16u l=4u ng=4 $ equals XND, so it sinks Is

* Keep a small current in the cascode bias at all times. Without it the
* cascodes stay off while Is is zero and the servo can rest with its
* trio drains at ground.
XNK0 vcasp vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 $ about 1 uA

* sense copies, one unit each side
XSA sa da vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ IA/18
XSB sb db vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ IB/2
XRA1 sa a1 vss rsil w=1u l=380u $ seven units, about 0.2 V
XRA2 a1 a2 vss rsil w=1u l=380u
XRA3 a2 a3 vss rsil w=1u l=380u
XRA4 a3 a4 vss rsil w=1u l=380u
XRA5 a4 a5 vss rsil w=1u l=380u
XRA6 a5 a6 vss rsil w=1u l=380u
XRA7 a6 vss vss rsil w=1u l=380u
XRB1 sb b1 vss rsil w=1u l=380u
XRB2 b1 b2 vss rsil w=1u l=380u
XRB3 b2 b3 vss rsil w=1u l=380u
XRB4 b3 b4 vss rsil w=1u l=380u
XRB5 b4 b5 vss rsil w=1u l=380u
XRB6 b5 b6 vss rsil w=1u l=380u
XRB7 b6 vss vss rsil w=1u l=380u
.ends replica
