# Independent check of the hd272 Liberty files (fustr.xcheck)

Run: `python3 -m fustr.xcheck --row hd272 --corner tt --cells inv_1 inv_4 buf_2 clkinv_2 tiehi tielo decap dom_or4_1 dom_or8_1 domkc_or8_1 dcvs_and2_1 dcvs_xor2_1 --cached-only --report --json build/xcheck/hd272_tt_report.json` on commit 66d3b1b (uncommitted changes, if any, not named), host `vm`, 2026-12-18 05:34 UTC; 8 dask workers, 55 decks of 1724 cell copies planned, ngspice CPU of the decks this invocation ran 0.0 s (decks with a result stored by an earlier identical run are read, not run), wall 2.2 s.

Liberty files: fustr_hd__tt_025C_1v80.lib. Cells: inv_1, inv_4, buf_2, clkinv_2, tiehi, tielo, decap, dom_or4_1, dom_or8_1, domkc_or8_1, dcvs_and2_1, dcvs_xor2_1. Method, tolerances and what is not checked: fustr/xcheck/README.md.

Verdict: 913 of 991 checks pass, **78 fail**.

## Largest deviation per corner and entry type

Deviation = (Liberty - simulated worst) / simulated worst; negative: the Liberty is optimistic (delay, capacitance, power, leakage lower than the worst simulated). Constraints and pulse widths have no deviation: they pass or fail at value +- d.

| corner | entry type | checks | fail | largest deviation | where |
|---|---|---:|---:|---:|---|
| fustr_hd__tt_025C_1v80 | capacitance | 37 | 4 | +18.5 % | dcvs_and2_1 B between worst rise and worst fall |
| fustr_hd__tt_025C_1v80 | cell_fall | 33 | 9 | -21.6 % | dom_or8_1 X<-CLK [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__tt_025C_1v80 | cell_rise | 129 | 6 | -23.0 % | dcvs_and2_1 X_N<-CLK [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__tt_025C_1v80 | combinational | 2 | 2 | - | - |
| fustr_hd__tt_025C_1v80 | fall_capacitance | 37 | 24 | -22.8 % | dom_or4_1 A3 worst over phases |
| fustr_hd__tt_025C_1v80 | fall_power | 42 | 6 | -18.2 % | dom_or8_1 X<-CLK [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__tt_025C_1v80 | fall_transition | 33 | 0 | -8.7 % | inv_4 Y<-A [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__tt_025C_1v80 | hold_falling fall_constraint | 24 | 0 | - | - |
| fustr_hd__tt_025C_1v80 | hold_falling rise_constraint | 24 | 0 | - | - |
| fustr_hd__tt_025C_1v80 | hold_rising fall_constraint | 60 | 0 | - | - |
| fustr_hd__tt_025C_1v80 | leakage_power | 30 | 5 | +100.0 % | tiehi - 1 state(s) |
| fustr_hd__tt_025C_1v80 | min_pulse_width fall_constraint (low) | 15 | 1 | - | - |
| fustr_hd__tt_025C_1v80 | min_pulse_width rise_constraint (high) | 15 | 0 | - | - |
| fustr_hd__tt_025C_1v80 | power | 2 | 2 | - | - |
| fustr_hd__tt_025C_1v80 | rise_capacitance | 37 | 4 | +18.5 % | dcvs_and2_1 B worst over phases |
| fustr_hd__tt_025C_1v80 | rise_power | 138 | 12 | -80.3 % | dcvs_xor2_1 X<-B [4,4] slew 1.5 ns, load 0.06 pF |
| fustr_hd__tt_025C_1v80 | rise_transition | 129 | 3 | -9.0 % | dcvs_xor2_1 X<-A [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hd__tt_025C_1v80 | setup_falling rise_constraint | 60 | 0 | - | - |
| fustr_hd__tt_025C_1v80 | setup_rising fall_constraint | 84 | 0 | - | - |
| fustr_hd__tt_025C_1v80 | setup_rising rise_constraint | 24 | 0 | - | - |
| fustr_hd__tt_025C_1v80 | timing_sense | 36 | 0 | - | - |

## Failures (78)

- fustr_hd__tt_025C_1v80 dom_or4_1 pin X related CLK cell_fall (falling_edge) at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.16912 ns, simulated worst 0.19365 ns (vector A0=1 A1=1 A2=1 A3=1), best 0.169 (vector A0=0 A1=0 A2=1 A3=0): -12.7 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dom_or4_1 pin X related CLK cell_fall (falling_edge) at [2,2] slew 0.25 ns, load 0.01 pF: Liberty 0.33009 ns, simulated worst 0.35458 ns (vector A0=1 A1=1 A2=1 A3=1), best 0.33015 (vector A0=0 A1=1 A2=0 A3=0): -6.9 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dom_or4_1 pin A0 fall_capacitance at worst over phases: Liberty 0.737 fF, simulated worst 0.9461 fF (evaluate, others high), least 0.7371 fF (precharge, others A1=1 A2=1 A3=1): -22.1 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or4_1 pin A1 fall_capacitance at worst over phases: Liberty 0.726 fF, simulated worst 0.9354 fF (evaluate, others high), least 0.7264 fF (precharge, others A0=1 A2=1 A3=1): -22.4 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or4_1 pin A2 fall_capacitance at worst over phases: Liberty 0.795 fF, simulated worst 1.004 fF (evaluate, others high), least 0.7949 fF (precharge, others A0=1 A1=1 A3=1): -20.8 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or4_1 pin A3 fall_capacitance at worst over phases: Liberty 0.707 fF, simulated worst 0.9159 fF (evaluate, others high), least 0.7072 fF (precharge, others A0=1 A1=1 A2=1): -22.8 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin X related CLK cell_fall (falling_edge) at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.2047 ns, simulated worst 0.26095 ns (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.2045 (vector A0=1 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -21.6 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dom_or8_1 pin X related CLK cell_fall (falling_edge) at [2,2] slew 0.25 ns, load 0.01 pF: Liberty 0.37253 ns, simulated worst 0.42908 ns (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.37244 (vector A0=1 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -13.2 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dom_or8_1 pin X related CLK cell_fall (falling_edge) at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 1.0703 ns, simulated worst 1.169 ns (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 1.0702 (vector A0=1 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -8.4 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dom_or8_1 pin X related CLK fall_power at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.029221 pJ, simulated worst 0.035726 pJ (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.029124 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=1 A7=0): -18.2 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dom_or8_1 pin X related CLK fall_power at [2,2] slew 0.25 ns, load 0.01 pF: Liberty 0.029047 pJ, simulated worst 0.035463 pJ (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.028959 (vector A0=1 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -18.1 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dom_or8_1 pin X related CLK fall_power at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 0.031313 pJ, simulated worst 0.037672 pJ (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.0313 (vector A0=1 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -16.9 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A0 fall_capacitance at worst over phases: Liberty 0.739 fF, simulated worst 0.946 fF (evaluate, others high), least 0.739 fF (precharge, others A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1): -21.9 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A1 fall_capacitance at worst over phases: Liberty 0.728 fF, simulated worst 0.9352 fF (evaluate, others high), least 0.7281 fF (precharge, others A0=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1): -22.2 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A2 fall_capacitance at worst over phases: Liberty 0.796 fF, simulated worst 1.004 fF (evaluate, others high), least 0.7963 fF (precharge, others A0=1 A1=1 A3=1 A4=1 A5=1 A6=1 A7=1): -20.7 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A3 fall_capacitance at worst over phases: Liberty 0.728 fF, simulated worst 0.9353 fF (evaluate, others high), least 0.7282 fF (precharge, others A0=1 A1=1 A2=1 A4=1 A5=1 A6=1 A7=1): -22.2 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A4 fall_capacitance at worst over phases: Liberty 0.796 fF, simulated worst 1.004 fF (evaluate, others high), least 0.7963 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A5=1 A6=1 A7=1): -20.7 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A5 fall_capacitance at worst over phases: Liberty 0.728 fF, simulated worst 0.9354 fF (evaluate, others high), least 0.7283 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A4=1 A6=1 A7=1): -22.2 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A6 fall_capacitance at worst over phases: Liberty 0.796 fF, simulated worst 1.004 fF (evaluate, others high), least 0.7968 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A7=1): -20.7 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dom_or8_1 pin A7 fall_capacitance at worst over phases: Liberty 0.709 fF, simulated worst 0.916 fF (evaluate, others high), least 0.7091 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1): -22.6 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 domkc_or8_1 pin X related CLK cell_fall (falling_edge) at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.20548 ns, simulated worst 0.26111 ns (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.2053 (vector A0=1 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -21.3 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 domkc_or8_1 pin X related CLK cell_fall (falling_edge) at [2,2] slew 0.25 ns, load 0.01 pF: Liberty 0.37438 ns, simulated worst 0.43061 ns (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.3743 (vector A0=1 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -13.1 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 domkc_or8_1 pin X related CLK cell_fall (falling_edge) at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 1.0751 ns, simulated worst 1.1736 ns (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 1.0749 (vector A0=1 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -8.4 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 domkc_or8_1 pin X related CLK fall_power at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.035192 pJ, simulated worst 0.041579 pJ (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.03508 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=1 A7=0): -15.4 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 domkc_or8_1 pin X related CLK fall_power at [2,2] slew 0.25 ns, load 0.01 pF: Liberty 0.034899 pJ, simulated worst 0.041206 pJ (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.034813 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=1 A7=0): -15.3 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 domkc_or8_1 pin X related CLK fall_power at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 0.038194 pJ, simulated worst 0.044472 pJ (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.038187 (vector A0=1 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -14.1 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 domkc_or8_1 pin A0 fall_capacitance at worst over phases: Liberty 0.739 fF, simulated worst 0.946 fF (evaluate, others high), least 0.739 fF (precharge, others A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1): -21.9 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 domkc_or8_1 pin A1 fall_capacitance at worst over phases: Liberty 0.728 fF, simulated worst 0.9352 fF (evaluate, others high), least 0.7281 fF (precharge, others A0=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1): -22.2 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 domkc_or8_1 pin A2 fall_capacitance at worst over phases: Liberty 0.796 fF, simulated worst 1.004 fF (evaluate, others high), least 0.7963 fF (precharge, others A0=1 A1=1 A3=1 A4=1 A5=1 A6=1 A7=1): -20.7 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 domkc_or8_1 pin A3 fall_capacitance at worst over phases: Liberty 0.728 fF, simulated worst 0.9353 fF (evaluate, others high), least 0.7282 fF (precharge, others A0=1 A1=1 A2=1 A4=1 A5=1 A6=1 A7=1): -22.2 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 domkc_or8_1 pin A4 fall_capacitance at worst over phases: Liberty 0.796 fF, simulated worst 1.004 fF (evaluate, others high), least 0.7963 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A5=1 A6=1 A7=1): -20.7 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 domkc_or8_1 pin A5 fall_capacitance at worst over phases: Liberty 0.73 fF, simulated worst 0.9376 fF (evaluate, others high), least 0.7305 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A4=1 A6=1 A7=1): -22.1 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 domkc_or8_1 pin A6 fall_capacitance at worst over phases: Liberty 0.8 fF, simulated worst 1.007 fF (evaluate, others high), least 0.8 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A7=1): -20.6 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 domkc_or8_1 pin A7 fall_capacitance at worst over phases: Liberty 0.722 fF, simulated worst 0.9297 fF (evaluate, others high), least 0.7227 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1): -22.3 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dcvs_and2_1 pin X_N related A combinational arc at -: no input vector makes X_N respond to A under when B_N
- fustr_hd__tt_025C_1v80 dcvs_and2_1 pin X_N related A power arc at -: no input vector makes X_N respond to A under when B_N
- fustr_hd__tt_025C_1v80 dcvs_and2_1 pin X_N related A_N combinational arc at -: no input vector makes X_N respond to A_N under when B_N
- fustr_hd__tt_025C_1v80 dcvs_and2_1 pin X_N related A_N power arc at -: no input vector makes X_N respond to A_N under when B_N
- fustr_hd__tt_025C_1v80 dcvs_and2_1 pin X related A rise_power when B at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 0.029948 pJ, simulated worst 0.13929 pJ (vector B=1): -78.5 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dcvs_and2_1 pin X related B cell_rise when A at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.1731 ns, simulated worst 0.16092 ns (vector A=1): +7.6 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dcvs_and2_1 pin X related B rise_power when A at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 0.032919 pJ, simulated worst 0.15363 pJ (vector A=1): -78.6 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dcvs_and2_1 pin X_N related CLK cell_rise (rising_edge) at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.1775 ns, simulated worst 0.2306 ns (vector A=1 B=0), best 0.16152 (vector A=0 B=1): -23.0 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dcvs_and2_1 pin X_N related CLK cell_rise (rising_edge) at [2,2] slew 0.25 ns, load 0.01 pF: Liberty 0.35803 ns, simulated worst 0.41135 ns (vector A=1 B=0), best 0.33778 (vector A=0 B=1): -13.0 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dcvs_and2_1 pin X_N related CLK rise_transition (rising_edge) at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.07407 ns, simulated worst 0.080567 ns (vector A=1 B=0), best 0.0691 (vector A=0 B=1): -8.1 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dcvs_and2_1 pin B rise_capacitance at worst over phases: Liberty 0.817 fF, simulated worst 0.6897 fF (precharge, others A=1), least 0.6896 fF (precharge, others A=0): +18.5 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dcvs_and2_1 pin B fall_capacitance at worst over phases: Liberty 0.817 fF, simulated worst 0.6858 fF (precharge, others A=1), least 0.6857 fF (precharge, others A=0): +19.1 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dcvs_and2_1 pin B capacitance at between worst rise and worst fall: Liberty 0.817 fF, simulated worst rise 0.6897 fF / fall 0.6858 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dcvs_and2_1 pin B_N rise_capacitance at worst over phases: Liberty 0.938 fF, simulated worst 0.8113 fF (precharge, others A=1), least 0.8113 fF (precharge, others A=0): +15.6 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dcvs_and2_1 pin B_N fall_capacitance at worst over phases: Liberty 0.938 fF, simulated worst 0.8062 fF (precharge, others A=1), least 0.8061 fF (precharge, others A=0): +16.4 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dcvs_and2_1 pin B_N capacitance at between worst rise and worst fall: Liberty 0.938 fF, simulated worst rise 0.8113 fF / fall 0.8062 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dcvs_and2_1 pin - leakage_power when CLK&!A&B at 1 state(s): Liberty 0.050069 nW, simulated worst 0.063649 nW (A=0 B=1 CLK=1): -21.3 % > tolerance 10 % + 0.001 nW
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin X related A cell_rise when B_N at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 1.4371 ns, simulated worst 1.3503 ns (vector B=0): +6.4 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin X related A rise_transition when B_N at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.07811 ns, simulated worst 0.08584 ns (vector B=0): -9.0 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin X related A rise_power when B_N at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.014819 pJ, simulated worst 0.011715 pJ (vector B=0): +26.5 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin X related A rise_power when B_N at [2,2] slew 0.25 ns, load 0.01 pF: Liberty 0.018151 pJ, simulated worst 0.015164 pJ (vector B=0): +19.7 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin X related A rise_power when B_N at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 0.035267 pJ, simulated worst 0.15243 pJ (vector B=0): -76.9 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin X related B rise_power when A_N at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 0.029759 pJ, simulated worst 0.15094 pJ (vector A=0): -80.3 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin X related CLK cell_rise (rising_edge) at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.20259 ns, simulated worst 0.2154 ns (vector A=1 B=0), best 0.20255 (vector A=0 B=1): -5.9 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin X related CLK cell_fall (falling_edge) at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.16714 ns, simulated worst 0.17947 ns (vector A=1 B=0), best 0.16701 (vector A=0 B=1): -6.9 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin X related CLK rise_power at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.009924 pJ, simulated worst 0.011935 pJ (vector A=1 B=0), best 0.0099113 (vector A=0 B=1): -16.8 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin X related CLK rise_power at [2,2] slew 0.25 ns, load 0.01 pF: Liberty 0.012148 pJ, simulated worst 0.014213 pJ (vector A=1 B=0), best 0.012113 (vector A=0 B=1): -14.5 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin X_N related A cell_rise when B at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 1.4684 ns, simulated worst 1.3777 ns (vector B=1): +6.6 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin X_N related A rise_transition when B at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.08012 ns, simulated worst 0.08759 ns (vector B=1): -8.5 % > tolerance 5 % + 0.002 ns
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin X_N related A rise_power when B at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.019775 pJ, simulated worst 0.015008 pJ (vector B=1): +31.8 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin X_N related A rise_power when B at [2,2] slew 0.25 ns, load 0.01 pF: Liberty 0.023103 pJ, simulated worst 0.018476 pJ (vector B=1): +25.0 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin X_N related A rise_power when B at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 0.040425 pJ, simulated worst 0.1517 pJ (vector B=1): -73.4 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin X_N related B rise_power when A at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 0.033264 pJ, simulated worst 0.15207 pJ (vector A=1): -78.1 % > tolerance 10 % + 0.0005 pJ
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin A rise_capacitance at worst over phases: Liberty 1.62 fF, simulated worst 1.372 fF (precharge, others B=0), least 1.372 fF (precharge, others B=1): +18.0 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin A fall_capacitance at worst over phases: Liberty 1.62 fF, simulated worst 1.365 fF (precharge, others B=1), least 1.365 fF (precharge, others B=0): +18.7 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin A capacitance at between worst rise and worst fall: Liberty 1.62 fF, simulated worst rise 1.372 fF / fall 1.365 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin A_N rise_capacitance at worst over phases: Liberty 1.727 fF, simulated worst 1.48 fF (precharge, others B=0), least 1.48 fF (precharge, others B=1): +16.7 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin A_N fall_capacitance at worst over phases: Liberty 1.727 fF, simulated worst 1.472 fF (precharge, others B=0), least 1.472 fF (precharge, others B=1): +17.3 % > tolerance 5 % + 0.02 fF
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin A_N capacitance at between worst rise and worst fall: Liberty 1.727 fF, simulated worst rise 1.48 fF / fall 1.472 fF : outside that span + tolerance
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin - leakage_power when CLK&!A&!B at 1 state(s): Liberty 0.053363 nW, simulated worst 0.069635 nW (A=0 B=0 CLK=1): -23.4 % > tolerance 10 % + 0.001 nW
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin - leakage_power when CLK&!A&B at 1 state(s): Liberty 0.053363 nW, simulated worst 0.1104 nW (A=0 B=1 CLK=1): -51.7 % > tolerance 10 % + 0.001 nW
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin - leakage_power when CLK&A&!B at 1 state(s): Liberty 0.053363 nW, simulated worst 0.089513 nW (A=1 B=0 CLK=1): -40.4 % > tolerance 10 % + 0.001 nW
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin - leakage_power when CLK&A&B at 1 state(s): Liberty 0.053364 nW, simulated worst 0.11344 nW (A=1 B=1 CLK=1): -53.0 % > tolerance 10 % + 0.001 nW
- fustr_hd__tt_025C_1v80 dcvs_xor2_1 pin CLK related CLK min_pulse_width fall_constraint (low) at [0] CLK slew 0.02 ns: Liberty 0.12534 ns, d 0.02 ns: at value+d = 0.14534 ns FAILS for vector A=1 B=0 -> A=1 B=1 (X) (X 0.917 V, rail D1 0.801 V at the end; 2 of 4 vectors fail): the Liberty value is optimistic; at value-d = 0.10534 ns fails for vector A=0 B=1 -> A=0 B=0 (X) (X 1.628 V, rail D1 0.758 V at the end)
