# Fustr

A SKY130 (sky130A) standard-cell library for dynamic logic — footed domino OR gates,
keeper-controlled and bulk-driven-keeper variants, clocked DCVS gates and the static
cells around them — drawn in Magic on a 2.72 um row that abuts `sky130_fd_sc_hd`, and
(next) a Python retargeter that moves the cells to a denser 2.38 um row.

## Set-up and use

On a machine with the tools of `../shared/notes/toolchain.md` (magic, netgen, xschem,
klayout, ngspice; `$PDK_ROOT` with sky130A) two commands do everything:

```
make        # installs the Python packages (requirements.txt), builds and checks the library
make test   # the pytest suite
```

`make` installs what the project imports with `python3 -m pip install -r requirements.txt`
(PyYAML, pytest, networkx, klayout), then runs `python3 -m fustr.flow`: every cell is drawn
(.mag and GDS under `build/`), checked by Magic full DRC between two of our tap cells and in
abutment arrays (our cells with each other, in normal and flipped rows, and mixed with
`sky130_fd_sc_hd` cells read from `$PDK_ROOT`), by the kit's KLayout deck, by netgen LVS
against the xschem netlist, and by an XOR against every same-width kit cell. It prints a
summary table and writes `reports/hd272_signoff.md`; it exits non-zero if any check fails.

The test command CI runs (`.ci/run`) is `make test`, after every stage of the main job and
of characterisation and blocks:

```
make deps hd272 hd238 lef           # both rows rebuilt and signed off; LEF of both rows
make corpus-ci                      # 76 kit cells (hand-drawn, not ours) retargeted and verified
git diff --exit-code -- lef         # committed LEF equals the regenerated one
make char-both                      # both rows side by side: extraction, ngspice benches, Liberty,
                                    #   OpenSTA, recheck (= make char, make char ROW=hd238 MAG=build/hd238/mag)
git diff --exit-code -- views/*/lib # committed Liberty equals the regenerated one
make blocks-all                     # OpenROAD blocks of both rows side by side (= make blocks, make blocks-hs)
make mutants                        # every gate can fail: each mutation of tests/mutations/*.yaml caught
make test
python3 -m fustr.unmet              # last: the one list of what is not met or not built (make unmet)
```

`.ci/run` prints a timing line per stage, the total with the core count, and the CPU time
of all stages (user + system; on N cores the run cannot take less than that / N).

How the run uses the cores: characterisation of both rows (three corners, full tables) took
about 2 400 CPU s in the run of `reports/char_cost.md` (about 14 500 s before issue 13). Each
characterisation runs one worker process per core it may use (`os.sched_getaffinity`: a
`taskset` counts), one ngspice thread per run; every ngspice run asks a machine-wide gate first
(`fustr/char/gate.py`): it starts when a core of the mask is free and its estimated memory (150 MB
+ 0.8 MB per device instance, `gate` in `fustr/char/bench.yaml`; every run is one cell instance
now, measured peaks about 110 MB) fits in what the machine has available (MemAvailable), so a run
beside other work waits instead of being killed. Both rows' characterisations run at once and
share the gate. The four routed blocks of both rows also run side by side (`make blocks-all`).
Measured stage times are in the CI log and in "CI timing" at the end.

## Gates, and the proof that each can fail (`make mutants`)

Every pass/fail decision of the stages (a Magic DRC count, netgen's verdict, a KLayout count,
a LEF rectangle on its shape, a re-simulated arc within tolerance, a block's slack, ...) is a
small function that the stage calls and the tests call too; no verdict lives only inside a
`main`. Each has a test pair in `tests/test_gates_*.py`: a case just inside its limit that passes
and one just outside that fails, on each side and of each kind (DRC 0 / 1; LVS match / one W or
L one grid step off, two pins swapped, a pin missing, a device missing; LEF pin on its shape /
0.005 um off; SIZE equal / one grid step off; ...). The gate tests (`tests/test_gates_*.py`,
`tests/test_stages_*.py`) run no tool: netgen's output is recorded in `tests/fixtures/netgen/`
(`record.sh` re-records it), a tool's run is stood in by a script on PATH, layouts are written by
the test; the live damaged copies below run the real tools. The stage verdicts (`make hd272` /
`make hd238`: `flow.hd272_verdict`, `hd238_verdict`; sign-off, the KLayout deck's report, the LEF
check, characterisation, the Liberty recheck, blocks, the retargeter's command line and
verification, the unmet list) are functions with a pair per term and a missing, empty or garbled
input of each kind (`tests/test_stages_flow.py`, `tests/test_stages_views.py`). Bugs planted in
our code are patch files under `tests/planted/` (their first line says so), applied to a scratch
copy of the checkout by the test that must catch them (`tests/planted/README.md`); the product has
no switch for them.

LVS is netgen's unique match with no property error (netgen runs with the kit's setup,
`sky130A_setup.tcl`, whose MOSFET properties carry `tolerance {l 0.01} {w 0.01}`: W and L may
differ by 1 %), **and** every device's W and L equal to the nm in both netlists
(`fustr.signoff.wl_verdict`): the 1 % lets a 0.64 um device drawn 0.645 um through, **and**, for a
cell, the extracted `.subckt` ports in the schematic's order (`fustr.signoff.port_order_verdict`):
netgen matches pins by name, so two ports swapped in the `.subckt` line alone pass netgen while every
positional instance of the cell (a SPICE deck, an extracted parent) is wired wrong. `signoff.draw`
numbers each cell's ports in its schematic's `.subckt` order (`order_ports`; the kit's own .mag
number theirs in the order of the kit's spice), so the extracted netlist, and the LEF that Magic
writes from the .mag, list them in that order. The views' port orders are compared by tests, not
by the stage (`signoff.view_port_faults`, `tests/test_gates_signoff.py`): the committed Verilog
models (the kit's Verilog convention: outputs, then inputs, in schematic order, then VPWR VGND
VPB VNB) and Liberty pin groups (pg pins VPWR VGND VPB VNB, then the signal pins in schematic
order), and the committed LEF's PIN order (the schematic's). LEF and Liberty readers match pins by
name, so their order is checked for consistency only; the Verilog order is what a positional
instance in Verilog depends on. Block LVS (`fustr/blocks/check.py`) has the same two parts: netgen
with the kit setup over every subcell (a property error in any fails), then every device's W and L
to the nm against the routed netlist flattened through the cells' netlists
(`blocks.check.reference_spice`).

Live damaged copies (`tests/test_live_damage.py`, tool runs in `make test` on the cells of
`make hd272`; `tests/damage.py` makes the copies in tmp folders and is not part of the package):
each damage one step past its limit must fail the real check, and each undamaged copy (or the
damage just inside the limit) must pass it. Measured at commit 8653c37 (issue 28), host vm,
2026-12-17 22:15 UTC, `taskset -c 6,7`: 13 tests, 25 s with the 4 of `tests/test_damage.py`:

| damage (copy of a real cell) | size against the limit | check: message |
|---|---|---|
| inv_1: li gap 0.260 -> 0.165 um | li.3 0.17 um (`rules/sky130.yaml`): one grid step below | Magic drc(full) between taps: 2, "Local interconnect spacing < 0.17um (li.3)"; KLayout deck: li.3 1 (undamaged: 0 and no li.3) |
| LEF pin inv_1/A +0.005 um in x (also inv_1/Y -0.005 um in y, dcvs_mux2_1/A0 -0.005 um in x) | one grid step off its shape | LEF check (committed LEF vs build/hd272/gds): "li1 RECT (0.15, 1.035, 0.58, 1.365) is not on the layout shapes of net A" (unmoved copy: no error) |
| inv_1 nfet W 0.42 -> 0.424242 um (extracted netlist) | +1.01 % against netgen's 1 % | netgen: "property (W/L) errors"; at +0.99 % (0.424158) netgen matches and the cell LVS fails "device W/L differ" |
| inv_1 nfet L 0.15 -> 0.151515 um (extracted netlist) | +1.01 % | the same; at +0.99 % (0.151485) netgen matches, "device W/L differ" |
| inv_1 nfet drawn 0.005 um wider, W 0.42 -> 0.425 | +1.19 % | Magic DRC 0; netgen "property (W/L) errors" (LVS alone) |
| inv_1 pfet drawn 0.005 um wider, W 0.64 -> 0.645 | +0.78 %, inside netgen's 1 % | Magic DRC 0; netgen match; cell LVS "device W/L differ" (LVS alone) |
| inv_1 nfet drawn 0.005 um longer, L 0.15 -> 0.155 | +3.3 % | Magic DRC 0; netgen "property (W/L) errors" (LVS alone) |
| dcvs_mux2_1: A0 and A1 swapped in the `.subckt` line only | port order | netgen: match (pins by name); cell LVS: "port order differs: layout A1 A0_N A0 A1_N ... schematic A0 A0_N A1 A1_N ..." |
| dcvs_mux2_1: the port numbers of A0 and A1 swapped in the .mag | port order | Magic DRC 0; cell LVS: "port order differs" |
| dcvs_mux2_1: A0 and A1 swapped in the layout, port order kept | X = S ? A1 : A0 is not symmetric in A0/A1 | netgen: "Netlists do not match." |
| a block of two inv_1 (`blocks.check.lvs`): one nfet W +1.01 % | past netgen's 1 % | netgen "property (W/L) errors"; at +0.99 % netgen matches and block LVS fails "device W/L differ" |

netgen's tolerance, measured on inv_1's nfet (W 0.42, L 0.15): it compares |a - b| with 1 % of
their mean: +1.005 % matches, +1.01 % fails; -0.99 % matches, -1.00 % fails. The W/L check to the
nm was also run (a Python check, no tool) on the four routed blocks of a main build (or64,
allcells, or64_hs, allcells_hs): all equal.

KLayout markers: every marker of a deck run counts, in the cell it falls in or, if it falls in
none, against the run (`fustr.kdrc.attribute`, `flow.run_faults`); a unit the deck never saw
counts as "not run", never as 0.

`make mutants` (`python3 tests/mutate.py`; in CI) proves the tests can fail: for every gate of
`tests/mutations/*.yaml` it runs the gate's own tests on a scratch copy of the checkout
(`build/mutants/`), then applies each mutation alone (`always-pass`: the decision made to pass
whatever it gets; `one-step`: its limit loosened one step, in code or in a data file) and
requires a test to fail; a mutation whose text is not in its file exactly once, or that breaks
collection, is an error, not a catch. It prints `gates: N; mutations caught M/M`. The format is
in `tests/mutations/README.md`.

Measured in the clean-clone CI run of commit 8fcd67a (issue 28; host vm, 8 cores, 2026-12-17
22:59-23:27 UTC): 217 gates, 647 mutations caught 647/647 (always-pass 539/539, one-step 108/108) in
99 s on 8 workers. Before issue 28 (b4847a0): 132 gates, 381/381; before issue 13: 101 gates, 277/277.

## The unmet list (`python3 -m fustr.unmet`)

One table of every figure not met and every item of the specification not built: `unmet.yaml` holds
the specification's items not built yet (the 3.33 um row, Monte Carlo, the -40..125 C sweep) and the specification's CI
budget (3600 s, on 2 cores); the stages record what they measured and did not meet in
`build/unmet/<source>.json` (`fustr.unmet.record`): `make hd238` every cell that does not fit,
the blocks every negative setup or hold slack (the block's result is then `unmet`, not `pass`),
CI its own wall time and CPU seconds / 2 against the budget. `.ci/run` prints the list last; it
does not fail CI by itself (`--strict` exits 1 while it holds a row).

## Characterisation (`make char`, issue 4)

`make char` runs `python3 -m fustr.char` and then `python3 -m fustr.char.check`:

- R+C extraction of every built cell from its .mag (`fustr/char/extract.py`, files in
  `build/<row>/char/ext/`): one Magic session extracts the cell C only and then with `extresist`
  (top cell selected: in batch mode `extresist` does nothing without it); the simulated netlist has
  the devices and resistors of the second and the capacitances of the first, each net's spread over
  its resistor-network nodes by extresist's node shares (Magic 8.3.629's own R+C capacitors count
  coupling twice and the substrate up to 3x: RTimothyEdwards/magic issue 550). A cell with devices
  whose netlist has no resistor fails (`require_resistors`; a planted patch that drops `select top
  cell` is caught: tests/test_extract_rc.py). Magic runs with address-space randomisation off
  (`setarch -R`), a fixed environment and relative paths, so the netlist is the same on every
  checkout (its extresist sums in an order set by heap addresses). Internal nets (DYN, FOOT, D1, ...)
  are found by matching devices. Every Liberty, datasheet and reported delay comes from this netlist;
- device I-V runs per corner (mobility by linear-region transconductance, Vth, the domkb keeper's
  source-body junction swept);
- the model library: each corner's section of the kit's `combined/sky130.lib.spice` with only its
  continuous device models (`fustr/char/models.py`, written to `build/models/` at run time): ngspice
  reads it in about 0.15 s instead of about 6 s for the whole section (legacy RF, SONOS and SRAM
  devices that no bench uses); `tests/test_char_models.py` shows identical waveforms at every corner;
- the benches, each in a circuit of its own, one ngspice process per (corner, cell, bench): function
  vectors, domino timing, minimum precharge pulse, charge sharing, unity noise gain, CLK pin
  capacitance per device group, kit comparison against the kit's cells extracted from their own .mag in
  $PDK_ROOT by the same R+C extraction (`fustr/char/kit.py`; read at run time, nothing copied) and the same
  benches (tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V),
  and the keeper-hold test (20 cycles + a 1 us evaluate window; tt and tt 125 C). Every node is reset
  in each cycle, so the rail minimum repeats from the first cycle on (a 1000-cycle run of dom_or8_1 at
  tt: 1.74096 V in cycle 1, 1.74146 V in cycle 999); the test fails when the per-cycle minima spread
  by more than `hold.max_cycle_drift` (5 mV);
- one Liberty job per (corner, cell): NLDM delay / transition / internal-power tables over input slew
  x load; input pin capacitance per edge as the largest over every phase the input may switch in
  (a domino data pin rising during evaluate discharges DYN: 1.4x its precharge value), with the
  condition in a Liberty comment and the datasheet (`bench.yaml` pincap; docs/domino_timing.md
  section 7); leakage per state, each point run until settled by a stated criterion (`bench.yaml`
  leakage) and written as the largest over the input vectors its `when` covers; a negative or
  unsettled value fails the cell (`fustr/char/leakage.py`); `cell_footprint` from `fustr/circuits.py`
  FOOTPRINTS; for the domino and DCVS cells the timing model of
  `docs/domino_timing.md` (issue 16): CLK->out as a `rising_edge` (evaluate) and a `falling_edge`
  (precharge) arc, data->X arcs from every domino input and from every DCVS input rail to the
  output rail it completes, one arc per state of the other inputs with `when` and `sdf_cond`
  (docs/domino_timing.md section 8), no `function` on a dynamic output (OpenSTA
  would otherwise treat X as a clock net), `dont_use`, setup/hold of each input against the CLK edge
  that matters as 3 x 3 tables over data slew x CLK slew, and `min_pulse_width` high and low on CLK
  over the CLK slew. Each table entry is a sweep of 5 offsets, then 4 rounds of a point midway in the
  bracket (the boundary to 1/64 of the span), on the kit's 10 % push-out criterion where a delay is
  pushed out and a 0.10 VDD glitch limit where an output must stay low (the criteria, per check:
  `docs/domino_timing.md` section 3). `fustr/char/batch.py` runs the points of one kind in one ngspice
  process: one instance of the cell whose sources and load capacitors `alter` sets for each point,
  each point its own transient to its own stop time;
- every transient of a table point runs twice (the pass/fail points of the setup/hold and pulse-width
  sweeps once, `sweeps_refine`): a first pass at `tran_max_step`, then a refining pass with a time point
  wherever the first pass saw a saved node move more than `refine_frac` (2 %) of VDD in one step (the
  corners of a PWL source that drives nothing). A cell alone in a circuit is otherwise integrated in
  steps too coarse for its edges (inv_1, tt, 80 ps / 1 fF: fall transition 35.0 ps at a 50 ps
  largest step, 25.1 ps at 1 ps); before, the many instances of one circuit happened to force fine
  steps on each other. `tests/test_char_fastpath.py` checks every Liberty entry type of inv_1 at tt
  against the reference (each point alone, a 1 ps largest step) within `fastpath_tolerance` (1 %),
  and that a planted change (one table point's slew doubled, `tests/planted/slew_doubled.yaml`,
  applied to a copy) fails it;
- a process pool of one process per usable core (`os.sched_getaffinity`, so a taskset counts); every
  ngspice run runs one thread and waits at `fustr/char/gate.py` for a core of the mask and its memory
  (MemAvailable, so other work on the machine counts);
- what it cost: every run prints a table per job kind, per cell and per row (ngspice processes,
  circuits, transient analyses, time points, simulated time: deterministic; CPU seconds and the part
  spent reading the netlist and models: measured), writes `build/<row>/char/cost.json`;
  `reports/char_cost.md` holds one measured run (`python3 -m fustr.char.cost --write`), and CI
  (`python3 -m fustr.char.cost --compare`) fails where a deterministic column differs from it. Over
  `cost_target_cpu` (2000 CPU s for both rows) the run is a row of the unmet list;
- the extracted-netlist samples are compared with the cell's Verilog model in Icarus on the same vectors;
- views: `views/<row>/lib/*.lib` (tt, ss, ff; deterministic formatting), `views/<row>/verilog/*.v`
  (specify blocks; `iverilog` compiles them), OpenSTA reads every Liberty file and times a netlist
  with one instance of every cell;
- reports: `reports/char.md` (one column per row), `build/<row>/char/char_<row>.csv` (every figure; not committed),
  `reports/datasheets/<row>/<cell>.md` (layout PNG, xschem schematic SVG, pins, timing, clock cost);
- the check re-simulates one arc per cell of every Liberty file and fails beyond 10 % of the
  simulated value, on the fast and on the slow side (`check.arc_within`); a Liberty file with no
  arc checked fails;
- `fustr.char.indep` (issue 16) checks each setup, hold and min-pulse-width entry type of dom_or8_1
  and dcvs_and2_1 (`bench.yaml` `indep.cells`) in every Liberty file with its own SPICE decks: at
  table point (0, 0), value + d must pass and value - d must fail, d = max(0.25 |value|, 25 ps)
  (`docs/domino_timing.md` section 6); any run that fails to run or gets the other result fails
  `make char`.

What fails `make char` (`fustr.char.run.char_verdict`, each a function with its test pair in
`tests/test_gates_char.py`): a failed job; a function-vector mismatch at tt or ss (a sample or an
output present on one side only counts); a corner or cell missing from the function runs or the
Liberty; iverilog failing on a model; OpenSTA with an error or warning, no closing marker, an output
without a path, or an output timed that was not asked for; a missing STA result (`--no-views`
therefore exits 1). Cells with no logic: tiehi above `tie_hi_min_frac` (0.90) x VDD, tielo below
`tie_lo_max_frac` (0.10), decap capacitance > 0, tap/fill VPWR-VGND current below
`passive_max_current`, all in `fustr/char/bench.yaml`; a missing value fails. The recorded OpenSTA and
ngspice output the tests read is in `tests/fixtures/char/` (`record.py`).

Bench conditions are data in `fustr/char/bench.yaml`. `make char ROW=hd238 MAG=build/hd238/mag`
runs the same flow on the retargeted row. `make char-ci` is the reduced CI mode: 2 x 2 Liberty
tables written under `build/<row>/char/views_ci` (the committed
full-mode views are not replaced), all benches as in full mode, then the re-simulation check of the
committed Liberty files. `tests/test_char.py` plants the two faults (S and A0 swapped on a copy of
dcvs_mux2_1; a Liberty delay halved in a copy) and checks both are caught.

### Using the dynamic cells in a design (timing model, synthesis)

The domino (`dom_*`, `domkc_*`, `domkb_*`) and DCVS (`dcvs_*`) cells are `dont_use` in our Liberty:
synthesis must not pick them, they are instantiated by hand (as in `blocks/`), and the instances and
their nets are `dont_touch` for a resizer. OpenSTA times them by the model of `docs/domino_timing.md`:
X is data launched by CLK (evaluate on the rising edge, precharge on the falling edge), a domino
input may rise during evaluate (its data->X arc), must be low before CLK rises (`setup_rising`),
stay high after CLK rises until the node has discharged (`hold_rising`), and rise before CLK falls
(`setup_falling`); CLK has a minimum high and low pulse. A DCVS input must not change while CLK is
high: launch it on the falling edge (`set_input_delay ... -clock_fall`), since OpenSTA compares a
`hold_falling` check with the previous fall and cannot see a change launched by the rising edge.
`tests/test_sta_domino.py` runs OpenSTA on these constructs (a mini Liberty and the committed one)
and plants an error in each.

### Synthesis and resizing with Fustr cells: `dont_use`, `cell_footprint`, `dont_touch`

For synthesis and P&R users. Each statement below was checked by running the tool named (Yosys
0.69, OpenROAD 26Q2; machine `vm`, 2026-12-18, branch i15-footleak from 66a90fd); all but the
fanout-buffering run are re-run by `tests/test_footprint.py` (Liberty files from our writers with
the footprints and pins of the data and made-up tables, or the committed tt Liberty).

- **Footprints.** Every cell has a `cell_footprint`, `<library prefix>__<entry>` of the one table
  `FOOTPRINTS` in `fustr/circuits.py`, written by the characterised Liberty writer
  (`fustr/char/liberty.py`) and the interim P&R Liberty (`fustr/views/interim_lib.py`); Liberty
  files written before this change (the `views/` files of 66a90fd) have none until regenerated.
  The drives of one function share one (`inv_1`, `inv_4`: `fustr_hd__inv`); `buf_2` and `clkinv_2`
  have their own; each dynamic cell kind has its own, so `dom_or8_1` and `domkc_or8_1` are never
  swapped for each other.
- **OpenROAD uses footprints only when asked:** `repair_design -match_cell_footprint`,
  `repair_timing -match_cell_footprint` (ORFS: `MATCH_CELL_FOOTPRINT=1`). Without the flag the
  resizer groups cells by function alone. Run: `report_equiv_cells -match_cell_footprint
  fustr_hd__inv_1` lists `inv_1` and `inv_4`; for `fustr_hd__dom_or8_1` only itself; without the
  flag the inverter list also holds `clkinv_2`, and on the interim Liberty (which gives the dynamic
  outputs a function) the `dom_or8_1` list holds `domkc_or8_1`. `repair_design` on an `inv_1`
  driving 0.15 pF (committed tt Liberty with the footprint lines added as the writer now writes
  them) resized it to `inv_4` with `-match_cell_footprint` and to `clkinv_2` without.
- **The dynamic cells are `dont_use`** (`dom_*`, `domkc_*`, `domkb_*`, `dcvs_*`) in the
  characterised Liberty, and their outputs have no `function` there. Synthesis never picks them:
  instantiate them by hand in your netlist. Yosys: `abc -liberty` honours `dont_use` (run: `~a`
  mapped to our `fustr_hd__clkinv_2`; with `dont_use : true` on our cells to the kit's
  `sky130_fd_sc_hd__clkinv_1`); a hand-instantiated `fustr_hd__dom_or8_1` (`read_liberty -lib`)
  comes through `synth` and `abc` unchanged (run). Give `abc` the kit's Liberty beside ours (run
  with ours alone: `ABC: Error: Current library is not available`, Yosys exits 1). Yosys keeps the
  merged `-liberty` files in a cache under /tmp keyed by path and modification time in whole
  seconds: a Liberty rewritten under the same name within a second is mapped as it was (seen; touch
  the file or use a new name). `dfflibmap` also skips `dont_use` cells (its help says so; not run:
  we have no flip-flop). The interim P&R Liberty has no `dont_use`; the blocks put our cells in
  `DONT_USE_CELLS` (`blocks/*/config.mk`).
- **Mark each dynamic instance and its nets `dont_touch` in OpenROAD**, so that the resizer neither
  swaps nor buffers them:

  ```tcl
  set dyn [get_cells -hierarchical -filter "ref_name =~ fustr_hd__dom*"]   ;# and fustr_hd__dcvs*
  set_dont_touch $dyn
  set_dont_touch [get_nets -of_objects [get_pins -of_objects $dyn -filter "direction != inout"]]
  ```

  Run: `set_dont_touch` on an instance stops `repair_design` resizing it (the `inv_1` above stayed
  `inv_1`) but **not** buffering its nets: with the instance alone marked, a `dom_or8_1` whose X
  drove 30 loads (`set_max_fanout 8`) still got 5 buffers on X; with its nets marked too, none.
  The commands above were run on that netlist: they mark `u_or` and its nets `b0 b1 clk z`. The
  CLK net is among them, so the resizer does not buffer the clock either (what clock-tree
  synthesis does with a `dont_touch` clock net was not run here; `blocks/keep_netlist.tcl` marks
  the whole netlist this way).

## Layout of the repository

| path | what |
|---|---|
| `fustr/circuits.py` | the transistor lists (the designer's schematic source) |
| `fustr/schematic.py` | writes `cells/<cell>/*.sch/.sym` (xschem 3.4, kit symbols) and netlists them headless |
| `cells/<cell>/` | the xschem schematic and symbol of each cell (LVS reference) |
| `fustr/layout.py` | drawing primitives (chains of transistors, contacts, pins) -> Magic Tcl |
| `fustr/layouts*.py` | the cell layouts, drawn by us |
| `fustr/magic.py`, `fustr/signoff.py` | Magic batch jobs: draw, GDS, full DRC, extraction; netgen LVS |
| `fustr/arrays.py` | abutment arrays (Eulerian sequence of every cell pair; kit mix) |
| `fustr/kdrc.py` | the kit's KLayout deck, batched in one run, errors per cell |
| `fustr/kitxor.py` | diff/poly/met1 XOR against same-width kit cells |
| `fustr/magio.py` | .mag reader/writer (errors name file and line) |
| `tests/damage.py` | test machinery (not in the package): damaged copies of cells, netlists and LEF, made in tmp folders |
| `fustr/flow.py` | the `make` flow and its report; the verdicts of a cell, an array and a run (`cell_faults`, `array_faults`, `run_faults`) |
| `fustr/unmet.py`, `unmet.yaml` | the one list of what is not met or not built; the specification's items not built and the CI budget |
| `tests/mutate.py`, `tests/mutations/` | the mutation check (`make mutants`): every gate and the mutations its tests must catch |
| `tests/fixtures/` | inputs from elsewhere: recorded tool output (netgen) for the gate tests |
| `fustr/retarget/` | the retargeter: .mag + `rules/sky130.yaml` -> another row (`fustr retarget`, `python3 -m fustr.retarget`): `read`, `constraints`, `solve`, `implants`, `write`, `verify`; `corpus` (the kit corpus, `make corpus`) |
| `fustr/cli.py`, `pyproject.toml`, `fustr_build.py` | the `fustr` command (`pip install .`; the build backend, standard library only) |
| `tests/cases/kit_corpus_ci.txt` | the kit cells CI retargets (`make corpus-ci`) |
| `fustr/views/` | LEF from the layout (`make lef` -> `lef/fustr_hd.lef`, `lef/fustr_hs.lef` + `lef/fustr_hs_site.lef` for the 2.38 row's SITE `fustr238`; committed; the cells' own via1 cuts are added, Magic's `lef write` omits cut layers), the LEF-vs-layout check, the interim P&R-only Liberty |
| `fustr/blocks/`, `blocks/` | routed blocks (`make blocks`: hd272 or64 and allcells; `make blocks-hs`: or64_hs and allcells_hs on a platform derived from sky130hd at run time in `build/blocks_hs`): structural netlists, ORFS configs and hooks; Magic DRC, KLayout deck, netgen LVS, OpenSTA; or64 / or64_hs also Icarus (our Verilog models) against ngspice on the extracted routed block (`fustr/blocks/gatesim.py`) -> `reports/blocks.md` |
| `templates/hd272.yaml` | the 2.72 um row template (one source of truth) |
| `templates/hd238.yaml` | the 2.38 um target row (seven 0.34 um pitches, site `fustr238`, prefix `fustr_hs`) |
| `rules/sky130.yaml` | the retargeter's rule table (widths, spacings, enclosures, extensions, wells, implants), each entry naming its kit rule |
| `rules/sky130_drawing.yaml` | drawing values used by the generators, each with its kit rule |
| `fustr/char/` | characterisation: extraction, benches, Liberty, Verilog, OpenSTA, reports |
| `fustr/char/gate.py` | the machine-wide memory/core gate every ngspice run passes (scheduling only) |
| `fustr/char/models.py` | the corner's model library as the decks load it (continuous models, the 1.8 V fets), written at run time |
| `fustr/char/batch.py` | the points of a Liberty job in one ngspice process (`alter`), the refining pass, the reference path |
| `fustr/char/cost.py` | the cost table (per job kind, cell, row), `reports/char_cost.md`, the CI comparison |
| `fustr/char/libdiff.py`, `fustr/char/refcheck.py` | Liberty files entry by entry; the batch path against the reference |
| `fustr/char/libchar.py`, `fustr/char/liberty.py` | the Liberty jobs (tables, pin caps, leakage, setup/hold and pulse-width sweeps) and the writer |
| `fustr/char/indep.py` | the independent check of each constraint and pulse-width entry type (its own SPICE decks) |
| `docs/domino_timing.md` | the timing model of the domino and DCVS cells and how OpenSTA reads it (`tests/test_sta_domino.py`) |
| `views/<row>/` | Liberty and Verilog views from our runs (committed) |
| `reports/` | short committed Markdown reports |
| `build/` | everything generated (git-ignored) |

## Template (2.72 um row)

0.46 x 2.72 um site (`unithd`), met1 rails 0.48 um centred on y=0 and y=2.72, li1 rails
under them, n-well from y=1.305 to 0.19 um past the top and both sides, full-width implant
bands (nsdm up to 1.015, psdm from 1.355, as Magic mask hints) so that implants merge with
any `sky130_fd_sc_hd` neighbour, pins on li1 covering the 0.46 um routing tracks. Our tap
cell `fustr_hd__tap` (1 site) carries an n-tap to VPWR and a p-tap to VGND; the kit's
latch-up rules (LU.2/LU.3: every diffusion within 15 um of a tap) allow taps 30 um apart,
our arrays place one at least every 25 um (`templates/hd272.yaml`, `tap`).

## Retargeter: your own cells

### Install and run

From the checkout, without installing: `python3 -m fustr.retarget ...`. Or install the command
`fustr` (the package carries its rule table and row templates):

```
python3 -m pip install .          # from the checkout; gives the `fustr` command
fustr retarget --help
```

The build needs no package registry (`--no-index` works): `pyproject.toml` names a build backend of
the standard library only, `fustr_build.py` beside it, because the setuptools of Python 3.11 cannot
build a wheel without the `wheel` package, which the project does not use. PyYAML, networkx and
klayout must be installed (or be reachable for pip). The installed package carries `templates/*.yaml`
and `rules/*.yaml` in its own folder (`fustr.layout.DATA`); a checkout reads them from its top.
Magic, netgen, KLayout and `$PDK_ROOT` (sky130A) are needed at run time as for the rest.

Any cell drawn in Magic for a row we know (2.72 um `hd272`, or 2.38 um `hd238`), here the
kit's hand-drawn `sky130_fd_sc_hd__clkinv_1` (not ours), to the 2.38 um row, from any folder,
with relative or absolute paths:

```
cp $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__clkinv_1.mag .
fustr retarget sky130_fd_sc_hd__clkinv_1.mag --to-row hd238 --out mine --prefix my
# -> mine/my__clkinv_1.mag and a table; exit status 0 when every cell is fitted
```

Give several `.mag` files or a folder; `--prefix NAME` renames the outputs `NAME__<part after '__'>`
(default: names kept); the source row is found from the cell height (`--from-row` to say it).
`fustr retarget --help` shows every option; `fustr retarget` with no cell prints its usage (our own
library is retargeted only with `--library`, from the checkout's `build/hd272`).

What a cell must have:

- `FIXED_BBOX` (the placement outline: `string FIXED_BBOX 0 0 W H` in the .mag's own units, which
  with the kit's `magscale 1 2` are 0.005 um: `0 0 276 544` is 1.38 x 2.72 um). It starts at 0 0,
  its height is a row's height (2.72 or 2.38 um) and its width a whole number of 0.46 um sites;
- subcells (`use`) as .mag files beside the cell (they are flattened into the output);
- VPWR/VGND rails on met1 and li1 as the kit draws them, pins as labels with ports.

Outputs under a kit name (no `--prefix`) are shadowed by the kit's own cell on the search path
that the sky130A Magic rc file sets, unless they sit in the folder you start Magic from: rename
them with `--prefix` when you load them elsewhere (the retargeter's own checks copy every cell
into their work folder, so they always check the file written).

Each cell gets one outcome:

- `fitted`: written to `DIR/<name>.mag` and verified by the retargeter itself, all of:
  Magic drc(full) 0 with the cell between two tap cells of the target row (flattened); the kit's
  KLayout deck (`sky130A_mr.drc`, feol + beol + offgrid) 0 on the cell's GDS between the same taps
  and in abutment (three rows: a normal row between two rows flipped about its rails, each
  tap | cell | cell | mirrored cell | cell | tap); netgen LVS match against the source cell's own
  extraction; the HVTP hint check (hvtp.4);
- `unchanged`: written to `DIR/unchanged/<name>.mag` (never where a good cell is taken from): the
  written cell is geometry-identical to its source (the XOR of the GDS Magic writes of each is empty
  on every layer, and every label is in both: `fustr/retarget/compare.py`) and its verification
  found errors: they are the source's own in that context (listed), not the retargeter's. An
  unchanged cell whose verification is clean is `fitted`;
- `failed`: written to `DIR/failed/<name>.mag` (never where a good cell is taken from): the
  verification found errors, each listed with its rule;
- `unfit`: no placement meets the rules: the constraint chain that is too long, every link in
  order (rule distances, and the kept dimensions between them: each device's W and L, contact
  sizes), each shape named by the polygon it is part of as drawn (a device by its type, W, L and
  place), and the excess; the links add up to the limit plus the excess (see "How an `unfit`
  verdict reads" below);
- `refused`: the input uses something not supported (a mask paint type the rule table has no rules for,
  a height that is no row of ours, a subcell that is not there), with file:line.

Apart from the outcome, the table and `DIR/retarget.json` say for every verified cell whether it is
geometry-identical to its source (`same`, JSON `unchanged`) and how its source fares in its own
context, between two of its tap cells (`source`): `clean` (Magic 0, KLayout deck 0 between the taps
and in abutment), `dirty`, or `context dirty: the tap does not match the cell` when the errors sit
at the joints with the tap and not in the cell: the deck finds nothing in the cell alone, every box
of Magic's errors (`drc listall why`) touches a tap|cell joint or lies in the tap, and the abutment
adds no rule that the taps do not (`fustr/retarget/verify.py`, `source_context`). A fitted cell wider
than its source is flagged `wider` in its row and counted in the summary line
(`N wider than their source`).

Exit status: **0** when every cell is fitted; **1** when any cell is failed, unchanged, unfit or
refused (the table and `DIR/retarget.json` are still written); **2** on bad input (a malformed .mag,
a type the technology does not know, a missing file or empty selection, a missing, non-numeric or
negative rule value, a bad option, a `--tap` cell whose height is not the source's row's or that
does not fit the target row, an `--out` or `--json` folder that is a file, lies under one or cannot
be made) or a fault of the retargeter, with file, line and rule named and no traceback for bad
input (a fault prints the retargeter's own traceback after INTERNAL ERROR, for a bug report). A
cell whose verification crashed or was stopped by bad input is `failed` (moved to `DIR/failed/`,
the reason named) and the status is 2. Every refusal names the file and the line (a missing
`FIXED_BBOX`: the line of the `<< properties >>` section; a height that is no row's: the
`FIXED_BBOX` line; a type without rules drawn in a subcell: the subcell's file and line).
A Makefile can use it as is:

```
build/hs/%.mag: cells/%.mag
	fustr retarget $< --to-row hd238 --out build/hs
```

The tap cells of the checks: with `--tap TAP.mag` your own (it must be as tall as the sources'
row): the source, and a result of the source's row, are checked between two copies of it; for
another row it is retargeted to that row (not verified itself) and the result checked between
copies of that. Without `--tap`, ours, made at run time in `DIR/verify/_taps/`: for the source's
row drawn by our generator (`fustr/layouts.py` `tap`) to the source's own rail widths (the li1 and
met1 rails that span the cell at y = 0 and at its height; a tap per set of widths), which for rails
as the kit draws them (li1 0.17, met1 0.48 um) is our row's tap; for another row that row's own tap
(the retargeter moves our hd272 tap there), the written cell's rails being the template's. A library
whose rails differ from the kit's is thus not failed for the joint with a tap it was not drawn for
(`tests/cases/widerail/`: li1 rails 0.30 um and its own tap; `tests/test_retarget_context.py`). The
deck runs once for all the cells of a command, the sources' contexts included (about 10 s to
start); verification work stays in `DIR/verify`.

The reader takes every paint and label type of the cell's Magic technology (names and aliases read
at run time from `$PDK_ROOT/<tech>/libs.tech/magic/<tech>.tech`), labels on any type (`comment`
and `space` included), ports, properties, `<< checkpoint >>` and Magic's stored DRC markers, and
flattens subcells (`use`) with their transforms. The kit's `GDS_FILE`/`GDS_START`/`GDS_END`
and `path` properties are not written (they describe the source's own GDS and outline). Paint of a
type the rule table has no rules for is refused when it is a mask type, and kept when it is not:
the mask types are those the tech file's `cifoutput` style `gdsii` (the style of `gds write`) makes
a layer from (read at run time, `fustr.magio.TechTypes.mask_types`); non-mask paint (on sky130A
`comment`, e.g. the small rectangles a GDS import leaves) takes no part in the compaction, follows
the compacted devices and contacts inside the cell outline (never under one grid unit, never
dropped) and is written back under its type; the cell's notes say how many rectangles were kept.

Implants: Magic writes NSDM/PSDM/HVTP/NPC from the drawn devices and contacts, grown by the
technology's rules, so a hand-drawn cell's implant usually stops a little short of its edges, where a
neighbour's reaches the shared edge (a notch or gap the deck flags, Magic does not). The retargeter
adds mask hints to every written cell so that its implants meet the row's bands at the cell edges
(`fustr/retarget/implants.py`, numbers in `rules/sky130.yaml`); a joint it cannot make clean is
left to the verification, which then calls the cell `failed` with the rule.

Widths: every written cell is a whole number of sites; a cell whose width is its function (no
devices, no signal pin, or LEF class SPACER / WELLTAP: fill, decap, tap) keeps its site count;
retargeting a cell to its own row keeps its width and aims every edge at its drawn place, so a
cell that meets every rule comes back unchanged. To another row every edge aims at its compacted
place (longest path, low edges pulled back up), and is then placed as near that aim as the rules
allow (`fustr/retarget/solve.py`: latest places by reverse longest path, one forward sweep).
Rails and rail contacts stay as drawn on the cell's own row; to another row the rails become that
row's (both edges of each li1 and met1 rail, whatever width the source drew them: e.g.
`tests/cases/widerail/` with 0.30 um li1 rails fits 2.38 um with the row's 0.17 um rails) and the
rail contacts are put back on the row's contact grid where the source had them (every site for a
rail the source stitched at every site). An implant that keeps half its spacing inside the bottom or
top edge (NPC 0.135 um, as the kit's cells keep it) is left as drawn: it meets any such row across
the rail.
A label keeps its drawn size, and so does the shape it names (a body label on a small well tab);
on a material with a width rule a label longer than that rule may shorten to it, as a pin does when
the row shortens its wire; a label both of whose edges the frame places (a cell edge, a template
edge) takes the frame's size.

How an `unfit` verdict reads (`tests/test_retarget_chain.py`): the chain lists every link from the
cell origin to the limit it passes, each with what it adds: rule distances (`>=`), kept dimensions
(`=`: a device's W or L, a contact's size, edges the drawing keeps equal), snaps to the site grid and
pin covers; the head line gives their sum, the limit and the excess
(`its links add up to 2.715 um = 2.380 + 0.335 um`). A device is named by its type, W, L and
drawn place (`device scnmos W 0.650 L 0.150 at (0.415, 0.235)`), any other shape by the polygon
it is part of as drawn (Magic stores polygons as strip fragments; the chain names the polygon's
bounds and, for an edge that is not a side of them, where it lies). A directional enclosure (li.5,
licon.5c, m1.5, ...) is applied on the axis on which the drawing meets it on both sides. The moves
tried on a failing chain (cuts separated from their material, a directional enclosure met on the
other axis, shapes pushed apart in x) are withdrawn when they do not shorten it, and when they make
the constraints contradict themselves (a positive cycle): such a cycle is the move's, never the
cell's reason.

`make corpus` runs every cell of the kit's hd library (446 .mag in `$PDK_ROOT`, read at run time;
outputs in `build/corpus` under the kit's names, never part of our library) to its own row and to
2.38 um and writes `reports/kit_corpus.md` (counts, the source cells Magic itself flags, listed
apart, the KLayout rules the results meet, the most common unfit chains, one row per cell with Magic
DRC, KLayout and LVS columns; run times only in the log). The control is the source cell checked the
same way; its GDS is the one Magic writes for it, which for a kit cell is the kit's own GDS (its .mag
names it in `GDS_FILE`). The deck runs once per 40 cells. CI runs the committed subset
`tests/cases/kit_corpus_ci.txt` (76 cells, every family; `make corpus-ci`) and fails on any identity
result that is not Magic DRC 0 + KLayout 0 + LVS match (a source that is itself flagged: no worse
than the source in both decks; an `unchanged` result, geometry-identical to a source that is not
clean in its own context, is the source's own errors), on any fitted result that is not clean, on
any crash, and on an identity result of a source clean in its own context that is not
geometry-identical to it (the layers that differ are listed). The report's summary also counts the
`unchanged` results, the sources clean / dirty / context dirty in their own context, the 2.38 um
results fitted wider than their source (flagged in the cell table), and how many clean sources come
back geometry-identical; the cell table has the columns `src ctx`, `same` and `wider`.

The retargeter by stage (`fustr/retarget/`): `read.py` (.mag -> shapes) -> `constraints.py`
(x and y constraint graphs from `rules/sky130.yaml`) -> `solve.py` (longest path, placement) ->
`implants.py` (implants meet the row's bands at the edges) -> `write.py` (.mag) -> `verify.py`
(Magic DRC, the KLayout deck in context, netgen LVS; the source's own context) -> `compare.py` (the
written cell's GDS XOR its source's: `unchanged`); `__init__.py` runs them and tries the relief
moves on a failing chain; `corpus.py` is the kit corpus; `__main__.py` the command line.

## Retargeter (2.38 um row)

`make hd238` (part of `make`) runs `python3 -m fustr.flow --row hd238`: the hd272 cells are
drawn, each .mag is compacted by `fustr.retarget` into the 2.38 um template (y first, then
x; constraint graphs in networkx whose nodes are rectangle edges, solved by longest path,
Bellman-Ford where cycles exist), each written cell is verified by the retargeter itself (as
for your own cells above: only a clean one is `fitted`), and every fitted cell gets the same sign-off as hd272
(Magic full DRC between two `fustr_hs__tap` cells and in a normal + flipped abutment array,
the kit KLayout deck, netgen LVS against the same xschem netlist). A signal pin that the source takes past a met1 strap keeps
room for the router's contact past it (`pin_access` in the rule table). Transistor W/L are never
changed: a cell that cannot fit is reported with the constraint chain that is too long and
by how much. `reports/hd238_retarget.md` lists every cell (fitted or not, reason, areas,
ratio, checks) and the retargeting time of the library and of synthetic 10x/100x cells.

What fails `make hd238` (`fustr.flow.hd238_verdict`, each term with its pair in
`tests/test_stages_flow.py`): the row's tap not fitting; a cell refused (its source not read),
failed by the retargeter's own verification, or left unverified; a fitted cell with Magic DRC,
KLayout or LVS faults; an abutment array not built or not clean; a KLayout marker in no cell; a
clock-goal failure. A cell that does not fit is a result, not a failure: a row of the unmet list.

## Notes

- No kit cell is copied: every shape is generated by our code; kit cells appear only in
  the mixed abutment array and as retargeter input (the kit corpus, the CLI tests), read from
  `$PDK_ROOT` at run time, their outputs kept in `build/` under the kit's names.
- Packages: all requested packages are served (PyYAML, pytest, networkx, klayout).

## CI timing

Clean clones of commit 8fd0074 (issue 13: characterisation at a sixth of its cost), `CI=true bash
.ci/run` with an empty HOME, this machine (8 cores, 23 GiB), 2026-12-17, one after the other on an
otherwise idle machine:

- all 8 cores: **rc 0, total 1210 s (20 min)**, CPU time of all stages 4 794 s;
- `taskset -c 0,1` (2 cores): **rc 0, total 2721 s (45 min)**, CPU time of all stages 4 846 s.

Both are inside the specification's 60 minutes and the issue-13 targets (30 min on 8 cores, 60 min on 2).
The characterisation took 2 160 CPU s (8 cores) and 2 149 CPU s (2 cores) for both rows, over the
2 000 s target: a row of the unmet list, which CI prints last.

| stage | s, 8 cores (8fd0074) | s, 2 cores (8fd0074) | s, 8 cores (01fe99a, before issue 13) |
|---|---|---|---|
| deps | 1 | 3 | 3 |
| hd272 cells + arrays + checks | 27 | 44 | 38 |
| hd238 retarget (verification with Magic, KLayout deck, LVS) + sign-off | 52 | 217 | 81 |
| kit corpus subset: 76 kit cells to hd272 and hd238, verified | 48 | 144 | 78 |
| LEF regenerate + LEF-vs-layout, committed LEF unchanged | 4 | 11 | 7 |
| char hd272 + hd238 side by side (ngspice, Liberty, STA, recheck) | 379 | 1356 | 1954 |
| committed Liberty unchanged | 1 | 0 | 0 |
| char cost table vs reports/char_cost.md (deterministic columns) | 0 | 0 | — |
| blocks hd272 + hd238 side by side (ORFS, DRC, LVS, STA, Icarus vs extracted) | 165 | 349 | 290 |
| mutation check (107 gates, 295 mutations; 101 / 277 before) | 38 | 130 | 68 |
| make test (597 tests; 564 before) | 495 | 467 | 770 |
| total | 1210 | 2721 | 3288 |
| CPU time of all stages (user + system) | 4794 | 4846 | 15842 |

The review commits on top (2049f73: refactors with the same results, tests, wording) ran once more
from a clean clone on 8 cores, 2026-12-17 19:16-19:45: rc 0, total 1735 s, CPU time of all stages
6 778 s, characterisation 2 915 CPU s. The deterministic columns of the cost table and the Liberty
files equalled the committed ones, so ngspice did the same work; every stage took 1.3-1.5 times as
long as on the 8fd0074 run (hd272 cells 36 s against 27 s, make test 735 s against 495 s): the
host was slower, and CPU seconds measured on it grow with it.

Issue 16 (b4847a0: the domino timing model, constraint tables and min pulse width swept at three
corners, the independent constraint check in `make char`, blocks timed at tt/ss/ff) from a clean clone
on 8 cores, 2026-12-17 21:28-22:01 (host vm; four other sessions ran fast tests beside it): rc 0,
total 1973 s, CPU time of all stages 7 887 s, characterisation of both rows 3 962 CPU s (hd272
2 497, hd238 1 465; the constraint tables and pulse sweeps added about 1 000 s). Stages: hd272 30 s,
hd238 59 s, corpus 58 s, LEF 6 s, char 948 s (with the arc recheck and `fustr.char.indep`), blocks
198 s, mutations 62 s (132 gates, 381/381 caught), make test 608 s (772 passed, 3 xfailed: the
domkb_or8_1 Liberty model at three corners, a known miss). Over the 30 min (8 cores) and 60 min
(2 cores, from CPU / 2) targets: rows of the unmet list.

Issue 28 (8fcd67a: stage verdicts as functions, planted patches, live damaged copies, ports in
schematic order) from a clean clone on 8 cores, 2026-12-17 22:59-23:27 UTC (host vm; other sessions
ran beside it): rc 0, total 1687 s, CPU time of all stages 5 857 s (CPU / 2 = 2 929 s, inside the
60 min on 2 cores as a lower bound); stages: hd272 19 s, hd238 39 s, corpus 37 s, LEF 4 s, char
606 s (characterisation 2 712 CPU s), blocks 142 s, mutations 99 s, make test 740 s (1236 passed,
3 xfailed).

Issue 15 (a146f74: R+C extraction with resistors, DCVS data arcs, pin capacitance per phase,
leakage settled, cell_footprint, kit comparison on extracted kit cells, fustr.xcheck) from a clean
clone on 8 cores, 2026-12-18 05:13-06:34 UTC (host vm; an independent-checker run of 4 workers ran
beside its characterisation): rc 1, total 4 762 s, CPU time of all stages 23 140 s; stages: hd272
51 s, hd238 119 s, corpus 108 s, LEF 10 s, char 2 581 s (committed Liberty unchanged: the extraction
and the Liberty regenerate byte for byte on another checkout), xcheck CI subset 285 s, cost table
1 s (deterministic columns agree), blocks 260 s, mutations 181 s (956 mutations), make test 1 162 s:
1 443 passed, 4 xfailed, 1 failed: tests/test_xcheck.py::test_garbled_liberty_fails[values], whose
garbling looked for a literal value of the Liberty before its regeneration (fixed in the next
commits; `make test` of 79cdc8d in the development checkout, with that run's build: 1 445 passed,
4 xfailed, 1 105 s; a whole clean-clone CI of the fixed tree was not run in this session). The characterisation's cost grew 4.5x with this issue (reports/char_cost.md): CI is
far over the specification's 60 min, a row of the unmet list.

`make test` runs its tests one after the other (pytest, one process): it takes as long on 2 cores
as on 8 and is the longest stage after characterisation on 8 cores.
