# Routed blocks: what blocks them and the fixes measured (issue 5)

Companion of `reports/blocks.md` (the table written by `python3 -m fustr.blocks`). Everything below
was measured on this machine; build outputs are under `build/` only.

## allcells (2.72 um row): detailed routing did not converge

**Where.** The DRT report (`build/blocks/allcells/reports/.../5_route_drc.rpt-15.rpt`, 18 violations,
met1, unchanged for > 15 iterations) names only two instances: `dcvs_xor3_1` (pins C, A_N, A, CLK
nets) and `dcvs_xor2_1` (B, B_N, X_N, CLK nets). The markers are 0.125 um met1 spacings between a
router via1 landing pad (M1M2_PR, met1 0.32 x 0.26, centred on the pin row y = 1.32) and the cell's
own met1 tracks MD (y 0.835..1.065) and T2 (y 1.575..1.805), plus 0.005 um shorts.

**Cause (geometry, not placement).** In the xor cells the inputs/outputs of the OUT block and the
tree pins sit in one 0.51 um gap between two full-width internal met1 tracks (MD at 0.95, T2 at
1.69, `fustr/layouts_dcvs.py`). A via1 needs met1 of 0.26 in y (0.15 cut + 2 x 0.055 via.4a), so
a via1 over a pin needs 0.26 + 2 x 0.14 = 0.54 um: it cannot fit anywhere in these cells, and a met1
escape along the pin row is possible for the two end pins only. No cell padding, density or die
setting changes geometry inside a cell, so a placement-side fix does not exist (and2 and mux2 do
not use T2, and route).

**Fix (a cell layout change, integrated in fustr/layouts_dcvs.py).** Open the gap to 0.58 um:

```diff
--- fustr/layouts_dcvs.py
+++ fustr/layouts_dcvs.py
@@ -48,7 +48,7 @@
 YP1 = 2.42                # hvt P top
 YCP = 2.21                # hvt P contact centre
 YQ0, YQ1, YCQ = 1.56, 1.98, 1.77   # precharge strip (pfet_01v8, top <= 1.98)
-M0, MD, T1, T2, TT = 0.51, 0.95, 1.32, 1.69, 2.21
+M0, MD, T1, T2, TT = 0.51, 0.93, 1.32, 1.71, 2.21
```

(a via1 pad at y 1.32 then clears MD by 0.145 and T2 by 0.155; the module docstring's "every pin
lets a router via land at y ~1.32" then holds.) Measured on a copy of the tree
(`build/blocks_proto/src`, results in `build/blocks_proto/`):

- `python3 -m fustr.flow` (the `make hd272` sign-off: all 21 cells Magic full DRC 0, KLayout deck 0,
  LVS match, abutment arrays abut_all / abut_kit DRC 0, kit XOR): **RESULT: PASS** (34.8 s).
- `python3 -m fustr.blocks --blocks allcells` on it: **pass**, DRT 0 violations after 4 iterations
  (21, 8, 6, 0; detailed route 13 s), wire 3052 um, Magic DRC 0, KLayout DRC 0, LVS match, routed
  netlist = structural + flow cells, utilisation 7.4 %, std-cell area 464.2 um2, ORFS 100 s,
  slack tt setup 1.376 / hold 0.016 ns, ss 0.958 / -0.329 ns (hold at ss negative: see
  reports/blocks.md timing notes; the clock path is the netlist's kit clkbuf_2).

**Second defect found on the way (fixed in fustr/blocks).** With routing converged, the KLayout deck
reported via.1a x 2 / via.1a_a x 4 at the CLK pins of domkb_or8_1 and domkc_or8_1: their CLK pin
has its own via1 (met1 -> met2 strap), Magic `lef write` leaves cut layers out of the LEF, so the
router did not see that cut and dropped its own via1 half over it. `fustr.blocks.orfs.lef_with_cuts`
now adds each cell's via1 cuts (from the .mag, region shrunk by the 0.055 enclosure) to the block's
build LEF: `LAYER via` in the PORT of the pin whose met1/met2 holds it, else in OBS (xor3's internal
M1 strap). Result above: KLayout 0. The committed LEFs (`make lef`, fustr/views/lef.py) now carry the same cuts; the LEF-vs-layout
check verifies each cut RECT on the layout's via1 of its pin's net.

## or64_hs / allcells_hs (2.38 um row): the hd238 dom_or CLK pins had no access point (fixed)

**Was.** Detailed routing stopped with `[ERROR DRT-0073] No access point for dom*/CLK` for
`fustr_hs__dom_or4_1`, `_dom_or8_1` and `_dom_or16_1`: the compactor had shrunk the CLK li column
(which in hd272 rises 0.37 um past the D met1 track, y 0.835..1.065) down to its poly-contact pad
under that track, so no mcon with its met1 pad could land on CLK clear of the track.

**Fix, two parts.**

1. Retargeter (`fustr/retarget/compact.py`, `AxisPass.pin_access`; rule in `rules/sky130.yaml`,
   `pin_access`): a signal pin on li that the source takes past an edge of a met1 shape crossing it
   keeps at least 0.34 um past that edge in the target (m1.2 0.14 + the router's L1M1 pad 0.03 past
   the mcon + ct.1 0.17), unless the pin carries the cell's own mcon (its access point is there).
   Test: `tests/test_retarget_unit.py::test_pin_keeps_router_access_past_a_met1_strap` (the same
   case without the rule loses the access: the test sees both).
2. Source layout (`fustr/layouts_domino.py`): with that rule the dom_or cells no longer fitted
   (0.055 um: the CLK column sat right under the precharge VPWR contact li, so li.3 to that li
   stacked on the access distance). The CLK pin column now stands 0.345 um left of the pad, between
   the last eval pin and that VPWR li (li.3 to both), nothing on li above it. hd272 sign-off
   unchanged (all 21 cells DRC 0, KLayout 0, LVS match); hd238: the 16 cells that fitted still fit.

**Result** (`make blocks-hs`, reports/blocks.md): or64_hs and allcells_hs route with 0 DRT
violations, Magic DRC 0, KLayout deck 0, LVS match, routed netlist = structural + flow cells.
Both run in CI (`.ci/run`, stage "blocks hd238").

allcells_hs holds every cell of the 2.38 um library; the five hd272 cells that do not fit the row
(domkb_or8_1 and the four DCVS cells, reports/hd238_retarget.md) are not in that library.
