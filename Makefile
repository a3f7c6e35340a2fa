# Fustr: SKY130 dynamic-logic standard cells.
#   make        install the Python packages, build every cell and run every check
#   make test   run the pytest suite (damaged copies, schematics, checks)
PY      ?= python3
BUILD   := build
STAMP   := $(BUILD)/.deps

.PHONY: all deps schematics hd272 hd238 lef corpus corpus-ci blocks blocks-hs blocks-all char char-both char-hd272 char-hd238 char-ci char-check test mutants unmet clean xcheck xcheck-ci

all: hd272 hd238 lef

$(STAMP): requirements.txt
	mkdir -p $(BUILD)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

deps: $(STAMP)

# regenerate the xschem sources from fustr/circuits.py (committed; CI checks they match)
schematics: $(STAMP)
	$(PY) -m fustr.schematic write

# draw, GDS, Magic DRC (taps + abutment arrays), KLayout deck, LVS, kit XOR -> reports/hd272_signoff.md
hd272: $(STAMP)
	$(PY) -m fustr.flow

# retarget the hd272 .mag to the 2.38 um row (fustr.retarget), sign off every
# fitted cell, retarget timing and scaling -> reports/hd238_retarget.md
hd238: $(STAMP)
	$(PY) -m fustr.flow --row hd238

# the kit corpus: every cell of the kit's hd library (read from $PDK_ROOT at
# run time, outputs in build/corpus under the kit's names, never part of our
# library) retargeted to its own row and to hd238 and verified by the
# retargeter (Magic drc(full) + netgen LVS) -> reports/kit_corpus.md
corpus: $(STAMP)
	$(PY) -m fustr.retarget.corpus

# CI: the committed subset (tests/cases/kit_corpus_ci.txt, every family);
# fails on an identity result that is not DRC 0 + LVS match and on a crash
corpus-ci: $(STAMP)
	$(PY) -m fustr.retarget.corpus --cells-from tests/cases/kit_corpus_ci.txt --out $(BUILD)/corpus_ci

# LEF of both libraries from the layout (Magic lef write) -> lef/fustr_hd.lef,
# lef/fustr_hs.lef + lef/fustr_hs_site.lef (SITE fustr238; needs `make hd238` first)
lef: $(STAMP)
	$(PY) -m fustr.views.lef
	$(PY) -m fustr.views.lef --row hd238

# routed blocks (OpenROAD-flow-scripts, platform copied into build/blocks):
# or64 and every-cell block, Magic DRC + netgen LVS -> reports/blocks.md
blocks: $(STAMP)
	$(PY) -m fustr.blocks --row hd272

# the 2.38 um row blocks (or64_hs, allcells_hs) on a platform derived from
# sky130hd in build/blocks_hs, with the retargeted cells and their views.
blocks-hs: $(STAMP)
	$(PY) -m fustr.blocks --row hd238

# all four blocks of both rows at once (CI): the two rows' views and platforms
# are built side by side, then the blocks are routed and checked side by side
blocks-all: $(STAMP)
	$(PY) -m fustr.blocks

# characterisation (issue 4): RC extraction, ngspice benches per corner, Liberty
# tt/ss/ff (views/hd272/lib), Verilog (views/hd272/verilog), OpenSTA, reports/char*.
# Then re-simulates one arc per cell of every Liberty file (10 %), and checks
# each constraint and min-pulse-width entry type at its table point (0, 0) with
# separate SPICE decks (fustr.char.indep: bench.yaml indep.cells, every corner).
# Not part of `all` yet.  ROW=hd238 MAG=build/hd238/mag characterises the retargeted row.
ROW ?= hd272
CHAR_ARGS ?=
char: $(STAMP)
	$(PY) -m fustr.char --row $(ROW) $(if $(MAG),--mag $(MAG)) $(CHAR_ARGS)
	$(PY) -m fustr.char.check --row $(ROW) $(if $(MAG),--mag $(MAG))
	$(PY) -m fustr.char.indep --row $(ROW) $(if $(MAG),--mag $(MAG))

# reduced CI mode: 2 x 2 Liberty tables and 9-point setup/hold sweeps, written
# under build/<row>/char/views_ci (the committed views stay); all benches run in
# full; the re-simulation check runs on the committed Liberty files.
# both rows at once (CI): two runs, one machine-wide ngspice memory/core gate
# (fustr.char.gate), so the retargeted row fills the cores the 2.72 um row's
# long tt session leaves free.  Needs `make hd238` first.
char-both: $(STAMP)
	$(MAKE) --no-print-directory -j2 char-hd272 char-hd238

char-hd272: $(STAMP)
	$(MAKE) --no-print-directory char ROW=hd272

char-hd238: $(STAMP)
	$(MAKE) --no-print-directory char ROW=hd238 MAG=$(BUILD)/hd238/mag

char-ci: $(STAMP)
	$(PY) -m fustr.char --ci --row $(ROW) $(if $(MAG),--mag $(MAG)) $(CHAR_ARGS)
	$(PY) -m fustr.char.check --row $(ROW) $(if $(MAG),--mag $(MAG))

char-check: $(STAMP)
	$(PY) -m fustr.char.check --row $(ROW) $(if $(MAG),--mag $(MAG))
	$(PY) -m fustr.char.indep --row $(ROW) $(if $(MAG),--mag $(MAG))

test: $(STAMP)
	$(PY) -m pytest -q tests

# every gate can fail: each mutation of tests/mutations/*.yaml (a gate made to
# always pass, or its limit loosened one step) applied alone to a scratch copy
# in build/mutants; the gate's own fast tests must catch every one
mutants: $(STAMP)
	$(PY) tests/mutate.py

# the one list of what is not met or not built (unmet.yaml + what the stages recorded)
unmet: $(STAMP)
	$(PY) -m fustr.unmet

clean:
	rm -rf $(BUILD)

# the independent checker of the Liberty files (fustr.xcheck, issue 15 item 5): every entry type
# of every cell of views/<row>/lib/*.lib re-simulated with its own decks at three points of each
# table, on a dask LocalCluster (one ngspice of one thread per worker, workers from the CPU
# affinity); needs the extraction (build/<row>/char/ext, written by `make char`)
# -> reports/xcheck_<row>.md; exit status 1 on any failure (findings included)
xcheck: $(STAMP)
	$(PY) -m fustr.xcheck --row hd272 --row hd238 --report

# CI: inv_1, dom_or4_1, dcvs_xor2_1 of hd272 at tt (xcheck.yaml `ci`); every entry outside the
# tolerance goes on the unmet list (source xcheck_hd272_ci); a check that could not run fails.
# The checker's own tests (planted faults in copies of a Liberty file) run in `make test`.
xcheck-ci: $(STAMP)
	$(PY) -m fustr.xcheck --ci --unmet
