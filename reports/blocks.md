# Routed blocks (hd272 row, sky130hd platform)

Written by `make blocks` (`python3 -m fustr.blocks`). OpenROAD-flow-scripts (/opt/orfs/flow) on a copy of the sky130hd platform in build/blocks (our tap as TAP_CELL_NAME), structural netlists of blocks/ (no synthesis; instances and signal nets dont_touch, CTS kept off the netlist's own CLK buffer, antenna diodes allowed), our LEF/GDS from the layout, 100 x 100 um die.
Liberty for P&R: **interim** (`fustr_hd_interim.lib`, fustr.views.interim_lib: pins, areas, functions and ngspice-measured input capacitances, no timing arcs; the flow is not timing-driven). Timing: OpenSTA with the kit's Liberty and the characterised Liberty of fustr/char (views/hd272/lib) at tt and ss, routed SPEF, blocks/<block>/constraint.sdc, propagated clock; a block whose cells that Liberty does not cover is reported 'not timed'.

Sign-off of the merged GDS: Magic DRC (full style, flattened), the kit's KLayout deck (feol, beol, offgrid), netgen LVS of the Magic extraction against the routed netlist with power (our cells' xschem netlists, the kit's spice); the routed netlist is checked to be the committed structural netlist plus flow cells (tap, fill, decap, antenna diodes) only.

Clock: 5 ns on CLK, 0.5 ns input/output delays (blocks/<block>/constraint.sdc); the domino CLK arcs and setup/hold constraints are those of fustr/char's Liberty.

| block | result | our cells | kit cells | std-cell area um2 | core um2 | utilisation | wire um | DRT viol. | Magic DRC | KLayout DRC | LVS | netlist | slack tt / ss (setup, hold) ns | ORFS s | checks s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| or64 | pass | 4 dom_or16_1, 81 fill_1, 63 fill_2, 1138 fill_4, 77 tap | 1 clkbuf_2, 21 diode_2, 1 or4_1 | 286.5 | 6241.0 | 4.6 % | 2643 | 0 | 0 | 0 | match | ok | 0.960, 0.174 / -0.110, -0.108 | 47 | 31 |
| allcells | **FAIL** (ORFS failed for allcells: [ERROR DRT-0073] No access point for dcvs_xor2_1/X_N (fustr_hd__dcvs_xor2_1).; [ERROR DRT-0073] No access point for dcvs_xor3_1/C (fustr_hd__dcvs_xor3_1). (log build/blocks/allcells.orfs.log)) | - | - | - | - | - | - | - | - | - | - | - | - | - | 40 | - |

or64:

- timing tt (fustr_hd__tt_025C_1v80.lib): worst setup path CLK -> X, worst hold path A[6] -> dom0
- timing ss (fustr_hd__ss_100C_1v60.lib): worst setup path CLK -> X, worst hold path A[6] -> dom0

Views (cell sign-off, LEF, Liberty) 33 s; whole run 151 s.
