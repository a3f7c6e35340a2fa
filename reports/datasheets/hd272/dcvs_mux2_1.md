# fustr_hd__dcvs_mux2_1

Function: `X = S ? A1 : A0, X_N = !X (evaluate: CLK=1)`; area 21.270 um2 (hd272 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/dcvs_mux2_1_layout.png) | ![schematic](img/dcvs_mux2_1_schematic.svg) |

Devices (schematic): MPP1 pfet_01v8 0.42/0.15, MPP0 pfet_01v8 0.42/0.15, MPK1 pfet_01v8_hvt 0.42/0.5, MPK0 pfet_01v8_hvt 0.42/0.5, MNT0 nfet_01v8 0.42/0.15, MNT1 nfet_01v8 0.42/0.15, MNT2 nfet_01v8 0.42/0.15, MNT3 nfet_01v8 0.42/0.15, MNT4 nfet_01v8 0.42/0.15, MNT5 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO1 nfet_01v8 0.42/0.15, MPO1 pfet_01v8_hvt 0.64/0.15, MNO0 nfet_01v8 0.42/0.15, MPO0 pfet_01v8_hvt 0.64/0.15

| pin | C (fF) |
|---|---|
| A0 | 0.75 |
| A0_N | 0.70 |
| A1 | 0.68 |
| A1_N | 0.78 |
| CLK | 2.64 |
| S | 0.59 |
| S_N | 0.64 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 242.0 | 116.3 | 11.2 |
| CLK -> X | fall | 211.5 | 64.0 | 25.5 |
| CLK -> X_N | rise | 279.0 | 124.9 | 15.6 |
| CLK -> X_N | fall | 249.8 | 68.3 | 28.4 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dcvs_mux2_1 | tt | X | 242.0 | 211.5 | rise -39.1 / 619.2, fall -41.1 / 617.2 | — | — | rise -79.4 / -570.2, fall -96.9 / -584.6 | 183.3 | 101.5 | 0.004 / 0.000 / 0.000 |
| dcvs_mux2_1 | tt | X_N | 279.0 | 249.8 | rise -39.1 / 619.2, fall -41.1 / 617.2 | — | — | rise -79.4 / -570.2, fall -96.9 / -584.6 | 183.3 | 101.5 | 0.004 / 0.001 / 0.000 |
| dcvs_mux2_1 | ss | X | 611.5 | 303.8 | rise -86.6 / 483.2, fall -91.1 / 446.0 | — | — | rise -231.3 / -1500.0, fall -268.4 / -1531.8 | 499.4 | 125.4 | 0.010 / 0.000 / 0.000 |
| dcvs_mux2_1 | ss | X_N | 718.2 | 356.8 | rise -86.6 / 483.2, fall -91.1 / 446.0 | — | — | rise -231.3 / -1500.0, fall -268.4 / -1531.8 | 499.4 | 125.4 | 0.009 / 0.000 / 0.000 |
| dcvs_mux2_1 | ff | X | 160.6 | 156.7 | rise -23.1 / 840.0, fall -24.8 / 816.0 | — | — | rise -48.9 / -366.2, fall -56.6 / -367.3 | 121.0 | 78.4 | 0.002 / 0.001 / 0.000 |
| dcvs_mux2_1 | ff | X_N | 182.7 | 185.0 | rise -23.1 / 840.0, fall -24.8 / 816.0 | — | — | rise -48.9 / -366.2, fall -56.6 / -367.3 | 121.0 | 78.4 | 0.003 / 0.001 / 0.000 |

Leakage (nW): !CLK 0.049, CLK & !A0 & !A1 & !S 0.046, CLK & !A0 & !A1 & S 0.046, CLK & !A0 & A1 & !S 0.083, CLK & !A0 & A1 & S 36.271, CLK & A0 & !A1 & !S 40.951, CLK & A0 & !A1 & S 0.195, CLK & A0 & A1 & !S 0.046, CLK & A0 & A1 & S 0.046

Clock cost: CLK pin 2.62 fF (footer 1.17 fF, precharge 0.92 fF); energy per active cycle: CLK driver 26.6 fJ + cell 56.8 fJ

Evaluate delay 281.8 ps, precharge delay 233.9 ps (function bench, 5 fF, kit clock driver).

