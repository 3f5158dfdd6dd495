# meigar constant-gm bias generator

meigar is a constant-gm bias generator with eight-way bias distribution, built as a hard IP block on IHP SG13G2 for a four-element sub-6 GHz MIMO receiver. It biases the eight nMOS slices of the receiver's vector modulators so that the transconductance of every slice times an rsil reference resistor, gm·R, stays at 4.0 from -40 to 125 C and from 1.08 to 1.32 V. The receiver's conversion gain is proportional to gm times a feedback resistor, so a constant gm·R holds that gain.

A replica-transconductor servo sets gm. Three copies of the slice device (MA, MC, MB) sit at gate voltages vc + ΔV/2, vc and vc - ΔV/2. The step ΔV is made by a copy of half of MB's current (Is) flowing through a string of eight rsil units. The error amplifier drives the top of the string (ga) until the currents of MA and MB stand in the ratio r = 9, which it senses as two equal voltages on ground-referred rsil resistors. The secant transconductance is then fixed by ratios alone,

    gm_replica = (r - 1) · Ns / R_step,    Ns = IB/Is = 2,

and the centre device MC carries the slice's current density. Low-voltage cascode mirrors copy MC's current to a diode beside each slice, whose gate voltage biases the slice. MC's load PC and the cascode bias sit in the replica block, so the distribution block holds only the eight cascoded outputs.

The start-up circuit acts on the sense node sb rather than on ga. It lifts sb while IB is near zero and pulls it down above about three times nominal IB, so the amplifier itself moves ga and the two never drive ga against each other. The upper threshold sits at three rather than two times nominal because IB reaches 1.5 times nominal in normal operation at slow MOS with low rsil.

```
 vdd ──┬──────────┬──────────┬────────────────────────────┐
       PA (18u)   PC (8u)    PB (2u)   cascoded pMOS loads  │ vbp, vcasp
       │ IA       │ Ic       │ IB                           ├──► 8 cascoded outputs ──wire──► local diode k ──► vbias_k
       MA         MC         MB        replica trio, 4 x 2/0.6 each
  ga ──┘    vc ───┘   gb ────┘
  ga ─4R─ vc ─4R─ gb ──► Is = IB/2, sunk by an nMOS mirror
  ▲
  error amplifier ◄── sa = IA/18 · 7R,  sb = IB/2 · 7R
  ▲
  start-up: lifts sb while IB is near zero, pulls sb down above about 3x nominal IB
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
| Delivered current | 81 µA a diode at tt, 27 C, 1.2 V; the slice carries twice that |
| Reference resistor R | rsil, w = 1 µm, l = 376 µm (about 2.6 kΩ at tt) |
| Distribution wire | up to 1 mm, modelled by the kit's Rparasitic (100 Ω) and cparasitic (0.2 pF) |

## Results

The figures below come from `signoff run signoff/cgm_bias.toml` on the schematic (no layout is drawn yet), run on 2026-12-20. Every corner row also runs at a fourth corner, ss_1p08V_m40C_rlow (slow MOS with low rsil), which the project adds to the three locked ones.

| Row | Limit | At tt, 27 C, 1.2 V | Worst over corners | Status |
|---|---|---|---|---|
| gm·R of every slice | 3.8 to 4.2 at tt, 3.6 to 4.4 at corners | 4.004 | 3.935 (ss_1p08V_m40C) | met |
| gm·R deviation from tt | ±4% | -0.84% to +0.51% at the supply and temperature ends | -1.99% (ss_1p08V_m40C_rlow, -40 C, 1.32 V) | met |
| Servo gm·R mismatch, σ/mean | at most 2% (3σ 6%) | 2.11%, 30 samples | | missed, open |
| Diode current mismatch, pooled variance | at most 1.0 %² | 0.033 %², 30 samples | | met |
| Loop phase margin, eight slices loaded | at least 55° | 63.9° to 68.6° at the ends | 62.3° (ff, 125 C, 1.32 V) | met |
| Start-up after a 10 µs ramp to 1.08 V | at most 5 µs | 0 µs (settled before the ramp ends) | 0.44 µs (ss_1p08V_m40C_rlow, 125 C) | met |
| Supply current less delivered current | at most 0.6 mA | 0.392 mA | | met |
| Model against transistors | at most 1 pp | | | not built, open |
| Slice current noise at 1 MHz (stretch) | at most 20 pA/√Hz | 118 pA/√Hz | 142 pA/√Hz | missed |
| Supply rejection at 10 kHz (stretch) | at least 34 dB | 38.2 dB | 18.3 dB (ss_1p08V_m40C_rlow) | missed at the slow corners |

The project adds rows of its own. The sense level at ss_1p08V_m40C is 0.164 V (at most 0.3 V), and the highest sense level at any corner and end is 0.305 V (at most 0.35 V, the amplifier's checked input range). The least V_DS - V_DSsat over the servo, mirror and amplifier devices is 97 mV at tt, -40 C and 1.0 mV at tt, 125 C, 1.32 V, but negative at 125 C on ff and on ss_1p08V_m40C_rlow, worst -58 mV at ff, 125 C, 1.32 V (open). The error amplifier has 64.0 to 66.7 dB of open-loop gain and a random offset of 0.47 mV σ. A closed-loop step at ga settles with no growth.

Every bench that measures the locked circuit first confirms lock, with sa - sb within 2 mV and IB between half and twice its nominal 21 µA, and reports no figure otherwise. Operating points come from a transient that ramps the supply.

Every row that is not met stands in `signoff/pending` with its best figure and reason, together with the parts that are not built yet.

## Getting started

You need ngspice 45 with the OSDI models of the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, GNU make, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off command. signoff judges every row of the specification and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

To run the bias generator at typical and print gm·R of the eight slices:

    make gmr

To run the tests that CI runs (pytest, then the whole sign-off, then the list of open items):

    make test

A whole sign-off run takes about a minute on 8 cores. `.ci/run` installs the Python packages and calls `make test`. Every package named above is served by the registries, so no substitute is used.

The IP has no logic, so the specification's items for logic (a self-checking bench, a reset test in Icarus and the stock OpenROAD flow) apply to nothing.

## Design-review runs

`make dr1` sweeps ga open-loop from 0 to the supply at each locked corner, at ss_1p08V_m40C_rlow and at both supply ends, and counts the zero crossings of sa - sb. It also starts the servo with ga at the supply and checks that it recovers into lock. The results are kept in `doc/design_review.rst`.

## Repository

| Folder | Contents |
|---|---|
| circuits | one subcircuit a file: replica, error_amp, startup, servo_core, distribution, local_diode, cgm_bias |
| benches | ngspice decks, the gm·R command testbench and the slice load |
| tools | raw-file reader, gm·R arithmetic, typical-header rewrite |
| signoff | the sign-off configuration, the copy of the locked limits, the open items |
| tests | pytest; inputs that the project writes are in tests/cases |
| doc | design review table and design failures |
