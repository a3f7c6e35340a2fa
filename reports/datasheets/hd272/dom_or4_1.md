# fustr_hd__dom_or4_1

Function: `X = A0 | A1 | A2 | A3 (evaluate: CLK=1)`; area 16.266 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/dom_or4_1_layout.png) | ![schematic](img/dom_or4_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MPK pfet_01v8_hvt 0.42/0.5

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A0 | 1.054 | CLK high, other inputs low, A0 rising (evaluate, discharges DYN) | 0.737 | CLK low, other inputs low, A0 falling (precharge) | 0.895 | evaluate: rise 1.054; precharge: rise 0.736, fall 0.737 |
| A1 | 1.055 | CLK high, other inputs low, A1 rising (evaluate, discharges DYN) | 0.726 | CLK low, other inputs low, A1 falling (precharge) | 0.890 | evaluate: rise 1.055; precharge: rise 0.726, fall 0.726 |
| A2 | 1.120 | CLK high, other inputs low, A2 rising (evaluate, discharges DYN) | 0.795 | CLK low, other inputs low, A2 falling (precharge) | 0.957 | evaluate: rise 1.120; precharge: rise 0.794, fall 0.795 |
| A3 | 1.038 | CLK high, other inputs low, A3 rising (evaluate, discharges DYN) | 0.707 | CLK low, other inputs low, A3 falling (precharge) | 0.872 | evaluate: rise 1.038; precharge: rise 0.706, fall 0.707 |
| CLK | 2.262 | data inputs high, CLK rising (evaluate, X rises) | 2.227 | data inputs high, CLK falling (precharge, X falls) | 2.245 | data inputs low: rise 1.978, fall 1.963; evaluating vector: rise 2.262, fall 2.227 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 214.8 | 123.9 | 11.6 |
| CLK -> X | fall | 217.6 | 70.2 | 22.9 |
| A0 -> X | rise | 208.6 | 123.9 | 12.7 |
| A1 -> X | rise | 208.6 | 123.9 | 12.9 |
| A2 -> X | rise | 208.8 | 123.9 | 12.7 |
| A3 -> X | rise | 205.6 | 123.4 | 12.7 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dom_or4_1 | tt | X | 214.8 | 217.6 | fall -76.8 / -563.6 | fall 107.1 / 988.7 | rise 135.8 / 723.0 | — | 144.9 | 80.7 | 0.008 / 0.000 / 0.000 |
| dom_or4_1 | ss | X | 402.8 | 311.4 | fall -166.2 / -1320.0 | fall 246.3 / 1572.3 | rise 297.4 / 1446.4 | — | 321.8 | 119.2 | 0.015 / 0.000 / 0.000 |
| dom_or4_1 | ff | X | 153.0 | 162.3 | fall -55.0 / -298.6 | fall 73.5 / 978.9 | rise 95.8 / 563.7 | — | 105.3 | 66.3 | 0.006 / 0.000 / 0.000 |

Leakage (nW): !CLK 0.034, CLK & !X 0.019, CLK & X 0.034

Clock cost: CLK pin 1.96 fF (footer 1.04 fF, precharge 0.45 fF); energy per active cycle: CLK driver 25.1 fJ + cell 56.4 fJ; idle cycle: driver 24.6 fJ + cell 1.1 fJ

Evaluate delay 212.2 ps, precharge delay 227.7 ps (function bench, 5 fF, kit clock driver).

