# Planted faults: deliberate test bugs as patches

Each `*.yaml` here is one deliberate bug in our code. A test applies it to a
scratch copy of the checkout in pytest's tmp folder (the package and the data it
reads: `COPY` in tests/conftest.py), runs the code of that copy in a subprocess
and requires the check named below to fail with the message named. The product
has no switch, option or hook for a fault: `grep -rn "drop\|hook\|plant\|fault"
fustr/retarget` finds no such thing, and the patches edit a copy only.

Format (one loader for all, `load_patch` of tests/conftest.py, the fixture
`planted`):

```yaml
# DELIBERATE TEST BUG, ... what it breaks, who applies it, what catches it
file: fustr/retarget/__init__.py     # the file of the checkout it edits
find: "..."                          # must occur exactly once in that file
replace: "..."                       # must itself say "deliberate test bug"
```

The first line must start with `# DELIBERATE TEST BUG`; a patch whose `find` is
not in its file exactly once is an error of the patch (the test fails naming
it), never a skipped fault. tests/planted/test_planted.py checks every patch
here loads and is listed in this table, and that the loader refuses each
kind of bad patch.

| patch | what it breaks | applied by (test) | caught by: check, message |
|---|---|---|---|
| `slew_doubled.yaml` | libchar: the input ramp of one Liberty table point (slew index 1, load index 1) of a static cell twice its table slew | tests/test_char_fastpath.py::test_planted_slew_doubling_is_caught (inv_1, tt; ngspice) | `libdiff.agree` of the copy's batch path against the reference run of the real code: not agreed, a problem at table index `[6]` |
| `widen_one_step.yaml` | retargeter: hd_inv written one grid step (0.005 um) wider than compacted | tests/test_gates_retarget.py::test_a_cell_one_grid_step_off_the_sites_is_failed (the copy's `retarget_file(..., verify=False)` in a subprocess; no tool run) | `width_error` in `retarget_file`: outcome `failed`, reason `width ... um is not a whole number of 0.46 um sites`, the cell under `failed/` |
| `drop_ntap_contact.yaml` | retargeter: every n-tap contact (`nsubdiffcont`, the keeper body KB) of domkb_or8_1 dropped | tests/test_retarget_cells.py::test_dropped_body_contact_of_the_keeper_cell_fails_lvs_in_its_own_row (domkb_or8_1 to hd272; Magic, netgen, KLayout deck); tests/test_retarget_cells.py::test_dropped_body_contact_makes_lvs_fail only if domkb_or8_1 fits hd238 (it does not today: that test then uses the next patch) | the retargeter's verification: outcome `failed`, `lvs_ok` false, reason `LVS against the source: Netlists do not match.`; for hd238 also the sign-off LVS against the xschem netlist: no match |
| `drop_vpwr_source_contact.yaml` | retargeter: inv_1's p-diffusion contacts under the VPWR rail's li1 dropped (used in place of the previous patch when domkb_or8_1 does not fit hd238: today's case) | tests/test_retarget_cells.py::test_dropped_body_contact_makes_lvs_fail (inv_1 to hd238; Magic, netgen, KLayout deck) | the retargeter's verification: outcome `failed`, reason `LVS against the source: ...` (with Magic's diff/tap.1, li.1 ... from the cut diffusion); the sign-off LVS of the written cell against its xschem netlist: no match |
| `label_off.yaml` | retargeter: hd_inv's input pin label A moved 0.2 um clear of any li1 | tests/test_retarget_handdrawn.py::test_planted_faults_fail_verification (Magic, netgen, KLayout deck) | the retargeter's verification: outcome `failed`, reason `LVS against the source: ...` |
| `no_polycont.yaml` | retargeter: hd_inv's poly contact replaced by plain poly and li1 (gate cut from pin A) | tests/test_retarget_handdrawn.py::test_planted_faults_fail_verification | the retargeter's verification: outcome `failed`, reason `LVS against the source: ...` |
| `thin_endcap.yaml` | retargeter: hd_inv's top poly end cap one grid step under poly.1a (0.15 um) | tests/test_retarget_handdrawn.py::test_planted_faults_fail_verification | Magic drc(full) in the retargeter's verification: outcome `failed`, reason naming `(poly.1a)` |
| `no_select_top.yaml` | char extraction: the Magic script no longer selects the top cell, so `extresist` finds no cell in batch mode and the R+C netlist has no resistor | tests/test_extract_rc.py::test_planted_extraction_without_the_top_cell_selected_fails (inv_1, hd272; Magic) | `extract.require_resistors`: `ExtractError` `inv_1: the R+C netlist ... has no resistor: extresist did not run (top cell not selected?)` |
| `leakage_one_short_run.yaml` | characteriser: every leakage point one 4 ns run (the old 3-4 ns window) in place of the runs of bench.yaml leakage | tests/test_leakage.py::test_the_old_short_window_fails_naming_cell_corner_and_state (dom_or16_1, ss; ngspice) | the leakage gate (`fustr.char.leakage.value_of`): LeakageError `dom_or16_1, corner ss, leakage state 'CLK & !X' (inputs high: none): not settled: ...` |
| `no_select_top.yaml` | char extraction: the Magic script no longer selects the top cell, so `extresist` finds no cell in batch mode and the R+C netlist has no resistor | tests/test_extract_rc.py::test_planted_extraction_without_the_top_cell_selected_fails (inv_1, hd272; Magic); tests/test_char_kit.py::test_planted_extraction_without_the_top_cell_selected_fails_for_the_kit (the kit's inv_1; Magic) | `extract.require_resistors`: `ExtractError` `inv_1: the R+C netlist ... has no resistor: extresist did not run (top cell not selected?)`; for the kit cell `kit.require_kit_resistors`: `KitError` `sky130_fd_sc_hd__inv_1: the R+C netlist ... has no resistor` |
| `kit_schematic.yaml` | char bench K: the kit counterpart placed from the kit's schematic netlist (`libs.ref/sky130_fd_sc_hd/spice`, no parasitics) in place of its R+C extraction from its own .mag | tests/test_char_kit.py::test_planted_kit_from_its_schematic_netlist_is_caught (inv_1 and buf_2 decks built, not run; Magic) | the test's `kit_decks_ok` on the copy's bench K circuit: `kit_comparison_inv_1: reads the kit's schematic netlist`, `... no extracted kit netlist`, `... instance of the schematic cell sky130_fd_sc_hd__inv_1` |

The retargeter's patches all insert their fault just before
`implants.close_edges(...)` in `retarget_file` (the first step after
compaction), each for one source cell by its file name, so the tap cells the
same run retargets stay intact.  Where the fault must get past the
retargeter's verification, the copy's own command line
(`python3 -m fustr.retarget CELL.mag ... --out DIR --json FILE`) writes and
verifies the cell and the test reads its JSON; the width fault is caught
before any verification, so its test calls the copy's `retarget_file` with
`verify=False` in a subprocess (no tool runs).

Other deliberate faults of the suite edit copies of data, not code (damaged
copies of layouts, Liberty files and netlists that the tests write); they are
not listed here.
