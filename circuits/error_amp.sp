* Error amplifier

.subckt error_amp vdd vss inp inn out

* Bias core
* Xcomp_bias must stay. Without it the core rings at 5 to 11 MHz, which a
* transient with steps above a few ns does not show.
* The drains of Xfollow, Xbias_diode and Xdrive take both end strips in the
* layout, but the kit's default for an even finger count gives the larger
* junction to the source. Their junctions are therefore given as extracted.
Xres_ref g vss vss rppd w=0.5u l=545u $ 277 kohm, about 1.55 uA at a Vgs near 0.43 V
Xref a g vss vss sg13_lv_nmos w=1u l=24u $ near zero-TC density, so Vgs/R holds over PVT
Xfollow pb a g vss sg13_lv_nmos w=10u l=2u ng=4 ad=2.65p pd=17.12u as=1.9p ps=11.52u $ weak inversion, needs little Vds
Xbias_diode pb pb vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ad=3.4p pd=21.36u as=1.9p ps=10.76u $ low density keeps pb high enough for Xfollow at 1.08 V
Xref_src a pb vdd vdd sg13_lv_pmos w=2.6u l=2u $ 0.4 uA into Xref
Xcomp_bias a vss cap_cmim w=10u l=10u $ 0.15 pF, dominant pole of the core loop

* Start-up
* The source of Xkick sits on g so that it is held firmly off once the core
* runs. With the source on vss the low-Vt nMOS leaks into pb at 125 C.
Xkick_pull kick vss vdd vdd sg13_lv_pmos w=0.3u l=80u $ weak pull-up, about 0.13 uA
Xkick_sense kick g vss vss sg13_lv_nmos w=1u l=1u $ overrides Xkick_pull once g is up
Xkick pb kick g vss sg13_lv_nmos w=1u l=1u $ pulls pb down at power-up

* Input stage
* The pair bulk is tied to vdd on purpose. The body effect raises Vsg,
* which keeps the pair saturated at 0.1 V common mode at 125 C.
Xtail tail pb vdd vdd sg13_lv_pmos w=35u l=2u ng=7 $ 5.5 uA, same finger as Xbias_diode
* The pair and the load are drawn as unit devices in ABBA order. Each unit
* is its own instance here as well, so that every unit draws its own mismatch.
Xin_pos1 n1 inp tail vdd sg13_lv_pmos w=10u l=2.5u $ 40u in four units, weak inversion for gm/I, area traded between offset and input-pole phase
Xin_pos2 n1 inp tail vdd sg13_lv_pmos w=10u l=2.5u $ unit of Xin_pos
Xin_pos3 n1 inp tail vdd sg13_lv_pmos w=10u l=2.5u $ unit of Xin_pos
Xin_pos4 n1 inp tail vdd sg13_lv_pmos w=10u l=2.5u $ unit of Xin_pos
Xin_neg1 nd inn tail vdd sg13_lv_pmos w=10u l=2.5u $ matches Xin_pos, four units
Xin_neg2 nd inn tail vdd sg13_lv_pmos w=10u l=2.5u $ unit of Xin_neg
Xin_neg3 nd inn tail vdd sg13_lv_pmos w=10u l=2.5u $ unit of Xin_neg
Xin_neg4 nd inn tail vdd sg13_lv_pmos w=10u l=2.5u $ unit of Xin_neg
Xload_diode1 nd nd vss vss sg13_lv_nmos w=2.8u l=9u $ 5.6u in two units, area for offset, gm/I about half that of the pair
Xload_diode2 nd nd vss vss sg13_lv_nmos w=2.8u l=9u $ unit of Xload_diode
Xload_out1 n1 nd vss vss sg13_lv_nmos w=2.8u l=9u $ matches Xload_diode, two units
Xload_out2 n1 nd vss vss sg13_lv_nmos w=2.8u l=9u $ unit of Xload_out

* Output stage
Xdrive out n1 vss vss sg13_lv_nmos w=12u l=2u ng=4 ad=3.18p pd=20.12u as=2.28p ps=13.52u $ holds n1 near nd with a 15 uA load, its 3 um fingers leave -0.37 mV of systematic offset
Xsource out pb vdd vdd sg13_lv_pmos w=265u l=2u ng=53 $ 41.5 uA, covers a 35 uA load at the weakest corner

* Miller compensation
* Keep Xres_zero within a few kohm when Xcomp is retuned. Above 20 MHz the
* gain flattens at a level set by gm of Xin_pos times this resistor, and at
* 10 kohm and more the gain margin at -40 C falls below 8 dB.
* Xcomp is six units of 17.5 um because the cmim generator stops at 30 um
* a side. Keep the units' size and count equal to those in layout/error_amp.tcl.
Xcomp1 n1 nz cap_cmim w=17.5u l=17.5u $ 2.8 pF in six units, servo unity gain 0.9 to 1.8 MHz, below the step-mirror pole
Xcomp2 n1 nz cap_cmim w=17.5u l=17.5u $ unit of Xcomp
Xcomp3 n1 nz cap_cmim w=17.5u l=17.5u $ unit of Xcomp
Xcomp4 n1 nz cap_cmim w=17.5u l=17.5u $ unit of Xcomp
Xcomp5 n1 nz cap_cmim w=17.5u l=17.5u $ unit of Xcomp
Xcomp6 n1 nz cap_cmim w=17.5u l=17.5u $ unit of Xcomp
Xres_zero nz out vss rppd w=1u l=25u $ 6.5 kohm, above 1/gm of Xdrive

.ends error_amp
