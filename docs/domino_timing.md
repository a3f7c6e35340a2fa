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
* DCVS inputs (A/A_N, B/B_N, ... complementary, from static logic) must be stable
  through the whole evaluate phase: each side is a precharged rail with its own
  NMOS tree and a keeper gated by its own output, so a change of either polarity
  during evaluate opens the other tree as well and discharges the second rail:
  X and X_N both end high until the next precharge.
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
`falling_edge` arc (`cell_fall`, precharge) from CLK, no `function`, and **no
data->X arcs**: the inputs are not allowed to move during evaluate, so no path
may pass through the cell; each input has `setup_rising` and `hold_falling`
groups with both `rise_constraint` and `fall_constraint` (either polarity must be
settled before CLK rises and held until CLK has fallen). CLK has the same
`min_pulse_width` group; the cell is `dont_use`.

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
seen. Hence: **DCVS inputs must be launched on the falling edge** (in SDC:
`set_input_delay ... -clock_fall`; on chip: from latches/flops that change in
precharge), and a design must not rely on STA to catch a rising-edge launch. No
path runs through a DCVS cell (`report_checks -from A -to X`: `No paths found.`).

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


`python3 -m fustr.xcheck` (fustr/xcheck/README.md, issue 15 item 5) checks every
constraint and pulse-width entry of every clocked cell (every data pin on its own
table, every vector of the other DCVS inputs) at the three diagonal table points,
at value + d and value - d on the criteria of section 3, beside every other entry
type of the Liberty; its results: reports/xcheck_<row>.md.
