# kunrefsizer: sizing, netlists, layouts and sign-off of the bandgap reference

SHELL := /bin/bash
.DEFAULT_GOAL := all

PDK_ROOT ?= $(error PDK_ROOT is not set; it must name the folder that holds sky130A)
VENV ?= .venv
PYTHON := $(VENV)/bin/python
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# a trial parameter file builds apart from the committed one, for example
#   make netlists pictures PARAMS=trial.json BUILD=build/trial PICTURE_DIR=build/trial/pictures
COMMITTED_PARAMS := cells/sky130/bandgap.params.json
BUILD := build/sky130
PARAMS := $(COMMITTED_PARAMS)
PICTURE_DIR := doc/pictures
# cells with a schematic, in the order of CELLS in kunrefsizer/schematic.py, and those with a layout
CELLS := bandgap_pnp_array bandgap_res_array bandgap_bias bandgap_opamp bandgap_startup bandgap_trim bandgap
LAID_OUT := bandgap_pnp_array bandgap_res_array
XSCHEM := $(BUILD)/xschem
SCHEMATICS := $(CELLS:%=$(XSCHEM)/%.sch)
SYMBOLS := $(CELLS:%=$(XSCHEM)/%.sym)
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)
PICTURES := $(CELLS:%=$(PICTURE_DIR)/%.svg)
GDS := $(LAID_OUT:%=$(BUILD)/gds/%.gds)
TEMPLATES := $(wildcard kunrefsizer/templates/shared/*.j2 kunrefsizer/templates/sky130/*.j2)
# cells netlisted with their own .subckt alone; signoff then finds each sub-cell
# in that cell's own netlist, so every sub-cell must be listed in [library] cells
OWN_SUBCKT_ONLY :=

# SG13G2 schematics and netlists: the same cells with the output divider, at schematic level only
COMMITTED_PARAMS_SG13G2 := cells/sg13g2/bandgap.params.json
BUILD_SG13G2 := build/sg13g2
PARAMS_SG13G2 := $(COMMITTED_PARAMS_SG13G2)
CELLS_SG13G2 := bandgap_pnp_array bandgap_res_array bandgap_divider bandgap_bias bandgap_opamp bandgap_startup bandgap_trim bandgap
XSCHEM_SG13G2 := $(BUILD_SG13G2)/xschem
SCHEMATICS_SG13G2 := $(CELLS_SG13G2:%=$(XSCHEM_SG13G2)/%.sch)
SYMBOLS_SG13G2 := $(CELLS_SG13G2:%=$(XSCHEM_SG13G2)/%.sym)
NETLISTS_SG13G2 := $(CELLS_SG13G2:%=$(BUILD_SG13G2)/cells/%.spice)
TEMPLATES_SG13G2 := $(wildcard kunrefsizer/templates/shared/*.j2 kunrefsizer/templates/sg13g2/*.j2)

# wall time of one stage: $(call stage,NAME,COMMAND)
stage = start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all venv size sized schematics netlists cells pictures layout signoff accept pending test pytest bench clean
.PHONY: schematics-sg13g2 netlists-sg13g2 cells-sg13g2 signoff-sky130 signoff-sg13g2

all: sized netlists netlists-sg13g2 layout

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
SIZED_SG13G2 := $(BUILD_SG13G2)/size/bandgap.params.json
SIZER_SOURCES := $(wildcard kunrefsizer/*.py kunrefsizer/kits/*.toml)

size: $(SIZED)

$(SIZED): $(SIZER_SOURCES) | venv
	$(VENV)/bin/kunrefsizer size --kit sky130 --out $(BUILD)/size

sized: $(SIZED) $(SIZED_SG13G2)
	@cmp -s $(SIZED) $(PARAMS) || { diff $(PARAMS) $(SIZED); \
		echo "error: $(PARAMS) differs from the sizer's $(SIZED); copy it over and run make cells"; exit 1; }
	@cmp -s $(SIZED_SG13G2) $(PARAMS_SG13G2) || { diff $(PARAMS_SG13G2) $(SIZED_SG13G2); \
		echo "error: $(PARAMS_SG13G2) differs from the sizer's $(SIZED_SG13G2); copy it over and run make cells-sg13g2"; exit 1; }

$(SIZED_SG13G2): $(SIZER_SOURCES) | venv
	$(VENV)/bin/kunrefsizer size --kit sg13g2 --out $(BUILD_SG13G2)/size

# schematics, symbols and xschem's netlists are built here and compared with the
# committed ones by signoff's rebuilt check
schematics: $(SCHEMATICS) $(SYMBOLS)

$(SCHEMATICS) $(SYMBOLS) &: $(PARAMS) kunrefsizer/schematic.py kunrefsizer/params.py $(TEMPLATES) | venv
	$(PYTHON) -m kunrefsizer.schematic $(PARAMS) $(XSCHEM)

netlists: $(NETLISTS)

# xschem in batch with the kit's xschemrc and top_is_subckt set (see kunrefsizer/schematic.py)
$(BUILD)/cells/%.spice: $(XSCHEM)/%.sch $(SCHEMATICS) $(SYMBOLS)
	$(PYTHON) -m kunrefsizer.schematic netlist $(if $(filter $*,$(OWN_SUBCKT_ONLY)),--split )$< $@

schematics-sg13g2: $(SCHEMATICS_SG13G2) $(SYMBOLS_SG13G2)

$(SCHEMATICS_SG13G2) $(SYMBOLS_SG13G2) &: $(PARAMS_SG13G2) kunrefsizer/schematic.py kunrefsizer/params.py $(TEMPLATES_SG13G2) | venv
	$(PYTHON) -m kunrefsizer.schematic $(PARAMS_SG13G2) $(XSCHEM_SG13G2)

netlists-sg13g2: $(NETLISTS_SG13G2)

$(BUILD_SG13G2)/cells/%.spice: $(XSCHEM_SG13G2)/%.sch $(SCHEMATICS_SG13G2) $(SYMBOLS_SG13G2)
	$(PYTHON) -m kunrefsizer.schematic netlist --kit sg13g2 $< $@

# after a change of parameters or templates: copy the built files over the committed ones
cells: netlists
	@test "$(PARAMS)" = "$(COMMITTED_PARAMS)" -a "$(BUILD)" = build/sky130 || \
		{ echo "error: make cells copies only what $(COMMITTED_PARAMS) gives in build/sky130"; exit 1; }
	cp $(SCHEMATICS) $(SYMBOLS) $(NETLISTS) cells/sky130/

cells-sg13g2: netlists-sg13g2
	@test "$(PARAMS_SG13G2)" = "$(COMMITTED_PARAMS_SG13G2)" -a "$(BUILD_SG13G2)" = build/sg13g2 || \
		{ echo "error: make cells-sg13g2 copies only what $(COMMITTED_PARAMS_SG13G2) gives in build/sg13g2"; exit 1; }
	cp $(SCHEMATICS_SG13G2) $(SYMBOLS_SG13G2) $(NETLISTS_SG13G2) cells/sg13g2/

# SVG pictures of the schematics for the documents; not part of CI
pictures: $(PICTURES)

$(PICTURE_DIR)/%.svg: $(XSCHEM)/%.sch $(SCHEMATICS) $(SYMBOLS)
	$(PYTHON) -m kunrefsizer.schematic picture $< $@

layout: $(GDS)

$(BUILD)/gds/%.gds: layout/sky130/%.tcl $(BUILD)/params.tcl
	@mkdir -p $(BUILD)/magic
	cd $(BUILD)/magic && PARAMS=$(CURDIR)/$(BUILD)/params.tcl OUTDIR=$(CURDIR)/$(BUILD) \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.out 2>&1 \
		|| { tail -n 20 $*.out; exit 1; }
	@test -s $@ || { echo "error: Magic left no $@"; exit 1; }

signoff: signoff-sky130 signoff-sg13g2

signoff-sky130: all
	signoff run signoff/bandgap_sky130.toml

signoff-sg13g2: all
	signoff run signoff/bandgap_sg13g2.toml

# use case 1: the sizer's VREF and box TC at tt against the block's temp_sweep in the last signoff run;
# use case 2: the sizer's predicted sigma of the untrimmed VREF against the trim bench's 40 samples at tt
accept: venv
	$(PYTHON) -m kunrefsizer.accept
	$(PYTHON) -m kunrefsizer.accept --sizing $(BUILD_SG13G2)/size/sizing.json --report build/signoff/bandgap_sg13g2/report.json
	$(PYTHON) -m kunrefsizer.accept --use-case 2
	$(PYTHON) -m kunrefsizer.accept --use-case 2 --sizing $(BUILD_SG13G2)/size/sizing.json --report build/signoff/bandgap_sg13g2/report.json

pending:
	@echo "open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/    /' signoff/pending

pytest: venv
	$(PYTHON) -m pytest -q

# sizing of each kit on one worker, first with an empty matching cache and then with the one it
# left: wall time and ngspice points of each
bench: venv
	@mkdir -p build/bench
	@for kit in sky130 sg13g2; do \
		rm -rf build/bench/cache-$$kit; \
		for cache in cold warm; do \
			start=$$(date +%s%N); \
			KUNREFSIZER_CACHE=$(CURDIR)/build/bench/cache-$$kit $(VENV)/bin/kunrefsizer size --kit $$kit --workers 1 \
				--quiet --out build/bench/$$kit-$$cache > build/bench/$$kit-$$cache.txt || exit 1; \
			points=$$(grep "ngspice points" build/bench/$$kit-$$cache.txt); \
			echo "$$kit, $$cache matching cache: $$(( ($$(date +%s%N) - start) / 1000000 )) ms wall; $$points"; \
		done; \
	done

# the CI job: everything from source, then the tests and the sign-off run
test: venv
	@$(call stage,sizing,$(MAKE) --no-print-directory sized)
	@$(call stage,netlists and layouts,$(MAKE) --no-print-directory all)
	@$(call stage,pytest,$(MAKE) --no-print-directory pytest)
	@$(call stage,signoff sky130,$(MAKE) --no-print-directory signoff-sky130)
	@$(call stage,signoff sg13g2,$(MAKE) --no-print-directory signoff-sg13g2)
	@$(call stage,acceptance,$(MAKE) --no-print-directory accept)

clean:
	rm -rf build
