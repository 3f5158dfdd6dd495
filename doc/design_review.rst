Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. Each finding below was worked as a concrete failing case. The table gives the fix and the test or run that covers it, with its result on the schematic from ``signoff run signoff/cgm_bias.toml`` and ``make dr1``, run on 2026-12-20. A second reading of the plan gave two more cases (R2-1 and R2-2).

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
     - Exactly one zero crossing of sa - sb in all eight sweeps (ga from 0.570 to 0.686 V). The servo recovered into lock from ga at the supply in all eight cases. Start-up met, at most 0.44 µs.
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
     - gm·R mismatch 2.11% σ/mean against 2% (open). Diode current variance 0.033 %² against 1.0 %².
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
     - Unity gain at 1.4 to 2.8 MHz, phase margin 62.3 degrees or more.
   * - DR-8
     - 1 MHz: the 20 kΩ gate resistor alone gives about 40 pA/√Hz at the slice.
     - stretch only
     - None within the locked rows. The row is printed unmet with its best figure.
     - noise stretch row.
     - 108 to 142 pA/√Hz, above the plan's estimate of 43 pA/√Hz. The difference has not been broken down yet (open).
   * - R2-1
     - ss, -40 C, 1.08 V with rsil 12% low: the servo current rises and the mirrors may leave saturation while every row passes.
     - blocks every row at that crossing
     - The crossing is kept as a fourth corner, ss_1p08V_m40C_rlow, in the project's configuration. The gm·R bench prints the least V_DS - V_DSsat over the servo, mirror and amplifier devices, held at zero or more by the project row headroom. At that corner the start-up failed, because the cascode bias came from Is alone and the servo rested with its trio drains at ground. A sink of about 1.4 µA (XNK0) now keeps the cascode bias alive.
     - Every row at ss_1p08V_m40C_rlow, the headroom row at every corner and end, ``make dr1``.
     - At the crossing gm·R is 3.880 (-1.99% worst against typical), headroom 34 mV, phase margin 71.7 degrees, start-up met. Headroom is negative at 125 C. On ff the cascode of PC leaves saturation (-58 mV at 1.32 V, -21 mV at 1.08 V). At ss_1p08V_m40C_rlow, 125 C, 1.08 V a distribution output cascode does (-32 mV). Both are open.
   * - R2-2
     - ±10% supply: the trio drains at VDD - V_SG move the slice current by ±1.4 to 2%, so supply rejection is 14 to 17 dB.
     - stretch only
     - Not fixed. At tt the effect is small because the slice current at fixed gm moves by about 0.15% for 0.1 V of drain voltage there. At ss_1p08V_m40C_rlow the trio drains sit at 0.39 V, close to V_DSsat, and the servo's vc moves 59 mV for each volt of supply. Feeding the amplifier or XNK0 from a clean supply did not change this, which points at the trio drains.
     - psrr stretch row at every corner.
     - 38.2 dB at tt and 40.7 dB at ff, but 29.3 dB at ss_1p08V_m40C and 18.3 dB at ss_1p08V_m40C_rlow (open).
