meigar constant-gm bias generator
=================================

meigar biases the eight nMOS slices of the vector modulators in a four-element sub-6 GHz receiver on IHP SG13G2. It holds the transconductance of every slice times an rsil reference resistor, gm·R, at 4.0 from -40 to 125 C and from 1.08 to 1.32 V, without trim. The receiver sums slice currents into a TIA, so its conversion gain follows gm·R_FB and stays put when gm·R does.

A replica-transconductor servo sets gm. Three copies of the slice device (MA, MC, MB) sit at gate voltages a step ΔV apart, centred on vc. The step is the drop of a current Is = IB/2 across an rsil string, and an error amplifier drives the top of the string until the current densities of MA and MB stand in the ratio r = 9, which it senses on two ground-referred rsil strings. The secant transconductance of the replica is then set by ratios alone, and MC carries the slice's current density at vc. Low-voltage cascode mirrors copy MC's current to a local diode beside each slice, whose gate voltage biases the slice.

Use
---

Place one local diode beside each slice, with the same 2 µm fingers and L = 0.6 µm, and take the slice's gate bias from it through the slice's own bias resistor. The outputs are current outputs, so keep the wire to each diode free of other loads. The reference resistor that defines R is an rsil of the geometry below. A TIA feedback resistor of the same material and width tracks it over process and temperature.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V, 1.2 V nominal
   * - vss
     - ground
     -
   * - vbias1 to vbias8
     - output
     - gate bias of slice k, at its local diode

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Item
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 125 C
   * - Slice
     - sg13_lv_nmos, 16 µm as 8 fingers of 2 µm, L = 0.6 µm, drain at 0.6 V
   * - Slice gate network
     - rppd of about 20 kΩ from vbias_k, cmim of about 0.5 pF from a 50 Ω source
   * - Local diode
     - sg13_lv_nmos, 8 µm as 4 fingers of 2 µm, L = 0.6 µm
   * - Reference resistor R
     - rsil, w = 1 µm, l = 376 µm (about 2.6 kΩ at tt, 27 C)
   * - Distribution wire
     - up to 1 mm (100 Ω, 0.2 pF)
   * - Delivered current
     - 82 µA a diode at tt, 27 C, 1.2 V

Results
-------

Every figure below comes from one of five runs, all made on 2026-12-21:

- Extracted: ``make signoff`` (``signoff run signoff/cgm_bias.toml``). The replica, error amplifier and start-up are simulated from their extracted layout, and the distribution, local diodes and wires from the schematic.
- Schematic: ``signoff sim signoff/cgm_bias.toml gmr loop startup supply noise noise_bias psrr power_cycle brown_out --schematic`` at the same four corners and the rows' own points, with every cell from its schematic and estimated wire loads.
- Model: the model and prediction benches of the same ``make signoff``, from device curves, resistor values and the extracted amplifier alone.
- Ends run: ``signoff sim signoff/cgm_bias.toml psrr --corner tt,ss_1p08V_m40C,ff_1p32V_125C,ss_1p08V_m40C_rlow --at vdd=1.08,1.32 --at temp=-40,125`` on the extracted core, for the supply rejection at the supply and temperature ends.
- Sampled: the 30 samples of ``make signoff`` on the extracted core, ``signoff sim signoff/cgm_bias.toml gmr --corner tt --samples 90``, whose first 30 samples equal them, and the whole-circuit run of ``make mismatch`` (doc/mismatch.rst), which takes the same 30 seeds on the schematic.

Corners are tt, ss_1p08V_m40C, ff_1p32V_125C and ss_1p08V_m40C_rlow (slow MOS with low rsil). Rows with ends run at 1.08 and 1.32 V and at -40 and 125 C at each corner. The supply rejection row runs each corner at its own supply and temperature only, and the ends run covers the rest.

.. list-table::
   :header-rows: 1
   :widths: 28 14 18 20 20

   * - Row
     - Limit
     - Model
     - Schematic
     - Extracted
   * - gm·R at tt, 27 C, 1.2 V
     - 3.8 to 4.2
     - 4.011
     - 4.011
     - 4.011
   * - gm·R at each corner
     - 3.6 to 4.4
     - 3.948 to 4.061
     - 3.947 to 4.054
     - 3.947 to 4.054
   * - gm·R deviation, every corner and end
     - ±4%
     - -2.02 to +1.78%
     - -1.99 to +1.65%
     - -1.99 to +1.65%
   * - Servo gm·R mismatch, σ/mean at tt
     - at most 2% (3σ 6%)
     - 1.49% (1.40 to 1.59%), 500 draws
     - 1.45% (1.15 to 1.94%), 30 samples
     - 1.63% (1.30 to 2.19%), 30 samples, and 1.73% (1.51 to 2.03%), 90 samples
   * - Diode current mismatch, pooled variance at tt
     - at most 1.0 %²
     - 0.054 %² (0.051 to 0.056 %²), 500 draws
     - 0.060 %² (0.050 to 0.074 %²), 30 samples
     - 0.048 %² (0.040 to 0.059 %²), 30 samples
   * - Loop phase margin, eight slices loaded, the lesser of the two loops
     - at least 55°
     - 
     - 67.1° at ff, 125 C, 1.32 V
     - 66.3° at ff, 125 C, 1.32 V
   * - Start-up after a 10 µs ramp to 1.08 V
     - at most 5 µs
     - 
     - 0.41 µs at ss_1p08V_m40C, 125 C
     - 0.40 µs at ss_1p08V_m40C, 125 C
   * - Start-up after the supply is off for 1 to 300 µs (own row)
     - at most 5 µs
     - 
     - 0.41 µs at ss_1p08V_m40C, 125 C
     - 0.40 µs at ss_1p08V_m40C, 125 C
   * - Start-up after a brown-out to 0.3 or 0.7 V for 5 µs (own row)
     - at most 5 µs
     - 
     - 0.032 µs at ss_1p08V_m40C_rlow, 125 C
     - 0.025 µs at ss_1p08V_m40C_rlow, 125 C
   * - Largest slice error after the ramp, every start-up, power-cycle and brown-out case (own rows)
     - at most 0.5%
     - 
     - 0.26% at ff_1p32V_125C
     - 0.26% at ff_1p32V_125C
   * - Supply current less delivered current, tt
     - at most 0.6 mA
     - 
     - 0.527 mA
     - 0.527 mA
   * - Model against transistors, gm·R deviation
     - at most 1 pp
     - 0.134 pp at ff, 125 C, 1.08 V
     - 
     - 
   * - Slice current noise at 1 MHz, tt (stretch)
     - at most 20 pA/√Hz
     - 33.7 pA/√Hz
     - 33.6 pA/√Hz (40.6 at ss_1p08V_m40C_rlow)
     - 33.7 pA/√Hz (40.6 at ss_1p08V_m40C_rlow)
   * - Bias generator's share of that noise (stretch, own row)
     - at most 20 pA/√Hz
     - 15.7 pA/√Hz
     - 15.6 pA/√Hz (14.5 to 18.7)
     - 15.6 pA/√Hz (14.5 to 18.7)
   * - Supply rejection at 10 kHz (stretch)
     - at least 34 dB
     - 
     - 32.8 dB at tt, 18.5 dB at ss_1p08V_m40C_rlow, with each corner at its own supply and temperature only
     - 32.8 dB at tt, 18.5 dB at ss_1p08V_m40C_rlow, with each corner at its own supply and temperature only; 6.4 dB at ss_1p08V_m40C_rlow, 1.08 V, 125 C (ends run)

Every sampled figure is given with its 95% interval in parentheses. The interval is the chi-square interval of the variance over the samples, at 29 degrees of freedom for σ/mean over 30 samples, 89 over 90 samples and 210 for the pooled variance of 30 samples of eight diodes. The mean's own scatter is left out of σ/mean, because at 1.6% its standard error moves σ/mean by about 0.3% of itself, against 13% for σ at 30 samples. You can compute these intervals from a run's folder with tools/stats.py, for example ``python3 tools/stats.py build/signoff/cgm_bias/spec/gmr gmr_mean`` after ``make signoff``.

All 90 samples of the 90-sample run on the extracted core locked and reported gmr_mean, so no sample is missing from its figure. Its first 30 samples equal those of ``make signoff``, so the two runs are not independent, and the 60 added samples alone give 1.78% (1.51 to 2.17%). The schematic and the extracted netlist hold different devices, so the same seeds draw differently in the two, and the schematic's 1.45% is not the gmr_mismatch row's figure.

The model's 500 draws give 1.49% (1.40 to 1.59%) for the whole servo. ``make mismatch`` breaks the schematic's figure down by device group in doc/mismatch.rst, 30 samples a group, and the model's groups compare with it as follows (σ/mean in %, 95% intervals in parentheses):

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Group
     - Model, 500 draws
     - ``make mismatch``, schematic, 30 samples
   * - Replica trio
     - 1.19 (1.12 to 1.27)
     - 1.27 (1.01 to 1.71)
   * - Sense copies and strings
     - 0.48 (0.45 to 0.51)
     - 0.572 (0.456 to 0.769)
   * - Step-current path
     - 0.46 (0.44 to 0.49)
     - 0.546 (0.435 to 0.734)
   * - Loads and cascode bias
     - 0.14 (0.13 to 0.15)
     - 0.197 (0.157 to 0.265)
   * - Local diodes and slices
     - 0.43 (0.41 to 0.46)
     - 0.324 (0.258 to 0.436) for the diodes, 0.266 (0.212 to 0.357) for the slices and bench resistors
   * - Error amplifier (the model's input pair)
     - 0.19 (0.17 to 0.20)
     - 0.25 (0.199 to 0.336)
   * - Distribution (the model's master XPC and the outputs)
     - 0.12 (0.11 to 0.13)
     - 0.0413 (0.0329 to 0.0555)

The model's figures come from the prediction bench of the same ``make signoff``. The model's draws are first order in each device's threshold and β, and the model leaves out rsil mismatch and the amplifier's load and output stage, which the transistor samples hold.

Curves
------

The curves are drawn by ``make plots`` (doc/plots.py) from the runs that ``make signoff`` leaves in build/signoff/cgm_bias: spec/values.csv, the loop gain, start-up and noise raw files, the Monte Carlo samples' logs and the prediction bench's record.

.. image:: gmr_temperature.png

gm·R deviation against temperature at six temperatures and both supply ends, from the stretch rows gmr_temperature (transistors), model_temperature (model) and peer_temperature (a plain beta multiplier). The shaded band is the ±4% of the specification.

.. image:: loop_gain.png

The servo's two loop gains at the point of least phase margin: the amplifier loop, opened at ga, and the step-current loop, opened at XNS's drain. The pMOS capacitor XCD, about 10 pF in series with the 3 kΩ rppd XRZ from db to vdd, sets the step-current loop's dominant pole and a zero near 5 MHz.

.. image:: startup.png

.. image:: mismatch.png

.. image:: noise.png

The slice current noise above 100 kHz is set by the local diode, the slice's own 20 kΩ gate resistor and the output mirrors. The gate resistor alone gives 28.3 pA/√Hz at 1 MHz, which is why the total misses 20 pA/√Hz while the bias generator's share meets it.

.. image:: servo_core_layout.png

Error and noise model
---------------------

The model (model/) predicts gm·R from block runs at the same corner, supply and temperature, which the model bench makes through the sign-off header and netlist. No block run holds the closed servo, the distribution or the slice network. The block runs are:

- one finger of every device geometry in the replica, the distribution, the local diode and the bench slice, alone, with its drain current and gm swept over \|V_GS\| from 0 to 1.4 V in 5 mV steps and \|V_DS\| from 0 to 1.4 V in 20 mV steps, and for the cascodes, whose wells sit on vdd, also over \|V_BS\| from 0 to 1.4 V in 0.2 V steps;
- one unit of the step, sense and reference rsil and of the cascode-bias and gate rppd, each at its operating current;
- the error amplifier alone, closed around a shifted follower, which gives the input difference that holds its output, over input common modes of 0.06 to 0.36 V, outputs 0.05 to 0.85 V above the input and loads of 6 to 18 µA;
- for noise, the servo core alone and single devices and parts, as described under Noise below.

Unit and finger counts, string lengths and the wire resistance are read from the circuit files, and a device's current is its finger count times one finger's current, which the kit's models give exactly. The model then solves the circuit with these equations, one function each in model/equations.py and model/servo.py:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Equation
   * - Step
     - ΔV = Is·R_step, with IB = N_B·I_u(ga - ΔV, db) solved for IB
   * - Lock
     - ρ_B·IB·R_sb - ρ_A·IA·R_sa = v_in(sb, ga, Is), the amplifier's measured input difference at its output ga, solved for ga
   * - Copy ratios
     - ρ_A = I_SA/I_PA, ρ_B = I_SB/I_PB and γ = Is/IB, each from the cascoded pMOS copy and its own load at the same gate
   * - Trio drains
     - da, db and vbp from the cascoded pMOS diode loads at IA, IB and Ic
   * - Cascode bias
     - vcasa and vcasp where the bias diodes carry the sink mirror's currents
   * - Centre tap
     - vc = ga - Is·R_centre, Ic = N_C·I_u(vc, vbp)
   * - Delivered current
     - I_d through XP_k and XC_k at vbp and vcasp, into the wire and the local diode
   * - Slice gm
     - gm_s = N_S·gm_u(V_D, 0.6 V), at the local diode's V_GS and the slice's own drain voltage
   * - gm·R
     - gm_s·R_ref

The lock and the loads are solved in turn until no node moves by more than 0.1 nV. For a square-law device the secant gm of a trio unit equals its tangent gm at vc exactly, and gm·R is then 4·R_ref/R_unit, 3.96 with the 376 µm reference against the 380 µm unit. The model prints each factor of gm·R as (r - 1)/(N_B·γ) · R_ref/R_step · (W_s/W_u)/s · f_slice, where r is the density ratio of MA to MB, γ = Is/IB, s the secant gm over MC's tangent gm, and f_slice the slice's gm over eight MC units' tangent gm. Each factor's change from tt, 27 C, 1.2 V, in %, from the prediction bench:

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 10

   * - Point
     - r - 1
     - 1/γ
     - R_ref/R_step
     - 1/s
     - f_slice
     - gm·R
   * - tt, -40 C, 1.32 V
     - +0.01
     - -0.33
     - 0.00
     - -0.10
     - -0.43
     - -0.86
   * - tt, 125 C, 1.08 V
     - -0.05
     - +0.45
     - 0.00
     - +0.40
     - +0.10
     - +0.90
   * - ss_1p08V_m40C, -40 C, 1.08 V
     - +0.18
     - -1.19
     - 0.00
     - +0.15
     - -0.78
     - -1.63
   * - ss_1p08V_m40C_rlow, -40 C, 1.32 V
     - 0.00
     - -0.57
     - 0.00
     - +0.85
     - -2.30
     - -2.02
   * - ff_1p32V_125C, 125 C, 1.08 V
     - -0.20
     - +1.00
     - 0.00
     - +0.86
     - +0.11
     - +1.78

The slice term is the largest. The slice's drain sits at 0.6 V while MC's drain follows vdd - V_SG, so f_slice carries the supply and process terms that the ratios do not cancel. The resistor ratio holds to 0.01%. At tt the amplifier's systematic offset raises r from 9 to 9.03.

The model's agreement with the transistors on gm·R deviation (row model_agreement, in percentage points, absolute):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - 1.08 V, -40 C
     - 1.08 V, 125 C
     - 1.32 V, -40 C
     - 1.32 V, 125 C
   * - tt
     - 0.011
     - 0.012
     - 0.008
     - 0.010
   * - ss_1p08V_m40C
     - 0.034
     - 0.029
     - 0.033
     - 0.027
   * - ff_1p32V_125C
     - 0.033
     - 0.134
     - 0.034
     - 0.106
   * - ss_1p08V_m40C_rlow
     - 0.041
     - 0.016
     - 0.035
     - 0.026

Before this model, the block runs held the trio drains, vbp and vcasp at the replica's own lock and ran the distribution and slice at that lock, so the model restated the circuit (0.038 pp at most, in ``make signoff`` of the same day before the change). With only the amplifier's gain and offset and the replica's curves, that form missed by 2.2 pp at ss_1p08V_m40C_rlow, -40 C, 1.32 V.

The model leaves out the start-up's leak into sb, gate and junction leakage, the supply's 0.5 Ω source resistance and the leakage drop across the gate filter. The largest difference, at ff_1p32V_125C and 125 C, comes from the first two, which grow at 125 C.

The model's Monte Carlo draws each device's threshold and β factor from the kit's own mismatch constants (read from its lv MOS mismatch library) and the instance sizes in the circuit files, averaged over the instances of a matched device, and takes gm·R and the delivered currents through the first-order sensitivities of the solved circuit. Each sensitivity is one finite difference of 1 mV or 1% on one device, with the servo solved again for a servo device and the servo held for an output's own devices. The output devices are drawn separately for each of the eight outputs. It leaves out rsil mismatch and the amplifier's load and output stage, and it draws 500 samples with seed 1.

Noise
~~~~~

The noise model refers every source between the servo core and slice 1 to the slice's drain current. Only the servo core is simulated with .noise: the core alone, with its extracted cells, settled from a supply ramp. In that run each of vbp and vcasp is loaded by its filter as a noiseless conductance of the measured filter resistance into the filter's capacitance, so the filter resistors' own noise enters through the equations only. The run gives the noise densities at vbp and at vcasp, and the density of vbp - vcasp gives the real part of their cross spectrum. The two lines share their sources (about 0.63 coherent at 1 MHz at tt), so they are not added as independent.

Every other value comes from a run of one device or one kit part at the operating point that the model hands in (vbp, vcasp, the delivered current and the local diode's voltage):

- XP_1, XC_1, the local diode and the slice device, each alone with its terminals held, give gm, gds, the source transconductance gs, the capacitances and γ = S_id/(4kT·gm) from the device's own .noise. The voltage between XP_1 and XC_1 is found first, by feeding the delivered current into XC_1's source through the wire.
- The two filter resistors, the slice's gate resistor and the wire, each held across 5 mV at its DC voltage, give R at the corner and temperature.
- One cmim unit of each size and the wire capacitance, driven at 1 MHz, give C.

Unit counts, sizes and connections are read from circuits/distribution.sp, circuits/local_diode.sp, circuits/cgm_bias.sp, benches/slice.sp and benches/load.sp. The equations, one function each in model/noise.py, are (ω = 2πf, all densities per √Hz):

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Stage
     - Function
     - Equation
   * - Resistor and device noise
     - thermal, channel
     - √(4kTR), √(4kTγ·gm)
   * - Gate-line filter
     - rc_filter
     - H_F = 1/(1 + jωR_F·C_F), with C_F the cmim units and the gates of the eight XP_k and the two detector devices on vbpf. v_vbp and R_F's own noise both reach vbpf through H_F.
   * - Cascode-line filter
     - rc_filter, cascode_gate_capacitance
     - H_CF = 1/(1 + jωR_CF·C_CF), with C_CF the cmim units and C_gg - C_gs·gm_C/(gs_C + gds_P) of each XC_k, because XC_k's source follows its gate
   * - Output mirror XP_k
     - node_x_admittance, cascode_pass
     - i_P = gm_P·v_vbpf + √(4kTγ_P·gm_P), passed to the output as gs_C/(gs_C + y_x), y_x = gds_P + jω(C_dd,P + C_ss,C)
   * - Cascode XC_k
     - cascode_degeneration
     - (gm_C·v_vcaspf + √(4kTγ_C·gm_C))·y_x/(gs_C + y_x)
   * - Servo core
     - correlated_sum
     - √(\|T_P\|²·S_vbp + \|T_C\|²·S_vcasp + 2Re(T_P·T_C*)·Re(S_vbp,vcasp)), with T_P and T_C the transfers from vbp and vcasp to the slice current
   * - Wire
     - output_impedance, wire_pass, wire_current
     - the output current passes as Z_o/(Z_o + R_W), and the wire's own √(4kTR_W) drives 1/(Z_o + R_W), with Z_o = 1/(gds_C·y_x/(gs_C + y_x) + jωC_dd,C)
   * - Local diode
     - diode_impedance
     - Z_D = 1/(gm_D + gds_D + jω(C_D + C_W) + 1/(Z_o + R_W)), fed by the delivered current and by √(4kTγ_D·gm_D)
   * - Slice gate network
     - gate_divider, source_coupling
     - v_gate = v_D·Z_sh/(Z_D + R_G + Z_sh), Z_sh = 1/(jωC_gS + 1/(R_S + 1/(jωC_CC))), for the diode node's voltage v_D and for R_G's own noise. R_S's own noise couples through C_CC.
   * - Slice
     - slice_terms
     - i_S = gm_S·v_gate + √(4kTγ_S·gm_S)
   * - Shares
     - spectrum
     - total, bias generator's share (every term up to and including the local diode) and servo core's share, each as a root sum of squares

Each term at 1 MHz at tt, 27 C, 1.2 V, in pA/√Hz. The model figures come from the prediction bench of ``make signoff`` on 2026-12-21, at the model's own operating point. The .noise figures come from ``signoff sim signoff/cgm_bias.toml noise noise_bias noise_breakdown --corner tt``, run on 2026-12-21 on the extracted core with the distribution, local diodes and slices from the schematic. The device figures are taken from the noise_breakdown testbench's contributions, and the total and bias generator's share from the noise and noise_bias testbenches.

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Term
     - Model
     - .noise
   * - Servo core, through vbp and vcasp
     - 4.08
     - 4.10 (every device in the core)
   * - Gate-line filter resistor
     - 1.77
     - 1.73 (XRF)
   * - Cascode-line filter resistor
     - 0.31
     - 0.30 (XRCF)
   * - Output mirror XP_1
     - 8.88
     - 8.85 (XP1)
   * - Output cascode XC_1
     - 0.22
     - 0.23 (XC1)
   * - Wire
     - 0.001
     - 0.002 (XW1)
   * - Local diode
     - 12.09
     - 12.08 (XD1)
   * - Disturbance detector on vbpf
     - not modelled
     - 0.61 (XWB, XWU)
   * - Bias generator's share
     - 15.65
     - 15.64 (noise_bias)
   * - Slice gate resistor
     - 28.45
     - 28.44 (XRG of slice 1)
   * - RF source
     - 0.09
     - 0.09 (Rrf1)
   * - Slice device
     - 8.90
     - 8.89 (XM of slice 1)
   * - Total in the slice current
     - 33.67
     - 33.65 (noise)

The two long devices of the disturbance detector reach vbpf by their induced gate noise, and the other seven outputs' devices reach it through the shared filtered lines (below 0.06 pA/√Hz each). The model leaves both out, which costs less than 0.2% of the bias generator's share in power. The model's own operating point delivers 81.82 µA to each diode at tt, 0.09% more than the whole circuit's 81.74 µA.

At every corner, from the model at its own operating point (noise runs of the model bench's code at each corner's own supply and temperature, 2026-12-21) and the noise and noise_bias testbenches of ``make signoff`` on the extracted core, run on 2026-12-21:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Total, model
     - Total, .noise
     - Bias share, model
     - Bias share, .noise
   * - tt
     - 33.67
     - 33.65
     - 15.65
     - 15.64
   * - ss_1p08V_m40C
     - 33.00
     - 32.99
     - 14.47
     - 14.46
   * - ff_1p32V_125C
     - 34.60
     - 34.55
     - 17.52
     - 17.50
   * - ss_1p08V_m40C_rlow
     - 40.62
     - 40.61
     - 18.75
     - 18.75

Beside a beta multiplier
------------------------

A plain beta multiplier in the same kit and supply (benches/peer/) shows what the servo is for. It has a 1:4 pair of 2/0.6 µm units with an rsil source resistor, a simple pMOS mirror and a transistor start-up, and feeds the same local diode and slice. It was sized once, for gm·R = 4.0 at tt, 27 C, 1.2 V. Its rows are stretch rows and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (extracted run)
     - Servo
     - Beta multiplier
   * - gm·R deviation, four corners at both supply and temperature ends
     - -1.99 to +1.65%
     - -13.08 to +3.45%
   * - The same at six temperatures
     - -1.99 to +1.65%
     - -13.08 to +3.78%
   * - gm·R mismatch, σ/mean, 30 samples at tt
     - 1.63% (1.30 to 2.19%)
     - 2.39% (1.90 to 3.21%)

The beta multiplier is not drawn, so its figures come from its schematic, with the local diode and slice from theirs, in the extracted run and in ``signoff sim signoff/cgm_bias.toml peer --corner tt --samples 30`` on the same day, which gave the same mismatch. The servo's mismatch is the 30-sample run on the extracted core named under Results.

The beta multiplier moves by about 7.5% between the supply ends, because the drain of its wide device follows vdd at L = 0.6 µm, and slow MOS with low rsil pulls it down by another 8%. Its mismatch is one diode and slice against eight in the servo's mean, plus its core. The two intervals overlap, and the ratio of the two variances, 2.2 (95% interval 1.02 to 4.5 from the F distribution), only just excludes 1, so 30 samples barely resolve the difference.

What is not met
---------------

The open items are listed in signoff/pending. Two stretch rows of the specification are missed:

- Slice current noise at 1 MHz: 33.0 to 40.6 pA/√Hz against 20. The bench slice's own 20 kΩ gate resistor gives 28.3 pA/√Hz alone, so the row cannot be met with the specified gate network. The bias generator's share is 14.5 to 18.7 pA/√Hz.
- Supply rejection at 10 kHz: 32.8 dB at tt and 18.5 dB at ss_1p08V_m40C_rlow against 34, with each corner at its own supply and temperature. At 1.08 V and 125 C it falls to 6.4 dB at ss_1p08V_m40C_rlow and 20.2 dB at ff_1p32V_125C (ends run). The trio drains sit at vdd - V_SG and no trio cascode fits at 1.08 V. Four attempts are recorded in the design review.

The start-up cell's own leak row misses at two crossed corners outside the sign-off configuration (15.8 nA at sf, 125 C and 15.3 nA at ff with high rsil, 125 C, against 10 nA at IB = 32 µA). In the servo, IB there is 17 to 23 µA and gm·R is within 2.8% of typical.
