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
