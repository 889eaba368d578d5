SHELL := bash
.SHELLFLAGS := -euo pipefail -c
.NOTPARALLEL:

PYTHON ?= python3
JOBS ?= $(shell nproc)

VIEW := extracted
CELLS := sky130_fd_sc_hd__dfxtp_1
CORNERS := ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80
MODELS := models
LIB := lib
OUT := build/lib
CACHE := build/cache
SAMPLE := build/sample

NUANCE = $(PYTHON) -m nuance

.PHONY: library install netlists models fragments merge test sample signoff check clean

library: install netlists models fragments merge

install:
	$(PYTHON) -m pip install -r requirements.txt

netlists:
	$(NUANCE) netlists --view $(VIEW)

models:
	for cell in $(CELLS); do \
	  $(NUANCE) characterise --view $(VIEW) --corner $(CORNERS) --cell $$cell --models $(MODELS) --jobs $(JOBS); \
	done

fragments:
	for corner in $(CORNERS); do \
	  $(NUANCE) liberty --view $(VIEW) --corner $$corner --models $(MODELS) --lib $(LIB); \
	done

merge:
	for corner in $(CORNERS); do \
	  $(NUANCE) merge --view $(VIEW) --corner $$corner --lib $(LIB) --out $(OUT); \
	done

test: install netlists
	$(PYTHON) -m pytest

# empty the cache first so that the sample repeats all ngspice runs
sample:
	rm -rf $(CACHE) $(SAMPLE)
	$(MAKE) models fragments CELLS=sky130_fd_sc_hd__dfxtp_1 MODELS=$(SAMPLE)/models LIB=$(SAMPLE)/lib

signoff:
	signoff run signoff/$(VIEW).toml

check:
	$(NUANCE) check fits --models $(MODELS)

clean:
	rm -rf build
