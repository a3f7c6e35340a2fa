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

Constraints to CLK rise (A0): hold_fall -117.6 ps, hold_rise -104.1 ps, setup_fall -29.5 ps, setup_rise -25.3 ps

Leakage (nW): !CLK 0.049, CLK & !A0 & !A1 & !S 0.046, CLK & !A0 & !A1 & S 0.046, CLK & !A0 & A1 & !S 0.083, CLK & !A0 & A1 & S 36.271, CLK & A0 & !A1 & !S 40.951, CLK & A0 & !A1 & S 0.195, CLK & A0 & A1 & !S 0.046, CLK & A0 & A1 & S 0.046

Clock cost: CLK pin 2.62 fF (footer 1.17 fF, precharge 0.92 fF); energy per active cycle: CLK driver 26.6 fJ + cell 56.8 fJ

Evaluate delay 281.8 ps, precharge delay 233.9 ps (function bench, 5 fF, kit clock driver).

