# fustr_hd__dcvs_mux2_1

Function: `X = S ? A1 : A0, X_N = !X (evaluate: CLK=1)`; area 21.270 um2 (hd272 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/dcvs_mux2_1_layout.png) | ![schematic](img/dcvs_mux2_1_schematic.svg) |

Devices (schematic): MPP1 pfet_01v8 0.42/0.15, MPP0 pfet_01v8 0.42/0.15, MPK1 pfet_01v8_hvt 0.42/0.5, MPK0 pfet_01v8_hvt 0.42/0.5, MNT0 nfet_01v8 0.42/0.15, MNT1 nfet_01v8 0.42/0.15, MNT2 nfet_01v8 0.42/0.15, MNT3 nfet_01v8 0.42/0.15, MNT4 nfet_01v8 0.42/0.15, MNT5 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO1 nfet_01v8 0.42/0.15, MPO1 pfet_01v8_hvt 0.64/0.15, MNO0 nfet_01v8 0.42/0.15, MPO0 pfet_01v8_hvt 0.64/0.15

| pin | C (fF) |
|---|---|
| A0 | 0.81 |
| A0_N | 0.74 |
| A1 | 0.71 |
| A1_N | 0.79 |
| CLK | 2.59 |
| S | 0.70 |
| S_N | 0.78 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 243.4 | 109.6 | 15.9 |
| CLK -> X | fall | 238.6 | 82.9 | 27.4 |
| CLK -> X_N | rise | 278.3 | 117.0 | 20.2 |
| CLK -> X_N | fall | 280.1 | 89.5 | 30.6 |

Constraints to CLK rise (A0): hold_fall — ps, hold_rise — ps, setup_fall -19.3 ps, setup_rise -9.5 ps

Leakage (nW): !CLK 0.433, CLK & !A0 & !A1 & !S 0.242, CLK & !A0 & !A1 & S 0.242, CLK & !A0 & A1 & !S 2.248, CLK & !A0 & A1 & S 34.062, CLK & A0 & !A1 & !S 2.312, CLK & A0 & !A1 & S 33.691, CLK & A0 & A1 & !S 0.255, CLK & A0 & A1 & S 0.256

Clock cost: CLK pin 2.58 fF (footer 1.17 fF, precharge 0.92 fF); energy per active cycle: CLK driver 27.3 fJ + cell 63.6 fJ

Evaluate delay 275.0 ps, precharge delay 273.7 ps (function bench, 5 fF, kit clock driver).

