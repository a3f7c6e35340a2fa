# Routed blocks (hd272 and hd238 rows)

Written by `make blocks` (`python3 -m fustr.blocks`). OpenROAD-flow-scripts (/opt/orfs/flow), structural netlists of blocks/ (no synthesis; instances and signal nets dont_touch, CTS kept off the netlist's own CLK buffer), our LEF/GDS from the layout, 100 x 100 um die.

- **hd272** (2.72 um row): a copy of the sky130hd platform in build/blocks (our tap as TAP_CELL_NAME); kit cells beside ours; antenna diodes (kit diode_2) allowed.
- **hd238** (2.38 um row, `fustr_hs`): a platform derived from sky130hd built at run time in build/blocks_hs (fustr.blocks.hs): SITE fustr238 0.46 x 2.38 added to the tech LEF copy and used as PLACE_SITE, our hd238 LEF/GDS/Liberty only (kit cells are 2.72 um high), tap fustr_hs__tap every tap.max_spacing (templates/hd238.yaml), met1 followpin rails 0.48, sky130hd tracks (met1 0.34 pitch: 7 per row), antenna repair off (no diode cell of ours); the hd238 cells retargeted from freshly drawn hd272 sources and signed off (Magic full DRC, LVS) there.

Liberty for P&R: **interim** (fustr.views.interim_lib: pins, areas, functions and ngspice-measured input capacitances, no timing arcs; the flow is not timing-driven). Timing: OpenSTA with the characterised Liberty of fustr/char (views/<row>/lib) at tt (tt_025C_1v80), ss (ss_100C_1v60), ff (ff_n40C_1v95) (fustr/char/bench.yaml liberty_corners) and the kit's Liberty of the same corner, blocks/<block>/constraint.sdc, propagated clock; a block whose cells that Liberty does not cover is reported 'not timed'. RC: the one SPEF of the flow (OpenRCX with the platform's rcx_patterns.rules, its single extraction corner, ext_model_index 0) at every Liberty corner: RC does not follow tt/ss/ff. Min pulse width: the worst slack of OpenSTA's min_pulse_width checks on our cells' pins; 'no check' when our Liberty has no min_pulse_width (never a number then).

Result: **pass** = every sign-off check below clean and setup, hold and min-pulse-width slack >= 0 at every corner (tt, ss, ff); **unmet** = signed off, but a slack < 0, a corner not timed or a min pulse width not checked, each a row of the project's unmet list (`python3 -m fustr.unmet`, source blocks); **FAIL** = a sign-off check fails, or OpenSTA printed no slack or a min-pulse-width report that cannot be read (the stage exits 1).

Sign-off of the merged GDS: Magic DRC (full style, flattened), the kit's KLayout deck (feol, beol, offgrid), netgen LVS of the Magic extraction against the routed netlist with power (our cells' xschem netlists -- under the fustr_hs__ names for hd238 -- and the kit's spice); the routed netlist is checked to be the committed structural netlist plus flow cells (tap, fill, decap, antenna diodes) only.

Clock: 5 ns on CLK, 0.5 ns input/output delays (blocks/<block>/constraint.sdc).

Icarus vs extracted (or64 blocks, fustr.blocks.gatesim): the routed gate-level netlist in Icarus with our Verilog models (kit cells: the kit's functional models) against ngspice at tt on the Magic extraction of the routed GDS (devices + parasitic C), 19 vectors, one per 4 ns clock cycle (all low, walking ones at the ends and middle of each 16-input group, all high, four sparse patterns); X sampled 0.1 ns before the end of evaluate; agree = Icarus, extracted X (> VDD/2) and |A equal.

What blocks a failing block, and the fixes measured: reports/blocks_issues.md.

| block | row | result | our cells | kit cells | std-cell area um2 | core um2 | utilisation | wire um | DRT viol. | Magic DRC | KLayout DRC | LVS | netlist | slack tt / ss / ff (setup, hold) ns | min pulse width slack tt / ss / ff ns | Icarus vs extracted | ORFS s | checks s | run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| or64 | hd272 | unmet | 4 dom_or16_1, 81 fill_1, 63 fill_2, 1138 fill_4, 77 tap | 1 clkbuf_2, 21 diode_2, 1 or4_1 | 286.5 | 6241.0 | 4.6 % | 2633 | 0 | 0 | 0 | match | ok | 0.962, 0.218 / -0.102, -0.089 / 1.351, 0.318 | 2.244 / 2.041 / 2.315 | 19/19 cycles agree | 71 | 70 | 2026-12-17 21:22 UTC |
| allcells | hd272 | unmet | 1 buf_2, 1 clkinv_2, 1 dcvs_and2_1, 1 dcvs_mux2_1, 1 dcvs_xor2_1, 1 dcvs_xor3_1, 549 decap, 1 dom_or16_1, 1 dom_or4_1, 1 dom_or8_1, 1 domkb_or8_1, 1 domkc_or16_1, 1 domkc_or8_1, 87 fill_1, 77 fill_2, 548 fill_4, 1 inv_1, 1 inv_4, 77 tap, 1 tiehi, 1 tielo | 1 clkbuf_2, 23 diode_2, 1 inv_1 | 449.2 | 6241.0 | 7.2 % | 2986 | 0 | 0 | 0 | match | ok | 1.368, 0.016 / 0.943, -0.432 / 1.566, 0.173 | 1.945 / 1.232 / 2.053 | - | 93 | 53 | 2026-12-17 21:22 UTC |
| or64_hs | hd238 | unmet | 1 buf_2, 4 dom_or16_1, 1 dom_or4_1, 61 fill_1, 16 fill_2, 1302 fill_4, 85 tap | - | 222.2 | 6025.8 | 3.7 % | 2614 | 0 | 0 | 0 | match | ok | 1.638, 0.177 / 1.436, -0.130 / 1.746, 0.285 | 2.187 / 1.995 / 2.256 | 19/19 cycles agree | 60 | 77 | 2026-12-17 21:22 UTC |
| allcells_hs | hd238 | unmet | 1 buf_2, 1 clkinv_2, 650 decap, 1 dom_or16_1, 1 dom_or4_1, 1 dom_or8_1, 1 domkc_or16_1, 1 domkc_or8_1, 60 fill_1, 16 fill_2, 649 fill_4, 1 inv_1, 1 inv_4, 85 tap, 1 tiehi, 1 tielo | - | 236.5 | 6025.8 | 3.9 % | 1835 | 0 | 0 | 0 | match | ok | 1.443, 0.112 / 1.129, -0.235 / 1.613, 0.240 | 2.097 / 1.884 / 2.169 | - | 61 | 53 | 2026-12-17 21:22 UTC |

or64:

- unmet: block or64 setup slack at ss: -0.1024 ns (goal >= 0 ns)
- unmet: block or64 hold slack at ss: -0.0888 ns (goal >= 0 ns)
- timing tt (fustr_hd__tt_025C_1v80.lib): worst setup path dom0 -> X, worst hold path A[14] -> dom0
- timing tt: min pulse width slack 2.244 ns
- timing ss (fustr_hd__ss_100C_1v60.lib): worst setup path dom0 -> X, worst hold path A[14] -> dom0
- timing ss: min pulse width slack 2.041 ns
- timing ff (fustr_hd__ff_n40C_1v95.lib): worst setup path dom0 -> X, worst hold path A[14] -> dom0
- timing ff: min pulse width slack 2.315 ns

allcells:

- unmet: block allcells hold slack at ss: -0.4325 ns (goal >= 0 ns)
- timing tt (fustr_hd__tt_025C_1v80.lib): worst setup path dom_or16_1 -> Y[2], worst hold path A[13] -> dom_or16_1
- timing tt: min pulse width slack 1.945 ns
- timing ss (fustr_hd__ss_100C_1v60.lib): worst setup path dom_or16_1 -> Y[2], worst hold path A[20] -> dom_or16_1
- timing ss: min pulse width slack 1.232 ns
- timing ff (fustr_hd__ff_n40C_1v95.lib): worst setup path dom_or16_1 -> Y[2], worst hold path A[24] -> dom_or16_1
- timing ff: min pulse width slack 2.053 ns

or64_hs:

- unmet: block or64_hs hold slack at ss: -0.1299 ns (goal >= 0 ns)
- timing tt (fustr_hs__tt_025C_1v80.lib): worst setup path merge -> X, worst hold path A[63] -> dom3
- timing tt: min pulse width slack 2.187 ns
- timing ss (fustr_hs__ss_100C_1v60.lib): worst setup path merge -> X, worst hold path A[63] -> dom3
- timing ss: min pulse width slack 1.995 ns
- timing ff (fustr_hs__ff_n40C_1v95.lib): worst setup path merge -> X, worst hold path A[14] -> dom0
- timing ff: min pulse width slack 2.256 ns

allcells_hs:

- unmet: block allcells_hs hold slack at ss: -0.2349 ns (goal >= 0 ns)
- timing tt (fustr_hs__tt_025C_1v80.lib): worst setup path dom_or16_1 -> Y[2], worst hold path A[24] -> dom_or16_1
- timing tt: min pulse width slack 2.097 ns
- timing ss (fustr_hs__ss_100C_1v60.lib): worst setup path dom_or16_1 -> Y[2], worst hold path A[33] -> domkc_or16_1
- timing ss: min pulse width slack 1.884 ns
- timing ff (fustr_hs__ff_n40C_1v95.lib): worst setup path dom_or16_1 -> Y[2], worst hold path A[24] -> dom_or16_1
- timing ff: min pulse width slack 2.169 ns

- hd238 views (cell sign-off, LEF, Liberty, platform): 76 s
- hd272 views (cell sign-off, LEF, Liberty, platform): 83 s
- allcells_hs (ORFS + checks): 114 s
- or64_hs (ORFS + checks): 137 s
- or64 (ORFS + checks): 141 s
- allcells (ORFS + checks): 147 s
- this run (or64 allcells or64_hs allcells_hs): 229 s
