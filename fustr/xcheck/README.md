# fustr.xcheck: the independent checker of the Liberty files

Issue 15, item 5. `python3 -m fustr.xcheck` re-simulates the entries of every
Liberty file (`views/hd272/lib/*.lib`, `views/hd238/lib/*.lib`, three corners
each) with plain SPICE decks it writes itself, and fails beyond the stated
tolerances. It shares no bench or measurement code with `fustr.char`: it imports
`fustr.char.liberty.parse` (the Liberty reader) and reads the extraction record
`build/<row>/char/ext/<cell>/nets.json` and the R+C netlist it names: those are
its inputs. Nothing of `libchar`, `benches`, `spice`, `stim`, `batch`, `indep` is
imported; the criteria and every number are in `xcheck.yaml`.

```
python3 -m fustr.xcheck [--row hd272] [--row hd238] [--corner tt] [--cells inv_1 ...]
                        [--lib FILE --row ROW] [--ext DIR] [-j N] [--report]
                        [--json FILE] [--no-cache] [--cached-only]
python3 -m fustr.xcheck --ci       # the CI subset of xcheck.yaml `ci`
make xcheck                        # both rows, every corner -> reports/xcheck_<row>.md
make xcheck-ci                     # tests/test_xcheck.py (the subset and the planted faults)
```

Exit status 0 only when every check ran and passed. A Liberty file that does not
parse or has a unit, header or table the reader does not know, a missing
extraction record or netlist, a cell the checker cannot drive (a bias pin whose
voltage the Liberty does not state), an ngspice run that did not complete and a
measurement ngspice could not make are failures, each a row with its message,
never a pass.

## Files

| file | what |
|---|---|
| `xcheck.yaml` | every setting: simulation options, time steps, windows, vector policy, tolerances (with why), constraint offsets and pass limits, the CI subset |
| `libread.py` | Liberty -> tables, pin capacitances, leakage states (units converted; the corner's model section, temperature and VDD from the file's header, checked against `fustr/char/bench.yaml` `corners`) |
| `logic.py` | the cell's pins and function (from `fustr.circuits`, the specification), a Boolean evaluator for functions and `when` strings, the input vectors |
| `deck.py` | the deck writer (one `.lib <kit>/combined/sky130.lib.spice <corner>`, the extracted subcircuit, many copies each with its own PWL sources, supply source and loads, `.meas` lines, `.save` of what they read) and the runner (one ngspice process, `set num_threads=1` and `OMP_NUM_THREADS=1`) |
| `plan.py` | delay, transition, internal power, timing sense, pin capacitance and leakage checks |
| `cons.py` | setup/hold and min_pulse_width checks (value +- d) |
| `run.py` | planning, the dask `LocalCluster` (one worker process per core of `os.sched_getaffinity`, or `-j`; one ngspice per worker), progress `deck i of n`, judging, one-screen summary, JSON |
| `report.py` | `reports/xcheck_<row>.md` |

## What is simulated

Each table is checked at three points: the smallest index, the middle one, the
largest (for 2-D tables the three diagonal points `[0,0]`, `[mid,mid]`,
`[last,last]`). Every copy of the cell has ideal linear ramps (the 20-80 % slew of
the index is 60 % of the ramp), a capacitor of the load index on every output,
VPWR and VPB on one source per copy, VGND and VNB at 0 V.

* **cell_rise, cell_fall, rise_transition, fall_transition** (delay 50 %-50 %,
  transition 20-80 %, the Liberty's thresholds): combinational arcs: the related
  pin ramps up and later down with the other inputs at a vector (CLK high from
  the start on a clocked cell); `rising_edge` / `falling_edge` arcs from CLK: the
  vector set first, CLK ramps up (evaluate) and down (precharge). The table is
  compared with the output edge of its direction (a `rising_edge` group's
  `cell_fall` has no such edge: failure).
* **Worst over vectors.** Every vector for which the output responds is simulated
  (`all_vectors_max_inputs`: every vector up to 4 true inputs; wider cells: all
  low, all high, each input alone high, each alone low; domino evaluate: each
  input alone high and all high, the single pull-down path being the slowest) and
  the Liberty value is compared with the **largest** (delay, transition, power).
  The message names the worst vector and the best one, so a table taken on the
  best vector shows as such.
* **timing_sense** of every combinational arc: the direction of the output on a
  rising related pin over every vector and point (positive, negative, non-unate)
  against the Liberty's.
* **rise_power, fall_power** (pJ), defined as `fustr/char/libchar.py` documents
  the Liberty convention: the energy drawn from the supply (VPWR + VPB) from
  0.1 ns before the input ramp starts to 0.1 ns before the next edge's ramp
  starts, minus C_load x VDD^2 when the output rises (the energy stored in the
  load), as is when it falls. The clock pin's own power (`internal_power` of pin
  CLK, no related pin): the same integral per CLK edge with every output quiet
  (domino: all inputs low).
* **rise_capacitance, fall_capacitance** (pF): the charge the pin's source
  delivers over its ramp (80 ps slew) and 2 ns after, / VDD; the largest over the
  phases the pin may switch in: static: every vector of the other inputs; domino
  data pin: precharge (others all low / all high) and evaluate (others low: the
  rise discharges the node; others high) with a rise and, after it, a fall (a
  fall during evaluate after the hold time is allowed, `hold_rising`); CLK: every
  vector; DCVS data pin: precharge only (inputs must be stable in evaluate), every
  vector of the other true inputs, its complement held high. `capacitance` must
  lie between the worst rise and the worst fall (within the tolerance).
* **leakage_power** per `when` state (nW): every input vector (with CLK low and
  high on clocked cells) for which the `when` expression holds (outputs from the
  function: domino X = CLK & OR, DCVS X/X_N = CLK & f / CLK & !f), the state set at
  t = 0 and CLK raised at 0.3 ns, the mean supply power over 1.8-2.0 us (Gear, 1 ns
  largest step; dynamic nodes in evaluate settle over microseconds); the two
  halves of that window must agree (else: "still settling", a failure). Compared
  with the largest state; a negative Liberty value is a failure by itself.
* **Setup/hold** (`setup_rising`, `hold_rising`, `setup_falling` of domino data
  pins; `setup_rising`, `hold_falling` of DCVS pins, both tables) and
  **min_pulse_width** (high = `rise_constraint`, low = `fall_constraint`) at the
  three diagonal points: simulated at value + d (every vector must pass) and at
  value - d (at least one must fail), d = max(0.15 |value|, 20 ps, 0.02 x (full
  ramp of the data edge + of the CLK edge)); pass criteria as
  `docs/domino_timing.md` section 3 states them (written out in `cons.py`'s
  docstring; limits 10 % push-out, 0.10 VDD glitch above the quiet reference,
  0.90 VDD settled, window 2 ns after the CLK ramp). Every data pin is checked on
  its own table (the Liberty copies the slowest input's to every pin); DCVS: every
  vector of the other true inputs, the pin and its complement switching together.
  A pulse-width entry at the full ramp of its CLK slew (the narrowest pulse that
  exists) is checked at + d only.

## Tolerances (xcheck.yaml `tolerance`) and why

`|Liberty - simulated worst| <= rel x |simulated worst| + abs`:

| entry | rel | abs | why |
|---|---:|---:|---|
| delay | 5 % | 2 ps | same netlist, models, ramps and thresholds; the residue is integration (inv_1 at 20 ps slew: 1 % at a 5 ps step) |
| transition | 5 % | 2 ps | as delay |
| power | 10 % | 0.5 fJ | energies of a few fJ integrated over 4 ns |
| capacitance | 5 % | 0.02 fF | a charge integral; 0.02 fF is 1 % of the smallest pin |
| leakage | 10 % | 0.001 nW | 0.55 pA at 1.8 V; a sign flip of the smallest state (0.0033 nW) moves it by 0.0066 nW |

Each fault kind moves a value far past these: a factor of 2 (100 %), a halved
capacitance (-50 %), a rise/fall swap on inv_1 (cell_rise/cell_fall 1.8 at the
first point, transitions 2.4), the best vector for the worst (dom_or4_1 CLK->X
evaluate: 21 % apart at the first point), a sign flip. Constraints: d is 15 % of
the value (at least 20 ps, at least 2 % of the two ramps: the characteriser's
bisection resolution is span / 64, about 4 % of the ramps at 1.5 ns slews); a
doubled or halved entry, or setup and hold exchanged, is further off than d.
No tolerance was widened to pass a finding.

## Planted faults (tests/test_xcheck.py)

Each is applied by the test to a copy of `views/hd272/lib/fustr_hd__tt_025C_1v80.lib`
(the product has no switch for it); the checker must give a failing row, absent
from the run on the unmodified file, naming cell, pin, entry and point (the messages below
are those of the run on the Liberty before its R+C regeneration; the numbers in them move
with the Liberty, the test checks that each fault fails):

| fault | planted | message that caught it (one per point; the first shown) |
|---|---|---|
| a table scaled by 2 | inv_1 Y<-A cell_rise, every value x 2 | `fustr_hd__tt_025C_1v80 inv_1 pin Y related A cell_rise at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.0768 ns, simulated worst 0.03831 ns (vector -): +100.5 % > tolerance 5 % + 0.002 ns` (+2 more points) |
| cell_rise and cell_fall swapped | inv_1 Y<-A: the two tables' names exchanged | `fustr_hd__tt_025C_1v80 inv_1 pin Y related A cell_rise at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.02175 ns, simulated worst 0.03831 ns (vector -): -43.2 % > tolerance 5 % + 0.002 ns` (+2 more points) |
| rise_transition and fall_transition swapped | inv_1 Y<-A: the two tables' names exchanged | `fustr_hd__tt_025C_1v80 inv_1 pin Y related A rise_transition at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.01349 ns, simulated worst 0.03265 ns (vector -): -58.7 % > tolerance 5 % + 0.002 ns` (+2 more points) |
| timing_sense flipped | inv_1 Y<-A negative_unate -> positive_unate | `fustr_hd__tt_025C_1v80 inv_1 pin Y related A timing_sense at all points checked: Liberty positive_unate, simulated negative_unate (output on a rising A, 1 vector(s) x 3 point(s))` |
| setup and hold swapped | dom_or4_1 pin A0: timing_type setup_rising <-> hold_rising | `fustr_hd__tt_025C_1v80 dom_or4_1 pin A0 related CLK hold_rising fall_constraint at [0,0] data slew 0.02 ns, CLK slew 0.02 ns: Liberty -0.06743 ns, d 0.02 ns: at value+d = -0.04743 ns FAILS for vector others low (X 0.0 V at the window end; 1 of 1 vectors fail): the Liberty value is optimistic; at value-d = -0.08743 ns fails for vector others low (X 0.0 V at the window end)` (+2 more points) |
| a min over the input vectors where the max belongs | dom_or4_1 X<-CLK rising_edge cell_rise: at the three checked points the least CLK->X delay over the evaluating vectors (all inputs high) as the checker measured it, in place of the slowest (one input high) | `fustr_hd__tt_025C_1v80 dom_or4_1 pin X related CLK cell_rise (rising_edge) at [0,0] slew 0.02 ns, load 0.001 pF: Liberty 0.10707 ns, simulated worst 0.13539 ns (vector A0=1 A1=0 A2=0 A3=0), best 0.10707 (vector A0=1 A1=1 A2=1 A3=1): -20.9 % > tolerance 5 % + 0.002 ns` |
| a capacitance halved | inv_1 pin A rise_capacitance / 2 | `fustr_hd__tt_025C_1v80 inv_1 pin A rise_capacitance at worst over phases: Liberty 0.87 fF, simulated worst 1.753 fF (others -): -50.4 % > tolerance 5 % + 0.02 fF` |
| a leakage state's sign flipped | inv_1 leakage_power when A: value negated | `fustr_hd__tt_025C_1v80 inv_1 pin - leakage_power when A at 1 state(s): Liberty -0.005822 nW, simulated worst 0.0058224 nW (A=1): -200.0 % > tolerance 10 % + 0.001 nW; the Liberty value is negative (leakage is never negative)` |

## Cost

CI subset (inv_1, dom_or4_1, dcvs_xor2_1, hd272 tt; `python3 -m fustr.xcheck --ci -j 2` on commit 66a90fd + this package, host `vm`, 2026-12-18): 17 ngspice runs, 537 cell copies, **512 s ngspice CPU** (+ ~30 s of the 3 leakage decks stored by the run before), 261 s wall on 2 workers. `python3 -m pytest -q tests/test_xcheck.py` with those results stored: 32 tests then (34 now: two fast ones added after), 89 s wall (the planted setup/hold swap re-runs the constraint decks of dom_or4_1 A0; the crash test one ngspice run).
Decks whose text, netlist, model file and init file are unchanged reuse the
stored result of an earlier run (`build/xcheck/cache`, keyed by their digest;
`--no-cache` runs all), so the planted-fault tests run only the decks a fault
changes (the constraint decks of the pin whose setup/hold tables were swapped).

## Not checked

* Points whose output has not switched within `settle` (4 ns after the ramp) are failures
  "not measured", not a finding about the Liberty: seen on dcvs_xor3_1 at ss, `[4,4]` (1.5 ns,
  60 fF). The window must grow for those (a re-run of every deck: it is in each deck's text).

* domkb_or8_1 (keeper-bias cell): the Liberty does not state the VBK bias its
  tables were taken at; the cell is a failure row ("bias pin"), not skipped.
* Table points other than the three diagonal ones; vectors of cells wider than 4
  true inputs beyond the reduced set above; `cell_leakage_power` (the mean of the
  states) and `max_capacitance`.
* The figures of reports/char.md and the datasheets that are not Liberty entries
  (keeper ratio, UNG, junction current, minimum precharge pulse of the report,
  kit comparison): issue 15 item 5 names them; this package checks the Liberty
  entries only.


## Accuracy of the checker itself

At the fastest points the time step limits it: inv_4 at ff (slew 20 ps, 1 fF) has a
6.5 ps fall transition, which the 5 ps step measures as 7.7 ps (-15 %, passing on the
2 ps absolute term); delays and transitions of 20 ps and more are within ~1-2 %
(inv_1, tt: 1 ps-step reference). The netlists are those `fustr.char.extract` writes
(R+C, with resistors). Known limits of the checker's own model, listed with its findings:
the DCVS arcs it derives from the Boolean function miss an arc that exists in the
dual-rail circuit (dcvs_and2_1 A -> X_N when B_N: A arriving with B_N high completes
X_N's path; the checker reports "no input vector makes X_N respond"); its DCVS
evaluate-state leakage is read 2 us after the edge, before the 250 us drift the
characteriser waits out (bench.yaml leakage), so its values run high there; it
measures a domino data pin's fall also in evaluate (after the hold time the Liberty
allows it), which the characteriser does not (docs/domino_timing.md section 7).

## The runs behind reports/xcheck_hd272.md and reports/xcheck_hd238.md

On the Liberty regenerated on the R+C extraction (issue 15; commit a146f74 and the
rail fix after it), host `vm`, 2026-12-18 05:00-05:40 UTC, 4 dask workers beside
other runs: hd272 tt, the cells inv_1 inv_4 buf_2 clkinv_2 tiehi tielo decap dom_or4_1
dom_or8_1 domkc_or8_1 dcvs_and2_1 dcvs_xor2_1 (55 decks, about 5 300 s of ngspice CPU
over the two invocations); reports/xcheck_hd272.md was then written from the stored deck
results (`--cached-only --report`). reports/xcheck_hd238.md is the earlier run's, on the
hd238 Liberty before the R+C regeneration, and says so (its re-run was stopped to leave
the cores to a CI run). Not run on the R+C Liberty (cost: a whole corner of
hd272 is ~7 300 CPU s): the other cells at tt, every cell at ss and ff, of both rows; a
row of the unmet list. An earlier run of this package on the Liberty before the R+C
regeneration (hd272 tt every cell, ss/ff 17 of 20; hd238 tt 14 of 16) found the
pin-capacitance, leakage and worst-vector faults that the regeneration fixed in part.

Its pass/fail decisions are listed with their mutations in
`tests/mutations/xcheck.yaml`: `python3 tests/mutate.py tests/mutations/xcheck.yaml`
caught 7 of 7 (3 gates, 10 s).
