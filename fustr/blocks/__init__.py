"""Routed blocks of the hd272 library (issue 5): structural netlists
(fustr.blocks.netlist -> blocks/<block>/<block>.v), OpenROAD-flow-scripts
runs on a platform copied into build/ (fustr.blocks.orfs), Magic DRC and
netgen LVS of the merged GDS (fustr.blocks.check), reports/blocks.md
(`python3 -m fustr.blocks`, `make blocks`)."""
