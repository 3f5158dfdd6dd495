Slice current noise
===================

Breakdown by device group
-------------------------

The table comes from ``make noise``, run on 2026-12-21, which simulates the noise_breakdown testbench on the schematic at tt (27 C, 1.2 V) and groups each device's contribution to the drain current noise of slice 1 at 1 MHz. Contributions add as powers, so the groups combine as a root sum of squares.

==================================================================  =========  ==================
Group                                                               pA/√Hz     Share of power (%)
==================================================================  =========  ==================
Step-current mirror and its compensation (PI, PIC, ND, NS, CD, RZ)  2.1        0.4
Sense copies and their cascodes (SA, SB)                            2.1        0.4
Sense strings (RA, RB)                                              1.4        0.2
Step string (RS)                                                    0.9        0.1
Amplifier input pair                                                1.5        0.2
Amplifier bias core, load and output stage                          1.5        0.2
Replica trio (MA, MC, MB)                                           0.6        below 0.1
Loads and cascode bias (PA, PB, PC, PJ, NJ, PK, RK, NK)             0.5        below 0.1
Start-up                                                            below 0.1  below 0.1
Output mirrors and wires                                            8.9        6.9
Gate filters, bypass and timer                                      1.9        0.3
Local diodes                                                        12.1       12.9
Slice gate resistor                                                 28.4       71.4
Slice device, coupling capacitor and RF source                      8.9        7.0
Other slices, supply and sense-copy resistors                       below 0.1  below 0.1
Bias generator, every group above the gate resistor                 15.6       21.6
Total in the slice current                                          33.6       100.0
==================================================================  =========  ==================
