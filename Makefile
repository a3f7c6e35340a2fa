# Fustr: SKY130 dynamic-logic standard cells.
#   make        install the Python packages, build every cell and run every check
#   make test   run the pytest suite (damaged copies, schematics, checks)
PY      ?= python3
BUILD   := build
STAMP   := $(BUILD)/.deps

.PHONY: all deps schematics hd272 test clean

all: hd272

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

test: $(STAMP)
	$(PY) -m pytest -q tests

clean:
	rm -rf $(BUILD)
