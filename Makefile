# kunrefsizer: sizing, netlists, layouts and sign-off of the bandgap reference

SHELL := /bin/bash
.DEFAULT_GOAL := all

PDK_ROOT ?= $(error PDK_ROOT is not set; it must name the folder that holds sky130A)
VENV ?= .venv
PYTHON := $(VENV)/bin/python
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

BUILD := build/sky130
PARAMS := cells/sky130/bandgap.params.json
CELLS := bandgap_pnp_array bandgap_res_array
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)

# wall time of one stage: $(call stage,NAME,COMMAND)
stage = start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all venv size sized netlists cells layout signoff pending test pytest bench clean

all: sized netlists layout

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

$(BUILD)/params.tcl: $(PARAMS) kunrefsizer/params.py kunrefsizer/kit.py kunrefsizer/kits/sky130.toml | venv
	$(PYTHON) -m kunrefsizer.params tcl $< $@

# the sizer writes the parameter file; the committed one must be the same, so that the
# netlists and layouts below are built from the sizer's parameters
SIZED := $(BUILD)/size/bandgap.params.json
SIZER_SOURCES := $(wildcard kunrefsizer/*.py kunrefsizer/kits/*.toml)

size: $(SIZED)

$(SIZED): $(SIZER_SOURCES) | venv
	$(VENV)/bin/kunrefsizer size --kit sky130 --out $(BUILD)/size

sized: $(SIZED)
	@cmp -s $(SIZED) $(PARAMS) || { diff $(PARAMS) $(SIZED); \
		echo "error: $(PARAMS) differs from the sizer's $(SIZED); copy it over and run make cells"; exit 1; }

# netlists are built here and compared with the committed ones by signoff's rebuilt check
netlists: $(NETLISTS)

$(NETLISTS) &: $(PARAMS) cells/sky130/write_netlists.py kunrefsizer/params.py | venv
	$(PYTHON) cells/sky130/write_netlists.py $(PARAMS) $(BUILD)/cells

# after a change of parameters: copy the built netlists over the committed ones
cells: netlists
	cp $(NETLISTS) cells/sky130/

layout: $(GDS)

$(BUILD)/gds/%.gds: layout/sky130/%.tcl $(BUILD)/params.tcl
	@mkdir -p $(BUILD)/magic
	cd $(BUILD)/magic && PARAMS=$(CURDIR)/$(BUILD)/params.tcl OUTDIR=$(CURDIR)/$(BUILD) \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.out 2>&1 \
		|| { tail -n 20 $*.out; exit 1; }
	@test -s $@ || { echo "error: Magic left no $@"; exit 1; }

signoff: all
	signoff run signoff/bandgap_sky130.toml

pending:
	@echo "open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/    /' signoff/pending

pytest: venv
	$(PYTHON) -m pytest -q

# sizing of each kit from scratch on one worker: wall time and ngspice points
bench: venv
	@mkdir -p build/bench
	@for kit in sky130 sg13g2; do \
		start=$$(date +%s%N); \
		$(VENV)/bin/kunrefsizer size --kit $$kit --workers 1 --quiet --out build/bench/$$kit > build/bench/$$kit.txt \
			|| exit 1; \
		echo "$$kit: $$(( ($$(date +%s%N) - start) / 1000000 )) ms wall; $$(tail -n 1 build/bench/$$kit.txt)"; \
	done

# the CI job: everything from source, then the tests and the sign-off run
test: venv
	@$(call stage,sizing,$(MAKE) --no-print-directory sized)
	@$(call stage,netlists and layouts,$(MAKE) --no-print-directory all)
	@$(call stage,pytest,$(MAKE) --no-print-directory pytest)
	@$(call stage,signoff sky130,$(MAKE) --no-print-directory signoff)

clean:
	rm -rf build
