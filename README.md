# meigar constant-gm bias generator

meigar is a constant-gm bias generator with eight-way bias distribution, built as a hard IP block on IHP SG13G2 for a four-element sub-6 GHz MIMO receiver. It biases the eight nMOS slices of the receiver's vector modulators so that the transconductance of every slice times an rsil reference resistor, gm·R, stays at 4.0 from -40 to 125 C and from 1.08 to 1.32 V. The receiver's conversion gain is proportional to gm times a feedback resistor, so a constant gm·R holds that gain.

A replica-transconductor servo sets gm. Three copies of the slice device (MA, MC, MB) sit at gate voltages vc + ΔV/2, vc and vc - ΔV/2. The step ΔV is made by a copy of half of MB's current (Is) flowing through a string of eight rsil units. The error amplifier drives the top of the string (ga) until the current densities of MA and MB stand in the ratio r = 9, which it senses as two equal voltages on ground-referred rsil strings. MA has six units and MB four, so IA = 13.5 IB at lock. The secant transconductance of a four-unit replica is then fixed by ratios alone,

    gm_replica = (r - 1) · Ns / R_step,    Ns = IB/Is = 2,

and the centre device MC (six units) carries the slice's current density. Low-voltage cascode mirrors copy MC's current to a diode beside each slice, whose gate voltage biases the slice. The outputs copy 8 of the 12 units of MC's load XPC, so the diodes (4 units) run at MC's density exactly.

Each mirror family has its own cascode bias line. A diode at about 2.7 times the mains' density sets the cascode gates, so the mains' V_SD tracks their V_DSsat over process and temperature: vcasa serves the trio loads, the step-current copy and the two sense copies, and vcasp serves XPC and the eight outputs. The sense copies are cascoded too, so the sensed ratio does not depend on their drain voltage.

The outputs take their gate and cascode lines through RC filters to vdd (75 kΩ of rppd and 48 pF of cmim on the gate line, 200 kΩ and 5.4 pF on the cascode line, about 4 µs each with the gates they drive), which keep the servo's small-current mirrors, sense network and amplifier out of the slice current at 1 MHz. The output gates leak up to 5 nA into the gate line at ff, 125 C, so that filter's resistor is kept low and its capacitor large, and the bypass pMOS have their wells on the unfiltered side, which leaves no junction leaking into the filtered lines. Transmission gates short both filters at power-up. A timer, which charges only while the supply is up and XPC draws current, opens them 18 to 28 µs after a 10 µs ramp starts, once the servo has settled at every corner. The timer is emptied whenever the supply goes away, by a pMOS that drains it while the supply is off and by a copy of the first local diode that clears it until the outputs deliver current again. A window detector empties it too, whenever small copies of an output device on the gate line and on its filtered copy differ by more than 5% in current, so a brown-out to any level, which the filters would otherwise stretch, restarts the timer with the filters shorted. Shorting the filters removes the difference that the detector sees, so it settles back without chatter.

The servo closes two loops. The amplifier loop runs from ga through the trio and the sense strings back to the amplifier, and the amplifier's Miller capacitor sets its bandwidth. Inside the replica, IB also sets Is through XPI and the XND/XNS mirror, and Is across the step string moves gb and so IB. This step-current loop has a gain of about 2.5, fixed by the constant-gm ratio, and poles at db, ni and gb of similar frequency. A pMOS capacitor of about 10 pF (XCD) in series with a 3 kΩ rppd (XRZ), from db to vdd, makes db its dominant pole. The resistor's zero near 5 MHz keeps the loop's crossover clear of the amplifier loop's band.

The start-up circuit acts on the sense node sb rather than on ga. It lifts sb while IB is near zero and pulls it down far above nominal IB, so the amplifier itself moves ga and the two never drive ga against each other. Its pull-down is a thick-oxide nMOS, which stays off with its gate a little above ground at ff, 125 C.

```
 vdd ──┬──────────┬───────────┬─────────────────────────────┐
       XPA (27u)  XPC (12u)   XPB (2u)   cascoded pMOS loads  │ vbp, vcasp
       │ IA       │ Ic        │ IB                            ├──► distribution: 8 cascoded outputs (8u each) ──wire──► local diode k ──► vbias_k
       MA (6)     MC (6)      MB (4)     replica trio, units of 2/0.6
  ga ──┘    vc ───┘   gb ─────┘
  ga ─4R─ vc ─4R─ gb ──► Is = IB/2, sunk by an nMOS mirror
  ▲
  error amplifier ◄── sa = IA/27 · 7R,  sb = IB/2 · 7R
  ▲
  start-up: lifts sb while IB is near zero, pulls sb down far above nominal IB

 drawn cells: replica (trio, loads, strings, bias lines, sense copies), error_amp, startup
 schematic:   servo_core (wiring of the three drawn cells), distribution with its filters and timed bypass, local diodes, wires
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V, 1.2 V nominal |
| vss | ground | |
| vbias1 to vbias8 | output | gate bias of slice k, taken at its local diode; the slice gate connects through its own bias resistor |

## Served slice and reference

| Item | Value |
|---|---|
| Slice device | sg13_lv_nmos, 16 µm as 8 fingers of 2 µm, L = 0.6 µm, drain at 0.6 V |
| Slice gate network | rppd of about 20 kΩ from vbias_k, cmim of about 0.5 pF from a 50 Ω source |
| Local diode | sg13_lv_nmos, 8 µm as 4 fingers of 2 µm, L = 0.6 µm, beside its slice |
| Delivered current | 82 µA a diode at tt, 27 C, 1.2 V; the slice carries twice that |
| Reference resistor R | rsil, w = 1 µm, l = 376 µm (about 2.6 kΩ at tt) |
| Distribution wire | up to 1 mm, modelled by the kit's Rparasitic (100 Ω) and cparasitic (0.2 pF) |

## Drawn servo core

The replica, the error amplifier and the start-up are drawn with batch Magic scripts (layout/) from the kit's device generators, and `servo_core.sp` wires the three cells together. The scripts are the source: `make layout` draws the GDS afresh, and no GDS is committed.

| Cell | Size (µm) | Contents |
|---|---|---|
| replica | 195.4 × 128.2 | trio in common centroid (16 units and two dummies in one row), sense A and B in 14 rsil units with equal centroids and equal links, the step string with Kelvin taps at its heads and four dummies in one array, XND and XNS interdigitated, the db capacitor XCD and its resistor XRZ beside the upper rows, loads and copies in two pMOS groups with dummy fingers at every strip end and beside XSA, current paths on 1 µm lines with four-cut via arrays, vdd fed from one star point |
| error_amp | 258.1 × 37.4 | input pair ABBAABBA and mirror load ABBA, each with a dummy at both ends, Miller capacitor as six 17.5 µm cmim units, snaked 545 µm rppd |
| startup | 22.4 × 10.5 | two detectors and the thick-oxide pull-down |

![Drawn servo core: replica, error amplifier and start-up](doc/servo_core_layout.png)

The picture is made by `make picture` (layout/picture.py) from the GDS that `make layout` builds.

## Results

The figures below come from `make signoff`, run on 2026-12-21. Rows marked "extracted core" simulate the extracted replica, error amplifier and start-up, with the distribution, the local diodes and their wire loads from the schematic, as the sign-off configuration `signoff/cgm_bias.toml` sets. Every corner row also runs at a fourth corner, ss_1p08V_m40C_rlow (slow MOS with low rsil), which the project adds to the three locked ones.

| Row | Limit | At tt, 27 C, 1.2 V | Worst over corners | Source | Status |
|---|---|---|---|---|---|
| gm·R of every slice | 3.8 to 4.2 at tt, 3.6 to 4.4 at corners | 4.011 | 3.947 (ss_1p08V_m40C), 4.055 (ff_1p32V_125C) | extracted core | met |
| gm·R deviation from tt | ±4% | -0.85% to +0.89% at the supply and temperature ends | -1.99% (ss_1p08V_m40C_rlow, -40 C, 1.32 V), +1.65% (ff, 125 C, 1.08 V) | extracted core | met |
| Servo gm·R mismatch, σ/mean | at most 2% (3σ 6%) | 1.63% (95% interval 1.30 to 2.19%), 30 samples | | extracted core | met |
| Diode current mismatch, pooled variance | at most 1.0 %² | 0.048 %² (95% interval 0.040 to 0.059 %²), 30 samples | | extracted core | met |
| Loop phase margin, eight slices loaded, the lesser of the two loops | at least 55° | 67.9° to 76.3° at the ends | 66.3° (ff, 125 C, 1.32 V) | extracted core | met |
| Start-up after a 10 µs ramp to 1.08 V | at most 5 µs | 0 µs | 0.40 µs (ss_1p08V_m40C, 125 C) | extracted core | met |
| Supply current less delivered current | at most 0.6 mA | 0.527 mA | | extracted core | met |
| Model against transistors, gm·R deviation | at most 1 pp | 0.012 pp or less at the ends | 0.134 pp (ff_1p32V_125C, 125 C, 1.08 V) | model from device curves and block runs at each point | met |
| Slice current noise at 1 MHz (stretch) | at most 20 pA/√Hz | 33.7 pA/√Hz | 40.6 pA/√Hz (ss_1p08V_m40C_rlow) | extracted core | missed |
| Supply rejection at 10 kHz (stretch) | at least 34 dB | 32.8 dB | 18.5 dB (ss_1p08V_m40C_rlow), with each corner at its own supply and temperature only; 6.4 dB at ss_1p08V_m40C_rlow, 1.08 V, 125 C | extracted core | missed |

The project adds rows of its own:

| Row | Limit | Result | Source |
|---|---|---|---|
| Sense level at ss_1p08V_m40C | at most 0.3 V | 0.158 V | extracted core |
| Highest sense level, every corner and end | at most 0.35 V | 0.297 V (ss_1p08V_m40C_rlow, 125 C, 1.08 V) | extracted core |
| Start-up after the supply is off for 1, 5, 30 or 300 µs and ramps back over 10 µs (power_cycle), every corner at -40 and 125 C | at most 5 µs | 0.40 µs or less | extracted core |
| Start-up after the supply falls in 0.5 µs to 0.3 or 0.7 V, stays 5 µs and ramps back over 10 µs (brown_out), every corner at -40 and 125 C | at most 5 µs | 0.025 µs or less | extracted core |
| Largest slice error from 1 µs after the ramp to the end of the run, in the startup, power_cycle and brown_out cases (startup_error, power_cycle_error, brown_out_error) | at most 0.5% | 0.26% or less | extracted core |
| Disturbance detector's nearer trip point on vbpf - vbp, 30 samples at tt (detector_trip) | at least 2 mV | 6.09 mV | schematic distribution |
| Closed-loop step at ga, residual ringing after 3 µs | at most 0.05 | 7.7e-6 | extracted core |
| Least V_DS - V_DSsat, servo, mirror, cascode bias and amplifier devices | at least 0 | 20.1 mV (ss_1p08V_m40C, -40 C, 1.08 V) | schematic (`signoff/headroom.toml`) |
| Error amplifier gain | at least 60 dB | 64.5 to 66.5 dB | extracted amplifier |
| Error amplifier offset, σ | at most 0.7 mV | 0.40 mV (95% interval 0.32 to 0.54 mV), 30 samples | extracted amplifier |
| Start-up kick into sb at IB = 0 | at least 0.5 µA | 3.3 to 4.8 µA | extracted start-up (`signoff/servo_core.toml`) |
| Start-up leak into sb at IB = 32 µA | at most 10 nA | 4.0 nA or less | extracted start-up |
| Start-up pull from sb at IB = 90 µA | at least 1 µA | 3.9 to 10.5 µA | extracted start-up |
| Crossings of sa - sb, replica alone, ga from 0 to vdd | exactly 1 | 1 at tt, ss and ff | extracted replica |
| Model's predicted gm·R at tt (model_gmr) | 3.8 to 4.2 | 4.013 | model from device curves and block runs |
| Behavioural view's gm·R at tt against the transistors' (view_gmr) | ±1% | +0.020% | view beside the extracted core |
| Behavioural view against transistors, gm·R deviation at every corner and end (view_agreement) | at most 1 pp | 0.037 pp or less | view beside the extracted core |
| Bias generator's share of the slice noise at 1 MHz (noise_bias, stretch) | at most 20 pA/√Hz | 15.6 pA/√Hz at tt, 14.5 to 18.7 over the corners | extracted core |
| gm·R deviation at six temperatures, both supply ends (gmr_temperature, stretch) | ±4% | -1.99% to +1.65% | extracted core |
| The same, predicted by the model (model_temperature, stretch) | ±4% | -2.02% to +1.78% | model from device curves and block runs |

The supply rejection row runs each corner at its own supply and temperature only, so its worst figure does not cover the supply and temperature ends. A run at the ends (`signoff sim signoff/cgm_bias.toml psrr --corner tt,ss_1p08V_m40C,ff_1p32V_125C,ss_1p08V_m40C_rlow --at vdd=1.08,1.32 --at temp=-40,125`, extracted core, 2026-12-21) gives 6.4 dB at ss_1p08V_m40C_rlow, 1.08 V, 125 C, 20.2 dB at ff_1p32V_125C, 1.08 V, 125 C and 23.3 dB at tt, 1.08 V, 125 C. The rejection is least at 1.08 V and 125 C at every corner.

The loop row holds both of the servo's loops. Each is opened by double injection (Middlebrook's method) and swept at 200 points a decade, and the row takes the least margin over every unity-gain crossing. The amplifier loop, opened at ga, has 74.8° to 82.5° and a gain margin of 24.2 dB or more. The step-current loop, opened at XNS's drain, has 66.3° to 81.3° and a gain margin of 7.6 dB or more. Each loop crosses unity once, at 0.9 to 1.9 MHz and 2.0 to 5.2 MHz. With the amplifier loop closed, the step-current loop's return ratio is about -2.5 at low frequency, so its phase starts at -180°. Its phase margin is the angle from -180° where its gain crosses unity, and its gain margin is read where its phase passes -180° again, at 14 to 27 MHz.

The headroom row reads V_DS and V_DSsat of named devices, which exist only in the schematic, so it runs in a configuration of its own that simulates every cell from its schematic. Every bench that measures the locked circuit first confirms lock and reports no figure otherwise. Lock means that ga has settled to within 1 mV, that IB is between half and twice its nominal 21 µA, and that sa - sb is within 2 mV of 0.6 mV, the systematic offset of the locked servo at tt. That offset is 0.61 mV on the extracted core and on the schematic alike, because the schematic carries the amplifier's devices with their drawn fingers. The window's half width is five times the amplifier's random offset σ (0.40 mV over 30 samples, 95% interval 0.32 to 0.54 mV). The window is set once, in `benches/lock_window.sp`, which every locked deck includes and `benches/gmr.py` reads, so you change it there and nowhere else. IB is read from sb over a bench copy of the sense string, because no probe reaches a device inside a drawn cell. Operating points come from a transient that ramps the supply.

Each interval is the 95% chi-square interval of the variance, at 29 degrees of freedom for σ and σ/mean and at 210 (30 samples of eight diodes) for the pooled variance. The mean's own scatter is left out, because at a σ/mean of 1.6% its standard error is about 0.3% of σ/mean, against 13% for σ itself. `tools/stats.py` computes them from a run's folder, for example `python3 tools/stats.py build/signoff/cgm_bias/spec/gmr gmr_mean` after `make signoff`.

A 90-sample run of the same testbench on the extracted core (`signoff sim signoff/cgm_bias.toml gmr --corner tt --samples 90`, 2026-12-21) gives σ/mean = 1.73% (95% interval 1.51 to 2.03%) and a pooled diode variance of 0.049 %² (0.044 to 0.055 %²). All 90 samples locked and reported gmr_mean. Its first 30 samples equal those of `make signoff`, so the two runs are not independent, and the 60 added samples alone give 1.78% (1.51 to 2.17%). The upper ends of these intervals pass 2%, so the row's limit is met by the 30-sample figure that it judges, not with 95% confidence.

Every row that is not met stands in `signoff/pending` with its best figure and reason, together with the parts that are not built yet.

The datasheet (doc/datasheet.rst) has the curves, the model's error terms and the noise, each with the run that made it.

## Error and noise model

The model (model/) predicts gm·R from block runs that the model bench makes at the same corner and point, none of which holds the closed servo, the distribution or the slice network: the drain current and gm of one finger of every device geometry against its gate, drain and (for the cascodes) body voltage, one unit of each rsil and rppd, and the error amplifier alone, closed around a shifted follower over a grid of common mode, output and load. Unit counts, mirror ratios and string lengths are read from the circuit files. The model solves the lock from the constant-gm law with the amplifier's measured input difference, finds the trio drains and cascode lines from the loads, carries Ic through the output mirror into the wire and the local diode, and takes the slice's gm at its own drain voltage. It predicts gm·R and its deviation from tt over temperature and supply, the slice-to-slice and servo mismatch by 500 Monte Carlo draws over the kit's own mismatch constants and the solved circuit's sensitivities, and the slice current noise spectrum. For the noise, only the servo core is simulated with .noise, alone, for the noise on vbp and vcasp. The filters, output mirrors, wire, local diode and slice gate network carry that noise and their own to the slice current as equations, with gm, γ, R and C from runs of single devices and kit parts at the model's operating point. The model bench also runs the whole circuit at the same point, and the row model_agreement holds the two deviations within 1 percentage point at every corner and end. The row model_gmr holds the model's predicted gm·R at tt, so that a wrong sense ratio, which the model reads from the netlist, is caught (tests/faults/sense_ratio.patch).

| Figure at tt | Model | Transistors | Source of the transistor figure |
|---|---|---|---|
| gm·R | 4.013 | 4.011 | extracted core |
| Servo gm·R mismatch, σ/mean | 1.49% (95% interval 1.40 to 1.59%), 500 draws | 1.63% (95% interval 1.30 to 2.19%), 30 samples, and 1.73% (1.51 to 2.03%), 90 samples | extracted core |
| Diode current mismatch, pooled variance | 0.054 %² (95% interval 0.051 to 0.056 %²), 500 draws | 0.048 %² (95% interval 0.040 to 0.059 %²), 30 samples | extracted core |
| Slice current noise at 1 MHz | 33.7 pA/√Hz | 33.7 pA/√Hz | extracted core |
| Bias generator's share of that noise | 15.7 pA/√Hz | 15.6 pA/√Hz | extracted core |

## Behavioural view

A behavioural view of the bias generator can stand in for the servo core and the distribution in your top-level simulation. It is a Verilog-A model (va/cgm_bias.va) that OpenVAF compiles and ngspice loads as an OSDI device. The subcircuit cgm_bias_view in va/cgm_bias_view.sp has exactly the ports of cgm_bias and holds the model, the same distribution wire loads (Rparasitic of 100 Ω and cparasitic of 0.2 pF on each output) and the eight local diodes, so you can swap it in for cgm_bias in any testbench. The local diodes stay transistors, as do the slices that you connect, so gm·R still comes from a transistor diode driving a transistor slice. The model contains only continuous-time terms.

| Term | Behaviour | Fitted from |
|---|---|---|
| Delivered current of each output | I_d(T, V_DD)·s(V_DD)·c(V_DD - V_out), with I_d cubic in temperature and linear in supply | diode currents of the gm·R testbench at -40, -7, 26, 59, 92 and 125 C, both at 1.08 and 1.32 V |
| Turn-on | s = (1 + tanh((V_DD - V_on)/V_w))/2 | supply at 10% and 50% of the final slice current in the start-up testbench, at -40 and 125 C |
| Settling | first-order lag of time constant τ on an internal node | the lag that gives the view the transistors' settling time into 1% in the start-up testbench, the slower of its two runs |
| Compliance | c = tanh((V_DD - V_out)/V_sat)·(1 + λ·(V_DD - V_out)) | output 2 swept from ground to the supply at tt (benches/output.sp) |
| Supply current | I_q(T, V_DD)·s(V_DD) from vdd to vss, in the same polynomial form as I_d | supply testbench, same points as I_d |
| Noise | white current noise on each output, independent between outputs | .noise of output 1's current at 1 MHz (benches/output.sp) |

The parameter file va/cgm_bias.lib has one section for each corner of the sign-off configuration: tt, ss_1p08V_m40C, ff_1p32V_125C and ss_1p08V_m40C_rlow. Each section holds `.param` lines that the wrapper passes to the model. The polynomials are fitted from -40 to 125 C and from 1.08 to 1.32 V, and they extrapolate outside that range. No section covers the crossed corners (sf, fs, fast MOS with high rsil).

To use the view, build the model with `make view`, which writes build/va/cgm_bias.osdi, and add these lines to your deck beside the kit's corner libraries:

    .lib va/cgm_bias.lib tt
    .include circuits/local_diode.sp
    .include va/cgm_bias_view.sp
    Xbias vdd 0 vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8 cgm_bias_view

Load the model in the deck's `.control` block with `pre_osdi build/va/cgm_bias.osdi`, or list it in the `osdi` key of the configuration's `[spice]` table, as signoff/cgm_bias.toml does. Choose the section that matches the kit's MOS and rsil corner of your run.

The parameter file is delivered with the IP and is not rebuilt by CI. `make view-fit` reruns the transistor testbenches on the extracted core (gm·R and supply at 48 points, start-up and output at the four corners, about 30 minutes on two cores) and writes the file again. You must rerun it after any change to the circuit, because a stale file still reproduces the old gm·R. The largest fit residual is 0.095% on the delivered current and 0.083% on the supply current.

The view bench (benches/view.py) builds the gm·R testbench of benches/gmr.py around cgm_bias_view. The model bench runs it beside the transistor circuit at tt, 27 C, 1.2 V and at the four supply and temperature ends of every corner, and two rows hold it there: view_gmr, the view's gm·R at tt within 1% of the transistors', so that a stale parameter file fails after a change that moves gm·R everywhere, and view_agreement, its deviation from tt within 1 pp of the transistors' at every corner and end. The figures below come from ``make signoff`` on 2026-12-21, against the extracted core.

| Corner | Deviation from tt, view against transistors, at 1.08 and 1.32 V, -40 and 125 C |
|---|---|
| tt | 0.035 pp or less |
| ss_1p08V_m40C | 0.035 pp or less |
| ff_1p32V_125C | 0.035 pp or less |
| ss_1p08V_m40C_rlow | 0.037 pp or less |

At tt, 27 C, 1.2 V the view gives gm·R = 4.0120 where the transistors give 4.0112 (+0.020%). Run alone at that point, the behavioural gm·R testbench took 0.29 s of wall time against 8.05 s for the transistor one, 27 times faster. In ``make signoff``, where the runs share the cores, the ratio was 10.6 to 39.6 over the 20 points. The view testbench still simulates the eight slices and their diodes as transistors. The model bench prints both times and their ratio at every point it runs. In runs of the view in copies of the noise_bias, supply and start-up testbenches on 2026-12-21, outside CI, the view gives 10.12 nV/√Hz at vbias1 at 1 MHz at tt, 27 C, 1.2 V and a supply current of 0.527 mA, where the noise_bias and supply testbenches give 10.12 nV/√Hz and 0.527 mA on the extracted core. After a 10 µs ramp to 1.08 V its slices are within 1% from 0.55 µs before to 0.41 µs after the end of the ramp over the four corners at -40 and 125 C, where the transistors take from 0.61 µs before to 0.40 µs after. With the sense-ratio fault (tests/faults/sense_ratio.patch) and the unchanged parameter file, the view reads 4.012 at tt where the transistors read 4.751 (-15.6%), and view_gmr fails.

The view has these limits:
- The turn-on and the lag follow the rise and settling time of the start-up testbench, but not the overshoot that the transistor circuit shows during the ramp (1.14 to 1.66 times the final slice current, the most at tt, 125 C).
- The outputs are identical, so the view carries no mismatch.
- The noise is white and uncorrelated between outputs, taken at 1 MHz (4.5 to 6.1 pA/√Hz over the corners), so it holds neither the 1/f noise nor the common noise of the servo below the filters' corner frequency.
- Compliance is fitted at tt alone and applied at every corner.

## Beside a beta multiplier

A plain beta multiplier in the same kit and supply (benches/peer/), sized once for gm·R = 4.0 at tt and feeding the same local diode and slice, runs beside the servo in stretch rows that gate nothing.

| Figure | Servo | Beta multiplier |
|---|---|---|
| gm·R deviation, four corners at both supply and temperature ends | -1.99% to +1.65% | -13.08% to +3.45% |
| gm·R deviation at six temperatures | -1.99% to +1.65% | -13.08% to +3.78% |
| gm·R mismatch, σ/mean, 30 samples at tt | 1.63% (95% interval 1.30 to 2.19%) | 2.39% (95% interval 1.90 to 3.21%) |

All figures in both tables come from `make signoff` on 2026-12-21. The sampled transistor figures and their intervals come from the `signoff sim` runs named under Results, and the beta multiplier's from `signoff sim signoff/cgm_bias.toml peer --corner tt --samples 30` on the same day. The servo's figures are from the extracted core. The beta multiplier is not drawn, so its figures come from its schematic, with the local diode and slice from theirs.

## Getting started

You need ngspice 45 with the OSDI models of the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, OpenVAF for the behavioural view, Magic and Netgen with the kit's Magic set-up, KLayout, GNU make, Python 3 with numpy, scipy, pytest, matplotlib and spicelib, and `signoff`, the project's sign-off command. signoff judges every row of the specification and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

To run the bias generator at typical and print gm·R of the eight slices:

    make gmr

To run the tests that CI runs (pytest, the list of open items, the layout drawn afresh, then the whole sign-off of every configuration):

    make test

`make signoff` runs three configurations, each ending in its own verdict:

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/cgm_bias.toml | models | every row of the specification on the extracted core, the model and the peer, and the Miller capacitor and sense-ratio faults |
| signoff/servo_core.toml | analog | DRC, LVS and extraction of the three drawn cells, one testbench on each cell alone, and the start-up wiring fault |
| signoff/headroom.toml | models | the saturation margins, on the schematic |

`.ci/run` on a clean clone, with an empty HOME, took 479 s (8.0 minutes) of wall time and 3150 s of CPU time (3106 s user, 44 s sys) on an 8-core machine with nothing else running, on 2026-12-21. Most of it is the cgm_bias sign-off, with 356 s for its rows and 82 s for its three planted faults. `.ci/run` installs the Python packages and calls `make test`. Every package named above is served by the registries, so no substitute is used.

The IP has no logic, so the specification's items for logic (a self-checking bench, a reset test in Icarus and the stock OpenROAD flow) apply to nothing.

## Design-review runs

These make targets run outside CI. Their results are kept in `doc/design_review.rst` and `doc/mismatch.rst`.

| Target | What it runs |
|---|---|
| `make dr1` | ga swept open-loop from 0 to the supply at the four corners and both supply ends, counting the zero crossings of sa - sb, and a start from ga at the supply |
| `make robust` | supply steps of ±100 mV, a dip to 0.5 V, a drop to 0 V, a 1 ms ramp and a start from ga at the supply, at the four corners and both temperature ends |
| `make supply-events` | brown-outs to every level from 0.1 V up to 0.1 V below the corner's supply, held 1, 5 or 30 µs, and a 100 µs fall to 0 V, at the four corners and both temperature ends, printing the worst settling, the misses, the runs that did not lock and the largest slice error per corner and temperature |
| `make crossed` | each block's shortest testbench at the crossings of the specification's ranges (fast MOS with high rsil, sf and fs, cap corners against the loop) |
| `make mismatch` | gmr_mismatch broken down by device group, 30 samples a group on the schematic |
| `make noise` | slice current noise at 1 MHz broken down by device group, on the schematic, into doc/noise.rst |
| `make view-fit` | the behavioural view's parameter file va/cgm_bias.lib, fitted again from transistor runs of the drawn core at the four corners |
| `make picture` | the picture of the drawn core in doc/ |
| `make plots` | the datasheet's curves in doc/, from the runs that the last `make signoff` left under build/signoff/cgm_bias |

## Repository

| Folder | Contents |
|---|---|
| circuits | one subcircuit a file: replica, error_amp, startup, servo_core, distribution, local_diode, cgm_bias |
| layout | one Magic script a drawn cell, the EXTBlock step and the picture script |
| benches | ngspice decks (the brown-out and detector trip-point testbenches among them), the lock window, the gm·R, loop gain, model, mismatch and supply-events command testbenches, the slice load, the beta-multiplier peer and the crossed corners |
| model | the error and noise model: block runs, servo equations, Monte Carlo over the kit's mismatch constants, noise |
| tools | raw-file reading through spicelib, gm·R arithmetic, loop gain margins, header rewrite, lock window reading, ngspice runs, mismatch and noise grouping, sampled-figure intervals, the behavioural view's fit |
| va | the behavioural view in Verilog-A, its wrapper subcircuit and its parameter file |
| signoff | the sign-off configurations, the copy of the locked limits, the open items |
| tests | pytest; inputs that the project writes are in tests/cases, planted faults in tests/faults |
| doc | datasheet and its curves (doc/plots.py), design review table, mismatch and noise breakdowns, design failures, layout picture |
