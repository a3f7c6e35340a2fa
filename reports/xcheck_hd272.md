# Independent check of the hd272 Liberty files (fustr.xcheck)

Run: `python3 -m fustr.xcheck --row hd272 --cached-only --report --json build/xcheck/hd272.json` on commit fbe1038 (uncommitted changes, if any, not named), host `vm`, 2026-12-18 05:02 UTC; 8 dask workers, 371 decks of 14593 cell copies planned, ngspice CPU of the decks this invocation ran 0.0 s (decks with a result stored by an earlier identical run are read, not run), wall 7.4 s.

Liberty files: fustr_hd__ff_n40C_1v95.lib, fustr_hd__ss_100C_1v60.lib, fustr_hd__tt_025C_1v80.lib. Cells: every cell of each file. Method, tolerances and what is not checked: fustr/xcheck/README.md.

Verdict: 3478 of 3968 checks pass, **490 fail**.

**Not run** in this invocation (its decks had no stored result; not judged, not counted in the verdict):

- fustr_hd__ff_n40C_1v95: dcvs_mux2_1, dom_or16_1, domkc_or16_1
- fustr_hd__ss_100C_1v60: dcvs_mux2_1, dom_or16_1, domkc_or16_1

## Largest deviation per corner and entry type

Deviation = (Liberty - simulated worst) / simulated worst; negative: the Liberty is optimistic (delay, capacitance, power, leakage lower than the worst simulated). Constraints and pulse widths have no deviation: they pass or fail at value +- d.

| corner | entry type | checks | fail | largest deviation | where |
|---|---|---:|---:|---:|---|
| fustr_hd__ff_n40C_1v95 | bias | 1 | 1 | - | - |
| fustr_hd__ff_n40C_1v95 | capacitance | 44 | 22 | -26.6 % | dom_or4_1 A3 between worst rise and worst fall |
| fustr_hd__ff_n40C_1v95 | cell_fall | 39 | 9 | -22.2 % | dom_or8_1 X<-CLK [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__ff_n40C_1v95 | cell_rise | 99 | 2 | -20.0 % | dcvs_and2_1 X_N<-CLK [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__ff_n40C_1v95 | fall_capacitance | 44 | 22 | -23.1 % | dom_or4_1 A3 worst over phases |
| fustr_hd__ff_n40C_1v95 | fall_power | 48 | 6 | -19.2 % | dom_or8_1 X<-CLK [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__ff_n40C_1v95 | fall_transition | 39 | 2 | -15.1 % | inv_4 Y<-A [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__ff_n40C_1v95 | hold_falling fall_constraint | 42 | 0 | - | - |
| fustr_hd__ff_n40C_1v95 | hold_falling rise_constraint | 42 | 0 | - | - |
| fustr_hd__ff_n40C_1v95 | hold_rising fall_constraint | 60 | 0 | - | - |
| fustr_hd__ff_n40C_1v95 | leakage_power | 43 | 16 | +85370.5 % | dcvs_xor3_1 - 1 state(s) |
| fustr_hd__ff_n40C_1v95 | min_pulse_width fall_constraint (low) | 18 | 1 | - | - |
| fustr_hd__ff_n40C_1v95 | min_pulse_width rise_constraint (high) | 18 | 0 | - | - |
| fustr_hd__ff_n40C_1v95 | rise_capacitance | 44 | 27 | -38.7 % | dom_or4_1 A3 worst over phases |
| fustr_hd__ff_n40C_1v95 | rise_power | 108 | 4 | -17.6 % | dcvs_xor2_1 X<-CLK [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__ff_n40C_1v95 | rise_transition | 99 | 0 | -7.5 % | dcvs_and2_1 X_N<-CLK [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__ff_n40C_1v95 | setup_falling rise_constraint | 60 | 0 | - | - |
| fustr_hd__ff_n40C_1v95 | setup_rising fall_constraint | 102 | 4 | - | - |
| fustr_hd__ff_n40C_1v95 | setup_rising rise_constraint | 42 | 4 | - | - |
| fustr_hd__ff_n40C_1v95 | timing_sense | 24 | 0 | - | - |
| fustr_hd__ss_100C_1v60 | bias | 1 | 1 | - | - |
| fustr_hd__ss_100C_1v60 | capacitance | 44 | 22 | -23.5 % | dom_or4_1 A3 between worst rise and worst fall |
| fustr_hd__ss_100C_1v60 | cell_fall | 39 | 10 | -18.9 % | dom_or8_1 X<-CLK [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__ss_100C_1v60 | cell_rise | 99 | 5 | -38.2 % | dcvs_and2_1 X_N<-CLK [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__ss_100C_1v60 | fall_capacitance | 44 | 22 | -20.5 % | dom_or4_1 A3 worst over phases |
| fustr_hd__ss_100C_1v60 | fall_power | 48 | 12 | -23.9 % | dcvs_xor2_1 X<-CLK [4,4] slew 1.5 ns, load 0.06 pF |
| fustr_hd__ss_100C_1v60 | fall_transition | 39 | 2 | -3.3 % | inv_4 Y<-A [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__ss_100C_1v60 | hold_falling fall_constraint | 42 | 0 | - | - |
| fustr_hd__ss_100C_1v60 | hold_falling rise_constraint | 42 | 0 | - | - |
| fustr_hd__ss_100C_1v60 | hold_rising fall_constraint | 60 | 0 | - | - |
| fustr_hd__ss_100C_1v60 | leakage_power | 43 | 6 | -265.7 % | dom_or8_1 - 1 state(s) |
| fustr_hd__ss_100C_1v60 | min_pulse_width fall_constraint (low) | 18 | 4 | - | - |
| fustr_hd__ss_100C_1v60 | min_pulse_width rise_constraint (high) | 18 | 1 | - | - |
| fustr_hd__ss_100C_1v60 | rise_capacitance | 44 | 24 | -34.8 % | dom_or4_1 A3 worst over phases |
| fustr_hd__ss_100C_1v60 | rise_power | 108 | 4 | -16.4 % | dcvs_and2_1 X_N<-CLK [2,2] slew 0.25 ns, load 0.01 pF |
| fustr_hd__ss_100C_1v60 | rise_transition | 99 | 5 | -21.0 % | dcvs_and2_1 X_N<-CLK [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__ss_100C_1v60 | setup_falling rise_constraint | 60 | 0 | - | - |
| fustr_hd__ss_100C_1v60 | setup_rising fall_constraint | 102 | 6 | - | - |
| fustr_hd__ss_100C_1v60 | setup_rising rise_constraint | 42 | 6 | - | - |
| fustr_hd__ss_100C_1v60 | timing_sense | 24 | 0 | - | - |
| fustr_hd__tt_025C_1v80 | bias | 1 | 1 | - | - |
| fustr_hd__tt_025C_1v80 | capacitance | 85 | 55 | -25.3 % | dom_or4_1 A3 between worst rise and worst fall |
| fustr_hd__tt_025C_1v80 | cell_fall | 51 | 17 | -29.4 % | dom_or16_1 X<-CLK [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__tt_025C_1v80 | cell_rise | 207 | 4 | -22.9 % | dcvs_and2_1 X_N<-CLK [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__tt_025C_1v80 | fall_capacitance | 85 | 55 | -22.1 % | dom_or4_1 A3 worst over phases |
| fustr_hd__tt_025C_1v80 | fall_power | 66 | 12 | -25.2 % | dom_or16_1 X<-CLK [2,2] slew 0.25 ns, load 0.01 pF |
| fustr_hd__tt_025C_1v80 | fall_transition | 51 | 2 | -10.8 % | domkc_or16_1 X<-CLK [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__tt_025C_1v80 | hold_falling fall_constraint | 60 | 0 | - | - |
| fustr_hd__tt_025C_1v80 | hold_falling rise_constraint | 60 | 0 | - | - |
| fustr_hd__tt_025C_1v80 | hold_rising fall_constraint | 156 | 0 | - | - |
| fustr_hd__tt_025C_1v80 | leakage_power | 58 | 24 | +54460.9 % | dcvs_xor3_1 - 1 state(s) |
| fustr_hd__tt_025C_1v80 | min_pulse_width fall_constraint (low) | 27 | 4 | - | - |
| fustr_hd__tt_025C_1v80 | min_pulse_width rise_constraint (high) | 27 | 0 | - | - |
| fustr_hd__tt_025C_1v80 | rise_capacitance | 85 | 58 | -37.3 % | dom_or4_1 A3 worst over phases |
| fustr_hd__tt_025C_1v80 | rise_power | 222 | 4 | -16.6 % | dcvs_xor2_1 X<-CLK [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__tt_025C_1v80 | rise_transition | 207 | 2 | -8.4 % | dcvs_and2_1 X_N<-CLK [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__tt_025C_1v80 | setup_falling rise_constraint | 156 | 0 | - | - |
| fustr_hd__tt_025C_1v80 | setup_rising fall_constraint | 216 | 1 | - | - |
| fustr_hd__tt_025C_1v80 | setup_rising rise_constraint | 60 | 1 | - | - |
| fustr_hd__tt_025C_1v80 | timing_sense | 56 | 0 | - | - |

## Failures (490)

- fustr_hd__tt_025C_1v80 domkb_or8_1 pin - bias pin at -: pin(s) VBK: the Liberty does not state the bias voltage its tables were taken at, so no entry of the cell can be re-simulated
- fustr_hd__ss_100C_1v60 domkb_or8_1 pin - bias pin at -: pin(s) VBK: the Liberty does not state the bias voltage its tables were taken at, so no entry of the cell can be re-simulated
- fustr_hd__ff_n40C_1v95 domkb_or8_1 pin - bias pin at -: pin(s) VBK: the Liberty does not state the bias voltage its tables were taken at, so no entry of the cell can be re-simulated
- fustr_hd__tt_025C_1v80 dom_or4_1 pin X related CLK cell_fall (falling_edge) at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.15604 ns, simulated worst 0.17835 ns (vector A0=1 A1=1 A2=1 A3=1), best 0.15593 (vector A0=0 A1=0 A2=0 A3=1): -12.5 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dom_or4_1 pin X related CLK cell_fall (falling_edge) at [2,2] slew 0.25 ns, load 0.01 pF: Liberty 0.3126 ns, simulated worst 0.33515 ns (vector A0=1 A1=1 A2=1 A3=1), best 0.31266 (vector A0=0 A1=0 A2=0 A3=1): -6.7 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dom_or4_1 pin A0 rise_capacitance at worst over phases: Liberty 0.683 fF, simulated worst 1.06 fF (evaluate, others low), least 0.6871 fF (precharge, others A1=0 A2=0 A3=0): -35.6 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or4_1 pin A0 fall_capacitance at worst over phases: Liberty 0.745 fF, simulated worst 0.9482 fF (evaluate, others high), least 0.7369 fF (precharge, others A1=1 A2=1 A3=1): -21.4 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or4_1 pin A0 capacitance at between worst rise and worst fall: Liberty 0.714 fF, simulated worst rise 1.06 fF / fall 0.9482 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dom_or4_1 pin A1 rise_capacitance at worst over phases: Liberty 0.674 fF, simulated worst 1.061 fF (evaluate, others low), least 0.6782 fF (precharge, others A0=0 A2=0 A3=0): -36.5 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or4_1 pin A1 fall_capacitance at worst over phases: Liberty 0.734 fF, simulated worst 0.9369 fF (evaluate, others high), least 0.7261 fF (precharge, others A0=1 A2=1 A3=1): -21.7 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or4_1 pin A1 capacitance at between worst rise and worst fall: Liberty 0.704 fF, simulated worst rise 1.061 fF / fall 0.9369 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dom_or4_1 pin A2 rise_capacitance at worst over phases: Liberty 0.743 fF, simulated worst 1.127 fF (evaluate, others low), least 0.7474 fF (precharge, others A0=0 A1=0 A3=0): -34.1 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or4_1 pin A2 fall_capacitance at worst over phases: Liberty 0.803 fF, simulated worst 1.006 fF (evaluate, others high), least 0.7947 fF (precharge, others A0=1 A1=1 A3=1): -20.2 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or4_1 pin A2 capacitance at between worst rise and worst fall: Liberty 0.773 fF, simulated worst rise 1.127 fF / fall 1.006 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dom_or4_1 pin A3 rise_capacitance at worst over phases: Liberty 0.655 fF, simulated worst 1.044 fF (evaluate, others low), least 0.6589 fF (precharge, others A0=0 A1=0 A2=0): -37.3 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or4_1 pin A3 fall_capacitance at worst over phases: Liberty 0.715 fF, simulated worst 0.9175 fF (evaluate, others high), least 0.7068 fF (precharge, others A0=1 A1=1 A2=1): -22.1 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or4_1 pin A3 capacitance at between worst rise and worst fall: Liberty 0.685 fF, simulated worst rise 1.044 fF / fall 0.9175 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dom_or4_1 pin CLK rise_capacitance at worst over phases: Liberty 1.979 fF, simulated worst 2.282 fF (vector A0=0 A1=1 A2=0 A3=0), least 1.992 fF (vector A0=0 A1=0 A2=0 A3=0): -13.3 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or4_1 pin CLK fall_capacitance at worst over phases: Liberty 1.963 fF, simulated worst 2.23 fF (vector A0=1 A1=1 A2=1 A3=1), least 1.963 fF (vector A0=0 A1=0 A2=0 A3=0): -12.0 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or4_1 pin CLK capacitance at between worst rise and worst fall: Liberty 1.971 fF, simulated worst rise 2.282 fF / fall 2.23 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dom_or4_1 pin - leakage_power when !CLK at 16 state(s): Liberty 0.018923 nW, simulated worst 0.033739 nW (A0=1 A1=1 A2=1 A3=1 CLK=0), least 0.018923 nW (A0=0 A1=0 A2=0 A3=0 CLK=0): -43.9 % > tolerance 10 % + 0.001 nW
- fustr_hd__tt_025C_1v80 dom_or8_1 pin X related CLK cell_fall (falling_edge) at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.19246 ns, simulated worst 0.24381 ns (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.19233 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=1): -21.1 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dom_or8_1 pin X related CLK cell_fall (falling_edge) at [2,2] slew 0.25 ns, load 0.01 pF: Liberty 0.35437 ns, simulated worst 0.40627 ns (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.35444 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=1): -12.8 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dom_or8_1 pin X related CLK cell_fall (falling_edge) at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 1.0238 ns, simulated worst 1.1184 ns (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 1.0238 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=1): -8.5 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dom_or8_1 pin X related CLK fall_power at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.029266 pJ, simulated worst 0.035745 pJ (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.029164 (vector A0=1 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -18.1 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dom_or8_1 pin X related CLK fall_power at [2,2] slew 0.25 ns, load 0.01 pF: Liberty 0.029042 pJ, simulated worst 0.035457 pJ (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.028956 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=1): -18.1 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dom_or8_1 pin X related CLK fall_power at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 0.031307 pJ, simulated worst 0.037601 pJ (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.031246 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=1): -16.7 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A0 rise_capacitance at worst over phases: Liberty 0.686 fF, simulated worst 1.06 fF (evaluate, others low), least 0.6893 fF (precharge, others A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -35.3 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A0 fall_capacitance at worst over phases: Liberty 0.749 fF, simulated worst 0.9481 fF (evaluate, others high), least 0.7388 fF (precharge, others A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1): -21.0 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A0 capacitance at between worst rise and worst fall: Liberty 0.717 fF, simulated worst rise 1.06 fF / fall 0.9481 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A1 rise_capacitance at worst over phases: Liberty 0.677 fF, simulated worst 1.061 fF (evaluate, others low), least 0.6803 fF (precharge, others A0=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -36.2 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A1 fall_capacitance at worst over phases: Liberty 0.738 fF, simulated worst 0.9368 fF (evaluate, others high), least 0.7278 fF (precharge, others A0=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1): -21.2 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A1 capacitance at between worst rise and worst fall: Liberty 0.707 fF, simulated worst rise 1.061 fF / fall 0.9368 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A2 rise_capacitance at worst over phases: Liberty 0.745 fF, simulated worst 1.129 fF (evaluate, others low), least 0.7491 fF (precharge, others A0=0 A1=0 A3=0 A4=0 A5=0 A6=0 A7=0): -34.0 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A2 fall_capacitance at worst over phases: Liberty 0.806 fF, simulated worst 1.006 fF (evaluate, others high), least 0.7961 fF (precharge, others A0=1 A1=1 A3=1 A4=1 A5=1 A6=1 A7=1): -19.8 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A2 capacitance at between worst rise and worst fall: Liberty 0.775 fF, simulated worst rise 1.129 fF / fall 1.006 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A3 rise_capacitance at worst over phases: Liberty 0.677 fF, simulated worst 1.061 fF (evaluate, others low), least 0.6804 fF (precharge, others A0=0 A1=0 A2=0 A4=0 A5=0 A6=0 A7=0): -36.2 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A3 fall_capacitance at worst over phases: Liberty 0.738 fF, simulated worst 0.9368 fF (evaluate, others high), least 0.7279 fF (precharge, others A0=1 A1=1 A2=1 A4=1 A5=1 A6=1 A7=1): -21.2 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A3 capacitance at between worst rise and worst fall: Liberty 0.707 fF, simulated worst rise 1.061 fF / fall 0.9368 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A4 rise_capacitance at worst over phases: Liberty 0.745 fF, simulated worst 1.129 fF (evaluate, others low), least 0.7492 fF (precharge, others A0=0 A1=0 A2=0 A3=0 A5=0 A6=0 A7=0): -34.0 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A4 fall_capacitance at worst over phases: Liberty 0.806 fF, simulated worst 1.006 fF (evaluate, others high), least 0.7962 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A5=1 A6=1 A7=1): -19.9 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A4 capacitance at between worst rise and worst fall: Liberty 0.776 fF, simulated worst rise 1.129 fF / fall 1.006 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A5 rise_capacitance at worst over phases: Liberty 0.677 fF, simulated worst 1.061 fF (evaluate, others low), least 0.6805 fF (precharge, others A0=0 A1=0 A2=0 A3=0 A4=0 A6=0 A7=0): -36.2 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A5 fall_capacitance at worst over phases: Liberty 0.738 fF, simulated worst 0.937 fF (evaluate, others high), least 0.728 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A4=1 A6=1 A7=1): -21.2 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A5 capacitance at between worst rise and worst fall: Liberty 0.707 fF, simulated worst rise 1.061 fF / fall 0.937 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A6 rise_capacitance at worst over phases: Liberty 0.746 fF, simulated worst 1.127 fF (evaluate, others low), least 0.7497 fF (precharge, others A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A7=0): -33.8 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A6 fall_capacitance at worst over phases: Liberty 0.806 fF, simulated worst 1.006 fF (evaluate, others high), least 0.7966 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A7=1): -19.9 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A6 capacitance at between worst rise and worst fall: Liberty 0.776 fF, simulated worst rise 1.127 fF / fall 1.006 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A7 rise_capacitance at worst over phases: Liberty 0.658 fF, simulated worst 1.044 fF (evaluate, others low), least 0.6611 fF (precharge, others A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0): -37.0 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A7 fall_capacitance at worst over phases: Liberty 0.718 fF, simulated worst 0.9176 fF (evaluate, others high), least 0.7088 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1): -21.8 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A7 capacitance at between worst rise and worst fall: Liberty 0.688 fF, simulated worst rise 1.044 fF / fall 0.9176 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dom_or8_1 pin CLK rise_capacitance at worst over phases: Liberty 1.979 fF, simulated worst 2.276 fF (vector A0=1 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0), least 1.993 fF (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -13.0 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin CLK fall_capacitance at worst over phases: Liberty 1.967 fF, simulated worst 2.245 fF (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=0), least 1.967 fF (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -12.4 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin CLK capacitance at between worst rise and worst fall: Liberty 1.973 fF, simulated worst rise 2.276 fF / fall 2.245 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dom_or8_1 pin - leakage_power when !CLK at 18 state(s): Liberty 0.032007 nW, simulated worst 0.056716 nW (A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1 CLK=0), least 0.032006 nW (A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0 CLK=0): -43.6 % > tolerance 10 % + 0.001 nW
- fustr_hd__tt_025C_1v80 dom_or16_1 pin X related CLK cell_fall (falling_edge) at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.26175 ns, simulated worst 0.37085 ns (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1 A8=1 A9=1 A10=1 A11=1 A12=1 A13=1 A14=1 A15=1), best 0.26162 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0 A8=0 A9=0 A10=0 A11=0 A12=0 A13=0 A14=0 A15=1): -29.4 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dom_or16_1 pin X related CLK cell_fall (falling_edge) at [2,2] slew 0.25 ns, load 0.01 pF: Liberty 0.43437 ns, simulated worst 0.54588 ns (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1 A8=1 A9=1 A10=1 A11=1 A12=1 A13=1 A14=1 A15=1), best 0.43439 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0 A8=0 A9=0 A10=0 A11=0 A12=0 A13=0 A14=0 A15=1): -20.4 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dom_or16_1 pin X related CLK cell_fall (falling_edge) at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 1.1755 ns, simulated worst 1.3356 ns (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1 A8=1 A9=1 A10=1 A11=1 A12=1 A13=1 A14=1 A15=1), best 1.1756 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0 A8=0 A9=0 A10=0 A11=0 A12=0 A13=0 A14=0 A15=1): -12.0 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dom_or16_1 pin X related CLK fall_transition (falling_edge) at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.06012 ns, simulated worst 0.06646 ns (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1 A8=1 A9=1 A10=1 A11=1 A12=1 A13=1 A14=1 A15=1), best 0.06027 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0 A8=0 A9=0 A10=0 A11=0 A12=0 A13=0 A14=0 A15=1): -9.5 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dom_or16_1 pin X related CLK fall_power at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.041448 pJ, simulated worst 0.055403 pJ (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1 A8=1 A9=1 A10=1 A11=1 A12=1 A13=1 A14=1 A15=1), best 0.041279 (vector A0=1 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0 A8=0 A9=0 A10=0 A11=0 A12=0 A13=0 A14=0 A15=0): -25.2 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dom_or16_1 pin X related CLK fall_power at [2,2] slew 0.25 ns, load 0.01 pF: Liberty 0.041146 pJ, simulated worst 0.055007 pJ (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1 A8=1 A9=1 A10=1 A11=1 A12=1 A13=1 A14=1 A15=1), best 0.040996 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0 A8=0 A9=0 A10=0 A11=0 A12=0 A13=0 A14=0 A15=1): -25.2 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dom_or16_1 pin X related CLK fall_power at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 0.043081 pJ, simulated worst 0.056768 pJ (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1 A8=1 A9=1 A10=1 A11=1 A12=1 A13=1 A14=1 A15=1), best 0.042972 (vector A0=1 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0 A8=0 A9=0 A10=0 A11=0 A12=0 A13=0 A14=0 A15=0): -24.1 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dom_or16_1 pin A0 rise_capacitance at worst over phases: Liberty 0.689 fF, simulated worst 1.06 fF (evaluate, others low), least 0.6918 fF (precharge, others A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0 A8=0 A9=0 A10=0 A11=0 A12=0 A13=0 A14=0 A15=0): -35.0 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or16_1 pin A0 fall_capacitance at worst over phases: Liberty 0.752 fF, simulated worst 0.9481 fF (evaluate, others high), least 0.7456 fF (precharge, others A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1 A8=1 A9=1 A10=1 A11=1 A12=1 A13=1 A14=1 A15=1): -20.7 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or16_1 pin A0 capacitance at between worst rise and worst fall: Liberty 0.721 fF, simulated worst rise 1.06 fF / fall 0.9481 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dom_or16_1 pin A1 rise_capacitance at worst over phases: Liberty 0.68 fF, simulated worst 1.061 fF (evaluate, others low), least 0.6826 fF (precharge, others A0=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0 A8=0 A9=0 A10=0 A11=0 A12=0 A13=0 A14=0 A15=0): -35.9 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or16_1 pin A1 fall_capacitance at worst over phases: Liberty 0.741 fF, simulated worst 0.9367 fF (evaluate, others high), least 0.7343 fF (precharge, others A0=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1 A8=1 A9=1 A10=1 A11=1 A12=1 A13=1 A14=1 A15=1): -20.9 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or16_1 pin A1 capacitance at between worst rise and worst fall: Liberty 0.711 fF, simulated worst rise 1.061 fF / fall 0.9367 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dom_or16_1 pin A2 rise_capacitance at worst over phases: Liberty 0.749 fF, simulated worst 1.129 fF (evaluate, others low), least 0.7515 fF (precharge, others A0=0 A1=0 A3=0 A4=0 A5=0 A6=0 A7=0 A8=0 A9=0 A10=0 A11=0 A12=0 A13=0 A14=0 A15=0): -33.7 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or16_1 pin A2 fall_capacitance at worst over phases: Liberty 0.809 fF, simulated worst 1.006 fF (evaluate, others high), least 0.8032 fF (precharge, others A0=1 A1=1 A3=1 A4=1 A5=1 A6=1 A7=1 A8=1 A9=1 A10=1 A11=1 A12=1 A13=1 A14=1 A15=1): -19.5 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or16_1 pin A2 capacitance at between worst rise and worst fall: Liberty 0.779 fF, simulated worst rise 1.129 fF / fall 1.006 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dom_or16_1 pin A3 rise_capacitance at worst over phases: Liberty 0.68 fF, simulated worst 1.061 fF (evaluate, others low), least 0.6827 fF (precharge, others A0=0 A1=0 A2=0 A4=0 A5=0 A6=0 A7=0 A8=0 A9=0 A10=0 A11=0 A12=0 A13=0 A14=0 A15=0): -35.9 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or16_1 pin A3 fall_capacitance at worst over phases: Liberty 0.741 fF, simulated worst 0.9367 fF (evaluate, others high), least 0.7344 fF (precharge, others A0=1 A1=1 A2=1 A4=1 A5=1 A6=1 A7=1 A8=1 A9=1 A10=1 A11=1 A12=1 A13=1 A14=1 A15=1): -20.9 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or16_1 pin A3 capacitance at between worst rise and worst fall: Liberty 0.711 fF, simulated worst rise 1.061 fF / fall 0.9367 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dom_or16_1 pin A4 rise_capacitance at worst over phases: Liberty 0.749 fF, simulated worst 1.129 fF (evaluate, others low), least 0.7515 fF (precharge, others A0=0 A1=0 A2=0 A3=0 A5=0 A6=0 A7=0 A8=0 A9=0 A10=0 A11=0 A12=0 A13=0 A14=0 A15=0): -33.7 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or16_1 pin A4 fall_capacitance at worst over phases: Liberty 0.809 fF, simulated worst 1.006 fF (evaluate, others high), least 0.8032 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A5=1 A6=1 A7=1 A8=1 A9=1 A10=1 A11=1 A12=1 A13=1 A14=1 A15=1): -19.5 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or16_1 pin A4 capacitance at between worst rise and worst fall: Liberty 0.779 fF, simulated worst rise 1.129 fF / fall 1.006 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dom_or16_1 pin A5 rise_capacitance at worst over phases: Liberty 0.68 fF, simulated worst 1.061 fF (evaluate, others low), least 0.6827 fF (precharge, others A0=0 A1=0 A2=0 A3=0 A4=0 A6=0 A7=0 A8=0 A9=0 A10=0 A11=0 A12=0 A13=0 A14=0 A15=0): -35.9 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or16_1 pin A5 fall_capacitance at worst over phases: Liberty 0.741 fF, simulated worst 0.9368 fF (evaluate, others high), least 0.7344 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A4=1 A6=1 A7=1 A8=1 A9=1 A10=1 A11=1 A12=1 A13=1 A14=1 A15=1): -20.9 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or16_1 pin A5 capacitance at between worst rise and worst fall: Liberty 0.711 fF, simulated worst rise 1.061 fF / fall 0.9368 fF : outside that span + tolerance
- ... 410 more in build/xcheck/hd272.json
