# Timing model of the domino and DCVS cells (Liberty, OpenSTA)

This page says how the dynamic cells of `views/hd272/lib/fustr_hd__*.lib` are
described to a static timing tool, and how OpenSTA reads that description. The
OpenSTA lines quoted here were produced by running it (section 4); nothing on this
page about a tool's behaviour is taken from a manual alone.

## 1. Phases

All dynamic cells share one clock pin, CLK.

| phase | CLK | domino cell (dom_or4_1, dom_or8_1, dom_or16_1, domkc_or8_1, domkc_or16_1, domkb_or8_1) | DCVS cell (dcvs_and2_1, dcvs_xor2_1, dcvs_xor3_1, dcvs_mux2_1) |
|---|---|---|---|
| precharge | low | dynamic node pulled high, X low (the output inverter) | both dynamic nodes high, X and X_N low |
| evaluate | high | the footed pull-down may discharge the node: X rises if any input Ai is high | exactly one side discharges: X or X_N rises |

What an input may do:

* Domino data input Ai. During precharge it may do anything; in particular a
  high input falls during precharge (it is itself the output of a domino stage
  being precharged, or a static signal launched at the start of precharge). During
  evaluate it may only **rise** (monotonic): a rise discharges the node and X
  rises. A fall cannot recharge the node: an input that is high when CLK rises
  and falls again while the node is still discharging leaves the node stalled
  between the rails (X late, or the keeper pulls the node back and X never
  rises); an input that falls just before CLK rises lets the node start to
  discharge anyway (X glitches up: false evaluation); a rise that comes too late
  is cut short by the next precharge.
* DCVS inputs (A/A_N, B/B_N, ...) come in two kinds of drive.
  *Complementary* (from static logic, one rail high at every instant): the pair
  must be stable through the whole evaluate phase: each side is a precharged
  rail with its own NMOS tree and a keeper gated by its own output, so a change
  of either polarity during evaluate opens the other tree as well and discharges
  the second rail: X and X_N both end high until the next precharge.
  *Dual-rail monotonic* (from a precharged stage: a DCVS cell's X/X_N, or two
  domino outputs): both rails low during precharge, then exactly one rail
  **rises**, possibly during evaluate; no rail ever falls in evaluate, so the
  other tree never opens. A rail rising during evaluate makes the output rail it
  completes rise: the data arcs of section 8.
* domkb_or8_1's VBK (keeper bias) is a static bias pin: no timing.

## 2. Liberty constructs and why

Domino cell, pin X:

* **No `function`.** X is not a Boolean function of the pins at every instant (in
  evaluate it is the OR of everything the inputs did since CLK rose; in
  precharge it is 0). A function written with CLK in it (`CLK&(A0|...)`) invites
  tools to treat the cell as combinational logic of a clock; synthesis must not
  pick the cell anyway (`dont_use`, section 5). That OpenSTA gives the same timing
  result with or without such a function was seen by hand on a mini Liberty when
  issue 16 was written; it is not re-run by the test.
* `related_pin : "CLK"; timing_type : rising_edge;` with `cell_rise` /
  `rise_transition`: the evaluate delay, CLK rise to X rise (all inputs
  already high).
* `related_pin : "CLK"; timing_type : falling_edge;` with `cell_fall` /
  `fall_transition`: the precharge delay, CLK fall to X fall.
* For every data input: `related_pin : "Ai"; timing_type : combinational;
  timing_sense : positive_unate;` with `cell_rise` / `rise_transition` only: a
  rising input during evaluate makes X rise; there is no data fall arc (X falls
  only on precharge).
* **Why not a combinational CLK->X arc.** OpenSTA propagates a clock through
  combinational arcs: every pin in the combinational fanout of a clock pin is a
  clock pin. With a combinational CLK->X arc, X and everything it drives become
  clock network; the data paths from a domino stage to the next disappear from
  `report_checks` and the stage's delay is counted as clock latency. An edge arc
  (`rising_edge` / `falling_edge`) ends the clock at CLK: X is a data launch
  point, like a flip-flop's Q. Planted error (i) of the test shows the difference.

Domino data input Ai, against CLK (constraint tables 2-D, template
`variable_1 : constrained_pin_transition; variable_2 : related_pin_transition;`,
3x3):

* `timing_type : setup_rising;` with `fall_constraint`: a falling input must be
  low this long before CLK rises, or the node starts to discharge (false
  evaluation).
* `timing_type : hold_rising;` with `fall_constraint`: a high input must stay
  high this long after CLK rises, until the node has discharged far enough that
  X completes its rise.
* `timing_type : setup_falling;` with `rise_constraint`: a rising input must
  arrive this long before CLK falls, so that X evaluates before precharge.

Pin CLK: `clock : true;` and a group `related_pin : "CLK"; timing_type :
min_pulse_width;` with `rise_constraint` (minimum high pulse: X must complete
evaluate) and `fall_constraint` (minimum low pulse: the node must recharge),
1-D over `related_pin_transition`. Cell: `dont_use : true;`.

DCVS cell: X and X_N each have a `rising_edge` arc (`cell_rise`, evaluate) and a
`falling_edge` arc (`cell_fall`, precharge) from CLK, no `function`, and a data
arc from every input rail to each output rail it can make evaluate, one per
state of the other inputs: `related_pin : "A_N"; when : "B"; sdf_cond : "B";
timing_sense : positive_unate; timing_type : combinational;` with `cell_rise` /
`rise_transition` (and an `internal_power` group with the same `when`:
`rise_power`), as the domino data arcs (section 8; until issue 15 the DCVS cells
had no data arcs and no path passed through them). Each input has `setup_rising`
and `hold_falling` groups with both `rise_constraint` and `fall_constraint` (a
complementary pair must be settled before CLK rises and held until CLK has
fallen). CLK has the same `min_pulse_width` group; the cell is `dont_use`.

## 3. Constraint criteria and tables

Measured by `fustr.char.libchar` (`domino_constraints`, `dcvs_constraints`,
`pulse_sweeps`) on the RC-extracted layout at every Liberty corner (tt, ss, ff),
bench values in `fustr/char/bench.yaml` (`liberty.*`):

* **Tables.** Setup and hold: 3 x 3 over data slew (index_1) x CLK slew
  (index_2), slews 0.02, 0.25 and 1.5 ns (20-80 %), the extent of the kit's
  `vio_3_3_1` tables (0.01, 0.5, 1.5 ns); min pulse width: 1-D over the CLK slew,
  the same three slews. Output load 1 fF (the first Liberty load), ideal ramps.
* **Offset.** A constraint is the offset of the data edge's 50 % point before
  (setup) or after (hold) the CLK edge's 50 % point; the value written is the
  smallest offset that passes, every larger one passing too.
* **Search, fixed by count.** Each table entry is one sweep: 5 offsets evenly
  over a span (domino: -2 to +3 x the CLK->X delay of the slowest input; DCVS:
  -0.6 to +0.9 ns), widened on each side by half the two edges' full ramps (a
  slow edge moves the boundary), then 4 bisection rounds of one point midway in
  the bracket between the last passing and the first failing offset: the
  boundary to the span / 64, interpolated on the score between the two.
  A sweep that fails at its largest offset has no value: the Liberty writer
  refuses it (the run fails), it never leaves the entry out. The points are
  judged on one transient pass each (no refining pass).
* **Window.** Outputs are judged until 2.0 ns after the end of the CLK edge's
  ramp (`constraint_window`, the evaluate half of the 4 ns bench clock): an
  output that has not settled by then fails.
* **Pass criteria**, the kit's 10 % push-out (the `violation_delay_degrade_pct :
  10` of its `setup_rising`/`hold_rising` tables) where a delay is pushed out,
  and a 0.10 VDD glitch limit where an output must stay low:
  * domino `setup_rising` fall: the input falls before CLK rises; X peaks less
    than 0.10 VDD above its peak with every input low throughout. That peak is
    the clock feedthrough, what the CLK edge alone does to X (domkc cells: about
    0.13 VDD at a 20 ps CLK edge); it is reported on its own (reports/char.md,
    timing model) and is a row of the unmet list where it exceeds 0.10 VDD. The
    setup measures what the late input adds, as the push-out is taken against a
    settled reference;
  * domino `hold_rising` fall, the failure mode of a domino input (it falls back
    while the dynamic node is still discharging): X still reaches 0.90 VDD and
    its CLK->X delay is at most 1.10 x the delay with the input held high;
  * domino `setup_falling` rise: the input rises while CLK is high; X reaches
    0.90 VDD and its input->X delay is at most 1.10 x the value with CLK high
    throughout;
  * DCVS `setup_rising` rise/fall: the input pair switches before CLK rises; the
    output the new vector evaluates reaches 0.90 VDD within 1.10 x its settled
    CLK->out delay and the other peaks less than 0.10 VDD above its peak with
    the new vector settled before CLK (its clock feedthrough, judged as above);
  * DCVS `hold_falling` rise/fall: the input pair switches after CLK falls; the
    output that evaluated had reached 0.90 VDD when CLK fell and the other
    stays below 0.10 VDD from the CLK rise to the end of the run;
  * min pulse high: X (DCVS: X, with a vector that evaluates it) reaches 0.90
    VDD; min pulse low (precharge): after an evaluate that discharged the node
    and a switch to inputs that do not evaluate X while CLK is still high, a low
    pulse, then a 2 ns evaluate: at its end X below 0.10 VDD and the dynamic
    rail above 0.90 VDD (the criterion of the corner sessions' min-precharge
    bench). A pulse narrower than its CLK edge's full ramp never reaches the
    rail: the shortest width tried is the full ramp (slew / 0.6), so at 0.25 and
    1.5 ns slews the entry is that ramp, as in the kit's `min_pulse_width`
    tables.
* **Which input.** A domino cell's constraints are measured on its slowest data
  input (the largest CLK->X delay with that input alone high) and written for
  every data input (a comment in the Liberty names the input); the data->X arcs
  are measured on every input. DCVS constraints are measured for each true input;
  its complement (A_N) gets the same tables with rise and fall exchanged (it
  switches the other way at the same time).
* **Independent check.** `fustr.char.indep` re-simulates each constraint and
  pulse-width entry type at the table point (0.02, 0.02) with its own decks
  (section 6).

## 4. How OpenSTA reads it (checked by running it)

Run: `python3 -m pytest -q tests/test_sta_domino.py -k mini --basetemp=DIR` on
Thu Dec 17 20:26:35 UTC 2026 (`date -u`), `sta -version` 3.1.0. Each test writes
its script (`*.tcl`) and the full report (`*.log`) under DIR; the lines below are
cut from those logs (mini Liberty `tests/fixtures/sta/fxmini.lib`, netlist
`mini_dom.v`: inverter u_inv -> s1 (8-input domino OR) A0, s1/X -> s2 (4-input
domino OR) A0; SDC `domino.sdc`: period 4 ns, waveform {0 2}, clock transition
0.05 ns, input A launched at the clock fall + 0.5 ns). Every number is
recomputed by the test from the Liberty tables (OpenSTA's linear
interpolation/extrapolation at the slews and loads the report prints).

* **X is data** (`test_domino_model`): `sta::is_clock` per pin:
  `PIN s1/CLK 1`, `PIN s1/X 0`, `PIN s2/A0 0`. OpenSTA calls each domino instance
  a flip-flop of the edge that launches or captures:
  ```
  Startpoint: s1 (rising edge-triggered flip-flop clocked by clk)
  Endpoint: s2 (falling edge-triggered flip-flop clocked by clk)
     0.000560    0.051907    0.153993    0.153993 ^ s1/X (fxmini_dom_or8)
                0.050000    2.000000    2.000000   clock clk (fall edge)
                           -0.069757    1.930243   library setup time
  ```
  (evaluate: `rising_edge` cell_rise, then s2/A0's `setup_falling`
  rise_constraint against the CLK fall). The precharge path is the mirror image:
  `Startpoint: s1 (falling edge-triggered ...)`, `v s1/X` 0.163055 at 2.163055
  (`falling_edge` cell_fall), captured at `clock clk (rise edge)` 4.000000 with
  `-0.052407 library setup time` (`setup_rising` fall_constraint).
* **Hold** (`hold_rising` fall_constraint): the precharge fall of s1/X launched at
  the CLK fall (2.0) is checked against the CLK **rise at 0.0**:
  `clock clk (rise edge)` 0.000000, `0.261296 library hold time`,
  `1.901759 slack (MET)`. A rising input has no hold check: the min report to a
  rising s2/A0 is `No paths found.`
* **Data arc** (static gate into a domino input): `v A (in)`,
  `^ u_inv/Y (mini_inv)`, `^ s1/A0`, `^ s1/X (fxmini_dom_or8)` 0.124473 (the
  A0->X positive-unate cell_rise), ending at s2 with `setup_falling` against the
  fall at 6.0.
* **Minimum pulse width**: `report_check_types -min_pulse_width -verbose
  -max_count 20` gives, per CLK pin, `Check: sequential_clock_pulse_width` with
  `required pulse width (high)` = the `rise_constraint` (s1/CLK 0.408889) and
  `required pulse width (low)` = the `fall_constraint` (s1/CLK 0.204444).
  Without `-max_count` only the worst one is printed.
* **dont_use** is read: `get_property <lib cell> dont_use` is 1 for s1, s2 and 0
  for the inverter.

Planted errors (each on a copy of the Liberty text made by the test):

* (i) `test_planted_clk_arc_combinational`: s1's two CLK->X groups turned into
  `timing_type : combinational; timing_sense : positive_unate;`: then
  `PIN s1/X 1`, `PIN s2/A0 1`, `PIN s2/X 1`, and the three dom->dom reports
  (evaluate setup, precharge setup, hold) each print `No paths found.`
* (ii) `test_planted_hold_halved`: s2/A0's hold_rising table halved: library hold
  time 0.261296 -> 0.130648, slack 1.901759 -> 2.032407 (= + 0.130648).
* (iii) `test_planted_mpw_removed`: the CLK `min_pulse_width` groups removed: the
  pulse-width report is empty.

**DCVS limitation** (`test_dcvs_model`, `mini_dcvs.v`): inputs launched at the
clock fall (`dcvs.sdc`, `set_input_delay 0.5 -clock clk -clock_fall`) are
hold-checked against that same fall:
`clock clk (fall edge)` 2.000000 launch, `clock clk (fall edge)` 2.000000 capture,
`0.103333 library hold time`, `0.396667 slack (MET)`: a real check. Launched at
the clock **rise** (`dcvs_rise.sdc`, no `-clock_fall`) the data changes during
evaluate (4.5 ns, evaluate is 4-6 ns), but OpenSTA compares `hold_falling` with the
**previous** fall: launch `clock clk (rise edge)` 4.000000, capture
`clock clk (fall edge)` 2.000000, `2.396667 slack (MET)`: the violation is not
seen. Hence: **complementary DCVS inputs must be launched on the falling edge** (in SDC:
`set_input_delay ... -clock_fall`; on chip: from latches/flops that change in
precharge), and a design must not rely on STA to catch a rising-edge launch.
Paths run through a DCVS cell by its data arcs (section 8): `report_checks -from
A -to X` gives `A (in)`, `g/A`, `^ g/X` with the A->X (when B) cell_rise;
`-from A_N -to X_N` the larger of A_N->X_N when B and when B_N; with
`set_case_analysis` on B and B_N, the arc of that state (`test_dcvs_model`,
`test_dcvs_worst_state_either_order`). Before issue 15 these reports printed
`No paths found.`

The committed Liberty (the three corners) is run through the same tests with
`real_dom.v` / `real_dcvs.v` (fustr_hd__dom_or8_1 -> fustr_hd__dom_or4_1 A0,
sky130_fd_sc_hd__inv_1 from the kit Liberty of the same corner), plus
`test_liberty_text_model`, which checks every dynamic cell's text against
section 2.

## 5. Synthesis and place-and-route

The dynamic cells are `dont_use : true`: synthesis must never pick them; they are
instantiated by hand (hand-written netlists, `blocks/`).

* Yosys `dfflibmap` honours `dont_use` (checked, Yosys 0.69, throw-away
  Liberty with one flip-flop cell): with `dont_use : true` it refuses the cell
  (`ERROR: FF ... cannot be legalized: D flip-flops are not supported`), without
  it `cell dffdu ... is a direct match for cell type $_DFF_P_`.
* Yosys `abc -liberty`: **not checked**. Runs on throw-away Liberty files (inv,
  nand2 and an or4 with and without `dont_use`) ended with `ABC failed with status
  B` / `ABC script did not complete successfully` before any mapping, for reasons
  not resolved; no claim is made here. The domino cells carry no `function`, so ABC
  has no logic to map them to in any case. Note (toolchain notes): `abc -liberty`
  aborts on a library without a 2-input gate; synthesise with the kit's Liberty.
* OpenROAD: the resizer groups cells by function (`report_equiv_cells`) and may
  resize or buffer around instances; the hand-placed dynamic instances must be
  `set_dont_touch` (instances and their nets), and the cells listed in
  `DONT_USE_CELLS` in an ORFS flow. Not checked in this change.

## 6. Independent check of the constraint and pulse-width entries

`python3 -m fustr.char.indep --row ROW` (run by `make char` after the arc recheck,
so in CI for both rows) checks every constraint and min-pulse-width entry type of
the cells in `bench.yaml` `indep.cells` (dom_or8_1 and dcvs_and2_1; hd238 has no
DCVS cell, so dom_or8_1 only) in each of the three Liberty files. It shares no
simulation code with the characteriser (no `libchar`, `batch`, `stim`,
`spice.Deck` or `benches`): its decks are plain SPICE text (the corner's section
of the kit's model file, the R+C extracted netlist, ideal PWL sources, 1 fF on
every output), one ngspice process and one thread each, judged by `.meas`
results on the criteria of section 3 as the Liberty states them. The limits are
read from `bench.yaml` (`liberty.glitch_frac`, `settled_frac`, `pushout`,
`min_precharge.*`), the one place they are stated.

Each entry at table point (0, 0) is simulated at tau = value + d, which must pass,
and at tau = value - d, which must fail, with d = max(0.25 |value|, 25 ps): the
true boundary must lie within d of the written value. A table halved or doubled
is caught wherever |value| >= 50 ps; a difference smaller than d, or an error at
other table points, is not. The verdict fails on any run that did not run, was
not measured or got the other result, and on a missing cell or Liberty file.
`tests/test_char_indep.py` drives every judgement with synthetic values, and
checks dom_or8_1 at tt and ss with two planted faults in a copy of the tt Liberty
(hold_rising halved, min pulse high doubled): the verdict fails, and only on the
planted entry. Keeper-bias cells (domkb_*) are refused as input: the check does
not derive the bias.

Run: `make char-both` on the issue-16 tree (parent commit 93a5c3d), host `vm`
(8 cores), 2026-12-17: hd272 90 runs, hd238 30 runs, 0 problems (verdict PASS).
The tt rows of hd272 (values and taus in ns):

| cell | entry | value | tau +d: result | tau -d: result | measured at -d |
|---|---|---:|---|---|---|
| dom_or8_1 | A0 setup_rising fall | -0.0827 | -0.0577 PASS | -0.1077 FAIL | X peak 1.799 V |
| dom_or8_1 | A0 hold_rising fall | 0.1127 | 0.1409 PASS | 0.0846 FAIL | X 0.000 V at the window end |
| dom_or8_1 | A0 setup_falling rise | 0.1235 | 0.1544 PASS | 0.0926 FAIL | X peak 0.773 V |
| dom_or8_1 | CLK min_pulse_width rise | 0.1388 | 0.1736 PASS | 0.1041 FAIL | X peak 0.762 V |
| dom_or8_1 | CLK min_pulse_width fall | 0.0978 | 0.1228 PASS | 0.0728 FAIL | X 1.794 V, node 0.617 V |
| dcvs_and2_1 | A setup_rising rise | -0.0238 | 0.0012 PASS | -0.0488 FAIL | delay 214.9 / ref 174.1 ps |
| dcvs_and2_1 | A setup_rising fall | -0.0194 | 0.0056 PASS | -0.0444 FAIL | delay 180.1 / ref 143.1 ps |
| dcvs_and2_1 | A hold_falling rise | -0.0816 | -0.0566 PASS | -0.1066 FAIL | other output 0.532 V |
| dcvs_and2_1 | A hold_falling fall | -0.0614 | -0.0364 PASS | -0.0864 FAIL | other output 0.673 V |
| dcvs_and2_1 | CLK min_pulse_width rise | 0.1733 | 0.2166 PASS | 0.1300 FAIL | X peak 0.822 V |
| dcvs_and2_1 | CLK min_pulse_width fall | 0.0789 | 0.1039 PASS | 0.0539 FAIL | X 1.800 V, node 0.450 V |

(A_N has A's tables with rise and fall exchanged; its rows agree.) Not checked
here: the other cells' constraint entries, table points other than (0, 0), and
the domkb cells.


## 7. Input pin capacitance per phase

What an input costs its driver depends on what the cell does while the input
moves: a domino data input that rises during evaluate discharges the dynamic
node, whose fall couples back into the rising gate (Miller effect), so its
driver sees more charge than in precharge. The Liberty's `rise_capacitance` and
`fall_capacitance` of every input are therefore the **largest** over every
condition in which the input may legally switch by section 1, each measured as
the charge its ideal source delivers over one edge (`input_slew`, 80 ps) / VDD,
each condition and edge its own transient on the R+C extracted cell
(`fustr.char.libchar.pincap_plan` / `Char.pincaps`; the conditions are data,
`bench.yaml` `pincap`):

| input | phase (CLK) | edges measured | other inputs |
|---|---|---|---|
| domino data Ai | precharge (low) | rise, fall | all low; all high |
| domino data Ai | evaluate (high, risen 0.9 ns before the edge) | rise only (a fall in evaluate is not legal) | all low (the rise discharges DYN); all high (DYN already discharged) |
| DCVS rail (A, A_N, ...) | precharge (low) only: the rails are stable through evaluate | rise, fall | every vector of the other true inputs; the pin's complement rail held, and switching the other way at the same time |
| CLK (domino, DCVS) | its own edges | rise, fall | every function vector (`cellinfo.vectors`), held through the edge: the all-low one (domino: nothing evaluates) and the evaluating ones |
| static input | — | rise, fall | every vector of the other inputs |

Written per pin: each of `rise_capacitance` / `fall_capacitance` with a comment
naming the condition that gave it (`/* rise_capacitance: CLK high, other inputs
low, A0 rising (evaluate, discharges DYN) */`), and `capacitance` = their mean,
the kit's rule (sky130_fd_sc_hd__tt_025C_1v80.lib: capacitance = (rise + fall) /
2, to its rounding, on all 1311 input pins; OpenSTA uses the per-edge values
where they are given). The datasheet's pin table gives the same values and
conditions and the largest of each phase. A condition that was not measured, a
value that is not a finite capacitance > 0, or a record without its condition is
an error of the run, never a 0 (`select_pincaps`, `liberty.pin_cap_lines`).

Measured (run `python3 -m fustr.char --row hd272 --mag /work/main/build/hd272/mag
-j 2 inv_1 dom_or4_1 dcvs_xor2_1` on commit 8275304, host `vm`, 2026-12-18; fF,
rise / fall; "before" is the committed Liberty of 66a90fd, which ramped every
input with CLK low and the other inputs low, and reproduces on this extraction):

| corner | cell, pin | before | precharge (largest) | evaluate rise | written (C) |
|---|---|---|---|---|---|
| tt | dom_or4_1 A0 | 0.683 / 0.745 | 0.737 / 0.737 (rise 0.683 with the other inputs low) | 1.054 | 1.054 / 0.737 (0.895) |
| tt | dom_or4_1 A2 | 0.743 / 0.803 | 0.794 / 0.794 | 1.120 | 1.120 / 0.794 (0.957) |
| tt | dom_or4_1 CLK | 1.979 / 1.963 | inputs low 1.978 / 1.965 | evaluating vector 2.261 / 2.227 | 2.261 / 2.227 (2.244) |
| tt | dcvs_xor2_1 A | 1.364 / 1.363 | A_N held 1.364 / 1.364; A_N switching 1.619 / 1.620 | — | 1.619 / 1.620 (1.619) |
| tt | dcvs_xor2_1 CLK | 2.664 / 2.629 | — | evaluating vectors, largest 2.726 / 2.686 | 2.726 / 2.686 (2.706) |
| ss | dom_or4_1 A0 | 0.692 / 0.747 | 0.735 / 0.735 | 1.026 | 1.026 / 0.735 (0.881) |
| ff | dom_or4_1 A0 | 0.681 / 0.750 | 0.744 / 0.744 | 1.076 | 1.076 / 0.744 (0.910) |

The evaluate rise of a domino data input is 1.40-1.45x its precharge value at
the three corners (1.48-1.58x the rise written before). A DCVS rail whose complement
switches with it (the usual case) loads its driver up to 19 % more than with the
complement held (dcvs_xor2_1 A; B 1.5 %): the coupling between the two rails
counts twice. dom_or4_1's CLK is 14 % heavier with an evaluating vector than
with the inputs low; dcvs_xor2_1's largest is 2.3 % over its all-zero vector;
domkc_or16_1's is lighter with an evaluating vector (tt, `Char.pincaps` alone
on the same commit: 5.921 / 5.887 against 6.085 / 6.077 with the inputs low),
and the inputs-low value is written: the selection follows the numbers.
Not covered: one input slew only (as the kit's single value per edge);
an input that moves during the CLK edge itself; the other cells and the hd238
row are measured by the full run, not by the run above.

## 8. DCVS data arcs (issue 15)

Until issue 15 a DCVS cell had arcs from CLK only: STA could not time a path from
an input rail that arrives during evaluate (the dual-rail monotonic drive of
section 1). Now every input rail has an arc to each output rail it can make
evaluate.

**Which arcs: derived, not typed.** `fustr.char.cellinfo.dcvs_arcs(cell)` reads
the transistor list of `fustr/circuits.py` at switch level: the dynamic rails are
the drains of the CLK-gated precharge pfets (D1 -> X, D0 -> X_N through the output
inverters); in evaluate an nfet conducts when its gate is high. For every input
rail r and every state of the other inputs (each settled at 0 or 1: one of its
rails high), with r's pair both low no rail is discharged, and with r high the
rail of output o is: then r -> o is an arc in that state. The output must be the
one the cell's function gives for the completed vector, and never both rails
(else the derivation refuses the cell: `ValueError`). This reads the circuit,
not the function: in dcvs_and2_1, B_N with A high discharges D0 through
B_N-N1-A, so B_N -> X_N (when A) is an arc although the function alone would
call X_N settled by B_N; B with A_N high is no arc (A_N has already discharged
D0 alone). `tests/test_dcvs_arcs.py` compares the derivation with truth tables
written out by hand for the four cells (a swapped `when`, a flipped sense, an arc
more or less fail it; the mutations of gate `char.dcvs_arcs` must be caught).

| cell | data arcs (one per state) | X: timing groups, related pins | X_N: timing groups, related pins |
|---|---:|---|---|
| dcvs_and2_1 | 6 | 2 -> 4: CLK -> CLK, A, B | 2 -> 6: CLK -> CLK, A, A_N, B_N |
| dcvs_xor2_1 | 8 | 2 -> 6: CLK -> CLK, A, A_N, B, B_N | 2 -> 6: CLK -> CLK, A, A_N, B, B_N |
| dcvs_xor3_1 | 24 | 2 -> 14: CLK -> CLK, A, A_N, B, B_N, C, C_N | 2 -> 14: same |
| dcvs_mux2_1 | 16 | 2 -> 10: CLK -> CLK, A0, A1, S, S_N | 2 -> 10: CLK -> CLK, A0_N, A1_N, S, S_N |

(Before: the two CLK groups, `rising_edge` and `falling_edge`, on each output.)
Every rail of every input has at least one arc; the arcs are the same at every
corner (derived from the circuit), so the three corner files stay congruent.

**Bench** (`Char.dcvs_data_tables`, every table point of the slew x load grid,
like the domino data arcs): CLK rises first (bench `input_slew`), every other
input settled at the arc's state from the start, the related input's two rails
low; 1 ns after the CLK edge the related rail rises at the table slew and the
arc's output rail rises. `cell_rise` and `rise_transition` (20-80 %) from the
input's 50 % to the output's 50 %, and `rise_power` (E(VDD) - C VDD^2 over the
edge) in an `internal_power` group with the same `when`. Rise only: the output
falls only by precharge (the CLK `falling_edge` arc).

**`when`: what OpenSTA does with it** (checked by running it: OpenSTA 3.1.0,
Fri Dec 18 2026 (UTC), host `vm`, scratch Liberty with one cell, inputs A B C,
output X without `function`, combinational A->X arcs of made-up constant
tables; the first, second, third and fourth points below are also
`test_opensta_takes_the_worst_when_and_the_state_under_case_analysis` and
`test_opensta_drops_an_unconditional_arc_beside_a_true_when` in
`tests/test_dcvs_arcs.py`; the `B|C` case, the warning, `read_sdf` and the
one-line file were seen by hand only):

* Without case analysis every arc of a pin pair is timed, whatever its `when`,
  and the report takes the largest: `when B` 0.1 and `when !B` 0.3 give 0.3, in
  either order of the groups.
* `set_case_analysis` on a pin named in a `when` disables the arcs whose `when`
  is then false: B = 1 gives 0.1, B = 0 gives 0.3; with only `when B` written,
  B = 0 gives `No paths found.` A `when` naming a pin with no case set stays
  enabled (`when : "B|C"` with B = 0: the arc is timed).
* An unconditional arc beside conditional ones of the same pins is a default:
  timed without case analysis (it joins the largest), dropped as soon as one
  conditional arc's `when` holds (`when B` 0.1, `when !B` 0.3, no `when` 0.5:
  B = 1 gives 0.1), used when none holds (no `when` 0.2 and `when B` 0.4: B = 0
  gives 0.2).
* `write_sdf` writes `(COND <sdf_cond> (IOPATH A X ...))` for an arc with
  `sdf_cond`; an arc with `when` but no `sdf_cond` becomes a plain `IOPATH`, and
  several of the same pins cannot be told apart by an annotator. `read_sdf` read
  back, without a message, what `write_sdf` wrote for dcvs_and2_1 from the CI run
  below (`(COND B_N (IOPATH A X_N ...))`, ...).
* A `when` naming a pin the cell does not have: `Warning 1130 ... when
  references unknown port B_N.`, and the arc is read as unconditional.
* (Side finding) A Liberty written on one line (every statement separated by a
  blank, no newline) is read without a message but yields no timing arc.

**The choice.** One arc per state, each with its `when` (the rails high in that
state: `"B&C_N"`) and an `sdf_cond` with the same rails in Verilog syntax
(`"B & C_N"`, the condition of the model's specify path); no unconditional data
arc beside them. In plain STA OpenSTA then times the worst of the states (the
largest table, as a single worst-case arc would give); under case analysis on
the rails, the state's own table; an unconditional arc would be silently dropped
under case analysis and is ambiguous in SDF. The states differ by up to a few
per cent: dcvs_and2_1 tt, CI tables (80 ps, 4 fF), A_N -> X_N 197.6 ps when B and
213.6 ps when B_N (with B_N high, D0 also carries N1 and A's drain); CLK -> X_N
212.3 ps (`python3 -m fustr.char --row hd272 --mag /work/main/build/hd272/mag
-j 2 --ci dcvs_xor2_1 dcvs_and2_1` on the tree of commit 3503f37, host `vm`,
2026-12-18; the views it wrote were not committed).

**Full tables, cost.** `python3 -m fustr.char --row hd272 --mag
/work/main/build/hd272/mag -j 2 dcvs_xor3_1 dcvs_mux2_1` (full mode, tree of
commit 3503f37 plus its tests, host `vm`, 2026-12-18, wall 962 s, verdict PASS,
OpenSTA on the written views included; the views and reports it wrote were
restored, not committed): at tt, 80 ps and 4 fF, the 24 data arcs of dcvs_xor3_1
take 272-341 ps (CLK -> X / X_N 311 / 335 ps), the 16 of dcvs_mux2_1 231-279 ps
(CLK 242 / 279 ps); one rail's states differ by up to 8 % (dcvs_mux2_1 A0 -> X
231.3 ps when A1_N&S_N, 249.9 ps when A1&S_N: A1 high hangs Q1 on D1). At ss the
60 fF column of dcvs_xor3_1 did not settle in the window and was re-run with the
3x window (`retried_points`, one key per arc and state), as its CLK arcs were
before. The data tables cost 3600 transient analyses and 494 CPU s (dcvs_xor3_1,
three corners, plus 1200 analyses and 204 s of that retry) and 2400 analyses and
241 CPU s (dcvs_mux2_1); for the four DCVS cells (54 arcs x 25 points x 3
corners) about 4050 analyses more per `make char` of hd272 (hd238 has no DCVS
cell): reports/char_cost.md and the deterministic columns `cost --compare`
checks change with the next run.

**Verilog.** The models carry the same arcs as conditional specify paths,
`if (B_N) (A => X) = (rise, rise);` (the tt value at the bench slew and load),
the condition the arc's `sdf_cond`; `tests/test_dcvs_arcs.py` compares the
(from, to, condition) of every delay arc of the tt Liberty with the specify
paths of the model, for written pairs and for the committed views.

**OpenSTA on the cell model** (`test_dcvs_model`, mini and the three corners;
`test_dcvs_worst_state_either_order`; the corner cases were run on copies of the
committed files with dcvs_and2_1 and dcvs_xor2_1 replaced by the CI run's cells,
since the committed ones have no data arcs yet): `report_checks -from A_N -to X_N`
gives one path `A_N (in)`, `g/A_N`, `^ g/X_N` whose delay is the larger of the
A_N->X_N `when B` / `when B_N` tables at the reported slew and load, in both orders
of the two tables; with `set_case_analysis` 1/0 on B/B_N, the `when B` table, and
the other way round the `when B_N` one. The pin's reported slew is OpenSTA's
largest over every rising arc into it (the CLK arc's too), so it is only checked
to be at least the arc's `rise_transition`.

Not done, and limits:

* States in which another input has not arrived yet (both its rails low) are not
  measured and have no `when`: an arc that also exists there (dcvs_and2_1
  A_N -> X_N with B still null) is timed by its settled states; with fewer
  internal nodes attached its delay is expected to be no larger, but that was
  not simulated.
* A path that needs two rails (dcvs_and2_1 A -> X_N when B_N, B_N -> X_N when A)
  is timed from each rail by its own arc; STA's largest arrival is right for the
  later of the two. Where two paths complete the same rail (X_N through A_N, or
  through B_N and A), the output rises with the earlier; STA takes the larger
  arrival over all arcs: pessimistic for setup, and for hold the smallest
  arrival, which may come from an arc whose state does not hold.
* A rail that rises during evaluate must arrive early enough for its output to
  evaluate before CLK falls. The domino cells check that (`setup_falling`
  rise_constraint); the DCVS cells have no such check: their `setup_rising` /
  `hold_falling` tables are for complementary inputs, and OpenSTA checks an
  arrival during evaluate against the **next** CLK rise (section 4). A late
  dual-rail input is not caught by STA. Adding a `setup_falling` check to the
  DCVS inputs is a change of the constraint benches, outside this change.
* The committed views (`views/hd272`) were written before this change: they
  have no DCVS data arcs until `make char` rewrites them. Until then
  `test_every_input_of_every_logic_cell_has_an_arc` (hd272, three corners),
  `test_dcvs_model` (tt, ss, ff) and `test_liberty_text_model` (the four DCVS
  cells at each corner) fail on them.

`python3 -m fustr.xcheck` (fustr/xcheck/README.md, issue 15 item 5) checks every
constraint and pulse-width entry of every clocked cell (every data pin on its own
table, every vector of the other DCVS inputs) at the three diagonal table points,
at value + d and value - d on the criteria of section 3, beside every other entry
type of the Liberty; its results: reports/xcheck_<row>.md.
