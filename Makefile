SHELL := /bin/bash
.DEFAULT_GOAL := all

SLICES := zd_inv_2 zd_nand4_1 zd_nor4_1 zd_aoi22_1 zd_buf_2 zd_tgmux4_1
KIT_CELLS := sg13g2_inv_1 sg13g2_inv_2 sg13g2_nand4_1 sg13g2_nor4_1 sg13g2_a22oi_1 sg13g2_buf_2 sg13g2_mux4_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
TYPICAL := lib/zonedeck_typ_1p20V_25C.lib
JOBS ?= 2

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build
TIMES := $(BUILD)/ci_times.txt

GDS := $(SLICES:%=$(BUILD)/gds/%.gds)
BUILT_LEF := $(SLICES:%=$(BUILD)/lef/%.lef)
COLUMN := zd_col16
COLUMN_VIEWS := $(BUILD)/gds/$(COLUMN).gds $(BUILD)/column/$(COLUMN).spice $(BUILD)/lef/$(COLUMN).lef

# Run a step and append its wall time to build/ci_times.txt.
timed = (start=$$(date +%s); $(2); status=$$?; \
	echo "$(1) $$(( $$(date +%s) - start )) s" >> $(TIMES); exit $$status)

# The column's decode bench and the library's passvoh bench run inside their signoff runs; each
# one's time is its spec check's.
export BENCH_TIME := import json, sys; report = json.load(open(sys.argv[1])); \
	print(f"{sys.argv[2]} bench (spec check of signoff {report['name']}) {round(report['checks']['spec']['seconds'])} s")

.PHONY: all check slices lefs template decks deck-% kit-deck column extract characterise side-states toggle-energy verilog-check views switch-table static-current venv clean

# ENVIRONMENT
$(VENV)/installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -c "import tomllib; print('\n'.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))" > $(VENV)/requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r $(VENV)/requirements.txt
	touch $@

venv: $(VENV)/installed

# LAYOUT
$(BUILD)/gds/%.gds: layout/draw/%.py layout/draw/devices.py layout/finish.py layout/build.py tech/sg13g2_slice.py $(VENV)/installed
	$(PYTHON) -m layout.build $* --out $(BUILD)/gds

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds cells/%.spice layout/lef.py
	$(PYTHON) -m layout.lef $< $* --schematic cells/$*.spice --out $@

slices: $(GDS)

lefs: $(BUILT_LEF)

template: $(GDS)
	@for gds in $(GDS); do $(PYTHON) -m zonedeck.template $$gds || exit 1; done

# PASS-NETWORK DECK
# Each slice is extracted by the kit's LVS deck in its own folder under build/deck/.
DECK := $(BUILD)/deck
KIT_DECK := $(DECK)/library

deck-%: $(BUILD)/gds/%.gds $(VENV)/installed
	$(PYTHON) -m zonedeck check $< --run-dir $(DECK)/$* --report $(DECK)/$*/report

# Both decks over every slice, one line each; any finding fails.
decks: $(GDS) $(VENV)/installed
	@mkdir -p $(DECK); failed=0; \
	for slice in $(SLICES); do \
		$(PYTHON) -m zonedeck.template $(BUILD)/gds/$$slice.gds > $(DECK)-template.log 2>&1; template=$$?; \
		$(PYTHON) -m zonedeck check $(BUILD)/gds/$$slice.gds --run-dir $(DECK)/$$slice \
			--report $(DECK)/$$slice/report > $(DECK)-pass.log 2>&1; pass=$$?; \
		printf '%-12s template deck: %-8s pass-network deck: %s\n' $$slice \
			"$$(tail -1 $(DECK)-template.log | sed 's/^[^:]*: //')" "$$(head -1 $(DECK)-pass.log | sed 's/^[^:]*: //; s/ (.*//')"; \
		[[ $$template == 0 && $$pass == 0 ]] || { cat $(DECK)-template.log $(DECK)-pass.log; failed=1; }; \
	done; \
	exit $$failed

# One extraction of every sg13g2_stdcell cell, placed apart in a generated top. Findings
# (exit 1) are compared with tests/cases/kit_findings.expected by pytest; bad input or an
# undecided cell fails here.
kit-deck: $(VENV)/installed
	@mkdir -p $(DECK)
	$(PYTHON) -m zonedeck library --run-dir $(KIT_DECK) --report $(KIT_DECK)/report > $(DECK)-library.log 2>&1; \
		status=$$?; grep '^zonedeck:' $(DECK)-library.log; [[ $$status == 0 || $$status == 1 ]]

# COLUMN
# One run of the generator writes the column's layout, schematic and LEF from its row table.
$(COLUMN_VIEWS) &: layout/column.py layout/lef.py layout/build.py layout/finish.py layout/draw/devices.py \
		layout/draw/zd_nand4_1.py layout/draw/zd_inv_2.py tech/sg13g2_slice.py \
		cells/zd_nand4_1.spice cells/zd_inv_2.spice lef/zd_nand4_1.lef lef/zd_inv_2.lef $(VENV)/installed
	$(PYTHON) -m layout.column

column: $(COLUMN_VIEWS)
	signoff validate signoff/$(COLUMN).toml

all: lefs decks column

include layout/paths.mk
include block/block.mk

# CHARACTERISATION
# Kit cells are extracted as well: the datasheet and the tests set them beside the slices.
extract: lefs column
	signoff extract signoff/zonedeck.toml
	signoff extract signoff/zonedeck.toml $(KIT_CELLS)
	signoff extract signoff/$(COLUMN).toml

characterise: $(VENV)/installed
	$(PYTHON) -m char $(SLICES) --jobs $(JOBS)
	$(PYTHON) -m char.select_driver

# Every side state of each select arc, at the two slowest slews and both load ends, against the
# committed Liberty; a miss fails. It reads build/extracted, so it runs after make extract.
side-states: $(VENV)/installed
	$(PYTHON) -m char.sides --jobs $(JOBS)

# Each row of char/toggle.toml: a pin's rise plus fall internal energy in the committed Liberty against
# ngspice toggling that pin; outside a factor of 1.35 fails. It reads build/extracted, so it runs after
# make extract.
toggle-energy: $(VENV)/installed
	$(PYTHON) -m char.toggle --jobs $(JOBS)

# Rule d's switch table, at every corner of the chain lock. The bench reads zd_inv_2 from
# build/extracted, so it runs after make extract.
switch-table: $(VENV)/installed
	$(PYTHON) -m char.switch --jobs $(JOBS)

# Rule a's static-current threshold per um of receiver pMOS width, between each receiver's leakage and
# its degraded-input current. zd_inv_2 is read from build/extracted, so it runs after make extract.
static-current: $(VENV)/installed
	$(PYTHON) -m char.static_current --jobs $(JOBS)

verilog-check: $(VENV)/installed
	rm -rf $(BUILD)/verilog
	$(PYTHON) -m char.verilog $(TYPICAL) --out $(BUILD)/verilog
	@for slice in $(SLICES); do cmp cells/$$slice.v $(BUILD)/verilog/$$slice.v || exit 1; done

# One run characterises the slices and their kit cells, and the committed Liberty, Verilog and
# datasheet tables are all taken from it. The select-driver bench runs before the copy into lib/,
# so that both runs are named by a clean commit.
views: extract
	$(PYTHON) -m char $(SLICES) $(KIT_CELLS) --jobs $(JOBS)
	$(PYTHON) -m char.select_driver
	cp $(CORNERS:%=$(BUILD)/lib/zonedeck_%.lib) lib/
	$(PYTHON) -m char.verilog $(TYPICAL) --out cells
	$(PYTHON) -m char.datasheet

# CHECK
check: $(VENV)/installed
	mkdir -p $(BUILD) && rm -f $(TIMES)
	@$(call timed,build,rm -rf $(BUILD)/gds $(BUILD)/lef $(BUILD)/column && $(MAKE) --no-print-directory lefs)
	@$(call timed,column build,$(MAKE) --no-print-directory column)
	@$(call timed,extract,$(MAKE) --no-print-directory extract)
	@$(call timed,switch table,$(MAKE) --no-print-directory switch-table && git diff --exit-code --stat -- zonedeck/data/switch.csv)
	@$(call timed,characterise,rm -rf $(BUILD)/lib $(BUILD)/char && $(MAKE) --no-print-directory characterise verilog-check)
	@$(call timed,side states,$(MAKE) --no-print-directory side-states)
	@$(call timed,toggle energy,$(MAKE) --no-print-directory toggle-energy)
	@$(call timed,static current,$(MAKE) --no-print-directory static-current)
	@$(call timed,block,$(MAKE) --no-print-directory block)
	@$(call timed,paths,$(MAKE) --no-print-directory paths && git diff --exit-code --stat -- doc/layout_paths.md)
	@$(call timed,kit deck,$(MAKE) --no-print-directory kit-deck)
	@grep -o 'rules a, b and c over .*' $(DECK)-library.log | sed 's/^/kit deck analysis: /' >> $(TIMES)
	@$(call timed,decks,$(MAKE) --no-print-directory decks)
	@$(call timed,pytest,$(PYTHON) -m pytest -q --durations=10)
	@failed=0; \
	$(call timed,signoff zonedeck,signoff run signoff/zonedeck.toml) || failed=1; \
	$(call timed,signoff $(COLUMN),signoff run signoff/$(COLUMN).toml) || failed=1; \
	$(PYTHON) -c "$$BENCH_TIME" $(BUILD)/signoff/zonedeck/report.json passvoh >> $(TIMES) || failed=1; \
	$(PYTHON) -c "$$BENCH_TIME" $(BUILD)/signoff/$(COLUMN)/report.json column >> $(TIMES) || failed=1; \
	exit $$failed

clean:
	rm -rf $(BUILD)

paths: $(VENV)/installed
