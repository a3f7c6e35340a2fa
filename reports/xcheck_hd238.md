# Independent check of the hd238 Liberty files (fustr.xcheck)

**Stale: this run checked the hd238 Liberty before its regeneration on the R+C extraction (issue 15; the views of commit 071ea9a, netlists without resistors). It was not re-run on the current Liberty (cost); the unmet list holds that row.**

Run: `python3 -m fustr.xcheck --row hd238 --cached-only --report --json build/xcheck/hd238.json` on commit fbe1038 (uncommitted changes, if any, not named), host `vm`, 2026-12-18 05:02 UTC; 8 dask workers, 231 decks of 8545 cell copies planned, ngspice CPU of the decks this invocation ran 0.0 s (decks with a result stored by an earlier identical run are read, not run), wall 5.7 s.

Liberty files: fustr_hs__ff_n40C_1v95.lib, fustr_hs__ss_100C_1v60.lib, fustr_hs__tt_025C_1v80.lib. Cells: every cell of each file. Method, tolerances and what is not checked: fustr/xcheck/README.md.

Verdict: 568 of 651 checks pass, **83 fail**.

**Not run** in this invocation (its decks had no stored result; not judged, not counted in the verdict):

- fustr_hs__ff_n40C_1v95: buf_2, clkinv_2, decap, dom_or16_1, dom_or4_1, dom_or8_1, domkc_or16_1, domkc_or8_1, fill_1, fill_2, fill_4, inv_1, inv_4, tap, tiehi, tielo
- fustr_hs__ss_100C_1v60: buf_2, clkinv_2, decap, dom_or16_1, dom_or4_1, dom_or8_1, domkc_or16_1, domkc_or8_1, fill_1, fill_2, fill_4, inv_1, inv_4, tap, tiehi, tielo
- fustr_hs__tt_025C_1v80: dom_or16_1, domkc_or16_1

## Largest deviation per corner and entry type

Deviation = (Liberty - simulated worst) / simulated worst; negative: the Liberty is optimistic (delay, capacitance, power, leakage lower than the worst simulated). Constraints and pulse widths have no deviation: they pass or fail at value +- d.

| corner | entry type | checks | fail | largest deviation | where |
|---|---|---:|---:|---:|---|
| fustr_hs__tt_025C_1v80 | capacitance | 27 | 22 | -28.2 % | dom_or4_1 A3 between worst rise and worst fall |
| fustr_hs__tt_025C_1v80 | cell_fall | 21 | 8 | -20.8 % | dom_or8_1 X<-CLK [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hs__tt_025C_1v80 | cell_rise | 81 | 0 | +0.2 % | inv_1 Y<-A [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hs__tt_025C_1v80 | fall_capacitance | 27 | 22 | -24.1 % | dom_or4_1 A3 worst over phases |
| fustr_hs__tt_025C_1v80 | fall_power | 30 | 6 | -17.9 % | dom_or8_1 X<-CLK [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hs__tt_025C_1v80 | fall_transition | 21 | 0 | -6.5 % | clkinv_2 Y<-A [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hs__tt_025C_1v80 | hold_rising fall_constraint | 60 | 0 | - | - |
| fustr_hs__tt_025C_1v80 | leakage_power | 24 | 3 | -100.0 % | tiehi - 1 state(s) |
| fustr_hs__tt_025C_1v80 | min_pulse_width fall_constraint (low) | 9 | 0 | - | - |
| fustr_hs__tt_025C_1v80 | min_pulse_width rise_constraint (high) | 9 | 0 | - | - |
| fustr_hs__tt_025C_1v80 | rise_capacitance | 27 | 22 | -40.9 % | dom_or4_1 A3 worst over phases |
| fustr_hs__tt_025C_1v80 | rise_power | 90 | 0 | -1.6 % | dom_or8_1 X<-CLK [4,4] slew 1.5 ns, load 0.06 pF |
| fustr_hs__tt_025C_1v80 | rise_transition | 81 | 0 | -1.6 % | inv_4 Y<-A [0,0] slew 0.02 ns, load 0.001 pF |
| fustr_hs__tt_025C_1v80 | setup_falling rise_constraint | 60 | 0 | - | - |
| fustr_hs__tt_025C_1v80 | setup_rising fall_constraint | 60 | 0 | - | - |
| fustr_hs__tt_025C_1v80 | timing_sense | 24 | 0 | - | - |

## Failures (83)

- fustr_hs__tt_025C_1v80 dom_or4_1 pin X related CLK cell_fall (falling_edge) at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.15865 ns, simulated worst 0.1811 ns (vector A0=1 A1=1 A2=1 A3=1), best 0.15852 (vector A0=0 A1=0 A2=0 A3=1): -12.4 % > tolerance 5 % + 0.002 ns
- fustr_hs__tt_025C_1v80 dom_or4_1 pin X related CLK cell_fall (falling_edge) at [2,2] slew 0.25 ns, load 0.01 pF: Liberty 0.31511 ns, simulated worst 0.33777 ns (vector A0=1 A1=1 A2=1 A3=1), best 0.31517 (vector A0=0 A1=0 A2=0 A3=1): -6.7 % > tolerance 5 % + 0.002 ns
- fustr_hs__tt_025C_1v80 dom_or4_1 pin A0 rise_capacitance at worst over phases: Liberty 0.617 fF, simulated worst 0.9996 fF (evaluate, others low), least 0.6205 fF (precharge, others A1=0 A2=0 A3=0): -38.3 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or4_1 pin A0 fall_capacitance at worst over phases: Liberty 0.681 fF, simulated worst 0.8829 fF (evaluate, others high), least 0.6723 fF (precharge, others A1=1 A2=1 A3=1): -22.9 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or4_1 pin A0 capacitance at between worst rise and worst fall: Liberty 0.649 fF, simulated worst rise 0.9996 fF / fall 0.8829 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 dom_or4_1 pin A1 rise_capacitance at worst over phases: Liberty 0.578 fF, simulated worst 0.9739 fF (evaluate, others low), least 0.5813 fF (precharge, others A0=0 A2=0 A3=0): -40.6 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or4_1 pin A1 fall_capacitance at worst over phases: Liberty 0.644 fF, simulated worst 0.8456 fF (evaluate, others high), least 0.6349 fF (precharge, others A0=1 A2=1 A3=1): -23.8 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or4_1 pin A1 capacitance at between worst rise and worst fall: Liberty 0.611 fF, simulated worst rise 0.9739 fF / fall 0.8456 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 dom_or4_1 pin A2 rise_capacitance at worst over phases: Liberty 0.627 fF, simulated worst 1.016 fF (evaluate, others low), least 0.6304 fF (precharge, others A0=0 A1=0 A3=0): -38.3 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or4_1 pin A2 fall_capacitance at worst over phases: Liberty 0.686 fF, simulated worst 0.8873 fF (evaluate, others high), least 0.6774 fF (precharge, others A0=1 A1=1 A3=1): -22.7 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or4_1 pin A2 capacitance at between worst rise and worst fall: Liberty 0.656 fF, simulated worst rise 1.016 fF / fall 0.8873 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 dom_or4_1 pin A3 rise_capacitance at worst over phases: Liberty 0.568 fF, simulated worst 0.9609 fF (evaluate, others low), least 0.5705 fF (precharge, others A0=0 A1=0 A2=0): -40.9 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or4_1 pin A3 fall_capacitance at worst over phases: Liberty 0.635 fF, simulated worst 0.8368 fF (evaluate, others high), least 0.6259 fF (precharge, others A0=1 A1=1 A2=1): -24.1 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or4_1 pin A3 capacitance at between worst rise and worst fall: Liberty 0.601 fF, simulated worst rise 0.9609 fF / fall 0.8368 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 dom_or4_1 pin CLK rise_capacitance at worst over phases: Liberty 1.965 fF, simulated worst 2.261 fF (vector A0=0 A1=1 A2=0 A3=0), least 1.978 fF (vector A0=0 A1=0 A2=0 A3=0): -13.1 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or4_1 pin CLK fall_capacitance at worst over phases: Liberty 1.949 fF, simulated worst 2.207 fF (vector A0=1 A1=1 A2=1 A3=1), least 1.949 fF (vector A0=0 A1=0 A2=0 A3=0): -11.7 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or4_1 pin CLK capacitance at between worst rise and worst fall: Liberty 1.957 fF, simulated worst rise 2.261 fF / fall 2.207 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 dom_or4_1 pin - leakage_power when !CLK at 16 state(s): Liberty 0.018923 nW, simulated worst 0.033739 nW (A0=1 A1=1 A2=1 A3=1 CLK=0), least 0.018923 nW (A0=0 A1=0 A2=0 A3=0 CLK=0): -43.9 % > tolerance 10 % + 0.001 nW
- fustr_hs__tt_025C_1v80 dom_or8_1 pin X related CLK cell_fall (falling_edge) at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.19665 ns, simulated worst 0.24831 ns (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.19652 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=1): -20.8 % > tolerance 5 % + 0.002 ns
- fustr_hs__tt_025C_1v80 dom_or8_1 pin X related CLK cell_fall (falling_edge) at [2,2] slew 0.25 ns, load 0.01 pF: Liberty 0.35862 ns, simulated worst 0.41082 ns (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.35869 (vector A0=0 A1=0 A2=1 A3=0 A4=0 A5=0 A6=0 A7=0): -12.7 % > tolerance 5 % + 0.002 ns
- fustr_hs__tt_025C_1v80 dom_or8_1 pin X related CLK cell_fall (falling_edge) at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 1.0315 ns, simulated worst 1.1256 ns (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 1.0316 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=1): -8.4 % > tolerance 5 % + 0.002 ns
- fustr_hs__tt_025C_1v80 dom_or8_1 pin X related CLK fall_power at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.029759 pJ, simulated worst 0.036249 pJ (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.029657 (vector A0=1 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -17.9 % > tolerance 10 % + 0.0005 pJ
- fustr_hs__tt_025C_1v80 dom_or8_1 pin X related CLK fall_power at [2,2] slew 0.25 ns, load 0.01 pF: Liberty 0.029545 pJ, simulated worst 0.035977 pJ (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.029455 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=1): -17.9 % > tolerance 10 % + 0.0005 pJ
- fustr_hs__tt_025C_1v80 dom_or8_1 pin X related CLK fall_power at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 0.031804 pJ, simulated worst 0.038118 pJ (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.031741 (vector A0=1 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -16.6 % > tolerance 10 % + 0.0005 pJ
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A0 rise_capacitance at worst over phases: Liberty 0.62 fF, simulated worst 0.9994 fF (evaluate, others low), least 0.6228 fF (precharge, others A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -38.0 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A0 fall_capacitance at worst over phases: Liberty 0.684 fF, simulated worst 0.8829 fF (evaluate, others high), least 0.6742 fF (precharge, others A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1): -22.5 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A0 capacitance at between worst rise and worst fall: Liberty 0.652 fF, simulated worst rise 0.9994 fF / fall 0.8829 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A1 rise_capacitance at worst over phases: Liberty 0.581 fF, simulated worst 0.9736 fF (evaluate, others low), least 0.5836 fF (precharge, others A0=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -40.3 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A1 fall_capacitance at worst over phases: Liberty 0.647 fF, simulated worst 0.8455 fF (evaluate, others high), least 0.6369 fF (precharge, others A0=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1): -23.5 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A1 capacitance at between worst rise and worst fall: Liberty 0.614 fF, simulated worst rise 0.9736 fF / fall 0.8455 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A2 rise_capacitance at worst over phases: Liberty 0.632 fF, simulated worst 1.02 fF (evaluate, others low), least 0.635 fF (precharge, others A0=0 A1=0 A3=0 A4=0 A5=0 A6=0 A7=0): -38.0 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A2 fall_capacitance at worst over phases: Liberty 0.691 fF, simulated worst 0.8897 fF (evaluate, others high), least 0.6815 fF (precharge, others A0=1 A1=1 A3=1 A4=1 A5=1 A6=1 A7=1): -22.3 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A2 capacitance at between worst rise and worst fall: Liberty 0.662 fF, simulated worst rise 1.02 fF / fall 0.8897 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A3 rise_capacitance at worst over phases: Liberty 0.575 fF, simulated worst 0.9698 fF (evaluate, others low), least 0.5775 fF (precharge, others A0=0 A1=0 A2=0 A4=0 A5=0 A6=0 A7=0): -40.7 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A3 fall_capacitance at worst over phases: Liberty 0.643 fF, simulated worst 0.8414 fF (evaluate, others high), least 0.6326 fF (precharge, others A0=1 A1=1 A2=1 A4=1 A5=1 A6=1 A7=1): -23.6 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A3 capacitance at between worst rise and worst fall: Liberty 0.609 fF, simulated worst rise 0.9698 fF / fall 0.8414 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A4 rise_capacitance at worst over phases: Liberty 0.633 fF, simulated worst 1.023 fF (evaluate, others low), least 0.6361 fF (precharge, others A0=0 A1=0 A2=0 A3=0 A5=0 A6=0 A7=0): -38.1 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A4 fall_capacitance at worst over phases: Liberty 0.692 fF, simulated worst 0.8898 fF (evaluate, others high), least 0.6817 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A5=1 A6=1 A7=1): -22.2 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A4 capacitance at between worst rise and worst fall: Liberty 0.662 fF, simulated worst rise 1.023 fF / fall 0.8898 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A5 rise_capacitance at worst over phases: Liberty 0.575 fF, simulated worst 0.9699 fF (evaluate, others low), least 0.5776 fF (precharge, others A0=0 A1=0 A2=0 A3=0 A4=0 A6=0 A7=0): -40.7 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A5 fall_capacitance at worst over phases: Liberty 0.643 fF, simulated worst 0.8415 fF (evaluate, others high), least 0.6328 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A4=1 A6=1 A7=1): -23.6 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A5 capacitance at between worst rise and worst fall: Liberty 0.609 fF, simulated worst rise 0.9699 fF / fall 0.8415 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A6 rise_capacitance at worst over phases: Liberty 0.631 fF, simulated worst 1.019 fF (evaluate, others low), least 0.6336 fF (precharge, others A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A7=0): -38.1 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A6 fall_capacitance at worst over phases: Liberty 0.689 fF, simulated worst 0.8874 fF (evaluate, others high), least 0.6793 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A7=1): -22.4 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A6 capacitance at between worst rise and worst fall: Liberty 0.66 fF, simulated worst rise 1.019 fF / fall 0.8874 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A7 rise_capacitance at worst over phases: Liberty 0.571 fF, simulated worst 0.9609 fF (evaluate, others low), least 0.5729 fF (precharge, others A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0): -40.6 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A7 fall_capacitance at worst over phases: Liberty 0.638 fF, simulated worst 0.8369 fF (evaluate, others high), least 0.6281 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1): -23.8 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or8_1 pin A7 capacitance at between worst rise and worst fall: Liberty 0.604 fF, simulated worst rise 0.9609 fF / fall 0.8369 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 dom_or8_1 pin CLK rise_capacitance at worst over phases: Liberty 1.964 fF, simulated worst 2.253 fF (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), least 1.979 fF (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -12.8 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or8_1 pin CLK fall_capacitance at worst over phases: Liberty 1.953 fF, simulated worst 2.222 fF (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=0), least 1.953 fF (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -12.1 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 dom_or8_1 pin CLK capacitance at between worst rise and worst fall: Liberty 1.958 fF, simulated worst rise 2.253 fF / fall 2.222 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 dom_or8_1 pin - leakage_power when !CLK at 18 state(s): Liberty 0.032006 nW, simulated worst 0.056716 nW (A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1 CLK=0), least 0.032007 nW (A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0 CLK=0): -43.6 % > tolerance 10 % + 0.001 nW
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin X related CLK cell_fall (falling_edge) at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.19437 ns, simulated worst 0.24514 ns (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.19422 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=1): -20.7 % > tolerance 5 % + 0.002 ns
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin X related CLK cell_fall (falling_edge) at [2,2] slew 0.25 ns, load 0.01 pF: Liberty 0.35755 ns, simulated worst 0.4092 ns (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.35758 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=1): -12.6 % > tolerance 5 % + 0.002 ns
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin X related CLK cell_fall (falling_edge) at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 1.0309 ns, simulated worst 1.1247 ns (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 1.0309 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=1): -8.3 % > tolerance 5 % + 0.002 ns
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin X related CLK fall_power at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.035198 pJ, simulated worst 0.041566 pJ (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.035097 (vector A0=1 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -15.3 % > tolerance 10 % + 0.0005 pJ
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin X related CLK fall_power at [2,2] slew 0.25 ns, load 0.01 pF: Liberty 0.034916 pJ, simulated worst 0.041211 pJ (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.034828 (vector A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=1): -15.3 % > tolerance 10 % + 0.0005 pJ
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin X related CLK fall_power at [4,4] slew 1.5 ns, load 0.06 pF: Liberty 0.038219 pJ, simulated worst 0.044421 pJ (vector A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1), best 0.038159 (vector A0=1 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -14.0 % > tolerance 10 % + 0.0005 pJ
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A0 rise_capacitance at worst over phases: Liberty 0.62 fF, simulated worst 0.9994 fF (evaluate, others low), least 0.6227 fF (precharge, others A1=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -38.0 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A0 fall_capacitance at worst over phases: Liberty 0.684 fF, simulated worst 0.8829 fF (evaluate, others high), least 0.6742 fF (precharge, others A1=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1): -22.5 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A0 capacitance at between worst rise and worst fall: Liberty 0.652 fF, simulated worst rise 0.9994 fF / fall 0.8829 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A1 rise_capacitance at worst over phases: Liberty 0.581 fF, simulated worst 0.9736 fF (evaluate, others low), least 0.5835 fF (precharge, others A0=0 A2=0 A3=0 A4=0 A5=0 A6=0 A7=0): -40.3 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A1 fall_capacitance at worst over phases: Liberty 0.647 fF, simulated worst 0.8455 fF (evaluate, others high), least 0.6369 fF (precharge, others A0=1 A2=1 A3=1 A4=1 A5=1 A6=1 A7=1): -23.5 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A1 capacitance at between worst rise and worst fall: Liberty 0.614 fF, simulated worst rise 0.9736 fF / fall 0.8455 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A2 rise_capacitance at worst over phases: Liberty 0.632 fF, simulated worst 1.02 fF (evaluate, others low), least 0.6349 fF (precharge, others A0=0 A1=0 A3=0 A4=0 A5=0 A6=0 A7=0): -38.0 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A2 fall_capacitance at worst over phases: Liberty 0.691 fF, simulated worst 0.8897 fF (evaluate, others high), least 0.6815 fF (precharge, others A0=1 A1=1 A3=1 A4=1 A5=1 A6=1 A7=1): -22.3 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A2 capacitance at between worst rise and worst fall: Liberty 0.662 fF, simulated worst rise 1.02 fF / fall 0.8897 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A3 rise_capacitance at worst over phases: Liberty 0.576 fF, simulated worst 0.9709 fF (evaluate, others low), least 0.5785 fF (precharge, others A0=0 A1=0 A2=0 A4=0 A5=0 A6=0 A7=0): -40.7 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A3 fall_capacitance at worst over phases: Liberty 0.644 fF, simulated worst 0.8426 fF (evaluate, others high), least 0.6338 fF (precharge, others A0=1 A1=1 A2=1 A4=1 A5=1 A6=1 A7=1): -23.6 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A3 capacitance at between worst rise and worst fall: Liberty 0.61 fF, simulated worst rise 0.9709 fF / fall 0.8426 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A4 rise_capacitance at worst over phases: Liberty 0.633 fF, simulated worst 1.023 fF (evaluate, others low), least 0.636 fF (precharge, others A0=0 A1=0 A2=0 A3=0 A5=0 A6=0 A7=0): -38.1 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A4 fall_capacitance at worst over phases: Liberty 0.692 fF, simulated worst 0.8899 fF (evaluate, others high), least 0.6817 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A5=1 A6=1 A7=1): -22.2 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A4 capacitance at between worst rise and worst fall: Liberty 0.662 fF, simulated worst rise 1.023 fF / fall 0.8899 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A5 rise_capacitance at worst over phases: Liberty 0.578 fF, simulated worst 0.9725 fF (evaluate, others low), least 0.5802 fF (precharge, others A0=0 A1=0 A2=0 A3=0 A4=0 A6=0 A7=0): -40.6 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A5 fall_capacitance at worst over phases: Liberty 0.646 fF, simulated worst 0.8442 fF (evaluate, others high), least 0.6354 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A4=1 A6=1 A7=1): -23.5 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A5 capacitance at between worst rise and worst fall: Liberty 0.612 fF, simulated worst rise 0.9725 fF / fall 0.8442 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A6 rise_capacitance at worst over phases: Liberty 0.632 fF, simulated worst 1.021 fF (evaluate, others low), least 0.6348 fF (precharge, others A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A7=0): -38.1 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A6 fall_capacitance at worst over phases: Liberty 0.69 fF, simulated worst 0.8886 fF (evaluate, others high), least 0.6805 fF (precharge, others A0=1 A1=1 A2=1 A3=1 A4=1 A5=1 A7=1): -22.4 % > tolerance 5 % + 0.02 fF
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A6 capacitance at between worst rise and worst fall: Liberty 0.661 fF, simulated worst rise 1.021 fF / fall 0.8886 fF : outside that span + tolerance
- fustr_hs__tt_025C_1v80 domkc_or8_1 pin A7 rise_capacitance at worst over phases: Liberty 0.581 fF, simulated worst 0.9724 fF (evaluate, others low), least 0.5839 fF (precharge, others A0=0 A1=0 A2=0 A3=0 A4=0 A5=0 A6=0): -40.3 % > tolerance 5 % + 0.02 fF
- ... 3 more in build/xcheck/hd238.json
