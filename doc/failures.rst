Design failures
===============

Each note gives the symptom, its cause and the fix. All were found on the schematic with the project's benches.

Start-up pull-up left on at nominal current
-------------------------------------------

gm·R came out at 4.55 at tt (4.16 once fixed), and IA/IB was 9.73 instead of 9. The low-current detector compared a copy of IB/16 with a long nMOS sink that carried more than that copy at nominal current, so the pull-up kept injecting about 1 µA into sb. The copy was raised to IB/4 and the sink narrowed to 0.15/20 µm. The pull-up now releases near IB = 4 µA, a fifth of nominal.

Lock lost at ff, 125 C
----------------------

At ff, 125 C the servo held sa - sb at -2 mV, outside the 2 mV lock window, and no gm·R was reported. With Is = IB the amplifier sourced about 30 µA into the string there, which pulled the first-stage output 72 mV below its balance point, so the amplifier needed 2 mV at its input. Is was halved to IB/2 with a one-unit copy, and the string was doubled to eight rsil units so that gm·R is unchanged.

Overcurrent detector leaking into sb
------------------------------------

At ff, 125 C the pull-down transistor on sb carried 0.24 µA in normal operation, a 1.5% error in the sensed ratio. Its gate came from a copy of IB into an rppd, so it sat at 0.22 V, which is close to threshold at 125 C. The detector is now a current comparator whose output rests at ground until IB exceeds about three times nominal.

Cascode loads out of saturation at high supply and 125 C
--------------------------------------------------------

At ff, 125 C, 1.32 V the cascodes of PA and PC were 70 to 80 mV below V_DSsat. The cascode bias was a small pMOS diode fed from an rppd, so its current rose with the supply and its V_SG did not fall with temperature like the loads' V_SG. The bias now comes from a copy of Is through a unit load device plus a 20 kΩ rppd, and the Is mirror was widened to 16/4 µm. The worst margin improved to -58 mV and is still open.

Start-up deadlock with slow MOS and low rsil
--------------------------------------------

At ss, -40 C, 1.08 V with low rsil the servo never started. IB stayed below 1 nA, the trio drains sat at ground and the overcurrent detector was asserted. The cascode bias came from Is alone, so every cascode was off while Is was zero. The mirrors then saw their gates at ground, the sense copies ran fully on and the detector pulled sb down. A sink of about 1.4 µA (XNK0) now keeps the cascode bias alive before Is flows.

Strong-inversion step-current mirror
------------------------------------

A 4/12 µm Is mirror, tried for matching, moved gm·R at tt from 3.97 to 4.13 and lost lock at tt, 125 C, 1.08 V (IB 67 µA). Its V_DSsat was larger than the voltage at gb. The mirror went back to moderate inversion.

Shorter cascodes
----------------

Cascodes of L = 0.3 µm, tried to lower their V_DSsat, made the worst headroom at ff, 125 C, 1.32 V worse (-69 mV against -58 mV). They went back to L = 0.5 µm.

Cascodes out of saturation with a resistor-drop bias
----------------------------------------------------

With PC and the outputs at L = 1 µm for the output stack, the cascode of PC fell to -136 mV below V_DSsat at ff, 125 C, 1.32 V, while the mains had 85 mV to spare at ss, 125 C. The cascode bias was a diode at the mains' density plus Is times an rppd, and Is changes by a factor of 1.6 between those two corners, so the drop grew where the window was narrowest. The window of the input side of a low-voltage cascode mirror is V_SG of the main less the two V_DSsat, and it is only about 50 mV at ff, 125 C for a main in moderate inversion. PC and the outputs went to L = 1.5 µm, the cascodes went to L = 0.35 µm and twice the width, and each mirror family got its own bias line from a diode at about 2.7 times its mains' density, whose extra V_SG tracks V_DSsat. Every main and cascode now keeps 20 mV or more at every corner and end.

Cascode bias that followed the supply
-------------------------------------

The first bias lines moved V_SD of the mains by 17 to 20 mV between 1.08 and 1.32 V, which halved the margin left for process and temperature. The keep-alive sinks (XNK0, gate at vdd) carried 1.0 to 1.7 µA through the bias diodes, and the short sinks' drains followed vdd. The keep-alive devices were lengthened to L = 80 µm (about 0.2 µA), and the sinks went to L = 16 µm.

Bias sinks that slowed the loop
-------------------------------

Loop phase margin fell to 35° at ff, 125 C, 1.32 V once the cascode bias sinks mirrored the step-current node ni, because their 512 µm² of gate area sat on ni, a node inside the loop. The sinks now mirror a small diode of their own (XNJ), fed by a quarter-size copy of XPB. With four times the area in XND and XNS, ni still limited the margin to about 51°, so the Miller capacitor went from 1.84 to 2.8 pF. The worst margin is now 65.6° on the extracted core (ff, 125 C, 1.32 V).

Sensed ratio that followed the supply
-------------------------------------

Supply rejection at tt fell from 38 to 30 dB when XSB went to L = 4 µm for matching while XSA stayed at L = 2 µm. The sense copies sit at V_SD = vdd - V(sa), so their unequal channel-length modulation made the sensed IA/IB ratio depend on the supply. Both sense copies now have a cascode on the trio loads' bias line (XSAC, XSBC), which holds their V_SD at that of their masters. Rejection at tt is 33.6 dB on the schematic.

Start-up pull-down leaking into sb
----------------------------------

The start-up cell's own testbench showed 56 to 67 nA flowing from sb through XNU at ff, 125 C, a 0.6% error in the sensed ratio. The overcurrent comparator leaves u about 0.13 V above ground at nominal IB, and the low-threshold nMOS conducted there. XNU is now a thick-oxide nMOS (1/1 µm), and XPD2 was widened to 0.5 µm so that the comparator still trips below 90 µA at the slow corner. The leak is below 4 nA at IB = 32 µA, the highest IB in normal operation.

Output gate filter without a bypass
-----------------------------------

With a 200 kΩ rppd and 10.8 pF on vbp (about 3 µs with the output gates), the bias generator's noise share fell to 17 to 23 pA/√Hz, but the slices settled 13 to 21 µs after the ramp, and seven of the eight start-up runs gave no value. The output gates lag vbp through the whole start-up. Transmission gates now short the filter until the servo has settled.

Filter bypass opened too early at ff, 125 C
-------------------------------------------

A detector that charged a capacitor from a copy of XPC's current opened the bypass 6.8 to 17.6 µs after the ramp started, and start-up failed at ff (4.8 µs at -40 C, no value at 125 C). At ff, 125 C, IB enters its window near 0.5 V of supply but overshoots by about 100 mV until the supply passes 1 V. The timer's charging current now comes from a pMOS with its gate at ground, passed only while XPC draws current, so it needs both the supply and the servo current.

Cascode line noise behind the mirror filter
-------------------------------------------

With the vbp filter alone, the bias generator's share was 21.5 pA/√Hz at ss_1p08V_m40C_rlow. The servo's noise on vcasp, about 90 nV/√Hz at 1 MHz, reached the outputs through their cascodes. A second filter of 200 kΩ and four cmim units now sits on the cascode gate line, bypassed with the first.

Cascode bias sink out of saturation at ss, low rsil, 125 C
----------------------------------------------------------

Once the cascode bias devices were added to the headroom probe, the vcasa sink XNK1 was 84 mV below V_DSsat at ss_1p08V_m40C_rlow, 125 C, 1.08 V, so the trio loads' cascode bias ran below the current that XNJ sets. vcasa sits only 0.27 V above ground there, and the 4/16 µm sink needed 0.35 V. XNJ, XNK1 and XNK2 are now 8/8 µm in two fingers, with the same gate area, and XPJ is 2% narrower because the shorter sinks copy XNJ up to 7% high at 1.32 V. XNK1 keeps 31.8 mV at that corner.

Timer charge kept through a power cycle
---------------------------------------

With the supply dropped to 0 for 5 µs and ramped back over 10 µs, the slices settled 18.5 µs after the ramp at tt, -40 C. The timer node det still held 0.49 V when the ramp started, because its discharge device XNR has its gate on the supply and det drains only through a junction into vdd. The timer then kept the filter bypass open from the start. Two resets failed before the one in the circuit now:

- A small copy of XPC against a weak sink did not clear det, because early in a ramp the servo rests with vbp and db near ground and no current flowing, and the copy reads that gate voltage as current.
- A copy of the first local diode (XNQ) clearing det until real current flows fixed every case at -40 C, but not a 1 µs interruption at 125 C (18.2 µs at ss_1p08V_m40C_rlow). There the outputs already deliver a few µA at 0.4 V of supply, before XNC has any gate drive.

A pMOS in its own well on det (XPZ), with its gate on the supply, now drains det to about \|Vtp\| while the supply is off, and XNQ with XNC clears the rest at -40 C. Every power-cycle case now settles within 0.17 µs of the ramp's end.

Filters left in circuit by a brown-out
--------------------------------------

With the supply dropped in 0.5 µs to 0.7 V for 5 µs and ramped back over 10 µs, the slices settled 11.8 µs after the ramp at tt, 27 C. XPZ drains det only to the dip level plus \|Vtp\|, XPQ cannot lift clear below about 0.5 V of supply, and the output gates keep their charge on the filter capacitors, so the outputs conduct through the dip and XNQ holds clear low. det never fell below the inverter's trip point, and vbp reached the slices through the 4 µs filter. A window detector now compares copies of the output mirror on vbp and on vbpf and empties det while they differ by more than 5%. Three forms of it failed first:

- Its outputs first drove a NOR gate, whose output either broke XNQ's path to clear or drove an inverter and an lv pull-down on det. Both made the DC operating point fail in the loop and noise testbenches at tt, -40 C (gmin and source stepping both failed, and ngspice fell back to a transient operating point with the servo off). The high-gain chain closes a loop through det, the bypass and vbpf while Newton iterates, though not in the solution. The detector's outputs now drive the pull-downs on det directly.
- Driving det directly from the detector's outputs with 0.15/4 µm lv nMOS held the filters shorted for good at ff, 125 C. The outputs rest at 0.24 V, where such a device carries 0.2 µA there, as much as the timer's charge current. Thick-oxide nMOS of 1/1 µm carry 2 nA at that gate voltage, but they emptied det only to 0.58 V during a 1 µs dip to 0.8 V at tt, 125 C, above the inverter's trip point, and the slices settled 5.7 µs after the ramp. The thick-oxide pull-downs are now 4/1 µm.
- With the timer at 4 pF, a 5 µs dip to 0.7 V at ss_1p08V_m40C_rlow, 125 C left the slices 2.9% off at the end of the ramp. The detector released det early in the dip, the timer ran through the dip and the ramp, and the filters opened while vbp was still moving by 4 mV, below the detector's threshold. The timer capacitor is now 6.7 pF, so a timer that restarts early in a dip still holds the filters shorted through the ramp back in the brown_out cases.

Filter step from leakage on vbpf
--------------------------------

When the filters opened after start-up, the slices stepped by up to 0.90% at ff_1p32V_125C, 125 C. At lock vbpf sat 1.43 mV above vbp there, because about 7 nA leaked into vbpf and crossed the 200 kΩ filter resistor. The output gates gave 5.4 nA of that and the bypass pMOS's junctions to its well on vdd gave 2.4 nA. The bypass pMOS now has its well on vbp, which leaves no junction voltage on the filtered side, and the filter is 75 kΩ with 36 cmim units in place of 200 kΩ with twelve, for about the same time constant. The gate leakage, which cannot be moved, now drops 0.33 mV.

Step-current loop without compensation
--------------------------------------

Opened at XNS's drain on the extracted core, the step-current loop had 17.8° of phase margin and 1.5 dB of gain margin at ff_1p32V_125C, -40 C, 1.32 V, crossing unity at 18.9 MHz. IB sets Is through XPI and the XND/XNS mirror, and Is across the step string sets gb and so IB. The loop gain is about 2.5, fixed by the constant-gm ratio, with three poles of similar frequency at db, ni and gb and nothing to separate them. Its resonance also lifted the amplifier loop's gain back over unity near 20 MHz (56.9° least over its three crossings there). The loop testbench had opened only the amplifier loop and read its first crossing, so neither showed.

Ideal capacitors from db to vdd, tried at that point, gave the step-current loop 40.3° at 2 pF, 54.2° at 3 pF, 71.2° at 4 pF (5.0 dB of gain margin), 61.9° at 10 pF (8.6 dB) and 58.5° at 20 pF (12.5 dB). Above about 5 pF the crossover moves down towards the amplifier loop's band and the margin falls again. A first fix, a pMOS capacitor of about 7 pF alone (13 fingers of 12/4 µm), gave 61.2° or more at the sign-off corners but 55.6° at the slow-MOS, best-case cmim crossing at 125 C, 1.32 V, where the amplifier loop is fastest. There ideal capacitors alone peaked near 60° at 3 pF with 5.2 dB of gain margin. A series resistor puts a zero near the crossover instead. XCD is now about 10 pF (12 fingers of 16/4.5 µm, in inversion at XPB's V_SG of 0.54 to 0.62 V) in series with XRZ, a 3 kΩ rppd. With 4 and 5 kΩ the least margin over the corners and crossings rose to 63.8° and 65.7°, but the gain margin fell to 6.5 and 5.7 dB.

The step-current loop now has 66.3° to 81.3° at the sign-off corners and 61.8° or more at the crossings of ``make crossed``, with 7.6 dB or more of gain margin, and the amplifier loop has 74.8° to 82.5°. Each loop crosses unity once. A 20 ns, 2 µA pulse into gb at ff_1p32V_125C, -40 C, 1.32 V, with trapezoidal integration at 0.5 ns steps, now rings at about 20 MHz and falls to about a tenth of its size each cycle.
