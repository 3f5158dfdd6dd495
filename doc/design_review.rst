Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. Each finding below was worked as a concrete failing case. The table gives the fix and the test or run that covers it, with its result on the first circuit's schematic from ``signoff run signoff/cgm_bias.toml`` and ``make dr1``, run on 2026-12-20. Where a later change moved a result, the cell says so and the second table below has the row. A second reading of the plan gave two more cases (R2-1 and R2-2).

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 20 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result so far
   * - DR-1
     - ss, -40 C, 10 µs ramp to 1.08 V: with the amplifier on gb and the step current fed into ga, the loop rests with gb at the rail.
     - blocks every row
     - The amplifier drives ga and Is is sunk from gb by an nMOS mirror. The start-up pulls sb down above about three times nominal IB.
     - ``make dr1``: open-loop sweep of ga from 0 to the supply, and a start from ga at the supply, at tt, ss, ff and ss_1p08V_m40C_rlow, each at 1.08 and 1.32 V. The startup row.
     - Exactly one zero crossing of sa - sb in all eight sweeps (ga from 0.570 to 0.686 V). The servo recovered into lock from ga at the supply in all eight cases. Start-up met, at most 0.44 µs. Rerun on 2026-12-21 on the repaired drawn core with the timer reset: again one crossing in all eight sweeps (ga from 0.570 to 0.686 V), and recovery into lock from ga at the supply in all eight cases.
   * - DR-2
     - tt: Is fed into ga gave the amplifier a negative load conductance.
     - blocks loop_pm
     - Same as DR-1. The string now draws more current from ga as ga rises.
     - loop_pm at every corner and both supply and temperature ends. The project row step, a closed-loop current step into ga at tt.
     - Phase margin 62.3 to 71.7 degrees. After the step the residual ringing 3 µs later is 6.5e-6 of the first peak.
   * - DR-3
     - tt: 80 mV of sense level makes 1 mV of offset worth 1.4% of gm·R.
     - blocks gmr_mismatch
     - Sense copies of IA/18 and IB/2 into seven rsil units each, 0.2 V at tt. Amplifier offset sized for a σ of 0.7 mV or less.
     - Project rows sense_level (at most 0.3 V at ss_1p08V_m40C) and amp_offset (30 samples of the amplifier's own bench).
     - Sense level 0.203 V at tt and 0.164 V at ss_1p08V_m40C. It is highest at 125 C (0.305 V at ss_1p08V_m40C_rlow, 125 C, 1.08 V), inside the 0.1 to 0.35 V input range checked on the amplifier, which the project row sense_range holds at every corner and end. Offset σ 0.47 mV.
   * - DR-4
     - tt, 30 samples: the kit's per-instance length error, mobility mismatch and the local diodes push 3σ to about 7%.
     - blocks gmr_mismatch
     - Slice, diodes and trio at L = 0.6 µm, four unit instances a trio device, long-L copies, W_d = W_s/2.
     - gmr_mismatch and slice_mismatch, 30 samples at tt.
     - First circuit: gm·R mismatch 2.11% σ/mean against 2%, diode current variance 0.033 %². After M-1, 1.42% and 0.056 %² on the extracted core, and 1.25% and 0.055 %² in the latest run, within the ±13% scatter of a 30-sample σ.
   * - DR-5
     - tt: the diodes ran at a lower current density than MC, so slice gm fell 6%.
     - blocks function_tt
     - I_d/Ic = W_d/W_r = 1 exactly (8 µm against 8 µm, both in 2 µm fingers). PC is a low-voltage cascode input with the same vcasp as the outputs.
     - function_tt, function and gmr_pvt on all eight slices.
     - gm·R 4.004 at tt, 3.935 to 4.022 over the corners.
   * - DR-6
     - 1.08 against 1.32 V: the Is copy's V_SD and the trio drains follow the supply.
     - eats gmr_pvt, fails psrr
     - The Is copy is cascoded from the same vcasp as PB, so their V_SD are equal. The trio-drain term is left to the measurement.
     - gmr_pvt at both supply ends, the psrr stretch row.
     - gm·R within -1.99% to +0.95% of typical. Supply rejection 38.2 dB at tt, 29.3 dB at ss_1p08V_m40C and 18.3 dB at ss_1p08V_m40C_rlow (open, see R2-2).
   * - DR-7
     - Lag on the IA side counts about 2.5 times, so poles at 20 MHz gave 47 degrees.
     - eats loop_pm
     - sa and sb have equal rsil strings and equal amplifier inputs, so their RC products are equal. The poles on the IA side were not placed by hand, and the loop gain is measured instead.
     - loop_pm, with the loop broken at ga by voltage and current injection.
     - First circuit: unity gain at 1.4 to 2.8 MHz, phase margin 62.3 degrees or more. With the 2.8 pF Miller capacitor, 65.6 degrees or more on the extracted core.
   * - DR-8
     - 1 MHz: the 20 kΩ gate resistor alone gives about 40 pA/√Hz at the slice.
     - stretch only
     - None within the locked rows. The row is printed unmet with its best figure.
     - noise stretch row.
     - 106 to 138 pA/√Hz on the extracted core, above the plan's estimate of 43 pA/√Hz. The difference has not been broken down yet (open).
   * - R2-1
     - ss, -40 C, 1.08 V with rsil 12% low: the servo current rises and the mirrors may leave saturation while every row passes.
     - blocks every row at that crossing
     - The crossing is kept as a fourth corner, ss_1p08V_m40C_rlow, in the project's configuration. The gm·R bench prints the least V_DS - V_DSsat over the servo, mirror and amplifier devices, held at zero or more by the project row headroom. At that corner the start-up failed, because the cascode bias came from Is alone and the servo rested with its trio drains at ground. A sink of about 1.4 µA (XNK0) now keeps the cascode bias alive.
     - Every row at ss_1p08V_m40C_rlow, the headroom row at every corner and end, ``make dr1``.
     - At the crossing gm·R is 3.880 (-1.99% worst against typical), headroom 34 mV, phase margin 71.7 degrees, start-up met. Headroom is negative at 125 C. On ff the cascode of PC leaves saturation (-58 mV at 1.32 V, -21 mV at 1.08 V). At ss_1p08V_m40C_rlow, 125 C, 1.08 V a distribution output cascode does (-32 mV). Both were fixed by the resizing in DR-10.
   * - R2-2
     - ±10% supply: the trio drains at VDD - V_SG move the slice current by ±1.4 to 2%, so supply rejection is 14 to 17 dB.
     - stretch only
     - Not fixed. At tt the effect is small because the slice current at fixed gm moves by about 0.15% for 0.1 V of drain voltage there. At ss_1p08V_m40C_rlow the trio drains sit at 0.39 V, close to V_DSsat, and the servo's vc moves 59 mV for each volt of supply. Feeding the amplifier or XNK0 from a clean supply did not change this, which points at the trio drains.
     - psrr stretch row at every corner.
     - First circuit: 38.2 dB at tt and 40.7 dB at ff, but 29.3 dB at ss_1p08V_m40C and 18.3 dB at ss_1p08V_m40C_rlow. Attempts since then are in DR-9a (open).

Corners, mismatch and the drawn core
------------------------------------

A second review read the first circuit as built and the plan for closing the corners and drawing the servo core. Its findings (DR-9 to DR-13 and DR-17), the mismatch breakdown and the crossed corners are below. Unless a row says otherwise, results come from ``make signoff`` on the extracted replica, error amplifier and start-up with the schematic distribution and local diodes (``signoff/cgm_bias.toml``), the drawn cells alone (``signoff/servo_core.toml``) and the schematic margins (``signoff/headroom.toml``), all run on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 20 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result so far
   * - M-1
     - tt, 30 samples: gm·R mismatch 2.11% σ/mean, 60% of the variance from the trio and 27% from the step-current path.
     - blocks gmr_mismatch
     - MA and MC at six units each (IA = 13.5 IB keeps MA at nine times MB's density), XND and XNS at 32/8 µm, XPB, XPI and XSB at L = 4 µm, the delivered current kept at MC's density by 12 master units against 8 output units.
     - ``make mismatch`` (by group, on the schematic, in doc/mismatch.rst) and the gmr_mismatch row.
     - Trio 1.63 to 1.28%, step path 1.09 to 0.55%, sense 0.56 to 0.58%. gmr_mismatch 1.42% on the extracted core (1.25% in the latest run). Supply current 0.525 mA (0.527 mA with the output filter).
   * - DR-9
     - ss_1p08V_m40C_rlow, 125 C, 1.08 V: an nMOS cascode on the trio drains does not fit, and the trio drains follow the supply.
     - psrr (stretch)
     - No trio cascode. Four attempts on the supply term, each keeping every device saturated, are listed in the next row.
     - psrr stretch row, supply_events at 1.2 V.
     - 18.2 dB at ss_1p08V_m40C_rlow (open). A step from 1.2 to 1.1 V there moves the slice current by 2.0% with every device saturated, so the trio drains, not the cascodes, cause it.
   * - DR-9a
     - Attempts on supply rejection at 10 kHz.
     - psrr (stretch)
     - (1) Amplifier and XNK0 fed from a clean supply: no change. (2) XPA 12% wider, trio drains 10 to 20 mV higher: 18.3 to 17.9 dB at ss_1p08V_m40C_rlow. (3) Cascodes on both sense copies: tt 30.1 to 33.6 dB, ss 25.4 to 27.3 dB, ff 30.3 to 34.0 dB, ss_1p08V_m40C_rlow 17.9 to 18.3 dB, kept. (4) Output and XPC cascodes at L = 1 µm: tt 34.4 dB, ss_1p08V_m40C_rlow 18.7 dB, but headroom -38 mV, reverted.
     - psrr stretch row at the four corners.
     - 33.3, 27.1, 33.8 and 18.2 dB at tt, ss, ff and ss_1p08V_m40C_rlow on the extracted core (open). With the output filter (DR-16), 31.8, 26.5, 33.2 and 18.5 dB.
   * - DR-10
     - 125 C: the cascode of XPC (ff, -58 mV) and an output cascode (ss_1p08V_m40C_rlow, 1.08 V, -32 mV) leave saturation.
     - blocks the headroom row
     - XPC and the outputs at L = 1.5 µm, cascodes at L = 0.35 µm and twice the width, XPA 12% wider. Two bias lines, one for the trio loads and the step copy (vcasa) and one for XPC and the outputs (vcasp), each from a diode at about 2.7 times its mains' density.
     - headroom row at every corner and end, on the schematic.
     - 20.3 mV least margin (ss_1p08V_m40C, -40 C, 1.08 V), mains and cascodes 20 to 65 mV. With the amplifier's drawn fingers (DR-36) the least margin is 20.2 mV at the same point, and 20.1 mV once the brown-out detector and the low-leakage filter (DR-34, DR-37) are in. The row includes the bias devices XPJ, XPJC, XNK1 and XNK2. XNK1 was 84 mV below V_DSsat at ss_1p08V_m40C_rlow, 125 C, 1.08 V with the sinks at 4/16 µm. At 8/8 µm as two fingers, with XPJ at 4.4/4 µm, it keeps 31.8 mV there.
   * - DR-11
     - Every bench took IB from a probe inside the replica, which extraction renames.
     - every row unmeasured
     - Lock and IB come from sb over a bench copy of the sense string (benches/sense_copy.sp). The headroom row runs in its own schematic configuration.
     - Every row of the specification on the extracted core.
     - All binding rows measured and met.
   * - DR-12
     - A fault patch to a drawn cell's schematic alone only shows as an LVS mismatch.
     - faults check
     - The Miller capacitor fault patches circuits/error_amp.sp and layout/error_amp.tcl together and rebuilds with ``make layout``. The layout fault patches layout/startup.tcl alone.
     - faults check in both configurations.
     - The Miller fault fails loop_pm at all 16 points (30.3° worst). The start-up wiring fault fails LVS.
   * - DR-13
     - A 35 µm cmim is clamped to 30 µm by Magic's generator.
     - fails LVS or loop_pm
     - Xcomp is six 17.5 µm units in both the schematic and the layout, 2.8 pF.
     - LVS of error_amp, loop_pm on the extracted core.
     - LVS match, loop_pm 65.6° or more.
   * - DR-17
     - The model's block benches cannot reach vc or the trio drains inside a drawn replica.
     - model_agreement unmeasured
     - vc and da are ports of the drawn replica, beside vbp and db. The model bench drives the extracted replica at ga, vc and gb and holds da, db and vbp.
     - replica_cell on the extracted replica alone. The model bench on the extracted core.
     - One crossing of sa - sb at tt, ss and ff (ga 0.570, 0.610 and 0.573 V). model_agreement measured and met at every corner and end (third table).
   * - X-1
     - Crossed corners of the specification's ranges (next table).
     - every row
     - None needed for the binding rows. The start-up cell's leak at IB = 32 µA is listed (X-2).
     - ``make crossed``, each block's shortest bench on the drawn core.
     - Binding rows met at every crossing.
   * - X-2
     - sf, 125 C and ff with high rsil, 125 C: the overcurrent comparator starts to conduct at IB = 32 µA and leaks 15.8 and 15.3 nA into sb.
     - project row
     - Not fixed. In the servo, IB at these crossings is 17 to 23 µA, and gm·R is within 2.8% of typical there. The comparator's trip point follows vdd and nMOS strength, so a trip window from 32 to 90 µA does not fit sf and fs together.
     - startup_cell at the crossings.
     - Listed in signoff/pending.
   * - R-1
     - Robustness on the drawn core: 1 µs and 1 ms ramps, ±100 mV steps, a 5 µs dip to 0.5 V, a 20 µs drop to 0 V, and a start from ga at the supply.
     - every row
     - None needed.
     - ``make robust`` at the four corners and both temperature ends.
     - Every case relocked, and the slice current came back to within 0.0001% of its settled value. Rerun with the output filter and its timed bypass: every case relocked, within 0.06% of its settled value at the end of each run. A -100 mV step from 1.08 V (to 0.98 V, below the range) moved it by up to 11.8% at ss_1p08V_m40C_rlow, 125 C while it lasted (12.3% with the filter). Rerun on 2026-12-21 with the timer reset (DR-19) and the layout repairs (DR-20 to DR-24): every case relocked, within 0.054% of its settled value at the end of each run, the 1 ms ramp within 0.091% 5 µs after it ended, and the -100 mV step from 1.08 V again moved the current by up to 12.3% at ss_1p08V_m40C_rlow, 125 C while it lasted.

Crossed corners, from the three ``signoff sim`` runs of ``make crossed`` on the drawn core, rerun on 2026-12-21 with the db capacitor XCD and its resistor XRZ in. Each figure is the worst at that corner over 1.08 and 1.32 V, and over both temperature ends where the row asks. The loop figure is the lesser of the amplifier loop and the step-current loop:

.. list-table::
   :header-rows: 1

   * - Corner
     - gm·R deviation (%)
     - Loop phase margin (°)
     - Least headroom (mV, schematic)
     - Amplifier gain (dB)
     - Start-up leak at 32 µA (nA)
     - Largest slice error after the ramp (%)
   * - ff, high rsil, 125 C
     - +2.68
     - 66.9
     - 12.7
     - 62.2
     - 15.3
     - 0.37
   * - sf, -40 and 125 C
     - -1.53
     - 66.0
     - 23.4
     - 61.9
     - 15.8
     - 0.30
   * - fs, -40 and 125 C
     - +1.70
     - 69.8
     - 26.7
     - 64.0
     - 8.4
     - 0.29
   * - ff with wcs cmim, 125 C
     - +1.65
     - 74.7
     - 21.7
     - 64.5
     - 4.0
     - 0.26
   * - ss with bcs cmim, -40 C
     - -1.93
     - 61.8
     - 20.1
     - 66.5
     - 0.0
     - 0.36

The ss crossing with best-case cmim has the least loop margin, in the step-current loop at 125 C and 1.32 V, where the smaller Miller capacitor brings the amplifier loop closest to it. The start-up leak still misses its 10 nA at the sf and ff, high-rsil crossings at 125 C, which stays open in signoff/pending.

The slow-MOS, low-rsil crossing stays a corner of the project's configuration (ss_1p08V_m40C_rlow). Start-up settled within 1% before the ramp ended at every crossing.

The model, the peer and the noise filter
----------------------------------------

A third review read the plan for the error and noise model, the peer bench and the datasheet. Its findings are DR-14 to DR-16 and DR-18. DR-17 is in the table above. Results come from ``signoff run signoff/cgm_bias.toml`` on the extracted replica, error amplifier and start-up, run on 2026-12-20, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 20 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result so far
   * - DR-14
     - One unit cut from the IA sense string moves gm·R at tt from 4.00 to 4.73, but the model reads the short string from its own block runs, so model_agreement barely moves.
     - faults check
     - A project row model_gmr holds the model's predicted gm·R at tt to 3.8 to 4.2. The fault tests/faults/sense_ratio.patch ties the far end of XRA7 to the rail in both circuits/replica.sp and layout/replica.tcl, and rebuilds with ``make layout``.
     - faults check, the fault aimed at model_gmr.
     - The model predicts 4.753 under the fault (4.008 without it), so model_gmr fails and the fault is caught.
   * - DR-15
     - A signed agreement figure fails a lone max whenever the model reads low.
     - fails model_agreement
     - The model bench prints the absolute difference as agree_pp and the signed one as model_minus_transistor_pp.
     - model_agreement at the four corners, each at 1.08 and 1.32 V and -40 and 125 C.
     - 0.039 pp or less. The signed difference runs from -0.022 to +0.039 pp.
   * - DR-16
     - A filter on the output mirror gates with a bypass that conducts only at large signals leaves 0.28 V to settle through a 2 µs time constant.
     - fails startup
     - The vbp and vcasp lines into the outputs each have a 200 kΩ rppd and cmim to vdd (about 4 µs on vbp). Transmission gates short both until a timer, started by the supply and by XPC's current, opens them 12.7 to 18 µs after the ramp starts. Three earlier tries failed, listed in doc/failures.rst.
     - startup at the four corners and both temperature ends, noise_bias, loop_pm, gmr.
     - Start-up 0.18 µs or less. The bias generator's share of the noise is 14.5 to 18.9 pA/√Hz against 101 to 135 before, and the slice current noise 33.0 to 40.7 pA/√Hz against 106 to 138. Loop margin 65.6° or more. Supply rejection at 10 kHz fell by up to 1.5 dB (31.8 dB at tt). Start-up at the seven crossed corners 0.1 µs or less (``signoff sim`` of the startup bench at the crossings).
   * - DR-18
     - The locked rows give gm·R at -40 and 125 C only, so a temperature curve is a straight line.
     - datasheet curves
     - Stretch rows gmr_temperature, model_temperature and peer_temperature run at -40, -7, 26, 59, 92 and 125 C at both supply ends.
     - The datasheet's temperature curves.
     - 48 points a row. gm·R deviation is -1.94 to +1.37% on the transistors and -1.94 to +1.40% from the model.
   * - L-1
     - The amplifier loop's gain rose back to +9.2 dB near 20 MHz, the resonance of the step-current loop (17.8°).
     - blocks loop_pm
     - XCD, 10 pF through 3 kΩ.
     - The loop bench opens both loops.
     - 66.3° or more, peak -16.9 dB.

The power cycle and the drawn core's hidden faults
--------------------------------------------------

A fourth review ran a power cycle on the extracted core and read the drawn cells in their GDS. Its findings are DR-19 to DR-24 and DR-28. LVS compares merged sizes and the extraction carries capacitance only, so the layout rows are stated from the placement order in the layout scripts and from hand estimates with the kit's typical sheet and via resistances (Metal1 0.110 Ω/sq, Metal2 to Metal5 0.088 Ω/sq, 9 Ω a via cut, from the kit's typical interconnect file) and its current limits (Metal1 1 mA/µm, Metal2 to Metal5 2 mA/µm, 0.4 mA a via cut, from its technology LEF). The simulated results come from the runs named in each row, made on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 20 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result so far
   * - DR-19
     - The settled block, the supply at 0 for 1 to 300 µs, then a 10 µs ramp back: the timer node det keeps up to 0.72 V when the ramp starts, the filter bypass stays open, and the slices settle up to 19 µs after the ramp.
     - fails start-up after an interruption
     - XPZ, a pMOS in its own well on det with its gate on the supply, drains det to about \|Vtp\| while the supply is off. XNC clears the rest early in the ramp until a copy of the first local diode (XNQ) sees the outputs deliver current. Two earlier resets failed (doc/failures.rst).
     - Project row power_cycle (benches/power_cycle.sp): off for 1, 5, 30 and 300 µs at the four corners and -40 and 125 C, each at its corner's supply, at most 5 µs after the ramp. startup and noise_bias at every corner. ``signoff sim signoff/cgm_bias.toml power_cycle`` on the extracted core.
     - Before: 11 of 32 cases missed (11.6 to 19.2 µs), all after 1 to 30 µs off, and 4 more were still settling 30 µs after the ramp. After: all 32 settle within 0.17 µs. Start-up 0.16 µs or less and noise_bias 14.5 to 18.9 pA/√Hz, unchanged.
   * - DR-20
     - The sense strings' centroids sit one pitch apart (57.0 and 64.5 µm), and sense B's links pass 14 single Via1 cuts that sense A's lack: about +0.75% of gm·R.
     - hidden gm·R error
     - The rsil array is D A A B B B D B A B A A D A A B B, then the step string and a dummy. The slot numbers of each string add up to 59, so both centroids sit at 67.71 µm. Each string has three head-to-head Metal1 links, three Metal2 links of 39.1, 9.1 and 9.1 µm with four-cut Via1 arrays, and a return of the same form to one shared join.
     - The placement order and the hand estimate. gm·R at tt on the extracted core.
     - Both strings have 23.1 µm of Metal1, 64.8 µm of Metal2 and 28 Via1 cuts, about 25 Ω each, so the ratio error is zero against +0.67% before. gm·R at tt is 4.008 before and after, because the extraction has no resistance.
   * - DR-21
     - The amplifier's input pair and load rows end in active units, with Xin_pos1 1.12 µm from the n-well edge.
     - offset from well proximity
     - A shorted dummy unit at each end of both rows. The pair row is D A B B A A B B A D, the load row D diode out out diode D. The n-well's bottom edge moved down 1.5 µm.
     - LVS of error_amp and amp_offset. The placement order.
     - Pair centroids both at 42.83 µm and load centroids both at 53.22 µm. The least distance from a pair unit to the well edge is 3.20 µm (1.12 µm before, and 1.70 µm at the bottom edge for every unit), and 13.1 µm to Xkick_pull (1.84 µm before). amp_offset σ 0.401 mV against 0.405 mV before, because the kit's models carry no well-proximity effect.
   * - DR-22
     - IA (283 µA at tt, 432 µA at IB = 32 µA) passes single Via2 cuts on 0.3 µm Metal2 and Metal3 lines.
     - electromigration at 125 C
     - IA and Ic run on lines of 1 µm or more with four-cut via arrays at every layer change. The amplifier's output jumper has two Via3 cuts and 0.8 µm of Metal4.
     - The table of paths below.
     - The largest use is 27% of a cut's limit on da at IB = 32 µA. No path in the amplifier reaches 100 µA (its output carries 43 µA at ff, 125 C, 1.32 V).
   * - DR-23
     - One 1 µm Metal1 vdd rail puts XSA's source 0.27 to 0.41 mV below XPA's mean, and the string returns differ by 0.20 to 0.31 mV.
     - hidden gm·R error
     - Two vdd rails meet at one star point under XSA's drain. The XPA and XSA rail is 4 µm of Metal1 with Metal2 and Metal3 over it, the other rails 2.5 µm of Metal1 with Metal2. Both string returns meet at one point before the vss rail.
     - The hand estimate of the drops.
     - XSA's source sits 30 µV above XPA's mean at tt (46 µV at IB = 32 µA), -0.03 to -0.04% of gm·R, against +0.24 to +0.37% before. The two returns are equal (3.6 Ω each), and the path after the join shifts sa and sb together.
   * - DR-24
     - XSB and XND take the end fingers of their strips, and XSA is an island of two fingers.
     - stress offsets in the ratios
     - Shorted dummy fingers at both ends of the XPB, XSB, XPI strip and the XND, XNS strip. XPA and XSA share one diffusion: dummy, 26 XPA fingers, dummy, XSA, dummy, 28 XPA fingers, dummy.
     - The placement order.
     - No copy device sits on an end finger. XND and XNS share the centroid 77.92 µm. XSB and XPI sit 4.38 µm either side of XPB's centroid, because four shared drains between end dummies cannot centre both, about 0.01% of gm·R under a 1%/mm gradient. XSA sits 2.56 µm from XPA's centroid.
   * - DR-28
     - A Monte Carlo sample locked with sa - sb at 2.05 mV fell outside the 2 mV lock window, so gmr_mismatch read unmeasured at 90 samples.
     - gmr_mismatch unmeasured
     - Lock is judged by a settled ga, IB between half and twice nominal, and sa - sb within 2 mV of 0.6 mV, the extracted core's systematic offset (0.55 to 0.65 mV over temperature at tt, -0.12 to +0.36 mV on the schematic over the corners), in every bench. Since DR-36 the schematic gives the extracted core's 0.61 mV at tt.
     - tests/test_lock.py. The gm·R bench at 90 samples at tt (``signoff sim signoff/cgm_bias.toml gmr --corner tt --samples 90``), outside CI.
     - Every one of the 90 samples locked and was measured, with sa - sb from -0.82 to +1.75 mV (σ 0.52 mV). gm·R mismatch σ/mean is 1.51% with a 95% interval of 1.32 to 1.77% (from the χ² distribution of the sample variance). The gmr_mismatch row's 30 samples in ``make signoff`` are the first 30 of these seeds and give 1.47% (95% interval 1.17 to 1.98%). Before the change the same row gave 1.25%. The change added devices to the netlists (the dummies and the timer reset), and ngspice hands each seed's draws out in netlist order, so the two 30-sample figures are independent draws, which the ±13% scatter of a 30-sample σ covers.

Matched groups in the drawn replica and amplifier, with centroids from the placement order (x in the cell's own µm):

.. list-table::
   :header-rows: 1

   * - Group
     - Order
     - Centroids
     - Dummies
   * - Trio MA, MC, MB
     - D A C B A C A B C C B A C A B C A D
     - all at 173.1
     - both ends
   * - Sense A, sense B
     - D A A B B B D B A B A A D A A B B
     - 67.71, 67.71
     - ends and two inside
   * - XPA, XSA
     - D, 26 A, D, 2 S, D, 28 A, D
     - 74.08, 71.52
     - both ends and both sides of XSA
   * - XPB, XSB, XPI
     - D B S I B D (by drain)
     - 156.52, 152.14, 160.90
     - both ends
   * - XND, XNS
     - D N S S N N S S N D (by drain)
     - 77.92, 77.92
     - both ends
   * - Amplifier input pair
     - D A B B A A B B A D
     - 42.83, 42.83
     - both ends
   * - Amplifier load
     - D diode out out diode D
     - 53.22, 53.22
     - both ends

Paths of 100 µA or more in the replica, with the narrowest line and the fewest cuts where the path changes layer (use of the kit's limit, line and cut, at IB = 32 µA):

.. list-table::
   :header-rows: 1

   * - Net
     - At tt
     - At IB = 32 µA
     - Narrowest line
     - Fewest cuts
     - Use of limit
   * - xa, XPA to XPAC
     - 283 µA
     - 432 µA
     - Metal2, 1.0 µm
     - no layer change, 2 Via1 a contact
     - 11%, 2%
   * - da, XPAC to MA
     - 283 µA
     - 432 µA
     - Metal2 and Metal3, 1.0 µm
     - 4 Via2
     - 22%, 27%
   * - xc, XPC to XPCC
     - 123 µA
     - 188 µA
     - Metal2, 1.0 µm
     - no layer change, 2 Via1 a contact
     - 9%, 2%
   * - vbp, XPCC to MC
     - 123 µA
     - 188 µA
     - Metal2 to Metal4, 1.0 µm
     - 4 Via2 and 4 Via3
     - 9%, 12%
   * - vdd at the star
     - 0.46 mA
     - 0.70 mA
     - Metal1 3.0 µm with Metal2
     - four-cut Via1 groups
     - 23% if it ran in Metal1 alone
   * - vss, lower rail
     - 0.46 mA
     - 0.70 mA
     - Metal1 2.5 µm with Metal2
     - four-cut Via1 groups every 3 µm
     - 16%

The db capacitor XCD and its resistor XRZ carry no DC current and match nothing, so they have no unit order or dummies. By hand with the figures above, XRZ reaches the db jog over 89 µm of 0.3 µm Metal4 and short Metal1 and Metal3 stubs (about 30 Ω) with one Via1, one Via2 and one Via3 cut (27 Ω). That is under 60 Ω in series with XRZ's 3 kΩ, which moves the zero down by under 2%. Each of XCD's 12 fingers has its own Metal1 strip to the XPA rail.

Supply events, leakage on the filtered lines and the drawn core's last faults
-----------------------------------------------------------------------------

A fifth review reran the power-cycle cases on the extracted core, tried supply events that the power_cycle row does not cover, measured the redrawn cells from their GDS and probed the start-up at the hot corners. Its findings are DR-34 to DR-37. The simulated results come from the runs named in each row, made on 2026-12-21 on the extracted replica, error amplifier and start-up with the distribution and local diodes from the schematic, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 20 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result so far
   * - DR-34
     - At tt, 27 C, 1.2 V the supply falls in 0.5 µs to 0.7 V, stays 5 µs and ramps back over 10 µs. The slices settle 11.8 µs after the ramp and are 4.35% off 5 µs after it. det holds 0.73 V when the ramp starts, because XPZ drains it only to the dip level plus \|Vtp\| and XPQ cannot lift clear below about 0.5 V of supply, so the filters stay in circuit while vbp moves.
     - fails start-up after a brown-out
     - A window detector compares small copies of the output mirror on vbp (XWA, XWD) and on vbpf (XWB, XWU) through two nMOS mirrors, and empties det through thick-oxide nMOS (XER, XEF) while the two currents differ by more than 5%, a threshold of 6 to 9 mV on the gate line at tt over 30 samples. Closing the bypass removes the difference it senses, so it cannot chatter. The timer capacitor grew from 4 to 6.7 pF, so the timer that restarts when the detector releases early in a dip still holds the filters shorted through the ramp back. vcasp has no window of its own, because it reaches the slices only through their cascodes, and a disturbance carried by vcasp alone would show as a miss in the sweep below. Three earlier forms failed (doc/failures.rst).
     - Project rows brown_out and brown_out_error (benches/brown_out.sp): dips to 0.3 and 0.7 V for 5 µs at the four corners and -40 and 125 C, at most 5 µs after the ramp and at most 0.5% error from 1 µs after it. ``make supply-events``: dip levels from 0.1 V to 0.1 V below each corner's supply in 0.1 V steps for 1, 5 and 30 µs, and a drop to 0 V over 100 µs, 254 cases. The detector's trip points over 30 Monte Carlo samples at tt, from a DC sweep of vbpf against vbp. startup, power_cycle, noise_bias, supply_current and psrr at every corner. ``make robust`` and ``make dr1``.
     - The brown_out row is met at every corner and both temperature ends (0.002 µs or less, every case locked), and brown_out_error gives 0.26% or less. ``make supply-events``, 254 cases on the extracted core, before and after (worst settling after the ramp, cases over 5 µs, cases that printed no figure because the slices still drifted at the end of the run):

       .. list-table::
          :header-rows: 1

          * - Corner, temperature
            - Before
            - After
          * - tt, -40 C
            - 7.67 µs, 0.5 V for 5 µs, 6 over, 13 no figure
            - 4.86 µs, 0.8 V for 30 µs, 0 over, 0 no figure
          * - tt, 125 C
            - 9.65 µs, 0.7 V for 1 µs, 8 over, 7 no figure
            - 1.72 µs, 0.9 V for 30 µs, 0 over, 0 no figure
          * - ss_1p08V_m40C, -40 C
            - 7.77 µs, 0.5 V for 30 µs, 1 over, 15 no figure
            - 7.41 µs, 0.8 V for 5 µs, 1 over, 0 no figure
          * - ss_1p08V_m40C, 125 C
            - 7.75 µs, 0.3 V for 30 µs, 2 over, 16 no figure
            - 2.39 µs, 0.9 V for 30 µs, 0 over, 0 no figure
          * - ff_1p32V_125C, -40 C
            - 10.54 µs, 0.1 V for 1 µs, 15 over, 1 no figure
            - 2.58 µs, 0.8 V for 5 µs, 0 over, 0 no figure
          * - ff_1p32V_125C, 125 C
            - 9.78 µs, 0.2 V for 1 µs, 12 over, 0 no figure
            - 1.22 µs, 0.9 V for 30 µs, 0 over, 0 no figure
          * - ss_1p08V_m40C_rlow, -40 C
            - 9.17 µs, 0.3 V for 1 µs, 3 over, 16 no figure
            - 4.03 µs, 0.9 V for 1 µs, 0 over, 0 no figure
          * - ss_1p08V_m40C_rlow, 125 C
            - 9.87 µs, 0.6 V for 1 µs, 6 over, 17 no figure
            - 0 µs, 0 over, 0 no figure

       The one case left over 5 µs and the slower cases near it are dips to 0.8 and 0.9 V at -40 C. There the thick-oxide pull-downs conduct too little below about 0.9 V of supply, and vbp moves less than the threshold once the supply is back, so the filters are only partly shorted (open in signoff/pending). The eight 100 µs falls to 0 V settle at once, before and after. The detector's nearer trip point is 6.1 to 9.1 mV over 30 samples at tt (project row detector_trip, at least 2 mV), and 3.76 mV at the least in 30 samples at ss_1p08V_m40C, -40 C (``signoff sim signoff/cgm_bias.toml detector --corner ss_1p08V_m40C --at temp=-40``), against a leakage drop of at most 0.4 mV. At tt, supply current 0.5281 mA before and 0.5269 mA after, noise_bias 15.7 pA/√Hz before and after (14.5 to 18.9 over the corners before, 14.5 to 18.8 after), psrr 31.8 dB before and 32.8 dB after at tt and 18.5 dB at ss_1p08V_m40C_rlow both times. Start-up 0.16 µs before and 0.33 µs after at ss_1p08V_m40C, 125 C, because the bypass now charges three times the capacitance. The filters open 18 to 28 µs after a 10 µs ramp starts (13 to 18 µs before). ``make robust``: all 24 cases relocked, within 0.043% of the settled current at the end of each run, and the 1 ms ramp within 0.078% 5 µs after it ended. ``make dr1``: one crossing in all eight sweeps (ga from 0.570 to 0.686 V) and recovery into lock from ga at the supply in all eight cases. Rerun on 2026-12-21 with the db capacitor and its resistor (XCD, XRZ): ``make supply-events`` gives every After figure within 0.05 µs, with the same one case over 5 µs (7.40 µs), ``make robust`` relocks all 24 cases within 0.037% and the 1 ms ramp within 0.079%, ``make dr1`` gives the same crossings and recoveries, and the brown_out row gives 0.025 µs or less.
   * - DR-35
     - The step string takes Is at its heads through single Via1 and Via2 cuts on 0.3 µm Metal2 and Metal3 lines, and the MA and MB gate buses join those lines 19.3 µm from the ga head and 15.3 to 32.9 µm from the gb head. With the 0.16 µm step links, 56.5 Ω (36 Ω of it in four cuts) sits in the sensed span in series with R_step: gm·R reads 0.27% low (0.48% at 20 Ω a cut), and vc sits 0.10 mV (0.22 mV) above the midpoint of the MA and MB gates.
     - hidden gm·R error
     - Kelvin taps, as the sense feeds have. Each head takes its current on the outer strip of its pad through a four-cut Via1 array. ga comes from a 1 µm Metal2 stub that holds the ga port, and Is leaves for its sink. The MA and MB lines leave the inner strip of the same pad and drop 1.2 µm inside the heads (x = 130.25 and 186.25 µm), and vc leaves the centre of the middle link on a stub. Is reaches the XNS strap on its own 1 µm Metal2 track (y = 61.0 µm) and 1 µm Metal3 drop (x = 150.0 µm) with four-cut Via2 arrays, clear of the MB gates. The seven step links are 0.68 µm of Metal1, as the sense links. The cell keeps its 195.4 × 128.2 µm.
     - The hand estimate in the table below. The GDS with the rsil cells' own pads left out, where the ga stub and the MA line, and the Is track and the MB line, no longer meet. DRC, LVS and replica_crossings (``signoff run signoff/servo_core.toml``). gm·R at tt on the extracted core before and after (``signoff sim signoff/cgm_bias.toml gmr --corner tt --samples 0``). All run on 2026-12-21.
     - No current-carrying metal or cut is left between a head and its gate tap. The span holds only the links, 1.8 Ω of Metal1, so gm·R reads 0.009% low at either cut resistance, and vc sits on the midpoint by symmetry. The feed and the sink lie outside the span and move only ga (31 µV) and the XNS drains (0.31 mV). At IB = 32 µA every cut on the path carries 1% of its limit and the 0.28 µm Metal1 strips 6%. DRC shows no violation, LVS matches 62 devices and 11 ports, and replica_crossings is 1 at tt, ss and ff. gm·R at tt is 4.008 before and after, because the extraction has no resistance.
   * - DR-36
     - The schematic had Xdrive as one finger of 12 µm and Xfollow as one of 10 µm, where the layout draws four fingers of 3 µm and of 2.5 µm. LVS merges the fingers and passed, but Xdrive's narrow fingers shift the amplifier's systematic offset (inp - inn) from +0.10 mV on the schematic to -0.37 mV on the extracted amplifier, and the locked sa - sb from 0.13 to 0.61 mV at tt. The lock window's centre, half width and IB limits were typed into twelve decks and the gm·R bench.
     - schematic hides the drawn offset
     - Xdrive and Xfollow have ng=4. Xdrive, Xfollow and Xbias_diode take their drawn junction areas and perimeters, because their drains hold both end strips where the kit's default for an even finger count gives the larger junction to the source. Every other device of error_amp was checked against the extracted netlist and already matched in width, length, fingers and junctions. The shorted end dummies stay out of the schematic, as LVS drops them, and Xres_ref stays at 545 µm against the 545.04 µm extracted. The window is set once in benches/lock_window.sp as ``.csparam`` lines, which every locked deck includes and benches/gmr.py reads, failing on a missing or garbled file. It stays 0.6 ± 2 mV, five times the amplifier's random σ.
     - LVS of error_amp (``signoff run signoff/servo_core.toml``). ``signoff sim signoff/cgm_bias.toml amp_offset --corner tt --samples 0`` and ``gmr --corner tt --samples 0``, each on the extracted core and with ``--schematic``, and amp_offset with ``--samples 30`` on the extracted amplifier. amp_open and loop at tt on both. One tt run of every locked deck. tests/test_lock.py.
     - LVS passes. Before, schematic and extracted: amp_offset +0.101 and -0.373 mV, locked sa - sb 0.129 and 0.608 mV. After: amp_offset -0.373 and -0.373 mV, locked sa - sb 0.608 and 0.608 mV. Xdrive's fingers alone account for the change in amp_offset. amp_offset σ is 0.401 mV over 30 samples on the extracted amplifier, so 5σ is 2.0 mV. The extracted figures do not move, because the layout is unchanged. amp_gain is 66.1 dB on both, and loop_pm 67.6° to 72.7° on the schematic and 66.9° to 72.2° on the extracted core. The schematic's least saturation margin moves from 20.3 to 20.2 mV, in the replica's XPC at ss_1p08V_m40C, -40 C, 1.08 V (``signoff sim signoff/headroom.toml gmr --samples 0``). Every locked deck prints its figures at tt with the shared window.
   * - DR-37
     - At lock vbpf sits above vbp by 0.29 mV at tt, 27 C and by 1.43 mV at ff_1p32V_125C, 125 C, because about 7 nA leaks into vbpf there (5.4 nA of gate current from the output devices, 2.4 nA from the bypass pMOS's junctions to its well on vdd) and crosses the 200 kΩ filter resistor. The slices step by up to 0.90% when the filters open after start-up, so the startup row's 1% band holds by 0.1 pp.
     - eats the startup band, gm·R error at hot corners
     - XSP and XSCP have their wells on vbp and vcasp, so no junction on the filtered side carries a voltage. The gate leakage of the output devices cannot be moved, so the mirror gate filter is 75 kΩ of rppd with 36 cmim units (48 pF) in place of 200 kΩ with twelve, for about the same time constant with the output gates. Apart from the output gates and the bypass devices' filtered terminals, only the detector's two 36 µm² gates (XWB, XWU) touch vbpf. The cascode filter keeps 200 kΩ, because vcasp reaches the slices only through the cascodes.
     - Project rows startup_error, power_cycle_error and brown_out_error, at most 0.5% from 1 µs after the ramp to the end of the run, at every corner and both temperature ends. The start-up testbench prints vbpf - vbp at its end (filter_mv). noise_bias at every corner.
     - startup_error, power_cycle_error and brown_out_error are met at every corner and both temperature ends, at 0.26% or less (0.90% before at ff_1p32V_125C, 125 C). The start-up testbench at 1.08 V, before (the previous distribution, run with the same testbench) and after:

       .. list-table::
          :header-rows: 1

          * - Corner, temperature
            - vbpf - vbp before (mV)
            - after (mV)
            - Largest slice error after the ramp, before (%)
            - after (%)
          * - tt, -40 C
            - 0.236
            - 0.096
            - 0.29
            - 0.16
          * - tt, 125 C
            - 0.837
            - 0.152
            - 0.57
            - 0.11
          * - ss_1p08V_m40C, -40 C
            - 0.115
            - 0.050
            - 0.31
            - 0.15
          * - ss_1p08V_m40C, 125 C
            - 0.627
            - 0.068
            - 0.47
            - 0.14
          * - ff_1p32V_125C, -40 C
            - 0.492
            - 0.198
            - 0.42
            - 0.18
          * - ff_1p32V_125C, 125 C
            - 1.461
            - 0.411
            - 0.90
            - 0.26
          * - ss_1p08V_m40C_rlow, -40 C
            - 0.136
            - 0.056
            - 0.22
            - 0.11
          * - ss_1p08V_m40C_rlow, 125 C
            - 0.640
            - 0.077
            - 0.40
            - 0.09

       At -40 C the leakage drop accounts for 0.13% or less (at about 0.63% of slice current per mV), so the rest of the error there comes from the settling after the ramp, which was not broken down further. noise_bias is 14.5 to 18.8 pA/√Hz after against 14.5 to 18.9 before. gm·R rose where the leakage drop had held the slices low: the largest deviation from tt went from +1.37% to +1.65% (ff_1p32V_125C, 125 C, 1.08 V), still within ±4%.

Series resistance on the step string's current path (DR-35), by hand with the figures above, Is = 10.7 µA (half of IB in the gm·R run at tt) and R_step = 20.9 kΩ (eight units of the kit's rsil model at 27 C). Figures in parentheses take the LEF's 20 Ω a cut. The span is the part of the path between the MA and MB gates, whose drop the trio sees as its step. Each tap sits over its head's far contact, about 0.1 Ω from the pad's mean, as the sense taps do.

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - After
   * - ga side, in the span
     - 14.7 Ω (25.7 Ω): one Via1 cut and 19.3 µm of 0.3 µm Metal2 between the head and the ga port, where MA's bus joins
     - none, MA's line leaves the head's pad on its own strip
   * - Step links, in the span
     - 7.7 Ω: seven links of 0.16 µm Metal1
     - 1.8 Ω: seven links of 0.68 µm Metal1
   * - gb side, in the span
     - 34.1 Ω (67.1 Ω): three cuts, 9.8 µm of 0.3 µm Metal3 and 14.4 µm of 0.3 µm Metal2 to MB's mean gate
     - none, MB's line leaves the head's pad on its own strip
   * - Whole span
     - 56.5 Ω (100.5 Ω), gm·R 0.27% (0.48%) low, vc 0.10 mV (0.22 mV) above the midpoint
     - 1.8 Ω at either cut resistance, gm·R 0.009% low, vc on the midpoint
   * - ga feed, outside the span
     - part of the ga side above
     - 2.9 Ω (5.6 Ω): four Via1 cuts, 3.9 µm of 1 µm Metal2 and 0.7 µm of 0.28 µm Metal1
   * - Is sink to the XNS drains, outside the span
     - 25.7 Ω (28.5 Ω) past MB's mean gate
     - 29.3 Ω (40.3 Ω): three four-cut arrays, 41 µm of 1 µm Metal2, 10 µm of 1 µm Metal3, and the 0.3 µm XNS strap with one cut on each drain

The model that predicts and the behavioural view
------------------------------------------------

A sixth review read the error and noise model as built and the plan for the behavioural view. Its findings are DR-25 to DR-27, DR-32 and DR-33. Unless a row names another run, results come from ``signoff run signoff/cgm_bias.toml`` on 2026-12-21, with the replica, error amplifier and start-up from their extracted layout and the distribution and local diodes from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 20 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result so far
   * - DR-25
     - The model swept the replica with its own loads to find sa = sb, held the trio drains there and took the slice's gm from a run of the distribution and slice at the locked gate lines, so it restated the circuit. With only the amplifier's gain and offset and the replica's curves, 8·gm_tangent(MC)·R_ref missed by 2.2 pp at ss_1p08V_m40C_rlow, -40 C, 1.32 V.
     - model_agreement met by construction
     - The model's inputs are one finger of every device geometry swept over gate, drain and body voltage, one unit of each resistor, and the amplifier alone over a grid of common mode, output and load. Counts and ratios are read from the circuit files. The model solves the lock from the constant-gm law with the amplifier's measured input difference, the trio drains and cascode lines from the loads, the delivered current through the output mirror and wire, and the slice's gm at its own drain voltage.
     - model_agreement at every corner and end. tests/test_model.py: the lock of a square-law trio (secant gm equal to tangent gm at vc, IA/IB = 13.5), the block decks holding no servo, distribution, slice or start-up, and missing or garbled block results.
     - Agreement 0.134 pp at most (ff_1p32V_125C, 125 C, 1.08 V), 0.041 pp or less at the other corners, against 0.038 pp at most for the restating model. model_gmr 4.013 at tt against the transistors' 4.011. The sense-ratio fault moves the model's gm·R at tt to 4.754 (caught by model_gmr).
   * - DR-26
     - The noise model summed two .noise runs, and 98.8% of its power came from the run that held the testbench's own slice network.
     - noise model restates .noise
     - Only the servo core alone is simulated with .noise. The filters, output mirror, wire, local diode, gate network and slice are equations (4kTR, 4kTγ·gm, the RC transfers), with gm, gds, γ, capacitances and resistances from single devices and parts at the model's operating point.
     - The prediction bench's terms at tt against the noise, noise_bias and noise_breakdown testbenches. tests/test_noise.py.
     - At tt 33.67 pA/√Hz (model) against 33.65 (.noise) in total and 15.65 against 15.64 for the bias generator's share. At the other corners within 0.2% in total and in share. Each term at tt is in the datasheet beside its .noise group, within 4% except the wire (0.0013 against 0.0017 pA/√Hz) and the detector's devices, which the model leaves out (0.61 pA/√Hz).
   * - DR-27
     - Sampled figures were quoted without an interval, and doc/mismatch.rst still called a schematic figure from before the filter and sink changes the gmr_mismatch figure.
     - misleading figures
     - Every sampled figure carries its 95% chi-square interval (tools/stats.py). ``make mismatch`` was rerun, and a 90-sample run stands beside the locked 30.
     - tests/test_stats.py. ``make mismatch`` and ``signoff sim signoff/cgm_bias.toml gmr --corner tt --samples 90`` on 2026-12-21.
     - gmr_mismatch 1.63% (1.30 to 2.19%) over 30 samples and 1.73% (1.51 to 2.03%) over 90, all samples locked. The model's 500 draws give 1.49% (1.40 to 1.59%). The schematic breakdown gives 1.45% (1.15 to 1.94%) for the whole circuit, which doc/mismatch.rst now names as a schematic figure.
   * - DR-32
     - A wrong sense ratio raises gm·R by about 19% at every corner but barely moves its deviation, so a row on the behavioural view's deviation alone passes a parameter file fitted before the change.
     - stale view passes
     - The row view_gmr holds the view's gm·R at tt within 1% of the transistors', beside the row view_agreement on the deviation. Both come from the model bench, which runs the view and the transistors at the same points.
     - The sense-ratio fault aimed at view_gmr (second [[fault]] entry).
     - view_gmr +0.020%, view_agreement 0.037 pp at most. With the fault and the unchanged parameter file the view misses by -15.6% (caught by view_gmr).
   * - DR-33
     - 10 ns at 2 ps steps took 1.94 ms a Newton iteration with the bias generator and eight slices and 0.254 ms with the slices and diodes alone, so a behavioural bias generator gains at most about 7.6 times in a Newton iteration of the gm·R testbench.
     - no speed target can hold
     - The measured speed-up is reported, with no row on it. The eight slices and their diodes stay transistors.
     - The model bench prints transistor_s, view_s and speedup at every point it runs.
     - 27 times at tt, 27 C, 1.2 V with nothing else running (8.05 s against 0.29 s, ``signoff sim signoff/cgm_bias.toml model --corner tt -j 1``), and 10.6 to 39.6 times over the 20 points of ``make signoff``, where the runs share the cores. The transistor testbench takes far more time steps in its 10 µs settling run than the view's first-order lag does, so the gain is larger than the per-iteration estimate.
