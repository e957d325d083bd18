# eddy-phase build
CELLS := ed_ecrl_buf_x1 ed_ecrl_reg4 ed_cmos2ecrl ed_pcg_tg
CORNERS := typ_1p20V_25C slow_1p08V_125C
TYPICAL := typ_1p20V_25C
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
JOBS ?= $(shell nproc)
export JOBS
PACKAGES := cmake g++ make pkg-config rsync bc patch libboost-graph-dev libtomlplusplus-dev nlohmann-json3-dev catch2

BUILD := build
TOOLS := $(BUILD)/cmake
LAYOUT := $(TOOLS)/ed-layout
CHAR := $(TOOLS)/ed-char
VIEWS := $(TOOLS)/ed-views

.PHONY: all packages tools layout-tool router-tests cells schematics extract lib figures views-built views unit checks signoff test bench bench-layout residuals entry-sizing review block doc-figures block-netlist clean

all: cells schematics lib views-built block

# Install the Debian packages that are missing
packages:
	@missing=""; for p in $(PACKAGES); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then echo "packages: installing$$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	else echo "packages: all present"; fi

# Configure afresh where the tree was copied, since CMake's cache holds the old path
configure = if [ -f $(TOOLS)/CMakeCache.txt ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(TOOLS)/CMakeCache.txt; then \
  echo "tools: the tree has moved, configuring afresh"; rm -rf $(TOOLS); fi; \
  cmake -S . -B $(TOOLS) -DCMAKE_BUILD_TYPE=Release >/dev/null

# Build every tool and test program
tools: packages
	@$(configure)
	cmake --build $(TOOLS) -j $(JOBS)

# Build ed-layout alone, which is all that a planted fault's copy needs to rebuild its cells
layout-tool: packages
	@$(configure)
	cmake --build $(TOOLS) -j $(JOBS) --target ed-layout

# Build and run the router's unit tests alone, which a planted router fault must fail
router-tests: packages
	@$(configure)
	cmake --build $(TOOLS) -j $(JOBS) --target router-tests
	$(TOOLS)/router-tests

# Draw, route and write every cell
cells: layout-tool
	$(LAYOUT) --out $(BUILD) --site-lef $(BUILD)/lef/ed_site.lef $(CELLS:%=cells/%.toml)

schematics:
	schematics/netlist.sh $(BUILD)/schematics

# Extract the netlists that sign-off simulates
extract: cells schematics
	signoff extract signoff/ed.toml $(CELLS)

# Run a step again only when its inputs have changed since its last run; the step's last line
# records the new checksum
CHAR_INPUTS := $(CHAR) cells/template.toml signoff/ed.toml signoff/ed.limits.toml $(CELLS:%=cells/%.toml) \
  $(CELLS:%=$(BUILD)/extracted/%.spice)
FIGURE_INPUTS := benches/ecrl_chain.sp benches/reg4_skew.sp benches/cmos2ecrl_hold.sp benches/reg4_skew_spread.inc benches/pcg_tg_switch.sp \
  benches/pcg_tg.sp benches/pcg_tg_load.inc benches/pcg_tg_energy.inc benches/figures.sh signoff/ed.toml signoff/ed.limits.toml \
  $(CELLS:%=$(BUILD)/extracted/%.spice)
unchanged = [ -f $(1) ] && [ "$$(cat $(2) | sha256sum)" = "$$(cat $(1))" ]
record = cat $(2) | sha256sum > $(1)

# Characterise every cell at every corner
lib: tools extract
	@if $(call unchanged,$(BUILD)/lib/inputs.sha256,$(CHAR_INPUTS)); then echo "lib: inputs unchanged since the last run"; \
	else rm -f $(BUILD)/lib/inputs.sha256 && $(CHAR) --jobs $(JOBS) --out $(BUILD)/lib $(CELLS:%=cells/%.toml) && \
	  $(call record,$(BUILD)/lib/inputs.sha256,$(CHAR_INPUTS)); fi

# Take the benches' figures for the datasheets: the phase energy of the ECRL cells, and the on and
# off states and the overhead of the switch
figures: extract
	@if $(call unchanged,$(BUILD)/figures.sha256,$(FIGURE_INPUTS)); then echo "figures: inputs unchanged since the last run"; \
	else rm -f $(BUILD)/figures.sha256 && benches/figures.sh $(BUILD)/figures.txt $(CORNERS) && \
	  $(call record,$(BUILD)/figures.sha256,$(FIGURE_INPUTS)); fi

# Write the Verilog models and datasheets from the libraries just built
views-built: lib figures
	$(VIEWS) --typical $(TYPICAL) --lib-dir $(BUILD)/lib --template cells/template.toml --verilog-out $(BUILD)/verilog \
	  --datasheet-out $(BUILD)/datasheets --figures $(BUILD)/figures.txt $(CELLS:%=cells/%.toml)
	cp $(CELLS:%=$(BUILD)/svg/%.svg) $(BUILD)/datasheets/

# Refresh the committed views from the build; signoff's rebuilt check compares the two
views: all
	cp $(CELLS:%=$(BUILD)/schematics/%.spice) spice/
	cp $(BUILD)/lef/ed_site.lef $(CELLS:%=$(BUILD)/lef/%.lef) lef/
	cp $(CORNERS:%=$(BUILD)/lib/ed_%.lib) lib/
	cp $(CELLS:%=$(BUILD)/verilog/%.v) verilog/
	cp $(CELLS:%=$(BUILD)/datasheets/%.rst) $(CELLS:%=$(BUILD)/datasheets/%.svg) doc/cells/

unit: tools
	cd $(TOOLS) && ctest --output-on-failure -j $(JOBS) -L unit

# Run the project's own checks on the built cells and views, after the runs whose figures the
# documents quote
checks: all residuals entry-sizing review doc-figures
	cd $(TOOLS) && ctest --output-on-failure -j $(JOBS) -L built

# The signoff run's last line decides: only SIGNOFF PASS is signed off
signoff: all
	signoff run -j $(JOBS) signoff/ed.toml

test: unit checks signoff

bench: bench-layout
	tests/bench_char.sh $(CHAR)

# Time ed-layout alone; make lib already prints how long characterisation takes
bench-layout: tools extract
	tests/bench_layout.sh $(LAYOUT)

# Print the residual study behind the library's thresholds
residuals: extract
	benches/residuals/run.sh

# Print the delays of ed_cmos2ecrl for several widths of its input inverter
entry-sizing: extract
	benches/entry_sizing/run.sh

# Place and route ed_pipe16, run its checks, stream and extract it, and write the probes of its
# skew bench
BLOCK := $(BUILD)/blocks/ed_pipe16
BLOCK_INPUTS := $(wildcard flow/*.tcl flow/*.sh flow/*.sdc flow/ed_pipe16/*) benches/pipe16_taps.sh cells/template.toml \
  $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/ed_site.lef $(CELLS:%=$(BUILD)/gds/%.gds) $(BUILD)/lib/ed_$(TYPICAL).lib
block: cells lib
	@if $(call unchanged,$(BLOCK)/inputs.sha256,$(BLOCK_INPUTS)); then echo "block: inputs unchanged since the last run"; \
	else flow/run.sh flow/ed_pipe16 $(BLOCK) && benches/pipe16_taps.sh $(BLOCK)/ed_pipe16.rc.spice $(BLOCK)/pipe16_taps.inc && \
	  $(call record,$(BLOCK)/inputs.sha256,$(BLOCK_INPUTS)); fi

# Take the figures of the bench that the documents quote beyond the datasheets, the phase skew of
# the routed block
DOC_FIGURE_INPUTS := benches/pipe16_skew.sh benches/pipe16_skew.sp benches/pipe16_worst.sh benches/figures.sh signoff/ed.toml \
  signoff/ed.limits.toml $(BUILD)/extracted/ed_pcg_tg.spice $(BLOCK)/ed_pipe16.rc.spice $(BLOCK)/pipe16_taps.inc
doc-figures: block
	@if $(call unchanged,$(BUILD)/doc-figures.sha256,$(DOC_FIGURE_INPUTS)); then echo "doc-figures: inputs unchanged since the last run"; \
	else rm -f $(BUILD)/doc-figures.sha256 && FIGURE_BENCHES=pipe16_skew benches/figures.sh $(BUILD)/doc-figures.txt $(CORNERS) && \
	  $(call record,$(BUILD)/doc-figures.sha256,$(DOC_FIGURE_INPUTS)); fi

# Write the netlist of ed_pipe16 from its generator
block-netlist:
	tclsh flow/ed_pipe16/netlist.tcl

# Run the second review's decks on the extracted buffer stage
review: extract
	tests/review_cases.sh

clean:
	rm -rf $(BUILD)
