# ROUTED BLOCK

BLOCK = $(BUILD)/block
BLOCK_RESULTS = $(BLOCK)/results/ihp-sg13g2/zd_periphery/base
BLOCK_INPUTS = $(wildcard block/*) $(GDS) $(SLICES:%=lef/%.lef) $(CORNERS:%=lib/zonedeck_%.lib)

.PHONY: block

# The flow does not see a change to its config or Tcl hooks, so any new input starts it from a clean folder.
# Yosys's abc can hang on a long TMPDIR, so the flow runs with /tmp.
$(BLOCK)/6_final.odb: $(BLOCK_INPUTS)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf $(CURDIR)/$(BLOCK)
	mkdir -p $(BLOCK)
	TMPDIR=/tmp $(MAKE) -C $(BLOCK) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK) NUM_CORES=$(JOBS) SLICES="$(SLICES)" finish
	cp $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v $(BLOCK)/
	cp $(BLOCK_RESULTS)/6_final.odb $@

$(BLOCK)/tracks.txt: $(BLOCK)/6_final.odb block/read_tracks.tcl
	TRACKS_ODB=$(BLOCK_RESULTS)/2_floorplan.odb TRACKS_FILE=$@.part openroad -exit -no_init block/read_tracks.tcl
	mv $@.part $@

block: $(BLOCK)/tracks.txt $(VENV)/installed
	$(PYTHON) -m layout.block_check tracks $(BLOCK)/tracks.txt
	$(PYTHON) -m layout.block_check slices $(BLOCK)/6_final.v --slices "$(SLICES)" --minimum 2
