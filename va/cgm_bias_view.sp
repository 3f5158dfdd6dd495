* Constant-gm bias generator, behavioural view
.subckt cgm_bias_view vdd vss vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8
Nview vdd vss out1 out2 out3 out4 out5 out6 out7 out8 cgm_bias_fitted
.model cgm_bias_fitted cgm_bias_va
+ id00={cgm_view_id00} id01={cgm_view_id01} id02={cgm_view_id02} id10={cgm_view_id10} id11={cgm_view_id11} id12={cgm_view_id12}
+ id20={cgm_view_id20} id21={cgm_view_id21} id22={cgm_view_id22} id30={cgm_view_id30} id31={cgm_view_id31} id32={cgm_view_id32}
+ iq00={cgm_view_iq00} iq01={cgm_view_iq01} iq02={cgm_view_iq02} iq10={cgm_view_iq10} iq11={cgm_view_iq11} iq12={cgm_view_iq12}
+ iq20={cgm_view_iq20} iq21={cgm_view_iq21} iq22={cgm_view_iq22} iq30={cgm_view_iq30} iq31={cgm_view_iq31} iq32={cgm_view_iq32}
+ von={cgm_view_von} vw={cgm_view_vw} tau={cgm_view_tau} vsat={cgm_view_vsat} lambda={cgm_view_lambda} noise={cgm_view_noise}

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
.ends cgm_bias_view
