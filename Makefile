SHELL := bash
.SHELLFLAGS := -euo pipefail -c
.NOTPARALLEL:

PYTHON ?= python3
# the cores this process may run on; nproc would follow OMP_NUM_THREADS, which sign-off sets to 1
JOBS ?= $(shell $(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')

VIEW := extracted
# every description in cells/ that sets library = true
CELLS := $(shell $(PYTHON) -m nuance.cells)
CORNERS := ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80
# RELATED:PIN of the arcs to build again into the committed model files, or constraints for the constraint
# tables alone; empty builds whole cells
ARCS :=
MODELS := models
LIB := lib
OUT := build/lib
CACHE := build/cache
RECORDS := build/records
SAMPLE := build/sample
SAMPLE_CELL := sky130_fd_sc_hd__dfxtp_1
# the sample's delay arcs are simulated at every corner, its constraint tables at SAMPLE_CONSTRAINTS only; at the
# other corners they are those of the committed model files, whose held-out and added points would take CI over
# its hour on two cores
SAMPLE_ARCS := CLK:Q
SAMPLE_CONSTRAINTS := tt_025C_1v80
SAMPLE_REBUILT = $(filter-out $(SAMPLE_CONSTRAINTS),$(CORNERS))
SAMPLE_CACHE := $(SAMPLE)/cache

VENV := .venv
INSTALLED := $(VENV)/installed
NUANCE = $(VENV)/bin/python -m nuance

PLOTS := build/plots

.PHONY: library install netlists models fragments merge map test sample signoff check report pending clean

library: install netlists models fragments merge

install: $(INSTALLED)

# the packages go into a virtual environment of the repository, so pip never touches the system interpreter
$(INSTALLED): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -r requirements.txt
	touch $@

netlists: install
	$(NUANCE) netlists --view $(VIEW)

models: install
	$(if $(strip $(CELLS)),,$(error no cells to characterise; $(PYTHON) -m nuance.cells names none))
	for cell in $(CELLS); do \
	  $(NUANCE) characterise --view $(VIEW) --corner $(CORNERS) --cell $$cell --models $(MODELS) \
	    --cache $(CACHE) --records $(RECORDS) --jobs $(JOBS) $(if $(ARCS),--arc $(ARCS)); \
	done

fragments: install
	for corner in $(CORNERS); do \
	  $(NUANCE) liberty --view $(VIEW) --corner $$corner --models $(MODELS) --lib $(LIB); \
	done

merge: install
	for corner in $(CORNERS); do \
	  $(NUANCE) merge --view $(VIEW) --corner $$corner --lib $(LIB) --out $(OUT); \
	done

map: install
	$(NUANCE) map --view $(VIEW) --corner $(CORNERS) --lib $(OUT)

test: install netlists
	$(VENV)/bin/python -m pytest

# a cache of its own, emptied with the sample, so that every ngspice run is repeated
sample: install
	rm -rf $(SAMPLE)
	$(MAKE) models CELLS=$(SAMPLE_CELL) CORNERS="$(SAMPLE_CONSTRAINTS)" MODELS=$(SAMPLE)/models CACHE=$(SAMPLE_CACHE) \
	  RECORDS=$(SAMPLE)/records
	for corner in $(SAMPLE_REBUILT); do \
	  mkdir -p $(SAMPLE)/models/$(VIEW)/$$corner; \
	  cp $(MODELS)/$(VIEW)/$$corner/$(SAMPLE_CELL).json $(SAMPLE)/models/$(VIEW)/$$corner/; \
	done
	$(MAKE) models CELLS=$(SAMPLE_CELL) CORNERS="$(SAMPLE_REBUILT)" ARCS="$(SAMPLE_ARCS)" MODELS=$(SAMPLE)/models \
	  CACHE=$(SAMPLE_CACHE) RECORDS=$(SAMPLE)/records
	$(MAKE) fragments MODELS=$(SAMPLE)/models LIB=$(SAMPLE)/lib

# the rebuilt entries of the configuration compare the committed fragments with the sample's,
# which may come from the main cache here
signoff: netlists merge
	$(MAKE) sample SAMPLE_CACHE=$(CACHE)
	signoff run signoff/$(VIEW).toml

check: install
	$(NUANCE) check fits --models $(MODELS)
	$(NUANCE) check unseen --models $(MODELS) --lib $(LIB)
	$(NUANCE) check playback --models $(MODELS) --cache $(CACHE) --jobs $(JOBS)

# reads the sign-off report of the last make signoff
report: install
	$(NUANCE) report --models $(MODELS) --build build --out reports --plots $(PLOTS)

pending: install
	$(NUANCE) check pending

clean:
	rm -rf build
