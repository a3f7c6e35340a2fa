# fustr_hd__dom_or8_1

Function: `X = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 (evaluate: CLK=1)`; area 21.270 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/dom_or8_1_layout.png) | ![schematic](img/dom_or8_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNE4 nfet_01v8 0.42/0.15, MNE5 nfet_01v8 0.42/0.15, MNE6 nfet_01v8 0.42/0.15, MNE7 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MPK pfet_01v8_hvt 0.42/0.5

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A0 | 1.054 | CLK high, other inputs low, A0 rising (evaluate, discharges DYN) | 0.739 | CLK low, other inputs low, A0 falling (precharge) | 0.896 | evaluate: rise 1.054; precharge: rise 0.738, fall 0.739 |
| A1 | 1.055 | CLK high, other inputs low, A1 rising (evaluate, discharges DYN) | 0.728 | CLK low, other inputs low, A1 falling (precharge) | 0.891 | evaluate: rise 1.055; precharge: rise 0.727, fall 0.728 |
| A2 | 1.123 | CLK high, other inputs low, A2 rising (evaluate, discharges DYN) | 0.796 | CLK low, other inputs low, A2 falling (precharge) | 0.959 | evaluate: rise 1.123; precharge: rise 0.796, fall 0.796 |
| A3 | 1.055 | CLK high, other inputs low, A3 rising (evaluate, discharges DYN) | 0.728 | CLK low, other inputs low, A3 falling (precharge) | 0.891 | evaluate: rise 1.055; precharge: rise 0.727, fall 0.728 |
| A4 | 1.123 | CLK high, other inputs low, A4 rising (evaluate, discharges DYN) | 0.796 | CLK low, other inputs low, A4 falling (precharge) | 0.959 | evaluate: rise 1.123; precharge: rise 0.796, fall 0.796 |
| A5 | 1.055 | CLK high, other inputs low, A5 rising (evaluate, discharges DYN) | 0.728 | CLK low, other inputs low, A5 falling (precharge) | 0.891 | evaluate: rise 1.055; precharge: rise 0.727, fall 0.728 |
| A6 | 1.120 | CLK high, other inputs low, A6 rising (evaluate, discharges DYN) | 0.796 | CLK low, other inputs low, A6 falling (precharge) | 0.958 | evaluate: rise 1.120; precharge: rise 0.796, fall 0.796 |
| A7 | 1.038 | CLK high, other inputs low, A7 rising (evaluate, discharges DYN) | 0.709 | CLK low, other inputs low, A7 falling (precharge) | 0.873 | evaluate: rise 1.038; precharge: rise 0.708, fall 0.709 |
| CLK | 2.262 | data inputs high, CLK rising (evaluate, X rises) | 2.228 | data inputs high, CLK falling (precharge, X falls) | 2.245 | data inputs low: rise 1.978, fall 1.967; evaluating vector: rise 2.262, fall 2.228 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 241.3 | 126.8 | 12.3 |
| CLK -> X | fall | 256.4 | 78.3 | 29.0 |
| A0 -> X | rise | 228.4 | 126.4 | 13.3 |
| A1 -> X | rise | 228.5 | 126.5 | 13.5 |
| A2 -> X | rise | 228.7 | 126.5 | 13.3 |
| A3 -> X | rise | 228.6 | 126.5 | 13.5 |
| A4 -> X | rise | 228.7 | 126.5 | 13.3 |
| A5 -> X | rise | 228.6 | 126.5 | 13.5 |
| A6 -> X | rise | 228.7 | 126.5 | 13.3 |
| A7 -> X | rise | 224.9 | 125.8 | 13.3 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dom_or8_1 | tt | X | 241.3 | 256.4 | fall -96.3 / -657.5 | fall 128.0 / 1078.9 | rise 155.2 / 750.0 | — | 165.0 | 105.8 | 0.007 / 0.000 / 0.000 |
| dom_or8_1 | ss | X | 458.8 | 373.0 | fall -204.3 / -1418.8 | fall 286.8 / 1643.1 | rise 316.5 / 1410.4 | — | 364.7 | 134.2 | 0.014 / 0.000 / 0.000 |
| dom_or8_1 | ff | X | 169.7 | 188.4 | fall -63.6 / -383.5 | fall 87.8 / 1041.8 | rise 96.6 / 536.1 | — | 115.5 | 83.0 | 0.005 / 0.000 / 0.000 |

Leakage (nW): !CLK 0.057, CLK & !X 0.032, CLK & X 0.034

Clock cost: CLK pin 1.97 fF (footer 1.05 fF, precharge 0.45 fF); energy per active cycle: CLK driver 25.1 fJ + cell 65.4 fJ; idle cycle: driver 24.6 fJ + cell 1.6 fJ

Evaluate delay 236.1 ps, precharge delay 299.7 ps (function bench, 5 fF, kit clock driver).

