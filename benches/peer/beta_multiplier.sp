* Beta-multiplier peer
.subckt beta_multiplier vdd vss out

* core pair
XN1 vbn vbn vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ slice finger and L, one unit
XN2A vbp vbn s vss sg13_lv_nmos w=2u l=0.6u ng=1 $ four units beside XN1's one, the 1:4 ratio
XN2B vbp vbn s vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XN2C vbp vbn s vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XN2D vbp vbn s vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XRS s vss vss rsil w=1u l=770u $ about 5.3 kOhm at the reference's width, sized for a slice gm*R of 4.0 at tt, 27 C, 1.2 V

* pMOS mirror
XP1 vbp vbp vdd vdd sg13_lv_pmos w=16u l=1.5u ng=2 $ two units of 8/1.5 for matching, about 10 uA a unit
XP2 vbn vbp vdd vdd sg13_lv_pmos w=16u l=1.5u ng=2 $ equals XP1
XPO out vbp vdd vdd sg13_lv_pmos w=64u l=1.5u ng=8 $ four times XP1, so the 8 um local diode runs at XN1's density

* start-up
XSP kick vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 $ weak pull-up, about 2 uA
XSN kick vbn vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ holds kick near ground once vbn is up
XSK vbp kick vbn vss sg13_lv_nmos w=1u l=0.6u ng=1 $ pulls vbp down into vbn while the core is off
.ends beta_multiplier
