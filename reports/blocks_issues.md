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

## or64_hs / allcells_hs (2.38 um row): the hd238 dom_or CLK pins have no access point

The platform (fustr.blocks.hs) and both blocks go through floorplan, taps, PDN, placement, global
route; detailed routing stops with `[ERROR DRT-0073] No access point for dom*/CLK` for
`fustr_hs__dom_or4_1`, `fustr_hs__dom_or8_1` and `fustr_hs__dom_or16_1`.

**Cause (retargeter output).** In hd272 the CLK pin of dom_or4_1 is a li pad (0.91..1.08) plus a
li column up to 1.435 that rises above the cell's met1 strap (0.835..1.065), where an mcon lands.
In the retargeted hd238 cell the CLK li is only the polycont pad (x 2.23..2.56, y 0.695..1.015, the
label the same) and the met1 strap (y 0.75..0.98, x 0.475..4.45) lies right over it: no mcon with
its met1 pad can be placed on CLK without touching that strap. dom_or8_1 and dom_or16_1 are the
same. The space for the column exists in the hd238 cell (x 2.24..2.485 between A3's li and the VPWR
li, y 1.015..1.405, met1 free above 0.98 + 0.14): the retargeter (fustr/retarget, not ours) should
keep the pin's access column, and a check that every signal pin has one legal mcon + met1 pad
position clear of the cell's met1 would catch this.

**Diagnostic (build only, not a committed block).** To check the derived platform itself,
allcells_hs without the three dom_or cells (buf_2, clkinv_2, domkc_or8_1, domkc_or16_1, inv_1,
inv_4, tiehi, tielo; netlist and config copies in `build/blocks_hs_diag/`, same code and configs as
the committed blocks): **pass**: DRT 0, wire 857 um, Magic DRC (full, flat, incl. LU.2/LU.3 with
taps every 15 um) 0, KLayout deck 0, LVS match, routed netlist = structural + flow cells (85 tap,
657 decap, 657 fill_4, 15 fill_2, 57 fill_1), std-cell area 176.3 um2, core 6025.8 um2,
utilisation 2.9 %, ORFS 42 s, checks 47 s; timed with views/hd238/lib (fustr_hs__*.lib, present
since 05:16): slack tt setup 1.519 / hold 0.140 ns, ss setup 1.252 / hold -0.083 ns.

## allcells before the DCVS fix, for the record (the fix is now in; reports/blocks.md: pass)

`python3 -m fustr.blocks --row hd272` (with the via1-cut LEF fix and DETAILED_ROUTE_END_ITERATION =
20 in blocks/allcells/config.mk): DRT stops after 20 iterations at 63 violations, at
dcvs_xor2_1 / dcvs_xor3_1 (51 of the 63 markers name one of them, 12 name nets only); the merged GDS then has
Magic DRC 18, KLayout 10, LVS "Top level cell failed pin matching" (the shorts); ORFS 675 s.
or64 in the same run: pass (DRT 0, Magic 0, KLayout 0, LVS match, ORFS 38 s).

## hd238 dom_or CLK access: two retargeter fixes tried (lead, measured, reverted)

1. Keep every signal pin that lies under the cell's own met1 at its drawn extent: the CLK column
   then exists in hd238 (label 0.615..1.14 in dom_or4_1), all 16 cells still fit and sign off,
   but the clock goal fails: CLK pin C 1.944 vs 1.926 fF (dom_or4_1), 1.951 vs 1.933 fF
   (dom_or16_1), energy 6.30 vs 6.24 fJ; domkc energy 35.13 vs 35.07 fJ.
2. Keep only the reach a router needs (pin top >= met1 top + 0.34 um: m1.2 + mcon pad + mcon):
   dom_or and domkc no longer fit (y chain 0.055 um too long: strap, CLK reach, li.3 to the
   precharge VPWR contact li above it); with that li's li.5 enclosure taken in x instead (a
   dom_or layout change), 0.030 um too long by a new chain (CLK polycont licon.9 + psdm.5a to the
   precharge diffusion under the hvtp.4 limit).
Verdict: the hd238 dom_or CLK pin needs a redesign of the dom_or clock region in the source
(e.g. CLK column off the precharge contact's x, or the D track dropped to met2 over it), then a
new characterisation; not done in this session.
