# fustr_hs__dom_or4_1

Function: `X = A0 | A1 | A2 | A3 (evaluate: CLK=1)`; area 14.232 um2 (hd238 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/dom_or4_1_layout.png) | ![schematic](img/dom_or4_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MPK pfet_01v8_hvt 0.42/0.5

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A0 | 0.994 | CLK high, other inputs low, A0 rising (evaluate, discharges DYN) | 0.672 | CLK low, other inputs low, A0 falling (precharge) | 0.833 | evaluate: rise 0.994; precharge: rise 0.672, fall 0.672 |
| A1 | 0.968 | CLK high, other inputs low, A1 rising (evaluate, discharges DYN) | 0.635 | CLK low, other inputs low, A1 falling (precharge) | 0.801 | evaluate: rise 0.968; precharge: rise 0.634, fall 0.635 |
| A2 | 1.010 | CLK high, other inputs low, A2 rising (evaluate, discharges DYN) | 0.677 | CLK low, other inputs low, A2 falling (precharge) | 0.844 | evaluate: rise 1.010; precharge: rise 0.677, fall 0.677 |
| A3 | 0.955 | CLK high, other inputs low, A3 rising (evaluate, discharges DYN) | 0.626 | CLK low, other inputs low, A3 falling (precharge) | 0.791 | evaluate: rise 0.955; precharge: rise 0.625, fall 0.626 |
| CLK | 2.239 | data inputs high, CLK rising (evaluate, X rises) | 2.204 | data inputs high, CLK falling (precharge, X falls) | 2.222 | data inputs low: rise 1.964, fall 1.949; evaluating vector: rise 2.239, fall 2.204 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 219.7 | 127.7 | 12.3 |
| CLK -> X | fall | 221.7 | 73.2 | 23.2 |
| A0 -> X | rise | 213.4 | 127.7 | 13.4 |
| A1 -> X | rise | 213.4 | 127.7 | 13.6 |
| A2 -> X | rise | 213.5 | 127.7 | 13.4 |
| A3 -> X | rise | 210.2 | 127.1 | 13.5 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dom_or4_1 | tt | X | 219.7 | 221.7 | fall -77.9 / -563.9 | fall 109.2 / 992.0 | rise 139.1 / 721.8 | — | 148.4 | 82.0 | 0.008 / 0.000 / 0.000 |
| dom_or4_1 | ss | X | 412.3 | 316.5 | fall -168.9 / -1328.8 | fall 252.8 / 1579.2 | rise 305.3 / 1453.9 | — | 330.9 | 121.5 | 0.016 / 0.000 / 0.000 |
| dom_or4_1 | ff | X | 157.0 | 165.9 | fall -56.1 / -298.0 | fall 74.7 / 962.6 | rise 98.5 / 568.6 | — | 109.7 | 67.3 | 0.007 / 0.000 / 0.000 |

Leakage (nW): !CLK 0.034, CLK & !X 0.019, CLK & X 0.034

Clock cost: CLK pin 1.95 fF (footer 1.04 fF, precharge 0.45 fF); energy per active cycle: CLK driver 25.0 fJ + cell 57.5 fJ; idle cycle: driver 24.6 fJ + cell 1.3 fJ

Evaluate delay 217.1 ps, precharge delay 232.0 ps (function bench, 5 fF, kit clock driver).

